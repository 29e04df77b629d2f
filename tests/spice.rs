// Runs through libngspice. Each case starts its own `aleff worker` process, because a process
// holds at most one ngspice session.

mod common;

use common::{capacitance_deck, corner_deck, flop_deck, run_worker, tt_card, FLOP};
use aleff::edge::{Edge, Thresholds};
use aleff::kit::{Corner, Kit};
use aleff::ladder::RUNGS;
use aleff::record::{self, JobResult, PointSpec};
use aleff::stimulus::{self, Job, Stimulus};
use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    common::scratch("spice", name)
}

fn thresholds() -> Thresholds {
    Kit::from_env().unwrap().header("SEQ", "tt").unwrap().thresholds
}

fn job(dir: &Path, deck: &Path, stimulus: Stimulus, points: Vec<PointSpec>, first_rung: usize) -> Job {
    Job {
        id: dir.file_name().unwrap().to_string_lossy().into_owned(),
        cell: "test".into(),
        corner: "tt".into(),
        vdd: 0.7,
        settle_factor: 1.0,
        deck: deck.to_path_buf(),
        run_dir: dir.to_path_buf(),
        osdi: Kit::from_env().unwrap().osdi(),
        thresholds: thresholds(),
        stimulus,
        points,
        point_limit_multiple: stimulus::POINT_LIMIT_MULTIPLE,
        first_rung,
        cache: None,
        settle_scale: 1.0,
        mismatch: None,
        constraint: None,
    }
}

fn flop() -> Stimulus {
    Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true }
}

fn point() -> Vec<PointSpec> {
    vec![PointSpec { slew_ps: 20.0, load_ff: 2.88 }]
}

#[test]
fn plain_capacitor_by_charge_over_swing() {
    let dir = scratch("capacitor");
    let deck = dir.join("deck.sp");
    std::fs::write(
        &deck,
        "* plain capacitor\n.option klu\nVa a 0 pulse(0 0.7 200p 25p 25p 300p 2000p)\nC1 a 0 1.7f\n.end\n",
    )
    .unwrap();
    let job = job(&dir, &deck, Stimulus::Capacitance { pin: "A".into() }, vec![PointSpec { slew_ps: 20.0, load_ff: 1.0 }], 0);
    let result = run_worker(&job).unwrap();
    let record = &result.points[0];
    for measured in [record.capacitance_rise_ff.unwrap(), record.capacitance_fall_ff.unwrap()] {
        assert!((measured - 1.7).abs() <= 0.01 * 1.7, "measured {measured} fF of 1.7 fF");
    }
}

// value of a `.meas` result line such as `qrise = -3.284e-16`
fn measured(output: &str, name: &str) -> f64 {
    let line = output
        .lines()
        .find(|line| line.split_whitespace().next() == Some(name))
        .unwrap_or_else(|| panic!("no result {name} in the batch output:\n{output}"));
    let value = line.split('=').nth(1).unwrap_or_else(|| panic!("{line}")).split_whitespace().next().unwrap();
    value.parse().unwrap_or_else(|_| panic!("{name} is not a number: {line}"))
}

#[test]
fn flop_clock_capacitance_agrees_with_a_batch_integral() {
    let dir = scratch("clock-capacitance");
    let deck = capacitance_deck(&dir, &tt_card(), "clk");
    let point = PointSpec { slew_ps: record::CAPACITANCE_SLEW_PS, load_ff: 1.0 };
    let mut job = job(&dir, &deck, Stimulus::Capacitance { pin: "CLK".into() }, vec![point], 0);
    job.cell = FLOP.into();
    let record = run_worker(&job).unwrap().points[0].clone();
    let (rise, fall) = (record.capacitance_rise_ff.unwrap(), record.capacitance_fall_ff.unwrap());

    // the worker's pulse, run on to its second rise
    let plan = stimulus::plan(&job, &point, 0).unwrap();
    let pulse = plan.alters[0].split('[').nth(2).unwrap().trim_end_matches(']').trim().to_string();
    let values: Vec<f64> = pulse.split_whitespace().map(|value| value.trim_end_matches('p').parse().unwrap()).collect();
    let (first, period) = (values[2], values[6]);
    let second = plan.charges[1].start * 1e12;
    let next = first + period;

    // each integral runs from a ramp start to the next input edge, and its second half is
    // measured apart to show that the tail has died out well before that edge
    let text = std::fs::read_to_string(&deck).unwrap();
    let source = text.lines().find(|line| line.starts_with("Vclk ")).unwrap();
    let batch = dir.join("batch.sp");
    let mut lines = text.replace(source, &format!("Vclk clk 0 pulse({pulse})")).trim_end().trim_end_matches(".end").to_string();
    for (name, from, to) in [
        ("qrise", first, second),
        ("qrise_late", 0.5 * (first + second), second),
        ("qfall", second, next),
        ("qfall_late", 0.5 * (second + next), next),
    ] {
        lines += &format!(".meas tran {name} integ i(vclk) from={from:.4}p to={to:.4}p\n");
    }
    lines += &format!(
        ".tran 1p {}p 0 0.5p uic\n.control\npre_osdi {}\nset num_threads=1\nrun\nquit\n.endc\n.end\n",
        next + 2.0,
        Kit::from_env().unwrap().osdi().display()
    );
    std::fs::write(&batch, lines).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&batch).output().expect("ngspice is needed");
    let output = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);

    let farads = |name: &str| measured(&output, name).abs() / 0.7 * 1e15;
    for (edge, worker, total, late) in [("rise", rise, farads("qrise"), farads("qrise_late")), ("fall", fall, farads("qfall"), farads("qfall_late"))] {
        println!("DFFHQNx1 CLK {edge} at tt: worker {worker:.4} fF, batch integral {total:.4} fF, its second half {late:.5} fF");
        assert!(late < 0.01 * total, "{edge}: {late} fF of {total} fF in the second half");
        assert!((worker - total).abs() <= 0.02 * total, "{edge}: worker {worker} fF, batch {total} fF");
    }
}

fn rung_results(name: &str) -> Vec<JobResult> {
    let dir = scratch(name);
    let card = tt_card();
    let deck = flop_deck(&dir, &card, ".option klu");
    let mut results = Vec::new();
    for rung in 0..RUNGS.len() {
        let run_dir = dir.join(format!("rung{rung}"));
        std::fs::create_dir_all(&run_dir).unwrap();
        let result = run_worker(&job(&run_dir, &deck, flop(), point(), rung)).unwrap();
        assert_eq!(result.rung, rung);
        results.push(result);
    }
    results
}

fn rung_counts(name: &str) -> Vec<usize> {
    rung_results(name).iter().map(|result| result.points[0].accepted_points).collect()
}

#[test]
#[ignore = "known miss: at a quarter of the maximum step gear leaves the count of accepted points as it was (4147 at rungs 2 and 3 at 20 ps, 2.88 fF, tt, and 4145 before the first rung moved the data edges, and on all 48 points of the DFFHQNx1 arcs that climbed to rung 2 at ff, tt_125c and tt_m40c)"]
fn smaller_step_and_gear_change_the_time_points() {
    let counts = rung_counts("rungs");
    assert_ne!(counts[1], counts[2], "accepted time points per rung: {counts:?}");
    assert_ne!(counts[2], counts[3], "accepted time points per rung: {counts:?}");
    assert_ne!(counts[1], counts[3], "accepted time points per rung: {counts:?}");
}

#[test]
#[ignore = "known miss: moving the stop time and the data edges by 0.37 ps leaves the count of accepted points as it was (1081 at 20 ps, 2.88 fF, tt)"]
fn stop_nudge_changes_the_time_points() {
    let counts = rung_counts("rungs-nudge");
    assert_ne!(counts[0], counts[1], "accepted time points per rung: {counts:?}");
}

#[test]
fn smaller_step_changes_the_time_points() {
    let counts = rung_counts("rungs-step");
    assert_ne!(counts[1], counts[2], "accepted time points per rung: {counts:?}");
}

#[test]
fn gear_changes_the_measured_values() {
    let results = rung_results("rungs-gear");
    let (smaller, gear) = (&results[2].points[0], &results[3].points[0]);
    assert_eq!(smaller.edges.len(), 2);
    assert_eq!(gear.edges.len(), 2);

    // an option undone by the reset would repeat rung 2 bit for bit
    for (a, b) in smaller.edges.iter().zip(&gear.edges) {
        assert_ne!(a.delay_ps, b.delay_ps, "{} edge", a.output_edge);
        assert_ne!(a.slew_ps, b.slew_ps, "{} edge", a.output_edge);
    }
}

#[test]
fn point_limit_halts_the_run_one_point_short() {
    let dir = scratch("point-limit");
    let card = tt_card();
    let deck = flop_deck(&dir, &card, ".option klu");

    // the last rung, so a halted run fails the job instead of climbing the ladder
    let last = RUNGS.len() - 1;
    let limited = |name: &str, limit: Option<usize>| {
        let run_dir = dir.join(name);
        std::fs::create_dir_all(&run_dir).unwrap();
        let mut job = job(&run_dir, &deck, flop(), point(), last);
        if let Some(limit) = limit {
            job.point_limit_multiple = limit as f64 / stimulus::plan(&job, &point()[0], last).unwrap().steps;
            assert_eq!(stimulus::plan(&job, &point()[0], last).unwrap().point_limit, limit);
        }
        run_worker(&job)
    };
    let count = limited("free", None).unwrap().points[0].accepted_points;

    let error = limited("below", Some(count - 1)).unwrap_err();
    let expected = format!("halted at {count} accepted time points, past the point's limit of {}", count - 1);
    assert!(error.contains(&expected), "{error}");

    let result = limited("above", Some(count + 1)).unwrap();
    assert_eq!(result.rung, last);
    assert_eq!(result.points[0].accepted_points, count);
}

#[test]
fn klu_and_sparse_agree() {
    let card = tt_card();
    let mut results = Vec::new();
    for solver in [".option klu", ".option sparse"] {
        let dir = scratch(&format!("solver-{}", &solver[8..]));
        let deck = flop_deck(&dir, &card, solver);
        results.push(run_worker(&job(&dir, &deck, flop(), point(), 0)).unwrap());
    }
    let (klu, sparse) = (&results[0].points[0], &results[1].points[0]);
    for (a, b) in klu.edges.iter().zip(&sparse.edges) {
        assert_eq!(a.output_edge, b.output_edge);
        for (x, y) in [(a.delay_ps, b.delay_ps), (a.slew_ps, b.slew_ps)] {
            assert!((x - y).abs() <= 1e-6 * y.abs(), "klu {x} ps, sparse {y} ps");
        }
    }
}

#[test]
fn made_up_card_parameter_fails_the_run() {
    let dir = scratch("made-up-parameter");
    let card = tt_card();
    let marker = ".model nmos_rvt bsimcmg_va type = 1";
    assert!(card.contains(marker));
    let card = card.replace(marker, &format!("{marker}\n+nokitparam = 1"));
    let deck = flop_deck(&dir, &card, ".option klu");
    let error = run_worker(&job(&dir, &deck, flop(), point(), 0)).unwrap_err();
    assert!(error.contains("unrecognized parameter (nokitparam)"), "{error}");
}

#[test]
fn written_card_runs_clean() {
    let dir = scratch("clean-card");
    let card = tt_card();
    let deck = flop_deck(&dir, &card, ".option klu");
    let result = run_worker(&job(&dir, &deck, flop(), point(), 0)).unwrap();
    assert_eq!(result.rung, 0);
    assert_eq!(result.points[0].edges.len(), 2);
}

// DFFHQNx3 at 0.60 V, 56.6 ps and 65.2 fF, with its data edge at `data_ps` and a maximum step of
// 2.5 ps, run by `ngspice -b`; true when the run finishes
fn breakpoint_case(name: &str, data_ps: f64) -> bool {
    let dir = scratch(name);
    let kit = Kit::from_env().unwrap();
    let card = dir.join("models.pm");
    std::fs::write(&card, tt_card()).unwrap();
    let netlist = dir.join("cell.sp");
    std::fs::write(&netlist, kit.cell_netlist("DFFHQNx3_ASAP7_75t_R").unwrap()).unwrap();
    let deck = aleff::deck::render(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/flop_clk_to_q.sp"),
        minijinja::context! {
            cell => "DFFHQNx3_ASAP7_75t_R", corner => "tt_0p60v", model_card => card, netlist => netlist,
            temp => 25.0, vdd => 0.6, nodes => "vss vdd clk d qn", output => "qn",
        },
    )
    .unwrap();
    let control = format!(
        ".control\npre_osdi {}\nset num_threads=1\nalter cload = 65.2f\n\
         alter @vclk[pulse] = [ 0 0.6 60p 70.75p 70.75p 3233.25p 6608p ]\n\
         alter @vd[pulse] = [ 0 0.6 {data_ps}p 25p 25p 6583p 13216p ]\n\
         tran 1p 16582p 0 2.5p uic\nquit\n.endc\n.end\n",
        kit.osdi().display()
    );
    let path = dir.join("deck.sp");
    std::fs::write(&path, deck.trim_end().trim_end_matches(".end").to_string() + &control).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).output().expect("ngspice is needed");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    !text.contains("Timestep too small")
}

#[test]
fn data_nudge_clears_a_breakpoint_failure() {
    // the data edge at 5016 ps starts its fall on the 2.5 ps lattice of the last clock edge
    assert!(!breakpoint_case("breakpoint-on-lattice", 5016.0), "expected a timestep too small at 11624 ps");
    assert!(breakpoint_case("breakpoint-nudged", 5016.37));
}

// a job of one cell at a corner of the locked limits, as `aleff characterise` builds it
fn corner_job(dir: &Path, deck: &Path, corner: &Corner, stimulus: Stimulus, point: PointSpec, first_rung: usize) -> Job {
    Job {
        corner: corner.name.clone(),
        vdd: corner.vdd,
        settle_factor: stimulus::settle_factor(&corner.process, corner.vdd, corner.temp),
        thresholds: Kit::from_env().unwrap().header("SEQ", &corner.process).unwrap().thresholds,
        ..job(dir, deck, stimulus, vec![point], first_rung)
    }
}

// the log's lines of ngspice that report a timestep too small
fn timestep_failures(job: &Job) -> Vec<String> {
    let log = std::fs::read_to_string(job.run_dir.join("ngspice.log")).unwrap();
    log.lines().filter(|line| line.contains("Timestep too small")).map(str::to_string).collect()
}

#[test]
fn retry_clears_a_flop_breakpoint_failure() {
    // 56.396 ps keeps the settle time of 56.6 ps (3304 ps) and shortens the clock ramp by
    // 0.255 ps, so the data edge at 5016.37 ps lies 1581.875 ps after the falling clock ramp ends,
    // 1.5 quarter steps and 1264 more on the 1.25 ps lattice
    let dir = scratch("retry-flop");
    let (deck, corner) = corner_deck(&dir, "DFFHQNx3_ASAP7_75t_R", "flop_clk_to_q.sp", "tt_0p60v", "qn");
    let job = corner_job(&dir, &deck, &corner, flop(), PointSpec { slew_ps: 56.396, load_ff: 65.2 }, 2);
    let result = run_worker(&job).unwrap();
    assert_eq!((result.rung, result.simulated, result.points[0].retries), (2, 2, 1));
    assert!(result.rung_failures.is_empty(), "{:?}", result.rung_failures);
    let failures = timestep_failures(&job);
    assert_eq!(failures.len(), 1, "{failures:?}");
    assert!(failures[0].contains("time = 5.01637e-09"), "{failures:?}");
}

#[test]
fn retry_clears_a_latch_breakpoint_failure() {
    // at 5.75 fF the settle time is 792 ps and the quarter step 0.66 ps, and the third clock
    // opening (3369.5 ps) lies on the lattice that the end of the data ramp before it started
    let dir = scratch("retry-latch");
    let (deck, corner) = corner_deck(&dir, "DHLx2_ASAP7_75t_R", "latch.sp", "ss", "q");
    let latch = Stimulus::Latch { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverting: false, opening: Edge::Rise };
    let job = corner_job(&dir, &deck, &corner, latch, PointSpec { slew_ps: 56.6, load_ff: 5.75 }, 2);
    assert!(stimulus::plan(&job, &job.points[0], 2).unwrap().tran.ends_with(" 0.6600p uic"));
    let result = run_worker(&job).unwrap();
    assert_eq!((result.rung, result.simulated, result.points[0].retries), (2, 2, 1));
    let failures = timestep_failures(&job);
    assert_eq!(failures.len(), 1, "{failures:?}");
    assert!(failures[0].contains("time = 3.3695e-09"), "{failures:?}");
}

#[test]
fn latch_breakpoint_failure_below_rung_2_climbs() {
    // the playback case of commit a206d56, whose falling data edge at 20769 ps lies on the 5 ps
    // lattice at rung 0; without retries there, the arc runs again at rung 1
    let dir = scratch("climb-latch");
    let (deck, corner) = corner_deck(&dir, "DHLx2_ASAP7_75t_R", "latch.sp", "ss", "q");
    let latch = Stimulus::Latch { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverting: false, opening: Edge::Rise };
    let job = corner_job(&dir, &deck, &corner, latch, PointSpec { slew_ps: 56.6, load_ff: 65.2 }, 0);
    let result = run_worker(&job).unwrap();
    assert_eq!((result.rung, result.simulated, result.points[0].retries), (1, 2, 0));
    assert_eq!(result.rung_failures.len(), 1);
    assert!(result.rung_failures[0].contains("failed at rung 0 (nominal): timestep too small at the breakpoint at 20769 ps"), "{:?}", result.rung_failures);
}
