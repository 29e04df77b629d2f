// Worker processes: one libngspice session and one run folder each.

use crate::cache;
use crate::edge::Edge;
use crate::ladder::RUNGS;
use crate::ngspice::Session;
use crate::record::{ConstraintPoint, JobResult, PointRecord, PointSpec};
use crate::stimulus::Job;
use crate::sweep;
use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::VecDeque;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Stdio};
use std::sync::{Arc, Mutex};
use std::thread;
use std::time::{Duration, Instant};

const JOB_FILE: &str = "job.json";
const RESULT_FILE: &str = "result.json";
const ERROR_FILE: &str = "error.txt";
const LOG_FILE: &str = "ngspice.log";
const POINT_FILE: &str = "point.json";

/// Shortest gap between two progress lines printed while no job ends.
pub const PROGRESS_EVERY: Duration = Duration::from_secs(10);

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

/// The point a worker is about to run, kept in its run folder, so a worker killed by a signal
/// still names it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CurrentPoint {
    pub cell: String,
    pub corner: String,
    pub index: usize,
    pub total: usize,
    pub slew_ps: f64,
    pub load_ff: f64,
    pub rung: usize,
    /// Clock slew of a constraint point
    #[serde(default)]
    pub clock_slew_ps: Option<f64>,
}

impl std::fmt::Display for CurrentPoint {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let rung = RUNGS.get(self.rung).copied().unwrap_or("unknown");
        let clock = self.clock_slew_ps.map(|slew| format!(" by clock {slew} ps")).unwrap_or_default();
        write!(
            f,
            "point {}/{} ({} ps{clock}, {} fF, rung {} {rung})",
            self.index + 1,
            self.total,
            self.slew_ps,
            self.load_ff,
            self.rung
        )
    }
}

fn write_point(run_dir: &Path, current: &CurrentPoint) -> Result<()> {
    let temporary = run_dir.join(format!("{POINT_FILE}.tmp"));
    std::fs::write(&temporary, serde_json::to_string_pretty(current)?)
        .with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, run_dir.join(POINT_FILE))
        .with_context(|| format!("cannot move {} into place", temporary.display()))?;
    Ok(())
}

fn say(line: &str) {
    let mut stdout = std::io::stdout().lock();
    let _ = writeln!(stdout, "{line}");
    let _ = stdout.flush();
}

fn read_job(path: &Path) -> Result<Job> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read job {}", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("job {} does not parse", path.display()))
}

/// Entry point of `aleff worker JOB --ngspice-version`: starts the job's session and prints the
/// version text that the cache keys take, as one JSON string. No point is run.
pub fn version_main(job_path: &Path) -> Result<()> {
    let job = read_job(job_path)?;
    std::fs::create_dir_all(&job.run_dir)
        .with_context(|| format!("cannot create run folder {}", job.run_dir.display()))?;
    let session = Session::start(&job.run_dir.join(LOG_FILE), &job.osdi)?;
    let version = cache::ngspice_version(&session)?;
    session.flush_log();
    say(&serde_json::to_string(&version)?);
    Ok(())
}

/// The version text of libngspice as a worker sees it, asked of one worker started on `job`.
pub fn ngspice_version(exe: &Path, job: &Job) -> Result<String> {
    std::fs::create_dir_all(&job.run_dir)
        .with_context(|| format!("cannot create run folder {}", job.run_dir.display()))?;
    let job_path = job.run_dir.join(JOB_FILE);
    std::fs::write(&job_path, serde_json::to_string_pretty(job)?)?;
    let output = Command::new(exe)
        .arg("worker")
        .arg(&job_path)
        .arg("--ngspice-version")
        .output()
        .with_context(|| format!("cannot start worker {}", exe.display()))?;
    if !output.status.success() {
        bail!(
            "the worker asked for the ngspice version ended with {}: {} (run folder {})",
            output.status,
            String::from_utf8_lossy(&output.stderr).trim(),
            job.run_dir.display()
        );
    }
    let stdout = String::from_utf8_lossy(&output.stdout);
    let line = stdout.lines().last().unwrap_or_default();
    serde_json::from_str(line).with_context(|| format!("the worker's version line '{line}' does not parse"))
}

/// What a worker tells its parent on stdout, one line per event. A `start` line comes before each
/// point or sample, a `point` line after each point, and `status` lines carry ngspice's text for
/// the running analysis.
pub struct Parent<'a> {
    session: &'a Session,
    job: &'a Job,
    bench: bool,
}

impl Parent<'_> {
    /// Records the point in the run folder and flushes the log before its `start` line, so a
    /// killed worker names the point and its log reaches it.
    pub fn start(&self, index: usize, point: &PointSpec, rung: usize) -> Result<()> {
        let total = self.job.points.len();
        let current = CurrentPoint {
            cell: self.job.cell.clone(),
            corner: self.job.corner.clone(),
            index,
            total,
            slew_ps: point.slew_ps,
            load_ff: point.load_ff,
            rung,
            clock_slew_ps: None,
        };
        write_point(&self.job.run_dir, &current)?;
        self.session.flush_log();
        say(&format!("start {}/{total} {} ps {} fF rung {rung}", index + 1, point.slew_ps, point.load_ff));
        Ok(())
    }

    pub fn point(&self, index: usize, record: &PointRecord) {
        let mut line = format!("point {}/{} {} ps {} fF", index + 1, self.job.points.len(), record.slew_ps, record.load_ff);
        if self.bench {
            let memory = resident_kb().map(|kb| kb.to_string()).unwrap_or_else(|e| format!("error {e}"));
            line.push_str(&format!(" rss_kb {memory} accepted {}", record.accepted_points));
        }
        say(&line);
    }

    /// Like `start`, for one run of a constraint point with its data edge at `separation` ps.
    pub fn constraint_start(&self, index: usize, point: &ConstraintPoint, load_ff: f64, data_edge: Edge, separation: f64, rung: usize) -> Result<()> {
        let total = self.job.constraint.as_ref().map_or(0, |constraint| constraint.points.len());
        let current = CurrentPoint {
            cell: self.job.cell.clone(),
            corner: self.job.corner.clone(),
            index,
            total,
            slew_ps: point.data_slew_ps,
            load_ff,
            rung,
            clock_slew_ps: Some(point.clock_slew_ps),
        };
        write_point(&self.job.run_dir, &current)?;
        self.session.flush_log();
        say(&format!(
            "start {}/{total} {} ps by clock {} ps, data {data_edge} at {separation:.4} ps rung {rung}",
            index + 1,
            point.data_slew_ps,
            point.clock_slew_ps
        ));
        Ok(())
    }

    pub fn constraint_point(&self, index: usize, point: &ConstraintPoint) {
        let total = self.job.constraint.as_ref().map_or(0, |constraint| constraint.points.len());
        say(&format!("point {}/{total} {} ps by clock {} ps", index + 1, point.data_slew_ps, point.clock_slew_ps));
    }

    pub fn sample(&self, index: usize, total: usize, number: usize) {
        self.session.flush_log();
        say(&format!("start {}/{total} sample {number}", index + 1));
    }
}

/// What a worker runs on its job in the session it started, telling its parent as it goes.
pub type Runner = fn(&Session, &Job, &Parent) -> Result<JobResult>;

/// Entry point of `aleff worker`: runs one job in this process through `runner` and writes its
/// result.
pub fn worker_main(job_path: &Path, bench: bool, runner: Runner) -> Result<()> {
    let job = read_job(job_path)?;
    let run_dir = job.run_dir.clone();
    for name in [ERROR_FILE, RESULT_FILE, POINT_FILE] {
        let _ = std::fs::remove_file(run_dir.join(name));
    }

    let outcome = (|| -> Result<JobResult> {
        let session = Session::start(&run_dir.join(LOG_FILE), &job.osdi)?;
        session.on_status(|status| say(&format!("status {}", status.replace(['\n', '\r'], " "))));
        let result = runner(&session, &job, &Parent { session: &session, job: &job, bench });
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

/// Analysis name and percentage from an ngspice status text such as "tran: 42.3%".
///
/// Texts without a percentage, such as "--ready--" or a bare "tran" at 0 %, give None.
pub fn analysis_percent(status: &str) -> Option<(&str, f64)> {
    let (analysis, value) = status.trim().split_once(':')?;
    if analysis.is_empty() || !analysis.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return None;
    }
    let percent: f64 = value.trim().strip_suffix('%')?.trim_end().parse().ok()?;
    if !(0.0..=100.0).contains(&percent) {
        return None;
    }
    Some((analysis, percent))
}

/// The point a running worker is on, as its stdout told the parent.
#[derive(Clone, Debug, PartialEq)]
pub struct RunningPoint {
    pub index: usize,
    pub total: usize,
    pub since: Instant,
}

/// What the parent knows of one running worker.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Progress {
    pub point: Option<RunningPoint>,
    /// Last status text of the running analysis, cleared when a point starts.
    pub status: String,
}

fn point_number(word: Option<&str>) -> Result<(usize, usize)> {
    let word = word.ok_or_else(|| anyhow!("no point number"))?;
    let (index, total) = word.split_once('/').ok_or_else(|| anyhow!("point number '{word}' has no total"))?;
    let index: usize = index.parse().with_context(|| format!("point number '{word}' does not parse"))?;
    let total: usize = total.parse().with_context(|| format!("point number '{word}' does not parse"))?;
    if index == 0 || index > total {
        bail!("point number '{word}' is out of range");
    }
    Ok((index, total))
}

impl Progress {
    /// Takes one stdout line of the worker, received at `now`.
    pub fn read(&mut self, line: &str, now: Instant) -> Result<()> {
        let (kind, rest) = line.split_once(' ').unwrap_or((line, ""));
        match kind {
            "start" => {
                let (index, total) = point_number(rest.split_whitespace().next())?;
                self.point = Some(RunningPoint { index, total, since: now });
                self.status.clear();
            }
            "point" => {
                point_number(rest.split_whitespace().next())?;
                self.point = None;
            }
            "status" => self.status = rest.to_string(),
            _ => bail!("worker line '{line}' is not start, point or status"),
        }
        Ok(())
    }
}

/// Of the running jobs, the one whose current point has run longest.
pub fn slowest<'a>(running: &'a [(&'a Job, Progress)]) -> Option<&'a (&'a Job, Progress)> {
    running
        .iter()
        .filter(|(_, progress)| progress.point.is_some())
        .min_by_key(|(_, progress)| progress.point.as_ref().map(|point| point.since))
}

pub fn progress_line(label: &str, done: usize, total: usize, running: &[(&Job, Progress)]) -> String {
    let mut line = format!("{label}: {done}/{total} jobs done, {} running", running.len());
    if let Some((job, progress)) = slowest(running) {
        let point = progress.point.as_ref().expect("slowest has a point");
        let status = match analysis_percent(&progress.status) {
            Some((analysis, percent)) => format!("{analysis} {percent:.0}%"),
            None if progress.status.is_empty() => "no status yet".to_string(),
            None => progress.status.clone(),
        };
        line.push_str(&format!(
            "; slowest {} {} point {}/{}: {status}",
            job.cell, job.corner, point.index, point.total
        ));
    }
    line
}

/// Lets a progress line through at most every `every`, and only when it differs from the last.
pub struct Ticker {
    every: Duration,
    last_time: Instant,
    last_line: String,
}

impl Ticker {
    pub fn new(every: Duration, now: Instant) -> Ticker {
        Ticker { every, last_time: now, last_line: String::new() }
    }

    pub fn due(&self, now: Instant, line: &str) -> bool {
        now.duration_since(self.last_time) >= self.every && line != self.last_line
    }

    pub fn printed(&mut self, now: Instant, line: String) {
        self.last_time = now;
        self.last_line = line;
    }
}

/// One `aleff worker` process and the thread that reads its stdout.
pub struct Worker {
    job: Job,
    child: Child,
    reader: thread::JoinHandle<()>,
    progress: Arc<Mutex<Progress>>,
}

impl Worker {
    pub fn job(&self) -> &Job {
        &self.job
    }

    pub fn id(&self) -> u32 {
        self.child.id()
    }

    pub fn progress(&self) -> Progress {
        self.progress.lock().map(|progress| progress.clone()).unwrap_or_default()
    }

    /// True once the process has ended.
    pub fn ended(&mut self) -> bool {
        matches!(self.child.try_wait(), Ok(Some(_)))
    }
}

/// Last line ngspice wrote to the log, leaving out the commands the session echoes.
pub fn last_ngspice_line(log: &str) -> Option<&str> {
    log.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with("aleff>")).last()
}

fn log_summary(run_dir: &Path) -> String {
    let Ok(log) = std::fs::read_to_string(run_dir.join(LOG_FILE)) else {
        return "no ngspice log".to_string();
    };
    let error = log.lines().map(str::trim).filter(|line| crate::ngspice::session::is_error_line(line)).last();
    let last = last_ngspice_line(&log);
    let mut summary = String::new();
    if let Some(error) = error.filter(|error| Some(*error) != last) {
        summary.push_str(&format!("last ngspice error: {error}; "));
    }
    match last {
        Some(line) => summary.push_str(&format!("last ngspice line: {line}")),
        None => summary.push_str("no ngspice line in the log"),
    }
    summary
}

/// Starts a worker on `job` in the job's run folder.
pub fn spawn(exe: &Path, job: &Job) -> Result<Worker> {
    std::fs::create_dir_all(&job.run_dir)
        .with_context(|| format!("cannot create run folder {}", job.run_dir.display()))?;

    // files of an earlier run would be read as this one's
    for name in [ERROR_FILE, RESULT_FILE, POINT_FILE, LOG_FILE] {
        let path = job.run_dir.join(name);
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }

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
    let progress = Arc::new(Mutex::new(Progress::default()));
    let shared = progress.clone();

    // lines that do not parse only leave the progress as it was
    let reader = thread::spawn(move || {
        for line in BufReader::new(stdout).lines().map_while(|line| line.ok()) {
            if let Ok(mut progress) = shared.lock() {
                let _ = progress.read(&line, Instant::now());
            }
        }
    });
    Ok(Worker { job: job.clone(), child, reader, progress })
}

/// Waits for a worker and reads its result, or says where and how it failed.
pub fn collect(worker: Worker) -> Result<JobResult> {
    let Worker { job, mut child, reader, .. } = worker;
    let status = child.wait().context("lost a worker")?;
    let _ = reader.join();
    let run_dir = &job.run_dir;
    if !status.success() {
        let message = std::fs::read_to_string(run_dir.join(ERROR_FILE))
            .map(|text| text.trim().to_string())
            .unwrap_or_else(|_| format!("worker ended with {status} and wrote no error"));
        let point = match std::fs::read_to_string(run_dir.join(POINT_FILE)) {
            Ok(text) => match serde_json::from_str::<CurrentPoint>(&text) {
                Ok(current) => format!("at {current}"),
                Err(error) => format!("at an unknown point ({POINT_FILE} does not parse: {error})"),
            },
            Err(_) => "before its first point".to_string(),
        };
        bail!(
            "job {} ({} at {}) failed {point}: {message}; {} (run folder {})",
            job.id,
            job.cell,
            job.corner,
            log_summary(run_dir),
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
    let samples = job.mismatch.as_ref().map_or(0, |mismatch| mismatch.samples.len());
    if result.samples.len() != samples {
        bail!("job {} returned {} of {samples} samples", job.id, result.samples.len());
    }
    let constraints = job.constraint.as_ref().map_or(0, |constraint| constraint.points.len());
    if result.constraints.len() != constraints {
        bail!("job {} returned {} of {constraints} constraint points", job.id, result.constraints.len());
    }
    Ok(result)
}

fn snapshot(running: &[(usize, Worker)]) -> Vec<(&Job, Progress)> {
    running.iter().map(|(_, worker)| (worker.job(), worker.progress())).collect()
}

/// Runs every job in worker processes, at most `workers` at once, in job order.
///
/// A failed job stops new starts; the run then fails once the running workers are done. A
/// progress line follows every job that ends, and one comes while jobs run when it has changed
/// and none was printed for `PROGRESS_EVERY`. A run that passes ends with its count line.
pub fn run(jobs: Vec<Job>, workers: usize, exe: &Path, label: &str) -> Result<Vec<JobResult>> {
    let total = jobs.len();
    let workers = workers.max(1);
    let planned = jobs.clone();
    let mut queue: VecDeque<(usize, Job)> = jobs.into_iter().enumerate().collect();
    let mut running: Vec<(usize, Worker)> = Vec::new();
    let mut results: Vec<Option<JobResult>> = (0..total).map(|_| None).collect();
    let mut failures: Vec<String> = Vec::new();
    let mut done = 0usize;
    let mut ticker = Ticker::new(PROGRESS_EVERY, Instant::now());

    loop {
        while failures.is_empty() && running.len() < workers {
            let Some((index, job)) = queue.pop_front() else { break };
            match spawn(exe, &job) {
                Ok(worker) => running.push((index, worker)),
                Err(error) => failures.push(format!("{error:#}")),
            }
        }
        if running.is_empty() {
            break;
        }

        // wait for whichever worker ends first
        let finished = loop {
            if let Some(slot) = running.iter_mut().position(|(_, worker)| worker.ended()) {
                break slot;
            }
            let now = Instant::now();
            let line = progress_line(label, done, total, &snapshot(&running));
            if ticker.due(now, &line) {
                eprintln!("{line}");
                ticker.printed(now, line);
            }
            thread::sleep(Duration::from_millis(100));
        };
        let (index, worker) = running.remove(finished);
        match collect(worker) {
            Ok(result) => results[index] = Some(result),
            Err(error) => failures.push(format!("{error:#}")),
        }
        done += 1;
        let line = progress_line(label, done, total, &snapshot(&running));
        eprintln!("{line}");
        ticker.printed(Instant::now(), line);
    }

    if !failures.is_empty() {
        bail!("{} of {total} jobs failed:\n{}", failures.len(), failures.join("\n"));
    }
    let results: Vec<JobResult> = results.into_iter().map(|r| r.expect("every job has a result")).collect();
    println!("{}", sweep::count_line(label, &results));
    if let Some(line) = sweep::step_ratio_line(label, &planned, &results)? {
        println!("{line}");
    }
    Ok(results)
}

pub fn default_workers() -> usize {
    thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

pub fn current_exe() -> Result<PathBuf> {
    std::env::current_exe().context("cannot find the aleff executable")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::stimulus::{self, Stimulus};

    fn job(cell: &str) -> Job {
        let mut job = stimulus::tests::job(Stimulus::Inverter { input: "A".into(), output: "Y".into() });
        job.id = cell.into();
        job.cell = cell.into();
        job
    }

    fn on_point(index: usize, since: Instant, status: &str) -> Progress {
        Progress { point: Some(RunningPoint { index, total: 16, since }), status: status.into() }
    }

    #[test]
    fn percent_of_a_status_text() {
        assert_eq!(analysis_percent("tran: 42.3%"), Some(("tran", 42.3)));
        assert_eq!(analysis_percent("tran:   0.1%"), Some(("tran", 0.1)));
        assert_eq!(analysis_percent("tran: 100.0%"), Some(("tran", 100.0)));
    }

    #[test]
    fn status_without_a_percent_gives_none() {
        assert_eq!(analysis_percent("--ready--"), None);
        assert_eq!(analysis_percent("tran"), None);
        assert_eq!(analysis_percent("shooting: 12"), None);
        assert_eq!(analysis_percent(""), None);
    }

    #[test]
    fn garbled_status_gives_none() {
        assert_eq!(analysis_percent("tran: 4x.3%"), None);
        assert_eq!(analysis_percent(": 42.3%"), None);
        assert_eq!(analysis_percent("tr an: 42.3%"), None);
        assert_eq!(analysis_percent("tran: %"), None);
        assert_eq!(analysis_percent("tran: 100.1%"), None);
        assert_eq!(analysis_percent("tran: -0.1%"), None);
        assert_eq!(analysis_percent("tran: NaN%"), None);
    }

    #[test]
    fn worker_lines_move_the_progress() {
        let now = Instant::now();
        let later = now + Duration::from_secs(3);
        let mut progress = Progress::default();
        progress.read("start 2/16 20 ps 2.88 fF rung 0", now).unwrap();
        assert_eq!(progress.point, Some(RunningPoint { index: 2, total: 16, since: now }));
        progress.read("status tran: 42.3%", later).unwrap();
        assert_eq!(progress.status, "tran: 42.3%");
        progress.read("point 2/16 20 ps 2.88 fF", later).unwrap();
        assert_eq!(progress.point, None);

        // a new point clears the last point's status
        progress.read("status --ready--", later).unwrap();
        progress.read("start 3/16 20 ps 11.52 fF rung 0", later).unwrap();
        assert_eq!(progress.status, "");
    }

    #[test]
    fn garbled_worker_line_fails_and_changes_nothing() {
        let now = Instant::now();
        let mut progress = Progress::default();
        progress.read("start 2/16 20 ps 2.88 fF rung 0", now).unwrap();
        let before = progress.clone();
        for line in ["start", "start 2 20 ps", "start x/16", "start 17/16", "start 0/16", "point 2of16", "rss_kb 100", ""] {
            assert!(progress.read(line, now).is_err(), "{line}");
            assert_eq!(progress, before, "{line}");
        }
    }

    #[test]
    fn slowest_is_the_longest_running_point_in_either_order() {
        let (a, b, c) = (job("A"), job("B"), job("C"));
        let early = Instant::now();
        let late = early + Duration::from_secs(5);
        let idle = Progress::default();
        let orders = [
            vec![(&a, on_point(3, late, "")), (&b, on_point(7, early, "")), (&c, idle.clone())],
            vec![(&c, idle.clone()), (&b, on_point(7, early, "")), (&a, on_point(3, late, ""))],
        ];
        for running in &orders {
            let (job, progress) = slowest(running).unwrap();
            assert_eq!(job.cell, "B");
            assert_eq!(progress.point.as_ref().unwrap().index, 7);
        }
        assert!(slowest(&[(&c, idle)]).is_none());
    }

    #[test]
    fn progress_line_shows_percent_or_text_as_it_is() {
        let a = job("DFFHQNx1_ASAP7_75t_R");
        let now = Instant::now();
        let line = progress_line("characterise", 1, 3, &[(&a, on_point(4, now, "tran: 42.3%"))]);
        assert_eq!(line, "characterise: 1/3 jobs done, 1 running; slowest DFFHQNx1_ASAP7_75t_R tt point 4/16: tran 42%");
        let line = progress_line("characterise", 1, 3, &[(&a, on_point(4, now, "tran: 4x%"))]);
        assert!(line.ends_with("point 4/16: tran: 4x%"), "{line}");
        let line = progress_line("characterise", 1, 3, &[(&a, on_point(4, now, ""))]);
        assert!(line.ends_with("point 4/16: no status yet"), "{line}");
        assert_eq!(progress_line("playback", 3, 3, &[]), "playback: 3/3 jobs done, 0 running");
    }

    #[test]
    fn ticker_waits_its_time_and_for_a_change() {
        let start = Instant::now();
        let mut ticker = Ticker::new(PROGRESS_EVERY, start);
        let just_before = start + PROGRESS_EVERY - Duration::from_millis(1);
        let just_past = start + PROGRESS_EVERY + Duration::from_millis(1);
        assert!(!ticker.due(just_before, "a"));
        assert!(ticker.due(just_past, "a"));
        ticker.printed(just_past, "a".into());
        assert!(!ticker.due(just_past + PROGRESS_EVERY * 3, "a"));
        assert!(ticker.due(just_past + PROGRESS_EVERY, "b"));
    }

    #[test]
    fn last_ngspice_line_leaves_out_echoed_commands() {
        let log = "stdout Circuit: * dff\naleff> reset\nstdout Using KLU as Direct Linear Solver\n Reference value :  3.29500e-10\naleff> bg_tran 1p 812p\n\n";
        assert_eq!(last_ngspice_line(log), Some("Reference value :  3.29500e-10"));
        assert_eq!(last_ngspice_line("aleff> osdi x.osdi\n"), None);
        assert_eq!(last_ngspice_line(""), None);
    }

    #[test]
    fn current_point_names_rung_and_numbers_from_one() {
        let current = CurrentPoint {
            cell: "DFFHQNx1_ASAP7_75t_R".into(),
            corner: "tt".into(),
            index: 1,
            total: 2,
            slew_ps: 320.0,
            load_ff: 46.08,
            rung: 3,
            clock_slew_ps: None,
        };
        assert_eq!(current.to_string(), "point 2/2 (320 ps, 46.08 fF, rung 3 gear)");
        let constraint = CurrentPoint { clock_slew_ps: Some(20.0), load_ff: 0.72, ..current.clone() };
        assert_eq!(constraint.to_string(), "point 2/2 (320 ps by clock 20 ps, 0.72 fF, rung 3 gear)");
        let beyond = CurrentPoint { rung: RUNGS.len(), ..current };
        assert!(beyond.to_string().ends_with("unknown)"), "{beyond}");
    }
}
