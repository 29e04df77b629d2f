// The result cache through real worker runs.

mod common;

use aleff::kit::Kit;
use aleff::ladder::RUNGS;
use aleff::pool;
use aleff::record::{JobResult, PointSpec};
use aleff::stimulus::{self, Job, Stimulus};
use common::{flop_deck, tt_card, FLOP};
use std::path::{Path, PathBuf};
use std::process::Command;

fn exe() -> &'static Path {
    Path::new(env!("CARGO_BIN_EXE_aleff"))
}

fn job(dir: &Path, name: &str, deck: &Path, points: Vec<PointSpec>) -> Job {
    let kit = Kit::from_env().unwrap();
    let run_dir = dir.join(name);
    std::fs::create_dir_all(&run_dir).unwrap();
    Job {
        id: name.into(),
        cell: FLOP.into(),
        corner: "tt".into(),
        vdd: 0.7,
        settle_factor: 1.0,
        deck: deck.to_path_buf(),
        run_dir,
        osdi: kit.osdi(),
        thresholds: kit.header("SEQ", "tt").unwrap().thresholds,
        stimulus: Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true },
        points,
        point_limit_multiple: stimulus::POINT_LIMIT_MULTIPLE,
        first_rung: 0,
        cache: Some(dir.join("cache")),
        settle_scale: 1.0,
        mismatch: None,
        constraint: None,
    }
}

fn run_worker(job: &Job) -> Result<JobResult, String> {
    let path = job.run_dir.join("job.json");
    std::fs::write(&path, serde_json::to_string_pretty(job).unwrap()).unwrap();
    let status = Command::new(exe()).arg("worker").arg(&path).output().unwrap();
    if !status.status.success() {
        return Err(std::fs::read_to_string(job.run_dir.join("error.txt")).unwrap_or_default());
    }
    Ok(serde_json::from_str(&std::fs::read_to_string(job.run_dir.join("result.json")).unwrap()).unwrap())
}

// every file in the cache folder, entries and anything else
fn cache_files(dir: &Path) -> Vec<PathBuf> {
    let Ok(read) = std::fs::read_dir(dir.join("cache")) else { return Vec::new() };
    let mut files: Vec<PathBuf> = read.map(|entry| entry.unwrap().path()).collect();
    files.sort();
    files
}

fn light() -> PointSpec {
    PointSpec { slew_ps: 20.0, load_ff: 2.88 }
}

fn heavy() -> PointSpec {
    PointSpec { slew_ps: 80.0, load_ff: 11.52 }
}

#[test]
fn failed_run_is_not_stored_and_a_passing_one_is() {
    let dir = common::scratch("cache", "failed");
    let deck = flop_deck(&dir, &tt_card(), ".option klu");

    // one accepted time point on the last rung halts the run and fails the job
    let last = RUNGS.len() - 1;
    let mut failing = job(&dir, "failing", &deck, vec![light()]);
    failing.first_rung = last;
    failing.point_limit_multiple = 1.0 / stimulus::plan(&failing, &light(), last).unwrap().steps;
    assert_eq!(stimulus::plan(&failing, &light(), last).unwrap().point_limit, 1);
    let error = run_worker(&failing).unwrap_err();
    assert!(error.contains("past the point's limit of 1"), "{error}");
    assert_eq!(cache_files(&dir), Vec::<PathBuf>::new());

    let passing = job(&dir, "passing", &deck, vec![light()]);
    let result = run_worker(&passing).unwrap();
    assert_eq!((result.simulated, result.served), (1, 0));
    let files = cache_files(&dir);
    assert_eq!(files.len(), 1, "{files:?}");
    assert_eq!(files[0].extension().unwrap(), "json");

    // the failing job is no nearer to an entry of its own
    run_worker(&failing).unwrap_err();
    assert_eq!(cache_files(&dir), files);
}

#[test]
fn second_run_simulates_nothing() {
    let dir = common::scratch("cache", "second");
    let deck = flop_deck(&dir, &tt_card(), ".option klu");

    let first = run_worker(&job(&dir, "first", &deck, vec![light()])).unwrap();
    assert_eq!((first.simulated, first.served), (1, 0));

    // a point more: the stored one is served, the new one simulated
    let both = job(&dir, "both", &deck, vec![light(), heavy()]);
    let mixed = run_worker(&both).unwrap();
    assert_eq!((mixed.simulated, mixed.served), (1, 1));
    assert_eq!(mixed.points[0], first.points[0]);
    assert_eq!(cache_files(&dir).len(), 2);

    // the whole job from the cache, with the circuit never loaded
    let again = run_worker(&both).unwrap();
    assert_eq!((again.simulated, again.served, again.rung), (0, 2, 0));
    assert_eq!(again.points, mixed.points);
    let log = std::fs::read_to_string(both.run_dir.join("ngspice.log")).unwrap();
    assert!(!log.contains("Circuit:") && !log.contains("bg_tran"), "{log}");

    // a changed card is another key
    let card = tt_card().replacen(".model nmos_rvt", "* changed\n.model nmos_rvt", 1);
    std::fs::write(dir.join("models.pm"), card).unwrap();
    let changed = run_worker(&both).unwrap();
    assert_eq!((changed.simulated, changed.served), (2, 0));
}

#[test]
fn garbled_entry_fails_the_job() {
    let dir = common::scratch("cache", "garbled");
    let deck = flop_deck(&dir, &tt_card(), ".option klu");
    let stored = job(&dir, "stored", &deck, vec![light()]);
    run_worker(&stored).unwrap();
    let entry = cache_files(&dir).remove(0);
    let text = std::fs::read_to_string(&entry).unwrap();

    let truncated = &text[..text.len() / 2];
    std::fs::write(&entry, truncated).unwrap();
    let error = run_worker(&stored).unwrap_err();
    assert!(error.contains(&entry.display().to_string()) && error.contains("garbled"), "{error}");

    // it was not simulated again in its place
    assert_eq!(std::fs::read_to_string(&entry).unwrap(), truncated);
    let log = std::fs::read_to_string(stored.run_dir.join("ngspice.log")).unwrap();
    assert!(!log.contains("bg_tran"), "{log}");
}

#[test]
fn worker_tells_the_version_its_keys_take() {
    let dir = common::scratch("cache", "version");
    let deck = flop_deck(&dir, &tt_card(), ".option klu");
    let probe = job(&dir, "probe", &deck, Vec::new());
    let version = pool::ngspice_version(exe(), &probe).unwrap();
    assert!(version.contains("ngspice"), "{version}");
    assert_eq!(pool::ngspice_version(exe(), &probe).unwrap(), version);

    // the parent's check finds the entries the worker stored under that version
    let stored = job(&dir, "stored", &deck, vec![light()]);
    let jobs = [stored.clone()];
    let error = format!("{:#}", aleff::cache::check_cached(&jobs, &version).unwrap_err());
    assert!(error.contains("point 1/1 (20 ps, 2.88 fF) has no cache entry at any rung"), "{error}");
    run_worker(&stored).unwrap();
    aleff::cache::check_cached(&jobs, &version).unwrap();
}
