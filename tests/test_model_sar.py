"""cal_ctrl's search in the model, on known offsets with an ideal DAC."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import sar  # noqa: E402

HALF = 75e-6                          # half a step, V
WEIGHTS = HALF * 2.0 ** np.arange(6)  # ideal binary groups
GAIN = 125                            # shorted-mode gain
# e(c) = V + (2c - 63) HALF; with the search cell at half a step, the search keeps the
# largest code c with V + (2c - 64) HALF <= 0, so V = -16 HALF puts the boundary at code 40
BOUNDARY_40 = -16 * HALF


def run(offset, comparator=0.0, shift=HALF):
    code = sar.search(offset, WEIGHTS, shift, comparator, GAIN)
    return int(code), float(sar.residual(offset, WEIGHTS, code))


def test_just_below_a_code_boundary_keeps_the_code():
    code, residual = run(BOUNDARY_40 - 0.01 * HALF)
    assert code == 40
    assert residual == pytest.approx(0.99 * HALF)


def test_just_above_a_code_boundary_takes_the_code_below():
    code, residual = run(BOUNDARY_40 + 0.01 * HALF)
    assert code == 39
    assert residual == pytest.approx(-0.99 * HALF)


def test_zero_offset_ends_at_the_reset_code_within_half_a_step():
    code, residual = run(0.0)
    assert code == 32
    assert residual == pytest.approx(HALF)


def test_without_the_search_cell_the_residual_is_one_sided():
    # an offset where code 32 would leave nothing: the plain search leaves nearly a full step
    offset = -HALF + 1e-3 * HALF
    code, residual = run(offset, shift=0.0)
    assert code == 31
    assert residual == pytest.approx(-2 * HALF, rel=1e-2)
    code, residual = run(offset)
    assert code == 32
    assert abs(residual) < 0.01 * HALF


def test_comparator_offset_moves_the_threshold_by_its_value_over_the_gain():
    # a comparator offset of one step at the output of the gain moves the boundary up a code
    code, _ = run(BOUNDARY_40 - 0.01 * HALF, comparator=GAIN * 2 * HALF)
    assert code == 41


def test_both_ends_saturate_without_wrapping():
    code, residual = run(100 * HALF)
    assert code == 0
    assert residual == pytest.approx(37 * HALF)
    code, residual = run(-100 * HALF)
    assert code == 63
    assert residual == pytest.approx(-37 * HALF)
    # one step inside each end still resolves
    assert run(62 * HALF - 0.01 * HALF)[0] == 1
    assert run(-62 * HALF - 0.01 * HALF)[0] == 63


def test_every_code_is_reached_and_residuals_stay_within_half_a_step():
    offsets = np.linspace(-63.9 * HALF, 63.9 * HALF, 4001)
    codes = sar.search(offsets, WEIGHTS, HALF, 0.0, GAIN)
    residuals = sar.residual(offsets, WEIGHTS, codes)
    assert set(codes.tolist()) == set(range(64))
    assert np.all(np.abs(residuals) <= HALF * (1 + 1e-9))


def test_yield_counts_the_share_within_the_limit():
    assert sar.yield_pct(np.array([0.1e-3, -0.4e-3, 0.6e-3, -0.5e-3]), 0.5e-3) == 75.0


def test_draws_repeat_with_their_seed():
    p = dict(ota_mean=0.0, ota_sigma=0.2e-3, cmp_mean=0.0, cmp_sigma=1e-3, unit_sigma=0.01,
             ref_sigma=0.02, group=10e-9 * 2.0 ** np.arange(6), search=10e-9, r=7.5e3)
    first = sar.draw(p, 1000, 7)
    second = sar.draw(p, 1000, 7)
    for key in first:
        assert np.array_equal(first[key], second[key])
    codes, _ = sar.calibrate(first, GAIN)
    assert codes.min() >= 0 and codes.max() <= 63


def test_percentile_takes_magnitudes_in_either_order():
    # 1000 residuals of 1 to 1000 uV with alternating signs: 99.9 % stay within 999 uV
    residuals = np.arange(1, 1001) * 1e-6 * (-1) ** np.arange(1000)
    assert sar.residual_percentile(residuals, 99.9) == pytest.approx(999.001e-6, rel=1e-6)
    assert sar.residual_percentile(residuals[::-1], 99.9) == pytest.approx(999.001e-6, rel=1e-6)
    assert sar.residual_percentile(-residuals, 50) == pytest.approx(500.5e-6, rel=1e-6)


@pytest.mark.parametrize("residuals", [np.array([]), np.array([1e-4, np.nan])])
def test_percentile_of_no_or_garbled_residuals_fails(residuals):
    with pytest.raises(ValueError):
        sar.residual_percentile(residuals, 99.9)
