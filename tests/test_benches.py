"""Tests of the bench routines benches/lib/steady.ctl and benches/lib/decode.ctl.

Each test fills in a deck from tests/cases/ and runs it with ngspice in a temporary
folder of its own. The decks print their figures as `name = number` lines, which we
parse and judge. Most decks use ideal stand-ins for rect4 and modenet. Only the held
against plain comparison and the two tests of the committed modenet load the kit.
"""

import math
import os
import re
import shutil
import string
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech")
LIBRARY = os.path.join(KIT, "combined", "sky130.lib.spice")
SPINIT = os.path.join(KIT, "ngspice", "spinit")

# Values of the fixture, the routines and our stand-ins
PERIOD_US = 1e6 / 13.56e6
WINDOW_PERIODS = 20
RF_LOAD = 500.0
VDD = 1.8

END_LINE = "deck finished"
FIGURE = re.compile(r"^(\w+) = (.*)$")
RESULTS = ("res_pce", "res_vout", "res_amp", "res_pin", "res_vhold", "res_steps")
BOOKKEEPING = ("res_ok", "steady_runs", "steady_sim_us")

RESISTIVE = ".include $ROOT/tests/cases/rect4_resistive.spice"
IDEAL_MODENET = ".include $ROOT/tests/cases/modenet_ideal.spice"
KIT_MODELS = f".lib {LIBRARY} tt\n.temp 27\n.options klu"
KIT_CELLS = KIT_MODELS + "".join(
    f"\n.include $ROOT/cells/{cell}.spice" for cell in ("rect4_mn", "rect4_mp", "modenet", "rect4")
)

# ALL-S, NS-PD, ND-PS and ALL-D, as in benches/draw.sp
ALL_MODES = {"mode_dn": "0 0 1 1", "mode_dp": "0 1 0 1"}


class Deck(string.Template):
    # SPICE and the control language both use $ and braces, so a case deck marks its fields with %
    delimiter = "%"


class Run:
    """The log of one ngspice run with the figures it printed."""

    def __init__(self, status, log):
        self.status = status
        self.log = log
        self.figures = {}
        self.unparsed = []
        lines = [line.strip() for line in log.splitlines()]
        for line in lines:
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if name in self.figures or not math.isfinite(value):
                self.unparsed.append(line)
            else:
                self.figures[name] = value
        self.finished = END_LINE in lines
        self.errors = [line for line in lines if line.startswith("Error") or "ERROR" in line]

    @property
    def clean(self):
        return self.status == 0 and self.finished and not self.errors

    def tail(self):
        return "\n".join(self.log.splitlines()[-40:])


def topology(path):
    """The lines of a netlist without comments, each device cut to its name, nets and model."""
    lines = []
    with open(path) as source:
        for line in source:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            lines.append(words[:6] if words[0].upper().startswith("X") else words)
    return lines


class BenchTest(unittest.TestCase):
    def simulate(self, deck, kit=False, **fields):
        with open(os.path.join(CASES, deck)) as source:
            text = Deck(source.read()).substitute({"vpeak": "", "held": "", "vout": 0, **fields})
        environment = dict(os.environ, ROOT=ROOT, OMP_NUM_THREADS="1")
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, deck), "w") as target:
                target.write(text)
            if kit:
                for path in (LIBRARY, SPINIT):
                    self.assertTrue(os.path.isfile(path), f"missing kit file {path}")

                # The kit's ngspice init selects the hsa compatibility mode before the deck is read
                shutil.copy(SPINIT, os.path.join(folder, ".spiceinit"))
            process = subprocess.run(
                ["ngspice", "-b", deck],
                cwd=folder,
                env=environment,
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                errors="replace",
            )
        return Run(process.returncode, process.stdout)

    def assertRanToEnd(self, run):
        self.assertTrue(run.clean, f"ngspice exited with {run.status}, errors {run.errors}\n{run.tail()}")
        self.assertEqual(run.unparsed, [], f"figures that are not numbers\n{run.tail()}")

    def assertFigures(self, run, *names):
        self.assertRanToEnd(run)
        missing = [name for name in names if name not in run.figures]
        self.assertEqual(missing, [], f"no figure for {missing}\n{run.tail()}")
        return run.figures

    def assertNoFigure(self, run, *names, needed=()):
        self.assertRanToEnd(run)
        printed = [name for name in names if name in run.figures]
        self.assertEqual(printed, [], f"figures printed\n{run.tail()}")
        missing = [name for name in needed if name not in run.figures]
        self.assertEqual(missing, [], f"no figure for {missing}\n{run.tail()}")
        return run.figures

    def assertRelative(self, value, expected, tolerance, what):
        self.assertLess(abs(value / expected - 1), tolerance, f"{what} = {value:.6g}, expected {expected:.6g}")


class SteadyArithmetic(BenchTest):
    def test_resistive_stand_in(self):
        # P_IN is A^2 / (2 * 500 Ohm), and 1 mA into 1 kOhm gives 1 V and 1 mW out
        target = 1.25e-3
        run = self.simulate("steady.sp", netlist=RESISTIVE, power=target, amplitude=0)
        figures = self.assertFigures(run, "res_ok", *RESULTS)
        self.assertEqual(figures["res_ok"], 1)
        self.assertAlmostEqual(figures["res_vout"], 1.0, delta=1e-3)
        self.assertRelative(figures["res_pin"], target, 0.005, "res_pin")
        self.assertRelative(figures["res_amp"], math.sqrt(2 * RF_LOAD * target), 0.003, "res_amp")
        self.assertAlmostEqual(100 * figures["res_pce"], 100 * 1e-3 / figures["res_pin"], delta=0.1)


class PeakPair(BenchTest):
    # RFN sits at VSS, so RFP swings by the whole amplitude and VOUT holds 1 V
    def peak(self, pairs):
        vpeak = f"set vpeak_save = ( v(rfp) v(vout) )\nset vpeak_pairs = ( {pairs} )"
        run = self.simulate("steady.sp", netlist=RESISTIVE, power=1.25e-3, amplitude=0, vpeak=vpeak)
        return self.assertFigures(run, "res_ok", "res_vpeak", "res_vpeak_at")

    def test_largest_pair_in_either_order(self):
        amplitude = math.sqrt(2 * RF_LOAD * 1.25e-3)
        for pairs, place in (("v(vout) v(rfp)", 2), ("v(rfp) v(vout)", 1)):
            with self.subTest(pairs=pairs):
                figures = self.peak(pairs)
                self.assertEqual(figures["res_vpeak_at"], place)
                self.assertRelative(figures["res_vpeak"], amplitude, 0.005, "res_vpeak")

    def test_pair_under_another(self):
        figures = self.peak("v(vout) v(rfp)-v(vout)")
        self.assertEqual(figures["res_vpeak_at"], 2)


class PowerTolerance(BenchTest):
    TARGET = 1.25e-3

    def search(self, offset):
        amplitude = math.sqrt(2 * RF_LOAD * self.TARGET * (1 + offset))
        run = self.simulate("steady.sp", netlist=RESISTIVE, power=self.TARGET, amplitude=f"{amplitude:.9g}")
        figures = self.assertFigures(run, "res_ok", "res_pin", "res_steps")
        self.assertEqual(figures["res_ok"], 1)
        return figures

    def assertTakenAtOnce(self, offset):
        figures = self.search(offset)
        self.assertEqual(figures["res_steps"], 1)
        self.assertAlmostEqual(figures["res_pin"] / self.TARGET - 1, offset, delta=5e-4)

    # steady.ctl fails the two tests of a second step. It aims that step with the held
    # power, which it averages over two periods only. On ngspice's time grid so short a
    # window reads 0.07 % high on this stand-in, so the second step lands 0.06 % below
    # the target.
    def assertSecondStep(self, offset):
        figures = self.search(offset)
        self.assertEqual(figures["res_steps"], 2)
        self.assertRelative(figures["res_pin"], self.TARGET, 5e-4, "res_pin")

    def test_0_4_percent_high_is_taken(self):
        self.assertTakenAtOnce(0.004)

    def test_0_6_percent_high_takes_a_second_step(self):
        self.assertSecondStep(0.006)

    def test_0_4_percent_low_is_taken(self):
        self.assertTakenAtOnce(-0.004)

    def test_0_6_percent_low_takes_a_second_step(self):
        self.assertSecondStep(-0.006)


class SettleRule(BenchTest):
    def ramp(self, relative):
        # The mean of the later window lies 30 periods in, so a slope s gives window
        # means that differ by s * 20 T relative to 1 + s * 30 T
        period = PERIOD_US * 1e-6
        slope = relative / (period * (WINDOW_PERIODS - 1.5 * WINDOW_PERIODS * relative))
        netlist = f".include $ROOT/tests/cases/rect4_ramp.spice\n.param ramp_slope={slope:.9g}"
        return self.simulate("steady.sp", netlist=netlist, power=1e-3, amplitude=1)

    def free_windows(self, run):
        """Windows of every free run, from the routine's own report of each."""
        return [int(count) for count in re.findall(r"^steady: task \d+ free run of (\d+) windows", run.log, re.MULTILINE)]

    def test_0_08_percent_settles(self):
        run = self.ramp(0.0008)
        figures = self.assertFigures(run, *BOOKKEEPING)
        self.assertEqual(figures["res_ok"], 1)

        # One free run of two windows
        self.assertEqual(self.free_windows(run), [2])

    def test_0_12_percent_does_not_settle(self):
        run = self.ramp(0.0012)
        figures = self.assertNoFigure(run, *RESULTS, needed=BOOKKEEPING)
        self.assertEqual(figures["res_ok"], 0)
        self.assertIn("did not settle in 3 extensions", run.log)

        # Free runs of 2, 3, 4 and 5 windows
        self.assertEqual(self.free_windows(run), [2, 3, 4, 5])


class UnreachablePower(BenchTest):
    # steady.ctl fails this test. Its amplitude secant takes the slope of log amplitude
    # over log power without a bound, so a power that barely moves sends the third
    # amplitude to inf and ngspice stops with a fatal error instead of giving up after
    # 8 steps.
    def test_flat_input_power(self):
        netlist = ".include $ROOT/tests/cases/rect4_flat_power.spice\n.param flat_power=1e-3"
        run = self.simulate("steady.sp", netlist=netlist, power=2e-3, amplitude=1)
        figures = self.assertNoFigure(run, *RESULTS, needed=BOOKKEEPING)
        self.assertEqual(figures["res_ok"], 0)
        self.assertIn("found no steady state at the target power in 8 steps", run.log)

        # The routine echoes its step limit, not its count, so we count the amplitudes
        amplitudes = re.findall(r"^xdut\.peak\s+(\S+)$", run.log, re.MULTILINE)
        steps = sum(1 for index, value in enumerate(amplitudes) if index == 0 or value != amplitudes[index - 1])
        self.assertEqual(steps, 8, f"amplitudes of the runs: {amplitudes}")


class HeldOnly(BenchTest):
    HELD_ONLY = "set steady_held_only"
    TARGET = 1.25e-3

    def held_only(self, netlist=RESISTIVE, **fields):
        return self.simulate("steady.sp", netlist=netlist, held=self.HELD_ONLY, **fields)

    def assertNoFreeRun(self, run):
        self.assertNotRegex(run.log, r"free run (of|stopped)")

    def test_resistive_stand_in_from_the_first_guess(self):
        # The first amplitude, 1 V, gives 1 mW, 20 % under the target
        run = self.held_only(power=self.TARGET, amplitude=0)
        figures = self.assertFigures(run, "res_ok", *RESULTS)
        self.assertEqual(figures["res_ok"], 1)
        self.assertNoFreeRun(run)
        self.assertAlmostEqual(figures["res_vout"], 1.0, delta=1e-3)
        self.assertEqual(figures["res_vout"], figures["res_vhold"])
        self.assertRelative(figures["res_pin"], self.TARGET, 0.02, "res_pin")
        self.assertRelative(figures["res_pce"], 1e-3 / figures["res_pin"], 2e-3, "res_pce")
        self.assertLessEqual(figures["steady_runs"], 12)

    def test_exact_warm_start_takes_one_run(self):
        # VOUT held at 1 V, where the stand-in gives the whole load current, so no
        # slope is ever measured
        amplitude = math.sqrt(2 * RF_LOAD * self.TARGET)
        run = self.held_only(power=self.TARGET, amplitude=f"{amplitude:.9g}", vout=1.0)
        figures = self.assertFigures(run, "res_ok", *RESULTS)
        self.assertEqual(figures["res_ok"], 1)
        self.assertEqual(figures["steady_runs"], 1)
        self.assertEqual(figures["res_steps"], 1)
        self.assertRelative(figures["res_amp"], amplitude, 1e-5, "res_amp")
        self.assertRelative(figures["res_pin"], self.TARGET, 2e-3, "res_pin")

    def test_1_5_percent_high_is_taken(self):
        amplitude = math.sqrt(2 * RF_LOAD * self.TARGET * 1.015)
        run = self.held_only(power=self.TARGET, amplitude=f"{amplitude:.9g}", vout=1.0)
        figures = self.assertFigures(run, "res_ok", "res_pin", "res_steps")
        self.assertEqual(figures["res_ok"], 1)
        self.assertEqual(figures["res_steps"], 1)
        self.assertAlmostEqual(figures["res_pin"] / self.TARGET - 1, 0.015, delta=1e-3)

    def test_peak_from_the_last_held_period(self):
        vpeak = "set vpeak_save = ( v(rfp) v(vout) )\nset vpeak_pairs = ( v(vout) v(rfp) )"
        run = self.held_only(power=self.TARGET, amplitude=0, vpeak=vpeak)
        figures = self.assertFigures(run, "res_ok", "res_amp", "res_vpeak", "res_vpeak_at")
        self.assertEqual(figures["res_vpeak_at"], 2)
        self.assertRelative(figures["res_vpeak"], figures["res_amp"], 0.005, "res_vpeak")

    def test_power_out_of_reach_fails(self):
        netlist = ".include $ROOT/tests/cases/rect4_flat_power.spice\n.param flat_power=1e-3"
        run = self.held_only(netlist=netlist, power=2e-3, amplitude=1)
        figures = self.assertNoFigure(run, *RESULTS, needed=BOOKKEEPING)
        self.assertEqual(figures["res_ok"], 0)
        self.assertNoFreeRun(run)
        self.assertRegex(run.log, r"found no (held )?steady state")
        self.assertLessEqual(figures["steady_runs"], 12)


class HeldAgainstPlain(BenchTest):
    def test_all_s_at_1_mw(self):
        run = self.simulate("steady.sp", kit=True, netlist=KIT_CELLS, power=1e-3, amplitude=1.05)
        held = self.assertFigures(run, "res_ok", "res_amp", "res_pce")
        self.assertEqual(held["res_ok"], 1)

        run = self.simulate("plain.sp", kit=True, netlist=KIT_CELLS, amplitude=f"{held['res_amp']:.9g}")
        plain = self.assertFigures(run, "plain_pce")
        self.assertAlmostEqual(100 * plain["plain_pce"], 100 * held["res_pce"], delta=0.3)


class Decode(BenchTest):
    def decode(self, netlist, instance="", kit=False, modes=ALL_MODES, rail_points=""):
        return self.simulate("decode.sp", kit=kit, netlist=netlist, instance=instance, rail_points=rail_points, **modes)

    def wrong_gates(self, run):
        return sorted(set(re.findall(r"^decode: (G\d) wrong", run.log, re.MULTILINE)))

    def test_committed_cell(self):
        run = self.decode(KIT_MODELS + "\n.include $ROOT/cells/modenet.spice", kit=True)
        figures = self.assertFigures(run, "decode_errors", "i_mode_ua")
        self.assertEqual(figures["decode_errors"], 0, run.tail())
        self.assertLess(figures["i_mode_ua"], 2)

    def test_swapped_select_sense_of_g1(self):
        cell = topology(os.path.join(ROOT, "cells", "modenet.spice"))
        copy = topology(os.path.join(CASES, "modenet_swapped.spice"))

        # The copy must be the cell with only the gates of G1's pairs traded
        partner = {"XS1N": "XD1N", "XD1N": "XS1N", "XS1P": "XD1P", "XD1P": "XS1P"}
        gates = {words[0]: words[2] for words in cell if words[0] in partner}
        self.assertEqual(sorted(gates), sorted(partner))
        expected = [
            [words[0], words[1], gates[partner[words[0]]], *words[3:]] if words[0] in partner else words
            for words in cell
        ]
        self.assertEqual(copy, expected, "tests/cases/modenet_swapped.spice no longer follows cells/modenet.spice")

        run = self.decode(KIT_MODELS + "\n.include $ROOT/tests/cases/modenet_swapped.spice", kit=True)
        figures = self.assertFigures(run, "decode_errors")
        self.assertEqual(figures["decode_errors"], 1, run.tail())
        self.assertEqual(self.wrong_gates(run), ["G1"])

    def test_switch_pmos_left_on_while_dn_high(self):
        # The PMOS half of the RFN to G1 switch path gated from VSS: with DN high G1
        # sits on VSS as the mode table says and on RFN as well, which must count
        with open(os.path.join(ROOT, "cells", "modenet.spice")) as cell:
            text = cell.read()
        stuck = re.sub(r"^(XS1P G1) DNHN ", r"\1 VSS ", text, count=1, flags=re.MULTILINE)
        self.assertNotEqual(stuck, text, "cells/modenet.spice has no XS1P G1 DNHN")
        run = self.decode(KIT_MODELS + "\n" + stuck, kit=True)
        figures = self.assertFigures(run, "decode_errors")
        self.assertEqual(figures["decode_errors"], 1, run.tail())
        self.assertEqual(self.wrong_gates(run), ["G1"])

    def test_previous_network_fails_beyond_the_rails(self):
        # Its off switch NMOS of G3 is gated at VSS, so with RFN at -0.7 V in ALL-D
        # (point 7 of benches/lib/rail_points.ctl) it pulls G3 towards RFN
        run = self.decode(KIT_MODELS + "\n.include $ROOT/tests/cases/modenet_rf_enabled.spice", kit=True)
        figures = self.assertFigures(run, "decode_errors")
        self.assertEqual(figures["decode_errors"], 4, run.tail())
        self.assertRegex(run.log, r"decode: G3 wrong at point 7 beyond the rails, mode 3")
        self.assertNotRegex(run.log, r"wrong in mode", "the previous network decodes right inside the rails")

    def test_switch_pmos_gated_at_vout(self):
        # The cell with one change: the switch PMOS of G3 is gated by DP, so while off
        # it sits at VOUT and conducts once RFN is a threshold above it
        cell = topology(os.path.join(ROOT, "cells", "modenet.spice"))
        copy = topology(os.path.join(CASES, "modenet_switch_pmos_at_vout.spice"))
        expected = [[*words[:2], "DP", *words[3:]] if words[0] == "XS3P" else words for words in cell]
        self.assertEqual(copy, expected, "tests/cases/modenet_switch_pmos_at_vout.spice no longer follows cells/modenet.spice")

        run = self.decode(KIT_MODELS + "\n.include $ROOT/tests/cases/modenet_switch_pmos_at_vout.spice", kit=True)
        figures = self.assertFigures(run, "decode_errors")
        self.assertEqual(figures["decode_errors"], 1, run.tail())
        self.assertEqual(self.wrong_gates(run), ["G3"])
        self.assertNotRegex(run.log, r"wrong in mode", "the fault shows only beyond the rails")

    def test_half_level_in_a_mode(self):
        run = self.decode(IDEAL_MODENET, modes={"mode_dn": "0 0 0.5 1", "mode_dp": "0 1 0 1"})
        self.assertNoFigure(run, "decode_errors", "i_mode_ua")
        self.assertIn("is not made of 0 and 1", run.log)

    def assertWrongGates(self, instance, gates):
        run = self.decode(IDEAL_MODENET, instance)
        figures = self.assertFigures(run, "decode_errors")
        self.assertEqual(figures["decode_errors"], len(gates), run.tail())
        self.assertEqual(self.wrong_gates(run), gates)

    def test_on_path_just_under_r_on_max(self):
        self.assertWrongGates("on1=49k", [])

    def test_on_path_just_over_r_on_max(self):
        self.assertWrongGates("on1=51k", ["G1"])

    def test_leak_just_over_off_ratio(self):
        self.assertWrongGates("on1=10k leak1=990k", ["G1"])

    def test_leak_just_under_off_ratio(self):
        self.assertWrongGates("on1=10k leak1=1010k", [])

    # 0.7 V across 350 kOhm moves a gate held through 10 kOhm by exactly 20 mV
    def test_path_above_vout_just_over_shift_max(self):
        self.assertWrongGates("above3=340k", ["G3"])

    def test_path_above_vout_just_under_shift_max(self):
        self.assertWrongGates("above3=360k", [])

    def test_path_below_vss_just_over_shift_max(self):
        self.assertWrongGates("below1=340k", ["G1"])

    def test_path_below_vss_just_under_shift_max(self):
        self.assertWrongGates("below1=360k", [])

    def test_point_beyond_the_rails_without_its_mode(self):
        bad = ".control\nsetplot const\nlet exc_mode[3] = 4\n.endc"
        run = self.decode(IDEAL_MODENET, rail_points=bad)
        self.assertNoFigure(run, "decode_errors", "i_mode_ua")
        self.assertIn("names no mode", run.log)

    def test_worst_draw_in_either_order(self):
        # DN is high in the first mode and DP in the second, each loaded to VSS
        hybrid = {"mode_dn": "1 0", "mode_dp": "0 1"}
        for draw_dn, draw_dp in ((1e-6, 3e-6), (3e-6, 1e-6)):
            with self.subTest(draw_dn=draw_dn, draw_dp=draw_dp):
                instance = f"rdn={VDD / draw_dn:.6g} rdp={VDD / draw_dp:.6g}"
                # Two modes only, so every point beyond the rails goes to the first
                rail_points = ".control\nsetplot const\nlet exc_mode = exc_mode * 0\n.endc"
                run = self.decode(IDEAL_MODENET, instance, modes=hybrid, rail_points=rail_points)
                figures = self.assertFigures(run, "i_mode_ua")
                self.assertAlmostEqual(figures["i_mode_ua"], 3.0, delta=0.01)


class MissingInput(BenchTest):
    def assertFailedWithoutFigure(self, run, cause):
        self.assertEqual(run.figures, {}, run.tail())
        self.assertEqual(run.unparsed, [], run.tail())
        self.assertFalse(run.clean, run.tail())
        self.assertIn(cause, "\n".join(run.errors))

    def test_steady_without_task_power(self):
        self.assertFailedWithoutFigure(self.simulate("steady_no_task.sp"), "task_power")

    def test_decode_without_modenet(self):
        run = self.simulate("decode.sp", netlist="* no modenet in this deck", instance="", rail_points="", **ALL_MODES)
        self.assertFailedWithoutFigure(run, "modenet")


if __name__ == "__main__":
    unittest.main()
