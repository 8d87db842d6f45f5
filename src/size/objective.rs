//! Normalised margins of one evaluation against the rows of the specification.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

/// A row's bound as the limits file gives it.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    /// Corners that the row names, or none for every corner.
    pub corners: Vec<String>,
}

/// Rows that one evaluation bears on.
pub const ROWS: [&str; 6] = ["pce_best_0p5mw", "pce_alls_1mw", "pce_best_2mw", "vpeak_2mw", "mode_decode", "mode_draw"];

/// The margin of one row at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Margin {
    pub row: String,
    pub corner: String,
    pub value: f64,
}

impl std::fmt::Display for Margin {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "{} at {}", self.row, self.corner)
    }
}

/// What a failed simulation scores, below any margin that a finished one gives.
pub const FAILED: f64 = -1.0;

pub fn rows(limits: &Path) -> Result<Vec<Row>> {
    #[derive(Deserialize)]
    struct Limits {
        #[serde(default)]
        spec: Vec<Entry>,
    }
    #[derive(Deserialize)]
    struct Entry {
        name: String,
        min: Option<f64>,
        max: Option<f64>,
        #[serde(default)]
        corners: Vec<String>,
    }
    let text = std::fs::read_to_string(limits).with_context(|| format!("reading {}", limits.display()))?;
    let file: Limits = toml::from_str(&text).map_err(|error| anyhow!("{}: {}", limits.display(), error.message()))?;
    ROWS.iter()
        .map(|name| {
            let entry = file.spec.iter().find(|entry| entry.name == *name).ok_or_else(|| anyhow!("{} has no row {name}", limits.display()))?;
            if entry.min.is_none() && entry.max.is_none() {
                bail!("row {name} of {} has no bound", limits.display());
            }
            Ok(Row { name: entry.name.clone(), min: entry.min, max: entry.max, corners: entry.corners.clone() })
        })
        .collect()
}

/// Supply level of each corner of a limits file, by name.
pub fn supplies(limits: &Path) -> Result<BTreeMap<String, f64>> {
    #[derive(Deserialize)]
    struct Limits {
        #[serde(default)]
        corner: Vec<Entry>,
    }
    #[derive(Deserialize)]
    struct Entry {
        name: String,
        vdd: f64,
    }
    let text = std::fs::read_to_string(limits).with_context(|| format!("reading {}", limits.display()))?;
    let file: Limits = toml::from_str(&text).map_err(|error| anyhow!("{}: {}", limits.display(), error.message()))?;
    Ok(file.corner.into_iter().map(|entry| (entry.name, entry.vdd)).collect())
}

/// Margin of a value against a row, as a fraction of the bound. A count whose
/// bound is 0 scores minus the count, and 1 when it is met.
pub fn margin(row: &Row, value: f64) -> f64 {
    let mut least = f64::INFINITY;
    if let Some(min) = row.min {
        least = least.min(if min == 0.0 { value } else { (value - min) / min.abs() });
    }
    if let Some(max) = row.max {
        let fraction = if max == 0.0 {
            if value > 0.0 {
                -value
            } else {
                1.0
            }
        } else {
            (max - value) / max.abs()
        };
        least = least.min(fraction);
    }
    least
}

/// Figures of the size and draw benches at one corner to the margin of each row
/// that the corner is named for. A figure that is missing scores as a failed row.
pub fn margins(rows: &[Row], corner: &str, figures: &BTreeMap<String, f64>) -> Vec<Margin> {
    let get = |name: &str| figures.get(name).copied();
    let greater = |a: Option<f64>, b: Option<f64>| match (a, b) {
        (Some(a), Some(b)) => Some(a.max(b)),
        (one, None) | (None, one) => one,
    };
    let both = |a: Option<f64>, b: Option<f64>| match (a, b) {
        (Some(a), Some(b)) => Some(a.max(b)),
        _ => None,
    };
    rows.iter()
        .filter(|row| row.corners.is_empty() || row.corners.iter().any(|named| named == corner))
        .map(|row| {
            let value = match row.name.as_str() {
                "pce_best_0p5mw" => get("pce_alls_0p5mw"),
                "pce_alls_1mw" => get("pce_alls_1mw"),
                "pce_best_2mw" => greater(get("pce_nspd_2mw"), get("pce_ndps_2mw")),
                // Every mode must settle for its peak to be known
                "vpeak_2mw" => both(get("vpeak_nspd_2mw"), get("vpeak_ndps_2mw")),
                "mode_decode" => get("decode_errors"),
                "mode_draw" => get("i_mode_ua"),
                _ => None,
            };
            Margin {
                row: row.name.clone(),
                corner: corner.to_string(),
                value: value.map_or(FAILED, |value| margin(row, value).max(FAILED)),
            }
        })
        .collect()
}

/// The least margin, the first of equals.
pub fn worst(margins: &[Margin]) -> Option<&Margin> {
    margins.iter().fold(None, |least: Option<&Margin>, margin| match least {
        Some(least) if least.value <= margin.value => Some(least),
        _ => Some(margin),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn limits() -> Vec<Row> {
        rows(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/rect4.limits.toml")).unwrap()
    }

    fn row(rows: &[Row], name: &str) -> Row {
        rows.iter().find(|row| row.name == name).unwrap().clone()
    }

    #[test]
    fn margins_follow_the_sense_of_each_bound() {
        let rows = limits();
        let pce = row(&rows, "pce_alls_1mw");
        let limit = pce.min.unwrap();
        assert!(margin(&pce, limit * 1.01) > 0.0);
        assert!(margin(&pce, limit * 0.99) < 0.0);
        let vpeak = row(&rows, "vpeak_2mw");
        let limit = vpeak.max.unwrap();
        assert!(margin(&vpeak, limit * 0.99) > 0.0);
        assert!(margin(&vpeak, limit * 1.01) < 0.0);
        assert!((margin(&vpeak, limit * 0.9) - 0.1).abs() < 1e-12);
        let decode = row(&rows, "mode_decode");
        assert_eq!(margin(&decode, 0.0), 1.0);
        assert_eq!(margin(&decode, 1.0), -1.0);
    }

    #[test]
    fn rows_are_judged_at_their_own_corners() {
        let rows = limits();
        let figures: BTreeMap<String, f64> = [("i_mode_ua", 5.0), ("decode_errors", 0.0)].iter().map(|(name, value)| (name.to_string(), *value)).collect();
        let hot = margins(&rows, "ff_85", &figures);
        assert!(hot.iter().any(|margin| margin.row == "mode_draw" && margin.value < 0.0));
        let typical = margins(&rows, "tt_27", &figures);
        assert!(typical.iter().all(|margin| margin.row != "mode_draw"));
    }

    #[test]
    fn missing_figures_fail_their_rows() {
        let rows = limits();
        let figures: BTreeMap<String, f64> = [("pce_nspd_2mw", 60.0), ("vpeak_nspd_2mw", 1.5)].iter().map(|(name, value)| (name.to_string(), *value)).collect();
        let found = margins(&rows, "tt_27", &figures);
        let value = |name: &str| found.iter().find(|margin| margin.row == name).unwrap().value;
        assert!(value("pce_best_2mw") > 0.0);
        assert_eq!(value("vpeak_2mw"), FAILED);
        assert_eq!(value("pce_alls_1mw"), FAILED);
        assert_eq!(value("mode_decode"), FAILED);
    }

    #[test]
    fn the_best_hybrid_and_the_higher_peak_are_taken_in_either_order() {
        let rows = limits();
        for (first, second) in [("nspd", "ndps"), ("ndps", "nspd")] {
            let figures: BTreeMap<String, f64> = [
                (format!("pce_{first}_2mw"), 40.0),
                (format!("pce_{second}_2mw"), 60.0),
                (format!("vpeak_{first}_2mw"), 1.0),
                (format!("vpeak_{second}_2mw"), 1.8),
            ]
            .into_iter()
            .collect();
            let found = margins(&rows, "tt_27", &figures);
            let value = |name: &str| found.iter().find(|margin| margin.row == name).unwrap().value;
            assert!((value("pce_best_2mw") - 0.2).abs() < 1e-12);
            assert!((value("vpeak_2mw") - (1.95 - 1.8) / 1.95).abs() < 1e-12);
        }
    }

    #[test]
    fn the_worst_margin_is_the_least_in_either_order() {
        let a = Margin { row: "a".into(), corner: "tt_27".into(), value: 0.1 };
        let b = Margin { row: "b".into(), corner: "ss_m40".into(), value: -0.2 };
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().row, "b");
        assert_eq!(worst(&[b, a]).unwrap().row, "b");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn a_limits_file_without_the_rows_fails() {
        let folder = std::env::temp_dir().join(format!("grosize-rows-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("limits.toml");
        std::fs::write(&path, "[[spec]]\nname = \"pce_alls_1mw\"\nmin = 55\n").unwrap();
        assert!(rows(&path).is_err());
        std::fs::write(&path, "[[spec]\n").unwrap();
        assert!(rows(&path).is_err());
        assert!(rows(&folder.join("none.toml")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_margin_names_its_row_and_corner() {
        let margin = Margin { row: "vpeak_2mw".to_string(), corner: "sf_m40".to_string(), value: 0.01 };
        assert_eq!(margin.to_string(), "vpeak_2mw at sf_m40");
    }
}
