v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=VBOOST}
C {iopin.sym} -200 -360 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -320 0 0 {name=p3 lab=FBH}
C {opin.sym} -200 -280 0 0 {name=p4 lab=FBL}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=DIVB}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=a1}
C {sg13g2_pr/rppd.sym} 140 0 0 0 {name=R3 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -30 0 0 {name=l8 sig_type=std_logic lab=a1}
C {lab_pin.sym} 140 30 0 0 {name=l9 sig_type=std_logic lab=a2}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R4 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -30 0 0 {name=l10 sig_type=std_logic lab=a2}
C {lab_pin.sym} 280 30 0 0 {name=l11 sig_type=std_logic lab=a3}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R6 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -30 0 0 {name=l12 sig_type=std_logic lab=a3}
C {lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=a4}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=R7 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -30 0 0 {name=l14 sig_type=std_logic lab=a4}
C {lab_pin.sym} 560 30 0 0 {name=l15 sig_type=std_logic lab=a5}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R9 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l16 sig_type=std_logic lab=a5}
C {lab_pin.sym} 700 30 0 0 {name=l17 sig_type=std_logic lab=a6}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R11 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l18 sig_type=std_logic lab=a6}
C {lab_pin.sym} 840 30 0 0 {name=l19 sig_type=std_logic lab=a7}
C {sg13g2_pr/rppd.sym} 980 0 0 0 {name=R12 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -30 0 0 {name=l20 sig_type=std_logic lab=a7}
C {lab_pin.sym} 980 30 0 0 {name=l21 sig_type=std_logic lab=a8}
C {sg13g2_pr/rppd.sym} 1120 0 0 0 {name=R14 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=l22 sig_type=std_logic lab=a8}
C {lab_pin.sym} 1120 30 0 0 {name=l23 sig_type=std_logic lab=a9}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R15 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -30 0 0 {name=l24 sig_type=std_logic lab=a9}
C {lab_pin.sym} 1260 30 0 0 {name=l25 sig_type=std_logic lab=a10}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R17 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l26 sig_type=std_logic lab=a10}
C {lab_pin.sym} 1400 30 0 0 {name=l27 sig_type=std_logic lab=a11}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R18 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l28 sig_type=std_logic lab=a11}
C {lab_pin.sym} 0 190 0 0 {name=l29 sig_type=std_logic lab=a12}
C {sg13g2_pr/rppd.sym} 140 160 0 0 {name=R20 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 130 0 0 {name=l30 sig_type=std_logic lab=a12}
C {lab_pin.sym} 140 190 0 0 {name=l31 sig_type=std_logic lab=a13}
C {sg13g2_pr/rppd.sym} 280 160 0 0 {name=R22 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 130 0 0 {name=l32 sig_type=std_logic lab=a13}
C {lab_pin.sym} 280 190 0 0 {name=l33 sig_type=std_logic lab=a14}
C {sg13g2_pr/rppd.sym} 420 160 0 0 {name=R23 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 130 0 0 {name=l34 sig_type=std_logic lab=a14}
C {lab_pin.sym} 420 190 0 0 {name=l35 sig_type=std_logic lab=a15}
C {sg13g2_pr/rppd.sym} 560 160 0 0 {name=R25 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 130 0 0 {name=l36 sig_type=std_logic lab=a15}
C {lab_pin.sym} 560 190 0 0 {name=l37 sig_type=std_logic lab=a16}
C {sg13g2_pr/rppd.sym} 700 160 0 0 {name=R26 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 130 0 0 {name=l38 sig_type=std_logic lab=a16}
C {lab_pin.sym} 700 190 0 0 {name=l39 sig_type=std_logic lab=a17}
C {sg13g2_pr/rppd.sym} 840 160 0 0 {name=R30 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 130 0 0 {name=l40 sig_type=std_logic lab=a17}
C {lab_pin.sym} 840 190 0 0 {name=l41 sig_type=std_logic lab=a18}
C {sg13g2_pr/rppd.sym} 980 160 0 0 {name=R31 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 130 0 0 {name=l42 sig_type=std_logic lab=a18}
C {lab_pin.sym} 980 190 0 0 {name=l43 sig_type=std_logic lab=a19}
C {sg13g2_pr/rppd.sym} 1120 160 0 0 {name=R33 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 130 0 0 {name=l44 sig_type=std_logic lab=a19}
C {lab_pin.sym} 1120 190 0 0 {name=l45 sig_type=std_logic lab=a20}
C {sg13g2_pr/rppd.sym} 1260 160 0 0 {name=R34 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 130 0 0 {name=l46 sig_type=std_logic lab=a20}
C {lab_pin.sym} 1260 190 0 0 {name=l47 sig_type=std_logic lab=a21}
C {sg13g2_pr/rppd.sym} 1400 160 0 0 {name=R36 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 130 0 0 {name=l48 sig_type=std_logic lab=a21}
C {lab_pin.sym} 1400 190 0 0 {name=l49 sig_type=std_logic lab=a22}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=R38 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 290 0 0 {name=l50 sig_type=std_logic lab=a22}
C {lab_pin.sym} 0 350 0 0 {name=l51 sig_type=std_logic lab=a23}
C {sg13g2_pr/rppd.sym} 140 320 0 0 {name=R39 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 290 0 0 {name=l52 sig_type=std_logic lab=a23}
C {lab_pin.sym} 140 350 0 0 {name=l53 sig_type=std_logic lab=a24}
C {sg13g2_pr/rppd.sym} 280 320 0 0 {name=R41 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 290 0 0 {name=l54 sig_type=std_logic lab=a24}
C {lab_pin.sym} 280 350 0 0 {name=l55 sig_type=std_logic lab=a25}
C {sg13g2_pr/rppd.sym} 420 320 0 0 {name=R42 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 290 0 0 {name=l56 sig_type=std_logic lab=a25}
C {lab_pin.sym} 420 350 0 0 {name=l57 sig_type=std_logic lab=a26}
C {sg13g2_pr/rppd.sym} 560 320 0 0 {name=R44 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 290 0 0 {name=l58 sig_type=std_logic lab=a26}
C {lab_pin.sym} 560 350 0 0 {name=l59 sig_type=std_logic lab=a27}
C {sg13g2_pr/rppd.sym} 700 320 0 0 {name=R45 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 290 0 0 {name=l60 sig_type=std_logic lab=a27}
C {lab_pin.sym} 700 350 0 0 {name=l61 sig_type=std_logic lab=a28}
C {sg13g2_pr/rppd.sym} 840 320 0 0 {name=R47 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 290 0 0 {name=l62 sig_type=std_logic lab=a28}
C {lab_pin.sym} 840 350 0 0 {name=l63 sig_type=std_logic lab=a29}
C {sg13g2_pr/rppd.sym} 980 320 0 0 {name=R49 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 290 0 0 {name=l64 sig_type=std_logic lab=a29}
C {lab_pin.sym} 980 350 0 0 {name=l65 sig_type=std_logic lab=a30}
C {sg13g2_pr/rppd.sym} 1120 320 0 0 {name=R50 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 290 0 0 {name=l66 sig_type=std_logic lab=a30}
C {lab_pin.sym} 1120 350 0 0 {name=l67 sig_type=std_logic lab=a31}
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=R52 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 290 0 0 {name=l68 sig_type=std_logic lab=a31}
C {lab_pin.sym} 1260 350 0 0 {name=l69 sig_type=std_logic lab=a32}
C {sg13g2_pr/rppd.sym} 1400 320 0 0 {name=R53 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 290 0 0 {name=l70 sig_type=std_logic lab=a32}
C {lab_pin.sym} 1400 350 0 0 {name=l71 sig_type=std_logic lab=a33}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=R55 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 450 0 0 {name=l72 sig_type=std_logic lab=a33}
C {lab_pin.sym} 0 510 0 0 {name=l73 sig_type=std_logic lab=FBL}
C {sg13g2_pr/rppd.sym} 140 480 0 0 {name=R28 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 450 0 0 {name=l74 sig_type=std_logic lab=FBL}
C {lab_pin.sym} 140 510 0 0 {name=l75 sig_type=std_logic lab=FBH}
C {sg13g2_pr/rppd.sym} 280 480 0 0 {name=R2 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 450 0 0 {name=l76 sig_type=std_logic lab=FBH}
C {lab_pin.sym} 280 510 0 0 {name=l77 sig_type=std_logic lab=c1}
C {sg13g2_pr/rppd.sym} 420 480 0 0 {name=R5 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 450 0 0 {name=l78 sig_type=std_logic lab=c1}
C {lab_pin.sym} 420 510 0 0 {name=l79 sig_type=std_logic lab=c2}
C {sg13g2_pr/rppd.sym} 560 480 0 0 {name=R8 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 450 0 0 {name=l80 sig_type=std_logic lab=c2}
C {lab_pin.sym} 560 510 0 0 {name=l81 sig_type=std_logic lab=c3}
C {sg13g2_pr/rppd.sym} 700 480 0 0 {name=R10 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 450 0 0 {name=l82 sig_type=std_logic lab=c3}
C {lab_pin.sym} 700 510 0 0 {name=l83 sig_type=std_logic lab=c4}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=R13 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 450 0 0 {name=l84 sig_type=std_logic lab=c4}
C {lab_pin.sym} 840 510 0 0 {name=l85 sig_type=std_logic lab=c5}
C {sg13g2_pr/rppd.sym} 980 480 0 0 {name=R16 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 450 0 0 {name=l86 sig_type=std_logic lab=c5}
C {lab_pin.sym} 980 510 0 0 {name=l87 sig_type=std_logic lab=c6}
C {sg13g2_pr/rppd.sym} 1120 480 0 0 {name=R19 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 450 0 0 {name=l88 sig_type=std_logic lab=c6}
C {lab_pin.sym} 1120 510 0 0 {name=l89 sig_type=std_logic lab=c7}
C {sg13g2_pr/rppd.sym} 1260 480 0 0 {name=R21 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 450 0 0 {name=l90 sig_type=std_logic lab=c7}
C {lab_pin.sym} 1260 510 0 0 {name=l91 sig_type=std_logic lab=c8}
C {sg13g2_pr/rppd.sym} 1400 480 0 0 {name=R24 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 450 0 0 {name=l92 sig_type=std_logic lab=c8}
C {lab_pin.sym} 1400 510 0 0 {name=l93 sig_type=std_logic lab=c9}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=R27 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 610 0 0 {name=l94 sig_type=std_logic lab=c9}
C {lab_pin.sym} 0 670 0 0 {name=l95 sig_type=std_logic lab=c10}
C {sg13g2_pr/rppd.sym} 140 640 0 0 {name=R29 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 610 0 0 {name=l96 sig_type=std_logic lab=c10}
C {lab_pin.sym} 140 670 0 0 {name=l97 sig_type=std_logic lab=c11}
C {sg13g2_pr/rppd.sym} 280 640 0 0 {name=R32 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 610 0 0 {name=l98 sig_type=std_logic lab=c11}
C {lab_pin.sym} 280 670 0 0 {name=l99 sig_type=std_logic lab=c12}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=R35 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 610 0 0 {name=l100 sig_type=std_logic lab=c12}
C {lab_pin.sym} 420 670 0 0 {name=l101 sig_type=std_logic lab=c13}
C {sg13g2_pr/rppd.sym} 560 640 0 0 {name=R37 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 610 0 0 {name=l102 sig_type=std_logic lab=c13}
C {lab_pin.sym} 560 670 0 0 {name=l103 sig_type=std_logic lab=c14}
C {sg13g2_pr/rppd.sym} 700 640 0 0 {name=R40 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 610 0 0 {name=l104 sig_type=std_logic lab=c14}
C {lab_pin.sym} 700 670 0 0 {name=l105 sig_type=std_logic lab=c15}
C {sg13g2_pr/rppd.sym} 840 640 0 0 {name=R43 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 610 0 0 {name=l106 sig_type=std_logic lab=c15}
C {lab_pin.sym} 840 670 0 0 {name=l107 sig_type=std_logic lab=c16}
C {sg13g2_pr/rppd.sym} 980 640 0 0 {name=R46 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 610 0 0 {name=l108 sig_type=std_logic lab=c16}
C {lab_pin.sym} 980 670 0 0 {name=l109 sig_type=std_logic lab=c17}
C {sg13g2_pr/rppd.sym} 1120 640 0 0 {name=R48 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 610 0 0 {name=l110 sig_type=std_logic lab=c17}
C {lab_pin.sym} 1120 670 0 0 {name=l111 sig_type=std_logic lab=c18}
C {sg13g2_pr/rppd.sym} 1260 640 0 0 {name=R51 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 610 0 0 {name=l112 sig_type=std_logic lab=c18}
C {lab_pin.sym} 1260 670 0 0 {name=l113 sig_type=std_logic lab=c19}
C {sg13g2_pr/rppd.sym} 1400 640 0 0 {name=R54 w=0.5e-6 l=38.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 610 0 0 {name=l114 sig_type=std_logic lab=c19}
C {lab_pin.sym} 1400 670 0 0 {name=l115 sig_type=std_logic lab=DIVB}
T {rppd units 0.5/38.6, 20 kohm, named by position in one row} 0 -140 0 0 0.2 0.2 {}
T {tap caps in the tap's own ratio, about 120 times the string's substrate load; the lower ones return to VSS, not DIVB, which floats in PD and would be dragged below VSS as VBOOST discharges} 1650 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CLT model=cap_cmim w=57.91e-6 l=57.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l116 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1700 30 0 0 {name=l117 sig_type=std_logic lab=FBL}
T {5.04 pf, 21 of 55} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 200 0 0 {name=CLB model=cap_cmim w=73.70e-6 l=73.70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 0 {name=l118 sig_type=std_logic lab=FBL}
C {lab_pin.sym} 1700 230 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {8.16 pf, 34 of 55} 1740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 400 0 0 {name=CHT model=cap_cmim w=56.52e-6 l=56.52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l120 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 1700 430 0 0 {name=l121 sig_type=std_logic lab=FBH}
T {4.8 pf, 20 of 55} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 600 0 0 {name=CHB model=cap_cmim w=74.78e-6 l=74.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l122 sig_type=std_logic lab=FBH}
C {lab_pin.sym} 1700 630 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {8.4 pf, 35 of 55} 1740 590 0 0 0.2 0.2 {}
