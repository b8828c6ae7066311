import math
import re
import shutil
import subprocess
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
RUNS = REPO / "build" / "test" / "benches"
CELLS_LINE = ".include ../cells/giabo.spice"
HARNESS_LINE = ".include harness.sp"
HARNESS = REPO / "bench" / "harness.sp"
HELD_HARNESS_LINE = ".include harness_held.sp"
HELD_HARNESS = REPO / "bench" / "harness_held.sp"
INCLUDE = re.compile(r"^\s*\.inc\w*\s+[\"']?([^\"'\s]+)", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
SIMULATION_SECONDS = 120


class BenchRun:
    def __init__(self, folder, returncode, log):
        self.folder = folder
        self.returncode = returncode
        self.log = log
        self.figures = {}

        # A name echoed from a missing vector prints with no number, and is no figure.
        for line in log.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                continue
            self.figures.setdefault(name, []).append(value)

    def values(self, name):
        return self.figures.get(name, [])

    def errors(self):
        return [line for line in self.log.splitlines() if line.startswith("Error") or line.rstrip().endswith("failed!")]


def check_include(deck, lines, file_name, expected, what):
    """Every include of FILE_NAME, in whatever form, must be the one line EXPECTED."""
    found = [line for line in lines if (match := INCLUDE.match(line)) and Path(match.group(1)).name == file_name]
    if found != [expected]:
        raise AssertionError(f"{deck} does not include {what} exactly once as '{expected}': {found}")


# benches whose judged outputs come from the product top giabo, with no loop probe
PRODUCT_BENCHES = {"main"}

# benches in which no logic acts, run on giabo_held
HELD_BENCHES = {"mismatch", "noise", "stability", "supply"}


def run_bench(bench, case, run_name, params=(), errors_allowed=False, stops_early=False):
    """Run bench/BENCH.sp on the stand-in tests/cases/CASE, with .param lines added before .end.

    With stops_early the stand-in aborts the transient, so ngspice may report errors and a failed status.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice not found on PATH")
    deck = REPO / "bench" / f"{bench}.sp"
    stand_in = CASES / case
    if not deck.is_file():
        raise AssertionError(f"bench deck {deck} is missing")
    if not stand_in.is_file():
        raise AssertionError(f"stand-in {stand_in} is missing")

    # Deck with the stand-in in place of the cells and the harness by its full path
    # The run folder holds a copy of the deck, so the harness's relative include would not resolve there.
    lines = deck.read_text().splitlines()
    check_include(deck, lines, "giabo.spice", CELLS_LINE, "the cells")
    if bench in PRODUCT_BENCHES:
        if any((match := INCLUDE.match(line)) and Path(match.group(1)).name == "harness.sp" for line in lines):
            raise AssertionError(f"{deck} must judge the product top, not the probe harness")
    elif bench in HELD_BENCHES:
        check_include(deck, lines, "harness_held.sp", HELD_HARNESS_LINE, "the held harness")
    else:
        check_include(deck, lines, "harness.sp", HARNESS_LINE, "the harness")
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise AssertionError(f"{deck} has no .end line")
    lines[lines.index(CELLS_LINE)] = f".include {stand_in}"
    if HARNESS_LINE in lines:
        lines[lines.index(HARNESS_LINE)] = f".include {HARNESS}"
    if HELD_HARNESS_LINE in lines:
        lines[lines.index(HELD_HARNESS_LINE)] = f".include {HELD_HARNESS}"
    lines[ends[-1]:ends[-1]] = [f".param {param}" for param in params]

    # Run folder
    folder = RUNS / bench / run_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{bench}.sp").write_text("\n".join(lines) + "\n")

    try:
        result = subprocess.run(
            [ngspice, "-b", f"{bench}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=SIMULATION_SECONDS,
        )
    except subprocess.TimeoutExpired:
        raise AssertionError(f"ngspice ran over {SIMULATION_SECONDS} s in {folder}")
    (folder / "ngspice.log").write_text(result.stdout)
    run = BenchRun(folder, result.returncode, result.stdout)

    # A dead or garbled stand-in may make the bench's own arithmetic fail, but the run must finish.
    if run.returncode != 0 and not stops_early:
        raise AssertionError(f"ngspice exited with status {run.returncode} in {folder}")
    if "No. of Data Rows" not in run.log:
        raise AssertionError(f"no transient ran in {folder}")
    if stops_early and "simulation(s) aborted" not in run.log:
        raise AssertionError(f"the transient in {folder} was meant to stop early and did not")
    if run.errors() and not (errors_allowed or stops_early):
        raise AssertionError(f"ngspice reported errors in {folder}: {run.errors()[:3]}")
    return run


def mean_decay(start, stop, tau):
    """Mean of exp(-t/tau) from start to stop."""
    return tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)


class BenchTestCase(unittest.TestCase):
    def assertFigures(self, run, name, expected, rel=0.0, abs_tol=0.0):
        actual = run.values(name)
        message = f"{name} in {run.folder}: got {actual}, expected {expected}"
        self.assertEqual(len(actual), len(expected), message)
        for got, want in zip(actual, expected):
            self.assertTrue(math.isclose(got, want, rel_tol=rel, abs_tol=abs_tol), message)

    def assertNoFigure(self, run, names):
        printed = {name: run.values(name) for name in names if run.values(name)}
        self.assertEqual(printed, {}, f"figures printed in {run.folder}")


class MainBench(BenchTestCase):
    sourced = [20.1, 20.3, 19.8, 20.5]
    sunk = [19.6, 20.9]
    figures = ("iout_ua", "iq_ua", "istart_ua", "spread_pct", "coupling_fc")
    parameters = ("iout1", "iout2", "iout3", "iout4", "iout5", "iout6")

    # IP1 largest and IP4 smallest, and the other way round once reflected about 20 uA
    firsts = [21.3, 20.3, 19.8, 19.2, 19.6, 20.9]

    @classmethod
    def outputs(cls, values):
        return " ".join(f"{name}={value:.6g}u" for name, value in zip(cls.parameters, values))

    @classmethod
    def setUpClass(cls):
        nominal = cls.sourced + cls.sunk
        cls.spreads = {
            "nominal": nominal,
            "reflected": [40 - value for value in nominal],
            "first": cls.firsts,
            "first_reflected": [40 - value for value in cls.firsts],
        }
        cls.runs = {
            name: run_bench("main", "giabo_steady.spice", name, [cls.outputs(values)])
            for name, values in cls.spreads.items()
        }
        cls.nominal = cls.runs["nominal"]
        cls.dead = run_bench("main", "giabo_steady.spice", "dead", [
            "iout1=0 iout2=0 iout3=0 iout4=0 iout5=0 iout6=0",
        ])
        cls.high = run_bench("main", "giabo_steady.spice", "high", ["iout3=45u"])
        cls.low = run_bench("main", "giabo_steady.spice", "low", ["iout6=9u"])
        cls.start_on_vdd = run_bench("main", "giabo_no_probe.spice", "start_on_vdd")

    def test_output_currents_in_order_and_sign(self):
        for name, values in self.spreads.items():
            with self.subTest(name=name):
                self.assertFigures(self.runs[name], "iout_ua", values, rel=1e-5)

    def test_supply_current_less_sourced_outputs(self):
        # quiescent 37 uA from VDD and 0.43 uA of start-up current from VDDS
        self.assertFigures(self.nominal, "iq_ua", [37.43], abs_tol=1e-3)

    def test_startup_current_from_vdds(self):
        self.assertFigures(self.nominal, "istart_ua", [0.43], abs_tol=1e-4)

    def test_startup_current_drawn_from_vdd_is_not_counted(self):
        self.assertFigures(self.start_on_vdd, "istart_ua", [0.0], abs_tol=1e-6)
        self.assertFigures(self.start_on_vdd, "iq_ua", [37.6], abs_tol=1e-3)

    def test_spread_with_extremes_in_either_order(self):
        for name, values in self.spreads.items():
            with self.subTest(name=name):
                expected = 100 * (max(values) - min(values)) / (sum(values) / len(values))
                self.assertFigures(self.runs[name], "spread_pct", [expected], rel=1e-5)

    def test_dead_loop_gives_no_figure(self):
        self.assertNoFigure(self.dead, self.figures)

    def test_output_above_range_gives_no_figure(self):
        self.assertNoFigure(self.high, self.figures)

    def test_sunk_output_below_range_gives_no_figure(self):
        self.assertNoFigure(self.low, self.figures)

    def test_steady_outputs_couple_nothing(self):
        self.assertFigures(self.nominal, "coupling_fc", [0.0] * 6, abs_tol=1e-3)


class MainCoupling(BenchTestCase):
    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("main", "giabo_coupling.spice", "coupling")
        cls.dead = run_bench("main", "giabo_coupling.spice", "coupling_dead", ["iout4=0"])

    def test_charge_into_each_output_from_the_other_pins_steps(self):
        # 0.5 V across 1 fF is 0.5 fC. IP2's larger share comes from IP1's edges and IP3's
        # from IN1's, IN2's is its peak, and the stepped pin itself is never a victim.
        self.assertFigures(self.nominal, "coupling_fc", [0.5, 1.0, 1.5, 0.0, 0.5, 1.0], rel=0.03, abs_tol=1e-3)

    def test_dead_output_gives_no_charge(self):
        self.assertNoFigure(self.dead, ["coupling_fc"])


class SupplyBench(BenchTestCase):
    # low, mid and high of each output, as in the stand-in
    levels = [
        (19.0, 20.0, 21.5),
        (19.2, 21.0, 20.0),
        (20.4, 19.6, 21.0),
        (20.2, 20.9, 19.5),
        (21.1, 19.8, 20.3),
        (20.6, 20.1, 19.9),
    ]

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("supply", "giabo_supply.spice", "nominal")
        cls.slow_start = run_bench("supply", "giabo_supply.spice", "slow_start", ["vdd=1.62"])
        cls.low_dead = run_bench("supply", "giabo_supply.spice", "low_dead", ["low4=9.5u"])
        cls.mid_high = run_bench("supply", "giabo_supply.spice", "mid_high", ["mid5=40.5u"])
        cls.high_dead = run_bench("supply", "giabo_supply.spice", "high_dead", ["high2=0"])

    def expected(self):
        return [100 * (max(level) - min(level)) / level[1] for level in self.levels]

    def test_line_change_over_every_order_of_levels(self):
        self.assertFigures(self.nominal, "line_pct", self.expected(), rel=1e-4)

    def test_line_change_from_a_low_supply_start(self):
        self.assertFigures(self.slow_start, "line_pct", self.expected(), rel=1e-4)

    def test_output_below_range_at_low_supply_gives_no_figure(self):
        self.assertNoFigure(self.low_dead, ["line_pct"])

    def test_output_above_range_at_mid_supply_gives_no_figure(self):
        self.assertNoFigure(self.mid_high, ["line_pct"])

    def test_dead_output_at_high_supply_gives_no_figure(self):
        self.assertNoFigure(self.high_dead, ["line_pct", "ripple_ua_v"])


class SupplyRipple(BenchTestCase):
    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("supply", "giabo_ripple.spice", "ripple")
        cls.low_supply = run_bench("supply", "giabo_ripple.spice", "ripple_low", ["vdd=1.62"])
        cls.moved = run_bench("supply", "giabo_ripple.spice", "ripple_moved", ["tail3=0.5"])

    def expected(self):
        # 10 MOhm to IP2, 20 fF to IP3 read at the 1 MHz end of the band, 5 MOhm to IN1
        return [0.0, 0.1, 1e6 * 2 * math.pi * 1e6 * 20e-15, 0.0, 0.2, 0.0]

    def test_ripple_current_per_volt_to_1_mhz(self):
        self.assertFigures(self.nominal, "ripple_ua_v", self.expected(), rel=0.01, abs_tol=1e-4)

    def test_ripple_at_a_low_supply(self):
        self.assertFigures(self.low_supply, "ripple_ua_v", self.expected(), rel=0.01, abs_tol=1e-4)

    def test_operating_point_away_from_the_settled_state_gives_no_figure(self):
        self.assertNoFigure(self.moved, ["ripple_ua_v"])
        self.assertIn("ripple_ua_v = failed", self.moved.log)


class StartupBench(BenchTestCase):
    tails = [0.3, -0.5, 0.7, -0.9, 1.1, -1.3]
    tau = 30e-6

    @classmethod
    def setUpClass(cls):
        cls.runs = {}
        for tramp, vdd in (("1u", 1.8), ("1u", 1.62), ("100u", 1.8), ("100u", 1.62), ("100u", 1.98)):
            cls.runs[tramp, vdd] = run_bench(
                "startup", "giabo_startup.spice", f"tramp_{tramp}_vdd_{vdd}", [f"vdd={vdd}", f"tramp={tramp}"]
            )
        cls.low = run_bench("startup", "giabo_startup.spice", "low", ["final2=4u"])
        cls.high = run_bench("startup", "giabo_startup.spice", "high", ["final5=61u"])

    def read_time(self, tramp, vdd):
        return {"1u": 1e-6, "100u": 100e-6}[tramp] * 1.62 / vdd + 50e-6

    def expected_settle(self, tramp, vdd):
        read = self.read_time(tramp, vdd)
        errors = []
        for tail in self.tails:
            at_read = 1 + tail * math.exp(-read / self.tau)
            at_end = 1 + tail * mean_decay(read + 90e-6, read + 100e-6, self.tau)
            errors.append(100 * abs(at_read / at_end - 1))
        return errors

    def test_settle_error_at_read_time_for_each_ramp_and_supply(self):
        for (tramp, vdd), run in self.runs.items():
            with self.subTest(tramp=tramp, vdd=vdd):
                self.assertFigures(run, "settle_pct", self.expected_settle(tramp, vdd), rel=5e-4)

    def test_read_time_in_microseconds(self):
        for (tramp, vdd), run in self.runs.items():
            with self.subTest(tramp=tramp, vdd=vdd):
                self.assertFigures(run, "tread_us", [1e6 * self.read_time(tramp, vdd)], rel=1e-4)

    def test_last_bypass_end(self):
        self.assertFigures(self.runs["100u", 1.8], "bypass_end_us", [14.0005], abs_tol=1e-3)

    def test_supply_at_detect(self):
        for (tramp, vdd), run in self.runs.items():
            with self.subTest(tramp=tramp, vdd=vdd):
                self.assertFigures(run, "supply_detect_v", [1.35], abs_tol=1e-3)

    def test_gate_headroom_and_errors_at_bypass_end(self):
        # the stand-in's gates are 50 mV and 20 mV off at time zero, decaying with 10 us
        bypass_end = 14.0005e-6
        read = self.read_time("1u", 1.8)
        run = self.runs["1u", 1.8]
        vpf_offset = 50 * math.exp(-bypass_end / 10e-6)
        vnf_offset = 20 * math.exp(-bypass_end / 10e-6)
        vpf_final = 50 * mean_decay(read + 90e-6, read + 100e-6, 10e-6)
        vnf_final = 20 * mean_decay(read + 90e-6, read + 100e-6, 10e-6)
        self.assertFigures(run, "vdd_minus_vpf_bypass_end_mv", [700 - vpf_offset], abs_tol=2e-3)
        self.assertFigures(run, "vdd_minus_vpf_read_mv", [700 - 50 * math.exp(-read / 10e-6)], abs_tol=2e-3)
        self.assertFigures(run, "vpf_error_bypass_end_mv", [vpf_final - vpf_offset], abs_tol=2e-3)
        self.assertFigures(run, "vnf_error_bypass_end_mv", [vnf_offset - vnf_final], abs_tol=2e-3)

    def test_output_below_range_gives_no_figure(self):
        self.assertNoFigure(self.low, ["settle_pct"])

    def test_output_above_range_gives_no_figure(self):
        self.assertNoFigure(self.high, ["settle_pct"])


class EnableBench(BenchTestCase):
    firsts = [0.2, -0.3, 0.4, -0.5, 0.6, -0.7]
    seconds = [-0.15, 0.25, -0.35, 0.45, -0.55, 0.65]
    tau = 15e-6

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("enable", "giabo_enable.spice", "nominal")
        cls.first_high = run_bench("enable", "giabo_enable.spice", "first_high", ["final4=42u again4=0.5"])
        cls.again_dead = run_bench("enable", "giabo_enable.spice", "again_dead", ["again3=0.2"])

    def expected(self, tails, read, final):
        # read and final windows, in seconds after the EN rise
        errors = []
        for tail in tails:
            at_read = 1 + tail * mean_decay(read - 0.1e-6, read + 0.1e-6, self.tau)
            at_end = 1 + tail * mean_decay(final, final + 10e-6, self.tau)
            errors.append(100 * abs(at_read / at_end - 1))
        return errors

    def test_settle_error_after_enable(self):
        self.assertFigures(self.nominal, "settle_pct", self.expected(self.firsts, 50e-6, 150e-6), rel=5e-4)

    def test_settle_error_after_reenable(self):
        self.assertFigures(self.nominal, "resettle_pct", self.expected(self.seconds, 50e-6, 140e-6), rel=5e-4)

    def test_bypass_lengths(self):
        self.assertFigures(self.nominal, "bypass_after_enable_us", [5.5005], abs_tol=1e-3)
        self.assertFigures(self.nominal, "bypass_after_reenable_us", [7.5005], abs_tol=1e-3)

    def test_gate_errors_at_each_bypass_end(self):
        self.assertFigures(self.nominal, "vpf_error_bypass_end_mv", [12], abs_tol=1e-3)
        self.assertFigures(self.nominal, "vnf_error_bypass_end_mv", [-5], abs_tol=1e-3)
        self.assertFigures(self.nominal, "vpf_error_rebypass_end_mv", [-7], abs_tol=1e-3)
        self.assertFigures(self.nominal, "vnf_error_rebypass_end_mv", [9], abs_tol=1e-3)

    def test_output_above_range_after_enable_gives_no_figure(self):
        self.assertNoFigure(self.first_high, ["settle_pct", "resettle_pct"])

    def test_output_below_range_after_reenable_gives_no_figure(self):
        self.assertNoFigure(self.again_dead, ["settle_pct", "resettle_pct"])


class PdkickBench(BenchTestCase):
    pd = [0.011, 0.023, 0.037, 0.041, 0.053, 0.067, 0.079]
    kick = [0.013, 0.029, 0.031, 0.047, 0.059, 0.061]
    tails_pd = [0.3, -0.4, 0.5, -0.6, 0.7, -0.8]
    tails_kick = [-0.25, 0.35, -0.45, 0.55, -0.65, 0.75]
    tau = 20e-6
    figures = ("pd_iq_ua", "pd_iout_ua", "kick_iout_ua", "pd_settle_pct", "kick_settle_pct")

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("pdkick", "giabo_pdkick.spice", "nominal")
        cls.before_low = run_bench("pdkick", "giabo_pdkick.spice", "before_low", ["before2=0.4"])
        cls.no_restart = run_bench("pdkick", "giabo_pdkick.spice", "no_restart", ["restart5=0"], errors_allowed=True)

    def final(self, tail_kick):
        return 1 + tail_kick * mean_decay(310e-6 - 215.5e-6, 320e-6 - 215.5e-6, self.tau)

    def test_power_down_supply_current(self):
        # quiescent 1.3 uA from VDD, 0.2 uA from VDDS, and the leakage of IP1 to IP4 and ITEST from VDD
        expected = 1.3 + 0.2 + sum(self.pd[:4]) + self.pd[6]
        self.assertFigures(self.nominal, "pd_iq_ua", [expected], abs_tol=1e-4)

    def test_power_down_output_currents(self):
        self.assertFigures(self.nominal, "pd_iout_ua", self.pd, abs_tol=1e-5)

    def test_kick_output_currents(self):
        self.assertFigures(self.nominal, "kick_iout_ua", self.kick + [0.017], abs_tol=1e-5)

    def test_settle_error_after_power_down(self):
        expected = [
            100 * abs((1 + tail_pd * math.exp(-50e-6 / self.tau)) / self.final(tail_kick) - 1)
            for tail_pd, tail_kick in zip(self.tails_pd, self.tails_kick)
        ]
        self.assertFigures(self.nominal, "pd_settle_pct", expected, rel=5e-4)

    def test_settle_error_after_kick(self):
        expected = [
            100 * abs((1 + tail_kick * math.exp(-50e-6 / self.tau)) / self.final(tail_kick) - 1)
            for tail_kick in self.tails_kick
        ]
        self.assertFigures(self.nominal, "kick_settle_pct", expected, rel=5e-4)

    def test_output_below_range_before_power_down_gives_no_figure(self):
        self.assertNoFigure(self.before_low, self.figures)

    def test_no_restart_after_kick_gives_no_figure(self):
        self.assertNoFigure(self.no_restart, self.figures)


class TestmuxBench(BenchTestCase):
    tracks = [0.011, -0.013, 0.007, -0.017, 0.019, -0.005]
    sizes = [0.0005, 0.001, 0.0015, 0.002, 0.0025, 0.003]

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("testmux", "giabo_testmux.spice", "nominal")
        cls.low = run_bench("testmux", "giabo_testmux.spice", "low", ["final3=9u"])
        cls.high = run_bench("testmux", "giabo_testmux.spice", "high", ["final6=41u"])
        cls.stopped = run_bench("testmux", "giabo_testmux.spice", "stopped", ["stop4=480u"])

    def test_signed_tracking_of_each_selection(self):
        self.assertFigures(self.nominal, "track_signed_pct", [100 * track for track in self.tracks], abs_tol=1e-4)

    def test_tracking_magnitude(self):
        self.assertFigures(self.nominal, "track_pct", [100 * abs(track) for track in self.tracks], abs_tol=1e-4)

    def test_disturbance_takes_the_larger_of_rise_and_fall(self):
        # rise first after odd edges, fall first after even ones, each twice the other
        expected = [100 * size * (1 + edge / 10) for edge in range(1, 8) for size in self.sizes]
        self.assertFigures(self.nominal, "disturb_pct", expected, rel=1e-3, abs_tol=2e-4)

    def test_output_below_range_gives_no_figure(self):
        self.assertNoFigure(self.low, ["track_signed_pct", "track_pct", "disturb_pct"])

    def test_output_above_range_gives_no_figure(self):
        self.assertNoFigure(self.high, ["track_signed_pct", "track_pct", "disturb_pct"])

    def test_output_dead_at_the_end_gives_no_figure(self):
        self.assertNoFigure(self.stopped, ["track_signed_pct", "track_pct", "disturb_pct"])


class TesttrackBench(BenchTestCase):
    # replica errors of IP1 and IN1 in the stand-in, selected in that order
    tracks = [0.011, 0.019]
    figures = ("track_signed_pct", "track_pct")

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("testtrack", "giabo_testtrack.spice", "nominal")
        cls.first_swapped = run_bench("testtrack", "giabo_testtrack.spice", "first_swapped", ["flip1=-1"])
        cls.second_swapped = run_bench("testtrack", "giabo_testtrack.spice", "second_swapped", ["flip5=-1"])
        cls.low = run_bench("testtrack", "giabo_testtrack.spice", "low", ["final4=9u"])
        cls.high = run_bench("testtrack", "giabo_testtrack.spice", "high", ["final5=41u"])
        cls.stopped = run_bench("testtrack", "giabo_testtrack.spice", "stopped", ["stop3=140u"])
        cls.late = run_bench("testtrack", "giabo_testtrack.spice", "late", ["start1=100u"], errors_allowed=True)
        cls.short = run_bench("testtrack", "giabo_testtrack.spice", "short", ["halt=148u"], stops_early=True)

    def check(self, run, flips):
        signed = [100 * (flip * (1 + track) - 1) for flip, track in zip(flips, self.tracks)]
        self.assertFigures(run, "track_signed_pct", signed, abs_tol=1e-4)
        self.assertFigures(run, "track_pct", [abs(value) for value in signed], abs_tol=1e-4)

    def test_tracking_of_ip1_then_in1(self):
        self.check(self.nominal, [1, 1])

    def test_swapped_replica_of_ip1(self):
        self.check(self.first_swapped, [-1, 1])

    def test_swapped_replica_of_in1(self):
        self.check(self.second_swapped, [1, -1])

    def test_output_below_range_gives_no_figure(self):
        self.assertNoFigure(self.low, self.figures)

    def test_sunk_output_above_range_gives_no_figure(self):
        self.assertNoFigure(self.high, self.figures)

    def test_output_dead_at_the_end_gives_no_figure(self):
        self.assertNoFigure(self.stopped, self.figures)

    def test_ip1_dead_over_its_window_gives_no_figure_for_it(self):
        # IN1's figure may still be printed, since every output is live at the end
        for name in self.figures:
            with self.subTest(name=name):
                self.assertIn(self.late.values(name), ([], [100 * self.tracks[1]]))

    def test_run_stopped_before_the_end_gives_no_figure(self):
        # every output is still live over what the run reached of the last window
        self.assertNoFigure(self.short, self.figures)


class MismatchBench(BenchTestCase):
    outputs = {"p1": 20.1, "p2": 20.3, "p3": 19.8, "p4": 20.5, "n1": 19.6, "n2": 20.9}
    pairs = [
        ("p1", "p2"), ("p1", "p3"), ("p1", "p4"), ("p2", "p3"), ("p2", "p4"), ("p3", "p4"), ("n1", "n2"),
        ("p1", "n1"), ("p1", "n2"), ("p2", "n1"), ("p2", "n2"), ("p3", "n1"), ("p3", "n2"), ("p4", "n1"), ("p4", "n2"),
    ]
    parameter = {"p1": "iout1", "p2": "iout2", "p3": "iout3", "p4": "iout4", "n1": "iout5", "n2": "iout6"}
    tails = [0.3, -0.5, 0.7, -0.9, 1.1, -1.3]
    tau = 10e-6
    supplies = (1.8, 1.62, 1.98)

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("mismatch", "giabo_steady.spice", "nominal")
        # every output reflected about 20 uA, which turns every pair's order round
        cls.reflected_outputs = {name: 40 - value for name, value in cls.outputs.items()}
        cls.reflected = run_bench("mismatch", "giabo_steady.spice", "reflected", [
            " ".join(f"{cls.parameter[name]}={value:.6g}u" for name, value in cls.reflected_outputs.items())
        ])
        cls.low = run_bench("mismatch", "giabo_steady.spice", "low", ["iout2=9u"])
        cls.high = run_bench("mismatch", "giabo_steady.spice", "high", ["iout6=41u"])

        # outputs settling from time zero, read at each supply
        tails = " ".join(f"tail{index}={tail}" for index, tail in enumerate(cls.tails, 1))
        cls.settling = {
            vdd: run_bench("mismatch", "giabo_steady.spice", f"settling_vdd_{vdd}", [tails, f"tau={cls.tau}", f"vdd={vdd}"])
            for vdd in cls.supplies
        }

    def check_pairs(self, run, outputs, abs_tol=2e-5):
        for first, second in self.pairs:
            a, b = outputs[first], outputs[second]
            self.assertFigures(run, f"d_{first}_{second}", [200 * (a - b) / (a + b)], abs_tol=abs_tol)

    def test_pair_differences(self):
        self.check_pairs(self.nominal, self.outputs)

    def test_pair_differences_in_the_other_order(self):
        self.check_pairs(self.reflected, self.reflected_outputs)

    def test_pair_differences_over_the_last_window(self):
        # Over 90 to 100 us the tails still move every pair difference by 3e-3 or more, well above the
        # 2e-4 allowed here for the solver's error on moving currents.
        settled = {
            name: value * (1 + tail * mean_decay(140e-6, 150e-6, self.tau))
            for (name, value), tail in zip(self.outputs.items(), self.tails)
        }
        self.check_pairs(self.settling[1.8], settled, abs_tol=2e-4)

    def test_steady_outputs_have_no_settle_error(self):
        self.assertFigures(self.nominal, "settle_pct", [0.0] * 6, abs_tol=1e-6)
        self.assertFigures(self.reflected, "settle_pct", [0.0] * 6, abs_tol=1e-6)

    def test_settle_error_50_us_after_the_ramp_crosses_the_lowest_supply(self):
        for vdd, run in self.settling.items():
            with self.subTest(vdd=vdd):
                read = 1e-6 * 1.62 / vdd + 50e-6
                expected = [
                    100 * abs((1 + tail * math.exp(-read / self.tau)) / (1 + tail * mean_decay(140e-6, 150e-6, self.tau)) - 1)
                    for tail in self.tails
                ]
                self.assertFigures(run, "settle_pct", expected, rel=5e-4)

    def test_output_below_range_gives_no_figure(self):
        self.assertNoFigure(self.low, [f"d_{first}_{second}" for first, second in self.pairs] + ["settle_pct"])

    def test_output_above_range_gives_no_figure(self):
        self.assertNoFigure(self.high, [f"d_{first}_{second}" for first, second in self.pairs] + ["settle_pct"])


class DipBench(BenchTestCase):
    deep = [0.3, -0.5, 0.2, -0.1, 0.4, -0.25]
    shallow = [-0.2, 0.1, -0.6, 0.35, -0.15, 0.05]
    tau = 20e-6
    figures = ("settle_pct", "settle_deep_pct", "settle_shallow_pct")

    @classmethod
    def setUpClass(cls):
        cls.nominal = run_bench("dip", "giabo_dip.spice", "nominal")
        cls.low_supply = run_bench("dip", "giabo_dip.spice", "low_supply", ["vdd=1.62"])
        cls.deep_worst = run_bench("dip", "giabo_dip.spice", "deep_worst", ["deep6=-0.8"])
        cls.dead = run_bench("dip", "giabo_dip.spice", "dead", ["final2=0"])
        cls.dead_after = run_bench("dip", "giabo_dip.spice", "dead_after", ["again4=0"])

    def errors(self, deep, shallow):
        # each return is read 50 us after it, against 140 to 150 us after the second one
        decay = math.exp(-50e-6 / self.tau)
        end = [1 + tail * mean_decay(140e-6, 150e-6, self.tau) for tail in shallow]
        deep_errors = [100 * abs((1 + tail * decay) / final - 1) for tail, final in zip(deep, end)]
        shallow_errors = [100 * abs((1 + tail * decay) / final - 1) for tail, final in zip(shallow, end)]
        return deep_errors, shallow_errors

    def test_worst_output_after_each_dip(self):
        # IP2 is worst after the deep dip and IP3 after the shallow one
        deep_errors, shallow_errors = self.errors(self.deep, self.shallow)
        for run in (self.nominal, self.low_supply):
            with self.subTest(run=run.folder.name):
                self.assertFigures(run, "settle_deep_pct", [max(deep_errors)], rel=5e-4)
                self.assertFigures(run, "settle_shallow_pct", [max(shallow_errors)], rel=5e-4)

    def test_worst_over_both_dips_from_the_shallow_dip(self):
        _, shallow_errors = self.errors(self.deep, self.shallow)
        self.assertFigures(self.nominal, "settle_pct", [max(shallow_errors)], rel=5e-4)

    def test_worst_over_both_dips_from_the_deep_dip(self):
        deep = self.deep[:5] + [-0.8]
        deep_errors, shallow_errors = self.errors(deep, self.shallow)
        self.assertGreater(max(deep_errors), max(shallow_errors))
        self.assertFigures(self.deep_worst, "settle_pct", [max(deep_errors)], rel=5e-4)
        self.assertFigures(self.deep_worst, "settle_deep_pct", [deep_errors[5]], rel=5e-4)

    def test_bypass_after_each_return(self):
        for run in (self.nominal, self.low_supply):
            with self.subTest(run=run.folder.name):
                self.assertFigures(run, "bypass_deep_us", [7.0], abs_tol=2e-3)
                self.assertFigures(run, "bypass_shallow_us", [9.0], abs_tol=2e-3)

    def test_dead_output_gives_no_figure(self):
        self.assertNoFigure(self.dead, self.figures)

    def test_output_dead_after_the_second_dip_gives_no_figure(self):
        self.assertNoFigure(self.dead_after, self.figures)


if __name__ == "__main__":
    unittest.main()
