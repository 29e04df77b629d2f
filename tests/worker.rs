// Worker processes through the pool's own spawn and collect.

mod common;

use common::{flop_deck, tt_card, FLOP as CELL};
use aleff::kit::Kit;
use aleff::pool::{self, Worker};
use aleff::record::PointSpec;
use aleff::stimulus::{Job, Stimulus};
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

fn scratch(name: &str) -> PathBuf {
    common::scratch("worker", name)
}

fn flop_job(dir: &Path, deck: &Path, points: Vec<PointSpec>) -> Job {
    let kit = Kit::from_env().unwrap();
    Job {
        id: "worker-test".into(),
        cell: CELL.into(),
        corner: "tt".into(),
        vdd: 0.7,
        settle_factor: 1.0,
        deck: deck.to_path_buf(),
        run_dir: dir.join("run"),
        osdi: kit.osdi(),
        thresholds: kit.header("SEQ", "tt").unwrap().thresholds,
        stimulus: Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true },
        points,
        point_limit_multiple: aleff::stimulus::POINT_LIMIT_MULTIPLE,
        first_rung: 0,
        cache: None,
        settle_scale: 1.0,
        mismatch: None,
        constraint: None,
    }
}

fn spawn(job: &Job) -> Worker {
    pool::spawn(Path::new(env!("CARGO_BIN_EXE_aleff")), job).unwrap()
}

#[test]
fn killed_worker_names_its_point() {
    let dir = scratch("killed");
    let deck = flop_deck(&dir, &tt_card(), ".option klu");
    let points = vec![PointSpec { slew_ps: 20.0, load_ff: 2.88 }, PointSpec { slew_ps: 320.0, load_ff: 46.08 }];
    let job = flop_job(&dir, &deck, points);
    let mut worker = spawn(&job);

    // kill it once its status shows the second point's transient under way
    let deadline = Instant::now() + Duration::from_secs(120);
    let seen = loop {
        let progress = worker.progress();
        let on_second = progress.point.as_ref().is_some_and(|point| point.index == 2);
        if on_second && pool::analysis_percent(&progress.status).is_some_and(|(analysis, _)| analysis == "tran") {
            break progress.status;
        }
        assert!(!worker.ended(), "worker ended before it could be killed: {:?}", worker.progress());
        assert!(Instant::now() < deadline, "no status of the second point: {:?}", worker.progress());
        std::thread::sleep(Duration::from_millis(5));
    };
    let signal = unsafe { libc::kill(worker.id() as libc::pid_t, libc::SIGKILL) };
    assert_eq!(signal, 0);

    let message = format!("{:#}", pool::collect(worker).unwrap_err());
    assert!(!job.run_dir.join("error.txt").exists(), "a killed worker wrote error.txt");
    for part in [CELL, " at tt", "point 2/2", "320 ps", "46.08 fF", "rung 0", "SIGKILL"] {
        assert!(message.contains(part), "'{part}' missing after status '{seen}': {message}");
    }

    // the quoted line is ngspice's own output, not an echoed command
    let log = std::fs::read_to_string(job.run_dir.join("ngspice.log")).unwrap();
    let quoted = message.split("last ngspice line: ").nth(1).expect(&message);
    let quoted = quoted.split(" (run folder").next().unwrap();
    assert!(!quoted.is_empty() && !quoted.starts_with("aleff>"), "{message}");
    let lines: Vec<&str> = log.lines().map(str::trim).collect();
    let at = lines.iter().rposition(|line| *line == quoted).unwrap_or_else(|| panic!("'{quoted}' is not in the log:\n{log}"));

    // ngspice's lines of the running transient reached the log before the kill
    let run = lines.iter().rposition(|line| line.starts_with("aleff> bg_tran")).expect(&log);
    assert!(lines[..run].iter().any(|line| *line == "aleff> alter cload = 46.08f"), "{log}");
    assert!(at > run, "nothing of the second point's transient in the log:\n{log}");
}

#[test]
fn failing_worker_gives_its_error() {
    let dir = scratch("made-up-parameter");
    let marker = ".model nmos_rvt bsimcmg_va type = 1";
    let card = tt_card();
    assert!(card.contains(marker));
    let deck = flop_deck(&dir, &card.replace(marker, &format!("{marker}\n+nokitparam = 1")), ".option klu");
    let job = flop_job(&dir, &deck, vec![PointSpec { slew_ps: 20.0, load_ff: 2.88 }]);

    let message = format!("{:#}", pool::collect(spawn(&job)).unwrap_err());
    for part in [CELL, " at tt", "unrecognized parameter (nokitparam)", "last ngspice line: "] {
        assert!(message.contains(part), "'{part}' missing: {message}");
    }
}

#[test]
fn finished_worker_reports_every_point() {
    let dir = scratch("clean");
    let deck = flop_deck(&dir, &tt_card(), ".option klu");
    let job = flop_job(&dir, &deck, vec![PointSpec { slew_ps: 20.0, load_ff: 2.88 }, PointSpec { slew_ps: 80.0, load_ff: 11.52 }]);
    let worker = spawn(&job);
    let result = pool::collect(worker).unwrap();
    assert_eq!(result.points.len(), 2);
    assert_eq!(result.points[1].load_ff, 11.52);
}
