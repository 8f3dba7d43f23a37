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
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 0 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 -30 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit, long for matching} 910 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MB2 l=2u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 0 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 -30 0 1 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 30 0 1 {name=l23 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1280 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {8 units, sets dvgs on rb} 1330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 -30 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 30 0 1 {name=l27 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 0 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {mirror 1:1} 1750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 -30 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 30 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2120 0 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {mirror 1:1} 2170 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RB w=0.5e-6 l=47e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l33 sig_type=std_logic lab=nr}
C {lab_pin.sym} 0 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {sets 0.5 ua} 30 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 200 0 0 {name=MPB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l35 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 440 170 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 230 0 1 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 200 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {clamp, min size} 490 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 200 0 0 {name=MNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 200 0 0 {name=l39 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 170 0 1 {name=l40 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 230 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {clamp, min size} 910 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 200 0 0 {name=MSR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 200 0 0 {name=l43 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1280 170 0 1 {name=l44 sig_type=std_logic lab=st}
C {lab_pin.sym} 1280 230 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {resets start flag in pd} 1330 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 200 0 0 {name=MSP l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 200 0 0 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 170 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 230 0 1 {name=l49 sig_type=std_logic lab=st}
C {lab_pin.sym} 1700 200 0 1 {name=l50 sig_type=std_logic lab=VDDA}
T {copies bias, ends start-up} 1750 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=MSG l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 200 0 0 {name=l51 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2120 170 0 1 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 230 0 1 {name=l53 sig_type=std_logic lab=sg}
C {lab_pin.sym} 2120 200 0 1 {name=l54 sig_type=std_logic lab=VDDA}
T {blocks injection in pd} 2170 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MSI l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l55 sig_type=std_logic lab=st}
C {lab_pin.sym} 20 370 0 1 {name=l56 sig_type=std_logic lab=sg}
C {lab_pin.sym} 20 430 0 1 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 400 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {injects until st rises} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 400 0 0 {name=MTP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 400 0 0 {name=l59 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 440 370 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 430 0 1 {name=l61 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 440 400 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {logic, min size} 490 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 400 0 0 {name=MTN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 400 0 0 {name=l63 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 860 370 0 1 {name=l64 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 860 430 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {logic, min size} 910 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 400 0 0 {name=MLN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 400 0 0 {name=l67 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 1280 370 0 1 {name=l68 sig_type=std_logic lab=FBL}
C {lab_pin.sym} 1280 430 0 1 {name=l69 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {gate load only} 1330 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 400 0 0 {name=MLP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 400 0 0 {name=l71 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 1700 370 0 1 {name=l72 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1700 430 0 1 {name=l73 sig_type=std_logic lab=FBL}
C {lab_pin.sym} 1700 400 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {carries 1.2 v} 1750 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 400 0 0 {name=MHN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l75 sig_type=std_logic lab=taplob}
C {lab_pin.sym} 2120 370 0 1 {name=l76 sig_type=std_logic lab=FBH}
C {lab_pin.sym} 2120 430 0 1 {name=l77 sig_type=std_logic lab=fb}
C {lab_pin.sym} 2120 400 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {gate load only} 2170 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MHP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l79 sig_type=std_logic lab=TAPLO}
C {lab_pin.sym} 20 570 0 1 {name=l80 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 630 0 1 {name=l81 sig_type=std_logic lab=FBH}
C {lab_pin.sym} 20 600 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {carries 1.2 v} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 600 0 0 {name=MTAIL l=2u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 600 0 0 {name=l83 sig_type=std_logic lab=nb}
C {lab_pin.sym} 440 570 0 1 {name=l84 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 630 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 600 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {3 units, 1.5 ua tail} 490 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 600 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 600 0 0 {name=l87 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 570 0 1 {name=l88 sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 630 0 1 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 600 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {offset, weak inversion} 910 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 600 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 600 0 0 {name=l91 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1280 570 0 1 {name=l92 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1280 630 0 1 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 600 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {offset, weak inversion} 1330 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 600 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 600 0 0 {name=l95 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1700 570 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 630 0 1 {name=l97 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1700 600 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {diode load} 1750 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=M4 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 600 0 0 {name=l99 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2120 570 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 630 0 1 {name=l101 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2120 600 0 1 {name=l102 sig_type=std_logic lab=VDDA}
T {cross ratio sets hysteresis} 2170 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M5 l=1u w=2.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l103 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 770 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 830 0 1 {name=l105 sig_type=std_logic lab=o2}
C {lab_pin.sym} 20 800 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {cross ratio sets hysteresis} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 800 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 800 0 0 {name=l107 sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 770 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 830 0 1 {name=l109 sig_type=std_logic lab=o2}
C {lab_pin.sym} 440 800 0 1 {name=l110 sig_type=std_logic lab=VDDA}
T {diode load} 490 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 800 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 800 0 0 {name=l111 sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 770 0 1 {name=l112 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 830 0 1 {name=l113 sig_type=std_logic lab=x}
C {lab_pin.sym} 860 800 0 1 {name=l114 sig_type=std_logic lab=VDDA}
T {mirrors m3} 910 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 800 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 800 0 0 {name=l115 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1280 770 0 1 {name=l116 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 830 0 1 {name=l117 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 800 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {mirrors m6} 1330 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 800 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 800 0 0 {name=l119 sig_type=std_logic lab=y}
C {lab_pin.sym} 1700 770 0 1 {name=l120 sig_type=std_logic lab=y}
C {lab_pin.sym} 1700 830 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 800 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {mirror} 1750 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 800 0 0 {name=l123 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 770 0 1 {name=l124 sig_type=std_logic lab=x}
C {lab_pin.sym} 2120 830 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {mirror} 2170 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MXR l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l127 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 970 0 1 {name=l128 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1030 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {holds x low in pd} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1000 0 0 {name=MI1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1000 0 0 {name=l131 sig_type=std_logic lab=x}
C {lab_pin.sym} 440 970 0 1 {name=l132 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1030 0 1 {name=l133 sig_type=std_logic lab=xb}
C {lab_pin.sym} 440 1000 0 1 {name=l134 sig_type=std_logic lab=VDDA}
T {long, slow input edge} 490 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1000 0 0 {name=MI1N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1000 0 0 {name=l135 sig_type=std_logic lab=x}
C {lab_pin.sym} 860 970 0 1 {name=l136 sig_type=std_logic lab=xb}
C {lab_pin.sym} 860 1030 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1000 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {long, slow input edge} 910 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1000 0 0 {name=MI2P l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 1000 0 0 {name=l139 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1280 970 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1030 0 1 {name=l141 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 1000 0 1 {name=l142 sig_type=std_logic lab=VDDA}
T {logic, min size} 1330 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1000 0 0 {name=MI2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1000 0 0 {name=l143 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1700 970 0 1 {name=l144 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 1030 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1000 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {logic, min size} 1750 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1000 0 0 {name=MO1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1000 0 0 {name=l147 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2120 970 0 1 {name=l148 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1030 0 1 {name=l149 sig_type=std_logic lab=on}
C {lab_pin.sym} 2120 1000 0 1 {name=l150 sig_type=std_logic lab=VDDA}
T {nor, series pair} 2170 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MO2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l151 sig_type=std_logic lab=x2}
C {lab_pin.sym} 20 1170 0 1 {name=l152 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1230 0 1 {name=l153 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 20 1200 0 1 {name=l154 sig_type=std_logic lab=VDDA}
T {nor, series pair} 70 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1200 0 0 {name=MO3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 1200 0 0 {name=l155 sig_type=std_logic lab=x2}
C {lab_pin.sym} 440 1170 0 1 {name=l156 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 440 1230 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1200 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {logic, min size} 490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MO4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1200 0 0 {name=l159 sig_type=std_logic lab=PD}
C {lab_pin.sym} 860 1170 0 1 {name=l160 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 860 1230 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1200 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {logic, min size} 910 1190 0 0 0.2 0.2 {}
