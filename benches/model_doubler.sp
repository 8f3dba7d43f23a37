benlift model: charge per transfer of each doubler pair, from EN on a discharged output to rested fine transfers

* plate phases at the bench clock's edges (rising at 105.5 ns + 50 ns k), 50 ohm and 1 ns edges. PD is released at
* 100 ns and every phase stays low until EN, 658 ns later as in the macro's wake-up, when PFB and PCB rise
vdda vdda_src 0 {vdd}
vsupply vdda_src vdda 0
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 50
vrun run 0 pwl(0 0 758.6n 0 759.6n 1)

* both pairs toggle at every edge from the falling edge at 780.5 ns; the coarse pair stops at the first of its
* rising phases after VBOOST passes 3.2 V, as clkgen stops it at the first skip once the low tap, which lags the
* ramp, reaches its trip, and rests with PCA high
vtoggle toggle 0 pulse(0 1 780n 1n 1n 24n 50n)

* from 2380.5 ns the fine pair toggles at one edge in four, against a 100 uA sink, so each transfer starts rested
vrested rested 0 pulse(0 1 2380n 1n 1n 99n 200n)
vlate late 0 pwl(0 0 2310n 0 2311n 1)
bfine fine 0 v = (1 - v(late)) * v(toggle) + v(late) * v(rested)
isink vboost 0 pwl(0 0 2310n 0 2311n 100u)

bpfa pfa_src 0 v = {vdd} * v(run) * v(fine)
bpfb pfb_src 0 v = {vdd} * v(run) * (1 - v(fine))
bpca pca_src 0 v = {vdd} * v(run) * max(v(toggle), v(stop))
bpcb pcb_src 0 v = {vdd} * v(run) * min(1 - v(toggle), 1 - v(stop))
rpfa pfa_src pfa 50
rpfb pfb_src pfb 50
rpca pca_src pca 50
rpcb pcb_src pcb 50

aover [vboost] [over] over_adc
.model over_adc adc_bridge(in_low=3.2 in_high=3.2)
atick [toggle] [tick] tick_adc
.model tick_adc adc_bridge(in_low=0.5 in_high=0.5)
ahold [over held] next hold_or
.model hold_or d_or(rise_delay=0.1n fall_delay=0.1n)
alatch next tick null null held null stop_dff
.model stop_dff d_dff(clk_delay=1n)
astop [held] [stop] stop_dac
.model stop_dac dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)

* the doubler's output current through vout into a bench capacitor of the reservoir's size, a divider's load and
* pdsw's discharge device; the reservoir cell itself is measured in the row deck
xdbl vdda 0 vbd pd pfa pfb pca pcb doubler
vout vbd vboost 0
xres vboost 0 cap_cmim w=100e-6 l=100e-6 m=10
rload vboost 0 1.1meg
xmdis vboost pd 0 0 sg13_hv_nmos w=8u l=1u ng=2 m=1

* the top bench's solver settings
.option trtol=14 xtrtol=14 klu

.control
save v(vboost) i(vout) i(vsupply) v(stop)
tran 1n 3.1u 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata model_doubler.dat v(vboost) i(vout) i(vsupply) v(stop)
rusage all
.endc
.end
