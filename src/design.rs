//! The design file: target, then the sizes of the power devices.

use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;

use crate::cell::mos::{Model, Mos, TransGate};
use crate::cell::{Flavour, ModeNet, PowerFet, Rect4};
use crate::hand;
use crate::kit;
use crate::spice;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DesignFile {
    block: String,
    /// Specification table whose area row bounds the design, relative to the design file
    limits: PathBuf,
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
    high_select_rail: MosEntry,
    high_select_input: MosEntry,
    high_keeper: MosEntry,
    low_select_rail: MosEntry,
    low_select_input: MosEntry,
    low_keeper: MosEntry,
    inverter_pmos: MosEntry,
    inverter_nmos: MosEntry,
    shifter_pullup: MosEntry,
    shifter_set: MosEntry,
    shifter_reset: MosEntry,
    shifter_native: MosEntry,
    nmos_enable: MosEntry,
    pmos_enable: MosEntry,
    enable_clamp: MosEntry,
    clear: MosEntry,
    clear_pullup: MosEntry,
    clear_pulldown: MosEntry,
    nmos_switch: TransGateEntry,
    nmos_diode: TransGateEntry,
    pmos_switch: TransGateEntry,
    pmos_diode: MosEntry,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Design {
    pub target: Target,
    pub block: Rect4,
    /// Largest area of the block, from the specification's area row.
    pub area_limit_um2: f64,
}

/// Most fingers that the four power devices may have together. Every finger is a
/// device of its own in the extracted netlist, and the benches' cost grows with them.
pub const MAX_POWER_FINGERS: u32 = 64;

pub fn load(path: &Path) -> Result<Design> {
    let bytes = std::fs::read(path).with_context(|| format!("reading {}", path.display()))?;
    let text = String::from_utf8(bytes).map_err(|error| {
        let (line, column) = line_and_column(&String::from_utf8_lossy(error.as_bytes()), error.utf8_error().valid_up_to());
        anyhow!("{}: line {line}, column {column}: the file is not UTF-8 text", path.display())
    })?;
    let base = path.parent().unwrap_or(Path::new(""));
    parse(&text, base).with_context(|| path.display().to_string())
}

/// Reads a design whose relative paths start at `base`, the folder of the design file.
pub fn parse(text: &str, base: &Path) -> Result<Design> {
    let file: DesignFile = toml::from_str(text).map_err(|error| toml_error(text, &error))?;

    // Names come first, because they become file and subcircuit names
    cell_name("block", &file.block)?;
    cell_name("nmos.name", &file.nmos.name)?;
    cell_name("pmos.name", &file.pmos.name)?;
    cell_name("modenet.name", &file.modenet.name)?;
    let names = [("block", &file.block), ("nmos.name", &file.nmos.name), ("pmos.name", &file.pmos.name), ("modenet.name", &file.modenet.name)];
    for (index, (key, name)) in names.iter().enumerate() {
        if let Some((other, _)) = names[..index].iter().find(|(_, earlier)| earlier == name) {
            bail!("{key} {name:?} is already the name of {other}; every cell needs a name of its own");
        }
    }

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
        bail!("target.conduction_angle_deg must lie in (0, 180], not {}", target.conduction_angle_deg);
    }
    if target.max_power_fingers == 0 || target.max_power_fingers > MAX_POWER_FINGERS {
        bail!("target.max_power_fingers of {} must lie from 1 to {MAX_POWER_FINGERS}", target.max_power_fingers);
    }

    // Finger counts before any size is multiplied by them
    let total_fingers = 2 * (u64::from(file.nmos.fingers) + u64::from(file.pmos.fingers));
    for (key, entry) in [("nmos", &file.nmos), ("pmos", &file.pmos)] {
        if entry.fingers == 0 {
            bail!("{key}.fingers must be at least 1");
        }
    }
    if total_fingers > u64::from(target.max_power_fingers) {
        bail!(
            "nmos.fingers and pmos.fingers give the four power devices {total_fingers} fingers, over target.max_power_fingers of {}",
            target.max_power_fingers
        );
    }

    let limits = base.join(&file.limits);
    let area_limit_um2 = area_limit(&limits, &file.block).with_context(|| format!("limits {}", limits.display()))?;

    let peak = hand::peak_device_current_ma(target.input_power_max_mw, target.load_ohm, target.conduction_angle_deg);
    let nmos = device("nmos", &file.nmos, peak)?;
    let pmos = device("pmos", &file.pmos, peak)?;
    if nmos.flavour.is_pmos() {
        bail!("nmos.device must be an NMOS");
    }
    if !pmos.flavour.is_pmos() {
        bail!("pmos.device must be a PMOS");
    }

    // Area of the power devices alone, before any geometry is drawn
    let power_area_um2 = 2.0 * (nmos.outline_area_um2() + pmos.outline_area_um2());
    if power_area_um2 > area_limit_um2 {
        bail!("the four power devices take {power_area_um2:.0} um2, over the area limit of {area_limit_um2} um2");
    }
    for (key, fet) in [("nmos", &nmos), ("pmos", &pmos)] {
        fet.layout().with_context(|| key.to_string())?;
    }

    let modenet = mode_network(&file.modenet)?;
    let block = Rect4 { name: file.block, nmos, pmos, modenet };
    Ok(Design { target, block, area_limit_um2 })
}

/// The largest area that the specification table gives for `block`, in um2.
fn area_limit(path: &Path, block: &str) -> Result<f64> {
    #[derive(Deserialize)]
    struct Limits {
        #[serde(default)]
        spec: Vec<Row>,
    }
    #[derive(Deserialize)]
    struct Row {
        figure: String,
        max: Option<f64>,
    }
    let text = std::fs::read_to_string(path).context("cannot be read")?;
    let limits: Limits = toml::from_str(&text).map_err(|error| toml_error(&text, &error))?;
    let figure = format!("{block}.area_um2");
    let rows: Vec<f64> = limits.spec.iter().filter(|row| row.figure == figure).filter_map(|row| row.max).collect();
    match rows.iter().copied().reduce(f64::min) {
        Some(max) if max > 0.0 && max.is_finite() => Ok(max),
        Some(max) => bail!("the row of {figure} has a bad max of {max}"),
        None => bail!("no row bounds {figure} with a max"),
    }
}

fn device(key: &str, entry: &DeviceEntry, strap_current_ma: f64) -> Result<PowerFet> {
    let flavour = Flavour::parse(&entry.device).with_context(|| format!("{key}.device"))?;
    let fet = PowerFet {
        name: entry.name.clone(),
        flavour,
        length_nm: nanometres(&format!("{key}.length_um"), entry.length_um, kit::LVT_MIN_LENGTH_NM, kit::BIN_MAX_LENGTH_NM)?,
        finger_width_nm: nanometres(
            &format!("{key}.finger_width_um"),
            entry.finger_width_um,
            crate::cell::power_fet::MIN_FINGER_WIDTH_NM,
            kit::BIN_MAX_WIDTH_NM,
        )?,
        fingers: entry.fingers,
        strap_current_ma,
    };
    fet.check().with_context(|| key.to_string())?;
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
        high_select_rail: mos("modenet.high_select_rail", &entry.high_select_rail)?,
        high_select_input: mos("modenet.high_select_input", &entry.high_select_input)?,
        high_keeper: mos("modenet.high_keeper", &entry.high_keeper)?,
        low_select_rail: mos("modenet.low_select_rail", &entry.low_select_rail)?,
        low_select_input: mos("modenet.low_select_input", &entry.low_select_input)?,
        low_keeper: mos("modenet.low_keeper", &entry.low_keeper)?,
        inverter_pmos: mos("modenet.inverter_pmos", &entry.inverter_pmos)?,
        inverter_nmos: mos("modenet.inverter_nmos", &entry.inverter_nmos)?,
        shifter_pullup: mos("modenet.shifter_pullup", &entry.shifter_pullup)?,
        shifter_set: mos("modenet.shifter_set", &entry.shifter_set)?,
        shifter_reset: mos("modenet.shifter_reset", &entry.shifter_reset)?,
        shifter_native: mos("modenet.shifter_native", &entry.shifter_native)?,
        nmos_enable: mos("modenet.nmos_enable", &entry.nmos_enable)?,
        pmos_enable: mos("modenet.pmos_enable", &entry.pmos_enable)?,
        enable_clamp: mos("modenet.enable_clamp", &entry.enable_clamp)?,
        clear: mos("modenet.clear", &entry.clear)?,
        clear_pullup: mos("modenet.clear_pullup", &entry.clear_pullup)?,
        clear_pulldown: mos("modenet.clear_pulldown", &entry.clear_pulldown)?,
        nmos_switch: gate("nmos_switch", &entry.nmos_switch)?,
        nmos_diode: gate("nmos_diode", &entry.nmos_diode)?,
        pmos_switch: gate("pmos_switch", &entry.pmos_switch)?,
        pmos_diode: mos("modenet.pmos_diode", &entry.pmos_diode)?,
    };
    network.check()?;
    Ok(network)
}

fn mos(key: &str, entry: &MosEntry) -> Result<Mos> {
    let (min_length, min_width) = entry.model.minimum_nm();
    let (max_length, max_width) = entry.model.maximum_nm();
    Ok(Mos {
        model: entry.model,
        width_nm: nanometres(&format!("{key}.width_um"), entry.width_um, min_width, max_width)?,
        length_nm: nanometres(&format!("{key}.length_um"), entry.length_um, min_length, max_length)?,
    })
}

/// A cell name becomes a file name, a subcircuit and a LEF macro, so it is a plain identifier.
fn cell_name(key: &str, name: &str) -> Result<()> {
    let mut characters = name.chars();
    let starts_well = characters.next().is_some_and(|first| first.is_ascii_alphabetic());
    if !starts_well || !characters.all(|character| character.is_ascii_alphanumeric() || character == '_') {
        bail!("{key} {name:?} must be a letter followed by letters, digits or underscores");
    }
    if name.len() > 64 {
        bail!("{key} {name:?} is longer than 64 characters");
    }
    if name.to_ascii_lowercase().starts_with("sky130") {
        bail!("{key} {name:?} could be taken for a cell of the kit");
    }
    Ok(())
}

fn positive(key: &str, value: f64) -> Result<()> {
    if !(value > 0.0 && value.is_finite()) {
        bail!("{key} must be positive, not {value}");
    }
    Ok(())
}

/// A length in um as nm on the grid, inside `min_nm` to `max_nm`.
fn nanometres(key: &str, microns: f64, min_nm: i64, max_nm: i64) -> Result<i64> {
    positive(key, microns)?;
    let nm = microns * 1000.0;
    if nm < min_nm as f64 - 1e-6 || nm > max_nm as f64 + 1e-6 {
        bail!("{key} of {microns} um lies outside {} to {} um", spice::microns(min_nm), spice::microns(max_nm));
    }
    let rounded = nm.round();
    if (rounded - nm).abs() > 1e-6 || rounded as i64 % kit::GRID != 0 {
        bail!("{key} of {microns} um is off the {} nm grid", kit::GRID);
    }
    Ok(rounded as i64)
}

/// One line for a TOML error: where it is and what is wrong.
fn toml_error(text: &str, error: &toml::de::Error) -> anyhow::Error {
    let message = error.message().trim().replace('\n', ", ");
    match error.span() {
        Some(span) => {
            let (line, column) = line_and_column(text, span.start);
            // A syntax error comes with no message, so we name what lies at its place
            let cause = if message.is_empty() { syntax_cause(text, span.start) } else { message };
            anyhow!("line {line}, column {column}: {cause}")
        }
        None if message.is_empty() => anyhow!("the file is not valid TOML"),
        None => anyhow!("{message}"),
    }
}

fn syntax_cause(text: &str, offset: usize) -> String {
    let rest = text.get(offset..).unwrap_or("");
    match rest.chars().next() {
        _ if rest.trim().is_empty() => "the file ends inside a value or table, so it may be cut short".to_string(),
        Some(character) if character.is_control() && character != '\n' && character != '\t' => {
            format!("control character U+{:04X} is not allowed in TOML", character as u32)
        }
        _ => {
            let snippet: String = rest.chars().take_while(|&character| character != '\n').take(24).collect();
            format!("TOML cannot read {snippet:?} here")
        }
    }
}

/// Line and column, both from 1, of a byte offset.
fn line_and_column(text: &str, offset: usize) -> (usize, usize) {
    let before = &text.as_bytes()[..offset.min(text.len())];
    let line = before.iter().filter(|&&byte| byte == b'\n').count() + 1;
    let line_start = before.iter().rposition(|&byte| byte == b'\n').map_or(0, |newline| newline + 1);
    let column = String::from_utf8_lossy(&before[line_start..]).chars().count() + 1;
    (line, column)
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
block = "rect4"
limits = "../signoff/rect4.limits.toml"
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
high_select_rail = { model = "pfet_01v8_lvt", width_um = 8, length_um = 0.35 }
high_select_input = { model = "pfet_01v8_lvt", width_um = 24, length_um = 0.5 }
high_keeper = { model = "pfet_01v8_lvt", width_um = 0.42, length_um = 0.5 }
low_select_rail = { model = "nfet_01v8_lvt", width_um = 1, length_um = 0.15 }
low_select_input = { model = "nfet_01v8_lvt", width_um = 4, length_um = 0.15 }
low_keeper = { model = "nfet_01v8_lvt", width_um = 0.42, length_um = 4 }
inverter_pmos = { model = "pfet_01v8", width_um = 0.84, length_um = 0.15 }
inverter_nmos = { model = "nfet_01v8", width_um = 0.42, length_um = 0.15 }
shifter_pullup = { model = "pfet_01v8_lvt", width_um = 0.42, length_um = 1 }
shifter_set = { model = "nfet_01v8_lvt", width_um = 1, length_um = 0.15 }
shifter_reset = { model = "nfet_01v8_lvt", width_um = 4, length_um = 0.15 }
shifter_native = { model = "nfet_03v3_nvt", width_um = 8, length_um = 0.5 }
nmos_enable = { model = "pfet_01v8_lvt", width_um = 2, length_um = 0.5 }
pmos_enable = { model = "pfet_01v8_lvt", width_um = 4, length_um = 0.35 }
enable_clamp = { model = "nfet_01v8_lvt", width_um = 1, length_um = 0.15 }
clear = { model = "nfet_01v8_lvt", width_um = 1, length_um = 0.15 }
clear_pullup = { model = "pfet_01v8_lvt", width_um = 2, length_um = 0.35 }
clear_pulldown = { model = "nfet_01v8_lvt", width_um = 0.42, length_um = 1 }
nmos_switch = { nmos = { model = "nfet_01v8_lvt", width_um = 8, length_um = 0.15 }, pmos = { model = "pfet_01v8_lvt", width_um = 46, length_um = 0.35 } }
nmos_diode = { nmos = { model = "nfet_01v8_lvt", width_um = 8, length_um = 0.15 }, pmos = { model = "pfet_01v8", width_um = 2, length_um = 0.15 } }
pmos_switch = { nmos = { model = "nfet_01v8_lvt", width_um = 16, length_um = 0.15 }, pmos = { model = "pfet_01v8_lvt", width_um = 44, length_um = 0.5 } }
pmos_diode = { model = "pfet_01v8_lvt", width_um = 32, length_um = 0.5 }
"#;

    fn parse(text: &str) -> Result<Design> {
        super::parse(text, &Path::new(env!("CARGO_MANIFEST_DIR")).join("designs"))
    }

    #[test]
    fn reads_the_default_design() {
        let design = parse(GOOD).unwrap();
        assert_eq!(design.area_limit_um2, 20_000.0);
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
        fails_naming(&GOOD.replace("device = \"nfet_01v8_lvt\"", "device = \"nokit_nfet\""), "nmos.device");
        fails_naming(&GOOD.replace("fingers = 15", "fingers = 28"), "max_power_fingers");
        fails_naming(&GOOD.replace("finger_width_um = 20\nfingers = 5", "finger_width_um = 9.99\nfingers = 5"), "nmos");
        fails_naming(&GOOD.replace("length_um = 0.35\nfinger_width_um = 20\nfingers = 15", "length_um = 0.3502\nfinger_width_um = 20\nfingers = 15"), "pmos.length_um");
        assert!(parse(&GOOD.replace("[pmos]", "[pmos]\nspare = 1")).is_err());
        assert!(parse("block = ").is_err());
        assert!(parse(&GOOD.replace("max_power_fingers = 64\n", "")).is_err());
        fails_naming(&GOOD.replace("pmos_enable = { model = \"pfet_01v8_lvt\", width_um = 4, length_um = 0.35 }", "pmos_enable = { model = \"pfet_01v8_lvt\", width_um = 4, length_um = 0.15 }"), "modenet.pmos_enable");
        fails_naming(&GOOD.replace("\nclear = { model = \"nfet_01v8_lvt\"", "\nclear = { model = \"pfet_01v8_lvt\""), "modenet.clear");
        assert!(parse(&GOOD.replace("\nclear = { model = \"nfet_01v8_lvt\"", "\nclear = { model = \"nokit_nfet\"")).is_err());
        fails_naming(&GOOD.replace("model = \"nfet_03v3_nvt\", width_um = 8, length_um = 0.5", "model = \"nfet_03v3_nvt\", width_um = 8, length_um = 1"), "modenet.shifter_native.length_um");
    }

    #[test]
    fn syntax_errors_name_their_cause() {
        let error = format!("{:#}", parse("block = \"a\"\n# x\u{1} y\n").unwrap_err());
        assert_eq!(error, "line 2, column 4: control character U+0001 is not allowed in TOML");
        let error = format!("{:#}", parse("block = \"a\"\n[target]\nload_ohm = ").unwrap_err());
        assert!(error.starts_with("line 3, column ") && error.contains("cut short"), "{error}");
        let error = format!("{:#}", parse("block = \"a\"\nload = 1 2\n").unwrap_err());
        assert_eq!(error, "line 2, column 10: expected newline, `#`");
        let error = format!("{:#}", parse(&GOOD.replace("max_power_fingers = 64\n", "")).unwrap_err());
        assert!(error.contains("max_power_fingers"), "{error}");
    }

    #[test]
    fn line_and_column_count_from_one() {
        assert_eq!(line_and_column("ab\ncd", 0), (1, 1));
        assert_eq!(line_and_column("ab\ncd", 4), (2, 2));
        assert_eq!(line_and_column("\u{e9}b", 2), (1, 2));
    }

    #[test]
    fn finger_cap_is_inclusive() {
        // 2 x 5 + 2 x 27 = 64 fingers is allowed, 2 x 5 + 2 x 28 is not
        assert!(parse(&GOOD.replace("fingers = 15", "fingers = 27")).is_ok());
        assert!(parse(&GOOD.replace("fingers = 15", "fingers = 28")).is_err());
    }
}
