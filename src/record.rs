// Points and what was measured at them, shared by the sweep, the cache and the checks.

use crate::edge::Edge;
use anyhow::{bail, Result};
use serde::{Deserialize, Serialize};

/// Fit set: slews by loads, fixed and disjoint from the unseen set.
pub const FIT_SLEWS_PS: [f64; 4] = [5.0, 20.0, 80.0, 320.0];
pub const FIT_LOADS_FF: [f64; 4] = [0.72, 2.88, 11.52, 46.08];

/// Unseen set: grid points the fit never sees, points between grid points, and one point in the
/// last interval of each axis.
pub const UNSEEN_SLEWS_PS: [f64; 3] = [10.0, 56.6, 226.0];
pub const UNSEEN_LOADS_FF: [f64; 3] = [1.44, 8.15, 32.6];

/// Slews of the tau calibration rows.
pub const CALIBRATION_SLEWS_PS: [f64; 2] = [5.0, 20.0];

/// Input slew of the capacitance decks.
pub const CAPACITANCE_SLEW_PS: f64 = 20.0;

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointSpec {
    pub slew_ps: f64,
    pub load_ff: f64,
}

pub fn grid(slews: &[f64], loads: &[f64]) -> Vec<PointSpec> {
    let mut points = Vec::new();
    for &slew_ps in slews {
        for &load_ff in loads {
            points.push(PointSpec { slew_ps, load_ff });
        }
    }
    points
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Measured {
    pub output_edge: Edge,
    pub side: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct EdgeRecord {
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub delay_ps: f64,
    pub slew_ps: f64,
    /// Side state the edge was measured in, such as D=1
    pub side: String,
}

/// The edge of the slowest side state among those measured at one point with this output edge,
/// as a table without `when` must hold. Of equal delays the state measured first is kept.
pub fn slowest(edges: &[EdgeRecord], output_edge: Edge) -> Result<&EdgeRecord> {
    let mut found: Option<&EdgeRecord> = None;
    for edge in edges.iter().filter(|edge| edge.output_edge == output_edge) {
        if !edge.delay_ps.is_finite() {
            bail!("{output_edge} edge in side state {} has delay {}", edge.side, edge.delay_ps);
        }
        if found.map_or(true, |best| edge.delay_ps > best.delay_ps) {
            found = Some(edge);
        }
    }
    found.ok_or_else(|| anyhow::anyhow!("no {output_edge} edge was measured"))
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointRecord {
    pub slew_ps: f64,
    pub load_ff: f64,
    pub accepted_points: usize,
    #[serde(default)]
    pub edges: Vec<EdgeRecord>,
    #[serde(default)]
    pub capacitance_rise_ff: Option<f64>,
    #[serde(default)]
    pub capacitance_fall_ff: Option<f64>,
    /// Runs again within the point's rung with the data edges moved, 0 when the first run passed
    #[serde(default)]
    pub retries: usize,
    /// Test edges of a constraint run, in the order of its windows
    #[serde(default)]
    pub captures: Vec<CaptureRecord>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct JobResult {
    pub id: String,
    pub cell: String,
    pub corner: String,
    pub rung: usize,
    pub rung_name: String,
    /// Why each lower rung failed, or that it was not run again because the cache served the job.
    #[serde(default)]
    pub rung_failures: Vec<String>,
    /// Runs of ngspice, failed ones on lower rungs included
    pub simulated: usize,
    /// Points taken from the cache
    pub served: usize,
    pub points: Vec<PointRecord>,
    /// Mismatch samples, in the order of the job
    #[serde(default)]
    pub samples: Vec<SampleRecord>,
    /// Bisected points of a constraint job, in the order of the job
    #[serde(default)]
    pub constraints: Vec<ConstraintRecord>,
    /// Data edges of a constraint job whose operating point took a stand-in, and its options
    #[serde(default)]
    pub stand_ins: Vec<String>,
}

/// Points that passed only on a retry within their rung.
pub fn retried_points(points: &[PointRecord]) -> usize {
    points.iter().filter(|point| point.retries > 0).count()
}

/// PHIG of every copy for one sample, in the order of the copies.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Sample {
    pub number: usize,
    pub z: Vec<f64>,
    pub phig: Vec<f64>,
}

/// The samples that one worker runs in its session.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SampleJob {
    pub point: PointSpec,
    pub copies: Vec<String>,
    pub samples: Vec<Sample>,
}

/// One sample as its session measured it. A sample that failed its measurement in both windows
/// holds no edges and says why.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SampleRecord {
    pub number: usize,
    pub settle_scale: f64,
    pub rerun: bool,
    pub accepted_points: usize,
    pub edges: Vec<EdgeRecord>,
    pub failure: Option<String>,
}

/// Setup or hold, each against the clock edge that closes the cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum ConstraintKind {
    Setup,
    Hold,
}

impl ConstraintKind {
    pub fn as_str(self) -> &'static str {
        match self {
            ConstraintKind::Setup => "setup",
            ConstraintKind::Hold => "hold",
        }
    }

    /// Liberty's timing_type against a clock edge, such as setup_rising.
    pub fn timing_type(self, clock_edge: Edge) -> String {
        let edge = match clock_edge {
            Edge::Rise => "rising",
            Edge::Fall => "falling",
        };
        format!("{}_{edge}", self.as_str())
    }
}

/// The kind of cell a constraint judges, which sets its stimulus and pass rule.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum CaptureRule {
    /// Output switches from the clock edge: a flip-flop
    Flop,
    /// Output follows the data while open and holds it once closed: a latch
    Latch,
    /// Output pulses with the clock while enabled and stays low while disabled: a clock gate
    ClockGate,
}

impl CaptureRule {
    pub fn as_str(self) -> &'static str {
        match self {
            CaptureRule::Flop => "flop",
            CaptureRule::Latch => "latch",
            CaptureRule::ClockGate => "clock_gate",
        }
    }
}

/// Slews of one constraint point: index_1 and index_2 of constraint_template_7x7.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct ConstraintPoint {
    pub data_slew_ps: f64,
    pub clock_slew_ps: f64,
}

/// Bisection of one constrained pin against its clock, each data edge in runs of its own.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ConstraintJob {
    pub kind: ConstraintKind,
    pub pin: String,
    pub clock: String,
    pub clock_edge: Edge,
    pub output: String,
    pub rule: CaptureRule,
    /// The output goes low when the pin's level is stored high
    pub inverting: bool,
    pub load_ff: f64,
    /// Fit points first, then the unseen ones
    pub points: Vec<ConstraintPoint>,
    pub fit_count: usize,
}

/// What one window of a constraint run saw at the output, for the pass rule to judge.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CaptureRecord {
    /// Edge of the constrained pin that the window tests
    pub data_edge: Edge,
    /// Trigger 50 % (the clock's, or a latch's data) to the first output 50 % crossing towards the
    /// intended rail; None when it never came, and in a window where the output is to stay
    pub delay_ps: Option<f64>,
    /// Distance of the output from the intended rail at the window's end, as a fraction of vdd
    pub final_offset: f64,
    /// Farthest the output came back from the intended rail once it was within 1 % of it, as a
    /// fraction of vdd; None when it never got there
    pub largest_return: Option<f64>,
}

/// One data edge's bisected separation at a point, with the runs that found it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct EdgeSeparation {
    pub data_edge: Edge,
    /// Smallest passing separation found, in ps
    pub separation_ps: f64,
    /// Largest failing separation, less than 0.1 ps below it
    pub failing_ps: f64,
    /// None where the output is to stay at its rail
    pub reference_delay_ps: Option<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ConstraintRecord {
    pub point: ConstraintPoint,
    pub settle_ps: f64,
    pub edges: Vec<EdgeSeparation>,
    /// Runs of the point, the reference included, served ones too
    pub runs: usize,
    pub simulated: usize,
    pub highest_rung: usize,
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn grids_are_disjoint() {
        for slew in UNSEEN_SLEWS_PS {
            assert!(!FIT_SLEWS_PS.contains(&slew));
        }
        for load in UNSEEN_LOADS_FF {
            assert!(!FIT_LOADS_FF.contains(&load));
        }
        assert_eq!(grid(&FIT_SLEWS_PS, &FIT_LOADS_FF).len(), 16);
    }

    pub(crate) fn passed(retry: usize) -> PointRecord {
        PointRecord {
            slew_ps: 56.6,
            load_ff: 65.2,
            accepted_points: 13324,
            edges: Vec::new(),
            capacitance_rise_ff: None,
            capacitance_fall_ff: None,
            retries: retry,
            captures: Vec::new(),
        }
    }

    #[test]
    fn retried_points_counts_each_point_once() {
        let points = [passed(0), passed(3), passed(0), passed(1)];
        assert_eq!(retried_points(&points), 2);
        assert_eq!(retried_points(&points[..1]), 0);
        assert_eq!(retried_points(&[]), 0);
    }

    #[test]
    fn point_record_without_retries_reads_as_none() {
        let mut value = serde_json::to_value(passed(2)).unwrap();
        value.as_object_mut().unwrap().remove("retries");
        assert_eq!(serde_json::from_value::<PointRecord>(value.clone()).unwrap().retries, 0);
        value["retries"] = "one".into();
        assert!(serde_json::from_value::<PointRecord>(value).is_err());
    }

    pub(crate) fn measured(output_edge: Edge, delay_ps: f64, side: &str) -> EdgeRecord {
        EdgeRecord { input_edge: Edge::Rise, output_edge, delay_ps, slew_ps: delay_ps / 2.0, side: side.into() }
    }

    #[test]
    fn slowest_state_in_either_order() {
        let slow = measured(Edge::Rise, 52.0, "D=1 SE=0");
        let fast = measured(Edge::Rise, 48.0, "D=0 SE=1 SI=1");
        let other = measured(Edge::Fall, 90.0, "D=0 SE=0");
        for edges in [vec![slow.clone(), fast.clone(), other.clone()], vec![other.clone(), fast.clone(), slow.clone()]] {
            assert_eq!(slowest(&edges, Edge::Rise).unwrap().side, "D=1 SE=0");
            assert_eq!(slowest(&edges, Edge::Fall).unwrap().side, "D=0 SE=0");
        }
    }

    #[test]
    fn slowest_state_tie_keeps_the_first() {
        let first = measured(Edge::Fall, 61.25, "SE=1");
        let second = measured(Edge::Fall, 61.25, "SE=0");
        assert_eq!(slowest(&[first.clone(), second.clone()], Edge::Fall).unwrap().side, "SE=1");
        assert_eq!(slowest(&[second, first], Edge::Fall).unwrap().side, "SE=0");
    }

    #[test]
    fn slowest_state_of_nothing_or_garbage_fails() {
        let rise = measured(Edge::Rise, 40.0, "D=1");
        assert!(slowest(&[rise.clone()], Edge::Fall).is_err());
        assert!(slowest(&[], Edge::Rise).is_err());
        for bad in [f64::NAN, f64::INFINITY] {
            let garbled = measured(Edge::Rise, bad, "D=0");
            assert!(slowest(&[rise.clone(), garbled.clone()], Edge::Rise).is_err(), "{bad}");
            assert!(slowest(&[garbled, rise.clone()], Edge::Rise).is_err(), "{bad}");
        }
    }

    #[test]
    fn slowest_of_three_and_four_states_in_every_order() {
        let delays = [41.0, 43.5, 42.25, 40.0];
        let states = ["ENA=0 SE=1", "ENA=1 SE=0", "ENA=1 SE=1", "ENA=0 SE=0"];
        for count in [3, 4] {
            let edges: Vec<EdgeRecord> = (0..count).map(|i| measured(Edge::Fall, delays[i], states[i])).collect();
            let mut order: Vec<usize> = (0..count).collect();

            // every permutation by Heap's algorithm
            let mut c = vec![0; count];
            let mut seen = 0;
            let mut check = |order: &[usize]| {
                let shuffled: Vec<EdgeRecord> = order.iter().map(|&i| edges[i].clone()).collect();
                assert_eq!(slowest(&shuffled, Edge::Fall).unwrap().side, "ENA=1 SE=0", "{order:?}");
                seen += 1;
            };
            check(&order);
            let mut i = 0;
            while i < count {
                if c[i] < i {
                    if i % 2 == 0 {
                        order.swap(0, i);
                    } else {
                        order.swap(c[i], i);
                    }
                    check(&order);
                    c[i] += 1;
                    i = 0;
                } else {
                    c[i] = 0;
                    i += 1;
                }
            }
            assert_eq!(seen, if count == 3 { 6 } else { 24 });
        }

        // the slew goes with the slowest delay's state, not the largest slew
        let delay_wins = EdgeRecord { slew_ps: 14.2, ..measured(Edge::Fall, 58.2, "ENA=0 SE=0") };
        let slew_wins = EdgeRecord { slew_ps: 15.8, ..measured(Edge::Fall, 57.2, "ENA=1 SE=0") };
        for edges in [vec![delay_wins.clone(), slew_wins.clone()], vec![slew_wins, delay_wins]] {
            let found = slowest(&edges, Edge::Fall).unwrap();
            assert_eq!((found.delay_ps, found.slew_ps, found.side.as_str()), (58.2, 14.2, "ENA=0 SE=0"));
        }
    }
}
