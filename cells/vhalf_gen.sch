v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=pdb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPI W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPS W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l9 lab=pd}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 lab=ra}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=MND W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=MPD W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 320 70 0 1 {name=l18 lab=mid}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 lab=pbias}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 lab=pdb}
C {devices/lab_pin.sym} 320 270 0 1 {name=l22 lab=rb}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNO W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l25 lab=pd}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MPO W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l29 lab=pdb}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=MNF W=12 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l33 lab=nbias}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l35 lab=vblp}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=MPF W=6 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 920 70 0 1 {name=l38 lab=vblp}
C {devices/lab_pin.sym} 920 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MPR1 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l41 lab=r1}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l43 lab=r1}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=MPR2 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l45 lab=vblp}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l46 lab=r1}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l47 lab=vblp}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 100 0 0 {name=MNR1 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l49 lab=vblp}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l50 lab=vblp}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l51 lab=r2}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MNR2 W=0.42 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l53 lab=r2}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l54 lab=r2}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l56 lab=vss}
T {minimum inverter: pdb drives only two switch gates} 60 -10 0 0 0.2 0.2 {}
T {L 0.2 um, as every PMOS here, for its leakage at ff and 70 C} 60 -110 0 0 0.2 0.2 {}
T {ladder switch: about 1 kOhm on, small beside the 100 kOhm resistor} 360 -310 0 0 0.2 0.2 {}
T {lvt: sky130 standard devices leave no headroom for both diodes at 1.62 V and ss; L 0.5 um matches the follower and keeps its mismatch small} 360 -110 0 0 0.2 0.2 {}
T {half the width of MND, so its Vgs equals MND's at tt and the midpoint sits at VDD/2} 360 90 0 0 0.2 0.2 {}
T {ladder switch to vss} 360 290 0 0 0.2 0.2 {}
T {holds nbias at vss in power-down, so the NMOS follower is off} 660 -310 0 0 0.2 0.2 {}
T {holds pbias at vdd in power-down, so the PMOS follower is off} 660 -110 0 0 0.2 0.2 {}
T {three times MND: the follower idles at three times the ladder current, which settles about 1 pF of lines within 21 ns at ss and 0 C} 960 -110 0 0 0.2 0.2 {}
T {three times MPD, matching the pull-up} 960 90 0 0 0.2 0.2 {}
T {RETENTION LEG, always on: two lvt diodes each way at L 10 um, about 30 nA at ff and 70 C against the 100 nA limit} 1260 -310 0 0 0.2 0.2 {}
T {lvt like the PMOS stack, so both halves sit near threshold at VDD/4 a device} 1260 90 0 0 0.2 0.2 {}
T {R1 and R2 set the ladder current, about 2.3 uA at tt, 1.1 uA at ss and 0 C, 3.6 uA at ff and 70 C (operating points)} 360 -220 0 0 0.2 0.2 {}
T {HALF-VDD GENERATOR: push-pull source follower biased from a resistor and diode ladder; retention leg for power-down} 0 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -200 0 0 {name=R1 L=97.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l57 lab=ra}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l58 lab=nbias}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 200 0 0 {name=R2 L=97.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l60 lab=pbias}
C {devices/lab_pin.sym} 300 230 0 1 {name=l61 lab=rb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l62 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -300 -160 0 1 {name=p2 lab=vblp}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=vss}
