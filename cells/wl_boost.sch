v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KICK REQUEST, SEL AND WLBI} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l61 lab=sel}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l63 lab=kickb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP2 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l65 lab=wlbi}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l67 lab=kickb}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l69 lab=sel}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l70 lab=kickb}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l71 lab=kick_stack}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l73 lab=wlbi}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l74 lab=kick_stack}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l76 lab=vss}
T {only the selected row decodes the boost, so fifteen rows stay quiet} 1000 -220 0 0 0.2 0.2 {}
T {LEVEL SHIFTER ON VPP} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -40 0 0 {name=MP3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l77 lab=kick_hvb}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l78 lab=vpp}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l79 lab=kick}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l80 lab=vpp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -40 0 0 {name=MP4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l81 lab=kick}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l82 lab=vpp}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l83 lab=kick_hvb}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l84 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -40 0 0 {name=MN3 W=4 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l85 lab=kickb}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l86 lab=kick}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -40 0 0 {name=MN4 W=3 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 -40 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l90 lab=kick_hvb}
C {devices/lab_pin.sym} 920 -10 0 1 {name=l91 lab=kickb}
C {devices/lab_pin.sym} 920 -40 0 1 {name=l92 lab=vss}
T {sized as the select shifter: at fs, 0 C and VPP 3.45 V a 1 um pass device let the kick flip 5 ns late} 1000 -20 0 0 0.2 0.2 {}
T {NESTED RELEASE} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=MP5 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l93 lab=kick}
C {devices/lab_pin.sym} 20 90 0 1 {name=l94 lab=vpp}
C {devices/lab_pin.sym} 20 150 0 1 {name=l95 lab=idle_stack}
C {devices/lab_pin.sym} 20 120 0 1 {name=l96 lab=vpp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 120 0 0 {name=MP6 W=1.68 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 120 0 0 {name=l97 lab=plate}
C {devices/lab_pin.sym} 320 90 0 1 {name=l98 lab=idle_stack}
C {devices/lab_pin.sym} 320 150 0 1 {name=l99 lab=idle}
C {devices/lab_pin.sym} 320 120 0 1 {name=l100 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 120 0 0 {name=MN5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 120 0 0 {name=l101 lab=kick}
C {devices/lab_pin.sym} 620 90 0 1 {name=l102 lab=idle}
C {devices/lab_pin.sym} 620 150 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 120 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 120 0 0 {name=MN6 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 120 0 0 {name=l105 lab=plate}
C {devices/lab_pin.sym} 920 90 0 1 {name=l106 lab=idle}
C {devices/lab_pin.sym} 920 150 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 920 120 0 1 {name=l108 lab=vss}
T {idle falls with the kick request and rises only once the plate is back at vss, so the line is cut from VPP before the kick and reconnected after the release} 1000 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MP7 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 220 0 0 {name=l109 lab=idle}
C {devices/lab_pin.sym} 20 190 0 1 {name=l110 lab=vpp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l111 lab=busy}
C {devices/lab_pin.sym} 20 220 0 1 {name=l112 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 220 0 0 {name=MN7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 220 0 0 {name=l113 lab=idle}
C {devices/lab_pin.sym} 320 190 0 1 {name=l114 lab=busy}
C {devices/lab_pin.sym} 320 250 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 320 220 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=MP8 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 320 0 0 {name=l117 lab=kick}
C {devices/lab_pin.sym} 20 290 0 1 {name=l118 lab=vpp}
C {devices/lab_pin.sym} 20 350 0 1 {name=l119 lab=plate_pre}
C {devices/lab_pin.sym} 20 320 0 1 {name=l120 lab=vpp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 320 0 0 {name=MP9 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 320 0 0 {name=l121 lab=busy}
C {devices/lab_pin.sym} 320 290 0 1 {name=l122 lab=vpp}
C {devices/lab_pin.sym} 320 350 0 1 {name=l123 lab=plate_pre}
C {devices/lab_pin.sym} 320 320 0 1 {name=l124 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 320 0 0 {name=MN8 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 320 0 0 {name=l125 lab=kick}
C {devices/lab_pin.sym} 620 290 0 1 {name=l126 lab=plate_pre}
C {devices/lab_pin.sym} 620 350 0 1 {name=l127 lab=plate_stack}
C {devices/lab_pin.sym} 620 320 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 320 0 0 {name=MN9 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 320 0 0 {name=l129 lab=busy}
C {devices/lab_pin.sym} 920 290 0 1 {name=l130 lab=plate_stack}
C {devices/lab_pin.sym} 920 350 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 920 320 0 1 {name=l132 lab=vss}
T {PLATE DRIVER} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 460 0 0 {name=MP10 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 460 0 0 {name=l133 lab=plate_pre}
C {devices/lab_pin.sym} 20 430 0 1 {name=l134 lab=vpp}
C {devices/lab_pin.sym} 20 490 0 1 {name=l135 lab=plate}
C {devices/lab_pin.sym} 20 460 0 1 {name=l136 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 460 0 0 {name=MN10 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 460 0 0 {name=l137 lab=plate_pre}
C {devices/lab_pin.sym} 320 430 0 1 {name=l138 lab=plate}
C {devices/lab_pin.sym} 320 490 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 320 460 0 1 {name=l140 lab=vss}
T {both kick capacitors, about 30 fF with the bottom plate, in about 0.2 ns; MN10 at 3 um holds the plate at vss while the closing line couples into it through C1: at 1.5 um the plate fell to -0.48 V and pulled the row well 126 mV below VPP through C2 at ff, 70 C and VPP 3.45 V} 400 440 0 0 0.2 0.2 {}
T {ROW WELL} 0 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MP11 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l141 lab=wl}
C {devices/lab_pin.sym} 20 570 0 1 {name=l142 lab=vpp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l143 lab=vrow}
C {devices/lab_pin.sym} 20 600 0 1 {name=l144 lab=vrow}
T {Gate on the line: the well node follows VPP while the line is low and floats once the line is up, so the kick lifts it without charge from VPP.} 100 580 0 0 0.2 0.2 {}
T {KICK CAPACITORS} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 760 0 0 {name=C1 W=2.55 L=2.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 730 0 0 {name=l145 lab=wl}
C {devices/lab_pin.sym} 0 790 0 0 {name=l146 lab=plate}
T {14.6 fF against about 41 fF on the line: 0.8 V of kick from a 3.3 V plate, 4.3 V at most at VPP 3.45 V} 100 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 760 0 0 {name=C2 W=2.1 L=2.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 730 0 0 {name=l147 lab=vrow}
C {devices/lab_pin.sym} 400 790 0 0 {name=l148 lab=plate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 760 0 0 {name=C3 W=3 L=3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 730 0 0 {name=l149 lab=vrow}
C {devices/lab_pin.sym} 800 790 0 0 {name=l150 lab=vss}
T {C2 over C2, C3 and about 5 fF of wells is 0.30 against 0.26 on the line, so the well node rides about 0.1 V above the line through the kick: the drain of the pull-up stays below its well and MP11 stays off. As the line closes it couples the node down through the plate and C2, the pull-up drain and the gate of MP11 until MP11 turns on; with the plate held by MN10 the dip stays within 61 mV of VPP at every corner and crossing, and a wider MP11 or larger C2 and C3 made it deeper} 900 780 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=wlbi}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=wl}
C {devices/opin.sym} -300 -80 0 1 {name=p4 lab=idle}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=vrow}
C {devices/iopin.sym} -300 0 0 1 {name=p6 lab=vpp}
C {devices/iopin.sym} -300 40 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 80 0 1 {name=p8 lab=vss}
