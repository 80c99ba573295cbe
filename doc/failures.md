# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic at the corner named.

## OTA loop gain of 63 dB with a plain common-source second stage

The first cut had a non-cascoded NMOS second stage with L = 0.5 um. The `loop` bench read 63 dB of DC loop gain at tt, which leaves a closed-loop gain error of about 7 % in the gain of 100. A one-device sweep showed why. An sg13_lv_nmos at 48 uA in weak inversion has gds/Id near 0.47 /V at Vds = 0.3 V, and longer channels hardly help (gds fell from 27.5 uS at L = 1 um to 19.9 uS at L = 3 um). The pocket implants make DIBL dominate.

Fix: a cascode (`xm6c`) on the second-stage device, with its gate bias from a diode at the same current density lifted by an rppd resistor (`xm13`, `xm14`, `xrb`). The loop gain at tt rose to 84 dB, and later to 89 dB with the larger load degeneration.

## Phase margin of 46 degrees from the mirror doublet

With 100 um2 load devices and Cc = 3 pF, the mirror pole of the degenerated load sat near 4.8 MHz, right at the 6 MHz crossover, and the doublet took about 19 degrees. Shrinking the loads to move it four times above the crossover costs load flicker. We moved the doublet well below the crossover instead (1200 um2 loads, 0.52 to 0.59 MHz with the final degeneration) and halved Cc to 1.5 pF, because above the doublet only half of gm1 reaches the output.

## Phase margin of 22 to 33 degrees with Cc = 1.5 pF

Halving Cc weakened the pole splitting. The x node carried the gate of a long (L = 2 um) second-stage device, and the nulling resistor was about 0.85/gm6, so the zero was still in the right half-plane. With the cascode in place the second-stage device could be short again (L = 0.5 um, a quarter of the gate area). The nulling device was then narrowed until Rz gm6 reached about 10, which puts the left-half-plane zero near the crossover. The phase margin at tt went to 71 degrees, and the tracking held Rz gm6 within 10.0 to 10.9 over the four corners.

## Trim unit current off by 1.8 to 3 times and spread 2.6 times over corners

The first DAC mirrored its 0.15 to 0.3 um wide, 10 um long unit devices straight from vbp, whose devices have 10 um fingers at L = 2 um. The narrow long devices carried far more than their W/L ratio, from 7.9 nA at slow_hot to 21 nA at fast_cold for W = 0.15 um. A later version fed one 36-finger diode of the unit's finger width, which still gave 24.6 nA instead of 13.9 nA, because the model does not apply the narrow-width effects finger by finger. The fix is a reference of eight separate unit diodes fed with about 110 nA, so that the diodes and the units are the same device. The step was then 0.20 to 0.22 mV at tt, slow_hot and fast_cold.

## Systematic offset of 1.5 mV from the mirror's drain voltages

With 10 kOhm of degeneration, the diode side of the mirror sat at 0.21 V while x sat at 0.34 V (the gate-source voltage of the second stage). The output device of the mirror then ran at 0.13 V more drain voltage than the diode and carried more current. The degeneration was raised to about 36 kOhm (rppd, 0.5 by 70 um), which lifts the diode side to the level of x. The systematic offset in unity feedback fell from 1.57 mV to below 0.15 mV at every corner, and the first-stage gain and the load flicker improved with it.

## Held trim code drifts with temperature

A trim code that cancels a 4 mV offset at 20 C moves the offset by 0.36 mV at 35 C at tt and by 0.40 mV at the slow corners (`trim` bench, clean-clone CI run). Two effects add. The pair runs in weak inversion, so gm1 falls as 1/T while the trim current is fixed, and the unit current itself rose by about 20 % from 0 C to 70 C against the reference of the DAC (an operating-point check of the DAC and the OTA at tt). The project's row trim_drift (0.16 mV, the margin left by the offset budget) is not met and stays pending. The fix needs a unit current that scales with gm1, that is as 1/T, for example one taken from a gate-source voltage over an rppd resistor, whose temperature coefficient is close to -0.3 %/K.

## Comparator kickback moved its trip point by tens of millivolts

The first comparator in the whole circuit left 0.28 mV of offset at tt (seed 3) with a code that the search had reached correctly for its inputs. The waveform at the first strobe showed why. When the tail switch closed, the input pair's channel charge pulled on both inputs, and `ref` (the bridge's bare 5 kOhm) moved about 48 mV further than `out` (the OTA output with the 2 pF sampler). The sign of a 34 mV residual flipped during the decision. The comparator now carries a PMOS dummy on each input whose channel collapses on the same clock edge, and a 2 pF MIM on `inn` that matches the load on `inp`. The offset after calibration at tt fell to 0.16 mV over the four seeds.

## Trim reach of 4.17 mV at slow_cold

The first clean-clone CI run met the reach rows with 4.17 mV at slow_cold, only 4 % above the specification's 4 mV. The unit current is lowest at the slow process and the cold end, where gm1 is also highest. The NMOS divider in the DAC's local bias went from 4.5 to 4.2 (`xmdn1` 9 to 8.4 um). The reach at slow_cold is now 4.70 mV, and the largest step at fast_cold grew from 0.22 to 0.24 mV, which stays within the offset budget.
