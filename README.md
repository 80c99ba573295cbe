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

The figures below come from `.ci/run` (`make test`) on a clean clone of commit 010f05a, run on 2026-12-26: all seven configurations ended SIGNOFF PASS. Every analog block is drawn. Every bench of `signoff/sonzero.toml` simulates each block that it holds from its C extraction (Magic, `parasitics = "c"`) with the shorted dummies left out (`layout/lean.py`, signoff's key `extracted`; the head of each run's `cells.spice` says "extracted by the project" for each block): `loop` and `trim` hold the core, the bias and the DAC, the other benches all six, and `flicker_pmos` one kit device. The blocks' own configurations simulate Magic's extraction as it is. The kit's standard cells (the buffers and the chop driver's cells) come from their SPICE netlists, and the calibration logic runs in d_cosim where the row says so. signoff's table labels these rows "met on the schematic"; the netlists of the runs (`cells.spice` of each run folder) hold the extractions, so that label does not describe them. Each figure is the worst over the corners of its row in `signoff/sonzero.toml` (tt, slow_hot, slow_cold, fast_cold, slow_mos_fast_passives and fast_cold_lv for most rows; the first four for the specification's calibration rows; the first five for the chopped mode) and, where a row has samples, over four mismatch seeds. The run took 47.2 min of wall time on 8 cores, of which `make test` used three at a time, and 117.7 min of CPU time (user and system time of all its processes, printed by `.ci/run` at its end). The commits after it (5581fd3, 5445ee7 and the closing notes) change the documents, their PNG files and, in `doc/plot_datasheet.py`, two helpers that the plots share (its tests pass with `python3 -m pytest -q tests`, 228 passed); a further clean-clone `.ci/run` of fde241c, which also gives `flow/flow_figures.py` one reader for its report files, passed with every figure equal, in 43.4 min and 110.2 CPU-minutes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| phase margin, unity feedback into 2 pF | at least 55 deg | 82.9 deg (82.9 to 88.6) | fast_cold | core, bias and DAC extracted |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 4.86 MHz (4.86 to 7.00) | slow_hot | core, bias and DAC extracted |
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.75 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted |
| input-referred noise, 1 Hz to 1 kHz | at most 5 uVrms | 3.78 uVrms (3.09 to 3.78) | slow_hot | six blocks extracted (.noise) |
| PSRR at 1 kHz (stretch) | at least 60 dB | 77.0 dB (77.0 to 88.0) | slow_cold | six blocks extracted |
| trim reach, each side | at least 4 mV | 4.68 mV (4.68 to 5.60) | fast_cold | core, bias and DAC extracted |
| offset after calibration | at most 0.5 mV | 0.102 mV | slow_cold, seed 3 | six blocks extracted, with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.102 mV | slow_cold, seed 3 | six blocks extracted, with logic |
| offset at the reset code (reported) | none | 0.003 to 0.410 mV | | six blocks extracted, with logic |
| calibration time from enable | at most 300 us | 259.5 us (259.5 to 259.51) | every run | six blocks extracted, with logic |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.75 to 40.15 dB | fast_cold, seed 4 (low end) | six blocks extracted, with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | six blocks extracted, with logic |
| supply current | at most 180 uA | 69.8 uA | tt | six blocks extracted, with logic (transient) |
| offset of a held code at 0 C and 70 C (project row) | at most 0.5 mV | 0.150 mV (0.004 to 0.150) | slow_mos_fast_passives, seed 3 | six blocks extracted |
| held-code drift of the trim over 15 K (project row) | at most 0.16 mV | 0.073 mV (0.045 to 0.073) | slow_mos_fast_passives | core, bias and DAC extracted |
| carry step over the mean step (project row) | at most 1.2 | 1.002 (0.959 to 1.002) | tt, seed 4 | core, bias and DAC extracted |
| model noise against the transistors | within 1 dB | -0.0004 dB | fast_cold | model against the extractions |
| calibration yield at 0.5 mV (stretch) | none | 100 % of 100000 draws | every corner | model |
| calibration yield at 0.1 mV (reported) | none | 98.1 % (98.1 to 99.9) | fast_cold | model |
| residual that 99.9 % of the draws stay within (reported) | none | 0.127 mV | fast_cold | model |
| one input-pair device, gate-referred noise 1 Hz to 1 kHz (reported) | none | 2.29 uV at tt (2.10 to 2.56) | | one device, schematic |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7998.5 and 0.114 ns | | stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | stock OpenROAD flow |
| **chopped mode (project rows)** | | | | |
| offset, `out - ref` over one chop period over the run's gain | at most 0.2 mV | 0.124 mV (0.001 to 0.124) | slow_mos_fast_passives, seed 3 | six blocks extracted, with logic |
| offset, read in the last 4 us of each half period | at most 0.2 mV | 0.072 mV (0.002 to 0.072) | slow_cold, seed 3 | six blocks extracted, with logic |
| gain to a 1 mV bridge step | 39.5 to 40.5 dB | 39.72 to 40.14 dB | slow_mos_fast_passives, seed 1 (low end) | six blocks extracted, with logic |
| calibration with both searches, `cal_en` to `done` | at most 600 us | 489.6 us (489.5 to 489.6) | tt, seed 1 | six blocks extracted, with logic |
| ripple at `out`, peak to peak (reported) | none | 54.4 mV (3.2 to 54.4) | slow_mos_fast_passives, seed 1 | six blocks extracted, with logic |
| the two phases' settled readings apart at `out` (reported) | none | 11.9 mV (0.17 to 11.9) | slow_hot, seed 4 | six blocks extracted, with logic |
| noise 1 Hz to 1 kHz, estimate | at most 1.5 uVrms | 1.17 uVrms (0.92 to 1.17) | slow_hot | six blocks extracted (.noise, estimate) |
| noise 0.5 to 100 Hz, estimate (reported) | none | 0.46 uVrms (0.35 to 0.46) | slow_hot | six blocks extracted (.noise, estimate) |
| phase margin, choppers held crossed | at least 55 deg | 82.9 deg (82.9 to 88.7) | fast_cold | core, bias and DAC extracted |
| closed-loop gain, choppers held crossed | 39.5 to 40.5 dB | 39.75 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted (transient) |
| offset one code leaves when chopped, nominal devices (reported) | none | -0.118 to +0.420 mV | slow_mos_fast_passives (high end) | core, bias and DAC extracted |
| **power-down (project rows)** | | | | |
| supply current with `pd` high | at most 0.1 uA | 0.023 uA (0.0006 to 0.023) | fast_cold | six blocks extracted, kit cells |
| wake-up time to within 5 mV at `out` | at most 50 us | 19.1 us (5.6 to 19.1) | slow_mos_fast_passives | six blocks extracted, kit cells |
| settled output after wake-up against an operating point, input-referred | at most 0.01 mV | 0.00005 mV | tt | six blocks extracted, kit cells |
| standby current of the logic, estimate (reported) | none | 248 nA | slow Liberty corner | stock flow's power report |

The chopped noise is an estimate: .noise of the closed loop with the choppers straight, each chopped device (pair, loads, degeneration, trim DAC) taken at its density at 50 kHz across the band. A seeded flicker transient outside CI (`make flicker-transient`, schematic, tt, with the netlists and scripts of f89f876, before the loads were redrawn) gives 2.615 uVrms straight and 0.154 uVrms chopped for the pair's flicker alone from 10 Hz to 1 kHz. [The datasheet](doc/datasheet.md) describes the chopped mode, its calibration with two searches, how to read its output so that the spikes at the chop edges drop out, and the power-down mode with its sequence and the average supply current against the reading rate.

Each drawn block's own configuration has zero DRC errors, an LVS match and its locked row on its extraction at the four corners of its lock, with the other blocks as schematics:

| Configuration | Locked row on the extraction | Project rows on the extraction | Planted fault |
|---|---|---|---|
| `ota_core` | pm 83.2 deg, ugb 4.88 MHz | none | tie_strip, caught by `make rules` |
| `trim_dac` | trim reach 4.68 mV | carry step 1.057 (0.943 to 1.057) | trim_divider_output, caught by trim_up |
| `comparator` | offset after calibration 0.082 mV | threshold at its own inputs 0.28 mV, fast_cold (0.11 to 0.28) (at most 2.5 mV) | comparator_latch_wire, caught by threshold |
| `input_switch` | noise 3.78 uVrms | none (see R22 of `doc/design_review.rst`) | none |
| `feedback` | gain 39.76 to 40.10 dB | none | none |
| `bias` | ugb 4.95 MHz | tail 8.15 uA and second stage 40.9 uA at tt (within 5 % of 8 and 40 uA) | none; the power-down switch fault of `sonzero` is drawn through `make layout` |

The carry step reads differently in `trim_dac` and in `sonzero` because a fixed seed gives a different draw in a netlist of different content (the core is a schematic in one and extracted in the other, and the whole circuit's blocks lose their dummies), so their four samples are different draws.

The planted faults of `signoff/sonzero.toml` and of the drawn blocks were caught: the nulling resistor's replica on the rebuilt extraction (pm), a trim reference with one divider output instead of two on the redrawn DAC (trim_up, in the DAC's own configuration), a controller with one settling period a bit (logic_bench), CH2's crossed switches wired as the straight ones on the redrawn core (gain_crossed), the bias block without its power-down reference switch (pd_current), the comparator's latch output drawn 13 um longer on one side (threshold), and the core's tie strip left out (`make rules`). On every drawn block `make rules` put each N+ area within 14.7 um of a substrate tie (LU.b, worst in the trim DAC) and found no wide-metal spacing error.

The offset after calibration is the residual of the search. The search cell moves the threshold by half a step, but the comparator's own offset, referred to the input, and the carry step widen it: over the model's drawn cases the largest residual for a code inside the range is 0.158 mV at fast_cold (0.109 to 0.158 over the corners) (`model`, cal_residual_max_in_range_mv), and 99.9 % of the cases stay within 0.127 mV. The offset at the reset code is measured with the search cell already in place, so it contains up to three quarters of a step of trim and is not the amplifier's untrimmed offset.

Every row of the specification is measured and met, in the straight mode. `signoff/pending` holds three rows, which `make signoff`, and so `make test`, prints after the verdicts. One is the kit's LU.b check, which flags an N+ shape only when all of it lies beyond 20 um of a tie: with the tie strip left out it flags the chopper switches but still passes the load row's N+ at 22.6 um, and `make rules` stands in. The second is the standby current at two crossings outside CI, 0.148 and 0.181 uA at ff and 70 C against the 0.1 uA of pd_current, which the six corners of CI meet (0.023 uA at worst). The third is CI's CPU time, 163.0 and 161.1 CPU-minutes against the 120 of the budget in the runs of 2f6beab and cbc9819. `doc/crossings.md` has every bench at eight crossings of the supply, temperature and process ranges with every block drawn (`make crossings`, outside CI).

CI's CPU time met the budget of 120 CPU-minutes with the power-down bench, the held offset's sixth corner and its faults in the run of 010f05a, and missed it in the last clean-clone run, of 2f6beab, with the same simulations (below). The cuts (`doc/failures.md`): the whole-circuit benches simulate the extractions without their 72 shorted dummies, which took a quarter off a `calibration` run; the DAC's divider fault runs in the DAC's own configuration; `crossed` runs on KLU; and `make test` runs three simulations at once on an 8-core machine, because eight at once made each run up to 1.5 times slower (a `chopped` run took 62 CPU-seconds with three at once and 87 to 110 s in a CI run with eight). The printed total did not fall as far as that suggests, and it moves with this machine's speed: clean-clone runs of the same simulations printed 110.3 (a46723a) and 119.6 CPU-minutes (7fadb11) with four at once, 117.7 (010f05a) with three, and 163.0 (2f6beab, 65.3 min of wall time, also three at once) and 161.1 (cbc9819, 64.8 min, with the same figures), whose `make test` also printed `signoff/pending` at its end. Both of the last two runs' tables read the figures given here. In the run of 2f6beab every bench took 1.04 to 1.73 times its CPU-seconds of 010f05a (`chopped` 1.43), and the loop bench's tt run took 13.2 s of analysis alone on the idle machine after it, against 9.95 s within it. The budget is missed in both and stays open in `signoff/pending` (`ci_cpu_budget`); no bench was cut further. The trim bench's operating points are real ones at every corner: no configuration's log of this run has signoff's note of a transient fallback, which the old DC sweep had at tt and slow_mos_fast_passives. The held-offset search still solves each of its points from scratch, because ngspice starts every operating point and every sweep afresh; the ways tried to start from the last point are in `doc/failures.md`. On a 2-core machine the work runs two simulations at once; from the CPU time, an estimate not run on two cores, it needs about 60 to 70 min at the speed of 010f05a's run and about 90 min at that of 2f6beab's.

The table gives the CPU-seconds of each bench in the run at 010f05a from `python3 doc/cpu_table.py build/signoff --printed S`: ngspice's own CPU time of each run's analyses (each deck prints it with `rusage time`), and for the command benches the time from the start to the end of their run. The rest of what `.ci/run` printed went to the installs, the builds, the Python tests, `make rules`, the blocks' drawing and extraction, DRC, LVS and the netlists' loading.

| Configuration | Bench | Runs | CPU-s |
|---|---|---|---|
| `sonzero` | chopped | 20 | 1693 |
| `sonzero` | calibration | 16 | 929 |
| `sonzero` | model (start to end) | 6 | 476 |
| `sonzero` | offset_held | 24 | 447 |
| `sonzero` | trim | 10 | 340 |
| `sonzero` | chop_noise | 6 | 201 |
| `sonzero` | function | 1 | 196 |
| `sonzero` | closed_loop | 6 | 145 |
| `sonzero` | flow (start to end) | 1 | 128 |
| `sonzero` | input_range | 6 | 117 |
| `sonzero` | power_down | 6 | 76 |
| `sonzero` | power_down, fault bias_pd_switch | 6 | 64 |
| `sonzero` | loop | 6 | 53 |
| `sonzero` | loop, fault replica_ratio | 6 | 52 |
| `sonzero` | crossed | 6 | 29 |
| `sonzero` | crossed, fault ch2_crossed_straight | 6 | 22 |
| `sonzero` | logic (start to end) | 1 | 1 |
| `sonzero` | logic, fault short_trial_settle (start to end) | 1 | 1 |
| `sonzero` | flicker_pmos | 6 | 0 |
| `bias` | loop | 4 | 29 |
| `bias` | bias_op | 1 | 2 |
| `comparator` | calibration | 16 | 638 |
| `comparator` | comparator, fault comparator_latch_wire | 4 | 27 |
| `comparator` | comparator | 4 | 23 |
| `feedback` | closed_loop | 4 | 77 |
| `input_switch` | closed_loop | 4 | 26 |
| `ota_core` | loop | 4 | 40 |
| `trim_dac` | trim | 8 | 240 |
| `trim_dac` | trim, fault trim_divider_output | 4 | 121 |
| | the rest: installs, builds, tests, rules, DRC, LVS, extraction | | 873 |
| | total, as `.ci/run` printed it | | 7065 |

## Recalibration

The code found at start-up is held until the next `cal_en`. The `offset_held` bench finds the code at the corner's temperature by the search rule of `cal_ctrl` and holds it while the whole circuit, with its mismatch draw, goes to 0 C and to 70 C; this covers the amplifier's own offset drift and the trim's drift together, at six corners including fast_cold_lv (ff, 1.08 V, slow passives), where the first circuit's loads left saturation as they warmed. Its worst offset is 0.150 mV (slow_mos_fast_passives, seed 3, calibrated at 70 C and held at 0 C), so the offset stays within the 0.5 mV limit over the whole 0 to 70 C range without a new calibration. The largest change over 70 K is 0.090 mV (the same run), about 1.3 uV/K; the trim's own part is at most 0.073 mV over 15 K (`trim`, drift_15k_mv). The stretch bar of 0.2 mV holds over the whole range too: the residual after the search is at most 0.102 mV in the calibration bench, and that plus the largest change is 0.192 mV. A host that wants margin on the stretch bar pulses `cal_en` again once the patch has moved 40 K from the temperature of the last calibration.

## Blocks

Every analog block is drawn by a short KLayout script in `layout/` that reads its devices and their sizes from the block's netlist, and every whole-circuit bench simulates the six C extractions. Areas are the drawing scripts' boxes, from `make layout` at commit 010f05a. `doc/layout.png` shows the six blocks side by side.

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
