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
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;

/// Clock ramp start of the first cycle.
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
/// data edge, as the sweep's first rung does, would change the separation being bisected, so
/// the step lattice is moved instead.
pub const RUNG_STEP_SCALE: f64 = 0.97;

/// The same for each retry of a run that fails at a breakpoint within rungs 2 and 3.
pub const RETRY_STEP_SCALES: [f64; 3] = [0.94, 0.91, 0.88];

/// Data edges of a job, each bisected in runs of its own: rise then fall.
pub const DATA_EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

/// Closing edge that tests the data edge; the one before it stores the opposite value.
const TEST_CYCLE: usize = 1;

/// Shunts on every node, with more iterations, for a deck whose operating point ngspice cannot
/// find, tried in this order. A shunt moves the state it finds: at tt, 1e12 ohm leaves
/// DFFHQNx1's D-side PMOS stack node 39 mV below the plain operating point with D high.
pub const OPERATING_POINT_SHUNTS: [&str; 3] = ["rshunt=1e12 itl1=1000", "rshunt=5e11 itl1=1000", "rshunt=2e11 itl1=1000"];

/// Transient that finds a deck's operating point and nothing more.
const OPERATING_POINT_PROBE: &str = "tran 1p 2p 0 1p";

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
    let high = stores_high(constraint.kind, data_edge) != constraint.inverting;
    let rail = if high { Edge::Rise } else { Edge::Fall };
    match (constraint.rule, constraint.kind) {
        (CaptureRule::Flop, kind) => Judge { expect: Expect::Switch(rail), glitch_limit: kind == ConstraintKind::Hold },
        (CaptureRule::Latch, ConstraintKind::Setup) => Judge { expect: Expect::Switch(rail), glitch_limit: true },
        (CaptureRule::Latch, ConstraintKind::Hold) => Judge { expect: Expect::Stay(rail), glitch_limit: true },
        (CaptureRule::ClockGate, _) if high => Judge { expect: Expect::Switch(Edge::Rise), glitch_limit: true },
        (CaptureRule::ClockGate, _) => Judge { expect: Expect::Stay(Edge::Fall), glitch_limit: true },
    }
}

/// Whether the test edge means to store the pin high: setup the level after the data edge,
/// hold the one before it.
pub fn stores_high(kind: ConstraintKind, data_edge: Edge) -> bool {
    match kind {
        ConstraintKind::Setup => data_edge == Edge::Rise,
        ConstraintKind::Hold => data_edge == Edge::Fall,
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

/// Closing edges' 50 % times, in ps, up to the test edge.
fn closing_edges(rule: CaptureRule, clock_ramp: f64, settle: f64) -> [f64; TEST_CYCLE + 1] {
    std::array::from_fn(|k| FIRST_EDGE_PS + 0.5 * clock_ramp + k as f64 * period_settles(rule) * settle)
}

/// The pin's level at the operating point and its edges' 50 % times in ps, each edge to the
/// other level. Setup: the pin holds its old level until the data edge. Hold: the pin holds the
/// new level through the closing edge before the test, which stores it, and takes its old level
/// one reference separation after that edge.
fn data_edges(kind: ConstraintKind, data_edge: Edge, edges: &[f64; TEST_CYCLE + 1], settle: f64, separation: f64) -> (bool, Vec<f64>) {
    let old = data_edge == Edge::Fall;
    let test = edges[TEST_CYCLE];
    match kind {
        ConstraintKind::Setup => (old, vec![test - separation]),
        ConstraintKind::Hold => (!old, vec![edges[TEST_CYCLE - 1] + reference_separation(settle), test + separation]),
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

/// The deck of one data edge's runs: the job's deck with, where ngspice needs one, a shunt's
/// options before `.end`.
pub fn edge_deck(deck: &str, stand_in: Option<&str>) -> Result<String> {
    let lines: Vec<&str> = deck.lines().collect();
    let end = lines
        .iter()
        .rposition(|line| line.trim().eq_ignore_ascii_case(".end"))
        .context("the constraint deck has no .end line")?;
    let mut text: Vec<String> = lines[..end].iter().map(|line| line.to_string()).collect();
    if let Some(options) = stand_in {
        text.push("* operating point".to_string());
        text.push(format!(".option {options}"));
    }
    text.extend(lines[end..].iter().map(|line| line.to_string()));
    Ok(text.join("\n") + "\n")
}

/// The plan of one run of `data_edge` at `separation` ps.
pub fn plan_run(
    job: &Job,
    constraint: &ConstraintJob,
    point: &ConstraintPoint,
    data_edge: Edge,
    separation: f64,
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
    if !(separation >= limits.lowest && separation <= limits.highest) {
        bail!("separation {separation} ps lies outside {} to {} ps", limits.lowest, limits.highest);
    }
    let vdd = job.vdd;
    let clock_ramp = clock_slew_ps / 0.8;
    let data_ramp = data_slew_ps / 0.8;
    let period = period_settles(constraint.rule) * settle;
    let edges = closing_edges(constraint.rule, clock_ramp, settle);

    // clock open from the operating point, closing once before the test edge
    let clock = constraint.clock.to_lowercase();
    let (open, closed) = match constraint.clock_edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    let clock_alter = format!(
        "alter @v{clock}[pulse] = [ {open} {closed} {} {} {} {} {} ]",
        spice_ps(FIRST_EDGE_PS),
        spice_ps(clock_ramp),
        spice_ps(clock_ramp),
        spice_ps(0.5 * period - clock_ramp),
        spice_ps(period)
    );

    // data ramps centred on their 50 % times
    let level = |on: bool| if on { vdd } else { 0.0 };
    let (mut high, middles) = data_edges(constraint.kind, data_edge, &edges, settle, separation);
    let mut corners = vec![(0.0, level(high))];
    for middle in middles {
        let (start, end) = (middle - 0.5 * data_ramp, middle + 0.5 * data_ramp);
        let last = corners[corners.len() - 1].0;
        if start <= last {
            bail!("the data ramp would start at {start:.4} ps, not after {last:.4} ps");
        }
        corners.push((start, level(high)));
        high = !high;
        corners.push((end, level(high)));
    }
    let data = constraint.pin.to_lowercase();
    let values: Vec<String> = corners.iter().map(|(time, value)| format!("{} {value}", spice_ps(*time))).collect();
    let data_alter = format!("alter @v{data}[pwl] = [ {} ]", values.join(" "));

    // the test edge's window
    let output = constraint.output.to_lowercase();
    let (input, input_edge) = trigger(constraint, data_edge);
    let judge = judge(constraint, data_edge);
    let (lead, lag) = window_span(constraint.rule, judge.expect, settle, clock_ramp);
    let output_edge = match judge.expect {
        Expect::Switch(edge) | Expect::Stay(edge) => edge,
    };
    let test = edges[TEST_CYCLE];
    let window = Window {
        input,
        output: output.clone(),
        edge: crate::measure::EdgeWindow { input_edge, output_edge, start: (test + lead) * 1e-12, end: (test + lag) * 1e-12 },
        side: format!(
            "{} {} {} {data_edge} {:?} glitch limit {} from operating point",
            constraint.rule.as_str(),
            constraint.kind.as_str(),
            constraint.pin,
            judge.expect,
            judge.glitch_limit
        ),
    };

    let stop = test + lag + STOP_MARGIN_PS;
    let (max_step, options) = rung_step(nominal_step(settle).max(LEAST_STEP_PS) * step_scale(rung, retry), rung);
    let steps = stop / max_step;
    Ok(Plan {
        alters: vec![format!("alter cload = {}f", constraint.load_ff), clock_alter, data_alter],
        saves: vec![clock, data, output],
        options,
        tran: format!("tran 1p {} 0 {}", spice_ps(stop), spice_ps(max_step)),
        steps,
        point_limit: (job.point_limit_multiple * steps).round() as usize,
        stop: stop * 1e-12,
        windows: vec![window],
        charges: Vec::new(),
    })
}

/// The runs of one job in its session, the cache and the ladder behind each.
struct Runner<'a> {
    session: &'a Session,
    job: &'a Job,
    constraint: &'a ConstraintJob,
    parent: &'a Parent<'a>,
    /// The job's deck as rendered, before any shunt
    base: String,
    ngspice: Option<String>,
    /// Keys of the loaded deck, that of the edge being bisected
    cached: Option<(Cache, JobKeys)>,
    simulated: usize,
    stand_ins: Vec<String>,
}

struct Run {
    capture: CaptureRecord,
    rung: usize,
    simulated: bool,
}

impl Runner<'_> {
    /// Loads the deck of `data_edge`'s runs: as rendered where ngspice finds its operating point,
    /// else with the first shunt that finds one.
    fn load_edge(&mut self, data_edge: Edge) -> Result<()> {
        let point = self.constraint.points.first().context("the job has no points")?;
        let reference = plan_run(self.job, self.constraint, point, data_edge, reference_separation(settle(self.job, self.constraint, point)), 0, 0)?;
        let mut failures = Vec::new();
        for shunt in std::iter::once(None).chain(OPERATING_POINT_SHUNTS.iter().map(|options| Some(*options))) {
            let deck = edge_deck(&self.base, shunt)?;
            self.session.load_circuit(&deck)?;

            // the first reference run's commands, so that ngspice meets the circuit as the runs do
            let probed = send_plan(self.session, &reference, &[]).and_then(|_| self.session.run(OPERATING_POINT_PROBE, 1000, &["time".to_string()]));
            let _ = self.session.command("destroy all");
            if let Err(error) = probed {
                failures.push(format!("{}: {error:#}", shunt.unwrap_or("as rendered")));
                continue;
            }
            if let Some(options) = shunt {
                self.stand_ins.push(format!("{data_edge}: {options}"));
            }
            self.cached = match (&self.job.cache, &self.ngspice) {
                (Some(dir), Some(ngspice)) => Some((Cache::new(dir), JobKeys::new(self.job, &deck, ngspice)?)),
                _ => None,
            };
            return Ok(());
        }
        bail!("ngspice finds no operating point for the {data_edge} edge's deck: {}", failures.join("; "))
    }

    fn keys(&self, keys: &JobKeys, point: &ConstraintPoint, data_edge: Edge, separation: f64, rung: usize) -> Result<Vec<Key>> {
        let spec = PointSpec { slew_ps: point.data_slew_ps, load_ff: self.constraint.load_ff };
        (0..=retries(rung))
            .map(|retry| {
                let plan = plan_run(self.job, self.constraint, point, data_edge, separation, rung, retry)?;
                let extra = [("constraint", rule::DEFINITION.to_string()), ("clock slew", format!("{:?}", point.clock_slew_ps))];
                Ok(keys.plan_key_with(&spec, rung, &plan, &extra))
            })
            .collect()
    }

    /// One run: served from the lowest rung with an entry, else simulated up the ladder.
    fn run(&mut self, index: usize, point: &ConstraintPoint, data_edge: Edge, separation: f64) -> Result<Run> {
        if let Some((cache, keys)) = &self.cached {
            for rung in self.job.first_rung..RUNGS.len() {
                if let Some(record) = cache.lookup_first(&self.keys(keys, point, data_edge, separation, rung)?)? {
                    let capture = the_capture(record, data_edge)?;
                    return Ok(Run { capture, rung, simulated: false });
                }
            }
        }

        let mut failures = Vec::new();
        for rung in self.job.first_rung..RUNGS.len() {
            let outcome = with_retries(rung, |retry| {
                self.parent.constraint_start(index, point, self.constraint.load_ff, data_edge, separation, rung)?;
                self.simulated += 1;
                let outcome = self.simulate(point, data_edge, separation, rung, retry);
                if outcome.is_err() {
                    let _ = self.session.command("destroy all");
                }
                Ok(outcome)
            })?;
            match outcome {
                Ok(record) => {
                    if let Some((cache, keys)) = &self.cached {
                        let key_list = self.keys(keys, point, data_edge, separation, rung)?;
                        let key = key_list.get(record.retries).context("run passed past its rung's retries")?;
                        cache.store(key, &self.job.id, rung, &record)?;
                    }
                    let capture = the_capture(record, data_edge)?;
                    return Ok(Run { capture, rung, simulated: true });
                }
                Err(error) => failures.push(format!("rung {rung} ({}): {error:#}", RUNGS[rung])),
            }
        }
        bail!("the {data_edge} run at {separation:.4} ps finished at no rung: {}", failures.join("; "))
    }

    fn simulate(&self, point: &ConstraintPoint, data_edge: Edge, separation: f64, rung: usize, retry: usize) -> Result<PointRecord> {
        let plan = plan_run(self.job, self.constraint, point, data_edge, separation, rung, retry)?;
        send_plan(self.session, &plan, &[])?;
        let accepted_points = run_plan(self.session, &plan)?;
        let vectors = plan_vectors(self.session, &plan)?;
        let trace = |name: &str| vectors.get(name).map(Vec::as_slice).with_context(|| format!("vector {name} was not copied"));
        let time = trace("time")?;
        let window = &plan.windows[0];
        let capture = CaptureWindow {
            data_edge,
            trigger_edge: window.edge.input_edge,
            expect: judge(self.constraint, data_edge).expect,
            start: window.edge.start,
            end: window.edge.end,
        };
        let measured = rule::measure(time, trace(&window.input)?, trace(&window.output)?, self.job.vdd, &self.job.thresholds, &capture)
            .with_context(|| format!("{} {data_edge} window", self.constraint.kind.as_str()))?;
        self.session.command("destroy all")?;
        Ok(PointRecord {
            slew_ps: point.data_slew_ps,
            load_ff: self.constraint.load_ff,
            accepted_points,
            edges: Vec::new(),
            capacitance_rise_ff: None,
            capacitance_fall_ff: None,
            retries: retry,
            captures: vec![measured],
        })
    }
}

/// The one window of a run, which must test `data_edge`.
fn the_capture(record: PointRecord, data_edge: Edge) -> Result<CaptureRecord> {
    let edges: Vec<Edge> = record.captures.iter().map(|capture| capture.data_edge).collect();
    ensure!(edges == [data_edge], "a constraint run holds windows {edges:?} where the {data_edge} edge alone is measured");
    Ok(record.captures.into_iter().next().expect("one capture"))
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

/// One data edge bisected at one point.
struct Found {
    edge: EdgeSeparation,
    runs: usize,
    simulated: usize,
    highest_rung: usize,
}

/// Runs a constraint job: for each data edge, its deck's operating point, then each point's
/// reference run and bisection, every run through the cache and the ladder. A run that fails at
/// every rung fails the job.
pub fn run_job(session: &Session, job: &Job, parent: &Parent) -> Result<JobResult> {
    let constraint = job.constraint.as_ref().context("the job holds no constraint")?;
    if constraint.fit_count > constraint.points.len() {
        bail!("{} fit points of {}", constraint.fit_count, constraint.points.len());
    }
    let base = std::fs::read_to_string(&job.deck).with_context(|| format!("cannot read deck {}", job.deck.display()))?;
    let ngspice = match &job.cache {
        Some(_) => Some(cache::ngspice_version(session)?),
        None => None,
    };
    let mut runner =
        Runner { session, job, constraint, parent, base, ngspice, cached: None, simulated: 0, stand_ins: Vec::new() };

    let mut found: Vec<Vec<Found>> = Vec::new();
    for data_edge in DATA_EDGES {
        runner.load_edge(data_edge).with_context(|| format!("{} {} {}", job.cell, constraint.pin, constraint.kind.as_str()))?;
        let mut samples: Vec<Sample> = Vec::new();
        let mut points = Vec::new();
        for (index, point) in constraint.points.iter().enumerate() {
            let settle = settle(job, constraint, point);
            let what = format!(
                "{} {} {} {data_edge} at {}, {} by clock {} ps",
                job.cell,
                constraint.pin,
                constraint.kind.as_str(),
                job.corner,
                point.data_slew_ps,
                point.clock_slew_ps
            );

            // reference, then the bisection
            let mut memo: BTreeMap<u64, Run> = BTreeMap::new();
            let mut highest_rung = 0;
            let mut simulated = 0;
            let mut execute = |runner: &mut Runner, separation: f64| -> Result<CaptureRecord> {
                let key = separation.to_bits();
                if !memo.contains_key(&key) {
                    let run = runner.run(index, point, data_edge, separation)?;
                    highest_rung = highest_rung.max(run.rung);
                    simulated += usize::from(run.simulated);
                    memo.insert(key, run);
                }
                Ok(memo[&key].capture.clone())
            };
            let capture = execute(&mut runner, reference_separation(settle)).with_context(|| format!("{what}, reference run"))?;
            let judge = judge(constraint, data_edge);
            let reference = rule::reference_delay(&judge, &capture).with_context(|| what.clone())?;

            let start = if index == 0 {
                first_bracket(constraint.kind, settle)
            } else {
                start_bracket(&samples[..index.min(constraint.fit_count)], point, constraint.rule, constraint.kind, settle)
            };
            let limit = limits(constraint.rule, constraint.kind, settle);
            let bisected = bisect::bisect([start], [limit], RUN_LIMIT - 1, |[separation]| {
                let capture = execute(&mut runner, separation)?;
                Ok([rule::miss(&judge, &capture, reference)?.is_none()])
            })
            .with_context(|| what.clone())?;

            let [bracket] = bisected.brackets;
            samples.push(Sample { data_slew_ps: point.data_slew_ps, clock_slew_ps: point.clock_slew_ps, value_ps: bracket.pass });
            points.push(Found {
                edge: EdgeSeparation { data_edge, separation_ps: bracket.pass, failing_ps: bracket.fail, reference_delay_ps: reference },
                runs: 1 + bisected.runs,
                simulated,
                highest_rung,
            });
            parent.constraint_point(index, point);
        }
        found.push(points);
    }

    // both edges of each point in one record
    let mut records = Vec::new();
    let mut served = 0;
    for (index, point) in constraint.points.iter().enumerate() {
        let edges: Vec<&Found> = found.iter().map(|points| &points[index]).collect();
        let runs = edges.iter().map(|found| found.runs).sum::<usize>();
        let simulated = edges.iter().map(|found| found.simulated).sum::<usize>();
        served += runs - simulated;
        records.push(ConstraintRecord {
            point: *point,
            settle_ps: settle(job, constraint, point),
            edges: edges.iter().map(|found| found.edge.clone()).collect(),
            runs,
            simulated,
            highest_rung: edges.iter().map(|found| found.highest_rung).max().unwrap_or(0),
        });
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
        stand_ins: runner.stand_ins,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stimulus::tests::{flop, job};

    fn numbers(line: &str) -> Vec<f64> {
        let inside = line.split_once("= [").and_then(|(_, rest)| rest.trim_end().strip_suffix(']')).unwrap();
        inside.split_whitespace().map(|word| word.strip_suffix('p').unwrap_or(word).parse::<f64>().unwrap()).collect()
    }

    /// Separation of a plan's last data edge against its test clock edge, in ps, read back from
    /// its alter lines.
    fn placed_separation(plan: &Plan, kind: ConstraintKind) -> f64 {
        let clock = numbers(plan.alters.iter().find(|line| line.contains("[pulse]")).unwrap());
        let data = numbers(plan.alters.iter().find(|line| line.contains("[pwl]")).unwrap());
        let (delay, ramp, period) = (clock[2], clock[3], clock[6]);
        let test = delay + 0.5 * ramp + period;
        let middle = 0.5 * (data[data.len() - 4] + data[data.len() - 2]);
        match kind {
            ConstraintKind::Setup => test - middle,
            ConstraintKind::Hold => middle - test,
        }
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

    const KINDS: [ConstraintKind; 2] = [ConstraintKind::Setup, ConstraintKind::Hold];

    #[test]
    fn every_rung_and_retry_keeps_the_separation() {
        let job = job(flop());
        for kind in KINDS {
            let constraint = constraint(kind);
            for point in [ConstraintPoint { data_slew_ps: 5.0, clock_slew_ps: 320.0 }, ConstraintPoint { data_slew_ps: 226.0, clock_slew_ps: 28.0 }] {
                for (data_edge, separation) in [(Edge::Rise, 12.3456), (Edge::Fall, -7.891)] {
                    let nominal = plan_run(&job, &constraint, &point, data_edge, separation, 0, 0).unwrap();
                    let mut steps = Vec::new();
                    for rung in 0..RUNGS.len() {
                        for retry in 0..=retries(rung) {
                            let plan = plan_run(&job, &constraint, &point, data_edge, separation, rung, retry).unwrap();
                            let placed = placed_separation(&plan, kind);
                            assert!((placed - separation).abs() < 1e-3, "{kind:?} rung {rung} retry {retry}: {placed}");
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
        for (kind, edges) in KINDS.into_iter().zip([[Edge::Fall, Edge::Rise], [Edge::Rise, Edge::Fall]]) {
            let found: Vec<Edge> = DATA_EDGES
                .iter()
                .map(|&data_edge| {
                    let plan = plan_run(&job, &constraint(kind), &point, data_edge, 10.0, 0, 0).unwrap();
                    assert_eq!(plan.windows.len(), 1);
                    plan.windows[0].edge.output_edge
                })
                .collect();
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
        let setup = plan_run(&job, &latch(ConstraintKind::Setup), &point, Edge::Fall, 10.0, 0, 0).unwrap();
        assert_eq!((setup.windows[0].input.as_str(), setup.windows[0].edge.input_edge), ("d", Edge::Fall));
        let hold = plan_run(&job, &latch(ConstraintKind::Hold), &point, Edge::Rise, 10.0, 0, 0).unwrap();
        assert_eq!(hold.windows[0].input, "clk");
    }

    #[test]
    fn setup_stores_the_level_after_its_edge_and_hold_the_one_before() {
        assert_eq!([stores_high(ConstraintKind::Setup, Edge::Rise), stores_high(ConstraintKind::Hold, Edge::Rise)], [true, false]);
        assert_eq!([stores_high(ConstraintKind::Setup, Edge::Fall), stores_high(ConstraintKind::Hold, Edge::Fall)], [false, true]);
    }

    #[test]
    fn setup_runs_at_20_by_20_ps_by_hand() {
        // settle 150 ps: the clock closes at 72.5 ps, storing the held level, and tests at 522.5 ps
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };
        let setup = constraint(ConstraintKind::Setup);
        let plan = plan_run(&job, &setup, &point, Edge::Rise, 10.0, 0, 0).unwrap();
        assert_eq!(plan.alters[1], "alter @vclk[pulse] = [ 0 0.7 60.0000p 25.0000p 25.0000p 200.0000p 450.0000p ]");
        assert_eq!(plan.alters[2], "alter @vd[pwl] = [ 0.0000p 0 500.0000p 0 525.0000p 0.7 ]");
        assert_eq!(plan.tran, "tran 1p 899.5000p 0 2.5000p");
        assert!((plan.windows[0].edge.start - 510e-12).abs() < 1e-18);
        assert!((plan.windows[0].edge.end - 897.5e-12).abs() < 1e-18);
        assert!(plan.windows[0].side.ends_with("from operating point"), "{}", plan.windows[0].side);

        // the falling edge's pin is high from the operating point
        let plan = plan_run(&job, &setup, &point, Edge::Fall, -5.0, 0, 0).unwrap();
        assert_eq!(plan.alters[2], "alter @vd[pwl] = [ 0.0000p 0.7 515.0000p 0.7 540.0000p 0 ]");

        // the widest setup separation still starts its data ramp after the operating point
        let wide = ConstraintPoint { data_slew_ps: 320.0, clock_slew_ps: 5.0 };
        assert!(plan_run(&job, &setup, &wide, Edge::Rise, 1.5 * settle(&job, &setup, &wide), 0, 0).is_ok());
    }

    #[test]
    fn hold_runs_at_20_by_20_ps_by_hand() {
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };

        // settle 150 ps: the pin holds the new level through the close at 72.5 ps, which stores
        // it, takes its old level with its 50 % point at 222.5 ps, and the test edge is at 522.5 ps
        let hold = constraint(ConstraintKind::Hold);
        let rise = plan_run(&job, &hold, &point, Edge::Rise, 10.0, 0, 0).unwrap();
        assert_eq!(rise.alters[1], "alter @vclk[pulse] = [ 0 0.7 60.0000p 25.0000p 25.0000p 200.0000p 450.0000p ]");
        assert_eq!(rise.alters[2], "alter @vd[pwl] = [ 0.0000p 0.7 210.0000p 0.7 235.0000p 0 520.0000p 0 545.0000p 0.7 ]");
        assert_eq!(rise.tran, "tran 1p 899.5000p 0 2.5000p");

        let fall = plan_run(&job, &hold, &point, Edge::Fall, -5.0, 0, 0).unwrap();
        assert_eq!(fall.alters[2], "alter @vd[pwl] = [ 0.0000p 0 210.0000p 0 235.0000p 0.7 505.0000p 0.7 530.0000p 0 ]");
        assert_eq!((rise.windows[0].edge.start, rise.windows[0].edge.end), (fall.windows[0].edge.start, fall.windows[0].edge.end));

        // ramps apart at the slew extremes, and the move to old over before the test window opens
        // and by the end of the clock's reopening ramp
        for rule in [CaptureRule::Flop, CaptureRule::Latch, CaptureRule::ClockGate] {
            let hold = ConstraintJob { rule, ..constraint(ConstraintKind::Hold) };
            for (data_slew_ps, clock_slew_ps) in [(320.0, 5.0), (5.0, 320.0), (320.0, 320.0)] {
                let wide = ConstraintPoint { data_slew_ps, clock_slew_ps };
                let settle = settle(&job, &hold, &wide);
                for data_edge in DATA_EDGES {
                    for separation in [-settle, settle] {
                        let what = format!("{rule:?} {data_edge} at {separation} ps, {data_slew_ps} by {clock_slew_ps} ps");
                        let plan = plan_run(&job, &hold, &wide, data_edge, separation, 0, 0).unwrap();
                        let data = numbers(&plan.alters[2]);
                        let times: Vec<f64> = data.iter().step_by(2).copied().collect();
                        assert_eq!(times.len(), 5, "{what}");
                        assert!(times.windows(2).all(|pair| pair[1] > pair[0]), "{what}: {times:?}");
                        assert!(times[2] * 1e-12 < plan.windows[0].edge.start, "{what}: {times:?}");
                        let clock = numbers(&plan.alters[1]);
                        let reopening = clock[2] + 0.5 * clock[6];
                        assert!(times[2] < reopening + clock[4], "{what}: {times:?} against {reopening} ps");
                    }
                }
            }
        }
    }

    #[test]
    fn latch_and_clock_gate_runs_at_20_by_20_ps_by_hand() {
        // settle 150 ps: a latch's period is 750 ps, its clock 50 % at 72.5 and 822.5 ps, the
        // window from 225 ps before the test edge to the next opening ramp
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };
        let latch = ConstraintJob { rule: CaptureRule::Latch, inverting: false, ..constraint(ConstraintKind::Setup) };
        let plan = plan_run(&job, &latch, &point, Edge::Rise, 10.0, 0, 0).unwrap();
        assert_eq!(plan.alters[1], "alter @vclk[pulse] = [ 0 0.7 60.0000p 25.0000p 25.0000p 350.0000p 750.0000p ]");
        assert_eq!(plan.alters[2], "alter @vd[pwl] = [ 0.0000p 0 800.0000p 0 825.0000p 0.7 ]");
        assert!((plan.windows[0].edge.start - 597.5e-12).abs() < 1e-18);
        assert!((plan.windows[0].edge.end - 1185e-12).abs() < 1e-18);
        assert_eq!(plan.tran, "tran 1p 1187.0000p 0 2.5000p");
        assert!(plan_run(&job, &latch, &point, Edge::Rise, 150.01, 0, 0).is_err());
        assert!(plan_run(&job, &latch, &point, Edge::Rise, 150.0, 0, 0).is_ok());

        // a latch's hold: the first close stores the new level, and the pin takes its old one
        // at 222.5 ps, before the latch opens again
        let hold = ConstraintJob { kind: ConstraintKind::Hold, ..latch.clone() };
        let plan = plan_run(&job, &hold, &point, Edge::Rise, 10.0, 0, 0).unwrap();
        assert_eq!(plan.alters[1], "alter @vclk[pulse] = [ 0 0.7 60.0000p 25.0000p 25.0000p 350.0000p 750.0000p ]");
        assert_eq!(plan.alters[2], "alter @vd[pwl] = [ 0.0000p 0.7 210.0000p 0.7 235.0000p 0 820.0000p 0 845.0000p 0.7 ]");

        // a clock gate's enabled window ends where the clock starts to fall, its disabled one
        // where it starts to rise again
        let gate = ConstraintJob { rule: CaptureRule::ClockGate, inverting: false, ..constraint(ConstraintKind::Setup) };
        let plan = plan_run(&job, &gate, &point, Edge::Rise, 10.0, 0, 0).unwrap();
        assert!((plan.windows[0].edge.start - 510e-12).abs() < 1e-18);
        assert!((plan.windows[0].edge.end - 735e-12).abs() < 1e-18);
        let plan = plan_run(&job, &gate, &point, Edge::Fall, -5.0, 0, 0).unwrap();
        assert!((plan.windows[0].edge.end - 960e-12).abs() < 1e-18);
        assert_eq!(plan.tran, "tran 1p 962.0000p 0 2.5000p");
    }

    #[test]
    fn separations_past_the_limits_fail() {
        let job = job(flop());
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 20.0 };
        for (kind, inside, outside) in [(ConstraintKind::Setup, 225.0, 225.01), (ConstraintKind::Hold, 150.0, 150.01)] {
            let constraint = constraint(kind);
            assert!(plan_run(&job, &constraint, &point, Edge::Rise, inside, 0, 0).is_ok());
            assert!(plan_run(&job, &constraint, &point, Edge::Fall, outside, 0, 0).is_err());
            assert!(plan_run(&job, &constraint, &point, Edge::Rise, -150.0, 0, 0).is_ok());
            assert!(plan_run(&job, &constraint, &point, Edge::Fall, -150.01, 0, 0).is_err());
        }
        let setup = constraint(ConstraintKind::Setup);
        assert!(plan_run(&job, &setup, &point, Edge::Rise, 0.0, 4, 0).is_err());
        assert!(plan_run(&job, &setup, &point, Edge::Rise, 0.0, 1, 1).is_err());
    }

    #[test]
    fn an_edge_deck_puts_its_shunt_before_end() {
        let deck = "* title\nX1 a b c\n.end\n";
        assert_eq!(edge_deck(deck, None).unwrap(), deck);
        let shunted = edge_deck(deck, Some(OPERATING_POINT_SHUNTS[0])).unwrap();
        assert_eq!(shunted, "* title\nX1 a b c\n* operating point\n.option rshunt=1e12 itl1=1000\n.end\n");
        assert!(edge_deck("* title\nX1 a b c\n", None).is_err());
    }

    #[test]
    fn a_run_holds_exactly_its_own_edge() {
        let capture = |data_edge| CaptureRecord { data_edge, delay_ps: Some(40.0), final_offset: 0.0, largest_return: Some(0.0) };
        let record = |captures| PointRecord { captures, ..crate::record::tests::passed(0) };
        assert!(the_capture(record(vec![capture(Edge::Fall)]), Edge::Fall).is_ok());
        assert!(the_capture(record(vec![capture(Edge::Rise)]), Edge::Fall).is_err());
        assert!(the_capture(record(vec![capture(Edge::Fall), capture(Edge::Fall)]), Edge::Fall).is_err());
        assert!(the_capture(record(Vec::new()), Edge::Fall).is_err());
    }

    #[test]
    fn brackets_start_at_the_plan_s_first_and_from_the_surface() {
        assert_eq!(first_bracket(ConstraintKind::Setup, 150.0), Bracket { fail: -75.0, pass: 150.0 });
        assert_eq!(first_bracket(ConstraintKind::Hold, 150.0), Bracket { fail: -150.0, pass: 75.0 });
        let point = ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 5.0 };
        assert_eq!(start_bracket(&[], &point, CaptureRule::Flop, ConstraintKind::Setup, 150.0), first_bracket(ConstraintKind::Setup, 150.0));
    }
}
