v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VDDA}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {iopin.sym} 0 180 0 0 {name=p2 lab=VBOOST}
C {ipin.sym} 0 220 0 0 {name=p3 lab=PD}
C {ipin.sym} 0 260 0 0 {name=p4 lab=PFA}
C {ipin.sym} 0 300 0 0 {name=p5 lab=PFB}
C {ipin.sym} 0 340 0 0 {name=p6 lab=PCA}
C {ipin.sym} 0 380 0 0 {name=p7 lab=PCB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=M1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=PD}
C {lab_pin.sym} 320 70 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {pd inverter, 8 footer gates} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l5 sig_type=std_logic lab=PD}
C {lab_pin.sym} 700 70 0 1 {name=l6 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {pd inverter} 620 150 0 0 0.2 0.2 {}
C {doubler_drvf.sym} 1060 100 0 0 {name=x1}
C {lab_pin.sym} 980 40 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 80 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 980 100 0 0 {name=l12 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 980 120 0 0 {name=l13 sig_type=std_logic lab=PFA}
C {lab_pin.sym} 980 140 0 0 {name=l14 sig_type=std_logic lab=bfa}
T {fine plate a} 1000 180 0 0 0.2 0.2 {}
C {doubler_drvf.sym} 1440 100 0 0 {name=x2}
C {lab_pin.sym} 1360 40 0 0 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 80 0 0 {name=l17 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1360 100 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1360 120 0 0 {name=l19 sig_type=std_logic lab=PFB}
C {lab_pin.sym} 1360 140 0 0 {name=l20 sig_type=std_logic lab=bfb}
T {fine plate b} 1380 180 0 0 0.2 0.2 {}
C {doubler_drvc.sym} 1820 100 0 0 {name=x3}
C {lab_pin.sym} 1740 40 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 60 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 80 0 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1740 100 0 0 {name=l24 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1740 120 0 0 {name=l25 sig_type=std_logic lab=PCA}
C {lab_pin.sym} 1740 140 0 0 {name=l26 sig_type=std_logic lab=bca}
T {coarse plate a} 1760 180 0 0 0.2 0.2 {}
C {doubler_drvc.sym} 2200 100 0 0 {name=x4}
C {lab_pin.sym} 2120 40 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 60 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 80 0 0 {name=l29 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2120 100 0 0 {name=l30 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2120 120 0 0 {name=l31 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 2120 140 0 0 {name=l32 sig_type=std_logic lab=bcb}
T {coarse plate b} 2140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 320 0 0 {name=CFA model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 290 0 1 {name=l33 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 300 350 0 1 {name=l34 sig_type=std_logic lab=bfa}
T {20 pf flying cap, four units in the layout: fine ceiling 3.375 v at 1.71 v, 85 c} 240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 320 0 0 {name=CFB model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 290 0 1 {name=l35 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 680 350 0 1 {name=l36 sig_type=std_logic lab=bfb}
T {20 pf flying cap, four units in the layout: fine ceiling 3.375 v at 1.71 v, 85 c} 620 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 320 0 0 {name=MNFA l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 320 0 0 {name=l37 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 1080 290 0 1 {name=l38 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 1080 350 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {refill in 25 ns at ss body effect, l 0.6: 2 vdda} 1000 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 320 0 0 {name=MPFA l=0.5u w=38.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l41 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 1460 290 0 1 {name=l42 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 1460 350 0 1 {name=l43 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1460 320 0 1 {name=l44 sig_type=std_logic lab=wfa}
T {drains the 20 pf plate under 3.6 v at 1.89 v ss and ff, l 0.5: 2 vdda} 1380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 320 0 0 {name=MWFA1 l=0.5u w=72u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 320 0 0 {name=l45 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1840 290 0 1 {name=l46 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 1840 350 0 1 {name=l47 sig_type=std_logic lab=wfa}
C {lab_pin.sym} 1840 320 0 1 {name=l48 sig_type=std_logic lab=wfa}
T {well to top plate: follows the 20 pf plate's 1 ns edge at low vboost, l 0.5: 2 vdda} 1760 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 320 0 0 {name=MWFA2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 320 0 0 {name=l49 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 2220 290 0 1 {name=l50 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 2220 350 0 1 {name=l51 sig_type=std_logic lab=wfa}
C {lab_pin.sym} 2220 320 0 1 {name=l52 sig_type=std_logic lab=wfa}
T {well to vboost, weak: the well keeps its peak over the low phase} 2140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=MNFB l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 540 0 0 {name=l53 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 320 510 0 1 {name=l54 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 320 570 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 540 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {refill in 25 ns at ss body effect, l 0.6: 2 vdda} 240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 540 0 0 {name=MPFB l=0.5u w=38.5u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 540 0 0 {name=l57 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 700 510 0 1 {name=l58 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 700 570 0 1 {name=l59 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 700 540 0 1 {name=l60 sig_type=std_logic lab=wfb}
T {drains the 20 pf plate under 3.6 v at 1.89 v ss and ff, l 0.5: 2 vdda} 620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 540 0 0 {name=MWFB1 l=0.5u w=72u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 540 0 0 {name=l61 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1080 510 0 1 {name=l62 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 1080 570 0 1 {name=l63 sig_type=std_logic lab=wfb}
C {lab_pin.sym} 1080 540 0 1 {name=l64 sig_type=std_logic lab=wfb}
T {well to top plate: follows the 20 pf plate's 1 ns edge at low vboost, l 0.5: 2 vdda} 1000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 540 0 0 {name=MWFB2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 540 0 0 {name=l65 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 1460 510 0 1 {name=l66 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1460 570 0 1 {name=l67 sig_type=std_logic lab=wfb}
C {lab_pin.sym} 1460 540 0 1 {name=l68 sig_type=std_logic lab=wfb}
T {well to vboost, weak: the well keeps its peak over the low phase} 1380 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 540 0 0 {name=CCA model=cap_cmim w=126.5e-6 l=126.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l69 sig_type=std_logic lab=tca}
C {lab_pin.sym} 1820 570 0 1 {name=l70 sig_type=std_logic lab=bca}
T {24 pf flying cap} 1760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 540 0 0 {name=CCB model=cap_cmim w=126.5e-6 l=126.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 510 0 1 {name=l71 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 2200 570 0 1 {name=l72 sig_type=std_logic lab=bcb}
T {24 pf flying cap} 2140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 760 0 0 {name=MNCA l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 760 0 0 {name=l73 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 320 730 0 1 {name=l74 sig_type=std_logic lab=tca}
C {lab_pin.sym} 320 790 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 760 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {refill in 25 ns at ss body effect, l 0.6: 2 vdda} 240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 760 0 0 {name=MPCA l=0.5u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 760 0 0 {name=l77 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 700 730 0 1 {name=l78 sig_type=std_logic lab=tca}
C {lab_pin.sym} 700 790 0 1 {name=l79 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 700 760 0 1 {name=l80 sig_type=std_logic lab=wca}
T {transfer tau 10 ns, l 0.5: 2 vdda} 620 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 760 0 0 {name=MWCA1 l=0.5u w=60u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 760 0 0 {name=l81 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1080 730 0 1 {name=l82 sig_type=std_logic lab=tca}
C {lab_pin.sym} 1080 790 0 1 {name=l83 sig_type=std_logic lab=wca}
C {lab_pin.sym} 1080 760 0 1 {name=l84 sig_type=std_logic lab=wca}
T {well to top plate: first coarse kicks at vboost 0.6 v, l 0.5: 2 vdda} 1000 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 760 0 0 {name=MWCA2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 760 0 0 {name=l85 sig_type=std_logic lab=tca}
C {lab_pin.sym} 1460 730 0 1 {name=l86 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1460 790 0 1 {name=l87 sig_type=std_logic lab=wca}
C {lab_pin.sym} 1460 760 0 1 {name=l88 sig_type=std_logic lab=wca}
T {well to vboost, weak: the well keeps its peak over the low phase} 1380 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 760 0 0 {name=MNCB l=0.6u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 760 0 0 {name=l89 sig_type=std_logic lab=tca}
C {lab_pin.sym} 1840 730 0 1 {name=l90 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 1840 790 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 760 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {refill in 25 ns at ss body effect, l 0.6: 2 vdda} 1760 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 760 0 0 {name=MPCB l=0.5u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 760 0 0 {name=l93 sig_type=std_logic lab=tca}
C {lab_pin.sym} 2220 730 0 1 {name=l94 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 2220 790 0 1 {name=l95 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 2220 760 0 1 {name=l96 sig_type=std_logic lab=wcb}
T {transfer tau 10 ns, l 0.5: 2 vdda} 2140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 980 0 0 {name=MWCB1 l=0.5u w=60u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 980 0 0 {name=l97 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 320 950 0 1 {name=l98 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 320 1010 0 1 {name=l99 sig_type=std_logic lab=wcb}
C {lab_pin.sym} 320 980 0 1 {name=l100 sig_type=std_logic lab=wcb}
T {well to top plate: first coarse kicks at vboost 0.6 v, l 0.5: 2 vdda} 240 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 980 0 0 {name=MWCB2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 980 0 0 {name=l101 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 700 950 0 1 {name=l102 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 700 1010 0 1 {name=l103 sig_type=std_logic lab=wcb}
C {lab_pin.sym} 700 980 0 1 {name=l104 sig_type=std_logic lab=wcb}
T {well to vboost, weak: the well keeps its peak over the low phase} 620 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 980 0 0 {name=MPRFA l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 980 0 0 {name=l200 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1080 950 0 1 {name=l201 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 1010 0 1 {name=l202 sig_type=std_logic lab=tfa}
C {lab_pin.sym} 1080 980 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {precharge to vdda - vt from pd release, and clamp of the 20 pf plate at wake-up; gate on pdb, so no path to vboost in pd} 1000 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 980 0 0 {name=MPRFB l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 980 0 0 {name=l204 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1460 950 0 1 {name=l205 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1460 1010 0 1 {name=l206 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 1460 980 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {precharge to vdda - vt from pd release, and clamp of the 20 pf plate at wake-up; gate on pdb, so no path to vboost in pd} 1380 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 980 0 0 {name=MPRCA l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 980 0 0 {name=l208 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1840 950 0 1 {name=l209 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 1010 0 1 {name=l210 sig_type=std_logic lab=tca}
C {lab_pin.sym} 1840 980 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {precharge, coarse plate has 3x the cap} 1760 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 980 0 0 {name=MPRCB l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 980 0 0 {name=l212 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2220 950 0 1 {name=l213 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2220 1010 0 1 {name=l214 sig_type=std_logic lab=tcb}
C {lab_pin.sym} 2220 980 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {precharge, coarse plate has 3x the cap} 2140 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CWFA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l300 sig_type=std_logic lab=wfa}
C {lab_pin.sym} 300 1230 0 1 {name=l301 sig_type=std_logic lab=VBOOST}
T {holds the well up as the plate falls} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 1200 0 0 {name=CWFB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 680 1170 0 1 {name=l302 sig_type=std_logic lab=wfb}
C {lab_pin.sym} 680 1230 0 1 {name=l303 sig_type=std_logic lab=VBOOST}
T {holds the well up as the plate falls} 620 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1060 1200 0 0 {name=CWCA model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l304 sig_type=std_logic lab=wca}
C {lab_pin.sym} 1060 1230 0 1 {name=l305 sig_type=std_logic lab=VBOOST}
T {holds the well up as the plate falls} 1000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1200 0 0 {name=CWCB model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1170 0 1 {name=l306 sig_type=std_logic lab=wcb}
C {lab_pin.sym} 1440 1230 0 1 {name=l307 sig_type=std_logic lab=VBOOST}
T {holds the well up as the plate falls} 1380 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1200 0 0 {name=MWFA3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 1200 0 0 {name=l308 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1840 1170 0 1 {name=l309 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 1230 0 1 {name=l310 sig_type=std_logic lab=wfa}
C {lab_pin.sym} 1840 1200 0 1 {name=l311 sig_type=std_logic lab=VSS}
T {well to vdda - vt from pd release, with its plate; l 0.6: 2 vdda} 1760 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1200 0 0 {name=MWFB3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1200 0 0 {name=l312 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2220 1170 0 1 {name=l313 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2220 1230 0 1 {name=l314 sig_type=std_logic lab=wfb}
C {lab_pin.sym} 2220 1200 0 1 {name=l315 sig_type=std_logic lab=VSS}
T {well to vdda - vt from pd release, with its plate; l 0.6: 2 vdda} 2140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1420 0 0 {name=MWCA3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1420 0 0 {name=l316 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 320 1390 0 1 {name=l317 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 1450 0 1 {name=l318 sig_type=std_logic lab=wca}
C {lab_pin.sym} 320 1420 0 1 {name=l319 sig_type=std_logic lab=VSS}
T {well to vdda - vt from pd release, with its plate; l 0.6: 2 vdda} 240 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 1420 0 0 {name=MWCB3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1420 0 0 {name=l320 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 700 1390 0 1 {name=l321 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 1450 0 1 {name=l322 sig_type=std_logic lab=wcb}
C {lab_pin.sym} 700 1420 0 1 {name=l323 sig_type=std_logic lab=VSS}
T {well to vdda - vt from pd release, with its plate; l 0.6: 2 vdda} 620 1470 0 0 0.2 0.2 {}
