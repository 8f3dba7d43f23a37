spread: trip points of the divider and comparator referred to VBOOST

* supplies and reference
vdda vdda 0 {vdd}
vpd pds 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pds pd 50
vref vrefs 0 1.2
rref vrefs vref 1k
vtap taplos 0 0
rtap taplos taplo 50

* VBOOST rises from 0 V after PD's release, as it does in the macro, and rests until the taps have settled. Held at
* 3.15 V through power-down, the open string would leave both taps at VBOOST, and the tap capacitors to VSS would take
* tens of microseconds to bring them back to the ratio.

* slow triangle, 4 mV/us, so the comparator delay adds under 0.1 mV
vbst bsts 0 pwl(0 0 200n 0 1.2u 3.15 30u 3.15 90u 3.39 150u 3.15)
rbst bsts vboost 10

xdiv vboost 0 fbh fbl divb divider
xcmp vdda 0 vref fbh fbl taplo pd pump comp
xpds vdda 0 vboost pd divb pdsw

* wire loads as in the macro
xwfbh fbh 0 cparasitic c=15f
xwfbl fbl 0 cparasitic c=15f
xwpump pump 0 cparasitic c=20f

.save v(pump) v(vboost) v(vdda)

.control
tran 20n 150u
let half = mean(v(vdda)) / 2
meas tran t_rise when v(pump)=$&half fall=1 from=30u
meas tran t_fall when v(pump)=$&half rise=1 from=90u
meas tran trip_rise_v find v(vboost) at=t_rise
meas tran trip_fall_v find v(vboost) at=t_fall
let hyst_mv = (trip_rise_v - trip_fall_v) * 1000
print hyst_mv
.endc
.end
