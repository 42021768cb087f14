v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -280 80 -280 {}
L 4 -80 280 80 280 {}
L 4 -80 -280 -80 280 {}
L 4 80 -280 80 280 {}
L 4 -100 -240 -80 -240 {}
B 5 -102.5 -242.5 -97.5 -237.5 {name=pd dir=in}
T {pd} -75 -245 0 0 0.15 0.15 {}
L 4 -100 -200 -80 -200 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=eq dir=in}
T {eq} -75 -205 0 0 0.15 0.15 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=san_en dir=in}
T {san_en} -75 -165 0 0 0.15 0.15 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=sap_en dir=in}
T {sap_en} -75 -125 0 0 0.15 0.15 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=wl_en dir=in}
T {wl_en} -75 -85 0 0 0.15 0.15 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=wlb_en dir=in}
T {wlb_en} -75 -45 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=csl_en dir=in}
T {csl_en} -75 -5 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=we dir=in}
T {we} -75 35 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ca dir=in}
T {ca} -75 75 0 0 0.15 0.15 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=ra0 dir=in}
T {ra0} -75 115 0 0 0.15 0.15 {}
L 4 100 -240 80 -240 {}
B 5 97.5 -242.5 102.5 -237.5 {name=pdi dir=out}
T {pdi} 75 -245 0 1 0.15 0.15 {}
L 4 100 -200 80 -200 {}
B 5 97.5 -202.5 102.5 -197.5 {name=eqi dir=out}
T {eqi} 75 -205 0 1 0.15 0.15 {}
L 4 100 -160 80 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=eqb dir=out}
T {eqb} 75 -165 0 1 0.15 0.15 {}
L 4 100 -120 80 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=san dir=out}
T {san} 75 -125 0 1 0.15 0.15 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=sapb dir=out}
T {sapb} 75 -85 0 1 0.15 0.15 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=wli dir=out}
T {wli} 75 -45 0 1 0.15 0.15 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=wlbi dir=out}
T {wlbi} 75 -5 0 1 0.15 0.15 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=csli dir=out}
T {csli} 75 35 0 1 0.15 0.15 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=wei dir=out}
T {wei} 75 75 0 1 0.15 0.15 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=cai dir=out}
T {cai} 75 115 0 1 0.15 0.15 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=ra0i dir=out}
T {ra0i} 75 155 0 1 0.15 0.15 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=vdd dir=inout}
T {vdd} 75 195 0 1 0.15 0.15 {}
L 4 100 240 80 240 {}
B 5 97.5 237.5 102.5 242.5 {name=vss dir=inout}
T {vss} 75 235 0 1 0.15 0.15 {}
T {@symname} -75 285 0 0 0.2 0.2 {}
T {@name} -75 -300 0 0 0.2 0.2 {}
