import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import flicker_spectrum  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 1e-6


def write_run(path, time, error, bridge):
    lines = ["time error input"] + [f"{t:.12e} {e:.12e} {b:.12e}" for t, e, b in zip(time, error, bridge)]
    path.write_text("\n".join(lines) + "\n")


# estimator

def test_sine_power_lands_at_its_frequency():
    time = STEP * np.arange(300000)
    samples = 3e-6 * np.sin(2 * np.pi * 250.0 * time)
    frequency, spectrum = flicker_spectrum.density(samples, STEP)
    assert flicker_spectrum.band_rms(frequency, spectrum, 200.0, 300.0) == pytest.approx(3e-6 / math.sqrt(2), rel=0.01)
    assert flicker_spectrum.band_rms(frequency, spectrum, 10.0, 150.0) < 0.02 * 3e-6


def test_white_noise_density_and_band_rms():
    deviation = 1e-6
    samples = np.random.default_rng(5).normal(0.0, deviation, 1000000)
    frequency, spectrum = flicker_spectrum.density(samples, STEP)
    expected = 2 * deviation ** 2 * STEP
    assert flicker_spectrum.point_density(frequency, spectrum, 1e3) ** 2 == pytest.approx(expected, rel=0.05)
    assert flicker_spectrum.band_rms(frequency, spectrum, 10.0, 1e3) == pytest.approx(
        math.sqrt(expected * 990.0), rel=0.05)


def test_interval_means_are_exact_on_a_ramp():
    time = np.sort(np.concatenate([[0.0, 1e-3], np.random.default_rng(2).uniform(0.0, 1e-3, 500)]))
    means = flicker_spectrum.interval_means(time, 2.0 * time + 1.0, 1e-5, 1e-4, 9e-4)
    centres = 1e-4 + 1e-5 * (np.arange(means.size) + 0.5)
    assert means.size == 80
    assert np.allclose(means, 2.0 * centres + 1.0, rtol=0, atol=1e-12)


def test_run_gain_tone_removal_and_input_referred_rms():
    # out - ref is 100 times the input plus white noise of a known input-referred density
    rng = np.random.default_rng(11)
    time = np.sort(np.concatenate([STEP * np.arange(602001), rng.uniform(0.0, 0.602, 20000)]))
    bridge = 50e-6 * np.sin(2 * np.pi * flicker_spectrum.TONE_FREQUENCY * time)
    noise = np.interp(time, STEP * np.arange(602001), rng.normal(0.0, 1e-6, 602001))
    frequencies, spectrum, figures = flicker_spectrum.analyse(time, 100.0 * (bridge + noise) - 0.02, bridge)
    assert figures["gain"] == pytest.approx(100.0, rel=1e-3)

    expected = 2 * (1e-6) ** 2 * STEP
    assert figures["rms_uv"] == pytest.approx(1e6 * math.sqrt(expected * 990.0), rel=0.05)
    assert figures["density_1000hz_nv"] == pytest.approx(1e9 * math.sqrt(expected), rel=0.1)
    assert flicker_spectrum.point_density(frequencies, spectrum, flicker_spectrum.TONE_FREQUENCY) ** 2 < 1.5 * expected


# inputs

def test_missing_run_is_an_error(tmp_path):
    with pytest.raises(flicker_spectrum.DataError, match="flicker_out.txt"):
        flicker_spectrum.read_run(tmp_path / "flicker_out.txt")


def test_garbled_header_is_an_error():
    with pytest.raises(flicker_spectrum.DataError, match="columns"):
        flicker_spectrum.read_run(CASES / "flicker_out_garbled.txt")


def test_garbled_line_is_an_error(tmp_path):
    path = tmp_path / "flicker_out.txt"
    path.write_text("time error input\n0 0 0\n1e-6 0.1\n2e-6 0 0\n")
    with pytest.raises(flicker_spectrum.DataError, match="numeric"):
        flicker_spectrum.read_run(path)


def test_time_going_back_is_an_error(tmp_path):
    path = tmp_path / "flicker_out.txt"
    write_run(path, [0.0, 2e-6, 1e-6], [0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    with pytest.raises(flicker_spectrum.DataError, match="increase"):
        flicker_spectrum.read_run(path)


def test_run_shorter_than_a_segment_is_an_error():
    time = STEP * np.arange(20001)
    with pytest.raises(flicker_spectrum.DataError, match="segment"):
        flicker_spectrum.analyse(time, np.sin(2 * np.pi * 3e3 * time), np.sin(2 * np.pi * 3e3 * time))


def test_main_writes_figures_for_both_modes(tmp_path):
    # the straight run carries the sources' difference, the chopped run a quarter of it
    rng = np.random.default_rng(4)
    time = STEP * np.arange(112001)
    first, second = rng.normal(0.0, 2e-6, (2, time.size))
    np.savetxt(tmp_path / "flicker_sources.txt", np.column_stack([time, first, second]), header="time xm1 xm2",
               comments="")
    bridge = 50e-6 * np.sin(2 * np.pi * flicker_spectrum.TONE_FREQUENCY * time)
    for mode, scale in (("straight", 1.0), ("chopped", 0.25)):
        (tmp_path / mode).mkdir()
        write_run(tmp_path / mode / "flicker_out.txt", time, 100.0 * (bridge + scale * (second - first)), bridge)
    flicker_spectrum.main([str(tmp_path)])
    figures = dict(line.split(" = ") for line in (tmp_path / "result.txt").read_text().splitlines()[1:])
    assert float(figures["rms_ratio"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["straight_rms_uv"]) == pytest.approx(float(figures["straight_sources_rms_uv"]), rel=1e-3)
    assert float(figures["chopped_sources_rms_uv"]) == pytest.approx(float(figures["straight_sources_rms_uv"]))
    assert float(figures["straight_run_s"]) == pytest.approx(0.112, rel=1e-3)


def test_sources_without_their_header_are_an_error(tmp_path):
    (tmp_path / "flicker_sources.txt").write_text("time a b\n0 0 0\n1e-6 0 0\n2e-6 0 0\n")
    with pytest.raises(SystemExit, match="xm1 xm2"):
        flicker_spectrum.main([str(tmp_path)])


def test_smoothing_keeps_a_flat_density_flat():
    frequencies = np.arange(0.0, 25000.0, 10.0)
    centres, means = flicker_spectrum.smoothed(frequencies, np.full(frequencies.size, 4e-18))
    assert centres[0] == 10.0 and centres[-1] == pytest.approx(1e4, rel=0.03)
    assert np.all(np.diff(centres) > 0) and np.allclose(means, 4e-18)
