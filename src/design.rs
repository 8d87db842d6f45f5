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
    /// Search space of `grosize size`, read by hand so that every error names its key
    #[serde(default)]
    size: Option<toml::Value>,
    /// What `grosize size` wrote into a sized copy of the design: read, never used
    #[serde(default)]
    sized: Option<toml::Value>,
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
    /// The specification table, joined to the folder of the design file.
    pub limits: PathBuf,
    /// Search space of `grosize size`, when the design has a [size] table.
    pub size: Option<Size>,
}

/// The [size] table: budget of the search, its corners, and the bounds of every size
/// that it may pick. The bounds are those of a continuous search and need not lie on
/// the 5 nm grid; the sizes of the [nmos] and [pmos] tables need not lie inside them.
#[derive(Clone, Debug, PartialEq)]
pub struct Size {
    /// Simulated designs that a search may spend, at least `swarm`
    pub evaluations: u32,
    /// Designs of one generation, at least 2
    pub swarm: u32,
    pub seed: u64,
    /// Corners that every candidate is judged at, from the [[corner]] tables of the limits file
    pub corners: Vec<Corner>,
    /// Corner of the first screening of a candidate
    pub start_corner: Corner,
    /// Total width of one NMOS power device, all fingers together
    pub nmos_width_um: Range,
    /// Total width of one PMOS power device, all fingers together
    pub pmos_width_um: Range,
    pub nmos_length_um: Range,
    pub pmos_length_um: Range,
    /// Width of one finger, shared by both power devices
    pub finger_width_um: Range,
    /// Multiplies the widths of the switch gates modenet.nmos_switch and modenet.pmos_switch
    pub switch_scale: Range,
    /// Multiplies the widths of modenet.nmos_diode and modenet.pmos_diode
    pub diode_scale: Range,
    /// Multiplies the widths of modenet.high_select_rail, high_select_input, low_select_rail and low_select_input
    pub selector_scale: Range,
}

/// Closed interval `min..=max`, with `0 < min <= max`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Range {
    pub min: f64,
    pub max: f64,
}

/// One [[corner]] of a limits file.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    /// One of tt ss ff sf fs
    pub process: String,
    /// Temperature in degrees C
    pub temp: f64,
}

/// Process corners of the kit's models.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

/// Largest of the pass-device scales of [size].
pub const MAX_SCALE: f64 = 4.0;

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

    let size = match &file.size {
        Some(table) => Some(size(table, &target, &limits, &file.nmos.device, &file.pmos.device)?),
        None => None,
    };
    if let Some(sized) = &file.sized {
        if !sized.is_table() {
            bail!("sized must be a table, not {}", kind(sized));
        }
    }

    let modenet = mode_network(&file.modenet)?;
    let block = Rect4 { name: file.block, nmos, pmos, modenet };
    Ok(Design { target, block, area_limit_um2, limits, size })
}

/// Every [[corner]] of a limits file, in the order of the file.
pub fn corners(limits: &Path) -> Result<Vec<Corner>> {
    let file = limits.display();
    let text = std::fs::read_to_string(limits).with_context(|| format!("{file} cannot be read"))?;
    let table: toml::Table = toml::from_str(&text).map_err(|error| toml_error(&text, &error)).with_context(|| file.to_string())?;
    let Some(entries) = table.get("corner") else {
        return Ok(Vec::new());
    };
    let Some(entries) = entries.as_array() else {
        bail!("{file}: corner must be an array of [[corner]] tables, not {}", kind(entries));
    };
    let mut corners: Vec<Corner> = Vec::new();
    for (index, entry) in entries.iter().enumerate() {
        let place = format!("{file}: [[corner]] number {}", index + 1);
        let Some(entry) = entry.as_table() else {
            bail!("{place} must be a table, not {}", kind(entry));
        };
        let text_of = |key: &str| -> Result<String> {
            match entry.get(key) {
                Some(toml::Value::String(value)) => Ok(value.clone()),
                Some(other) => bail!("{place}: corner.{key} must be a string, not {}", kind(other)),
                None => bail!("{place}: corner.{key} is missing"),
            }
        };
        let name = text_of("name")?;
        cell_name(&format!("{place}: corner.name"), &name)?;
        if corners.iter().any(|corner| corner.name == name) {
            bail!("{place}: corner.name {name:?} is already the name of an earlier corner");
        }
        let process = text_of("process")?;
        if !PROCESSES.contains(&process.as_str()) {
            bail!("{place} ({name}): corner.process {process:?} must be one of {}", PROCESSES.join(" "));
        }
        let temp = match entry.get("temp") {
            Some(toml::Value::Integer(value)) => *value as f64,
            Some(toml::Value::Float(value)) if value.is_finite() => *value,
            Some(other) => bail!("{place} ({name}): corner.temp must be a finite number, not {}", kind(other)),
            None => bail!("{place} ({name}): corner.temp is missing"),
        };
        corners.push(Corner { name, process, temp });
    }
    Ok(corners)
}

/// Reads and checks the [size] table against the target, the limits file and the power devices.
fn size(value: &toml::Value, target: &Target, limits: &Path, nmos_device: &str, pmos_device: &str) -> Result<Size> {
    const KEYS: [&str; 13] = [
        "evaluations",
        "swarm",
        "seed",
        "corners",
        "start_corner",
        "nmos_width_um",
        "pmos_width_um",
        "nmos_length_um",
        "pmos_length_um",
        "finger_width_um",
        "switch_scale",
        "diode_scale",
        "selector_scale",
    ];
    let Some(table) = value.as_table() else {
        bail!("size must be a table, not {}", kind(value));
    };
    if let Some(unknown) = table.keys().find(|key| !KEYS.contains(&key.as_str())) {
        bail!("size.{unknown} is not a key of [size], which holds {}", KEYS.join(" "));
    }
    let get = |key: &str| -> Result<&toml::Value> { table.get(key).ok_or_else(|| anyhow!("size.{key} is missing")) };
    let whole = |key: &str, min: i64, max: i64| -> Result<i64> {
        match get(key)? {
            toml::Value::Integer(value) if (min..=max).contains(value) => Ok(*value),
            toml::Value::Integer(value) if *value < min => bail!("size.{key} of {value} must be at least {min}"),
            toml::Value::Integer(value) => bail!("size.{key} of {value} must be at most {max}"),
            other => bail!("size.{key} must be a whole number, not {}", kind(other)),
        }
    };
    let range = |key: &str| -> Result<Range> {
        let bounds = match get(key)? {
            toml::Value::Array(items) if items.len() == 2 => items
                .iter()
                .map(|item| match item {
                    toml::Value::Integer(value) => Some(*value as f64),
                    toml::Value::Float(value) => Some(*value),
                    _ => None,
                })
                .collect::<Option<Vec<f64>>>(),
            _ => None,
        };
        let Some([min, max]) = bounds.as_deref().map(|bounds| [bounds[0], bounds[1]]) else {
            bail!("size.{key} must be two numbers [min, max], not {}", kind(get(key)?));
        };
        if !(min.is_finite() && max.is_finite()) {
            bail!("size.{key} of [{min}, {max}] must hold finite numbers");
        }
        if min <= 0.0 {
            bail!("size.{key} of [{min}, {max}] must have a positive min");
        }
        if min > max {
            bail!("size.{key} of [{min}, {max}] has its min over its max");
        }
        Ok(Range { min, max })
    };

    let evaluations = whole("evaluations", 1, i64::from(u32::MAX))? as u32;
    let swarm = whole("swarm", 2, i64::from(u32::MAX))? as u32;
    if swarm > evaluations {
        bail!("size.swarm of {swarm} is over size.evaluations of {evaluations}: a search needs one whole swarm");
    }
    let seed = whole("seed", 0, i64::MAX)? as u64;

    // Corners by name, each one a [[corner]] of the limits file
    let known = corners(limits)?;
    let corner = |key: &str, value: &toml::Value| -> Result<Corner> {
        let Some(name) = value.as_str() else {
            bail!("{key} must name corners as strings, not {}", kind(value));
        };
        match known.iter().find(|corner| corner.name == name) {
            Some(corner) => Ok(corner.clone()),
            None => bail!("{key} names {name:?}, which is no [[corner]] of {}", limits.display()),
        }
    };
    let listed = match get("corners")? {
        toml::Value::Array(items) if !items.is_empty() => items,
        toml::Value::Array(_) => bail!("size.corners must name at least one corner"),
        other => bail!("size.corners must be an array of corner names, not {}", kind(other)),
    };
    let mut corners: Vec<Corner> = Vec::new();
    for item in listed {
        let next = corner("size.corners", item)?;
        if corners.iter().any(|earlier| earlier.name == next.name) {
            bail!("size.corners names {:?} twice", next.name);
        }
        corners.push(next);
    }
    let start_corner = corner("size.start_corner", get("start_corner")?)?;

    let size = Size {
        evaluations,
        swarm,
        seed,
        corners,
        start_corner,
        nmos_width_um: range("nmos_width_um")?,
        pmos_width_um: range("pmos_width_um")?,
        nmos_length_um: range("nmos_length_um")?,
        pmos_length_um: range("pmos_length_um")?,
        finger_width_um: range("finger_width_um")?,
        switch_scale: range("switch_scale")?,
        diode_scale: range("diode_scale")?,
        selector_scale: range("selector_scale")?,
    };

    // Bounds of the kit's models and of the power cell's drawing
    for (key, range, device) in [("nmos_length_um", size.nmos_length_um, nmos_device), ("pmos_length_um", size.pmos_length_um, pmos_device)] {
        within(&format!("size.{key}"), range, kit::LVT_MIN_LENGTH_NM, kit::BIN_MAX_LENGTH_NM, &format!("the L of the {device} model bins"))?;
    }
    within(
        "size.finger_width_um",
        size.finger_width_um,
        crate::cell::power_fet::MIN_FINGER_WIDTH_NM,
        kit::BIN_MAX_WIDTH_NM,
        "the finger width of the power cells and the model bins",
    )?;
    for (key, range) in [("switch_scale", size.switch_scale), ("diode_scale", size.diode_scale), ("selector_scale", size.selector_scale)] {
        if range.max > MAX_SCALE {
            bail!("size.{key} of [{}, {}] reaches over the largest scale of {MAX_SCALE}", range.min, range.max);
        }
    }

    // The narrowest devices of the search must be drawable within the finger cap
    for (key, range) in [("nmos_width_um", size.nmos_width_um), ("pmos_width_um", size.pmos_width_um)] {
        if range.min * 1000.0 < size.finger_width_um.min * 1000.0 - 1e-6 {
            bail!(
                "size.{key} min of {} um is under one finger of size.finger_width_um min {} um",
                range.min,
                size.finger_width_um.min
            );
        }
    }
    let fewest = |width: Range| ((width.min * 1000.0 - 1e-6) / (size.finger_width_um.max * 1000.0)).ceil().max(1.0);
    let fewest_fingers = 2.0 * (fewest(size.nmos_width_um) + fewest(size.pmos_width_um));
    if fewest_fingers > f64::from(target.max_power_fingers) {
        bail!(
            "size.nmos_width_um and size.pmos_width_um at their min take at least {fewest_fingers} fingers of size.finger_width_um max {} um, over target.max_power_fingers of {}",
            size.finger_width_um.max,
            target.max_power_fingers
        );
    }
    Ok(size)
}

/// Checks that a range in um lies inside `min_nm` to `max_nm`, the bounds of `what`.
fn within(key: &str, range: Range, min_nm: i64, max_nm: i64, what: &str) -> Result<()> {
    if range.min * 1000.0 < min_nm as f64 - 1e-6 || range.max * 1000.0 > max_nm as f64 + 1e-6 {
        bail!(
            "{key} of [{}, {}] um reaches outside {} to {} um, {what}",
            range.min,
            range.max,
            spice::microns(min_nm),
            spice::microns(max_nm)
        );
    }
    Ok(())
}

/// What a TOML value is, for an error: its type and, when short, the value.
fn kind(value: &toml::Value) -> String {
    match value {
        toml::Value::String(text) if text.chars().count() <= 32 => format!("the string {text:?}"),
        toml::Value::String(_) => "a string".to_string(),
        toml::Value::Integer(number) => format!("the integer {number}"),
        toml::Value::Float(number) => format!("the number {number:?}"),
        toml::Value::Boolean(flag) => format!("{flag}"),
        toml::Value::Datetime(_) => "a date".to_string(),
        toml::Value::Array(items) => format!("an array of {} values", items.len()),
        toml::Value::Table(_) => "a table".to_string(),
    }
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
[size]
evaluations = 400
swarm = 16
seed = 1
corners = ["tt_27", "ss_m40", "sf_m40", "fs_m40", "ff_85", "fs_85"]
start_corner = "ss_m40"
nmos_width_um = [20, 200]
pmos_width_um = [80, 600]
nmos_length_um = [0.35, 0.6]
pmos_length_um = [0.35, 0.6]
finger_width_um = [10, 40]
switch_scale = [0.5, 2]
diode_scale = [0.5, 2]
selector_scale = [0.75, 2]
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

    /// GOOD with `from`, which must occur once, replaced by `to`.
    fn edited(from: &str, to: &str) -> String {
        assert_eq!(GOOD.matches(from).count(), 1, "{from:?} must occur once in GOOD");
        GOOD.replace(from, to)
    }

    /// GOOD with one line of its [size] table, `key = ...`, set to `key = value`.
    fn with_size(key: &str, value: &str) -> String {
        let start = GOOD.find("[size]\n").unwrap();
        let line = GOOD[start..].lines().find(|line| line.starts_with(&format!("{key} = "))).unwrap();
        edited(&format!("\n{line}\n"), &format!("\n{key} = {value}\n"))
    }

    fn size_of(text: &str) -> Size {
        match parse(text) {
            Ok(design) => design.size.unwrap(),
            Err(error) => panic!("{error:#}"),
        }
    }

    #[test]
    fn reads_the_size_table() {
        let design = parse(GOOD).unwrap();
        assert!(design.limits.ends_with("designs/../signoff/rect4.limits.toml"), "{}", design.limits.display());
        let size = design.size.unwrap();
        assert_eq!((size.evaluations, size.swarm, size.seed), (400, 16, 1));
        let names: Vec<&str> = size.corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt_27", "ss_m40", "sf_m40", "fs_m40", "ff_85", "fs_85"]);
        assert_eq!(size.start_corner, Corner { name: "ss_m40".to_string(), process: "ss".to_string(), temp: -40.0 });
        assert_eq!(size.corners[4], Corner { name: "ff_85".to_string(), process: "ff".to_string(), temp: 85.0 });
        assert_eq!(size.nmos_width_um, Range { min: 20.0, max: 200.0 });
        assert_eq!(size.pmos_width_um, Range { min: 80.0, max: 600.0 });
        assert_eq!(size.nmos_length_um, Range { min: 0.35, max: 0.6 });
        assert_eq!(size.pmos_length_um, Range { min: 0.35, max: 0.6 });
        assert_eq!(size.finger_width_um, Range { min: 10.0, max: 40.0 });
        assert_eq!(size.switch_scale, Range { min: 0.5, max: 2.0 });
        assert_eq!(size.diode_scale, Range { min: 0.5, max: 2.0 });
        assert_eq!(size.selector_scale, Range { min: 0.75, max: 2.0 });
    }

    #[test]
    fn the_committed_design_is_the_good_one() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/rect4.toml");
        let committed = load(&path).unwrap();
        // The committed fingers start at 14 um, where the strap carries the peak current
        let good = parse(&GOOD.replace("finger_width_um = [10, 40]", "finger_width_um = [14, 40]")).unwrap();
        assert_eq!(committed.size, good.size);
        assert_eq!(committed.target, good.target);
    }

    #[test]
    fn size_is_optional_and_sized_is_opaque() {
        let start = GOOD.find("[size]\n").unwrap();
        let end = GOOD.find("[nmos]\n").unwrap();
        let without = format!("{}{}", &GOOD[..start], &GOOD[end..]);
        let design = parse(&without).unwrap();
        assert_eq!(design.size, None);
        assert_eq!(design.block, parse(GOOD).unwrap().block);

        let sized = format!("{GOOD}[sized]\nfrom = \"designs/rect4.toml\"\nscore = 61.5\n[sized.anything]\nkeys = [1, \"two\"]\n");
        assert_eq!(parse(&sized).unwrap(), parse(GOOD).unwrap());
        fails_naming(&edited("block = \"rect4\"\n", "block = \"rect4\"\nsized = 3\n"), "sized must be a table, not the integer 3");
        fails_naming(&edited("block = \"rect4\"\n", "block = \"rect4\"\nsized = [1]\n"), "sized must be a table");
        // Other tables stay closed
        assert!(parse(&edited("[size]\n", "[spare]\nx = 1\n[size]\n")).is_err());
        fails_naming(&edited("seed = 1\n", "seed = 1\nspare = 2\n"), "size.spare");
        fails_naming(&without.replace("block = \"rect4\"\n", "block = \"rect4\"\nsize = 3\n"), "size must be a table");
    }

    #[test]
    fn bad_size_tables_fail_and_name_the_key() {
        // The target and devices before them
        fails_naming(&GOOD.replace("load_ohm = 1000", "load_ohm = -1000"), "target.load_ohm");
        fails_naming(&GOOD.replace("frequency_mhz = 13.56", "frequency_mhz = 0"), "target.frequency_mhz");
        fails_naming(&GOOD.replace("device = \"nfet_01v8_lvt\"", "device = \"nokit_nfet\""), "nmos.device");

        fails_naming(&with_size("nmos_length_um", "[0.30, 0.6]"), "size.nmos_length_um");
        fails_naming(&with_size("pmos_length_um", "[0.30, 0.6]"), "size.pmos_length_um");
        fails_naming(&with_size("nmos_width_um", "[200, 20]"), "size.nmos_width_um");
        fails_naming(&with_size("finger_width_um", "[200, 20]"), "size.finger_width_um");
        fails_naming(&with_size("corners", "[\"tt_27\", \"nokit_27\"]"), "size.corners names \"nokit_27\"");
        fails_naming(&with_size("corners", "[\"tt_27\", \"ss_m40\", \"tt_27\"]"), "size.corners names \"tt_27\" twice");
        fails_naming(&with_size("corners", "[]"), "size.corners");
        fails_naming(&with_size("corners", "[1]"), "size.corners");
        fails_naming(&with_size("start_corner", "\"nokit_27\""), "size.start_corner names \"nokit_27\"");
        fails_naming(&with_size("evaluations", "0"), "size.evaluations");
        fails_naming(&with_size("evaluations", "-1"), "size.evaluations");
        fails_naming(&with_size("swarm", "1"), "size.swarm");
        fails_naming(&with_size("swarm", "401"), "size.swarm");
        fails_naming(&with_size("seed", "-1"), "size.seed");
        fails_naming(&with_size("evaluations", "\"many\""), "size.evaluations must be a whole number, not the string \"many\"");
        fails_naming(&with_size("evaluations", "400.0"), "size.evaluations must be a whole number, not the number 400.0");
        fails_naming(&with_size("swarm", "1"), "size.swarm of 1 must be at least 2");
        fails_naming(&with_size("diode_scale", "[\"0.5\", 2]"), "size.diode_scale must be two numbers");
        fails_naming(&with_size("diode_scale", "[0.5, 1, 2]"), "size.diode_scale must be two numbers");
        fails_naming(&with_size("diode_scale", "0.5"), "size.diode_scale must be two numbers");
        fails_naming(&with_size("diode_scale", "[nan, 2]"), "size.diode_scale");
        fails_naming(&with_size("diode_scale", "[0.5, inf]"), "size.diode_scale");
        fails_naming(&with_size("switch_scale", "[-0.5, 2]"), "size.switch_scale");
        for key in ["evaluations", "swarm", "seed", "corners", "start_corner", "nmos_width_um", "finger_width_um", "selector_scale"] {
            let line = GOOD.lines().find(|line| line.starts_with(&format!("{key} = "))).unwrap();
            fails_naming(&edited(&format!("\n{line}\n"), "\n"), &format!("size.{key} is missing"));
        }
    }

    #[test]
    fn size_bounds_are_inclusive() {
        // (key, just inside, just past), on the 5 nm grid
        let cases = [
            ("nmos_length_um", "[0.35, 0.6]", "[0.345, 0.6]"),
            ("pmos_length_um", "[0.35, 20]", "[0.35, 20.005]"),
            ("finger_width_um", "[10, 40]", "[9.995, 40]"),
            ("finger_width_um", "[10, 1000]", "[10, 1000.005]"),
            ("switch_scale", "[0.005, 4]", "[0, 4]"),
            ("diode_scale", "[0.5, 4]", "[0.5, 4.005]"),
            ("selector_scale", "[4, 4]", "[4, 4.005]"),
            ("nmos_width_um", "[10, 200]", "[9.995, 200]"),
            ("pmos_width_um", "[10, 600]", "[9.995, 600]"),
            ("swarm", "400", "401"),
            ("evaluations", "16", "15"),
        ];
        for (key, inside, past) in cases {
            size_of(&with_size(key, inside));
            fails_naming(&with_size(key, past), &format!("size.{key}"));
        }
        // Equal bounds are a fixed size
        assert_eq!(size_of(&with_size("nmos_width_um", "[50, 50]")).nmos_width_um, Range { min: 50.0, max: 50.0 });
        // Ranges need not lie on the grid
        assert_eq!(size_of(&with_size("nmos_length_um", "[0.3512, 0.6]")).nmos_length_um.min, 0.3512);
        // The current sizes need not lie inside the bounds
        size_of(&with_size("nmos_width_um", "[150, 200]"));
        // Narrowest devices in fingers of 40 um: 10 + 22 fingers, twice, are the cap of 64
        let at_cap = with_size("nmos_width_um", "[400, 600]");
        size_of(&at_cap.replace("pmos_width_um = [80, 600]", "pmos_width_um = [880, 1000]"));
        fails_naming(&at_cap.replace("pmos_width_um = [80, 600]", "pmos_width_um = [880.005, 1000]"), "target.max_power_fingers");
        let error = format!("{:#}", parse(&at_cap.replace("pmos_width_um = [80, 600]", "pmos_width_um = [880.005, 1000]")).unwrap_err());
        assert!(error.contains("size.nmos_width_um and size.pmos_width_um"), "{error}");
    }

    #[test]
    fn corners_of_the_limits_file() {
        let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/rect4.limits.toml");
        let all = corners(&limits).unwrap();
        assert_eq!(all.len(), 15);
        assert_eq!(all[0], Corner { name: "tt_m40".to_string(), process: "tt".to_string(), temp: -40.0 });
        for corner in &all {
            assert!(PROCESSES.contains(&corner.process.as_str()), "{corner:?}");
        }

        let folder = std::env::temp_dir().join(format!("grosize-design-corners-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let file = folder.join("bad.limits.toml");
        let good = "[[corner]]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n";
        let check = |text: &str, key: &str| {
            std::fs::write(&file, text).unwrap();
            let error = format!("{:#}", corners(&file).unwrap_err());
            assert!(error.contains(key) && error.contains("bad.limits.toml"), "{error}");
        };
        check(&good.replace("\"tt\"", "\"xx\""), "corner.process");
        check(&good.replace("temp = 27", "temp = \"hot\""), "corner.temp");
        check(&good.replace("name = \"tt_27\"\n", ""), "corner.name");
        check(&format!("{good}{good}"), "corner.name");
        check("corner = 3\n", "corner");
        check("[[corner]\n", "line 1");
        std::fs::write(&file, good.replace("temp = 27", "temp = 27.5")).unwrap();
        assert_eq!(corners(&file).unwrap()[0].temp, 27.5);
        std::fs::write(&file, "kind = \"analog\"\n").unwrap();
        assert!(corners(&file).unwrap().is_empty());
        let _ = std::fs::remove_dir_all(&folder);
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
