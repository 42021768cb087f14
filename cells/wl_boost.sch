v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {KICK ENABLE, WLB_EN AND NOT PD} 0 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP1 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l6 lab=pdb}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MP2 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 lab=wlb_en}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 lab=kickb}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP3 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l13 lab=pdb}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l15 lab=kickb}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l17 lab=wlb_en}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l18 lab=kickb}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l19 lab=n1}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 lab=pdb}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l22 lab=n1}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MP4 W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l25 lab=kickb}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l27 lab=kick}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MN4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l29 lab=kickb}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l30 lab=kick}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l32 lab=vss}
T {PMOS at L 0.2 to keep power-down leakage in pA; kick and kickb drive 10 um shifter pull-downs} 700 -420 0 0 0.2 0.2 {}
T {LEVEL SHIFTER ON VWL} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP5 W=1.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l33 lab=y}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l34 lab=vwl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=vwl}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP6 W=1.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l38 lab=vwl}
C {devices/lab_pin.sym} 320 30 0 1 {name=l39 lab=y}
C {devices/lab_pin.sym} 320 0 0 1 {name=l40 lab=vwl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=MN5 W=10 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l41 lab=kick}
C {devices/lab_pin.sym} 20 70 0 1 {name=l42 lab=x}
C {devices/lab_pin.sym} 20 130 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=MN6 W=10 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l45 lab=kickb}
C {devices/lab_pin.sym} 320 70 0 1 {name=l46 lab=y}
C {devices/lab_pin.sym} 320 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l48 lab=vss}
T {about 3 to 1 in current with the gate at 1.62 V at fs, 0 C} 400 0 0 0 0.2 0.2 {}
T {SWITCH GATE ON VWL} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP7 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l49 lab=x}
C {devices/lab_pin.sym} 20 270 0 1 {name=l50 lab=vwl}
C {devices/lab_pin.sym} 20 330 0 1 {name=l51 lab=swg}
C {devices/lab_pin.sym} 20 300 0 1 {name=l52 lab=vwl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MN7 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 20 370 0 1 {name=l54 lab=swg}
C {devices/lab_pin.sym} 20 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l56 lab=vss}
T {swg follows VWL through MP7 while the rail is kicked, so the switch stays off} 100 300 0 0 0.2 0.2 {}
T {PLATE DRIVER ON VPP} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MP8 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l57 lab=swg}
C {devices/lab_pin.sym} 20 570 0 1 {name=l58 lab=vpp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l59 lab=h}
C {devices/lab_pin.sym} 20 600 0 1 {name=l60 lab=vpp}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=MP9 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 600 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 220 570 0 1 {name=l62 lab=vpp}
C {devices/lab_pin.sym} 220 630 0 1 {name=l63 lab=h}
C {devices/lab_pin.sym} 220 600 0 1 {name=l64 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=MN8 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l65 lab=y}
C {devices/lab_pin.sym} 20 670 0 1 {name=l66 lab=h}
C {devices/lab_pin.sym} 20 730 0 1 {name=l67 lab=n2}
C {devices/lab_pin.sym} 20 700 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MN9 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 800 0 0 {name=l69 lab=swg}
C {devices/lab_pin.sym} 220 770 0 1 {name=l70 lab=n2}
C {devices/lab_pin.sym} 220 830 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 220 800 0 1 {name=l72 lab=vss}
T {NAND of swg and y: the plate rises only after the switch has opened, and falls as soon as y drops, before the switch closes} 300 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 600 0 0 {name=MP10 W=16 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 600 0 0 {name=l73 lab=h}
C {devices/lab_pin.sym} 520 570 0 1 {name=l74 lab=vpp}
C {devices/lab_pin.sym} 520 630 0 1 {name=l75 lab=plate}
C {devices/lab_pin.sym} 520 600 0 1 {name=l76 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 700 0 0 {name=MN10 W=8 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 480 700 0 0 {name=l77 lab=h}
C {devices/lab_pin.sym} 520 670 0 1 {name=l78 lab=plate}
C {devices/lab_pin.sym} 520 730 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 520 700 0 1 {name=l80 lab=vss}
T {plate up in about 0.4 ns at ss} 600 680 0 0 0.2 0.2 {}
T {KICK CAPACITOR} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 1000 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l81 lab=vwl}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l82 lab=plate}
T {about 300 fF against about 560 fF on VWL, so the rail rises by about 1.1 V at VPP 3.15 V; top plate on VWL} 100 980 0 0 0.2 0.2 {}
T {RAIL SWITCH AND CLAMP} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MP11 W=20 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l83 lab=swg}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l84 lab=vpp}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l85 lab=vwl}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l86 lab=vwl}
T {refills the rail while a wordline charges and after the release; well on VWL} 100 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1200 0 0 {name=MN11 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l87 lab=vwl}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l88 lab=vwl}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l89 lab=vpp}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l90 lab=vss}
T {diode to VPP with its body at vss: the body effect puts its knee near VPP + 1.3 V} 400 1180 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=wlb_en}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=pd}
C {devices/iopin.sym} -300 -320 0 1 {name=p3 lab=vwl}
C {devices/iopin.sym} -300 -280 0 1 {name=p4 lab=vpp}
C {devices/iopin.sym} -300 -240 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -200 0 1 {name=p6 lab=vss}
