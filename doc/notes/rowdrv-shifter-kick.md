# Row driver shifter nodes below VSS at the ROW edges

The row driver shifts ROW from VDDA to VBOOST in a cross-coupled stage. The input NMOS (MLN1 on xb, MLN2 on x) pull
one shifter node down, the cross-coupled PMOS (MLP1, MLP2) pull the other up to VBOOST, and xb drives the inverter
chain to ROWG. In the first cut each shifter node went to about -0.65 V at one ROW edge (xb at the falling edge,
x less deeply at the rising edge). MLP1 and the first chain PMOS then had VBOOST plus 0.65 V across them, 3.95 V in
the rowdrv bench and 3.97 V in the top bench, above the 3.6 V rail ceiling and the 3.3 V rating of the HV devices.
The node was held only by the forward-biased drain junction of the input NMOS, which injects into the substrate.

## Cause

The waveforms of the rowdrv bench at tt show the sequence at the ROW falling edge. `in` falls first, which turns off
MLN1 and leaves xb undriven at 0 V, and the fall of `in` through the gate-drain capacitance of the 2 um MLN1 takes
xb to -0.17 V. One inverter delay later `inb` rises, MLN2 pulls x from VBOOST to 0 V in about 0.4 ns, and xb is
still at 0 V with nothing holding it. MLP2, whose gate is xb, was conducting with its drain at x, and its gate was
the largest capacitance on xb (0.5/2 um, chosen long to keep the pull-up weak). Half of that channel capacitance sits
between xb and x, so the 3.3 V fall of x pushed xb down until the junction clamped it at -0.65 V. The rising edge is
the mirror case on x, with the fall of xb coupled through MLP1, and stopped at -0.28 V because `inb` still held x
for part of the fall.

## Fix

Two changes in `xschem/rowdrv.sch`:

- MLP1 and MLP2 are 0.3/0.6 um instead of 0.5/2 um. The gate area, and with it the coupling from the opposite node,
  is five times smaller. The pull-up is about twice as strong, and MLN1 and MLN2 still overpower it at ss_cold.
- MKN1 and MKN2 (0.5/0.6 um) are cross-coupled NMOS keepers. MKN1 holds xb at VSS while x is high and releases it
  only once x has fallen below its threshold, so the node is driven during most of the fall of x. MKN2 does the same
  for x. Neither fights the switching, because each keeper is off whenever the cross-coupled PMOS on its node is on.
  Their gates see VBOOST, so L is 0.6 um.

Either change alone was not enough in the rowdrv bench at tt. The keepers alone left -0.31 V (0.5 um) or -0.26 V
(1 um), because the last few hundred millivolts of the fall still couple through the large PMOS gate. The smaller
PMOS alone left -0.36 V.

## Results

The rowdrv bench prints `vdev_max_v`, the largest voltage between any two terminals of any device of the row driver,
and `vnode_min_v`, the lowest of its nodes, over the whole run. The target is at most 3.6 V and no node below
-0.3 V. VBOOST is held at 3.3 V in this bench.

Runs: `signoff sim signoff/benlift.toml rowdrv --corner CORNER --samples 0 -j 1`, schematic netlists. Before is the
row driver of commit efc201e with the bench of commit 5f397ee less its two lines for the new keepers, and after is
commit 5f397ee.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| vdev_max_v (V) | 3.949 | 3.386 | 3.951 | 3.363 | 3.947 | 3.410 |
| vnode_min_v (V) | -0.649 | -0.086 | -0.651 | -0.063 | -0.647 | -0.110 |
| ROW to far-end ROWG at 90%, rise_ns (ns) | 4.60 | 4.61 | 5.42 | 5.43 | 4.14 | 4.14 |
| ROW to far-end ROWG at 10%, fall_ns (ns) | 4.73 | 4.10 | 4.98 | 4.39 | 4.67 | 3.97 |
| charge from VBOOST, q_pc (pC) | 3.90 | 3.88 | 4.22 | 4.20 | 3.59 | 3.56 |
| shifter crowbar, q_shift_pc (pC) | 0.090 | 0.073 | 0.089 | 0.072 | 0.091 | 0.074 |

The far-end rise stays well inside 20 ns. PD still forces ROWG low through MPDG and the NOR at the input, which the
change does not touch. The top bench's `vdev_max_v` covers the doubler and the power-down switch as well, so it does
not fall to these figures while the doubler's own stress stands open.
