v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 -80 180 80 180 {}
L 4 -80 -180 -80 180 {}
L 4 80 -180 80 180 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 120 -80 120 {}
L 4 -100 160 -80 160 {}
L 4 80 -160 100 -160 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=din dir=in}
B 5 97.5 -162.5 102.5 -157.5 {name=dout dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=dl dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=dlb dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=we dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=csl_en dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ca dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ra0 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=pd dir=in}
B 5 97.5 37.5 102.5 42.5 {name=csl0 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=csl1 dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=vdd dir=inout}
B 5 -102.5 157.5 -97.5 162.5 {name=vss dir=inout}
T {din} -75 -165 0 0 0.15 0.15 {}
T {we} -75 -125 0 0 0.15 0.15 {}
T {csl_en} -75 -85 0 0 0.15 0.15 {}
T {ca} -75 -45 0 0 0.15 0.15 {}
T {ra0} -75 -5 0 0 0.15 0.15 {}
T {pd} -75 35 0 0 0.15 0.15 {}
T {vdd} -75 115 0 0 0.15 0.15 {}
T {vss} -75 155 0 0 0.15 0.15 {}
T {dout} 75 -165 0 1 0.15 0.15 {}
T {dl} 75 -85 0 1 0.15 0.15 {}
T {dlb} 75 -45 0 1 0.15 0.15 {}
T {csl0} 75 35 0 1 0.15 0.15 {}
T {csl1} 75 75 0 1 0.15 0.15 {}
T {@symname} -75 185 0 0 0.2 0.2 {}
T {@name} -75 -200 0 0 0.2 0.2 {}
