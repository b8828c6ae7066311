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
RIPPLE = CASES / "plots_ripple"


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

    def test_ripple_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_ripple_absent\.txt is missing \(the supply bench"):
            plots.read_ripple(CASES / "plots_ripple_absent.txt")

    def test_ripple_missing_corner(self):
        with self.assertRaisesRegex(plots.PlotError, r"ss_hot/ripple_ip1\.txt is missing"):
            plots.ripple_curves(RIPPLE, ("tt", "ss_hot"))

    def test_ripple_garbled_line(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_ripple_garbled\.txt:4: not 2 numbers"):
            plots.read_ripple(CASES / "plots_ripple_garbled.txt")

    def test_ripple_header(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_ripple_header\.txt:1: header is not frequency gain"):
            plots.read_ripple(CASES / "plots_ripple_header.txt")

    def test_ripple_zero(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_ripple_zero\.txt:5: current per volt is 0, not positive"):
            plots.read_ripple(CASES / "plots_ripple_zero.txt")

    def test_ripple_not_a_number(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_ripple_nan\.txt:5: not 2 numbers"):
            plots.read_ripple(CASES / "plots_ripple_nan.txt")

    def test_ripple_run_stopped_early(self):
        with self.assertRaisesRegex(plots.PlotError, "runs from 1 kHz to 10 MHz, not 1 kHz to 100 MHz"):
            plots.read_ripple(CASES / "plots_ripple_short.txt")

    def test_ripple_point_left_out(self):
        with self.assertRaisesRegex(plots.PlotError, r"plots_ripple_gap\.txt: no point at 10 MHz"):
            plots.read_ripple(CASES / "plots_ripple_gap.txt")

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

    def test_ripple_command_reads_only_its_own_run(self):
        with tempfile.TemporaryDirectory() as folder:
            doc = Path(folder) / "doc"
            result = subprocess.run(
                [sys.executable, str(SCRIPT), folder, str(doc), "--ripple-only"],
                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            )
            self.assertEqual(result.returncode, 1)
            self.assertIn("tt/ripple_ip1.txt is missing", result.stderr)
            self.assertNotIn("values.csv", result.stderr)
            self.assertFalse(doc.exists())

    def test_whole_command_needs_its_points(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, str(SCRIPT), folder, str(Path(folder) / "doc"), "--vdd=1.62,1.98"],
                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
            )
            self.assertEqual(result.returncode, 2)
            self.assertIn("--vdd and --temp are needed", result.stderr)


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


class RippleCurves(unittest.TestCase):
    frequencies = [1e3, 1e4, 1e5, 1e6, 1.25892541e6, 1e7, 1e8]
    tt_ip1 = [0.0215, 0.0342, 0.0871, 0.0563, 0.0912, 0.438, 2.17]
    # IP1 rises towards 100 MHz and IN1 falls, so a neighbouring point never gives the same value
    points = {
        ("tt", "ip1"): [0.0871, 0.0563, 0.438, 2.17],
        ("tt", "in1"): [0.0459, 0.1324, 0.0735, 0.0311],
        ("slow_cold", "ip1"): [0.1733, 0.0962, 0.2284, 1.406],
        ("slow_cold", "in1"): [0.0387, 0.1108, 0.0629, 0.0276],
        ("fast_hot", "ip1"): [0.1265, 0.0847, 0.6523, 3.084],
        ("fast_hot", "in1"): [0.0648, 0.1871, 0.1046, 0.0447],
    }
    # greatest inside the band, at its 1 MHz edge and at 1 kHz; four files hold a greater point at 1.26 MHz
    peaks = {
        ("tt", "ip1"): (1e5, 0.0871),
        ("tt", "in1"): (1e6, 0.1324),
        ("slow_cold", "ip1"): (1e3, 0.3046),
        ("slow_cold", "in1"): (1e6, 0.1108),
        ("fast_hot", "ip1"): (1e5, 0.1265),
        ("fast_hot", "in1"): (1e6, 0.1871),
    }

    def setUp(self):
        self.curves = plots.ripple_curves(RIPPLE)

    def test_file_read_back_exactly(self):
        columns = plots.read_ripple(RIPPLE / "tt" / "ripple_ip1.txt")
        self.assertEqual(columns, {"frequency": self.frequencies, "gain": self.tt_ip1})

    def test_every_corner_and_output(self):
        self.assertEqual(list(self.curves), list(plots.CORNERS))
        for (corner, pin), expected in self.points.items():
            with self.subTest(corner=corner, pin=pin):
                columns = self.curves[corner][pin]
                values = [plots.at_frequency(columns, frequency) for frequency in plots.RIPPLE_POINTS]
                self.assertEqual(values, expected)

    def test_greatest_to_1_mhz(self):
        for (corner, pin), expected in self.peaks.items():
            with self.subTest(corner=corner, pin=pin):
                self.assertEqual(plots.band_peak(self.curves[corner][pin]), expected)

    def test_no_value_between_points(self):
        with self.assertRaisesRegex(plots.PlotError, "no point at 200 kHz"):
            plots.at_frequency(self.curves["tt"]["ip1"], 200e3)

    def test_summary_names_corner_output_and_frequency(self):
        lines = plots.ripple_summary({"tt": self.curves["tt"]})
        self.assertEqual(lines[1], (
            "ripple IN1 tt in uA/V: 0.0459 at 100 kHz, 0.1324 at 1 MHz, 0.0735 at 10 MHz, 0.0311 at 100 MHz, "
            "greatest to 1 MHz 0.1324 at 1 MHz"
        ))


if __name__ == "__main__":
    unittest.main()
