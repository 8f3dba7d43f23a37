benlift model: the divider's taps against VBOOST over a wake-up ramp, for the ratio and its slow lag

vdda vdda 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 50
vref vref_src 0 1.2
rref vref_src vref 1k
vtap taplo 0 {vdd}

* vset holds 3.3 V for the operating point, which gives the ratios at that level, and is 0 V in the transient. The
* ramp runs from 0 V to 3.3 V in 0.7 us from 0.2 us, as a wake-up's, and then holds
vset vboost ramp 3.3
vramp ramp 0 pwl(0 0 200n 0 900n 3.3)

xdiv vboost 0 fbh fbl divb divider
xcmp vdda 0 vref fbh fbl taplo pd pump comp
xpds vdda 0 vboost pd divb pdsw
xw6 fbh 0 cparasitic c=15f
xw7 fbl 0 cparasitic c=15f
xw8 pump 0 cparasitic c=20f

.control
op
let ratio_high = v(fbh) / v(vboost)
let ratio_low = v(fbl) / v(vboost)
print ratio_high ratio_low
alter vset dc = 0
tran 2n 5.4u 0 10n
set wr_singlescale
set wr_vecnames
wrdata model_lag.dat v(vboost) v(fbh) v(fbl)
rusage all
.endc
.end
