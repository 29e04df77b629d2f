// aleff pending

use super::Command;
use crate::Options;
use anyhow::Result;

pub const COMMAND: Command = Command {
    name: "pending",
    summary: "print signoff/pending; fail when an accuracy row stands on it",
    flags: &[],
    help: "\
Every row of the list is printed with its reason. An accuracy gate never waits on the list, so
a row of signoff's reference medians or arc items, or of the project's own playback or timed
path, fails the command.
",
    run,
};

fn run(_: &Options) -> Result<bool> {
    let pending = super::project()?.pending()?;
    println!("== signoff/pending: {} rows ==", pending.rows.len());
    for (key, reason) in &pending.rows {
        println!("{key:<52} {reason}");
    }
    let accuracy = pending.accuracy_rows();
    for (key, _) in &accuracy {
        eprintln!("pending: accuracy row {key} may not stand on the list");
    }
    Ok(accuracy.is_empty())
}
