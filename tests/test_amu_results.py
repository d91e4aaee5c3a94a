# Reading of the AMU bench logs

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import amu_results as results  # noqa: E402


class Figures(unittest.TestCase):
    def test_names_and_numbers_are_read_and_the_last_counts(self):
        print("figures: two lines of one name and a line of words")
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("amu_current_ua = 40.1\nnote: amu_current_ua is the mean\namu_current_ua   =  4.2e1\nerror_lsb = nan\n")
            self.assertEqual(results.figures_of(log), {"amu_current_ua": 42.0})

    def test_a_corner_without_its_log_has_no_value(self):
        print("table: one corner's log is missing")
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            for corner in results.CORNERS[1:]:
                (runs / "supply" / corner).mkdir(parents=True)
                (runs / "supply" / corner / "run.log").write_text("amu_current_ua = 40.0\n")
            lines, missing = results.table(runs, "supply", [("amu_current_ua", "Supply (uA)", 2)])
            self.assertEqual(missing, ["supply.amu_current_ua at tt"])
            self.assertIn("| tt | no value |", lines)
            self.assertIn("| fs_cold_lv | 40.00 |", lines)


class Samples(unittest.TestCase):
    def test_statistics_of_the_samples_and_a_missing_one(self):
        print("samples: three seeds, then one without its figure")
        with tempfile.TemporaryDirectory() as folder:
            runs = Path(folder)
            for seed, value in [(1, 1.0), (2, -1.0), (10, 3.0)]:
                (runs / "offset" / f"tt_sample_{seed}").mkdir(parents=True)
                (runs / "offset" / f"tt_sample_{seed}" / "run.log").write_text(f"channel_offset_mv = {value}\n")
            values = results.samples(runs, "offset", "channel_offset_mv")
            self.assertEqual(values, [1.0, -1.0, 3.0])
            mean, sigma = results.statistics(values)
            self.assertAlmostEqual(mean, 1.0)
            self.assertAlmostEqual(sigma, 2.0)
            (runs / "offset" / "tt_sample_10" / "run.log").write_text("error\n")
            self.assertIsNone(results.samples(runs, "offset", "channel_offset_mv"))


class Reference(unittest.TestCase):
    def test_schematic_column_beside_each_figure(self):
        print("table: extracted and schematic runs, the schematic's tt log missing")
        with tempfile.TemporaryDirectory() as folder:
            runs, reference = Path(folder) / "x", Path(folder) / "s"
            for corner in results.CORNERS:
                for root, value in [(runs, 44.0), (reference, 41.0)]:
                    if root == reference and corner == "tt":
                        continue
                    (root / "supply" / corner).mkdir(parents=True)
                    (root / "supply" / corner / "run.log").write_text(f"amu_current_ua = {value}\n")
            lines, missing = results.table(runs, "supply", [("amu_current_ua", "Supply (uA)", 1)], reference)
            self.assertEqual(lines[0], "| Corner | Supply (uA) | Supply (uA) schematic |")
            self.assertIn("| ss_cold_lv | 44.0 | 41.0 |", lines)
            self.assertEqual(missing, ["supply.amu_current_ua schematic at tt"])


if __name__ == "__main__":
    unittest.main()
