# Doubler bench operating point at ss_cold

With VBOOST started at 3.4 V by `.ic`, the operating point of the doubler bench failed at ss_cold (gmin and source stepping both gave up), although the same deck converged at tt once the top plates and n-wells were set as well. The floating wells and plates of the cross-coupled pair leave the held state badly conditioned. The failing run was the first `signoff sim signoff/benlift.toml doubler --corner ss_cold`.

Skipping the operating point with `uic` did not help, because the kit's MIM capacitor has an internal node behind a 55 mohm resistor that `.ic` does not reach, so the reservoir started empty and the run measured a ramp (2.83 V at 4 us). The bench now keeps the operating point and adds `.option rshunt=1e12`, which gives every node a path to ground and costs a few picoamperes against the 3.4 uA load.
