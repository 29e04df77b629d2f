use aleff::flow;
use aleff::params::{self, ParamFile};
use aleff::playback;
use aleff::pool;
use aleff::project::Project;
use aleff::sweep::{self, PointSpec};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "\
usage: aleff COMMAND [options]

  characterise   simulate the fit set of every cell at every corner
  fit            fit tau and each arc, write build/params/<corner>.toml
  liberty        write build/lib/<corner>/aleff_<corner>.lib from the parameter files
  playback       simulate the unseen set afresh and compare with the parameter files
  bench          one worker through DFFHQNx1 points: memory and CPU time per point
  pending        print signoff/pending; fail when an accuracy row stands on it
  worker JOB     run one job file (started by the others)

options:
  --corner NAME  a corner of signoff/aleff.limits.toml (repeatable; default: all)
  --cell NAME    a cell of the library (repeatable; default: every cell with a file in cells/)
  --jobs N       worker processes at once (default: available cores)
  --points FILE  playback: extra points; bench: the number of points (default 50)
";

struct Options {
    corners: Vec<String>,
    cells: Vec<String>,
    jobs: usize,
    points: Option<String>,
    bench: bool,
    positional: Vec<String>,
}

fn parse(args: &[String]) -> Result<Options> {
    let mut options =
        Options { corners: Vec::new(), cells: Vec::new(), jobs: pool::default_workers(), points: None, bench: false, positional: Vec::new() };
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        let mut value = |name: &str| iter.next().cloned().with_context(|| format!("{name} needs a value"));
        match arg.as_str() {
            "--corner" => options.corners.push(value("--corner")?),
            "--cell" => options.cells.push(value("--cell")?),
            "--jobs" => {
                let text = value("--jobs")?;
                options.jobs = text.parse().with_context(|| format!("--jobs {text} is not a count"))?;
                if options.jobs == 0 {
                    bail!("--jobs must be at least 1");
                }
            }
            "--points" => options.points = Some(value("--points")?),
            "--bench" => options.bench = true,
            other if other.starts_with("--") => bail!("unknown option {other}\n{USAGE}"),
            other => options.positional.push(other.to_string()),
        }
    }
    Ok(options)
}

fn fit(project: &Project, options: &Options) -> Result<()> {
    let corners = project.corners(&options.corners)?;
    let cells = project.cells(&options.cells)?;
    let mut fit_cells = project.calibration_cells()?;
    for spec in cells {
        if !fit_cells.iter().any(|c| c.name == spec.name) {
            fit_cells.push(spec);
        }
    }
    for corner in &corners {
        let measurements = fit_cells
            .iter()
            .map(|spec| params::read_measurements(&project.meas_file(&corner.name, &spec.name)))
            .collect::<Result<Vec<_>>>()?;
        let file = params::fit_corner(corner, &fit_cells, &measurements)?;
        file.write(&project.params_file(&corner.name))?;
        println!(
            "fit {}: tau {:.4} ps (calibration worst {:.2} of the bound, p {:?})",
            corner.name, file.tau_ps, file.calibration.worst_fit_ratio, file.calibration.parasitics
        );
        for arc in &file.arcs {
            println!(
                "  {:<40} g {:>8.4} p {:>8.4} worst fit {:.2} (pure {:.2}), slew worst fit {:.2}",
                arc.id(),
                arc.delay.g,
                arc.delay.p,
                arc.delay.worst_fit_ratio,
                arc.delay_pure.worst_fit_ratio,
                arc.slew.worst_fit_ratio
            );
        }
    }
    Ok(())
}

fn liberty(project: &Project, options: &Options) -> Result<()> {
    let corners = project.corners(&options.corners)?;
    let cells = project.cells(&options.cells)?;
    for corner in &corners {
        let params = ParamFile::read(&project.params_file(&corner.name))?;
        let written = flow::write_liberty(project, corner, &cells, &params)?;
        println!("liberty {}: {} ({})", corner.name, project.lib_file(&corner.name).display(), written.join(", "));
    }
    Ok(())
}

fn run_playback(project: &Project, options: &Options) -> Result<bool> {
    let corners = project.corners(&options.corners)?;
    let cells = project.cells(&options.cells)?;
    let extra = options.points.as_ref().map(|path| playback::read_extra(Path::new(path))).transpose()?;
    let report = playback::playback(project, &corners, &cells, extra.as_ref(), options.jobs)?;

    println!("{:<8} {:<22} {:<10} {:<5} {:>7}  {}", "corner", "cell", "arc", "edge", "worst", "where");
    for verdict in &report.arcs {
        println!(
            "{:<8} {:<22} {:<10} {:<5} {:>7.3}  {}{}",
            verdict.corner,
            verdict.cell,
            format!("{}->{}", verdict.related, verdict.output),
            verdict.output_edge.as_str(),
            verdict.worst_ratio,
            verdict.worst_what,
            if verdict.in_library { "" } else { " (left out of the library)" }
        );
    }
    let dir = project.checks_dir();
    std::fs::create_dir_all(&dir)?;
    let path = dir.join("playback.json");
    std::fs::write(&path, serde_json::to_string_pretty(&report)?)?;
    for failure in &report.failures {
        eprintln!("playback: {failure}");
    }
    println!("playback: {} ({})", if report.passed { "pass" } else { "FAIL" }, path.display());
    Ok(report.passed)
}

fn bench(project: &Project, options: &Options) -> Result<()> {
    let count: usize = match &options.points {
        Some(text) => text.parse().with_context(|| format!("--points {text} is not a count"))?,
        None => 50,
    };
    if count < 10 {
        bail!("the bench needs at least 10 points");
    }
    let corner = project.corners(&["tt".to_string()])?.remove(0);
    let cells = project.cells(&["DFFHQNx1_ASAP7_75t_R".to_string()])?;
    let prepared = flow::prepare(project, &corner, &cells)?;
    let fit_set = sweep::grid(&sweep::FIT_SLEWS_PS, &sweep::FIT_LOADS_FF);
    let points = |_: &aleff::cell::CellSpec, _: &aleff::cell::ArcSpec| -> Vec<PointSpec> {
        (0..count).map(|i| fit_set[i % fit_set.len()]).collect()
    };
    let (_, mut job) = flow::corner_jobs(project, "bench", &corner, &cells, &prepared, &points, false)?.remove(0);
    job.id = "bench".into();
    std::fs::create_dir_all(&job.run_dir)?;
    let job_path = job.run_dir.join("job.json");
    std::fs::write(&job_path, serde_json::to_string_pretty(&job)?)?;

    let output = std::process::Command::new(pool::current_exe()?)
        .arg("worker")
        .arg(&job_path)
        .arg("--bench")
        .output()
        .context("cannot start the bench worker")?;
    if !output.status.success() {
        bail!("bench worker failed: {}", std::fs::read_to_string(job.run_dir.join("error.txt")).unwrap_or_default());
    }
    let usage = unsafe {
        let mut usage: libc::rusage = std::mem::zeroed();
        libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage);
        usage
    };
    let cpu = usage.ru_utime.tv_sec as f64 + usage.ru_utime.tv_usec as f64 * 1e-6
        + usage.ru_stime.tv_sec as f64
        + usage.ru_stime.tv_usec as f64 * 1e-6;

    let text = String::from_utf8_lossy(&output.stdout);
    let memory: Vec<u64> = text
        .lines()
        .filter(|line| line.starts_with("point "))
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let at = words.iter().position(|w| *w == "rss_kb").context("bench line without rss_kb")?;
            words.get(at + 1).context("rss_kb without a value")?.parse::<u64>().context("rss_kb is not a count")
        })
        .collect::<Result<_>>()?;
    if memory.len() != count {
        bail!("bench worker reported {} of {count} points", memory.len());
    }
    let tenth = memory[9] as f64;
    let last = memory[count - 1] as f64;
    let growth = (last - tenth) / tenth;
    println!("bench: {count} DFFHQNx1 points at tt in one worker");
    println!("bench: resident memory {} kB at point 10, {} kB at point {count} ({:+.1} %)", memory[9], memory[count - 1], 100.0 * growth);
    println!("bench: {:.3} CPU seconds per point ({:.1} s in all)", cpu / count as f64, cpu);
    if growth.abs() >= 0.10 {
        bail!("resident memory moved by {:.1} % between point 10 and point {count}, 10 % allowed", 100.0 * growth);
    }
    Ok(())
}

fn pending(project: &Project) -> Result<bool> {
    let pending = project.pending()?;
    println!("== signoff/pending: {} rows ==", pending.rows.len());
    for (key, reason) in &pending.rows {
        println!("{key:<52} {reason}");
    }
    let accuracy = pending.accuracy_rows();
    for (key, _) in &accuracy {
        eprintln!("pending: accuracy row {key} may not stand on the list");
    }
    Ok(accuracy.is_empty())
}

fn run(args: Vec<String>) -> Result<bool> {
    let Some(command) = args.first().cloned() else {
        eprint!("{USAGE}");
        bail!("no command given");
    };
    let options = parse(&args[1..])?;
    if command == "worker" {
        let job = options.positional.first().context("worker needs a job file")?;
        pool::worker_main(&PathBuf::from(job), options.bench)?;
        return Ok(true);
    }
    let project = Project::open(Path::new("."))?;
    match command.as_str() {
        "characterise" => {
            let corners = project.corners(&options.corners)?;
            let cells = project.cells(&options.cells)?;
            flow::characterise(&project, &corners, &cells, options.jobs)?;
            Ok(true)
        }
        "fit" => fit(&project, &options).map(|_| true),
        "liberty" => liberty(&project, &options).map(|_| true),
        "playback" => run_playback(&project, &options),
        "bench" => bench(&project, &options).map(|_| true),
        "pending" => pending(&project),
        "help" | "--help" | "-h" => {
            print!("{USAGE}");
            Ok(true)
        }
        other => bail!("unknown command {other}\n{USAGE}"),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(args) {
        Ok(true) => ExitCode::SUCCESS,
        Ok(false) => ExitCode::FAILURE,
        Err(error) => {
            eprintln!("aleff: {error:#}");
            ExitCode::FAILURE
        }
    }
}
