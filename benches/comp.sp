comp alone on the divider taps

vdda vdda 0 'vdd'
vpd pds 0 pwl(0 'vdd' 100n 'vdd' 101n 0)
rpd pds pd 50
vref vrefs 0 1.2
rref vrefs vref 1k
vtap taplos 0 0
rtap taplos taplo 50

* taps through the divider's Thevenin impedance, the 1.1 Mohm string with 13.2 pF of tap caps on each tap
vfb fbs 0 pwl(0 1.17 1u 1.17)
rfbh fbs fbh 255k
cfbh fbs fbh 13.2p
efbl fbls 0 fbs 0 1.05
rfbl fbls fbl 260k
cfbl fbls fbl 13.2p

xdut vdda 0 vref fbh fbl taplo pd pump comp

.save v(pump) v(fbs) i(vdda) @n.xdut.xmtail.nsg13_hv_nmos[ids]

.control
set ratio = 2.75
let tup = -1
let tdn = -1
let vup = 0
let vdn = 0

* trip points on a slow triangle
alter @vfb[pwl] = [ 0 1.17 2u 1.17 10u 1.23 18u 1.17 ]
tran 2n 18u
meas tran tup when v(pump)=0.9 fall=1 from=1u
meas tran tdn when v(pump)=0.9 rise=1 from=10u
meas tran vup find v(fbs) at=tup
meas tran vdn find v(fbs) at=tdn
let hyst_mv = (vup - vdn) * 1000 * $ratio
let vtrip_v = (vup + vdn) / 2 * $ratio
meas tran itail_start find @n.xdut.xmtail.nsg13_hv_nmos[ids] at=400n
meas tran itail_end find @n.xdut.xmtail.nsg13_hv_nmos[ids] at=1.9u
let startup_ratio = itail_start / itail_end
meas tran iavg avg i(vdda) from=1u to=1.9u
let i_ua = -iavg * 1e6
print vtrip_v hyst_mv i_ua startup_ratio
set vup = "$&vup"
set vdn = "$&vdn"

* 5 mV overdrive at the tap from 5 mV on the other side, state set from 20 mV beyond the other trip
let vpre_up = $vdn - 0.020
let vlo_up = $vup - 0.005
let vhi_up = $vup + 0.005
alter @vfb[pwl] = [ 0 $&vpre_up 2u $&vpre_up 2.1u $&vlo_up 3u $&vlo_up 3.001u $&vhi_up ]
tran 0.1n 3.2u
let tpd_up = -1
meas tran tpd_up when v(pump)=0.9 fall=1 from=3u
let delay_up_ns = (tpd_up - 3u) * 1e9
set delay_up_ns = "$&delay_up_ns"

let vpre_dn = $vup + 0.020
let vhi_dn = $vdn + 0.005
let vlo_dn = $vdn - 0.005
alter @vfb[pwl] = [ 0 $&vpre_dn 2u $&vpre_dn 2.1u $&vhi_dn 3u $&vhi_dn 3.001u $&vlo_dn ]
tran 0.1n 3.2u
let tpd_dn = -1
meas tran tpd_dn when v(pump)=0.9 rise=1 from=3u
let delay_dn_ns = (tpd_dn - 3u) * 1e9
let both = vector(2)
let both[0] = $delay_up_ns
let both[1] = delay_dn_ns
let delay_ns = vecmax(both)
print delay_dn_ns delay_ns
echo "delay_up_ns = $delay_up_ns"
.endc
.end
