//! Rectangles in integer nanometres and arrays of contact cuts.

use anyhow::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn center_x(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }

    pub fn center_y(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    /// The four sides of a ring whose outer edge is this rectangle.
    /// The top and bottom sides run the full width, so the corners belong to them.
    pub fn ring(&self, width: i64) -> [Rect; 4] {
        [
            Rect::new(self.x0, self.y0, self.x1, self.y0 + width),
            Rect::new(self.x0, self.y1 - width, self.x1, self.y1),
            Rect::new(self.x0, self.y0 + width, self.x0 + width, self.y1 - width),
            Rect::new(self.x1 - width, self.y0 + width, self.x1, self.y1 - width),
        ]
    }
}

/// Square cuts of `size` at `space`, centred in `area` after keeping `margin_x`
/// and `margin_y` clear at its sides. Fails when not even one cut fits.
pub fn cut_array(area: Rect, size: i64, space: i64, margin_x: i64, margin_y: i64) -> Result<Vec<Rect>> {
    let span_x = area.width() - 2 * margin_x;
    let span_y = area.height() - 2 * margin_y;
    let columns = count_in(span_x, size, space);
    let rows = count_in(span_y, size, space);
    if columns == 0 || rows == 0 {
        bail!("no {size} nm cut fits in {:?} with margins {margin_x} and {margin_y}", area);
    }
    let pitch = size + space;
    let used_x = columns * pitch - space;
    let used_y = rows * pitch - space;

    // Centre on the grid so that cuts stay on it
    let start_x = area.x0 + margin_x + snap_down((span_x - used_x) / 2);
    let start_y = area.y0 + margin_y + snap_down((span_y - used_y) / 2);
    let mut cuts = Vec::with_capacity((columns * rows) as usize);
    for row in 0..rows {
        for column in 0..columns {
            let x = start_x + column * pitch;
            let y = start_y + row * pitch;
            cuts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    Ok(cuts)
}

fn count_in(span: i64, size: i64, space: i64) -> i64 {
    if span < size {
        0
    } else {
        (span + space) / (size + space)
    }
}

fn snap_down(value: i64) -> i64 {
    value.div_euclid(crate::kit::GRID) * crate::kit::GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cuts_fill_and_keep_margins() {
        let area = Rect::new(0, 0, 510, 1000);
        let cuts = cut_array(area, 170, 170, 170, 60).unwrap();
        assert_eq!(cuts.len(), 3);
        for cut in &cuts {
            assert!(cut.x0 >= 170 && cut.x1 <= 340);
            assert!(cut.y0 >= 60 && cut.y1 <= 940);
        }
        assert_eq!(cuts[1].y0 - cuts[0].y1, 170);
    }

    #[test]
    fn cuts_that_do_not_fit_fail() {
        let area = Rect::new(0, 0, 300, 300);
        assert!(cut_array(area, 170, 170, 70, 0).is_err());
        assert!(cut_array(area, 170, 170, 60, 60).is_ok());
    }

    #[test]
    fn ring_sides_close() {
        let sides = Rect::new(0, 0, 1000, 800).ring(100);
        assert_eq!(sides[0].y1, sides[2].y0);
        assert_eq!(sides[1].y0, sides[2].y1);
        assert_eq!(sides[3].x1, 1000);
    }
}
