benlift avg: supply current over one row period after READY

.include macro_bench.spice

.control
save v(row) i(vdda) i(vddl)
tran 1n 20u 0 2n
meas tran vdda_level find v(vdda_src) at=1u
meas tran t_row when v(row)=0.9 rise=1
let t_end = t_row + 12.8u
meas tran q_vdda integ i(vdda) from=$&t_row to=$&t_end
meas tran q_vddl integ i(vddl) from=$&t_row to=$&t_end
let i_ua = -(q_vdda + q_vddl) / 12.8u * 1e6
print i_ua
rusage time
.endc
.end
