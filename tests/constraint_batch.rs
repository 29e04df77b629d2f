// Setup and hold at tt, bisected over batch ngspice decks and held against the parameter files
// and the Liberty that aleff wrote.

mod common;

use aleff::deck;
use aleff::edge::Edge;
use aleff::kit::header::{self, Item};
use aleff::kit::Kit;
use aleff::mismatch::batch;
use aleff::params::{ConstraintParams, ParamFile};
use anyhow::{anyhow, bail, ensure, Context, Result};
use minijinja::context;
use serde::Deserialize;
use std::path::{Path, PathBuf};

const CORNER: &str = "tt";
const VDD: f64 = 0.7;
const TEMP: f64 = 25.0;

/// Data and clock slew of the compared point, in ps.
const SLEW_PS: f64 = 20.0;

// pass rule, against the swing and the reference delay
const RAIL_BAND: f64 = 0.01;
const GLITCH_BAND: f64 = 0.10;
const DELAY_LIMIT: f64 = 1.10;

// bisection
const RESOLUTION_PS: f64 = 0.1;
const RUN_LIMIT: usize = 40;

// Liberty and parameter files
const TEMPLATE: &str = "constraint_template_7x7";
const TOLERANCE_PS: f64 = 0.2;
const LATCH_EXCERPT: &str = "tests/cases/constraint/params_tt_DHLx2.toml";

const DECK: &str = r#"* {{ cell }} {{ kind }} run at {{ corner }}, data slew {{ data_slew }} ps, clock slew {{ clock_slew }} ps
.include "{{ model_card }}"
.include "{{ netlist }}"
.option klu
.temp {{ temp }}

* supplies; the run starts from its operating point
Vdd vdd 0 {{ vdd }}
Vss vss 0 0

* clock and the constrained pin's data
Vclk clk 0 pulse({{ clock }})
V{{ pin }} {{ pin }} 0 pwl({{ data }})
{%- for name in held %}
V{{ name }} {{ name }} 0 0
{%- endfor %}

* cell and load
X1 {{ nodes }} {{ cell }}
Cload {{ output }} 0 {{ load }}f

* analysis
.tran 1p {{ stop }}p 0 {{ max_step }}p

* measured in the control block so that a glitch search can start where the output reached its rail
.control
{{ model }}run
{%- for line in measures %}
{{ line }}
{%- endfor %}
quit
.endc
.end
"#;

/// How the cell takes its data: on a rising clock edge, through a latch that closes at a falling
/// one, or as a clock gate whose latch is open while the clock is low.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Rule {
    Flop,
    Latch,
    ClockGate,
}

/// A cell on the bench, its pins named as in its cell file.
#[derive(Clone, Copy, Debug)]
struct Rig {
    cell: &'static str,
    ports: &'static [&'static str],
    pin: &'static str,
    output: &'static str,
    held_low: &'static [&'static str],
    load_ff: f64,
    rule: Rule,
}

const FLOP: Rig = Rig {
    cell: "DFFHQNx1_ASAP7_75t_R",
    ports: &["VSS", "VDD", "CLK", "D", "QN"],
    pin: "D",
    output: "QN",
    held_low: &[],
    load_ff: 0.72,
    rule: Rule::Flop,
};

const LATCH: Rig = Rig {
    cell: "DHLx2_ASAP7_75t_R",
    ports: &["VSS", "VDD", "CLK", "D", "Q"],
    pin: "D",
    output: "Q",
    held_low: &[],
    load_ff: 1.44,
    rule: Rule::Latch,
};

// SE low, so that ENA alone decides the latched enable
const GATE: Rig = Rig {
    cell: "ICGx2_ASAP7_75t_R",
    ports: &["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"],
    pin: "ENA",
    output: "GCLK",
    held_low: &["SE"],
    load_ff: 1.44,
    rule: Rule::ClockGate,
};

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

}

/// What the constrained pin did before its data edge: at its old level since the operating
/// point, or at its new level through the clock edge before the test and moved to its old one
/// after it, its 50 % point one settle time (Toggled) or 20 ps (Changed) past that edge.
#[derive(Clone, Copy, Debug, PartialEq)]
enum History {
    Held,
    Toggled,
    Changed,
}

/// 50 % point of a changed pin's move to its old level after the clock edge before the test, in ps.
const CHANGED_LAG_PS: f64 = 20.0;

/// One run's data edge: its kind, its direction and the pin's history.
#[derive(Clone, Copy, Debug, PartialEq)]
struct Case {
    kind: Kind,
    rises: bool,
    history: History,
}

impl Case {
    const fn new(kind: Kind, rises: bool, history: History) -> Case {
        Case { kind, rises, history }
    }

    fn name(self) -> String {
        let edge = if self.rises { "rise" } else { "fall" };
        let history = match self.history {
            History::Held => "held",
            History::Toggled => "toggled",
            History::Changed => "changed",
        };
        format!("{} {edge} {history}", self.kind.name())
    }

    /// Whether the flip-flop stores a one at the test edge: setup the new data, hold the old.
    fn stores_one(self) -> bool {
        match self.kind {
            Kind::Setup => self.rises,
            Kind::Hold => !self.rises,
        }
    }

    /// QN at the test edge, inverted from the stored value.
    fn rail(self) -> f64 {
        if self.stores_one() {
            0.0
        } else {
            VDD
        }
    }
}

/// The clock edge that tests the data edge; the one before it stores the opposite value.
const TEST_EDGE: usize = 1;

// stimulus timing in ps
#[derive(Clone, Copy, Debug)]
struct Timing {
    rule: Rule,
    data_slew: f64,
    clock_slew: f64,
    data_ramp: f64,
    clock_ramp: f64,
    settle: f64,
}

impl Timing {
    fn new(rig: &Rig, data_slew: f64, clock_slew: f64) -> Timing {
        let data_ramp = data_slew / 0.8;
        let clock_ramp = clock_slew / 0.8;

        // the sweep's settle estimate, with the settle factor of tt
        let settle = (data_ramp.max(clock_ramp) + 80.0 + 30.0 * rig.load_ff).max(150.0).ceil();
        Timing { rule: rig.rule, data_slew, clock_slew, data_ramp, clock_ramp, settle }
    }

    fn max_step(&self) -> f64 {
        (self.settle / 300.0).clamp(2.5, 5.0)
    }

    // A latch stays open and closed for 2.5 settle times each, so that Q settles after opening
    // before the earliest data edge, and after the latest one before it opens again.
    fn period(&self) -> f64 {
        match self.rule {
            Rule::Flop | Rule::ClockGate => 3.0 * self.settle,
            Rule::Latch => 5.0 * self.settle,
        }
    }

    /// The clock's 50 % time at a clock edge: rising for a flip-flop or a clock gate, falling
    /// (closing) for the latch.
    fn clock_edge(&self, edge: usize) -> f64 {
        60.0 + 0.5 * self.clock_ramp + self.period() * edge as f64
    }

    /// Pulse source arguments, each phase lasting half a period from the start of its ramp. The
    /// clock starts open.
    fn clock_pulse(&self) -> String {
        let (from, to) = match self.rule {
            Rule::Flop | Rule::ClockGate => (0.0, VDD),
            Rule::Latch => (VDD, 0.0),
        };
        let (ramp, period) = (self.clock_ramp, self.period());
        format!("{from} {to} 60p {ramp}p {ramp}p {}p {period}p", 0.5 * period - ramp)
    }

    // A latch's window opens before its earliest data edge and ends where the latch opens again.
    // A clock gate's enabled pulse is judged up to the clock's fall, a disabled cycle (`stays`) up
    // to the next rise.
    fn window(&self, edge: usize, stays: bool) -> (f64, f64) {
        let clock = self.clock_edge(edge);
        let next_phase = clock + 0.5 * self.period() - 0.5 * self.clock_ramp;
        match self.rule {
            Rule::Flop => (clock - 0.5 * self.clock_ramp, clock + 2.5 * self.settle),
            Rule::ClockGate if stays => (clock - 0.5 * self.clock_ramp, clock + self.period() - 0.5 * self.clock_ramp),
            Rule::ClockGate => (clock - 0.5 * self.clock_ramp, next_phase),
            Rule::Latch => (clock - 1.5 * self.settle, next_phase),
        }
    }

    fn stop(&self, stays: bool) -> f64 {
        self.window(TEST_EDGE, stays).1 + 2.0
    }

    /// The bracket and limits of one kind. The reference run is one of a point's runs.
    fn search(&self, kind: Kind) -> Search {
        let settle = self.settle;
        let highest_setup = match self.rule {
            Rule::Flop | Rule::ClockGate => 1.5 * settle,
            Rule::Latch => settle,
        };
        let (fail, pass, lowest, highest) = match kind {
            Kind::Setup => (-0.5 * settle, settle, -settle, highest_setup),
            Kind::Hold => (-settle, 0.5 * settle, -settle, settle),
        };
        Search { fail, pass, lowest, highest, resolution: RESOLUTION_PS, run_limit: RUN_LIMIT - 1 }
    }

    /// Data level at the operating point and the 50 % times of its edges, each edge the
    /// opposite of the last.
    fn data_edges(&self, case: Case, separation: f64) -> Result<(f64, Vec<f64>)> {
        let test = self.clock_edge(TEST_EDGE);
        let new = if case.rises { VDD } else { 0.0 };
        let old = VDD - new;
        Ok(match (case.kind, case.history) {
            (Kind::Setup, History::Held) => (old, vec![test - separation]),
            (Kind::Hold, History::Held) => bail!("hold is bisected with the pin changed in the cycle before, which stores the other value"),
            (Kind::Hold, History::Toggled) => (new, vec![self.clock_edge(TEST_EDGE - 1) + self.settle, test + separation]),
            (Kind::Hold, History::Changed) => (new, vec![self.clock_edge(TEST_EDGE - 1) + CHANGED_LAG_PS, test + separation]),
            (Kind::Setup, _) => bail!("setup is bisected with a held pin only"),
        })
    }

    fn data_pwl(&self, case: Case, separation: f64) -> Result<String> {
        let (mut level, middles) = self.data_edges(case, separation)?;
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
                bail!("data edges overlap at {last} ps and {time} ps ({} at {separation} ps)", case.name());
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
fn failure(case: Case, end: f64, measured: &Measured, reference: Option<f64>) -> Option<String> {
    let rail = case.rail();
    let (Some(delay), Some(arrival)) = (measured.delay, measured.arrival) else {
        return Some(format!("QN never crosses 50 % towards {rail} V"));
    };
    if arrival > end {
        return Some(format!("QN crosses 50 % at {arrival:.3} ps, after the window ends at {end} ps"));
    }
    if (measured.level - rail).abs() > RAIL_BAND * VDD {
        return Some(format!("QN ends at {:.4} V, away from {rail} V", measured.level));
    }
    if case.kind == Kind::Hold {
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

/// What a latch's or a clock gate's output must do in the window of a test edge.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Expect {
    /// Leave the other rail for `rail` after `trigger` crosses half way in its own direction
    Switch { trigger: &'static str, trigger_rises: bool, rail: f64 },
    /// Stay at `rail` all through
    Stay { rail: f64 },
}

/// Setup of a latch or a clock gate at its data edge. The latch's D-to-Q delay runs from the data
/// edge; an enable rising before the clock pulses GCLK, and one falling before it leaves GCLK low.
fn setup_expect(rig: &Rig, data_rises: bool) -> Result<Expect> {
    window_expect(rig, Case::new(Kind::Setup, data_rises, History::Held))
}

/// The window of a latch or a clock gate at one case. Hold keeps the old level: the latch's Q stays
/// at it, and a clock gate pulses GCLK for an old enable and leaves it low for an old disable.
fn window_expect(rig: &Rig, case: Case) -> Result<Expect> {
    let rail = if case.stores_one() { VDD } else { 0.0 };
    Ok(match (rig.rule, case.kind) {
        (Rule::Latch, Kind::Setup) => Expect::Switch { trigger: rig.pin, trigger_rises: case.rises, rail },
        (Rule::Latch, Kind::Hold) => Expect::Stay { rail },
        (Rule::ClockGate, _) if case.stores_one() => Expect::Switch { trigger: "CLK", trigger_rises: true, rail: VDD },
        (Rule::ClockGate, _) => Expect::Stay { rail: 0.0 },
        (Rule::Flop, _) => bail!("{} is a flip-flop, judged by its delay and level alone", rig.cell),
    })
}

/// The measurements of one window, named after its clock edge.
fn window_measures(timing: &Timing, output: &str, edge: usize, expect: Expect) -> Vec<String> {
    let (start, end) = timing.window(edge, matches!(expect, Expect::Stay { .. }));
    let output = output.to_lowercase();
    let volts = |value: f64| (value * 1e6).round() / 1e6;
    let half = volts(0.5 * VDD);
    let direction = |rises: bool| if rises { "rise" } else { "fall" };
    let extreme = |rail: f64| if rail > 0.0 { "min" } else { "max" };
    match expect {
        Expect::Switch { trigger, trigger_rises, rail } => {
            let toward = direction(rail > 0.0);
            let near = volts((rail - RAIL_BAND * VDD).abs());
            vec![
                format!("meas tran first{edge} find v({output}) at={start}p"),
                format!(
                    "meas tran trigger{edge} when v({})={half} {}=1 td={start}p",
                    trigger.to_lowercase(),
                    direction(trigger_rises)
                ),
                format!("meas tran arrival{edge} when v({output})={half} {toward}=1 td={start}p"),
                format!("meas tran last{edge} find v({output}) at={end}p"),
                format!("meas tran reached{edge} when v({output})={near} {toward}=1 td={start}p"),
                format!("meas tran excursion{edge} {} v({output}) from=$&reached{edge} to={end}p", extreme(rail)),
            ]
        }
        Expect::Stay { rail } => vec![
            format!("meas tran last{edge} find v({output}) at={end}p"),
            format!("meas tran peak{edge} {} v({output}) from={start}p to={end}p", extreme(rail)),
        ],
    }
}

// what one window showed, in ps and V
#[derive(Clone, Debug, PartialEq)]
struct Switched {
    first: f64,
    trigger: f64,
    arrival: Option<f64>,
    last: f64,
    excursion: Option<f64>,
}

#[derive(Clone, Debug, PartialEq)]
enum Seen {
    Switch(Switched),
    Stay { last: f64, peak: f64 },
}

fn seen(stdout: &str, edge: usize, expect: Expect) -> Result<Seen> {
    let named = |names: &[&str]| -> Result<Vec<Option<f64>>> {
        let names: Vec<String> = names.iter().map(|name| format!("{name}{edge}")).collect();
        let names: Vec<&str> = names.iter().map(String::as_str).collect();
        Ok(readings(stdout, &names)?
            .into_iter()
            .map(|reading| match reading {
                Reading::Value { value, .. } => Some(value),
                Reading::Failed => None,
            })
            .collect())
    };
    let found = |value: Option<f64>, name: &str| value.ok_or_else(|| anyhow!("{name}{edge} failed, and no rule expects it to"));
    match expect {
        Expect::Switch { .. } => {
            let values = named(&["first", "trigger", "arrival", "last", "reached", "excursion"])?;
            let excursion = match (values[4], values[5]) {
                (Some(_), Some(excursion)) => Some(excursion),
                (Some(_), None) => bail!("the output reached its rail at edge {edge} but its excursion was not measured"),
                (None, _) => None,
            };
            Ok(Seen::Switch(Switched {
                first: found(values[0], "first")?,
                trigger: found(values[1], "trigger")? * 1e12,
                arrival: values[2].map(|arrival| arrival * 1e12),
                last: found(values[3], "last")?,
                excursion,
            }))
        }
        Expect::Stay { .. } => {
            let values = named(&["last", "peak"])?;
            Ok(Seen::Stay { last: found(values[0], "last")?, peak: found(values[1], "peak")? })
        }
    }
}

/// Why a latch or clock gate window fails, or None when it passes. The reference run has no
/// reference delay to meet.
fn missed(expect: Expect, window: (f64, f64), seen: &Seen, reference: Option<f64>) -> Result<Option<String>> {
    match (expect, seen) {
        (Expect::Switch { rail, .. }, Seen::Switch(switched)) => Ok(switch_missed(rail, window.1, switched, reference)),
        (Expect::Stay { rail }, &Seen::Stay { last, peak }) => Ok(if away(peak, rail, GLITCH_BAND) {
            Some(format!("the output reaches {peak:.4} V, more than {} % of vdd from {rail} V", 100.0 * GLITCH_BAND))
        } else if away(last, rail, RAIL_BAND) {
            Some(format!("the output ends at {last:.4} V, away from {rail} V"))
        } else {
            None
        }),
        _ => bail!("a window expected as {expect:?} was read as {seen:?}"),
    }
}

fn away(level: f64, rail: f64, band: f64) -> bool {
    (level - rail).abs() > band * VDD
}

fn switch_missed(rail: f64, end: f64, switched: &Switched, reference: Option<f64>) -> Option<String> {
    let &Switched { first, trigger, arrival, last, excursion } = switched;
    let from = VDD - rail;
    if away(first, from, RAIL_BAND) {
        return Some(format!("the output starts the window at {first:.4} V, away from {from} V"));
    }
    let Some(arrival) = arrival else {
        return Some(format!("the output never crosses 50 % towards {rail} V"));
    };
    let delay = arrival - trigger;
    if delay < 0.0 {
        return Some(format!("the output crosses 50 % at {arrival:.3} ps, before the trigger at {trigger:.3} ps"));
    }
    if arrival > end {
        return Some(format!("the output crosses 50 % at {arrival:.3} ps, after the window ends at {end} ps"));
    }
    if away(last, rail, RAIL_BAND) {
        return Some(format!("the output ends at {last:.4} V, away from {rail} V"));
    }
    let Some(excursion) = excursion else {
        return Some(format!("the output never comes within {} % of {rail} V", 100.0 * RAIL_BAND));
    };
    if away(excursion, rail, GLITCH_BAND) {
        return Some(format!("the output goes back to {excursion:.4} V after reaching {rail} V"));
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

// one cell, its decks and their runs
struct Bench {
    rig: Rig,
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
    /// A bench whose decks go to a folder of `case`'s own, since the ignored tests may run at once.
    fn new(kit_dir: &Path, rig: Rig, case: &str, data_slew: f64, clock_slew: f64) -> Result<Bench> {
        let cell = rig.cell;
        let card = kit_dir.join(format!("models_{CORNER}.pm"));
        let netlist = kit_dir.join(format!("{cell}.sp"));
        if !card.is_file() {
            bail!("model card {} is missing; aleff characterise prepares it", card.display());
        }
        let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read the cell netlist {}", netlist.display()))?;
        let ports: Vec<String> = deck::subckt_ports(&text, cell)?.iter().map(|port| port.to_lowercase()).collect();
        let mut sorted = ports.clone();
        sorted.sort();
        let mut expected: Vec<String> = rig.ports.iter().map(|port| port.to_lowercase()).collect();
        expected.sort();
        if sorted != expected {
            bail!("{cell} has the ports {ports:?}, not {}", rig.ports.join(", "));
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
            rig,
            dir: common::scratch("constraint_batch", &format!("{CORNER}_{case}")),
            card,
            netlist,
            nodes: ports.join(" "),
            model,
            timing: Timing::new(&rig, data_slew, clock_slew),
            runs: 0,
            log: Vec::new(),
        })
    }

    fn deck(&self, case: Case, separation: f64, measures: &[String], stays: bool) -> Result<String> {
        let timing = &self.timing;
        let number = |value: f64| value.to_string();
        let lower = |name: &str| name.to_lowercase();
        let held: Vec<String> = self.rig.held_low.iter().map(|name| lower(name)).collect();
        deck::render_text(
            DECK,
            context! {
                cell => self.rig.cell, kind => case.name(), corner => CORNER, temp => number(TEMP), vdd => number(VDD),
                load => number(self.rig.load_ff), data_slew => number(timing.data_slew), clock_slew => number(timing.clock_slew),
                model_card => self.card, netlist => self.netlist, nodes => self.nodes, model => self.model,
                clock => timing.clock_pulse(), pin => lower(self.rig.pin),
                data => timing.data_pwl(case, separation)?, held => held, output => lower(self.rig.output),
                stop => number(timing.stop(stays)), max_step => number(timing.max_step()),
                measures => measures,
            },
        )
    }

    /// The flop's measurements at the test edge, the glitch search for hold only.
    fn flop_measures(&self, case: Case) -> Vec<String> {
        let timing = &self.timing;
        let edge = TEST_EDGE;
        let rail = case.rail();
        let (start, end) = timing.window(edge, false);
        let output = self.rig.output.to_lowercase();
        let volts = |value: f64| (value * 1e6).round() / 1e6;
        let half = volts(0.5 * VDD);
        let toward = if rail > 0.0 { "rise" } else { "fall" };
        let mut lines = vec![
            format!(
                "meas tran delay trig v(clk) val={half} rise=1 td={start}p targ v({output}) val={half} {toward}=1 td={}p",
                timing.clock_edge(edge)
            ),
            format!("meas tran level find v({output}) at={end}p"),
        ];
        if case.kind == Kind::Hold {
            let near = volts((rail - RAIL_BAND * VDD).abs());
            let extreme = if rail > 0.0 { "min" } else { "max" };
            lines.push(format!("meas tran reached when v({output})={near} {toward}=1 td={start}p"));
            lines.push(format!("meas tran excursion {extreme} v({output}) from=$&reached to={end}p"));
        }
        lines
    }

    /// Runs one deck and returns what ngspice printed.
    fn simulate(&mut self, case: Case, separation: f64, measures: &[String], stays: bool) -> Result<(PathBuf, String)> {
        let deck = self.dir.join(format!("{}_{:02}.sp", case.name().replace(' ', "_"), self.runs));
        self.runs += 1;
        std::fs::write(&deck, self.deck(case, separation, measures, stays)?).with_context(|| format!("cannot write {}", deck.display()))?;
        let stdout = batch::run_decks(std::slice::from_ref(&deck), 1).remove(0)?;
        Ok((deck, stdout))
    }

    fn run(&mut self, case: Case, separation: f64) -> Result<Measured> {
        let measures = self.flop_measures(case);
        let (deck, stdout) = self.simulate(case, separation, &measures, false)?;
        measured(&stdout, case.kind == Kind::Hold).with_context(|| format!("{}", deck.display()))
    }

    fn slews(&self) -> String {
        format!("{} by {} ps", self.timing.data_slew, self.timing.clock_slew)
    }

    /// The reference delay and the bisected separation of one case at the flop's test edge.
    fn constraint(&mut self, case: Case) -> Result<(f64, Found)> {
        let settle = self.timing.settle;
        self.runs = 0;
        let reference_run = self.run(case, settle)?;
        let end = self.timing.window(TEST_EDGE, false).1;
        if let Some(reason) = failure(case, end, &reference_run, None) {
            bail!("the {} reference run fails: {reason}", case.name());
        }
        let reference = reference_run.delay.unwrap_or_default();
        self.log.push(format!("{} reference at {settle} ps: delay {reference:.3} ps", case.name()));

        let found = bisect(&self.timing.search(case.kind), |separation| {
            let measured = self.run(case, separation)?;
            let verdict = failure(case, end, &measured, Some(reference));
            let delay = measured.delay.map_or("none".to_string(), |delay| format!("{delay:.3} ps"));
            self.log.push(format!("{} at {separation} ps: delay {delay}, {}", case.name(), verdict.as_deref().unwrap_or("passes")));
            Ok(verdict.is_none())
        })
        .with_context(|| format!("{} at {}", case.name(), self.slews()))?;
        Ok((reference, found))
    }

    /// A latch or clock gate run of one case, read at its window.
    fn watch(&mut self, case: Case, separation: f64) -> Result<Seen> {
        let expect = window_expect(&self.rig, case)?;
        let stays = matches!(expect, Expect::Stay { .. });
        let measures = window_measures(&self.timing, self.rig.output, TEST_EDGE, expect);
        let (deck, stdout) = self.simulate(case, separation, &measures, stays)?;
        seen(&stdout, TEST_EDGE, expect).with_context(|| format!("{}", deck.display()))
    }

    /// Setup of a latch or clock gate at one data edge, with a held pin.
    fn setup(&mut self, rises: bool) -> Result<(Option<f64>, Found)> {
        self.windowed(Case::new(Kind::Setup, rises, History::Held))
    }

    /// One case of a latch or clock gate: the reference delay, where its output switches, and the
    /// bisected separation.
    fn windowed(&mut self, case: Case) -> Result<(Option<f64>, Found)> {
        let settle = self.timing.settle;
        let name = case.name();
        self.runs = 0;
        let expect = window_expect(&self.rig, case)?;
        let window = self.timing.window(TEST_EDGE, matches!(expect, Expect::Stay { .. }));
        let reference_run = self.watch(case, settle)?;
        if let Some(reason) = missed(expect, window, &reference_run, None)? {
            bail!("the {name} reference run fails: {reason}");
        }
        let reference = match reference_run {
            Seen::Switch(Switched { trigger, arrival: Some(arrival), .. }) => {
                let delay = arrival - trigger;
                ensure!(delay > 0.0, "the {name} reference delay is {delay} ps");
                self.log.push(format!("{name} reference at {settle} ps: delay {delay:.3} ps"));
                Some(delay)
            }
            _ => {
                self.log.push(format!("{name} reference at {settle} ps: the output stays"));
                None
            }
        };

        let found = bisect(&self.timing.search(case.kind), |separation| {
            let seen = self.watch(case, separation)?;
            let verdict = missed(expect, window, &seen, reference)?;
            let delay = match &seen {
                Seen::Switch(Switched { trigger, arrival: Some(arrival), .. }) => format!("delay {:.3} ps", arrival - trigger),
                Seen::Switch(_) => "no crossing".to_string(),
                Seen::Stay { peak, .. } => format!("peak {peak:.4} V"),
            };
            self.log.push(format!("{name} at {separation} ps: {delay}, {}", verdict.as_deref().unwrap_or("passes")));
            Ok(verdict.is_none())
        })
        .with_context(|| format!("{name} at {}", self.slews()))?;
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

/// Bilinear lookup in a table, as STA reads it, at a point inside its index range.
fn lookup(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    let interval = |index: &[f64], at: f64, name: &str| -> Result<(usize, f64)> {
        ensure!(index.len() >= 2 && index.windows(2).all(|pair| pair[1] > pair[0]), "{name} {index:?} does not rise");
        let Some(upper) = index.iter().position(|&value| value >= at).filter(|_| at >= index[0]) else {
            bail!("{at} lies outside {name} {index:?}")
        };
        let lower = upper.max(1) - 1;
        Ok((lower, (at - index[lower]) / (index[lower + 1] - index[lower])))
    };
    let (row, t) = interval(index_1, x, "index_1")?;
    let (column, u) = interval(index_2, y, "index_2")?;
    ensure!(values.len() == index_1.len(), "{} rows for {} values of index_1", values.len(), index_1.len());
    ensure!(values.iter().all(|line| line.len() == index_2.len()), "a row has not the {} values of index_2", index_2.len());
    let at = |r: usize, c: usize| values[r][c];
    Ok((1.0 - t) * (1.0 - u) * at(row, column)
        + t * (1.0 - u) * at(row + 1, column)
        + (1.0 - t) * u * at(row, column + 1)
        + t * u * at(row + 1, column + 1))
}

/// The table value of `rig`'s data pin at a data and a clock slew, in ps, from the timing group
/// of that timing type (and `when`, where the pin is judged in one side state).
fn liberty_constraint(text: &str, rig: &Rig, when: Option<&str>, timing_type: &str, table: &str, data_slew: f64, clock_slew: f64) -> Result<f64> {
    let library = header::parse(text)?;
    let Item::Group { items: top, .. } = &library else { bail!("the text holds no library group") };
    let cell = only_group(top, "cell", &[rig.cell], "the library")?;
    let pin = only_group(cell, "pin", &[rig.pin], &format!("cell {}", rig.cell))?;
    let timings: Vec<&[Item]> = groups(pin, "timing")
        .map(|(_, items)| items)
        .filter(|items| {
            simple_value(items, "related_pin") == Some("CLK")
                && simple_value(items, "timing_type") == Some(timing_type)
                && simple_value(items, "when") == when
        })
        .collect();
    let timing = match timings.as_slice() {
        [timing] => timing,
        _ => bail!("pin {} holds {} timing groups of related_pin CLK and timing_type {timing_type}, not one", rig.pin, timings.len()),
    };
    let values = only_group(timing, table, &[TEMPLATE], &format!("the {timing_type} timing of pin {}", rig.pin))?;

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
    let rows = complex_lists(values, "values").ok_or_else(|| anyhow!("{table} of {timing_type} has no values"))?;
    let rows: Vec<Vec<f64>> = rows.iter().map(|line| numbers(line, "values")).collect::<Result<_>>()?;
    lookup(&index("index_1")?, &index("index_2")?, &rows, data_slew, clock_slew).with_context(|| format!("{table} of {timing_type}"))
}

/// Reference delays and bisected constraints at the compared point: setup of the rising data
/// with the pin held since the operating point, and hold of the falling data with the pin changed
/// one settle time after the clock edge before, as aleff constraints runs them.
struct Bisected {
    setup: (f64, Found),
    hold: (f64, Found),
    log: Vec<String>,
}

fn batch_constraints(root: &Path, case: &str) -> Result<Bisected> {
    let mut bench = Bench::new(&root.join(format!("build/kit/{CORNER}")), FLOP, case, SLEW_PS, SLEW_PS)?;
    let setup = bench.constraint(Case::new(Kind::Setup, true, History::Held))?;
    let hold = bench.constraint(Case::new(Kind::Hold, false, History::Toggled))?;
    Ok(Bisected { setup, hold, log: bench.log })
}

/// The bisected value at the compared point of one table of `rig`'s data pin.
fn fit_point(entries: &[ConstraintParams], rig: &Rig, timing_type: &str, edge: Edge) -> Result<f64> {
    let (cell, pin) = (rig.cell, rig.pin);
    let entry = entries
        .iter()
        .find(|entry| entry.cell == cell && entry.pin == pin && entry.timing_type == timing_type && entry.constrained_edge == edge)
        .ok_or_else(|| anyhow!("no {timing_type} {edge} entry of {cell} {pin}"))?;
    entry
        .fit_points
        .iter()
        .find(|point| point[0] == SLEW_PS && point[1] == SLEW_PS)
        .map(|point| point[2])
        .ok_or_else(|| anyhow!("{cell} {pin} {timing_type} {edge} has no fit point at {SLEW_PS} by {SLEW_PS} ps"))
}

/// The tt Liberty that aleff wrote, with its path.
fn tt_liberty(root: &Path) -> Result<(PathBuf, String)> {
    let path = root.join(format!("build/lib/{CORNER}/aleff_{CORNER}.lib"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok((path, text))
}

/// The constraint entries of the tt parameter file that aleff wrote.
fn params_constraints(root: &Path) -> Result<(PathBuf, Vec<ConstraintParams>)> {
    let path = root.join(format!("build/params/{CORNER}.toml"));
    let params = ParamFile::read(&path)?;
    Ok((path, params.constraints))
}

// constraint entries alone, which the parameter file reader refuses for want of arcs
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Excerpt {
    constraints: Vec<ConstraintParams>,
}

fn read_excerpt(path: &Path) -> Result<Vec<ConstraintParams>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let excerpt: Excerpt = toml::from_str(&text).with_context(|| format!("{} does not parse", path.display()))?;
    Ok(excerpt.constraints)
}

/// Bisects setup at both data edges of a latch or clock gate and holds each within the
/// tolerance of the fit point of `entries`, read from `source`.
fn setups_match(root: &Path, rig: Rig, timing_type: &str, source: &Path, entries: &[ConstraintParams], case: &str) -> Result<()> {
    let edges = [Edge::Rise, Edge::Fall];
    let in_params: Vec<f64> = edges
        .iter()
        .map(|&edge| fit_point(entries, &rig, timing_type, edge).with_context(|| format!("{}", source.display())))
        .collect::<Result<_>>()?;

    let mut bench = Bench::new(&root.join(format!("build/kit/{CORNER}")), rig, case, SLEW_PS, SLEW_PS)?;
    let found = [bench.setup(true)?, bench.setup(false)?];
    for line in &bench.log {
        println!("{line}");
    }
    println!("{} runs in all, the shared reference run included", bench.runs);
    let mut missed = Vec::new();
    for ((edge, session), (reference, found)) in edges.iter().zip(&in_params).zip(&found) {
        let name = format!("{} {} {timing_type} {edge}", rig.cell, rig.pin);
        let reference = reference.map_or("none".to_string(), |delay| format!("{delay:.3} ps"));
        println!(
            "{name} at {SLEW_PS} by {SLEW_PS} ps: batch {} ps ({} runs after the reference run, reference delay \
             {reference}), in session {session} ps, {:.3} ps apart",
            found.value,
            found.runs,
            found.value - session
        );
        if (session - found.value).abs() > TOLERANCE_PS {
            missed.push(format!("{name}: in session {session} ps, batch {} ps, more than {TOLERANCE_PS} ps apart", found.value));
        }
    }
    if !missed.is_empty() {
        bail!("{}", missed.join("; "));
    }
    Ok(())
}

// The in-session bisection and this one share the pass rule but not the code, so they must agree
// to the bisection's resolution and a little more. The written table comes from the fitted
// surface, which may sit anywhere within the accuracy bound of its bisected points.
#[test]
#[ignore = "needs the tt build of aleff constraints; run by make check"]
fn bisections_match_the_parameter_file() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let (path, text) = tt_liberty(root)?;
    let lookup = |timing_type: &str, table: &str| {
        liberty_constraint(&text, &FLOP, None, timing_type, table, SLEW_PS, SLEW_PS).with_context(|| format!("{}", path.display()))
    };
    let cases = [
        ("setup rise_constraint", "setup_rising", Edge::Rise, lookup("setup_rising", "rise_constraint")?),
        ("hold fall_constraint", "hold_rising", Edge::Fall, lookup("hold_rising", "fall_constraint")?),
    ];
    let (params, entries) = params_constraints(root)?;
    let in_params: Vec<f64> = cases
        .iter()
        .map(|(_, timing_type, edge, _)| fit_point(&entries, &FLOP, timing_type, *edge).with_context(|| format!("{}", params.display())))
        .collect::<Result<_>>()?;

    let bisected = batch_constraints(root, "flop_parameter_file")?;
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
// fit's error away from the batch figure (signoff/pending gives the last run's figures).
#[test]
#[ignore = "known miss: a fitted table is not within 0.2 ps of a bisection (signoff/pending test:constraint_table_within_0p2_ps)"]
fn setup_and_hold_match_the_liberty() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let (path, text) = tt_liberty(root)?;
    let lookup = |timing_type: &str, table: &str| {
        liberty_constraint(&text, &FLOP, None, timing_type, table, SLEW_PS, SLEW_PS).with_context(|| format!("{}", path.display()))
    };
    let liberty_setup = lookup("setup_rising", "rise_constraint")?;
    let liberty_hold = lookup("hold_rising", "fall_constraint")?;

    let bisected = batch_constraints(root, "flop_liberty")?;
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

// The latch is not in CI's constraint sample, so its figures come from a committed excerpt of
// the tt parameter file rather than from build/params.
#[test]
#[ignore = "needs build/kit/tt from aleff characterise; run by make check"]
fn latch_setup_matches_the_committed_parameter_file() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let path = root.join(LATCH_EXCERPT);
    let entries = read_excerpt(&path)?;
    setups_match(root, LATCH, "setup_falling", &path, &entries, "latch_setup")
}

#[test]
#[ignore = "needs the tt build of aleff constraints; run by make check"]
fn clock_gate_setup_matches_the_parameter_file() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let (path, entries) = params_constraints(root)?;
    setups_match(root, GATE, "setup_rising", &path, &entries, "clock_gate_setup")
}

/// One written table value read between rows and columns, with the batch bisection at that point.
struct Compared {
    name: String,
    data_slew: f64,
    clock_slew: f64,
    table: f64,
    found: Found,
}

/// Prints each comparison and fails on any beyond max(5 %, 2 ps) of its bisection.
fn within_bound(history: &str, compared: &[Compared]) -> Result<()> {
    let mut missed = Vec::new();
    for Compared { name, data_slew, clock_slew, table, found } in compared {
        let bound = (0.05 * found.value.abs()).max(2.0);
        let ratio = (table - found.value).abs() / bound;
        println!(
            "{name} at {data_slew} by {clock_slew} ps, pin {history}: Liberty {table:.3} ps, batch {:.3} ps ({} runs), {ratio:.3} of the bound",
            found.value, found.runs
        );
        if ratio > 1.0 {
            missed.push(format!("{name} at {data_slew} by {clock_slew} ps: Liberty {table:.3} ps, batch {:.3} ps, {ratio:.3} of max(5 %, 2 ps)", found.value));
        }
    }
    if !missed.is_empty() {
        bail!("pin {history}: {}", missed.join("; "));
    }
    Ok(())
}

// The cases of a pin held at its old level since an operating point that the short history of
// the earlier runs missed: a point between rows and columns, read from the written table as STA
// reads it, against max(5 %, 2 ps) of a batch bisection.
const HELD_DATA_SLEW_PS: f64 = 60.0;
const HELD_CLOCK_SLEW_PS: f64 = 250.0;

#[test]
#[ignore = "needs the tt build of aleff constraints; run by make check"]
fn held_pin_setups_match_the_liberty() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let (_, text) = tt_liberty(root)?;
    let kit = root.join(format!("build/kit/{CORNER}"));
    let (data_slew, clock_slew) = (HELD_DATA_SLEW_PS, HELD_CLOCK_SLEW_PS);

    let mut flop = Bench::new(&kit, FLOP, "held_flop_setup", data_slew, clock_slew)?;
    let (_, flop_found) = flop.constraint(Case::new(Kind::Setup, true, History::Held))?;
    let flop_table = liberty_constraint(&text, &FLOP, None, "setup_rising", "rise_constraint", data_slew, clock_slew)?;
    let mut gate = Bench::new(&kit, GATE, "held_gate_setup", data_slew, clock_slew)?;
    let (_, gate_found) = gate.setup(false)?;
    let gate_table = liberty_constraint(&text, &GATE, Some("!SE"), "setup_rising", "fall_constraint", data_slew, clock_slew)?;

    for line in flop.log.iter().chain(&gate.log) {
        println!("{line}");
    }
    within_bound(
        "held",
        &[
            Compared { name: "DFFHQNx1 D setup_rising rise_constraint".into(), data_slew, clock_slew, table: flop_table, found: flop_found },
            Compared {
                name: "ICGx2 ENA setup_rising fall_constraint (when !SE)".into(),
                data_slew,
                clock_slew,
                table: gate_table,
                found: gate_found,
            },
        ],
    )
}

// The Liberty at two fit points of DFFHQNx1's hold, bisected with the pin changed one settle time
// after the clock edge before the test, as aleff constraints runs it: the points where tables
// bisected with a held pin were shortest.
#[test]
#[ignore = "needs the tt build of aleff constraints; run by make check"]
fn toggled_pin_holds_match_the_liberty() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let (_, text) = tt_liberty(root)?;
    let kit = root.join(format!("build/kit/{CORNER}"));
    let mut compared = Vec::new();
    for (data_slew, clock_slew) in [(80.0, 320.0), (320.0, 320.0)] {
        for (rises, table) in [(true, "rise_constraint"), (false, "fall_constraint")] {
            let mut bench = Bench::new(&kit, FLOP, &format!("toggled_hold_{data_slew}_{clock_slew}_{table}"), data_slew, clock_slew)?;
            let (_, found) = bench.constraint(Case::new(Kind::Hold, rises, History::Toggled))?;
            let written = liberty_constraint(&text, &FLOP, None, "hold_rising", table, data_slew, clock_slew)?;
            compared.push(Compared { name: format!("DFFHQNx1 D hold_rising {table}"), data_slew, clock_slew, table: written, found });
        }
    }
    within_bound("toggled", &compared)
}

// The cases of a pin that changed in the cycle before the test edge: set to its new level through
// the clock edge before, which stores it, and moved to its old level 20 ps after that edge. Each
// is read from the written table between rows and columns, as STA reads it, against max(5 %,
// 2 ps) of a batch bisection.
#[test]
#[ignore = "needs the tt build of aleff constraints; run by make check"]
fn changed_pin_holds_match_the_liberty() -> Result<()> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let (_, text) = tt_liberty(root)?;
    let kit = root.join(format!("build/kit/{CORNER}"));

    let (data_slew, clock_slew) = (150.0, 180.0);
    let mut flop = Bench::new(&kit, FLOP, "changed_flop_hold", data_slew, clock_slew)?;
    let (_, flop_found) = flop.constraint(Case::new(Kind::Hold, false, History::Changed))?;
    let flop_table = liberty_constraint(&text, &FLOP, None, "hold_rising", "fall_constraint", data_slew, clock_slew)?;
    let flop_case = Compared { name: "DFFHQNx1 D hold_rising fall_constraint".into(), data_slew, clock_slew, table: flop_table, found: flop_found };

    let (data_slew, clock_slew) = (7.0, 40.0);
    let mut gate = Bench::new(&kit, GATE, "changed_gate_hold", data_slew, clock_slew)?;
    let (_, gate_found) = gate.windowed(Case::new(Kind::Hold, true, History::Changed))?;
    let gate_table = liberty_constraint(&text, &GATE, Some("!SE"), "hold_rising", "rise_constraint", data_slew, clock_slew)?;
    let gate_case = Compared {
        name: "ICGx2 ENA hold_rising rise_constraint (when !SE)".into(),
        data_slew,
        clock_slew,
        table: gate_table,
        found: gate_found,
    };

    for line in flop.log.iter().chain(&gate.log) {
        println!("{line}");
    }
    within_bound("changed", &[flop_case, gate_case])
}

fn search(kind: Kind) -> Search {
    Timing::new(&FLOP, SLEW_PS, SLEW_PS).search(kind)
}

fn threshold_found(kind: Kind, threshold: f64) -> Result<Found> {
    bisect(&search(kind), |separation| Ok(separation >= threshold))
}

#[test]
fn timing_at_twenty_by_twenty() {
    let timing = Timing::new(&FLOP, SLEW_PS, SLEW_PS);
    assert_eq!((timing.settle, timing.max_step(), timing.clock_ramp), (150.0, 2.5, 25.0));
    assert_eq!([0, 1].map(|edge| timing.clock_edge(edge)), [72.5, 522.5]);
    assert_eq!(timing.window(TEST_EDGE, false), (510.0, 897.5));
    assert_eq!(timing.stop(false), 899.5);
    assert_eq!(timing.clock_pulse(), "0 0.7 60p 25p 25p 200p 450p");

    // held from the operating point, or toggled one settle time after the edge before the test
    assert_eq!(timing.data_pwl(Case::new(Kind::Setup, true, History::Held), 10.0).unwrap(), "0 0 500p 0 525p 0.7");
    assert!(timing.data_pwl(Case::new(Kind::Hold, false, History::Held), 10.0).unwrap_err().to_string().contains("changed in the cycle before"));
    assert_eq!(
        timing.data_pwl(Case::new(Kind::Hold, false, History::Toggled), -5.0).unwrap(),
        "0 0 210p 0 235p 0.7 505p 0.7 530p 0"
    );
    assert_eq!(
        timing.data_pwl(Case::new(Kind::Hold, false, History::Changed), -5.0).unwrap(),
        "0 0 80p 0 105p 0.7 505p 0.7 530p 0"
    );
    assert!(timing.data_pwl(Case::new(Kind::Hold, true, History::Toggled), -300.0).unwrap_err().to_string().contains("overlap"));
    assert!(timing.data_pwl(Case::new(Kind::Setup, true, History::Toggled), 10.0).is_err());
}

#[test]
fn rails_of_the_cases() {
    let rail = |kind, rises| Case::new(kind, rises, History::Held).rail();
    assert_eq!((rail(Kind::Setup, true), rail(Kind::Setup, false)), (0.0, VDD));
    assert_eq!((rail(Kind::Hold, true), rail(Kind::Hold, false)), (VDD, 0.0));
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
    // recorded at the fourth clock edge of the earlier four-edge run, whose window ended at 1797.5 ps
    let end = Timing::new(&FLOP, SLEW_PS, SLEW_PS).window(3, false).1;
    let hold = Case::new(Kind::Hold, false, History::Toggled);
    assert_eq!(failure(hold, end, &measured, Some(52.667)), None);
    assert!(failure(hold, end, &measured, Some(52.0)).unwrap().contains("above 1.1 times"));
    let glitch = Measured { excursion: Some(0.0701), ..measured.clone() };
    assert!(failure(hold, end, &glitch, None).unwrap().contains("goes back"));
    let late = Measured { arrival: Some(1797.6), ..measured.clone() };
    assert!(failure(hold, end, &late, None).unwrap().contains("after the window"));
    let away = Measured { level: 0.0071, ..measured.clone() };
    assert!(failure(hold, end, &away, None).unwrap().contains("ends at"));
}

#[test]
fn failed_measurements_fail_the_run() {
    let measured = measured(HOLD_FAILS, true).unwrap();
    assert_eq!((measured.delay, measured.reached, measured.level), (None, None, 0.6999999));
    let end = Timing::new(&FLOP, SLEW_PS, SLEW_PS).window(3, false).1;
    let reason = failure(Case::new(Kind::Hold, false, History::Toggled), end, &measured, Some(52.667)).unwrap();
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

#[test]
fn latch_and_clock_gate_timing_at_twenty_by_twenty() {
    let latch = Timing::new(&LATCH, SLEW_PS, SLEW_PS);
    assert_eq!((latch.settle, latch.period(), latch.max_step()), (150.0, 750.0, 2.5));
    assert_eq!([0, 1, 3].map(|edge| latch.clock_edge(edge)), [72.5, 822.5, 2322.5]);
    assert_eq!(latch.clock_pulse(), "0.7 0 60p 25p 25p 350p 750p");
    assert_eq!((latch.window(1, false), latch.window(3, false), latch.stop(false)), ((597.5, 1185.0), (2097.5, 2685.0), 1187.0));
    assert_eq!(latch.data_pwl(Case::new(Kind::Setup, true, History::Held), 10.0).unwrap(), "0 0 800p 0 825p 0.7");
    assert_eq!(latch.data_pwl(Case::new(Kind::Setup, false, History::Held), -5.0).unwrap(), "0 0.7 815p 0.7 840p 0");
    let search = latch.search(Kind::Setup);
    assert_eq!((search.fail, search.pass, search.lowest, search.highest, search.run_limit), (-75.0, 150.0, -150.0, 150.0, 39));

    let gate = Timing::new(&GATE, SLEW_PS, SLEW_PS);
    assert_eq!((gate.settle, gate.period()), (150.0, 450.0));
    assert_eq!([0, 1].map(|edge| gate.clock_edge(edge)), [72.5, 522.5]);
    assert_eq!(gate.clock_pulse(), "0 0.7 60p 25p 25p 200p 450p");
    assert_eq!((gate.window(1, false), gate.window(1, true), gate.stop(true)), ((510.0, 735.0), (510.0, 960.0), 962.0));
    let search = gate.search(Kind::Setup);
    assert_eq!((search.fail, search.pass, search.lowest, search.highest), (-75.0, 150.0, -150.0, 225.0));

    // the flop keeps its own clock and window
    let flop = Timing::new(&FLOP, SLEW_PS, SLEW_PS);
    assert_eq!((flop.clock_pulse(), flop.window(1, true)), ("0 0.7 60p 25p 25p 200p 450p".to_string(), (510.0, 897.5)));
}

#[test]
fn setup_windows_by_cell_and_edge() {
    assert_eq!(setup_expect(&LATCH, true).unwrap(), Expect::Switch { trigger: "D", trigger_rises: true, rail: VDD });
    assert_eq!(setup_expect(&LATCH, false).unwrap(), Expect::Switch { trigger: "D", trigger_rises: false, rail: 0.0 });
    assert_eq!(setup_expect(&GATE, true).unwrap(), Expect::Switch { trigger: "CLK", trigger_rises: true, rail: VDD });
    assert_eq!(setup_expect(&GATE, false).unwrap(), Expect::Stay { rail: 0.0 });
    assert!(setup_expect(&FLOP, true).is_err());

    // hold keeps the old level: an old enable pulses GCLK, an old disable leaves it low
    let hold = |rises| Case::new(Kind::Hold, rises, History::Changed);
    assert_eq!(window_expect(&LATCH, hold(true)).unwrap(), Expect::Stay { rail: 0.0 });
    assert_eq!(window_expect(&LATCH, hold(false)).unwrap(), Expect::Stay { rail: VDD });
    assert_eq!(window_expect(&GATE, hold(true)).unwrap(), Expect::Stay { rail: 0.0 });
    assert_eq!(window_expect(&GATE, hold(false)).unwrap(), Expect::Switch { trigger: "CLK", trigger_rises: true, rail: VDD });
    assert!(window_expect(&FLOP, hold(true)).is_err());
}

#[test]
fn window_measures_at_twenty_by_twenty() {
    let latch = Timing::new(&LATCH, SLEW_PS, SLEW_PS);
    assert_eq!(
        window_measures(&latch, LATCH.output, 3, setup_expect(&LATCH, false).unwrap()),
        [
            "meas tran first3 find v(q) at=2097.5p",
            "meas tran trigger3 when v(d)=0.35 fall=1 td=2097.5p",
            "meas tran arrival3 when v(q)=0.35 fall=1 td=2097.5p",
            "meas tran last3 find v(q) at=2685p",
            "meas tran reached3 when v(q)=0.007 fall=1 td=2097.5p",
            "meas tran excursion3 max v(q) from=$&reached3 to=2685p",
        ]
    );
    let gate = Timing::new(&GATE, SLEW_PS, SLEW_PS);
    let enabling = window_measures(&gate, GATE.output, 1, setup_expect(&GATE, true).unwrap());
    assert_eq!(enabling[1], "meas tran trigger1 when v(clk)=0.35 rise=1 td=510p");
    assert_eq!(enabling[5], "meas tran excursion1 min v(gclk) from=$&reached1 to=735p");
    assert_eq!(
        window_measures(&gate, GATE.output, 3, setup_expect(&GATE, false).unwrap()),
        ["meas tran last3 find v(gclk) at=1860p", "meas tran peak3 max v(gclk) from=1410p to=1860p"]
    );
}

// what ngspice-45 printed for DHLx2's reference run, both windows passing, and for a run whose
// data fell too late at clock edge 3
const LATCH_REFERENCE: &str = "
No. of Data Rows : 1147
first1              =  6.267343e-07
trigger1            =  6.725000e-10
arrival1            =  7.015638e-10
last1               =  6.999996e-01
reached1            =  7.174745e-10
excursion1          =  6.949554e-01 at=  7.187500e-10
first3              =  6.999998e-01
trigger3            =  2.172500e-09
arrival3            =  2.206558e-09
last3               =  1.483285e-07
reached3            =  2.220061e-09
excursion3          =  5.132912e-03 at=  2.221250e-09
ngspice-45 done
";

const LATCH_LATE: &str = "
No. of Data Rows : 1147
first3              =  6.999998e-01
trigger3            =  2.397500e-09
 meas tran arrival3 when v(q)=0.35 fall=1 td=2097.5p failed!

last3               =  6.999998e-01
 meas tran reached3 when v(q)=0.007 fall=1 td=2097.5p failed!

 meas tran excursion3 max v(q) from=vexprint1 to=2685p failed!

ngspice-45 done
";

// and for ICGx2's reference run, when the disabled window still ended where the clock starts to fall (1635 ps)
const GATE_REFERENCE: &str = "
No. of Data Rows : 727
first1              =  -1.374987e-07
trigger1            =  5.225000e-10
arrival1            =  5.418160e-10
last1               =  7.000004e-01
reached1            =  5.546697e-10
excursion1          =  6.961279e-01 at=  5.562500e-10
last3               =  3.187754e-07
peak3               =  1.041646e-03 at=  1.411750e-09
ngspice-45 done
";

fn switched(seen: &Seen) -> Switched {
    match seen {
        Seen::Switch(switched) => switched.clone(),
        Seen::Stay { .. } => panic!("{seen:?} is no switching window"),
    }
}

#[test]
fn latch_output_reads_and_passes() {
    let timing = Timing::new(&LATCH, SLEW_PS, SLEW_PS);
    for (edge, delay) in [(1, 29.0638), (3, 34.058)] {
        let expect = setup_expect(&LATCH, edge == 1).unwrap();
        let seen = seen(LATCH_REFERENCE, edge, expect).unwrap();
        let read = switched(&seen);
        assert!((read.arrival.unwrap() - read.trigger - delay).abs() < 1e-6, "edge {edge}: {read:?}");
        assert_eq!(missed(expect, timing.window(edge, false), &seen, None).unwrap(), None);
        assert_eq!(missed(expect, timing.window(edge, false), &seen, Some(delay / 1.1 + 1e-3)).unwrap(), None);
        let reason = missed(expect, timing.window(edge, false), &seen, Some(delay / 1.1 - 1e-3)).unwrap().unwrap();
        assert!(reason.contains("above 1.1 times"), "{reason}");
    }

    // Q rising at clock edge 1, changed one reading at a time
    let expect = setup_expect(&LATCH, true).unwrap();
    let window = timing.window(1, false);
    let read = switched(&seen(LATCH_REFERENCE, 1, expect).unwrap());
    for (changed, expected) in [
        (Switched { first: 0.0071, ..read.clone() }, "starts the window"),
        (Switched { arrival: Some(read.trigger - 0.1), ..read.clone() }, "before the trigger"),
        (Switched { arrival: Some(1185.1), ..read.clone() }, "after the window"),
        (Switched { last: 0.6929, ..read.clone() }, "ends at"),
        (Switched { excursion: None, ..read.clone() }, "never comes within"),
        (Switched { excursion: Some(0.6299), ..read.clone() }, "goes back"),
    ] {
        let reason = missed(expect, window, &Seen::Switch(changed), Some(29.0638)).unwrap().unwrap();
        assert!(reason.contains(expected), "{expected}: {reason}");
    }
    assert_eq!(missed(expect, window, &Seen::Switch(Switched { excursion: Some(0.6301), ..read }), Some(29.0638)).unwrap(), None);
}

#[test]
fn a_latch_that_never_switches_fails_the_run() {
    let expect = setup_expect(&LATCH, false).unwrap();
    let read = switched(&seen(LATCH_LATE, 3, expect).unwrap());
    assert_eq!((read.arrival, read.excursion, read.last), (None, None, 0.6999998));
    let reason = missed(expect, Timing::new(&LATCH, SLEW_PS, SLEW_PS).window(3, false), &Seen::Switch(read), Some(34.058)).unwrap();
    assert!(reason.unwrap().contains("never crosses"));
}

#[test]
fn clock_gate_output_reads_and_passes() {
    let timing = Timing::new(&GATE, SLEW_PS, SLEW_PS);
    let enabling = setup_expect(&GATE, true).unwrap();
    let seen_enabled = seen(GATE_REFERENCE, 1, enabling).unwrap();
    let read = switched(&seen_enabled);
    assert!((read.arrival.unwrap() - read.trigger - 19.316).abs() < 1e-6, "{read:?}");
    assert_eq!(missed(enabling, timing.window(1, false), &seen_enabled, Some(19.316)).unwrap(), None);

    let disabling = setup_expect(&GATE, false).unwrap();
    let window = timing.window(3, true);
    let seen_disabled = seen(GATE_REFERENCE, 3, disabling).unwrap();
    assert_eq!(seen_disabled, Seen::Stay { last: 3.187754e-7, peak: 1.041646e-3 });
    assert_eq!(missed(disabling, window, &seen_disabled, None).unwrap(), None);
    assert_eq!(missed(disabling, window, &Seen::Stay { last: 0.0, peak: 0.0699 }, None).unwrap(), None);
    let runt = missed(disabling, window, &Seen::Stay { last: 0.0, peak: 0.0701 }, None).unwrap().unwrap();
    assert!(runt.contains("more than 10 %"), "{runt}");
    let high = missed(disabling, window, &Seen::Stay { last: 0.0071, peak: 0.0071 }, None).unwrap().unwrap();
    assert!(high.contains("ends at"), "{high}");

    // a window read the wrong way is an error, not a verdict
    assert!(missed(disabling, window, &seen_enabled, None).is_err());
}

#[test]
fn unreadable_window_output_fails() {
    let error = |text: &str, edge: usize, cell: &Rig| format!("{:#}", seen(text, edge, setup_expect(cell, edge == 1).unwrap()).unwrap_err());
    assert!(error(&LATCH_REFERENCE.replace("trigger1 ", "trigger2 "), 1, &LATCH).contains("trigger1 is neither printed"));
    let lost_trigger = LATCH_REFERENCE.replace(
        "trigger1            =  6.725000e-10",
        " meas tran trigger1 when v(d)=0.35 rise=1 td=597.5p failed!",
    );
    assert!(error(&lost_trigger, 1, &LATCH).contains("trigger1 failed"));
    let lost_excursion = LATCH_REFERENCE.replace(
        "excursion3          =  5.132912e-03 at=  2.221250e-09",
        " meas tran excursion3 max v(q) from=vexprint1 to=2685p failed!",
    );
    assert!(error(&lost_excursion, 3, &LATCH).contains("excursion was not measured"));
    assert!(error(&GATE_REFERENCE.replace("1.041646e-03", "1.04x-03"), 3, &GATE).contains("'1.04x-03'"));
    assert!(error(&GATE_REFERENCE.replace("last3 ", "level3 "), 3, &GATE).contains("last3 is neither printed"));
}

#[test]
fn committed_latch_excerpt_reads() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let entries = read_excerpt(&root.join(LATCH_EXCERPT)).unwrap();
    assert_eq!(entries.len(), 4);
    assert!(entries.iter().all(|entry| entry.cell == LATCH.cell && entry.pin == LATCH.pin));
    for edge in [Edge::Rise, Edge::Fall] {
        let value = fit_point(&entries, &LATCH, "setup_falling", edge).unwrap();
        assert!((-150.0..=150.0).contains(&value), "{edge}: {value}");
    }
    let error = fit_point(&entries, &LATCH, "setup_rising", Edge::Rise).unwrap_err().to_string();
    assert!(error.contains("no setup_rising rise entry"), "{error}");
    assert!(read_excerpt(&root.join("tests/cases/constraint/missing.toml")).is_err());
    assert!(toml::from_str::<Excerpt>("generator = \"aleff fit\"\nconstraints = []\n").is_err());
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
    let at = |timing_type: &str, table: &str, data_slew: f64, clock_slew: f64| {
        liberty_constraint(LIBRARY, &FLOP, None, timing_type, table, data_slew, clock_slew).unwrap()
    };
    assert_eq!(at("setup_rising", "rise_constraint", 20.0, 20.0), 9.5);
    assert_eq!(at("hold_rising", "fall_constraint", 20.0, 20.0), 6.0);
    assert_eq!(at("setup_rising", "fall_constraint", 20.0, 10.0), 8.0);

    // off the grid in both axes, and in the last interval of each, by hand: 5, 6, 8 and 9.5
    // weighted 3/16, 1/16, 9/16 and 3/16
    assert!((at("setup_rising", "rise_constraint", 17.5, 12.5) - 7.59375).abs() < 1e-12);
    assert!((at("setup_rising", "rise_constraint", 7.5, 15.0) - 4.0).abs() < 1e-12);
    assert!((at("hold_rising", "fall_constraint", 30.0, 7.5) - 6.0).abs() < 1e-12);
}

#[test]
fn lookup_is_bilinear_inside_the_index_only() {
    let values = vec![vec![1.0, 2.0, 4.0], vec![8.0, 16.0, 32.0]];
    let (rows, columns) = ([10.0, 30.0], [5.0, 10.0, 20.0]);
    assert!((lookup(&rows, &columns, &values, 25.0, 17.5).unwrap() - (0.25 * 0.25 * 2.0 + 0.75 * 0.25 * 16.0 + 0.25 * 0.75 * 4.0 + 0.75 * 0.75 * 32.0)).abs() < 1e-12);
    assert_eq!(lookup(&rows, &columns, &values, 30.0, 20.0).unwrap(), 32.0);
    assert_eq!(lookup(&rows, &columns, &values, 10.0, 5.0).unwrap(), 1.0);
    for (x, y) in [(9.9, 10.0), (30.1, 10.0), (20.0, 4.9), (20.0, 20.1)] {
        assert!(lookup(&rows, &columns, &values, x, y).unwrap_err().to_string().contains("lies outside"), "{x} {y}");
    }
    assert!(lookup(&[30.0, 10.0], &columns, &values, 20.0, 10.0).is_err());
    assert!(lookup(&rows, &columns, &values[..1], 20.0, 10.0).is_err());
}

#[test]
fn missing_liberty_groups_fail() {
    let error = |text: &str, timing_type: &str, table: &str| {
        format!("{:#}", liberty_constraint(text, &FLOP, None, timing_type, table, 20.0, 20.0).unwrap_err())
    };
    let when = format!("{:#}", liberty_constraint(LIBRARY, &FLOP, Some("!SE"), "setup_rising", "rise_constraint", 20.0, 20.0).unwrap_err());
    assert!(when.contains("0 timing groups"), "{when}");
    assert!(error(LIBRARY, "hold_rising", "rise_constraint").contains("0 groups rise_constraint"));
    assert!(error(LIBRARY, "removal_rising", "rise_constraint").contains("0 timing groups"));
    assert!(error(&LIBRARY.replace("pin (D)", "pin (SE)"), "setup_rising", "rise_constraint").contains("0 groups pin (D)"));
    assert!(error(&LIBRARY.replace("DFFHQNx1", "DFFHQNx2"), "setup_rising", "rise_constraint").contains("0 groups cell"));
    assert!(error(&LIBRARY.replace("\"7, 8, 9.5\"", "\"7, 8\""), "setup_rising", "rise_constraint").contains("not the 3 values"));
    let short_index = LIBRARY.replace("index_2 (\"5, 10, 20\")", "index_2 (\"5, 10\")");
    assert!(error(&short_index, "setup_rising", "rise_constraint").contains("lies outside index_2"));
    assert!(error("library (x) {\n", "setup_rising", "rise_constraint").contains("ends"));
}
