// The timed path at tt, end to end in a scratch checkout, and its ngspice arrivals on both QN
// edges against a second simulation of the same deck in a session of this test process, measured
// by our own crossing code. A process holds at most one ngspice session, so this file keeps a single case.

mod common;

use aleff::measure::{self, EdgeWindow};
use aleff::ngspice::Session;
use aleff::path;
use aleff::project::Project;
use std::path::Path;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}

#[test]
fn path_at_tt_agrees_with_a_session_run_of_its_deck() {
    let root = common::scratch("path-session", "checkout");
    for folder in ["cells", "decks", "designs"] {
        copy_tree(&Path::new(ROOT).join(folder), &root.join(folder));
    }
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::copy(Path::new(ROOT).join(aleff::project::LIMITS_FILE), root.join(aleff::project::LIMITS_FILE)).unwrap();
    std::fs::create_dir_all(root.join("build/lib/tt")).unwrap();
    std::fs::copy(Path::new(ROOT).join("tests/cases/path/aleff_tt.lib"), root.join("build/lib/tt/aleff_tt.lib")).unwrap();

    let project = Project::open(&root).unwrap();
    let corners = project.corners(&["tt".to_string()]).unwrap();
    let report = path::run(&project, &corners, 1).unwrap();
    assert!(report.failures.is_empty(), "{:?}", report.failures);
    let result = &report.corners[0];
    for arrival in &result.arrivals {
        println!("tt QN {}: STA {} ps, ngspice {} ps, error {:.4}", arrival.qn_edge, arrival.sta_arrival_ps, arrival.ngspice_arrival_ps, arrival.error);
    }
    assert!(result.passes);
    let committed = path::parse_reports(&std::fs::read_to_string(Path::new(ROOT).join("tests/cases/path/sta_tt.txt")).unwrap()).unwrap();
    let edges: Vec<_> = result.arrivals.iter().map(|arrival| (arrival.qn_edge, arrival.sta_arrival_ps)).collect();
    assert_eq!(edges, [(path::EDGES[0], committed[0].arrival_ps), (path::EDGES[1], committed[1].arrival_ps)]);

    // the written deck: each of the 20 instances once and no multiplier on any line
    let text = std::fs::read_to_string(&result.deck).unwrap();
    let instances: Vec<&str> = text.lines().filter(|line| line.starts_with('X')).collect();
    assert_eq!(instances.len(), 20);
    let names: std::collections::BTreeSet<&str> = instances.iter().map(|line| line.split_whitespace().next().unwrap()).collect();
    assert_eq!(names.len(), 20);
    assert!(text.lines().all(|line| !line.to_lowercase().split_whitespace().any(|word| word.starts_with("m="))));

    // the same deck without its measurements, analysis and control block
    let mut kept = Vec::new();
    let mut tran = None;
    let mut in_control = false;
    for line in text.lines() {
        let lower = line.trim().to_lowercase();
        if lower == ".control" {
            in_control = true;
        } else if lower == ".endc" {
            in_control = false;
        } else if lower.starts_with(".tran") {
            tran = Some(line.trim()[1..].to_string());
        } else if !in_control && !lower.starts_with(".meas") {
            kept.push(line);
        }
    }
    let tran = tran.unwrap();

    // the arrival windows, one for each QN edge
    let arrivals: Vec<&path::Window> = result.windows.iter().step_by(3).collect();
    assert_eq!(arrivals.len(), result.arrivals.len());
    let (trig, targ) = (arrivals[0].trig.clone(), arrivals[0].targ.clone());
    assert!(arrivals.iter().all(|window| window.trig == trig && window.targ == targ));

    let session = Session::start(&root.join("ngspice.log"), &project.kit.osdi()).unwrap();
    session.command("set num_threads=1").unwrap();
    session.load_circuit(&kept.join("\n")).unwrap();
    session.run(&tran, 10_000_000, &[trig.clone(), targ.clone()]).unwrap();
    let time = session.vector("time").unwrap();
    let thresholds = path::library_thresholds(&aleff::kit::header::parse(&std::fs::read_to_string(Path::new(ROOT).join("tests/cases/path/aleff_tt.lib")).unwrap()).unwrap()).unwrap();
    let (clock, d) = (session.vector(&trig).unwrap(), session.vector(&targ).unwrap());

    // each window ends half a period after its clock edge, before the next one
    for (window, arrival) in arrivals.iter().zip(&result.arrivals) {
        let span = EdgeWindow {
            input_edge: window.trig_edge,
            output_edge: window.targ_edge,
            start: window.after_ps * 1e-12,
            end: ((window.after_ps + 1.5 * result.half_period_ps) * 1e-12).min(*time.last().unwrap()),
        };
        let edge = measure::measure_edge(&time, &clock, &d, corners[0].vdd, &span, &thresholds).unwrap();
        let session_ps = edge.delay * 1e12;
        println!("QN {}: session {session_ps} ps against ngspice -b {} ps", arrival.qn_edge, arrival.ngspice_arrival_ps);
        assert!(
            (session_ps - arrival.ngspice_arrival_ps).abs() <= (0.001 * arrival.ngspice_arrival_ps).max(0.05),
            "QN {}: session {session_ps} ps, ngspice -b {} ps",
            arrival.qn_edge,
            arrival.ngspice_arrival_ps
        );
    }
}
