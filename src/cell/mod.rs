//! Typed cells of the rectifier, whose fields are their sizes.

pub mod power_fet;
pub mod rect4;

pub use power_fet::{Flavour, PowerFet};
pub use rect4::Rect4;
