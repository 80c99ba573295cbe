"""Sonzero's error and noise model, run as signoff's command bench `model` at one corner.

    python3 -B -m model          (from the project's root, with signoff's SIGNOFF_* variables)

Block simulations at the corner give the parameters; the model then computes the closed-loop
input-referred noise from 1 Hz to 1 kHz with the bridge, compares it with a transistor .noise
run of the closed loop at the same corner, and runs cal_ctrl's search over drawn offsets.
Everything it writes goes into $SIGNOFF_DIR. Any failed simulation, missing result or
unparsed line, and any spread of zero, ends it with a non-zero exit.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, noise, sar
from .stats import carry_ratio, spread, unit_spread
from .spice import SimulationError

SEEDS = 8               # mismatch runs of each block
OTA_SEEDS = range(101, 101 + SEEDS)
DAC_SEEDS = range(201, 201 + SEEDS)
COMPARATOR_SEEDS = range(301, 301 + SEEDS)
DRAWS = 100_000         # yield draws, enough to state 99.9 %
DRAW_SEED = 20261225
BAND = (1.0, 1e3)       # Hz
OFFSET_LIMIT = 0.5e-3   # V, row model_yield
OFFSET_FINE = 0.2e-3    # V, the stretch bar of offset_fine
OFFSET_FINER = 0.1e-3   # V, reported, where the yield begins to fall
TOP_LEVEL = Path("netlist/sonzero.spice")
CHOP_DRIVER = Path("netlist/chop_driver.spice")


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    setup = blocks.Setup(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_TEMP"]))

    # OTA with bias and DAC at mid code: its noise and its first-stage voltages
    nodes, frequency, ota_density = blocks.ota_noise(setup)
    in_band = frequency <= 10 * BAND[1]
    flicker, white, fit_error = noise.fit_flicker_white(frequency[in_band], ota_density[in_band])

    # trim DAC: group currents, search cell, and their spreads
    dac = blocks.dac(setup, nodes["node_vbp"], nodes["node_trim_a"], nodes["node_trim_b"])
    dac_runs = [blocks.dac(setup, nodes["node_vbp"], nodes["node_trim_a"], nodes["node_trim_b"],
                           seed) for seed in DAC_SEEDS]
    group_runs = np.array([run["group"] for run in dac_runs])
    unit_total = float(dac["group"].sum())
    unit_sigma = unit_spread(group_runs, dac["group"])
    ref_sigma = spread(group_runs.sum(axis=1) / unit_total, 1.0, "the DAC's total current")
    linearity = dac["full"] / unit_total - 1

    # OTA offset at zero differential trim current, and its volts per ampere of trim
    ota = blocks.ota_offset(setup, unit_total, slope=True)
    r = ota["r"]
    if not r > 0:
        raise SimulationError(f"current into trim_a lowers out (r = {r:.4g} V/A)")
    ota_runs = [blocks.ota_offset(setup, unit_total, seed)["offset"] for seed in OTA_SEEDS]
    ota_sigma = spread(ota_runs, ota["offset"], "the OTA offset")

    # comparator threshold by transient search
    cmp_nominal = blocks.comparator_threshold(setup)
    cmp_runs = [blocks.comparator_threshold(setup, seed) for seed in COMPARATOR_SEEDS]
    cmp_sigma = spread(cmp_runs, cmp_nominal, "the comparator offset")

    # passives and the noise model against the transistors
    passive = blocks.passives(setup)
    p = {
        "flicker": flicker, "white": white,
        "sig": passive["sig"]["density"], "ref": passive["ref"]["density"],
        "switch": passive["switch"]["density"],
        "rg_noise": passive["rg"]["density"], "rf_noise": passive["rf"]["density"],
        "rf": passive["rf"]["resistance"], "rg": passive["rg"]["resistance"],
        "rth": passive["ref"]["resistance"],
    }
    model_rms = noise.model_rms(p, *BAND)
    transistor_rms, cl_frequency, cl_density = blocks.closed_loop_noise(setup, TOP_LEVEL, CHOP_DRIVER)
    density_error = 10 * np.log10(noise.input_density(cl_frequency, p) / cl_density)

    # calibration yield over drawn offsets, through cal_ctrl's search
    shorted_gain = 1 + p["rf"] / p["rg"]
    # the comparator's offset stays at its own input, where the search compares A_sh e with it
    q = {"ota_mean": ota["offset"], "ota_sigma": ota_sigma, "cmp_mean": cmp_nominal,
         "cmp_sigma": cmp_sigma, "unit_sigma": unit_sigma, "ref_sigma": ref_sigma,
         "group": dac["group"], "search": dac["search"], "r": r}
    cases = sar.draw(q, DRAWS, DRAW_SEED)
    codes, residuals = sar.calibrate(cases, shorted_gain)
    in_range = residuals[(codes > 0) & (codes < 63)]
    if not in_range.size:
        raise ValueError("every drawn offset ended the search on code 0 or 63")

    half_step = r * unit_total / 63
    band_white = white * (BAND[1] - BAND[0])
    passive_shares = {
        "bridge": p["sig"] + p["ref"],
        "rg": ((p["rf"] - p["rth"]) / (p["rf"] + p["rg"])) ** 2 * p["rg_noise"],
        "rf": p["rf_noise"] / noise.closed_loop_gain(p["rf"], p["rg"], p["rth"]) ** 2,
        "switch": p["switch"],
    }

    # figures
    figure("noise_error_db", noise.error_db(model_rms, transistor_rms))
    figure("cal_yield_pct", sar.yield_pct(residuals, OFFSET_LIMIT))
    figure("cal_yield_fine_pct", sar.yield_pct(residuals, OFFSET_FINE))
    figure("cal_yield_100uv_pct", sar.yield_pct(residuals, OFFSET_FINER))
    figure("cal_residual_p999_mv", 1e3 * sar.residual_percentile(residuals, 99.9))
    figure("noise_model_uvrms", 1e6 * model_rms)
    figure("noise_transistor_uvrms", 1e6 * transistor_rms)
    figure("noise_density_error_max_db", float(np.max(np.abs(density_error))))
    figure("noise_ota_flicker_uvrms", 1e6 * math.sqrt(flicker * math.log(BAND[1] / BAND[0])))
    figure("noise_ota_white_uvrms", 1e6 * math.sqrt(band_white))
    for name, density in passive_shares.items():
        figure(f"noise_{name}_uvrms", 1e6 * math.sqrt(density * (BAND[1] - BAND[0])))
    figure("ota_flicker_uv2", 1e12 * flicker)
    figure("ota_white_nv_rthz", 1e9 * math.sqrt(white))
    figure("ota_fit_error_pct", 100 * fit_error)
    figure("rg_thermal_ratio", p["rg_noise"] / noise.thermal_density(p["rg"], setup.temp_c))
    figure("rf_thermal_ratio", p["rf_noise"] / noise.thermal_density(p["rf"], setup.temp_c))
    figure("switch_ohm", passive["switch"]["resistance"])
    figure("sigma_ota_mv", 1e3 * ota_sigma)
    figure("sigma_cmp_mv", 1e3 * cmp_sigma)
    figure("sigma_cmp_input_mv", 1e3 * cmp_sigma / shorted_gain)
    figure("sigma_unit_pct", 100 * unit_sigma)
    figure("sigma_dac_total_pct", 100 * ref_sigma)
    figure("ota_offset_nominal_mv", 1e3 * ota["offset"])
    figure("cmp_offset_nominal_mv", 1e3 * cmp_nominal)
    figure("unit_na", 1e9 * unit_total / 63)
    figure("step_mv", 1e3 * 2 * half_step)
    figure("reach_mv", 1e3 * r * unit_total)
    figure("search_shift_steps", r * dac["search"] / (2 * half_step))
    figure("dac_linearity_pct", 100 * linearity)
    figure("carry_ratio_nominal", float(carry_ratio(dac["group"])))
    figure("carry_ratio_max", float(np.max(np.abs(carry_ratio(group_runs)))))
    figure("carry_ratio_3sigma", float(carry_ratio(dac["group"])) + 3 * math.sqrt(63) * unit_sigma)
    figure("cal_residual_max_in_range_mv", 1e3 * float(np.max(np.abs(in_range))))
    figure("cal_saturated_pct", 100 * float(np.mean((codes == 0) | (codes == 63))))
    figure("shorted_gain", shorted_gain)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError, KeyError) as error:
        sys.exit(f"model: {error}")
