v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDLS}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -320 0 0 {name=p3 lab=CLKO}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=LPUMP}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=RST}
C {opin.sym} -200 -200 0 0 {name=p6 lab=CLKL}
C {opin.sym} -200 -160 0 0 {name=p7 lab=LPUMPL}
C {opin.sym} -200 -120 0 0 {name=p8 lab=RSTNL}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=p10 sig_type=std_logic lab=CLKO}
C {lab_pin.sym} 20 30 0 1 {name=p11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {gate at vdda level, off when low} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=p13 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 0 0 0 {name=p14 sig_type=std_logic lab=CLKO}
C {lab_pin.sym} 420 -30 0 1 {name=p15 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 420 0 0 1 {name=p16 sig_type=std_logic lab=VDDLS}
T {vgs +0.6 when clko high: off} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p17 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 780 0 0 0 {name=p18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 30 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {1 ns edge into 12 flop clocks at 1.08 v} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M4 l=0.4u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=p21 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 1180 0 0 0 {name=p22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 -30 0 1 {name=p23 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 1220 0 0 1 {name=p24 sig_type=std_logic lab=VDDLS}
T {1 ns edge into 12 flop clocks at 1.08 v} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p25 sig_type=std_logic lab=lpumpb}
C {lab_pin.sym} 1580 0 0 0 {name=p26 sig_type=std_logic lab=LPUMP}
C {lab_pin.sym} 1620 30 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {one inverter load} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=p29 sig_type=std_logic lab=lpumpb}
C {lab_pin.sym} 1980 0 0 0 {name=p30 sig_type=std_logic lab=LPUMP}
C {lab_pin.sym} 2020 -30 0 1 {name=p31 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 2020 0 0 1 {name=p32 sig_type=std_logic lab=VDDLS}
T {one inverter load} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p33 sig_type=std_logic lab=LPUMPL}
C {lab_pin.sym} -20 300 0 0 {name=p34 sig_type=std_logic lab=lpumpb}
C {lab_pin.sym} 20 330 0 1 {name=p35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {one flop d input} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=M8 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=p37 sig_type=std_logic lab=LPUMPL}
C {lab_pin.sym} 380 300 0 0 {name=p38 sig_type=std_logic lab=lpumpb}
C {lab_pin.sym} 420 270 0 1 {name=p39 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 420 300 0 1 {name=p40 sig_type=std_logic lab=VDDLS}
T {one flop d input} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p41 sig_type=std_logic lab=RSTNL}
C {lab_pin.sym} 780 300 0 0 {name=p42 sig_type=std_logic lab=RST}
C {lab_pin.sym} 820 330 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {holds rst_n low from 0 v of vddls} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=M10 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=p45 sig_type=std_logic lab=RSTNL}
C {lab_pin.sym} 1180 300 0 0 {name=p46 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1220 270 0 1 {name=p47 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 1220 300 0 1 {name=p48 sig_type=std_logic lab=VDDLS}
T {two flop resets, edge not critical} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M11 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p49 sig_type=std_logic lab=LPUMPL}
C {lab_pin.sym} 1580 300 0 0 {name=p50 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1620 330 0 1 {name=p51 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 1620 300 0 1 {name=p52 sig_type=std_logic lab=VSS}
T {weak: ties lpumpl to vddls in reset, so it follows vddls to 0 v in power-down} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p53 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1980 300 0 0 {name=p54 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2020 330 0 1 {name=p55 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 2020 300 0 1 {name=p56 sig_type=std_logic lab=VSS}
T {the same for clkb; loses to m1 while the clock runs in reset} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M13 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=p57 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 2380 300 0 0 {name=p58 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2420 330 0 1 {name=p59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=p60 sig_type=std_logic lab=VSS}
T {weak: holds clkl at vss in reset, where m3's gate clkb follows vddls down and would leave clkl floating} 2460 340 0 0 0.2 0.2 {}
