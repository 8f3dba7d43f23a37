# Operating point of the whole macro

The top bench at ss_cold and the pd bench at ff_hot stopped before the transient began. Dynamic gmin stepping, true
gmin stepping and source stepping all failed on the full macro in power-down, where the bottom plates, the divider
and the switched logic supply float behind devices that are off. The tt operating point converged only through
source stepping.

The top, avg and pd benches now start from zero with `uic`. Both supplies, the reference and the reset bus ramp up
in 50 ns with PD held high, which is also the supply rule of the macro, and PD is released at 0.2 us as before.
Runs: `signoff sim signoff/benlift.toml pd --corner ff_hot --samples 0` (6.1 nA) and the top bench at ss_cold.
