# Sonzero datasheet

Sonzero is a low-noise preamplifier with a gain of 40 dB for the skin-temperature bridge of a wearable patch, on IHP SG13G2 with 1.2 V devices only. A two-stage Miller OTA in a non-inverting gain of 100 amplifies the bridge's differential voltage and returns its feedback to the bridge's reference node. The nulling resistor of the Miller compensation is a triode MOS biased from a replica of the second stage, so it follows 1/gm of that stage at every corner and the compensation zero stays in place. At start-up a 6-bit successive-approximation loop shorts the inputs, reads the sign of the amplified offset with a StrongARM comparator and sets a current trim DAC at the input pair's drains. The trim unit is a share of the OTA's tail current, so a held code keeps its trim as the temperature moves. For signals of a few microvolts, such as EEG, the `chop_en` pin selects a chopped mode that moves the input pair's flicker and offset to 50 kHz. Between readings the `pd` pin puts the analog blocks into standby with the codes held, so a reading after wake-up needs no new calibration.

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
 clk 100 kHz, rst_n, cal_en, chop_en, pd --> cal_ctrl --> short, cmp_clk, done, sat, chop
 pd --> bias (reference switch, vbp pull-up), trim_dac (kick on its unit bias)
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
| sat | output | high when the calibration ended on code 0 or 63, an end of the trim range, so the offset may lie beyond the range |
| chop_en | input | high selects the chopped mode at the next calibration; low returns to the straight mode within three clock edges |
| pd | input | high puts the analog blocks into standby and gates the logic's clock with the codes held; low wakes them, and the output settles within 20 us |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 70 C |
| Bridge | 10 kOhm arms from 0.6 V, so the inputs sit near 0.3 V |
| Load | 2 pF sampler on `out` |
| Reference current | 5 uA |
| Clock | 100 kHz |

The corners of the sign-off are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 70 C), slow_cold (ss, 1.08 V, 0 C) and fast_cold (ff, 1.32 V, 0 C), with the passives at their worst case at the slow corners and their best case at the fast one. Two more corners came from the crossings of the ranges (`doc/crossings.md`): slow_mos_fast_passives (ss, 1.08 V, 70 C with fast passives), where the trim reach was smallest, and fast_cold_lv (ff, 1.08 V, 0 C with slow passives), where a held code drifted most. Every row without a corner list of its own runs at both, the held offset's row lists both, the chopped rows list the first, and the specification's calibration rows keep its four corners.

## Results

The figures come from `.ci/run` (`make test`) on a clean clone of commit 010f05a, run on 2026-12-26 in 47.2 min of wall time on 8 cores and 117.7 min of CPU time, where all seven configurations ended SIGNOFF PASS. Every analog block is drawn; each bench simulates the blocks it holds from their C extractions (Magic), with the shorted dummies left out in the whole-circuit configuration (`layout/lean.py`), the kit's standard cells (buffers and the chop driver) from their SPICE netlists and the calibration logic in d_cosim where the source says so. Each figure is the worst over the corners of its row (six for most rows, four for the calibration rows of the specification, five for the chopped mode) and, where a row has samples, over four mismatch seeds. The model's figures come from the model, fed by block simulations of the same extractions at the same corner. The rows above the line "chopped mode" hold in the straight mode, with `chop_en` and `pd` low. The held offset, the drift, the carry step, the threshold, the currents and every row from "chopped mode" down are project rows; the others are the specification's.

| Quantity | Limit | Worst (range) | Where | Source |
|---|---|---|---|---|
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.75 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.75 to 40.15 dB | fast_cold, seed 4 (low end) | six blocks extracted, with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | six blocks extracted, with logic |
| input-referred noise, 1 Hz to 1 kHz, with the bridge | at most 5 uVrms | 3.78 uVrms (3.09 to 3.78) | slow_hot | six blocks extracted (.noise) |
| offset after calibration | at most 0.5 mV | 0.102 mV | slow_cold, seed 3 | six blocks extracted, with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.102 mV | slow_cold, seed 3 | six blocks extracted, with logic |
| offset of a held code at 0 C and at 70 C | at most 0.5 mV | 0.150 mV (0.004 to 0.150) | slow_mos_fast_passives, seed 3 | six blocks extracted |
| offset at the reset code (reported) | none | 0.003 to 0.410 mV | | six blocks extracted, with logic |
| calibration time from `cal_en` | at most 300 us | 259.5 us | every run | six blocks extracted, with logic |
| trim reach, each side | at least 4 mV | 4.68 mV (4.68 to 5.60) | fast_cold | core, bias and DAC extracted |
| held-code drift of the trim over 15 K, 4 mV trim | at most 0.16 mV | 0.073 mV (0.045 to 0.073) | slow_mos_fast_passives | core, bias and DAC extracted |
| carry step over the mean step | at most 1.2 | 1.002 (0.959 to 1.002) | tt, seed 4 | core, bias and DAC extracted |
| phase margin, unity feedback into 2 pF | at least 55 deg | 82.9 deg (82.9 to 88.6) | fast_cold | core, bias and DAC extracted |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 4.86 MHz (4.86 to 7.00) | slow_hot | core, bias and DAC extracted |
| PSRR at 1 kHz (stretch) | at least 60 dB | 77.0 dB (77.0 to 88.0) | slow_cold | six blocks extracted |
| supply current | at most 180 uA | 69.8 uA | tt | six blocks extracted, with logic (transient) |
| comparator threshold at its own inputs, nominal devices | at most 2.5 mV | 0.28 mV (0.11 to 0.28) | fast_cold | comparator extracted, alone at its loads |
| tail and second-stage currents | within 5 % of 8 and 40 uA | 8.15 and 40.9 uA | tt | bias extracted |
| model noise against the transistors | within 1 dB | -0.0004 dB | fast_cold | model against the extractions (.noise) |
| calibration yield at 0.5 mV | reported | 100 % of 100000 draws | every corner | model |
| calibration yield at 0.1 mV | reported | 98.1 % (98.1 to 99.9) | fast_cold | model |
| residual that 99.9 % of the draws stay within | reported | 0.127 mV (0.098 to 0.127) | fast_cold | model |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus, with the kit's clock-gate model |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7998.5 ns and 0.114 ns | | stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | stock OpenROAD flow |
| **chopped mode** | | | | |
| offset in chopped mode, over one chop period | at most 0.2 mV | 0.124 mV (0.001 to 0.124) | slow_mos_fast_passives, seed 3 | six blocks extracted, with logic |
| offset in chopped mode, read in the last 4 us of each half period | at most 0.2 mV | 0.072 mV (0.002 to 0.072) | slow_cold, seed 3 | six blocks extracted, with logic |
| gain to a bridge step in chopped mode | 39.5 to 40.5 dB | 39.72 to 40.14 dB | slow_mos_fast_passives, seed 1 (low end) | six blocks extracted, with logic |
| calibration time with both searches | at most 600 us | 489.6 us (489.5 to 489.6) | tt, seed 1 | six blocks extracted, with logic |
| ripple at `out`, peak to peak (reported) | none | 3.2 to 54.4 mV | slow_mos_fast_passives, seed 1 (high end) | six blocks extracted, with logic |
| difference of the two phases' settled readings at `out` (reported) | none | 0.17 to 11.9 mV | slow_hot, seed 4 (high end) | six blocks extracted, with logic |
| noise, 1 Hz to 1 kHz, estimate | at most 1.5 uVrms | 1.17 uVrms (0.92 to 1.17) | slow_hot | six blocks extracted (.noise, estimate) |
| noise, 0.5 to 100 Hz, estimate (reported) | none | 0.35 to 0.46 uVrms | slow_hot (high end) | six blocks extracted (.noise, estimate) |
| phase margin, choppers held crossed | at least 55 deg | 82.9 deg (82.9 to 88.7) | fast_cold | core, bias and DAC extracted |
| closed-loop gain, choppers held crossed | 39.5 to 40.5 dB | 39.75 to 40.11 dB | slow_mos_fast_passives (low end) | six blocks extracted (transient) |
| offset that one code leaves when chopped, nominal devices (reported) | none | -0.118 to +0.420 mV | slow_mos_fast_passives (high end) | core, bias and DAC extracted |
| **power-down** | | | | |
| supply current with `pd` high, analog path | at most 0.1 uA | 0.023 uA (0.0006 to 0.023) | fast_cold | six blocks extracted, kit cells |
| wake-up time, `pd` falling until `out - ref` stays within 5 mV | at most 50 us | 19.1 us (5.6 to 19.1) | slow_mos_fast_passives | six blocks extracted, kit cells |
| settled output after wake-up against an operating point, input-referred | at most 0.01 mV | 0.00005 mV | tt | six blocks extracted, kit cells |
| standby current of the logic, estimate (reported) | none | 248 nA | slow Liberty corner (1.08 V, 125 C) | stock flow's power report |

The model splits the noise into its sources. At tt the OTA's input density is 1.52e-12 V2/Hz at 1 Hz with a white floor of 20.7 nV/rtHz, which gives 3.24 uVrms of flicker and 0.66 uVrms of white noise in the band, and the bridge adds 0.41 uVrms and Rg 0.57 uVrms. Note that .noise is linear and the model sums densities taken from the same devices, so the close agreement checks how the noise is split rather than the device models. The offset spreads from eight seeds each are 0.15 to 0.18 mV (one sigma) for the OTA, 1.2 to 2.8 mV for the comparator at its own inputs, and 0.70 to 0.81 % for a trim unit; before the loads were redrawn and the shorted dummies left out of the simulated netlists they read 0.22 to 0.26 mV and 1.14 to 1.27 %, and with eight seeds a spread is known to about a quarter of its value. With a reach of about 26 sigma of the OTA's offset, no draw ended on code 0 or 63; the yield at 0.1 mV, 98.1 to 99.9 % over the corners, is where the corners differ.

## Calibration

After `rst_n` rises the trim code is 32, `short` is low and `done` is low. A rising `cal_en`, at least one clock period wide, passes a two-flop synchroniser and starts a calibration. The controller raises `short`, which ties the non-inverting input to the bridge's reference node, and waits four periods for the loop to settle. It then resolves the code from bit 5 to bit 0. For each bit it sets the trial value, waits two settling periods, pulses the comparator's clock, and keeps the bit unless the comparator finds `out` above `ref`. After the last bit `short` falls, `done` rises and the code is held until the next reset or calibration.

With the inputs shorted the offset reaches the comparator amplified about 125 times, so the comparator's own offset counts 125 times less. A search cell in the trim DAC lowers `out` by half a step while `short` is high, so the search resolves against a threshold moved by half a step and the held residual is centred on zero. The comparator's own offset and the step at the carry widen it beyond half a step: over the model's drawn cases the largest residual for a code inside the range is 0.109 to 0.158 mV over the corners (0.158 mV at fast_cold), and 99.9 % of the cases stay within 0.127 mV.

| Event | Time after the rising edge of `cal_en` |
|---|---|
| `short` rises | 2 to 3 periods, through the synchroniser |
| first strobe | 6 periods after `short` rises |
| each further bit | 3 periods |
| `done` rises, `short` falls | 259.5 us in every bench run (at most 300 us) |

A `cal_en` whose synchronised edge arrives before `done` rises is ignored, and one that arrives later starts a new search. Because of the synchroniser that boundary lies about two periods before `done`. A low `rst_n` aborts a search and returns the code to 32. A high `pd` abandons a search too (see Power-down). Note that a `cal_en` already high when `rst_n` rises counts as a rising edge and starts a calibration. The logic bench checks each of these cases around a behavioural model of the loop.

## Recalibration after a temperature change

A held code trims less or more as the temperature moves away from the temperature of its calibration, and the amplifier's own mismatch offset moves too. The `offset_held` bench finds the code at the corner's temperature by the search rule of `cal_ctrl`, then holds it with the search cell off while the whole circuit, with the same mismatch draw, goes to 0 C and to 70 C. Its corners include fast_cold_lv (ff, 1.08 V, slow passives), where the first circuit's held offset reached 0.62 mV before the mirror loads were redrawn. Its worst offset is now 0.150 mV (slow_mos_fast_passives, seed 3, calibrated at 70 C and held at 0 C; 0.004 to 0.150 mV over the six corners and four seeds), so the offset stays within 0.5 mV over the whole range of 0 to 70 C without a new calibration. The largest change of a held code's offset over the 70 K is 0.090 mV (the same run), about 1.3 uV/K; the trim's own part of it is at most 0.073 mV over 15 K (`trim`, drift_15k_mv, slow_mos_fast_passives). The stretch bar of 0.2 mV holds over the whole range as well: the residual after the search is at most 0.102 mV in the calibration bench, and the worst residual plus the worst change over 70 K is 0.192 mV. A host that wants margin on that bar pulses `cal_en` again once the temperature has moved 40 K from that of the last calibration, which bounds the sum at about 0.15 mV. The same rule holds in the chopped mode, where a new `cal_en` runs both searches.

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

The `chopped` bench runs the whole circuit with the logic from reset through both searches, then averages `out - ref` over one whole chop period with the bridge balanced and again after a 1 mV bridge step, and divides the first by the gain of the same run. Over the five corners and four seeds the chopped offset is at most 0.124 mV and the gain 39.72 to 40.14 dB.

The waveform at slow_mos_fast_passives (figure below, seed 1, codes 28 and 34) shows each phase settling within about 5 us of a chop edge, so the DAC's currents settle well within the 10 us half period. The two phases settle 5.6 mV apart at `out` (-6.9 and -1.4 mV), and the average over a whole period holds at 0.032 mV. The ripple of 54 mV is not that difference: it is a spike of about +47 mV at every edge, in both directions, which decays with the closed loop's time constant. At each edge the pair's and the loads' drains move from one mirror node to the other and carry their capacitance across V(x) - V(a), which is +60 mV at this corner, +6 to +30 mV at the four corners of the specification and -21 mV at fast_cold_lv (`loop`, nominal devices). The spikes reach 3.2 to 29.6 mV peak to peak at the other corners and 47.5 to 54.4 mV at slow_mos_fast_passives, and they move the average over a whole period.

A sampler that reads `out` in the last 4 us before each rising clock edge, one reading from each phase, never sees the spike, and the mean of its two readings is the offset without the spike's share. The `chopped` bench reads the window from 525 to 545 us that way (531 to 535 us and 541 to 545 us) and divides the mean by the gain of the same run: at most 0.072 mV over the five corners and four seeds (slow_cold, seed 3), against 0.124 mV for the whole period, and 0.048 mV at worst at slow_mos_fast_passives, where the whole period reads up to 0.124 mV. The two readings lie 0.17 to 11.9 mV apart at `out`, about one trim step times the gain at most, which is the difference of the two phases' residuals. A host that reads the chopped output should therefore sample in the second half of each phase and average the two phases' samples.

### Noise

A chopped circuit's noise cannot come from .noise directly, and ngspice's devices are silent in a transient, so the chopped noise is an estimate: `chop_noise` runs .noise on the closed loop with the choppers straight, and every chopped device (the pair, the loads, their degeneration resistors and the trim DAC) is given its density at 50 kHz across the band, while every other device keeps its own. The estimate is 0.92 to 1.17 uVrms from 1 Hz to 1 kHz over the corners (1.17 at slow_hot) and 0.35 to 0.46 uVrms from 0.5 to 100 Hz, against 3.09 to 3.78 uVrms straight. The white floor of the OTA, the bridge, Rg and the CHin switches (3.3 nV/rtHz each at tt) remain.

A transient shows the flicker leaving the band (`make flicker-transient`, outside CI, on the schematic at tt, with the netlists and scripts of commit f89f876, before the mirror loads were redrawn; it was not run again). Two seeded 1/f sources, each 0.858 uV/rtHz at 1 Hz from a .noise run of one pair device, sit in series with the pair's gates, and the closed loop runs 0.25 s straight and 0.105 s chopped with ideal 50 kHz phases. The input-referred output from 10 Hz to 1 kHz holds 2.615 uVrms straight, against 2.605 uVrms from .noise for the two devices, and 0.154 uVrms chopped, 17 times less. The chopped densities are 5.0, 3.2 and 4.5 nV/rtHz at 10 Hz, 100 Hz and 1 kHz, the flicker at 50 kHz folded down; the chopped run has one 0.1 s segment, so its densities at 10 Hz and 100 Hz are uncertain to about a factor of 2.

![Input-pair flicker in a transient, straight and chopped, make flicker-transient at f89f876, schematic](flicker_transient.png)

## Power-down

A patch reads its skin temperature a few times a second, and the amplifier settles in tens of microseconds, so it can sleep between readings. With `pd` high the analog blocks draw only their leakage, and the logic keeps the calibration codes, so a reading after wake-up needs no new calibration.

In the bias block a PMOS switch (4 by 0.5 um) in series with the reference input opens, and a PMOS (1 by 0.5 um) pulls `vbp` to `vdd`. Every PMOS source that mirrors `vbp` turns off (the tail, the second stage's load, the cascode bias, the replica of the nulling resistor and the trim DAC's reference), and the NMOS branches fed from them follow. `out` is then not driven and falls towards ground. The reference may stay on: with the switch open the `iref` pin rises towards `vdd` until the source's own compliance ends its current. With `out` near ground the feedback network draws about 0.12 uA from the bridge's reference node, so the host should switch the bridge's excitation with the same `pd`.

The slowest node on wake-up is the trim DAC's unit bias `vbt`, which drives about 20 pF of unit gates from 0.29 uA and sits 0.21 to 0.30 V above its operating point after a long sleep. A 2.6 pF MIM from `pd` to `vbt` takes a fixed charge out of it when `pd` falls, about what the gates give up between the two states, and puts it back when `pd` rises, so `vbt` lands within a few tens of millivolts of its operating point and a short sleep leaves it where it was.

| Event | Logic, counted in rising clock edges |
|---|---|
| `pd` rises | passes two flops on the free-running clock; the third edge (the parking edge) sets `short`, `cmp_clk` and `chop` low and puts the straight code on the DAC |
| in power-down | the logic's clock is gated off with the kit's `sg13g2_lgcp_1`; only the two `pd` flops, the gate and its clock buffers switch |
| `pd` falls | the third edge after it (the wake edge) restarts the clock; chopping resumes at that edge with `chop` high and the crossed code, if the last calibration was complete and chopping was on |

A search under way when `pd` is taken is abandoned: `done` and `sat` go low and chopping stays off until the next complete calibration, so a new straight code never pairs with an old crossed one. The DAC then holds the straight code of the last straight search that ran to its end: if `pd` arrives during the straight search, the code of the previous calibration (32 after a reset), and if it arrives during the crossed search, the new straight code. A `cal_en` that rises in power-down, or is still high at the wake edge, is ignored; to start a calibration it must be low at the wake edge and rise after it, which also ignores a rise in the two periods just before the wake edge. A change of `chop_en` in power-down acts at the third edge after the wake edge. `rst_n` acts as in normal operation. The logic bench checks each of these cases, and that the gated flops see no clock edge while `pd` is high.

The `power_down` bench runs the analog path with its kit cells and the code held at 59, where an error of the unit current shows most, from the operating point solved with `pd` high (the state after a long sleep), with one comparator strobe at 0.5 us that resolves the latch as the last decision before power-down would. Its reference is a kit PMOS mirror on a supply of its own, so its current is not counted as the IP's. It averages the supply current with `pd` high, lets `pd` fall at 10 us and reads how long `out - ref` takes to stay within 5 mV (0.05 mV at the input) of its final value, then compares that value with an operating point solved with `pd` low at the same code.

| Row | Limit | Worst (range over six corners) | Where |
|---|---|---|---|
| supply current with `pd` high, analog path | at most 0.1 uA | 0.023 uA (0.0006 to 0.023) | fast_cold |
| wake-up time, `pd` falling until `out - ref` stays within 5 mV of its final value | at most 50 us | 19.1 us (5.6 to 19.1) | slow_mos_fast_passives |
| final `out - ref` after wake-up minus the operating point with `pd` low, over the gain of 100 | at most 0.01 mV | 0.00005 mV | tt |

These come from the CI run named under Results, six blocks extracted with the kit cells. The wake-up waveform at slow_mos_fast_passives (figure below) shows `out - ref` swing to about -260 mV as `pd` falls, rise within 3 to 4 us to most of its level, and then follow the tail of `vbt` into the 5 mV window; no operating point fell back to a transient one. The wake-up from the state after a long sleep is also the start-up of every self-biased branch at every corner. At the crossings of the ranges outside CI (`doc/crossings.md`) the wake-up takes at most 21.2 us, but the standby current reaches 0.148 uA at ff, 1.08 V, 70 C and 0.181 uA at ff, 1.32 V, 70 C, over the 0.1 uA of the row. That current is the subthreshold leakage of every block's thin devices and of the kit cells, and it is listed as open in `signoff/pending`.

The logic's standby current is an estimate from the stock flow's power report with the gated flops idle and the `pd` synchroniser, the clock gate and their clock buffers running at 100 kHz: 94 nA at the kit's typical Liberty corner (1.2 V, 25 C) and 248 nA at its slow one (1.08 V, 125 C), 75 to 91 % of it the cells' leakage (the flow's reports in the CI run; the row prints the worst). The kit has no Liberty corner at 70 C, so the figure at the top of the IP's range lies between the two. The IP's standby current is therefore about 0.10 uA at tt (7.6 nA analog and 94 nA logic), and at most 0.27 uA with the worst analog corner and the slow Liberty corner together.

Each reading costs the awake current (64.3 uA at tt, the analog path in `power_down`) for the wake-up time and the reading itself. With the worst wake-up time, 10 us of reading and the worst standby figures above, one reading a second averages 0.27 uA, ten readings 0.29 uA and a thousand 2.1 uA; with the figures at tt the same rates give 0.10, 0.11 and 1.3 uA. The standby current, and with it the logic's leakage, sets the cost up to about 100 readings a second.

![Wake-up from power-down at code 59, slow_mos_fast_passives](power_down.png)

![Average supply current against the reading rate](average_current.png)

## Input range

The incremental gain from the bridge's imbalance to `out` stays within 1 % of its value at zero over the range below (`input_range`, a DC sweep of the closed loop at mid code in 20 uV steps with the choppers straight, six blocks extracted, CI run of 010f05a).

| Corner | Below zero | Above zero |
|---|---|---|
| tt | 1.29 mV | 7.17 mV |
| slow_hot | 1.14 mV | 5.56 mV |
| slow_cold | 1.39 mV | 5.92 mV |
| fast_cold | 1.42 mV | 8.77 mV |
| slow_mos_fast_passives | 1.48 mV | 5.60 mV |
| fast_cold_lv | 1.09 mV | 6.20 mV |

The range is asymmetric because `out` sits at the bridge's reference node, near 0.3 V. Below zero the gain falls once `out` is about 0.1 V below `ref` (0.17 to 0.21 V), most likely at the headroom of the cascoded NMOS second stage, which was not traced device by device. Above zero it falls once `out` nears 0.89 to 1.17 V (these output levels were read in the CI run of f89f876, before the loads were redrawn). A bridge whose imbalance can go more than about 1 mV negative should be biased so that its working range lies above zero.

## Layout

Every analog block is drawn by a short KLayout script in `layout/` with the kit's PCells, from the devices and sizes of its netlist, and passes the kit's DRC and an LVS match in its own configuration. The areas are the drawing scripts' boxes.

| Block | Size | Area | Matching |
|---|---|---|---|
| ota_core | 165.4 x 82.3 um | 13617 um2 | input pair in a common centroid with dummies; loads (80 by 15 um) interdigitated with their degeneration resistors side by side; the twelve chopper switches in one row under the pair, each chopper's straight and crossed switches mirrored about the row's axis with equal wiring; the second stage's eight fingers with the replica beside them; Miller MIM above |
| trim_dac | 171.8 x 110.0 um | 18905 um2 | all 1 by 32 um units in one array in one orientation with a dummy at each end of every row, bit groups about the array's centre, unit diodes in the middle; divider diodes and outputs in their own array with the outputs at its centre; the 2.6 pF wake-up MIM beside the divider |
| comparator | 66.0 x 37.9 um | 2500 um2 | input pair with kickback dummies, latch pairs and reset switches as mirrored twins with equal wiring and equal shields on both latch outputs; the 2 pF MIM beside the block, more than 8 um from the latch |
| input_switch | 21.5 x 11.4 um | 244 um2 | the two transmission gates as mirrored twins |
| feedback | 118.3 x 44.1 um | 5216 um2 | 125 rppd strips of one width side by side, Rg in the middle of Rf's strips, a dummy strip at each end |
| bias | 35.6 x 16.1 um | 574 um2 | the mirror pair interdigitated with a dummy at each end; the power-down switch, pull-up and inverter beside them |

`make rules` measures on every block that each N+ area lies within 20 um of a substrate tie (LU.b, worst 14.7 um, in the trim DAC) and finds no wide-metal spacing error. The blocks are not yet assembled into one macro: the top level `sonzero_analog` is a netlist, and the estimated capacitances of the wiring between the blocks stay in it.

![The six drawn blocks, from make layout-png](layout.png)

## Curves

The curves are drawn by `doc/plot_datasheet.py` (`make datasheet-png`) from the data that the benches wrote in the clean-clone CI run of 010f05a; the wake-up and the average current are shown under Power-down. Each names its source in its caption, and the caption names the commit and the configuration.

![Loop gain and phase of the OTA at the four corners](loop_gain.png)

![Input-referred noise density with the bridge, tt, straight from .noise and chopped as an estimate](input_noise.png)

![Trim transfer over the 64 codes, tt](trim_transfer.png)

![Start-up calibration and a 1 mV bridge step, tt, seed 1](calibration.png)

![Chopping after both searches and a 1 mV bridge step, slow_mos_fast_passives, seed 1](chopped.png)
