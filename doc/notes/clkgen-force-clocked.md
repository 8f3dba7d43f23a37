# ROW force counted by the fine phase

A ROW rising edge forces one fired decision, so the pump starts to replace the row charge before the comparator sees
the droop. The force is released by the decision it causes, not by a timer. clkgen_arm holds the fine phase PFA in a
latch that is transparent while ROW is low, and a transmission-gate XOR compares the held phase with PFA. An OAI gate
and an inverter keep the cell armed from ROW low until the first mismatch, and the force is ROW and armed (x7, the NOR
of rowb and armb). Every fired decision toggles the fine phase exactly once, so the force stays on until one decision
has fired after the ROW edge, and stays off until ROW falls.

The ROW edge is ordered once, in the latch, against the fine toggles. If PUMP fires a decision whose toggle reaches
the latch after it has closed, that decision is the one and no decision is forced. If the toggle arrives before, one
decision is forced at the next sampling edge.

## Cause

The force pulse was timed by an rppd resistor charging a 0.3 pF MIM capacitor into a long-channel inverter (note Row
force pulse out of its window at the corners). Its width moved with the resistor, the capacitor and the inverter's
threshold, and even inside its 30 to 45 ns window it fired one or two decisions, because the decision latches sample
PUMP at both clock edges, 25 ns apart, and how many edges a pulse covers depends on where the ROW edge lies in the
clock phase. At the crossings (make crossings) the pulse was 46.5 ns at ss, 1.71 V and 85 C and 29.3 ns at ff,
1.89 V and -20 C.

## Cell

All 22 devices are minimum size. clkgen has 322 MOS in place of 302, and the rppd, the MIM and the delay inverter
are gone.

The OAI gate's NMOS stack has rp (ROW or PD) at its foot, below armb and the mismatch in parallel. With the mismatch
at the foot, the inner node z would be left at 0 V under every fall of the mismatch while the cell is disarmed, the
kick of the clock-gate stack nodes (note Clock-gate stack nodes kicked below VSS). As built, z floats only while ROW is
low and the cell armed, when it is charged toward VDDA, and its lowest value in the clkgen bench at tt is -0.04 V
(the bench's deck with the cell's nodes saved, plain ngspice). The PMOS inner node y is kicked to about 2.07 V, 0.27 V
above VDDA, once a row, at the disarm. Over the whole top run at tt (run top-tt below, from its saved nodes) every
node of the cell stays between -0.07 and 2.06 V.

In power-down PD holds rowb low, which the cell takes for a high ROW. It keeps its state and makes no transitions, so
the force can stay high through power-down. EN, low in power-down, keeps it from the decision latches, and PD's
release takes the force down before EN rises.

## Results

The clkgen bench drives four rows with PUMP low, each rising at another phase of CLK:

- a, in the middle of the low phase, for the whole 500 ns,
- b, 1 ns after a falling edge,
- c, 0.5 ns before a rising edge, which is already too late for the decision latch at every corner, so it waits for
  the next edge,
- d, at the falling edge that samples a short PUMP pulse, so the fired decision is PUMP's own and its plate edge
  follows ROW by the clock to plate delay.

The fired decisions are the fine toggles while ROW is high, counted as the total swing of PFA over VDDA (1.020 to
1.052 in every run). All runs are `signoff sim CONFIG clkgen --corner C --samples 0 -j 1`, schematic, with CONFIG
signoff/benlift.toml at tt, ss_cold and ff_hot and crossings/crossings.toml at the crossings.

| Corner | Run | Fired decisions, rows a, b, c, d | ROW to first plate edge, a, b, c, d (ns) | Clock to plate (ns) | Clock path (uA) | Power-down (nA) |
|---|---|---|---|---|---|---|
| tt | clk-tt | 1, 1, 1, 1 | 19.2, 26.5, 27.9, 2.4 | 2.55 | 1.79 | 2.04 |
| ss_cold | clk-ss_cold | 1, 1, 1, 1 | 19.6, 26.9, 28.4, 2.9 | 3.04 | 1.65 | 1.81 |
| ff_hot | clk-ff_hot | 1, 1, 1, 1 | 18.9, 26.2, 27.6, 2.1 | 2.26 | 2.02 | 3.88 |
| ss_hivdd_cold | clkx-ss_hivdd_cold | 1, 1, 1, 1 | 19.2, 26.4, 27.9, 2.4 | 2.52 | 1.85 | 1.96 |
| ff_lovdd_hot | clkx-ff_lovdd_hot | 1, 1, 1, 1 | 19.3, 26.6, 27.9, 2.5 | 2.62 | 1.77 | 3.65 |
| ss_lovdd_hot | clkx-ss_lovdd_hot | 1, 1, 1, 1 | 20.1, 27.5, 28.9, 3.4 | 3.64 | 1.70 | 2.21 |
| ff_hivdd_cold | clkx-ff_hivdd_cold | 1, 1, 1, 1 | 18.6, 25.7, 27.3, 1.8 | 1.80 | 1.95 | 2.00 |
| ss_bcs | clkx-ss_bcs | 1, 1, 1, 1 | 19.5, 26.8, 28.4, 2.8 | 3.00 | 1.58 | 1.81 |
| ff_wcs | clkx-ff_wcs | 1, 1, 1, 1 | 19.0, 26.3, 27.6, 2.2 | 2.30 | 2.10 | 3.88 |

The longest delay from ROW to the first plate edge is one sampling phase plus the force path and the clock to plate
delay, 27.3 to 28.9 ns (row c). The timed pulse started the same way, so the first forced plate edge comes no later
than before. What is gone is the second forced decision when the ROW edge came early in a phase. The clock-path current,
the coarse release and LPUMP are as before (1.80 uA, 722.2 ns and 1021.8 ns at tt).

Scratch sweeps on a deck with the bench's sources (plain ngspice with the corner headers of the runs above, not kept)
moved the ROW edge across both races, at tt, ss_cold and ff_hot in steps of 0.25 to 0.5 ns and at tt again in steps
of 25 to 50 ps around each race. Across the decision latch's sampling point (PUMP low, ROW from 3 ns before a rising
CLK edge to the edge) every row fired exactly one decision, and at tt the delay to the plate edge jumps from 3.4 ns to
27.9 ns between 0.75 and 0.725 ns before the edge. Across the plate toggle of a PUMP decision (ROW 0.25 to 4 ns after
the edge that samples it) a toggle up to about 0.1 ns after the ROW pin's edge at tt counts as before it, and one
decision is forced after it. A later toggle is the one, and none is forced. No row gave two forced decisions or
none.

The pd bench at ff_hot (run pd-ff_hot, `signoff sim signoff/benlift.toml pd --corner ff_hot --samples 0 -j 1`,
schematic) reads 8.08 nA against the 50 nA limit, ROW running with PD high.

The top bench at tt (`signoff sim signoff/benlift.toml top --corner tt --samples 0 -j 1`, the doubler as
extracted) was run on this circuit (run top-tt) and on commit bd0ed75, the circuit before the change (run
base-top-tt, from a clean checkout of that commit):

| Figure | bd0ed75 | clkgen_arm |
|---|---|---|
| Reset node error (mV) | 2.06 | 2.06 |
| Droop (mV) | 35.3 | 35.3 |
| Recovery (ns) | 46.0 | 44.5 |
| Output lower edge (V) | 3.282 | 3.282 |
| Output peak (V) | 3.335 | 3.335 |
| Largest device voltage (V) | 3.494 | 3.493 |
| Lowest node (V) | -0.201 | -0.200 |
| PD release to READY (us) | 2.51 | 2.51 |
| Largest rate of change of the VDDA current, READY to PD's edge (mA/ns) | 1.44 | 3.90 |
| ngspice analysis time, other runs sharing the machine (s) | 273 | 288 |

The bench issues ROW at a comparator firing, 4.8 ns after PUMP rises, so every decision fires from PUMP with or
without the force, and both runs toggle the fine plates at the same five edges after ROW. The row edge comes 1.6 ns
later in the new run, which moves the recovery. The rate of change of the VDDA current is taken between adjacent
timepoints. Its 3.90 mA/ns comes from steps of 0.2 to 0.7 ps at 4.981 and 6.206 us, where the current moves by 1.6
and 2.4 uA. Over steps of at least 10 ps it is 1.53 mA/ns against 1.44, and over 100 ps 1.26 against 1.30 mA/ns.

The clkgen bench runs 2.75 us in place of 2 us and took 204 CPU seconds at tt against 145 s, single runs on this
machine.
