//! Quasi-static model of the bridge in its four modes.
//!
//! At each phase of the sine the conducting pair is a switch or a diode in
//! series, so its current follows from the differential input and VOUT alone.
//! Averaging over a half period gives the DC current and P_IN at one amplitude,
//! a bisection on VOUT balances the load, and a second bisection on the
//! amplitude meets an input power. The fixture's source is ideal, so the
//! capacitances of the devices only carry reactive current and are left out.

use anyhow::{bail, ensure, Result};

use super::kit::{Device, KitFigures};

const PHASE_STEPS: usize = 180;
const BISECTIONS: usize = 50;
const AMPLITUDE_RANGE_V: (f64, f64) = (0.1, 4.0);
const DIODE_ITERATIONS: usize = 8;

/// Connection of the gates.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Mode {
    AllS,
    NsPd,
    NdPs,
    AllD,
}

impl Mode {
    pub const ALL: [Mode; 4] = [Mode::AllS, Mode::NsPd, Mode::NdPs, Mode::AllD];

    fn nmos_switch(self) -> bool {
        matches!(self, Mode::AllS | Mode::NsPd)
    }

    fn pmos_switch(self) -> bool {
        matches!(self, Mode::AllS | Mode::NdPs)
    }
}

/// Total width of one device of each pair, and the lengths.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Start {
    pub nmos_width_um: f64,
    pub pmos_width_um: f64,
    pub nmos_length_um: f64,
    pub pmos_length_um: f64,
}

impl Start {
    fn check(&self) -> Result<()> {
        for (name, value) in [
            ("NMOS width", self.nmos_width_um),
            ("PMOS width", self.pmos_width_um),
            ("NMOS length", self.nmos_length_um),
            ("PMOS length", self.pmos_length_um),
        ] {
            ensure!(value > 0.0 && value.is_finite(), "{name} of {value} um is not a positive size");
        }
        Ok(())
    }
}

/// Width ranges of the two pairs, in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bounds {
    pub nmos_width_um: (f64, f64),
    pub pmos_width_um: (f64, f64),
}

/// Figures of the sizing objective, PCE in percent.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Prediction {
    pub pce_alls_0p5mw: f64,
    pub pce_alls_1mw: f64,
    pub pce_nspd_2mw: f64,
    pub pce_ndps_2mw: f64,
    pub vpeak_2mw_v: f64,
}

/// Steady state of one mode at one amplitude.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OperatingPoint {
    pub mode: Mode,
    pub amplitude_v: f64,
    pub vout_v: f64,
    pub input_power_mw: f64,
    pub output_power_mw: f64,
    /// Channel loss while current flows into VOUT
    pub forward_loss_mw: f64,
    /// Channel loss while current flows back out of VOUT
    pub reverse_loss_mw: f64,
}

impl OperatingPoint {
    /// PCE in percent.
    pub fn pce(&self) -> f64 {
        if self.input_power_mw > 0.0 {
            100.0 * self.output_power_mw / self.input_power_mw
        } else {
            0.0
        }
    }
}

/// Linear-region on-resistance of a device at an overdrive, in ohm. A device
/// at or below its threshold is open.
pub fn on_resistance_ohm(device: &Device, width_um: f64, length_um: f64, overdrive_v: f64) -> f64 {
    if overdrive_v <= 0.0 {
        return f64::INFINITY;
    }
    1.0 / (device.gain_at_a_per_v2(overdrive_v) * width_um / length_um * overdrive_v)
}

/// Voltage across a diode-connected device at a current, in V. This is the
/// diode threshold plus the overdrive that the current needs.
pub fn diode_dropout_v(device: &Device, width_um: f64, length_um: f64, current_ma: f64) -> f64 {
    let beta = device.diode_gain_a_per_v2 * width_um / length_um;
    device.diode_threshold_v + (2.0 * current_ma.max(0.0) * 1e-3 / beta).sqrt()
}

/// Diode current with a resistance in series, in mA, for `excess_v` above the
/// diode threshold.
fn diode_with_resistance_ma(device: &Device, width_um: f64, length_um: f64, excess_v: f64, resistance_ohm: f64) -> f64 {
    if excess_v <= 0.0 || resistance_ohm.is_infinite() {
        return 0.0;
    }
    let beta = device.diode_gain_a_per_v2 * width_um / length_um;
    let overdrive = if resistance_ohm > 0.0 {
        let product = beta * resistance_ohm;
        ((1.0 + 2.0 * product * excess_v).sqrt() - 1.0) / product
    } else {
        excess_v
    };
    beta / 2.0 * overdrive * overdrive * 1e3
}

/// Current of the switch pair M2 and M3 in ALL-S, in mA, positive into VOUT.
///
/// M2 has its gate at RFP and its channel near VSS, so its overdrive is the
/// differential input less its threshold. M3 has its gate at RFN near VSS and
/// its channel between RFP and VOUT, so its overdrive is taken at their mean.
pub fn switch_pair_current_ma(kit: &KitFigures, size: &Start, differential_v: f64, vout_v: f64) -> f64 {
    let nmos = on_resistance_ohm(&kit.nmos, size.nmos_width_um, size.nmos_length_um, differential_v - kit.nmos.threshold_v);
    let pmos_overdrive = (differential_v + vout_v) / 2.0 - kit.pmos.threshold_v;
    let pmos = on_resistance_ohm(&kit.pmos, size.pmos_width_um, size.pmos_length_um, pmos_overdrive);
    (differential_v - vout_v) / (nmos + pmos) * 1e3
}

/// Reverse current of the switch pair in ALL-S, in mA, while VOUT is above the
/// input and both gates are still on. Zero when the input is above VOUT.
pub fn reverse_current_ma(kit: &KitFigures, size: &Start, differential_v: f64, vout_v: f64) -> f64 {
    (-switch_pair_current_ma(kit, size, differential_v, vout_v)).max(0.0)
}

/// Current of the conducting pair in a mode, in mA, positive into VOUT.
pub fn pair_current_ma(mode: Mode, kit: &KitFigures, size: &Start, differential_v: f64, vout_v: f64) -> f64 {
    let (nmos, pmos) = (&kit.nmos, &kit.pmos);
    let (wn, ln, wp, lp) = (size.nmos_width_um, size.nmos_length_um, size.pmos_width_um, size.pmos_length_um);
    match mode {
        Mode::AllS => switch_pair_current_ma(kit, size, differential_v, vout_v),
        Mode::NsPd => {
            let switch = on_resistance_ohm(nmos, wn, ln, differential_v - nmos.threshold_v);
            diode_with_resistance_ma(pmos, wp, lp, differential_v - vout_v - pmos.diode_threshold_v, switch)
        }
        Mode::NdPs => {
            // RFN sits one NMOS drop below VSS, which lifts the overdrive of M3
            let mut current = 0.0;
            for _ in 0..DIODE_ITERATIONS {
                let drop = if current > 0.0 { diode_dropout_v(nmos, wn, ln, current) } else { nmos.diode_threshold_v };
                let switch = on_resistance_ohm(pmos, wp, lp, (differential_v + vout_v + drop) / 2.0 - pmos.threshold_v);
                current = diode_with_resistance_ma(nmos, wn, ln, differential_v - vout_v - nmos.diode_threshold_v, switch);
            }
            current
        }
        Mode::AllD => {
            let excess = differential_v - vout_v - nmos.diode_threshold_v - pmos.diode_threshold_v;
            if excess <= 0.0 {
                return 0.0;
            }
            let root = 1.0 / (nmos.diode_gain_a_per_v2 * wn / ln).sqrt() + 1.0 / (pmos.diode_gain_a_per_v2 * wp / lp).sqrt();
            (excess / root).powi(2) / 2.0 * 1e3
        }
    }
}

/// Averages over a half period at one amplitude and VOUT: DC current in mA,
/// P_IN, forward and reverse loss in mW.
fn half_period(mode: Mode, kit: &KitFigures, size: &Start, amplitude_v: f64, vout_v: f64) -> (f64, f64, f64, f64) {
    let (mut current, mut input, mut forward, mut reverse) = (0.0, 0.0, 0.0, 0.0);
    for step in 0..PHASE_STEPS {
        let phase = (step as f64 + 0.5) / PHASE_STEPS as f64 * std::f64::consts::PI;
        let differential = amplitude_v * phase.sin();
        let pair = pair_current_ma(mode, kit, size, differential, vout_v);
        current += pair;
        input += differential * pair;
        let loss = (differential - vout_v) * pair;
        if pair >= 0.0 {
            forward += loss;
        } else {
            reverse += loss;
        }
    }
    let steps = PHASE_STEPS as f64;
    (current / steps, input / steps, forward / steps, reverse / steps)
}

/// Steady state of a mode at an amplitude into a resistive load.
pub fn steady_state(mode: Mode, kit: &KitFigures, size: &Start, load_ohm: f64, amplitude_v: f64) -> Result<OperatingPoint> {
    size.check()?;
    ensure!(load_ohm > 0.0 && load_ohm.is_finite(), "load of {load_ohm} ohm is not positive");
    ensure!(amplitude_v > 0.0 && amplitude_v.is_finite(), "amplitude of {amplitude_v} V is not positive");
    let surplus = |vout: f64| half_period(mode, kit, size, amplitude_v, vout).0 - vout / load_ohm * 1e3;
    let (mut low, mut high) = (0.0, amplitude_v);
    for _ in 0..BISECTIONS {
        let middle = (low + high) / 2.0;
        if surplus(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let vout_v = (low + high) / 2.0;
    let (_, input_power_mw, forward_loss_mw, reverse_loss_mw) = half_period(mode, kit, size, amplitude_v, vout_v);
    Ok(OperatingPoint {
        mode,
        amplitude_v,
        vout_v,
        input_power_mw,
        output_power_mw: vout_v * vout_v / load_ohm * 1e3,
        forward_loss_mw,
        reverse_loss_mw,
    })
}

/// Steady state of a mode at an input power, found by bisection on the amplitude.
pub fn at_power(mode: Mode, kit: &KitFigures, size: &Start, load_ohm: f64, power_mw: f64) -> Result<OperatingPoint> {
    ensure!(power_mw > 0.0 && power_mw.is_finite(), "input power of {power_mw} mW is not positive");
    let (mut low, mut high) = AMPLITUDE_RANGE_V;
    if steady_state(mode, kit, size, load_ohm, high)?.input_power_mw < power_mw {
        bail!("{mode:?} does not reach {power_mw} mW below {high} V of amplitude");
    }
    for _ in 0..BISECTIONS {
        let middle = (low * high).sqrt();
        if steady_state(mode, kit, size, load_ohm, middle)?.input_power_mw < power_mw {
            low = middle;
        } else {
            high = middle;
        }
    }
    steady_state(mode, kit, size, load_ohm, (low * high).sqrt())
}

/// Largest |Vgs| or |Vds| of any power device in a steady state, in V.
///
/// A switch has its gate on the opposite input, so when it is off its gate to
/// drain voltage is the whole amplitude. In ALL-D an off diode holds VOUT plus
/// the drop of the conducting diode on its side, which is the amplitude less
/// the smaller drop at the peak current.
pub fn peak_device_voltage_v(kit: &KitFigures, size: &Start, point: &OperatingPoint) -> f64 {
    if point.mode != Mode::AllD {
        return point.amplitude_v;
    }
    let peak_current = pair_current_ma(Mode::AllD, kit, size, point.amplitude_v, point.vout_v);
    let nmos = diode_dropout_v(&kit.nmos, size.nmos_width_um, size.nmos_length_um, peak_current);
    let pmos = diode_dropout_v(&kit.pmos, size.pmos_width_um, size.pmos_length_um, peak_current);
    point.amplitude_v - nmos.min(pmos)
}

/// The mode with the greatest peak device voltage.
pub fn greatest_peak(peaks: &[(Mode, f64)]) -> Result<(Mode, f64)> {
    let Some(first) = peaks.first() else { bail!("no mode to take a peak voltage from") };
    let mut greatest = *first;
    for &(mode, peak) in peaks {
        ensure!(peak.is_finite(), "{mode:?} has no peak voltage");
        if peak > greatest.1 {
            greatest = (mode, peak);
        }
    }
    Ok(greatest)
}

/// Objective figures of a size at one corner.
pub fn predict(kit: &KitFigures, size: &Start, load_ohm: f64) -> Result<Prediction> {
    let mut peaks = Vec::new();
    for mode in Mode::ALL {
        let point = at_power(mode, kit, size, load_ohm, 2.0)?;
        peaks.push((mode, peak_device_voltage_v(kit, size, &point)));
    }
    Ok(Prediction {
        pce_alls_0p5mw: at_power(Mode::AllS, kit, size, load_ohm, 0.5)?.pce(),
        pce_alls_1mw: at_power(Mode::AllS, kit, size, load_ohm, 1.0)?.pce(),
        pce_nspd_2mw: at_power(Mode::NsPd, kit, size, load_ohm, 2.0)?.pce(),
        pce_ndps_2mw: at_power(Mode::NdPs, kit, size, load_ohm, 2.0)?.pce(),
        vpeak_2mw_v: greatest_peak(&peaks)?.1,
    })
}

const SCAN_POINTS: usize = 17;

/// Target of a sizing run.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Target {
    pub load_ohm: f64,
    pub input_power_min_mw: f64,
    pub input_power_max_mw: f64,
}

/// A starting size and the designer's bounds narrowed at one corner.
///
/// The start is the size with the best ALL-S PCE at the middle of the power
/// range, found by scanning each width in turn with the other held. Below the
/// lower bound the on-resistance loss of ALL-S alone is more than
/// `margin_points` above its value at the start, and above the upper bound the
/// reverse loss is. The lengths are the kit figures' own.
pub fn start_and_bounds(kit: &KitFigures, target: &Target, designer: &Bounds, margin_points: f64) -> Result<(Start, Bounds)> {
    ensure!(target.load_ohm > 0.0 && target.load_ohm.is_finite(), "load of {} ohm is not positive", target.load_ohm);
    ensure!(
        target.input_power_min_mw > 0.0 && target.input_power_min_mw < target.input_power_max_mw && target.input_power_max_mw.is_finite(),
        "input power range {} to {} mW is not a positive range",
        target.input_power_min_mw,
        target.input_power_max_mw
    );
    for (name, (low, high)) in [("NMOS", designer.nmos_width_um), ("PMOS", designer.pmos_width_um)] {
        ensure!(low > 0.0 && low < high && high.is_finite(), "{name} width bounds {low} to {high} um are not a positive range");
    }
    ensure!(margin_points > 0.0 && margin_points.is_finite(), "margin of {margin_points} points is not positive");
    let power = (target.input_power_min_mw * target.input_power_max_mw).sqrt();
    let evaluate = |size: &Start| at_power(Mode::AllS, kit, size, target.load_ohm, power);

    // Width scans, NMOS then PMOS, twice
    let middle = |(low, high): (f64, f64)| (low * high).sqrt();
    let mut start = Start {
        nmos_width_um: middle(designer.nmos_width_um),
        pmos_width_um: middle(designer.pmos_width_um),
        nmos_length_um: kit.length_um,
        pmos_length_um: kit.length_um,
    };
    for _ in 0..2 {
        let mut scan = Vec::new();
        for width in grid(designer.nmos_width_um) {
            scan.push((width, evaluate(&Start { nmos_width_um: width, ..start })?.pce()));
        }
        start.nmos_width_um = best_width(&scan)?;
        let mut scan = Vec::new();
        for width in grid(designer.pmos_width_um) {
            scan.push((width, evaluate(&Start { pmos_width_um: width, ..start })?.pce()));
        }
        start.pmos_width_um = best_width(&scan)?;
    }

    // Narrowing by loss share
    let shares = |size: &Start| -> Result<(f64, f64)> {
        let point = evaluate(size)?;
        Ok((100.0 * point.forward_loss_mw / point.input_power_mw, 100.0 * point.reverse_loss_mw / point.input_power_mw))
    };
    let (forward_start, reverse_start) = shares(&start)?;
    let mut nmos_scan = Vec::new();
    for width in grid(designer.nmos_width_um) {
        let (forward, reverse) = shares(&Start { nmos_width_um: width, ..start })?;
        nmos_scan.push((width, forward - forward_start, reverse - reverse_start));
    }
    let mut pmos_scan = Vec::new();
    for width in grid(designer.pmos_width_um) {
        let (forward, reverse) = shares(&Start { pmos_width_um: width, ..start })?;
        pmos_scan.push((width, forward - forward_start, reverse - reverse_start));
    }
    let bounds = Bounds {
        nmos_width_um: narrowed(&nmos_scan, margin_points, start.nmos_width_um),
        pmos_width_um: narrowed(&pmos_scan, margin_points, start.pmos_width_um),
    };
    Ok((start, bounds))
}

/// Widths spaced evenly on a log scale over a range, both ends included.
fn grid((low, high): (f64, f64)) -> Vec<f64> {
    (0..SCAN_POINTS).map(|index| low * (high / low).powf(index as f64 / (SCAN_POINTS - 1) as f64)).collect()
}

/// Width of the greatest PCE in a scan of (width, PCE); the first of equals.
fn best_width(scan: &[(f64, f64)]) -> Result<f64> {
    let Some(&(mut width, mut greatest)) = scan.first() else { bail!("an empty width scan") };
    for &(candidate, pce) in scan {
        ensure!(pce.is_finite(), "PCE at {candidate} um is not a number");
        if pce > greatest {
            (width, greatest) = (candidate, pce);
        }
    }
    Ok(width)
}

/// Least width whose extra forward loss and greatest width whose extra
/// reverse loss stay within the margin, in a scan of (width, forward, reverse)
/// in points. The start always stays inside.
fn narrowed(scan: &[(f64, f64, f64)], margin_points: f64, start_um: f64) -> (f64, f64) {
    let low = scan.iter().filter(|point| point.1 <= margin_points).map(|point| point.0).fold(f64::INFINITY, f64::min);
    let high = scan.iter().filter(|point| point.2 <= margin_points).map(|point| point.0).fold(f64::NEG_INFINITY, f64::max);
    (low.min(start_um), high.max(start_um))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::hand::kit::tests::typical;

    const LANDED: Start = Start { nmos_width_um: 100.0, pmos_width_um: 300.0, nmos_length_um: 0.35, pmos_length_um: 0.35 };

    #[test]
    fn explore() {
        let kit = typical();
        for mode in Mode::ALL {
            for power in [0.5, 1.0, 2.0] {
                let point = at_power(mode, kit, &LANDED, 1000.0, power).unwrap();
                eprintln!("EXPLORE {mode:?} {power} {:.4} {:.4} pce {:.2} fwd {:.4} rev {:.4} peak {:.3}", point.amplitude_v, point.vout_v, point.pce(), point.forward_loss_mw, point.reverse_loss_mw, peak_device_voltage_v(kit, &LANDED, &point));
            }
        }
        let target = Target { load_ohm: 1000.0, input_power_min_mw: 0.5, input_power_max_mw: 2.0 };
        let designer = Bounds { nmos_width_um: (10.0, 400.0), pmos_width_um: (20.0, 1000.0) };
        let t = std::time::Instant::now();
        eprintln!("EXPLORE {:?} {:?}", start_and_bounds(kit, &target, &designer, 3.0).unwrap(), t.elapsed());
        eprintln!("EXPLORE {:?}", predict(kit, &LANDED, 1000.0).unwrap());
    }
}
