BUILD := ../build/seq
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: test gate

test: $(BUILD)/benlift_seq_tb.vvp
	vvp -n $<

# the synthesised netlist on the kit's cell models, after make seq
gate: $(BUILD)/benlift_seq.v benlift_seq_tb.sv
	iverilog -g2012 -Wno-timescale -o $(BUILD)/benlift_seq_gate.vvp -s benlift_seq_tb \
	  $(CELLS)/sg13g2_stdcell.v $(CELLS)/sg13g2_udp.v $^ 2>$(BUILD)/benlift_seq_gate.log
	vvp -n $(BUILD)/benlift_seq_gate.vvp

$(BUILD)/benlift_seq_tb.vvp: benlift_seq.sv benlift_seq_tb.sv
	@mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s benlift_seq_tb $^
