use crate::edge::{Edge, Level, SlewOrder, Thresholds};
use std::fmt;

/// Allowed distance of the output from a rail, as a fraction of vdd.
const RAIL_TOLERANCE: f64 = 0.01;

/// The measured edge. The input ramp starts at `start` and the next input
/// edge starts at `end` (both in seconds).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeWindow {
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub start: f64,
    pub end: f64,
}

/// Delay, slew and the two crossing times of one edge, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EdgeResult {
    pub delay: f64,
    pub slew: f64,
    pub trigger: f64,
    pub target: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub enum MeasureError {
    LengthMismatch { signal: &'static str, samples: usize, time_samples: usize },
    TooFewSamples { samples: usize },
    NotFinite { signal: &'static str, index: usize, value: f64 },
    TimeNotIncreasing { index: usize, previous: f64, time: f64 },
    BadWindow { start: f64, end: f64 },
    WindowOutsideTrace { start: f64, end: f64, first: f64, last: f64 },
    BadSupply { vdd: f64 },
    BadThreshold { name: &'static str, percent: f64 },
    SlewLevelsOrder(SlewOrder),
    BadSwing { swing: f64 },
    NoTrigger { edge: Edge, level: f64, start: f64, end: f64 },
    MultipleTriggers { edge: Edge, level: f64, times: Vec<f64> },
    NotAtStartRail { edge: Edge, time: f64, volts: f64, rail: f64, tolerance: f64 },
    NotSettled { edge: Edge, time: f64, volts: f64, rail: f64, tolerance: f64 },
    EdgeNeverCame { edge: Edge, level_name: &'static str, level: f64, start: f64, end: f64 },
    MultipleCrossings { edge: Edge, level_name: &'static str, level: f64, times: Vec<f64> },
    BadSettleRule { fraction: f64, quiet: f64 },
    RampOutsideWindow { start: f64, ramp_end: f64, end: f64 },
    NoCurrent { start: f64, end: f64 },
    CurrentNotSettled { end: f64, current: f64, level: f64, peak: f64 },
    QuietTooShort { settled: f64, end: f64, quiet: f64, needed: f64 },
}

fn message_ps(seconds: f64) -> String {
    format!("{:.4} ps", seconds * 1e12)
}

fn message_ps_list(times: &[f64]) -> String {
    times.iter().map(|&t| message_ps(t)).collect::<Vec<_>>().join(", ")
}

fn message_amps(amps: f64) -> String {
    format!("{:.4} uA", amps * 1e6)
}

fn moving(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "rising",
        Edge::Fall => "falling",
    }
}

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        use MeasureError::*;
        match self {
            LengthMismatch { signal, samples, time_samples } => write!(
                f,
                "{signal} has {samples} samples but time has {time_samples}"
            ),
            TooFewSamples { samples } => {
                write!(f, "trace has {samples} samples, at least 2 are needed")
            }
            NotFinite { signal, index, value } => {
                write!(f, "{signal} sample {index} is {value}")
            }
            TimeNotIncreasing { index, previous, time } => write!(
                f,
                "time does not increase at sample {index} ({:e} s then {:e} s)",
                previous, time
            ),
            BadWindow { start, end } => write!(
                f,
                "window end {} is not after its start {}",
                message_ps(*end),
                message_ps(*start)
            ),
            WindowOutsideTrace { start, end, first, last } => write!(
                f,
                "window {} to {} is outside the trace, which runs from {} to {}",
                message_ps(*start),
                message_ps(*end),
                message_ps(*first),
                message_ps(*last)
            ),
            BadSupply { vdd } => write!(f, "supply {vdd} V must be positive"),
            BadThreshold { name, percent } => write!(
                f,
                "threshold {name} is {percent} %, it must lie strictly between 0 and 100"
            ),
            SlewLevelsOrder(order) => write!(f, "{order}"),
            BadSwing { swing } => write!(f, "voltage swing {swing} V must be positive"),
            NoTrigger { edge, level, start, end } => write!(
                f,
                "input never crosses {level:.4} V {} between {} and {}",
                moving(*edge),
                message_ps(*start),
                message_ps(*end)
            ),
            MultipleTriggers { edge, level, times } => write!(
                f,
                "input crosses {level:.4} V {} {} times, at {}",
                moving(*edge),
                times.len(),
                message_ps_list(times)
            ),
            NotAtStartRail { edge, time, volts, rail, tolerance } => write!(
                f,
                "{edge} output is at {volts:.4} V where the input edge starts ({}), \
                 more than {tolerance:.4} V from its starting rail {rail:.4} V",
                message_ps(*time)
            ),
            NotSettled { edge, time, volts, rail, tolerance } => write!(
                f,
                "{edge} output is at {volts:.4} V at the window end ({}), \
                 more than {tolerance:.4} V from its final rail {rail:.4} V",
                message_ps(*time)
            ),
            EdgeNeverCame { edge, level_name, level, start, end } => write!(
                f,
                "{edge} output edge never came: the output does not cross the {level_name} \
                 level {level:.4} V {} between {} and {}",
                moving(*edge),
                message_ps(*start),
                message_ps(*end)
            ),
            MultipleCrossings { edge, level_name, level, times } => write!(
                f,
                "{edge} output crosses the {level_name} level {level:.4} V {} times, at {}",
                times.len(),
                message_ps_list(times)
            ),
            BadSettleRule { fraction, quiet } => write!(
                f,
                "settle rule of fraction {fraction} and quiet stretch {quiet} is not two numbers \
                 strictly between 0 and 1"
            ),
            RampOutsideWindow { start, ramp_end, end } => write!(
                f,
                "input ramp end {} does not lie strictly between the charge window's start {} \
                 and its hard end {}",
                message_ps(*ramp_end),
                message_ps(*start),
                message_ps(*end)
            ),
            NoCurrent { start, end } => write!(
                f,
                "current is zero throughout {} to {}",
                message_ps(*start),
                message_ps(*end)
            ),
            CurrentNotSettled { end, current, level, peak } => write!(
                f,
                "current is {} at the hard end {}, above its settled level {} for a peak of {}",
                message_amps(*current),
                message_ps(*end),
                message_amps(*level),
                message_amps(*peak)
            ),
            QuietTooShort { settled, end, quiet, needed } => write!(
                f,
                "current settles only at {}, {} before the hard end {}, \
                 where a quiet stretch of {} is needed",
                message_ps(*settled),
                message_ps(*quiet),
                message_ps(*end),
                message_ps(*needed)
            ),
        }
    }
}

impl std::error::Error for MeasureError {}

// input checks

fn check_trace(time: &[f64], signals: &[(&'static str, &[f64])]) -> Result<(), MeasureError> {
    for &(signal, values) in signals {
        if values.len() != time.len() {
            return Err(MeasureError::LengthMismatch {
                signal,
                samples: values.len(),
                time_samples: time.len(),
            });
        }
    }
    if time.len() < 2 {
        return Err(MeasureError::TooFewSamples { samples: time.len() });
    }

    for (index, &t) in time.iter().enumerate() {
        if !t.is_finite() {
            return Err(MeasureError::NotFinite { signal: "time", index, value: t });
        }
        if index > 0 && t <= time[index - 1] {
            return Err(MeasureError::TimeNotIncreasing {
                index,
                previous: time[index - 1],
                time: t,
            });
        }
    }

    for &(signal, values) in signals {
        if let Some(index) = values.iter().position(|v| !v.is_finite()) {
            return Err(MeasureError::NotFinite { signal, index, value: values[index] });
        }
    }
    Ok(())
}

fn check_window(time: &[f64], start: f64, end: f64) -> Result<(), MeasureError> {
    if !(start.is_finite() && end.is_finite() && end > start) {
        return Err(MeasureError::BadWindow { start, end });
    }
    let first = time[0];
    let last = time[time.len() - 1];
    if start < first || end > last {
        return Err(MeasureError::WindowOutsideTrace { start, end, first, last });
    }
    Ok(())
}

fn threshold_level(name: &'static str, percent: f64, vdd: f64) -> Result<f64, MeasureError> {
    if !(percent > 0.0 && percent < 100.0) {
        return Err(MeasureError::BadThreshold { name, percent });
    }
    Ok(percent / 100.0 * vdd)
}

// waveform helpers

/// Index range of the segments that reach into [start, end].
fn segments(time: &[f64], start: f64, end: f64) -> std::ops::Range<usize> {
    let first = time.partition_point(|&t| t < start).saturating_sub(1);
    let last = time.partition_point(|&t| t <= end).min(time.len() - 1);
    first..last.max(first)
}

fn segment_value(time: &[f64], values: &[f64], index: usize, t: f64) -> f64 {
    let (t0, t1) = (time[index], time[index + 1]);
    values[index] + (values[index + 1] - values[index]) * (t - t0) / (t1 - t0)
}

fn interpolate(time: &[f64], values: &[f64], t: f64) -> f64 {
    let next = time.partition_point(|&x| x <= t);
    if next == 0 {
        values[0]
    } else if next >= time.len() {
        values[time.len() - 1]
    } else {
        segment_value(time, values, next - 1, t)
    }
}

/// Every crossing of `level` whose interpolated time lies in [start, end].
/// A rise is a pair with v[i] < level <= v[i+1], a fall v[i] > level >= v[i+1],
/// so a sample sitting exactly on the level is counted once.
fn crossings(time: &[f64], values: &[f64], level: f64, start: f64, end: f64) -> Vec<(f64, Edge)> {
    let mut found = Vec::new();
    for index in segments(time, start, end) {
        let (a, b) = (values[index], values[index + 1]);
        let edge = if a < level && level <= b {
            Edge::Rise
        } else if a > level && level >= b {
            Edge::Fall
        } else {
            continue;
        };
        let t = time[index] + (level - a) / (b - a) * (time[index + 1] - time[index]);
        if t >= start && t <= end {
            found.push((t, edge));
        }
    }
    found
}

fn output_crossing(
    time: &[f64],
    output: &[f64],
    level_name: &'static str,
    level: f64,
    window: &EdgeWindow,
) -> Result<f64, MeasureError> {
    let edge = window.output_edge;
    let found = crossings(time, output, level, window.start, window.end);
    let expected: Vec<f64> = found.iter().filter(|c| c.1 == edge).map(|c| c.0).collect();
    if expected.is_empty() {
        return Err(MeasureError::EdgeNeverCame {
            edge,
            level_name,
            level,
            start: window.start,
            end: window.end,
        });
    }
    if found.len() > 1 {
        return Err(MeasureError::MultipleCrossings {
            edge,
            level_name,
            level,
            times: found.iter().map(|c| c.0).collect(),
        });
    }
    Ok(expected[0])
}

// measurements

pub fn measure_edge(
    time: &[f64],
    input: &[f64],
    output: &[f64],
    vdd: f64,
    window: &EdgeWindow,
    thresholds: &Thresholds,
) -> Result<EdgeResult, MeasureError> {
    if !(vdd.is_finite() && vdd > 0.0) {
        return Err(MeasureError::BadSupply { vdd });
    }
    check_trace(time, &[("input", input), ("output", output)])?;
    check_window(time, window.start, window.end)?;

    // threshold levels in volts
    let input_edge = window.input_edge;
    let edge = window.output_edge;
    let volts = |level: Level, edge: Edge| {
        threshold_level(level.attribute(edge), thresholds.level(level, edge), vdd)
    };
    let input_level = volts(Level::Input, input_edge)?;
    let delay_level = volts(Level::Output, edge)?;
    thresholds.check_slew(edge).map_err(MeasureError::SlewLevelsOrder)?;
    let lower_level = volts(Level::SlewLower, edge)?;
    let upper_level = volts(Level::SlewUpper, edge)?;

    // trigger
    let triggers: Vec<f64> = crossings(time, input, input_level, window.start, window.end)
        .into_iter()
        .filter(|c| c.1 == input_edge)
        .map(|c| c.0)
        .collect();
    let trigger = match triggers.as_slice() {
        [] => {
            return Err(MeasureError::NoTrigger {
                edge: input_edge,
                level: input_level,
                start: window.start,
                end: window.end,
            })
        }
        [t] => *t,
        _ => {
            return Err(MeasureError::MultipleTriggers {
                edge: input_edge,
                level: input_level,
                times: triggers,
            })
        }
    };

    // output starts from its rail where the input edge begins. A slow input can move an
    // inverter's output before its own 50 % point, so the trigger itself is too late to ask.
    // Feedthrough of a fast input can push the output past the rail, away from the transition,
    // and that is no half-swung start either.
    let (start_rail, final_rail, direction) = match edge {
        Edge::Rise => (0.0, vdd, 1.0),
        Edge::Fall => (vdd, 0.0, -1.0),
    };
    let tolerance = RAIL_TOLERANCE * vdd;
    let at_start = interpolate(time, output, window.start);
    if (at_start - start_rail) * direction > tolerance {
        return Err(MeasureError::NotAtStartRail {
            edge,
            time: window.start,
            volts: at_start,
            rail: start_rail,
            tolerance,
        });
    }

    // delay and slew crossings
    let target = output_crossing(time, output, "delay", delay_level, window)?;
    let lower = output_crossing(time, output, "slew lower", lower_level, window)?;
    let upper = output_crossing(time, output, "slew upper", upper_level, window)?;

    // output settles on its final rail
    let at_end = interpolate(time, output, window.end);
    if (final_rail - at_end) * direction > tolerance {
        return Err(MeasureError::NotSettled {
            edge,
            time: window.end,
            volts: at_end,
            rail: final_rail,
            tolerance,
        });
    }

    let slew = match edge {
        Edge::Rise => upper - lower,
        Edge::Fall => lower - upper,
    };
    Ok(EdgeResult { delay: target - trigger, slew, trigger, target })
}

/// Trapezoidal integral of `current` over [t0, t1], in coulombs. The end
/// points are interpolated when they fall between samples.
pub fn charge(time: &[f64], current: &[f64], t0: f64, t1: f64) -> Result<f64, MeasureError> {
    check_trace(time, &[("current", current)])?;
    check_window(time, t0, t1)?;

    let mut total = 0.0;
    for index in segments(time, t0, t1) {
        let a = time[index].max(t0);
        let b = time[index + 1].min(t1);
        if b > a {
            let ia = segment_value(time, current, index, a);
            let ib = segment_value(time, current, index, b);
            total += 0.5 * (ia + ib) * (b - a);
        }
    }
    Ok(total)
}

/// Charge moved over [t0, t1] divided by the voltage swing, in farads.
pub fn capacitance(
    time: &[f64],
    current: &[f64],
    t0: f64,
    t1: f64,
    swing: f64,
) -> Result<f64, MeasureError> {
    if !(swing.is_finite() && swing > 0.0) {
        return Err(MeasureError::BadSwing { swing });
    }
    Ok(charge(time, current, t0, t1)?.abs() / swing)
}

/// When a pin's current counts as settled after its input ramp.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SettleRule {
    /// Largest settled current, as a fraction of the peak in the window
    pub fraction: f64,
    /// Shortest quiet stretch before the hard end, as a fraction of the window
    pub quiet: f64,
}

/// The rule of the capacitance windows. A fifth of the fraction, 0.2 % of the peak, moved the
/// capacitance of INVx1 A, DFFHQNx1 CLK and D and DHLx2 CLK at tt by at most 0.48 %. A current
/// that falls below the level only near the hard end may be a slow stage still moving, so it must
/// stay there for the last quarter of the window.
pub const CHARGE_SETTLE: SettleRule = SettleRule { fraction: 0.01, quiet: 0.25 };

/// Charge of one transition in coulombs, the time in seconds its current settled, and the peak
/// current in amperes.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SettledCharge {
    pub charge: f64,
    pub settled: f64,
    pub peak: f64,
}

/// Charge from `start` to the time the current settles after `ramp_end`.
///
/// The current has settled at the first time after the ramp's end from which |i| stays at or
/// below `rule.fraction` of the largest |i| in [start, end] until the hard end `end`. Between
/// samples the current is linear, so that time is a sample or the interpolated crossing of the
/// level. The current must be settled by `end`, and for at least `rule.quiet` of the window
/// before it, or the measurement fails.
pub fn settled_charge(
    time: &[f64],
    current: &[f64],
    start: f64,
    ramp_end: f64,
    end: f64,
    rule: SettleRule,
) -> Result<SettledCharge, MeasureError> {
    let (fraction, quiet) = (rule.fraction, rule.quiet);
    if !(fraction > 0.0 && fraction < 1.0 && quiet > 0.0 && quiet < 1.0) {
        return Err(MeasureError::BadSettleRule { fraction, quiet });
    }
    check_trace(time, &[("current", current)])?;
    check_window(time, start, end)?;
    if !(ramp_end > start && ramp_end < end) {
        return Err(MeasureError::RampOutsideWindow { start, ramp_end, end });
    }

    // the window as (time, current) corners, its ends interpolated
    let mut corners = vec![(start, interpolate(time, current, start))];
    let inside = time.partition_point(|&t| t <= start)..time.partition_point(|&t| t < end);
    corners.extend(inside.map(|index| (time[index], current[index])));
    corners.push((end, interpolate(time, current, end)));

    let peak = corners.iter().map(|corner| corner.1.abs()).fold(0.0, f64::max);
    if peak == 0.0 {
        return Err(MeasureError::NoCurrent { start, end });
    }
    let level = fraction * peak;
    let last = corners[corners.len() - 1].1;
    if last.abs() > level {
        return Err(MeasureError::CurrentNotSettled { end, current: last, level, peak });
    }

    // last corner above the level, with the ramp's end as the earliest
    let after_ramp = corners.partition_point(|corner| corner.0 <= ramp_end);
    let mut tail = vec![(ramp_end, interpolate(time, current, ramp_end))];
    tail.extend_from_slice(&corners[after_ramp..]);
    let settled = match tail.iter().rposition(|corner| corner.1.abs() > level) {
        None => ramp_end,
        Some(index) => {
            // |i| is convex along a segment, so it meets the level once on its way down
            let ((t0, i0), (t1, i1)) = (tail[index], tail[index + 1]);
            t0 + (level.copysign(i0) - i0) / (i1 - i0) * (t1 - t0)
        }
    };

    let needed = quiet * (end - start);
    if end - settled < needed {
        return Err(MeasureError::QuietTooShort { settled, end, quiet: end - settled, needed });
    }
    Ok(SettledCharge { charge: charge(time, current, start, settled)?, settled, peak })
}

/// Settled charge over the voltage swing, in farads.
pub fn settled_capacitance(
    time: &[f64],
    current: &[f64],
    start: f64,
    ramp_end: f64,
    end: f64,
    rule: SettleRule,
    swing: f64,
) -> Result<f64, MeasureError> {
    if !(swing.is_finite() && swing > 0.0) {
        return Err(MeasureError::BadSwing { swing });
    }
    Ok(settled_charge(time, current, start, ramp_end, end, rule)?.charge.abs() / swing)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 0.7;
    const PS: f64 = 1e-12;

    fn standard() -> Thresholds {
        Thresholds::both_edges(50.0, 10.0, 90.0)
    }

    // Rise and fall levels all differ, so a mixed-up edge or a swapped
    // lower and upper slew level changes the answer.
    fn skewed() -> Thresholds {
        Thresholds {
            input_rise: 40.0,
            input_fall: 60.0,
            output_rise: 45.0,
            output_fall: 55.0,
            slew_lower_rise: 20.0,
            slew_lower_fall: 30.0,
            slew_upper_rise: 80.0,
            slew_upper_fall: 70.0,
        }
    }

    fn pwl(corners: &[(f64, f64)], t: f64) -> f64 {
        if t <= corners[0].0 {
            return corners[0].1;
        }
        for pair in corners.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            if t <= t1 {
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
            }
        }
        corners[corners.len() - 1].1
    }

    /// Samples two PWL waveforms (corners in ps) on a 1 ps grid that also
    /// holds every corner, and returns time in seconds.
    fn trace(input: &[(f64, f64)], output: &[(f64, f64)], stop: f64) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        let mut grid: Vec<f64> = (0..=stop as usize).map(|k| k as f64).collect();
        grid.extend(input.iter().chain(output).map(|c| c.0));
        grid.sort_by(|a, b| a.partial_cmp(b).unwrap());
        grid.dedup();
        let time = grid.iter().map(|t| t * PS).collect();
        let vin = grid.iter().map(|&t| pwl(input, t)).collect();
        let vout = grid.iter().map(|&t| pwl(output, t)).collect();
        (time, vin, vout)
    }

    fn window(input_edge: Edge, output_edge: Edge, start: f64, end: f64) -> EdgeWindow {
        EdgeWindow { input_edge, output_edge, start: start * PS, end: end * PS }
    }

    fn close(actual: f64, expected: f64) {
        assert!(
            (actual - expected).abs() <= 1e-9 * expected.abs(),
            "got {actual:e}, expected {expected:e}"
        );
    }

    const INPUT_RISE: &[(f64, f64)] = &[(0.0, 0.0), (10.0, 0.0), (30.0, VDD)];
    const INPUT_FALL: &[(f64, f64)] = &[(0.0, VDD), (10.0, VDD), (20.0, 0.0)];

    // clean edges

    #[test]
    fn falling_output_by_hand() {
        // input 50 % at 20 ps; output 0.7 V to 0 over 25..65 ps
        let output = [(0.0, VDD), (25.0, VDD), (65.0, 0.0)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let result = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Fall, 0.0, 100.0), &standard())
            .unwrap();
        close(result.trigger, 20.0 * PS);
        close(result.target, 45.0 * PS);
        close(result.delay, 25.0 * PS);
        // 90 % at 29 ps, 10 % at 61 ps
        close(result.slew, 32.0 * PS);
    }

    #[test]
    fn rising_output_by_hand() {
        // input 50 % at 15 ps; output 0 to 0.7 V over 18..38 ps
        let output = [(0.0, 0.0), (18.0, 0.0), (38.0, VDD)];
        let (t, vin, vout) = trace(INPUT_FALL, &output, 80.0);
        let result = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Fall, Edge::Rise, 0.0, 80.0), &standard())
            .unwrap();
        close(result.trigger, 15.0 * PS);
        close(result.target, 28.0 * PS);
        close(result.delay, 13.0 * PS);
        // 10 % at 20 ps, 90 % at 36 ps
        close(result.slew, 16.0 * PS);
    }

    #[test]
    fn skewed_thresholds_rising_output() {
        // input_fall 60 % (0.42 V) is reached 8 ps into a 0.035 V/ps fall at 10 ps
        let input = [(0.0, VDD), (10.0, VDD), (30.0, 0.0)];
        // 0.035 V/ps up to 0.35 V at 30 ps, then 0.35 V over 30 ps
        let output = [(0.0, 0.0), (20.0, 0.0), (30.0, 0.35), (60.0, VDD)];
        let (t, vin, vout) = trace(&input, &output, 100.0);
        let result = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Fall, Edge::Rise, 0.0, 100.0), &skewed())
            .unwrap();
        close(result.trigger, 18.0 * PS);
        // output_rise 45 % = 0.315 V at 29 ps
        close(result.target, 29.0 * PS);
        close(result.delay, 11.0 * PS);
        // 20 % = 0.14 V at 24 ps, 80 % = 0.56 V at 48 ps
        close(result.slew, 24.0 * PS);
    }

    #[test]
    fn skewed_thresholds_falling_output() {
        // input_rise 40 % (0.28 V) at 18 ps
        let input = [(0.0, 0.0), (10.0, 0.0), (30.0, VDD)];
        // 0.35 V over 30 ps down to 0.35 V at 50 ps, then 0.035 V/ps
        let output = [(0.0, VDD), (20.0, VDD), (50.0, 0.35), (60.0, 0.0)];
        let (t, vin, vout) = trace(&input, &output, 100.0);
        let result = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Fall, 0.0, 100.0), &skewed())
            .unwrap();
        close(result.trigger, 18.0 * PS);
        // output_fall 55 % = 0.385 V at 47 ps
        close(result.target, 47.0 * PS);
        close(result.delay, 29.0 * PS);
        // 70 % = 0.49 V at 38 ps, 30 % = 0.21 V at 54 ps
        close(result.slew, 16.0 * PS);
    }

    #[test]
    fn second_cycle_ignores_first() {
        let input = [(0.0, 0.0), (10.0, 0.0), (30.0, VDD), (110.0, VDD), (130.0, 0.0)];
        let output = [(0.0, VDD), (25.0, VDD), (65.0, 0.0), (125.0, 0.0), (165.0, VDD)];
        let (t, vin, vout) = trace(&input, &output, 200.0);

        let first = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Fall, 0.0, 100.0), &standard())
            .unwrap();
        close(first.delay, 25.0 * PS);
        close(first.slew, 32.0 * PS);

        let second = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Fall, Edge::Rise, 100.0, 200.0), &standard())
            .unwrap();
        close(second.trigger, 120.0 * PS);
        close(second.target, 145.0 * PS);
        close(second.delay, 25.0 * PS);
        close(second.slew, 32.0 * PS);
    }

    #[test]
    fn negative_delay_is_kept() {
        // With a 0.3 % output threshold the output crosses 2.1 mV at 13.5 ps,
        // before the 20 ps trigger, while still within 1 % of ground.
        let mut thresholds = standard();
        thresholds.output_rise = 0.3;
        let output = [(0.0, 0.0), (10.0, 0.0), (20.0, 0.006), (40.0, VDD)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let result = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Rise, 0.0, 100.0), &thresholds)
            .unwrap();
        close(result.delay, -6.5 * PS);
        close(result.slew, (0.63 - 0.07) / (VDD - 0.006) * 20.0 * PS);
    }

    #[test]
    fn sample_on_level_counts_once() {
        let time = [0.0, 1.0, 2.0];
        assert_eq!(crossings(&time, &[0.0, 0.35, 0.7], 0.35, 0.0, 2.0), vec![(1.0, Edge::Rise)]);
        assert_eq!(crossings(&time, &[0.7, 0.35, 0.0], 0.35, 0.0, 2.0), vec![(1.0, Edge::Fall)]);
        // touching the level from below and leaving again
        assert_eq!(crossings(&time, &[0.0, 0.35, 0.0], 0.35, 0.0, 2.0), vec![(1.0, Edge::Rise)]);
    }

    // bad edges

    #[test]
    fn half_swung_output_fails() {
        let output = [(0.0, 0.3), (25.0, 0.3), (45.0, VDD)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Rise, 0.0, 100.0), &standard())
            .unwrap_err();
        match error {
            MeasureError::NotAtStartRail { volts, rail, .. } => {
                close(volts, 0.3);
                assert_eq!(rail, 0.0);
            }
            other => panic!("unexpected {other}"),
        }
    }

    #[test]
    fn glitch_over_delay_level_fails() {
        let output = [(0.0, VDD), (25.0, VDD), (35.0, 0.2), (40.0, 0.5), (45.0, 0.0)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Fall, 0.0, 100.0), &standard())
            .unwrap_err();
        match error {
            MeasureError::MultipleCrossings { level_name, times, .. } => {
                assert_eq!(level_name, "delay");
                assert_eq!(times.len(), 3);
            }
            other => panic!("unexpected {other}"),
        }
    }

    #[test]
    fn ringing_over_slew_level_fails() {
        let output = [(0.0, 0.0), (25.0, 0.0), (40.0, VDD), (45.0, 0.6), (50.0, VDD)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Rise, 0.0, 100.0), &standard())
            .unwrap_err();
        match error {
            MeasureError::MultipleCrossings { level_name, times, .. } => {
                assert_eq!(level_name, "slew upper");
                assert_eq!(times.len(), 3);
            }
            other => panic!("unexpected {other}"),
        }
    }

    #[test]
    fn missing_edge_fails() {
        for (edge, rail) in [(Edge::Rise, 0.0), (Edge::Fall, VDD)] {
            let output = [(0.0, rail), (100.0, rail)];
            let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
            let error = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, edge, 0.0, 100.0), &standard())
                .unwrap_err();
            assert!(
                matches!(error, MeasureError::EdgeNeverCame { level_name: "delay", .. }),
                "{error}"
            );
        }
    }

    #[test]
    fn edge_after_window_end_never_came() {
        let output = [(0.0, 0.0), (60.0, 0.0), (80.0, VDD)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Rise, 0.0, 50.0), &standard())
            .unwrap_err();
        assert!(matches!(error, MeasureError::EdgeNeverCame { .. }), "{error}");
    }

    fn offset_at_trigger(edge: Edge, fraction: f64) -> Result<EdgeResult, MeasureError> {
        let offset = fraction * VDD;
        let output = match edge {
            Edge::Rise => [(0.0, offset), (25.0, offset), (45.0, VDD)],
            Edge::Fall => [(0.0, VDD - offset), (25.0, VDD - offset), (45.0, 0.0)],
        };
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, edge, 0.0, 100.0), &standard())
    }

    #[test]
    fn start_rail_limit() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert!(offset_at_trigger(edge, 0.009).is_ok());
            let error = offset_at_trigger(edge, 0.011).unwrap_err();
            assert!(matches!(error, MeasureError::NotAtStartRail { .. }), "{error}");
        }
    }

    #[test]
    fn output_moving_before_the_trigger_passes() {
        // slow input: the output leaves its rail at 15 ps, the input passes 50 % at 20 ps
        let output = [(0.0, VDD), (15.0, VDD), (45.0, 0.0)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let result =
            measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Fall, 0.0, 100.0), &standard()).unwrap();
        close(result.delay, 10.0 * PS);
    }

    #[test]
    fn overshoot_past_the_start_rail_passes() {
        // a fast input couples onto the output and pushes it 5 % beyond its rail before it moves
        for edge in [Edge::Rise, Edge::Fall] {
            assert!(offset_at_trigger(edge, -0.05).is_ok());
        }
    }

    fn offset_at_end(edge: Edge, fraction: f64) -> Result<EdgeResult, MeasureError> {
        let offset = fraction * VDD;
        let output = match edge {
            Edge::Rise => [(0.0, 0.0), (25.0, 0.0), (45.0, VDD - offset)],
            Edge::Fall => [(0.0, VDD), (25.0, VDD), (45.0, offset)],
        };
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, edge, 0.0, 100.0), &standard())
    }

    #[test]
    fn settled_limit() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert!(offset_at_end(edge, 0.009).is_ok());
            let error = offset_at_end(edge, 0.011).unwrap_err();
            assert!(matches!(error, MeasureError::NotSettled { .. }), "{error}");
        }
    }

    #[test]
    fn still_moving_at_window_end_fails() {
        // 90 % is passed at 43 ps but the output is only at 95 % by 50 ps
        let output = [(0.0, 0.0), (25.0, 0.0), (45.0, VDD), (45.0 + 1e-9, VDD)];
        let slow = [(0.0, 0.0), (25.0, 0.0), (50.0, 0.95 * VDD), (60.0, VDD)];
        let (t, vin, vout) = trace(INPUT_RISE, &slow, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Rise, 0.0, 50.0), &standard())
            .unwrap_err();
        assert!(matches!(error, MeasureError::NotSettled { .. }), "{error}");
        let _ = output;
    }

    #[test]
    fn trigger_count() {
        let output = [(0.0, VDD), (25.0, VDD), (65.0, 0.0)];
        let w = window(Edge::Rise, Edge::Fall, 0.0, 100.0);

        // never rises
        let (t, vin, vout) = trace(&[(0.0, 0.0), (100.0, 0.0)], &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &w, &standard()).unwrap_err();
        assert!(matches!(error, MeasureError::NoTrigger { .. }), "{error}");

        // falls only
        let (t, vin, vout) = trace(INPUT_FALL, &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &w, &standard()).unwrap_err();
        assert!(matches!(error, MeasureError::NoTrigger { .. }), "{error}");

        // rises twice
        let input = [(0.0, 0.0), (10.0, 0.0), (15.0, VDD), (18.0, 0.0), (30.0, VDD)];
        let (t, vin, vout) = trace(&input, &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &w, &standard()).unwrap_err();
        match error {
            MeasureError::MultipleTriggers { times, .. } => assert_eq!(times.len(), 2),
            other => panic!("unexpected {other}"),
        }
    }

    // garbled inputs

    fn clean() -> (Vec<f64>, Vec<f64>, Vec<f64>) {
        trace(INPUT_RISE, &[(0.0, VDD), (25.0, VDD), (65.0, 0.0)], 100.0)
    }

    fn run(time: &[f64], input: &[f64], output: &[f64], vdd: f64, w: EdgeWindow, th: &Thresholds) -> MeasureError {
        let error = measure_edge(time, input, output, vdd, &w, th).unwrap_err();
        assert!(!error.to_string().is_empty());
        error
    }

    #[test]
    fn garbled_trace_fails() {
        let (t, vin, vout) = clean();
        let w = window(Edge::Rise, Edge::Fall, 0.0, 100.0);
        let th = standard();

        let short = &vin[..vin.len() - 1];
        assert!(matches!(run(&t, short, &vout, VDD, w, &th), MeasureError::LengthMismatch { signal: "input", .. }));
        let short = &vout[..vout.len() - 1];
        assert!(matches!(run(&t, &vin, short, VDD, w, &th), MeasureError::LengthMismatch { signal: "output", .. }));

        let one = [0.0];
        assert!(matches!(run(&one, &one, &one, VDD, w, &th), MeasureError::TooFewSamples { samples: 1 }));
        assert!(matches!(run(&[], &[], &[], VDD, w, &th), MeasureError::TooFewSamples { samples: 0 }));

        let mut repeated = t.clone();
        repeated[5] = repeated[4];
        assert!(matches!(run(&repeated, &vin, &vout, VDD, w, &th), MeasureError::TimeNotIncreasing { index: 5, .. }));
        let mut backwards = t.clone();
        backwards[5] = repeated[3];
        assert!(matches!(run(&backwards, &vin, &vout, VDD, w, &th), MeasureError::TimeNotIncreasing { index: 5, .. }));

        let mut bad = t.clone();
        bad[7] = f64::NAN;
        assert!(matches!(run(&bad, &vin, &vout, VDD, w, &th), MeasureError::NotFinite { signal: "time", index: 7, .. }));
        let mut bad = vin.clone();
        bad[7] = f64::NAN;
        assert!(matches!(run(&t, &bad, &vout, VDD, w, &th), MeasureError::NotFinite { signal: "input", index: 7, .. }));
        let mut bad = vout.clone();
        bad[7] = f64::NAN;
        assert!(matches!(run(&t, &vin, &bad, VDD, w, &th), MeasureError::NotFinite { signal: "output", index: 7, .. }));
    }

    #[test]
    fn garbled_window_fails() {
        let (t, vin, vout) = clean();
        let th = standard();
        let cases = [(50.0, 50.0), (60.0, 40.0), (f64::NAN, 100.0), (0.0, f64::NAN)];
        for (start, end) in cases {
            let error = run(&t, &vin, &vout, VDD, window(Edge::Rise, Edge::Fall, start, end), &th);
            assert!(matches!(error, MeasureError::BadWindow { .. }), "{error}");
        }
        for (start, end) in [(-0.001, 100.0), (0.0, 100.001)] {
            let error = run(&t, &vin, &vout, VDD, window(Edge::Rise, Edge::Fall, start, end), &th);
            assert!(matches!(error, MeasureError::WindowOutsideTrace { .. }), "{error}");
        }
    }

    #[test]
    fn bad_supply_fails() {
        let (t, vin, vout) = clean();
        let w = window(Edge::Rise, Edge::Fall, 0.0, 100.0);
        for vdd in [0.0, -VDD, f64::NAN, f64::INFINITY] {
            assert!(matches!(run(&t, &vin, &vout, vdd, w, &standard()), MeasureError::BadSupply { .. }));
        }
    }

    #[test]
    fn bad_thresholds_fail() {
        let (t, vin, vout) = clean();
        let w = window(Edge::Rise, Edge::Fall, 0.0, 100.0);
        for percent in [0.0, 100.0, -5.0, f64::NAN] {
            let mut th = standard();
            th.input_rise = percent;
            assert!(matches!(run(&t, &vin, &vout, VDD, w, &th), MeasureError::BadThreshold { name: "input_threshold_pct_rise", .. }));
            let mut th = standard();
            th.output_fall = percent;
            assert!(matches!(run(&t, &vin, &vout, VDD, w, &th), MeasureError::BadThreshold { name: "output_threshold_pct_fall", .. }));
        }

        let mut th = standard();
        th.slew_lower_fall = 90.0;
        assert!(matches!(run(&t, &vin, &vout, VDD, w, &th), MeasureError::SlewLevelsOrder(_)));
        let mut th = standard();
        th.slew_lower_fall = 90.0;
        th.slew_upper_fall = 10.0;
        assert!(matches!(run(&t, &vin, &vout, VDD, w, &th), MeasureError::SlewLevelsOrder(_)));

        // slew levels strictly inside the swing, checked on the measured edge
        for (lower, upper, passes) in [(0.1, 90.0, true), (0.0, 90.0, false), (10.0, 99.9, true), (10.0, 100.0, false)] {
            let mut th = standard();
            th.slew_lower_fall = lower;
            th.slew_upper_fall = upper;
            match measure_edge(&t, &vin, &vout, VDD, &w, &th) {
                Ok(_) => assert!(passes, "{lower} to {upper} % passed"),
                Err(error) => {
                    assert!(!passes, "{lower} to {upper} %: {error}");
                    assert!(matches!(error, MeasureError::SlewLevelsOrder(_)), "{error}");
                }
            }
        }

        // levels of the other edge are not used
        let mut th = standard();
        th.slew_lower_rise = 90.0;
        th.input_fall = f64::NAN;
        assert!(measure_edge(&t, &vin, &vout, VDD, &w, &th).is_ok());
    }

    #[test]
    fn messages_give_times_and_volts() {
        let output = [(0.0, 0.3), (25.0, 0.3), (45.0, VDD)];
        let (t, vin, vout) = trace(INPUT_RISE, &output, 100.0);
        let error = measure_edge(&t, &vin, &vout, VDD, &window(Edge::Rise, Edge::Rise, 0.0, 100.0), &standard())
            .unwrap_err();
        let text = error.to_string();
        assert!(text.contains("0.3000 V"), "{text}");
        assert!(text.contains("0.0000 ps"), "{text}");
    }

    // charge

    fn grid(count: usize) -> Vec<f64> {
        (0..count).map(|k| k as f64 * PS).collect()
    }

    #[test]
    fn constant_current() {
        let t = grid(11);
        let i = vec![2e-3; 11];
        close(charge(&t, &i, 0.0, 10.0 * PS).unwrap(), 2e-14);
        close(charge(&t, &i, 1.5 * PS, 7.25 * PS).unwrap(), 2e-3 * 5.75 * PS);
        close(charge(&t, &i, 2.2 * PS, 2.8 * PS).unwrap(), 2e-3 * 0.6 * PS);
    }

    #[test]
    fn triangular_current() {
        // 0 to 1 mA over 5 ps and back over 5 ps
        let t = grid(11);
        let i: Vec<f64> = (0..11).map(|k| 1e-3 * (5.0 - (k as f64 - 5.0).abs()) / 5.0).collect();
        close(charge(&t, &i, 0.0, 10.0 * PS).unwrap(), 5e-15);
        // less 0.625 fC before 2.5 ps and 0.225 fC after 8.5 ps
        close(charge(&t, &i, 2.5 * PS, 8.5 * PS).unwrap(), 4.15e-15);
        // 0.2 mA/ps inside one segment gives 0.1 * (2.8^2 - 2.2^2) mA ps
        close(charge(&t, &i, 2.2 * PS, 2.8 * PS).unwrap(), 0.3e-15);
    }

    #[test]
    fn capacitance_from_current() {
        let t = grid(11);
        let i = vec![-2e-3; 11];
        close(charge(&t, &i, 0.0, 10.0 * PS).unwrap(), -2e-14);
        close(capacitance(&t, &i, 0.0, 10.0 * PS, VDD).unwrap(), 2e-14 / VDD);
        for swing in [0.0, -VDD, f64::NAN] {
            let error = capacitance(&t, &i, 0.0, 10.0 * PS, swing).unwrap_err();
            assert!(matches!(error, MeasureError::BadSwing { .. }), "{error}");
        }
    }

    #[test]
    fn garbled_charge_fails() {
        let t = grid(11);
        let i = vec![1e-3; 11];
        let end = 10.0 * PS;

        let error = charge(&t, &i[..10], 0.0, end).unwrap_err();
        assert!(matches!(error, MeasureError::LengthMismatch { signal: "current", .. }), "{error}");
        let error = charge(&t[..1], &i[..1], 0.0, end).unwrap_err();
        assert!(matches!(error, MeasureError::TooFewSamples { .. }), "{error}");

        let mut bad = i.clone();
        bad[3] = f64::NAN;
        let error = charge(&t, &bad, 0.0, end).unwrap_err();
        assert!(matches!(error, MeasureError::NotFinite { signal: "current", index: 3, .. }), "{error}");
        let mut backwards = t.clone();
        backwards.swap(3, 4);
        let error = charge(&backwards, &i, 0.0, end).unwrap_err();
        assert!(matches!(error, MeasureError::TimeNotIncreasing { index: 4, .. }), "{error}");

        let error = charge(&t, &i, 5.0 * PS, 5.0 * PS).unwrap_err();
        assert!(matches!(error, MeasureError::BadWindow { .. }), "{error}");
        let error = charge(&t, &i, 6.0 * PS, 5.0 * PS).unwrap_err();
        assert!(matches!(error, MeasureError::BadWindow { .. }), "{error}");
        let error = charge(&t, &i, 0.0, 10.5 * PS).unwrap_err();
        assert!(matches!(error, MeasureError::WindowOutsideTrace { .. }), "{error}");
        let error = charge(&t, &i, -0.5 * PS, end).unwrap_err();
        assert!(matches!(error, MeasureError::WindowOutsideTrace { .. }), "{error}");
    }

    // settled charge: a 0.1 ps grid to 170 ps, the ramp from 10 to 35 ps, the hard end at 160 ps

    const I0: f64 = 20e-6;
    const START: usize = 100;
    const RAMP_END: usize = 350;
    const END: usize = 1600;

    fn at(index: usize) -> f64 {
        index as f64 * 1e-13
    }

    fn sampled(current: impl Fn(usize) -> f64) -> (Vec<f64>, Vec<f64>) {
        (0..=1700).map(|index| (at(index), current(index))).unzip()
    }

    // I0 over the ramp, then `tail` from the ramp's end on
    fn ramp_then(tail: impl Fn(usize) -> f64) -> (Vec<f64>, Vec<f64>) {
        sampled(|index| match index {
            _ if index < START => 0.0,
            _ if index <= RAMP_END => I0,
            _ => tail(index),
        })
    }

    fn settle(time: &[f64], current: &[f64], end: usize) -> Result<SettledCharge, MeasureError> {
        settled_charge(time, current, at(START), at(RAMP_END), at(end), CHARGE_SETTLE)
    }

    #[test]
    fn tail_after_the_ramp_is_counted() {
        // I0 for 25 ps, then I0 decaying with 5 ps: 30 I0 ps in all
        let tau = 5.0;
        let (t, i) = ramp_then(|index| I0 * (-((index - RAMP_END) as f64) * 0.1 / tau).exp());
        let analytic = I0 * 30.0 * PS / VDD;

        let ramp_only = capacitance(&t, &i, at(START), at(RAMP_END), VDD).unwrap();
        assert!(ramp_only < 0.9 * analytic, "ramp only {ramp_only:e} F of {analytic:e} F");

        // the level is 1 % of I0, passed 5 ln 100 ps after the ramp
        let settled = settle(&t, &i, END).unwrap();
        assert!((settled.settled / PS - (35.0 + tau * 100f64.ln())).abs() < 0.05, "{settled:?}");
        assert_eq!(settled.peak, I0);
        for sign in [1.0, -1.0] {
            let current: Vec<f64> = i.iter().map(|value| sign * value).collect();
            let measured =
                settled_capacitance(&t, &current, at(START), at(RAMP_END), at(END), CHARGE_SETTLE, VDD).unwrap();
            assert!((measured - analytic).abs() <= 0.005 * analytic, "{measured:e} F of {analytic:e} F");
        }
    }

    #[test]
    fn current_that_never_settles_fails() {
        // a floor of 5 % of the peak, and a tail decaying too slowly (29 % at the hard end)
        let floor = ramp_then(|_| 0.05 * I0);
        let slow = ramp_then(|index| I0 * (-((index - RAMP_END) as f64) * 0.1 / 100.0).exp());
        for (what, (t, i)) in [("floor", floor), ("slow", slow)] {
            for sign in [1.0, -1.0] {
                let current: Vec<f64> = i.iter().map(|value| sign * value).collect();
                let error = settle(&t, &current, END).unwrap_err();
                assert!(matches!(error, MeasureError::CurrentNotSettled { .. }), "{what}: {error}");
            }
        }
    }

    #[test]
    fn settled_level_limit() {
        // a floor just under and just over 1 % of the peak, held to the hard end
        for (ratio, passes) in [(0.0099, true), (0.0101, false)] {
            let (t, i) = ramp_then(|_| ratio * I0);
            match settle(&t, &i, END) {
                Ok(settled) => {
                    assert!(passes, "{ratio} of the peak settled at {} ps", settled.settled / PS);
                    assert!(settled.settled > at(RAMP_END) && settled.settled < at(RAMP_END + 1), "{settled:?}");
                }
                Err(error) => {
                    assert!(!passes, "{ratio} of the peak: {error}");
                    assert!(matches!(error, MeasureError::CurrentNotSettled { .. }), "{error}");
                }
            }
        }
    }

    #[test]
    fn quiet_stretch_limit() {
        // half of I0 until 100 ps, nothing from 100.1 ps on; 1 % is passed at 100.098 ps
        let (t, i) = ramp_then(|index| if index <= 1000 { 0.5 * I0 } else { 0.0 });
        let settled_ps: f64 = 100.0 + 0.1 * 0.49 / 0.5;

        // the quiet stretch is a quarter of the window at a hard end of (ts - start / 4) / 0.75,
        // 130.131 ps; the nearest grid times on either side
        let limit = (settled_ps - 10.0 / 4.0) / 0.75;
        for (end, passes) in [((limit * 10.0).ceil() as usize, true), ((limit * 10.0).floor() as usize, false)] {
            let end_ps = at(end) / PS;
            match settle(&t, &i, end) {
                Ok(settled) => {
                    assert!(passes, "hard end {end_ps} ps passed");
                    assert!((settled.settled / PS - settled_ps).abs() < 1e-9, "{settled:?}");
                }
                Err(error) => {
                    assert!(!passes, "hard end {end_ps} ps: {error}");
                    assert!(matches!(error, MeasureError::QuietTooShort { .. }), "{error}");
                }
            }
        }
    }

    #[test]
    fn larger_peak_sets_the_level_in_either_order() {
        // a ramp current and a later bump of 0.6 of it, in both orders, over a floor of 0.8 % of
        // the larger, 1.3 % of the smaller
        let bump = 600..700;
        for (ramp, later) in [(1.0, 0.6), (0.6, 1.0)] {
            let (t, i) = sampled(|index| match index {
                _ if index < START => 0.0,
                _ if index <= RAMP_END => ramp * I0,
                _ if bump.contains(&index) => later * I0,
                _ => 0.008 * I0,
            });
            let settled = settle(&t, &i, END).unwrap();
            assert_eq!(settled.peak, I0, "ramp {ramp}, later {later}");
            assert!((settled.settled / PS - 69.9).abs() < 0.1 + 1e-9, "{settled:?}");
            close(settled.charge, charge(&t, &i, at(START), settled.settled).unwrap());
        }
    }

    #[test]
    fn garbled_current_fails() {
        let (t, i) = ramp_then(|index| I0 * (-((index - RAMP_END) as f64) * 0.02).exp());
        assert!(settle(&t, &i, END).is_ok());

        let error = settle(&t, &i[..i.len() - 1], END).unwrap_err();
        assert!(matches!(error, MeasureError::LengthMismatch { signal: "current", .. }), "{error}");
        let error = settle(&t, &[], END).unwrap_err();
        assert!(matches!(error, MeasureError::LengthMismatch { signal: "current", .. }), "{error}");
        for (index, value) in [(400, f64::NAN), (1700, f64::INFINITY), (0, f64::NEG_INFINITY)] {
            let mut bad = i.clone();
            bad[index] = value;
            let error = settle(&t, &bad, END).unwrap_err();
            assert!(matches!(error, MeasureError::NotFinite { signal: "current", .. }), "{error}");
        }

        // no current at all
        let error = settle(&t, &vec![0.0; t.len()], END).unwrap_err();
        assert!(matches!(error, MeasureError::NoCurrent { .. }), "{error}");

        // the ramp's end on or outside the window, and a window outside the trace
        for ramp_end in [at(START), at(END), at(50), f64::NAN] {
            let error = settled_charge(&t, &i, at(START), ramp_end, at(END), CHARGE_SETTLE).unwrap_err();
            assert!(matches!(error, MeasureError::RampOutsideWindow { .. }), "{error}");
        }
        let error = settled_charge(&t, &i, at(START), at(RAMP_END), 171.0 * PS, CHARGE_SETTLE).unwrap_err();
        assert!(matches!(error, MeasureError::WindowOutsideTrace { .. }), "{error}");

        for (fraction, quiet) in [(0.0, 0.25), (1.0, 0.25), (f64::NAN, 0.25), (0.01, 0.0), (0.01, 1.0), (0.01, f64::NAN)] {
            let rule = SettleRule { fraction, quiet };
            let error = settled_charge(&t, &i, at(START), at(RAMP_END), at(END), rule).unwrap_err();
            assert!(matches!(error, MeasureError::BadSettleRule { .. }), "{error}");
        }
        for swing in [0.0, -VDD, f64::NAN] {
            let error =
                settled_capacitance(&t, &i, at(START), at(RAMP_END), at(END), CHARGE_SETTLE, swing).unwrap_err();
            assert!(matches!(error, MeasureError::BadSwing { .. }), "{error}");
        }
    }

    #[test]
    fn settle_messages_give_times_and_currents() {
        let (t, i) = ramp_then(|_| 0.05 * I0);
        let text = settle(&t, &i, END).unwrap_err().to_string();
        for part in ["1.0000 uA", "160.0000 ps", "0.2000 uA", "20.0000 uA"] {
            assert!(text.contains(part), "{part}: {text}");
        }
        let (t, i) = ramp_then(|index| if index <= 1500 { 0.5 * I0 } else { 0.0 });
        let text = settle(&t, &i, END).unwrap_err().to_string();
        for part in ["150.0980 ps", "9.9020 ps", "37.5000 ps"] {
            assert!(text.contains(part), "{part}: {text}");
        }
    }
}
