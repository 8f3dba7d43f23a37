* benlift_seq as its synthesised gate netlist on the kit's cell models, run by Icarus under d_cosim

.subckt benlift_seq VDDLS VSS CLKL RSTNL LPUMPL ENL READYI

* the logic holds its clock high once ready is set (clock = clk | ready), so the bridge sees it held high too;
* the edges the logic ignored were still events that cut the analog step, and runs stopped on a timestep too small
* in regulation with them (doc/notes/bench-cosim-clock-hold.md)
bclk clkr VSS v = v(CLKL) + v(READYI)

* inputs at one threshold, half of VDDL, because a bridge band reads unknown and the kit's flip-flops
* take an unknown clock edge as a clock
ain [clkr RSTNL LPUMPL] [clock reset_n decision] seq_in
.model seq_in adc_bridge(in_low={vddl/2} in_high={vddl/2})

alogic [clock reset_n decision] [enable ready] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/benlift_seq_cosim.vvp"]

* outputs with the edges of the kit's x1 cells into the shifter inputs
aout [enable ready] [ENL READYI] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vddl} t_rise=0.1n t_fall=0.1n)

* gate loads of the cells on each input: one nand2b on clk, two reset pins on rst_n, one D on lpump
cclk CLKL VSS 3f
crst RSTNL VSS 4f
clp LPUMPL VSS 2f

.ends benlift_seq
