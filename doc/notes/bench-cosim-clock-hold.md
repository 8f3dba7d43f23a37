# Stalls in regulation from the co-simulated sequencer's clock

One or two long runs of each CI run stopped on a timestep too small in regulation, after READY, with no node named
as the cause (doc/notes/bench-trtol.md). Which run stopped moved with the truncation tolerance. Two stalled runs were
taken apart by hand, each a copy of its run folder rerun with one change (`ngspice -b run.sp` with the run's
`.spiceinit`):

- the ss_cold mismatch sample 3 of the CI run of commit bd0ed75 (stopped at 5.1885 us)
- the ss_cold top run at commit 37528cc, the doubler with the precharge (stopped at 5.1471 us)

Both stop on the second comparator firing after READY, while PUMP rises through about 0.8 V, and in both the step
falls to the minimum step and Newton fails there too (the printed step is that minimum over 8). Neither the bench's
own bridge on PUMP (moved to EN), a larger iteration limit (itl4 40 and 100) nor maxord 2 changed the instant.

The sequencer's gate netlist holds its clock high once READY is set (clock = clk | ready), so from READY on it ignores
CLK. Its co-simulation still took every CLK edge through the input bridge as an event, and d_cosim cannot step the
co-simulator back when ngspice rejects a step. With the sequencer's clock input held at 0 V from 4.5 us on (a
scratch B source), the second stalled run took exactly the same time points up to 4.507 us and then went through the
stall instant to the end of the window. Other changes also went through it (no KLU, a lower truncation tolerance), but
they change every step from the start, so they show only that the stall depends on the step sequence.

The wrapper now feeds the bridge with CLKL plus READYI. While READY is low that is CLKL itself, and once READY is set
the bridge sees a clock held high, which is what the logic does with it anyway, so the sequencer's behaviour is
unchanged. With that change both stalled runs finish: the copy of the ss_cold sample 3 run of commit bd0ed75 goes
past 5.6 us, and the ss_cold top run at commit 0115741 gives every figure (`signoff sim signoff/benlift.toml top --corner
ss_cold --samples 0`, 390 s of analysis on a loaded machine). The cause inside ngspice (which device or event fails Newton at the minimum step)
was not found.

## In CI afterwards

The clock hold does not make every run finish. In the CI run of commit 81db463, which also has XSPICE's limit on
code-model inputs taken out of play (doc/notes/bench-cpu.md) and the repaired doubler and comparator, the top runs of
tt sample 1, tt sample 3 and ff_hot sample 2 stop at 3.572, 4.701 and 5.942 us, and the avg run at 12.30 us with
"trouble with node vdda". The three top runs stop as the comparator's output switches in regulation (PUMP rising
through 0.6 to 0.8 V at tt, the inverter after the first stage at ff_hot), after READY, so with the sequencer's clock
already held. Copies of those three run folders rerun with the input limit back on: tt sample 1 and ff_hot sample 2
finish, and tt sample 3 stops 0.4 ns later than before. So the stops follow the step sequence and are not tied to one
setting or one event, the input limit and the clock hold each remove some and not others, and the cause is still not
found. The two mismatch ripple rows and avg_current are listed in `signoff/pending` with these runs.
