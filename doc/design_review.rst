Design review
=============

The plan was reviewed against the specification before any design work, by reading and hand calculation only, and fixed. A second reading added R9 and R10. After the first circuit, the plan's changes (search cell, offset and drift budgets, floorplan, the drawn core's configuration, the model's inputs) were read again against the built netlists and gave R11 to R18. The plan's part "Beyond the specification" (every block drawn, offset held over temperature, chopped mode) was read against the specification, the plan, the locks and the built netlists, by hand calculation and operating-point and transient runs on the schematic, and gave R19 to R22; a reading of the locks against the rule that only the specification's rows are locked added R23. Building the chopped mode added R24 and R25. The plan's later parts (the cost of CI, reading the chopped output, the power-down mode and the assembled macro) were then read by one reviewer against the specification, the plan, the landed netlists, the logic and the kit's Liberty figures, by hand calculation, which gave R26 to R31; a run of the held offset at crossings of the ranges with every block extracted added R32, and building the power-down mode added R33. The table keeps each finding with the fix and the bench or run that now covers it. Each figure names the run that made it and says whether it comes from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 38

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The bridge's 5 kOhm reference-node resistance is in series with Rg. With Rg = 10 kOhm and Rf = 99 Rg the gain from the open-circuit imbalance is 36.5 dB, and a bench that divides by the loaded pin voltages hides it.
     - serious
     - Rf = 99 (Rg + 5 kOhm) with Rg = 20 kOhm and Rf = 2.475 MOhm (``feedback``).
     - ``closed_loop`` takes gain_db from the open-circuit imbalance (a source in series with the bridge's midpoint) at all four corners, and ``calibration`` takes step_gain_db the same way. The crossings with rppd bcs hot and wcs cold are not run yet.
   * - R2
     - Two 200 um2 input devices alone exceed the noise row (5.7 uV at tt).
     - serious
     - Input devices of 720 um2 each (360 by 2 um).
     - ``flicker_pmos`` (one device at 4 uA from the supply, its gate at 0.3 V) runs in CI under the reported row pair_flicker (2.29 uVrms at tt, 2.10 to 2.56 over the corners, in the clean-clone CI run at 23e9cb7) and gives 5.31e-10 V2 um2 at 1 Hz at tt (``make sim BENCH=flicker_pmos`` before that run) against the hand value of 4.8e-10. ``closed_loop`` prints each group's share of the integrated noise (noise_pair_uvrms and the others).
   * - R3
     - The mirror-pole rule and the load flicker cannot both be met with plain loads.
     - serious
     - rppd degeneration of about 36 kOhm, 1200 um2 loads, and the doublet placed far below the crossover with Cc = 1.5 pF.
     - The first circuit's ``loop`` runs on the schematic put the doublet at 0.52 to 0.60 MHz against a crossover of 5.9 to 8.8 MHz. Since the core is extracted, ``loop`` prints phase_margin_deg and gain_margin_db only, because the extraction names its devices finger by finger and the device probes behind doublet_mhz no longer resolve. ``closed_loop`` prints noise_load_uvrms, grouped by each device's nets.
   * - R4
     - The trim and stability budgets assumed two values of gm1.
     - serious
     - One gm1 from a weak-inversion pair sets both. The unit current is a fixed share of the tail current with a 1/T correction (about 9 to 12 nA over the corners), so the mean step is 0.137 to 0.160 mV over the five corners of the clean-clone CI run at abe0dd5 (extracted core).
     - ``trim`` prints largest_step_mv, smallest_step_mv and mean_step_mv at four corners; ``loop`` prints unity_gain_mhz on the extracted core.
   * - R5
     - The final half step of the SAR cannot tell which of two straddling codes is nearer.
     - serious
     - The step is dropped. The residual is held within half a step by the search cell instead (R13).
     - ``calibration`` runs four seeds at four corners in CI (offset_mv); ``trim`` prints the residual's two ends around one code boundary.
   * - R6
     - The trim bench cannot read 4 mV through the gain of 100, as the output clips.
     - serious
     - The trim bench runs the OTA in unity feedback over all 64 codes.
     - ``trim`` fails its run when out leaves 0.15 V to vdd - 0.2 V at any code, and prints out_lowest_v and out_highest_v.
   * - R7
     - Three settling periods per bit and the synchroniser give 320 us.
     - minor
     - Two settling periods, 25 periods in all.
     - ``calibration`` with cal_en rising 0.5 us after a clock edge (cal_time_us).
   * - R8
     - d_cosim starts its outputs at zero, and an asynchronous reset from time zero acts only at the first edge.
     - minor
     - Benches hold rst_n low across three rising edges. The calibration bench prints the code before cal_en and fails its run when the comparator is not at a rail at a sampling edge.
     - ``calibration`` prints code_before and unresolved. The Icarus reset test (``logic`` bench, reset_unknowns) holds ``rst_n`` low from time zero, counts from the first rising edge and samples every output after each edge and each change. Note that an RTL reset test cannot see a register left out of the reset where an ``if`` or ``case`` hides the X. Leaving ``state`` or ``sync`` out of the reset gave no unknown output there, and the logic bench caught both slips.
   * - R9
     - A held trim code drifts as the patch warms. The pair's gm1 falls as 1/T while the first circuit's unit current was fixed, so a code that trims 4 mV at 20 C was 0.36 mV off at 35 C at tt and 0.40 mV off at the slow corners.
     - serious
     - The unit current is a share of the tail current, taken through an NMOS divider whose diodes' sources are lifted by about 30 mV in rppd. The divider's outputs then run at nearly exp(V/UT) times the diodes' density, a gain that falls with temperature as gm1 does. Three attempts are recorded in ``doc/failures.md``.
     - ``trim`` prints drift_15k_mv under the project's row trim_drift (0.16 mV), now met: 0.036 mV at tt, 0.046 mV at slow_hot and 0.072 mV at slow_mos_fast_passives in the clean-clone CI run at abe0dd5 (extracted core). The README states the recalibration rule that follows.
   * - R10
     - The plan's one configuration is of kind models, which judges schematics, so a drawn core with an LVS mismatch or wiring that costs phase margin would still pass pm and ugb.
     - serious
     - ``signoff/ota_core.toml`` of kind analog includes the locked ``signoff/ota_core.limits.toml`` and runs ``loop`` on the extracted core. ``signoff/sonzero.toml`` gives ``ota_core`` its layout key, so every whole-circuit bench simulates the extraction.
     - ``signoff run signoff/ota_core.toml`` in CI (DRC, LVS, pm and ugb extracted at four corners).
   * - R11
     - Once the core is drawn, the planted replica fault patches only the netlist, every bench simulates the extraction of the unchanged GDS, and the fault is no longer caught.
     - serious
     - ``layout/ota_core.py`` reads every device's size from ``netlist/ota_core.spice``, and the fault has ``build = "make layout"``. Since the trim DAC is drawn too, its fault trim_divider_output also has ``build = "make layout"`` (R21).
     - The faults check of ``signoff run signoff/sonzero.toml`` (replica_ratio, pm on the rebuilt extraction).
   * - R12
     - The model could not see any offset spread, since signoff's header loads mismatch only for rows with samples.
     - serious
     - The model's offset decks switch each of the header's kit libraries to its ``_mismatch`` section and set a fixed seed of their own (eight seeds each for the OTA, the DAC units and the comparator, whose threshold comes from a transient bisection). A spread of zero ends the command with an error, and the DAC units' spread is taken against the nominal run's ratios, so a systematic ratio error cannot pass for mismatch.
     - The ``model`` bench at every corner in the clean-clone CI run at bc8b8cf printed sigma_ota_mv 0.20 to 0.24, sigma_cmp_mv 0.84 to 2.98 (at the comparator input) and sigma_unit_pct 0.75 to 0.81 beside noise_error_db and cal_yield_pct. ``tests/test_model_spice.py`` holds the zero-spread case.
   * - R13
     - The offset budget's total was wrong, and a carry step of 1.5 steps at three sigma leaves a full-step residual beyond the stretch bar.
     - serious
     - A search cell moves the search threshold by half a step. The unit current is a share of the tail current, and the units are 1 by 32 um (32 um2), so the step from 31 to 32 stays near one step.
     - ``trim`` prints carry_ratio under the project's row trim_carry (1.2, four seeds at tt) and the residual's two ends; ``calibration`` offset_fine at four corners and four seeds.
   * - R14
     - ``xm10`` is one 2.5 um finger while ``xm6`` had 5 um fingers, so a floorplan with equal fingers fails LVS on size.
     - minor
     - ``xm6`` is eight fingers of 2.5 um.
     - LVS of the drawn core in ``signoff run signoff/ota_core.toml``.
   * - R15
     - A substrate-tie ring alone leaves the NMOS rows more than 20 um from a tie (LU.b).
     - minor
     - A substrate-tie strip between the PMOS and NMOS halves, and one under the load rows.
     - ``make rules`` in CI (worst N+ to tie distance 11.4 um), and the planted fault tie_strip of ``signoff/ota_core.toml``, which it catches. The kit's DRC deck passes that fault, which is listed in ``signoff/pending`` with a reason starting ``tool:``.
   * - R16
     - A Cc of 3 pF gives 3.0 MHz at slow_hot, because above the mirror doublet only gm1/2 reaches the output.
     - minor
     - Cc = 1.5 pF, as built.
     - ``loop`` unity_gain_mhz on the extracted core at four corners.
   * - R17
     - A ``cal_en`` in the last strobe period reaches the synchroniser's output after FINISH and starts a new search.
     - minor
     - "Ignored" is defined by when the synchronised edge arrives, with a logic-bench case on each side.
     - The ``logic`` bench raises ``cal_en`` 0.1 period before and after the edge two periods ahead of ``done``, and checks that the first is ignored and the second starts a new search (failures 0 in the clean-clone CI run at bc8b8cf). The planted fault short_trial_settle is caught by it.
   * - R18
     - With the search cell, the reset code carries up to 3/4 of a step of trim, so the offset before trim includes trim.
     - minor
     - The figure is reported as the offset at the reset code and is named so in the README.
     - ``calibration`` offset_before_mv.
   * - R19
     - Chopping around the first stage leaves an offset that one calibration code cannot remove: the current that V(B) - V(A) drives through the output conductances of the pair and the loads lands on B in both phases while the chopped trim flips. Nominal devices on the schematic: 0.006 mV at tt up to 0.496 mV at slow_mos_fast_passives.
     - serious
     - The crossed phase gets its own code from a second search with ``chop`` high and the decision inverted; ``chop`` stays low whenever ``chop_en`` is low; chop_offset at most 0.2 mV; the unchopped term printed at every corner.
     - ``signoff run signoff/sonzero.toml`` in the clean-clone CI run at f89f876, every block extracted: ``loop`` sys_offset (what one code would leave, nominal devices) -0.024 to +0.421 mV over the five corners; ``chopped``, the whole circuit with the logic through both searches, at five corners and four seeds: chop_offset at most 0.080 mV (slow_mos_fast_passives, seed 1), chop_gain 39.72 to 40.12 dB, chop_cal_time 489.5 to 489.6 us, chop_ripple 6.2 to 54.6 mV; ``loop`` pm_crossed and ``crossed`` gain_crossed met at every corner, and the planted fault ch2_crossed_straight caught by gain_crossed. The ripple comes from the drains' charge at the edges rather than from the two residuals (R24).
   * - R20
     - CI's time for the drawn blocks and the chopped mode was not budgeted, and a 2-core machine must end within 120 minutes.
     - minor
     - ``.ci/run`` prints its wall and CPU time (user and system of all its processes), and the README keeps the CPU-seconds of each bench. Benches were made cheaper, never a row's corners or seeds: 500 ns steps with reltol=1e-3 in the long transients, 20 uV steps in the input range, the chopped noise estimate and the crossed gain in benches of their own, two lanes of configurations; then the trim codes walked in one transient instead of a DC sweep, trtol 7 with a tenfold tighter charge tolerance in the three benches with the logic in d_cosim, KLU in ``chopped``, two-point sweeps in ``offset_held`` and an earlier calibration in ``calibration`` (``doc/failures.md``, each checked against the old settings figure by figure). With the power-down mode the cuts of R29 followed. The clean-clone run of 2f6beab, with the same simulations as 010f05a, is over the budget of 120 CPU-minutes because every bench ran 1.04 to 1.73 times as long on this machine; it stays open in ``signoff/pending`` (``ci_cpu_budget``), and the assembled macro will add its wiring to every whole-circuit run, so this finding stays open.
     - ``.ci/run`` on clean clones: 23e9cb7 79.3 CPU-minutes (14.2 min of wall time on 8 cores); with every block drawn 203; with the chopped mode 212.6 at 833dd84 and 190.6 at f89f876 (39.2 min); after the cuts 121.5 at 5b30a16 (21.9 min), 128.0 at 4c3ebe4 (21.5 min) and 109.5 at 6972c51 (18.9 min); with the power-down mode 130.3 at f3e3a28 (a failed run), then 110.3 at a46723a and 119.6 at 7fadb11 on half the cores, and 117.7 at 010f05a on three of the eight cores (47.2 min); 163.0 at 2f6beab (65.3 min, three at once) and 161.1 at cbc9819 (64.8 min), whose tables read the same figures, with the loop bench's tt run at 13.2 s of analysis alone on the idle machine after it against 9.95 s within it. Unchanged benches took 0.65 to 1.3 times as long from one of the last runs to the next, so the printed figure moved by up to about 15 % from run to run until 010f05a, and by 38 % from 010f05a to 2f6beab. On 2 cores, two simulations at once, the work needs about 60 to 70 min at the speed of 010f05a's run and about 90 min at that of 2f6beab's (estimates from the CPU time, not runs on two cores).
   * - R21
     - Once the trim DAC is drawn, its divider fault (one output device instead of two) would stop reaching the simulation if the layout script drew a fixed list of devices.
     - minor
     - ``layout/trim_dac.py`` takes its devices from ``netlist/trim_dac.py``'s output, and every fault on a drawn block has ``build = "make layout"``.
     - The faults check of ``signoff run signoff/sonzero.toml`` with the DAC drawn: in the clean-clone CI run at 23e9cb7 trim_divider_output failed trim_up at every corner (2.34 to 2.88 mV on the redrawn DAC), so it was caught.
   * - R22
     - The input switch's and the bias block's locked rows cannot see their drawings: the noise row fails only near 570 kOhm of switch resistance, the ugb row only near a 38 % loss of bias current.
     - minor
     - For the bias block, project rows that the drawing moves: the tail and second-stage currents within 5 % of 8 and 40 uA at tt. The switch carries no DC current and its charge settles through the bridge's 5 kOhm in about 0.1 us, so DRC, LVS and its noise row judge its drawing, and it gets no project row.
     - ``signoff run signoff/bias.toml`` in the clean-clone CI run at 23e9cb7: tail 8.153 uA and second stage 40.89 uA on the extracted bias (tt). ``signoff run signoff/input_switch.toml`` in the same run: zero DRC errors, an LVS match, and the noise row on the extracted switch at four corners (3.78 uVrms at worst).
   * - R23
     - The comparator's lock named a threshold of 2.5 mV at its inputs, which is the plan's budget and not a row of the specification.
     - minor
     - The comparator's locked row is the specification's offset after calibration on the whole circuit with the comparator extracted; the threshold is a project row in the same configuration.
     - ``signoff run signoff/comparator.toml`` in the clean-clone CI run at 23e9cb7: offset (locked, ``calibration``, four seeds, four corners, 0.093 mV at worst) and threshold (project, ``comparator`` bench, nominal devices, 0.11 to 0.28 mV), with the planted layout fault comparator_latch_wire caught by threshold.

   * - R24
     - Each chop edge moves the pair's drains (with the trim DAC's outputs) and the loads' drains from one mirror node to the other, so their capacitance carries V(x) - V(a) across as a charge into x. With 36 kOhm of load degeneration V(x) - V(a) was +18 to +81 mV; at slow_mos_fast_passives ``chopped`` showed a +66 mV spike at every edge, 73 mV of ripple and 0.11 mV of added offset (nominal devices, every block extracted, ``signoff sim`` before the change).
     - minor
     - The load degeneration is 42 kOhm (80 um of rppd), which lifts a to -4 to +13 mV of x at the four corners of the specification and +58 mV at slow_mos_fast_passives. At 91 um the spread was centred (-33 to +33 mV), but CH2's switch at trim_a came near cut-off at slow_cold and PSRR fell to 62 dB. The spike stays the larger part of the ripple at slow_mos_fast_passives. Since R32 the loads are 80 by 15 um over 26 kOhm, and x - a reads +6 to +30 mV at the four corners of the specification, +60 mV at slow_mos_fast_passives and -21 mV at fast_cold_lv (``loop``, nominal devices, CI run at 010f05a); a sampler that reads the last 4 us of each half period leaves the spike out (chop_offset_sampled, ``doc/datasheet.md``).
     - ``chopped`` at slow_mos_fast_passives over four seeds before the CI run: chop_offset 0.042 to 0.080 mV against 0.078 to 0.119 mV with 36 kOhm. The CI run at f89f876: chop_offset at most 0.080 mV, chop_ripple up to 54.6 mV, PSRR 79.7 dB or more. The waveform at slow_mos_fast_passives was read: each phase settles within about 5 us of an edge.
   * - R25
     - With the choppers' phases from the kit's standard cells, ngspice found no operating point of the closed loop with ``chop`` held high at slow_cold, so an AC analysis cannot give gain_crossed.
     - minor
     - gain_crossed comes from a short transient (``crossed``) that starts from the straight operating point and raises ``chop``, so the driver switches as in the product.
     - ``crossed`` in the CI run at f89f876: gain_crossed met at every corner; with ideal phase sources the crossed operating point converged, which places the difficulty in the driver's cells (``doc/failures.md``).

   * - R26
     - The wake-up estimate left out the trim DAC's unit bias ``vbt``: about 20 pF of unit gates on a 0.29 uA pull-down, 0.2 to 0.4 V high after a long sleep, about 45 us to come back within 1.25 % of a unit at tt, more at slow_cold.
     - serious
     - A 2.6 pF MIM from ``pd`` to ``vbt`` takes a fixed charge out of it when ``pd`` falls and returns it when ``pd`` rises (``trim_dac``). A timed boost current, tried first, leaked in power-down and overshot; holding the gates on their capacitance gains nothing after a long sleep (``doc/failures.md``).
     - ``power_down`` at every corner of ``signoff/sonzero.toml`` in the clean-clone CI run at 010f05a, from the operating point with ``pd`` high at code 59: wake_time 5.6 to 19.1 us, wake_shift at most 0.00005 mV. The waveform at slow_mos_fast_passives (``doc/power_down.png``) was read: ``out`` rises within 3 to 4 us to most of its level and then follows ``vbt``'s tail into the 5 mV window.
   * - R27
     - The logic's clock set the IP's standby current: 37 flops clocked at 100 kHz in power-down, about 0.09 to 0.14 uA from the kit's Liberty figures.
     - serious
     - The logic's clock is gated with ``sg13g2_lgcp_1``, leaving the two ``pd`` flops running; clock-tree synthesis no longer balances the gate's insertion delay, which had put nine buffers on the running clock. The leakage of the logic's cells remains the larger share, and the datasheet names the IP's standby current as an estimate.
     - The logic bench checks at every edge that the gated clock has no edge while ``pd`` is high (failures 0 in the CI run at 010f05a). The flow's power report with the gated flops idle (``logic_standby``): 248 nA at the slow Liberty corner (1.08 V, 125 C), 94 nA at the typical one, 75 to 91 % of it leakage, against the few tens of nA the plan had counted.
   * - R28
     - A flat extraction of the assembled macro would break the chopped noise estimate and the model, which find devices by their block's path.
     - serious
     - Belongs to the assembled macro, which is not built yet; ``noise_shares.py`` and the model still read the blocks' subcircuits.
     - Not run: no macro exists yet.
   * - R29
     - The named CI cuts could not pay for the new parts within 120 CPU-minutes.
     - serious
     - The whole-circuit benches simulate each block's extraction without its 72 shorted dummies (``layout/lean.py``, signoff's key ``extracted``), a quarter off each whole-circuit run; the DAC's divider fault runs in the DAC's own configuration; ``crossed`` runs on KLU; ``make test`` runs half as many simulations at once as the machine has cores, because contention had made each run up to 1.5 times slower. The held-offset search still solves its points from scratch (``doc/failures.md``).
     - ``.ci/run`` on clean clones: f3e3a28 failed on a trim sample and printed 130.3 CPU-minutes; 010f05a printed 117.7 CPU-minutes in 47.2 min of wall time, and the README's table adds up to it.
   * - R30
     - The configurations where the macro stays a schematic would lose the estimated wire loads once the drawn macro's netlist may hold no ideal element.
     - minor
     - Belongs to the assembled macro, which is not built yet; the wire loads stay in ``netlist/sonzero.spice`` until then.
     - Not run: no macro exists yet.
   * - R31
     - A search abandoned by ``pd`` could leave chopping on with a new straight code and an old crossed code, up to 0.4 mV of averaged offset.
     - minor
     - An abandoned search leaves ``done`` low and chopping off until the next complete calibration.
     - Logic bench case: reset, ``pd`` in the crossed search, then ``pd`` low: ``done`` low, no chopping, the new straight code held; the next complete calibration restores chopping with both new codes (failures 0 in the CI run at 010f05a).
   * - R32
     - A held code missed 0.5 mV at ff, 1.08 V, slow passives, calibrated at 0 C and held at 70 C (0.48 to 0.62 mV with every block extracted).
     - serious
     - The x-side mirror load left saturation as it warmed (its drain-source voltage fell to about 2.5 UT), and its output conductance rose fivefold. The loads are now 80 by 15 um over 26 kOhm of rppd, which keeps about 5 UT there. The crossing is a corner of the held-offset row (fast_cold_lv), and the recalibration rule is restated from the worst corner.
     - ``offset_held`` at six corners and four seeds in the CI run at 010f05a: 0.150 mV at worst (slow_mos_fast_passives, seed 3), 0.080 mV at fast_cold_lv; ``make crossings`` with every block drawn (``doc/crossings.md``): 0.127 mV at worst over eight more crossings.
   * - R33
     - The standby current misses 0.1 uA at the fast hot crossings: 0.148 uA at ff, 1.08 V, 70 C and 0.181 uA at ff, 1.32 V, 70 C.
     - minor
     - None yet: the leakage is spread over every block's thin devices and the kit cells, none of which holds enough of it alone. Listed in ``signoff/pending`` with its figures.
     - ``make crossings`` (``doc/crossings.md``); the corners of ``signoff/sonzero.toml`` read 0.023 uA at worst in the CI run at 010f05a.

The replica of the nulling resistor was left to the design. Its current source (``xm12``) keeps 0.21 V across it at slow_cold against 0.14 V of saturation voltage, from the first circuit's ``loop`` runs on the schematic. ``loop`` still prints replica_headroom_v on the extracted core.
