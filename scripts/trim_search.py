#!/usr/bin/env python3
"""Production trim of the whole circuit through its serial port, as a tester runs it."""

import os
import re
import subprocess
import sys
from pathlib import Path

from command_bench import BenchError, environment

ROOT = Path(__file__).resolve().parent.parent
NGSPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

TARGET_UA = 20.0
BITS = 7

# Tap range of Rs: the code selects tap 37 - code, and the taps run from 0 to 79.
CODE_LOW = -42
CODE_HIGH = 37

# Serial port: 20 MHz, 1 ns edges, words of {TEN, TRIM[6:0], KICK, PD, SEL[2:0]} sent MSB first
TCK_US = 0.05
EDGE_US = 0.001
WORD_BITS = 13
WORD_START_US = 1.5
TRST_RELEASE_US = 1.2
SELECT_IP1 = 1

# The block starts from 0 V with the first word loaded during the start (slot 0). Later words
# are loaded on the running block in slots SETTLE_US apart, each read just before the next slot,
# when a change of 32 codes (about 45 %) has settled to about 0.2 % through the filters (9 us at
# most). TCK and TLD are laid out for every slot from the start, because ngspice sets no time
# step breakpoints for a waveform altered during a run, and a clock edge stepped over lets the
# flops see it twice. Only TDI is altered, and it settles 24 ns before each clock edge. A slot
# with nothing new to load reloads the word already there.
FIRST_READ_US = 40.0
SETTLE_US = 40.0
READ_US = 4.0
SLOTS = 12

# The code found is read at the corner's supply, then 40 us after each step to 1.62 and 1.98 V.
FINAL_SUPPLIES = [1.62, 1.98]
SUPPLY_SETTLE_US = 40.0

LIVE_UA = (5.0, 50.0)
OUTPUTS = ["ip1", "ip2", "ip3", "ip4", "in1", "in2"]


# Words and waveforms

def word(code, select=SELECT_IP1):
    """The 13-bit word that loads a code into the register's trim field and enables it."""
    if not -64 <= code <= 63:
        raise BenchError(f"code {code} does not fit the 7-bit trim field")
    return (1 << 12) | ((code & 0x7F) << 5) | (select & 0x7)


def slot_start(slot):
    """Time of a slot's first TDI bit, in us."""
    return WORD_START_US if slot == 0 else read_time(slot - 1) + 0.5


def read_time(slot):
    return FIRST_READ_US + slot * SETTLE_US


def tdi_pwl(words, vdd):
    """TDI points for a word in each slot, from slot 0: every bit straddles one rising TCK edge."""
    tdi = [(0.0, 0.0)]
    for slot, value in enumerate(words):
        start = slot_start(slot)
        tdi.append((start, 0.0))
        for bit in range(WORD_BITS):
            level = vdd if (value >> (WORD_BITS - 1 - bit)) & 1 else 0.0
            begin = start + bit * TCK_US
            tdi += [(begin + EDGE_US, level), (begin + TCK_US, level)]
        tdi.append((start + WORD_BITS * TCK_US + EDGE_US, 0.0))
    return tdi


def clock_pwl(vdd, slots=SLOTS):
    """TCK and TLD points for every slot: thirteen shifting edges, then one with TLD high."""
    tck = [(0.0, 0.0)]
    tld = [(0.0, 0.0)]
    for slot in range(slots):
        start = slot_start(slot)
        for edge in range(WORD_BITS + 1):
            rise = start + edge * TCK_US + TCK_US / 2
            tck += [(rise, 0.0), (rise + EDGE_US, vdd), (rise + TCK_US / 2, vdd),
                    (rise + TCK_US / 2 + EDGE_US, 0.0)]
        end = start + WORD_BITS * TCK_US
        tld += [(end, 0.0), (end + EDGE_US, vdd), (end + TCK_US, vdd), (end + TCK_US + EDGE_US, 0.0)]
    return tck, tld


def supply_pwl(vdd, steps=()):
    """The ramp from 0 V, then a 1 us step to each (time, supply)."""
    points = [(0.0, 0.0), (1.0, vdd)]
    level = vdd
    for time, supply in steps:
        points += [(time, level), (time + 1.0, supply)]
        level = supply
    return points


def vector(points):
    return "[ " + " ".join(f"{time:.4f}u {value:.4g}" for time, value in points) + " ]"


def source(points):
    return "pwl(" + " ".join(f"{time:.4f}u {value:.4g}" for time, value in points) + ")"


def deck(header, netlist, vdd):
    tdi = tdi_pwl([word(0)] * SLOTS, vdd)
    tck, tld = clock_pwl(vdd)
    return "\n".join([
        "* giabo trim search: the whole circuit, loaded through its serial port by scripts/trim_search.py",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'giabo.spice'}",
        "* KLU solver: the default one's figures in less time (Design notes)",
        ".options klu",
        "",
        f"vvdd vdd 0 {source(supply_pwl(vdd))}",
        "vvss vss 0 0",
        f"ven en_d 0 pwl(0 0 1u {vdd:g})",
        f"vtrst trst_d 0 pwl(0 0 {TRST_RELEASE_US}u 0 {TRST_RELEASE_US + EDGE_US:.4f}u {vdd:g})",
        f"vtck tck_d 0 {source(tck)}",
        f"vtdi tdi_d 0 {source(tdi)}",
        f"vtld tld_d 0 {source(tld)}",
        ".param trim_from=0",
        ".param trim_to=0",
        ".param trim_at=1",
        f".include {ROOT / 'bench' / 'harness.sp'}",
        ".end",
        "",
    ])


# Search

def successive_approximation(read):
    """Largest code whose current is at most the target, then the nearer of it and the code above.

    read(code) gives the test-pin current in uA, which rises with the code. Codes already read
    are not read again. Returns the code kept and every reading, in the order taken.
    """
    readings = {}

    def current(code):
        if code not in readings:
            readings[code] = read(code)
        return readings[code]

    offset = 0
    for bit in reversed(range(BITS)):
        trial = offset | (1 << bit)
        if current(trial - 64) <= TARGET_UA:
            offset = trial
    code = offset - 64
    if code < 63:
        below, above = current(code), current(code + 1)
        if abs(above - TARGET_UA) < abs(below - TARGET_UA):
            code += 1
    return code, readings


def margin_steps(code):
    """Steps from the code to the nearer end of the tap range, negative beyond it."""
    return min(code - CODE_LOW, CODE_HIGH - code)


def figures(code, readings, outputs, supply_outputs):
    """The row figures from the outputs at the corner's supply and at the two supply limits (uA)."""
    for current in list(outputs) + [value for pair in supply_outputs for value in pair]:
        if not LIVE_UA[0] <= current <= LIVE_UA[1]:
            raise BenchError(f"an output reads {current:.4g} uA, outside {LIVE_UA[0]} to {LIVE_UA[1]} uA")
    errors = [100 * (current / TARGET_UA - 1) for current in outputs]
    changes = [100 * abs(high - low) / current for (low, high), current in zip(supply_outputs, outputs)]
    return {
        "trim_code": code,
        "trim_steps": len(readings),
        "trim_margin_steps": margin_steps(code),
        "trim_error_pct": max(abs(error) for error in errors),
        "trim_supply_pct": max(changes),
    }


# ngspice, driven through its pipe so that the circuit is expanded once

class Session:
    def __init__(self, folder, deck_name):
        self.log = open(folder / "trim_search.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck_name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.count = 0
        self.command("echo ready")

    def command(self, *lines):
        self.count += 1
        marker = f"@@done {self.count}"
        self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError("ngspice ended before answering, see trim_search.log")
            self.log.write(line)
            if line.strip().endswith(marker) and "echo" not in line:
                break
            output.append(line.rstrip("\n"))
        failed = [line for line in output if re.search(r"\berror\b", line, re.IGNORECASE)]
        if failed:
            raise BenchError(f"ngspice: {failed[0].strip()}")
        return output

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()


def read_values(output, names):
    """Values that the session echoed as 'measured NAME VALUE'; every name must be there."""
    values = {}
    for line in output:
        words = line.split()
        if len(words) >= 3 and words[-3] == "measured":
            try:
                values[words[-2]] = float(words[-1])
            except ValueError:
                raise BenchError(f"unreadable value in '{line.strip()}'")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the simulation gave no value for {' '.join(missing)}")
    return values


class Tester:
    """One start of the block, then words loaded and pins read on the running block."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.words = [word(0)] * SLOTS
        self.slot = 0
        self.time = read_time(0)
        session.command("save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7)",
                        f"stop when time > {self.time:g}u", f"tran 100n {read_time(SLOTS) + 50:g}u 0 1u")
        self.check_time()

    def check_time(self):
        output = self.session.command("let tnow = vecmax(time)", 'echo "measured tnow $&tnow"')
        now = read_values(output, ["tnow"])["tnow"]
        if now < self.time * 1e-6 * 0.999:
            raise BenchError(f"the run ended at {now:.4g} s, before {self.time:g} us")

    def advance(self, time, changes=()):
        """Apply the source changes, then run on to time (us)."""
        self.time = time
        self.session.command(*changes, "delete all", f"stop when time > {self.time:g}u", "resume")
        self.check_time()

    def load(self, code):
        """Load a code's word in the next slot, and every later one, and run to that slot's read."""
        if word(code) == self.words[self.slot]:
            return
        if self.slot + 1 >= SLOTS:
            raise BenchError(f"the search needs more than {SLOTS} words")
        self.slot += 1
        self.words[self.slot:] = [word(code)] * (SLOTS - self.slot)
        self.advance(read_time(self.slot), [f"alter @vtdi[pwl] = {vector(tdi_pwl(self.words, self.vdd))}"])

    def read(self):
        """Every pin's current in uA, averaged over the last READ_US; sunk ones read positive."""
        lines, names = [], []
        for index in range(1, 8):
            name = f"pin{index}"
            lines += [f"meas tran {name} avg i(vl{index}) from={self.time - READ_US:g}u to={self.time:g}u",
                      f'echo "measured {name} $&{name}"']
            names.append(name)
        values = read_values(self.session.command(*lines), names)
        return [1e6 * abs(values[name]) for name in names]

    def supplies(self):
        """Each pin's current after a step to each of FINAL_SUPPLIES; later slots reload the same word."""
        readings = []
        steps = []
        for supply in FINAL_SUPPLIES:
            steps.append((self.time, supply))
            self.advance(self.time + SUPPLY_SETTLE_US, [f"alter @vvdd[pwl] = {vector(supply_pwl(self.vdd, steps))}"])
            readings.append(self.read())
        return readings


def main():
    try:
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        folder = Path(environment("SIGNOFF_DIR"))
        try:
            vdd = float(environment("SIGNOFF_VDD"))
        except ValueError:
            raise BenchError("SIGNOFF_VDD is not a number")

        (folder / ".spiceinit").write_text(NGSPICE_INIT)
        (folder / "trim_search.sp").write_text(deck(header, netlist, vdd))
        session = Session(folder, "trim_search.sp")
        try:
            tester = Tester(session, vdd)

            def read_itest(code):
                tester.load(code)
                itest = tester.read()[6]
                print(f"code {code:+d}: ITEST {itest:.4f} uA at {tester.time:g} us")
                if not LIVE_UA[0] <= itest <= LIVE_UA[1]:
                    raise BenchError(f"ITEST reads {itest:.4g} uA at code {code}")
                return itest

            code, readings = successive_approximation(read_itest)
            tester.load(code)
            final = [tester.read()] + tester.supplies()
        finally:
            session.close()
    except BenchError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1

    outputs = final[0][:6]
    supply_outputs = list(zip(final[1][:6], final[2][:6]))
    for name, current, (low, high) in zip(OUTPUTS, outputs, supply_outputs):
        print(f"{name}: {current:.4f} uA at {vdd:g} V, {low:.4f} uA at 1.62 V, {high:.4f} uA at 1.98 V")
    try:
        result = figures(code, readings, outputs, supply_outputs)
    except BenchError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
