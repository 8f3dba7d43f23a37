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
 CLK,PD,ROW ─► clkgen ─PFA,PFB,PCA,PCB─► doubler: fine pair 2x8 pF + coarse pair 2x24 pF ─► VBOOST ─┬─ reservoir 150 pF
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
each device joined as in the schematic (`layout/merge_fingers.py`). Every analog block is transistors. In the top
and avg benches the sequencer runs as its synthesised gate netlist on the kit's Verilog cell models under d_cosim
(Icarus), with the shifters and lgate as transistors on both sides; the wake and pd benches run its netlist of kit
cells as transistors. Runs: `bash .ci/run` on a clean clone of commit fc37be6 (`signoff run signoff/benlift.toml`), whose circuit, benches
and settings are those of this commit, and the wake bench's READY excursion from runs of
`signoff sim signoff/benlift.toml wake --corner C --samples 0 -j 1` on the same lgate and sequencer. Single-threaded
ngspice runs, fixed seeds. The mismatch column holds eleven of the twelve samples: the top run of ss_cold sample 3
stops on a timestep too small at 5.19 us (below).

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch, 4 samples a corner |
|---|---|---|---|---|---|
| Reset node error after the pulse (mV) | at most 20 | 2.06 | 1.93 | 2.28 | greatest 2.26 (ff_hot sample 1) |
| PD release to READY (us) | at most 5 (2 at tt, stretch) | 2.51 | 3.91 | 2.11 | greatest 3.86 (ss_cold sample 1) |
| Output at READY against its level (%) | at most 2 | 0.30 | 0.01 | 0.20 | greatest 0.43 (ff_hot sample 3) |
| Regulated level (V) | | 3.317 | 3.314 | 3.322 | |
| Droop per row reset (mV) | at most 100 | 35.3 | 30.6 | 43.6 | greatest 44.7 (ff_hot sample 1) |
| Row edge to within 20 mV of the level (ns) | at most 300 | 46 | 102 | 33 | greatest 108 (ss_cold sample 1) |
| Output lower edge after READY (V) | at least 3.2 | 3.282 | 3.284 | 3.278 | least 3.265 (ff_hot sample 2) |
| Output peak from PD release (V) | at most 3.6 | 3.335 | 3.322 | 3.340 | greatest 3.340 (ff_hot sample 4) |
| Comparator bias at EN over its final value | at least 0.9 | 1.07 | 1.04 | 1.12 | |
| READY pulses before the true one | | 0 | 0 | 0 | |
| READY excursion before its edge, supply ramp included (V) | within 0.2 (own row) | 0.062 | 0.093 | 0.067 | |
| The same on the wake bench (V) | within 0.2 (own row) | 0.052 | 0.056 | 0.044 | |
| Largest voltage between two terminals of any of the 495 devices (V) | at most 3.6 (own row) | 3.494 | 3.379 | 3.609 | greatest 3.608 (ff_hot sample 1) |
| Lowest node of the macro (V) | at least -0.3 (own row) | -0.201 | -0.264 | -0.241 | least -0.283 (ff_hot sample 3) |
| Peak VDDA current, PD release to PD asserted (mA) | | 4.78 | 3.77 | 5.69 | |
| Largest rate of change of the VDDA current, same window (mA/ns) | | 15.7 | 15.5 | 20.8 | |
| Peak VDDA current, READY to PD's edge (mA) | | 0.44 | 0.33 | 0.60 | |
| Largest rate of change, READY to PD's edge (mA/ns) | at most 10 (own row) | 1.4 | 1.9 | 3.8 | |
| PD asserted to VBOOST below 0.1 V (us) | at most 5 (own row) | 0.90 | 1.11 | 0.80 | |
| READY and ROWG at the end of the tail (V) | within 0.1 (own rows) | 0.000, -0.000 | 0.000, -0.000 | 0.000, -0.000 | |
| Lowest node from PD asserted (V) | at least -0.3 (own row) | -0.201 | -0.264 | -0.186 | |
| PD release to READY, kit-cell sequencer alone (us) | at most 5 (own row) | 1.36 | 1.36 | 1.36 | |
| Power-down current over a row period, both supplies (nA) | at most 50 at ff_hot | | | 7.87 | |
| Average current over a row period (uA) | at most 40 at tt | 17.80 | | | |
| Reset noise on the far node, an estimate from .noise (uV rms) | at most 75 (stretch) | 65.3 | | | |

Every locked row that has a bench is met at the three corners, on the extracted doubler, except in the one stopped
mismatch run: ss_cold sample 3 of the top bench stops on a timestep too small at 5.1885 us, in regulation, so the
two rows on the mismatch samples (ripple_low_mc, ripple_peak_mc) have no figure there. No truncation tolerance tried
(7, 10, 14) lets every run finish; each stops one to three other runs, so the stalls are a fragility of step control
whose cause is not found (doc/notes/bench-trtol.md), and both rows are listed in `signoff/pending`. The rows of the
project's own are met except device_voltage at ff_hot (below). The wake-up stretch row (2 us at tt) is missed at
2.51 us. `signoff/pending` lists what is not built: the model, the sequencer's logic bench and flow, the model's and
the logic's planted faults, the top-plate precharge, the fine top plate at ff_hot, the crossings on the circuit as
it now is, and the CPU targets that are not met.

The largest device voltage at ff_hot, 3.609 V, is across the fine pair's cross-coupled NMOS (MNFB, extracted as
X81): the fine top plate heads for twice VDDA and the output PMOS drains it with a time constant of about 14 ns, so
it peaks just above 3.6 V in regulation (D11 of `doc/design_review.rst`). It is listed in `signoff/pending`. Every
other device stays under 3.6 V. The lowest node is taken over every node of every device of the macro, from PD
release to the end of the power-down tail. The first runs of that figure found nodes below -0.3 V in clkgen's clock
gates and three nodes left floating by PD's assertion; they are mended (doc/notes/clkgen-stack-kick.md,
doc/notes/pd-entry-tail.md).

The rate of change of the VDDA current over the whole on-time, 15 to 21 mA/ns, is PD's release, whose edge
reaches the gates of the four plate drivers' PD headers directly. It comes before READY, while no column resets.
From READY on, with the plates switching in about 1 ns, it stays under 4 mA/ns (doc/notes/plate-edge-slew.md).

The power-down current includes about 2 nA through the 1 Tohm shunts (`rshunt`) that ngspice adds to every node
for convergence. The reset noise is an estimate: ngspice has no periodic noise analysis, so it is the noise of the
closed switch settled on its node, integrated over all frequencies.

### Drawn doubler

![Doubler layout](doc/doubler_layout.png)

The doubler core (both pairs' final bottom-plate drivers, output and cross-coupled devices, bulk switches and the
four flying capacitors) is drawn by `layout/doubler.tcl`, a Magic script that `make layout` runs into `build/`. The
two halves of each pair are mirrored about the centre, each well at VBOOST potential has its own tap ring apart from
the VDDA wells, and the plate and VBOOST wires are 2 to 4 um wide. The plot is made by `doc/plot_layout.py` from the
built GDS. `signoff run signoff/doubler.toml` passes DRC, LVS, extraction and its row (the fine pair's ceiling at
3.4 uA on ideal plate phases: 3.338 V at ss_cold, at least 3.3) at the three corners, and catches both planted
faults (`tests/faults/`: the fine pair's bulk switches wired to the other top plate in the schematic, and one well
tie drawn to VBOOST in the layout), each by LVS.

| Figure (extracted layout, `signoff run signoff/doubler.toml` and build/extracted/doubler_nf.spice) | Value |
|---|---|
| Area, 516.4 um by 129.5 um (um2) | 66,869 |
| Wiring capacitance of the fine top plates tfa, tfb (fF) | 52.6, 52.5 |
| Wiring capacitance of the coarse top plates tca, tcb (fF) | 115.2, 118.5 |
| Wiring capacitance of the fine and coarse bottom plates (fF) | 112 to 113, 268 to 271 |

The schematic carries no estimate on the plates, so the top plates gain these capacitances against it; the two
halves of the fine pair match within 0.2% and those of the coarse pair within 3%.

### Simulation cost

In the CI run of commit b5faadb (`bash .ci/run` on a clean clone, the same circuit, benches and settings as the
results above) one top run took 322 CPU seconds at tt, 436 s at ss_cold and 293 s at ff_hot (mismatch samples 300
to 469 s; the stopped run 328 s), and the avg run 603 s, with eight runs sharing the 8-core machine. In the CI run
of commit 72d40e1, on the schematic doubler, the same runs took 799, 927 and 747 s (samples 720 to 970 s) and the
avg run 1,595 s. The whole `.ci/run` took 21.9 minutes (1,315 s) of wall time on this 8-core machine, with a CPU sum
of 115.5 minutes (6,888 s user and 42 s system time of `.ci/run` and all its children, from `/usr/bin/time`),
against 253 minutes before; on a 2-core machine that is about an hour of wall time. A second clean-clone run, of
commit 2e5c02c (documents only changed), took 19.7 minutes of wall time and 103.9 CPU minutes (6,199 s user, 36 s
system), so the sum moves by about a tenth with the machine's load. Against the targets: the CPU sum
is under 150 minutes, with about 34 minutes left for the model's transistor runs and the faults still to come; a top
run is under 6 minutes at tt and ff_hot but not at ss_cold (436 s, samples up to 469 s); the avg run is just over
10 minutes. Two changes moved the cost: the plate edges of about 1 ns (a top run at tt alone took 321 s against
about 460 s for the landed circuit, scratch runs on the schematic doubler) and trtol 14 in place of 7 (19 to 22%,
doc/notes/bench-trtol.md). The extracted doubler's wiring adds to every run; its share was not separated from the
machine's load in these runs. Where the time of a top run goes, and the settings tried against it, are in
doc/notes/bench-cpu.md.

![Top bench at tt](doc/top_tt.png)

The plot shows the top bench at tt (run k-tt, made by `doc/plot_top.py` from its waveforms): VBOOST from power-down
release through READY, the row reset and the power-down tail, the row gate line and the far integration node, and
READY.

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
up and RSTN releases the sequencer about 150 ns later. The sequencer waits 8 clock cycles for the bias and raises EN.

Each pump decision is taken at a clock edge, at both edges of CLK, and a fired decision toggles one phase per pair,
so it moves exactly one charge packet and the two bottom plates of a pair are never both high or both low. Both
pairs pump from EN while the comparator watches a lower divider tap (trip about 3.14 V). The first skipped decision
stops the coarse pair and moves the comparator to the final tap (trip 3.30 V), and only the fine pair regulates
after that. READY rises about 11 cycles after the fine pair's first skip (the count of 8, the two-flop synchroniser on LPUMP and clkgen's decision latch), and a run of fired decisions restarts the count.
The sequencer's clock stops once READY is high. A ROW rising edge forces a decision, so the pump starts to replace
the row charge before the comparator sees the droop.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic a cell, with the reason for each size beside the device |
| layout/ | the Magic script that draws the doubler core, and the script that joins the fingers of its extraction |
| spice/ | the macro `benlift` above the leaf cells, and the bench's row |
| logic/ | the sequencer in SystemVerilog, its synthesis script and testbench, and the writer of its SPICE netlist |
| benches/ | ngspice decks, the measurement script of the top bench and the writer of its list of saved nodes |
| signoff/ | the locked limits, the configuration and the list of open items |
| crossings/ | the corners at the crossings of the ranges, for block benches outside CI |
| doc/ | the review table, design notes and plots |
| tests/ | pytest tests of the project's own scripts, and their inputs |

## Set-up and use

The project needs the tools of this machine's image: ngspice 45, xschem, Magic, Yosys, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Only a run of `signoff run` whose last
line is SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

```
make top     # netlists, the sequencer and the top bench at the typical corner, with doc/top_tt.png
make test    # the project's own tests: measurement script, netlist writer and the sequencer testbench
```

`make layout` draws the doubler core with Magic into `build/layout/`, extracts it (`signoff extract`) and joins its
fingers into `build/extracted/doubler_nf.spice`, the netlist that the macro's benches simulate; `make all` includes
it. `python3 doc/plot_layout.py build/layout/doubler.gds doc/doubler_layout.png` draws the layout plot.

Two make targets run outside CI and write their results into `doc/`: `make spread` runs the divider and comparator
for 30 mismatch samples at each corner (doc/regulation-spread.md), and `make crossings` runs the block benches at the
crossings of the specification's ranges (doc/crossings.md). The spread in doc/regulation-spread.md was made at
commit bb171f6 from the schematics, with the lower tap capacitors returned to VSS and the spread bench started from
0 V in power-down (doc/notes/spread-bench-taps.md).

`bash .ci/run` is the whole check that CI runs: it builds everything, runs `make test`, runs `signoff run` on each
configuration in `signoff/` and prints the open items. `signoff sim signoff/benlift.toml BENCH --corner tt
--samples 0` runs one bench at one corner while designing.
