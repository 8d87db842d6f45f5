//! Small transistors of the mode network, and transmission gates made of them.

use anyhow::{bail, Result};
use serde::Deserialize;

use crate::kit;
use crate::spice::{microns, square_microns, Subckt};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
pub enum Model {
    #[serde(rename = "nfet_01v8")]
    Nfet01v8,
    #[serde(rename = "pfet_01v8")]
    Pfet01v8,
    #[serde(rename = "nfet_01v8_lvt")]
    Nfet01v8Lvt,
    #[serde(rename = "pfet_01v8_lvt")]
    Pfet01v8Lvt,
    #[serde(rename = "nfet_03v3_nvt")]
    Nfet03v3Nvt,
}

impl Model {
    pub fn name(&self) -> &'static str {
        match self {
            Model::Nfet01v8 => "nfet_01v8",
            Model::Pfet01v8 => "pfet_01v8",
            Model::Nfet01v8Lvt => "nfet_01v8_lvt",
            Model::Pfet01v8Lvt => "pfet_01v8_lvt",
            Model::Nfet03v3Nvt => "nfet_03v3_nvt",
        }
    }

    pub fn is_pmos(&self) -> bool {
        matches!(self, Model::Pfet01v8 | Model::Pfet01v8Lvt)
    }

    /// Shortest L and narrowest W that the kit's model cards bin.
    pub fn minimum_nm(&self) -> (i64, i64) {
        match self {
            Model::Nfet01v8 | Model::Pfet01v8 | Model::Nfet01v8Lvt => (150, 420),
            Model::Pfet01v8Lvt => (350, 420),
            Model::Nfet03v3Nvt => (500, 420),
        }
    }

    /// Longest L and widest W that the kit's model cards bin.
    pub fn maximum_nm(&self) -> (i64, i64) {
        match self {
            Model::Nfet03v3Nvt => (NATIVE_MAX_LENGTH_NM, NATIVE_MAX_WIDTH_NM),
            _ => (kit::BIN_MAX_LENGTH_NM, kit::BIN_MAX_WIDTH_NM),
        }
    }
}

/// The native device's bins end at 0.9 um of L and 100 um of W.
const NATIVE_MAX_LENGTH_NM: i64 = 900;
const NATIVE_MAX_WIDTH_NM: i64 = 100_000;

/// Length of a contacted source or drain of one finger: the gate-to-contact space,
/// the contact and the diffusion's enclosure of it (licon.11, licon.1, licon.5a).
pub const DIFFUSION_LENGTH_NM: i64 = kit::LICON_SPACE_GATE + kit::LICON_SIZE + kit::DIFF_ENCLOSE_LICON;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    pub model: Model,
    pub width_nm: i64,
    pub length_nm: i64,
}

impl Mos {
    pub fn check(&self, role: &str) -> Result<()> {
        let (min_length, min_width) = self.model.minimum_nm();
        if self.length_nm < min_length {
            bail!("{role}: L of {} nm is under the {} nm of {}", self.length_nm, min_length, self.model.name());
        }
        if self.width_nm < min_width {
            bail!("{role}: W of {} nm is under the {} nm of {}", self.width_nm, min_width, self.model.name());
        }
        let (max_length, max_width) = self.model.maximum_nm();
        if self.length_nm > max_length || self.width_nm > max_width {
            bail!("{role}: {} nm by {} nm lies outside the model bins of {}", self.width_nm, self.length_nm, self.model.name());
        }
        Ok(())
    }

    /// Adds the device with its bulk on VOUT for a PMOS and on VSS for an NMOS.
    pub fn place(&self, subckt: &mut Subckt, name: &str, drain: &str, gate: &str, source: &str) {
        let bulk = if self.model.is_pmos() { "VOUT" } else { "VSS" };
        self.place_in(subckt, name, drain, gate, source, bulk);
    }

    /// Adds the device on a bulk of our choice, with the source and drain of one
    /// contacted finger. Without them the kit's junctions have no area, and at -40 C
    /// such a junction forward biased by 0.7 V passes milliamperes instead of a
    /// fraction of a microampere.
    pub fn place_in(&self, subckt: &mut Subckt, name: &str, drain: &str, gate: &str, source: &str, bulk: &str) {
        let area = square_microns(self.width_nm * DIFFUSION_LENGTH_NM);
        let perimeter = microns(2 * (self.width_nm + DIFFUSION_LENGTH_NM));
        subckt.instance(
            name,
            &[drain, gate, source, bulk],
            &format!("sky130_fd_pr__{}", self.model.name()),
            &[
                ("L", microns(self.length_nm)),
                ("W", microns(self.width_nm)),
                ("ad", area.clone()),
                ("as", area),
                ("pd", perimeter.clone()),
                ("ps", perimeter),
            ],
        );
    }
}

/// A full transmission gate: the NMOS passes the low levels and the PMOS the high ones.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TransGate {
    pub nmos: Mos,
    pub pmos: Mos,
}

impl TransGate {
    pub fn check(&self, role: &str) -> Result<()> {
        if self.nmos.model.is_pmos() || !self.pmos.model.is_pmos() {
            bail!("{role}: a transmission gate needs an NMOS and a PMOS");
        }
        self.nmos.check(&format!("{role}.nmos"))?;
        self.pmos.check(&format!("{role}.pmos"))
    }

    /// Places both halves between the two `ends`, named NAMEN and NAMEP, the PMOS on `well`.
    pub fn place(&self, subckt: &mut Subckt, name: &str, ends: (&str, &str), nmos_gate: &str, pmos_gate: &str, well: &str) {
        let (a, b) = ends;
        self.nmos.place_in(subckt, &format!("{name}N"), a, nmos_gate, b, "VSS");
        self.pmos.place_in(subckt, &format!("{name}P"), a, pmos_gate, b, well);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bulks_follow_the_device_type() {
        let mut subckt = Subckt::new("t", &["A", "B"]);
        let gate = TransGate {
            nmos: Mos { model: Model::Nfet01v8, width_nm: 1000, length_nm: 150 },
            pmos: Mos { model: Model::Pfet01v8Lvt, width_nm: 2000, length_nm: 500 },
        };
        gate.place(&mut subckt, "XS", ("A", "B"), "EN", "ENB", "VH");
        let text = subckt.to_spice();
        assert!(text.contains("XSN A EN B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57\n"), "{text}");
        assert!(text.contains("XSP A ENB B VH sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 "), "{text}");
    }

    #[test]
    fn sizes_outside_the_bins_fail() {
        let short = Mos { model: Model::Pfet01v8Lvt, width_nm: 1000, length_nm: 345 };
        assert!(short.check("x").is_err());
        let ok = Mos { model: Model::Pfet01v8Lvt, width_nm: 420, length_nm: 350 };
        assert!(ok.check("x").is_ok());
        let narrow = Mos { model: Model::Nfet01v8, width_nm: 415, length_nm: 150 };
        assert!(narrow.check("x").is_err());
        let swapped = TransGate { nmos: ok, pmos: ok };
        assert!(swapped.check("x").is_err());
        let native = Mos { model: Model::Nfet03v3Nvt, width_nm: 8000, length_nm: 500 };
        assert!(native.check("x").is_ok());
        assert!(Mos { length_nm: 495, ..native }.check("x").is_err());
        assert!(Mos { length_nm: 905, ..native }.check("x").is_err());
        assert!(Mos { width_nm: 100_005, ..native }.check("x").is_err());
    }
}
