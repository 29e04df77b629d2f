// aleff bench

use super::{Command, Flag};
use crate::Options;
use aleff::cell::{ArcSpec, CellSpec};
use aleff::flow;
use aleff::pool;
use aleff::project::Project;
use aleff::sweep::{self, Job, JobResult, PointSpec};
use anyhow::{bail, Context, Result};

pub const COMMAND: Command = Command {
    name: "bench",
    summary: "one worker through DFFHQNx1 points: memory and CPU time per point",
    flags: &[Flag {
        name: "--points",
        usage: "[--points N]",
        text: "--points N     the number of points, at least 10 (default 50)",
    }],
    help: "\
Runs the fit set of DFFHQNx1_ASAP7_75t_R at tt over and over in a single worker process and
prints its CPU time per point. The resident memory of the worker at point 10 and at the last
point may differ by less than 10 %, or the command fails. The bench never reads or writes the
result cache, so every point is simulated, and its last line gives that count.
",
    run,
};

/// One tt job of DFFHQNx1 through `count` fit-set points, its file written.
fn bench_job(project: &Project, count: usize) -> Result<Job> {
    let corner = project.corners(&["tt".to_string()])?.remove(0);
    let cells = project.cells(&["DFFHQNx1_ASAP7_75t_R".to_string()])?;
    let prepared = flow::prepare(project, &corner, &cells)?;
    let fit_set = sweep::grid(&sweep::FIT_SLEWS_PS, &sweep::FIT_LOADS_FF);
    let points = |_: &CellSpec, _: &ArcSpec| -> Vec<PointSpec> {
        (0..count).map(|i| fit_set[i % fit_set.len()]).collect()
    };
    let (_, mut job) = flow::corner_jobs(project, "bench", &corner, &cells, &prepared, &points, false)?.remove(0);
    job.id = "bench".into();
    std::fs::create_dir_all(&job.run_dir)?;
    std::fs::write(job.run_dir.join("job.json"), serde_json::to_string_pretty(&job)?)?;
    Ok(job)
}

/// User and system time of the finished child processes.
fn children_cpu_seconds() -> f64 {
    let usage = unsafe {
        let mut usage: libc::rusage = std::mem::zeroed();
        libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage);
        usage
    };
    usage.ru_utime.tv_sec as f64 + usage.ru_utime.tv_usec as f64 * 1e-6
        + usage.ru_stime.tv_sec as f64
        + usage.ru_stime.tv_usec as f64 * 1e-6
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

fn run(options: &Options) -> Result<bool> {
    let count: usize = match &options.points {
        Some(text) => text.parse().with_context(|| format!("--points {text} is not a count"))?,
        None => 50,
    };
    if count < 10 {
        bail!("the bench needs at least 10 points");
    }
    let job = bench_job(&super::project()?, count)?;

    let output = std::process::Command::new(pool::current_exe()?)
        .arg("worker")
        .arg(job.run_dir.join("job.json"))
        .arg("--bench")
        .output()
        .context("cannot start the bench worker")?;
    if !output.status.success() {
        bail!("bench worker failed: {}", std::fs::read_to_string(job.run_dir.join("error.txt")).unwrap_or_default());
    }
    let cpu = children_cpu_seconds();
    let text = std::fs::read_to_string(job.run_dir.join("result.json")).context("the bench worker wrote no result")?;
    let result: JobResult = serde_json::from_str(&text).context("the bench worker's result does not parse")?;

    let memory = resident_memory(&String::from_utf8_lossy(&output.stdout))?;
    if memory.len() != count {
        bail!("bench worker reported {} of {count} points", memory.len());
    }
    let tenth = memory[9] as f64;
    let last = memory[count - 1] as f64;
    let growth = (last - tenth) / tenth;
    println!("bench: {count} DFFHQNx1 points at tt in one worker");
    println!("bench: resident memory {} kB at point 10, {} kB at point {count} ({:+.1} %)", memory[9], memory[count - 1], 100.0 * growth);
    println!("bench: {:.3} CPU seconds per point ({:.1} s in all)", cpu / count as f64, cpu);
    println!("{}", sweep::count_line("bench", std::slice::from_ref(&result)));
    if growth.abs() >= 0.10 {
        bail!("resident memory moved by {:.1} % between point 10 and point {count}, 10 % allowed", 100.0 * growth);
    }
    Ok(true)
}
