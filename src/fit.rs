// Logical-effort fit of clock-to-output arcs, of the inverters' normalised form and of tau

use crate::edge::{bound_ps, error_over_bound};
use anyhow::{bail, ensure, Context, Result};
use nalgebra::{DMatrix, DVector, Dyn, SVD};
use serde::{Deserialize, Serialize};

/// Smallest singular value, relative to the largest, below which a system is rank deficient.
pub const RANK_LIMIT: f64 = 1e-12;

/// Levenberg-Marquardt iterations allowed for the normalised form.
pub const NORMALISED_ITERATIONS: usize = 200;

/// The normalised fit has converged when no unknown moves by more than this share of itself.
const NORMALISED_STEP: f64 = 1e-10;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Form {
    Pure,
    Shielded,
    Normalised,
}

impl Form {
    pub fn unknowns(self) -> usize {
        match self {
            Form::Pure => 2,
            Form::Shielded => 5,
            Form::Normalised => 6,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Form::Pure => "pure",
            Form::Shielded => "shielded",
            Form::Normalised => "normalised",
        }
    }
}

/// A fitted model of delay or output slew, in ps, with h = load / cin and s the input slew.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(tag = "form", rename_all = "lowercase", deny_unknown_fields)]
pub enum Model {
    /// tau*(g*h + p)
    Pure { g: f64, p: f64 },
    /// tau*(g*h + p) + a*s + b*sqrt(tau*s) + c*tau*sqrt(h)
    Shielded { g: f64, p: f64, a: f64, b: f64, c: f64 },
    /// t*(1 + G(s/t)), t = tau*(g*h + p), G(x) = f1*x + f2*sqrt(x) + f3*x/(1 + x) + f4*ln(1 + x)
    Normalised { g: f64, p: f64, f1: f64, f2: f64, f3: f64, f4: f64 },
}

impl Model {
    pub fn form(&self) -> Form {
        match self {
            Model::Pure { .. } => Form::Pure,
            Model::Shielded { .. } => Form::Shielded,
            Model::Normalised { .. } => Form::Normalised,
        }
    }

    pub fn g(&self) -> f64 {
        match *self {
            Model::Pure { g, .. } | Model::Shielded { g, .. } | Model::Normalised { g, .. } => g,
        }
    }

    pub fn p(&self) -> f64 {
        match *self {
            Model::Pure { p, .. } | Model::Shielded { p, .. } | Model::Normalised { p, .. } => p,
        }
    }

    /// The one evaluation that playback, the Liberty tables and their refinement share. A
    /// normalised model whose step delay t is not positive gives NaN, which every caller rejects.
    pub fn evaluate(&self, tau: f64, cin: f64, slew: f64, load: f64) -> f64 {
        let h = load / cin;
        match *self {
            Model::Pure { g, p } => tau * (g * h + p),
            Model::Shielded { g, p, a, b, c } => {
                tau * (g * h + p) + a * slew + b * (tau * slew).sqrt() + c * tau * h.sqrt()
            }
            Model::Normalised { g, p, f1, f2, f3, f4 } => {
                let t = tau * (g * h + p);
                if !(t > 0.0) {
                    return f64::NAN;
                }
                t * (1.0 + normalised_g([f1, f2, f3, f4], slew / t))
            }
        }
    }

    /// The coefficients in the order of the form's unknowns.
    pub fn unknowns(&self) -> Vec<f64> {
        match *self {
            Model::Pure { g, p } => vec![g, p],
            Model::Shielded { g, p, a, b, c } => vec![g, p, a, b, c],
            Model::Normalised { g, p, f1, f2, f3, f4 } => vec![g, p, f1, f2, f3, f4],
        }
    }

    pub fn from_unknowns(form: Form, x: &[f64]) -> Model {
        match form {
            Form::Pure => Model::Pure { g: x[0], p: x[1] },
            Form::Shielded => Model::Shielded { g: x[0], p: x[1], a: x[2], b: x[3], c: x[4] },
            Form::Normalised => Model::Normalised { g: x[0], p: x[1], f1: x[2], f2: x[3], f3: x[4], f4: x[5] },
        }
    }
}

/// G(x) of the normalised form; G(0) is exactly 0.
pub fn normalised_g(f: [f64; 4], x: f64) -> f64 {
    f[0] * x + f[1] * x.sqrt() + f[2] * x / (1.0 + x) + f[3] * x.ln_1p()
}

/// One measurement: input slew (ps, 10 to 90 %), load (fF) and delay or slew (ps).
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub value: f64,
}

/// Ratios are |model - value| / bound_ps(value) over the fitted points.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcFit {
    pub model: Model,
    pub worst_ratio: f64,
    pub worst_point: usize,
    pub rms_ratio: f64,
}

/// The normalised fit, and the start it was refined from: g and p of the line through the 5 and
/// 20 ps rows alone, then f1 to f4 with that line held.
#[derive(Clone, Debug, PartialEq)]
pub struct NormalisedFit {
    pub fit: ArcFit,
    pub start: ArcFit,
    pub iterations: usize,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct TauFit {
    pub tau: f64,
    pub parasitics: Vec<f64>,
    pub worst_ratio: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Miss {
    pub index: usize,
    pub ratio: f64,
}

fn check_inputs(points: &[Point], tau: f64, cin: f64, form: Form) -> Result<()> {
    ensure!(
        tau.is_finite() && tau > 0.0,
        "tau must be a positive number of ps, got {tau}"
    );
    ensure!(
        cin.is_finite() && cin > 0.0,
        "input capacitance must be a positive number of fF, got {cin}"
    );
    ensure!(!points.is_empty(), "no points to fit");
    for (index, point) in points.iter().enumerate() {
        check_point(point).map_err(|error| error.context(format!("point {index}")))?;
    }
    ensure!(
        points.len() >= form.unknowns(),
        "{} points cannot determine the {} unknowns of the {} form",
        points.len(),
        form.unknowns(),
        form.name()
    );
    Ok(())
}

/// Quality of a model over the points it was fitted on.
fn judge(model: Model, points: &[Point], tau: f64, cin: f64) -> Result<ArcFit> {
    let values: Vec<f64> = points.iter().map(|point| point.value).collect();
    let results: Vec<f64> = points
        .iter()
        .map(|point| model.evaluate(tau, cin, point.slew, point.load))
        .collect();
    let miss = worst(&values, &results)?;
    let sum_squares: f64 = values
        .iter()
        .zip(&results)
        .map(|(value, result)| error_over_bound(*value, *result).powi(2))
        .sum();
    Ok(ArcFit {
        model,
        worst_ratio: miss.ratio,
        worst_point: miss.index,
        rms_ratio: (sum_squares / points.len() as f64).sqrt(),
    })
}

/// Weighted linear least squares of the pure or the shielded form.
pub fn fit_arc(points: &[Point], tau: f64, cin: f64, form: Form) -> Result<ArcFit> {
    ensure!(
        form != Form::Normalised,
        "the normalised form is fitted by fit_normalised"
    );
    check_inputs(points, tau, cin, form)?;
    let unknowns = form.unknowns();

    // weighted rows
    let mut rows = Vec::with_capacity(points.len() * unknowns);
    let mut targets = Vec::with_capacity(points.len());
    for point in points {
        let h = point.load / cin;
        let weight = 1.0 / bound_ps(point.value);
        let columns = [
            tau * h,
            tau,
            point.slew,
            (tau * point.slew).sqrt(),
            tau * h.sqrt(),
        ];
        rows.extend(columns[..unknowns].iter().map(|column| column * weight));
        targets.push(point.value * weight);
    }
    let matrix = DMatrix::from_row_slice(points.len(), unknowns, &rows);
    let solution = solve(matrix, DVector::from_vec(targets))
        .map_err(|error| error.context(format!("cannot fit the {} form", form.name())))?;

    judge(Model::from_unknowns(form, solution.as_slice()), points, tau, cin)
}

/// Partial derivatives of the normalised model at one point, in the order g, p, f1 to f4.
/// With m = t + f1*s + f2*sqrt(s*t) + f3*s*t/(s + t) + f4*t*ln(1 + s/t), which is t*(1 + G(s/t)).
pub(crate) fn normalised_row(x: &[f64], tau: f64, h: f64, s: f64) -> Option<[f64; 6]> {
    let t = tau * (x[0] * h + x[1]);
    if !(t > 0.0) {
        return None;
    }
    let (f2, f3, f4) = (x[3], x[4], x[5]);
    let log = (s / t).ln_1p();
    let dm_dt = 1.0
        + f2 * 0.5 * (s / t).sqrt()
        + f3 * (s / (s + t)).powi(2)
        + f4 * (log - s / (s + t));
    Some([
        dm_dt * tau * h,
        dm_dt * tau,
        s,
        (s * t).sqrt(),
        s * t / (s + t),
        t * log,
    ])
}

/// Weighted residuals (model - value) / bound, or None where t is not positive.
fn normalised_residuals(x: &[f64], points: &[Point], tau: f64, cin: f64) -> Option<DVector<f64>> {
    let model = Model::from_unknowns(Form::Normalised, x);
    let mut residuals = DVector::zeros(points.len());
    for (index, point) in points.iter().enumerate() {
        let value = model.evaluate(tau, cin, point.slew, point.load);
        if !value.is_finite() {
            return None;
        }
        residuals[index] = (value - point.value) / bound_ps(point.value);
    }
    Some(residuals)
}

/// The normalised form: g and p of its step line t = tau*(g*h + p) and f1 to f4 of G, fitted
/// together by weighted nonlinear least squares (Levenberg-Marquardt) on every point. The start
/// is the line through the points at `fast_slews` alone, then f1 to f4 with that line held.
pub fn fit_normalised(points: &[Point], tau: f64, cin: f64, fast_slews: &[f64]) -> Result<NormalisedFit> {
    check_inputs(points, tau, cin, Form::Normalised)?;

    // start: the line on the fast rows, then G by linear least squares
    let fast: Vec<Point> = points
        .iter()
        .copied()
        .filter(|point| fast_slews.contains(&point.slew))
        .collect();
    let line = fit_arc(&fast, tau, cin, Form::Pure).context("step line on the fast rows")?;
    let (g, p) = (line.model.g(), line.model.p());
    let mut rows = Vec::with_capacity(points.len() * 4);
    let mut targets = Vec::with_capacity(points.len());
    for point in points {
        // with G = 0 the model is t, and the f1 to f4 columns of its derivative are those of G
        let t = tau * (g * point.load / cin + p);
        let row = normalised_row(&[g, p, 0.0, 0.0, 0.0, 0.0], tau, point.load / cin, point.slew)
            .with_context(|| {
                format!("the step line on the fast rows gives t = {t} ps at {} fF, which is not positive", point.load)
            })?;
        let weight = 1.0 / bound_ps(point.value);
        rows.extend(row[2..].iter().map(|column| column * weight));
        targets.push((point.value - t) * weight);
    }
    let shape = solve(
        DMatrix::from_row_slice(points.len(), 4, &rows),
        DVector::from_vec(targets),
    )
    .context("cannot fit G with the step line held")?;
    let start_unknowns = [g, p, shape[0], shape[1], shape[2], shape[3]];
    let start = judge(Model::from_unknowns(Form::Normalised, &start_unknowns), points, tau, cin)?;

    let (unknowns, iterations) = levenberg_marquardt(points, tau, cin, start_unknowns, NORMALISED_ITERATIONS)?;
    let fit = judge(Model::from_unknowns(Form::Normalised, &unknowns), points, tau, cin)?;
    Ok(NormalisedFit { fit, start, iterations })
}

/// Weighted nonlinear least squares of the normalised form from `start`, within `limit`
/// iterations. Returns the unknowns and the iterations taken.
fn levenberg_marquardt(points: &[Point], tau: f64, cin: f64, start: [f64; 6], limit: usize) -> Result<(Vec<f64>, usize)> {
    let (x, iterations) = minimise(
        DVector::from_row_slice(&start),
        limit,
        NORMALISED_STEP,
        |x| normalised_residuals(x, points, tau, cin),
        |x| normalised_jacobian(x, points, tau, cin),
    )
    .map_err(|error| error.context("the normalised fit"))?;

    // the unknowns must be told apart at the least
    let mut jacobian = normalised_jacobian(x.as_slice(), points, tau, cin)?;
    scale_columns(&mut jacobian);
    check_rank(jacobian.svd(false, false).singular_values.as_slice()).context("normalised form")?;
    Ok((x.as_slice().to_vec(), iterations))
}

/// Damped Gauss-Newton (Levenberg-Marquardt) from `start` within `limit` iterations, on weighted
/// residuals that are None where the model cannot be evaluated. It has converged when no step
/// lowers the cost or no unknown moves by more than `relative_step` of itself. Returns the
/// unknowns and the iterations taken.
pub(crate) fn minimise(
    start: DVector<f64>,
    limit: usize,
    relative_step: f64,
    residuals_at: impl Fn(&[f64]) -> Option<DVector<f64>>,
    jacobian_at: impl Fn(&[f64]) -> Result<DMatrix<f64>>,
) -> Result<(DVector<f64>, usize)> {
    let mut x = start;
    let mut residuals = residuals_at(x.as_slice()).context("the start gives a step delay that is not positive")?;
    let mut cost = residuals.norm_squared();
    let mut damping = 1e-3;
    for iteration in 1..=limit {
        let jacobian = jacobian_at(x.as_slice())?;
        let mut accepted = None;
        while damping <= 1e12 {
            let step = damped_step(&jacobian, &residuals, damping)?;
            let trial = &x + &step;
            if let Some(trial_residuals) = residuals_at(trial.as_slice()) {
                let trial_cost = trial_residuals.norm_squared();
                if trial_cost < cost {
                    accepted = Some((trial, trial_residuals, trial_cost, step));
                    break;
                }
            }
            damping *= 10.0;
        }

        // no step lowers the cost any more: the least is reached
        let Some((trial, trial_residuals, trial_cost, step)) = accepted else {
            return Ok((x, iteration));
        };
        let small = step
            .iter()
            .zip(trial.iter())
            .all(|(change, value)| change.abs() <= relative_step * value.abs().max(relative_step));
        x = trial;
        residuals = trial_residuals;
        cost = trial_cost;
        damping = (damping / 10.0).max(1e-12);
        if small {
            return Ok((x, iteration));
        }
    }
    bail!("did not converge in {limit} iterations")
}

fn normalised_jacobian(x: &[f64], points: &[Point], tau: f64, cin: f64) -> Result<DMatrix<f64>> {
    let mut jacobian = DMatrix::zeros(points.len(), 6);
    for (index, point) in points.iter().enumerate() {
        let row = normalised_row(x, tau, point.load / cin, point.slew)
            .with_context(|| format!("step delay not positive at {} fF", point.load))?;
        let weight = 1.0 / bound_ps(point.value);
        for (column, value) in row.iter().enumerate() {
            jacobian[(index, column)] = value * weight;
        }
    }
    Ok(jacobian)
}

/// Solves (J'J + damping * diag(J'J)) step = -J'r as the least squares of J stacked on the
/// damping rows, so the normal equations are never formed.
pub(crate) fn damped_step(jacobian: &DMatrix<f64>, residuals: &DVector<f64>, damping: f64) -> Result<DVector<f64>> {
    let (rows, columns) = jacobian.shape();
    let mut stacked = DMatrix::zeros(rows + columns, columns);
    stacked.rows_mut(0, rows).copy_from(jacobian);
    for column in 0..columns {
        stacked[(rows + column, column)] = (damping * jacobian.column(column).norm_squared()).sqrt();
    }
    let mut targets = DVector::zeros(rows + columns);
    targets.rows_mut(0, rows).copy_from(&(-residuals));
    solve(stacked, targets)
}

/// Scales every nonzero column to unit length and returns the scales.
pub(crate) fn scale_columns(matrix: &mut DMatrix<f64>) -> Vec<f64> {
    let scales: Vec<f64> = matrix
        .column_iter()
        .map(|column| {
            let norm = column.norm();
            if norm > 0.0 {
                norm
            } else {
                1.0
            }
        })
        .collect();
    for (mut column, scale) in matrix.column_iter_mut().zip(&scales) {
        column /= *scale;
    }
    scales
}

/// Fits one tau shared by every inverter and one parasitic delay per inverter, with g = 1.
/// Each point value is the mean of the rise and fall delays; its slew is checked but unused.
pub fn fit_tau(inverters: &[(f64, Vec<Point>)]) -> Result<TauFit> {
    ensure!(!inverters.is_empty(), "no inverters to fit tau from");
    for (inverter, (cin, points)) in inverters.iter().enumerate() {
        ensure!(
            cin.is_finite() && *cin > 0.0,
            "inverter {inverter}: input capacitance must be a positive number of fF, got {cin}"
        );
        ensure!(!points.is_empty(), "inverter {inverter}: no points");
        for (index, point) in points.iter().enumerate() {
            check_point(point)
                .map_err(|error| error.context(format!("inverter {inverter}, point {index}")))?;
        }
    }
    let unknowns = 1 + inverters.len();
    let count: usize = inverters.iter().map(|(_, points)| points.len()).sum();
    ensure!(
        count >= unknowns,
        "{count} points cannot determine tau and {} parasitic delays",
        inverters.len()
    );

    // Unknowns are tau and tau*p for each inverter
    let mut matrix = DMatrix::zeros(count, unknowns);
    let mut targets = DVector::zeros(count);
    let mut row = 0;
    for (inverter, (cin, points)) in inverters.iter().enumerate() {
        for point in points {
            let weight = 1.0 / bound_ps(point.value);
            matrix[(row, 0)] = point.load / cin * weight;
            matrix[(row, 1 + inverter)] = weight;
            targets[row] = point.value * weight;
            row += 1;
        }
    }
    let solution = solve(matrix, targets).map_err(|error| error.context("cannot fit tau"))?;

    let tau = solution[0];
    ensure!(
        tau > 0.0,
        "fitted tau is {tau} ps, which is not positive; the inverter delays do not grow with load"
    );
    let parasitics: Vec<f64> = (0..inverters.len())
        .map(|inverter| solution[1 + inverter] / tau)
        .collect();

    // Fit quality
    let mut values = Vec::with_capacity(count);
    let mut model = Vec::with_capacity(count);
    for ((cin, points), parasitic) in inverters.iter().zip(&parasitics) {
        for point in points {
            values.push(point.value);
            model.push(tau * (point.load / cin + parasitic));
        }
    }
    let miss = worst(&values, &model)?;

    Ok(TauFit {
        tau,
        parasitics,
        worst_ratio: miss.ratio,
    })
}

/// Greatest |model - value| / bound_ps(value); the first index wins a tie.
pub fn worst(values: &[f64], model: &[f64]) -> Result<Miss> {
    ensure!(!values.is_empty(), "no values to compare with the model");
    ensure!(
        values.len() == model.len(),
        "{} values but {} model results",
        values.len(),
        model.len()
    );
    let mut miss = Miss {
        index: 0,
        ratio: f64::NEG_INFINITY,
    };
    for (index, (value, model)) in values.iter().zip(model).enumerate() {
        ensure!(
            value.is_finite(),
            "value {index} is not a finite number ({value})"
        );
        ensure!(
            model.is_finite(),
            "model result {index} is not a finite number ({model})"
        );
        let ratio = error_over_bound(*value, *model);
        if ratio > miss.ratio {
            miss = Miss { index, ratio };
        }
    }
    Ok(miss)
}

fn check_point(point: &Point) -> Result<()> {
    ensure!(
        point.slew.is_finite() && point.slew >= 0.0,
        "input slew must be a non-negative number of ps, got {}",
        point.slew
    );
    ensure!(
        point.load.is_finite() && point.load > 0.0,
        "load must be a positive number of fF, got {}",
        point.load
    );
    ensure!(
        point.value.is_finite(),
        "measured value must be a finite number of ps, got {}",
        point.value
    );
    Ok(())
}

/// Least squares by SVD. Columns are scaled to unit length first, so the rank test does
/// not depend on the units of each unknown.
pub(crate) fn solve(mut matrix: DMatrix<f64>, targets: DVector<f64>) -> Result<DVector<f64>> {
    let scales = scale_columns(&mut matrix);
    let svd = matrix.clone().svd(true, true);
    check_rank(svd.singular_values.as_slice())?;

    // nalgebra's SVD solve loses accuracy roughly as the square of the condition number,
    // so the solution is corrected twice from its own residual.
    let mut scaled = svd_solve(&svd, &targets)?;
    for _ in 0..2 {
        let residual = &targets - &matrix * &scaled;
        scaled += svd_solve(&svd, &residual)?;
    }

    Ok(DVector::from_iterator(
        scales.len(),
        scaled
            .iter()
            .zip(&scales)
            .map(|(value, scale)| value / scale),
    ))
}

fn svd_solve(svd: &SVD<f64, Dyn, Dyn>, targets: &DVector<f64>) -> Result<DVector<f64>> {
    match svd.solve(targets, 0.0) {
        Ok(solution) => Ok(solution),
        Err(message) => bail!("SVD solve failed: {message}"),
    }
}

pub(crate) fn check_rank(singular_values: &[f64]) -> Result<()> {
    ensure!(
        singular_values.iter().all(|value| value.is_finite()),
        "SVD gave a singular value that is not a finite number"
    );
    let largest = singular_values.iter().copied().fold(0.0, f64::max);
    let smallest = singular_values
        .iter()
        .copied()
        .fold(f64::INFINITY, f64::min);
    if !(largest > 0.0 && smallest >= RANK_LIMIT * largest) {
        bail!(
            "rank deficient: smallest singular value {smallest:e} is below {RANK_LIMIT:e} of the largest {largest:e}; \
             the points do not separate the unknowns"
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 4] = [5.0, 20.0, 80.0, 320.0];
    const LOADS: [f64; 4] = [0.72, 2.88, 11.52, 46.08];

    fn grid(model: &Model, tau: f64, cin: f64) -> Vec<Point> {
        let mut points = Vec::new();
        for slew in SLEWS {
            for load in LOADS {
                let value = model.evaluate(tau, cin, slew, load);
                points.push(Point { slew, load, value });
            }
        }
        points
    }

    fn assert_relative(actual: f64, expected: f64, tolerance: f64, what: &str) {
        let error = ((actual - expected) / expected).abs();
        assert!(
            error <= tolerance,
            "{what}: {actual} against {expected}, relative error {error:e}"
        );
    }

    fn point(slew: f64, load: f64, value: f64) -> Point {
        Point { slew, load, value }
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    // Model by hand

    #[test]
    fn evaluate_by_hand() {
        // h = 4: 4*(4 + 2) + 0.1*9 + 0.5*sqrt(36) + 0.25*4*2 = 24 + 0.9 + 3 + 2
        let coefficients = Model::Shielded {
            g: 1.0,
            p: 2.0,
            a: 0.1,
            b: 0.5,
            c: 0.25,
        };
        let value = coefficients.evaluate(4.0, 1.0, 9.0, 4.0);
        assert!((value - 29.9).abs() < 1e-12, "{value}");
    }

    #[test]
    fn form_names() {
        assert_eq!(serde_json::to_string(&Form::Pure).unwrap(), "\"pure\"");
        assert_eq!(serde_json::to_string(&Form::Shielded).unwrap(), "\"shielded\"");
        assert_eq!(serde_json::to_string(&Form::Normalised).unwrap(), "\"normalised\"");
        assert_eq!(
            serde_json::from_str::<Form>("\"shielded\"").unwrap(),
            Form::Shielded
        );
        assert!(serde_json::from_str::<Form>("\"Shielded\"").is_err());
        assert!(serde_json::from_str::<Form>("\"nokit\"").is_err());
    }

    // Recovery of known coefficients

    #[test]
    fn full_form_recovered() {
        let known = Model::Shielded {
            g: 1.8,
            p: 2.4,
            a: 0.12,
            b: 0.35,
            c: 0.6,
        };
        let (tau, cin) = (3.1, 0.72);
        let fit = fit_arc(&grid(&known, tau, cin), tau, cin, Form::Shielded).unwrap();
        assert_eq!(fit.model.form(), Form::Shielded);
        for (name, (fitted, known)) in ["g", "p", "a", "b", "c"]
            .iter()
            .zip(fit.model.unknowns().iter().zip(known.unknowns()))
        {
            assert_relative(*fitted, known, 1e-9, name);
        }
        assert!(fit.worst_ratio < 1e-9 && fit.rms_ratio < 1e-9, "{fit:?}");
    }

    #[test]
    fn pure_form_recovered() {
        let known = Model::Shielded {
            g: 2.25,
            p: 3.5,
            a: 0.0,
            b: 0.0,
            c: 0.0,
        };
        let (tau, cin) = (2.7, 1.44);
        let fit = fit_arc(&grid(&known, tau, cin), tau, cin, Form::Pure).unwrap();
        assert_eq!(fit.model, Model::Pure { g: fit.model.g(), p: fit.model.p() });
        assert_relative(fit.model.g(), known.g(), 1e-9, "g");
        assert_relative(fit.model.p(), known.p(), 1e-9, "p");
        assert!(fit.worst_ratio < 1e-9 && fit.rms_ratio < 1e-9, "{fit:?}");
    }

    #[test]
    fn pure_form_misses_slew_terms() {
        let known = Model::Shielded {
            g: 1.8,
            p: 2.4,
            a: 0.12,
            b: 0.35,
            c: 0.6,
        };
        let (tau, cin) = (3.1, 0.72);
        let points = grid(&known, tau, cin);
        let fit = fit_arc(&points, tau, cin, Form::Pure).unwrap();
        assert!(fit.worst_ratio > 0.1, "{fit:?}");
        assert!(fit.rms_ratio <= fit.worst_ratio);
        let value = points[fit.worst_point].value;
        let model = fit.model.evaluate(
            tau,
            cin,
            points[fit.worst_point].slew,
            points[fit.worst_point].load,
        );
        assert!((error_over_bound(value, model) - fit.worst_ratio).abs() < 1e-12);
    }

    // Weighting

    // Line 2h + 2 with tau = cin = 1, and the point at h = 1 raised by 1 ps. The 2 ps floor
    // gives the two small values more weight than an unweighted fit does, so p moves up
    // toward the raised point and g down. A bound of 5 % alone would move them further.
    // Exact fractions are the closed-form weighted line fits.
    #[test]
    fn floor_weighting_by_hand() {
        let points = [
            point(5.0, 1.0, 5.0),
            point(5.0, 2.0, 6.0),
            point(5.0, 40.0, 82.0),
            point(5.0, 50.0, 102.0),
        ];
        let fit = fit_arc(&points, 1.0, 1.0, Form::Pure).unwrap();

        let (g_floor, p_floor) = (12459705081.0 / 6268800281.0, 15816749124.0 / 6268800281.0);
        let (g_unweighted, p_unweighted) = (15453.0 / 7771.0, 19554.0 / 7771.0);
        let (g_relative, p_relative) = (26883305.0 / 13776461.0, 36700550.0 / 13776461.0);

        assert_relative(fit.model.g(), g_floor, 1e-9, "g");
        assert_relative(fit.model.p(), p_floor, 1e-9, "p");
        assert!(g_relative < fit.model.g() && fit.model.g() < g_unweighted);
        assert!(p_unweighted < fit.model.p() && fit.model.p() < p_relative);

        // residual of the raised point shrinks against the unweighted fit
        let raised = |g: f64, p: f64| (g + p - 5.0).abs();
        assert!(
            raised(fit.model.g(), fit.model.p()) < raised(g_unweighted, p_unweighted)
        );

        // worst is the point at h = 2: 0.49824 / 2 ps
        assert_eq!(fit.worst_point, 1);
        assert_relative(
            fit.worst_ratio,
            (2.0 * g_floor + p_floor - 6.0) / 2.0,
            1e-9,
            "worst ratio",
        );
    }

    // Normalised form

    const NORMALISED: Model = Model::Normalised {
        g: 0.93,
        p: 0.81,
        f1: -0.01,
        f2: 0.875,
        f3: -2.05,
        f4: 0.85,
    };

    #[test]
    fn normalised_by_hand() {
        // tau 2 ps, cin 0.5 fF, 40 ps into 3 fF: h = 6, t = 2*(0.93*6 + 0.81) = 12.78 ps,
        // x = 40/12.78 = 3.12989045383, sqrt(x) = 1.76914964145, ln(1 + x) = 1.41825088213,
        // G = -0.0312989045 + 1.5480059363 - 1.5536777047 + 1.2055132498 = 1.16860148654,
        // delay = 12.78*(1 + G) = 27.7147269979 ps
        let x: f64 = 40.0 / 12.78;
        assert_relative(x, 3.12989045383, 1e-10, "x");
        assert_relative(normalised_g([-0.01, 0.875, -2.05, 0.85], x), 1.16860148654, 1e-9, "G");
        assert_relative(NORMALISED.evaluate(2.0, 0.5, 40.0, 3.0), 27.7147269979, 1e-9, "delay");
    }

    #[test]
    fn normalised_step_limit() {
        assert_eq!(normalised_g([1.3, -0.7, 2.1, 0.4], 0.0), 0.0);
        let (tau, cin, load) = (2.0244, 0.52, 8.15);
        let step = tau * (0.93 * load / cin + 0.81);
        assert_relative(NORMALISED.evaluate(tau, cin, 0.0, load), step, 1e-9, "s = 0");
        assert_relative(NORMALISED.evaluate(tau, cin, 1e-12, load), step, 1e-6, "s = 1e-12 ps");
    }

    #[test]
    fn normalised_without_positive_step_is_nan() {
        let model = Model::Normalised { g: 1.0, p: -2.0, f1: 0.0, f2: 0.1, f3: 0.0, f4: 0.0 };
        assert!(model.evaluate(1.0, 1.0, 20.0, 1.0).is_nan());
        assert!(model.evaluate(1.0, 1.0, 20.0, 2.0).is_nan());
        assert!(model.evaluate(1.0, 1.0, 20.0, 2.5).is_finite());
    }

    fn normalised_grid(model: &Model, tau: f64, cin: f64) -> Vec<Point> {
        grid(model, tau, cin)
    }

    #[test]
    fn normalised_recovered() {
        let (tau, cin) = (2.0244, 0.52);
        let points = normalised_grid(&NORMALISED, tau, cin);
        let result = fit_normalised(&points, tau, cin, &[5.0, 20.0]).unwrap();
        assert_eq!(result.fit.model.form(), Form::Normalised);
        for (name, (fitted, known)) in ["g", "p", "f1", "f2", "f3", "f4"]
            .iter()
            .zip(result.fit.model.unknowns().iter().zip(NORMALISED.unknowns()))
        {
            assert_relative(*fitted, known, 1e-7, name);
        }
        assert!(result.fit.worst_ratio < 1e-7, "{result:?}");

        // the start, a line through the 5 and 20 ps rows, is further off than the fit
        assert!(result.start.worst_ratio > 100.0 * result.fit.worst_ratio, "{result:?}");
        assert!(result.iterations >= 1 && result.iterations <= NORMALISED_ITERATIONS);
    }

    #[test]
    fn normalised_start_is_the_fast_row_line() {
        // G = 0 everywhere: the start is already the model, and the fit keeps it
        let (tau, cin) = (2.0, 1.0);
        let known = Model::Normalised { g: 1.2, p: 1.5, f1: 0.0, f2: 0.0, f3: 0.0, f4: 0.0 };
        let points = normalised_grid(&known, tau, cin);
        let result = fit_normalised(&points, tau, cin, &[5.0, 20.0]).unwrap();
        assert_relative(result.start.model.g(), 1.2, 1e-9, "start g");
        assert_relative(result.start.model.p(), 1.5, 1e-9, "start p");
        assert!(result.start.worst_ratio < 1e-9);
        assert_relative(result.fit.model.g(), 1.2, 1e-9, "g");
    }

    #[test]
    fn normalised_needs_fast_rows_and_points() {
        let (tau, cin) = (2.0244, 0.52);
        let points = normalised_grid(&NORMALISED, tau, cin);
        let error = message(fit_normalised(&points, tau, cin, &[7.0]).unwrap_err());
        assert!(error.contains("step line on the fast rows") && error.contains("no points"), "{error}");
        let error = message(fit_normalised(&points[..5], tau, cin, &[5.0]).unwrap_err());
        assert!(error.contains("5 points cannot determine the 6 unknowns of the normalised form"), "{error}");
        assert!(message(fit_arc(&points, tau, cin, Form::Normalised).unwrap_err()).contains("fit_normalised"));
    }

    // Listed miss: the premise is wrong. x = s/t differs from load to load, so the 5 and 20 ps
    // rows alone still separate f1 to f4; normalised_zero_slews_are_rank_deficient is beside it.
    #[test]
    #[ignore = "known miss: two slew rows do separate f1 to f4, the fit succeeds (signoff/pending test:normalised_two_slews_rank_deficient)"]
    fn normalised_one_slew_is_rank_deficient() {
        // two rows of slew cannot separate f1 to f4
        let (tau, cin) = (2.0244, 0.52);
        let points: Vec<Point> = normalised_grid(&NORMALISED, tau, cin)
            .into_iter()
            .filter(|point| point.slew <= 20.0)
            .collect();
        let error = message(fit_normalised(&points, tau, cin, &[5.0, 20.0]).unwrap_err());
        assert!(error.contains("rank deficient"), "{error}");
    }

    // Listed miss: the premise is wrong. These delays give the line t = 40.6 - 0.61 h, which
    // stays positive up to 46.08 fF; normalised_rejects_a_step_line_below_zero is beside it.
    #[test]
    #[ignore = "known miss: the data's step line stays positive, the fit succeeds (signoff/pending test:normalised_falling_delays_rejected)"]
    fn normalised_rejects_a_negative_step_line() {
        // delays that fall with load give a line with t below zero at the largest load
        let (tau, cin) = (1.0, 1.0);
        let mut points = Vec::new();
        for slew in SLEWS {
            for (index, load) in LOADS.iter().enumerate() {
                points.push(point(slew, *load, 50.0 - 12.0 * index as f64 + 0.01 * slew));
            }
        }
        let error = message(fit_normalised(&points, tau, cin, &[5.0, 20.0]).unwrap_err());
        assert!(error.contains("not positive"), "{error}");
    }

    #[test]
    fn normalised_zero_slews_are_rank_deficient() {
        let (tau, cin) = (2.0244, 0.52);
        let points: Vec<Point> = LOADS
            .iter()
            .chain(&[1.44, 5.76])
            .map(|&load| point(0.0, load, NORMALISED.evaluate(tau, cin, 0.0, load)))
            .collect();
        let error = message(fit_normalised(&points, tau, cin, &[0.0]).unwrap_err());
        assert!(error.contains("rank deficient"), "{error}");
    }

    #[test]
    fn normalised_rejects_a_step_line_below_zero() {
        // 40, 30, 5 and 2 ps over 0.72 to 46.08 fF with tau = cin = 1: the weighted line is
        // t = 29.77 - 0.687 h, which is -1.91 ps at 46.08 fF
        let mut points = Vec::new();
        for slew in SLEWS {
            for (load, value) in LOADS.iter().zip([40.0, 30.0, 5.0, 2.0]) {
                points.push(point(slew, *load, value + 0.01 * slew));
            }
        }
        let error = message(fit_normalised(&points, 1.0, 1.0, &[5.0, 20.0]).unwrap_err());
        assert!(error.contains("not positive") && error.contains("46.08 fF"), "{error}");
    }

    #[test]
    fn normalised_jacobian_against_differences() {
        let (tau, cin) = (2.0244, 0.52);
        let x = NORMALISED.unknowns();
        for (slew, load) in [(5.0, 0.72), (56.6, 8.15), (320.0, 46.08)] {
            let row = normalised_row(&x, tau, load / cin, slew).unwrap();
            for column in 0..6 {
                let step = 1e-6 * x[column].abs().max(1e-3);
                let (mut up, mut down) = (x.clone(), x.clone());
                up[column] += step;
                down[column] -= step;
                let value = |unknowns: &[f64]| {
                    Model::from_unknowns(Form::Normalised, unknowns).evaluate(tau, cin, slew, load)
                };
                let difference = (value(&up) - value(&down)) / (2.0 * step);
                let scale = row[column].abs().max(1e-6);
                assert!(
                    (row[column] - difference).abs() <= 1e-6 * scale.max(1.0),
                    "column {column} at {slew} ps, {load} fF: {} against {difference}",
                    row[column]
                );
            }
        }
    }

    #[test]
    fn normalised_same_least_from_another_start() {
        let (tau, cin) = (2.0244, 0.52);
        let points = normalised_grid(&NORMALISED, tau, cin);
        let (unknowns, _) =
            levenberg_marquardt(&points, tau, cin, [1.0, 1.0, 0.0, 0.0, 0.0, 0.0], NORMALISED_ITERATIONS).unwrap();
        for (fitted, known) in unknowns.iter().zip(NORMALISED.unknowns()) {
            assert_relative(*fitted, known, 1e-6, "unknown");
        }
    }

    #[test]
    fn normalised_iteration_limit() {
        let (tau, cin) = (2.0244, 0.52);
        let points = normalised_grid(&NORMALISED, tau, cin);
        let start = [1.0, 1.0, 0.0, 0.0, 0.0, 0.0];
        let (_, taken) = levenberg_marquardt(&points, tau, cin, start, NORMALISED_ITERATIONS).unwrap();
        assert!(taken > 2, "{taken}");
        assert!(levenberg_marquardt(&points, tau, cin, start, taken).is_ok());
        let error = message(levenberg_marquardt(&points, tau, cin, start, taken - 1).unwrap_err());
        assert!(error.contains(&format!("did not converge in {} iterations", taken - 1)), "{error}");
    }

    #[derive(Deserialize)]
    struct FitCase {
        tau_ps: f64,
        cin_ff: f64,
        points: Vec<[f64; 4]>,
    }

    // Measured INVx4 rising delays at tt. The design review's own Levenberg-Marquardt, written
    // apart from this one, gave g 0.926, p 0.472 and a worst fit of 0.35 on these points, and
    // 1.142, 2.678 and 3.80 for the line through the fast rows.
    #[test]
    fn normalised_inverter_at_tt() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/fit/INVx4_tt_rise.toml");
        let case: FitCase = toml::from_str(&std::fs::read_to_string(path).unwrap()).unwrap();
        let delays: Vec<Point> = case.points.iter().map(|p| point(p[0], p[1], p[2])).collect();
        let result = fit_normalised(&delays, case.tau_ps, case.cin_ff, &[5.0, 20.0]).unwrap();
        let near = |value: f64, expected: f64, what: &str| {
            assert!((value - expected).abs() < 0.0051, "{what}: {value} against {expected}");
        };
        near(result.fit.model.g(), 0.926, "g");
        near(result.fit.model.p(), 0.472, "p");
        near(result.fit.worst_ratio, 0.35, "worst fit");
        near(result.start.model.g(), 1.142, "start g");
        near(result.start.model.p(), 2.678, "start p");
        near(result.start.worst_ratio, 3.80, "start worst fit");
    }

    // tau

    #[test]
    fn tau_from_two_points_by_hand() {
        // h = 1 and 4 at 9 and 18 ps: tau = (18 - 9) / (4 - 1) = 3, p = (9 - 3) / 3 = 2
        let cin = 0.72;
        let points = vec![point(5.0, 0.72, 9.0), point(5.0, 2.88, 18.0)];
        let fit = fit_tau(&[(cin, points)]).unwrap();
        assert_relative(fit.tau, 3.0, 1e-12, "tau");
        assert_relative(fit.parasitics[0], 2.0, 1e-12, "p");
        assert!(fit.worst_ratio < 1e-12);
    }

    #[test]
    fn tau_from_two_perturbed_inverters() {
        let tau = 3.1;
        let inverters = [(0.72, 1.2), (1.44, 1.5)];
        let factors = [1.012, 0.991, 1.004, 0.985, 0.996, 1.009, 0.988, 1.015];

        // hand value from the first inverter before perturbation
        let delay = |cin: f64, parasitic: f64, load: f64| tau * (load / cin + parasitic);
        let (h1, h2) = (LOADS[0] / 0.72, LOADS[3] / 0.72);
        let (d1, d2) = (delay(0.72, 1.2, LOADS[0]), delay(0.72, 1.2, LOADS[3]));
        let hand = (d2 - d1) / (h2 - h1);
        assert_relative(hand, tau, 1e-12, "hand tau");

        let mut factor = factors.iter();
        let data: Vec<(f64, Vec<Point>)> = inverters
            .iter()
            .map(|&(cin, parasitic)| {
                let points = LOADS
                    .iter()
                    .map(|&load| {
                        point(
                            5.0,
                            load,
                            delay(cin, parasitic, load) * factor.next().unwrap(),
                        )
                    })
                    .collect();
                (cin, points)
            })
            .collect();
        let fit = fit_tau(&data).unwrap();
        assert_relative(fit.tau, hand, 0.02, "fitted tau");
        assert_eq!(fit.parasitics.len(), 2);
        assert!(fit.worst_ratio > 0.0 && fit.worst_ratio < 1.0, "{fit:?}");
    }

    #[test]
    fn tau_needs_enough_points() {
        // one inverter has two unknowns
        let error = fit_tau(&[(1.0, vec![point(5.0, 1.0, 9.0)])]).unwrap_err();
        assert!(message(error).contains("1 points cannot determine tau"));

        // two inverters have three unknowns
        let fit = fit_tau(&[
            (1.0, vec![point(5.0, 1.0, 9.0), point(5.0, 4.0, 18.0)]),
            (2.0, vec![point(5.0, 2.0, 10.0)]),
        ]);
        assert!(fit.is_ok(), "{fit:?}");
        let error = fit_tau(&[
            (1.0, vec![point(5.0, 1.0, 9.0)]),
            (2.0, vec![point(5.0, 2.0, 10.0)]),
        ])
        .unwrap_err();
        assert!(message(error).contains("2 points cannot determine tau"));
    }

    #[test]
    fn tau_rejects_bad_input() {
        assert!(message(fit_tau(&[]).unwrap_err()).contains("no inverters"));
        assert!(message(fit_tau(&[(1.0, vec![])]).unwrap_err()).contains("inverter 0: no points"));
        let good = vec![point(5.0, 1.0, 9.0), point(5.0, 4.0, 18.0)];
        for cin in [0.0, -1.0, f64::NAN] {
            let error = message(fit_tau(&[(cin, good.clone())]).unwrap_err());
            assert!(error.contains("input capacitance"), "{error}");
        }
        let error = message(
            fit_tau(&[(1.0, good.clone()), (1.0, vec![point(5.0, 0.0, 9.0)])]).unwrap_err(),
        );
        assert!(
            error.contains("inverter 1, point 0") && error.contains("load"),
            "{error}"
        );
        let error = message(
            fit_tau(&[(1.0, vec![point(5.0, 1.0, 9.0), point(5.0, 4.0, f64::NAN)])]).unwrap_err(),
        );
        assert!(
            error.contains("point 1") && error.contains("measured value"),
            "{error}"
        );
    }

    #[test]
    fn tau_rejects_falling_delays() {
        let error =
            fit_tau(&[(1.0, vec![point(5.0, 1.0, 18.0), point(5.0, 4.0, 9.0)])]).unwrap_err();
        assert!(message(error).contains("not positive"));
    }

    #[test]
    fn tau_rank_deficient() {
        // every load equal, so tau and the parasitic delay cannot be told apart
        let error =
            fit_tau(&[(1.0, vec![point(5.0, 2.0, 9.0), point(20.0, 2.0, 10.0)])]).unwrap_err();
        assert!(message(error).contains("rank deficient"));
    }

    // worst()

    #[test]
    fn worst_larger_first() {
        // bounds 5, 5, 2 ps: ratios 2, 0, 0.75
        let miss = worst(&[100.0, 100.0, 10.0], &[110.0, 100.0, 11.5]).unwrap();
        assert_eq!(
            miss,
            Miss {
                index: 0,
                ratio: 2.0
            }
        );
    }

    #[test]
    fn worst_larger_last() {
        let miss = worst(&[10.0, 100.0, 100.0], &[11.5, 100.0, 110.0]).unwrap();
        assert_eq!(
            miss,
            Miss {
                index: 2,
                ratio: 2.0
            }
        );
    }

    #[test]
    fn worst_tie_picks_first() {
        // 10 ps over on 100 ps and 4 ps under on 20 ps are both 2 bounds
        let miss = worst(&[100.0, 20.0], &[110.0, 16.0]).unwrap();
        assert_eq!(
            miss,
            Miss {
                index: 0,
                ratio: 2.0
            }
        );
        let miss = worst(&[20.0, 100.0], &[16.0, 90.0]).unwrap();
        assert_eq!(
            miss,
            Miss {
                index: 0,
                ratio: 2.0
            }
        );
        let miss = worst(&[10.0, 100.0, 20.0], &[10.0, 110.0, 16.0]).unwrap();
        assert_eq!(
            miss,
            Miss {
                index: 1,
                ratio: 2.0
            }
        );
    }

    #[test]
    fn worst_floor_limit() {
        // 40 ps is where 5 % meets the 2 ps floor; 3 ps off is 1.5 bounds on both sides of it
        assert_eq!(worst(&[40.0], &[43.0]).unwrap().ratio, 1.5);
        let below = worst(&[39.0], &[42.0]).unwrap().ratio;
        let above = worst(&[41.0], &[44.0]).unwrap().ratio;
        assert_eq!(below, 1.5);
        assert!(above < 1.5, "{above}");
    }

    #[test]
    fn worst_rejects_bad_input() {
        assert!(message(worst(&[], &[]).unwrap_err()).contains("no values"));
        assert!(message(worst(&[1.0, 2.0], &[1.0]).unwrap_err()).contains("2 values but 1 model"));
        assert!(message(worst(&[1.0], &[1.0, 2.0]).unwrap_err()).contains("1 values but 2 model"));
        assert!(message(worst(&[1.0, f64::NAN], &[1.0, 2.0]).unwrap_err()).contains("value 1"));
        assert!(
            message(worst(&[1.0, 2.0], &[f64::INFINITY, 2.0]).unwrap_err())
                .contains("model result 0")
        );
    }

    // Rank

    #[test]
    fn one_slew_one_load_is_rank_deficient() {
        let points = [
            point(20.0, 2.88, 30.0),
            point(20.0, 2.88, 31.0),
            point(20.0, 2.88, 29.5),
            point(20.0, 2.88, 30.5),
            point(20.0, 2.88, 30.2),
        ];
        for form in [Form::Pure, Form::Shielded] {
            let error = message(fit_arc(&points, 3.1, 0.72, form).unwrap_err());
            assert!(error.contains("rank deficient"), "{error}");
            assert!(error.contains(form.name()), "{error}");
        }
    }

    #[test]
    fn zero_slews_leave_full_form_rank_deficient() {
        let known = Model::Shielded {
            g: 2.0,
            p: 2.0,
            a: 0.0,
            b: 0.0,
            c: 0.5,
        };
        let points: Vec<Point> = LOADS
            .iter()
            .chain(&[1.44, 5.76])
            .map(|&load| point(0.0, load, known.evaluate(3.0, 0.72, 0.0, load)))
            .collect();
        assert!(
            message(fit_arc(&points, 3.0, 0.72, Form::Shielded).unwrap_err())
                .contains("rank deficient")
        );
        let pure = fit_arc(&points, 3.0, 0.72, Form::Pure).unwrap();
        assert!(pure.worst_ratio > 0.0);
    }

    #[test]
    fn rank_limit() {
        assert!(check_rank(&[1.0, 1e-12]).is_ok());
        assert!(check_rank(&[1e-12, 1.0]).is_ok());
        assert!(check_rank(&[1.0, 0.99e-12]).is_err());
        assert!(check_rank(&[0.99e-12, 1.0]).is_err());
        assert!(check_rank(&[0.0, 0.0]).is_err());
        assert!(check_rank(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn nearly_equal_loads() {
        // two loads 1e-6 apart still fit; 1e-15 apart is below the rank limit
        let fit = fit_arc(
            &[point(5.0, 1.0, 10.0), point(5.0, 1.0 + 1e-6, 10.0 + 2e-6)],
            1.0,
            1.0,
            Form::Pure,
        )
        .unwrap();
        assert_relative(fit.model.g(), 2.0, 1e-6, "g");
        let error = fit_arc(
            &[point(5.0, 1.0, 10.0), point(5.0, 1.0 + 1e-15, 10.0)],
            1.0,
            1.0,
            Form::Pure,
        )
        .unwrap_err();
        assert!(message(error).contains("rank deficient"));
    }

    // Input checks

    #[test]
    fn too_few_points() {
        let known = Model::Shielded {
            g: 1.8,
            p: 2.4,
            a: 0.12,
            b: 0.35,
            c: 0.6,
        };
        let points: Vec<Point> = [
            (5.0, 0.72),
            (80.0, 2.88),
            (20.0, 11.52),
            (320.0, 46.08),
            (5.0, 46.08),
        ]
        .iter()
        .map(|&(slew, load)| point(slew, load, known.evaluate(3.1, 0.72, slew, load)))
        .collect();
        let fit = fit_arc(&points, 3.1, 0.72, Form::Shielded).unwrap();
        assert_relative(fit.model.unknowns()[4], known.unknowns()[4], 1e-9, "c");
        let error = message(fit_arc(&points[..4], 3.1, 0.72, Form::Shielded).unwrap_err());
        assert!(
            error.contains("4 points cannot determine the 5 unknowns of the shielded form"),
            "{error}"
        );

        assert!(fit_arc(&points[..2], 3.1, 0.72, Form::Pure).is_ok());
        let error = message(fit_arc(&points[..1], 3.1, 0.72, Form::Pure).unwrap_err());
        assert!(
            error.contains("1 points cannot determine the 2 unknowns"),
            "{error}"
        );
        assert!(message(fit_arc(&[], 3.1, 0.72, Form::Pure).unwrap_err()).contains("no points"));
    }

    #[test]
    fn bad_tau_and_cin() {
        let points = [point(5.0, 1.0, 10.0), point(5.0, 4.0, 20.0)];
        assert!(fit_arc(&points, 1e-3, 1e-3, Form::Pure).is_ok());
        for bad in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(message(fit_arc(&points, bad, 1.0, Form::Pure).unwrap_err()).contains("tau"));
            assert!(message(fit_arc(&points, 1.0, bad, Form::Pure).unwrap_err())
                .contains("input capacitance"));
        }
    }

    #[test]
    fn bad_points() {
        let good = point(5.0, 1.0, 10.0);
        let check = |bad: Point, what: &str| {
            let error = message(
                fit_arc(&[good, point(5.0, 4.0, 20.0), bad], 1.0, 1.0, Form::Pure).unwrap_err(),
            );
            assert!(error.contains("point 2") && error.contains(what), "{error}");
        };
        check(point(-1e-9, 2.0, 12.0), "input slew");
        check(point(f64::NAN, 2.0, 12.0), "input slew");
        check(point(5.0, 0.0, 12.0), "load");
        check(point(5.0, -1.0, 12.0), "load");
        check(point(5.0, f64::NAN, 12.0), "load");
        check(point(5.0, 2.0, f64::NAN), "measured value");
        check(point(5.0, 2.0, f64::NEG_INFINITY), "measured value");

        // zero slew is allowed
        assert!(fit_arc(&[good, point(0.0, 4.0, 20.0)], 1.0, 1.0, Form::Pure).is_ok());
    }
}
