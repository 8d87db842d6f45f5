//! PowerFet, one power device of the bridge, as a schematic and as a layout.
//!
//! The device is a row of vertical gate fingers over one diffusion, sources and
//! drains alternating between them. Sources are strapped on metal 2 over the upper
//! half of the fingers and drains over the lower half, and the gates join in a
//! poly bar below the diffusion. Tap rings close around the device: p+ on VSS for
//! an NMOS, and for a PMOS an n+ ring on VOUT inside the n-well with a p+ ring on
//! VSS outside it.

use anyhow::{bail, Result};

use crate::kit;
use crate::layout::geom::cut_array;
use crate::layout::{Layout, PinUse, Rect};
use crate::spice::{microns, square_microns, Subckt};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    NfetLvt,
    PfetLvt,
}

impl Flavour {
    pub fn parse(device: &str) -> Result<Flavour> {
        match device {
            "nfet_01v8_lvt" => Ok(Flavour::NfetLvt),
            "pfet_01v8_lvt" => Ok(Flavour::PfetLvt),
            other => bail!("unknown power device {other:?}, expected nfet_01v8_lvt or pfet_01v8_lvt"),
        }
    }

    pub fn device(&self) -> &'static str {
        match self {
            Flavour::NfetLvt => "nfet_01v8_lvt",
            Flavour::PfetLvt => "pfet_01v8_lvt",
        }
    }

    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}", self.device())
    }

    pub fn is_pmos(&self) -> bool {
        *self == Flavour::PfetLvt
    }
}

// Drawing choices of our own, in nm
const SOURCE_DRAIN_LENGTH: i64 = 500;
const FINGER_METAL_WIDTH: i64 = 500;
const GATE_BAR_GAP: i64 = 250;
const GATE_BAR_HEIGHT: i64 = 330;
const RING_CLEARANCE: i64 = 600;
const RING_WIDTH: i64 = 410;
const WELL_TO_OUTER_RING: i64 = 500;

pub const MIN_FINGER_WIDTH_NM: i64 = 10_000;

// The drawing choices above against the rules they must meet
const _: () = assert!(GATE_BAR_GAP >= kit::POLY_SPACE_DIFF);
const _: () = assert!(GATE_BAR_GAP + kit::POLY_ENCLOSE_LICON >= kit::POLY_LICON_SPACE_DIFF);
const _: () = assert!(GATE_BAR_HEIGHT >= kit::LICON_SIZE + 2 * kit::POLY_ENCLOSE_LICON);
const _: () = assert!(GATE_BAR_GAP - kit::POLY_ENCLOSE_LICON - kit::NPC_ENCLOSE_POLY_LICON + kit::DIFF_ENCLOSE_LICON >= kit::NPC_SPACE_DIFF_LICON);
const _: () = assert!(GATE_BAR_GAP - kit::LI_ENCLOSE_LICON_END + kit::DIFF_ENCLOSE_LICON >= kit::LI_SPACE);
const _: () = assert!(GATE_BAR_GAP - kit::LI_ENCLOSE_LICON_END + kit::DIFF_ENCLOSE_LICON >= kit::MET1_SPACE);
const _: () = assert!(SOURCE_DRAIN_LENGTH >= kit::LICON_SIZE + 2 * kit::LICON_SPACE_GATE);
const _: () = assert!(SOURCE_DRAIN_LENGTH >= kit::DIFF_EXTEND_POLY);
const _: () = assert!(SOURCE_DRAIN_LENGTH >= kit::POLY_SPACE);
const _: () = assert!(kit::LICON_SIZE >= kit::LI_WIDTH);
const _: () = assert!(FINGER_METAL_WIDTH >= kit::MET1_WIDTH);
const _: () = assert!(RING_CLEARANCE + RING_WIDTH + kit::NWELL_ENCLOSE_NTAP >= kit::NWELL_ENCLOSE_PDIFF);
const _: () = assert!(FINGER_METAL_WIDTH >= kit::VIA_SIZE + 2 * kit::MET1_ENCLOSE_VIA_END);
const _: () = assert!(RING_CLEARANCE >= kit::DIFF_SPACE + kit::IMPLANT_ENCLOSE_DIFF);
const _: () = assert!(RING_WIDTH >= kit::LICON_SIZE + 2 * kit::TAP_ENCLOSE_LICON);
const _: () = assert!(RING_WIDTH + 2 * kit::IMPLANT_ENCLOSE_DIFF >= kit::IMPLANT_WIDTH);
const _: () = assert!(WELL_TO_OUTER_RING >= kit::PTAP_SPACE_NWELL);
const _: () = assert!(MIN_FINGER_WIDTH_NM / 2 >= kit::NWELL_WIDTH);

#[derive(Clone, Debug, PartialEq)]
pub struct PowerFet {
    pub name: String,
    pub flavour: Flavour,
    pub length_nm: i64,
    pub finger_width_nm: i64,
    pub fingers: u32,
    /// Peak drain current that each metal 2 strap must carry, in mA.
    pub strap_current_ma: f64,
}

impl PowerFet {
    pub fn check(&self) -> Result<()> {
        if self.length_nm < kit::LVT_MIN_LENGTH_NM {
            bail!("{}: L of {} nm is under the {} nm of the power devices", self.name, self.length_nm, kit::LVT_MIN_LENGTH_NM);
        }
        if self.length_nm > kit::BIN_MAX_LENGTH_NM {
            bail!("{}: L of {} nm is over the {} nm of the model bins", self.name, self.length_nm, kit::BIN_MAX_LENGTH_NM);
        }
        if self.finger_width_nm < MIN_FINGER_WIDTH_NM {
            bail!("{}: finger width of {} nm is under {} nm", self.name, self.finger_width_nm, MIN_FINGER_WIDTH_NM);
        }
        if self.finger_width_nm < kit::BIN_MIN_WIDTH_NM || self.finger_width_nm > kit::BIN_MAX_WIDTH_NM {
            bail!("{}: finger width of {} nm is outside the model bin", self.name, self.finger_width_nm);
        }
        if self.fingers == 0 || self.fingers > crate::design::MAX_POWER_FINGERS {
            bail!("{}: {} fingers, where a device has 1 to {}", self.name, self.fingers, crate::design::MAX_POWER_FINGERS);
        }
        for value in [self.length_nm, self.finger_width_nm] {
            if value % (2 * kit::GRID) != 0 {
                bail!("{}: {} nm is not a multiple of {} nm", self.name, value, 2 * kit::GRID);
            }
        }
        if self.strap_current_ma.is_nan() || self.strap_current_ma <= 0.0 {
            bail!("{}: strap current must be positive", self.name);
        }
        Ok(())
    }

    pub fn ports(&self) -> Vec<&'static str> {
        if self.flavour.is_pmos() {
            vec!["D", "G", "VOUT", "VSS"]
        } else {
            vec!["D", "G", "VSS"]
        }
    }

    /// Net of the sources and of the body.
    pub fn source_net(&self) -> &'static str {
        if self.flavour.is_pmos() {
            "VOUT"
        } else {
            "VSS"
        }
    }

    pub fn total_width_nm(&self) -> i64 {
        self.finger_width_nm * self.fingers as i64
    }

    /// Width and height of the drawn cell, found without drawing it. The layout's
    /// bounding box is the outermost ring grown by its implant.
    pub fn outline_nm(&self) -> (i64, i64) {
        let fingers = self.fingers as i64;
        let core_width = fingers * self.length_nm + (fingers + 1) * SOURCE_DRAIN_LENGTH;
        let core_height = self.finger_width_nm + kit::POLY_ENDCAP + GATE_BAR_GAP + GATE_BAR_HEIGHT;
        let mut margin = RING_CLEARANCE + RING_WIDTH;
        if self.flavour.is_pmos() {
            margin += kit::NWELL_ENCLOSE_NTAP + WELL_TO_OUTER_RING + RING_WIDTH;
        }
        margin += kit::IMPLANT_ENCLOSE_DIFF;
        (core_width + 2 * margin, core_height + 2 * margin)
    }

    pub fn outline_area_um2(&self) -> f64 {
        let (width, height) = self.outline_nm();
        width as f64 * height as f64 / 1e6
    }

    /// Source and drain regions alternate from the left, starting with a source.
    fn is_source_region(region: u32) -> bool {
        region.is_multiple_of(2)
    }

    /// One instance a finger, each with its share of the diffusion it touches.
    pub fn schematic(&self) -> Subckt {
        let mut subckt = Subckt::new(&self.name, &self.ports());
        let width = self.finger_width_nm;
        let source = self.source_net();
        for finger in 0..self.fingers {
            let (left, right) = (finger, finger + 1);
            let (drain_region, source_region) = if Self::is_source_region(left) { (right, left) } else { (left, right) };
            let (drain_area, drain_perimeter) = self.region_share(drain_region);
            let (source_area, source_perimeter) = self.region_share(source_region);
            subckt.instance(
                &format!("XF{}", finger + 1),
                &["D", "G", source, source],
                &self.flavour.model(),
                &[
                    ("L", microns(self.length_nm)),
                    ("W", microns(width)),
                    ("nf", "1".to_string()),
                    ("ad", square_microns(drain_area)),
                    ("as", square_microns(source_area)),
                    ("pd", microns(drain_perimeter)),
                    ("ps", microns(source_perimeter)),
                ],
            );
        }
        subckt
    }

    /// Area and perimeter of a source or drain region that fall to one finger.
    /// The perimeter includes the gate edge, because the kit's models set permod = 1
    /// and take that edge off again themselves.
    fn region_share(&self, region: u32) -> (i64, i64) {
        let length = SOURCE_DRAIN_LENGTH;
        let width = self.finger_width_nm;
        let (area, perimeter) = (length * width, 2 * (length + width));
        if region == 0 || region == self.fingers {
            (area, perimeter)
        } else {
            (area / 2, perimeter / 2)
        }
    }

    pub fn layout(&self) -> Result<Layout> {
        self.check()?;
        let mut layout = Layout::new(&self.name);
        let length = self.length_nm;
        let width = self.finger_width_nm;
        let fingers = self.fingers as i64;
        let pitch = length + SOURCE_DRAIN_LENGTH;
        let diff = Rect::new(0, 0, fingers * length + (fingers + 1) * SOURCE_DRAIN_LENGTH, width);
        layout.add(kit::DIFF, diff);

        // Gate fingers and the poly bar below the diffusion
        let bar_top = -GATE_BAR_GAP;
        let bar_bottom = bar_top - GATE_BAR_HEIGHT;
        let gates: Vec<Rect> = (0..fingers)
            .map(|finger| {
                let x0 = SOURCE_DRAIN_LENGTH + finger * pitch;
                Rect::new(x0, bar_bottom, x0 + length, width + kit::POLY_ENDCAP)
            })
            .collect();
        layout.add_all(kit::POLY, gates.iter().copied());
        let bar = Rect::new(gates[0].x0, bar_bottom, gates[gates.len() - 1].x1, bar_top);
        layout.add(kit::POLY, bar);

        // Gate contacts up to metal 2
        let poly_cuts = cut_array(bar, kit::LICON_SIZE, kit::LICON_SPACE, kit::POLY_ENCLOSE_LICON, kit::POLY_ENCLOSE_LICON)?;
        let cut_box = poly_cuts.iter().fold(poly_cuts[0], |all, cut| all.union(cut));
        layout.add(kit::NPC, cut_box.grow(kit::NPC_ENCLOSE_POLY_LICON));
        layout.add_all(kit::LICON, poly_cuts);
        layout.add(kit::LI, bar);
        layout.add_all(kit::MCON, cut_array(bar, kit::MCON_SIZE, kit::MCON_SPACE, kit::MET1_ENCLOSE_MCON_END, 0)?);
        layout.add(kit::MET1, bar);
        layout.add_all(kit::VIA1, cut_array(bar, kit::VIA_SIZE, kit::VIA_SPACE, kit::MET1_ENCLOSE_VIA_END, kit::MET1_ENCLOSE_VIA_END)?);

        // Straps share the finger height, with the wide-metal space between them
        let middle = width / 2;
        let drain_strap_y = (bar_top + kit::MET2_WIDE_SPACE, middle - kit::MET2_WIDE_SPACE / 2);
        let source_strap_bottom = middle + kit::MET2_WIDE_SPACE / 2;
        self.check_strap(drain_strap_y.1 - drain_strap_y.0)?;

        // Source and drain columns
        let mut finger_metal_top = 0;
        for region in 0..=self.fingers {
            let x0 = region as i64 * pitch;
            let area = Rect::new(x0, 0, x0 + SOURCE_DRAIN_LENGTH, width);
            let cuts = cut_array(area, kit::LICON_SIZE, kit::LICON_SPACE, kit::LICON_SPACE_GATE, kit::DIFF_ENCLOSE_LICON)?;
            let column = cuts.iter().fold(cuts[0], |all, cut| all.union(cut));
            layout.add_all(kit::LICON, cuts);
            let strip = Rect::new(column.x0, column.y0 - kit::LI_ENCLOSE_LICON_END, column.x1, column.y1 + kit::LI_ENCLOSE_LICON_END);
            layout.add(kit::LI, strip);
            layout.add_all(kit::MCON, cut_array(strip, kit::MCON_SIZE, kit::MCON_SPACE, 0, kit::MET1_ENCLOSE_MCON_END)?);
            let center = strip.center_x();
            let metal = Rect::new(center - FINGER_METAL_WIDTH / 2, strip.y0, center + FINGER_METAL_WIDTH / 2, strip.y1);
            layout.add(kit::MET1, metal);
            finger_metal_top = metal.y1;

            let via_area = if Self::is_source_region(region) {
                Rect::new(metal.x0, source_strap_bottom, metal.x1, metal.y1)
            } else {
                Rect::new(metal.x0, drain_strap_y.0.max(metal.y0), metal.x1, drain_strap_y.1)
            };
            layout.add_all(kit::VIA1, cut_array(via_area, kit::VIA_SIZE, kit::VIA_SPACE, kit::MET2_ENCLOSE_VIA_END, kit::MET2_ENCLOSE_VIA_END)?);
        }
        self.check_strap(finger_metal_top - source_strap_bottom)?;

        // Implant and threshold adjust over the device
        let implant = if self.flavour.is_pmos() { kit::PSDM } else { kit::NSDM };
        layout.add(implant, diff.grow(kit::IMPLANT_ENCLOSE_DIFF));
        layout.add(kit::LVTN, diff.grow(kit::LVTN_ENCLOSE_GATE));

        // Tap rings
        let core = diff.union(&bar).union(&gates[0]);
        let inner_outline = core.grow(RING_CLEARANCE + RING_WIDTH);
        let (source_ring, outer_ring) = if self.flavour.is_pmos() {
            let well = inner_outline.grow(kit::NWELL_ENCLOSE_NTAP);
            layout.add(kit::NWELL, well);
            tap_ring(&mut layout, inner_outline, kit::NSDM)?;
            let outer = well.grow(WELL_TO_OUTER_RING + RING_WIDTH);
            tap_ring(&mut layout, outer, kit::PSDM)?;
            (inner_outline, Some(outer))
        } else {
            tap_ring(&mut layout, inner_outline, kit::PSDM)?;
            (inner_outline, None)
        };
        let outermost = outer_ring.unwrap_or(source_ring);

        // Source strap joins the ring that carries the source net
        let ring_top = source_ring.ring(RING_WIDTH)[1];
        let source_strap = Rect::new(source_ring.x0, source_strap_bottom, source_ring.x1, source_ring.y1);
        layout.add(kit::MET2, source_strap);
        layout.add_all(kit::VIA1, cut_array(ring_top, kit::VIA_SIZE, kit::VIA_SPACE, kit::MET1_ENCLOSE_VIA_END, kit::MET1_ENCLOSE_VIA_END)?);

        // Drain strap and gate bar run out over the rings to the right edge
        let drain_strap = Rect::new(diff.x0, drain_strap_y.0, outermost.x1, drain_strap_y.1);
        layout.add(kit::MET2, drain_strap);
        let gate_bar = Rect::new(bar.x0, bar.y0, outermost.x1, bar.y1);
        layout.add(kit::MET2, gate_bar);

        // Ports
        layout.pin("D", kit::MET2, drain_strap, PinUse::Signal);
        layout.pin("G", kit::MET2, gate_bar, PinUse::Signal);
        if let Some(outer) = outer_ring {
            layout.pin("VOUT", kit::MET2, source_strap, PinUse::Power);
            layout.pin("VSS", kit::MET1, outer.ring(RING_WIDTH)[0], PinUse::Ground);
        } else {
            layout.pin("VSS", kit::MET2, source_strap, PinUse::Ground);
        }

        layout.move_to_origin();
        layout.validate()?;
        Ok(layout)
    }

    /// A strap of this height must carry the peak current.
    fn check_strap(&self, height_nm: i64) -> Result<()> {
        let needed_nm = self.strap_current_ma / kit::MET12_CURRENT_MA_PER_UM * 1000.0;
        if (height_nm as f64) < needed_nm {
            bail!(
                "{}: a {} nm strap is too narrow for {:.2} mA, which needs {:.0} nm; use wider fingers",
                self.name, height_nm, self.strap_current_ma, needed_nm
            );
        }
        Ok(())
    }
}

/// A closed tap ring whose outer edge is `outline`, contacted all round up to metal 1.
fn tap_ring(layout: &mut Layout, outline: Rect, implant: kit::Layer) -> Result<()> {
    let sides = outline.ring(RING_WIDTH);
    for side in sides {
        layout.add(kit::TAP, side);
        layout.add(implant, side.grow(kit::IMPLANT_ENCLOSE_DIFF));
        layout.add_all(kit::LICON, cut_array(side, kit::LICON_SIZE, kit::LICON_SPACE, kit::TAP_ENCLOSE_LICON, kit::TAP_ENCLOSE_LICON)?);
        layout.add(kit::LI, side);
        layout.add_all(kit::MCON, cut_array(side, kit::MCON_SIZE, kit::MCON_SPACE, kit::TAP_ENCLOSE_LICON, kit::TAP_ENCLOSE_LICON)?);
        layout.add(kit::MET1, side);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    pub fn nmos() -> PowerFet {
        PowerFet {
            name: "test_mn".to_string(),
            flavour: Flavour::NfetLvt,
            length_nm: 350,
            finger_width_nm: 20_000,
            fingers: 5,
            strap_current_ma: 4.0,
        }
    }

    #[test]
    fn schematic_has_one_instance_a_finger() {
        let text = nmos().schematic().to_spice();
        assert_eq!(text.matches("sky130_fd_pr__nfet_01v8_lvt").count(), 5);
        assert!(text.starts_with(".subckt test_mn D G VSS\n"));
        assert!(text.contains("XF1 D G VSS VSS"));
        assert!(!text.contains(" m="));
    }

    #[test]
    fn diffusion_shares_add_up() {
        // Every region is counted once over all fingers, each with its whole perimeter
        let device = nmos();
        let (area, perimeter): (i64, i64) = (0..device.fingers)
            .map(|finger| {
                let (left, right) = (device.region_share(finger), device.region_share(finger + 1));
                (left.0 + right.0, left.1 + right.1)
            })
            .fold((0, 0), |sum, share| (sum.0 + share.0, sum.1 + share.1));
        assert_eq!(area, 6 * SOURCE_DRAIN_LENGTH * device.finger_width_nm);
        assert_eq!(perimeter, 6 * 2 * (SOURCE_DRAIN_LENGTH + device.finger_width_nm));
    }

    #[test]
    fn inner_region_perimeter_matches_magic() {
        // Magic gives a shared 0.5 um by 20 um region as pd = 20.5 to each finger
        let text = nmos().schematic().to_spice();
        assert!(text.contains("XF2 D G VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=20 nf=1 ad=5 as=5 pd=20.5 ps=20.5"), "{text}");
    }

    #[test]
    fn pmos_has_well_and_two_rings() {
        let mut device = nmos();
        device.flavour = Flavour::PfetLvt;
        device.fingers = 3;
        let layout = device.layout().unwrap();
        assert_eq!(layout.shapes.iter().filter(|(layer, _)| *layer == kit::NWELL).count(), 1);
        assert_eq!(layout.shapes.iter().filter(|(layer, _)| *layer == kit::TAP).count(), 8);
        let names: Vec<&str> = layout.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["D", "G", "VOUT", "VSS"]);
    }

    #[test]
    fn outline_is_the_drawn_box() {
        for (flavour, fingers) in [(Flavour::NfetLvt, 5), (Flavour::PfetLvt, 3), (Flavour::PfetLvt, 15)] {
            let mut device = nmos();
            device.flavour = flavour;
            device.fingers = fingers;
            let bbox = device.layout().unwrap().bbox().unwrap();
            assert_eq!(device.outline_nm(), (bbox.width(), bbox.height()), "{flavour:?} {fingers}");
        }
    }

    #[test]
    fn bad_sizes_fail() {
        let mut device = nmos();
        device.length_nm = 300;
        assert!(device.layout().is_err());
        let mut device = nmos();
        device.finger_width_nm = 9_990;
        assert!(device.layout().is_err());
        let mut device = nmos();
        device.strap_current_ma = 50.0;
        assert!(device.layout().is_err());
        let mut device = nmos();
        device.length_nm = 20_010;
        assert!(device.check().is_err());
        device.length_nm = 20_000;
        assert!(device.check().is_ok());
        let mut device = nmos();
        device.fingers = 65;
        assert!(device.check().is_err());
    }

    #[test]
    fn strap_check_sits_at_the_current_density() {
        // 4.0 mA at 0.65 mA/um needs 6154 nm
        let device = nmos();
        assert!(device.check_strap(6155).is_ok());
        assert!(device.check_strap(6150).is_err());
    }
}
