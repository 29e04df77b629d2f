use crate::edge::Thresholds;
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

/// One `lu_table_template` or `power_lut_template` group of a kit header.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Template {
    pub group: String,
    pub name: String,
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Option<Vec<f64>>,
}

/// Header statements of a kit Liberty file, up to its first cell group.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct KitHeader {
    pub source: PathBuf,
    pub library: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub thresholds: Thresholds,
    pub slew_derate_from_library: f64,
    pub templates: Vec<Template>,
}

impl KitHeader {
    pub fn template(&self, name: &str) -> Option<&Template> {
        self.templates.iter().find(|t| t.name == name)
    }
}
