v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=bl dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=blb dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=dl dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=dlb dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=csl dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
T {bl} -55 -65 0 0 0.15 0.15 {}
T {blb} -55 -25 0 0 0.15 0.15 {}
T {dl} 55 -65 0 1 0.15 0.15 {}
T {dlb} 55 -25 0 1 0.15 0.15 {}
T {csl} -55 15 0 0 0.15 0.15 {}
T {vss} -55 55 0 0 0.15 0.15 {}
T {@symname} -55 85 0 0 0.2 0.2 {}
T {@name} -55 -100 0 0 0.2 0.2 {}
