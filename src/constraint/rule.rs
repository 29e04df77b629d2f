// What a test edge's output did, and whether that passes for setup or hold.

use crate::edge::{Edge, Level, Thresholds};
use crate::record::CaptureRecord;
use anyhow::{bail, ensure, Result};

/// Distance from a rail, as a fraction of vdd, that counts as at the rail.
pub const RAIL_FRACTION: f64 = 0.01;

/// Largest rise of the delay over the reference delay.
pub const PUSHOUT: f64 = 0.10;

/// Farthest a hold run's output may come back from its rail, as a fraction of vdd.
pub const GLITCH_FRACTION: f64 = 0.10;

/// Text of the capture measurement for the cache key; change it whenever the measurement changes.
pub const DEFINITION: &str =
    "capture 2: trigger and output at their Liberty delay thresholds, rails within 0.01 of vdd, switch or stay";

/// What the output is meant to do in a window.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Expect {
    /// From the rail opposite the edge to the edge's rail, after the trigger
    Switch(Edge),
    /// At the rail the edge ends at, from the window's start to its end
    Stay(Edge),
}

impl Expect {
    fn target(self) -> Edge {
        match self {
            Expect::Switch(edge) | Expect::Stay(edge) => edge,
        }
    }

    fn start(self) -> Edge {
        match self {
            Expect::Switch(edge) => edge.opposite(),
            Expect::Stay(edge) => edge,
        }
    }
}

/// How a window is judged: what the output is meant to do, and whether it may come back from its
/// rail once there.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Judge {
    pub expect: Expect,
    pub glitch_limit: bool,
}

/// One test edge's window, in seconds. The trigger is the clock, or a latch's data where the delay
/// runs from the data edge.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CaptureWindow {
    pub data_edge: Edge,
    pub trigger_edge: Edge,
    pub expect: Expect,
    pub start: f64,
    pub end: f64,
}

fn rail(edge: Edge, vdd: f64) -> f64 {
    match edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    }
}

// value of a trace at a time inside it
fn at(time: &[f64], trace: &[f64], when: f64) -> f64 {
    let index = time.partition_point(|&t| t <= when).clamp(1, time.len() - 1);
    let (t0, t1) = (time[index - 1], time[index]);
    let share = if t1 > t0 { ((when - t0) / (t1 - t0)).clamp(0.0, 1.0) } else { 1.0 };
    trace[index - 1] + share * (trace[index] - trace[index - 1])
}

// first crossing of `level` in the direction of `edge` within the window
fn crossing(time: &[f64], trace: &[f64], level: f64, edge: Edge, start: f64, end: f64) -> Option<f64> {
    let beyond = |value: f64| match edge {
        Edge::Rise => value >= level,
        Edge::Fall => value <= level,
    };
    for index in 1..time.len() {
        if time[index] <= start || time[index - 1] >= end {
            continue;
        }
        let (before, after) = (trace[index - 1], trace[index]);
        if !beyond(before) && beyond(after) {
            let when = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]);
            if when >= start && when <= end {
                return Some(when);
            }
        }
    }
    None
}

/// Measures one window. A trace that is malformed, a window outside it, an output that does not
/// start at its rail or a trigger edge that never comes is an error of the run, never a failing
/// separation.
pub fn measure(
    time: &[f64],
    trigger: &[f64],
    output: &[f64],
    vdd: f64,
    thresholds: &Thresholds,
    window: &CaptureWindow,
) -> Result<CaptureRecord> {
    ensure!(time.len() >= 2, "the trace has {} samples", time.len());
    ensure!(trigger.len() == time.len() && output.len() == time.len(), "trigger and output are not as long as time");
    ensure!(vdd.is_finite() && vdd > 0.0, "vdd {vdd} is not a positive number");
    for (name, trace) in [("time", time), ("trigger", trigger), ("output", output)] {
        if let Some(bad) = trace.iter().find(|value| !value.is_finite()) {
            bail!("{name} holds {bad}");
        }
    }
    ensure!(time.windows(2).all(|pair| pair[1] > pair[0]), "time does not increase");
    let CaptureWindow { data_edge, trigger_edge, expect, start, end } = *window;
    ensure!(
        start < end && start >= time[0] && end <= time[time.len() - 1],
        "window {:.4} to {:.4} ps lies outside the trace",
        start * 1e12,
        end * 1e12
    );

    let target = rail(expect.target(), vdd);
    let from = rail(expect.start(), vdd);
    let first = at(time, output, start);
    ensure!(
        (first - from).abs() <= RAIL_FRACTION * vdd,
        "the output is at {first:.4} V at the start of the {data_edge} window ({:.4} ps), not at its {from} V rail",
        start * 1e12
    );

    let trigger_level = thresholds.level(Level::Input, trigger_edge) / 100.0 * vdd;
    let Some(triggered) = crossing(time, trigger, trigger_level, trigger_edge, start, end) else {
        bail!("the trigger never crosses {trigger_level:.4} V in the {data_edge} window");
    };
    let delay_ps = match expect {
        Expect::Switch(output_edge) => {
            let output_level = thresholds.level(Level::Output, output_edge) / 100.0 * vdd;
            match crossing(time, output, output_level, output_edge, start, end) {
                Some(when) if when < triggered => {
                    bail!("the output crosses {output_level:.4} V {:.4} ps before the trigger", (triggered - when) * 1e12)
                }
                Some(when) => Some((when - triggered) * 1e12),
                None => None,
            }
        }
        Expect::Stay(_) => None,
    };

    // farthest excursion once at the rail, the window's end included
    let mut largest_return: Option<f64> = None;
    for index in 0..time.len() {
        if time[index] < start || time[index] > end {
            continue;
        }
        let offset = (output[index] - target).abs() / vdd;
        if largest_return.is_some() || offset <= RAIL_FRACTION {
            largest_return = Some(largest_return.map_or(offset, |largest: f64| largest.max(offset)));
        }
    }
    let final_offset = (at(time, output, end) - target).abs() / vdd;
    if let Some(largest) = &mut largest_return {
        *largest = largest.max(final_offset);
    }
    Ok(CaptureRecord { data_edge, delay_ps, final_offset, largest_return })
}

/// Why a run misses the pass rule, None when it passes. A switching window without its
/// reference delay is an error, never a miss.
pub fn miss(judge: &Judge, capture: &CaptureRecord, reference_delay_ps: Option<f64>) -> Result<Option<String>> {
    let delay = match (judge.expect, capture.delay_ps) {
        (Expect::Switch(_), None) => return Ok(Some("the output never crossed".into())),
        (Expect::Switch(_), Some(delay)) => {
            let Some(reference) = reference_delay_ps else {
                bail!("the {} window switches and has no reference delay", capture.data_edge);
            };
            Some((delay, reference))
        }
        (Expect::Stay(_), _) => None,
    };
    if capture.final_offset > RAIL_FRACTION {
        return Ok(Some(format!("the output ends {:.2} % of vdd off its rail", 100.0 * capture.final_offset)));
    }
    if let Some((delay, reference)) = delay {
        if delay > (1.0 + PUSHOUT) * reference {
            return Ok(Some(format!("delay {delay:.4} ps is over 1.1 times the reference {reference:.4} ps")));
        }
    }
    if judge.glitch_limit {
        match capture.largest_return {
            Some(largest) if largest <= GLITCH_FRACTION => {}
            Some(largest) => return Ok(Some(format!("the output came back {:.2} % of vdd from its rail", 100.0 * largest))),
            None => return Ok(Some("the output never came within 1 % of its rail".into())),
        }
    }
    Ok(None)
}

/// The reference delay of a run whose data edge is a settle time away, which must pass on its
/// own rails; None where the output is to stay.
pub fn reference_delay(judge: &Judge, capture: &CaptureRecord) -> Result<Option<f64>> {
    let reference = match judge.expect {
        Expect::Switch(_) => {
            let Some(delay) = capture.delay_ps else {
                bail!("the {} reference run's output never crossed", capture.data_edge);
            };
            ensure!(delay > 0.0, "the {} reference delay is {delay} ps", capture.data_edge);
            Some(delay)
        }
        Expect::Stay(_) => None,
    };
    if let Some(reason) = miss(judge, capture, reference)? {
        bail!("the {} reference run misses: {reason}", capture.data_edge);
    }
    Ok(reference)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.7;

    // a flip-flop's QN falling to store a 1
    const SETUP: Judge = Judge { expect: Expect::Switch(Edge::Fall), glitch_limit: false };
    const HOLD: Judge = Judge { expect: Expect::Switch(Edge::Fall), glitch_limit: true };

    fn verdict(judge: &Judge, capture: &CaptureRecord, reference_delay_ps: Option<f64>) -> Option<String> {
        miss(judge, capture, reference_delay_ps).unwrap()
    }

    fn capture(delay: Option<f64>, final_offset: f64, largest_return: Option<f64>) -> CaptureRecord {
        CaptureRecord { data_edge: Edge::Rise, delay_ps: delay, final_offset, largest_return }
    }

    #[test]
    fn pushout_just_inside_and_just_past() {
        for (reference, delay) in [(40.0, 43.99), (50.0, 54.99)] {
            assert_eq!(verdict(&SETUP, &capture(Some(delay), 0.001, Some(0.001)), Some(reference)), None);
        }
        for (reference, delay) in [(40.0, 44.01), (50.0, 55.01)] {
            let reason = verdict(&SETUP, &capture(Some(delay), 0.001, Some(0.001)), Some(reference)).unwrap();
            assert!(reason.contains("over 1.1 times"), "{reason}");
        }

        // a faster run than the reference passes; the reference slower than the run too
        assert_eq!(verdict(&HOLD, &capture(Some(38.0), 0.0, Some(0.0)), Some(44.0)), None);
        assert!(verdict(&HOLD, &capture(Some(44.0), 0.0, Some(0.0)), Some(38.0)).is_some());
    }

    #[test]
    fn glitch_just_inside_and_just_past() {
        assert_eq!(verdict(&HOLD, &capture(Some(40.0), 0.002, Some(0.0999)), Some(40.0)), None);
        let reason = verdict(&HOLD, &capture(Some(40.0), 0.002, Some(0.1001)), Some(40.0)).unwrap();
        assert!(reason.contains("came back 10.01 %"), "{reason}");

        // setup has no glitch limit
        assert_eq!(verdict(&SETUP, &capture(Some(40.0), 0.002, Some(0.4)), Some(40.0)), None);
        assert!(verdict(&HOLD, &capture(Some(40.0), 0.002, None), Some(40.0)).is_some());
    }

    #[test]
    fn final_value_off_the_rail_fails() {
        let reason = verdict(&SETUP, &capture(Some(40.0), 0.012, Some(0.012)), Some(40.0)).unwrap();
        assert!(reason.contains("1.20 % of vdd"), "{reason}");
        assert_eq!(verdict(&SETUP, &capture(Some(40.0), 0.0099, Some(0.0099)), Some(40.0)), None);
        assert!(verdict(&SETUP, &capture(None, 0.0, None), Some(40.0)).unwrap().contains("never crossed"));
    }

    // output falling from vdd at 50 ps after a clock rising at 20 ps, with a bump back up
    fn traces(bump: f64, end_level: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=200).map(|i| i as f64 * 1e-12).collect();
        let clock = time.iter().map(|&t| if t < 10e-12 { 0.0 } else if t > 30e-12 { VDD } else { VDD * (t - 10e-12) / 20e-12 }).collect();
        let output = time
            .iter()
            .map(|&t| {
                let ps = t * 1e12;
                if ps < 40.0 {
                    VDD
                } else if ps < 60.0 {
                    VDD * (60.0 - ps) / 20.0
                } else if (100.0..=120.0).contains(&ps) {
                    bump * VDD * (1.0 - (ps - 110.0).abs() / 10.0)
                } else if ps > 150.0 {
                    end_level * VDD * (ps - 150.0) / 50.0
                } else {
                    0.0
                }
            })
            .collect();
        (time, clock, output)
    }

    fn window() -> CaptureWindow {
        CaptureWindow { data_edge: Edge::Rise, trigger_edge: Edge::Rise, expect: Expect::Switch(Edge::Fall), start: 5e-12, end: 200e-12 }
    }

    #[test]
    fn measures_delay_final_value_and_return() {
        let thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        let (time, clock, output) = traces(0.08, 0.005);
        let found = measure(&time, &clock, &output, VDD, &thresholds, &window()).unwrap();

        // clock half way at 20 ps, output at 50 ps
        assert!((found.delay_ps.unwrap() - 30.0).abs() < 1e-9, "{found:?}");
        assert!((found.final_offset - 0.005).abs() < 1e-12);
        assert!((found.largest_return.unwrap() - 0.08).abs() < 1e-12);

        // a late flip past the glitch limit, and one that stays
        let (time, clock, output) = traces(0.3, 0.005);
        let found = measure(&time, &clock, &output, VDD, &thresholds, &window()).unwrap();
        assert!(verdict(&HOLD, &found, Some(30.0)).unwrap().contains("came back"));
        let (time, clock, output) = traces(0.0, 1.0);
        let found = measure(&time, &clock, &output, VDD, &thresholds, &window()).unwrap();
        assert!((found.final_offset - 1.0).abs() < 1e-12);
        assert!(verdict(&SETUP, &found, Some(30.0)).is_some());
    }

    #[test]
    fn a_broken_trace_is_an_error() {
        let thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        let (time, clock, output) = traces(0.0, 0.0);

        // output not at its starting rail
        let wrong = CaptureWindow { expect: Expect::Switch(Edge::Rise), ..window() };
        assert!(format!("{:#}", measure(&time, &clock, &output, VDD, &thresholds, &wrong).unwrap_err()).contains("not at its 0 V rail"));

        // no clock edge, a garbled sample, a window past the trace
        let flat = vec![0.0; time.len()];
        assert!(measure(&time, &flat, &output, VDD, &thresholds, &window()).is_err());
        let mut garbled = output.clone();
        garbled[70] = f64::NAN;
        assert!(measure(&time, &clock, &garbled, VDD, &thresholds, &window()).is_err());
        let late = CaptureWindow { end: 300e-12, ..window() };
        assert!(measure(&time, &clock, &output, VDD, &thresholds, &late).is_err());
        assert!(measure(&time[..100], &clock, &output, VDD, &thresholds, &window()).is_err());
    }

    #[test]
    fn the_reference_must_pass_its_rails() {
        assert_eq!(reference_delay(&SETUP, &capture(Some(41.5), 0.0, Some(0.0))).unwrap(), Some(41.5));
        assert!(reference_delay(&SETUP, &capture(None, 0.0, None)).is_err());
        assert!(reference_delay(&SETUP, &capture(Some(41.5), 0.02, Some(0.02))).is_err());
        assert!(reference_delay(&HOLD, &capture(Some(41.5), 0.0, Some(0.2))).is_err());
    }

    // an output held at `rail` (0 or 1 of vdd) with two bumps towards the other rail, of `first`
    // and `second` of vdd, at 60 and 130 ps, under a clock rising at 20 ps
    fn held(rail: f64, first: f64, second: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=200).map(|i| i as f64 * 1e-12).collect();
        let clock = time.iter().map(|&t| if t < 10e-12 { 0.0 } else if t > 30e-12 { VDD } else { VDD * (t - 10e-12) / 20e-12 }).collect();
        let bump = |ps: f64, centre: f64, height: f64| height * (1.0 - (ps - centre).abs() / 10.0).max(0.0);
        let toward = if rail > 0.5 { -1.0 } else { 1.0 };
        let output = time
            .iter()
            .map(|&t| {
                let ps = t * 1e12;
                VDD * (rail + toward * (bump(ps, 60.0, first) + bump(ps, 130.0, second)))
            })
            .collect();
        (time, clock, output)
    }

    fn stay(rail: Edge) -> CaptureWindow {
        CaptureWindow { data_edge: Edge::Rise, trigger_edge: Edge::Rise, expect: Expect::Stay(rail), start: 5e-12, end: 200e-12 }
    }

    #[test]
    fn clock_gate_runt_just_inside_and_just_past_either_peak_first() {
        let thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        let disabled = Judge { expect: Expect::Stay(Edge::Fall), glitch_limit: true };
        for (first, second) in [(0.0999, 0.05), (0.05, 0.0999)] {
            let (time, clock, output) = held(0.0, first, second);
            let found = measure(&time, &clock, &output, VDD, &thresholds, &stay(Edge::Fall)).unwrap();
            assert!((found.largest_return.unwrap() - 0.0999).abs() < 1e-9, "{found:?}");
            assert_eq!(found.delay_ps, None);
            assert_eq!(verdict(&disabled, &found, None), None, "peaks {first} then {second}");
            assert_eq!(reference_delay(&disabled, &found).unwrap(), None);
        }
        for (first, second) in [(0.1001, 0.05), (0.05, 0.1001)] {
            let (time, clock, output) = held(0.0, first, second);
            let found = measure(&time, &clock, &output, VDD, &thresholds, &stay(Edge::Fall)).unwrap();
            let reason = verdict(&disabled, &found, None).unwrap();
            assert!(reason.contains("came back 10.01 %"), "peaks {first} then {second}: {reason}");
            assert!(reference_delay(&disabled, &found).is_err());
        }

        // a gated clock that starts high is an error of the run, not a runt
        let (time, clock, output) = held(1.0, 0.0, 0.0);
        assert!(measure(&time, &clock, &output, VDD, &thresholds, &stay(Edge::Fall)).is_err());
    }

    #[test]
    fn latch_hold_just_inside_and_just_past() {
        let thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        let holding = Judge { expect: Expect::Stay(Edge::Rise), glitch_limit: true };
        let (time, clock, output) = held(1.0, 0.0999, 0.02);
        let found = measure(&time, &clock, &output, VDD, &thresholds, &stay(Edge::Rise)).unwrap();
        assert_eq!(verdict(&holding, &found, None), None);
        let (time, clock, output) = held(1.0, 0.02, 0.1001);
        let found = measure(&time, &clock, &output, VDD, &thresholds, &stay(Edge::Rise)).unwrap();
        assert!(verdict(&holding, &found, None).unwrap().contains("came back 10.01 %"));

        // ending off the held rail fails even without a bump past the limit
        let ended = CaptureRecord { data_edge: Edge::Rise, delay_ps: None, final_offset: 0.0101, largest_return: Some(0.0101) };
        assert!(verdict(&holding, &ended, None).unwrap().contains("1.01 % of vdd"));
    }

    #[test]
    fn a_latch_setup_delay_runs_from_the_data_edge() {
        // data rising through half of vdd at 20 ps as the trigger, Q rising at 50 ps
        let thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        let (time, data, falling) = traces(0.0, 0.0);
        let output: Vec<f64> = falling.iter().map(|value| VDD - value).collect();
        let window = CaptureWindow { expect: Expect::Switch(Edge::Rise), ..window() };
        let found = measure(&time, &data, &output, VDD, &thresholds, &window).unwrap();
        assert!((found.delay_ps.unwrap() - 30.0).abs() < 1e-9, "{found:?}");
        let latch_setup = Judge { expect: Expect::Switch(Edge::Rise), glitch_limit: true };
        assert_eq!(verdict(&latch_setup, &found, Some(28.0)), None);
        assert!(verdict(&latch_setup, &found, Some(27.0)).unwrap().contains("over 1.1 times"));
        assert!(miss(&latch_setup, &found, None).is_err());
    }
}
