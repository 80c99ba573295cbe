# Sonzero datasheet

Sonzero is a low-noise preamplifier with a gain of 40 dB for the skin-temperature bridge of a wearable patch, on IHP SG13G2 with 1.2 V devices only. A two-stage Miller OTA in a non-inverting gain of 100 amplifies the bridge's differential voltage and returns its feedback to the bridge's reference node. The nulling resistor of the Miller compensation is a triode MOS biased from a replica of the second stage, so it follows 1/gm of that stage at every corner and the compensation zero stays in place. At start-up a 6-bit successive-approximation loop shorts the inputs, reads the sign of the amplified offset with a StrongARM comparator and sets a current trim DAC in the first-stage load. The trim unit is a share of the OTA's tail current, so a held code keeps its trim as the temperature moves.

```
            0.6 V
        10k |   | 10k
   sig  o---+   +---o  ref                      bridge
        10k |   | 10k
            gnd
 sig --[input_switch]-- inp --|+\
 ref --------+--(short)       |  >-- ota_core --+-- out --[2 pF sampler]
             |          inn --|-/     ^  ^      |
             +--Rg--+---------+       |  |      |
                    +---------Rf------|--|------+
 iref --> bias --- vbp ---------------+  +-- trim_a, trim_b <-- trim_dac <-- trim[5:0]
 out, ref --> comparator --> cmp --> cal_ctrl --+
 clk 100 kHz, rst_n, cal_en --> cal_ctrl --> short, cmp_clk, done, sat
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V |
| vss | supply | ground |
| iref | input | 5 uA reference current into the bias block |
| sig | input | signal node of the bridge |
| ref | input | reference node of the bridge; the feedback network and the comparator return here |
| out | output | amplified bridge signal, about 0.3 V at zero input, into a 2 pF sampler |
| clk | input | 100 kHz clock of the calibration logic |
| rst_n | input | asynchronous reset, active low; sets the trim code to 32 |
| cal_en | input | a rising edge starts a calibration |
| done | output | high once a calibration has ended and its code is held |
| sat | output | high when the calibration ended on code 0 or 63, which means the offset lies outside the trim range |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Bridge | 10 kOhm arms from 0.6 V, so the inputs sit near 0.3 V |
| Load | 2 pF sampler on `out` |
| Reference current | 5 uA |
| Clock | 100 kHz |

The corners of the sign-off are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 70 C), slow_cold (ss, 1.08 V, 0 C) and fast_cold (ff, 1.32 V, 0 C), with the passives at their worst case at the slow corners and their best case at the fast one. One more corner, slow_mos_fast_passives (ss, 1.08 V, 70 C with fast passives), came from the crossings of the ranges (`doc/crossings.md`), where it set the smallest trim reach.

## Results

The figures come from `.ci/run` (`make test`) on a clean clone of commit 23e9cb7, run on 2026-12-25 in 14.2 min of wall time on 8 cores and 79.3 min of CPU time, where all seven configurations ended SIGNOFF PASS. Every analog block is drawn; each bench simulates the blocks it holds from their C extractions, with the kit's buffers from their SPICE netlists and the calibration logic in d_cosim where the source says so. Each figure is the worst over the five corners and, where a row has samples, over four mismatch seeds. The model's figures come from the model, fed by block simulations of the same extractions at the same corner.

| Quantity | Limit | Worst (range) | Where | Source |
|---|---|---|---|---|
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.74 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.71 to 40.11 dB | fast_cold, seed 3 (low end) | six blocks extracted, with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | six blocks extracted, with logic |
| input-referred noise, 1 Hz to 1 kHz, with the bridge | at most 5 uVrms | 3.78 uVrms (3.08 to 3.78) | slow_hot | six blocks extracted (.noise) |
| offset after calibration | at most 0.5 mV | 0.092 mV | slow_hot, seed 3 | six blocks extracted, with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.092 mV | slow_hot, seed 3 | six blocks extracted, with logic |
| offset of a held code at 0 C and at 70 C | at most 0.5 mV | 0.331 mV (0.081 to 0.331) | fast_cold, seed 4 | six blocks extracted |
| offset at the reset code (reported) | none | 0.110 to 0.603 mV | | six blocks extracted, with logic |
| calibration time from `cal_en` | at most 300 us | 259.5 us | every run | six blocks extracted, with logic |
| trim reach, each side | at least 4 mV | 4.61 mV (4.61 to 5.64) | fast_cold | core, bias and DAC extracted |
| held-code drift of the trim over 15 K, 4 mV trim | at most 0.16 mV | 0.074 mV | fast_cold | core, bias and DAC extracted |
| carry step over the mean step | at most 1.2 | 1.104 (0.968 to 1.104) | tt, seed 2 | core, bias and DAC extracted |
| phase margin, unity feedback into 2 pF | at least 55 deg | 79.1 deg (79.1 to 90.5) | fast_cold | core, bias and DAC extracted |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 5.92 MHz (5.92 to 7.97) | slow_hot | core, bias and DAC extracted |
| PSRR at 1 kHz (stretch) | at least 60 dB | 79.7 dB (79.7 to 86.3) | slow_hot | six blocks extracted |
| supply current | at most 180 uA | 69.8 uA | tt | six blocks extracted, with logic (transient) |
| comparator threshold at its own inputs, nominal devices | at most 2.5 mV | 0.28 mV (0.11 to 0.28) | fast_cold | comparator extracted, alone at its loads |
| tail and second-stage currents | within 5 % of 8 and 40 uA | 8.15 and 40.9 uA | tt | bias extracted |
| model noise against the transistors | within 1 dB | -0.0004 dB | fast_cold | model against the extractions (.noise) |
| calibration yield at 0.5 mV | reported | 100 % of 100000 draws | every corner | model |
| calibration yield at 0.1 mV | reported | 98.0 % (98.0 to 99.9) | fast_cold | model |
| residual that 99.9 % of the draws stay within | reported | 0.128 mV (0.100 to 0.128) | fast_cold | model |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7999.1 ns and 0.128 ns | | stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | stock OpenROAD flow |

The model splits the noise into its sources. At tt the OTA's input density is 1.52e-12 V2/Hz at 1 Hz with a white floor of 20.0 nV/rtHz, which gives 3.24 uVrms of flicker and 0.63 uVrms of white noise in the band, and the bridge adds 0.41 uVrms and Rg 0.57 uVrms. Note that .noise is linear and the model sums densities taken from the same devices, so the close agreement checks how the noise is split rather than the device models. The offset spreads from eight seeds each are 0.24 to 0.29 mV (one sigma) for the OTA, 1.2 to 2.8 mV for the comparator at its own inputs, and 1.14 to 1.27 % for a trim unit. With a reach of about 16 sigma of the OTA's offset, no draw ended on code 0 or 63; the yield at 0.1 mV, 98.0 to 99.9 % over the corners, is where the corners differ.

## Calibration

After `rst_n` rises the trim code is 32, `short` is low and `done` is low. A rising `cal_en`, at least one clock period wide, passes a two-flop synchroniser and starts a calibration. The controller raises `short`, which ties the non-inverting input to the bridge's reference node, and waits four periods for the loop to settle. It then resolves the code from bit 5 to bit 0. For each bit it sets the trial value, waits two settling periods, pulses the comparator's clock, and keeps the bit unless the comparator finds `out` above `ref`. After the last bit `short` falls, `done` rises and the code is held until the next reset or calibration.

With the inputs shorted the offset reaches the comparator amplified about 125 times, so the comparator's own offset counts 125 times less. A search cell in the trim DAC lowers `out` by half a step while `short` is high, so the search resolves against a threshold moved by half a step and the held residual is centred on zero. The comparator's own offset and the step at the carry widen it beyond half a step: over the model's drawn cases the largest residual for a code inside the range is 0.121 to 0.163 mV over the corners (0.163 mV at fast_cold), and 99.9 % of the cases stay within 0.128 mV.

| Event | Time after the rising edge of `cal_en` |
|---|---|
| `short` rises | 2 to 3 periods, through the synchroniser |
| first strobe | 6 periods after `short` rises |
| each further bit | 3 periods |
| `done` rises, `short` falls | 259.5 us in every bench run (at most 300 us) |

A `cal_en` whose synchronised edge arrives before `done` rises is ignored, and one that arrives later starts a new search. Because of the synchroniser that boundary lies about two periods before `done`. A low `rst_n` aborts a search and returns the code to 32. Note that a `cal_en` already high when `rst_n` rises counts as a rising edge and starts a calibration. The logic bench checks each of these cases around a behavioural model of the loop.

## Recalibration after a temperature change

A held code trims less or more as the temperature moves away from the temperature of its calibration, and the amplifier's own mismatch offset moves too. The `offset_held` bench finds the code at the corner's temperature by the search rule of `cal_ctrl`, then holds it with the search cell off while the whole circuit, with the same mismatch draw, goes to 0 C and to 70 C. Its worst offset is 0.331 mV (fast_cold, seed 4, calibrated at 0 C and held at 70 C; 0.081 to 0.331 mV over the five corners and four seeds), so the offset stays within 0.5 mV over the whole range of 0 to 70 C without a new calibration. The worst rate of change is about 4.7 uV/K (fast_cold, from 0 C to 70 C); the trim's own part of it is at most 0.074 mV over 15 K (`trim`, drift_15k_mv). To hold 0.2 mV, the host must pulse `cal_en` again once the temperature has moved 20 K from that of the last calibration: the residual after the search is at most 0.092 mV in the calibration bench, and 20 K at that rate adds about 0.094 mV.

## Input range

The incremental gain from the bridge's imbalance to `out` stays within 1 % of its value at zero over the range below (`input_range`, a DC sweep of the closed loop at mid code in 20 uV steps, six blocks extracted, CI run of 23e9cb7).

| Corner | Below zero | Above zero |
|---|---|---|
| tt | 1.35 mV | 7.09 mV |
| slow_hot | 1.21 mV | 5.43 mV |
| slow_cold | 1.36 mV | 5.93 mV |
| fast_cold | 1.49 mV | 8.69 mV |
| slow_mos_fast_passives | 1.66 mV | 5.36 mV |

The range is asymmetric because `out` sits at the bridge's reference node, near 0.3 V. Below zero the gain falls once `out` is about 0.1 V below `ref` (0.17 to 0.22 V), most likely at the headroom of the cascoded NMOS second stage, which was not traced device by device. Above zero it falls once `out` nears 0.89 to 1.16 V. A bridge whose imbalance can go more than about 1 mV negative should be biased so that its working range lies above zero.

## Layout

Every analog block is drawn by a short KLayout script in `layout/` with the kit's PCells, from the devices and sizes of its netlist, and passes the kit's DRC and an LVS match in its own configuration. The areas are the drawing scripts' boxes.

| Block | Size | Area | Matching |
|---|---|---|---|
| ota_core | 158.6 x 82.3 um | 13054 um2 | input pair in a common centroid with dummies; loads interdigitated with their degeneration resistors side by side; the second stage's eight fingers with the replica beside them; Miller MIM above |
| trim_dac | 171.8 x 110.0 um | 18905 um2 | all 1 by 32 um units in one array in one orientation with a dummy at each end of every row, bit groups about the array's centre, unit diodes in the middle; divider diodes and outputs in their own array with the outputs at its centre |
| comparator | 66.0 x 37.9 um | 2500 um2 | input pair with kickback dummies, latch pairs and reset switches as mirrored twins with equal wiring and equal shields on both latch outputs; the 2 pF MIM beside the block, more than 8 um from the latch |
| input_switch | 21.5 x 11.4 um | 244 um2 | the two transmission gates as mirrored twins |
| feedback | 118.3 x 44.1 um | 5216 um2 | 125 rppd strips of one width side by side, Rg in the middle of Rf's strips, a dummy strip at each end |
| bias | 25.3 x 16.1 um | 407 um2 | the mirror pair interdigitated with a dummy at each end |

`make rules` measures on every block that each N+ area lies within 20 um of a substrate tie (LU.b, worst 14.7 um, in the trim DAC) and finds no wide-metal spacing error. The blocks are not yet assembled into one macro: the top level `sonzero_analog` is a netlist, and the estimated capacitances of the wiring between the blocks stay in it.

![The six drawn blocks, from make layout-png](layout.png)

## Curves

The curves are drawn by `doc/plot_datasheet.py` (`make datasheet-png`) from the data that the benches wrote in the clean-clone CI run of 23e9cb7. Each names its source in its caption, and the caption names the commit and the configuration.

![Loop gain and phase of the OTA at the four corners](loop_gain.png)

![Input-referred noise density with the bridge, tt](input_noise.png)

![Trim transfer over the 64 codes, tt](trim_transfer.png)

![Start-up calibration and a 1 mV bridge step, tt, seed 1](calibration.png)
