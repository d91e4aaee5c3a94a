# Reading of the linearity bench's logs and curves

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import linearity_report as report  # noqa: E402

LOG = """linearity: 9101 points
worst DNL +0.0271 LSB at code 259, channel 0, capacitor A, frame 1
worst INL against the end points -0.1254 LSB at code 550, channel 2, capacitor B, frame 4
dnl_peak_lsb = 0.02707
inl_peak_lsb = -0.12540
inl_bestfit_peak_lsb = -0.08594
kick_lsb = 0.00663
"""


def curves(rows):
    return "frame,channel,capacitor,code,level_v,output_v,inl_lsb,inl_best_fit_lsb,dnl_lsb\n" + "".join(
        f"{f},{ch},A,{code},0.35,0.35,{inl},0,{dnl}\n" for f, ch, code, inl, dnl in rows)


class PostLog(unittest.TestCase):
    def test_figures_and_places_are_read(self):
        print("post log: figures and the worst places")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "post.log").write_text(LOG)
            figures, worst = report.post_log(Path(folder))
            self.assertEqual(figures["inl_peak_lsb"], -0.1254)
            self.assertEqual(worst["INL against the end points"], "code 550, channel 2, B, frame 4")
            self.assertEqual(worst["DNL"], "code 259, channel 0, A, frame 1")

    def test_a_missing_log_or_figure_fails(self):
        print("post log: missing, and without inl_peak_lsb")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "is missing"):
                report.post_log(Path(folder))
            (Path(folder) / "post.log").write_text(LOG.replace("inl_peak_lsb = -0.12540\n", ""))
            with self.assertRaisesRegex(ValueError, "lacks inl_peak_lsb"):
                report.post_log(Path(folder))


class Envelope(unittest.TestCase):
    def test_least_and_greatest_over_curves_in_either_order(self):
        print("envelope: two curves of three codes, in both orders")
        rows = [(1, 0, 0, 0.0, 0.0), (1, 0, 1, 0.2, -0.1), (1, 0, 2, 0.0, 0.3),
                (2, 1, 0, 0.0, 0.0), (2, 1, 1, -0.4, 0.1), (2, 1, 2, 0.0, -0.2)]
        for order in [rows, rows[3:] + rows[:3]]:
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "linearity_curves.csv"
                path.write_text(curves(order))
                result = report.envelope(path)
                self.assertEqual(result["inl"], ([0.0, -0.4, 0.0], [0.0, 0.2, 0.0]))
                self.assertEqual(result["dnl"], ([0.0, -0.1, -0.2], [0.0, 0.1, 0.3]))

    def test_garbled_or_gapped_curves_fail(self):
        print("envelope: a spoilt number, a missing column and a missing code")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "linearity_curves.csv"
            path.write_text(curves([(1, 0, 0, 0.0, 0.0), (1, 0, 1, "x", 0.1)]))
            with self.assertRaisesRegex(ValueError, "line 3 is not"):
                report.envelope(path)
            path.write_text("frame,channel,code,inl_lsb\n1,0,0,0.0\n")
            with self.assertRaisesRegex(ValueError, "does not have the columns"):
                report.envelope(path)
            path.write_text(curves([(1, 0, 0, 0.0, 0.0), (1, 0, 2, 0.1, 0.1)]))
            with self.assertRaisesRegex(ValueError, "every code"):
                report.envelope(path)


class Simplify(unittest.TestCase):
    def test_straight_points_go_and_a_corner_stays(self):
        print("simplify: a straight run and one corner")
        points = [(x, 0.0) for x in range(10)] + [(10, 5.0)] + [(x, 0.0) for x in range(11, 20)]
        kept = report.simplify(points, 0.25)
        self.assertEqual(kept, [(0, 0.0), (9, 0.0), (10, 5.0), (11, 0.0), (19, 0.0)])


if __name__ == "__main__":
    unittest.main()
