# Stalls of the long benches on regenerative nodes

The regenerative cells now carry estimated wire loads, drawn with the kit's `cparasitic` (`cap_cpara` symbol) from each
inner node to VSS: the comparator (o1 and o2 at 4 fF, x, y, xb, x2, h, hs and on at 3 fF), clkgen_arm, clkgen_latch,
clkgen_tff and clkgen_dffs (3 fF on every inner node, series nodes included). The estimate comes from the drawn
doubler, whose smallest nodes (two or three minimum HV devices, for example x1_pgx and x1_ngx of the fine driver)
extract at 3.7 to 5.7 fF of wiring. clkgen_phase has no feedback and gets none. The level shifters of lsup and
rowdrv are cross-coupled too and have no wire loads yet.

The wire loads alone left one of the twelve mismatch runs stopping (tt sample 4, with the controller on LPUMP), and
the VDDA stop is not explained. With the chip's decoupling on the bench's VDDA as well (last section), every run of
CI finishes. The state of each case is below.

## Comparator delay

The comp bench (`signoff sim signoff/benlift.toml comp --corner tt,ss_cold --samples 0`) on the schematic:

| Corner | delay_ns before | delay_ns after | hyst_mv before | hyst_mv after |
|---|---|---|---|---|
| tt | 13.94 | 20.49 | 8.71 | 9.14 |
| ss_cold | 15.61 | 23.84 | 7.55 | 8.32 |

Most of the increase is node x (and y), which the second stage charges with about 0.2 uA of imbalance, so 3 fF adds
about 6 ns. The plan's first-cut budget of 20 ns is exceeded at both corners. No row holds the delay.

## Causes found

Sample 110009 of `signoff sim signoff/benlift.toml top --corner ss_cold --samples 10 --seed 11` stops at 41.05 ns
in the supply ramp (cause unrecorded), as clkgen_arm's latch resolves (mm 0.71 to 1.00 V and q 0.80 to 1.01 V over
the last four points, with VDDA at 1.40 V). The arm's latch has no reset and closes through its transmission gate
while PD is high, so it resolves from an undefined state during the ramp. Copies of the run folder (commit aec6eba)
were rerun with capacitors that carry no charge until 30 ns (their far end follows the node through a B source and is
then released to VSS with a 2 ns time constant), so every timepoint up to 30.02 ns is the same as in the stopped run:

| Change from 30 ns | Outcome |
|---|---|
| none | stops at 41.05 ns |
| 3 fF on the nine nodes of clkgen_arm | finishes (vmin 3.2933 V, vmax 3.3312 V) |
| the wire loads of every regenerative cell | finishes |
| 100 pF from VDDA to VSS | finishes |

Either a wire load on the arm's latch or a capacitance on VDDA removes this stop, so it is the arm's latch
resolving with no capacitance on its nodes. The same test with capacitors gated by `ddt()` in a B source is not
usable: 100 pF that way disturbed every node within 6 ns of the gate and stopped the run elsewhere.

Sample 110004 of the same set stops at 6.6531 us, "trouble with node vdda". Over the last four points only ROW (1.71
to 1.20 V), the inner node of clkgen's ROW and PD NOR (0.79 to 0.70 V) and the two ROWB nodes (kicked to -10 mV)
move, so no regenerative node is switching at the stop. Its clean experiments were not finished.

The avg run at tt stops at 12.2976 us here, "trouble with node vdda" (CI stopped at 12.30 us). Its cause was not
looked at.

The stops of CI's tt sample 1 (3.572 us), tt sample 3 and ff_hot sample 2 were not rerun here. The design review
(E5) records that tt sample 1 passes its stop with the bench's bridge on PUMP held from 3.5 us, and that 3 fF on nine
comparator nodes lets it finish with or without that bridge.

## Runs after the wire loads

Runs of `signoff sim signoff/benlift.toml BENCH --corner C --samples N -j 1` at commit c4b2235 with the bench
controller counting firings on LPUMP (branch lpump-count), schematic leaf cells with the doubler as extracted. The
samples are seeds 1 to 4 at each corner, as in CI, and 110004 and 110009 were the seed 11 runs with their seed set in
a copy of sample 110001's folder (the deck is otherwise the same). Analysis time is from `rusage all`, on an AMD EPYC
machine shared with other runs (load 6 to 9), so iterations compare better.

| Run | Outcome | Analysis (s) | Iterations |
|---|---|---|---|
| top tt | finishes | 384 | 101,034 |
| top ss_cold | finishes | 436 | 135,202 |
| top ff_hot | finishes | 311 | 98,790 |
| top tt samples 1, 2, 3 | finish | 303, 257, 286 | 113,962, 103,112, 114,240 |
| top tt sample 4 | stops at 6.81785 us, cause unrecorded, comparator x2 falling and PUMP rising through 0.58 V | 236 | 95,536 |
| top ss_cold samples 1 to 4 | finish | 379, 332, 421, 343 | 140,982, 130,287, 138,435, 137,755 |
| top ff_hot samples 1 to 4 | finish | 257, 318, 274, 259 | 97,842, 94,711, 94,999, 100,933 |
| top ss_cold sample 110004 | finishes | 416 | 136,947 |
| top ss_cold sample 110009 | finishes | 520 | 146,063 |
| avg tt | finishes, i_ua 20.807 uA | 571 | 203,384 |

The wire loads alone do not remove the comparator's stop: tt sample 4 stops as the comparator's output switches,
with no bridge on PUMP. A capacitance on the bench's VDDA was not tried on the circuit after the change, so the VDDA
current figures still read the source.

## Figures before and after

`signoff sim signoff/benlift.toml top --corner C --samples 0 -j 1`, before at commit aec6eba (bridge on PUMP), after
at c4b2235 with the LPUMP controller.

| Figure | tt before | tt after | ss_cold before | ss_cold after | tolerance |
|---|---|---|---|---|---|
| reset_err_mv (mV) | 2.0689 | 2.0670 | 1.9268 | 1.9185 | 1 mV |
| vmin_v (V) | 3.2818 | 3.2877 | 3.2840 | 3.2864 | 2 mV |
| vmax_v (V) | 3.3340 | 3.3335 | 3.3220 | 3.3229 | 2 mV |
| recover_ns (ns) | 43.71 | 28.71 | 84.38 | 56.52 | 5 ns |
| t_ready_us (us) | 2.4589 | 2.4588 | 3.6597 | 3.6097 | one clock cycle |
| droop_mv (mV) | 35.61 | 29.70 | 30.28 | 27.88 | |
| vdda_slew_ma_ns (mA/ns) | 6.56 | 7.37 | 6.10 | 6.10 | |
| vdda_slew_ready_ma_ns (mA/ns) | 1.18 | 1.30 | 0.90 | 0.89 | |
| analysis (s) | 266 | 384 | 349 | 436 | |
| iterations | 99,026 | 101,034 | 128,075 | 135,202 | |

vmin at tt and recover at both corners move by more than their tolerances, and droop with them, because the row
moved. Counting on LPUMP, the controller matches the comparator one for one (three PUMP firings and three LPUMP rises
after READY at tt and ss_cold), but LPUMP changes at a rising clock edge, 12 to 46 ns after PUMP, together with the
pump packet of that edge. The row now lands about 5 ns after that packet starts (22 ns after PUMP at tt, against 5 ns
before), so the packet overlaps the row's draw. VBOOST at the row edge is the same within 0.5 mV (10.9 and 11.4 mV
under the level at tt), but the minimum during the pulse is 5.9 mV higher at tt. At ff_hot the droop reads 19.1 mV
against 44.6 mV in CI of commit 81db463, and recover_ns reads 0. The bench then no longer takes the row at its worst
phase, so the LPUMP controller is kept off main. t_ready_us at ss_cold moves by exactly one clock cycle.

## Chip decoupling on the bench's VDDA

The bench's VDDA now has 100 pF to VSS behind its 0.5 ohm, standing for the chip's own decoupling outside the macro,
and a 0 V source named vdda at the macro's pin, so every VDDA current figure (vdda_slew, the peaks, the avg charge)
reads the macro's own current and not the smoothed current of the source. The ROW-fall stop of sample 110004 and the
avg stop both named this node, and 100 pF there let 110004 and 110009 finish in the design review's runs. The cause
inside that node's stop was not taken apart with a change that keeps the timepoints, so the capacitance is a bench
fix that stands for real decoupling, not a found cause.

With the wire loads and the decoupling (the bench controller still on PUMP), the clean-clone CI of commit 6861ccd
finished every run: the three nominal top runs, all twelve mismatch samples (tt sample 4 included), the avg run
(20.81 uA at tt), the cycle bench and the wake benches. A top run there took 272 to 304 CPU seconds at tt, 349 to
381 s at ss_cold and 250 to 274 s at ff_hot, against 341 to 476 s in the CI of commit 9b11b71.

| Figure, top bench | tt before | tt CI 6861ccd | ss_cold before | ss_cold CI 6861ccd | Tolerance |
|---|---|---|---|---|---|
| reset_err_mv | 2.069 | 2.064 | 1.927 | 1.922 | 1 mV |
| vmin_v | 3.2818 | 3.2805 | 3.2840 | 3.2830 | 2 mV |
| vmax_v | 3.3340 | 3.3335 | 3.3220 | 3.3230 | 2 mV |
| recover_ns | 43.7 | 40.0 | 84.4 | 79.5 | 5 ns |
| t_ready_us | 2.459 | 2.459 | 3.660 | 3.660 | one clock cycle |

"Before" is the CI of commit 81db463. Every figure agrees within its tolerance. The circuit in the second column
also has the divider's foot held closed until VBOOST is discharged and lgate's VDDLS detector, which act only at
power-down and release.

## The comparator's output loop at 5 fF

The clean-clone CI of commit 2f9907f stopped one of the twelve mismatch runs (tt sample 1) at 4.07872 us, "timestep
too small", cause unrecorded: x2 falling from 1.8 to 0.38 V, xb rising, PUMP rising through 0.59 V, with the pump
decision of a regulating output (the same event as the stops of design review E5). A copy of that run folder with
its `.spiceinit` stopped at the same timepoint. Further copies got capacitors in the comparator that carry no charge
until 4.0 us (each from its node to a far end that a B source holds at the node's voltage until then and releases to
VSS with a 2 ns time constant), so every timepoint up to 4.0 us is that of the stopped run.

| Added from 4.0 us | Outcome |
|---|---|
| none | stops at 4.07872 us |
| 3 fF on xb, x2, on, h and hs | finishes (t_ready 2.1589 us, droop 46.86 mV, vmin 3.2694 V) |
| 2 fF on xb, x2, on, h and hs | finishes (the same figures within 0.7 ns of recovery) |
| 3 fF on those five and on o1, o2, x and y | passes 4.08 us and stops at 9.70202 us, at the same kind of event |

The loop that closes through the hysteresis devices (x2 and xb to h, then o1 and o2) is what regenerates at the
decision, and its output-side nodes are the ones that needed more capacitance, while more on the slow nodes x and y
only moves the event. xb, x2, on, h and hs now carry 5 fF each, within the 3.7 to 5.7 fF that the drawn doubler's
smallest nodes extract at, and x, y, o1 and o2 keep theirs, so the slow second stage is not loaded further; the
whole delay still grows by 0.7 to 1.1 ns (below).

The comp bench then reads a delay of 21.2 ns at tt and 24.9 ns at ss_cold for 5 mV, against 20.5 and 23.8 ns with
3 fF, and a hysteresis of 9.17 and 8.39 mV (`signoff sim signoff/benlift.toml comp --corner C --samples 0`, runs
comp5-tt and comp5-ss of the tree of this change, schematic).

## clkgen's decision gate

The clean-clone CI of commit 7bc948d, with those loads, stopped the nominal top run at tt at 3.74807 us at the same
kind of event: x2 falling, PUMP rising through 0.52 V. PUMP there crosses the threshold of the NMOS input of
clkgen's decision gate (the OAI21 that takes PUMP, the forced decision and EN), whose output dn and stack nodes had no
wire load, and dn and the PMOS stack node were kicked 8 mV over VDDA in the last points. Copies of the run that keep
every timepoint up to 3.7 us gave these outcomes.

| Added from 3.7 us | Outcome |
|---|---|
| none | stops at 3.74807 us |
| 3 fF on the OAI21's output and both stack nodes | finishes |
| 3 fF more on the comparator's xb, x2, on, h and hs | finishes |
| 20 fF more on PUMP | finishes |

Every one of these passes this stop, so the runs do not single out a cause. The comparator's loop nodes already moved
one stop to another, so the OAI21 now carries 3 fF on its output and stack nodes, as a drawn gate would, and the
comparator keeps 5 fF.
