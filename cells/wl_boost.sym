v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=wlb_en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=pd dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=vwl dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vpp dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
T {wlb_en} -75 -65 0 0 0.15 0.15 {}
T {pd} -75 -25 0 0 0.15 0.15 {}
T {vwl} 75 -65 0 1 0.15 0.15 {}
T {vpp} -75 15 0 0 0.15 0.15 {}
T {vdd} -75 35 0 0 0.15 0.15 {}
T {vss} -75 55 0 0 0.15 0.15 {}
T {@symname} -75 85 0 0 0.2 0.2 {}
T {@name} -75 -100 0 0 0.2 0.2 {}
