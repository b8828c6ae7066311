import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = REPO / "scripts" / "plots.py"
sys.path.insert(0, str(REPO / "scripts"))

import plots  # noqa: E402

STARTUP_NAMES = ("time", "v(vdd)", "ip1", "in1")


def supply_curves(name):
    path = CASES / f"plots_{name}.csv"
    return plots.pick(plots.read_values(path), plots.CORNERS, "vdd", [1.62, 1.98], source=path)


def temperature_curve(name):
    path = CASES / f"plots_{name}.csv"
    curves = plots.pick(plots.read_values(path), ("tt",), "temp", [-20, 110], fixed={"vdd": 1.8}, source=path)
    return curves["tt"]


class KnownValues(unittest.TestCase):
    supply = {
        "tt": [(1.62, 19.9542, 19.9581), (1.98, 19.9655, 19.9702)],
        "slow_cold": [(1.62, 14.0833, 14.1027), (1.98, 14.1405, 14.1605)],
        "fast_hot": [(1.62, 29.4572, 29.499), (1.98, 29.6305, 29.6616)],
    }
    # the entry at 110 C and 1.62 V belongs to another sweep and is left out
    temperature = [(-20, 17.445, 17.449), (110, 22.6368, 22.6407)]

    def test_where_entries(self):
        self.assertEqual(plots.parse_where("tt vdd=1.62"), ("tt", {"vdd": 1.62}))
        self.assertEqual(plots.parse_where("tt temp=-20.0 vdd=1.8"), ("tt", {"temp": -20.0, "vdd": 1.8}))
        self.assertEqual(plots.parse_where("fast_hot"), ("fast_hot", {}))
        with self.assertRaises(ValueError):
            plots.parse_where("tt vdd1.62")

    def test_least_and_greatest_at_each_corner_and_supply(self):
        for name in ("values", "values_order"):
            with self.subTest(case=name):
                self.assertEqual(supply_curves(name), self.supply)

    def test_least_and_greatest_at_each_temperature(self):
        for name in ("values", "values_order"):
            with self.subTest(case=name):
                self.assertEqual(temperature_curve(name), self.temperature)

    def test_other_rows_are_left_out(self):
        entries = plots.read_values(CASES / "plots_values.csv")
        self.assertEqual(len(entries), 18)
        self.assertNotIn(92.6001, [value for _, _, value in entries])


class Failures(unittest.TestCase):
    def test_missing_point(self):
        with self.assertRaisesRegex(plots.PlotError, r"no main_corners value at fast_hot vdd=1\.98"):
            supply_curves("values_missing")

    def test_missing_corner(self):
        path = CASES / "plots_values.csv"
        with self.assertRaisesRegex(plots.PlotError, "at ss_hot"):
            plots.pick(plots.read_values(path), ("tt", "ss_hot"), "vdd", [1.62], source=path)

    def test_garbled_value(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_values_garbled\.csv:11: cannot read"):
            plots.read_values(CASES / "plots_values_garbled.csv")

    def test_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, "is missing"):
            plots.read_values(CASES / "plots_absent.csv")

    def test_garbled_waveform(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_startup_garbled\.txt:6: not 4 numbers"):
            plots.read_columns(CASES / "plots_startup_garbled.txt", STARTUP_NAMES)

    def test_waveform_header(self):
        with self.assertRaisesRegex(plots.PlotError, "header is not"):
            plots.read_columns(CASES / "plots_startup.txt", ("time", "v(vdd)", "ip1", "in2"))

    def test_command_writes_no_plot_without_its_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            doc = Path(folder) / "doc"
            result = subprocess.run(
                [sys.executable, str(SCRIPT), folder, str(doc), "--vdd=1.62,1.98", "--temp=-20,110"],
                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            )
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("values.csv is missing", result.stderr)
            self.assertFalse(doc.exists())


class StartupWaveform(unittest.TestCase):
    def setUp(self):
        self.columns = plots.read_columns(CASES / "plots_startup.txt", STARTUP_NAMES)
        self.times = self.columns["time"]

    def test_crossing_and_final_value(self):
        self.assertTrue(math.isclose(plots.crossing(self.times, self.columns["v(vdd)"], 1.62), 0.9e-6, rel_tol=1e-12))
        self.assertTrue(math.isclose(plots.final_value(self.times, self.columns["ip1"]), 20e-6, rel_tol=1e-12))

    def test_settling_from_below_and_from_above(self):
        # IP1 enters the 1 % band from below between 5 and 10 us, IN1 from above
        ip1 = plots.settle_time(self.times, self.columns["ip1"], 20e-6)
        in1 = plots.settle_time(self.times, self.columns["in1"], 20e-6)
        self.assertTrue(math.isclose(ip1, 5e-6 + 5e-6 * 1.8 / 1.9, rel_tol=1e-9))
        self.assertTrue(math.isclose(in1, 5e-6 + 5e-6 * 1.8 / 1.85, rel_tol=1e-9))

    def test_read_past_the_run(self):
        with self.assertRaisesRegex(plots.PlotError, "does not reach"):
            plots.value_at(self.times, self.columns["ip1"], 50.9e-6)


if __name__ == "__main__":
    unittest.main()
