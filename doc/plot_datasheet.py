#!/usr/bin/env python3
"""Datasheet curves of Sonzero, drawn from the data files that the benches leave in a sign-off run."""
import argparse
import math
import re
import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent
ROOT = DOC.parent
sys.path.insert(0, str(ROOT))
from model.duty import average_current  # noqa: E402

LOOP_CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]
WAKE_CORNER = "slow_mos_fast_passives"
# a host's reading once out has settled, on top of the wake-up time
READ_TIME = 10e-6
RATES = [10 ** (step / 10) for step in range(31)]
CODES = 64
CELL = re.compile(r"^\* (\w+)(, extracted\b.*)?$")


class DataError(ValueError):
    pass


# readers

def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None


def read_columns(path, names, rows=None):
    """Columns of a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    lines = read_lines(path)
    if not lines or lines[0].split() != list(names):
        found = lines[0].split() if lines else "nothing"
        raise DataError(f"{path}: header {found}, expected {list(names)}")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise DataError(f"{path}:{number}: {len(words)} values, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise DataError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    count = len(columns[0])
    if rows is not None and count != rows:
        raise DataError(f"{path}: {count} rows, expected {rows}")
    if count < 2:
        raise DataError(f"{path}: {count} rows, too few for a curve")
    return columns


def increasing(path, name, values):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise DataError(f"{path}: {name} does not increase from row to row")


def read_loop(folder):
    path = Path(folder) / "loop_gain.txt"
    frequency, gain_db, phase_deg = read_columns(path, ["frequency", "loop_db", "loop_deg"])
    increasing(path, "frequency", frequency)
    if frequency[0] <= 0:
        raise DataError(f"{path}: frequency is not positive")
    return {"frequency": frequency, "gain_db": gain_db, "phase_deg": phase_deg}


def read_noise(folder):
    path = Path(folder) / "input_noise.txt"
    frequency, density = read_columns(path, ["frequency", "inoise_spectrum"])
    increasing(path, "frequency", frequency)
    if frequency[0] <= 0 or min(density) <= 0:
        raise DataError(f"{path}: frequency or density is not positive")
    return {"frequency": frequency, "density": density}


def read_chop_density(folder):
    """Straight and chopped-estimate densities at the points benches/noise_shares.py writes."""
    path = Path(folder) / "chop_noise_density.txt"
    frequency, straight, estimate = read_columns(path, ["frequency_hz", "straight_nv", "estimate_nv"])
    increasing(path, "frequency", frequency)
    if frequency[0] <= 0 or min(straight) <= 0 or min(estimate) <= 0:
        raise DataError(f"{path}: frequency or density is not positive")
    return {"frequency": frequency, "straight": straight, "estimate": estimate}


def read_chopped(folder):
    path = Path(folder) / "chopped.txt"
    time, error, code = read_columns(path, ["time_s", "error_v", "trim_code"])
    increasing(path, "time", time)
    if min(code) < -0.5 or max(code) > CODES - 0.5:
        raise DataError(f"{path}: trim code outside 0 to {CODES - 1}")
    return {"time": time, "error": error, "code": code}


def read_trim(folder):
    path = Path(folder) / "trim_transfer.txt"
    codes, out = read_columns(path, ["trim_code", "out_v"], rows=CODES)
    if codes != [float(code) for code in range(CODES)]:
        raise DataError(f"{path}: codes are not 0 to {CODES - 1} in order")
    return {"code": [int(code) for code in codes], "out": out}


def trim_offsets_mv(out):
    """Input-referred trim of each code from the midpoint of codes 31 and 32, as the trim bench
    reports its reach (unity feedback, so out reads the input-referred offset)."""
    middle = (out[CODES // 2 - 1] + out[CODES // 2]) / 2
    return [1000 * (value - middle) for value in out]


def read_calibration(folder):
    path = Path(folder) / "calibration.txt"
    names = ["time_s", "error_v", "trim_code", "done_v", "short_v"]
    time, error, code, done, short = read_columns(path, names)
    increasing(path, "time", time)
    if min(code) < -0.5 or max(code) > CODES - 0.5:
        raise DataError(f"{path}: trim code outside 0 to {CODES - 1}")
    return {"time": time, "error": error, "code": code, "done": done, "short": short}


def read_power_down(folder):
    path = Path(folder) / "power_down.txt"
    time, error, vbt, supply = read_columns(path, ["time_s", "error_v", "vbt_v", "supply_ua"])
    increasing(path, "time", time)
    return {"time": time, "error": error, "vbt": vbt, "supply": supply}


def read_values(spec):
    """Each row's figure at each corner or sample, from the values.csv of a configuration's run."""
    path = Path(spec) / "values.csv"
    lines = read_lines(path)
    if not lines or lines[0].split(",")[:3] != ["row", "where", "value"]:
        raise DataError(f"{path}: no header row,where,value")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) < 3:
            raise DataError(f"{path}:{number}: too few fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        values.setdefault(fields[0], {})[fields[1]] = value
    return values


def worst(values, row):
    """The largest figure of a row over its corners and samples."""
    if row not in values:
        raise DataError(f"values.csv: no row {row}")
    return max(values[row].values())


def read_cells(folder):
    """Each block of the run's netlist, and whether it was simulated from its extraction."""
    path = Path(folder) / "cells.spice"
    lines = read_lines(path)
    cells = {}
    for match in map(CELL.match, lines):
        if match:
            cells[match[1]] = cells.get(match[1], False) or bool(match[2])
    if "ota_core" not in cells:
        raise DataError(f"{path}: no ota_core among the cells")
    return cells


def source_text(cells):
    extracted = [name for name, drawn in cells.items() if drawn]
    schematic = [name for name, drawn in cells.items() if not drawn]
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return "; ".join(parts)


# run folders

def spec_folder(run):
    """The folder holding <bench>/<corner>, given it or the configuration's run folder above it."""
    run = Path(run)
    if (run / "spec").is_dir():
        run = run / "spec"
    if not run.is_dir():
        raise DataError(f"{run}: no such run folder")
    return run


def bench_folder(spec, bench, corner, samples=False):
    """A run of the bench at the corner. With samples, the first mismatch sample is taken where
    the run has one, because the bench's rows may run only with mismatch."""
    names = [f"{corner}_sample_1", corner] if samples else [corner]
    for name in names:
        folder = spec / bench / name
        if folder.is_dir():
            return folder
    raise DataError(f"{spec / bench}: no run at {corner}")


def collect(run):
    spec = spec_folder(run)
    loop = {corner: bench_folder(spec, "loop", corner) for corner in LOOP_CORNERS}
    noise = bench_folder(spec, "closed_loop", "tt")
    chop_noise = bench_folder(spec, "chop_noise", "tt")
    trim = bench_folder(spec, "trim", "tt")
    calibration = bench_folder(spec, "calibration", "tt", samples=True)
    chopped = bench_folder(spec, "chopped", "slow_mos_fast_passives", samples=True)
    awake = bench_folder(spec, "power_down", "tt")
    wake = bench_folder(spec, "power_down", WAKE_CORNER)
    values = read_values(spec)
    sources = {source_text(read_cells(folder)) for folder in loop.values()}
    if len(sources) != 1:
        raise DataError(f"{spec / 'loop'}: the corners ran different netlists")
    return {
        "loop": ({corner: read_loop(folder) for corner, folder in loop.items()}, sources.pop()),
        "noise": (read_noise(noise), read_chop_density(chop_noise), source_text(read_cells(noise))),
        "trim": (read_trim(trim), source_text(read_cells(trim))),
        "calibration": (read_calibration(calibration), source_text(read_cells(calibration)),
                        calibration.name),
        "chopped": (read_chopped(chopped), source_text(read_cells(chopped)), chopped.name),
        "power_down": (read_power_down(wake), source_text(read_cells(wake)), wake.name),
        "average": ({"awake_ua": read_power_down(awake)["supply"][-1],
                     "analog_ua": worst(values, "pd_current"),
                     "logic_ua": worst(values, "logic_standby") / 1000,
                     "wake_us": worst(values, "wake_time")}, source_text(read_cells(awake))),
    }


# plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def shown(folder):
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def finish(plt, figure, caption, path):
    figure.text(0.01, 0.01, caption, fontsize=6.5, va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")


def plot_loop(plt, loops, source, caption, path):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2))
    for corner, loop in loops.items():
        gain.semilogx(loop["frequency"], loop["gain_db"], label=corner)
        phase.semilogx(loop["frequency"], loop["phase_deg"], label=corner)
    gain.axhline(0, color="gray", linewidth=0.6)
    phase.axhline(-180, color="gray", linewidth=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    gain.set_title("OTA loop gain, unity feedback at 0.3 V into 2 pF", fontsize=10)
    finish(plt, figure, f"Source: {source}. {caption}", path)


def plot_noise(plt, noise, chopped, source, caption, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.loglog(noise["frequency"], [1e9 * value for value in noise["density"]], label="straight, .noise")
    axes.loglog(chopped["frequency"], chopped["estimate"], marker="o", markersize=3,
                label="chopped, estimate")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Input-referred noise density with the bridge source, tt", fontsize=10)
    note = ("The chopped curve is an estimate: .noise with the choppers straight, the pair, loads, "
            "degeneration and trim DAC at their density at 50 kHz.")
    finish(plt, figure, f"{note} Source: {source}. {caption}", path)


def plot_trim(plt, trim, source, caption, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.plot(trim["code"], trim_offsets_mv(trim["out"]), marker=".", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred trim (mV)")
    axes.set_xlim(0, CODES - 1)
    axes.grid(True, linewidth=0.3)
    axes.set_title("Trim transfer from the midpoint of codes 31 and 32, tt", fontsize=10)
    finish(plt, figure, f"Source: {source}. {caption}", path)


def waveform(plt, data, ratios, height):
    """Stacked axes over time in us, with out - ref in mV drawn in the top one."""
    figure, axes = plt.subplots(len(ratios), 1, sharex=True, figsize=(6.4, height),
                                gridspec_kw={"height_ratios": ratios})
    time = [1e6 * value for value in data["time"]]
    axes[0].plot(time, [1000 * value for value in data["error"]], linewidth=0.8)
    axes[0].set_ylabel("out - ref (mV)")
    axes[-1].set_xlabel("time (us)")
    for each in axes:
        each.grid(True, linewidth=0.3)
    return figure, axes, time


def plot_calibration(plt, calibration, source, sample, caption, path):
    figure, (error, code, logic), time = waveform(plt, calibration, [3, 2, 1.2], 5.6)
    code.plot(time, calibration["code"], linewidth=0.8)
    code.set_ylabel("trim code")
    code.set_ylim(-2, CODES + 1)
    logic.plot(time, calibration["short"], label="short", linewidth=0.8)
    logic.plot(time, calibration["done"], label="done", linewidth=0.8)
    logic.set_ylabel("V")
    logic.legend(fontsize=7, loc="center left")
    error.set_title(f"Start-up calibration and a 1 mV bridge step, {sample.replace('_', ' ')}",
                    fontsize=10)
    finish(plt, figure, f"Source: {source}, cal_ctrl in d_cosim. {caption}", path)


def plot_chopped(plt, chopped, source, sample, caption, path):
    figure, (error, code), time = waveform(plt, chopped, [3, 1.5], 4.6)
    code.plot(time, chopped["code"], linewidth=0.8)
    code.set_ylabel("trim code")
    error.set_title(f"Chopping and a 1 mV bridge step, {sample.replace('_', ' ')}", fontsize=9)
    finish(plt, figure, f"Source: {source}, cal_ctrl in d_cosim. {caption}", path)


def plot_power_down(plt, power_down, source, corner, caption, path):
    figure, (error, vbt, supply), time = waveform(plt, power_down, [3, 2, 2], 5.6)
    vbt.plot(time, power_down["vbt"], linewidth=0.8)
    vbt.set_ylabel("vbt (V)")
    supply.semilogy(time, [max(value, 1e-4) for value in power_down["supply"]], linewidth=0.8)
    supply.set_ylabel("supply (uA)")
    error.set_title(f"Power-down and wake-up at code 59, pd falls at 10 us, {corner.replace('_', ' ')}",
                    fontsize=9)
    finish(plt, figure, f"Source: {source}, analog path without the logic. {caption}", path)


def plot_average(plt, average, source, caption, path):
    standby = average["analog_ua"] + average["logic_ua"]
    currents = average_current(RATES, awake=average["awake_ua"], standby=standby,
                               wake_time=1e-6 * average["wake_us"], read_time=READ_TIME)
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.loglog(RATES, currents)
    axes.set_xlabel("readings a second")
    axes.set_ylabel("average supply current (uA)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title("Average supply current of the IP against the reading rate", fontsize=10)
    note = (f"Awake {average['awake_ua']:.1f} uA (tt) for the worst wake time of {average['wake_us']:.1f} us "
            f"plus {1e6 * READ_TIME:.0f} us of reading; standby {1000 * average['analog_ua']:.1f} nA analog "
            f"(worst corner) and {1000 * average['logic_ua']:.0f} nA logic (estimate from the flow's power "
            f"report, worst Liberty corner).")
    finish(plt, figure, f"{note} Source: {source}. {caption}", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder, such as build/signoff/sonzero")
    parser.add_argument("label", help="name of the run in the captions, such as a commit hash")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        data = collect(arguments.run)
    except DataError as error:
        sys.exit(f"plot_datasheet: {error}")

    caption = f"Run {arguments.label} of signoff/{Path(arguments.run).resolve().name}.toml"
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    plt = pyplot()
    plot_loop(plt, *data["loop"], caption, out / "loop_gain.png")
    plot_noise(plt, *data["noise"], caption, out / "input_noise.png")
    plot_trim(plt, *data["trim"], caption, out / "trim_transfer.png")
    plot_calibration(plt, *data["calibration"], caption, out / "calibration.png")
    plot_chopped(plt, *data["chopped"], caption, out / "chopped.png")
    plot_power_down(plt, *data["power_down"], caption, out / "power_down.png")
    plot_average(plt, *data["average"], caption, out / "average_current.png")


if __name__ == "__main__":
    main()
