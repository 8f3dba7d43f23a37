# Row force pulse out of its window at the corners

The force pulse is timed by a resistor charging a 0.3 pF MIM capacitor into a long-channel inverter. With a 39 um rhigh resistor the pulse was 39 ns at tt but about 60 ns at ss_cold and 25 ns at ff_hot, outside the 30 to 45 ns window at both ends, because rhigh moves by +39 % and -34 % over the resistor corners and temperature. A pulse longer than a clock period can fire three decisions, and one shorter than half a period can miss the edge it was meant for.

The resistor is now rppd, 0.5 um by 228 um, which moves by about 9 % over the same corners. The clkgen scratch bench (plain ngspice on benches/clkgen.sp with the corner headers) gives 37.0 ns at tt, 44.9 ns at ss_cold and 30.9 ns at ff_hot. The slow corner sits at the top of the window because the delay inverter trips later at -20 C.

The timed pulse has since been replaced by a force that the fine phase releases after exactly one fired decision (note ROW force counted by the fine phase).
