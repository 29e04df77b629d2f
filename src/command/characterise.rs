// aleff characterise

use super::{Command, CELL, CORNER, JOBS};
use crate::Options;
use aleff::flow;
use anyhow::Result;

pub const COMMAND: Command = Command {
    name: "characterise",
    summary: "simulate the fit set of every cell at every corner",
    flags: &[CORNER, CELL, JOBS],
    help: "\
Prepares the kit files of each corner under build/kit/, renders one deck for each arc and one
for each input pin, and runs them in worker processes through libngspice. Every arc is simulated
at the fit set of 4 slews by 4 loads, every input pin at one slew for its rise and fall
capacitance. A job whose point fails runs its whole sweep again on the next rung of the retry
ladder. The measurements of each cell go to build/meas/<corner>/<cell>.json.
",
    run,
};

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let corners = project.corners(&options.corners)?;
    let cells = project.cells(&options.cells)?;
    flow::characterise(&project, &corners, &cells, options.jobs)?;
    Ok(true)
}
