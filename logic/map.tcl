yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean
check -assert
stat -liberty $liberty

file mkdir build/seq
write_json build/seq/benlift_seq.json
write_verilog -noattr build/seq/benlift_seq.v
