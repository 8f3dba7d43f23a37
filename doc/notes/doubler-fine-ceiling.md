# Fine ceiling too close to the trip at 1.71 V and 85 C

The fine pair's ceiling at 3.4 uA was 3.343 V at ss, 1.71 V, 85 C and 3.334 V at ff, 1.71 V, 85 C (doubler bench,
crossing table, the doubler as extracted at 091228d), only 40 mV over the rising trip. Its last approach to the trip
slows as ln(1 / (ceiling - trip)), so the wake-up at the slow and hot crossing was 4.61 us and reached 5.06 us over
mismatch.

## Cause: both output PMOS conduct backwards at every crossing

A copy of the doubler_short run at ff, 1.71 V, 85 C with no load still settled at 3.350 V, 70 mV under twice VDDA.
The current into VBOOST showed where the charge goes. While the two bottom plates cross, both top plates pass
through about 1.5 VDDA together, 2.0 to 3.1 V. Each output PMOS then has its source at VBOOST (3.35 V) and its gate
on the other top plate at the same 2.5 V, 0.85 V of gate drive, and both pull charge out of VBOOST. The reverse
current peaks near 200 uA for about 2 ns, 0.26 pC a crossing, against 0.13 pC at ss_cold, where the threshold is
higher. With an 8 pF plate that is 30 mV of ceiling. A skew of the plates does not remove it, because it comes from
the time that both plates spend mid-swing: 0.3 ns of lead for the rising plate gained 2 to 4 mV, and 0.3 ns the other
way lost 2 to 6 mV.

## Trials

Each row is a copy of the doubler_short run of the extracted doubler with the fine capacitors or the fine drivers'
widths edited, every plate and well started near the ceiling and run for 3 us (the bench as it stood started 0.2 V
low and read up to 17 mV under the settled value). Ceiling in V at 3.4 uA.

| Fine pair | ss_cold | ss, 1.71 V, 85 C | ff, 1.71 V, 85 C |
|---|---|---|---|
| 8 pF, drivers as drawn | 3.359 | 3.344 | 3.336 |
| 8 pF, no load | 3.372 | 3.360 | 3.350 |
| 12 pF | 3.370 | 3.355 | 3.354 |
| 16 pF | 3.375 | 3.360 | 3.362 |
| 20 pF | | 3.363 | 3.367 |
| 8 pF, drivers twice as wide | 3.375 | 3.364 | 3.355 |
| 8 pF, drivers three times as wide | | 3.370 | 3.362 |
| 12 pF, drivers twice as wide | | 3.375 | 3.371 |
| 16 pF, drivers twice as wide | 3.390 | 3.380 | 3.379 |
| 16 pF, final stage 1.5 times as wide | | 3.365 | 3.366 |

A larger plate dilutes the reverse charge, and faster plate edges shorten it. Capacitance alone gains little
beyond 16 pF, while the edges keep paying. On the clkgen-driven doubler bench, however, the redrawn pair with 12 pF
and twice the driver width read 3.3616 V at ff, 1.71 V, 85 C and 3.3653 V at ss, 1.71 V, 85 C, about 10 mV under the
ideal phases (a copy with clkgen's phase buffers twice as wide read the same). On that bench, 16 pF gave 3.3709 V and
three times the driver width 3.3685 V.

## First attempt: a larger fine pair with faster drivers

The fine pair was redrawn with 12 pF a plate, in four cap_cmim units of 44.75 um, because the kit allows at most
5625 um2 per MIM device, and plate drivers three times their first width, the coarse drivers' size. The output PMOS
and the cross-coupled NMOS were unchanged. It reached the ceiling: 3.3885 V at ss_cold on doubler_short, and 3.3724 V
at ss, 1.71 V, 85 C, 3.3683 V at ff, 1.71 V, 85 C and 3.3814 V at ss with best-case parasitics on the clkgen-driven
doubler bench (3.3424, 3.3343 and 3.3503 V before). Ten mismatch samples at ss, 1.71 V, 85 C woke in 3.51 to 3.86 us.

It was taken back out, because the faster edges raised the fine plate's peak. In the CI of commit 0fabae4, which
carried this pair, the largest device voltage was 3.602 V at ff_hot (3.605 V in a mismatch sample) and 3.611 V at
ss, 1.89 V, -20 C, on MNFB's gate to bulk, over the 3.6 V row. The design went back to the pair of commit 091228d
(8 pF, drivers of their first width), whose fine ceiling is 3.3591 V at ss_cold on doubler_short as it now starts
(commit aa1cfd1) and about 3.344 V at ss, 1.71 V, 85 C.

## Second attempt: a sweep against the plate peak

A scratch plate-peak bench took the extracted doubler with the ideal phases of doubler_short, VBOOST held at the top
bench's highest regulated value through 1 ohm with the 150 pF reservoir, and single decisions after rests, which give
the peak. It read 11 to 22 mV above the top bench, in the same order: 3.517 against 3.495 V for the 8 pF pair and
3.615 against 3.602 V for the first attempt at ff_hot. Each row below is the extracted doubler with the fine cap (cN,
in pF), the drivers scaled as a whole (dK) and the output PMOS width (pW, in um, 21 unless given). Ceiling on
doubler_short as it now starts, peak on the scratch bench, in V.

| Fine pair | ss_cold | ss, 1.71 V, 85 C | Peak, ff_hot | Peak, ss, 1.89 V, -20 C |
|---|---|---|---|---|
| c8-d1 (as it was) | 3.3591 | 3.3441 | 3.5168 | 3.5210 |
| c8-d2 | 3.3735 | 3.3589 | 3.5713 | 3.5789 |
| c12-d1 | 3.3688 | 3.3532 | 3.5278 | 3.5304 |
| c12-d3 (first attempt) | 3.3885 | 3.3757 | 3.6145 | 3.6222 |
| c12-d3-p42 | 3.3769 | 3.3588 | 3.5359 | 3.5427 |
| c16-d2-p35 | 3.3810 | 3.3654 | 3.5339 | 3.5390 |
| c16-d3-p35 | 3.3868 | 3.3722 | 3.5668 | 3.5737 |
| c20-d2-p35 | 3.3846 | 3.3695 | 3.5402 | 3.5443 |
| c20-d3-p38.5 | 3.3891 | 3.3750 | 3.5625 | 3.5693 |

Faster drivers cost the most peak for their ceiling (1.5 times the width gave about 9 mV of ceiling for 32 mV of
peak). A larger cap is cheaper, and a wider output PMOS buys peak back at about 4 mV of ceiling for 35 mV of peak.
Skewing the rising and falling halves of the driver either dropped the ceiling below 3.33 V or raised the peak at
ss, 1.89 V, -20 C to 3.67 V or more, so the driver stays balanced. No pair of 8 to 12 pF met both the ceiling and the
peak.

The larger plate also pulls its top plate further below VSS in the first cycles after the PD release, while VBOOST is
still under VDDA: the 20 pF pair with the 38.5 um PMOS reached -0.447 V on tfa at ff_hot on the top bench. The fine
precharge devices, which clamp the plate at VDDA less a threshold, are therefore 8 um in two fingers in place of
2 um, and the doubler wake bench then reads -0.012 to -0.017 V there.

## Fix

The fine pair has 20 pF a plate, four cap_cmim units of 57.75 um, plate drivers three times their first width, output
PMOS of 38.5 um in five fingers, and precharge devices of 8 um. Its well-to-plate switches are 72 um, so the wells
follow the larger plates (doc/notes/doubler-wells.md). A larger fine step lengthens the ripple period, so the top
bench may run to 16 us, as its third firing after READY came after 12 us at ss, 1.89 V, -20 C. On the top bench
(commit 63c97c2) the wake-up is 2.159, 2.960 and 1.909 us at tt, ss_cold and ff_hot and 3.510 us at ss, 1.71 V,
85 C, and the largest device voltage is 3.551 V at ff_hot. At ss, 1.89 V, -20 C it is 3.604 V, over the 3.6 V limit:
the same pair read 3.563 V there before the drivers' PD switch moved to the plate side (doc/notes/driver-pd-switch.md),
and that difference was not taken apart. The switching PMOS M14 now has its source on VDDA rather than on the node
between the two devices, which may speed the rising plate, and the plate peak rises as the rising plate leads the
falling one (doc/notes/doubler-plate-peak.md).
