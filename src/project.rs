// Paths and settings of one checkout.

use crate::cell::{self, CellSpec};
use crate::edge::Edge;
use crate::kit::{self, Corner, Kit, Limits};
use anyhow::{bail, Context, Result};
use std::path::{Path, PathBuf};

pub const LIMITS_FILE: &str = "signoff/aleff.limits.toml";
pub const PENDING_FILE: &str = "signoff/pending";
pub const SIGNOFF_NAME: &str = "aleff";

pub struct Project {
    pub root: PathBuf,
    pub limits: Limits,
    pub kit: Kit,
}

impl Project {
    /// Opens a checkout with the kit named by PDK_ROOT and FLOW_HOME.
    pub fn open(root: &Path) -> Result<Project> {
        Project::with_kit(root, Kit::from_env()?)
    }

    /// Opens a checkout with a kit at roots of the caller's choice.
    pub fn with_kit(root: &Path, kit: Kit) -> Result<Project> {
        kit.check()?;
        let limits = kit::read_limits(&root.join(LIMITS_FILE))?;
        Ok(Project { root: root.to_path_buf(), limits, kit })
    }

    pub fn build(&self) -> PathBuf {
        self.root.join("build")
    }

    pub fn cells_dir(&self) -> PathBuf {
        self.root.join("cells")
    }

    pub fn decks_dir(&self) -> PathBuf {
        self.root.join("decks")
    }

    pub fn kit_dir(&self, corner: &str) -> PathBuf {
        self.build().join("kit").join(corner)
    }

    pub fn meas_file(&self, corner: &str, cell: &str) -> PathBuf {
        self.build().join("meas").join(corner).join(format!("{cell}.json"))
    }

    pub fn params_file(&self, corner: &str) -> PathBuf {
        self.build().join("params").join(format!("{corner}.toml"))
    }

    pub fn lib_file(&self, corner: &str) -> PathBuf {
        self.build().join("lib").join(corner).join(format!("aleff_{corner}.lib"))
    }

    pub fn run_dir(&self, stage: &str, corner: &str, job: &str) -> PathBuf {
        self.build().join("run").join(stage).join(corner).join(job)
    }

    pub fn cache_dir(&self) -> PathBuf {
        self.build().join("cache")
    }

    pub fn checks_dir(&self) -> PathBuf {
        self.build().join("checks")
    }

    /// The corners named, or all of the limits file when none are.
    pub fn corners(&self, names: &[String]) -> Result<Vec<Corner>> {
        if names.is_empty() {
            return Ok(self.limits.corners.clone());
        }
        names.iter().map(|name| self.limits.corner(name).cloned()).collect()
    }

    /// Cells with a description in cells/, in the order of the limits file, calibration
    /// inverters first.
    pub fn cells(&self, names: &[String]) -> Result<Vec<CellSpec>> {
        let wanted: Vec<String> = if names.is_empty() {
            self.limits
                .cells
                .iter()
                .filter(|name| cell::path_of(&self.cells_dir(), name).is_file())
                .cloned()
                .collect()
        } else {
            for name in names {
                if !self.limits.cells.contains(name) {
                    bail!("unknown cell {name}: it is not in the library of {LIMITS_FILE}");
                }
            }
            names.to_vec()
        };
        let mut specs: Vec<CellSpec> = wanted
            .iter()
            .map(|name| cell::load(&self.cells_dir(), name))
            .collect::<Result<_>>()?;
        specs.sort_by_key(|spec| !spec.calibration);
        Ok(specs)
    }

    /// Cells of every calibration description, whether asked for or not.
    pub fn calibration_cells(&self) -> Result<Vec<CellSpec>> {
        Ok(self.cells(&[])?.into_iter().filter(|spec| spec.calibration).collect())
    }

    pub fn pending(&self) -> Result<Pending> {
        Pending::read(&self.root.join(PENDING_FILE))
    }
}

/// Rows of signoff/pending.
pub struct Pending {
    pub rows: Vec<(String, String)>,
}

impl Pending {
    pub fn read(path: &Path) -> Result<Pending> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the pending list {}", path.display()))?;
        Pending::parse(&text).with_context(|| format!("pending list {}", path.display()))
    }

    /// Rows are `KEY reason`; a row without a reason is refused.
    pub fn parse(text: &str) -> Result<Pending> {
        let mut rows = Vec::new();
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            match line.split_once(char::is_whitespace) {
                Some((key, reason)) if !reason.trim().is_empty() => {
                    rows.push((key.to_string(), reason.trim().to_string()))
                }
                _ => bail!("line {}: row {line} gives no reason", number + 1),
            }
        }
        Ok(Pending { rows })
    }

    /// Rows that hold an accuracy gate, which never waits on the list: signoff's reference
    /// medians and arc items, and our own playback and timed path. A signoff item whose own runs
    /// cannot finish stands as a row whose reason starts with `tool:`, which holds no measured
    /// miss and so is no accuracy row. Our own checks have no such rows.
    pub fn accuracy_rows(&self) -> Vec<&(String, String)> {
        self.rows
            .iter()
            .filter(|(key, reason)| {
                let parts: Vec<&str> = key.split(':').collect();
                let signoff_gate = parts.len() >= 2
                    && (parts[1] == "reference" || parts[1] == "arcs")
                    && !reason.starts_with("tool:");
                let own_gate = ["playback", "path"].contains(&parts[0])
                    || (parts[0] == "own" && parts.len() >= 2 && ["playback", "path"].contains(&parts[1]));
                signoff_gate || own_gate
            })
            .collect()
    }

    /// An arc left out of a corner's library stands as arc:CELL/CORNER/RELATED-OUTPUT.
    pub fn arc_left_out(&self, cell: &str, corner: &str, arc: &str) -> bool {
        let key = format!("arc:{cell}/{corner}/{arc}");
        self.rows.iter().any(|(row, _)| glob(row, &key))
    }

    /// A setup or hold table left out of a corner's library stands as
    /// constraint:CELL/CORNER/PIN/TIMING_TYPE/EDGE, the edge being that of the constrained pin.
    pub fn constraint_left_out(&self, cell: &str, corner: &str, pin: &str, timing_type: &str, edge: Edge) -> bool {
        let key = format!("constraint:{cell}/{corner}/{pin}/{timing_type}/{edge}");
        self.rows.iter().any(|(row, _)| glob(row, &key))
    }

    /// A cell left out of a corner's library stands as NAME:liberty:CELL/CORNER/present.
    pub fn cell_left_out(&self, cell: &str, corner: &str) -> bool {
        let key = format!("{SIGNOFF_NAME}:liberty:{cell}/{corner}/present");
        self.rows.iter().any(|(row, _)| glob(row, &key))
    }
}

/// Matches a key with `*` standing for any run of characters, as signoff reads its rows.
pub fn glob(pattern: &str, text: &str) -> bool {
    match pattern.split_once('*') {
        None => pattern == text,
        Some((head, rest)) => {
            let Some(tail) = text.strip_prefix(head) else { return false };
            (0..=tail.len()).filter(|&i| tail.is_char_boundary(i)).any(|i| glob(rest, &tail[i..]))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pending_rows_name_left_out_cells() {
        let pending = Pending::parse(
            "# comment\n\naleff:liberty:INVx1_ASAP7_75t_R/tt/present  misses by 3.1 times\naleff:mismatch  not built\n",
        )
        .unwrap();
        assert_eq!(pending.rows.len(), 2);
        assert!(pending.cell_left_out("INVx1_ASAP7_75t_R", "tt"));
        assert!(!pending.cell_left_out("INVx1_ASAP7_75t_R", "ff"));
        assert!(!pending.cell_left_out("INVx4_ASAP7_75t_R", "tt"));
    }

    #[test]
    fn pending_rows_name_left_out_arcs() {
        let pending = Pending::parse("arc:DHLx2_ASAP7_75t_R/ss/D-Q  worst 1.2 of the bound\narc:DLLx1_ASAP7_75t_R/*/CLK-Q  left out\n").unwrap();
        assert!(pending.arc_left_out("DHLx2_ASAP7_75t_R", "ss", "D-Q"));
        assert!(!pending.arc_left_out("DHLx2_ASAP7_75t_R", "ss", "CLK-Q"));
        assert!(!pending.arc_left_out("DHLx2_ASAP7_75t_R", "tt", "D-Q"));
        assert!(pending.arc_left_out("DLLx1_ASAP7_75t_R", "tt_125c", "CLK-Q"));
        assert!(!pending.cell_left_out("DHLx2_ASAP7_75t_R", "ss"));
        assert!(pending.accuracy_rows().is_empty());
    }

    #[test]
    fn pending_rows_name_left_out_constraints() {
        let pending = Pending::parse(
            "constraint:DFFHQNx1_ASAP7_75t_R/tt/D/setup_rising/fall  unseen 1.3 of the bound\n\
             constraint:ICGx2_ASAP7_75t_R/*/ENA/hold_*/rise  left out\n",
        )
        .unwrap();
        assert!(pending.constraint_left_out("DFFHQNx1_ASAP7_75t_R", "tt", "D", "setup_rising", Edge::Fall));
        assert!(!pending.constraint_left_out("DFFHQNx1_ASAP7_75t_R", "tt", "D", "setup_rising", Edge::Rise));
        assert!(!pending.constraint_left_out("DFFHQNx1_ASAP7_75t_R", "tt", "D", "hold_rising", Edge::Fall));
        assert!(!pending.constraint_left_out("DFFHQNx1_ASAP7_75t_R", "ss", "D", "setup_rising", Edge::Fall));
        assert!(pending.constraint_left_out("ICGx2_ASAP7_75t_R", "ss", "ENA", "hold_rising", Edge::Rise));
        assert!(!pending.constraint_left_out("ICGx2_ASAP7_75t_R", "ss", "ENA", "setup_rising", Edge::Rise));
        assert!(!pending.arc_left_out("DFFHQNx1_ASAP7_75t_R", "tt", "D"));
        assert!(pending.accuracy_rows().is_empty());
    }

    #[test]
    fn glob_keys() {
        assert!(glob("aleff:liberty:DFFHQNx3_ASAP7_75t_R/*/present", "aleff:liberty:DFFHQNx3_ASAP7_75t_R/tt/present"));
        assert!(!glob("aleff:liberty:DFFHQNx3_ASAP7_75t_R/*/present", "aleff:liberty:DFFHQNx1_ASAP7_75t_R/tt/present"));
        assert!(glob("*", "anything"));
        assert!(glob("a*b*c", "abc"));
        assert!(!glob("a*b*c", "acb"));
        assert!(!glob("exact", "exactly"));
        let pending = Pending::parse("aleff:liberty:INVx*_ASAP7_75t_R/*/present  left out\n").unwrap();
        assert!(pending.cell_left_out("INVx4_ASAP7_75t_R", "ss"));
        assert!(!pending.cell_left_out("DFFHQNx1_ASAP7_75t_R", "ss"));
    }

    #[test]
    fn accuracy_rows_are_found() {
        let pending = Pending::parse(
            "aleff:reference:tt  median 30 %\n\
             aleff:arcs:DFFHQNx1_ASAP7_75t_R/tt  missed\n\
             own:playback  unseen points\n\
             path  timed path\n\
             aleff:liberty:INVx1_ASAP7_75t_R/tt/present  left out with its error\n\
             aleff:faults:reseed_seconds  not built yet\n\
             unbuilt:timed_path  not built yet\n\
             aleff:referenced  not a gate\n",
        )
        .unwrap();
        let keys: Vec<&str> = pending.accuracy_rows().iter().map(|(key, _)| key.as_str()).collect();
        assert_eq!(keys, vec!["aleff:reference:tt", "aleff:arcs:DFFHQNx1_ASAP7_75t_R/tt", "own:playback", "path"]);
    }

    #[test]
    fn tool_rows_of_signoff_items_are_no_accuracy_rows() {
        let pending = Pending::parse(
            "aleff:arcs:SDFHx2_ASAP7_75t_R/tt_m40c/run  tool: signoff's own runs stop\n\
             aleff:arcs:SDFHx2_ASAP7_75t_R/tt/delay/CLK-QN/rise  missed by 1.2 of the bound; tool: no\n\
             aleff:reference:tt  tool: the median could not be read\n\
             own:playback  tool: not ours to wave through\n\
             playback  tool: nor this\n",
        )
        .unwrap();
        let keys: Vec<&str> = pending.accuracy_rows().iter().map(|(key, _)| key.as_str()).collect();
        assert_eq!(keys, vec!["aleff:arcs:SDFHx2_ASAP7_75t_R/tt/delay/CLK-QN/rise", "own:playback", "playback"]);
    }

    #[test]
    fn row_without_reason_fails() {
        assert!(Pending::parse("aleff:mismatch\n").is_err());
        assert!(Pending::parse("aleff:mismatch   \n").is_err());
        assert!(Pending::parse("aleff:mismatch  not built\n").is_ok());
    }

    #[test]
    fn missing_list_fails() {
        assert!(Pending::read(Path::new("no/such/pending")).is_err());
    }
}
