// aleff constraints

use super::{Command, Flag, CELL, CORNER, JOBS};
use crate::Options;
use aleff::constraint::{self, Report, Selection};
use aleff::library;
use aleff::params::ParamFile;
use anyhow::{bail, Result};

const ONLY: Flag = Flag {
    name: "--only",
    usage: "[--only CELL/PIN/CORNER]...",
    text: "--only CELL/PIN/CORNER  only this constrained pin at this corner (repeatable; not with --cell or --corner)",
};

pub const COMMAND: Command = Command {
    name: "constraints",
    summary: "bisect setup and hold of every constrained pin, fit their tables and write them",
    flags: &[CORNER, CELL, ONLY, JOBS],
    help: "\
Each [[constraint]] of a cell file names a pin, its clock pin, its timing types and, where the
pin is judged in one side state, its when; the other side pins are held low. A select pin
judged in several states lists them as states, and its table holds the larger of their
surfaces. Every point is one data slew by one clock slew, at the cell's smallest load, and both
data edges of a timing type share each run. The reference of a point is the run with the data
edge one settle time away on the passing side. A flip-flop passes when its output ends within
1 % of vdd of the intended rail with its clock-to-output delay at most 1.1 times the
reference, and for hold never comes back more than 10 % of vdd once there. A latch's setup
passes on the same terms with the delay taken from the data edge, and its hold when Q never
moves more than 10 % of vdd from the value held at the close. A clock gate passes when GCLK
pulses with its delay at most 1.1 times the reference, or, where the latched enable is low,
stays within 10 % of vdd of ground for the whole cycle. The bisection checks both ends of its
bracket first, widens a wrong bracket by doubling, and halves it until it is narrower than
0.1 ps; the value is the passing end. The first point starts from one settle time before the
clock edge to half one after it, later points from the surface fitted so far, plus and minus
2 ps. A point may take 40 runs.

Every run goes through the result cache and the retry ladder. In these runs the rungs and the
breakpoint retries never move an edge: they scale the maximum step by 0.97, and by 0.94, 0.91
and 0.88 for the retries. A run that no rung can finish fails its job.

Each table is fitted on the 4 by 4 set of 5, 20, 80 and 320 ps in both slews and judged at four
points bisected afresh (28 by 226, 226 by 28, 14 by 56.6 and 113 by 113 ps), both as the fitted
surface and as the bilinear lookup of the written table, against max(5 %, 2 ps). The tables
go into the corner's parameter file in place of those they replace, and the corner's Liberty
is written again. A table that misses is left out of the Liberty and fails the run unless
signoff/pending lists it as constraint:CELL/CORNER/PIN/TIMING_TYPE/EDGE, and a listed table
that passes fails too. `aleff fit` writes the parameter file afresh without constraints, so run
this command again after it; its runs are then served from the cache. --only picks single pins
at single corners, as CI's sample does. The figures go to build/checks/constraints.json.
",
    run,
};

fn print_report(report: &Report) {
    println!(
        "{:<8} {:<22} {:<4} {:<14} {:<5} {:>6} {:>7} {:>7} {:>5} {:>4}  {}",
        "corner", "cell", "pin", "timing_type", "edge", "fit", "unseen", "table", "runs", "rung", "5x5, 20x20, 320x320 ps"
    );
    for table in &report.tables {
        let values: Vec<String> = table.at_grid.iter().map(|point| format!("{:.2}", point[2])).collect();
        println!(
            "{:<8} {:<22} {:<4} {:<14} {:<5} {:>6.3} {:>7.3} {:>7.3} {:>5} {:>4}  {}{}",
            table.corner,
            table.cell,
            table.pin,
            table.timing_type,
            table.constrained_edge.as_str(),
            table.worst_fit_ratio,
            table.worst_unseen_ratio,
            table.worst_table_ratio,
            table.runs,
            table.highest_rung,
            values.join(", "),
            if table.in_library { "" } else { " (left out of the library)" }
        );
    }
    for stand_in in &report.stand_ins {
        println!("operating point with a shunt: {stand_in}");
    }
}

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let selection = Selection::parse(&options.only)?;
    let (corners, cells) = if selection.only.is_empty() {
        (project.corners(&options.corners)?, project.cells(&options.cells)?)
    } else {
        if !options.corners.is_empty() || !options.cells.is_empty() {
            bail!("--only names its cells and corners; give no --cell or --corner with it");
        }
        let mut corner_names: Vec<String> = Vec::new();
        let mut cell_names: Vec<String> = Vec::new();
        for (cell, _, corner) in &selection.only {
            if !corner_names.contains(corner) {
                corner_names.push(corner.clone());
            }
            if !cell_names.contains(cell) {
                cell_names.push(cell.clone());
            }
        }
        let cells = project.cells(&cell_names)?;
        for (cell, pin, _) in &selection.only {
            let spec = cells.iter().find(|spec| spec.name == *cell).expect("loaded above");
            if !spec.constraints.iter().any(|entry| entry.pin == *pin) {
                bail!("--only {cell}/{pin}: the cell names no constraint of pin {pin}");
            }
        }
        (project.corners(&corner_names)?, cells)
    };
    let report = constraint::constraints(&project, &corners, &cells, &selection, options.jobs)?;

    // every cell of the library, not only those bisected here
    let library = project.cells(&[])?;
    for corner in &corners {
        let params = ParamFile::read(&project.params_file(&corner.name))?;
        library::write_liberty(&project, corner, &library, &params)?;
    }

    print_report(&report);
    let path = super::write_check(&project, "constraints", &report)?;
    for failure in &report.failures {
        eprintln!("constraints: {failure}");
    }
    println!("constraints: {} ({})", if report.passed { "pass" } else { "FAIL" }, path.display());
    Ok(report.passed)
}
