#!/usr/bin/env python3
"""Datasheet curves from the runs of make plots: current over supply and temperature, start-up, noise and supply rejection."""

import argparse
import csv
import math
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
ROW = "main_corners"
UNIT = "uA"
CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_LABELS = {"tt": "tt, 27 C", "slow_cold": "slow_cold, ss, -20 C", "fast_hot": "fast_hot, ff, 110 C"}
CORNER_COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SOURCE = "whole circuit, core and bank extracted, make plots"

START_CROSSING = 1.62
START_READ = 50e-6
SETTLE_BAND = 0.01
FINAL_WINDOW = 10e-6
NOISE_POINTS = (10e3, 1e6)
NOISE_ABSENT = "the bench writes it only for a live loop at its own operating point"

RIPPLE_PINS = ("ip1", "in1")
RIPPLE_SPAN = (1e3, 100e6)
RIPPLE_BAND = 1e6
RIPPLE_LIMIT = 0.4
RIPPLE_POINTS = (100e3, 1e6, 10e6, 100e6)
RIPPLE_ABSENT = "the supply bench writes it only when every output is live and its ac run starts from the settled state"


class PlotError(Exception):
    pass


def parse_where(text):
    """Corner and settings of a values.csv 'where' entry, e.g. 'tt temp=-20.0 vdd=1.8'."""
    parts = text.split()
    if not parts:
        raise ValueError("empty")
    settings = {}
    for part in parts[1:]:
        name, equals, value = part.partition("=")
        if not equals or not name or name in settings:
            raise ValueError(f"bad setting {part!r}")
        settings[name] = float(value)
    return parts[0], settings


def read_values(path, row=ROW, unit=UNIT):
    """(corner, settings, value) of every entry of ROW in a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    entries = []
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path}:1: header is not {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}: {fields!r}")
        name, where, value, value_unit, _ = fields
        try:
            corner, settings = parse_where(where)
            value = float(value)
        except ValueError as error:
            raise PlotError(f"{path}:{number}: cannot read {fields!r} ({error})") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: value is {value}")
        if name != row:
            continue
        if value_unit != unit:
            raise PlotError(f"{path}:{number}: {row} is in {value_unit!r}, not {unit}")
        entries.append((corner, settings, value))
    return entries


def same_settings(settings, wanted):
    if settings.keys() != wanted.keys():
        return False
    return all(math.isclose(settings[name], wanted[name], rel_tol=1e-9, abs_tol=1e-9) for name in wanted)


def pick(entries, corners, name, points, fixed=None, source="values"):
    """{corner: [(point, least, greatest)]} over the six outputs at each corner and point.

    values.csv does not say which output printed a value, so we draw the least and greatest of
    each run. A corner or point with no entry fails.
    """
    fixed = fixed or {}
    curves = {}
    for corner in corners:
        curve = []
        for point in points:
            wanted = dict(fixed, **{name: point})
            values = [value for where, settings, value in entries if where == corner and same_settings(settings, wanted)]
            if not values:
                settings = " ".join(f"{key}={value:g}" for key, value in sorted(wanted.items()))
                raise PlotError(f"{source}: no {ROW} value at {corner} {settings}")
            curve.append((point, min(values), max(values)))
        curves[corner] = curve
    return curves


def read_columns(path, names, absent=NOISE_ABSENT):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing ({absent})")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise PlotError(f"{path}:1: header is not {' '.join(names)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: not {len(names)} numbers: {line!r}")
        for name, value in zip(names, values):
            columns[name].append(value)
    scale = columns[names[0]]
    if len(scale) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise PlotError(f"{path}: {names[0]} does not rise from line to line")
    return columns


def crossing(times, values, level):
    """First time the waveform rises through LEVEL, interpolated."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise PlotError(f"the supply never rises through {level} V")


def value_at(times, values, time):
    """The waveform at TIME, interpolated."""
    for index in range(1, len(times)):
        if times[index - 1] <= time <= times[index]:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise PlotError(f"the run does not reach {time * 1e6:g} us")


def final_value(times, values, window=FINAL_WINDOW):
    """Time-weighted mean over the last WINDOW of the run."""
    start = times[-1] - window
    area = 0.0
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        left = max(times[index - 1], start)
        area += 0.5 * (values[index - 1] + values[index]) * (times[index] - left)
    return area / window


def settle_time(times, values, final, band=SETTLE_BAND):
    """Time after which the waveform stays within BAND of FINAL."""
    last_out = None
    for index, value in enumerate(values):
        if abs(value / final - 1) > band:
            last_out = index
    if last_out is None:
        return times[0]
    if last_out == len(values) - 1:
        raise PlotError("the waveform ends outside its settling band")
    before, after = values[last_out], values[last_out + 1]
    edge = final * (1 + band if before > final else 1 - band)
    share = (edge - before) / (after - before)
    return times[last_out] + share * (times[last_out + 1] - times[last_out])


def log_interpolate(frequencies, values, frequency):
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= frequency <= frequencies[index]:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = (math.log(frequency) - low) / (high - low) if high > low else 0.0
            return math.exp(math.log(values[index - 1]) + share * (math.log(values[index]) - math.log(values[index - 1])))
    raise PlotError(f"{frequency:g} Hz is outside the noise run")


def frequency_label(frequency):
    for scale, prefix in ((1e6, "M"), (1e3, "k")):
        if frequency >= scale:
            return f"{frequency / scale:g} {prefix}Hz"
    return f"{frequency:g} Hz"


def at_frequency(columns, frequency, source="ripple"):
    """The point that the run wrote at FREQUENCY, with no interpolation."""
    for point, gain in zip(columns["frequency"], columns["gain"]):
        if math.isclose(point, frequency, rel_tol=1e-6):
            return gain
    raise PlotError(f"{source}: no point at {frequency_label(frequency)}")


def band_peak(columns, band=RIPPLE_BAND):
    """(frequency, value) of the greatest current per volt up to BAND."""
    points = [
        (gain, frequency) for frequency, gain in zip(columns["frequency"], columns["gain"])
        if frequency <= band * (1 + 1e-6)
    ]
    if not points:
        raise PlotError(f"no point at or below {frequency_label(band)}")
    gain, frequency = max(points)
    return frequency, gain


def read_ripple(path):
    """Frequency (Hz) and current per volt of supply ripple (uA/V) of one output."""
    columns = read_columns(path, ("frequency", "gain"), absent=RIPPLE_ABSENT)
    for number, gain in enumerate(columns["gain"], 2):
        if gain <= 0:
            raise PlotError(f"{path}:{number}: current per volt is {gain:g}, not positive")
    frequencies = columns["frequency"]
    low, high = RIPPLE_SPAN
    if not (math.isclose(frequencies[0], low, rel_tol=1e-6) and math.isclose(frequencies[-1], high, rel_tol=1e-6)):
        raise PlotError(
            f"{path}: runs from {frequency_label(frequencies[0])} to {frequency_label(frequencies[-1])}, "
            f"not {frequency_label(low)} to {frequency_label(high)}"
        )
    for frequency in RIPPLE_POINTS:
        at_frequency(columns, frequency, source=path)
    return columns


def ripple_curves(folder, corners=CORNERS):
    """{corner: {pin: columns}} from the supply bench's run folders FOLDER/CORNER."""
    folder = Path(folder)
    curves = {}
    for corner in corners:
        curves[corner] = {pin: read_ripple(folder / corner / f"ripple_{pin}.txt") for pin in RIPPLE_PINS}
    return curves


def load(runs, supplies, temperatures, temperature_supply):
    runs = Path(runs)
    supply_file = runs / "supply" / "spec" / "values.csv"
    temperature_file = runs / "temperature" / "spec" / "values.csv"
    startup_folder = runs / "waves" / "spec" / "wave_startup" / "tt"
    noise_folder = runs / "waves" / "spec" / "wave_noise" / "tt"
    data = {
        "supply": pick(read_values(supply_file), CORNERS, "vdd", supplies, source=supply_file),
        "temperature": pick(
            read_values(temperature_file), ("tt",), "temp", temperatures,
            fixed={"vdd": temperature_supply}, source=temperature_file,
        )["tt"],
        "startup": read_columns(startup_folder / "startup.txt", ("time", "v(vdd)", "ip1", "in1")),
        "noise": {
            pin: read_columns(noise_folder / f"noise_{pin}.txt", ("frequency", "density"))
            for pin in ("ip1", "in1")
        },
    }
    for pin, columns in data["noise"].items():
        if any(value <= 0 for value in columns["density"]):
            raise PlotError(f"noise_{pin}.txt: a density is not positive")
    return data


def summary(data):
    """Figures read from the curves, printed with the plots."""
    lines = []
    for corner, curve in data["supply"].items():
        for point, least, greatest in (curve[0], curve[-1]):
            lines.append(f"supply {corner} {point:g} V: {least:.4f} to {greatest:.4f} uA")
    curve = data["temperature"]
    for point, least, greatest in (curve[0], curve[-1]):
        lines.append(f"temperature tt {point:g} C: {least:.4f} to {greatest:.4f} uA")

    startup = data["startup"]
    times = startup["time"]
    cross = crossing(times, startup["v(vdd)"], START_CROSSING)
    lines.append(f"startup supply crosses {START_CROSSING} V at {cross * 1e6:.3f} us")
    for pin in ("ip1", "in1"):
        final = final_value(times, startup[pin])
        settled = settle_time(times, startup[pin], final)
        error = 100 * abs(value_at(times, startup[pin], cross + START_READ) / final - 1)
        lines.append(
            f"startup {pin.upper()} final {final * 1e6:.4f} uA, within 1 % {(settled - cross) * 1e6:.2f} us "
            f"after the crossing, error {error:.3f} % at 50 us after it"
        )

    for pin, columns in data["noise"].items():
        for frequency in NOISE_POINTS:
            density = log_interpolate(columns["frequency"], columns["density"], frequency)
            lines.append(f"noise {pin.upper()} at {frequency:g} Hz: {density * 1e12:.3f} pA/sqrt(Hz)")
    return lines


def ripple_summary(curves):
    lines = []
    for corner, pins in curves.items():
        for pin, columns in pins.items():
            values = ", ".join(
                f"{at_frequency(columns, frequency):.4g} at {frequency_label(frequency)}" for frequency in RIPPLE_POINTS
            )
            frequency, peak = band_peak(columns)
            lines.append(
                f"ripple {pin.upper()} {corner} in uA/V: {values}, greatest to {frequency_label(RIPPLE_BAND)} "
                f"{peak:.4g} at {frequency_label(frequency)}"
            )
    return lines


def open_pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def draw(data, folder):
    pyplot = open_pyplot()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    size = (6.4, 4.0)

    # supply
    figure, (current_axes, change_axes) = pyplot.subplots(1, 2, figsize=size, dpi=100)
    for corner, curve in data["supply"].items():
        points = [point for point, _, _ in curve]
        reference = min(curve, key=lambda entry: abs(entry[0] - 1.8))
        for column, style in ((1, "-"), (2, "--")):
            values = [entry[column] for entry in curve]
            label = CORNER_LABELS[corner] if column == 1 else None
            current_axes.plot(points, values, style, color=CORNER_COLORS[corner], marker=".", label=label)
            change = [100 * (value / reference[column] - 1) for value in values]
            change_axes.plot(points, change, style, color=CORNER_COLORS[corner], marker=".")
    current_axes.set_xlabel("Supply (V)")
    current_axes.set_ylabel("Output current (uA)")
    current_axes.legend(fontsize="small")
    change_axes.plot([], [], "-", color="gray", label="least of six")
    change_axes.plot([], [], "--", color="gray", label="greatest of six")
    change_axes.legend(fontsize="small")
    change_axes.set_xlabel("Supply (V)")
    change_axes.set_ylabel("Change from 1.8 V (%)")
    for axes in (current_axes, change_axes):
        axes.grid(True, alpha=0.3)
    figure.suptitle(f"Output current against supply, least and greatest of six\n{SOURCE}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(folder / "plot_supply.png")
    pyplot.close(figure)

    # temperature
    figure, axes = pyplot.subplots(figsize=size, dpi=100)
    curve = data["temperature"]
    points = [point for point, _, _ in curve]
    axes.plot(points, [entry[1] for entry in curve], "-", marker=".", color="tab:blue", label="least of six")
    axes.plot(points, [entry[2] for entry in curve], "--", marker=".", color="tab:orange", label="greatest of six")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Output current (uA)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    axes.set_title(f"Output current against temperature, tt, 1.8 V\n{SOURCE}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(folder / "plot_temperature.png")
    pyplot.close(figure)

    # start-up
    startup = data["startup"]
    times = [time * 1e6 for time in startup["time"]]
    cross = crossing(startup["time"], startup["v(vdd)"], START_CROSSING) * 1e6
    figure, (current_axes, supply_axes) = pyplot.subplots(
        2, 1, figsize=size, dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 1]},
    )
    current_axes.plot(times, [value * 1e6 for value in startup["ip1"]], color="tab:blue", label="IP1")
    current_axes.plot(times, [value * 1e6 for value in startup["in1"]], "--", color="tab:orange", label="IN1")
    supply_axes.plot(times, startup["v(vdd)"], color="black")
    for axes in (current_axes, supply_axes):
        axes.axvline(cross, color="gray", linestyle=":")
        axes.axvline(cross + START_READ * 1e6, color="gray", linestyle="-.")
        axes.grid(True, alpha=0.3)
    current_axes.text(cross + 1.5, -6, "VDD at 1.62 V", fontsize="small", color="gray")
    current_axes.text(cross + START_READ * 1e6 + 1.5, -6, "50 us later", fontsize="small", color="gray")
    current_axes.set_ylabel("Output current (uA)")
    current_axes.legend(fontsize="small", loc="lower right")
    supply_axes.set_ylabel("VDD (V)")
    supply_axes.set_xlabel("Time (us)")
    supply_axes.set_xlim(0, 100)
    current_axes.set_title(f"Start-up from a 1 us supply ramp, tt\n{SOURCE}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(folder / "plot_startup.png")
    pyplot.close(figure)

    # noise
    figure, axes = pyplot.subplots(figsize=size, dpi=100)
    for (pin, columns), style in zip(data["noise"].items(), ("-", "--")):
        axes.loglog(columns["frequency"], columns["density"], style, label=pin.upper())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise current (A/sqrt(Hz))")
    axes.set_xlim(10e3, 10e6)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    axes.set_title(f"Output noise current density, tt, 1.8 V\n{SOURCE}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(folder / "plot_noise.png")
    pyplot.close(figure)


def draw_ripple(curves, folder):
    pyplot = open_pyplot()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, pins in curves.items():
        for pin, style in zip(RIPPLE_PINS, ("-", "--")):
            columns = pins[pin]
            label = CORNER_LABELS[corner] if pin == RIPPLE_PINS[0] else None
            axes.loglog(columns["frequency"], columns["gain"], style, color=CORNER_COLORS[corner], label=label)
    axes.plot(
        [RIPPLE_SPAN[0], RIPPLE_BAND], [RIPPLE_LIMIT, RIPPLE_LIMIT], ":", color="black", linewidth=2,
        label=f"limit, {RIPPLE_LIMIT:g} uA/V to {frequency_label(RIPPLE_BAND)}",
    )
    axes.plot([], [], "-", color="gray", label="IP1")
    axes.plot([], [], "--", color="gray", label="IN1")
    axes.set_xlim(*RIPPLE_SPAN)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output current per volt on VDD (uA/V)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    axes.set_title(f"Supply rejection of IP1 and IN1, at each corner's supply\n{SOURCE}", fontsize="medium")
    figure.tight_layout()
    figure.savefig(folder / "plot_ripple.png")
    pyplot.close(figure)


def numbers(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the supply, temperature, waves and ripple runs")
    parser.add_argument("doc", help="folder for the PNG files")
    parser.add_argument("--vdd", type=numbers, help="supply points, with commas between them")
    parser.add_argument("--temp", type=numbers, help="temperature points, with commas between them")
    parser.add_argument("--temp-vdd", type=float, default=1.8, help="supply of the temperature runs")
    parser.add_argument("--ripple-only", action="store_true", help="read and draw the supply-rejection curve alone")
    arguments = parser.parse_args()
    if not arguments.ripple_only and (arguments.vdd is None or arguments.temp is None):
        parser.error("--vdd and --temp are needed unless --ripple-only is given")
    try:
        data = None
        lines = []
        if not arguments.ripple_only:
            data = load(arguments.runs, arguments.vdd, arguments.temp, arguments.temp_vdd)
            lines = summary(data)
        ripple = ripple_curves(Path(arguments.runs) / "ripple" / "spec" / "supply")
        lines += ripple_summary(ripple)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if data is not None:
        draw(data, arguments.doc)
    draw_ripple(ripple, arguments.doc)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
