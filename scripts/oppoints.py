#!/usr/bin/env python3
"""VDS - VDSAT of every analog MOSFET after start-up: writes bench/oppoints.sp and reads its runs."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = {"giabo_core": "xcore", "giabo_cbias": "xcbias", "giabo_bank": "xbank", "giabo_sink": "xsink"}
MOSFETS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
MARGIN_FLOOR = 0.05


class OppointError(Exception):
    pass


def mosfets(cell, text):
    """(path from the top of the harness, inner device) of each MOSFET instance of one cell."""
    found = []
    inside = False
    for line in text.splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            model = [word for word in words if "=" not in word][-1]
            if model.startswith(MOSFETS):
                found.append((f"xdut.{BLOCKS[cell]}.{words[0]}", f"m{model}"))
    if not found:
        raise OppointError(f"no MOSFET found in {cell}")
    return found


def all_mosfets():
    devices = []
    for cell in BLOCKS:
        devices += mosfets(cell, (ROOT / "cells" / f"{cell}.spice").read_text())
    return devices


def deck(devices):
    lines = [
        "* giabo oppoints: VDS and VDSAT of every analog MOSFET 60 us after a 1 us supply ramp",
        "* Written by scripts/oppoints.py from the cells' files; run it again when a device changes.",
        "",
        ".include ../cells/giabo.spice",
        ".param vdd=1.8",
        "",
        "* supply ramp and pins, inputs through 1 kOhm with 1 ns edges",
        "vvdd vdd 0 pwl(0 0 1u {vdd})",
        "vvss vss 0 0",
        "ven en_d 0 pwl(0 0 1u {vdd})",
        "vtrst trst_d 0 0",
        "vtck tck_d 0 0",
        "vtdi tdi_d 0 0",
        "vtld tld_d 0 0",
        "",
        ".param trim_from=0",
        ".param trim_to=0",
        ".param trim_at=1",
        ".include harness.sp",
        "",
        ".control",
        "save i(vl1)",
        "tran 20n 61u",
        "",
        "* BSIM4 gives VDS and VDSAT of either polarity as magnitudes in normal operation",
    ]
    for path, inner in devices:
        probe = f"@m.{path}.{inner}"
        lines += [
            f"let vds = {probe}[vds]",
            f"let vdsat = {probe}[vdsat]",
            f"let id = {probe}[id]",
            f'echo "oppoint {path} $&vds $&vdsat $&id"',
        ]
    lines += [f'echo "devices = {len(devices)}"', ".endc", ".end", ""]
    return "\n".join(lines)


def read_log(path, devices):
    """{device: (vds, vdsat, id)} of one run, with every device present exactly once."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OppointError(f"cannot read {path}: {error}")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "oppoint":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            name, reading = words[1], tuple(float(word) for word in words[2:])
        except ValueError:
            raise OppointError(f"{path}: cannot read '{line.strip()}'")
        if name in values:
            raise OppointError(f"{path}: {name} is printed twice")
        values[name] = reading
    missing = [name for name in devices if name not in values]
    if missing:
        raise OppointError(f"{path}: no operating point for {' '.join(missing)}")
    return values


def margins(runs):
    """(margin, corner, device, vds, vdsat, id) rows, smallest margin first, from {corner: {device: (vds, vdsat, id)}}."""
    rows = []
    for corner, values in runs.items():
        for device, (vds, vdsat, current) in values.items():
            rows.append((vds - vdsat, corner, device, vds, vdsat, current))
    return sorted(rows)


def table(rows):
    lines = [f"{'corner':<15} {'device':<22} {'vds V':>8} {'vdsat V':>8} {'margin V':>9} {'id uA':>9}"]
    for margin, corner, device, vds, vdsat, current in rows:
        flag = "  under 50 mV" if margin < MARGIN_FLOOR else ""
        lines.append(f"{corner:<15} {device:<22} {vds:8.3f} {vdsat:8.3f} {margin:9.3f} {1e6 * current:9.3f}{flag}")
    return "\n".join(lines)


def report(folder, devices):
    logs = sorted(Path(folder).glob("spec/oppoints/*/run.log"))
    if not logs:
        raise OppointError(f"no run.log under {folder}/spec/oppoints")
    runs = {log.parent.name: read_log(log, devices) for log in logs}
    rows = margins(runs)
    low = sum(1 for row in rows if row[0] < MARGIN_FLOOR)
    return f"{table(rows)}\n{low} of {len(rows)} device operating points have under 50 mV of VDS - VDSAT"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck").add_argument("output")
    commands.add_parser("report").add_argument("folder")
    arguments = parser.parse_args()

    try:
        devices = all_mosfets()
        if arguments.command == "deck":
            Path(arguments.output).write_text(deck(devices))
        else:
            print(report(arguments.folder, [path for path, _ in devices]))
    except OppointError as error:
        print(f"oppoints: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
