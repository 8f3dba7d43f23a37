v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VDDA}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 180 0 0 {name=p2 lab=A}
C {ipin.sym} 0 220 0 0 {name=p3 lab=B}
C {ipin.sym} 0 260 0 0 {name=p4 lab=C}
C {opin.sym} 0 300 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPA l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 70 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {minimum} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=MPB l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 700 70 0 1 {name=l6 sig_type=std_logic lab=x1}
C {lab_pin.sym} 700 130 0 1 {name=l7 sig_type=std_logic lab=Y}
C {lab_pin.sym} 700 100 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {minimum} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 100 0 0 {name=MPC l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l9 sig_type=std_logic lab=C}
C {lab_pin.sym} 1080 70 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 130 0 1 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1080 100 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {minimum} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 100 0 0 {name=MNA l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l13 sig_type=std_logic lab=A}
C {lab_pin.sym} 1460 70 0 1 {name=l14 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1460 130 0 1 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {minimum} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 100 0 0 {name=MNB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 100 0 0 {name=l17 sig_type=std_logic lab=B}
C {lab_pin.sym} 1840 70 0 1 {name=l18 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1840 130 0 1 {name=l19 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1840 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum} 1760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MNC l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 100 0 0 {name=l21 sig_type=std_logic lab=C}
C {lab_pin.sym} 2220 70 0 1 {name=l22 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2220 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum} 2140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=lw1a sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 330 0 0 {name=lw1b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff: pump crosses the nmos threshold here with the output and stack nodes unloaded, and a run stopped} 240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 300 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=lw2a sig_type=std_logic lab=x1}
C {lab_pin.sym} 680 330 0 0 {name=lw2b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 620 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 300 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=lw3a sig_type=std_logic lab=x2}
C {lab_pin.sym} 1060 330 0 0 {name=lw3b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 1000 350 0 0 0.2 0.2 {}
