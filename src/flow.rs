// Kit preparation and characterisation jobs for the corners of the limits file.

use crate::cell::CellSpec;
use crate::deck;
use crate::kit::{self, Corner, KitHeader};
use crate::params::{ArcMeasurements, CellMeasurements, PinCapacitance as MeasuredCapacitance};
use crate::pool;
use crate::project::Project;
use crate::sweep::{self, Job, JobResult, PointSpec, Stimulus};
use anyhow::{anyhow, bail, Context, Result};
use minijinja::context;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Accepted time points past which a run is halted.
pub const POINT_LIMIT: usize = 400_000;

pub fn write_if_changed(path: &Path, text: &str) -> Result<()> {
    if std::fs::read_to_string(path).ok().as_deref() == Some(text) {
        return Ok(());
    }
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir)?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// Kit files of one corner, prepared for ngspice.
pub struct Prepared {
    pub model_card: PathBuf,
    pub netlists: BTreeMap<String, PathBuf>,
    pub header: KitHeader,
}

/// The header statements of the kit's Liberty for the corner's process, with the inverter
/// templates of the INVBUF library added.
pub fn kit_header(project: &Project, corner: &Corner) -> Result<KitHeader> {
    let mut header = kit::header::read_header(&project.kit.liberty("SEQ", &corner.process)?)?;
    let extra = kit::header::read_header(&project.kit.liberty("INVBUF", &corner.process)?)?;
    for template in extra.templates {
        match header.template(&template.name) {
            Some(existing) if *existing != template => {
                bail!("template {} differs between the SEQ and INVBUF headers", template.name)
            }
            Some(_) => {}
            None => header.templates.push(template),
        }
    }
    if header.thresholds != extra.thresholds {
        bail!("the SEQ and INVBUF headers of {} differ in thresholds", corner.process);
    }
    Ok(header)
}

pub fn prepare(project: &Project, corner: &Corner, cells: &[CellSpec]) -> Result<Prepared> {
    let dir = project.kit_dir(&corner.name);
    let card_source = project.kit.model_card(&corner.process)?;
    let card = std::fs::read_to_string(&card_source)
        .with_context(|| format!("cannot read model card {}", card_source.display()))?;
    let model_card = dir.join(format!("models_{}.pm", corner.process));
    write_if_changed(&model_card, &kit::models::strip_card(&card))?;

    let netlist_path = project.kit.netlist();
    let netlist = std::fs::read_to_string(&netlist_path)
        .with_context(|| format!("cannot read kit netlist {}", netlist_path.display()))?;
    let mut netlists = BTreeMap::new();
    for spec in cells {
        let text = kit::netlist::extract_cell(&netlist, &spec.name)?;
        let path = dir.join(format!("{}.sp", spec.name));
        write_if_changed(&path, &format!("* {} from {}\n{text}", spec.name, netlist_path.display()))?;
        netlists.insert(spec.name.clone(), path);
    }
    let header = kit_header(project, corner)?;
    Ok(Prepared { model_card, netlists, header })
}

fn nodes(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    let text = std::fs::read_to_string(netlist)?;
    Ok(deck::subckt_ports(&text, cell)?.iter().map(|p| p.to_lowercase()).collect())
}

fn stimulus(spec: &CellSpec, arc: &crate::cell::ArcSpec) -> Result<Stimulus> {
    match arc.stimulus.as_str() {
        "flop" => {
            let ff = spec.ff.as_ref().ok_or_else(|| anyhow!("{}: a flop stimulus needs an ff group", spec.name))?;
            let function = spec
                .pin(&arc.output)
                .and_then(|p| p.function.clone())
                .ok_or_else(|| anyhow!("{}: output {} has no function", spec.name, arc.output))?;
            let inverting = if function == ff.iqn {
                true
            } else if function == ff.iq {
                false
            } else {
                bail!("{}: output {} function {function} is neither {} nor {}", spec.name, arc.output, ff.iq, ff.iqn);
            };
            Ok(Stimulus::Flop {
                clock: arc.related.clone(),
                data: ff.next_state.clone(),
                output: arc.output.clone(),
                inverting,
            })
        }
        "inverter" => Ok(Stimulus::Inverter { input: arc.related.clone(), output: arc.output.clone() }),
        other => bail!("{}: unknown stimulus {other}", spec.name),
    }
}

/// Kind of a job, so its result can be filed.
#[derive(Clone, Debug)]
pub enum JobKind {
    Arc { cell: String, corner: String, related: String, output: String },
    Capacitance { cell: String, corner: String, pin: String },
}

/// Jobs of one corner: each arc over `points`, and each input pin's capacitance.
pub fn corner_jobs(
    project: &Project,
    stage: &str,
    corner: &Corner,
    cells: &[CellSpec],
    prepared: &Prepared,
    points: &dyn Fn(&CellSpec, &crate::cell::ArcSpec) -> Vec<PointSpec>,
    with_capacitance: bool,
) -> Result<Vec<(JobKind, Job)>> {
    let mut jobs = Vec::new();
    let settle_factor = sweep::settle_factor(&corner.process, corner.vdd, corner.temp);
    for spec in cells {
        let netlist = &prepared.netlists[&spec.name];
        let nodes = nodes(netlist, &spec.name)?;
        let base = |id: &str, deck: PathBuf, stimulus: Stimulus, points: Vec<PointSpec>| Job {
            id: format!("{}/{}/{id}", corner.name, spec.name),
            cell: spec.name.clone(),
            corner: corner.name.clone(),
            vdd: corner.vdd,
            settle_factor,
            deck,
            run_dir: project.run_dir(stage, &corner.name, &format!("{}-{id}", spec.name)),
            osdi: project.kit.osdi(),
            thresholds: prepared.header.thresholds.clone(),
            stimulus,
            points,
            point_limit: POINT_LIMIT,
            first_rung: 0,
        };

        for arc in &spec.arcs {
            let id = format!("{}-{}", arc.related, arc.output);
            let run_dir = project.run_dir(stage, &corner.name, &format!("{}-{id}", spec.name));
            let text = deck::render(
                &project.decks_dir().join(&spec.deck),
                context! {
                    cell => spec.name, corner => corner.name, model_card => prepared.model_card,
                    netlist => netlist, temp => corner.temp, vdd => corner.vdd,
                    nodes => nodes.join(" "), output => arc.output.to_lowercase(),
                },
            )?;
            let deck_path = run_dir.join("deck.sp");
            write_if_changed(&deck_path, &text)?;
            let job = base(&id, deck_path, stimulus(spec, arc)?, points(spec, arc));
            jobs.push((
                JobKind::Arc {
                    cell: spec.name.clone(),
                    corner: corner.name.clone(),
                    related: arc.related.clone(),
                    output: arc.output.clone(),
                },
                job,
            ));
        }

        if with_capacitance {
            let inputs: Vec<String> = spec.inputs().map(|p| p.name.to_lowercase()).collect();
            let outputs: Vec<String> =
                spec.pins.iter().filter(|p| p.direction == "output").map(|p| p.name.to_lowercase()).collect();
            for pin in spec.inputs() {
                let id = format!("cap-{}", pin.name);
                let run_dir = project.run_dir(stage, &corner.name, &format!("{}-{id}", spec.name));
                let text = deck::render(
                    &project.decks_dir().join("capacitance.sp"),
                    context! {
                        cell => spec.name, corner => corner.name, model_card => prepared.model_card,
                        netlist => netlist, temp => corner.temp, vdd => corner.vdd,
                        nodes => nodes.join(" "), pin => pin.name.to_lowercase(),
                        inputs => inputs, outputs => outputs,
                    },
                )?;
                let deck_path = run_dir.join("deck.sp");
                write_if_changed(&deck_path, &text)?;
                let point = PointSpec { slew_ps: sweep::CAPACITANCE_SLEW_PS, load_ff: 1.0 };
                let job = base(&id, deck_path, Stimulus::Capacitance { pin: pin.name.clone() }, vec![point]);
                jobs.push((
                    JobKind::Capacitance { cell: spec.name.clone(), corner: corner.name.clone(), pin: pin.name.clone() },
                    job,
                ));
            }
        }
    }
    Ok(jobs)
}

/// Simulates the fit set of every cell at every corner and stores the measurements.
pub fn characterise(project: &Project, corners: &[Corner], cells: &[CellSpec], workers: usize) -> Result<()> {
    let mut kinds = Vec::new();
    let mut jobs = Vec::new();
    for corner in corners {
        let prepared = prepare(project, corner, cells)?;
        let fit_set = |_: &CellSpec, _: &crate::cell::ArcSpec| sweep::grid(&sweep::FIT_SLEWS_PS, &sweep::FIT_LOADS_FF);
        for (kind, job) in corner_jobs(project, "characterise", corner, cells, &prepared, &fit_set, true)? {
            kinds.push(kind);
            jobs.push(job);
        }
    }
    let results = pool::run(jobs, workers, &pool::current_exe()?, "characterise")?;
    file_results(project, corners, cells, &kinds, &results)
}

fn file_results(
    project: &Project,
    corners: &[Corner],
    cells: &[CellSpec],
    kinds: &[JobKind],
    results: &[JobResult],
) -> Result<()> {
    for corner in corners {
        for spec in cells {
            let mut measurements =
                CellMeasurements { cell: spec.name.clone(), corner: corner.name.clone(), capacitance: Vec::new(), arcs: Vec::new() };
            for (kind, result) in kinds.iter().zip(results) {
                match kind {
                    JobKind::Arc { cell, corner: at, related, output } if *cell == spec.name && *at == corner.name => {
                        measurements.arcs.push(ArcMeasurements {
                            related: related.clone(),
                            output: output.clone(),
                            rung: result.rung,
                            points: result.points.clone(),
                        });
                    }
                    JobKind::Capacitance { cell, corner: at, pin } if *cell == spec.name && *at == corner.name => {
                        let record = &result.points[0];
                        measurements.capacitance.push(MeasuredCapacitance {
                            cell: cell.clone(),
                            pin: pin.clone(),
                            rise_ff: record.capacitance_rise_ff.ok_or_else(|| anyhow!("no rise capacitance of {pin}"))?,
                            fall_ff: record.capacitance_fall_ff.ok_or_else(|| anyhow!("no fall capacitance of {pin}"))?,
                            slew_ps: record.slew_ps,
                        });
                    }
                    _ => {}
                }
            }
            let path = project.meas_file(&corner.name, &spec.name);
            write_if_changed(&path, &serde_json::to_string_pretty(&measurements)?)?;
        }
    }
    Ok(())
}
