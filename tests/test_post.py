"""Tests of the post-processing scripts of the benches."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import sweep  # noqa: E402

GRID = sweep.GRID
MODES = sweep.MODES


def log(pce, vpeak):
    lines = [f"pce_{mode}_{point} = {value}" for (mode, point), value in pce.items()]
    lines += [f"vpeak_{mode}_{point} = {value}" for (mode, point), value in vpeak.items()]
    return "\n".join(lines) + "\n"


def full(base=60.0):
    pce = {(mode, point): base + index for index, mode in enumerate(MODES) for point in GRID}
    vpeak = {(mode, "2p00mw"): 1.5 + 0.1 * index for index, mode in enumerate(MODES)}
    return pce, vpeak


class SweepPicks(unittest.TestCase):
    def test_best_mode_in_either_order(self):
        pce, vpeak = full()
        pce[("alls", "0p50mw")] = 71.0
        pce[("ndps", "0p50mw")] = 70.0
        first, _ = sweep.figures(pce, vpeak)
        pce[("alls", "0p50mw")], pce[("ndps", "0p50mw")] = 70.0, 71.0
        second, _ = sweep.figures(pce, vpeak)
        self.assertEqual(first["pce_best_0p5mw"], 71.0)
        self.assertEqual(second["pce_best_0p5mw"], 71.0)

    def test_least_over_grid_in_either_order(self):
        pce, vpeak = full()
        for mode in MODES:
            pce[(mode, "0p63mw")] = 40.0
            pce[(mode, "1p58mw")] = 45.0
        first, _ = sweep.figures(pce, vpeak)
        for mode in MODES:
            pce[(mode, "0p63mw")] = 45.0
            pce[(mode, "1p58mw")] = 40.0
        second, _ = sweep.figures(pce, vpeak)
        self.assertEqual(first["pce_best_min"], 40.0)
        self.assertEqual(second["pce_best_min"], 40.0)

    def test_gain_against_the_better_hybrid(self):
        pce, vpeak = full()
        point = "1p00mw"
        pce[("alls", point)], pce[("nspd", point)], pce[("ndps", point)], pce[("alld", point)] = 64.0, 50.0, 55.0, 30.0
        result, _ = sweep.figures(pce, vpeak)
        self.assertAlmostEqual(result["gain_hybrid_pts"], 9.0)
        pce[("nspd", point)], pce[("ndps", point)] = 55.0, 50.0
        result, _ = sweep.figures(pce, vpeak)
        self.assertAlmostEqual(result["gain_hybrid_pts"], 9.0)

    def test_peak_voltage_is_the_largest_mode(self):
        pce, vpeak = full()
        vpeak[("alls", "2p00mw")], vpeak[("alld", "2p00mw")] = 1.96, 1.2
        self.assertEqual(sweep.figures(pce, vpeak)[0]["vpeak_2mw"], 1.96)
        vpeak[("alls", "2p00mw")], vpeak[("alld", "2p00mw")] = 1.2, 1.96
        self.assertEqual(sweep.figures(pce, vpeak)[0]["vpeak_2mw"], 1.96)

    def test_missing_mode_reads_low_and_is_counted(self):
        pce, vpeak = full()
        del pce[("alld", "1p00mw")]
        result, missing = sweep.figures(pce, vpeak)
        self.assertEqual(result["pce_best_1mw"], 62.0)
        self.assertEqual(result["sweep_missing_points"], 1)
        self.assertEqual(missing, [])

    def test_missing_peak_gives_no_figure(self):
        pce, vpeak = full()
        del vpeak[("nspd", "2p00mw")]
        result, missing = sweep.figures(pce, vpeak)
        self.assertNotIn("vpeak_2mw", result)
        self.assertEqual(missing, ["vpeak_2mw"])

    def test_point_with_no_mode_gives_no_figure(self):
        pce, vpeak = full()
        for mode in MODES:
            del pce[(mode, "2p00mw")]
        result, missing = sweep.figures(pce, vpeak)
        self.assertNotIn("pce_best_2mw", result)
        self.assertIn("pce_best_min", missing)

    def test_garbled_and_missing_logs_fail(self):
        with self.assertRaises(sweep.SweepError):
            sweep.read("pce_alls_0p50mw = sixty\n")
        with self.assertRaises(sweep.SweepError):
            sweep.read("pce_nokit_0p50mw = 60\n")
        with tempfile.TemporaryDirectory() as folder:
            status = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "sweep.py")],
                                    env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True).returncode
        self.assertNotEqual(status, 0)

    def test_whole_log(self):
        pce, vpeak = full()
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as out:
                out.write("steady: task 0 step 1\n" + log(pce, vpeak))
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "sweep.py")],
                                    env={**os.environ, "SIGNOFF_DIR": folder}, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("pce_best_2mw = 63\n", result.stdout)
        self.assertIn("vpeak_2mw = 1.8\n", result.stdout)


if __name__ == "__main__":
    unittest.main()


sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import range as dynamic  # noqa: E402


def grid(pces, vpeak=1.0, mode="alls"):
    """Points on a 2 dB grid from 0.05 mW, one PCE each."""
    return [(0.05 * 10 ** (index / 5), mode, pce, vpeak) for index, pce in enumerate(pces)]


class DynamicRange(unittest.TestCase):
    def test_span_between_edges(self):
        # Peak 70 % at the middle, the 56 % level crossed halfway between grid points
        points = grid([50, 62, 70, 62, 50])
        result = dynamic.dynamic_range(points)
        # Each edge lies half a 2 dB step outside the 62 % points
        self.assertAlmostEqual(result["dr_db"], 2 * 2 + 2 * 2 * (62 - 56) / 12, places=6)
        self.assertEqual(result["range_peak_pce"], 70)

    def test_edge_just_inside_and_just_outside(self):
        # The lowest point at 55.9 % lies under 80 % of 70 %, so the edge is inside
        self.assertIsNotNone(dynamic.dynamic_range(grid([55.9, 62, 70, 62, 50])))
        # At 56.1 % it lies above, so the lower edge is not bracketed
        self.assertIsNone(dynamic.dynamic_range(grid([56.1, 62, 70, 62, 50])))

    def test_peak_at_an_end_gives_no_figure(self):
        self.assertIsNone(dynamic.dynamic_range(grid([50, 55, 60, 65, 70])))

    def test_best_mode_in_either_order(self):
        low = grid([50, 60, 65, 55, 40], mode="alls")
        high = grid([30, 40, 60, 68, 50], mode="ndps")
        first = dynamic.dynamic_range(low + high)
        second = dynamic.dynamic_range(high + low)
        self.assertEqual(first, second)
        self.assertEqual(first["range_peak_pce"], 68)

    def test_cap_ends_the_range(self):
        # The best mode reaches 1.95 V between the fourth and fifth points
        points = [(power, mode, pce, 1.0 + 0.3 * index) for index, (power, mode, pce, _) in
                  enumerate(grid([50, 62, 70, 68, 66, 64]))]
        result = dynamic.dynamic_range(points)
        cap = dynamic.interpolate(points[3][0], points[3][3], points[4][0], points[4][3], 1.95)
        self.assertAlmostEqual(result["range_high_mw"], cap)

    def test_garbled_and_empty_logs_fail(self):
        with self.assertRaises(dynamic.RangeError):
            dynamic.read("range point: mode 0 power x pce 60 vpeak 1\n")
        with self.assertRaises(dynamic.RangeError):
            dynamic.read("range point: mode 7 power 1e-3 pce 60 vpeak 1\n")
        with self.assertRaises(dynamic.RangeError):
            dynamic.read("nothing here\n")
