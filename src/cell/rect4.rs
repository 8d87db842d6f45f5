//! Rect4, the four-transistor bridge with its mode network, as a schematic.

use crate::cell::{ModeNet, PowerFet};
use crate::spice::Subckt;

#[derive(Clone, Debug, PartialEq)]
pub struct Rect4 {
    pub name: String,
    pub nmos: PowerFet,
    pub pmos: PowerFet,
    pub modenet: ModeNet,
}

/// One transistor of the block, with the nets of its drain, gate and source as seen from the top.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Probe {
    pub device: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

impl Rect4 {
    pub fn ports(&self) -> Vec<&'static str> {
        vec!["RFP", "RFN", "VOUT", "VSS", "DN", "DP"]
    }

    pub fn schematic(&self) -> Subckt {
        let mut subckt = Subckt::new(&self.name, &self.ports());
        subckt.instance("XM1", &["RFP", "G1", "VSS"], &self.nmos.name, &[]);
        subckt.instance("XM2", &["RFN", "G2", "VSS"], &self.nmos.name, &[]);
        subckt.instance("XM3", &["RFP", "G3", "VOUT", "VSS"], &self.pmos.name, &[]);
        subckt.instance("XM4", &["RFN", "G4", "VOUT", "VSS"], &self.pmos.name, &[]);
        subckt.instance(
            "XMN",
            &["RFP", "RFN", "VOUT", "VSS", "DN", "DP", "G1", "G2", "G3", "G4"],
            &self.modenet.name,
            &[],
        );
        subckt
    }

    /// Every transistor of the block, power fingers and mode network alike, for the
    /// peak device voltage. Inner nets of a cell are named INSTANCE.NET.
    pub fn probes(&self) -> Vec<Probe> {
        let cells = [self.nmos.schematic(), self.pmos.schematic(), self.modenet.schematic()];
        let mut probes = Vec::new();
        for instance in &self.schematic().instances {
            let cell = cells
                .iter()
                .find(|cell| cell.name == instance.model)
                .expect("every instance of rect4 is one of its own cells");
            let net = |inner: &str| match cell.ports.iter().position(|port| port == inner) {
                Some(index) => instance.nodes[index].clone(),
                None => format!("{}.{}", instance.name, inner),
            };
            for device in &cell.instances {
                probes.push(Probe {
                    device: format!("{}.{}", instance.name, device.name),
                    drain: net(&device.nodes[0]),
                    gate: net(&device.nodes[1]),
                    source: net(&device.nodes[2]),
                });
            }
        }
        probes
    }

    /// The probe list as ngspice control variables for the fixture, where the block is
    /// Xdut and VSS is node 0: the nets to save, and one expression a pair of terminals.
    pub fn probe_control(&self, header: &[String]) -> String {
        let probes = self.probes();
        let ports = self.ports();
        let node = |net: &str| -> Option<String> {
            if net == "VSS" {
                None
            } else if ports.contains(&net) {
                Some(format!("v({})", net.to_lowercase()))
            } else {
                Some(format!("v(xdut.{})", net.to_lowercase()))
            }
        };
        let mut saves: Vec<String> = Vec::new();
        let mut pairs: Vec<String> = Vec::new();
        for probe in &probes {
            for net in [&probe.drain, &probe.gate, &probe.source] {
                if let Some(vector) = node(net) {
                    if !saves.contains(&vector) {
                        saves.push(vector);
                    }
                }
            }
            for (a, b) in [(&probe.drain, &probe.gate), (&probe.gate, &probe.source), (&probe.drain, &probe.source)] {
                if a == b {
                    continue;
                }
                let (first, second) = if a < b { (a, b) } else { (b, a) };
                let expression = match (node(first), node(second)) {
                    (Some(x), Some(y)) => format!("{x}-{y}"),
                    (Some(x), None) | (None, Some(x)) => x,
                    (None, None) => continue,
                };
                if !pairs.contains(&expression) {
                    pairs.push(expression);
                }
            }
        }

        let mut text = String::new();
        for line in header {
            text.push_str(&format!("* {line}\n"));
        }
        text.push_str("* device, drain, gate, source\n");
        for probe in &probes {
            text.push_str(&format!("*   {} {} {} {}\n", probe.device, probe.drain, probe.gate, probe.source));
        }
        text.push_str(".control\n");
        text.push_str(&format!("set vpeak_save = ( {} )\n", saves.join(" ")));
        text.push_str(&format!("set vpeak_pairs = ( {} )\n", pairs.join(" ")));
        text.push_str(".endc\n");
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::Flavour;

    fn device(name: &str, flavour: Flavour, fingers: u32) -> PowerFet {
        PowerFet {
            name: name.to_string(),
            flavour,
            length_nm: 350,
            finger_width_nm: 20_000,
            fingers,
            strap_current_ma: 1.0,
        }
    }

    fn block() -> Rect4 {
        Rect4 {
            name: "rect4".to_string(),
            nmos: device("mn", Flavour::NfetLvt, 2),
            pmos: device("mp", Flavour::PfetLvt, 3),
            modenet: crate::cell::modenet::tests::sample(),
        }
    }

    #[test]
    fn bridge_follows_the_device_table() {
        let text = block().schematic().to_spice();
        assert!(text.starts_with(".subckt rect4 RFP RFN VOUT VSS DN DP\n"));
        assert!(text.contains("XM1 RFP G1 VSS mn\n"));
        assert!(text.contains("XM2 RFN G2 VSS mn\n"));
        assert!(text.contains("XM3 RFP G3 VOUT VSS mp\n"));
        assert!(text.contains("XM4 RFN G4 VOUT VSS mp\n"));
        assert!(text.contains("XMN RFP RFN VOUT VSS DN DP G1 G2 G3 G4 modenet\n"));
    }

    #[test]
    fn probes_cover_every_transistor() {
        let probes = block().probes();
        // 2 + 2 NMOS fingers, 3 + 3 PMOS fingers, 70 mode-network devices
        assert_eq!(probes.len(), 80);
        let first = &probes[0];
        assert_eq!((first.device.as_str(), first.drain.as_str(), first.gate.as_str(), first.source.as_str()), ("XM1.XF1", "RFP", "G1", "VSS"));
        let enable = probes.iter().find(|probe| probe.device == "XMN.XE2").unwrap();
        let text = block().probe_control(&[]);
        assert!(text.contains("v(xdut.g1)-v(rfp)"), "{text}");
        assert!(text.contains(" v(xdut.g1) "), "{text}");
        assert!(text.contains("v(dn)-v(xdut.xmn.ng2)"), "{text}");
        assert!(!text.contains("v(vss)"), "{text}");
        // Fingers on the same nets give one pair, not one a finger
        assert_eq!(text.matches(" v(xdut.g1)-v(rfp) ").count(), 1, "{text}");
        assert_eq!((enable.drain.as_str(), enable.gate.as_str(), enable.source.as_str()), ("XMN.NG2", "DN", "G1"));
    }
}
