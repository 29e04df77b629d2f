// Scratch folders, the tt card and the decks shared by the ngspice tests. Each test file takes
// what it needs, so the rest is unused there.
#![allow(dead_code)]

use aleff::deck;
use aleff::kit::{self, Kit};
use aleff::record::JobResult;
use aleff::stimulus::Job;
use std::process::Command;
use minijinja::context;
use std::path::{Path, PathBuf};

pub const FLOP: &str = "DFFHQNx1_ASAP7_75t_R";

/// Runs one job in an `aleff worker` process: its result, or the text of its error file.
pub fn run_worker(job: &Job) -> Result<JobResult, String> {
    let path = job.run_dir.join("job.json");
    std::fs::write(&path, serde_json::to_string_pretty(job).unwrap()).unwrap();
    let status = Command::new(env!("CARGO_BIN_EXE_aleff")).arg("worker").arg(&path).output().unwrap();
    if !status.status.success() {
        return Err(std::fs::read_to_string(job.run_dir.join("error.txt")).unwrap_or_default());
    }
    let text = std::fs::read_to_string(job.run_dir.join("result.json")).unwrap();
    Ok(serde_json::from_str(&text).unwrap())
}

/// An empty folder of its own for one test case.
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// The kit's tt card as netlist prep writes it.
pub fn tt_card() -> String {
    kit::strip_card(&std::fs::read_to_string(Kit::from_env().unwrap().model_card("tt").unwrap()).unwrap())
}

/// The card and DFFHQNx1's kit netlist, written into `dir`.
fn flop_files(dir: &Path, card_text: &str) -> (PathBuf, PathBuf) {
    let card = dir.join("models.pm");
    std::fs::write(&card, card_text).unwrap();
    let netlist = dir.join("cell.sp");
    std::fs::write(&netlist, Kit::from_env().unwrap().cell_netlist(FLOP).unwrap()).unwrap();
    (card, netlist)
}

/// DFFHQNx1 deck at tt from the kit's netlist, with `card_text` as its card and `solver` in place
/// of the template's `.option klu`.
pub fn flop_deck(dir: &Path, card_text: &str, solver: &str) -> PathBuf {
    let (card, netlist) = flop_files(dir, card_text);
    let text = deck::render(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/flop_clk_to_q.sp"),
        context! {
            cell => FLOP, corner => "tt", model_card => card, netlist => netlist,
            temp => 25.0, vdd => 0.7, nodes => "vss vdd clk d qn", output => "qn",
        },
    )
    .unwrap()
    .replace(".option klu", solver);
    let path = dir.join("deck.sp");
    std::fs::write(&path, text).unwrap();
    path
}

/// DFFHQNx1 capacitance deck at tt from the kit's netlist, driving `pin` and holding the other
/// input low.
pub fn capacitance_deck(dir: &Path, card_text: &str, pin: &str) -> PathBuf {
    let (card, netlist) = flop_files(dir, card_text);
    let text = deck::render(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks/capacitance.sp"),
        context! {
            cell => FLOP, corner => "tt", model_card => card, netlist => netlist,
            temp => 25.0, vdd => 0.7, nodes => "vss vdd clk d qn", pin => pin,
            inputs => ["clk", "d"], outputs => ["qn"],
        },
    )
    .unwrap();
    let path = dir.join("deck.sp");
    std::fs::write(&path, text).unwrap();
    path
}

/// Deck of `cell` at `corner` of the locked limits, rendered from `template` with the kit's
/// netlist and the stripped card of the corner's process, and that corner.
pub fn corner_deck(dir: &Path, cell: &str, template: &str, corner: &str, output: &str) -> (PathBuf, kit::Corner) {
    let kit = Kit::from_env().unwrap();
    let limits = kit::read_limits(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/aleff.limits.toml")).unwrap();
    let corner = limits.corner(corner).unwrap().clone();
    let card = dir.join("models.pm");
    std::fs::write(&card, kit.stripped_card(&corner.process).unwrap()).unwrap();
    let netlist_text = kit.cell_netlist(cell).unwrap();
    let netlist = dir.join("cell.sp");
    std::fs::write(&netlist, &netlist_text).unwrap();
    let nodes: Vec<String> = deck::subckt_ports(&netlist_text, cell).unwrap().iter().map(|port| port.to_lowercase()).collect();
    let text = deck::render(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("decks").join(template),
        context! {
            cell => cell, corner => corner.name, model_card => card, netlist => netlist,
            temp => corner.temp, vdd => corner.vdd, nodes => nodes.join(" "), output => output, related => "CLK",
        },
    )
    .unwrap();
    let path = dir.join("deck.sp");
    std::fs::write(&path, text).unwrap();
    (path, corner)
}
