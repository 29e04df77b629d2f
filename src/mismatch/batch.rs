// Batch decks of the second path, run with ngspice -b and measured by its own .meas.

use crate::edge::{Edge, Level, Thresholds};
use crate::stimulus::Plan;
use anyhow::{anyhow, bail, Context, Result};
use std::fs::File;
use std::io::{Read, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

/// Lines of a failed run's log quoted in its error.
const LOG_TAIL_LINES: usize = 12;

/// Names of the delay and the slew `.meas` of a window: w0 and s0 for the first.
const DELAY_PREFIX: char = 'w';
const SLEW_PREFIX: char = 's';

/// The element an alter line sets and the value part its deck line takes instead.
#[derive(Debug, PartialEq)]
struct Setting {
    element: String,
    value: String,
    source: bool,
}

fn setting(alter: &str) -> Result<Setting> {
    let unknown = || anyhow!("alter line '{alter}' is of no form a batch deck can take");
    let rest = alter.trim().strip_prefix("alter ").ok_or_else(unknown)?;
    let (target, value) = rest.split_once('=').ok_or_else(unknown)?;
    let (target, value) = (target.trim(), value.trim());
    let single_word = |text: &str| !text.is_empty() && !text.contains(char::is_whitespace);

    // a source's pulse or pwl list, such as @vclk[pulse] = [ 0 0.7 60.0000p ... ]
    if let Some(source) = target.strip_prefix('@') {
        let (name, kind) = source.strip_suffix(']').and_then(|inner| inner.split_once('[')).ok_or_else(unknown)?;
        if !single_word(name) || !(kind == "pulse" || kind == "pwl") {
            return Err(unknown());
        }
        let values: Vec<&str> = value
            .strip_prefix('[')
            .and_then(|list| list.strip_suffix(']'))
            .ok_or_else(unknown)?
            .split_whitespace()
            .collect();
        if values.is_empty() {
            bail!("alter line '{alter}' has an empty list of values");
        }
        return Ok(Setting { element: name.to_lowercase(), value: format!("{kind}({})", values.join(" ")), source: true });
    }

    // an element's own value, such as cload = 2.88f
    if !single_word(target) || !single_word(value) || target.contains(['[', ']']) {
        return Err(unknown());
    }
    Ok(Setting { element: target.to_lowercase(), value: value.to_string(), source: false })
}

/// Byte offset just past the `count`th whitespace-separated field of `line`.
fn after_fields(line: &str, count: usize) -> Option<usize> {
    let mut seen = 0;
    let mut in_field = false;
    for (offset, character) in line.char_indices() {
        if character.is_whitespace() {
            if in_field {
                seen += 1;
                if seen == count {
                    return Some(offset);
                }
            }
            in_field = false;
        } else {
            in_field = true;
        }
    }
    (in_field && seen + 1 == count).then_some(line.len())
}

/// Indices and lowercase names of the element lines outside every subcircuit.
fn top_level_elements(lines: &[String]) -> Vec<(usize, String)> {
    let mut depth = 0usize;
    let mut elements = Vec::new();
    for (index, line) in lines.iter().enumerate() {
        let Some(first) = line.split_whitespace().next() else { continue };
        let first = first.to_lowercase();
        if first == ".subckt" {
            depth += 1;
        } else if first == ".ends" {
            depth = depth.saturating_sub(1);
        } else if depth == 0 && !first.starts_with(['*', '.', '+']) {
            elements.push((index, first));
        }
    }
    elements
}

/// A time in seconds as a SPICE number. Rust writes the shortest text that reads back as the
/// same double, as it does for the levels in volts, so the deck measures from exactly the start
/// that measure_edge takes.
fn seconds(value: f64) -> String {
    format!("{value:e}")
}

fn level_volts(thresholds: &Thresholds, level: Level, edge: Edge, vdd: f64) -> Result<f64> {
    let percent = thresholds.level(level, edge);
    if !(percent > 0.0 && percent < 100.0) {
        bail!("threshold {} is {percent} %, it must lie strictly between 0 and 100", level.attribute(edge));
    }
    Ok(percent / 100.0 * vdd)
}

/// The control block of a batch deck: the OSDI model loaded before the circuit is read, and one
/// thread. `pre_osdi` takes quotes as part of the path, so a path with white space fails here.
pub fn control_block(osdi: &Path) -> Result<String> {
    let osdi_text = osdi.to_str().ok_or_else(|| anyhow!("OSDI path {} is not UTF-8", osdi.display()))?;
    if osdi_text.is_empty() || osdi_text.contains(char::is_whitespace) {
        bail!("OSDI path '{osdi_text}' is empty or holds white space, which pre_osdi cannot take");
    }
    Ok(format!(".control\npre_osdi {osdi_text}\nset num_threads=1\n.endc\n"))
}

/// A standalone deck of one point for `ngspice -b`: the plan's alters written into the source and
/// load lines, the rung's options and the analysis as dot lines, one `.meas` for each window
/// (w0, w1, ...) and a control block that loads the OSDI model before the circuit is read.
pub fn batch_deck(deck: &str, plan: &Plan, thresholds: &Thresholds, vdd: f64, osdi: &Path) -> Result<String> {
    point_deck(deck, plan, thresholds, vdd, osdi, false)
}

/// The batch deck of [`batch_deck`] with a second `.meas` for each window (s0, s1, ...), the
/// output slew between the slew levels of the window's output edge.
pub fn batch_deck_with_slews(deck: &str, plan: &Plan, thresholds: &Thresholds, vdd: f64, osdi: &Path) -> Result<String> {
    point_deck(deck, plan, thresholds, vdd, osdi, true)
}

fn point_deck(deck: &str, plan: &Plan, thresholds: &Thresholds, vdd: f64, osdi: &Path, slews: bool) -> Result<String> {
    if !(vdd.is_finite() && vdd > 0.0) {
        bail!("supply {vdd} V must be positive");
    }
    if plan.windows.is_empty() {
        bail!("the plan measures no edge, so its batch deck would check nothing");
    }
    if !plan.charges.is_empty() {
        bail!("the plan holds {} charge windows, which a batch deck cannot measure", plan.charges.len());
    }
    let control = control_block(osdi)?;

    // the deck ends with .end and holds no analysis of its own
    let mut lines: Vec<String> = deck.lines().map(str::to_string).collect();
    let end = lines
        .iter()
        .rposition(|line| !line.trim().is_empty())
        .filter(|&index| lines[index].trim().eq_ignore_ascii_case(".end"))
        .ok_or_else(|| anyhow!("the deck's last line is not .end"))?;
    for line in &lines[..end] {
        let first = line.split_whitespace().next().unwrap_or("").to_lowercase();
        if [".end", ".tran", ".meas", ".measure", ".control"].contains(&first.as_str()) {
            bail!("the deck already holds '{}' before its last line", line.trim());
        }
    }

    // alters written into their lines
    let elements = top_level_elements(&lines);
    let mut altered: Vec<String> = Vec::new();
    for alter in &plan.alters {
        let setting = setting(alter)?;
        if altered.contains(&setting.element) {
            bail!("alter lines set {} twice, the second in '{alter}'", setting.element);
        }
        let found: Vec<usize> =
            elements.iter().filter(|(_, name)| *name == setting.element).map(|(index, _)| *index).collect();
        let index = match found[..] {
            [index] => index,
            [] => bail!("the deck has no element {} for alter line '{alter}'", setting.element),
            _ => bail!("the deck defines {} {} times, so alter line '{alter}' is ambiguous", setting.element, found.len()),
        };
        if lines.get(index + 1).is_some_and(|next| next.trim_start().starts_with('+')) {
            bail!("deck line '{}' goes on in a continuation line", lines[index].trim());
        }

        // a source keeps its name and nodes, and a load line holds nothing past its value
        let line = lines[index].trim_start();
        let fields = line.split_whitespace().count();
        let kept = match after_fields(line, 3) {
            Some(kept) if setting.source && fields >= 4 => kept,
            Some(kept) if !setting.source && fields == 4 => kept,
            _ => bail!("deck line '{}' is not of the form alter line '{alter}' sets", line.trim()),
        };
        lines[index] = format!("{} {}", &line[..kept], setting.value);
        altered.push(setting.element);
    }

    // rung options and the analysis
    let mut added = vec!["* batch run of one point".to_string()];
    for option in &plan.options {
        let rest = option.strip_prefix("option ").ok_or_else(|| anyhow!("option line '{option}' does not start with option"))?;
        added.push(format!(".option {rest}"));
    }
    let rest = plan.tran.strip_prefix("tran ").ok_or_else(|| anyhow!("analysis '{}' is not a tran line", plan.tran))?;
    added.push(format!(".tran {rest}"));

    // one delay a window, at the levels measure_edge takes
    for (number, window) in plan.windows.iter().enumerate() {
        let edge = &window.edge;
        if !(edge.start.is_finite() && edge.start >= 0.0) {
            bail!("window {number} starts at {} s", edge.start);
        }
        for node in [&window.input, &window.output] {
            if node.is_empty() || node.contains(|character: char| character.is_whitespace() || character == '(' || character == ')') {
                bail!("window {number} names node '{node}', which a .meas line cannot take");
            }
        }
        let input_level = level_volts(thresholds, Level::Input, edge.input_edge, vdd)?;
        let output_level = level_volts(thresholds, Level::Output, edge.output_edge, vdd)?;
        let start = seconds(edge.start);
        added.push(format!(
            ".meas tran w{number} trig v({}) val={} {}=1 td={start} targ v({}) val={} {}=1 td={start}",
            window.input,
            input_level,
            edge.input_edge,
            window.output,
            output_level,
            edge.output_edge,
        ));
    }

    // output slews, lower to upper level in the direction of the edge
    if slews {
        for (number, window) in plan.windows.iter().enumerate() {
            let edge = window.edge.output_edge;
            thresholds.check_slew(edge)?;
            let lower = level_volts(thresholds, Level::SlewLower, edge, vdd)?;
            let upper = level_volts(thresholds, Level::SlewUpper, edge, vdd)?;
            let (first, second) = match edge {
                Edge::Rise => (lower, upper),
                Edge::Fall => (upper, lower),
            };
            let start = seconds(window.edge.start);
            added.push(format!(
                ".meas tran {SLEW_PREFIX}{number} trig v({output}) val={first} {edge}=1 td={start} targ v({output}) val={second} {edge}=1 td={start}",
                output = window.output,
            ));
        }
    }

    // ngspice runs the dot analyses and the .meas lines once the control block is done
    added.extend(control.lines().map(str::to_string));

    let mut text = String::new();
    for line in lines[..end].iter().chain(&added).chain(&lines[end..]) {
        text.push_str(line);
        text.push('\n');
    }
    Ok(text)
}

/// The delays w0 to w(count - 1) in seconds from the standard output of `ngspice -b`, whose
/// lines read `w0                  =  1.117434e-11 targ=  7.117434e-11 trig=  6.000000e-11`.
pub fn parse_meas(stdout: &str, count: usize) -> Result<Vec<f64>> {
    parse_named(stdout, DELAY_PREFIX, "delay", count)
}

/// The output slews s0 to s(count - 1) in seconds of a deck from [`batch_deck_with_slews`].
pub fn parse_slews(stdout: &str, count: usize) -> Result<Vec<f64>> {
    parse_named(stdout, SLEW_PREFIX, "slew", count)
}

fn parse_named(stdout: &str, prefix: char, quantity: &str, count: usize) -> Result<Vec<f64>> {
    if count == 0 {
        bail!("no measurement was asked for");
    }
    let mut values: Vec<Option<f64>> = vec![None; count];
    for line in stdout.lines() {
        if line.contains("failed!") {
            let mut fields = line.split_whitespace();
            let name = match (fields.next(), fields.next(), fields.next()) {
                (Some(meas), Some(_), Some(name)) if meas.to_lowercase().starts_with(".meas") => name,
                _ => "a measurement",
            };
            bail!("{name} failed: {}", line.trim());
        }

        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        let Some(number) = name.strip_prefix(prefix).and_then(|digits| digits.parse::<usize>().ok()) else { continue };
        if name != format!("{prefix}{number}") {
            continue;
        }
        if number >= count {
            bail!("{name} is past the {count} measurements asked for");
        }
        let text = rest.split_whitespace().next().unwrap_or("");
        let value: f64 = text.parse().map_err(|_| anyhow!("{name} has the value '{text}', which is not a number"))?;
        if !(value.is_finite() && value > 0.0) {
            bail!("{name} has the {quantity} {value} s, which is not a positive number");
        }
        if values[number].replace(value).is_some() {
            bail!("{name} is printed twice");
        }
    }
    values
        .into_iter()
        .enumerate()
        .map(|(number, value)| {
            value.ok_or_else(|| anyhow!("{prefix}{number} is missing from the output (ngspice gives the reason of a failed .meas on stderr)"))
        })
        .collect()
}

/// The last lines of a log, or why it could not be read.
fn log_tail(path: &Path) -> String {
    match std::fs::read(path) {
        Ok(bytes) => {
            let text = String::from_utf8_lossy(&bytes);
            let lines: Vec<&str> = text.lines().collect();
            lines[lines.len().saturating_sub(LOG_TAIL_LINES)..].join("\n")
        }
        Err(error) => format!("(log {} unreadable: {error})", path.display()),
    }
}

fn run_deck(deck: &Path) -> Result<String> {
    let name = deck.file_name().ok_or_else(|| anyhow!("deck path {} names no file", deck.display()))?;
    let stem = deck.file_stem().unwrap_or(name).to_string_lossy();
    let folder = match deck.parent() {
        Some(parent) if !parent.as_os_str().is_empty() => parent,
        _ => Path::new("."),
    };
    let log_path = folder.join(format!("{stem}.log"));
    let log = File::create(&log_path).with_context(|| format!("cannot write the log {}", log_path.display()))?;

    // stderr goes to the log, and stdout is copied there as it comes
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(name)
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(log.try_clone().context("cannot share the log with ngspice")?)
        .spawn()
        .with_context(|| format!("cannot start ngspice -b {}", deck.display()))?;
    let mut stdout = child.stdout.take().ok_or_else(|| anyhow!("ngspice -b {} has no stdout", deck.display()))?;
    let mut kept = Vec::new();
    let copied = (|| -> std::io::Result<()> {
        let mut buffer = [0u8; 8192];
        let mut log = &log;
        loop {
            let read = stdout.read(&mut buffer)?;
            if read == 0 {
                return Ok(());
            }
            log.write_all(&buffer[..read])?;
            kept.extend_from_slice(&buffer[..read]);
        }
    })();
    if let Err(error) = copied {
        let _ = child.kill();
        let _ = child.wait();
        return Err(anyhow!("ngspice -b {}: cannot copy its output to {}: {error}", deck.display(), log_path.display()));
    }

    let status = child.wait().with_context(|| format!("ngspice -b {}", deck.display()))?;
    if !status.success() {
        bail!("ngspice -b {} ended with {status}, the last lines of {}:\n{}", deck.display(), log_path.display(), log_tail(&log_path));
    }
    Ok(String::from_utf8_lossy(&kept).into_owned())
}

/// Runs `ngspice -b` on every deck, at most `jobs` at once, each in its deck's folder with its log
/// beside it, and returns each deck's standard output in the order of `decks`.
pub fn run_decks(decks: &[PathBuf], jobs: usize) -> Vec<Result<String>> {
    if jobs == 0 {
        return decks.iter().map(|deck| Err(anyhow!("no run may start with 0 jobs, so {} was not run", deck.display()))).collect();
    }
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<Result<String>>>> = decks.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..jobs.min(decks.len()) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(deck) = decks.get(index) else { break };
                let outcome = run_deck(deck);
                *slots[index].lock().unwrap_or_else(|poisoned| poisoned.into_inner()) = Some(outcome);
            });
        }
    });
    slots
        .into_iter()
        .zip(decks)
        .map(|(slot, deck)| {
            slot.into_inner()
                .unwrap_or_else(|poisoned| poisoned.into_inner())
                .unwrap_or_else(|| Err(anyhow!("{} was never run", deck.display())))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use crate::measure;
    use crate::record::PointSpec;
    use crate::stimulus::tests::job;
    use crate::stimulus::{self, Stimulus};
    use std::collections::HashMap;

    const FLOP_DECK: &str = "\
* made-up flop deck
.include \"card.pm\"
.include \"cell.sp\"
.option klu
.temp 25

Vdd vdd 0 pwl(0 0 20p 0.7)
Vss vss 0 0
Vclk clk 0 pulse(0 0.7 60p 25p 25p 100p 250p)
VD d 0 pulse(0 0.7 250p 25p 25p 475p 1000p)

.subckt stub a b
Cload a b 5f
.ends
X1 vss vdd clk d qn DFFHQNx1_ASAP7_75t_R
Cload qn 0 1f
.end
";

    const GATE_DECK: &str = "\
* made-up clock gate deck
.include \"card.pm\"
Vdd vdd 0 pwl(0 0 20p 0.7)
Vss vss 0 0
Vclk clk 0 pulse(0 0.7 60p 25p 25p 100p 250p)
Vena ena 0 pwl(0 0 1n 0)
VSE se 0 pwl(0 0 1n 0)
X1 vss vdd clk ena se gclk ICGx2_ASAP7_75t_R
Cload gclk 0 1f
.end
";

    fn flop() -> Stimulus {
        Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true }
    }

    // a different level for each edge of the delay thresholds
    fn thresholds() -> Thresholds {
        Thresholds { input_rise: 50.0, input_fall: 45.0, output_rise: 55.0, output_fall: 40.0, ..Thresholds::both_edges(50.0, 10.0, 90.0) }
    }

    fn osdi() -> PathBuf {
        PathBuf::from("/models/bsimcmg.osdi")
    }

    fn point() -> PointSpec {
        PointSpec { slew_ps: 20.0, load_ff: 2.88 }
    }

    // fields of one .meas line
    struct Meas {
        name: String,
        trig: String,
        trig_level: f64,
        trig_edge: String,
        trig_start: f64,
        targ: String,
        targ_level: f64,
        targ_edge: String,
        targ_start: f64,
    }

    fn meas(line: &str) -> Meas {
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert_eq!((fields.len(), fields[0], fields[1], fields[3], fields[8]), (13, ".meas", "tran", "trig", "targ"), "{line}");
        let value = |field: &str, key: &str| field.strip_prefix(key).unwrap_or_else(|| panic!("{line}")).parse::<f64>().unwrap();
        let edge = |field: &str| field.strip_suffix("=1").unwrap_or_else(|| panic!("{line}")).to_string();
        Meas {
            name: fields[2].into(),
            trig: fields[4].into(),
            trig_level: value(fields[5], "val="),
            trig_edge: edge(fields[6]),
            trig_start: value(fields[7], "td="),
            targ: fields[9].into(),
            targ_level: value(fields[10], "val="),
            targ_edge: edge(fields[11]),
            targ_start: value(fields[12], "td="),
        }
    }

    fn meas_lines(text: &str) -> Vec<Meas> {
        text.lines().filter(|line| line.starts_with(".meas")).map(meas).collect()
    }

    #[test]
    fn flop_deck_carries_the_plan() {
        let plan = stimulus::plan(&job(flop()), &point(), 0).unwrap();
        let text = batch_deck(FLOP_DECK, &plan, &thresholds(), 0.7, &osdi()).unwrap();

        // settle time 192 ps: clock period 384 ps, data at half that rate, moving mid-way through a low phase
        let mut expected: Vec<String> = FLOP_DECK.lines().map(str::to_string).collect();
        expected[8] = "Vclk clk 0 pulse(0 0.7 60.0000p 25.0000p 25.0000p 167.0000p 384.0000p)".into();
        expected[9] = "VD d 0 pulse(0 0.7 348.0000p 25.0000p 25.0000p 359.0000p 768.0000p)".into();
        expected[15] = "Cload qn 0 2.88f".into();
        let end = expected.pop().unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[..expected.len()], expected, "{text}");
        assert_eq!(
            lines[expected.len()..],
            [
                "* batch run of one point",
                ".tran 1p 1022.0000p 0 1.0000p uic",
                lines[expected.len() + 2],
                lines[expected.len() + 3],
                ".control",
                "pre_osdi /models/bsimcmg.osdi",
                "set num_threads=1",
                ".endc",
                end.as_str(),
            ]
        );

        // QN falls on the stored one at 444 ps and rises on the zero at 828 ps
        let found = meas_lines(&text);
        assert_eq!(found.len(), 2);
        assert!(text.contains("\n.meas tran w0 trig v(clk) val=0.35 rise=1 td="), "{text}");
        for (number, (measured, (start, targ_level, targ_edge))) in found.iter().zip([(444.0, 0.28, "fall"), (828.0, 0.385, "rise")]).enumerate() {
            assert_eq!(measured.name, format!("w{number}"));
            assert_eq!((measured.trig.as_str(), measured.trig_edge.as_str(), measured.targ.as_str(), measured.targ_edge.as_str()), ("v(clk)", "rise", "v(qn)", targ_edge));
            assert_eq!(measured.trig_level, 0.35);
            assert!((measured.targ_level - targ_level).abs() < 1e-12, "w{number}: {}", measured.targ_level);
            assert_eq!((measured.trig_start, measured.targ_start), (plan.windows[number].edge.start, plan.windows[number].edge.start));
            assert!((measured.trig_start - start * 1e-12).abs() < 1e-21, "w{number}: {}", measured.trig_start);
        }
    }

    #[test]
    fn slew_meas_follow_the_delay_meas() {
        // the kit's slew levels on the rise and others on the fall, so each edge shows its own
        let levels = Thresholds { slew_lower_fall: 30.0, slew_upper_fall: 60.0, ..thresholds() };
        let plan = stimulus::plan(&job(flop()), &point(), 0).unwrap();
        let text = batch_deck_with_slews(FLOP_DECK, &plan, &levels, 0.7, &osdi()).unwrap();

        // QN falls from 444 ps and rises from 828 ps; a fall runs from the upper level down
        let slews: Vec<&str> = text.lines().filter(|line| line.starts_with(".meas tran s")).collect();
        assert_eq!(
            slews,
            [
                ".meas tran s0 trig v(qn) val=0.42 fall=1 td=4.4399999999999997e-10 targ v(qn) val=0.21 fall=1 td=4.4399999999999997e-10",
                ".meas tran s1 trig v(qn) val=0.06999999999999999 rise=1 td=8.279999999999999e-10 targ v(qn) val=0.63 rise=1 td=8.279999999999999e-10",
            ]
        );

        // otherwise the mismatch path's deck, with the slews right after the delays
        let delays_only = batch_deck(FLOP_DECK, &plan, &levels, 0.7, &osdi()).unwrap();
        let without: String = text.lines().filter(|line| !line.starts_with(".meas tran s")).map(|line| format!("{line}\n")).collect();
        assert_eq!(without, delays_only);
        let lines: Vec<&str> = text.lines().collect();
        let last_delay = lines.iter().rposition(|line| line.starts_with(".meas tran w")).unwrap();
        assert_eq!(lines[last_delay + 1], slews[0]);

        // slew levels out of order fail only where slews are measured
        let reversed = Thresholds { slew_lower_rise: 90.0, slew_upper_rise: 10.0, ..thresholds() };
        assert!(batch_deck_with_slews(FLOP_DECK, &plan, &reversed, 0.7, &osdi()).is_err());
        assert!(batch_deck(FLOP_DECK, &plan, &reversed, 0.7, &osdi()).is_ok());
    }

    #[test]
    fn gear_rung_adds_its_option() {
        let plan = stimulus::plan(&job(flop()), &point(), 3).unwrap();
        let text = batch_deck(FLOP_DECK, &plan, &thresholds(), 0.7, &osdi()).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        let option = lines.iter().position(|line| *line == ".option method=gear").unwrap();
        assert_eq!(lines[option + 1], ".tran 1p 1022.3700p 0 0.2500p uic");
        assert!(lines.contains(&"VD d 0 pulse(0 0.7 348.3700p 25.0000p 25.0000p 359.0000p 768.0000p)"), "{text}");
    }

    #[test]
    fn clock_gate_deck_carries_the_sequence() {
        let cells = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        let spec = crate::cell::load(&cells, "ICGx2_ASAP7_75t_R").unwrap();
        let stimulus = crate::flow::stimulus(&spec, &spec.arcs[0]).unwrap();
        let plan = stimulus::plan(&job(stimulus), &point(), 0).unwrap();
        let text = batch_deck(GATE_DECK, &plan, &thresholds(), 0.7, &osdi()).unwrap();
        let lines: Vec<&str> = text.lines().collect();

        // the sources take the lists of the alter lines; the supplies and the cell stay
        assert_eq!(plan.alters.len(), 4);
        for (alter, prefix) in plan.alters[1..].iter().zip(["Vclk clk 0 ", "Vena ena 0 ", "VSE se 0 "]) {
            let (head, list) = alter.split_once(" = [ ").unwrap();
            let kind = if head.ends_with("[pulse]") { "pulse" } else { "pwl" };
            let line = format!("{prefix}{kind}({})", list.strip_suffix(" ]").unwrap());
            assert_eq!(lines.iter().filter(|other| **other == line).count(), 1, "{line}\n{text}");
        }
        assert_eq!(plan.alters[0], "alter cload = 2.88f");
        assert!(lines.contains(&"Cload gclk 0 2.88f"));
        for kept in &GATE_DECK.lines().collect::<Vec<_>>()[..4] {
            assert!(lines.contains(kept), "{kept}");
        }
        assert!(lines.contains(&"X1 vss vdd clk ena se gclk ICGx2_ASAP7_75t_R"));

        // one .meas a window, clock edges to GCLK edges, from each window's start
        let found = meas_lines(&text);
        assert_eq!(found.len(), plan.windows.len());
        assert_eq!(found.len(), 7);
        for (number, (measured, window)) in found.iter().zip(&plan.windows).enumerate() {
            assert_eq!(measured.name, format!("w{number}"));
            assert_eq!((measured.trig.as_str(), measured.targ.as_str()), ("v(clk)", "v(gclk)"));
            assert_eq!((measured.trig_edge.as_str(), measured.targ_edge.as_str()), (window.edge.input_edge.as_str(), window.edge.output_edge.as_str()));
            let input = if window.edge.input_edge == Edge::Rise { 0.35 } else { 0.315 };
            let output = if window.edge.output_edge == Edge::Rise { 0.385 } else { 0.28 };
            assert!((measured.trig_level - input).abs() < 1e-12 && (measured.targ_level - output).abs() < 1e-12, "w{number}");
            assert_eq!((measured.trig_start, measured.targ_start), (window.edge.start, window.edge.start));
        }
        assert_eq!(lines[lines.len() - 1], ".end");
        assert_eq!(lines.iter().filter(|line| line.starts_with(".tran")).count(), 1);
    }

    fn flop_error(deck: &str, change: impl FnOnce(&mut stimulus::Plan)) -> String {
        let mut plan = stimulus::plan(&job(flop()), &point(), 0).unwrap();
        change(&mut plan);
        format!("{:#}", batch_deck(deck, &plan, &thresholds(), 0.7, &osdi()).unwrap_err())
    }

    #[test]
    fn alter_of_a_missing_source_fails() {
        let without_data: String = FLOP_DECK.lines().filter(|line| !line.starts_with("VD ")).map(|line| format!("{line}\n")).collect();
        let message = flop_error(&without_data, |_| {});
        assert!(message.contains("no element vd"), "{message}");

        // the subcircuit's Cload is not the load
        let without_load = FLOP_DECK.replace("Cload qn 0 1f\n", "");
        let message = flop_error(&without_load, |_| {});
        assert!(message.contains("no element cload"), "{message}");
    }

    #[test]
    fn source_named_twice_fails() {
        let twice = FLOP_DECK.replace("X1 ", "vclk clk 0 0\nX1 ");
        assert!(flop_error(&twice, |_| {}).contains("defines vclk 2 times"));
        let message = flop_error(FLOP_DECK, |plan| plan.alters.push("alter @VCLK[pwl] = [ 0 0 1p 0.7 ]".into()));
        assert!(message.contains("set vclk twice"), "{message}");
    }

    #[test]
    fn alter_of_an_unknown_form_fails() {
        for alter in [
            "alter @vclk[dc] = [ 0.7 ]",
            "alter @vclk[pulse] = 0 0.7 60p",
            "alter @vclk[pulse] = [ ]",
            "alter @vclk pulse = [ 0 0.7 ]",
            "altermod nmos_rvt phig = 4.3",
            "alter cload = 2.88 f",
            "alter cload 2.88f",
        ] {
            let message = flop_error(FLOP_DECK, |plan| plan.alters[0] = alter.into());
            assert!(message.contains(alter), "{alter}: {message}");
        }

        // a load line with more than one value, and a source that goes on in a continuation line
        let long_load = FLOP_DECK.replace("Cload qn 0 1f", "Cload qn 0 1f ic=0");
        assert!(flop_error(&long_load, |_| {}).contains("is not of the form"));
        let continued = FLOP_DECK.replace("VD d 0 pulse(0 0.7 250p 25p 25p 475p 1000p)", "VD d 0 pulse(0 0.7 250p\n+ 25p 25p 475p 1000p)");
        assert!(flop_error(&continued, |_| {}).contains("continuation"));
    }

    #[test]
    fn deck_or_plan_it_cannot_take_fails() {
        let no_end = FLOP_DECK.replace(".end\n", "");
        assert!(flop_error(&no_end, |_| {}).contains(".end"));
        let analysis = FLOP_DECK.replace(".temp 25", ".temp 25\n.tran 1p 1n");
        assert!(flop_error(&analysis, |_| {}).contains(".tran 1p 1n"));
        assert!(flop_error(FLOP_DECK, |plan| plan.windows.clear()).contains("no edge"));
        assert!(flop_error(FLOP_DECK, |plan| plan.tran = "op".into()).contains("not a tran line"));
        assert!(flop_error(FLOP_DECK, |plan| plan.options = vec!["method=gear".into()]).contains("method=gear"));

        let capacitance = stimulus::plan(&job(Stimulus::Capacitance { pin: "CLK".into() }), &point(), 0).unwrap();
        assert!(batch_deck(FLOP_DECK, &capacitance, &thresholds(), 0.7, &osdi()).is_err());
        let plan = stimulus::plan(&job(flop()), &point(), 0).unwrap();
        assert!(batch_deck(FLOP_DECK, &plan, &thresholds(), 0.0, &osdi()).is_err());
        assert!(batch_deck(FLOP_DECK, &plan, &thresholds(), 0.7, Path::new("/my models/bsimcmg.osdi")).is_err());
    }

    #[test]
    fn thresholds_just_past_the_swing_fail() {
        let plan = stimulus::plan(&job(flop()), &point(), 0).unwrap();
        for (percent, passes) in [(0.0, false), (0.1, true), (99.9, true), (100.0, false), (f64::NAN, false)] {
            for edge in ["input", "output"] {
                let mut levels = thresholds();
                if edge == "input" {
                    levels.input_rise = percent;
                } else {
                    levels.output_fall = percent;
                }
                let outcome = batch_deck(FLOP_DECK, &plan, &levels, 0.7, &osdi());
                assert_eq!(outcome.is_ok(), passes, "{edge} at {percent} %");
            }
        }
    }

    #[test]
    fn no_jobs_runs_nothing() {
        let outcomes = run_decks(&[PathBuf::from("never.sp")], 0);
        assert_eq!(outcomes.len(), 1);
        assert!(format!("{:#}", outcomes[0].as_ref().unwrap_err()).contains("never.sp was not run"));
        assert!(run_decks(&[], 2).is_empty());
    }

    // what ngspice-45 printed for an INVx1 trial deck
    const GOOD_OUTPUT: &str = "
Circuit: * invx1 trial

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 538

  Measurements for Transient Analysis

w0                  =  1.147328e-11 targ=  2.339733e-10 trig=  2.225000e-10
w1                  =  1.260339e-11 targ=  3.851034e-10 trig=  3.725000e-10


Total analysis time (seconds) = 0.0163632
";

    fn measured(first: &str, second: &str) -> String {
        format!("  Measurements for Transient Analysis\n\n{first}\n{second}\n\nTotal analysis time (seconds) = 0.01\n")
    }

    const W0: &str = "w0                  =  1.147328e-11 targ=  2.339733e-10 trig=  2.225000e-10";

    fn with_w1(value: &str) -> String {
        measured(W0, &format!("w1                  =  {value} targ=  3.851034e-10 trig=  3.725000e-10"))
    }

    #[test]
    fn meas_values_in_either_order() {
        assert_eq!(parse_meas(GOOD_OUTPUT, 2).unwrap(), [1.147328e-11, 1.260339e-11]);
        let w1 = "w1                  =  1.260339e-11 targ=  3.851034e-10 trig=  3.725000e-10";
        assert_eq!(parse_meas(&measured(w1, W0), 2).unwrap(), [1.147328e-11, 1.260339e-11]);
        assert_eq!(parse_meas(&measured(W0, w1), 2).unwrap(), [1.147328e-11, 1.260339e-11]);
        assert_eq!(parse_meas(&with_w1("1e-18"), 2).unwrap()[1], 1e-18);
    }

    #[test]
    fn missing_failed_or_garbled_meas_fails() {
        let error = |stdout: &str, count: usize| format!("{:#}", parse_meas(stdout, count).unwrap_err());

        assert!(error(&measured(W0, ""), 2).contains("w1 is missing"));
        assert!(error(GOOD_OUTPUT, 3).contains("w2 is missing"));
        let failed = " .meas tran w1 trig v(a) val=0.35 fall=1 td=3.6e-10 targ v(y) val=0.35 rise=1 td=3.6e-10 failed!";
        assert!(error(&measured(W0, failed), 2).starts_with("w1 failed"));
        assert!(error(&with_w1("1.26x339e-11"), 2).contains("w1 has the value '1.26x339e-11'"));
        assert!(error(&with_w1(""), 2).contains("w1 has the value 'targ='"));
        for value in ["nan", "inf", "-inf", "0", "0.000000e+00", "-1.260339e-11"] {
            assert!(error(&with_w1(value), 2).contains("w1 has the delay"), "{value}");
        }
        assert!(error(&measured(W0, W0), 2).contains("w0 is printed twice"));
        assert!(error(GOOD_OUTPUT, 1).contains("w1 is past the 1"));
        assert!(parse_meas(GOOD_OUTPUT, 0).is_err());
        assert!(error("", 1).contains("w0 is missing"));
    }

    const S0: &str = "s0                  =  2.131000e-11 targ=  4.650000e-10 trig=  4.436900e-10";

    fn with_s1(value: &str) -> String {
        measured(&format!("{W0}\n{S0}"), &format!("s1                  =  {value} targ=  8.500000e-10 trig=  8.320000e-10"))
    }

    #[test]
    fn slews_read_apart_from_the_delays() {
        assert_eq!(parse_slews(&with_s1("1.8e-11"), 2).unwrap(), [2.131e-11, 1.8e-11]);
        assert_eq!(parse_meas(&with_s1("1.8e-11"), 1).unwrap(), [1.147328e-11]);
        assert!(parse_slews(GOOD_OUTPUT, 1).is_err());
    }

    #[test]
    fn missing_garbled_or_non_positive_slew_fails() {
        let error = |stdout: &str| format!("{:#}", parse_slews(stdout, 2).unwrap_err());
        assert!(error(&measured(W0, S0)).contains("s1 is missing"));
        assert!(error(&with_s1("2.1x31e-11")).contains("s1 has the value '2.1x31e-11'"));
        for value in ["0", "-2.131e-11", "nan"] {
            assert!(error(&with_s1(value)).contains("s1 has the slew"), "{value}");
        }
        let failed = " .meas tran s1 trig v(qn) val=0.42 fall=1 td=8.28e-10 targ v(qn) val=0.21 fall=1 td=8.28e-10 failed!";
        assert!(error(&measured(S0, failed)).starts_with("s1 failed"));
    }

    // every vector of an ASCII raw file by name
    fn ascii_raw(text: &str) -> HashMap<String, Vec<f64>> {
        let (header, values) = text.split_once("Values:").unwrap();
        let count: usize = header.lines().find_map(|line| line.strip_prefix("No. Variables:")).unwrap().trim().parse().unwrap();
        let names: Vec<String> = header
            .split_once("Variables:\n")
            .unwrap()
            .1
            .lines()
            .map(|line| line.split_whitespace().nth(1).unwrap().to_string())
            .collect();
        assert_eq!(names.len(), count);
        let numbers: Vec<f64> = values.split_whitespace().map(|value| value.parse().unwrap()).collect();
        assert_eq!(numbers.len() % (count + 1), 0);
        let mut vectors: HashMap<String, Vec<f64>> = HashMap::new();
        for row in numbers.chunks(count + 1) {
            for (name, value) in names.iter().zip(&row[1..]) {
                vectors.entry(name.clone()).or_default().push(*value);
            }
        }
        vectors
    }

    #[test]
    fn inverter_batch_run_matches_measure_edge() {
        let kit = Kit::from_env().unwrap();
        let dir = std::env::temp_dir().join(format!("aleff-batch-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();

        // INVx1 at tt from the kit, with the kit's thresholds
        let cell = "INVx1_ASAP7_75t_R";
        let card = dir.join("models.pm");
        std::fs::write(&card, kit.stripped_card("tt").unwrap()).unwrap();
        let netlist_text = kit.cell_netlist(cell).unwrap();
        let netlist = dir.join("cell.sp");
        std::fs::write(&netlist, &netlist_text).unwrap();
        let nodes: Vec<String> = crate::deck::subckt_ports(&netlist_text, cell).unwrap().iter().map(|port| port.to_lowercase()).collect();
        let rendered = crate::deck::render(
            &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/inverter.sp"),
            minijinja::context! {
                cell => cell, corner => "tt", model_card => card, netlist => netlist, temp => 25.0,
                vdd => 0.7, nodes => nodes.join(" "), output => "y",
            },
        )
        .unwrap();
        let thresholds = kit.header("INVBUF", "tt").unwrap().thresholds;
        let mut inverter = job(Stimulus::Inverter { input: "A".into(), output: "Y".into() });
        inverter.thresholds = thresholds.clone();
        let plan = stimulus::plan(&inverter, &point(), 0).unwrap();
        let text = batch_deck(&rendered, &plan, &thresholds, 0.7, &kit.osdi()).unwrap();
        let deck = dir.join("point.sp");
        std::fs::write(&deck, &text).unwrap();

        // a copy that writes its vectors and quits before the batch analyses run it again
        let probe = dir.join("probe.sp");
        let vectors_text = text.replace(".endc\n", "run\nset filetype=ascii\nwrite vectors.raw\nquit\n.endc\n");
        assert_ne!(vectors_text, text);
        std::fs::write(&probe, vectors_text).unwrap();

        // both through the pool, next to a deck that is not there
        let missing = dir.join("missing.sp");
        let outcomes = run_decks(&[deck, probe, missing], 2);
        let stdout = outcomes[0].as_ref().unwrap();
        let delays = parse_meas(stdout, 2).unwrap();
        assert_eq!(parse_meas(outcomes[1].as_ref().unwrap(), 2).unwrap(), delays);
        let error = format!("{:#}", outcomes[2].as_ref().unwrap_err());
        assert!(error.contains("missing.sp") && error.contains("the last lines of"), "{error}");
        let log = std::fs::read_to_string(dir.join("point.log")).unwrap();
        assert!(log.contains(stdout.trim()), "{log}");

        // .meas prints seven digits, so the two agree to half a unit of the last one
        let vectors = ascii_raw(&std::fs::read_to_string(dir.join("vectors.raw")).unwrap());
        let (time, input, output) = (&vectors["time"], &vectors["v(a)"], &vectors["v(y)"]);
        for (window, delay) in plan.windows.iter().zip(&delays) {
            let edge = measure::measure_edge(time, input, output, 0.7, &window.edge, &thresholds).unwrap();
            let unit = 10f64.powf(delay.log10().floor() - 6.0);
            assert!((edge.delay - delay).abs() <= 0.5 * unit, "{:?}: measure_edge {} s, .meas {delay} s", window.edge, edge.delay);
            assert!(*delay > 1e-12 && *delay < 50e-12, "{delay}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
