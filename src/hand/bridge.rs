//! Quasi-static model of the bridge in its four modes.
//!
//! At each phase of the sine the bridge is solved as a DC circuit from the
//! differential input and VOUT alone. In the diode modes that is one switch or
//! diode in series with a diode, and in ALL-S all four channels at once.
//! Averaging over a half period gives the DC current and P_IN at one amplitude,
//! a root search on VOUT balances the load, and a second one on the amplitude
//! meets an input power. The fixture's source is ideal, so the capacitances of
//! the devices only carry reactive current and are left out.

use anyhow::{bail, ensure, Result};

use super::kit::{Device, KitFigures};

const PHASE_STEPS: usize = 90;
const AMPLITUDE_RANGE_V: (f64, f64) = (0.1, 4.0);
const DIODE_ITERATIONS: usize = 8;
const ROOT_STEPS: usize = 40;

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

/// Root of a falling function between two ends by the Illinois method, with a
/// fixed count of steps.
fn falling_root(function: impl Fn(f64) -> f64, mut low: f64, mut high: f64) -> f64 {
    let (mut at_low, mut at_high) = (function(low), function(high));
    if at_low <= 0.0 {
        return low;
    }
    if at_high >= 0.0 {
        return high;
    }
    let mut side = 0;
    let mut previous = f64::NAN;
    for _ in 0..ROOT_STEPS {
        let point = high - at_high * (high - low) / (at_high - at_low);
        if (point - previous).abs() < 1e-9 * (1.0 + point.abs()) {
            return point;
        }
        previous = point;
        let value = function(point);
        if value == 0.0 {
            return point;
        }
        if value > 0.0 {
            (low, at_low) = (point, value);
            if side == 1 {
                at_high /= 2.0;
            }
            side = 1;
        } else {
            (high, at_high) = (point, value);
            if side == -1 {
                at_low /= 2.0;
            }
            side = -1;
        }
    }
    high - at_high * (high - low) / (at_high - at_low)
}

/// Source and output currents of the whole bridge in ALL-S, in mA, at one
/// phase with the differential input positive. The common mode of the
/// floating source is found from the balance of the currents into its two
/// ends.
pub fn switch_bridge_currents_ma(kit: &KitFigures, size: &Start, differential_v: f64, vout_v: f64) -> (f64, f64) {
    let (nmos, pmos) = (&kit.nmos, &kit.pmos);
    let (wn, ln, wp, lp) = (size.nmos_width_um, size.nmos_length_um, size.pmos_width_um, size.pmos_length_um);
    let currents = |rfn: f64| {
        let rfp = rfn + differential_v;
        let m1 = nmos.channel_current_a(wn, ln, rfn, 0.0, rfp);
        let m2 = nmos.channel_current_a(wn, ln, rfp, 0.0, rfn);
        let m3 = pmos.channel_current_a(wp, lp, vout_v - rfn, 0.0, vout_v - rfp);
        let m4 = pmos.channel_current_a(wp, lp, vout_v - rfp, 0.0, vout_v - rfn);
        (m1, m2, m3, m4)
    };
    let balance = |rfn: f64| {
        let (m1, m2, m3, m4) = currents(rfn);
        m3 + m4 - m1 - m2
    };
    let rfn = falling_root(balance, -differential_v - 2.0, vout_v + 2.0);
    let (m1, _, m3, m4) = currents(rfn);
    ((m1 - m3) * 1e3, (-m3 - m4) * 1e3)
}

/// Current of the switch pair M2 and M3 in ALL-S, in mA, positive into VOUT,
/// with M1 and M4 left out.
pub fn switch_pair_current_ma(kit: &KitFigures, size: &Start, differential_v: f64, vout_v: f64) -> f64 {
    let (nmos, pmos) = (&kit.nmos, &kit.pmos);
    let (wn, ln, wp, lp) = (size.nmos_width_um, size.nmos_length_um, size.pmos_width_um, size.pmos_length_um);
    let balance = |rfn: f64| {
        let rfp = rfn + differential_v;
        let m2 = nmos.channel_current_a(wn, ln, rfp, 0.0, rfn);
        let m3 = pmos.channel_current_a(wp, lp, vout_v - rfn, 0.0, vout_v - rfp);
        m3 - m2
    };
    let rfn = falling_root(balance, -differential_v - 2.0, vout_v + 2.0);
    -pmos.channel_current_a(wp, lp, vout_v - rfn, 0.0, vout_v - rfn - differential_v) * 1e3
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

/// Source and output currents of a mode at one phase, in mA.
pub fn phase_currents_ma(mode: Mode, kit: &KitFigures, size: &Start, differential_v: f64, vout_v: f64) -> (f64, f64) {
    if mode == Mode::AllS {
        return switch_bridge_currents_ma(kit, size, differential_v, vout_v);
    }
    let pair = pair_current_ma(mode, kit, size, differential_v, vout_v);
    (pair, pair)
}

/// Averages over a half period at one amplitude and VOUT: DC output current
/// in mA, P_IN, forward and reverse loss in mW.
fn half_period(mode: Mode, kit: &KitFigures, size: &Start, amplitude_v: f64, vout_v: f64) -> (f64, f64, f64, f64) {
    let (mut current, mut input, mut forward, mut reverse) = (0.0, 0.0, 0.0, 0.0);
    for step in 0..PHASE_STEPS {
        let phase = (step as f64 + 0.5) / PHASE_STEPS as f64 * std::f64::consts::PI;
        let differential = amplitude_v * phase.sin();
        let (source, output) = phase_currents_ma(mode, kit, size, differential, vout_v);
        current += output;
        input += differential * source;
        let loss = differential * source - vout_v * output;
        if output >= 0.0 {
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
    let vout_v = falling_root(surplus, 0.0, amplitude_v);
    let miss = surplus(vout_v);
    ensure!(miss.abs() <= 1e-6 + 1e-4 * vout_v / load_ohm * 1e3, "{mode:?} at {amplitude_v} V finds no VOUT that balances the load, {miss} mA over");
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

/// Steady state of a mode at an input power, found by a root search on the
/// log of the amplitude.
pub fn at_power(mode: Mode, kit: &KitFigures, size: &Start, load_ohm: f64, power_mw: f64) -> Result<OperatingPoint> {
    ensure!(power_mw > 0.0 && power_mw.is_finite(), "input power of {power_mw} mW is not positive");
    let (low, high) = AMPLITUDE_RANGE_V;
    if steady_state(mode, kit, size, load_ohm, high)?.input_power_mw < power_mw {
        bail!("{mode:?} does not reach {power_mw} mW below {high} V of amplitude");
    }
    let shortfall = |log_amplitude: f64| match steady_state(mode, kit, size, load_ohm, log_amplitude.exp()) {
        Ok(point) => (power_mw / point.input_power_mw.max(1e-12)).ln(),
        Err(_) => f64::NAN,
    };
    let point = steady_state(mode, kit, size, load_ohm, falling_root(shortfall, low.ln(), high.ln()).exp())?;
    ensure!(
        (point.input_power_mw / power_mw - 1.0).abs() < 1e-3,
        "{mode:?} reaches {} mW instead of {power_mw} mW at {} V",
        point.input_power_mw,
        point.amplitude_v
    );
    Ok(point)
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
    use crate::ngspice::{self, Corner};
    use std::collections::BTreeMap;
    use std::path::{Path, PathBuf};
    use std::sync::OnceLock;

    const LANDED: Start = Start { nmos_width_um: 100.0, pmos_width_um: 300.0, nmos_length_um: 0.35, pmos_length_um: 0.35 };

    fn tt_27() -> Corner {
        Corner { name: "tt_27".to_string(), process: "tt".to_string(), temp: 27.0 }
    }

    fn folder(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("grosize-hand-{name}-{}", std::process::id()))
    }

    /// Runs a deck at tt_27 with the power cells included and returns its figures.
    fn simulate(name: &str, deck: &str, prefixes: &[&str]) -> BTreeMap<String, f64> {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = [root.join("cells/rect4_mn.spice"), root.join("cells/rect4_mp.spice")];
        let deck = ngspice::compose(deck, &ngspice::corner_header(&tt_27(), 1.2).unwrap(), &cells, root).unwrap();
        let run = ngspice::run(&folder(name), &deck).unwrap();
        std::fs::remove_dir_all(folder(name)).unwrap();
        ngspice::figures(&run.text, prefixes).unwrap()
    }

    const FINGER: &str = "L=0.35 nf=1 ad=5 as=5 pd=20.5 ps=20.5";

    /// DC points of single devices and of the ALL-S pair at tt_27.
    fn device_points() -> &'static BTreeMap<String, f64> {
        static POINTS: OnceLock<BTreeMap<String, f64>> = OnceLock::new();
        POINTS.get_or_init(|| {
            let deck = format!(
                "grosize hand: DC points of the power devices\n\
                 Vgn gn 0 1.0\n\
                 Vdn dn 0 0.01\n\
                 Xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 {FINGER}\n\
                 Vgp gp 0 -1.0\n\
                 Vdp dp 0 -0.01\n\
                 Xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt W=20 {FINGER}\n\
                 Ind nd 0 1m\n\
                 Xnd 0 0 nd 0 sky130_fd_pr__nfet_01v8_lvt W=60 {FINGER}\n\
                 Ipd 0 pd 1m\n\
                 Xpd 0 0 pd 0 sky130_fd_pr__pfet_01v8_lvt W=60 {FINGER}\n\
                 Vrr rp rn 0.6\n\
                 Vor ro 0 0.8\n\
                 Xm2r rn rp 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 {FINGER}\n\
                 Xm3r rp rn ro ro sky130_fd_pr__pfet_01v8_lvt W=60 {FINGER}\n\
                 Vrf fp fn 1.0\n\
                 Vof fo 0 0.8\n\
                 Xm2f fn fp 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 {FINGER}\n\
                 Xm3f fp fn fo fo sky130_fd_pr__pfet_01v8_lvt W=60 {FINGER}\n\
                 .control\n\
                 set num_threads=1\n\
                 op\n\
                 let nmos = 0.01 / abs(i(vdn))\n\
                 let pmos = 0.01 / abs(i(vdp))\n\
                 let nmos_diode = -v(nd)\n\
                 let pmos_diode = v(pd)\n\
                 let reverse = -i(vor) * 1000\n\
                 let forward = i(vof) * 1000\n\
                 echo \"point_nmos_ohm = $&nmos\"\n\
                 echo \"point_pmos_ohm = $&pmos\"\n\
                 echo \"point_nmos_diode_v = $&nmos_diode\"\n\
                 echo \"point_pmos_diode_v = $&pmos_diode\"\n\
                 echo \"point_reverse_ma = $&reverse\"\n\
                 echo \"point_forward_ma = $&forward\"\n\
                 .endc\n\
                 .end\n"
            );
            simulate("points", &deck, &["point_"])
        })
    }

    fn close(name: &str, hand: f64, simulated: f64, tolerance: f64) {
        assert!(within(name, hand, simulated, tolerance), "{name}: hand {hand}, ngspice {simulated}");
    }

    fn within(name: &str, hand: f64, simulated: f64, tolerance: f64) -> bool {
        eprintln!("{name}: hand {hand:.5}, ngspice {simulated:.5}, ratio {:.3}", hand / simulated);
        (hand / simulated - 1.0).abs() < tolerance
    }

    #[test]
    fn on_resistance_at_1_v_gate() {
        let kit = typical();
        let points = device_points();
        let nmos = on_resistance_ohm(&kit.nmos, 20.0, 0.35, 1.0 - kit.nmos.threshold_v);
        close("nmos on-resistance, 20 um at Vgs 1.0 V", nmos, points["point_nmos_ohm"], 0.2);
        let pmos = on_resistance_ohm(&kit.pmos, 20.0, 0.35, 1.0 - kit.pmos.threshold_v);
        close("pmos on-resistance, 20 um at Vsg 1.0 V", pmos, points["point_pmos_ohm"], 0.2);
    }

    #[test]
    fn dropout_at_1_ma() {
        let kit = typical();
        let points = device_points();
        close("nmos diode, 60 um at 1 mA", diode_dropout_v(&kit.nmos, 60.0, 0.35, 1.0), points["point_nmos_diode_v"], 0.1);
        close("pmos diode, 60 um at 1 mA", diode_dropout_v(&kit.pmos, 60.0, 0.35, 1.0), points["point_pmos_diode_v"], 0.1);
    }

    #[test]
    fn switch_pair_both_ways() {
        let kit = typical();
        let points = device_points();
        let size = Start { nmos_width_um: 20.0, pmos_width_um: 60.0, nmos_length_um: 0.35, pmos_length_um: 0.35 };
        close("reverse current at 0.6 V input, VOUT 0.8 V", reverse_current_ma(kit, &size, 0.6, 0.8), points["point_reverse_ma"], 0.3);
        close("forward current at 1.0 V input, VOUT 0.8 V", switch_pair_current_ma(kit, &size, 1.0, 0.8), points["point_forward_ma"], 0.3);
        assert_eq!(reverse_current_ma(kit, &size, 1.0, 0.8), 0.0);
    }

    /// Hand steady states of the landed bridge at tt_27 that the held runs check.
    fn landed_points() -> &'static [OperatingPoint; 4] {
        static POINTS: OnceLock<[OperatingPoint; 4]> = OnceLock::new();
        POINTS.get_or_init(|| {
            let kit = typical();
            [(Mode::AllS, 1.0), (Mode::NsPd, 2.0), (Mode::NdPs, 2.0), (Mode::AllD, 2.0)]
                .map(|(mode, power)| at_power(mode, kit, &LANDED, 1000.0, power).unwrap())
        })
    }

    /// The landed bridge in each mode, driven at the hand amplitude with VOUT
    /// held at the hand VOUT, from a held run of eight periods at tt_27.
    fn held_runs() -> &'static BTreeMap<String, f64> {
        static FIGURES: OnceLock<BTreeMap<String, f64>> = OnceLock::new();
        FIGURES.get_or_init(|| {
            let period = 1.0 / 13.56e6;
            let mut deck = String::from("grosize hand: landed bridge held at the hand steady states\n");
            let mut control = format!(".control\nset num_threads=1\ntran {} {}\n", period / 200.0, 8.0 * period);
            for (index, point) in landed_points().iter().enumerate() {
                let (p, n, o) = (format!("p{index}"), format!("n{index}"), format!("o{index}"));
                let nmos_gates = if point.mode.nmos_switch() { (n.as_str(), p.as_str()) } else { ("0", "0") };
                let pmos_gates = if point.mode.pmos_switch() { (n.as_str(), p.as_str()) } else { (o.as_str(), o.as_str()) };
                deck.push_str(&format!(
                    "Vs{index} {p} {n} sin(0 {} 13.56meg)\nVo{index} {o} 0 {}\n\
                     Xm1_{index} {p} {} 0 rect4_mn\nXm2_{index} {n} {} 0 rect4_mn\n\
                     Xm3_{index} {p} {} {o} 0 rect4_mp\nXm4_{index} {n} {} {o} 0 rect4_mp\n",
                    point.amplitude_v, point.vout_v, nmos_gates.0, nmos_gates.1, pmos_gates.0, pmos_gates.1
                ));
                let window = format!("from={} to={}", 6.0 * period, 8.0 * period);
                control.push_str(&format!(
                    "let power{index} = -(v({p}) - v({n})) * i(vs{index}) * 1000\n\
                     let output{index} = i(vo{index}) * 1000\n\
                     meas tran m_pin{index} avg power{index} {window}\n\
                     meas tran m_out{index} avg output{index} {window}\n\
                     meas tran m_ph{index} max v({p}) {window}\n\
                     meas tran m_pl{index} min v({p}) {window}\n\
                     let peak{index} = max(m_ph{index}, {} - m_pl{index})\n\
                     echo \"held_pin_mw_{index} = $&m_pin{index}\"\n\
                     echo \"held_output_ma_{index} = $&m_out{index}\"\n\
                     echo \"held_peak_v_{index} = $&peak{index}\"\n",
                    point.vout_v
                ));
            }
            deck.push_str(&control);
            deck.push_str(".endc\n.end\n");
            simulate("held", &deck, &["held_"])
        })
    }

    #[test]
    fn mode_amplitudes_give_their_power() {
        let figures = held_runs();
        let mut misses = Vec::new();
        for (index, point) in landed_points().iter().enumerate() {
            let input = figures[&format!("held_pin_mw_{index}")];
            let output = figures[&format!("held_output_ma_{index}")] * point.vout_v;
            let name = format!("{:?} P_IN at {:.4} V, mW", point.mode, point.amplitude_v);
            if !within(&name, point.input_power_mw, input, 0.2) {
                misses.push(name);
            }
            let name = format!("{:?} PCE at {:.4} V, %", point.mode, point.amplitude_v);
            if !within(&name, point.pce(), 100.0 * output / input, 0.15) {
                misses.push(name);
            }
        }
        assert!(misses.is_empty(), "{misses:?}");
    }

    #[test]
    fn peak_voltage_in_all_d() {
        let point = &landed_points()[3];
        let hand = peak_device_voltage_v(typical(), &LANDED, point);
        close("ALL-D peak device voltage at 2 mW", hand, held_runs()["held_peak_v_3"], 0.1);
    }

    #[test]
    fn all_s_at_1_mw_against_the_pce_bench() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/hand/pce_alls_1mw_tt_27.toml");
        let case: toml::Table = std::fs::read_to_string(path).unwrap().parse().unwrap();
        let number = |name: &str| case[name].as_float().or_else(|| case[name].as_integer().map(|value| value as f64)).unwrap();
        assert_eq!(case["corner"].as_str(), Some(typical().corner.as_str()));
        let size = Start {
            nmos_width_um: number("nmos_width_um"),
            pmos_width_um: number("pmos_width_um"),
            nmos_length_um: number("length_um"),
            pmos_length_um: number("length_um"),
        };
        let point = at_power(Mode::AllS, typical(), &size, 1000.0, 1.0).unwrap();
        eprintln!("ALL-S at 1 mW: hand {:.2} % at {:.4} V, bench {} % at {} V", point.pce(), point.amplitude_v, number("pce_alls_1mw"), number("amp_alls_1mw"));
        assert!((point.pce() - number("pce_alls_1mw")).abs() < 6.0, "{point:?}");
        close("ALL-S amplitude at 1 mW", point.amplitude_v, number("amp_alls_1mw"), 0.05);
    }

    #[test]
    fn bad_sizes_and_powers_fail() {
        let kit = typical();
        let negative = Start { nmos_width_um: -100.0, ..LANDED };
        assert!(steady_state(Mode::AllS, kit, &negative, 1000.0, 1.0).is_err());
        assert!(predict(kit, &Start { pmos_length_um: 0.0, ..LANDED }, 1000.0).is_err());
        assert!(at_power(Mode::AllS, kit, &LANDED, 1000.0, -1.0).is_err());
        assert!(at_power(Mode::AllS, kit, &LANDED, 1000.0, 0.0).is_err());
        assert!(at_power(Mode::AllS, kit, &LANDED, -1000.0, 1.0).is_err());
        assert!(steady_state(Mode::AllS, kit, &LANDED, 1000.0, f64::NAN).is_err());
        // More power than 4 V of amplitude can give
        assert!(at_power(Mode::AllD, kit, &LANDED, 1000.0, 50.0).is_err());
    }

    #[test]
    fn greatest_peak_in_either_order() {
        let peaks = [(Mode::NsPd, 1.85), (Mode::NdPs, 1.89)];
        assert_eq!(greatest_peak(&peaks).unwrap(), (Mode::NdPs, 1.89));
        let reversed = [(Mode::NdPs, 1.89), (Mode::NsPd, 1.85)];
        assert_eq!(greatest_peak(&reversed).unwrap(), (Mode::NdPs, 1.89));
        assert!(greatest_peak(&[]).is_err());
        assert!(greatest_peak(&[(Mode::AllS, 1.0), (Mode::AllD, f64::NAN)]).is_err());
    }

    #[test]
    fn best_width_in_either_order() {
        assert_eq!(best_width(&[(40.0, 65.3), (100.0, 63.0)]).unwrap(), 40.0);
        assert_eq!(best_width(&[(100.0, 63.0), (40.0, 65.3)]).unwrap(), 40.0);
        assert!(best_width(&[]).is_err());
        assert!(best_width(&[(40.0, f64::NAN)]).is_err());
    }

    #[test]
    fn narrowing_keeps_the_widths_within_the_margin() {
        // (width, extra forward loss, extra reverse loss) in points
        let scan = [(10.0, 8.0, -1.0), (20.0, 2.9, -0.5), (40.0, 0.0, 0.0), (80.0, -1.0, 3.0), (160.0, -1.5, 3.1)];
        assert_eq!(narrowed(&scan, 3.0, 40.0), (20.0, 80.0));
        let mut reversed = scan;
        reversed.reverse();
        assert_eq!(narrowed(&reversed, 3.0, 40.0), (20.0, 80.0));
        // A start outside the margins still lies inside its bounds
        assert_eq!(narrowed(&scan, 3.0, 320.0), (20.0, 320.0));
    }

    #[test]
    fn root_of_a_line_and_ends_that_do_not_bracket() {
        assert!((falling_root(|x| 0.7 - x, 0.0, 2.0) - 0.7).abs() < 1e-9);
        assert!((falling_root(|x: f64| (-x).exp() - 0.5, 0.0, 5.0) - 2f64.ln()).abs() < 1e-9);
        assert_eq!(falling_root(|x| -1.0 - x, 0.0, 2.0), 0.0);
        assert_eq!(falling_root(|x| 5.0 - x, 0.0, 2.0), 2.0);
    }

    #[test]
    fn start_and_bounds_at_tt_27() {
        let kit = typical();
        let target = Target { load_ohm: 1000.0, input_power_min_mw: 0.5, input_power_max_mw: 2.0 };
        let designer = Bounds { nmos_width_um: (10.0, 400.0), pmos_width_um: (20.0, 1000.0) };
        let (start, bounds) = start_and_bounds(kit, &target, &designer, 3.0).unwrap();
        eprintln!("start {start:?}, bounds {bounds:?}");
        assert_eq!(start.nmos_length_um, 0.35);
        for ((low, high), width, (outer_low, outer_high)) in [
            (bounds.nmos_width_um, start.nmos_width_um, designer.nmos_width_um),
            (bounds.pmos_width_um, start.pmos_width_um, designer.pmos_width_um),
        ] {
            assert!(outer_low <= low && low <= width && width <= high && high <= outer_high, "{start:?} {bounds:?}");
            assert!(low > outer_low || high < outer_high, "{bounds:?} narrows nothing");
        }
        // The start beats the landed size on the ALL-S row that it is chosen on
        let landed = at_power(Mode::AllS, kit, &LANDED, 1000.0, 1.0).unwrap().pce();
        assert!(at_power(Mode::AllS, kit, &start, 1000.0, 1.0).unwrap().pce() >= landed);
    }

    #[test]
    fn start_and_bounds_refuse_bad_targets() {
        let kit = typical();
        let target = Target { load_ohm: 1000.0, input_power_min_mw: 0.5, input_power_max_mw: 2.0 };
        let designer = Bounds { nmos_width_um: (10.0, 400.0), pmos_width_um: (20.0, 1000.0) };
        let swapped = Target { input_power_min_mw: 2.0, input_power_max_mw: 0.5, ..target };
        assert!(start_and_bounds(kit, &swapped, &designer, 3.0).is_err());
        let negative = Target { input_power_min_mw: -0.5, ..target };
        assert!(start_and_bounds(kit, &negative, &designer, 3.0).is_err());
        let empty = Bounds { nmos_width_um: (400.0, 10.0), ..designer };
        assert!(start_and_bounds(kit, &target, &empty, 3.0).is_err());
        let below_zero = Bounds { pmos_width_um: (-20.0, 1000.0), ..designer };
        assert!(start_and_bounds(kit, &target, &below_zero, 3.0).is_err());
        assert!(start_and_bounds(kit, &target, &designer, 0.0).is_err());
    }

    #[test]
    fn prediction_of_the_landed_size() {
        let prediction = predict(typical(), &LANDED, 1000.0).unwrap();
        eprintln!("{prediction:?}");
        // The switch modes peak at their amplitude, so ND-PS, which needs the most, sets vpeak
        let nd_ps = at_power(Mode::NdPs, typical(), &LANDED, 1000.0, 2.0).unwrap();
        assert_eq!(prediction.vpeak_2mw_v, nd_ps.amplitude_v);
        assert!(prediction.pce_alls_0p5mw > prediction.pce_alls_1mw);
        assert!(prediction.pce_nspd_2mw > prediction.pce_ndps_2mw);
    }
}
