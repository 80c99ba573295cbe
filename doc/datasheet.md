# Sonzero datasheet

Sonzero is a low-noise preamplifier with a gain of 40 dB for the skin-temperature bridge of a wearable patch, on IHP SG13G2 with 1.2 V devices only. A two-stage Miller OTA in a non-inverting gain of 100 amplifies the bridge's differential voltage and returns its feedback to the bridge's reference node. The nulling resistor of the Miller compensation is a triode MOS biased from a replica of the second stage, so it follows 1/gm of that stage at every corner and the compensation zero stays in place. At start-up a 6-bit successive-approximation loop shorts the inputs, reads the sign of the amplified offset with a StrongARM comparator and sets a current trim DAC at the input pair's drains. The trim unit is a share of the OTA's tail current, so a held code keeps its trim as the temperature moves. For signals of a few microvolts, such as EEG, the `chop_en` pin selects a chopped mode that moves the input pair's flicker and offset to 50 kHz.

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
 clk 100 kHz, rst_n, cal_en, chop_en --> cal_ctrl --> short, cmp_clk, done, sat, chop
 chop --> chop_driver --> straight, crossed --> choppers CHin, CH2, CH3 inside ota_core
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
| chop_en | input | high selects the chopped mode at the next calibration; low returns to the straight mode within three clock edges |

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

The figures come from `.ci/run` (`make test`) on a clean clone of commit 6972c51, run on 2026-12-26 in 18.9 min of wall time on 8 cores and 109.5 min of CPU time, where all seven configurations ended SIGNOFF PASS. Every analog block is drawn; each bench simulates the blocks it holds from their C extractions, with the kit's standard cells (buffers and the chop driver) from their SPICE netlists and the calibration logic in d_cosim where the source says so. Each figure is the worst over the five corners and, where a row has samples, over four mismatch seeds. The model's figures come from the model, fed by block simulations of the same extractions at the same corner. Every row below the line "chopped mode" is a project row; the rows above it hold in the straight mode, with `chop_en` low.

| Quantity | Limit | Worst (range) | Where | Source |
|---|---|---|---|---|
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.74 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.75 to 40.12 dB | fast_cold, seed 4 (low end) | six blocks extracted, with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | six blocks extracted, with logic |
| input-referred noise, 1 Hz to 1 kHz, with the bridge | at most 5 uVrms | 3.78 uVrms (3.08 to 3.78) | slow_hot | six blocks extracted (.noise) |
| offset after calibration | at most 0.5 mV | 0.111 mV | slow_hot, seed 4 | six blocks extracted, with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.111 mV | slow_hot, seed 4 | six blocks extracted, with logic |
| offset of a held code at 0 C and at 70 C | at most 0.5 mV | 0.223 mV (0.109 to 0.223) | slow_mos_fast_passives, seed 4 | six blocks extracted |
| offset at the reset code (reported) | none | 0.001 to 0.311 mV | | six blocks extracted, with logic |
| calibration time from `cal_en` | at most 300 us | 259.5 us | every run | six blocks extracted, with logic |
| trim reach, each side | at least 4 mV | 4.61 mV (4.61 to 5.64) | fast_cold | core, bias and DAC extracted |
| held-code drift of the trim over 15 K, 4 mV trim | at most 0.16 mV | 0.074 mV (0.036 to 0.074) | fast_cold | core, bias and DAC extracted |
| carry step over the mean step | at most 1.2 | 1.104 (0.968 to 1.104) | tt, seed 2 | core, bias and DAC extracted |
| phase margin, unity feedback into 2 pF | at least 55 deg | 76.6 deg (76.6 to 83.9) | fast_cold | core, bias and DAC extracted |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 5.48 MHz (5.48 to 7.66) | slow_hot | core, bias and DAC extracted |
| PSRR at 1 kHz (stretch) | at least 60 dB | 79.7 dB (79.7 to 84.4) | slow_hot | six blocks extracted |
| supply current | at most 180 uA | 69.8 uA | tt | six blocks extracted, with logic (transient) |
| comparator threshold at its own inputs, nominal devices | at most 2.5 mV | 0.28 mV (0.11 to 0.28) | fast_cold | comparator extracted, alone at its loads |
| tail and second-stage currents | within 5 % of 8 and 40 uA | 8.15 and 40.9 uA | tt | bias extracted |
| model noise against the transistors | within 1 dB | -0.0005 dB | fast_cold | model against the extractions (.noise) |
| calibration yield at 0.5 mV | reported | 100 % of 100000 draws | every corner | model |
| calibration yield at 0.1 mV | reported | 98.0 % (98.0 to 99.9) | fast_cold | model |
| residual that 99.9 % of the draws stay within | reported | 0.129 mV (0.100 to 0.129) | fast_cold | model |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7998.7 ns and 0.118 ns | | stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | stock OpenROAD flow |
| **chopped mode** | | | | |
| offset in chopped mode, over one chop period | at most 0.2 mV | 0.080 mV (0.003 to 0.080) | slow_mos_fast_passives, seed 1 | six blocks extracted, with logic |
| gain to a bridge step in chopped mode | 39.5 to 40.5 dB | 39.72 to 40.12 dB | slow_mos_fast_passives, seed 4 (low end) | six blocks extracted, with logic |
| calibration time with both searches | at most 600 us | 489.7 us (489.5 to 489.7) | slow_mos_fast_passives, seed 1 | six blocks extracted, with logic |
| ripple at `out`, peak to peak (reported) | none | 6.2 to 54.6 mV | slow_mos_fast_passives (high end) | six blocks extracted, with logic |
| noise, 1 Hz to 1 kHz, estimate | at most 1.5 uVrms | 1.21 uVrms (0.94 to 1.21) | slow_hot | six blocks extracted (.noise, estimate) |
| noise, 0.5 to 100 Hz, estimate (reported) | none | 0.39 to 0.54 uVrms | slow_hot (high end) | six blocks extracted (.noise, estimate) |
| phase margin, choppers held crossed | at least 55 deg | 76.6 deg (76.6 to 84.0) | fast_cold | core, bias and DAC extracted |
| closed-loop gain, choppers held crossed | 39.5 to 40.5 dB | 39.75 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted (transient) |
| offset that one code leaves when chopped, nominal devices (reported) | none | -0.024 to +0.421 mV | slow_mos_fast_passives (high end) | core, bias and DAC extracted |

The model splits the noise into its sources. At tt the OTA's input density is 1.52e-12 V2/Hz at 1 Hz with a white floor of 20.4 nV/rtHz, which gives 3.24 uVrms of flicker and 0.65 uVrms of white noise in the band, and the bridge adds 0.41 uVrms and Rg 0.57 uVrms. Note that .noise is linear and the model sums densities taken from the same devices, so the close agreement checks how the noise is split rather than the device models. The offset spreads from eight seeds each are 0.22 to 0.26 mV (one sigma) for the OTA, 1.2 to 2.8 mV for the comparator at its own inputs, and 1.14 to 1.27 % for a trim unit. With a reach of about 18 sigma of the OTA's offset, no draw ended on code 0 or 63; the yield at 0.1 mV, 98.0 to 99.9 % over the corners, is where the corners differ.

## Calibration

After `rst_n` rises the trim code is 32, `short` is low and `done` is low. A rising `cal_en`, at least one clock period wide, passes a two-flop synchroniser and starts a calibration. The controller raises `short`, which ties the non-inverting input to the bridge's reference node, and waits four periods for the loop to settle. It then resolves the code from bit 5 to bit 0. For each bit it sets the trial value, waits two settling periods, pulses the comparator's clock, and keeps the bit unless the comparator finds `out` above `ref`. After the last bit `short` falls, `done` rises and the code is held until the next reset or calibration.

With the inputs shorted the offset reaches the comparator amplified about 125 times, so the comparator's own offset counts 125 times less. A search cell in the trim DAC lowers `out` by half a step while `short` is high, so the search resolves against a threshold moved by half a step and the held residual is centred on zero. The comparator's own offset and the step at the carry widen it beyond half a step: over the model's drawn cases the largest residual for a code inside the range is 0.122 to 0.164 mV over the corners (0.164 mV at slow_hot), and 99.9 % of the cases stay within 0.129 mV.

| Event | Time after the rising edge of `cal_en` |
|---|---|
| `short` rises | 2 to 3 periods, through the synchroniser |
| first strobe | 6 periods after `short` rises |
| each further bit | 3 periods |
| `done` rises, `short` falls | 259.5 us in every bench run (at most 300 us) |

A `cal_en` whose synchronised edge arrives before `done` rises is ignored, and one that arrives later starts a new search. Because of the synchroniser that boundary lies about two periods before `done`. A low `rst_n` aborts a search and returns the code to 32. Note that a `cal_en` already high when `rst_n` rises counts as a rising edge and starts a calibration. The logic bench checks each of these cases around a behavioural model of the loop.

## Recalibration after a temperature change

A held code trims less or more as the temperature moves away from the temperature of its calibration, and the amplifier's own mismatch offset moves too. The `offset_held` bench finds the code at the corner's temperature by the search rule of `cal_ctrl`, then holds it with the search cell off while the whole circuit, with the same mismatch draw, goes to 0 C and to 70 C. Its worst offset is 0.223 mV (slow_mos_fast_passives, seed 4, calibrated at 70 C and held at 0 C; 0.109 to 0.223 mV over the five corners and four seeds), so the offset stays within 0.5 mV over the whole range of 0 to 70 C without a new calibration. The worst rate of change is about 2.8 uV/K (the same run); the trim's own part of it is at most 0.074 mV over 15 K (`trim`, drift_15k_mv, fast_cold). To hold 0.2 mV, the host must pulse `cal_en` again once the temperature has moved 30 K from that of the last calibration: the residual after the search is at most 0.111 mV in the calibration bench, and 30 K at that rate adds about 0.084 mV. The same rule holds in the chopped mode, where a new `cal_en` runs both searches.

## Chopped mode

In the straight mode the noise floor is the input pair's flicker: 3.2 of the 3.4 uVrms from 1 Hz to 1 kHz at tt, with a corner near 4.5 kHz. With `chop_en` high the amplifier chops its first stage at 50 kHz, ten times that corner, and the pair's and the loads' flicker and offset move there. Three choppers inside `ota_core`, each a pair of straight and crossed NMOS switches (2 um by 0.13 um), do this:

| Chopper | Between | In the crossed phase |
|---|---|---|
| CHin | `inp`, `inn` and the pair's gates | the pair's inputs swap |
| CH2 | the pair's drains and the mirror nodes a (diode side) and x (second stage) | the pair's outputs swap back |
| CH3 | the loads' drains and a, x; the load gates stay on a | the other load becomes the diode |

The trim DAC feeds the pair's drains, inside CH2, so its current is chopped with the offset it cancels. Node x, the Miller capacitor and the second stage never move. `chop_driver`, a subcircuit of the kit's standard cells (an inverter, two NAND gates each waiting for the other phase through a delay cell, and two inverters driving six switch gates each), turns `chop` into non-overlapping phases: at tt, with 15 fF on each phase, one phase crosses half the supply 0.42 ns after the other (a transient of the driver alone with the kit's schematic netlists, outside CI).

Chopping removes every offset that changes sign with the phase, but not the current that V(x) - V(a) drives through the output conductances of the pair and the loads: x and a keep their voltages while the devices swap. One code therefore leaves up to 0.42 mV (the `loop` bench's sys_offset, slow_mos_fast_passives, nominal devices), so the crossed phase gets its own code.

### Calibration with both searches

With `chop_en` high when `cal_en` is taken, the straight search runs as in the straight mode, with `chop` low. At its end `chop` rises and `short` stays high; after four settling periods a second 6-bit search runs with the comparator's decision inverted, since in the crossed phase more trim current lowers `out`. Then `short` falls, `done` rises and `chop` toggles at every rising clock edge, 50 kHz from the 100 kHz clock, with the DAC taking the straight code while `chop` is low and the crossed code while it is high. Both registers change on the same edge, so the DAC and the switches move together.

| Event | Clock edges after the first edge that follows the `cal_en` rise | Time |
|---|---|---|
| `short` rises | 2 | |
| straight search ends, `chop` rises | 25 | |
| first crossed strobe | 31 | |
| `done` rises, `short` falls, chopping starts with `chop` low | 48 | 489.5 to 489.7 us after `cal_en` in every `chopped` run (at most 600 us) |

`chop` is low through reset, through the straight search and whenever the synchronised `chop_en` is low. `chop_en` passes two flops, so a change acts at the third rising edge. A fall during the straight search leaves a straight-only calibration, a fall during the crossed search drops that search with `done` raised at once and the straight code held, and a fall while chopping stops it with `chop` low and the straight code on the DAC. Chopping resumes on a rising `chop_en` only if the last calibration finished its crossed search, and a `cal_en` while chopping runs both searches again. The logic bench checks each of these cases.

### Offset and ripple

The `chopped` bench runs the whole circuit with the logic from reset through both searches, then averages `out - ref` over one whole chop period with the bridge balanced and again after a 1 mV bridge step, and divides the first by the gain of the same run. Over the five corners and four seeds the chopped offset is at most 0.080 mV and the gain 39.72 to 40.12 dB.

The waveform at slow_mos_fast_passives (figure below, seed 1, codes 29 and 34) shows each phase settling within about 5 us of a chop edge, so the DAC's currents settle well within the 10 us half period. The two phases settle 6 mV apart at `out` (-2.4 and +3.5 mV, about a third of a step times the gain), and the average holds at 0.080 mV. The ripple of 52 mV is not that difference: it is a spike of about +47 mV at every edge, in both directions, which decays with the closed loop's time constant. At each edge the pair's and the loads' drains move from one mirror node to the other and carry their capacitance across V(x) - V(a), which is +58 mV at this corner and within -4 to +13 mV at the four corners of the specification. The spikes add up to about 0.08 mV of input-referred offset at slow_mos_fast_passives and reach 6.2 to 24.9 mV peak to peak at the other corners (48.7 to 54.6 mV at slow_mos_fast_passives).

### Noise

A chopped circuit's noise cannot come from .noise directly, and ngspice's devices are silent in a transient, so the chopped noise is an estimate: `chop_noise` runs .noise on the closed loop with the choppers straight, and every chopped device (the pair, the loads, their degeneration resistors and the trim DAC) is given its density at 50 kHz across the band, while every other device keeps its own. The estimate is 0.94 to 1.21 uVrms from 1 Hz to 1 kHz over the corners (1.21 at slow_hot) and 0.39 to 0.54 uVrms from 0.5 to 100 Hz, against 3.08 to 3.78 uVrms straight. The white floor of the OTA, the bridge, Rg and the CHin switches (3.3 nV/rtHz each at tt) remain.

A transient shows the flicker leaving the band (`make flicker-transient`, outside CI, on the schematic at tt, with the netlists and scripts of commit f89f876). Two seeded 1/f sources, each 0.858 uV/rtHz at 1 Hz from a .noise run of one pair device, sit in series with the pair's gates, and the closed loop runs 0.25 s straight and 0.105 s chopped with ideal 50 kHz phases. The input-referred output from 10 Hz to 1 kHz holds 2.615 uVrms straight, against 2.605 uVrms from .noise for the two devices, and 0.154 uVrms chopped, 17 times less. The chopped densities are 5.0, 3.2 and 4.5 nV/rtHz at 10 Hz, 100 Hz and 1 kHz, the flicker at 50 kHz folded down; the chopped run has one 0.1 s segment, so its densities at 10 Hz and 100 Hz are uncertain to about a factor of 2.

![Input-pair flicker in a transient, straight and chopped, make flicker-transient at f89f876, schematic](flicker_transient.png)

## Input range

The incremental gain from the bridge's imbalance to `out` stays within 1 % of its value at zero over the range below (`input_range`, a DC sweep of the closed loop at mid code in 20 uV steps with the choppers straight, six blocks extracted, CI run of f89f876).

| Corner | Below zero | Above zero |
|---|---|---|
| tt | 1.21 mV | 7.27 mV |
| slow_hot | 1.02 mV | 5.66 mV |
| slow_cold | 1.22 mV | 6.09 mV |
| fast_cold | 1.37 mV | 8.84 mV |
| slow_mos_fast_passives | 1.47 mV | 5.59 mV |

The range is asymmetric because `out` sits at the bridge's reference node, near 0.3 V. Below zero the gain falls once `out` is about 0.1 V below `ref` (0.17 to 0.21 V), most likely at the headroom of the cascoded NMOS second stage, which was not traced device by device. Above zero it falls once `out` nears 0.89 to 1.17 V. A bridge whose imbalance can go more than about 1 mV negative should be biased so that its working range lies above zero.

## Layout

Every analog block is drawn by a short KLayout script in `layout/` with the kit's PCells, from the devices and sizes of its netlist, and passes the kit's DRC and an LVS match in its own configuration. The areas are the drawing scripts' boxes.

| Block | Size | Area | Matching |
|---|---|---|---|
| ota_core | 158.6 x 82.3 um | 13054 um2 | input pair in a common centroid with dummies; loads interdigitated with their degeneration resistors side by side; the twelve chopper switches in one row under the pair, each chopper's straight and crossed switches mirrored about the row's axis with equal wiring; the second stage's eight fingers with the replica beside them; Miller MIM above |
| trim_dac | 171.8 x 110.0 um | 18905 um2 | all 1 by 32 um units in one array in one orientation with a dummy at each end of every row, bit groups about the array's centre, unit diodes in the middle; divider diodes and outputs in their own array with the outputs at its centre |
| comparator | 66.0 x 37.9 um | 2500 um2 | input pair with kickback dummies, latch pairs and reset switches as mirrored twins with equal wiring and equal shields on both latch outputs; the 2 pF MIM beside the block, more than 8 um from the latch |
| input_switch | 21.5 x 11.4 um | 244 um2 | the two transmission gates as mirrored twins |
| feedback | 118.3 x 44.1 um | 5216 um2 | 125 rppd strips of one width side by side, Rg in the middle of Rf's strips, a dummy strip at each end |
| bias | 25.3 x 16.1 um | 407 um2 | the mirror pair interdigitated with a dummy at each end |

`make rules` measures on every block that each N+ area lies within 20 um of a substrate tie (LU.b, worst 14.7 um, in the trim DAC) and finds no wide-metal spacing error. The blocks are not yet assembled into one macro: the top level `sonzero_analog` is a netlist, and the estimated capacitances of the wiring between the blocks stay in it.

![The six drawn blocks, from make layout-png](layout.png)

## Curves

The curves are drawn by `doc/plot_datasheet.py` (`make datasheet-png`) from the data that the benches wrote in the clean-clone CI run of 6972c51. Each names its source in its caption, and the caption names the commit and the configuration.

![Loop gain and phase of the OTA at the four corners](loop_gain.png)

![Input-referred noise density with the bridge, tt, straight from .noise and chopped as an estimate](input_noise.png)

![Trim transfer over the 64 codes, tt](trim_transfer.png)

![Start-up calibration and a 1 mV bridge step, tt, seed 1](calibration.png)

![Chopping after both searches and a 1 mV bridge step, slow_mos_fast_passives, seed 1](chopped.png)
