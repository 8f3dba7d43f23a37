# CLKL, the 20 MHz pump clock shifted down to VDDL
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# the down-shifters drive every input and the up-shifters load both outputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# 5% on every cell and net, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# budgets count from the tree's mean arrival once it is built, and from the clock port before
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  source /opt/signoff/sdc.tcl
  set outside [at_mean_arrival clk]
} else {
  set outside [list -clock clk]
}

# rst_n asserts asynchronously and releases through two flip-flops, and lpump is synchronised by two more, so both
# keep only a bound on their wire to the first flip-flop
set asynchronous [get_ports {rst_n lpump}]
set_input_delay 0.0 {*}$outside $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# en and ready cross to VDDA through the up-shifters, and their loads take them half a period later at the earliest
set_output_delay -max 10.0 {*}$outside [get_ports {en ready}]
set_output_delay -min 0.0 {*}$outside [get_ports {en ready}]

# clock gate (clock = clk | ready)
# ready rises while clk is high and holds the gated clock high from then on, so it must reach the gate before clk
# falls, or the gate passes a second rising edge. OpenSTA infers no gating check on the inverted-input gate that
# synthesis picks, so the bound is a max delay to the gate's enable pin (OpenSTA warns that the pin is no valid
# endpoint and times it as an internal one). ready is launched by the gated clock itself, so it never changes ahead
# of that clock's rise at the gate and needs no hold bound.
set gate [get_cells -of_objects [get_pins -of_objects [get_nets clock] -filter "direction == output"]]
set enable [list]
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
  if {[get_full_name [get_nets -of_objects $pin]] ne "clk"} { lappend enable $pin }
}
if {[llength $gate] != 1 || [llength $enable] != 1} {
  error "the clock gate is not one two-input cell on clk"
}
set_max_delay [expr {$clk_period / 2 - 1.0}] -to $enable
