benlift doubler, wake: p+ to n-well forward bias from power-down release through the first pumping cycles

* supply up with PD high, PD released at 200 ns
vdda vdda 0 pwl(0 0 50n {vdd})
vpd pd_src 0 pwl(0 0 50n {vdd} 200n {vdd} 201n 0)
rpd pd_src pd 50

* plate phases, 50 ohm and 1 ns edges. As clkgen does, every phase is low in power-down and until EN, pfb and pcb
* rise with EN at 575 ns, and a toggle every 25 ns from 600 ns keeps each pair complementary
vrun run 0 pwl(0 0 575n 0 576n 1)
vfine fine 0 pulse(0 1 600n 1n 1n 24n 50n)
vcoarse coarse 0 pulse(0 1 600n 1n 1n 24n 50n)
bpfa pfa_src 0 v = v(vdda) * v(run) * v(fine)
bpfb pfb_src 0 v = v(vdda) * v(run) * (1 - v(fine))
bpca pca_src 0 v = v(vdda) * v(run) * max(v(coarse), v(stop))
bpcb pcb_src 0 v = v(vdda) * v(run) * min(1 - v(coarse), 1 - v(stop))
rpfa pfa_src pfa 50
rpfb pfb_src pfb 50
rpca pca_src pca 50
rpcb pcb_src pcb 50

* coarse stop, latched at the first rise of its phase after VBOOST passes 3.1 V, as clkgen stops the coarse pair at
* the first skip, so pca rests high
aover [vboost] [over] over_adc
.model over_adc adc_bridge(in_low=3.1 in_high=3.1)
atick [coarse] [tick] tick_adc
.model tick_adc adc_bridge(in_low=0.5 in_high=0.5)
ahold [over held] next hold_or
.model hold_or d_or(rise_delay=0.1n fall_delay=0.1n)
alatch next tick null null held null stop_dff
.model stop_dff d_dff(clk_delay=1n)
astop [held] [stop] stop_dac
.model stop_dac dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

xdbl vdda 0 vboost pd pfa pfb pca pcb doubler

* discharged reservoir and load. The discharge switch is pdsw's device, which holds VBOOST at VSS until the PD fall.
xres vboost 0 cap_cmim w=100e-6 l=100e-6 m=10
rload vboost 0 1meg
xmdis vboost pd 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1

.control
tran 0.1n 2.4u 0 0.1n uic
meas tran tstop when v(stop)=0.5 rise=1
meas tran vboost_end_v find v(vboost) at=2.4u
let coarse_stop_us = tstop * 1e6
print coarse_stop_us
set filetype=binary
write doubler_wake.raw
.endc
.end
