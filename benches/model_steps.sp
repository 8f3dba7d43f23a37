benlift model: comparator delays for 5 and 20 mV at the tap and for the change of tap, referred to VBOOST

vdda vdda 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 50
vref vref_src 0 1.2
rref vref_src vref 1k

* steps about the final tap's trips, each 1 ns long and held 0.5 us: up and down by 5 mV at the tap, then by
* 20 mV, and after the change of tap by 1 mV
.param over1 = {0.001 / ratio_high}
.param over5 = {0.005 / ratio_high}
.param over20 = {0.02 / ratio_high}
.param above_low = {trip_low_rise + 0.04}
vvb vboost 0 pwl(0 {trip_high_rise - 0.02}
+ 1u {trip_high_rise - 0.02} 1.001u {trip_high_rise + over5}
+ 1.5u {trip_high_rise + over5} 1.501u {trip_high_fall + 0.02}
+ 2u {trip_high_fall + 0.02} 2.001u {trip_high_fall - over5}
+ 2.5u {trip_high_fall - over5} 2.501u {trip_high_rise - 0.02}
+ 3u {trip_high_rise - 0.02} 3.001u {trip_high_rise + over20}
+ 3.5u {trip_high_rise + over20} 3.501u {trip_high_fall + 0.02}
+ 4u {trip_high_fall + 0.02} 4.001u {trip_high_fall - over20}
+ 4.5u {trip_high_fall - over20} 4.501u {above_low}
+ 5.5u {above_low} 5.501u {trip_high_rise - 0.02}
+ 6u {trip_high_rise - 0.02} 6.001u {trip_high_rise + over1}
+ 6.5u {trip_high_rise + over1} 6.501u {trip_high_fall + 0.02}
+ 7u {trip_high_fall + 0.02} 7.001u {trip_high_fall - over1})

* the low tap from 4.5 to 5 us, so the tap change at 5 us finds the output 40 mV over the low trip
vtap taplo_src 0 pwl(0 0 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0)
rtap taplo_src taplo 50

xdiv vboost 0 fbh fbl divb divider
xcmp vdda 0 vref fbh fbl taplo pd pump comp
xpds vdda 0 vboost pd divb pdsw

xw6 fbh 0 cparasitic c=15f
xw7 fbl 0 cparasitic c=15f
xw8 pump 0 cparasitic c=20f
xw9 taplo 0 cparasitic c=20f
bpump pump_share 0 v = v(pump) / {vdd}

.control
save v(pump_share)
tran 0.1n 7.6u 0 1n
meas tran t_rise5 when v(pump_share)=0.5 fall=1 from=1u to=1.5u
meas tran t_fall5 when v(pump_share)=0.5 rise=1 from=2u to=2.5u
meas tran t_rise20 when v(pump_share)=0.5 fall=1 from=3u to=3.5u
meas tran t_fall20 when v(pump_share)=0.5 rise=1 from=4u to=4.5u
meas tran t_tap when v(pump_share)=0.5 rise=1 from=5u to=5.5u
meas tran t_rise1 when v(pump_share)=0.5 fall=1 from=6u to=6.5u
meas tran t_fall1 when v(pump_share)=0.5 rise=1 from=7u to=7.6u
let delay_rise5_s = t_rise5 - 1.0005u
let delay_fall5_s = t_fall5 - 2.0005u
let delay_rise20_s = t_rise20 - 3.0005u
let delay_fall20_s = t_fall20 - 4.0005u
let delay_tap_s = t_tap - 5.0005u
let delay_rise1_s = t_rise1 - 6.0005u
let delay_fall1_s = t_fall1 - 7.0005u
print delay_rise1_s delay_fall1_s delay_rise5_s delay_fall5_s delay_rise20_s delay_fall20_s delay_tap_s
rusage all
.endc
.end
