// aleff bench

use super::{Command, Flag};
use crate::Options;
use aleff::bench::{self, CellReport, Errors, Worst, SUBSETS};
use aleff::cell::{ArcSpec, CellSpec};
use aleff::flow;
use aleff::pool;
use aleff::project::Project;
use aleff::record::{self, JobResult, PointSpec};
use aleff::stimulus::Job;
use aleff::sweep;
use anyhow::{bail, Context, Result};
use serde::Serialize;

pub const COMMAND: Command = Command {
    name: "bench",
    summary: "one worker's memory and CPU time per point, then our fit set against a full 7x7 grid",
    flags: &[Flag {
        name: "--points",
        usage: "[--points N]",
        text: "--points N     the number of points of the memory run, at least 10 (default 50)",
    }],
    help: "\
First runs the fit set of DFFHQNx1_ASAP7_75t_R at tt over and over in a single worker process
and prints its CPU time per point. The resident memory of the worker at point 10 and at the last
point may differ by less than 10 %, or the command fails.

Then it sets our method against a full-grid characterisation of DFFHQNx1_ASAP7_75t_R and
SDFHx2_ASAP7_75t_R at tt. The cell's 16 fit points run as `aleff characterise` runs them, in
one worker with one libngspice session, and are fitted in the shielded form with tau and Cin
from build/params/tt.toml. The 49 points of the cell's 7 by 7 Liberty template (index_2 scaled
by the cell's load_scale) run as full-grid tools run them, one standalone deck and one ngspice -b
process a point, three at once, with delay and output slew measured by .meas. Each method's CPU
time is the CPU time of its child processes. The 9 unseen points run as batch decks too and are
counted in neither time. The command prints both times and their ratio, the worst error of our
fit over max(5 %, 2 ps) on the unseen points and on the 33 grid points outside the fit set, the
worst error of the grid's bilinear lookup on the unseen points, and that of shielded fits to a
3 by 3 and a 3 by 4 subset of the grid. The figures go to build/checks/bench.json, the decks and
their logs to build/bench/.

The bench needs build/params/tt.toml, so `make` must have run first. Fit-set points on the grid
run in both methods, and their delays and slews must agree within max(0.1 %, 0.05 ps). When a run
of the grid or of the unseen set fails, that whole set runs again at the next rung of our ladder,
as the sweep does for an arc, and the failed runs count in the grid's CPU time. A set that fails
at every rung fails the bench. The bench never reads or writes the result cache.
",
    run,
};

/// One tt job of DFFHQNx1 through `count` fit-set points, its file written.
fn bench_job(project: &Project, count: usize) -> Result<Job> {
    let corner = project.corners(&["tt".to_string()])?.remove(0);
    let cells = project.cells(&["DFFHQNx1_ASAP7_75t_R".to_string()])?;
    let prepared = flow::prepare(project, &corner, &cells)?;
    let fit_set = record::grid(&record::FIT_SLEWS_PS, &record::FIT_LOADS_FF);
    let points = |_: &CellSpec, _: &ArcSpec| -> Vec<PointSpec> {
        (0..count).map(|i| fit_set[i % fit_set.len()]).collect()
    };
    let (_, mut job) = flow::corner_jobs(project, "bench", &corner, &cells, &prepared, &points, false)?.remove(0);
    job.id = "bench".into();
    std::fs::create_dir_all(&job.run_dir)?;
    std::fs::write(job.run_dir.join("job.json"), serde_json::to_string_pretty(&job)?)?;
    Ok(job)
}

/// The rss_kb figure of every point line the worker printed.
fn resident_memory(text: &str) -> Result<Vec<u64>> {
    text.lines()
        .filter(|line| line.starts_with("point "))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let at = words.iter().position(|w| *w == "rss_kb").context("bench line without rss_kb")?;
            words.get(at + 1).context("rss_kb without a value")?.parse::<u64>().context("rss_kb is not a count")
        })
        .collect()
}

/// Share by which the memory at the last point differs from that at point 10.
fn memory_growth(tenth_kb: u64, last_kb: u64) -> f64 {
    (last_kb as f64 - tenth_kb as f64) / tenth_kb as f64
}

fn memory_moved(growth: f64) -> bool {
    !(growth.abs() < 0.10)
}

#[derive(Serialize)]
struct Memory {
    points: usize,
    rss_point_10_kb: u64,
    rss_last_kb: u64,
    growth_pct: f64,
    cpu_seconds: f64,
    cpu_seconds_per_point: f64,
}

#[derive(Serialize)]
struct Report {
    check: String,
    corner: String,
    bound: String,
    memory: Memory,
    cells: Vec<CellReport>,
}

fn memory_run(project: &Project, count: usize) -> Result<Memory> {
    let job = bench_job(project, count)?;
    let before = bench::children_cpu_seconds()?;
    let output = std::process::Command::new(pool::current_exe()?)
        .arg("worker")
        .arg(job.run_dir.join("job.json"))
        .arg("--bench")
        .output()
        .context("cannot start the bench worker")?;
    if !output.status.success() {
        bail!("bench worker failed: {}", std::fs::read_to_string(job.run_dir.join("error.txt")).unwrap_or_default());
    }
    let cpu = bench::children_cpu_seconds()? - before;
    let text = std::fs::read_to_string(job.run_dir.join("result.json")).context("the bench worker wrote no result")?;
    let result: JobResult = serde_json::from_str(&text).context("the bench worker's result does not parse")?;

    let memory = resident_memory(&String::from_utf8_lossy(&output.stdout))?;
    if memory.len() != count {
        bail!("bench worker reported {} of {count} points", memory.len());
    }
    let (tenth, last) = (memory[9], memory[count - 1]);
    let growth = memory_growth(tenth, last);
    println!("bench: {count} DFFHQNx1 points at tt in one worker");
    println!("bench: resident memory {tenth} kB at point 10, {last} kB at point {count} ({:+.1} %)", 100.0 * growth);
    println!("bench: {:.3} CPU seconds per point ({:.1} s in all)", cpu / count as f64, cpu);
    println!("{}", sweep::count_line("bench", std::slice::from_ref(&result)));
    if memory_moved(growth) {
        bail!("resident memory moved by {:.1} % between point 10 and point {count}, 10 % allowed", 100.0 * growth);
    }
    Ok(Memory {
        points: count,
        rss_point_10_kb: tenth,
        rss_last_kb: last,
        growth_pct: 100.0 * growth,
        cpu_seconds: cpu,
        cpu_seconds_per_point: cpu / count as f64,
    })
}

fn at(worst: &Worst) -> String {
    format!("{:.3} ({} at {} ps, {} fF)", worst.ratio, worst.output_edge, worst.slew_ps, worst.load_ff)
}

fn pair(errors: &Option<Errors>) -> String {
    match errors {
        Some(errors) => format!("delay {}, slew {}", at(&errors.delay), at(&errors.slew)),
        None => "no edge".to_string(),
    }
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ")
}

fn print_cell(cell: &CellReport) {
    let name = &cell.cell;
    let (related, output) = cell.arc.split_once("->").unwrap_or((&cell.arc, ""));
    let cin: Vec<String> = cell
        .edges
        .iter()
        .map(|edge| format!("{related} {} {:.4} fF for {output} {}", edge.input_edge, edge.cin_ff, edge.output_edge))
        .collect();
    println!("bench: {name} {} at {}, tau {:.4} ps and Cin {} from {}", cell.arc, cell.corner, cell.tau_ps, cin.join(", "), cell.parameters.display());
    println!(
        "bench: {name} fit set, {} points in one worker: {:.2} CPU s; 7x7 grid, {} points in ngspice -b: {:.2} CPU s; grid over fit set {:.2}",
        cell.fit_set_points, cell.fit_set_cpu_seconds, cell.grid_points, cell.grid_cpu_seconds, cell.cpu_ratio
    );
    println!(
        "bench: {name} rungs: fit set {}, grid {} ({} failed rungs counted in its CPU), unseen points {}",
        cell.fit_set_rung,
        cell.grid_rung,
        cell.grid_rung_failures.len(),
        cell.unseen_rung
    );
    if !cell.grid_rung_failures.is_empty() {
        let rungs: Vec<String> =
            cell.grid_rung_cpu_seconds.iter().enumerate().map(|(rung, cpu)| format!("rung {rung} {cpu:.2}")).collect();
        println!(
            "bench: {name} grid CPU s by rung: {}; the serving rung alone over the fit set {:.2}",
            rungs.join(", "),
            cell.serving_rung_cpu_ratio
        );
    }
    let worst = |figure: fn(&bench::EdgeReport) -> &Errors| pair(&cell.worst(figure));
    let judged = cell.edges.first().map_or(0, |edge| edge.rest_of_grid_points);
    println!("bench: {name} our fit on the {} unseen points: {}", cell.unseen_points, worst(|edge| &edge.fit_unseen));
    println!("bench: {name} our fit on the {judged} grid points outside the fit set: {}", worst(|edge| &edge.fit_rest_of_grid));
    println!("bench: {name} grid table, bilinear, on the {} unseen points: {}", cell.unseen_points, worst(|edge| &edge.table_unseen));
    println!("bench: {name} grid table on its own {} points: exact by construction, no error to report", cell.grid_points);
    for (index, subset) in SUBSETS.iter().enumerate() {
        let slews: Vec<f64> = subset.slews.iter().map(|&i| cell.grid_slews_ps[i]).collect();
        let loads: Vec<f64> = subset.loads.iter().map(|&i| cell.grid_loads_ff[i]).collect();
        println!(
            "bench: {name} shielded fit on the {} grid subset (slews {:?} = {} ps, loads {:?} = {} fF) on the unseen points: {}",
            subset.name,
            subset.slews,
            list(&slews),
            subset.loads,
            list(&loads),
            pair(&cell.worst_subset(index))
        );
    }
    for edge in &cell.edges {
        let shared = &edge.session_against_batch;
        println!(
            "bench: {name} {output} {} at the {} fit points on the grid, session against batch: delay within {:.4} ps, slew within {:.4} ps",
            edge.output_edge, shared.points, shared.largest_delay_ps, shared.largest_slew_ps
        );
    }
}

fn run(options: &Options) -> Result<bool> {
    let count: usize = match &options.points {
        Some(text) => text.parse().with_context(|| format!("--points {text} is not a count"))?,
        None => 50,
    };
    if count < 10 {
        bail!("the bench needs at least 10 points");
    }
    let project = super::project()?;
    let (path, params) = bench::read_params(&project)?;
    let memory = memory_run(&project, count)?;

    // fit set against the grid, cell by cell
    let corner = project.corners(&[bench::CORNER.to_string()])?.remove(0);
    let cells = project.cells(&bench::CELLS.map(String::from))?;
    let prepared = flow::prepare(&project, &corner, &cells)?;
    let mut reports = Vec::new();
    for spec in &cells {
        let report = bench::bench_cell(&project, &corner, &prepared, spec, (&path, &params))?;
        print_cell(&report);
        reports.push(report);
    }

    let report = Report {
        check: "bench".into(),
        corner: corner.name.clone(),
        bound: "max(5 %, 2 ps)".into(),
        memory,
        cells: reports,
    };
    let written = super::write_check(&project, "bench", &report)?;
    println!("bench: figures in {}", written.display());
    Ok(true)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn memory_lines_read_and_garbled_ones_fail() {
        let lines = "start 1/2 5 ps 0.72 fF rung 0\npoint 1/2 5 ps 0.72 fF rss_kb 81000 accepted 310\npoint 2/2 5 ps 2.88 fF rss_kb 81200 accepted 312\n";
        assert_eq!(resident_memory(lines).unwrap(), [81000, 81200]);
        assert!(resident_memory("point 1/2 5 ps 0.72 fF accepted 310").is_err());
        assert!(resident_memory("point 1/2 5 ps 0.72 fF rss_kb").is_err());
        assert!(resident_memory("point 1/2 5 ps 0.72 fF rss_kb 81k").is_err());
    }

    #[test]
    fn memory_growth_just_past_ten_percent_fails() {
        assert!(!memory_moved(memory_growth(100_000, 109_999)));
        assert!(memory_moved(memory_growth(100_000, 110_000)));
        assert!(!memory_moved(memory_growth(100_000, 90_001)));
        assert!(memory_moved(memory_growth(100_000, 90_000)));
        assert!(memory_moved(f64::NAN));
    }
}
