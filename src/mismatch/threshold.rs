// Threshold shift that a PHIG step gives one device, measured from its ID-VG curve.

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};
use crate::kit::models::{pairs, skip_space, word_end};
use std::ops::Range;
use std::path::Path;

/// PHIG is drawn as gauss(nominal, PHIG_VARIATION, PHIG_SIGMAS).
pub const PHIG_VARIATION: f64 = 0.05;
pub const PHIG_SIGMAS: f64 = 3.0;

/// Drain current at which the gate voltage is read, for the one-fin device at |Vds| = 0.05 V.
///
/// We take the threshold as the gate voltage where |Id| crosses 100 nA. In our ngspice runs of
/// this deck on the tt card at 0.70 V and 25 C that is at the top of the subthreshold region of
/// both rvt cards (0.263 V for nmos_rvt, 0.255 V below the source for pmos_rvt). Trial runs at
/// 10 nA to 1 uA gave the same shift to within 0.02 mV, because PHIG moves the whole curve along
/// the gate axis.
pub const CRITERION_CURRENT: f64 = 1e-7;
pub const DRAIN_VOLTAGE: f64 = 0.05;
pub const SWEEP_STEP: f64 = 1e-3;

/// The threshold sigma that the PHIG draw implies, since the work function moves the
/// threshold one to one.
pub fn implied_sigma_v(nominal_phig: f64) -> f64 {
    nominal_phig * PHIG_VARIATION / PHIG_SIGMAS
}

/// The value at z standard deviations, where `variation` of the nominal spans `sigmas`.
pub fn gauss(nominal: f64, variation: f64, sigmas: f64, z: f64) -> f64 {
    nominal + nominal * variation / sigmas * z
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Shift {
    pub model: String,
    pub nominal_phig: f64,
    pub sigma_phig: f64,
    pub implied_sigma_v: f64,
    pub vg_nominal_v: f64,
    pub vg_shifted_v: f64,
    pub measured_shift_v: f64,
}

/// PHIG of one `.model` of a card text.
pub fn card_phig(card_text: &str, model: &str) -> Result<f64> {
    let block = Block::find(card_text, model)?;
    let text = block.value(block.single(model, "phig")?);
    text.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| anyhow!(".model {model} has phig = {text}, which is not a number"))
}

/// The whole `.model` block (up to the next `.model` or the end), renamed to `new_name` and with
/// PHIG set to `phig`. Every other byte is kept as it was.
pub fn copy_card(card_text: &str, model: &str, new_name: &str, phig: f64) -> Result<String> {
    if new_name.is_empty()
        || !new_name
            .bytes()
            .all(|byte| byte.is_ascii_alphanumeric() || byte == b'_')
    {
        bail!("\"{new_name}\" is not a model name (letters, digits and _ only)");
    }
    if !(phig.is_finite() && phig > 0.0) {
        bail!("phig {phig} for .model {new_name} must be a number above 0");
    }

    let block = Block::find(card_text, model)?;
    let phig_at = block.single(model, "phig")?;

    let phig_text = format!("{phig}");
    let edits = [
        (0, block.name.clone(), new_name),
        (phig_at.line, phig_at.value.clone(), phig_text.as_str()),
    ];
    let mut out = String::with_capacity(block.lines.iter().map(|line| line.len()).sum());
    for (index, line) in block.lines.iter().enumerate() {
        let mut at = 0;
        let mut line_edits: Vec<_> = edits.iter().filter(|edit| edit.0 == index).collect();
        line_edits.sort_by_key(|edit| edit.1.start);
        for (_, range, text) in line_edits {
            out.push_str(&line[at..range.start]);
            out.push_str(text);
            at = range.end;
        }
        out.push_str(&line[at..]);
    }
    Ok(out)
}

/// Gate voltage at CRITERION_CURRENT for `model` as it is and with PHIG one sigma up, from one
/// `ngspice -b` run in `run_dir`.
pub fn measure_shift(
    card_text: &str,
    model: &str,
    vdd: f64,
    temp: f64,
    osdi: &Path,
    run_dir: &Path,
) -> Result<Shift> {
    if !(vdd.is_finite() && vdd > DRAIN_VOLTAGE) {
        bail!("vdd {vdd} V must be above the drain voltage of {DRAIN_VOLTAGE} V");
    }
    if !temp.is_finite() {
        bail!("temperature {temp} is not a number");
    }
    let control = super::batch::control_block(osdi)?;
    if !osdi.is_file() {
        bail!("OSDI model {} is missing", osdi.display());
    }

    let nominal_phig = card_phig(card_text, model)?;
    let polarity = card_type(card_text, model)?;
    let shifted_phig = gauss(nominal_phig, PHIG_VARIATION, PHIG_SIGMAS, 1.0);

    // deck
    let nominal_name = format!("{model}_nominal");
    let shifted_name = format!("{model}_shifted");
    let mut cards = copy_card(card_text, model, &nominal_name, nominal_phig)?;
    if !cards.ends_with('\n') {
        cards.push('\n');
    }
    cards.push_str(&copy_card(card_text, model, &shifted_name, shifted_phig)?);
    if !cards.ends_with('\n') {
        cards.push('\n');
    }

    // The pmos source and bulk sit at vdd with the drain 0.05 V below. ngspice counts a
    // source's current from its + node through itself, so the nmos drain source carries -Id
    // and the pmos one +|Id|.
    let source_v = if polarity > 0 { 0.0 } else { vdd };
    let drain_v = source_v + f64::from(polarity) * DRAIN_VOLTAGE;
    let target = -f64::from(polarity) * CRITERION_CURRENT;
    let deck = format!(
        "* {model} ID-VG at |Vds| = {DRAIN_VOLTAGE} V, nominal and PHIG one sigma up\n\
         {cards}\n\
         .temp {temp}\n\
         \n\
         Vgate gate 0 0\n\
         Vsource source 0 {source_v}\n\
         Vnominal drain_nominal 0 {drain_v}\n\
         Vshifted drain_shifted 0 {drain_v}\n\
         Nnominal drain_nominal gate source source {nominal_name} L=20n nfin=1\n\
         Nshifted drain_shifted gate source source {shifted_name} L=20n nfin=1\n\
         \n\
         .dc Vgate 0 {vdd} {SWEEP_STEP}\n\
         .meas dc vg_nominal find v(gate) when i(Vnominal)={target}\n\
         .meas dc vg_shifted find v(gate) when i(Vshifted)={target}\n\
         \n\
         {control}\
         .end\n"
    );

    // run
    std::fs::create_dir_all(run_dir)
        .with_context(|| format!("cannot create run folder {}", run_dir.display()))?;
    let deck_path = run_dir.join(format!("{model}_threshold.sp"));
    std::fs::write(&deck_path, &deck)
        .with_context(|| format!("cannot write {}", deck_path.display()))?;
    let stdout = super::batch::run_decks(std::slice::from_ref(&deck_path), 1)
        .pop()
        .ok_or_else(|| anyhow!("ngspice -b {} gave no result", deck_path.display()))??;

    // a failed .meas prints its error on stderr, which goes to the log beside the deck
    let log = std::fs::read_to_string(deck_path.with_extension("log")).unwrap_or_default();
    let read = |name: &str| {
        meas_value(&stdout, name, vdd).with_context(|| {
            format!(
                "ngspice -b {}: {}",
                deck_path.display(),
                error_line(&stdout, &log, name)
            )
        })
    };
    let vg_nominal_v = read("vg_nominal")?;
    let vg_shifted_v = read("vg_shifted")?;

    Ok(Shift {
        model: model.to_string(),
        nominal_phig,
        sigma_phig: nominal_phig * PHIG_VARIATION / PHIG_SIGMAS,
        implied_sigma_v: implied_sigma_v(nominal_phig),
        vg_nominal_v,
        vg_shifted_v,
        measured_shift_v: (vg_shifted_v - vg_nominal_v).abs(),
    })
}

/// The `type` of one `.model`: 1 for nmos, -1 for pmos.
pub fn card_type(card_text: &str, model: &str) -> Result<i32> {
    let block = Block::find(card_text, model)?;
    match block.value(block.single(model, "type")?) {
        "1" => Ok(1),
        "-1" => Ok(-1),
        other => bail!(".model {model} has type = {other}, expected 1 or -1"),
    }
}

// ngspice -b output
fn meas_value(stdout: &str, name: &str, vdd: f64) -> Result<f64> {
    let values: Vec<&str> = stdout
        .lines()
        .filter_map(|line| {
            let mut words = line.split_whitespace();
            (words.next() == Some(name) && words.next() == Some("=")).then(|| words.next())
        })
        .map(|value| value.unwrap_or(""))
        .collect();
    match values.as_slice() {
        [] => bail!(".meas {name} gave no value"),
        [text] => {
            let value: f64 = text
                .parse()
                .map_err(|_| anyhow!(".meas {name} gave \"{text}\", which is not a number"))?;
            if !(0.0..=vdd).contains(&value) {
                bail!(".meas {name} gave {value} V, outside the sweep of 0 to {vdd} V");
            }
            Ok(value)
        }
        _ => bail!(".meas {name} is printed {} times", values.len()),
    }
}

// The last error line of the run, preferring one that names `about`
fn error_line(stdout: &str, stderr: &str, about: &str) -> String {
    let errors: Vec<&str> = stderr
        .lines()
        .chain(stdout.lines())
        .map(str::trim)
        .filter(|line| line.starts_with("Error") || line.contains("failed"))
        .collect();
    errors
        .iter()
        .rev()
        .find(|line| line.contains(about))
        .or(errors.last())
        .copied()
        .unwrap_or("no error line")
        .to_string()
}

// card reading
struct Block<'a> {
    lines: Vec<&'a str>,
    name: Range<usize>,
    parameters: Vec<Parameter>,
}

struct Parameter {
    line: usize,
    name: String,
    value: Range<usize>,
}

impl<'a> Block<'a> {
    fn find(card_text: &'a str, model: &str) -> Result<Block<'a>> {
        let lines: Vec<&str> = card_text.split_inclusive('\n').collect();
        let mut starts = Vec::new();
        let mut matches = Vec::new();
        for (index, line) in lines.iter().enumerate() {
            if let Some(name) = model_name(line) {
                let name = name
                    .ok_or_else(|| anyhow!("card line {} is a .model without a name", index + 1))?;
                starts.push(index);
                if line[name].eq_ignore_ascii_case(model) {
                    matches.push(index);
                }
            }
        }
        let start = match matches.as_slice() {
            [] => bail!("card has no .model {model}"),
            [start] => *start,
            _ => bail!("card defines .model {model} {} times", matches.len()),
        };
        let end = starts
            .iter()
            .copied()
            .find(|&index| index > start)
            .unwrap_or(lines.len());

        let lines = lines[start..end].to_vec();
        let name = model_name(lines[0]).flatten().expect("found above");
        let mut parameters = Vec::new();
        for (index, line) in lines.iter().enumerate() {
            let (offset, rest) = if index == 0 {
                let kind_end = word_end(line, skip_space(line, name.end));
                (kind_end, &line[kind_end..])
            } else {
                let body = line.trim_start();
                if body.is_empty() || body.starts_with('*') {
                    continue;
                }
                match body.strip_prefix('+') {
                    Some(rest) => (line.len() - rest.len(), rest),
                    None => bail!(
                        ".model {model} holds a line that is not part of a model card: {}",
                        line.trim_end()
                    ),
                }
            };
            let pairs = pairs(rest).ok_or_else(|| {
                anyhow!(
                    ".model {model} has a line that is not a list of name = value pairs: {}",
                    line.trim_end()
                )
            })?;
            for (name, value) in pairs {
                parameters.push(Parameter {
                    line: index,
                    name: rest[name].to_string(),
                    value: value.start + offset..value.end + offset,
                });
            }
        }

        Ok(Block {
            lines,
            name,
            parameters,
        })
    }

    fn single(&self, model: &str, parameter: &str) -> Result<&Parameter> {
        let found: Vec<&Parameter> = self
            .parameters
            .iter()
            .filter(|p| p.name.eq_ignore_ascii_case(parameter))
            .collect();
        match found.as_slice() {
            [] => bail!(".model {model} has no {parameter}"),
            [one] => Ok(one),
            _ => bail!(".model {model} gives {parameter} {} times", found.len()),
        }
    }

    fn value(&self, parameter: &Parameter) -> &'a str {
        &self.lines[parameter.line][parameter.value.clone()]
    }
}

// None when the line is no .model line, Some(None) when it is one without a name
fn model_name(line: &str) -> Option<Option<Range<usize>>> {
    let start = skip_space(line, 0);
    let keyword_end = word_end(line, start);
    if !line[start..keyword_end].eq_ignore_ascii_case(".model") {
        return None;
    }
    let name_start = skip_space(line, keyword_end);
    let name_end = word_end(line, name_start);
    Some((name_end > name_start).then_some(name_start..name_end))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::{read_limits, Kit};
    use std::path::PathBuf;

    fn case_card() -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/mismatch/small_card.pm");
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn tt_card() -> String {
        Kit::from_env().unwrap().stripped_card("tt").unwrap()
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    fn run_dir(tag: &str) -> PathBuf {
        let dir =
            std::env::temp_dir().join(format!("aleff-threshold-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        dir
    }

    // The block as read by hand: from the .model line up to the next line starting .model.
    fn block_by_hand<'a>(card: &'a str, model: &str) -> Vec<&'a str> {
        let lines: Vec<&str> = card.lines().collect();
        let start = lines
            .iter()
            .position(|line| line.split_whitespace().take(2).eq([".model", model]))
            .unwrap();
        let end = (start + 1..lines.len())
            .find(|&index| lines[index].starts_with(".model"))
            .unwrap_or(lines.len());
        lines[start..end].to_vec()
    }

    // lines of `after` that differ from `before`, which must have as many lines
    fn changed<'a>(before: &[&'a str], after: &'a str) -> Vec<(usize, &'a str, &'a str)> {
        let after: Vec<&str> = after.lines().collect();
        assert_eq!(before.len(), after.len(), "line count");
        before
            .iter()
            .zip(&after)
            .enumerate()
            .filter(|(_, (old, new))| old != new)
            .map(|(index, (old, new))| (index, *old, *new))
            .collect()
    }

    // hand values
    #[test]
    fn implied_sigma_hand_values() {
        assert!((implied_sigma_v(4.372) - 0.072_866_666_666_667).abs() < 1e-12);
        assert!((implied_sigma_v(4.8108) - 0.080_18).abs() < 1e-12);
        assert_eq!(PHIG_VARIATION, 0.05);
        assert_eq!(PHIG_SIGMAS, 3.0);
    }

    #[test]
    fn gauss_hand_values() {
        assert!((gauss(4.372, 0.05, 3.0, 1.0) - (4.372 + 0.072_866_666_666_667)).abs() < 1e-12);
        assert!((gauss(4.372, 0.05, 3.0, -2.0) - (4.372 - 0.145_733_333_333_333)).abs() < 1e-12);
        assert_eq!(gauss(4.372, 0.05, 3.0, 0.0), 4.372);
        assert!((gauss(4.8108, 0.05, 3.0, 3.0) - 4.8108 * 1.05).abs() < 1e-12);
    }

    // reading PHIG
    #[test]
    fn reads_phig_of_case_card() {
        let card = case_card();
        assert_eq!(card_phig(&card, "nfet").unwrap(), 4.372);
        assert_eq!(card_phig(&card, "pfet").unwrap(), 4.8108);
        assert_eq!(card_phig(&card, "NFET").unwrap(), 4.372);
        assert_eq!(card_type(&card, "nfet").unwrap(), 1);
        assert_eq!(card_type(&card, "pfet").unwrap(), -1);
    }

    #[test]
    fn reads_phig_of_kit_card() {
        let card = tt_card();
        assert_eq!(card_phig(&card, "nmos_rvt").unwrap(), 4.372);
        assert_eq!(card_phig(&card, "pmos_rvt").unwrap(), 4.8108);
        assert_eq!(card_phig(&card, "nmos_lvt").unwrap(), 4.307);
        assert_eq!(card_phig(&card, "pmos_sram").unwrap(), 4.78);
        assert_eq!(card_type(&card, "nmos_rvt").unwrap(), 1);
        assert_eq!(card_type(&card, "pmos_rvt").unwrap(), -1);
    }

    #[test]
    fn absent_model_fails() {
        let error = message(card_phig(&case_card(), "nmos_rvt").unwrap_err());
        assert!(error.contains("no .model nmos_rvt"), "{error}");
        let error = message(card_phig(&tt_card(), "nmos_hvt").unwrap_err());
        assert!(error.contains("nmos_hvt"), "{error}");
        assert!(card_phig("", "nfet").is_err());
    }

    #[test]
    fn missing_phig_fails() {
        let error = message(card_phig(&case_card(), "nophig").unwrap_err());
        assert!(error.contains("nophig has no phig"), "{error}");
    }

    #[test]
    fn two_phig_fail() {
        let error = message(card_phig(&case_card(), "twophig").unwrap_err());
        assert!(error.contains("phig 2 times"), "{error}");
        let error = message(card_phig(&case_card(), "twice").unwrap_err());
        assert!(error.contains("twice 2 times"), "{error}");
    }

    #[test]
    fn garbled_cards_fail() {
        let card = case_card();
        let error = message(card_phig(&card, "garbled").unwrap_err());
        assert!(error.contains("name = value"), "{error}");
        let error = message(card_phig(&card, "notnumber").unwrap_err());
        assert!(error.contains("{phig_n}"), "{error}");
        let error = message(card_phig(&card, "stray").unwrap_err());
        assert!(error.contains(".param"), "{error}");
        let error = message(card_type(&card, "notype").unwrap_err());
        assert!(error.contains("no type"), "{error}");
        let error = message(card_phig(".model\n+phig = 4.4\n", "nfet").unwrap_err());
        assert!(error.contains("without a name"), "{error}");
    }

    // copies
    #[test]
    fn copy_changes_only_name_and_phig() {
        let card = case_card();
        let copy = copy_card(&card, "nfet", "nfet_x1", 4.5).unwrap();
        let before = block_by_hand(&card, "nfet");
        assert_eq!(
            changed(&before, &copy),
            vec![
                (0, ".model nfet bsimcmg_va type = 1 ", ".model nfet_x1 bsimcmg_va type = 1 "),
                (
                    5,
                    "+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.372           epsrox  = 3.9           ",
                    "+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.5           epsrox  = 3.9           "
                ),
            ]
        );
        assert!(copy.ends_with("\n\n** pfet: PHIG in capitals on the .model line\n"));
        assert_eq!(card_phig(&copy, "nfet_x1").unwrap(), 4.5);
    }

    #[test]
    fn copy_with_phig_on_model_line() {
        let card = case_card();
        let copy = copy_card(&card, "pfet", "p2", 4.9).unwrap();
        let before = block_by_hand(&card, "pfet");
        assert_eq!(
            changed(&before, &copy),
            vec![(
                0,
                ".model pfet bsimcmg_va type = -1 PHIG=4.8108",
                ".model p2 bsimcmg_va type = -1 PHIG=4.9"
            )]
        );
        assert_eq!(card_type(&copy, "p2").unwrap(), -1);
    }

    #[test]
    fn copy_of_kit_card_changes_only_name_and_phig() {
        let card = tt_card();
        for (model, nominal) in [
            ("nmos_rvt", "4.372"),
            ("pmos_rvt", "4.8108"),
            ("pmos_sram", "4.78"),
        ] {
            let phig = gauss(nominal.parse().unwrap(), PHIG_VARIATION, PHIG_SIGMAS, 1.0);
            let copy = copy_card(&card, model, "copy_7", phig).unwrap();
            let before = block_by_hand(&card, model);
            let changes = changed(&before, &copy);
            assert_eq!(changes.len(), 2, "{model}: {changes:?}");

            let (index, old, new) = changes[0];
            assert_eq!(index, 0);
            assert_eq!(new, old.replacen(model, "copy_7", 1), "{model}");

            let (_, old, new) = changes[1];
            let at = old.find(&format!("phig    = {nominal} ")).unwrap();
            let expected = format!(
                "{}phig    = {phig}{}",
                &old[..at],
                &old[at + "phig    = ".len() + nominal.len()..]
            );
            assert_eq!(new, expected, "{model}");

            assert_eq!(
                card_phig(&copy, "copy_7").unwrap().to_bits(),
                phig.to_bits()
            );
        }
    }

    #[test]
    fn copy_writes_shortest_exact_phig() {
        let card = case_card();
        let phig = gauss(4.372, 0.05, 3.0, 1.0);
        let copy = copy_card(&card, "nfet", "n", phig).unwrap();
        assert!(copy.contains(&format!("phig    = {phig} ")), "{copy}");
        assert_eq!(card_phig(&copy, "n").unwrap().to_bits(), phig.to_bits());
        let copy = copy_card(&card, "nfet", "n", 4.4).unwrap();
        assert!(copy.contains("phig    = 4.4 "), "{copy}");
    }

    #[test]
    fn copy_fails_like_reading() {
        let card = case_card();
        for model in ["nmos_rvt", "nophig", "twophig", "twice", "garbled", "stray"] {
            assert!(copy_card(&card, model, "x", 4.4).is_err(), "{model}");
        }
        for name in ["", "a b", "x=1", "n\n"] {
            let error = message(copy_card(&card, "nfet", name, 4.4).unwrap_err());
            assert!(error.contains("not a model name"), "{error}");
        }
        for phig in [f64::NAN, f64::INFINITY, 0.0, -4.4] {
            assert!(copy_card(&card, "nfet", "x", phig).is_err(), "{phig}");
        }
    }

    #[test]
    fn copy_keeps_crlf() {
        let card = ".model a bsimcmg_va type = 1\r\n+phig = 4.3\r\n+tfin = 6e-9\r\n";
        assert_eq!(
            copy_card(card, "a", "b", 4.25).unwrap(),
            ".model b bsimcmg_va type = 1\r\n+phig = 4.25\r\n+tfin = 6e-9\r\n"
        );
    }

    // ngspice output
    #[test]
    fn reads_meas_lines() {
        let stdout = "  Measurements for DC Analysis\n\nvg_nominal          =   2.63115e-01\nvg_shifted          =  3.35984e-01\nTotal analysis time (seconds) = 0.01\n";
        assert_eq!(meas_value(stdout, "vg_nominal", 0.7).unwrap(), 0.263115);
        assert_eq!(meas_value(stdout, "vg_shifted", 0.7).unwrap(), 0.335984);
    }

    #[test]
    fn missing_or_garbled_meas_fails() {
        let error = message(meas_value("vg_shifted = 0.3\n", "vg_nominal", 0.7).unwrap_err());
        assert!(error.contains("no value"), "{error}");
        let error = message(meas_value("vg_nominal = failed\n", "vg_nominal", 0.7).unwrap_err());
        assert!(error.contains("not a number"), "{error}");
        assert!(meas_value("vg_nominal =\n", "vg_nominal", 0.7).is_err());
        let error = message(
            meas_value("vg_nominal = 0.3\nvg_nominal = 0.3\n", "vg_nominal", 0.7).unwrap_err(),
        );
        assert!(error.contains("2 times"), "{error}");
    }

    #[test]
    fn meas_outside_sweep_fails() {
        assert_eq!(
            meas_value("vg_nominal = 0.7\n", "vg_nominal", 0.7).unwrap(),
            0.7
        );
        assert_eq!(
            meas_value("vg_nominal = 0\n", "vg_nominal", 0.7).unwrap(),
            0.0
        );
        assert!(meas_value("vg_nominal = 0.7001\n", "vg_nominal", 0.7).is_err());
        assert!(meas_value("vg_nominal = -1e-6\n", "vg_nominal", 0.7).is_err());
    }

    #[test]
    fn error_line_prefers_the_named_meas() {
        let nominal_first = "Error: measure  vg_nominal  when(WHEN) : out of interval\nError: measure  vg_shifted  when(WHEN) : out of interval\n";
        let shifted_first = "Error: measure  vg_shifted  when(WHEN) : out of interval\nError: measure  vg_nominal  when(WHEN) : out of interval\n";
        for stderr in [nominal_first, shifted_first] {
            assert!(error_line("", stderr, "vg_nominal").contains("vg_nominal"));
            assert!(error_line("", stderr, "vg_shifted").contains("vg_shifted"));
        }
        assert_eq!(
            error_line("", nominal_first, "vg_other"),
            "Error: measure  vg_shifted  when(WHEN) : out of interval"
        );
        assert_eq!(error_line("vg_nominal = 0.3\n", "", ""), "no error line");
    }

    // ngspice runs
    #[test]
    fn tt_shift_near_hand_sigma() {
        let kit = Kit::from_env().unwrap();
        let limits =
            read_limits(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/aleff.limits.toml"))
                .unwrap();
        let tt = limits.corner("tt").unwrap();
        assert_eq!((tt.vdd, tt.temp), (0.70, 25.0));
        let card = kit.stripped_card(&tt.process).unwrap();
        let dir = run_dir("tt");

        for model in ["nmos_rvt", "pmos_rvt"] {
            let shift = measure_shift(&card, model, tt.vdd, tt.temp, &kit.osdi(), &dir).unwrap();
            println!("{shift:?}");
            let ratio = shift.measured_shift_v / shift.implied_sigma_v;
            assert!((0.5..=2.0).contains(&ratio), "{shift:?}");
            // the curve moves along the gate axis, and interpolating 1 mV steps costs far less than 1 %
            assert!((ratio - 1.0).abs() < 0.01, "{shift:?}");
            assert!(
                shift.vg_nominal_v > 0.0 && shift.vg_shifted_v < tt.vdd,
                "{shift:?}"
            );
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn criterion_not_reached_fails() {
        // at 0.1 V the nmos_rvt gate leaves the drain current far below 100 nA
        let kit = Kit::from_env().unwrap();
        let dir = run_dir("low");
        let error = message(
            measure_shift(&tt_card(), "nmos_rvt", 0.1, 25.0, &kit.osdi(), &dir).unwrap_err(),
        );
        assert!(error.contains("vg_nominal"), "{error}");
        assert!(error.contains("failed"), "{error}");
        assert!(dir.join("nmos_rvt_threshold.log").is_file());
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn bad_inputs_fail_before_ngspice() {
        let kit = Kit::from_env().unwrap();
        let dir = run_dir("inputs");
        let card = tt_card();
        let error = message(
            measure_shift(
                &card,
                "nmos_rvt",
                0.7,
                25.0,
                Path::new("/nokit/bsimcmg.osdi"),
                &dir,
            )
            .unwrap_err(),
        );
        assert!(error.contains("/nokit/bsimcmg.osdi"), "{error}");
        let error =
            message(measure_shift(&card, "nmos_hvt", 0.7, 25.0, &kit.osdi(), &dir).unwrap_err());
        assert!(error.contains("nmos_hvt"), "{error}");
        assert!(measure_shift(&card, "nmos_rvt", 0.05, 25.0, &kit.osdi(), &dir).is_err());
        assert!(measure_shift(&card, "nmos_rvt", 0.7, f64::NAN, &kit.osdi(), &dir).is_err());
        assert!(
            measure_shift(&card, "nmos_rvt", 0.7, 25.0, Path::new("/a b/x.osdi"), &dir).is_err()
        );
        assert!(!dir.exists());
    }
}
