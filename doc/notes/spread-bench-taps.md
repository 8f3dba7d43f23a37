# No rising trip in the spread bench

Once the lower tap capacitors returned to VSS, the spread bench found no rising trip at tt
(`signoff sim signoff/benlift.toml spread --corner tt --samples 0` at commit bd0ed75), nor in 25 of the 30 mismatch
samples at tt, nor at ss_hivdd_cold, ss_lovdd_hot and ff_wcs among the crossings. PUMP stayed low from PD's release
through the whole rising ramp, while the falling trip was still found. Where a rising trip was found, it came while
the taps were still falling toward their ratio, so the hysteresis read low (2.89 mV at ff_hivdd_cold, against 5.57 mV
on the bench as it is now).

The bench held VBOOST at 3.15 V through power-down. XMDIV is open there, so no current flows in the string and the
operating point puts both taps at VBOOST. While CHB and CLB returned to DIVB, DIVB sat at VBOOST too, and its fall at
PD's release carried the taps to their ratio through the capacitors at once. Returned to VSS, those capacitors hold
3.15 V and can only discharge through the string, with a time constant of about 6.5 us at tt. A run of the same
deck with the taps saved put FBH at 1.57 times its ratio 5 us into the run and 5.8% above it at 20 us. At 30 us the
falling FBH met its ratio, which rises by 1.45 mV/us on the 4 mV/us ramp, at 1.201 V with VBOOST at 3.262 V, and from
there it rose with VBOOST. FBH never came below the comparator's lower threshold, so PUMP never went high and there
was no rising crossing to measure.

The fault is in the bench, not the circuit. In the macro, PD discharges VBOOST through XMDIS in about 1 us, the taps
follow it down through their capacitors, and the divider is released from 0 V. Nothing in the macro leaves the taps
at VBOOST, and nothing pushes the 0.63 mA that the bench's source drove into XMDIS.

The bench now starts with VBOOST at 0 V and PD high, releases PD at 100 ns, raises VBOOST to 3.15 V between 0.2 and
1.2 us and holds it there until 30 us. The 4 mV/us triangle to 3.39 V and back then runs from 30 to 150 us. The
capacitors carry the taps to their ratio during the rise, apart from about 7 mV at FBH that the rppd units' substrate
capacitance leaves behind. That residue decays with a time constant of 6 to 8 us. In a run at ss_hivdd_cold with
VBOOST held after the rise, FBH is within 0.2 mV of its settled value at 30 us and settled by 60 us, which is ahead of
the earliest rising trip of the mismatch run (3.288 V, at 64 us). At that corner the taps lag the triangle by about
0.09 mV at FBH, so the rising trip reads about 0.25 mV high and the falling trip about 0.25 mV low, referred to
VBOOST.

## Results

The bench at commit bb171f6, schematic netlists, one run each at its nominal sample:

| Corner | Rising trip (V) | Falling trip (V) | Hysteresis (mV) |
|---|---|---|---|
| tt | 3.3025 | 3.2957 | 6.84 |
| ss_hivdd_cold | 3.3023 | 3.2966 | 5.70 |
| ff_lovdd_hot | 3.3028 | 3.2943 | 8.43 |
| ss_lovdd_hot | 3.3029 | 3.2943 | 8.59 |
| ff_hivdd_cold | 3.3022 | 3.2966 | 5.57 |
| ss_bcs | 3.3018 | 3.2958 | 6.09 |
| ff_wcs | 3.3034 | 3.2954 | 8.03 |

The crossings come from `signoff sim crossings/crossings.toml spread --corner CORNER --samples 0`. `make spread` at
the same commit found both trips in every one of the 30 samples at tt, ss_cold and ff_hot (doc/regulation-spread.md).
