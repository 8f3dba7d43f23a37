* wake_late: logic supply arriving 1 us after the power-down release, through lgate, lsup, lsdn and the sequencer

.include ../build/seq/benlift_seq.spice

* VDDA ramps with PD high as in the wake bench, and VDDL stays at 0 V until 1 us after the release
vvdda vdda_src 0 pwl(0 0 50n {vdd})
rvdda vdda_src VDDA 2
vvddl vddl_src 0 pwl(0 0 1.2u 0 1.25u {vddl})
rvddl vddl_src VDDL 2
vref VREF 0 0

* power-down released at 0.2 us and entered again at 3.7 us
vpd pd_src 0 pwl(0 0 50n {vdd} 0.2u {vdd} 0.201u 0 3.7u 0 3.701u {vdd})
rpd pd_src PD 50

* 20 MHz clock at VDDA level
vclk clk_src 0 pulse(0 {vdd} 60n 1n 1n 24n 50n)
rclk clk_src CLKO 50

* pump decisions fired until just after the clock edge at 2.51 us, well after EN, then skipped
vlp lp_src 0 pwl(0 0 50n {vdd} 2.512u {vdd} 2.513u 0)
rlp lp_src LPUMP 50

xgate VDDA VDDL 0 PD READYI VDDLS RSTN RST READY lgate
xsup VDDA 0 VDDLS ENL RSTN EN lsup
xsdn VDDLS 0 CLKO LPUMP RST CLKL LPUMPL RSTNL lsdn
xseq VDDLS 0 CLKL RSTNL LPUMPL ENL READYI benlift_seq

* wire loads as in the wake bench, READY without one
xwclk CLKL 0 cparasitic c=30f
xwen EN 0 cparasitic c=50f
xwrstn RSTN 0 cparasitic c=50f

.save v(PD) v(VDDA) v(VDDL) v(VDDLS) v(RSTN) v(RSTNL) v(EN) v(READY) v(CLKO) v(LPUMP)

* step bounded at 0.2 ns as in the wake bench
.tran 0.2n 3.8u uic

.control
run

* a failed measure leaves its vector as it was, so each starts from a value that no run gives
let failed = 0
let t_pd = -1
let t_vddls = -1
let t_rstn = -1
let t_en = -1
let en_high_v = -1
let t_skip = -1
let t_edge = -1
let t_ready_first = -1
let t_ready = -1
let vdda_up = -1
let vddl_up = -1
let vddls_at = -1
let rstnl_at = -1
let ready_high_v = -1
let ready_low_v = 1

meas tran vdda_up find v(VDDA) at=0.19u
meas tran vddl_up find v(VDDL) at=1.5u
if vdda_up < 0 | vddl_up < 0
  let failed = 1
  let vdda_up = 1
  let vddl_up = 1
end
let half_vdda = vdda_up / 2
let half_vddl = vddl_up / 2
let valid_vddls = 0.9 * vddl_up

meas tran t_pd when v(PD)=$&half_vdda fall=1
meas tran t_vddls when v(VDDLS)=$&valid_vddls rise=1 td=$&t_pd
meas tran vddls_at find v(VDDLS) at=$&t_vddls
meas tran rstnl_at find v(RSTNL) at=$&t_vddls
meas tran t_rstn when v(RSTN)=$&half_vdda rise=last
meas tran t_en when v(EN)=$&half_vdda rise=last
meas tran t_skip when v(LPUMP)=$&half_vdda fall=1 td=$&t_pd
meas tran t_ready_first when v(READY)=$&half_vddl rise=1 td=$&t_pd
meas tran t_ready when v(READY)=$&half_vddl rise=last

* the sequencer takes the skip on the first clock edge after it, two more edges through its synchroniser and
* state change, and 8 counting edges, so READY can rise no earlier than the 11th rising edge after the skip
meas tran t_edge when v(CLKO)=$&half_vdda rise=11 td=$&t_skip

let before_ready = t_ready - 10n
meas tran ready_high_v max v(READY) from=0 to=$&before_ready
meas tran ready_low_v min v(READY) from=0 to=$&before_ready

* EN before its true edge
let before_en = t_en - 10n
meas tran en_high_v max v(EN) from=0 to=$&before_en

if t_pd < 0 | t_vddls < 0 | vddls_at <= 0 | rstnl_at = -1 | t_rstn < 0 | t_en < 0 | en_high_v = -1
  let failed = 1
end
if t_skip < 0 | t_edge < 0 | t_ready_first < 0 | t_ready < 0 | ready_high_v = -1 | ready_low_v = 1
  let failed = 1
end

if failed = 0
  let rstnl_frac = rstnl_at / vddls_at
  let ready_after_skip_ns = 1e9 * (t_ready_first - t_edge)
  let excursions = vector(2)
  let excursions[0] = ready_high_v
  let excursions[1] = -ready_low_v
  let ready_excursion_v = vecmax(excursions)
  let t_vddls_us = 1e6 * (t_vddls - t_pd)
  let t_rstn_us = 1e6 * (t_rstn - t_pd)
  let t_en_us = 1e6 * (t_en - t_pd)
  let t_skip_us = 1e6 * (t_skip - t_pd)
  let t_ready_us = 1e6 * (t_ready_first - t_pd)
  let en_early_v = en_high_v
  print rstnl_frac ready_after_skip_ns ready_excursion_v en_early_v t_vddls_us t_rstn_us t_en_us t_skip_us t_ready_us
else
  echo "wake_late: a measure failed, no figure printed"
end
.endc

.end
