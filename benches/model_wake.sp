benlift model: whole macro from PD release to READY, the top bench's circuit and stimulus

.include macro_bench.spice
.include row_at_firing.spice

* READY over VDDL, for the stop at READY
bready ready_share 0 v = v(ready) / {vddl}

.control
save v(vboost) v(ready) v(pd) v(ready_share) v(xdut.en) v(xdut.taplo) v(xdut.lpump)
stop when v(ready_share) > 0.8
tran 1n 16u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata model_wake.dat v(vboost) v(ready) v(pd) v(xdut.en) v(xdut.taplo) v(xdut.lpump)
rusage all
.endc
.end
