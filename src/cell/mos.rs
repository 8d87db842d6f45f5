//! Small transistors of the mode network, and transmission gates made of them.

use anyhow::{bail, Result};
use serde::Deserialize;

use crate::kit;
use crate::spice::{microns, Subckt};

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
}

impl Model {
    pub fn name(&self) -> &'static str {
        match self {
            Model::Nfet01v8 => "nfet_01v8",
            Model::Pfet01v8 => "pfet_01v8",
            Model::Nfet01v8Lvt => "nfet_01v8_lvt",
            Model::Pfet01v8Lvt => "pfet_01v8_lvt",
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
        }
    }
}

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
        if self.length_nm > kit::BIN_MAX_LENGTH_NM || self.width_nm > kit::BIN_MAX_WIDTH_NM {
            bail!("{role}: {} nm by {} nm lies outside the model bins of {}", self.width_nm, self.length_nm, self.model.name());
        }
        Ok(())
    }

    /// Adds the device, its bulk on VOUT for a PMOS and on VSS for an NMOS.
    pub fn place(&self, subckt: &mut Subckt, name: &str, drain: &str, gate: &str, source: &str) {
        let bulk = if self.model.is_pmos() { "VOUT" } else { "VSS" };
        subckt.instance(
            name,
            &[drain, gate, source, bulk],
            &format!("sky130_fd_pr__{}", self.model.name()),
            &[("L", microns(self.length_nm)), ("W", microns(self.width_nm))],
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

    /// Places both halves between `a` and `b`, named NAME_N and NAME_P.
    pub fn place(&self, subckt: &mut Subckt, name: &str, a: &str, b: &str, nmos_gate: &str, pmos_gate: &str) {
        self.nmos.place(subckt, &format!("{name}N"), a, nmos_gate, b);
        self.pmos.place(subckt, &format!("{name}P"), a, pmos_gate, b);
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
        gate.place(&mut subckt, "XS", "A", "B", "EN", "ENB");
        let text = subckt.to_spice();
        assert!(text.contains("XSN A EN B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1\n"), "{text}");
        assert!(text.contains("XSP A ENB B VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2\n"), "{text}");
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
    }
}
