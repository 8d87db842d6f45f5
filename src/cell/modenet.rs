//! ModeNet, the network that ties each power gate to its switch input or its diode node.
//!
//! Every switch path is a transmission gate whose PMOS is gated by the pair's mode
//! pin and whose NMOS is gated by an enable node. An enable node follows one RF input
//! through a PMOS while the mode pin is low and is cleared to VSS while it is high,
//! so the switch paths work from the RF drive alone before VOUT is up. The NMOS diode
//! paths use the other enable node for their PMOS, which keeps them off at start-up,
//! and the PMOS diode paths are gated by DP inverted from VOUT.

use anyhow::Result;

use crate::cell::mos::{Mos, TransGate};
use crate::spice::Subckt;

#[derive(Clone, Debug, PartialEq)]
pub struct ModeNet {
    pub name: String,
    /// Switch paths of G1 and G2
    pub nmos_switch: TransGate,
    /// Diode paths of G1 and G2 to VSS
    pub nmos_diode: TransGate,
    /// Switch paths of G3 and G4
    pub pmos_switch: TransGate,
    /// Diode paths of G3 and G4 to VOUT
    pub pmos_diode: Mos,
    /// PMOS that passes an RF input to an enable node
    pub enable: Mos,
    /// NMOS that holds an enable node at VSS
    pub clear: Mos,
    pub inverter_pmos: Mos,
    pub inverter_nmos: Mos,
}

/// One power gate: its switch input, the enable node of its switch NMOS, its mode pin.
struct Gate {
    index: u32,
    net: &'static str,
    switch_input: &'static str,
    enable: &'static str,
    pin: &'static str,
}

const GATES: [Gate; 4] = [
    Gate { index: 1, net: "G1", switch_input: "RFN", enable: "NG1", pin: "DN" },
    Gate { index: 2, net: "G2", switch_input: "RFP", enable: "NG2", pin: "DN" },
    Gate { index: 3, net: "G3", switch_input: "RFN", enable: "NG3", pin: "DP" },
    Gate { index: 4, net: "G4", switch_input: "RFP", enable: "NG4", pin: "DP" },
];

/// Enable nodes: the node, the RF input it follows, the mode pin that clears it.
const ENABLES: [(&str, &str, &str); 4] = [("NG1", "RFP", "DN"), ("NG2", "RFN", "DN"), ("NG3", "RFP", "DP"), ("NG4", "RFN", "DP")];

impl ModeNet {
    pub fn ports(&self) -> Vec<&'static str> {
        vec!["RFP", "RFN", "VOUT", "VSS", "DN", "DP", "G1", "G2", "G3", "G4"]
    }

    pub fn check(&self) -> Result<()> {
        self.nmos_switch.check("modenet.nmos_switch")?;
        self.nmos_diode.check("modenet.nmos_diode")?;
        self.pmos_switch.check("modenet.pmos_switch")?;
        for (role, device, pmos) in [
            ("modenet.pmos_diode", &self.pmos_diode, true),
            ("modenet.enable", &self.enable, true),
            ("modenet.clear", &self.clear, false),
            ("modenet.inverter_pmos", &self.inverter_pmos, true),
            ("modenet.inverter_nmos", &self.inverter_nmos, false),
        ] {
            if device.model.is_pmos() != pmos {
                anyhow::bail!("{role} must be {}", if pmos { "a PMOS" } else { "an NMOS" });
            }
            device.check(role)?;
        }
        Ok(())
    }

    pub fn schematic(&self) -> Subckt {
        let mut subckt = Subckt::new(&self.name, &self.ports());

        // Enable nodes
        for (index, (node, input, pin)) in ENABLES.iter().enumerate() {
            self.enable.place(&mut subckt, &format!("XE{}", index + 1), node, pin, input);
            self.clear.place(&mut subckt, &format!("XC{}", index + 1), node, pin, "VSS");
        }

        // DP inverted, powered from VOUT
        self.inverter_pmos.place(&mut subckt, "XIP", "DPB", "DP", "VOUT");
        self.inverter_nmos.place(&mut subckt, "XIN", "DPB", "DP", "VSS");

        // Switch and diode paths of each gate
        for gate in &GATES {
            let switch = format!("XS{}", gate.index);
            let diode = format!("XD{}", gate.index);
            match gate.index {
                1 | 2 => {
                    // The diode PMOS takes the enable node that follows the gate's own switch input
                    let own_input_enable = if gate.index == 1 { "NG2" } else { "NG1" };
                    self.nmos_switch.place(&mut subckt, &switch, gate.net, gate.switch_input, gate.enable, gate.pin);
                    self.nmos_diode.place(&mut subckt, &diode, gate.net, "VSS", gate.pin, own_input_enable);
                }
                _ => {
                    self.pmos_switch.place(&mut subckt, &switch, gate.net, gate.switch_input, gate.enable, gate.pin);
                    self.pmos_diode.place(&mut subckt, &format!("{diode}P"), gate.net, "DPB", "VOUT");
                }
            }
        }
        subckt
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::cell::mos::Model;

    fn mos(model: Model, width_nm: i64, length_nm: i64) -> Mos {
        Mos { model, width_nm, length_nm }
    }

    pub fn sample() -> ModeNet {
        let gate = |nmos_width, pmos_width| TransGate {
            nmos: mos(Model::Nfet01v8, nmos_width, 150),
            pmos: mos(Model::Pfet01v8, pmos_width, 150),
        };
        ModeNet {
            name: "modenet".to_string(),
            nmos_switch: TransGate { nmos: mos(Model::Nfet01v8, 8000, 150), pmos: mos(Model::Pfet01v8Lvt, 16000, 500) },
            nmos_diode: gate(8000, 4000),
            pmos_switch: gate(16000, 32000),
            pmos_diode: mos(Model::Pfet01v8, 16000, 150),
            enable: mos(Model::Pfet01v8Lvt, 2000, 350),
            clear: mos(Model::Nfet01v8, 420, 150),
            inverter_pmos: mos(Model::Pfet01v8, 840, 150),
            inverter_nmos: mos(Model::Nfet01v8, 420, 150),
        }
    }

    #[test]
    fn gates_follow_the_mode_table() {
        let text = sample().schematic().to_spice();
        // G1 switches to RFN and is a diode to VSS; G3 switches to RFN and is a diode to VOUT
        assert!(text.contains("XS1N G1 NG1 RFN VSS"), "{text}");
        assert!(text.contains("XS1P G1 DN RFN VOUT"));
        assert!(text.contains("XD1N G1 DN VSS VSS"));
        assert!(text.contains("XD1P G1 NG2 VSS VOUT"));
        assert!(text.contains("XS2N G2 NG2 RFP VSS"));
        assert!(text.contains("XD2P G2 NG1 VSS VOUT"));
        assert!(text.contains("XS3N G3 NG3 RFN VSS"));
        assert!(text.contains("XS3P G3 DP RFN VOUT"));
        assert!(text.contains("XD3P G3 DPB VOUT VOUT"));
        assert!(text.contains("XS4P G4 DP RFP VOUT"));
        assert!(text.contains("XE1 NG1 DN RFP VOUT"));
        assert!(text.contains("XC4 NG4 DP VSS VSS"));
        assert_eq!(text.matches("\nX").count(), 24);
    }

    #[test]
    fn wrong_device_types_fail() {
        let mut network = sample();
        assert!(network.check().is_ok());
        network.clear = mos(Model::Pfet01v8, 420, 150);
        assert!(network.check().is_err());
        let mut network = sample();
        network.enable.length_nm = 150;
        assert!(network.check().is_err());
    }
}
