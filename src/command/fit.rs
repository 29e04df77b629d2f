// aleff fit

use super::{Command, CELL, CORNER};
use crate::Options;
use aleff::cell::CellSpec;
use aleff::params::{self, ParamFile};
use aleff::project::Project;
use anyhow::Result;

pub const COMMAND: Command = Command {
    name: "fit",
    summary: "fit tau and each arc, write build/params/<corner>.toml",
    flags: &[CORNER, CELL],
    help: "\
Reads the measurements that `aleff characterise` stored. The calibration inverters always take
part, whichever cells are named. Tau comes from the inverters with g = 1 and a parasitic delay
for each, on their 5 and 20 ps rows. Then every arc edge gets the form its cell file names for
its delay and its output slew: shielded for the sequential arcs, normalised for the inverters.
The fits beside it (pure, and for a normalised arc the shielded form and the start of its fit)
are kept in the parameter file. The worst fit of each is printed in units of the bound
max(5 %, 2 ps). Each arc edge also records its rung and, as retried_points, how many of its fit
points passed only on a retry with their data edges moved.
",
    run,
};

/// The named cells after the calibration inverters.
fn fit_cells(project: &Project, options: &Options) -> Result<Vec<CellSpec>> {
    let cells = project.cells(&options.cells)?;
    let mut fit_cells = project.calibration_cells()?;
    for spec in cells {
        if !fit_cells.iter().any(|c| c.name == spec.name) {
            fit_cells.push(spec);
        }
    }
    Ok(fit_cells)
}

fn print_fit(corner: &str, file: &ParamFile) {
    println!(
        "fit {}: tau {:.4} ps (calibration worst {:.2} of the bound, p {:?})",
        corner, file.tau_ps, file.calibration.worst_fit_ratio, file.calibration.parasitics
    );
    for arc in &file.arcs {
        let beside: Vec<String> = arc
            .beside
            .iter()
            .map(|b| format!("{} {:.2}", b.fit, b.delay.worst_fit_ratio))
            .collect();
        println!(
            "  {:<40} {:<10} g {:>8.4} p {:>8.4} worst fit {:.2}, slew {:.2} (beside: {})",
            arc.id(),
            arc.delay.model.form().name(),
            arc.delay.g(),
            arc.delay.p(),
            arc.delay.worst_fit_ratio,
            arc.slew.worst_fit_ratio,
            beside.join(", ")
        );
    }
}

fn run(options: &Options) -> Result<bool> {
    let project = super::project()?;
    let corners = project.corners(&options.corners)?;
    let fit_cells = fit_cells(&project, options)?;
    for corner in &corners {
        let measurements = fit_cells
            .iter()
            .map(|spec| params::read_measurements(&project.meas_file(&corner.name, &spec.name)))
            .collect::<Result<Vec<_>>>()?;
        let file = params::fit_corner(corner, &fit_cells, &measurements)?;
        file.write(&project.params_file(&corner.name))?;
        print_fit(&corner.name, &file);
    }
    Ok(true)
}
