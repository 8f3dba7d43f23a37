benlift pd: power-down current with the clock and a row pulse running

.include ../spice/benlift.spice
.include ../build/seq/benlift_seq.spice
.include ../spice/row.spice

* supplies
vdda vdda_src 0 pwl(0 0 5n {vdd})
rdda vdda_src vdda 0.5
vddl vddl_src 0 pwl(0 0 5n {vddl})
rddl vddl_src vddl 0.5

vclk clk_src 0 pulse(0 {vdd} 105n 1n 1n 24n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 5n {vdd})
rpd pd_src pd 50
vrow row_src 0 pulse(0 {vdd} 1u 1n 1n 500n 12.8u)
rrow row_src row 50
vref vref_src 0 pwl(0 0 5n 1.2)
rref vref_src vref 1k

xdut vdda vddl 0 vref clk pd row rowg ready vboost benlift
xrow rowg bus 0 row
vbus bus_src 0 pwl(0 0 5n {vdd})
rbus bus_src bus 20

* power-down entered from regulation, so the current is that of the state left once VBOOST is discharged and the
* divider's foot has opened. The bench holds VBOOST at 3.3 V (through 1 ohm, since the doubler drains it into the
* rising VDDA) and its taps at their ratio (100 ohm) while the supplies rise under PD, and lets go at 20 to 25 ns.
* An .ic on these nodes does not hold here: the first point already has VBOOST near 0 V
vhold hold 0 pwl(0 1 20n 1 25n 0)
bholdv vboost 0 i = v(hold) * (v(vboost) - 3.3) / 1
bholdh xdut.fbh 0 i = v(hold) * (v(xdut.fbh) - 1.2) / 100
bholdl xdut.fbl 0 i = v(hold) * (v(xdut.fbl) - 1.26) / 100

* no operating point is needed; the current is taken over one whole row period, 256 clock cycles with the row pulse
* at 13.8 us inside it
.control
save i(vdda) i(vddl) v(rowg) v(vboost) v(ready) v(xdut.divb) v(xdut.xpds.foot) v(xdut.fbh)
tran 1n 14.8u 0 2n uic
meas tran q_vdda integ i(vdda) from=2u to=14.8u
meas tran q_vddl integ i(vddl) from=2u to=14.8u
meas tran rowg_max max v(rowg) from=0.5u to=14.8u
meas tran vboost_max max v(vboost) from=2u to=14.8u
meas tran ready_max max v(ready) from=0.5u to=14.8u
meas tran vboost_held find v(vboost) at=20n
meas tran fbh_held find v(xdut.fbh) at=20n
meas tran t_empty when v(vboost)=0.1 fall=1
meas tran vboost_end find v(vboost) at=14.7u
meas tran foot_end find v(xdut.xpds.foot) at=14.7u
let i_na = -(q_vdda + q_vddl) / 12.8u * 1e9
let t_empty_us = 1e6 * t_empty
print i_na t_empty_us vboost_held fbh_held vboost_end foot_end
.endc
.end
