import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
READS = [entry[2] for entry in model_bench.SCHEDULE if entry[0] == "read"]


def decade_points(low, high, per_decade):
    count = round(per_decade * math.log10(high / low))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


class Integration(unittest.TestCase):
    def test_white_density(self):
        frequencies = decade_points(1e4, 1e7, 20)
        total = model_bench.integrate_power_law(frequencies, [4e-18] * len(frequencies))
        self.assertAlmostEqual(total / (4e-18 * (1e7 - 1e4)), 1, places=9)

    def test_flicker_density(self):
        frequencies = decade_points(1e4, 1e7, 20)
        total = model_bench.integrate_power_law(frequencies, [1e-12 / f for f in frequencies])
        self.assertAlmostEqual(total / (1e-12 * math.log(1e3)), 1, places=9)

    def test_square_law_density(self):
        # S = f^2 integrates to f^3 / 3, which a trapezoid would overstate by a few percent
        frequencies = [1.0, 2.0, 4.0]
        total = model_bench.integrate_power_law(frequencies, [f * f for f in frequencies])
        self.assertAlmostEqual(total, (64 - 1) / 3, places=9)

    def test_frequencies_out_of_order_fail(self):
        with self.assertRaises(BenchError):
            model_bench.integrate_power_law([1e4, 1e3], [1.0, 1.0])

    def test_short_spectrum_fails(self):
        with self.assertRaises(BenchError):
            model_bench.integrate_power_law([1e4], [1.0])


class CornerFrequency(unittest.TestCase):
    def test_single_pole(self):
        frequencies = decade_points(10, 1e7, 20)
        pole = 2e4
        magnitude = [3.0 / math.sqrt(1 + (f / pole) ** 2) for f in frequencies]
        self.assertAlmostEqual(model_bench.corner_frequency(frequencies, magnitude) / pole, 1, delta=0.01)

    def test_flat_transfer_fails(self):
        with self.assertRaises(BenchError):
            model_bench.corner_frequency([10, 100, 1000], [1.0, 1.0, 0.9])


class Slope(unittest.TestCase):
    def test_sign_and_scale(self):
        # 10 uA at the middle, rising 0.2 uA over 0.2 V, is +10 % per volt
        self.assertAlmostEqual(model_bench.slope(9.9, 10.1, 10.0, 0.2), 0.1)
        self.assertAlmostEqual(model_bench.slope(10.1, 9.9, 10.0, 0.2), -0.1)


def circuit(functional, **changes):
    """Transistor currents at every read: the functional values, PD and KICK and EN off, selections on ITEST."""
    reads = {}
    for name in READS:
        values = list(functional) + [0.0]
        if name in ("pd", "kick", "en_low"):
            values = [0.0] * 7
        elif name in model_bench.SELECTED:
            values[6] = functional[model_bench.SELECTED[name]]
        reads[name] = values
    for name, values in changes.items():
        reads[name] = values
    return reads


class Comparison(unittest.TestCase):
    functional = [20.0, 20.0, 20.0, 20.0, -21.0, -21.0]

    def model(self):
        transistors = circuit(self.functional)
        return {name: [abs(value) for value in values] for name, values in transistors.items()}

    def test_equal_is_zero(self):
        table = model_bench.errors(self.model(), circuit(self.functional))
        self.assertTrue(all(row[4] == 0 for row in table))

    def test_known_error_of_sunk_output(self):
        transistors = circuit(self.functional)
        transistors["sel3"] = list(transistors["sel3"])
        transistors["sel3"][4] = -21.42
        result = model_bench.worst(model_bench.errors(self.model(), transistors))
        error, read = result["in1"]
        self.assertAlmostEqual(error, 100 * 0.42 / 21.0)
        self.assertEqual(read, "sel3")

    def test_test_pin_against_selected_output(self):
        transistors = circuit(self.functional)
        transistors["sel5"] = list(transistors["sel5"])
        transistors["sel5"][6] = -20.79
        error, read = model_bench.worst(model_bench.errors(self.model(), transistors))["itest"]
        self.assertAlmostEqual(error, 100 * 0.21 / 21.0)
        self.assertEqual(read, "sel5")

    def test_worst_in_both_orders(self):
        for first, second in ((0.3, 0.6), (0.6, 0.3)):
            transistors = circuit(self.functional)
            transistors["sel1"] = [20.0 + first] + list(transistors["sel1"][1:])
            transistors["pd_release"] = [20.0 + second] + list(transistors["pd_release"][1:])
            error, read = model_bench.worst(model_bench.errors(self.model(), transistors))["ip1"]
            self.assertAlmostEqual(error, 100 * max(first, second) / 20.0)
            self.assertEqual(read, "sel1" if first > second else "pd_release")

    def test_current_left_on_in_power_down(self):
        transistors = circuit(self.functional)
        transistors["pd"] = [2.0] + [0.0] * 6
        error, read = model_bench.worst(model_bench.errors(self.model(), transistors))["ip1"]
        self.assertAlmostEqual(error, 10.0)
        self.assertEqual(read, "pd")

    def test_circuit_left_off_reads_full_error(self):
        transistors = circuit([20.0, 20.0, 0.0, 20.0, -21.0, -21.0])
        error, read = model_bench.worst(model_bench.errors(self.model(), transistors))["ip3"]
        self.assertAlmostEqual(error, 100.0)

    def test_model_outside_range_gives_no_table(self):
        model = self.model()
        model["functional"] = [20.0, 20.0, 0.001, 20.0, 21.0, 21.0, 0.0]
        self.assertIsNone(model_bench.errors(model, circuit(self.functional)))

    def test_trimmed_reads_against_trimmed_current(self):
        # after the trim step the model carries 30 uA, so 0.3 uA off is 1 %, not 1.5 % of 20 uA
        model = self.model()
        transistors = circuit(self.functional)
        for name in ("pd_release", "kick_release"):
            model[name] = [30.0, 30.0, 30.0, 30.0, 31.5, 31.5, 0.0]
            transistors[name] = [30.0, 30.0, 30.0, 30.0, -31.5, -31.5, 0.0]
        transistors["kick_release"][0] = 30.3
        error, read = model_bench.worst(model_bench.errors(model, transistors))["ip1"]
        self.assertAlmostEqual(error, 1.0)
        self.assertEqual(read, "kick_release")

    def test_untrimmed_reads_keep_functional_scale(self):
        model = self.model()
        transistors = circuit(self.functional)
        for name in ("pd_release", "kick_release"):
            model[name] = [30.0] * 6 + [0.0]
            transistors[name] = [30.0] * 6 + [0.0]
        transistors["sel2"] = [20.3] + list(transistors["sel2"][1:])
        error, read = model_bench.worst(model_bench.errors(model, transistors))["ip1"]
        self.assertAlmostEqual(error, 1.5)
        self.assertEqual(read, "sel2")

    def test_dead_trimmed_model_gives_no_table(self):
        model = self.model()
        model["pd_release"] = [0.001] * 6 + [0.0]
        self.assertIsNone(model_bench.errors(model, circuit(self.functional)))

    def test_missing_model_read_fails(self):
        model = self.model()
        del model["kick"]
        with self.assertRaises(BenchError):
            model_bench.errors(model, circuit(self.functional))


class Reading(unittest.TestCase):
    def test_measured(self):
        values = model_bench.read_measured("measured iloop 2.05e-05\nother line\n", ["iloop"])
        self.assertEqual(values["iloop"], 2.05e-05)

    def test_missing_measure_fails(self):
        with self.assertRaises(BenchError):
            model_bench.read_measured("measured vgn 0.61\n", ["vgn", "iloop"])

    def test_garbled_measure_fails(self):
        with self.assertRaises(BenchError):
            model_bench.read_measured("measured iloop 2.0e-05x\n", ["iloop"])

    def test_model_log(self):
        reads, noise = model_bench.read_model_log((CASES / "model_tb_run.log").read_text())
        self.assertEqual(sorted(reads), sorted(READS))
        self.assertEqual(reads["sel5"][6], 20.9)
        self.assertEqual(reads["pd"], [0.0] * 7)
        self.assertEqual(noise[4], 7.25)

    def test_model_log_without_end_fails(self):
        text = (CASES / "model_tb_run.log").read_text().replace("model_tb: end\n", "")
        with self.assertRaises(BenchError):
            model_bench.read_model_log(text)

    def test_model_log_garbled_fails(self):
        text = (CASES / "model_tb_run.log").read_text().replace("read 3 20.", "read 3 2O.")
        with self.assertRaises(BenchError):
            model_bench.read_model_log(text)

    def test_model_log_short_read_fails(self):
        lines = (CASES / "model_tb_run.log").read_text().splitlines()
        text = "\n".join(line for line in lines if not line.startswith("read 11 ")) + "\n"
        with self.assertRaises(BenchError):
            model_bench.read_model_log(text)

    def test_columns_missing_file_fails(self):
        with self.assertRaises(BenchError):
            model_bench.read_columns(CASES / "no_such_spectrum.txt", [0, 1])

    def test_columns_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "spectrum.txt"
            path.write_text(" 1.0e4 2.0e-9\n 1.1e4 nan?\n")
            with self.assertRaises(BenchError):
                model_bench.read_columns(path, [0, 1])


class Header(unittest.TestCase):
    text = "* tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"

    def test_supply_and_temperature_set(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(self.text)
            result = model_bench.corner_header(path, 1.7, 42.0)
        self.assertIn(".temp 42\n", result)
        self.assertIn(".param vdd=1.7\n", result)
        self.assertNotIn("1.8", result)

    def test_two_temperature_lines_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(self.text + ".temp 80\n")
            with self.assertRaises(BenchError):
                model_bench.corner_header(path, 1.7, 42.0)


class Stimulus(unittest.TestCase):
    def with_schedule(self, schedule, function):
        saved = model_bench.SCHEDULE
        try:
            model_bench.SCHEDULE = schedule
            return function()
        finally:
            model_bench.SCHEDULE = saved

    def stimulus_of(self, schedule):
        return self.with_schedule(schedule, model_bench.stimulus)

    def registers_of(self, schedule):
        return self.with_schedule(schedule, model_bench.registers)

    def test_load_bits_msb_first(self):
        tck, tdi, tld, _, _ = self.stimulus_of([("load", 100.0, "1000000010010"), ("read", 120.0, "functional")])
        # TEN (bit 12, 1) from 100 us, bit 11 (0) from 101 us, bit 4 (1) from 108 us, bit 1 (1) from 111 us
        self.assertIn("100.0010u {vdd}", tdi)
        self.assertIn("101.0010u 0", tdi)
        self.assertNotIn("101.0010u {vdd}", tdi)
        self.assertIn("108.0010u {vdd}", tdi)
        self.assertNotIn("109.0010u {vdd}", tdi)
        self.assertIn("111.0010u {vdd}", tdi)
        # the load edge after thirteen bits, and fourteen rising TCK edges in all
        self.assertIn("113.0010u {vdd}", tld)
        self.assertNotIn("105.0010u {vdd}", tld)
        self.assertIn("113.5010u {vdd}", tck)
        self.assertNotIn("114.5010u {vdd}", tck)

    def test_short_load_edges(self):
        # two bits, 1 then 0: TDI high over the first microsecond only, shift edges at 100.5 and
        # 101.5 us and the load edge at 102.5 us, and no fourth edge
        tck, tdi, tld, _, _ = self.stimulus_of([("load", 100.0, "10"), ("read", 120.0, "functional")])
        self.assertIn("100.0010u {vdd}", tdi)
        self.assertIn("101.0010u 0", tdi)
        self.assertIn("100.5010u {vdd}", tck)
        self.assertIn("101.5010u {vdd}", tck)
        self.assertIn("102.5010u {vdd}", tck)
        self.assertNotIn("103.5010u {vdd}", tck)
        self.assertIn("102.0010u {vdd}", tld)
        self.assertIn("103.0010u 0", tld)
        self.assertNotIn("100.0010u {vdd}", tld)

    def test_clear_pulse(self):
        *_, trst = self.stimulus_of([("trst", 100.0, None), ("read", 120.0, "functional")])
        self.assertIn("5.0010u {vdd}", trst)
        self.assertIn("100.0010u 0", trst)
        self.assertIn("101.0010u {vdd}", trst)

    def test_bad_loads_fail(self):
        for bits in ("", "1" * 14, "102"):
            with self.subTest(bits=bits):
                with self.assertRaises(BenchError):
                    self.stimulus_of([("load", 100.0, bits), ("read", 120.0, "functional")])
                with self.assertRaises(BenchError):
                    self.registers_of([("load", 100.0, bits), ("read", 120.0, "functional")])

    def test_schedule_out_of_order_fails(self):
        for schedule in ([("read", 100.0, "functional"), ("load", 90.0, "1")],
                         [("load", 100.0, "11"), ("load", 102.0, "1")],
                         [("trst", 100.0, None), ("load", 100.5, "1")]):
            with self.subTest(schedule=schedule):
                with self.assertRaises(BenchError):
                    self.stimulus_of(schedule)

    def test_registers_known_answer(self):
        # a shift of 1 then of 0 and 1 leaves 0b101; TRST_N clears both registers
        words = self.registers_of([("load", 10.0, "1"), ("read", 20.0, "a"), ("load", 20.0, "01"),
                                   ("read", 30.0, "b"), ("trst", 30.0, None), ("read", 40.0, "c"),
                                   ("load", 40.0, "1000000000001"), ("read", 60.0, "d"),
                                   ("load", 60.0, "1"), ("read", 70.0, "e")])
        self.assertEqual(words, {"a": 1, "b": 0b101, "c": 0, "d": (1 << 12) | 1, "e": 0b11})

    def test_schedule_reads_hold_their_named_words(self):
        # {TEN, TRIM[6:0], KICK, PD, SEL[2:0]}: each read's word is the one its name gives
        words = model_bench.registers()
        expected = {"functional": 0, "pd": 0b01000, "pd_release": 0, "kick": 0b10000, "kick_release": 0,
                    "en_low": 0}
        expected.update({name: int(name[3:]) for name in words if name.startswith("sel")})
        self.assertEqual(words, expected)
        self.assertEqual(sorted(name for name in words if name.startswith("sel")),
                         [f"sel{k}" for k in range(1, 7)])


class Trim(unittest.TestCase):
    def test_tap_lines(self):
        lines = model_bench.tap_lines(37)
        low = sorted(line.split()[2] for line in lines if line.startswith("r") and line.split()[1] == "vss")
        high = [line.split()[2] for line in lines if line.startswith("r") and line.split()[1] == "vdd"]
        self.assertEqual(low, ["tc_b5", "tr_b4"])
        self.assertEqual(len(high), 16)
        self.assertTrue(all(line.endswith(" 1k") for line in lines if line.startswith("r")))

    def test_end_taps(self):
        for tap, row, column in ((0, "tr_b0", "tc_b0"), (79, "tr_b9", "tc_b7"), (8, "tr_b1", "tc_b0")):
            lines = model_bench.tap_lines(tap)
            low = sorted(line.split()[2] for line in lines if line.startswith("r") and line.split()[1] == "vss")
            self.assertEqual(low, sorted([row, column]))

    def test_tap_outside_range_fails(self):
        for tap in (-1, 80):
            with self.assertRaises(BenchError):
                model_bench.tap_lines(tap)

    def test_core_deck_drives_every_tap_line(self):
        deck, _ = model_bench.core_deck(1.8, False, 79)
        self.assertIn("rtr_b9 vss tr_b9 1k", deck)
        self.assertIn("rtc_b7 vss tc_b7 1k", deck)
        self.assertIn("rtr_b4 vdd tr_b4 1k", deck)
        self.assertIn("+ tc_b0 tc_b1 tc_b2 tc_b3 tc_b4 tc_b5 tc_b6 tc_b7 giabo_core", deck)

    def test_gains_known_answer(self):
        # core runs at tt: 32.2 uA at tap 0 and 20.36 uA at tap 37
        gains = model_bench.trim_gains(20.36e-6, {0: 32.2e-6, 17: 26.0e-6, 57: 16.1e-6, 79: 12.38e-6})
        self.assertAlmostEqual(gains["GAIN_TAP_0"], 32.2 / 20.36)
        self.assertAlmostEqual(gains["GAIN_TAP_79"], 12.38 / 20.36)

    def test_gains_rising_with_tap_fail(self):
        for at_taps in ({0: 12.38e-6, 17: 16.1e-6, 57: 26.0e-6, 79: 32.2e-6},
                        {0: 32.2e-6, 17: 26.0e-6, 57: 21.0e-6, 79: 12.38e-6}):
            with self.assertRaises(BenchError):
                model_bench.trim_gains(20.36e-6, at_taps)

    def test_gains_missing_tap_fail(self):
        with self.assertRaises(BenchError):
            model_bench.trim_gains(20.36e-6, {0: 32.2e-6, 79: 12.38e-6})

    def test_whole_deck_steps_trim_in(self):
        deck, _, _ = model_bench.whole_deck(-42)
        harness = deck.index("harness.sp")
        step = deck.index(".param trim_from=0 trim_to=-42 trim_at=173u")
        self.assertGreater(step, harness)

    def test_whole_deck_code_outside_range_fails(self):
        with self.assertRaises(BenchError):
            model_bench.whole_deck(64)

    def test_one_trim_step_only(self):
        saved = model_bench.SCHEDULE
        try:
            model_bench.SCHEDULE = saved + [("trim", 500.0, None)]
            with self.assertRaises(BenchError):
                model_bench.trim_step()
        finally:
            model_bench.SCHEDULE = saved


if __name__ == "__main__":
    unittest.main()
