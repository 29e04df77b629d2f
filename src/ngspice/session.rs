// One libngspice session per process, driven through the callbacks of ngSpice_Init.

use super::ffi;
use anyhow::{anyhow, bail, Context, Result};
use std::ffi::{CStr, CString};
use std::fs::File;
use std::io::{BufWriter, Write};
use std::os::raw::{c_char, c_int, c_void};
use std::path::Path;
use std::ptr;
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex, OnceLock};
use std::time::Duration;

/// Output lines that fail the command or run they belong to.
pub const ERROR_PATTERNS: [&str; 5] = [
    "Error",
    "aborted",
    "Timestep too small",
    "singular matrix",
    "unrecognized parameter",
];

struct Shared {
    log: Mutex<Option<BufWriter<File>>>,
    errors: Mutex<Vec<String>>,
    capture: Mutex<Option<Vec<String>>>,
    status: Mutex<String>,
    status_sink: Mutex<Option<StatusSink>>,
    exit_requested: AtomicBool,
    accepted: AtomicUsize,
    point_limit: AtomicUsize,
    over_limit: AtomicBool,
    needed: Mutex<Vec<String>>,
    missing: Mutex<Option<String>>,
    finished_runs: Mutex<usize>,
    finished: Condvar,
}

type StatusSink = Box<dyn Fn(&str) + Send>;

static SHARED: OnceLock<Shared> = OnceLock::new();
static STARTED: AtomicBool = AtomicBool::new(false);

fn shared() -> &'static Shared {
    SHARED.get_or_init(|| Shared {
        log: Mutex::new(None),
        errors: Mutex::new(Vec::new()),
        capture: Mutex::new(None),
        status: Mutex::new(String::new()),
        status_sink: Mutex::new(None),
        exit_requested: AtomicBool::new(false),
        accepted: AtomicUsize::new(0),
        point_limit: AtomicUsize::new(usize::MAX),
        over_limit: AtomicBool::new(false),
        needed: Mutex::new(Vec::new()),
        missing: Mutex::new(None),
        finished_runs: Mutex::new(0),
        finished: Condvar::new(),
    })
}

unsafe fn text(pointer: *const c_char) -> String {
    if pointer.is_null() {
        String::new()
    } else {
        CStr::from_ptr(pointer).to_string_lossy().into_owned()
    }
}

pub fn is_error_line(line: &str) -> bool {
    ERROR_PATTERNS.iter().any(|pattern| line.contains(pattern))
}

// callbacks

extern "C" fn send_char(output: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = unsafe { text(output) };
    let state = shared();
    if let Ok(mut log) = state.log.lock() {
        if let Some(writer) = log.as_mut() {
            let _ = writeln!(writer, "{line}");
        }
    }
    if let Ok(mut capture) = state.capture.lock() {
        if let Some(lines) = capture.as_mut() {
            lines.push(line.clone());
        }
    }
    if is_error_line(&line) {
        if let Ok(mut errors) = state.errors.lock() {
            errors.push(line);
        }
    }
    0
}

extern "C" fn send_stat(status: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    let line = unsafe { text(status) };
    let state = shared();

    // flush the log on every report, so a worker killed mid-run leaves its log up to that report
    if let Ok(mut log) = state.log.lock() {
        if let Some(writer) = log.as_mut() {
            let _ = writer.flush();
        }
    }
    if let Ok(sink) = state.status_sink.lock() {
        if let Some(forward) = sink.as_ref() {
            forward(&line);
        }
    }
    if let Ok(mut last) = state.status.lock() {
        *last = line;
    }
    0
}

extern "C" fn controlled_exit(
    status: c_int,
    _unload: bool,
    on_quit: bool,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    let state = shared();
    state.exit_requested.store(true, Ordering::SeqCst);
    if let Ok(mut errors) = state.errors.lock() {
        errors.push(format!(
            "ngspice asked to exit (status {status}, {})",
            if on_quit { "quit" } else { "error" }
        ));
    }
    state.finished.notify_all();
    0
}

extern "C" fn send_data(
    values: *mut ffi::VecValuesAll,
    _count: c_int,
    _id: c_int,
    _user: *mut c_void,
) -> c_int {
    let state = shared();
    let index = if values.is_null() {
        state.accepted.fetch_add(1, Ordering::SeqCst) + 1
    } else {
        let index = unsafe { (*values).vecindex } as usize + 1;
        state.accepted.store(index, Ordering::SeqCst);
        index
    };
    if index > state.point_limit.load(Ordering::SeqCst) {
        state.over_limit.store(true, Ordering::SeqCst);
    }
    0
}

extern "C" fn send_init_data(info: *mut ffi::VecInfoAll, _id: c_int, _user: *mut c_void) -> c_int {
    let state = shared();
    let mut names = Vec::new();
    if !info.is_null() {
        unsafe {
            let count = (*info).veccount.max(0) as usize;
            for i in 0..count {
                let entry = *(*info).vecs.add(i);
                if !entry.is_null() {
                    names.push(text((*entry).vecname).to_lowercase());
                }
            }
        }
    }
    let needed = state.needed.lock().map(|n| n.clone()).unwrap_or_default();
    let absent: Vec<String> = needed
        .iter()
        .filter(|name| !names.iter().any(|have| have == &name.to_lowercase()))
        .cloned()
        .collect();
    if !absent.is_empty() {
        if let Ok(mut missing) = state.missing.lock() {
            *missing = Some(format!(
                "vectors not saved: {} (plot has {})",
                absent.join(", "),
                names.join(", ")
            ));
        }
    }
    0
}

extern "C" fn bg_thread_running(not_running: bool, _id: c_int, _user: *mut c_void) -> c_int {
    if not_running {
        let state = shared();
        if let Ok(mut count) = state.finished_runs.lock() {
            *count += 1;
        }
        state.finished.notify_all();
    }
    0
}

/// What one analysis took.
#[derive(Clone, Debug, Default)]
pub struct RunStats {
    pub accepted_points: usize,
}

pub struct Session {
    _private: (),
}

impl Session {
    /// Starts the process's only session, with its output in `log_path`.
    pub fn start(log_path: &Path, osdi: &Path) -> Result<Session> {
        if STARTED.swap(true, Ordering::SeqCst) {
            bail!("a process holds at most one ngspice session");
        }
        let log = File::create(log_path)
            .with_context(|| format!("cannot write the session log {}", log_path.display()))?;
        *shared().log.lock().unwrap() = Some(BufWriter::new(log));

        let status = unsafe {
            ffi::ngSpice_Init(
                Some(send_char),
                Some(send_stat),
                Some(controlled_exit),
                Some(send_data),
                Some(send_init_data),
                Some(bg_thread_running),
                ptr::null_mut(),
            )
        };
        if status != 0 {
            bail!("ngSpice_Init returned {status}");
        }

        // a .spiceinit is not read through the shared library, so the models come in by command
        let session = Session { _private: () };
        if !osdi.is_file() {
            bail!("OSDI model library {} does not exist", osdi.display());
        }
        session.command(&format!("osdi {}", osdi.display()))?;
        session.command("set num_threads=1")?;
        Ok(session)
    }

    fn clear(&self) {
        let state = shared();
        state.errors.lock().unwrap().clear();
        *state.missing.lock().unwrap() = None;
        state.over_limit.store(false, Ordering::SeqCst);
        state.accepted.store(0, Ordering::SeqCst);
    }

    fn check(&self, what: &str) -> Result<()> {
        let state = shared();
        self.flush_log();
        if state.exit_requested.load(Ordering::SeqCst) {
            bail!("{what}: ngspice requested exit: {}", self.last_errors());
        }
        let errors = state.errors.lock().unwrap();
        if !errors.is_empty() {
            bail!("{what}: {}", errors.join(" | "));
        }
        Ok(())
    }

    fn last_errors(&self) -> String {
        shared().errors.lock().unwrap().join(" | ")
    }

    pub fn flush_log(&self) {
        if let Ok(mut log) = shared().log.lock() {
            if let Some(writer) = log.as_mut() {
                let _ = writer.flush();
            }
        }
    }

    /// Sends one command; any error line it prints fails it.
    pub fn command(&self, command: &str) -> Result<()> {
        self.clear();
        if let Ok(mut log) = shared().log.lock() {
            if let Some(writer) = log.as_mut() {
                let _ = writeln!(writer, "aleff> {command}");
            }
        }
        let text = CString::new(command).map_err(|_| anyhow!("command holds a NUL byte"))?;
        let status = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        if status != 0 {
            bail!("ngspice refused '{command}' (status {status}): {}", self.last_errors());
        }
        self.check(command)
    }

    /// Sends a command and returns what it printed.
    pub fn command_output(&self, command: &str) -> Result<Vec<String>> {
        *shared().capture.lock().unwrap() = Some(Vec::new());
        let result = self.command(command);
        let lines = shared().capture.lock().unwrap().take().unwrap_or_default();
        result.map(|_| lines)
    }

    /// Loads a deck, line by line, as ngSpice_Circ takes it.
    pub fn load_circuit(&self, deck: &str) -> Result<()> {
        self.clear();
        let lines: Vec<CString> = deck
            .lines()
            .map(|line| CString::new(line).map_err(|_| anyhow!("deck line holds a NUL byte")))
            .collect::<Result<_>>()?;
        let mut pointers: Vec<*mut c_char> =
            lines.iter().map(|line| line.as_ptr() as *mut c_char).collect();
        pointers.push(ptr::null_mut());
        let status = unsafe { ffi::ngSpice_Circ(pointers.as_mut_ptr()) };
        if status != 0 {
            bail!("ngSpice_Circ returned {status}: {}", self.last_errors());
        }
        self.check("loading the deck")
    }

    /// Runs one analysis in the background thread and waits for it.
    ///
    /// The run fails past `point_limit` accepted time points, when a vector of `needed` is not
    /// in the plot, or when ngspice prints an error line.
    pub fn run(&self, analysis: &str, point_limit: usize, needed: &[String]) -> Result<RunStats> {
        self.clear();
        let state = shared();
        state.point_limit.store(point_limit, Ordering::SeqCst);
        *state.needed.lock().unwrap() = needed.to_vec();
        let before = *state.finished_runs.lock().unwrap();

        let command = format!("bg_{analysis}");
        if let Ok(mut log) = state.log.lock() {
            if let Some(writer) = log.as_mut() {
                let _ = writeln!(writer, "aleff> {command}");
            }
        }
        let text = CString::new(command.clone()).map_err(|_| anyhow!("command holds a NUL byte"))?;
        let status = unsafe { ffi::ngSpice_Command(text.as_ptr() as *mut c_char) };
        if status != 0 {
            bail!("ngspice refused '{command}' (status {status})");
        }

        // wait for the background thread; halt it when a limit is passed
        let mut halted = false;
        let mut count = state.finished_runs.lock().unwrap();
        while *count == before && !state.exit_requested.load(Ordering::SeqCst) {
            let (next, _) = state
                .finished
                .wait_timeout(count, Duration::from_millis(20))
                .unwrap();
            count = next;
            let stop = state.over_limit.load(Ordering::SeqCst)
                || state.missing.lock().unwrap().is_some();
            if stop && !halted {
                drop(count);
                let halt = CString::new("bg_halt").unwrap();
                unsafe { ffi::ngSpice_Command(halt.as_ptr() as *mut c_char) };
                halted = true;
                count = state.finished_runs.lock().unwrap();
            }
        }
        drop(count);

        let accepted = state.accepted.load(Ordering::SeqCst);
        if let Some(missing) = state.missing.lock().unwrap().clone() {
            bail!("{analysis}: {missing}");
        }
        if state.over_limit.load(Ordering::SeqCst) {
            bail!("{analysis}: halted at {accepted} accepted time points, past the point's limit of {point_limit}");
        }
        self.check(analysis)?;
        Ok(RunStats { accepted_points: accepted })
    }

    /// Copies one vector of the current plot.
    ///
    /// ngGet_Vec_Info hands back one shared structure that the next call overwrites, so the data
    /// is copied out before anything else is asked for.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let text = CString::new(name).map_err(|_| anyhow!("vector name holds a NUL byte"))?;
        let info = unsafe { ffi::ngGet_Vec_Info(text.as_ptr() as *mut c_char) };
        if info.is_null() {
            bail!("vector {name} is not in plot {}", self.current_plot());
        }
        unsafe {
            let length = (*info).v_length.max(0) as usize;
            if (*info).v_realdata.is_null() {
                bail!("vector {name} holds no real data");
            }
            Ok(std::slice::from_raw_parts((*info).v_realdata, length).to_vec())
        }
    }

    pub fn current_plot(&self) -> String {
        unsafe { text(ffi::ngSpice_CurPlot()) }
    }

    pub fn running(&self) -> bool {
        unsafe { ffi::ngSpice_running() }
    }

    pub fn status(&self) -> String {
        shared().status.lock().unwrap().clone()
    }

    /// Hands every status text of the running analysis, such as "tran: 42.3%", to `forward`.
    ///
    /// ngspice calls it from the analysis thread, and while one analysis runs at most every 150 ms.
    pub fn on_status(&self, forward: impl Fn(&str) + Send + 'static) {
        *shared().status_sink.lock().unwrap() = Some(Box::new(forward));
    }
}
