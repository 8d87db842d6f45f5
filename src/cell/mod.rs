//! Typed cells of the rectifier, whose fields are their sizes.

pub mod modenet;
pub mod modenet_layout;
pub mod mos;
pub mod power_fet;
pub mod rect4;
pub mod rect4_layout;

pub use power_fet::{Flavour, PowerFet};
pub use modenet::ModeNet;
pub use rect4::Rect4;
