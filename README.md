# Sonzero

Sonzero is a self-calibrating, low-noise 40 dB preamplifier for the skin-temperature bridge of a wearable patch, on IHP SG13G2 with 1.2 V devices only. A two-stage Miller OTA in a non-inverting gain of 100 amplifies the bridge's differential voltage. Its nulling resistor is a triode MOS biased from a replica of the second stage, so it tracks 1/gm of that stage at every corner and keeps the compensation zero in place. At start-up a 6-bit SAR loop shorts the inputs, reads the sign of the amplified offset with a StrongARM comparator and sets a trim current DAC at the input pair's drains. A chopped mode, selected by the pin `chop_en`, chops the first stage at 50 kHz for EEG-level signals and calibrates a second code for the crossed phase. The pin `pd` puts the analog blocks into a standby of a few nanoamperes between readings, with the codes held in the logic and its clock gated, and wakes them within 20 us.

```
            0.6 V
        10k |   | 10k
   sig  o---+   +---o  ref                      bridge (bench)
        10k |   | 10k
            gnd
 sig --[input_switch]-- inp --|+\
 ref --------+--(short)       |  >-- ota_core --+-- out --[2 pF sampler]
             |          inn --|-/     ^  ^      |
             +--Rg--+---------+       |  |      |
                    +---------Rf------|--|------+
 iref --> bias --- vbp ---------------+  +-- trim_a, trim_b <-- trim_dac <-- trim[5:0]
 out, ref --> comparator --> cmp --> cal_ctrl (SystemVerilog, d_cosim) --+
 clk 100 kHz, rst_n, cal_en, chop_en, pd --> cal_ctrl --> short, cmp_clk, done, sat, chop
 pd --> bias (reference switch, vbp pull-up), trim_dac (kick on its unit bias)
 chop --> chop_driver (kit cells) --> straight, crossed --> choppers CHin, CH2, CH3 in ota_core
```

## Results

The figures below come from `.ci/run` (`make test`) on a clean clone of commit 6972c51, run on 2026-12-26: all seven configurations ended SIGNOFF PASS. Every analog block is drawn, and every bench of `signoff/sonzero.toml` simulates each block that it holds from its C extraction (Magic, `parasitics = "c"`; the head of each run's `cells.spice` says "extracted by Magic" for each block): `loop` and `trim` hold the core, the bias and the DAC, the other benches all six, and `flicker_pmos` one kit device. The kit's standard cells (the buffers and the chop driver's cells) come from their SPICE netlists, and the calibration logic runs in d_cosim where the row says so. signoff's table labels these rows "met on the schematic"; the netlists of the runs (`cells.spice` of each run folder) hold the extractions, so that label does not describe them. Each figure is the worst over the five corners of `signoff/sonzero.toml` (tt, slow_hot, slow_cold, fast_cold and slow_mos_fast_passives) and, where a row has samples, over four mismatch seeds. The run took 18.9 min of wall time on 8 cores and 109.5 min of CPU time (user and system time of all its processes, printed by `.ci/run` at its end), under the budget of 120 CPU-minutes by less than the spread between runs (see below). The commits after it change only the documents, their PNG files and, in ad3e59e, the way `benches/trim.sp` sets its drift sequence's bit waveforms (one loop instead of five lines); a clean-clone run of ad3e59e passed with every results table equal to that of 6972c51, in 18.8 min and 109.6 CPU-minutes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| phase margin, unity feedback into 2 pF | at least 55 deg | 76.6 deg (76.6 to 83.9) | fast_cold | core, bias and DAC extracted |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 5.48 MHz (5.48 to 7.66) | slow_hot | core, bias and DAC extracted |
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.74 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted |
| input-referred noise, 1 Hz to 1 kHz | at most 5 uVrms | 3.78 uVrms (3.08 to 3.78) | slow_hot | six blocks extracted (.noise) |
| PSRR at 1 kHz (stretch) | at least 60 dB | 79.7 dB (79.7 to 84.4) | slow_hot | six blocks extracted |
| trim reach, each side | at least 4 mV | 4.61 mV (4.61 to 5.64) | fast_cold | core, bias and DAC extracted |
| offset after calibration | at most 0.5 mV | 0.111 mV | slow_hot, seed 4 | six blocks extracted, with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.111 mV | slow_hot, seed 4 | six blocks extracted, with logic |
| offset at the reset code (reported) | none | 0.001 to 0.311 mV | | six blocks extracted, with logic |
| calibration time from enable | at most 300 us | 259.5 us (259.5 to 259.51) | every run | six blocks extracted, with logic |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.75 to 40.12 dB | fast_cold, seed 4 (low end) | six blocks extracted, with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | six blocks extracted, with logic |
| supply current | at most 180 uA | 69.8 uA | tt | six blocks extracted, with logic (transient) |
| offset of a held code at 0 C and 70 C (project row) | at most 0.5 mV | 0.223 mV | slow_mos_fast_passives, seed 4 | six blocks extracted |
| held-code drift of the trim over 15 K (project row) | at most 0.16 mV | 0.074 mV (0.036 to 0.074) | fast_cold | core, bias and DAC extracted |
| carry step over the mean step (project row) | at most 1.2 | 1.104 (0.968 to 1.104) | tt, seed 2 | core, bias and DAC extracted |
| model noise against the transistors | within 1 dB | -0.0005 dB | fast_cold | model against the extractions |
| calibration yield at 0.5 mV (stretch) | none | 100 % of 100000 draws | every corner | model |
| calibration yield at 0.1 mV (reported) | none | 98.0 % (98.0 to 99.9) | fast_cold | model |
| residual that 99.9 % of the draws stay within (reported) | none | 0.129 mV | fast_cold | model |
| one input-pair device, gate-referred noise 1 Hz to 1 kHz (reported) | none | 2.29 uV at tt (2.10 to 2.56) | | one device, schematic |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7998.7 and 0.118 ns | | stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | stock OpenROAD flow |
| **chopped mode (project rows)** | | | | |
| offset, `out - ref` over one chop period over the run's gain | at most 0.2 mV | 0.080 mV (0.003 to 0.080) | slow_mos_fast_passives, seed 1 | six blocks extracted, with logic |
| gain to a 1 mV bridge step | 39.5 to 40.5 dB | 39.72 to 40.12 dB | slow_mos_fast_passives, seed 4 (low end) | six blocks extracted, with logic |
| calibration with both searches, `cal_en` to `done` | at most 600 us | 489.7 us (489.5 to 489.7) | slow_mos_fast_passives, seed 1 | six blocks extracted, with logic |
| ripple at `out`, peak to peak (reported) | none | 54.6 mV (6.2 to 54.6) | slow_mos_fast_passives, seed 2 | six blocks extracted, with logic |
| noise 1 Hz to 1 kHz, estimate | at most 1.5 uVrms | 1.21 uVrms (0.94 to 1.21) | slow_hot | six blocks extracted (.noise, estimate) |
| noise 0.5 to 100 Hz, estimate (reported) | none | 0.54 uVrms (0.39 to 0.54) | slow_hot | six blocks extracted (.noise, estimate) |
| phase margin, choppers held crossed | at least 55 deg | 76.6 deg (76.6 to 84.0) | fast_cold | core, bias and DAC extracted |
| closed-loop gain, choppers held crossed | 39.5 to 40.5 dB | 39.75 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted (transient) |
| offset one code leaves when chopped, nominal devices (reported) | none | -0.024 to +0.421 mV | slow_mos_fast_passives (high end) | core, bias and DAC extracted |

The chopped noise is an estimate: .noise of the closed loop with the choppers straight, each chopped device (pair, loads, degeneration, trim DAC) taken at its density at 50 kHz across the band. A seeded flicker transient outside CI (`make flicker-transient`, schematic, tt, with the netlists and scripts of f89f876, which the later commits did not change) gives 2.615 uVrms straight and 0.154 uVrms chopped for the pair's flicker alone from 10 Hz to 1 kHz. [The datasheet](doc/datasheet.md) describes the chopped mode, its calibration with two searches and its ripple, which is set by the charge the drains carry across at each edge rather than by the two codes.

Each drawn block's own configuration has zero DRC errors, an LVS match and its locked row on its extraction at the four corners of its lock, with the other blocks as schematics:

| Configuration | Locked row on the extraction | Project rows on the extraction | Planted fault |
|---|---|---|---|
| `ota_core` | pm 76.8 deg, ugb 5.51 MHz | none | tie_strip, caught by `make rules` |
| `trim_dac` | trim reach 4.61 mV | carry step 0.94 (0.83 to 0.94) | none; the divider fault of `sonzero` is drawn through `make layout` |
| `comparator` | offset after calibration 0.101 mV | threshold at its own inputs 0.28 mV, fast_cold (0.11 to 0.28) (at most 2.5 mV) | comparator_latch_wire, caught by threshold |
| `input_switch` | noise 3.78 uVrms | none (see R22 of `doc/design_review.rst`) | none |
| `feedback` | gain 39.76 to 40.11 dB | none | none |
| `bias` | ugb 5.65 MHz | tail 8.15 uA and second stage 40.9 uA at tt (within 5 % of 8 and 40 uA) | none |

The carry step reads differently in `trim_dac` and in `sonzero` because a fixed seed gives a different draw in a netlist of different content (the core is a schematic in one and extracted in the other), so their four samples are different draws.

The planted faults of `signoff/sonzero.toml` and of the drawn blocks were caught: the nulling resistor's replica on the rebuilt extraction (pm), a trim reference with one divider output instead of two on the redrawn DAC (trim_up), a controller with one settling period a bit (logic_bench), CH2's crossed switches wired as the straight ones on the redrawn core (gain_crossed), the comparator's latch output drawn 13 um longer on one side (threshold), and the core's tie strip left out (`make rules`). On every drawn block `make rules` put each N+ area within 14.7 um of a substrate tie (LU.b, worst in the trim DAC) and found no wide-metal spacing error.

The offset after calibration is the residual of the search. The search cell moves the threshold by half a step, but the comparator's own offset, referred to the input, and the carry step widen it: over the model's drawn cases the largest residual for a code inside the range is 0.164 mV at slow_hot (0.122 to 0.164 over the corners) (`model`, cal_residual_max_in_range_mv), and 99.9 % of the cases stay within 0.129 mV. The offset at the reset code is measured with the search cell already in place, so it contains up to three quarters of a step of trim and is not the amplifier's untrimmed offset.

Every row of the specification is measured and met, in the straight mode with the new core. `signoff/pending` holds one row, the kit's LU.b check, which flags an N+ shape only when all of it lies beyond 20 um of a tie: with the tie strip left out it now flags the chopper switches but still passes the load row's N+ at 22.6 um, and `make rules` stands in. `doc/crossings.md` has the figures at eight crossings of the supply, temperature and process ranges from an earlier commit (e240a92) with only the core extracted (`make crossings`, outside CI); they were not run again with every block drawn or with the choppers.

CI's time fell from 190.6 CPU-minutes (f89f876, 39.2 min of wall time on 8 cores) to 109.5 (6972c51, 18.9 min), under the budget of 120 CPU-minutes. The margin is thin: the two clean-clone runs before it, with the same benches but for the earlier calibration start, a saved operating point and the reading time of one reported figure, printed 121.5 (5b30a16) and 128.0 CPU-minutes (4c3ebe4), and benches that did not change at all took 0.65 to 1.3 times as long from one run to the next on this machine (`input_range` 190 s in one run and 124 s in the next). On a 2-core machine the work needs about 55 to 65 min. The cuts, each checked against the old settings figure by figure (`doc/failures.md`): the `trim` bench walks its 64 codes in one transient instead of a DC sweep that needed gmin stepping at every code (and had reached false points on KLU); the three benches with the logic in d_cosim keep ngspice's usual truncation tolerance (trtol 7, which ngspice lowers to 1 when XSPICE devices are present) with a tenfold tighter charge tolerance, so that the comparator's latch is stepped at least as finely as before; `chopped` runs on KLU; `offset_held` takes its gains from two-point sweeps and needs no operating point of its own; `calibration` starts 40 us earlier; `make test` draws the blocks once for the rules and the sign-off. Tried and dropped: trtol 7 alone (the latch resolved -5.2 mV the wrong way at tt, seed 1), a charge tolerance of 3e-15 C (d_cosim stopped at fast_cold), larger time steps in the trim staircase (runs stopped at a count), and a pulse clock in `chopped` (slower). The next cut that the plan names, the 72 shorted dummies left out of the simulated netlists, gave 13 % less time on one `chopped` run outside CI; it needs extracted netlists of the project's own and is not built.

The table gives the CPU-seconds of each bench in the run at 6972c51, summed over its run folders from each folder's start and end times (every ngspice run is one thread, and a fault's reruns are listed under the fault). They add up to 6449 s; the rest of the 6573 s that `.ci/run` printed (109.5 min) went to the installs, the builds, the Python tests, `make rules`, DRC, LVS and extraction.

| Configuration | Bench | Runs | CPU-s |
|---|---|---|---|
| `sonzero` | chopped | 20 | 1487 |
| `sonzero` | calibration | 16 | 1103 |
| `sonzero` | trim | 9 | 460 |
| `sonzero` | offset_held | 20 | 376 |
| `sonzero` | trim, fault trim_divider_output | 5 | 357 |
| `sonzero` | model | 5 | 343 |
| `sonzero` | chop_noise | 5 | 244 |
| `sonzero` | closed_loop | 5 | 206 |
| `sonzero` | function | 1 | 171 |
| `sonzero` | input_range | 5 | 124 |
| `sonzero` | flow | 1 | 112 |
| `sonzero` | crossed, fault ch2_crossed_straight | 5 | 105 |
| `sonzero` | loop, fault replica_ratio | 5 | 101 |
| `sonzero` | loop | 5 | 76 |
| `sonzero` | crossed | 5 | 53 |
| `sonzero` | flicker_pmos, logic, logic with fault short_trial_settle | 7 | 2 |
| `comparator` | calibration | 16 | 615 |
| `comparator` | comparator, and with fault comparator_latch_wire | 8 | 40 |
| `trim_dac` | trim | 8 | 246 |
| `feedback` | closed_loop | 4 | 87 |
| `ota_core` | loop | 4 | 54 |
| `bias` | loop, bias_op | 5 | 51 |
| `input_switch` | closed_loop | 4 | 36 |

## Recalibration

The code found at start-up is held until the next `cal_en`. The `offset_held` bench finds the code at the corner's temperature by the search rule of `cal_ctrl` and holds it while the whole circuit, with its mismatch draw, goes to 0 C and to 70 C; this covers the amplifier's own offset drift and the trim's drift together. Its worst offset is 0.223 mV (slow_mos_fast_passives, seed 4, calibrated at 70 C and held at 0 C), so the offset stays within the 0.5 mV limit over the whole 0 to 70 C range without a new calibration. The worst drift rate is about 2.8 uV/K (the same run); the trim's own part is at most 0.074 mV over 15 K (`trim`, drift_15k_mv, fast_cold). To hold the 0.2 mV stretch bar, the host must pulse `cal_en` again once the patch has moved 30 K from the temperature of the last calibration: the residual after the search is at most 0.111 mV in the calibration bench, and 2.8 uV/K over 30 K adds about 0.084 mV.

## Blocks

Every analog block is drawn by a short KLayout script in `layout/` that reads its devices and their sizes from the block's netlist, and every whole-circuit bench simulates the six C extractions. Areas are the drawing scripts' boxes, from `make layout` at commit 7fadb11. `doc/layout.png` shows the six blocks side by side.

| Block | Drawn | Area | File | Function |
|---|---|---|---|---|
| ota_core | yes | 165.4 x 82.3 um, 13617 um2 | netlist/ota_core.spice, layout/ota_core.py | PMOS-input two-stage Miller OTA, NMOS mirror of 80 by 15 um loads degenerated by 26 kOhm of rppd, cascoded second stage, triode nulling device with its replica bias, and three choppers (CHin at the inputs, CH2 at the pair's drains, CH3 at the loads' drains) of straight and crossed NMOS switches; pair and loads common-centroid with end dummies, the twelve switches in one row as mirrored twins |
| bias | yes | 35.6 x 16.1 um, 574 um2 | netlist/bias.spice, layout/bias.py | mirrors the 5 uA reference to the PMOS gate bias vbp through a cascoded NMOS mirror, the mirror pair interdigitated with a dummy at each end; in power-down a PMOS switch opens the reference input and a PMOS pulls vbp to vdd |
| trim_dac | yes | 171.8 x 110.0 um, 18905 um2 | netlist/trim_dac.py, netlist/trim_dac.spice, layout/trim_dac.py | 63 binary-weighted PMOS units, each 1 by 32 um, steered between the two first-stage nodes. The unit current is a share of the OTA's tail current with a 1/T correction, and a search cell moves the threshold by half a step while `short` is high. A 2.6 pF MIM from `pd` to the unit bias brings it back quickly on wake-up. The units sit in one array with end dummies and common-centroid bit groups, the divider in its own array (netlist written by netlist/trim_dac.py) |
| comparator | yes | 66.0 x 37.9 um, 2500 um2 | netlist/comparator.spice, layout/comparator.py | PMOS-input StrongARM latch with an SR latch, drawn as mirrored twins with equal wiring and shields on both sides of the latch, kickback dummies kept |
| input_switch | yes | 21.5 x 11.4 um, 244 um2 | netlist/input_switch.spice, layout/input_switch.py | CMOS transmission gates, mirrored twins, that tie the non-inverting input to the reference node during calibration |
| feedback | yes | 118.3 x 44.1 um, 5216 um2 | netlist/feedback.py, netlist/feedback.spice, layout/feedback.py | rppd network, Rf = 2.475 MOhm and Rg = 20 kOhm, as 125 strips of one width side by side, Rg in the middle and a dummy strip at each end (netlist written by netlist/feedback.py) |
| chop_driver | no | | netlist/chop_driver.spice | non-overlapping straight and crossed phases from `chop`, kit standard cells (inverters, two NAND gates, two delay cells), drawn with the assembled macro like the kit buffers |
| sonzero | no | | netlist/sonzero.spice | top level with kit buffers on every digital line and the chop driver. The estimated wire loads (`cw_` capacitors) that remain are all on nets between blocks; none lies inside a drawn block. They stay until the macro is assembled |
| cal_ctrl | by the stock flow | | rtl/cal_ctrl.sv | SAR controller, run in ngspice through d_cosim and Verilator (rtl/cal_cosim.sv) |
| logic bench | | | rtl/tb/, benches/logic.sh | self-checking Icarus testbench of cal_ctrl around a behavioural model of the loop, and the reset test |
| flow | | | flow/ | the kit's stock OpenROAD flow on cal_ctrl at its slow and fast corners with a 5 % derate (flow/run.sh) |
| model | | | model/ | error and noise model in Python (numpy, scipy), fed by block simulations at the corner that signoff gives it (`python3 -B -m model`) |

## Commands

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module, Python 3 with pytest, numpy and scipy (matplotlib for the plots), the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which simulates the benches at every corner and judges the figures against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the d_cosim library and the generated netlist, runs `signoff run` on every configuration in `signoff/` (on three eighths of the machine's cores: the whole circuit on three quarters of them, the drawn blocks one after another on the rest) and prints the results tables |
| `make test` | what CI runs: the build, the Python tests, `make rules`, then `signoff run` on every configuration, with as many simulations at once as three eighths of the machine's cores |
| `make sim BENCH=loop CORNER=tt` | one bench at one corner while designing |
| `make layout` | draws the six analog blocks into `build/gds/` (never committed), extracts each in its own configuration and writes the copies without shorted dummies that `signoff/sonzero.toml` simulates (`build/lean/`) |
| `make rules` | measures the kit's rules LU.b and wide-metal spacing on every drawn block with `layout/rules.py` |
| `make layout-png` | draws the six blocks side by side into `doc/layout.png` |
| `make crossings` | runs `loop`, `trim`, `closed_loop`, `calibration`, `offset_held`, `power_down` and, at two seeds, `chopped` at the crossings of `benches/crossings.toml`, outside CI (`doc/crossings.md`) |
| `make flicker-transient` | one closed-loop transient in each mode with seeded flicker sources at the pair's gates, on two cores for about 30 min, outside CI; writes `build/flicker_transient/result.txt` and `doc/flicker_transient.png` (matplotlib) |
| `make logic` | runs the logic testbench and the reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on cal_ctrl into `build/flow` and prints its slack and routing violations |
| `python3 doc/cpu_table.py build/signoff --printed S` | the CPU-seconds of each bench and configuration in the last `make test`, for the table above, with the rest up to the S seconds that `.ci/run` printed |
| `make datasheet-png` | redraws the datasheet's curves in `doc/` from the last `signoff run` of `signoff/sonzero.toml` |

`signoff/pending` lists every row not met yet with its best figure, and every part not built yet. `doc/design_review.rst` holds the review of the plan and `doc/failures.md` the failures met during design.
