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

A trim code that cancelled a 4 mV offset at 20 C moved the offset by 0.36 mV at 35 C at tt and by 0.40 mV at the slow corners (`trim` bench, first clean-clone CI run). The pair runs in weak inversion, so gm1 falls as 1/T, while the first DAC's unit current was fixed and even rose by about 20 % from 0 C to 70 C against its reference. The project's row trim_drift holds it to 0.16 mV.

Taking the unit current as a fixed share of the tail current left only the pair's n UT, 0.199 mV at tt and 0.203 mV at slow_hot (schematic). A 1/T correction then came from an NMOS divider in the DAC's reference whose diodes have their sources lifted by an rppd resistor, with their bulk at vss. Its outputs run at up to exp(V/UT) times the diodes' density, and that gain falls with temperature. Note that the correction comes from UT and not from the resistor. An operating point of a w = 1 um, l = 28 um rppd at 2.4 uA gave +0.017 %/K from 0 C to 70 C at tt, so the earlier guess here of -0.3 %/K was wrong.

Three attempts, each read with `signoff sim signoff/sonzero.toml trim` at tt and slow_hot:

1. 7.3 kOhm (17.6 mV) under 24 diodes of 2 by 4 um gave 0.113 mV at tt and 0.120 mV at slow_hot. The divider ran in moderate inversion, so its gain was 1.66 instead of exp(0.68) = 1.97.
2. 12.4 kOhm (30 mV) with the divider at W/L = 1 and 100 nA a device, in weak inversion, gave 0.050 mV at tt and 0.059 mV at slow_hot. The one 4 um2 output device scaled every unit, so the mean step spread by 7 % (one sigma) over four seeds, and one seed reached only 3.81 mV at fast_cold.
3. The same correction with 48 diodes and two outputs of 4 by 4 um (32 um2 of output) gave 0.036 mV at tt, 0.046 mV at slow_hot and slow_cold and 0.045 mV at fast_cold, with a mean-step spread of 1.3 %. Reach, steps, carry and supply all hold. This one is kept, and the row is met.

## Trim divider ratio off by 28 % from its drain voltage

The unit reference divides one tail finger's current in an NMOS mirror. Its output sat near 0.77 V while the diodes sat at 0.23 V, and it carried 313 nA instead of 244 nA at tt, even at L = 4 um. Cascodes at equal density on both sides fixed it, and the ratio of tail to unit current then held within 0.3 % over the corners.

## Search residual on one side of zero

At slow_hot, seed 2, the first circuit's calibration took an offset of 0.4 uV at the reset code to 0.296 mV (clean-clone CI run). A SAR with a sign comparator always ends on the code below the zero crossing, so the residual lay in (-1, 0] steps and a small offset could only get worse. The DAC now carries a search cell, one more unit that feeds trim_b while `short` is high and is dumped to vss afterwards. It lowers `out` by half a step during the search, so the held residual lies within half a step of zero. `trim` reads the residual's ends at -0.066 and +0.070 mV at tt, and `calibration` left at most 0.078 mV over four corners and four seeds (`signoff sim signoff/sonzero.toml calibration --corner C --samples 4`, extracted core).

## Comparator kickback moved its trip point by tens of millivolts

The first comparator in the whole circuit left 0.28 mV of offset at tt (seed 3) with a code that the search had reached correctly for its inputs. The waveform at the first strobe showed why. When the tail switch closed, the input pair's channel charge pulled on both inputs, and `ref` (the bridge's bare 5 kOhm) moved about 48 mV further than `out` (the OTA output with the 2 pF sampler). The sign of a 34 mV residual flipped during the decision. The comparator now carries a PMOS dummy on each input whose channel collapses on the same clock edge, and a 2 pF MIM on `inn` that matches the load on `inp`. The offset after calibration at tt fell to 0.16 mV over the four seeds.

## Trim reach of 4.17 mV at slow_cold

The first clean-clone CI run met the reach rows with 4.17 mV at slow_cold, only 4 % above the specification's 4 mV. The unit current is lowest at the slow process and the cold end, where gm1 is also highest. The NMOS divider in the DAC's local bias went from 4.5 to 4.2 (`xmdn1` 9 to 8.4 um). The reach at slow_cold is now 4.70 mV, and the largest step at fast_cold grew from 0.22 to 0.24 mV, which stays within the offset budget.

## Device probes and noise groups lost on the extracted core

Magic names the extracted core's devices X0 to X166, one for each finger, in an order that follows the drawing. The `loop` bench's probes such as `@n.xota.xm2.nsg13_lv_pmos[gm]` then fail the run, and the noise summary put the whole core under one group, with 0 uV for the pair and the loads. The `loop` bench now prints node voltages only (gm1, gm6, Rz gm6 and the doublet's frequency are no longer printed), and `benches/noise_shares.py` groups the core's devices by model and nets from the run's own cells file, which works on the schematic and on the extraction alike.

## A tie strip left out passes the kit's DRC

With the substrate-tie strip between the core's halves left out, N+ of the upper load row lies up to 22.6 um from a tie, and the kit's KLayout deck, as signoff runs it, still reports no error. Its LU.b form flags an N+ shape only when no part of it is within 20 um, and each load finger's diffusion reaches the strip under the rows. `layout/rules.py` measures every part of every N+ area, catches it, and runs in CI as `make rules`. The planted fault tie_strip keeps the case.

## Trim reach of 3.99 mV at slow transistors with fast passives

The first crossings run (`make crossings`, outside CI) put the tail-tracking DAC at ss, 1.08 V and 70 C with the resistors and MIM at their fast extreme. The trim reached 3.995 mV, under the specification's 4 mV. The DAC's 1/T correction scales the unit current as exp(I R / UT), and the kit's rppd is about 10 % low at this corner, so the correction gives less there than at the slow passives it was centred on. The unit mirrors now divide by 26 diodes instead of 28, 7.7 % more current a unit. The crossing reaches 4.30 mV (nominal devices; 4.40 to 4.48 mV over four seeds), and the largest step, 0.184 mV, stays within the offset budget. The crossing is kept as the corner slow_mos_fast_passives of `signoff/sonzero.toml`, so CI runs it at every bench.

## Logic testbench's comparator model put out X in Icarus

The first logic testbench ended every search at code 63. Its comparator model guarded against an unknown code with `$isunknown({trim, short})`, and Icarus 13 returned 1 for that known concatenation inside an always block, so the model drove `cmp` to X. A six-line file reproduces it. The testbench now tests for X with a reduction, `(^{...}) === 1'bx`.

## Noise density written from the wrong plot

The first `closed_loop` deck with the datasheet's noise file stopped with "no such vector" on `noise1.inoise_spectrum`, which voided its gain, noise and PSRR figures. ngspice numbers its plots with one counter for every analysis, so after the two `.ac` runs the spectrum lies in `noise2`. The deck now steps back to the spectrum plot with `setplot previous` after printing the totals.

## Model's DAC sweep through the extracted OTA took 447 s

The model's first trim deck swept the 64 codes through the OTA core, and each operating point of the extracted core took about 2 s. The DAC deck now holds its outputs at the OTA's operating point with voltage sources (33 ms a point), and a separate OTA deck gives the volts per ampere of trim current. A whole model run at one corner takes 57 to 78 s.

## Model's DAC spread inflated by its own bias

With the bias block drawn by each DAC seed, the DAC's total current moved by 9 % from seed to seed. A bias change moves the unit current and the pair's gm together, so the step does not change and the figure overstated the error. The DAC decks now take `vbp` from the nominal run, and the unit spread is measured against the nominal run's own ratios, so a systematic ratio error cannot pass for mismatch.

## Resistor .noise showed flicker

The model's first resistor decks read Rg 16 % noisier at 1 Hz than its thermal noise, because the test currents that measured the resistance were still flowing during .noise and the kit's rppd has flicker. The decks now zero the test currents before .noise, and the model prints the ratio to 4 k T R (1.00 at every corner).

## Comparator unresolved in the model's threshold search

At slow_mos_fast_passives, seed 304, the model's bisection found `q` at 0.11 V 8 ns after the clock edge with 50 uV of input. The deck now reads `q` 18 ns after the edge, with one more reading at 68 ns, and still fails on a decision that is not at a rail.

## Bias currents 20 % high from the reference mirror's drain voltage

The first operating point of the new `bias_op` bench (schematic, tt) gave a tail current of 9.61 uA and a second stage of 48.2 uA against 8 and 40 uA. The PMOS mirrors were within 2 % of their ratios. The error came from the NMOS mirror that turns the 5 uA reference into the current of the PMOS diode: its output sat at vbp, near 0.75 V, while its diode sat at one gate-source voltage, about 0.45 V, and the kit's NMOS carried 18 % more at that drain voltage even at L = 2 um. A stacked diode and a cascode now hold the output device's drain at the diode's voltage. The currents are 7.99 to 8.28 uA and 40.5 to 41.3 uA over the four corners, and the cascode keeps 0.23 V across it at slow_cold. The OTA's bandwidth fell with the current, to 5.95 MHz at slow_hot on the extracted core.

## Trim reach under 4 mV after the bias repair

With the cascoded bias mirror, the tail current fell from 9.6 to 8.15 uA at tt, and the DAC's unit current, a share of the tail, fell with it. The `trim` bench gave a reach of 4.15 mV at tt and 3.99 mV at slow_mos_fast_passives (schematic DAC, nominal devices), under the specification's 4 mV. The DAC's reference device `xmr` is now 9 um wide, 9/8 of a tail finger. The divider count could not change instead, because the drawn divider array needs an odd number of rows around its two outputs, and 46 devices give one column of 23. The reach is 5.09 mV at tt and 4.81 mV at slow_mos_fast_passives, with a mean step of 0.161 mV at tt, on the drawn DAC.

## Comparator PMOS implant and gate pads failed DRC

The first drawing of the comparator gave 8 pSD.b errors and 11 M1.d errors in the kit's DRC. The PCells' own pSD rectangles left gaps between PMOS actives 0.6 um apart; one pSD rectangle now covers each PMOS row. The gate contact pads were 0.29 x 0.29 um, under the 0.09 um2 Metal1 area; they are 0.29 x 0.33 um.

## Comparator threshold of 4.13 mV on its first extraction

The `comparator` bench gave a threshold of +4.13 mV on the first drawing against -0.15 mV on the schematic (tt, nominal devices). The latch outputs oa and ob crossed the block on tracks at different heights, and the extraction couples each wire to its nearest neighbour: ob took 0.22 fF more from the clock bus and oa 0.21 fF more to vdd. Equal vss shields above and below both tracks took 0.42 mV away. The rest, 0.58 mV, came from the sampling MIM's bottom plate, within the extraction's 8 um coupling window of the B side of the latch only, and from a Metal1 ring that faced side A only. A mirrored tie strip and the plate moved more than 8 um away gave -0.20 mV, for an area of 2500 um2 instead of 2326.

## Input switch's input coupled to the signal and reference lines

The first extraction of the input switch put 2.2 fF between `inp` and the `sig` and `ref` lines, from Metal2 lines drawn in parallel over the switch. The vias now sit at the ends of the strips, and the coupling is 1.53 fF; the noise row is 3.3717 uVrms at tt on the extraction, the same as on the schematic to the fourth digit.

## Trim reach of 2.75 mV at slow_cold on the drawn DAC

The `trim_dac` configuration's first CI run gave trim_up 2.75 mV at slow_cold with the DAC extracted and the core schematic; the step into code 63 was -2.47 mV against 0.17 mV for every other code. The bench started a new operating point at each code, and at code 63 ngspice's Newton iterations stopped with the unit bias `vbt` 30 mV above its value at code 62, although nothing at vbt changes with bit 0; with a nodeset at the old value the same code gave a normal step. The bench now decodes one code source into the six bits and walks the codes in one DC sweep, each code starting from the last one's solution, and reads the drift's codes from two short sweeps, 31 to 32 and 62 to 63. Reach at slow_cold is 5.39 mV; the figures at tt are those of the old bench to the fourth digit.

## Layout fault builds failing in the kit's PCell library

In the first CI run with six drawn blocks, the replica_ratio fault of `signoff/sonzero.toml` failed in its build, so it was not a catch: the kit's PCell library writes a preprocessed copy of each module to the temporary folder under a fixed name, and the faults' copies of the project, drawing at the same time, removed each other's copy (`bondpad_code.py` not found). `make layout` now gives each checkout its own temporary folder under `build/tmp`.

## Calibration bench four times slower with every block extracted

With all six blocks extracted, one `calibration` run took 295 to 603 s against 87 s with only the comparator extracted, for the same 13600 time points. Half of the extra time came from the feedback network's extraction, whose 125 strips each add a floating conductor coupled to its neighbours (848 capacitors). With 16 runs for the specification's rows, CI used 203 CPU-minutes. The `calibration` and `function` benches now run with a 500 ns step and reltol=1e-3 in their transients; at tt seed 1 every figure of the old settings was reproduced within 2e-5 of its value at 46 % of the CPU time. ngspice's KLU solver took another 60 % off the calibration run, with the figures unchanged to 5e-5, and half off `offset_held`; the benches that run .noise keep the default solver, since ngspice refuses .noise on KLU. The `input_range` sweep takes 20 uV steps (the 1 % points moved by 0.2 %), and the `trim` bench walks its codes in a DC sweep with the bits as ideal levels (76 s a run at tt against about 110 s). Removing the six bit buffers from the trim bench changed which devices the fixed seeds draw, so its four mismatch samples are new draws: the carry step at tt reads 0.968 to 1.104 against 0.956 to 1.072 before.

## Chop edges carried the drains' charge into x

The first `chopped` runs left both phases within a fraction of a step of zero, yet the output jumped by +66 mV at every chop edge, in both directions, and decayed over about 3 us (slow_mos_fast_passives, nominal devices, all six blocks extracted). The ripple read 73 mV peak to peak, against about 20 mV for one step times the gain, and the spikes added 0.11 mV to the averaged offset. Each edge moves the pair's drains (with the trim DAC's outputs) and the loads' drains from one mirror node to the other, so their capacitance carries the difference V(x) - V(a) across, the same term that chopping leaves as an offset. With 36 kOhm of load degeneration V(x) - V(a) was +18 to +81 mV over the five corners. A longer degeneration resistor lifts a: at 91 um (47 kOhm) the spread was -33 to +33 mV, but CH2's switch at trim_a then ran near cut-off at slow_cold and PSRR fell from 77 to 62 dB. The resistors are now 80 um (42 kOhm): -4 to +13 mV at the four corners of the specification and +58 mV at slow_mos_fast_passives, PSRR 79.7 dB or more on the schematic, and at slow_mos_fast_passives the spike is +52 mV and chop_offset 0.042 to 0.080 mV over four seeds (0.078 to 0.119 mV with 36 kOhm). The spike remains the larger part of the ripple there.

## Crossed operating point lost in the chop driver's cells

With `chop` held high, ngspice found no operating point of the closed loop at slow_cold: gmin stepping, source stepping and the transient operating point all failed, on the schematic with the first core and on the extraction with the second. With ideal phase sources in place of `chop_driver` the same operating point converged, so the kit cells' loop of NAND gates and delay cells is what the solver cannot start from. gain_crossed now comes from the `crossed` bench, a 1 mV bridge step in a transient that starts from the straight operating point and raises `chop` at 10 us, so the driver switches as it does in the product.

## KLU twice as slow in the crossed phase

The `chopped` bench first ran on KLU like the calibration bench and took 183 s at tt on the schematic, against 84 s with the default solver. After `chop` rose, KLU needed 16 Newton iterations a time point against 4 before. A closed loop held straight and then switched to crossed at 20 us showed the same: 28 iterations a point on KLU against 3 on the default solver, while a loop whose operating point was solved crossed ran at 2. KLU keeps the pivot order of its first factorisation, which was found with the straight switches on. The `chopped` bench runs on the default solver; the straight-only benches keep KLU.

## Chopped bench at 300 CPU-seconds a run

Twenty `chopped` runs of 715 us with every block extracted took 294 s each at tt. The clock now comes from a smooth source (a tanh of a sine with 5 ns edges) instead of a pulse, whose four corners a period were breakpoints that restarted the time step, and the bench averages over one chop period on each side of the bridge step, with the calibration started 40 us earlier: 217 s a run with the same codes, offset to 5e-5 mV and gain to 0.001 dB. Two more settings were tried and dropped: KLU (above), and a 2 us step, with which the straight code moved by one at tt and the CPU time did not fall.

## Input range sweep without an operating point

With the choppers in the core, the `input_range` sweep at reltol=1e-6 and abstol=1e-14 fell back to gmin stepping, source stepping and a transient operating point at most points at slow_cold and had not ended after 16 CPU-minutes. At reltol=1e-5, vntol=1e-8 and abstol=1e-12 it takes 54 s, and at tt, where both settings run, the 1 % points agree within 0.2 %.

## Singular matrix in the model's offset deck

The model's deck that drives the core's drains with ideal trim currents stopped on "singular matrix: check node xota.a" for one seed at tt. The drains, node a and the load drains form a cluster that the first Newton step found with no DC path; dynamic gmin stepping then reached the same operating point that KLU found (to 1e-10). The model accepts a singular-matrix warning only when gmin stepping completes within the next lines; a run left singular still fails.

## Flicker transient with PWL sources and the kit-cell driver

The first seeded flicker runs used PWL voltage sources, which ngspice searches from the start at every step, and a 0.3 s trial took 171 s; B sources with a `pwl()` table in 10 ms pieces have neither cost. With the flicker sources in, the kit-cell chop driver stopped with "timestep too small" at 545 us and spent about 110 points an edge, so the flicker transient drives the phases from ideal pulse sources. Merging breakpoints with `minbreak` halved the time but added 50 to 77 uV of numerical noise, as large as the folded flicker, and was dropped for reltol=2e-3, which moved the output by 6 uV rms against 1e-5 on a 2 ms run.

## CI above its time budget with the chopped mode

The first clean-clone CI run with the chopped mode (833dd84) took 41.1 min of wall time and 212.6 CPU-minutes on 8 cores. Besides the 20 `chopped` runs, `closed_loop` had grown from about 27 to 186 s a run, because it carried the chopped noise estimate's eleven extra noise analyses (each with its own operating point) and the crossed gain's transient, and the CH2 fault reran all of it at five corners, as did the `feedback` and `input_switch` configurations. The estimate and the crossed gain now have benches of their own (`chop_noise`, `crossed`), the density points went from seven to four, and the configurations run in two lanes. The run at f89f876 took 39.2 min and 190.6 CPU-minutes, still above the budget of 120 CPU-minutes and 20 min on 8 cores; about 95 min on 2 cores. The 20 `chopped` runs of about 200 CPU-seconds each are most of the remainder.

## Trim sweep at a thousand Newton iterations a code, and false codes on KLU

The `trim` bench's DC sweep over the 64 codes took about 160 s a run at tt, and with its 22 runs in CI (both configurations and the divider fault's reruns) it was about a third of CI's CPU time. Almost every code went through dynamic gmin stepping, about 1050 Newton iterations a code, although each started from the last code's solution; neither a larger iteration limit (300, 1000) nor a larger gmin or a shunt conductance stopped that. The nominal run at tt also had a false point at code 47, 0.43 mV low (steps of -0.27 and +0.59 mV on either side), reached through a transient operating point inside the sweep on KLU, where the default solver gave a normal step. The held-code drift, read from two-code DC sweeps on KLU, reached a false point in one rerun at slow_mos_fast_passives too (0.226 mV against 0.064 mV on the default solver), and the 0.083 mV of the CI run at f89f876 there was not reproduced by the default solver either.

The bits now count up in one transient, 5 us a code, each code read 50 ns before the next count, and the drift's codes 31, 32 and 63 follow each other in a 15 us transient at each temperature. At the five corners the codes agree with the default solver's DC points within 0.1 uV, the four mismatch samples at tt give the old reach and carry ratio to the fifth digit, and a run takes about 55 s. With 500 ns, 1 us and 2 us time steps the readings past some count came out wrong (zeros from ngspice's interpolate, not traced further), and with 1 us steps runs stopped with "timestep too small" at node iref at a count, with 50 ns and with 200 ns bit edges alike, so the step stays at 200 ns; the bench also checks that every reading sits on its code. KLU is off in this bench: it stopped one mismatch sample with "timestep too small" at a count and saved no time. The drift at slow_mos_fast_passives now reads 0.064 mV.

## Whole-circuit transients at a sevenfold tighter time-step tolerance

ngspice lowers the truncation tolerance trtol from 7 to 1 in any circuit with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), so the three benches with the logic in d_cosim (`calibration`, `chopped`, `function`) ran with a time-step control seven times tighter than the other benches. With `set xtrtol=7` alone, `calibration` at tt with nominal devices fell from 84 to 39 s with every figure unchanged, and a first clean-clone CI run passed with it. That run's worst offset after calibration, though, was 0.126 mV at tt, seed 1, where the offset at the reset code was 0.039 mV: `out - ref` was -5.2 mV at the first strobe in both settings, and the latch resolved it the other way with trtol 7, so the search ended on code 31 instead of 32. The same run of `chopped` ended on the same wrong code. With trtol 7 the small nodes of the latch are bound only by the charge tolerance chgtol (1e-14 C, about their whole charge), so the step ran across the regeneration. chgtol=1e-15 holds those nodes at least as tight as trtol 1 did, while the large nodes keep the looser tolerance: the seed reads code 32 and 0.03928 mV again, as with trtol 1, for about 11 % less time (75 against 84 s). Over the 16 runs of the specification's rows every code was that of trtol 1, the offsets agreed within 1.1e-6 mV and the gains within 1e-5 dB. A charge tolerance of 3e-15 C (57 s) and trtol 3 (52 s) also gave the right code for that seed, but they hold the latch's nodes two and three times looser than before; with 3e-15 C three of the four fast_cold seeds stopped with d_cosim's "XSPICE time is behind vtime" (the analog side stepped back behind a time the logic had already reached), so it was dropped.

The `chopped` bench also moved to KLU. On the schematic it once needed 16 Newton iterations a time point in the crossed phase against 4 for the default solver ("KLU twice as slow in the crossed phase" above); with every block extracted it keeps 4.3, and at tt, seed 1 it took 137 s against 294 s with the codes, offset (0.0262 against 0.0260 mV) and ripple unchanged. With KLU, xtrtol 7 and chgtol 1e-15 the same run took 84 s. Over the 20 runs of its rows every code was that of KLU with trtol 1, chop_offset agreed within 0.0009 mV, chop_gain within 0.011 dB and the ripple within 0.24 mV; chop_cal_time reads up to 0.18 us more, since `done` now comes up to 0.2 us after its clock edge from the smooth clock, which has no breakpoints. A pulse clock brings `done` back within 5 ns of the edge but took 119 s, so the clock stays smooth. `function` gives the same gain, supply current and `done` with the same settings.


## Held offset at five Newton solutions from scratch a temperature

Each `offset_held` run solved 14 operating points from scratch, each through dynamic gmin stepping (about 500 Newton iterations), and its 20 runs took about 15 CPU-minutes of CI. The gain and offset at each temperature now come from one two-point sweep of the bridge imbalance, 0 and 1 mV, whose second point starts from the first: ten solutions from scratch instead of fourteen, about a third less time, and the same offsets to the digits printed (tt and slow_mos_fast_passives, four seeds each). The search's six operating points still start from scratch, since each code follows from the last decision.

## CI at 121.5 CPU-minutes after the cuts above

The clean-clone run with the trim staircase, the whole-circuit transients at trtol 7 and chgtol 1e-15, KLU in `chopped` and the two-point sweeps of `offset_held` took 21.9 min of wall time and 121.5 CPU-minutes, against 190.6 before. Three small cuts followed: the `calibration` bench starts its calibration 40 us earlier (reset over one clock edge and `cal_en` 0.5 us after the edge at 15 us, as in `chopped`), with every reading at the same time after `cal_en` and a check that `done` comes before them; `offset_held` takes the supply from its source instead of an operating point of its own; and `make test` draws the blocks once for `make rules` and `signoff` instead of twice.

The run after these cuts (4c3ebe4) printed 128.0 CPU-minutes, more than the one before, and its offset at the reset code read up to 0.309 mV against 0.311: read 9 us after the reset code was set, out had not finished a slow settling tail of a few microvolts. The reading now comes just before `short` rises, about 40 us after the reset code, with a check that `short` is still low, and gives the old figures again. The next clean-clone run (6972c51) printed 109.5 CPU-minutes. Benches that no change touched took 0.65 to 1.3 times as long between these runs (`input_range` 190 and 124 s, `model` 467 and 343 s), so the printed CPU time of the same work moves by up to about 15 % from run to run on this machine, and the budget is met with less margin than that.

## Held offset over 0.5 mV at ff, 1.08 V, slow passives

With every block extracted, `offset_held` at ff, 1.08 V, passives wcs, calibrated at 0 C and held at 70 C read 0.48 to 0.62 mV on the four seeds, three of them over the row's 0.5 mV. Both the mirror imbalance V(x) - V(a) (-47 mV at 0 C, -34 mV at 70 C) and the pair's conductance hardly moved. The loads ran in weak inversion at W/L 33, and the x-side load's source sat about 0.2 V up on its degeneration, so at 70 C its drain-source voltage fell to 0.074 V, about 2.5 UT, and it left saturation: its output conductance rose from 4.0 to 20.5 uS, and the unchopped term went from -0.25 to -0.70 mV. Raising node a was no way out, because CH2's switch at trim_a nears cut-off at slow_cold with a at 0.42 V. The loads are now 80 um by 15 um (the same 1200 um2) over 26 kOhm of rppd instead of 42 kOhm, which keeps that drain at 0.147 V (about 5 UT) and a at 0.384 V at slow_cold. Eight load and resistor sizes were compared first in operating points on the schematic at 0 and 70 C; 100/12 with 66 um of rppd left -0.37 mV of drift at the crossing and 80/12 with 50 um moved it to slow_mos_fast_passives (+0.14 mV). The crossing is a corner of the held-offset row (`fast_cold_lv`), where the worst seed now reads 0.107 mV. With 15 um gates the load rows' end dummy covered the chopper row's `la` exit and the drawing stopped on its own check, so the `la` and `lb` tracks now run on over the dummy.

## Wake-up of the trim DAC's unit bias

After a long sleep the unit diodes pull `vbt` 0.21 to 0.30 V above its operating point, and the DAC's 0.29 uA took 24 to 28 us (schematic) to bring a code of 59 back within the 5 mV window. A sink that boosted the pull-down for a while after `pd` fell was tried first. Its own leakage, drawn through the unit diodes, gave a standby current of 0.088 uA at tt; a MOS capacitor in its timer drew 20 nA of gate current at fast_cold; and a tenfold boost overshot `vbt` by 0.25 V and woke more slowly (26.5 against 24.6 us at tt). Ideal timed sources showed that what counts is the charge taken out of `vbt`, about 2.0 to 2.8 pC over the corners. A 2.6 pF MIM from `pd` to `vbt` takes a fixed charge on the falling edge and returns it on the rising one: the wake-up at code 59 now takes 5.6 to 19.1 us over the six corners. Holding the unit gates on their capacitance through power-down was not used, because leakage brings them to the same voltage after a long sleep.

## Power-down operating points

The `power_down` bench starts from the operating point with `pd` high, where most nodes are held only by leakage. There the comparator's SR latch could settle at its balanced point, drawing 4.7 uA at slow_cold. A nodeset does not survive gmin stepping, and an initial condition made the operating point fail with the kick MIM present, so the bench strobes `cmp_clk` once at 0.5 us, the last decision before power-down, and reads the standby current from 2 us on. With the MIM in, both operating points at slow_cold fell back to a transient one and gave a false wake_shift of 1.36 mV; 500 iterations a gmin step (itl1) let them converge. A first version took 40 CPU-seconds at tt; KLU and a 0.5 us step limit take it to about 12 s, with the standby current moved by 0.4 % and the wake time by 0.03 us.

## Clock gate and the logic's standby current

Synthesis and simulation take the kit's clock gate `sg13g2_lgcp_1` from the kit's own Verilog. Icarus prints a "sorry" for every edge-sensitive path in the rest of the library, so the logic bench cuts out that one module; Verilator needs the kit model's specify blocks ignored and a time scale for our modules, and vlnggen then names its output after the kit's UDP file. In the stock flow, clock-tree synthesis balanced the gate's insertion delay with three delay buffers and a subtree of four buffers on the clock that keeps running in power-down, about a fifth of the logic's standby current; the tree is now built without insertion-delay balancing, and hold is still met. The logic's standby estimate is 94 nA at the typical Liberty corner and 248 nA at the slow one (1.08 V, 125 C), 75 to 91 % of it leakage, against the few tens of nA that a count of cells had suggested.

## Held-offset search from scratch at every code

`offset_held` still solves its six search points and its four readings each from scratch (about 480 Newton iterations through dynamic gmin stepping, 2 s each at tt), because each trial code follows from the last decision and ngspice starts every operating point and every sweep's first point afresh. A nodeset of all 499 nodes from the last solution converged in 4 iterations, but ngspice's control language cannot set nodesets during a run, and a nodeset of 43 bias and signal nodes took 827 iterations against 689 without. One DC sweep over the 64 codes with the code decoded into the bits, to run the search on its results, went through gmin stepping at most codes with iteration limits of 50 and 200 and was stopped after 150 s against 23 s for the whole bench. A gmin factor of 100 saved 4 s of 22 with the same figures; 1000 and 10000 lost the operating point. The bench keeps its solutions from scratch; the cut below takes a quarter off each of them.

## Shorted dummies in every whole-circuit run

The drawn blocks hold 72 dummies whose drain, gate and source share one net (60 in the trim DAC, 8 in the core, 4 in the bias). They carry no current, but ngspice evaluates them at every time point, and leaving them out took the `calibration` run at tt from 60.7 to 45.1 s with the code unchanged. `make layout` now writes each block's extraction from its own configuration and a copy without those devices (`layout/lean.py`), which `signoff/sonzero.toml` simulates through its key `extracted`; the blocks' own configurations keep Magic's extraction. A first filter dropped every device with drain and source on one net, which would also have removed the comparator's two kickback dummies, whose gates sit on its inputs; the filter now needs the gate on that net too. The mismatch draws of the fixed seeds change with the device list, so the rows with samples read new draws (trim_carry 0.955 to 1.026 at tt against 0.968 to 1.104).

## Faster trim staircase and slower logic edges

Two cheaper transients did not hold. A trim staircase of 2.5 us a code stopped with "timestep too small" at node iref at 120 us, the count into code 48, so it stays at 5 us. Logic edges of 5 ns instead of 1 ns from the d_cosim bridge took the `calibration` run at tt from 60.7 to 67.6 s, with more rejected time points (866 against 814).

## CI at f3e3a28: a trim sample stopped at node iref, and 130.3 CPU-minutes

The first clean-clone run with the power-down mode failed on one run: `trim` at tt, seed 2, stopped with "timestep too small" at 80 us, the count into code 16, with "trouble with node iref". The bias block's reference switch now sits between the bench's ideal 5 uA source and the mirror, which leaves the pin node with only the switch's junction capacitance. 100 fF on the pin and 40 iterations a time point did not help; a reference of kit devices, a PMOS mirror on a supply of its own as in `power_down`, passed (carry 0.959 at that seed), and the trim bench uses it now. The run also printed 130.3 CPU-minutes. `crossed` at fast_cold had taken 140 s against about 11 at the other corners, and its planted fault's reruns 447 s: on the default solver the straight operating point needed dynamic gmin stepping, then true gmin stepping, then source stepping (101 s in a rerun), while on KLU it took 3 s with the gain the same to 0.002 dB, so `crossed` runs on KLU. Each run also took longer with all eight cores busy: `chopped` at tt, seed 1 took 62 s with three runs at once, 71 to 83 s with four and 87 to 110 s in CI, so `make test` now runs three simulations at once on an 8-core machine. The next clean-clone run, with half the cores, printed 110.3 CPU-minutes, and one more of nearly the same code 119.6.

## A strobe at sf, 1.08 V, 70 C stopped at a charge tolerance of 1e-15 C

In `make crossings`, one `calibration` sample at sf_hot (seed 4) stopped with "timestep too small" in a strobe at 255 us, on KLU and on the default solver alike. With trtol 1, with trtol 5, or with a charge tolerance of 5e-16 C the run finished on code 29 with the same offset to 1e-6 mV. The three whole-circuit benches with the logic now run at 5e-16 C, which took about as long as 1e-15 C at tt (44.7 against 47.3 s for `calibration`, 63.8 against 60.6 s for `chopped`).

## Standby current over 0.1 uA at the fast hot crossings

`make crossings` read a standby current of 0.148 uA at ff, 1.08 V, 70 C and 0.181 uA at ff, 1.32 V, 70 C, against 0.023 uA at worst over the six corners of CI. By supply pin at 1.32 V the trim DAC drew 37 nA, the input switch 36, the chop driver 30, the comparator 21, the bias 13, the OTA 9 and the ten kit buffers about 35: subthreshold leakage of thin devices and kit cells in every block, with no block holding enough of it to mend the figure alone. It is not mended and stays in `signoff/pending` (pd_current_fast_hot).

## CI at 2f6beab: 163.0 CPU-minutes for the same simulations

The clean-clone run of 2f6beab, whose only change from the last landed code was a line of the datasheet, passed with every configuration at SIGNOFF PASS and its tables reading the figures of 010f05a, but printed 163.0 CPU-minutes (65.3 min of wall time, three simulations at once) against 117.7. Every bench took 1.04 to 1.73 times its CPU-seconds of 010f05a (`chopped` 2417 against 1693 s, `calibration` 1314 against 929, `offset_held` 711 against 447), and the loop bench's tt run took 13.2 s of analysis alone on the idle machine afterwards, against 9.95 s within the run, which points to the machine's speed that day and not to the work. Not mended: no bench was cut further, and the miss stays open in `signoff/pending` (`ci_cpu_budget`) and under R20 of the design review.
