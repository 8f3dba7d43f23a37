# Reverse charge from a skewed plate crossing

The fine pair lost charge from VBOOST at every crossing whenever the falling bottom plate moved before the rising one. The falling top plate then drops below VBOOST while the opposite top plate, which gates its output PMOS, is still at VDDA, so the PMOS conducts backwards at full gate drive. There were two sources of skew.

The first was the break-before-make loop of the plate driver. Its NOR pulled the NMOS gate down through 1 um devices and its sense inverters were minimum size, so a rising plate started about 0.35 ns after a falling one. With ideal plate inputs at ss_cold this cost 136 fC per crossing (17 mV of ceiling). Widening the NOR pull-down to the NAND's width and the sense inverters to 2 um / 1 um matched the two delays to within 50 ps at tt and ss_cold, and the reverse charge fell to 19 fC.

The second was the toggle flip-flop, whose QB came from an inverter after Q, so PFB lagged PFA by one gate whenever the mux passed the flip-flop outputs straight through. The first run of the doubler bench at tt (clkgen driving the pair) measured 86 fC per crossing, 10.8 mV of ceiling. The flip-flop now has a dual-rail slave, a NOR-latched Q and a NAND-latched QB fed from the two master rails through their own transmission gates, so both outputs switch on the same clock edge.
