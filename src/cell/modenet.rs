//! ModeNet, the network that ties each power gate to its switch input or its diode node.
//!
//! Every switch and NMOS diode path is a transmission gate. The RF inputs swing a
//! diode drop past both rails in the diode modes, so each off PMOS takes its gate and
//! well from a local selector VH = max(VOUT, RFx) through a level shifter, and each
//! off NMOS takes its gate from VL = min(VSS, RFx). At start-up, with no supply, a
//! native device passes each mode pin's low level to the shifter outputs, and the
//! switch NMOS follow the RF drive through their enables.

use anyhow::Result;

use crate::cell::mos::{Mos, TransGate};
use crate::spice::Subckt;

#[derive(Clone, Debug, PartialEq)]
pub struct ModeNet {
    pub name: String,
    /// PMOS that ties a high selector to VOUT while its input is below VOUT
    pub high_select_rail: Mos,
    /// PMOS that ties a high selector to its input while the input is above VOUT
    pub high_select_input: Mos,
    /// Weak PMOS from VOUT that holds a high selector when both of the above are off
    pub high_keeper: Mos,
    /// NMOS that ties a low selector to VSS while its input is above VSS
    pub low_select_rail: Mos,
    /// NMOS that ties a low selector to its input while the input is below VSS
    pub low_select_input: Mos,
    /// Weak NMOS to VSS that holds a low selector when both of the above are off
    pub low_keeper: Mos,
    pub inverter_pmos: Mos,
    pub inverter_nmos: Mos,
    /// Cross-coupled PMOS of a level shifter, from its high selector
    pub shifter_pullup: Mos,
    /// NMOS that pulls a shifter's inverted output low while its pin is high
    pub shifter_set: Mos,
    /// NMOS that pulls a shifter's output low from the inverted pin
    pub shifter_reset: Mos,
    /// Native NMOS that passes the pin's low level to a shifter's output with no supply
    pub shifter_native: Mos,
    /// PMOS that passes the partner gate to a switch NMOS gate of G1 or G2
    pub nmos_enable: Mos,
    /// Each of the two PMOS in series that pass an RF input to a switch NMOS gate of G3 or G4
    pub pmos_enable: Mos,
    /// NMOS that holds the middle of a split enable at VSS while its pin is high
    pub enable_clamp: Mos,
    /// NMOS that clears a switch NMOS gate to its low selector
    pub clear: Mos,
    /// PMOS that passes the mode pin to a clear's gate
    pub clear_pullup: Mos,
    /// Long NMOS that holds a clear's gate at its low selector while the enable is on
    pub clear_pulldown: Mos,
    /// Switch paths of G1 and G2
    pub nmos_switch: TransGate,
    /// Diode paths of G1 and G2 to VSS
    pub nmos_diode: TransGate,
    /// Switch paths of G3 and G4
    pub pmos_switch: TransGate,
    /// Diode paths of G3 and G4 to VOUT
    pub pmos_diode: Mos,
}

/// One power gate and the nets that its paths use.
struct Gate {
    index: u32,
    net: &'static str,
    switch_input: &'static str,
    /// Selectors of the switch input
    high: &'static str,
    low: &'static str,
    /// Shifter outputs of the gate's mode pin into `high`, and the pin itself
    shifted: &'static str,
    shifted_inverse: &'static str,
    pin: &'static str,
}

const GATES: [Gate; 4] = [
    Gate { index: 1, net: "G1", switch_input: "RFN", high: "VHN", low: "VLN", shifted: "DNHN", shifted_inverse: "DNHNB", pin: "DN" },
    Gate { index: 2, net: "G2", switch_input: "RFP", high: "VHP", low: "VLP", shifted: "DNHP", shifted_inverse: "DNHPB", pin: "DN" },
    Gate { index: 3, net: "G3", switch_input: "RFN", high: "VHN", low: "VLN", shifted: "DPHN", shifted_inverse: "DPHNB", pin: "DP" },
    Gate { index: 4, net: "G4", switch_input: "RFP", high: "VHP", low: "VLP", shifted: "DPHP", shifted_inverse: "DPHPB", pin: "DP" },
];

/// Level shifters: output, inverted output, pin, inverted pin, high selector.
const SHIFTERS: [(&str, &str, &str, &str, &str); 4] = [
    ("DNHN", "DNHNB", "DN", "DNB", "VHN"),
    ("DNHP", "DNHPB", "DN", "DNB", "VHP"),
    ("DPHN", "DPHNB", "DP", "DPB", "VHN"),
    ("DPHP", "DPHPB", "DP", "DPB", "VHP"),
];

impl ModeNet {
    pub fn ports(&self) -> Vec<&'static str> {
        vec!["RFP", "RFN", "VOUT", "VSS", "DN", "DP", "G1", "G2", "G3", "G4"]
    }

    pub fn check(&self) -> Result<()> {
        self.nmos_switch.check("modenet.nmos_switch")?;
        self.nmos_diode.check("modenet.nmos_diode")?;
        self.pmos_switch.check("modenet.pmos_switch")?;
        for (role, device, pmos) in [
            ("modenet.high_select_rail", &self.high_select_rail, true),
            ("modenet.high_select_input", &self.high_select_input, true),
            ("modenet.high_keeper", &self.high_keeper, true),
            ("modenet.low_select_rail", &self.low_select_rail, false),
            ("modenet.low_select_input", &self.low_select_input, false),
            ("modenet.low_keeper", &self.low_keeper, false),
            ("modenet.inverter_pmos", &self.inverter_pmos, true),
            ("modenet.inverter_nmos", &self.inverter_nmos, false),
            ("modenet.shifter_pullup", &self.shifter_pullup, true),
            ("modenet.shifter_set", &self.shifter_set, false),
            ("modenet.shifter_reset", &self.shifter_reset, false),
            ("modenet.shifter_native", &self.shifter_native, false),
            ("modenet.nmos_enable", &self.nmos_enable, true),
            ("modenet.pmos_enable", &self.pmos_enable, true),
            ("modenet.enable_clamp", &self.enable_clamp, false),
            ("modenet.clear", &self.clear, false),
            ("modenet.clear_pullup", &self.clear_pullup, true),
            ("modenet.clear_pulldown", &self.clear_pulldown, false),
            ("modenet.pmos_diode", &self.pmos_diode, true),
        ] {
            if device.model.is_pmos() != pmos {
                anyhow::bail!("{role} must be {}", if pmos { "a PMOS" } else { "an NMOS" });
            }
            device.check(role)?;
        }
        if self.shifter_native.model != crate::cell::mos::Model::Nfet03v3Nvt {
            anyhow::bail!("modenet.shifter_native must be the native nfet_03v3_nvt, which conducts with its gate at its source");
        }
        Ok(())
    }

    pub fn schematic(&self) -> Subckt {
        let mut subckt = Subckt::new(&self.name, &self.ports());
        for device in self.devices() {
            let [drain, gate, source, bulk] = &device.nets;
            device.mos.place_in(&mut subckt, &device.name, drain, gate, source, bulk);
        }
        subckt
    }

    /// Every transistor in the order of the netlist, which the layout draws too.
    pub fn devices(&self) -> Vec<Device> {
        let mut devices = Devices(Vec::new());

        // Selectors and keepers
        for (side, input) in [("P", "RFP"), ("N", "RFN")] {
            let high = format!("VH{side}");
            let low = format!("VL{side}");
            devices.add(&format!("XH{side}1"), self.high_select_rail, [&high, input, "VOUT", &high]);
            devices.add(&format!("XH{side}2"), self.high_select_input, [&high, "VOUT", input, &high]);
            devices.add(&format!("XKH{side}"), self.high_keeper, [&high, "VSS", "VOUT", &high]);
            devices.add(&format!("XL{side}1"), self.low_select_rail, [&low, input, "VSS", "VSS"]);
            devices.add(&format!("XL{side}2"), self.low_select_input, [&low, "VSS", input, "VSS"]);
            devices.add(&format!("XKL{side}"), self.low_keeper, [&low, "VOUT", "VSS", "VSS"]);
        }

        // Mode pin inverters, powered from VOUT
        devices.add("XINP", self.inverter_pmos, ["DNB", "DN", "VOUT", "VOUT"]);
        devices.add("XINN", self.inverter_nmos, ["DNB", "DN", "VSS", "VSS"]);
        devices.add("XIP", self.inverter_pmos, ["DPB", "DP", "VOUT", "VOUT"]);
        devices.add("XIN", self.inverter_nmos, ["DPB", "DP", "VSS", "VSS"]);

        // Level shifters into the high selectors
        for (index, (output, inverse, pin, pin_inverse, high)) in SHIFTERS.iter().enumerate() {
            let number = index + 1;
            devices.add(&format!("XUA{number}"), self.shifter_pullup, [output, inverse, high, high]);
            devices.add(&format!("XUB{number}"), self.shifter_pullup, [inverse, output, high, high]);
            devices.add(&format!("XCB{number}"), self.shifter_set, [inverse, pin, "VSS", "VSS"]);
            devices.add(&format!("XCA{number}"), self.shifter_reset, [output, pin_inverse, "VSS", "VSS"]);
            devices.add(&format!("XZ{number}"), self.shifter_native, [output, "VSS", pin, "VSS"]);
        }

        // Switch NMOS gates: an enable, a clear to the low selector and the clear's gate
        for gate in &GATES {
            let number = gate.index;
            let enable = format!("NG{number}");
            let clear_gate = format!("NC{number}");
            match number {
                1 | 2 => {
                    // The partner gate follows the opposite input while DN is low and sits
                    // at VSS while it is high, so this enable never spans both inputs
                    let (partner, partner_high) = if number == 1 { ("G2", "VHP") } else { ("G1", "VHN") };
                    devices.add(&format!("XE{number}"), self.nmos_enable, [&enable, gate.pin, partner, partner_high]);
                }
                _ => {
                    // G3 and G4 follow their input late, so these enables take the opposite
                    // RF input itself, through two devices whose middle is held at VSS while
                    // the pin is high
                    let (input, input_high, input_shifted) = if number == 3 { ("RFP", "VHP", "DPHP") } else { ("RFN", "VHN", "DPHN") };
                    let middle = format!("QE{number}");
                    devices.add(&format!("XE{number}A"), self.pmos_enable, [&middle, input_shifted, input, input_high]);
                    devices.add(&format!("XE{number}B"), self.pmos_enable, [&enable, gate.pin, &middle, input_high]);
                    devices.add(&format!("XQ{number}"), self.enable_clamp, [&middle, gate.pin, "VSS", "VSS"]);
                }
            }
            devices.add(&format!("XC{number}"), self.clear, [&enable, &clear_gate, gate.low, "VSS"]);
            devices.add(&format!("XNU{number}"), self.clear_pullup, [&clear_gate, "VSS", gate.pin, "VOUT"]);
            devices.add(&format!("XND{number}"), self.clear_pulldown, [&clear_gate, &enable, gate.low, "VSS"]);
        }

        // Switch and diode paths of each gate
        for gate in &GATES {
            let number = gate.index;
            let enable = format!("NG{number}");
            let switch = format!("XS{number}");
            match number {
                1 | 2 => {
                    let clear_gate = format!("NC{number}");
                    devices.add_gate(&switch, &self.nmos_switch, (gate.net, gate.switch_input), &enable, gate.shifted, gate.high);
                    devices.add_gate(&format!("XD{number}"), &self.nmos_diode, (gate.net, "VSS"), &clear_gate, gate.shifted_inverse, gate.high);
                }
                _ => {
                    devices.add_gate(&switch, &self.pmos_switch, (gate.net, gate.switch_input), &enable, gate.shifted, gate.high);
                    devices.add(&format!("XD{number}P"), self.pmos_diode, [gate.net, gate.shifted_inverse, "VOUT", gate.high]);
                }
            }
        }
        devices.0
    }
}

/// One transistor of the network with its drain, gate, source and bulk nets.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub mos: Mos,
    pub nets: [String; 4],
}

impl Device {
    pub fn drain(&self) -> &str {
        &self.nets[0]
    }

    pub fn gate(&self) -> &str {
        &self.nets[1]
    }

    pub fn source(&self) -> &str {
        &self.nets[2]
    }

    pub fn bulk(&self) -> &str {
        &self.nets[3]
    }
}

struct Devices(Vec<Device>);

impl Devices {
    fn add(&mut self, name: &str, mos: Mos, nets: [&str; 4]) {
        self.0.push(Device { name: name.to_string(), mos, nets: nets.map(str::to_string) });
    }

    /// Both halves of a transmission gate, named NAMEN and NAMEP as TransGate::place names them.
    fn add_gate(&mut self, name: &str, gate: &TransGate, ends: (&str, &str), nmos_gate: &str, pmos_gate: &str, well: &str) {
        let (a, b) = ends;
        self.add(&format!("{name}N"), gate.nmos, [a, nmos_gate, b, "VSS"]);
        self.add(&format!("{name}P"), gate.pmos, [a, pmos_gate, b, well]);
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
        let lvt_n = |width, length| mos(Model::Nfet01v8Lvt, width, length);
        let lvt_p = |width, length| mos(Model::Pfet01v8Lvt, width, length);
        ModeNet {
            name: "modenet".to_string(),
            high_select_rail: lvt_p(8000, 350),
            high_select_input: lvt_p(24000, 500),
            high_keeper: lvt_p(420, 500),
            low_select_rail: lvt_n(1000, 150),
            low_select_input: lvt_n(4000, 150),
            low_keeper: lvt_n(420, 4000),
            inverter_pmos: mos(Model::Pfet01v8, 840, 150),
            inverter_nmos: mos(Model::Nfet01v8, 420, 150),
            shifter_pullup: lvt_p(420, 1000),
            shifter_set: lvt_n(1000, 150),
            shifter_reset: lvt_n(4000, 150),
            shifter_native: mos(Model::Nfet03v3Nvt, 8000, 500),
            nmos_enable: lvt_p(2000, 500),
            pmos_enable: lvt_p(4000, 350),
            enable_clamp: lvt_n(1000, 150),
            clear: lvt_n(1000, 150),
            clear_pullup: lvt_p(2000, 350),
            clear_pulldown: lvt_n(420, 1000),
            nmos_switch: TransGate { nmos: lvt_n(8000, 150), pmos: lvt_p(46000, 350) },
            nmos_diode: TransGate { nmos: lvt_n(8000, 150), pmos: mos(Model::Pfet01v8, 2000, 150) },
            pmos_switch: TransGate { nmos: lvt_n(16000, 150), pmos: lvt_p(44000, 500) },
            pmos_diode: lvt_p(32000, 500),
        }
    }

    fn line<'a>(text: &'a str, name: &str) -> &'a str {
        text.lines().find(|line| line.starts_with(&format!("{name} "))).unwrap_or_else(|| panic!("no {name} in\n{text}"))
    }

    /// Drain, gate, source and bulk of a device.
    fn nets<'a>(text: &'a str, name: &str) -> Vec<&'a str> {
        line(text, name).split_whitespace().skip(1).take(4).collect()
    }

    #[test]
    fn gates_follow_the_mode_table() {
        let text = sample().schematic().to_spice();
        // G1 switches to RFN and is a diode to VSS; G3 switches to RFN and is a diode to VOUT
        assert_eq!(nets(&text, "XS1N"), ["G1", "NG1", "RFN", "VSS"]);
        assert_eq!(nets(&text, "XS1P"), ["G1", "DNHN", "RFN", "VHN"]);
        assert_eq!(nets(&text, "XD1N"), ["G1", "NC1", "VSS", "VSS"]);
        assert_eq!(nets(&text, "XD1P"), ["G1", "DNHNB", "VSS", "VHN"]);
        assert_eq!(nets(&text, "XS2P"), ["G2", "DNHP", "RFP", "VHP"]);
        assert_eq!(nets(&text, "XS3N"), ["G3", "NG3", "RFN", "VSS"]);
        assert_eq!(nets(&text, "XS3P"), ["G3", "DPHN", "RFN", "VHN"]);
        assert_eq!(nets(&text, "XD3P"), ["G3", "DPHNB", "VOUT", "VHN"]);
        assert_eq!(nets(&text, "XS4P"), ["G4", "DPHP", "RFP", "VHP"]);
        assert_eq!(nets(&text, "XD4P"), ["G4", "DPHPB", "VOUT", "VHP"]);
        assert_eq!(text.matches("\nX").count(), 70);
    }

    #[test]
    fn selectors_and_shifters() {
        let text = sample().schematic().to_spice();
        assert_eq!(nets(&text, "XHP1"), ["VHP", "RFP", "VOUT", "VHP"]);
        assert_eq!(nets(&text, "XHP2"), ["VHP", "VOUT", "RFP", "VHP"]);
        assert_eq!(nets(&text, "XKHN"), ["VHN", "VSS", "VOUT", "VHN"]);
        assert_eq!(nets(&text, "XLN2"), ["VLN", "VSS", "RFN", "VSS"]);
        assert_eq!(nets(&text, "XKLP"), ["VLP", "VOUT", "VSS", "VSS"]);
        assert_eq!(nets(&text, "XUA3"), ["DPHN", "DPHNB", "VHN", "VHN"]);
        assert_eq!(nets(&text, "XCB3"), ["DPHNB", "DP", "VSS", "VSS"]);
        assert_eq!(nets(&text, "XCA3"), ["DPHN", "DPB", "VSS", "VSS"]);
        assert_eq!(nets(&text, "XZ3"), ["DPHN", "VSS", "DP", "VSS"]);
        assert!(line(&text, "XZ3").contains("sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 "));
    }

    #[test]
    fn enables_and_clears() {
        let text = sample().schematic().to_spice();
        // Each clear and its gate sit on the low selector of the switch NMOS's own input
        assert_eq!(nets(&text, "XE1"), ["NG1", "DN", "G2", "VHP"]);
        assert_eq!(nets(&text, "XC1"), ["NG1", "NC1", "VLN", "VSS"]);
        assert_eq!(nets(&text, "XNU1"), ["NC1", "VSS", "DN", "VOUT"]);
        assert_eq!(nets(&text, "XND1"), ["NC1", "NG1", "VLN", "VSS"]);
        assert_eq!(nets(&text, "XE2"), ["NG2", "DN", "G1", "VHN"]);
        assert_eq!(nets(&text, "XC2"), ["NG2", "NC2", "VLP", "VSS"]);
        assert_eq!(nets(&text, "XE3A"), ["QE3", "DPHP", "RFP", "VHP"]);
        assert_eq!(nets(&text, "XE3B"), ["NG3", "DP", "QE3", "VHP"]);
        assert_eq!(nets(&text, "XQ3"), ["QE3", "DP", "VSS", "VSS"]);
        assert_eq!(nets(&text, "XC3"), ["NG3", "NC3", "VLN", "VSS"]);
        assert_eq!(nets(&text, "XE4A"), ["QE4", "DPHN", "RFN", "VHN"]);
        assert_eq!(nets(&text, "XND4"), ["NC4", "NG4", "VLP", "VSS"]);
    }

    #[test]
    fn every_device_has_its_diffusion() {
        let text = sample().schematic().to_spice();
        for device in text.lines().filter(|line| line.starts_with('X')) {
            assert!(device.contains(" ad=") && device.contains(" ps="), "{device}");
        }
        assert!(line(&text, "XS1N").ends_with("L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57"));
    }

    #[test]
    fn wrong_device_types_fail() {
        let mut network = sample();
        assert!(network.check().is_ok());
        network.clear = mos(Model::Pfet01v8, 420, 150);
        assert!(network.check().is_err());
        let mut network = sample();
        network.pmos_enable.length_nm = 150;
        assert!(network.check().is_err());
        let mut network = sample();
        network.shifter_native = mos(Model::Nfet01v8Lvt, 8000, 500);
        assert!(network.check().is_err());
    }
}
