// The parameter file, and the fit that writes it from a corner's measurements.

use crate::cell::CellSpec;
use crate::edge::Edge;
use crate::fit::{self, Form, Model, Point};
use crate::kit::Corner;
use crate::record::{grid, retried_points, slowest, PointRecord, CALIBRATION_SLEWS_PS, FIT_LOADS_FF, UNSEEN_LOADS_FF, UNSEEN_SLEWS_PS};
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
}

impl ParamFile {
    pub fn read(path: &Path) -> Result<ParamFile> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read parameter file {}", path.display()))?;
        Self::parse(&text).with_context(|| format!("parameter file {}", path.display()))
    }

    /// Reads the arcs one by one, so that an error names the arc it is in.
    pub fn parse(text: &str) -> Result<ParamFile> {
        let mut table: toml::Table = toml::from_str(text).context("does not parse")?;
        let arcs = match table.remove("arcs") {
            Some(toml::Value::Array(arcs)) => arcs,
            Some(_) => bail!("arcs is not an array of tables"),
            None => bail!("has no arcs"),
        };
        let mut file: ParamFile = table.try_into().context("does not parse")?;
        for (index, value) in arcs.into_iter().enumerate() {
            let name = arc_name(index, &value);
            let arc: ArcParams = value.try_into().with_context(|| name.clone())?;
            arc.check().with_context(|| name.clone())?;
            file.arcs.push(arc);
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
        let text = format!(
            "# Generated by `aleff fit` (and `aleff playback` for worst_unseen_ratio); do not edit.\n{}",
            toml::to_string(self)?
        );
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
}
