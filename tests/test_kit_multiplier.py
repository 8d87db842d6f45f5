"""ngspice multiplies a kit transistor by m, which the reduced views rely on.

The merged view writes each device once with m and mult set to its count of fingers.
ngspice can drop m on a subcircuit without a word, so we check that one kit instance
with m = 3 draws what three instances draw, at a corner where the fingers leak.
"""

import os
import re
import string
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech")
LIBRARY = os.path.join(KIT, "combined", "sky130.lib.spice")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class Deck(string.Template):
    delimiter = "%"


def run(corner):
    with open(os.path.join(ROOT, "tests", "cases", "kit_multiplier.sp")) as source:
        deck = Deck(source.read()).substitute(library=LIBRARY, corner=corner)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "deck.sp")
        with open(path, "w") as target:
            target.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures


class Multiplier(unittest.TestCase):
    def test_m_draws_three_instances(self):
        status, figures = run("fs")
        self.assertEqual(status, 0)
        self.assertEqual(set(figures), {"repeated", "multiplied", "single"})
        self.assertGreater(abs(figures["single"]), 1e-9)
        self.assertAlmostEqual(figures["multiplied"] / figures["repeated"], 1.0, places=5)
        self.assertAlmostEqual(figures["repeated"] / figures["single"], 3.0, places=4)

    def test_unknown_corner_fails(self):
        status, figures = run("nokit")
        self.assertFalse(status == 0 and figures)


if __name__ == "__main__":
    unittest.main()
