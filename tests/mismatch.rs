// Mismatch samples through `aleff worker`, and the reset hazard in batch ngspice.

mod common;

use aleff::deck;
use aleff::kit::{netlist, Kit};
use aleff::mismatch::{self, threshold, Copy};
use aleff::record::{PointSpec, Sample, SampleJob, SampleRecord};
use aleff::stimulus::{self, Job, Stimulus};
use common::{run_worker, tt_card, FLOP};
use minijinja::context;
use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    common::scratch("mismatch", name)
}

/// DFFHQNx1 with one card copy a device, nominal PHIG in every copy.
struct Flop {
    dir: PathBuf,
    deck: PathBuf,
    copies: Vec<Copy>,
}

fn flop(name: &str) -> Flop {
    let dir = scratch(name);
    let card = tt_card();
    let (renamed, instances) = netlist::per_instance(&Kit::from_env().unwrap().cell_netlist(FLOP).unwrap(), FLOP).unwrap();
    let copies = mismatch::copies_of(&card, instances).unwrap();
    let nominal: Vec<f64> = copies.iter().map(|copy| copy.nominal_phig).collect();
    std::fs::write(dir.join("cards.pm"), mismatch::copy_cards(&card, &copies, &nominal).unwrap()).unwrap();
    std::fs::write(dir.join("cell.sp"), renamed).unwrap();
    let text = deck::render(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/flop_clk_to_q.sp"),
        context! {
            cell => FLOP, corner => "tt", model_card => dir.join("cards.pm"), netlist => dir.join("cell.sp"),
            temp => 25.0, vdd => 0.7, nodes => "vss vdd clk d qn", output => "qn",
        },
    )
    .unwrap();
    let deck = dir.join("deck.sp");
    std::fs::write(&deck, text).unwrap();
    Flop { dir, deck, copies }
}

impl Flop {
    fn job(&self, point: PointSpec, samples: Vec<Sample>, settle_scale: f64) -> Job {
        let copies = self.copies.iter().map(|copy| copy.name.clone()).collect();
        Job {
            id: self.dir.file_name().unwrap().to_string_lossy().into_owned(),
            cell: FLOP.into(),
            corner: "tt".into(),
            vdd: 0.7,
            settle_factor: 1.0,
            deck: self.deck.clone(),
            run_dir: self.dir.clone(),
            osdi: Kit::from_env().unwrap().osdi(),
            thresholds: Kit::from_env().unwrap().header("SEQ", "tt").unwrap().thresholds,
            stimulus: Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true },
            points: Vec::new(),
            point_limit_multiple: stimulus::POINT_LIMIT_MULTIPLE,
            first_rung: 0,
            cache: None,
            settle_scale,
            mismatch: Some(SampleJob { point, copies, samples }),
            constraint: None,
        }
    }

    /// A sample with every nmos copy moved by `nmos` sigmas and every pmos copy by `pmos`.
    fn shifted(&self, number: usize, nmos: f64, pmos: f64) -> Sample {
        let z: Vec<f64> = self.copies.iter().map(|copy| if copy.model.starts_with('n') { nmos } else { pmos }).collect();
        let phig = self
            .copies
            .iter()
            .zip(&z)
            .map(|(copy, &z)| threshold::gauss(copy.nominal_phig, threshold::PHIG_VARIATION, threshold::PHIG_SIGMAS, z))
            .collect();
        Sample { number, z, phig }
    }
}

fn delays(record: &SampleRecord) -> Vec<f64> {
    record.edges.iter().map(|edge| edge.delay_ps).collect()
}

const POINT: PointSpec = PointSpec { slew_ps: 20.0, load_ff: 2.88 };

#[test]
fn large_phig_shift_moves_the_delay_after_reset() {
    let flop = flop("order");
    let samples = vec![flop.shifted(1, 0.0, 0.0), flop.shifted(2, 3.0, -3.0), flop.shifted(3, 0.0, 0.0)];
    let result = run_worker(&flop.job(POINT, samples, mismatch::SETTLE_SCALE)).unwrap();
    let (nominal, slow, again) = (delays(&result.samples[0]), delays(&result.samples[1]), delays(&result.samples[2]));
    println!("nominal {nominal:?} ps, slow {slow:?} ps, nominal again {again:?} ps");
    for (fast, slow) in nominal.iter().zip(&slow) {
        assert!(slow - fast > 1.0, "{slow} ps against {fast} ps");
    }

    // the reset before the third sample takes the second one's altermods away
    assert_eq!(nominal, again);
}

#[test]
fn sample_runs_at_its_own_point_after_reset() {
    let flop = flop("point");
    let other = PointSpec { slew_ps: 80.0, load_ff: 11.52 };
    let nominal = flop.shifted(1, 0.0, 0.0);
    let samples = vec![nominal.clone(), Sample { number: 2, ..nominal.clone() }];
    let at_point = run_worker(&flop.job(POINT, samples.clone(), 2.0)).unwrap();
    let at_other = run_worker(&flop.job(other, samples, 2.0)).unwrap();

    // the same deck through the sweep's own path, which alters load and sources for each point
    let mut sweep_job = flop.job(POINT, Vec::new(), 2.0);
    sweep_job.mismatch = None;
    sweep_job.points = vec![POINT, other];
    let swept = run_worker(&sweep_job).unwrap();
    let swept: Vec<Vec<f64>> = swept.points.iter().map(|point| point.edges.iter().map(|edge| edge.delay_ps).collect()).collect();
    for (samples, expected) in [(&at_point, &swept[0]), (&at_other, &swept[1])] {
        for record in &samples.samples {
            assert_eq!(&delays(record), expected, "sample {}", record.number);
        }
    }
    for (near, far) in swept[0].iter().zip(&swept[1]) {
        assert!(far - near > 10.0, "{far} ps against {near} ps");
    }
}

#[test]
fn altermod_before_reset_is_dropped_in_ngspice() {
    let flop = flop("hazard");
    let osdi = Kit::from_env().unwrap().osdi();
    let deck = std::fs::read_to_string(&flop.deck).unwrap();
    let body = flop.dir.join("body.sp");
    std::fs::write(&body, &deck).unwrap();

    // the sweep's own plan for the point, sent as the session would send it
    let job = flop.job(POINT, Vec::new(), 2.0);
    let plan = stimulus::plan(&job, &POINT, 0).unwrap();
    let slow = flop.shifted(1, 3.0, -3.0);
    let copies: Vec<String> = flop.copies.iter().map(|copy| copy.name.clone()).collect();
    let altermods = mismatch::altermod_lines(&copies, &slow.phig).join("\n");
    let window = &plan.windows[0].edge;
    let measure = |name: &str| {
        format!(
            "meas tran {name} trig v(clk) val=0.35 rise=1 td={:e} targ v(qn) val=0.35 fall=1 td={:e}",
            window.start, window.start
        )
    };
    let point = format!("reset\nsave {}\n{}", plan.saves.join(" "), plan.alters.join("\n"));
    let script = format!(
        "* reset hazard\n.control\npre_osdi {}\nset num_threads=1\nsource {}\n{point}\n{}\n{}\n{}\n{altermods}\n{point}\n{}\n{}\n{point}\n{altermods}\n{}\n{}\nquit\n.endc\n.end\n",
        osdi.display(),
        body.display(),
        plan.tran,
        measure("nominal"),
        "destroy all",
        plan.tran,
        measure("before"),
        plan.tran,
        measure("after"),
    );
    let path = flop.dir.join("hazard.sp");
    std::fs::write(&path, script).unwrap();
    let output = Command::new("ngspice").arg("-b").arg(&path).current_dir(&flop.dir).output().expect("ngspice is needed");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let value = |name: &str| -> f64 {
        let line = stdout.lines().find(|line| line.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no {name} in\n{stdout}"));
        line.split('=').nth(1).unwrap().split_whitespace().next().unwrap().parse().unwrap()
    };
    let (nominal, before, after) = (value("nominal"), value("before"), value("after"));
    println!("fall delay: nominal {nominal:e} s, altermod before reset {before:e} s, after reset {after:e} s");
    assert_eq!(before, nominal);
    assert!((after - nominal) * 1e12 > 1.0, "{after} s against {nominal} s");
}

#[test]
fn sample_that_settles_only_in_the_doubled_window_is_rerun_and_kept() {
    // five sigmas on every device leave the flip-flop holding its old value, a functional failure
    let flop = flop("settle");
    let heavy = PointSpec { slew_ps: 20.0, load_ff: 46.08 };
    let samples = vec![flop.shifted(1, 0.0, 0.0), flop.shifted(2, 3.0, -3.0), flop.shifted(3, 5.0, -5.0)];
    let result = run_worker(&flop.job(heavy, samples, 1.0)).unwrap();
    for record in &result.samples {
        println!("sample {}: {:?} ps at {} settle times, rerun {}, {:?}", record.number, delays(record), record.settle_scale, record.rerun, record.failure);
    }
    let (nominal, slow, failed) = (&result.samples[0], &result.samples[1], &result.samples[2]);
    assert!(!nominal.rerun && nominal.settle_scale == 1.0 && nominal.failure.is_none());
    assert!(slow.rerun && slow.settle_scale == 2.0 && slow.failure.is_none(), "{slow:?}");
    let reason = failed.failure.as_deref().unwrap();
    assert!(failed.rerun && failed.edges.is_empty() && reason.contains("1 settle times") && reason.contains("2 settle times"), "{reason}");
    assert_eq!(result.samples.iter().map(|record| record.number).collect::<Vec<_>>(), [1, 2, 3]);
    assert_eq!(result.simulated, 5);
}
