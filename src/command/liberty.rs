// aleff liberty

use super::{Command, CELL, CORNER};
use crate::Options;
use aleff::library;
use aleff::params::ParamFile;
use anyhow::Result;

pub const COMMAND: Command = Command {
    name: "liberty",
    summary: "write build/lib/<corner>/aleff_<corner>.lib from the parameter files",
    flags: &[CORNER, CELL],
    help: "\
Each table starts on the grid of the cell's template in the kit header. Where bilinear
interpolation misses the model by more than 0.4 of the bound, the interval is split at its
midpoint, and a table that needs more than 10 added points fails. A cell that signoff/pending
leaves out at a corner is not written. The header of the written file is read back and must
equal the kit's.
",
    run,
};

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let corners = project.corners(&options.corners)?;
    let cells = project.cells(&options.cells)?;
    for corner in &corners {
        let params = ParamFile::read(&project.params_file(&corner.name))?;
        let written = library::write_liberty(&project, corner, &cells, &params)?;
        println!("liberty {}: {} ({})", corner.name, project.lib_file(&corner.name).display(), written.join(", "));
    }
    Ok(true)
}
