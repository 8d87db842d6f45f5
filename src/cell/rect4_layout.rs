//! The layout of Rect4: its power cells and mode network drawn flat into one cell,
//! with the straps that join them.
//!
//! The four power cells stand in a row above the mode network, in the order of its
//! gate pins, so each gate runs a few micrometres up to the gate bar of its device.
//! The drains of each RF pair share a metal 3 pad that drops down its own side of the
//! mode network to the RF pins on the bottom edge. VOUT rises from the PMOS sources
//! over the row to the top edge on metal 3, and VSS leaves the NMOS sources on metal 4
//! for the left edge, where a branch also runs down to the mode network's VSS pin.

use anyhow::{bail, Context, Result};

use crate::cell::Rect4;
use crate::kit::{self, Layer};
use crate::layout::geom::cut_array;
use crate::layout::{Layout, PinUse, Rect};

/// A power cell of the row, with the nets of its drain and gate.
struct Slot {
    instance: &'static str,
    pmos: bool,
    drain: &'static str,
    gate: &'static str,
}

/// The row from left to right, in the order of the mode network's gate pins.
const ROW: [Slot; 4] = [
    Slot { instance: "XM4", pmos: true, drain: "RFN", gate: "G4" },
    Slot { instance: "XM2", pmos: false, drain: "RFN", gate: "G2" },
    Slot { instance: "XM1", pmos: false, drain: "RFP", gate: "G1" },
    Slot { instance: "XM3", pmos: true, drain: "RFP", gate: "G3" },
];

const NETWORK: &str = "XMN";

/// The mode pins leave on the right edge.
const RIGHT_PORTS: [&str; 2] = ["DN", "DP"];

// Drawing choices of our own, in nm
const CELL_GAP: i64 = 400;
const METAL_SPACE: i64 = 500;
const PIN_LENGTH: i64 = 400;
const JOG_SPACE: i64 = 300;
const MIN_CHANNEL: i64 = 1_000;

/// The design's strap current is the hand equation's 90 degree pulse, 4.44 mA at 2 mW.
/// Held steady states of the schematic at 2 mW over the 15 corners peak at up to
/// 3.71 mA in ALL-D, 4.68 mA in NS-PD, 5.18 mA in ND-PS and 8.01 mA in ALL-S, whose
/// switches also conduct backwards. The top's straps are sized for 1.85 times the pulse.
const WORST_MODE_FACTOR: f64 = 1.85;

/// The mode network's ports carry only the charge of the power gates, at most about
/// 1 pF each, which is near 0.1 mA at 13.56 MHz. Its own buses behind those pins are
/// 2 um wide, so the branches that reach them are drawn as wide and not to the peak
/// current.
const BRANCH_WIDTH: i64 = 2_000;

/// Cut margins that meet the end enclosure of both metals around a via
const VIA1_MARGIN: i64 = kit::MET1_ENCLOSE_VIA_END;
const VIA2_MARGIN: i64 = kit::MET2_ENCLOSE_VIA2_END;
const VIA3_MARGIN: i64 = kit::MET3_ENCLOSE_VIA3_END;

// Power cells side by side, their p+ rings and implants apart
const _: () = assert!(CELL_GAP >= kit::IMPLANT_SPACE);
const _: () = assert!(CELL_GAP + 2 * kit::IMPLANT_ENCLOSE_DIFF >= kit::DIFF_SPACE);

// Straps and branches
const _: () = assert!(METAL_SPACE >= kit::MET3_WIDE_SPACE && METAL_SPACE >= kit::MET4_WIDE_SPACE);
const _: () = assert!(BRANCH_WIDTH >= kit::VIA3_SIZE + 2 * VIA3_MARGIN && BRANCH_WIDTH >= kit::MET4_WIDTH);
const _: () = assert!(BRANCH_WIDTH * BRANCH_WIDTH >= kit::MET4_MIN_AREA && BRANCH_WIDTH * BRANCH_WIDTH >= kit::MET3_MIN_AREA);
const _: () = assert!(PIN_LENGTH <= BRANCH_WIDTH);
const _: () = assert!(VIA1_MARGIN >= kit::MET1_ENCLOSE_VIA && VIA1_MARGIN >= kit::MET2_ENCLOSE_VIA_END);
const _: () = assert!(VIA2_MARGIN >= kit::MET2_ENCLOSE_VIA2 && VIA2_MARGIN >= kit::MET3_ENCLOSE_VIA2);
const _: () = assert!(VIA3_MARGIN >= kit::MET4_ENCLOSE_VIA3);

// Gate wires in the channel, between the p+ frame of the mode network and the rings of the row
const _: () = assert!(JOG_SPACE >= kit::MET2_WIDE_SPACE);
const _: () = assert!(MIN_CHANNEL >= kit::IMPLANT_SPACE);

/// A child cell as drawn in the top.
#[derive(Clone, Debug)]
pub struct Placed {
    pub instance: &'static str,
    pub cell: String,
    pub outline: Rect,
}

/// Which way current runs along a strap.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flow {
    Across,
    Up,
}

/// Top-level metal that carries current, with the peak current it was sized for.
#[derive(Clone, Debug)]
pub struct Strap {
    pub net: &'static str,
    pub layer: Layer,
    pub rect: Rect,
    pub flow: Flow,
    pub current_ma: f64,
}

impl Strap {
    /// Width of the strap square to its flow.
    pub fn across(&self) -> i64 {
        match self.flow {
            Flow::Across => self.rect.height(),
            Flow::Up => self.rect.width(),
        }
    }
}

/// The drawn block and what its tests look at.
pub struct Drawing {
    pub layout: Layout,
    pub placed: Vec<Placed>,
    pub straps: Vec<Strap>,
}

/// Narrowest strap on the grid for a peak current, at the kit module's metal current density.
fn strap_width_nm(current_ma: f64) -> Result<i64> {
    if !(current_ma.is_finite() && current_ma > 0.0) {
        bail!("strap current of {current_ma} mA is not a positive number");
    }
    let exact = current_ma / kit::MET12_CURRENT_MA_PER_UM * 1000.0;
    let steps = (exact / kit::GRID as f64 - 1e-9).ceil() as i64;
    Ok(steps.max(1) * kit::GRID)
}

/// Whether a strap of this width carries the current at the kit module's density.
fn carries(width_nm: i64, current_ma: f64) -> bool {
    width_nm as f64 * kit::MET12_CURRENT_MA_PER_UM >= current_ma * 1000.0 * (1.0 - 1e-12)
}

fn snap(value: i64) -> i64 {
    value.div_euclid(kit::GRID) * kit::GRID
}

fn intersect(a: &Rect, b: &Rect) -> Option<Rect> {
    let (x0, y0, x1, y1) = (a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (x0 < x1 && y0 < y1).then(|| Rect::new(x0, y0, x1, y1))
}

/// The pin of a child cell, which must lie on the layer that the top routes to.
fn pin_of(cell: &Layout, name: &str, layer: Layer) -> Result<Rect> {
    let pin = cell.pins.iter().find(|pin| pin.name == name).with_context(|| format!("{} has no pin {name}", cell.name))?;
    if pin.layer != layer {
        bail!("{}: pin {name} is on {}, where the top expects {}", cell.name, pin.layer.name, layer.name);
    }
    Ok(pin.rect)
}

/// The bus of a mode network port: the shape under its pin that runs furthest along its edge.
fn bus_under(cell: &Layout, pin: Rect, layer: Layer, along: Flow) -> Result<Rect> {
    cell.shapes
        .iter()
        .filter(|(on, rect)| *on == layer && rect.contains(&pin))
        .map(|(_, rect)| *rect)
        .max_by_key(|rect| if along == Flow::Across { rect.width() } else { rect.height() })
        .with_context(|| format!("{}: no {} under the pin at {pin:?}", cell.name, layer.name))
}

fn touch(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

fn near(a: &Rect, b: &Rect, space: i64) -> bool {
    a.x0 < b.x1 + space && b.x0 < a.x1 + space && a.y0 < b.y1 + space && b.y0 < a.y1 + space
}

fn outline_of(cell: &Layout) -> Result<Rect> {
    let bbox = cell.bbox().with_context(|| format!("{} is empty", cell.name))?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        bail!("{} does not start at the origin", cell.name);
    }
    Ok(bbox)
}

/// Fails on two shapes of different nets that touch or come closer than `space`.
fn check_apart(shapes: &[(&str, Rect)], space: i64) -> Result<()> {
    for (index, (net, a)) in shapes.iter().enumerate() {
        for (other, b) in &shapes[index + 1..] {
            if net != other && near(a, b, space) {
                bail!("{net} at {a:?} and {other} at {b:?} are closer than {space} nm");
            }
        }
    }
    Ok(())
}

/// Fails on top-level metal that comes within `space` of a child's metal, unless both
/// meet the same bus of that child, which is where the top joins it.
fn check_clear(mine: &[(&str, Rect)], theirs: &[Rect], buses: &[(&str, Rect)], space: i64) -> Result<()> {
    for (net, a) in mine {
        for b in theirs.iter().filter(|b| near(a, b, space)) {
            let joined = buses.iter().any(|(bus_net, bus)| bus_net == net && touch(a, bus) && touch(b, bus));
            if !joined {
                bail!("{net} at {a:?} comes within {space} nm of the mode network's metal at {b:?}");
            }
        }
    }
    Ok(())
}

/// Vias of one kind over the overlap of two metals, failing where none fits.
fn vias(layout: &mut Layout, cut: Layer, lower: &Rect, upper: &Rect, what: &str) -> Result<()> {
    let (size, space, margin) = match cut {
        kit::VIA1 => (kit::VIA_SIZE, kit::VIA_SPACE, VIA1_MARGIN),
        kit::VIA2 => (kit::VIA2_SIZE, kit::VIA2_SPACE, VIA2_MARGIN),
        _ => (kit::VIA3_SIZE, kit::VIA3_SPACE, VIA3_MARGIN),
    };
    let area = intersect(lower, upper).with_context(|| format!("{what}: the metals do not overlap"))?;
    let cuts = cut_array(area, size, space, margin, margin).with_context(|| what.to_string())?;
    layout.add_all(cut, cuts);
    Ok(())
}

/// Where a child's pins are, moved into the top.
struct Child<'a> {
    cell: &'a Layout,
    x: i64,
    y: i64,
}

impl Child<'_> {
    fn pin(&self, name: &str, layer: Layer) -> Result<Rect> {
        Ok(pin_of(self.cell, name, layer)?.shift(self.x, self.y))
    }

    fn outline(&self) -> Result<Rect> {
        Ok(outline_of(self.cell)?.shift(self.x, self.y))
    }
}

/// Ends of a gate wire from the mode network's pin up to the gate bar of its device.
fn gate_wire(pin: Rect, bar: Rect, jog_y: Option<i64>) -> Result<Vec<Rect>> {
    let half = pin.width() / 2;
    if bar.width() < pin.width() {
        bail!("a gate bar {} nm long is shorter than the {} nm gate wire", bar.width(), pin.width());
    }
    let x = pin.center_x();
    let target = x.clamp(bar.x0 + half, bar.x1 - half);
    let wire = pin.width();
    Ok(match jog_y {
        None => {
            if target != x {
                bail!("the gate wire at {x} misses its bar at {}..{}", bar.x0, bar.x1);
            }
            vec![Rect::new(x - half, pin.y0, x + half, bar.y1)]
        }
        Some(y) => vec![
            Rect::new(x - half, pin.y0, x + half, y + wire),
            Rect::new(x.min(target) - half, y, x.max(target) + half, y + wire),
            Rect::new(target - half, y, target + half, bar.y1),
        ],
    })
}

impl Rect4 {
    pub fn layout(&self) -> Result<Layout> {
        Ok(self.drawing()?.layout)
    }

    /// Peak current of a power device at 2 mW in its worst mode, which every strap carries.
    pub fn peak_current_ma(&self) -> f64 {
        WORST_MODE_FACTOR * self.nmos.strap_current_ma.max(self.pmos.strap_current_ma)
    }

    pub fn drawing(&self) -> Result<Drawing> {
        let nmos = self.nmos.layout()?;
        let pmos = self.pmos.layout()?;
        let network = self.modenet.layout()?;
        self.draw(&nmos, &pmos, &network, self.peak_current_ma())
    }

    /// The block drawn around its three child layouts, with straps for `current_ma`.
    fn draw(&self, nmos: &Layout, pmos: &Layout, network: &Layout, current_ma: f64) -> Result<Drawing> {
        let strap = strap_width_nm(current_ma).with_context(|| self.name.clone())?;
        let (nmos_box, pmos_box, network_box) = (outline_of(nmos)?, outline_of(pmos)?, outline_of(network)?);
        let cell_of = |slot: &Slot| if slot.pmos { pmos } else { nmos };
        let source_of = |slot: &Slot| if slot.pmos { "VOUT" } else { "VSS" };

        // Mode network between the RF drops, above the RF branch to its bottom pins
        let left_strip = strap.max(2 * BRANCH_WIDTH + METAL_SPACE);
        let network_x = left_strip + METAL_SPACE;
        let network_y = BRANCH_WIDTH + METAL_SPACE;
        let placed_network = Child { cell: network, x: network_x, y: network_y };
        let network_top = network_y + network_box.height();
        let row_width = 2 * pmos_box.width() + 2 * nmos_box.width() + 3 * CELL_GAP;
        let width = (network_x + network_box.width() + METAL_SPACE + strap).max(row_width);

        // Row across: the PMOS at the ends, the second NMOS under its gate pin where it can be
        let mut row_x = [0; 4];
        row_x[1] = pmos_box.width() + CELL_GAP;
        row_x[3] = width - pmos_box.width();
        let lowest = row_x[1] + nmos_box.width() + CELL_GAP;
        let highest = row_x[3] - CELL_GAP - nmos_box.width();
        let gate_pin = placed_network.pin(ROW[2].gate, kit::MET2)?;
        let bar = pin_of(nmos, "G", kit::MET2)?;
        row_x[2] = snap(gate_pin.x1 - bar.x1).clamp(lowest, highest);

        // Row height: every cell centred, so that drain and source straps line up
        let row_height = nmos_box.height().max(pmos_box.height());
        let lift = |slot: &Slot| snap((row_height - cell_of(slot).bbox().map_or(0, |bbox| bbox.height())) / 2);

        // Gates that cannot rise straight take a jog of their own in the channel
        let mut jogs: Vec<Option<i64>> = Vec::new();
        let mut jog_count = 0;
        for (index, slot) in ROW.iter().enumerate() {
            let pin = placed_network.pin(slot.gate, kit::MET2)?;
            let bar = pin_of(cell_of(slot), "G", kit::MET2)?.shift(row_x[index], 0);
            let half = pin.width() / 2;
            if pin.center_x() - half >= bar.x0 && pin.center_x() + half <= bar.x1 {
                jogs.push(None);
            } else {
                jogs.push(Some(network_top + JOG_SPACE + jog_count * (pin.width() + JOG_SPACE)));
                jog_count += 1;
            }
        }
        let wire = placed_network.pin(ROW[0].gate, kit::MET2)?.width();
        let channel = MIN_CHANNEL.max(JOG_SPACE + jog_count * (wire + JOG_SPACE));
        let row_y = network_top + channel;

        // Child cells
        let mut layout = Layout::new(&self.name);
        let mut placed = Vec::new();
        let mut cells: Vec<(Child, &Slot)> = Vec::new();
        for (index, slot) in ROW.iter().enumerate() {
            let child = Child { cell: cell_of(slot), x: row_x[index], y: row_y + lift(slot) };
            placed.push(Placed { instance: slot.instance, cell: child.cell.name.clone(), outline: child.outline()? });
            cells.push((child, slot));
        }
        placed.push(Placed { instance: NETWORK, cell: network.name.clone(), outline: placed_network.outline()? });
        for child in cells.iter().map(|(child, _)| child).chain([&placed_network]) {
            for (layer, rect) in &child.cell.shapes {
                layout.add(*layer, rect.shift(child.x, child.y));
            }
        }

        // Drain and source bands shared by the row
        let mut drains = Vec::new();
        let mut sources = Vec::new();
        for (child, slot) in &cells {
            drains.push(child.pin("D", kit::MET2)?);
            sources.push(child.pin(source_of(slot), kit::MET2)?);
        }
        let band = |rects: &[Rect]| (rects.iter().map(|rect| rect.y0).max().unwrap_or(0), rects.iter().map(|rect| rect.y1).min().unwrap_or(0));
        let (_, drain_y1) = band(&drains);
        let (source_y0, source_y1) = band(&sources);
        let source_pad_y0 = source_y0 + (METAL_SPACE - (source_y0 - drain_y1)).max(0);

        let mut straps: Vec<Strap> = Vec::new();
        let mut metal3: Vec<(&str, Rect)> = Vec::new();
        let mut metal4: Vec<(&str, Rect)> = Vec::new();
        let mut strap_on = |layout: &mut Layout, net: &'static str, layer: Layer, rect: Rect, flow: Option<Flow>| {
            layout.add(layer, rect);
            if layer == kit::MET3 {
                metal3.push((net, rect));
            } else {
                metal4.push((net, rect));
            }
            if let Some(flow) = flow {
                straps.push(Strap { net, layer, rect, flow, current_ma });
            }
        };

        // RF pads over each pair's drains, down to the channel, and trunks down to the bottom edge.
        // A pad carries the inner device's current across the outer one to its trunk.
        let rfn_pad = Rect::new(0, network_top, drains[1].x1, drain_y1);
        let rfp_pad = Rect::new(drains[2].x0, network_top, width, drain_y1);
        if rfn_pad.height() < strap {
            bail!("{}: the RF pads are {} nm high, too little for a {strap} nm strap", self.name, rfn_pad.height());
        }
        let rfn_trunk = Rect::new(0, 0, strap, drain_y1);
        let rfp_trunk = Rect::new(width - strap, 0, width, drain_y1);
        strap_on(&mut layout, "RFN", kit::MET3, rfn_pad, Some(Flow::Across));
        strap_on(&mut layout, "RFP", kit::MET3, rfp_pad, Some(Flow::Across));
        strap_on(&mut layout, "RFN", kit::MET3, rfn_trunk, Some(Flow::Up));
        strap_on(&mut layout, "RFP", kit::MET3, rfp_trunk, Some(Flow::Up));
        for (index, drain) in drains.iter().enumerate() {
            let pad = if index < 2 { rfn_pad } else { rfp_pad };
            vias(&mut layout, kit::VIA2, drain, &pad, &format!("{}: drain of {}", self.name, ROW[index].instance))?;
        }

        // VOUT rises over the PMOS sources to a strap along the top edge
        let top_y0 = row_y + row_height;
        let vout_top = Rect::new(sources[0].x0, top_y0, sources[3].x1, top_y0 + strap);
        strap_on(&mut layout, "VOUT", kit::MET3, vout_top, Some(Flow::Across));
        for index in [0, 3] {
            let leg = Rect::new(sources[index].x0, source_pad_y0, sources[index].x1, vout_top.y1);
            strap_on(&mut layout, "VOUT", kit::MET3, leg, Some(Flow::Up));
            vias(&mut layout, kit::VIA2, &sources[index], &leg, &format!("{}: source of {}", self.name, ROW[index].instance))?;
        }

        // The NMOS sources share a pad under the VSS strap
        let vss_pad = Rect::new(sources[1].x0, source_pad_y0, sources[2].x1, source_y1);
        strap_on(&mut layout, "VSS", kit::MET3, vss_pad, Some(Flow::Up));
        for index in [1, 2] {
            vias(&mut layout, kit::VIA2, &sources[index], &vss_pad, &format!("{}: source of {}", self.name, ROW[index].instance))?;
        }

        // Mode network VOUT: a branch up the left strip to the first PMOS source
        let vout_pin = placed_network.pin("VOUT", kit::MET4)?;
        let vout_x = BRANCH_WIDTH + METAL_SPACE;
        let landing = Rect::new(vout_x, source_pad_y0, vout_x + BRANCH_WIDTH, source_pad_y0 + BRANCH_WIDTH);
        let vout_leg = Rect::new(sources[0].x0, source_pad_y0, sources[0].x1, source_y1);
        if landing.x0 < vout_leg.x0 || landing.x1 > vout_leg.x1 {
            bail!("{}: the mode network's VOUT branch misses the source of {}", self.name, ROW[0].instance);
        }
        let vout_y = vout_pin.center_y() - BRANCH_WIDTH / 2;
        strap_on(&mut layout, "VOUT", kit::MET4, Rect::new(vout_x, vout_y, vout_pin.x1, vout_y + BRANCH_WIDTH), None);
        strap_on(&mut layout, "VOUT", kit::MET4, Rect::new(vout_x, vout_y, landing.x1, landing.y1), None);
        vias(&mut layout, kit::VIA3, &vout_leg, &landing, &format!("{}: VOUT branch", self.name))?;

        // VSS strap from the NMOS sources to the left edge, above the VOUT landing and over the top strap
        let vss_y0 = landing.y1 + METAL_SPACE;
        let vss_end = cells[3].0.pin("VSS", kit::MET1)?.x1;
        let vss_strap = Rect::new(0, vss_y0, vss_end, vss_y0 + strap);
        if vss_strap.y1 > vout_top.y1 {
            bail!("{}: the {strap} nm VSS strap reaches past the top edge", self.name);
        }
        strap_on(&mut layout, "VSS", kit::MET4, vss_strap, Some(Flow::Across));
        vias(&mut layout, kit::VIA3, &vss_pad, &vss_strap, &format!("{}: VSS pad", self.name))?;

        // Outer p+ rings of the PMOS cells tie to the VSS strap at their outer sides
        for index in [0, 3] {
            let ring = cells[index].0.pin("VSS", kit::MET1)?;
            let side_x0 = if index == 0 { ring.x0 } else { ring.x1 - ring.height() };
            let tie = Rect::new(side_x0, source_pad_y0, side_x0 + ring.height(), source_y1);
            let what = format!("{}: ring of {}", self.name, ROW[index].instance);
            vias(&mut layout, kit::VIA1, &tie, &tie, &what)?;
            layout.add(kit::MET2, tie);
            vias(&mut layout, kit::VIA2, &tie, &tie, &what)?;
            strap_on(&mut layout, "VSS", kit::MET3, tie, None);
            vias(&mut layout, kit::VIA3, &tie, &vss_strap, &what)?;
        }

        // Mode network VSS: a branch down the left edge
        let vss_pin = placed_network.pin("VSS", kit::MET4)?;
        let vss_branch_y = vss_pin.center_y() - BRANCH_WIDTH / 2;
        strap_on(&mut layout, "VSS", kit::MET4, Rect::new(0, vss_branch_y, BRANCH_WIDTH, vss_strap.y0), None);
        strap_on(&mut layout, "VSS", kit::MET4, Rect::new(0, vss_branch_y, vss_pin.x1, vss_branch_y + BRANCH_WIDTH), None);

        // Mode network RF pins: RFP on metal 3 under the network, RFN on metal 4 over its bus
        let rfp_bus = bus_under(network, pin_of(network, "RFP", kit::MET3)?, kit::MET3, Flow::Across)?.shift(network_x, network_y);
        let rfn_bus = bus_under(network, pin_of(network, "RFN", kit::MET3)?, kit::MET3, Flow::Across)?.shift(network_x, network_y);
        strap_on(&mut layout, "RFP", kit::MET3, Rect::new(rfp_bus.x0, 0, width, BRANCH_WIDTH), None);
        strap_on(&mut layout, "RFP", kit::MET3, Rect::new(rfp_bus.x0, 0, rfp_bus.x1, rfp_bus.y0 + BRANCH_WIDTH / 2), None);
        let rfn_branch = Rect::new(0, rfn_bus.y0, rfn_bus.x1, rfn_bus.y0 + BRANCH_WIDTH);
        strap_on(&mut layout, "RFN", kit::MET4, rfn_branch, None);
        vias(&mut layout, kit::VIA3, &rfn_trunk, &rfn_branch, &format!("{}: RFN branch", self.name))?;
        vias(&mut layout, kit::VIA3, &rfn_bus, &rfn_branch, &format!("{}: RFN branch", self.name))?;

        for strap in &straps {
            if !carries(strap.across(), strap.current_ma) {
                bail!("{}: the {} strap at {:?} is too narrow for {:.2} mA", self.name, strap.net, strap.rect, strap.current_ma);
            }
        }
        check_apart(&metal3, METAL_SPACE).with_context(|| format!("{}: metal 3", self.name))?;
        check_apart(&metal4, METAL_SPACE).with_context(|| format!("{}: metal 4", self.name))?;
        let theirs = |layer: Layer| -> Vec<Rect> {
            network.shapes.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| rect.shift(network_x, network_y)).collect()
        };
        let left_bus = |name: &str| -> Result<Rect> {
            Ok(bus_under(network, pin_of(network, name, kit::MET4)?, kit::MET4, Flow::Up)?.shift(network_x, network_y))
        };
        check_clear(&metal3, &theirs(kit::MET3), &[("RFP", rfp_bus)], METAL_SPACE).with_context(|| self.name.clone())?;
        let buses = [("VOUT", left_bus("VOUT")?), ("VSS", left_bus("VSS")?)];
        check_clear(&metal4, &theirs(kit::MET4), &buses, METAL_SPACE).with_context(|| self.name.clone())?;

        // Gate wires
        let mut gates: Vec<(&str, Rect)> = Vec::new();
        for (index, (child, slot)) in cells.iter().enumerate() {
            let pin = placed_network.pin(slot.gate, kit::MET2)?;
            let bar = child.pin("G", kit::MET2)?;
            for rect in gate_wire(pin, bar, jogs[index]).with_context(|| format!("{}: {}", self.name, slot.gate))? {
                layout.add(kit::MET2, rect);
                gates.push((slot.gate, rect));
            }
        }
        check_apart(&gates, kit::MET2_SPACE).with_context(|| format!("{}: gate wires", self.name))?;

        // Mode pins run out to the right edge
        let mut mode_pins = Vec::new();
        for name in RIGHT_PORTS {
            let pin = placed_network.pin(name, kit::MET1)?;
            layout.add(kit::MET1, Rect::new(pin.x0, pin.y0, width, pin.y1));
            mode_pins.push((name, Rect::new(width - PIN_LENGTH, pin.y0, width, pin.y1)));
        }

        // Ports on the edges
        let middle = snap(vout_top.center_x());
        layout.pin("RFP", kit::MET3, Rect::new(rfp_trunk.x0, 0, rfp_trunk.x1, PIN_LENGTH), PinUse::Signal);
        layout.pin("RFN", kit::MET3, Rect::new(rfn_trunk.x0, 0, rfn_trunk.x1, PIN_LENGTH), PinUse::Signal);
        layout.pin("VOUT", kit::MET3, Rect::new(middle - strap / 2, vout_top.y1 - PIN_LENGTH, middle + strap / 2, vout_top.y1), PinUse::Power);
        layout.pin("VSS", kit::MET4, Rect::new(0, vss_strap.y0, PIN_LENGTH, vss_strap.y1), PinUse::Ground);
        for (name, rect) in mode_pins {
            layout.pin(name, kit::MET1, rect, PinUse::Signal);
        }

        // Labels on every child pin under the top's net names, and the mode network's own labels
        let label_at = |layout: &mut Layout, text: &str, layer: Layer, rect: Rect| {
            layout.label(text, kit::label_of(layer), snap(rect.center_x()), snap(rect.center_y()));
        };
        for (child, slot) in &cells {
            for pin in &child.cell.pins {
                let net = match pin.name.as_str() {
                    "D" => slot.drain,
                    "G" => slot.gate,
                    "VOUT" if slot.pmos => "VOUT",
                    "VSS" => "VSS",
                    other => bail!("{}: {} has a pin {other} that the top does not know", self.name, child.cell.name),
                };
                label_at(&mut layout, net, pin.layer, pin.rect.shift(child.x, child.y));
            }
        }
        for pin in &network.pins {
            label_at(&mut layout, &pin.name, pin.layer, pin.rect.shift(network_x, network_y));
        }
        for label in &network.labels {
            layout.label(&label.text, label.layer, label.x + network_x, label.y + network_y);
        }

        layout.validate()?;
        Ok(Drawing { layout, placed, straps })
    }
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;

    fn sized() -> Rect4 {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs").join("rect4.sized.toml");
        crate::design::load(&path).unwrap().block
    }

    fn shapes(layout: &Layout, layer: Layer) -> Vec<Rect> {
        layout.shapes.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| *rect).collect()
    }

    fn children(block: &Rect4) -> (Layout, Layout, Layout) {
        (block.nmos.layout().unwrap(), block.pmos.layout().unwrap(), block.modenet.layout().unwrap())
    }

    #[test]
    fn every_cell_is_placed_once() {
        let block = sized();
        let drawing = block.drawing().unwrap();
        let mut drawn: Vec<&str> = drawing.placed.iter().map(|cell| cell.instance).collect();
        drawn.sort();
        let schematic = block.schematic();
        let mut names: Vec<&str> = schematic.instances.iter().map(|instance| instance.name.as_str()).collect();
        names.sort();
        assert_eq!(drawn, names);
        for instance in &schematic.instances {
            let cell = drawing.placed.iter().find(|cell| cell.instance == instance.name).unwrap();
            assert_eq!(cell.cell, instance.model, "{}", instance.name);
        }
        for (index, cell) in drawing.placed.iter().enumerate() {
            for other in &drawing.placed[index + 1..] {
                let (a, b) = (cell.outline, other.outline);
                assert!(a.x1 <= b.x0 || b.x1 <= a.x0 || a.y1 <= b.y0 || b.y1 <= a.y0, "{} and {}", cell.instance, other.instance);
            }
        }
    }

    #[test]
    fn ports_are_pins_on_their_edges() {
        let block = sized();
        let layout = block.layout().unwrap();
        let bbox = layout.bbox().unwrap();
        assert_eq!((bbox.x0, bbox.y0), (0, 0));
        let mut names: Vec<&str> = layout.pins.iter().map(|pin| pin.name.as_str()).collect();
        names.sort();
        let mut ports = block.ports();
        ports.sort();
        assert_eq!(names, ports);
        for pin in &layout.pins {
            let name = pin.name.as_str();
            let edge = match name {
                "RFP" | "RFN" => pin.rect.y0 == bbox.y0,
                "VOUT" => pin.rect.y1 == bbox.y1,
                "VSS" => pin.rect.x0 == bbox.x0,
                _ => RIGHT_PORTS.contains(&name) && pin.rect.x1 == bbox.x1,
            };
            assert!(edge, "{name} at {:?} in {bbox:?}", pin.rect);
            let label = layout.labels.iter().any(|label| label.text == name);
            assert!(label, "{name} has no label beside its pin");
        }
    }

    #[test]
    fn gate_and_inner_nets_are_labelled_on_metal() {
        let layout = sized().layout().unwrap();
        let nets = ["G1", "G2", "G3", "G4", "NG1", "NG2", "NG3", "NG4", "VHP", "VHN", "VLP", "VLN", "DNB", "DPB"];
        for net in nets {
            let labels: Vec<_> = layout.labels.iter().filter(|label| label.text == net).collect();
            assert!(!labels.is_empty(), "no label {net}");
            for label in labels {
                let metal = [kit::MET1, kit::MET2, kit::MET3, kit::MET4].into_iter().find(|layer| kit::label_of(*layer) == label.layer);
                let metal = metal.unwrap_or_else(|| panic!("{net} is on {}", label.layer.name));
                let point = Rect::new(label.x, label.y, label.x, label.y);
                assert!(shapes(&layout, metal).iter().any(|rect| rect.contains(&point)), "{net} floats");
            }
        }
    }

    /// Indexes of the metal 2 shapes joined to the one under a point.
    fn metal2_group(layout: &Layout, point: (i64, i64)) -> Vec<usize> {
        let metal = shapes(layout, kit::MET2);
        let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
        let start = Rect::new(point.0, point.1, point.0, point.1);
        let mut group: Vec<usize> = (0..metal.len()).filter(|&index| metal[index].contains(&start)).collect();
        let mut next = 0;
        while next < group.len() {
            let shape = metal[group[next]];
            for (index, other) in metal.iter().enumerate() {
                if !group.contains(&index) && touch(&shape, other) {
                    group.push(index);
                }
            }
            next += 1;
        }
        group.sort();
        group
    }

    #[test]
    fn gate_wires_join_each_pin_to_its_own_bar() {
        let layout = sized().layout().unwrap();
        let on_metal2 = |net: &str| -> Vec<(i64, i64)> {
            layout.labels.iter().filter(|label| label.text == net && label.layer == kit::label_of(kit::MET2)).map(|label| (label.x, label.y)).collect()
        };
        let mut groups = Vec::new();
        for slot in &ROW {
            // One label on the mode network's pin and one on the power cell's gate bar
            let points = on_metal2(slot.gate);
            assert_eq!(points.len(), 2, "{}", slot.gate);
            let group = metal2_group(&layout, points[0]);
            assert_eq!(group, metal2_group(&layout, points[1]), "{} is open", slot.gate);
            let reach = (points[0].0 - points[1].0).abs() + (points[0].1 - points[1].1).abs();
            assert!(reach < 20_000, "{} runs {reach} nm", slot.gate);
            groups.push(group);
        }
        for (index, group) in groups.iter().enumerate() {
            for other in &groups[index + 1..] {
                assert!(group.iter().all(|shape| !other.contains(shape)), "two gates share metal 2");
            }
        }
    }

    #[test]
    fn wells_keep_the_rings_of_their_own_cells() {
        // The top draws no well, tap or diffusion, so every n-well keeps the outer p+ ring of its cell
        let block = sized();
        let drawing = block.drawing().unwrap();
        let (nmos, pmos, network) = children(&block);
        for layer in [kit::NWELL, kit::TAP, kit::DIFF, kit::PSDM] {
            let own = 2 * shapes(&nmos, layer).len() + 2 * shapes(&pmos, layer).len() + shapes(&network, layer).len();
            assert_eq!(shapes(&drawing.layout, layer).len(), own, "{}", layer.name);
        }

        // Wells of different cells stay apart, so none merge across a ring
        let wells = shapes(&drawing.layout, kit::NWELL);
        let owner = |well: &Rect| drawing.placed.iter().position(|cell| cell.outline.contains(well)).unwrap();
        for (index, well) in wells.iter().enumerate() {
            for other in &wells[index + 1..] {
                if owner(well) != owner(other) {
                    let apart = (well.x0 - other.x1).max(other.x0 - well.x1).max(well.y0 - other.y1).max(other.y0 - well.y1);
                    assert!(apart >= kit::NWELL_SPACE, "{well:?} {other:?}");
                }
            }
        }
    }

    #[test]
    fn straps_carry_the_peak_current() {
        let block = sized();
        let drawing = block.drawing().unwrap();

        // ALL-S peaks at 8.01 mA on the schematic at 2 mW, over the 4.443 mA of the hand pulse
        let peak = block.peak_current_ma();
        assert!((block.nmos.strap_current_ma - 4.443).abs() < 0.001);
        assert!(peak > 8.01, "{peak}");
        assert_eq!(strap_width_nm(peak).unwrap(), 12_650);
        for net in ["RFP", "RFN", "VOUT", "VSS"] {
            assert!(drawing.straps.iter().any(|strap| strap.net == net), "{net} has no strap");
        }
        for strap in &drawing.straps {
            assert_eq!(strap.current_ma, peak);
            assert!(carries(strap.across(), strap.current_ma), "{} strap {:?}", strap.net, strap.rect);
        }
    }

    #[test]
    fn strap_width_sits_at_the_current_density() {
        // 0.65 mA needs exactly 1 um, and a hair more takes the next grid step
        assert_eq!(strap_width_nm(0.65).unwrap(), 1_000);
        assert_eq!(strap_width_nm(0.650_001).unwrap(), 1_005);
        assert!(carries(1_000, 0.65));
        assert!(!carries(995, 0.65));
        for garbled in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(strap_width_nm(garbled).is_err(), "{garbled}");
        }
    }

    fn with_pin(cell: &Layout, name: &str, change: impl Fn(&mut Rect)) -> Layout {
        let mut changed = cell.clone();
        for pin in changed.pins.iter_mut().filter(|pin| pin.name == name) {
            change(&mut pin.rect);
        }
        changed
    }

    #[test]
    fn rf_pads_must_hold_the_strap() {
        // The pads reach from the mode network's top edge to the lowest drain strap's top
        let block = sized();
        let (nmos, pmos, network) = children(&block);
        let current = block.peak_current_ma();
        let strap = strap_width_nm(current).unwrap();
        let drawing = block.draw(&nmos, &pmos, &network, current).unwrap();
        let pad = drawing.straps.iter().find(|strap| strap.net == "RFN" && strap.flow == Flow::Across).unwrap().rect;
        let inner = drawing.placed.iter().find(|cell| cell.instance == "XM2").unwrap().outline;
        let top = pad.y0 + strap - inner.y0;
        let just = with_pin(&nmos, "D", |rect| rect.y1 = top);
        assert!(block.draw(&just, &pmos, &network, current).is_ok());
        let short = with_pin(&nmos, "D", |rect| rect.y1 = top - kit::GRID);
        let error = block.draw(&short, &pmos, &network, current).err().unwrap();
        assert!(format!("{error:#}").contains("RF pads"), "{error:#}");
    }

    #[test]
    fn vout_branch_must_land_on_the_pmos_source() {
        // The branch lands 2.5 um from the left edge, on the first PMOS cell's source
        let block = sized();
        let (nmos, pmos, network) = children(&block);
        let landing = BRANCH_WIDTH + METAL_SPACE;
        let just = with_pin(&pmos, "VOUT", |rect| rect.x0 = landing);
        assert!(block.draw(&nmos, &just, &network, 4.443).is_ok());
        let past = with_pin(&pmos, "VOUT", |rect| rect.x0 = landing + kit::GRID);
        let error = block.draw(&nmos, &past, &network, 4.443).err().unwrap();
        assert!(format!("{error:#}").contains("misses the source"), "{error:#}");
    }

    #[test]
    fn straps_keep_apart() {
        let a = Rect::new(0, 0, 1000, 1000);
        assert!(check_apart(&[("A", a), ("B", a.shift(1_500, 0))], 500).is_ok());
        assert!(check_apart(&[("A", a), ("B", a.shift(1_495, 0))], 500).is_err());
        assert!(check_apart(&[("A", a), ("A", a.shift(1_000, 0))], 500).is_ok());
        assert!(check_apart(&[("A", a), ("B", a.shift(1_000, 0))], 500).is_err());

        // Beside a child's metal only where both meet one of its buses of the same net
        let bus = Rect::new(0, 0, 2_000, 2_000);
        assert!(check_clear(&[("A", a.shift(2_500, 0))], &[bus], &[], 500).is_ok());
        assert!(check_clear(&[("A", a.shift(2_495, 0))], &[bus], &[], 500).is_err());
        assert!(check_clear(&[("A", a.shift(1_500, 0))], &[bus], &[("A", bus)], 500).is_ok());
        assert!(check_clear(&[("B", a.shift(1_500, 0))], &[bus], &[("A", bus)], 500).is_err());

        let layout = sized().layout().unwrap();
        for (layer, space) in [(kit::MET3, kit::MET3_SPACE), (kit::MET4, kit::MET4_SPACE)] {
            for rect in shapes(&layout, layer) {
                assert!(rect.width() >= space && rect.height() >= space, "{} {rect:?}", layer.name);
            }
        }
    }

    #[test]
    fn missing_or_garbled_children_fail() {
        let block = sized();
        let (nmos, pmos, network) = children(&block);

        let mut broken = network.clone();
        broken.pins.retain(|pin| pin.name != "G3");
        let error = block.draw(&nmos, &pmos, &broken, 4.443).err().unwrap();
        assert!(format!("{error:#}").contains("no pin G3"), "{error:#}");

        let mut moved = pmos.clone();
        for pin in moved.pins.iter_mut().filter(|pin| pin.name == "D") {
            pin.layer = kit::MET1;
        }
        assert!(block.draw(&nmos, &moved, &network, 4.443).is_err());

        let mut extra = nmos.clone();
        extra.pins.push(extra.pins[0].clone());
        extra.pins.last_mut().unwrap().name = "B".to_string();
        assert!(block.draw(&extra, &pmos, &network, 4.443).is_err());

        assert!(block.draw(&nmos, &pmos, &Layout::new("modenet"), 4.443).is_err());
        assert!(block.draw(&nmos, &pmos, &network, f64::NAN).is_err());
    }

    #[test]
    fn gate_wire_stays_on_its_bar() {
        let pin = Rect::new(1_000, 0, 1_260, 400);
        assert_eq!(gate_wire(pin, Rect::new(1_000, 2_000, 3_000, 2_330), None).unwrap().len(), 1);
        assert!(gate_wire(pin, Rect::new(1_005, 2_000, 3_000, 2_330), None).is_err());
        assert_eq!(gate_wire(pin, Rect::new(1_005, 2_000, 3_000, 2_330), Some(800)).unwrap().len(), 3);
        assert!(gate_wire(pin, Rect::new(2_000, 2_000, 2_255, 2_330), Some(800)).is_err());
    }

    #[test]
    fn sized_block_meets_its_area_target() {
        let block = sized();
        let bbox = block.layout().unwrap().bbox().unwrap();
        let area_um2 = bbox.width() as f64 * bbox.height() as f64 / 1e6;
        assert!(area_um2 <= 10_000.0, "{area_um2:.0} um2");
    }
}
