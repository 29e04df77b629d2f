// aleff mismatch

use super::{Command, Flag, CELL, CORNER, JOBS};
use crate::Options;
use aleff::mismatch::{self, Report, Request};
use anyhow::{bail, Context, Result};

pub const COMMAND: Command = Command {
    name: "mismatch",
    summary: "Monte Carlo of PHIG per instance, each sample in session and as a batch deck",
    flags: &[
        CELL,
        CORNER,
        Flag { name: "--samples", usage: "--samples N", text: "--samples N    samples of each cell" },
        Flag { name: "--seed", usage: "--seed S", text: "--seed S       seed of the ChaCha8 generator that draws every value" },
        Flag { name: "--slew", usage: "[--slew PS]", text: "--slew PS      input slew of the point (default: 20)" },
        Flag {
            name: "--load",
            usage: "[--load FF]",
            text: "--load FF      load of the point (default: the second load of the cell's fit grid)",
        },
        JOBS,
    ],
    help: "\
Every transistor of each cell gets its own copy of its model card, and PHIG of each copy is
drawn as gauss(nom, 0.05, 3) = nom + nom * 0.05 / 3 * z, with z from a standard normal on a
ChaCha8 generator seeded once with S. All draws go to build/mismatch/CELL/draws.csv before
anything runs. Each sample then runs in a session that loaded the deck once (reset, saves, the
point's alters, one altermod a copy, tran) and measures every edge of the cell's arc, each after
a cycle that wrote the opposite value, with edges spaced twice as far as in characterisation.
A sample that does not settle runs once more with its window doubled. A sample that still fails
its measurement is a functional failure: it is named with its draws and counted, never dropped.

Every sample is also written as a standalone deck with its PHIG values in its cards and run with
ngspice -b, and its .meas delays must agree with the session's within max(0.1 %, 0.05 ps), and
each sigma within 1 %. Two samples with identical draws, or with every delay bitwise equal, are
repeats and fail the run. The result goes to build/checks/mismatch.json, with the threshold
shift that one sigma of PHIG gives one device of each card, measured beside the hand value.
",
    run,
};

fn print_report(report: &Report) {
    for cell in &report.cells {
        println!(
            "{} at {}: {} per instance, {}, {} copies, {} samples, seed {}, {} ps, {} fF, edges {} settle times apart",
            cell.cell, cell.corner, cell.parameter, cell.distribution, cell.copies, cell.samples, cell.seed, cell.slew_ps, cell.load_ff, cell.settle_scale
        );
        println!(
            "  {:<10} {:<5} {:<12} {:>4} {:>10} {:>9} {:>10} {:>9} {:>7} {:>10}",
            "arc", "edge", "side", "n", "mean ps", "sigma ps", "batch mean", "batch sig", "sig %", "worst ps"
        );
        for row in &cell.rows {
            println!(
                "  {:<10} {:<5} {:<12} {:>4} {:>10.4} {:>9.4} {:>10.4} {:>9.4} {:>7.4} {:>10.6} (sample {})",
                row.arc,
                row.output_edge,
                row.side,
                row.samples,
                row.session_mean_ps,
                row.session_sigma_ps,
                row.batch_mean_ps,
                row.batch_sigma_ps,
                row.sigma_difference_pct,
                row.largest_difference_ps,
                row.largest_difference_sample
            );
        }
        println!(
            "  re-run with the window doubled: {} {:?}; functional failures: {}",
            cell.reruns.len(),
            cell.reruns,
            cell.functional_failures.len()
        );
        for failure in &cell.functional_failures {
            let draws: Vec<String> = failure.draws.iter().map(|(copy, phig)| format!("{copy}={phig}")).collect();
            println!("  sample {} failed: {}\n    draws: {}", failure.sample, failure.reason, draws.join(" "));
        }
    }
    for shift in &report.threshold {
        println!(
            "threshold of {}: PHIG {} +- {:.6} V gives {:.6} V by hand and {:.6} V measured (gate voltage at the constant current, {:.6} V to {:.6} V)",
            shift.model, shift.nominal_phig, shift.sigma_phig, shift.implied_sigma_v, shift.measured_shift_v, shift.vg_nominal_v, shift.vg_shifted_v
        );
    }
}

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let [corner] = project.corners(&options.corners)?.try_into().map_err(|_| anyhow::anyhow!("mismatch runs one corner; name it with --corner"))?;
    if options.cells.is_empty() {
        bail!("mismatch needs --cell");
    }
    let cells = project.cells(&options.cells)?;
    let request = Request {
        samples: options.samples.context("mismatch needs --samples")?,
        seed: options.seed.context("mismatch needs --seed")?,
        slew_ps: options.slew_ps,
        load_ff: options.load_ff,
        jobs: options.jobs,
    };
    let report = mismatch::mismatch(&project, &corner, &cells, &request)?;

    print_report(&report);
    let path = super::write_check(&project, "mismatch", &report)?;
    for failure in &report.failures {
        eprintln!("mismatch: {failure}");
    }
    println!("mismatch: {} ({})", if report.passed { "pass" } else { "FAIL" }, path.display());
    Ok(report.passed)
}
