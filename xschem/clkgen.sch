v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VDDA}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {ipin.sym} 0 180 0 0 {name=p2 lab=CLK}
C {ipin.sym} 0 220 0 0 {name=p3 lab=PD}
C {ipin.sym} 0 260 0 0 {name=p4 lab=ROW}
C {ipin.sym} 0 300 0 0 {name=p5 lab=PUMP}
C {ipin.sym} 0 340 0 0 {name=p6 lab=EN}
C {opin.sym} 0 380 0 0 {name=p7 lab=PFA}
C {opin.sym} 0 420 0 0 {name=p8 lab=PFB}
C {opin.sym} 0 460 0 0 {name=p9 lab=PCA}
C {opin.sym} 0 500 0 0 {name=p10 lab=PCB}
C {opin.sym} 0 540 0 0 {name=p11 lab=LPUMP}
C {opin.sym} 0 580 0 0 {name=p12 lab=CLKO}
C {opin.sym} 0 620 0 0 {name=p13 lab=TAPLO}
C {clkgen_inv.sym} 300 100 0 0 {name=x1}
C {lab_pin.sym} 220 40 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 60 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 80 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=pdb}
C {clkgen_nand2x.sym} 680 100 0 0 {name=x2}
C {lab_pin.sym} 600 40 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 60 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 80 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 600 100 0 0 {name=l8 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 600 120 0 0 {name=l9 sig_type=std_logic lab=ckn}
T {pd stops the clock here} 620 180 0 0 0.2 0.2 {}
C {clkgen_invx.sym} 1060 100 0 0 {name=x3}
C {lab_pin.sym} 980 40 0 0 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 60 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 80 0 0 {name=l12 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 980 100 0 0 {name=l13 sig_type=std_logic lab=ck}
C {clkgen_invx.sym} 1440 100 0 0 {name=x4}
C {lab_pin.sym} 1360 40 0 0 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 80 0 0 {name=l16 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1360 100 0 0 {name=l17 sig_type=std_logic lab=CLKO}
C {clkgen_nor2.sym} 1820 100 0 0 {name=x5}
C {lab_pin.sym} 1740 40 0 0 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 60 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 80 0 0 {name=l20 sig_type=std_logic lab=ROW}
C {lab_pin.sym} 1740 100 0 0 {name=l21 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1740 120 0 0 {name=l21b sig_type=std_logic lab=rowb}
T {pd holds rowb low, so nothing after it switches with row in power-down} 1700 170 0 0 0.2 0.2 {}
C {clkgen_arm.sym} 2200 100 0 0 {name=x6}
C {lab_pin.sym} 2120 40 0 0 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 60 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 80 0 0 {name=l24 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 2120 100 0 0 {name=l25 sig_type=std_logic lab=PFA}
C {lab_pin.sym} 2120 120 0 0 {name=l26 sig_type=std_logic lab=PFB}
C {lab_pin.sym} 2120 140 0 0 {name=l29 sig_type=std_logic lab=armb}
T {armed while row is low, disarmed by the first fine toggle after its rise} 2140 180 0 0 0.2 0.2 {}
C {clkgen_nor2.sym} 1060 320 0 0 {name=x7}
C {lab_pin.sym} 980 260 0 0 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 280 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l32 sig_type=std_logic lab=rowb}
C {lab_pin.sym} 980 320 0 0 {name=l33 sig_type=std_logic lab=armb}
C {lab_pin.sym} 980 340 0 0 {name=l34 sig_type=std_logic lab=force}
C {clkgen_oai21.sym} 1440 320 0 0 {name=x8}
C {lab_pin.sym} 1360 260 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 280 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 300 0 0 {name=l37 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 1360 320 0 0 {name=l38 sig_type=std_logic lab=force}
C {lab_pin.sym} 1360 340 0 0 {name=l39 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1360 360 0 0 {name=l40 sig_type=std_logic lab=dn}
C {clkgen_inv.sym} 1820 320 0 0 {name=x9}
C {lab_pin.sym} 1740 260 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 280 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 300 0 0 {name=l43 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1740 320 0 0 {name=l44 sig_type=std_logic lab=d}
C {clkgen_latch.sym} 2200 320 0 0 {name=x10}
C {lab_pin.sym} 2120 260 0 0 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 280 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l47 sig_type=std_logic lab=d}
C {lab_pin.sym} 2120 320 0 0 {name=l48 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 2120 340 0 0 {name=l49 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2120 360 0 0 {name=l50 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2120 380 0 0 {name=l51 sig_type=std_logic lab=qr}
T {rising-edge decision} 2140 400 0 0 0.2 0.2 {}
C {clkgen_latch.sym} 300 540 0 0 {name=x11}
C {lab_pin.sym} 220 480 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 500 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 520 0 0 {name=l54 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 540 0 0 {name=l55 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 560 0 0 {name=l56 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 580 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 600 0 0 {name=l58 sig_type=std_logic lab=qf}
T {falling-edge decision} 240 620 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 680 540 0 0 {name=x12}
C {lab_pin.sym} 600 480 0 0 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 520 0 0 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 600 540 0 0 {name=l62 sig_type=std_logic lab=qr}
C {lab_pin.sym} 600 560 0 0 {name=l63 sig_type=std_logic lab=grn}
C {clkgen_inv.sym} 1060 540 0 0 {name=x13}
C {lab_pin.sym} 980 480 0 0 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 500 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 520 0 0 {name=l66 sig_type=std_logic lab=grn}
C {lab_pin.sym} 980 540 0 0 {name=l67 sig_type=std_logic lab=gr}
C {clkgen_nand2.sym} 1440 540 0 0 {name=x14}
C {lab_pin.sym} 1360 480 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 500 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 520 0 0 {name=l70 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1360 540 0 0 {name=l71 sig_type=std_logic lab=qf}
C {lab_pin.sym} 1360 560 0 0 {name=l72 sig_type=std_logic lab=gfn}
C {clkgen_inv.sym} 1820 540 0 0 {name=x15}
C {lab_pin.sym} 1740 480 0 0 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 500 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 520 0 0 {name=l75 sig_type=std_logic lab=gfn}
C {lab_pin.sym} 1740 540 0 0 {name=l76 sig_type=std_logic lab=gf}
C {clkgen_nand2.sym} 2200 540 0 0 {name=x16}
C {lab_pin.sym} 2120 480 0 0 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 500 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 520 0 0 {name=l79 sig_type=std_logic lab=ck}
C {lab_pin.sym} 2120 540 0 0 {name=l80 sig_type=std_logic lab=enr}
C {lab_pin.sym} 2120 560 0 0 {name=l81 sig_type=std_logic lab=gcrn}
C {clkgen_inv.sym} 300 760 0 0 {name=x17}
C {lab_pin.sym} 220 700 0 0 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 720 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 740 0 0 {name=l85 sig_type=std_logic lab=gcrn}
C {lab_pin.sym} 220 760 0 0 {name=l86 sig_type=std_logic lab=gcr}
C {clkgen_nand2.sym} 680 760 0 0 {name=x18}
C {lab_pin.sym} 600 700 0 0 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 720 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 740 0 0 {name=l89 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 600 760 0 0 {name=l90 sig_type=std_logic lab=enf}
C {lab_pin.sym} 600 780 0 0 {name=l91 sig_type=std_logic lab=gcfn}
C {clkgen_inv.sym} 1060 760 0 0 {name=x19}
C {lab_pin.sym} 980 700 0 0 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 720 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 740 0 0 {name=l95 sig_type=std_logic lab=gcfn}
C {lab_pin.sym} 980 760 0 0 {name=l96 sig_type=std_logic lab=gcf}
C {clkgen_tff.sym} 1440 760 0 0 {name=x20}
C {lab_pin.sym} 1360 700 0 0 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 720 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 740 0 0 {name=l99 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1360 760 0 0 {name=l100 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1360 780 0 0 {name=l101 sig_type=std_logic lab=runl}
C {lab_pin.sym} 1360 800 0 0 {name=l102 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1360 820 0 0 {name=l103 sig_type=std_logic lab=trb}
T {fine, rising edges} 1380 840 0 0 0.2 0.2 {}
C {clkgen_tff.sym} 1820 760 0 0 {name=x21}
C {lab_pin.sym} 1740 700 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 720 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 740 0 0 {name=l106 sig_type=std_logic lab=gf}
C {lab_pin.sym} 1740 760 0 0 {name=l107 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1740 780 0 0 {name=l108 sig_type=std_logic lab=runl}
C {lab_pin.sym} 1740 800 0 0 {name=l109 sig_type=std_logic lab=tf}
C {lab_pin.sym} 1740 820 0 0 {name=l110 sig_type=std_logic lab=tfb}
T {fine, falling edges} 1760 840 0 0 0.2 0.2 {}
C {clkgen_tff.sym} 2200 760 0 0 {name=x22}
C {lab_pin.sym} 2120 700 0 0 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 720 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 740 0 0 {name=l113 sig_type=std_logic lab=gcr}
C {lab_pin.sym} 2120 760 0 0 {name=l114 sig_type=std_logic lab=stop}
C {lab_pin.sym} 2120 780 0 0 {name=l115 sig_type=std_logic lab=runl}
C {lab_pin.sym} 2120 800 0 0 {name=l116 sig_type=std_logic lab=tcr}
C {lab_pin.sym} 2120 820 0 0 {name=l117 sig_type=std_logic lab=tcrb}
T {coarse, rising edges} 2140 840 0 0 0.2 0.2 {}
C {clkgen_tff.sym} 300 980 0 0 {name=x23}
C {lab_pin.sym} 220 920 0 0 {name=l118 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 940 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 960 0 0 {name=l120 sig_type=std_logic lab=gcf}
C {lab_pin.sym} 220 980 0 0 {name=l121 sig_type=std_logic lab=stop}
C {lab_pin.sym} 220 1000 0 0 {name=l122 sig_type=std_logic lab=runl}
C {lab_pin.sym} 220 1020 0 0 {name=l123 sig_type=std_logic lab=tcf}
C {lab_pin.sym} 220 1040 0 0 {name=l124 sig_type=std_logic lab=tcfb}
T {coarse, falling edges} 240 1060 0 0 0.2 0.2 {}
C {clkgen_phase.sym} 680 980 0 0 {name=x24}
C {lab_pin.sym} 600 920 0 0 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 940 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 960 0 0 {name=l127 sig_type=std_logic lab=tr}
C {lab_pin.sym} 600 980 0 0 {name=l128 sig_type=std_logic lab=trb}
C {lab_pin.sym} 600 1000 0 0 {name=l129 sig_type=std_logic lab=tf}
C {lab_pin.sym} 600 1020 0 0 {name=l130 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 600 1040 0 0 {name=l131 sig_type=std_logic lab=PFA}
C {lab_pin.sym} 600 1060 0 0 {name=l300 sig_type=std_logic lab=run}
C {clkgen_phase.sym} 1060 980 0 0 {name=x25}
C {lab_pin.sym} 980 920 0 0 {name=l132 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 940 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 960 0 0 {name=l134 sig_type=std_logic lab=trb}
C {lab_pin.sym} 980 980 0 0 {name=l135 sig_type=std_logic lab=tr}
C {lab_pin.sym} 980 1000 0 0 {name=l136 sig_type=std_logic lab=tf}
C {lab_pin.sym} 980 1020 0 0 {name=l137 sig_type=std_logic lab=tfb}
C {lab_pin.sym} 980 1040 0 0 {name=l138 sig_type=std_logic lab=PFB}
C {lab_pin.sym} 980 1060 0 0 {name=l301 sig_type=std_logic lab=run}
C {clkgen_phasec.sym} 1440 980 0 0 {name=x26}
C {lab_pin.sym} 1360 920 0 0 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 940 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 960 0 0 {name=l141 sig_type=std_logic lab=tcr}
C {lab_pin.sym} 1360 980 0 0 {name=l142 sig_type=std_logic lab=tcrb}
C {lab_pin.sym} 1360 1000 0 0 {name=l143 sig_type=std_logic lab=tcf}
C {lab_pin.sym} 1360 1020 0 0 {name=l144 sig_type=std_logic lab=tcfb}
C {lab_pin.sym} 1360 1040 0 0 {name=l145 sig_type=std_logic lab=PCA}
C {lab_pin.sym} 1360 1060 0 0 {name=l302 sig_type=std_logic lab=run}
C {clkgen_phasec.sym} 1820 980 0 0 {name=x27}
C {lab_pin.sym} 1740 920 0 0 {name=l146 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 940 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 960 0 0 {name=l148 sig_type=std_logic lab=tcrb}
C {lab_pin.sym} 1740 980 0 0 {name=l149 sig_type=std_logic lab=tcr}
C {lab_pin.sym} 1740 1000 0 0 {name=l150 sig_type=std_logic lab=tcf}
C {lab_pin.sym} 1740 1020 0 0 {name=l151 sig_type=std_logic lab=tcfb}
C {lab_pin.sym} 1740 1040 0 0 {name=l152 sig_type=std_logic lab=PCB}
C {lab_pin.sym} 1740 1060 0 0 {name=l303 sig_type=std_logic lab=run}
C {clkgen_nand2.sym} 2200 980 0 0 {name=x28}
C {lab_pin.sym} 2120 920 0 0 {name=l153 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 940 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 960 0 0 {name=l155 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 980 0 0 {name=l156 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2120 1000 0 0 {name=l157 sig_type=std_logic lab=preset}
T {coarse set while en is low} 2140 1060 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 300 1200 0 0 {name=x29}
C {lab_pin.sym} 220 1140 0 0 {name=l158 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1160 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1180 0 0 {name=l160 sig_type=std_logic lab=preset}
C {lab_pin.sym} 220 1200 0 0 {name=l161 sig_type=std_logic lab=presetb}
C {clkgen_nand2.sym} 680 1200 0 0 {name=x30}
C {lab_pin.sym} 600 1140 0 0 {name=l162 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 1160 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1180 0 0 {name=l164 sig_type=std_logic lab=coarse}
C {lab_pin.sym} 600 1200 0 0 {name=l165 sig_type=std_logic lab=qr}
C {lab_pin.sym} 600 1220 0 0 {name=l166 sig_type=std_logic lab=cdn}
C {clkgen_inv.sym} 1060 1200 0 0 {name=x31}
C {lab_pin.sym} 980 1140 0 0 {name=l167 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 1160 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1180 0 0 {name=l169 sig_type=std_logic lab=cdn}
C {lab_pin.sym} 980 1200 0 0 {name=l170 sig_type=std_logic lab=cd}
C {clkgen_dffs.sym} 1440 1200 0 0 {name=x32}
C {lab_pin.sym} 1360 1140 0 0 {name=l171 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 1160 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1180 0 0 {name=l173 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1360 1200 0 0 {name=l174 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1360 1220 0 0 {name=l175 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 1360 1240 0 0 {name=l176 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1360 1260 0 0 {name=l177 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1360 1280 0 0 {name=l178 sig_type=std_logic lab=coarse}
T {cleared by the first skip} 1380 1280 0 0 0.2 0.2 {}
C {clkgen_nor2.sym} 1820 1200 0 0 {name=x33}
C {lab_pin.sym} 1740 1140 0 0 {name=l179 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 1160 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 1180 0 0 {name=l181 sig_type=std_logic lab=qr}
C {lab_pin.sym} 1740 1200 0 0 {name=l182 sig_type=std_logic lab=coarse}
C {lab_pin.sym} 1740 1220 0 0 {name=l183 sig_type=std_logic lab=ldn}
C {clkgen_inv.sym} 2200 1200 0 0 {name=x34}
C {lab_pin.sym} 2120 1140 0 0 {name=l184 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 1160 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1180 0 0 {name=l186 sig_type=std_logic lab=ldn}
C {lab_pin.sym} 2120 1200 0 0 {name=l187 sig_type=std_logic lab=ld}
C {clkgen_dffs.sym} 300 1420 0 0 {name=x35}
C {lab_pin.sym} 220 1360 0 0 {name=l188 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1380 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1400 0 0 {name=l190 sig_type=std_logic lab=ld}
C {lab_pin.sym} 220 1420 0 0 {name=l191 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 1440 0 0 {name=l192 sig_type=std_logic lab=ckn}
C {lab_pin.sym} 220 1460 0 0 {name=l193 sig_type=std_logic lab=preset}
C {lab_pin.sym} 220 1480 0 0 {name=l194 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 220 1500 0 0 {name=l195 sig_type=std_logic lab=lq}
T {hides the skip that ends coarse} 240 1500 0 0 0.2 0.2 {}
C {clkgen_inv.sym} 680 1420 0 0 {name=x36}
C {lab_pin.sym} 600 1360 0 0 {name=l196 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 1380 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1400 0 0 {name=l198 sig_type=std_logic lab=lq}
C {lab_pin.sym} 600 1420 0 0 {name=l199 sig_type=std_logic lab=lqb}
C {clkgen_invx.sym} 1060 1420 0 0 {name=x37}
C {lab_pin.sym} 980 1360 0 0 {name=l200 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 1380 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l202 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 980 1420 0 0 {name=l203 sig_type=std_logic lab=LPUMP}
C {clkgen_inv.sym} 1440 1420 0 0 {name=x38}
C {lab_pin.sym} 1360 1360 0 0 {name=l204 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 1380 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1400 0 0 {name=l206 sig_type=std_logic lab=coarse}
C {lab_pin.sym} 1360 1420 0 0 {name=l207 sig_type=std_logic lab=cb}
C {clkgen_invx.sym} 1820 1420 0 0 {name=x39}
C {lab_pin.sym} 1740 1360 0 0 {name=l208 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1740 1380 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 1400 0 0 {name=l210 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1740 1420 0 0 {name=l211 sig_type=std_logic lab=TAPLO}
T {clock gates: the clock is the top input, next to the output, and a static enable the bottom one. x16 and x18 were nand3 with coarse in the stack, whose inner nodes floated at 0 v while coarse was low and were kicked to -0.35 v by each clock fall; coarse now joins the latched enable in x40 to x43} 600 600 0 0 0.2 0.2 {}
C {clkgen_nand2.sym} 300 1640 0 0 {name=x40}
C {lab_pin.sym} 220 1580 0 0 {name=l212 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1600 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1620 0 0 {name=l214 sig_type=std_logic lab=qr}
C {lab_pin.sym} 220 1640 0 0 {name=l215 sig_type=std_logic lab=coarse}
C {lab_pin.sym} 220 1660 0 0 {name=l216 sig_type=std_logic lab=enrn}
C {clkgen_inv.sym} 680 1640 0 0 {name=x41}
C {lab_pin.sym} 600 1580 0 0 {name=l217 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 1600 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1620 0 0 {name=l219 sig_type=std_logic lab=enrn}
C {lab_pin.sym} 600 1640 0 0 {name=l220 sig_type=std_logic lab=enr}
C {clkgen_nand2.sym} 1060 1640 0 0 {name=x42}
C {lab_pin.sym} 980 1580 0 0 {name=l221 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 1600 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1620 0 0 {name=l223 sig_type=std_logic lab=qf}
C {lab_pin.sym} 980 1640 0 0 {name=l224 sig_type=std_logic lab=coarse}
C {lab_pin.sym} 980 1660 0 0 {name=l225 sig_type=std_logic lab=enfn}
C {clkgen_inv.sym} 1440 1640 0 0 {name=x43}
C {lab_pin.sym} 1360 1580 0 0 {name=l226 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 1600 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 1620 0 0 {name=l228 sig_type=std_logic lab=enfn}
C {lab_pin.sym} 1360 1640 0 0 {name=l229 sig_type=std_logic lab=enf}
T {enable of the coarse gated clocks: latched decision and coarse, static while the clock is high} 300 1720 0 0 0.2 0.2 {}
C {clkgen_invx.sym} 300 1860 0 0 {name=x44}
C {lab_pin.sym} 220 1800 0 0 {name=l304 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1820 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1840 0 0 {name=l306 sig_type=std_logic lab=preset}
C {lab_pin.sym} 220 1860 0 0 {name=l307 sig_type=std_logic lab=run}
C {clkgen_inv.sym} 680 1860 0 0 {name=x45}
C {lab_pin.sym} 600 1800 0 0 {name=l308 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 600 1820 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1840 0 0 {name=l310 sig_type=std_logic lab=run}
C {lab_pin.sym} 600 1860 0 0 {name=l311 sig_type=std_logic lab=stop}
C {clkgen_inv.sym} 1060 1860 0 0 {name=x46}
C {lab_pin.sym} 980 1800 0 0 {name=l312 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 980 1820 0 0 {name=l313 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1840 0 0 {name=l314 sig_type=std_logic lab=stop}
C {lab_pin.sym} 980 1860 0 0 {name=l315 sig_type=std_logic lab=runl}
T {all four plate phases low in power-down and until en. run turns the phase outputs off before stop and runl reset the toggle flip-flops, so no phase pulses at pd's edge. At en's rise pfb and pcb rise from the reset state} 300 1920 0 0 0.2 0.2 {}
