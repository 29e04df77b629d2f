// Playback: the parameter file against fresh transistor runs at points the fit never saw.

use crate::cell::CellSpec;
use crate::edge::{error_over_bound, Edge};
use crate::flow::{self, JobKind};
use crate::kit::Corner;
use crate::params::{Fitted, ParamFile};
use crate::pool;
use crate::project::{Pending, Project};
use crate::record::{retried_points, slowest, PointSpec};
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

/// Extra points given with --points.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ExtraPoints {
    #[serde(rename = "point", default)]
    pub points: Vec<ExtraPoint>,
    #[serde(skip)]
    pub source: PathBuf,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ExtraPoint {
    pub cell: String,
    pub related: String,
    pub output: String,
    pub slew_ps: f64,
    pub load_ff: f64,
}

pub fn read_extra(path: &Path) -> Result<ExtraPoints> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read points file {}", path.display()))?;
    let mut extra: ExtraPoints =
        toml::from_str(&text).with_context(|| format!("points file {} does not parse", path.display()))?;
    extra.source = path.to_path_buf();
    for point in &extra.points {
        if !(point.slew_ps > 0.0 && point.load_ff > 0.0) {
            bail!("points file {}: {} ps, {} fF is not a positive point", path.display(), point.slew_ps, point.load_ff);
        }
    }
    Ok(extra)
}

/// Fails unless every extra point names an arc of the cells being run, with cell and pin names
/// compared exactly as the cell files spell them. `library` is the cell list of the limits file.
/// Entries are counted from 1 in the message, in the order of the file.
pub fn check_extra(extra: &ExtraPoints, cells: &[CellSpec], library: &[String]) -> Result<()> {
    let mut unmatched = Vec::new();
    for (index, point) in extra.points.iter().enumerate() {
        let reason = match cells.iter().find(|spec| spec.name == point.cell) {
            Some(spec) if spec.arcs.iter().any(|a| a.related == point.related && a.output == point.output) => continue,
            Some(spec) => {
                let arcs: Vec<String> = spec.arcs.iter().map(|a| a.id()).collect();
                format!("the cell has no such arc, its arcs are {}", arcs.join(", "))
            }
            None if library.contains(&point.cell) => {
                "the cell is in the library but not among the cells of this run".to_string()
            }
            None => "no cell of the library has this name".to_string(),
        };
        unmatched.push(format!(
            "[[point]] {} (cell {}, related {}, output {}): {reason}",
            index + 1,
            point.cell,
            point.related,
            point.output
        ));
    }
    if !unmatched.is_empty() {
        bail!("points file {} has points that match no arc: {}", extra.source.display(), unmatched.join("; "));
    }
    Ok(())
}

/// One compared point of one arc edge.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Compared {
    pub slew_ps: f64,
    pub load_ff: f64,
    pub simulated_delay_ps: f64,
    pub model_delay_ps: f64,
    pub simulated_slew_ps: f64,
    pub model_slew_ps: f64,
    pub delay_ratio: f64,
    pub slew_ratio: f64,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcVerdict {
    pub corner: String,
    pub cell: String,
    pub related: String,
    pub output: String,
    pub output_edge: Edge,
    pub in_library: bool,
    pub form: String,
    pub worst_ratio: f64,
    pub worst_what: String,
    pub worst_delay_ratio: f64,
    pub worst_slew_ratio: f64,
    pub passed: bool,
    /// Worst unseen error of each fit reported beside the written one.
    pub beside: Vec<(String, f64)>,
    pub points: Vec<Compared>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Report {
    pub check: String,
    pub bound: String,
    pub corners: Vec<String>,
    pub arcs: Vec<ArcVerdict>,
    pub failures: Vec<String>,
    pub passed: bool,
}

/// Model against simulation at one point, by the evaluation that the Liberty tables use too.
pub fn compare_point(
    delay: &Fitted,
    slew: &Fitted,
    cin: f64,
    tau: f64,
    (slew_ps, load_ff): (f64, f64),
    (simulated_delay, simulated_slew): (f64, f64),
) -> Compared {
    let model_delay = delay.model.evaluate(tau, cin, slew_ps, load_ff);
    let model_slew = slew.model.evaluate(tau, cin, slew_ps, load_ff);
    Compared {
        slew_ps,
        load_ff,
        simulated_delay_ps: simulated_delay,
        model_delay_ps: model_delay,
        simulated_slew_ps: simulated_slew,
        model_slew_ps: model_slew,
        delay_ratio: error_over_bound(simulated_delay, model_delay),
        slew_ratio: error_over_bound(simulated_slew, model_slew),
    }
}

/// Compares one arc edge; the worst point names the greatest error over the bound.
pub fn compare(points: &[Compared]) -> Result<(f64, String)> {
    if points.is_empty() {
        bail!("no points to compare");
    }
    let mut worst = -1.0;
    let mut what = String::new();
    for point in points {
        for (ratio, kind, simulated, model) in [
            (point.delay_ratio, "delay", point.simulated_delay_ps, point.model_delay_ps),
            (point.slew_ratio, "slew", point.simulated_slew_ps, point.model_slew_ps),
        ] {
            if !ratio.is_finite() {
                bail!("{kind} at {} ps, {} fF is not a finite comparison", point.slew_ps, point.load_ff);
            }
            if ratio > worst {
                worst = ratio;
                what = format!(
                    "{kind} at {} ps, {} fF: {:.3} ps simulated, {:.3} ps modelled",
                    point.slew_ps, point.load_ff, simulated, model
                );
            }
        }
    }
    Ok((worst, what))
}

pub fn playback(
    project: &Project,
    corners: &[Corner],
    cells: &[CellSpec],
    extra: Option<&ExtraPoints>,
    workers: usize,
) -> Result<Report> {
    // every input is read and checked before the first file is written
    if let Some(extra) = extra {
        check_extra(extra, cells, &project.limits.cells)?;
    }
    let kit = flow::read_kit(project, corners, cells)?;
    let mut files = corners
        .iter()
        .map(|corner| ParamFile::read(&project.params_file(&corner.name)))
        .collect::<Result<Vec<_>>>()?;
    for (corner, params) in corners.iter().zip(&files) {
        for spec in cells {
            for arc in &spec.arcs {
                let unseen = params
                    .arcs
                    .iter()
                    .filter(|a| a.cell == spec.name && a.related == arc.related && a.output == arc.output)
                    .map(|a| a.unseen_points.len());
                if unseen.clone().count() == 0 || unseen.min() == Some(0) {
                    bail!(
                        "{} {} at {}: the parameter file has no unseen points for this arc",
                        spec.name,
                        arc.id(),
                        corner.name
                    );
                }
            }
        }
    }
    let pending = project.pending()?;
    let prepared = flow::write_kit(project, &kit)?;

    let mut kinds = Vec::new();
    let mut jobs = Vec::new();
    for ((corner, params), prepared) in corners.iter().zip(&files).zip(&prepared) {
        let points_of = |spec: &CellSpec, arc: &crate::cell::ArcSpec| {
            let mut points: Vec<PointSpec> = params
                .arcs
                .iter()
                .find(|a| a.cell == spec.name && a.related == arc.related && a.output == arc.output)
                .map(|a| a.unseen_points.iter().map(|p| PointSpec { slew_ps: p[0], load_ff: p[1] }).collect())
                .unwrap_or_default();
            if let Some(extra) = extra {
                for point in &extra.points {
                    if point.cell == spec.name && point.related == arc.related && point.output == arc.output {
                        points.push(PointSpec { slew_ps: point.slew_ps, load_ff: point.load_ff });
                    }
                }
            }
            points
        };
        for (kind, job) in flow::corner_jobs(project, "playback", corner, cells, prepared, &points_of, false)? {
            kinds.push(kind);
            jobs.push(job);
        }
    }
    let results = pool::run(jobs, workers, &pool::current_exe()?, "playback")?;

    let mut verdicts = Vec::new();
    for (kind, result) in kinds.iter().zip(&results) {
        let JobKind::Arc { cell, corner, related, output } = kind else { continue };
        let params = files
            .iter_mut()
            .find(|p| p.corner == *corner)
            .ok_or_else(|| anyhow!("no parameter file for {corner}"))?;
        let tau = params.tau_ps;
        for edge in [Edge::Rise, Edge::Fall] {
            let arc = params
                .arcs
                .iter_mut()
                .find(|a| a.cell == *cell && a.related == *related && a.output == *output && a.output_edge == edge)
                .ok_or_else(|| anyhow!("{cell} {related}->{output} {edge} is not in the parameter file of {corner}"))?;
            let mut compared = Vec::new();
            for record in &result.points {
                let measured = slowest(&record.edges, edge)
                    .with_context(|| format!("{cell} at {corner}, {} ps, {} fF", record.slew_ps, record.load_ff))?;
                let simulated = (measured.delay_ps, measured.slew_ps);
                compared.push(compare_point(&arc.delay, &arc.slew, arc.cin_ff, tau, (record.slew_ps, record.load_ff), simulated));
            }
            let (worst, what) = compare(&compared)?;
            arc.worst_unseen_ratio = Some(worst);
            arc.retried_unseen_points = Some(retried_points(&result.points));
            let worst_of = |ratio: fn(&Compared) -> f64| compared.iter().map(ratio).fold(f64::NEG_INFINITY, f64::max);
            let (worst_delay, worst_slew) = (worst_of(|c| c.delay_ratio), worst_of(|c| c.slew_ratio));

            // the fits beside, on the same simulated points
            let mut beside = Vec::new();
            for other in arc.beside.iter_mut() {
                let ratios: Vec<Compared> = compared
                    .iter()
                    .map(|point| {
                        let simulated = (point.simulated_delay_ps, point.simulated_slew_ps);
                        compare_point(&other.delay, &other.slew, arc.cin_ff, tau, (point.slew_ps, point.load_ff), simulated)
                    })
                    .collect();
                let (other_worst, _) = compare(&ratios).with_context(|| format!("{} beside", other.fit))?;
                other.worst_unseen_ratio = Some(other_worst);
                beside.push((other.fit.clone(), other_worst));
            }
            verdicts.push(ArcVerdict {
                corner: corner.clone(),
                cell: cell.clone(),
                related: related.clone(),
                output: output.clone(),
                output_edge: edge,
                in_library: !pending.cell_left_out(cell, corner)
                    && !pending.arc_left_out(cell, corner, &format!("{related}-{output}")),
                form: arc.delay.model.form().name().into(),
                worst_ratio: worst,
                worst_what: what,
                worst_delay_ratio: worst_delay,
                worst_slew_ratio: worst_slew,
                passed: worst <= 1.0,
                beside,
                points: compared,
            });
        }
    }
    for params in &files {
        params.write(&project.params_file(&params.corner))?;
    }

    let failures = judge(&verdicts, corners, cells, &pending);

    Ok(Report {
        check: "playback".into(),
        bound: "max(5 %, 2 ps)".into(),
        corners: corners.iter().map(|c| c.name.clone()).collect(),
        passed: failures.is_empty(),
        arcs: verdicts,
        failures,
    })
}

/// Failures of a playback run: a miss of an arc in the library, and a cell or arc that
/// signoff/pending leaves out but that passes every point, so that its row is removed.
pub fn judge(verdicts: &[ArcVerdict], corners: &[Corner], cells: &[CellSpec], pending: &Pending) -> Vec<String> {
    let mut failures = Vec::new();
    for corner in corners {
        for spec in cells {
            let of_cell: Vec<&ArcVerdict> =
                verdicts.iter().filter(|v| v.corner == corner.name && v.cell == spec.name).collect();
            if of_cell.is_empty() {
                continue;
            }
            for verdict in of_cell.iter().filter(|v| !v.passed && v.in_library) {
                failures.push(format!(
                    "{} {}->{} {} at {}: worst {:.2} of the bound ({}), and the arc is in the library",
                    verdict.cell, verdict.related, verdict.output, verdict.output_edge, verdict.corner,
                    verdict.worst_ratio, verdict.worst_what
                ));
            }
            if pending.cell_left_out(&spec.name, &corner.name) && of_cell.iter().all(|v| v.passed) {
                failures.push(format!(
                    "{} at {} passes every unseen point but is listed as left out; remove its pending row",
                    spec.name, corner.name
                ));
            }
            for arc in &spec.arcs {
                let id = format!("{}-{}", arc.related, arc.output);
                let edges: Vec<&&ArcVerdict> =
                    of_cell.iter().filter(|v| v.related == arc.related && v.output == arc.output).collect();
                if pending.arc_left_out(&spec.name, &corner.name, &id) && !edges.is_empty() && edges.iter().all(|v| v.passed) {
                    failures.push(format!(
                        "{} {id} at {} passes every unseen point but is listed as left out; remove its pending row",
                        spec.name, corner.name
                    ));
                }
            }
        }
    }
    failures
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(delay: (f64, f64), slew: (f64, f64)) -> Compared {
        Compared {
            slew_ps: 10.0,
            load_ff: 1.44,
            simulated_delay_ps: delay.0,
            model_delay_ps: delay.1,
            simulated_slew_ps: slew.0,
            model_slew_ps: slew.1,
            delay_ratio: error_over_bound(delay.0, delay.1),
            slew_ratio: error_over_bound(slew.0, slew.1),
        }
    }

    #[test]
    fn worst_point_either_order() {
        let small = point((100.0, 101.0), (50.0, 50.5));
        let large = point((100.0, 106.0), (50.0, 50.0));
        let (first, _) = compare(&[large.clone(), small.clone()]).unwrap();
        let (last, what) = compare(&[small, large]).unwrap();
        assert_eq!(first, last);
        assert!((last - 6.0 / 5.0).abs() < 1e-12);
        assert!(what.starts_with("delay"));
    }

    #[test]
    fn slew_can_be_the_worst() {
        let compared = [point((100.0, 100.0), (50.0, 53.0))];
        let (worst, what) = compare(&compared).unwrap();
        assert!((worst - 3.0 / 2.5).abs() < 1e-12);
        assert!(what.starts_with("slew"));
    }

    #[test]
    fn empty_or_garbled_fails() {
        assert!(compare(&[]).is_err());
        let mut bad = point((100.0, 100.0), (50.0, 50.0));
        bad.delay_ratio = f64::NAN;
        assert!(compare(&[bad]).is_err());
    }

    #[test]
    fn extra_points_file() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/playback");
        let extra = read_extra(&dir.join("points.toml")).unwrap();
        assert_eq!(extra.points.len(), 2);
        assert!(read_extra(&dir.join("points_negative.toml")).is_err());
        assert!(read_extra(&dir.join("points_garbled.toml")).is_err());
        assert!(read_extra(&dir.join("no_such_file.toml")).is_err());
    }

    // extra points against the cells of a run
    fn run_cells(names: &[&str]) -> (Vec<CellSpec>, Vec<String>) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let limits = crate::kit::read_limits(&root.join(crate::project::LIMITS_FILE)).unwrap();
        let cells = names.iter().map(|name| crate::cell::load(&root.join("cells"), name).unwrap()).collect();
        (cells, limits.cells)
    }

    fn extra_error(case: &str, names: &[&str]) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/playback").join(case);
        let extra = read_extra(&path).unwrap();
        let (cells, library) = run_cells(names);
        let error = check_extra(&extra, &cells, &library).unwrap_err();
        let message = format!("{error:#}");
        assert!(message.contains(case), "{message}");
        message
    }

    #[test]
    fn matching_points_pass() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/playback/points.toml");
        let extra = read_extra(&path).unwrap();
        let (cells, library) = run_cells(&["DFFHQNx1_ASAP7_75t_R"]);
        check_extra(&extra, &cells, &library).unwrap();
    }

    #[test]
    fn cell_without_suffix_fails() {
        let message = extra_error("points_wrong_cell.toml", &["INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]);
        assert!(message.contains("[[point]] 2 (cell DFFHQNx1, related CLK, output QN)"), "{message}");
        assert!(message.contains("no cell of the library"), "{message}");
        assert!(!message.contains("[[point]] 1"), "{message}");
    }

    #[test]
    fn lower_case_pin_fails() {
        let message = extra_error("points_lower_pin.toml", &["DFFHQNx1_ASAP7_75t_R"]);
        assert!(message.contains("[[point]] 1 (cell DFFHQNx1_ASAP7_75t_R, related clk, output QN)"), "{message}");
        assert!(message.contains("CLK->QN"), "{message}");
    }

    #[test]
    fn unknown_output_pin_fails() {
        let message = extra_error("points_wrong_output.toml", &["DFFHQNx1_ASAP7_75t_R"]);
        assert!(message.contains("[[point]] 1 (cell DFFHQNx1_ASAP7_75t_R, related CLK, output Q)"), "{message}");
    }

    #[test]
    fn library_cell_outside_the_run_fails() {
        let message = extra_error("points_inverter.toml", &["DFFHQNx1_ASAP7_75t_R"]);
        assert!(message.contains("[[point]] 1 (cell INVx1_ASAP7_75t_R, related A, output Y)"), "{message}");
        assert!(message.contains("not among the cells of this run"), "{message}");

        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/playback/points_inverter.toml");
        let (cells, library) = run_cells(&["INVx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]);
        check_extra(&read_extra(&path).unwrap(), &cells, &library).unwrap();
    }

    fn verdict(related: &str, edge: Edge, worst: f64, in_library: bool) -> ArcVerdict {
        ArcVerdict {
            corner: "tt".into(),
            cell: "DHLx2_ASAP7_75t_R".into(),
            related: related.into(),
            output: "Q".into(),
            output_edge: edge,
            in_library,
            form: "shielded".into(),
            worst_ratio: worst,
            worst_what: "delay".into(),
            worst_delay_ratio: worst,
            worst_slew_ratio: 0.0,
            passed: worst <= 1.0,
            beside: Vec::new(),
            points: Vec::new(),
        }
    }

    fn judged(rows: &str, verdicts: &[ArcVerdict]) -> Vec<String> {
        let (cells, _) = run_cells(&["DHLx2_ASAP7_75t_R"]);
        let limits = crate::kit::read_limits(&Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::project::LIMITS_FILE)).unwrap();
        let corners = vec![limits.corner("tt").unwrap().clone()];
        judge(verdicts, &corners, &cells, &Pending::parse(rows).unwrap())
    }

    #[test]
    fn arc_in_the_library_fails_just_past_the_bound() {
        let listed = "arc:DHLx2_ASAP7_75t_R/tt/D-Q  left out\n";
        let passing = [verdict("CLK", Edge::Rise, 0.3, true), verdict("D", Edge::Rise, 1.0, true)];
        assert!(judged("", &passing).is_empty());
        let missing = [verdict("CLK", Edge::Rise, 0.3, true), verdict("D", Edge::Rise, 1.001, true)];
        let failures = judged("", &missing);
        assert_eq!(failures.len(), 1);
        assert!(failures[0].contains("D->Q rise at tt"), "{failures:?}");

        // the same miss, left out and listed
        let left_out = [verdict("CLK", Edge::Rise, 0.3, true), verdict("D", Edge::Rise, 1.001, false), verdict("D", Edge::Fall, 0.2, false)];
        assert!(judged(listed, &left_out).is_empty());
    }

    #[test]
    fn listed_arc_that_passes_fails() {
        let listed = "arc:DHLx2_ASAP7_75t_R/tt/D-Q  left out\n";
        let both_pass = [verdict("D", Edge::Rise, 0.4, false), verdict("D", Edge::Fall, 0.9, false)];
        let failures = judged(listed, &both_pass);
        assert_eq!(failures.len(), 1);
        assert!(failures[0].contains("D-Q at tt passes every unseen point"), "{failures:?}");

        // one edge still misses, in either order
        for verdicts in [
            [verdict("D", Edge::Rise, 1.2, false), verdict("D", Edge::Fall, 0.9, false)],
            [verdict("D", Edge::Fall, 0.9, false), verdict("D", Edge::Rise, 1.2, false)],
        ] {
            assert!(judged(listed, &verdicts).is_empty());
        }
    }
}
