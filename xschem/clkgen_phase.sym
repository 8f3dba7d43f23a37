v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 4 -60 -70 60 110 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDDA dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDDA} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {VSS} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
L 4 -80 -20 -60 -20 {}
T {A} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=AB dir=in}
L 4 -80 0 -60 0 {}
T {AB} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
L 4 -80 20 -60 20 {}
T {B} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=BB dir=in}
L 4 -80 40 -60 40 {}
T {BB} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=Y dir=out}
L 4 -80 60 -60 60 {}
T {Y} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=RUN dir=in}
L 4 -80 80 -60 80 {}
T {RUN} -55 74 0 0 0.15 0.15 {}
T {@symname} -50 115 0 0 0.2 0.2 {}
T {@name} -50 -90 0 0 0.2 0.2 {}
