"""Tests of the post-processing scripts of the sweep and range benches, on logs we write."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import range as dynamic  # noqa: E402
import sweep  # noqa: E402

GRID = sweep.GRID
GRID_MW = sweep.GRID_MW


def run_script(name, text):
    """Exit status, output and errors of a post script on a log, or on no log with text None."""
    with tempfile.TemporaryDirectory() as folder:
        if text is not None:
            with open(os.path.join(folder, "run.log"), "w") as out:
                out.write(text)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", f"{name}.py")],
                                env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def printed(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in stdout.splitlines()}


class SweepLog:
    """A sweep log as the deck writes it, from PCE values of each mode and point in %."""

    def __init__(self, lines):
        # lines: mode -> function of the log of the power in mW, giving PCE in %
        self.pce = {(mode, point): lines[mode](math.log(power))
                    for mode in sweep.GRID_MODES for point, power in zip(GRID, GRID_MW)}
        self.pce[("alld", "2p00mw")] = lines["alld"](math.log(2.0))
        self.vpeak = {(mode, "2p00mw"): 1.5 + 0.1 * index for index, mode in enumerate(sweep.MODES)}
        self.unsettled = set()
        self.started = True
        self.crossing_pce = {}

    def plan(self):
        """The crossings that the deck would plan, from the settled grid values."""
        return sweep.crossings(sweep.read(self.text(plan=[])))

    def text(self, plan=None):
        lines, task = [], 0
        keys = [(mode, point) for mode in sweep.GRID_MODES for point in GRID] + [("alld", "2p00mw")]
        for key in keys:
            lines += self.task(task, key, self.pce[key], self.vpeak.get(key, 1.0))
            task += 1
        lines.append("start_0p5mw_t90_us = 6.0" if self.started else "sweep start: VOUT stayed under 0.5 V for 150 us")
        if plan is None:
            plan = self.plan()
        for index, (_, mode_a, mode_b, power) in enumerate(plan, start=1):
            lines.append(f"sweep crossing {index}: {mode_a} {mode_b} {power:.6g} mW")
        for index, (_, mode_a, mode_b, power) in enumerate(plan, start=1):
            for mode in (mode_a, mode_b):
                value = self.crossing_pce.get((mode, index), 55.0)
                lines += self.task(task, (mode, f"cross{index}"), value, 1.0)
                task += 1
        lines += ["sweep_runs = 120", "sweep_sim_us = 100.5"]
        return "\n".join(lines) + "\n"

    def task(self, task, key, pce, vpeak):
        mode, point = key
        if key in self.unsettled:
            return [f"sweep task {task}: {mode} {point} unsettled"]
        lines = [f"sweep task {task}: {mode} {point} settled"]
        if point != "0p50mw" or self.started:
            lines += [f"pce_{mode}_{point} = {pce:.9g}", f"vpeak_{mode}_{point} = {vpeak:.9g}"]
        return lines

    def figures(self):
        return sweep.figures(sweep.read(self.text()))


def flat(value):
    return lambda x: value


def line(at_1mw, slope):
    return lambda x: at_1mw + slope * x


# ALL-S falls and NS-PD rises in log power; they meet where 63 - 12 x = 57 + 9 x
CROSSING = {"alls": line(63, -12), "nspd": line(57, 9), "ndps": line(50, 9), "alld": flat(40)}
MEETING_MW = math.exp(6 / 21)
MEETING_PCE = 63 - 12 * 6 / 21


class SweepCrossings(unittest.TestCase):
    def test_two_lines_meet_where_expected(self):
        found = SweepLog(CROSSING).plan()
        self.assertEqual([entry[:3] for entry in found], [(4, "alls", "nspd")])
        self.assertAlmostEqual(found[0][3], MEETING_MW, places=6)

    def test_least_best_mode_lies_at_the_crossing(self):
        log = SweepLog(CROSSING)
        log.crossing_pce = {("alls", 1): MEETING_PCE, ("nspd", 1): MEETING_PCE - 0.1}
        result, missing = log.figures()
        self.assertEqual(missing, [])
        self.assertAlmostEqual(result["pce_best_min"], MEETING_PCE)

    def test_grid_without_crossing(self):
        lines = {"alls": line(63, -5), "nspd": line(55, 2), "ndps": line(50, 2), "alld": flat(40)}
        log = SweepLog(lines)
        self.assertEqual(log.plan(), [])
        result, missing = log.figures()
        self.assertEqual(missing, [])
        self.assertAlmostEqual(result["pce_best_min"], 63 - 5 * math.log(2.0))

    def test_crossing_under_a_third_mode_is_not_run(self):
        # ND-PS lies above both where ALL-S and NS-PD meet, so the two crossings are its own
        lines = dict(CROSSING, ndps=flat(MEETING_PCE + 1))
        found = SweepLog(lines).plan()
        self.assertEqual(sorted(entry[1:3] for entry in found), [("alls", "ndps"), ("nspd", "ndps")])

    def test_plan_that_differs_from_the_grid_fails(self):
        log = SweepLog(CROSSING)
        moved = [(4, "alls", "nspd", MEETING_MW * 1.01)]
        with self.assertRaises(sweep.SweepError):
            sweep.figures(sweep.read(log.text(plan=moved)))
        with self.assertRaises(sweep.SweepError):
            sweep.figures(sweep.read(log.text(plan=[])))


class SweepPicks(unittest.TestCase):
    LINES = {"alls": flat(64), "nspd": flat(58), "ndps": flat(52), "alld": flat(40)}

    def test_best_of_settled_in_both_orders(self):
        # The better mode unsettled leaves the other, and the worse unsettled changes nothing
        for values, unsettled, best in (((64, 58), "alls", 58), ((58, 64), "alls", 64),
                                        ((64, 58), "nspd", 64), ((58, 64), "nspd", 58)):
            with self.subTest(values=values, unsettled=unsettled):
                log = SweepLog(dict(self.LINES, alls=flat(values[0]), nspd=flat(values[1])))
                log.unsettled = {(unsettled, "1p00mw")}
                result, _ = log.figures()
                self.assertEqual(result["pce_best_1mw"], best)
                self.assertEqual(result["unsettled_points"], 1)

    def test_least_over_grid_in_both_orders(self):
        for low, high in (("0p63mw", "1p58mw"), ("1p58mw", "0p63mw")):
            with self.subTest(low=low):
                log = SweepLog(self.LINES)
                for mode in sweep.GRID_MODES:
                    log.pce[(mode, low)] = 40.0 + sweep.GRID_MODES.index(mode)
                    log.pce[(mode, high)] = 45.0
                result, _ = log.figures()
                self.assertEqual(result["pce_best_min"], 42.0)

    def test_least_at_a_crossing_in_both_orders(self):
        for alls, nspd in ((MEETING_PCE - 2, MEETING_PCE - 3), (MEETING_PCE - 3, MEETING_PCE - 2)):
            with self.subTest(alls=alls, nspd=nspd):
                log = SweepLog(CROSSING)
                log.crossing_pce = {("alls", 1): alls, ("nspd", 1): nspd}
                self.assertAlmostEqual(log.figures()[0]["pce_best_min"], MEETING_PCE - 2)

    def test_crossing_with_neither_mode_settled_gives_no_least(self):
        log = SweepLog(CROSSING)
        log.unsettled = {("alls", "cross1"), ("nspd", "cross1")}
        result, missing = log.figures()
        self.assertIn("pce_best_min", missing)
        self.assertEqual(result["unsettled_points"], 2)

    def test_unplaced_crossing_gives_no_least(self):
        # NS-PD missing at 1.26 mW: the best mode changes after it with no crossing to run
        log = SweepLog(CROSSING)
        log.unsettled = {("nspd", "1p26mw")}
        self.assertEqual(log.plan(), [])
        result, missing = log.figures()
        self.assertIn("pce_best_min", missing)
        self.assertIn("pce_best_2mw", result)

    def test_gain_against_the_better_hybrid_in_both_orders(self):
        for nspd, ndps in ((50.0, 55.0), (55.0, 50.0)):
            with self.subTest(nspd=nspd):
                log = SweepLog(dict(self.LINES, nspd=flat(nspd), ndps=flat(ndps)))
                self.assertAlmostEqual(log.figures()[0]["gain_hybrid_pts"], 9.0)

    def test_gain_needs_both_hybrids(self):
        log = SweepLog(self.LINES)
        log.unsettled = {("ndps", "1p00mw")}
        self.assertIn("gain_hybrid_pts", log.figures()[1])

    def test_peak_voltage_is_the_largest_mode_in_both_orders(self):
        for first, last in ((1.96, 1.2), (1.2, 1.96)):
            with self.subTest(first=first):
                log = SweepLog(self.LINES)
                log.vpeak[("alls", "2p00mw")], log.vpeak[("alld", "2p00mw")] = first, last
                self.assertEqual(log.figures()[0]["vpeak_2mw"], 1.96)

    def test_peak_voltage_needs_every_mode(self):
        log = SweepLog(self.LINES)
        log.unsettled = {("alld", "2p00mw")}
        result, missing = log.figures()
        self.assertEqual(missing, ["vpeak_2mw"])
        self.assertEqual(result["pce_best_2mw"], 64)


class SweepStart(unittest.TestCase):
    def test_stall_withholds_every_0p5mw_figure(self):
        log = SweepLog(CROSSING)
        log.started = False
        result, missing = log.figures()
        self.assertIn("pce_best_0p5mw", missing)
        self.assertIn("pce_best_min", missing)
        self.assertIn("pce_best_1mw", result)

    def test_figure_after_a_stall_fails(self):
        log = SweepLog(CROSSING)
        text = log.text().replace("start_0p5mw_t90_us = 6.0", "sweep start: VOUT stayed under 0.5 V for 150 us")
        with self.assertRaises(sweep.SweepError):
            sweep.read(text)

    def test_log_without_the_start_fails(self):
        text = SweepLog(CROSSING).text().replace("start_0p5mw_t90_us = 6.0\n", "")
        with self.assertRaises(sweep.SweepError):
            sweep.read(text)


class SweepLogs(unittest.TestCase):
    def test_whole_log(self):
        status, stdout, stderr = run_script("sweep", SweepLog(SweepPicks.LINES).text())
        self.assertEqual(status, 0, stderr)
        figures = printed(stdout)
        self.assertEqual(figures["pce_best_2mw"], 64)
        self.assertEqual(figures["vpeak_2mw"], 1.8)
        self.assertEqual(figures["unsettled_points"], 0)

    def test_missing_and_garbled_logs_fail(self):
        text = SweepLog(SweepPicks.LINES).text()
        cases = {
            "no log": None,
            "empty": "",
            "not a number": text.replace("pce_alls_1p00mw = 64", "pce_alls_1p00mw = sixty-four"),
            "unknown mode": text.replace("pce_alls_1p00mw", "pce_nokit_1p00mw"),
            "cut short": text[: text.index("sweep task 10:")],
            "no totals": text.replace("sweep_sim_us = 100.5\n", ""),
            "settled without figures": text.replace("pce_ndps_0p79mw = 52\n", ""),
            "task twice": text + "sweep task 0: alls 1p00mw settled\n",
            "unreadable task": text.replace("sweep task 3: alls 1p00mw settled", "sweep task 3: alls 1p00mw maybe"),
        }
        for name, case in cases.items():
            with self.subTest(name):
                status, stdout, _ = run_script("sweep", case)
                self.assertNotEqual(status, 0)
                self.assertEqual(stdout, "")


def range_log(points, totals=True):
    """A range log: points as (kind, power in mW, mode or None, PCE in %, peak voltage)."""
    lines = []
    for index, (kind, power, mode, pce, vpeak) in enumerate(points):
        if mode is None:
            lines.append(f"range point {index}: {kind} {power:.9g} mW none")
        else:
            lines.append(f"range point {index}: {kind} {power:.9g} mW {mode} pce {pce:.9g} vpeak {vpeak:.9g}")
        lines.append(f"range task {index}: {mode or 'alls'} {power:.9g} mW {'settled' if mode else 'unsettled'}")
    if totals:
        lines += ["range_runs = 90", "range_sim_us = 200.5"]
    return "\n".join(lines) + "\n"


def tent(peak_mw, peak_pce, slope):
    """PCE in % falling by slope points per unit of log power on each side of a peak."""
    return lambda power: peak_pce - slope * abs(math.log(power / peak_mw))


def range_points(curve, vpeak=lambda power: 1.0, steps=10, bisect=True):
    """Steps from 0.05 mW in 2 dB, then three halvings of each edge, as the deck makes them."""
    points = [("step", 0.05 * 10 ** (index / 5), "alls", curve(0.05 * 10 ** (index / 5)),
               vpeak(0.05 * 10 ** (index / 5))) for index in range(steps)]
    if not bisect:
        return points
    level = dynamic.FRACTION * max(point[3] for point in points)
    for side in (-1, 1):
        ordered = sorted(points, key=lambda point: point[1])
        index = max(range(len(ordered)), key=lambda index: ordered[index][3])
        while 0 <= index + side < len(ordered) and ordered[index + side][3] >= level \
                and ordered[index + side][4] < dynamic.VPEAK_CAP:
            index += side
        if not 0 <= index + side < len(ordered):
            continue
        inner, outer = ordered[index][1], ordered[index + side][1]
        for _ in range(dynamic.BISECTIONS):
            middle = math.sqrt(inner * outer)
            value, voltage = curve(middle), vpeak(middle)
            points.append(("edge", middle, "alls", value, voltage))
            if value >= level and voltage < dynamic.VPEAK_CAP:
                inner = middle
            else:
                outer = middle
    return points


class DynamicRange(unittest.TestCase):
    def test_edges_of_a_known_curve(self):
        # The tent is straight in log power, so each edge is exact after interpolation
        peak_mw, peak_pce, slope = 0.5, 70.0, 8.0
        result, reason = dynamic.dynamic_range(dynamic.read(range_log(range_points(tent(peak_mw, peak_pce, slope))))[0])
        self.assertIsNone(reason)
        half_span = (1 - dynamic.FRACTION) * peak_pce / slope
        self.assertAlmostEqual(result["range_low_mw"], peak_mw * math.exp(-half_span), places=6)
        self.assertAlmostEqual(result["range_high_mw"], peak_mw * math.exp(half_span), places=6)
        self.assertAlmostEqual(result["dr_db"], 20 * half_span / math.log(10), places=5)
        self.assertEqual(result["range_peak_pce"], peak_pce)

    def test_edge_just_inside_and_just_outside_the_steps(self):
        # The lower edge lies between the first two steps, at 0.058 mW, and the first
        # step lies just under and then just over 80 % of the peak
        for first, bracketed in ((55.9, True), (56.1, False)):
            with self.subTest(first=first):
                curve = tent(0.5, 70.0, 6.5)

                def shifted(power, curve=curve, first=first):
                    return first if power == 0.05 else curve(power)
                result, reason = dynamic.dynamic_range(points_from(range_points(shifted, steps=12)))
                self.assertEqual(result is not None, bracketed, reason)
                if not bracketed:
                    self.assertIn("lower edge is not bracketed", reason)

    def test_cap_ends_the_upper_edge(self):
        # PCE stays above 80 % up to the last step, and the peak voltage reaches 1.95 V at 3 mW
        def curve(power):
            return 70.0 - (8.0 if power < 0.5 else 2.0) * abs(math.log(power / 0.5))

        def vpeak(power):
            return 1.95 * math.sqrt(power / 3.0)
        result, reason = dynamic.dynamic_range(points_from(range_points(curve, vpeak)))
        self.assertIsNone(reason)
        self.assertAlmostEqual(result["range_high_mw"], 3.0, delta=3.0 * 2e-3)

    def test_peak_at_an_end_gives_no_figure(self):
        rising = lambda power: 50.0 + 5.0 * math.log(power / 0.05)  # noqa: E731
        result, reason = dynamic.dynamic_range(points_from(range_points(rising, bisect=False)))
        self.assertIsNone(result)
        self.assertIn("end", reason)

    def test_edge_without_bisection_gives_no_figure(self):
        points = range_points(tent(0.5, 70.0, 8.0), bisect=False)
        result, reason = dynamic.dynamic_range(points_from(points))
        self.assertIsNone(result)
        self.assertIn("bracketed by", reason)

    def test_unsettled_edge_point_gives_no_figure(self):
        points = range_points(tent(0.5, 70.0, 8.0))
        kind, power, _, _, _ = points[-1]
        points[-1] = (kind, power, None, None, None)
        result, reason = dynamic.dynamic_range(points_from(points))
        self.assertIsNone(result)
        self.assertIn("upper", reason)

    def test_missing_and_garbled_logs_fail(self):
        text = range_log(range_points(tent(0.5, 70.0, 8.0)))
        cases = {
            "no log": None,
            "empty": "",
            "no totals": range_log(range_points(tent(0.5, 70.0, 8.0)), totals=False),
            "not a number": text.replace("pce 70 ", "pce seventy "),
            "unknown mode": text.replace(" alls pce", " nokit pce", 1),
            "out of order": text.replace("range point 1:", "range point 7:", 1),
        }
        for name, case in cases.items():
            with self.subTest(name):
                status, stdout, _ = run_script("range", case)
                self.assertNotEqual(status, 0)
                self.assertEqual(stdout, "")

    def test_whole_log(self):
        status, stdout, stderr = run_script("range", range_log(range_points(tent(0.5, 70.0, 8.0))))
        self.assertEqual(status, 0, stderr)
        self.assertIn("dr_db", printed(stdout))
        self.assertEqual(printed(stdout)["range_unsettled_points"], 0)


def points_from(points):
    return dynamic.read(range_log(points))[0]


if __name__ == "__main__":
    unittest.main()
