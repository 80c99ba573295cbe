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

The figures below come from `.ci/run` (`make test`) on a clean clone of commit fba74f2, run on 2026-12-25. Every figure is from the schematic netlists (no layout is drawn yet), worst over the four corners and, where a row has samples, over four mismatch seeds. The run took 339 s of wall time on 8 cores. The longest single bench run was `function` at tt (207 s), and each `calibration` run took about 55 to 65 s.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| phase margin, unity feedback into 2 pF | at least 55 deg | 73.7 deg | fast_cold | schematic |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 5.91 MHz | slow_hot | schematic |
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.75 to 40.11 dB | fast_cold, slow_hot | schematic |
| input-referred noise, 1 Hz to 1 kHz | at most 5 uVrms | 3.81 uVrms | slow_hot | schematic (.noise) |
| PSRR at 1 kHz (stretch) | at least 60 dB | 65.2 dB | slow_hot | schematic |
| trim reach, each side | at least 4 mV | 4.70 mV | slow_cold | schematic |
| offset after calibration | at most 0.5 mV | 0.296 mV | slow_hot, seed 2 | schematic with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.296 mV, missed | slow_hot, seed 2 | schematic with logic |
| offset before trim (reported) | none | 0.71 mV | | schematic with logic |
| calibration time from enable | at most 300 us | 259.5 us | every corner | schematic with logic |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.72 to 40.17 dB | fast_cold, slow_hot | schematic with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | schematic with logic |
| supply current | at most 180 uA | 79.4 uA | tt | schematic with logic (transient) |
| held-code drift over 15 K (project row) | at most 0.16 mV | 0.40 mV, missed | slow_hot | schematic |

The error and noise model, the logic bench, the reset test and the flow are not built yet, so their rows are not measured. They stand in `signoff/pending` with the held-code drift, and the run ends SIGNOFF OPEN.

## Blocks

| Block | File | Function |
|---|---|---|
| ota_core | netlist/ota_core.spice | PMOS-input two-stage Miller OTA, degenerated NMOS mirror, cascoded second stage, triode nulling device with its replica bias |
| bias | netlist/bias.spice | mirrors the 5 uA bench reference to the PMOS gate bias vbp |
| trim_dac | netlist/trim_dac.spice | 63 binary-weighted PMOS units of 10 to 20 nA over the corners, steered between the two first-stage nodes (written by netlist/trim_dac.py) |
| comparator | netlist/comparator.spice | PMOS-input StrongARM latch with an SR latch |
| input_switch | netlist/input_switch.spice | CMOS transmission gates that tie the non-inverting input to the reference node during calibration |
| feedback | netlist/feedback.spice | rppd network, Rf = 2.475 MOhm and Rg = 20 kOhm |
| sonzero | netlist/sonzero.spice | top level with kit buffers on every digital line and estimated wire loads |
| cal_ctrl | rtl/cal_ctrl.sv | SAR controller, run in ngspice through d_cosim and Verilator (rtl/cal_cosim.sv) |

## Commands

The project needs ngspice 45 with d_cosim, Verilator, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which simulates the benches at every corner and judges the figures against the specification. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | builds the d_cosim library and the generated netlist, runs `signoff run` on every configuration in `signoff/` and prints the results table |
| `make test` | what CI runs: the build, the Python tests, then `signoff run` on every configuration |
| `make sim BENCH=loop CORNER=tt` | one bench at one corner while designing |

`signoff/pending` lists every row not met yet with its best figure, and every part not built yet. `doc/design_review.rst` holds the review of the plan and `doc/failures.md` the failures met during design.
