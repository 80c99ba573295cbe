"""The calibration search of rtl/cal_ctrl.sv and the yield it gives over drawn offsets.

Offsets are input-referred. With the trim code c (bits b_k), the DAC's group k of 2^k units
steers its current I_k to trim_a when b_k is set and to trim_b when clear, so the differential
current is sum_k (2 b_k - 1) I_k and, with r the OTA's input-referred volts per ampere, the
residual offset is

    e(c) = Vos + sum_k (2 b_k - 1) w_k,      w_k = r I_k  (half the swing of group k)

During the search the search cell adds its unit to trim_b, which lowers the residual by
s = r I_s, about half a step. With the inputs shorted the comparator sees A_sh e, A_sh = 1 + Rf/Rg,
against its own offset Vc. cal_ctrl starts at code 32 and, from bit 5 to bit 0, sets the bit,
strobes, and clears it when the comparator reports out above ref:

    clear bit k  when  A_sh (e(trial) - s) > Vc

The code cannot leave 0..63: bits are only set and cleared, so it saturates with no wrap.
"""
import numpy as np

BITS = 6
MID_CODE = 32


def dac_offset(code, weights):
    """sum_k (2 b_k - 1) w_k for codes (any shape) and weights (..., 6), broadcast together."""
    code = np.asarray(code)
    weights = np.asarray(weights, dtype=float)
    bits = (code[..., None] >> np.arange(BITS)) & 1
    return np.sum((2 * bits - 1) * weights, axis=-1)


def search(offset, weights, search_shift, comparator_offset, shorted_gain):
    """Final codes of cal_ctrl's search for each drawn case (arrays broadcast together)."""
    offset = np.asarray(offset, dtype=float)
    code = np.full(np.broadcast(offset, search_shift, comparator_offset,
                                np.asarray(weights)[..., 0]).shape, MID_CODE, dtype=np.int64)
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        residual = offset + dac_offset(trial, weights) - search_shift
        above = shorted_gain * residual > comparator_offset
        code = np.where(above, trial & ~(1 << bit), trial)
    return code


def residual(offset, weights, code):
    """The offset left with the code held and the search cell off."""
    return np.asarray(offset, dtype=float) + dac_offset(code, weights)


def draw(p, draws, seed):
    """Offsets, DAC weights, search shifts and comparator offsets for draws cases.

    p holds ota_mean, ota_sigma, cmp_mean, cmp_sigma (V), unit_sigma and ref_sigma (relative
    spread of one unit and of the common reference), group (the nominal group currents I_k, A),
    search (the search cell's nominal current, A) and r (V/A)."""
    rng = np.random.default_rng(seed)
    units = 2.0 ** np.arange(BITS)
    common = 1 + p["ref_sigma"] * rng.standard_normal((draws, 1))
    groups = np.asarray(p["group"]) * common * (
        1 + p["unit_sigma"] / np.sqrt(units) * rng.standard_normal((draws, BITS)))
    cell = p["search"] * common[:, 0] * (1 + p["unit_sigma"] * rng.standard_normal(draws))
    return {
        "offset": p["ota_mean"] + p["ota_sigma"] * rng.standard_normal(draws),
        "weights": p["r"] * groups,
        "search_shift": p["r"] * cell,
        "comparator": p["cmp_mean"] + p["cmp_sigma"] * rng.standard_normal(draws),
    }


def calibrate(cases, shorted_gain):
    """Codes and residual offsets of the drawn cases after cal_ctrl's search."""
    code = search(cases["offset"], cases["weights"], cases["search_shift"], cases["comparator"],
                  shorted_gain)
    return code, residual(cases["offset"], cases["weights"], code)


def yield_pct(residuals, limit):
    """Share of cases whose residual magnitude is within limit, in %."""
    return 100.0 * float(np.mean(np.abs(residuals) <= limit))


def residual_percentile(residuals, share):
    """Residual magnitude that share % of the cases stay within."""
    magnitudes = np.abs(np.asarray(residuals, dtype=float))
    if not magnitudes.size:
        raise ValueError("no residuals to take a percentile of")
    if not np.all(np.isfinite(magnitudes)):
        raise ValueError("a residual is not finite")
    return float(np.percentile(magnitudes, share))
