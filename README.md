# Sonzero

Sonzero is a self-calibrating, low-noise 40 dB preamplifier for the skin-temperature bridge of a wearable patch, on IHP SG13G2 with 1.2 V devices only. A two-stage Miller OTA in a non-inverting gain of 100 amplifies the bridge's differential voltage. Its nulling resistor is a triode MOS biased from a replica of the second stage, so it tracks 1/gm of that stage at every corner and keeps the compensation zero in place. At start-up a 6-bit SAR loop shorts the inputs, reads the sign of the amplified offset with a StrongARM comparator and sets a trim current DAC in the first-stage load.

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
 clk 100 kHz, rst_n, cal_en --> cal_ctrl --> short, cmp_clk, done, sat
```

## Results

The figures below come from `.ci/run` (`make test`) on a clean clone of commit bc8b8cf, run on 2026-12-25. Every bench simulates the OTA core from its C extraction (Magic, `parasitics = "c"`) and the other blocks from their schematic netlists, with the calibration logic in d_cosim where the row says so. Each figure is the worst over the five corners of `signoff/sonzero.toml` (tt, slow_hot, slow_cold, fast_cold and slow_mos_fast_passives) and, where a row has samples, over four mismatch seeds. The run took 23 min 31 s of wall time on 8 cores. The longest single bench run was `function` at tt (663 s), the `model` bench took 77 s a corner and the stock flow 98 s.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| phase margin, unity feedback into 2 pF | at least 55 deg | 75.3 deg (75.3 to 89.4) | fast_cold | extracted core |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 6.42 MHz (6.42 to 9.16) | slow_hot | extracted core |
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.74 to 40.11 dB | slow_mos_fast_passives, slow_hot | extracted core |
| input-referred noise, 1 Hz to 1 kHz | at most 5 uVrms | 3.77 uVrms | slow_hot | extracted core (.noise) |
| PSRR at 1 kHz (stretch) | at least 60 dB | 65.6 dB | slow_hot | extracted core |
| trim reach, each side | at least 4 mV | 4.30 mV | slow_mos_fast_passives | extracted core |
| offset after calibration | at most 0.5 mV | 0.076 mV | slow_hot, seed 1 | extracted core with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.076 mV | slow_hot, seed 1 | extracted core with logic |
| offset at the reset code (reported) | none | 0.006 to 0.306 mV | | extracted core with logic |
| calibration time from enable | at most 300 us | 259.5 us | every corner | extracted core with logic |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.69 to 40.15 dB | fast_cold, slow_hot | extracted core with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | extracted core with logic |
| supply current | at most 180 uA | 81.0 uA | tt | extracted core with logic (transient) |
| held-code drift over 15 K (project row) | at most 0.16 mV | 0.072 mV | slow_mos_fast_passives | extracted core |
| carry step over the mean step (project row) | at most 1.2 | 1.085 | tt, seed 3 | extracted core |
| model noise against the transistors | within 1 dB | -0.0005 dB | fast_cold | model against extracted core |
| calibration yield at 0.5 mV (stretch) | none | 100 % of 100000 draws | every corner | model |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7999.1 and 0.128 ns | | stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | stock OpenROAD flow |

Both configurations ended SIGNOFF PASS. The drawn core's own configuration, `signoff/ota_core.toml`, has zero DRC errors, an LVS match, the phase margin and bandwidth above on its extraction at the four corners of its lock, and its planted layout fault caught: the substrate-tie strip left out, which `make rules` catches. On the core as drawn, `make rules` put every N+ area within 11.4 um of a substrate tie (LU.b) and found no wide-metal spacing error. The core measures 158.6 by 82.3 um (13054 um2 in the drawing script's box, 13069 um2 as signoff reads it). The three planted faults of `signoff/sonzero.toml` were caught: the nulling resistor's replica on the rebuilt extraction (pm), a trim reference with one divider output instead of two (trim_up, the model's reach falls from 4.81 to 2.45 mV), and a controller with one settling period a bit (logic_bench).

The offset after calibration is the residual of the search, which the DAC's search cell keeps within half a step (at most 0.080 mV at 70 C). The offset at the reset code is measured with the search cell already in place, so it contains up to three quarters of a step of trim and is not the amplifier's untrimmed offset.

Every row of the specification is measured and met. [The datasheet](doc/datasheet.md) gives the design for users, with the curves, the calibration timing and the input range. `signoff/pending` holds one row, the kit's LU.b check, which cannot see the planted tie-strip fault and for which `make rules` stands in. `doc/crossings.md` has the figures at eight crossings of the supply, temperature and process ranges (`make crossings`, outside CI).

## Recalibration

The code found at start-up is held until the next `cal_en`. Because the unit current is a share of the tail current with a 1/T correction, a code that trims 4 mV moves by at most 0.072 mV over 15 K (`trim`, drift_15k_mv, worst at slow_mos_fast_passives; 0.036 mV at tt), about 5 uV/K. With a residual of at most 0.08 mV after the search, the offset stays within the 0.5 mV limit over the whole 0 to 70 C range without a new calibration. To hold 0.2 mV, the host must pulse `cal_en` again once the patch has moved 25 K from the temperature of the last calibration. These figures cover the trim's drift only. The drift of the amplifier's own mismatch offset over temperature was not simulated.

## Blocks

Every analog block is drawn by a short KLayout script in `layout/` that reads its devices and their sizes from the block's netlist, and every whole-circuit bench simulates the six C extractions. Areas are the drawing scripts' boxes, from `make layout` at the commit of the results above. `doc/layout.png` shows the six blocks side by side.

| Block | Drawn | Area | File | Function |
|---|---|---|---|---|
| ota_core | yes | 158.6 x 82.3 um, 13054 um2 | netlist/ota_core.spice, layout/ota_core.py | PMOS-input two-stage Miller OTA, degenerated NMOS mirror, cascoded second stage, triode nulling device with its replica bias; pair and loads common-centroid with end dummies |
| bias | yes | 25.3 x 16.1 um, 407 um2 | netlist/bias.spice, layout/bias.py | mirrors the 5 uA bench reference to the PMOS gate bias vbp through a cascoded NMOS mirror, the mirror pair interdigitated with a dummy at each end |
| trim_dac | yes | 171.8 x 110.0 um, 18905 um2 | netlist/trim_dac.py, netlist/trim_dac.spice, layout/trim_dac.py | 63 binary-weighted PMOS units, each 1 by 32 um, steered between the two first-stage nodes. The unit current is a share of the OTA's tail current with a 1/T correction, and a search cell moves the threshold by half a step while `short` is high. The units sit in one array with end dummies and common-centroid bit groups, the divider in its own array (netlist written by netlist/trim_dac.py) |
| comparator | yes | 66.0 x 37.9 um, 2500 um2 | netlist/comparator.spice, layout/comparator.py | PMOS-input StrongARM latch with an SR latch, drawn as mirrored twins with equal wiring and shields on both sides of the latch, kickback dummies kept |
| input_switch | yes | 21.5 x 11.4 um, 244 um2 | netlist/input_switch.spice, layout/input_switch.py | CMOS transmission gates, mirrored twins, that tie the non-inverting input to the reference node during calibration |
| feedback | yes | 118.3 x 44.1 um, 5216 um2 | netlist/feedback.py, netlist/feedback.spice, layout/feedback.py | rppd network, Rf = 2.475 MOhm and Rg = 20 kOhm, as 125 strips of one width side by side, Rg in the middle and a dummy strip at each end (netlist written by netlist/feedback.py) |
| sonzero | no | | netlist/sonzero.spice | top level with kit buffers on every digital line. The estimated wire loads (`cw_` capacitors) that remain are all on nets between blocks; none lies inside a drawn block. They stay until the macro is assembled |
| cal_ctrl | by the stock flow | | rtl/cal_ctrl.sv | SAR controller, run in ngspice through d_cosim and Verilator (rtl/cal_cosim.sv) |
| logic bench | | | rtl/tb/, benches/logic.sh | self-checking Icarus testbench of cal_ctrl around a behavioural model of the loop, and the reset test |
| flow | | | flow/ | the kit's stock OpenROAD flow on cal_ctrl at its slow and fast corners with a 5 % derate (flow/run.sh) |
| model | | | model/ | error and noise model in Python (numpy, scipy), fed by block simulations at the corner that signoff gives it (`python3 -B -m model`) |

## Commands

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module, Python 3 with pytest, numpy and scipy (matplotlib for the plots), the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which simulates the benches at every corner and judges the figures against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the d_cosim library and the generated netlist, runs `signoff run` on every configuration in `signoff/` and prints the results table |
| `make test` | what CI runs: the build, the Python tests, `make rules`, then `signoff run` on every configuration |
| `make sim BENCH=loop CORNER=tt` | one bench at one corner while designing |
| `make layout` | draws the six analog blocks into `build/gds/` (never committed) |
| `make rules` | measures the kit's rules LU.b and wide-metal spacing on every drawn block with `layout/rules.py` |
| `make layout-png` | draws the six blocks side by side into `doc/layout.png` |
| `make crossings` | runs `loop`, `trim`, `closed_loop` and `calibration` at the crossings of `benches/crossings.toml`, outside CI |
| `make logic` | runs the logic testbench and the reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on cal_ctrl into `build/flow` and prints its slack and routing violations |
| `make datasheet-png` | redraws the datasheet's curves in `doc/` from the last `signoff run` of `signoff/sonzero.toml` |

`signoff/pending` lists every row not met yet with its best figure, and every part not built yet. `doc/design_review.rst` holds the review of the plan and `doc/failures.md` the failures met during design.
