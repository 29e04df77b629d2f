// Worker processes: one libngspice session and one run folder each.

use crate::ngspice::Session;
use crate::sweep::{self, Job, JobResult};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::VecDeque;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::sync::{Arc, Mutex};
use std::thread;

const JOB_FILE: &str = "job.json";
const RESULT_FILE: &str = "result.json";
const ERROR_FILE: &str = "error.txt";
const LOG_FILE: &str = "ngspice.log";

/// Resident memory of this process in kB, from /proc.
pub fn resident_kb() -> Result<u64> {
    let status = std::fs::read_to_string("/proc/self/status").context("cannot read /proc/self/status")?;
    for line in status.lines() {
        if let Some(rest) = line.strip_prefix("VmRSS:") {
            let value = rest.trim().trim_end_matches("kB").trim();
            return value.parse().with_context(|| format!("VmRSS line '{line}' does not parse"));
        }
    }
    bail!("/proc/self/status has no VmRSS line")
}

/// Entry point of `aleff worker`: runs one job in this process and writes its result.
pub fn worker_main(job_path: &Path, bench: bool) -> Result<()> {
    let text = std::fs::read_to_string(job_path)
        .with_context(|| format!("cannot read job {}", job_path.display()))?;
    let job: Job = serde_json::from_str(&text).with_context(|| format!("job {} does not parse", job_path.display()))?;
    let run_dir = job.run_dir.clone();
    let _ = std::fs::remove_file(run_dir.join(ERROR_FILE));
    let _ = std::fs::remove_file(run_dir.join(RESULT_FILE));

    let outcome = (|| -> Result<JobResult> {
        let session = Session::start(&run_dir.join(LOG_FILE), &job.osdi)?;
        let total = job.points.len();
        let mut stdout = std::io::stdout();
        let result = sweep::run_job(&session, &job, |index, record| {
            let mut line = format!("point {}/{} {} ps {} fF", index + 1, total, record.slew_ps, record.load_ff);
            if bench {
                let memory = resident_kb().map(|kb| kb.to_string()).unwrap_or_else(|e| format!("error {e}"));
                line.push_str(&format!(" rss_kb {memory} accepted {}", record.accepted_points));
            }
            let _ = writeln!(stdout, "{line}");
            let _ = stdout.flush();
        });
        session.flush_log();
        result
    })();

    match outcome {
        Ok(result) => {
            let temporary = run_dir.join(format!("{RESULT_FILE}.tmp"));
            std::fs::write(&temporary, serde_json::to_string_pretty(&result)?)?;
            std::fs::rename(&temporary, run_dir.join(RESULT_FILE))?;
            Ok(())
        }
        Err(error) => {
            let message = format!("{error:#}");
            let _ = std::fs::write(run_dir.join(ERROR_FILE), &message);
            Err(error)
        }
    }
}

struct Running {
    job: Job,
    child: Child,
    reader: thread::JoinHandle<()>,
}

fn last_error_lines(run_dir: &Path) -> String {
    let log = std::fs::read_to_string(run_dir.join(LOG_FILE)).unwrap_or_default();
    let errors: Vec<&str> = log.lines().filter(|line| crate::ngspice::session::is_error_line(line)).collect();
    match errors.last() {
        Some(line) => format!("last ngspice error: {line}"),
        None => "no ngspice error line in the log".to_string(),
    }
}

fn spawn(exe: &Path, job: &Job, status: Arc<Mutex<String>>) -> Result<Running> {
    std::fs::create_dir_all(&job.run_dir)
        .with_context(|| format!("cannot create run folder {}", job.run_dir.display()))?;
    let job_path = job.run_dir.join(JOB_FILE);
    std::fs::write(&job_path, serde_json::to_string_pretty(job)?)?;
    let mut child = Command::new(exe)
        .arg("worker")
        .arg(&job_path)
        .stdout(Stdio::piped())
        .stderr(Stdio::null())
        .spawn()
        .with_context(|| format!("cannot start worker {}", exe.display()))?;
    let stdout = child.stdout.take().ok_or_else(|| anyhow!("worker has no stdout"))?;
    let label = format!("{} {}", job.cell, job.corner);
    let reader = thread::spawn(move || {
        for line in BufReader::new(stdout).lines().map_while(|line| line.ok()) {
            if let Ok(mut last) = status.lock() {
                *last = format!("{label}: {line}");
            }
        }
    });
    Ok(Running { job: job.clone(), child, reader })
}

fn collect(running: Running) -> Result<JobResult> {
    let Running { job, mut child, reader } = running;
    let status = child.wait().context("lost a worker")?;
    let _ = reader.join();
    let run_dir = &job.run_dir;
    if !status.success() {
        let message = std::fs::read_to_string(run_dir.join(ERROR_FILE))
            .unwrap_or_else(|_| format!("worker ended with {status} and wrote no error"));
        bail!(
            "job {} ({} at {}) failed: {}; {} (run folder {})",
            job.id,
            job.cell,
            job.corner,
            message.trim(),
            last_error_lines(run_dir),
            run_dir.display()
        );
    }
    let text = std::fs::read_to_string(run_dir.join(RESULT_FILE))
        .with_context(|| format!("job {} wrote no result in {}", job.id, run_dir.display()))?;
    let result: JobResult = serde_json::from_str(&text)
        .with_context(|| format!("result of job {} does not parse", job.id))?;
    if result.points.len() != job.points.len() {
        bail!("job {} returned {} of {} points", job.id, result.points.len(), job.points.len());
    }
    Ok(result)
}

/// Runs every job in worker processes, at most `workers` at once, in job order.
///
/// A failed job stops new starts; the run then fails once the running workers are done.
pub fn run(jobs: Vec<Job>, workers: usize, exe: &Path, label: &str) -> Result<Vec<JobResult>> {
    let total = jobs.len();
    let workers = workers.max(1);
    let mut queue: VecDeque<(usize, Job)> = jobs.into_iter().enumerate().collect();
    let mut running: Vec<(usize, Running, Arc<Mutex<String>>)> = Vec::new();
    let mut results: Vec<Option<JobResult>> = (0..total).map(|_| None).collect();
    let mut failures: Vec<String> = Vec::new();
    let mut done = 0usize;

    loop {
        while failures.is_empty() && running.len() < workers {
            let Some((index, job)) = queue.pop_front() else { break };
            let status = Arc::new(Mutex::new(String::from("starting")));
            match spawn(exe, &job, status.clone()) {
                Ok(process) => running.push((index, process, status)),
                Err(error) => failures.push(format!("{error:#}")),
            }
        }
        if running.is_empty() {
            break;
        }

        // wait for whichever worker ends first
        let finished = loop {
            let ended = running
                .iter_mut()
                .position(|(_, process, _)| matches!(process.child.try_wait(), Ok(Some(_))));
            if let Some(slot) = ended {
                break slot;
            }
            thread::sleep(std::time::Duration::from_millis(100));
        };
        let (index, process, _) = running.remove(finished);
        match collect(process) {
            Ok(result) => results[index] = Some(result),
            Err(error) => failures.push(format!("{error:#}")),
        }
        done += 1;
        let latest = running
            .first()
            .and_then(|(_, _, status)| status.lock().ok().map(|s| s.clone()))
            .unwrap_or_default();
        eprintln!("{label}: {done}/{total} jobs done, {} running; {latest}", running.len());
    }

    if !failures.is_empty() {
        bail!("{} of {total} jobs failed:\n{}", failures.len(), failures.join("\n"));
    }
    Ok(results.into_iter().map(|r| r.expect("every job has a result")).collect())
}

pub fn default_workers() -> usize {
    thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

pub fn current_exe() -> Result<PathBuf> {
    std::env::current_exe().context("cannot find the aleff executable")
}
