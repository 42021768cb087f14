v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -340 80 -340 {}
L 4 -80 340 80 340 {}
L 4 -80 -340 -80 340 {}
L 4 80 -340 80 340 {}
L 4 -80 -300 -100 -300 {}
L 4 -80 -260 -100 -260 {}
L 4 -80 -220 -100 -220 {}
L 4 -80 -180 -100 -180 {}
L 4 -80 -140 -100 -140 {}
L 4 -80 -100 -100 -100 {}
L 4 80 -300 100 -300 {}
L 4 80 -260 100 -260 {}
L 4 80 -220 100 -220 {}
L 4 80 -180 100 -180 {}
L 4 80 -140 100 -140 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
L 4 80 180 100 180 {}
L 4 80 220 100 220 {}
L 4 80 260 100 260 {}
L 4 80 300 100 300 {}
L 4 -80 260 -100 260 {}
L 4 -80 300 -100 300 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=ra0 dir=in}
B 5 -102.5 -262.5 -97.5 -257.5 {name=ra1 dir=in}
B 5 -102.5 -222.5 -97.5 -217.5 {name=ra2 dir=in}
B 5 -102.5 -182.5 -97.5 -177.5 {name=ra3 dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=wl_en dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pd dir=in}
B 5 97.5 -302.5 102.5 -297.5 {name=sel0 dir=out}
B 5 97.5 -262.5 102.5 -257.5 {name=sel1 dir=out}
B 5 97.5 -222.5 102.5 -217.5 {name=sel2 dir=out}
B 5 97.5 -182.5 102.5 -177.5 {name=sel3 dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=sel4 dir=out}
B 5 97.5 -102.5 102.5 -97.5 {name=sel5 dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=sel6 dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=sel7 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=sel8 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=sel9 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=sel10 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=sel11 dir=out}
B 5 97.5 177.5 102.5 182.5 {name=sel12 dir=out}
B 5 97.5 217.5 102.5 222.5 {name=sel13 dir=out}
B 5 97.5 257.5 102.5 262.5 {name=sel14 dir=out}
B 5 97.5 297.5 102.5 302.5 {name=sel15 dir=out}
B 5 -102.5 257.5 -97.5 262.5 {name=vdd dir=inout}
B 5 -102.5 297.5 -97.5 302.5 {name=vss dir=inout}
T {ra0} -75 -305 0 0 0.15 0.15 {}
T {ra1} -75 -265 0 0 0.15 0.15 {}
T {ra2} -75 -225 0 0 0.15 0.15 {}
T {ra3} -75 -185 0 0 0.15 0.15 {}
T {wl_en} -75 -145 0 0 0.15 0.15 {}
T {pd} -75 -105 0 0 0.15 0.15 {}
T {sel0} 75 -305 0 1 0.15 0.15 {}
T {sel1} 75 -265 0 1 0.15 0.15 {}
T {sel2} 75 -225 0 1 0.15 0.15 {}
T {sel3} 75 -185 0 1 0.15 0.15 {}
T {sel4} 75 -145 0 1 0.15 0.15 {}
T {sel5} 75 -105 0 1 0.15 0.15 {}
T {sel6} 75 -65 0 1 0.15 0.15 {}
T {sel7} 75 -25 0 1 0.15 0.15 {}
T {sel8} 75 15 0 1 0.15 0.15 {}
T {sel9} 75 55 0 1 0.15 0.15 {}
T {sel10} 75 95 0 1 0.15 0.15 {}
T {sel11} 75 135 0 1 0.15 0.15 {}
T {sel12} 75 175 0 1 0.15 0.15 {}
T {sel13} 75 215 0 1 0.15 0.15 {}
T {sel14} 75 255 0 1 0.15 0.15 {}
T {sel15} 75 295 0 1 0.15 0.15 {}
T {vdd} -75 255 0 0 0.15 0.15 {}
T {vss} -75 295 0 0 0.15 0.15 {}
T {@symname} -75 345 0 0 0.2 0.2 {}
T {@name} -75 -360 0 0 0.2 0.2 {}
