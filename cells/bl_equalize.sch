v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SHORT AND PRECHARGE} 0 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 250 0 0 {name=l25 lab=eqi}
C {devices/lab_pin.sym} 20 220 0 1 {name=l26 lab=bl}
C {devices/lab_pin.sym} 20 280 0 1 {name=l27 lab=blb}
C {devices/lab_pin.sym} 20 250 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MP4 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 250 0 0 {name=l29 lab=eqb}
C {devices/lab_pin.sym} 220 220 0 1 {name=l30 lab=bl}
C {devices/lab_pin.sym} 220 280 0 1 {name=l31 lab=blb}
C {devices/lab_pin.sym} 220 250 0 1 {name=l32 lab=vdd}
T {the short carries the restore charge, so it settles the pair within 1 ns of eq} 300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=eqi}
C {devices/lab_pin.sym} 20 370 0 1 {name=l34 lab=bl}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=vblp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP5 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l37 lab=eqb}
C {devices/lab_pin.sym} 220 370 0 1 {name=l38 lab=bl}
C {devices/lab_pin.sym} 220 430 0 1 {name=l39 lab=vblp}
C {devices/lab_pin.sym} 220 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l41 lab=eqi}
C {devices/lab_pin.sym} 420 370 0 1 {name=l42 lab=blb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l43 lab=vblp}
C {devices/lab_pin.sym} 420 400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP6 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l45 lab=eqb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l46 lab=blb}
C {devices/lab_pin.sym} 620 430 0 1 {name=l47 lab=vblp}
C {devices/lab_pin.sym} 620 400 0 1 {name=l48 lab=vdd}
T {minimum ties to VBLP: after the short they only trim the mismatch between the lines} 700 380 0 0 0.2 0.2 {}
T {TAIL PRECHARGE} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 620 0 0 {name=l49 lab=eqi}
C {devices/lab_pin.sym} 20 590 0 1 {name=l50 lab=ntail}
C {devices/lab_pin.sym} 20 650 0 1 {name=l51 lab=vblp}
C {devices/lab_pin.sym} 20 620 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 620 0 0 {name=l53 lab=eqi}
C {devices/lab_pin.sym} 220 590 0 1 {name=l54 lab=ptail}
C {devices/lab_pin.sym} 220 650 0 1 {name=l55 lab=vblp}
C {devices/lab_pin.sym} 220 620 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 620 0 0 {name=l57 lab=eqi}
C {devices/lab_pin.sym} 420 590 0 1 {name=l58 lab=ntail}
C {devices/lab_pin.sym} 420 650 0 1 {name=l59 lab=ptail}
C {devices/lab_pin.sym} 420 620 0 1 {name=l60 lab=vss}
T {Both latch tails rest at VBLP with the pair. A tail left at its rail turns its half on in weak inversion and amplifies the split before sense enable. The short lets the two tails trade their charge instead of drawing it from VBLP.} 500 580 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=bl}
C {devices/iopin.sym} -300 -160 0 1 {name=p2 lab=blb}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=ntail}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=ptail}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=vblp}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=eqi}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=eqb}
C {devices/iopin.sym} -300 80 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 120 0 1 {name=p9 lab=vss}
