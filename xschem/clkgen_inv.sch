v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VDDA}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 180 0 0 {name=p2 lab=A}
C {opin.sym} 0 220 0 0 {name=p3 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MP1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 70 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {minimum} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 70 0 1 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 700 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 620 150 0 0 0.2 0.2 {}
