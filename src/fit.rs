// Logical-effort fit of clock-to-output arcs and of tau from inverters

use crate::edge::{bound_ps, error_over_bound};
use anyhow::{bail, ensure, Result};
use nalgebra::{DMatrix, DVector, Dyn, SVD};
use serde::{Deserialize, Serialize};

/// Smallest singular value, relative to the largest, below which a system is rank deficient.
const RANK_LIMIT: f64 = 1e-12;

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Form {
    Pure,
    Full,
}

impl Form {
    fn unknowns(self) -> usize {
        match self {
            Form::Pure => 2,
            Form::Full => 5,
        }
    }

    fn name(self) -> &'static str {
        match self {
            Form::Pure => "pure",
            Form::Full => "full",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Coefficients {
    pub g: f64,
    pub p: f64,
    pub a: f64,
    pub b: f64,
    pub c: f64,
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
    pub form: Form,
    pub coefficients: Coefficients,
    pub worst_ratio: f64,
    pub worst_point: usize,
    pub rms_ratio: f64,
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

/// tau*(g*h + p) + a*s + b*sqrt(tau*s) + c*tau*sqrt(h), with h = load / cin.
pub fn evaluate(coefficients: &Coefficients, tau: f64, cin: f64, slew: f64, load: f64) -> f64 {
    let h = load / cin;
    let Coefficients { g, p, a, b, c } = *coefficients;
    tau * (g * h + p) + a * slew + b * (tau * slew).sqrt() + c * tau * h.sqrt()
}

pub fn fit_arc(points: &[Point], tau: f64, cin: f64, form: Form) -> Result<ArcFit> {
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
    let unknowns = form.unknowns();
    ensure!(
        points.len() >= unknowns,
        "{} points cannot determine the {} unknowns of the {} form",
        points.len(),
        unknowns,
        form.name()
    );

    // Weighted rows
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

    let coefficients = match form {
        Form::Pure => Coefficients {
            g: solution[0],
            p: solution[1],
            a: 0.0,
            b: 0.0,
            c: 0.0,
        },
        Form::Full => Coefficients {
            g: solution[0],
            p: solution[1],
            a: solution[2],
            b: solution[3],
            c: solution[4],
        },
    };

    // Fit quality
    let values: Vec<f64> = points.iter().map(|point| point.value).collect();
    let model: Vec<f64> = points
        .iter()
        .map(|point| evaluate(&coefficients, tau, cin, point.slew, point.load))
        .collect();
    let miss = worst(&values, &model)?;
    let sum_squares: f64 = values
        .iter()
        .zip(&model)
        .map(|(value, model)| error_over_bound(*value, *model).powi(2))
        .sum();

    Ok(ArcFit {
        form,
        coefficients,
        worst_ratio: miss.ratio,
        worst_point: miss.index,
        rms_ratio: (sum_squares / points.len() as f64).sqrt(),
    })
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
fn solve(mut matrix: DMatrix<f64>, targets: DVector<f64>) -> Result<DVector<f64>> {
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

fn check_rank(singular_values: &[f64]) -> Result<()> {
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

    fn grid(coefficients: &Coefficients, tau: f64, cin: f64) -> Vec<Point> {
        let mut points = Vec::new();
        for slew in SLEWS {
            for load in LOADS {
                let value = evaluate(coefficients, tau, cin, slew, load);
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
        let coefficients = Coefficients {
            g: 1.0,
            p: 2.0,
            a: 0.1,
            b: 0.5,
            c: 0.25,
        };
        let value = evaluate(&coefficients, 4.0, 1.0, 9.0, 4.0);
        assert!((value - 29.9).abs() < 1e-12, "{value}");
    }

    #[test]
    fn form_names() {
        assert_eq!(serde_json::to_string(&Form::Pure).unwrap(), "\"pure\"");
        assert_eq!(serde_json::to_string(&Form::Full).unwrap(), "\"full\"");
        assert_eq!(
            serde_json::from_str::<Form>("\"full\"").unwrap(),
            Form::Full
        );
        assert!(serde_json::from_str::<Form>("\"Full\"").is_err());
    }

    // Recovery of known coefficients

    #[test]
    fn full_form_recovered() {
        let known = Coefficients {
            g: 1.8,
            p: 2.4,
            a: 0.12,
            b: 0.35,
            c: 0.6,
        };
        let (tau, cin) = (3.1, 0.72);
        let fit = fit_arc(&grid(&known, tau, cin), tau, cin, Form::Full).unwrap();
        assert_eq!(fit.form, Form::Full);
        let c = fit.coefficients;
        assert_relative(c.g, known.g, 1e-9, "g");
        assert_relative(c.p, known.p, 1e-9, "p");
        assert_relative(c.a, known.a, 1e-9, "a");
        assert_relative(c.b, known.b, 1e-9, "b");
        assert_relative(c.c, known.c, 1e-9, "c");
        assert!(fit.worst_ratio < 1e-9 && fit.rms_ratio < 1e-9, "{fit:?}");
    }

    #[test]
    fn pure_form_recovered() {
        let known = Coefficients {
            g: 2.25,
            p: 3.5,
            a: 0.0,
            b: 0.0,
            c: 0.0,
        };
        let (tau, cin) = (2.7, 1.44);
        let fit = fit_arc(&grid(&known, tau, cin), tau, cin, Form::Pure).unwrap();
        assert_eq!(fit.form, Form::Pure);
        assert_relative(fit.coefficients.g, known.g, 1e-9, "g");
        assert_relative(fit.coefficients.p, known.p, 1e-9, "p");
        assert_eq!(
            (fit.coefficients.a, fit.coefficients.b, fit.coefficients.c),
            (0.0, 0.0, 0.0)
        );
        assert!(fit.worst_ratio < 1e-9 && fit.rms_ratio < 1e-9, "{fit:?}");
    }

    #[test]
    fn pure_form_misses_slew_terms() {
        let known = Coefficients {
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
        let model = evaluate(
            &fit.coefficients,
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

        assert_relative(fit.coefficients.g, g_floor, 1e-9, "g");
        assert_relative(fit.coefficients.p, p_floor, 1e-9, "p");
        assert!(g_relative < fit.coefficients.g && fit.coefficients.g < g_unweighted);
        assert!(p_unweighted < fit.coefficients.p && fit.coefficients.p < p_relative);

        // residual of the raised point shrinks against the unweighted fit
        let raised = |g: f64, p: f64| (g + p - 5.0).abs();
        assert!(
            raised(fit.coefficients.g, fit.coefficients.p) < raised(g_unweighted, p_unweighted)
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
        for form in [Form::Pure, Form::Full] {
            let error = message(fit_arc(&points, 3.1, 0.72, form).unwrap_err());
            assert!(error.contains("rank deficient"), "{error}");
            assert!(error.contains(form.name()), "{error}");
        }
    }

    #[test]
    fn zero_slews_leave_full_form_rank_deficient() {
        let known = Coefficients {
            g: 2.0,
            p: 2.0,
            a: 0.0,
            b: 0.0,
            c: 0.5,
        };
        let points: Vec<Point> = LOADS
            .iter()
            .chain(&[1.44, 5.76])
            .map(|&load| point(0.0, load, evaluate(&known, 3.0, 0.72, 0.0, load)))
            .collect();
        assert!(
            message(fit_arc(&points, 3.0, 0.72, Form::Full).unwrap_err())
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
        assert_relative(fit.coefficients.g, 2.0, 1e-6, "g");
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
        let known = Coefficients {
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
        .map(|&(slew, load)| point(slew, load, evaluate(&known, 3.1, 0.72, slew, load)))
        .collect();
        let fit = fit_arc(&points, 3.1, 0.72, Form::Full).unwrap();
        assert_relative(fit.coefficients.c, known.c, 1e-9, "c");
        let error = message(fit_arc(&points[..4], 3.1, 0.72, Form::Full).unwrap_err());
        assert!(
            error.contains("4 points cannot determine the 5 unknowns of the full form"),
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
