//! Hand equations of the bridge.

#![allow(dead_code)] // Called by the sizer

pub mod bridge;
pub mod kit;

use std::f64::consts::PI;

/// Peak current of one power device at the largest input power, in mA.
///
/// The load current is bounded by delivering all of the input power to the load.
/// Each device carries half of it on average, as one half-sine pulse a period
/// whose width is the conduction angle.
pub fn peak_device_current_ma(input_power_mw: f64, load_ohm: f64, conduction_angle_deg: f64) -> f64 {
    let load_current_ma = (input_power_mw / load_ohm * 1000.0).sqrt();
    let angle = conduction_angle_deg.to_radians();
    load_current_ma / 2.0 * PI * PI / angle
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn peak_current_at_2_mw() {
        // sqrt(2 mW / 1 kOhm) = 1.414 mA; a 90 degree half-sine pulse peaks at pi times that
        let peak = peak_device_current_ma(2.0, 1000.0, 90.0);
        assert!((peak - 4.443).abs() < 0.001, "{peak}");
        // A narrower pulse carries the same charge with a higher peak
        assert!(peak_device_current_ma(2.0, 1000.0, 45.0) > 1.99 * peak);
    }
}
