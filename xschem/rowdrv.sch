v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VBOOST}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ROW}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=PD}
C {opin.sym} -400 -200 0 0 {name=p6 lab=ROWG}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MRP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=ROW}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {logic, min size} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 0 0 0 {name=MRN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 0 0 0 {name=l11 sig_type=std_logic lab=ROW}
C {lab_pin.sym} 460 -30 0 1 {name=l12 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 460 30 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {logic, min size} 510 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 0 0 0 {name=MGP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 0 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 900 -30 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 30 0 1 {name=l17 sig_type=std_logic lab=g1}
C {lab_pin.sym} 900 0 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {nor, series pair} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 0 0 0 {name=MGP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 0 0 0 {name=l19 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 1340 -30 0 1 {name=l20 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1340 30 0 1 {name=l21 sig_type=std_logic lab=in}
C {lab_pin.sym} 1340 0 0 1 {name=l22 sig_type=std_logic lab=VDDA}
T {nor, series pair} 1390 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MGN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 20 170 0 1 {name=l24 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {logic, min size} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 0 {name=MGN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 200 0 0 {name=l27 sig_type=std_logic lab=PD}
C {lab_pin.sym} 460 170 0 1 {name=l28 sig_type=std_logic lab=in}
C {lab_pin.sym} 460 230 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {logic, min size} 510 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 200 0 0 {name=MBP l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 200 0 0 {name=l31 sig_type=std_logic lab=in}
C {lab_pin.sym} 900 170 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 900 230 0 1 {name=l33 sig_type=std_logic lab=inb}
C {lab_pin.sym} 900 200 0 1 {name=l34 sig_type=std_logic lab=VDDA}
T {logic, min size} 950 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 200 0 0 {name=MBN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 200 0 0 {name=l35 sig_type=std_logic lab=in}
C {lab_pin.sym} 1340 170 0 1 {name=l36 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1340 230 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {logic, min size} 1390 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MLN1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l39 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 370 0 1 {name=l40 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 430 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {overpowers mlp1; l 0.6: sees vboost} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 400 0 0 {name=MLN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 400 0 0 {name=l43 sig_type=std_logic lab=inb}
C {lab_pin.sym} 460 370 0 1 {name=l44 sig_type=std_logic lab=x}
C {lab_pin.sym} 460 430 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 400 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {overpowers mlp2; l 0.6: sees vboost} 510 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 400 0 0 {name=MLP1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 400 0 0 {name=l47 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 370 0 1 {name=l48 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 900 430 0 1 {name=l49 sig_type=std_logic lab=xb}
C {lab_pin.sym} 900 400 0 1 {name=l50 sig_type=std_logic lab=VBOOST}
T {weak; small gate, little kick into xb} 950 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 400 0 0 {name=MLP2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 400 0 0 {name=l51 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1340 370 0 1 {name=l52 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1340 430 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 1340 400 0 1 {name=l54 sig_type=std_logic lab=VBOOST}
T {weak; small gate, little kick into x} 1390 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MD1P l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l55 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 570 0 1 {name=l56 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 20 630 0 1 {name=l57 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 600 0 1 {name=l58 sig_type=std_logic lab=VBOOST}
T {small load on xb} 70 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 600 0 0 {name=MD1N l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 600 0 0 {name=l59 sig_type=std_logic lab=xb}
C {lab_pin.sym} 460 570 0 1 {name=l60 sig_type=std_logic lab=d1}
C {lab_pin.sym} 460 630 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 600 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {small load on xb} 510 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 600 0 0 {name=MD2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 900 570 0 1 {name=l64 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 900 630 0 1 {name=l65 sig_type=std_logic lab=d2}
C {lab_pin.sym} 900 600 0 1 {name=l66 sig_type=std_logic lab=VBOOST}
T {taper 4} 950 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 600 0 0 {name=MD2N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 600 0 0 {name=l67 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1340 570 0 1 {name=l68 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1340 630 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {taper 4} 1390 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MD3P l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l71 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 770 0 1 {name=l72 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 20 830 0 1 {name=l73 sig_type=std_logic lab=ROWG}
C {lab_pin.sym} 20 800 0 1 {name=l74 sig_type=std_logic lab=VBOOST}
T {row line 1.3 pf, 350 ohm} 70 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 800 0 0 {name=MD3N l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 800 0 0 {name=l75 sig_type=std_logic lab=d2}
C {lab_pin.sym} 460 770 0 1 {name=l76 sig_type=std_logic lab=ROWG}
C {lab_pin.sym} 460 830 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 800 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {row line 1.3 pf, 350 ohm} 510 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 800 0 0 {name=MPDG l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 800 0 0 {name=l79 sig_type=std_logic lab=PD}
C {lab_pin.sym} 900 770 0 1 {name=l80 sig_type=std_logic lab=ROWG}
C {lab_pin.sym} 900 830 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 800 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {holds rowg low while vboost is gone} 950 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 800 0 0 {name=MKN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 800 0 0 {name=l83 sig_type=std_logic lab=x}
C {lab_pin.sym} 1340 770 0 1 {name=l84 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1340 830 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 800 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {holds xb at 0 v until x has fallen} 1390 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MKN2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l87 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 970 0 1 {name=l88 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 1030 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {holds x at 0 v until xb has fallen} 70 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=MPDT l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l91 sig_type=std_logic lab=xb}
C {lab_pin.sym} 380 1000 0 0 {name=l92 sig_type=std_logic lab=PD}
C {lab_pin.sym} 420 1030 0 1 {name=l93 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 420 1000 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {ties xb to vboost in power-down below vdda less a threshold, where mlp1 lets go} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1000 0 0 {name=MPDD l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l95 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 1000 0 0 {name=l96 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1030 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {holds d1 at vss in power-down, once mpdt has taken xb and md1n's gate down with vboost} 860 1040 0 0 0.2 0.2 {}
