// The parameter file, and the fit that writes it from a corner's measurements.

use crate::cell::CellSpec;
use crate::edge::Edge;
use crate::fit::{self, Form, Model, Point};
use crate::kit::Corner;
use crate::record::{grid, retried_points, slowest, PointRecord, CALIBRATION_SLEWS_PS, FIT_LOADS_FF, UNSEEN_LOADS_FF, UNSEEN_SLEWS_PS};
use crate::surface::{self, Coefficients, SEVEN_TERM, SEVEN_TERM_FORM, TIMING_TYPES};
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::Path;

pub const PURE_FORM: &str = "tau*(g*h + p), h = C/Cin";
pub const SHIELDED_FORM: &str = "tau*(g*h + p) + a*s + b*sqrt(tau*s) + c*tau*sqrt(h), h = C/Cin";
pub const NORMALISED_FORM: &str =
    "t*(1 + G(s/t)), t = tau*(g*h + p), G(x) = f1*x + f2*sqrt(x) + f3*x/(1 + x) + f4*ln(1 + x), h = C/Cin";

/// Names of the fits reported beside the written one.
pub const BESIDE_PURE: &str = "pure";
pub const BESIDE_SHIELDED: &str = "shielded";
pub const BESIDE_FAST_ROWS: &str = "normalised_fast_rows";

/// Measurements of one cell at one corner, as `aleff characterise` stores them.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellMeasurements {
    pub cell: String,
    pub corner: String,
    pub capacitance: Vec<PinCapacitance>,
    pub arcs: Vec<ArcMeasurements>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub cell: String,
    pub pin: String,
    pub rise_ff: f64,
    pub fall_ff: f64,
    pub slew_ps: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcMeasurements {
    pub related: String,
    pub output: String,
    pub rung: usize,
    pub points: Vec<PointRecord>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Units {
    pub time: String,
    pub capacitance: String,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Calibration {
    pub cells: Vec<String>,
    pub slews_ps: Vec<f64>,
    pub loads_ff: Vec<f64>,
    pub parasitics: Vec<f64>,
    pub worst_fit_ratio: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Forms {
    pub pure: String,
    pub shielded: String,
    pub normalised: String,
    /// Written with the first constraint, so that a file of arcs alone reads as before
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub seven_term: Option<String>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Fitted {
    #[serde(flatten)]
    pub model: Model,
    /// Worst |model - simulated| over the bound, on the fit set.
    pub worst_fit_ratio: f64,
}

impl Fitted {
    fn from(fit: &fit::ArcFit) -> Fitted {
        Fitted { model: fit.model, worst_fit_ratio: fit.worst_ratio }
    }

    pub fn g(&self) -> f64 {
        self.model.g()
    }

    pub fn p(&self) -> f64 {
        self.model.p()
    }

    fn check(&self) -> Result<()> {
        ensure!(
            self.model.unknowns().iter().all(|value| value.is_finite()),
            "{} form has a coefficient that is not a finite number: {:?}",
            self.model.form().name(),
            self.model
        );
        Ok(())
    }
}

/// A fit reported beside the written one, so that its cost on the unseen points stays visible.
#[derive(Clone, Debug, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Beside {
    pub fit: String,
    pub delay: Fitted,
    pub slew: Fitted,
    /// Worst error on the unseen set over the bound, delay and slew; written by `aleff playback`.
    #[serde(default)]
    pub worst_unseen_ratio: Option<f64>,
}

/// One arc at one output edge.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcParams {
    pub cell: String,
    pub related: String,
    pub output: String,
    pub timing_type: Option<String>,
    pub timing_sense: String,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub cin_ff: f64,
    pub rung: usize,
    /// Fit points that passed only on a retry within the rung, with their data edges moved
    #[serde(default)]
    pub retried_points: usize,
    pub delay: Fitted,
    pub slew: Fitted,
    /// slew (ps), load (fF), delay (ps), output slew (ps)
    pub fit_points: Vec<[f64; 4]>,
    /// slew (ps), load (fF)
    pub unseen_points: Vec<[f64; 2]>,
    /// Worst error on the unseen set over the bound, delay and slew; written by `aleff playback`.
    #[serde(default)]
    pub worst_unseen_ratio: Option<f64>,
    /// Unseen points that passed only on a retry; written by `aleff playback`.
    #[serde(default)]
    pub retried_unseen_points: Option<usize>,
    pub beside: Vec<Beside>,
}

impl ArcParams {
    pub fn id(&self) -> String {
        format!("{}:{}->{}:{}", self.cell, self.related, self.output, self.output_edge)
    }

    pub fn delay_ps(&self, tau: f64, slew: f64, load: f64) -> f64 {
        self.delay.model.evaluate(tau, self.cin_ff, slew, load)
    }

    pub fn slew_ps(&self, tau: f64, slew: f64, load: f64) -> f64 {
        self.slew.model.evaluate(tau, self.cin_ff, slew, load)
    }

    fn check(&self) -> Result<()> {
        let fits = [("delay", &self.delay), ("slew", &self.slew)]
            .into_iter()
            .chain(self.beside.iter().flat_map(|b| [("delay beside", &b.delay), ("slew beside", &b.slew)]));
        for (what, fitted) in fits {
            fitted.check().context(what)?;
        }
        ensure!(
            self.cin_ff.is_finite() && self.cin_ff > 0.0,
            "input capacitance {} fF is not a positive number",
            self.cin_ff
        );
        Ok(())
    }
}

/// How an arc entry is named in a message, from whatever fields of it could be read.
fn arc_name(index: usize, value: &toml::Value) -> String {
    let field = |key: &str| value.get(key).and_then(|v| v.as_str()).unwrap_or("?").to_string();
    format!(
        "arc {} ({}:{}->{}:{})",
        index + 1,
        field("cell"),
        field("related"),
        field("output"),
        field("output_edge")
    )
}

/// A further side state's surface of a table that holds the larger of several.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StateSurface {
    pub state: String,
    pub coefficients: Coefficients,
    /// Worst error of the state's surface on its own fit points over the bound
    pub worst_fit_ratio: f64,
}

/// One setup or hold surface of a constrained pin at one data edge.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintParams {
    pub cell: String,
    /// Constrained pin, such as D
    pub pin: String,
    /// Clock pin, such as CLK
    pub related: String,
    pub timing_type: String,
    /// Rise goes to rise_constraint, fall to fall_constraint
    pub constrained_edge: Edge,
    #[serde(default)]
    pub when: Option<String>,
    pub load_ff: f64,
    pub form: String,
    pub coefficients: Coefficients,
    /// Side state of `coefficients` where the table holds the larger of several states' surfaces
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub state: Option<String>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub other_states: Vec<StateSurface>,
    /// Worst error of the surface, the larger of the states' where there are several, on the fit
    /// points over the bound
    pub worst_fit_ratio: f64,
    /// Worst error of the fitted surface at the unseen points over the bound
    pub worst_unseen_ratio: f64,
    /// Worst error of the written table's bilinear lookup at the unseen points over the bound
    pub worst_table_ratio: f64,
    pub highest_rung: usize,
    pub runs: usize,
    /// data slew (ps), clock slew (ps), bisected value (ps), the larger of the states' where
    /// there are several
    pub fit_points: Vec<[f64; 3]>,
    /// data slew (ps), clock slew (ps), bisected value, surface value, table value (ps)
    pub unseen_points: Vec<[f64; 5]>,
}

impl ConstraintParams {
    /// Every state's surface; the table holds the larger of them at each point.
    pub fn surfaces(&self) -> Vec<Coefficients> {
        std::iter::once(self.coefficients).chain(self.other_states.iter().map(|other| other.coefficients)).collect()
    }

    pub fn id(&self) -> String {
        format!("{}:{}:{}:{}", self.cell, self.pin, self.timing_type, self.constrained_edge)
    }

    /// Both the surface and its table meet the bound at every unseen point.
    pub fn passes(&self) -> bool {
        self.worst_unseen_ratio <= 1.0 && self.worst_table_ratio <= 1.0
    }

    fn check(&self) -> Result<()> {
        ensure!(
            TIMING_TYPES.contains(&self.timing_type.as_str()),
            "timing_type {} is not one of {}",
            self.timing_type,
            TIMING_TYPES.join(", ")
        );
        ensure!(self.form == SEVEN_TERM, "form {} is unknown, only {SEVEN_TERM} is", self.form);
        if let Some(when) = &self.when {
            ensure!(!when.trim().is_empty(), "when is empty");
        }
        for coefficients in self.surfaces() {
            let coefficients: [f64; 7] = coefficients.into();
            for (name, value) in surface::TERMS.iter().zip(coefficients) {
                ensure!(value.is_finite(), "coefficient {name} is not a finite number ({value})");
            }
        }
        ensure!(
            self.state.is_some() == !self.other_states.is_empty(),
            "a table of several side states names each state, and one of a single state none"
        );
        for other in &self.other_states {
            ensure!(!other.state.trim().is_empty(), "a side state is empty");
            ensure!(other.worst_fit_ratio.is_finite() && other.worst_fit_ratio >= 0.0, "state {}: worst_fit_ratio {} is not a finite ratio of zero or more", other.state, other.worst_fit_ratio);
        }
        ensure!(
            self.load_ff.is_finite() && self.load_ff > 0.0,
            "load_ff {} is not a positive number",
            self.load_ff
        );
        for (name, ratio) in [
            ("worst_fit_ratio", self.worst_fit_ratio),
            ("worst_unseen_ratio", self.worst_unseen_ratio),
            ("worst_table_ratio", self.worst_table_ratio),
        ] {
            ensure!(ratio.is_finite() && ratio >= 0.0, "{name} {ratio} is not a finite ratio of zero or more");
        }

        // points
        ensure!(
            self.fit_points.len() >= surface::TERMS.len(),
            "{} fit points cannot determine the {} terms of the {SEVEN_TERM} form",
            self.fit_points.len(),
            surface::TERMS.len()
        );
        ensure!(!self.unseen_points.is_empty(), "has no unseen points");
        let fit = self.fit_points.iter().map(|point| ("fit point", &point[..]));
        let unseen = self.unseen_points.iter().map(|point| ("unseen point", &point[..]));
        for (what, point) in fit.chain(unseen) {
            ensure!(
                point[..2].iter().all(|slew| slew.is_finite() && *slew > 0.0),
                "{what} {point:?} has a slew that is not a positive number"
            );
            ensure!(point[2..].iter().all(|value| value.is_finite()), "{what} {point:?} has a value that is not a finite number");
        }
        Ok(())
    }
}

/// How a constraint entry is named in a message, from whatever fields of it could be read.
fn constraint_name(index: usize, value: &toml::Value) -> String {
    let field = |key: &str| value.get(key).and_then(|v| v.as_str()).unwrap_or("?").to_string();
    format!(
        "constraint {} ({}:{}:{}:{})",
        index + 1,
        field("cell"),
        field("pin"),
        field("timing_type"),
        field("constrained_edge")
    )
}

/// First line of every parameter file.
pub const WRITTEN_BY: &str = "# Generated by `aleff fit`, with worst_unseen_ratio from `aleff playback` \
     and the constraints from `aleff constraints`; do not edit.";

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ParamFile {
    pub generator: String,
    pub corner: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub units: Units,
    pub forms: Forms,
    pub tau_ps: f64,
    pub calibration: Calibration,
    pub pins: Vec<PinCapacitance>,
    #[serde(default)]
    pub arcs: Vec<ArcParams>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub constraints: Vec<ConstraintParams>,
}

impl ParamFile {
    pub fn read(path: &Path) -> Result<ParamFile> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read parameter file {}", path.display()))?;
        Self::parse(&text).with_context(|| format!("parameter file {}", path.display()))
    }

    /// Reads the arcs and constraints one by one, so that an error names the entry it is in.
    pub fn parse(text: &str) -> Result<ParamFile> {
        let mut table: toml::Table = toml::from_str(text).context("does not parse")?;
        let arcs = match table.remove("arcs") {
            Some(toml::Value::Array(arcs)) => arcs,
            Some(_) => bail!("arcs is not an array of tables"),
            None => bail!("has no arcs"),
        };
        let constraints = match table.remove("constraints") {
            Some(toml::Value::Array(constraints)) => constraints,
            Some(_) => bail!("constraints is not an array of tables"),
            None => Vec::new(),
        };
        let mut file: ParamFile = table.try_into().context("does not parse")?;
        for (index, value) in arcs.into_iter().enumerate() {
            let name = arc_name(index, &value);
            let arc: ArcParams = value.try_into().with_context(|| name.clone())?;
            arc.check().with_context(|| name.clone())?;
            file.arcs.push(arc);
        }
        for (index, value) in constraints.into_iter().enumerate() {
            let name = constraint_name(index, &value);
            let constraint: ConstraintParams = value.try_into().with_context(|| name.clone())?;
            constraint.check().with_context(|| name.clone())?;
            file.constraints.push(constraint);
        }
        ensure!(
            file.tau_ps.is_finite() && file.tau_ps > 0.0,
            "tau_ps {} is not a positive number",
            file.tau_ps
        );
        Ok(file)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(dir) = path.parent() {
            std::fs::create_dir_all(dir)?;
        }

        // constraints bring the statement of their form
        let body = if self.constraints.is_empty() {
            toml::to_string(self)?
        } else {
            let mut file = self.clone();
            file.forms.seven_term = Some(SEVEN_TERM_FORM.into());
            toml::to_string(&file)?
        };
        let text = format!("{WRITTEN_BY}\n{body}");
        let temporary = path.with_extension("toml.tmp");
        std::fs::write(&temporary, text)?;
        std::fs::rename(&temporary, path)?;
        Ok(())
    }

    pub fn pin(&self, cell: &str, pin: &str) -> Result<&PinCapacitance> {
        self.pins
            .iter()
            .find(|p| p.cell == cell && p.pin == pin)
            .ok_or_else(|| anyhow!("parameter file of {} has no capacitance of {cell}/{pin}", self.corner))
    }
}

pub fn read_measurements(path: &Path) -> Result<CellMeasurements> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read measurements {}; run `aleff characterise` first", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("measurements {} do not parse", path.display()))
}

fn capacitance_for(measurements: &CellMeasurements, pin: &str, edge: Edge) -> Result<f64> {
    let record = measurements
        .capacitance
        .iter()
        .find(|c| c.pin == pin)
        .ok_or_else(|| anyhow!("{} at {} has no capacitance of pin {pin}", measurements.cell, measurements.corner))?;
    Ok(match edge {
        Edge::Rise => record.rise_ff,
        Edge::Fall => record.fall_ff,
    })
}

fn edge_value(record: &PointRecord, output_edge: Edge) -> Result<(f64, f64)> {
    let edge = slowest(&record.edges, output_edge)
        .with_context(|| format!("point {} ps, {} fF", record.slew_ps, record.load_ff))?;
    Ok((edge.delay_ps, edge.slew_ps))
}

fn input_edge_of(record: &PointRecord, output_edge: Edge) -> Result<Edge> {
    Ok(slowest(&record.edges, output_edge)?.input_edge)
}

/// Mean of rise and fall delays of an inverter at its calibration rows.
fn calibration_points(measurements: &CellMeasurements) -> Result<Vec<Point>> {
    let arc = measurements
        .arcs
        .first()
        .ok_or_else(|| anyhow!("{} has no measured arc", measurements.cell))?;
    let mut points = Vec::new();
    for record in &arc.points {
        if !CALIBRATION_SLEWS_PS.contains(&record.slew_ps) {
            continue;
        }
        let (rise, _) = edge_value(record, Edge::Rise)?;
        let (fall, _) = edge_value(record, Edge::Fall)?;
        points.push(Point { slew: record.slew_ps, load: record.load_ff, value: 0.5 * (rise + fall) });
    }
    if points.is_empty() {
        bail!("{} at {} has no points on the calibration rows", measurements.cell, measurements.corner);
    }
    Ok(points)
}

/// Fits delay and output slew of one arc edge in its form, and the fits reported beside it.
fn fit_edge(form: Form, delays: &[Point], slews: &[Point], tau: f64, cin: f64) -> Result<(Fitted, Fitted, Vec<Beside>)> {
    let pair = |form: Form| -> Result<(Fitted, Fitted)> {
        let delay = fit::fit_arc(delays, tau, cin, form).with_context(|| format!("{} delay", form.name()))?;
        let slew = fit::fit_arc(slews, tau, cin, form).with_context(|| format!("{} slew", form.name()))?;
        Ok((Fitted::from(&delay), Fitted::from(&slew)))
    };
    let beside = |fit: &str, (delay, slew): (Fitted, Fitted)| Beside {
        fit: fit.into(),
        delay,
        slew,
        worst_unseen_ratio: None,
    };

    match form {
        Form::Shielded => {
            let (delay, slew) = pair(Form::Shielded)?;
            Ok((delay, slew, vec![beside(BESIDE_PURE, pair(Form::Pure)?)]))
        }
        Form::Normalised => {
            let fast = &CALIBRATION_SLEWS_PS;
            let delay = fit::fit_normalised(delays, tau, cin, fast).context("normalised delay")?;
            let slew = fit::fit_normalised(slews, tau, cin, fast).context("normalised slew")?;
            let fast_rows = (Fitted::from(&delay.start), Fitted::from(&slew.start));
            Ok((
                Fitted::from(&delay.fit),
                Fitted::from(&slew.fit),
                vec![
                    beside(BESIDE_SHIELDED, pair(Form::Shielded)?),
                    beside(BESIDE_FAST_ROWS, fast_rows),
                    beside(BESIDE_PURE, pair(Form::Pure)?),
                ],
            ))
        }
        Form::Pure => bail!("the pure form is only reported beside"),
    }
}

/// Fits one corner: tau from the calibration inverters, then every arc of every cell.
pub fn fit_corner(corner: &Corner, cells: &[CellSpec], measurements: &[CellMeasurements]) -> Result<ParamFile> {
    // tau, with g = 1 and each inverter its own p, on the fast rows
    let mut calibration_inputs = Vec::new();
    let mut calibration_cells = Vec::new();
    for (spec, meas) in cells.iter().zip(measurements) {
        if !spec.calibration {
            continue;
        }
        let input = &spec.arcs[0].related;
        let cin = 0.5 * (capacitance_for(meas, input, Edge::Rise)? + capacitance_for(meas, input, Edge::Fall)?);
        calibration_inputs.push((cin, calibration_points(meas)?));
        calibration_cells.push(spec.name.clone());
    }
    if calibration_inputs.len() < 2 {
        bail!("tau needs two calibration inverters at {}, found {}", corner.name, calibration_inputs.len());
    }
    let tau_fit = fit::fit_tau(&calibration_inputs).context("tau fit")?;
    let tau = tau_fit.tau;

    let mut pins = Vec::new();
    let mut arcs = Vec::new();
    for (spec, meas) in cells.iter().zip(measurements) {
        if spec.name != meas.cell {
            bail!("measurements of {} given for {}", meas.cell, spec.name);
        }
        pins.extend(meas.capacitance.iter().cloned());
        for arc in &spec.arcs {
            let measured = meas
                .arcs
                .iter()
                .find(|m| m.related == arc.related && m.output == arc.output)
                .ok_or_else(|| anyhow!("{} at {} has no measurements of arc {}", spec.name, corner.name, arc.id()))?;
            for output_edge in [Edge::Rise, Edge::Fall] {
                let first = measured
                    .points
                    .first()
                    .ok_or_else(|| anyhow!("arc {} of {} has no points", arc.id(), spec.name))?;
                let input_edge = input_edge_of(first, output_edge)?;
                let cin = capacitance_for(meas, &arc.related, input_edge)?;

                let mut delays = Vec::new();
                let mut slews = Vec::new();
                let mut fit_points = Vec::new();
                for record in &measured.points {
                    let (delay, slew) = edge_value(record, output_edge)?;
                    delays.push(Point { slew: record.slew_ps, load: record.load_ff, value: delay });
                    slews.push(Point { slew: record.slew_ps, load: record.load_ff, value: slew });
                    fit_points.push([record.slew_ps, record.load_ff, delay, slew]);
                }
                let what = format!("{} {} {output_edge} at {}", spec.name, arc.id(), corner.name);
                let (delay, slew, beside) = fit_edge(arc.form, &delays, &slews, tau, cin)
                    .with_context(|| format!("fit of {what}"))?;

                arcs.push(ArcParams {
                    cell: spec.name.clone(),
                    related: arc.related.clone(),
                    output: arc.output.clone(),
                    timing_type: arc.timing_type.clone(),
                    timing_sense: arc.timing_sense.clone(),
                    input_edge,
                    output_edge,
                    cin_ff: cin,
                    rung: measured.rung,
                    retried_points: retried_points(&measured.points),
                    delay,
                    slew,
                    fit_points,
                    unseen_points: grid(&UNSEEN_SLEWS_PS, &spec.scaled_loads(&UNSEEN_LOADS_FF))
                        .iter()
                        .map(|p| [p.slew_ps, p.load_ff])
                        .collect(),
                    worst_unseen_ratio: None,
                    retried_unseen_points: None,
                    beside,
                });
            }
        }
    }

    Ok(ParamFile {
        generator: "aleff fit".into(),
        corner: corner.name.clone(),
        process: corner.process.clone(),
        vdd: corner.vdd,
        temp: corner.temp,
        units: Units { time: "ps".into(), capacitance: "fF".into() },
        forms: Forms {
            pure: PURE_FORM.into(),
            shielded: SHIELDED_FORM.into(),
            normalised: NORMALISED_FORM.into(),
            seven_term: None,
        },
        tau_ps: tau,
        calibration: Calibration {
            cells: calibration_cells,
            slews_ps: CALIBRATION_SLEWS_PS.to_vec(),
            loads_ff: FIT_LOADS_FF.to_vec(),
            parasitics: tau_fit.parasitics,
            worst_fit_ratio: tau_fit.worst_ratio,
        },
        pins,
        arcs,
        constraints: Vec::new(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/params/normalised.toml");
        std::fs::read_to_string(path).unwrap()
    }

    fn error_of(text: &str) -> String {
        format!("{:#}", ParamFile::parse(text).unwrap_err())
    }

    const ARC: &str = "arc 1 (INVx1_ASAP7_75t_R:A->Y:rise)";

    #[test]
    fn normalised_arc_reads() {
        let file = ParamFile::parse(&case()).unwrap();
        let arc = &file.arcs[0];
        assert_eq!(arc.delay.model.form(), Form::Normalised);
        assert_eq!(arc.beside[0].delay.model, Model::Pure { g: 1.06, p: 8.23 });
        assert_eq!((arc.retried_points, arc.retried_unseen_points), (0, None));

        // 40 ps into 3 fF: h = 6, t = 2*(0.93*6 + 0.81) = 12.78 ps, 27.7147269979 ps (fit.rs by hand)
        let delay = arc.delay_ps(file.tau_ps, 40.0, 3.0);
        assert!((delay - 27.7147269979).abs() < 1e-8, "{delay}");
    }

    // the case with one edit must fail, naming the arc and `word`
    fn fails_naming(from: &str, to: &str, word: &str) {
        let error = error_of(&case().replacen(from, to, 1));
        assert!(error.contains(ARC) && error.contains(word), "{error}");
    }

    #[test]
    fn unknown_form_names_the_arc() {
        fails_naming("form = \"normalised\"", "form = \"nokit\"", "nokit");
    }

    #[test]
    fn missing_coefficient_names_the_arc() {
        fails_naming("f3 = -2.05\n", "", "f3");
        fails_naming("f3 = -1.67\n", "", "f3");
    }

    #[test]
    fn retried_counts_read_and_garbled_ones_fail() {
        let text = case().replacen("rung = 0\n", "rung = 0\nretried_points = 2\nretried_unseen_points = 1\n", 1);
        let arc = &ParamFile::parse(&text).unwrap().arcs[0];
        assert_eq!((arc.retried_points, arc.retried_unseen_points), (2, Some(1)));
        fails_naming("rung = 0\n", "rung = 0\nretried_points = \"two\"\n", "retried_points");
        fails_naming("rung = 0\n", "rung = 0\nretried_unseen_points = -1\n", "retried_unseen_points");
    }

    #[test]
    fn coefficient_of_another_form_fails() {
        fails_naming("f4 = 0.85\n", "f4 = 0.85\na = 0.1\n", "`a`");
    }

    #[test]
    fn garbled_coefficients_fail() {
        let error = error_of(&case().replacen("f2 = 0.875", "f2 = nan", 1));
        assert!(error.contains(ARC) && error.contains("not a finite number"), "{error}");
        let error = error_of(&case().replacen("f2 = 0.875", "f2 = \"0.875\"", 1));
        assert!(error.contains(ARC), "{error}");
        let error = error_of(&case().replacen("g = 1.06", "g = inf", 1));
        assert!(error.contains(ARC) && error.contains("beside"), "{error}");
        let error = error_of(&case().replacen("cin_ff = 0.5", "cin_ff = 0.0", 1));
        assert!(error.contains(ARC) && error.contains("input capacitance"), "{error}");
        let error = error_of(&case().replacen("tau_ps = 2.0", "tau_ps = -2.0", 1));
        assert!(error.contains("tau_ps"), "{error}");
        assert!(error_of("corner = ").contains("does not parse"));
        let text = case();
        assert!(error_of(&text[..text.find("[[arcs]]").unwrap()]).contains("has no arcs"));
        assert!(error_of(&text.replace("[[arcs]]", "[[other]]")).contains("arcs is not an array"));
    }

    fn seven_term_case() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/params/seven_term.toml");
        std::fs::read_to_string(path).unwrap()
    }

    const RISE: &str = "constraint 1 (DFFHQNx1_ASAP7_75t_R:D:setup_rising:rise)";
    const FALL: &str = "constraint 2 (DFFHQNx1_ASAP7_75t_R:D:setup_rising:fall)";

    // the constraint case with one edit in the entry at `index` must fail, naming it and `word`
    fn constraint_fails_naming(index: usize, from: &str, to: &str, word: &str) {
        let text = seven_term_case();
        let mut entries: Vec<&str> = text.split("[[constraints]]").collect();
        assert!(entries[index + 1].contains(from), "{from}");
        let edited = entries[index + 1].replacen(from, to, 1);
        entries[index + 1] = &edited;
        let error = error_of(&entries.join("[[constraints]]"));
        let name = [RISE, FALL][index];
        assert!(error.contains(name) && error.contains(word), "{error}");
    }

    #[test]
    fn constraint_entries_read() {
        let file = ParamFile::parse(&seven_term_case()).unwrap();
        assert_eq!(file.arcs.len(), 1);
        assert_eq!(file.forms.seven_term.as_deref(), Some(SEVEN_TERM_FORM));
        let [rise, fall] = file.constraints.as_slice() else { panic!("{} constraints", file.constraints.len()) };
        assert_eq!(rise.id(), "DFFHQNx1_ASAP7_75t_R:D:setup_rising:rise");
        assert_eq!((fall.constrained_edge, fall.related.as_str(), fall.when.as_deref()), (Edge::Fall, "CLK", None));
        assert_eq!((rise.load_ff, rise.highest_rung, rise.runs), (2.88, 1, 342));
        assert_eq!((rise.fit_points.len(), rise.unseen_points.len()), (16, 3));
        assert_eq!(rise.coefficients.c_ln_c, 0.012032515747206419);
        assert!(rise.passes() && fall.passes());

        let mut missed = rise.clone();
        missed.worst_table_ratio = 1.01;
        assert!(!missed.passes());
        missed.worst_table_ratio = 1.0;
        assert!(missed.passes());
        missed.worst_unseen_ratio = 1.01;
        assert!(!missed.passes());
    }

    // the case's numbers are those that surface::fit and surface::judge give on its points
    #[test]
    fn constraint_case_agrees_with_the_surface() {
        const TEMPLATE: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
        let file = ParamFile::parse(&seven_term_case()).unwrap();
        for entry in &file.constraints {
            let sample = |point: &[f64]| surface::Sample { data_slew_ps: point[0], clock_slew_ps: point[1], value_ps: point[2] };
            let fitted = surface::fit(&entry.fit_points.iter().map(|point| sample(point)).collect::<Vec<_>>()).unwrap();
            let found: [f64; 7] = fitted.coefficients.into();
            let written: [f64; 7] = entry.coefficients.into();
            for (found, written) in found.iter().zip(written) {
                assert!(((found - written) / written).abs() < 1e-9, "{found} against {written}");
            }
            assert!((fitted.worst_fit_ratio - entry.worst_fit_ratio).abs() < 1e-9);

            let table = surface::table(&entry.surfaces(), &TEMPLATE, &TEMPLATE);
            let unseen: Vec<_> = entry.unseen_points.iter().map(|point| sample(point)).collect();
            let judged = surface::judge(&entry.surfaces(), &table, &unseen).unwrap();
            for (point, written) in judged.points.iter().zip(&entry.unseen_points) {
                assert!((point.surface_ps - written[3]).abs() < 1e-9, "{point:?} against {written:?}");
                assert!((point.table_ps - written[4]).abs() < 1e-9, "{point:?} against {written:?}");
            }
            assert!((judged.worst_surface_ratio - entry.worst_unseen_ratio).abs() < 1e-9);
            assert!((judged.worst_table_ratio - entry.worst_table_ratio).abs() < 1e-9);
        }
    }

    #[test]
    fn file_without_constraints_reads() {
        let file = ParamFile::parse(&case()).unwrap();
        assert!(file.constraints.is_empty());
        assert_eq!(file.forms.seven_term, None);
    }

    // samples/ holds a file that `make samples` took after playback and constraints, which
    // signoff compares with each new build, so it must write back byte for byte
    #[test]
    fn sample_file_writes_back_unchanged() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("samples/params_tt.toml");
        let sample = std::fs::read_to_string(&path).unwrap();
        let file = ParamFile::parse(&sample).unwrap();
        // DFFHQNx1 D and ICGx2 ENA, setup and hold, both data edges
        assert_eq!(file.constraints.len(), 8);
        assert_eq!(file.constraints.iter().filter(|entry| entry.when.as_deref() == Some("!SE")).count(), 4);
        let dir = std::env::temp_dir().join(format!("aleff-params-sample-{}", std::process::id()));
        file.write(&dir.join("tt.toml")).unwrap();
        let written = std::fs::read_to_string(dir.join("tt.toml")).unwrap();
        assert!(written == sample, "the sample and its rewrite differ");

        // arcs alone write no constraint table
        let arcs_only = ParamFile { constraints: Vec::new(), ..file };
        arcs_only.write(&dir.join("arcs.toml")).unwrap();
        let written = std::fs::read_to_string(dir.join("arcs.toml")).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();
        assert!(!written.contains("[[constraints]]"));
    }

    #[test]
    fn missing_coefficient_names_the_constraint() {
        constraint_fails_naming(0, "ln_p = 0.5992080447886824\n", "", "missing field `ln_p`");
        constraint_fails_naming(1, "c_ln_c = 0.014963846651863323\n", "", "missing field `c_ln_c`");
    }

    #[test]
    fn garbled_constraint_fails() {
        constraint_fails_naming(0, "load_ff = 2.88", "load_ff = \"2.88\"", "load_ff");
        constraint_fails_naming(1, "sqrt_p = 2.000599890606805", "sqrt_p = \"2.0\"", "coefficients.sqrt_p");
        constraint_fails_naming(0, "runs = 342", "runs = -342", "runs");
        constraint_fails_naming(1, "one = 1.999003523502817", "one = nan", "coefficient one is not a finite number");
        constraint_fails_naming(0, "load_ff = 2.88", "load_ff = 0.0", "load_ff 0 is not a positive number");
        constraint_fails_naming(0, "worst_table_ratio = 0.18779497255318844", "worst_table_ratio = inf", "worst_table_ratio");
        constraint_fails_naming(1, "worst_unseen_ratio = 0.", "worst_unseen_ratio = -0.", "worst_unseen_ratio");
        constraint_fails_naming(0, "fit_points = [[5.0, 5.0", "fit_points = [[0.0, 5.0", "fit point [0.0, 5.0");
        constraint_fails_naming(1, "[10.0, 226.0, -18.35", "[10.0, 226.0, nan", "unseen point [10.0, 226.0, NaN");
        constraint_fails_naming(0, "form = \"seven_term\"", "form = \"normalised\"", "form normalised is unknown");
        constraint_fails_naming(1, "runs = 342", "runs = 342\nwhen = \"\"", "when is empty");
        constraint_fails_naming(1, "runs = 342", "runs = 342\nsdf_cond = \"adacond0\"", "sdf_cond");

        // the first entry's own line of `key` set to `value`
        let text = seven_term_case();
        let with = |key: &str, value: &str| {
            let entry = text.find("[[constraints]]").unwrap();
            let start = entry + text[entry..].find(&format!("\n{key} = ")).unwrap() + 1;
            let end = start + text[start..].find('\n').unwrap();
            format!("{}{key} = {value}{}", &text[..start], &text[end..])
        };
        let six = "[[5.0, 5.0, 16.38], [20.0, 5.0, 21.19], [80.0, 5.0, 30.3], [320.0, 5.0, 48.03], [5.0, 20.0, 14.93], [20.0, 20.0, 19.51]]";
        let error = error_of(&with("fit_points", six));
        assert!(error.contains(RISE) && error.contains("6 fit points cannot determine the 7 terms"), "{error}");
        let error = error_of(&with("unseen_points", "[]"));
        assert!(error.contains(RISE) && error.contains("has no unseen points"), "{error}");
        let error = error_of(&with("unseen_points", "[[56.6, 10.0, 26.68, 26.68]]"));
        assert!(error.contains(RISE) && error.contains("unseen_points"), "{error}");
        let error = error_of(&case().replacen("tau_ps = 2.0\n", "tau_ps = 2.0\nconstraints = 3\n", 1));
        assert!(error.contains("constraints is not an array of tables"), "{error}");
    }

    #[test]
    fn unknown_timing_type_names_the_constraint() {
        let text = seven_term_case().replacen("timing_type = \"setup_rising\"", "timing_type = \"recovery_rising\"", 1);
        let error = error_of(&text);
        assert!(error.contains("constraint 1 (DFFHQNx1_ASAP7_75t_R:D:recovery_rising:rise)"), "{error}");
        assert!(error.contains("timing_type recovery_rising is not one of"), "{error}");
        let text = seven_term_case().replacen("constrained_edge = \"fall\"", "constrained_edge = \"falling\"", 1);
        let error = error_of(&text);
        assert!(error.contains("constraint 2 (DFFHQNx1_ASAP7_75t_R:D:setup_rising:falling)"), "{error}");
        assert!(error.contains("unknown variant `falling`"), "{error}");
    }

    #[test]
    fn constraints_survive_a_round_trip() {
        let mut file = ParamFile::parse(&seven_term_case()).unwrap();
        file.constraints[1].when = Some("!SE".into());
        file.constraints[1].timing_type = "hold_falling".into();
        file.constraints[0].state = Some("!D & SI".into());
        file.constraints[0].other_states = vec![StateSurface {
            state: "D & !SI".into(),
            coefficients: Coefficients::from([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.5]),
            worst_fit_ratio: 0.25,
        }];
        let dir = std::env::temp_dir().join(format!("aleff-params-round-trip-{}", std::process::id()));
        let path = dir.join("tt.toml");
        file.write(&path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with(WRITTEN_BY) && text.contains("\nseven_term = "), "{text}");
        let read = ParamFile::read(&path).unwrap();
        std::fs::remove_dir_all(&dir).unwrap();

        assert_eq!(read.constraints, file.constraints);
        assert_eq!(read.forms.seven_term.as_deref(), Some(SEVEN_TERM_FORM));
        assert_eq!(read.arcs.len(), 1);
    }

    #[test]
    fn a_table_of_states_names_each_state() {
        let mut file = ParamFile::parse(&seven_term_case()).unwrap();
        file.constraints[0].state = Some("!D & SI".into());
        let error = format!("{:#}", file.constraints[0].check().unwrap_err());
        assert!(error.contains("names each state"), "{error}");
        file.constraints[0].other_states =
            vec![StateSurface { state: "D & !SI".into(), coefficients: file.constraints[0].coefficients, worst_fit_ratio: f64::NAN }];
        assert!(file.constraints[0].check().is_err());
        file.constraints[0].other_states[0].worst_fit_ratio = 0.5;
        file.constraints[0].check().unwrap();
        assert_eq!(file.constraints[0].surfaces().len(), 2);
    }
}
