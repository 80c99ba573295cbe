# Crossings

The specification's ranges (supply 1.08 to 1.32 V, 0 to 70 C, every process and passive corner) allow corners beyond the four that it signs off. Each block's shortest bench was run once at the crossings below, outside CI:

    make crossings

It writes a scratch copy of `signoff/sonzero.toml` under `build/crossings/` whose limits carry the extra corners of `benches/crossings.toml`, and runs `loop`, `trim`, `closed_loop` and `calibration` there with `signoff sim`. The lock is not changed. The figures below come from that run on the tree of commit e240a92 (2026-12-25, 32 min on 7 workers). The OTA core is simulated from its C extraction, the other blocks from their schematics. `trim` and `calibration` ran the nominal devices and four mismatch seeds; `loop` and `closed_loop` ran the nominal devices only.

| Crossing | Process | Supply | Temp | Passives (res, cap) |
|---|---|---|---|---|
| slow_cold_hv | ss | 1.32 V | 0 C | wcs |
| fast_hot_lv | ff | 1.08 V | 70 C | bcs |
| sf_cold | sf | 1.08 V | 0 C | typical |
| sf_hot | sf | 1.08 V | 70 C | typical |
| fs_cold | fs | 1.08 V | 0 C | typical |
| fs_hot | fs | 1.08 V | 70 C | typical |
| slow_mos_fast_passives | ss | 1.08 V | 70 C | bcs |
| fast_mos_slow_passives | ff | 1.32 V | 0 C | wcs |

slow_mos_fast_passives is no longer a scratch corner: the first run there missed the trim reach, and the case became a corner of `signoff/sonzero.toml` (see below).

## Loop and closed loop (nominal devices)

| Crossing | pm (deg) | ugb (MHz) | gain margin (dB) | gain (dB) | noise (uVrms) | PSRR (dB) |
|---|---|---|---|---|---|---|
| slow_cold_hv | 85.5 | 8.65 | 16.0 | 40.11 | 3.31 | 67.9 |
| fast_hot_lv | 78.6 | 6.83 | 20.7 | 39.72 | 3.55 | 62.7 |
| sf_cold | 82.8 | 8.74 | 16.1 | 39.94 | 3.15 | 66.9 |
| sf_hot | 84.9 | 6.83 | 19.1 | 39.93 | 3.59 | 65.9 |
| fs_cold | 82.2 | 8.18 | 17.1 | 39.95 | 3.24 | 67.8 |
| fs_hot | 83.6 | 6.38 | 20.3 | 39.94 | 3.70 | 64.3 |
| slow_mos_fast_passives | 83.3 | 7.34 | 18.5 | 39.74 | 3.76 | 66.2 |
| fast_mos_slow_passives | 81.1 | 7.91 | 17.9 | 40.10 | 3.11 | 65.7 |

The rows' limits are 55 deg, 4 MHz, 39.5 to 40.5 dB, 5 uVrms and 60 dB (stretch); all are met. The smallest headroom that `loop` prints is the replica's 0.25 V at sf_cold.

## Trim DAC

Nominal devices, then the range over four seeds where it differs.

| Crossing | reach (mV, worse side) | mean step (mV) | carry ratio | residual ends (mV) | drift over 15 K (mV) |
|---|---|---|---|---|---|
| slow_cold_hv | 5.26 | 0.167 | 0.990 (0.939 to 1.084) | -0.078, +0.083 | 0.021 |
| fast_hot_lv | 4.74 | 0.151 | 0.991 (0.942 to 1.082) | -0.070, +0.076 | 0.065 |
| sf_cold | 4.52 | 0.144 | 0.990 (0.937 to 1.092) | -0.067, +0.071 | 0.048 |
| sf_hot | 4.80 | 0.153 | 0.992 (0.942 to 1.082) | -0.071, +0.076 | 0.048 |
| fs_cold | 4.57 | 0.145 | 0.988 (0.934 to 1.088) | -0.068, +0.072 | 0.050 |
| fs_hot | 4.92 | 0.156 | 0.989 (0.939 to 1.077) | -0.072, +0.078 | 0.050 |
| slow_mos_fast_passives | 4.30 (seeds 4.40 to 4.48) | 0.137 | 0.989 (0.938 to 1.081) | -0.063, +0.068 | 0.072 |
| fast_mos_slow_passives | 5.77 | 0.183 | 0.991 (0.942 to 1.083) | -0.085, +0.093 | 0.010 |

Reach holds at least 4 mV, the carry stays under 1.2 steps, the residual's ends sit near half a step, and the held-code drift under the project's 0.16 mV. The drift bench sweeps 20 to 35 C itself, so the sf and fs pairs read the same figure at both ends.

## Calibration (four seeds)

| Crossing | offset after (mV, worst) | offset at the reset code (mV, worst) | final codes | step gain (dB) |
|---|---|---|---|---|
| slow_cold_hv | 0.080 | 0.230 | 32 to 33 | 40.05 to 40.15 |
| fast_hot_lv | 0.082 | 0.291 | 30 to 33 | 39.66 to 39.77 |
| sf_cold | 0.069 | 0.199 | 31 to 33 | 39.87 to 39.98 |
| sf_hot | 0.070 | 0.355 | 30 to 32 | 39.87 to 39.97 |
| fs_cold | 0.062 | 0.201 | 31 to 33 | 39.88 to 39.99 |
| fs_hot | 0.064 | 0.206 | 31 to 33 | 39.87 to 39.98 |
| slow_mos_fast_passives | 0.036 | 0.631 | 27 to 30 | 39.68 to 39.78 |
| fast_mos_slow_passives | 0.106 | 0.560 | 33 to 35 | 40.05 to 40.16 |

Every run took 259.5 us from `cal_en` to `done`, no comparator decision was unresolved at a sampling edge, and every offset after calibration met the stretch bar of 0.2 mV.

## What failed and was mended

At slow_mos_fast_passives the first run reached 3.995 mV of trim, under 4 mV. The DAC's 1/T correction depends on the kit's rppd, which is about 10 % low at res bcs. The unit mirrors now divide by 26 diodes instead of 28 (`netlist/trim_dac.py`), and the corner is kept in `signoff/sonzero.toml`, so CI runs every bench there. `doc/failures.md` has the entry. The figures above are from the mended DAC.
