# Clock gate of the sequencer in the flow's timing

The sequencer gates its own clock (clock = clk | ready). Synthesis in the stock flow maps the OR to one
sg13g2_nand2b_1, with clk on A_N and the inverse of ready on B. With only the clock on clk in the first constraint
file, OpenSTA timed every register and left the gate unchecked: in a timing session on the first routed database,
`report_checks -to` the gate's B pin found no path and the gating path group was empty. OpenSTA inferred no clock
gating check on this cell. An enable that reaches the gate after clk falls would let the gate pass a second rising
edge, and nothing would have flagged it.

A data check from the fall of clk at A_N to B (`set_data_check -fall_from ... -setup 0`) was tried next. OpenSTA paired
a launch at the rising edge at 50 ns with the fall at 25 ns and reported -26.1 ns, so that form was dropped.

## Fix

The constraint file finds the cell that drives the net clock, takes its input that is not on clk as the enable, and
sets a max delay of half a period less 1 ns (24 ns) to it. It stops with an error when the gate is not one two-input
cell on clk, so a change in synthesis cannot drop the bound silently. OpenSTA warns that the pin is no valid endpoint
and times it as an internal one. In the flow bench at commit 9cfa6b1 the bound has 22.9 ns of slack at the slow
corner and 23.5 ns at the fast one, from the routed database. No hold bound is set, because ready is launched by the
gated clock and changes only after that clock's rise at the gate.
