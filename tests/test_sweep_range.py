"""Tests of the sweep and range benches as written, on the ideal stand-in tests/cases/rect4_lines.spice.

Each test runs benches/sweep.sp or benches/range.sp with ngspice in a folder of its own,
with the stand-in in place of the kit's cells and its own probe list, and then the
bench's post script on the log, as signoff does. The stand-in has a 500 Ohm input, so
P_IN is A^2 / 1 kOhm and its peak voltage is the amplitude, and it sets each mode's PCE
as a polynomial in the log of P_IN, so every crossing and edge is known beforehand.
"""

import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROBES = ".include $ROOT/benches/rect4_probes.ctl"
STAND_IN_PROBES = ".control\nset vpeak_save = ( v(rfp) v(rfn) )\nset vpeak_pairs = ( v(rfp)-v(rfn) )\n.endc"
MODES = ("alls", "nspd", "ndps", "alld")

# 90 % of a step into 1 kOhm parallel 10 nF
T90_US = 10.0 * math.log(10)


def stand_in(lines, start_delay_us=0.0, drift_mw=1.0, drift=0.0):
    """Netlist lines: lines maps a mode to (a, b, c) of PCE = a + b x + c x^2, x = ln(P_IN / 1 mW)."""
    params = []
    for index, mode in enumerate(MODES):
        a, b, c = lines[mode]
        params.append(f".param line_a{index}={a} line_b{index}={b} line_c{index}={c}")
    params.append(f".param start_delay={start_delay_us}u")
    params.append(f".param drift={drift} drift_amplitude={math.sqrt(drift_mw):.9g}")
    return "\n".join(params) + "\n.include $ROOT/tests/cases/rect4_lines.spice\n" + STAND_IN_PROBES


def run_bench(name, netlist):
    """Log of the bench deck, and exit status, figures and errors of its post script."""
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as source:
        text = source.read()
    if PROBES not in text:
        raise AssertionError(f"benches/{name}.sp no longer includes the probe list")
    text = text.replace(PROBES, netlist)
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "run.sp"), "w") as deck:
            deck.write(text)
        environment = dict(os.environ, ROOT=ROOT, OMP_NUM_THREADS="1", SIGNOFF_DIR=folder)
        with open(os.path.join(folder, "run.log"), "w") as log:
            subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                           stderr=subprocess.STDOUT)
        with open(os.path.join(folder, "run.log"), errors="replace") as log:
            text = log.read()
        post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", f"{name}.py")],
                              env=environment, capture_output=True, text=True)
    figures = {}
    for line in post.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return text, post.returncode, figures, post.stderr


class BenchRun(unittest.TestCase):
    def assertClean(self, log, status, stderr):
        # signoff voids a run on a warning of ngspice as well, and so do we
        errors = [line for line in log.splitlines()
                  if line.startswith(("Error", "Warning")) or "not available" in line]
        self.assertEqual(errors, [], log[-3000:])
        self.assertEqual(status, 0, stderr)


# ALL-S falls and NS-PD rises in log power, and they meet where 0.63 - 0.12 x = 0.57 + 0.09 x
CROSSING = {"alls": (0.63, -0.12, 0), "nspd": (0.57, 0.09, 0), "ndps": (0.52, 0.10, 0), "alld": (0.45, 0, 0)}
MEETING_MW = math.exp(0.06 / 0.21)
MEETING_PCE = 100 * (0.63 - 0.12 * 0.06 / 0.21)


class Sweep(BenchRun):
    def test_crossing_of_two_lines(self):
        log, status, figures, stderr = run_bench("sweep", stand_in(CROSSING))
        self.assertClean(log, status, stderr)
        planned = [line for line in log.splitlines() if line.startswith("sweep crossing")]
        self.assertEqual(len(planned), 1, planned)
        self.assertIn(": alls nspd ", planned[0])
        power = float(planned[0].split()[-2])

        # Each grid point is within 0.5 % of its power, which moves the meeting point
        # by a few tenths of a percent
        self.assertAlmostEqual(power / MEETING_MW, 1, delta=5e-3)
        self.assertAlmostEqual(figures["pce_best_min"], MEETING_PCE, delta=0.1)
        self.assertEqual(figures["unsettled_points"], 0)
        self.assertAlmostEqual(figures["vpeak_2mw"], math.sqrt(2.0), delta=0.01)
        self.assertAlmostEqual(figures["gain_hybrid_pts"], 6.0, delta=0.1)

    def test_grid_without_crossing(self):
        lines = dict(CROSSING, nspd=(0.50, 0.05, 0), ndps=(0.45, 0.05, 0))
        log, status, figures, stderr = run_bench("sweep", stand_in(lines))
        self.assertClean(log, status, stderr)
        self.assertNotIn("sweep crossing", log)
        self.assertAlmostEqual(figures["pce_best_min"], 100 * (0.63 - 0.12 * math.log(2.0)), delta=0.1)

    def start(self, delay_us):
        lines = dict(CROSSING, nspd=(0.50, 0.05, 0), ndps=(0.45, 0.05, 0))
        log, status, figures, stderr = run_bench("sweep", stand_in(lines, delay_us))
        self.assertClean(log, status, stderr)
        return log, figures

    def test_start_that_crosses_just_inside_150_us(self):
        log, figures = self.start(150 - T90_US - 0.5)
        self.assertAlmostEqual(figures["pce_best_0p5mw"], 100 * (0.63 - 0.12 * math.log(0.5)), delta=0.1)
        self.assertIn("pce_best_min", figures)
        crossing = [line for line in log.splitlines() if line.startswith("start_0p5mw_t90_us")]
        self.assertEqual(len(crossing), 1)
        self.assertAlmostEqual(float(crossing[0].split(" = ")[1]), 149.5, delta=0.1)

    def assertNoHalfMilliwatt(self, log, figures):
        self.assertNotIn("pce_best_0p5mw", figures)
        self.assertNotIn("pce_best_min", figures)
        self.assertIn("pce_best_1mw", figures)
        printed = [line for line in log.splitlines() if "_0p50mw = " in line]
        self.assertEqual(printed, [])

    def test_start_that_crosses_just_after_150_us(self):
        log, figures = self.start(150 - T90_US + 0.5)
        self.assertNoHalfMilliwatt(log, figures)
        self.assertIn("sweep start: VOUT stayed under", log)

    def test_start_that_stalls(self):
        log, figures = self.start(1e6)
        self.assertNoHalfMilliwatt(log, figures)

    def test_point_that_never_settles(self):
        # NS-PD drifts at 1 mW, so its cold start there fails, 1.26 and 0.79 mW start
        # from their hand guesses, and the retry from 1.26 mW fails too
        log, status, figures, stderr = run_bench("sweep", stand_in(CROSSING, drift=1e4))
        self.assertClean(log, status, stderr)
        self.assertEqual(figures["unsettled_points"], 1)

        # The point's last task is its retry, which starts from its neighbour alone
        retries = [line for line in log.splitlines() if line.endswith(": nspd 1p00mw unsettled")]
        self.assertEqual(len(retries), 1)
        task = retries[0].split()[2].rstrip(":")
        self.assertGreaterEqual(int(task), 22)
        starts = [line for line in log.splitlines() if line.startswith(f"steady: task {task} starts")]
        self.assertEqual(len(starts), 1, starts)
        self.assertIn("from its neighbour", starts[0])
        self.assertAlmostEqual(figures["pce_best_1mw"], 63.0, delta=0.1)
        self.assertNotIn("gain_hybrid_pts", figures)
        self.assertIn("pce_best_min", figures)

    def test_netlist_without_the_block_fails(self):
        log, status, figures, _ = run_bench("sweep", "* no rect4 here\n" + STAND_IN_PROBES)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


class Range(BenchRun):
    # ALL-S peaks at 70 % at 0.4 mW and falls by 0.05 for each unit of log power
    # squared on either side; the hybrids and ALL-D stay far below it
    PEAK_MW = 0.4
    CURVE = 0.05
    LOW = {"nspd": (0.2, 0, 0), "ndps": (0.2, 0, 0), "alld": (0.2, 0, 0)}

    def curve(self, peak_mw=PEAK_MW, curve=CURVE, peak=0.70):
        # a + b x + c x^2 with its top at ln(peak_mw)
        centre = math.log(peak_mw)
        return dict(self.LOW, alls=(peak - curve * centre ** 2, 2 * curve * centre, -curve))

    def test_edges_of_a_known_curve(self):
        log, status, figures, stderr = run_bench("range", stand_in(self.curve()))
        self.assertClean(log, status, stderr)

        # The peak is the best of the steps, and 80 % of it lies at a distance d in log
        # power from the top of the curve where 0.70 - curve * d^2 is that level
        steps = [0.05 * 10 ** (index / 5) for index in range(10)]
        peak = max(0.70 - self.CURVE * math.log(power / self.PEAK_MW) ** 2 for power in steps)
        self.assertAlmostEqual(figures["range_peak_pce"], 100 * peak, delta=0.05)
        half_span = math.sqrt((0.70 - 0.8 * peak) / self.CURVE)
        self.assertAlmostEqual(figures["range_low_mw"] / (self.PEAK_MW * math.exp(-half_span)), 1, delta=5e-3)
        self.assertAlmostEqual(figures["range_high_mw"] / (self.PEAK_MW * math.exp(half_span)), 1, delta=5e-3)
        self.assertAlmostEqual(figures["dr_db"], 20 * half_span / math.log(10), delta=0.03)

        # Three halvings of each edge, after the steps up to the cap at 1.95 V, 3.8 mW
        edges = [line for line in log.splitlines() if line.startswith("range point") and ": edge " in line]
        self.assertEqual(len(edges), 6)

    def test_cap_ends_the_range(self):
        # A wide top whose upper 80 % edge lies past the peak voltage of 1.95 V, which
        # the amplitude reaches at 1.95^2 / 1 kOhm = 3.80 mW
        log, status, figures, stderr = run_bench("range", stand_in(self.curve(peak_mw=1.0, curve=0.0264)))
        self.assertClean(log, status, stderr)
        self.assertAlmostEqual(figures["range_high_mw"] / 3.8025, 1, delta=0.005)

    def test_edge_just_outside_the_swept_range(self):
        # The lower edge at 0.049 mW, just under the first step
        half_span = math.log(0.4 / 0.049)
        curve = 0.2 * 0.70 / half_span ** 2
        log, status, figures, stderr = run_bench("range", stand_in(self.curve(curve=curve)))
        self.assertClean(log, status, stderr)
        self.assertNotIn("dr_db", figures)
        self.assertIn("lower edge is not bracketed", stderr)


if __name__ == "__main__":
    unittest.main()
