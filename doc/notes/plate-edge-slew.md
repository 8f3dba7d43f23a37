# Plate edges and the VDDA current

The design review's table said that the plates switch in 4 to 5 ns, but the first cut's drivers switched them in
about 0.2 ns. Each final stage (XM14, XM15) was driven by pre-drivers strong enough to turn it fully on within a
fraction of a nanosecond, so each plate edge drew its whole charge from VDDA in a burst: in a scratch run of the
doubler at ff_hot with VBOOST held at 3.31 V by an ideal source and both pairs pumping (0.05 ns step cap, not kept),
the plates switched in 0.24 ns (rise) and 0.21 ns (fall), the VDDA current peaked at 3.22 mA and changed at up to
+11 and -15 mA/ns.

## Choice of edge

VDDA is shared with the column reset bus. With about 1 nH of bond wire and package in the VDDA path, a rate of change
of 10 mA/ns gives 10 mV across it, half of the 20 mV reset error that the columns may take. The plate edges are
therefore set to about 1 ns, which keeps the rate of change of the pump current under 10 mA/ns at every corner.

## Fix

The pre-drivers turn the final stage on slowly and off quickly, so the break-before-make of the driver is kept:

- drvf: the NAND's pull-down stack XM3, XM4 from 2 um to 0.3 um and the NOR's pull-up stack XM5, XM6 from 5 um to
  0.6 um, so that the final PMOS and NMOS gates move in about 1 ns; the NAND pull-up and NOR pull-down (which turn
  the final devices off) are unchanged.
- drvc: the same stacks from 6 um to 0.9 um and from 15 um (two fingers) to 1.8 um, for the 24 pF plates.

The same scratch run then gave edges of 0.83 ns and 0.94 ns, a VDDA peak of 1.75 mA and a rate of change of +4.6 and
-6.7 mA/ns, for 6% less output current (356 against 380 uA at the ceiling).

## Results

The top bench prints the peak VDDA current and its largest rate of change from PD release until PD is asserted again
(`vdda_peak_ma`, `vdda_slew_ma_ns`) and the same from READY until PD's edge (`vdda_peak_ready_ma`,
`vdda_slew_ready_ma_ns`); the last has the row vdda_slew (at most 10 mA/ns). The README gives them at each corner.

The figure over the whole on-time is larger, 17 to 23 mA/ns, and it is not the plates: it is PD's release, whose
edge reaches the gates of the four drivers' PD headers (XM13, 320 um of PMOS together) directly and charges their
source nodes at once. It happens before READY, while no column resets. It is noted, not changed.
