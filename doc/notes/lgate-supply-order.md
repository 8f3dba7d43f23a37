# Sequencer reset with the logic supply arriving late

lgate released RSTN about 150 ns after PD fell, timed by an RC that starts discharged, whatever VDDL was doing. Its
header passes VDDL to VDDLS, and lsdn builds the sequencer's rst_n (RSTNL) from RST on VDDLS. When VDDL arrived after
the release, RST was already low, so RSTNL followed VDDLS up and the sequencer's flip-flops powered up with no reset
asserted. A run that starts every node at 0 V brings them up cleared by chance, while in silicon their state is
arbitrary and READY or EN can come up at once. An .ic on a flip-flop cannot stand in for that, because the node is
lost while its cell is unpowered.

The wake_late bench shows the case. VDDA ramps with PD high as in the wake bench and PD is released at 0.2 us, but
VDDL stays at 0 V until 1.2 us and reaches its level at 1.25 us. Pump decisions are fired until just after the clock
edge at 2.51 us, 0.55 to 0.8 us after EN, and skipped from then on. PD is asserted again at 3.7 us. On the unchanged
lgate at tt, RSTN was released 0.165 us after PD fell and RSTNL stood at 1.076 V with VDDLS at 1.080 V. EN also rose to
1.79 V as VDDL arrived and fell again before its true edge, even with every node starting at 0 V.

## Fix

A skewed HV inverter on VDDA senses VDDLS. Its NMOS is 1/0.45 um and its PMOS 0.3/4 um, so it trips near the NMOS
threshold, at 0.50 to 0.70 V of VDDLS over the corners and the crossings of the specification's ranges. Its output
(vddls_low) is high while VDDLS is below the trip. It drives an NMOS that holds the release capacitor discharged and
a PMOS in series with the RC's charging path, so the RC starts only once VDDLS is up, and RSTN is released 0.13 to
0.20 us after VDDLS passes 90% of VDDL. Until then RST stays at VDDA and RSTNL stays low from the first millivolts of
VDDLS.

In power-down VDDLS is at 0 V, so the inverter's NMOS is off and it draws only leakage. With VDDLS up its PMOS sees
only VDDL - VDDA on its gate, and the long device keeps that current below 0.1 uA (a scratch DC sweep of the two
devices alone: 2.5 nA at tt, 11 nA at ff_hot, 92 nA at ff, 1.89 V, VDDL 1.08 V, 85 C). In the normal supply order the
release comes later by the time VDDLS takes to reach the trip (11 ns at tt in a scratch transient of lgate and lsdn
alone, against the unchanged cell).

## Results

| Figure | Limit | Before, tt | Before, ff_hot | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| RSTNL over VDDLS when VDDLS passes 90% of VDDL | at most 0.1 | 0.996 | 0.999 | 0.0007 | 0.0004 | 0.0003 |
| READY's rise after the 11th clock edge from the first skip (ns) | at least 0 | 2.06 | 1.48 | 2.06 | 3.60 | 1.48 |
| READY's largest excursion before its edge (V) | within 0.2 | 0.062 | 0.043 | 0.057 | 0.072 | 0.043 |
| EN's largest value before its edge (V) | at most 0.2 | 1.79 | 0.030 | 0.034 | 0.037 | 0.030 |
| PD release to RSTN (us) | | 0.165 | 0.137 | 1.216 | 1.266 | 1.178 |
| PD release to EN (us) | | 1.512 | 1.511 | 1.712 | 1.763 | 1.661 |
| PD release to READY (us) | | 2.862 | 2.862 | 2.862 | 2.864 | 2.862 |

The sequencer takes the skip at the first clock edge after it, needs two more edges for its synchroniser and the
state change and then eight counting edges, so READY can rise no earlier than the 11th rising clock edge after the
skip. A READY that came one cycle early would read about -48 ns. The rows wake_late_rstnl, wake_late_order,
wake_late_ramp and wake_late_en hold these figures at every corner.

The wake bench, with both supplies up before the release, still meets its rows after the change: READY 1.362 us after
the release, RSTN 176 ns after it, and READY's excursion 0.052 V at tt. The pd bench reads 8.42 nA at ff_hot against
the specification's 50 nA, and 7.96 nA on the unchanged lgate. lgate alone in power-down draws only 20 pA more at
ff_hot (a scratch transient of the cell over the same 12.8 us), so the rest of the difference is not the new devices'
leakage. It was not traced further.

The release still waits only for the trip, not for VDDL's full level. With the 50 ns ramp of the bench VDDLS is at its
level long before RSTN rises, but a VDDL that takes longer than the RC's delay to climb from the trip to its level
would release the sequencer below that level. No slower ramp was run.

The design review saw a run of this case stop at ff_hot 6.6 ns after PD was asserted again, with "trouble with node
vdda". wake_late ran to its end at ff_hot on both the unchanged and the mended lgate, and so did a scratch copy of the
wake bench with only VDDL's ramp, PD's second edge and the end of the run moved as the review describes, on the
unchanged lgate. No stop was there to take apart, and the bench's supplies keep the wake bench's 2 ohm with no
capacitance.

## Runs

Every run is `signoff sim signoff/benlift.toml BENCH --corner CORNER --samples 0`, on the leaf cells' schematics
(the pd bench has the doubler as extracted). The
columns headed "Before" and the pd figure on the unchanged lgate ran at commit 2f338e5. The ss_cold and ff_hot
columns, the wake bench at tt and the pd bench at ff_hot ran at commit b51bedd, which changes lgate alone, and the tt
column at commit 4e18e08, which adds only the row on EN.
