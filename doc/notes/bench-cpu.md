# CPU time of the long benches

A top run costs what ngspice spends evaluating the transistors: device load is 81% of the analysis time, the matrix
factor 8%, the solve 2.5% and the truncation check 1.7% (top at ss_cold, run b-ss_cold below, `rusage all`). Every
timepoint takes at least two Newton iterations, and the run took 132,054 iterations over 27,924 accepted and 8,802
rejected timepoints. The rejections are on truncation error: with `itl4=30` in place of 10 a copy of the ss_cold run
at commit 3828e43 took exactly the same iterations, so Newton never reached its limit there.

The macro has 519 MOS devices and the bench row 64 more. clkgen holds 322 of them, 112 in its four toggle flip-flops,
against 94 in the doubler and 43 in the comparator, so about half of the load time is clkgen.

## Where the time goes

Accepted timepoints by phase, from the waveforms of the before runs. A step at the cap is one of exactly 1 ns.

| Phase | ss_cold points | at the 1 ns cap | tt points | at the 1 ns cap |
|---|---|---|---|---|
| Supply ramp, to PD release at 0.201 us | 330 | 50% | 327 | 50% |
| Wake, PD release to READY | 16,831 | 12% | 10,260 | 16% |
| Regulation, READY to the row | 5,970 | 26% | 7,980 | 32% |
| Row and the 300 ns after it | 3,036 | 16% | 2,383 | 25% |
| Power-down tail | 1,755 | 55% | 1,434 | 54% |

Wake is 60% of the points at ss_cold, where it lasts 3.7 us with both pairs pumping: about 230 points a clock period,
nearly all in the 11 ns after each clock edge, while the plates switch and charge moves into VBOOST. In regulation a
period takes about 140 points, of which about 40 sit on the cap between the edges. The step cap binds on 19% of all
points at ss_cold and 25% at tt, so removing it could save at most those.

No node forces tiny steps. The run at ss_cold has 26 steps under 5 ps, at the clock edges (clkgen's ck and ckn) and at
PD release.

Output is cheap. `wrdata` of top.dat (47 MB) and `write` of top_nodes.raw (70 MB) take about 0.6 s and 0.5 s, timed by
loading the raw file of a ss_cold run into ngspice and writing both again. Saving the 237 node vectors costs about 3%:
the first 2.5 us at tt took 149.5 s with them and 144.4 s without, two copies run side by side with the same
timepoints.

## Levers tried

Copies of the run folders of `signoff sim signoff/benlift.toml top --corner C --samples 0 -j 1` at commit 3828e43
(before the comparator, doubler and clkgen changes of 475a771), schematic leaf cells with the doubler as extracted,
rerun by hand with one change each. Iterations are the figure to compare, because the CPU seconds moved by up to 15%
with the machine's load (load average 2 to 12).

| Setting | Corner | Iterations | Accepted points | Outcome |
|---|---|---|---|---|
| as committed (step cap 1 ns, trtol 14) | ss_cold | 138,195 | 29,133 | finishes |
| as committed | tt | 102,213 | 23,350 | finishes |
| rshunt left out | ss_cold | 138,295 | 29,159 | finishes |
| rshunt 1e13 in place of 1e12 | ss_cold | | | stops at 4.3596 us |
| step cap 2 ns | ss_cold | 129,783 (-6%) | 26,105 | finishes |
| step cap 2 ns, convergence limit off | tt | 92,401 (-10%) | 19,489 | finishes |
| step cap 4 ns | ss_cold | | | stops at 396 ns |
| step cap 5 ns | ss_cold | | | stops at 17.6 ns |
| step cap 5 ns, rshunt left out | ss_cold | | | stops at 5.27 us |
| step cap 10 ns, rshunt left out | ss_cold | 125,520 (-9%) | 24,646 | finishes |
| trtol 20 | ss_cold | 125,387 (-9%) | 26,219 | finishes |
| chgtol 1e-13 | ss_cold | | | stops at 4.369 us |
| step cap 2 ns, trtol 20, convergence limit off | ss_cold | | | stops at 2.164 us |
| itl4 30 | ss_cold | 138,195 | 29,133 | the committed run exactly |

The levers that keep the circuit and stimulus are worth 6 to 10% each, and small changes of the same settings stop runs
on a timestep too small. Every stop in the table reads "cause unrecorded", and the printed step is the minimum step
over 8, so Newton failed even at the minimum step.

## Why figures jump between settings

Three figures move in steps whenever a setting moves the time points, however little. A change of 1 pS on every node
(rshunt left out) moved recover_ns at ss_cold from 102.3 to 87.4 ns. The bench controller issues ROW at the third
comparator firing after READY, and a firing is where VBOOST, falling at about 13 mV a microsecond, crosses the trip
point. A tenth of a millivolt there moves ROW by about 7 ns against CLK, and the recovery ends on a pump edge, so
recover_ns plus the row's delay after the preceding CLK edge stays constant while recover_ns itself moves by up to one
half period (25 ns).

| Run (ss_cold, 3828e43) | Row's delay after a CLK edge (ns) | recover_ns | sum |
|---|---|---|---|
| as committed | 10.3 | 102.27 | 112.6 |
| convergence limit off | 10.0 | 102.52 | 112.5 |
| step cap 2 ns | 16.4 | 96.20 | 112.6 |
| step cap 10 ns, rshunt left out | 22.8 | 90.86 | 113.7 |
| rshunt left out | 0.9 | 87.44 | 88.3 |
| trtol 20 | 3.8 | 84.69 | 88.5 |

Below about 5 ns the sum drops by one half period, since the packet that ends the recovery then lands on the earlier
edge. In the same way vmax_v at tt is the overshoot at the first skip, whose height depends on how many packets land
after the trip, so it moves by one packet (3.3 mV with the step cap at 2 ns and the convergence limit off). t_ready_us
moves by a whole clock cycle when a skip decision changes edge (50.0 ns with the step cap at 2 ns at ss_cold). These
steps are larger than the agreement tolerances of 5 ns, 2 mV and one clock cycle, so no setting that moves the time
points can be shown to agree on them with one run per corner.

| Figure | tolerance | ss_cold committed | cap 2 ns | trtol 20 | tt committed | cap 2 ns, limit off |
|---|---|---|---|---|---|---|
| reset_err_mv | 1 mV | 1.9272 | 1.9277 | 1.9301 | 2.0633 | 2.0639 |
| vmin_v | 2 mV | 3.28368 | 3.28378 | 3.28431 | 3.28191 | 3.28233 |
| vmax_v | 2 mV | 3.32206 | 3.32156 | 3.32211 | 3.33542 | 3.33212 |
| recover_ns | 5 ns | 102.27 | 96.20 | 84.69 | 45.98 | 43.43 |
| t_ready_us | 0.05 us | 3.90967 | 3.85964 | 3.90966 | 2.50886 | 2.50887 |
| vdev_max_v | | 3.37861 | 3.37890 | 3.37802 | 3.49355 | 3.49427 |
| vnode_min_v | | -0.2641 | -0.2631 | -0.2595 | -0.2007 | -0.2101 |

None of these levers is adopted: each misses recover_ns or vmax_v, by the steps above.

## Stops on a timestep too small

XSPICE clips each analog input of a code model to 0.1 V, or a quarter of its value, per Newton iteration, and counts
every clipped input as not converged. Every code model in these benches only senses its input (the adc_bridge devices
of the bench and of the sequencer), so the clip changes no converged solution, only the iterations and, through them,
the steps. With it taken out of play (`.option convstep=100 convabsstep=100`) three stopped runs went through:

| Run | As committed | Convergence limit off |
|---|---|---|
| ss_cold sample 3 of the CI run of bd0ed75, its run folder rerun | stops at 5.18854 us after 204,340 iterations | finishes in 132,724 iterations, vmin_v 3.2776, vmax_v 3.3150 |
| ss_cold at 3828e43 with rshunt 1e13, to 4.5 us | stops at 4.35961 us after 186,436 iterations | reaches 4.5 us in 94,861 iterations |
| ss_cold at 3828e43 with the step cap at 4 ns, to 450 ns | stops at 396 ns | reaches 450 ns |

The stop at 4.36 us was the same instant with the bench's bridge on PUMP tied low, and with the bridges on READY and
VBOOST tied low, so it lies with the sequencer's input bridge, the only other code model with analog inputs. The clock
hold of the co-simulated sequencer (doc/notes/bench-cosim-clock-hold.md) takes away the same stop in regulation; the
option also covers the bridges before READY. Two other kinds of stop remain: at 14 to 18 ns in the supply ramp with a
step cap of 5 ns or more, and at 2.164 us at a comparator transition with the step cap at 2 ns and trtol 20. Their
cause was not found.

The CI run of commit 81db463, with the option set, still stopped three top runs and the avg run, and two of those
three top runs finish with the option left out, so the option moves which runs stop rather than removing the stops
(doc/notes/bench-cosim-clock-hold.md). It stays, because its figures agree with the old setting's.

## Adopted

The long benches set `.option convstep=100 convabsstep=100` (macro_bench.spice), and the top and avg decks print
`rusage all`, so that the logs carry timepoints, rejections and iterations. Runs are `signoff sim signoff/benlift.toml
BENCH --corner C --samples 0 -j 1` at commit 475a771, before (b-C) and after (a-C), schematic leaf cells with the
doubler as extracted.

| Figure | tt before | tt after | ss_cold before | ss_cold after | tolerance |
|---|---|---|---|---|---|
| reset_err_mv (mV) | 2.06826 | 2.06824 | 1.92484 | 1.92423 | 1 mV |
| vmin_v (V) | 3.28213 | 3.28213 | 3.28369 | 3.28370 | 2 mV |
| vmax_v (V) | 3.33048 | 3.33047 | 3.32120 | 3.32119 | 2 mV |
| recover_ns (ns) | 46.785 | 46.750 | 89.155 | 88.968 | 5 ns |
| t_ready_us (us) | 2.45886 | 2.45886 | 3.70966 | 3.70966 | 0.05 us |
| vdev_max_v (V) | 3.47153 | 3.47166 | 3.37004 | 3.37110 | |
| vnode_min_v (V) | -0.21013 | -0.20974 | -0.23765 | -0.23704 | |
| ready_excursion_v (V) | 0.06245 | 0.06245 | 0.08486 | 0.09536 | |

Every figure agrees within its tolerance. The row starts within 0.2 ns of the same instant in both, so recover_ns
compares like with like here. READY's excursion at ss_cold moves by 10 mV, inside its own row (0.2 V).

| Run | CPU before (s) | CPU after (s) | Iterations before | Iterations after |
|---|---|---|---|---|
| top tt | 316 | 276 | 98,083 | 98,201 |
| top ss_cold | 435 | 372 | 132,054 | 131,762 |
| top ff_hot | 321 | 357 | 98,268 | 97,897 |
| avg tt | 644 | 666 | 203,216 | 202,523 |

The iterations agree within 0.4%, so the change saves no CPU. The seconds differ by the machine's load, which was
between 6 and 12 during these runs. The avg figure is 20.788 uA before and 20.789 uA after.

## Targets not met

On the circuit of 475a771 a top run at ss_cold takes 435 s and the avg run 644 s, against 360 s and 600 s. The levers
that keep the circuit and stimulus give 6 to 10% each and cannot be shown to keep the figures (above). Most of the
cost is the device count and the event rate of clkgen and the doubler, which this work leaves alone.
