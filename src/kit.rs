//! SKY130 layers and the rule values that the generators draw to.
//!
//! Every length is in nanometres. Rule names and values are those of the
//! SkyWater SKY130 design rules, section "Periphery Rules", unless a comment
//! names another source.

/// A GDS layer and datatype pair.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: &'static str,
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(name: &'static str, layer: i16, datatype: i16) -> Layer {
    Layer { name, layer, datatype }
}

// Drawing layers (SkyWater SKY130 design rules, section "GDS Layers Information")
pub const NWELL: Layer = layer("nwell", 64, 20);
pub const DIFF: Layer = layer("diff", 65, 20);
pub const TAP: Layer = layer("tap", 65, 44);
pub const POLY: Layer = layer("poly", 66, 20);
pub const LICON: Layer = layer("licon1", 66, 44);
pub const NPC: Layer = layer("npc", 95, 20);
pub const LI: Layer = layer("li1", 67, 20);
pub const MCON: Layer = layer("mcon", 67, 44);
pub const MET1: Layer = layer("met1", 68, 20);
pub const VIA1: Layer = layer("via", 68, 44);
pub const MET2: Layer = layer("met2", 69, 20);
pub const VIA2: Layer = layer("via2", 69, 44);
pub const MET3: Layer = layer("met3", 70, 20);
pub const VIA3: Layer = layer("via3", 70, 44);
pub const MET4: Layer = layer("met4", 71, 20);
pub const NSDM: Layer = layer("nsdm", 93, 44);
pub const PSDM: Layer = layer("psdm", 94, 20);
pub const LVTN: Layer = layer("lvtn", 125, 44);
pub const HVI: Layer = layer("hvi", 75, 20);
pub const HVNTM: Layer = layer("hvntm", 125, 20);
pub const LVID: Layer = layer("areaid.lvnative", 81, 60);

/// Text that names the substrate under it (pwell label purpose).
pub const SUBSTRATE_LABEL: Layer = layer("pwell.label", 64, 59);

/// Label (text) and pin purposes of a routing layer.
pub fn label_of(drawing: Layer) -> Layer {
    Layer { datatype: 5, ..drawing }
}

pub fn pin_of(drawing: Layer) -> Layer {
    Layer { datatype: 16, ..drawing }
}

/// LEF name of a routing layer, as in the kit's technology LEF.
pub fn lef_name(drawing: Layer) -> &'static str {
    match (drawing.layer, drawing.datatype) {
        (67, 20) => "li1",
        (68, 20) => "met1",
        (69, 20) => "met2",
        _ => drawing.name,
    }
}

/// Manufacturing grid (x.1 and x.2 of section "Periphery Rules").
pub const GRID: i64 = 5;

// diff/tap
pub const DIFF_SPACE: i64 = 270; // difftap.3
pub const NWELL_ENCLOSE_PDIFF: i64 = 180; // difftap.8
pub const NDIFF_SPACE_NWELL: i64 = 340; // difftap.9
pub const NWELL_ENCLOSE_NTAP: i64 = 180; // difftap.10
pub const PTAP_SPACE_NWELL: i64 = 130; // difftap.11
pub const MV_DIFF_WIDTH: i64 = 290; // difftap.14
pub const HVI_ENCLOSE_DIFF: i64 = 180; // difftap.22

// nwell
pub const NWELL_WIDTH: i64 = 840; // nwell.1
pub const NWELL_SPACE: i64 = 1270; // nwell.2a

// hvi and hvntm
pub const HVI_WIDTH: i64 = 600; // hvi.1
pub const HVNTM_WIDTH: i64 = 700; // hvntm.1
pub const HVNTM_ENCLOSE_DIFF: i64 = 185; // hvntm.3

// poly
pub const POLY_WIDTH: i64 = 150; // poly.1a
pub const POLY_SPACE: i64 = 210; // poly.2
pub const POLY_SPACE_DIFF: i64 = 75; // poly.4
pub const DIFF_EXTEND_POLY: i64 = 250; // poly.7
pub const POLY_ENDCAP: i64 = 130; // poly.8

// lvtn
pub const LVTN_WIDTH: i64 = 380; // lvtn.1a
pub const LVTN_SPACE: i64 = 380; // lvtn.2
pub const LVTN_ENCLOSE_GATE: i64 = 180; // lvtn.4b

/// An LVT gate to a gate without LVTN, along the channel: lvtn.4b and lvtn.3b
/// together, as the kit's Magic rules check them.
pub const LVT_GATE_SPACE_GATE: i64 = 415;

// implants
pub const IMPLANT_WIDTH: i64 = 380; // nsd.1 and psd.1
pub const IMPLANT_ENCLOSE_DIFF: i64 = 125; // nsd.5a and psd.5a
pub const IMPLANT_SPACE: i64 = 380; // nsd.2 and psd.2

// licon
pub const LICON_SIZE: i64 = 170; // licon.1
pub const LICON_SPACE: i64 = 170; // licon.2
pub const DIFF_ENCLOSE_LICON: i64 = 60; // licon.5a and licon.5c (one direction)
pub const TAP_ENCLOSE_LICON: i64 = 120; // licon.7 (one direction)
pub const POLY_ENCLOSE_LICON: i64 = 80; // licon.8 and licon.8a (one direction)
pub const LICON_SPACE_GATE: i64 = 55; // licon.11
pub const POLY_LICON_SPACE_DIFF: i64 = 190; // licon.14
pub const NPC_ENCLOSE_POLY_LICON: i64 = 100; // licon.15
pub const NPC_SPACE_DIFF_LICON: i64 = 90; // licon.4
pub const POLY_LICON_SPACE_PSDM: i64 = 110; // licon.9
pub const NPC_WIDTH: i64 = 270; // npc.1

// li1
pub const LI_WIDTH: i64 = 170; // li.1
pub const LI_SPACE: i64 = 170; // li.3
pub const LI_ENCLOSE_LICON_END: i64 = 80; // li.5
pub const LI_MIN_AREA: i64 = 56_100; // li.6, in nm2

// mcon
pub const MCON_SIZE: i64 = 170; // ct.1
pub const MCON_SPACE: i64 = 190; // ct.2
pub const MET1_ENCLOSE_MCON: i64 = 30; // m1.4
pub const MET1_ENCLOSE_MCON_END: i64 = 60; // m1.5

// met1
pub const MET1_WIDTH: i64 = 140; // m1.1
pub const MET1_SPACE: i64 = 140; // m1.2
pub const MET1_MIN_AREA: i64 = 83_000; // m1.6, in nm2

// via
pub const VIA_SIZE: i64 = 150; // via.1a
pub const VIA_SPACE: i64 = 170; // via.2
pub const MET1_ENCLOSE_VIA: i64 = 55; // via.4a
pub const MET1_ENCLOSE_VIA_END: i64 = 85; // via.5a
pub const MET2_ENCLOSE_VIA_END: i64 = 85; // m2.5

// met2
pub const MET2_WIDTH: i64 = 140; // m2.1
pub const MET2_SPACE: i64 = 140; // m2.2
pub const MET2_MIN_AREA: i64 = 67_600; // m2.6, in nm2
pub const MET2_ENCLOSE_VIA: i64 = 55; // m2.4
pub const MET2_WIDE_SPACE: i64 = 280; // m2.3ab, beside metal wider than 3 um

// via2
pub const VIA2_SIZE: i64 = 200; // via2.1a
pub const VIA2_SPACE: i64 = 200; // via2.2
pub const MET2_ENCLOSE_VIA2: i64 = 40; // via2.4
pub const MET2_ENCLOSE_VIA2_END: i64 = 85; // via2.4a

// met3
pub const MET3_WIDTH: i64 = 300; // m3.1
pub const MET3_SPACE: i64 = 300; // m3.2
pub const MET3_MIN_AREA: i64 = 240_000; // m3.6, in nm2
pub const MET3_ENCLOSE_VIA2: i64 = 65; // m3.4
pub const MET3_WIDE: i64 = 3_000; // m3.3cd, wider metal needs more space
pub const MET3_WIDE_SPACE: i64 = 400; // m3.3cd, beside metal wider than MET3_WIDE

// via3
pub const VIA3_SIZE: i64 = 200; // via3.1
pub const VIA3_SPACE: i64 = 200; // via3.2
pub const MET3_ENCLOSE_VIA3_END: i64 = 90; // via3.5

// met4
pub const MET4_WIDTH: i64 = 300; // m4.1
pub const MET4_SPACE: i64 = 300; // m4.2
pub const MET4_MIN_AREA: i64 = 240_000; // m4.4a, in nm2
pub const MET4_ENCLOSE_VIA3: i64 = 65; // m4.3
pub const MET4_WIDE: i64 = 3_000; // m4.5ab, wider metal needs more space
pub const MET4_WIDE_SPACE: i64 = 400; // m4.5ab, beside metal wider than MET4_WIDE

/// Largest current per micrometre of met1 or met2 width, in mA.
/// SkyWater publishes no current-density rule. This is the estimate for
/// aluminium of the met1 and met2 thickness that the open PDK maintainers give
/// in their table of layer resistances and capacitances.
pub const MET12_CURRENT_MA_PER_UM: f64 = 0.65;

/// Model bins (the kit's sky130_fd_pr model cards). The power devices use the
/// widest bin, from 7 um, and at least 0.35 um of L. The longest bin ends at 20 um
/// and the widest at 1 mm for every flavour that grosize draws.
pub const LVT_MIN_LENGTH_NM: i64 = 350;
pub const BIN_MIN_WIDTH_NM: i64 = 7_000;
pub const BIN_MAX_WIDTH_NM: i64 = 1_000_000;
pub const BIN_MAX_LENGTH_NM: i64 = 20_000;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rule_values_lie_on_the_grid() {
        for value in [
            DIFF_SPACE, POLY_ENDCAP, LICON_SIZE, LICON_SPACE, MCON_SPACE, VIA_SIZE, VIA_SPACE,
            DIFF_ENCLOSE_LICON, MET2_WIDE_SPACE, NWELL_ENCLOSE_NTAP, NDIFF_SPACE_NWELL, MV_DIFF_WIDTH,
            HVI_ENCLOSE_DIFF, HVI_WIDTH, HVNTM_WIDTH, HVNTM_ENCLOSE_DIFF, POLY_WIDTH, LVTN_WIDTH, LVTN_SPACE,
            LVT_GATE_SPACE_GATE, POLY_LICON_SPACE_PSDM, NPC_WIDTH, MET1_ENCLOSE_MCON,
            NWELL_SPACE, MET1_ENCLOSE_VIA, MET2_WIDTH, MET2_SPACE, MET2_ENCLOSE_VIA,
        ] {
            assert_eq!(value % GRID, 0, "{value}");
        }
    }
}
