Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who worked concrete cases
through it by hand. A second reading of the plan added cases C1 and C2. Each finding below was accepted against the
plan, and the fix is in the circuit, logic or bench as built. The last column names the test or run that covers the
finding now, or the part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - Dead time between the two bottom plates of a pair drains the reservoir backwards through the output PMOS at
       ss_cold, so the ceiling falls below the 3.30 V trip and READY never rises.
     - critical
     - The two plates of a pair come from the true and complement outputs of one phase, the XOR of a rising-edge and
       a falling-edge toggle flip-flop, with matched edges. Break-before-make sits only between the PMOS and NMOS
       gates inside each final driver.
     - The doubler bench, run by hand at ss_cold: a fine-pair ceiling of 3.398 V at 3.4 uA and 4.3 mV of ceiling
       lost to the edge crossings (``signoff sim signoff/benlift.toml doubler --corner ss_cold``, schematic). The
       top bench's wake and ripple_low rows at ss_cold.
   * - R2
     - A skipped decision rested both plates low, back-charging a whole top plate from VBOOST and lifting it to
       about 5 V at the next firing.
     - high
     - A decision toggles the phase, so a skipped pair rests with one plate high.
     - The top bench's ripple rows at every corner.
   * - R3
     - A decision fired both phases, so one decision at ff_hot moved the output by more than the row droop, and a
       row that started high in the sawtooth recovered in 450 to 1,050 ns.
     - high
     - One transfer per decision, decisions at both clock edges, a ROW edge forces a decision, and a fine pair
       (2 x 8 pF) regulates while a coarse pair (2 x 24 pF) helps only during wake-up, on a 150 pF reservoir.
     - The top bench's droop, recover and ripple_peak rows at ff_hot. The model's frame of rows at every ripple
       phase is not built yet.
   * - R4
     - The top bench took the level as a 0.5 us mean of a sawtooth with a longer period, and the recovery as the
       last upward crossing, so about half the runs would read a false recovery.
     - high (bench)
     - The level is the mean over whole ripple periods, the recovery is the first upward crossing of level - 20 mV
       after the droop minimum, and a bench controller issues ROW.
     - tests/test_measure_top.py (known answers, a recovery that never comes back, early READY pulses).
   * - R5
     - READY's isolation and the force on EN were released by PD while VDDL_SW was still ramping, so READY could
       pulse and EN could start the pump before the bias.
     - medium-high
     - RSTN, delayed after PD, releases the isolation, the force on EN and the sequencer's reset together. rst_n
       comes from one HV inverter fed by RST, so it is low from the first millivolts of VDDL_SW.
     - The wake bench (ready_glitches) and the top bench (ready_pulses_early, bias_startup).
   * - R6
     - The power-down budget counted too little driver PMOS. Drivers sized for the plate edges leak 25 to 45 nA at
       ff_hot.
     - medium
     - A PD-gated series device in each final driver, and plate edges of 4 to 5 ns.
     - The pd bench at ff_hot (pd_current).
   * - R7
     - The CPU estimate assumed too few devices and timepoints, so a CI run would take 26 to 40 minutes.
     - medium
     - One top run measured at tt and ss_cold, four mismatch samples a corner, ROW issued from READY.
     - The CPU times and the CI wall time in the README.
   * - C1
     - At ff_hot both pairs pump to the first skip and overshoot the trip by up to two coarse steps, about 3.48 V,
       and only the divider's 3 uA pulls it down, so VBOOST at READY is about 4% above its settled level.
     - high
     - The comparator watches a lower divider tap (trip about 3.14 V) while the coarse pair runs. The first skip
       stops the coarse pair and moves the comparator to the final tap, and LPUMP stays high until then, so the
       READY count starts at the fine pair's first skip. The first top run still read 2.48% at tt, because the
       divider taps lagged the wake-up ramp by 3.5%, and the tap capacitors are now eight times larger.
     - The top bench's wake_level row at every corner.
   * - C2
     - The top bench issued ROW 1 us after READY and took the level before it, while the output was still falling
       from the wake-up overshoot, so the level, droop and recovery were not those of a regulating output.
     - medium (bench)
     - The bench controller issues ROW at the third comparator firing after READY. The level is the mean over the
       two whole ripple periods between the first and third firings, and the droop starts from the ripple's lower
       edge. Each run ends 300 ns after the row pulse, so a slow corner is not cut short.
     - The top bench; tests/test_measure_top.py.
