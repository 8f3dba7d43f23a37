v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=VDDLS}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=ENL}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=RSTN}
C {opin.sym} -200 -200 0 0 {name=p6 lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p7 sig_type=std_logic lab=enlb}
C {lab_pin.sym} -20 0 0 0 {name=p8 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 20 30 0 1 {name=p9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {drives one shifter gate} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p11 sig_type=std_logic lab=enlb}
C {lab_pin.sym} 380 0 0 0 {name=p12 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 420 -30 0 1 {name=p13 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 420 0 0 1 {name=p14 sig_type=std_logic lab=VDDLS}
T {drives one shifter gate} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p15 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 0 0 0 {name=p16 sig_type=std_logic lab=ENL}
C {lab_pin.sym} 820 30 0 1 {name=p17 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 0 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {beats m7 with 1.08 v gate at ss} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p19 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=p20 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1220 30 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {opens the pull-down while rstn is low} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p23 sig_type=std_logic lab=b}
C {lab_pin.sym} 1580 0 0 0 {name=p24 sig_type=std_logic lab=enlb}
C {lab_pin.sym} 1620 30 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=p26 sig_type=std_logic lab=VSS}
T {beats m8 with 1.08 v gate at ss} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=p27 sig_type=std_logic lab=a}
C {lab_pin.sym} 1980 0 0 0 {name=p28 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 2020 -30 0 1 {name=p29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 0 0 1 {name=p30 sig_type=std_logic lab=VDDA}
T {forces en low while rstn is low} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M7 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=p31 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 300 0 0 {name=p32 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 270 0 1 {name=p33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=p34 sig_type=std_logic lab=VDDA}
T {weak: loses to m3 and m4} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M8 l=0.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=p35 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 300 0 0 {name=p36 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 270 0 1 {name=p37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 300 0 1 {name=p38 sig_type=std_logic lab=VDDA}
T {weak: loses to m5} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M9 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p39 sig_type=std_logic lab=EN}
C {lab_pin.sym} 780 300 0 0 {name=p40 sig_type=std_logic lab=a}
C {lab_pin.sym} 820 330 0 1 {name=p41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=p42 sig_type=std_logic lab=VSS}
T {en into clkgen gating, 1 ns edge} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M10 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=p43 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1180 300 0 0 {name=p44 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 270 0 1 {name=p45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 300 0 1 {name=p46 sig_type=std_logic lab=VDDA}
T {en into clkgen gating, 1 ns edge} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p47 sig_type=std_logic lab=b}
C {lab_pin.sym} 1580 300 0 0 {name=p48 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 330 0 1 {name=p49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=p50 sig_type=std_logic lab=VSS}
T {takes b low as rstn raises a, so the kick through m8 cannot lift b over vdda} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p51 sig_type=std_logic lab=enlb}
C {lab_pin.sym} 1980 300 0 0 {name=p52 sig_type=std_logic lab=a}
C {lab_pin.sym} 2020 330 0 1 {name=p53 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 2020 300 0 1 {name=p54 sig_type=std_logic lab=VSS}
T {weak: ties enlb to vddls while en is low, so enlb follows vddls to 0 v in power-down} 2060 340 0 0 0.2 0.2 {}
