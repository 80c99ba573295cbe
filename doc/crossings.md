# Crossings

The specification's ranges (supply 1.08 to 1.32 V, 0 to 70 C, every process and passive corner) allow corners beyond those that CI signs off. The benches were run once at the crossings below, outside CI:

    make crossings

It writes a scratch copy of `signoff/sonzero.toml` under `build/crossings/` whose limits carry the extra corners of `benches/crossings.toml`, and runs `loop`, `trim`, `closed_loop`, `calibration`, `offset_held` and `power_down` there with `signoff sim`, then `chopped` with two mismatch seeds. The lock is not changed. The figures below come from that run on 2026-12-26 at commit 5d28e28, with `chopped` and a rerun of `calibration` at sf_hot at commit dcc84cf, which changed only the three logic benches' charge tolerance (148 runs, about 86 CPU-minutes on 7 workers; the circuit is that of f3e3a28). Every block is simulated from its C extraction, with the shorted dummies left out as in CI. `trim`, `calibration` and `offset_held` ran the nominal devices and four mismatch seeds, `chopped` two seeds, and `loop`, `closed_loop` and `power_down` the nominal devices only.

| Crossing | Process | Supply | Temp | Passives (res, cap) |
|---|---|---|---|---|
| slow_cold_hv | ss | 1.32 V | 0 C | wcs |
| fast_hot_lv | ff | 1.08 V | 70 C | bcs |
| sf_cold | sf | 1.08 V | 0 C | typical |
| sf_hot | sf | 1.08 V | 70 C | typical |
| fs_cold | fs | 1.08 V | 0 C | typical |
| fs_hot | fs | 1.08 V | 70 C | typical |
| fast_mos_slow_passives | ff | 1.32 V | 0 C | wcs |
| fast_hot_hv | ff | 1.32 V | 70 C | bcs |

Two crossings of earlier runs are now corners of `signoff/sonzero.toml`, so CI runs every bench there: slow_mos_fast_passives (ss, 1.08 V, 70 C, bcs), where the trim reach first fell under 4 mV, and fast_cold_lv (ff, 1.08 V, 0 C, wcs), where a held code drifted past 0.5 mV (below).

## Loop and closed loop (nominal devices)

| Crossing | pm (deg) | ugb (MHz) | gain margin (dB) | sys_offset (mV) | gain (dB) | noise (uVrms) | PSRR (dB) |
|---|---|---|---|---|---|---|---|
| slow_cold_hv | 91.7 | 6.69 | 20.4 | +0.138 | 40.11 | 3.31 | 86.6 |
| fast_hot_lv | 81.9 | 5.32 | 27.6 | +0.062 | 39.75 | 3.53 | 83.2 |
| sf_cold | 83.0 | 6.56 | 22.3 | +0.174 | 39.94 | 3.16 | 81.3 |
| sf_hot | 85.3 | 5.15 | 28.3 | +0.240 | 39.93 | 3.60 | 80.5 |
| fs_cold | 84.5 | 6.35 | 22.6 | +0.036 | 39.95 | 3.25 | 84.2 |
| fs_hot | 85.6 | 4.98 | 27.3 | +0.046 | 39.95 | 3.71 | 83.6 |
| fast_mos_slow_passives | 87.6 | 6.08 | 21.7 | -0.131 | 40.11 | 3.10 | 85.4 |
| fast_hot_hv | 83.7 | 5.46 | 26.4 | +0.049 | 39.75 | 3.52 | 84.8 |

The rows' limits are 55 deg, 4 MHz, 39.5 to 40.5 dB, 5 uVrms and 60 dB (stretch); all are met. The smallest bandwidth, 4.98 MHz at fs_hot, keeps 25 % above the limit.

## Trim DAC

Reach is the worse side over the nominal devices and the seeds; the carry ratio is the nominal one with the seeds' range after it.

| Crossing | reach (mV) | mean step (mV) | carry ratio | residual ends (mV) | drift over 15 K (mV) |
|---|---|---|---|---|---|
| slow_cold_hv | 5.39 | 0.174 | 0.990 (0.922 to 0.993) | -0.084, +0.091 | 0.033 |
| fast_hot_lv | 5.02 | 0.161 | 0.991 (0.930 to 0.994) | -0.078, +0.083 | 0.077 |
| sf_cold | 4.85 | 0.157 | 0.990 (0.924 to 0.994) | -0.076, +0.082 | 0.049 |
| sf_hot | 5.16 | 0.166 | 0.991 (0.929 to 0.994) | -0.080, +0.086 | 0.049 |
| fs_cold | 4.91 | 0.158 | 0.988 (0.919 to 0.991) | -0.076, +0.082 | 0.051 |
| fs_hot | 5.31 | 0.171 | 0.989 (0.924 to 0.991) | -0.082, +0.088 | 0.051 |
| fast_mos_slow_passives | 5.53 | 0.178 | 0.991 (0.929 to 0.996) | -0.087, +0.093 | 0.044 |
| fast_hot_hv | 5.09 | 0.164 | 0.991 (0.931 to 0.995) | -0.079, +0.085 | 0.076 |

Reach holds at least 4 mV, the carry stays under 1.2 steps, the residual's ends sit near half a step, and the held-code drift under the project's 0.16 mV. The drift bench sweeps 20 to 35 C itself, so the sf and fs pairs read the same figure at both ends.

## Calibration and the held offset (four seeds)

| Crossing | offset after (mV, worst) | offset at the reset code (mV, worst) | final codes | step gain (dB) | held offset at 0 C and 70 C (mV, worst) |
|---|---|---|---|---|---|
| slow_cold_hv | 0.094 | 0.340 | 30 to 32 | 40.09 to 40.15 | 0.125 |
| fast_hot_lv | 0.090 | 0.260 | 30 to 32 | 39.74 to 39.79 | 0.069 |
| sf_cold | 0.059 | 0.370 | 30 to 32 | 39.93 to 39.98 | 0.113 |
| sf_hot | 0.069 | 0.442 | 29 to 31 | 39.91 to 39.97 | 0.127 |
| fs_cold | 0.080 | 0.235 | 30 to 33 | 39.94 to 39.99 | 0.084 |
| fs_hot | 0.084 | 0.252 | 30 to 33 | 39.94 to 39.99 | 0.084 |
| fast_mos_slow_passives | 0.104 | 0.277 | 31 to 33 | 40.10 to 40.15 | 0.095 |
| fast_hot_hv | 0.105 | 0.245 | 30 to 32 | 39.74 to 39.79 | 0.078 |

Every run took 259.5 us from `cal_en` to `done`, no comparator decision was unresolved at a sampling edge, and every offset after calibration met the stretch bar of 0.2 mV. The held offset finds the code at the crossing's temperature, so the sf and fs pairs hold codes found at 0 C and at 70 C. The sf_hot row comes from a rerun at the charge tolerance of 5e-16 C (below); the other crossings ran at 1e-15 C.

## Chopped mode (two seeds)

| Crossing | chop_offset (mV) | chop_offset_sampled (mV) | gain (dB) | ripple (mV) | settled ripple (mV) |
|---|---|---|---|---|---|
| slow_cold_hv | 0.026 | 0.050 | 40.09 to 40.14 | 25.3 | 9.0 |
| fast_hot_lv | 0.022 | 0.028 | 39.73 to 39.78 | 18.9 | 13.8 |
| sf_cold | 0.054 | 0.018 | 39.92 to 39.97 | 28.9 | 6.2 |
| sf_hot | 0.037 | 0.020 | 39.90 to 39.96 | 32.9 | 13.2 |
| fs_cold | 0.043 | 0.035 | 39.93 to 39.98 | 10.0 | 6.5 |
| fs_hot | 0.056 | 0.047 | 39.93 to 39.98 | 11.0 | 8.6 |
| fast_mos_slow_passives | 0.086 | 0.057 | 40.09 to 40.15 | 30.5 | 10.9 |
| fast_hot_hv | 0.044 | 0.046 | 39.74 to 39.78 | 16.3 | 13.3 |

Each figure is the worse of the two seeds. Both offsets meet 0.2 mV, and calibration with both searches took 489.5 to 489.6 us.

## Power-down (nominal devices)

| Crossing | pd_current (nA) | wake_time (us) | wake_shift (mV) |
|---|---|---|---|
| slow_cold_hv | 1.4 | 6.0 | 1.3e-4 |
| fast_hot_lv | **148.3** | 17.1 | 7.5e-5 |
| sf_cold | 2.9 | 17.6 | 2.5e-5 |
| sf_hot | 37.3 | 9.1 | 7.2e-6 |
| fs_cold | 3.8 | 14.0 | 3.4e-5 |
| fs_hot | 46.1 | 17.6 | 7.6e-6 |
| fast_mos_slow_passives | 22.7 | 16.0 | 5.4e-5 |
| fast_hot_hv | **180.7** | 21.2 | 2.4e-5 |

The standby current misses the project's 0.1 uA at the two fast hot crossings. It is the subthreshold leakage of every block's thin devices and of the kit cells; by supply pin at fast_hot_hv the trim DAC draws 37 nA, the input switch 36, the chop driver 30, the comparator 21, the bias 13, the OTA 9 and the ten kit buffers about 35. No single block holds enough of it to mend the figure, and the item stays in `signoff/pending` (pd_current_fast_hot). The wake-up time and the settled output meet their rows at every crossing.

## What failed and was mended

At slow_mos_fast_passives the first run reached 3.995 mV of trim, under 4 mV. The DAC's 1/T correction depends on the kit's rppd, which is about 10 % low at res bcs. The unit mirrors now divide by 26 diodes instead of 28 (`netlist/trim_dac.py`), and the corner was kept in `signoff/sonzero.toml`.

At ff, 1.08 V, slow passives, calibrated at 0 C and held at 70 C, `offset_held` read 0.48 to 0.62 mV, because the x-side mirror load left saturation as it warmed. The loads were redrawn at W/L 80/15 with less degeneration, and that crossing became the corner fast_cold_lv of the held-offset row (0.107 mV at worst there).

In this run one `calibration` sample at sf_hot (seed 4) stopped with "timestep too small" in a strobe at 255 us. The same run with trtol 1, with a charge tolerance of 5e-16 C or with trtol 5 finished on code 29 with the same offset to 1e-6 mV. The three whole-circuit benches with the logic now run at 5e-16 C, which took about as long as 1e-15 C at tt (44.7 against 47.3 s for `calibration`, 63.8 against 60.6 s for `chopped`), and the rerun of sf_hot is in the table. `doc/failures.md` has each entry.
