The first comparator used the classic hysteresis load, diode loads with cross-coupled loads at 1.05 to 1.3 times their size, at a 1.7 uA tail. In the comp bench at tt it took 50 to 185 ns to answer a 5 mV overdrive, and the hysteresis came out at 12 to 52 mV referred to VBOOST. Once the latch flips, the losing diode carries no current and its node climbs to VDDA. Coming back means slewing that node with the small input imbalance, and the 0.7 V swing kicked charge through the gate-drain capacitance of the 10 um input device into the 255 kohm tap, which took about 130 ns to recover.

The cross-coupled loads now stay below the diodes, so there is no latch and the load nodes move only tens of millivolts. Hysteresis comes from a separate sink of about 0.03 uA that the output steers onto the winning side's load node. The comp bench now gives 15 to 19 ns and 6.3 to 9.0 mV over the three corners.
