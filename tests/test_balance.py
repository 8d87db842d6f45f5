"""Tests of the balance bench, benches/balance/balance.py.

The netlist reader is tested on the committed cells and on broken netlists. The power
sums are tested at a DC point of the committed cells, where the transistors take all
that the sources give, and through the whole bench on a resistive stand-in for rect4
whose every power follows from a hand calculation.
"""

import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = os.path.join(ROOT, "cells")
BENCH = os.path.join(ROOT, "benches", "balance", "balance.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech")
LIBRARY = os.path.join(KIT, "combined", "sky130.lib.spice")

sys.path.insert(0, os.path.dirname(BENCH))
import balance  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CELL_ORDER = ("rect4_mn", "rect4_mp", "modenet", "rect4")

# The stand-in: 500 Ohm across the RF pins and 1 mA into the 1 kOhm load
RF_LOAD = 500.0
OUTPUT_CURRENT = 1e-3
LOAD = 1000.0


def committed_cells(folder):
    """The four committed cells in one file, as signoff hands them to the bench."""
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as target:
        for cell in CELL_ORDER:
            with open(os.path.join(CELLS, f"{cell}.spice")) as source:
                target.write(source.read() + "\n")
    return path


def x_lines(path):
    """The words of every X line of a netlist, in lower case."""
    lines = []
    with open(path) as source:
        for line in source:
            words = line.lower().split()
            if words and words[0].startswith("x"):
                lines.append(words)
    return lines


def run_bench(netlist):
    """The bench's exit status, output and figures on a netlist without kit devices."""
    with tempfile.TemporaryDirectory() as folder:
        header = os.path.join(folder, "header.spice")
        with open(header, "w") as target:
            target.write("* no models\n")
        run_folder = os.path.join(folder, "run")
        environment = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=run_folder)
        process = subprocess.run(
            [sys.executable, BENCH],
            cwd=ROOT,
            env=environment,
            stdout=subprocess.PIPE,
            stderr=subprocess.PIPE,
            text=True,
        )
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return process, figures


def committed_fingers(cell):
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as source:
        first = source.readline()
    match = re.search(r" (\d+) fingers of ", first)
    if not match:
        raise ValueError(f"cells/{cell}.spice does not give its finger count on its first line")
    return int(match.group(1))


class NetlistReader(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def netlist(self, text):
        path = os.path.join(self.folder.name, "netlist.spice")
        with open(path, "w") as target:
            target.write(text)
        return path

    def test_committed_cells(self):
        block = balance.flatten(balance.read_netlist(committed_cells(self.folder.name)))
        devices = {transistor.path: transistor for transistor in block.transistors}
        self.assertEqual(len(devices), len(block.transistors), "transistor paths are not unique")

        # Finger counts as the committed power cells give them in their first line
        nmos = committed_fingers("rect4_mn")
        pmos = committed_fingers("rect4_mp")
        fingers = [path for path in devices if re.match(r"^xm[1-4]\.xf\d+$", path)]
        self.assertEqual(len(fingers), 2 * (nmos + pmos))
        self.assertEqual(devices["xm1.xf1"].nets, ("rfp", "g1", "vss", "vss"))
        self.assertEqual(devices[f"xm2.xf{nmos}"].nets, ("rfn", "g2", "vss", "vss"))
        self.assertEqual(devices[f"xm3.xf{pmos}"].nets, ("rfp", "g3", "vout", "vout"))
        self.assertEqual(devices["xm4.xf1"].nets, ("rfn", "g4", "vout", "vout"))
        self.assertNotIn(f"xm3.xf{pmos + 1}", devices)
        self.assertEqual(devices["xm1.xf1"].model, "sky130_fd_pr__nfet_01v8_lvt")
        self.assertEqual(devices[f"xm4.xf{pmos}"].model, "sky130_fd_pr__pfet_01v8_lvt")

        # Every modenet transistor, its nets taken through the XMN line of rect4
        modenet = os.path.join(CELLS, "modenet.spice")
        with open(modenet) as source:
            ports = next(line.lower().split()[2:] for line in source if line.lower().startswith(".subckt"))
        instance = next(words for words in x_lines(os.path.join(CELLS, "rect4.spice")) if words[-1] == "modenet")
        binding = dict(zip(ports, instance[1:-1]))
        expected = {
            f"{instance[0]}.{words[0]}": tuple(binding.get(node, f"{instance[0]}.{node}") for node in words[1:5])
            for words in x_lines(modenet)
        }
        self.assertGreater(len(expected), 0)
        found = {path: devices[path].nets for path in devices if path.startswith(f"{instance[0]}.")}
        self.assertEqual(found, expected)
        self.assertEqual(len(block.transistors), 40 + len(expected))
        self.assertEqual(devices["xmn.xs1n"].nets, ("g1", "xmn.ng1", "rfn", "vss"))

    def test_missing_file(self):
        with self.assertRaisesRegex(balance.NetlistError, "cannot read"):
            balance.read_netlist(os.path.join(self.folder.name, "nowhere.spice"))

    def test_instance_of_an_unknown_subckt(self):
        subckts = balance.read_netlist(os.path.join(CASES, "balance_unknown_subckt.spice"))
        with self.assertRaisesRegex(balance.NetlistError, "rect4_mn, a subckt that does not exist"):
            balance.flatten(subckts)

    def test_subckt_without_ends(self):
        with self.assertRaisesRegex(balance.NetlistError, "has no .ends"):
            balance.read_netlist(os.path.join(CASES, "balance_no_ends.spice"))

    def test_lines_we_do_not_handle(self):
        for line in ("M1 RFP G1 VSS VSS nmos", ".param w=1", "D1 RFP VOUT diode"):
            with self.subTest(line=line):
                path = self.netlist(f".subckt rect4 RFP RFN VOUT VSS DN DP\n{line}\n.ends rect4\n")
                with self.assertRaises(balance.NetlistError):
                    balance.read_netlist(path)

    def test_kit_name_of_an_unknown_kit(self):
        path = self.netlist(
            ".subckt rect4 RFP RFN VOUT VSS DN DP\nXM1 RFP G1 VSS VSS nokit__nfet_01v8 l=0.35 w=20\n.ends rect4\n"
        )
        with self.assertRaisesRegex(balance.NetlistError, "does not exist"):
            balance.flatten(balance.read_netlist(path))

    def test_no_rect4(self):
        path = self.netlist(".subckt other A B\nR1 A B 1k\n.ends other\n")
        with self.assertRaisesRegex(balance.NetlistError, "no .subckt rect4"):
            balance.flatten(balance.read_netlist(path))


class BenchFailures(unittest.TestCase):
    def assertFailedWithoutFigure(self, netlist, cause):
        process, figures = run_bench(netlist)
        self.assertNotEqual(process.returncode, 0, process.stderr)
        self.assertEqual(figures, {}, process.stdout)
        self.assertIn(cause, process.stderr)

    def test_missing_netlist(self):
        self.assertFailedWithoutFigure(os.path.join(CASES, "balance_nowhere.spice"), "cannot read netlist")

    def test_garbled_netlist(self):
        self.assertFailedWithoutFigure(os.path.join(CASES, "balance_unknown_subckt.spice"), "does not exist")


class DevicePower(unittest.TestCase):
    def test_metered_transistors_at_a_dc_point(self):
        # At DC no capacitor carries current, so the transistors take what the five sources give
        self.assertTrue(os.path.isfile(LIBRARY), f"missing kit file {LIBRARY}")
        with tempfile.TemporaryDirectory() as folder:
            block = balance.flatten(balance.read_netlist(committed_cells(folder)))
            instrument = balance.Instrument(block, *balance.fixture_binding())
            for transistor in block.transistors:
                for net in transistor.nets:
                    self.assertTrue(net in instrument.metered or net == "vss", f"{transistor.path} on {net}")
            flat = os.path.join(folder, "flat.spice")
            with open(flat, "w") as target:
                target.write(instrument.netlist())
            deck = [
                "balance test: transistor power at a DC point",
                f".lib {LIBRARY} tt",
                ".temp 27",
                f".include {flat}",
                "Xdut RFP RFN VOUT 0 DN DP rect4",
                "VRFP RFP 0 0.6",
                "VRFN RFN 0 -0.4",
                "VVOUT VOUT 0 1.0",
                "VDN DN 0 0",
                "VDP DP 0 1.0",
                ".control",
                "set num_threads=1",
                "set numdgt=12",
                "op",
                *instrument.device_sum(),
                "let p_sources = -v(rfp) * i(vrfp) - v(rfn) * i(vrfn) - v(vout) * i(vvout) - v(dp) * i(vdp)",
                "print p_devices",
                "print p_sources",
                ".endc",
                ".end",
            ]
            with open(os.path.join(folder, "dc.sp"), "w") as target:
                target.write("\n".join(deck) + "\n")
            process = subprocess.run(
                ["ngspice", "-b", "dc.sp"],
                cwd=folder,
                env=dict(os.environ, OMP_NUM_THREADS="1"),
                stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT,
                text=True,
                errors="replace",
            )
        printed = dict(FIGURE.match(line.strip()).groups() for line in process.stdout.splitlines() if FIGURE.match(line.strip()))
        errors = [line for line in process.stdout.splitlines() if line.startswith("Error")]
        self.assertEqual((process.returncode, errors), (0, []), process.stdout[-3000:])
        devices, sources = float(printed["p_devices"]), float(printed["p_sources"])

        # With DN low, G2 follows RFP, so M2 conducts from VSS into RFN and takes milliwatts
        self.assertGreater(sources, 1e-4)
        self.assertLess(abs(devices / sources - 1), 1e-6, f"devices {devices}, sources {sources}")


class BalanceArithmetic(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.process, cls.figures = run_bench(os.path.join(CASES, "balance_resistive.spice"))

    def figure(self, name):
        self.assertEqual(self.process.returncode, 0, self.process.stderr)
        self.assertIn(name, self.figures, self.process.stdout + self.process.stderr)
        return self.figures[name]

    def assertRelative(self, value, expected, tolerance, what):
        self.assertLess(abs(value / expected - 1), tolerance, f"{what} = {value:.6g}, expected {expected:.6g}")

    def test_resistive_stand_in(self):
        for point, target in (("0p5mw", 0.5e-3), ("2mw", 2e-3)):
            with self.subTest(point=point):
                amplitude = self.figure(f"amp_{point}")
                p_in = self.figure(f"p_in_{point}_uw") * 1e-6
                p_out = self.figure(f"p_out_{point}_uw") * 1e-6
                p_resistors = self.figure(f"p_resistors_{point}_uw") * 1e-6
                vout = self.figure(f"vout_{point}")

                # The four 125 Ohm resistors take the whole input, A^2 / (2 * 500 Ohm)
                hand = amplitude**2 / (2 * RF_LOAD)
                self.assertRelative(p_resistors, hand, 0.005, "p_resistors")
                self.assertGreater(abs(-p_resistors / hand - 1), 0.005, "a flipped sign would pass")
                self.assertRelative(p_in, hand, 0.005, "p_in")
                self.assertRelative(p_in, target, 0.005, "p_in against the target")
                self.assertRelative(p_out, (OUTPUT_CURRENT * LOAD) ** 2 / LOAD, 0.005, "p_out")
                self.assertEqual(self.figure(f"p_devices_{point}_uw"), 0)
                self.assertLess(abs(self.figure(f"p_mode_{point}_uw")), 1e-3)

                # The current source inside the stand-in gives 1 mA at VOUT, which the bench
                # does not count, so the test adds its power to close the balance
                source = OUTPUT_CURRENT * vout
                self.assertLess(abs(p_resistors + p_out - p_in - source) / p_in, 0.005)
                self.assertAlmostEqual(self.figure(f"err_{point}_pct"), 100 * p_out / hand, delta=1.0)

    def test_err_figures_follow_the_input_power(self):
        # 1 mW out against 0.5 and 2 mW in
        self.assertAlmostEqual(self.figure("err_0p5mw_pct"), 200, delta=1.0)
        self.assertAlmostEqual(self.figure("err_2mw_pct"), 50, delta=0.25)


class BestMode(unittest.TestCase):
    def test_larger_pce_first(self):
        self.assertEqual(balance.best_mode([("alls", 1, 0.60), ("nspd", 1, 0.55)]), "alls")

    def test_larger_pce_second(self):
        self.assertEqual(balance.best_mode([("alls", 1, 0.55), ("nspd", 1, 0.60)]), "nspd")

    def test_mode_without_steady_state_is_passed_over(self):
        results = [("alls", 1, 0.50), ("nspd", 0, 0.0), ("ndps", 0, 0.0), ("alld", 1, 0.44)]
        self.assertEqual(balance.best_mode(results), "alls")
        results = [("alls", 0, 0.0), ("nspd", 1, 0.63), ("ndps", 1, 0.60), ("alld", 1, 0.44)]
        self.assertEqual(balance.best_mode(results), "nspd")

    def test_no_mode(self):
        self.assertIsNone(balance.best_mode([("alls", 0, 0.0), ("nspd", 0, 0.0)]))

    def test_error_by_hand(self):
        parts = {"p_in": 500e-6, "p_mode": 1e-6, "p_devices": 150e-6, "p_resistors": 2e-6, "p_out": 340e-6}
        # 150 + 2 + 340 - 500 - 1 = -9 uW
        self.assertAlmostEqual(balance.balance_error_pct(parts), 1.8, places=9)
        doubled = dict(parts, p_devices=2 * parts["p_devices"])
        self.assertAlmostEqual(balance.balance_error_pct(doubled), 28.2, places=9)


if __name__ == "__main__":
    unittest.main()
