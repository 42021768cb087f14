v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sel dir=in}
T {sel} -75 -85 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pdi dir=in}
T {pdi} -75 -45 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=idle dir=in}
T {idle} -75 -5 0 0 0.15 0.15 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=wl dir=inout}
T {wl} 75 -85 0 1 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vrow dir=inout}
T {vrow} 75 -45 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vpp dir=inout}
T {vpp} 75 -5 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
T {vdd} 75 35 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
T {vss} 75 75 0 1 0.15 0.15 {}
T {@symname} -75 125 0 0 0.2 0.2 {}
T {@name} -75 -140 0 0 0.2 0.2 {}
