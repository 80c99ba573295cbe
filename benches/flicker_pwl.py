#!/usr/bin/env python3
"""Seeded flicker waveforms for the input pair, and the run decks that carry them into the OTA core."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "flicker_transient.sp"
CORE = ROOT / "netlist" / "ota_core.spice"

# Gate-referred flicker of one pair device (sg13_lv_pmos 360/2 um at 4 uA), from .noise of
# benches/flicker_pmos.sp at tt taken on to 1 MHz: f S(f) = 7.37e-13 V^2 from 1 Hz to 100 Hz, that is
# 0.858 uV/rtHz at 1 Hz, as the bench's kf_v2um2 of 5.31e-10 V^2 um^2 over 720 um^2. Only the 1/f
# part is generated, the device's thermal floor of 13 nV/rtHz is left out.
DENSITY = 7.37e-13

# Samples every 1 us, 1/f from 1 Hz to 200 kHz. The top covers the chopper's third harmonic at
# 150 kHz, because the chopper folds the flicker at every odd harmonic back to the band and the
# fifth would add less than 1 % of that.
STEP = 1e-6
LOW = 1.0
HIGH = 200e3

# Seconds of each run. The chopped run costs about 17 s of one core per ms, nearly all of it at the
# phase changes, so it gets one 0.1 s segment of 10 Hz bins after 2 ms of settling (30 min). The
# straight run costs 3 s per ms and gets 0.25 s for more averages at the same resolution.
DURATIONS = {"straight": 0.25, "chopped": 0.105}
SEEDS = {"xm1": 1, "xm2": 2}

# 50 uV at 3 kHz on the bridge gives each run its own closed-loop gain
TONE_AMPLITUDE = 50e-6
TONE_FREQUENCY = 3e3

MODES = {"straight": 0, "chopped": 1}
MODELS = [
    ".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
    ".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ",
    ".lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
    ".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
]
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]

# The project's options with a looser reltol. On 2 ms of the chopped run the chopper-period means
# moved by 6 uV rms at the output against reltol 1e-5, next to 89 uV of folded flicker, and the
# straight run did not move against 1e-4. Merging the phase corners with minbreak was cheaper but
# added 50 uV, because the steps then fall differently at every change.
OPTIONS = ".options method=gear reltol=2e-3"

# A B source's pwl() has no breakpoints, where a PWL source would cut the step at every sample.
# ngspice parses one pwl() in a time that grows with the square of its length, so each waveform
# is split into sources of 10 ms in series.
SOURCE_SAMPLES = 10000
PAIRS_PER_LINE = 6


def flicker(seed, count, step=STEP, density=DENSITY, low=LOW, high=HIGH):
    """count samples, step apart, of Gaussian noise with a one-sided density of density/f from low to high."""
    if count < 2 or step <= 0 or density <= 0:
        raise ValueError("flicker needs at least two samples, a positive step and a positive density")
    if not 0 < low < high < 0.5 / step:
        raise ValueError(f"band {low} to {high} Hz does not fit below the Nyquist frequency of a {step} s step")

    # Synthesize over a power-of-two length of at least 1/low, so the lowest bins of the band exist,
    # and keep the start.
    length = 1 << math.ceil(math.log2(max(count, math.ceil(1.0 / (low * step)))))
    frequency = np.fft.rfftfreq(length, step)
    band = (frequency >= low) & (frequency <= high)
    deviation = np.zeros(frequency.size)
    deviation[band] = np.sqrt(density / frequency[band] * length / (4.0 * step))

    generator = np.random.default_rng(seed)
    spectrum = deviation * (generator.standard_normal(frequency.size) + 1j * generator.standard_normal(frequency.size))
    return np.fft.irfft(spectrum, length)[:count]


def series_sources(name, plus, minus, wave, step=STEP, samples=SOURCE_SAMPLES):
    """B sources from minus to plus whose voltages add up to wave, each clamped to its own span."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or wave.size < 2 or not np.all(np.isfinite(wave)):
        raise ValueError(f"{name}: the waveform must be a finite vector of at least two samples")

    starts = list(range(0, wave.size - 1, samples))
    lines = []
    for index, start in enumerate(starts):
        stop = min(start + samples, wave.size - 1)
        low_node = minus if index == 0 else f"{name}_{index}"
        high_node = plus if index == len(starts) - 1 else f"{name}_{index + 1}"
        values = wave[start:stop + 1] - (wave[start] if index else 0.0)
        points = [f"{sample * step:.9g}, {value:.6e}" for sample, value in zip(range(start, stop + 1), values)]
        clamped = f"min(max(time, {start * step:.9g}), {stop * step:.9g})"
        lines.append(f"b{name}_{index} {high_node} {low_node} v=pwl({clamped},")
        for first in range(0, len(points), PAIRS_PER_LINE):
            last = first + PAIRS_PER_LINE >= len(points)
            lines.append("+ " + ", ".join(points[first:first + PAIRS_PER_LINE]) + (")" if last else ","))
    return lines


def core_with_sources(text, waves, step=STEP):
    """The OTA core with each named pair device's gate moved behind a flicker source from its own gate node."""
    lines = text.splitlines()
    for device, wave in waves.items():
        pattern = re.compile(rf"^({device}\s+\S+\s+)(\S+)(\s.*)$", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ValueError(f"{device}: expected one instance line in the core, found {len(found)}")
        index = found[0]
        head, gate, tail = pattern.match(lines[index]).groups()
        shifted = f"{gate}_flicker"
        lines[index] = head + shifted + tail
        lines[index + 1:index + 1] = series_sources(f"flicker_{device}", shifted, gate, wave, step)
    if not any(line.lower().startswith(".ends") for line in lines):
        raise ValueError("the core has no .ends line")
    return "\n".join(lines) + "\n"


def run_deck(bench, core, mode, pdk, duration):
    """The bench as a run deck in one mode, with the kit's models and the core copy in place of the core."""
    lines = bench.splitlines()
    include = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
    swapped = 0
    body = []
    for line in lines[1:]:
        match = include.match(line)
        if match and Path(match[1]).name == CORE.name:
            body.append(f".include {core}")
            swapped += 1
        elif match:
            body.append(f".include {ROOT / match[1]}")
        else:
            body.append(line)
    if swapped != 1:
        raise ValueError(f"the bench includes the core {swapped} times, expected once")

    header = [lines[0], *(model.format(pdk=pdk) for model in MODELS),
              OPTIONS, ".temp 27",
              f".param vdd=1.2 chopped={MODES[mode]} duration={duration:g} step={STEP:g}",
              f".param tone_amplitude={TONE_AMPLITUDE:g} tone_frequency={TONE_FREQUENCY:g}"]
    return "\n".join(header + body) + "\n"


def spiceinit(pdk):
    osdi = [f"osdi {pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=12", *osdi]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder, written")
    parser.add_argument("--duration", type=float, help="seconds of both runs, for a short check")
    arguments = parser.parse_args(argv)

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("Error: PDK_ROOT is not set")
    durations = {mode: arguments.duration or DURATIONS[mode] for mode in MODES}
    count = round(max(durations.values()) / STEP) + 1

    waves = {device: flicker(seed, count) for device, seed in SEEDS.items()}
    folder = arguments.folder
    folder.mkdir(parents=True, exist_ok=True)
    core = folder / "ota_core_flicker.spice"
    core.write_text(core_with_sources(CORE.read_text(), waves))
    np.savetxt(folder / "flicker_sources.txt", np.column_stack([np.arange(count) * STEP, *waves.values()]),
               header="time " + " ".join(waves), comments="", fmt="%.9g")
    for mode in MODES:
        (folder / mode).mkdir(exist_ok=True)
        (folder / mode / "run.sp").write_text(run_deck(BENCH.read_text(), core.resolve(), mode, pdk, durations[mode]))
        (folder / mode / ".spiceinit").write_text(spiceinit(pdk))
    for device, wave in waves.items():
        print(f"{device}_flicker_uvrms = {1e6 * np.std(wave):.4g}")


if __name__ == "__main__":
    main()
