v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LATCH} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=blb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=ptail}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=bl}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l5 lab=bl}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=ptail}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=blb}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {lvt, 2 um2 a device: with pfet_01v8 the two halves' thresholds add up to about the 1.62 V supply at ss and 0 C. At 1 um2 on the extracted slice the pair stalled near 0.7 V at ss and 0 C and left a 100 mV window undecided. Fires after the NMOS half, so its mismatch counts about half} 400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=blb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=bl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=ntail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=1.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=bl}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l14 lab=blb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=ntail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {1.5 um2 a device, the smallest pair that holds the offset sigma near 5 mV at every corner; each um2 more loads both lines} 400 -20 0 0 0.2 0.2 {}
T {TAILS} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3 W=2.4 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=sapb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=ptail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l21 lab=san}
C {devices/lab_pin.sym} 320 170 0 1 {name=l22 lab=ntail}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vss}
T {tails doubled with the PMOS pair for the extracted line load at ss and 0 C; L 0.2 um PMOS for its leakage at ff and 70 C} 400 180 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=bl}
C {devices/iopin.sym} -300 -160 0 1 {name=p2 lab=blb}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=ntail}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=ptail}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=san}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=sapb}
C {devices/iopin.sym} -300 40 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 80 0 1 {name=p8 lab=vss}
