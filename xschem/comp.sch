v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=FBH}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=FBL}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=TAPLO}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=PD}
C {opin.sym} -400 -320 0 0 {name=p8 lab=PUMP}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPDP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {logic, min size} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MPDN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l13 sig_type=std_logic lab=PD}
C {lab_pin.sym} 440 -30 0 1 {name=l14 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {logic, min size} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MB1 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 -30 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit, 0.28 ua, long for matching} 910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MB2 l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 -30 0 1 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 30 0 1 {name=l23 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1280 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {8 units, n ut ln8 across rb} 1330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 -30 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 30 0 1 {name=l27 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 0 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {mirror 1:1, long for matching} 1750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {mirror 1:1, long for matching} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RB1 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l33 sig_type=std_logic lab=nr}
C {lab_pin.sym} 0 230 0 0 {name=l34 sig_type=std_logic lab=r1}
T {16 divider units, low tc: 1.25x current for the delay} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 200 0 0 {name=RB2 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 170 0 0 {name=l35 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 230 0 0 {name=l36 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 840 200 0 0 {name=RB3 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 170 0 0 {name=l37 sig_type=std_logic lab=r2}
C {lab_pin.sym} 840 230 0 0 {name=l38 sig_type=std_logic lab=r3}
C {sg13g2_pr/rppd.sym} 1260 200 0 0 {name=RB4 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 170 0 0 {name=l39 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1260 230 0 0 {name=l40 sig_type=std_logic lab=r4}
C {sg13g2_pr/rppd.sym} 1680 200 0 0 {name=RB5 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 170 0 0 {name=l41 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1680 230 0 0 {name=l42 sig_type=std_logic lab=r5}
C {sg13g2_pr/rppd.sym} 2100 200 0 0 {name=RB6 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 170 0 0 {name=l43 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2100 230 0 0 {name=l44 sig_type=std_logic lab=r6}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RB7 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l45 sig_type=std_logic lab=r6}
C {lab_pin.sym} 0 430 0 0 {name=l46 sig_type=std_logic lab=r7}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=RB8 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 370 0 0 {name=l47 sig_type=std_logic lab=r7}
C {lab_pin.sym} 420 430 0 0 {name=l48 sig_type=std_logic lab=r8}
C {sg13g2_pr/rppd.sym} 840 400 0 0 {name=RB9 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 370 0 0 {name=l49 sig_type=std_logic lab=r8}
C {lab_pin.sym} 840 430 0 0 {name=l50 sig_type=std_logic lab=r9}
C {sg13g2_pr/rppd.sym} 1260 400 0 0 {name=RB10 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 370 0 0 {name=l51 sig_type=std_logic lab=r9}
C {lab_pin.sym} 1260 430 0 0 {name=l52 sig_type=std_logic lab=r10}
C {sg13g2_pr/rppd.sym} 1680 400 0 0 {name=RB11 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 370 0 0 {name=l53 sig_type=std_logic lab=r10}
C {lab_pin.sym} 1680 430 0 0 {name=l54 sig_type=std_logic lab=r11}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RB12 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l55 sig_type=std_logic lab=r11}
C {lab_pin.sym} 2100 430 0 0 {name=l56 sig_type=std_logic lab=r12}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB13 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l57 sig_type=std_logic lab=r12}
C {lab_pin.sym} 0 630 0 0 {name=l58 sig_type=std_logic lab=r13}
C {sg13g2_pr/rppd.sym} 420 600 0 0 {name=RB14 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 570 0 0 {name=l59 sig_type=std_logic lab=r13}
C {lab_pin.sym} 420 630 0 0 {name=l60 sig_type=std_logic lab=r14}
C {sg13g2_pr/rppd.sym} 840 600 0 0 {name=RB15 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 570 0 0 {name=l61 sig_type=std_logic lab=r14}
C {lab_pin.sym} 840 630 0 0 {name=l62 sig_type=std_logic lab=r15}
C {sg13g2_pr/rppd.sym} 1260 600 0 0 {name=RB16 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 570 0 0 {name=l63 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1260 630 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=MPB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 800 0 0 {name=l73 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 860 770 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 830 0 1 {name=l75 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 800 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {clamp, min size} 910 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 800 0 0 {name=MNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 800 0 0 {name=l77 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1280 770 0 1 {name=l78 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 830 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {clamp, min size} 1330 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=MSR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 800 0 0 {name=l81 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1700 770 0 1 {name=l82 sig_type=std_logic lab=st}
C {lab_pin.sym} 1700 830 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 800 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {resets start flag in pd} 1750 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 800 0 0 {name=MSP l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 800 0 0 {name=l85 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 770 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 830 0 1 {name=l87 sig_type=std_logic lab=st}
C {lab_pin.sym} 2120 800 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {copies bias, ends start-up} 2170 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MSG l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l89 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 970 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1030 0 1 {name=l91 sig_type=std_logic lab=sg}
C {lab_pin.sym} 20 1000 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {blocks injection in pd} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MSI l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1000 0 0 {name=l93 sig_type=std_logic lab=st}
C {lab_pin.sym} 440 970 0 1 {name=l94 sig_type=std_logic lab=sg}
C {lab_pin.sym} 440 1030 0 1 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 1000 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {injects until st rises} 490 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1000 0 0 {name=MTP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1000 0 0 {name=l97 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 860 970 0 1 {name=l98 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1030 0 1 {name=l99 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 860 1000 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {logic, min size} 910 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1000 0 0 {name=MTN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1000 0 0 {name=l101 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 1280 970 0 1 {name=l102 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 1280 1030 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {logic, min size} 1330 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MLN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1000 0 0 {name=l105 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 1700 970 0 1 {name=l106 sig_type=std_logic lab=FBL}
C {lab_pin.sym} 1700 1030 0 1 {name=l107 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1700 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {gate load only} 1750 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=MLP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 0 {name=l109 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 2120 970 0 1 {name=l110 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 1030 0 1 {name=l111 sig_type=std_logic lab=FBL}
C {lab_pin.sym} 2120 1000 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {carries 1.2 v} 2170 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l113 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 20 1170 0 1 {name=l114 sig_type=std_logic lab=FBH}
C {lab_pin.sym} 20 1230 0 1 {name=l115 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1200 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {gate load only} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1200 0 0 {name=MHP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1200 0 0 {name=l117 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 440 1170 0 1 {name=l118 sig_type=std_logic lab=fb}
C {lab_pin.sym} 440 1230 0 1 {name=l119 sig_type=std_logic lab=FBH}
C {lab_pin.sym} 440 1200 0 1 {name=l120 sig_type=std_logic lab=VDDA}
T {carries 1.2 v} 490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MTAIL l=4u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l121 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 1170 0 1 {name=l122 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 1230 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1200 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {8 units, 2.2 ua} 910 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1200 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1200 0 0 {name=l125 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 1170 0 1 {name=l126 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 1230 0 1 {name=l127 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 1200 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {16 um2 for offset, weak inversion} 1330 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1200 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1200 0 0 {name=l129 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1700 1170 0 1 {name=l130 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1700 1230 0 1 {name=l131 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1700 1200 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {16 um2 for offset, weak inversion} 1750 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1200 0 0 {name=l133 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2120 1170 0 1 {name=l134 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1230 0 1 {name=l135 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2120 1200 0 1 {name=l136 sig_type=std_logic lab=VDDA}
T {diode load, long: offset} 2170 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l137 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 1370 0 1 {name=l138 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1430 0 1 {name=l139 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 1400 0 1 {name=l140 sig_type=std_logic lab=VDDA}
T {0.3 of diode, gain 1.9} 70 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1400 0 0 {name=M5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1400 0 0 {name=l141 sig_type=std_logic lab=o1}
C {lab_pin.sym} 440 1370 0 1 {name=l142 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1430 0 1 {name=l143 sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 1400 0 1 {name=l144 sig_type=std_logic lab=VDDA}
T {0.3 of diode, gain 1.9} 490 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1400 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1400 0 0 {name=l145 sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 1370 0 1 {name=l146 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1430 0 1 {name=l147 sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 1400 0 1 {name=l148 sig_type=std_logic lab=VDDA}
T {diode load, long: offset} 910 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1400 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1400 0 0 {name=l149 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 1370 0 1 {name=l150 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1430 0 1 {name=l151 sig_type=std_logic lab=x}
C {lab_pin.sym} 1280 1400 0 1 {name=l152 sig_type=std_logic lab=VDDA}
T {2x copy of m3, slews x} 1330 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1400 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1400 0 0 {name=l153 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1700 1370 0 1 {name=l154 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 1430 0 1 {name=l155 sig_type=std_logic lab=y}
C {lab_pin.sym} 1700 1400 0 1 {name=l156 sig_type=std_logic lab=VDDA}
T {2x copy of m6} 1750 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1400 0 0 {name=l157 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 1370 0 1 {name=l158 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 1430 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1400 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {mirror, long: offset} 2170 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M10 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l161 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 1570 0 1 {name=l162 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1630 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {mirror, long: offset} 70 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1600 0 0 {name=MXR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1600 0 0 {name=l165 sig_type=std_logic lab=PD}
C {lab_pin.sym} 440 1570 0 1 {name=l166 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 1630 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1600 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {holds x low in pd} 490 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MH l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1600 0 0 {name=l169 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 1570 0 1 {name=l170 sig_type=std_logic lab=h}
C {lab_pin.sym} 860 1630 0 1 {name=l171 sig_type=std_logic lab=hs}
C {lab_pin.sym} 860 1600 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {0.03 ua, 3 mv at fb} 910 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2200 0 0 {name=MH2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2200 0 0 {name=l169b sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 2170 0 1 {name=l170b sig_type=std_logic lab=hs}
C {lab_pin.sym} 860 2230 0 1 {name=l171b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2200 0 1 {name=l172b sig_type=std_logic lab=VSS}
T {two in series for 0.3/12, the models hold to l of 10u} 910 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MHA l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1600 0 0 {name=l173 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1280 1570 0 1 {name=l174 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1280 1630 0 1 {name=l175 sig_type=std_logic lab=h}
C {lab_pin.sym} 1280 1600 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {steering switch} 1330 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MHB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1600 0 0 {name=l177 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 1570 0 1 {name=l178 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1700 1630 0 1 {name=l179 sig_type=std_logic lab=h}
C {lab_pin.sym} 1700 1600 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {steering switch} 1750 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1600 0 0 {name=MI1P l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1600 0 0 {name=l181 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 1570 0 1 {name=l182 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1630 0 1 {name=l183 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2120 1600 0 1 {name=l184 sig_type=std_logic lab=VDDA}
T {min size, x is slow} 2170 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MI1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l185 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1770 0 1 {name=l186 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 1830 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {min size, x is slow} 70 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1800 0 0 {name=MI2P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1800 0 0 {name=l189 sig_type=std_logic lab=xb}
C {lab_pin.sym} 440 1770 0 1 {name=l190 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1830 0 1 {name=l191 sig_type=std_logic lab=x2}
C {lab_pin.sym} 440 1800 0 1 {name=l192 sig_type=std_logic lab=VDDA}
T {logic, min size} 490 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1800 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1800 0 0 {name=l193 sig_type=std_logic lab=xb}
C {lab_pin.sym} 860 1770 0 1 {name=l194 sig_type=std_logic lab=x2}
C {lab_pin.sym} 860 1830 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1800 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {logic, min size} 910 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1800 0 0 {name=MO1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1800 0 0 {name=l197 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1280 1770 0 1 {name=l198 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1830 0 1 {name=l199 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 1800 0 1 {name=l200 sig_type=std_logic lab=VDDA}
T {nor, series pair} 1330 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1800 0 0 {name=MO2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1800 0 0 {name=l201 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 1770 0 1 {name=l202 sig_type=std_logic lab=on}
C {lab_pin.sym} 1700 1830 0 1 {name=l203 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 1700 1800 0 1 {name=l204 sig_type=std_logic lab=VDDA}
T {nor, series pair} 1750 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=MO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1800 0 0 {name=l205 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2120 1770 0 1 {name=l206 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 2120 1830 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1800 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {logic, min size} 2170 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l209 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1970 0 1 {name=l210 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 20 2030 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {logic, min size} 70 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2200 0 0 {name=MHR l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 2200 0 0 {name=l213 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1280 2170 0 1 {name=l214 sig_type=std_logic lab=hs}
C {lab_pin.sym} 1280 2230 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2200 0 1 {name=l216 sig_type=std_logic lab=VSS}
T {holds hs in pd: nb's fall through the 6u gates drove it to -0.46 v} 1330 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=CW1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=lw1a sig_type=std_logic lab=o1}
C {lab_pin.sym} 300 2430 0 0 {name=lw1b sig_type=std_logic lab=VSS}
T {wire across the input pair and loads, 4 ff} 240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 2400 0 0 {name=CW2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=lw2a sig_type=std_logic lab=o2}
C {lab_pin.sym} 680 2430 0 0 {name=lw2b sig_type=std_logic lab=VSS}
T {wire across the input pair and loads, 4 ff} 620 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 2400 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=lw3a sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 2430 0 0 {name=lw3b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 1000 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2400 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 2370 0 0 {name=lw4a sig_type=std_logic lab=y}
C {lab_pin.sym} 1440 2430 0 0 {name=lw4b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 1380 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 2400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=lw5a sig_type=std_logic lab=xb}
C {lab_pin.sym} 1820 2430 0 0 {name=lw5b sig_type=std_logic lab=VSS}
T {wire estimate, 5 ff: the hysteresis loop regenerates through it, and 3 ff stopped a run} 1760 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 2400 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2200 2370 0 0 {name=lw6a sig_type=std_logic lab=x2}
C {lab_pin.sym} 2200 2430 0 0 {name=lw6b sig_type=std_logic lab=VSS}
T {wire estimate, 5 ff, as xb} 2140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2620 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2590 0 0 {name=lw7a sig_type=std_logic lab=h}
C {lab_pin.sym} 300 2650 0 0 {name=lw7b sig_type=std_logic lab=VSS}
T {wire estimate, 5 ff, as xb} 240 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 2620 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 680 2590 0 0 {name=lw8a sig_type=std_logic lab=hs}
C {lab_pin.sym} 680 2650 0 0 {name=lw8b sig_type=std_logic lab=VSS}
T {wire estimate, 5 ff, as xb} 620 2670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 2620 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1060 2590 0 0 {name=lw9a sig_type=std_logic lab=on}
C {lab_pin.sym} 1060 2650 0 0 {name=lw9b sig_type=std_logic lab=VSS}
T {wire estimate, 5 ff, as xb} 1000 2670 0 0 0.2 0.2 {}
