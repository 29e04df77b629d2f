// Setup and hold surfaces over data and clock slew, fitted to bisected points.

use crate::edge::{bound_ps, error_over_bound};
use crate::fit;
use crate::grid::{self, Table};
use anyhow::{ensure, Context, Result};
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

pub const SEVEN_TERM: &str = "seven_term";
pub const SEVEN_TERM_FORM: &str = "k_one + k_c*c + k_sqrt_p*sqrt(p) + k_sqrt_pc*sqrt(p*c) + k_ln_p*ln(p) \
     + k_ln_p_ln_c*ln(p)*ln(c) + k_c_ln_c*c*ln(c), p = data slew, c = clock slew (ps), k_NAME = coefficient NAME";

/// Coefficient names, in the order of `Coefficients` and its array.
pub const TERMS: [&str; 7] = ["one", "c", "sqrt_p", "sqrt_pc", "ln_p", "ln_p_ln_c", "c_ln_c"];

/// The Liberty timing types of a setup or hold group.
pub const TIMING_TYPES: [&str; 4] = ["setup_rising", "hold_rising", "setup_falling", "hold_falling"];

// Terms a guess takes on one at a time, as indices into TERMS
const GUESS_ORDER: [usize; 7] = [0, 2, 1, 4, 3, 5, 6];

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Coefficients {
    pub one: f64,
    pub c: f64,
    pub sqrt_p: f64,
    pub sqrt_pc: f64,
    pub ln_p: f64,
    pub ln_p_ln_c: f64,
    pub c_ln_c: f64,
}

impl Coefficients {
    /// A slew that is not positive gives a value that is not finite.
    pub fn evaluate(&self, data_slew_ps: f64, clock_slew_ps: f64) -> f64 {
        let coefficients: [f64; 7] = (*self).into();
        coefficients
            .iter()
            .zip(terms(data_slew_ps, clock_slew_ps))
            .map(|(coefficient, term)| coefficient * term)
            .sum()
    }
}

impl From<Coefficients> for [f64; 7] {
    fn from(k: Coefficients) -> [f64; 7] {
        [k.one, k.c, k.sqrt_p, k.sqrt_pc, k.ln_p, k.ln_p_ln_c, k.c_ln_c]
    }
}

impl From<[f64; 7]> for Coefficients {
    fn from(k: [f64; 7]) -> Coefficients {
        Coefficients { one: k[0], c: k[1], sqrt_p: k[2], sqrt_pc: k[3], ln_p: k[4], ln_p_ln_c: k[5], c_ln_c: k[6] }
    }
}

fn terms(p: f64, c: f64) -> [f64; 7] {
    [1.0, c, p.sqrt(), (p * c).sqrt(), p.ln(), p.ln() * c.ln(), c * c.ln()]
}

/// One bisected setup or hold time.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub data_slew_ps: f64,
    pub clock_slew_ps: f64,
    pub value_ps: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SurfaceFit {
    pub coefficients: Coefficients,
    /// Worst |surface - value| over the bound, on the fitted samples.
    pub worst_fit_ratio: f64,
}

/// One unseen point against the surface and against the table written from it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct JudgedPoint {
    pub data_slew_ps: f64,
    pub clock_slew_ps: f64,
    pub value_ps: f64,
    pub surface_ps: f64,
    pub table_ps: f64,
    pub surface_ratio: f64,
    pub table_ratio: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub points: Vec<JudgedPoint>,
    pub worst_surface_ratio: f64,
    pub worst_table_ratio: f64,
    /// The larger of the two worst ratios.
    pub worst_ratio: f64,
}

fn check_slews(data_slew_ps: f64, clock_slew_ps: f64) -> Result<()> {
    for (what, slew) in [("data", data_slew_ps), ("clock", clock_slew_ps)] {
        ensure!(slew.is_finite() && slew > 0.0, "{what} slew must be a positive number of ps, got {slew}");
    }
    Ok(())
}

fn check_sample(sample: &Sample) -> Result<()> {
    check_slews(sample.data_slew_ps, sample.clock_slew_ps)?;
    ensure!(sample.value_ps.is_finite(), "value must be a finite number of ps, got {}", sample.value_ps);
    Ok(())
}

// Rows weighted by the bound of their own value, so that the least squares is in bounds
fn system(samples: &[Sample], columns: &[usize]) -> (DMatrix<f64>, DVector<f64>) {
    let mut matrix = DMatrix::zeros(samples.len(), columns.len());
    let mut targets = DVector::zeros(samples.len());
    for (row, sample) in samples.iter().enumerate() {
        let weight = 1.0 / bound_ps(sample.value_ps);
        let terms = terms(sample.data_slew_ps, sample.clock_slew_ps);
        for (column, &term) in columns.iter().enumerate() {
            matrix[(row, column)] = terms[term] * weight;
        }
        targets[row] = sample.value_ps * weight;
    }
    (matrix, targets)
}

/// Weighted least squares of the seven-term form.
pub fn fit(samples: &[Sample]) -> Result<SurfaceFit> {
    for (index, sample) in samples.iter().enumerate() {
        check_sample(sample).with_context(|| format!("sample {index}"))?;
    }
    ensure!(
        samples.len() >= TERMS.len(),
        "{} samples cannot determine the {} terms of the seven-term form",
        samples.len(),
        TERMS.len()
    );

    let all: Vec<usize> = (0..TERMS.len()).collect();
    let (matrix, targets) = system(samples, &all);
    let solution = fit::solve(matrix, targets).context("cannot fit the seven-term form")?;
    let mut unknowns = [0.0; 7];
    unknowns.copy_from_slice(solution.as_slice());
    let coefficients = Coefficients::from(unknowns);

    let values: Vec<f64> = samples.iter().map(|sample| sample.value_ps).collect();
    let model: Vec<f64> = samples
        .iter()
        .map(|sample| coefficients.evaluate(sample.data_slew_ps, sample.clock_slew_ps))
        .collect();
    let worst = fit::worst(&values, &model).context("seven-term form on its own samples")?;
    Ok(SurfaceFit { coefficients, worst_fit_ratio: worst.ratio })
}

/// A start for the next bisection from the samples so far. The least squares takes the longest
/// run of the terms one, sqrt_p, c, ln_p, sqrt_pc, ln_p_ln_c and c_ln_c that the samples
/// separate, with no more terms than samples, so an early row of one clock slew still gives a
/// guess. None with no samples, or where a slew is not positive or a value not finite, because
/// no guess can be made from those.
pub fn predict(samples: &[Sample], data_slew_ps: f64, clock_slew_ps: f64) -> Option<f64> {
    if samples.is_empty() || check_slews(data_slew_ps, clock_slew_ps).is_err() {
        return None;
    }
    if samples.iter().any(|sample| check_sample(sample).is_err()) {
        return None;
    }

    let at = terms(data_slew_ps, clock_slew_ps);
    for count in (1..=samples.len().min(GUESS_ORDER.len())).rev() {
        let columns = &GUESS_ORDER[..count];
        let (matrix, targets) = system(samples, columns);
        let Ok(solution) = fit::solve(matrix, targets) else { continue };
        let guess: f64 = columns.iter().zip(solution.iter()).map(|(&term, k)| at[term] * k).sum();
        if guess.is_finite() {
            return Some(guess);
        }
    }
    None
}

/// The largest of the surfaces of a table's side states, each fitted on its own; a table of one
/// state has one. Not finite with no surface.
pub fn larger(surfaces: &[Coefficients], data_slew_ps: f64, clock_slew_ps: f64) -> f64 {
    surfaces
        .iter()
        .map(|surface| surface.evaluate(data_slew_ps, clock_slew_ps))
        .reduce(|largest, value| if value > largest || value.is_nan() { value } else { largest })
        .unwrap_or(f64::NAN)
}

/// Worst |surface - value| over the bound, on samples.
pub fn worst_ratio(surfaces: &[Coefficients], samples: &[Sample]) -> Result<f64> {
    let values: Vec<f64> = samples.iter().map(|sample| sample.value_ps).collect();
    let model: Vec<f64> = samples.iter().map(|sample| larger(surfaces, sample.data_slew_ps, sample.clock_slew_ps)).collect();
    Ok(fit::worst(&values, &model)?.ratio)
}

/// The surface at the template's points, with the data slew on index_1 and the clock slew on index_2.
pub fn table(surfaces: &[Coefficients], index_1: &[f64], index_2: &[f64]) -> Table {
    let values = index_1
        .iter()
        .map(|&data| index_2.iter().map(|&clock| larger(surfaces, data, clock)).collect())
        .collect();
    Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values }
}

/// The surface and the bilinear lookup of its table against bisected points that were not fitted.
pub fn judge(surfaces: &[Coefficients], table: &Table, unseen: &[Sample]) -> Result<Judged> {
    ensure!(!surfaces.is_empty(), "no surface to judge");
    ensure!(!unseen.is_empty(), "no unseen points to judge the surface on");
    table.check().context("constraint table")?;

    let mut points = Vec::with_capacity(unseen.len());
    for (index, sample) in unseen.iter().enumerate() {
        check_sample(sample).with_context(|| format!("unseen point {index}"))?;
        let (data, clock) = (sample.data_slew_ps, sample.clock_slew_ps);
        let surface_ps = larger(surfaces, data, clock);
        ensure!(
            surface_ps.is_finite(),
            "unseen point {index}: the surface gives {surface_ps} at data slew {data} ps, clock slew {clock} ps"
        );
        let table_ps = grid::bilinear(table, data, clock);
        points.push(JudgedPoint {
            data_slew_ps: data,
            clock_slew_ps: clock,
            value_ps: sample.value_ps,
            surface_ps,
            table_ps,
            surface_ratio: error_over_bound(sample.value_ps, surface_ps),
            table_ratio: error_over_bound(sample.value_ps, table_ps),
        });
    }

    let worst_surface_ratio = points.iter().map(|point| point.surface_ratio).fold(0.0, f64::max);
    let worst_table_ratio = points.iter().map(|point| point.table_ratio).fold(0.0, f64::max);
    Ok(Judged { points, worst_surface_ratio, worst_table_ratio, worst_ratio: worst_surface_ratio.max(worst_table_ratio) })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 4] = [5.0, 20.0, 80.0, 320.0];

    fn setup() -> Coefficients {
        Coefficients { one: 12.0, c: -0.12, sqrt_p: 1.9, sqrt_pc: 0.012, ln_p: 0.6, ln_p_ln_c: -0.15, c_ln_c: 0.012 }
    }

    fn sample(data: f64, clock: f64, value: f64) -> Sample {
        Sample { data_slew_ps: data, clock_slew_ps: clock, value_ps: value }
    }

    // row by row, as the bisections arrive: every data slew at one clock slew, then the next
    fn rows(surface: &Coefficients, clocks: &[f64], datas: &[f64]) -> Vec<Sample> {
        let mut samples = Vec::new();
        for &clock in clocks {
            for &data in datas {
                samples.push(sample(data, clock, surface.evaluate(data, clock)));
            }
        }
        samples
    }

    fn message(result: Result<SurfaceFit>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn evaluate_by_hand() {
        // p = 16, c = 4: 12 - 0.48 + 7.6 + 0.096 + 0.6 ln 16 - 0.15 ln 16 ln 4 + 0.048 ln 4
        let hand = 19.216 + 0.6 * 16f64.ln() - 0.15 * 16f64.ln() * 4f64.ln() + 0.048 * 4f64.ln();
        assert!((setup().evaluate(16.0, 4.0) - hand).abs() < 1e-12);
        assert!((hand - 20.3695517460).abs() < 1e-9, "{hand}");

        let array: [f64; 7] = setup().into();
        assert_eq!(array, [12.0, -0.12, 1.9, 0.012, 0.6, -0.15, 0.012]);
        assert_eq!(Coefficients::from(array), setup());
        assert!(!setup().evaluate(0.0, 20.0).is_finite());
        assert!(!setup().evaluate(20.0, -5.0).is_finite());
    }

    #[test]
    fn fit_recovers_the_surface() {
        let surface = setup();
        let fitted = fit(&rows(&surface, &SLEWS, &SLEWS)).unwrap();
        let expected: [f64; 7] = surface.into();
        let found: [f64; 7] = fitted.coefficients.into();
        for ((name, found), expected) in TERMS.iter().zip(found).zip(expected) {
            assert!(((found - expected) / expected).abs() < 1e-9, "{name}: {found} against {expected}");
        }
        assert!(fitted.worst_fit_ratio < 1e-9, "{}", fitted.worst_fit_ratio);
    }

    #[test]
    fn fit_reports_its_worst_sample() {
        // 1 ps added to one point, which the other fifteen hold the surface away from
        let mut samples = rows(&setup(), &SLEWS, &SLEWS);
        samples[5].value_ps += 1.0;
        let fitted = fit(&samples).unwrap();
        let worst = samples
            .iter()
            .map(|sample| {
                let model = fitted.coefficients.evaluate(sample.data_slew_ps, sample.clock_slew_ps);
                error_over_bound(sample.value_ps, model)
            })
            .fold(0.0, f64::max);
        assert_eq!(fitted.worst_fit_ratio, worst);
        assert!(worst > 0.05, "{worst}");
    }

    #[test]
    fn one_clock_slew_is_rank_deficient() {
        // one, c and c ln c are the same column, as are sqrt p and sqrt(p c), and ln p and ln p ln c
        let datas = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0];
        let error = message(fit(&rows(&setup(), &[20.0], &datas)));
        assert!(error.contains("rank deficient"), "{error}");
    }

    #[test]
    fn two_clock_slews_are_rank_deficient() {
        // one, c and c ln c are three functions of c, and two clock slews separate only two
        let error = message(fit(&rows(&setup(), &[5.0, 20.0], &SLEWS)));
        assert!(error.contains("rank deficient"), "{error}");
        assert!(fit(&rows(&setup(), &[5.0, 20.0, 80.0], &[5.0, 20.0, 80.0])).is_ok());
    }

    #[test]
    fn two_data_slews_are_rank_deficient() {
        let error = message(fit(&rows(&setup(), &SLEWS, &[5.0, 320.0])));
        assert!(error.contains("rank deficient"), "{error}");
    }

    #[test]
    fn fit_needs_seven_good_samples() {
        let samples = rows(&setup(), &SLEWS, &SLEWS);
        let error = message(fit(&samples[..6]));
        assert!(error.contains("6 samples cannot determine the 7 terms"), "{error}");
        let error = message(fit(&rows(&setup(), &[20.0], &SLEWS)));
        assert!(error.contains("4 samples"), "{error}");

        let broken = [sample(0.0, 5.0, 1.0), sample(5.0, -5.0, 1.0), sample(5.0, f64::NAN, 1.0), sample(5.0, 5.0, f64::INFINITY)];
        for (index, broken) in broken.into_iter().enumerate() {
            let mut garbled = samples.clone();
            garbled[3] = broken;
            let error = message(fit(&garbled));
            assert!(error.contains("sample 3"), "case {index}: {error}");
        }
    }

    #[test]
    fn predict_falls_back_row_by_row() {
        let surface = setup();
        let samples = rows(&surface, &SLEWS, &SLEWS);
        assert_eq!(predict(&[], 40.0, 40.0), None);
        for count in 1..=samples.len() {
            for &(data, clock) in &[(40.0, 40.0), (5.0, 320.0), (320.0, 5.0)] {
                let guess = predict(&samples[..count], data, clock);
                assert!(guess.is_some_and(f64::is_finite), "{count} samples at ({data}, {clock}): {guess:?}");
            }
        }

        // one sample gives its own value, a whole row the fit in p alone
        assert_eq!(predict(&samples[..1], 320.0, 320.0), Some(samples[0].value_ps));
        let exact = surface.evaluate(40.0, 40.0);
        let guess = predict(&samples, 40.0, 40.0).unwrap();
        assert!(((guess - exact) / exact).abs() < 1e-9, "{guess} against {exact}");
    }

    #[test]
    fn predict_refuses_garbled_points() {
        let samples = rows(&setup(), &SLEWS, &SLEWS);
        assert_eq!(predict(&samples, 0.0, 40.0), None);
        assert_eq!(predict(&samples, 40.0, f64::NAN), None);
        let mut garbled = samples.clone();
        garbled[2].value_ps = f64::NAN;
        assert_eq!(predict(&garbled, 40.0, 40.0), None);
    }

    // Corners by hand from the setup surface, data slew down and clock slew across:
    //   20 ps: 21.1878471889 (5 ps), 19.5073116461 (20 ps), 15.4121364560 (80 ps)
    //   80 ps: 30.3020089147 (5 ps), 28.4532015635 (20 ps), 24.3097545650 (80 ps)
    //   320 ps: 48.0332289550 (5 ps), 46.1361497954 (20 ps), 42.1844309886 (80 ps)
    #[test]
    fn table_off_the_grid() {
        let surface = setup();
        let table = table(&[surface], &[20.0, 80.0, 320.0], &[5.0, 20.0, 80.0]);
        let corners = [
            [21.1878471889, 19.5073116461, 15.4121364560],
            [30.3020089147, 28.4532015635, 24.3097545650],
            [48.0332289550, 46.1361497954, 42.1844309886],
        ];
        for (row, hand) in table.values.iter().zip(&corners) {
            for (value, hand) in row.iter().zip(hand) {
                assert!((value - hand).abs() < 1e-9, "{value} against {hand}");
            }
        }

        // 50 ps, 12.5 ps: dx = dy = 0.5, the mean of the first cell's corners
        let hand: f64 = 0.25 * (21.1878471889 + 19.5073116461 + 30.3020089147 + 28.4532015635);
        assert!((hand - 24.8625923283).abs() < 1e-9, "{hand}");
        assert!((grid::bilinear(&table, 50.0, 12.5) - 24.8625923283).abs() < 1e-8);

        // last interval of both axes, 260 ps, 35 ps: dx = 180/240 = 0.75, dy = 15/60 = 0.25
        let hand: f64 = 0.25 * 0.75 * 28.4532015635
            + 0.75 * 0.75 * 46.1361497954
            + 0.75 * 0.25 * 42.1844309886
            + 0.25 * 0.25 * 24.3097545650;
        assert!((hand - 40.7155000237).abs() < 1e-9, "{hand}");
        assert!((grid::bilinear(&table, 260.0, 35.0) - 40.7155000237).abs() < 1e-8);

        // the surface itself lies off the straight lines between corners
        assert!((surface.evaluate(260.0, 35.0) - 41.4454378511).abs() < 1e-8);
    }

    // 11.94 + 0.002 c ps at every data slew, which a table of it looks up exactly and which
    // meets both unseen values below
    fn clock_line() -> Coefficients {
        Coefficients::from([11.94, 0.002, 0.0, 0.0, 0.0, 0.0, 0.0])
    }

    fn flat() -> Coefficients {
        Coefficients::from([10.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    }

    // 11.98 and 12.02 ps are 0.99 and 1.01 of the 2 ps floor away from 10 ps
    const INSIDE: Sample = Sample { data_slew_ps: 25.0, clock_slew_ps: 20.0, value_ps: 11.98 };
    const PAST: Sample = Sample { data_slew_ps: 100.0, clock_slew_ps: 40.0, value_ps: 12.02 };

    fn template(surface: &Coefficients) -> Table {
        table(std::slice::from_ref(surface), &[5.0, 20.0, 80.0, 320.0], &[5.0, 20.0, 80.0, 320.0])
    }

    #[test]
    fn judge_picks_the_worse_surface_point_in_either_order() {
        for unseen in [[INSIDE, PAST], [PAST, INSIDE]] {
            let judged = judge(&[flat()], &template(&clock_line()), &unseen).unwrap();
            assert!((judged.worst_surface_ratio - 1.01).abs() < 1e-9, "{judged:?}");
            assert!(judged.worst_table_ratio < 1e-9, "{judged:?}");
            assert_eq!(judged.worst_ratio, judged.worst_surface_ratio);
            let inside = judged.points.iter().find(|point| point.value_ps == 11.98).unwrap();
            assert!((inside.surface_ratio - 0.99).abs() < 1e-9);
            assert_eq!(inside.surface_ps, 10.0);
        }
    }

    #[test]
    fn judge_picks_the_worse_table_point_in_either_order() {
        for unseen in [[INSIDE, PAST], [PAST, INSIDE]] {
            let judged = judge(&[clock_line()], &template(&flat()), &unseen).unwrap();
            assert!((judged.worst_table_ratio - 1.01).abs() < 1e-9, "{judged:?}");
            assert!(judged.worst_surface_ratio < 1e-9, "{judged:?}");
            assert_eq!(judged.worst_ratio, judged.worst_table_ratio);
            let inside = judged.points.iter().find(|point| point.value_ps == 11.98).unwrap();
            assert!((inside.table_ratio - 0.99).abs() < 1e-9);
            assert_eq!(inside.table_ps, 10.0);
        }
    }

    #[test]
    fn judge_needs_good_unseen_points() {
        let error = judge(&[flat()], &template(&flat()), &[]).unwrap_err();
        assert!(format!("{error:#}").contains("no unseen points"), "{error:#}");

        let garbled = Sample { clock_slew_ps: 0.0, ..INSIDE };
        let error = judge(&[flat()], &template(&flat()), &[INSIDE, garbled]).unwrap_err();
        assert!(format!("{error:#}").contains("unseen point 1"), "{error:#}");

        let mut broken = template(&flat());
        broken.values[2][1] = f64::NAN;
        let error = judge(&[flat()], &broken, &[INSIDE]).unwrap_err();
        assert!(format!("{error:#}").contains("constraint table"), "{error:#}");
    }

    #[test]
    fn a_table_of_two_states_holds_the_larger_in_either_order() {
        // 10 ps flat against 11.94 + 0.002 c: the line is larger from c = -970 ps, so everywhere
        for surfaces in [[flat(), clock_line()], [clock_line(), flat()]] {
            let table = template(&clock_line());
            assert_eq!(super::table(&surfaces, &[5.0, 20.0, 80.0, 320.0], &[5.0, 20.0, 80.0, 320.0]), table);
            assert!((larger(&surfaces, 25.0, 20.0) - 11.98).abs() < 1e-12);
            let judged = judge(&surfaces, &table, &[INSIDE]).unwrap();
            assert!(judged.worst_ratio < 1e-9, "{judged:?}");
        }

        // crossing states: each point takes its own larger
        let falling = Coefficients::from([20.0, -0.05, 0.0, 0.0, 0.0, 0.0, 0.0]);
        for surfaces in [[falling, flat()], [flat(), falling]] {
            assert_eq!(larger(&surfaces, 5.0, 100.0), 15.0);
            assert_eq!(larger(&surfaces, 5.0, 300.0), 10.0);
            assert!((worst_ratio(&surfaces, &[Sample { data_slew_ps: 5.0, clock_slew_ps: 300.0, value_ps: 11.0 }]).unwrap() - 0.5).abs() < 1e-12);
        }
        assert!(larger(&[], 5.0, 5.0).is_nan());
        assert!(judge(&[], &template(&flat()), &[INSIDE]).is_err());
    }
}
