// Liberty of one corner, assembled from its parameter file and the kit header.

use crate::cell::CellSpec;
use crate::edge::Edge;
use crate::flow::{kit_header, write_if_changed};
use crate::grid;
use crate::kit::{self, Corner, KitHeader, Template};
use crate::liberty::{self, Conditions, Constraint, Direction, Library, Pin, PinCapacitance, Sequential, Timing};
use crate::grid::Table;
use crate::params::{ArcParams, ParamFile};
use crate::project::{Pending, Project};
use crate::surface;
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::HashSet;

/// Refinement: points are added where bilinear interpolation misses the model by more than this
/// share of the bound.
pub const REFINE_FRACTION: f64 = 0.4;
pub const REFINE_MAX_ADDED: usize = 10;

/// The kit header's template of every setup and hold table.
pub const CONSTRAINT_TEMPLATE: &str = "constraint_template_7x7";

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    Delay,
    Slew,
}

/// One timing table of an arc edge on a template grid, refined where bilinear lookup misses the
/// model that playback compares with ngspice.
pub fn arc_table(arc: &ArcParams, tau: f64, quantity: Quantity, index_1: &[f64], index_2: &[f64]) -> Result<Table> {
    let model = |slew: f64, load: f64| match quantity {
        Quantity::Delay => arc.delay_ps(tau, slew, load),
        Quantity::Slew => arc.slew_ps(tau, slew, load),
    };
    grid::refine(index_1, index_2, &model, REFINE_FRACTION, REFINE_MAX_ADDED)
}

/// Setup and hold groups of one pin from the parameter file's constraint entries, one group for
/// each related pin, timing type and condition. An entry's table is written only when it passes
/// on its unseen points and no pending row leaves it out, and a group left with neither table is
/// dropped. Two entries for the same group and edge fail.
pub fn constraint_groups(
    params: &ParamFile,
    pending: &Pending,
    corner: &str,
    cell: &str,
    pin: &str,
    template: &Template,
) -> Result<Vec<Constraint>> {
    let index_2 = template
        .index_2
        .as_ref()
        .ok_or_else(|| anyhow!("template {} has no index_2", template.name))?;
    let mut groups: Vec<Constraint> = Vec::new();
    let mut seen = HashSet::new();
    for entry in params.constraints.iter().filter(|entry| entry.cell == cell && entry.pin == pin) {
        let condition = entry.when.as_ref().map(|when| format!(" when {when}")).unwrap_or_default();
        ensure!(
            seen.insert((&entry.related, &entry.timing_type, &entry.when, entry.constrained_edge)),
            "{} from {}{condition} appears more than once at {corner}",
            entry.id(),
            entry.related
        );

        let found = groups.iter().position(|group| {
            group.related_pin == entry.related && group.timing_type == entry.timing_type && group.when == entry.when
        });
        let index = match found {
            Some(index) => index,
            None => {
                let sdf_cond = match &entry.when {
                    Some(when) => Some(liberty::sdf_condition(when).with_context(|| entry.id())?),
                    None => None,
                };
                groups.push(Constraint {
                    related_pin: entry.related.clone(),
                    timing_type: entry.timing_type.clone(),
                    template: template.name.clone(),
                    when: entry.when.clone(),
                    sdf_cond,
                    rise_constraint: None,
                    fall_constraint: None,
                });
                groups.len() - 1
            }
        };

        if !entry.passes() || pending.constraint_left_out(cell, corner, pin, &entry.timing_type, entry.constrained_edge) {
            continue;
        }
        let table = surface::table(&entry.surfaces(), &template.index_1, index_2);
        let group = &mut groups[index];
        match entry.constrained_edge {
            Edge::Rise => group.rise_constraint = Some(table),
            Edge::Fall => group.fall_constraint = Some(table),
        }
    }
    groups.retain(|group| group.rise_constraint.is_some() || group.fall_constraint.is_some());
    Ok(groups)
}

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
            .map(|loads| spec.scaled_loads(loads))
            .ok_or_else(|| anyhow!("template {} has no index_2", template.name))?;

        // setup and hold entries, which only input pins take
        let constrained: Vec<_> = params.constraints.iter().filter(|entry| entry.cell == spec.name).collect();
        for entry in &constrained {
            ensure!(
                spec.pins.iter().any(|pin| pin.name == entry.pin && pin.direction == "input"),
                "{} at {}: {} is not an input pin of the cell",
                entry.id(),
                corner.name,
                entry.pin
            );
        }
        let constraint_template = if constrained.is_empty() {
            None
        } else {
            let found = header.template(CONSTRAINT_TEMPLATE);
            Some(found.ok_or_else(|| anyhow!("{}: template {CONSTRAINT_TEMPLATE} is not in the kit header", spec.name))?)
        };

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
            let in_library = |arc: &&crate::cell::ArcSpec| {
                arc.output == pin.name && !pending.arc_left_out(&spec.name, &corner.name, &format!("{}-{}", arc.related, arc.output))
            };
            for arc in spec.arcs.iter().filter(in_library) {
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
                let table = |edge: &ArcParams, quantity: Quantity, what: &str| {
                    arc_table(edge, params.tau_ps, quantity, &template.index_1, &index_2)
                        .with_context(|| format!("{} {} {what} at {}", spec.name, arc.id(), corner.name))
                };
                timing.push(Timing {
                    related_pin: arc.related.clone(),
                    timing_type: arc.timing_type.clone(),
                    timing_sense: arc.timing_sense.clone(),
                    template: spec.template.clone(),
                    cell_rise: Some(table(rise, Quantity::Delay, "cell_rise")?),
                    rise_transition: Some(table(rise, Quantity::Slew, "rise_transition")?),
                    cell_fall: Some(table(fall, Quantity::Delay, "cell_fall")?),
                    fall_transition: Some(table(fall, Quantity::Slew, "fall_transition")?),
                });
            }
            let constraints = match constraint_template {
                Some(template) => constraint_groups(params, &pending, &corner.name, &spec.name, &pin.name, template)?,
                None => Vec::new(),
            };
            pins.push(Pin {
                name: pin.name.clone(),
                direction,
                clock: pin.clock,
                function: pin.function.clone(),
                state_function: pin.state_function.clone(),
                role: pin.role.clone(),
                capacitance,
                timing,
                constraints,
            });
        }
        let sequential = match (&spec.ff, &spec.latch) {
            (Some(ff), _) => Some(Sequential::Ff(ff.clone())),
            (None, Some(latch)) => Some(Sequential::Latch(latch.clone())),
            (None, None) => None,
        };
        library_cells.push(liberty::Cell {
            name: spec.name.clone(),
            area,
            clock_gating_integrated_cell: spec.clock_gating_integrated_cell.clone(),
            pins,
            sequential,
        });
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

    fn normalised_case() -> ParamFile {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/params/normalised.toml");
        ParamFile::read(&path).unwrap()
    }

    const INDEX_1: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
    const INDEX_2: [f64; 7] = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08];

    #[test]
    fn playback_and_table_agree_on_a_normalised_arc() {
        let file = normalised_case();
        let arc = &file.arcs[0];
        let delay = arc_table(arc, file.tau_ps, Quantity::Delay, &INDEX_1, &INDEX_2).unwrap();
        let slew = arc_table(arc, file.tau_ps, Quantity::Slew, &INDEX_1, &INDEX_2).unwrap();
        let compared = crate::playback::compare_point(&arc.delay, &arc.slew, arc.cin_ff, file.tau_ps, (20.0, 2.88), (30.0, 30.0));
        // refinement may add points, so the grid point is looked up
        let at = |table: &Table| {
            let i = table.index_1.iter().position(|&x| x == 20.0).unwrap();
            let j = table.index_2.iter().position(|&y| y == 2.88).unwrap();
            table.values[i][j]
        };
        assert_eq!(compared.model_delay_ps, at(&delay));
        assert_eq!(compared.model_slew_ps, at(&slew));
        assert!(compared.model_delay_ps != compared.model_slew_ps);
    }

    // Corners by hand from t*(1 + G(s/t)) with tau 2 ps, cin 0.5 fF, g 0.93, p 0.81 and
    // f = (-0.01, 0.875, -2.05, 0.85):
    //   20 ps: 20.3406285292 (2.88 fF), 56.1272792833 (11.52 fF)
    //   80 ps: 38.2164478613 (2.88 fF), 76.176676654 (11.52 fF), 218.9323126548 (46.08 fF)
    //   320 ps: 145.1327831624 (11.52 fF), 299.5109603039 (46.08 fF)
    // The two corners no lookup below uses are taken from the model.
    #[test]
    fn normalised_table_off_the_grid() {
        let file = normalised_case();
        let arc = &file.arcs[0];
        let model = |slew: f64, load: f64| arc.delay_ps(file.tau_ps, slew, load);

        // no refinement, so the cells are the ones written out here
        let table = grid::refine(&[20.0, 80.0, 320.0], &[2.88, 11.52, 46.08], &model, 1e9, 0).unwrap();
        let corners = [
            [20.3406285292, 56.1272792833, model(20.0, 46.08)],
            [38.2164478613, 76.176676654, 218.9323126548],
            [model(320.0, 2.88), 145.1327831624, 299.5109603039],
        ];
        for (row, hand) in table.values.iter().zip(&corners) {
            for (value, hand) in row.iter().zip(hand) {
                assert!((value - hand).abs() < 1e-9, "{value} against {hand}");
            }
        }

        // 50 ps, 5 fF: dx = 0.5, dy = 2.12/8.64 = 0.24537037
        let hand: f64 = 0.5 * (1.0 - 0.24537037037037038) * (20.3406285292 + 38.2164478613)
            + 0.5 * 0.24537037037037038 * (56.1272792833 + 76.176676654);
        assert!((hand - 38.3261877693).abs() < 1e-9, "{hand}");
        assert!((grid::bilinear(&table, 50.0, 5.0) - 38.3261877693).abs() < 1e-8);

        // last interval of both axes, 200 ps, 30 fF: dx = 0.5, dy = 18.48/34.56 = 0.53472222
        let hand: f64 = 0.5 * (1.0 - 0.5347222222222222) * (76.176676654 + 145.1327831624)
            + 0.5 * 0.5347222222222222 * (218.9323126548 + 299.5109603039);
        assert!((hand - 190.0967563386).abs() < 1e-9, "{hand}");
        assert!((grid::bilinear(&table, 200.0, 30.0) - 190.0967563386).abs() < 1e-8);

        // the model itself lies off the straight lines between corners
        assert!((model(50.0, 5.0) - 39.4237464734).abs() < 1e-8);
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

    fn seven_term_case() -> ParamFile {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/params/seven_term.toml");
        ParamFile::read(&path).unwrap()
    }

    fn constraint_template() -> Template {
        Template {
            group: "lu_table_template".into(),
            name: CONSTRAINT_TEMPLATE.into(),
            variable_1: "constrained_pin_transition".into(),
            variable_2: Some("related_pin_transition".into()),
            index_1: INDEX_1.to_vec(),
            index_2: Some(INDEX_1.to_vec()),
        }
    }

    const FLOP: &str = "DFFHQNx1_ASAP7_75t_R";

    fn setup_groups(params: &ParamFile, pending: &str) -> Result<Vec<Constraint>> {
        let pending = Pending::parse(pending).unwrap();
        constraint_groups(params, &pending, "tt", FLOP, "D", &constraint_template())
    }

    // (rise, fall) written in the one group of the setup case
    fn edges(groups: &[Constraint]) -> (bool, bool) {
        let [group] = groups else { panic!("{} groups", groups.len()) };
        (group.rise_constraint.is_some(), group.fall_constraint.is_some())
    }

    #[test]
    fn constraint_tables_come_from_the_surfaces() {
        let params = seven_term_case();
        let groups = setup_groups(&params, "").unwrap();
        assert_eq!(edges(&groups), (true, true));
        let group = &groups[0];
        assert_eq!((group.related_pin.as_str(), group.timing_type.as_str()), ("CLK", "setup_rising"));
        assert_eq!((group.template.as_str(), &group.when, &group.sdf_cond), (CONSTRAINT_TEMPLATE, &None, &None));
        let [rise, fall] = params.constraints.as_slice() else { unreachable!() };
        assert_eq!(group.rise_constraint, Some(surface::table(&rise.surfaces(), &INDEX_1, &INDEX_1)));
        assert_eq!(group.fall_constraint, Some(surface::table(&fall.surfaces(), &INDEX_1, &INDEX_1)));

        let other = constraint_groups(&params, &Pending::parse("").unwrap(), "tt", FLOP, "CLK", &constraint_template());
        assert!(other.unwrap().is_empty());
    }

    #[test]
    fn failing_entry_leaves_the_other_edge() {
        let mut params = seven_term_case();
        params.constraints[0].worst_unseen_ratio = 1.01;
        assert_eq!(edges(&setup_groups(&params, "").unwrap()), (false, true));

        let mut params = seven_term_case();
        params.constraints[1].worst_table_ratio = 1.01;
        assert_eq!(edges(&setup_groups(&params, "").unwrap()), (true, false));

        params.constraints[0].worst_table_ratio = 1.2;
        assert!(setup_groups(&params, "").unwrap().is_empty());
    }

    #[test]
    fn pending_row_leaves_out_one_edge() {
        let params = seven_term_case();
        let fall = format!("constraint:{FLOP}/tt/D/setup_rising/fall  unseen 1.3 of the bound\n");
        assert_eq!(edges(&setup_groups(&params, &fall).unwrap()), (true, false));
        let rise = format!("constraint:{FLOP}/*/D/setup_*/rise  left out\n");
        assert_eq!(edges(&setup_groups(&params, &rise).unwrap()), (false, true));
        assert!(setup_groups(&params, &format!("{fall}{rise}")).unwrap().is_empty());
        let elsewhere = format!("constraint:{FLOP}/ss/D/setup_rising/fall  another corner\n");
        assert_eq!(edges(&setup_groups(&params, &elsewhere).unwrap()), (true, true));
    }

    #[test]
    fn conditions_make_groups_of_their_own() {
        let mut params = seven_term_case();
        let mut scan = params.constraints.clone();
        for entry in &mut scan {
            entry.when = Some("(!SE * SI)".into());
        }
        params.constraints.extend(scan);
        let groups = setup_groups(&params, "").unwrap();
        assert_eq!(groups.len(), 2);
        assert_eq!(groups[1].when.as_deref(), Some("(!SE * SI)"));
        assert_eq!(groups[1].sdf_cond.as_deref(), Some("SE == 1'b0 && SI == 1'b1"));
        assert_eq!(groups[0].rise_constraint, groups[1].rise_constraint);

        params.constraints[3].when = Some("SE | SI".into());
        let message = format!("{:#}", setup_groups(&params, "").unwrap_err());
        assert!(message.contains("not a product of pins"), "{message}");
    }

    #[test]
    fn repeated_entry_fails() {
        let mut params = seven_term_case();
        let mut repeated = params.constraints[1].clone();
        repeated.worst_unseen_ratio = 3.0;
        params.constraints.push(repeated);
        let message = format!("{:#}", setup_groups(&params, "").unwrap_err());
        assert!(message.contains(&format!("{FLOP}:D:setup_rising:fall from CLK appears more than once at tt")), "{message}");
    }

    // the kit's own template passes the writer's check, and the tables carry no index of their own
    #[test]
    fn a_when_goes_with_its_sdf_cond() {
        let header = Kit::from_env().unwrap().header("SEQ", "tt").unwrap();
        let template = header.template(CONSTRAINT_TEMPLATE).unwrap();
        let mut params = seven_term_case();
        for entry in &mut params.constraints {
            entry.when = Some("!SE".into());
        }
        let groups = constraint_groups(&params, &Pending::parse("").unwrap(), "tt", FLOP, "D", template).unwrap();
        assert!(!groups.is_empty());
        for group in &groups {
            assert_eq!((group.when.as_deref(), group.sdf_cond.as_deref()), (Some("!SE"), Some("SE == 1'b0")), "{group:?}");
        }
        params.constraints[0].when = Some("!SE | SI".into());
        assert!(constraint_groups(&params, &Pending::parse("").unwrap(), "tt", FLOP, "D", template).is_err());
    }

    #[test]
    fn constraint_groups_write_on_the_kit_template() {
        let header = Kit::from_env().unwrap().header("SEQ", "tt").unwrap();
        let template = header.template(CONSTRAINT_TEMPLATE).unwrap();
        assert_eq!(template.index_1, INDEX_1);
        let groups = constraint_groups(&seven_term_case(), &Pending::parse("").unwrap(), "tt", FLOP, "D", template).unwrap();
        let pin = |name: &str, clock: bool, constraints: Vec<Constraint>| Pin {
            name: name.into(),
            direction: Direction::Input,
            clock,
            function: None,
            state_function: None,
            role: None,
            capacitance: Some(PinCapacitance { rise: 0.6, fall: 0.6 }),
            timing: Vec::new(),
            constraints,
        };
        let library = Library {
            name: "aleff_test".into(),
            comment: "constraint test".into(),
            header: header.clone(),
            conditions: Conditions { corner: "tt".into(), process: 1.0, voltage: 0.7, temperature: 25.0 },
            cells: vec![liberty::Cell {
                name: FLOP.into(),
                area: 0.29,
                clock_gating_integrated_cell: None,
                pins: vec![pin("CLK", true, Vec::new()), pin("D", false, groups)],
                sequential: None,
            }],
        };
        let text = liberty::write(&library).unwrap();
        let constraints: Vec<&str> = text.lines().filter(|line| line.contains("_constraint (")).collect();
        assert_eq!(constraints, ["        rise_constraint (constraint_template_7x7) {", "        fall_constraint (constraint_template_7x7) {"]);
        let cell = &text[text.find("cell (").unwrap()..];
        assert!(!cell.contains("index_"), "{cell}");
        assert!(text.contains("timing_type : setup_rising;"));
    }
}
