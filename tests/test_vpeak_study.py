"""Tests of the device naming of the peak-voltage study."""

import importlib.machinery
import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "benches", "study", "vpeak", "run")
loader = importlib.machinery.SourceFileLoader("vpeak_study", PATH)
spec = importlib.util.spec_from_loader("vpeak_study", loader)
study = importlib.util.module_from_spec(spec)
loader.exec_module(study)

PROBES = """* device, drain, gate, source
*   XM1.XF1 RFP G1 VSS
*   XM1.XF2 RFP G1 VSS
*   XMN.XS1N G1 XMN.NG1 RFN
.control
set vpeak_save = ( v(rfp) v(xdut.g1) v(xdut.xmn.ng1) v(rfn) )
set vpeak_pairs = ( v(xdut.g1)-v(rfp) v(xdut.g1) v(rfp) v(xdut.g1)-v(xdut.xmn.ng1) v(rfn)-v(xdut.xmn.ng1) v(xdut.g1)-v(rfn) )
.endc
"""


class PairOwners(unittest.TestCase):
    def test_each_pair_names_its_devices(self):
        pairs, owners = study.pair_owners(PROBES)
        self.assertEqual(owners["v(xdut.g1)-v(rfp)"], ["XM1.XF1 gate to drain", "XM1.XF2 gate to drain"])
        self.assertEqual(owners["v(xdut.g1)"], ["XM1.XF1 gate to source", "XM1.XF2 gate to source"])
        self.assertEqual(owners["v(xdut.g1)-v(rfn)"], ["XMN.XS1N drain to source"])
        self.assertEqual(len(pairs), 6)

    def test_fingers_of_one_device_count_once(self):
        _, owners = study.pair_owners(PROBES)
        self.assertEqual(study.shown(owners["v(xdut.g1)-v(rfp)"]), "XM1 gate to drain (2 fingers)")
        self.assertEqual(study.shown(owners["v(xdut.g1)-v(rfn)"]), "XMN.XS1N drain to source")

    def test_pair_of_no_device_fails(self):
        text = PROBES.replace("v(xdut.g1)-v(rfn) )", "v(xdut.g1)-v(rfn) v(dn) )")
        with self.assertRaises(study.StudyError):
            study.pair_owners(text)

    def test_device_pair_missing_from_the_list_fails(self):
        text = PROBES.replace(" v(xdut.g1)-v(rfn) )", " )")
        with self.assertRaises(study.StudyError):
            study.pair_owners(text)

    def test_garbled_list_fails(self):
        with self.assertRaises(study.StudyError):
            study.pair_owners("* nothing here\n")

    def test_committed_probe_list_reads(self):
        with open(study.PROBES) as handle:
            pairs, owners = study.pair_owners(handle.read())
        self.assertTrue(pairs)
        self.assertTrue(all(owners[pair] for pair in pairs))

    def test_unknown_corner_fails(self):
        with self.assertRaises(study.StudyError):
            study.corner_conditions("nokit_27")
        self.assertEqual(study.corner_conditions("sf_m40"), ("sf", -40))


if __name__ == "__main__":
    unittest.main()
