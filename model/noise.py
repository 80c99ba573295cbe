"""Closed-loop input-referred noise of Sonzero with the bridge, from its sources.

Signal mode, ideal loop gain (the band ends at 1 kHz, far below the loop's bandwidth). The
input is the bridge's open-circuit imbalance. The reference node of the bridge is a Thevenin
source Vth behind Rth (two 10 kOhm arms, 5 kOhm). With inn = inp and the feedback current i
through Rf, Rg (noise e_g in series) and Rth:

    i       = (inp - Vth - e_g) / (Rg + Rth)
    out     = inp + i Rf + e_f
    ref     = Vth + i Rth
    out-ref = G (inp - Vth) - e_g (Rf - Rth)/(Rg + Rth) + e_f,   G = (Rf + Rg)/(Rg + Rth)

so, referred to the input by G, with inp = bridge signal node + switch + OTA noise:

    S_in(f) = S_ota(f) + S_sig + S_switch + S_ref + ((Rf - Rth)/(Rf + Rg))^2 S_rg + S_rf / G^2

The OTA's input-referred density (pair, loads, bias and trim DAC at mid code) is taken as a
flicker term and a white floor, S_ota(f) = Kf/f + Sw, fitted to its .noise run.
"""
import math

import numpy as np
from scipy import constants, integrate


def thermal_density(resistance, temp_c):
    """Open-circuit voltage noise density of a resistor, 4 k T R, in V2/Hz."""
    return 4 * constants.k * (temp_c + constants.zero_Celsius) * resistance


def flicker_white(frequency, flicker, white):
    """Kf/f + Sw, in V2/Hz; flicker is the density at 1 Hz in V2/Hz."""
    return flicker / np.asarray(frequency, dtype=float) + white


def fit_flicker_white(frequency, density):
    """Kf and Sw of Kf/f + Sw fitted to a density, with equal weight to every point's ratio.

    Least squares on (Kf/f + Sw)/S - 1, which is linear in Kf and Sw. Returns Kf, Sw and the
    rms of the fit's relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density <= 0) or np.any(frequency <= 0):
        raise ValueError("a noise density or frequency that is not positive")
    design = np.column_stack([1 / (frequency * density), 1 / density])
    (flicker, white), *_ = np.linalg.lstsq(design, np.ones_like(density), rcond=None)
    if flicker <= 0 or white <= 0:
        raise ValueError(f"the fit gives a flicker term of {flicker:.3g} and a floor of "
                         f"{white:.3g} V2/Hz, not both positive")
    relative = flicker_white(frequency, flicker, white) / density - 1
    return flicker, white, float(np.sqrt(np.mean(relative ** 2)))


def band_rms(density, f_low, f_high):
    """rms of a noise density (a function of frequency in V2/Hz) from f_low to f_high, in V.

    Integrated over log f, where 1/f noise is flat."""
    if not 0 < f_low < f_high:
        raise ValueError("the band must satisfy 0 < f_low < f_high")
    power, _ = integrate.quad(lambda u: density(math.exp(u)) * math.exp(u),
                              math.log(f_low), math.log(f_high), limit=200, epsabs=0,
                              epsrel=1e-9)
    return math.sqrt(power)


def closed_loop_gain(rf, rg, rth):
    """Gain from the bridge's open-circuit imbalance to out - ref, G = (Rf + Rg)/(Rg + Rth)."""
    return (rf + rg) / (rg + rth)


def input_density(frequency, p):
    """Input-referred density of the closed loop at frequency, V2/Hz, from the parameters p.

    p holds: flicker, white (the OTA's Kf and Sw), sig, ref, switch, rg_noise, rf_noise (the
    open-circuit densities of the bridge's signal and reference nodes, the switch, Rg and Rf),
    and rf, rg, rth (resistances)."""
    gain = closed_loop_gain(p["rf"], p["rg"], p["rth"])
    rg_weight = (p["rf"] - p["rth"]) / (p["rf"] + p["rg"])
    passive = (p["sig"] + p["ref"] + p["switch"] + rg_weight ** 2 * p["rg_noise"]
               + p["rf_noise"] / gain ** 2)
    return flicker_white(frequency, p["flicker"], p["white"]) + passive


def model_rms(p, f_low=1.0, f_high=1e3):
    """The model's closed-loop input-referred noise in V rms over the band."""
    return band_rms(lambda f: float(input_density(f, p)), f_low, f_high)


def error_db(model, reference):
    """Ratio of two rms noise figures in dB (20 log10)."""
    return 20 * math.log10(model / reference)
