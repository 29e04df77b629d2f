// Setup and hold: jobs of every constrained pin, and the tables fitted from their bisections.

pub mod bisect;
pub mod rule;
pub mod run;

use crate::cell::CellSpec;
use crate::deck;
use crate::edge::Edge;
use crate::flow::{self, write_if_changed, Prepared};
use crate::kit::Corner;
use crate::params::{ConstraintParams, ParamFile, StateSurface};
use crate::pool;
use crate::project::{Pending, Project};
use crate::record::{ConstraintJob, ConstraintKind, ConstraintPoint, ConstraintRecord, EdgeSeparation, JobResult};
use crate::stimulus::{self, Job};
use crate::surface::{self, Sample};
use anyhow::{anyhow, bail, ensure, Context, Result};
use minijinja::context;
use serde::Serialize;

/// Fit set: data slews by clock slews, in ps.
pub const FIT_SLEWS_PS: [f64; 4] = [5.0, 20.0, 80.0, 320.0];

/// Unseen points, data by clock slew: off both grids in both axes, and one in the last interval
/// of each axis.
pub const UNSEEN_POINTS_PS: [(f64, f64); 4] = [(28.0, 226.0), (226.0, 28.0), (14.0, 56.6), (113.0, 113.0)];

/// Template of the written tables.
pub const TEMPLATE: &str = "constraint_template_7x7";

/// Fit points row by row of clock slew, then the unseen points.
pub fn points() -> Vec<ConstraintPoint> {
    let mut points = Vec::new();
    for clock_slew_ps in FIT_SLEWS_PS {
        for data_slew_ps in FIT_SLEWS_PS {
            points.push(ConstraintPoint { data_slew_ps, clock_slew_ps });
        }
    }
    points.extend(UNSEEN_POINTS_PS.iter().map(|&(data_slew_ps, clock_slew_ps)| ConstraintPoint { data_slew_ps, clock_slew_ps }));
    points
}

/// One constraint job's place: a pin's kind at one corner, in one side state where the entry
/// names several.
#[derive(Clone, Debug, PartialEq)]
pub struct JobPlace {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub related: String,
    pub kind: ConstraintKind,
    pub clock_edge: Edge,
    pub when: Option<String>,
    pub state: Option<String>,
}

impl JobPlace {
    pub fn timing_type(&self) -> String {
        self.kind.timing_type(self.clock_edge)
    }

    /// The table the job's bisections go into; the states of one entry share it.
    fn table(&self) -> (String, String, String, String) {
        (self.corner.clone(), self.cell.clone(), self.pin.clone(), self.timing_type())
    }
}

/// A selection of constrained pins: every one of the given cells and corners, or only the
/// named cell, pin and corner triples.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Selection {
    pub only: Vec<(String, String, String)>,
}

impl Selection {
    /// Reads CELL/PIN/CORNER triples.
    pub fn parse(items: &[String]) -> Result<Selection> {
        let mut only = Vec::new();
        for item in items {
            let parts: Vec<&str> = item.split('/').collect();
            let [cell, pin, corner] = parts.as_slice() else {
                bail!("--only {item}: give CELL/PIN/CORNER");
            };
            if [cell, pin, corner].iter().any(|part| part.is_empty()) {
                bail!("--only {item}: give CELL/PIN/CORNER");
            }
            only.push((cell.to_string(), pin.to_string(), corner.to_string()));
        }
        Ok(Selection { only })
    }

    pub fn takes(&self, cell: &str, pin: &str, corner: &str) -> bool {
        self.only.is_empty() || self.only.iter().any(|(c, p, k)| c == cell && p == pin && k == corner)
    }
}

/// Short label of a side state for run folders, such as D0_SI1 for "!D & SI".
fn state_label(state: &str) -> Result<String> {
    Ok(crate::cell::product_levels(state)?
        .iter()
        .map(|(name, level)| format!("{name}{}", u8::from(*level)))
        .collect::<Vec<_>>()
        .join("_"))
}

fn kind_of(timing_type: &str) -> Result<(ConstraintKind, Edge)> {
    let (kind, edge) = timing_type.split_once('_').ok_or_else(|| anyhow!("timing_type {timing_type} has no edge"))?;
    let kind = match kind {
        "setup" => ConstraintKind::Setup,
        "hold" => ConstraintKind::Hold,
        other => bail!("timing_type {timing_type}: {other} is neither setup nor hold"),
    };
    let edge = match edge {
        "rising" => Edge::Rise,
        "falling" => Edge::Fall,
        other => bail!("timing_type {timing_type}: {other} is no clock edge"),
    };
    Ok((kind, edge))
}

/// Jobs of every selected constraint of `cells` at one corner, each served by the result cache.
pub fn corner_jobs(
    project: &Project,
    corner: &Corner,
    cells: &[CellSpec],
    prepared: &Prepared,
    selection: &Selection,
) -> Result<Vec<(JobPlace, Job)>> {
    let mut jobs = Vec::new();
    let settle_factor = stimulus::settle_factor(&corner.process, corner.vdd, corner.temp);
    for spec in cells {
        let netlist = &prepared.netlists[&spec.name];
        let netlist_text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
        let nodes = flow::nodes_of(&netlist_text, &spec.name)?;
        let template = prepared
            .header
            .template(&spec.template)
            .ok_or_else(|| anyhow!("{}: template {} is not in the kit header", spec.name, spec.template))?;
        let smallest = template.index_2.as_ref().and_then(|loads| loads.first().copied()).ok_or_else(|| anyhow!("template {} has no index_2", template.name))?;
        for entry in &spec.constraints {
            if !selection.takes(&spec.name, &entry.pin, &corner.name) {
                continue;
            }
            let arc = spec
                .arcs
                .iter()
                .find(|arc| arc.related == entry.related)
                .ok_or_else(|| anyhow!("{}: no arc from {} to describe the runs by", spec.name, entry.related))?;
            let described = flow::stimulus(spec, arc)?;
            for state in entry.side_states() {
                let setting = spec.constraint_setting(entry, state)?;
                let held: Vec<(String, f64)> = setting
                    .held
                    .iter()
                    .map(|(name, level)| (name.to_lowercase(), if *level { corner.vdd } else { 0.0 }))
                    .collect();
                for timing_type in &entry.kinds {
                    let (kind, clock_edge) = kind_of(timing_type)?;
                    let mut id = format!("{}-{}-{timing_type}", entry.pin, entry.related);
                    if let Some(state) = state {
                        id = format!("{id}-{}", state_label(state)?);
                    }
                    let run_dir = project.run_dir("constraints", &corner.name, &format!("{}-{id}", spec.name));
                    let text = deck::render(
                        &project.decks_dir().join("constraint.sp"),
                        context! {
                            cell => spec.name, corner => corner.name, model_card => prepared.model_card,
                            netlist => netlist, temp => corner.temp, vdd => corner.vdd,
                            nodes => nodes.join(" "), output => setting.output.to_lowercase(),
                            clock => entry.related.to_lowercase(), pin => entry.pin.to_lowercase(), held => held,
                            options => spec.option_text(),
                        },
                    )?;
                    let deck_path = run_dir.join("deck.sp");
                    write_if_changed(&deck_path, &text)?;
                    let constraint = ConstraintJob {
                        kind,
                        pin: entry.pin.clone(),
                        clock: entry.related.clone(),
                        clock_edge,
                        output: setting.output.clone(),
                        rule: setting.rule,
                        inverting: setting.inverting,
                        load_ff: smallest * spec.load_scale,
                        points: points(),
                        fit_count: FIT_SLEWS_PS.len() * FIT_SLEWS_PS.len(),
                    };
                    let job = Job {
                        id: format!("{}/{}/{id}", corner.name, spec.name),
                        cell: spec.name.clone(),
                        corner: corner.name.clone(),
                        vdd: corner.vdd,
                        settle_factor,
                        deck: deck_path,
                        run_dir,
                        osdi: project.kit.osdi(),
                        thresholds: prepared.header.thresholds.clone(),
                        stimulus: described.clone(),
                        points: Vec::new(),
                        point_limit_multiple: stimulus::POINT_LIMIT_MULTIPLE,
                        first_rung: 0,
                        cache: Some(project.cache_dir()),
                        settle_scale: 1.0,
                        mismatch: None,
                        constraint: Some(constraint),
                    };
                    let place = JobPlace {
                        cell: spec.name.clone(),
                        corner: corner.name.clone(),
                        pin: entry.pin.clone(),
                        related: entry.related.clone(),
                        kind,
                        clock_edge,
                        when: entry.when.clone(),
                        state: state.map(str::to_string),
                    };
                    jobs.push((place, job));
                }
            }
        }
    }
    Ok(jobs)
}

/// Bisections of the side states of one table, each point and edge taking the larger separation.
/// Their runs add up.
pub fn larger_of(states: &[&[ConstraintRecord]]) -> Result<Vec<ConstraintRecord>> {
    let (first, rest) = states.split_first().ok_or_else(|| anyhow!("no side state to take the larger of"))?;
    let mut combined = first.to_vec();
    for other in rest {
        ensure!(other.len() == combined.len(), "side states hold {} and {} points", combined.len(), other.len());
        for (mine, theirs) in combined.iter_mut().zip(other.iter()) {
            ensure!(mine.point == theirs.point, "side states disagree on a point: {:?} and {:?}", mine.point, theirs.point);
            for edge in &mut mine.edges {
                let their = theirs
                    .edges
                    .iter()
                    .find(|their| their.data_edge == edge.data_edge)
                    .ok_or_else(|| anyhow!("a side state has no {} edge at {:?}", edge.data_edge, mine.point))?;
                if their.separation_ps > edge.separation_ps {
                    *edge = their.clone();
                }
            }
            mine.runs += theirs.runs;
            mine.simulated += theirs.simulated;
            mine.highest_rung = mine.highest_rung.max(theirs.highest_rung);
            mine.settle_ps = mine.settle_ps.max(theirs.settle_ps);
        }
    }
    Ok(combined)
}

/// The value a bisected separation gives the table, in ps: setup as the clock's 50 % time less the
/// data's, hold as the data's less the clock's, both as bisected.
pub fn reported(edge: &EdgeSeparation) -> f64 {
    edge.separation_ps
}

/// One table: its entry for the parameter file. Each side state is fitted on its own bisections,
/// and the table holds the larger of the states' surfaces, judged against the larger bisected
/// value at each unseen point.
pub fn table_entry(
    place: &JobPlace,
    states: &[(Option<String>, &[ConstraintRecord])],
    fit_count: usize,
    load_ff: f64,
    index_1: &[f64],
    index_2: &[f64],
    data_edge: Edge,
) -> Result<ConstraintParams> {
    let name = format!("{} {} {} {data_edge} at {}", place.cell, place.pin, place.timing_type(), place.corner);
    let samples = |records: &[ConstraintRecord]| -> Result<Vec<Sample>> {
        let mut samples = Vec::new();
        for record in records {
            let edge = record
                .edges
                .iter()
                .find(|edge| edge.data_edge == data_edge)
                .ok_or_else(|| anyhow!("{name}: no {data_edge} edge at {} by {} ps", record.point.data_slew_ps, record.point.clock_slew_ps))?;
            samples.push(Sample {
                data_slew_ps: record.point.data_slew_ps,
                clock_slew_ps: record.point.clock_slew_ps,
                value_ps: reported(edge),
            });
        }
        ensure!(samples.len() >= fit_count, "{name}: {fit_count} fit points of {}", samples.len());
        Ok(samples)
    };

    // each state's surface
    let mut fits = Vec::new();
    for (state, records) in states {
        let samples = samples(records)?;
        let fitted = surface::fit(&samples[..fit_count])
            .with_context(|| format!("{name}{}: surface fit", state.as_ref().map(|state| format!(" in state {state}")).unwrap_or_default()))?;
        fits.push((state.clone(), fitted));
    }
    let ((state, first), others) = fits.split_first().ok_or_else(|| anyhow!("{name}: no side state"))?;
    let surfaces: Vec<_> = fits.iter().map(|(_, fitted)| fitted.coefficients).collect();

    // the larger state at every point
    let lists: Vec<&[ConstraintRecord]> = states.iter().map(|(_, records)| *records).collect();
    let records = larger_of(&lists).with_context(|| name.clone())?;
    let samples = samples(&records)?;
    let (fit, unseen) = samples.split_at(fit_count);
    let table = surface::table(&surfaces, index_1, index_2);
    let judged = surface::judge(&surfaces, &table, unseen).with_context(|| name.clone())?;
    Ok(ConstraintParams {
        cell: place.cell.clone(),
        pin: place.pin.clone(),
        related: place.related.clone(),
        timing_type: place.timing_type(),
        constrained_edge: data_edge,
        when: place.when.clone(),
        load_ff,
        form: surface::SEVEN_TERM.to_string(),
        coefficients: first.coefficients,
        state: if others.is_empty() { None } else { state.clone() },
        other_states: others
            .iter()
            .map(|(state, fitted)| {
                Ok(StateSurface {
                    state: state.clone().ok_or_else(|| anyhow!("{name}: a table of several states has one without a name"))?,
                    coefficients: fitted.coefficients,
                    worst_fit_ratio: fitted.worst_fit_ratio,
                })
            })
            .collect::<Result<_>>()?,
        worst_fit_ratio: surface::worst_ratio(&surfaces, fit).with_context(|| name.clone())?,
        worst_unseen_ratio: judged.worst_surface_ratio,
        worst_table_ratio: judged.worst_table_ratio,
        highest_rung: records.iter().map(|record| record.highest_rung).max().unwrap_or(0),
        runs: records.iter().map(|record| record.runs).sum(),
        fit_points: fit.iter().map(|sample| [sample.data_slew_ps, sample.clock_slew_ps, sample.value_ps]).collect(),
        unseen_points: unseen
            .iter()
            .zip(&judged.points)
            .map(|(sample, point)| [sample.data_slew_ps, sample.clock_slew_ps, sample.value_ps, point.surface_ps, point.table_ps])
            .collect(),
    })
}

/// One table's verdict, as the check file and the printed table give it.
#[derive(Clone, Debug, Serialize)]
pub struct TableVerdict {
    pub corner: String,
    pub cell: String,
    pub pin: String,
    pub timing_type: String,
    pub constrained_edge: Edge,
    pub worst_fit_ratio: f64,
    pub worst_unseen_ratio: f64,
    pub worst_table_ratio: f64,
    pub in_library: bool,
    pub runs: usize,
    pub highest_rung: usize,
    /// Values at 5 by 5, 20 by 20 and 320 by 320 ps, bisected
    pub at_grid: Vec<[f64; 3]>,
}

#[derive(Clone, Debug, Serialize)]
pub struct Report {
    pub passed: bool,
    pub simulated: usize,
    pub served: usize,
    pub tables: Vec<TableVerdict>,
    /// Jobs whose edges took a shunt to find their operating point, each as "job: edge: options"
    pub stand_ins: Vec<String>,
    pub failures: Vec<String>,
}

/// Key of a table left out of its corner's library.
pub fn pending_key(entry: &ConstraintParams, corner: &str) -> String {
    format!("constraint:{}/{corner}/{}/{}/{}", entry.cell, entry.pin, entry.timing_type, entry.constrained_edge)
}

/// A table that misses must be listed as left out, and a listed one must miss.
pub fn judge(entry: &ConstraintParams, corner: &str, pending: &Pending) -> Option<String> {
    let listed = pending.constraint_left_out(&entry.cell, corner, &entry.pin, &entry.timing_type, entry.constrained_edge);
    let worst = entry.worst_unseen_ratio.max(entry.worst_table_ratio);
    match (entry.passes(), listed) {
        (true, true) => Some(format!("{} passes its unseen points (worst {worst:.3}), so its pending row must go", pending_key(entry, corner))),
        (false, false) => Some(format!(
            "{} misses its unseen points: surface {:.3}, table {:.3} of the bound; list it in signoff/pending to leave it out",
            pending_key(entry, corner),
            entry.worst_unseen_ratio,
            entry.worst_table_ratio
        )),
        _ => None,
    }
}

/// Bisects every constraint of `cells` at `corners`, fits the tables and writes them into each
/// corner's parameter file in place of the entries they replace.
pub fn constraints(project: &Project, corners: &[Corner], cells: &[CellSpec], selection: &Selection, workers: usize) -> Result<Report> {
    let prepared = flow::prepare_all(project, corners, cells)?;
    let mut places = Vec::new();
    let mut jobs = Vec::new();
    for (corner, prepared) in corners.iter().zip(&prepared) {
        for (place, job) in corner_jobs(project, corner, cells, prepared, selection)? {
            places.push(place);
            jobs.push(job);
        }
    }
    if jobs.is_empty() {
        bail!("no cell of those asked for names a constraint");
    }

    // every parameter file is read before any run, so a missing one costs no simulation
    let mut files = Vec::new();
    for corner in corners {
        let path = project.params_file(&corner.name);
        let params = ParamFile::read(&path).with_context(|| format!("corner {}: run make first", corner.name))?;
        files.push((path, params));
    }
    let exe = pool::current_exe()?;
    let planned = jobs.clone();
    let results = pool::run(jobs, workers, &exe, "constraints")?;
    let pending = project.pending()?;

    let mut tables = Vec::new();
    let mut failures = Vec::new();
    for ((corner, prepared), (path, mut params)) in corners.iter().zip(&prepared).zip(files) {
        let template = prepared.header.template(TEMPLATE).ok_or_else(|| anyhow!("the kit header has no {TEMPLATE}"))?;
        let index_2 = template.index_2.clone().ok_or_else(|| anyhow!("{TEMPLATE} has no index_2"))?;

        // the side states of one table side by side, in the order of their first job
        let mut groups: Vec<(&JobPlace, &ConstraintJob, Vec<(Option<String>, &[ConstraintRecord])>)> = Vec::new();
        for ((place, job), result) in places.iter().zip(&planned).zip(&results) {
            if place.corner != corner.name {
                continue;
            }
            let constraint = job.constraint.as_ref().expect("constraint jobs");
            check_result(job, result)?;
            let state = (place.state.clone(), result.constraints.as_slice());
            match groups.iter_mut().find(|(first, _, _)| first.table() == place.table()) {
                Some((_, _, states)) => states.push(state),
                None => groups.push((place, constraint, vec![state])),
            }
        }

        let mut entries = Vec::new();
        for (place, constraint, states) in groups {
            for data_edge in run::DATA_EDGES {
                let entry = table_entry(place, &states, constraint.fit_count, constraint.load_ff, &template.index_1, &index_2, data_edge)?;
                if let Some(failure) = judge(&entry, &corner.name, &pending) {
                    failures.push(failure);
                }
                let listed =
                    pending.constraint_left_out(&entry.cell, &corner.name, &entry.pin, &entry.timing_type, data_edge);
                let at_grid = [5.0, 20.0, 320.0]
                    .iter()
                    .filter_map(|&slew| entry.fit_points.iter().find(|p| p[0] == slew && p[1] == slew).copied())
                    .collect();
                tables.push(TableVerdict {
                    corner: corner.name.clone(),
                    cell: entry.cell.clone(),
                    pin: entry.pin.clone(),
                    timing_type: entry.timing_type.clone(),
                    constrained_edge: data_edge,
                    worst_fit_ratio: entry.worst_fit_ratio,
                    worst_unseen_ratio: entry.worst_unseen_ratio,
                    worst_table_ratio: entry.worst_table_ratio,
                    in_library: entry.passes() && !listed,
                    runs: entry.runs,
                    highest_rung: entry.highest_rung,
                    at_grid,
                });
                entries.push(entry);
            }
        }

        // replace the entries of the same table, keep the others
        params.constraints.retain(|old| {
            !entries.iter().any(|new| {
                new.cell == old.cell && new.pin == old.pin && new.related == old.related && new.timing_type == old.timing_type
                    && new.constrained_edge == old.constrained_edge && new.when == old.when
            })
        });
        params.constraints.extend(entries);
        params.write(&path)?;
    }

    Ok(Report {
        passed: failures.is_empty(),
        simulated: results.iter().map(|result| result.simulated).sum(),
        served: results.iter().map(|result| result.served).sum(),
        tables,
        stand_ins: results
            .iter()
            .flat_map(|result| result.stand_ins.iter().map(move |stand_in| format!("{}: {stand_in}", result.id)))
            .collect(),
        failures,
    })
}

fn check_result(job: &Job, result: &JobResult) -> Result<()> {
    let constraint = job.constraint.as_ref().expect("constraint jobs");
    if result.id != job.id || result.constraints.len() != constraint.points.len() {
        bail!("job {} returned {} of {} constraint points", job.id, result.constraints.len(), constraint.points.len());
    }
    for (record, point) in result.constraints.iter().zip(&constraint.points) {
        if record.point != *point {
            bail!("job {} returned a point {:?} where {point:?} was asked for", job.id, record.point);
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn points_are_the_fit_set_then_the_unseen_ones() {
        let points = points();
        assert_eq!(points.len(), 20);
        assert_eq!(points[1], ConstraintPoint { data_slew_ps: 20.0, clock_slew_ps: 5.0 });
        for point in &points[16..] {
            assert!(!FIT_SLEWS_PS.contains(&point.data_slew_ps) && !FIT_SLEWS_PS.contains(&point.clock_slew_ps));
            for slew in [point.data_slew_ps, point.clock_slew_ps] {
                assert!(![5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0].contains(&slew), "{slew} is on the template grid");
            }
        }
        assert!(points[16..].iter().any(|p| p.data_slew_ps > 160.0 && p.clock_slew_ps < 160.0));
        assert!(points[16..].iter().any(|p| p.clock_slew_ps > 160.0 && p.data_slew_ps < 160.0));
    }

    fn record(data_slew_ps: f64, rise: f64, fall: f64, runs: usize) -> ConstraintRecord {
        let edge = |data_edge, separation_ps: f64| EdgeSeparation {
            data_edge,
            separation_ps,
            failing_ps: separation_ps - 0.05,
            reference_delay_ps: Some(40.0),
        };
        ConstraintRecord {
            point: ConstraintPoint { data_slew_ps, clock_slew_ps: 20.0 },
            settle_ps: 150.0,
            edges: vec![edge(Edge::Rise, rise), edge(Edge::Fall, fall)],
            runs,
            simulated: runs,
            highest_rung: 0,
        }
    }

    #[test]
    fn a_select_table_takes_the_larger_state_in_either_order() {
        let ones = [record(5.0, 12.0, -3.0, 9), record(20.0, 14.5, 6.0, 8)];
        let zeros = [record(5.0, 11.0, -2.5, 10), record(20.0, 15.0, 5.0, 7)];
        for states in [[&ones[..], &zeros[..]], [&zeros[..], &ones[..]]] {
            let larger = larger_of(&states).unwrap();
            let values: Vec<[f64; 2]> = larger.iter().map(|record| [record.edges[0].separation_ps, record.edges[1].separation_ps]).collect();
            assert_eq!(values, [[12.0, -2.5], [15.0, 6.0]]);
            assert_eq!(larger.iter().map(|record| record.runs).collect::<Vec<_>>(), [19, 15]);
        }

        // states at other points, or none
        let elsewhere = [record(80.0, 1.0, 1.0, 1), record(20.0, 1.0, 1.0, 1)];
        assert!(larger_of(&[&ones[..], &elsewhere[..]]).is_err());
        assert!(larger_of(&[&ones[..], &ones[..1]]).is_err());
        assert!(larger_of(&[]).is_err());
    }

    // bisections of one edge pair from a surface of each edge, at every point of a job
    fn bisected(rise: &crate::surface::Coefficients, fall: &crate::surface::Coefficients) -> Vec<ConstraintRecord> {
        points()
            .iter()
            .map(|point| {
                let (p, c) = (point.data_slew_ps, point.clock_slew_ps);
                ConstraintRecord { point: *point, ..record(p, rise.evaluate(p, c), fall.evaluate(p, c), 8) }
            })
            .collect()
    }

    #[test]
    fn a_select_table_holds_the_larger_state_surface_in_either_order() {
        use crate::surface::Coefficients;
        // crossing near 80 ps of clock slew, as the select pin's two levels do
        let ones = Coefficients::from([12.0, -0.1, 0.5, 0.0, 0.0, 0.0, 0.0]);
        let zeros = Coefficients::from([4.0, 0.05, 0.2, 0.0, 0.0, 0.0, 0.0]);
        let place = JobPlace {
            cell: "SDFHx2_ASAP7_75t_R".into(),
            corner: "tt".into(),
            pin: "SE".into(),
            related: "CLK".into(),
            kind: ConstraintKind::Setup,
            clock_edge: Edge::Rise,
            when: None,
            state: Some("!D & SI".into()),
        };
        let (a, b) = (bisected(&ones, &zeros), bisected(&zeros, &ones));
        let index = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
        let mut tables = Vec::new();
        for states in [
            vec![(Some("!D & SI".to_string()), a.as_slice()), (Some("D & !SI".to_string()), b.as_slice())],
            vec![(Some("D & !SI".to_string()), b.as_slice()), (Some("!D & SI".to_string()), a.as_slice())],
        ] {
            for edge in [Edge::Rise, Edge::Fall] {
                let entry = table_entry(&place, &states, 16, 1.44, &index, &index, edge).unwrap();
                assert_eq!(entry.other_states.len(), 1);
                assert!(entry.worst_fit_ratio < 1e-9 && entry.worst_unseen_ratio < 1e-9, "{entry:?}");
                let table = crate::surface::table(&entry.surfaces(), &index, &index);
                for (row, &p) in index.iter().enumerate() {
                    for (column, &c) in index.iter().enumerate() {
                        let larger = ones.evaluate(p, c).max(zeros.evaluate(p, c));
                        assert!((table.values[row][column] - larger).abs() < 1e-9, "{p} by {c}");
                    }
                }
                let larger_point = entry.fit_points.iter().find(|point| point[0] == 5.0 && point[1] == 320.0).unwrap();
                assert!((larger_point[2] - zeros.evaluate(5.0, 320.0)).abs() < 1e-9);
                assert_eq!(entry.runs, 20 * 16);
                tables.push((edge, table));
            }
        }
        assert_eq!(tables[0], tables[2]);
        assert_eq!(tables[1], tables[3]);

        // a single state names none
        let single = table_entry(&place, &[(None, a.as_slice())], 16, 1.44, &index, &index, Edge::Rise).unwrap();
        assert_eq!((single.state, single.other_states.len()), (None, 0));
    }

    #[test]
    fn only_takes_cell_pin_corner_triples() {
        let selection = Selection::parse(&["ICGx2_ASAP7_75t_R/ENA/tt".to_string()]).unwrap();
        assert!(selection.takes("ICGx2_ASAP7_75t_R", "ENA", "tt"));
        assert!(!selection.takes("ICGx2_ASAP7_75t_R", "ENA", "ss"));
        assert!(!selection.takes("ICGx2_ASAP7_75t_R", "SE", "tt"));
        assert!(Selection::default().takes("any", "pin", "corner"));
        for bad in ["ICGx2_ASAP7_75t_R/ENA", "ICGx2_ASAP7_75t_R//tt", "a/b/c/d"] {
            assert!(Selection::parse(&[bad.to_string()]).is_err(), "{bad}");
        }
        assert_eq!(state_label("!D & SI").unwrap(), "D0_SI1");
    }

    #[test]
    fn timing_types_read_both_ways() {
        assert_eq!(kind_of("setup_rising").unwrap(), (ConstraintKind::Setup, Edge::Rise));
        assert_eq!(kind_of("hold_falling").unwrap(), (ConstraintKind::Hold, Edge::Fall));
        assert!(kind_of("removal_rising").is_err());
        assert!(kind_of("setup").is_err());
        for (kind, edge) in [(ConstraintKind::Setup, Edge::Fall), (ConstraintKind::Hold, Edge::Rise)] {
            assert_eq!(kind_of(&kind.timing_type(edge)).unwrap(), (kind, edge));
        }
    }
}
