use serde::{Deserialize, Serialize};
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn as_str(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.as_str())
    }
}

/// Liberty thresholds in percent of the swing, as the kit header states them.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
}

impl Thresholds {
    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    pub fn slew_lower(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.slew_lower_rise,
            Edge::Fall => self.slew_lower_fall,
        }
    }

    pub fn slew_upper(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.slew_upper_rise,
            Edge::Fall => self.slew_upper_fall,
        }
    }
}

/// The accuracy bound of a delay or slew: max(5 %, 2 ps).
pub fn bound_ps(value_ps: f64) -> f64 {
    (0.05 * value_ps.abs()).max(2.0)
}
