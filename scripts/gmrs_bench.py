#!/usr/bin/env python3
"""gm of the core's unit PMOS times Rs, on whatever netlist of giabo_core signoff hands over."""

import os
import re
import subprocess
import sys
from pathlib import Path

import command_bench
from command_bench import BenchError, environment

# Typical gm times Rs, read by this bench on the extracted core at tt and 27 C. Record it again whenever
# the core changes, since gm_rs is taken against it.
GM_RS_TYPICAL = 1.15806

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = ROOT / "cells" / "giabo_core.spice"
CORE = "giabo_core"
CORE_PATH = "xdut.xcore"
UNIT_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
STRIP_MODEL = "sky130_fd_pr__res_high_po"
LIVE_UA = (5.0, 60.0)
OUTPUTS = ["ip1", "ip2", "ip3", "ip4", "in1", "in2"]


class Device:
    def __init__(self, name, nets, model, params):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params


def read_subckt(path, cell=CORE):
    """Devices of one subcircuit, with names and nets in lower case."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read netlist {path}: {error}")

    # join continuation lines
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = None
    inside = False
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if devices is not None:
                raise BenchError(f"{path} defines {cell} twice")
            devices = []
            inside = True
        elif devices is not None and inside:
            if words[0] == ".ends":
                inside = False
            elif words[0] == ".subckt":
                raise BenchError(f"{path}: {cell} has no .ends before the next .subckt")
            elif words[0].startswith("x"):
                devices.append(parse_instance(words, path))
    if devices is None:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    if inside:
        raise BenchError(f"{path}: {cell} has no .ends")
    return devices


def parse_instance(words, path):
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        params[key] = value
    if len(positional) < 3 or any("=" not in word for word in words[len(positional):]):
        raise BenchError(f"{path}: cannot read instance line '{' '.join(words)}'")
    return Device(positional[0], positional[1:-1], positional[-1], params)


def number(device, key):
    try:
        return float(device.params[key])
    except (KeyError, ValueError):
        raise BenchError(f"{device.name} has no readable {key}")


def unit_fingers(devices):
    """Fingers of the unit PMOS: the diode on VGP (the wide PMOS has its drain on dw)."""
    fingers = []
    for device in devices:
        if device.model != UNIT_MODEL or len(device.nets) != 4:
            continue
        drain, gate, source, _ = device.nets
        if gate == "vgp" and "vgp" in (drain, source):
            fingers.append(device)
    if not fingers:
        raise BenchError("no finger of the unit PMOS (gate and one end on VGP)")
    return fingers


def rs_strips(devices):
    """Strips of Rs, walked from ns through the fixed part and the tap segments, and the ones that end on ns."""
    resistors = [device for device in devices if device.model.startswith(STRIP_MODEL) and len(device.nets) == 3]
    strips = []
    reached = {"ns"}
    frontier = ["ns"]
    while frontier:
        net = frontier.pop()
        for resistor in resistors:
            ends = resistor.nets[:2]
            if resistor in strips or net not in ends or ends[0] == ends[1]:
                continue
            strips.append(resistor)
            other = ends[1] if ends[0] == net else ends[0]
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if "vdd" in reached:
        raise BenchError("a res_high_po strip joins VDD to the chain of Rs, which only tap switches may do")
    ending = [strip for strip in strips if "ns" in strip.nets[:2]]
    if not ending:
        raise BenchError("no res_high_po strip ends on ns")
    return strips, ending


def total_width(fingers):
    return sum(number(finger, "w") for finger in fingers)


def check_fingers(fingers, reference_fingers):
    found = total_width(fingers)
    expected = total_width(reference_fingers)
    if abs(found / expected - 1) > 0.005:
        names = " ".join(finger.name for finger in fingers)
        raise BenchError(f"unit PMOS fingers ({names}) add up to W = {found:g} um, the schematic has {expected:g} um")


def gm_probe(finger):
    return f"@m.{CORE_PATH}.{finger.name}.m{finger.model}[gm]"


def current_probe(strip):
    # The kit's width variants (res_high_po_1p41 and others) wrap res_high_po as x0.
    inner = "rbody" if strip.model == STRIP_MODEL else "x0.rbody"
    return f"@r.{CORE_PATH}.{strip.name}.{inner}[i]"


def orientation(strip):
    """+1 where rbody's current flows into ns, since rbody runs from the head towards r1."""
    return 1 if strip.nets[1] == "ns" else -1


def deck(header, netlist, fingers, ending, trim=0):
    probes = [gm_probe(finger) for finger in fingers] + [current_probe(strip) for strip in ending]
    lines = [
        "* giabo gmrs: unit PMOS gm and Rs, written by scripts/gmrs_bench.py for this netlist",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'giabo.spice'}",
        "* KLU solver: the default one's figures in less time (Design notes)",
        ".options klu",
        "",
        "* supply ramp and pins, inputs through 1 kOhm with 1 ns edges",
        "vvdd vdd 0 pwl(0 0 1u {vdd})",
        "vvss vss 0 0",
        "ven en_d 0 pwl(0 0 1u {vdd})",
        "vtrst trst_d 0 0",
        "vtck tck_d 0 0",
        "vtdi tdi_d 0 0",
        "vtld tld_d 0 0",
        f".param trim_from={trim}",
        ".param trim_to=0",
        ".param trim_at=1",
        f".include {ROOT / 'bench' / 'harness.sp'}",
        "",
        ".control",
        f"save i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) v(vdd) v({CORE_PATH}.ns)",
    ]
    lines += [f"save {probe}" for probe in probes]
    lines += ["tran 100n 100u 0 1u", "", "* settled window"]
    window = "from=90u to=100u"
    for index, name in enumerate(OUTPUTS, start=1):
        lines.append(f"meas tran {name} avg i(vl{index}) {window}")
    lines.append(f"let vrs_t = v(vdd) - v({CORE_PATH}.ns)")
    lines.append(f"meas tran vrs avg vrs_t {window}")
    for index, finger in enumerate(fingers):
        lines += [f"let gm{index}_t = {gm_probe(finger)}", f"meas tran gm{index} avg gm{index}_t {window}"]
    for index, strip in enumerate(ending):
        lines += [f"let irs{index}_t = {current_probe(strip)}", f"meas tran irs{index} avg irs{index}_t {window}"]
    names = OUTPUTS + ["vrs"] + [f"gm{i}" for i in range(len(fingers))] + [f"irs{i}" for i in range(len(ending))]
    lines += ["", "* read back by scripts/gmrs_bench.py"]
    lines += [f'echo "measured {name} $&{name}"' for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_measured(log, fingers, ending):
    wanted = OUTPUTS + ["vrs"] + [f"gm{i}" for i in range(len(fingers))] + [f"irs{i}" for i in range(len(ending))]
    values = command_bench.read_measured(log, wanted)
    return {
        "outputs": [values[name] for name in OUTPUTS],
        "vrs": values["vrs"],
        "gm": [values[f"gm{i}"] for i in range(len(fingers))],
        "irs": [values[f"irs{i}"] * orientation(strip) for i, strip in enumerate(ending)],
    }


def figures(outputs, vrs, gm, irs):
    """gm_us, rs_kohm, gm_rs and dev_pct, or None unless the outputs and twice the Rs current are live."""
    currents_ua = [1e6 * value for value in outputs[:4]] + [-1e6 * value for value in outputs[4:]]
    rs_current = sum(irs)
    currents_ua.append(2e6 * rs_current)
    low, high = LIVE_UA
    if not all(low <= current <= high for current in currents_ua):
        return None
    gm_total = sum(gm)
    rs = vrs / rs_current
    return {
        "gm_us": 1e6 * gm_total,
        "rs_kohm": 1e-3 * rs,
        "gm_rs": gm_total * rs,
        "dev_pct": 100 * (gm_total * rs / GM_RS_TYPICAL - 1),
    }


def trim_code(environ):
    """The TRIM_IN code of this run, from a row's at = {trim_from = ...}; zero, the untrimmed tap, without one."""
    text = environ.get("SIGNOFF_TRIM_FROM", "0")
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_TRIM_FROM is '{text}', not a whole code")


def main():
    try:
        netlist = Path(environment("SIGNOFF_NETLIST"))
        header = Path(environment("SIGNOFF_HEADER"))
        folder = Path(environment("SIGNOFF_DIR"))
        trim = trim_code(os.environ)

        # devices by nets
        devices = read_subckt(netlist)
        fingers = unit_fingers(devices)
        check_fingers(fingers, unit_fingers(read_subckt(REFERENCE)))
        strips, ending = rs_strips(devices)
        print(f"unit PMOS: {' '.join(finger.name for finger in fingers)}")
        print(f"Rs strips: {' '.join(strip.name for strip in strips)}, ending on ns: {' '.join(s.name for s in ending)}")

        # simulation
        (folder / "gmrs.sp").write_text(deck(header.resolve(), netlist.resolve(), fingers, ending, trim))
        result = subprocess.run(
            ["ngspice", "-b", "gmrs.sp"], cwd=folder, stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        (folder / "gmrs.log").write_text(result.stdout)
        errors = [line for line in result.stdout.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice failed (exit {result.returncode}), see {folder / 'gmrs.log'}")
        measured = read_measured(result.stdout, fingers, ending)
    except BenchError as error:
        print(f"gmrs: {error}", file=sys.stderr)
        return 1

    # figures
    result = figures(**measured)
    if result is None:
        print("an output or twice the current in Rs is outside 5 to 60 uA, so no gm times Rs is given")
        return 0
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
