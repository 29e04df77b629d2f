// The timed path's mapping, STA report and deck on the cases of tests/cases/path, which
// scripts/path_cases writes from make's Liberty at tt. Yosys and OpenSTA run here.

mod common;

use aleff::deck;
use aleff::edge::Edge;
use aleff::grid::{self, Table};
use aleff::kit::header::{self, Item};
use aleff::kit::Kit;
use aleff::path::{self, Bit, PathCells};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/path");
const DESIGN: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/designs/shift_register");

fn case(name: &str) -> String {
    std::fs::read_to_string(Path::new(CASES).join(name)).unwrap()
}

/// A run folder holding the design files, the tt Liberty and, when given, a mapped netlist.
fn run_folder(name: &str, rtl: Option<&str>, mapped: Option<&str>) -> PathBuf {
    let dir = common::scratch("path", name);
    for file in path::DESIGN_FILES {
        std::fs::copy(Path::new(DESIGN).join(file), dir.join(file)).unwrap();
    }
    std::fs::copy(Path::new(CASES).join("aleff_tt.lib"), dir.join("aleff.lib")).unwrap();
    if let Some(rtl) = rtl {
        std::fs::copy(Path::new(CASES).join(rtl), dir.join("shift_register.v")).unwrap();
    }
    if let Some(mapped) = mapped {
        std::fs::copy(Path::new(CASES).join(mapped), dir.join("mapped.v")).unwrap();
    }
    dir
}

fn library() -> BTreeSet<String> {
    path::library_cells(&header::parse(&case("aleff_tt.lib")).unwrap()).unwrap()
}

fn cells() -> PathCells {
    PathCells { icg: "icg0".into(), launch: "ff15".into(), capture: "ff5".into() }
}

#[test]
fn design_maps_onto_library_cells_only() {
    let dir = run_folder("maps", None, None);
    let netlist = path::run_yosys(&dir, &library()).unwrap();
    let count = |cell: &str| netlist.instances.iter().filter(|instance| instance.cell == cell).count();
    assert_eq!((count(path::FLOP), count(path::ICG), netlist.instances.len()), (16, 4, 20));
    assert_eq!(path::path_cells(&netlist).unwrap(), cells());
}

#[test]
fn plain_chain_leaves_not_cells_and_fails() {
    let dir = run_folder("plain_chain", Some("plain_chain.v"), None);
    let error = format!("{:#}", path::run_yosys(&dir, &library()).unwrap_err());
    assert!(error.contains("outside the library") && error.contains("($_NOT_)"), "{error}");
}

#[test]
fn yosys_warning_fails_the_mapping() {
    let dir = run_folder("yosys_warning", Some("implicit_wire.v"), None);
    let error = format!("{:#}", path::run_yosys(&dir, &library()).unwrap_err());
    assert!(error.contains("Yosys printed") && error.contains("Warning: Identifier `\\tail' is implicitly declared."), "{error}");
}

#[test]
fn kit_cell_outside_library_fails() {
    let text = case("mapped.json");
    let netlist = path::read_netlist(&text, path::DESIGN).unwrap();
    path::check_mapping(&netlist, &library()).unwrap();

    // INVx2 is a cell of the kit that our library does not hold
    assert!(!library().contains("INVx2_ASAP7_75t_R"));
    let changed = text.replacen("\"type\": \"DFFHQNx1_ASAP7_75t_R\"", "\"type\": \"INVx2_ASAP7_75t_R\"", 1);
    assert_ne!(changed, text);
    let netlist = path::read_netlist(&changed, path::DESIGN).unwrap();
    let error = format!("{:#}", path::check_mapping(&netlist, &library()).unwrap_err());
    assert!(error.contains("(INVx2_ASAP7_75t_R)"), "{error}");
}

#[test]
fn report_matches_the_committed_one() {
    let dir = run_folder("report", None, Some("mapped.v"));
    let fresh = path::run_sta(&dir, &cells()).unwrap();
    let committed = path::parse_reports(&case("sta_tt.txt")).unwrap();
    assert_eq!(fresh, committed);
}

fn group<'a>(items: &'a [Item], name: &str, arg: &str) -> &'a [Item] {
    items
        .iter()
        .find_map(|item| match item {
            Item::Group { name: found, args, items, .. } if found == name && args[0].trim_matches('"') == arg => Some(items.as_slice()),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {name} ({arg})"))
}

fn complex(items: &[Item], name: &str) -> Option<Vec<String>> {
    items.iter().find_map(|item| match item {
        Item::Complex { name: found, args, .. } if found == name => Some(args.clone()),
        _ => None,
    })
}

fn simple<'a>(items: &'a [Item], name: &str) -> &'a str {
    items
        .iter()
        .find_map(|item| match item {
            Item::Simple { name: found, value, .. } if found == name => Some(value.trim_matches('"')),
            _ => None,
        })
        .unwrap_or_else(|| panic!("no {name}"))
}

fn numbers(text: &str) -> Vec<f64> {
    text.trim_matches('"').split(',').map(|value| value.trim().parse().unwrap()).collect()
}

/// The table `kind` of the timing arc from `related` to `pin` of `cell`, with the indices of
/// its template where it gives none of its own.
fn liberty_table(liberty: &Item, cell: &str, pin: &str, related: &str, kind: &str) -> Table {
    let Item::Group { items: library, .. } = liberty else { panic!("no library group") };
    let pin_items = group(group(library, "cell", cell), "pin", pin);
    let timing = pin_items
        .iter()
        .find_map(|item| match item {
            Item::Group { name, items, .. } if name == "timing" && simple(items, "related_pin") == related => Some(items.as_slice()),
            _ => None,
        })
        .unwrap();
    let (template, table) = timing
        .iter()
        .find_map(|item| match item {
            Item::Group { name, args, items, .. } if name == kind => Some((args[0].clone(), items.as_slice())),
            _ => None,
        })
        .unwrap();
    let template_items = group(library, "lu_table_template", &template);
    let index = |name: &str| numbers(&complex(table, name).or_else(|| complex(template_items, name)).unwrap()[0]);
    let values = complex(table, "values").unwrap().iter().map(|row| numbers(row)).collect();
    Table { index_1: index("index_1"), index_2: index("index_2"), values }
}

fn delay_group(edge: Edge) -> &'static str {
    match edge {
        Edge::Rise => "cell_rise",
        Edge::Fall => "cell_fall",
    }
}

#[test]
fn arrival_is_the_sum_of_the_liberty_tables_on_both_edges() {
    let dir = run_folder("hand_sum", None, Some("mapped.v"));
    let reports = path::run_sta(&dir, &cells()).unwrap();
    let liberty = header::parse(&case("aleff_tt.lib")).unwrap();
    let Item::Group { items: library, .. } = &liberty else { unreachable!() };
    let pin_cap = |cell: &str, pin: &str, edge: Edge| -> f64 {
        simple(group(group(library, "cell", cell), "pin", pin), &format!("{edge}_capacitance")).parse().unwrap()
    };

    for (edge, report) in path::EDGES.into_iter().zip(&reports) {
        let [icg, flop] = path::stages(report, &cells()).unwrap();

        // each stage at the slew into it and the load on its output, as OpenSTA reports them
        let icg_table = liberty_table(&liberty, path::ICG, "GCLK", "CLK", delay_group(icg.output_edge));
        let flop_table = liberty_table(&liberty, path::FLOP, "QN", "CLK", delay_group(flop.output_edge));
        let icg_ps = grid::bilinear(&icg_table, icg.input_slew_ps, icg.load_ff);
        let flop_ps = grid::bilinear(&flop_table, flop.input_slew_ps, flop.load_ff);
        let sum = icg_ps + flop_ps;
        assert!(
            (sum - report.arrival_ps).abs() <= 0.01 * report.arrival_ps,
            "QN {edge}: tables give {icg_ps} + {flop_ps} = {sum} ps, OpenSTA {} ps",
            report.arrival_ps
        );

        // 20 ps into the ICG, four CLK pins on GCLK, one D on QN, the clock rising on both edges
        assert_eq!((icg.input_edge, icg.output_edge, flop.output_edge), (Edge::Rise, Edge::Rise, edge));
        assert_eq!(icg.input_slew_ps, 20.0);
        assert!((icg.load_ff - 4.0 * pin_cap(path::FLOP, "CLK", Edge::Rise)).abs() < 1e-3, "GCLK load {}", icg.load_ff);
        assert!((flop.load_ff - pin_cap(path::FLOP, "D", edge)).abs() < 1e-3, "QN {edge} load {}", flop.load_ff);
    }
    assert!(reports[0].arrival_ps != reports[1].arrival_ps);
}

#[test]
fn netlist_without_the_icg_fails() {
    // DR-21: the ICG sits in the clock network, so its absence shows in the clock part only
    let dir = run_folder("no_icg", None, Some("no_icg.v"));
    for report in path::run_sta(&dir, &cells()).unwrap() {
        assert!(report.rows.iter().all(|row| row.cell != path::ICG));
        let error = format!("{:#}", path::stages(&report, &cells()).unwrap_err());
        assert!(error.contains("the path runs through clk (in), ff15/CLK"), "{error}");
    }
}

#[test]
fn path_through_another_cell_fails() {
    let dir = run_folder("through_inverter", None, Some("through_inverter.v"));
    for report in path::run_sta(&dir, &cells()).unwrap() {
        let error = format!("{:#}", path::stages(&report, &cells()).unwrap_err());
        assert!(error.contains("inv0/Y (INVx1_ASAP7_75t_R)"), "{error}");
    }
}

#[test]
fn sta_script_reporting_one_edge_fails() {
    let dir = run_folder("one_edge", None, Some("mapped.v"));
    let script = std::fs::read_to_string(dir.join("sta.tcl")).unwrap();
    let rise_only = script.replace("foreach edge {rise fall}", "foreach edge {rise}");
    assert_ne!(rise_only, script);
    std::fs::write(dir.join("sta.tcl"), rise_only).unwrap();
    let error = format!("{:#}", path::run_sta(&dir, &cells()).unwrap_err());
    assert!(error.contains("no report through QN fall"), "{error}");
}

#[test]
fn sta_warning_fails() {
    // a clock on a port the design does not have
    let dir = run_folder("warning", None, Some("mapped.v"));
    let sdc = std::fs::read_to_string(dir.join("constraints.sdc")).unwrap();
    std::fs::write(dir.join("constraints.sdc"), format!("{sdc}set_load 1 [get_ports nokit_port]\n")).unwrap();
    let error = format!("{:#}", path::run_sta(&dir, &cells()).unwrap_err());
    assert!(error.contains("OpenSTA printed 1 warning") && error.contains("nokit_port"), "{error}");
}

#[test]
fn deck_holds_every_instance_once_in_subckt_order() {
    let netlist = path::read_netlist(&case("mapped.json"), path::DESIGN).unwrap();
    let kit = Kit::from_env().unwrap();
    let mut ports_of = BTreeMap::new();
    for cell in [path::ICG, path::FLOP] {
        ports_of.insert(cell.to_string(), deck::subckt_ports(&kit.cell_netlist(cell).unwrap(), cell).unwrap());
    }
    let nodes = path::Nodes::new(&netlist).unwrap();
    let lines = path::instance_lines(&netlist, &nodes, &ports_of).unwrap();
    assert_eq!(lines.len(), netlist.instances.len());

    for instance in &netlist.instances {
        let name = format!("X{}", instance.name);
        let found: Vec<&String> = lines.iter().filter(|line| line.split_whitespace().next() == Some(name.as_str())).collect();
        assert_eq!(found.len(), 1, "{name}");
        let words: Vec<&str> = found[0].split_whitespace().collect();
        assert_eq!(*words.last().unwrap(), instance.cell);
        assert!(!found[0].to_lowercase().contains("m="), "{}", found[0]);

        // each node is the net of the .subckt port in its place
        let ports = &ports_of[&instance.cell];
        assert_eq!(words.len(), ports.len() + 2);
        for (port, node) in ports.iter().zip(&words[1..]) {
            let expected = match port.as_str() {
                "VDD" => "vdd".to_string(),
                "VSS" => "vss".to_string(),
                pin => nodes.of(instance.pin(pin).unwrap()).to_string(),
            };
            assert_eq!(*node, expected, "{name} port {port}");
        }
    }

    // ports as the kit's .subckt lines give them, which differ from the Liberty's pin order
    assert_eq!(ports_of[path::FLOP], ["VSS", "VDD", "CLK", "D", "QN"]);
    assert_eq!(ports_of[path::ICG], ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]);
    let icg0 = lines.iter().find(|line| line.starts_with("Xicg0 ")).unwrap();
    assert_eq!(icg0, "Xicg0 vss vdd ena_0 vss clk n19 ICGx2_ASAP7_75t_R");
    let tied = netlist.instances.iter().find(|instance| instance.name == "icg0").unwrap().pin("SE").unwrap();
    assert_eq!(tied, Bit::Zero);
}
