# Time steps of the top bench

The first top run at tt took 9.6 CPU minutes for 1.2 us, with 13,660 timepoints. ngspice printed "Reducing trtol to
1 for xspice 'A' devices": the bench controller's digital devices cut the truncation tolerance of the whole circuit
from 7 to 1. With `.option xtrtol=7` the same 1.2 us took 6,669 timepoints. The bench controller has no analog
code model, so the tighter tolerance bought nothing.

The default reltol is no way out: with reltol 1e-3 the run stopped on a timestep too small near 0.5 us, so the
configuration keeps reltol 1e-4 with gear.
