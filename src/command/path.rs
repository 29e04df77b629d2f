// aleff path

use super::{Command, CORNER, JOBS};
use crate::Options;
use aleff::path::{self, Report};
use anyhow::Result;

pub const COMMAND: Command = Command {
    name: "path",
    summary: "time the shift register's path in OpenSTA and in ngspice and compare",
    flags: &[CORNER, JOBS],
    help: "\
At each corner, Yosys maps designs/shift_register onto that corner's Liberty (synth.ys:
synth -noabc, dfflibmap -liberty, opt -full) in build/path/CORNER, and the mapping fails on
any warning or error line in Yosys's whole log (yosys.log) and when any cell outside the
library remains. OpenSTA reads the Liberty, the mapped netlist and constraints.sdc
and reports the path from the clock port through the ICGx2 and the DFFHQNx1 whose D is the
serial input to the next flip-flop's D, once for each edge of QN (sta.tcl, report_checks
-unconstrained -rise_through QN, then -fall_through QN, -to D -format full_clock_expanded).
The step fails on any OpenSTA warning or error, on a missing report or no path for either edge,
and unless each path runs clk, ICGx2 CLK and GCLK, DFFHQNx1 CLK and QN on the edge asked for,
next D, and nothing else.

The mapped netlist is then written as a transistor-level deck (path.sp) from the kit's
subcircuits, every instance once with its nodes in the order of its .subckt line, wires ideal,
the SDC's input transition on the clock and its load on each output. The clock rises three
times; the serial input makes the launching QN fall at the second edge and rise at the third.
ngspice -b measures, at the Liberty's thresholds, the arrival at the next D and the delay of
each stage on both edges, and a measurement missing on either edge fails the corner. Each
edge's arrival must agree within 10 % of the ngspice value at every corner. Both views go to
build/checks/path.json.
",
    run,
};

fn print_report(report: &Report) {
    println!("{:<9} {:<5} {:>10} {:>11} {:>8}  stage delays, STA / ngspice (ps)", "corner", "QN", "STA ps", "ngspice ps", "error");
    for corner in &report.corners {
        for arrival in &corner.arrivals {
            let stages: Vec<String> =
                arrival.stages.iter().map(|stage| format!("{} {:.2} / {:.2}", stage.name, stage.sta_ps, stage.ngspice_ps)).collect();
            println!(
                "{:<9} {:<5} {:>10.3} {:>11.3} {:>7.2}%  {}{}",
                corner.corner,
                arrival.qn_edge,
                arrival.sta_arrival_ps,
                arrival.ngspice_arrival_ps,
                100.0 * arrival.error,
                stages.join(", "),
                if arrival.passes { "" } else { "  MISS" }
            );
        }
    }
}

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let corners = project.corners(&options.corners)?;
    let report = path::run(&project, &corners, options.jobs)?;
    print_report(&report);
    let written = super::write_check(&project, "path", &report)?;
    for failure in &report.failures {
        eprintln!("path: {}: {}", failure.corner, failure.reason);
    }
    let passes = report.passes();
    println!("path: {} within {} % on both QN edges at {} of {} corners ({})", if passes { "pass" } else { "FAIL" }, 100.0 * path::BOUND,
        report.corners.iter().filter(|corner| corner.passes).count(), corners.len(), written.display());
    Ok(passes)
}
