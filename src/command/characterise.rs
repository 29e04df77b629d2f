// aleff characterise

use super::{Command, Flag, CELL, CORNER, JOBS};
use crate::Options;
use aleff::flow;
use anyhow::Result;

pub const COMMAND: Command = Command {
    name: "characterise",
    summary: "simulate the fit set of every cell at every corner",
    flags: &[
        CORNER,
        CELL,
        JOBS,
        Flag {
            name: "--cached-only",
            usage: "[--cached-only]",
            text: "--cached-only  fail before simulating unless the cache holds every job whole",
        },
    ],
    help: "\
Prepares the kit files of each corner under build/kit/, renders one deck for each arc and one
for each input pin, and runs them in worker processes through libngspice. Every arc is simulated
at the fit set of 4 slews by 4 loads, every input pin at one slew for its rise and fall
capacitance. A job whose point fails runs its whole sweep again on the next rung of the retry
ladder. At the two rungs with the smaller step, a point that fails with a timestep too small at
a breakpoint of its stimulus is first run again up to three times with its data edges moved,
and each point records how many of these retries it needed. The measurements of each cell go to
build/meas/<corner>/<cell>.json.

Every point goes through the result cache in build/cache/. Its key covers the deck, the files
the deck includes, the OSDI library, the version of the running ngspice, the point's commands
at its rung and retry, and the measurement windows and thresholds. A job is served whole from the lowest
rung at which every point has an entry, without loading its circuit. Otherwise each point is
taken from its entry or simulated, and stored once it passes. A failed run is never stored,
and an entry that does not read back fails the job with its file named (remove the file to
simulate the point again). The run ends with the count of points simulated and served.

With --cached-only nothing is simulated: the run fails first, naming the first job and point
with no entry at any rung, unless the cache can serve every job.
",
    run,
};

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let corners = project.corners(&options.corners)?;
    let cells = project.cells(&options.cells)?;
    flow::characterise(&project, &corners, &cells, options.jobs, options.cached_only)?;
    Ok(true)
}
