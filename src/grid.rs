// Timing tables, their lookup and the refinement of a template grid.

use crate::edge::bound_ps;
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeSet;

const AXIS_NAMES: [&str; 2] = ["index_1 (input slew, ps)", "index_2 (load, fF)"];

/// One timing table. `values[i][j]` belongs to `(index_1[i], index_2[j])`,
/// with the input slew in ps on index_1 and the load in fF on index_2.
#[derive(Clone, Debug, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    /// Fails unless both indices are finite, strictly increasing and at least
    /// two points long, the values match them in shape and every value is finite.
    pub fn check(&self) -> Result<()> {
        self.check_shape()?;
        for (i, row) in self.values.iter().enumerate() {
            for (j, value) in row.iter().enumerate() {
                ensure!(
                    value.is_finite(),
                    "table value at index_1 {} ps, index_2 {} fF is {value}",
                    self.index_1[i],
                    self.index_2[j]
                );
            }
        }
        Ok(())
    }

    fn check_shape(&self) -> Result<()> {
        check_index("index_1", &self.index_1)?;
        check_index("index_2", &self.index_2)?;
        ensure!(
            self.values.len() == self.index_1.len(),
            "table has {} rows but index_1 has {} points",
            self.values.len(),
            self.index_1.len()
        );
        for (i, row) in self.values.iter().enumerate() {
            ensure!(
                row.len() == self.index_2.len(),
                "table row {i} has {} values but index_2 has {} points",
                row.len(),
                self.index_2.len()
            );
        }
        Ok(())
    }
}

/// Fails unless `index` has at least two finite, strictly increasing points.
pub fn check_index(name: &str, index: &[f64]) -> Result<()> {
    ensure!(
        index.len() >= 2,
        "{name} has {} point(s) but at least 2 are needed",
        index.len()
    );
    if let Some(bad) = index.iter().find(|value| !value.is_finite()) {
        bail!("{name} contains {bad}");
    }
    for pair in index.windows(2) {
        ensure!(
            pair[0] < pair[1],
            "{name} is not strictly increasing ({} then {})",
            pair[0],
            pair[1]
        );
    }
    Ok(())
}

// Interval and position in it, clamped to the end intervals as OpenSTA does,
// so a point outside the axis extrapolates from the nearest interval.
fn locate(index: &[f64], x: f64) -> (usize, f64) {
    let last = index.len() - 1;
    let lower = if x <= index[0] {
        0
    } else if x >= index[last] {
        last - 1
    } else {
        index.partition_point(|&point| point <= x) - 1
    };
    let position = (x - index[lower]) / (index[lower + 1] - index[lower]);
    (lower, position)
}

/// Table lookup as OpenSTA does it: bilinear inside the grid, linear
/// extrapolation from the end intervals outside. Panics on a malformed table.
pub fn bilinear(table: &Table, x: f64, y: f64) -> f64 {
    if let Err(error) = table.check_shape() {
        panic!("bilinear lookup on a malformed table: {error:#}");
    }
    assert!(
        x.is_finite() && y.is_finite(),
        "bilinear lookup at a non-finite point ({x}, {y})"
    );

    let (i, dx) = locate(&table.index_1, x);
    let (j, dy) = locate(&table.index_2, y);
    let v = &table.values;
    (1.0 - dx) * (1.0 - dy) * v[i][j]
        + dx * (1.0 - dy) * v[i + 1][j]
        + dx * dy * v[i + 1][j + 1]
        + (1.0 - dx) * dy * v[i][j + 1]
}

/// Rounds to `digits` significant decimal digits.
pub fn round_significant(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let shift = digits - 1 - value.abs().log10().floor() as i32;

    // Scale by an exact power of ten so the result is the nearest double to the decimal
    if shift >= 0 {
        let scale = 10f64.powi(shift);
        (value * scale).round() / scale
    } else {
        let scale = 10f64.powi(-shift);
        (value / scale).round() * scale
    }
}

fn evaluate(model: &dyn Fn(f64, f64) -> f64, x: f64, y: f64) -> Result<f64> {
    let value = model(x, y);
    ensure!(
        value.is_finite(),
        "model gives {value} at input slew {x} ps, load {y} fF"
    );
    Ok(value)
}

fn fill(index_1: &[f64], index_2: &[f64], model: &dyn Fn(f64, f64) -> f64) -> Result<Table> {
    let mut values = Vec::with_capacity(index_1.len());
    for &x in index_1 {
        let row = index_2
            .iter()
            .map(|&y| evaluate(model, x, y))
            .collect::<Result<Vec<_>>>()?;
        values.push(row);
    }
    Ok(Table {
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
        values,
    })
}

fn fails(
    table: &Table,
    model: &dyn Fn(f64, f64) -> f64,
    fraction: f64,
    x: f64,
    y: f64,
) -> Result<bool> {
    let exact = evaluate(model, x, y)?;
    Ok((bilinear(table, x, y) - exact).abs() > fraction * bound_ps(exact))
}

// Intervals to split on each axis. A failing cell centre splits both of its
// intervals, but only when neither is already being split by an edge probe in
// the same pass: the next pass probes the smaller cells again, and this keeps a
// bend in one axis from adding points to the other.
fn probe(
    table: &Table,
    model: &dyn Fn(f64, f64) -> f64,
    fraction: f64,
) -> Result<[BTreeSet<usize>; 2]> {
    let (index_1, index_2) = (&table.index_1, &table.index_2);
    let mut failing = [BTreeSet::new(), BTreeSet::new()];

    // Edge midpoints along index_1
    for i in 0..index_1.len() - 1 {
        let x = 0.5 * (index_1[i] + index_1[i + 1]);
        for &y in index_2 {
            if fails(table, model, fraction, x, y)? {
                failing[0].insert(i);
                break;
            }
        }
    }

    // Edge midpoints along index_2
    for j in 0..index_2.len() - 1 {
        let y = 0.5 * (index_2[j] + index_2[j + 1]);
        for &x in index_1 {
            if fails(table, model, fraction, x, y)? {
                failing[1].insert(j);
                break;
            }
        }
    }

    // Cell centres
    let mut centres = Vec::new();
    for i in 0..index_1.len() - 1 {
        for j in 0..index_2.len() - 1 {
            if failing[0].contains(&i) || failing[1].contains(&j) {
                continue;
            }
            let x = 0.5 * (index_1[i] + index_1[i + 1]);
            let y = 0.5 * (index_2[j] + index_2[j + 1]);
            if fails(table, model, fraction, x, y)? {
                centres.push((i, j));
            }
        }
    }
    for (i, j) in centres {
        failing[0].insert(i);
        failing[1].insert(j);
    }

    Ok(failing)
}

/// Builds a table of `model` on the template grid and inserts interval
/// midpoints until every probe is within `fraction` of the accuracy bound.
/// Probes are the midpoint of every interval at every point of the other
/// axis, and the centre of every cell. Inserted points are rounded to 4
/// significant digits. Fails when more than `max_added` points would be needed.
pub fn refine(
    index_1: &[f64],
    index_2: &[f64],
    model: &dyn Fn(f64, f64) -> f64,
    fraction: f64,
    max_added: usize,
) -> Result<Table> {
    check_index("index_1", index_1).context("template grid")?;
    check_index("index_2", index_2).context("template grid")?;
    ensure!(
        fraction.is_finite() && fraction > 0.0,
        "refinement fraction must be positive, got {fraction}"
    );

    let mut axes = [index_1.to_vec(), index_2.to_vec()];
    let mut added = 0;
    loop {
        let table = fill(&axes[0], &axes[1], model)?;
        let failing = probe(&table, model, fraction)?;
        if failing.iter().all(BTreeSet::is_empty) {
            return Ok(table);
        }

        for (axis, intervals) in failing.iter().enumerate() {
            // Insert from the top down so lower interval numbers stay valid
            for &interval in intervals.iter().rev() {
                let index = &mut axes[axis];
                let (low, high) = (index[interval], index[interval + 1]);
                added += 1;
                ensure!(
                    added <= max_added,
                    "{} interval [{low}, {high}] still fails its probes after {max_added} added points",
                    AXIS_NAMES[axis]
                );

                let point = round_significant(0.5 * (low + high), 4);
                ensure!(
                    low < point && point < high,
                    "{} interval [{low}, {high}] fails its probes but is too narrow to split at 4 significant digits",
                    AXIS_NAMES[axis]
                );
                index.insert(interval + 1, point);
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Table {
        Table {
            index_1: vec![1.0, 2.0, 4.0],
            index_2: vec![10.0, 20.0, 40.0],
            values: vec![
                vec![1.0, 2.0, 4.0],
                vec![3.0, 7.0, 8.0],
                vec![5.0, 6.0, 11.0],
            ],
        }
    }

    fn close(actual: f64, expected: f64) {
        assert!(
            (actual - expected).abs() <= 1e-12 * expected.abs().max(1.0),
            "{actual} != {expected}"
        );
    }

    #[test]
    fn bilinear_inside_first_cell() {
        // dx = dy = 0.5, mean of 1, 2, 3, 7
        close(bilinear(&sample(), 1.5, 15.0), 3.25);
    }

    #[test]
    fn bilinear_last_interval_of_both_axes() {
        // dx = 0.25, dy = 0.75 in the cell 7, 8 / 6, 11
        // 0.1875 * 7 + 0.0625 * 6 + 0.1875 * 11 + 0.5625 * 8
        close(bilinear(&sample(), 2.5, 35.0), 8.25);
    }

    #[test]
    fn bilinear_extrapolates_off_grid_in_both_axes() {
        // x = 6 in [2, 4] gives dx = 2, y = 5 in [10, 20] gives dy = -0.5
        // -1.5 * 3 + 3 * 5 - 1 * 6 + 0.5 * 7
        close(bilinear(&sample(), 6.0, 5.0), 8.0);
        // x = 0 in [1, 2] gives dx = -1, y = 50 in [20, 40] gives dy = 1.5
        // -1 * 2 + 0.5 * 7 - 1.5 * 8 + 3 * 4
        close(bilinear(&sample(), 0.0, 50.0), 1.5);
    }

    #[test]
    fn bilinear_on_grid_points() {
        let table = sample();
        close(bilinear(&table, 1.0, 10.0), 1.0);
        close(bilinear(&table, 2.0, 20.0), 7.0);
        close(bilinear(&table, 4.0, 20.0), 6.0);
        close(bilinear(&table, 4.0, 40.0), 11.0);
        close(bilinear(&table, 1.0, 40.0), 4.0);
    }

    #[test]
    #[should_panic(expected = "malformed table")]
    fn bilinear_ragged_table_panics() {
        let mut table = sample();
        table.values[1].pop();
        bilinear(&table, 1.5, 15.0);
    }

    #[test]
    fn check_rejects_bad_tables() {
        let mut ragged = sample();
        ragged.values.pop();
        assert!(format!("{:#}", ragged.check().unwrap_err()).contains("rows"));

        let mut nan = sample();
        nan.values[2][1] = f64::NAN;
        assert!(format!("{:#}", nan.check().unwrap_err()).contains("NaN"));

        let mut unsorted = sample();
        unsorted.index_2 = vec![10.0, 40.0, 20.0];
        assert!(format!("{:#}", unsorted.check().unwrap_err()).contains("increasing"));

        assert!(sample().check().is_ok());
    }

    #[test]
    fn round_significant_keeps_four_digits() {
        assert_eq!(round_significant(1.11725, 4), 1.117);
        assert_eq!(round_significant(12345.0, 4), 12350.0);
        assert_eq!(round_significant(0.000123456, 4), 0.0001235);
        assert_eq!(round_significant(-3.45678, 4), -3.457);
        assert_eq!(round_significant(0.0, 4), 0.0);
    }

    const SLEW: [f64; 3] = [5.0, 20.0, 80.0];
    const LOAD: [f64; 4] = [1.0, 2.0, 4.0, 8.0];

    fn passes(table: &Table, model: &dyn Fn(f64, f64) -> f64) -> bool {
        probe(table, model, 0.4)
            .unwrap()
            .iter()
            .all(BTreeSet::is_empty)
    }

    #[test]
    fn bilinear_model_adds_no_point() {
        let model = |x: f64, y: f64| 3.0 + 0.5 * x + 2.0 * y + 0.01 * x * y;
        let table = refine(&SLEW, &LOAD, &model, 0.4, 10).unwrap();
        assert_eq!(table.index_1, SLEW);
        assert_eq!(table.index_2, LOAD);
        assert_eq!(table.values[2][3], 3.0 + 40.0 + 16.0 + 6.4);
    }

    // Bend at 2.5 fF, inside [2, 4]. Pass 1 fails at 3 (model 0, table 40 over
    // the base) and adds 3. Pass 2 fails at 2.5 in [2, 3] and adds 2.5. The
    // base and the slope in slew are linear, so index_1 keeps its points.
    fn bend(x: f64, y: f64) -> f64 {
        20.0 + 0.5 * x + 40.0 * (y - 2.5).abs()
    }

    #[test]
    fn bend_in_load_adds_points_only_around_it() {
        let table = refine(&SLEW, &LOAD, &bend, 0.4, 10).unwrap();
        assert_eq!(table.index_1, SLEW);
        assert_eq!(table.index_2, [1.0, 2.0, 2.5, 3.0, 4.0, 8.0]);
        assert_eq!(table.values[1][2], bend(20.0, 2.5));
        assert!(passes(&table, &bend));
    }

    #[test]
    fn bend_in_slew_adds_points_only_around_it() {
        let transposed = |x: f64, y: f64| bend(y * 10.0, x / 10.0);
        let table = refine(
            &[10.0, 20.0, 40.0, 80.0],
            &[0.5, 2.0, 8.0],
            &transposed,
            0.4,
            10,
        )
        .unwrap();
        assert_eq!(table.index_1, [10.0, 20.0, 25.0, 30.0, 40.0, 80.0]);
        assert_eq!(table.index_2, [0.5, 2.0, 8.0]);
        assert!(passes(&table, &transposed));
    }

    #[test]
    fn square_root_of_load_refines_the_small_loads() {
        let model = |x: f64, y: f64| 10.0 + 0.3 * x + 50.0 * y.sqrt();
        let load = [0.25, 1.0, 4.0, 16.0, 64.0];
        let table = refine(&SLEW, &load, &model, 0.4, 40).unwrap();
        assert_eq!(table.index_1, SLEW);
        assert!(load.iter().all(|point| table.index_2.contains(point)));
        assert!(table.index_2.len() > load.len());
        for point in &table.index_2 {
            assert_eq!(round_significant(*point, 4), *point);
        }
        assert!(passes(&table, &model));
        assert!(!passes(&fill(&SLEW, &load, &model).unwrap(), &model));
    }

    #[test]
    fn centre_only_failure_splits_both_axes() {
        // Zero on every grid line of the 2 x 2 grid, 10 at the centre
        let bump = |x: f64, y: f64| 100.0 + 10.0 * x * (10.0 - x) * y * (10.0 - y) / 625.0;
        let table = refine(&[0.0, 10.0], &[0.0, 10.0], &bump, 0.4, 40).unwrap();
        assert!(table.index_1.contains(&5.0));
        assert!(table.index_2.contains(&5.0));
        assert!(passes(&table, &bump));
    }

    #[test]
    fn inserted_point_is_rounded() {
        let model = |_x: f64, y: f64| 10.0 + 100.0 * (y - 1.1173).abs();
        let table = refine(&SLEW, &[1.0, 1.2346], &model, 0.4, 10).unwrap();
        assert_eq!(table.index_2, [1.0, 1.117, 1.2346]);
        assert_eq!(table.values[0][1], model(5.0, 1.117));
    }

    #[test]
    fn too_many_points_names_axis_and_interval() {
        let error = refine(&SLEW, &LOAD, &bend, 0.4, 1).unwrap_err().to_string();
        assert!(error.contains("index_2"), "{error}");
        assert!(error.contains("[2, 3]"), "{error}");
    }

    #[test]
    fn exactly_max_added_points_succeeds() {
        assert!(refine(&SLEW, &LOAD, &bend, 0.4, 2).is_ok());
    }

    #[test]
    fn narrow_interval_cannot_be_split() {
        let model = |_x: f64, y: f64| 1e6 * (y - 1.00005).abs();
        let error = refine(&SLEW, &[1.0, 1.0001], &model, 0.4, 10)
            .unwrap_err()
            .to_string();
        assert!(error.contains("too narrow"), "{error}");
    }

    #[test]
    fn bad_template_grid_fails() {
        let flat = |_x: f64, _y: f64| 1.0;
        let unsorted = refine(&[5.0, 80.0, 20.0], &LOAD, &flat, 0.4, 10).unwrap_err();
        assert!(format!("{unsorted:#}").contains("index_1 is not strictly increasing"));
        let short = refine(&SLEW, &[1.0], &flat, 0.4, 10).unwrap_err();
        assert!(format!("{short:#}").contains("index_2 has 1 point(s)"));
        let repeated = refine(&SLEW, &[1.0, 1.0], &flat, 0.4, 10).unwrap_err();
        assert!(format!("{repeated:#}").contains("increasing"));
        let empty = refine(&[], &LOAD, &flat, 0.4, 10).unwrap_err();
        assert!(format!("{empty:#}").contains("index_1 has 0 point(s)"));
    }

    #[test]
    fn bad_model_or_fraction_fails() {
        let hole = |x: f64, _y: f64| if x > 10.0 { f64::NAN } else { 1.0 };
        let error = refine(&SLEW, &LOAD, &hole, 0.4, 10)
            .unwrap_err()
            .to_string();
        assert!(error.contains("NaN"), "{error}");
        let flat = |_x: f64, _y: f64| 1.0;
        assert!(refine(&SLEW, &LOAD, &flat, 0.0, 10).is_err());
        assert!(refine(&SLEW, &LOAD, &flat, f64::NAN, 10).is_err());
    }
}
