# ROW pulse network recharged in power-down

The pd bench took its current between 2 and 3 us, where no ROW edge falls. clkgen's force-pulse network (an
inverter on ROW into an rppd and about 0.3 pF) was recharged from VDDA at every ROW fall whatever PD was, about
0.5 pC a row, so the current over one whole row period at ff_hot read 56.4 nA against the 50 nA limit.

The inverter on ROW is now a NOR of ROW and PD, so PD holds the network discharged, as the NAND with PDB stops CLK.
The pd bench integrates both supplies over one whole row period (2 to 14.8 us) with a ROW pulse inside it. With the
gate, `signoff sim signoff/benlift.toml pd --corner ff_hot --samples 0` reads 7.06 nA (schematic). The clkgen bench
at tt still reads a force pulse of 36.96 ns.
