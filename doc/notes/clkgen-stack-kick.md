# Clock-gate stack nodes kicked below VSS

Once the top bench saved every node of the macro, its lowest node was inside clkgen's clock gates: the inner nodes of
the NMOS stacks of the gates that combine the clock with the latched decisions (x12, x14: NAND2 of the clock and
qr or qf; x16, x18: NAND3 of the clock, qr or qf and coarse) reached -0.30 V at tt and -0.35 V at ss_cold, at or
below the -0.3 V row (runs y3-tt and y3-ss_cold of doc/notes/bench-trtol.md).

## Cause

An inner node of an NMOS stack floats whenever the devices on both sides of it are off. If it is left at 0 V and
then the gate of one of those devices falls, the gate's overlap and channel charge take the node down with it. The
node has only the junctions of two 0.3 um devices, so one 1.8 V gate edge moves it by about a third of a volt, and
it stays there until a device turns on again. In the first cut the clock was the top input: the clock fell first and
left the node below it at 0 V, and the latched decision fell about 1 ns later.

## Attempts

All runs are `signoff sim signoff/benlift.toml top --corner C --samples 0 -j 1` on the working tree of the day,
with the doubler as extracted. The figure is the lowest node of the macro (vnode_min_v).

1. The clock moved to the bottom of each stack and coarse to the top of the NAND3 (runs z-tt, z-ff_hot): -0.58 V
   at tt and -0.55 V at ff_hot, and ss_cold stopped on a timestep too small at 4.36 us. With coarse low (the coarse
   pair idle) the top device is off for microseconds, and each clock fall dumped the charge of two gates onto the
   two inner nodes left at 0 V below it.
2. The clock in the middle, the decision on top and coarse at the bottom (runs v-tt, v-ss_cold, v-ff_hot): -0.57,
   -0.61 and -0.52 V, the same event with coarse at the bottom.
3. coarse taken out of the stacks: x16 and x18 became NAND2 of the clock (top) and an enable, the AND of the latched
   decision and coarse from a NAND2 and an inverter (x40 to x43); x12 and x14 back in the first cut's order (runs
   u-tt, u-ff_hot): -0.31 V at tt (x18's inner node, when the enable falls while the clock is low) and -0.27 V at
   ff_hot.
4. As 3, with a PMOS gate capacitor (1/1 um, source, drain and bulk on VDDA) on the inner node of every NAND2 of
   clkgen. Its channel is inverted while the node is low, which is when a kick can take the node below VSS, so the
   same gate charge moves the node several times less. Results below.

## Results

Attempt 4 (runs k-tt, k-ss_cold, k-ff_hot, the circuit of commit fc37be6) gave a lowest node of -0.201 V at tt,
-0.264 V at ss_cold and -0.241 V at ff_hot, and none of them is in clkgen any more at tt (DIVB at PD's assertion
there). The CI runs give the same figures at the three corners and -0.283 V at worst over the mismatch samples that
finish (README). The top bench prints the figure as vnode_min_v, with the row lowest_node (not below -0.3 V).
