import shutil
import sys
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO / "scripts"))

import oppoints  # noqa: E402

DEVICES = ["xdut.xcore.xpu", "xdut.xbank.xoc1", "xdut.xsink.xoc1"]


class Margins(unittest.TestCase):
    def test_known_margin(self):
        rows = oppoints.margins({"tt": {"xdut.xcore.xpu": (0.6187, 0.1604, 1e-5)}})
        self.assertEqual(len(rows), 1)
        self.assertAlmostEqual(rows[0][0], 0.4583, places=12)

    def test_smaller_margin_first_in_either_order(self):
        wide = ("xdut.xbank.xo1", (0.40, 0.10, 2e-5))
        tight = ("xdut.xbank.xoc1", (0.21, 0.18, 2e-5))
        for first, second in ((wide, tight), (tight, wide)):
            with self.subTest(first=first[0]):
                rows = oppoints.margins({"tt": dict([first, second])})
                self.assertEqual([row[2] for row in rows], ["xdut.xbank.xoc1", "xdut.xbank.xo1"])

    def test_sorted_across_corners(self):
        rows = oppoints.margins({
            "tt": {"xdut.xsink.xoc1": (0.35, 0.10, 2e-5)},
            "slow_cold": {"xdut.xsink.xoc1": (0.12, 0.11, 1.4e-5)},
        })
        self.assertEqual([row[1] for row in rows], ["slow_cold", "tt"])

    def test_marks_only_margins_under_50_mv(self):
        rows = oppoints.margins({"tt": {"a": (0.30, 0.26, 1e-5), "b": (0.30, 0.24, 1e-5)}})
        lines = oppoints.table(rows).splitlines()
        self.assertTrue(lines[1].startswith("tt") and " a " in lines[1] and lines[1].endswith("under 50 mV"))
        self.assertNotIn("under 50 mV", lines[2])


class Logs(unittest.TestCase):
    def test_reads_every_device(self):
        values = oppoints.read_log(CASES / "oppoints_run.log", DEVICES)
        self.assertEqual(values["xdut.xbank.xoc1"], (0.2110, 0.1830, 2.0154e-05))
        self.assertEqual(sorted(values), sorted(DEVICES))

    def test_missing_device_fails(self):
        with self.assertRaises(oppoints.OppointError):
            oppoints.read_log(CASES / "oppoints_run.log", DEVICES + ["xdut.xcbias.xpd"])

    def test_garbled_line_fails(self):
        with self.assertRaises(oppoints.OppointError):
            oppoints.read_log(CASES / "oppoints_garbled.log", DEVICES)

    def test_missing_log_fails(self):
        with self.assertRaises(oppoints.OppointError):
            oppoints.read_log(CASES / "oppoints_absent.log", DEVICES)

    def test_report_of_a_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "spec" / "oppoints" / "tt"
            run.mkdir(parents=True)
            shutil.copy(CASES / "oppoints_run.log", run / "run.log")
            text = oppoints.report(folder, DEVICES)
        lines = text.splitlines()
        self.assertIn("xdut.xbank.xoc1", lines[1])
        self.assertIn("under 50 mV", lines[1])
        self.assertIn("xdut.xcore.xpu", lines[3])
        self.assertEqual(lines[-1], "1 of 3 device operating points have under 50 mV of VDS - VDSAT")

    def test_empty_run_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(oppoints.OppointError):
                oppoints.report(folder, DEVICES)


class Deck(unittest.TestCase):
    def test_finds_mosfets_of_one_cell(self):
        found = oppoints.mosfets("giabo_sink", (CASES / "oppoints_cells.spice").read_text())
        self.assertEqual(found, [
            ("xdut.xsink.xpf", "msky130_fd_pr__pfet_01v8_lvt"),
            ("xdut.xsink.xoc1", "msky130_fd_pr__nfet_01v8"),
        ])

    def test_cell_without_mosfets_fails(self):
        with self.assertRaises(oppoints.OppointError):
            oppoints.mosfets("giabo_core", (CASES / "oppoints_cells.spice").read_text())

    def test_committed_deck_is_current(self):
        deck = REPO / "bench" / "oppoints.sp"
        self.assertEqual(deck.read_text(), oppoints.deck(oppoints.all_mosfets()),
                         "bench/oppoints.sp is out of date: python3 scripts/oppoints.py deck bench/oppoints.sp")


if __name__ == "__main__":
    unittest.main()
