pub mod corners;
pub mod header;
pub mod header_types;
pub mod lef;
pub mod models;
pub mod netlist;

pub use corners::{read_limits, Corner, Limits};
pub use header::read_header;
pub use header_types::*;
pub use lef::cell_area;
pub use models::{strip_card, DROPPED};
pub use netlist::extract_cell;

use anyhow::{bail, Context, Result};
use std::path::PathBuf;

pub const DEFAULT_PDK_ROOT: &str = "/opt/pdk";
pub const DEFAULT_FLOW_HOME: &str = "/opt/orfs/flow";

/// Where the ASAP7 kit lives: the PDK (netlist, model cards, OSDI) and the flow platform
/// (Liberty, LEF).
#[derive(Clone, Debug, PartialEq)]
pub struct Kit {
    pub pdk_root: PathBuf,
    pub flow_home: PathBuf,
}

impl Kit {
    /// Takes the roots from PDK_ROOT and FLOW_HOME, falling back to the usual install paths
    /// when a variable is unset or empty.
    pub fn from_env() -> Result<Kit> {
        let root = |variable: &str, default: &str| match std::env::var_os(variable) {
            Some(value) if !value.is_empty() => PathBuf::from(value),
            _ => PathBuf::from(default),
        };
        let kit = Kit::with_roots(
            root("PDK_ROOT", DEFAULT_PDK_ROOT),
            root("FLOW_HOME", DEFAULT_FLOW_HOME),
        );
        kit.check()?;
        Ok(kit)
    }

    pub fn with_roots(pdk_root: PathBuf, flow_home: PathBuf) -> Kit {
        Kit {
            pdk_root,
            flow_home,
        }
    }

    /// Fails unless both roots hold an asap7 folder.
    pub fn check(&self) -> Result<()> {
        let pdk = self.pdk_root.join("asap7");
        if !pdk.is_dir() {
            bail!(
                "PDK_ROOT {} has no asap7 folder ({} is missing)",
                self.pdk_root.display(),
                pdk.display()
            );
        }
        let platform = self.platform();
        if !platform.is_dir() {
            bail!(
                "FLOW_HOME {} has no asap7 platform ({} is missing)",
                self.flow_home.display(),
                platform.display()
            );
        }
        Ok(())
    }

    fn platform(&self) -> PathBuf {
        self.flow_home.join("platforms/asap7")
    }

    // kit paths
    pub fn netlist(&self) -> PathBuf {
        self.pdk_root.join("asap7/netlist/asap7sc7p5t_28_R.sp")
    }

    pub fn osdi(&self) -> PathBuf {
        self.pdk_root.join("asap7/models/osdi/bsimcmg.osdi")
    }

    pub fn lef(&self) -> PathBuf {
        self.platform().join("lef/asap7sc7p5t_28_R_1x_220121a.lef")
    }

    pub fn model_card(&self, process: &str) -> Result<PathBuf> {
        let corner = process_tag(process)?;
        Ok(self
            .pdk_root
            .join(format!("asap7/models/ngspice/7nm_{corner}.pm")))
    }

    /// The RVT Liberty file of one cell family ("SEQ" or "INVBUF") at one process.
    pub fn liberty(&self, family: &str, process: &str) -> Result<PathBuf> {
        let corner = process_tag(process)?;
        let file = match family {
            "SEQ" => format!("asap7sc7p5t_SEQ_RVT_{corner}_nldm_220123.lib"),
            "INVBUF" => format!("asap7sc7p5t_INVBUF_RVT_{corner}_nldm_220122.lib.gz"),
            _ => bail!("unknown Liberty family \"{family}\", expected SEQ or INVBUF"),
        };
        Ok(self.platform().join("lib/NLDM").join(file))
    }

    // readers
    pub fn cell_netlist(&self, cell: &str) -> Result<String> {
        let path = self.netlist();
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read kit netlist {}", path.display()))?;
        extract_cell(&text, cell).with_context(|| format!("kit netlist {}", path.display()))
    }

    /// The model card of one process with the parameters in DROPPED removed.
    pub fn stripped_card(&self, process: &str) -> Result<String> {
        let path = self.model_card(process)?;
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read model card {}", path.display()))?;
        Ok(strip_card(&text))
    }

    pub fn header(&self, family: &str, process: &str) -> Result<KitHeader> {
        read_header(&self.liberty(family, process)?)
    }

    pub fn cell_area(&self, cell: &str) -> Result<f64> {
        let path = self.lef();
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("cannot read kit LEF {}", path.display()))?;
        cell_area(&text, cell).with_context(|| format!("kit LEF {}", path.display()))
    }
}

fn process_tag(process: &str) -> Result<&'static str> {
    match process {
        "tt" => Ok("TT"),
        "ff" => Ok("FF"),
        "ss" => Ok("SS"),
        _ => bail!("unknown process \"{process}\", expected tt, ff or ss"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit")
    }

    fn partial_kit() -> Kit {
        let root = cases().join("partial");
        Kit::with_roots(root.join("pdk"), root.join("flow"))
    }

    fn message(error: anyhow::Error) -> String {
        format!("{error:#}")
    }

    // installed kit
    #[test]
    fn kit_files_exist() {
        let kit = Kit::from_env().unwrap();
        let mut paths = vec![kit.netlist(), kit.osdi(), kit.lef()];
        for process in ["tt", "ff", "ss"] {
            paths.push(kit.model_card(process).unwrap());
            paths.push(kit.liberty("SEQ", process).unwrap());
            paths.push(kit.liberty("INVBUF", process).unwrap());
        }
        for path in paths {
            assert!(path.is_file(), "missing kit file {}", path.display());
        }
    }

    #[test]
    fn path_names() {
        let kit = Kit::with_roots(PathBuf::from("/p"), PathBuf::from("/f"));
        assert_eq!(
            kit.model_card("ff").unwrap(),
            Path::new("/p/asap7/models/ngspice/7nm_FF.pm")
        );
        assert_eq!(
            kit.liberty("SEQ", "ss").unwrap(),
            Path::new("/f/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib")
        );
        assert_eq!(
            kit.liberty("INVBUF", "tt").unwrap(),
            Path::new("/f/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz")
        );
    }

    #[test]
    fn unknown_process_and_family_fail() {
        let kit = Kit::with_roots(PathBuf::from("/p"), PathBuf::from("/f"));
        let error = message(kit.model_card("fs").unwrap_err());
        assert!(error.contains("\"fs\""), "{error}");
        let error = message(kit.model_card("TT").unwrap_err());
        assert!(error.contains("\"TT\""), "{error}");
        let error = message(kit.liberty("SEQ", "").unwrap_err());
        assert!(error.contains("process"), "{error}");
        let error = message(kit.liberty("AO", "tt").unwrap_err());
        assert!(error.contains("\"AO\""), "{error}");
    }

    // roots
    #[test]
    fn missing_roots_fail() {
        let root = cases().join("partial");
        let error = message(
            Kit::with_roots(root.join("nopdk"), root.join("flow"))
                .check()
                .unwrap_err(),
        );
        assert!(
            error.contains("PDK_ROOT") && error.contains("nopdk"),
            "{error}"
        );
        let error = message(
            Kit::with_roots(root.join("pdk"), root.join("noflow"))
                .check()
                .unwrap_err(),
        );
        assert!(
            error.contains("FLOW_HOME") && error.contains("noflow"),
            "{error}"
        );
        partial_kit().check().unwrap();
    }

    // partial kit
    #[test]
    fn partial_kit_reads_what_it_has() {
        let kit = partial_kit();
        let netlist = kit.cell_netlist("TINY_ASAP7_75t_R").unwrap();
        assert!(
            netlist.contains("NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2"),
            "{netlist}"
        );
        let header = kit.header("SEQ", "tt").unwrap();
        assert_eq!(header.library, "partial_seq");
    }

    #[test]
    fn missing_kit_files_fail_naming_them() {
        let kit = partial_kit();
        let error = message(kit.stripped_card("tt").unwrap_err());
        assert!(error.contains("7nm_TT.pm"), "{error}");
        let error = message(kit.cell_area("TINY_ASAP7_75t_R").unwrap_err());
        assert!(error.contains("asap7sc7p5t_28_R_1x_220121a.lef"), "{error}");
        let error = message(kit.header("SEQ", "ff").unwrap_err());
        assert!(
            error.contains("asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib"),
            "{error}"
        );
        let error = message(kit.header("INVBUF", "tt").unwrap_err());
        assert!(
            error.contains("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"),
            "{error}"
        );
    }

    #[test]
    fn unknown_cell_in_partial_kit_fails() {
        let error = message(
            partial_kit()
                .cell_netlist("NOCELL_ASAP7_75t_R")
                .unwrap_err(),
        );
        assert!(error.contains("NOCELL_ASAP7_75t_R"), "{error}");
        assert!(error.contains("asap7sc7p5t_28_R.sp"), "{error}");
    }

    // kit readers
    #[test]
    fn kit_readers() {
        let kit = Kit::from_env().unwrap();
        assert!(kit
            .cell_netlist("INVx1_ASAP7_75t_R")
            .unwrap()
            .contains(".subckt INVx1_ASAP7_75t_R"));
        assert!(!kit.stripped_card("ss").unwrap().contains("nseg"));
        assert_eq!(kit.header("SEQ", "ff").unwrap().time_unit, "1ps");
        assert!(kit.cell_area("INVx1_ASAP7_75t_R").unwrap() > 0.0);
    }
}
