// Kit preparation and characterisation jobs for the corners of the limits file.

use crate::cache;
use crate::cell::CellSpec;
use crate::deck;
use crate::edge::Edge;
use crate::kit::{self, Corner, KitHeader};
use crate::params::{ArcMeasurements, CellMeasurements, PinCapacitance as MeasuredCapacitance};
use crate::pool;
use crate::project::Project;
use crate::logic;
use crate::record::{self, JobResult, Measured, PointSpec};
use crate::stimulus::{self, Cycle, Job, Sequence, Stimulus};
use anyhow::{anyhow, bail, Context, Result};
use minijinja::context;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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

/// Kit inputs of a set of corners, read and checked with nothing written yet.
pub struct KitInputs {
    corners: Vec<Corner>,
    netlist_source: PathBuf,
    netlists: BTreeMap<String, String>,
    cards: BTreeMap<String, String>,
    headers: BTreeMap<String, KitHeader>,
}

/// Reads the netlist of every cell and the model card and headers of every corner's process.
/// A missing or unreadable input fails here, before any corner has a file under build/.
pub fn read_kit(project: &Project, corners: &[Corner], cells: &[CellSpec]) -> Result<KitInputs> {
    let netlist_source = project.kit.netlist();
    let netlist = std::fs::read_to_string(&netlist_source)
        .with_context(|| format!("cannot read kit netlist {}", netlist_source.display()))?;
    let mut netlists = BTreeMap::new();
    for spec in cells {
        let text = kit::netlist::extract_cell(&netlist, &spec.name)
            .with_context(|| format!("kit netlist {}", netlist_source.display()))?;

        // the decks take their node order from this line, spelled as the cell file spells it
        deck::subckt_ports(&text, &spec.name)
            .with_context(|| format!("kit netlist {}", netlist_source.display()))?;
        netlists.insert(spec.name.clone(), text);
    }

    let mut cards = BTreeMap::new();
    let mut headers = BTreeMap::new();
    for corner in corners {
        if cards.contains_key(&corner.process) {
            continue;
        }
        let card_source = project.kit.model_card(&corner.process)?;
        let card = std::fs::read_to_string(&card_source)
            .with_context(|| format!("corner {}: cannot read model card {}", corner.name, card_source.display()))?;
        let header = kit_header(project, corner).with_context(|| format!("corner {}", corner.name))?;
        cards.insert(corner.process.clone(), kit::models::strip_card(&card));
        headers.insert(corner.process.clone(), header);
    }
    Ok(KitInputs { corners: corners.to_vec(), netlist_source, netlists, cards, headers })
}

/// Writes the model card and cell netlists of every corner that `inputs` was read for.
pub fn write_kit(project: &Project, inputs: &KitInputs) -> Result<Vec<Prepared>> {
    let mut prepared = Vec::new();
    for corner in &inputs.corners {
        let dir = project.kit_dir(&corner.name);
        let model_card = dir.join(format!("models_{}.pm", corner.process));
        write_if_changed(&model_card, &inputs.cards[&corner.process])?;

        let mut netlists = BTreeMap::new();
        for (cell, text) in &inputs.netlists {
            let path = dir.join(format!("{cell}.sp"));
            write_if_changed(&path, &format!("* {cell} from {}\n{text}", inputs.netlist_source.display()))?;
            netlists.insert(cell.clone(), path);
        }
        prepared.push(Prepared { model_card, netlists, header: inputs.headers[&corner.process].clone() });
    }
    Ok(prepared)
}

/// Reads every corner's kit inputs, then writes them.
pub fn prepare_all(project: &Project, corners: &[Corner], cells: &[CellSpec]) -> Result<Vec<Prepared>> {
    write_kit(project, &read_kit(project, corners, cells)?)
}

pub fn prepare(project: &Project, corner: &Corner, cells: &[CellSpec]) -> Result<Prepared> {
    let mut prepared = prepare_all(project, std::slice::from_ref(corner), cells)?;
    Ok(prepared.remove(0))
}

pub(crate) fn nodes(netlist: &Path, cell: &str) -> Result<Vec<String>> {
    nodes_of(&std::fs::read_to_string(netlist)?, cell)
}

/// The same, from the netlist's text.
pub(crate) fn nodes_of(netlist: &str, cell: &str) -> Result<Vec<String>> {
    Ok(deck::subckt_ports(netlist, cell)?.iter().map(|p| p.to_lowercase()).collect())
}

/// Whether an output of a sequential cell gives the inverted state.
fn output_inverts(spec: &CellSpec, output: &str, iq: &str, iqn: &str) -> Result<bool> {
    let function = spec
        .pin(output)
        .and_then(|p| p.function.clone())
        .ok_or_else(|| anyhow!("{}: output {output} has no function", spec.name))?;
    if function == iqn {
        Ok(true)
    } else if function == iq {
        Ok(false)
    } else {
        bail!("{}: output {output} function {function} is neither {iq} nor {iqn}", spec.name)
    }
}

pub(crate) fn stimulus(spec: &CellSpec, arc: &crate::cell::ArcSpec) -> Result<Stimulus> {
    match arc.stimulus.as_str() {
        "flop" => {
            let ff = spec.ff.as_ref().ok_or_else(|| anyhow!("{}: a flop stimulus needs an ff group", spec.name))?;
            let inverting = output_inverts(spec, &arc.output, &ff.iq, &ff.iqn)?;
            Ok(Stimulus::Flop {
                clock: arc.related.clone(),
                data: ff.next_state.clone(),
                output: arc.output.clone(),
                inverting,
            })
        }
        "latch" | "transparent" => {
            let latch = spec.latch.as_ref().ok_or_else(|| anyhow!("{}: a {} stimulus needs a latch group", spec.name, arc.stimulus))?;
            let (clock, enable_high) = match latch.enable.strip_prefix('!') {
                Some(pin) => (pin.to_string(), false),
                None => (latch.enable.clone(), true),
            };
            if spec.pin(&clock).is_none() || spec.pin(&latch.data_in).is_none() {
                bail!("{}: latch enable {} and data_in {} must each name one pin", spec.name, latch.enable, latch.data_in);
            }
            let inverting = output_inverts(spec, &arc.output, &latch.iq, &latch.iqn)?;
            if arc.stimulus == "latch" {
                if arc.related != clock {
                    bail!("{}: latch arc {} must start at the enable pin {clock}", spec.name, arc.id());
                }
                let (opening, timing_type) =
                    if enable_high { (Edge::Rise, "rising_edge") } else { (Edge::Fall, "falling_edge") };
                if arc.timing_type.as_deref() != Some(timing_type) {
                    bail!("{}: latch arc {} opens on {opening} of {clock}, so its timing_type is {timing_type}", spec.name, arc.id());
                }
                Ok(Stimulus::Latch { clock, data: latch.data_in.clone(), output: arc.output.clone(), inverting, opening })
            } else {
                if arc.related != latch.data_in {
                    bail!("{}: transparent arc {} must start at data_in {}", spec.name, arc.id(), latch.data_in);
                }
                Ok(Stimulus::Transparent { clock, data: latch.data_in.clone(), output: arc.output.clone(), inverting, enable_high })
            }
        }
        "inverter" => Ok(Stimulus::Inverter { input: arc.related.clone(), output: arc.output.clone() }),
        "flop_states" => flop_states(spec, arc).map(Stimulus::Cycles),
        "clock_gate" => clock_gate(spec, arc).map(Stimulus::Cycles),
        other => bail!("{}: unknown stimulus {other}", spec.name),
    }
}

/// The side states of an arc where `function` is true and where it is false, each in binary
/// order. Fails when the function reads a pin outside the side list or never takes one value.
fn side_states(
    spec: &CellSpec,
    arc: &crate::cell::ArcSpec,
    what: &str,
    function: &str,
) -> Result<(Vec<Vec<bool>>, Vec<Vec<bool>>)> {
    let expr = logic::parse(function).with_context(|| format!("{} {what}", spec.name))?;
    if let Some(name) = expr.names().into_iter().find(|name| !arc.side.contains(name)) {
        bail!("{}: {what} \"{function}\" reads {name}, which is not a side pin of arc {}", spec.name, arc.id());
    }
    let (mut high, mut low) = (Vec::new(), Vec::new());
    for levels in logic::assignments(&arc.side) {
        let named: Vec<(&str, bool)> = arc.side.iter().map(String::as_str).zip(levels.iter().copied()).collect();
        if expr.evaluate(&named)? {
            high.push(levels);
        } else {
            low.push(levels);
        }
    }
    if high.is_empty() || low.is_empty() {
        bail!("{}: {what} \"{function}\" is never {}", spec.name, u8::from(high.is_empty()));
    }
    Ok((high, low))
}

/// Every side state of a flip-flop, grouped by the value it stores. Edge 0 stores a zero and is
/// not measured, then states that store a one and a zero alternate, so each measured edge follows
/// a cycle that wrote the opposite value.
fn flop_states(spec: &CellSpec, arc: &crate::cell::ArcSpec) -> Result<Sequence> {
    let ff = spec.ff.as_ref().ok_or_else(|| anyhow!("{}: a flop_states stimulus needs an ff group", spec.name))?;
    if arc.related != ff.clocked_on {
        bail!("{}: flop_states arc {} must start at clocked_on {}", spec.name, arc.id(), ff.clocked_on);
    }
    if arc.timing_type.as_deref() != Some("rising_edge") {
        bail!("{}: flop_states arc {} is measured at the rising clock edge, so its timing_type is rising_edge", spec.name, arc.id());
    }
    let inverting = output_inverts(spec, &arc.output, &ff.iq, &ff.iqn)?;
    let (ones, zeros) = side_states(spec, arc, "next_state", &ff.next_state)?;
    let (one, zero) = if inverting { (Edge::Fall, Edge::Rise) } else { (Edge::Rise, Edge::Fall) };
    let measured = |levels: &[bool], output_edge| {
        Some(Measured { output_edge, side: logic::label(&arc.side, levels) })
    };
    let mut cycles = vec![Cycle { before_rise: zeros[0].clone(), while_high: None, rise: None, fall: None }];
    for index in 0..ones.len().max(zeros.len()) {
        let (stores_one, stores_zero) = (&ones[index % ones.len()], &zeros[index % zeros.len()]);
        cycles.push(Cycle { before_rise: stores_one.clone(), while_high: None, rise: measured(stores_one, one), fall: None });
        cycles.push(Cycle { before_rise: stores_zero.clone(), while_high: None, rise: measured(stores_zero, zero), fall: None });
    }
    Ok(Sequence { clock: arc.related.clone(), output: arc.output.clone(), side: arc.side.clone(), high: 1.0, low: 1.0, cycles })
}

/// Cycles of a latch_posedge_precontrol clock gate. An enabled cycle first, not measured, so the
/// latch holds a one before any measured rise. Then each enabled state for both edges, then for
/// each disabled state a cycle enabled at the rise with the side pins dropped to that state while
/// the clock is high, so the fall is measured with the latch holding a one.
fn clock_gate(spec: &CellSpec, arc: &crate::cell::ArcSpec) -> Result<Sequence> {
    if spec.clock_gating_integrated_cell.as_deref() != Some("latch_posedge_precontrol") {
        bail!("{}: a clock_gate stimulus needs clock_gating_integrated_cell latch_posedge_precontrol", spec.name);
    }
    let latch = spec.latch.as_ref().ok_or_else(|| anyhow!("{}: a clock gate needs a latch group", spec.name))?;
    let role = |role: &str| spec.pin_of_role(role).map(|pin| pin.name.clone()).ok_or_else(|| anyhow!("{}: no pin has role {role}", spec.name));
    let (clock, out) = (role("clock_gate_clock_pin")?, role("clock_gate_out_pin")?);
    if arc.related != clock || arc.output != out {
        bail!("{}: clock_gate arc {} must run from {clock} to {out}", spec.name, arc.id());
    }
    if latch.enable != format!("!{clock}") {
        bail!("{}: the latch of a latch_posedge_precontrol gate is enabled by !{clock}, not {}", spec.name, latch.enable);
    }
    if arc.timing_type.as_deref() != Some("combinational") || arc.timing_sense != "positive_unate" {
        bail!("{}: clock_gate arc {} is combinational and positive_unate", spec.name, arc.id());
    }
    for enable in [role("clock_gate_enable_pin")?, role("clock_gate_test_pin")?] {
        if !arc.side.contains(&enable) {
            bail!("{}: clock_gate arc {} must list {enable} among its side pins", spec.name, arc.id());
        }
    }
    let (enabled, disabled) = side_states(spec, arc, "data_in", &latch.data_in)?;
    let measured = |levels: &[bool], output_edge| Some(Measured { output_edge, side: logic::label(&arc.side, levels) });
    let warm_up = enabled.last().expect("checked above").clone();
    let mut cycles = vec![Cycle { before_rise: warm_up, while_high: None, rise: None, fall: None }];
    for levels in &enabled {
        cycles.push(Cycle {
            before_rise: levels.clone(),
            while_high: None,
            rise: measured(levels, Edge::Rise),
            fall: measured(levels, Edge::Fall),
        });
    }
    for levels in &disabled {
        cycles.push(Cycle {
            before_rise: enabled[0].clone(),
            while_high: Some(levels.clone()),
            rise: None,
            fall: measured(levels, Edge::Fall),
        });
    }
    Ok(Sequence { clock, output: out, side: arc.side.clone(), high: 1.0, low: 1.0, cycles })
}

/// The cell's deck for one arc, with its model card and netlist.
pub fn arc_deck(
    project: &Project,
    corner: &Corner,
    spec: &CellSpec,
    arc: &crate::cell::ArcSpec,
    model_card: &Path,
    netlist: &Path,
) -> Result<String> {
    let nodes = nodes(netlist, &spec.name)?;
    deck::render(
        &project.decks_dir().join(&spec.deck),
        context! {
            cell => spec.name, corner => corner.name, model_card => model_card,
            netlist => netlist, temp => corner.temp, vdd => corner.vdd,
            nodes => nodes.join(" "), output => arc.output.to_lowercase(), related => arc.related,
            clock => arc.related.to_lowercase(),
            side => arc.side.iter().map(|pin| pin.to_lowercase()).collect::<Vec<_>>(),
            options => spec.option_text(),
        },
    )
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
    let settle_factor = stimulus::settle_factor(&corner.process, corner.vdd, corner.temp);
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
            point_limit_multiple: stimulus::POINT_LIMIT_MULTIPLE,
            first_rung: 0,
            cache: None,
            settle_scale: 1.0,
            mismatch: None,
            constraint: None,
        };

        for arc in &spec.arcs {
            let id = format!("{}-{}", arc.related, arc.output);
            let run_dir = project.run_dir(stage, &corner.name, &format!("{}-{id}", spec.name));
            let text = arc_deck(project, corner, spec, arc, &prepared.model_card, netlist)?;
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
                        inputs => inputs, outputs => outputs, options => spec.option_text(),
                    },
                )?;
                let deck_path = run_dir.join("deck.sp");
                write_if_changed(&deck_path, &text)?;
                let point = PointSpec { slew_ps: record::CAPACITANCE_SLEW_PS, load_ff: 1.0 };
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

/// Simulates the fit set of every cell at every corner and stores the measurements. Every point
/// goes through the result cache. With `cached_only` the run fails before any worker simulates,
/// unless the cache can serve every job whole.
pub fn characterise(
    project: &Project,
    corners: &[Corner],
    cells: &[CellSpec],
    workers: usize,
    cached_only: bool,
) -> Result<()> {
    let prepared = prepare_all(project, corners, cells)?;
    let mut kinds = Vec::new();
    let mut jobs = Vec::new();
    for (corner, prepared) in corners.iter().zip(&prepared) {
        let fit_set =
            |spec: &CellSpec, _: &crate::cell::ArcSpec| record::grid(&record::FIT_SLEWS_PS, &spec.scaled_loads(&record::FIT_LOADS_FF));
        for (kind, mut job) in corner_jobs(project, "characterise", corner, cells, prepared, &fit_set, true)? {
            job.cache = Some(project.cache_dir());
            kinds.push(kind);
            jobs.push(job);
        }
    }
    let exe = pool::current_exe()?;
    if cached_only {
        if let Some(first) = jobs.first() {
            let probe = Job {
                run_dir: project.run_dir("characterise", &first.corner, "ngspice-version"),
                points: Vec::new(),
                ..first.clone()
            };
            let ngspice = pool::ngspice_version(&exe, &probe)?;
            cache::check_cached(&jobs, &ngspice).context("characterise --cached-only")?;
        }
    }
    let results = pool::run(jobs, workers, &exe, "characterise")?;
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    // partial kit tree in a temporary folder
    struct PartialKit {
        root: PathBuf,
        project: Project,
        cells: Vec<CellSpec>,
    }

    const SEQ_FF: &str = "asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib";

    fn copy_tree(from: &Path, to: &Path) {
        std::fs::create_dir_all(to).unwrap();
        for entry in std::fs::read_dir(from).unwrap() {
            let entry = entry.unwrap();
            let target = to.join(entry.file_name());
            if entry.file_type().unwrap().is_dir() {
                copy_tree(&entry.path(), &target);
            } else {
                std::fs::copy(entry.path(), target).unwrap();
            }
        }
    }

    fn gzip(from: &Path, to: &Path) {
        use std::io::Write;
        let mut encoder = flate2::write::GzEncoder::new(Vec::new(), flate2::Compression::default());
        encoder.write_all(&std::fs::read(from).unwrap()).unwrap();
        std::fs::write(to, encoder.finish().unwrap()).unwrap();
    }

    // Everything tt and ff need except the files named in `left_out`.
    fn partial_kit(tag: &str, left_out: &[&str]) -> PartialKit {
        let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/partial");
        let root = std::env::temp_dir().join(format!("aleff-flow-partial-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        copy_tree(&cases.join("pdk"), &root.join("pdk"));
        copy_tree(&cases.join("flow"), &root.join("flow"));

        let cards = root.join("pdk/asap7/models/ngspice");
        let liberty = root.join("flow/platforms/asap7/lib/NLDM");
        std::fs::create_dir_all(&cards).unwrap();
        for process in ["TT", "FF"] {
            std::fs::copy(cases.join("added/model_card.pm"), cards.join(format!("7nm_{process}.pm"))).unwrap();
            gzip(
                &cases.join("added/invbuf_header.lib"),
                &liberty.join(format!("asap7sc7p5t_INVBUF_RVT_{process}_nldm_220122.lib.gz")),
            );
        }
        std::fs::copy(liberty.join("asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"), liberty.join(SEQ_FF)).unwrap();
        for name in left_out {
            let path = [&cards, &liberty].iter().map(|dir| dir.join(name)).find(|path| path.is_file()).unwrap();
            std::fs::remove_file(path).unwrap();
        }

        let checkout = root.join("checkout");
        std::fs::create_dir_all(checkout.join("signoff")).unwrap();
        std::fs::copy(
            Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::project::LIMITS_FILE),
            checkout.join(crate::project::LIMITS_FILE),
        )
        .unwrap();
        let kit = Kit::with_roots(root.join("pdk"), root.join("flow"));
        let project = Project::with_kit(&checkout, kit).unwrap();
        let cells = vec![crate::cell::load(&cases.join("cells"), "TINY_ASAP7_75t_R").unwrap()];
        PartialKit { root, project, cells }
    }

    // every file under a folder with its bytes, or None when the folder is absent
    fn snapshot(dir: &Path) -> Option<BTreeMap<PathBuf, Vec<u8>>> {
        fn walk(dir: &Path, base: &Path, files: &mut BTreeMap<PathBuf, Vec<u8>>) {
            for entry in std::fs::read_dir(dir).unwrap() {
                let path = entry.unwrap().path();
                if path.is_dir() {
                    walk(&path, base, files);
                } else {
                    files.insert(path.strip_prefix(base).unwrap().to_path_buf(), std::fs::read(&path).unwrap());
                }
            }
        }
        if !dir.exists() {
            return None;
        }
        let mut files = BTreeMap::new();
        walk(dir, dir, &mut files);
        Some(files)
    }

    fn tt_and_ff(project: &Project) -> Vec<Corner> {
        project.corners(&["tt".to_string(), "ff".to_string()]).unwrap()
    }

    fn shipped(cell: &str) -> CellSpec {
        crate::cell::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells"), cell).unwrap()
    }

    #[test]
    fn latch_stimuli_follow_the_enable() {
        let high = shipped("DHLx2_ASAP7_75t_R");
        let low = shipped("DLLx1_ASAP7_75t_R");
        let Stimulus::Latch { opening, inverting, .. } = stimulus(&high, &high.arcs[0]).unwrap() else { panic!() };
        assert_eq!((opening, inverting), (Edge::Rise, false));
        let Stimulus::Latch { opening, .. } = stimulus(&low, &low.arcs[0]).unwrap() else { panic!() };
        assert_eq!(opening, Edge::Fall);
        let Stimulus::Transparent { enable_high, clock, .. } = stimulus(&low, &low.arcs[1]).unwrap() else { panic!() };
        assert_eq!((enable_high, clock.as_str()), (false, "CLK"));
    }

    #[test]
    fn latch_arc_of_the_wrong_edge_or_pin_fails() {
        let mut low = shipped("DLLx1_ASAP7_75t_R");
        low.arcs[0].timing_type = Some("rising_edge".into());
        let error = format!("{:#}", stimulus(&low, &low.arcs[0]).unwrap_err());
        assert!(error.contains("opens on fall of CLK") && error.contains("falling_edge"), "{error}");

        let mut high = shipped("DHLx2_ASAP7_75t_R");
        high.arcs[1].stimulus = "latch".into();
        assert!(format!("{:#}", stimulus(&high, &high.arcs[1]).unwrap_err()).contains("must start at the enable pin CLK"));
        let flop = shipped("DFFHQNx1_ASAP7_75t_R");
        let mut arc = flop.arcs[0].clone();
        arc.stimulus = "transparent".into();
        assert!(format!("{:#}", stimulus(&flop, &arc).unwrap_err()).contains("needs a latch group"));
    }

    #[test]
    fn sequence_arcs_that_do_not_fit_fail() {
        let scan = shipped("SDFHx2_ASAP7_75t_R");
        let fails = |spec: &CellSpec, arc: &crate::cell::ArcSpec, expected: &str| {
            let error = format!("{:#}", stimulus(spec, arc).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        };

        // next_state reading a pin outside the side list, or never storing a one
        let mut arc = scan.arcs[0].clone();
        arc.side.pop();
        fails(&scan, &arc, "reads SI, which is not a side pin");
        let mut never = scan.clone();
        never.ff.as_mut().unwrap().next_state = "SE & !SE".into();
        fails(&never, &never.arcs[0], "is never 1");
        let mut always = scan.clone();
        always.ff.as_mut().unwrap().next_state = "SE | !SE".into();
        fails(&always, &always.arcs[0], "is never 0");
        let mut falling = scan.arcs[0].clone();
        falling.timing_type = Some("falling_edge".into());
        fails(&scan, &falling, "timing_type is rising_edge");

        // a clock-gate arc from the wrong pin, of the wrong sense, or without a side pin
        let gate = shipped("ICGx2_ASAP7_75t_R");
        let mut arc = gate.arcs[0].clone();
        arc.related = "ENA".into();
        fails(&gate, &arc, "must run from CLK to GCLK");
        let mut arc = gate.arcs[0].clone();
        arc.timing_sense = "non_unate".into();
        fails(&gate, &arc, "combinational and positive_unate");
        let mut arc = gate.arcs[0].clone();
        arc.side = vec!["ENA".into()];
        fails(&gate, &arc, "must list SE among its side pins");
        let mut open_high = gate.clone();
        open_high.latch.as_mut().unwrap().enable = "CLK".into();
        fails(&open_high, &open_high.arcs[0], "is enabled by !CLK");
        let mut never = gate.clone();
        never.latch.as_mut().unwrap().data_in = "ENA & !ENA".into();
        fails(&never, &never.arcs[0], "is never 1");
        let mut always = gate.clone();
        always.latch.as_mut().unwrap().data_in = "ENA | !SE | SE".into();
        fails(&always, &always.arcs[0], "is never 0");
    }

    #[test]
    fn partial_kit_prepares_when_complete() {
        let kit = partial_kit("complete", &[]);
        let corners = tt_and_ff(&kit.project);
        let prepared = prepare_all(&kit.project, &corners, &kit.cells).unwrap();
        assert_eq!(prepared.len(), 2);
        assert_eq!(prepared[1].model_card, kit.project.kit_dir("ff").join("models_ff.pm"));
        let card = std::fs::read_to_string(&prepared[0].model_card).unwrap();
        assert!(card.contains("bulkmod = 1") && !card.contains("version"), "{card}");
        assert!(prepared[0].header.template("delay_2x2").is_some());
        assert!(prepared[1].netlists["TINY_ASAP7_75t_R"].is_file());
        std::fs::remove_dir_all(&kit.root).unwrap();
    }

    #[test]
    fn missing_ff_header_writes_nothing() {
        let kit = partial_kit("no-seq-ff", &[SEQ_FF]);
        let corners = tt_and_ff(&kit.project);

        // tt alone is complete
        read_kit(&kit.project, &corners[..1], &kit.cells).unwrap();

        // empty build folder
        let build = kit.project.build();
        let error = format!("{:#}", characterise(&kit.project, &corners, &kit.cells, 1, false).unwrap_err());
        assert!(error.contains(SEQ_FF) && error.contains("corner ff"), "{error}");
        assert_eq!(snapshot(&build), None);

        // build folder from an earlier run
        let stale = kit.project.kit_dir("tt").join("models_tt.pm");
        std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
        std::fs::write(&stale, "* earlier card\n").unwrap();
        std::fs::write(build.join("kit/tt/TINY_ASAP7_75t_R.sp"), "* earlier netlist\n").unwrap();
        let before = snapshot(&build);
        let error = format!("{:#}", characterise(&kit.project, &corners, &kit.cells, 1, false).unwrap_err());
        assert!(error.contains(SEQ_FF), "{error}");
        assert_eq!(snapshot(&build), before);

        // playback prepares the same inputs
        let error = format!("{:#}", crate::playback::playback(&kit.project, &corners, &kit.cells, None, 1).unwrap_err());
        assert!(error.contains(SEQ_FF), "{error}");
        assert_eq!(snapshot(&build), before);
        std::fs::remove_dir_all(&kit.root).unwrap();
    }

    #[test]
    fn every_missing_ff_input_writes_nothing() {
        for name in ["7nm_FF.pm", "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz"] {
            let kit = partial_kit("no-ff-input", &[name]);
            let corners = tt_and_ff(&kit.project);
            let error = format!("{:#}", characterise(&kit.project, &corners, &kit.cells, 1, false).unwrap_err());
            assert!(error.contains(name) && error.contains("corner ff"), "{error}");
            assert_eq!(snapshot(&kit.project.build()), None, "{name}");
            std::fs::remove_dir_all(&kit.root).unwrap();
        }
    }

    #[test]
    fn cell_missing_from_the_netlist_writes_nothing() {
        let mut kit = partial_kit("no-cell", &[]);
        let mut absent = kit.cells[0].clone();
        absent.name = "NOCELL_ASAP7_75t_R".into();
        kit.cells.push(absent);
        let corners = tt_and_ff(&kit.project);
        let error = format!("{:#}", characterise(&kit.project, &corners, &kit.cells, 1, false).unwrap_err());
        assert!(error.contains("NOCELL_ASAP7_75t_R") && error.contains("asap7sc7p5t_28_R.sp"), "{error}");
        assert_eq!(snapshot(&kit.project.build()), None);
        std::fs::remove_dir_all(&kit.root).unwrap();
    }

    #[test]
    fn playback_checks_extra_points_first() {
        let kit = partial_kit("points", &[SEQ_FF]);
        let corners = tt_and_ff(&kit.project);
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/playback/points.toml");
        let extra = crate::playback::read_extra(&path).unwrap();
        let error = format!(
            "{:#}",
            crate::playback::playback(&kit.project, &corners, &kit.cells, Some(&extra), 1).unwrap_err()
        );
        assert!(error.contains("points.toml") && error.contains("not among the cells of this run"), "{error}");
        assert_eq!(snapshot(&kit.project.build()), None);
        std::fs::remove_dir_all(&kit.root).unwrap();
    }

    #[test]
    fn arc_without_unseen_points_writes_nothing() {
        let kit = partial_kit("no-unseen", &[]);
        let corners = kit.project.corners(&["tt".to_string()]).unwrap();
        let params = kit.project.params_file("tt");
        std::fs::create_dir_all(params.parent().unwrap()).unwrap();
        let case = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/playback/params_no_unseen.toml");
        std::fs::copy(case, &params).unwrap();
        crate::params::ParamFile::read(&params).unwrap();

        let before = snapshot(&kit.project.build());
        let error = format!("{:#}", crate::playback::playback(&kit.project, &corners, &kit.cells, None, 1).unwrap_err());
        assert!(error.contains("TINY_ASAP7_75t_R A->Y at tt") && error.contains("no unseen points"), "{error}");
        assert_eq!(snapshot(&kit.project.build()), before);
        std::fs::remove_dir_all(&kit.root).unwrap();
    }
}
