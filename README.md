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

Every figure below comes from the schematic netlists of the leaf cells (no block is drawn yet), with every block as
transistors and the sequencer as its synthesised netlist of kit cells. Run: `bash .ci/run` on a clean clone of
commit 8ca6b20 (`signoff run signoff/benlift.toml`), single-threaded ngspice runs, fixed seeds.

| Figure | Limit | tt | ss_cold | ff_hot | Mismatch, 4 samples a corner |
|---|---|---|---|---|---|
| Reset node error after the pulse (mV) | at most 20 | 2.06 | 1.92 | 2.25 | |
| PD release to READY (us) | at most 5 (2 at tt, stretch) | 2.41 | 3.36 | 2.06 | |
| Output at READY against its level (%) | at most 2 | 0.14 | 0.03 | 0.34 | |
| Regulated level (V) | | 3.319 | 3.316 | 3.322 | |
| Droop per row reset (mV) | at most 100 | 36.9 | 31.3 | 43.0 | |
| Row edge to within 20 mV of the level (ns) | at most 300 | 53 | 82 | 32 | |
| Output lower edge after READY (V) | at least 3.2 | 3.282 | 3.284 | 3.279 | least 3.277 (9 of 12 runs) |
| Output peak from PD release (V) | at most 3.6 | 3.332 | 3.324 | 3.345 | greatest 3.372 (9 of 12 runs) |
| Comparator bias at EN over its final value | at least 0.9 | 1.03 | 1.04 | 1.03 | |
| READY pulses before the true one | | 0 | 0 | 0 | |
| Largest voltage across a device of the VBOOST domain (V) | | 3.97 | 3.97 | 3.97 | |
| Power-down current, both supplies (nA) | at most 50 at ff_hot | | | 8.27 | |
| Average current over a row period (uA) | at most 40 at tt | no figure (see below) | | | |
| Reset noise on the far node, an estimate from .noise (uV rms) | at most 75 (stretch) | 65.3 | | | |

Two figures are still open, and `signoff/pending` lists them with every part of the specification that is not built
yet. The avg run at tt stops on ngspice's "timestep too small" at 3.316 us, before its row edge, so the average
current has no figure yet. Three of the twelve mismatch runs of the top bench stop the same way (ss_cold samples 1
and 3, ff_hot sample 3), so the mismatch rows have no figure for those samples. The runs that stopped were
regulating or ramping quietly at the time, and the same circuit finished every other run. The wake-up stretch row
(2 us at tt) is missed at 2.41 us.

The power-down current includes about 2 nA through the 1 Tohm shunts (`rshunt`) that ngspice adds to every node
for convergence. The reset noise is an estimate: ngspice has no periodic noise analysis, so it is the noise of the
closed switch settled on its node, integrated over all frequencies. The largest device voltage is taken over the
42 devices of the doubler, the row driver and the power-down switch, whose nodes the top bench saves. It is the
row driver's shifter PMOS at the ROW edges, where the shifter's internal nodes are kicked to about -0.65 V.

The doubler block bench, run by hand at ss_cold (`signoff sim signoff/benlift.toml doubler --corner ss_cold`,
schematic), gives a fine-pair ceiling of 3.398 V at 3.4 uA and 4.3 mV of ceiling lost to the reverse charge at the
edge crossings.

One top run takes 33 to 40 CPU minutes (tt 34, ss_cold 40, ff_hot 33). The clock edges set the time step: every
edge of CLK ripples through clkgen and the down-shifters, about 120 timepoints a clock cycle even while the pump is
idle, and each Newton iteration evaluates about 1,260 MOS, 700 of them in the sequencer's kit cells. The whole CI run took 77 minutes (4,595 s) of wall time on an 8-core machine.

![Top bench at tt](doc/top_tt.png)

The plot shows the top bench at tt from the same run: VBOOST from power-down release through READY and the row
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
after that. READY rises 8 cycles after the fine pair's first skip, and a run of fired decisions restarts the count.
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

`bash .ci/run` is the whole check that CI runs: it builds everything, runs `make test`, runs `signoff run` on each
configuration in `signoff/` and prints the open items. `signoff sim signoff/benlift.toml BENCH --corner tt
--samples 0` runs one bench at one corner while designing.
