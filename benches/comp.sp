comp bench: trip points, delay and start-up of comp on the divider taps

.param vlo=3.25 vhi=3.35 tstep=3u

vdda vdda 0 'vdd'
vpd pds 0 pwl(0 'vdd' 100n 'vdd' 101n 0)
rpd pds pd 50
vref vrefs 0 1.2
rref vrefs vref 1k
vtap taplos 0 0
rtap taplos taplo 50

* divider-like source on the taps: the divider itself, fed from an ideal output node
vb vbs 0 pwl(0 {vlo} {tstep} {vlo} {tstep+1n} {vhi})
rb vbs vboost 10
xdiv vboost 0 fbh fbl divb divider
rdivb divb 0 150

xdut vdda 0 vref fbh fbl taplo pd pump comp

.save v(pump) v(vboost) i(vdda) @n.xdut.xmtail.nsg13_hv_nmos[ids]

.control
set ratio = 2.75
let tup = -1
let tdn = -1

* trip points on a slow triangle
alterparam vlo=3.25
alterparam vhi=3.25
reset
alter @vb[pwl] = [ 0 3.25 2u 3.25 10u 3.35 18u 3.25 ]
tran 2n 18u
meas tran tup when v(pump)=0.9 fall=1
meas tran tdn when v(pump)=0.9 rise=1 from=10u
meas tran vup find v(vboost) at=tup
meas tran vdn find v(vboost) at=tdn
let hyst_mv = (vup - vdn) * 1000
let vtrip_v = (vup + vdn) / 2
meas tran itail_start find @n.xdut.xmtail.nsg13_hv_nmos[ids] at=400n
meas tran itail_end find @n.xdut.xmtail.nsg13_hv_nmos[ids] at=1.9u
let startup_ratio = itail_start / itail_end
meas tran iavg avg i(vdda) from=1u to=1.9u
let i_ua = -iavg * 1e6
print vtrip_v hyst_mv i_ua startup_ratio

* 5 mV overdrive at the tap, from 20 mV on the other side
let vlo_up = vup - 0.020 * $ratio
let vhi_up = vup + 0.005 * $ratio
alter @vb[pwl] = [ 0 $&vlo_up 3u $&vlo_up 3.001u $&vhi_up ]
tran 0.1n 3.2u
let tpd_up = -1
meas tran tpd_up when v(pump)=0.9 fall=1 from=3u
let delay_up_ns = (tpd_up - 3u) * 1e9

let vhi_dn = vdn + 0.020 * $ratio
let vlo_dn = vdn - 0.005 * $ratio
alter @vb[pwl] = [ 0 $&vhi_dn 3u $&vhi_dn 3.001u $&vlo_dn ]
tran 0.1n 3.2u
let tpd_dn = -1
meas tran tpd_dn when v(pump)=0.9 rise=1 from=3u
let delay_dn_ns = (tpd_dn - 3u) * 1e9

let delay_ns = max(delay_up_ns, delay_dn_ns)
print delay_up_ns delay_dn_ns delay_ns
.endc
.end
