# benlift

benlift is a gate-boost charge pump hard macro on IHP SG13G2 for a snapshot infrared readout. It pumps the gates
of the column reset switches to a regulated 3.3 V, so that every integration node resets to the full VDDA with no
threshold loss. The reset switch sits on the column, outside the pixel, as in the odd-even switching readout
(Chen Zhongjian, *Research on the design of new CMOS readout circuits for infrared focal plane arrays*, doctoral
thesis, Peking University, 2002, section 4.3.4). Every device is a thick-oxide sg13_hv transistor, except the
sequencer's sg13g2_stdcell cells on the 1.2 V logic supply.

A cross-coupled voltage doubler charges a 150 pF MIM reservoir. A continuous-time comparator on a compensated rppd
divider skips pump decisions once the output passes its trip point, so the loop is a pulse-skip regulator with no
trim. A level-shifting row driver switches the row gate line between 0 V and the boosted rail for each 500 ns reset
pulse. A sequencer gates the pump clock after power-down release and raises READY once the output is held.

## Block diagram

```
 CLK,PD,ROW ─► clkgen ─PFA,PFB,PCA,PCB─► doubler: fine pair 2x20 pF + coarse pair 2x24 pF ─► VBOOST ─┬─ reservoir 150 pF
                ▲  ▲  │  └─TAPLO──────────────────────────────┐                                   ├─ divider ─FBH,FBL─► comp ◄─ VREF
               EN PUMP└─LPUMP,CLKO                            └──────────────────────────────────►│            │
                │         │                                                              PUMP ◄────┼────────────┘
              lsup      lsdn ◄── RST ◄── lgate ◄── PD                                              ├─ pdsw (PD: discharge, open divider)
                ▲         ▼                  ▲  header VDDL ─► VDDLS                               └─ rowdrv ◄─ ROW ─► ROWG ─► 64 switches
                └── benlift_seq (VDDLS) ──READYI──► lgate ──► READY
```

## Results

Every figure below comes from the schematic netlists of the leaf cells, except the doubler, which is its drawn
layout as Magic extracts it (devices, wiring capacitance and coupling; `layout/doubler.tcl`), with the fingers of
each device joined as in the schematic (`layout/merge_fingers.py`). Every analog block is transistors. In the top,
avg and cycle benches the sequencer runs as its synthesised gate netlist on the kit's Verilog cell models under
d_cosim (Icarus), with the shifters and lgate as transistors on both sides; the wake, wake_late and pd benches run
its netlist of kit cells as transistors. The model's figures are the model's, with its parameters from block decks
at the same corner. Runs: `bash .ci/run` on a clean clone of commit f6c30d4 (`signoff run signoff/benlift.toml`),
single-threaded ngspice runs, fixed seeds. This is the short form: the datasheet (doc/datasheet.md) gives every row
with its minimum, typical and maximum value, the curves and the application notes.

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch, 4 samples a corner |
|---|---|---|---|---|---|
| Reset node error after the pulse (mV) | at most 20 | 2.1 | 1.9 | 2.3 |  |
| PD release to READY (us) | at most 5 (2 at tt, stretch) | 2.159 | 2.960 | 1.909 |  |
| Output at READY against its level (%) | at most 2 | 0.25 | 0.18 | 0.74 |  |
| Droop per row reset (mV) | at most 100 | 45.9 | 32.7 | 50.7 |  |
| Row edge to within 20 mV of the level (ns) | at most 300 | 26 | 38 | 20 |  |
| Output lower edge after READY (V) | at least 3.2 | 3.278 | 3.283 | 3.274 | least 3.265 (ff_hot sample 1) |
| Output peak from PD release (V) | at most 3.6 | 3.346 | 3.329 | 3.360 | greatest 3.370 (ff_hot sample 2) |
| Largest voltage between two terminals of any device (V) | at most 3.6 (own row) | 3.483 | 3.470 | 3.549 |  |
| Lowest node of the macro (V) | at least -0.3 (own row) | -0.228 | -0.236 | -0.203 |  |
| Largest p+ to n-well forward bias (V) | at most 0.3 (own row) | 0.267 | 0.267 | 0.288 | greatest 0.291 (ff_hot sample 3) |
| Comparator bias at EN over its final value | at least 0.9 | 1.05 | 1.01 | 1.09 |  |
| PD asserted to VBOOST below 0.1 V (us) | at most 5 (own row) | 0.91 | 1.10 | 0.80 |  |
| Power-down current, both supplies, with CLK running at 20 MHz (nA) | at most 50 at ff_hot |  |  | 7.51 |  |
| Average current over a row period, both supplies (uA) | at most 40 at tt | 21.17 |  |  |  |
| Reset noise on the far node, an estimate from .noise (uV rms) | at most 75 (stretch) | 65.3 |  |  |  |
| Model wake-up time against the transistors (%) | at most 15 | 0.035 | 0.031 | 0.033 |  |
| Model's worst droop over 50 ripple phases and 512 rows (mV) | at most 100 (own row) | 44.3 | 30.9 | 47.3 |  |

The cycle bench asserts PD from regulation twice, for 300 ns and until the divider's foot has opened (released
0.5 us after that), and judges each wake-up as the specification judges the wake from cold, with a row reset in the
2 us after READY (doc/notes/divider-foot-pd.md). The wake_late bench brings VDDL up 1 us after the PD release
(doc/notes/lgate-supply-order.md). Both are rows of the project's own, and their figures are in the datasheet.

Every locked row that has a bench is met at the three corners and over the twelve mismatch samples on the extracted
doubler, and every row of the project's own is met. Every run of CI finished: the regenerative cells and clkgen's
decision gate carry wire loads estimated as a drawn cell would have them, and the bench's VDDA has the chip's 100 pF
of decoupling behind its 0.5 ohm, with the macro's current read at its pin (doc/notes/bench-stalls.md). The wake-up
stretch row (2 us at tt) is missed at 2.16 us. `signoff/pending` lists that stretch row, the bench controller's firing
count, the comparator's delay against its 20 ns budget, the routed sequencer netlist that the transistor benches do
not simulate yet and the CPU target that is not met. The junction rows (junction_forward on the top bench,
doubler_junction on a doubler wake bench: the largest forward bias of a PMOS drain or source over its own n-well, at
most 0.3 V) are met: the doubler's wells follow their plates through wide well-to-plate switches and small well
capacitors (doc/notes/doubler-wells.md), clkgen holds every plate phase low in power-down and until EN
(doc/notes/clkgen-phase-gate.md), the shifters and the row driver tie their floating nodes in reset
(doc/notes/pd-entry-shifters.md, doc/notes/rowdrv-tail-xb.md), and each plate driver's PD switch sits on the plate
side (doc/notes/driver-pd-switch.md).

The largest device voltage is taken over every device of the macro, and the lowest node over every node, from PD
release to the end of the power-down tail. The fine top plate peaks when its bottom plate rises, and it sets the
largest device voltage at ff_hot. The fine pair has 20 pF a plate, drivers three times their first width and 38.5 um
output PMOS, chosen against that peak for a fine ceiling of at least 3.36 V at 1.71 V (doc/notes/doubler-fine-ceiling.md,
doc/notes/doubler-plate-peak.md). The pull-up of the fine driver's final NMOS gate is set so that the rising plate
leads the falling one by at most 0.23 ns, which keeps the peak at 3.561 V at ss, 1.89 V, -20 C
(doc/notes/driver-pd-switch.md). The top plates are precharged from PD release, so none goes below VSS at wake-up
(doc/notes/doubler-precharge.md).

The rate of change of the VDDA current over the whole on-time, 6 to 7.5 mA/ns, is PD's release, whose edge reaches the
gates of the four plate drivers' PD headers directly, before READY and while no column resets. From READY on, with
the plates switching in about 1 ns, it stays under 1.5 mA/ns (doc/notes/plate-edge-slew.md). It is taken over
100 ps, since steps of a fraction of a picosecond made solver noise read as up to 21 mA/ns in earlier runs.

The power-down current includes about 2 nA through the 1 Tohm shunts (`rshunt`) that ngspice adds to every node
for convergence. The reset noise is an estimate: ngspice has no periodic noise analysis, so it is the noise of the
closed switch settled on its node, integrated over all frequencies.

The regulation spread (doc/regulation-spread.md, `make spread`, 30 samples a corner, schematic) puts the falling
trip at 3.295 to 3.296 V with a 3 sigma of 18 mV, 77 to 78 mV above the 3.2 V edge, and the rising trip 278 to 279 mV
below 3.6 V. The crossings of the specification's ranges (doc/crossings.md, `make crossings` on the circuit of commit 89dcf17)
meet every row that their benches print except the wake-up stretch row, which is judged at tt alone. At every
crossing the clkgen-driven doubler bench puts the fine ceiling at 3.366 V or more, and the top bench puts the largest
device voltage at 3.561 V or less, the lowest node at -0.247 V or more and the junction figure at 0.296 V or less.
The slowest wake-up is 3.56 us at ss, 1.71 V and 85 C, and ten mismatch samples there take 3.46 to 3.71 us
(doc/wake-slow-hot.md, `make wake-slow-hot`), against 4.61 us nominal before the fine pair was enlarged.

### Behavioural model

The model in `model/` follows the macro edge by edge from PD release: each fired pump decision moves a packet of charge
toward its pair's ceiling, the comparator sees VBOOST through the divider's lagging taps and switches after its
delay, and the sequencer counts as its SystemVerilog does. The command bench `model` measures every parameter at the
corner with seven short block decks, the doubler as extracted, and runs the macro on transistors from PD release to
READY with the top deck's circuit and stimulus. In the runs of commit 1c6aa1a the model's wake-up time was within
0.04% of the transistors' at the three corners (2.1581 against 2.1589 us at tt, limit 15%). From READY the model
takes a row reset at 50 phases of one ripple period and a frame of 512 rows at 78 kHz. Its worst droop (31 to 48 mV),
longest recovery (35 to 36 ns), lowest and highest output over the frame and its VDDA current over the frame are rows
of the project's own. doc/model.md gives the equations, the deck behind each parameter and the figures at each
corner, and `tests/faults/reservoir_one_unit.patch` is the circuit slip that the model's droop catches. The bench
took 186 to 289 CPU seconds a corner, most of it in the transistor run to READY.

### Drawn doubler

![Doubler layout](doc/doubler_layout.png)

The doubler core (both pairs' final bottom-plate drivers, output and cross-coupled devices, precharge devices, bulk
switches, well capacitors and the four flying capacitors) is drawn by `layout/doubler.tcl`, a Magic script that
`make layout` runs into `build/`. The two halves of each pair are mirrored about the centre, each well at VBOOST
potential has its own tap ring apart from the VDDA wells, and the plate and VBOOST wires are 2 to 4 um wide. The four
well capacitors sit above the core, each joined to its well's track by a TopMetal1 strap over the row. The plot is made by
`doc/plot_layout.py` from the built GDS. `signoff run signoff/doubler.toml` passes DRC, LVS, extraction and its row
(the fine pair's ceiling at 3.4 uA on ideal plate phases, at least 3.36 V, and the junction figure on the doubler wake
bench) at the three corners, and catches both planted faults (`tests/faults/`): the fine pair's bulk switches wired
to the other top plate in the schematic and the layout alike, caught by the junction row, and one well tie drawn to
VBOOST in the layout, caught by LVS.

| Figure (extracted layout, build/layout/doubler.gds and build/extracted/doubler_nf.spice, commit 89dcf17) | Value |
|---|---|
| Area, 665.3 um by 129.5 um (um2) | 86,156 |
| Wiring and coupling capacitance of the fine top plates tfa, tfb (fF) | 127.2, 128.0 |
| Wiring and coupling capacitance of the coarse top plates tca, tcb (fF) | 159.0, 164.7 |

The schematic carries no estimate on the plates, so the top plates gain these capacitances against it.

### Sequencer logic

The logic bench (`logic/bench.sh`, the command bench `logic`) runs two Icarus simulations once, at tt, because no
analog corner bears on them. The self-checking testbench drives benlift_seq from a behavioural model of clkgen, the
doubler and the comparator. Each fired decision closes a fixed share of the gap to the pair's ceiling, the comparator
trips on the low tap with hysteresis until the first skipped rising-edge decision ends the coarse pair and on the
final tap after that, and LPUMP carries the rising-edge decision, held high through the coarse phase. A reference of
the intended sequence checks en and ready after every rising edge of the clock: EN after the 10th edge from the
reset release (two synchroniser edges and the settle count of 8), READY at the 11th edge after LPUMP falls, a run of
8 fired decisions in HOLD restarting the count, and both outputs low through reset and changing only at a rising
edge. The scenarios are wake-ups at three model corners, a 300 ns PD from regulation, one false skip at the slow
corner that restarts the count, PD asserted in each of the five phases (settle, blanking, pump, hold, done) with the
clock high and low, six LPUMP patterns with known READY edges, and 100 random patterns from a fixed seed, each ended
by a PD at a random instant. The testbench runs on the RTL and on the synthesised gate netlist on the kit's Verilog
cells, and `fails` counts the failed checks of both. With the run length equal to the hold count, a restart needs
every decision of the count to fire, so whether the run counter clears on a skip cannot be seen at the ports.

The reset test starts the gate netlist with every input and flip-flop unknown, asserts rst_n, and counts unknown or
floating values of en and ready at 89 check times: in reset with the clock and LPUMP unknown, with the clock low and
running, just after the release, and after each clock edge up to the 40th, past READY. At tt both figures are 0
(`signoff sim signoff/benlift.toml logic` at commit 7d66a6f, RTL and gate netlist). The planted fault
(`tests/faults/logic_ready_early.patch`, the hold count one edge short) gives fails = 266 and x_outputs = 0.

### Sequencer flow

The sequencer goes through the stock OpenROAD flow for ihp-sg13g2 (`$FLOW_HOME`, run by `flow/run.sh` with
`flow/config.mk` and `flow/constraint.sdc`), from its RTL to a routed database, in a work folder of its own. The flow
repairs against the kit's slow and fast Liberty corners, builds the clock tree with clusters of at most 8 sinks, and
repairs timing after the tree once the port budgets count from the tree's mean arrival. The core is 100 um square, so
that the power ring fits, and the run uses one thread. The script then times the routed database with the flow's
extracted parasitics, once at the kit's slow corner (1.08 V, 125 C) and once at its fast corner (1.32 V, -40 C), in a
session each, with a 5% derate early and late on cells and nets. It prints the worst setup and hold slack of the two
corners (setup, recovery and the bounds of the constraint file, then hold and removal) and the violations, which are
the detailed router's remaining DRC violations plus the nets that fail the antenna check after its last repair.

The clock is CLKL at 20 MHz. The sequencer gates it itself (clock = clk | ready), and ready must reach the gate while
clk is still high, so the constraint file bounds it to half a period less 1 ns (doc/notes/flow-clock-gate.md). rst_n
and lpump are asynchronous and enter through two flip-flops each, so they are bounded to 5 ns and have no hold check.
en and ready have 10 ns of the period outside.

| Figure (routed database, commit 9cfa6b1, `signoff sim signoff/benlift.toml flow`) | Limit | Value |
|---|---|---|
| Worst setup slack, slow and fast (ns) | at least 0 | 4.130 (slow, the 5 ns bound on rst_n) |
| Worst hold slack, slow and fast (ns) | at least 0 | 0.098 (fast, removal at a count register) |
| Routing and antenna violations | at most 0 | 0 |

The routed block has 75 cells besides the fillers, two of them hold buffers. The run took 76 s of wall time and 81 s of
CPU time (62 s user, 19 s system) on the 8-core AMD EPYC machine while other jobs ran, and the router converged in
four iterations.

### Simulation cost

The clean-clone CI of commit f6c30d4 (`CI=true bash .ci/run` with an empty HOME under `/usr/bin/time`, nothing else
running on the 8-core AMD EPYC machine) took 53.2 minutes of wall time and a CPU sum of 298.6 minutes (17,795 s user
and 122 s system time of `.ci/run` and all its children), exit 0. One top run took 569 to 636 s at tt, 549 to 597 s at
ss_cold and 458 to 555 s at ff_hot, nominal and mismatch samples together, the avg run 898 s, the cycle bench 870,
1,164 and 723 s at tt, ss_cold and ff_hot, and the model bench's transistor run to READY 184 s at tt. The fifteen top
runs alone are about 140 CPU minutes. The sum is over the 200 CPU minutes allowed and over the 150 of the plan, and a
top run is over its 6-minute target at every corner, so `signoff/pending` carries these figures (cpu_budget). On a
2-core machine twice as slow the run would take well over CI's 120 minutes. For comparison, the clean-clone CI of
commit 6861ccd, with the 8 pF fine pair and no model, logic or flow bench, took 25.6 minutes and 143.7 CPU minutes on
the same kind of machine, with top runs of 250 to 381 s. The clean-clone CI of commit a747f9f, whose circuit and
benches are those of f6c30d4, took 40.9 minutes of wall time and a CPU sum of 234.1 minutes (13,947 s user and 100 s
system time under bash's `time`, empty HOME, nothing else running on the 8-core AMD EPYC machine), exit 0, still over
the 200 CPU minutes allowed and over the 35-minute wall-time target. Device evaluation is about 80% of a run; the
settings that would save 6 to 10% each move recover_ns, vmax_v or t_ready_us by more than the agreement tolerance
(doc/notes/bench-cpu.md).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.71 to 1.89 V | analog supply |
| VDDL | supply | 1.08 to 1.32 V | logic supply |
| VSS | ground | 0 V | ground and substrate |
| VREF | input | 1.2 V | regulation reference, gate load only |
| CLK | input | VDDA | 20 MHz pump and sequencer clock |
| PD | input | VDDA | power-down, asserted high |
| ROW | input | VDDA | row reset command, 500 ns at 78 kHz |
| ROWG | output | 0 V or VBOOST | row gate line |
| READY | output | VDDL | high once the output is regulated |
| VBOOST | output | 3.2 to 3.6 V | boosted rail |

PD must stay high while either supply ramps, and ROW is issued only after READY.

## Operation

In power-down the clock stops at the first gate of clkgen, the comparator bias is off, the divider is open, VBOOST
is discharged, ROWG is low, the logic supply VDDLS is switched off and READY is held low. When PD falls, VDDLS comes
up and RSTN releases the sequencer about 150 ns later. The release also waits for VDDLS to pass 0.5 to 0.7 V, so
when VDDL arrives after PD falls the sequencer still powers up in reset (doc/notes/lgate-supply-order.md). The
sequencer waits 8 clock cycles for the bias and raises EN.

Each pump decision is taken at a clock edge, at both edges of CLK, and a fired decision toggles one phase per pair, so
it moves exactly one charge packet and the two bottom plates of a pair are never both high or both low. Both pairs
pump from EN while the comparator watches a lower divider tap (trip about 3.14 V). The first skipped decision stops
the coarse pair and moves the comparator to the final tap (trip 3.30 V), and only the fine pair regulates after that.
READY rises about 11 cycles after the fine pair's first skip (the count of 8, the two-flop synchroniser on LPUMP and
clkgen's decision latch). The count restarts only if every decision in it fires, so firing that begins later in the
count does not delay READY. The sequencer's clock stops once READY is high. A ROW rising edge forces a decision, so
the pump starts to replace the row charge before the comparator sees the droop.

The macro is duty-cycled, and PD may be asserted from regulation and released at any time. The discharge switch
takes VBOOST to VSS in about 1 us, and the divider's foot opens only once VBOOST is below about 0.8 V, so a short
power-down leaves the divider closed and its taps at their ratio, and every release wakes as from cold
(doc/notes/divider-foot-pd.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a cell, with the reason for each size beside the device |
| layout/ | the Magic script that draws the doubler core, and the script that joins the fingers of its extraction |
| spice/ | the macro `benlift` above the leaf cells, and the bench's row |
| logic/ | the sequencer in SystemVerilog, its synthesis script, the writer of its SPICE netlist, and the logic bench with its testbench, pump model and reset test |
| flow/ | the sequencer's stock OpenROAD flow: its script, configuration and constraints, and the timing at both corners |
| benches/ | ngspice decks, the measurement script of the top bench and the writer of its list of saved nodes |
| signoff/ | the locked limits, the configuration and the list of open items |
| crossings/ | the corners at the crossings of the ranges, for block benches outside CI |
| doc/ | the review table, design notes and plots |
| model/ | the behavioural model, the measurements of its block decks and its command bench |
| tests/ | pytest tests of the project's own scripts, and their inputs |

## Set-up and use

The project needs the tools of this machine's image: ngspice 45, xschem, Magic, Yosys, Icarus Verilog, OpenROAD and
KLayout with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Only a run of `signoff run` whose last
line is SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

```
make top     # netlists, the sequencer and the top bench at the typical corner, with doc/top_tt.png
make test    # the project's own tests: measurement script, netlist writer and the logic bench
```

`make layout` draws the doubler core with Magic into `build/layout/`, extracts it (`signoff extract`) and joins its
fingers into `build/extracted/doubler_nf.spice`, the netlist that the macro's benches simulate; `make all` includes
it. `python3 doc/plot_layout.py build/layout/doubler.gds doc/doubler_layout.png` draws the layout plot.

Two make targets run outside CI and write their results into `doc/`: `make spread` runs the divider and comparator
for 30 mismatch samples at each corner (doc/regulation-spread.md), and `make crossings` runs the block benches at the
crossings of the specification's ranges (doc/crossings.md). The spread in doc/regulation-spread.md was made at
commit 81db463 from the schematics, with the comparator's 16-unit bias string, the lower tap capacitors returned to
VSS and the spread bench started from 0 V in power-down (doc/notes/spread-bench-taps.md).

The datasheet's table and curves come from the run folders of a CI run: `python3 doc/datasheet.py doc/datasheet.md
RUN LABEL signoff/benlift.toml build/signoff/benlift/spec/values.csv signoff/doubler.toml
build/signoff/doubler/spec/values.csv` rewrites its characteristics section, `python3 doc/plot_datasheet.py
build/signoff/benlift/spec/top doc` draws doc/wake.png and doc/row_reset.png, and `python3 doc/plot_model.py
build/signoff/benlift/spec/model doc/model_wake.png` the model against the transistors.

`bash .ci/run` is the whole check that CI runs: it builds everything, runs `make test`, runs `signoff run` on each
configuration in `signoff/` and prints the open items. `signoff sim signoff/benlift.toml BENCH --corner tt
--samples 0` runs one bench at one corner while designing.
