v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 4 -58 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 4 46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=sel dir=in}
L 4 -100 -20 -80 -20 {}
T {sel} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=selr dir=out}
L 4 80 -20 100 -20 {}
T {selr} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=selb dir=out}
L 4 80 20 100 20 {}
T {selb} 75 14 0 1 0.2 0.2 {}
T {@symname} -75 65 0 0 0.25 0.25 {}
T {@name} -75 -85 0 0 0.25 0.25 {}
