// The study's three models of one arc edge across corners: frozen, joint and own tau

use crate::edge::bound_ps;
use crate::fit::{self, Form, Model, Point};
use anyhow::{bail, ensure, Context, Result};
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

/// Levenberg-Marquardt iterations allowed for the joint normalised and the own-tau fits.
pub const ITERATIONS: usize = 200;

/// The nonlinear fits have converged when no unknown moves by more than this share of itself.
const STEP: f64 = 1e-10;

/// One corner's share of an arc edge: its tau, the related pin's Cin, the fit set and the unseen
/// points with their simulated values.
#[derive(Clone, Debug)]
pub struct CornerData {
    pub corner: String,
    pub tau: f64,
    pub cin: f64,
    pub fit: Vec<Point>,
    pub unseen: Vec<Point>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "snake_case")]
pub enum Kind {
    Frozen,
    Joint,
    OwnTau,
}

impl Kind {
    pub const ALL: [Kind; 3] = [Kind::Frozen, Kind::Joint, Kind::OwnTau];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Frozen => "frozen",
            Kind::Joint => "joint",
            Kind::OwnTau => "own tau",
        }
    }
}

/// A model at one corner. `model` is evaluated with tau times `factor`.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CornerOutcome {
    pub corner: String,
    pub model: Model,
    pub factor: f64,
    pub worst_fit_ratio: f64,
    pub worst_unseen_ratio: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CrossFit {
    pub kind: Kind,
    pub g: f64,
    pub p: f64,
    pub corners: Vec<CornerOutcome>,
    pub iterations: usize,
}

impl CrossFit {
    pub fn worst_unseen_ratio(&self) -> f64 {
        self.corners.iter().map(|c| c.worst_unseen_ratio).fold(f64::NEG_INFINITY, f64::max)
    }
}

fn check_corners(corners: &[CornerData]) -> Result<()> {
    ensure!(!corners.is_empty(), "no corners to fit");
    for (index, data) in corners.iter().enumerate() {
        ensure!(!corners[..index].iter().any(|other| other.corner == data.corner), "corner {} is given twice", data.corner);
    }
    for data in corners {
        ensure!(data.tau.is_finite() && data.tau > 0.0, "{}: tau {} is not a positive number of ps", data.corner, data.tau);
        ensure!(data.cin.is_finite() && data.cin > 0.0, "{}: Cin {} is not a positive number of fF", data.corner, data.cin);
        ensure!(!data.fit.is_empty(), "{}: no fit points", data.corner);
        ensure!(!data.unseen.is_empty(), "{}: no unseen points", data.corner);
        for (set, points) in [("fit", &data.fit), ("unseen", &data.unseen)] {
            for (index, point) in points.iter().enumerate() {
                ensure!(
                    point.slew.is_finite() && point.slew >= 0.0 && point.load.is_finite() && point.load > 0.0 && point.value.is_finite(),
                    "{}: {set} point {index} ({} ps, {} fF, {} ps) is not a valid point",
                    data.corner,
                    point.slew,
                    point.load,
                    point.value
                );
            }
        }
    }
    Ok(())
}

/// Worst error over the bound of `model` (at tau times `factor`) on `points`.
fn worst_on(model: &Model, data: &CornerData, factor: f64, points: &[Point]) -> Result<f64> {
    let values: Vec<f64> = points.iter().map(|point| point.value).collect();
    let results: Vec<f64> =
        points.iter().map(|point| model.evaluate(data.tau * factor, data.cin, point.slew, point.load)).collect();
    Ok(fit::worst(&values, &results)?.ratio)
}

fn outcome(model: Model, data: &CornerData, factor: f64) -> Result<CornerOutcome> {
    Ok(CornerOutcome {
        corner: data.corner.clone(),
        model,
        factor,
        worst_fit_ratio: worst_on(&model, data, factor, &data.fit).with_context(|| format!("{} fit set", data.corner))?,
        worst_unseen_ratio: worst_on(&model, data, factor, &data.unseen)
            .with_context(|| format!("{} unseen set", data.corner))?,
    })
}

/// The reference corner's own model carried to every corner, with only tau moving.
pub fn frozen(reference: &Model, corners: &[CornerData]) -> Result<CrossFit> {
    check_corners(corners)?;
    let outcomes = corners.iter().map(|data| outcome(*reference, data, 1.0)).collect::<Result<Vec<_>>>()?;
    Ok(CrossFit { kind: Kind::Frozen, g: reference.g(), p: reference.p(), corners: outcomes, iterations: 0 })
}

/// Where each unknown of a cross-corner fit sits: g and p first, then per corner its tau factor
/// (when free) and its own coefficients of the form.
struct Layout {
    form: Form,
    free: Vec<bool>,
}

impl Layout {
    fn own(&self) -> usize {
        self.form.unknowns() - 2
    }

    fn offset(&self, corner: usize) -> usize {
        2 + self.free[..corner].iter().map(|&free| usize::from(free) + self.own()).sum::<usize>()
    }

    fn len(&self) -> usize {
        self.offset(self.free.len())
    }

    fn factor(&self, x: &[f64], corner: usize) -> f64 {
        if self.free[corner] {
            x[self.offset(corner)]
        } else {
            1.0
        }
    }

    fn model(&self, x: &[f64], corner: usize) -> Model {
        let start = self.offset(corner) + usize::from(self.free[corner]);
        let mut unknowns = vec![x[0], x[1]];
        unknowns.extend_from_slice(&x[start..start + self.own()]);
        Model::from_unknowns(self.form, &unknowns)
    }

    /// The unknowns of a start: g and p, and per corner its factor and its model's own coefficients.
    fn pack(&self, g: f64, p: f64, corners: &[(f64, Model)]) -> Vec<f64> {
        let mut x = vec![g, p];
        for (corner, (factor, model)) in corners.iter().enumerate() {
            if self.free[corner] {
                x.push(*factor);
            }
            x.extend_from_slice(&model.unknowns()[2..]);
        }
        x
    }
}

/// Value of `model` at tau times `factor` and its derivatives by g, p, the factor and the form's
/// own coefficients, in that order. None where a normalised step delay is not positive.
fn point_row(model: &Model, tau: f64, factor: f64, cin: f64, point: &Point) -> Option<(f64, Vec<f64>)> {
    let scaled = tau * factor;
    let h = point.load / cin;
    let s = point.slew;
    let value = model.evaluate(scaled, cin, s, point.load);
    if !value.is_finite() {
        return None;
    }
    let row = match *model {
        Model::Pure { g, p } => vec![scaled * h, scaled, tau * (g * h + p)],
        Model::Shielded { g, p, b, c, .. } => {
            // d/dtau' of b*sqrt(tau'*s) is b*sqrt(s)/(2*sqrt(tau'))
            let by_tau = g * h + p + b * s.sqrt() / (2.0 * scaled.sqrt()) + c * h.sqrt();
            vec![scaled * h, scaled, tau * by_tau, s, (scaled * s).sqrt(), scaled * h.sqrt()]
        }
        Model::Normalised { g, p, .. } => {
            let row = fit::normalised_row(&model.unknowns(), scaled, h, s)?;
            // row[1] is dm/dt * tau', so dm/dt = row[1] / tau'
            let by_factor = row[1] / scaled * tau * (g * h + p);
            let mut columns = vec![row[0], row[1], by_factor];
            columns.extend_from_slice(&row[2..]);
            columns
        }
    };
    Some((value, row))
}

/// Weighted residuals and Jacobian of a cross-corner fit over every corner's fit set.
fn system(layout: &Layout, x: &[f64], corners: &[CornerData]) -> Option<(DVector<f64>, DMatrix<f64>)> {
    let rows: usize = corners.iter().map(|data| data.fit.len()).sum();
    let mut residuals = DVector::zeros(rows);
    let mut jacobian = DMatrix::zeros(rows, layout.len());
    let mut row = 0;
    for (corner, data) in corners.iter().enumerate() {
        let model = layout.model(x, corner);
        let factor = layout.factor(x, corner);
        let offset = layout.offset(corner);
        for point in &data.fit {
            let (value, columns) = point_row(&model, data.tau, factor, data.cin, point)?;
            let weight = 1.0 / bound_ps(point.value);
            residuals[row] = (value - point.value) * weight;
            jacobian[(row, 0)] = columns[0] * weight;
            jacobian[(row, 1)] = columns[1] * weight;
            let mut column = offset;
            if layout.free[corner] {
                jacobian[(row, column)] = columns[2] * weight;
                column += 1;
            }
            for (own, value) in columns[3..].iter().enumerate() {
                jacobian[(row, column + own)] = value * weight;
            }
            row += 1;
        }
    }
    Some((residuals, jacobian))
}

fn check_count(layout: &Layout, corners: &[CornerData]) -> Result<()> {
    let rows: usize = corners.iter().map(|data| data.fit.len()).sum();
    ensure!(rows >= layout.len(), "{rows} fit points cannot determine the {} unknowns", layout.len());
    Ok(())
}

fn check_rank_of(mut jacobian: DMatrix<f64>) -> Result<()> {
    fit::scale_columns(&mut jacobian);
    fit::check_rank(jacobian.svd(false, false).singular_values.as_slice())
}

/// Weighted nonlinear least squares from `start`, within `limit` iterations. The Jacobian must
/// have full rank at the start and at the least. Returns the unknowns and the iterations taken.
fn least_squares(layout: &Layout, corners: &[CornerData], start: Vec<f64>, limit: usize) -> Result<(Vec<f64>, usize)> {
    check_count(layout, corners)?;
    let (_, jacobian) = system(layout, &start, corners).context("the start gives a step delay that is not positive")?;
    check_rank_of(jacobian).context("at the start")?;
    let (x, iterations) = fit::minimise(
        DVector::from_vec(start),
        limit,
        STEP,
        |x| system(layout, x, corners).map(|(residuals, _)| residuals),
        |x| system(layout, x, corners).map(|(_, jacobian)| jacobian).context("step delay not positive"),
    )?;
    let (_, jacobian) = system(layout, x.as_slice(), corners).context("step delay not positive at the least")?;
    check_rank_of(jacobian).context("at the least")?;
    Ok((x.as_slice().to_vec(), iterations))
}

fn outcomes(layout: &Layout, x: &[f64], corners: &[CornerData]) -> Result<Vec<CornerOutcome>> {
    corners
        .iter()
        .enumerate()
        .map(|(corner, data)| outcome(layout.model(x, corner), data, layout.factor(x, corner)))
        .collect()
}

/// g and p shared by every corner, each corner's tau as given and its own remaining coefficients.
/// The pure and shielded forms are linear in their unknowns and are solved at once. The
/// normalised form starts from `start` (g, p and each corner's own model, such as its own fit).
pub fn joint(form: Form, corners: &[CornerData], start: Option<(f64, f64, &[Model])>) -> Result<CrossFit> {
    check_corners(corners)?;
    let layout = Layout { form, free: vec![false; corners.len()] };
    let (x, iterations) = match form {
        Form::Pure | Form::Shielded => {
            // the Jacobian of a linear form is its design matrix, whatever the unknowns
            check_count(&layout, corners)?;
            let zero = vec![0.0; layout.len()];
            let (_, matrix) = system(&layout, &zero, corners).context("design matrix")?;
            let targets: Vec<f64> = corners.iter().flat_map(|data| data.fit.iter().map(|point| point.value / bound_ps(point.value))).collect();
            let solution = fit::solve(matrix, DVector::from_vec(targets)).context("joint fit")?;
            (solution.as_slice().to_vec(), 1)
        }
        Form::Normalised => {
            let Some((g, p, models)) = start else { bail!("the joint normalised fit needs a start") };
            ensure!(models.len() == corners.len(), "{} start models for {} corners", models.len(), corners.len());
            let packed: Vec<(f64, Model)> = models.iter().map(|model| (1.0, *model)).collect();
            least_squares(&layout, corners, layout.pack(g, p, &packed), ITERATIONS).context("joint fit")?
        }
    };
    Ok(CrossFit { kind: Kind::Joint, g: x[0], p: x[1], corners: outcomes(&layout, &x, corners)?, iterations })
}

/// g and p shared by every corner, and each corner its own factor on tau and its own remaining
/// coefficients. The factor of `pinned` stays 1. Without a pinned corner every factor could be
/// scaled and g and p divided by the same number, so that fit must fail as rank deficient.
pub fn own_tau(form: Form, corners: &[CornerData], pinned: Option<usize>, start: &CrossFit) -> Result<CrossFit> {
    check_corners(corners)?;
    ensure!(form != Form::Pure, "the pure form has no own coefficients, so its own-tau fit is the pure joint fit with a factor per corner only");
    if let Some(pinned) = pinned {
        ensure!(pinned < corners.len(), "pinned corner {pinned} of {}", corners.len());
    }
    ensure!(start.corners.len() == corners.len(), "the start has {} corners for {}", start.corners.len(), corners.len());
    let layout = Layout { form, free: (0..corners.len()).map(|corner| Some(corner) != pinned).collect() };
    let packed: Vec<(f64, Model)> = start.corners.iter().map(|outcome| (outcome.factor, outcome.model)).collect();
    ensure!(
        packed.iter().all(|(_, model)| model.form() == form),
        "the start's models are not of the {} form",
        form.name()
    );
    let (x, iterations) =
        least_squares(&layout, corners, layout.pack(start.g, start.p, &packed), ITERATIONS).context("own-tau fit")?;
    Ok(CrossFit { kind: Kind::OwnTau, g: x[0], p: x[1], corners: outcomes(&layout, &x, corners)?, iterations })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 4] = [5.0, 20.0, 80.0, 320.0];
    const LOADS: [f64; 4] = [0.72, 2.88, 11.52, 46.08];
    const UNSEEN_SLEWS: [f64; 3] = [10.0, 56.6, 226.0];
    const UNSEEN_LOADS: [f64; 3] = [1.44, 8.15, 32.6];
    const CIN: f64 = 0.5;

    // tau and a per corner, as a seven-corner study might give them
    const CORNERS: [(&str, f64); 7] =
        [("tt", 2.26), ("ff", 1.71), ("ss", 3.34), ("tt_0p60v", 2.77), ("tt_0p80v", 2.04), ("tt_m40c", 2.07), ("tt_125c", 2.48)];

    fn shielded(a: f64) -> Model {
        Model::Shielded { g: 0.72, p: 16.0, a, b: 0.6, c: 0.9 }
    }

    fn points(model: &Model, tau: f64, slews: &[f64], loads: &[f64]) -> Vec<Point> {
        let mut points = Vec::new();
        for &slew in slews {
            for &load in loads {
                points.push(Point { slew, load, value: model.evaluate(tau, CIN, slew, load) });
            }
        }
        points
    }

    // each corner's data from its own model at tau times its factor
    fn study(models: &[Model], factors: &[f64]) -> Vec<CornerData> {
        CORNERS
            .iter()
            .zip(models)
            .zip(factors)
            .map(|((&(corner, tau), model), factor)| CornerData {
                corner: corner.into(),
                tau,
                cin: CIN,
                fit: points(model, tau * factor, &SLEWS, &LOADS),
                unseen: points(model, tau * factor, &UNSEEN_SLEWS, &UNSEEN_LOADS),
            })
            .collect()
    }

    fn own_fit(data: &CornerData) -> Model {
        fit::fit_arc(&data.fit, data.tau, data.cin, Form::Shielded).unwrap().model
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    fn near(value: f64, expected: f64, tolerance: f64, what: &str) {
        assert!((value - expected).abs() <= tolerance * expected.abs(), "{what}: {value} against {expected}");
    }

    // DR-13: g and p shared, a moving with the corner
    #[test]
    fn moving_a_fails_frozen_and_passes_joint() {
        let a = [0.25, 0.20, 0.30, 0.28, 0.22, 0.24, 0.26];
        let models: Vec<Model> = a.iter().map(|&a| shielded(a)).collect();
        let corners = study(&models, &[1.0; 7]);

        let frozen = frozen(&own_fit(&corners[0]), &corners).unwrap();
        assert!(frozen.corners[0].worst_unseen_ratio < 1e-6, "{:?}", frozen.corners[0]);
        assert!(frozen.worst_unseen_ratio() > 1.0, "{}", frozen.worst_unseen_ratio());

        let joint = joint(Form::Shielded, &corners, None).unwrap();
        near(joint.g, 0.72, 1e-9, "g");
        near(joint.p, 16.0, 1e-9, "p");
        assert!(joint.worst_unseen_ratio() < 1e-6, "{}", joint.worst_unseen_ratio());
        for (outcome, a) in joint.corners.iter().zip(a) {
            let Model::Shielded { a: fitted, .. } = outcome.model else { panic!("{:?}", outcome.model) };
            near(fitted, a, 1e-9, &outcome.corner);
        }
    }

    // a tau factor that the inverters do not follow
    #[test]
    fn moving_factor_passes_own_tau_only() {
        let factors = [1.0, 0.7, 1.3, 1.4, 0.8, 1.1, 0.9];
        let corners = study(&[shielded(0.25); 7], &factors);

        let frozen = frozen(&own_fit(&corners[0]), &corners).unwrap();
        let joint = joint(Form::Shielded, &corners, None).unwrap();
        assert!(frozen.worst_unseen_ratio() > 1.0, "{}", frozen.worst_unseen_ratio());
        assert!(joint.worst_unseen_ratio() > 1.0, "{}", joint.worst_unseen_ratio());

        let own = own_tau(Form::Shielded, &corners, Some(0), &joint).unwrap();
        assert!(own.worst_unseen_ratio() < 1e-6, "{}", own.worst_unseen_ratio());
        near(own.g, 0.72, 1e-6, "g");
        near(own.p, 16.0, 1e-6, "p");
        for (outcome, factor) in own.corners.iter().zip(factors) {
            near(outcome.factor, factor, 1e-6, &outcome.corner);
        }
    }

    // DR-25
    #[test]
    fn own_tau_with_every_factor_free_is_rank_deficient() {
        let factors = [1.0, 0.81, 1.1, 1.29, 0.9, 1.05, 0.95];
        let corners = study(&[shielded(0.25); 7], &factors);
        let joint = joint(Form::Shielded, &corners, None).unwrap();
        let error = message(own_tau(Form::Shielded, &corners, None, &joint).unwrap_err());
        assert!(error.contains("rank deficient"), "{error}");

        let pinned = own_tau(Form::Shielded, &corners, Some(0), &joint).unwrap();
        near(pinned.g, 0.72, 1e-6, "g");
        near(pinned.p, 16.0, 1e-6, "p");
        assert_eq!(pinned.corners[0].factor, 1.0);
    }

    #[test]
    fn own_tau_of_a_normalised_arc() {
        let model = Model::Normalised { g: 0.93, p: 0.81, f1: 0.42, f2: 0.875, f3: -2.05, f4: 0.85 };
        let factors = [1.0, 0.9, 1.2, 1.1, 0.95, 1.02, 0.98];
        let corners = study(&[model; 7], &factors);
        let start: Vec<Model> = corners.iter().map(|_| model).collect();
        let joint = joint(Form::Normalised, &corners, Some((1.0, 1.0, &start))).unwrap();
        let own = own_tau(Form::Normalised, &corners, Some(0), &joint).unwrap();
        near(own.g, 0.93, 1e-6, "g");
        near(own.p, 0.81, 1e-6, "p");
        for (outcome, factor) in own.corners.iter().zip(factors) {
            near(outcome.factor, factor, 1e-6, &outcome.corner);
        }
        assert!(message(own_tau(Form::Normalised, &corners, None, &joint).unwrap_err()).contains("rank deficient"));
    }

    // Derivatives against central differences, shielded and normalised, factor away from 1
    #[test]
    fn rows_against_differences() {
        let models = [
            Model::Shielded { g: 0.72, p: 16.0, a: 0.25, b: 0.6, c: 0.9 },
            Model::Normalised { g: 0.93, p: 0.81, f1: 0.42, f2: 0.875, f3: -2.05, f4: 0.85 },
        ];
        for model in models {
            let (tau, factor) = (2.26, 1.13);
            for point in [Point { slew: 5.0, load: 0.72, value: 0.0 }, Point { slew: 226.0, load: 32.6, value: 0.0 }] {
                let (_, row) = point_row(&model, tau, factor, CIN, &point).unwrap();
                let mut unknowns = model.unknowns();
                unknowns.insert(2, factor);
                for column in 0..unknowns.len() {
                    let value = |x: &[f64]| {
                        let mut own = vec![x[0], x[1]];
                        own.extend_from_slice(&x[3..]);
                        Model::from_unknowns(model.form(), &own).evaluate(tau * x[2], CIN, point.slew, point.load)
                    };
                    let step = 1e-6 * unknowns[column].abs().max(1e-3);
                    let (mut up, mut down) = (unknowns.clone(), unknowns.clone());
                    up[column] += step;
                    down[column] -= step;
                    let difference = (value(&up) - value(&down)) / (2.0 * step);
                    assert!(
                        (row[column] - difference).abs() <= 1e-6 * row[column].abs().max(1.0),
                        "{:?} column {column} at {} ps: {} against {difference}",
                        model.form(),
                        point.slew,
                        row[column]
                    );
                }
            }
        }
    }

    // Two corners, four points each, every value under 40 ps, so every bound is 2 ps and the
    // weighted fit is plain least squares. With u = tau*h and v = tau per row, the normal
    // equations are [Suu Suv; Suv Svv] [g; p] = [Suy; Svy]:
    //   corner A, tau 2, h = 1, 2, 4, 8: u = 2, 4, 8, 16, y = 6, 8, 13, 21
    //   corner B, tau 3, h = 1, 2, 4, 8: u = 3, 6, 12, 24, y = 8, 11, 17, 31
    //   Suu = 340 + 765 = 1105, Suv = 2*30 + 3*45 = 195, Svv = 4*4 + 4*9 = 52
    //   Suy = 484 + 1038 = 1522, Svy = 2*48 + 3*67 = 297
    //   det = 1105*52 - 195^2 = 19435
    //   g = (1522*52 - 195*297) / 19435 = 21229 / 19435 = 1.092307692
    //   p = (1105*297 - 195*1522) / 19435 = 31395 / 19435 = 1.615384615
    #[test]
    fn joint_pure_by_hand() {
        let corner = |name: &str, tau: f64, values: [f64; 4]| CornerData {
            corner: name.into(),
            tau,
            cin: 1.0,
            fit: [1.0, 2.0, 4.0, 8.0].iter().zip(values).map(|(&load, value)| Point { slew: 5.0, load, value }).collect(),
            unseen: vec![Point { slew: 5.0, load: 3.0, value: 10.0 }],
        };
        let corners = [corner("a", 2.0, [6.0, 8.0, 13.0, 21.0]), corner("b", 3.0, [8.0, 11.0, 17.0, 31.0])];
        let joint = joint(Form::Pure, &corners, None).unwrap();
        near(joint.g, 21229.0 / 19435.0, 1e-12, "g");
        near(joint.p, 31395.0 / 19435.0, 1e-12, "p");

        // unseen at corner b: 3*(3g + p) = 14.677 ps against 10 ps is 2.338 bounds
        let expected = (3.0 * (3.0 * joint.g + joint.p) - 10.0) / 2.0;
        near(joint.corners[1].worst_unseen_ratio, expected, 1e-12, "unseen");
        near(expected, 2.33846, 1e-5, "unseen by hand");
    }

    // Two corners with the shielded form: four points each and 2 + 3 + 3 unknowns, so the known
    // coefficients come back exactly
    #[test]
    fn joint_shielded_two_corners_exact() {
        let known = [Model::Shielded { g: 0.5, p: 12.0, a: 0.1, b: 0.4, c: 0.7 }, Model::Shielded { g: 0.5, p: 12.0, a: 0.2, b: 0.3, c: 1.1 }];
        // the same placement at both corners would leave one combination of g and p unseparated
        let placed = [[(5.0, 0.72), (20.0, 11.52), (80.0, 2.88), (320.0, 46.08)], [(10.0, 1.44), (56.6, 32.6), (226.0, 5.76), (40.0, 23.04)]];
        let corners: Vec<CornerData> = known
            .iter()
            .zip([2.0, 3.0])
            .enumerate()
            .map(|(index, (model, tau))| CornerData {
                corner: format!("c{index}"),
                tau,
                cin: CIN,
                fit: placed[index].iter().map(|&(slew, load)| Point { slew, load, value: model.evaluate(tau, CIN, slew, load) }).collect(),
                unseen: vec![Point { slew: 56.6, load: 8.15, value: model.evaluate(tau, CIN, 56.6, 8.15) }],
            })
            .collect();
        let joint = joint(Form::Shielded, &corners, None).unwrap();
        for (outcome, model) in joint.corners.iter().zip(known) {
            for (fitted, expected) in outcome.model.unknowns().iter().zip(model.unknowns()) {
                near(*fitted, expected, 1e-9, &outcome.corner);
            }
        }
        let error = message(self::joint(Form::Shielded, &corners[..1], None).unwrap_err());
        assert!(error.contains("4 fit points cannot determine the 5 unknowns"), "{error}");
    }

    #[test]
    fn one_load_is_rank_deficient() {
        let model = shielded(0.25);
        let corners: Vec<CornerData> = study(&[model; 7], &[1.0; 7])
            .into_iter()
            .map(|mut data| {
                data.fit = points(&model, data.tau, &SLEWS, &[2.88]);
                data
            })
            .collect();
        let error = message(joint(Form::Shielded, &corners, None).unwrap_err());
        assert!(error.contains("rank deficient"), "{error}");
    }

    #[test]
    fn garbled_corner_data_fails() {
        let good = study(&[shielded(0.25); 7], &[1.0; 7]);
        let mut cases: Vec<(Vec<CornerData>, &str)> = Vec::new();
        let mut bad = good.clone();
        bad[2].tau = 0.0;
        cases.push((bad, "ss: tau"));
        let mut bad = good.clone();
        bad[3].cin = f64::NAN;
        cases.push((bad, "tt_0p60v: Cin"));
        let mut bad = good.clone();
        bad[1].unseen.clear();
        cases.push((bad, "ff: no unseen points"));
        let mut bad = good.clone();
        bad[4].fit[5].value = f64::INFINITY;
        cases.push((bad, "tt_0p80v: fit point 5"));
        cases.push((Vec::new(), "no corners"));
        for (corners, expected) in cases {
            let error = message(joint(Form::Shielded, &corners, None).unwrap_err());
            assert!(error.contains(expected), "{error}");
            let error = message(frozen(&shielded(0.25), &corners).unwrap_err());
            assert!(error.contains(expected), "{error}");
        }
    }

    // unequal worst errors in both orders of the corners
    #[test]
    fn worst_over_corners_either_order() {
        let mut corners = study(&[shielded(0.25), shielded(0.30)], &[1.0, 1.0]);
        let reference = own_fit(&corners[0]);
        let forward = frozen(&reference, &corners).unwrap().worst_unseen_ratio();
        corners.reverse();
        let backward = frozen(&reference, &corners).unwrap().worst_unseen_ratio();
        assert_eq!(forward, backward);
        assert!(forward > 0.5, "{forward}");
    }
}
