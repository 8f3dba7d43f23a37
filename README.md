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

Every figure below comes from the schematic netlists of the leaf cells (no block is drawn yet), with every analog
block as transistors. In the top and avg benches the sequencer runs as its synthesised gate netlist on the kit's
Verilog cell models under d_cosim (Icarus), with the shifters and lgate as transistors on both sides. The wake and
pd benches run its netlist of kit cells as transistors. Run: `bash .ci/run` on a clean clone of commit 72d40e1
(`signoff run signoff/benlift.toml`), single-threaded ngspice runs, fixed seeds. The READY excursion was computed by
`benches/measure_top.py` of the next commit on that run's top waveforms.

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch, 4 samples a corner |
|---|---|---|---|---|---|
| Reset node error after the pulse (mV) | at most 20 | 2.07 | 1.92 | 2.25 | greatest 2.32 |
| PD release to READY (us) | at most 5 (2 at tt, stretch) | 2.41 | 3.26 | 2.01 | greatest 3.36 |
| Output at READY against its level (%) | at most 2 | 0.24 | 0.07 | 0.17 | greatest 0.51 |
| Regulated level (V) | | 3.318 | 3.315 | 3.323 | 3.306 to 3.328 |
| Droop per row reset (mV) | at most 100 | 32.1 | 30.4 | 45.4 | greatest 45.0 |
| Row edge to within 20 mV of the level (ns) | at most 300 | 30 | 64 | 39 | greatest 77 |
| Output lower edge after READY (V) | at least 3.2 | 3.286 | 3.285 | 3.278 | least 3.268 (ff_hot sample 4) |
| Output peak from PD release (V) | at most 3.6 | 3.335 | 3.325 | 3.343 | greatest 3.353 (ff_hot sample 1) |
| Comparator bias at EN over its final value | at least 0.9 | 1.03 | 1.04 | 1.03 | |
| READY pulses before the true one | | 0 | 0 | 0 | 0 |
| READY excursion before its edge, supply ramp included (V) | | 0.46 | 0.56 | 0.34 | |
| Largest voltage across a device of the VBOOST domain (V) | | 3.98 | 3.97 | 3.97 | |
| PD release to READY, kit-cell sequencer alone (us) | at most 5 (own row) | 1.36 | 1.37 | 1.36 | |
| Power-down current over a row period, both supplies (nA) | at most 50 at ff_hot | | | 6.81 | |
| Average current over a row period (uA) | at most 40 at tt | 17.13 | | | |
| Reset noise on the far node, an estimate from .noise (uV rms) | at most 75 (stretch) | 65.3 | | | |

Every locked row that has a bench is met, on the schematic. All twelve mismatch runs and the avg run finish, where
four of them stopped on "timestep too small" with the transistor sequencer. The wake-up stretch row (2 us at tt) is
missed at 2.41 us. `signoff/pending` lists what is not built: the drawn doubler and its configuration, the model,
the sequencer's logic bench and flow, the four planted faults, and the repairs of the first cut's review that are
still open (device stress in the row driver, the power-down tail of the top bench, the plate edges, the top-plate
precharge, the fine top plate at ff_hot, READY at the supply ramp). The rows on the doubler (`reset`) therefore
still judge its schematic.

The READY excursion is D3 of `doc/design_review.rst`. READY reaches 0.34 to 0.56 V while the supplies ramp with PD
high, below the 0.55 VDDL that the bench counts as a pulse. The wake bench, whose supplies are up before PD falls,
reads under 0.1 mV.

The power-down current includes about 2 nA through the 1 Tohm shunts (`rshunt`) that ngspice adds to every node
for convergence. The reset noise is an estimate: ngspice has no periodic noise analysis, so it is the noise of the
closed switch settled on its node, integrated over all frequencies. The largest device voltage is taken over the
42 devices of the doubler, the row driver and the power-down switch, whose nodes the top bench saves. It is the
row driver's shifter PMOS at the ROW edges, where the shifter's internal nodes are kicked to about -0.65 V.

The doubler block bench of the first cut (commit 8ca6b20, before its devices were split into fingers), run by hand
at ss_cold (`signoff sim signoff/benlift.toml doubler --corner ss_cold`, schematic), gave a fine-pair ceiling of 3.398 V at 3.4 uA and 4.3 mV of ceiling lost to the reverse charge at the
edge crossings.

With the sequencer co-simulated, one top run took 720 to 970 CPU seconds in that CI run (tt 799, ss_cold 927,
ff_hot 747, mismatch samples 720 to 970), against 2,055 to 2,377 s with the transistor sequencer, and the avg run
1,595 s. These times were taken with eight runs sharing the 8-core machine. With fewer runs beside it, a top run at tt
took 527 s. The whole `.ci/run` took 52.6 minutes (3,155 s) of wall time on this 8-core machine, with a CPU sum of
253 minutes (15,123 s user and 61 s system time of `.ci/run` and all its children, from `/usr/bin/time`). That is
above the 150-minute budget, and on a 2-core machine it would take about two hours, so the cost is still open in
`signoff/pending`. The clock edges set the time step: every edge of CLK ripples through clkgen and the
down-shifters, about 120 timepoints a clock cycle even while the pump is idle.

![Top bench at tt](doc/top_tt.png)

The plot shows the top bench at tt from the same run (made by `doc/plot_top.py` from its waveforms): VBOOST from power-down release through READY and the row
reset, the row gate line and the far integration node, and READY.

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
| spice/ | the macro `benlift` above the leaf cells, and the bench's row |
| logic/ | the sequencer in SystemVerilog, its synthesis script and testbench, and the writer of its SPICE netlist |
| benches/ | ngspice decks and the measurement script of the top bench |
| signoff/ | the locked limits, the configuration and the list of open items |
| crossings/ | the corners at the crossings of the ranges, for block benches outside CI |
| doc/ | the review table, design notes and plots |
| tests/ | pytest tests of the project's own scripts, and their inputs |

## Set-up and use

The project needs the tools of this machine's image: ngspice 45, xschem, Yosys, Icarus Verilog, the IHP SG13G2 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row. Only a run of `signoff run` whose last
line is SIGNOFF PASS is signed off. Two commands do all the set-up on a fresh machine:

```
make top     # netlists, the sequencer and the top bench at the typical corner, with doc/top_tt.png
make test    # the project's own tests: measurement script, netlist writer and the sequencer testbench
```

Two make targets run outside CI and write their results into `doc/`: `make spread` runs the divider and comparator
for 30 mismatch samples at each corner (doc/regulation-spread.md), and `make crossings` runs the block benches at the
crossings of the specification's ranges (doc/crossings.md). The spread in doc/regulation-spread.md was made at
commit 38267e9, before the lower tap capacitors were returned to VSS. On the divider as it is now the spread bench
finds no rising trip in most samples, and `signoff/pending` holds that as an open item.

`bash .ci/run` is the whole check that CI runs: it builds everything, runs `make test`, runs `signoff run` on each
configuration in `signoff/` and prints the open items. `signoff sim signoff/benlift.toml BENCH --corner tt
--samples 0` runs one bench at one corner while designing.
