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

The figures come from `.ci/run` (`make test`) on a clean clone of commit bc8b8cf, run on 2026-12-25 in 23 min 31 s of wall time on 8 cores, where both configurations ended SIGNOFF PASS. The OTA core is simulated from its C extraction and the other blocks from their schematics, with the calibration logic in d_cosim where the source says so. Each figure is the worst over the five corners and, where a row has samples, over four mismatch seeds. The model's figures come from the model, fed by block simulations at the same corner.

| Quantity | Limit | Worst (range) | Where | Source |
|---|---|---|---|---|
| closed-loop gain at 100 Hz | 39.5 to 40.5 dB | 39.74 to 40.11 dB | slow_mos_fast_passives, slow_hot | extracted core |
| gain to a bridge step after calibration | 39.5 to 40.5 dB | 39.69 to 40.15 dB | fast_cold, slow_hot | extracted core with logic |
| gain to a 1 kHz bridge signal after power-up | 39.5 to 40.5 dB | 39.95 dB | tt | extracted core with logic |
| input-referred noise, 1 Hz to 1 kHz, with the bridge | at most 5 uVrms | 3.77 uVrms (3.07 to 3.77) | slow_hot | extracted core (.noise) |
| offset after calibration | at most 0.5 mV | 0.076 mV | slow_hot, seed 1 | extracted core with logic |
| offset after calibration (stretch) | at most 0.2 mV | 0.076 mV | slow_hot, seed 1 | extracted core with logic |
| offset at the reset code (reported) | none | 0.006 to 0.306 mV | | extracted core with logic |
| calibration time from `cal_en` | at most 300 us | 259.5 us | every run | extracted core with logic |
| trim reach, each side | at least 4 mV | 4.30 mV (4.30 to 5.04) | slow_mos_fast_passives | extracted core |
| held-code drift over 15 K, 4 mV trim | at most 0.16 mV | 0.072 mV | slow_mos_fast_passives | extracted core |
| carry step over the mean step | at most 1.2 | 1.085 | tt, seed 3 | extracted core |
| phase margin, unity feedback into 2 pF | at least 55 deg | 75.3 deg (75.3 to 89.4) | fast_cold | extracted core |
| unity-gain bandwidth into 2 pF | at least 4 MHz | 6.42 MHz (6.42 to 9.16) | slow_hot | extracted core |
| PSRR at 1 kHz (stretch) | at least 60 dB | 65.6 dB | slow_hot | extracted core |
| supply current | at most 180 uA | 81.0 uA | tt | extracted core with logic (transient) |
| model noise against the transistors | within 1 dB | -0.0005 dB | fast_cold | model against extracted core (.noise) |
| calibration yield at 0.5 mV | reported | 100 % of 100000 draws | every corner | model |
| calibration yield at 0.2 mV | reported | 100 % of 100000 draws | every corner | model |
| logic bench failures, unknown outputs after reset | 0 | 0 and 0 | | RTL in Icarus |
| setup and hold slack, slow and fast corners, 5 % derate | at least 0 ns | 7999.1 ns and 0.128 ns | | stock OpenROAD flow |
| violations after detailed routing | 0 | 0 | | stock OpenROAD flow |

The model splits the noise into its sources. At tt the OTA's input density is 1.52e-12 V2/Hz at 1 Hz with a white floor of 18.4 nV/rtHz, which gives 3.24 uVrms of flicker and 0.58 uVrms of white noise in the band, and the bridge adds 0.41 uVrms and Rg 0.57 uVrms. Note that .noise is linear and the model sums densities taken from the same devices, so the close agreement checks how the noise is split rather than the device models. The offset spreads from eight seeds each are 0.20 to 0.24 mV (one sigma) for the OTA, 0.007 to 0.024 mV for the comparator referred to the input, and 0.75 to 0.81 % for a trim unit. With a reach of about 20 sigma of the OTA's offset, no draw ended on code 0 or 63, so the yield does not yet tell the corners apart.

## Calibration

After `rst_n` rises the trim code is 32, `short` is low and `done` is low. A rising `cal_en`, at least one clock period wide, passes a two-flop synchroniser and starts a calibration. The controller raises `short`, which ties the non-inverting input to the bridge's reference node, and waits four periods for the loop to settle. It then resolves the code from bit 5 to bit 0. For each bit it sets the trial value, waits two settling periods, pulses the comparator's clock, and keeps the bit unless the comparator finds `out` above `ref`. After the last bit `short` falls, `done` rises and the code is held until the next reset or calibration.

With the inputs shorted the offset reaches the comparator amplified about 125 times, so the comparator's own offset counts 125 times less. A search cell in the trim DAC lowers `out` by half a step while `short` is high, so the search resolves against a threshold moved by half a step and the held residual lies within plus or minus half a step of zero.

| Event | Time after the rising edge of `cal_en` |
|---|---|
| `short` rises | 2 to 3 periods, through the synchroniser |
| first strobe | 6 periods after `short` rises |
| each further bit | 3 periods |
| `done` rises, `short` falls | 259.5 us in every bench run (at most 300 us) |

A `cal_en` whose synchronised edge arrives before `done` rises is ignored, and one that arrives later starts a new search. Because of the synchroniser that boundary lies about two periods before `done`. A low `rst_n` aborts a search and returns the code to 32. Note that a `cal_en` already high when `rst_n` rises counts as a rising edge and starts a calibration. The logic bench checks each of these cases around a behavioural model of the loop.

## Recalibration after a temperature change

A held code trims less or more as the temperature moves away from the temperature of its calibration. Because the unit current is a share of the tail current with a 1/T correction, a code that trims 4 mV moves by at most 0.072 mV over 15 K (0.036 mV at tt), about 5 uV/K. The residual after the search is at most 0.08 mV. The offset therefore stays within 0.5 mV over the whole range of 0 to 70 C without a new calibration. To hold 0.2 mV, the host must pulse `cal_en` again once the temperature has moved 25 K from that of the last calibration. These figures cover the trim's drift only, since the drift of the amplifier's own mismatch offset over temperature was not simulated.

## Input range

The incremental gain from the bridge's imbalance to `out` stays within 1 % of its value at zero over the range below (`input_range`, a DC sweep of the closed loop at mid code).

| Corner | Below zero | Above zero |
|---|---|---|
| tt | 1.00 mV | 7.20 mV |
| slow_hot | 0.95 mV | 5.52 mV |
| slow_cold | 1.15 mV | 5.99 mV |
| fast_cold | 1.05 mV | 8.81 mV |
| slow_mos_fast_passives | 1.45 mV | 5.44 mV |

The range is asymmetric because `out` sits at the bridge's reference node, near 0.3 V. Below zero the gain falls once `out` is about 0.1 V below `ref` (near 0.2 V), most likely at the headroom of the cascoded NMOS second stage, which was not traced device by device. Above zero it falls once `out` nears 0.9 to 1.2 V. A bridge whose imbalance can go more than about 1 mV negative should be biased so that its working range lies above zero.

## Layout

The OTA core is drawn by `layout/ota_core.py` with the kit's PCells and measures 158.6 by 82.3 um (13054 um2). The input pair sits in a common centroid with dummies, the loads are interdigitated with their degeneration resistors side by side, the second stage's eight fingers have the replica beside them, and the Miller MIM lies above. A ring and a strip of substrate ties keep every N+ area within 11.4 um of a tie. The other blocks are not drawn yet and are simulated from their schematics with estimated wire loads.

![The six drawn blocks](layout.png)

## Curves

The curves are drawn by `doc/plot_datasheet.py` (`make datasheet-png`) from the data that the benches wrote in the clean-clone CI run of bc8b8cf. Each names its source in its caption: the OTA core is extracted, the other blocks are schematic.

![Loop gain and phase of the OTA at the four corners](loop_gain.png)

![Input-referred noise density with the bridge, tt](input_noise.png)

![Trim transfer over the 64 codes, tt](trim_transfer.png)

![Start-up calibration and a 1 mV bridge step, tt, seed 1](calibration.png)
