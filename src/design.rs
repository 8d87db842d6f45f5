//! The design file: target, then the sizes of the power devices.

use std::path::Path;

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::cell::mos::{Model, Mos, TransGate};
use crate::cell::{Flavour, ModeNet, PowerFet, Rect4};
use crate::hand;
use crate::kit;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    block: String,
    target: Target,
    nmos: DeviceEntry,
    pmos: DeviceEntry,
    modenet: ModeNetEntry,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Target {
    pub frequency_mhz: f64,
    pub load_ohm: f64,
    pub load_capacitance_nf: f64,
    pub input_power_min_mw: f64,
    pub input_power_max_mw: f64,
    pub conduction_angle_deg: f64,
    pub max_power_fingers: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceEntry {
    name: String,
    device: String,
    length_um: f64,
    finger_width_um: f64,
    fingers: u32,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MosEntry {
    model: Model,
    width_um: f64,
    length_um: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TransGateEntry {
    nmos: MosEntry,
    pmos: MosEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ModeNetEntry {
    name: String,
    nmos_switch: TransGateEntry,
    nmos_diode: TransGateEntry,
    pmos_switch: TransGateEntry,
    pmos_diode: MosEntry,
    enable: MosEntry,
    clear: MosEntry,
    inverter_pmos: MosEntry,
    inverter_nmos: MosEntry,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub target: Target,
    pub block: Rect4,
}

pub fn load(path: &Path) -> Result<Design> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text).with_context(|| format!("in {}", path.display()))
}

pub fn parse(text: &str) -> Result<Design> {
    let file: DesignFile = toml::from_str(text)?;
    let target = file.target;
    positive("target.frequency_mhz", target.frequency_mhz)?;
    positive("target.load_ohm", target.load_ohm)?;
    positive("target.load_capacitance_nf", target.load_capacitance_nf)?;
    positive("target.input_power_min_mw", target.input_power_min_mw)?;
    positive("target.input_power_max_mw", target.input_power_max_mw)?;
    if target.input_power_max_mw < target.input_power_min_mw {
        bail!("target.input_power_max_mw is below target.input_power_min_mw");
    }
    if !(target.conduction_angle_deg > 0.0 && target.conduction_angle_deg <= 180.0) {
        bail!("target.conduction_angle_deg must lie in (0, 180]");
    }

    let peak = hand::peak_device_current_ma(target.input_power_max_mw, target.load_ohm, target.conduction_angle_deg);
    let nmos = device("nmos", &file.nmos, peak)?;
    let pmos = device("pmos", &file.pmos, peak)?;
    if nmos.flavour.is_pmos() {
        bail!("nmos.device must be an NMOS");
    }
    if !pmos.flavour.is_pmos() {
        bail!("pmos.device must be a PMOS");
    }
    let fingers = 2 * (nmos.fingers + pmos.fingers);
    if fingers > target.max_power_fingers {
        bail!("the four power devices have {fingers} fingers, over target.max_power_fingers of {}", target.max_power_fingers);
    }
    let modenet = mode_network(&file.modenet)?;
    let block = Rect4 { name: file.block, nmos, pmos, modenet };
    Ok(Design { target, block })
}

fn device(key: &str, entry: &DeviceEntry, strap_current_ma: f64) -> Result<PowerFet> {
    let flavour = Flavour::parse(&entry.device).with_context(|| format!("{key}.device"))?;
    let fet = PowerFet {
        name: entry.name.clone(),
        flavour,
        length_nm: nanometres(&format!("{key}.length_um"), entry.length_um)?,
        finger_width_nm: nanometres(&format!("{key}.finger_width_um"), entry.finger_width_um)?,
        fingers: entry.fingers,
        strap_current_ma,
    };
    fet.check().with_context(|| format!("{key}"))?;
    Ok(fet)
}

fn mode_network(entry: &ModeNetEntry) -> Result<ModeNet> {
    let gate = |key: &str, entry: &TransGateEntry| -> Result<TransGate> {
        Ok(TransGate {
            nmos: mos(&format!("modenet.{key}.nmos"), &entry.nmos)?,
            pmos: mos(&format!("modenet.{key}.pmos"), &entry.pmos)?,
        })
    };
    let network = ModeNet {
        name: entry.name.clone(),
        nmos_switch: gate("nmos_switch", &entry.nmos_switch)?,
        nmos_diode: gate("nmos_diode", &entry.nmos_diode)?,
        pmos_switch: gate("pmos_switch", &entry.pmos_switch)?,
        pmos_diode: mos("modenet.pmos_diode", &entry.pmos_diode)?,
        enable: mos("modenet.enable", &entry.enable)?,
        clear: mos("modenet.clear", &entry.clear)?,
        inverter_pmos: mos("modenet.inverter_pmos", &entry.inverter_pmos)?,
        inverter_nmos: mos("modenet.inverter_nmos", &entry.inverter_nmos)?,
    };
    network.check()?;
    Ok(network)
}

fn mos(key: &str, entry: &MosEntry) -> Result<Mos> {
    Ok(Mos {
        model: entry.model,
        width_nm: nanometres(&format!("{key}.width_um"), entry.width_um)?,
        length_nm: nanometres(&format!("{key}.length_um"), entry.length_um)?,
    })
}

fn positive(key: &str, value: f64) -> Result<()> {
    if !(value > 0.0 && value.is_finite()) {
        bail!("{key} must be positive, not {value}");
    }
    Ok(())
}

fn nanometres(key: &str, microns: f64) -> Result<i64> {
    positive(key, microns)?;
    let nm = (microns * 1000.0).round();
    if (nm - microns * 1000.0).abs() > 1e-6 || nm as i64 % kit::GRID != 0 {
        bail!("{key} of {microns} um is off the {} nm grid", kit::GRID);
    }
    Ok(nm as i64)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
block = "rect4"
[target]
frequency_mhz = 13.56
load_ohm = 1000
load_capacitance_nf = 10
input_power_min_mw = 0.5
input_power_max_mw = 2.0
conduction_angle_deg = 90
max_power_fingers = 64
[nmos]
name = "rect4_mn"
device = "nfet_01v8_lvt"
length_um = 0.35
finger_width_um = 20
fingers = 5
[pmos]
name = "rect4_mp"
device = "pfet_01v8_lvt"
length_um = 0.35
finger_width_um = 20
fingers = 15
[modenet]
name = "modenet"
nmos_switch = { nmos = { model = "nfet_01v8", width_um = 8, length_um = 0.15 }, pmos = { model = "pfet_01v8_lvt", width_um = 16, length_um = 0.5 } }
nmos_diode = { nmos = { model = "nfet_01v8", width_um = 8, length_um = 0.15 }, pmos = { model = "pfet_01v8", width_um = 4, length_um = 0.15 } }
pmos_switch = { nmos = { model = "nfet_01v8", width_um = 16, length_um = 0.15 }, pmos = { model = "pfet_01v8", width_um = 32, length_um = 0.15 } }
pmos_diode = { model = "pfet_01v8", width_um = 16, length_um = 0.15 }
enable = { model = "pfet_01v8_lvt", width_um = 2, length_um = 0.35 }
clear = { model = "nfet_01v8", width_um = 0.42, length_um = 0.15 }
inverter_pmos = { model = "pfet_01v8", width_um = 0.84, length_um = 0.15 }
inverter_nmos = { model = "nfet_01v8", width_um = 0.42, length_um = 0.15 }
"#;

    #[test]
    fn reads_the_default_design() {
        let design = parse(GOOD).unwrap();
        assert_eq!(design.block.nmos.total_width_nm(), 100_000);
        assert_eq!(design.block.pmos.total_width_nm(), 300_000);
        assert!((design.block.nmos.strap_current_ma - 4.443).abs() < 0.001);
    }

    fn fails_naming(text: &str, key: &str) {
        let error = format!("{:#}", parse(text).unwrap_err());
        assert!(error.contains(key), "{error}");
    }

    #[test]
    fn bad_designs_fail_and_name_the_key() {
        fails_naming(&GOOD.replace("load_ohm = 1000", "load_ohm = -1000"), "target.load_ohm");
        fails_naming(&GOOD.replace("frequency_mhz = 13.56", "frequency_mhz = 0"), "target.frequency_mhz");
        fails_naming(&GOOD.replace("length_um = 0.35\nfinger_width_um = 20\nfingers = 5", "length_um = 0.30\nfinger_width_um = 20\nfingers = 5"), "nmos");
        fails_naming(&GOOD.replace("\"nfet_01v8_lvt\"", "\"nokit_nfet\""), "nmos.device");
        fails_naming(&GOOD.replace("fingers = 15", "fingers = 28"), "max_power_fingers");
        fails_naming(&GOOD.replace("finger_width_um = 20\nfingers = 5", "finger_width_um = 9.99\nfingers = 5"), "nmos");
        fails_naming(&GOOD.replace("length_um = 0.35\nfinger_width_um = 20\nfingers = 15", "length_um = 0.3502\nfinger_width_um = 20\nfingers = 15"), "pmos.length_um");
        assert!(parse(&GOOD.replace("[pmos]", "[pmos]\nspare = 1")).is_err());
        assert!(parse("block = ").is_err());
        assert!(parse(&GOOD.replace("max_power_fingers = 64\n", "")).is_err());
        fails_naming(&GOOD.replace("enable = { model = \"pfet_01v8_lvt\", width_um = 2, length_um = 0.35 }", "enable = { model = \"pfet_01v8_lvt\", width_um = 2, length_um = 0.15 }"), "modenet.enable");
        fails_naming(&GOOD.replace("clear = { model = \"nfet_01v8\"", "clear = { model = \"pfet_01v8\""), "modenet.clear");
        assert!(parse(&GOOD.replace("clear = { model = \"nfet_01v8\"", "clear = { model = \"nokit_nfet\"")).is_err());
    }

    #[test]
    fn finger_cap_is_inclusive() {
        // 2 x 5 + 2 x 27 = 64 fingers is allowed, 2 x 5 + 2 x 28 is not
        assert!(parse(&GOOD.replace("fingers = 15", "fingers = 27")).is_ok());
        assert!(parse(&GOOD.replace("fingers = 15", "fingers = 28")).is_err());
    }
}
