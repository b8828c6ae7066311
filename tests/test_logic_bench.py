import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = REPO / "scripts" / "logic_bench.py"
sys.path.insert(0, str(SCRIPT.parent))

import logic_bench  # noqa: E402

LOGIC = (("checks", "failures"), "logic_tb finished", "failures")
RESET = (("reset_unknowns",), "reset_tb finished", "reset_unknowns")


def read_case(name, kind=LOGIC):
    return logic_bench.read_log((CASES / name).read_text(), *kind)


class ReadLog(unittest.TestCase):
    def test_known_answer(self):
        values, failed = read_case("logic_known.txt")
        self.assertEqual(values, {"checks": 759, "failures": 0})
        self.assertEqual(failed, [])

    def test_fail_line_counted(self):
        values, failed = read_case("logic_fail.txt")
        self.assertEqual(values["failures"], 1)
        self.assertEqual(failed, ["FAIL rtl_select_2_quiet: off, kick, tsel, tr_b and tc_b moved to 0 0 000010 "
                                  "1111101111 11011111 at 711000 ns"])

    def test_reset_unknowns_counted(self):
        values, failed = read_case("logic_reset.txt", RESET)
        self.assertEqual(values, {"reset_unknowns": 2})
        self.assertEqual(len(failed), 2)

    def test_missing_checks_line(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "no 'checks ='"):
            read_case("logic_no_checks.txt")

    def test_garbled_count(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "cannot read 'checks = 7x'"):
            read_case("logic_garbled.txt")

    def test_ended_early(self):
        with self.assertRaisesRegex(logic_bench.BenchError, "did not reach its end"):
            read_case("logic_ended_early.txt")

    def test_fail_lines_must_match_count(self):
        text = (CASES / "logic_fail.txt").read_text().replace("failures = 1", "failures = 0")
        with self.assertRaisesRegex(logic_bench.BenchError, "1 FAIL lines"):
            logic_bench.read_log(text, *LOGIC)

    def test_figure_printed_twice(self):
        text = "checks = 5\n" + (CASES / "logic_known.txt").read_text()
        with self.assertRaisesRegex(logic_bench.BenchError, "printed twice"):
            logic_bench.read_log(text, *LOGIC)


class MissingTools(unittest.TestCase):
    def test_no_iverilog_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, PATH=folder, SIGNOFF_DIR=folder)
            result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, stdin=subprocess.DEVNULL,
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog is not on PATH", result.stderr)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
