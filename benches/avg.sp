benlift avg: supply current over one row period after READY

.include macro_bench.spice
.include row_after_ready.spice

.control
save v(period_end) v(row) i(vdda) i(vddl)
stop when v(period_end) > 0.5
tran 1n 25u 0 1n uic
meas tran t_row when v(row)=0.9 rise=1
let t_end = t_row + 12.8u
meas tran q_vdda integ i(vdda) from=$&t_row to=$&t_end
meas tran q_vddl integ i(vddl) from=$&t_row to=$&t_end
let i_ua = -(q_vdda + q_vddl) / 12.8u * 1e6
print i_ua
rusage all
.endc
.end
