#!/usr/bin/env python3
"""Slack and violation figures of giabo_ctrl from the reports that scripts/flow_ctrl.sh leaves."""

import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")
COUNT = re.compile(r"\d+")
POINT = r"\(\s*[-\d.]+,\s*[-\d.]+\s*\)"
BOX = re.compile(rf"bbox = {POINT} - {POINT} on Layer \S+")

# key: (line with its value as a group, form of the value)
TIMING_LINES = {
    "setup": (r"worst slack max (\S+)", SLACK),
    "hold": (r"worst slack min (\S+)", SLACK),
    "slew": (r"max slew violation count (\S+)", COUNT),
    "capacitance": (r"max cap violation count (\S+)", COUNT),
    "unannotated": (r"Found (\S+) unannotated drivers\.", COUNT),
    "partly_annotated": (r"Found (\S+) partially unannotated drivers\.", COUNT),
}
LAYOUT_LINES = {
    "antenna": (r"antenna violations (\S+)", COUNT),
    "unrouted": (r"unrouted nets (\S+)", COUNT),
}


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def line_values(path, wanted):
    """Value of each wanted line, which must occur exactly once."""
    lines = read_text(path).splitlines()
    values = {}
    for key, (line_form, value_form) in wanted.items():
        found = [match[1] for match in map(re.compile(line_form).fullmatch, lines) if match]
        if len(found) != 1:
            raise FigureError(f"{path}: expected one line '{line_form}', found {len(found)}")
        if not value_form.fullmatch(found[0]):
            raise FigureError(f"{path}: cannot read '{found[0]}' in '{line_form}'")
        values[key] = float(found[0]) if value_form is SLACK else int(found[0])
    return values


def read_timing(path):
    """Worst setup and hold slack (ns) and electrical violation counts of one corner."""
    values = line_values(path, TIMING_LINES)
    missing = values.pop("unannotated") + values.pop("partly_annotated")
    if missing:
        raise FigureError(f"{path}: {missing} drivers lack the routed parasitics")
    return values


def read_layout(path):
    return line_values(path, LAYOUT_LINES)


def read_drc(path):
    """Number of violations in the detailed router's DRC report; an empty report has none."""
    violations = 0
    boxes = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line[0].isspace() and line.lstrip().startswith("srcs:"):
            continue
        elif line[0].isspace() and BOX.fullmatch(line.strip()):
            boxes += 1
        else:
            raise FigureError(f"{path}:{number}: cannot read '{line.strip()}'")
    if boxes != violations:
        raise FigureError(f"{path}: {violations} violations but {boxes} boxes")
    return violations


def figures(timing_paths, drc_path, layout_path):
    corners = {path: read_timing(path) for path in timing_paths}
    layout = read_layout(layout_path)
    violations = read_drc(drc_path) + layout["antenna"] + layout["unrouted"]
    for values in corners.values():
        violations += values["slew"] + values["capacitance"]
    return {
        "setup_slack_ns": min(values["setup"] for values in corners.values()),
        "hold_slack_ns": min(values["hold"] for values in corners.values()),
        "violations": violations,
    }, corners


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="one report for each corner")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--layout", required=True, help="antenna and open net counts")
    arguments = parser.parse_args()

    try:
        result, corners = figures(arguments.timing, arguments.drc, arguments.layout)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for path, values in corners.items():
        print(f"{Path(path).name}: setup {values['setup']:.4f} ns, hold {values['hold']:.4f} ns", file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
