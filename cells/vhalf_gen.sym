v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pd dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=vblp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
T {pd} -75 -45 0 0 0.15 0.15 {}
T {vblp} 75 -45 0 1 0.15 0.15 {}
T {vdd} -75 -5 0 0 0.15 0.15 {}
T {vss} -75 35 0 0 0.15 0.15 {}
T {@symname} -75 65 0 0 0.2 0.2 {}
T {@name} -75 -80 0 0 0.2 0.2 {}
