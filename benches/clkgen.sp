benlift clkgen: start-up sequence, coarse release, row force, clock-path current

* bench sources, 50 ohm and 1 ns edges
* CLK crosses mid-swing rising at 20.5 + 50k ns and falling at 45.5 + 50k ns
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 2250n 0 2251n {vdd})
rpd pd_src pd 50
ven en_src 0 pwl(0 0 300n 0 301n {vdd})
ren en_src en 50
vpump pump_src 0 pwl(0 {vdd} 702n {vdd} 703n 0 760n 0 761n {vdd} 1000n {vdd} 1001n 0 2080n 0 2081n {vdd} 2100n {vdd} 2101n 0)
rpump pump_src pump 50

* four rows at different phases of the clock, PUMP low but for row d's own pulse
* a mid low phase for the whole 500 ns, b 1 ns after a falling edge, c 0.5 ns before a rising edge, and d at the
* falling edge that samples a PUMP pulse, so that the toggle of PUMP's decision follows the row edge
vrow row_src 0 pwl(0 0 1203n 0 1204n {vdd} 1703n {vdd} 1704n 0
+ 1746n 0 1747n {vdd} 1846n {vdd} 1847n 0
+ 1919.5n 0 1920.5n {vdd} 2019.5n {vdd} 2020.5n 0
+ 2095n 0 2096n {vdd} 2195n {vdd} 2196n 0)
rrow row_src row 50

* plate driver inputs of the doubler and the shifter inputs
xdut vdda 0 clk pd row pump en pfa pfb pca pcb lpump clko taplo clkgen
xw1 pfa 0 cparasitic c=60f
xw2 pfb 0 cparasitic c=60f
xw3 pca 0 cparasitic c=180f
xw4 pcb 0 cparasitic c=180f
xw5 lpump 0 cparasitic c=10f
xw6 clko 0 cparasitic c=10f
xw7 taplo 0 cparasitic c=20f

.control
save v(clk) v(row) v(pfa) v(pfb) v(taplo) v(lpump) v(xdut.force) v(vdda) i(vdda)
tran 0.05n 2750n 0 0.05n uic
let clock = v(clk) / v(vdda)
let rowin = v(row) / v(vdda)
let fine = v(pfa) / v(vdda)
let tap = v(taplo) / v(vdda)
let fired = v(lpump) / v(vdda)
meas tran tck when clock=0.5 rise=1 td=400n
meas tran tpf when fine=0.5 cross=1 td=400n
meas tran ttap when tap=0.5 fall=1
meas tran tlp when fired=0.5 fall=1

* row edge to the first fine toggle, and the toggles while each row is high (PUMP is low but for row d's own)
meas tran tra when rowin=0.5 rise=1 td=1100n
meas tran trb when rowin=0.5 rise=1 td=1720n
meas tran trc when rowin=0.5 rise=1 td=1900n
meas tran trd when rowin=0.5 rise=1 td=2060n
meas tran tpa when fine=0.5 cross=1 td=1203.5n
meas tran tpb when fine=0.5 cross=1 td=1746.5n
meas tran tpc when fine=0.5 cross=1 td=1920n
meas tran tpd when fine=0.5 cross=1 td=2095.5n
let points = length(fine)
let step = abs(fine[1,points-1] - fine[0,points-2])
let after = time[1,points-1]
let swing_a = mean(step * (after gt tra) * (after lt 1703.5n)) * (points - 1)
let swing_b = mean(step * (after gt trb) * (after lt 1846.5n)) * (points - 1)
let swing_c = mean(step * (after gt trc) * (after lt 2020n)) * (points - 1)
let swing_d = mean(step * (after gt trd) * (after lt 2195.5n)) * (points - 1)

meas tran iclk avg i(vdda) from=1300n to=1500n
meas tran ipd avg i(vdda) from=2550n to=2750n
let forced_a = floor(swing_a + 0.5)
let forced_b = floor(swing_b + 0.5)
let forced_c = floor(swing_c + 0.5)
let forced_d = floor(swing_d + 0.5)
let row_pf_a_ns = (tpa - tra) * 1e9
let row_pf_b_ns = (tpb - trb) * 1e9
let row_pf_c_ns = (tpc - trc) * 1e9
let row_pf_d_ns = (tpd - trd) * 1e9
let clk_to_pf_ns = (tpf - tck) * 1e9
let taplo_clear_ns = ttap * 1e9
let lpump_fall_ns = tlp * 1e9
let clock_ua = -iclk * 1e6
let pd_na = -ipd * 1e9
print forced_a forced_b forced_c forced_d swing_a swing_b swing_c swing_d row_pf_a_ns row_pf_b_ns row_pf_c_ns row_pf_d_ns clk_to_pf_ns taplo_clear_ns lpump_fall_ns clock_ua pd_na
.endc
.end
