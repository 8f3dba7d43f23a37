# Fine top plate above 3.6 V in regulation

In regulation at ff_hot the fine top plate rose to 3.609 V while VBOOST sat near 3.31 V (top bench, CI of commit
b5faadb, the doubler as extracted). The plate heads for twice VDDA, 3.78 V at 1.89 V, when its bottom plate rises,
and the output PMOS drains it into VBOOST with a time constant of about 10 ns, much slower than the 1 ns plate edge.
The plate is the gate of the other half's cross-coupled NMOS, so its peak appears from gate to bulk there, and the
largest-device-voltage row (at most 3.6 V) failed on MNFB.

The output PMOS of each fine half (MPFA, MPFB) is now 12 um in two fingers, up from 8 um in one. A scratch bench
(both fine halves with their drivers, the schematic sizes, 53 fF on each top plate for the extracted wiring, VBOOST
held at 3.34 V, one fired decision every 100 ns) gave the plate peak at ff_hot and the reverse charge per transfer at
ss_cold for four widths.

| MPFA, MPFB | Plate peak at ff_hot (V) | Reverse charge per transfer at ss_cold (fC) |
|---|---|---|
| 8 um | 3.614 | 87 |
| 12 um | 3.572 | 124 |
| 16 um | 3.540 | 159 |
| 24 um | 3.497 | |

The reverse charge grows with the width because the wider PMOS conducts backwards for longer at each crossing, so
the smallest width that leaves margin to 3.6 V was taken. The doubler bench at ss_cold (clkgen driving the pair,
`signoff sim signoff/benlift.toml doubler --corner ss_cold`, the doubler as extracted) reads 24.5 fC of reverse
charge per crossing and a 3.3655 V ceiling before the change (commit bd0ed75), 37.6 fC and 3.3631 V after it
(run d11-dbl-ss_cold), and 38.1 fC and 3.3619 V with the precharge added as well (run d10-dbl-ss_cold).

The wider PMOS also loads the other top plate with more gate capacitance, and at wake-up the fine top plates then
fell to -0.356 V at ff_hot (top bench, run d11-top-ff_hot), below the lowest-node row. The precharge of the top plates
(doc/notes/doubler-precharge.md) removes that. With both changes the top bench reads a largest device voltage of
3.463 V at tt and 3.558 V at ff_hot (runs d10-top-tt and d10-top-ff_hot, the doubler as extracted).

The runs named here are `signoff sim signoff/benlift.toml BENCH --corner CORNER --samples 0 --out build/runs/NAME`.
Those named d11 ran on the working tree with the wider PMOS alone, before the precharge, and those named d10 at
commit 37528cc, which has both.
