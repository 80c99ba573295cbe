"""Spreads of the mismatch runs, and the DAC's step at the major carry."""
import math

import numpy as np

from .spice import SimulationError


def spread(values, nominal, what):
    """rms deviation of the mismatch runs from the run without mismatch; zero fails (R12)."""
    values = np.asarray(values, dtype=float)
    sigma = float(np.sqrt(np.mean((values - nominal) ** 2)))
    if not sigma > 0 or len(set(values.tolist())) < 2:
        raise SimulationError(f"the spread of {what} is zero: the mismatch runs did not vary")
    return sigma


def unit_spread(groups, nominal):
    """Relative spread of one DAC unit from the group currents of the mismatch runs.

    Group k holds 2^k units. Against the run's own mean unit (sum / 63), and less the same
    ratio of the run without mismatch (the DAC's systematic error), the relative error of
    group k has variance sigma_u^2 (1/2^k - 1/63). sigma_u^2 is then the pooled sum of
    squares over the pooled sum of those factors. Zero fails (R12)."""
    units = 2.0 ** np.arange(6)

    def relative(currents):
        currents = np.asarray(currents, dtype=float)
        return currents / (units * currents.sum(axis=-1, keepdims=True) / 63) - 1

    deviation = relative(groups) - relative(nominal)
    factor = np.broadcast_to(1 / units - 1 / 63, deviation.shape)
    sigma = math.sqrt(float(np.sum(deviation ** 2) / np.sum(factor)))
    if not sigma > 0 or len({tuple(row) for row in np.asarray(groups).tolist()}) < 2:
        raise SimulationError("the spread of the DAC units is zero: the mismatch runs did not vary")
    return sigma


def carry_ratio(groups):
    """Step from code 31 to 32 over the mean step, (I_5 - sum of I_0..I_4) / (sum / 63)."""
    groups = np.asarray(groups, dtype=float)
    return (groups[..., 5] - groups[..., :5].sum(axis=-1)) / (groups.sum(axis=-1) / 63)
