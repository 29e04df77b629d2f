// Liberty text for one characterised library.

use crate::cell::{FfSpec, LatchSpec};
use crate::grid::Table;
use crate::kit::{KitHeader, Template};
use crate::surface::TIMING_TYPES;
use anyhow::{bail, ensure, Context, Result};
use std::collections::HashSet;

#[derive(Clone, Debug, PartialEq)]
pub struct Conditions {
    pub corner: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Library {
    pub name: String,
    pub comment: String,
    pub header: KitHeader,
    pub conditions: Conditions,
    pub cells: Vec<Cell>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub clock_gating_integrated_cell: Option<String>,
    pub pins: Vec<Pin>,
    pub sequential: Option<Sequential>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Sequential {
    Ff(FfSpec),
    Latch(LatchSpec),
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

/// Pin capacitance in fF.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub clock: bool,
    pub function: Option<String>,
    pub state_function: Option<String>,
    /// Clock-gate attribute set true on the pin, such as clock_gate_enable_pin
    pub role: Option<String>,
    pub capacitance: Option<PinCapacitance>,
    pub timing: Vec<Timing>,
    /// Setup and hold groups, written after the delay groups
    pub constraints: Vec<Constraint>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: Option<String>,
    pub timing_sense: String,
    pub template: String,
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
}

/// One setup or hold group of a constrained pin.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    pub related_pin: String,
    pub timing_type: String,
    pub template: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
}

/// The SDF condition of a `when` that is a product of pins, each asserted or negated with `!`,
/// such as "!SE * SI" to "SE == 1'b0 && SI == 1'b1". Any other expression fails rather than be
/// guessed at.
pub fn sdf_condition(when: &str) -> Result<String> {
    let text = when.trim();
    let inner = match text.strip_prefix('(').and_then(|rest| rest.strip_suffix(')')) {
        Some(inner) => inner,
        None => text,
    };
    let mut terms = Vec::new();
    for literal in inner.split(|c: char| c == '*' || c == '&' || c.is_whitespace()).filter(|literal| !literal.is_empty()) {
        let (pin, level) = match literal.strip_prefix('!') {
            Some(pin) => (pin, "1'b0"),
            None => (literal, "1'b1"),
        };
        ensure!(
            pin.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_')
                && pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
            "when {when:?} is not a product of pins, each plain or negated with !"
        );
        terms.push(format!("{pin} == {level}"));
    }
    ensure!(!terms.is_empty(), "when {when:?} names no pin");
    Ok(terms.join(" && "))
}

/// Writes a number with at least 7 significant digits, which keeps it within
/// 5e-7 relative of the value, and without an exponent between 1e-4 and 1e10.
pub fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    if (-4..10).contains(&magnitude) {
        let decimals = (6 - magnitude).max(0) as usize;
        trim_zeros(&format!("{value:.decimals$}")).to_string()
    } else {
        let text = format!("{value:.6e}");
        let (mantissa, exponent) = text.split_once('e').expect("exponent format");
        format!("{}e{exponent}", trim_zeros(mantissa))
    }
}

fn trim_zeros(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

fn number(value: f64, what: &str) -> Result<String> {
    ensure!(value.is_finite(), "{what} is {value}");
    Ok(format_number(value))
}

fn numbers(values: &[f64], what: &str) -> Result<String> {
    let texts = values
        .iter()
        .map(|&value| number(value, what))
        .collect::<Result<Vec<_>>>()?;
    Ok(format!("\"{}\"", texts.join(", ")))
}

// Plain identifiers only, so names never need quoting or escaping
fn name<'a>(text: &'a str, what: &str) -> Result<&'a str> {
    ensure!(
        !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
        "{what} {text:?} is not a plain Liberty name (letters, digits and _)"
    );
    Ok(text)
}

fn quoted(text: &str, what: &str) -> Result<String> {
    ensure!(
        !text.contains(['"', '\\', '\n', '\r']),
        "{what} {text:?} contains a quote, backslash or line break"
    );
    Ok(format!("\"{text}\""))
}

#[derive(Default)]
struct Writer {
    text: String,
    depth: usize,
}

impl Writer {
    fn line(&mut self, line: &str) {
        for _ in 0..self.depth {
            self.text.push_str("  ");
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    fn open(&mut self, group: &str) {
        self.line(&format!("{group} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }
}

/// Writes `library` as Liberty text. Fails on a name that is not a plain
/// identifier, a missing template, a malformed or non-finite table, a
/// related pin that the cell lacks, or a repeated cell or pin name.
pub fn write(library: &Library) -> Result<String> {
    let mut out = Writer::default();
    write_header(&mut out, library)?;

    let mut cells = HashSet::new();
    for cell in &library.cells {
        ensure!(
            cells.insert(cell.name.as_str()),
            "cell {} appears more than once",
            cell.name
        );
        write_cell(&mut out, &library.header, cell)
            .with_context(|| format!("cell {}", cell.name))?;
    }

    out.close();
    Ok(out.text)
}

fn write_header(out: &mut Writer, library: &Library) -> Result<()> {
    let header = &library.header;
    let conditions = &library.conditions;
    ensure!(
        header.delay_model == "table_lookup",
        "kit header delay_model is {:?} but only table_lookup is written",
        header.delay_model
    );

    out.line("/* Generated by aleff. Do not edit by hand: characterise again instead. */");
    out.open(&format!(
        "library ({})",
        name(&library.name, "library name")?
    ));
    out.line(&format!(
        "comment : {};",
        quoted(&library.comment, "library comment")?
    ));
    out.line("delay_model : table_lookup;");

    // Units
    for (attribute, value) in [
        ("time_unit", &header.time_unit),
        ("voltage_unit", &header.voltage_unit),
        ("current_unit", &header.current_unit),
        ("leakage_power_unit", &header.leakage_power_unit),
        ("pulling_resistance_unit", &header.pulling_resistance_unit),
    ] {
        out.line(&format!("{attribute} : {};", quoted(value, attribute)?));
    }
    let (scale, unit) = &header.capacitive_load_unit;
    out.line(&format!(
        "capacitive_load_unit ({}, {});",
        number(*scale, "capacitive_load_unit scale")?,
        name(unit, "capacitive_load_unit")?
    ));

    // Thresholds
    let derate = ("slew_derate_from_library", header.slew_derate_from_library);
    for (attribute, value) in header.thresholds.attributes().into_iter().chain([derate]) {
        out.line(&format!("{attribute} : {};", number(value, attribute)?));
    }

    // Operating point
    let corner = name(&conditions.corner, "corner")?;
    let process = number(conditions.process, "process")?;
    let temperature = number(conditions.temperature, "temperature")?;
    let voltage = number(conditions.voltage, "voltage")?;
    out.line(&format!("nom_process : {process};"));
    out.line(&format!("nom_temperature : {temperature};"));
    out.line(&format!("nom_voltage : {voltage};"));
    out.line(&format!("voltage_map (VDD, {voltage});"));
    out.line("voltage_map (VSS, 0);");
    out.open(&format!("operating_conditions ({corner})"));
    out.line(&format!("process : {process};"));
    out.line(&format!("temperature : {temperature};"));
    out.line(&format!("voltage : {voltage};"));
    out.close();
    out.line(&format!("default_operating_conditions : {corner};"));

    for template in &header.templates {
        write_template(out, template).with_context(|| format!("template {}", template.name))?;
    }
    Ok(())
}

fn write_template(out: &mut Writer, template: &Template) -> Result<()> {
    out.open(&format!(
        "{} ({})",
        name(&template.group, "template group")?,
        name(&template.name, "template name")?
    ));
    out.line(&format!(
        "variable_1 : {};",
        name(&template.variable_1, "variable_1")?
    ));
    match (&template.variable_2, &template.index_2) {
        (Some(variable), Some(index)) => {
            out.line(&format!("variable_2 : {};", name(variable, "variable_2")?));
            out.line(&format!(
                "index_1 ({});",
                numbers(&template.index_1, "index_1")?
            ));
            out.line(&format!("index_2 ({});", numbers(index, "index_2")?));
        }
        (None, None) => {
            out.line(&format!(
                "index_1 ({});",
                numbers(&template.index_1, "index_1")?
            ));
        }
        _ => bail!("template has only one of variable_2 and index_2"),
    }
    out.close();
    Ok(())
}

fn write_cell(out: &mut Writer, header: &KitHeader, cell: &Cell) -> Result<()> {
    out.open(&format!("cell ({})", name(&cell.name, "cell name")?));
    out.line(&format!("area : {};", number(cell.area, "area")?));
    if let Some(kind) = &cell.clock_gating_integrated_cell {
        out.line(&format!("clock_gating_integrated_cell : {};", quoted(kind, "clock_gating_integrated_cell")?));
    }

    out.open("pg_pin (VDD)");
    out.line("pg_type : primary_power;");
    out.line("voltage_name : VDD;");
    out.close();
    out.open("pg_pin (VSS)");
    out.line("pg_type : primary_ground;");
    out.line("voltage_name : VSS;");
    out.close();

    match &cell.sequential {
        Some(Sequential::Ff(FfSpec {
            iq,
            iqn,
            clocked_on,
            next_state,
            ..
        })) => {
            out.open(&format!(
                "ff ({}, {})",
                name(iq, "ff state")?,
                name(iqn, "ff state")?
            ));
            out.line(&format!(
                "clocked_on : {};",
                quoted(clocked_on, "clocked_on")?
            ));
            out.line(&format!(
                "next_state : {};",
                quoted(next_state, "next_state")?
            ));
            out.close();
        }
        Some(Sequential::Latch(LatchSpec {
            iq,
            iqn,
            enable,
            data_in,
        })) => {
            out.open(&format!(
                "latch ({}, {})",
                name(iq, "latch state")?,
                name(iqn, "latch state")?
            ));
            out.line(&format!("enable : {};", quoted(enable, "enable")?));
            out.line(&format!("data_in : {};", quoted(data_in, "data_in")?));
            out.close();
        }
        None => {}
    }

    let mut pins = HashSet::new();
    for pin in &cell.pins {
        ensure!(
            pins.insert(pin.name.as_str()),
            "pin {} appears more than once",
            pin.name
        );
    }
    for pin in &cell.pins {
        write_pin(out, header, pin, &pins).with_context(|| format!("pin {}", pin.name))?;
    }

    out.close();
    Ok(())
}

fn write_pin(out: &mut Writer, header: &KitHeader, pin: &Pin, pins: &HashSet<&str>) -> Result<()> {
    out.open(&format!("pin ({})", name(&pin.name, "pin name")?));
    out.line(match pin.direction {
        Direction::Input => "direction : input;",
        Direction::Output => "direction : output;",
    });
    out.line("related_power_pin : VDD;");
    out.line("related_ground_pin : VSS;");
    if pin.clock {
        out.line("clock : true;");
    }
    if let Some(role) = &pin.role {
        out.line(&format!("{} : true;", name(role, "clock-gate role")?));
    }
    if let Some(function) = &pin.function {
        out.line(&format!("function : {};", quoted(function, "function")?));
    }
    if let Some(function) = &pin.state_function {
        out.line(&format!("state_function : {};", quoted(function, "state_function")?));
    }
    if let Some(capacitance) = &pin.capacitance {
        let rise = number(capacitance.rise, "rise_capacitance")?;
        let fall = number(capacitance.fall, "fall_capacitance")?;
        let mean = format_number(0.5 * (capacitance.rise + capacitance.fall));
        out.line(&format!("capacitance : {mean};"));
        out.line(&format!("rise_capacitance : {rise};"));
        out.line(&format!("fall_capacitance : {fall};"));
    }

    for timing in &pin.timing {
        ensure!(
            pins.contains(timing.related_pin.as_str()),
            "timing related_pin {} is not a pin of the cell",
            timing.related_pin
        );
        write_timing(out, header, timing)
            .with_context(|| format!("timing from {}", timing.related_pin))?;
    }
    for constraint in &pin.constraints {
        ensure!(
            pins.contains(constraint.related_pin.as_str()),
            "{} related_pin {} is not a pin of the cell",
            constraint.timing_type,
            constraint.related_pin
        );
        write_constraint(out, header, constraint)
            .with_context(|| format!("{} from {}", constraint.timing_type, constraint.related_pin))?;
    }

    out.close();
    Ok(())
}

fn write_timing(out: &mut Writer, header: &KitHeader, timing: &Timing) -> Result<()> {
    let template = header
        .template(&timing.template)
        .with_context(|| format!("template {} is not in the kit header", timing.template))?;
    ensure!(
        template.group == "lu_table_template"
            && template.variable_1 == "input_net_transition"
            && template.variable_2.as_deref() == Some("total_output_net_capacitance"),
        "template {} must be an lu_table_template over input_net_transition \
         and total_output_net_capacitance",
        template.name
    );

    let tables = [
        ("cell_rise", &timing.cell_rise),
        ("rise_transition", &timing.rise_transition),
        ("cell_fall", &timing.cell_fall),
        ("fall_transition", &timing.fall_transition),
    ];
    ensure!(
        tables.iter().any(|(_, table)| table.is_some()),
        "timing group has no table"
    );

    out.open("timing ()");
    out.line(&format!(
        "related_pin : {};",
        quoted(&timing.related_pin, "related_pin")?
    ));
    if let Some(timing_type) = &timing.timing_type {
        out.line(&format!(
            "timing_type : {};",
            name(timing_type, "timing_type")?
        ));
    }
    out.line(&format!(
        "timing_sense : {};",
        name(&timing.timing_sense, "timing_sense")?
    ));
    for (group, table) in tables {
        if let Some(table) = table {
            write_table(out, group, template, table).with_context(|| group.to_string())?;
        }
    }
    out.close();
    Ok(())
}

fn write_constraint(out: &mut Writer, header: &KitHeader, constraint: &Constraint) -> Result<()> {
    let template = header
        .template(&constraint.template)
        .with_context(|| format!("template {} is not in the kit header", constraint.template))?;
    ensure!(
        template.group == "lu_table_template"
            && template.variable_1 == "constrained_pin_transition"
            && template.variable_2.as_deref() == Some("related_pin_transition"),
        "template {} must be an lu_table_template over constrained_pin_transition \
         and related_pin_transition",
        template.name
    );
    ensure!(
        TIMING_TYPES.contains(&constraint.timing_type.as_str()),
        "timing_type {} is not one of {}",
        constraint.timing_type,
        TIMING_TYPES.join(", ")
    );
    let tables = [
        ("rise_constraint", &constraint.rise_constraint),
        ("fall_constraint", &constraint.fall_constraint),
    ];
    ensure!(
        tables.iter().any(|(_, table)| table.is_some()),
        "constraint group has no table"
    );
    let condition = match (&constraint.when, &constraint.sdf_cond) {
        (Some(when), Some(sdf_cond)) => Some((quoted(when, "when")?, quoted(sdf_cond, "sdf_cond")?)),
        (None, None) => None,
        (Some(when), None) => bail!("when {when:?} is given without sdf_cond"),
        (None, Some(sdf_cond)) => bail!("sdf_cond {sdf_cond:?} is given without when"),
    };

    out.open("timing ()");
    out.line(&format!(
        "related_pin : {};",
        quoted(&constraint.related_pin, "related_pin")?
    ));
    out.line(&format!("timing_type : {};", constraint.timing_type));
    if let Some((when, sdf_cond)) = condition {
        out.line(&format!("when : {when};"));
        out.line(&format!("sdf_cond : {sdf_cond};"));
    }
    for (group, table) in tables {
        if let Some(table) = table {
            write_table(out, group, template, table).with_context(|| group.to_string())?;
        }
    }
    out.close();
    Ok(())
}

fn write_table(out: &mut Writer, group: &str, template: &Template, table: &Table) -> Result<()> {
    table.check()?;

    out.open(&format!("{group} ({})", template.name));
    if table.index_1 != template.index_1 {
        out.line(&format!(
            "index_1 ({});",
            numbers(&table.index_1, "index_1")?
        ));
    }
    if Some(&table.index_2) != template.index_2.as_ref() {
        out.line(&format!(
            "index_2 ({});",
            numbers(&table.index_2, "index_2")?
        ));
    }

    // One quoted row per index_1 point, joined by line continuations
    out.line("values ( \\");
    out.depth += 1;
    let last = table.values.len() - 1;
    for (i, row) in table.values.iter().enumerate() {
        let separator = if i == last { "" } else { "," };
        out.line(&format!("{}{separator} \\", numbers(row, "value")?));
    }
    out.depth -= 1;
    out.line(");");
    out.close();
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::Thresholds;
    use crate::kit::header::{self, Item};
    use std::path::{Path, PathBuf};

    const SLEW: [f64; 3] = [5.0, 20.0, 80.0];
    const LOAD: [f64; 3] = [0.5, 2.0, 8.0];

    fn header() -> KitHeader {
        KitHeader {
            source: PathBuf::from("hand_built.lib"),
            library: "hand_built".into(),
            delay_model: "table_lookup".into(),
            time_unit: "1ps".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            leakage_power_unit: "1pW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: (1.0, "ff".into()),
            thresholds: Thresholds::both_edges(50.0, 10.0, 90.0),
            slew_derate_from_library: 1.0,
            templates: vec![
                Template {
                    group: "lu_table_template".into(),
                    name: "delay_3x3".into(),
                    variable_1: "input_net_transition".into(),
                    variable_2: Some("total_output_net_capacitance".into()),
                    index_1: SLEW.to_vec(),
                    index_2: Some(LOAD.to_vec()),
                },
                Template {
                    group: "lu_table_template".into(),
                    name: "constraint_2".into(),
                    variable_1: "related_pin_transition".into(),
                    variable_2: None,
                    index_1: vec![10.0, 40.0],
                    index_2: None,
                },
                Template {
                    group: "lu_table_template".into(),
                    name: "constraint_3x3".into(),
                    variable_1: "constrained_pin_transition".into(),
                    variable_2: Some("related_pin_transition".into()),
                    index_1: SLEW.to_vec(),
                    index_2: Some(SLEW.to_vec()),
                },
            ],
        }
    }

    // Synthetic tables: delay = base + 0.2 * slew + 4 * load
    fn table(base: f64) -> Table {
        let values = SLEW
            .iter()
            .map(|x| LOAD.iter().map(|y| base + 0.2 * x + 4.0 * y).collect())
            .collect();
        Table {
            index_1: SLEW.to_vec(),
            index_2: LOAD.to_vec(),
            values,
        }
    }

    fn pin(name: &str, direction: Direction) -> Pin {
        Pin {
            name: name.into(),
            direction,
            clock: false,
            function: None,
            state_function: None,
            role: None,
            capacitance: None,
            timing: Vec::new(),
            constraints: Vec::new(),
        }
    }

    fn flop() -> Cell {
        let clock = Pin {
            clock: true,
            capacitance: Some(PinCapacitance {
                rise: 0.52,
                fall: 0.48,
            }),
            ..pin("CLK", Direction::Input)
        };
        let data = Pin {
            capacitance: Some(PinCapacitance {
                rise: 0.61,
                fall: 0.63,
            }),
            ..pin("D", Direction::Input)
        };
        let output = Pin {
            function: Some("IQN".into()),
            timing: vec![Timing {
                related_pin: "CLK".into(),
                timing_type: Some("rising_edge".into()),
                timing_sense: "non_unate".into(),
                template: "delay_3x3".into(),
                cell_rise: Some(table(30.0)),
                rise_transition: Some(table(12.0)),
                cell_fall: Some(table(28.0)),
                fall_transition: Some(table(10.0)),
            }],
            ..pin("QN", Direction::Output)
        };
        Cell {
            name: "TESTFF".into(),
            area: 0.2916,
            clock_gating_integrated_cell: None,
            pins: vec![clock, data, output],
            sequential: Some(Sequential::Ff(FfSpec {
                iq: "IQ".into(),
                iqn: "IQN".into(),
                clocked_on: "CLK".into(),
                next_state: "D".into(),
            })),
        }
    }

    fn library() -> Library {
        Library {
            name: "aleff_test".into(),
            comment: "synthetic tables".into(),
            header: header(),
            conditions: Conditions {
                corner: "tt".into(),
                process: 1.0,
                voltage: 0.7,
                temperature: 25.0,
            },
            cells: vec![flop()],
        }
    }

    fn error(library: &Library) -> String {
        format!("{:#}", write(library).unwrap_err())
    }

    // the written text through the kit header reader
    fn read(text: &str) -> Item {
        header::parse(text).unwrap()
    }

    fn groups<'a>(item: &'a Item, name: &str, args: &[&str], found: &mut Vec<&'a Item>) {
        if let Item::Group { name: group, args: group_args, items, .. } = item {
            if group == name && group_args.iter().map(String::as_str).eq(args.iter().copied()) {
                found.push(item);
            }
            for inner in items {
                groups(inner, name, args, found);
            }
        }
    }

    // the one group `name (args)` anywhere below `root`
    fn group<'a>(root: &'a Item, name: &str, args: &[&str]) -> &'a [Item] {
        let mut found = Vec::new();
        groups(root, name, args, &mut found);
        assert_eq!(found.len(), 1, "{name} ({})", args.join(", "));
        match found[0] {
            Item::Group { items, .. } => items,
            _ => unreachable!(),
        }
    }

    fn value<'a>(items: &'a [Item], key: &str) -> &'a str {
        header::simple(items, key).unwrap().unwrap_or_else(|| panic!("no {key}")).0
    }

    fn arguments<'a>(items: &'a [Item], key: &str) -> &'a [String] {
        let found: Vec<_> = items.iter().filter(|item| item.name() == key).collect();
        match found.as_slice() {
            [Item::Complex { args, .. }] => args,
            _ => panic!("{} {key} statements", found.len()),
        }
    }

    fn list(text: &str) -> Vec<f64> {
        text.split(',').map(|number| number.trim().parse().unwrap()).collect()
    }

    #[test]
    fn header_reads_back_as_the_kit_header() {
        let text = write(&library()).unwrap();
        let written = read(&text);
        let header = header();
        let read_back = header::header_from(&written, Path::new("aleff_test.lib")).unwrap();
        assert_eq!(read_back.library, "aleff_test");
        assert_eq!(
            KitHeader { source: header.source.clone(), library: header.library.clone(), ..read_back },
            header
        );
        for line in ["time_unit : \"1ps\";", "pulling_resistance_unit : \"1kohm\";", "capacitive_load_unit (1, ff);"] {
            assert!(text.contains(line), "{line}");
        }

        let top = group(&written, "library", &["aleff_test"]);
        assert_eq!(value(top, "nom_voltage"), "0.7");
        assert_eq!(value(top, "nom_temperature"), "25");
        assert_eq!(value(top, "default_operating_conditions"), "tt");
        assert_eq!(value(group(&written, "operating_conditions", &["tt"]), "voltage"), "0.7");
    }

    #[test]
    fn cell_reads_back() {
        let text = write(&library()).unwrap();
        let written = read(&text);
        assert_eq!(value(group(&written, "cell", &["TESTFF"]), "area"), "0.2916");
        assert_eq!(value(group(&written, "ff", &["IQ", "IQN"]), "next_state"), "D");
        assert_eq!(value(group(&written, "pin", &["CLK"]), "clock"), "true");
        assert_eq!(value(group(&written, "pin", &["CLK"]), "capacitance"), "0.5");
        assert_eq!(value(group(&written, "pin", &["D"]), "capacitance"), "0.62");
        assert_eq!(value(group(&written, "pin", &["D"]), "fall_capacitance"), "0.63");
        assert_eq!(value(group(&written, "pin", &["QN"]), "function"), "IQN");
        assert_eq!(value(group(&written, "timing", &[]), "timing_type"), "rising_edge");
        for line in ["next_state : \"D\";", "function : \"IQN\";", "related_pin : \"CLK\";"] {
            assert!(text.contains(line), "{line}");
        }

        let cell_fall: Vec<Vec<f64>> =
            arguments(group(&written, "cell_fall", &["delay_3x3"]), "values").iter().map(|row| list(row)).collect();
        assert_eq!(cell_fall, table(28.0).values);
        assert_eq!(cell_fall[2][0], 28.0 + 16.0 + 2.0);
    }

    #[test]
    fn latch_group_is_written() {
        let mut library = library();
        library.cells[0].sequential = Some(Sequential::Latch(LatchSpec {
            iq: "IQ".into(),
            iqn: "IQN".into(),
            enable: "CLK".into(),
            data_in: "D".into(),
        }));
        let written = read(&write(&library).unwrap());
        let latch = group(&written, "latch", &["IQ", "IQN"]);
        assert_eq!(value(latch, "enable"), "CLK");
        assert_eq!(value(latch, "data_in"), "D");
        let mut found = Vec::new();
        groups(&written, "ff", &["IQ", "IQN"], &mut found);
        assert!(found.is_empty());
    }

    #[test]
    fn changed_threshold_changes_exactly_one_line() {
        let before = write(&library()).unwrap();
        let mut changed = library();
        changed.header.thresholds.slew_upper_fall = 80.0;
        let after = write(&changed).unwrap();

        let before: Vec<_> = before.lines().collect();
        let after: Vec<_> = after.lines().collect();
        assert_eq!(before.len(), after.len());
        let differing: Vec<_> = before.iter().zip(&after).filter(|(a, b)| a != b).collect();
        assert_eq!(differing.len(), 1);
        assert_eq!(differing[0].1.trim(), "slew_upper_threshold_pct_fall : 80;");
    }

    // index statements at any depth below `item`, with the group that holds each
    fn indexes<'a>(item: &'a Item, holder: &'a str, found: &mut Vec<(&'a str, &'a Item)>) {
        match item {
            Item::Group { name, items, .. } => {
                for inner in items {
                    indexes(inner, name, found);
                }
            }
            _ if item.name().starts_with("index_") => found.push((holder, item)),
            _ => {}
        }
    }

    #[test]
    fn only_refined_tables_write_their_index() {
        let mut library = library();
        let mut refined = table(30.0);
        refined.index_1 = vec![5.0, 12.5, 20.0, 80.0];
        refined.values.insert(1, vec![34.5, 40.5, 64.5]);
        library.cells[0].pins[2].timing[0].cell_rise = Some(refined);

        let written = read(&write(&library).unwrap());
        let timing = group(&written, "timing", &[]);
        let mut own = Vec::new();
        for item in timing {
            indexes(item, "timing", &mut own);
        }
        assert_eq!(own.len(), 1, "{own:?}");
        assert_eq!(own[0].0, "cell_rise");
        assert_eq!(own[0].1.name(), "index_1");
        let cell_rise = group(&written, "cell_rise", &["delay_3x3"]);
        assert_eq!(list(&arguments(cell_rise, "index_1")[0]), [5.0, 12.5, 20.0, 80.0]);
        assert_eq!(list(&arguments(cell_rise, "values")[1]), [34.5, 40.5, 64.5]);
    }

    #[test]
    fn numbers_round_trip() {
        for value in [
            1.0000049,
            1.0000051,
            123456.789,
            0.000123456789,
            9.9999996,
            -2.5,
            0.2916,
            1e-9,
            3.2e12,
            987654321.0,
            0.1 + 0.2,
        ] {
            let text = format_number(value);
            let back: f64 = text.parse().unwrap();
            assert!(
                ((back - value) / value).abs() <= 1e-6,
                "{value} wrote {text}"
            );
        }
        assert_eq!(format_number(0.0), "0");
        assert_eq!(format_number(-0.0), "0");
        assert_eq!(format_number(25.0), "25");
        assert_eq!(format_number(0.1 + 0.2), "0.3");
        assert_eq!(format_number(0.000123456789), "0.0001234568");
        assert_eq!(format_number(987654321.0), "987654321");
        assert_eq!(format_number(9.9999996), "10");
        assert_eq!(format_number(1e-9), "1e-9");
        assert_eq!(format_number(3.2e12), "3.2e12");
    }

    #[test]
    fn unknown_template_fails() {
        let mut library = library();
        library.cells[0].pins[2].timing[0].template = "delay_7x7".into();
        let message = error(&library);
        assert!(
            message.contains("template delay_7x7 is not in the kit header"),
            "{message}"
        );
        assert!(message.contains("cell TESTFF"), "{message}");
    }

    #[test]
    fn transposed_or_one_dimensional_template_fails() {
        let mut library = library();
        library.cells[0].pins[2].timing[0].template = "constraint_2".into();
        assert!(error(&library).contains("input_net_transition"));

        let mut library = self::library();
        library.header.templates[0].variable_1 = "total_output_net_capacitance".into();
        library.header.templates[0].variable_2 = Some("input_net_transition".into());
        assert!(error(&library).contains("lu_table_template over"));
    }

    #[test]
    fn ragged_table_fails() {
        let mut library = library();
        let timing = &mut library.cells[0].pins[2].timing[0];
        timing.fall_transition.as_mut().unwrap().values[1].pop();
        let message = error(&library);
        assert!(message.contains("fall_transition"), "{message}");
        assert!(message.contains("row 1 has 2 values"), "{message}");

        let mut library = self::library();
        library.cells[0].pins[2].timing[0]
            .cell_rise
            .as_mut()
            .unwrap()
            .values
            .pop();
        assert!(error(&library).contains("2 rows"));
    }

    #[test]
    fn non_finite_value_fails() {
        let mut library = library();
        library.cells[0].pins[2].timing[0]
            .cell_fall
            .as_mut()
            .unwrap()
            .values[0][2] = f64::NAN;
        let message = error(&library);
        assert!(message.contains("cell_fall"), "{message}");
        assert!(message.contains("NaN"), "{message}");

        let mut library = self::library();
        library.cells[0].pins[0].capacitance.as_mut().unwrap().fall = f64::INFINITY;
        assert!(error(&library).contains("fall_capacitance is inf"));

        let mut library = self::library();
        library.conditions.voltage = f64::NAN;
        assert!(error(&library).contains("voltage is NaN"));
    }

    #[test]
    fn unsorted_table_index_fails() {
        let mut library = library();
        library.cells[0].pins[2].timing[0]
            .cell_rise
            .as_mut()
            .unwrap()
            .index_2 = vec![0.5, 8.0, 2.0];
        assert!(error(&library).contains("index_2 is not strictly increasing"));
    }

    #[test]
    fn unknown_related_pin_fails() {
        let mut library = library();
        library.cells[0].pins[2].timing[0].related_pin = "CK".into();
        assert!(error(&library).contains("related_pin CK is not a pin of the cell"));
    }

    #[test]
    fn timing_without_tables_fails() {
        let mut library = library();
        let timing = &mut library.cells[0].pins[2].timing[0];
        timing.cell_rise = None;
        timing.rise_transition = None;
        timing.cell_fall = None;
        timing.fall_transition = None;
        assert!(error(&library).contains("no table"));
    }

    #[test]
    fn repeated_names_fail() {
        let mut library = library();
        library.cells.push(flop());
        assert!(error(&library).contains("cell TESTFF appears more than once"));

        let mut library = self::library();
        let extra = library.cells[0].pins[1].clone();
        library.cells[0].pins.push(extra);
        assert!(error(&library).contains("pin D appears more than once"));
    }

    #[test]
    fn unsafe_names_and_strings_fail() {
        let mut library = library();
        library.comment = "a \"quoted\" word".into();
        assert!(error(&library).contains("library comment"));

        let mut library = self::library();
        library.cells[0].name = "TEST FF".into();
        assert!(error(&library).contains("not a plain Liberty name"));

        let mut library = self::library();
        library.conditions.corner = String::new();
        assert!(error(&library).contains("corner"));

        let mut library = self::library();
        library.header.delay_model = "polynomial".into();
        assert!(error(&library).contains("delay_model"));

        let mut library = self::library();
        library.header.templates[1].index_2 = Some(vec![1.0, 2.0]);
        assert!(error(&library).contains("template constraint_2"));
    }

    // Synthetic constraint tables: setup = base + 0.1 * data slew - 0.05 * clock slew
    fn constraint_table(base: f64) -> Table {
        let values = SLEW
            .iter()
            .map(|data| SLEW.iter().map(|clock| base + 0.1 * data - 0.05 * clock).collect())
            .collect();
        Table { index_1: SLEW.to_vec(), index_2: SLEW.to_vec(), values }
    }

    fn setup() -> Constraint {
        Constraint {
            related_pin: "CLK".into(),
            timing_type: "setup_rising".into(),
            template: "constraint_3x3".into(),
            when: None,
            sdf_cond: None,
            rise_constraint: Some(constraint_table(20.0)),
            fall_constraint: Some(constraint_table(8.0)),
        }
    }

    // the flop with one setup group on D
    fn constrained(constraint: Constraint) -> Library {
        let mut library = library();
        library.cells[0].pins[1].constraints.push(constraint);
        library
    }

    // groups `name` directly inside `items`
    fn inner<'a>(items: &'a [Item], name: &str) -> Vec<&'a [Item]> {
        items
            .iter()
            .filter_map(|item| match item {
                Item::Group { name: group, items, .. } if group == name => Some(items.as_slice()),
                _ => None,
            })
            .collect()
    }

    #[test]
    fn constraint_group_reads_back() {
        let text = write(&constrained(setup())).unwrap();
        let written = read(&text);
        let data = group(&written, "pin", &["D"]);
        let [timing] = inner(data, "timing")[..] else { panic!("pin D has not one timing group") };
        assert_eq!(value(timing, "related_pin"), "CLK");
        assert_eq!(value(timing, "timing_type"), "setup_rising");
        for absent in ["timing_sense", "when", "sdf_cond"] {
            assert!(header::simple(timing, absent).unwrap().is_none(), "{absent}");
        }

        for (name, base) in [("rise_constraint", 20.0), ("fall_constraint", 8.0)] {
            let [table] = inner(timing, name)[..] else { panic!("no {name}") };
            let values: Vec<Vec<f64>> = arguments(table, "values").iter().map(|row| list(row)).collect();
            assert_eq!(values, constraint_table(base).values, "{name}");
            assert!(table.iter().all(|item| !item.name().starts_with("index_")), "{name}");
        }
        let mut found = Vec::new();
        groups(&written, "rise_constraint", &["constraint_3x3"], &mut found);
        assert_eq!(found.len(), 1);

        // 80 ps of data slew against 5 ps of clock slew: 20 + 8 - 0.25
        assert!(text.contains("\"27.75, 27, 24\""), "{text}");
    }

    #[test]
    fn constraint_with_one_table_and_a_condition() {
        let text = write(&constrained(Constraint {
            when: Some("!SE".into()),
            sdf_cond: Some("SE == 1'b0".into()),
            rise_constraint: None,
            ..setup()
        }))
        .unwrap();
        let written = read(&text);
        let [timing] = inner(group(&written, "pin", &["D"]), "timing")[..] else { panic!("no timing group on D") };
        assert_eq!(value(timing, "when"), "!SE");
        assert_eq!(value(timing, "sdf_cond"), "SE == 1'b0");
        assert!(inner(timing, "rise_constraint").is_empty());
        assert_eq!(inner(timing, "fall_constraint").len(), 1);
        assert!(text.contains("  when : \"!SE\";\n"), "{text}");
    }

    #[test]
    fn constraint_condition_needs_both_statements() {
        let message = error(&constrained(Constraint { when: Some("!SE".into()), ..setup() }));
        assert!(message.contains("without sdf_cond") && message.contains("pin D"), "{message}");
        let message = error(&constrained(Constraint { sdf_cond: Some("SE == 1'b0".into()), ..setup() }));
        assert!(message.contains("without when"), "{message}");
    }

    #[test]
    fn constraint_on_a_wrong_template_fails() {
        for template in ["delay_3x3", "constraint_2"] {
            let message = error(&constrained(Constraint { template: template.into(), ..setup() }));
            assert!(message.contains("constrained_pin_transition and related_pin_transition"), "{message}");
            assert!(message.contains(&format!("template {template}")), "{message}");
        }
        let message = error(&constrained(Constraint { template: "constraint_7x7".into(), ..setup() }));
        assert!(message.contains("template constraint_7x7 is not in the kit header"), "{message}");
    }

    #[test]
    fn malformed_constraint_fails() {
        let message = error(&constrained(Constraint { rise_constraint: None, fall_constraint: None, ..setup() }));
        assert!(message.contains("no table"), "{message}");
        let message = error(&constrained(Constraint { related_pin: "CK".into(), ..setup() }));
        assert!(message.contains("related_pin CK is not a pin of the cell"), "{message}");
        let message = error(&constrained(Constraint { timing_type: "recovery_rising".into(), ..setup() }));
        assert!(message.contains("timing_type recovery_rising is not one of"), "{message}");
        let mut ragged = setup();
        ragged.fall_constraint.as_mut().unwrap().values[2].pop();
        let message = error(&constrained(ragged));
        assert!(message.contains("fall_constraint") && message.contains("row 2 has 2 values"), "{message}");
    }

    #[test]
    fn sdf_condition_of_a_product() {
        assert_eq!(sdf_condition("!SE").unwrap(), "SE == 1'b0");
        assert_eq!(sdf_condition("(!SE * SI)").unwrap(), "SE == 1'b0 && SI == 1'b1");
        assert_eq!(sdf_condition("SE & !SI").unwrap(), "SE == 1'b1 && SI == 1'b0");
        for sum in ["(D * SE) + (!D * !SE)", "SE | SI", "!(SE)", "", "1", "SE ^ SI"] {
            assert!(sdf_condition(sum).is_err(), "{sum}");
        }
    }
}
