# False unknown outputs in the sequencer testbench

The first testbench counted seven unknown outputs although en and ready printed as 0 at the same instants. Two causes overlapped. Icarus 13 returned true for `$isunknown({en, ready})` on known values, and rst_n was declared with an initial value of 0, which gives no negative edge, so the flip-flops stayed unknown until the first scenario.

The check now reduces the outputs with an exclusive or and compares the result with x, and rst_n starts high and falls at 1 ns. The run that showed it was `make logic-test`, which printed x_outputs = 7 before the fix and 0 after.
