//! The sizer's variables and how a point of the search becomes a design.

use anyhow::{bail, Context, Result};

use crate::cell::mos::{Mos, TransGate};
use crate::cell::Rect4;
use crate::design::{Design, Range, Size};

/// Names of the variables, in the order of a position vector.
pub const NAMES: [&str; 8] = [
    "nmos_width_um",
    "pmos_width_um",
    "nmos_length_um",
    "pmos_length_um",
    "finger_width_um",
    "switch_scale",
    "diode_scale",
    "selector_scale",
];

/// A point of the search in physical units.
#[derive(Clone, Debug, PartialEq)]
pub struct Sizes {
    pub values: [f64; 8],
}

impl Sizes {
    pub fn get(&self, name: &str) -> f64 {
        let index = NAMES.iter().position(|known| *known == name).expect("a known variable");
        self.values[index]
    }
}

pub fn bounds(size: &Size) -> [Range; 8] {
    [
        size.nmos_width_um,
        size.pmos_width_um,
        size.nmos_length_um,
        size.pmos_length_um,
        size.finger_width_um,
        size.switch_scale,
        size.diode_scale,
        size.selector_scale,
    ]
}

/// Position in the unit cube to physical sizes, each inside its bounds.
pub fn from_unit(position: &[f64], bounds: &[Range; 8]) -> Result<Sizes> {
    if position.len() != 8 {
        bail!("a position has {} coordinates, not 8", position.len());
    }
    let mut values = [0.0; 8];
    for (index, (&unit, range)) in position.iter().zip(bounds).enumerate() {
        if !unit.is_finite() {
            bail!("{} is not a number", NAMES[index]);
        }
        values[index] = range.min + unit.clamp(0.0, 1.0) * (range.max - range.min);
    }
    Ok(Sizes { values })
}

/// Physical sizes to the unit cube, clamped to the bounds.
pub fn to_unit(sizes: &Sizes, bounds: &[Range; 8]) -> Vec<f64> {
    sizes
        .values
        .iter()
        .zip(bounds)
        .map(|(&value, range)| if range.max > range.min { ((value - range.min) / (range.max - range.min)).clamp(0.0, 1.0) } else { 0.0 })
        .collect()
}

/// The sizes that a design holds, with its mode network taken as scale 1.
pub fn of_design(design: &Design) -> Sizes {
    let block = &design.block;
    Sizes {
        values: [
            block.nmos.total_width_nm() as f64 / 1000.0,
            block.pmos.total_width_nm() as f64 / 1000.0,
            block.nmos.length_nm as f64 / 1000.0,
            block.pmos.length_nm as f64 / 1000.0,
            block.nmos.finger_width_nm as f64 / 1000.0,
            1.0,
            1.0,
            1.0,
        ],
    }
}

/// Lengths and finger widths go on a 10 nm grid, since the power cells centre
/// their contacts on them.
fn grid_nm(microns: f64) -> i64 {
    (microns * 100.0).round() as i64 * 10
}

/// A pass device scaled in width, on the 10 nm grid and no narrower than its model allows.
fn scaled(device: &Mos, scale: f64) -> Mos {
    let (_, min_width) = device.model.minimum_nm();
    let width = ((device.width_nm as f64 * scale / 10.0).round() as i64 * 10).max(min_width);
    Mos { width_nm: width, ..*device }
}

fn scaled_gate(gate: &TransGate, scale: f64) -> TransGate {
    TransGate { nmos: scaled(&gate.nmos, scale), pmos: scaled(&gate.pmos, scale) }
}

/// The design with `sizes` applied. Both power devices take the finger width, and
/// each takes the nearest whole number of fingers to its width. Where the two
/// together would pass the finger cap, the PMOS gives up fingers.
pub fn apply(design: &Design, sizes: &Sizes) -> Result<Design> {
    let finger_nm = grid_nm(sizes.get("finger_width_um"));
    let fingers = |width_um: f64| ((width_um * 1000.0 / finger_nm as f64).round() as i64).max(1) as u32;
    let nmos_fingers = fingers(sizes.get("nmos_width_um"));
    let mut pmos_fingers = fingers(sizes.get("pmos_width_um"));
    let cap = design.target.max_power_fingers;
    if 2 * (nmos_fingers + pmos_fingers) > cap {
        if 2 * nmos_fingers + 2 > cap {
            bail!("{nmos_fingers} NMOS fingers leave no room under the cap of {cap}");
        }
        pmos_fingers = cap / 2 - nmos_fingers;
    }

    let mut block: Rect4 = design.block.clone();
    block.nmos.finger_width_nm = finger_nm;
    block.nmos.fingers = nmos_fingers;
    block.nmos.length_nm = grid_nm(sizes.get("nmos_length_um"));
    block.pmos.finger_width_nm = finger_nm;
    block.pmos.fingers = pmos_fingers;
    block.pmos.length_nm = grid_nm(sizes.get("pmos_length_um"));

    let switch = sizes.get("switch_scale");
    let diode = sizes.get("diode_scale");
    let selector = sizes.get("selector_scale");
    let network = &mut block.modenet;
    network.nmos_switch = scaled_gate(&network.nmos_switch, switch);
    network.pmos_switch = scaled_gate(&network.pmos_switch, switch);
    network.nmos_diode = scaled_gate(&network.nmos_diode, diode);
    network.pmos_diode = scaled(&network.pmos_diode, diode);
    network.high_select_rail = scaled(&network.high_select_rail, selector);
    network.high_select_input = scaled(&network.high_select_input, selector);
    network.low_select_rail = scaled(&network.low_select_rail, selector);
    network.low_select_input = scaled(&network.low_select_input, selector);

    // The same rules as the design file
    for fet in [&block.nmos, &block.pmos] {
        fet.check()?;
        fet.layout().with_context(|| format!("{} does not draw", fet.name))?;
    }
    block.modenet.check()?;
    let power_area_um2 = 2.0 * (block.nmos.outline_area_um2() + block.pmos.outline_area_um2());
    if power_area_um2 > design.area_limit_um2 {
        bail!("the four power devices take {power_area_um2:.0} um2, over the area limit of {} um2", design.area_limit_um2);
    }
    Ok(Design { block, ..design.clone() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn design() -> Design {
        crate::design::load(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/rect4.toml")).unwrap()
    }

    #[test]
    fn unit_positions_map_onto_the_bounds() {
        let design = design();
        let bounds = bounds(design.size.as_ref().unwrap());
        let low = from_unit(&[0.0; 8], &bounds).unwrap();
        let high = from_unit(&[1.0; 8], &bounds).unwrap();
        assert_eq!(low.get("nmos_width_um"), bounds[0].min);
        assert_eq!(high.get("selector_scale"), bounds[7].max);
        let back = to_unit(&from_unit(&[0.25; 8], &bounds).unwrap(), &bounds);
        assert!(back.iter().all(|unit| (unit - 0.25).abs() < 1e-12), "{back:?}");
        assert!(from_unit(&[0.5; 7], &bounds).is_err());
        assert!(from_unit(&[f64::NAN, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5], &bounds).is_err());
    }

    #[test]
    fn the_design_comes_back_from_its_own_sizes() {
        let design = design();
        let again = apply(&design, &of_design(&design)).unwrap();
        assert_eq!(again.block, design.block);
    }

    #[test]
    fn sizes_land_on_the_grid_and_whole_fingers() {
        let design = design();
        let mut sizes = of_design(&design);
        sizes.values = [118.0, 270.3, 0.4137, 0.35, 16.894, 1.17, 1.18, 0.94];
        let sized = apply(&design, &sizes).unwrap();
        assert_eq!(sized.block.nmos.finger_width_nm, 16_890);
        assert_eq!(sized.block.nmos.fingers, 7);
        assert_eq!(sized.block.pmos.fingers, 16);
        assert_eq!(sized.block.nmos.length_nm, 410);
        assert_eq!(sized.block.modenet.pmos_diode.width_nm, 37_760);
    }

    #[test]
    fn the_pmos_gives_way_at_the_finger_cap() {
        let design = design();
        let mut sizes = of_design(&design);
        // 10 NMOS and 25 PMOS fingers of 16 um would be 70 fingers
        sizes.values = [160.0, 400.0, 0.35, 0.35, 16.0, 1.0, 1.0, 1.0];
        let sized = apply(&design, &sizes).unwrap();
        assert_eq!(sized.block.nmos.fingers, 10);
        assert_eq!(sized.block.pmos.fingers, 22);
        // 32 NMOS fingers leave none for the PMOS
        sizes.values = [512.0, 300.0, 0.35, 0.35, 16.0, 1.0, 1.0, 1.0];
        assert!(apply(&design, &sizes).is_err());
        // Fingers of 10 um give straps too narrow for the peak current
        sizes.values = [100.0, 200.0, 0.35, 0.35, 10.0, 1.0, 1.0, 1.0];
        assert!(apply(&design, &sizes).is_err());
    }
}
