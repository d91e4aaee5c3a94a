# Judging of the AMU crossings

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import amu_crossings as crossings  # noqa: E402

MAX_ROW = {"name": "settling", "figure": "settling.error_lsb", "max": 0.5, "unit": "LSB"}
MIN_ROW = {"name": "hold_phase_margin", "figure": "amu_loop.phase_margin_deg", "min": 60, "unit": "degree"}


def corners(*names):
    return [{"name": name} for name in names]


class Judge(unittest.TestCase):
    def test_just_past_a_max_fails(self):
        print("judge: 0.50001 LSB against at most 0.5")
        values = {("settling", "a"): 0.5, ("settling", "b"): 0.50001}
        failing, empty, _ = crossings.judge(MAX_ROW, values, corners("a", "b"))
        self.assertEqual(failing, ["b"])
        self.assertEqual(empty, [])

    def test_just_past_a_min_fails(self):
        print("judge: 59.999 degrees against at least 60")
        values = {("hold_phase_margin", "a"): 60.0, ("hold_phase_margin", "b"): 59.999}
        failing, _, _ = crossings.judge(MIN_ROW, values, corners("a", "b"))
        self.assertEqual(failing, ["b"])

    def test_worst_in_either_order(self):
        print("judge: worst of two crossings, both orders")
        for names in (["a", "b"], ["b", "a"]):
            values = {("settling", name): 0.3 if name == "b" else 0.1 for name in names}
            *_, worst = crossings.judge(MAX_ROW, values, corners(*names))
            self.assertEqual(worst[0], "b")
            values = {("hold_phase_margin", name): 61.0 if name == "b" else 70.0 for name in names}
            *_, worst = crossings.judge(MIN_ROW, values, corners(*names))
            self.assertEqual(worst[0], "b")

    def test_crossing_without_a_value_is_no_pass(self):
        print("judge: a crossing without a value")
        failing, empty, _ = crossings.judge(MAX_ROW, {("settling", "a"): 0.1}, corners("a", "b"))
        self.assertEqual((failing, empty), ([], ["b"]))


class Values(unittest.TestCase):
    def test_garbled_and_missing_files_give_no_value(self):
        print("values: a garbled row and a missing file")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,where,value,unit,netlist\nsettling,a,0.2,LSB,schematic\nsettling,b,nan?,LSB,schematic\nsettling,c,nan,LSB,schematic\n")
            values = crossings.values_of(path)
            self.assertEqual(values, {("settling", "a"): 0.2})
            self.assertEqual(crossings.values_of(Path(folder) / "absent.csv"), {})
            _, empty, _ = crossings.judge(MAX_ROW, values, corners("a", "b", "c"))
            self.assertEqual(empty, ["b", "c"])

    def test_rows_of_take_locked_and_own_rows_of_the_benches(self):
        print("rows: a locked and an own row, and one of another bench")
        project = {"spec": [MIN_ROW]}
        limits = {"spec": [MAX_ROW, {"name": "ramp_deviation", "figure": "ramp.deviation_lsb", "max": 0.25}]}
        names = [row["name"] for row in crossings.rows_of(["settling", "amu_loop"], project, limits)]
        self.assertEqual(names, ["settling", "hold_phase_margin"])

class Words(unittest.TestCase):
    def test_report_names_the_netlist_it_ran_on(self):
        print("report words: a drawn AMU is named extracted, an undrawn one schematic")
        drawn = crossings.netlist_words([{"name": "holdcaps"}, {"name": "amu", "layout": "build/gds/amu.gds", "parasitics": "rc"}])
        self.assertIn("extracted AMU slice", drawn)
        self.assertIn('"rc"', drawn)
        undrawn = crossings.netlist_words([{"name": "amu", "layout": ""}])
        self.assertIn("schematic", undrawn)

    def test_variables_reach_the_words_and_the_configuration(self):
        print("variables: parasitics named by a variable, and the [vars] table of the configuration")
        cells = [{"name": "amu", "layout": "build/gds/amu.gds", "parasitics": "$amu_parasitics"}]
        self.assertIn('"rc"', crossings.netlist_words(cells, {"amu_parasitics": "rc"}))
        text = crossings.configuration([{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27, "passives": "typ"}], cells, [], [], {"amu_parasitics": "rc"})
        self.assertIn('[vars]\namu_parasitics = "rc"', text)


if __name__ == "__main__":
    unittest.main()

