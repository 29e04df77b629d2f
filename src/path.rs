// The timed path: the shift register mapped by Yosys onto one corner's Liberty, timed by
// OpenSTA, and the same path measured at transistor level in ngspice.

use crate::edge::{Edge, Level, Thresholds};
use crate::flow;
use crate::kit::corners::Corner;
use crate::kit::header::{self, Item};
use crate::mismatch::batch;
use crate::project::Project;
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::Serialize;
use serde_json::Value;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

/// STA against ngspice, as a fraction of the ngspice arrival.
pub const BOUND: f64 = 0.10;

pub const DESIGN: &str = "shift_register";
pub const ICG: &str = "ICGx2_ASAP7_75t_R";
pub const FLOP: &str = "DFFHQNx1_ASAP7_75t_R";
/// Design files, copied into each corner's run folder.
pub const DESIGN_FILES: [&str; 4] = ["shift_register.v", "synth.ys", "constraints.sdc", "sta.tcl"];
pub const CLOCK_PORT: &str = "clk";
pub const SERIAL_INPUT: &str = "din";

// half period of the deck's clock against the STA arrival
const HALF_PERIOD_PER_ARRIVAL: f64 = 5.0;
const HALF_PERIOD_MIN_PS: f64 = 150.0;
const SUPPLY_RAMP_PS: f64 = 20.0;

// netlist

/// One bit of a net in Yosys's JSON netlist: a net number or a constant.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Bit {
    Net(u64),
    Zero,
    One,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub input: bool,
    pub bits: Vec<Bit>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Pin and the one bit it connects, in the order of the JSON file.
    pub pins: Vec<(String, Bit)>,
}

impl Instance {
    pub fn pin(&self, name: &str) -> Result<Bit> {
        self.pins
            .iter()
            .find(|(pin, _)| pin == name)
            .map(|(_, bit)| *bit)
            .ok_or_else(|| anyhow!("instance {} ({}) has no pin {name}", self.name, self.cell))
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
}

fn bit(value: &Value) -> Result<Bit> {
    match value {
        Value::Number(number) => number.as_u64().map(Bit::Net).ok_or_else(|| anyhow!("net number {number} is not a whole number")),
        Value::String(text) if text == "0" => Ok(Bit::Zero),
        Value::String(text) if text == "1" => Ok(Bit::One),
        other => bail!("bit {other} is neither a net number nor a constant 0 or 1"),
    }
}

fn bits(value: &Value, what: &str) -> Result<Vec<Bit>> {
    value.as_array().ok_or_else(|| anyhow!("{what} holds no list of bits"))?.iter().map(bit).collect()
}

/// The module `top` of a netlist written by Yosys's `write_json`.
pub fn read_netlist(text: &str, top: &str) -> Result<Netlist> {
    let json: Value = serde_json::from_str(text).context("the netlist is not JSON")?;
    let module = json
        .get("modules")
        .and_then(|modules| modules.get(top))
        .ok_or_else(|| anyhow!("the netlist has no module {top}"))?;

    let mut ports = Vec::new();
    for (name, port) in module.get("ports").and_then(Value::as_object).ok_or_else(|| anyhow!("module {top} has no ports"))? {
        let input = match port.get("direction").and_then(Value::as_str) {
            Some("input") => true,
            Some("output") => false,
            other => bail!("port {name} has direction {other:?}, neither input nor output"),
        };
        let bits = bits(port.get("bits").unwrap_or(&Value::Null), &format!("port {name}"))?;
        ensure!(!bits.is_empty(), "port {name} has no bits");
        ports.push(Port { name: name.clone(), input, bits });
    }

    let mut instances = Vec::new();
    let cells = module.get("cells").and_then(Value::as_object).ok_or_else(|| anyhow!("module {top} has no cells"))?;
    for (name, cell) in cells {
        let kind = cell.get("type").and_then(Value::as_str).ok_or_else(|| anyhow!("instance {name} has no type"))?;
        let connections =
            cell.get("connections").and_then(Value::as_object).ok_or_else(|| anyhow!("instance {name} has no connections"))?;
        let mut pins = Vec::new();
        for (pin, value) in connections {
            let bits = bits(value, &format!("pin {pin} of {name}"))?;
            match bits[..] {
                [bit] => pins.push((pin.clone(), bit)),
                _ => bail!("pin {pin} of {name} connects {} bits, where a cell pin takes one", bits.len()),
            }
        }
        instances.push(Instance { name: name.clone(), cell: kind.to_string(), pins });
    }
    ensure!(!instances.is_empty(), "module {top} has no instances");
    Ok(Netlist { ports, instances })
}

/// Fails on an instance of any cell outside `library`, a cell that Yosys left (such as
/// `$_NOT_`) or a cell of the kit that our library does not hold.
pub fn check_mapping(netlist: &Netlist, library: &BTreeSet<String>) -> Result<()> {
    let outside: Vec<String> = netlist
        .instances
        .iter()
        .filter(|instance| !library.contains(&instance.cell))
        .map(|instance| format!("{} ({})", instance.name, instance.cell))
        .collect();
    ensure!(outside.is_empty(), "the mapped netlist holds cells outside the library: {}", outside.join(", "));
    Ok(())
}

/// Cell names of a parsed Liberty.
pub fn library_cells(library: &Item) -> Result<BTreeSet<String>> {
    let Item::Group { items, .. } = library else { bail!("the Liberty holds no library group") };
    let mut cells = BTreeSet::new();
    for item in items {
        if let Item::Group { name, args, .. } = item {
            if name == "cell" {
                let cell = args.first().ok_or_else(|| anyhow!("a cell group on line {} has no name", item.line()))?;
                cells.insert(cell.trim_matches('"').to_string());
            }
        }
    }
    ensure!(!cells.is_empty(), "the Liberty holds no cell");
    Ok(cells)
}

/// Delay and slew thresholds of a parsed Liberty.
pub fn library_thresholds(library: &Item) -> Result<Thresholds> {
    let Item::Group { items, .. } = library else { bail!("the Liberty holds no library group") };
    Thresholds::from_attributes(|name| -> Result<f64> {
        let (value, line) = header::simple(items, name)?.ok_or_else(|| anyhow!("the Liberty has no {name}"))?;
        value.trim_matches('"').parse::<f64>().map_err(|_| anyhow!("{name} on line {line} is '{value}', not a number"))
    })
}

/// The instances of the path: the flip-flop whose D is the serial input, the one its QN
/// drives, and the clock gate whose GCLK clocks the first.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct PathCells {
    pub icg: String,
    pub launch: String,
    pub capture: String,
}

fn one<'a>(found: Vec<&'a Instance>, what: &str) -> Result<&'a Instance> {
    match found[..] {
        [instance] => Ok(instance),
        [] => bail!("the mapped netlist has no {what}"),
        _ => bail!(
            "the mapped netlist has {} instances that are {what}: {}",
            found.len(),
            found.iter().map(|instance| instance.name.as_str()).collect::<Vec<_>>().join(", ")
        ),
    }
}

pub fn path_cells(netlist: &Netlist) -> Result<PathCells> {
    let port_bit = |name: &str| -> Result<Bit> {
        let port = netlist.ports.iter().find(|port| port.name == name).ok_or_else(|| anyhow!("the mapped netlist has no port {name}"))?;
        match port.bits[..] {
            [bit] => Ok(bit),
            _ => bail!("port {name} has {} bits, where one is expected", port.bits.len()),
        }
    };
    let serial = port_bit(SERIAL_INPUT)?;
    let flops: Vec<&Instance> = netlist.instances.iter().filter(|instance| instance.cell == FLOP).collect();
    let driven_by = |bit: Bit| -> Vec<&Instance> {
        flops.iter().copied().filter(|flop| flop.pin("D").ok() == Some(bit)).collect()
    };
    let launch = one(driven_by(serial), &format!("{FLOP} with D on {SERIAL_INPUT}"))?;
    let capture = one(driven_by(launch.pin("QN")?), &format!("{FLOP} with D on {}/QN", launch.name))?;
    let clock = launch.pin("CLK")?;
    let icg = one(
        netlist.instances.iter().filter(|instance| instance.cell == ICG && instance.pin("GCLK").ok() == Some(clock)).collect(),
        &format!("{ICG} whose GCLK clocks {}", launch.name),
    )?;
    Ok(PathCells { icg: icg.name.clone(), launch: launch.name.clone(), capture: capture.name.clone() })
}

// SDC

/// Input transition (ps) and output load (fF) as the SDC sets them.
#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Boundary {
    pub input_transition_ps: f64,
    pub load_ff: f64,
}

pub fn read_boundary(sdc: &str) -> Result<Boundary> {
    let value = |command: &str, target: &str| -> Result<f64> {
        let lines: Vec<&str> = sdc.lines().map(str::trim).filter(|line| line.split_whitespace().next() == Some(command)).collect();
        let line = match lines[..] {
            [line] => line,
            [] => bail!("the SDC has no {command}"),
            _ => bail!("the SDC has {} {command} lines, where aleff path reads one", lines.len()),
        };
        let words: Vec<&str> = line.split_whitespace().collect();
        ensure!(
            words.len() == 3 && words[2] == target,
            "'{line}' is not of the form '{command} VALUE {target}' that aleff path reads"
        );
        let number: f64 = words[1].parse().map_err(|_| anyhow!("'{line}' sets '{}', not a number", words[1]))?;
        ensure!(number.is_finite() && number > 0.0, "'{line}' sets {number}, which must be positive");
        Ok(number)
    };
    Ok(Boundary {
        input_transition_ps: value("set_input_transition", "[all_inputs]")?,
        load_ff: value("set_load", "[all_outputs]")?,
    })
}

// STA report

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct StaRow {
    /// A pin as `instance/PIN`, or a port.
    pub pin: String,
    /// The cell, or `in` or `out` for a port.
    pub cell: String,
    pub edge: Edge,
    pub cap_ff: Option<f64>,
    pub slew_ps: f64,
    pub delay_ps: f64,
    pub time_ps: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct StaPath {
    pub startpoint: String,
    pub endpoint: String,
    pub rows: Vec<StaRow>,
    pub arrival_ps: f64,
}

fn number(text: &str, line: &str) -> Result<f64> {
    let value: f64 = text.parse().map_err(|_| anyhow!("'{text}' in report line '{}' is not a number", line.trim()))?;
    ensure!(value.is_finite(), "'{text}' in report line '{}' is not finite", line.trim());
    Ok(value)
}

fn row(line: &str) -> Result<StaRow> {
    // Cap Slew Delay Time, then the edge, the pin and the cell in brackets; an unloaded pin
    // leaves Cap blank
    let words: Vec<&str> = line.split_whitespace().collect();
    let edge_at = words
        .iter()
        .position(|word| *word == "^" || *word == "v")
        .ok_or_else(|| anyhow!("report line '{}' has no edge ^ or v", line.trim()))?;
    let values: Vec<f64> = words[..edge_at].iter().map(|word| number(word, line)).collect::<Result<_>>()?;
    let (cap_ff, slew_ps, delay_ps, time_ps) = match values[..] {
        [cap, slew, delay, time] => (Some(cap), slew, delay, time),
        [slew, delay, time] => (None, slew, delay, time),
        _ => bail!("report line '{}' has {} numbers before its edge, not 3 or 4", line.trim(), values.len()),
    };
    let edge = if words[edge_at] == "^" { Edge::Rise } else { Edge::Fall };
    let (pin, cell) = match &words[edge_at + 1..] {
        [pin, cell] if cell.starts_with('(') && cell.ends_with(')') && cell.len() > 2 => {
            (pin.to_string(), cell[1..cell.len() - 1].to_string())
        }
        _ => bail!("report line '{}' does not end in a pin and its cell in brackets", line.trim()),
    };
    Ok(StaRow { pin, cell, edge, cap_ff, slew_ps, delay_ps, time_ps })
}

/// Whether a report line is one of the clock lines that open a constrained path, such as
/// `0.0000 0.0000 clock clk (rise edge)` or `0.0000 0.0000 clock source latency`.
fn clock_line(line: &str) -> Result<bool> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let Some(at) = words.iter().position(|word| *word == "clock") else {
        return Ok(false);
    };
    let description = words[at..].join(" ");
    let known = description == "clock source latency"
        || (words.len() == at + 4 && ["(rise edge)", "(fall edge)"].contains(&words[at + 2..].join(" ").as_str()));
    if !known {
        return Ok(false);
    }
    ensure!(at == 2, "clock line '{}' does not hold a delay and a time", line.trim());
    for word in &words[..at] {
        number(word, line)?;
    }
    Ok(true)
}

/// The one path of a `report_checks -format full_clock_expanded -fields {slew cap}` report. A path
/// that ends at a setup check has clock lines before its first pin, and its required time after
/// the arrival is not read.
pub fn parse_report(text: &str) -> Result<StaPath> {
    if text.lines().any(|line| line.trim() == "No paths found.") {
        bail!("OpenSTA found no path");
    }
    let field = |name: &str| -> Result<String> {
        let found: Vec<&str> = text.lines().filter_map(|line| line.trim().strip_prefix(name)).collect();
        match found[..] {
            [value] => Ok(value.split_whitespace().next().unwrap_or("").to_string()),
            [] => bail!("the report has no {name} line"),
            _ => bail!("the report has {} {name} lines, where one path was asked for", found.len()),
        }
    };
    let startpoint = field("Startpoint:")?;
    let endpoint = field("Endpoint:")?;

    let lines: Vec<&str> = text.lines().collect();
    let header = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words == ["Cap", "Slew", "Delay", "Time", "Description"]
        })
        .ok_or_else(|| anyhow!("the report has no column line 'Cap Slew Delay Time Description'"))?;
    ensure!(
        lines.get(header + 1).is_some_and(|line| line.trim().starts_with("---")),
        "the report's column line is not followed by a rule"
    );
    let mut rows = Vec::new();
    let mut arrival = None;
    for line in &lines[header + 2..] {
        let trimmed = line.trim();
        if trimmed.ends_with("data arrival time") {
            let words: Vec<&str> = trimmed.split_whitespace().collect();
            ensure!(words.len() == 4, "arrival line '{trimmed}' is not 'TIME data arrival time'");
            arrival = Some(number(words[0], line)?);
            break;
        }
        ensure!(!trimmed.is_empty() && !trimmed.starts_with("---"), "the path ends before its data arrival time line");
        if clock_line(line)? {
            continue;
        }
        rows.push(row(line)?);
    }
    let arrival_ps = arrival.ok_or_else(|| anyhow!("the report has no data arrival time line"))?;
    ensure!(!rows.is_empty(), "the report's path has no pins");
    let last = rows.last().map(|row| row.time_ps).unwrap_or(f64::NAN);
    ensure!(
        (last - arrival_ps).abs() <= 1e-9 * arrival_ps.abs().max(1.0),
        "the data arrival time {arrival_ps} is not the time of the path's last pin, {last}"
    );
    Ok(StaPath { startpoint, endpoint, rows, arrival_ps })
}

/// The launching flip-flop's QN edges, in the order of `sta.tcl`'s reports.
pub const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

/// The reports of `sta.tcl`, one for each QN edge, in the order of [`EDGES`]. Each follows a
/// line `Through: PIN EDGE`, and the path must take PIN on EDGE.
pub fn parse_reports(text: &str) -> Result<[StaPath; 2]> {
    let mut sections: Vec<(String, Edge, Vec<&str>)> = Vec::new();
    for line in text.lines() {
        if let Some(rest) = line.trim().strip_prefix("Through:") {
            let words: Vec<&str> = rest.split_whitespace().collect();
            let (pin, edge) = match words[..] {
                [pin, "rise"] => (pin, Edge::Rise),
                [pin, "fall"] => (pin, Edge::Fall),
                _ => bail!("'{}' does not name a pin and an edge, rise or fall", line.trim()),
            };
            sections.push((pin.to_string(), edge, Vec::new()));
        } else if let Some((_, _, lines)) = sections.last_mut() {
            lines.push(line);
        } else {
            ensure!(line.trim().is_empty(), "OpenSTA printed '{}' before its first report", line.trim());
        }
    }

    let read = |edge: Edge| -> Result<StaPath> {
        let found: Vec<&(String, Edge, Vec<&str>)> = sections.iter().filter(|section| section.1 == edge).collect();
        let (pin, _, lines) = match found[..] {
            [section] => section,
            [] => bail!("OpenSTA gave no report through QN {edge}"),
            _ => bail!("OpenSTA gave {} reports through QN {edge}, where one was asked for", found.len()),
        };
        let what = || format!("the report through {pin} {edge}");
        let path = parse_report(&lines.join("\n")).with_context(what)?;
        let row = path.rows.iter().find(|row| row.pin == *pin).ok_or_else(|| anyhow!("{} does not pass {pin}", what()))?;
        ensure!(row.edge == edge, "{} takes {pin} on a {} edge", what(), row.edge);
        Ok(path)
    };
    let [rise, fall] = EDGES.map(read);
    Ok([rise?, fall?])
}

/// Fails on the lines of a tool's output that warn or report an error, and names them.
pub fn check_quiet(tool: &str, output: &str) -> Result<()> {
    let noisy: Vec<&str> = output
        .lines()
        .map(str::trim)
        .filter(|line| {
            let lower = line.to_lowercase();
            lower.starts_with("warning") || lower.starts_with("error") || lower.contains(" warning:") || lower.contains(" error:")
        })
        .collect();
    ensure!(noisy.is_empty(), "{tool} printed {} warning or error lines:\n{}", noisy.len(), noisy.join("\n"));
    Ok(())
}

/// One stage of the path in the STA view.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct StaStage {
    pub name: String,
    pub from: String,
    pub to: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub input_slew_ps: f64,
    pub load_ff: f64,
    pub delay_ps: f64,
}

/// The two stages of the path, when the report runs from the clock port through the ICG's CLK
/// and GCLK (its clock part) to the launching flip-flop's CLK, then its QN and the capturing
/// flip-flop's D, and through nothing else.
pub fn stages(path: &StaPath, cells: &PathCells) -> Result<[StaStage; 2]> {
    let expected: [(String, &str); 6] = [
        (CLOCK_PORT.to_string(), "in"),
        (format!("{}/CLK", cells.icg), ICG),
        (format!("{}/GCLK", cells.icg), ICG),
        (format!("{}/CLK", cells.launch), FLOP),
        (format!("{}/QN", cells.launch), FLOP),
        (format!("{}/D", cells.capture), FLOP),
    ];
    let shown = |rows: &[StaRow]| rows.iter().map(|row| format!("{} ({})", row.pin, row.cell)).collect::<Vec<_>>().join(", ");
    let want = expected.iter().map(|(pin, cell)| format!("{pin} ({cell})")).collect::<Vec<_>>().join(", ");
    ensure!(
        path.rows.len() == expected.len()
            && path.rows.iter().zip(&expected).all(|(row, (pin, cell))| row.pin == *pin && row.cell == *cell),
        "the path runs through {}, not {want}",
        shown(&path.rows)
    );
    ensure!(path.startpoint == cells.launch, "the path starts at {}, not {}", path.startpoint, cells.launch);
    // an unconstrained path ends at the pin, a checked one at the flip-flop
    ensure!(
        path.endpoint == format!("{}/D", cells.capture) || path.endpoint == cells.capture,
        "the path ends at {}, not {}/D",
        path.endpoint,
        cells.capture
    );

    let rows = &path.rows;
    let stage = |name: &str, input: &StaRow, output: &StaRow| -> Result<StaStage> {
        let load_ff = output.cap_ff.ok_or_else(|| anyhow!("the report gives no load on {}", output.pin))?;
        Ok(StaStage {
            name: name.to_string(),
            from: input.pin.clone(),
            to: output.pin.clone(),
            input_edge: input.edge,
            output_edge: output.edge,
            input_slew_ps: input.slew_ps,
            load_ff,
            delay_ps: output.time_ps - input.time_ps,
        })
    };
    ensure!(rows[0].edge == rows[1].edge && rows[2].edge == rows[3].edge && rows[4].edge == rows[5].edge, "a wire of the path changes its edge");
    Ok([stage(&format!("{} CLK to GCLK", cells.icg), &rows[0], &rows[2])?, stage(&format!("{} CLK to QN", cells.launch), &rows[3], &rows[4])?])
}

// comparison

#[derive(Clone, Copy, Debug, PartialEq, Serialize)]
pub struct Comparison {
    /// (STA - ngspice) / ngspice
    pub error: f64,
    pub passes: bool,
}

pub fn compare(sta_ps: f64, ngspice_ps: f64) -> Result<Comparison> {
    ensure!(sta_ps.is_finite() && sta_ps > 0.0, "STA arrival {sta_ps} ps is not positive");
    ensure!(ngspice_ps.is_finite() && ngspice_ps > 0.0, "ngspice arrival {ngspice_ps} ps is not positive");
    let error = (sta_ps - ngspice_ps) / ngspice_ps;
    Ok(Comparison { error, passes: error.abs() <= BOUND })
}

// transistor-level deck

/// Node names of the deck: a one-bit port by its name, a bus bit as `name_index`, other nets
/// as `nNUMBER`, and the constants as the supplies.
pub struct Nodes {
    names: BTreeMap<Bit, String>,
}

impl Nodes {
    pub fn new(netlist: &Netlist) -> Result<Nodes> {
        let mut names = BTreeMap::new();
        names.insert(Bit::Zero, "vss".to_string());
        names.insert(Bit::One, "vdd".to_string());
        let mut taken: BTreeSet<String> = names.values().cloned().collect();
        for port in &netlist.ports {
            ensure!(
                port.name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_'),
                "port {} has a name that a node of the deck cannot take",
                port.name
            );
            for (index, bit) in port.bits.iter().enumerate() {
                ensure!(matches!(bit, Bit::Net(_)), "port {} is tied to a constant", port.name);
                let name = if port.bits.len() == 1 { port.name.to_lowercase() } else { format!("{}_{index}", port.name.to_lowercase()) };
                if names.contains_key(bit) {
                    continue;
                }
                ensure!(taken.insert(name.clone()), "two ports give the node name {name}");
                names.insert(*bit, name);
            }
        }
        for instance in &netlist.instances {
            for (_, bit) in &instance.pins {
                if let Bit::Net(number) = bit {
                    names.entry(*bit).or_insert_with(|| format!("n{number}"));
                }
            }
        }
        Ok(Nodes { names })
    }

    pub fn of(&self, bit: Bit) -> &str {
        &self.names[&bit]
    }
}

/// Instance lines, `X<name> <nodes in .subckt order> <cell>`, with the supplies on VDD and VSS.
pub fn instance_lines(netlist: &Netlist, nodes: &Nodes, ports_of: &BTreeMap<String, Vec<String>>) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    let mut names = BTreeSet::new();
    for instance in &netlist.instances {
        let ports = ports_of.get(&instance.cell).ok_or_else(|| anyhow!("no .subckt line for {}", instance.cell))?;
        let name = format!(
            "X{}",
            instance.name.chars().map(|character| if character.is_ascii_alphanumeric() { character } else { '_' }).collect::<String>()
        );
        ensure!(names.insert(name.to_lowercase()), "two instances give the element name {name}");
        let mut used = BTreeSet::new();
        let mut line = name;
        for port in ports {
            let node = match port.as_str() {
                "VDD" => "vdd",
                "VSS" => "vss",
                pin => {
                    used.insert(pin);
                    nodes.of(instance.pin(pin)?)
                }
            };
            line.push(' ');
            line.push_str(node);
        }
        for (pin, _) in &instance.pins {
            ensure!(used.contains(pin.as_str()), "pin {pin} of {} is no port of .subckt {}", instance.name, instance.cell);
        }
        line.push(' ');
        line.push_str(&instance.cell);
        lines.push(line);
    }
    Ok(lines)
}

/// One measured delay of the deck: the `count`th crossing after `after_ps` on both nodes.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Window {
    pub name: String,
    pub trig: String,
    pub trig_edge: Edge,
    pub targ: String,
    pub targ_edge: Edge,
    pub after_ps: f64,
}

/// Nodes of the deck along the path.
struct PathNodes {
    clock: String,
    gclk: String,
    qn: String,
    d: String,
}

/// Three windows for each QN edge in the order of [`EDGES`]: the arrival at the capturing D,
/// then the two stages, each from half a period before the clock edge that launches it.
fn windows(timing: &Timing, sta_stages: &[[StaStage; 2]; 2], nodes: &PathNodes) -> Vec<Window> {
    let mut windows = Vec::new();
    for (edge, [icg, flop]) in EDGES.into_iter().zip(sta_stages) {
        let after_ps = timing.launch_edge(edge) - 0.5 * timing.half_period_ps;
        let window = |name: String, trig: &str, trig_edge: Edge, targ: &str, targ_edge: Edge| Window {
            name,
            trig: trig.to_string(),
            trig_edge,
            targ: targ.to_string(),
            targ_edge,
            after_ps,
        };
        windows.push(window(format!("arrival, QN {edge}"), &nodes.clock, Edge::Rise, &nodes.d, edge));
        windows.push(window(format!("{}, QN {edge}", icg.name), &nodes.clock, icg.input_edge, &nodes.gclk, icg.output_edge));
        windows.push(window(format!("{}, QN {edge}", flop.name), &nodes.gclk, flop.input_edge, &nodes.qn, edge));
    }
    windows
}

pub struct DeckInputs<'a> {
    pub corner: &'a Corner,
    pub model_card: &'a Path,
    pub netlists: Vec<PathBuf>,
    pub instances: Vec<String>,
    pub sources: Vec<String>,
    pub loads: Vec<String>,
    pub stop_ps: f64,
    pub max_step_ps: f64,
    pub windows: &'a [Window],
    pub thresholds: &'a Thresholds,
    pub control: String,
    pub title: String,
}

fn ps(value: f64) -> String {
    format!("{value:.4}p")
}

pub fn deck(template: &Path, inputs: &DeckInputs) -> Result<String> {
    let vdd = inputs.corner.vdd;
    let mut meas = Vec::new();
    for (number, window) in inputs.windows.iter().enumerate() {
        let level = |level: Level, edge: Edge| inputs.thresholds.level(level, edge) / 100.0 * vdd;
        meas.push(format!(
            ".meas tran w{number} trig v({}) val={} {}=1 td={} targ v({}) val={} {}=1 td={}",
            window.trig,
            level(Level::Input, window.trig_edge),
            window.trig_edge,
            ps(window.after_ps),
            window.targ,
            level(Level::Output, window.targ_edge),
            window.targ_edge,
            ps(window.after_ps),
        ));
    }
    let context = minijinja::context! {
        title => inputs.title,
        corner => inputs.corner.name,
        model_card => inputs.model_card.display().to_string(),
        netlists => inputs.netlists.iter().map(|path| path.display().to_string()).collect::<Vec<_>>(),
        temp => inputs.corner.temp,
        vdd => vdd,
        supply_ramp => ps(SUPPLY_RAMP_PS),
        sources => inputs.sources,
        instances => inputs.instances,
        loads => inputs.loads,
        tran => format!("tran 1p {} 0 {} uic", ps(inputs.stop_ps), ps(inputs.max_step_ps)),
        meas => meas,
        control => inputs.control,
    };
    crate::deck::render(template, context)
}

/// Clock and serial input of the deck. The clock rises at `t0 = H`, `t0 + 2 H` and `t0 + 4 H`.
/// The serial input is low at the first edge, so the launching flip-flop's QN starts high, and
/// changes in the middle of each low phase after it, so QN falls at the second edge and rises
/// at the third.
pub struct Timing {
    pub half_period_ps: f64,
    pub ramp_ps: f64,
}

impl Timing {
    pub fn first_edge(&self) -> f64 {
        self.half_period_ps
    }

    /// The clock edge at which the launching flip-flop's QN makes `edge`.
    pub fn launch_edge(&self, edge: Edge) -> f64 {
        let periods = match edge {
            Edge::Fall => 1.0,
            Edge::Rise => 2.0,
        };
        self.first_edge() + periods * 2.0 * self.half_period_ps
    }

    pub fn stop(&self) -> f64 {
        self.launch_edge(Edge::Rise) + self.half_period_ps
    }

    pub fn clock_source(&self, node: &str, vdd: f64) -> String {
        let h = self.half_period_ps;
        format!(
            "V{node} {node} 0 pulse(0 {vdd} {} {} {} {} {})",
            ps(self.first_edge()),
            ps(self.ramp_ps),
            ps(self.ramp_ps),
            ps(h - self.ramp_ps),
            ps(2.0 * h)
        )
    }

    /// QN is the complement of the stored value, so a high serial input makes it fall.
    pub fn serial_source(&self, node: &str, vdd: f64) -> String {
        let up = self.launch_edge(Edge::Fall) - 0.5 * self.half_period_ps;
        let down = self.launch_edge(Edge::Rise) - 0.5 * self.half_period_ps;
        format!(
            "V{node} {node} 0 pwl(0 0 {} 0 {} {vdd} {} {vdd} {} 0)",
            ps(up),
            ps(up + self.ramp_ps),
            ps(down),
            ps(down + self.ramp_ps)
        )
    }
}

/// Full-swing ramp of a source whose slew between the library's slew thresholds is `slew_ps`.
pub fn ramp_ps(slew_ps: f64, thresholds: &Thresholds, edge: Edge) -> Result<f64> {
    let span = (thresholds.level(Level::SlewUpper, edge) - thresholds.level(Level::SlewLower, edge)) / 100.0;
    ensure!(span > 0.0 && span <= 1.0, "slew thresholds span {span} of the swing");
    Ok(slew_ps / span)
}

pub fn half_period_ps(sta_arrival_ps: f64) -> f64 {
    ((HALF_PERIOD_PER_ARRIVAL * sta_arrival_ps / 10.0).ceil() * 10.0).max(HALF_PERIOD_MIN_PS)
}

/// Largest gap between the arrival and the sum of the stage delays that ngspice measures. The
/// windows share their crossings, so only a window that caught another edge opens a gap.
pub const STAGE_SUM_PS: f64 = 0.01;

pub fn check_stage_sum(arrival_ps: f64, stages_ps: &[f64]) -> Result<()> {
    let sum: f64 = stages_ps.iter().sum();
    ensure!(
        (arrival_ps - sum).abs() <= STAGE_SUM_PS,
        "ngspice gives an arrival of {arrival_ps} ps but stages of {} ps, which sum to {sum} ps",
        stages_ps.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(" + ")
    );
    Ok(())
}

// the step

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Stage {
    pub name: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub input_slew_ps: f64,
    pub load_ff: f64,
    pub sta_ps: f64,
    pub ngspice_ps: f64,
}

/// One QN edge of the path in both views.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Arrival {
    pub qn_edge: Edge,
    pub sta_arrival_ps: f64,
    pub ngspice_arrival_ps: f64,
    pub error: f64,
    pub passes: bool,
    pub stages: Vec<Stage>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct CornerResult {
    pub corner: String,
    pub cells: PathCells,
    pub boundary: Boundary,
    /// QN rise, then fall
    pub arrivals: Vec<Arrival>,
    pub worst_edge: Edge,
    pub worst_error: f64,
    pub passes: bool,
    pub half_period_ps: f64,
    pub max_step_ps: f64,
    pub deck: String,
    /// three for each QN edge in the order of the arrivals: the arrival, then the two stages
    pub windows: Vec<Window>,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct CornerFailure {
    pub corner: String,
    pub reason: String,
}

#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Report {
    pub bound: f64,
    pub corners: Vec<CornerResult>,
    pub failures: Vec<CornerFailure>,
}

impl Report {
    pub fn passes(&self) -> bool {
        self.failures.is_empty() && self.corners.iter().all(|corner| corner.passes)
    }
}

/// What one corner's deck needs once Yosys and OpenSTA have run.
struct Prepared {
    corner: Corner,
    cells: PathCells,
    boundary: Boundary,
    sta: [StaPath; 2],
    sta_stages: [[StaStage; 2]; 2],
    deck: PathBuf,
    windows: Vec<Window>,
    half_period_ps: f64,
    max_step_ps: f64,
}

fn run_tool(dir: &Path, log: &str, program: &str, args: &[&str], env: &[(&str, &str)]) -> Result<String> {
    let output = Command::new(program)
        .args(args)
        .envs(env.iter().copied())
        .current_dir(dir)
        .output()
        .with_context(|| format!("cannot run {program}"))?;
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(dir.join(log), &text).with_context(|| format!("cannot write {}", dir.join(log).display()))?;
    ensure!(
        output.status.success(),
        "{program} {} in {} ended with {}; its output is in {log}:\n{}",
        args.join(" "),
        dir.display(),
        output.status,
        text.lines().rev().take(12).collect::<Vec<_>>().into_iter().rev().collect::<Vec<_>>().join("\n")
    );
    Ok(text)
}

/// Runs OpenSTA's `sta.tcl` in `dir` on the path from `launch` to `capture`, one report for each
/// QN edge, and fails on any warning or error line.
pub fn run_sta(dir: &Path, cells: &PathCells) -> Result<[StaPath; 2]> {
    let output = run_tool(
        dir,
        "sta.log",
        "sta",
        &["-no_init", "-no_splash", "-exit", "sta.tcl"],
        &[("ALEFF_LAUNCH", cells.launch.as_str()), ("ALEFF_CAPTURE", cells.capture.as_str())],
    )?;
    check_quiet("OpenSTA", &output)?;
    parse_reports(&output)
}

/// Runs Yosys's `synth.ys` in `dir` and returns the mapped netlist, checked against `library`.
/// Fails on any warning or error line in the log.
pub fn run_yosys(dir: &Path, library: &BTreeSet<String>) -> Result<Netlist> {
    // Read the whole log rather than run -q, which drops the lines a pass relays from another
    // tool, such as ABC's warnings.
    let log = run_tool(dir, "yosys.log", "yosys", &["-s", "synth.ys"], &[])?;
    check_quiet("Yosys", &log)?;
    let path = dir.join("mapped.json");
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let netlist = read_netlist(&text, DESIGN)?;
    check_mapping(&netlist, library)?;
    Ok(netlist)
}

// ngspice runs in the deck's folder
fn absolute(path: &Path) -> Result<PathBuf> {
    std::fs::canonicalize(path).with_context(|| format!("cannot find {}", path.display()))
}

fn prepare_corner(project: &Project, corner: &Corner) -> Result<Prepared> {
    let dir = project.build().join("path").join(&corner.name);
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot make {}", dir.display()))?;
    let design = project.root.join("designs").join(DESIGN);
    for file in DESIGN_FILES {
        std::fs::copy(design.join(file), dir.join(file)).with_context(|| format!("cannot copy {} to {}", design.join(file).display(), dir.display()))?;
    }
    let liberty_path = project.lib_file(&corner.name);
    let liberty = std::fs::read_to_string(&liberty_path).with_context(|| format!("cannot read {}; run make first", liberty_path.display()))?;
    std::fs::write(dir.join("aleff.lib"), &liberty)?;
    let reading = || format!("reading {}", liberty_path.display());
    let parsed = header::parse(&liberty).with_context(reading)?;
    let library = library_cells(&parsed).with_context(reading)?;
    let thresholds = library_thresholds(&parsed).with_context(reading)?;

    let netlist = run_yosys(&dir, &library)?;
    let cells = path_cells(&netlist)?;
    let boundary = read_boundary(&std::fs::read_to_string(dir.join("constraints.sdc"))?)?;
    let sta = run_sta(&dir, &cells)?;
    let [rise, fall] = sta.each_ref().map(|path| stages(path, &cells));
    let sta_stages = [rise?, fall?];

    // cells of the kit, prepared as for characterisation
    let kinds: BTreeSet<String> = netlist.instances.iter().map(|instance| instance.cell.clone()).collect();
    let specs = project.cells(&kinds.iter().cloned().collect::<Vec<_>>())?;
    let prepared = flow::prepare(project, corner, &specs)?;
    let mut ports_of = BTreeMap::new();
    let mut netlists = Vec::new();
    for kind in &kinds {
        let path = prepared.netlists.get(kind).ok_or_else(|| anyhow!("no prepared netlist of {kind} at {}", corner.name))?;
        let text = std::fs::read_to_string(path)?;
        ports_of.insert(kind.clone(), crate::deck::subckt_ports(&text, kind)?);
        netlists.push(absolute(path)?);
    }

    let nodes = Nodes::new(&netlist)?;
    let instances = instance_lines(&netlist, &nodes, &ports_of)?;
    ensure!(
        sta.iter().all(|path| path.rows[0].edge == Edge::Rise),
        "the path starts on a falling clock edge, where the deck drives rising ones"
    );
    let ramp = ramp_ps(boundary.input_transition_ps, &thresholds, Edge::Rise)?;
    let half_period = half_period_ps(sta.iter().map(|path| path.arrival_ps).fold(0.0, f64::max));
    let timing = Timing { half_period_ps: half_period, ramp_ps: ramp };
    let vdd = corner.vdd;
    let mut sources = Vec::new();
    for port in netlist.ports.iter().filter(|port| port.input) {
        for bit in &port.bits {
            let node = nodes.of(*bit);
            sources.push(match port.name.as_str() {
                CLOCK_PORT => timing.clock_source(node, vdd),
                SERIAL_INPUT => timing.serial_source(node, vdd),
                // the enables, on with the supply
                _ => format!("V{node} {node} 0 pwl(0 0 {} {vdd})", ps(SUPPLY_RAMP_PS)),
            });
        }
    }
    let loads: Vec<String> = netlist
        .ports
        .iter()
        .filter(|port| !port.input)
        .flat_map(|port| port.bits.iter())
        .map(|bit| {
            let node = nodes.of(*bit);
            format!("Cload_{node} {node} 0 {}f", boundary.load_ff)
        })
        .collect();

    let netlist_of = |name: &str| -> Result<&Instance> {
        netlist.instances.iter().find(|instance| instance.name == name).ok_or_else(|| anyhow!("no instance {name}"))
    };
    let clock_bit =
        netlist.ports.iter().find(|port| port.name == CLOCK_PORT).and_then(|port| port.bits.first()).ok_or_else(|| anyhow!("no clock port"))?;
    let path_nodes = PathNodes {
        clock: nodes.of(*clock_bit).to_string(),
        gclk: nodes.of(netlist_of(&cells.icg)?.pin("GCLK")?).to_string(),
        qn: nodes.of(netlist_of(&cells.launch)?.pin("QN")?).to_string(),
        d: nodes.of(netlist_of(&cells.capture)?.pin("D")?).to_string(),
    };
    let windows = windows(&timing, &sta_stages, &path_nodes);
    let max_step = crate::stimulus::nominal_step(half_period);
    let inputs = DeckInputs {
        corner,
        model_card: &absolute(&prepared.model_card)?,
        netlists,
        instances,
        sources,
        loads,
        stop_ps: timing.stop(),
        max_step_ps: max_step,
        windows: &windows,
        thresholds: &thresholds,
        control: batch::control_block(&project.kit.osdi())?,
        title: format!("{DESIGN} at {}: clock port through {} and {} to {}/D", corner.name, cells.icg, cells.launch, cells.capture),
    };
    let text = deck(&project.decks_dir().join("path.sp"), &inputs)?;
    let deck_path = dir.join("path.sp");
    std::fs::write(&deck_path, text)?;
    Ok(Prepared {
        corner: corner.clone(),
        cells,
        boundary,
        sta,
        sta_stages,
        deck: deck_path,
        windows,
        half_period_ps: half_period,
        max_step_ps: max_step,
    })
}

/// Both QN edges from the deck's measurements: for each edge in the order of [`EDGES`], three
/// windows, the arrival and then the two stages.
fn arrivals(stdout: &str, windows: &[Window], sta: &[StaPath; 2], sta_stages: &[[StaStage; 2]; 2]) -> Result<Vec<Arrival>> {
    ensure!(windows.len() == 3 * EDGES.len(), "the deck has {} windows, not three for each QN edge", windows.len());
    let values = batch::parse_meas(stdout, windows.len()).with_context(|| {
        let names: Vec<String> = windows.iter().enumerate().map(|(number, window)| format!("w{number} {}", window.name)).collect();
        format!("reading {}", names.join("; "))
    })?;
    let mut arrivals = Vec::new();
    for (((edge, path), stages), values) in EDGES.into_iter().zip(sta).zip(sta_stages).zip(values.chunks(3)) {
        let [arrival, icg, flop] = [values[0], values[1], values[2]].map(|seconds| seconds * 1e12);
        check_stage_sum(arrival, &[icg, flop]).with_context(|| format!("QN {edge}"))?;
        let comparison = compare(path.arrival_ps, arrival).with_context(|| format!("QN {edge}"))?;
        let stages = stages
            .iter()
            .zip([icg, flop])
            .map(|(stage, ngspice_ps)| Stage {
                name: stage.name.clone(),
                input_edge: stage.input_edge,
                output_edge: stage.output_edge,
                input_slew_ps: stage.input_slew_ps,
                load_ff: stage.load_ff,
                sta_ps: stage.delay_ps,
                ngspice_ps,
            })
            .collect();
        arrivals.push(Arrival {
            qn_edge: edge,
            sta_arrival_ps: path.arrival_ps,
            ngspice_arrival_ps: arrival,
            error: comparison.error,
            passes: comparison.passes,
            stages,
        });
    }
    Ok(arrivals)
}

/// The arrival of the larger error, the first of equal ones.
fn worst(arrivals: &[Arrival]) -> Result<&Arrival> {
    arrivals
        .iter()
        .reduce(|worst, arrival| if arrival.error.abs() > worst.error.abs() { arrival } else { worst })
        .ok_or_else(|| anyhow!("no arrival was measured"))
}

fn finish(prepared: &Prepared, stdout: Result<String>) -> Result<CornerResult> {
    let arrivals = arrivals(&stdout?, &prepared.windows, &prepared.sta, &prepared.sta_stages)?;
    let worst = worst(&arrivals)?;
    Ok(CornerResult {
        corner: prepared.corner.name.clone(),
        cells: prepared.cells.clone(),
        boundary: prepared.boundary,
        worst_edge: worst.qn_edge,
        worst_error: worst.error,
        passes: arrivals.iter().all(|arrival| arrival.passes),
        arrivals,
        half_period_ps: prepared.half_period_ps,
        max_step_ps: prepared.max_step_ps,
        deck: prepared.deck.display().to_string(),
        windows: prepared.windows.clone(),
    })
}

/// Maps, times and simulates the path at every corner, `jobs` ngspice runs at once.
pub fn run(project: &Project, corners: &[Corner], jobs: usize) -> Result<Report> {
    let mut failures = Vec::new();
    let mut ready = Vec::new();
    for corner in corners {
        match prepare_corner(project, corner) {
            Ok(prepared) => ready.push(prepared),
            Err(error) => failures.push(CornerFailure { corner: corner.name.clone(), reason: format!("{error:#}") }),
        }
    }
    let decks: Vec<PathBuf> = ready.iter().map(|prepared| prepared.deck.clone()).collect();
    let outputs = batch::run_decks(&decks, jobs);
    let mut results = Vec::new();
    for (prepared, output) in ready.iter().zip(outputs) {
        match finish(prepared, output) {
            Ok(result) => results.push(result),
            Err(error) => failures.push(CornerFailure { corner: prepared.corner.name.clone(), reason: format!("{error:#}") }),
        }
    }
    let order = |name: &str| corners.iter().position(|corner| corner.name == name);
    failures.sort_by_key(|failure| order(&failure.corner));
    Ok(Report { bound: BOUND, corners: results, failures })
}

#[cfg(test)]
mod tests {
    use super::*;

    const REPORT: &str = include_str!("../tests/cases/path/sta_tt.txt");
    const SDC: &str = include_str!("../designs/shift_register/constraints.sdc");

    fn cells() -> PathCells {
        PathCells { icg: "icg0".into(), launch: "ff15".into(), capture: "ff5".into() }
    }

    fn error<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn ten_percent_just_inside_and_just_past() {
        // the transistor arrival larger, then smaller, than the STA one
        assert!(compare(90.01, 100.0).unwrap().passes);
        assert!(!compare(89.99, 100.0).unwrap().passes);
        assert!(compare(109.99, 100.0).unwrap().passes);
        assert!(!compare(110.01, 100.0).unwrap().passes);
        assert!((compare(110.01, 100.0).unwrap().error - 0.1001).abs() < 1e-12);
        assert!((compare(89.99, 100.0).unwrap().error + 0.1001).abs() < 1e-12);
        assert!(compare(71.0, 0.0).is_err() && compare(f64::NAN, 70.0).is_err());
    }

    fn sta() -> ([StaPath; 2], [[StaStage; 2]; 2]) {
        let paths = parse_reports(REPORT).unwrap();
        let [rise, fall] = paths.each_ref().map(|path| stages(path, &cells()).unwrap());
        (paths, [rise, fall])
    }

    #[test]
    fn report_reads_rows_and_arrival_of_both_edges() {
        let ([rise, fall], [[icg, flop], [fall_icg, fall_flop]]) = sta();
        assert_eq!((rise.startpoint.as_str(), rise.endpoint.as_str()), ("ff15", "ff5/D"));
        assert_eq!((rise.rows.len(), fall.rows.len()), (6, 6));
        assert_eq!((rise.arrival_ps, fall.arrival_ps), (71.5664, 70.8576));
        assert_eq!(rise.rows[2].cap_ff, Some(1.8773));
        assert_eq!(rise.rows[1].cap_ff, None);
        assert_eq!((icg.delay_ps, icg.input_slew_ps, icg.load_ff), (20.6548, 20.0, 1.8773));
        assert!((flop.delay_ps - 50.9116).abs() < 1e-9, "{}", flop.delay_ps);
        assert_eq!((flop.input_slew_ps, flop.load_ff, flop.output_edge), (12.6849, 0.5410, Edge::Rise));

        // the clock part is the same on both edges
        assert_eq!(fall_icg, icg);
        assert!((fall_flop.delay_ps - 50.2028).abs() < 1e-9, "{}", fall_flop.delay_ps);
        assert_eq!((fall_flop.input_slew_ps, fall_flop.load_ff, fall_flop.output_edge), (12.6849, 0.5397, Edge::Fall));
    }

    fn fall_section() -> usize {
        REPORT.find("Through: ff15/QN fall").unwrap()
    }

    #[test]
    fn report_of_one_edge_only_fails() {
        let rise_only = &REPORT[..fall_section()];
        assert!(error(parse_reports(rise_only)).contains("no report through QN fall"));
        let fall_only = &REPORT[fall_section()..];
        assert!(error(parse_reports(fall_only)).contains("no report through QN rise"));

        let no_path = format!("{rise_only}Through: ff15/QN fall\nNo paths found.\n");
        let message = error(parse_reports(&no_path));
        assert!(message.contains("ff15/QN fall") && message.contains("no path"), "{message}");

        // a fall report whose path rises, as when OpenSTA drops the -fall_through
        let ignored = format!("{rise_only}{}", rise_only.replace("Through: ff15/QN rise", "Through: ff15/QN fall"));
        assert!(error(parse_reports(&ignored)).contains("takes ff15/QN on a rise edge"));
        let twice = format!("{rise_only}{rise_only}");
        assert!(error(parse_reports(&twice)).contains("2 reports through QN rise"));
    }

    #[test]
    fn garbled_report_markers_fail() {
        let garbled = REPORT.replace("Through: ff15/QN fall", "Through: ff15/QN down");
        assert!(error(parse_reports(&garbled)).contains("rise or fall"));
        let stray = format!("sta.tcl done\n{REPORT}");
        assert!(error(parse_reports(&stray)).contains("'sta.tcl done' before its first report"));
        let elsewhere = REPORT.replace("Through: ff15/QN fall", "Through: ff5/QN fall");
        assert!(error(parse_reports(&elsewhere)).contains("does not pass ff5/QN"));
    }

    const SETUP_REPORT: &str = include_str!("../tests/cases/path/sta_tt_setup.txt");

    #[test]
    fn report_of_a_checked_path_reads_as_the_unconstrained_one() {
        let unconstrained = parse_reports(REPORT).unwrap();
        let checked = parse_reports(SETUP_REPORT).unwrap();
        for (plain, setup) in unconstrained.iter().zip(&checked) {
            assert_eq!(plain.rows, setup.rows);
            assert_eq!(plain.arrival_ps, setup.arrival_ps);
            assert_eq!(setup.endpoint, "ff5");
        }

        // a clock line that does not read, and one of another shape
        let garbled = SETUP_REPORT.replacen("0.0000    0.0000   clock clk (rise edge)", "0.0000    0.00x0   clock clk (rise edge)", 1);
        assert!(error(parse_reports(&garbled)).contains("0.00x0"));
        let sideways = SETUP_REPORT.replacen("clock clk (rise edge)", "clock clk (side edge)", 1);
        assert!(error(parse_reports(&sideways)).contains("no edge"));
        let bare = SETUP_REPORT.replacen("0.0000    0.0000   clock source latency", "clock source latency", 1);
        assert!(error(parse_reports(&bare)).contains("does not hold a delay and a time"));
    }

    #[test]
    fn report_without_path_fails() {
        assert!(error(parse_report("Warning: nothing\nNo paths found.\n")).contains("no path"));
        assert!(error(parse_report("")).contains("Startpoint"));
        assert!(error(parse_reports("")).contains("no report through QN rise"));
    }

    #[test]
    fn garbled_arrival_fails() {
        let garbled = REPORT.replace("71.5664   data arrival time", "71.56x4   data arrival time");
        assert!(error(parse_reports(&garbled)).contains("71.56x4"));
        let other = REPORT.replace("70.8576   data arrival time", "70.8577   data arrival time");
        assert!(error(parse_reports(&other)).contains("not the time of the path's last pin"));
        let missing = REPORT.replacen("data arrival time", "", 1);
        assert!(parse_reports(&missing).is_err());
    }

    #[test]
    fn garbled_row_fails() {
        let garbled = REPORT.replace("12.6849    0.0000   20.6548 ^ ff15/CLK", "12.6849    0.0000   20.6548 ff15/CLK");
        assert!(error(parse_reports(&garbled)).contains("no edge"));
        let garbled = REPORT.replace("^ icg0/CLK (ICGx2_ASAP7_75t_R)", "^ icg0/CLK ICGx2_ASAP7_75t_R");
        assert!(error(parse_reports(&garbled)).contains("brackets"));
    }

    #[test]
    fn clock_part_without_the_icg_fails() {
        let lines: Vec<&str> = REPORT.lines().filter(|line| !line.contains("icg0/")).collect();
        for path in parse_reports(&lines.join("\n")).unwrap() {
            assert!(error(stages(&path, &cells()).map(|_| ())).contains("the path runs through clk (in), ff15/CLK"));
        }
        // the right rows, another launching flip-flop
        let other = PathCells { launch: "ff5".into(), ..cells() };
        assert!(stages(&parse_reports(REPORT).unwrap()[1], &other).is_err());
    }

    #[test]
    fn warnings_and_errors_fail() {
        check_quiet("OpenSTA", REPORT).unwrap();
        let message = error(check_quiet("OpenSTA", "Warning 366: constraints.sdc line 8, port 'x' not found.\n"));
        assert!(message.contains("OpenSTA printed 1 warning"), "{message}");
        assert!(check_quiet("OpenSTA", "Error: aleff.lib line 3, syntax error\n").is_err());
        assert!(check_quiet("OpenSTA", "sta.tcl, 4 warning: ignored\n").is_err());
    }

    const YOSYS_LOG: &str = "\
3.22.1. Extracting gate netlist of module `\\shift_register' to `<abc-temp-dir>/input.blif'..
Extracted 16 gates and 32 wires to a netlist network with 16 inputs and 16 outputs.
ABC: + scorr
ABC: + dc2
ABC RESULTS:               NOT cells:       16
8. Executing JSON backend.

End of script. Logfile hash: 1e9d784d7f, time: 0.15s, user: 0.09s, system: 0.00s, MEM: 34.08 MB peak
";

    #[test]
    fn yosys_log_with_a_warning_fails() {
        check_quiet("Yosys", YOSYS_LOG).unwrap();
        let warned = YOSYS_LOG.replace(
            "ABC: + dc2\n",
            "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\nABC: + dc2\n",
        );
        let message = error(check_quiet("Yosys", &warned));
        assert!(message.contains("Yosys printed 1 warning"), "{message}");
        assert!(message.ends_with("\nABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\")."), "{message}");
        let own = format!("{YOSYS_LOG}shift_register.v:22: Warning: Identifier `\\tail' is implicitly declared.\n");
        assert!(error(check_quiet("Yosys", &own)).contains("shift_register.v:22: Warning: Identifier"));
    }

    #[test]
    fn boundary_from_the_sdc() {
        assert_eq!(read_boundary(SDC).unwrap(), Boundary { input_transition_ps: 20.0, load_ff: 2.88 });
        let without = SDC.replace("set_load 2.88 [all_outputs]", "");
        assert!(error(read_boundary(&without)).contains("no set_load"));
        let garbled = SDC.replace("set_load 2.88", "set_load 2,88");
        assert!(error(read_boundary(&garbled)).contains("not a number"));
        let twice = format!("{SDC}set_input_transition 40 [all_inputs]\n");
        assert!(error(read_boundary(&twice)).contains("2 set_input_transition"));
        let other = SDC.replace("[all_outputs]", "[get_ports dout]");
        assert!(read_boundary(&other).is_err());
    }

    #[test]
    fn netlist_json_garbled_fails() {
        assert!(read_netlist("{", DESIGN).is_err());
        assert!(error(read_netlist("{\"modules\": {}}", DESIGN)).contains("no module"));
        let wide = r#"{"modules": {"shift_register": {"ports": {"a": {"direction": "input", "bits": [2, 3]}},
            "cells": {"u": {"type": "X", "connections": {"A": [2, 3]}}}}}}"#;
        assert!(error(read_netlist(wide, DESIGN)).contains("connects 2 bits"));
        let floating = r#"{"modules": {"shift_register": {"ports": {"a": {"direction": "input", "bits": [2]}},
            "cells": {"u": {"type": "X", "connections": {"A": ["x"]}}}}}}"#;
        assert!(error(read_netlist(floating, DESIGN)).contains("neither a net number"));
    }

    #[test]
    fn instance_ports_follow_the_subckt_line() {
        let json = r#"{"modules": {"shift_register": {"ports": {"a": {"direction": "input", "bits": [2]},
            "y": {"direction": "output", "bits": [3]}},
            "cells": {"u1": {"type": "CELL", "connections": {"Y": [3], "A": [2], "B": ["1"]}}}}}}"#;
        let netlist = read_netlist(json, DESIGN).unwrap();
        let nodes = Nodes::new(&netlist).unwrap();
        let ports = BTreeMap::from([("CELL".to_string(), vec!["B".into(), "VSS".into(), "Y".into(), "VDD".into(), "A".into()])]);
        assert_eq!(instance_lines(&netlist, &nodes, &ports).unwrap(), ["Xu1 vdd vss y vdd a CELL"]);
        // a pin the .subckt line lacks, and a port no pin connects
        let short = BTreeMap::from([("CELL".to_string(), vec!["VSS".into(), "VDD".into(), "A".into(), "Y".into()])]);
        assert!(error(instance_lines(&netlist, &nodes, &short)).contains("pin B of u1"));
        let long = BTreeMap::from([("CELL".to_string(), vec!["A".into(), "B".into(), "C".into(), "Y".into()])]);
        assert!(error(instance_lines(&netlist, &nodes, &long)).contains("no pin C"));
    }

    fn timing() -> Timing {
        Timing { half_period_ps: 360.0, ramp_ps: 25.0 }
    }

    #[test]
    fn stimulus_makes_qn_fall_then_rise() {
        let timing = timing();
        assert_eq!(timing.first_edge(), 360.0);
        assert_eq!((timing.launch_edge(Edge::Fall), timing.launch_edge(Edge::Rise), timing.stop()), (1080.0, 1800.0, 2160.0));
        // low at the first edge, high for the second, low again for the third
        assert_eq!(
            timing.serial_source("din", 0.7),
            "Vdin din 0 pwl(0 0 900.0000p 0 925.0000p 0.7 1620.0000p 0.7 1645.0000p 0)"
        );
        assert_eq!(timing.clock_source("clk", 0.7), "Vclk clk 0 pulse(0 0.7 360.0000p 25.0000p 25.0000p 335.0000p 720.0000p)");
    }

    fn path_nodes() -> PathNodes {
        PathNodes { clock: "clk".into(), gclk: "n19".into(), qn: "n3".into(), d: "n3".into() }
    }

    #[test]
    fn windows_of_both_edges() {
        let windows = windows(&timing(), &sta().1, &path_nodes());
        let names: Vec<&str> = windows.iter().map(|window| window.name.as_str()).collect();
        assert_eq!(
            names,
            [
                "arrival, QN rise",
                "icg0 CLK to GCLK, QN rise",
                "ff15 CLK to QN, QN rise",
                "arrival, QN fall",
                "icg0 CLK to GCLK, QN fall",
                "ff15 CLK to QN, QN fall"
            ]
        );
        let after: Vec<f64> = windows.iter().map(|window| window.after_ps).collect();
        assert_eq!(after, [1620.0, 1620.0, 1620.0, 900.0, 900.0, 900.0]);
        let edges: Vec<(Edge, Edge)> = windows.iter().map(|window| (window.trig_edge, window.targ_edge)).collect();
        assert_eq!(edges[3..], [(Edge::Rise, Edge::Fall), (Edge::Rise, Edge::Rise), (Edge::Rise, Edge::Fall)]);
        assert_eq!((windows[5].trig.as_str(), windows[5].targ.as_str()), ("n19", "n3"));
    }

    /// ngspice -b's lines for the six windows, in ps.
    fn measured(values: &[(usize, f64)]) -> String {
        values.iter().map(|(number, ps)| format!("w{number}                  =  {:e} targ=  1e-09 trig=  9e-10\n", ps * 1e-12)).collect()
    }

    const MEASURED: [(usize, f64); 6] = [(0, 68.3115), (1, 18.9), (2, 49.4115), (3, 67.5), (4, 18.9), (5, 48.6)];

    fn prepared() -> Prepared {
        let (sta, sta_stages) = sta();
        let timing = timing();
        Prepared {
            corner: Corner { name: "tt".into(), process: "tt".into(), vdd: 0.7, temp: 25.0, unlike_kit: None },
            cells: cells(),
            boundary: read_boundary(SDC).unwrap(),
            windows: windows(&timing, &sta_stages, &path_nodes()),
            sta,
            sta_stages,
            deck: PathBuf::from("path.sp"),
            half_period_ps: timing.half_period_ps,
            max_step_ps: 1.2,
        }
    }

    #[test]
    fn both_edges_measured_and_compared() {
        let result = finish(&prepared(), Ok(measured(&MEASURED))).unwrap();
        let edges: Vec<Edge> = result.arrivals.iter().map(|arrival| arrival.qn_edge).collect();
        assert_eq!(edges, EDGES);
        let [rise, fall] = &result.arrivals[..] else { panic!("{:?}", result.arrivals) };
        assert!((rise.ngspice_arrival_ps - 68.3115).abs() < 1e-9 && (fall.ngspice_arrival_ps - 67.5).abs() < 1e-9);
        assert!((fall.error - (70.8576 - 67.5) / 67.5).abs() < 1e-12);
        assert_eq!((fall.stages[1].sta_ps, fall.stages[1].output_edge), (fall.sta_arrival_ps - 20.6548, Edge::Fall));
        assert!((fall.stages[1].ngspice_ps - 48.6).abs() < 1e-9);
        assert!(result.passes && rise.passes && fall.passes);
        assert_eq!((result.worst_edge, result.worst_error), (Edge::Fall, fall.error));
    }

    #[test]
    fn either_edge_past_the_bound_fails_the_corner() {
        // QN fall 70.8576 ps in STA against 63.9 ps
        let mut values = MEASURED;
        values[3].1 = 63.9;
        values[5].1 = 45.0;
        let result = finish(&prepared(), Ok(measured(&values))).unwrap();
        assert!(result.arrivals[0].passes && !result.arrivals[1].passes && !result.passes);
        assert_eq!(result.worst_edge, Edge::Fall);

        // QN rise 71.5664 ps against 80 ps
        let mut values = MEASURED;
        values[0].1 = 80.0;
        values[2].1 = 61.1;
        let result = finish(&prepared(), Ok(measured(&values))).unwrap();
        assert!(!result.arrivals[0].passes && result.arrivals[1].passes && !result.passes);
        assert_eq!(result.worst_edge, Edge::Rise);
    }

    #[test]
    fn measurement_of_one_edge_missing_fails() {
        let message = error(finish(&prepared(), Ok(measured(&MEASURED[..3]))));
        assert!(message.contains("w3 is missing") && message.contains("w3 arrival, QN fall"), "{message}");
        let without_stage = [MEASURED[0], MEASURED[1], MEASURED[2], MEASURED[3], MEASURED[5]];
        let message = error(finish(&prepared(), Ok(measured(&without_stage))));
        assert!(message.contains("w4 is missing") && message.contains("w4 icg0 CLK to GCLK, QN fall"), "{message}");
        let message = error(finish(&prepared(), Ok(measured(&MEASURED[3..]))));
        assert!(message.contains("w0 is missing"), "{message}");

        // the fall stages that do not add up to the fall arrival
        let mut values = MEASURED;
        values[5].1 = 47.0;
        let message = error(finish(&prepared(), Ok(measured(&values))));
        assert!(message.contains("QN fall") && message.contains("sum to"), "{message}");
    }

    fn arrival(qn_edge: Edge, error: f64) -> Arrival {
        Arrival { qn_edge, sta_arrival_ps: 70.0, ngspice_arrival_ps: 70.0 / (1.0 + error), error, passes: error.abs() <= BOUND, stages: Vec::new() }
    }

    #[test]
    fn worst_edge_in_either_order() {
        let (small, large) = (arrival(Edge::Rise, 0.03), arrival(Edge::Fall, -0.05));
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(worst(&[large.clone(), small.clone()]).unwrap(), &large);
        let (small, large) = (arrival(Edge::Fall, -0.02), arrival(Edge::Rise, 0.12));
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap(), &large);
        assert_eq!(worst(&[large.clone(), small]).unwrap(), &large);
        let equal = [arrival(Edge::Rise, 0.04), arrival(Edge::Fall, -0.04)];
        assert_eq!(worst(&equal).unwrap().qn_edge, Edge::Rise);
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn ramp_and_half_period() {
        let thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        assert_eq!(ramp_ps(20.0, &thresholds, Edge::Rise).unwrap(), 25.0);
        let thresholds = Thresholds::both_edges(50.0, 20.0, 80.0);
        assert!((ramp_ps(20.0, &thresholds, Edge::Fall).unwrap() - 33.333333).abs() < 1e-5);
        assert_eq!(half_period_ps(71.5664), 360.0);
        assert_eq!(half_period_ps(10.0), 150.0);
    }

    #[test]
    fn stage_sum_just_inside_and_just_past() {
        check_stage_sum(68.311, &[18.9, 49.4209]).unwrap();
        check_stage_sum(68.311, &[18.9, 49.4011]).unwrap();
        assert!(check_stage_sum(68.311, &[18.9, 49.4211]).is_err());
        assert!(check_stage_sum(68.311, &[18.9, 49.3989]).is_err());
    }
}
