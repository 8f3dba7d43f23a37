benlift doubler: fine pair ceiling, reverse charge and plate timing at light load

* bench sources, 50 ohm and 1 ns edges
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 21n 0)
rpd pd_src pd 50
vpump pump_src 0 {vdd}
rpump pump_src pump 50
ven en_src 0 {vdd}
ren en_src en 50
rrow row 0 50

* the short pd pulse at the start only sets the flip-flops; the coarse plates are tied, one high and one low
xclk vdda 0 clk pd row pump en pfa pfb pca_open pcb_open lpump clko taplo clkgen
xdbl vdda 0 vbd pd pfa pfb vdda 0 doubler
vrev vbd vboost 0
xres vboost 0 reservoir
rload vboost 0 1meg

* vboost starts near its ceiling so that it settles within the run, and the plates and wells start where the
* reset phases put them. With vboost held the operating point fails at ss_cold unless every node has a
* 1 Tohm shunt, which adds picoamperes to a 3.4 uA load.
.option rshunt=1e12
.ic v(vboost)=3.4 v(vbd)=3.4 v(xdbl.tfa)=1.8 v(xdbl.tfb)=3.4 v(xdbl.tca)=3.4 v(xdbl.tcb)=1.8
.ic v(xdbl.bfb)=1.8 v(xdbl.bca)=1.8
.ic v(xdbl.wfa)=3.4 v(xdbl.wfb)=3.4 v(xdbl.wca)=3.4 v(xdbl.wcb)=3.4

.control
save v(vboost) i(vrev) v(xdbl.bfa) v(clk) v(vdda)
tran 0.05n 4u 0 0.05n
let irev = (i(vrev) - abs(i(vrev))) / 2
let plate = v(xdbl.bfa) / v(vdda)
let clock = v(clk) / v(vdda)
meas tran vend avg v(vboost) from=3.8u to=4u
meas tran vmid avg v(vboost) from=3.3u to=3.5u
meas tran qrev integ irev from=3.6u to=4u
meas tran t10r when plate=0.1 rise=1 td=3.8u
meas tran t90r when plate=0.9 rise=1 td=3.8u
meas tran t90f when plate=0.9 fall=1 td=3.8u
meas tran t10f when plate=0.1 fall=1 td=3.8u
meas tran tclkr when clock=0.5 rise=1 td=3.8u
meas tran tclkf when clock=0.5 fall=1 td=3.8u
meas tran tplr when plate=0.5 rise=1 td=3.8u
meas tran tplf when plate=0.5 fall=1 td=3.8u
let ceiling_v = vend
let drift_mv = (vend - vmid) * 1e3
let reverse_pc = -qrev / 16 * 1e12
* 16 crossings in the window, each on a 20 pF fine plate
let reverse_mv = reverse_pc / 20 * 1e3
let plate_edge_ns = (t90r - t10r) * 1e9
let plate_fall_ns = (t10f - t90f) * 1e9
let delay_a = tplr - tclkr
let delay_b = tplr - tclkf
let delay_c = tplf - tclkr
let delay_d = tplf - tclkf
let clk_to_plate_ns = 0
if delay_a > 0 & delay_a < 25n
  let clk_to_plate_ns = delay_a * 1e9
end
if delay_b > 0 & delay_b < 25n
  let clk_to_plate_ns = delay_b * 1e9
end
let clk_to_plate_fall_ns = 0
if delay_c > 0 & delay_c < 25n
  let clk_to_plate_fall_ns = delay_c * 1e9
end
if delay_d > 0 & delay_d < 25n
  let clk_to_plate_fall_ns = delay_d * 1e9
end
print ceiling_v drift_mv reverse_pc reverse_mv plate_edge_ns plate_fall_ns clk_to_plate_ns clk_to_plate_fall_ns
.endc
.end
