# Behavioural model

The model (`model/benlift.py`) follows the macro from PD release one clock edge at a time. Every pump decision moves
one packet of charge onto VBOOST, the comparator watches VBOOST through the divider and switches after its delay,
clkgen turns the comparator's output into decisions at both clock edges, and the sequencer counts its cycles as
`logic/benlift_seq.sv` does. All of its parameters come from short block decks that the command bench `model` runs at
the corner through the sign-off header and netlist, the doubler as extracted. The same bench then runs the macro on
transistors from PD release to READY, with the top deck's circuit and stimulus (`benches/macro_bench.spice` and
`benches/row_at_firing.spice`, stopped at READY), and prints the model's wake-up time against it. From the model's
state at READY it then takes a row reset at 50 phases of one ripple period and a frame of 512 row resets, records
too long for the transistor benches.

## Equations

A fired decision moves a charge from each pair that toggles, at the clock edge plus the transfer delay:

| Pair | Charge per fired decision |
|---|---|
| fine, after a fired decision | q = C_f (V_f - V) |
| fine, after one or more skipped decisions (rested) | q = C_r (V_r - V) |
| coarse, from EN to its stop | q = C_c (V_c - V) |

A rise of VBOOST charges the output node alone, dV = q / C_out. When VBOOST falls, the plates of the pump that rest
high follow it through their output PMOS, so the divider's current and each row reset discharge C_out + C_plates.
Between steps VBOOST decays through the divider, dV/dt = -V / (R_load (C_out + C_plates)).

Each tap lags VBOOST through the substrate capacitance of its rppd string. The comparator sees
V_sense = V - k (V - V_slow), where V_slow follows VBOOST with the time constant tau (dV_slow/dt = (V - V_slow) / tau),
with k and tau for each tap. The comparator's state flips when V_sense passes its rising trip (it stops pumping) or
its falling trip (it pumps), both referred to VBOOST for the tap in use. Its output follows after a delay that is
interpolated in logarithms between the delays measured for steps of 1, 5 and 20 mV at the tap, held at the 1 mV value
below that. A slow drift through a trip switches the output at the crossing, because the trips themselves are taken
on a ramp as slow as the divider's discharge. A change of tap switches the output after the tap delay.

clkgen takes a decision at every clock edge: fired = (comparator output or ROW force) and EN. The fine pair toggles at
every fired decision and the coarse pair too while it runs. At a rising edge a skipped decision stops the coarse pair
and moves the comparator from the low tap to the final one (TAPLO falls), and LPUMP takes the decision or, at that
one edge, the coarse pair's state. The rise of EN itself moves one packet from each pair, because PFB and PCB rise
from their reset state. A ROW rising edge forces the next decision, and the row's charge leaves VBOOST at the ROW edge
plus its delay, scaled with VBOOST from the level at which it was measured, with a smaller charge at the fall of ROW.

The sequencer runs on the rising clock edges plus the delay to CLKL, from the reset release (PD release plus the
release delay): two reset flip-flops, N_SETTLE cycles to EN, N_BLANK cycles of blanking, LPUMP through two
flip-flops, and N_HOLD cycles of hold to READY, restarted by K fired decisions in a row. It samples LPUMP as it was
before clkgen moves it at the same edge. The counts are read from the SystemVerilog.

The VDDA charge is the comparator's current, a charge per fired decision of a (q) + b, and the row driver's charge
per row.

## Parameters

| Parameter | Deck | How it is taken |
|---|---|---|
| Clock edges and PD release | `benches/macro_bench.spice` | the sources of the top bench |
| Reset release, CLKO to CLKL, CLKL to EN and to READY | `model_logic.sp`: lgate, lsup, lsdn and the co-simulated sequencer | crossings of RSTNL, CLKL, EN and READY; the EN and READY edges are checked against the sequencer's counts |
| C_f, V_f, C_c, V_c, C_r, V_r, EN charge, transfer delay, C_plates, a, b | `model_doubler.sp`: the extracted doubler on ideal plate phases at the clock's edges, into 150 pF | charge through the output in each 25 ns window: the fine pair alone after the coarse stop (line through charge against V); both pairs from EN (the law whose decisions retrace the ramp, less the fine pair's law); rested transfers one edge in four against a 100 uA sink (line through charge against V, with the plates' following current taken out) |
| C_out, row charge, its delay and its fall | `model_row.sp`: reservoir, divider, pdsw, row driver and the bench's row | rise for a known 10 pC, droop at each ROW edge |
| Trips, R_load, comparator current | `model_trips.sp`: divider, comparator and pdsw on triangles of 25 mV/us | VBOOST at each switching of PUMP, with the low tap and the final one |
| k, tau and the ratio of each tap | `model_lag.sp`: the same blocks on a ramp from 0 V to 3.3 V in 0.7 us | first-order lag fitted to the taps' shortfall over the ramp and 4.5 us after it |
| Delays for 1, 5 and 20 mV, tap delay | `model_steps.sp`: the same blocks stepped about the trips | PUMP's response to each step and to TAPLO's fall 40 mV over the low trip |

The coarse law is the share of the coarse pair in the ramp with both pairs, so it holds only together with the fine
pair's. The rested law is taken after three skipped decisions and also serves after one or two. clkgen is not
simulated: the doubler deck with clkgen on the plates took 220 CPU seconds at tt against 22 s with ideal phases
(scratch runs of the same 3.1 us). Its delay from CLK to the plate phases is therefore left out of the transfer
delay, and its clock path is not in the VDDA current, nor is the logic supply.

## Figures

Every figure below is the model's, except the transistor wake-up times, which come from the macro on transistors
with the doubler as extracted, in the same command bench. Runs: `signoff sim signoff/benlift.toml model --corner C
--samples 0` at commit 1c6aa1a, one for each corner.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| PD release to READY, transistors (us) | | 2.1589 | 2.9597 | 1.9085 |
| PD release to READY, model (us) | | 2.1581 | 2.9587 | 1.9079 |
| Model against transistors, wake_err_pct (%) | at most 15 | 0.034 | 0.032 | 0.035 |
| EN, model and transistors (us) | | 0.658, 0.659 | 0.708, 0.709 | 0.608, 0.608 |
| End of the coarse pair (TAPLO's fall), model and transistors (us) | | 1.405, 1.407 | 1.755, 1.758 | 1.155, 1.157 |
| First skip seen on LPUMP, model and transistors (us) | | 1.605, 1.607 | 2.405, 2.407 | 1.355, 1.357 |
| Model: worst droop, 50 ripple phases and 512 rows (mV) | at most 100 | 44.6 | 31.2 | 48.0 |
| Model: longest recovery within 20 mV, same rows (ns) | at most 300 | 34.6 | 36.1 | 34.7 |
| Model: ripple period after the wake-up (us) | | 2.81 | 1.53 | 2.62 |
| Model: lowest output over the frame (V) | at least 3.2 | 3.2749 | 3.2761 | 3.2736 |
| Model: highest output over the frame (V) | at most 3.6 | 3.3412 | 3.3228 | 3.3618 |
| Model: range over the frame (mV) | | 66.3 | 46.7 | 88.2 |
| Model: VDDA current over the frame (uA) | at most 40 at tt | 18.19 | 19.73 | 20.68 |

The model's events fall on the same clock edges as the transistors' at every corner, and its READY comes less than
a nanosecond earlier, about clkgen's delay from CLK to CLKO, which the model leaves out. The droop and recovery are
judged as the top bench judges them, against the mean over the two whole ripple periods before each ROW edge (one
where a row period holds no more). The worst droop comes where the ROW edge falls just before a comparator
firing, at the lower edge of the ripple.

The main parameters, from the same runs:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Fine pair, V_f (V) and C_f (pF) | 3.577, 7.32 | 3.401, 7.26 | 3.750, 6.83 |
| Fine pair rested, V_r (V) and C_r (pF) | 3.586, 15.5 | 3.426, 16.0 | 3.746, 14.3 |
| Coarse share, V_c (V) and C_c (pF) | 4.81, 2.30 | 6.40, 0.83 | 4.33, 4.11 |
| Charge at EN (pC) | 19.3 | 15.5 | 22.8 |
| Transfer delay after the edge (ns) | 10.5 | 11.4 | 9.8 |
| C_out and C_plates (pF) | 156.8, 43.9 | 172.4, 47.5 | 141.2, 39.8 |
| R_load (Mohm) | 1.086 | 1.186 | 0.989 |
| Low tap: rising and falling trip (V), k (%) and tau (us) | 3.1469, 3.1377, 0.80, 5.7 | 3.1465, 3.1381, 0.73, 6.8 | 3.1474, 3.1369, 0.87, 4.8 |
| Final tap: rising and falling trip (V), k (%) and tau (us) | 3.3044, 3.2949, 0.71, 8.1 | 3.3041, 3.2953, 0.65, 10.2 | 3.3049, 3.2939, 0.79, 6.4 |
| Delay for 1, 5 and 20 mV at the tap, output falling (ns) | 36.6, 20.0, 10.6 | 41.9, 23.1, 12.4 | 32.3, 17.4, 9.2 |
| Delay after the change of tap (ns) | 11.5 | 13.3 | 10.0 |
| Comparator current (uA) | 9.30 | 7.18 | 12.55 |
| Row charge (pC) at 3.36 V, and its delay (ns) | 3.95, 2.5 | 4.29, 2.9 | 3.61, 2.2 |
| PD release to RSTNL (ns) | 179.6 | 228.8 | 147.0 |
| VDDA charge per fired decision, a and b (pC) | 2.11, 4.09 | 2.08, 3.61 | 2.13, 4.69 |

## Cost

The bench took 209, 289 and 186 CPU seconds at tt, ss_cold and ff_hot in those runs (user and system time of
`signoff sim`, 8-core AMD EPYC machine shared with other runs). The transistor run to READY is 160, 238 and 131 s of
it, the block decks 44, 46 and 49 s, and the model itself 2 s.

## Fault

`tests/faults/reservoir_one_unit.patch` places the reservoir as one 15 pF unit, a slip of the schematic's multiplier.
The row deck then gives a C_out of 21.6 pF at tt, a fine transfer moves the model's output about seven times as far,
and its worst droop is 160 mV against the 100 mV of model_droop, which the fault entry of `signoff/benlift.toml`
names. The run was the bench at tt in a clone of commit 19e444d with the parameter bounds of 1c6aa1a and the patch
applied; its other figures were a wake-up of 1.358 us in the model and 1.459 us on transistors, a range of 307 mV
over the frame and a lowest output of 3.237 V. The fault was not run at ss_cold and ff_hot.
