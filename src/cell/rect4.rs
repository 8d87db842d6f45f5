//! Rect4, the four-transistor bridge, as a schematic.

use crate::cell::PowerFet;
use crate::spice::Subckt;

#[derive(Clone, Debug, PartialEq)]
pub struct Rect4 {
    pub name: String,
    pub nmos: PowerFet,
    pub pmos: PowerFet,
}

impl Rect4 {
    /// Until the mode network exists, the gate nets G1 to G4 are ports of their own.
    pub fn ports(&self) -> Vec<&'static str> {
        vec!["RFP", "RFN", "VOUT", "VSS", "G1", "G2", "G3", "G4"]
    }

    pub fn schematic(&self) -> Subckt {
        let mut subckt = Subckt::new(&self.name, &self.ports());
        subckt.instance("XM1", &["RFP", "G1", "VSS"], &self.nmos.name, &[]);
        subckt.instance("XM2", &["RFN", "G2", "VSS"], &self.nmos.name, &[]);
        subckt.instance("XM3", &["RFP", "G3", "VOUT", "VSS"], &self.pmos.name, &[]);
        subckt.instance("XM4", &["RFN", "G4", "VOUT", "VSS"], &self.pmos.name, &[]);
        subckt
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Flavour;

    fn device(name: &str, flavour: Flavour) -> PowerFet {
        PowerFet {
            name: name.to_string(),
            flavour,
            length_nm: 350,
            finger_width_nm: 20_000,
            fingers: 2,
            strap_current_ma: 1.0,
        }
    }

    #[test]
    fn bridge_follows_the_device_table() {
        let block = Rect4 {
            name: "rect4".to_string(),
            nmos: device("mn", Flavour::NfetLvt),
            pmos: device("mp", Flavour::PfetLvt),
        };
        let text = block.schematic().to_spice();
        assert!(text.contains("XM1 RFP G1 VSS mn\n"));
        assert!(text.contains("XM2 RFN G2 VSS mn\n"));
        assert!(text.contains("XM3 RFP G3 VOUT VSS mp\n"));
        assert!(text.contains("XM4 RFN G4 VOUT VSS mp\n"));
    }
}
