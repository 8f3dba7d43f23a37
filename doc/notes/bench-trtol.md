# Truncation tolerance of the long benches

The top, avg and mismatch runs include `benches/macro_bench.spice`, which set `.option xtrtol=7` so that the bench
controller's XSPICE devices would not cut trtol to 1 (see the note on the bench's time steps). A top run still took
720 to 970 CPU seconds in CI. The truncation tolerance was then raised to 14 for both (`.option trtol=14
xtrtol=14`); reltol stays 1e-4 with gear, because 1e-3 moved vmin by 4.4 mV and 3e-4 stalled in scratch runs of
the landed circuit.

## Comparison

Both settings on the same circuit (the doubler as extracted, the working tree before the change of the clock gates'
input order), `signoff sim signoff/benlift.toml top --corner C --samples 0 -j 1`, seven runs sharing the machine's 8
cores. Old is trtol 7, new is trtol 14; the tolerances are those set for a change of numerics (1 mV on reset, 2 mV
on vmin and vmax, 5 ns on recover, one 50 ns clock cycle on wake).

| Figure | tt old | tt new | ss_cold old | ss_cold new | tolerance |
|---|---|---|---|---|---|
| reset_err_mv (mV) | 2.0600 | 2.0598 | 1.9227 | 1.9268 | 1 mV |
| vmin_v (V) | 3.2820 | 3.2820 | 3.2838 | 3.2837 | 2 mV |
| vmax_v (V) | 3.3356 | 3.3355 | 3.3220 | 3.3221 | 2 mV |
| recover_ns (ns) | 39.43 | 39.28 | 92.90 | 89.01 | 5 ns |
| t_ready_us (us) | 2.5088 | 2.5088 | 3.9097 | 3.9097 | 0.05 us |
| vnode_min_v (V) | -0.2766 | -0.2952 | -0.3502 | -0.3448 | (not set) |
| analysis CPU (s) | 499 | 387 | 639 | 518 | |

Every figure agrees within its tolerance, and the analysis time falls by 19 to 22%. The lowest node moves by up to
18 mV: it sits on a floating inner node of a clock gate's stack, whose value after a kick depends on where the steps
fall; that node is mended in the circuit (doc/notes/clkgen-stack-kick.md).

## Stalls in CI

No setting tried lets every top run of CI finish. Each CI run below is `bash .ci/run` on a clean clone; the stalls
are "timestep too small", at 1.25e-21 s.

| Setting | CI run (commit) | Runs stopped |
|---|---|---|
| trtol 14, xtrtol 14 | fc37be6 | ss_cold sample 3 at 5.1885 us (cause unrecorded), while PUMP rises in regulation |
| trtol 7 (default), xtrtol 7 | 4979d08 | ff_hot at 0.8085 us ("trouble with node vddl#branch", before EN), ss_cold at 6.2660 us and ss_cold sample 1 at 6.2397 us (cause unrecorded) |
| trtol 10, xtrtol 10 | 1567e11 | ss_cold sample 2 at 5.0676 us (cause unrecorded) |
| trtol 14, xtrtol 14, sequencer clock held after READY, convstep 100 | 81db463 | tt sample 1 at 3.5723 us, tt sample 3 at 4.7010 us, ff_hot sample 2 at 5.9423 us (cause unrecorded), avg at 12.2976 us (trouble with node vdda) |

The run folder of ss_cold sample 3 of the first of these, rerun by hand with ngspice, finished with trtol 7 and
with 10 and stopped at the same instant with 14 and maxord=2. Which run stops moves with the setting, and so does the
instant, so this is the fragility of step control that the issue names, not one circuit event: the ff_hot stop at
0.81 us before EN is the one already seen at a crossing with the co-simulated sequencer, and the ss_cold stops come
while the comparator's decision crosses the single threshold of the bridge into the sequencer. Its cause is not
found. The benches stay on trtol 14, the setting with the comparison above and the fewest stops, and the two rows
on the mismatch samples, which the stopped run leaves without a figure, are listed in `signoff/pending`.
