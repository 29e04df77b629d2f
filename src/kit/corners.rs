use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeSet;
use std::path::Path;

/// Process names that have a model card in the kit.
pub const PROCESSES: [&str; 3] = ["tt", "ff", "ss"];

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    /// Set when the kit ships no Liberty for this corner, and says why.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub unlike_kit: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Limits {
    pub kind: String,
    pub kit: String,
    pub corners: Vec<Corner>,
    pub cells: Vec<String>,
}

// The file keeps corners as [[corner]] and the cell list under [library].
#[derive(Deserialize)]
struct LimitsFile {
    kind: String,
    kit: String,
    corner: Vec<Corner>,
    library: LibrarySection,
}

#[derive(Deserialize)]
struct LibrarySection {
    cells: Vec<String>,
}

pub fn read_limits(path: &Path) -> Result<Limits> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read limits file {}", path.display()))?;
    parse_limits(&text).with_context(|| format!("limits file {}", path.display()))
}

fn parse_limits(text: &str) -> Result<Limits> {
    let file: LimitsFile = toml::from_str(text)?;

    if file.kit != "asap7" {
        bail!("kit \"{}\" is not supported, only \"asap7\" is", file.kit);
    }

    if file.corner.is_empty() {
        bail!("no [[corner]] is given");
    }
    let mut names = BTreeSet::new();
    for corner in &file.corner {
        if !names.insert(corner.name.as_str()) {
            bail!("corner \"{}\" is given more than once", corner.name);
        }
        if !PROCESSES.contains(&corner.process.as_str()) {
            bail!(
                "corner \"{}\" has process \"{}\", expected one of {}",
                corner.name,
                corner.process,
                PROCESSES.join(", ")
            );
        }
        if !(corner.vdd.is_finite() && corner.vdd > 0.0) {
            bail!(
                "corner \"{}\" has vdd {} V, which must be above 0",
                corner.name,
                corner.vdd
            );
        }
        if !corner.temp.is_finite() {
            bail!(
                "corner \"{}\" has a temperature that is not a number",
                corner.name
            );
        }
    }

    if file.library.cells.is_empty() {
        bail!("[library] cells is empty");
    }
    let mut cells = BTreeSet::new();
    for cell in &file.library.cells {
        if !cells.insert(cell.as_str()) {
            bail!("cell \"{cell}\" is listed more than once");
        }
    }

    Ok(Limits {
        kind: file.kind,
        kit: file.kit,
        corners: file.corner,
        cells: file.library.cells,
    })
}

impl Limits {
    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners.iter().find(|c| c.name == name).ok_or_else(|| {
            let known: Vec<&str> = self.corners.iter().map(|c| c.name.as_str()).collect();
            anyhow::anyhow!(
                "unknown corner \"{name}\", known corners are {}",
                known.join(", ")
            )
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/kit")
            .join(name)
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    const CELLS: &str = "[library]\ncells = [\"INVx1_ASAP7_75t_R\"]\n";

    fn with_corners(corners: &str) -> String {
        format!("kind = \"models\"\nkit = \"asap7\"\n{corners}{CELLS}")
    }

    fn corner(name: &str, process: &str, vdd: &str) -> String {
        format!("[[corner]]\nname = \"{name}\"\nprocess = \"{process}\"\nvdd = {vdd}\ntemp = 25\n")
    }

    // project file
    #[test]
    fn reads_signoff_limits() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/aleff.limits.toml");
        let limits = read_limits(&path).unwrap();
        assert_eq!(limits.kit, "asap7");
        assert!(limits.cells.contains(&"DFFHQNx1_ASAP7_75t_R".to_string()));
        let tt = limits.corner("tt").unwrap();
        assert_eq!(tt.process, "tt");
        assert!(tt.unlike_kit.is_none());
        assert!(limits.corners.iter().any(|c| c.unlike_kit.is_some()));
    }

    #[test]
    fn reads_small_limits() {
        let text = with_corners(&format!(
            "{}unlike_kit = \"not shipped\"\n{}",
            corner("low", "ss", "0.5"),
            corner("high", "ff", "0.9")
        ));
        let limits = parse_limits(&text).unwrap();
        assert_eq!(limits.kind, "models");
        assert_eq!(limits.corners.len(), 2);
        assert_eq!(limits.corner("low").unwrap().vdd, 0.5);
        assert_eq!(limits.corner("low").unwrap().temp, 25.0);
        assert_eq!(
            limits.corner("low").unwrap().unlike_kit.as_deref(),
            Some("not shipped")
        );
        assert_eq!(limits.corner("high").unwrap().process, "ff");
        assert_eq!(limits.cells, vec!["INVx1_ASAP7_75t_R".to_string()]);
    }

    // kit name
    #[test]
    fn wrong_kit_fails_naming_it() {
        let path = case("limits_nokit.toml");
        let error = message(read_limits(&path).unwrap_err());
        assert!(error.contains("nokit"), "{error}");
        assert!(error.contains("limits_nokit.toml"), "{error}");
    }

    #[test]
    fn missing_limits_file_fails_naming_it() {
        let path = case("no_such_limits.toml");
        let error = message(read_limits(&path).unwrap_err());
        assert!(error.contains("no_such_limits.toml"), "{error}");
    }

    #[test]
    fn garbled_limits_fail() {
        let error =
            message(parse_limits("kind = \"models\"\nkit = \"asap7\"\n[[corner]\n").unwrap_err());
        assert!(error.contains("line 3"), "{error}");
        let error = message(parse_limits(&with_corners("")).unwrap_err());
        assert!(error.contains("corner"), "{error}");
    }

    // corner lookup
    #[test]
    fn unknown_corner_fails_listing_known() {
        let limits = read_limits(&case("limits_small.toml")).unwrap();
        let error = message(limits.corner("tt_0p65v").unwrap_err());
        assert!(error.contains("tt_0p65v"), "{error}");
        assert!(error.contains("tt") && error.contains("ss_hot"), "{error}");
    }

    // corner checks
    #[test]
    fn unknown_process_fails() {
        let error = message(parse_limits(&with_corners(&corner("fs", "fs", "0.7"))).unwrap_err());
        assert!(
            error.contains("\"fs\"") && error.contains("tt, ff, ss"),
            "{error}"
        );
        let error = message(parse_limits(&with_corners(&corner("tt", "TT", "0.7"))).unwrap_err());
        assert!(error.contains("TT"), "{error}");
    }

    #[test]
    fn duplicate_corner_fails() {
        let text = with_corners(&format!(
            "{}{}",
            corner("a", "tt", "0.7"),
            corner("a", "ss", "0.6")
        ));
        let error = message(parse_limits(&text).unwrap_err());
        assert!(error.contains("\"a\""), "{error}");
    }

    #[test]
    fn vdd_must_be_positive() {
        assert!(parse_limits(&with_corners(&corner("a", "tt", "1e-9"))).is_ok());
        let error = message(parse_limits(&with_corners(&corner("a", "tt", "0.0"))).unwrap_err());
        assert!(error.contains("vdd"), "{error}");
        assert!(parse_limits(&with_corners(&corner("a", "tt", "-0.7"))).is_err());
        assert!(parse_limits(&with_corners(&corner("a", "tt", "nan"))).is_err());
    }

    #[test]
    fn misspelled_corner_key_fails() {
        let text = with_corners(
            "[[corner]]\nname = \"a\"\nprocess = \"tt\"\nvdd = 0.7\ntemp = 25\nunlike_kt = \"x\"\n",
        );
        let error = message(parse_limits(&text).unwrap_err());
        assert!(error.contains("unlike_kt"), "{error}");
    }

    // cell list
    #[test]
    fn cell_list_checks() {
        let base = "kind = \"models\"\nkit = \"asap7\"\n[[corner]]\nname = \"a\"\nprocess = \"tt\"\nvdd = 0.7\ntemp = 25\n";
        let error = message(parse_limits(&format!("{base}[library]\ncells = []\n")).unwrap_err());
        assert!(error.contains("empty"), "{error}");
        let error = message(
            parse_limits(&format!("{base}[library]\ncells = [\"X\", \"Y\", \"X\"]\n")).unwrap_err(),
        );
        assert!(error.contains("\"X\""), "{error}");
        let error = message(parse_limits(base).unwrap_err());
        assert!(error.contains("library"), "{error}");
    }
}
