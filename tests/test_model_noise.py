"""The model's noise equations against densities with known integrals."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import noise  # noqa: E402

FLICKER = 2.0e-12   # V2/Hz at 1 Hz
WHITE = 4.0e-16     # V2/Hz


def density(frequency):
    return FLICKER / frequency + WHITE


def expected(f_low, f_high):
    return math.sqrt(FLICKER * math.log(f_high / f_low) + WHITE * (f_high - f_low))


def test_band_rms_of_a_known_density():
    assert noise.band_rms(density, 1, 1e3) == pytest.approx(expected(1, 1e3), rel=1e-6)


@pytest.mark.parametrize("wrong", [
    lambda: noise.band_rms(lambda f: 2 * density(f), 1, 1e3),   # a factor of 2 in power
    lambda: noise.band_rms(density, 1, 1e2),                      # band edge at 100 Hz
    lambda: noise.band_rms(density, 0.1, 1e3),                    # band edge at 0.1 Hz
    lambda: noise.band_rms(density, 1, 1e4),                      # band edge at 10 kHz
])
def test_a_factor_of_2_or_a_wrong_band_edge_is_caught(wrong):
    assert wrong() != pytest.approx(expected(1, 1e3), rel=1e-3)


def passive_free(**overrides):
    p = dict(flicker=FLICKER, white=WHITE, sig=0.0, ref=0.0, switch=0.0, rg_noise=0.0,
             rf_noise=0.0, rf=2.475e6, rg=20e3, rth=5e3)
    p.update(overrides)
    return p


def test_model_rms_integrates_from_1_hz_to_1_khz():
    assert noise.model_rms(passive_free()) == pytest.approx(expected(1, 1e3), rel=1e-6)


def test_thermal_density_is_4ktr():
    # 4 k T R of 5 kOhm at 27 C, as ngspice gives for the bridge's node
    assert noise.thermal_density(5e3, 27) == pytest.approx(8.28803e-17, rel=1e-5)


def test_bridge_and_resistors_refer_to_the_input_by_the_loop_equations():
    s = noise.thermal_density(5e3, 27)
    both_halves = passive_free(flicker=0.0, white=0.0, sig=s, ref=s)
    assert noise.model_rms(both_halves) == pytest.approx(math.sqrt(2 * s * 999), rel=1e-6)
    rg = passive_free(flicker=0.0, white=0.0, rg_noise=s)
    weight = (2.475e6 - 5e3) / (2.475e6 + 20e3)
    assert noise.model_rms(rg) == pytest.approx(weight * math.sqrt(s * 999), rel=1e-6)
    rf = passive_free(flicker=0.0, white=0.0, rf_noise=s)
    gain = (2.475e6 + 20e3) / (20e3 + 5e3)
    assert gain == pytest.approx(99.8)
    assert noise.model_rms(rf) == pytest.approx(math.sqrt(s * 999) / gain, rel=1e-6)


def test_fit_recovers_flicker_and_floor():
    frequency = [10 ** (k / 20) for k in range(81)]
    flicker, white, error = noise.fit_flicker_white(frequency, [density(f) for f in frequency])
    assert flicker == pytest.approx(FLICKER, rel=1e-9)
    assert white == pytest.approx(WHITE, rel=1e-9)
    assert error < 1e-9


def test_fit_rejects_a_density_with_no_floor():
    frequency = [10 ** (k / 20) for k in range(81)]
    with pytest.raises(ValueError):
        noise.fit_flicker_white(frequency, [FLICKER / f ** 1.5 for f in frequency])


def test_error_db_is_20_log_of_the_rms_ratio():
    assert noise.error_db(1.122018, 1.0) == pytest.approx(1.0, abs=1e-5)
