benlift model: comparator trip points through the divider, referred to VBOOST, on slow triangles at both taps

vdda vdda 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 50
vref vref_src 0 1.2
rref vref_src vref 1k

* low tap until 7.4 us, then the final tap; each triangle runs at 25 mV/us, about as fast as the divider alone
* discharges VBOOST in regulation, over 40 mV either side of its trip
vtap taplo_src 0 pwl(0 {vdd} 7.4u {vdd} 7.401u 0)
rtap taplo_src taplo 50
vvb vboost 0 pwl(0 3.11 1u 3.11 4.2u 3.19 7.4u 3.11 7.8u 3.26 8.2u 3.26 11.4u 3.34 14.6u 3.26)

xdiv vboost 0 fbh fbl divb divider
xcmp vdda 0 vref fbh fbl taplo pd pump comp
xpds vdda 0 vboost pd divb pdsw

* wire estimates as in the macro, and clkgen's decision gate on PUMP
xw6 fbh 0 cparasitic c=15f
xw7 fbl 0 cparasitic c=15f
xw8 pump 0 cparasitic c=20f
xw9 taplo 0 cparasitic c=20f
bpump pump_share 0 v = v(pump) / {vdd}

.control
save v(vboost) v(pump_share) i(vvb) i(vdda)
tran 0.5n 14.6u 0 2n
meas tran trip_low_rise_v find v(vboost) when v(pump_share)=0.5 fall=1 from=1u to=4.2u
meas tran trip_low_fall_v find v(vboost) when v(pump_share)=0.5 rise=1 from=4.2u to=7.4u
meas tran trip_high_rise_v find v(vboost) when v(pump_share)=0.5 fall=1 from=8.2u to=11.4u
meas tran trip_high_fall_v find v(vboost) when v(pump_share)=0.5 rise=1 from=11.4u to=14.6u
meas tran vhold find v(vboost) at=0.9u
meas tran ihold find i(vvb) at=0.9u
meas tran icomp avg i(vdda) from=0.5u to=0.9u
let load_ohm = -vhold / ihold
let comp_a = -icomp
print trip_low_rise_v trip_low_fall_v trip_high_rise_v trip_high_fall_v load_ohm comp_a
rusage all
.endc
.end
