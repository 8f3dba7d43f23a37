The first rowdrv bench failed its operating point. Gmin and source stepping both failed, and ngspice quietly went on from a transient operating point. The 64 integration nodes of the bench row hang on switches that are off with ROWG low, so they have no DC path. The bench now sets them to 0 V with .ic, which is also the state before a reset, and the operating point converges directly. The same run also showed that the deck parameter vdd cannot be read in a .control block, so the ROW threshold now comes from the VDDA node.
