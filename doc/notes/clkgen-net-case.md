# clkgen phase outputs stuck near ground

The first clkgen run left PFA and PFB within 50 mV of ground while the toggle flip-flops switched normally. The phase cell named its mux node `y` and its output port `Y`, and SPICE folds case, so the mux node was shorted to the output and the two buffer inverters formed a latch that the transmission gates fought. The scratch functional run of clkgen (PD, EN, PUMP and ROW sequence at tt) showed it.

The internal nodes are now `mx` and `mxb`. Internal nets in the project's cells avoid names that differ from a port only in case.
