import math
import unittest

from test_benches import BenchTestCase, run_bench

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
LOAD = 1e3
PIN_CAPACITANCE = 1e-12
BAND = (10e3, 10e6)
DEAD = "iout1=0 iout2=0 iout3=0 iout4=0 iout5=0 iout6=0"


def db(gain):
    return 20 * math.log10(gain)


def pin_noise_na(conductance):
    """Noise current into the 1 kOhm load from resistors of this total conductance at a pin with 1 pF."""
    node = 1 / LOAD + conductance
    pole = 2 * math.pi * PIN_CAPACITANCE
    low, high = BAND
    integral = (math.atan(pole * high / node) - math.atan(pole * low / node)) / (pole * node)
    return 1e9 * math.sqrt(4 * BOLTZMANN * KELVIN * conductance * integral) / LOAD


class StabilityBench(BenchTestCase):
    outputs = [20.1, 20.3, 19.8, 20.5, 19.6, 20.9]
    figures = ("iout_ua", "loop_gain_db", "loop_gain_dc_db")

    @classmethod
    def setUpClass(cls):
        cls.falling = run_bench("stability", "giabo_loop.spice", "falling", ["gain_dc=0.5 gain_hf=0.2"])
        cls.rising = run_bench("stability", "giabo_loop.spice", "rising", ["gain_dc=0.3 gain_hf=0.7"])
        cls.dead = run_bench("stability", "giabo_loop.spice", "dead", [DEAD, "icore=0"])
        cls.core_low = run_bench("stability", "giabo_loop.spice", "core_low", ["icore=3u"])
        cls.core_high = run_bench("stability", "giabo_loop.spice", "core_high", ["icore=50u"])
        cls.low = run_bench("stability", "giabo_loop.spice", "low", ["iout3=9u"])
        cls.high = run_bench("stability", "giabo_loop.spice", "high", ["iout5=41u"])
        cls.moved = run_bench("stability", "giabo_loop.spice", "moved", ["shift=0.01"])
        cls.dead_core = run_bench("stability", "giabo_loop.spice", "dead_core", ["icore=0"])

    def test_peak_at_low_frequency(self):
        self.assertFigures(self.falling, "loop_gain_db", [db(0.5)], abs_tol=2e-3)
        self.assertFigures(self.falling, "loop_gain_dc_db", [db(0.5)], abs_tol=2e-3)

    def test_peak_at_high_frequency(self):
        self.assertFigures(self.rising, "loop_gain_db", [db(0.7)], abs_tol=2e-3)
        self.assertFigures(self.rising, "loop_gain_dc_db", [db(0.3)], abs_tol=2e-3)

    def test_output_currents_in_order_and_sign(self):
        self.assertFigures(self.falling, "iout_ua", self.outputs, rel=1e-5)

    def test_dead_loop_gives_no_figure(self):
        self.assertNoFigure(self.dead, self.figures)

    def test_output_below_range_gives_no_figure(self):
        self.assertNoFigure(self.low, self.figures)

    def test_output_above_range_gives_no_figure(self):
        self.assertNoFigure(self.high, self.figures)

    def test_operating_point_off_the_settled_state_gives_no_loop_gain(self):
        self.assertNoFigure(self.moved, ["loop_gain_db", "loop_gain_dc_db"])

    def test_drop_across_rs_is_printed(self):
        # four strips of 2.1 kOhm carrying icore
        for run, icore in ((self.falling, 15e-6), (self.core_low, 3e-6), (self.core_high, 50e-6), (self.dead_core, 0)):
            with self.subTest(run=run.folder.name):
                self.assertFigures(run, "core_rs_mv", [1e3 * 4 * 2.1e3 * icore], abs_tol=1e-3)

    def test_drop_across_rs_below_range_gives_no_loop_gain(self):
        self.assertNoFigure(self.core_low, ["loop_gain_db", "loop_gain_dc_db"])

    def test_drop_across_rs_above_range_gives_no_loop_gain(self):
        self.assertNoFigure(self.core_high, ["loop_gain_db", "loop_gain_dc_db"])

    def test_dead_core_with_live_outputs_gives_no_loop_gain(self):
        self.assertNoFigure(self.dead_core, ["loop_gain_db", "loop_gain_dc_db"])


class NoiseBench(BenchTestCase):
    # noisy resistors at each pin, in ohms, by the group the bench gives their share to
    resistors = [
        {"filter": [10e3], "core_rs": [40e3]},
        {"filter": [20e3]},
        {"core_degeneration": [10e3], "rest": [18e3]},
        {"rest": [5e3]},
        {"filter": [12e3], "core_degeneration": [12e3]},
        {"core_rs": [30e3]},
    ]
    idle = [
        "output", "cascode", "bank_reference", "bank_feed",
        "core_xn1", "core_xn2", "core_xpu", "core_xpw",
    ]

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("noise", "giabo_noise.spice", "nominal")
        cls.dead = run_bench("noise", "giabo_noise.spice", "dead", ["iout2=0"])
        cls.low = run_bench("noise", "giabo_noise.spice", "low", ["iout3=9u"])
        cls.high = run_bench("noise", "giabo_noise.spice", "high", ["iout5=41u"])
        cls.moved = run_bench("noise", "giabo_noise.spice", "moved", ["shift=0.01"])

    def conductance(self, groups, only=None):
        return sum(1 / value for group, values in groups.items() if only in (None, group) for value in values)

    def test_integrated_noise_of_each_output(self):
        expected = [pin_noise_na(self.conductance(groups)) for groups in self.resistors]
        self.assertFigures(self.nominal, "inoise_na", expected, rel=1e-3)

    def test_dead_output_gives_no_figure(self):
        self.assertNoFigure(self.dead, ["inoise_na", "share_filter_pct", "share_rest_pct"])

    def test_output_below_range_gives_no_figure(self):
        self.assertNoFigure(self.low, ["inoise_na", "share_filter_pct", "share_rest_pct"])

    def test_output_above_range_gives_no_figure(self):
        self.assertNoFigure(self.high, ["inoise_na", "share_filter_pct", "share_rest_pct"])

    def test_operating_point_off_the_settled_state_gives_no_figure(self):
        self.assertNoFigure(self.moved, ["inoise_na", "share_filter_pct", "share_rest_pct"])


class NoiseSharesBench(NoiseBench):
    """The share table, which runs with the schematic's device names, on the same stand-in."""

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("noise_shares", "giabo_noise.spice", "nominal")
        cls.dead = run_bench("noise_shares", "giabo_noise.spice", "dead", ["iout2=0"])
        cls.low = run_bench("noise_shares", "giabo_noise.spice", "low", ["iout3=9u"])
        cls.high = run_bench("noise_shares", "giabo_noise.spice", "high", ["iout5=41u"])
        cls.moved = run_bench("noise_shares", "giabo_noise.spice", "moved", ["shift=0.01"])

    def test_resistor_shares(self):
        for group in ("filter", "core_rs", "core_degeneration", "rest"):
            with self.subTest(group=group):
                expected = [
                    100 * self.conductance(groups, group) / self.conductance(groups) for groups in self.resistors
                ]
                self.assertFigures(self.nominal, f"share_{group}_pct", expected, abs_tol=1e-3)

    def test_idle_transistors_have_no_share(self):
        for name in self.idle:
            with self.subTest(name=name):
                self.assertFigures(self.nominal, f"share_{name}_pct", [0.0] * 6, abs_tol=1e-6)
        for name in ("sink_reference", "sink_feed"):
            with self.subTest(name=name):
                self.assertFigures(self.nominal, f"share_{name}_pct", [0.0] * 2, abs_tol=1e-6)


if __name__ == "__main__":
    unittest.main()
