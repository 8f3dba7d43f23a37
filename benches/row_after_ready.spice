* bench controller for avg, standing for the chip's timing generator: it issues the 500 ns row reset 1 us after
* READY and marks the end of one 12.8 us row period after that

aissue ready_d issue_d issue_delay
.model issue_delay d_buffer(rise_delay=1u fall_delay=1n)
apulse issue_d issue_late pulse_delay
.model pulse_delay d_buffer(rise_delay=500n fall_delay=1n)
aend issue_late issue_late_n gate_inv
arow [issue_d issue_late_n] row_d row_and
.model row_and d_and(rise_delay=1n fall_delay=1n)

* end of run, one row period and 100 ns after the row edge
aperiod issue_d period_d period_delay
.model period_delay d_buffer(rise_delay=12.9u fall_delay=1n)
adone [period_d] [period_end] mark_dac
.model mark_dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
