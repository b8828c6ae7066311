import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
TOP = REPO / "cells" / "giabo.spice"
RTL = REPO / "rtl" / "giabo_ctrl.sv"

OUTPUTS = (["TDO", "off", "off_b", "kick", "kick_b"] + [f"tsel{k}" for k in range(6)]
           + [f"tr_b{k}" for k in range(10)] + [f"tc_b{k}" for k in range(8)])

TESTBENCH = """
module held_tb;
    logic TDO, off, off_b, kick, kick_b;
    logic [5:0] tsel;
    logic [9:0] tr_b;
    logic [7:0] tc_b;
    giabo_ctrl dut (.TCK(1'b0), .TDI(1'b0), .TLD(1'b0), .TRST_N(1'b0), .EN(1'bEN_LEVEL), .TRIM_IN(7'd0),
                    .TDO, .off, .off_b, .kick, .kick_b, .tsel, .tr_b, .tc_b);
    initial begin
        #1;
        $display("TDO=%b off=%b off_b=%b kick=%b kick_b=%b", TDO, off, off_b, kick, kick_b);
        for (int k = 0; k < 6; k++) $display("tsel%0d=%b", k, tsel[k]);
        for (int k = 0; k < 10; k++) $display("tr_b%0d=%b", k, tr_b[k]);
        for (int k = 0; k < 8; k++) $display("tc_b%0d=%b", k, tc_b[k]);
    end
endmodule
"""


def subckt(text, name):
    """Lines of a subcircuit, continuation lines joined, without its .subckt and .ends lines."""
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise AssertionError(f"{name} is not in {TOP}")
    joined = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    return joined[0].split()[2:], joined[1:-1]


def held_levels(en):
    """Each output of giabo_ctrl_held, from its inverter and the inverter's input."""
    _, body = subckt(TOP.read_text(), "giabo_ctrl_held")
    inputs = {}
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        output, gate = words[1], words[2]
        inputs.setdefault(output, set()).add(gate)
    levels = {"VDD": 1, "VSS": 0, "EN": en}
    for _ in range(len(inputs) + 1):
        for output, gates in inputs.items():
            if len(gates) != 1:
                raise AssertionError(f"{output} is driven from more than one input: {gates}")
            gate = next(iter(gates))
            if gate in levels:
                levels[output] = 1 - levels[gate]
    return {name: levels.get(name) for name in OUTPUTS}


def rtl_levels(en):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} not found on PATH")
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "held_tb.sv"
        bench.write_text(TESTBENCH.replace("EN_LEVEL", str(en)))
        image = Path(folder) / "held_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "held_tb", "-o", str(image), str(RTL), str(bench)],
                       check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    levels = {}
    for name, value in re.findall(r"(\w+)=([01xz])", result.stdout):
        levels[name] = int(value) if value in "01" else value
    return {name: levels.get(name) for name in OUTPUTS}


class HeldLogic(unittest.TestCase):
    def test_held_outputs_are_the_logic_at_reset_with_en_high(self):
        self.assertEqual(held_levels(1), rtl_levels(1))

    def test_held_outputs_follow_en_low_as_the_logic(self):
        self.assertEqual(held_levels(0), rtl_levels(0))

    def test_held_top_is_the_open_top_with_the_held_logic(self):
        text = TOP.read_text()
        open_ports, open_body = subckt(text, "giabo_open")
        held_ports, held_body = subckt(text, "giabo_held")
        self.assertEqual(held_ports, open_ports)
        swapped = [line.replace(" giabo_ctrl", " giabo_ctrl_held") if line.startswith("xctrl ") else line
                   for line in open_body]
        self.assertEqual(held_body, swapped)

    def test_held_harness_is_the_harness_around_the_held_top(self):
        harness = (REPO / "bench" / "harness.sp").read_text().splitlines()
        held = (REPO / "bench" / "harness_held.sp").read_text().splitlines()
        self.assertEqual(len(held), len(harness))
        for ours, theirs in zip(held[1:], harness[1:]):
            if theirs.startswith("xdut "):
                self.assertEqual(ours, theirs.replace(" giabo_open", " giabo_held"))
            else:
                self.assertEqual(ours, theirs)

    def test_every_held_deck_keeps_the_logic_still(self):
        # giabo_held ignores the port and TRIM_IN, so a deck on it must hold both where the stand-in does.
        still = ["vtrst trst_d 0 0", "vtck tck_d 0 0", "vtdi tdi_d 0 0", "vtld tld_d 0 0",
                 ".param trim_from=0", ".param trim_to=0"]
        decks = [deck for deck in sorted((REPO / "bench").glob("*.sp"))
                 if ".include harness_held.sp" in deck.read_text().splitlines()]
        self.assertTrue(decks, "no deck runs on giabo_held")
        for deck in decks:
            lines = deck.read_text().splitlines()
            with self.subTest(deck=deck.name):
                for line in still:
                    self.assertIn(line, lines)
                self.assertFalse([line for line in lines if re.match(r"\s*(alter|alterparam)\b.*(trim|tck|trst)", line,
                                                                       re.IGNORECASE)])


if __name__ == "__main__":
    unittest.main()
