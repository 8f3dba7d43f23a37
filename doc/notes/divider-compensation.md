The divider was first compensated with a capacitor across each segment, in the inverse ratio of the segment's resistance (0.2, 6.8 and 0.34 pF). In an AC run from VBOOST with the comparator on the taps, the tap ratio fell to 0.78 of its DC value near 4 MHz and was still at 0.90 at 40 MHz. The cause is the substrate capacitance of the rppd units, about 2 fF each, which is spread along the string where the segment capacitors cannot reach it. Making the segment capacitors 2.5 times larger only raised the dip to 0.90, with 17 pF across the middle unit.

Each tap now has its own pair of capacitors, one to VBOOST and one to DIVB, split in the tap's resistive ratio at 30 fF per unit (21:34 for FBL and 20:35 for FBH, 3.3 pF in all). Both taps then hold their ratio at every frequency with no capacitor across the middle unit. The same run gives at least 0.953 of the DC ratio over all frequencies and corners, and 0.97 at 40 MHz.
