# Judging of the ramp crossings

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ramp_crossings as crossings  # noqa: E402

FIGURES = "deviation_lsb = {d}\nspan_v = 0.8\ncode0_v = 0.35\nslope_mv_per_us = 10.0\n"


def corner(name):
    return {"name": name, "process": "tt", "vdd": 1.6, "temp": -55, "passives": "low"}


def result(deviation):
    return ({"deviation_lsb": deviation, "span_v": 0.8, "code0_v": 0.35, "slope_mv_per_us": 10.0}, "")


class Judge(unittest.TestCase):
    def test_just_past_the_limit_fails(self):
        print("judge: 0.25001 LSB against 0.25")
        runs = {"a": result(0.25), "b": result(0.25001)}
        _, failing, empty, _ = crossings.judge(runs, [corner("a"), corner("b")], 0.25)
        self.assertEqual(failing, ["b"])
        self.assertEqual(empty, [])

    def test_worst_in_either_order(self):
        print("judge: worst of two crossings, both orders")
        for names in (["a", "b"], ["b", "a"]):
            runs = {name: result(0.2 if name == "b" else 0.1) for name in names}
            *_, worst = crossings.judge(runs, [corner(n) for n in names], 0.25)
            self.assertEqual(worst, "b")

    def test_run_without_a_value_is_no_pass(self):
        print("judge: a crossing without figures")
        runs = {"a": result(0.1), "b": (None, "ngspice: exit code 1")}
        measured, failing, empty, _ = crossings.judge(runs, [corner("a"), corner("b")], 0.25)
        self.assertEqual(empty, ["b"])
        self.assertNotIn("b", measured)
        self.assertEqual(failing, [])

    def test_typical_corner_is_not_a_crossing(self):
        print("judge: the typical corner stays out")
        runs = {"a": result(0.1), crossings.TYPICAL["name"]: result(0.3)}
        measured, failing, _, worst = crossings.judge(runs, [corner("a")], 0.25)
        self.assertEqual((list(measured), failing, worst), (["a"], [], "a"))


class Results(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.runs = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        (self.runs / name).mkdir()
        (self.runs / name / "post.log").write_text(text)

    def test_complete_run_gives_its_figures(self):
        print("results: a complete post.log")
        self.write("a", "ramp-line: 1024 samples\n" + FIGURES.format(d="0.16337"))
        figures, reason = crossings.result_of(corner("a"), self.runs, {"a": "deviation_lsb=0.16337, span_v=0.8"})
        self.assertEqual(reason, "")
        self.assertAlmostEqual(figures["deviation_lsb"], 0.16337)

    def test_missing_post_log_fails(self):
        print("results: no post.log")
        figures, reason = crossings.result_of(corner("a"), self.runs, {"a": "deviation_lsb=0.1"})
        self.assertIsNone(figures)
        self.assertIn("lacks", reason)

    def test_garbled_figure_fails(self):
        print("results: a figure that is not a number")
        self.write("a", FIGURES.format(d="nan-ish"))
        figures, reason = crossings.result_of(corner("a"), self.runs, {"a": "deviation_lsb=0.1"})
        self.assertIsNone(figures)
        self.assertIn("deviation_lsb", reason)

    def test_error_line_of_signoff_fails(self):
        print("results: signoff printed an error for the corner")
        self.write("a", FIGURES.format(d="0.1"))
        figures, reason = crossings.result_of(corner("a"), self.runs, {"a": "ngspice: exit code -15"})
        self.assertIsNone(figures)
        figures, _ = crossings.result_of(corner("b"), self.runs, {})
        self.assertIsNone(figures)


if __name__ == "__main__":
    unittest.main()
