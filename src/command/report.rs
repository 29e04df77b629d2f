// aleff report

use super::Command;
use crate::Options;
use aleff::project::SIGNOFF_NAME;
use aleff::report::{self, Run};
use aleff::study::Kind;
use anyhow::{bail, Context, Result};
use std::path::Path;

pub const COMMAND: Command = Command {
    name: "report",
    summary: "write reports/summary.md and its plots from the run's parameter files and checks",
    flags: &[],
    help: "\
Reads every corner's parameter file, build/checks/playback.json and signoff's report.json and
reference tables under build/signoff/aleff, so `make`, `aleff playback` and `signoff run` must
have run first. For every arc edge it fits three models across the corners at once (frozen:
tt's model with each corner's tau; joint: g and p shared, the slew terms free per corner;
own tau: as joint with a factor on each corner's tau, 1 at tt) and judges each on every
corner's unseen points as playback simulated them. It writes reports/summary.md, which names
the commit and date of the run, the SVG plots beside it, and the fits to
build/checks/report.json. A missing or unreadable input fails the command with the file named,
and so does a fit that is rank deficient or does not converge.
",
    run,
};

/// The checked-out commit, marked when tracked files outside reports/ differ from it.
fn commit() -> Result<String> {
    let git = |args: &[&str]| -> Result<String> {
        let output = std::process::Command::new("git").args(args).output().context("cannot run git")?;
        if !output.status.success() {
            bail!("git {} failed: {}", args.join(" "), String::from_utf8_lossy(&output.stderr).trim());
        }
        Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    let head = git(&["rev-parse", "--short=7", "HEAD"])?;
    let changed = git(&["status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)reports"])?;
    Ok(if changed.is_empty() { head } else { format!("{head} with uncommitted changes") })
}

fn run(_: &Options) -> Result<bool> {
    let project = super::project()?;
    let corners = project.corners(&[])?;
    let cells = project.cells(&[])?;
    let inputs = report::read_inputs(
        &corners,
        &cells,
        &|corner| project.params_file(corner),
        &project.checks_dir().join("playback.json"),
        &project.build().join("signoff").join(SIGNOFF_NAME),
    )?;
    let studies = report::study_edges(&inputs.cells, &inputs.corners, &inputs.params, &inputs.playback)?;

    let seconds = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH)?.as_secs();
    let run = Run { commit: commit()?, date: report::utc_date(seconds) };
    let written = report::write(&project.root.join("reports"), &inputs, &studies, &run)?;
    let checks = super::write_check(&project, "report", &serde_json::json!({ "run": run, "edges": studies }))?;

    println!("{:<34} {:>7} {:>7} {:>7}", "worst unseen delay over corners", "frozen", "joint", "own tau");
    for study in &studies {
        let worst = |kind: Kind| study.delay.of(kind).worst_unseen_ratio();
        println!("{:<34} {:>7.3} {:>7.3} {:>7.3}", study.name(), worst(Kind::Frozen), worst(Kind::Joint), worst(Kind::OwnTau));
    }
    for path in written.iter().chain([&checks]) {
        println!("report: wrote {}", path.strip_prefix(&project.root).unwrap_or(Path::new(path)).display());
    }
    Ok(true)
}
