# Comparator delay over mismatch at the slow crossing

The comparator's delay for 5 mV at FB is budgeted at 20 ns. At ss_cold over mismatch it was 18 to 19.6 ns, and at
the crossing of the ss corner with VDDA at 1.89 V and -20 C it was 19.2 ns without mismatch and 16.2 to 22.3 ns over
ten mismatch samples (`signoff sim crossings/crossings.toml comp --corner ss_hivdd_cold --samples 10`, commit
4723608). The delay is set by the tail and load currents, which the weak-inversion bias loop makes inversely
proportional to its rppd string.

The string is now 16 of the divider's rppd units in place of 20 (320 kohm), so every bias current is 1.25 times
larger. The same ten samples give 14.1 to 18.0 ns (commit b4c8a13 with the change in the working tree), and the comp
bench at tt gives 13.9 ns at 9.0 uA for the whole comparator. The hysteresis stays at 7.2 to 7.8 mV referred to
VBOOST at that crossing, because the hysteresis sink is a copy of the same bias.
