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
     - The doubler bench with the doubler as extracted (commit 63c97c2, ``signoff sim signoff/benlift.toml doubler
       --corner ss_cold --samples 0`` and the same bench of crossings/crossings.toml): a fine-pair ceiling at 3.4 uA
       of 3.3859 V with 9.2 mV lost to the edge crossings at ss_cold, 3.3746 V with 19.3 mV at ss, 1.71 V, 85 C and
       3.3705 V with 21.7 mV at ff, 1.71 V, 85 C. The top bench's wake and ripple_low rows at ss_cold.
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
     - The top bench's droop, recover and ripple_peak rows at ff_hot. The model bench's rows model_droop and
       model_recover over a row at 50 phases of the ripple and a frame of 512 rows, at every corner (doc/model.md).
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
     - A PD-gated series device in each final driver. The plates switch in about 0.2 ns, not the 4 to 5 ns of the
       plan, because the drivers were sized for the ceiling (D2 below).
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

The first cut was then read as at a design review, from its netlists, benches, closing figures and waveforms, with
scratch runs of the benches behind some findings. Rows D1 to D11 hold those findings. Where the last column says
open, the fix is not built yet and the finding stands.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 30 28

   * - Id
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - D1
     - The row driver's shifter nodes are kicked to about -0.65 V at the ROW edges, so 3.97 V appears across a
       shifter PMOS and a junction next to the pixel array is forward-biased.
     - high
     - MLP1 and MLP2 are 0.3/0.6 um in place of 0.5/2 um, and cross-coupled NMOS keepers MKN1 and MKN2 hold each
       shifter node at VSS until the other has fallen (doc/notes/rowdrv-shifter-kick.md). The top bench saves every
       node of the macro's 519 devices (the doubler as extracted) and prints the largest voltage between two
       terminals of any device and the lowest node, with the rows device_voltage (at most 3.6 V) and lowest_node
       (not below -0.3 V) at every corner. Clock-gate stack nodes in clkgen and three nodes left floating by PD's
       edge were found that way and mended (doc/notes/clkgen-stack-kick.md, doc/notes/pd-entry-tail.md). With D10 and
       D11 built the largest device voltage is 3.499 V and the lowest node -0.260 V over the three corners and the
       finished mismatch samples (CI of commit 81db463).
     - The rowdrv bench (vdev_max_v 3.36 to 3.41 V, vnode_min_v -0.06 to -0.11 V); the top bench's rows
       device_voltage and lowest_node at every corner and mismatch sample (README).
   * - D2
     - This table said that R6 was fixed with plate edges of 4 to 5 ns, but the plates switch in about 0.2 ns.
     - medium
     - The pre-drivers turn the final stages on slowly, so the plates switch in about 1 ns: 1 nH of bond wire and
       package then sees under 10 mA/ns, at most 10 mV on VDDA, half of the columns' 20 mV reset error
       (doc/notes/plate-edge-slew.md). The top bench prints the peak VDDA current and its largest rate of change,
       over the whole on-time and from READY until PD's edge, with the row vdda_slew (at most 10 mA/ns). The
       power-down row (pd_current) holds with the new drivers. The layout is drawn with them.
     - The top bench at every corner (README); the pd bench at ff_hot (7.12 nA, ``signoff sim
       signoff/benlift.toml pd --corner ff_hot``).
   * - D3
     - READY rises to about 0.45 V while the supplies ramp with PD high, and dips to -0.1 V at its edge.
     - low
     - lgate holds READY low with a PD-gated NMOS, since PD rises with VDDA while the READY driver lags VDDL, and
       13.5 fF on READY outweighs its driver's coupling to VDDL below threshold. The wake bench ramps its supplies
       from zero with PD high, as the top bench does. Both print the largest READY excursion before the true edge,
       with the rows ready_ramp and ready_ramp_wake (within 0.2 V of 0 V, far below VDDL / 2).
     - tests/test_measure_top.py; the top bench (0.06 to 0.11 V) and the wake bench (0.04 to 0.06 V) at every
       corner.
   * - D4
     - The ROW force pulse is 44.9 ns at ss_cold against a 30 to 45 ns window, and the comparator's delay is up to
       19.6 ns against 20 ns over mismatch.
     - medium
     - The force has no duration of its own. clkgen_arm holds the fine phase PFA from the ROW edge on and is
       disarmed by the first fine toggle after it, so ROW forces decisions until exactly one has fired, at every
       corner and phase of ROW (note ROW force counted by the fine phase). The rppd, the 0.3 pF MIM and the delay
       inverter are gone. The comparator's delay reached 16.2 to 22.3 ns over ten mismatch samples at ss, 1.89 V and
       -20 C; its bias string is now 16 rppd units in place of 20, so every bias current is 1.25 times larger, and
       the same samples give 14.1 to 18.0 ns (doc/notes/comp-delay-crossing.md).
     - The clkgen bench (one fired decision for each of four rows at different clock phases, ROW to the first plate
       edge 18.6 to 28.9 ns) at tt, ss_cold and ff_hot (``signoff sim signoff/benlift.toml clkgen``) and at the six
       crossings (``signoff sim crossings/crossings.toml clkgen``), schematic. The comp bench at the crossings
       (doc/crossings.md) and over ten mismatch samples at ss, 1.89 V and -20 C (``signoff sim
       crossings/crossings.toml comp --corner ss_hivdd_cold --samples 10``), schematic.
   * - D5
     - Ten devices lie outside the MOS models' range (W over 10 um a finger, one L of 12 um).
     - medium
     - XMPCA and XMPCB in three fingers, XMNCA and XMNCB, the drvc pre-drivers and clkgen_phasec's MP4 in two, and
       the comparator's hysteresis sink as two 0.3/6 devices in series. The hysteresis moved from 7.3 to 8.4 mV
       referred to VBOOST at tt.
     - The netlists; the comp bench at tt.
   * - D6
     - The pd bench took its current where no ROW edge falls, while clkgen's ROW pulse network was recharged from
       VDDA at every ROW fall whatever PD was (56.4 nA over a whole row period at ff_hot).
     - high
     - The inverter on ROW is a NOR with PD, so in power-down nothing after it switches with ROW (the pulse
       network itself is gone since D4). The pd bench integrates over one whole row period with ROW running.
     - The pd bench at ff_hot (pd_current), 8.08 nA by ``signoff sim signoff/benlift.toml pd --corner ff_hot``
       with clkgen_arm (schematic).
   * - D7
     - The lower tap capacitors returned to DIVB, which floats once PD opens XMDIV, so discharging VBOOST dragged
       DIVB to about -0.6 V and the taps below VSS.
     - high
     - The lower tap capacitors return to VSS. The top bench asserts PD 300 ns after its row and runs until VBOOST
       is below 0.1 V; every regulation figure closes at that assertion, and the tail has the rows tail_discharge
       (at most 5 us), tail_ready and tail_rowg (within 0.1 V of 0 V) and tail_lowest_node (not below -0.3 V). The
       first tail runs found the bottom plates, the drivers' footer nodes and the comparator's hysteresis sink
       floating below VSS; PD clamps XM17 and XM18 in each driver and XMHR in the comparator hold them
       (doc/notes/pd-entry-tail.md).
     - The top bench's tail rows at every corner and mismatch sample (README).
   * - D8
     - The comparator bench drove the old 1.65 pF taps, and the README said that READY rises 8 cycles after the
       first skip where the netlists take about 11.
     - low
     - The comparator bench drives each tap through the divider's Thevenin resistance with 13.2 pF. The README
       gives about 11 cycles.
     - The comp bench at tt and ss_cold.
   * - D9
     - One top run took 34 to 40 CPU minutes and CI 511 CPU minutes, over four hours on a 2-core machine.
     - critical (cost)
     - The top and avg benches co-simulate the sequencer's gate netlist with Icarus under d_cosim, with KLU, and the
       wake bench keeps the kit-cell transistors behind the header with the row seq_wake. All twelve mismatch runs
       and the avg run finished then. The plate edges of about 1 ns (D2) and trtol 14 cut a top run in CI of commit
       b5faadb to 293 to 469 CPU seconds and the whole run to 115.5 CPU minutes; in the CI of commit 81db463 (the
       repaired circuit, with three crossing runs alongside) a top run took 389 to 593 s and the whole run 110.1 CPU
       minutes, and in the clean-clone CI of commit 9b11b71, alone on the machine, 341 to 476 s and 126.8 CPU minutes,
       under the 150-minute target, while the 6-minute target of a top run and the 10-minute target of the
       avg run are missed (doc/notes/bench-cpu.md). Runs still stop on a timestep too small: the sequencer's clock
       held at its bridge after READY and XSPICE's input limit taken out of play each let stopped runs finish, but
       three top runs and the avg run of that CI stop, cause not found (doc/notes/bench-cosim-clock-hold.md).
     - The CPU times and the CI CPU sum in the README.
   * - D10
     - At PD release the top plates are uncharged, and the first decisions after EN drive them to -0.43 to -0.60 V
       and the bottom plates to about -0.4 V.
     - high
     - An HV NMOS from VDDA on each top plate, gated by PDB (MPRFA, MPRFB 2 um, MPRCA, MPRCB 4 um), charges the
       plates to about VDDA less a threshold before EN and is off above that. The top plates stay above 0.35 V from
       PD release on and the bottom plates above -0.1 V at every corner (top bench at commit 37528cc, ``signoff sim
       signoff/benlift.toml top --corner C --samples 0``, the doubler as extracted; doc/notes/doubler-precharge.md). The layout draws the four devices.
     - The top bench's row lowest_node at every corner and mismatch sample (README).
   * - D11
     - At ff_hot the fine top plate reaches 3.647 V in regulation, so 3.65 V sits from gate to bulk on the
       cross-coupled NMOS.
     - medium-high
     - The fine output PMOS MPFA, MPFB is 21 um in three fingers in place of 8 um, and the fine drivers' slow
       pull-up of the final NMOS gate (M5, M6) is 0.75 um in place of 0.6 um. The wider PMOS alone left 3.615 V at
       ss, 1.89 V and -20 C, because as extracted the falling plate trailed the rising one by 0.6 ns, so the output
       PMOS stayed off while its plate rose. With both changes the top bench reads 3.506 V there and 3.495 V at
       ff_hot (doc/notes/doubler-plate-peak.md). The layout draws both.
     - The top bench's row device_voltage (README).
   * - E1
     - PD asserted from regulation opened the divider's foot while VBOOST was charged, so the taps left their ratio
       and came back over microseconds after the release. A 300 ns PD at ff_hot gave READY 2.2% low, and a release
       after the top bench's tail left the loop near 3.22 V.
     - critical
     - The foot's gate is a NAND of PD and a VBOOST sense inverter on VDDA (pdsw), so the foot opens only once the
       discharge switch has taken VBOOST below 0.80 to 0.86 V, and a short PD leaves the divider closed. The cycle
       bench drives a 300 ns PD from regulation and a PD released 0.5 us after the foot opens, each followed by a
       wake-up and a row. On the unchanged pdsw it read READY 1.87% and 2.01% low after the short PD and 1.85% and
       2.26% after the long one at tt and ff_hot, with the lowest output 3.194 and 3.193 V. With the foot held it
       reads at most 0.39%, and the lowest output is 3.275 V or more at the three corners
       (doc/notes/divider-foot-pd.md). The pd bench enters power-down from a charged VBOOST.
     - The cycle bench's rows at tt, ss_cold and ff_hot; pd_current at ff_hot.
   * - E6
     - With VDDL arriving after the PD release, lgate released RSTN before VDDLS was up, so the sequencer's
       flip-flops powered up with no reset, and EN pulsed to 1.79 V at tt as VDDL arrived.
     - medium
     - A skewed HV inverter on VDDA senses VDDLS (trip 0.50 to 0.70 V over the corners and crossings), keeps the
       release RC discharged and cuts its charging path while VDDLS is low, so RST stays high and RSTNL low from the
       first millivolts of VDDLS. The wake_late bench ramps VDDL 1 us after the PD release: RSTNL over VDDLS at 90%
       of VDDL read 0.996 at tt before and reads at most 0.0007 at the three corners after
       (doc/notes/lgate-supply-order.md).
     - The wake_late bench's rows (reset at VDDLS valid, READY after the first skip and its count, READY and EN
       before their edges) at tt, ss_cold and ff_hot; wake and pd benches.
   * - E5
     - Runs stopped on a timestep too small as the comparator's output switched in regulation (three mismatch runs
       of CI), as clkgen_arm's latch resolved in the supply ramp, and with "trouble with node vdda" as ROW fell and
       in the avg run.
     - high (numerics)
     - Wire loads estimated as a drawn cell would have them (3 fF, 4 fF on the comparator's output stages) on every
       inner node of the comparator, clkgen_arm, clkgen_latch, clkgen_tff and clkgen_dffs. A run that keeps every
       timepoint up to 30 ns showed the arm's latch, resolving with no capacitance in the supply ramp, as the
       cause of the early stop. The bench's VDDA has the chip's 100 pF of decoupling, and the macro's current is
       read at its pin; the cause inside the VDDA stop was not taken apart. The comparator's delay for 5 mV is now
       20.5 ns at tt and 23.8 ns at ss_cold, over the 20 ns budget, and the controller still counts firings on
       PUMP, because counting on LPUMP put the row on a pump packet and made the bench easier; both are listed in
       signoff/pending (doc/notes/bench-stalls.md). With the redrawn doubler, the CI of commit 2f9907f stopped tt
       sample 1 at the comparator's decision again; a copy of that run that keeps every timepoint up to 4.0 us
       finishes with 2 or 3 fF more on the output-side nodes of the hysteresis loop, which now carry 5 fF each
       (delay 21.2 ns at tt and 24.9 ns at ss_cold). The next CI stopped the nominal tt run as PUMP crossed the
       threshold of clkgen's decision gate, whose output and stack nodes now carry 3 fF as well.
     - The clean-clone CI of commit 6861ccd: every top run, all twelve mismatch samples and the avg run finish, and
       ripple_low_mc, ripple_peak_mc and avg_current (20.81 uA) are met. The clean-clone CI of commit f6c30d4 on the
       redrawn doubler.
   * - E2
     - Wake-up at ss, 1.71 V, 85 C was 4.61 us nominal and reached 5.06 us over eight mismatch draws, because the
       fine pair's ceiling there, 3.343 V on the clkgen-driven doubler bench, sat only about 40 mV over the rising
       trip. At each plate crossing both top plates pass through about 1.5 VDDA together, so both output PMOS
       conduct backwards (27.5 mV of ceiling at that crossing, 18 mV at ss_cold).
     - high
     - The fine pair has 20 pF a plate in four MIM units, plate drivers three times their first width, output PMOS
       of 38.5 um in five fingers and 8 um precharge devices, which also clamp the larger plate at wake-up. A sweep
       of cap, driver and PMOS sizes against the plate peak chose it (doc/notes/doubler-fine-ceiling.md). The
       clkgen-driven doubler bench reads a 3.3859 V ceiling at ss_cold (3.3583 V before) and 3.3746 V at ss,
       1.71 V, 85 C (3.343 V before), and the top bench wakes in 2.159, 2.960 and 1.909 us at tt, ss_cold and ff_hot and
       in 3.510 us at ss, 1.71 V, 85 C (top runs of commit 63c97c2). The fine driver's M5 and M6 are 2.55 um, so
       the rising plate leads the falling one by at most 0.23 ns and the largest device voltage is 3.561 V at ss,
       1.89 V, -20 C and 3.552 V at ff_hot (top runs of commit 89dcf17, doc/notes/driver-pd-switch.md).
     - fine_ceiling (at least 3.36 V) in signoff/doubler.toml at tt, ss_cold and ff_hot; the top bench's wake and
       device_voltage rows; ``make wake-slow-hot`` (doc/wake-slow-hot.md: ten samples at ss, 1.71 V, 85 C wake in
       3.46 to 3.71 us on the circuit of commit 89dcf17).
   * - E3
     - At every wake-up the top plates rose up to 0.72 V above their own n-wells, at the PD release and in the first
       pumping cycles, because the 1/0.5 um bulk switches could not move the wells with 1 ns plate edges. At 85 C
       that junction conducts and its vertical PNP injects into the substrate.
     - medium-high
     - Well-to-plate switches of 72 um (fine) and 60 um (coarse), weak 0.5/2 um well-to-VBOOST switches, a 10 um MIM
       capacitor from each well to VBOOST, and an NMOS that lifts each well with its plate from the PD release
       (doc/notes/doubler-wells.md). clkgen holds every plate phase low in power-down and until EN
       (doc/notes/clkgen-phase-gate.md); lsup, lsdn and rowdrv tie their floating nodes to their rails in reset
       (doc/notes/pd-entry-shifters.md, doc/notes/rowdrv-tail-xb.md); each plate driver's PD switch sits on the
       plate side (doc/notes/driver-pd-switch.md). The junction figure for the whole macro is 0.276, 0.250 and
       0.287 V at tt, ss_cold and ff_hot (top runs of commit 63c97c2), against 0.723, 0.647 and 0.700 V before.
     - junction_forward on the top bench, doubler_junction on the doubler wake bench.
   * - E4
     - The planted circuit fault was an edit of the schematic alone, caught only by LVS; made in both views it
       passed every row.
     - medium
     - The fault wires the fine pair's bulk switches to the other top plate in the schematic and the layout alike,
       so LVS matches. doubler_junction catches it: 0.851, 0.876 and 0.819 V at tt, ss_cold and ff_hot against
       0.3 V (a scratch clone with the patch and the 24 um well switches).
     - signoff run signoff/doubler.toml, fault doubler_bulk_switch_plate.
