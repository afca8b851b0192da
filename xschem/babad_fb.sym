v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vxp dir=inout}
L 4 -80 40 -60 40 {}
T {vxp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vxn dir=inout}
L 4 -80 60 -60 60 {}
T {vxn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vop dir=inout}
L 4 -80 80 -60 80 {}
T {vop} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=von dir=inout}
L 4 -80 100 -60 100 {}
T {von} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=inp dir=inout}
L 4 -80 120 -60 120 {}
T {inp} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=inn dir=inout}
L 4 -80 140 -60 140 {}
T {inn} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=sel1 dir=in}
L 4 -80 160 -60 160 {}
T {sel1} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=sel2 dir=in}
L 4 -80 180 -60 180 {}
T {sel2} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=sel4 dir=in}
L 4 -80 200 -60 200 {}
T {sel4} -55 194 0 0 0.2 0.2 {}
T {@symname} -50 205 0 0 0.25 0.25 {}
T {@name} -50 -45 0 0 0.25 0.25 {}
