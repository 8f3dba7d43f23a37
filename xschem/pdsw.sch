v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VBOOST}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=PD}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=DIVB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MSP l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=vblow}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDDA}
T {gate sees vboost: l 0.5} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=vblow}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l13 sig_type=std_logic lab=VSS}
T {foot opens below 0.80 to 0.86 v of vboost over the corners; l 0.6: sees vboost} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MFPA l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 370 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 430 0 1 {name=l24 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 400 0 1 {name=l25 sig_type=std_logic lab=VDDA}
T {foot nand, min size} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=MFPB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l26 sig_type=std_logic lab=vblow}
C {lab_pin.sym} 220 370 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 430 0 1 {name=l28 sig_type=std_logic lab=foot}
C {lab_pin.sym} 220 400 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MFNA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 570 0 1 {name=l31 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 630 0 1 {name=l32 sig_type=std_logic lab=fs}
C {lab_pin.sym} 20 600 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MFNB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l34 sig_type=std_logic lab=vblow}
C {lab_pin.sym} 220 570 0 1 {name=l35 sig_type=std_logic lab=fs}
C {lab_pin.sym} 220 630 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MDIV l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 0 0 0 {name=l14 sig_type=std_logic lab=foot}
C {lab_pin.sym} 440 -30 0 1 {name=l15 sig_type=std_logic lab=DIVB}
C {lab_pin.sym} 440 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {140 ohm, 0.02% of ratio; l 0.6: sees vboost. opens only once vboost is below about 0.8 v, so a short pd leaves the taps at their ratio} 490 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MDIS l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 200 0 0 {name=l18 sig_type=std_logic lab=PD}
C {lab_pin.sym} 440 170 0 1 {name=l19 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 440 230 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 200 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {saturates at 0.7 ma, ff_hot 3.6 v} 490 190 0 0 0.2 0.2 {}
