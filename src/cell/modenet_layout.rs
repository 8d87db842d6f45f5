//! The layout of ModeNet, drawn from the same devices as its netlist.
//!
//! Devices stand in rows inside blocks, one block for the substrate devices and one
//! for each n-well, and blocks sit side by side in bands down the cell. Each terminal
//! strap drops a metal 2 stub to a metal 1 track in the channel above or below its
//! row, and a vertical metal 2 spine, threaded between the stubs of the rows that it
//! crosses, joins a net's tracks. The tap rings lie on tap and li alone, so tracks,
//! stubs and spines cross them. The sources of the switches and diode paths also rise
//! to power straps of their own on metal 3 and metal 4, which meet only in a wide bus
//! at their port's pin.

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};

use crate::cell::modenet::{Device, ModeNet};
use crate::cell::mos::Mos;
use crate::kit;
use crate::layout::geom::cut_array;
use crate::layout::{Layout, PinUse, Rect};

/// What the devices of a block sit in: the substrate, or an n-well on a bulk net.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Body {
    Substrate,
    Well(&'static str),
}

struct BlockPlan {
    body: Body,
    rows: &'static [&'static [&'static str]],
}

/// Blocks side by side, each with one row for every finger height in `heights`.
struct BandPlan {
    heights: &'static [i64],
    blocks: &'static [BlockPlan],
}

/// A gap in a row, kept free for spines. The gap reaches across the space between
/// the first two blocks of the top band where it can, so that long spines find a
/// column free from top to bottom.
const GAP: &str = "|";

/// Bands from the top edge, which faces the power devices, to the bottom edge,
/// which faces the RF straps. The two selector wells mirror each other, and the
/// substrate rows hold the RFP side at the left and the RFN side at the right.
const FLOORPLAN: [BandPlan; 3] = [
    BandPlan {
        heights: &[12_000, 4_000, 2_500],
        blocks: &[
            BlockPlan {
                body: Body::Well("VHP"),
                rows: &[
                    &["XD4P", "XS4P", "XS2P", "XHP2", "XHP1"],
                    &["XE1", "XD2P", "XE3A", "XE3B"],
                    &["XKHP", "XUA2", "XUB2", "XUA4", "XUB4"],
                ],
            },
            BlockPlan {
                body: Body::Well("VHN"),
                rows: &[
                    &["XHN1", "XHN2", "XS1P", "XS3P", "XD3P"],
                    &["XE4B", "XE4A", "XD1P", "XE2"],
                    &["XUB3", "XUA3", "XUB1", "XUA1", "XKHN"],
                ],
            },
        ],
    },
    BandPlan {
        heights: &[2_000, 2_000, 2_000],
        blocks: &[
            BlockPlan {
                body: Body::Substrate,
                rows: &[
                    &["XS4N", "XS2N", "XD2N", "XLP1", "XLP2", GAP, "XLN2", "XLN1", "XD1N", "XS1N", "XS3N"],
                    &["XKLP", "XC2", "XND2", "XC4", "XND4", GAP, "XND3", "XC3", "XND1", "XC1", "XKLN"],
                    &["XQ3", "XCB2", "XCA2", "XCB4", "XCA4", "XINN", GAP, "XIN", "XCB1", "XCA1", "XCB3", "XCA3", "XQ4"],
                ],
            },
            BlockPlan { body: Body::Well("VOUT"), rows: &[&["XINP", "XIP"], &["XNU1", "XNU2"], &["XNU3", "XNU4"]] },
        ],
    },
    BandPlan {
        heights: &[2_000],
        blocks: &[BlockPlan { body: Body::Substrate, rows: &[&["XZ2", "XZ4", GAP, "XZ1", "XZ3"]] }],
    },
];

/// Ports by the edge they leave on.
const TOP_PORTS: [&str; 4] = ["G1", "G2", "G3", "G4"];
const BOTTOM_PORTS: [&str; 2] = ["RFP", "RFN"];
const LEFT_PORTS: [&str; 2] = ["VOUT", "VSS"];
const RIGHT_PORTS: [&str; 2] = ["DN", "DP"];

// Drawing choices of our own, in nm
const MAX_FINGERS: u32 = 16;
const RING_WIDTH: i64 = 410;
const RING_CLEARANCE: i64 = 400;
const WELL_TO_FRAME: i64 = 130;
const TRACK_WIDTH: i64 = 260;
const TRACK_SPACE: i64 = 140;
const TRACK_PITCH: i64 = TRACK_WIDTH + TRACK_SPACE;
const STUB_WIDTH: i64 = 260;
const PAD_SIZE: i64 = RING_WIDTH;
const PAD_LIFT: i64 = 20;
const GAP_WIDTH: i64 = 1_200;
const PIN_LENGTH: i64 = 400;

/// Via centre to the end of the metal around it
const VIA_REACH: i64 = kit::VIA_SIZE / 2 + kit::MET1_ENCLOSE_VIA_END;

/// A stub that also carries a via up to a power strap, lifted so that the stub's end encloses it
const STRAPPED_STUB_WIDTH: i64 = kit::VIA2_SIZE + 2 * kit::MET2_ENCLOSE_VIA2;
const VIA2_LIFT: i64 = kit::VIA2_SIZE / 2 + kit::MET2_ENCLOSE_VIA2_END - VIA_REACH;

/// How far a strapped stub may lean off its via 1, keeping that via's enclosure on its narrow side
const LEAN: i64 = (STRAPPED_STUB_WIDTH - STUB_WIDTH) / 2;

/// Power straps: metal 3 drops to a bus on the bottom edge, metal 4 runs to a bus on the left edge
const DROP_WIDTH: i64 = 600;
const LANDING_SIZE: i64 = 600;
const BUS_WIDTH: i64 = 2_000;

/// Via 2 and via 3 cuts stand in a column up a strapped stub, as many as the stub and a run hold
const STACK_PITCH: i64 = 400;
const STACK_CUTS: i64 = 4;

/// A broad stub end: the wide enclosure across and the narrow one along
const BROAD_WIDTH: i64 = kit::VIA_SIZE + 2 * kit::MET2_ENCLOSE_VIA_END;
const BROAD_REACH: i64 = kit::VIA_SIZE / 2 + kit::MET2_ENCLOSE_VIA;

/// Rising stubs reach past the top track of the lower half of a channel, and falling
/// ones past the bottom track of the upper half
const ZONE_SPACE: i64 = 2 * VIA_REACH + kit::MET2_SPACE - TRACK_PITCH;

/// Spine or stub centres closer than this would break the metal 2 space
const STUB_PITCH: i64 = STUB_WIDTH + kit::MET2_SPACE;

/// A well's devices to the frame around it: clearance, n+ ring and the well's enclosure of it
const WELL_MARGIN: i64 = RING_CLEARANCE + RING_WIDTH + kit::NWELL_ENCLOSE_NTAP + WELL_TO_FRAME;

// Tap rings
const _: () = assert!(RING_WIDTH >= kit::LICON_SIZE + 2 * kit::TAP_ENCLOSE_LICON);
const _: () = assert!(RING_WIDTH + 2 * kit::IMPLANT_ENCLOSE_DIFF >= kit::IMPLANT_WIDTH);
const _: () = assert!(RING_CLEARANCE >= kit::DIFF_SPACE + kit::IMPLANT_ENCLOSE_DIFF);
const _: () = assert!(RING_CLEARANCE >= kit::HVI_ENCLOSE_DIFF + kit::HVNTM_ENCLOSE_DIFF);
const _: () = assert!(RING_CLEARANCE >= kit::LVTN_ENCLOSE_GATE + kit::IMPLANT_ENCLOSE_DIFF);
const _: () = assert!(RING_CLEARANCE >= kit::NDIFF_SPACE_NWELL);
const _: () = assert!(WELL_TO_FRAME >= kit::PTAP_SPACE_NWELL);
const _: () = assert!(RING_CLEARANCE + RING_WIDTH + kit::NWELL_ENCLOSE_NTAP >= kit::NWELL_ENCLOSE_PDIFF);

// Pads that tie a ring's li to metal 1 and on to a stub
const _: () = assert!(PAD_SIZE >= kit::MCON_SIZE + 2 * kit::MET1_ENCLOSE_MCON_END);
const _: () = assert!(PAD_SIZE >= kit::VIA_SIZE + 2 * kit::MET1_ENCLOSE_VIA_END);
const _: () = assert!(PAD_SIZE <= RING_WIDTH);

// Tracks, stubs and spines
const _: () = assert!(TRACK_WIDTH >= kit::VIA_SIZE + 2 * kit::MET1_ENCLOSE_VIA);
const _: () = assert!(TRACK_WIDTH >= kit::MET1_WIDTH);
const _: () = assert!(TRACK_SPACE >= kit::MET1_SPACE);
const _: () = assert!(TRACK_WIDTH * 2 * VIA_REACH >= kit::MET1_MIN_AREA);
const _: () = assert!(STUB_WIDTH >= kit::VIA_SIZE + 2 * kit::MET2_ENCLOSE_VIA);
const _: () = assert!(STUB_WIDTH >= kit::MET2_WIDTH);
const _: () = assert!(STUB_WIDTH * 2 * VIA_REACH >= kit::MET2_MIN_AREA);
const _: () = assert!(kit::MET2_ENCLOSE_VIA_END <= kit::MET1_ENCLOSE_VIA_END);
const _: () = assert!(STUB_PITCH - kit::VIA_SIZE >= kit::VIA_SPACE);
const _: () = assert!(BROAD_REACH < VIA_REACH);
const _: () = assert!(GAP_WIDTH >= STUB_PITCH + STUB_WIDTH);
const _: () = assert!(PIN_LENGTH >= STUB_WIDTH);

// Power straps
const _: () = assert!(STRAPPED_STUB_WIDTH / 2 - LEAN >= kit::VIA_SIZE / 2 + kit::MET2_ENCLOSE_VIA && LEAN % kit::GRID == 0);
const _: () = assert!(VIA2_LIFT >= 0 && VIA2_LIFT % kit::GRID == 0);
const _: () = assert!(DROP_WIDTH >= kit::VIA2_SIZE + 2 * kit::MET3_ENCLOSE_VIA2 && DROP_WIDTH >= kit::MET3_WIDTH);
const _: () = assert!(LANDING_SIZE >= kit::VIA2_SIZE + 2 * kit::MET3_ENCLOSE_VIA2);
const _: () = assert!(LANDING_SIZE >= kit::VIA3_SIZE + 2 * kit::MET3_ENCLOSE_VIA3_END);
const _: () = assert!(LANDING_SIZE * LANDING_SIZE >= kit::MET3_MIN_AREA);
const _: () = assert!(BUS_WIDTH >= kit::VIA3_SIZE + 2 * kit::MET4_ENCLOSE_VIA3 && BUS_WIDTH >= kit::MET4_WIDTH);
const _: () = assert!(BUS_WIDTH < kit::MET3_WIDE && BUS_WIDTH < kit::MET4_WIDE);
const _: () = assert!(BUS_WIDTH * BUS_WIDTH >= kit::MET4_MIN_AREA && BUS_WIDTH >= PIN_LENGTH);
const _: () = assert!(STACK_PITCH - kit::VIA2_SIZE >= kit::VIA2_SPACE && STACK_PITCH - kit::VIA3_SIZE >= kit::VIA3_SPACE);
const _: () = assert!((STACK_CUTS - 1) * STACK_PITCH + LANDING_SIZE <= BUS_WIDTH);

/// Where a terminal's stub leaves its row.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Side {
    Up,
    Down,
}

/// A strap, gate bar or ring pad that a stub lands on, with the range of its via's centre.
#[derive(Clone, Debug)]
struct Terminal {
    net: String,
    row: usize,
    side: Side,
    low: i64,
    high: i64,
    /// Via centre above the bottom of the row
    lift: i64,
    /// The stub widens around its via on the terminal and stops short after it,
    /// so that a drain stub that rises clears the gate stub that falls below it
    broad: bool,
    /// A source of a switch or diode path, which reaches its port's pin on a power strap of its own
    strapped: bool,
    /// Offset of a strapped stub and its via 2 column from the via 1 on the terminal
    lean: i64,
}

/// A channel and the side of it that a terminal's stub comes from: rising stubs end
/// on the lower tracks of a channel and falling ones on the upper tracks, so the two
/// never meet, and a net with tracks in both halves takes a spine.
type Zone = (usize, Side);

impl Terminal {
    /// Edges of the stub's metal 2 from its via 1, left and right
    fn stub_edges(&self) -> (i64, i64) {
        if self.strapped {
            (self.lean - STRAPPED_STUB_WIDTH / 2, self.lean + STRAPPED_STUB_WIDTH / 2)
        } else {
            (-STUB_WIDTH / 2, STUB_WIDTH / 2)
        }
    }

    fn zone(&self) -> Zone {
        (self.channel(), self.side)
    }

    fn channel(&self) -> usize {
        match self.side {
            Side::Up => self.row,
            Side::Down => self.row + 1,
        }
    }
}

/// One device as drawn.
#[derive(Clone, Debug)]
pub struct Placed {
    pub device: Device,
    pub fingers: u32,
    pub row: usize,
    pub x: i64,
    pub y: i64,
    pub width: i64,
    pub height: i64,
    cell: Layout,
}

struct Block {
    body: Body,
    band: usize,
    first: bool,
    x0: i64,
    x1: i64,
}

struct Band {
    rows: std::ops::Range<usize>,
    margin: i64,
    stripes: Vec<(i64, i64)>,
}

/// Metal 1 on a ring's side, tied to the ring's li below and to a stub above.
struct Pad {
    net: String,
    row: usize,
    x: i64,
}

struct Placement {
    placed: Vec<Placed>,
    blocks: Vec<Block>,
    bands: Vec<Band>,
    /// Outer edge of the frame's right side
    frame_x1: i64,
    row_height: Vec<i64>,
}

/// A closed tap ring: its outer edge, its net and whether it is n+ in a well.
#[derive(Clone, Debug, PartialEq)]
pub struct Ring {
    pub outline: Rect,
    pub net: String,
    pub ntap: bool,
}

/// The drawn cell and what its tests look at.
pub struct Drawing {
    pub layout: Layout,
    pub placed: Vec<Placed>,
    pub rings: Vec<Ring>,
    pub wells: Vec<(String, Rect)>,
}

/// Fewest fingers of equal width on the grid at or under `height`, else the narrowest split.
pub fn fingers_for(mos: &Mos, height: i64) -> Result<u32> {
    let mut narrowest: Option<(i64, u32)> = None;
    for fingers in 1..=MAX_FINGERS {
        if let Ok(width) = mos.finger_width_nm(fingers) {
            if width <= height {
                return Ok(fingers);
            }
            if narrowest.is_none_or(|(best, _)| width < best) {
                narrowest = Some((width, fingers));
            }
        }
    }
    narrowest.map(|(_, fingers)| fingers).with_context(|| format!("W of {} nm splits into no fingers on the grid", mos.width_nm))
}

fn margin_of(body: Body) -> i64 {
    match body {
        Body::Substrate => RING_CLEARANCE,
        Body::Well(_) => WELL_MARGIN,
    }
}

/// Width of the shared p+ stripe between two blocks, which keeps two wells apart.
fn stripe_width(left: Body, right: Body) -> i64 {
    match (left, right) {
        (Body::Well(_), Body::Well(_)) => RING_WIDTH.max(kit::NWELL_SPACE - 2 * WELL_TO_FRAME),
        _ => RING_WIDTH,
    }
}

fn snap(value: i64) -> i64 {
    value.div_euclid(kit::GRID) * kit::GRID
}

/// Whether a metal 2 centre lies outside every open interval of `blocked`.
fn is_free(position: i64, blocked: &[(i64, i64)]) -> bool {
    blocked.iter().all(|&(low, high)| position <= low || position >= high)
}

/// The free centre that lengthens the net's tracks least, given the span of its stubs in each zone.
fn cheapest_free(spans: &[(i64, i64)], blocked: &[(i64, i64)]) -> i64 {
    let cost = |x: i64| spans.iter().map(|&(low, high)| (low - x).max(0) + (x - high).max(0)).sum::<i64>();
    let mut candidates: Vec<i64> = spans.iter().flat_map(|&(low, high)| [low, high]).collect();
    for &(low, high) in blocked {
        candidates.push(snap(low));
        candidates.push(snap(high + kit::GRID - 1));
    }
    candidates
        .into_iter()
        .filter(|&position| is_free(position, blocked))
        .min_by_key(|&position| (cost(position), position))
        .unwrap_or(0)
}

fn overlaps(a: &Rect, b: &Rect, space: i64) -> bool {
    a.x0 < b.x1 + space && b.x0 < a.x1 + space && a.y0 < b.y1 + space && b.y0 < a.y1 + space
}

/// Centres of the stubs, first fit from the left, or from the right for strapped
/// sources. Stubs of one row keep clear of each other, as they run side by side out
/// of the row. A strapped source with no room for its wider stub leans it away from
/// a neighbour, and where that fails too it stays on the tracks.
fn place_stubs(terminals: &mut [Terminal], row_count: usize) -> Result<Vec<i64>> {
    let far = 1_000_000;
    let shapes_of = |terminals: &[Terminal], index: usize, x: i64| {
        let terminal = &terminals[index];
        let end = if terminal.side == Side::Up { far } else { -far };
        stub_shapes(terminal, x, terminal.lift, end)
    };
    let fits = |terminals: &[Terminal], index: usize, x: i64, taken: &[(usize, Rect)]| {
        shapes_of(terminals, index, x).iter().all(|shape| taken.iter().all(|(other, rect)| *other == index || !overlaps(rect, shape, kit::MET2_SPACE)))
    };
    let candidates_of = |terminals: &[Terminal], index: usize, taken: &[(usize, Rect)]| {
        let terminal = &terminals[index];
        let mut candidates = vec![terminal.low, terminal.high];
        for (_, rect) in taken {
            for half in [STUB_WIDTH / 2, BROAD_WIDTH / 2, STRAPPED_STUB_WIDTH / 2, STRAPPED_STUB_WIDTH / 2 + LEAN] {
                candidates.push(rect.x1 + kit::MET2_SPACE + half);
                candidates.push(rect.x0 - kit::MET2_SPACE - half);
            }
        }
        candidates.sort();
        candidates.retain(|x| (terminal.low..=terminal.high).contains(x));
        if terminal.strapped {
            candidates.reverse();
        }
        candidates
    };

    let mut stub_x = vec![0; terminals.len()];
    let mut taken: Vec<Vec<(usize, Rect)>> = vec![Vec::new(); row_count];
    for (row, row_taken) in taken.iter_mut().enumerate() {
        let mut members: Vec<usize> = (0..terminals.len()).filter(|&index| terminals[index].row == row).collect();
        members.sort_by_key(|&index| (terminals[index].high - terminals[index].low, terminals[index].low));
        for index in members {
            let mut found = candidates_of(terminals, index, row_taken).into_iter().find(|&x| fits(terminals, index, x, row_taken));
            for lean in [LEAN, -LEAN] {
                if found.is_none() && terminals[index].strapped {
                    terminals[index].lean = lean;
                    found = candidates_of(terminals, index, row_taken).into_iter().find(|&x| fits(terminals, index, x, row_taken));
                }
            }
            if found.is_none() && terminals[index].strapped {
                terminals[index].strapped = false;
                terminals[index].lean = 0;
                found = candidates_of(terminals, index, row_taken).into_iter().find(|&x| fits(terminals, index, x, row_taken));
            }
            let terminal = &terminals[index];
            let x = found.with_context(|| format!("no room in row {row} for the stub of {} at {}..{}", terminal.net, terminal.low, terminal.high))?;
            stub_x[index] = x;
            row_taken.extend(shapes_of(terminals, index, x).into_iter().map(|shape| (index, shape)));
        }
    }

    Ok(stub_x)
}

/// Centres of the spines, each with its first and last channel. A spine runs
/// between the stubs of the rows that it crosses, where it lengthens its net's
/// tracks least. Long spines go first, as they have the fewest free columns.
fn place_spines(mut spine_order: Vec<(String, usize, usize)>, terminals: &[Terminal], stub_x: &[i64], pads: &[Pad]) -> BTreeMap<String, (i64, usize, usize)> {
    let mut spines: BTreeMap<String, (i64, usize, usize)> = BTreeMap::new();
    spine_order.sort_by_key(|(net, first, last)| (std::cmp::Reverse(last - first), net.clone()));
    for (net, first, last) in spine_order {
        let mut spans: BTreeMap<Zone, (i64, i64)> = BTreeMap::new();
        for (index, terminal) in terminals.iter().enumerate().filter(|(_, terminal)| terminal.net == net) {
            let span = spans.entry(terminal.zone()).or_insert((stub_x[index], stub_x[index]));
            *span = (span.0.min(stub_x[index]), span.1.max(stub_x[index]));
        }
        let spans: Vec<(i64, i64)> = spans.into_values().collect();
        let mut blocked: Vec<(i64, i64)> = Vec::new();
        let crosses = |terminal: &Terminal| (first..=last).contains(&terminal.channel()) || (first..last).contains(&terminal.row);
        for (index, terminal) in terminals.iter().enumerate().filter(|(_, terminal)| crosses(terminal)) {
            let (left, right) = if terminal.broad { (-BROAD_WIDTH / 2, BROAD_WIDTH / 2) } else { terminal.stub_edges() };
            let clear = kit::MET2_SPACE + STUB_WIDTH / 2;
            blocked.push((stub_x[index] + left - clear, stub_x[index] + right + clear));
        }
        for pad in pads {
            blocked.push((pad.x - STUB_PITCH, pad.x + STUB_PITCH));
        }
        for (other_x, other_first, other_last) in spines.values() {
            if *other_first <= last + 1 && first <= *other_last + 1 {
                blocked.push((other_x - STUB_PITCH, other_x + STUB_PITCH));
            }
        }
        let x = cheapest_free(&spans, &blocked);
        spines.insert(net, (x, first, last));
    }
    spines
}

/// Slots for the tracks of one zone, packed from the left, each with its track's ends.
fn pack_tracks(spans: &BTreeMap<String, (i64, i64)>) -> BTreeMap<String, (usize, i64, i64)> {
    let mut ordered: Vec<(&String, &(i64, i64))> = spans.iter().collect();
    ordered.sort_by_key(|(net, (low, _))| (*low, (*net).clone()));
    let mut ends: Vec<i64> = Vec::new();
    let mut slots = BTreeMap::new();
    for (net, &(low, high)) in ordered {
        let slot = match ends.iter().position(|end| end + TRACK_SPACE <= low) {
            Some(slot) => slot,
            None => {
                ends.push(i64::MIN);
                ends.len() - 1
            }
        };
        ends[slot] = high;
        slots.insert(net.clone(), (slot, low, high));
    }
    slots
}

/// Metal 2 of a stub from a via on its terminal to a via on its track.
fn stub_shapes(terminal: &Terminal, x: i64, via_y: i64, track_y: i64) -> Vec<Rect> {
    if !terminal.broad {
        let (left, right) = terminal.stub_edges();
        return vec![Rect::new(x + left, via_y.min(track_y) - VIA_REACH, x + right, via_y.max(track_y) + VIA_REACH)];
    }
    let half = STUB_WIDTH / 2;
    let end = if track_y > via_y { track_y + VIA_REACH } else { track_y - VIA_REACH };
    let pad = Rect::new(x - BROAD_WIDTH / 2, via_y - BROAD_REACH, x + BROAD_WIDTH / 2, via_y + BROAD_REACH);
    vec![pad, Rect::new(x - half, via_y, x + half, end)]
}

/// Fails on shapes that neither touch nor keep `space` apart, naming the first few.
fn check_spacing(shapes: &[Rect], space: i64) -> Result<()> {
    let mut close = Vec::new();
    for (index, a) in shapes.iter().enumerate() {
        for b in &shapes[index + 1..] {
            let touch = a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
            if !touch && overlaps(a, b, space) {
                close.push(format!("{a:?} and {b:?}"));
            }
        }
    }
    if !close.is_empty() {
        bail!("{} pairs closer than {space} nm: {}", close.len(), close[..close.len().min(4)].join("; "));
    }
    Ok(())
}

fn square(x: i64, y: i64, size: i64) -> Rect {
    Rect::new(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
}

fn via_at(x: i64, y: i64) -> Rect {
    square(x, y, kit::VIA_SIZE)
}

/// A closed tap ring on tap and li with its implant, contacted down to the tap.
fn draw_ring(layout: &mut Layout, outline: Rect, ntap: bool) -> Result<()> {
    let implant = if ntap { kit::NSDM } else { kit::PSDM };
    for side in outline.ring(RING_WIDTH) {
        layout.add(kit::TAP, side);
        layout.add(implant, side.grow(kit::IMPLANT_ENCLOSE_DIFF));
        layout.add_all(kit::LICON, cut_array(side, kit::LICON_SIZE, kit::LICON_SPACE, kit::TAP_ENCLOSE_LICON, kit::TAP_ENCLOSE_LICON)?);
        layout.add(kit::LI, side);
    }
    Ok(())
}

/// A p+ stripe of the frame, drawn like a ring side.
fn draw_stripe(layout: &mut Layout, stripe: Rect) -> Result<()> {
    layout.add(kit::TAP, stripe);
    layout.add(kit::PSDM, stripe.grow(kit::IMPLANT_ENCLOSE_DIFF));
    layout.add_all(kit::LICON, cut_array(stripe, kit::LICON_SIZE, kit::LICON_SPACE, kit::TAP_ENCLOSE_LICON, kit::TAP_ENCLOSE_LICON)?);
    layout.add(kit::LI, stripe);
    Ok(())
}

impl ModeNet {
    /// Devices in their rows, blocks and bands, from the left side of the frame.
    fn place(&self) -> Result<Placement> {
        let devices: BTreeMap<String, Device> = self.devices().into_iter().map(|device| (device.name.clone(), device)).collect();
        let mut placed: Vec<Placed> = Vec::new();
        let mut blocks: Vec<Block> = Vec::new();
        let mut bands: Vec<Band> = Vec::new();
        let mut used: BTreeSet<&str> = BTreeSet::new();
        let mut row_count = 0;
        let mut frame_right = 0;
        let mut corridor: Option<(i64, i64)> = None;
        for (band_index, band) in FLOORPLAN.iter().enumerate() {
            let margin = band.blocks.iter().map(|block| margin_of(block.body)).max().unwrap_or(RING_CLEARANCE);
            let mut stripes = Vec::new();
            let mut x = RING_WIDTH;
            for (block_index, plan) in band.blocks.iter().enumerate() {
                if plan.rows.len() != band.heights.len() {
                    bail!("{}: every block of a band has one row for each of its heights", self.name);
                }
                if block_index > 0 {
                    let previous = &band.blocks[block_index - 1];
                    let stripe_x0 = x + margin_of(previous.body);
                    let stripe_x1 = stripe_x0 + stripe_width(previous.body, plan.body);
                    stripes.push((stripe_x0, stripe_x1));
                    x = stripe_x1;
                }
                let x0 = x + margin_of(plan.body);
                let mut x1 = x0;
                for (row_offset, names) in plan.rows.iter().enumerate() {
                    let row = row_count + row_offset;
                    let mut at = x0;
                    for &name in names.iter() {
                        if name == GAP {
                            at = match corridor {
                                Some((start, end)) if at <= start => end.max(at + GAP_WIDTH),
                                _ => at + GAP_WIDTH,
                            };
                            continue;
                        }
                        let device = devices.get(name).with_context(|| format!("{}: the floorplan names {name}, which the netlist lacks", self.name))?;
                        if !used.insert(name) {
                            bail!("{}: the floorplan places {name} twice", self.name);
                        }
                        let pmos = device.mos.model.is_pmos();
                        let fits = match plan.body {
                            Body::Substrate => !pmos,
                            Body::Well(net) => pmos && device.bulk() == net,
                        };
                        if !fits {
                            bail!("{}: {name} on bulk {} does not belong in its block", self.name, device.bulk());
                        }
                        let fingers = fingers_for(&device.mos, band.heights[row_offset])?;
                        let cell = device.mos.layout(name, fingers)?;
                        let (width, height) = device.mos.outline_nm(fingers)?;
                        placed.push(Placed { device: device.clone(), fingers, row, x: at, y: 0, width, height, cell });
                        at += width;
                    }
                    x1 = x1.max(at);
                }
                blocks.push(Block { body: plan.body, band: band_index, first: block_index == 0, x0, x1 });
                x = x1;
            }
            if band_index == 0 && blocks.len() > 1 {
                corridor = Some((blocks[0].x1, blocks[1].x0));
            }
            let last = band.blocks.last().map(|block| block.body).unwrap_or(Body::Substrate);
            frame_right = frame_right.max(x + margin_of(last));
            bands.push(Band { rows: row_count..row_count + band.heights.len(), margin, stripes });
            row_count += band.heights.len();
        }
        if used.len() != devices.len() {
            let missing: Vec<&str> = devices.keys().map(String::as_str).filter(|name| !used.contains(name)).collect();
            bail!("{}: the floorplan leaves out {}", self.name, missing.join(" "));
        }
        for device in devices.values() {
            if device.mos.model.is_native() {
                let row = placed.iter().find(|cell| cell.device.name == device.name).map(|cell| cell.row);
                let thin = placed.iter().any(|cell| Some(cell.row) == row && !cell.device.mos.model.is_native());
                if thin {
                    bail!("{}: {} shares a row with thin-oxide devices", self.name, device.name);
                }
            }
        }
        let frame_x1 = frame_right + RING_WIDTH;
        let row_height: Vec<i64> = (0..row_count)
            .map(|row| placed.iter().filter(|cell| cell.row == row).map(|cell| cell.height).max().unwrap_or(0))
            .collect();

        Ok(Placement { placed, blocks, bands, frame_x1, row_height })
    }

    /// Terminals of the devices, then the pads of the rings in the bottom row of each
    /// band: the frame at both sides and each well's ring at its outer side.
    fn terminals(&self, placed: &[Placed], blocks: &[Block], bands: &[Band], frame_x1: i64) -> Result<(Vec<Terminal>, Vec<Pad>)> {
        // Terminals: sources rise, gates fall, and drains fall unless the gate stub leaves no room
        let mut terminals: Vec<Terminal> = Vec::new();
        for cell in placed {
            let pin = |name: &str| cell.cell.pins.iter().find(|pin| pin.name == name).map(|pin| pin.rect.shift(cell.x, 0));
            let (drain, gate, source) = match (pin("D"), pin("G"), pin("S")) {
                (Some(drain), Some(gate), Some(source)) => (drain, gate, source),
                _ => bail!("{}: {} has no D, G and S pins", self.name, cell.device.name),
            };
            let range = |rect: Rect| (rect.x0 + VIA_REACH, rect.x1 - VIA_REACH);
            let (drain_low, drain_high) = range(drain);
            let (gate_low, gate_high) = range(gate);
            let drain_side = if (drain_high - gate_low).max(gate_high - drain_low) >= STUB_PITCH { Side::Down } else { Side::Up };
            for (net, rect, side) in [
                (cell.device.drain(), drain, drain_side),
                (cell.device.gate(), gate, Side::Down),
                (cell.device.source(), source, Side::Up),
            ] {
                let (low, high) = range(rect);
                if low > high {
                    bail!("{}: a via does not fit on a terminal of {}", self.name, cell.device.name);
                }
                let broad = side == Side::Up && rect == drain;
                let power_port = BOTTOM_PORTS.contains(&net) || LEFT_PORTS.contains(&net);
                let strapped = rect == source && power_port && TOP_PORTS.contains(&cell.device.drain());
                terminals.push(Terminal { net: net.to_string(), row: cell.row, side, low, high, lift: rect.center_y(), broad, strapped, lean: 0 });
            }
        }

        // Ring pads
        let mut pads: Vec<Pad> = Vec::new();
        for (band_index, band) in bands.iter().enumerate() {
            let row = band.rows.end - 1;
            pads.push(Pad { net: "VSS".to_string(), row, x: RING_WIDTH / 2 });
            pads.push(Pad { net: "VSS".to_string(), row, x: frame_x1 - RING_WIDTH / 2 });
            for block in blocks.iter().filter(|block| block.band == band_index) {
                if let Body::Well(net) = block.body {
                    let reach = RING_CLEARANCE + RING_WIDTH;
                    let x = if block.first { block.x0 - reach + RING_WIDTH / 2 } else { block.x1 + reach - RING_WIDTH / 2 };
                    pads.push(Pad { net: net.to_string(), row, x });
                }
            }
        }
        for pad in &pads {
            terminals.push(Terminal { net: pad.net.clone(), row: pad.row, side: Side::Down, low: pad.x, high: pad.x, lift: PAD_LIFT + PAD_SIZE / 2, broad: false, strapped: false, lean: 0 });
        }

        Ok((terminals, pads))
    }

    pub fn layout(&self) -> Result<Layout> {
        Ok(self.drawing()?.layout)
    }

    /// The layout with the placement and rings behind it.
    pub fn drawing(&self) -> Result<Drawing> {
        self.check()?;
        let mut layout = Layout::new(&self.name);
        let Placement { placed, blocks, bands, frame_x1, row_height } = self.place()?;
        let row_count = row_height.len();
        let (mut terminals, pads) = self.terminals(&placed, &blocks, &bands, frame_x1)?;

        // Channels of each net, and spines for nets in several channels or leaving on the top or bottom edge
        let channel_count = row_count + 1;
        let mut zones_of: BTreeMap<String, BTreeSet<Zone>> = BTreeMap::new();
        for terminal in &terminals {
            zones_of.entry(terminal.net.clone()).or_default().insert(terminal.zone());
        }
        for port in self.ports() {
            if !zones_of.contains_key(port) {
                bail!("{}: port {port} reaches no device", self.name);
            }
        }
        let mut spine_order: Vec<(String, usize, usize)> = Vec::new();
        for (net, zones) in &zones_of {
            let mut first = zones.first().unwrap().0;
            let mut last = zones.last().unwrap().0;
            if TOP_PORTS.contains(&net.as_str()) {
                first = 0;
            }
            if BOTTOM_PORTS.contains(&net.as_str()) {
                last = channel_count - 1;
            }
            if zones.len() == 1 && !TOP_PORTS.contains(&net.as_str()) && !BOTTOM_PORTS.contains(&net.as_str()) {
                continue;
            }
            spine_order.push((net.clone(), first, last));
        }

        // Stub positions, row by row
        let stub_x = place_stubs(&mut terminals, row_count).with_context(|| self.name.clone())?;

        // Spines
        let spines = place_spines(spine_order, &terminals, &stub_x, &pads);

        // Cell extent across, with room for the spines beyond the frame
        let implant = kit::IMPLANT_ENCLOSE_DIFF;
        let mut left = -implant;
        let mut right = frame_x1 + implant;
        for (x, _, _) in spines.values() {
            left = left.min(x - VIA_REACH);
            right = right.max(x + VIA_REACH);
        }

        // Tracks, packed from the left in each zone
        let mut slots: BTreeMap<Zone, BTreeMap<String, (usize, i64, i64)>> = BTreeMap::new();
        let mut spans: BTreeMap<Zone, BTreeMap<String, (i64, i64)>> = BTreeMap::new();
        for (index, terminal) in terminals.iter().enumerate() {
            let span = spans.entry(terminal.zone()).or_default().entry(terminal.net.clone()).or_insert((i64::MAX, i64::MIN));
            span.0 = span.0.min(stub_x[index] - VIA_REACH);
            span.1 = span.1.max(stub_x[index] + VIA_REACH);
        }
        for (zone, zone_spans) in spans.iter_mut() {
            for (net, span) in zone_spans.iter_mut() {
                if let Some((x, _, _)) = spines.get(net) {
                    span.0 = span.0.min(x - VIA_REACH);
                    span.1 = span.1.max(x + VIA_REACH);
                }
                let first_zone = zones_of[net].first();
                if LEFT_PORTS.contains(&net.as_str()) && first_zone == Some(zone) {
                    span.0 = left;
                }
                if RIGHT_PORTS.contains(&net.as_str()) && first_zone == Some(zone) {
                    span.1 = right;
                }
            }
            slots.insert(*zone, pack_tracks(zone_spans));
        }
        let slot_count = |zone: Zone| slots.get(&zone).map_or(0, |slot_map| slot_map.values().map(|(slot, _, _)| slot + 1).max().unwrap_or(0));

        // Heights from the bottom edge: each channel holds its tracks and the frame sides in it
        let band_of_row = |row: usize| bands.iter().position(|band| band.rows.contains(&row)).unwrap();
        let mut channel_height = vec![0; channel_count];
        for (channel, height) in channel_height.iter_mut().enumerate() {
            let (lower, upper) = (slot_count((channel, Side::Up)), slot_count((channel, Side::Down)));
            let between = if lower > 0 && upper > 0 { ZONE_SPACE } else { 0 };
            let tracks = (lower + upper) as i64 * TRACK_PITCH + TRACK_SPACE + between;
            let rings = if channel == 0 {
                bands[0].margin + RING_WIDTH + implant
            } else if channel == row_count {
                bands[bands.len() - 1].margin + RING_WIDTH + implant
            } else if band_of_row(channel - 1) != band_of_row(channel) {
                bands[band_of_row(channel - 1)].margin + RING_WIDTH + bands[band_of_row(channel)].margin
            } else {
                0
            };
            *height = tracks.max(rings);
        }
        let mut row_y = vec![0; row_count];
        let mut channel_y = vec![0; channel_count];
        let mut y = 0;
        for channel in (0..channel_count).rev() {
            channel_y[channel] = y;
            y += channel_height[channel];
            if channel > 0 {
                row_y[channel - 1] = y;
                y += row_height[channel - 1];
            }
        }
        let track_y = |(channel, side): Zone, slot: usize| {
            let lower = slot_count((channel, Side::Up));
            let below = match side {
                Side::Up => slot as i64 * TRACK_PITCH,
                Side::Down => (lower + slot) as i64 * TRACK_PITCH + if lower > 0 { ZONE_SPACE } else { 0 },
            };
            channel_y[channel] + TRACK_SPACE + below
        };

        // Devices
        for cell in &placed {
            let dy = row_y[cell.row];
            for (layer, rect) in &cell.cell.shapes {
                layout.add(*layer, rect.shift(cell.x, dy));
            }
        }

        // Frame: outer sides, the sides between bands and the stripes between blocks
        let side_y: Vec<i64> = (0..=bands.len())
            .map(|boundary| {
                if boundary == 0 {
                    let row = bands[0].rows.start;
                    row_y[row] + row_height[row] + bands[0].margin
                } else if boundary == bands.len() {
                    let band = &bands[boundary - 1];
                    row_y[band.rows.end - 1] - band.margin - RING_WIDTH
                } else {
                    let above = &bands[boundary - 1];
                    let below = &bands[boundary];
                    let low = row_y[below.rows.start] + row_height[below.rows.start] + below.margin;
                    let high = row_y[above.rows.end - 1] - above.margin - RING_WIDTH;
                    low + snap((high - low) / 2)
                }
            })
            .collect();
        let frame = Rect::new(0, side_y[bands.len()], frame_x1, side_y[0] + RING_WIDTH);
        let mut rings = Vec::new();
        draw_ring(&mut layout, frame, false)?;
        for y in &side_y[1..bands.len()] {
            draw_stripe(&mut layout, Rect::new(RING_WIDTH, *y, frame_x1 - RING_WIDTH, y + RING_WIDTH))?;
        }
        for (band_index, band) in bands.iter().enumerate() {
            let band_top = side_y[band_index];
            let band_bottom = side_y[band_index + 1] + RING_WIDTH;
            for (x0, x1) in &band.stripes {
                draw_stripe(&mut layout, Rect::new(*x0, band_bottom, *x1, band_top))?;
            }
            let mut edges = vec![RING_WIDTH];
            for (x0, x1) in &band.stripes {
                edges.push(*x0);
                edges.push(*x1);
            }
            edges.push(frame_x1 - RING_WIDTH);
            for pair in edges.chunks(2) {
                let outline = Rect::new(pair[0] - RING_WIDTH, band_bottom - RING_WIDTH, pair[1] + RING_WIDTH, band_top + RING_WIDTH);
                rings.push(Ring { outline, net: "VSS".to_string(), ntap: false });
            }
        }

        // Wells, each with its n+ ring
        let mut wells = Vec::new();
        for block in &blocks {
            if let Body::Well(net) = block.body {
                let band = &bands[block.band];
                let bottom = row_y[band.rows.end - 1];
                let top_row = band.rows.start;
                let hull = Rect::new(block.x0, bottom, block.x1, row_y[top_row] + row_height[top_row]);
                let outline = hull.grow(RING_CLEARANCE + RING_WIDTH);
                draw_ring(&mut layout, outline, true)?;
                let well = outline.grow(kit::NWELL_ENCLOSE_NTAP);
                layout.add(kit::NWELL, well);
                rings.push(Ring { outline, net: net.to_string(), ntap: true });
                wells.push((net.to_string(), well));
            }
        }

        // Ring pads
        for pad in &pads {
            let y0 = row_y[pad.row] + PAD_LIFT;
            let pad = Rect::new(pad.x - PAD_SIZE / 2, y0, pad.x + PAD_SIZE / 2, y0 + PAD_SIZE);
            layout.add(kit::MCON, square(pad.center_x(), pad.center_y(), kit::MCON_SIZE));
            layout.add(kit::MET1, pad);
        }

        // Tracks
        for (zone, slot_map) in &slots {
            for (slot, low, high) in slot_map.values() {
                let y0 = track_y(*zone, *slot);
                layout.add(kit::MET1, Rect::new(*low, y0, *high, y0 + TRACK_WIDTH));
            }
        }

        // Stubs
        let mut metal2: Vec<Rect> = Vec::new();
        for (index, terminal) in terminals.iter().enumerate() {
            let zone = terminal.zone();
            let (slot, _, _) = slots[&zone][&terminal.net];
            let track_centre = track_y(zone, slot) + TRACK_WIDTH / 2;
            let via_y = row_y[terminal.row] + terminal.lift;
            let x = stub_x[index];
            for shape in stub_shapes(terminal, x, via_y, track_centre) {
                layout.add(kit::MET2, shape);
                metal2.push(shape);
            }
            layout.add(kit::VIA1, via_at(x, via_y));
            layout.add(kit::VIA1, via_at(x, track_centre));
        }

        // Spines, with the top and bottom ports run out to their edges
        let extent = layout.bbox().context("empty layout")?;
        let (bottom, top) = (extent.y0, extent.y1);
        let mut spine_rects: BTreeMap<String, Rect> = BTreeMap::new();
        for (net, (x, first, last)) in &spines {
            let centres: Vec<i64> = zones_of[net]
                .iter()
                .filter(|(channel, _)| (*first..=*last).contains(channel))
                .map(|zone| track_y(*zone, slots[zone][net].0) + TRACK_WIDTH / 2)
                .collect();
            let mut y0 = centres.iter().min().copied().unwrap_or(bottom) - VIA_REACH;
            let mut y1 = centres.iter().max().copied().unwrap_or(top) + VIA_REACH;
            if TOP_PORTS.contains(&net.as_str()) {
                y1 = top;
            }
            if BOTTOM_PORTS.contains(&net.as_str()) {
                y0 = bottom;
            }
            let spine = Rect::new(x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1);
            for centre in centres {
                layout.add(kit::VIA1, via_at(*x, centre));
            }
            layout.add(kit::MET2, spine);
            metal2.push(spine);
            spine_rects.insert(net.clone(), spine);
        }

        check_spacing(&metal2, kit::MET2_SPACE).with_context(|| format!("{}: metal 2", self.name))?;

        // Power straps
        //
        // Gates whose switches or diode paths share a narrow wire before a port's pin
        // couple through it, so each strapped source rises on a via of its own to a wide
        // drop or run, and these meet only in a wide bus at the pin.
        let mut drops: BTreeMap<String, Vec<(i64, i64)>> = BTreeMap::new();
        let mut runs: BTreeMap<String, Vec<(i64, i64)>> = BTreeMap::new();
        let mut metal3: Vec<Rect> = Vec::new();
        let mut metal4: Vec<Rect> = Vec::new();
        for (index, terminal) in terminals.iter().enumerate().filter(|(_, terminal)| terminal.strapped) {
            let zone = terminal.zone();
            let track_centre = track_y(zone, slots[&zone][&terminal.net].0) + TRACK_WIDTH / 2;
            let (x, first) = (stub_x[index] + terminal.lean, row_y[terminal.row] + terminal.lift + VIA2_LIFT);
            let highest = track_centre + VIA_REACH - kit::MET2_ENCLOSE_VIA2_END - kit::VIA2_SIZE / 2;
            let cuts = ((highest - first).div_euclid(STACK_PITCH) + 1).clamp(1, STACK_CUTS);
            let column: Vec<i64> = (0..cuts).map(|cut| first + cut * STACK_PITCH).collect();
            let last = column[column.len() - 1];
            layout.add_all(kit::VIA2, column.iter().map(|&y| square(x, y, kit::VIA2_SIZE)));
            if BOTTOM_PORTS.contains(&terminal.net.as_str()) {
                drops.entry(terminal.net.clone()).or_default().push((x, last));
            } else {
                layout.add_all(kit::VIA3, column.iter().map(|&y| square(x, y, kit::VIA3_SIZE)));
                metal3.push(Rect::new(x - LANDING_SIZE / 2, first - LANDING_SIZE / 2, x + LANDING_SIZE / 2, last + LANDING_SIZE / 2));
                runs.entry(terminal.net.clone()).or_default().push((x, first));
            }
        }
        let mut strap_pins: BTreeMap<String, (kit::Layer, Rect)> = BTreeMap::new();

        // Drops to the bottom edge. Drops of one net closer than the metal 3 space
        // become one wide drop, as a gap between them would be a notch.
        let half = DROP_WIDTH / 2;
        let drop_top = |y: i64| y + kit::VIA2_SIZE / 2 + kit::MET3_ENCLOSE_VIA2;
        for (net, mut points) in drops {
            points.sort();
            let mut clusters: Vec<(i64, i64, i64)> = Vec::new();
            for &(x, y) in &points {
                match clusters.last_mut() {
                    Some((_, right, top)) if x - half - *right < kit::MET3_SPACE => {
                        *right = x + half;
                        *top = (*top).max(drop_top(y));
                    }
                    _ => clusters.push((x - half, x + half, drop_top(y))),
                }
            }
            for &(left, right, top) in &clusters {
                metal3.push(Rect::new(left, bottom, right, top));
            }
            let (low, high) = (points[0].0 - half, points[points.len() - 1].0 + half);
            metal3.push(Rect::new(low, bottom, high, bottom + BUS_WIDTH));
            let middle = snap((low + high) / 2);
            strap_pins.insert(net, (kit::MET3, Rect::new(middle - half, bottom, middle + half, bottom + PIN_LENGTH)));
        }

        // Runs to the left edge
        let left_edge = extent.x0;
        for (net, points) in runs {
            let below = LANDING_SIZE / 2;
            for &(x, y) in &points {
                metal4.push(Rect::new(left_edge, y - below, x + LANDING_SIZE / 2, y - below + BUS_WIDTH));
            }
            let low = points.iter().map(|&(_, y)| y).min().unwrap_or(0) - below;
            let high = points.iter().map(|&(_, y)| y).max().unwrap_or(0) - below + BUS_WIDTH;
            metal4.push(Rect::new(left_edge, low, left_edge + BUS_WIDTH, high));
            let middle = snap((low + high) / 2);
            strap_pins.insert(net, (kit::MET4, Rect::new(left_edge, middle - PIN_LENGTH / 2, left_edge + PIN_LENGTH, middle + PIN_LENGTH / 2)));
        }
        layout.add_all(kit::MET3, metal3.iter().copied());
        layout.add_all(kit::MET4, metal4.iter().copied());
        check_spacing(&metal3, kit::MET3_SPACE).with_context(|| format!("{}: metal 3", self.name))?;
        check_spacing(&metal4, kit::MET4_SPACE).with_context(|| format!("{}: metal 4", self.name))?;

        // Ports on the edges, and a label on a track of every other net
        let mut labelled: BTreeSet<String> = BTreeSet::new();
        for port in self.ports() {
            let pin_use = match port {
                "VSS" => PinUse::Ground,
                "VOUT" => PinUse::Power,
                _ => PinUse::Signal,
            };
            // A port on a strap keeps a label on its tracks as well, for checks that trace no higher than metal 2
            if let Some((layer, pin)) = strap_pins.get(port) {
                layout.pin(port, *layer, *pin, pin_use);
                continue;
            }
            if let Some(spine) = spine_rects.get(port).filter(|_| TOP_PORTS.contains(&port) || BOTTOM_PORTS.contains(&port)) {
                let pin = if TOP_PORTS.contains(&port) {
                    Rect::new(spine.x0, spine.y1 - PIN_LENGTH, spine.x1, spine.y1)
                } else {
                    Rect::new(spine.x0, spine.y0, spine.x1, spine.y0 + PIN_LENGTH)
                };
                layout.pin(port, kit::MET2, pin, pin_use);
                labelled.insert(port.to_string());
                continue;
            }
            let zone = *zones_of[port].first().unwrap();
            let (slot, low, high) = slots[&zone][port];
            let y0 = track_y(zone, slot);
            let pin = if LEFT_PORTS.contains(&port) {
                Rect::new(low, y0, low + PIN_LENGTH, y0 + TRACK_WIDTH)
            } else {
                Rect::new(high - PIN_LENGTH, y0, high, y0 + TRACK_WIDTH)
            };
            layout.pin(port, kit::MET1, pin, pin_use);
            labelled.insert(port.to_string());
        }
        for (zone, slot_map) in &slots {
            for (net, (slot, low, high)) in slot_map {
                if labelled.insert(net.clone()) {
                    let y = track_y(*zone, *slot) + TRACK_WIDTH / 2;
                    layout.label(net, kit::label_of(kit::MET1), snap((low + high) / 2), snap(y));
                }
            }
        }

        // Placement in the cell's own coordinates
        let shift = layout.bbox().map(|bbox| (-bbox.x0, -bbox.y0)).unwrap_or((0, 0));
        layout.move_to_origin();
        layout.validate()?;
        let moved = |rect: Rect| rect.shift(shift.0, shift.1);
        let placed = placed.into_iter().map(|cell| Placed { x: cell.x + shift.0, y: row_y[cell.row] + shift.1, ..cell }).collect();
        let rings = rings.into_iter().map(|ring| Ring { outline: moved(ring.outline), ..ring }).collect();
        let wells = wells.into_iter().map(|(net, well)| (net, moved(well))).collect();
        Ok(Drawing { layout, placed, rings, wells })
    }
}

impl Placed {
    pub fn outline(&self) -> Rect {
        Rect::new(self.x, self.y, self.x + self.width, self.y + self.height)
    }
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::cell::modenet::tests::sample;
    use crate::cell::mos::Model;

    fn design(name: &str) -> ModeNet {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs").join(name);
        crate::design::load(&path).unwrap().block.modenet
    }

    fn sized() -> ModeNet {
        design("rect4.sized.toml")
    }

    fn shapes(layout: &Layout, layer: kit::Layer) -> Vec<Rect> {
        layout.shapes.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| *rect).collect()
    }

    /// Every point of `side` on a 50 nm raster lies on one of `cover`.
    fn covered(side: &Rect, cover: &[Rect]) -> bool {
        let mut x = side.x0;
        while x <= side.x1 {
            let mut y = side.y0;
            while y <= side.y1 {
                let point = Rect::new(x, y, x, y);
                if !cover.iter().any(|rect| rect.contains(&point)) {
                    return false;
                }
                y += 50;
            }
            x += 50;
        }
        true
    }

    #[test]
    fn every_port_has_one_pin_on_its_edge() {
        let network = sized();
        let layout = network.layout().unwrap();
        let bbox = layout.bbox().unwrap();
        let mut names: Vec<&str> = layout.pins.iter().map(|pin| pin.name.as_str()).collect();
        names.sort();
        let mut ports = network.ports();
        ports.sort();
        assert_eq!(names, ports);
        for pin in &layout.pins {
            let edge = match pin.name.as_str() {
                "G1" | "G2" | "G3" | "G4" => pin.rect.y1 == bbox.y1,
                "RFP" | "RFN" => pin.rect.y0 == bbox.y0,
                "VOUT" | "VSS" => pin.rect.x0 == bbox.x0,
                _ => pin.rect.x1 == bbox.x1,
            };
            assert!(edge, "{} at {:?} in {:?}", pin.name, pin.rect, bbox);
        }
    }

    #[test]
    fn probed_nets_are_labelled_on_metal() {
        let layout = sized().layout().unwrap();
        for net in ["NG1", "NG2", "NG3", "NG4", "DNB", "DPB", "VHP", "VHN", "VLP", "VLN", "QE3", "NC1", "DPHPB"] {
            let label = layout.labels.iter().find(|label| label.text == net).unwrap_or_else(|| panic!("no label {net}"));
            assert_eq!(label.layer, kit::label_of(kit::MET1));
            let point = Rect::new(label.x, label.y, label.x, label.y);
            assert!(shapes(&layout, kit::MET1).iter().any(|rect| rect.contains(&point)), "{net}");
        }
    }

    #[test]
    fn every_device_is_placed_once() {
        for network in [sized(), sample()] {
            let drawing = network.drawing().unwrap();
            let mut drawn: Vec<&str> = drawing.placed.iter().map(|cell| cell.device.name.as_str()).collect();
            drawn.sort();
            let schematic = network.schematic();
            let mut names: Vec<&str> = schematic.instances.iter().map(|instance| instance.name.as_str()).collect();
            names.sort();
            assert_eq!(drawn, names);
            for (index, cell) in drawing.placed.iter().enumerate() {
                for other in &drawing.placed[index + 1..] {
                    let (a, b) = (cell.outline(), other.outline());
                    assert!(a.x1 <= b.x0 || b.x1 <= a.x0 || a.y1 <= b.y0 || b.y1 <= a.y0, "{} and {}", cell.device.name, other.device.name);
                }
            }
        }
    }

    #[test]
    fn fingers_give_the_width_within_a_thousandth() {
        let drawing = sized().drawing().unwrap();
        for cell in &drawing.placed {
            let finger = cell.device.mos.finger_width_nm(cell.fingers).unwrap();
            let drawn = finger * cell.fingers as i64;
            assert!((drawn - cell.device.mos.width_nm).abs() * 1000 <= cell.device.mos.width_nm, "{}", cell.device.name);
            assert_eq!(finger % kit::GRID, 0);
        }
        let fingers = |name: &str| drawing.placed.iter().find(|cell| cell.device.name == name).unwrap().fingers;
        // The switch PMOS of G3 and G4 stand in the tall row, since narrow fingers leak more
        assert_eq!(fingers("XHP2"), 2);
        assert_eq!(fingers("XS4P"), 4);
        assert!(fingers("XZ1") > 1);
    }

    #[test]
    fn fingers_for_takes_the_fewest_that_fit() {
        let device = |width_nm| Mos { model: Model::Nfet01v8Lvt, width_nm, length_nm: 150 };
        assert_eq!(fingers_for(&device(4000), 4000).unwrap(), 1);
        assert_eq!(fingers_for(&device(9550), 4000).unwrap(), 3);
        assert_eq!(fingers_for(&device(23_470), 4000).unwrap(), 6);
        assert_eq!(fingers_for(&device(420), 100).unwrap(), 1);
    }

    #[test]
    fn rings_close_around_their_devices() {
        let drawing = sized().drawing().unwrap();
        let taps = shapes(&drawing.layout, kit::TAP);
        for ring in &drawing.rings {
            for side in ring.outline.ring(RING_WIDTH) {
                assert!(covered(&side, &taps), "{ring:?} is open at {side:?}");
            }
        }
        for cell in &drawing.placed {
            let outline = cell.outline();
            let inside = |ring: &&Ring| ring.outline.grow(-RING_WIDTH - RING_CLEARANCE).contains(&outline);
            if cell.device.mos.model.is_pmos() {
                let ring = drawing.rings.iter().filter(|ring| ring.ntap).find(inside).unwrap_or_else(|| panic!("{} has no n+ ring", cell.device.name));
                assert_eq!(ring.net, cell.device.bulk());
                let (net, well) = drawing.wells.iter().find(|(_, well)| well.contains(&ring.outline)).unwrap();
                assert_eq!(net, cell.device.bulk());
                let outer = drawing.rings.iter().filter(|ring| !ring.ntap).find(|ring| ring.outline.grow(-RING_WIDTH).contains(well));
                assert_eq!(outer.map(|ring| ring.net.as_str()), Some("VSS"), "{}", cell.device.name);
            } else {
                let ring = drawing.rings.iter().filter(|ring| !ring.ntap).find(inside);
                assert_eq!(ring.map(|ring| ring.net.as_str()), Some("VSS"), "{}", cell.device.name);
            }
        }
    }

    #[test]
    fn wells_cover_their_groups_whole() {
        let drawing = sized().drawing().unwrap();
        assert_eq!(drawing.wells.len(), 3);
        for (index, (_, well)) in drawing.wells.iter().enumerate() {
            for (_, other) in &drawing.wells[index + 1..] {
                let apart = (well.x0 - other.x1).max(other.x0 - well.x1).max(well.y0 - other.y1).max(other.y0 - well.y1);
                assert!(apart >= kit::NWELL_SPACE, "{well:?} {other:?}");
            }
        }
        for cell in drawing.placed.iter().filter(|cell| !cell.device.mos.model.is_pmos()) {
            for (_, well) in &drawing.wells {
                let outline = cell.outline();
                let apart = (well.x0 - outline.x1).max(outline.x0 - well.x1).max(well.y0 - outline.y1).max(outline.y0 - well.y1);
                assert!(apart >= kit::NDIFF_SPACE_NWELL, "{}", cell.device.name);
            }
        }
    }

    #[test]
    fn metal_2_keeps_its_space() {
        for network in [sized(), design("rect4.toml"), sample()] {
            let layout = network.layout().unwrap();
            check_spacing(&shapes(&layout, kit::MET2), kit::MET2_SPACE).unwrap();
            assert!(layout.lef_text().unwrap().contains("PIN G1"));
        }
    }

    #[test]
    fn switches_and_diode_paths_reach_their_pins_on_straps_of_their_own() {
        let drawing = sized().drawing().unwrap();
        let cuts = shapes(&drawing.layout, kit::VIA2);
        let power_port = |net: &str| BOTTOM_PORTS.contains(&net) || LEFT_PORTS.contains(&net);
        for cell in drawing.placed.iter().filter(|cell| TOP_PORTS.contains(&cell.device.drain()) && power_port(cell.device.source())) {
            let source = cell.cell.pins.iter().find(|pin| pin.name == "S").unwrap().rect.shift(cell.x, cell.y);
            let column = source.grow(VIA_REACH);
            assert!(cuts.iter().any(|cut| column.contains(cut)), "{}", cell.device.name);
        }
        for pin in drawing.layout.pins.iter().filter(|pin| ["RFP", "RFN", "VSS", "VOUT"].contains(&pin.name.as_str())) {
            assert!(pin.layer == kit::MET3 || pin.layer == kit::MET4, "{} on {}", pin.name, pin.layer.name);
        }
    }

    #[test]
    fn sized_cell_meets_its_area_target() {
        let bbox = sized().layout().unwrap().bbox().unwrap();
        let area_um2 = bbox.width() as f64 * bbox.height() as f64 / 1e6;
        assert!(area_um2 <= 2_500.0, "{area_um2:.0} um2");
    }

    #[test]
    fn native_devices_keep_their_own_row() {
        let drawing = sized().drawing().unwrap();
        let native_rows: BTreeSet<usize> = drawing.placed.iter().filter(|cell| cell.device.mos.model.is_native()).map(|cell| cell.row).collect();
        for cell in drawing.placed.iter().filter(|cell| native_rows.contains(&cell.row)) {
            assert!(cell.device.mos.model.is_native(), "{}", cell.device.name);
        }
    }
}
