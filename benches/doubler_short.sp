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

* every plate and well starts where the phases at t = 0 put it, near the ceiling. Started 0.2 V low with the
* plates at 0 V, the output was still rising 4 mV per 0.2 us at the end and read 17 mV under the ceiling.
.ic v(vboost)={2 * vdd - 0.06} v(xdbl.wfa)={2 * vdd - 0.06} v(xdbl.wfb)={2 * vdd - 0.06}
.ic v(xdbl.tfa)={vdd} v(xdbl.tfb)={2 * vdd - 0.06} v(xdbl.bfb)={vdd}
.ic v(xdbl.tca)={2 * vdd - 0.06} v(xdbl.bca)={vdd} v(xdbl.tcb)={vdd}
.ic v(xdbl.wca)={2 * vdd - 0.06} v(xdbl.wcb)={2 * vdd - 0.06}

.control
save v(vboost)
tran 0.1n 3u 0 0.1n
meas tran vend avg v(vboost) from=2.8u to=3u
meas tran vmid avg v(vboost) from=2.6u to=2.8u
let ceiling_v = vend
let drift_mv = (vend - vmid) * 1e3
print ceiling_v drift_mv
.endc
.end
