v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 4 -60 -70 60 70 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDDA dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDDA} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ROWB dir=in}
L 4 -80 -20 -60 -20 {}
T {ROWB} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=AB dir=in}
L 4 -80 20 -60 20 {}
T {AB} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ARMB dir=out}
L 4 -80 40 -60 40 {}
T {ARMB} -55 34 0 0 0.15 0.15 {}
T {@symname} -50 75 0 0 0.2 0.2 {}
T {@name} -50 -90 0 0 0.2 0.2 {}
