# Power-down entry from regulation

The top bench now asserts PD 300 ns after its row pulse has ended and runs on until VBOOST is below 0.1 V. Every
regulation figure (vmin, vmax, bias_ratio's final value, the check that READY is high) closes at that assertion, and
the tail has figures of its own: the discharge time, READY and ROWG at the end, and the lowest node of the macro
after the assertion. The avg bench keeps PD low.

The first runs of the tail found three nodes that PD's edge left floating and drove below VSS.

## Bottom plates

Each plate driver turns off both its PD header (XM13) and its PD footer (XM16) in power-down, so the four bottom
plates float. As the switch discharged VBOOST, the top plates that the cross-coupled NMOS held near VDDA sagged, and
the low bottom plates followed them down through the flying capacitors: bcb reached -0.317 V and bfa -0.276 V about
0.5 us after the assertion (run n1-tt, the schematic doubler, before the fix).

Fix: a PD clamp on each driver's output, XM17 (0.5 um on the 8 pF plates, 1.5 um on the 24 pF plates), holds each
bottom plate at VSS in power-down. By hand it pulls a high plate down in a few hundred nanoseconds (not measured), so the top plate over it falls gently
and the output PMOS drains it into VBOOST, which the switch is discharging anyway. It is off whenever PD is low, so it
adds only its drain junction to the plate in operation.

## Driver footer node

With the clamps, the lowest node in the tail was the node nf between the final NMOS and the PD footer of the drivers
whose plate was high at the assertion (-0.33 V, run x2-tt). There the final NMOS is off, and the footer's gate
(PDB) falls from 1.8 V through the 14 and 42 um footers' overlap capacitance onto the isolated node. XM18
(0.5 and 1 um), gated by PD, holds nf at VSS: PD rises before PDB falls, since PDB comes through the inverter.

## Comparator hysteresis sink

The comparator's hysteresis sink is two 0.3/6 um NMOS in series; when PD pulls their gate (nb) down, the gate
charge of the two 6 um channels drove their midpoint hs to -0.46 V (run x2-tt). XMHR, 0.3/0.45 um, gated by PD,
holds hs at VSS.

## DIVB

The lower taps' capacitors return to VSS (doc/notes/divider-tap-return.md), and DIVB now dips to about -0.2 V for a
few nanoseconds at the assertion at tt and recovers, within the -0.3 V row.

The figures at each corner are in the README, from the top runs named there.
