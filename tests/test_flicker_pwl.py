import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import flicker_pwl  # noqa: E402

CASES = Path(__file__).parent / "cases"
CORE = (CASES / "flicker_core.spice").read_text()
SOURCE = re.compile(r"^b(\S+) (\S+) (\S+) v=pwl\(min\(max\(time, (\S+)\), (\S+)\),$")


def evaluate(lines, start, stop, times):
    """Voltage from node start to node stop of a chain of the writer's B sources."""
    sources = {}
    current = None
    for line in lines:
        if match := SOURCE.match(line):
            current = {"plus": match[2], "minus": match[3], "low": float(match[4]), "high": float(match[5]),
                       "numbers": []}
            sources[match[1]] = current
        elif line.startswith("+ ") and current is not None:
            current["numbers"] += [float(word) for word in line[2:].rstrip(",)").split(",")]
    by_minus = {source["minus"]: source for source in sources.values()}
    total = np.zeros_like(times)
    node = start
    while node != stop:
        source = by_minus[node]
        points = np.array(source["numbers"]).reshape(-1, 2)
        total += np.interp(np.clip(times, source["low"], source["high"]), points[:, 0], points[:, 1])
        node = source["plus"]
    return total


# generator

def test_density_follows_the_target_at_two_frequencies():
    step = 1e-4
    wave = flicker_pwl.flicker(seed=7, count=1 << 21, step=step, density=2e-12, low=0.5, high=2e3)
    frequency, spectrum = signal.welch(wave, fs=1 / step, window="hann", nperseg=1 << 14)
    for centre in (10.0, 300.0):
        inside = (frequency > centre / 1.2) & (frequency < centre * 1.2)
        assert np.mean(frequency[inside] * spectrum[inside]) == pytest.approx(2e-12, rel=0.04)


def test_nothing_outside_the_band():
    step = 1e-5
    wave = flicker_pwl.flicker(seed=3, count=1 << 18, step=step, density=1e-12, low=10.0, high=1e3)
    spectrum = np.abs(np.fft.rfft(wave)) ** 2
    frequency = np.fft.rfftfreq(wave.size, step)
    assert spectrum[frequency > 1.2e3].sum() < 1e-6 * spectrum.sum()


def test_variance_is_the_band_integral():
    step = 1e-5
    variances = [np.var(flicker_pwl.flicker(seed, 1 << 17, step, density=1e-12, low=10.0, high=1e4))
                 for seed in range(40)]
    assert np.mean(variances) == pytest.approx(1e-12 * np.log(1e3), rel=0.05)


def test_seed_repeats_and_seeds_differ():
    first = flicker_pwl.flicker(1, 50000)
    assert np.array_equal(first, flicker_pwl.flicker(1, 50000))
    other = flicker_pwl.flicker(2, 50000)
    assert abs(np.corrcoef(np.diff(first), np.diff(other))[0, 1]) < 0.05


@pytest.mark.parametrize("arguments", [
    {"count": 1},
    {"count": 100, "step": 0.0},
    {"count": 100, "density": -1.0},
    {"count": 100, "high": 6e5},
    {"count": 100, "low": 0.0},
])
def test_impossible_request_is_refused(arguments):
    with pytest.raises(ValueError):
        flicker_pwl.flicker(1, **arguments)


# core copy

def test_sources_add_up_to_the_waveform_behind_each_gate():
    waves = {"xm1": flicker_pwl.flicker(1, 2501), "xm2": flicker_pwl.flicker(2, 2501)}
    text = flicker_pwl.core_with_sources(CORE, waves)
    lines = text.splitlines()
    assert "xm1 da g1_flicker cs cs sg13_lv_pmos w=360u l=2u ng=36" in lines
    assert "xm2 db g2_flicker cs cs sg13_lv_pmos w=360u l=2u ng=36" in lines
    assert "xm3 da da vss vss sg13_lv_nmos w=200u l=6u ng=20" in lines

    # past the end the last value holds, as in the run
    times = np.concatenate([np.arange(2501) * 1e-6, [0.5e-6, 1234.5e-6, 3e-3]])
    for device, gate in (("xm1", "g1"), ("xm2", "g2")):
        wave = waves[device]
        expected = np.interp(np.minimum(times, 2500e-6), np.arange(2501) * 1e-6, wave)
        found = evaluate(lines, gate, f"{gate}_flicker", times)
        assert np.allclose(found, expected, rtol=0, atol=1e-5 * np.abs(wave).max())


def test_segments_of_a_long_waveform_chain_in_order():
    wave = np.linspace(0.0, 1e-6, 25001)
    lines = flicker_pwl.series_sources("flicker_xm1", "g1_flicker", "g1", wave)
    names = [line.split()[0] for line in lines if line.startswith("b")]
    assert names == ["bflicker_xm1_0", "bflicker_xm1_1", "bflicker_xm1_2"]
    times = np.array([0.0, 9.9995e-3, 10e-3, 17.5e-3, 25e-3])
    assert np.allclose(evaluate(lines, "g1", "g1_flicker", times), times / 25e-3 * 1e-6, atol=1e-12)


def test_missing_device_is_an_error():
    with pytest.raises(ValueError, match="xm7"):
        flicker_pwl.core_with_sources(CORE, {"xm7": np.zeros(10)})


def test_garbled_waveform_is_an_error():
    with pytest.raises(ValueError):
        flicker_pwl.series_sources("flicker_xm1", "g1_flicker", "g1", [0.0, float("nan"), 1.0])


# run deck

def test_run_deck_loads_the_kit_and_swaps_the_core(tmp_path):
    bench = "Title\n.include netlist/ota_core.spice\n.include netlist/bias.spice\nvsup vdd 0 {vdd}\n.end\n"
    deck = flicker_pwl.run_deck(bench, tmp_path / "core.spice", "chopped", "/kit", duration=0.01).splitlines()
    assert deck[0] == "Title"
    assert ".lib /kit/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" in deck
    assert f".include {tmp_path / 'core.spice'}" in deck
    assert f".include {flicker_pwl.ROOT / 'netlist/bias.spice'}" in deck
    assert any(line.startswith(".param vdd=1.2 chopped=1 duration=0.01") for line in deck)


def test_bench_without_the_core_is_an_error(tmp_path):
    with pytest.raises(ValueError, match="core"):
        flicker_pwl.run_deck("Title\n.include netlist/bias.spice\n.end\n", tmp_path / "core.spice", "straight", "/kit",
                             duration=0.01)
