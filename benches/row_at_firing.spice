* bench controller for top, standing for the chip's timing generator: it issues the 500 ns row reset at the third
* comparator firing after READY, so two whole ripple periods precede it and the droop starts from the lower edge of
* the ripple

apump [xdut.pump] [pump_d] pump_bridge
.model pump_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
aclear ready_d clear_d gate_inv
ahigh high_d tie_high
.model tie_high d_pullup
afire1 high_d pump_d NULL clear_d fire1_d NULL fire_ff
afire2 fire1_d pump_d NULL clear_d fire2_d NULL fire_ff
afire3 fire2_d pump_d NULL clear_d fire3_d NULL fire_ff
.model fire_ff d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
apulse fire3_d fire3_late pulse_delay
.model pulse_delay d_buffer(rise_delay=500n fall_delay=1n)
aend fire3_late fire3_late_n gate_inv
arow [fire3_d fire3_late_n] row_d row_and
.model row_and d_and(rise_delay=1n fall_delay=1n)

* power-down 300 ns after the row pulse, and the end of the run once VBOOST is below 0.1 V
* PD clears the controller through READY, so the assertion is latched
atail fire3_late tail_pre tail_delay
.model tail_delay d_buffer(rise_delay=300n fall_delay=1n)
atailff high_d tail_pre NULL NULL tail_d NULL fire_ff
apdtail [tail_d] [pd_tail] pd_dac
.model pd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
avboost [vboost] [vboost_d] empty_bridge
.model empty_bridge adc_bridge(in_low=0.1 in_high=0.1)
aempty vboost_d empty_d gate_inv
afinish [tail_d empty_d] finish_d row_and
adone [finish_d] [finish] mark_dac
.model mark_dac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
