#!/usr/bin/env python3
"""Logic testbench and reset test of giabo_ctrl in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")


class BenchError(Exception):
    pass


def read_log(text, figures, marker, counted):
    """Integer figures and FAIL lines of one testbench log.

    The log must hold the marker line, each figure exactly once as a whole number, and as many
    FAIL lines as the figure named by counted."""
    lines = [line.strip() for line in text.splitlines()]
    if marker not in lines:
        raise BenchError(f"the simulation did not reach its end (no '{marker}' line)")

    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in figures:
            continue
        name, text_value = match.groups()
        if name in values:
            raise BenchError(f"'{name}' is printed twice")
        if not re.fullmatch(r"\d+", text_value):
            raise BenchError(f"cannot read '{line}'")
        values[name] = int(text_value)

    missing = [name for name in figures if name not in values]
    if missing:
        raise BenchError(f"no '{missing[0]} =' line")

    failed = [line for line in lines if line.startswith("FAIL ")]
    if values[counted] != len(failed):
        raise BenchError(f"{counted} = {values[counted]}, but {len(failed)} FAIL lines were printed")
    return values, failed


def compile_bench(name, top, sources, run_dir, defines=()):
    image = run_dir / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *defines, "-s", top, "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (run_dir / f"{name}.compile.log").write_text(result.stdout)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{name} did not compile:\n{result.stdout.strip()}")
    return image


def simulate(name, image, run_dir, plusargs=()):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=run_dir, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = run_dir / f"{name}.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with status {result.returncode} on {name} (log: {log})")
    return result.stdout


def read_run(name, text, figures, marker, counted):
    try:
        return read_log(text, figures, marker, counted)
    except BenchError as error:
        raise BenchError(f"{name}: {error}")


def run(run_dir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_VERILOG
    kit_files = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    if not os.environ.get("PDK_ROOT") or not all(path.is_file() for path in kit_files):
        raise BenchError(f"cannot read the kit's cell models under $PDK_ROOT/{KIT_VERILOG}")
    gates = ROOT / "build" / "ctrl" / "giabo_ctrl.v"
    if not gates.is_file():
        raise BenchError(f"{gates} is missing (run make ctrl)")

    rtl = ROOT / "rtl" / "giabo_ctrl.sv"
    model = ROOT / "model" / "giabo_model.sv"
    logic_tb = ROOT / "bench" / "logic_tb.sv"
    reset_tb = ROOT / "bench" / "reset_tb.sv"
    run_dir.mkdir(parents=True, exist_ok=True)

    # Compile all four before simulating any
    logic_images = {
        "logic_rtl": compile_bench("logic_rtl", "logic_tb", [logic_tb, model, rtl], run_dir),
        "logic_gates": compile_bench("logic_gates", "logic_tb", [logic_tb, model, gates, *kit_files], run_dir,
                                     GATE_DEFINES),
    }
    reset_rtl_image = compile_bench("reset_rtl", "reset_tb", [reset_tb, model, rtl], run_dir)
    reset_gates_image = compile_bench("reset_gates", "reset_tb", [reset_tb, model, gates, *kit_files], run_dir,
                                      GATE_DEFINES)

    # The testbench runs on the RTL and on the synthesised gates, and both count
    checks = 0
    failures = 0
    logic_failed = []
    for name, image in logic_images.items():
        text = simulate(name, image, run_dir, [f"+netlist={name.split('_')[1]}"])
        values, failed = read_run(name, text, ("checks", "failures"), "logic_tb finished", "failures")
        checks += values["checks"]
        failures += values["failures"]
        logic_failed += failed

    unknowns = 0
    reset_failed = []
    for name, image in (("reset_rtl", reset_rtl_image), ("reset_gates", reset_gates_image)):
        text = simulate(name, image, run_dir, [f"+netlist={name.split('_')[1]}"])
        values, failed = read_run(name, text, ("reset_unknowns",), "reset_tb finished", "reset_unknowns")
        unknowns += values["reset_unknowns"]
        reset_failed += failed
    return failures, checks, unknowns, logic_failed + reset_failed


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        failures, checks, unknowns, failed = run(run_dir)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for line in failed:
        print(line)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
