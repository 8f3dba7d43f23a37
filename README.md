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

RESULTS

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
