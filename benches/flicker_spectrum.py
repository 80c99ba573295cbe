#!/usr/bin/env python3
"""Input-referred flicker of the straight and chopped transients, from out - ref of each run."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flicker_pwl import DENSITY, MODES, SEEDS, TONE_FREQUENCY  # noqa: E402

COLUMNS = ["time", "error", "input"]
SOURCE_COLUMNS = ["time", *SEEDS]

# the op point and the start of chopping settle within a few tens of us, 2 ms are dropped
SETTLE = 2e-3

# Each run is averaged over whole chopper periods from the first phase change at 5 us, which takes
# out the ripple and its harmonics before the spectrum. The average is flat to 0.6 dB at 10 kHz and
# is left in the densities.
PERIOD = 20e-6
FIRST_EDGE = 5e-6

# 0.1 s Hann segments give 10 Hz bins, so the band starts at the first bin above DC
SEGMENT = 0.1
BAND = (10.0, 1e3)
POINTS = (10.0, 100.0, 1e3)
PLOT_RANGE = (10.0, 1e4)


class DataError(ValueError):
    pass


# readers

def read_columns(path, names):
    """Columns of a text file whose first line names them, time first."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from None
    if not lines or lines[0].split() != names:
        found = " ".join(lines[0].split()) if lines else "nothing"
        raise DataError(f"{path}: expected the columns {' '.join(names)}, found {found}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise DataError(f"{path}: a line is not numeric or has a different length") from None
    if data.shape[1] != len(names) or data.shape[0] < 3:
        raise DataError(f"{path}: expected rows of {len(names)} numbers")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: time must increase and every value must be finite")
    return data.T


def read_run(path):
    """Time, out - ref and the bridge input of a run, from ngspice's wrdata with wr_vecnames set."""
    return read_columns(path, COLUMNS)


# analysis

def interval_means(time, value, width, start, stop):
    """Mean of the piecewise-linear waveform over each whole width from start to stop."""
    if start < time[0] or stop > time[-1] or stop - start < 2 * width:
        raise DataError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    edges = start + width * np.arange(int((stop - start) / width * (1 + 1e-12)) + 1)
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    inside = edges - time[index]
    area_at_edges = area[index] + inside * (value[index] + np.interp(edges, time, value)) / 2
    return np.diff(area_at_edges) / width


def tone(samples, step, frequency):
    """Complex amplitude of the tone at frequency, fitted with an offset and a slope."""
    time = step * np.arange(samples.size)
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.ones_like(time), time, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(coefficients[2], coefficients[3]), basis[:, 2:] @ coefficients[2:]


def density(samples, step, segment=SEGMENT):
    """One-sided density in V^2/Hz, Welch with Hann segments, half overlap and a linear detrend."""
    length = int(round(segment / step))
    if samples.size < length:
        raise DataError(f"{samples.size * step:.3g} s of samples is shorter than one {segment} s segment")
    return signal.welch(samples, fs=1.0 / step, window="hann", nperseg=length, noverlap=length // 2,
                        detrend="linear")


def band_rms(frequency, spectrum, low, high):
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise DataError(f"fewer than two bins from {low} to {high} Hz")
    return math.sqrt(np.trapezoid(spectrum[inside], frequency[inside]))


def point_density(frequency, spectrum, centre):
    """Root of the mean density over one third of an octave around centre."""
    inside = (frequency >= centre * 2 ** (-1 / 6)) & (frequency <= centre * 2 ** (1 / 6))
    if not inside.any():
        raise DataError(f"no bin near {centre} Hz")
    return math.sqrt(spectrum[inside].mean())


def analyse(time, error, bridge, settle=SETTLE, frequency=TONE_FREQUENCY):
    """Input-referred density and figures of one run."""
    start = FIRST_EDGE + PERIOD * math.ceil((settle - FIRST_EDGE) / PERIOD)
    output = interval_means(time, error, PERIOD, start, time[-1])
    source = interval_means(time, bridge, PERIOD, start, time[-1])

    # gain from the tone, which the period average scales alike at the input and at the output
    output_tone, fitted = tone(output, PERIOD, frequency)
    source_tone, _ = tone(source, PERIOD, frequency)
    if abs(source_tone) == 0:
        raise DataError("the bridge carries no tone")
    gain = abs(output_tone) / abs(source_tone)

    frequencies, spectrum = density((output - fitted) / gain, PERIOD)
    length = int(round(SEGMENT / PERIOD))
    figures = {"analysed_s": output.size * PERIOD, "segments": 1 + (output.size - length) // (length // 2),
               "gain": gain, "rms_uv": 1e6 * band_rms(frequencies, spectrum, *BAND)}
    for centre in POINTS:
        figures[f"density_{centre:g}hz_nv"] = 1e9 * point_density(frequencies, spectrum, centre)
    return frequencies, spectrum, figures


def sources_rms(time, first, second, stop, settle=SETTLE):
    """Rms of second - first from 10 Hz to 1 kHz over a run's span, estimated as the run's output is."""
    start = FIRST_EDGE + PERIOD * math.ceil((settle - FIRST_EDGE) / PERIOD)
    difference = interval_means(time, second - first, PERIOD, start, min(stop, time[-1]))
    frequencies, spectrum = density(difference, PERIOD)
    return band_rms(frequencies, spectrum, *BAND)


# outputs

def smoothed(frequencies, spectrum, fraction=12):
    """Mean frequency and density in bands of 1/fraction octave over the plot range, for a readable plot."""
    count = round(math.log2(PLOT_RANGE[1] / PLOT_RANGE[0]) * fraction)
    edges = PLOT_RANGE[0] * 2 ** ((np.arange(count + 2) - 0.5) / fraction)
    band = np.digitize(frequencies, edges)
    used = [index for index in np.unique(band) if 0 < index < edges.size]
    centres = np.array([frequencies[band == index].mean() for index in used])
    means = np.array([spectrum[band == index].mean() for index in used])
    return centres, means


def plot(curves, path):
    try:
        import matplotlib
    except ImportError:
        raise DataError("the plot needs matplotlib, which this Python does not have") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for mode, (frequencies, spectrum) in curves.items():
        centres, means = smoothed(frequencies, spectrum)
        axes.loglog(centres, 1e9 * np.sqrt(means), linewidth=1.0, label=mode)
    reference = np.geomspace(*PLOT_RANGE, 50)
    axes.loglog(reference, 1e9 * np.sqrt(2 * DENSITY / reference), "k--", linewidth=0.8,
                label="both pair devices, .noise")
    axes.set_xlim(*PLOT_RANGE)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    axes.set_title("Input-pair flicker in a transient, schematic, tt, 1/12 octave means", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of benches/flicker_pwl.py, with one folder per mode")
    parser.add_argument("--plot", type=Path, help="PNG of the two densities, written")
    arguments = parser.parse_args(argv)

    curves = {}
    lines = [f"# straight and chopped runs in {arguments.folder}, schematic, tt, sources of benches/flicker_pwl.py",
             f"pair_flicker_noise_rms_uv = {1e6 * math.sqrt(2 * DENSITY * math.log(BAND[1] / BAND[0])):.4g}"]
    results = {}
    try:
        source_time, *waves = read_columns(arguments.folder / "flicker_sources.txt", SOURCE_COLUMNS)
        for mode in MODES:
            time, error, bridge = read_run(arguments.folder / mode / "flicker_out.txt")
            frequencies, spectrum, figures = analyse(time, error, bridge)
            figures["sources_rms_uv"] = 1e6 * sources_rms(source_time, *waves, time[-1])
            curves[mode] = (frequencies, spectrum)
            results[mode] = figures
            lines.append(f"{mode}_run_s = {time[-1]:.4g}")
            lines += [f"{mode}_{name} = {value:.4g}" for name, value in figures.items()]
    except DataError as error:
        sys.exit(f"Error: {error}")
    lines.append(f"rms_ratio = {results['straight']['rms_uv'] / results['chopped']['rms_uv']:.4g}")

    text = "\n".join(lines) + "\n"
    (arguments.folder / "result.txt").write_text(text)
    print(text, end="")
    if arguments.plot:
        try:
            plot(curves, arguments.plot)
        except DataError as error:
            sys.exit(f"Error: {error}")


if __name__ == "__main__":
    main()
