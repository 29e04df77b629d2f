// Constraint runs: the stimulus of one run, and a job's points bisected in one session.

use super::bisect::{self, Bracket, Limits, RUN_LIMIT};
use super::rule::{self, CaptureWindow, Expect, Judge};
use crate::cache::{self, Cache, JobKeys, Key};
use crate::edge::Edge;
use crate::ladder::{retries, rung_step, with_retries, RUNGS};
use crate::ngspice::Session;
use crate::pool::Parent;
use crate::record::{
    CaptureRecord, CaptureRule, ConstraintJob, ConstraintKind, ConstraintPoint, ConstraintRecord, EdgeSeparation, JobResult,
    PointRecord, PointSpec,
};
use crate::stimulus::{nominal_step, settle_ps, Job, Plan, Window};
use crate::surface::{self, Sample};
use crate::sweep::{plan_vectors, run_plan, send_plan};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Clock ramp start of the first cycle, after the supply ramp of 20 ps.
const FIRST_EDGE_PS: f64 = 60.0;

/// Clock period in settle times; the clock is in each phase for half of it.
const PERIOD_SETTLES: f64 = 3.0;

/// A latch's period: open and closed for 2.5 settle times each, so that the output settles after
/// the opening edge before the earliest data edge, and the latest one settles before it opens again.
const LATCH_PERIOD_SETTLES: f64 = 5.0;

/// A flip-flop's window lasts this many settle times past its clock edge.
const WINDOW_SETTLES: f64 = 2.5;

/// A latch's window starts this many settle times before its closing edge, after the output
/// settled from the opening one and before the earliest data edge.
const LATCH_LEAD_SETTLES: f64 = 1.5;

const STOP_MARGIN_PS: f64 = 2.0;

/// Start of a later point's bracket either side of the surface fitted so far, in ps.
pub const START_HALF_WIDTH_PS: f64 = 2.0;

/// Least maximum step of a constraint run, in ps. A setup run at tt (20 by 20 ps, 0.72 fF) in batch
/// ngspice took 2.43 CPU s with a 1 ps step and 0.63 s with 2.5 ps, and its two clock-to-QN delays
/// moved by 0.015 and 0.024 ps.
pub const LEAST_STEP_PS: f64 = 2.5;

/// Maximum step of a constraint run at rung 1 and above, against the nominal one. Moving the
/// data edges, as the sweep's first rung does, would change the separation being bisected, so
/// the step lattice is moved instead.
pub const RUNG_STEP_SCALE: f64 = 0.97;

/// The same for each retry of a run that fails at a breakpoint within rungs 2 and 3.
pub const RETRY_STEP_SCALES: [f64; 3] = [0.94, 0.91, 0.88];

/// Data edges of a run: rise then fall.
pub const DATA_EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

/// Cycles of a run: the second and fourth clock edges test the rising and falling data edge, and
/// the first and third store the value opposite to the one each test edge means to leave.
const TEST_CYCLES: [usize; 2] = [1, 3];

/// Settle time of a point, from the slower of its two ramps.
pub fn settle(job: &Job, constraint: &ConstraintJob, point: &ConstraintPoint) -> f64 {
    settle_ps(job.settle_factor, point.data_slew_ps.max(point.clock_slew_ps), constraint.load_ff)
}

/// Separations the stimulus can place, in ps.
pub fn limits(rule: CaptureRule, kind: ConstraintKind, settle: f64) -> Limits {
    match (rule, kind) {
        (CaptureRule::Latch, _) | (_, ConstraintKind::Hold) => Limits { lowest: -settle, highest: settle },
        (_, ConstraintKind::Setup) => Limits { lowest: -settle, highest: 1.5 * settle },
    }
}

fn period_settles(rule: CaptureRule) -> f64 {
    match rule {
        CaptureRule::Latch => LATCH_PERIOD_SETTLES,
        CaptureRule::Flop | CaptureRule::ClockGate => PERIOD_SETTLES,
    }
}

/// Start and end of a test edge's window against its clock edge's 50 % time, in ps. A latch's
/// window ends where it opens again, since its output then moves for the next cycle. A clock
/// gate's enabled pulse is judged up to the start of the clock's fall, and a disabled cycle up to
/// the start of the next rise.
fn window_span(rule: CaptureRule, expect: Expect, settle: f64, clock_ramp: f64) -> (f64, f64) {
    let phase = 0.5 * period_settles(rule) * settle;
    match (rule, expect) {
        (CaptureRule::Flop, _) => (-0.5 * clock_ramp, WINDOW_SETTLES * settle),
        (CaptureRule::ClockGate, Expect::Switch(_)) => (-0.5 * clock_ramp, phase - 0.5 * clock_ramp),
        (CaptureRule::ClockGate, Expect::Stay(_)) => (-0.5 * clock_ramp, 2.0 * phase - 0.5 * clock_ramp),
        (CaptureRule::Latch, _) => (-LATCH_LEAD_SETTLES * settle, phase - 0.5 * clock_ramp),
    }
}

/// The first bracket: data from one settle time before the clock edge to half one after it.
pub fn first_bracket(kind: ConstraintKind, settle: f64) -> Bracket {
    match kind {
        ConstraintKind::Setup => Bracket { fail: -0.5 * settle, pass: settle },
        ConstraintKind::Hold => Bracket { fail: -settle, pass: 0.5 * settle },
    }
}

/// Separation of the reference run: the data edge one settle time away on the passing side.
pub fn reference_separation(settle: f64) -> f64 {
    settle
}

/// How a test edge is judged. Setup stores the value after the data edge and hold the one
/// before. A flip-flop's output switches to it; a latch's switches for setup and, for hold,
/// stays where it was at the close; a clock gate's pulses when enabled and stays low otherwise.
pub fn judge(constraint: &ConstraintJob, data_edge: Edge) -> Judge {
    let stored_high = match constraint.kind {
        ConstraintKind::Setup => data_edge == Edge::Rise,
        ConstraintKind::Hold => data_edge == Edge::Fall,
    };
    let high = stored_high != constraint.inverting;
    let rail = if high { Edge::Rise } else { Edge::Fall };
    match (constraint.rule, constraint.kind) {
        (CaptureRule::Flop, kind) => Judge { expect: Expect::Switch(rail), glitch_limit: kind == ConstraintKind::Hold },
        (CaptureRule::Latch, ConstraintKind::Setup) => Judge { expect: Expect::Switch(rail), glitch_limit: true },
        (CaptureRule::Latch, ConstraintKind::Hold) => Judge { expect: Expect::Stay(rail), glitch_limit: true },
        (CaptureRule::ClockGate, _) if high => Judge { expect: Expect::Switch(Edge::Rise), glitch_limit: true },
        (CaptureRule::ClockGate, _) => Judge { expect: Expect::Stay(Edge::Fall), glitch_limit: true },
    }
}

/// A latch's setup delay runs from its data edge; every other window's from the clock edge.
fn trigger(constraint: &ConstraintJob, data_edge: Edge) -> (String, Edge) {
    match (constraint.rule, constraint.kind) {
        (CaptureRule::Latch, ConstraintKind::Setup) => (constraint.pin.to_lowercase(), data_edge),
        _ => (constraint.clock.to_lowercase(), constraint.clock_edge),
    }
}

fn spice_ps(value: f64) -> String {
    format!("{value:.4}p")
}

/// Clock 50 % times of the four cycles, in ps.
fn clock_edges(rule: CaptureRule, clock_ramp: f64, settle: f64) -> [f64; 4] {
    std::array::from_fn(|k| FIRST_EDGE_PS + 0.5 * clock_ramp + k as f64 * period_settles(rule) * settle)
}

/// Data level changes of a run as (50 % time, level), from its starting level.
fn data_changes(kind: ConstraintKind, edges: &[f64; 4], settle: f64, separations: [f64; 2]) -> (bool, Vec<(f64, bool)>) {
    let [rise, fall] = separations;
    match kind {
        ConstraintKind::Setup => (false, vec![(edges[1] - rise, true), (edges[3] - fall, false)]),
        ConstraintKind::Hold => (
            true,
            vec![
                (edges[0] + settle, false),
                (edges[1] + rise, true),
                (edges[1] + 2.0 * settle, false),
                (edges[2] + settle, true),
                (edges[3] + fall, false),
            ],
        ),
    }
}

/// Maximum step of a run at `rung` and `retry`, before rung 2 divides it by four.
pub fn step_scale(rung: usize, retry: usize) -> f64 {
    match (rung, retry) {
        (0, _) => 1.0,
        (_, 0) => RUNG_STEP_SCALE,
        (_, retry) => RETRY_STEP_SCALES[retry - 1],
    }
}

/// The plan of one run at `separations` (rise, fall) in ps.
pub fn plan_run(
    job: &Job,
    constraint: &ConstraintJob,
    point: &ConstraintPoint,
    separations: [f64; 2],
    rung: usize,
    retry: usize,
) -> Result<Plan> {
    let ConstraintPoint { data_slew_ps, clock_slew_ps } = *point;
    if !(data_slew_ps > 0.0 && clock_slew_ps > 0.0 && constraint.load_ff > 0.0) {
        bail!("point {data_slew_ps} by {clock_slew_ps} ps at {} fF is not positive", constraint.load_ff);
    }
    if rung >= RUNGS.len() {
        bail!("rung {rung} is past the last of {} rungs", RUNGS.len());
    }
    if retry > retries(rung) {
        bail!("retry {retry} is past the {} retries of rung {rung}", retries(rung));
    }
    let settle = settle(job, constraint, point);
    let limits = limits(constraint.rule, constraint.kind, settle);
    for separation in separations {
        if !(separation >= limits.lowest && separation <= limits.highest) {
            bail!("separation {separation} ps lies outside {} to {} ps", limits.lowest, limits.highest);
        }
    }
    let vdd = job.vdd;
    let clock_ramp = clock_slew_ps / 0.8;
    let data_ramp = data_slew_ps / 0.8;
    let period = period_settles(constraint.rule) * settle;
    let edges = clock_edges(constraint.rule, clock_ramp, settle);

    // clock in each phase for half a period from the start of its ramp
    let clock = constraint.clock.to_lowercase();
    let (low, high) = match constraint.clock_edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let clock_alter = format!(
        "alter @v{clock}[pulse] = [ {low} {high} {} {} {} {} {} ]",
        spice_ps(FIRST_EDGE_PS),
        spice_ps(clock_ramp),
        spice_ps(clock_ramp),
        spice_ps(0.5 * period - clock_ramp),
        spice_ps(period)
    );

    // data ramps centred on their 50 % times
    let level = |on: bool| if on { vdd } else { 0.0 };
    let (first, changes) = data_changes(constraint.kind, &edges, settle, separations);
    let mut corners = vec![(0.0, level(first))];
    let mut now = first;
    for (middle, next) in changes {
        corners.push((middle - 0.5 * data_ramp, level(now)));
        corners.push((middle + 0.5 * data_ramp, level(next)));
        now = next;
    }
    if let Some(pair) = corners.windows(2).find(|pair| pair[1].0 <= pair[0].0) {
        bail!("data ramps overlap at {:.4} ps", pair[1].0);
    }
    let data = constraint.pin.to_lowercase();
    let values: Vec<String> = corners.iter().map(|(time, value)| format!("{} {value}", spice_ps(*time))).collect();
    let data_alter = format!("alter @v{data}[pwl] = [ {} ]", values.join(" "));

    // one window around each test edge
    let output = constraint.output.to_lowercase();
    let windows: Vec<Window> = DATA_EDGES
        .iter()
        .zip(TEST_CYCLES)
        .map(|(&data_edge, cycle)| {
            let (input, input_edge) = trigger(constraint, data_edge);
            let judge = judge(constraint, data_edge);
            let (lead, lag) = window_span(constraint.rule, judge.expect, settle, clock_ramp);
            let output_edge = match judge.expect {
                Expect::Switch(edge) | Expect::Stay(edge) => edge,
            };
            Window {
                input,
                output: output.clone(),
                edge: crate::measure::EdgeWindow {
                    input_edge,
                    output_edge,
                    start: (edges[cycle] + lead) * 1e-12,
                    end: (edges[cycle] + lag) * 1e-12,
                },
                side: format!(
                    "{} {} {} {data_edge} {:?} glitch limit {}",
                    constraint.rule.as_str(),
                    constraint.kind.as_str(),
                    constraint.pin,
                    judge.expect,
                    judge.glitch_limit
                ),
            }
        })
        .collect();

    let last = windows.iter().map(|window| window.edge.end).fold(f64::NEG_INFINITY, f64::max) * 1e12;
    let stop = last + STOP_MARGIN_PS;
    let (max_step, options) = rung_step(nominal_step(settle).max(LEAST_STEP_PS) * step_scale(rung, retry), rung);
    let steps = stop / max_step;
    Ok(Plan {
        alters: vec![format!("alter cload = {}f", constraint.load_ff), clock_alter, data_alter],
        saves: vec![clock, data, output],
        options,
        tran: format!("tran 1p {} 0 {} uic", spice_ps(stop), spice_ps(max_step)),
        steps,
        point_limit: (job.point_limit_multiple * steps).round() as usize,
        stop: stop * 1e-12,
        windows,
        charges: Vec::new(),
    })
}

/// The runs of one job in its session, the cache and the ladder behind each.
struct Runner<'a> {
    session: &'a Session,
    job: &'a Job,
    constraint: &'a ConstraintJob,
    parent: &'a Parent<'a>,
    deck: String,
    cached: Option<(Cache, JobKeys)>,
    loaded: bool,
    simulated: usize,
}

struct Run {
    captures: Vec<CaptureRecord>,
    rung: usize,
    simulated: bool,
}

impl Runner<'_> {
    fn keys(&self, keys: &JobKeys, point: &ConstraintPoint, separations: [f64; 2], rung: usize) -> Result<Vec<Key>> {
        let spec = PointSpec { slew_ps: point.data_slew_ps, load_ff: self.constraint.load_ff };
        (0..=retries(rung))
            .map(|retry| {
                let plan = plan_run(self.job, self.constraint, point, separations, rung, retry)?;
                let extra = [("constraint", rule::DEFINITION.to_string()), ("clock slew", format!("{:?}", point.clock_slew_ps))];
                Ok(keys.plan_key_with(&spec, rung, &plan, &extra))
            })
            .collect()
    }

    /// One run: served from the lowest rung with an entry, else simulated up the ladder.
    fn run(&mut self, index: usize, point: &ConstraintPoint, separations: [f64; 2]) -> Result<Run> {
        if let Some((cache, keys)) = &self.cached {
            for rung in self.job.first_rung..RUNGS.len() {
                if let Some(record) = cache.lookup_first(&self.keys(keys, point, separations, rung)?)? {
                    check_captures(&record)?;
                    return Ok(Run { captures: record.captures, rung, simulated: false });
                }
            }
        }

        if !self.loaded {
            self.session.load_circuit(&self.deck)?;
            self.loaded = true;
        }
        let mut failures = Vec::new();
        for rung in self.job.first_rung..RUNGS.len() {
            let outcome = with_retries(rung, |retry| {
                self.parent.constraint_start(index, point, self.constraint.load_ff, separations, rung)?;
                self.simulated += 1;
                let outcome = self.simulate(point, separations, rung, retry);
                if outcome.is_err() {
                    let _ = self.session.command("destroy all");
                }
                Ok(outcome)
            })?;
            match outcome {
                Ok(record) => {
                    if let Some((cache, keys)) = &self.cached {
                        let key_list = self.keys(keys, point, separations, rung)?;
                        let key = key_list.get(record.retries).context("run passed past its rung's retries")?;
                        cache.store(key, &self.job.id, rung, &record)?;
                    }
                    return Ok(Run { captures: record.captures, rung, simulated: true });
                }
                Err(error) => failures.push(format!("rung {rung} ({}): {error:#}", RUNGS[rung])),
            }
        }
        bail!(
            "the run at {:.4} and {:.4} ps finished at no rung: {}",
            separations[0],
            separations[1],
            failures.join("; ")
        )
    }

    fn simulate(&self, point: &ConstraintPoint, separations: [f64; 2], rung: usize, retry: usize) -> Result<PointRecord> {
        let plan = plan_run(self.job, self.constraint, point, separations, rung, retry)?;
        send_plan(self.session, &plan, &[])?;
        let accepted_points = run_plan(self.session, &plan)?;
        let vectors = plan_vectors(self.session, &plan)?;
        let trace = |name: &str| vectors.get(name).map(Vec::as_slice).with_context(|| format!("vector {name} was not copied"));
        let time = trace("time")?;
        let mut captures = Vec::new();
        for (window, data_edge) in plan.windows.iter().zip(DATA_EDGES) {
            let capture = CaptureWindow {
                data_edge,
                trigger_edge: window.edge.input_edge,
                expect: judge(self.constraint, data_edge).expect,
                start: window.edge.start,
                end: window.edge.end,
            };
            let measured = rule::measure(time, trace(&window.input)?, trace(&window.output)?, self.job.vdd, &self.job.thresholds, &capture)
                .with_context(|| format!("{} {data_edge} window", self.constraint.kind.as_str()))?;
            captures.push(measured);
        }
        self.session.command("destroy all")?;
        Ok(PointRecord {
            slew_ps: point.data_slew_ps,
            load_ff: self.constraint.load_ff,
            accepted_points,
            edges: Vec::new(),
            capacitance_rise_ff: None,
            capacitance_fall_ff: None,
            retries: retry,
            captures,
        })
    }
}

fn check_captures(record: &PointRecord) -> Result<()> {
    let edges: Vec<Edge> = record.captures.iter().map(|capture| capture.data_edge).collect();
    if edges != DATA_EDGES {
        bail!("a cached constraint run holds windows {edges:?} where rise and fall are measured");
    }
    Ok(())
}

/// The start bracket of one edge at a later point: the surface so far, plus and minus 2 ps.
fn start_bracket(samples: &[Sample], point: &ConstraintPoint, rule: CaptureRule, kind: ConstraintKind, settle: f64) -> Bracket {
    let limits = limits(rule, kind, settle);
    match surface::predict(samples, point.data_slew_ps, point.clock_slew_ps) {
        Some(guess) if guess.is_finite() => {
            Bracket { fail: guess - START_HALF_WIDTH_PS, pass: guess + START_HALF_WIDTH_PS }.within(limits)
        }
        _ => first_bracket(kind, settle),
    }
}

/// Runs a constraint job: each point's reference run, then both edges bisected together, every
/// run through the cache and the ladder. A run that fails at every rung fails the job.
pub fn run_job(session: &Session, job: &Job, parent: &Parent) -> Result<JobResult> {
    let constraint = job.constraint.as_ref().context("the job holds no constraint")?;
    if constraint.fit_count > constraint.points.len() {
        bail!("{} fit points of {}", constraint.fit_count, constraint.points.len());
    }
    let deck = std::fs::read_to_string(&job.deck).with_context(|| format!("cannot read deck {}", job.deck.display()))?;
    let cached = match &job.cache {
        Some(dir) => {
            let ngspice = cache::ngspice_version(session)?;
            Some((Cache::new(dir), JobKeys::new(job, &deck, &ngspice)?))
        }
        None => None,
    };
    let mut runner = Runner { session, job, constraint, parent, deck, cached, loaded: false, simulated: 0 };

    let mut samples: [Vec<Sample>; 2] = [Vec::new(), Vec::new()];
    let mut records = Vec::new();
    let mut served = 0;
    for (index, point) in constraint.points.iter().enumerate() {
        let settle = settle(job, constraint, point);
        let what = format!(
            "{} {} {} at {}, {} by clock {} ps",
            job.cell,
            constraint.pin,
            constraint.kind.as_str(),
            job.corner,
            point.data_slew_ps,
            point.clock_slew_ps
        );

        // reference, then the bisection with the runs it shares
        let mut memo: BTreeMap<[u64; 2], Run> = BTreeMap::new();
        let mut highest_rung = 0;
        let mut simulated = 0;
        let mut execute = |runner: &mut Runner, separations: [f64; 2]| -> Result<Vec<CaptureRecord>> {
            let key = [separations[0].to_bits(), separations[1].to_bits()];
            if !memo.contains_key(&key) {
                let run = runner.run(index, point, separations)?;
                highest_rung = highest_rung.max(run.rung);
                simulated += usize::from(run.simulated);
                memo.insert(key, run);
            }
            Ok(memo[&key].captures.clone())
        };
        let reference = reference_separation(settle);
        let captures = execute(&mut runner, [reference, reference]).with_context(|| format!("{what}, reference run"))?;
        let judges = DATA_EDGES.map(|edge| judge(constraint, edge));
        let references: Vec<Option<f64>> = captures
            .iter()
            .zip(&judges)
            .map(|(capture, judge)| rule::reference_delay(judge, capture))
            .collect::<Result<_>>()
            .with_context(|| what.clone())?;

        let starts = if index == 0 {
            [first_bracket(constraint.kind, settle); 2]
        } else {
            [0, 1].map(|edge| {
                start_bracket(&samples[edge][..index.min(constraint.fit_count)], point, constraint.rule, constraint.kind, settle)
            })
        };
        let limit = limits(constraint.rule, constraint.kind, settle);
        let bisected = bisect::bisect(starts, [limit, limit], RUN_LIMIT - 1, |separations| {
            let captures = execute(&mut runner, separations)?;
            let mut passed = [false; 2];
            for edge in 0..2 {
                passed[edge] = rule::miss(&judges[edge], &captures[edge], references[edge])?.is_none();
            }
            Ok(passed)
        })
        .with_context(|| what.clone())?;

        let edges: Vec<EdgeSeparation> = (0..2)
            .map(|edge| EdgeSeparation {
                data_edge: DATA_EDGES[edge],
                separation_ps: bisected.brackets[edge].pass,
                failing_ps: bisected.brackets[edge].fail,
                reference_delay_ps: references[edge],
            })
            .collect();
        for (edge, found) in edges.iter().enumerate() {
            samples[edge].push(Sample {
                data_slew_ps: point.data_slew_ps,
                clock_slew_ps: point.clock_slew_ps,
                value_ps: found.separation_ps,
            });
        }
        let runs = 1 + bisected.runs;
        served += runs - simulated;
        records.push(ConstraintRecord { point: *point, settle_ps: settle, edges, runs, simulated, highest_rung });
        parent.constraint_point(index, point);
    }

    let highest = records.iter().map(|record| record.highest_rung).max().unwrap_or(0);
    Ok(JobResult {
        id: job.id.clone(),
        cell: job.cell.clone(),
        corner: job.corner.clone(),
        rung: highest,
        rung_name: RUNGS[highest].to_string(),
        rung_failures: Vec::new(),
        simulated: runner.simulated,
        served,
        points: Vec::new(),
        samples: Vec::new(),
        constraints: records,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stimulus::tests::{flop, job};

    /// Separations of a plan's data edges against their test clock edges, rise then fall, in ps,
    /// read back from its alter lines.
    fn placed_separations(plan: &Plan, kind: ConstraintKind) -> Result<[f64; 2]> {
        let numbers = |line: &str| -> Result<Vec<f64>> {
            let inside = line
                .split_once("= [")
                .and_then(|(_, rest)| rest.trim_end().strip_suffix(']'))
                .with_context(|| format!("alter line '{line}' has no list"))?;
            inside
                .split_whitespace()
                .map(|word| {
                    let value = word.strip_suffix('p').map_or(word.parse::<f64>(), |ps| ps.parse::<f64>());
                    value.with_context(|| format!("'{word}' is not a number"))
                })
                .collect()
        };
        let clock = plan.alters.iter().find(|line| line.contains("[pulse]")).context("no clock pulse")?;
        let data = plan.alters.iter().find(|line| line.contains("[pwl]")).context("no data pwl")?;
        let clock = numbers(clock)?;
        let data = numbers(data)?;
        let (delay, ramp, period) = (clock[2], clock[3], clock[6]);
        let edge = |k: usize| delay + 0.5 * ramp + k as f64 * period;
        let middle = |change: usize| 0.5 * (data[2 + 4 * change] + data[4 + 4 * change]);
        Ok(match kind {
            ConstraintKind::Setup => [edge(1) - middle(0), edge(3) - middle(1)],
            ConstraintKind::Hold => [middle(1) - edge(1), middle(4) - edge(3)],
        })
    }

    fn constraint(kind: ConstraintKind) -> ConstraintJob {
        ConstraintJob {
            kind,
            pin: "D".into(),
            clock: "CLK".into(),
            clock_edge: Edge::Rise,
            output: "QN".into(),
            rule: CaptureRule::Flop,
            inverting: true,
            load_ff: 0.72,
            points: Vec::new(),
            fit_count: 0,
        }
    }

    #[test]
    fn every_rung_and_retry_keeps_the_separations() {
        let job = job(flop());
        for kind in [ConstraintKind::Setup, ConstraintKind::Hold] {
            let constraint = constraint(kind);
            for point in [ConstraintPoint { data_slew_ps: 5.0, clock_slew_ps: 320.0 }, ConstraintPoint { data_slew_ps: 226.0, clock_slew_ps: 28.0 }] {
                let separations = [12.3456, -7.891];
                let nominal = plan_run(&job, &constraint, &point, separations, 0, 0).unwrap();
                let mut steps = Vec::new();
                for rung in 0..RUNGS.len() {
                    for retry in 0..=retries(rung) {
                        let plan = plan_run(&job, &constraint, &point, separations, rung, retry).unwrap();
                        let placed = placed_separations(&plan, kind).unwrap();
                        for (placed, asked) in placed.iter().zip(separations) {
                            assert!((placed - asked).abs() < 1e-3, "{kind:?} rung {rung} retry {retry}: {placed} for {asked}");
                        }
                        assert_eq!(plan.alters, nominal.alters, "rung {rung} retry {retry}");
                        assert_eq!(plan.stop, nominal.stop);
                        steps.push((plan.options.clone(), plan.tran.clone()));
                    }
                }

                // the step lattice or the method changes at every rung and retry instead
                let mut distinct = steps.clone();
                distinct.sort();
                distinct.dedup();
                assert_eq!(distinct.len(), steps.len(), "{steps:?}");
            }
        }
        assert_eq!(step_scale(0, 0), 1.0);
        assert_eq!(step_scale(1, 0), 0.97);
        assert_eq!(step_scale(3, 2), 0.91);
    }

    #[test]
    fn windows_expect_the_intended_capture() {
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };

        // QN is inverted: setup stores the new value, hold keeps the old one
        for (kind, edges) in [(ConstraintKind::Setup, [Edge::Fall, Edge::Rise]), (ConstraintKind::Hold, [Edge::Rise, Edge::Fall])] {
            let plan = plan_run(&job, &constraint(kind), &point, [10.0, 10.0], 0, 0).unwrap();
            let found: Vec<Edge> = plan.windows.iter().map(|window| window.edge.output_edge).collect();
            assert_eq!(found, edges, "{kind:?}");
        }
        let plain = ConstraintJob { inverting: false, ..constraint(ConstraintKind::Setup) };
        assert_eq!(judge(&plain, Edge::Rise).expect, Expect::Switch(Edge::Rise));
    }

    #[test]
    fn latches_and_clock_gates_switch_or_stay_as_the_stored_value_says() {
        use Expect::{Stay, Switch};
        let latch = |kind| ConstraintJob { rule: CaptureRule::Latch, inverting: false, output: "Q".into(), ..constraint(kind) };
        let gate = |kind| ConstraintJob { rule: CaptureRule::ClockGate, inverting: false, output: "GCLK".into(), ..constraint(kind) };
        for (job, rise, fall) in [
            // Q takes the new value for setup and keeps the old one for hold
            (latch(ConstraintKind::Setup), Switch(Edge::Rise), Switch(Edge::Fall)),
            (latch(ConstraintKind::Hold), Stay(Edge::Fall), Stay(Edge::Rise)),
            // an enable rising before the clock pulses GCLK; one rising after it leaves GCLK low
            (gate(ConstraintKind::Setup), Switch(Edge::Rise), Stay(Edge::Fall)),
            (gate(ConstraintKind::Hold), Stay(Edge::Fall), Switch(Edge::Rise)),
        ] {
            assert_eq!([judge(&job, Edge::Rise).expect, judge(&job, Edge::Fall).expect], [rise, fall], "{job:?}");
            assert!(judge(&job, Edge::Rise).glitch_limit && judge(&job, Edge::Fall).glitch_limit);
        }
        assert!(!judge(&constraint(ConstraintKind::Setup), Edge::Rise).glitch_limit);
        assert!(judge(&constraint(ConstraintKind::Hold), Edge::Rise).glitch_limit);

        // a latch's setup window triggers on the data, its hold window on the clock
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };
        let setup = plan_run(&job, &latch(ConstraintKind::Setup), &point, [10.0, 10.0], 0, 0).unwrap();
        assert_eq!([setup.windows[0].input.as_str(), setup.windows[1].input.as_str()], ["d", "d"]);
        assert_eq!(setup.windows[1].edge.input_edge, Edge::Fall);
        let hold = plan_run(&job, &latch(ConstraintKind::Hold), &point, [10.0, 10.0], 0, 0).unwrap();
        assert_eq!(hold.windows[1].input, "clk");
    }

    #[test]
    fn latch_and_clock_gate_runs_at_20_by_20_ps_by_hand() {
        // settle 150 ps: a latch's period is 750 ps, its clock 50 % at 72.5, 822.5, 1572.5 and
        // 2322.5 ps, each window from 225 ps before its closing edge to the next opening ramp
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };
        let latch = ConstraintJob { rule: CaptureRule::Latch, inverting: false, ..constraint(ConstraintKind::Setup) };
        let plan = plan_run(&job, &latch, &point, [10.0, -5.0], 0, 0).unwrap();
        assert_eq!(plan.alters[1], "alter @vclk[pulse] = [ 0 0.7 60.0000p 25.0000p 25.0000p 350.0000p 750.0000p ]");
        assert_eq!(
            plan.alters[2],
            "alter @vd[pwl] = [ 0.0000p 0 800.0000p 0 825.0000p 0.7 2315.0000p 0.7 2340.0000p 0 ]"
        );
        assert!((plan.windows[0].edge.start - 597.5e-12).abs() < 1e-18);
        assert!((plan.windows[0].edge.end - 1185e-12).abs() < 1e-18);
        assert_eq!(plan.tran, "tran 1p 2687.0000p 0 2.5000p uic");
        assert!(plan_run(&job, &latch, &point, [150.01, 0.0], 0, 0).is_err());
        assert!(plan_run(&job, &latch, &point, [150.0, 0.0], 0, 0).is_ok());

        // a clock gate's period is the flip-flop's; its enabled window ends where the clock starts
        // to fall, its disabled one where it starts to rise again
        let gate = ConstraintJob { rule: CaptureRule::ClockGate, inverting: false, ..constraint(ConstraintKind::Setup) };
        let plan = plan_run(&job, &gate, &point, [10.0, -5.0], 0, 0).unwrap();
        assert!((plan.windows[0].edge.start - 510e-12).abs() < 1e-18);
        assert!((plan.windows[0].edge.end - 735e-12).abs() < 1e-18);
        assert!((plan.windows[1].edge.start - 1410e-12).abs() < 1e-18);
        assert!((plan.windows[1].edge.end - 1860e-12).abs() < 1e-18);
        assert_eq!(plan.tran, "tran 1p 1862.0000p 0 2.5000p uic");
        let hold = ConstraintJob { kind: ConstraintKind::Hold, ..gate };
        let plan = plan_run(&job, &hold, &point, [10.0, -5.0], 0, 0).unwrap();
        assert!((plan.windows[0].edge.end - 960e-12).abs() < 1e-18);
        assert_eq!(plan.tran, "tran 1p 1637.0000p 0 2.5000p uic");
    }

    #[test]
    fn setup_run_at_20_by_20_ps_by_hand() {
        // settle 150 ps, clock 50 % at 72.5, 522.5, 972.5 and 1422.5 ps
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };
        let plan = plan_run(&job, &constraint(ConstraintKind::Setup), &point, [10.0, -5.0], 0, 0).unwrap();
        assert_eq!(plan.alters[1], "alter @vclk[pulse] = [ 0 0.7 60.0000p 25.0000p 25.0000p 200.0000p 450.0000p ]");
        assert_eq!(
            plan.alters[2],
            "alter @vd[pwl] = [ 0.0000p 0 500.0000p 0 525.0000p 0.7 1415.0000p 0.7 1440.0000p 0 ]"
        );
        assert_eq!(plan.tran, "tran 1p 1799.5000p 0 2.5000p uic");
        assert!((plan.windows[0].edge.start - 510e-12).abs() < 1e-18);
        assert!((plan.windows[1].edge.end - 1797.5e-12).abs() < 1e-18);
    }

    #[test]
    fn separations_past_the_limits_fail() {
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };
        for (kind, inside, outside) in [(ConstraintKind::Setup, 225.0, 225.01), (ConstraintKind::Hold, 150.0, 150.01)] {
            assert!(plan_run(&job, &constraint(kind), &point, [inside, 0.0], 0, 0).is_ok());
            assert!(plan_run(&job, &constraint(kind), &point, [0.0, outside], 0, 0).is_err());
            assert!(plan_run(&job, &constraint(kind), &point, [-150.0, 0.0], 0, 0).is_ok());
            assert!(plan_run(&job, &constraint(kind), &point, [-150.01, 0.0], 0, 0).is_err());
        }
        assert!(plan_run(&job, &constraint(ConstraintKind::Setup), &point, [0.0, 0.0], 4, 0).is_err());
        assert!(plan_run(&job, &constraint(ConstraintKind::Setup), &point, [0.0, 0.0], 1, 1).is_err());
    }

    #[test]
    fn brackets_start_at_the_plan_s_first_and_from_the_surface() {
        assert_eq!(first_bracket(ConstraintKind::Setup, 150.0), Bracket { fail: -75.0, pass: 150.0 });
        assert_eq!(first_bracket(ConstraintKind::Hold, 150.0), Bracket { fail: -150.0, pass: 75.0 });
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 5.0 };
        assert_eq!(start_bracket(&[], &point, CaptureRule::Flop, ConstraintKind::Setup, 150.0), first_bracket(ConstraintKind::Setup, 150.0));
    }
}
