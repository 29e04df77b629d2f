// Our fit set against a full 7 by 7 grid of the same cells, in CPU time and in error.

use crate::cell::{ArcSpec, CellSpec};
use crate::edge::Edge;
use crate::fit::{self, Form, Model, Point};
use crate::flow::{self, Prepared};
use crate::grid::{self, Table};
use crate::kit::{Corner, KitHeader};
use crate::ladder::RUNGS;
use crate::mismatch::{self, batch};
use crate::ngspice::session::ERROR_PATTERNS;
use crate::params::ParamFile;
use crate::pool;
use crate::project::Project;
use crate::record::{self, EdgeRecord, PointSpec};
use crate::stimulus::{self, Job, Window};
use anyhow::{anyhow, bail, Context, Result};
use serde::Serialize;
use std::path::{Path, PathBuf};

pub const CELLS: [&str; 2] = ["DFFHQNx1_ASAP7_75t_R", "SDFHx2_ASAP7_75t_R"];
pub const CORNER: &str = "tt";

/// Points of each template axis.
pub const GRID_SIDE: usize = 7;

/// `ngspice -b` processes at once, to leave the other cores of a shared machine alone.
pub const BATCH_JOBS: usize = 3;

/// A subset of the template grid by index into its axes.
#[derive(Clone, Copy, Debug)]
pub struct Subset {
    pub name: &'static str,
    pub slews: &'static [usize],
    pub loads: &'static [usize],
}

/// Both subsets span each axis from its first point to its last.
pub const SUBSETS: [Subset; 2] = [
    Subset { name: "3x3", slews: &[0, 3, 6], loads: &[0, 3, 6] },
    Subset { name: "3x4", slews: &[0, 3, 6], loads: &[0, 2, 4, 6] },
];

/// User and system time of the finished child processes, in seconds. A child counts once it
/// has been waited for, so a difference taken around a run covers exactly its processes.
pub fn children_cpu_seconds() -> Result<f64> {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    if unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage) } != 0 {
        bail!("getrusage failed: {}", std::io::Error::last_os_error());
    }
    Ok(usage.ru_utime.tv_sec as f64 + usage.ru_utime.tv_usec as f64 * 1e-6
        + usage.ru_stime.tv_sec as f64
        + usage.ru_stime.tv_usec as f64 * 1e-6)
}

// points and subsets

/// Slews and loads of the cell's template, the loads scaled as the Liberty writes them.
pub fn template_axes(header: &KitHeader, spec: &CellSpec) -> Result<(Vec<f64>, Vec<f64>)> {
    let template = header
        .template(&spec.template)
        .ok_or_else(|| anyhow!("{}: template {} is not in the kit header", spec.name, spec.template))?;
    let loads = template
        .index_2
        .as_ref()
        .map(|loads| spec.scaled_loads(loads))
        .ok_or_else(|| anyhow!("template {} has no index_2", template.name))?;
    let slews = template.index_1.clone();
    if slews.len() != GRID_SIDE || loads.len() != GRID_SIDE {
        bail!("template {} is {} by {}, not {GRID_SIDE} by {GRID_SIDE}", template.name, slews.len(), loads.len());
    }
    grid::check_index("index_1", &slews)?;
    grid::check_index("index_2", &loads)?;
    Ok((slews, loads))
}

fn pick(axis: &[f64], indices: &[usize], what: &str) -> Result<Vec<f64>> {
    indices
        .iter()
        .map(|&index| axis.get(index).copied().ok_or_else(|| anyhow!("{what} index {index} is past the {} points of the axis", axis.len())))
        .collect()
}

/// The points of a subset, slew after slew as record::grid orders them.
pub fn subset_points(slews: &[f64], loads: &[f64], subset: &Subset) -> Result<Vec<PointSpec>> {
    Ok(record::grid(&pick(slews, subset.slews, "slew")?, &pick(loads, subset.loads, "load")?))
}

fn same_point(first: &PointSpec, second: &PointSpec) -> bool {
    first.slew_ps == second.slew_ps && first.load_ff == second.load_ff
}

/// The grid points that are not in `excluded`.
pub fn outside(grid: &[PointSpec], excluded: &[PointSpec]) -> Vec<PointSpec> {
    grid.iter().filter(|point| !excluded.iter().any(|other| same_point(point, other))).copied().collect()
}

// measured values

/// Delay and output slew of one output edge at one point, both from the slowest side state.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct EdgePoint {
    pub slew_ps: f64,
    pub load_ff: f64,
    pub delay_ps: f64,
    pub output_slew_ps: f64,
    pub side: String,
}

impl EdgePoint {
    fn spec(&self) -> PointSpec {
        PointSpec { slew_ps: self.slew_ps, load_ff: self.load_ff }
    }
}

/// The edge of the slowest side state at a point, as a table without `when` holds it.
pub fn edge_point(point: &PointSpec, edges: &[EdgeRecord], output_edge: Edge) -> Result<EdgePoint> {
    let slowest = record::slowest(edges, output_edge).with_context(|| format!("{} ps, {} fF", point.slew_ps, point.load_ff))?;
    Ok(EdgePoint {
        slew_ps: point.slew_ps,
        load_ff: point.load_ff,
        delay_ps: slowest.delay_ps,
        output_slew_ps: slowest.slew_ps,
        side: slowest.side.clone(),
    })
}

/// The edges of one batch run, one for each window of its plan, from its .meas values in seconds.
pub fn window_edges(windows: &[Window], delays: &[f64], slews: &[f64]) -> Result<Vec<EdgeRecord>> {
    if delays.len() != windows.len() || slews.len() != windows.len() {
        bail!("{} delays and {} slews for {} windows", delays.len(), slews.len(), windows.len());
    }
    Ok(windows
        .iter()
        .zip(delays.iter().zip(slews))
        .map(|(window, (delay, slew))| EdgeRecord {
            input_edge: window.edge.input_edge,
            output_edge: window.edge.output_edge,
            delay_ps: delay * 1e12,
            slew_ps: slew * 1e12,
            side: window.side.clone(),
        })
        .collect())
}

/// The measured points at `wanted`, in its order. Every wanted point must be there once.
pub fn at_points(points: &[EdgePoint], wanted: &[PointSpec]) -> Result<Vec<EdgePoint>> {
    wanted
        .iter()
        .map(|spec| {
            let mut found = points.iter().filter(|point| same_point(&point.spec(), spec));
            match (found.next(), found.next()) {
                (Some(point), None) => Ok(point.clone()),
                (None, _) => bail!("no measurement at {} ps, {} fF", spec.slew_ps, spec.load_ff),
                (Some(_), Some(_)) => bail!("two measurements at {} ps, {} fF", spec.slew_ps, spec.load_ff),
            }
        })
        .collect()
}

// errors

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Quantity {
    Delay,
    Slew,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
        }
    }

    fn of(self, point: &EdgePoint) -> f64 {
        match self {
            Quantity::Delay => point.delay_ps,
            Quantity::Slew => point.output_slew_ps,
        }
    }
}

/// The greatest error over max(5 %, 2 ps) of a prediction, and where it lies.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Worst {
    pub ratio: f64,
    pub output_edge: Edge,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub simulated_ps: f64,
    pub predicted_ps: f64,
}

impl Worst {
    /// The greater of two, the first on a tie.
    pub fn max(self, other: Worst) -> Worst {
        if other.ratio > self.ratio {
            other
        } else {
            self
        }
    }
}

/// Worst of each quantity, delay and output slew.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Errors {
    pub delay: Worst,
    pub slew: Worst,
}

impl Errors {
    pub fn max(self, other: Errors) -> Errors {
        Errors { delay: self.delay.max(other.delay), slew: self.slew.max(other.slew) }
    }
}

/// Worst error of `predict` against the simulated points, the first point on a tie.
pub fn worst(output_edge: Edge, points: &[EdgePoint], quantity: Quantity, predict: impl Fn(&EdgePoint) -> f64) -> Result<Worst> {
    let simulated: Vec<f64> = points.iter().map(|point| quantity.of(point)).collect();
    let predicted: Vec<f64> = points.iter().map(&predict).collect();
    let miss = fit::worst(&simulated, &predicted)?;
    let point = &points[miss.index];
    Ok(Worst {
        ratio: miss.ratio,
        output_edge,
        slew_ps: point.slew_ps,
        load_ff: point.load_ff,
        simulated_ps: simulated[miss.index],
        predicted_ps: predicted[miss.index],
    })
}

/// Shielded fits of delay and output slew, tau and Cin as in the parameter file.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Fitted {
    pub delay: Model,
    pub slew: Model,
}

impl Fitted {
    pub fn on(points: &[EdgePoint], tau: f64, cin: f64) -> Result<Fitted> {
        let fit = |quantity: Quantity| {
            let inputs: Vec<Point> =
                points.iter().map(|point| Point { slew: point.slew_ps, load: point.load_ff, value: quantity.of(point) }).collect();
            fit::fit_arc(&inputs, tau, cin, Form::Shielded).map(|fitted| fitted.model)
        };
        Ok(Fitted { delay: fit(Quantity::Delay).context("delay")?, slew: fit(Quantity::Slew).context("slew")? })
    }

    pub fn errors(&self, output_edge: Edge, points: &[EdgePoint], tau: f64, cin: f64) -> Result<Errors> {
        let model = |model: Model| move |point: &EdgePoint| model.evaluate(tau, cin, point.slew_ps, point.load_ff);
        Ok(Errors {
            delay: worst(output_edge, points, Quantity::Delay, model(self.delay))?,
            slew: worst(output_edge, points, Quantity::Slew, model(self.slew))?,
        })
    }
}

/// Delay and slew tables of one output edge from its grid points, in the order of record::grid.
pub fn tables(slews: &[f64], loads: &[f64], points: &[EdgePoint]) -> Result<(Table, Table)> {
    let ordered = at_points(points, &record::grid(slews, loads))?;
    let table = |quantity: Quantity| {
        let values = ordered.chunks(loads.len()).map(|row| row.iter().map(|point| quantity.of(point)).collect()).collect();
        let table = Table { index_1: slews.to_vec(), index_2: loads.to_vec(), values };
        table.check().map(|_| table)
    };
    Ok((table(Quantity::Delay)?, table(Quantity::Slew)?))
}

/// Worst error of bilinear lookup in the two tables, as OpenSTA reads them.
pub fn table_errors(output_edge: Edge, (delays, slews): &(Table, Table), points: &[EdgePoint]) -> Result<Errors> {
    Ok(Errors {
        delay: worst(output_edge, points, Quantity::Delay, |point| grid::bilinear(delays, point.slew_ps, point.load_ff))?,
        slew: worst(output_edge, points, Quantity::Slew, |point| grid::bilinear(slews, point.slew_ps, point.load_ff))?,
    })
}

/// The session's fit-set points against the batch grid's at the points both ran.
#[derive(Clone, Debug, PartialEq, Serialize)]
pub struct Agreement {
    pub points: usize,
    pub largest_delay_ps: f64,
    pub largest_slew_ps: f64,
    pub failures: Vec<String>,
}

/// Compares every session point that the batch ran too, by the mismatch check's bound of
/// max(0.1 %, 0.05 ps), so that both methods are known to simulate the same circuit.
pub fn agreement(output_edge: Edge, session: &[EdgePoint], batch: &[EdgePoint]) -> Agreement {
    let mut found = Agreement { points: 0, largest_delay_ps: 0.0, largest_slew_ps: 0.0, failures: Vec::new() };
    for own in session {
        let Some(other) = batch.iter().find(|other| same_point(&own.spec(), &other.spec())) else { continue };
        found.points += 1;
        for (quantity, largest) in [(Quantity::Delay, &mut found.largest_delay_ps), (Quantity::Slew, &mut found.largest_slew_ps)] {
            let (value, batch_value) = (quantity.of(own), quantity.of(other));
            let difference = (value - batch_value).abs();
            if !(difference <= *largest) {
                *largest = difference;
            }
            if !mismatch::sample_agrees(value, batch_value) {
                found.failures.push(format!(
                    "{output_edge} {} at {} ps, {} fF: {value:.4} ps in session ({}) against {batch_value:.4} ps in batch ({})",
                    quantity.name(),
                    own.slew_ps,
                    own.load_ff,
                    own.side,
                    other.side
                ));
            }
        }
    }
    found
}

// one cell

#[derive(Clone, Debug, Serialize)]
pub struct SubsetErrors {
    pub subset: String,
    pub slew_indices: Vec<usize>,
    pub load_indices: Vec<usize>,
    pub fitted: Fitted,
    pub unseen: Errors,
}

#[derive(Clone, Debug, Serialize)]
pub struct EdgeReport {
    pub output_edge: Edge,
    pub input_edge: Edge,
    pub cin_ff: f64,
    pub fitted: Fitted,
    pub fit_unseen: Errors,
    pub fit_rest_of_grid: Errors,
    pub rest_of_grid_points: usize,
    pub table_unseen: Errors,
    pub subsets: Vec<SubsetErrors>,
    pub session_against_batch: Agreement,
    pub fit_points: Vec<EdgePoint>,
    pub grid_points: Vec<EdgePoint>,
    pub unseen_points: Vec<EdgePoint>,
}

#[derive(Clone, Debug, Serialize)]
pub struct CellReport {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub tau_ps: f64,
    pub parameters: PathBuf,
    pub fit_set_points: usize,
    pub fit_set_cpu_seconds: f64,
    pub grid_slews_ps: Vec<f64>,
    pub grid_loads_ff: Vec<f64>,
    pub grid_points: usize,
    pub grid_cpu_seconds: f64,
    pub grid_jobs: usize,
    pub fit_set_rung: usize,
    pub grid_rung: usize,
    pub grid_rung_cpu_seconds: Vec<f64>,
    pub grid_rung_failures: Vec<String>,
    pub unseen_rung: usize,
    pub cpu_ratio: f64,
    pub serving_rung_cpu_ratio: f64,
    pub unseen_points: usize,
    pub edges: Vec<EdgeReport>,
}

impl CellReport {
    /// The worst of one figure over both output edges.
    pub fn worst(&self, figure: impl Fn(&EdgeReport) -> &Errors) -> Option<Errors> {
        self.edges.iter().map(|edge| figure(edge).clone()).reduce(Errors::max)
    }

    pub fn worst_subset(&self, index: usize) -> Option<Errors> {
        self.edges.iter().filter_map(|edge| edge.subsets.get(index).map(|subset| subset.unseen.clone())).reduce(Errors::max)
    }
}

/// One output edge's measurements: the fit set from the session, the grid and the unseen points
/// from batch decks.
pub struct Measured {
    pub fit: Vec<EdgePoint>,
    pub grid: Vec<EdgePoint>,
    pub unseen: Vec<EdgePoint>,
}

/// Every figure of one output edge.
pub fn judge_edge(
    (output_edge, input_edge): (Edge, Edge),
    tau: f64,
    cin: f64,
    (slews, loads): (&[f64], &[f64]),
    measured: Measured,
) -> Result<EdgeReport> {
    let Measured { fit: fit_points, grid: grid_points, unseen: unseen_points } = measured;
    let fitted = Fitted::on(&fit_points, tau, cin).context("fit of the fit set")?;
    let fit_unseen = fitted.errors(output_edge, &unseen_points, tau, cin)?;
    let fit_specs: Vec<PointSpec> = fit_points.iter().map(EdgePoint::spec).collect();
    let rest_of_grid = at_points(&grid_points, &outside(&record::grid(slews, loads), &fit_specs))?;
    let fit_rest_of_grid = fitted.errors(output_edge, &rest_of_grid, tau, cin)?;
    let table_unseen = table_errors(output_edge, &tables(slews, loads, &grid_points)?, &unseen_points)?;

    let mut subsets = Vec::new();
    for subset in &SUBSETS {
        let points = at_points(&grid_points, &subset_points(slews, loads, subset)?)?;
        let fitted = Fitted::on(&points, tau, cin).with_context(|| format!("fit of the {} subset", subset.name))?;
        subsets.push(SubsetErrors {
            subset: subset.name.into(),
            slew_indices: subset.slews.to_vec(),
            load_indices: subset.loads.to_vec(),
            unseen: fitted.errors(output_edge, &unseen_points, tau, cin)?,
            fitted,
        });
    }

    Ok(EdgeReport {
        output_edge,
        input_edge,
        cin_ff: cin,
        session_against_batch: agreement(output_edge, &fit_points, &grid_points),
        fitted,
        fit_unseen,
        fit_rest_of_grid,
        rest_of_grid_points: rest_of_grid.len(),
        table_unseen,
        subsets,
        fit_points,
        grid_points,
        unseen_points,
    })
}

/// The parameter file of the bench's corner, which `make` writes.
pub fn read_params(project: &Project) -> Result<(PathBuf, ParamFile)> {
    let path = project.params_file(CORNER);
    if !path.is_file() {
        bail!("{} is missing; run `make` first, which fits tau and every Cin the bench takes", path.display());
    }
    let params = ParamFile::read(&path)?;
    Ok((path, params))
}

fn only_arc(spec: &CellSpec) -> Result<&ArcSpec> {
    match spec.arcs.as_slice() {
        [arc] => Ok(arc),
        arcs => bail!("{} has {} arcs, and the bench compares one arc a cell", spec.name, arcs.len()),
    }
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).with_context(|| format!("cannot make {} absolute", path.display()))
}

/// Writes one batch deck a point under `dir` at `rung` and returns the decks with their plans.
fn write_decks(dir: &Path, deck: &str, job: &Job, points: &[PointSpec], rung: usize) -> Result<Vec<(PathBuf, stimulus::Plan)>> {
    let mut decks = Vec::new();
    for point in points {
        let folder = dir.join(format!("rung{rung}")).join(format!("{}ps_{}fF", point.slew_ps, point.load_ff));
        std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
        let plan = stimulus::plan(job, point, rung)?;
        let path = folder.join("deck.sp");
        std::fs::write(&path, batch::batch_deck_with_slews(deck, &plan, &job.thresholds, job.vdd, &job.osdi)?)?;
        decks.push((path, plan));
    }
    Ok(decks)
}

/// The first error that ngspice wrote to a log, from its pattern on. The tail that a failed
/// run's own error quotes holds only ngspice's memory figures.
pub fn first_error(log: &str) -> Option<&str> {
    log.lines().find_map(|line| ERROR_PATTERNS.iter().filter_map(|pattern| line.find(pattern)).min().map(|at| line[at..].trim()))
}

/// Runs the decks at most BATCH_JOBS at once and returns the edges of every point. A run or
/// .meas that fails fails the whole set.
fn run_points(label: &str, points: &[PointSpec], decks: &[(PathBuf, stimulus::Plan)]) -> Result<Vec<Vec<EdgeRecord>>> {
    let paths: Vec<PathBuf> = decks.iter().map(|(path, _)| path.clone()).collect();
    eprintln!("{label}: {} decks, {} at once", paths.len(), BATCH_JOBS);
    let outputs = batch::run_decks(&paths, BATCH_JOBS);

    let mut edges = Vec::new();
    for ((output, (path, plan)), point) in outputs.into_iter().zip(decks).zip(points) {
        let measured = output.and_then(|stdout| {
            let count = plan.windows.len();
            window_edges(&plan.windows, &batch::parse_meas(&stdout, count)?, &batch::parse_slews(&stdout, count)?)
        });
        let measured = measured
            .map_err(|error| {
                let log = std::fs::read_to_string(path.with_extension("log")).unwrap_or_default();
                match first_error(&log) {
                    Some(cause) => error.context(format!("ngspice: {cause}")),
                    None => error,
                }
            })
            .with_context(|| format!("{label} point {} ps, {} fF ({})", point.slew_ps, point.load_ff, path.display()))?;
        edges.push(measured);
    }
    Ok(edges)
}

/// A set of batch decks after the ladder: its edges, the CPU seconds of each rung it ran, failed
/// rungs first, and the rung that served it.
struct SetRun {
    edges: Vec<Vec<EdgeRecord>>,
    rung_cpu: Vec<f64>,
    rung: usize,
    failures: Vec<String>,
}

/// Runs a set of points as our sweep runs an arc: when any point fails, the whole set is run
/// again at the next rung, so one table holds one solver setting.
fn run_set(label: &str, dir: &Path, deck: &str, job: &Job, points: &[PointSpec]) -> Result<SetRun> {
    let mut rung_cpu = Vec::new();
    let mut failures = Vec::new();
    for rung in 0..RUNGS.len() {
        let decks = write_decks(dir, deck, job, points, rung)?;
        let before = children_cpu_seconds()?;
        let outcome = run_points(label, points, &decks);
        rung_cpu.push(children_cpu_seconds()? - before);
        match outcome {
            Ok(edges) => return Ok(SetRun { edges, rung_cpu, rung, failures }),
            Err(error) => {
                eprintln!("{label}: rung {rung} ({}) failed, the whole set runs again at the next: {error:#}", RUNGS[rung]);
                failures.push(format!("rung {rung}: {error:#}"));
            }
        }
    }
    bail!("{label}: every rung failed:\n{}", failures.join("\n"))
}

/// Runs one cell's fit set in a worker, its template grid and its unseen points as batch decks,
/// and judges both methods.
pub fn bench_cell(project: &Project, corner: &Corner, prepared: &Prepared, spec: &CellSpec, (path, params): (&Path, &ParamFile)) -> Result<CellReport> {
    let arc = only_arc(spec)?;
    let tau = params.tau_ps;
    let edges = [Edge::Rise, Edge::Fall];
    let mut inputs = Vec::new();
    for output_edge in edges {
        let entry = params
            .arcs
            .iter()
            .find(|entry| entry.cell == spec.name && entry.related == arc.related && entry.output == arc.output && entry.output_edge == output_edge)
            .ok_or_else(|| anyhow!("{} holds no {} {} {output_edge} arc", path.display(), spec.name, arc.id()))?;
        let pin = params.pin(&spec.name, &arc.related).with_context(|| path.display().to_string())?;
        let cin = match entry.input_edge {
            Edge::Rise => pin.rise_ff,
            Edge::Fall => pin.fall_ff,
        };
        inputs.push((output_edge, entry.input_edge, cin));
    }

    // fit set, one worker without the cache
    let fit_set = record::grid(&record::FIT_SLEWS_PS, &spec.scaled_loads(&record::FIT_LOADS_FF));
    let points = |_: &CellSpec, _: &ArcSpec| fit_set.clone();
    let jobs: Vec<Job> = flow::corner_jobs(project, "bench-fit", corner, std::slice::from_ref(spec), prepared, &points, false)?
        .into_iter()
        .map(|(_, job)| job)
        .collect();
    let job = match jobs.as_slice() {
        [job] if job.cache.is_none() => job.clone(),
        _ => bail!("{}: the fit set must be one job without the result cache", spec.name),
    };
    let before = children_cpu_seconds()?;
    let result = pool::run(vec![job.clone()], 1, &pool::current_exe()?, &format!("bench {} fit set", spec.name))?.remove(0);
    let fit_cpu = children_cpu_seconds()? - before;

    // grid and unseen points, one batch deck each
    let (slews, loads) = template_axes(&prepared.header, spec)?;
    let grid_set = record::grid(&slews, &loads);
    let unseen_set = record::grid(&record::UNSEEN_SLEWS_PS, &spec.scaled_loads(&record::UNSEEN_LOADS_FF));
    let deck = flow::arc_deck(
        project,
        corner,
        spec,
        arc,
        &absolute(&prepared.model_card)?,
        &absolute(&prepared.netlists[&spec.name])?,
    )?;
    let dir = absolute(&project.build().join("bench").join(&spec.name))?;
    if dir.exists() {
        std::fs::remove_dir_all(&dir).with_context(|| format!("cannot remove {}", dir.display()))?;
    }
    let grid = run_set(&format!("bench {} grid", spec.name), &dir.join("grid"), &deck, &job, &grid_set)?;
    let unseen = run_set(&format!("bench {} unseen", spec.name), &dir.join("unseen"), &deck, &job, &unseen_set)?;
    let grid_cpu: f64 = grid.rung_cpu.iter().sum();
    let serving_cpu = grid.rung_cpu.last().copied().unwrap_or(0.0);
    let (grid_edges, unseen_edges) = (grid.edges, unseen.edges);

    // both methods, edge by edge
    let fit_specs: Vec<PointSpec> =
        result.points.iter().map(|record| PointSpec { slew_ps: record.slew_ps, load_ff: record.load_ff }).collect();
    let fit_edges: Vec<Vec<EdgeRecord>> = result.points.iter().map(|record| record.edges.clone()).collect();
    let mut reports = Vec::new();
    for (output_edge, input_edge, cin) in inputs {
        let what = format!("{} {} {output_edge}", spec.name, arc.id());
        let collect = |specs: &[PointSpec], records: &[Vec<EdgeRecord>], set: &str| -> Result<Vec<EdgePoint>> {
            specs
                .iter()
                .zip(records)
                .map(|(point, edges)| edge_point(point, edges, output_edge))
                .collect::<Result<_>>()
                .with_context(|| format!("{what}, {set}"))
        };
        let measured = Measured {
            fit: collect(&fit_specs, &fit_edges, "fit set")?,
            grid: collect(&grid_set, &grid_edges, "grid")?,
            unseen: collect(&unseen_set, &unseen_edges, "unseen points")?,
        };
        let report = judge_edge((output_edge, input_edge), tau, cin, (&slews, &loads), measured).with_context(|| what.clone())?;
        if !report.session_against_batch.failures.is_empty() {
            bail!("{what}: session and batch disagree:\n{}", report.session_against_batch.failures.join("\n"));
        }
        reports.push(report);
    }

    Ok(CellReport {
        cell: spec.name.clone(),
        corner: corner.name.clone(),
        arc: arc.id(),
        tau_ps: tau,
        parameters: path.to_path_buf(),
        fit_set_points: fit_set.len(),
        fit_set_cpu_seconds: fit_cpu,
        grid_slews_ps: slews,
        grid_loads_ff: loads,
        grid_points: grid_set.len(),
        grid_cpu_seconds: grid_cpu,
        grid_jobs: BATCH_JOBS,
        fit_set_rung: result.rung,
        grid_rung: grid.rung,
        grid_rung_cpu_seconds: grid.rung_cpu,
        grid_rung_failures: grid.failures,
        unseen_rung: unseen.rung,
        cpu_ratio: grid_cpu / fit_cpu,
        serving_rung_cpu_ratio: serving_cpu / fit_cpu,
        unseen_points: unseen_set.len(),
        edges: reports,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::EdgeWindow;

    const SLEWS: [f64; 7] = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
    const LOADS: [f64; 7] = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08];

    fn spec(slew_ps: f64, load_ff: f64) -> PointSpec {
        PointSpec { slew_ps, load_ff }
    }

    fn pairs(points: &[PointSpec]) -> Vec<(f64, f64)> {
        points.iter().map(|point| (point.slew_ps, point.load_ff)).collect()
    }

    fn measured(slew_ps: f64, load_ff: f64, delay_ps: f64, output_slew_ps: f64) -> EdgePoint {
        EdgePoint { slew_ps, load_ff, delay_ps, output_slew_ps, side: "D=1".into() }
    }

    #[test]
    fn subsets_take_their_indices() {
        let square = subset_points(&SLEWS, &LOADS, &SUBSETS[0]).unwrap();
        let expected = [(5.0, 0.72), (5.0, 5.76), (5.0, 46.08), (40.0, 0.72), (40.0, 5.76), (40.0, 46.08), (320.0, 0.72), (320.0, 5.76), (320.0, 46.08)];
        assert_eq!(pairs(&square), expected);

        let wide = subset_points(&SLEWS, &LOADS, &SUBSETS[1]).unwrap();
        assert_eq!(wide.len(), 12);
        assert_eq!(pairs(&wide[..4]), [(5.0, 0.72), (5.0, 2.88), (5.0, 11.52), (5.0, 46.08)]);
        assert_eq!(pairs(&wide[8..]), [(320.0, 0.72), (320.0, 2.88), (320.0, 11.52), (320.0, 46.08)]);

        let past = Subset { name: "past", slews: &[0, 7], loads: &[0, 6] };
        assert!(subset_points(&SLEWS, &LOADS, &past).is_err());
    }

    #[test]
    fn fit_set_exclusion_drops_exactly_the_fit_points() {
        let grid_set = record::grid(&SLEWS, &LOADS);
        let fit_set = record::grid(&record::FIT_SLEWS_PS, &record::FIT_LOADS_FF);
        let left = outside(&grid_set, &fit_set);
        assert_eq!(left.len(), 33);
        for point in &grid_set {
            let is_fit = fit_set.iter().any(|fit| same_point(fit, point));
            assert_eq!(left.iter().any(|kept| same_point(kept, point)), !is_fit, "{point:?}");
        }

        // a fit point off the grid drops nothing, and doubled loads match the doubled fit set
        assert_eq!(outside(&grid_set, &[spec(56.6, 8.15)]).len(), 49);
        let doubled: Vec<f64> = LOADS.iter().map(|load| load * 2.0).collect();
        let doubled_fit = record::grid(&record::FIT_SLEWS_PS, &record::FIT_LOADS_FF.map(|load| load * 2.0));
        assert_eq!(outside(&record::grid(&SLEWS, &doubled), &doubled_fit).len(), 33);
    }

    #[test]
    fn rest_of_grid_worst_never_comes_from_a_fit_point() {
        // the fit point (5, 0.72) misses by far the most, and is left out in either order
        let fit_point = measured(5.0, 0.72, 100.0, 10.0);
        let off_near = measured(10.0, 0.72, 30.0, 10.0);
        let off_far = measured(10.0, 1.44, 30.0, 10.0);
        let predict = |point: &EdgePoint| if point.load_ff == 1.44 { 33.0 } else { 31.0 } + if point.slew_ps == 5.0 { 50.0 } else { 0.0 };
        let fit_set = [spec(5.0, 0.72)];
        for grid_points in [vec![fit_point.clone(), off_near.clone(), off_far.clone()], vec![off_far.clone(), off_near.clone(), fit_point.clone()]] {
            let specs: Vec<PointSpec> = grid_points.iter().map(EdgePoint::spec).collect();
            let judged = at_points(&grid_points, &outside(&specs, &fit_set)).unwrap();
            assert_eq!(judged.len(), 2);
            let found = worst(Edge::Rise, &judged, Quantity::Delay, predict).unwrap();
            assert_eq!((found.slew_ps, found.load_ff, found.ratio), (10.0, 1.44, 1.5));
        }
    }

    fn window(output_edge: Edge, side: &str) -> Window {
        Window {
            input: "clk".into(),
            output: "qn".into(),
            edge: EdgeWindow { input_edge: Edge::Rise, output_edge, start: 1e-9, end: 2e-9 },
            side: side.into(),
        }
    }

    #[test]
    fn slowest_state_and_its_own_slew_in_either_order() {
        // SE=1 is slower but has the smaller slew, so a slew taken from another window shows
        let fast = (window(Edge::Fall, "SE=0"), 20e-12, 9e-12);
        let slow = (window(Edge::Fall, "SE=1"), 21e-12, 7e-12);
        let rise = (window(Edge::Rise, "SE=0"), 30e-12, 12e-12);
        for order in [[&fast, &slow, &rise], [&slow, &rise, &fast]] {
            let windows: Vec<Window> = order.iter().map(|(window, _, _)| window.clone()).collect();
            let delays: Vec<f64> = order.iter().map(|(_, delay, _)| *delay).collect();
            let slews: Vec<f64> = order.iter().map(|(_, _, slew)| *slew).collect();
            let edges = window_edges(&windows, &delays, &slews).unwrap();
            let point = edge_point(&spec(20.0, 2.88), &edges, Edge::Fall).unwrap();
            assert_eq!(point.side, "SE=1");
            assert!((point.delay_ps - 21.0).abs() < 1e-9 && (point.output_slew_ps - 7.0).abs() < 1e-9, "{point:?}");
        }

        let windows = [window(Edge::Fall, "SE=0")];
        assert!(window_edges(&windows, &[20e-12], &[]).is_err());
        assert!(edge_point(&spec(20.0, 2.88), &window_edges(&windows, &[20e-12], &[9e-12]).unwrap(), Edge::Rise).is_err());
    }

    #[test]
    fn worst_error_by_hand() {
        // 46 ps simulated, 49.45 predicted: 3.45 ps over max(2.3, 2) ps is 1.5
        let points = [measured(80.0, 11.52, 46.0, 30.0)];
        let found = worst(Edge::Fall, &points, Quantity::Delay, |_| 49.45).unwrap();
        assert!((found.ratio - 1.5).abs() < 1e-12, "{found:?}");
        assert_eq!((found.simulated_ps, found.predicted_ps, found.output_edge), (46.0, 49.45, Edge::Fall));

        // 30 ps of slew predicted as 29 ps: 1 ps over the 2 ps floor
        let found = worst(Edge::Fall, &points, Quantity::Slew, |_| 29.0).unwrap();
        assert!((found.ratio - 0.5).abs() < 1e-12, "{found:?}");

        assert!(worst(Edge::Fall, &points, Quantity::Delay, |_| f64::NAN).is_err());
        assert!(worst(Edge::Fall, &[], Quantity::Delay, |_| 1.0).is_err());
    }

    #[test]
    fn worst_keeps_the_greater_in_either_order() {
        let low = measured(10.0, 1.44, 20.0, 10.0);
        let high = measured(56.6, 8.15, 20.0, 10.0);
        let predict = |point: &EdgePoint| if point.slew_ps == 56.6 { 23.0 } else { 21.0 };
        for points in [[low.clone(), high.clone()], [high.clone(), low.clone()]] {
            let found = worst(Edge::Rise, &points, Quantity::Delay, predict).unwrap();
            assert_eq!((found.slew_ps, found.ratio), (56.6, 1.5));
        }

        let rise = worst(Edge::Rise, &[low.clone()], Quantity::Delay, |_| 21.0).unwrap();
        let fall = worst(Edge::Fall, &[low], Quantity::Delay, |_| 23.0).unwrap();
        assert_eq!(rise.clone().max(fall.clone()).output_edge, Edge::Fall);
        assert_eq!(fall.max(rise).output_edge, Edge::Fall);
    }

    #[test]
    fn grid_table_reads_between_its_points() {
        // delay 10 + slew + 10 * load is exact under bilinear lookup
        let slews = [5.0, 10.0];
        let loads = [1.0, 2.0, 4.0];
        let points: Vec<EdgePoint> = record::grid(&slews, &loads)
            .iter()
            .rev()
            .map(|point| measured(point.slew_ps, point.load_ff, 10.0 + point.slew_ps + 10.0 * point.load_ff, 5.0 * point.load_ff))
            .collect();
        let tables = tables(&slews, &loads, &points).unwrap();
        assert_eq!(tables.0.values, [[25.0, 35.0, 55.0], [30.0, 40.0, 60.0]]);
        let unseen = [measured(7.5, 3.0, 10.0 + 7.5 + 30.0, 15.0)];
        let errors = table_errors(Edge::Rise, &tables, &unseen).unwrap();
        assert!(errors.delay.ratio < 1e-12 && errors.slew.ratio < 1e-12, "{errors:?}");

        // a missing or doubled grid point fails
        assert!(super::tables(&slews, &loads, &points[1..]).is_err());
        let mut doubled = points.clone();
        doubled[0] = points[1].clone();
        assert!(super::tables(&slews, &loads, &doubled).is_err());
    }

    #[test]
    fn first_error_of_a_stopped_run() {
        let log = "Circuit: * sdfhx2_asap7_75t_r clk to qn at tt\n Reference value :  2.24090e-08doAnalyses: TRAN:  Timestep too small; time = 2.2924e-08, timestep = 6.25e-24: trouble with node \"x1.n_m2_g\"\nrun simulation(s) aborted\nTotal elapsed time (seconds) = 4.982\n";
        assert_eq!(
            first_error(log),
            Some("Timestep too small; time = 2.2924e-08, timestep = 6.25e-24: trouble with node \"x1.n_m2_g\"")
        );
        assert_eq!(first_error("Circuit: * clean\nTotal elapsed time (seconds) = 1.0\n"), None);
    }

    #[test]
    fn session_against_batch_just_past_the_bound() {
        // at 20 ps the bound is 0.05 ps
        let session = [measured(5.0, 0.72, 20.0, 10.0), measured(20.0, 2.88, 20.0, 10.0)];
        let batch = [measured(20.0, 2.88, 20.04, 10.0), measured(5.0, 0.72, 20.0, 10.02), measured(10.0, 1.44, 99.0, 99.0)];
        for session in [session.clone(), [session[1].clone(), session[0].clone()]] {
            let found = agreement(Edge::Fall, &session, &batch);
            assert_eq!(found.points, 2);
            assert!(found.failures.is_empty(), "{:?}", found.failures);
            assert!((found.largest_delay_ps - 0.04).abs() < 1e-9 && (found.largest_slew_ps - 0.02).abs() < 1e-9, "{found:?}");
        }

        let past = [measured(20.0, 2.88, 20.0501, 10.0), measured(5.0, 0.72, 20.0, 10.0)];
        let found = agreement(Edge::Fall, &session, &past);
        assert_eq!(found.failures.len(), 1, "{:?}", found.failures);
        assert!(found.failures[0].contains("fall delay at 20 ps, 2.88 fF"), "{}", found.failures[0]);
    }
}
