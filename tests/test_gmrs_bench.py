import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
SCRIPT = REPO / "scripts" / "gmrs_bench.py"
sys.path.insert(0, str(SCRIPT.parent))

import gmrs_bench  # noqa: E402

LIVE = [20.1e-6, 20.3e-6, 19.8e-6, 20.5e-6, -19.6e-6, -20.9e-6]


def names(devices):
    return sorted(device.name for device in devices)


def run_script(netlist):
    """Run the bench as signoff would, on a netlist that must fail before any simulation."""
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(Path(folder) / "header.spice"),
                           SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, str(SCRIPT)], env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


class DeviceSearch(unittest.TestCase):
    def setUp(self):
        self.split = gmrs_bench.read_subckt(CASES / "gmrs_split.spice")
        self.schematic = gmrs_bench.read_subckt(CASES / "gmrs_schematic.spice")

    def test_schematic_unit_pmos_and_strips(self):
        self.assertEqual(names(gmrs_bench.unit_fingers(self.schematic)), ["xpu"])
        strips, ending = gmrs_bench.rs_strips(self.schematic)
        self.assertEqual(names(strips), ["xrf1", "xrf2", "xrt0a", "xrt0b"])
        self.assertEqual(names(ending), ["xrf2"])

    def test_split_fingers_in_either_order(self):
        fingers = gmrs_bench.unit_fingers(self.split)
        self.assertEqual(names(fingers), ["x31", "x34", "x5", "x86"])
        self.assertEqual(gmrs_bench.total_width(fingers), 32)
        gmrs_bench.check_fingers(fingers, gmrs_bench.unit_fingers(self.schematic))

    def test_split_strips_with_two_at_ns(self):
        strips, ending = gmrs_bench.rs_strips(self.split)
        self.assertEqual(names(strips), ["x17", "x43", "x60", "x73", "x74"])
        self.assertEqual(names(ending), ["x73", "x74"])
        self.assertEqual({strip.name: gmrs_bench.orientation(strip) for strip in ending}, {"x73": 1, "x74": -1})

    def test_probe_names(self):
        finger = [device for device in self.split if device.name == "x5"][0]
        strip = [device for device in self.split if device.name == "x73"][0]
        drawn = [device for device in self.schematic if device.name == "xrf2"][0]
        self.assertEqual(gmrs_bench.gm_probe(finger), "@m.xdut.xcore.x5.msky130_fd_pr__pfet_01v8_lvt[gm]")
        self.assertEqual(gmrs_bench.current_probe(strip), "@r.xdut.xcore.x73.x0.rbody[i]")
        self.assertEqual(gmrs_bench.current_probe(drawn), "@r.xdut.xcore.xrf2.rbody[i]")

    def test_deck_saves_every_probe(self):
        fingers = gmrs_bench.unit_fingers(self.split)
        _, ending = gmrs_bench.rs_strips(self.split)
        text = gmrs_bench.deck(Path("header.spice"), Path("cells.spice"), fingers, ending)
        for probe in [gmrs_bench.gm_probe(finger) for finger in fingers] + [gmrs_bench.current_probe(s) for s in ending]:
            self.assertIn(f"save {probe}", text)
        self.assertEqual(text.count('echo "measured '), 6 + 1 + 4 + 2)

    def test_project_schematic_has_the_unit_pmos(self):
        fingers = gmrs_bench.unit_fingers(gmrs_bench.read_subckt(gmrs_bench.REFERENCE))
        self.assertGreater(gmrs_bench.total_width(fingers), 0)

    def test_missing_finger_fails(self):
        fingers = gmrs_bench.unit_fingers(gmrs_bench.read_subckt(CASES / "gmrs_finger_missing.spice"))
        with self.assertRaises(gmrs_bench.BenchError):
            gmrs_bench.check_fingers(fingers, gmrs_bench.unit_fingers(self.schematic))

    def test_strip_to_vdd_fails(self):
        shorted = self.split + [gmrs_bench.parse_instance(
            "x99 vdd net_2_76 vdd sky130_fd_pr__res_high_po_1p41 l=8".split(), "test")]
        with self.assertRaises(gmrs_bench.BenchError):
            gmrs_bench.rs_strips(shorted)

    def test_no_strip_at_ns_fails(self):
        cut = [device for device in self.split if device.name not in ("x73", "x74")]
        with self.assertRaises(gmrs_bench.BenchError):
            gmrs_bench.rs_strips(cut)

    def test_deck_sets_the_trim_code(self):
        fingers = gmrs_bench.unit_fingers(self.split)
        _, ending = gmrs_bench.rs_strips(self.split)
        text = gmrs_bench.deck(Path("header.spice"), Path("cells.spice"), fingers, ending, trim=-42)
        self.assertIn(".param trim_from=-42", text)

    def test_garbled_netlist_fails(self):
        with self.assertRaises(gmrs_bench.BenchError):
            gmrs_bench.read_subckt(CASES / "gmrs_garbled.spice")

    def test_missing_netlist_fails(self):
        with self.assertRaises(gmrs_bench.BenchError):
            gmrs_bench.read_subckt(CASES / "gmrs_absent.spice")


class Command(unittest.TestCase):
    def test_missing_finger_exits_non_zero(self):
        result = run_script(CASES / "gmrs_finger_missing.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("W = 24", result.stderr)
        self.assertNotIn("dev_pct", result.stdout)

    def test_garbled_netlist_exits_non_zero(self):
        result = run_script(CASES / "gmrs_garbled.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no .ends", result.stderr)

    def test_missing_netlist_exits_non_zero(self):
        result = run_script(CASES / "gmrs_absent.spice")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)


class TrimCode(unittest.TestCase):
    def test_untrimmed_without_a_parameter(self):
        self.assertEqual(gmrs_bench.trim_code({}), 0)

    def test_both_ends(self):
        self.assertEqual(gmrs_bench.trim_code({"SIGNOFF_TRIM_FROM": "-42"}), -42)
        self.assertEqual(gmrs_bench.trim_code({"SIGNOFF_TRIM_FROM": "37"}), 37)

    def test_garbled_code_fails(self):
        with self.assertRaises(gmrs_bench.BenchError):
            gmrs_bench.trim_code({"SIGNOFF_TRIM_FROM": "3u"})


class Arithmetic(unittest.TestCase):
    def test_known_answer(self):
        # 110 uS over 0.1 V / 10 uA = 10 kOhm gives 1.1
        result = gmrs_bench.figures(LIVE, 0.1, [25e-6, 27e-6, 28e-6, 30e-6], [10e-6])
        self.assertAlmostEqual(result["gm_us"], 110, places=9)
        self.assertAlmostEqual(result["rs_kohm"], 10, places=9)
        self.assertAlmostEqual(result["gm_rs"], 1.1, places=12)
        self.assertAlmostEqual(result["dev_pct"], 100 * (1.1 / gmrs_bench.GM_RS_TYPICAL - 1), places=9)

    def test_parallel_strips_add_with_their_orientation(self):
        split = gmrs_bench.read_subckt(CASES / "gmrs_split.spice")
        fingers = gmrs_bench.unit_fingers(split)
        _, ending = gmrs_bench.rs_strips(split)
        currents = {"x73": 6e-6, "x74": -4e-6}
        log = [f"measured {name} {value}" for name, value in zip(gmrs_bench.OUTPUTS, LIVE)]
        log += ["measured vrs 0.12", "No. of Data Rows : 1657"]
        log += [f"measured gm{index} 30e-6" for index in range(len(fingers))]
        log += [f"measured irs{index} {currents[strip.name]}" for index, strip in enumerate(ending)]
        measured = gmrs_bench.read_measured("\n".join(log), fingers, ending)
        self.assertAlmostEqual(sum(measured["irs"]), 10e-6, places=15)
        result = gmrs_bench.figures(**measured)
        self.assertAlmostEqual(result["rs_kohm"], 12, places=9)
        self.assertAlmostEqual(result["gm_rs"], 120e-6 * 12e3, places=9)

    def test_missing_measure_fails(self):
        split = gmrs_bench.read_subckt(CASES / "gmrs_split.spice")
        fingers = gmrs_bench.unit_fingers(split)
        _, ending = gmrs_bench.rs_strips(split)
        log = "measured ip1 2e-05\nmeasured vrs 0.1\n"
        with self.assertRaises(gmrs_bench.BenchError):
            gmrs_bench.read_measured(log, fingers, ending)

    def test_dead_or_wrong_outputs_give_no_figure(self):
        cases = {
            "low": [4e-6] + LIVE[1:],
            "high": LIVE[:3] + [61e-6] + LIVE[4:],
            "sunk output of the wrong sign": LIVE[:5] + [20e-6],
        }
        for case, outputs in cases.items():
            with self.subTest(case=case):
                self.assertIsNone(gmrs_bench.figures(outputs, 0.1, [110e-6], [10e-6]))

    def test_rs_current_out_of_range_gives_no_figure(self):
        self.assertIsNone(gmrs_bench.figures(LIVE, 0.1, [110e-6], [2e-6]))
        self.assertIsNone(gmrs_bench.figures(LIVE, 0.1, [110e-6], [-10e-6]))
        self.assertIsNone(gmrs_bench.figures(LIVE, 0.1, [110e-6], [31e-6]))


if __name__ == "__main__":
    unittest.main()
