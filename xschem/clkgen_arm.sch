v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VDDA}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 180 0 0 {name=p2 lab=ROWB}
C {ipin.sym} 0 220 0 0 {name=p3 lab=A}
C {ipin.sym} 0 260 0 0 {name=p4 lab=AB}
C {opin.sym} 0 300 0 0 {name=p5 lab=ARMB}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MP1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l1 sig_type=std_logic lab=ROWB}
C {lab_pin.sym} 320 70 0 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 130 0 1 {name=l3 sig_type=std_logic lab=rp}
C {lab_pin.sym} 320 100 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {minimum} 240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 100 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 100 0 0 {name=l5 sig_type=std_logic lab=ROWB}
C {lab_pin.sym} 700 70 0 1 {name=l6 sig_type=std_logic lab=rp}
C {lab_pin.sym} 700 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 100 0 0 {name=MN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 0 {name=l9 sig_type=std_logic lab=ROWB}
C {lab_pin.sym} 1080 70 0 1 {name=l10 sig_type=std_logic lab=p}
C {lab_pin.sym} 1080 130 0 1 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} 1080 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum} 1000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 100 0 0 {name=MP2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 100 0 0 {name=l13 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1460 70 0 1 {name=l14 sig_type=std_logic lab=A}
C {lab_pin.sym} 1460 130 0 1 {name=l15 sig_type=std_logic lab=p}
C {lab_pin.sym} 1460 100 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {minimum} 1380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 100 0 0 {name=MP3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 100 0 0 {name=l17 sig_type=std_logic lab=p}
C {lab_pin.sym} 1840 70 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 130 0 1 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1840 100 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {minimum} 1760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 100 0 0 {name=l21 sig_type=std_logic lab=p}
C {lab_pin.sym} 2220 70 0 1 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2220 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {minimum} 2140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 320 0 0 {name=MP4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 320 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 350 0 1 {name=l27 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 320 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {minimum} 240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 320 0 0 {name=MN4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 320 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 290 0 1 {name=l30 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum} 620 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 320 0 0 {name=MN5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 320 0 0 {name=l33 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1080 290 0 1 {name=l34 sig_type=std_logic lab=p}
C {lab_pin.sym} 1080 350 0 1 {name=l35 sig_type=std_logic lab=q}
C {lab_pin.sym} 1080 320 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {minimum} 1000 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 320 0 0 {name=MP5 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 320 0 0 {name=l37 sig_type=std_logic lab=ROWB}
C {lab_pin.sym} 1460 290 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 1460 350 0 1 {name=l39 sig_type=std_logic lab=p}
C {lab_pin.sym} 1460 320 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {minimum} 1380 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 320 0 0 {name=MN6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 320 0 0 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 1840 290 0 1 {name=l42 sig_type=std_logic lab=mm}
C {lab_pin.sym} 1840 350 0 1 {name=l43 sig_type=std_logic lab=AB}
C {lab_pin.sym} 1840 320 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {minimum} 1760 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 320 0 0 {name=MP6 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 320 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2220 290 0 1 {name=l46 sig_type=std_logic lab=AB}
C {lab_pin.sym} 2220 350 0 1 {name=l47 sig_type=std_logic lab=mm}
C {lab_pin.sym} 2220 320 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {minimum} 2140 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 540 0 0 {name=MN7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 540 0 0 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 510 0 1 {name=l50 sig_type=std_logic lab=mm}
C {lab_pin.sym} 320 570 0 1 {name=l51 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 540 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {minimum} 240 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 540 0 0 {name=MP7 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 540 0 0 {name=l53 sig_type=std_logic lab=q}
C {lab_pin.sym} 700 510 0 1 {name=l54 sig_type=std_logic lab=A}
C {lab_pin.sym} 700 570 0 1 {name=l55 sig_type=std_logic lab=mm}
C {lab_pin.sym} 700 540 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {minimum} 620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 540 0 0 {name=MP8 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 540 0 0 {name=l57 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1080 510 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 570 0 1 {name=l59 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1080 540 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {minimum} 1000 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 540 0 0 {name=MP9 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 540 0 0 {name=l61 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 1460 510 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1460 570 0 1 {name=l63 sig_type=std_logic lab=y}
C {lab_pin.sym} 1460 540 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {minimum, on top so that y is kicked once a row, at the disarm} 1380 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 540 0 0 {name=MP10 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 540 0 0 {name=l65 sig_type=std_logic lab=mm}
C {lab_pin.sym} 1840 510 0 1 {name=l66 sig_type=std_logic lab=y}
C {lab_pin.sym} 1840 570 0 1 {name=l67 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1840 540 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {minimum} 1760 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 540 0 0 {name=MN8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 540 0 0 {name=l69 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 2220 510 0 1 {name=l70 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2220 570 0 1 {name=l71 sig_type=std_logic lab=z}
C {lab_pin.sym} 2220 540 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {minimum} 2140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 760 0 0 {name=MN9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 760 0 0 {name=l73 sig_type=std_logic lab=mm}
C {lab_pin.sym} 320 730 0 1 {name=l74 sig_type=std_logic lab=armed}
C {lab_pin.sym} 320 790 0 1 {name=l75 sig_type=std_logic lab=z}
C {lab_pin.sym} 320 760 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {minimum} 240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 680 760 0 0 {name=MN10 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 760 0 0 {name=l77 sig_type=std_logic lab=rp}
C {lab_pin.sym} 700 730 0 1 {name=l78 sig_type=std_logic lab=z}
C {lab_pin.sym} 700 790 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 760 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {minimum, at the foot: with mm here z would float at 0 v under each fall of mm} 620 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 760 0 0 {name=MP11 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 760 0 0 {name=l81 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1080 730 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1080 790 0 1 {name=l83 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 1080 760 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {minimum} 1000 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 760 0 0 {name=MN11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 760 0 0 {name=l85 sig_type=std_logic lab=armed}
C {lab_pin.sym} 1460 730 0 1 {name=l86 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 1460 790 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 760 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {minimum} 1380 810 0 0 0.2 0.2 {}
T {pfa is held from the row edge on, and the first fine toggle after it, forced or not, disarms until row falls} 300 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=lw1a sig_type=std_logic lab=rp}
C {lab_pin.sym} 300 930 0 0 {name=lw1b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 240 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 900 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 870 0 0 {name=lw2a sig_type=std_logic lab=p}
C {lab_pin.sym} 680 930 0 0 {name=lw2b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 620 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 900 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=lw3a sig_type=std_logic lab=pb}
C {lab_pin.sym} 1060 930 0 0 {name=lw3b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 1000 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 900 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 870 0 0 {name=lw4a sig_type=std_logic lab=q}
C {lab_pin.sym} 1440 930 0 0 {name=lw4b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 1380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 900 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=lw5a sig_type=std_logic lab=mm}
C {lab_pin.sym} 1820 930 0 0 {name=lw5b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 1760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 900 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 870 0 0 {name=lw6a sig_type=std_logic lab=armed}
C {lab_pin.sym} 2200 930 0 0 {name=lw6b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 2140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1120 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1090 0 0 {name=lw7a sig_type=std_logic lab=y}
C {lab_pin.sym} 300 1150 0 0 {name=lw7b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 240 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 1120 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 680 1090 0 0 {name=lw8a sig_type=std_logic lab=z}
C {lab_pin.sym} 680 1150 0 0 {name=lw8b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 620 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1060 1120 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 0 {name=lw9a sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 1060 1150 0 0 {name=lw9b sig_type=std_logic lab=VSS}
T {wire estimate, 3 ff} 1000 1170 0 0 0.2 0.2 {}
