import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import deadtime   # noqa: E402

CASES = ROOT / "tests" / "cases"
VCON = [0.2, 0.4, 0.5, 0.7, 0.8, 1.0]


def row(**values):
    base = {"corner": "tt", "vdd": 1.8, "temp": 27.0, "n": 4.5, "vt": 0.71, "k_ns": 35.0,
            "t_fixed_ns": 2.6, "onset_to_det_ns": 0.67, "onset_to_out_ns": 0.79,
            "out_fall_ns": 0.17, "crst_to_ready_ns": 1.24, "gate_to_ready_ns": 1.3,
            "rearm_to_ready_ns": 0.5, "held_extension_ns": 0.3, "gap_extension_ns": 0.26,
            "gap_decay_ns": 1.9}
    base.update(values)
    return base


def points(table_row):
    return [(vcon, deadtime.dead_time(vcon, table_row)) for vcon in VCON]


class EquationTest(unittest.TestCase):
    def test_known_value(self):
        # VT puts the argument at zero at 0.6 V, where ln(1 + e^0) is ln 2
        table_row = row(vt=1.2, k_ns=10.0, t_fixed_ns=2.0)
        self.assertAlmostEqual(deadtime.dead_time(0.6, table_row), 2.0 + 10.0 / math.log(2) ** 2)

    def test_rises_with_vcon(self):
        deads = [dead for _, dead in points(row())]
        self.assertEqual(deads, sorted(deads))
        self.assertGreater(deads[-1], 3 * deads[0])

    def test_fixed_dead_time(self):
        self.assertEqual(deadtime.dead_time(0.9, row(k_ns=0.0, t_fixed_ns=10.0)), 10.0)

    def test_vcon_for_inverts(self):
        table_row = row()
        vcon = deadtime.vcon_for(10.0, table_row)
        self.assertAlmostEqual(deadtime.dead_time(vcon, table_row), 10.0, places=6)

    def test_vcon_for_out_of_range(self):
        with self.assertRaises(deadtime.TableError):
            deadtime.vcon_for(1.0, row())


class FitTest(unittest.TestCase):
    def test_fits_back_known_parameters(self):
        known = row()
        result = deadtime.fit(points(known), known["vdd"], known["temp"])
        self.assertAlmostEqual(result["n"], known["n"], delta=0.02)
        self.assertAlmostEqual(result["vt"], known["vt"], delta=0.002)
        self.assertAlmostEqual(result["k_ns"], known["k_ns"], delta=0.01 * known["k_ns"])
        self.assertAlmostEqual(result["t_fixed_ns"], known["t_fixed_ns"], delta=0.01)
        self.assertLess(abs(result["worst"][1]), 1e-4)

    def test_fits_back_with_card_slope(self):
        known = row(n=deadtime.CARD_SLOPE, vt=0.53, k_ns=216.0, t_fixed_ns=1.7, temp=-20.0)
        result = deadtime.fit(points(known), known["vdd"], known["temp"],
                              slope=deadtime.CARD_SLOPE)
        self.assertEqual(result["n"], deadtime.CARD_SLOPE)
        self.assertAlmostEqual(result["vt"], known["vt"], delta=0.001)
        self.assertAlmostEqual(result["k_ns"], known["k_ns"], delta=0.01 * known["k_ns"])
        self.assertAlmostEqual(result["t_fixed_ns"], known["t_fixed_ns"], delta=0.01)

    def test_reports_a_missed_point(self):
        data = points(row())
        data[2] = (data[2][0], data[2][1] * 1.2)
        result = deadtime.fit(data, 1.8, 27.0)
        self.assertEqual(result["worst"][0], 0.5)
        self.assertLess(result["worst"][1], -0.05)

    def test_worst_in_both_orders(self):
        residuals = [(0.2, 0.01), (0.4, -0.05), (0.5, 0.03)]
        self.assertEqual(deadtime.worst_residual(residuals), (0.4, -0.05))
        self.assertEqual(deadtime.worst_residual(residuals[::-1]), (0.4, -0.05))
        self.assertEqual(deadtime.worst_residual([(0.2, -0.01), (0.4, 0.02)]), (0.4, 0.02))
        self.assertEqual(deadtime.worst_residual([(0.4, 0.02), (0.2, -0.01)]), (0.4, 0.02))

    def test_garbled_points_fail(self):
        good = points(row())
        for data in (good[:3], good[:5] + [(1.0, 0.0)], good[:5] + [(1.0, math.nan)],
                     good[:5] + [(0.8, 30.0)], good[:5] + [(1.0, -4.0)]):
            with self.assertRaises(deadtime.TableError):
                deadtime.fit(data, 1.8, 27.0)


class TableTest(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.csv"
            deadtime.write_table(path, [row(), row(corner="ff_hot", out_fall_ns=-0.05,
                                                   held_extension_ns=-0.1)],
                                 "Written by a test")
            self.assertEqual(path.read_text().splitlines()[0], "# Written by a test")
            rows = deadtime.read_table(path)
        self.assertEqual(list(rows), ["tt", "ff_hot"])
        self.assertAlmostEqual(rows["tt"]["k_ns"], 35.0)
        self.assertAlmostEqual(rows["ff_hot"]["out_fall_ns"], -0.05)
        self.assertAlmostEqual(rows["tt"]["rearm_to_ready_ns"], 0.5)
        self.assertAlmostEqual(rows["ff_hot"]["held_extension_ns"], -0.1)

    def test_good_case(self):
        rows = deadtime.read_table(CASES / "model_table_good.csv")
        self.assertAlmostEqual(rows["tt"]["gate_to_ready_ns"], 1.30)
        self.assertAlmostEqual(rows["tt"]["rearm_to_ready_ns"], 0.497)
        self.assertAlmostEqual(rows["tt"]["held_extension_ns"], 0.309)
        self.assertAlmostEqual(rows["tt"]["gap_extension_ns"], 0.257)
        self.assertAlmostEqual(rows["tt"]["gap_decay_ns"], 1.86)

    def test_missing_corner_case(self):
        self.assertNotIn("tt", deadtime.read_table(CASES / "model_table_missing_corner.csv"))

    def test_garbled_cases_fail(self):
        for name in ("missing_column", "bad_number", "unit_suffix", "nan", "negative_time",
                     "short_row", "repeated_corner", "empty", "absent", "missing_window",
                     "negative_window", "bad_extension", "short_held_cycle", "negative_gap",
                     "gap_without_decay"):
            with self.subTest(name=name), self.assertRaises(deadtime.TableError):
                deadtime.read_table(CASES / f"model_table_{name}.csv")


if __name__ == "__main__":
    unittest.main()
