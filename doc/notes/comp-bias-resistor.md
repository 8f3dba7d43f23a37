The constant-gm bias first used rhigh. Its resistance moves from 259 kohm at tt to 361 kohm at ss_cold and 170 kohm at ff_hot, and the weak-inversion loop current also scales with absolute temperature. Together they cut the comparator current at ss_cold to 57% of tt, and that corner missed the 20 ns delay. A single-resistor check at the three corners showed the spread.

The loop resistor is now a string of the divider's rppd units (20 in series, 400 kohm), which move by about 9% over the corners. The comparator current at ss_cold is now 76% of tt.
