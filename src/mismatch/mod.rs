// Mismatch Monte Carlo: PHIG drawn per instance from a fixed seed, each sample run twice.

pub mod batch;
pub mod threshold;

use crate::cell::CellSpec;
use crate::flow::{self, write_if_changed};
use crate::kit::netlist::{self, Instance};
use crate::kit::Corner;
use crate::ladder::RUNGS;
use crate::ngspice::Session;
use crate::pool;
use crate::project::Project;
use crate::record::{EdgeRecord, JobResult, PointSpec, Sample, SampleJob, SampleRecord, FIT_LOADS_FF, FIT_SLEWS_PS};
use crate::stimulus::{self, Job, POINT_LIMIT_MULTIPLE};
use crate::sweep;
use anyhow::{anyhow, bail, Context, Result};
use rand_chacha::rand_core::SeedableRng;
use rand_chacha::ChaCha8Rng;
use rand_distr::{Distribution, StandardNormal};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use threshold::{gauss, PHIG_SIGMAS, PHIG_VARIATION};

/// The model parameter that is drawn.
pub const PARAMETER: &str = "phig";

/// Edge spacing of a sample against the sweep's settle estimate. A drawn sample reached 1.9
/// times the nominal delay in a 300-sample trial (design review DR-22).
pub const SETTLE_SCALE: f64 = 2.0;

/// A sample whose measurement fails runs once more with its window this much longer.
pub const RERUN_WINDOW: f64 = 2.0;

/// In-session against batch, per sample: max(0.1 %, 0.05 ps).
pub const SAMPLE_RELATIVE: f64 = 1e-3;
pub const SAMPLE_ABSOLUTE_PS: f64 = 0.05;

/// In-session against batch, the two sigmas.
pub const SIGMA_RELATIVE: f64 = 0.01;

/// One device's own copy of its model card.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Copy {
    pub device: String,
    pub model: String,
    pub name: String,
    pub nominal_phig: f64,
}

/// Every draw of a run, sample after sample and copy after copy, from one generator seeded once.
pub fn draw(copies: &[Copy], samples: usize, seed: u64) -> Vec<Sample> {
    let mut generator = ChaCha8Rng::seed_from_u64(seed);
    (1..=samples)
        .map(|number| {
            let z: Vec<f64> = copies.iter().map(|_| StandardNormal.sample(&mut generator)).collect();
            let phig = copies.iter().zip(&z).map(|(copy, &z)| gauss(copy.nominal_phig, PHIG_VARIATION, PHIG_SIGMAS, z)).collect();
            Sample { number, z, phig }
        })
        .collect()
}

pub const DRAWS_HEADER: &str = "sample,device,card,copy,nominal_phig,z,phig";

/// The draws as CSV, one row a sample and copy, every number in its shortest exact form.
pub fn draws_csv(copies: &[Copy], samples: &[Sample]) -> String {
    let mut text = format!("{DRAWS_HEADER}\n");
    for sample in samples {
        for ((copy, z), phig) in copies.iter().zip(&sample.z).zip(&sample.phig) {
            text.push_str(&format!(
                "{},{},{},{},{},{z},{phig}\n",
                sample.number, copy.device, copy.model, copy.name, copy.nominal_phig
            ));
        }
    }
    text
}

fn same_bits(first: &[f64], second: &[f64]) -> bool {
    first.len() == second.len() && first.iter().zip(second).all(|(a, b)| a.to_bits() == b.to_bits())
}

/// The first pair of samples, by number, whose drawn values are all identical.
pub fn repeated_draws(samples: &[Sample]) -> Option<(usize, usize)> {
    for (index, first) in samples.iter().enumerate() {
        if let Some(second) = samples[index + 1..].iter().find(|other| same_bits(&first.phig, &other.phig)) {
            return Some((first.number, second.number));
        }
    }
    None
}

/// The first pair of measured samples, by number, whose every delay is bitwise equal. A delay
/// sigma near 11 ps puts some pair within 1 fs on one delay about one run in five, so only an
/// exact match of every delay is a repeat (design review DR-3).
pub fn repeated_delays(records: &[SampleRecord]) -> Option<(usize, usize)> {
    let delays = |record: &SampleRecord| record.edges.iter().map(|edge| edge.delay_ps).collect::<Vec<f64>>();
    let measured: Vec<(usize, Vec<f64>)> =
        records.iter().filter(|record| !record.edges.is_empty()).map(|record| (record.number, delays(record))).collect();
    for (index, (number, first)) in measured.iter().enumerate() {
        if let Some((other, _)) = measured[index + 1..].iter().find(|(_, second)| same_bits(first, second)) {
            return Some((*number, *other));
        }
    }
    None
}

pub fn repeat_message(kind: &str, (first, second): (usize, usize)) -> String {
    format!("samples {first} and {second} repeat: {kind}")
}

/// Mean and sample standard deviation (n - 1).
pub fn mean_sigma(values: &[f64]) -> Result<(f64, f64)> {
    if values.len() < 2 {
        bail!("{} values give no sigma", values.len());
    }
    if let Some(value) = values.iter().find(|value| !value.is_finite()) {
        bail!("value {value} is not a number");
    }
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let variance = values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0);
    Ok((mean, variance.sqrt()))
}

/// Whether one sample's in-session and batch delays agree.
pub fn sample_agrees(session_ps: f64, batch_ps: f64) -> bool {
    (session_ps - batch_ps).abs() <= (SAMPLE_RELATIVE * batch_ps.abs()).max(SAMPLE_ABSOLUTE_PS)
}

/// Relative difference of the in-session sigma from the batch one.
pub fn sigma_difference(session: f64, batch: f64) -> f64 {
    (session - batch).abs() / batch
}

/// The `altermod` line of each copy for one sample.
pub fn altermod_lines(copies: &[String], phig: &[f64]) -> Vec<String> {
    copies.iter().zip(phig).map(|(copy, value)| format!("altermod @{copy}[{PARAMETER}] = {value}")).collect()
}

/// One sample in the session: reset, saves, the point's alters, then the altermod lines, then
/// tran. A reset drops every earlier altermod with no message (DR-20) and undoes the alters
/// (DR-23), so the order is fixed here. The outer error is a failed run, the inner one a failed
/// measurement.
pub fn run_sample(
    session: &Session,
    job: &Job,
    point: &PointSpec,
    settle_scale: f64,
    altermods: &[String],
) -> Result<Result<(Vec<EdgeRecord>, usize)>> {
    let scaled = Job { settle_scale, ..job.clone() };
    let plan = stimulus::plan(&scaled, point, 0)?;
    sweep::send_plan(session, &plan, altermods)?;
    let accepted = match sweep::run_plan(session, &plan) {
        Ok(accepted) => accepted,
        Err(error) => {
            let _ = session.command("destroy all");
            return Err(error);
        }
    };
    let vectors = sweep::plan_vectors(session, &plan)?;
    session.command("destroy all")?;
    Ok(sweep::measure_windows(&scaled, &plan, point, &vectors).map(|edges| (edges, accepted)))
}

/// Runs a worker's samples in its session, the deck loaded once. A sample whose measurement
/// fails runs once more with its window doubled; if it fails again it is kept with the reason.
pub fn run_samples(session: &Session, job: &Job, samples: &SampleJob, mut on_start: impl FnMut(usize, usize)) -> Result<JobResult> {
    let deck = std::fs::read_to_string(&job.deck).with_context(|| format!("cannot read deck {}", job.deck.display()))?;
    session.load_circuit(&deck)?;
    let mut records = Vec::with_capacity(samples.samples.len());
    let mut simulated = 0;
    for (index, sample) in samples.samples.iter().enumerate() {
        if sample.phig.len() != samples.copies.len() {
            bail!("sample {} has {} values for {} copies", sample.number, sample.phig.len(), samples.copies.len());
        }
        let lines = altermod_lines(&samples.copies, &sample.phig);
        let context = || format!("{} at {}, sample {}", job.cell, job.corner, sample.number);
        let mut scale = job.settle_scale;
        let mut failures = Vec::new();
        let mut record = None;
        for attempt in 0..2 {
            if attempt == 1 {
                scale *= RERUN_WINDOW;
            }
            on_start(index, sample.number);
            simulated += 1;
            match run_sample(session, job, &samples.point, scale, &lines).with_context(context)? {
                Ok((edges, accepted_points)) => {
                    record = Some(SampleRecord { number: sample.number, settle_scale: scale, rerun: attempt > 0, accepted_points, edges, failure: None });
                    break;
                }
                Err(error) => failures.push(format!("{scale} settle times: {error:#}")),
            }
        }
        records.push(record.unwrap_or_else(|| SampleRecord {
            number: sample.number,
            settle_scale: scale,
            rerun: true,
            accepted_points: 0,
            edges: Vec::new(),
            failure: Some(failures.join("; ")),
        }));
    }
    Ok(JobResult {
        id: job.id.clone(),
        cell: job.cell.clone(),
        corner: job.corner.clone(),
        rung: 0,
        rung_name: RUNGS[0].to_string(),
        rung_failures: Vec::new(),
        simulated,
        served: 0,
        points: Vec::new(),
        samples: records,
        constraints: Vec::new(),
        stand_ins: Vec::new(),
    })
}

/// What a run is asked for.
#[derive(Clone, Debug)]
pub struct Request {
    pub samples: usize,
    pub seed: u64,
    pub slew_ps: Option<f64>,
    pub load_ff: Option<f64>,
    pub jobs: usize,
}

/// The point of a cell: 20 ps and the second load of its fit grid unless given.
pub fn point_of(spec: &CellSpec, request: &Request) -> Result<PointSpec> {
    let point = PointSpec {
        slew_ps: request.slew_ps.unwrap_or(FIT_SLEWS_PS[1]),
        load_ff: request.load_ff.unwrap_or(spec.scaled_loads(&FIT_LOADS_FF)[1]),
    };
    if !(point.slew_ps > 0.0 && point.load_ff > 0.0 && point.slew_ps.is_finite() && point.load_ff.is_finite()) {
        bail!("{} ps, {} fF is not a positive point", point.slew_ps, point.load_ff);
    }
    Ok(point)
}

/// Files of one cell's run under build/mismatch/<cell>/.
struct Prepared {
    spec: CellSpec,
    copies: Vec<Copy>,
    card: String,
    netlist: PathBuf,
    dir: PathBuf,
    job: Job,
    samples: Vec<Sample>,
}

fn absolute(path: &Path) -> Result<PathBuf> {
    std::path::absolute(path).with_context(|| format!("cannot make {} absolute", path.display()))
}

/// The copy of each device, with the PHIG of its model in `card`.
pub fn copies_of(card: &str, instances: Vec<Instance>) -> Result<Vec<Copy>> {
    instances
        .into_iter()
        .map(|Instance { device, model, copy }| {
            let nominal_phig = threshold::card_phig(card, &model)?;
            Ok(Copy { device, model, name: copy, nominal_phig })
        })
        .collect()
}

/// Copies of the card, one per device, each with its PHIG.
pub fn copy_cards(card: &str, copies: &[Copy], phig: &[f64]) -> Result<String> {
    let mut text = String::new();
    for (copy, value) in copies.iter().zip(phig) {
        text.push_str(&threshold::copy_card(card, &copy.model, &copy.name, *value)?);
        text.push('\n');
    }
    Ok(text)
}

/// The arc of a cell with exactly one, because a sample measures one stimulus in one run.
pub fn only_arc(spec: &CellSpec) -> Result<&crate::cell::ArcSpec> {
    match spec.arcs.as_slice() {
        [arc] => Ok(arc),
        arcs => bail!("{} has {} arcs, and a mismatch sample measures one stimulus in one run", spec.name, arcs.len()),
    }
}

fn prepare_cell(project: &Project, corner: &Corner, spec: &CellSpec, request: &Request, kit: &flow::Prepared) -> Result<Prepared> {
    let arc = only_arc(spec)?;
    let dir = absolute(&project.build().join("mismatch").join(&spec.name))?;
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;

    // netlist and cards, one copy a device
    let extracted = std::fs::read_to_string(&kit.netlists[&spec.name])?;
    let (renamed, instances) = netlist::per_instance(&extracted, &spec.name)?;
    let card = std::fs::read_to_string(&kit.model_card)?;
    let copies = copies_of(&card, instances)?;
    let netlist = dir.join(format!("{}.sp", spec.name));
    write_if_changed(&netlist, &renamed)?;
    let nominal: Vec<f64> = copies.iter().map(|copy| copy.nominal_phig).collect();
    let cards = dir.join("cards.pm");
    write_if_changed(&cards, &copy_cards(&card, &copies, &nominal)?)?;

    // every draw, written before anything runs
    let samples = draw(&copies, request.samples, request.seed);
    std::fs::write(dir.join("draws.csv"), draws_csv(&copies, &samples))?;
    if let Some(pair) = repeated_draws(&samples) {
        bail!("{}", repeat_message("identical draws", pair));
    }

    let deck = dir.join("deck.sp");
    write_if_changed(&deck, &flow::arc_deck(project, corner, spec, arc, &cards, &netlist)?)?;
    let job = Job {
        id: format!("{}/{}/mismatch", corner.name, spec.name),
        cell: spec.name.clone(),
        corner: corner.name.clone(),
        vdd: corner.vdd,
        settle_factor: stimulus::settle_factor(&corner.process, corner.vdd, corner.temp),
        deck: deck.clone(),
        run_dir: PathBuf::new(),
        osdi: project.kit.osdi(),
        thresholds: kit.header.thresholds.clone(),
        stimulus: flow::stimulus(spec, arc)?,
        points: Vec::new(),
        point_limit_multiple: POINT_LIMIT_MULTIPLE,
        first_rung: 0,
        cache: None,
        settle_scale: SETTLE_SCALE,
        mismatch: None,
        constraint: None,
    };
    Ok(Prepared { spec: spec.clone(), copies, card, netlist, dir, job, samples })
}

/// One row of the result: an arc edge in one side state.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Row {
    pub arc: String,
    pub input_edge: String,
    pub output_edge: String,
    pub side: String,
    pub samples: usize,
    pub session_mean_ps: f64,
    pub session_sigma_ps: f64,
    pub batch_mean_ps: f64,
    pub batch_sigma_ps: f64,
    pub sigma_difference_pct: f64,
    pub largest_difference_ps: f64,
    pub largest_difference_sample: usize,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct FunctionalFailure {
    pub sample: usize,
    pub reason: String,
    pub draws: Vec<(String, f64)>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellReport {
    pub cell: String,
    pub corner: String,
    pub parameter: String,
    pub varied: String,
    pub distribution: String,
    pub copies: usize,
    pub samples: usize,
    pub seed: u64,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub settle_scale: f64,
    pub reruns: Vec<usize>,
    pub functional_failures: Vec<FunctionalFailure>,
    pub rows: Vec<Row>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Report {
    pub check: String,
    pub bound: String,
    pub corner: String,
    pub cells: Vec<CellReport>,
    pub threshold: Vec<threshold::Shift>,
    pub failures: Vec<String>,
    pub passed: bool,
}

/// Delays of one sample from its batch run, or why there are none.
type BatchDelays = Result<Vec<f64>>;

/// Rows of one cell from its session records and batch delays, in window order. Every sample
/// measured in session is compared; any disagreement, and a batch result that is missing, goes
/// to `failures`.
pub fn rows(arc: &str, records: &[SampleRecord], batch: &[BatchDelays], failures: &mut Vec<String>) -> Result<Vec<Row>> {
    if records.len() != batch.len() {
        bail!("{} session records but {} batch results", records.len(), batch.len());
    }
    let measured: Vec<(&SampleRecord, &BatchDelays)> =
        records.iter().zip(batch).filter(|(record, _)| record.failure.is_none()).collect();
    let Some((first, _)) = measured.first() else {
        bail!("no sample was measured");
    };
    let windows = first.edges.len();
    let mut rows = Vec::new();
    for window in 0..windows {
        let edge = &first.edges[window];
        let (mut session, mut batched) = (Vec::new(), Vec::new());
        let (mut largest, mut largest_sample) = (-1.0, 0);
        for (record, delays) in &measured {
            let delays = match delays {
                Ok(delays) => delays,
                Err(error) => {
                    if window == 0 {
                        failures.push(format!("sample {}: batch result: {error:#}", record.number));
                    }
                    continue;
                }
            };
            let (Some(own), Some(&other)) = (record.edges.get(window), delays.get(window)) else {
                bail!("sample {} has {} session and {} batch delays for {windows} windows", record.number, record.edges.len(), delays.len());
            };
            if (own.input_edge, own.output_edge, &own.side) != (edge.input_edge, edge.output_edge, &edge.side) {
                bail!("sample {} measured window {window} as {} {}, not as the first sample did", record.number, own.output_edge, own.side);
            }
            let difference = (own.delay_ps - other).abs();
            if !sample_agrees(own.delay_ps, other) {
                failures.push(format!(
                    "sample {} {arc} {} {}: {:.4} ps in session against {:.4} ps in batch",
                    record.number, edge.output_edge, edge.side, own.delay_ps, other
                ));
            }
            if difference > largest {
                (largest, largest_sample) = (difference, record.number);
            }
            session.push(own.delay_ps);
            batched.push(other);
        }
        let (session_mean, session_sigma) = mean_sigma(&session)?;
        let (batch_mean, batch_sigma) = mean_sigma(&batched)?;
        let difference = sigma_difference(session_sigma, batch_sigma);
        if !(difference <= SIGMA_RELATIVE) {
            failures.push(format!(
                "{arc} {} {}: sigma {session_sigma:.4} ps in session against {batch_sigma:.4} ps in batch",
                edge.output_edge, edge.side
            ));
        }
        rows.push(Row {
            arc: arc.to_string(),
            input_edge: edge.input_edge.to_string(),
            output_edge: edge.output_edge.to_string(),
            side: edge.side.clone(),
            samples: session.len(),
            session_mean_ps: session_mean,
            session_sigma_ps: session_sigma,
            batch_mean_ps: batch_mean,
            batch_sigma_ps: batch_sigma,
            sigma_difference_pct: 100.0 * difference,
            largest_difference_ps: largest,
            largest_difference_sample: largest_sample,
        });
    }
    Ok(rows)
}

/// Runs every cell's samples in session, then each as a batch deck, and compares.
pub fn mismatch(project: &Project, corner: &Corner, cells: &[CellSpec], request: &Request) -> Result<Report> {
    if request.samples < 3 {
        bail!("{} samples give no sigma worth the name; ask for at least 3", request.samples);
    }
    let kit = flow::prepare(project, corner, cells)?;
    let mut prepared = Vec::new();
    for spec in cells {
        prepared.push(prepare_cell(project, corner, spec, request, &kit).with_context(|| format!("{} at {}", spec.name, corner.name))?);
    }

    // session path: the samples of each cell split over the workers
    let mut jobs = Vec::new();
    for cell in &prepared {
        let point = point_of(&cell.spec, request)?;
        let copies: Vec<String> = cell.copies.iter().map(|copy| copy.name.clone()).collect();
        let chunks = request.jobs.clamp(1, cell.samples.len());
        let per_job = cell.samples.len().div_ceil(chunks);
        for (index, chunk) in cell.samples.chunks(per_job).enumerate() {
            let mut job = cell.job.clone();
            job.id = format!("{}/{index}", job.id);
            job.run_dir = project.run_dir("mismatch", &corner.name, &format!("{}-{index}", cell.spec.name));
            job.mismatch = Some(SampleJob { point, copies: copies.clone(), samples: chunk.to_vec() });
            jobs.push(job);
        }
    }
    let results = pool::run(jobs.clone(), request.jobs, &pool::current_exe()?, "mismatch")?;

    // batch path: one deck a sample, at the window its session measured in
    let mut decks = Vec::new();
    let mut records_of = Vec::new();
    for cell in &prepared {
        let records: Vec<SampleRecord> = jobs
            .iter()
            .zip(&results)
            .filter(|(job, _)| job.cell == cell.spec.name)
            .flat_map(|(_, result)| result.samples.clone())
            .collect();
        if records.iter().map(|record| record.number).ne(cell.samples.iter().map(|sample| sample.number)) {
            bail!("{}: the session returned samples out of order or not all of them", cell.spec.name);
        }
        let point = point_of(&cell.spec, request)?;

        // each deck runs in its own folder, beside the cards of its sample
        let text = flow::arc_deck(project, corner, &cell.spec, &cell.spec.arcs[0], Path::new("cards.pm"), &cell.netlist)?;
        for (sample, record) in cell.samples.iter().zip(&records) {
            let folder = cell.dir.join("batch").join(format!("sample_{:03}", sample.number));
            std::fs::create_dir_all(&folder)?;
            std::fs::write(folder.join("cards.pm"), copy_cards(&cell.card, &cell.copies, &sample.phig)?)?;
            let scaled = Job { settle_scale: record.settle_scale, ..cell.job.clone() };
            let plan = stimulus::plan(&scaled, &point, 0)?;
            let deck = folder.join("deck.sp");
            std::fs::write(&deck, batch::batch_deck(&text, &plan, &cell.job.thresholds, corner.vdd, &cell.job.osdi)?)?;
            decks.push((deck, plan.windows.len()));
        }
        records_of.push(records);
    }
    let paths: Vec<PathBuf> = decks.iter().map(|(deck, _)| deck.clone()).collect();
    let outputs = batch::run_decks(&paths, request.jobs);
    let mut delays = outputs
        .into_iter()
        .zip(&decks)
        .map(|(output, (deck, windows))| {
            output
                .and_then(|stdout| batch::parse_meas(&stdout, *windows))
                .map(|seconds| seconds.iter().map(|value| value * 1e12).collect())
                .with_context(|| format!("batch deck {}", deck.display()))
        })
        .collect::<Vec<BatchDelays>>()
        .into_iter();

    // comparison
    let mut failures = Vec::new();
    let mut cell_reports = Vec::new();
    for (cell, records) in prepared.iter().zip(&records_of) {
        let batch: Vec<BatchDelays> = delays.by_ref().take(records.len()).collect();
        if let Some(pair) = repeated_delays(records) {
            failures.push(format!("{}: {}", cell.spec.name, repeat_message("every delay bitwise equal", pair)));
        }
        let arc = cell.spec.arcs[0].id();
        let mut own = Vec::new();
        let rows = rows(&arc, records, &batch, &mut own).with_context(|| format!("{} at {}", cell.spec.name, corner.name))?;
        failures.extend(own.into_iter().map(|failure| format!("{}: {failure}", cell.spec.name)));
        let point = point_of(&cell.spec, request)?;
        let functional_failures = records
            .iter()
            .filter_map(|record| record.failure.as_ref().map(|reason| (record, reason)))
            .map(|(record, reason)| {
                let sample = &cell.samples[record.number - 1];
                FunctionalFailure {
                    sample: record.number,
                    reason: reason.clone(),
                    draws: cell.copies.iter().map(|copy| copy.name.clone()).zip(sample.phig.iter().copied()).collect(),
                }
            })
            .collect();
        cell_reports.push(CellReport {
            cell: cell.spec.name.clone(),
            corner: corner.name.clone(),
            parameter: PARAMETER.to_uppercase(),
            varied: "per instance".to_string(),
            distribution: format!("gauss(nom, {PHIG_VARIATION}, {PHIG_SIGMAS})"),
            copies: cell.copies.len(),
            samples: records.len(),
            seed: request.seed,
            slew_ps: point.slew_ps,
            load_ff: point.load_ff,
            settle_scale: SETTLE_SCALE,
            reruns: records.iter().filter(|record| record.rerun).map(|record| record.number).collect(),
            functional_failures,
            rows,
        });
    }

    // threshold shift of each card the cells use
    let models: BTreeSet<&str> = prepared.iter().flat_map(|cell| cell.copies.iter().map(|copy| copy.model.as_str())).collect();
    let card = &prepared.first().ok_or_else(|| anyhow!("no cell to run"))?.card;
    let mut shifts = Vec::new();
    for model in models {
        let run_dir = project.run_dir("mismatch", &corner.name, &format!("threshold-{model}"));
        std::fs::create_dir_all(&run_dir)?;
        shifts.push(threshold::measure_shift(card, model, corner.vdd, corner.temp, &project.kit.osdi(), &run_dir)?);
    }

    let passed = failures.is_empty();
    Ok(Report {
        check: "mismatch".to_string(),
        bound: format!(
            "no repeats; each sample's delay in session against batch within max({} %, {SAMPLE_ABSOLUTE_PS} ps); sigmas within {} %",
            SAMPLE_RELATIVE * 100.0,
            SIGMA_RELATIVE * 100.0
        ),
        corner: corner.name.clone(),
        cells: cell_reports,
        threshold: shifts,
        failures,
        passed,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::edge::Edge;
    use crate::kit::Kit;

    fn copies(cell: &str) -> Vec<Copy> {
        let kit = Kit::from_env().unwrap();
        let card = kit.stripped_card("tt").unwrap();
        let (_, instances) = netlist::per_instance(&kit.cell_netlist(cell).unwrap(), cell).unwrap();
        copies_of(&card, instances).unwrap()
    }

    #[test]
    fn first_three_samples_of_seed_one_are_the_committed_ones() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mismatch/draws_seed1_DFFHQNx1.csv");
        let committed = std::fs::read_to_string(&path).unwrap();
        let committed: Vec<&str> = committed.lines().filter(|line| !line.starts_with('#')).collect();
        let copies = copies("DFFHQNx1_ASAP7_75t_R");
        let drawn = draws_csv(&copies, &draw(&copies, 3, 1));
        assert_eq!(drawn.lines().collect::<Vec<_>>(), committed);
        assert_eq!(committed.len(), 1 + 3 * 24);

        // the first draws of a longer run are the same, as the generator is seeded once
        let longer = draws_csv(&copies, &draw(&copies, 5, 1));
        assert!(longer.starts_with(&drawn));
        assert_ne!(draws_csv(&copies, &draw(&copies, 3, 2)), drawn);
    }

    #[test]
    fn draws_follow_the_form_of_the_appendix() {
        let copies = copies("DFFHQNx1_ASAP7_75t_R");
        for sample in draw(&copies, 4, 7) {
            for ((copy, z), phig) in copies.iter().zip(&sample.z).zip(&sample.phig) {
                assert_eq!(*phig, copy.nominal_phig + copy.nominal_phig * 0.05 / 3.0 * z);
            }
        }
    }

    fn sample(number: usize, phig: &[f64]) -> Sample {
        Sample { number, z: vec![0.0; phig.len()], phig: phig.to_vec() }
    }

    fn record(number: usize, delays: &[f64]) -> SampleRecord {
        let edges = delays
            .iter()
            .enumerate()
            .map(|(index, &delay_ps)| EdgeRecord {
                input_edge: Edge::Rise,
                output_edge: if index % 2 == 0 { Edge::Fall } else { Edge::Rise },
                delay_ps,
                slew_ps: 10.0,
                side: format!("D={}", 1 - index % 2),
            })
            .collect();
        SampleRecord { number, settle_scale: SETTLE_SCALE, rerun: false, accepted_points: 100, edges, failure: None }
    }

    #[test]
    fn identical_draws_repeat_in_either_order() {
        let (first, second) = (vec![4.3, 4.8, 4.4], vec![4.31, 4.8, 4.4]);
        assert_eq!(repeated_draws(&[sample(1, &first), sample(2, &second), sample(3, &first)]), Some((1, 3)));
        assert_eq!(repeated_draws(&[sample(1, &second), sample(2, &first), sample(3, &second)]), Some((1, 3)));
        assert_eq!(repeated_draws(&[sample(1, &first), sample(2, &second)]), None);
        assert_eq!(repeat_message("identical draws", (1, 3)), "samples 1 and 3 repeat: identical draws");
    }

    #[test]
    fn delays_one_femtosecond_apart_are_no_repeat() {
        let apart = [record(1, &[67.0, 70.0]), record(2, &[67.0 + 1e-3, 70.0])];
        assert_eq!(repeated_delays(&apart), None);
        let equal = [record(1, &[67.0, 70.0]), record(2, &[66.0, 71.0]), record(3, &[67.0, 70.0])];
        assert_eq!(repeated_delays(&equal), Some((1, 3)));
        let reversed = [record(3, &[67.0, 70.0]), record(2, &[66.0, 71.0]), record(1, &[67.0, 70.0])];
        assert_eq!(repeated_delays(&reversed), Some((3, 1)));

        // one delay equal is no repeat, and a failed sample has no delays to match
        assert_eq!(repeated_delays(&[record(1, &[67.0, 70.0]), record(2, &[67.0, 70.5])]), None);
        let mut failed = [record(1, &[]), record(2, &[])];
        failed[0].failure = Some("no edge".into());
        failed[1].failure = Some("no edge".into());
        assert_eq!(repeated_delays(&failed), None);
    }

    #[test]
    fn identical_draws_repeat_even_when_delays_differ() {
        let draws = [sample(1, &[4.3, 4.8]), sample(2, &[4.3, 4.8])];
        let records = [record(1, &[67.0, 70.0]), record(2, &[67.5, 70.0])];
        assert_eq!(repeated_delays(&records), None);
        assert_eq!(repeated_draws(&draws), Some((1, 2)));
    }

    #[test]
    fn mean_and_sigma_by_hand() {
        let (mean, sigma) = mean_sigma(&[1.0, 2.0, 3.0, 4.0]).unwrap();
        assert_eq!(mean, 2.5);
        assert!((sigma - (5.0f64 / 3.0).sqrt()).abs() < 1e-15);
        assert!(mean_sigma(&[1.0]).is_err());
        assert!(mean_sigma(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn per_sample_bound_just_inside_and_past() {
        // 0.1 % of 100 ps, in both orders
        for (session, batch, agrees) in [(100.0999, 100.0, true), (100.1001, 100.0, false), (99.9001, 100.0, true), (99.8999, 100.0, false)] {
            assert_eq!(sample_agrees(session, batch), agrees, "{session} against {batch}");
        }

        // 0.05 ps below 50 ps
        for (session, batch, agrees) in [(10.0499, 10.0, true), (10.0501, 10.0, false), (9.9501, 10.0, true), (9.9499, 10.0, false)] {
            assert_eq!(sample_agrees(session, batch), agrees, "{session} against {batch}");
        }
    }

    fn batch_of(records: &[SampleRecord], scale: f64) -> Vec<BatchDelays> {
        records.iter().map(|record| Ok(record.edges.iter().map(|edge| edge.delay_ps * scale).collect())).collect()
    }

    #[test]
    fn rows_compare_each_sample_and_the_sigmas() {
        let records = [record(1, &[60.0, 70.0]), record(2, &[65.0, 72.0]), record(3, &[72.0, 80.0])];
        let mut failures = Vec::new();
        let same = rows("CLK->QN", &records, &batch_of(&records, 1.0), &mut failures).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
        assert_eq!(same.len(), 2);
        assert_eq!((same[0].output_edge.as_str(), same[0].side.as_str(), same[0].samples), ("fall", "D=1", 3));
        assert_eq!((same[0].session_mean_ps, same[0].batch_mean_ps), (65.66666666666667, 65.66666666666667));
        assert_eq!(same[0].largest_difference_ps, 0.0);

        // one batch delay moved past its bound names that sample and edge
        let mut batch = batch_of(&records, 1.0);
        batch[1].as_mut().unwrap()[1] = 72.0 + 0.0721;
        let rows = rows("CLK->QN", &records, &batch, &mut failures).unwrap();
        assert_eq!(failures.len(), 1, "{failures:?}");
        assert!(failures[0].contains("sample 2 CLK->QN rise D=0"), "{}", failures[0]);
        assert_eq!(rows[1].largest_difference_sample, 2);
    }

    #[test]
    fn sigma_bound_just_inside_and_past() {
        // batch delays spread about their mean by one over a factor, so the sigmas differ by the factor less one
        let records = [record(1, &[60.0]), record(2, &[65.0]), record(3, &[72.0])];
        let spread = |factor: f64| -> Vec<BatchDelays> {
            records.iter().map(|record| Ok(vec![65.66666666666667 + (record.edges[0].delay_ps - 65.66666666666667) / factor])).collect()
        };
        for (factor, passes) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
            let mut failures = Vec::new();
            let row = &rows("CLK->QN", &records, &spread(factor), &mut failures).unwrap()[0];
            let sigma_failures = failures.iter().filter(|failure| failure.contains("sigma")).count();
            assert_eq!(sigma_failures == 0, passes, "factor {factor}: {} %, {failures:?}", row.sigma_difference_pct);
        }
    }

    #[test]
    fn missing_or_short_batch_result_fails() {
        let records = [record(1, &[60.0, 70.0]), record(2, &[65.0, 72.0]), record(3, &[72.0, 80.0])];
        let mut batch = batch_of(&records, 1.0);
        batch[2] = Err(anyhow!("no w1 in the output"));
        let mut failures = Vec::new();
        rows("CLK->QN", &records, &batch, &mut failures).unwrap();
        assert_eq!(failures, ["sample 3: batch result: no w1 in the output"]);

        let mut short = batch_of(&records, 1.0);
        short[0].as_mut().unwrap().pop();
        assert!(format!("{:#}", rows("CLK->QN", &records, &short, &mut Vec::new()).unwrap_err()).contains("sample 1 has 2 session and 1 batch"));
        assert!(rows("CLK->QN", &records, &batch_of(&records[..2], 1.0), &mut Vec::new()).is_err());
    }

    #[test]
    fn failed_samples_stay_out_of_the_statistics() {
        let mut records = vec![record(1, &[60.0]), record(2, &[]), record(3, &[65.0]), record(4, &[72.0])];
        records[1].failure = Some("no edge".into());
        let mut batch = batch_of(&records, 1.0);
        batch[1] = Err(anyhow!("meas w0 failed"));
        let mut failures = Vec::new();
        let rows = rows("CLK->QN", &records, &batch, &mut failures).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
        assert_eq!(rows[0].samples, 3);
    }

    #[test]
    fn cell_of_two_arcs_or_none_fails() {
        let cells = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        let flop = crate::cell::load(&cells, "DFFHQNx1_ASAP7_75t_R").unwrap();
        assert_eq!(only_arc(&flop).unwrap().id(), "CLK->QN");
        let latch = crate::cell::load(&cells, "DHLx2_ASAP7_75t_R").unwrap();
        assert!(format!("{:#}", only_arc(&latch).unwrap_err()).contains("DHLx2_ASAP7_75t_R has 2 arcs"));
        let bare = CellSpec { arcs: Vec::new(), ..flop };
        assert!(format!("{:#}", only_arc(&bare).unwrap_err()).contains("has 0 arcs"));
    }

    #[test]
    fn altermod_lines_name_each_copy() {
        let lines = altermod_lines(&["nmos_rvt_nm0".into(), "pmos_rvt_nm12".into()], &[4.3548874776665585, 4.9]);
        assert_eq!(lines, ["altermod @nmos_rvt_nm0[phig] = 4.3548874776665585", "altermod @pmos_rvt_nm12[phig] = 4.9"]);
    }

    #[test]
    fn point_defaults_to_the_second_fit_load() {
        let cells = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        let request = Request { samples: 3, seed: 1, slew_ps: None, load_ff: None, jobs: 1 };
        let gate = crate::cell::load(&cells, "ICGx2_ASAP7_75t_R").unwrap();
        assert_eq!(point_of(&gate, &request).unwrap(), PointSpec { slew_ps: 20.0, load_ff: 5.76 });
        let given = Request { slew_ps: Some(56.6), load_ff: Some(8.15), ..request.clone() };
        assert_eq!(point_of(&gate, &given).unwrap(), PointSpec { slew_ps: 56.6, load_ff: 8.15 });
        assert!(point_of(&gate, &Request { load_ff: Some(-1.0), ..request }).is_err());
    }
}
