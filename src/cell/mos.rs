//! Small transistors of the mode network, and transmission gates made of them,
//! as netlist instances and as layouts.
//!
//! A drawn Mos is a row of vertical gate fingers over one diffusion, sources and
//! drains alternating from a source at the left. The sources join on a metal 1
//! strap above the diffusion, the drains on one below it, and the gates in a poly
//! bar under the drain strap. The cell has no tap: a label on its n-well or on the
//! substrate names the bulk, and the ring that ties it belongs to the level above.

use anyhow::{bail, Context, Result};
use serde::Deserialize;

use crate::kit;
use crate::layout::geom::cut_array;
use crate::layout::{Layout, PinUse, Rect};
use crate::spice::{microns, square_microns, Subckt};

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
    #[serde(rename = "nfet_03v3_nvt")]
    Nfet03v3Nvt,
}

impl Model {
    pub fn name(&self) -> &'static str {
        match self {
            Model::Nfet01v8 => "nfet_01v8",
            Model::Pfet01v8 => "pfet_01v8",
            Model::Nfet01v8Lvt => "nfet_01v8_lvt",
            Model::Pfet01v8Lvt => "pfet_01v8_lvt",
            Model::Nfet03v3Nvt => "nfet_03v3_nvt",
        }
    }

    pub fn is_pmos(&self) -> bool {
        matches!(self, Model::Pfet01v8 | Model::Pfet01v8Lvt)
    }

    /// The native device takes LVTN too, as Magic's rules recognise it.
    pub fn has_lvtn(&self) -> bool {
        matches!(self, Model::Nfet01v8Lvt | Model::Pfet01v8Lvt | Model::Nfet03v3Nvt)
    }

    /// Thick oxide, drawn under HVI.
    pub fn is_native(&self) -> bool {
        *self == Model::Nfet03v3Nvt
    }

    /// Shortest L and narrowest W that the kit's model cards bin.
    pub fn minimum_nm(&self) -> (i64, i64) {
        match self {
            Model::Nfet01v8 | Model::Pfet01v8 | Model::Nfet01v8Lvt => (SHORTEST_LENGTH_NM, NARROWEST_WIDTH_NM),
            Model::Pfet01v8Lvt => (350, NARROWEST_WIDTH_NM),
            Model::Nfet03v3Nvt => (500, NARROWEST_WIDTH_NM),
        }
    }

    /// Longest L and widest W that the kit's model cards bin.
    pub fn maximum_nm(&self) -> (i64, i64) {
        match self {
            Model::Nfet03v3Nvt => (NATIVE_MAX_LENGTH_NM, NATIVE_MAX_WIDTH_NM),
            _ => (kit::BIN_MAX_LENGTH_NM, kit::BIN_MAX_WIDTH_NM),
        }
    }
}

/// The native device's bins end at 0.9 um of L and 100 um of W.
const NATIVE_MAX_LENGTH_NM: i64 = 900;
const NATIVE_MAX_WIDTH_NM: i64 = 100_000;

/// Shortest L and narrowest W of any model's bins.
const SHORTEST_LENGTH_NM: i64 = 150;
const NARROWEST_WIDTH_NM: i64 = 420;

/// Part of W that the grid may take from or add to a device split into fingers.
/// LVS holds sizes to 1 %, so this stays far inside it.
const WIDTH_ROUNDING: f64 = 1e-3;

/// Length of a contacted source or drain of one finger: the gate-to-contact space,
/// the contact and the diffusion's enclosure of it (licon.11, licon.1, licon.5a).
pub const DIFFUSION_LENGTH_NM: i64 = kit::LICON_SPACE_GATE + kit::LICON_SIZE + kit::DIFF_ENCLOSE_LICON;

/// Ports of a drawn Mos, in the order of its schematic.
pub const MOS_PORTS: [&str; 4] = ["D", "G", "S", "B"];

/// Ports of a drawn TransGate: its two ends, the NMOS and PMOS gates, the PMOS well
/// and the substrate.
pub const TRANSGATE_PORTS: [&str; 6] = ["A", "B", "GN", "GP", "NW", "VSS"];

// Drawing choices of our own, in nm. The source and drain at either end are
// DIFFUSION_LENGTH_NM long, so that a device of one finger has the junctions that
// its netlist gives it.
const INNER_REGION: i64 = kit::LICON_SPACE_GATE + kit::LICON_SIZE + kit::LICON_SPACE_GATE;
const COLUMN_METAL_WIDTH: i64 = 230;
const STRAP_GAP: i64 = 160;
const STRAP_WIDTH: i64 = 290;
const GATE_GAP: i64 = 140;
const GATE_BAR_HEIGHT: i64 = 330;
const GATE_BAR_MIN_WIDTH: i64 = 330;
const TRANSGATE_GAP: i64 = 380;
/// Narrowest margin beside a diffusion, to the side of its cell
pub const ROW_MARGIN: i64 = 135;

/// How far the li of a contact column reaches past the diffusion
const LI_OVERHANG: i64 = kit::LI_ENCLOSE_LICON_END - kit::DIFF_ENCLOSE_LICON;

/// Diffusion to the top of the gate bar
const GATE_BAR_OFFSET: i64 = STRAP_GAP + STRAP_WIDTH + GATE_GAP;

/// How far the npc of the gate contacts reaches past the gate bar
const NPC_OVERHANG: i64 = kit::NPC_ENCLOSE_POLY_LICON - kit::POLY_ENCLOSE_LICON;

/// Diffusion to the bottom of the cell
const BELOW_DIFFUSION: i64 = GATE_BAR_OFFSET + GATE_BAR_HEIGHT + NPC_OVERHANG;

// Fingers and contact columns
const _: () = assert!(DIFFUSION_LENGTH_NM >= kit::DIFF_EXTEND_POLY);
const _: () = assert!(INNER_REGION >= kit::POLY_SPACE);
const _: () = assert!(SHORTEST_LENGTH_NM >= kit::POLY_WIDTH);
const _: () = assert!(SHORTEST_LENGTH_NM + 2 * kit::LICON_SPACE_GATE >= kit::LICON_SPACE);
const _: () = assert!(NARROWEST_WIDTH_NM >= kit::LICON_SIZE + 2 * kit::DIFF_ENCLOSE_LICON);
const _: () = assert!(NARROWEST_WIDTH_NM >= kit::MV_DIFF_WIDTH);
const _: () = assert!(SHORTEST_LENGTH_NM + INNER_REGION - kit::LICON_SIZE >= kit::LI_SPACE);
const _: () = assert!(kit::LICON_SIZE * (kit::LICON_SIZE + 2 * kit::LI_ENCLOSE_LICON_END) >= kit::LI_MIN_AREA);
const _: () = assert!(kit::LICON_SIZE >= kit::MCON_SIZE);
const _: () = assert!(kit::LICON_SIZE + 2 * kit::LI_ENCLOSE_LICON_END >= kit::MCON_SIZE + 2 * kit::MET1_ENCLOSE_MCON_END);
const _: () = assert!(COLUMN_METAL_WIDTH >= kit::MCON_SIZE + 2 * kit::MET1_ENCLOSE_MCON);
const _: () = assert!(SHORTEST_LENGTH_NM + INNER_REGION - COLUMN_METAL_WIDTH >= kit::MET1_SPACE);

// Straps and the gate bar
const _: () = assert!(STRAP_GAP >= LI_OVERHANG + kit::MET1_SPACE);
const _: () = assert!(STRAP_WIDTH >= kit::MET1_WIDTH);
const _: () = assert!(GATE_GAP >= kit::MET1_SPACE);
const _: () = assert!(GATE_BAR_OFFSET - LI_OVERHANG >= kit::LI_SPACE);
const _: () = assert!(GATE_BAR_OFFSET >= kit::POLY_SPACE_DIFF);
const _: () = assert!(GATE_BAR_OFFSET + kit::POLY_ENCLOSE_LICON >= kit::POLY_LICON_SPACE_DIFF);
const _: () = assert!(GATE_BAR_OFFSET + kit::POLY_ENCLOSE_LICON - kit::IMPLANT_ENCLOSE_DIFF >= kit::POLY_LICON_SPACE_PSDM);
const _: () = assert!(GATE_BAR_OFFSET + kit::POLY_ENCLOSE_LICON - kit::NPC_ENCLOSE_POLY_LICON + kit::DIFF_ENCLOSE_LICON >= kit::NPC_SPACE_DIFF_LICON);
const _: () = assert!(kit::LICON_SIZE + 2 * kit::NPC_ENCLOSE_POLY_LICON >= kit::NPC_WIDTH);
const _: () = assert!(GATE_BAR_HEIGHT >= kit::LICON_SIZE + 2 * kit::POLY_ENCLOSE_LICON);
const _: () = assert!(GATE_BAR_MIN_WIDTH >= kit::LICON_SIZE + 2 * kit::POLY_ENCLOSE_LICON);
const _: () = assert!(GATE_BAR_HEIGHT >= kit::MCON_SIZE + 2 * kit::MET1_ENCLOSE_MCON);
const _: () = assert!(GATE_BAR_MIN_WIDTH >= kit::MCON_SIZE + 2 * kit::MET1_ENCLOSE_MCON_END);
const _: () = assert!(GATE_BAR_MIN_WIDTH * GATE_BAR_HEIGHT >= kit::MET1_MIN_AREA);

// The gate bar stays within the diffusion's width, so the diffusion sets the outline
const _: () = assert!(GATE_BAR_MIN_WIDTH <= 2 * DIFFUSION_LENGTH_NM + SHORTEST_LENGTH_NM);

// Implants and wells
const _: () = assert!(NARROWEST_WIDTH_NM + 2 * kit::IMPLANT_ENCLOSE_DIFF >= kit::IMPLANT_WIDTH);
const _: () = assert!(NARROWEST_WIDTH_NM + 2 * kit::LVTN_ENCLOSE_GATE >= kit::LVTN_WIDTH);
const _: () = assert!(NARROWEST_WIDTH_NM + 2 * kit::HVI_ENCLOSE_DIFF >= kit::HVI_WIDTH);
const _: () = assert!(NARROWEST_WIDTH_NM + 2 * kit::HVNTM_ENCLOSE_DIFF >= kit::HVNTM_WIDTH);
const _: () = assert!(2 * DIFFUSION_LENGTH_NM + SHORTEST_LENGTH_NM + 2 * kit::NWELL_ENCLOSE_PDIFF >= kit::NWELL_WIDTH);

// Cells of one kind in a row, with or without LVTN
const _: () = assert!(ROW_MARGIN >= kit::IMPLANT_ENCLOSE_DIFF);
const _: () = assert!(2 * ROW_MARGIN >= kit::DIFF_SPACE);
const _: () = assert!(ROW_MARGIN + kit::LVTN_ENCLOSE_GATE + 2 * DIFFUSION_LENGTH_NM >= kit::LVT_GATE_SPACE_GATE);

// A transmission gate's NMOS beside its PMOS well, with LVTN on either or both
const _: () = assert!(TRANSGATE_GAP >= kit::LVTN_SPACE);
const _: () = assert!(TRANSGATE_GAP + ROW_MARGIN >= kit::NDIFF_SPACE_NWELL);
const _: () = assert!(TRANSGATE_GAP + ROW_MARGIN + kit::NWELL_ENCLOSE_PDIFF + 2 * DIFFUSION_LENGTH_NM >= kit::LVT_GATE_SPACE_GATE);

/// Where the parts of one drawn device lie.
struct Drawn {
    diffusion: Rect,
    source: Rect,
    drain: Rect,
    gate: Rect,
    outline: Rect,
}

/// Length of the diffusion of `fingers` gates of `length`.
fn diffusion_length(fingers: i64, length: i64) -> i64 {
    2 * DIFFUSION_LENGTH_NM + fingers * length + (fingers - 1) * INNER_REGION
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
        let (max_length, max_width) = self.model.maximum_nm();
        if self.length_nm > max_length || self.width_nm > max_width {
            bail!("{role}: {} nm by {} nm lies outside the model bins of {}", self.width_nm, self.length_nm, self.model.name());
        }
        Ok(())
    }

    /// Adds the device with its bulk on VOUT for a PMOS and on VSS for an NMOS.
    pub fn place(&self, subckt: &mut Subckt, name: &str, drain: &str, gate: &str, source: &str) {
        let bulk = if self.model.is_pmos() { "VOUT" } else { "VSS" };
        self.place_in(subckt, name, drain, gate, source, bulk);
    }

    /// Adds the device on a bulk of our choice, with the source and drain of one
    /// contacted finger. Without them the kit's junctions have no area, and at -40 C
    /// such a junction forward biased by 0.7 V passes milliamperes instead of a
    /// fraction of a microampere.
    pub fn place_in(&self, subckt: &mut Subckt, name: &str, drain: &str, gate: &str, source: &str, bulk: &str) {
        let area = square_microns(self.width_nm * DIFFUSION_LENGTH_NM);
        let perimeter = microns(2 * (self.width_nm + DIFFUSION_LENGTH_NM));
        subckt.instance(
            name,
            &[drain, gate, source, bulk],
            &format!("sky130_fd_pr__{}", self.model.name()),
            &[
                ("L", microns(self.length_nm)),
                ("W", microns(self.width_nm)),
                ("ad", area.clone()),
                ("as", area),
                ("pd", perimeter.clone()),
                ("ps", perimeter),
            ],
        );
    }
}

impl Mos {
    /// W of each finger when the device is drawn with `fingers`, rounded to the grid.
    /// The drawn total may miss W by up to WIDTH_ROUNDING of it.
    pub fn finger_width_nm(&self, fingers: u32) -> Result<i64> {
        if fingers == 0 {
            bail!("a device has at least one finger");
        }
        let count = fingers as i64;
        let finger = ((self.width_nm as f64 / count as f64 / kit::GRID as f64).round() as i64) * kit::GRID;
        if ((finger * count - self.width_nm).abs() as f64) > self.width_nm as f64 * WIDTH_ROUNDING {
            bail!("W of {} nm does not split into {fingers} fingers on the {} nm grid", self.width_nm, kit::GRID);
        }
        let (_, min_width) = self.model.minimum_nm();
        if finger < min_width {
            bail!("{fingers} fingers of {finger} nm are narrower than the {min_width} nm of {}", self.model.name());
        }
        Ok(finger)
    }

    /// Diffusion to the left and right edges of the cell: the widest layer grown from it.
    fn side_margin(&self) -> i64 {
        let mut margin = ROW_MARGIN;
        if self.model.is_pmos() {
            margin = margin.max(kit::NWELL_ENCLOSE_PDIFF);
        }
        if self.model.has_lvtn() {
            margin = margin.max(kit::LVTN_ENCLOSE_GATE);
        }
        if self.model.is_native() {
            margin = margin.max(kit::HVI_ENCLOSE_DIFF).max(kit::HVNTM_ENCLOSE_DIFF);
        }
        margin
    }

    /// Width and height of the drawn cell, found without drawing it.
    ///
    /// A PMOS cell's n-well is its whole bounding box. The implants, LVTN, thick
    /// oxide and well run out to the left and right edges, so cells of one type and
    /// oxide abut side by side with their diffusions level. PMOS cells of unequal
    /// height then leave notches in their joined well, which the ring's own well
    /// has to fill.
    pub fn outline_nm(&self, fingers: u32) -> Result<(i64, i64)> {
        let finger = self.finger_width_nm(fingers)?;
        let width = diffusion_length(fingers as i64, self.length_nm) + 2 * self.side_margin();
        let height = BELOW_DIFFUSION + finger + STRAP_GAP + STRAP_WIDTH;
        Ok((width, height))
    }

    /// The diffusion in the coordinates of the drawn cell, for the spacing of a tap
    /// ring or of a neighbour's well.
    pub fn diffusion_nm(&self, fingers: u32) -> Result<Rect> {
        let finger = self.finger_width_nm(fingers)?;
        let (x0, y0) = (self.side_margin(), BELOW_DIFFUSION);
        Ok(Rect::new(x0, y0, x0 + diffusion_length(fingers as i64, self.length_nm), y0 + finger))
    }

    /// The device alone between the ports of MOS_PORTS.
    pub fn schematic(&self, name: &str) -> Subckt {
        let mut subckt = Subckt::new(name, &MOS_PORTS);
        self.place_in(&mut subckt, "XM", "D", "G", "S", "B");
        subckt
    }

    /// The device drawn with `fingers` of equal width. Its drain, gate and source are
    /// pins on metal 1, and its bulk a label on the n-well or the substrate.
    pub fn layout(&self, name: &str, fingers: u32) -> Result<Layout> {
        let mut layout = Layout::new(name);
        let drawn = self.draw(&mut layout, name, fingers, 0)?;
        layout.pin("D", kit::MET1, drawn.drain, PinUse::Signal);
        layout.pin("G", kit::MET1, drawn.gate, PinUse::Signal);
        layout.pin("S", kit::MET1, drawn.source, PinUse::Signal);
        self.label_bulk(&mut layout, "B", drawn.diffusion);
        layout.move_to_origin();
        layout.validate()?;
        Ok(layout)
    }

    fn label_bulk(&self, layout: &mut Layout, name: &str, diffusion: Rect) {
        let layer = if self.model.is_pmos() { kit::label_of(kit::NWELL) } else { kit::SUBSTRATE_LABEL };
        let snap = |value: i64| value.div_euclid(kit::GRID) * kit::GRID;
        layout.label(name, layer, snap(diffusion.center_x()), snap(diffusion.center_y()));
    }

    /// Draws the device with its outline starting at `left` and its diffusion at y = 0.
    fn draw(&self, layout: &mut Layout, role: &str, fingers: u32, left: i64) -> Result<Drawn> {
        self.check(role)?;
        let finger = self.finger_width_nm(fingers).with_context(|| role.to_string())?;
        let length = self.length_nm;
        if length % kit::GRID != 0 {
            bail!("{role}: L of {length} nm is off the {} nm grid", kit::GRID);
        }
        let count = fingers as i64;
        let x0 = left + self.side_margin();
        let diffusion = Rect::new(x0, 0, x0 + diffusion_length(count, length), finger);
        layout.add(kit::DIFF, diffusion);

        // Gate fingers and the poly bar under the drain strap
        let bar_top = -GATE_BAR_OFFSET;
        let bar_bottom = bar_top - GATE_BAR_HEIGHT;
        let gates: Vec<Rect> = (0..count)
            .map(|index| {
                let gate_x = x0 + DIFFUSION_LENGTH_NM + index * (length + INNER_REGION);
                Rect::new(gate_x, bar_bottom, gate_x + length, finger + kit::POLY_ENDCAP)
            })
            .collect();
        layout.add_all(kit::POLY, gates.iter().copied());
        let span = gates[0].union(&gates[gates.len() - 1]);
        let short = (GATE_BAR_MIN_WIDTH - span.width()).max(0);
        let widen = (short + 2 * kit::GRID - 1) / (2 * kit::GRID) * kit::GRID;
        let bar = Rect::new(span.x0 - widen, bar_bottom, span.x1 + widen, bar_top);
        layout.add(kit::POLY, bar);

        // Gate contacts up to metal 1
        let poly_cuts = cut_array(bar, kit::LICON_SIZE, kit::LICON_SPACE, kit::POLY_ENCLOSE_LICON, kit::POLY_ENCLOSE_LICON)?;
        let cut_box = poly_cuts.iter().fold(poly_cuts[0], |all, cut| all.union(cut));
        layout.add(kit::NPC, cut_box.grow(kit::NPC_ENCLOSE_POLY_LICON));
        layout.add_all(kit::LICON, poly_cuts);
        layout.add(kit::LI, bar);
        layout.add_all(kit::MCON, cut_array(bar, kit::MCON_SIZE, kit::MCON_SPACE, kit::MET1_ENCLOSE_MCON_END, kit::MET1_ENCLOSE_MCON)?);
        layout.add(kit::MET1, bar);

        // Straps
        let source = Rect::new(diffusion.x0, finger + STRAP_GAP, diffusion.x1, finger + STRAP_GAP + STRAP_WIDTH);
        let drain = Rect::new(diffusion.x0, -STRAP_GAP - STRAP_WIDTH, diffusion.x1, -STRAP_GAP);
        layout.add(kit::MET1, source);
        layout.add(kit::MET1, drain);

        // Source and drain columns, each run on metal 1 to its strap
        for region in 0..=count {
            let start = if region == 0 { diffusion.x0 } else { gates[region as usize - 1].x1 };
            let end = if region == count { diffusion.x1 } else { gates[region as usize].x0 };
            let area = Rect::new(start, 0, end, finger);
            let cuts = cut_array(area, kit::LICON_SIZE, kit::LICON_SPACE, kit::LICON_SPACE_GATE, kit::DIFF_ENCLOSE_LICON)?;
            let column = cuts.iter().fold(cuts[0], |all, cut| all.union(cut));
            layout.add_all(kit::LICON, cuts);
            let strip = Rect::new(column.x0, column.y0 - kit::LI_ENCLOSE_LICON_END, column.x1, column.y1 + kit::LI_ENCLOSE_LICON_END);
            layout.add(kit::LI, strip);
            layout.add_all(kit::MCON, cut_array(strip, kit::MCON_SIZE, kit::MCON_SPACE, 0, kit::MET1_ENCLOSE_MCON_END)?);
            let (bottom, top) = if region % 2 == 0 { (strip.y0, source.y1) } else { (drain.y0, strip.y1) };
            let center = strip.center_x();
            layout.add(kit::MET1, Rect::new(center - COLUMN_METAL_WIDTH / 2, bottom, center + COLUMN_METAL_WIDTH / 2, top));
        }

        let margin = self.side_margin();
        let outline = Rect::new(left, -BELOW_DIFFUSION, diffusion.x1 + margin, source.y1);

        // Implants, threshold adjust, thick oxide and well, out to the sides of the cell
        let band = |enclosure: i64| Rect::new(outline.x0, diffusion.y0 - enclosure, outline.x1, diffusion.y1 + enclosure);
        let implant = if self.model.is_pmos() { kit::PSDM } else { kit::NSDM };
        layout.add(implant, band(kit::IMPLANT_ENCLOSE_DIFF));
        if self.model.has_lvtn() {
            layout.add(kit::LVTN, band(kit::LVTN_ENCLOSE_GATE));
        }
        if self.model.is_native() {
            layout.add(kit::HVI, band(kit::HVI_ENCLOSE_DIFF));
            layout.add(kit::HVNTM, band(kit::HVNTM_ENCLOSE_DIFF));
            layout.add(kit::LVID, band(kit::LVTN_ENCLOSE_GATE));
        }
        if self.model.is_pmos() {
            layout.add(kit::NWELL, outline);
        }
        Ok(Drawn { diffusion, source, drain, gate: bar, outline })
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

    /// Width and height of the drawn gate, found without drawing it.
    pub fn outline_nm(&self, nmos_fingers: u32, pmos_fingers: u32) -> Result<(i64, i64)> {
        let (nmos_width, nmos_height) = self.nmos.outline_nm(nmos_fingers)?;
        let (pmos_width, pmos_height) = self.pmos.outline_nm(pmos_fingers)?;
        Ok((nmos_width + TRANSGATE_GAP + pmos_width, nmos_height.max(pmos_height)))
    }

    /// The gate alone between the ports of TRANSGATE_PORTS.
    pub fn schematic(&self, name: &str) -> Subckt {
        let mut subckt = Subckt::new(name, &TRANSGATE_PORTS);
        self.place(&mut subckt, "X", ("A", "B"), "GN", "GP", "NW");
        subckt
    }

    /// The NMOS drawn at the left and the PMOS at the right, with drains joined on
    /// metal 1 below the diffusions as end A and sources above them as end B.
    pub fn layout(&self, name: &str, nmos_fingers: u32, pmos_fingers: u32) -> Result<Layout> {
        self.check(name)?;
        if self.nmos.model.is_native() {
            bail!("{name}: a native NMOS is not drawn beside a PMOS, whose well would have to clear its thick oxide");
        }
        let mut layout = Layout::new(name);
        let nmos = self.nmos.draw(&mut layout, &format!("{name}.nmos"), nmos_fingers, 0)?;
        let pmos = self.pmos.draw(&mut layout, &format!("{name}.pmos"), pmos_fingers, nmos.outline.x1 + TRANSGATE_GAP)?;

        // Drain straps lie level, and the lower source strap rises to the higher one
        let drains = nmos.drain.union(&pmos.drain);
        layout.add(kit::MET1, drains);
        let top = nmos.source.y1.max(pmos.source.y1);
        let sources = Rect::new(nmos.source.x0, top - STRAP_WIDTH, pmos.source.x1, top);
        layout.add(kit::MET1, sources);
        for strap in [nmos.source, pmos.source] {
            if strap.y1 < top {
                layout.add(kit::MET1, Rect::new(strap.x0, strap.y0, strap.x1, top));
            }
        }

        layout.pin("A", kit::MET1, drains, PinUse::Signal);
        layout.pin("B", kit::MET1, sources, PinUse::Signal);
        layout.pin("GN", kit::MET1, nmos.gate, PinUse::Signal);
        layout.pin("GP", kit::MET1, pmos.gate, PinUse::Signal);
        self.pmos.label_bulk(&mut layout, "NW", pmos.diffusion);
        self.nmos.label_bulk(&mut layout, "VSS", nmos.diffusion);
        layout.move_to_origin();
        layout.validate()?;
        Ok(layout)
    }

    /// Places both halves between the two `ends`, named NAMEN and NAMEP, the PMOS on `well`.
    pub fn place(&self, subckt: &mut Subckt, name: &str, ends: (&str, &str), nmos_gate: &str, pmos_gate: &str, well: &str) {
        let (a, b) = ends;
        self.nmos.place_in(subckt, &format!("{name}N"), a, nmos_gate, b, "VSS");
        self.pmos.place_in(subckt, &format!("{name}P"), a, pmos_gate, b, well);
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
        gate.place(&mut subckt, "XS", ("A", "B"), "EN", "ENB", "VH");
        let text = subckt.to_spice();
        assert!(text.contains("XSN A EN B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57\n"), "{text}");
        assert!(text.contains("XSP A ENB B VH sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 "), "{text}");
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
        let native = Mos { model: Model::Nfet03v3Nvt, width_nm: 8000, length_nm: 500 };
        assert!(native.check("x").is_ok());
        assert!(Mos { length_nm: 495, ..native }.check("x").is_err());
        assert!(Mos { length_nm: 905, ..native }.check("x").is_err());
        assert!(Mos { width_nm: 100_005, ..native }.check("x").is_err());
    }

    fn shapes(layout: &Layout, layer: kit::Layer) -> Vec<Rect> {
        layout.shapes.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| *rect).collect()
    }

    /// W and L of every gate, where a poly finger crosses a diffusion.
    fn gates(layout: &Layout) -> Vec<(i64, i64)> {
        let mut found = Vec::new();
        for diffusion in shapes(layout, kit::DIFF) {
            for poly in shapes(layout, kit::POLY) {
                let crosses = poly.y0 < diffusion.y0 && poly.y1 > diffusion.y1;
                if crosses && poly.x0 > diffusion.x0 && poly.x1 < diffusion.x1 {
                    found.push((diffusion.height(), poly.width()));
                }
            }
        }
        found
    }

    /// Groups of metal 1 shapes that touch, each as the names of the pins on it.
    fn metal_nets(layout: &Layout) -> Vec<Vec<String>> {
        let metal = shapes(layout, kit::MET1);
        let mut group: Vec<usize> = (0..metal.len()).collect();
        fn root(group: &mut [usize], index: usize) -> usize {
            let mut at = index;
            while group[at] != at {
                at = group[at];
            }
            at
        }
        for first in 0..metal.len() {
            for second in first + 1..metal.len() {
                let (a, b) = (metal[first], metal[second]);
                if a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1 {
                    let (left, right) = (root(&mut group, first), root(&mut group, second));
                    group[left] = right;
                }
            }
        }
        let mut nets: Vec<(usize, Vec<String>)> = Vec::new();
        for (index, shape) in metal.iter().enumerate() {
            let key = root(&mut group, index);
            let pins = layout.pins.iter().filter(|pin| shape.contains(&pin.rect)).map(|pin| pin.name.clone());
            match nets.iter_mut().find(|(net, _)| *net == key) {
                Some((_, names)) => names.extend(pins),
                None => nets.push((key, pins.collect())),
            }
        }
        let mut named: Vec<Vec<String>> = nets
            .into_iter()
            .map(|(_, mut names)| {
                names.sort();
                names.dedup();
                names
            })
            .collect();
        named.sort();
        named
    }

    fn lvt_nmos() -> Mos {
        Mos { model: Model::Nfet01v8Lvt, width_nm: 4000, length_nm: 150 }
    }

    fn lvt_pmos() -> Mos {
        Mos { model: Model::Pfet01v8Lvt, width_nm: 3000, length_nm: 350 }
    }

    #[test]
    fn fingers_share_the_width_exactly() {
        let layout = lvt_nmos().layout("n", 2).unwrap();
        assert_eq!(gates(&layout), [(2000, 150), (2000, 150)]);
        let layout = lvt_pmos().layout("p", 3).unwrap();
        assert_eq!(gates(&layout), [(1000, 350); 3]);
        let single = Mos { model: Model::Pfet01v8, width_nm: 840, length_nm: 150 };
        assert_eq!(gates(&single.layout("p", 1).unwrap()), [(840, 150)]);
    }

    #[test]
    fn fingers_round_to_the_grid_within_a_thousandth() {
        let device = |width_nm| Mos { model: Model::Pfet01v8Lvt, width_nm, length_nm: 500 };
        assert_eq!(device(40_690).finger_width_nm(4).unwrap(), 10_175);
        assert_eq!(device(5_005).finger_width_nm(2).unwrap(), 2_505);
        assert!(device(4_995).finger_width_nm(2).is_err());
        assert!(device(3_000).finger_width_nm(0).is_err());
    }

    #[test]
    fn schematic_is_the_netlist_instance() {
        let text = lvt_nmos().schematic("n").to_spice();
        assert_eq!(text, ".subckt n D G S B\nXM D G S B sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57\n.ends n\n");
    }

    #[test]
    fn one_finger_has_the_netlist_junctions() {
        // The end regions are as long as the contacted finger of the netlist
        let device = Mos { model: Model::Nfet01v8, width_nm: 420, length_nm: 150 };
        let layout = device.layout("n", 1).unwrap();
        let diffusion = shapes(&layout, kit::DIFF)[0];
        assert_eq!(diffusion.width(), 2 * DIFFUSION_LENGTH_NM + 150);
        assert_eq!(diffusion.height(), 420);
    }

    #[test]
    fn terminals_stay_apart_on_metal() {
        let nets = metal_nets(&lvt_pmos().layout("p", 3).unwrap());
        assert_eq!(nets, [["D"], ["G"], ["S"]]);
        let nets = metal_nets(&lvt_nmos().layout("n", 2).unwrap());
        assert_eq!(nets, [["D"], ["G"], ["S"]]);
        let gate = TransGate { nmos: lvt_nmos(), pmos: Mos { model: Model::Pfet01v8, width_nm: 2000, length_nm: 150 } };
        let nets = metal_nets(&gate.layout("tg", 2, 1).unwrap());
        assert_eq!(nets, [["A"], ["B"], ["GN"], ["GP"]]);
    }

    #[test]
    fn layers_follow_the_model() {
        let layout = lvt_pmos().layout("p", 3).unwrap();
        assert_eq!(shapes(&layout, kit::NWELL), [layout.bbox().unwrap()]);
        assert_eq!(shapes(&layout, kit::LVTN).len(), 1);
        assert_eq!(shapes(&layout, kit::PSDM).len(), 1);
        assert!(shapes(&layout, kit::NSDM).is_empty());
        assert_eq!(layout.labels[0].layer, kit::label_of(kit::NWELL));

        let layout = Mos { model: Model::Nfet01v8, width_nm: 1000, length_nm: 150 }.layout("n", 1).unwrap();
        assert!(shapes(&layout, kit::NWELL).is_empty());
        assert!(shapes(&layout, kit::LVTN).is_empty());
        assert_eq!(layout.labels[0].layer, kit::SUBSTRATE_LABEL);

        let layout = Mos { model: Model::Nfet03v3Nvt, width_nm: 16000, length_nm: 500 }.layout("z", 2).unwrap();
        for layer in [kit::HVI, kit::HVNTM, kit::LVID, kit::LVTN, kit::NSDM] {
            assert_eq!(shapes(&layout, layer).len(), 1, "{}", layer.name);
        }
    }

    #[test]
    fn implants_reach_the_sides_for_abutment() {
        let native = Mos { model: Model::Nfet03v3Nvt, width_nm: 8000, length_nm: 500 };
        let plain = Mos { model: Model::Nfet01v8, width_nm: 420, length_nm: 150 };
        for device in [lvt_nmos(), lvt_pmos(), native, plain] {
            let layout = device.layout("x", 1).unwrap();
            let bbox = layout.bbox().unwrap();
            for layer in [kit::NSDM, kit::PSDM, kit::LVTN, kit::HVI, kit::HVNTM, kit::NWELL] {
                for shape in shapes(&layout, layer) {
                    assert_eq!((shape.x0, shape.x1), (bbox.x0, bbox.x1), "{device:?} {}", layer.name);
                }
            }
            let diffusion = device.diffusion_nm(1).unwrap();
            assert!(2 * (diffusion.x0 - bbox.x0) >= kit::DIFF_SPACE, "{device:?}");
        }
    }

    #[test]
    fn outline_is_the_drawn_box() {
        let native = Mos { model: Model::Nfet03v3Nvt, width_nm: 16000, length_nm: 500 };
        let plain = Mos { model: Model::Nfet01v8, width_nm: 420, length_nm: 4000 };
        for (device, fingers) in [(lvt_nmos(), 2), (lvt_pmos(), 3), (native, 4), (plain, 1)] {
            let layout = device.layout("x", fingers).unwrap();
            let bbox = layout.bbox().unwrap();
            assert_eq!(device.outline_nm(fingers).unwrap(), (bbox.width(), bbox.height()), "{device:?}");
            assert_eq!(device.diffusion_nm(fingers).unwrap(), shapes(&layout, kit::DIFF)[0], "{device:?}");
        }
        let gate = TransGate { nmos: lvt_nmos(), pmos: Mos { width_nm: 12000, ..lvt_pmos() } };
        let bbox = gate.layout("tg", 2, 3).unwrap().bbox().unwrap();
        assert_eq!(gate.outline_nm(2, 3).unwrap(), (bbox.width(), bbox.height()));
    }

    #[test]
    fn sizes_that_cannot_be_drawn_fail() {
        // 1 um does not split into three fingers on the grid, and 0.84 um gives fingers under the bins
        assert!(Mos { width_nm: 1000, ..lvt_nmos() }.layout("n", 3).is_err());
        assert!(Mos { width_nm: 840, ..lvt_nmos() }.layout("n", 3).is_err());
        assert!(Mos { width_nm: 840, ..lvt_nmos() }.layout("n", 2).is_ok());
        assert!(lvt_nmos().layout("n", 0).is_err());
        assert!(Mos { length_nm: 150, ..lvt_pmos() }.layout("p", 3).is_err());
        assert!(Mos { length_nm: 352, ..lvt_pmos() }.layout("p", 3).is_err());
        let swapped = TransGate { nmos: lvt_pmos(), pmos: lvt_nmos() };
        assert!(swapped.layout("tg", 3, 2).is_err());
        let native = TransGate { nmos: Mos { model: Model::Nfet03v3Nvt, width_nm: 8000, length_nm: 500 }, pmos: lvt_pmos() };
        assert!(native.layout("tg", 1, 3).is_err());
    }

    #[test]
    fn transmission_gate_joins_its_ends() {
        let gate = TransGate { nmos: lvt_nmos(), pmos: lvt_pmos() };
        let text = gate.schematic("tg").to_spice();
        assert!(text.starts_with(".subckt tg A B GN GP NW VSS\nXN A GN B VSS sky130_fd_pr__nfet_01v8_lvt "), "{text}");
        assert!(text.contains("\nXP A GP B NW sky130_fd_pr__pfet_01v8_lvt "), "{text}");
        let layout = gate.layout("tg", 2, 3).unwrap();
        assert_eq!(gates(&layout), [(2000, 150), (2000, 150), (1000, 350), (1000, 350), (1000, 350)]);
        assert_eq!(shapes(&layout, kit::NWELL).len(), 1);
        let labels: Vec<&str> = layout.labels.iter().map(|label| label.text.as_str()).collect();
        assert_eq!(labels, ["NW", "VSS"]);
    }
}
