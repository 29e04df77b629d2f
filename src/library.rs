// Liberty of one corner, assembled from its parameter file and the kit header.

use crate::cell::CellSpec;
use crate::flow::{kit_header, write_if_changed};
use crate::grid;
use crate::kit::{self, Corner, KitHeader};
use crate::liberty::{self, Conditions, Direction, Library, Pin, PinCapacitance, Sequential, Timing};
use crate::params::ParamFile;
use crate::project::Project;
use anyhow::{anyhow, bail, Context, Result};

/// Refinement: points are added where bilinear interpolation misses the model by more than this
/// share of the bound.
pub const REFINE_FRACTION: f64 = 0.4;
pub const REFINE_MAX_ADDED: usize = 10;

/// Writes one corner's Liberty from its parameter file.
pub fn write_liberty(project: &Project, corner: &Corner, cells: &[CellSpec], params: &ParamFile) -> Result<Vec<String>> {
    let header = kit_header(project, corner)?;
    let pending = project.pending()?;
    let lef_path = project.kit.lef();
    let lef = std::fs::read_to_string(&lef_path).with_context(|| format!("cannot read LEF {}", lef_path.display()))?;

    let mut written = Vec::new();
    let mut library_cells = Vec::new();
    for spec in cells {
        if pending.cell_left_out(&spec.name, &corner.name) {
            continue;
        }
        let area = kit::lef::cell_area(&lef, &spec.name)?;
        let template = header
            .template(&spec.template)
            .ok_or_else(|| anyhow!("{}: template {} is not in the kit header", spec.name, spec.template))?;
        let index_2 = template
            .index_2
            .as_ref()
            .ok_or_else(|| anyhow!("template {} has no index_2", template.name))?;

        let mut pins = Vec::new();
        for pin in &spec.pins {
            let direction = if pin.direction == "input" { Direction::Input } else { Direction::Output };
            let capacitance = if pin.direction == "input" {
                let measured = params.pin(&spec.name, &pin.name)?;
                Some(PinCapacitance { rise: measured.rise_ff, fall: measured.fall_ff })
            } else {
                None
            };
            let mut timing = Vec::new();
            for arc in spec.arcs.iter().filter(|a| a.output == pin.name) {
                let edges: Vec<_> = params
                    .arcs
                    .iter()
                    .filter(|a| a.cell == spec.name && a.related == arc.related && a.output == arc.output)
                    .collect();
                let find = |edge| {
                    edges
                        .iter()
                        .find(|a| a.output_edge == edge)
                        .copied()
                        .ok_or_else(|| anyhow!("{} arc {} has no {edge} parameters at {}", spec.name, arc.id(), corner.name))
                };
                let rise = find(crate::edge::Edge::Rise)?;
                let fall = find(crate::edge::Edge::Fall)?;
                let tau = params.tau_ps;
                let table = |model: &dyn Fn(f64, f64) -> f64, what: &str| {
                    grid::refine(&template.index_1, index_2, model, REFINE_FRACTION, REFINE_MAX_ADDED)
                        .with_context(|| format!("{} {} {what} at {}", spec.name, arc.id(), corner.name))
                };
                timing.push(Timing {
                    related_pin: arc.related.clone(),
                    timing_type: arc.timing_type.clone(),
                    timing_sense: arc.timing_sense.clone(),
                    template: spec.template.clone(),
                    cell_rise: Some(table(&|s, c| rise.delay_ps(tau, s, c), "cell_rise")?),
                    rise_transition: Some(table(&|s, c| rise.slew_ps(tau, s, c), "rise_transition")?),
                    cell_fall: Some(table(&|s, c| fall.delay_ps(tau, s, c), "cell_fall")?),
                    fall_transition: Some(table(&|s, c| fall.slew_ps(tau, s, c), "fall_transition")?),
                });
            }
            pins.push(Pin {
                name: pin.name.clone(),
                direction,
                clock: pin.clock,
                function: pin.function.clone(),
                capacitance,
                timing,
            });
        }
        let sequential = match (&spec.ff, &spec.latch) {
            (Some(ff), _) => Some(Sequential::Ff(ff.clone())),
            (None, Some(latch)) => Some(Sequential::Latch(latch.clone())),
            (None, None) => None,
        };
        library_cells.push(liberty::Cell { name: spec.name.clone(), area, pins, sequential });
        written.push(spec.name.clone());
    }

    let library = Library {
        name: format!("aleff_{}", corner.name),
        comment: format!(
            "aleff logical-effort model at {}: {} V, {} C, {} models, tau {:.4} ps",
            corner.name, corner.vdd, corner.temp, corner.process, params.tau_ps
        ),
        header,
        conditions: Conditions {
            corner: corner.name.clone(),
            process: 1.0,
            voltage: corner.vdd,
            temperature: corner.temp,
        },
        cells: library_cells,
    };
    let text = liberty::write(&library)?;
    let path = project.lib_file(&corner.name);
    write_if_changed(&path, &text)?;

    // the written header must read back as the kit's
    let written_header = kit::header::read_header(&path)?;
    same_header(&written_header, &library.header)
        .with_context(|| format!("{} does not carry the kit header", path.display()))?;
    Ok(written)
}

/// Compares the statements that the library takes from the kit header.
pub fn same_header(written: &KitHeader, kit: &KitHeader) -> Result<()> {
    let mut differences = Vec::new();
    let units = [
        ("time_unit", &written.time_unit, &kit.time_unit),
        ("voltage_unit", &written.voltage_unit, &kit.voltage_unit),
        ("current_unit", &written.current_unit, &kit.current_unit),
        ("leakage_power_unit", &written.leakage_power_unit, &kit.leakage_power_unit),
        ("pulling_resistance_unit", &written.pulling_resistance_unit, &kit.pulling_resistance_unit),
    ];
    for (name, a, b) in units {
        if a != b {
            differences.push(format!("{name} {a} against {b}"));
        }
    }
    if written.capacitive_load_unit != kit.capacitive_load_unit {
        differences.push(format!(
            "capacitive_load_unit {:?} against {:?}",
            written.capacitive_load_unit, kit.capacitive_load_unit
        ));
    }
    if written.thresholds != kit.thresholds {
        differences.push(format!("thresholds {:?} against {:?}", written.thresholds, kit.thresholds));
    }
    if written.slew_derate_from_library != kit.slew_derate_from_library {
        differences.push(format!(
            "slew_derate_from_library {} against {}",
            written.slew_derate_from_library, kit.slew_derate_from_library
        ));
    }
    for template in &kit.templates {
        match written.template(&template.name) {
            None => differences.push(format!("template {} is missing", template.name)),
            Some(found) if found != template => differences.push(format!("template {} differs", template.name)),
            Some(_) => {}
        }
    }
    if written.templates.len() != kit.templates.len() {
        differences.push(format!("{} templates against {}", written.templates.len(), kit.templates.len()));
    }
    if differences.is_empty() {
        Ok(())
    } else {
        bail!("{}", differences.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::Path;

    fn written_header(kit_header: &KitHeader, dir: &Path) -> KitHeader {
        let library = Library {
            name: "aleff_test".into(),
            comment: "header test".into(),
            header: kit_header.clone(),
            conditions: Conditions { corner: "tt".into(), process: 1.0, voltage: 0.7, temperature: 25.0 },
            cells: Vec::new(),
        };
        let path = dir.join("header.lib");
        std::fs::create_dir_all(dir).unwrap();
        std::fs::write(&path, liberty::write(&library).unwrap()).unwrap();
        kit::header::read_header(&path).unwrap()
    }

    #[test]
    fn written_header_equals_the_kit_header() {
        let kit = Kit::from_env().unwrap();
        let dir = std::env::temp_dir().join(format!("aleff-library-header-{}", std::process::id()));
        for process in ["tt", "ff", "ss"] {
            let mut header = kit.header("SEQ", process).unwrap();
            for template in kit.header("INVBUF", process).unwrap().templates {
                if header.template(&template.name).is_none() {
                    header.templates.push(template);
                }
            }
            let written = written_header(&header, &dir.join(process));
            same_header(&written, &header).unwrap();
        }
    }

    #[test]
    fn changed_threshold_is_caught() {
        let kit = Kit::from_env().unwrap();
        let header = kit.header("SEQ", "tt").unwrap();
        let dir = std::env::temp_dir().join(format!("aleff-library-header-changed-{}", std::process::id()));
        let written = written_header(&header, &dir);
        let mut changed = header.clone();
        changed.thresholds.slew_upper_rise = 80.0;
        let error = same_header(&written, &changed).unwrap_err();
        assert!(format!("{error}").contains("thresholds"), "{error}");

        let mut grid = header.clone();
        grid.templates[1].index_2.as_mut().unwrap()[6] = 50.0;
        assert!(same_header(&written, &grid).is_err());

        let mut unit = header;
        unit.time_unit = "1ns".into();
        assert!(same_header(&written, &unit).is_err());
    }
}
