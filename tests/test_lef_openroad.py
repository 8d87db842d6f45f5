"""Tests of the OpenROAD read of the LEF views."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "rules"))
import lef_openroad  # noqa: E402

VIEWS = [os.path.join(ROOT, "views", name) for name in ("rect4_mn.lef", "rect4_mp.lef")]
SEMICOLON = os.path.join(ROOT, "tests", "cases", "rect4_mn_macro_semicolon.lef")


def run(*args):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = lef_openroad.main(list(args))
    return status, output.getvalue()


class ReadLef(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        return path

    def test_committed_views_pass(self):
        status, output = run(*VIEWS)
        self.assertEqual(status, 0, output)
        self.assertEqual(output.count("pass "), 2, output)

    def test_macro_line_with_semicolon_fails(self):
        status, output = run(SEMICOLON)
        self.assertEqual(status, 1, output)
        self.assertIn("LEFPARS-1", output)

    def test_one_bad_view_among_good_ones_fails(self):
        status, output = run(VIEWS[0], SEMICOLON)
        self.assertEqual(status, 1, output)
        self.assertIn("pass ", output)

    def test_cut_view_fails(self):
        with open(VIEWS[0], encoding="utf-8") as handle:
            text = handle.read()
        status, output = run(self.write("cut.lef", text[: len(text) // 2]))
        self.assertEqual(status, 1, output)

    def test_view_without_macro_fails(self):
        status, output = run(self.write("empty.lef", 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nEND LIBRARY\n'))
        self.assertEqual(status, 1, output)
        self.assertIn("no MACRO", output)

    def test_missing_view_cannot_be_judged(self):
        status, output = run(os.path.join(self.folder.name, "none.lef"))
        self.assertEqual(status, 2, output)

    def test_missing_kit_cannot_be_judged(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": self.folder.name}):
            status, output = run(*VIEWS)
        self.assertEqual(status, 2, output)
        with mock.patch.dict(os.environ):
            os.environ.pop("PDK_ROOT", None)
            status, output = run(*VIEWS)
        self.assertEqual(status, 2, output)

    def test_missing_openroad_cannot_be_judged(self):
        with mock.patch.dict(os.environ, {"PATH": self.folder.name}):
            status, output = run(*VIEWS)
        self.assertEqual(status, 2, output)


class Judge(unittest.TestCase):
    CLEAN = "[INFO ODB-0227] LEF file: /x/a.lef, created 1 library cells\n"

    def test_clean_log_passes(self):
        self.assertEqual(lef_openroad.judge("a.lef", 0, self.CLEAN, 1), [])

    def test_warning_fails(self):
        log = self.CLEAN + "[WARNING ODB-0177] error: undefined layer (met9) referenced\n"
        self.assertEqual(len(lef_openroad.judge("a.lef", 0, log, 1)), 1)

    def test_cell_count_must_match_the_macros(self):
        self.assertEqual(len(lef_openroad.judge("a.lef", 0, self.CLEAN, 2)), 1)
        log = "[INFO ODB-0227] LEF file: /x/a.lef, created 2 library cells\n"
        self.assertEqual(len(lef_openroad.judge("a.lef", 0, log, 1)), 1)

    def test_cells_of_another_file_do_not_count(self):
        log = "[INFO ODB-0227] LEF file: /x/tech.tlef, created 1 library cells\n"
        self.assertNotEqual(lef_openroad.judge("a.lef", 0, log, 1), [])

    def test_exit_status_counts(self):
        self.assertEqual(len(lef_openroad.judge("a.lef", 1, self.CLEAN, 1)), 1)


if __name__ == "__main__":
    unittest.main()
