# Sequencer co-simulated in the long benches

A top run with the sequencer as kit-cell transistors took 33 to 40 CPU minutes. Device evaluation was about 80% of
the time and the 67 cells of the sequencer (about 700 MOS) two thirds of it, although the logic acts only until
READY. The top and avg benches now run the sequencer as its synthesised gate netlist on the kit's Verilog cell
models, compiled by Icarus and run under d_cosim (`spice/benlift_seq_cosim.spice`). The bridges sit at the
sequencer's own pins, with lsdn, lsup and lgate still transistors on both sides. Each bridge into the logic has one
threshold at half of VDDL, because a bridge band reads unknown and the kit's flip-flops take an unknown clock edge as
a clock. The outputs switch from 0 V to the corner's VDDL in 0.1 ns, and the inputs carry the gate loads of the cells
that they drive. KLU solves the matrix. The pd and wake benches keep the transistor netlist, and the row seq_wake
holds its READY time at every corner.

The co-simulated sequencer draws no current from VDDLS. After READY its clock is stopped, so in the avg window the
transistor sequencer draws only its leakage, which the pd bench measures behind the open header.

The same netlists and stimulus were run both ways. The first column of each corner is the transistor sequencer from
the CI run of commit 8ca6b20 (README figures, three digits). The second is `signoff sim signoff/benlift.toml top
--corner CORNER --samples 0` with the co-simulated sequencer at commit 38267e9 with the changes of dff49ac, before any
circuit change, schematic netlists.

| Figure | tt, transistors | tt, co-simulated | ss_cold, transistors | ss_cold, co-simulated | ff_hot, transistors | ff_hot, co-simulated |
|---|---|---|---|---|---|---|
| reset_err_mv | 2.06 | 2.055 | 1.92 | 1.920 | 2.25 | 2.251 |
| t_ready_us | 2.41 | 2.409 | 3.36 | 3.359 | 2.06 | 2.058 |
| droop_mv | 36.9 | 36.9 | 31.3 | 31.3 | 43.0 | 40.8 |
| recover_ns | 53 | 51.3 | 82 | 80.8 | 32 | 30.6 |
| vmin_v | 3.282 | 3.2821 | 3.284 | 3.2844 | 3.279 | 3.2816 |
| vmax_v | 3.332 | 3.3319 | 3.324 | 3.3241 | 3.345 | 3.3445 |
| CPU (s) | 2055 | 527 | 2377 | 666 | about 1980 | 525 |

At tt and ss_cold every figure agrees within 1 mV on reset, 2 mV on vmin and vmax, 5 ns on recover and one clock
cycle on wake. At ff_hot the droop differs by 2.2 mV and vmin by 2.6 mV. READY comes 2 ns earlier there, and the
bench controller issues ROW at the third comparator firing after READY, so the row starts at another phase of the
ripple. The co-simulated CPU times were taken with four to seven other ngspice runs on the 8-core machine, so a run
alone is somewhat faster.
