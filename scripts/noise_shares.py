#!/usr/bin/env python3
"""Share of each instance in the integrated output noise, from the files that bench/noise_shares.sp writes."""

import argparse
import math
import re
import sys
from pathlib import Path

OUTPUTS = ("ip1", "ip2", "ip3", "ip4", "in1", "in2")
BLOCKS = {
    "xcore": "giabo_core", "xcbias": "giabo_cbias", "xbank": "giabo_bank",
    "xsink": "giabo_sink", "xtmux": "giabo_tmux", "xctrl": "giabo_ctrl",
}
TOTAL = "onoise_total"
FLICKER = "1overf"
LINE = re.compile(r"^(\S+) = (\S+)$")
SUM_TOLERANCE = 0.01

# The bench reads the noise as a voltage at the pin, across the harness's 1 kOhm next stage.
LOAD_OHMS = 1e3


class NoiseShareError(Exception):
    pass


def read_vectors(path):
    """Every onoise_total vector of one dump, by name."""
    if not path.is_file():
        raise NoiseShareError(f"{path} is missing (the bench writes it only once the operating point check passes)")
    vectors = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise NoiseShareError(f"{path}:{number}: not a 'name = number' line: {line!r}")
        name = match.group(1)
        if not name.startswith(TOTAL):
            continue
        if not math.isfinite(value) or value < 0:
            raise NoiseShareError(f"{path}:{number}: {name} is {value}")
        if name in vectors:
            raise NoiseShareError(f"{path}:{number}: {name} is given twice")
        vectors[name] = value
    if TOTAL not in vectors:
        raise NoiseShareError(f"{path} has no {TOTAL}")
    return vectors


def elements(vectors):
    """{element: (power, flicker power)}, with each element's own terms folded into it.

    ngspice names an element's integrated noise onoise_total.m.PATH or onoise_total_r.PATH, and
    each of its terms the same name followed by .TERM (BSIM4) or _TERM (resistors).
    """
    rests = {name[len(TOTAL) + 1:]: value for name, value in vectors.items() if name != TOTAL}
    found = {}
    terms = {}
    for rest, value in rests.items():
        owner = None
        for index, character in enumerate(rest):
            if character in "._" and rest[:index] in rests:
                owner = rest[:index]
        if owner is None:
            found[rest] = value
        else:
            terms.setdefault(owner, []).append((rest[len(owner) + 1:], value))
    return {
        rest: (value**2, sum(term**2 for name, term in terms.get(rest, []) if name == FLICKER))
        for rest, value in found.items()
    }


def instance(element):
    """(block, instance) that an element belongs to.

    A kit device is a subcircuit, so its MOSFET (msky130_fd_pr__...) or its poly body and head
    are folded into the X instance that placed it.
    """
    parts = element.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and (parts[-1].startswith("msky130_fd_pr__") or parts[-1] in ("rbody", "rhead")):
        parts = parts[:-1]
    if parts[0] != "xdut":
        return "harness", ".".join(parts)
    if len(parts) > 2:
        return BLOCKS.get(parts[1], parts[1]), ".".join(parts[2:])
    return "giabo_open", ".".join(parts[1:])


def shares(vectors):
    """Total in nA rms, and (block, instance, share %, flicker % of the row) largest first."""
    total_power = vectors[TOTAL] ** 2
    if total_power <= 0:
        raise NoiseShareError(f"{TOTAL} is zero")
    rows = {}
    for element, (power, flicker) in elements(vectors).items():
        key = instance(element)
        sums = rows.setdefault(key, [0.0, 0.0])
        sums[0] += power
        sums[1] += flicker

    listed = sum(power for power, flicker in rows.values())
    if abs(listed / total_power - 1) > SUM_TOLERANCE:
        raise NoiseShareError(f"the contributions add up to {100 * listed / total_power:.2f} % of {TOTAL}")

    table = [
        (block, name, 100 * power / total_power, 100 * flicker / power if power > 0 else 0.0)
        for (block, name), (power, flicker) in rows.items()
    ]
    table.sort(key=lambda row: (-row[2], row[0], row[1]))
    return 1e9 * vectors[TOTAL] / LOAD_OHMS, table


def markdown(folder, threshold):
    lines = [
        "# Output noise shares",
        "",
        f"Written by scripts/noise_shares.py from {folder}. Each row is one instance's share of the output",
        "noise power from 10 kHz to 10 MHz, all of its terms together, and the part of that row which is 1/f.",
    ]
    for output in OUTPUTS:
        path = folder / f"noise_{output}.txt"
        vectors = read_vectors(path)
        try:
            total_na, table = shares(vectors)
        except NoiseShareError as error:
            raise NoiseShareError(f"{path}: {error}") from None
        shown = [row for row in table if row[2] >= threshold]
        rest = [row for row in table if row[2] < threshold]
        lines += [
            "",
            f"## {output.upper()}, {total_na:.3f} nA rms",
            "",
            "| Block | Instance | Share | 1/f part |",
            "|---|---|---|---|",
        ]
        lines += [f"| {block} | {name} | {share:.2f} % | {flicker:.1f} % |" for block, name, share, flicker in shown]
        lines.append(f"| | {len(rest)} more, each below {threshold:g} % | {sum(row[2] for row in rest):.2f} % | |")
        lines.append(f"| | sum | {sum(row[2] for row in table):.2f} % | |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of bench/noise_shares.sp")
    parser.add_argument("--threshold", type=float, default=0.5, help="smallest share given a row of its own, in %%")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(markdown(args.folder, args.threshold))
    except NoiseShareError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
