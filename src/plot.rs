// Histograms and per-corner figures for the report, written as SVG.

use crate::grid::check_index;
use anyhow::{anyhow, ensure, Context, Result};
use plotters::coord::ranged1d::{DefaultFormatting, KeyPointHint};
use plotters::coord::Shift;
use plotters::element::DashedPathElement;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};
use std::fs;
use std::ops::Range;
use std::path::Path;

// Page layout in pixels
const MARGIN: u32 = 10;
const TITLE_HEIGHT: u32 = 36;
const AXIS_HEIGHT: u32 = 48;
const HISTOGRAM_WIDTH: u32 = 640;
const HISTOGRAM_ROW: u32 = 180;
const HISTOGRAM_Y_AREA: u32 = 60;
const CORNER_ROW: u32 = 300;
const CORNER_Y_AREA: u32 = 80;
const CORNER_PLOT_WIDTH: u32 = 420;
const LEGEND_ROW: i32 = 18;

// Font sizes as plotters takes them (the SVG gets size / 1.24)
const FONT: &str = "sans-serif";
const TITLE_SIZE: f64 = 20.0;
const CAPTION_SIZE: f64 = 16.0;
const LABEL_SIZE: f64 = 14.0;

// End bars sit this far outside the edges, as fractions of the edge span
const END_GAP: f64 = 0.08;
const END_WIDTH: f64 = 0.12;

const BAR: RGBColor = RGBColor(70, 130, 180);
const BAR_EDGE: RGBColor = RGBColor(35, 75, 110);
const END_BAR: RGBColor = RGBColor(160, 160, 160);
const END_BAR_EDGE: RGBColor = RGBColor(90, 90, 90);
const PALETTE: [RGBColor; 8] = [
    RGBColor(31, 119, 180),
    RGBColor(214, 39, 40),
    RGBColor(44, 160, 44),
    RGBColor(255, 127, 14),
    RGBColor(148, 103, 189),
    RGBColor(140, 86, 75),
    RGBColor(227, 119, 194),
    RGBColor(23, 190, 207),
];

/// Counts of values in bins with the given edges. Bin i holds
/// `edges[i] <= v < edges[i + 1]`, so a value on an inner edge counts in the
/// bin above it and one on the last edge counts as `above`.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Counts {
    pub below: usize,
    pub bins: Vec<usize>,
    pub above: usize,
}

impl Counts {
    pub fn total(&self) -> usize {
        self.below + self.bins.iter().sum::<usize>() + self.above
    }

    fn largest(&self) -> usize {
        self.bins
            .iter()
            .copied()
            .chain([self.below, self.above])
            .max()
            .unwrap_or(0)
    }
}

pub fn bin_counts(values: &[f64], edges: &[f64]) -> Result<Counts> {
    ensure!(!values.is_empty(), "no values to count");
    check_index("edges", edges)?;

    let mut counts = Counts {
        below: 0,
        bins: vec![0; edges.len() - 1],
        above: 0,
    };
    for (index, &value) in values.iter().enumerate() {
        ensure!(value.is_finite(), "value {index} is {value}");
        match edges.partition_point(|&edge| edge <= value) {
            0 => counts.below += 1,
            above if above == edges.len() => counts.above += 1,
            upper => counts.bins[upper - 1] += 1,
        }
    }
    Ok(counts)
}

/// One panel of a histogram figure, such as the arc class "flip-flop CLK to Q".
#[derive(Clone, Debug)]
pub struct HistogramPanel {
    pub label: String,
    pub counts: Counts,
}

/// Writes the panels one under the other on a shared x axis. The counts below
/// the first edge and from the last edge up are drawn as grey end bars
/// labelled "<first" and ">=last", each with its count above it.
pub fn histogram_svg(
    path: &Path,
    title: &str,
    x_label: &str,
    edges: &[f64],
    panels: &[HistogramPanel],
) -> Result<()> {
    check_index("edges", edges)?;
    ensure!(!panels.is_empty(), "histogram \"{title}\" has no panels");
    for panel in panels {
        ensure!(
            panel.counts.bins.len() == edges.len() - 1,
            "panel \"{}\" has {} bins but {} edges make {}",
            panel.label,
            panel.counts.bins.len(),
            edges.len(),
            edges.len() - 1
        );
        bar_height(panel.counts.largest())?;
    }
    let axis = HistogramAxis::new(edges)?;

    let height = TITLE_HEIGHT + panels.len() as u32 * HISTOGRAM_ROW + AXIS_HEIGHT;
    let svg = render((HISTOGRAM_WIDTH, height), title, |area| {
        let rows = split_rows(area, panels.len(), HISTOGRAM_ROW);
        for (index, (panel, row)) in panels.iter().zip(&rows).enumerate() {
            let x_label = (index + 1 == panels.len()).then_some(x_label);
            draw_histogram(row, panel, &axis, x_label)?;
        }
        Ok(())
    })?;
    write_svg(path, &svg)
}

/// One series of a corner figure. A shared value (the joint fit's g or p) is
/// drawn as a dashed line in the series colour across every corner.
#[derive(Clone, Debug)]
pub struct Series {
    pub name: String,
    pub values: Vec<f64>,
    pub shared: Option<f64>,
}

#[derive(Clone, Debug)]
pub struct Panel {
    pub y_label: String,
    pub series: Vec<Series>,
}

/// Writes the panels one under the other with the corners as categories on x,
/// in the order given, and each panel's legend on its right.
pub fn corner_svg(path: &Path, title: &str, corners: &[String], panels: &[Panel]) -> Result<()> {
    ensure!(!corners.is_empty(), "figure \"{title}\" has no corners");
    ensure!(!panels.is_empty(), "figure \"{title}\" has no panels");
    for panel in panels {
        ensure!(
            !panel.series.is_empty(),
            "panel \"{}\" has no series",
            panel.y_label
        );
        for series in &panel.series {
            check_series(series, corners)?;
        }
    }

    // Size the slots and legend from the text so that no labels overlap
    let slot = corners
        .iter()
        .map(|corner| text_width(corner, LABEL_SIZE) + 12.0)
        .fold(56.0, f64::max);
    let plot_width = CORNER_PLOT_WIDTH.max((slot * corners.len() as f64).ceil() as u32);
    let legend_width = panels
        .iter()
        .flat_map(|panel| &panel.series)
        .flat_map(|series| [Some(series.name.clone()), series.shared.map(shared_text)])
        .flatten()
        .map(|text| text_width(&text, LABEL_SIZE).ceil() as u32 + 40)
        .fold(100, u32::max);
    let width = 2 * MARGIN + CORNER_Y_AREA + plot_width + legend_width;
    let height = TITLE_HEIGHT + panels.len() as u32 * CORNER_ROW + AXIS_HEIGHT;

    let svg = render((width, height), title, |area| {
        let rows = split_rows(area, panels.len(), CORNER_ROW);
        for (index, (panel, row)) in panels.iter().zip(&rows).enumerate() {
            let (plot, legend) = row.split_horizontally(width - legend_width);
            draw_corner_panel(&plot, panel, corners, index + 1 == panels.len())?;
            draw_legend(&legend, panel)?;
        }
        Ok(())
    })?;
    write_svg(path, &svg)
}

fn check_series(series: &Series, corners: &[String]) -> Result<()> {
    ensure!(
        series.values.len() == corners.len(),
        "series \"{}\" has {} values for {} corners",
        series.name,
        series.values.len(),
        corners.len()
    );
    for (corner, value) in corners.iter().zip(&series.values) {
        ensure!(
            value.is_finite(),
            "series \"{}\" is {value} at corner {corner}",
            series.name
        );
    }
    if let Some(shared) = series.shared {
        ensure!(
            shared.is_finite(),
            "series \"{}\" has a shared value of {shared}",
            series.name
        );
    }
    Ok(())
}

// Histogram x axis

struct HistogramAxis {
    edges: Vec<f64>,
    first: f64,
    last: f64,
    low: f64,
    high: f64,
    below: (f64, f64),
    above: (f64, f64),
    ticks: Vec<f64>,
}

impl HistogramAxis {
    fn new(edges: &[f64]) -> Result<Self> {
        let first = edges[0];
        let last = edges[edges.len() - 1];
        let span = last - first;
        ensure!(
            (span * (1.0 + 2.0 * (END_GAP + END_WIDTH))).is_finite(),
            "edges from {first} to {last} span too wide a range to plot"
        );
        let below = (first - span * (END_GAP + END_WIDTH), first - span * END_GAP);
        let above = (last + span * END_GAP, last + span * (END_GAP + END_WIDTH));
        let mut axis = Self {
            edges: edges.to_vec(),
            first,
            last,
            low: below.0,
            high: above.1,
            below,
            above,
            ticks: Vec::new(),
        };
        axis.ticks = axis.pick_ticks(edges);
        Ok(axis)
    }

    fn label(&self, value: f64) -> String {
        if value < self.first {
            format!("<{}", format_number(self.first))
        } else if value > self.last {
            format!(">={}", format_number(self.last))
        } else {
            format_number(value)
        }
    }

    // Every edge is labelled, or every second, third and so on, whichever
    // first keeps the labels apart. An edge too close to an end bar is left
    // bare, because the end bar's label already gives its value.
    fn pick_ticks(&self, edges: &[f64]) -> Vec<f64> {
        let plot_width = (HISTOGRAM_WIDTH - 2 * MARGIN - HISTOGRAM_Y_AREA) as f64;
        let scale = plot_width / (self.high - self.low);
        let clear = |left: f64, right: f64| {
            let room = (text_width(&self.label(left), LABEL_SIZE)
                + text_width(&self.label(right), LABEL_SIZE))
                / 2.0
                + 8.0;
            (right - left) * scale >= room
        };

        let left_end = centre(self.below);
        let right_end = centre(self.above);
        for stride in 1..=edges.len() {
            let mut ticks = vec![left_end];
            ticks.extend(
                edges
                    .iter()
                    .step_by(stride)
                    .filter(|&&edge| clear(left_end, edge) && clear(edge, right_end)),
            );
            ticks.push(right_end);
            if ticks.windows(2).all(|pair| clear(pair[0], pair[1])) {
                return ticks;
            }
        }
        vec![left_end, right_end]
    }
}

fn draw_histogram(
    area: &DrawingArea<SVGBackend, Shift>,
    panel: &HistogramPanel,
    axis: &HistogramAxis,
    x_label: Option<&str>,
) -> Result<()> {
    // headroom for the counts written over the end bars
    let largest = bar_height(panel.counts.largest())?;
    let top = largest + largest / 6 + 1;

    let mut chart = ChartBuilder::on(area)
        .caption(&panel.label, (FONT, CAPTION_SIZE))
        .margin(MARGIN)
        .x_label_area_size(if x_label.is_some() { AXIS_HEIGHT } else { 0 })
        .y_label_area_size(HISTOGRAM_Y_AREA)
        .build_cartesian_2d(
            TickedAxis::new(axis.low, axis.high, axis.ticks.clone()),
            0..top,
        )
        .map_err(plot_error)?;

    let format_x = |value: &f64| axis.label(*value);
    let mut mesh = chart.configure_mesh();
    mesh.disable_x_mesh()
        .light_line_style(TRANSPARENT)
        .y_labels(6)
        .label_style((FONT, LABEL_SIZE))
        .axis_desc_style((FONT, LABEL_SIZE))
        .x_label_formatter(&format_x)
        .y_desc("count");
    if let Some(x_label) = x_label {
        mesh.x_desc(x_label);
    }
    mesh.draw().map_err(plot_error)?;

    // bars
    let mut bars = vec![(axis.below, panel.counts.below, END_BAR, END_BAR_EDGE)];
    for (index, &count) in panel.counts.bins.iter().enumerate() {
        let bin = (axis.edges[index], axis.edges[index + 1]);
        bars.push((bin, count, BAR, BAR_EDGE));
    }
    bars.push((axis.above, panel.counts.above, END_BAR, END_BAR_EDGE));
    for ((left, right), count, fill, edge) in bars {
        let corners = [(left, 0), (right, bar_height(count)?)];
        chart
            .draw_series([
                Rectangle::new(corners, fill.filled()),
                Rectangle::new(corners, edge.stroke_width(1)),
            ])
            .map_err(plot_error)?;
    }

    // counts over the end bars
    for ((left, right), count) in [
        (axis.below, panel.counts.below),
        (axis.above, panel.counts.above),
    ] {
        let style = TextStyle::from((FONT, LABEL_SIZE).into_font())
            .pos(Pos::new(HPos::Center, VPos::Bottom));
        chart
            .draw_series([Text::new(
                count.to_string(),
                ((left + right) / 2.0, bar_height(count)?),
                style,
            )])
            .map_err(plot_error)?;
    }
    Ok(())
}

// Corner figure

fn draw_corner_panel(
    area: &DrawingArea<SVGBackend, Shift>,
    panel: &Panel,
    corners: &[String],
    bottom: bool,
) -> Result<()> {
    let (low, high) = value_range(
        panel
            .series
            .iter()
            .flat_map(|series| series.values.iter().copied().chain(series.shared)),
    );
    let count = corners.len() as f64;
    let positions: Vec<f64> = (0..corners.len()).map(|index| index as f64).collect();

    let mut chart = ChartBuilder::on(area)
        .margin(MARGIN)
        .margin_right(0)
        .x_label_area_size(if bottom { AXIS_HEIGHT } else { 0 })
        .y_label_area_size(CORNER_Y_AREA)
        .build_cartesian_2d(TickedAxis::new(-0.5, count - 0.5, positions), low..high)
        .map_err(plot_error)?;

    let format_x = |value: &f64| {
        let index = value.round() as usize;
        corners.get(index).cloned().unwrap_or_default()
    };
    let format_y = |value: &f64| format_tick(*value, high - low);
    let mut mesh = chart.configure_mesh();
    mesh.light_line_style(TRANSPARENT)
        .label_style((FONT, LABEL_SIZE))
        .axis_desc_style((FONT, LABEL_SIZE))
        .x_label_formatter(&format_x)
        .y_label_formatter(&format_y)
        .y_desc(panel.y_label.as_str());
    if bottom {
        mesh.x_desc("corner");
    }
    mesh.draw().map_err(plot_error)?;

    // Markers of different series are spread a little so equal values stay visible
    let spread = (0.6 / panel.series.len() as f64).min(0.08);
    let middle = (panel.series.len() - 1) as f64 / 2.0;
    for (index, series) in panel.series.iter().enumerate() {
        let colour = PALETTE[index % PALETTE.len()];
        if let Some(shared) = series.shared {
            chart
                .draw_series([DashedPathElement::new(
                    [(-0.45, shared), (count - 0.55, shared)],
                    6,
                    4,
                    colour.stroke_width(2),
                )])
                .map_err(plot_error)?;
        }
        let offset = (index as f64 - middle) * spread;
        chart
            .draw_series(series.values.iter().enumerate().map(|(corner, &value)| {
                Circle::new((corner as f64 + offset, value), 4, colour.filled())
            }))
            .map_err(plot_error)?;
    }
    Ok(())
}

fn draw_legend(area: &DrawingArea<SVGBackend, Shift>, panel: &Panel) -> Result<()> {
    let style =
        TextStyle::from((FONT, LABEL_SIZE).into_font()).pos(Pos::new(HPos::Left, VPos::Center));
    let mut y = MARGIN as i32 + LEGEND_ROW / 2;
    for (index, series) in panel.series.iter().enumerate() {
        let colour = PALETTE[index % PALETTE.len()];
        area.draw(&Circle::new((14, y), 4, colour.filled()))
            .map_err(plot_error)?;
        area.draw(&Text::new(series.name.as_str(), (28, y), style.clone()))
            .map_err(plot_error)?;
        y += LEGEND_ROW;

        if let Some(shared) = series.shared {
            area.draw(&DashedPathElement::new(
                [(4, y), (24, y)],
                6,
                4,
                colour.stroke_width(2),
            ))
            .map_err(plot_error)?;
            area.draw(&Text::new(shared_text(shared), (28, y), style.clone()))
                .map_err(plot_error)?;
            y += LEGEND_ROW;
        }
    }
    Ok(())
}

fn shared_text(shared: f64) -> String {
    format!("shared {}", format_number(shared))
}

// Shared helpers

// A linear axis with the ticks we pick. It sits in place of plotters'
// WithKeyPoints, which takes no label formatter over an f64 range.
struct TickedAxis {
    low: f64,
    high: f64,
    ticks: Vec<f64>,
}

impl TickedAxis {
    fn new(low: f64, high: f64, ticks: Vec<f64>) -> Self {
        Self { low, high, ticks }
    }
}

impl Ranged for TickedAxis {
    type FormatOption = DefaultFormatting;
    type ValueType = f64;

    fn map(&self, value: &f64, limit: (i32, i32)) -> i32 {
        let fraction = (value - self.low) / (self.high - self.low);
        limit.0 + (fraction * (limit.1 - limit.0) as f64).round() as i32
    }

    fn key_points<Hint: KeyPointHint>(&self, hint: Hint) -> Vec<f64> {
        if hint.weight().allow_light_points() {
            Vec::new()
        } else {
            self.ticks.clone()
        }
    }

    fn range(&self) -> Range<f64> {
        self.low..self.high
    }
}

fn centre((left, right): (f64, f64)) -> f64 {
    (left + right) / 2.0
}

// Rough width of sans-serif text, a little wide so that labels keep apart
fn text_width(text: &str, size: f64) -> f64 {
    text.chars().count() as f64 * size / 1.24 * 0.65
}

fn bar_height(count: usize) -> Result<i32> {
    i32::try_from(count).map_err(|_| anyhow!("count {count} is too large to plot"))
}

/// The y range of a panel, padded so that no marker sits on the frame.
fn value_range(values: impl Iterator<Item = f64>) -> (f64, f64) {
    let (low, high) = values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| {
        (low.min(value), high.max(value))
    });
    let pad = if high > low {
        (high - low) * 0.08
    } else if low != 0.0 {
        low.abs() * 0.1
    } else {
        1.0
    };
    (low - pad, high + pad)
}

/// Six significant figures without trailing zeros, with an exponent outside 1e-3 to 1e5.
fn format_number(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let magnitude = value.abs().log10().floor() as i32;
    if !(-3..5).contains(&magnitude) {
        let text = format!("{value:.5e}");
        let (mantissa, exponent) = text.split_once('e').unwrap_or((&text, "0"));
        return format!("{}e{exponent}", trim_zeros(mantissa));
    }
    let decimals = (5 - magnitude).max(0) as usize;
    trim_zeros(&format!("{value:.decimals$}")).to_string()
}

fn trim_zeros(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

// Ticks on a narrow range around a large value can need more decimals than
// six figures give, or neighbouring labels would read the same.
fn format_tick(value: f64, span: f64) -> String {
    let largest = value.abs().max((value + span).abs());
    if !(1e-3..1e5).contains(&largest) {
        return format_number(value);
    }
    let decimals = (2 - span.log10().floor() as i32).clamp(0, 9) as usize;
    match trim_zeros(&format!("{value:.decimals$}")) {
        "-0" => "0".to_string(),
        text => text.to_string(),
    }
}

fn split_rows<'a>(
    area: &DrawingArea<SVGBackend<'a>, Shift>,
    count: usize,
    row_height: u32,
) -> Vec<DrawingArea<SVGBackend<'a>, Shift>> {
    let mut rows = Vec::with_capacity(count);
    let mut rest = area.clone();
    for _ in 1..count {
        let (row, below) = rest.split_vertically(row_height);
        rows.push(row);
        rest = below;
    }
    rows.push(rest);
    rows
}

// The SVG is drawn into a string and written by us, so that a write failure
// names the path and nothing is left half written by the backend.
fn render(
    size: (u32, u32),
    title: &str,
    draw: impl FnOnce(&DrawingArea<SVGBackend, Shift>) -> Result<()>,
) -> Result<String> {
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, size).into_drawing_area();
        root.fill(&WHITE).map_err(plot_error)?;
        let (heading, body) = root.split_vertically(TITLE_HEIGHT);
        let style = TextStyle::from((FONT, TITLE_SIZE).into_font())
            .pos(Pos::new(HPos::Center, VPos::Center));
        heading
            .draw(&Text::new(
                title,
                (size.0 as i32 / 2, TITLE_HEIGHT as i32 / 2),
                style,
            ))
            .map_err(plot_error)?;
        draw(&body)?;
        root.present().map_err(plot_error)?;
    }
    Ok(svg)
}

fn write_svg(path: &Path, svg: &str) -> Result<()> {
    if let Some(folder) = path
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    {
        fs::create_dir_all(folder).with_context(|| {
            format!(
                "cannot write {}: creating {} failed",
                path.display(),
                folder.display()
            )
        })?;
    }
    fs::write(path, svg).with_context(|| format!("cannot write {}", path.display()))
}

fn plot_error(error: impl std::fmt::Display) -> anyhow::Error {
    anyhow!("plotting failed: {error}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    // A scratch folder under the system's temporary folder, removed on drop
    struct Scratch(PathBuf);

    impl Scratch {
        fn new(name: &str) -> Self {
            let folder =
                std::env::temp_dir().join(format!("aleff_plot_{name}_{}", std::process::id()));
            let _ = fs::remove_dir_all(&folder);
            Self(folder)
        }

        fn file(&self, name: &str) -> PathBuf {
            self.0.join(name)
        }
    }

    impl Drop for Scratch {
        fn drop(&mut self) {
            let _ = fs::remove_dir_all(&self.0);
        }
    }

    // The contents of every <text> element, unescaped
    fn texts(svg: &str) -> Vec<String> {
        svg.split("<text")
            .skip(1)
            .map(|element| {
                let start = element.find('>').unwrap() + 1;
                let end = element.find("</text>").unwrap();
                element[start..end]
                    .trim()
                    .replace("&lt;", "<")
                    .replace("&gt;", ">")
                    .replace("&quot;", "\"")
                    .replace("&apos;", "'")
                    .replace("&amp;", "&")
            })
            .collect()
    }

    fn error_of<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    const EDGES: [f64; 4] = [0.0, 1.0, 2.0, 3.0];

    // End counts that no axis label can share
    fn histogram_panels() -> Vec<HistogramPanel> {
        ["flip-flop CLK to Q", "latch D to Q"]
            .iter()
            .map(|label| HistogramPanel {
                label: label.to_string(),
                counts: Counts {
                    below: 13,
                    bins: vec![3, 9, 4],
                    above: 17,
                },
            })
            .collect()
    }

    fn corners() -> Vec<String> {
        ["tt", "ff", "ss"]
            .iter()
            .map(|corner| corner.to_string())
            .collect()
    }

    fn corner_panels() -> Vec<Panel> {
        vec![
            Panel {
                y_label: "g".into(),
                series: vec![
                    Series {
                        name: "DFFHQNx1 CLK to QN".into(),
                        values: vec![1.9, 2.1, 2.0],
                        shared: Some(2.0),
                    },
                    Series {
                        name: "DHLx2 CLK to Q".into(),
                        values: vec![1.4, 1.5, 1.3],
                        shared: None,
                    },
                ],
            },
            Panel {
                y_label: "tau (ps)".into(),
                series: vec![Series {
                    name: "INVx1".into(),
                    values: vec![4.0, 3.1, 5.6],
                    shared: None,
                }],
            },
        ]
    }

    // bin_counts

    #[test]
    fn counts_do_not_depend_on_value_order() {
        let mut values = vec![2.5, -1.0, 0.5, 9.0, 1.0, 0.25, 2.999];
        let forward = bin_counts(&values, &EDGES).unwrap();
        values.reverse();
        assert_eq!(bin_counts(&values, &EDGES).unwrap(), forward);
        assert_eq!(
            forward,
            Counts {
                below: 1,
                bins: vec![2, 1, 2],
                above: 1
            }
        );
        assert_eq!(forward.total(), 7);
    }

    #[test]
    fn values_at_and_beside_edges() {
        let count = |value: f64| bin_counts(&[value], &EDGES).unwrap();
        let only_bin = |bin: usize| {
            let mut bins = vec![0; 3];
            bins[bin] = 1;
            Counts {
                below: 0,
                bins,
                above: 0,
            }
        };

        // inner edge at 1
        assert_eq!(count(1.0_f64.next_down()), only_bin(0));
        assert_eq!(count(1.0), only_bin(1));
        assert_eq!(count(1.0_f64.next_up()), only_bin(1));

        // first edge at 0
        assert_eq!(count(0.0_f64.next_down()).below, 1);
        assert_eq!(count(0.0), only_bin(0));

        // last edge at 3
        assert_eq!(count(3.0_f64.next_down()), only_bin(2));
        assert_eq!(count(3.0).above, 1);
        assert_eq!(count(3.0).bins, vec![0; 3]);
    }

    #[test]
    fn bin_counts_rejects_bad_input() {
        assert!(error_of(bin_counts(&[], &EDGES)).contains("no values"));
        assert!(error_of(bin_counts(&[0.5, 1.5, f64::NAN], &EDGES)).contains("value 2 is NaN"));
        assert!(error_of(bin_counts(&[f64::INFINITY], &EDGES)).contains("value 0 is inf"));
        assert!(error_of(bin_counts(&[0.5, f64::NEG_INFINITY], &EDGES)).contains("value 1 is -inf"));

        for edges in [
            vec![],
            vec![1.0],
            vec![0.0, 1.0, 1.0],
            vec![0.0, 2.0, 1.0],
            vec![0.0, f64::NAN],
            vec![0.0, f64::INFINITY],
        ] {
            let message = error_of(bin_counts(&[0.5], &edges));
            assert!(message.contains("edges"), "{edges:?}: {message}");
        }
    }

    #[test]
    fn value_range_does_not_depend_on_order() {
        assert_eq!(
            value_range([1.0, 3.0].into_iter()),
            value_range([3.0, 1.0].into_iter())
        );
        let (low, high) = value_range([1.0, 3.0].into_iter());
        assert!(low < 1.0 && high > 3.0);

        // one value still gives a range around it
        let (low, high) = value_range([2.0].into_iter());
        assert!(low < 2.0 && high > 2.0);
        let (low, high) = value_range([0.0].into_iter());
        assert!(low < 0.0 && high > 0.0);
    }

    #[test]
    fn ticks_on_a_narrow_range_differ() {
        assert_ne!(format_tick(2.0001, 1.2e-4), format_tick(2.0002, 1.2e-4));
        assert_eq!(format_tick(2.0001, 1.2e-4), "2.0001");
        assert_eq!(format_tick(1.25, 2.0), "1.25");
        assert_eq!(format_tick(4.0, 8.0), "4");
        assert_eq!(format_tick(-0.0001, 2.0), "0");
        assert_eq!(format_tick(4.0e-12, 6.0e-12), "4e-12");
    }

    #[test]
    fn numbers_are_short() {
        assert_eq!(format_number(0.0), "0");
        assert_eq!(format_number(-0.0), "0");
        assert_eq!(format_number(0.25), "0.25");
        assert_eq!(format_number(-2.0), "-2");
        assert_eq!(format_number(1500.0), "1500");
        assert_eq!(format_number(0.00125), "0.00125");
        assert_eq!(format_number(0.1 + 0.2), "0.3");
        assert_eq!(format_number(3.0011), "3.0011");
        assert_eq!(format_number(1.0e-6), "1e-6");
        assert_eq!(format_number(-2.5e-12), "-2.5e-12");
        assert_eq!(format_number(123456.0), "1.23456e5");
    }

    // histogram_svg

    #[test]
    fn histogram_is_written_with_its_labels() {
        let scratch = Scratch::new("histogram");
        let path = scratch.file("nested/histogram.svg");
        let panels = histogram_panels();
        histogram_svg(&path, "Relative error", "error (%)", &EDGES, &panels).unwrap();

        let svg = fs::read_to_string(&path).unwrap();
        let texts = texts(&svg);
        for expected in [
            "Relative error",
            "error (%)",
            "flip-flop CLK to Q",
            "latch D to Q",
            "<0",
            ">=3",
        ] {
            assert!(
                texts.iter().any(|text| text == expected),
                "{expected} missing from {texts:?}"
            );
        }

        // both end bars carry their counts in each panel
        assert_eq!(texts.iter().filter(|text| *text == "13").count(), 2);
        assert_eq!(texts.iter().filter(|text| *text == "17").count(), 2);
    }

    #[test]
    fn histogram_is_the_same_every_time() {
        let scratch = Scratch::new("histogram_twice");
        let panels = histogram_panels();
        let first = scratch.file("first.svg");
        let second = scratch.file("second.svg");
        histogram_svg(&first, "Relative error", "error (%)", &EDGES, &panels).unwrap();
        histogram_svg(&second, "Relative error", "error (%)", &EDGES, &panels).unwrap();
        assert_eq!(fs::read(&first).unwrap(), fs::read(&second).unwrap());
    }

    #[test]
    fn histogram_rejects_bad_input() {
        let scratch = Scratch::new("histogram_bad");
        let path = scratch.file("bad.svg");
        let draw = |edges: &[f64], panels: &[HistogramPanel]| {
            error_of(histogram_svg(&path, "bad", "x", edges, panels))
        };

        assert!(draw(&EDGES, &[]).contains("no panels"));
        assert!(draw(&[1.0], &histogram_panels()).contains("edges"));
        assert!(draw(&[0.0, 2.0, 1.0, 3.0], &histogram_panels()).contains("edges"));

        // one bin short and one bin over
        for bins in [2, 4] {
            let mut panels = histogram_panels();
            panels[1].counts.bins = vec![0; bins];
            let message = draw(&EDGES, &panels);
            assert!(
                message.contains(&format!("\"latch D to Q\" has {bins} bins")),
                "{message}"
            );
        }
        assert!(!path.exists());
    }

    // corner_svg

    #[test]
    fn corner_figure_is_written_with_its_labels() {
        let scratch = Scratch::new("corner");
        let path = scratch.file("nested/corner.svg");
        corner_svg(&path, "g per corner", &corners(), &corner_panels()).unwrap();

        let svg = fs::read_to_string(&path).unwrap();
        let texts = texts(&svg);
        for expected in [
            "g per corner",
            "g",
            "tau (ps)",
            "DFFHQNx1 CLK to QN",
            "DHLx2 CLK to Q",
            "INVx1",
            "shared 2",
        ] {
            assert!(
                texts.iter().any(|text| text == expected),
                "{expected} missing from {texts:?}"
            );
        }
        for corner in corners() {
            assert_eq!(
                texts.iter().filter(|text| **text == corner).count(),
                1,
                "{corner}"
            );
        }

        // the shared line is dashed in the first series colour
        assert!(svg.matches("stroke=\"#1F77B4\"").count() > 10);
    }

    #[test]
    fn corner_figure_is_the_same_every_time() {
        let scratch = Scratch::new("corner_twice");
        let first = scratch.file("first.svg");
        let second = scratch.file("second.svg");
        corner_svg(&first, "g per corner", &corners(), &corner_panels()).unwrap();
        corner_svg(&second, "g per corner", &corners(), &corner_panels()).unwrap();
        assert_eq!(fs::read(&first).unwrap(), fs::read(&second).unwrap());
    }

    #[test]
    fn corner_figure_rejects_bad_input() {
        let scratch = Scratch::new("corner_bad");
        let path = scratch.file("bad.svg");
        let draw = |corners: &[String], panels: &[Panel]| {
            error_of(corner_svg(&path, "bad", corners, panels))
        };

        assert!(draw(&[], &corner_panels()).contains("no corners"));
        assert!(draw(&corners(), &[]).contains("no panels"));

        let mut panels = corner_panels();
        panels[1].series.clear();
        assert!(draw(&corners(), &panels).contains("\"tau (ps)\" has no series"));

        // one value short and one over
        for count in [2, 4] {
            let mut panels = corner_panels();
            panels[0].series[1].values = vec![1.0; count];
            let message = draw(&corners(), &panels);
            assert!(
                message.contains(&format!(
                    "\"DHLx2 CLK to Q\" has {count} values for 3 corners"
                )),
                "{message}"
            );
        }

        for value in [f64::NAN, f64::INFINITY] {
            let mut panels = corner_panels();
            panels[1].series[0].values[2] = value;
            let message = draw(&corners(), &panels);
            assert!(
                message.contains("\"INVx1\" is") && message.contains("at corner ss"),
                "{message}"
            );
        }

        let mut panels = corner_panels();
        panels[0].series[0].shared = Some(f64::NAN);
        assert!(
            draw(&corners(), &panels).contains("\"DFFHQNx1 CLK to QN\" has a shared value of NaN")
        );
        assert!(!path.exists());
    }

    #[test]
    fn unwritable_path_is_named() {
        let scratch = Scratch::new("unwritable");
        fs::create_dir_all(&scratch.0).unwrap();

        // a folder in the way of the file
        let folder = scratch.file("taken.svg");
        fs::create_dir_all(&folder).unwrap();
        let message = error_of(corner_svg(&folder, "t", &corners(), &corner_panels()));
        assert!(message.contains(&folder.display().to_string()), "{message}");

        // a file in the way of the folder
        let file = scratch.file("file");
        fs::write(&file, "").unwrap();
        let path = file.join("histogram.svg");
        let message = error_of(histogram_svg(&path, "t", "x", &EDGES, &histogram_panels()));
        assert!(message.contains(&path.display().to_string()), "{message}");
    }
}
