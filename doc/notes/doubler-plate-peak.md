# Fine top plate above 3.6 V in regulation

In regulation at ff_hot the fine top plate rose to 3.609 V while VBOOST sat near 3.31 V (top bench, CI of commit
b5faadb, the doubler as extracted). The plate heads for twice VDDA, 3.78 V at 1.89 V, when its bottom plate rises,
and the output PMOS drains it into VBOOST. The plate is the gate of the other half's cross-coupled NMOS, so its peak
appears from gate to bulk there, and the largest-device-voltage row (at most 3.6 V) failed on MNFB.

## First attempt: a wider output PMOS

A scratch bench (both fine halves with their schematic drivers, 53 fF on each top plate for the extracted wiring,
VBOOST held at 3.34 V, one fired decision every 100 ns) gave the plate peak at ff_hot and the reverse charge per
transfer at ss_cold for four widths of MPFA and MPFB.

| MPFA, MPFB | Plate peak at ff_hot (V) | Reverse charge per transfer at ss_cold (fC) |
|---|---|---|
| 8 um | 3.614 | 87 |
| 12 um | 3.572 | 124 |
| 16 um | 3.540 | 159 |
| 24 um | 3.497 | |

With 12 um in two fingers the top bench read 3.558 V at ff_hot (run d10-top-ff_hot). At the crossing of the ss corner
with VDDA at 1.89 V and -20 C, however, the plate still reached 3.631 V, and 21 um brought it only to 3.615 V
(`signoff sim crossings/crossings.toml top --corner ss_hivdd_cold`).

## Cause: the rising plate led the falling one

At that crossing the rising bottom plate passed half of VDDA 0.58 to 0.64 ns before the falling one, although PFA and
PFB switched within 0.1 ns of each other. The falling top plate is the gate of the rising half's output PMOS, so that
PMOS stayed off while its plate rose, and the plate went most of the way to twice VDDA before it could drain. The
skew comes from the extracted driver: the slow pull-up of the final NMOS gate (M5, M6, 0.6 um) carries the wiring of
the ng track, and the fall of the plate waits for it. The schematic drivers on ideal inputs showed 0.09 ns the other
way, which is why the first scratch bench did not see it.

A second scratch bench took the extracted doubler (build/extracted/doubler_nf.spice, with the widths of M5 and M6 of
both fine drivers edited), 0.3 ns input edges, VBOOST held, and one fired decision after 2.5 us of rest, as in
regulation at light load. Skew is the rise at half VDDA less the fall.

| M5, M6 | Corner | Skew (ns) | Plate peak (V) | Reverse charge per transfer (fC) |
|---|---|---|---|---|
| 0.6 um | ss, 1.89 V, -20 C | -0.61 | 3.608 | 2 |
| 0.75 um | ss, 1.89 V, -20 C | -0.26 | 3.502 | 32 |
| 0.8 um | ss, 1.89 V, -20 C | -0.14 | 3.502 | 58 |
| 0.9 um | ss, 1.89 V, -20 C | 0.05 | 3.503 | 128 |
| 1.2 um | ss, 1.89 V, -20 C | 0.29 | 3.508 | 347 |
| 0.6 um | ss_cold | -0.70 | 3.339 | 17 |
| 0.8 um | ss_cold | -0.23 | 3.343 | 124 |
| 0.6 um | ff_hot | -0.33 | 3.513 | 47 |
| 0.8 um | ff_hot | -0.01 | 3.513 | 185 |

Once the rise leads by less than about 0.3 ns the peak stops falling, while the reverse charge grows as soon as the
fall leads, so M5 and M6 are now 0.75 um, and MPFA and MPFB stay at 21 um in three fingers for margin at ff_hot. The
top bench now reads 3.506 V at ss, 1.89 V, -20 C (the crossing run above), 3.495 V at ff_hot and 3.375 V at ss_cold
(runs e22-top-ff_hot and e22-top-ss_cold). The doubler bench at ss_cold (clkgen driving the pair) read 24.5 fC of
reverse charge per crossing and a 3.3655 V ceiling before any change (commit bd0ed75) and 58.1 fC and 3.3557 V with
21 um and the 0.6 um pull-up, and 143 fC and 3.3583 V with the 0.75 um pull-up as well (run e22-dbl-ss_cold):
the reverse charge counted at every crossing grows, but the ceiling, which is what the wake-up rests on, does not fall.

The wider PMOS also loads the other top plate with more gate capacitance, and at wake-up the fine top plates fell to
-0.356 V at ff_hot (top bench, run d11-top-ff_hot), below the lowest-node row. The precharge of the top plates
(doc/notes/doubler-precharge.md) removes that.

The runs named here are `signoff sim signoff/benlift.toml BENCH --corner CORNER --samples 0 --out build/runs/NAME`.
Those named d11 ran on the working tree with the 12 um PMOS alone, those named d10 at commit 37528cc (12 um and the
precharge), and those named e22 at commit 38291eb (21 um, the 0.75 um pull-up and the precharge).

With the drivers three times wider and the PD switch moved to the plate side, the skew grew back to 0.39 ns and the
peak to 3.604 V at ss, 1.89 V, -20 C. M5 and M6 of the fine driver are now 2.55 um (doc/notes/driver-pd-switch.md).
