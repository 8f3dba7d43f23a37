v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VDDA}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 180 0 0 {name=p2 lab=PD}
C {ipin.sym} 0 220 0 0 {name=p3 lab=PDB}
C {ipin.sym} 0 260 0 0 {name=p4 lab=IN}
C {opin.sym} 0 300 0 0 {name=p5 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M1 l=0.4u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 70 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {nand pull-up: final pmos off in 0.5 ns} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=M2 l=0.4u w=15u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l5 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 700 70 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 130 0 1 {name=l7 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 100 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {nand, as m1} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 100 0 0 {name=M3 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1080 70 0 1 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 130 0 1 {name=l11 sig_type=std_logic lab=pgx}
C {lab_pin.sym} 1080 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {slow pull-down: pmos turns on in 1 ns, for vdda di/dt} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=M4 l=0.45u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l13 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1460 70 0 1 {name=l14 sig_type=std_logic lab=pgx}
C {lab_pin.sym} 1460 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {nand stack, as m3} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 100 0 0 {name=M5 l=0.4u w=2.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 100 0 0 {name=l17 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1840 70 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 130 0 1 {name=l19 sig_type=std_logic lab=ngx}
C {lab_pin.sym} 1840 100 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {slow pull-up, set against m3: narrower, the rising plate leads and its peak at 1.89 v, -20 c passes 3.6 v} 1760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 100 0 0 {name=M6 l=0.4u w=2.55u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 100 0 0 {name=l21 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 2220 70 0 1 {name=l22 sig_type=std_logic lab=ngx}
C {lab_pin.sym} 2220 130 0 1 {name=l23 sig_type=std_logic lab=ng}
C {lab_pin.sym} 2220 100 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {nor stack, as m5} 2140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=M7 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l25 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=ng}
C {lab_pin.sym} 320 350 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {nor pull-down: final nmos off in 0.5 ns} 240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 320 0 0 {name=M8 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 320 0 0 {name=l29 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 700 290 0 1 {name=l30 sig_type=std_logic lab=ng}
C {lab_pin.sym} 700 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {nor, as m7} 620 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 320 0 0 {name=M9 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 320 0 0 {name=l33 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1080 290 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 350 0 1 {name=l35 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1080 320 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {senses nmos gate} 1000 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 320 0 0 {name=M10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l37 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1460 290 0 1 {name=l38 sig_type=std_logic lab=ngb}
C {lab_pin.sym} 1460 350 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {senses nmos gate} 1380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 320 0 0 {name=M11 l=0.4u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 320 0 0 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1840 290 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 350 0 1 {name=l43 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 1840 320 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {senses pmos gate} 1760 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 320 0 0 {name=M12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 320 0 0 {name=l45 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 290 0 1 {name=l46 sig_type=std_logic lab=pgb}
C {lab_pin.sym} 2220 350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 320 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {senses pmos gate} 2140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 540 0 0 {name=M13 l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 540 0 0 {name=l49 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 510 0 1 {name=l50 sig_type=std_logic lab=ph}
C {lab_pin.sym} 320 570 0 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 540 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {pd switch on the plate side of m14, as m14: with both off and the plate lifted, ph stays under vdda} 240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 540 0 0 {name=M14 l=0.4u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 540 0 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 510 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 570 0 1 {name=l55 sig_type=std_logic lab=ph}
C {lab_pin.sym} 700 540 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {140 ohm with m13: a fast plate crossing, where both output pmos conduct backwards} 620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 540 0 0 {name=M15 l=0.45u w=42u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 540 0 0 {name=l57 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1080 510 0 1 {name=l58 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 570 0 1 {name=l59 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1080 540 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {117 ohm with m16, as m14} 1000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 540 0 0 {name=M16 l=0.45u w=42u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 540 0 0 {name=l61 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1460 510 0 1 {name=l62 sig_type=std_logic lab=nf}
C {lab_pin.sym} 1460 570 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 540 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {pd footer, in series, as m15} 1380 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 540 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 540 0 0 {name=l65 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1840 510 0 1 {name=l66 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1840 570 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 540 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {pd clamp: holds the plate at vss in power-down, sized for the hold and not for speed} 1760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 540 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 540 0 0 {name=l69 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2220 510 0 1 {name=l70 sig_type=std_logic lab=nf}
C {lab_pin.sym} 2220 570 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 540 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {holds nf in pd: pdb's fall through m16 drove it to -0.33 v} 2140 590 0 0 0.2 0.2 {}
