v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=csl_en dir=in}
T {csl_en} -75 -125 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=we dir=in}
T {we} -75 -85 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ca dir=in}
T {ca} -75 -45 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pd dir=in}
T {pd} -75 -5 0 0 0.15 0.15 {}
L 4 100 -120 80 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=csl0 dir=out}
T {csl0} 75 -125 0 1 0.15 0.15 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=csl1 dir=out}
T {csl1} 75 -85 0 1 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=idle dir=out}
T {idle} 75 -45 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=busy dir=out}
T {busy} 75 -5 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=sense_b dir=out}
T {sense_b} 75 35 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
T {vdd} 75 75 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=vss dir=inout}
T {vss} 75 115 0 1 0.15 0.15 {}
T {@symname} -75 165 0 0 0.2 0.2 {}
T {@name} -75 -180 0 0 0.2 0.2 {}
