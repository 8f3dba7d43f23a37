* wake: power-down release through lgate, lsup, lsdn and the synthesised sequencer

.include ../build/seq/benlift_seq.spice

* both supplies ramp up from zero in 50 ns with PD held high, as in the top bench, so READY is judged from the
* first millivolts of VDDL
vvdda vdda_src 0 pwl(0 0 50n {vdd})
rvdda vdda_src VDDA 2
vvddl vddl_src 0 pwl(0 0 50n {vddl})
rvddl vddl_src VDDL 2
vref VREF 0 0

* power-down released at 0.2 us and entered again at 1.7 us
vpd pd_src 0 pwl(0 0 50n {vdd} 0.2u {vdd} 0.201u 0 1.7u 0 1.701u {vdd})
rpd pd_src PD 50

* 20 MHz clock at VDDA level
vclk clk_src 0 pulse(0 {vdd} 60n 1n 1n 24n 50n)
rclk clk_src CLKO 50

* pump decisions: fired until just after a clock edge at 1.01 us, then skips
vlp lp_src 0 pwl(0 0 50n {vdd} 1.012u {vdd} 1.013u 0)
rlp lp_src LPUMP 50

xgate VDDA VDDL 0 PD READYI VDDLS RSTN RST READY lgate
xsup VDDA 0 VDDLS ENL RSTN EN lsup
xsdn VDDLS 0 CLKO LPUMP RST CLKL LPUMPL RSTNL lsdn
xseq VDDLS 0 CLKL RSTNL LPUMPL ENL READYI benlift_seq

* wire loads; READY is left without one, as in the top bench, because a wire would hold it down by its charge
* alone during the supply ramp and hide a pull-up that conducts
xwclk CLKL 0 cparasitic c=30f
xwen EN 0 cparasitic c=50f
xwrstn RSTN 0 cparasitic c=50f

.save v(PD) v(VDDA) v(VDDL) v(VDDLS) v(RSTN) v(EN) v(READY) i(vvddl)

* the step stays at 0.2 ns or below: with 1 ns steps, ss_cold stops on a timestep too small
* where the reset flops settle while VDDLS ramps through 0.8 V
.tran 0.2n 1.8u uic

.control
run
meas tran vdda_up find v(VDDA) at=0.19u
meas tran vddl_up find v(VDDL) at=0.19u
let half_vdda = vdda_up / 2
let half_vddl = vddl_up / 2
let high_vddls = 1.8 * half_vddl
meas tran i_pd avg i(vvddl) from=0.1u to=0.195u
meas tran t_pd when v(PD)=$&half_vdda fall=1
meas tran t_vddls when v(VDDLS)=$&high_vddls rise=1 td=$&t_pd
meas tran t_rstn when v(RSTN)=$&half_vdda rise=1 td=$&t_pd
meas tran t_en when v(EN)=$&half_vdda rise=1 td=$&t_pd
meas tran t_ready when v(READY)=$&half_vddl rise=last
meas tran en_pd_v find v(EN) at=1.79u
meas tran ready_pd_v find v(READY) at=1.79u

* READY crossings of half VDDL before its last rise
let ready_high = v(READY) gt half_vddl
let early = time lt t_ready
let steps = length(ready_high)
let ready_edges = abs(ready_high[1,steps - 1] - ready_high[0,steps - 2]) * early[1,steps - 1]
let ready_glitches = mean(ready_edges) * length(ready_edges)

* largest READY excursion from 0 V before its true edge
let before_ready = t_ready - 10n
meas tran ready_high_v max v(READY) from=0 to=$&before_ready
meas tran ready_low_v min v(READY) from=0 to=$&before_ready
let excursions = vector(2)
let excursions[0] = ready_high_v
let excursions[1] = -ready_low_v
let ready_excursion_v = vecmax(excursions)

let t_vddls_ns = 1e9 * (t_vddls - t_pd)
let t_rstn_ns = 1e9 * (t_rstn - t_pd)
let t_en_us = 1e6 * (t_en - t_pd)
let t_ready_us = 1e6 * (t_ready - t_pd)
let i_pd_na = -1e9 * i_pd
print t_vddls_ns t_rstn_ns ready_glitches ready_excursion_v t_en_us t_ready_us i_pd_na en_pd_v ready_pd_v
.endc

.end
