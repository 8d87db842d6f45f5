//! Flat layouts of rectangles, written as GDS through gds21 and as LEF through lef21.

pub mod geom;

use anyhow::{bail, Context, Result};
use chrono::NaiveDate;
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::kit::{self, Layer};
pub use geom::Rect;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub pin_use: PinUse,
}

/// Text alone, such as the name of a well or of the substrate, which have no pin shape.
#[derive(Clone, Debug)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout { name: name.to_string(), shapes: Vec::new(), pins: Vec::new(), labels: Vec::new() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.add(layer, rect);
        }
    }

    /// Marks drawn metal as a port. The rectangle must lie on metal of its layer.
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect, pin_use: PinUse) {
        self.pins.push(Pin { name: name.to_string(), layer, rect, pin_use });
    }

    /// Places text on a text layer, such as kit::label_of(kit::NWELL), with no pin under it.
    pub fn label(&mut self, text: &str, layer: Layer, x: i64, y: i64) {
        self.labels.push(Label { text: text.to_string(), layer, x, y });
    }

    pub fn bbox(&self) -> Option<Rect> {
        let mut rects = self.shapes.iter().map(|(_, rect)| *rect);
        let first = rects.next()?;
        Some(rects.fold(first, |all, rect| all.union(&rect)))
    }

    /// Moves the layout so that its bounding box starts at the origin.
    pub fn move_to_origin(&mut self) {
        if let Some(bbox) = self.bbox() {
            let (dx, dy) = (-bbox.x0, -bbox.y0);
            for (_, rect) in &mut self.shapes {
                *rect = rect.shift(dx, dy);
            }
            for pin in &mut self.pins {
                pin.rect = pin.rect.shift(dx, dy);
            }
            for label in &mut self.labels {
                label.x += dx;
                label.y += dy;
            }
        }
    }

    /// Fails on a coordinate off the grid, an empty shape, a pin off its metal or a label outside the shapes.
    pub fn validate(&self) -> Result<()> {
        for (layer, rect) in &self.shapes {
            if rect.width() <= 0 || rect.height() <= 0 {
                bail!("{}: empty {} shape {:?}", self.name, layer.name, rect);
            }
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                if value % kit::GRID != 0 {
                    bail!("{}: {} shape {:?} is off the {} nm grid", self.name, layer.name, rect, kit::GRID);
                }
            }
        }
        for pin in &self.pins {
            let on_metal = self
                .shapes
                .iter()
                .any(|(layer, rect)| *layer == pin.layer && rect.contains(&pin.rect));
            if !on_metal {
                bail!("{}: pin {} is not on {} metal", self.name, pin.name, pin.layer.name);
            }
        }
        let bbox = self.bbox();
        for label in &self.labels {
            if label.x % kit::GRID != 0 || label.y % kit::GRID != 0 {
                bail!("{}: label {} is off the {} nm grid", self.name, label.text, kit::GRID);
            }
            let point = Rect::new(label.x, label.y, label.x, label.y);
            if !bbox.is_some_and(|bbox| bbox.contains(&point)) {
                bail!("{}: label {} lies outside the layout", self.name, label.text);
            }
        }
        Ok(())
    }

    pub fn to_gds(&self) -> Result<GdsLibrary> {
        // A fixed date keeps the GDS of one design the same from run to run
        let epoch = NaiveDate::from_ymd_opt(1970, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
        let dates = GdsDateTimes { modified: epoch, accessed: epoch };

        let mut cell = GdsStruct::new(self.name.clone());
        cell.dates = dates.clone();
        for (layer, rect) in &self.shapes {
            cell.elems.push(boundary(*layer, rect)?);
        }
        for pin in &self.pins {
            cell.elems.push(boundary(kit::pin_of(pin.layer), &pin.rect)?);
            let label = kit::label_of(pin.layer);
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.name.clone(),
                layer: label.layer,
                texttype: label.datatype,
                xy: GdsPoint::new(coordinate(pin.rect.center_x())?, coordinate(pin.rect.center_y())?),
                ..Default::default()
            }));
        }
        for label in &self.labels {
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.layer,
                texttype: label.layer.datatype,
                xy: GdsPoint::new(coordinate(label.x)?, coordinate(label.y)?),
                ..Default::default()
            }));
        }

        let mut library = GdsLibrary::new(self.name.clone());
        library.dates = dates;
        library.structs.push(cell);
        Ok(library)
    }

    /// The LEF abstract: pins on their metal, every other metal shape as an obstruction.
    pub fn to_lef(&self) -> Result<LefLibrary> {
        let bbox = self.bbox().context("empty layout has no LEF")?;
        if bbox.x0 != 0 || bbox.y0 != 0 {
            bail!("{}: LEF needs the layout at the origin", self.name);
        }
        let mut lef_macro = LefMacro::new(self.name.clone());
        lef_macro.class = Some(LefMacroClass::Block { tp: None });
        lef_macro.foreign = Some(LefForeign {
            cell_name: self.name.clone(),
            pt: Some(point(0, 0)),
            orient: Default::default(),
        });
        lef_macro.origin = Some(point(0, 0));
        lef_macro.size = Some((microns(bbox.width()), microns(bbox.height())));
        lef_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);

        for name in self.pin_names() {
            let shapes: Vec<&Pin> = self.pins.iter().filter(|pin| pin.name == name).collect();
            let mut layers: Vec<LefLayerGeometries> = Vec::new();
            for pin in &shapes {
                push_rect(&mut layers, kit::lef_name(pin.layer), &pin.rect);
            }
            let pin_use = match shapes[0].pin_use {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            };
            lef_macro.pins.push(LefPin {
                name,
                ports: vec![LefPort { class: None, layers }],
                direction: Some(LefPinDirection::Inout),
                use_: Some(pin_use),
                ..Default::default()
            });
        }

        let mut obstructions: Vec<LefLayerGeometries> = Vec::new();
        for routing in [kit::LI, kit::MET1, kit::MET2, kit::MET3, kit::MET4] {
            for (layer, rect) in &self.shapes {
                let is_pin = self.pins.iter().any(|pin| pin.layer == *layer && pin.rect == *rect);
                if *layer == routing && !is_pin {
                    push_rect(&mut obstructions, kit::lef_name(routing), rect);
                }
            }
        }
        lef_macro.obs = obstructions;

        let mut library = LefLibrary::new();
        library.version = Some(LefDecimal::new(58, 1));
        library.bus_bit_chars = Some(('[', ']'));
        library.divider_char = Some('/');
        library.macros.push(lef_macro);
        Ok(library)
    }

    pub fn lef_text(&self) -> Result<String> {
        let text = self
            .to_lef()?
            .to_string()
            .map_err(|error| anyhow::anyhow!("writing LEF of {}: {:?}", self.name, error))?;
        Ok(mend_macro_lines(&text))
    }

    pub fn gds_bytes(&self) -> Result<Vec<u8>> {
        self.validate()?;
        let mut bytes = Vec::new();
        self.to_gds()?
            .write(&mut bytes)
            .map_err(|error| anyhow::anyhow!("writing GDS of {}: {:?}", self.name, error))?;
        Ok(bytes)
    }

    fn pin_names(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for pin in &self.pins {
            if !names.contains(&pin.name) {
                names.push(pin.name.clone());
            }
        }
        names
    }
}

/// lef21 ends a MACRO line with a semicolon, which the LEF grammar does not have.
/// OpenROAD's parser then discards the whole macro, so we drop it here.
fn mend_macro_lines(text: &str) -> String {
    let mut mended = String::with_capacity(text.len());
    for line in text.split_inclusive('\n') {
        let body = line.trim_end();
        match body.strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(';')) {
            Some(name) => {
                mended.push_str("MACRO ");
                mended.push_str(name.trim());
                mended.push('\n');
            }
            None => mended.push_str(line),
        }
    }
    mended
}

fn boundary(layer: Layer, rect: &Rect) -> Result<GdsElement> {
    let corners = [
        (rect.x0, rect.y0),
        (rect.x1, rect.y0),
        (rect.x1, rect.y1),
        (rect.x0, rect.y1),
        (rect.x0, rect.y0),
    ];
    let mut xy = Vec::with_capacity(corners.len());
    for (x, y) in corners {
        xy.push(GdsPoint::new(coordinate(x)?, coordinate(y)?));
    }
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy,
        ..Default::default()
    }))
}

/// GDS holds 32-bit coordinates, in nm here.
fn coordinate(nm: i64) -> Result<i32> {
    i32::try_from(nm).map_err(|_| anyhow::anyhow!("coordinate of {nm} nm does not fit a GDS file"))
}

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn point(x: i64, y: i64) -> LefPoint {
    LefPoint::new(microns(x), microns(y))
}

fn push_rect(layers: &mut Vec<LefLayerGeometries>, name: &str, rect: &Rect) {
    let shape = LefGeometry::Shape(LefShape::Rect(point(rect.x0, rect.y0), point(rect.x1, rect.y1)));
    match layers.iter_mut().find(|entry| entry.layer_name == name) {
        Some(entry) => entry.geometries.push(shape),
        None => layers.push(LefLayerGeometries {
            layer_name: name.to_string(),
            geometries: vec![shape],
            ..Default::default()
        }),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Layout {
        let mut layout = Layout::new("sample");
        layout.add(kit::MET1, Rect::new(0, 0, 1000, 500));
        layout.add(kit::MET2, Rect::new(100, 100, 900, 400));
        layout.pin("A", kit::MET2, Rect::new(100, 100, 900, 400), PinUse::Signal);
        layout
    }

    #[test]
    fn lef_has_pins_size_and_obstructions() {
        let text = sample().lef_text().unwrap();
        assert!(text.contains("SIZE 1 BY 0.5"), "{text}");
        assert!(text.contains("PIN A"));
        assert!(text.contains("LAYER met2"));
        assert!(text.contains("OBS"));
    }

    #[test]
    fn macro_line_has_no_semicolon() {
        let text = sample().lef_text().unwrap();
        assert!(text.contains("\nMACRO sample\n"), "{text}");
        assert!(text.contains("\nEND sample"), "{text}");
        assert_eq!(mend_macro_lines("MACRO a ; \n  CLASS BLOCK ;\n"), "MACRO a\n  CLASS BLOCK ;\n");
        assert_eq!(mend_macro_lines("MACRO b\n"), "MACRO b\n");
    }

    #[test]
    fn coordinates_past_32_bits_fail() {
        let mut layout = sample();
        layout.add(kit::MET1, Rect::new(0, 0, 2_147_483_650, 500));
        assert!(layout.to_gds().is_err());
        assert!(coordinate(2_147_483_647).is_ok());
        assert!(coordinate(-2_147_483_649).is_err());
    }

    #[test]
    fn off_grid_and_floating_pins_fail() {
        let mut layout = sample();
        layout.add(kit::MET1, Rect::new(0, 0, 1002, 10));
        assert!(layout.validate().is_err());

        let mut layout = sample();
        layout.pin("B", kit::MET1, Rect::new(0, 0, 2000, 10), PinUse::Signal);
        assert!(layout.validate().is_err());
    }

    #[test]
    fn labels_move_and_stay_inside() {
        let mut layout = sample();
        layout.label("VSS", kit::SUBSTRATE_LABEL, 500, 250);
        layout.add(kit::MET1, Rect::new(-100, -100, 0, 0));
        layout.move_to_origin();
        assert_eq!((layout.labels[0].x, layout.labels[0].y), (600, 350));
        assert!(layout.validate().is_ok());
        layout.label("B", kit::SUBSTRATE_LABEL, 5000, 0);
        assert!(layout.validate().is_err());
    }

    #[test]
    fn gds_round_trips() {
        let library = sample().to_gds().unwrap();
        let mut bytes = Vec::new();
        library.write(&mut bytes).unwrap();
        let back = GdsLibrary::from_bytes(bytes).unwrap();
        assert_eq!(back.structs[0].elems.len(), 4);
    }
}
