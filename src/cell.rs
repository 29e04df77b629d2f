// Cell descriptions from cells/<CELL>.toml.

use crate::edge::Edge;
use crate::fit::Form;
use crate::record::CaptureRule;
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

pub const TIMING_TYPES: [&str; 3] = ["rising_edge", "falling_edge", "combinational"];
pub const TIMING_SENSES: [&str; 3] = ["positive_unate", "negative_unate", "non_unate"];
pub const STIMULI: [&str; 6] = ["flop", "flop_states", "latch", "transparent", "clock_gate", "inverter"];

/// Constraint timing types, by the clock edge that closes the cell.
pub const CONSTRAINT_KINDS: [&str; 4] = ["setup_rising", "hold_rising", "setup_falling", "hold_falling"];

/// Clock-gate kinds whose stimulus is built.
pub const CLOCK_GATE_KINDS: [&str; 1] = ["latch_posedge_precontrol"];

/// Liberty's pin attributes of a clock-gating integrated cell.
pub const CLOCK_GATE_ROLES: [&str; 4] =
    ["clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin", "clock_gate_out_pin"];

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    pub name: String,
    pub family: String,
    pub template: String,
    pub deck: String,
    #[serde(default)]
    pub calibration: bool,
    /// Factor on the template's loads, and on the fit and unseen loads, for a stronger output
    #[serde(default = "unit_scale")]
    pub load_scale: f64,
    /// Solver settings added to the `.option` line of every deck of the cell, such as abstol=1e-10
    #[serde(default)]
    pub options: Vec<String>,
    /// Liberty's clock_gating_integrated_cell, such as latch_posedge_precontrol
    #[serde(default)]
    pub clock_gating_integrated_cell: Option<String>,
    #[serde(rename = "pin")]
    pub pins: Vec<PinSpec>,
    #[serde(default)]
    pub ff: Option<FfSpec>,
    #[serde(default)]
    pub latch: Option<LatchSpec>,
    #[serde(rename = "arc")]
    pub arcs: Vec<ArcSpec>,
    #[serde(rename = "constraint", default)]
    pub constraints: Vec<ConstraintSpec>,
}

/// A constrained pin and its setup and hold timing types against one clock pin.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintSpec {
    pub pin: String,
    pub related: String,
    pub kinds: Vec<String>,
    /// Liberty's `when` of the groups, a product of pins that the runs hold at those levels
    #[serde(default)]
    pub when: Option<String>,
    /// Side states, each a product of pins, that are judged one by one; each table holds the
    /// larger value of them at every point
    #[serde(default)]
    pub states: Vec<String>,
}

impl ConstraintSpec {
    /// The side states judged one by one, or one None for an entry without states.
    pub fn side_states(&self) -> Vec<Option<&str>> {
        if self.states.is_empty() {
            vec![None]
        } else {
            self.states.iter().map(|state| Some(state.as_str())).collect()
        }
    }
}

/// Pins and levels of a product of pins, such as `!SE & SI`.
pub fn product_levels(text: &str) -> Result<Vec<(String, bool)>> {
    fn walk(expr: &crate::logic::Expr, out: &mut Vec<(String, bool)>) -> Result<()> {
        use crate::logic::Expr;
        match expr {
            Expr::Name(name) => out.push((name.clone(), true)),
            Expr::Not(inner) => match inner.as_ref() {
                Expr::Name(name) => out.push((name.clone(), false)),
                _ => bail!("only a pin can be negated"),
            },
            Expr::And(a, b) => {
                walk(a, out)?;
                walk(b, out)?;
            }
            _ => bail!("it is no product of pins"),
        }
        Ok(())
    }
    let expr = crate::logic::parse(text)?;
    let mut levels = Vec::new();
    walk(&expr, &mut levels).with_context(|| format!("{text:?}"))?;
    for (index, (name, _)) in levels.iter().enumerate() {
        ensure!(!levels[..index].iter().any(|(other, _)| other == name), "{text:?} names {name} twice");
    }
    Ok(levels)
}

/// How a constrained pin is judged in one side state.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintSetting {
    pub rule: CaptureRule,
    /// Clock edge that closes the cell
    pub closing_edge: Edge,
    pub output: String,
    /// Levels of every input but the pin and its clock
    pub held: Vec<(String, bool)>,
    /// The output goes low when the pin's level is stored high
    pub inverting: bool,
    /// The state is stored high when the pin is high
    pub stores_pin: bool,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinSpec {
    pub name: String,
    pub direction: String,
    #[serde(default)]
    pub clock: bool,
    #[serde(default)]
    pub function: Option<String>,
    #[serde(default)]
    pub state_function: Option<String>,
    /// Clock-gate role, by its Liberty attribute name
    #[serde(default)]
    pub role: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FfSpec {
    pub iq: String,
    pub iqn: String,
    pub clocked_on: String,
    pub next_state: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LatchSpec {
    pub iq: String,
    pub iqn: String,
    pub enable: String,
    pub data_in: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcSpec {
    pub related: String,
    pub output: String,
    #[serde(default)]
    pub timing_type: Option<String>,
    pub timing_sense: String,
    #[serde(default)]
    pub side: Vec<String>,
    pub stimulus: String,
    /// Form of the written model: shielded (the default) or normalised.
    #[serde(default = "shielded")]
    pub form: Form,
}

fn unit_scale() -> f64 {
    1.0
}

fn shielded() -> Form {
    Form::Shielded
}

impl ArcSpec {
    pub fn id(&self) -> String {
        format!("{}->{}", self.related, self.output)
    }
}

impl CellSpec {
    /// Loads of the cell's own grid from a list for a cell of unit drive.
    pub fn scaled_loads(&self, loads: &[f64]) -> Vec<f64> {
        loads.iter().map(|load| load * self.load_scale).collect()
    }

    pub fn pin(&self, name: &str) -> Option<&PinSpec> {
        self.pins.iter().find(|pin| pin.name == name)
    }

    pub fn inputs(&self) -> impl Iterator<Item = &PinSpec> {
        self.pins.iter().filter(|pin| pin.direction == "input")
    }

    /// Names that a function string may use: pins and the state variables.
    fn known_names(&self) -> Vec<String> {
        let mut names: Vec<String> = self.pins.iter().map(|pin| pin.name.clone()).collect();
        if let Some(ff) = &self.ff {
            names.push(ff.iq.clone());
            names.push(ff.iqn.clone());
        }
        if let Some(latch) = &self.latch {
            names.push(latch.iq.clone());
            names.push(latch.iqn.clone());
        }
        names
    }

    fn check_function(&self, what: &str, function: &str) -> Result<()> {
        let expr = crate::logic::parse(function).with_context(|| format!("cell {}: {what}", self.name))?;
        let known = self.known_names();
        for word in expr.names() {
            if !known.contains(&word) {
                bail!(
                    "cell {}: {what} \"{function}\" names {word}, which is no pin or state of the cell",
                    self.name
                );
            }
        }
        Ok(())
    }

    /// The rule that judges the cell's constraints: a clock gate's, a flip-flop's or a latch's.
    pub fn capture_rule(&self) -> Option<CaptureRule> {
        if self.clock_gating_integrated_cell.is_some() {
            Some(CaptureRule::ClockGate)
        } else if self.ff.is_some() {
            Some(CaptureRule::Flop)
        } else if self.latch.is_some() {
            Some(CaptureRule::Latch)
        } else {
            None
        }
    }

    /// Clock edge of `clock` that closes the cell: a flip-flop's active edge, the edge that ends
    /// a latch's enable.
    pub fn closing_edge(&self, clock: &str) -> Option<Edge> {
        let (text, closes_on_high) = match (&self.ff, &self.latch) {
            (Some(ff), _) => (ff.clocked_on.as_str(), true),
            (None, Some(latch)) => (latch.enable.as_str(), false),
            _ => return None,
        };
        let levels = product_levels(text).ok()?;
        match levels.as_slice() {
            [(name, high)] if name == clock => Some(if *high == closes_on_high { Edge::Rise } else { Edge::Fall }),
            _ => None,
        }
    }

    /// The setting of one constraint entry in one side state (None for an entry without states).
    pub fn constraint_setting(&self, entry: &ConstraintSpec, state: Option<&str>) -> Result<ConstraintSetting> {
        let what = format!("cell {}: constraint of {} against {}", self.name, entry.pin, entry.related);
        let rule = self.capture_rule().ok_or_else(|| anyhow!("{what}: the cell has no ff or latch group"))?;
        let closing_edge = self
            .closing_edge(&entry.related)
            .ok_or_else(|| anyhow!("{what}: {} does not clock the cell's state", entry.related))?;
        let mut outputs = self.pins.iter().filter(|pin| pin.direction == "output");
        let output = match (outputs.next(), outputs.next()) {
            (Some(output), None) => output,
            _ => bail!("{what}: the cell needs exactly one output"),
        };

        // held levels: the when's and the state's pins as given, every other input low
        let mut given = Vec::new();
        for text in entry.when.iter().map(String::as_str).chain(state) {
            for (name, level) in product_levels(text).with_context(|| what.clone())? {
                match self.pin(&name) {
                    None => bail!("{what}: {text:?} names pin {name}, which the cell lacks"),
                    Some(pin) if pin.direction != "input" || name == entry.pin || name == entry.related => {
                        bail!("{what}: {text:?} names {name}, which is no side input")
                    }
                    Some(_) => {}
                }
                if given.iter().any(|(other, _): &(String, bool)| *other == name) {
                    bail!("{what}: {name} is given twice by its when and state");
                }
                given.push((name, level));
            }
        }
        let held: Vec<(String, bool)> = self
            .inputs()
            .filter(|pin| pin.name != entry.pin && pin.name != entry.related)
            .map(|pin| {
                let level = given.iter().any(|(name, level)| *name == pin.name && *level);
                (pin.name.clone(), level)
            })
            .collect();

        // the pin must decide the stored value, and the stored value the output
        let (next, iq, iqn) = match (&self.ff, &self.latch) {
            (Some(ff), _) => (&ff.next_state, &ff.iq, &ff.iqn),
            (None, Some(latch)) => (&latch.data_in, &latch.iq, &latch.iqn),
            _ => unreachable!("the rule needs an ff or a latch"),
        };
        let next = crate::logic::parse(next).with_context(|| what.clone())?;
        let stored = |level: bool| -> Result<bool> {
            let mut levels: Vec<(&str, bool)> = held.iter().map(|(name, level)| (name.as_str(), *level)).collect();
            levels.push((entry.pin.as_str(), level));
            levels.push((entry.related.as_str(), closing_edge == Edge::Rise));
            next.evaluate(&levels)
        };
        let (low, high) = (stored(false).with_context(|| what.clone())?, stored(true).with_context(|| what.clone())?);
        ensure!(low != high, "{what}: the pin does not decide the stored value with {held:?}");
        let function = output
            .function
            .as_ref()
            .or(output.state_function.as_ref())
            .ok_or_else(|| anyhow!("{what}: output {} has no function", output.name))?;
        let function = crate::logic::parse(function).with_context(|| what.clone())?;
        let shown = |value: bool| function.evaluate(&[(iq.as_str(), value), (iqn.as_str(), !value), (entry.related.as_str(), true)]);
        let (shown_low, shown_high) = (shown(false).with_context(|| what.clone())?, shown(true).with_context(|| what.clone())?);
        ensure!(shown_low != shown_high, "{what}: output {} does not show the stored value", output.name);
        Ok(ConstraintSetting {
            rule,
            closing_edge,
            output: output.name.clone(),
            held,
            inverting: high != shown_high,
            stores_pin: high,
        })
    }

    /// The cell's options as the deck's `.option` line carries them, with a leading space.
    pub fn option_text(&self) -> String {
        self.options.iter().map(|option| format!(" {option}")).collect()
    }

    fn validate_options(&self) -> Result<()> {
        for option in &self.options {
            let valid = option.split_once('=').is_some_and(|(name, value)| {
                !name.is_empty()
                    && name.chars().all(|c| c.is_ascii_lowercase())
                    && value.parse::<f64>().is_ok_and(|number| number.is_finite() && number > 0.0)
            });
            if !valid {
                bail!("cell {}: option {option:?} is not a name=positive-number setting", self.name);
            }
        }
        Ok(())
    }

    /// The pin of a clock-gate role.
    pub fn pin_of_role(&self, role: &str) -> Option<&PinSpec> {
        self.pins.iter().find(|pin| pin.role.as_deref() == Some(role))
    }

    fn validate_clock_gate(&self) -> Result<()> {
        let Some(kind) = &self.clock_gating_integrated_cell else {
            if let Some(pin) = self.pins.iter().find(|pin| pin.role.is_some()) {
                bail!("cell {}: pin {} has a clock-gate role but the cell is no clock_gating_integrated_cell", self.name, pin.name);
            }
            return Ok(());
        };
        if !CLOCK_GATE_KINDS.contains(&kind.as_str()) {
            bail!(
                "cell {}: clock_gating_integrated_cell {kind} has no stimulus; known are {}",
                self.name,
                CLOCK_GATE_KINDS.join(", ")
            );
        }
        for pin in &self.pins {
            let Some(role) = &pin.role else {
                bail!(
                    "cell {}: pin {} of a clock_gating_integrated_cell has no role; give it one of {}",
                    self.name,
                    pin.name,
                    CLOCK_GATE_ROLES.join(", ")
                );
            };
            if !CLOCK_GATE_ROLES.contains(&role.as_str()) {
                bail!("cell {}: pin {} has role {role}, known are {}", self.name, pin.name, CLOCK_GATE_ROLES.join(", "));
            }
            let output = role == "clock_gate_out_pin";
            if output != (pin.direction == "output") {
                bail!("cell {}: pin {} with role {role} has direction {}", self.name, pin.name, pin.direction);
            }
        }
        for role in CLOCK_GATE_ROLES {
            let count = self.pins.iter().filter(|pin| pin.role.as_deref() == Some(role)).count();
            if count != 1 {
                bail!("cell {}: a clock gate needs exactly one pin with role {role}, found {count}", self.name);
            }
        }
        let out = self.pin_of_role("clock_gate_out_pin").expect("counted above");
        if out.state_function.is_none() {
            bail!("cell {}: clock-gate output {} has no state_function", self.name, out.name);
        }
        if self.latch.is_none() {
            bail!("cell {}: a clock gate needs a latch group for its internal state", self.name);
        }
        Ok(())
    }

    fn validate_constraints(&self) -> Result<()> {
        for constraint in &self.constraints {
            let what = format!("constraint of {} against {}", constraint.pin, constraint.related);
            match self.pin(&constraint.pin) {
                Some(pin) if pin.direction == "input" && !pin.clock => {}
                Some(_) => bail!("cell {}: {what}: {} is no data input", self.name, constraint.pin),
                None => bail!("cell {}: {what} names pin {}, which the cell lacks", self.name, constraint.pin),
            }
            match self.pin(&constraint.related) {
                Some(pin) if pin.clock => {}
                Some(_) => bail!("cell {}: {what}: {} is no clock pin", self.name, constraint.related),
                None => bail!("cell {}: {what} names pin {}, which the cell lacks", self.name, constraint.related),
            }
            if constraint.kinds.is_empty() {
                bail!("cell {}: {what} has no kinds", self.name);
            }
            for kind in &constraint.kinds {
                if !CONSTRAINT_KINDS.contains(&kind.as_str()) {
                    bail!("cell {}: {what} has kind {kind}, known are {}", self.name, CONSTRAINT_KINDS.join(", "));
                }
                if constraint.kinds.iter().filter(|other| *other == kind).count() > 1 {
                    bail!("cell {}: {what} names {kind} twice", self.name);
                }
            }
            for state in constraint.side_states() {
                let setting = self.constraint_setting(constraint, state)?;
                let edge = match setting.closing_edge {
                    Edge::Rise => "rising",
                    Edge::Fall => "falling",
                };
                if let Some(kind) = constraint.kinds.iter().find(|kind| !kind.ends_with(edge)) {
                    bail!("cell {}: {what} has kind {kind}, but {} closes the cell {edge}", self.name, constraint.related);
                }
            }
        }
        for (index, constraint) in self.constraints.iter().enumerate() {
            if self.constraints[..index].iter().any(|other| other.pin == constraint.pin && other.related == constraint.related) {
                bail!("cell {}: pin {} has two constraint entries against {}", self.name, constraint.pin, constraint.related);
            }
        }
        Ok(())
    }

    pub fn validate(&self) -> Result<()> {
        if self.pins.is_empty() {
            bail!("cell {} has no pins", self.name);
        }
        if !(self.load_scale.is_finite() && self.load_scale > 0.0) {
            bail!("cell {}: load_scale {} is not a positive number", self.name, self.load_scale);
        }
        for pin in &self.pins {
            if pin.direction != "input" && pin.direction != "output" {
                bail!(
                    "cell {}: pin {} has direction {}, not input or output",
                    self.name,
                    pin.name,
                    pin.direction
                );
            }
            if let Some(function) = &pin.function {
                self.check_function(&format!("function of {}", pin.name), function)?;
            }
            if let Some(function) = &pin.state_function {
                self.check_function(&format!("state_function of {}", pin.name), function)?;
            }
        }
        self.validate_clock_gate()?;
        self.validate_options()?;
        if let Some(ff) = &self.ff {
            self.check_function("clocked_on", &ff.clocked_on)?;
            self.check_function("next_state", &ff.next_state)?;
        }
        if let Some(latch) = &self.latch {
            self.check_function("enable", &latch.enable)?;
            self.check_function("data_in", &latch.data_in)?;
        }
        if self.ff.is_some() && self.latch.is_some() {
            bail!("cell {} has both an ff and a latch group", self.name);
        }
        if self.arcs.is_empty() {
            bail!("cell {} has no arcs", self.name);
        }
        self.validate_constraints()?;
        for arc in &self.arcs {
            for pin in [&arc.related, &arc.output].into_iter().chain(arc.side.iter()) {
                if self.pin(pin).is_none() {
                    bail!("cell {}: arc {} names pin {pin}, which the cell lacks", self.name, arc.id());
                }
            }
            if self.pin(&arc.output).map(|p| p.direction.as_str()) != Some("output") {
                bail!("cell {}: arc {} ends on a pin that is no output", self.name, arc.id());
            }
            if let Some(kind) = &arc.timing_type {
                if !TIMING_TYPES.contains(&kind.as_str()) {
                    bail!(
                        "cell {}: arc {} has timing_type {kind}, known are {}",
                        self.name,
                        arc.id(),
                        TIMING_TYPES.join(", ")
                    );
                }
            }
            if !TIMING_SENSES.contains(&arc.timing_sense.as_str()) {
                bail!(
                    "cell {}: arc {} has timing_sense {}, known are {}",
                    self.name,
                    arc.id(),
                    arc.timing_sense,
                    TIMING_SENSES.join(", ")
                );
            }
            if !STIMULI.contains(&arc.stimulus.as_str()) {
                bail!("cell {}: arc {} has stimulus {}, known are {}", self.name, arc.id(), arc.stimulus, STIMULI.join(", "));
            }
            if arc.form == Form::Pure {
                bail!(
                    "cell {}: arc {} has form pure, which is only reported beside; known are shielded, normalised",
                    self.name,
                    arc.id()
                );
            }
        }
        Ok(())
    }
}

pub fn parse(text: &str, origin: &Path) -> Result<CellSpec> {
    let spec: CellSpec =
        toml::from_str(text).with_context(|| format!("cell file {} is not valid", origin.display()))?;
    spec.validate()
        .with_context(|| format!("cell file {}", origin.display()))?;
    Ok(spec)
}

pub fn path_of(cells_dir: &Path, cell: &str) -> PathBuf {
    cells_dir.join(format!("{cell}.toml"))
}

pub fn load(cells_dir: &Path, cell: &str) -> Result<CellSpec> {
    let path = path_of(cells_dir, cell);
    let text = std::fs::read_to_string(&path)
        .with_context(|| format!("unknown cell {cell}: there is no cell file {}", path.display()))?;
    let spec = parse(&text, &path)?;
    if spec.name != cell {
        bail!("cell file {} describes {}, not {cell}", path.display(), spec.name);
    }
    Ok(spec)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> Result<CellSpec> {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cells");
        let path = dir.join(name);
        parse(&std::fs::read_to_string(&path).unwrap(), &path)
    }

    #[test]
    fn shipped_cells_parse() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        for cell in [
            "INVx1_ASAP7_75t_R",
            "INVx4_ASAP7_75t_R",
            "DFFHQNx1_ASAP7_75t_R",
            "DFFHQNx3_ASAP7_75t_R",
            "DHLx2_ASAP7_75t_R",
            "DLLx1_ASAP7_75t_R",
            "ICGx2_ASAP7_75t_R",
            "SDFHx2_ASAP7_75t_R",
        ] {
            let spec = load(&dir, cell).unwrap();
            assert_eq!(spec.name, cell);
        }
    }

    #[test]
    fn flip_flops_name_their_constraints() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        for cell in ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"] {
            let spec = load(&dir, cell).unwrap();
            let expected = ConstraintSpec {
                pin: "D".into(),
                related: "CLK".into(),
                kinds: vec!["setup_rising".into(), "hold_rising".into()],
                when: None,
                states: Vec::new(),
            };
            assert_eq!(spec.constraints, [expected], "{cell}");
        }
        assert!(load(&dir, "INVx1_ASAP7_75t_R").unwrap().constraints.is_empty());
    }

    #[test]
    fn bad_constraint_entries_fail_with_the_name() {
        let error = format!("{:#}", case("constraint_unknown_kind.toml").unwrap_err());
        assert!(error.contains("kind removal_rising"), "{error}");
        let error = format!("{:#}", case("constraint_unknown_pin.toml").unwrap_err());
        assert!(error.contains("names pin SI, which the cell lacks"), "{error}");
        let error = format!("{:#}", case("constraint_on_output.toml").unwrap_err());
        assert!(error.contains("QN is no data input"), "{error}");
        let error = format!("{:#}", case("constraint_unknown_when_pin.toml").unwrap_err());
        assert!(error.contains("DFFHQNx1_ASAP7_75t_R") && error.contains("\"!SE\" names pin SE, which the cell lacks"), "{error}");
        let error = format!("{:#}", case("constraint_wrong_edge.toml").unwrap_err());
        assert!(error.contains("kind setup_falling, but CLK closes the cell rising"), "{error}");
        let error = format!("{:#}", case("constraint_state_on_clock.toml").unwrap_err());
        assert!(error.contains("names CLK, which is no side input"), "{error}");
    }

    #[test]
    fn constraint_settings_of_the_shipped_cells() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        let setting = |cell: &str, pin: &str, state: Option<&str>| {
            let spec = load(&dir, cell).unwrap();
            let entry = spec.constraints.iter().find(|entry| entry.pin == pin).unwrap().clone();
            spec.constraint_setting(&entry, state).unwrap()
        };
        let held = |pairs: &[(&str, bool)]| pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect::<Vec<_>>();

        let latch = setting("DHLx2_ASAP7_75t_R", "D", None);
        assert_eq!((latch.rule, latch.closing_edge, latch.inverting), (CaptureRule::Latch, Edge::Fall, false));
        let latch = setting("DLLx1_ASAP7_75t_R", "D", None);
        assert_eq!((latch.rule, latch.closing_edge, latch.output.as_str()), (CaptureRule::Latch, Edge::Rise, "Q"));

        // each enable with the other low
        let gate = setting("ICGx2_ASAP7_75t_R", "ENA", None);
        assert_eq!((gate.rule, gate.closing_edge, gate.inverting), (CaptureRule::ClockGate, Edge::Rise, false));
        assert_eq!(gate.held, held(&[("SE", false)]));
        assert_eq!(setting("ICGx2_ASAP7_75t_R", "SE", None).held, held(&[("ENA", false)]));

        // the scan flip-flop's data pins by their select, and the select storing either level
        let scan = setting("SDFHx2_ASAP7_75t_R", "SI", None);
        assert_eq!((scan.rule, scan.inverting), (CaptureRule::Flop, true));
        assert_eq!(scan.held, held(&[("SE", true), ("D", false)]));
        assert_eq!(setting("SDFHx2_ASAP7_75t_R", "D", None).held, held(&[("SE", false), ("SI", false)]));
        let ones = setting("SDFHx2_ASAP7_75t_R", "SE", Some("!D & SI"));
        assert_eq!((ones.inverting, ones.held), (true, held(&[("D", false), ("SI", true)])));
        let zeros = setting("SDFHx2_ASAP7_75t_R", "SE", Some("D & !SI"));
        assert_eq!((zeros.inverting, zeros.held), (false, held(&[("D", true), ("SI", false)])));

        // the select stores the pin's level in one state and its inverse in the other
        assert!(ones.stores_pin && !zeros.stores_pin && scan.stores_pin && latch.stores_pin);

        // a state where the select decides nothing
        let spec = load(&dir, "SDFHx2_ASAP7_75t_R").unwrap();
        let entry = spec.constraints.iter().find(|entry| entry.pin == "SE").unwrap().clone();
        let error = format!("{:#}", spec.constraint_setting(&entry, Some("D & SI")).unwrap_err());
        assert!(error.contains("does not decide the stored value"), "{error}");
    }

    #[test]
    fn products_of_pins() {
        assert_eq!(product_levels("!D & SI").unwrap(), [("D".to_string(), false), ("SI".to_string(), true)]);
        assert_eq!(product_levels("SE").unwrap(), [("SE".to_string(), true)]);
        for bad in ["D | SI", "!(D & SI)", "D & D", "", "D &"] {
            assert!(product_levels(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn unknown_cell_fails() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        let error = load(&dir, "NOCELLx1_ASAP7_75t_R").unwrap_err();
        assert!(format!("{error:#}").contains("unknown cell NOCELLx1_ASAP7_75t_R"));
    }

    #[test]
    fn missing_pin_fails() {
        let error = case("missing_pin.toml").unwrap_err();
        assert!(format!("{error:#}").contains("names D,"), "{error:#}");
    }

    #[test]
    fn unknown_form_fails() {
        let error = format!("{:#}", case("unknown_form.toml").unwrap_err());
        assert!(error.contains("nokit") && error.contains("normalised"), "{error}");
    }

    #[test]
    fn pure_form_fails() {
        let error = format!("{:#}", case("pure_form.toml").unwrap_err());
        assert!(error.contains("arc A->Y has form pure"), "{error}");
    }

    #[test]
    fn form_defaults_to_shielded() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        assert_eq!(load(&root, "DFFHQNx1_ASAP7_75t_R").unwrap().arcs[0].form, Form::Shielded);
        assert_eq!(load(&root, "INVx4_ASAP7_75t_R").unwrap().arcs[0].form, Form::Normalised);
    }

    #[test]
    fn unknown_timing_type_fails() {
        let error = case("unknown_timing_type.toml").unwrap_err();
        assert!(format!("{error:#}").contains("timing_type rising"), "{error:#}");
    }

    #[test]
    fn function_with_unknown_pin_fails() {
        let error = case("unknown_function_pin.toml").unwrap_err();
        assert!(format!("{error:#}").contains("names QX"), "{error:#}");
    }

    #[test]
    fn garbled_file_fails() {
        let error = case("garbled.toml").unwrap_err();
        assert!(format!("{error:#}").contains("is not valid"), "{error:#}");
    }

    #[test]
    fn wider_cells_scale_the_loads() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        let template = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08];
        let x3 = load(&root, "DFFHQNx3_ASAP7_75t_R").unwrap();
        assert_eq!(x3.scaled_loads(&template), [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]);
        assert_eq!(load(&root, "DLLx1_ASAP7_75t_R").unwrap().scaled_loads(&template), template);
    }

    #[test]
    fn bad_load_scale_fails() {
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/DFFHQNx3_ASAP7_75t_R.toml")).unwrap();
        for bad in ["0.0", "-2.0", "nan", "inf"] {
            let error = parse(&text.replace("load_scale = 2.0", &format!("load_scale = {bad}")), Path::new("x.toml")).unwrap_err();
            assert!(format!("{error:#}").contains("load_scale"), "{bad}: {error:#}");
        }
        let error = parse(&text.replace("load_scale = 2.0", "load_scale = \"two\""), Path::new("x.toml")).unwrap_err();
        assert!(format!("{error:#}").contains("is not valid"), "{error:#}");
    }

    #[test]
    fn clock_gate_pin_without_role_fails() {
        let error = format!("{:#}", case("clock_gate_pin_without_role.toml").unwrap_err());
        assert!(error.contains("pin SE of a clock_gating_integrated_cell has no role"), "{error}");
    }

    #[test]
    fn next_state_with_unknown_pin_fails() {
        let error = format!("{:#}", case("next_state_unknown_pin.toml").unwrap_err());
        assert!(error.contains("next_state \"(SE & SI) | (!SE & DX)\" names DX"), "{error}");
    }

    #[test]
    fn clock_gate_roles_are_checked() {
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/ICGx2_ASAP7_75t_R.toml")).unwrap();
        let parsed = |text: &str| parse(text, Path::new("x.toml")).map_err(|error| format!("{error:#}"));
        assert!(parsed(&text).is_ok());

        // a role named twice, an unknown role, an output role on an input, no state_function, another kind
        let cases = [
            (text.replace("clock_gate_test_pin", "clock_gate_enable_pin"), "exactly one pin with role clock_gate_enable_pin, found 2"),
            (text.replace("clock_gate_test_pin", "clock_gate_scan_pin"), "role clock_gate_scan_pin, known are"),
            (text.replace("role = \"clock_gate_test_pin\"", "role = \"clock_gate_out_pin\""), "pin SE with role clock_gate_out_pin has direction input"),
            (text.replace("state_function = \"CLK & IQ\"", ""), "GCLK has no state_function"),
            (text.replace("latch_posedge_precontrol", "latch_negedge"), "latch_negedge has no stimulus"),
            (text.replace("state_function = \"CLK & IQ\"", "state_function = \"CLK & IQX\""), "names IQX"),
        ];
        for (changed, expected) in cases {
            let error = parsed(&changed).unwrap_err();
            assert!(error.contains(expected), "{expected}: {error}");
        }

        // a role on a cell that is no clock gate
        let error = parsed(&text.replace("clock_gating_integrated_cell = \"latch_posedge_precontrol\"", "")).unwrap_err();
        assert!(error.contains("has a clock-gate role but the cell is no clock_gating_integrated_cell"), "{error}");
    }

    #[test]
    fn options_reach_the_deck_line() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        assert_eq!(load(&root, "SDFHx2_ASAP7_75t_R").unwrap().option_text(), " abstol=1e-10");
        assert_eq!(load(&root, "DFFHQNx1_ASAP7_75t_R").unwrap().option_text(), "");
        let text = std::fs::read_to_string(root.join("SDFHx2_ASAP7_75t_R.toml")).unwrap();
        for bad in ["abstol", "abstol=", "abstol=-1e-10", "abstol=nan", "ABSTOL=1e-10", "abstol=1e-10 reltol=1e-3", "=1"] {
            let error = parse(&text.replace("\"abstol=1e-10\"", &format!("{bad:?}")), Path::new("x.toml")).unwrap_err();
            assert!(format!("{error:#}").contains("is not a name=positive-number setting"), "{bad}: {error:#}");
        }
    }

    #[test]
    fn garbled_function_fails() {
        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/SDFHx2_ASAP7_75t_R.toml")).unwrap();
        let error = parse(&text.replace("(SE & SI) | (!SE & D)", "(SE & SI) | (!SE & D"), Path::new("x.toml")).unwrap_err();
        assert!(format!("{error:#}").contains("a parenthesis is not closed"), "{error:#}");
    }
}
