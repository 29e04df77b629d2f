// Worker processes through the pool's own spawn and collect.

use aleff::deck;
use aleff::kit::{self, Kit};
use aleff::pool::{self, Worker};
use aleff::sweep::{Job, PointSpec, Stimulus};
use minijinja::context;
use std::path::{Path, PathBuf};
use std::time::{Duration, Instant};

const CELL: &str = "DFFHQNx1_ASAP7_75t_R";

fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join("worker").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn tt_card() -> String {
    kit::strip_card(&std::fs::read_to_string(Kit::from_env().unwrap().model_card("tt").unwrap()).unwrap())
}

fn flop_deck(dir: &Path, card_text: &str) -> PathBuf {
    let kit = Kit::from_env().unwrap();
    let card = dir.join("models.pm");
    std::fs::write(&card, card_text).unwrap();
    let netlist = dir.join("cell.sp");
    std::fs::write(&netlist, kit.cell_netlist(CELL).unwrap()).unwrap();
    let text = deck::render(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/flop_clk_to_q.sp"),
        context! {
            cell => CELL, corner => "tt", model_card => card, netlist => netlist,
            temp => 25.0, vdd => 0.7, nodes => "vss vdd clk d qn", output => "qn",
        },
    )
    .unwrap();
    let path = dir.join("deck.sp");
    std::fs::write(&path, text).unwrap();
    path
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
        point_limit_multiple: aleff::sweep::POINT_LIMIT_MULTIPLE,
        first_rung: 0,
    }
}

fn spawn(job: &Job) -> Worker {
    pool::spawn(Path::new(env!("CARGO_BIN_EXE_aleff")), job).unwrap()
}

#[test]
fn killed_worker_names_its_point() {
    let dir = scratch("killed");
    let deck = flop_deck(&dir, &tt_card());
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
    let deck = flop_deck(&dir, &card.replace(marker, &format!("{marker}\n+nokitparam = 1")));
    let job = flop_job(&dir, &deck, vec![PointSpec { slew_ps: 20.0, load_ff: 2.88 }]);

    let message = format!("{:#}", pool::collect(spawn(&job)).unwrap_err());
    for part in [CELL, " at tt", "unrecognized parameter (nokitparam)", "last ngspice line: "] {
        assert!(message.contains(part), "'{part}' missing: {message}");
    }
}

#[test]
fn finished_worker_reports_every_point() {
    let dir = scratch("clean");
    let deck = flop_deck(&dir, &tt_card());
    let job = flop_job(&dir, &deck, vec![PointSpec { slew_ps: 20.0, load_ff: 2.88 }, PointSpec { slew_ps: 80.0, load_ff: 11.52 }]);
    let worker = spawn(&job);
    let result = pool::collect(worker).unwrap();
    assert_eq!(result.points.len(), 2);
    assert_eq!(result.points[1].load_ff, 11.52);
}
