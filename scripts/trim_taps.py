#!/usr/bin/env python3
"""Type out the tap array of Rs for cells/giabo_core.spice, or check the copy there."""

import argparse
import sys
from pathlib import Path

# Each code step moves Rs by 0.9 %, so with the core's slope of 1.3 to 1.45 (current
# against Rs) an output step stays near 1.3 % at every code.
STEP = 0.009
TAPS = 80
UNTRIMMED = 37
RS_UNTRIMMED = 10270.0
COLUMNS = 8

# res_high_po at 5.73 um, tt: head 345.83 Ohm um over (w + 0.156), body 325 Ohm a square,
# 0.247 um of extra length
WIDTH = 5.73
HEAD = 345.83 / (WIDTH + 0.1558)
SHEET = 325.0 / WIDTH
FIXED_STRIPS = 12

BEGIN = "* tap array, typed out by scripts/trim_taps.py"
END = "* end of tap array"


def strip_length(ohms):
    return round((ohms - HEAD) / SHEET - 0.247, 2)


def section():
    fixed = RS_UNTRIMMED / (1 + STEP) ** UNTRIMMED
    lines = [BEGIN]
    lines.append(f"* fixed part, {FIXED_STRIPS} strips from tap 0 to ns")
    length = strip_length(fixed / FIXED_STRIPS)
    nodes = ["t0"] + [f"f{index}" for index in range(1, FIXED_STRIPS)] + ["ns"]
    for index in range(FIXED_STRIPS):
        lines.append(f"xrf{index + 1} {nodes[index]} {nodes[index + 1]} VDD sky130_fd_pr__res_high_po "
                     f"w={WIDTH} l={length}")

    lines.append("* segments, two strips each, tap k to tap k+1 adds 0.9 % of Rs at tap k")
    for tap in range(TAPS - 1):
        ohms = fixed * (1 + STEP) ** tap * STEP
        length = strip_length(2 * ohms)
        for half in "ab":
            lines.append(f"xrt{tap}{half} t{tap + 1} t{tap} VDD sky130_fd_pr__res_high_po w={WIDTH} l={length}")

    lines.append("* tap switches, a row device and a column device in series from VDD, high VT for low leakage")
    lines.append("* At 16/0.15 um the pair drops about 0.4 kOhm, 4 % of Rs, which xcs1 and xcs2 cancel in the loop.")
    for tap in range(TAPS):
        row, column = divmod(tap, COLUMNS)
        lines.append(f"xsr{tap} m{tap} TR_B{row} VDD VDD sky130_fd_pr__pfet_01v8_hvt "
                     "w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2")
        lines.append(f"xsc{tap} t{tap} TC_B{column} m{tap} VDD sky130_fd_pr__pfet_01v8_hvt "
                     "w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=33.2 ps=33.2")
    lines.append(END)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", type=Path, help="netlist whose tap array must match")
    args = parser.parse_args()
    text = section()
    if args.check is None:
        sys.stdout.write(text)
        return 0
    netlist = args.check.read_text()
    start, stop = netlist.find(BEGIN), netlist.find(END)
    if start < 0 or stop < 0:
        print(f"trim_taps: {args.check} has no tap array", file=sys.stderr)
        return 1
    if netlist[start:stop + len(END) + 1] != text:
        print(f"trim_taps: the tap array in {args.check} differs from this script's", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
