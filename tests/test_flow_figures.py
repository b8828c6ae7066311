import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
sys.path.insert(0, str(REPO / "scripts"))

import flow_figures  # noqa: E402

SLOW = CASES / "flow_timing_slow.rpt"
FAST = CASES / "flow_timing_fast.rpt"
DRC = CASES / "flow_drc.rpt"
LAYOUT = CASES / "flow_layout.rpt"


def run_script(*arguments):
    return subprocess.run(
        [sys.executable, str(REPO / "scripts" / "flow_figures.py"), *map(str, arguments)],
        capture_output=True, text=True)


class Reports(unittest.TestCase):
    def test_known_corner(self):
        values = flow_figures.read_timing(SLOW)
        self.assertEqual(values, {"setup": -0.1234, "hold": 0.8812, "slew": 1, "capacitance": 0})

    def test_known_drc_and_layout(self):
        self.assertEqual(flow_figures.read_drc(DRC), 2)
        self.assertEqual(flow_figures.read_layout(LAYOUT), {"antenna": 1, "unrouted": 3})

    def test_empty_drc_report_is_clean(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "5_route_drc.rpt"
            empty.write_text("")
            self.assertEqual(flow_figures.read_drc(empty), 0)


class Figures(unittest.TestCase):
    def test_worst_of_either_order(self):
        # slow has the worse setup slack and fast the worse hold slack
        for order in ((SLOW, FAST), (FAST, SLOW)):
            with self.subTest(first=order[0].name):
                result, _ = flow_figures.figures(order, DRC, LAYOUT)
                self.assertEqual(result["setup_slack_ns"], -0.1234)
                self.assertEqual(result["hold_slack_ns"], 0.0567)

    def test_every_violation_counted(self):
        result, _ = flow_figures.figures((SLOW, FAST), DRC, LAYOUT)
        # 2 routing, 1 antenna, 3 open nets, 1 slew at slow, 2 capacitance at fast
        self.assertEqual(result["violations"], 9)

    def test_printed_figures(self):
        run = run_script("--timing", SLOW, FAST, "--drc", DRC, "--layout", LAYOUT)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout.splitlines(),
                         ["setup_slack_ns = -0.1234", "hold_slack_ns = 0.0567", "violations = 9"])


class Failures(unittest.TestCase):
    def test_missing_report_fails(self):
        for arguments in (
            ("--timing", SLOW, CASES / "flow_timing_absent.rpt", "--drc", DRC, "--layout", LAYOUT),
            ("--timing", SLOW, FAST, "--drc", CASES / "flow_drc_absent.rpt", "--layout", LAYOUT),
            ("--timing", SLOW, FAST, "--drc", DRC, "--layout", CASES / "flow_layout_absent.rpt"),
        ):
            with self.subTest(arguments=[Path(str(word)).name for word in arguments]):
                run = run_script(*arguments)
                self.assertNotEqual(run.returncode, 0)
                self.assertEqual(run.stdout, "")
                self.assertIn("cannot read", run.stderr)

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.read_timing(CASES / "flow_timing_garbled.rpt")

    def test_report_without_slack_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.read_timing(CASES / "flow_timing_truncated.rpt")

    def test_unconstrained_slack_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "timing_slow.rpt"
            report.write_text(SLOW.read_text().replace("worst slack max -0.1234", "worst slack max INF"))
            with self.assertRaises(flow_figures.FigureError):
                flow_figures.read_timing(report)

    def test_timing_without_parasitics_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "timing_fast.rpt"
            report.write_text(FAST.read_text().replace("Found 0 unannotated", "Found 2 unannotated"))
            with self.assertRaises(flow_figures.FigureError):
                flow_figures.read_timing(report)

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(flow_figures.FigureError):
            flow_figures.read_drc(CASES / "flow_drc_garbled.rpt")

    def test_garbled_run_prints_no_figure(self):
        run = run_script("--timing", SLOW, CASES / "flow_timing_garbled.rpt", "--drc", DRC, "--layout", LAYOUT)
        self.assertNotEqual(run.returncode, 0)
        self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main()
