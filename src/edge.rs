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

/// Threshold kinds of a Liberty header, each stated for a rising and a falling edge.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Input,
    Output,
    SlewLower,
    SlewUpper,
}

impl Level {
    pub const ALL: [Level; 4] = [Level::Input, Level::Output, Level::SlewLower, Level::SlewUpper];

    /// The Liberty attribute that states this level for `edge`.
    pub fn attribute(self, edge: Edge) -> &'static str {
        match (self, edge) {
            (Level::Input, Edge::Rise) => "input_threshold_pct_rise",
            (Level::Input, Edge::Fall) => "input_threshold_pct_fall",
            (Level::Output, Edge::Rise) => "output_threshold_pct_rise",
            (Level::Output, Edge::Fall) => "output_threshold_pct_fall",
            (Level::SlewLower, Edge::Rise) => "slew_lower_threshold_pct_rise",
            (Level::SlewLower, Edge::Fall) => "slew_lower_threshold_pct_fall",
            (Level::SlewUpper, Edge::Rise) => "slew_upper_threshold_pct_rise",
            (Level::SlewUpper, Edge::Fall) => "slew_upper_threshold_pct_fall",
        }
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
    /// Takes each threshold from `value` of its Liberty attribute.
    pub fn from_attributes<E>(mut value: impl FnMut(&'static str) -> Result<f64, E>) -> Result<Thresholds, E> {
        let mut at = |level: Level, edge: Edge| value(level.attribute(edge));
        Ok(Thresholds {
            input_rise: at(Level::Input, Edge::Rise)?,
            input_fall: at(Level::Input, Edge::Fall)?,
            output_rise: at(Level::Output, Edge::Rise)?,
            output_fall: at(Level::Output, Edge::Fall)?,
            slew_lower_rise: at(Level::SlewLower, Edge::Rise)?,
            slew_lower_fall: at(Level::SlewLower, Edge::Fall)?,
            slew_upper_rise: at(Level::SlewUpper, Edge::Rise)?,
            slew_upper_fall: at(Level::SlewUpper, Edge::Fall)?,
        })
    }

    pub fn level(&self, level: Level, edge: Edge) -> f64 {
        match (level, edge) {
            (Level::Input, Edge::Rise) => self.input_rise,
            (Level::Input, Edge::Fall) => self.input_fall,
            (Level::Output, Edge::Rise) => self.output_rise,
            (Level::Output, Edge::Fall) => self.output_fall,
            (Level::SlewLower, Edge::Rise) => self.slew_lower_rise,
            (Level::SlewLower, Edge::Fall) => self.slew_lower_fall,
            (Level::SlewUpper, Edge::Rise) => self.slew_upper_rise,
            (Level::SlewUpper, Edge::Fall) => self.slew_upper_fall,
        }
    }

    /// Every threshold with its Liberty attribute, in the order of the kit headers.
    pub fn attributes(&self) -> Vec<(&'static str, f64)> {
        Level::ALL
            .iter()
            .flat_map(|&level| [Edge::Rise, Edge::Fall].map(|edge| (level.attribute(edge), self.level(level, edge))))
            .collect()
    }

    /// Both slew levels of `edge` must lie strictly inside the swing, the lower one first. A slew
    /// measured to a 0 or 100 % level never ends, because the output settles exponentially.
    pub fn check_slew(&self, edge: Edge) -> Result<(), SlewOrder> {
        let lower = self.level(Level::SlewLower, edge);
        let upper = self.level(Level::SlewUpper, edge);
        if 0.0 < lower && lower < upper && upper < 100.0 {
            Ok(())
        } else {
            Err(SlewOrder { edge, lower, upper })
        }
    }
}

/// Slew levels of one edge that break 0 < lower < upper < 100.
#[derive(Clone, Debug, PartialEq)]
pub struct SlewOrder {
    pub edge: Edge,
    pub lower: f64,
    pub upper: f64,
}

impl fmt::Display for SlewOrder {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{} {} % and {} {} % break the order 0 < lower < upper < 100",
            Level::SlewLower.attribute(self.edge),
            self.lower,
            Level::SlewUpper.attribute(self.edge),
            self.upper
        )
    }
}

impl std::error::Error for SlewOrder {}

/// The accuracy bound of a delay or slew: max(5 %, 2 ps).
pub fn bound_ps(value_ps: f64) -> f64 {
    (0.05 * value_ps.abs()).max(2.0)
}

/// The error of a model value against a simulated one, in bounds of the simulated value.
pub fn error_over_bound(simulated_ps: f64, model_ps: f64) -> f64 {
    (model_ps - simulated_ps).abs() / bound_ps(simulated_ps)
}

#[cfg(test)]
impl Thresholds {
    /// Test thresholds with the same levels on both edges.
    pub fn both_edges(delay: f64, slew_lower: f64, slew_upper: f64) -> Thresholds {
        Thresholds {
            input_rise: delay,
            input_fall: delay,
            output_rise: delay,
            output_fall: delay,
            slew_lower_rise: slew_lower,
            slew_lower_fall: slew_lower,
            slew_upper_rise: slew_upper,
            slew_upper_fall: slew_upper,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn attributes_follow_the_header_order() {
        let thresholds = Thresholds {
            input_rise: 1.0,
            input_fall: 2.0,
            output_rise: 3.0,
            output_fall: 4.0,
            slew_lower_rise: 5.0,
            slew_lower_fall: 6.0,
            slew_upper_rise: 7.0,
            slew_upper_fall: 8.0,
        };
        let attributes = thresholds.attributes();
        let values: Vec<f64> = attributes.iter().map(|(_, value)| *value).collect();
        assert_eq!(values, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]);
        assert_eq!(attributes[0].0, "input_threshold_pct_rise");
        assert_eq!(attributes[7].0, "slew_upper_threshold_pct_fall");

        let read = Thresholds::from_attributes(|name| {
            attributes.iter().find(|(attribute, _)| *attribute == name).map(|(_, value)| *value).ok_or(name)
        });
        assert_eq!(read, Ok(thresholds));
    }

    #[test]
    fn missing_attribute_fails() {
        let read = Thresholds::from_attributes(|name| if name.starts_with("output") { Err(name) } else { Ok(50.0) });
        assert_eq!(read, Err("output_threshold_pct_rise"));
    }

    fn slew(edge: Edge, lower: f64, upper: f64) -> Result<(), SlewOrder> {
        let mut thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        match edge {
            Edge::Rise => (thresholds.slew_lower_rise, thresholds.slew_upper_rise) = (lower, upper),
            Edge::Fall => (thresholds.slew_lower_fall, thresholds.slew_upper_fall) = (lower, upper),
        }
        thresholds.check_slew(edge)?;
        thresholds.check_slew(edge.opposite())
    }

    #[test]
    fn slew_levels_inside_the_swing() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert!(slew(edge, 0.1, 90.0).is_ok());
            assert!(slew(edge, 0.0, 90.0).is_err());
            assert!(slew(edge, 10.0, 99.9).is_ok());
            assert!(slew(edge, 10.0, 100.0).is_err());
            assert!(slew(edge, 49.9, 50.0).is_ok());
            assert!(slew(edge, 50.0, 50.0).is_err());
            assert!(slew(edge, 90.0, 10.0).is_err());
            assert!(slew(edge, f64::NAN, 90.0).is_err());
            assert!(slew(edge, 10.0, f64::NAN).is_err());
        }
        let error = slew(Edge::Fall, 90.0, 10.0).unwrap_err();
        assert_eq!(error, SlewOrder { edge: Edge::Fall, lower: 90.0, upper: 10.0 });
        let text = error.to_string();
        assert!(text.contains("slew_lower_threshold_pct_fall 90 %"), "{text}");
        assert!(text.contains("slew_upper_threshold_pct_fall 10 %"), "{text}");
    }

    #[test]
    fn other_edge_is_not_checked() {
        let mut thresholds = Thresholds::both_edges(50.0, 10.0, 90.0);
        thresholds.slew_lower_rise = 95.0;
        assert!(thresholds.check_slew(Edge::Fall).is_ok());
        assert!(thresholds.check_slew(Edge::Rise).is_err());
    }

    #[test]
    fn error_over_bound_limits() {
        // 5 % of 100 ps is 5 ps; below 40 ps the 2 ps floor holds
        assert!(error_over_bound(100.0, 105.0) <= 1.0);
        assert!(error_over_bound(100.0, 105.01) > 1.0);
        assert!(error_over_bound(100.0, 94.99) > 1.0);
        assert!(error_over_bound(20.0, 22.0) <= 1.0);
        assert!(error_over_bound(20.0, 22.01) > 1.0);
        assert!(error_over_bound(20.0, 17.99) > 1.0);
        assert_eq!(error_over_bound(40.0, 43.0), 1.5);
        assert!(error_over_bound(f64::NAN, 1.0).is_nan());
    }
}
