// Clock cycles and side states of a point, their windows, and the plan a point sends.

use crate::edge::{Edge, Thresholds};
use crate::ladder::{retries, rung_step, NUDGE_PS, RETRY_MOVES_PS, RUNGS};
use crate::measure::{self, EdgeWindow};
use crate::record::{ConstraintJob, JobResult, Measured, PointRecord, PointSpec, SampleJob};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

/// First clock edge, after the supply ramp of 20 ps.
const FIRST_EDGE_PS: f64 = 60.0;

/// Data edges are not swept; their full ramp is this long.
const DATA_RAMP_PS: f64 = 25.0;

/// Largest maximum step. At 9.5 ps DHLx2 failed in the middle of a 25 ps data ramp
/// (tt, 5 ps, 92.16 fF) and passed at 5 ps.
const MAX_STEP_PS: f64 = 5.0;

/// The run goes on this long past the last window, so the trace always covers it.
const STOP_MARGIN_PS: f64 = 2.0;

/// Accepted time points allowed per maximum step in the stop time, nearly twice the most measured (1.073).
pub const POINT_LIMIT_MULTIPLE: f64 = 2.0;

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(tag = "kind", rename_all = "lowercase")]
pub enum Stimulus {
    /// Clocked cell: a cycle writing the opposite value before each measured edge.
    Flop { clock: String, data: String, output: String, inverting: bool },
    /// Latch measured at its opening clock edge, data moved while it is closed.
    Latch { clock: String, data: String, output: String, inverting: bool, opening: Edge },
    /// Latch held open, data to output.
    Transparent { clock: String, data: String, output: String, inverting: bool, enable_high: bool },
    /// Single-input inverting cell.
    Inverter { input: String, output: String },
    /// One input pin ramped up and down, others held low.
    Capacitance { pin: String },
    /// Clock with a fixed sequence of cycles, each setting the side pins to one state.
    Cycles(Sequence),
}

/// The cycles of a `Cycles` stimulus. The clock is high for `high` settle times from the start of
/// each rise ramp and low for `low` settle times from the start of each fall ramp. Side pins move
/// with data ramps that start half a settle time before the end of a phase.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Sequence {
    pub clock: String,
    pub output: String,
    pub side: Vec<String>,
    pub high: f64,
    pub low: f64,
    pub cycles: Vec<Cycle>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Cycle {
    /// Side levels set in the low phase before this cycle's rise; the first cycle's hold from 0 s
    pub before_rise: Vec<bool>,
    /// Side levels set in this cycle's high phase
    #[serde(default)]
    pub while_high: Option<Vec<bool>>,
    /// Output edge measured from the clock's rise, with its side state
    #[serde(default)]
    pub rise: Option<Measured>,
    #[serde(default)]
    pub fall: Option<Measured>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Job {
    pub id: String,
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub settle_factor: f64,
    pub deck: PathBuf,
    pub run_dir: PathBuf,
    pub osdi: PathBuf,
    pub thresholds: Thresholds,
    pub stimulus: Stimulus,
    pub points: Vec<PointSpec>,
    #[serde(default = "default_limit_multiple")]
    pub point_limit_multiple: f64,
    #[serde(default)]
    pub first_rung: usize,
    /// Folder of the result cache; None runs every point and stores nothing.
    #[serde(default)]
    pub cache: Option<PathBuf>,
    /// Multiple of the settle estimate that spaces the edges
    #[serde(default = "one")]
    pub settle_scale: f64,
    /// Mismatch samples, run in place of the points
    #[serde(default)]
    pub mismatch: Option<SampleJob>,
    /// Setup or hold bisection, run in place of the points
    #[serde(default)]
    pub constraint: Option<ConstraintJob>,
}

fn default_limit_multiple() -> f64 {
    POINT_LIMIT_MULTIPLE
}

fn one() -> f64 {
    1.0
}

// beside Job, because record.rs sees neither Job nor the rungs
impl JobResult {
    pub fn at_rung(
        job: &Job,
        rung: usize,
        rung_failures: Vec<String>,
        points: Vec<PointRecord>,
        simulated: usize,
        served: usize,
    ) -> JobResult {
        JobResult {
            id: job.id.clone(),
            cell: job.cell.clone(),
            corner: job.corner.clone(),
            rung,
            rung_name: RUNGS[rung].to_string(),
            rung_failures,
            simulated,
            served,
            points,
            samples: Vec::new(),
            constraints: Vec::new(),
            stand_ins: Vec::new(),
        }
    }
}

/// Time from an input edge until the output has settled, with a wide margin.
///
/// The measurement checks the settling, so a low estimate fails the point rather than handing a
/// half-swung output to the fit.
pub fn settle_ps(settle_factor: f64, slew_ps: f64, load_ff: f64) -> f64 {
    let ramp = slew_ps / 0.8;
    (ramp + settle_factor * (80.0 + 30.0 * load_ff)).max(150.0).ceil()
}

/// Corner slowness against tt at 0.70 V and 25 C, for the settle estimate only. It never goes
/// below 1, because a fast corner's output slew at a heavy load shrinks less than its delay.
pub fn settle_factor(process: &str, vdd: f64, temp: f64) -> f64 {
    let process_factor = if process == "ss" { 1.6 } else { 1.0 };
    let factor = process_factor * (0.70 / vdd).powi(3) * (1.0 + 0.004 * (temp - 25.0).abs());
    factor.max(1.0)
}

/// One measured window of a plan.
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub input: String,
    pub output: String,
    pub edge: EdgeWindow,
    pub side: String,
}

fn window(input: &str, output: &str, edges: (Edge, Edge), start_ps: f64, end_ps: f64, side: String) -> Window {
    Window {
        input: input.to_string(),
        output: output.to_string(),
        edge: EdgeWindow { input_edge: edges.0, output_edge: edges.1, start: start_ps * 1e-12, end: end_ps * 1e-12 },
        side,
    }
}

/// Charge window of a capacitance plan: the input ramp from `start` to `ramp_end`, and the hard
/// end by which the source's current must have settled, in seconds.
#[derive(Clone, Debug, PartialEq)]
pub struct ChargeWindow {
    pub source: String,
    pub edge: Edge,
    pub start: f64,
    pub ramp_end: f64,
    pub end: f64,
    pub rule: measure::SettleRule,
}

/// Everything one point sends to the session.
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub alters: Vec<String>,
    pub saves: Vec<String>,
    /// Option lines of the rung, sent after the reset that would undo them
    pub options: Vec<String>,
    pub tran: String,
    /// Stop time over maximum step
    pub steps: f64,
    /// Accepted time points past which the run is halted
    pub point_limit: usize,
    /// Stop time in seconds
    pub stop: f64,
    pub windows: Vec<Window>,
    pub charges: Vec<ChargeWindow>,
}

impl Plan {
    /// Every corner of the plan's pulse and pwl sources before the stop time, and the stop time,
    /// in seconds.
    pub fn breakpoints(&self) -> Result<Vec<f64>> {
        let mut times = vec![self.stop];
        for alter in &self.alters {
            let kind = if alter.contains("[pulse]") {
                "pulse"
            } else if alter.contains("[pwl]") {
                "pwl"
            } else {
                continue;
            };
            let values = alter
                .split_once("= [")
                .and_then(|(_, rest)| rest.trim_end().strip_suffix(']'))
                .ok_or_else(|| anyhow::anyhow!("alter line '{alter}' has no list of values"))?
                .split_whitespace()
                .map(spice_number)
                .collect::<Result<Vec<f64>>>()
                .with_context(|| format!("alter line '{alter}'"))?;
            if kind == "pwl" {
                if values.len() < 2 || values.len() % 2 != 0 {
                    bail!("alter line '{alter}' does not hold pairs of time and value");
                }
                times.extend(values.iter().step_by(2).filter(|&&time| time < self.stop));
                continue;
            }

            let [_, _, delay, rise, fall, width, period] = values[..] else {
                bail!("alter line '{alter}' does not hold the seven values of a pulse");
            };
            if !(period > 0.0) {
                bail!("alter line '{alter}' has a period of {period} s");
            }
            let mut start = delay;
            while start < self.stop {
                for corner in [start, start + rise, start + rise + width, start + rise + width + fall] {
                    if corner < self.stop {
                        times.push(corner);
                    }
                }
                start += period;
            }
        }
        Ok(times)
    }
}

/// A SPICE number with an optional scale letter, such as 60.0000p or 0.7.
fn spice_number(text: &str) -> Result<f64> {
    let split = text.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(text.len());
    let scale = match &text[split..] {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        other => bail!("'{text}' has the unknown scale '{other}'"),
    };
    let value: f64 = text[..split].parse().with_context(|| format!("'{text}' is not a number"))?;
    if !value.is_finite() {
        bail!("'{text}' is not a finite number");
    }
    Ok(value * scale)
}

/// Output edges when a one and then a zero is stored.
fn stored_edges(inverting: bool) -> (Edge, Edge) {
    if inverting {
        (Edge::Fall, Edge::Rise)
    } else {
        (Edge::Rise, Edge::Fall)
    }
}

/// A time in ps as a SPICE value.
fn spice_ps(value: f64) -> String {
    format!("{:.4}p", value)
}

fn pulse_alter(source: &str, vdd: f64, delay: f64, rise: f64, fall: f64, width: f64, period: f64) -> String {
    pulse_levels(source, 0.0, vdd, delay, rise, fall, width, period)
}

#[allow(clippy::too_many_arguments)]
fn pulse_levels(source: &str, first: f64, second: f64, delay: f64, rise: f64, fall: f64, width: f64, period: f64) -> String {
    format!(
        "alter @{source}[pulse] = [ {first} {second} {} {} {} {} {} ]",
        spice_ps(delay),
        spice_ps(rise),
        spice_ps(fall),
        spice_ps(width),
        spice_ps(period)
    )
}

pub fn plan(job: &Job, point: &PointSpec, rung: usize) -> Result<Plan> {
    plan_retry(job, point, rung, 0)
}

/// The plan of one retry of a point within its rung, where retry 0 is the first run.
pub fn plan_retry(job: &Job, point: &PointSpec, rung: usize, retry: usize) -> Result<Plan> {
    if !(point.slew_ps > 0.0 && point.load_ff > 0.0) {
        bail!("point {} ps, {} fF is not positive", point.slew_ps, point.load_ff);
    }
    if rung >= RUNGS.len() {
        bail!("rung {rung} is past the last of {} rungs", RUNGS.len());
    }
    if retry > retries(rung) {
        bail!("retry {retry} is past the {} retries of rung {rung}", retries(rung));
    }
    if !(job.point_limit_multiple.is_finite() && job.point_limit_multiple > 0.0) {
        bail!("point limit multiple {} is not a positive number", job.point_limit_multiple);
    }
    if !(job.settle_scale.is_finite() && job.settle_scale >= 1.0) {
        bail!("settle scale {} is not a number of at least 1", job.settle_scale);
    }
    let vdd = job.vdd;
    let ramp = point.slew_ps / 0.8;
    let settle = settle_ps(job.settle_factor, point.slew_ps, point.load_ff) * job.settle_scale;
    let load = format!("alter cload = {}f", point.load_ff);
    let seconds = |value_ps: f64| value_ps * 1e-12;
    let retry_move = if retry > 0 { RETRY_MOVES_PS[retry - 1] } else { 0.0 };
    let nudge = (if rung >= 1 { NUDGE_PS } else { 0.0 }) + retry_move;

    let (alters, saves, stop_ps, windows, charges) = match &job.stimulus {
        Stimulus::Flop { clock, data, output, inverting } => {
            let clock_source = format!("v{}", clock.to_lowercase());
            let data_source = format!("v{}", data.to_lowercase());
            let t0 = FIRST_EDGE_PS;

            // clock edges at t0, t0 + 2H, t0 + 4H; data moves mid-way through each low phase
            let alters = vec![
                load,
                pulse_alter(&clock_source, vdd, t0, ramp, ramp, settle - ramp, 2.0 * settle),
                pulse_alter(
                    &data_source,
                    vdd,
                    t0 + 1.5 * settle + nudge,
                    DATA_RAMP_PS,
                    DATA_RAMP_PS,
                    2.0 * settle - DATA_RAMP_PS,
                    4.0 * settle,
                ),
            ];

            // the second edge stores a one, the third a zero
            let (one, zero) = stored_edges(*inverting);
            let node = output.to_lowercase();
            let clock_node = clock.to_lowercase();
            let windows = vec![
                window(&clock_node, &node, (Edge::Rise, one), t0 + 2.0 * settle, t0 + 3.0 * settle, format!("{data}=1")),
                window(&clock_node, &node, (Edge::Rise, zero), t0 + 4.0 * settle, t0 + 5.0 * settle, format!("{data}=0")),
            ];
            let saves = vec![clock_node, data.to_lowercase(), node];
            (alters, saves, t0 + 5.0 * settle, windows, Vec::new())
        }
        Stimulus::Latch { clock, data, output, inverting, opening } => {
            let clock_source = format!("v{}", clock.to_lowercase());
            let data_source = format!("v{}", data.to_lowercase());
            let t0 = FIRST_EDGE_PS;

            // open for a settle time, then closed for the closing ramp and another settle time,
            // with data moving in the middle of that, clear of both clock ramps
            let period = 2.0 * settle + ramp;
            let data_start = t0 + settle + ramp + 0.5 * (settle - DATA_RAMP_PS) + nudge;
            let (closed, open) = match opening {
                Edge::Rise => (0.0, vdd),
                Edge::Fall => (vdd, 0.0),
            };
            let alters = vec![
                load,
                pulse_levels(&clock_source, closed, open, t0, ramp, ramp, settle - ramp, period),
                pulse_alter(&data_source, vdd, data_start, DATA_RAMP_PS, DATA_RAMP_PS, period - DATA_RAMP_PS, 2.0 * period),
            ];

            // the second opening passes a one, the third a zero
            let (one, zero) = stored_edges(*inverting);
            let node = output.to_lowercase();
            let clock_node = clock.to_lowercase();
            let windows = vec![
                window(&clock_node, &node, (*opening, one), t0 + period, t0 + period + settle, format!("{data}=1")),
                window(&clock_node, &node, (*opening, zero), t0 + 2.0 * period, t0 + 2.0 * period + settle, format!("{data}=0")),
            ];
            let saves = vec![clock_node, data.to_lowercase(), node];
            (alters, saves, t0 + 2.0 * period + settle, windows, Vec::new())
        }
        Stimulus::Transparent { clock, data, output, inverting, enable_high } => {
            let clock_source = format!("v{}", clock.to_lowercase());
            let data_source = format!("v{}", data.to_lowercase());
            let t0 = FIRST_EDGE_PS + settle;
            let level = if *enable_high { vdd } else { 0.0 };

            // a pulse between equal levels holds the clock at the enabling level throughout
            let alters = vec![
                load,
                format!("alter @{clock_source}[pulse] = [ {level} {level} 0 1p 1p 1 2 ]"),
                pulse_alter(&data_source, vdd, t0, ramp, ramp, settle - ramp, 4.0 * settle),
            ];
            let (rise, fall) = stored_edges(*inverting);
            let node = output.to_lowercase();
            let data_node = data.to_lowercase();
            let side = format!("{clock}={}", u8::from(*enable_high));
            let windows = vec![
                window(&data_node, &node, (Edge::Rise, rise), t0, t0 + settle, side.clone()),
                window(&data_node, &node, (Edge::Fall, fall), t0 + settle, t0 + 2.0 * settle, side),
            ];
            let saves = vec![clock.to_lowercase(), data_node, node];
            (alters, saves, t0 + 2.0 * settle, windows, Vec::new())
        }
        Stimulus::Inverter { input, output } => {
            let source = format!("v{}", input.to_lowercase());
            let t0 = FIRST_EDGE_PS + settle;
            let input_node = input.to_lowercase();
            let node = output.to_lowercase();
            let alters = vec![
                load,
                pulse_alter(&source, vdd, t0, ramp, ramp, settle - ramp, 4.0 * settle),
            ];
            let windows = vec![
                window(&input_node, &node, (Edge::Rise, Edge::Fall), t0, t0 + settle, String::new()),
                window(&input_node, &node, (Edge::Fall, Edge::Rise), t0 + settle, t0 + 2.0 * settle, String::new()),
            ];
            (alters, vec![input_node, node], t0 + 2.0 * settle, windows, Vec::new())
        }
        Stimulus::Cycles(sequence) => {
            let step = nominal_step(settle);
            let (alters, saves, stop, windows) = sequence_plan(sequence, vdd, ramp, settle, step, nudge)?;
            let alters = std::iter::once(load).chain(alters).collect();
            (alters, saves, stop, windows, Vec::new())
        }
        Stimulus::Capacitance { pin } => {
            let source = format!("v{}", pin.to_lowercase());
            let t0 = FIRST_EDGE_PS + settle;
            let alters = vec![pulse_alter(&source, vdd, t0, ramp, ramp, settle - ramp, 4.0 * settle)];
            let branch = format!("{source}#branch");

            // each window ends a settle time after its ramp starts, the rise's where the fall
            // starts and the fall's just before the run stops
            let charge = |edge: Edge, start: f64| ChargeWindow {
                source: branch.clone(),
                edge,
                start: seconds(start),
                ramp_end: seconds(start + ramp),
                end: seconds(start + settle),
                rule: measure::CHARGE_SETTLE,
            };
            let charges = vec![charge(Edge::Rise, t0), charge(Edge::Fall, t0 + settle)];
            (alters, vec![pin.to_lowercase(), branch], t0 + 2.0 * settle, Vec::new(), charges)
        }
    };

    // rung changes, each kept by the rungs above it
    let stop = stop_ps + STOP_MARGIN_PS + nudge;
    let (max_step, options) = rung_step(nominal_step(settle), rung);

    // rounded, so that a multiple of n / steps gives a limit of exactly n
    let steps = stop / max_step;
    Ok(Plan {
        alters,
        saves,
        options,
        tran: format!("tran 1p {} 0 {} uic", spice_ps(stop), spice_ps(max_step)),
        steps,
        point_limit: (job.point_limit_multiple * steps).round() as usize,
        stop: seconds(stop),
        windows,
        charges,
    })
}

/// Maximum step of a point before the ladder divides it.
pub fn nominal_step(settle: f64) -> f64 {
    (settle / 300.0).clamp(1.0, MAX_STEP_PS)
}

/// Side-pin ramp of a sequence for a maximum step, and the slot between ramp starts, which is also
/// the first ramp's offset from the clock corner before it. SDFHx2 at tt (5 ps, 92.16 fF) stopped
/// with a timestep too small in the middle of 25 ps side ramps at a 5 ps step and ran with 50 ps
/// ramps, so a ramp spans at least ten steps. With a 2.5 ps step it stopped where a side ramp began
/// exactly on a clock corner. At ff (56.6 ps, 65.2 fF) it stopped 3.5 ps after D and SI ended
/// their ramps together, and at tt_m40c (20 ps, 92.16 fF) 7.6 ps after they ended 1.5 ps apart, so
/// the pins of one change ramp one after the other. A slot of 0.3 steps keeps the ends of every
/// ramp off the step lattice of the breakpoint before, at the quarter step too.
pub fn side_ramp_ps(step: f64) -> (f64, f64) {
    (DATA_RAMP_PS.max(10.0 * step) + 0.3 * step, 0.3 * step)
}

/// A PWL alter line from (time in ps, level) corners.
fn pwl_alter(source: &str, corners: &[(f64, f64)]) -> String {
    let values: Vec<String> = corners.iter().map(|(time, level)| format!("{} {level}", spice_ps(*time))).collect();
    format!("alter @{source}[pwl] = [ {} ]", values.join(" "))
}

/// Alters, saves, stop time and windows of a cycle sequence.
///
/// Side pins move as soon as the clock's ramp before them has ended, which leaves the whole flat
/// part of the phase to settle before the next clock edge. A change in the low phase follows the
/// fall ramp, and a change while high follows the rise ramp, when the latch of a clock gate has
/// closed. No change disables a clock gate before a measured fall, so a change inside a fall
/// window moves no charge at the output.
fn sequence_plan(
    sequence: &Sequence,
    vdd: f64,
    ramp: f64,
    settle: f64,
    step: f64,
    nudge: f64,
) -> Result<(Vec<String>, Vec<String>, f64, Vec<Window>)> {
    let Sequence { clock, output, side, high, low, cycles } = sequence;
    if cycles.is_empty() {
        bail!("a sequence needs at least one cycle");
    }
    if !(*high >= 1.0 && *low >= 1.0) {
        bail!("clock phases of {high} and {low} settle times are shorter than one");
    }
    if let Some(cycle) = cycles.iter().find(|cycle| {
        cycle.before_rise.len() != side.len() || cycle.while_high.as_ref().is_some_and(|levels| levels.len() != side.len())
    }) {
        bail!("a cycle sets {} levels for {} side pins", cycle.before_rise.len(), side.len());
    }
    let t0 = FIRST_EDGE_PS;
    let (high, low) = (high * settle, low * settle);
    let period = high + low;
    let rise_at = |k: usize| t0 + k as f64 * period;
    let fall_at = |k: usize| rise_at(k) + high;
    let level = |on: bool| if on { vdd } else { 0.0 };
    let (side_ramp, offset) = side_ramp_ps(step);

    // change times: (start of the side ramp, cycle, while high)
    let mut changes = Vec::new();
    for (k, cycle) in cycles.iter().enumerate() {
        if k > 0 {
            changes.push((fall_at(k - 1) + ramp + offset, k, false));
        }
        if cycle.while_high.is_some() {
            changes.push((rise_at(k) + ramp + offset, k, true));
        }
    }

    // side pins: the first cycle's levels from 0 s, then one ramp a change, pins that rise before
    // pins that fall, each starting one slot after the ramp before it has ended
    let mut levels: Vec<bool> = cycles[0].before_rise.clone();
    let mut corners: Vec<Vec<(f64, f64)>> = levels.iter().map(|&on| vec![(0.0, level(on))]).collect();
    for &(start, k, while_high) in &changes {
        let next = match (&cycles[k].while_high, while_high) {
            (Some(high_levels), true) => high_levels,
            _ => &cycles[k].before_rise,
        };
        let moving = (0..side.len()).filter(|&i| next[i] && !levels[i]).chain((0..side.len()).filter(|&i| !next[i] && levels[i]));
        let mut end = start;
        for (slot, index) in moving.enumerate() {
            let begin = start + nudge + slot as f64 * (side_ramp + offset);
            corners[index].push((begin, level(levels[index])));
            corners[index].push((begin + side_ramp, level(next[index])));
            end = begin + side_ramp;
        }
        let limit = if while_high { fall_at(k) } else { rise_at(k) };
        if end > limit {
            bail!("side pins of cycle {k} would still move at {end:.3} ps, past the clock edge at {limit:.3} ps");
        }
        levels.clone_from(next);
    }
    let mut alters = vec![pulse_alter(&format!("v{}", clock.to_lowercase()), vdd, t0, ramp, ramp, high - ramp, period)];
    for (pin, corners) in side.iter().zip(&corners) {
        alters.push(pwl_alter(&format!("v{}", pin.to_lowercase()), corners));
    }

    // each measured edge for one settle time from the start of its clock ramp
    let clock_node = clock.to_lowercase();
    let node = output.to_lowercase();
    let mut windows = Vec::new();
    for (k, cycle) in cycles.iter().enumerate() {
        if let Some(measured) = &cycle.rise {
            let start = rise_at(k);
            windows.push(window(&clock_node, &node, (Edge::Rise, measured.output_edge), start, start + settle, measured.side.clone()));
        }
        if let Some(measured) = &cycle.fall {
            let start = fall_at(k);
            windows.push(window(&clock_node, &node, (Edge::Fall, measured.output_edge), start, start + settle, measured.side.clone()));
        }
    }
    let Some(stop) = windows.iter().map(|w| w.edge.end * 1e12).reduce(f64::max) else {
        bail!("a sequence measures no edge");
    };
    let mut saves = vec![clock_node];
    saves.extend(side.iter().map(|pin| pin.to_lowercase()));
    saves.push(node);
    Ok((alters, saves, stop, windows))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::record::{grid, CAPACITANCE_SLEW_PS, FIT_LOADS_FF, FIT_SLEWS_PS, UNSEEN_SLEWS_PS};

    pub(crate) fn job(stimulus: Stimulus) -> Job {
        Job {
            id: "test".into(),
            cell: "DFFHQNx1_ASAP7_75t_R".into(),
            corner: "tt".into(),
            vdd: 0.7,
            settle_factor: 1.0,
            deck: PathBuf::from("unused.sp"),
            run_dir: PathBuf::from("unused"),
            osdi: PathBuf::from("unused.osdi"),
            thresholds: Thresholds::both_edges(50.0, 10.0, 90.0),
            stimulus,
            points: Vec::new(),
            point_limit_multiple: POINT_LIMIT_MULTIPLE,
            first_rung: 0,
            cache: None,
            settle_scale: 1.0,
            mismatch: None,
            constraint: None,
        }
    }

    pub(crate) fn flop() -> Stimulus {
        Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true }
    }

    #[test]
    fn flop_windows_follow_a_cycle_writing_the_opposite_value() {
        let job = job(flop());
        let point = PointSpec { slew_ps: 80.0, load_ff: 11.52 };
        let plan = plan(&job, &point, 0).unwrap();
        let settle = settle_ps(1.0, 80.0, 11.52);

        // stored one: QN falls at the second clock edge; stored zero: QN rises at the third
        assert_eq!(plan.windows[0].edge.output_edge, Edge::Fall);
        assert_eq!(plan.windows[1].edge.output_edge, Edge::Rise);
        let first = plan.windows[0].edge.start * 1e12;
        assert!((first - (FIRST_EDGE_PS + 2.0 * settle)).abs() < 1e-6);

        // windows do not overlap and each lasts one settle time
        for window in &plan.windows {
            assert!(((window.edge.end - window.edge.start) * 1e12 - settle).abs() < 1e-6);
        }
        assert!(plan.windows[0].edge.end <= plan.windows[1].edge.start);

        // data moves half a settle time before each measured edge, outside both windows
        let data = &plan.alters[2];
        assert!(data.contains(&format!("{:.4}p", FIRST_EDGE_PS + 1.5 * settle)), "{data}");
    }

    #[test]
    fn non_inverting_flop_swaps_edges() {
        let mut stimulus = flop();
        if let Stimulus::Flop { inverting, .. } = &mut stimulus {
            *inverting = false;
        }
        let plan = plan(&job(stimulus), &PointSpec { slew_ps: 20.0, load_ff: 2.88 }, 0).unwrap();
        assert_eq!(plan.windows[0].edge.output_edge, Edge::Rise);
        assert_eq!(plan.windows[1].edge.output_edge, Edge::Fall);
    }

    #[test]
    fn charge_windows_run_from_each_ramp_to_the_next_edge() {
        let job = job(Stimulus::Capacitance { pin: "CLK".into() });
        let plan = plan(&job, &PointSpec { slew_ps: CAPACITANCE_SLEW_PS, load_ff: 1.0 }, 0).unwrap();
        let settle = settle_ps(1.0, CAPACITANCE_SLEW_PS, 1.0);
        let t0 = FIRST_EDGE_PS + settle;
        assert_eq!(plan.alters, [format!("alter @vclk[pulse] = [ 0 0.7 {t0:.4}p 25.0000p 25.0000p 125.0000p 600.0000p ]")]);
        assert_eq!(plan.tran, "tran 1p 512.0000p 0 1.0000p uic");

        let edges: Vec<(Edge, f64, f64, f64)> =
            plan.charges.iter().map(|c| (c.edge, c.start * 1e12, c.ramp_end * 1e12, c.end * 1e12)).collect();
        let expected = [(Edge::Rise, 210.0, 235.0, 360.0), (Edge::Fall, 360.0, 385.0, 510.0)];
        for ((edge, start, ramp_end, end), (want_edge, want_start, want_ramp_end, want_end)) in edges.iter().zip(expected) {
            assert_eq!(*edge, want_edge);
            for (value, want) in [(start, want_start), (ramp_end, want_ramp_end), (end, want_end)] {
                assert!((value - want).abs() < 1e-9, "{edges:?}");
            }
        }
        assert_eq!(plan.charges.len(), 2);
        assert!(plan.charges.iter().all(|c| c.source == "vclk#branch" && c.rule == measure::CHARGE_SETTLE));
        assert_eq!(plan.saves, ["clk", "vclk#branch"]);
    }

    #[test]
    fn rungs_change_the_analysis() {
        let job = job(flop());
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        let plans: Vec<Plan> = (0..RUNGS.len()).map(|rung| plan(&job, &point, rung).unwrap()).collect();

        // nudge, then a quarter step at the nudged stop, then gear with both
        assert_eq!(plans[0].tran, "tran 1p 1022.0000p 0 1.0000p uic");
        assert_eq!(plans[1].tran, "tran 1p 1022.3700p 0 1.0000p uic");
        assert_eq!(plans[2].tran, "tran 1p 1022.3700p 0 0.2500p uic");
        assert_eq!(plans[3].tran, plans[2].tran);
        for plan in &plans[..3] {
            assert!(plan.options.is_empty(), "{:?}", plan.options);
        }
        assert_eq!(plans[3].options, ["option method=gear"]);
        assert!(plan(&job, &point, RUNGS.len()).is_err());
    }

    #[test]
    fn nudge_moves_data_and_stop_only() {
        let point = PointSpec { slew_ps: 56.6, load_ff: 65.2 };
        let stimuli = [
            (flop(), true),
            (latch(Edge::Fall), true),
            (Stimulus::Inverter { input: "A".into(), output: "Y".into() }, false),
        ];
        for (stimulus, clocked) in stimuli {
            let job = job(stimulus);
            let (nominal, nudged) = (plan(&job, &point, 0).unwrap(), plan(&job, &point, 1).unwrap());
            assert_eq!(nominal.windows, nudged.windows);
            assert!(((nudged.steps - nominal.steps) * 5.0 - NUDGE_PS).abs() < 1e-9);

            // the clock, or an inverter's input, stays; data starts later by the nudge
            let pulses: Vec<(&String, &String)> =
                nominal.alters.iter().zip(&nudged.alters).filter(|(a, _)| a.contains("[pulse]")).collect();
            assert_eq!(pulses[0].0, pulses[0].1);
            if clocked {
                let (before, after) = (pulse_corners(pulses[1].0, 1e5), pulse_corners(pulses[1].1, 1e5));
                assert!(((after[0].0 - before[0].0) - NUDGE_PS).abs() < 1e-9, "{pulses:?}");
                assert!(((after[1].0 - after[0].0) - (before[1].0 - before[0].0)).abs() < 1e-9);
            } else {
                assert_eq!(pulses.len(), 1);
            }
        }
    }

    // every stimulus kind, with whether its third alter line is a data edge of its own
    fn stimuli() -> Vec<(Stimulus, bool)> {
        vec![
            (flop(), true),
            (latch(Edge::Rise), true),
            (latch(Edge::Fall), true),
            (
                Stimulus::Transparent { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverting: false, enable_high: true },
                false,
            ),
            (Stimulus::Inverter { input: "A".into(), output: "Y".into() }, false),
            (Stimulus::Capacitance { pin: "A".into() }, false),
        ]
    }

    #[test]
    fn retry_moves_data_and_stop_only() {
        let point = PointSpec { slew_ps: 56.6, load_ff: 65.2 };
        for (stimulus, clocked) in stimuli() {
            let job = job(stimulus);
            for rung in [2, 3] {
                let first = plan(&job, &point, rung).unwrap();
                assert_eq!(plan_retry(&job, &point, rung, 0).unwrap(), first);
                for retry in 1..=retries(rung) {
                    let moved = RETRY_MOVES_PS[retry - 1];
                    let again = plan_retry(&job, &point, rung, retry).unwrap();
                    assert_eq!((&again.windows, &again.charges), (&first.windows, &first.charges), "{:?}", job.stimulus);
                    assert_eq!((&again.saves, &again.options), (&first.saves, &first.options));
                    assert!(((again.stop - first.stop) * 1e12 - moved).abs() < 1e-9, "retry {retry}");
                    let step = |plan: &Plan| plan.tran.rsplit(' ').nth(1).unwrap().to_string();
                    assert_eq!(step(&again), step(&first));

                    // the load and the clock, or the swept input, stay; data starts later by the move
                    let changed: Vec<usize> = (0..first.alters.len()).filter(|&i| first.alters[i] != again.alters[i]).collect();
                    if clocked {
                        assert_eq!(changed, [2], "{:?}", again.alters);
                        let (before, after) = (pulse_corners(&first.alters[2], 1e5), pulse_corners(&again.alters[2], 1e5));
                        for (b, a) in before.iter().zip(&after) {
                            assert!((a.0 - b.0 - moved).abs() < 1e-9 && (a.1 - b.1 - moved).abs() < 1e-9, "{a:?} {b:?}");
                        }
                    } else {
                        assert!(changed.is_empty(), "{:?}", again.alters);
                    }
                }
            }
        }
    }

    pub(crate) fn dffhqnx3_at_0p60v() -> (Job, PointSpec) {
        let mut job = job(flop());
        job.vdd = 0.6;
        job.settle_factor = settle_factor("tt", 0.6, 25.0);
        (job, PointSpec { slew_ps: 56.396, load_ff: 65.2 })
    }

    #[test]
    fn breakpoints_are_the_source_corners_and_the_stop() {
        let (job, point) = dffhqnx3_at_0p60v();
        let plan = plan(&job, &point, 2).unwrap();
        let mut times: Vec<f64> = plan.breakpoints().unwrap().iter().map(|t| (t * 1e16).round() / 1e4).collect();
        times.sort_by(f64::total_cmp);

        // clock every 6608 ps from 60 ps, data every 13216 ps from 5016.37 ps, stop at 16582.37 ps
        // inside the third falling clock ramp
        let mut expected = vec![13276.0, 13346.495, 16580.0, 16582.37];
        for start in [60.0, 6668.0] {
            expected.extend([start, start + 70.495, start + 3304.0, start + 3304.0 + 70.495]);
        }
        expected.extend([5016.37, 5041.37, 11624.37, 11649.37]);
        expected.sort_by(f64::total_cmp);
        assert_eq!(times, expected);

        // a pwl source gives its times, the load line nothing
        let mut pwl = plan.clone();
        pwl.alters = vec!["alter cload = 65.2f".into(), "alter @vse[pwl] = [ 0 0 100p 0 125.5p 0.6 1n 0.6 ]".into()];
        pwl.stop = 1.2e-9;
        let mut times = pwl.breakpoints().unwrap();
        times.sort_by(f64::total_cmp);
        assert_eq!(times, [0.0, 100e-12, 125.5e-12, 1e-9, 1.2e-9]);
    }

    #[test]
    fn garbled_source_line_fails_the_breakpoints() {
        let (job, point) = dffhqnx3_at_0p60v();
        let plan = plan(&job, &point, 2).unwrap();
        for line in [
            "alter @vd[pulse] = [ 0 0.6 5016.3700p 25.0000p ]",
            "alter @vd[pulse] = [ 0 0.6 5016.3700p 25.0000p 25.0000p 6583.0000p 0 ]",
            "alter @vd[pulse] = [ 0 0.6 5016.37x 25p 25p 6583p 13216p ]",
            "alter @vd[pulse] = [ 0 0.6 5016.37p 25p 25p 6583p inf ]",
            "alter @vd[pulse] 0 0.6 5016.37p 25p 25p 6583p 13216p",
            "alter @vse[pwl] = [ 0 0 100p ]",
            "alter @vse[pwl] = [ ]",
        ] {
            let mut garbled = plan.clone();
            garbled.alters[2] = line.into();
            assert!(garbled.breakpoints().is_err(), "{line}");
        }
    }

    #[test]
    fn maximum_step_stops_at_five_ps() {
        let job = job(latch(Edge::Rise));
        let heavy = plan(&job, &PointSpec { slew_ps: 5.0, load_ff: 92.16 }, 0).unwrap();
        assert!(heavy.tran.ends_with(" 5.0000p uic"), "{}", heavy.tran);
        assert!(plan(&job, &PointSpec { slew_ps: 5.0, load_ff: 92.16 }, 2).unwrap().tran.ends_with(" 1.2500p uic"));
        let light = plan(&job, &PointSpec { slew_ps: 5.0, load_ff: 0.72 }, 0).unwrap();
        assert!(light.tran.ends_with(" 1.0000p uic"), "{}", light.tran);

        // the quarter step divides the clamped one, at the floor too
        let light = plan(&job, &PointSpec { slew_ps: 5.0, load_ff: 0.72 }, 2).unwrap();
        assert!(light.tran.ends_with(" 0.2500p uic"), "{}", light.tran);
    }

    #[test]
    fn point_limit_follows_stop_over_step() {
        let job = job(flop());
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        let nominal = plan(&job, &point, 0).unwrap();
        assert_eq!(nominal.steps, 1022.0);
        assert_eq!(nominal.point_limit, (POINT_LIMIT_MULTIPLE * 1022.0).round() as usize);
        let smaller = plan(&job, &point, 2).unwrap();
        assert!((smaller.steps - 4.0 * 1022.37).abs() < 1e-9, "{}", smaller.steps);
        assert_eq!(plan(&job, &point, 3).unwrap().point_limit, smaller.point_limit);

        // a heavy load runs longer at a larger step
        let heavy = plan(&job, &PointSpec { slew_ps: 20.0, load_ff: 46.08 }, 0).unwrap();
        let settle = settle_ps(1.0, 20.0, 46.08);
        let expected = (FIRST_EDGE_PS + 5.0 * settle + STOP_MARGIN_PS) / (settle / 300.0);
        assert!((heavy.steps - expected).abs() < 1e-9, "{} against {expected}", heavy.steps);
    }

    #[test]
    fn multiple_of_a_count_over_steps_gives_that_count() {
        let mut job = job(flop());
        for point in grid(&FIT_SLEWS_PS, &FIT_LOADS_FF) {
            for rung in 0..RUNGS.len() {
                let steps = plan(&job, &point, rung).unwrap().steps;
                for count in [1, 870, 871, 872, 4144, 4145, 4146, 400_000] {
                    job.point_limit_multiple = count as f64 / steps;
                    assert_eq!(plan(&job, &point, rung).unwrap().point_limit, count, "{point:?} rung {rung}");
                }
            }
        }
    }

    #[test]
    fn bad_limit_multiple_fails() {
        let mut job = job(flop());
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        for multiple in [0.0, -2.0, f64::NAN, f64::INFINITY] {
            job.point_limit_multiple = multiple;
            assert!(plan(&job, &point, 0).is_err(), "multiple {multiple}");
        }
    }

    #[test]
    fn job_without_a_multiple_takes_the_constant() {
        let mut value = serde_json::to_value(job(flop())).unwrap();
        value.as_object_mut().unwrap().remove("point_limit_multiple");
        let read: Job = serde_json::from_value(value.clone()).unwrap();
        assert_eq!(read.point_limit_multiple, POINT_LIMIT_MULTIPLE);

        value["point_limit_multiple"] = "two".into();
        assert!(serde_json::from_value::<Job>(value).is_err());
    }

    #[test]
    fn settle_grows_with_slew_and_load() {
        assert!(settle_ps(1.0, 320.0, 0.72) > settle_ps(1.0, 5.0, 0.72));
        assert!(settle_ps(1.0, 5.0, 46.08) > settle_ps(1.0, 5.0, 0.72));
        assert!(settle_factor("ss", 0.63, 100.0) > settle_factor("tt", 0.7, 25.0));
        assert!(settle_factor("ff", 0.77, 0.0) >= 1.0);
        assert!(settle_factor("tt", 0.8, 25.0) >= 1.0);
    }

    #[test]
    fn bad_point_fails() {
        let job = job(flop());
        assert!(plan(&job, &PointSpec { slew_ps: 0.0, load_ff: 1.0 }, 0).is_err());
        assert!(plan(&job, &PointSpec { slew_ps: 5.0, load_ff: -1.0 }, 0).is_err());
    }

    pub(crate) fn latch(opening: Edge) -> Stimulus {
        Stimulus::Latch { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverting: false, opening }
    }

    // time in ps of every corner of a pulse alter line, from its first edge on
    fn pulse_corners(alter: &str, until: f64) -> Vec<(f64, f64)> {
        let inner = alter.split('[').nth(2).unwrap().trim_end_matches(']');
        let values: Vec<f64> = inner
            .split_whitespace()
            .map(|value| value.strip_suffix('p').map_or_else(|| value.parse::<f64>().unwrap() * 1e12, |ps| ps.parse().unwrap()))
            .collect();
        let (delay, rise, fall, width, period) = (values[2], values[3], values[4], values[5], values[6]);
        let mut corners = Vec::new();
        let mut start = delay;
        while start < until {
            corners.push((start, start + rise));
            corners.push((start + rise + width, start + rise + width + fall));
            start += period;
        }
        corners
    }

    #[test]
    fn latch_data_moves_only_while_closed() {
        for opening in [Edge::Rise, Edge::Fall] {
            let job = job(latch(opening));
            for point in grid(&FIT_SLEWS_PS, &[0.72, 92.16]) {
                let plan = plan(&job, &point, 0).unwrap();
                let settle = settle_ps(1.0, point.slew_ps, point.load_ff);
                let stop = plan.windows[1].edge.end * 1e12;
                let clock = pulse_corners(&plan.alters[1], stop);
                let data = pulse_corners(&plan.alters[2], stop);

                // every data edge lies between the end of a closing ramp and the next opening
                for (start, end) in data {
                    let closing = clock.iter().skip(1).step_by(2).filter(|c| c.1 <= start).last();
                    let opening_after = clock.iter().step_by(2).find(|c| c.0 >= end);
                    let (Some(closing), Some(opening_after)) = (closing, opening_after) else {
                        panic!("{point:?}: data edge at {start} ps is not inside a closed phase")
                    };
                    assert!(start - closing.1 >= 0.5 * (settle - DATA_RAMP_PS) - 1e-6, "{point:?}");
                    assert!(opening_after.0 - end >= 0.5 * (settle - DATA_RAMP_PS) - 1e-6, "{point:?}");
                }

                // measured at the second and third opening, each for a settle time
                for (window, (corner, output_edge)) in plan.windows.iter().zip([(clock[2], Edge::Rise), (clock[4], Edge::Fall)]) {
                    assert_eq!(window.edge.input_edge, opening);
                    assert_eq!(window.edge.output_edge, output_edge);
                    assert!((window.edge.start * 1e12 - corner.0).abs() < 1e-6);
                    assert!(((window.edge.end - window.edge.start) * 1e12 - settle).abs() < 1e-6);
                }
                assert_eq!(plan.windows[0].side, "D=1");
                assert_eq!(plan.windows[1].side, "D=0");
            }
        }
    }

    #[test]
    fn latch_clock_levels_follow_the_opening_edge() {
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        let high = plan(&job(latch(Edge::Rise)), &point, 0).unwrap();
        let low = plan(&job(latch(Edge::Fall)), &point, 0).unwrap();
        assert!(high.alters[1].starts_with("alter @vclk[pulse] = [ 0 0.7 "), "{}", high.alters[1]);
        assert!(low.alters[1].starts_with("alter @vclk[pulse] = [ 0.7 0 "), "{}", low.alters[1]);
        assert_eq!(high.alters[2], low.alters[2]);
    }

    #[test]
    fn transparent_latch_holds_the_clock_and_moves_data() {
        for (enable_high, level, side) in [(true, "0.7", "CLK=1"), (false, "0", "CLK=0")] {
            let stimulus =
                Stimulus::Transparent { clock: "CLK".into(), data: "D".into(), output: "Q".into(), inverting: false, enable_high };
            let plan = plan(&job(stimulus), &PointSpec { slew_ps: 80.0, load_ff: 11.52 }, 0).unwrap();
            assert_eq!(plan.alters[1], format!("alter @vclk[pulse] = [ {level} {level} 0 1p 1p 1 2 ]"));
            assert!(plan.alters[2].starts_with("alter @vd[pulse] = [ 0 0.7 "), "{}", plan.alters[2]);
            let edges: Vec<(Edge, Edge)> = plan.windows.iter().map(|w| (w.edge.input_edge, w.edge.output_edge)).collect();
            assert_eq!(edges, [(Edge::Rise, Edge::Rise), (Edge::Fall, Edge::Fall)]);
            assert!(plan.windows.iter().all(|w| w.input == "d" && w.output == "q" && w.side == side));
            assert_eq!(plan.saves, ["clk", "d", "q"]);
        }
    }

    // stimulus of a shipped cell's first arc
    pub(crate) fn shipped(cell: &str) -> Stimulus {
        let spec = crate::cell::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells"), cell).unwrap();
        crate::flow::stimulus(&spec, &spec.arcs[0]).unwrap()
    }

    // level of a pwl alter line at `time` ps, and its ramps as (start, end) in ps
    fn pwl_corners(alter: &str) -> Vec<(f64, f64)> {
        let inner = alter.split('[').nth(2).unwrap().trim_end_matches(']');
        let values: Vec<&str> = inner.split_whitespace().collect();
        values.chunks(2).map(|pair| (pair[0].trim_end_matches('p').parse().unwrap(), pair[1].parse().unwrap())).collect()
    }

    fn pwl_level(corners: &[(f64, f64)], time: f64) -> f64 {
        let mut level = corners[0].1;
        for pair in corners.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if time >= t1 {
                level = v1;
            } else if time > t0 {
                level = v0 + (v1 - v0) * (time - t0) / (t1 - t0);
            }
        }
        level
    }

    fn pwl_ramps(corners: &[(f64, f64)]) -> Vec<(f64, f64)> {
        corners.windows(2).filter(|pair| pair[0].1 != pair[1].1).map(|pair| (pair[0].0, pair[1].0)).collect()
    }

    // side levels named in a label, at a time
    fn side_at(plan: &Plan, side: &[String], time: f64) -> String {
        side.iter()
            .enumerate()
            .map(|(index, pin)| {
                let level = pwl_level(&pwl_corners(&plan.alters[2 + index]), time);
                assert!(level == 0.0 || level == 0.7, "{pin} at {time} ps is mid-ramp ({level})");
                format!("{pin}={}", u8::from(level > 0.35))
            })
            .collect::<Vec<_>>()
            .join(" ")
    }

    fn sequence_points() -> Vec<(f64, PointSpec)> {
        let mut points = Vec::new();
        for factor in [1.0, 1.6] {
            for point in grid(&FIT_SLEWS_PS, &[1.44, 92.16]).into_iter().chain(grid(&UNSEEN_SLEWS_PS, &[16.3])) {
                points.push((factor, point));
            }
        }
        points
    }

    #[test]
    fn clock_gate_states_and_their_windows() {
        let stimulus = shipped("ICGx2_ASAP7_75t_R");
        let Stimulus::Cycles(sequence) = &stimulus else { panic!("{stimulus:?}") };
        assert_eq!(sequence.side, ["ENA", "SE"]);
        for (factor, point) in sequence_points() {
            let mut job = job(stimulus.clone());
            job.settle_factor = factor;
            let plan = plan(&job, &point, 0).unwrap();
            let settle = settle_ps(factor, point.slew_ps, point.load_ff);
            let ramp = point.slew_ps / 0.8;
            let clock = pulse_corners(&plan.alters[1], plan.windows.last().unwrap().edge.end * 1e12);
            let rises: Vec<f64> = clock.iter().step_by(2).map(|c| c.0).collect();
            let falls: Vec<f64> = clock.iter().skip(1).step_by(2).map(|c| c.0).collect();

            // the latch holds a one from power-up
            assert_eq!(side_at(&plan, &sequence.side, 0.0), "ENA=1 SE=1");

            // three enabled rises and falls, then the fall of the disabled state holding one
            let measured: Vec<(Edge, &str)> = plan.windows.iter().map(|w| (w.edge.output_edge, w.side.as_str())).collect();
            assert_eq!(
                measured,
                [
                    (Edge::Rise, "ENA=0 SE=1"),
                    (Edge::Fall, "ENA=0 SE=1"),
                    (Edge::Rise, "ENA=1 SE=0"),
                    (Edge::Fall, "ENA=1 SE=0"),
                    (Edge::Rise, "ENA=1 SE=1"),
                    (Edge::Fall, "ENA=1 SE=1"),
                    (Edge::Fall, "ENA=0 SE=0"),
                ]
            );
            for window in &plan.windows {
                let start = window.edge.start * 1e12;
                let edge_list = if window.edge.input_edge == Edge::Rise { &rises } else { &falls };
                assert!(edge_list.iter().any(|t| (t - start).abs() < 1e-6), "{point:?}: window at {start} ps");
                assert!(((window.edge.end - window.edge.start) * 1e12 - settle).abs() < 1e-6);
                assert_eq!(side_at(&plan, &sequence.side, start), window.side, "{point:?} at {start} ps");
            }

            // the held one: enabled at its rise, disabled before its fall
            let hold = plan.windows.last().unwrap().edge.start * 1e12;
            let hold_rise = rises.iter().rev().find(|&&t| t < hold).unwrap();
            assert_ne!(side_at(&plan, &sequence.side, *hold_rise), "ENA=0 SE=0");

            // side ramps start in slots after the clock ramp before them and end clear of the next
            // clock edge; only the drop while high disables the gate
            let (side_ramp, slot) = side_ramp_ps(nominal_step(settle));
            let mut starts = Vec::new();
            for index in 0..2 {
                for (start, end) in pwl_ramps(&pwl_corners(&plan.alters[2 + index])) {
                    assert!((end - start - side_ramp).abs() < 2e-4, "{point:?}: ramp {start} to {end} ps");
                    starts.push((start, index));
                }
            }
            starts.sort_by(|a, b| a.0.total_cmp(&b.0));
            for (start, index) in &starts {
                let clock_high = rises.iter().zip(&falls).find(|(r, f)| **r <= *start && *start < **f);
                let (corner, next) = match clock_high {
                    Some((rise, fall)) => (rise + ramp, *fall),
                    None => (falls.iter().rev().find(|&&t| t <= *start).unwrap() + ramp, *rises.iter().find(|&&t| t > *start).unwrap()),
                };
                let first = (start - corner - slot).abs() < 2e-4;
                let second = (start - corner - 2.0 * slot - side_ramp).abs() < 2e-4;
                assert!(first || second, "{point:?}: pin {index} at {start} ps");
                assert!(corner + 2.0 * (slot + side_ramp) < next, "{point:?}: ramps past the clock edge at {next} ps");
                let settled = side_at(&plan, &sequence.side, corner + 2.0 * (slot + side_ramp) + 1e-3);
                if clock_high.is_some() {
                    assert_eq!(settled, "ENA=0 SE=0");
                } else {
                    assert_ne!(settled, "ENA=0 SE=0", "{point:?}: disabled in a low phase at {start} ps");
                }
            }

            // in the swap from SE to ENA, ENA rises before SE falls
            let swap: Vec<&(f64, usize)> = starts
                .iter()
                .filter(|(start, _)| starts.iter().any(|(other, _)| (other - start).abs() < side_ramp + 1.5 * slot && other != start))
                .collect();
            assert_eq!(swap.iter().map(|(_, index)| *index).collect::<Vec<_>>(), [0, 1], "{point:?}: {starts:?}");
        }
    }

    #[test]
    fn flop_states_alternate_the_stored_value() {
        let stimulus = shipped("SDFHx2_ASAP7_75t_R");
        let Stimulus::Cycles(sequence) = &stimulus else { panic!("{stimulus:?}") };
        let next_state = crate::logic::parse("(SE & SI) | (!SE & D)").unwrap();
        for (factor, point) in sequence_points() {
            let mut job = job(stimulus.clone());
            job.settle_factor = factor;
            let plan = plan(&job, &point, 0).unwrap();
            let ramp = point.slew_ps / 0.8;
            let clock = pulse_corners(&plan.alters[1], plan.windows.last().unwrap().edge.end * 1e12);
            let rises: Vec<f64> = clock.iter().step_by(2).map(|c| c.0).collect();
            let falls: Vec<f64> = clock.iter().skip(1).step_by(2).map(|c| c.0).collect();

            // eight edges at rises 1 to 8, QN falling on a stored one and rising on a zero
            assert_eq!(plan.windows.len(), 8);
            let mut states = Vec::new();
            for (k, window) in plan.windows.iter().enumerate() {
                let start = window.edge.start * 1e12;
                assert!((start - rises[k + 1]).abs() < 1e-6);
                assert_eq!(window.edge.output_edge, if k % 2 == 0 { Edge::Fall } else { Edge::Rise });
                let label = side_at(&plan, &sequence.side, start);
                assert_eq!(label, window.side);
                let levels: Vec<(&str, bool)> =
                    label.split(' ').map(|pair| (&pair[..pair.len() - 2], pair.ends_with('1'))).collect();
                assert_eq!(next_state.evaluate(&levels).unwrap(), k % 2 == 0, "{label}");
                states.push(label);
            }
            states.sort();
            states.dedup();
            assert_eq!(states.len(), 8);

            // edge 0 stores a zero
            let first: Vec<(&str, bool)> = [("SE", false), ("D", false), ("SI", false)].to_vec();
            assert_eq!(side_at(&plan, &sequence.side, rises[0]), "SE=0 D=0 SI=0");
            assert!(!next_state.evaluate(&first).unwrap());

            // side ramps between the end of a fall ramp and the next rise, one pin at a time
            let mut all = Vec::new();
            for index in 0..3 {
                for (start, end) in pwl_ramps(&pwl_corners(&plan.alters[2 + index])) {
                    let fall = falls.iter().rev().find(|&&t| t <= start).unwrap();
                    let next = rises.iter().find(|&&t| t > start).unwrap();
                    assert!(start >= fall + ramp - 1e-6 && end < *next, "{point:?}: ramp {start} to {end} ps");
                    all.push((start, end));
                }
            }
            all.sort_by(|a, b| a.0.total_cmp(&b.0));
            assert!(all.windows(2).all(|pair| pair[1].0 > pair[0].1), "{point:?}: overlapping side ramps {all:?}");
        }
    }

    #[test]
    fn sequence_nudge_moves_side_edges_only() {
        let stimulus = shipped("ICGx2_ASAP7_75t_R");
        let point = PointSpec { slew_ps: 56.6, load_ff: 65.2 };
        let job = job(stimulus);
        let (nominal, nudged) = (plan(&job, &point, 0).unwrap(), plan(&job, &point, 1).unwrap());
        assert_eq!(nominal.windows, nudged.windows);
        assert_eq!(nominal.alters[..2], nudged.alters[..2]);
        for (before, after) in nominal.alters[2..].iter().zip(&nudged.alters[2..]) {
            let (before, after) = (pwl_corners(before), pwl_corners(after));
            assert_eq!(before[0], after[0]);
            for (b, a) in before[1..].iter().zip(&after[1..]) {
                assert!((a.0 - b.0 - NUDGE_PS).abs() < 1e-9 && a.1 == b.1, "{b:?} {a:?}");
            }
        }
    }

    #[test]
    fn garbled_sequence_fails() {
        let Stimulus::Cycles(good) = shipped("ICGx2_ASAP7_75t_R") else { panic!() };
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        let mut short = good.clone();
        short.cycles[2].before_rise.pop();
        let mut empty = good.clone();
        empty.cycles.clear();
        let mut quick = good.clone();
        quick.low = 0.5;
        let mut unmeasured = good.clone();
        for cycle in &mut unmeasured.cycles {
            cycle.rise = None;
            cycle.fall = None;
        }
        for (name, sequence) in [("short", short), ("empty", empty), ("quick", quick), ("unmeasured", unmeasured)] {
            assert!(plan(&job(Stimulus::Cycles(sequence)), &point, 0).is_err(), "{name}");
        }
    }

    // a clock gate by its logic: GCLK follows CLK while the latch, closed at each rise, holds one
    fn gate_trace(plan: &Plan) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let stop = plan.windows.last().unwrap().edge.end * 1e12;
        let clock_corners = pulse_corners(&plan.alters[1], stop + 1.0);
        let mut clock_pwl = vec![(0.0, 0.0)];
        for (k, corner) in clock_corners.iter().enumerate() {
            let (from, to) = if k % 2 == 0 { (0.0, 0.7) } else { (0.7, 0.0) };
            clock_pwl.push((corner.0, from));
            clock_pwl.push((corner.1, to));
        }
        let (ena, se) = (pwl_corners(&plan.alters[2]), pwl_corners(&plan.alters[3]));
        let (mut time, mut clock, mut gated) = (Vec::new(), Vec::new(), Vec::new());
        let mut held = false;
        let mut t = 0.0;
        while t <= stop + 0.5 {
            let level = pwl_level(&clock_pwl, t);
            if level < 0.35 {
                held = pwl_level(&ena, t) > 0.35 || pwl_level(&se, t) > 0.35;
            }
            time.push(t * 1e-12);
            clock.push(level);
            gated.push(if held { level } else { 0.0 });
            t += 0.25;
        }
        (time, clock, gated)
    }

    #[test]
    fn disabled_clock_gate_edge_fails_and_is_not_skipped() {
        let Stimulus::Cycles(mut sequence) = shipped("ICGx2_ASAP7_75t_R") else { panic!() };
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        let thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);

        // every window of the shipped sequence measures an edge of the logic model
        let plan_good = plan(&job(Stimulus::Cycles(sequence.clone())), &point, 0).unwrap();
        let (time, clock, gated) = gate_trace(&plan_good);
        for window in &plan_good.windows {
            measure::measure_edge(&time, &clock, &gated, 0.7, &window.edge, &thresholds).unwrap();
        }

        // a rise measured on a disabled cycle has no edge, and its point fails
        sequence.cycles[2].before_rise = vec![false, false];
        let plan_bad = plan(&job(Stimulus::Cycles(sequence)), &point, 0).unwrap();
        let (time, clock, gated) = gate_trace(&plan_bad);
        let failed: Vec<&Window> = plan_bad
            .windows
            .iter()
            .filter(|w| measure::measure_edge(&time, &clock, &gated, 0.7, &w.edge, &thresholds).is_err())
            .collect();
        assert!(!failed.is_empty());
        assert!(failed.iter().all(|w| w.side == "ENA=1 SE=0"), "{failed:?}");
    }
}
