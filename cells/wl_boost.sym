v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=sel dir=in}
T {sel} -75 -105 0 0 0.15 0.15 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=wlbi dir=in}
T {wlbi} -75 -65 0 0 0.15 0.15 {}
L 4 100 -100 80 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=wl dir=inout}
T {wl} 75 -105 0 1 0.15 0.15 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=idle dir=out}
T {idle} 75 -65 0 1 0.15 0.15 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vrow dir=inout}
T {vrow} 75 -25 0 1 0.15 0.15 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vpp dir=inout}
T {vpp} 75 15 0 1 0.15 0.15 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=vdd dir=inout}
T {vdd} 75 55 0 1 0.15 0.15 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
T {vss} 75 95 0 1 0.15 0.15 {}
T {@symname} -75 145 0 0 0.2 0.2 {}
T {@name} -75 -160 0 0 0.2 0.2 {}
