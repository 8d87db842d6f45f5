"""Tests of the judgement and the log reading of the extraction comparison."""

import importlib.machinery
import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "benches", "compare", "run")
loader = importlib.machinery.SourceFileLoader("compare_run", PATH)
spec = importlib.util.spec_from_loader("compare_run", loader)
compare = importlib.util.module_from_spec(spec)
loader.exec_module(compare)

FULL = {"pce": 60.0, "p_in_mw": 1.0, "t90_us": 100.0}


def verdicts(view):
    return {line[0]: line[5] for line in compare.judge(FULL, view)}


class Judge(unittest.TestCase):
    def test_inside_every_tolerance_passes(self):
        view = {"pce": 60.19, "p_in_mw": 0.991, "t90_us": 104.9}
        self.assertEqual(verdicts(view), {"pce": True, "p_in_mw": True, "t90_us": True})

    def test_pce_just_past_its_tolerance_fails_either_way(self):
        self.assertFalse(verdicts({"pce": 60.21, "p_in_mw": 1.0, "t90_us": 100.0})["pce"])
        self.assertFalse(verdicts({"pce": 59.79, "p_in_mw": 1.0, "t90_us": 100.0})["pce"])

    def test_input_power_just_past_its_tolerance_fails_either_way(self):
        self.assertFalse(verdicts({"pce": 60.0, "p_in_mw": 1.0101, "t90_us": 100.0})["p_in_mw"])
        self.assertFalse(verdicts({"pce": 60.0, "p_in_mw": 0.9899, "t90_us": 100.0})["p_in_mw"])

    def test_t90_just_past_its_tolerance_fails_either_way(self):
        self.assertFalse(verdicts({"pce": 60.0, "p_in_mw": 1.0, "t90_us": 105.1})["t90_us"])
        self.assertFalse(verdicts({"pce": 60.0, "p_in_mw": 1.0, "t90_us": 94.9})["t90_us"])

    def test_differences_keep_their_sign(self):
        lines = {line[0]: line[3] for line in compare.judge(FULL, {"pce": 59.9, "p_in_mw": 1.005, "t90_us": 98.0})}
        self.assertAlmostEqual(lines["pce"], -0.1)
        self.assertAlmostEqual(lines["p_in_mw"], 0.005)
        self.assertAlmostEqual(lines["t90_us"], -0.02)

    def test_zero_full_figure_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.judge(dict(FULL, t90_us=0.0), FULL)


class JudgeDraw(unittest.TestCase):
    FULL = {"i_mode_ua": 0.70, "decode_errors": 0.0}

    def verdicts(self, view):
        return {line[0]: line[5] for line in compare.judge_draw(self.FULL, view)}

    def test_inside_the_tolerance_passes(self):
        self.assertEqual(self.verdicts({"i_mode_ua": 0.734, "decode_errors": 0.0}), {"i_mode_ua": True, "decode_errors": True})

    def test_draw_just_past_its_tolerance_fails_either_way(self):
        self.assertFalse(self.verdicts({"i_mode_ua": 0.7357, "decode_errors": 0.0})["i_mode_ua"])
        self.assertFalse(self.verdicts({"i_mode_ua": 0.6643, "decode_errors": 0.0})["i_mode_ua"])

    def test_other_decode_count_fails_either_way(self):
        self.assertFalse(self.verdicts({"i_mode_ua": 0.70, "decode_errors": 1.0})["decode_errors"])
        full = {"i_mode_ua": 0.70, "decode_errors": 1.0}
        lines = {line[0]: line[5] for line in compare.judge_draw(full, {"i_mode_ua": 0.70, "decode_errors": 0.0})}
        self.assertFalse(lines["decode_errors"])

    def test_zero_full_draw_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.judge_draw({"i_mode_ua": 0.0, "decode_errors": 0.0}, self.FULL)


class JudgeTop(unittest.TestCase):
    FULL = {"pce_alls_1mw": 62.0, "t90_us": 3.2}

    def verdicts(self, view, full=None):
        return {line[0]: line[5] for line in compare.judge_top(full or self.FULL, view)}

    def test_inside_every_tolerance_passes(self):
        self.assertEqual(self.verdicts({"pce_alls_1mw": 61.81, "t90_us": 3.359}), {"pce_alls_1mw": True, "t90_us": True})

    def test_pce_just_past_its_tolerance_fails_either_way(self):
        self.assertFalse(self.verdicts({"pce_alls_1mw": 62.21, "t90_us": 3.2})["pce_alls_1mw"])
        self.assertFalse(self.verdicts({"pce_alls_1mw": 61.79, "t90_us": 3.2})["pce_alls_1mw"])

    def test_t90_just_past_its_tolerance_fails_either_way(self):
        self.assertFalse(self.verdicts({"pce_alls_1mw": 62.0, "t90_us": 3.361})["t90_us"])
        self.assertFalse(self.verdicts({"pce_alls_1mw": 62.0, "t90_us": 3.039})["t90_us"])

    def test_corner_without_startup_judges_pce_alone(self):
        self.assertEqual(self.verdicts({"pce_alls_1mw": 62.1}, {"pce_alls_1mw": 62.0}), {"pce_alls_1mw": True})

    def test_startup_on_one_view_only_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.judge_top(self.FULL, {"pce_alls_1mw": 62.0})
        with self.assertRaises(compare.CompareError):
            compare.judge_top({"pce_alls_1mw": 62.0}, self.FULL)

    def test_zero_full_t90_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.judge_top({"pce_alls_1mw": 62.0, "t90_us": 0.0}, self.FULL)


class Figures(unittest.TestCase):
    LOG = "Circuit: rect4\npce = 61.5\np_in_mw = 0.98\nsome other line\n"

    def test_reads_named_figures(self):
        self.assertEqual(compare.figures_of(self.LOG, ("pce", "p_in_mw")), {"pce": 61.5, "p_in_mw": 0.98})

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "no t90_us"):
            compare.figures_of(self.LOG, ("pce", "t90_us"))

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "not a number"):
            compare.figures_of(self.LOG.replace("61.5", "61,5"), ("pce",))
        with self.assertRaisesRegex(compare.CompareError, "not finite"):
            compare.figures_of(self.LOG.replace("61.5", "nan"), ("pce",))

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(compare.CompareError, "twice"):
            compare.figures_of(self.LOG + "pce = 62\n", ("pce",))


if __name__ == "__main__":
    unittest.main()
