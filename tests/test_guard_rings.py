"""Tests of the guard-ring check, on damaged copies of the built power cells."""

import contextlib
import io
import os
import re
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rules"))
import guard_rings  # noqa: E402

NMOS = os.path.join(ROOT, "build", "gds", "rect4_mn.gds")
PMOS = os.path.join(ROOT, "build", "gds", "rect4_mp.gds")
MODENET = os.path.join(ROOT, "build", "gds", "modenet.gds")
TOP = os.path.join(ROOT, "build", "gds", "rect4.gds")
MODENET_ARGS = ("--min-finger", "0", "--supply", "VOUT", "--supply", "VHP", "--supply", "VHN")
TAP, NWELL, NSDM, PSDM = (65, 44), (64, 20), (93, 44), (94, 20)

# difftap.3 is 0.27 um, so a gap of 0.28 um is a legal break in the ring
GAP_UM = 0.28


def run(*args):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = guard_rings.main(list(args))
    return status, output.getvalue()


class Damaged:
    """A copy of a built cell, changed by the test and written to a temporary file."""

    def __init__(self, test, source):
        self.layout = db.Layout()
        self.layout.read(source)
        self.cell = self.layout.top_cell()
        self.folder = tempfile.TemporaryDirectory()
        test.addCleanup(self.folder.cleanup)
        self.path = os.path.join(self.folder.name, os.path.basename(source))

    def index(self, layer):
        return self.layout.layer(*layer)

    def region(self, layer):
        return db.Region(self.cell.shapes(self.index(layer))).merged()

    def replace(self, layer, region):
        shapes = self.cell.shapes(self.index(layer))
        shapes.clear()
        shapes.insert(region)

    def save(self):
        self.layout.write(self.path)
        return self.path


def um(layout, value):
    return int(round(value / layout.dbu))


class CleanCells(unittest.TestCase):
    def test_built_cells_pass(self):
        status, output = run(NMOS, PMOS)
        self.assertEqual(status, 0, output)
        self.assertIn("p+ ring on VSS", output)
        self.assertIn("n+ ring on VOUT, p+ ring on VSS", output)


class BrokenRings(unittest.TestCase):
    def test_outer_ring_deleted(self):
        cell = Damaged(self, PMOS)
        inner_taps = cell.region(TAP) & cell.region(NWELL)
        cell.replace(TAP, inner_taps)
        status, output = run(cell.save())
        self.assertEqual(status, 1, output)
        self.assertIn("no closed p+ tap ring outside the n-well", output)

    def gap_in_left_side(self, source, ring_index):
        cell = Damaged(self, source)
        taps = cell.region(TAP)
        rings = sorted(taps.each(), key=lambda polygon: polygon.bbox().width())
        box = rings[ring_index].bbox()
        gap = um(cell.layout, GAP_UM)
        middle = box.center().y
        cut = db.Box(box.left - 10, middle - gap // 2, box.left + um(cell.layout, 1.0), middle + gap - gap // 2)
        cell.replace(TAP, taps - db.Region(cut))
        return run(cell.save())

    def test_gap_just_over_spacing_in_nmos_ring(self):
        status, output = self.gap_in_left_side(NMOS, 0)
        self.assertEqual(status, 1, output)
        self.assertIn("no closed p+ tap ring around the NMOS", output)

    def test_gap_just_over_spacing_in_pmos_outer_ring(self):
        status, output = self.gap_in_left_side(PMOS, 1)
        self.assertEqual(status, 1, output)
        self.assertIn("no closed p+ tap ring outside the n-well", output)

    def test_gap_just_over_spacing_in_pmos_inner_ring(self):
        status, output = self.gap_in_left_side(PMOS, 0)
        self.assertEqual(status, 1, output)
        self.assertIn("no closed n+ tap ring around the PMOS", output)

    def test_wrong_tap_type(self):
        # The NMOS ring drawn as n+ tap: swap its select layer
        cell = Damaged(self, NMOS)
        ring_select = cell.region(PSDM)
        cell.replace(PSDM, db.Region())
        cell.replace(NSDM, cell.region(NSDM) + ring_select)
        status, output = run(cell.save())
        self.assertEqual(status, 1, output)
        self.assertIn("no closed p+ tap ring around the NMOS", output)

    def test_ring_on_wrong_net(self):
        cell = Damaged(self, NMOS)
        for layer_index in cell.layout.layer_indexes():
            for shape in cell.cell.shapes(layer_index).each():
                if shape.is_text() and shape.text_string == "VSS":
                    shape.text_string = "VDD"
        status, output = run(cell.save())
        self.assertEqual(status, 1, output)
        self.assertIn("not VSS", output)


class WellNets(unittest.TestCase):
    def relabel(self, old, new, keep=False):
        cell = Damaged(self, PMOS)
        for layer_index in cell.layout.layer_indexes():
            for shape in list(cell.cell.shapes(layer_index).each()):
                if shape.is_text() and shape.text_string == old:
                    if keep:
                        text = shape.text
                        cell.cell.shapes(layer_index).insert(db.Text(new, text.trans))
                    else:
                        shape.text_string = new
        return cell.save()

    def test_well_on_a_listed_net(self):
        status, output = run(self.relabel("VOUT", "VHP"), "--supply", "VOUT", "--supply", "VHP")
        self.assertEqual(status, 0, output)
        self.assertIn("n+ ring on VHP, p+ ring on VSS", output)

    def test_well_on_a_net_not_listed(self):
        status, output = run(PMOS, "--supply", "VHP", "--supply", "VHN")
        self.assertEqual(status, 1, output)
        self.assertIn("not on one of VHP, VHN", output)

    def test_ring_joining_two_well_nets(self):
        status, output = run(self.relabel("VOUT", "VHN", keep=True), "--supply", "VOUT", "--supply", "VHN")
        self.assertEqual(status, 1, output)
        self.assertIn("not on one of VOUT, VHN", output)


class ModeNet(unittest.TestCase):
    def test_built_cell_passes(self):
        status, output = run(MODENET, *MODENET_ARGS)
        self.assertEqual(status, 0, output)
        for net in ("VOUT", "VHP", "VHN"):
            self.assertIn(f"n+ ring on {net}, p+ ring on VSS", output)

    def test_one_wells_outer_ring_removed(self):
        cell = Damaged(self, MODENET)
        wells = sorted(cell.region(NWELL).each(), key=lambda polygon: polygon.area())
        self.assertGreaterEqual(len(wells), 3)
        well = wells[-1].bbox()

        # The p+ frame above the largest well goes, within the well's width only, so
        # the stripes beside it stay and the other wells keep closed rings
        cut = db.Region(db.Box(well.left, well.top, well.right, well.top + um(cell.layout, 2.0)))
        p_taps = cell.region(TAP) & cell.region(PSDM)
        removed = p_taps & cut
        self.assertFalse(removed.is_empty())
        cell.replace(TAP, cell.region(TAP) - removed)
        status, output = run(cell.save(), *MODENET_ARGS)
        self.assertEqual(status, 1, output)
        self.assertIn("no closed p+ tap ring outside the n-well", output)

        # Only devices of that well fail
        failed = [line for line in output.splitlines() if line.startswith("FAIL")]
        self.assertTrue(failed, output)
        inside = [line for line in failed if re.search(r"\(([\d.]+), ([\d.]+)\) um", line)]
        self.assertEqual(len(inside), len(failed), output)
        for line in inside:
            x, y = (float(value) for value in re.search(r"\(([\d.]+), ([\d.]+)\) um", line).groups())
            point = db.Point(um(cell.layout, x), um(cell.layout, y))
            self.assertTrue(well.contains(point), line)
        self.assertIn("n+ ring on VOUT, p+ ring on VSS", output)
        self.assertRegex(output, r"n\+ ring on VH[PN], p\+ ring on VSS")


class Top(unittest.TestCase):
    """The bridge judges every device, power cells and mode network alike."""

    def test_built_top_passes(self):
        status, output = run(TOP, *MODENET_ARGS)
        self.assertEqual(status, 0, output)
        for net in ("VOUT", "VHP", "VHN"):
            self.assertIn(f"n+ ring on {net}, p+ ring on VSS", output)

    def test_outer_ring_of_one_power_pmos_removed(self):
        cell = Damaged(self, TOP)
        wells = sorted(cell.region(NWELL).each(), key=lambda polygon: polygon.bbox().left)
        well = wells[0].bbox()

        # The leftmost well is a power PMOS, whose outer ring lies within a micrometre of it
        outer = db.Region(well.enlarged(um(cell.layout, 1.0), um(cell.layout, 1.0))) - db.Region(well)
        removed = cell.region(TAP) & cell.region(PSDM) & outer
        self.assertFalse(removed.is_empty())
        cell.replace(TAP, cell.region(TAP) - removed)
        status, output = run(cell.save(), *MODENET_ARGS)
        self.assertEqual(status, 1, output)
        self.assertIn("no closed p+ tap ring outside the n-well", output)
        failed = [line for line in output.splitlines() if line.startswith("FAIL")]
        self.assertEqual(len(failed), 1, output)
        x, y = (float(value) for value in re.search(r"\(([\d.]+), ([\d.]+)\) um", failed[0]).groups())
        self.assertTrue(well.contains(db.Point(um(cell.layout, x), um(cell.layout, y))), failed[0])


class Unjudged(unittest.TestCase):
    def test_missing_file(self):
        status, output = run(os.path.join(ROOT, "build", "gds", "no_such_cell.gds"))
        self.assertEqual(status, 2, output)
        self.assertIn("no such file", output)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(NMOS, "rb") as good:
                data = good.read()
            with open(path, "wb") as bad:
                bad.write(data[:40] + b"\xff" * 64 + data[200:])
            status, output = run(path)
        self.assertEqual(status, 2, output)

    def test_no_power_device(self):
        cell = Damaged(self, NMOS)
        cell.replace((66, 20), db.Region())
        status, output = run(cell.save())
        self.assertEqual(status, 2, output)
        self.assertIn("no power device", output)

    def test_finger_width_limit(self):
        # A limit just above the built fingers finds no power device
        with open(os.path.join(ROOT, "cells", "rect4_mn.spice")) as source:
            width = re.search(r" fingers of ([0-9.]+) um ", source.readline()).group(1)
        self.assertEqual(run("--min-finger", width, NMOS)[0], 0)
        self.assertEqual(run("--min-finger", f"{float(width) + 0.005:.3f}", NMOS)[0], 2)


if __name__ == "__main__":
    unittest.main()
