Design review
=============

The plan was reviewed against the specification before any design work, by reading and hand calculation only, and fixed. A second reading added R9 and R10. The table keeps each finding with the fix and the bench or run that now covers it. Figures come from the schematic runs named in the last column.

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
     - ``flicker_pmos`` (one device at 4 uA, run outside CI by ``make sim BENCH=flicker_pmos``) gives 5.25e-10 V2 um2 at 1 Hz at tt against the hand value of 4.8e-10, and 6.54e-10 at slow_hot. ``closed_loop`` prints each group's share of the integrated noise (noise_pair_uvrms and the others).
   * - R3
     - The mirror-pole rule and the load flicker cannot both be met with plain loads.
     - serious
     - rppd degeneration of about 36 kOhm, 1200 um2 loads, and the doublet placed far below the crossover with Cc = 1.5 pF.
     - ``loop`` prints doublet_mhz (0.52 to 0.60 MHz against a crossover of 5.9 to 8.8 MHz), ``closed_loop`` prints noise_load_uvrms.
   * - R4
     - The trim and stability budgets assumed two values of gm1.
     - serious
     - One gm1 from a weak-inversion pair sets both. The unit current was then set from the measured gm1 (10 to 20 nA over the corners, a step of 0.15 to 0.24 mV).
     - ``loop`` prints gm1_us beside unity_gain_mhz, ``trim`` prints largest_step_mv and smallest_step_mv.
   * - R5
     - The final half step of the SAR cannot tell which of two straddling codes is nearer.
     - serious
     - The step is dropped and the residual budgeted as one full step.
     - ``calibration`` runs four seeds at four corners in CI (offset_mv).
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
     - ``calibration`` prints code_before and unresolved. The Icarus reset test is not built yet and is listed as pending.
   * - R9
     - A held trim code drifts as the patch warms. The trim current is fixed while gm1 falls as 1/T, and the unit current also rises with temperature, so a code that trims 4 mV at 20 C is 0.36 mV off at 35 C at tt and 0.40 mV off at the slow corners.
     - serious
     - Not fixed yet. The unit current must follow gm1 over temperature. Until then the host must calibrate again after a change of a few kelvin.
     - ``trim`` prints drift_15k_mv, held to the project's row trim_drift (0.16 mV), which is pending.
   * - R10
     - The plan's one configuration is of kind models, which judges schematics, so a drawn core with an LVS mismatch or wiring that costs phase margin would still pass pm and ugb.
     - serious
     - The OTA core, once drawn, gets its own configuration of kind analog with the locked pm and ugb rows on its extracted netlist. Not built yet.
     - Listed as pending (the core's layout and its analog configuration).

The replica of the nulling resistor was left to the design. Its current source (``xm12``) keeps 0.21 V across it at slow_cold against 0.14 V of saturation voltage, as the ``loop`` bench prints (replica_headroom_v and replica_vdsat_v).
