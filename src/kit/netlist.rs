use anyhow::{anyhow, bail, Result};
use std::collections::{HashMap, HashSet};

struct Definition {
    start: usize,
    end: Option<usize>,
}

/// Cuts one cell out of the kit's PEX netlist, together with every subcircuit it calls, ready
/// for ngspice with the BSIM-CMG OSDI model.
///
/// Each device line is renamed from M to N, because ngspice only passes N instances to OSDI
/// models, and its `W=` is dropped, because BSIM-CMG sizes a device by `nfin`. Called
/// subcircuits come first and the cell last.
pub fn extract_cell(netlist_text: &str, cell: &str) -> Result<String> {
    let lines = logical_lines(netlist_text);
    let (definitions, duplicates) = index_definitions(&lines);

    if !definitions.contains_key(&cell.to_lowercase()) {
        bail!("cell {cell} is not defined in the netlist");
    }

    let mut order = Vec::new();
    let mut done = HashSet::new();
    let mut stack = Vec::new();
    visit(
        cell,
        &lines,
        &definitions,
        &duplicates,
        &mut done,
        &mut stack,
        &mut order,
    )?;

    let mut out = String::new();
    for (name, definition) in &order {
        let end = definition
            .end
            .ok_or_else(|| anyhow!("subcircuit {name} has no .ends"))?;
        for line in &lines[definition.start..=end] {
            out.push_str(&rewrite_device(line));
            out.push('\n');
        }
        out.push('\n');
    }
    Ok(out)
}

// continuation lines
fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    let mut last_statement: Option<usize> = None;
    for raw in text.lines() {
        let raw = raw.trim_end_matches('\r');
        if let Some(rest) = raw.strip_prefix('+') {
            if let Some(index) = last_statement {
                let line = &mut lines[index];
                let rest = rest.trim();
                if !rest.is_empty() {
                    line.truncate(line.trim_end().len());
                    line.push(' ');
                    line.push_str(rest);
                }
                continue;
            }
        }
        let trimmed = raw.trim_start();
        if !(trimmed.is_empty() || trimmed.starts_with('*')) {
            last_statement = Some(lines.len());
        }
        lines.push(raw.to_string());
    }
    lines
}

fn first_token(line: &str) -> Option<String> {
    line.split_whitespace().next().map(str::to_lowercase)
}

// subcircuit index
fn index_definitions(lines: &[String]) -> (HashMap<String, Definition>, HashSet<String>) {
    let mut definitions = HashMap::new();
    let mut duplicates = HashSet::new();
    let mut open: Option<String> = None;
    let mut depth = 0usize;

    for (index, line) in lines.iter().enumerate() {
        match first_token(line).as_deref() {
            Some(".subckt") => {
                depth += 1;
                if depth > 1 {
                    continue;
                }
                let Some(name) = line.split_whitespace().nth(1) else {
                    continue;
                };
                let key = name.to_lowercase();
                if definitions.contains_key(&key) {
                    duplicates.insert(key.clone());
                } else {
                    definitions.insert(
                        key.clone(),
                        Definition {
                            start: index,
                            end: None,
                        },
                    );
                }
                open = Some(key);
            }
            Some(".ends") if depth > 0 => {
                depth -= 1;
                if depth == 0 {
                    if let Some(key) = open.take() {
                        if let Some(definition) = definitions.get_mut(&key) {
                            definition.end.get_or_insert(index);
                        }
                    }
                }
            }
            _ => {}
        }
    }
    (definitions, duplicates)
}

// called subcircuits
fn callee(line: &str) -> Option<&str> {
    let mut tokens = line.split_whitespace();
    let instance = tokens.next()?;
    if !instance.starts_with(['x', 'X']) {
        return None;
    }
    tokens
        .take_while(|token| !token.eq_ignore_ascii_case("params:"))
        .filter(|token| !token.contains('='))
        .last()
}

fn visit<'a>(
    name: &str,
    lines: &'a [String],
    definitions: &'a HashMap<String, Definition>,
    duplicates: &HashSet<String>,
    done: &mut HashSet<String>,
    stack: &mut Vec<String>,
    order: &mut Vec<(String, &'a Definition)>,
) -> Result<()> {
    let key = name.to_lowercase();
    if done.contains(&key) {
        return Ok(());
    }
    if stack.contains(&key) {
        bail!(
            "subcircuit {name} calls itself through {}",
            stack.join(" -> ")
        );
    }
    if duplicates.contains(&key) {
        bail!("subcircuit {name} is defined more than once in the netlist");
    }
    let definition = definitions
        .get(&key)
        .ok_or_else(|| anyhow!("subcircuit {name} is called but not defined in the netlist"))?;
    let end = definition
        .end
        .ok_or_else(|| anyhow!("subcircuit {name} has no .ends"))?;

    stack.push(key.clone());
    for line in &lines[definition.start + 1..end] {
        if let Some(called) = callee(line) {
            visit(called, lines, definitions, duplicates, done, stack, order)?;
        }
    }
    stack.pop();

    done.insert(key);
    order.push((name.to_string(), definition));
    Ok(())
}

// device rewrite
fn rewrite_device(line: &str) -> String {
    if !line.starts_with(['M', 'm']) {
        return line.to_string();
    }

    let tokens: Vec<(usize, &str)> = line
        .split_whitespace()
        .map(|token| (token.as_ptr() as usize - line.as_ptr() as usize, token))
        .collect();

    let mut cut: Option<(usize, usize)> = None;
    for (index, (_, token)) in tokens.iter().enumerate() {
        let lower = token.to_lowercase();
        let next = tokens.get(index + 1).map(|(_, t)| *t);
        let width = match (lower.as_str(), next) {
            ("w=", Some(_)) => 2,
            ("w", Some("=")) => 3,
            ("w", Some(n)) if n.starts_with('=') && n.len() > 1 => 2,
            (l, _) if l.starts_with("w=") && l.len() > 2 => 1,
            _ => continue,
        };
        let last = index + width - 1;
        if last >= tokens.len() {
            continue;
        }
        let from = if index == 0 {
            0
        } else {
            tokens[index - 1].0 + tokens[index - 1].1.len()
        };
        let to = tokens[last].0 + tokens[last].1.len();
        cut = Some((from, to));
        break;
    }

    let mut out = String::with_capacity(line.len() + 1);
    out.push('N');
    match cut {
        Some((from, to)) => {
            out.push_str(&line[..from]);
            out.push_str(&line[to..]);
        }
        None => out.push_str(line),
    }
    out
}

/// A device of a cell and the model-card copy that it alone uses.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub device: String,
    pub model: String,
    pub copy: String,
}

/// Gives every device of the cell its own model name, `<model>_<device>` in lower case, in a
/// netlist that `extract_cell` wrote. A device outside the cell's own subcircuit would share its
/// copy with every call of that subcircuit, so it fails.
pub fn per_instance(extracted: &str, cell: &str) -> Result<(String, Vec<Instance>)> {
    let mut instances = Vec::new();
    let mut out = String::with_capacity(extracted.len() + 1024);
    let mut inside: Option<bool> = None;
    for line in extracted.lines() {
        let mut tokens = line.split_whitespace();
        match first_token(line).as_deref() {
            Some(".subckt") => inside = Some(tokens.nth(1).is_some_and(|name| name.eq_ignore_ascii_case(cell))),
            Some(".ends") => inside = None,
            _ => {}
        }
        if !line.starts_with(['N', 'n']) {
            out.push_str(line);
            out.push('\n');
            continue;
        }
        if inside != Some(true) {
            bail!("device line '{line}' lies outside subcircuit {cell}");
        }

        // name, drain, gate, source, bulk, then the model before the first name=value pair
        let words: Vec<&str> = line.split_whitespace().collect();
        let first_pair = words.iter().position(|word| word.contains('=')).unwrap_or(words.len());
        if first_pair != 6 {
            bail!("device line '{line}' names no model after its four nodes");
        }
        let (device, model) = (words[0], words[first_pair - 1]);
        let copy = format!("{model}_{device}").to_lowercase();
        if instances.iter().any(|instance: &Instance| instance.copy == copy) {
            bail!("device {device} of {cell} is named twice");
        }
        let mut renamed: Vec<String> = words.iter().map(|word| word.to_string()).collect();
        renamed[first_pair - 1] = copy.clone();
        out.push_str(&renamed.join(" "));
        out.push('\n');
        instances.push(Instance { device: device.to_string(), model: model.to_lowercase(), copy });
    }
    if instances.is_empty() {
        bail!("subcircuit {cell} has no device");
    }
    Ok((out, instances))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn kit_netlist() -> String {
        let path = crate::kit::Kit::from_env().unwrap().netlist();
        std::fs::read_to_string(&path)
            .unwrap_or_else(|e| panic!("kit netlist {} cannot be read: {e}", path.display()))
    }

    fn case(name: &str) -> String {
        let path = Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/kit")
            .join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn subckt_names(text: &str) -> Vec<String> {
        text.lines()
            .filter(|l| l.to_lowercase().starts_with(".subckt"))
            .map(|l| l.split_whitespace().nth(1).unwrap().to_string())
            .collect()
    }

    fn devices(text: &str) -> Vec<&str> {
        text.lines()
            .filter(|l| l.starts_with(['M', 'm', 'N', 'n']))
            .collect()
    }

    // kit cells
    #[test]
    fn dff_extraction() {
        let netlist = kit_netlist();
        let cell = "DFFHQNx1_ASAP7_75t_R";
        let out = extract_cell(&netlist, cell).unwrap();

        let names = subckt_names(&out);
        assert_eq!(names.last().map(String::as_str), Some(cell));
        assert!(out.trim_end().ends_with(".ends"));

        // every PM_ subcircuit of the cell, read from the kit text independently
        let mut expected: Vec<String> = netlist
            .lines()
            .filter(|l| l.starts_with(&format!(".subckt PM_{cell}%")))
            .map(|l| l.split_whitespace().nth(1).unwrap().to_string())
            .collect();
        expected.sort();
        let mut called: Vec<String> = names[..names.len() - 1].to_vec();
        called.sort();
        assert!(!expected.is_empty());
        assert_eq!(called, expected);

        let devices = devices(&out);
        let kit_devices = netlist
            .lines()
            .skip_while(|l| !l.starts_with(&format!(".subckt {cell} ")))
            .take_while(|l| !l.starts_with(".ends"))
            .filter(|l| l.starts_with('M'))
            .count();
        assert_eq!(devices.len(), kit_devices);
        for device in &devices {
            assert!(device.starts_with("NM"), "{device}");
            assert!(!device.to_lowercase().contains(" w="), "{device}");
            assert!(device.contains("nfin="), "{device}");
            assert!(device.contains("L=2e-08"), "{device}");
        }
        assert!(!out.lines().any(|l| l.starts_with('+')));
        assert!(devices
            .iter()
            .any(|d| d.starts_with("NM15 ") && d.ends_with("$Y=0.162")));
    }

    #[test]
    fn inverter_has_two_devices() {
        let out = extract_cell(&kit_netlist(), "INVx1_ASAP7_75t_R").unwrap();
        let devices = devices(&out);
        assert_eq!(devices.len(), 2, "{devices:?}");
        assert!(devices.iter().any(|d| d.contains("nmos_rvt")));
        assert!(devices.iter().any(|d| d.contains("pmos_rvt")));
    }

    #[test]
    fn unknown_kit_cell_fails() {
        let error = extract_cell(&kit_netlist(), "DFFHQNx9_ASAP7_75t_R")
            .unwrap_err()
            .to_string();
        assert!(error.contains("DFFHQNx9_ASAP7_75t_R"), "{error}");
    }

    // small netlist
    #[test]
    fn small_netlist_order_and_rewrite() {
        let out = extract_cell(&case("small.sp"), "TOP").unwrap();
        let names = subckt_names(&out);
        assert_eq!(names, vec!["PM_TOP%C", "PM_TOP%B", "PM_TOP%A", "TOP"]);
        assert!(
            out.contains("NM0 D G S B nmos_rvt L=2e-08 nfin=3 $X=0.1 $Y=0.2\n"),
            "{out}"
        );
        assert!(
            out.contains("Nm1 D G VSS VSS pmos_rvt L=2e-08 nfin=2\n"),
            "{out}"
        );
        assert!(
            out.contains("NM2 D G VSS VSS nmos_rvt nfin=1 L=2e-08\n"),
            "{out}"
        );
        assert!(out.contains("r1 1 2 3.0 $w=2.2e-08 $l=3e-08\n"), "{out}");
        assert!(out.contains("x_a vss A N_M0_g PM_TOP%A\n"), "{out}");
        assert!(!out.contains("OTHER"));
        assert!(!out.contains("UNUSED"));
    }

    #[test]
    fn unknown_small_cell_fails() {
        let error = extract_cell(&case("small.sp"), "NOCELL")
            .unwrap_err()
            .to_string();
        assert!(error.contains("NOCELL"), "{error}");
    }

    #[test]
    fn undefined_callee_fails() {
        let text = ".subckt TOP a\nx1 a MISSING_SUB\n.ends\n";
        let error = extract_cell(text, "TOP").unwrap_err().to_string();
        assert!(error.contains("MISSING_SUB"), "{error}");
    }

    #[test]
    fn unterminated_cell_fails() {
        let error = extract_cell(".subckt TOP a\nM0 a a a a nmos_rvt W=1\n", "TOP")
            .unwrap_err()
            .to_string();
        assert!(error.contains("TOP") && error.contains(".ends"), "{error}");
    }

    #[test]
    fn recursive_call_fails() {
        let text = ".subckt A n\nx1 n B\n.ends\n.subckt B n\nx1 n A\n.ends\n";
        let error = extract_cell(text, "A").unwrap_err().to_string();
        assert!(error.contains("itself"), "{error}");
    }

    #[test]
    fn duplicate_definition_fails() {
        let text = ".subckt S n\n.ends\n.subckt S n\n.ends\n.subckt TOP n\nx1 n S\n.ends\n";
        let error = extract_cell(text, "TOP").unwrap_err().to_string();
        assert!(
            error.contains("S") && error.contains("more than once"),
            "{error}"
        );
    }

    #[test]
    fn width_forms() {
        assert_eq!(
            rewrite_device("M1 d g s b n W = 1e-8 nfin=1"),
            "NM1 d g s b n nfin=1"
        );
        assert_eq!(
            rewrite_device("M1 d g s b n w= 1e-8 nfin=1"),
            "NM1 d g s b n nfin=1"
        );
        assert_eq!(
            rewrite_device("M1 d g s b n W =1e-8 nfin=1"),
            "NM1 d g s b n nfin=1"
        );
        assert_eq!(
            rewrite_device("M1 d g s b n nfin=1 W=1e-8"),
            "NM1 d g s b n nfin=1"
        );
        assert_eq!(
            rewrite_device("M1 d g s b n nfin=1"),
            "NM1 d g s b n nfin=1"
        );
        assert_eq!(
            rewrite_device("M1 d g s b n nfin=1 $w=3"),
            "NM1 d g s b n nfin=1 $w=3"
        );
        assert_eq!(rewrite_device("r1 1 2 3 W=4"), "r1 1 2 3 W=4");
    }

    #[test]
    fn every_device_gets_its_own_copy() {
        let text = extract_cell(&kit_netlist(), "DFFHQNx1_ASAP7_75t_R").unwrap();
        let (renamed, instances) = per_instance(&text, "DFFHQNx1_ASAP7_75t_R").unwrap();
        assert_eq!(instances.len(), 24);
        assert_eq!(
            instances[0],
            Instance { device: "NM0".into(), model: "nmos_rvt".into(), copy: "nmos_rvt_nm0".into() }
        );
        assert_eq!(instances[23].copy, "pmos_rvt_nm23");
        assert_eq!(renamed.lines().count(), text.lines().count());
        for instance in &instances {
            let line = renamed.lines().find(|line| line.starts_with(&format!("{} ", instance.device))).unwrap();
            assert_eq!(line.split_whitespace().nth(5), Some(instance.copy.as_str()), "{line}");
        }
        assert!(!devices(&renamed).iter().any(|line| line.contains(" nmos_rvt ") || line.contains(" pmos_rvt ")));
    }

    #[test]
    fn device_outside_the_cell_or_without_a_model_fails() {
        let called = ".subckt LEAF a b\nNM0 a b b b nmos_rvt L=2e-08 nfin=1\n.ends\n.subckt TOP a b\nx1 a b LEAF\n.ends\n";
        let error = format!("{:#}", per_instance(called, "TOP").unwrap_err());
        assert!(error.contains("outside subcircuit TOP"), "{error}");
        let bare = ".subckt TOP a b\nNM0 a b L=2e-08\n.ends\n";
        assert!(format!("{:#}", per_instance(bare, "TOP").unwrap_err()).contains("names no model"));
        let twice = ".subckt TOP a b\nNM0 a b b b nmos_rvt L=2e-08\nnm0 a b b b nmos_rvt L=2e-08\n.ends\n";
        assert!(format!("{:#}", per_instance(twice, "TOP").unwrap_err()).contains("named twice"));
        let empty = ".subckt TOP a b\nR1 a b 1k\n.ends\n";
        assert!(format!("{:#}", per_instance(empty, "TOP").unwrap_err()).contains("has no device"));
    }
}
