# Sequencer outputs reported undriven after mapping

The first synthesis of benlift_seq stopped in `check -assert` with "Wire benlift_seq.\en is used but has no driver", and the same for ready. The mapped netlist was correct. Yosys had the kit cells only as unknown instances after `dfflibmap` and `abc`, so it could not tell their outputs from their inputs, and every net driven by a cell looked undriven.

The map script now reads the typical Liberty with `read_liberty -lib` before mapping, which gives every kit cell its pin directions. The check passes and the JSON carries `port_directions` for each cell. The run that showed it was `make seq` on the first version of logic/map.tcl.
