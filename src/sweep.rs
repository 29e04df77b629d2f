// A job's loop over its points in one session, and the lines that sum up a run.

use crate::cache::{self, Cache, JobKeys};
use crate::edge::Edge;
use crate::ladder::{breakpoint_failure, with_retries, RUNGS};
use crate::measure;
use crate::ngspice::Session;
use crate::record::{EdgeRecord, JobResult, PointRecord, PointSpec};
use crate::stimulus::{plan, plan_retry, Job, Plan, POINT_LIMIT_MULTIPLE};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// The line each command that runs jobs prints once its run is done.
pub fn count_line(label: &str, results: &[JobResult]) -> String {
    let simulated: usize = results.iter().map(|result| result.simulated).sum();
    let served: usize = results.iter().map(|result| result.served).sum();
    let samples: usize = results.iter().map(|result| result.samples.len()).sum();
    if results.iter().any(|result| !result.constraints.is_empty()) {
        return format!("{label}: {simulated} runs simulated, {served} served from the cache or shared within a point");
    }
    if samples > 0 {
        return format!("{label}: {simulated} runs of {samples} samples in session");
    }
    format!("{label}: {simulated} points simulated, {served} served from the cache")
}

/// The largest count of accepted time points over a point's stop time over its maximum step, at
/// the rung and retry it passed at, with the point that gave it. None when no point was run.
pub fn step_ratio_line(label: &str, jobs: &[Job], results: &[JobResult]) -> Result<Option<String>> {
    if jobs.len() != results.len() {
        bail!("{} jobs but {} results", jobs.len(), results.len());
    }
    let mut largest: Option<(f64, String)> = None;
    for (job, result) in jobs.iter().zip(results) {
        if job.id != result.id {
            bail!("result of job {} stands where job {} was planned", result.id, job.id);
        }
        for record in &result.points {
            let point = PointSpec { slew_ps: record.slew_ps, load_ff: record.load_ff };
            let steps = plan_retry(job, &point, result.rung, record.retries)?.steps;
            let ratio = record.accepted_points as f64 / steps;
            if largest.as_ref().map_or(true, |(best, _)| ratio > *best) {
                let what = format!("{} at {}, {} ps, {} fF", job.cell, job.corner, record.slew_ps, record.load_ff);
                largest = Some((ratio, what));
            }
        }
    }
    Ok(largest.map(|(ratio, what)| {
        format!("{label}: at most {ratio:.3} accepted time points per maximum step in the stop time ({what}); the limit is {POINT_LIMIT_MULTIPLE}")
    }))
}

/// Fails unless `record` holds exactly one edge for each window of the point's plan, in order, so
/// a side state that went missing, in the cache or anywhere else, is never skipped.
pub fn check_edges(job: &Job, record: &PointRecord, rung: usize) -> Result<()> {
    let point = PointSpec { slew_ps: record.slew_ps, load_ff: record.load_ff };
    let plan = plan(job, &point, rung)?;
    let expected: Vec<(Edge, Edge, &str)> =
        plan.windows.iter().map(|w| (w.edge.input_edge, w.edge.output_edge, w.side.as_str())).collect();
    let found: Vec<(Edge, Edge, &str)> =
        record.edges.iter().map(|e| (e.input_edge, e.output_edge, e.side.as_str())).collect();
    if expected != found {
        bail!(
            "{} at {}, {} ps, {} fF holds edges {found:?} where its plan measures {expected:?}",
            job.cell,
            job.corner,
            record.slew_ps,
            record.load_ff
        );
    }
    Ok(())
}

/// Sends a plan to the session: reset, saves, the rung's options, the alters and then `extra`.
pub fn send_plan(session: &Session, plan: &Plan, extra: &[String]) -> Result<()> {
    // ngspice drops saves and options on reset, so both go in again after every reset
    session.command("reset")?;
    session.command(&format!("save {}", plan.saves.join(" ")))?;
    for line in plan.options.iter().chain(&plan.alters).chain(extra) {
        session.command(line)?;
    }
    Ok(())
}

/// Runs the plan's analysis. A timestep too small at a breakpoint of the stimulus comes back
/// as a [`BreakpointFailure`](crate::ladder::BreakpointFailure).
pub fn run_plan(session: &Session, plan: &Plan) -> Result<usize> {
    let breakpoints = plan.breakpoints()?;
    let mut needed = vec!["time".to_string()];
    needed.extend(plan.saves.iter().cloned());
    match session.run(&plan.tran, plan.point_limit, &needed) {
        Ok(stats) => Ok(stats.accepted_points),
        Err(error) => Err(match breakpoint_failure(&format!("{error:#}"), &breakpoints) {
            Some(failure) => error.context(failure),
            None => error,
        }),
    }
}

/// Every vector that the plan's windows and charges read, copied out of the current plot.
pub fn plan_vectors(session: &Session, plan: &Plan) -> Result<BTreeMap<String, Vec<f64>>> {
    let mut vectors = BTreeMap::new();
    vectors.insert("time".to_string(), session.vector("time")?);
    let names = plan.windows.iter().flat_map(|w| [&w.input, &w.output]).chain(plan.charges.iter().map(|c| &c.source));
    for name in names {
        if !vectors.contains_key(name) {
            vectors.insert(name.clone(), session.vector(name)?);
        }
    }
    Ok(vectors)
}

fn trace<'a>(vectors: &'a BTreeMap<String, Vec<f64>>, name: &str) -> Result<&'a [f64]> {
    vectors.get(name).map(Vec::as_slice).ok_or_else(|| anyhow::anyhow!("vector {name} was not copied"))
}

/// The edges of every window of a plan, in order.
pub fn measure_windows(job: &Job, plan: &Plan, point: &PointSpec, vectors: &BTreeMap<String, Vec<f64>>) -> Result<Vec<EdgeRecord>> {
    let time = trace(vectors, "time")?;
    let mut edges = Vec::new();
    for window in &plan.windows {
        let (input, output) = (trace(vectors, &window.input)?, trace(vectors, &window.output)?);
        let result = measure::measure_edge(time, input, output, job.vdd, &window.edge, &job.thresholds).with_context(|| {
            format!("{} {} edge of {} at {} ps, {} fF", window.output, window.edge.output_edge, job.cell, point.slew_ps, point.load_ff)
        })?;
        edges.push(EdgeRecord {
            input_edge: window.edge.input_edge,
            output_edge: window.edge.output_edge,
            delay_ps: result.delay * 1e12,
            slew_ps: result.slew * 1e12,
            side: window.side.clone(),
        });
    }
    Ok(edges)
}

/// Simulates and measures one point at one rung and retry. A timestep too small at a breakpoint
/// of the stimulus comes back as a [`BreakpointFailure`](crate::ladder::BreakpointFailure).
pub fn run_point(session: &Session, job: &Job, point: &PointSpec, rung: usize, retry: usize) -> Result<PointRecord> {
    let plan = plan_retry(job, point, rung, retry)?;
    send_plan(session, &plan, &[])?;
    let accepted_points = run_plan(session, &plan)?;

    // copy every vector out before the plot goes
    let vectors = plan_vectors(session, &plan)?;
    let mut record = PointRecord {
        slew_ps: point.slew_ps,
        load_ff: point.load_ff,
        accepted_points,
        edges: measure_windows(job, &plan, point, &vectors)?,
        capacitance_rise_ff: None,
        capacitance_fall_ff: None,
        retries: retry,
        captures: Vec::new(),
    };
    let time = trace(&vectors, "time")?;
    for charge in &plan.charges {
        let current = trace(&vectors, &charge.source)?;
        let farads =
            measure::settled_capacitance(time, current, charge.start, charge.ramp_end, charge.end, charge.rule, job.vdd)
                .with_context(|| {
                    format!("{} {} charge of {} at {} ps", charge.source, charge.edge, job.cell, point.slew_ps)
                })?;
        match charge.edge {
            Edge::Rise => record.capacitance_rise_ff = Some(farads * 1e15),
            Edge::Fall => record.capacitance_fall_ff = Some(farads * 1e15),
        }
    }
    session.command("destroy all")?;
    Ok(record)
}

/// Runs a whole job, climbing the retry ladder for the whole sweep whenever one point fails.
///
/// Within rungs 2 and 3 a point that fails at a breakpoint is first run again with its data edges
/// moved, up to three times, and fails its rung only when every retry fails.
///
/// With a cache folder the job is first served whole from the lowest rung at which every point
/// has an entry, and the circuit is then never loaded. Otherwise each point at each rung is taken
/// from its entry where there is one, and simulated and stored where there is none. A point's
/// entry may be that of any of its retries, the first one stored.
///
/// `on_start` hears of every run before it starts, retries included, with the point's index and
/// rung, and its error ends the job at once. `on_point` hears of every point done, simulated or
/// served.
pub fn run_job(
    session: &Session,
    job: &Job,
    mut on_start: impl FnMut(usize, &PointSpec, usize) -> Result<()>,
    mut on_point: impl FnMut(usize, &PointRecord),
) -> Result<JobResult> {
    let deck = std::fs::read_to_string(&job.deck)
        .with_context(|| format!("cannot read deck {}", job.deck.display()))?;

    // the key takes the version of the library this session runs
    let cached = match &job.cache {
        Some(dir) => {
            let ngspice = cache::ngspice_version(session)?;
            Some((Cache::new(dir), JobKeys::new(job, &deck, &ngspice)?))
        }
        None => None,
    };
    if let Some((cache, keys)) = &cached {
        if let Some(result) = cache::serve_job(job, cache, keys)? {
            for record in &result.points {
                check_edges(job, record, result.rung)?;
            }
            for (index, record) in result.points.iter().enumerate() {
                on_point(index, record);
            }
            return Ok(result);
        }
    }

    let mut loaded = false;
    let mut simulated = 0;
    let mut served = 0;
    let mut last_error: Option<anyhow::Error> = None;
    let mut rung_failures = Vec::new();
    for rung in job.first_rung..RUNGS.len() {
        if let Some(error) = &last_error {
            rung_failures.push(format!("{error:#}"));
        }
        let mut points = Vec::with_capacity(job.points.len());
        let mut failed = false;
        for (index, point) in job.points.iter().enumerate() {
            let entry = match &cached {
                Some((cache, keys)) => Some((cache, keys.point_retries(job, point, rung)?)),
                None => None,
            };
            if let Some((cache, retry_keys)) = &entry {
                if let Some(record) = cache.lookup_first(retry_keys)? {
                    check_edges(job, &record, rung)?;
                    served += 1;
                    on_point(index, &record);
                    points.push(record);
                    continue;
                }
            }

            if !loaded {
                session.load_circuit(&deck)?;
                loaded = true;
            }
            let outcome = with_retries(rung, |retry| {
                on_start(index, point, rung)?;
                simulated += 1;
                let outcome = run_point(session, job, point, rung, retry);
                if outcome.is_err() {
                    let _ = session.command("destroy all");
                }
                Ok(outcome)
            })?;
            match outcome {
                Ok(record) => {
                    if let Some((cache, retry_keys)) = &entry {
                        let key = retry_keys
                            .get(record.retries)
                            .ok_or_else(|| anyhow::anyhow!("point passed at retry {}, past those of rung {rung}", record.retries))?;
                        cache.store(key, &job.id, rung, &record)?;
                    }
                    on_point(index, &record);
                    points.push(record);
                }
                Err(error) => {
                    last_error = Some(error.context(format!(
                        "{} at {}: point {} ps, {} fF failed at rung {} ({})",
                        job.cell, job.corner, point.slew_ps, point.load_ff, rung, RUNGS[rung]
                    )));
                    failed = true;
                    break;
                }
            }
        }
        if !failed {
            return Ok(JobResult::at_rung(job, rung, rung_failures, points, simulated, served));
        }
    }
    Err(last_error.unwrap_or_else(|| anyhow::anyhow!("{} at {}: no rung left", job.cell, job.corner)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::record::tests::measured;
    use crate::record::SampleRecord;
    use crate::stimulus::tests::{flop, job, shipped};

    #[test]
    fn count_line_sums_every_job() {
        let result = |simulated, served| JobResult {
            id: "test".into(),
            cell: "INVx1_ASAP7_75t_R".into(),
            corner: "tt".into(),
            rung: 0,
            rung_name: RUNGS[0].into(),
            rung_failures: Vec::new(),
            simulated,
            served,
            points: Vec::new(),
            samples: Vec::new(),
            constraints: Vec::new(),
            stand_ins: Vec::new(),
        };
        let results = [result(16, 0), result(3, 13), result(0, 1)];
        assert_eq!(count_line("characterise", &results), "characterise: 19 points simulated, 14 served from the cache");
        assert_eq!(count_line("playback", &[]), "playback: 0 points simulated, 0 served from the cache");
        let mut sampled = result(5, 0);
        sampled.samples = (1..=4)
            .map(|number| SampleRecord {
                number,
                settle_scale: 2.0,
                rerun: number == 3,
                accepted_points: 100,
                edges: Vec::new(),
                failure: None,
            })
            .collect();
        assert_eq!(count_line("mismatch", &[sampled]), "mismatch: 5 runs of 4 samples in session");
    }

    #[test]
    fn step_ratio_takes_the_largest_point_in_either_order() {
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        let steps = plan(&job(flop()), &point, 0).unwrap().steps;
        let result = |id: &str, cell: &str, accepted: usize| JobResult {
            id: id.into(),
            cell: cell.into(),
            corner: "tt".into(),
            rung: 0,
            rung_name: RUNGS[0].into(),
            rung_failures: Vec::new(),
            simulated: 1,
            served: 0,
            points: vec![PointRecord {
                slew_ps: 20.0,
                load_ff: 2.88,
                accepted_points: accepted,
                retries: 0,
                edges: Vec::new(),
                capacitance_rise_ff: None,
                capacitance_fall_ff: None,
                captures: Vec::new(),
            }],
            samples: Vec::new(),
            constraints: Vec::new(),
            stand_ins: Vec::new(),
        };
        let job_of = |id: &str, cell: &str| Job { id: id.into(), cell: cell.into(), ..job(flop()) };
        let (low, high) = ((0.9 * steps) as usize, (1.1 * steps) as usize);
        let jobs = [job_of("a", "LOWx1"), job_of("b", "HIGHx1")];
        for results in [[result("a", "LOWx1", low), result("b", "HIGHx1", high)], [result("a", "LOWx1", high), result("b", "HIGHx1", low)]] {
            let line = step_ratio_line("playback", &jobs, &results).unwrap().unwrap();
            let expected = format!("{:.3}", high as f64 / steps);
            assert!(line.contains(&expected) && line.contains(&results.iter().find(|r| r.points[0].accepted_points == high).unwrap().cell), "{line}");
        }

        // a ratio just past the limit is reported as it is
        let past = (2.0 * steps).ceil() as usize + 1;
        let line = step_ratio_line("make", &jobs[..1], &[result("a", "LOWx1", past)]).unwrap().unwrap();
        assert!(line.contains(&format!("{:.3}", past as f64 / steps)), "{line}");

        // nothing run, mismatched or misordered lists
        assert_eq!(step_ratio_line("make", &[], &[]).unwrap(), None);
        assert!(step_ratio_line("make", &jobs, &[result("a", "LOWx1", low)]).is_err());
        assert!(step_ratio_line("make", &jobs, &[result("b", "HIGHx1", low), result("a", "LOWx1", low)]).is_err());
    }

    #[test]
    fn record_missing_a_state_fails() {
        let job = job(shipped("ICGx2_ASAP7_75t_R"));
        let point = PointSpec { slew_ps: 20.0, load_ff: 2.88 };
        let plan = plan(&job, &point, 0).unwrap();
        let edges: Vec<EdgeRecord> = plan
            .windows
            .iter()
            .enumerate()
            .map(|(i, w)| EdgeRecord { input_edge: w.edge.input_edge, ..measured(w.edge.output_edge, 20.0 + i as f64, &w.side) })
            .collect();
        let record = |edges: Vec<EdgeRecord>| PointRecord {
            slew_ps: 20.0,
            load_ff: 2.88,
            accepted_points: 1,
            retries: 0,
            edges,
            capacitance_rise_ff: None,
            capacitance_fall_ff: None,
            captures: Vec::new(),
        };
        check_edges(&job, &record(edges.clone()), 0).unwrap();
        let mut missing = edges.clone();
        missing.pop();
        assert!(format!("{:#}", check_edges(&job, &record(missing), 0).unwrap_err()).contains("ENA=0 SE=0"));
        let mut swapped = edges.clone();
        swapped.swap(0, 2);
        assert!(check_edges(&job, &record(swapped), 0).is_err());
        let mut renamed = edges;
        renamed[6].side = "ENA=1 SE=1".into();
        assert!(check_edges(&job, &record(renamed), 0).is_err());
    }
}
