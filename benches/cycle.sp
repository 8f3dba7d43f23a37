benlift cycle: power-down asserted from regulation and released, a 300 ns pulse and a full discharge

.include macro_bench.spice

* bench controller, standing for the chip's timing generator; it counts READY's rises
* rise 1: the wake from cold, then 1 us of regulation and a 300 ns PD pulse
* rise 2: a row 1 us after READY, then PD 2 us after READY, held until the divider's foot opens and released 0.5 us
* later, the worst moment for a foot that opens at a VBOOST threshold
* rise 3: a row 1 us after READY, and the end of the run 2.1 us after READY, so the 2 us window closes inside the run
ahigh high_d tie_high
.model tie_high d_pullup
.model count_ff d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
acount1 high_d ready_d NULL NULL ready1_d NULL count_ff
acount2 ready1_d ready_d NULL NULL ready2_d NULL count_ff
acount3 ready2_d ready_d NULL NULL ready3_d NULL count_ff

.model after_1u d_buffer(rise_delay=1u fall_delay=1n)
.model after_1u3 d_buffer(rise_delay=1.3u fall_delay=1n)
.model after_1u5 d_buffer(rise_delay=1.5u fall_delay=1n)
.model after_2u d_buffer(rise_delay=2u fall_delay=1n)
.model after_0u5 d_buffer(rise_delay=0.5u fall_delay=1n)
.model after_2u1 d_buffer(rise_delay=2.1u fall_delay=1n)
.model gate_and d_and(rise_delay=1n fall_delay=1n)
.model gate_or d_or(rise_delay=1n fall_delay=1n)
.model gate_not d_inverter(rise_delay=1n fall_delay=1n)

* short power-down
ashort_on ready1_d short_on_d after_1u
ashort_off ready1_d short_off_d after_1u3
ashort_offn short_off_d short_offn_d gate_not
ashort [short_on_d short_offn_d] pd_short_d gate_and

* long power-down, released 0.5 us after the foot opens
afoot [xdut.xpds.foot] [foot_d] foot_bridge
.model foot_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
afootn foot_d footn_d gate_not
along_on ready2_d long_on_d after_2u
aopened long_on_d footn_d NULL NULL opened_d NULL count_ff
alate opened_d late_d after_0u5
alaten late_d laten_d gate_not
along [long_on_d laten_d] pd_long_d gate_and

apd [pd_short_d pd_long_d] pd_ctl_d gate_or
apdtail [pd_ctl_d] [pd_tail] pd_dac
.model pd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* a row after each release
arow2_on ready2_d row2_on_d after_1u
arow2_off ready2_d row2_off_d after_1u5
arow2_offn row2_off_d row2_offn_d gate_not
arow2 [row2_on_d row2_offn_d] row2_d gate_and
arow3_on ready3_d row3_on_d after_1u
arow3_off ready3_d row3_off_d after_1u5
arow3_offn row3_off_d row3_offn_d gate_not
arow3 [row3_on_d row3_offn_d] row3_d gate_and
arow [row2_d row3_d] row_d gate_or

* end of the run
aend ready3_d end_d after_2u1
adone [end_d] [finish] mark_dac
.model mark_dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

.control
save v(finish) v(vboost) v(ready) v(pd) v(row) v(vdda) v(vddl) v(xdut.xpds.foot) v(xdut.fbh) v(xdut.divb)
stop when v(finish) > 0.5
tran 1n 30u 0 1n uic
rusage all

let half_vdd = 0.5 * v(vdda)[length(v(vdda)) - 1]
let half_vddl = 0.5 * v(vddl)[length(v(vddl)) - 1]

* edges: PD's second and third falls are the two releases
meas tran t_ready1 when v(ready)=$&half_vddl rise=1
meas tran t_pd_short when v(pd)=$&half_vdd rise=2
meas tran t_release_short when v(pd)=$&half_vdd fall=2
meas tran t_ready2 when v(ready)=$&half_vddl rise=2
meas tran t_pd_long when v(pd)=$&half_vdd rise=3
meas tran t_foot_open when v(xdut.xpds.foot)=$&half_vdd fall=1 td=$&t_pd_long
meas tran t_release_long when v(pd)=$&half_vdd fall=3
meas tran t_ready3 when v(ready)=$&half_vddl rise=3

* levels held in regulation before each power-down: from READY to the PD pulse, and from READY to the row
let from1 = t_ready1 + 100n
meas tran level_short avg v(vboost) from=$&from1 to=$&t_pd_short
let from2 = t_ready2 + 100n
let to2 = t_ready2 + 1u
meas tran level_long avg v(vboost) from=$&from2 to=$&to2

meas tran vboost_ready_short find v(vboost) at=$&t_ready2
meas tran vboost_ready_long find v(vboost) at=$&t_ready3
meas tran vboost_release_short find v(vboost) at=$&t_release_short
meas tran vboost_release_long find v(vboost) at=$&t_release_long

* lowest output over the 2 us after each READY, its row included
let end2 = t_ready2 + 2u
let end3 = t_ready3 + 2u
meas tran vmin_short min v(vboost) from=$&t_ready2 to=$&end2
meas tran vmin_long min v(vboost) from=$&t_ready3 to=$&end3

* tap ratio at each release and at the end, against the divider's 4 / 11
meas tran fbh_release_long find v(xdut.fbh) at=$&t_release_long
let end_point = length(v(vboost)) - 1
let ratio_end = v(xdut.fbh)[end_point] / v(vboost)[end_point]

let wake_short_us = 1e6 * (t_ready2 - t_release_short)
let wake_long_us = 1e6 * (t_ready3 - t_release_long)
let ready_err_short_pct = 100 * abs(vboost_ready_short - level_short) / level_short
let ready_err_long_pct = 100 * abs(vboost_ready_long - level_long) / level_long
let foot_to_release_us = 1e6 * (t_release_long - t_foot_open)
let pd_long_us = 1e6 * (t_release_long - t_pd_long)
print wake_short_us wake_long_us ready_err_short_pct ready_err_long_pct vmin_short vmin_long
print level_short level_long vboost_ready_short vboost_ready_long vboost_release_short vboost_release_long
print foot_to_release_us pd_long_us fbh_release_long ratio_end
.endc
.end
