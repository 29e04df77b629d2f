// The study's report: three cross-corner models per arc edge, tau, g and p, and error histograms

use crate::cell::CellSpec;
use crate::edge::{bound_ps, Edge};
use crate::fit::{Form, Model, Point};
use crate::kit::Corner;
use crate::params::{ArcParams, ParamFile};
use crate::playback;
use crate::plot::{self, HistogramPanel, Panel, Series};
use crate::study::{self, CornerData, CrossFit, Kind};
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// The corner whose factor is 1 and whose own model the frozen one carries.
pub const REFERENCE_CORNER: &str = "tt";

/// Corners that move one condition away from tt.
pub const TEMPERATURE_CORNERS: [&str; 2] = ["tt_m40c", "tt_125c"];
pub const SUPPLY_CORNERS: [&str; 2] = ["tt_0p60v", "tt_0p80v"];
pub const PROCESS_CORNERS: [&str; 2] = ["ff", "ss"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Class {
    FlipFlop,
    LatchClock,
    LatchData,
    ClockGate,
    Inverter,
}

impl Class {
    pub const ALL: [Class; 5] = [Class::FlipFlop, Class::LatchClock, Class::LatchData, Class::ClockGate, Class::Inverter];

    pub fn label(self) -> &'static str {
        match self {
            Class::FlipFlop => "flip-flop CLK to Q",
            Class::LatchClock => "latch CLK to Q",
            Class::LatchData => "latch D to Q",
            Class::ClockGate => "clock gate",
            Class::Inverter => "inverter",
        }
    }

    /// The class of an arc, from its cell's description.
    pub fn of(spec: &CellSpec, related: &str) -> Result<Class> {
        if spec.clock_gating_integrated_cell.is_some() {
            return Ok(Class::ClockGate);
        }
        if spec.ff.is_some() {
            return Ok(Class::FlipFlop);
        }
        if spec.latch.is_some() {
            let pin = spec.pin(related).ok_or_else(|| anyhow!("{} has no pin {related}", spec.name))?;
            return Ok(if pin.clock { Class::LatchClock } else { Class::LatchData });
        }
        if spec.arcs.iter().all(|arc| arc.stimulus == "inverter") {
            return Ok(Class::Inverter);
        }
        bail!("{}: arc from {related} belongs to no class of the report", spec.name)
    }
}

/// The three models of one quantity of an arc edge.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Models {
    pub frozen: CrossFit,
    pub joint: CrossFit,
    pub own_tau: CrossFit,
}

impl Models {
    pub fn of(&self, kind: Kind) -> &CrossFit {
        match kind {
            Kind::Frozen => &self.frozen,
            Kind::Joint => &self.joint,
            Kind::OwnTau => &self.own_tau,
        }
    }
}

/// One arc edge across every corner.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct EdgeStudy {
    pub cell: String,
    pub related: String,
    pub output: String,
    pub output_edge: Edge,
    pub class: Class,
    pub form: Form,
    /// Each corner's own written fit of the delay, g and p
    pub own: Vec<(String, f64, f64)>,
    pub delay: Models,
    pub slew: Models,
}

impl EdgeStudy {
    pub fn name(&self) -> String {
        format!("{} {} to {} {}", short(&self.cell), self.related, self.output, self.output_edge)
    }
}

/// A cell name without the kit's suffix.
pub fn short(cell: &str) -> &str {
    cell.strip_suffix("_ASAP7_75t_R").unwrap_or(cell)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    Delay,
    Slew,
}

fn model_of(arc: &ArcParams, quantity: Quantity) -> Model {
    match quantity {
        Quantity::Delay => arc.delay.model,
        Quantity::Slew => arc.slew.model,
    }
}

/// The corners' data of one arc edge and quantity. Unseen values are playback's simulated ones at
/// every unseen point of the parameter file.
fn corner_data(
    arcs: &[(&Corner, &ParamFile, &ArcParams)],
    verdicts: &[&playback::ArcVerdict],
    quantity: Quantity,
) -> Result<Vec<CornerData>> {
    let mut data = Vec::new();
    for ((corner, params, arc), verdict) in arcs.iter().zip(verdicts) {
        let pick = |point: &[f64; 4]| match quantity {
            Quantity::Delay => point[2],
            Quantity::Slew => point[3],
        };
        let fit = arc.fit_points.iter().map(|point| Point { slew: point[0], load: point[1], value: pick(point) }).collect();
        let mut unseen = Vec::new();
        for &[slew, load] in &arc.unseen_points {
            let compared = verdict
                .points
                .iter()
                .find(|point| point.slew_ps == slew && point.load_ff == load)
                .ok_or_else(|| anyhow!("playback has no point at {slew} ps, {load} fF for {} at {}", arc.id(), corner.name))?;
            let value = match quantity {
                Quantity::Delay => compared.simulated_delay_ps,
                Quantity::Slew => compared.simulated_slew_ps,
            };
            unseen.push(Point { slew, load, value });
        }
        data.push(CornerData { corner: corner.name.clone(), tau: params.tau_ps, cin: arc.cin_ff, fit, unseen });
    }
    Ok(data)
}

fn models(
    arcs: &[(&Corner, &ParamFile, &ArcParams)],
    verdicts: &[&playback::ArcVerdict],
    reference: usize,
    quantity: Quantity,
) -> Result<Models> {
    let data = corner_data(arcs, verdicts, quantity)?;
    let own: Vec<Model> = arcs.iter().map(|(_, _, arc)| model_of(arc, quantity)).collect();
    let form = own[reference].form();
    ensure!(own.iter().all(|model| model.form() == form), "the corners' own fits are not all of the {} form", form.name());

    let frozen = study::frozen(&own[reference], &data).context("frozen model")?;
    let joint = study::joint(form, &data, Some((own[reference].g(), own[reference].p(), &own))).context("joint model")?;
    let own_tau = study::own_tau(form, &data, Some(reference), &joint).context("own-tau model")?;
    Ok(Models { frozen, joint, own_tau })
}

/// The study of every arc edge of `cells`, over `corners` with their parameter files in the same
/// order, and playback's comparison.
pub fn study_edges(
    cells: &[CellSpec],
    corners: &[Corner],
    params: &[ParamFile],
    playback: &playback::Report,
) -> Result<Vec<EdgeStudy>> {
    ensure!(corners.len() == params.len(), "{} corners but {} parameter files", corners.len(), params.len());
    let reference = corners
        .iter()
        .position(|corner| corner.name == REFERENCE_CORNER)
        .ok_or_else(|| anyhow!("the report needs the corner {REFERENCE_CORNER}"))?;
    let mut studies = Vec::new();
    for spec in cells {
        for arc in &spec.arcs {
            let class = Class::of(spec, &arc.related)?;
            for edge in [Edge::Rise, Edge::Fall] {
                let mut arcs = Vec::new();
                let mut verdicts = Vec::new();
                for (corner, file) in corners.iter().zip(params) {
                    ensure!(file.corner == corner.name, "parameter file of {} given for {}", file.corner, corner.name);
                    let found = file
                        .arcs
                        .iter()
                        .find(|a| a.cell == spec.name && a.related == arc.related && a.output == arc.output && a.output_edge == edge)
                        .ok_or_else(|| anyhow!("the parameter file of {} has no {} {} {edge}", corner.name, spec.name, arc.id()))?;
                    let verdict = playback
                        .arcs
                        .iter()
                        .find(|v| {
                            v.corner == corner.name && v.cell == spec.name && v.related == arc.related && v.output == arc.output && v.output_edge == edge
                        })
                        .ok_or_else(|| anyhow!("playback has no result for {} {} {edge} at {}", spec.name, arc.id(), corner.name))?;
                    arcs.push((corner, file, found));
                    verdicts.push(verdict);
                }
                let what = format!("{} {} {edge}", spec.name, arc.id());
                let delay = models(&arcs, &verdicts, reference, Quantity::Delay).with_context(|| format!("{what} delay"))?;
                let slew = models(&arcs, &verdicts, reference, Quantity::Slew).with_context(|| format!("{what} slew"))?;
                studies.push(EdgeStudy {
                    cell: spec.name.clone(),
                    related: arc.related.clone(),
                    output: arc.output.clone(),
                    output_edge: edge,
                    class,
                    form: delay.joint.corners[0].model.form(),
                    own: arcs.iter().map(|(corner, _, a)| (corner.name.clone(), a.delay.g(), a.delay.p())).collect(),
                    delay,
                    slew,
                });
            }
        }
    }
    Ok(studies)
}

/// Worst unseen error of `kind` over the edges of `class` and the named corners.
pub fn worst_of(studies: &[EdgeStudy], class: Class, corners: &[&str], quantity: Quantity, kind: Kind) -> Option<f64> {
    studies
        .iter()
        .filter(|study| study.class == class)
        .flat_map(|study| {
            let models = match quantity {
                Quantity::Delay => &study.delay,
                Quantity::Slew => &study.slew,
            };
            models.of(kind).corners.iter().filter(|c| corners.contains(&c.corner.as_str())).map(|c| c.worst_unseen_ratio)
        })
        .fold(None, |worst: Option<f64>, ratio| Some(worst.map_or(ratio, |w| w.max(ratio))))
}

/// What the three worst errors say about g and p at a group of corners.
pub fn verdict(frozen: f64, joint: f64, own_tau: f64) -> &'static str {
    if frozen <= 1.0 {
        "tt's whole model holds"
    } else if joint <= 1.0 {
        "g and p hold, the slew terms move"
    } else if own_tau <= 1.0 {
        "g and p hold with a tau factor of the arc's own"
    } else {
        "g and p miss"
    }
}

/// One error of a histogram, with the class of its arc.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub class: Class,
    pub value: f64,
}

/// Signed errors over the bound of the model against playback's simulation, delay and slew.
pub fn playback_errors(cells: &[CellSpec], playback: &playback::Report) -> Result<Vec<Sample>> {
    let mut samples = Vec::new();
    for verdict in &playback.arcs {
        let spec = cells
            .iter()
            .find(|spec| spec.name == verdict.cell)
            .ok_or_else(|| anyhow!("playback names {}, which has no cell file", verdict.cell))?;
        let class = Class::of(spec, &verdict.related)?;
        ensure!(!verdict.points.is_empty(), "{} {}->{} at {} has no points", verdict.cell, verdict.related, verdict.output, verdict.corner);
        for point in &verdict.points {
            for (model, simulated) in [
                (point.model_delay_ps, point.simulated_delay_ps),
                (point.model_slew_ps, point.simulated_slew_ps),
            ] {
                ensure!(
                    model.is_finite() && simulated.is_finite(),
                    "{} at {}: a point at {} ps, {} fF is not a number",
                    verdict.cell,
                    verdict.corner,
                    point.slew_ps,
                    point.load_ff
                );
                samples.push(Sample { class, value: (model - simulated) / bound_ps(simulated) });
            }
        }
    }
    ensure!(!samples.is_empty(), "playback compared no point");
    Ok(samples)
}

/// One row of signoff's comparison of our tables with the kit's.
#[derive(Clone, Debug, PartialEq)]
pub struct ReferenceRow {
    pub cell: String,
    pub related: String,
    pub table: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

/// Reads `models/reference.<corner>.csv` of a signoff run: cell, arc, timing_type, table, index,
/// own_ps, kit_ps.
pub fn read_reference(text: &str) -> Result<Vec<ReferenceRow>> {
    let mut lines = text.lines();
    let header = lines.next().ok_or_else(|| anyhow!("is empty"))?;
    let columns: Vec<&str> = header.split(',').map(str::trim).collect();
    let at = |name: &str| columns.iter().position(|column| *column == name).ok_or_else(|| anyhow!("has no column {name}"));
    let (cell, arc, table, own, kit) = (at("cell")?, at("arc")?, at("table")?, at("own_ps")?, at("kit_ps")?);
    let mut rows = Vec::new();
    for (number, line) in lines.enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        let row = number + 2;
        ensure!(fields.len() == columns.len(), "line {row} has {} fields, the header {}", fields.len(), columns.len());
        let number_at = |index: usize| -> Result<f64> {
            match fields[index].parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => bail!("line {row}: {} is '{}', not a number", columns[index], fields[index]),
            }
        };
        let (related, _) = fields[arc].split_once('-').ok_or_else(|| anyhow!("line {row}: arc '{}' is not RELATED-OUTPUT", fields[arc]))?;
        rows.push(ReferenceRow {
            cell: fields[cell].to_string(),
            related: related.to_string(),
            table: fields[table].to_string(),
            own_ps: number_at(own)?,
            kit_ps: number_at(kit)?,
        });
    }
    ensure!(!rows.is_empty(), "holds no rows");
    Ok(rows)
}

/// Delay and slew tables, which the histogram of errors against the kit takes.
const TIMING_TABLES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

/// Setup and hold tables, left out of that histogram: their values cross zero, so an error in
/// percent of the kit's value means nothing there.
const CONSTRAINT_TABLES: [&str; 2] = ["rise_constraint", "fall_constraint"];

/// Signed errors in percent of our delay and slew tables against the kit's.
pub fn reference_errors(cells: &[CellSpec], rows: &[ReferenceRow]) -> Result<Vec<Sample>> {
    if let Some(row) = rows.iter().find(|row| !TIMING_TABLES.contains(&row.table.as_str()) && !CONSTRAINT_TABLES.contains(&row.table.as_str())) {
        bail!("{} has a table {}, which is neither a delay, a slew nor a constraint table", row.cell, row.table);
    }
    rows.iter()
        .filter(|row| TIMING_TABLES.contains(&row.table.as_str()))
        .map(|row| {
            let spec = cells.iter().find(|spec| spec.name == row.cell).ok_or_else(|| anyhow!("{} has no cell file", row.cell))?;
            ensure!(row.kit_ps != 0.0, "{} {} has a kit value of 0 ps", row.cell, row.table);
            Ok(Sample { class: Class::of(spec, &row.related)?, value: 100.0 * (row.own_ps - row.kit_ps) / row.kit_ps })
        })
        .collect()
}

/// One item of signoff's arcs check that compares a table value with its own ngspice run.
#[derive(Clone, Debug, PartialEq)]
pub struct SignoffArc {
    pub item: String,
    pub cell: String,
    pub related: String,
    pub table_ps: f64,
    pub ngspice_ps: f64,
}

/// Signed errors over the bound of our tables against signoff's ngspice.
pub fn signoff_errors(cells: &[CellSpec], items: &[SignoffArc]) -> Result<Vec<Sample>> {
    ensure!(!items.is_empty(), "signoff's arcs check compared no table value");
    items
        .iter()
        .map(|item| {
            let spec = cells.iter().find(|spec| spec.name == item.cell).ok_or_else(|| anyhow!("{} has no cell file", item.cell))?;
            Ok(Sample { class: Class::of(spec, &item.related)?, value: (item.table_ps - item.ngspice_ps) / bound_ps(item.ngspice_ps) })
        })
        .collect()
}

/// The commit and date of the run a report reads.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Run {
    pub commit: String,
    pub date: String,
}

/// A UTC date from seconds since 1970 (the civil calendar from days).
pub fn utc_date(seconds: u64) -> String {
    let days = (seconds / 86_400) as i64;
    let shifted = days + 719_468;
    let era = shifted.div_euclid(146_097);
    let day_of_era = shifted.rem_euclid(146_097);
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_index = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_index + 2) / 5 + 1;
    let month = if month_index < 10 { month_index + 3 } else { month_index - 9 };
    let year = year_of_era + era * 400 + i64::from(month <= 2);
    format!("{year:04}-{month:02}-{day:02}")
}

/// The items of signoff's arcs check in its report.json that give a table value and signoff's own
/// ngspice range. A delay is compared with the slowest side state, the top of the range, and a
/// slew with the nearer end of the range, because the range does not tell which state's slew
/// belongs to the slowest delay.
pub fn read_signoff_arcs(text: &str) -> Result<Vec<SignoffArc>> {
    let report: serde_json::Value = serde_json::from_str(text).context("does not parse as JSON")?;
    let items = report
        .pointer("/checks/arcs/items")
        .and_then(|items| items.as_array())
        .ok_or_else(|| anyhow!("has no arcs check with items"))?;
    let mut arcs = Vec::new();
    for item in items {
        let Some(table) = item.get("table_ps") else { continue };
        let name = item.get("name").and_then(|name| name.as_str()).ok_or_else(|| anyhow!("an arcs item with table_ps has no name"))?;
        let parts: Vec<&str> = name.split('/').collect();
        let kind = parts.get(2).copied().unwrap_or("");
        if !["delay", "slew"].contains(&kind) {
            continue;
        }
        let table_ps = table.as_f64().filter(|value| value.is_finite()).ok_or_else(|| anyhow!("{name}: table_ps is not a number"))?;
        let range: Vec<f64> = item
            .get("ngspice_ps")
            .and_then(|range| range.as_array())
            .map(|values| values.iter().filter_map(|value| value.as_f64()).filter(|value| value.is_finite()).collect())
            .unwrap_or_default();
        let [low, high] = range[..] else { bail!("{name}: ngspice_ps is not a pair of numbers") };
        ensure!(low <= high, "{name}: ngspice_ps runs from {low} down to {high}");
        let related = parts
            .get(3)
            .and_then(|arc| arc.split_once('-'))
            .map(|(related, _)| related)
            .ok_or_else(|| anyhow!("{name}: no RELATED-OUTPUT arc in the item's name"))?;
        let ngspice_ps = if kind == "delay" {
            high
        } else {
            table_ps.clamp(low, high)
        };
        arcs.push(SignoffArc { item: name.to_string(), cell: parts[0].to_string(), related: related.to_string(), table_ps, ngspice_ps });
    }
    Ok(arcs)
}

/// Every input of a report, read and checked.
pub struct Inputs {
    pub corners: Vec<Corner>,
    pub cells: Vec<CellSpec>,
    pub params: Vec<ParamFile>,
    pub playback: playback::Report,
    pub signoff_arcs: Vec<SignoffArc>,
    /// corner and rows of each compared corner
    pub reference: Vec<(String, Vec<ReferenceRow>)>,
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}

/// Reads the run's parameter files, playback's comparison and signoff's report, failing with the
/// file named. `signoff_dir` is build/signoff/<name>; each corner that signoff compares with the
/// kit (no unlike_kit) must have its reference table there.
pub fn read_inputs(
    corners: &[Corner],
    cells: &[CellSpec],
    params_file: &dyn Fn(&str) -> PathBuf,
    playback_path: &Path,
    signoff_dir: &Path,
) -> Result<Inputs> {
    let params = corners
        .iter()
        .map(|corner| ParamFile::read(&params_file(&corner.name)))
        .collect::<Result<Vec<_>>>()?;
    let playback: playback::Report = serde_json::from_str(&read_text(playback_path)?)
        .with_context(|| format!("{} does not parse as playback's report", playback_path.display()))?;
    ensure!(!playback.arcs.is_empty(), "{} compares no arc", playback_path.display());

    let report_path = signoff_dir.join("report.json");
    let signoff_arcs = read_signoff_arcs(&read_text(&report_path)?).with_context(|| format!("signoff report {}", report_path.display()))?;

    let mut reference = Vec::new();
    for corner in corners.iter().filter(|corner| corner.unlike_kit.is_none()) {
        let path = signoff_dir.join("models").join(format!("reference.{}.csv", corner.name));
        let rows = read_reference(&read_text(&path)?).with_context(|| format!("reference table {}", path.display()))?;
        reference.push((corner.name.clone(), rows));
    }
    ensure!(!reference.is_empty(), "no corner is compared with the kit's tables");
    Ok(Inputs { corners: corners.to_vec(), cells: cells.to_vec(), params, playback, signoff_arcs, reference })
}

/// Histogram edges of errors over the bound, and of errors in percent against the kit.
pub fn bound_edges() -> Vec<f64> {
    (0..=20).map(|step| -1.0 + 0.1 * step as f64).collect()
}

pub fn percent_edges() -> Vec<f64> {
    (0..=20).map(|step| -50.0 + 5.0 * step as f64).collect()
}

/// Counts of every class in one source; a class without samples fails, so no panel is empty.
fn class_counts(source: &str, samples: &[Sample], edges: &[f64]) -> Result<Vec<(Class, plot::Counts, Vec<f64>)>> {
    Class::ALL
        .iter()
        .map(|&class| {
            let values: Vec<f64> = samples.iter().filter(|sample| sample.class == class).map(|sample| sample.value).collect();
            ensure!(!values.is_empty(), "{source} has no value of the class {}", class.label());
            let counts = plot::bin_counts(&values, edges).with_context(|| format!("{source}, {}", class.label()))?;
            Ok((class, counts, values))
        })
        .collect()
}

/// Median of the magnitudes, the middle two averaged.
pub fn median_magnitude(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "no values");
    let mut magnitudes: Vec<f64> = values.iter().map(|value| value.abs()).collect();
    ensure!(magnitudes.iter().all(|value| value.is_finite()), "a value is not a number");
    magnitudes.sort_by(f64::total_cmp);
    let middle = magnitudes.len() / 2;
    Ok(if magnitudes.len() % 2 == 1 { magnitudes[middle] } else { 0.5 * (magnitudes[middle - 1] + magnitudes[middle]) })
}

fn ratio(value: f64) -> String {
    format!("{value:.2}")
}

fn quantity_models(study: &EdgeStudy, quantity: Quantity) -> &Models {
    match quantity {
        Quantity::Delay => &study.delay,
        Quantity::Slew => &study.slew,
    }
}

/// Writes reports/summary.md and its plots into `dir`, and returns the files written.
pub fn write(dir: &Path, inputs: &Inputs, studies: &[EdgeStudy], run: &Run) -> Result<Vec<PathBuf>> {
    ensure!(!studies.is_empty(), "no arc edge to report");
    std::fs::create_dir_all(dir).with_context(|| format!("cannot make {}", dir.display()))?;
    let corners: Vec<String> = inputs.corners.iter().map(|corner| corner.name.clone()).collect();
    let reference = inputs
        .params
        .iter()
        .find(|params| params.corner == REFERENCE_CORNER)
        .ok_or_else(|| anyhow!("no parameter file of {REFERENCE_CORNER}"))?;
    let mut written = Vec::new();
    let mut text = String::new();

    // heading and the run
    writeln!(text, "# Does one tau per corner carry g and p?\n")?;
    writeln!(
        text,
        "Generated by `aleff report` from the run at commit {} ({}), which wrote the parameter files, \
         `build/checks/playback.json` and signoff's `report.json` and reference tables read here. \
         `make report` writes it again; it is not edited by hand.\n",
        run.commit, run.date
    )?;
    writeln!(
        text,
        "Each error is the worst ratio of |model - ngspice| to max(5 %, 2 ps) over the nine unseen \
         points of an arc edge at a corner, which no fit saw. At or below 1 the bound is met. The \
         three models are fitted on every corner's fit set at once:\n"
    )?;
    writeln!(text, "| Model | Shared across corners | Free per corner |")?;
    writeln!(text, "|---|---|---|")?;
    writeln!(text, "| frozen | g, p and the slew terms of tt | tau from the inverters |")?;
    writeln!(text, "| joint | g and p | tau from the inverters, the slew terms |")?;
    writeln!(text, "| own tau | g and p | a factor on the inverters' tau (1 at tt), the slew terms |\n")?;
    writeln!(
        text,
        "The slew terms are a, b and c of the shielded form of the sequential arcs, and f1 to f4 of \
         the inverters' normalised form. Each model's delay and output slew are fitted separately.\n"
    )?;

    // the answer
    writeln!(text, "## The answer\n")?;
    let groups: [(&str, &[&str]); 3] =
        [("temperature (-40 C, 125 C)", &TEMPERATURE_CORNERS), ("supply (0.60 V, 0.80 V)", &SUPPLY_CORNERS), ("process (ff, ss)", &PROCESS_CORNERS)];
    for quantity in [Quantity::Delay, Quantity::Slew] {
        let name = if quantity == Quantity::Delay { "Delay" } else { "Output slew" };
        writeln!(text, "{name}, worst unseen error of each model over the class's arc edges and the corners named:\n")?;
        writeln!(text, "| Class | Across | frozen | joint | own tau | Reading |")?;
        writeln!(text, "|---|---|---|---|---|---|")?;
        for class in Class::ALL {
            // a group none of whose corners ran gives no row
            for (across, group) in groups.iter().filter(|(_, group)| group.iter().any(|name| corners.iter().any(|corner| corner == name))) {
                let worst = |kind| {
                    worst_of(studies, class, group, quantity, kind)
                        .ok_or_else(|| anyhow!("no {} arc edge at {}", class.label(), group.join(", ")))
                };
                let (frozen, joint, own) = (worst(Kind::Frozen)?, worst(Kind::Joint)?, worst(Kind::OwnTau)?);
                writeln!(
                    text,
                    "| {} | {} | {} | {} | {} | {} |",
                    class.label(),
                    across,
                    ratio(frozen),
                    ratio(joint),
                    ratio(own),
                    verdict(frozen, joint, own)
                )?;
            }
        }
        writeln!(text)?;
    }

    // tau
    writeln!(text, "## tau per corner\n")?;
    writeln!(
        text,
        "tau is the inverters' load slope at the 5 and 20 ps rows, and the calibration's worst fit is \
         its own worst error over the bound on those rows.\n"
    )?;
    writeln!(text, "| Corner | tau (ps) | Ratio to tt | Calibration worst fit |")?;
    writeln!(text, "|---|---|---|---|")?;
    for params in &inputs.params {
        writeln!(
            text,
            "| {} | {:.4} | {:.3} | {} |",
            params.corner,
            params.tau_ps,
            params.tau_ps / reference.tau_ps,
            ratio(params.calibration.worst_fit_ratio)
        )?;
    }
    let tau_plot = dir.join("tau.svg");
    plot::corner_svg(
        &tau_plot,
        &format!("tau per corner ({})", run.commit),
        &corners,
        &[
            Panel { y_label: "tau (ps)".into(), series: vec![Series { name: "tau".into(), values: inputs.params.iter().map(|p| p.tau_ps).collect(), shared: None }] },
            Panel {
                y_label: "calibration worst fit".into(),
                series: vec![Series {
                    name: "worst fit / bound".into(),
                    values: inputs.params.iter().map(|p| p.calibration.worst_fit_ratio).collect(),
                    shared: None,
                }],
            },
        ],
    )?;
    written.push(tau_plot);
    writeln!(text, "\n![tau per corner](tau.svg)\n")?;

    // the three models per arc edge and corner
    for quantity in [Quantity::Delay, Quantity::Slew] {
        let name = if quantity == Quantity::Delay { "delay" } else { "output slew" };
        writeln!(text, "## Worst unseen error per arc edge and corner, {name}\n")?;
        writeln!(text, "| Arc edge | Model | {} |", corners.join(" | "))?;
        writeln!(text, "|---|---|{}", "---|".repeat(corners.len()))?;
        for study in studies {
            let models = quantity_models(study, quantity);
            for kind in Kind::ALL {
                let cells: Vec<String> = models.of(kind).corners.iter().map(|c| ratio(c.worst_unseen_ratio)).collect();
                writeln!(text, "| {} | {} | {} |", study.name(), kind.name(), cells.join(" | "))?;
            }
        }
        writeln!(text)?;
    }

    // own-tau factors
    writeln!(text, "## Own-tau factors\n")?;
    writeln!(text, "The factor on the inverters' tau that the own-tau model of each arc edge's delay takes, 1 at tt by definition.\n")?;
    writeln!(text, "| Arc edge | {} |", corners.join(" | "))?;
    writeln!(text, "|---|{}", "---|".repeat(corners.len()))?;
    for study in studies {
        let factors: Vec<String> = study.delay.own_tau.corners.iter().map(|c| format!("{:.3}", c.factor)).collect();
        writeln!(text, "| {} | {} |", study.name(), factors.join(" | "))?;
    }
    writeln!(text)?;

    // g and p
    writeln!(text, "## g and p\n")?;
    writeln!(
        text,
        "g and p of each arc edge's delay: the joint and own-tau fits' shared values, and the range of \
         the corners' own fits as the parameter files hold them. The plots draw each corner's own \
         value, with the joint value as a dashed line.\n"
    )?;
    writeln!(text, "| Arc edge | Form | Joint g | Joint p | Own-tau g | Own-tau p | Own g, least to greatest | Own p, least to greatest |")?;
    writeln!(text, "|---|---|---|---|---|---|---|---|")?;
    for study in studies {
        let (g_least, g_greatest) = range(study.own.iter().map(|own| own.1))?;
        let (p_least, p_greatest) = range(study.own.iter().map(|own| own.2))?;
        writeln!(
            text,
            "| {} | {} | {:.4} | {:.3} | {:.4} | {:.3} | {g_least:.4} to {g_greatest:.4} | {p_least:.3} to {p_greatest:.3} |",
            study.name(),
            study.form.name(),
            study.delay.joint.g,
            study.delay.joint.p,
            study.delay.own_tau.g,
            study.delay.own_tau.p
        )?;
    }
    writeln!(text)?;
    for spec in &inputs.cells {
        let of_cell: Vec<&EdgeStudy> = studies.iter().filter(|study| study.cell == spec.name).collect();
        if of_cell.is_empty() {
            continue;
        }
        let series = |pick: fn(&(String, f64, f64)) -> f64, shared: fn(&EdgeStudy) -> f64| -> Vec<Series> {
            of_cell
                .iter()
                .map(|study| Series {
                    name: format!("{} to {} {}", study.related, study.output, study.output_edge),
                    values: study.own.iter().map(pick).collect(),
                    shared: Some(shared(study)),
                })
                .collect()
        };
        let path = dir.join(format!("gp_{}.svg", short(&spec.name)));
        plot::corner_svg(
            &path,
            &format!("{} delay, g and p ({})", short(&spec.name), run.commit),
            &corners,
            &[
                Panel { y_label: "g".into(), series: series(|own| own.1, |study| study.delay.joint.g) },
                Panel { y_label: "p".into(), series: series(|own| own.2, |study| study.delay.joint.p) },
            ],
        )?;
        writeln!(text, "![{} g and p](gp_{}.svg)\n", short(&spec.name), short(&spec.name))?;
        written.push(path);
    }

    // error histograms
    writeln!(text, "## Error histograms\n")?;
    writeln!(
        text,
        "Three comparisons per arc class: the parameter files against playback's ngspice runs at the \
         unseen points (signed error over the bound, delay and slew, every corner), our tables \
         against signoff's own ngspice runs (signed error over the bound, the items of its arcs \
         check, every corner), and our tables against the kit's at tt, ff and ss (signed error in \
         percent of the kit's value, signoff's reference tables, delay and slew only, because setup \
         and hold values cross zero). Signoff gives a range over side \
         states, so a delay is compared with its slowest state and a slew with the nearer end of \
         the range.\n"
    )?;
    let sources: [(&str, &str, Vec<Sample>, Vec<f64>, &str); 3] = [
        (
            "hist_playback.svg",
            "model against playback's ngspice",
            playback_errors(&inputs.cells, &inputs.playback)?,
            bound_edges(),
            "(model - ngspice) / bound",
        ),
        (
            "hist_signoff.svg",
            "tables against signoff's ngspice",
            signoff_errors(&inputs.cells, &inputs.signoff_arcs)?,
            bound_edges(),
            "(table - ngspice) / bound",
        ),
        (
            "hist_reference.svg",
            "tables against the kit's",
            reference_errors(&inputs.cells, &inputs.reference.iter().flat_map(|(_, rows)| rows.clone()).collect::<Vec<_>>())?,
            percent_edges(),
            "(ours - kit) / kit, %",
        ),
    ];
    writeln!(text, "| Comparison | Class | Values | Median magnitude | Greatest magnitude | Outside the plot |")?;
    writeln!(text, "|---|---|---|---|---|---|")?;
    for (file, title, samples, edges, x_label) in &sources {
        let counts = class_counts(title, samples, edges)?;
        for (class, count, values) in &counts {
            let greatest = values.iter().map(|value| value.abs()).fold(0.0, f64::max);
            writeln!(
                text,
                "| {title} | {} | {} | {:.3} | {:.3} | {} |",
                class.label(),
                values.len(),
                median_magnitude(values)?,
                greatest,
                count.below + count.above
            )?;
        }
        let panels: Vec<HistogramPanel> =
            counts.into_iter().map(|(class, counts, _)| HistogramPanel { label: class.label().into(), counts }).collect();
        let path = dir.join(file);
        plot::histogram_svg(&path, &format!("{title} ({})", run.commit), x_label, edges, &panels)?;
        written.push(path);
    }
    writeln!(text)?;
    for (file, title, ..) in &sources {
        writeln!(text, "![{title}]({file})\n")?;
    }

    let summary = dir.join("summary.md");
    std::fs::write(&summary, text.trim_end().to_string() + "\n").with_context(|| format!("cannot write {}", summary.display()))?;
    written.push(summary);
    Ok(written)
}

fn range(values: impl Iterator<Item = f64>) -> Result<(f64, f64)> {
    let values: Vec<f64> = values.collect();
    ensure!(!values.is_empty() && values.iter().all(|value| value.is_finite()), "no finite values");
    Ok((values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max)))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn cases() -> PathBuf {
        root().join("tests/cases/report")
    }

    fn corners(names: &[&str]) -> Vec<Corner> {
        let limits = crate::kit::read_limits(&root().join(crate::project::LIMITS_FILE)).unwrap();
        names.iter().map(|name| limits.corner(name).unwrap().clone()).collect()
    }

    fn cells() -> Vec<CellSpec> {
        let limits = crate::kit::read_limits(&root().join(crate::project::LIMITS_FILE)).unwrap();
        limits.cells.iter().map(|name| crate::cell::load(&root().join("cells"), name).unwrap()).collect()
    }

    fn read_from(params: &Path, playback: &Path, signoff: &Path) -> Result<Inputs> {
        let params = params.to_path_buf();
        read_inputs(&corners(&["tt", "ss"]), &cells(), &|corner| params.join(format!("params_{corner}.toml")), playback, signoff)
    }

    fn inputs() -> Inputs {
        read_from(&cases(), &cases().join("playback.json"), &cases().join("signoff")).unwrap()
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    // Frozen model of DFFHQNx1 CLK to QN rise at ss, at its unseen point 226 ps and 32.6 fF, from
    // tt's delay coefficients (g 0.7197737, p 15.945624, a 0.0392741, b 1.5593512, c 1.7237400)
    // with ss's tau 3.3370088 ps and Cin of CLK rising 0.4415826 fF:
    //   h = 32.6 / 0.4415826 = 73.8254
    //   tau (g h + p) = 3.3370088 * (53.1375 + 15.9456) = 230.531
    //   a s = 8.876, b sqrt(tau s) = 1.5593512 * 27.4623 = 42.823, c tau sqrt(h) = 49.423
    //   model 331.653 ps, playback's ngspice 348.686 ps, bound 17.434 ps, error 0.977
    #[test]
    fn frozen_error_at_one_point_by_hand() {
        let inputs = inputs();
        let studies = study_edges(&inputs.cells, &inputs.corners, &inputs.params, &inputs.playback).unwrap();
        let rise = studies.iter().find(|s| s.cell == "DFFHQNx1_ASAP7_75t_R" && s.output_edge == Edge::Rise).unwrap();
        let ss = &rise.delay.frozen.corners[1];
        assert_eq!(ss.corner, "ss");
        let hand = (348.686 - 331.653) / 17.434;
        assert!((ss.worst_unseen_ratio - hand).abs() < 0.002, "{} against {hand}", ss.worst_unseen_ratio);

        // at tt the frozen model is tt's own, as playback judged it
        let tt = &rise.delay.frozen.corners[0];
        let verdict = inputs.playback.arcs.iter().find(|v| v.corner == "tt" && v.cell == rise.cell && v.output_edge == Edge::Rise).unwrap();
        assert!((tt.worst_unseen_ratio - verdict.points[0].delay_ratio).abs() < 1e-9);

        // the falling edge's figure is another
        let fall = studies.iter().find(|s| s.cell == "DFFHQNx1_ASAP7_75t_R" && s.output_edge == Edge::Fall).unwrap();
        assert!((fall.delay.frozen.corners[1].worst_unseen_ratio - hand).abs() > 0.05);
    }

    #[test]
    fn report_is_written_with_every_section() {
        let inputs = inputs();
        let studies = study_edges(&inputs.cells, &inputs.corners, &inputs.params, &inputs.playback).unwrap();
        let dir = std::env::temp_dir().join(format!("aleff-report-{}", std::process::id()));
        let run = Run { commit: "0000000".into(), date: "2026-12-23".into() };
        let written = write(&dir, &inputs, &studies, &run).unwrap();
        let summary = std::fs::read_to_string(dir.join("summary.md")).unwrap();
        assert!(summary.contains("commit 0000000 (2026-12-23)"), "{summary}");
        for heading in ["## The answer", "## tau per corner", "## Own-tau factors", "## g and p", "## Error histograms"] {
            assert!(summary.contains(heading), "{heading}");
        }
        for class in Class::ALL {
            assert!(summary.contains(&format!("| {} | process (ff, ss) |", class.label())), "{}", class.label());
        }
        // no group of corners that did not run
        assert!(!summary.contains("temperature (-40 C"));
        assert_eq!(written.len(), 1 + 8 + 3 + 1);
        for path in &written {
            assert!(std::fs::metadata(path).unwrap().len() > 0, "{}", path.display());
        }

        // the same inputs give the same files
        let again = std::env::temp_dir().join(format!("aleff-report-again-{}", std::process::id()));
        write(&again, &inputs, &studies, &run).unwrap();
        for path in &written {
            let name = path.file_name().unwrap();
            assert_eq!(std::fs::read(path).unwrap(), std::fs::read(again.join(name)).unwrap(), "{}", name.to_string_lossy());
        }
        std::fs::remove_dir_all(&dir).unwrap();
        std::fs::remove_dir_all(&again).unwrap();
    }

    // a copy of the cases with one file changed or removed
    fn broken(file: &str, text: Option<&str>) -> String {
        static COPIES: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let copy = COPIES.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
        let dir = std::env::temp_dir().join(format!("aleff-report-broken-{}-{copy}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(dir.join("signoff/models")).unwrap();
        for name in ["params_tt.toml", "params_ss.toml", "playback.json", "signoff/report.json", "signoff/models/reference.tt.csv", "signoff/models/reference.ss.csv"] {
            std::fs::copy(cases().join(name), dir.join(name)).unwrap();
        }
        match text {
            Some(text) => std::fs::write(dir.join(file), text).unwrap(),
            None => std::fs::remove_file(dir.join(file)).unwrap(),
        }
        let error = message(read_from(&dir, &dir.join("playback.json"), &dir.join("signoff")).err().expect(file));
        std::fs::remove_dir_all(&dir).unwrap();
        error
    }

    #[test]
    fn missing_inputs_fail_naming_the_file() {
        for file in ["params_ss.toml", "playback.json", "signoff/report.json", "signoff/models/reference.tt.csv"] {
            let error = broken(file, None);
            assert!(error.contains(file.rsplit('/').next().unwrap()), "{file}: {error}");
        }
    }

    #[test]
    fn garbled_inputs_fail_naming_the_file() {
        for (file, text) in [
            ("params_tt.toml", "corner = "),
            ("playback.json", "{\"check\": \"playback\""),
            ("playback.json", "{\"check\": \"playback\", \"bound\": \"\", \"corners\": [], \"arcs\": [], \"failures\": [], \"passed\": true}"),
            ("signoff/report.json", "{\"checks\": {}}"),
            ("signoff/report.json", "not json"),
            ("signoff/models/reference.ss.csv", "cell,arc,timing_type,table,index,own_ps,kit_ps\n"),
            ("signoff/models/reference.ss.csv", "cell,arc,timing_type,table,index,own_ps,kit_ps\nINVx1_ASAP7_75t_R,A-Y,combinational,cell_fall,0 0,5.6,x\n"),
        ] {
            let error = broken(file, Some(text));
            assert!(error.contains(file.rsplit('/').next().unwrap()), "{file}: {error}");
        }
    }

    #[test]
    fn reference_rows() {
        let text = "cell,arc,timing_type,table,index,own_ps,kit_ps\nDLLx1_ASAP7_75t_R,D-Q,combinational,cell_rise,0 1,11.0,10.0\n";
        let rows = read_reference(text).unwrap();
        assert_eq!(rows[0].related, "D");
        let samples = reference_errors(&cells(), &rows).unwrap();
        assert_eq!(samples, [Sample { class: Class::LatchData, value: 10.0 }]);

        // a hold of 0 ps in the kit is left out with its table, an unknown table fails
        let hold = format!("{text}DFFHQNx1_ASAP7_75t_R,CLK-D,hold_rising,fall_constraint,0 0,11.55,0\n");
        let samples = reference_errors(&cells(), &read_reference(&hold).unwrap()).unwrap();
        assert_eq!(samples, [Sample { class: Class::LatchData, value: 10.0 }]);
        let odd = format!("{text}DLLx1_ASAP7_75t_R,D-Q,combinational,cell_sideways,0 0,1.0,1.0\n");
        assert!(format!("{:#}", reference_errors(&cells(), &read_reference(&odd).unwrap()).unwrap_err()).contains("cell_sideways"));
        for bad in [
            "",
            "cell,arc,table,own_ps\nA,B-C,t,1\n",
            "cell,arc,timing_type,table,index,own_ps,kit_ps\nDLLx1_ASAP7_75t_R,DQ,combinational,cell_rise,0 1,11.0,10.0\n",
            "cell,arc,timing_type,table,index,own_ps,kit_ps\nDLLx1_ASAP7_75t_R,D-Q,combinational,cell_rise,0 1,11.0\n",
            "cell,arc,timing_type,table,index,own_ps,kit_ps\nDLLx1_ASAP7_75t_R,D-Q,combinational,cell_rise,0 1,nan,10.0\n",
        ] {
            assert!(read_reference(bad).is_err(), "{bad}");
        }
    }

    fn item(name: &str, table: f64, low: f64, high: f64) -> String {
        format!("{{\"name\": \"{name}\", \"status\": \"pass\", \"table_ps\": {table}, \"ngspice_ps\": [{low}, {high}]}}")
    }

    fn signoff(items: &[String]) -> String {
        format!("{{\"checks\": {{\"arcs\": {{\"items\": [{}, {{\"name\": \"X/tt/capacitance/A\", \"status\": \"pass\"}}]}}}}}}", items.join(", "))
    }

    #[test]
    fn signoff_delay_takes_the_slowest_and_slew_the_nearer_end() {
        let text = signoff(&[
            item("ICGx2_ASAP7_75t_R/tt/delay/CLK-GCLK/fall", 16.74, 16.09, 16.28),
            item("ICGx2_ASAP7_75t_R/tt/slew/CLK-GCLK/fall", 8.0, 8.29, 8.46),
            item("ICGx2_ASAP7_75t_R/tt/slew/CLK-GCLK/fall/between", 8.3, 8.29, 8.46),
            item("ICGx2_ASAP7_75t_R/tt/slew/CLK-GCLK/rise", 9.0, 8.29, 8.46),
        ]);
        let arcs = read_signoff_arcs(&text).unwrap();
        let ngspice: Vec<f64> = arcs.iter().map(|arc| arc.ngspice_ps).collect();
        assert_eq!(ngspice, [16.28, 8.29, 8.3, 8.46]);
        let samples = signoff_errors(&cells(), &arcs).unwrap();
        assert!((samples[0].value - 0.46 / 2.0).abs() < 1e-12);
        assert_eq!(samples[2].value, 0.0);
        assert!(samples.iter().all(|sample| sample.class == Class::ClockGate));
    }

    #[test]
    fn garbled_signoff_items_fail() {
        for text in [
            signoff(&[item("ICGx2_ASAP7_75t_R/tt/delay/CLK-GCLK/fall", 16.74, 16.28, 16.09)]),
            signoff(&[item("ICGx2_ASAP7_75t_R/tt/delay/CLKGCLK/fall", 16.74, 16.09, 16.28)]),
            signoff(&["{\"name\": \"ICGx2_ASAP7_75t_R/tt/delay/CLK-GCLK/fall\", \"table_ps\": 1.0, \"ngspice_ps\": [1.0]}".into()]),
            signoff(&["{\"name\": \"ICGx2_ASAP7_75t_R/tt/delay/CLK-GCLK/fall\", \"table_ps\": \"1.0\", \"ngspice_ps\": [1.0, 2.0]}".into()]),
            signoff(&["{\"table_ps\": 1.0, \"ngspice_ps\": [1.0, 2.0]}".into()]),
        ] {
            assert!(read_signoff_arcs(&text).is_err(), "{text}");
        }
        assert!(signoff_errors(&cells(), &[]).is_err());
    }

    #[test]
    fn median_of_magnitudes_either_order() {
        assert_eq!(median_magnitude(&[-3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median_magnitude(&[2.0, 1.0, -3.0]).unwrap(), 2.0);
        assert_eq!(median_magnitude(&[-4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
        assert_eq!(median_magnitude(&[3.0, 2.0, 1.0, -4.0]).unwrap(), 2.5);
        assert!(median_magnitude(&[]).is_err());
        assert!(median_magnitude(&[1.0, f64::NAN]).is_err());
    }

    fn edge_study(class: Class, frozen: &[(&str, f64)]) -> EdgeStudy {
        let fit = |kind: Kind| CrossFit {
            kind,
            g: 1.0,
            p: 1.0,
            corners: frozen
                .iter()
                .map(|&(corner, ratio)| study::CornerOutcome {
                    corner: corner.into(),
                    model: Model::Pure { g: 1.0, p: 1.0 },
                    factor: 1.0,
                    worst_fit_ratio: 0.0,
                    worst_unseen_ratio: ratio,
                })
                .collect(),
            iterations: 0,
        };
        let models = Models { frozen: fit(Kind::Frozen), joint: fit(Kind::Joint), own_tau: fit(Kind::OwnTau) };
        EdgeStudy {
            cell: "c".into(),
            related: "CLK".into(),
            output: "Q".into(),
            output_edge: Edge::Rise,
            class,
            form: Form::Shielded,
            own: Vec::new(),
            delay: models.clone(),
            slew: models,
        }
    }

    #[test]
    fn worst_of_a_group_either_order() {
        let first = edge_study(Class::FlipFlop, &[("tt", 3.0), ("ff", 1.2), ("ss", 0.4)]);
        let second = edge_study(Class::FlipFlop, &[("tt", 0.1), ("ff", 0.3), ("ss", 1.7)]);
        let other = edge_study(Class::LatchClock, &[("tt", 0.1), ("ff", 9.0), ("ss", 9.0)]);
        for studies in [[first.clone(), second.clone(), other.clone()], [other, second, first]] {
            let worst = worst_of(&studies, Class::FlipFlop, &PROCESS_CORNERS, Quantity::Delay, Kind::Frozen);
            assert_eq!(worst, Some(1.7));
            assert_eq!(worst_of(&studies, Class::Inverter, &PROCESS_CORNERS, Quantity::Delay, Kind::Frozen), None);
        }
    }

    #[test]
    fn verdict_at_the_bound() {
        assert_eq!(verdict(1.0, 2.0, 2.0), "tt's whole model holds");
        assert_eq!(verdict(1.0001, 1.0, 2.0), "g and p hold, the slew terms move");
        assert_eq!(verdict(1.0001, 1.0001, 1.0), "g and p hold with a tau factor of the arc's own");
        assert_eq!(verdict(1.0001, 1.0001, 1.0001), "g and p miss");
    }

    #[test]
    fn classes_of_the_library() {
        let cells = cells();
        let class = |cell: &str, related: &str| Class::of(cells.iter().find(|spec| spec.name == cell).unwrap(), related).unwrap();
        assert_eq!(class("DFFHQNx1_ASAP7_75t_R", "CLK"), Class::FlipFlop);
        assert_eq!(class("SDFHx2_ASAP7_75t_R", "CLK"), Class::FlipFlop);
        assert_eq!(class("DHLx2_ASAP7_75t_R", "CLK"), Class::LatchClock);
        assert_eq!(class("DLLx1_ASAP7_75t_R", "D"), Class::LatchData);
        assert_eq!(class("ICGx2_ASAP7_75t_R", "CLK"), Class::ClockGate);
        assert_eq!(class("INVx4_ASAP7_75t_R", "A"), Class::Inverter);
        assert!(Class::of(cells.iter().find(|spec| spec.name == "DHLx2_ASAP7_75t_R").unwrap(), "nokit").is_err());
    }

    #[test]
    fn dates() {
        assert_eq!(utc_date(0), "1970-01-01");
        assert_eq!(utc_date(951_868_799), "2000-02-29");
        assert_eq!(utc_date(1_798_002_000), "2026-12-23");
        assert_eq!(utc_date(4_107_542_400), "2100-03-01");
    }
}
