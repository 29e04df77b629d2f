// Setup and hold of DFFHQNx1 at tt, bisected over batch ngspice decks and held against the Liberty.

mod common;

use aleff::deck;
use aleff::edge::Edge;
use aleff::kit::header::{self, Item};
use aleff::kit::Kit;
use aleff::mismatch::batch;
use aleff::params::ParamFile;
use anyhow::{anyhow, bail, Context, Result};
use minijinja::context;
use std::path::{Path, PathBuf};

const CELL: &str = "DFFHQNx1_ASAP7_75t_R";
const CORNER: &str = "tt";
const VDD: f64 = 0.7;
const TEMP: f64 = 25.0;
const LOAD_FF: f64 = 0.72;

/// Data and clock slew of the compared point, in ps.
const SLEW_PS: f64 = 20.0;

// pass rule, against the swing and the reference delay
const RAIL_BAND: f64 = 0.01;
const GLITCH_BAND: f64 = 0.10;
const DELAY_LIMIT: f64 = 1.10;

// bisection
const RESOLUTION_PS: f64 = 0.1;
const RUN_LIMIT: usize = 40;

// Liberty
const TEMPLATE: &str = "constraint_template_7x7";
const TOLERANCE_PS: f64 = 0.2;

const DECK: &str = r#"* {{ cell }} {{ kind }} run at {{ corner }}, data slew {{ data_slew }} ps, clock slew {{ clock_slew }} ps
.include "{{ model_card }}"
.include "{{ netlist }}"
.option klu
.temp {{ temp }}

* supplies, ramped from zero because the flip-flop has no DC operating point
Vdd vdd 0 pwl(0 0 20p {{ vdd }})
Vss vss 0 0

* four rising clock edges and the data around them
Vclk clk 0 pulse(0 {{ vdd }} 60p {{ clock_ramp }}p {{ clock_ramp }}p {{ clock_high }}p {{ period }}p)
Vd d 0 pwl({{ data }})

* cell and load
X1 {{ nodes }} {{ cell }}
Cload qn 0 {{ load }}f

* analysis
.tran 1p {{ stop }}p 0 {{ max_step }}p uic

* clock edge {{ edge }}, measured in the control block so the glitch search can start where QN reached its rail
.control
{{ model }}run
meas tran delay trig v(clk) val={{ half }} rise=1 td={{ start }}p targ v(qn) val={{ half }} {{ toward }}=1 td={{ clock_edge }}p
meas tran level find v(qn) at={{ end }}p
{%- if hold %}
meas tran reached when v(qn)={{ near }} {{ toward }}=1 td={{ start }}p
meas tran excursion {{ extreme }} v(qn) from=$&reached to={{ end }}p
{%- endif %}
quit
.endc
.end
"#;

#[derive(Clone, Copy, Debug, PartialEq)]
enum Kind {
    Setup,
    Hold,
}

impl Kind {
    fn name(self) -> &'static str {
        match self {
            Kind::Setup => "setup",
            Kind::Hold => "hold",
        }
    }

    /// The clock edge that is bisected. The data rises around edge 1 and falls around edge 3.
    fn edge(self) -> usize {
        match self {
            Kind::Setup => 1,
            Kind::Hold => 3,
        }
    }

    /// Setup captures the new data and hold keeps the old, and QN is inverted.
    fn rail(self, edge: usize) -> f64 {
        let data_rises = edge == 1;
        let captured = match self {
            Kind::Setup => data_rises,
            Kind::Hold => !data_rises,
        };
        if captured {
            0.0
        } else {
            VDD
        }
    }

    fn search(self, settle: f64) -> Search {
        let (fail, pass, lowest, highest) = match self {
            Kind::Setup => (-0.5 * settle, settle, -settle, 1.5 * settle),
            Kind::Hold => (-settle, 0.5 * settle, -settle, settle),
        };
        Search { fail, pass, lowest, highest, resolution: RESOLUTION_PS, run_limit: RUN_LIMIT }
    }
}

// stimulus timing in ps
#[derive(Clone, Copy, Debug)]
struct Timing {
    data_slew: f64,
    clock_slew: f64,
    data_ramp: f64,
    clock_ramp: f64,
    settle: f64,
}

impl Timing {
    fn new(data_slew: f64, clock_slew: f64) -> Timing {
        let data_ramp = data_slew / 0.8;
        let clock_ramp = clock_slew / 0.8;

        // the sweep's settle estimate, with the settle factor of tt
        let settle = (data_ramp.max(clock_ramp) + 80.0 + 30.0 * LOAD_FF).max(150.0).ceil();
        Timing { data_slew, clock_slew, data_ramp, clock_ramp, settle }
    }

    fn max_step(&self) -> f64 {
        (self.settle / 300.0).clamp(2.5, 5.0)
    }

    fn clock_edge(&self, edge: usize) -> f64 {
        60.0 + 0.5 * self.clock_ramp + 3.0 * self.settle * edge as f64
    }

    fn window(&self, edge: usize) -> (f64, f64) {
        let clock = self.clock_edge(edge);
        (clock - 0.5 * self.clock_ramp, clock + 2.5 * self.settle)
    }

    fn stop(&self) -> f64 {
        self.clock_edge(3) + 2.5 * self.settle + 2.0
    }

    /// Data level at the start and the 50 % times of its edges, each edge the opposite of the last.
    fn data_edges(&self, kind: Kind, rise: f64, fall: f64) -> (f64, Vec<f64>) {
        let settle = self.settle;
        let clock = |edge| self.clock_edge(edge);
        match kind {
            Kind::Setup => (0.0, vec![clock(1) - rise, clock(3) - fall]),
            Kind::Hold => (
                VDD,
                vec![clock(0) + settle, clock(1) + rise, clock(1) + 2.0 * settle, clock(2) + settle, clock(3) + fall],
            ),
        }
    }

    fn data_pwl(&self, kind: Kind, rise: f64, fall: f64) -> Result<String> {
        let (mut level, middles) = self.data_edges(kind, rise, fall);
        let mut text = format!("0 {level}");
        let mut points = Vec::new();
        for middle in middles {
            let next = VDD - level;
            points.push((middle - 0.5 * self.data_ramp, level));
            points.push((middle + 0.5 * self.data_ramp, next));
            level = next;
        }
        let mut last = 0.0;
        for (time, level) in points {
            if time <= last {
                bail!("data edges overlap at {last} ps and {time} ps (rise {rise} ps, fall {fall} ps)");
            }
            text.push_str(&format!(" {time}p {level}"));
            last = time;
        }
        Ok(text)
    }
}

// measurements of one run at its clock edge, in ps and V
#[derive(Clone, Debug, Default, PartialEq)]
struct Measured {
    delay: Option<f64>,
    arrival: Option<f64>,
    level: f64,
    reached: Option<f64>,
    excursion: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
enum Reading {
    Value { value: f64, target: Option<f64> },
    Failed,
}

/// Each named result of a control block `meas`, from the standard output of `ngspice -b`.
fn readings(stdout: &str, names: &[&str]) -> Result<Vec<Reading>> {
    let mut found: Vec<Option<Reading>> = vec![None; names.len()];
    for line in stdout.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();

        // a failed measurement names itself in the echo of its command
        let (name, reading) = if line.trim_end().ends_with("failed!") {
            match fields.as_slice() {
                [command, "tran", name, ..] if command.trim_start_matches('.') == "meas" => (*name, Reading::Failed),
                _ => bail!("ngspice printed '{}', which names no measurement", line.trim()),
            }
        } else {
            let Some((name, rest)) = line.split_once('=') else { continue };
            let name = name.trim();
            if !names.contains(&name) {
                continue;
            }
            let values: Vec<&str> = rest.split_whitespace().collect();
            let number = |text: Option<&&str>| -> Result<f64> {
                let text = text.copied().unwrap_or("");
                match text.parse::<f64>() {
                    Ok(value) if value.is_finite() => Ok(value),
                    _ => bail!("{name} reads '{text}' where a number was expected, in '{}'", line.trim()),
                }
            };
            let value = number(values.first())?;
            let target = match values.iter().position(|&field| field == "targ=") {
                Some(index) => Some(number(values.get(index + 1))?),
                None => None,
            };
            (name, Reading::Value { value, target })
        };

        let Some(index) = names.iter().position(|&known| known == name) else { continue };
        if found[index].replace(reading).is_some() {
            bail!("{name} is printed twice");
        }
    }
    names
        .iter()
        .zip(found)
        .map(|(name, reading)| reading.ok_or_else(|| anyhow!("{name} is neither printed nor reported as failed")))
        .collect()
}

fn measured(stdout: &str, hold: bool) -> Result<Measured> {
    let names: &[&str] = if hold { &["delay", "level", "reached", "excursion"] } else { &["delay", "level"] };
    let readings = readings(stdout, names)?;
    let mut measured = Measured::default();
    match &readings[0] {
        Reading::Value { value, target: Some(target) } => {
            measured.delay = Some(value * 1e12);
            measured.arrival = Some(target * 1e12);
        }
        Reading::Value { target: None, .. } => bail!("delay is printed without its targ time"),
        Reading::Failed => {}
    }
    match &readings[1] {
        Reading::Value { value, .. } => measured.level = *value,
        Reading::Failed => bail!("QN at the window end could not be found"),
    }
    if hold {
        match (&readings[2], &readings[3]) {
            (Reading::Value { value: reached, .. }, Reading::Value { value: excursion, .. }) => {
                measured.reached = Some(reached * 1e12);
                measured.excursion = Some(*excursion);
            }
            (Reading::Value { .. }, Reading::Failed) => bail!("QN reached its rail but its excursion was not measured"),
            (Reading::Failed, _) => {}
        }
    }
    Ok(measured)
}

/// Why a run fails at its clock edge, or None when it passes. The reference run has no reference
/// delay to meet.
fn failure(kind: Kind, timing: &Timing, measured: &Measured, reference: Option<f64>) -> Option<String> {
    let edge = kind.edge();
    let rail = kind.rail(edge);
    let (_, end) = timing.window(edge);
    let (Some(delay), Some(arrival)) = (measured.delay, measured.arrival) else {
        return Some(format!("QN never crosses 50 % towards {rail} V"));
    };
    if arrival > end {
        return Some(format!("QN crosses 50 % at {arrival:.3} ps, after the window ends at {end} ps"));
    }
    if (measured.level - rail).abs() > RAIL_BAND * VDD {
        return Some(format!("QN ends at {:.4} V, away from {rail} V", measured.level));
    }
    if kind == Kind::Hold {
        let Some(excursion) = measured.excursion else {
            return Some(format!("QN never comes within {} % of {rail} V", 100.0 * RAIL_BAND));
        };
        if (excursion - rail).abs() > GLITCH_BAND * VDD {
            return Some(format!("QN goes back to {excursion:.4} V after reaching {rail} V"));
        }
    }
    match reference {
        Some(reference) if delay > DELAY_LIMIT * reference => {
            Some(format!("delay {delay:.3} ps is above {DELAY_LIMIT} times the reference {reference:.3} ps"))
        }
        _ => None,
    }
}

// bisection over the separation, in ps
#[derive(Clone, Copy, Debug)]
struct Search {
    fail: f64,
    pass: f64,
    lowest: f64,
    highest: f64,
    resolution: f64,
    run_limit: usize,
}

#[derive(Clone, Copy, Debug, PartialEq)]
struct Found {
    value: f64,
    runs: usize,
}

/// The passing end of a bracket narrowed below the resolution. A larger separation passes. An end
/// that judges the wrong way moves outward with the bracket doubled, and the old end, now known,
/// becomes the other end so it is not run again.
fn bisect(search: &Search, mut passes: impl FnMut(f64) -> Result<bool>) -> Result<Found> {
    let (mut fail, mut pass) = (search.fail, search.pass);
    let mut runs = 0;
    let mut judge = |separation: f64| -> Result<bool> {
        runs += 1;
        if runs > search.run_limit {
            bail!("bisection needs more than {} runs", search.run_limit);
        }
        passes(separation)
    };

    // pass end
    let mut fail_known = false;
    while !judge(pass)? {
        if pass >= search.highest {
            bail!("cannot bracket: {pass} ps fails and is the largest separation allowed");
        }
        let width = pass - fail;
        fail = pass;
        pass = (pass + 2.0 * width).min(search.highest);
        fail_known = true;
    }

    // fail end
    if !fail_known {
        while judge(fail)? {
            if fail <= search.lowest {
                bail!("cannot bracket: {fail} ps passes and is the smallest separation allowed");
            }
            let width = pass - fail;
            pass = fail;
            fail = (fail - 2.0 * width).max(search.lowest);
        }
    }

    while pass - fail >= search.resolution {
        let middle = 0.5 * (fail + pass);
        if judge(middle)? {
            pass = middle;
        } else {
            fail = middle;
        }
    }
    Ok(Found { value: pass, runs })
}

// one flop, its decks and their runs
struct Bench {
    dir: PathBuf,
    card: PathBuf,
    netlist: PathBuf,
    nodes: String,
    model: String,
    timing: Timing,
    runs: usize,
    log: Vec<String>,
}

impl Bench {
    fn new(kit_dir: &Path, timing: Timing) -> Result<Bench> {
        let card = kit_dir.join(format!("models_{CORNER}.pm"));
        let netlist = kit_dir.join(format!("{CELL}.sp"));
        if !card.is_file() {
            bail!("model card {} is missing; aleff characterise prepares it", card.display());
        }
        let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read the cell netlist {}", netlist.display()))?;
        let ports: Vec<String> = deck::subckt_ports(&text, CELL)?.iter().map(|port| port.to_lowercase()).collect();
        let mut sorted = ports.clone();
        sorted.sort();
        if sorted != ["clk", "d", "qn", "vdd", "vss"] {
            bail!("{CELL} has the ports {ports:?}, not the flop's VSS, VDD, CLK, D and QN");
        }

        // the OSDI loading lines of the mismatch batch decks, without their .control and .endc
        let osdi = Kit::from_env()?.osdi();
        let control = batch::control_block(&osdi)?;
        let model = control
            .strip_prefix(".control\n")
            .and_then(|rest| rest.strip_suffix(".endc\n"))
            .ok_or_else(|| anyhow!("the batch control block reads '{control}', not .control to .endc"))?
            .to_string();

        Ok(Bench {
            dir: common::scratch("constraint_batch", CORNER),
            card,
            netlist,
            nodes: ports.join(" "),
            model,
            timing,
            runs: 0,
            log: Vec::new(),
        })
    }

    fn deck(&self, kind: Kind, rise: f64, fall: f64) -> Result<String> {
        let timing = &self.timing;
        let edge = kind.edge();
        let rail = kind.rail(edge);
        let (start, end) = timing.window(edge);
        let hold = kind == Kind::Hold;
        let number = |value: f64| value.to_string();
        let volts = |value: f64| number((value * 1e6).round() / 1e6);
        deck::render_text(
            DECK,
            context! {
                cell => CELL, kind => kind.name(), corner => CORNER, temp => number(TEMP), vdd => number(VDD),
                load => number(LOAD_FF), data_slew => number(timing.data_slew), clock_slew => number(timing.clock_slew),
                model_card => self.card, netlist => self.netlist, nodes => self.nodes, model => self.model,
                clock_ramp => number(timing.clock_ramp), clock_high => number(1.5 * timing.settle - timing.clock_ramp),
                period => number(3.0 * timing.settle), data => timing.data_pwl(kind, rise, fall)?,
                stop => number(timing.stop()), max_step => number(timing.max_step()),
                edge => edge, start => number(start), end => number(end), clock_edge => number(timing.clock_edge(edge)),
                half => volts(0.5 * VDD), toward => if rail > 0.0 { "rise" } else { "fall" },
                hold => hold, near => volts((rail - RAIL_BAND * VDD).abs()),
                extreme => if rail > 0.0 { "min" } else { "max" },
            },
        )
    }

    fn run(&mut self, kind: Kind, rise: f64, fall: f64) -> Result<Measured> {
        let deck = self.dir.join(format!("{}_{:02}.sp", kind.name(), self.runs));
        self.runs += 1;
        std::fs::write(&deck, self.deck(kind, rise, fall)?).with_context(|| format!("cannot write {}", deck.display()))?;
        let stdout = batch::run_decks(std::slice::from_ref(&deck), 1).remove(0)?;
        measured(&stdout, kind == Kind::Hold).with_context(|| format!("{}", deck.display()))
    }

    /// The reference delay and the bisected separation of one kind at its clock edge.
    fn constraint(&mut self, kind: Kind) -> Result<(f64, Found)> {
        let settle = self.timing.settle;
        self.runs = 0;
        let reference_run = self.run(kind, settle, settle)?;
        if let Some(reason) = failure(kind, &self.timing, &reference_run, None) {
            bail!("the {} reference run fails: {reason}", kind.name());
        }
        let reference = reference_run.delay.unwrap_or_default();
        self.log.push(format!("{} reference at {settle} ps: delay {reference:.3} ps", kind.name()));

        let found = bisect(&kind.search(settle), |separation| {
            let (rise, fall) = match kind {
                Kind::Setup => (separation, settle),
                Kind::Hold => (settle, separation),
            };
            let measured = self.run(kind, rise, fall)?;
            let verdict = failure(kind, &self.timing, &measured, Some(reference));
            let delay = measured.delay.map_or("none".to_string(), |delay| format!("{delay:.3} ps"));
            self.log.push(format!(
                "{} at {separation} ps: delay {delay}, {}",
                kind.name(),
                verdict.as_deref().unwrap_or("passes")
            ));
            Ok(verdict.is_none())
        })
        .with_context(|| format!("{} at {SLEW_PS} by {SLEW_PS} ps", kind.name()))?;
        Ok((reference, found))
    }
}

// Liberty lookup
fn groups<'a>(items: &'a [Item], name: &'a str) -> impl Iterator<Item = (&'a [String], &'a [Item])> + 'a {
    items.iter().filter_map(move |item| match item {
        Item::Group { name: group, args, items, .. } if group == name => Some((args.as_slice(), items.as_slice())),
        _ => None,
    })
}

fn only_group<'a>(items: &'a [Item], name: &'a str, args: &[&str], holder: &str) -> Result<&'a [Item]> {
    let found: Vec<&[Item]> = groups(items, name)
        .filter(|(found, _)| found.iter().map(String::as_str).eq(args.iter().copied()))
        .map(|(_, items)| items)
        .collect();
    match found.as_slice() {
        [items] => Ok(items),
        _ => bail!("{holder} holds {} groups {name} ({}), not one", found.len(), args.join(", ")),
    }
}

fn simple_value<'a>(items: &'a [Item], name: &str) -> Option<&'a str> {
    items.iter().find_map(|item| match item {
        Item::Simple { name: found, value, .. } if found == name => Some(value.as_str()),
        _ => None,
    })
}

fn numbers(text: &str, what: &str) -> Result<Vec<f64>> {
    text.split(',').map(|number| number.trim().parse::<f64>().map_err(|_| anyhow!("{what} holds '{number}', not a number"))).collect()
}

fn complex_lists(items: &[Item], name: &str) -> Option<Vec<String>> {
    items.iter().find_map(|item| match item {
        Item::Complex { name: found, args, .. } if found == name => Some(args.clone()),
        _ => None,
    })
}

/// The table value at a data and a clock slew, in ps.
fn liberty_constraint(text: &str, timing_type: &str, table: &str, data_slew: f64, clock_slew: f64) -> Result<f64> {
    let library = header::parse(text)?;
    let Item::Group { items: top, .. } = &library else { bail!("the text holds no library group") };
    let cell = only_group(top, "cell", &[CELL], "the library")?;
    let pin = only_group(cell, "pin", &["D"], &format!("cell {CELL}"))?;
    let timings: Vec<&[Item]> = groups(pin, "timing")
        .map(|(_, items)| items)
        .filter(|items| simple_value(items, "related_pin") == Some("CLK") && simple_value(items, "timing_type") == Some(timing_type))
        .collect();
    let timing = match timings.as_slice() {
        [timing] => timing,
        _ => bail!("pin D holds {} timing groups of related_pin CLK and timing_type {timing_type}, not one", timings.len()),
    };
    let values = only_group(timing, table, &[TEMPLATE], &format!("the {timing_type} timing of pin D"))?;

    // a table's own index takes the place of its template's
    let template = only_group(top, "lu_table_template", &[TEMPLATE], "the library")?;
    let index = |name: &str| -> Result<Vec<f64>> {
        let lists = complex_lists(values, name)
            .or_else(|| complex_lists(template, name))
            .ok_or_else(|| anyhow!("neither {table} nor {TEMPLATE} gives {name}"))?;
        match lists.as_slice() {
            [list] => numbers(list, name),
            _ => bail!("{name} of {table} holds {} lists, not one", lists.len()),
        }
    };
    let position = |index: &[f64], slew: f64, name: &str| {
        index.iter().position(|&value| value == slew).ok_or_else(|| anyhow!("{name} {index:?} has no {slew} ps"))
    };
    let row = position(&index("index_1")?, data_slew, "index_1")?;
    let column = position(&index("index_2")?, clock_slew, "index_2")?;
    let rows = complex_lists(values, "values").ok_or_else(|| anyhow!("{table} of {timing_type} has no values"))?;
    let line = rows.get(row).ok_or_else(|| anyhow!("{table} of {timing_type} has {} rows", rows.len()))?;
    let line = numbers(line, "values")?;
    line.get(column).copied().ok_or_else(|| anyhow!("row {row} of {table} of {timing_type} has {} values", line.len()))
}

/// Reference delays and bisected constraints of both kinds at the compared point.
struct Bisected {
    setup: (f64, Found),
    hold: (f64, Found),
    log: Vec<String>,
}

fn batch_constraints(kit_dir: &Path) -> Result<Bisected> {
    let mut bench = Bench::new(kit_dir, Timing::new(SLEW_PS, SLEW_PS))?;
    let setup = bench.constraint(Kind::Setup)?;
    let hold = bench.constraint(Kind::Hold)?;
    Ok(Bisected { setup, hold, log: bench.log })
}

/// The bisected value of one table at the compared point, from the tt parameter file.
fn bisected_in_params(root: &Path, timing_type: &str, edge: Edge) -> Result<f64> {
    let path = root.join(format!("build/params/{CORNER}.toml"));
    let params = ParamFile::read(&path)?;
    let entry = params
        .constraints
        .iter()
        .find(|entry| entry.cell == CELL && entry.pin == "D" && entry.timing_type == timing_type && entry.constrained_edge == edge)
        .ok_or_else(|| anyhow!("{} has no {timing_type} {edge} entry of {CELL} D", path.display()))?;
    entry
        .fit_points
        .iter()
        .find(|point| point[0] == SLEW_PS && point[1] == SLEW_PS)
        .map(|point| point[2])
        .ok_or_else(|| anyhow!("{} {timing_type} {edge} has no fit point at {SLEW_PS} by {SLEW_PS} ps", path.display()))
}

// The in-session bisection and this one share the pass rule but not the code, so they must agree
// to the bisection's resolution and a little more. The written table comes from the fitted
// surface, which may sit anywhere within the accuracy bound of its bisected points.
#[test]
#[ignore = "needs the tt build of aleff constraints; run by make check"]
fn bisections_match_the_parameter_file() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let path = root.join(format!("build/lib/{CORNER}/aleff_{CORNER}.lib"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let lookup = |timing_type: &str, table: &str| {
        liberty_constraint(&text, timing_type, table, SLEW_PS, SLEW_PS).with_context(|| format!("{}", path.display()))
    };
    let cases = [
        ("setup rise_constraint", "setup_rising", Edge::Rise, lookup("setup_rising", "rise_constraint")?),
        ("hold fall_constraint", "hold_rising", Edge::Fall, lookup("hold_rising", "fall_constraint")?),
    ];
    let in_params: Vec<f64> =
        cases.iter().map(|(_, timing_type, edge, _)| bisected_in_params(root, timing_type, *edge)).collect::<Result<_>>()?;

    let bisected = batch_constraints(&root.join(format!("build/kit/{CORNER}")))?;
    for line in &bisected.log {
        println!("{line}");
    }
    let mut missed = Vec::new();
    for (((name, _, _, liberty), session), (reference, found)) in cases.iter().zip(&in_params).zip([bisected.setup, bisected.hold]) {
        println!(
            "{name} at {SLEW_PS} by {SLEW_PS} ps: batch {} ps ({} runs after the reference run, reference delay \
             {reference:.3} ps), in session {session} ps, Liberty {liberty} ps",
            found.value, found.runs
        );
        if (session - found.value).abs() > TOLERANCE_PS {
            missed.push(format!("{name}: in session {session} ps, batch {} ps, more than {TOLERANCE_PS} ps apart", found.value));
        }
        let bound = (0.05 * found.value.abs()).max(2.0);
        if (liberty - found.value).abs() > bound {
            missed.push(format!("{name}: Liberty {liberty} ps, batch {} ps, more than the bound of {bound} ps apart", found.value));
        }
    }
    if !missed.is_empty() {
        bail!("{}", missed.join("; "));
    }
    Ok(())
}

// Listed miss: the written value is the surface's, not the bisection's, so it can stand up to the
// fit's error away from the batch figure. At tt, 20 by 20 ps, aleff constraints at commit f0fee40
// wrote 10.190 (setup rise) and 12.585 ps (hold fall) where the batch bisection found 9.595 and
// 12.268 ps.
#[test]
#[ignore = "known miss: a fitted table is not within 0.2 ps of a bisection (signoff/pending test:constraint_table_within_0p2_ps)"]
fn setup_and_hold_match_the_liberty() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let path = root.join(format!("build/lib/{CORNER}/aleff_{CORNER}.lib"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let lookup = |timing_type: &str, table: &str| {
        liberty_constraint(&text, timing_type, table, SLEW_PS, SLEW_PS).with_context(|| format!("{}", path.display()))
    };
    let liberty_setup = lookup("setup_rising", "rise_constraint")?;
    let liberty_hold = lookup("hold_rising", "fall_constraint")?;

    let bisected = batch_constraints(&root.join(format!("build/kit/{CORNER}")))?;
    for line in &bisected.log {
        println!("{line}");
    }
    let mut differing = Vec::new();
    for (name, liberty, (reference, found)) in
        [("setup rise_constraint", liberty_setup, bisected.setup), ("hold fall_constraint", liberty_hold, bisected.hold)]
    {
        println!(
            "{name} at {SLEW_PS} by {SLEW_PS} ps: Liberty {liberty} ps, batch {} ps ({} runs after the reference run, \
             reference delay {reference:.3} ps)",
            found.value, found.runs
        );
        if (liberty - found.value).abs() > TOLERANCE_PS {
            differing.push(format!("{name}: Liberty {liberty} ps, batch {} ps", found.value));
        }
    }
    if !differing.is_empty() {
        bail!("more than {TOLERANCE_PS} ps apart: {}", differing.join("; "));
    }
    Ok(())
}

fn search(kind: Kind) -> Search {
    kind.search(Timing::new(SLEW_PS, SLEW_PS).settle)
}

fn threshold_found(kind: Kind, threshold: f64) -> Result<Found> {
    bisect(&search(kind), |separation| Ok(separation >= threshold))
}

#[test]
fn timing_at_twenty_by_twenty() {
    let timing = Timing::new(SLEW_PS, SLEW_PS);
    assert_eq!((timing.settle, timing.max_step(), timing.clock_ramp), (150.0, 2.5, 25.0));
    assert_eq!([0, 1, 2, 3].map(|edge| timing.clock_edge(edge)), [72.5, 522.5, 972.5, 1422.5]);
    assert_eq!(timing.window(3), (1410.0, 1797.5));
    assert_eq!(timing.stop(), 1799.5);
    assert_eq!(timing.data_pwl(Kind::Setup, 10.0, 150.0).unwrap(), "0 0 500p 0 525p 0.7 1260p 0.7 1285p 0");
    assert!(timing.data_pwl(Kind::Hold, -300.0, 150.0).unwrap_err().to_string().contains("overlap"));
}

#[test]
fn rails_of_the_clock_edges() {
    assert_eq!((Kind::Setup.rail(1), Kind::Setup.rail(3)), (0.0, VDD));
    assert_eq!((Kind::Hold.rail(1), Kind::Hold.rail(3)), (VDD, 0.0));
}

#[test]
fn converges_inside_the_bracket() {
    for (kind, threshold) in [(Kind::Setup, 12.345), (Kind::Setup, -74.99), (Kind::Hold, 9.876), (Kind::Hold, -149.0)] {
        let found = threshold_found(kind, threshold).unwrap();
        assert!(found.value >= threshold && found.value - threshold < RESOLUTION_PS, "{kind:?} {threshold}: {found:?}");
    }
}

#[test]
fn converges_from_above_and_below() {
    // above the first pass end and below the first fail end
    for (kind, threshold) in [(Kind::Setup, 201.3), (Kind::Setup, -131.7), (Kind::Hold, 120.4)] {
        let found = threshold_found(kind, threshold).unwrap();
        assert!(found.value >= threshold && found.value - threshold < RESOLUTION_PS, "{kind:?} {threshold}: {found:?}");
        assert!(found.runs <= RUN_LIMIT);
    }

    // a threshold just past an end still takes the bracket outward
    let found = threshold_found(Kind::Setup, 150.01).unwrap();
    assert!(found.value >= 150.01 && found.value < 150.11, "{found:?}");
}

#[test]
fn known_ends_are_not_run_twice() {
    let mut tried = Vec::new();
    let found = bisect(&search(Kind::Setup), |separation| {
        tried.push(separation);
        Ok(separation >= 170.0)
    })
    .unwrap();
    assert_eq!(&tried[..2], [150.0, 225.0]);
    assert_eq!(tried.iter().filter(|&&separation| separation == 150.0).count(), 1);
    assert_eq!(found.runs, tried.len());
}

#[test]
fn no_bracket_or_too_many_runs_fails() {
    for (kind, threshold) in [(Kind::Setup, 230.0), (Kind::Setup, -160.0), (Kind::Hold, 151.0), (Kind::Hold, -151.0)] {
        let error = threshold_found(kind, threshold).unwrap_err().to_string();
        assert!(error.contains("cannot bracket"), "{kind:?} {threshold}: {error}");
    }
    let short = Search { run_limit: 5, ..search(Kind::Setup) };
    let error = bisect(&short, |separation| Ok(separation >= 3.0)).unwrap_err().to_string();
    assert!(error.contains("more than 5 runs"), "{error}");
    let error = bisect(&search(Kind::Hold), |_| bail!("ngspice is gone")).unwrap_err().to_string();
    assert_eq!(error, "ngspice is gone");
}

// what ngspice-45 printed on its standard output for a passing and a failing hold run
const HOLD_PASSES: &str = "
No. of Data Rows : 1891
delay               =  5.786351e-11 targ=  1.480364e-09 trig=  1.422500e-09
level               =  3.131034e-06
reached             =  1.498815e-09
excursion           =  6.988755e-03 at=  1.498823e-09
ngspice-45 done
";

const HOLD_FAILS: &str = "
No. of Data Rows : 1890
 meas tran delay trig v(clk) val=0.35 rise=1 td=1410p targ v(qn) val=0.35 fall=1 td=1422.5p failed!

level               =  6.999999e-01
 meas tran reached when v(qn)=0.007 fall=1 td=1410p failed!

 meas tran excursion max v(qn) from=vexprint1 to=1797.5p failed!

ngspice-45 done
";

#[test]
fn hold_output_reads() {
    let measured = measured(HOLD_PASSES, true).unwrap();
    assert!((measured.delay.unwrap() - 57.86351).abs() < 1e-9);
    assert!((measured.arrival.unwrap() - 1480.364).abs() < 1e-9);
    assert_eq!((measured.level, measured.excursion), (3.131034e-6, Some(6.988755e-3)));
    let timing = Timing::new(SLEW_PS, SLEW_PS);
    assert_eq!(failure(Kind::Hold, &timing, &measured, Some(52.667)), None);
    assert!(failure(Kind::Hold, &timing, &measured, Some(52.0)).unwrap().contains("above 1.1 times"));
    let glitch = Measured { excursion: Some(0.0701), ..measured.clone() };
    assert!(failure(Kind::Hold, &timing, &glitch, None).unwrap().contains("goes back"));
    let late = Measured { arrival: Some(1797.6), ..measured.clone() };
    assert!(failure(Kind::Hold, &timing, &late, None).unwrap().contains("after the window"));
    let away = Measured { level: 0.0071, ..measured.clone() };
    assert!(failure(Kind::Hold, &timing, &away, None).unwrap().contains("ends at"));
}

#[test]
fn failed_measurements_fail_the_run() {
    let measured = measured(HOLD_FAILS, true).unwrap();
    assert_eq!((measured.delay, measured.reached, measured.level), (None, None, 0.6999999));
    let reason = failure(Kind::Hold, &Timing::new(SLEW_PS, SLEW_PS), &measured, Some(52.667)).unwrap();
    assert!(reason.contains("never crosses"), "{reason}");
}

#[test]
fn unreadable_output_fails() {
    let error = |text: &str, hold: bool| format!("{:#}", measured(text, hold).unwrap_err());
    assert!(error("level = 0.7\n", false).contains("delay is neither printed"));
    assert!(error("delay = 5.2x-11 targ= 5e-10\nlevel = 0.7\n", false).contains("'5.2x-11'"));
    assert!(error("delay = 5.2e-11 targ= nan\nlevel = 0.7\n", false).contains("'nan'"));
    assert!(error("delay = 5.2e-11\nlevel = 0.7\n", false).contains("without its targ"));
    assert!(error("delay = 5.2e-11 targ= 5e-10\nlevel = 0.7\nlevel = 0.7\n", false).contains("printed twice"));
    assert!(error("delay = 5.2e-11 targ= 5e-10\nlevel = 0.7\nreached = 1e-9\n", true).contains("excursion is neither"));
    assert!(error("delay = 5.2e-11 targ= 5e-10\nlevel = 0.7\nsomething failed!\n", false).contains("names no measurement"));
}

const LIBRARY: &str = r#"library (aleff_tt) {
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20");
    index_2 ("5, 10, 20");
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_7x7) {
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9.5");
        }
        fall_constraint (constraint_template_7x7) {
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (constraint_template_7x7) {
          index_1 ("5, 20, 40");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
      }
    }
  }
}
"#;

#[test]
fn liberty_value_at_the_point() {
    assert_eq!(liberty_constraint(LIBRARY, "setup_rising", "rise_constraint", 20.0, 20.0).unwrap(), 9.5);
    assert_eq!(liberty_constraint(LIBRARY, "hold_rising", "fall_constraint", 20.0, 20.0).unwrap(), 6.0);
    assert_eq!(liberty_constraint(LIBRARY, "setup_rising", "fall_constraint", 20.0, 10.0).unwrap(), 8.0);
}

#[test]
fn missing_liberty_groups_fail() {
    let error = |text: &str, timing_type: &str, table: &str| {
        format!("{:#}", liberty_constraint(text, timing_type, table, 20.0, 20.0).unwrap_err())
    };
    assert!(error(LIBRARY, "hold_rising", "rise_constraint").contains("0 groups rise_constraint"));
    assert!(error(LIBRARY, "removal_rising", "rise_constraint").contains("0 timing groups"));
    assert!(error(&LIBRARY.replace("pin (D)", "pin (SE)"), "setup_rising", "rise_constraint").contains("0 groups pin (D)"));
    assert!(error(&LIBRARY.replace("DFFHQNx1", "DFFHQNx2"), "setup_rising", "rise_constraint").contains("0 groups cell"));
    assert!(error(&LIBRARY.replace("\"7, 8, 9.5\"", "\"7, 8\""), "setup_rising", "rise_constraint").contains("has 2 values"));
    let short_index = LIBRARY.replace("index_2 (\"5, 10, 20\")", "index_2 (\"5, 10\")");
    assert!(error(&short_index, "setup_rising", "rise_constraint").contains("has no 20"));
    assert!(error("library (x) {\n", "setup_rising", "rise_constraint").contains("ends"));
}
