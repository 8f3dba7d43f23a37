v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VDDA}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 180 0 0 {name=p2 lab=A}
C {ipin.sym} 0 220 0 0 {name=p3 lab=AB}
C {ipin.sym} 0 260 0 0 {name=p4 lab=B}
C {ipin.sym} 0 300 0 0 {name=p5 lab=BB}
C {opin.sym} 0 340 0 0 {name=p6 lab=Y}
C {ipin.sym} 0 380 0 0 {name=p7 lab=RUN}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=BB}
C {lab_pin.sym} 320 70 0 1 {name=l2 sig_type=std_logic lab=mx}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 100 0 0 {name=MP1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 700 70 0 1 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 130 0 1 {name=l7 sig_type=std_logic lab=mx}
C {lab_pin.sym} 700 100 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {minimum} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 100 0 0 {name=MN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 1080 70 0 1 {name=l10 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1080 130 0 1 {name=l11 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1080 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 100 0 0 {name=MP2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l13 sig_type=std_logic lab=BB}
C {lab_pin.sym} 1460 70 0 1 {name=l14 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1460 130 0 1 {name=l15 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1460 100 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {minimum} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 100 0 0 {name=MP3 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 100 0 0 {name=l17 sig_type=std_logic lab=mx}
C {lab_pin.sym} 1840 70 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 130 0 1 {name=l19 sig_type=std_logic lab=mxb}
C {lab_pin.sym} 1840 100 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {fan-out 4} 1760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MN3 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 100 0 0 {name=l21 sig_type=std_logic lab=mx}
C {lab_pin.sym} 2220 70 0 1 {name=l22 sig_type=std_logic lab=s3}
C {lab_pin.sym} 2220 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {series pair, twice the width} 2140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 320 0 0 {name=MP4 l=0.4u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l25 sig_type=std_logic lab=mxb}
C {lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 350 0 1 {name=l27 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 320 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {driver inputs, 180 fF in 0.3 ns} 240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 320 0 0 {name=MN4 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 320 0 0 {name=l29 sig_type=std_logic lab=mxb}
C {lab_pin.sym} 700 290 0 1 {name=l30 sig_type=std_logic lab=Y}
C {lab_pin.sym} 700 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {driver inputs, 180 fF in 0.3 ns} 620 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 320 0 0 {name=MN5 l=0.45u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 320 0 0 {name=l33 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1080 290 0 1 {name=l34 sig_type=std_logic lab=mxb}
C {lab_pin.sym} 1080 350 0 1 {name=l35 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1080 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {on top of mn3, so run's fall leaves s3 at 0 v and no kick reaches mx} 1000 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 320 0 0 {name=MP5 l=0.4u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l37 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1460 290 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1460 350 0 1 {name=l39 sig_type=std_logic lab=mxb}
C {lab_pin.sym} 1460 320 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {as mp3: run low turns the plate off first} 1380 370 0 0 0.2 0.2 {}
