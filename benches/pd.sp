benlift pd: power-down current with the clock and a row pulse running

.include ../spice/benlift.spice
.include ../build/seq/benlift_seq.spice
.include ../spice/row.spice

* supplies
vdda vdda_src 0 pwl(0 0 50n {vdd})
rdda vdda_src vdda 0.5
vddl vddl_src 0 pwl(0 0 50n {vddl})
rddl vddl_src vddl 0.5

vclk clk_src 0 pulse(0 {vdd} 105n 1n 1n 24n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 50n {vdd})
rpd pd_src pd 50
vrow row_src 0 pulse(0 {vdd} 1u 1n 1n 500n 12.8u)
rrow row_src row 50
vref vref_src 0 pwl(0 0 50n 1.2)
rref vref_src vref 1k

xdut vdda vddl 0 vref clk pd row rowg ready vboost benlift
xrow rowg bus 0 row
vbus bus_src 0 pwl(0 0 50n {vdd})
rbus bus_src bus 20

* supplies ramp from zero with PD high, so no operating point is needed; the current is taken over one whole
* row period, 256 clock cycles with the row pulse at 13.8 us inside it
.control
save i(vdda) i(vddl) v(rowg) v(vboost) v(ready)
tran 1n 14.8u 0 2n uic
meas tran q_vdda integ i(vdda) from=2u to=14.8u
meas tran q_vddl integ i(vddl) from=2u to=14.8u
meas tran rowg_max max v(rowg) from=0.5u to=14.8u
meas tran vboost_max max v(vboost) from=0.5u to=14.8u
meas tran ready_max max v(ready) from=0.5u to=14.8u
let i_na = -(q_vdda + q_vddl) / 12.8u * 1e9
print i_na
.endc
.end
