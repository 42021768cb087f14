v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=csl}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=dl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=bl}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=csl}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=dlb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=blb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {wide enough for the write driver to flip the latch at fs_cold, narrow enough that the precharged data line does not upset a resolved pair} 400 -20 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -100 0 1 {name=p1 lab=bl}
C {devices/iopin.sym} -300 -60 0 1 {name=p2 lab=blb}
C {devices/iopin.sym} -300 -20 0 1 {name=p3 lab=dl}
C {devices/iopin.sym} -300 20 0 1 {name=p4 lab=dlb}
C {devices/ipin.sym} -300 60 0 0 {name=p5 lab=csl}
C {devices/iopin.sym} -300 100 0 1 {name=p6 lab=vss}
