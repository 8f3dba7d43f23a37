v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p0 lab=VBOOST}
C {iopin.sym} 0 140 0 0 {name=p1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 100 0 0 {name=C1 model=cap_cmim w=100e-6 l=100e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 300 70 0 1 {name=l1 sig_type=std_logic lab=VBOOST}
C {lab_pin.sym} 300 130 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {10 units of 15 pf, 150 pf} 240 150 0 0 0.2 0.2 {}
