import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "scripts" / "trim_search.py"
sys.path.insert(0, str(SCRIPT.parent))

import trim_search  # noqa: E402


def linear(slope_pct, untrimmed_ua):
    """A part whose ITEST rises by slope_pct of the untrimmed current a code, held at the ends."""
    def read(code):
        code = max(trim_search.CODE_LOW, min(trim_search.CODE_HIGH, code))
        return untrimmed_ua * (1 + slope_pct / 100 * code)
    return read


class Word(unittest.TestCase):
    def test_fields(self):
        # TEN, then code -1 as 1111111, KICK and PD clear, SEL = 1
        self.assertEqual(trim_search.word(-1), 0b1_1111111_0_0_001)
        self.assertEqual(trim_search.word(5), 0b1_0000101_0_0_001)
        self.assertEqual(trim_search.word(-64, select=0), 0b1_1000000_0_0_000)

    def test_code_outside_the_field_fails(self):
        with self.assertRaises(trim_search.BenchError):
            trim_search.word(64)

    def test_bits_leave_msb_first(self):
        words = [trim_search.word(0), trim_search.word(32)]
        tdi = trim_search.tdi_pwl(words, 1.8)
        tck, tld = trim_search.clock_pwl(1.8, slots=2)
        step = trim_search.TCK_US

        def level(points, time):
            return [value for point_time, value in points if point_time <= time][-1]

        rises = [time for (time, value), (_, before) in zip(tck[1:], tck) if value > before]
        self.assertEqual(len(rises), 2 * (trim_search.WORD_BITS + 1))
        # slot 0 during the start: TEN, then the seven zero bits of code 0, then SEL's last bit
        bits = [level(tdi, rise) for rise in rises[:trim_search.WORD_BITS]]
        self.assertEqual(bits, [1.8] + [0.0] * 11 + [1.8])
        # slot 1 on the running block: code 32 is 0100000
        bits = [level(tdi, rise) for rise in rises[trim_search.WORD_BITS + 1:-1]]
        self.assertEqual(bits, [1.8, 0.0, 1.8] + [0.0] * 9 + [1.8])
        self.assertAlmostEqual(rises[0], trim_search.WORD_START_US + step / 2 + trim_search.EDGE_US, places=9)
        self.assertAlmostEqual(rises[trim_search.WORD_BITS + 1] - step / 2 - trim_search.EDGE_US,
                               trim_search.read_time(0) + 0.5, places=9)
        # TLD is high only across the last edge of each slot
        for slot in range(2):
            last = rises[(slot + 1) * (trim_search.WORD_BITS + 1) - 1]
            self.assertEqual(level(tld, last), 1.8)
            self.assertEqual(level(tld, last - step), 0.0)

    def test_slots_before_their_reads(self):
        for slot in range(1, trim_search.SLOTS):
            end = trim_search.slot_start(slot) + (trim_search.WORD_BITS + 1) * trim_search.TCK_US
            self.assertLess(end, trim_search.read_time(slot) - trim_search.READ_US)


class Search(unittest.TestCase):
    def test_slow_part_trimmed_up(self):
        # 14 uA untrimmed, 1.2 % a code: 20 uA lies between codes 35 and 36
        code, readings = trim_search.successive_approximation(linear(1.2, 14.0))
        self.assertEqual(code, 36)
        self.assertLessEqual(len(readings), 9)

    def test_fast_part_trimmed_down(self):
        # 30 uA untrimmed, 1.2 % a code: 20 uA at code -27.8
        code, _ = trim_search.successive_approximation(linear(1.2, 30.0))
        self.assertEqual(code, -28)

    def test_nearer_neighbour_in_both_orders(self):
        below = {0: 19.9, 1: 20.3}
        above = {0: 19.7, 1: 20.1}

        def table(values):
            def read(code):
                return values[code] if code in values else (10.0 if code < 0 else 30.0)
            return read

        self.assertEqual(trim_search.successive_approximation(table(below))[0], 0)
        self.assertEqual(trim_search.successive_approximation(table(above))[0], 1)

    def test_each_code_read_once(self):
        calls = []

        def read(code):
            calls.append(code)
            return linear(1.2, 20.1)(code)

        trim_search.successive_approximation(read)
        self.assertEqual(len(calls), len(set(calls)))

    def test_part_beyond_the_range_ends_on_the_plateau(self):
        code, _ = trim_search.successive_approximation(linear(0.5, 10.0))
        self.assertEqual(code, 63)
        self.assertLess(trim_search.margin_steps(code), 0)


class Figures(unittest.TestCase):
    OUTPUTS = [20.1, 19.8, 20.0, 20.2, 19.9, 20.05]
    SUPPLY = [(19.95, 20.15)] * 6

    def test_known_answer(self):
        result = trim_search.figures(3, {0: 1, 3: 2}, self.OUTPUTS, self.SUPPLY)
        self.assertAlmostEqual(result["trim_error_pct"], 1.0, places=9)
        self.assertAlmostEqual(result["trim_supply_pct"], 100 * 0.2 / 19.8, places=9)
        self.assertEqual(result["trim_margin_steps"], 34)
        self.assertEqual(result["trim_steps"], 2)

    def test_worst_in_either_order(self):
        reverse = trim_search.figures(3, {}, self.OUTPUTS[::-1], self.SUPPLY[::-1])
        self.assertAlmostEqual(reverse["trim_error_pct"], 1.0, places=9)
        low = trim_search.figures(0, {}, [20.3, 19.9, 20, 20, 20, 20], self.SUPPLY)
        high = trim_search.figures(0, {}, [19.9, 20.3, 20, 20, 20, 20], self.SUPPLY)
        self.assertAlmostEqual(low["trim_error_pct"], high["trim_error_pct"], places=12)
        self.assertAlmostEqual(low["trim_error_pct"], 1.5, places=9)

    def test_margin_at_both_ends(self):
        self.assertEqual(trim_search.margin_steps(trim_search.CODE_LOW + 2), 2)
        self.assertEqual(trim_search.margin_steps(trim_search.CODE_HIGH - 1), 1)

    def test_dead_output_fails(self):
        with self.assertRaises(trim_search.BenchError):
            trim_search.figures(0, {}, [20, 20, 20, 0.01, 20, 20], self.SUPPLY)


class Readback(unittest.TestCase):
    def test_echoed_values(self):
        output = ["ngspice 12 -> echo", "measured w0_1 -2.0e-05", "measured tfinal 4e-05"]
        values = trim_search.read_values(output, ["w0_1", "tfinal"])
        self.assertEqual(values["w0_1"], -2.0e-05)

    def test_missing_value_fails(self):
        with self.assertRaises(trim_search.BenchError):
            trim_search.read_values(["measured tfinal 4e-05"], ["w0_1", "tfinal"])

    def test_garbled_value_fails(self):
        with self.assertRaises(trim_search.BenchError):
            trim_search.read_values(["measured w0_1 $&w0_1"], ["w0_1"])


class Command(unittest.TestCase):
    def test_without_signoff_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
            environment["SIGNOFF_DIR"] = folder
            result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, stdin=subprocess.DEVNULL,
                                    stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("trim_error_pct", result.stdout)


if __name__ == "__main__":
    unittest.main()
