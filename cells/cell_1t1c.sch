v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
T {L 1 um: off current about 2 pA at 70 C, a sixth of L 0.5 um} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 100 0 0 {name=C1 model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
T {about 40 fF with its perimeter, transfer ratio 0.42 on a 50 fF line} 60 80 0 0 0.2 0.2 {}
C {devices/iopin.sym} -20 0 0 1 {name=p1 lab=wl}
C {devices/iopin.sym} 20 -30 0 1 {name=p2 lab=bl}
C {devices/iopin.sym} 20 130 0 1 {name=p3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=sn}
C {devices/lab_pin.sym} 20 70 0 1 {name=l3 lab=sn}
