* run deck of a small macro for the device-voltage tests
.include cells.spice
.subckt benlift VDDA VDDL VSS VREF CLK PD ROW ROWG READY VBOOST
xpair VDDA VSS VBOOST pair
.ends benlift
xdut vdda vddl 0 vref clk pd row rowg ready vboost benlift
.end
