# Divider foot across power-down

The divider's foot switch XMDIV is now driven by a NAND of PD and a VBOOST sense inverter (pdsw, XMSP and XMSN on
VDDA with VBOOST at their gates). The foot stays closed while PD is high and VBOOST is above 0.80 to 0.86 V (a scratch DC sweep of pdsw at tt, ss and ff, -20 and 85 C), and opens
only once the discharge switch has taken VBOOST below that. In steady power-down the divider is open, as before. A
short power-down leaves it closed, so the taps follow VBOOST down and up at their ratio.

## Failure

PD used to open the foot at once. With VBOOST still charged, DIVB floated up and the taps drifted toward VBOOST
through the upper string, so FBH/VBOOST left the 4/11 ratio within a few hundred nanoseconds. After the release the
taps came back with the divider's time constant of several microseconds, and the loop regulated low in that time.

The cycle bench (below) on the unchanged pdsw, commit 1e0e4e6's bench on the circuit of aec6eba (`signoff sim
signoff/benlift.toml cycle`, schematic cells with the extracted doubler):

| Figure | Limit | tt | ff_hot |
|---|---|---|---|
| READY against the level held before a 300 ns PD (%) | at most 2 | 1.87 | 2.01 |
| READY against the level after a PD released 0.5 us after the foot opened (%) | at most 2 | 1.85 | 2.26 |
| Lowest output over 2 us after READY, row included, after that PD (V) | at least 3.2 | 3.194 | 3.193 |
| FBH / VBOOST at the end of the run | 0.3636 | 0.3714 | 0.3714 |

In the unchanged circuit the foot opens as PD rises, so the second power-down was released 0.5 us after PD's edge,
with VBOOST still at 0.8 to 1.1 V.

## Why the threshold is safe

Once the foot is open, the taps still follow fast changes of VBOOST through the compensation capacitors, whose ratio
matches the resistors'. When the foot opens at about 0.8 V, the switch takes VBOOST the rest of the way to 0 V within
a few hundred nanoseconds, and the taps go down with it at their ratio. Only the slow drift of FBH toward VBOOST
remains, and VBOOST is then near 0 V. The worst release is therefore shortly after the foot opens, which the cycle
bench takes 0.5 us after that instant as read from the same run. FBH was 17 to 19 mV there, with VBOOST at 14 to
26 mV.

## Cycle bench

`benches/cycle.sp` wakes the macro from cold, holds it in regulation for 1 us, asserts PD for 300 ns and releases it.
After the second READY it issues a row 1 us later and asserts PD again 2 us after READY, holding it until the foot
opens and releasing it 0.5 us later. After the third READY it issues a row and ends 2.1 us later. Its rows are the
wake-up time and the READY level for each release, and the lowest output over the 2 us after each READY. A start from
a regulated state set by `.ic` was not used: the phase flip-flops of clkgen and the four top plates would have to be
set consistently with it, and a wrong guess drains VBOOST through the doubler.

With the fix, commit 1e0e4e6 (same command, schematic cells with the extracted doubler):

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| PD release to READY after the 300 ns PD (us) | at most 5 | 1.89 | 2.74 | 1.69 |
| PD release to READY after the full discharge (us) | at most 5 | 2.38 | 3.42 | 1.95 |
| READY against the level, 300 ns PD (%) | at most 2 | 0.06 | 0.22 | 0.04 |
| READY against the level, full discharge (%) | at most 2 | 0.36 | 0.30 | 0.39 |
| Lowest output after READY, 300 ns PD (V) | at least 3.2 | 3.295 | 3.282 | 3.281 |
| Lowest output after READY, full discharge (V) | at least 3.2 | 3.281 | 3.275 | 3.290 |
| FBH / VBOOST at the end of the run | 0.3636 | 0.3636 | 0.3636 | 0.3636 |
| CPU of the run (s) | | 597 | 833 | 476 |

The pd bench now enters power-down from a charged VBOOST with its taps at their ratio, so its current is that of the
state the foot leaves.
