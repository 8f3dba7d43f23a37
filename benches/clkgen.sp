benlift clkgen: start-up sequence, coarse release, row force pulse and clock-path current

* bench sources, 50 ohm and 1 ns edges
vdda vdda 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0 1500n 0 1501n {vdd})
rpd pd_src pd 50
ven en_src 0 pwl(0 0 300n 0 301n {vdd})
ren en_src en 50
vpump pump_src 0 pwl(0 {vdd} 702n {vdd} 703n 0 760n 0 761n {vdd} 1000n {vdd} 1001n 0)
rpump pump_src pump 50
vrow row_src 0 pwl(0 0 1203n 0 1204n {vdd})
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
save v(clk) v(pfa) v(pfb) v(taplo) v(lpump) v(xdut.force) v(vdda) i(vdda)
tran 0.05n 2000n 0 0.05n uic
let clock = v(clk) / v(vdda)
let force = v(xdut.force) / v(vdda)
let fine = v(pfa) / v(vdda)
let tap = v(taplo) / v(vdda)
let fired = v(lpump) / v(vdda)
meas tran tf1 when force=0.5 rise=1 td=1000n
meas tran tf2 when force=0.5 fall=1 td=1000n
meas tran tck when clock=0.5 rise=1 td=400n
meas tran tpf when fine=0.5 cross=1 td=400n
meas tran ttap when tap=0.5 fall=1
meas tran tlp when fired=0.5 fall=1
meas tran iclk avg i(vdda) from=1300n to=1500n
meas tran ipd avg i(vdda) from=1800n to=2000n
let force_ns = (tf2 - tf1) * 1e9
let clk_to_pf_ns = (tpf - tck) * 1e9
let taplo_clear_ns = ttap * 1e9
let lpump_fall_ns = tlp * 1e9
let clock_ua = -iclk * 1e6
let pd_na = -ipd * 1e9
print force_ns clk_to_pf_ns taplo_clear_ns lpump_fall_ns clock_ua pd_na
.endc
.end
