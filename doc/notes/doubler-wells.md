# Doubler wells and the plate edges

Each output PMOS of the doubler sits in its own n-well (wfa, wfb, wca, wcb), which must stay at or above both its top
plate and VBOOST. With 1/0.5 um bulk switches the wells could not follow the 1 ns plate edges, and on the doubler wake
bench the top plates rose 0.706, 0.646 and 0.702 V above their wells at tt, ss_cold and ff_hot (extracted, `signoff
sim signoff/doubler.toml doubler_wake` at commit fd5dc4e), at the PD release and at the first kick of each plate.

| Device | Size | Purpose |
|---|---|---|
| MWFA1, MWFB1 | 24/0.5 um, 3 fingers | well to top plate, gate on VBOOST |
| MWCA1, MWCB1 | 60/0.5 um, 8 fingers | the same for the coarse pair |
| MW*2 | 0.5/2 um | well to VBOOST, gate on the top plate |
| CW* | cap_cmim 10 by 10 um | well to VBOOST |
| MW*3 | HV NMOS 1/0.6 um | VDDA to the well, gate on pdb |

The well-to-plate switch carries the well up with its plate while VBOOST is still low, which is when the plate edges
are largest. The well-to-VBOOST switch is weak on purpose, and the well capacitor holds the well up as the plate falls,
so each well keeps the peak of its plate over the low phase and the next edge starts from there. With MW*2 at 1/0.5 um
the well was pulled back to VBOOST every cycle, and in an earlier sizing the plate rose 0.42 to 0.44 V above it where
the weak switch gave 0.31 to 0.33 V (schematic, tt and ss_cold).
Below a threshold voltage nothing but the junction moves the well, so MW*3 lifts each well to VDDA less a threshold
from the PD release, together with its plate's precharge.

Two other schemes were simulated and dropped. An NMOS from each plate to its well, gated by the pair's own phase,
pulls the well down at each rising phase while the plate is still below it (0.325 V at ss_cold with 12 um). A second
well-to-plate PMOS gated by the other top plate pulls the well down with its plate, because a driver's falling edge
comes before the other's rising edge (VBOOST 0.51 V over the well at tt).

Holding the wells at VDDA less a threshold in power-down (MW*3 gated by PD) removed every figure at the PD release
(0.233, 0.206, 0.262 V at commit 9d8e6d1), but in power-down the well-to-plate switches, whose gate is the discharged
VBOOST, then lift the plates too, and the output PMOS leak into VBOOST. The doubler alone drew 136 nA from VDDA at
ff_hot, against 5.0 nA before and after the gate was moved to pdb (a scratch transient of 20 us in power-down).

## Results

| Figure (extracted, `signoff run signoff/doubler.toml`, commit bc2c5a9) | tt | ss_cold | ff_hot |
|---|---|---|---|
| doubler_junction (V) | 0.619 | 0.651 | 0.571 |
| The same from 8 ns after the PD release (V) | 0.238 | 0.220 | 0.267 |
| The same with PFB and PCB held low until pumping starts (V) | 0.241 | 0.222 | 0.273 |
| fine_ceiling (V) | 3.4551 | 3.3385 | 3.6500 |
| fine_ceiling before the change (V) | 3.4422 | 3.3425 | 3.6500 |

What is left is the PD release of the bench, which drives PFB and PCB high in power-down as clkgen does today. The
bottom plates bfb and bcb rise at the release and lift tfb and tcb from 0 V within a nanosecond, before any switch
conducts, while tfa and tca follow their refill devices with their bottom plates still floating. The third row is a
scratch copy of the bench with those phases multiplied by a step at 610 ns. The fine ceiling at ss_cold loses 4.1 mV.
The schematic loses 0.5 mV there, so most of the loss is the fine plate's wiring capacitance, 74.5 fF against 63.1 fF.
Of the 11.4 fF added, 4.7 fF is to its own well, between the interleaved plate and well stubs of MWFA1. At tt the
doubler_short bench still drifts by 11 mV over its last 0.2 us, so the two tt figures do not compare.
