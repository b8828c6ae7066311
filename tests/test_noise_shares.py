import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = REPO / "scripts" / "noise_shares.py"
sys.path.insert(0, str(REPO / "scripts"))
sys.path.insert(0, str(REPO / "tests"))

import noise_shares  # noqa: E402
from test_benches import run_bench  # noqa: E402

ROW = re.compile(r"^\| (\S+) \| (\S+) \| ([\d.]+) % \| ([\d.]+) % \|$")


def case_lines(name):
    return (CASES / f"noise_shares_{name}.txt").read_text().splitlines()


def run_folder(folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(folder)], stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
    )


def run_script(texts):
    """Run the script on a folder holding TEXTS[output] as each output's dump; None leaves the file out."""
    with tempfile.TemporaryDirectory() as folder:
        for output, text in texts.items():
            if text is not None:
                (Path(folder) / f"noise_{output}.txt").write_text(text)
        return run_folder(folder)


def same_everywhere(lines):
    text = "\n".join(lines) + "\n"
    return {output: text for output in noise_shares.OUTPUTS}


def sections(markdown):
    """{output: (total in nA, [(block, instance, share, flicker)])} from the script's tables."""
    found = {}
    rows = None
    for line in markdown.splitlines():
        heading = re.match(r"^## (\w+), ([\d.]+) nA rms$", line)
        if heading:
            rows = []
            found[heading.group(1)] = (float(heading.group(2)), rows)
        elif rows is not None and (match := ROW.match(line)):
            block, name, share, flicker = match.groups()
            rows.append((block, name, float(share), float(flicker)))
    return found


class KnownAnswer(unittest.TestCase):
    # 12, 4 and 3 uV rms at the pin, 13 uV together, so the powers are 144, 16 and 9 parts of 169
    expected = [
        ("giabo_bank", "xo1", 100 * 144 / 169, 100 * 7.2**2 / 144),
        ("giabo_sink", "xor1", 100 * 16 / 169, 0.0),
        ("giabo_core", "xn1", 100 * 9 / 169, 0.0),
    ]

    def test_shares_of_the_noise_power(self):
        vectors = noise_shares.read_vectors(CASES / "noise_shares_known.txt")
        total_na, table = noise_shares.shares(vectors)
        self.assertTrue(math.isclose(total_na, 13.0, rel_tol=1e-9))
        self.assertEqual([row[:2] for row in table], [row[:2] for row in self.expected])
        for got, want in zip(table, self.expected):
            with self.subTest(instance=want[1]):
                self.assertTrue(math.isclose(got[2], want[2], rel_tol=1e-9), f"{got} against {want}")
                self.assertTrue(math.isclose(got[3], want[3], rel_tol=1e-9, abs_tol=1e-12), f"{got} against {want}")

    def test_printed_table(self):
        result = run_script(same_everywhere(case_lines("known")))
        self.assertEqual(result.returncode, 0, result.stderr)
        tables = sections(result.stdout)
        self.assertEqual(sorted(tables), sorted(output.upper() for output in noise_shares.OUTPUTS))
        for output, (total_na, rows) in tables.items():
            with self.subTest(output=output):
                self.assertEqual(total_na, 13.0)
                self.assertEqual(len(rows), 3)
                for got, want in zip(rows, self.expected):
                    self.assertEqual(got[:2], want[:2])
                    self.assertAlmostEqual(got[2], want[2], delta=0.006)
                    self.assertAlmostEqual(got[3], want[3], delta=0.06)
        self.assertIn("| | sum | 100.00 % | |", result.stdout)


class Grouping(unittest.TestCase):
    def test_terms_and_resistor_halves_make_one_row(self):
        result = run_script(same_everywhere(case_lines("grouping")))
        self.assertEqual(result.returncode, 0, result.stderr)
        total_na, rows = sections(result.stdout)["IN1"]
        self.assertEqual(total_na, 13.0)
        self.assertEqual([row[:2] for row in rows], [("giabo_sink", "xo1"), ("giabo_sink", "xor1")])

        # flicker and channel terms of xo1 together, body 3 uV and head 4 uV of xor1 together
        self.assertAlmostEqual(rows[0][2], 100 * 144 / 169, delta=0.006)
        self.assertAlmostEqual(rows[0][3], 36.0, delta=0.06)
        self.assertAlmostEqual(rows[1][2], 100 * 25 / 169, delta=0.006)
        self.assertEqual(rows[1][3], 0.0)


class Order(unittest.TestCase):
    expected = [("giabo_bank", "xo1"), ("giabo_core", "xn1"), ("giabo_bank", "xrf1")]

    def test_largest_first_in_either_order(self):
        lines = case_lines("order")
        for name, given in (("ascending", lines), ("descending", lines[:1] + lines[:0:-1])):
            with self.subTest(given=name):
                result = run_script(same_everywhere(given))
                self.assertEqual(result.returncode, 0, result.stderr)
                total_na, rows = sections(result.stdout)["IP3"]
                self.assertEqual(total_na, 15.0)
                self.assertEqual([row[:2] for row in rows], self.expected)

    def test_small_share_goes_to_the_remainder(self):
        # the harness's ren gives 1 part of 225, under the 0.5 % threshold
        result = run_script(same_everywhere(case_lines("order")))
        self.assertIn("| | 1 more, each below 0.5 % | 0.44 % | |", result.stdout)
        self.assertIn("| | sum | 100.00 % | |", result.stdout)
        self.assertNotIn("ren", [row[1] for row in sections(result.stdout)["IP1"][1]])


class Failures(unittest.TestCase):
    def assertFails(self, texts, words):
        result = run_script(texts)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(words, result.stderr)

    def test_missing_output(self):
        texts = same_everywhere(case_lines("known"))
        texts["in2"] = None
        self.assertFails(texts, "noise_in2.txt is missing")

    def test_garbled_line(self):
        texts = same_everywhere(case_lines("known"))
        texts["ip4"] = "\n".join(case_lines("garbled")) + "\n"
        self.assertFails(texts, "noise_ip4.txt:4: not a 'name = number' line")

    def test_contributions_short_of_the_total(self):
        self.assertFails(same_everywhere(case_lines("short")), "add up to 90.53 %")

    def test_twice_the_power_of_the_total(self):
        lines = []
        for line in case_lines("known"):
            name, value = line.split(" = ")
            scale = math.sqrt(2) if name.startswith("onoise_total") and name != "onoise_total" else 1
            lines.append(f"{name} = {scale * float(value):.10e}")
        self.assertFails(same_everywhere(lines), "add up to 200.00 %")


class StandInBench(unittest.TestCase):
    """The deck's own dumps, on the stand-in whose noise comes from resistors of known value."""

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("noise_shares", "giabo_noise.spice", "table")
        cls.moved = run_bench("noise_shares", "giabo_noise.spice", "table_moved", ["shift=0.01"])

    def test_shares_go_with_conductance(self):
        result = run_folder(self.nominal.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        tables = sections(result.stdout)
        expected = {
            "IP1": [("giabo_bank", "xrf1", 80.0), ("giabo_core", "xrs1", 20.0)],
            "IP3": [("giabo_core", "xr1", 100 * 18 / 28), ("giabo_open", "rrest3", 100 * 10 / 28)],
            "IN2": [("giabo_core", "xrs2", 100.0)],
        }
        for output, rows in expected.items():
            with self.subTest(output=output):
                got = tables[output][1]
                self.assertEqual([row[:2] for row in got], [row[:2] for row in rows])
                for row, want in zip(got, rows):
                    self.assertAlmostEqual(row[2], want[2], delta=0.006)
                    self.assertEqual(row[3], 0.0)

    def test_no_table_when_the_operating_point_moved(self):
        result = run_folder(self.moved.folder)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("is missing", result.stderr)


if __name__ == "__main__":
    unittest.main()
