benlift doubler, short: fine pair ceiling at light load from ideal plate phases

* plate phases with 50 ohm and 1 ns edges, the fine pair complementary at 20 MHz, the coarse pair held
vdda vdda 0 {vdd}
vpfa pfa_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rpfa pfa_src pfa 50
vpfb pfb_src 0 pulse({vdd} 0 10n 1n 1n 24n 50n)
rpfb pfb_src pfb 50
vpca pca_src 0 {vdd}
rpca pca_src pca 50
rpcb pcb 0 50
rpd pd 0 50

xdbl vdda 0 vboost pd pfa pfb pca pcb doubler
xres vboost 0 cap_cmim w=100e-6 l=100e-6 m=10
rload vboost 0 1meg

* vboost starts a little under its ceiling, so that it settles within the run
.ic v(vboost)={2 * vdd - 0.2}

.control
save v(vboost)
tran 0.1n 1.5u 0 0.1n
meas tran vend avg v(vboost) from=1.3u to=1.5u
meas tran vmid avg v(vboost) from=1.1u to=1.3u
let ceiling_v = vend
let drift_mv = (vend - vmid) * 1e3
print ceiling_v drift_mv
.endc
.end
