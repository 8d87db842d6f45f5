//! Threshold and gain of the power devices, from one DC sweep of the kit's models.
//!
//! One ngspice run per corner sweeps a 20 um finger of nfet_01v8_lvt and of
//! pfet_01v8_lvt in three ways: gate swept at 50 mV and at 0.8 V of drain, and
//! diode-connected with the bulk on the gate, as M1 to M4 are in a diode mode.
//! The deck prints every point and the figures are worked out here, so a
//! missing or garbled point fails the parse.

use std::path::Path;

use anyhow::{bail, ensure, Context, Result};

use crate::ngspice::{self, Corner};

const FINGER_WIDTH_UM: f64 = 20.0;
const LINEAR_DRAIN_V: f64 = 0.05;
const SATURATED_DRAIN_V: f64 = 0.8;
const SWEEP_STEP_V: f64 = 0.01;
const LINEAR_POINTS: usize = 181;
const DIODE_POINTS: usize = 141;

// Overdrives of the switch gain fit, and current densities of the diode fit
const FIT_OVERDRIVES_V: (f64, f64) = (0.2, 0.8);
const DIODE_FIT_UA_PER_UM: (f64, f64) = (4.0, 40.0);

/// Figures of one device type at one corner and length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    /// Threshold from the tangent at the largest gm of the linear sweep
    pub threshold_v: f64,
    /// mu*Cox of the linear region at zero overdrive
    pub gain_a_per_v2: f64,
    /// Mobility degradation, k'(Vov) = gain / (1 + degradation * Vov)
    pub degradation_per_v: f64,
    /// Intercept of sqrt(I) against V of the diode-connected device
    pub diode_threshold_v: f64,
    /// Gain of the diode-connected device, I = gain / 2 * W / L * (V - threshold)^2
    pub diode_gain_a_per_v2: f64,
    /// Subthreshold slope factor n of the linear sweep
    pub slope_factor: f64,
    /// kT/q at the corner's temperature
    pub thermal_voltage_v: f64,
    /// Threshold of the EKV channel, set so that it meets the linear sweep
    /// 100 mV below `threshold_v`
    pub channel_threshold_v: f64,
    /// Fall of the channel threshold with |Vds| beyond the linear sweep's 50 mV
    pub barrier_lowering: f64,
}

impl Device {
    /// Linear-region k' at an overdrive, in A/V^2.
    pub fn gain_at_a_per_v2(&self, overdrive_v: f64) -> f64 {
        self.gain_a_per_v2 / (1.0 + self.degradation_per_v * overdrive_v.max(0.0))
    }

    /// Channel current from `drain_v` to `source_v`, in A, with every voltage
    /// taken from the bulk and signed as for an NMOS.
    ///
    /// This is the symmetric EKV form, so one expression covers the
    /// subthreshold, linear and saturated regions in either direction.
    pub fn channel_current_a(&self, width_um: f64, length_um: f64, gate_v: f64, source_v: f64, drain_v: f64) -> f64 {
        ekv_current_a(self, self.channel_threshold_v, width_um / length_um, gate_v, source_v, drain_v)
    }
}

/// Both power device types at one corner and length.
#[derive(Clone, Debug, PartialEq)]
pub struct KitFigures {
    pub corner: String,
    pub length_um: f64,
    pub nmos: Device,
    pub pmos: Device,
    /// CPU time of the ngspice run, zero when parsed from text
    pub sweep_cpu_s: f64,
}

/// Title, devices and sweeps of the run, without the corner header.
pub fn sweep_deck(length_um: f64) -> Result<String> {
    ensure!(length_um > 0.0 && length_um.is_finite(), "length {length_um} um is not a positive length");
    let width = FINGER_WIDTH_UM;
    let finger = format!("L={length_um} W={width} nf=1 ad={} as={} pd={} ps={}", width / 4.0, width / 4.0, width + 0.5, width + 0.5);
    let last_linear = (LINEAR_POINTS - 1) as f64 * SWEEP_STEP_V;
    let last_diode = (DIODE_POINTS - 1) as f64 * SWEEP_STEP_V;
    Ok(format!(
        "grosize hand: DC sweeps of nfet_01v8_lvt and pfet_01v8_lvt\n\
         Vgate gn 0 0\n\
         Egate gp 0 gn 0 -1\n\
         Vnd nd 0 {LINEAR_DRAIN_V}\n\
         Vpd pd 0 -{LINEAR_DRAIN_V}\n\
         Xnl nd gn 0 0 sky130_fd_pr__nfet_01v8_lvt {finger}\n\
         Xpl pd gp 0 0 sky130_fd_pr__pfet_01v8_lvt {finger}\n\
         Vns ns 0 {SATURATED_DRAIN_V}\n\
         Vps ps 0 -{SATURATED_DRAIN_V}\n\
         Xns ns gn 0 0 sky130_fd_pr__nfet_01v8_lvt {finger}\n\
         Xps ps gp 0 0 sky130_fd_pr__pfet_01v8_lvt {finger}\n\
         Vdiode dp 0 0\n\
         Ediode dn 0 dp 0 -1\n\
         Xnd 0 0 dn 0 sky130_fd_pr__nfet_01v8_lvt {finger}\n\
         Xpd 0 0 dp 0 sky130_fd_pr__pfet_01v8_lvt {finger}\n\
         .control\n\
         set num_threads=1\n\
         dc vgate 0 {last_linear} {SWEEP_STEP_V}\n\
         let k = 0\n\
         while k < length(v(gn))\n\
         let nmos = abs(i(vnd)[k])\n\
         let pmos = abs(i(vpd)[k])\n\
         echo \"kit_nlin_$&k = $&nmos\"\n\
         echo \"kit_plin_$&k = $&pmos\"\n\
         let nmos = abs(i(vns)[k])\n\
         let pmos = abs(i(vps)[k])\n\
         echo \"kit_nsat_$&k = $&nmos\"\n\
         echo \"kit_psat_$&k = $&pmos\"\n\
         let k = k + 1\n\
         end\n\
         dc vdiode 0 {last_diode} {SWEEP_STEP_V}\n\
         let k = 0\n\
         while k < length(v(dp))\n\
         let nmos = abs(i(ediode)[k])\n\
         let pmos = abs(i(vdiode)[k])\n\
         echo \"kit_ndio_$&k = $&nmos\"\n\
         echo \"kit_pdio_$&k = $&pmos\"\n\
         let k = k + 1\n\
         end\n\
         .endc\n\
         .end\n"
    ))
}

/// Runs the sweep of one corner in `folder` and works out both devices.
pub fn measure(corner: &Corner, length_um: f64, folder: &Path) -> Result<KitFigures> {
    let header = ngspice::corner_header(corner, 1.2)?;
    let deck = ngspice::compose(&sweep_deck(length_um)?, &header, &[], Path::new("."))?;
    let run = ngspice::run(folder, &deck).with_context(|| format!("kit sweep at {}", corner.name))?;
    let figures = parse(&run.text, corner, length_um).with_context(|| format!("kit sweep at {} in {}", corner.name, folder.display()))?;
    Ok(KitFigures { sweep_cpu_s: run.cpu_s, ..figures })
}

/// Both devices from the printed sweep points.
pub fn parse(text: &str, corner: &Corner, length_um: f64) -> Result<KitFigures> {
    let found = ngspice::figures(text, &["kit_"])?;
    let series = |name: &str, count: usize| -> Result<Vec<f64>> {
        let points: Vec<f64> = (0..count)
            .map(|index| found.get(&format!("kit_{name}_{index}")).copied().with_context(|| format!("point kit_{name}_{index} is missing")))
            .collect::<Result<_>>()?;
        ensure!(!found.contains_key(&format!("kit_{name}_{count}")), "kit_{name} has more than {count} points");
        Ok(points)
    };
    let nmos = device(&series("nlin", LINEAR_POINTS)?, &series("nsat", LINEAR_POINTS)?, &series("ndio", DIODE_POINTS)?, length_um, corner.temp).context("nfet_01v8_lvt")?;
    let pmos = device(&series("plin", LINEAR_POINTS)?, &series("psat", LINEAR_POINTS)?, &series("pdio", DIODE_POINTS)?, length_um, corner.temp).context("pfet_01v8_lvt")?;
    Ok(KitFigures { corner: corner.name.clone(), length_um, nmos, pmos, sweep_cpu_s: 0.0 })
}

/// Figures of one device from its linear and diode sweeps of a 20 um finger.
pub fn device(linear_a: &[f64], saturated_a: &[f64], diode_a: &[f64], length_um: f64, temp_c: f64) -> Result<Device> {
    ensure!(length_um > 0.0, "length {length_um} um is not positive");
    ensure!(temp_c > -273.15, "temperature {temp_c} C is below absolute zero");
    ensure!(linear_a.len() >= 5 && diode_a.len() >= 5, "a sweep has fewer than 5 points");
    ensure!(saturated_a.len() == linear_a.len(), "the saturated sweep has {} points against {}", saturated_a.len(), linear_a.len());
    for current in linear_a.iter().chain(saturated_a).chain(diode_a) {
        ensure!(current.is_finite() && *current >= 0.0, "a swept current of {current} A is not a magnitude");
    }
    let ratio = FINGER_WIDTH_UM / length_um;

    // Threshold at the largest gm
    let gm = |index: usize| (linear_a[index + 1] - linear_a[index - 1]) / (2.0 * SWEEP_STEP_V);
    let peak = (1..linear_a.len() - 1).max_by(|a, b| gm(*a).total_cmp(&gm(*b))).unwrap_or(1);
    ensure!(peak < linear_a.len() - 2, "gm still rises at the end of the linear sweep");
    ensure!(gm(peak) > 0.0, "the linear sweep has no gm");
    let threshold_v = peak as f64 * SWEEP_STEP_V - linear_a[peak] / gm(peak) - LINEAR_DRAIN_V / 2.0;
    let highest = (linear_a.len() - 1) as f64 * SWEEP_STEP_V - FIT_OVERDRIVES_V.1;
    ensure!(threshold_v > 0.3 && threshold_v < highest, "threshold of {threshold_v:.3} V is outside 0.3 to {highest:.2} V");

    // Gain and degradation from two overdrives
    let gain_at = |overdrive: f64| -> Result<f64> {
        let current = interpolate(linear_a, (threshold_v + overdrive) / SWEEP_STEP_V)?;
        Ok(current / (ratio * (overdrive - LINEAR_DRAIN_V / 2.0) * LINEAR_DRAIN_V))
    };
    let (low, high) = FIT_OVERDRIVES_V;
    let (gain_low, gain_high) = (gain_at(low)?, gain_at(high)?);
    ensure!(gain_low > 0.0 && gain_high > 0.0, "the linear sweep gives no gain");
    let slope = (1.0 / gain_high - 1.0 / gain_low) / (high - low);
    let intercept = 1.0 / gain_low - slope * low;
    ensure!(intercept > 0.0, "the gain fit has no intercept");

    // Subthreshold slope between 300 and 200 mV below threshold
    let thermal_voltage_v = 8.617333e-5 * (temp_c + 273.15);
    let deep = interpolate(linear_a, (threshold_v - 0.3) / SWEEP_STEP_V)?;
    let shallow = interpolate(linear_a, (threshold_v - 0.2) / SWEEP_STEP_V)?;
    ensure!(deep > 0.0 && shallow > deep, "the linear sweep has no subthreshold slope");
    let slope_factor = 0.1 / (thermal_voltage_v * (shallow / deep).ln());
    ensure!((1.0..3.0).contains(&slope_factor), "subthreshold slope factor {slope_factor} lies outside 1 to 3");

    // Drain-induced barrier lowering from the saturated sweep, deep below threshold
    let saturated = interpolate(saturated_a, (threshold_v - 0.3) / SWEEP_STEP_V)?;
    ensure!(saturated > 0.0, "the saturated sweep has no subthreshold current");
    let linear_share = 1.0 - (-LINEAR_DRAIN_V / thermal_voltage_v).exp();
    let barrier_lowering = slope_factor * thermal_voltage_v * (saturated / deep * linear_share).ln() / (SATURATED_DRAIN_V - LINEAR_DRAIN_V);
    ensure!((-0.01..0.3).contains(&barrier_lowering), "barrier lowering of {barrier_lowering} V/V lies outside 0 to 0.3");

    // Diode line of sqrt(I) through two current densities
    let (density_low, density_high) = DIODE_FIT_UA_PER_UM;
    let voltage_low = crossing(diode_a, density_low * 1e-6 * FINGER_WIDTH_UM)?;
    let voltage_high = crossing(diode_a, density_high * 1e-6 * FINGER_WIDTH_UM)?;
    let root_slope = ((density_high * 1e-6 * FINGER_WIDTH_UM).sqrt() - (density_low * 1e-6 * FINGER_WIDTH_UM).sqrt()) / (voltage_high - voltage_low);
    let diode_threshold_v = voltage_low - (density_low * 1e-6 * FINGER_WIDTH_UM).sqrt() / root_slope;

    let mut figures = Device {
        threshold_v,
        gain_a_per_v2: 1.0 / intercept,
        degradation_per_v: slope / intercept,
        diode_threshold_v,
        diode_gain_a_per_v2: 2.0 * root_slope * root_slope / ratio,
        slope_factor,
        thermal_voltage_v,
        channel_threshold_v: threshold_v,
        barrier_lowering,
    };

    // EKV threshold by bisection on the current 100 mV below threshold
    let gate = threshold_v - 0.1;
    let target = interpolate(linear_a, gate / SWEEP_STEP_V)?;
    let (mut low, mut high) = (threshold_v - 0.4, threshold_v + 0.4);
    for _ in 0..50 {
        let middle = (low + high) / 2.0;
        if ekv_current_a(&figures, middle, ratio, gate, 0.0, LINEAR_DRAIN_V) > target {
            low = middle;
        } else {
            high = middle;
        }
    }
    ensure!(high - low < 1e-6 && (low - threshold_v).abs() < 0.39, "no EKV threshold meets the linear sweep");
    figures.channel_threshold_v = (low + high) / 2.0;
    Ok(figures)
}

fn ekv_current_a(device: &Device, threshold_v: f64, ratio: f64, gate_v: f64, source_v: f64, drain_v: f64) -> f64 {
    let slope = 2.0 * device.slope_factor * device.thermal_voltage_v;
    let squared = |volts: f64| {
        let scaled = volts / slope;
        let softplus = if scaled > 30.0 { scaled } else { scaled.exp().ln_1p() };
        softplus * softplus
    };
    let lowered = threshold_v - device.barrier_lowering * ((drain_v - source_v).abs() - LINEAR_DRAIN_V);
    let pinch = gate_v - lowered;
    let overdrive = pinch - device.slope_factor * source_v.min(drain_v);
    let beta = device.gain_at_a_per_v2(overdrive) * ratio;
    beta * slope * slope / (2.0 * device.slope_factor) * (squared(pinch - device.slope_factor * source_v) - squared(pinch - device.slope_factor * drain_v))
}

/// A sweep's value at a fractional index.
fn interpolate(points: &[f64], index: f64) -> Result<f64> {
    ensure!(index >= 0.0 && index <= (points.len() - 1) as f64, "step {index:.1} lies outside the sweep");
    let below = (index.floor() as usize).min(points.len() - 2);
    let fraction = index - below as f64;
    Ok(points[below] + fraction * (points[below + 1] - points[below]))
}

/// Voltage where a rising sweep first reaches `current_a`.
fn crossing(points: &[f64], current_a: f64) -> Result<f64> {
    for index in 1..points.len() {
        if points[index] >= current_a {
            let (below, above) = (points[index - 1], points[index]);
            let fraction = (current_a - below) / (above - below);
            return Ok((index as f64 - 1.0 + fraction) * SWEEP_STEP_V);
        }
    }
    bail!("the diode sweep never reaches {:.3} mA", current_a * 1e3)
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use std::sync::OnceLock;

    /// The tt_27 figures at 0.35 um, swept once for every test that needs them.
    pub fn typical() -> &'static KitFigures {
        static FIGURES: OnceLock<KitFigures> = OnceLock::new();
        FIGURES.get_or_init(|| {
            let corner = tt_27();
            let folder = std::env::temp_dir().join(format!("grosize-hand-kit-{}", std::process::id()));
            let figures = measure(&corner, 0.35, &folder).unwrap();
            std::fs::remove_dir_all(&folder).unwrap();
            figures
        })
    }

    /// A linear sweep of an EKV channel with threshold 0.4 V and n of 1.4.
    fn channel() -> Vec<f64> {
        channel_at(LINEAR_DRAIN_V)
    }

    fn channel_at(drain_v: f64) -> Vec<f64> {
        channel_with(0.4, drain_v)
    }

    fn channel_with(threshold_v: f64, drain_v: f64) -> Vec<f64> {
        let thermal = 8.617333e-5 * 300.15;
        let slope = 2.0 * 1.4 * thermal;
        let squared = |volts: f64| (1.0 + (volts / slope).exp()).ln().powi(2);
        (0..LINEAR_POINTS)
            .map(|index| {
                let overdrive = index as f64 * SWEEP_STEP_V - threshold_v;
                let beta = 300e-6 * FINGER_WIDTH_UM / 0.35 / (1.0 + 0.3 * overdrive.max(0.0));
                beta * slope * slope / 2.8 * (squared(overdrive) - squared(overdrive - 1.4 * drain_v))
            })
            .collect()
    }

    fn diode() -> Vec<f64> {
        (0..DIODE_POINTS).map(|index| 2e-3 * (index as f64 * SWEEP_STEP_V - 0.3).max(0.0).powi(2)).collect()
    }

    fn printed(name: &str, points: &[f64]) -> String {
        points.iter().enumerate().map(|(index, value)| format!("kit_{name}_{index} = {value:e}\n")).collect()
    }

    fn synthetic_text() -> String {
        let saturated = channel_at(SATURATED_DRAIN_V);
        [printed("nlin", &channel()), printed("plin", &channel()), printed("nsat", &saturated), printed("psat", &saturated), printed("ndio", &diode()), printed("pdio", &diode())]
            .concat()
    }

    fn tt_27() -> Corner {
        Corner { name: "tt_27".to_string(), process: "tt".to_string(), temp: 27.0 }
    }

    #[test]
    fn channel_sweep_gives_its_figures_back() {
        let device = device(&channel(), &channel_at(SATURATED_DRAIN_V), &diode(), 0.35, 27.0).unwrap();
        assert!((device.threshold_v - 0.4).abs() < 0.03, "{device:?}");
        assert!((device.slope_factor - 1.4).abs() < 0.1, "{device:?}");
        assert!(device.barrier_lowering.abs() < 0.005, "{device:?}");
        assert!((device.gain_a_per_v2 - 300e-6).abs() < 30e-6, "{device:?}");
        assert!((device.diode_threshold_v - 0.3).abs() < 0.005, "{device:?}");
        assert!((device.diode_gain_a_per_v2 - 4e-3 / (FINGER_WIDTH_UM / 0.35)).abs() < 1e-6, "{device:?}");
    }

    #[test]
    fn printed_sweep_parses() {
        let figures = parse(&synthetic_text(), &tt_27(), 0.35).unwrap();
        assert_eq!(figures.nmos, figures.pmos);
        assert!((figures.nmos.diode_threshold_v - 0.3).abs() < 0.005);
        assert_eq!(figures.corner, "tt_27");
    }

    #[test]
    fn missing_or_garbled_point_fails() {
        let text = synthetic_text();
        let missing = text.replace("kit_pdio_57 = ", "kit_pdio_57x = ");
        assert!(parse(&missing, &tt_27(), 0.35).is_err());
        let garbled = text.replacen("kit_nlin_90 = ", "kit_nlin_90 = x", 1);
        assert!(parse(&garbled, &tt_27(), 0.35).is_err());
        let extra = format!("{text}kit_plin_{LINEAR_POINTS} = 1e-3\n");
        assert!(parse(&extra, &tt_27(), 0.35).is_err());
        assert!(parse("", &tt_27(), 0.35).is_err());
    }

    #[test]
    fn flat_or_negative_sweeps_fail() {
        assert!(device(&vec![0.0; LINEAR_POINTS], &vec![0.0; LINEAR_POINTS], &diode(), 0.35, 27.0).is_err());
        let mut negative = channel();
        negative[10] = -1e-9;
        assert!(device(&negative, &channel_at(SATURATED_DRAIN_V), &diode(), 0.35, 27.0).is_err());
        assert!(device(&channel(), &channel_at(SATURATED_DRAIN_V), &diode(), -0.35, 27.0).is_err());
        assert!(device(&channel(), &channel_at(SATURATED_DRAIN_V), &diode(), 0.35, -300.0).is_err());
        assert!(sweep_deck(0.0).is_err());
    }

    #[test]
    fn threshold_just_inside_and_past_its_limit() {
        // The gain fit reaches 0.8 V above threshold, so the sweep to 1.8 V holds thresholds up to 1.0 V
        let inside = device(&channel_with(0.96, LINEAR_DRAIN_V), &channel_with(0.96, SATURATED_DRAIN_V), &diode(), 0.35, 27.0).unwrap();
        assert!((inside.threshold_v - 0.96).abs() < 0.03, "{inside:?}");
        assert!(device(&channel_with(1.02, LINEAR_DRAIN_V), &channel_with(1.02, SATURATED_DRAIN_V), &diode(), 0.35, 27.0).is_err());
        // The subthreshold slope is read from 300 mV below threshold
        assert!(device(&channel_with(0.28, LINEAR_DRAIN_V), &channel_with(0.28, SATURATED_DRAIN_V), &diode(), 0.35, 27.0).is_err());
    }

    #[test]
    fn gm_rising_to_the_end_fails() {
        let exponential: Vec<f64> = (0..LINEAR_POINTS).map(|index| 1e-12 * (index as f64 * SWEEP_STEP_V / 0.05).exp()).collect();
        assert!(device(&exponential, &exponential, &diode(), 0.35, 27.0).is_err());
    }

    #[test]
    fn barrier_lowering_past_its_limit_fails() {
        // A saturated sweep 40 times the linear one deep below threshold is about 0.19 V/V
        let linear = channel();
        let lowered: Vec<f64> = channel_at(SATURATED_DRAIN_V).iter().map(|current| current * 40.0).collect();
        assert!(device(&linear, &lowered, &diode(), 0.35, 27.0).unwrap().barrier_lowering < 0.3);
        let past: Vec<f64> = channel_at(SATURATED_DRAIN_V).iter().map(|current| current * 1000.0).collect();
        assert!(device(&linear, &past, &diode(), 0.35, 27.0).is_err());
    }

    #[test]
    fn diode_that_never_conducts_fails() {
        assert!(device(&channel(), &channel_at(SATURATED_DRAIN_V), &vec![1e-9; DIODE_POINTS], 0.35, 27.0).is_err());
    }

    #[test]
    fn typical_corner_figures() {
        let figures = typical();
        assert!(figures.sweep_cpu_s > 0.0);
        for device in [figures.nmos, figures.pmos] {
            assert!((1.0..2.5).contains(&device.slope_factor), "{figures:?}");
            assert!((0.0..0.2).contains(&device.barrier_lowering), "{figures:?}");
            assert!(device.threshold_v > 0.2 && device.threshold_v < 0.7, "{figures:?}");
            assert!(device.diode_threshold_v > 0.1 && device.diode_threshold_v < 0.7, "{figures:?}");
            assert!(device.gain_a_per_v2 > 20e-6 && device.gain_a_per_v2 < 1e-3, "{figures:?}");
        }
        assert!(figures.nmos.gain_a_per_v2 > 2.0 * figures.pmos.gain_a_per_v2, "{figures:?}");
    }

    #[test]
    fn slow_cold_pmos_diode_reaches_its_fit() {
        // At ss_m40 the PMOS diode needs more than 1.0 V for 40 uA/um
        let corner = Corner { name: "ss_m40".to_string(), process: "ss".to_string(), temp: -40.0 };
        let folder = std::env::temp_dir().join(format!("grosize-hand-ss-{}", std::process::id()));
        let figures = measure(&corner, 0.35, &folder).unwrap();
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(figures.pmos.diode_threshold_v > typical().pmos.diode_threshold_v, "{figures:?}");
    }

    #[test]
    fn unknown_kit_corner_fails() {
        let corner = Corner { name: "nokit_27".to_string(), process: "nokit".to_string(), temp: 27.0 };
        let folder = std::env::temp_dir().join(format!("grosize-hand-nokit-{}", std::process::id()));
        assert!(measure(&corner, 0.35, &folder).is_err());
    }
}
