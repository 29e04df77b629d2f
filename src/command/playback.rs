// aleff playback

use super::{Command, Flag, CELL, CORNER, JOBS};
use crate::Options;
use aleff::playback::{self, Report};
use anyhow::Result;
use std::path::Path;

pub const COMMAND: Command = Command {
    name: "playback",
    summary: "simulate the unseen set afresh and compare with the parameter files",
    flags: &[
        CORNER,
        CELL,
        JOBS,
        Flag {
            name: "--points",
            usage: "[--points FILE]",
            text: "--points FILE  extra points, a TOML file of [[point]] tables",
        },
    ],
    help: "\
Every arc is simulated at the unseen points of its parameter file, which the fit never saw,
and at any extra points given for it. Each arc edge's worst error over the bound max(5 %, 2 ps)
is written back to the parameter file as worst_unseen_ratio, and so is that of each fit kept
beside it, with the count of unseen points that passed only on a retry with their data edges
moved as retried_unseen_points. The whole comparison goes to build/checks/playback.json, and the table printed
gives the worst delay and slew error of every arc edge, with the fits beside for an inverter.
A miss above the bound fails when its arc is in the library. A cell or an arc that
signoff/pending leaves out (aleff:liberty:CELL/CORNER/present, arc:CELL/CORNER/RELATED-OUTPUT)
but that passes every point fails too, so that its row is removed. Each [[point]]
of a points file gives cell, related, output, slew_ps and load_ff.

Playback never reads or writes the result cache, so every point is simulated afresh, and the
run prints that count with 0 served from the cache.
",
    run,
};

fn print_report(report: &Report) {
    println!(
        "{:<8} {:<22} {:<10} {:<5} {:<10} {:>7} {:>7} {:>7}  {}",
        "corner", "cell", "arc", "edge", "form", "worst", "delay", "slew", "where"
    );
    for verdict in &report.arcs {
        println!(
            "{:<8} {:<22} {:<10} {:<5} {:<10} {:>7.3} {:>7.3} {:>7.3}  {}{}",
            verdict.corner,
            verdict.cell,
            format!("{}->{}", verdict.related, verdict.output),
            verdict.output_edge.as_str(),
            verdict.form,
            verdict.worst_ratio,
            verdict.worst_delay_ratio,
            verdict.worst_slew_ratio,
            verdict.worst_what,
            if verdict.in_library { "" } else { " (left out of the library)" }
        );
        if verdict.form != "shielded" {
            let beside: Vec<String> = verdict.beside.iter().map(|(fit, worst)| format!("{fit} {worst:.3}")).collect();
            println!("{:<57} beside: {}", "", beside.join(", "));
        }
    }
}

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let corners = project.corners(&options.corners)?;
    let cells = project.cells(&options.cells)?;
    let extra = options.points.as_ref().map(|path| playback::read_extra(Path::new(path))).transpose()?;
    let report = playback::playback(&project, &corners, &cells, extra.as_ref(), options.jobs)?;

    print_report(&report);
    let path = super::write_check(&project, "playback", &report)?;
    for failure in &report.failures {
        eprintln!("playback: {failure}");
    }
    println!("playback: {} ({})", if report.passed { "pass" } else { "FAIL" }, path.display());
    Ok(report.passed)
}
