v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VDDL}
C {iopin.sym} -200 -320 0 0 {name=p3 lab=VSS}
C {ipin.sym} -200 -280 0 0 {name=p4 lab=PD}
C {ipin.sym} -200 -240 0 0 {name=p5 lab=READYI}
C {iopin.sym} -200 -200 0 0 {name=p6 lab=VDDLS}
C {opin.sym} -200 -160 0 0 {name=p7 lab=RSTN}
C {opin.sym} -200 -120 0 0 {name=p8 lab=RST}
C {opin.sym} -200 -80 0 0 {name=p9 lab=READY}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.4u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p10 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} -20 0 0 0 {name=p11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=p12 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 20 0 0 1 {name=p13 sig_type=std_logic lab=VDDL}
T {header: 400 ohm at ss, clock edges} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p14 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 380 0 0 0 {name=p15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 30 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {empties vddls in pd} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=p18 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 800 30 0 1 {name=p19 sig_type=std_logic lab=VSS}
T {3.7 pf: clock edge charge of the sequencer} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M3 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=p20 sig_type=std_logic lab=rsup}
C {lab_pin.sym} 1180 0 0 0 {name=p21 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 -30 0 1 {name=p22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 0 0 1 {name=p23 sig_type=std_logic lab=VDDA}
T {small against 230 kohm} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=p24 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 1600 30 0 1 {name=p25 sig_type=std_logic lab=r1}
T {230 kohm in four: 150 ns with c2} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 1 {name=p26 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2000 30 0 1 {name=p27 sig_type=std_logic lab=r2}
T {230 kohm in four} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=p28 sig_type=std_logic lab=r2}
C {lab_pin.sym} 0 330 0 1 {name=p29 sig_type=std_logic lab=r3}
T {230 kohm in four} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R4 w=0.5e-6 l=110e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=p30 sig_type=std_logic lab=r3}
C {lab_pin.sym} 400 330 0 1 {name=p31 sig_type=std_logic lab=rc}
T {230 kohm in four} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=p32 sig_type=std_logic lab=rc}
C {lab_pin.sym} 800 330 0 1 {name=p33 sig_type=std_logic lab=VSS}
T {1 pf release delay} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p34 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1180 300 0 0 {name=p35 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 330 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=p37 sig_type=std_logic lab=VSS}
T {empties c2 in pd within 10 ns} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p38 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1580 300 0 0 {name=p39 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1620 330 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=p41 sig_type=std_logic lab=VSS}
T {slow input: small shoot-through} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=M6 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=p42 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1980 300 0 0 {name=p43 sig_type=std_logic lab=rc}
C {lab_pin.sym} 2020 270 0 1 {name=p44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2020 300 0 1 {name=p45 sig_type=std_logic lab=VDDA}
T {slow input: small shoot-through} 2060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p46 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} -20 600 0 0 {name=p47 sig_type=std_logic lab=RST}
C {lab_pin.sym} 20 630 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=p49 sig_type=std_logic lab=VSS}
T {rstn to several cells} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M8 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=p50 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 380 600 0 0 {name=p51 sig_type=std_logic lab=RST}
C {lab_pin.sym} 420 570 0 1 {name=p52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 600 0 1 {name=p53 sig_type=std_logic lab=VDDA}
T {rstn to several cells} 460 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M9 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=p54 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 780 600 0 0 {name=p55 sig_type=std_logic lab=READYI}
C {lab_pin.sym} 820 570 0 1 {name=p56 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 820 600 0 1 {name=p57 sig_type=std_logic lab=VDDL}
T {always on: off-state leakage} 860 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=p58 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1180 600 0 0 {name=p59 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1220 570 0 1 {name=p60 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 1220 600 0 1 {name=p61 sig_type=std_logic lab=VDDL}
T {vgs +0.6 when rstn high: off} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p62 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 1580 600 0 0 {name=p63 sig_type=std_logic lab=READYI}
C {lab_pin.sym} 1620 630 0 1 {name=p64 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1620 600 0 1 {name=p65 sig_type=std_logic lab=VSS}
T {always on: off-state leakage} 1660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p66 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1980 600 0 0 {name=p67 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 2020 630 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=p69 sig_type=std_logic lab=VSS}
T {isolates readyi while rstn is low} 2060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=p70 sig_type=std_logic lab=READY}
C {lab_pin.sym} -20 900 0 0 {name=p71 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 20 930 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=p73 sig_type=std_logic lab=VSS}
T {ready pin, 100 ff in 2 ns} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=M14 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=p74 sig_type=std_logic lab=READY}
C {lab_pin.sym} 380 900 0 0 {name=p75 sig_type=std_logic lab=readyb}
C {lab_pin.sym} 420 870 0 1 {name=p76 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 420 900 0 1 {name=p77 sig_type=std_logic lab=VDDL}
T {ready pin, 100 ff in 2 ns} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=M15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=p78 sig_type=std_logic lab=READY}
C {lab_pin.sym} 780 900 0 0 {name=p79 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 930 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=p81 sig_type=std_logic lab=VSS}
T {holds ready low in the ramp: pd rises with vdda, readyb lags vddl} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C3 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=p82 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1200 930 0 1 {name=p83 sig_type=std_logic lab=VSS}
T {13.5 ff: outweighs m14's coupling to vddl below threshold} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=M16 l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=p84 sig_type=std_logic lab=vddls_low}
C {lab_pin.sym} 1580 900 0 0 {name=p85 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 1620 870 0 1 {name=p86 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 900 0 1 {name=p87 sig_type=std_logic lab=VDDA}
T {weak: at most 0.1 ua with vddls up, where vgs is vddl - vdda} 1660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=p88 sig_type=std_logic lab=vddls_low}
C {lab_pin.sym} 1980 900 0 0 {name=p89 sig_type=std_logic lab=VDDLS}
C {lab_pin.sym} 2020 930 0 1 {name=p90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 1 {name=p91 sig_type=std_logic lab=VSS}
T {strong: trips at 0.50 to 0.70 v of vddls} 2060 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=p92 sig_type=std_logic lab=rtop}
C {lab_pin.sym} -20 1200 0 0 {name=p93 sig_type=std_logic lab=vddls_low}
C {lab_pin.sym} 20 1170 0 1 {name=p94 sig_type=std_logic lab=rsup}
C {lab_pin.sym} 20 1200 0 1 {name=p95 sig_type=std_logic lab=VDDA}
T {no charge before vddls: small against 230 kohm} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=p96 sig_type=std_logic lab=rc}
C {lab_pin.sym} 380 1200 0 0 {name=p97 sig_type=std_logic lab=vddls_low}
C {lab_pin.sym} 420 1230 0 1 {name=p98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=p99 sig_type=std_logic lab=VSS}
T {holds c2 empty until vddls is up} 460 1240 0 0 0.2 0.2 {}
