v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LATCH} 0 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 W=3 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=blb}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=ptail}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=bl}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=MP2 W=3 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l5 lab=bl}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=ptail}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l7 lab=blb}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {lvt, 3 um2 a device: with pfet_01v8 the two halves' thresholds add up to about the 1.62 V supply at ss and 0 C, and a split of a few mV never resolves. Fires after the NMOS half, so its mismatch counts about half} 400 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 lab=blb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l10 lab=bl}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 lab=ntail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l13 lab=bl}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l14 lab=blb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 lab=ntail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=vss}
T {5 um2 a device: vth0 and voff mismatch give 4.9 mV for the pair} 400 -20 0 0 0.2 0.2 {}
T {TAILS} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP3 W=4 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=sapb}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=ptail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l21 lab=san}
C {devices/lab_pin.sym} 320 170 0 1 {name=l22 lab=ntail}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vss}
T {tail sized so the pair resolves in about 1 ns at ss, not faster, to keep the offset at its static value} 400 180 0 0 0.2 0.2 {}
T {ENABLES, FORCED OFF BY PD} 0 320 0 0 0.3 0.3 {}
T {Every PMOS here is at L 0.2 um because pfet_01v8 at L 0.15 um leaks 29 nA/um at ff and 70 C, about 500 times more, and most of them are off in power-down.} 0 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MP4 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 420 0 0 {name=l25 lab=pd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 450 0 1 {name=l27 lab=pdb}
C {devices/lab_pin.sym} 20 420 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 520 0 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l30 lab=pdb}
C {devices/lab_pin.sym} 20 550 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 420 0 0 {name=MP5 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 420 0 0 {name=l33 lab=san_en}
C {devices/lab_pin.sym} 320 390 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 320 450 0 1 {name=l35 lab=sann}
C {devices/lab_pin.sym} 320 420 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=MP6 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 420 0 0 {name=l37 lab=pdb}
C {devices/lab_pin.sym} 520 390 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 520 450 0 1 {name=l39 lab=sann}
C {devices/lab_pin.sym} 520 420 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 520 0 0 {name=l41 lab=san_en}
C {devices/lab_pin.sym} 320 490 0 1 {name=l42 lab=sann}
C {devices/lab_pin.sym} 320 550 0 1 {name=l43 lab=n1}
C {devices/lab_pin.sym} 320 520 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 620 0 0 {name=MN6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 620 0 0 {name=l45 lab=pdb}
C {devices/lab_pin.sym} 320 590 0 1 {name=l46 lab=n1}
C {devices/lab_pin.sym} 320 650 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 620 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MP7 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 420 0 0 {name=l49 lab=sann}
C {devices/lab_pin.sym} 720 390 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 720 450 0 1 {name=l51 lab=san}
C {devices/lab_pin.sym} 720 420 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 520 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 520 0 0 {name=l53 lab=sann}
C {devices/lab_pin.sym} 720 490 0 1 {name=l54 lab=san}
C {devices/lab_pin.sym} 720 550 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 520 0 1 {name=l56 lab=vss}
T {drives the 2 um tail gate within 100 ps} 800 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MP8 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 750 0 0 {name=l57 lab=sap_en}
C {devices/lab_pin.sym} 320 720 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l59 lab=sapb}
C {devices/lab_pin.sym} 320 750 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 750 0 0 {name=MP9 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 750 0 0 {name=l61 lab=pdb}
C {devices/lab_pin.sym} 520 720 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 520 780 0 1 {name=l63 lab=sapb}
C {devices/lab_pin.sym} 520 750 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=MN8 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 850 0 0 {name=l65 lab=sap_en}
C {devices/lab_pin.sym} 320 820 0 1 {name=l66 lab=sapb}
C {devices/lab_pin.sym} 320 880 0 1 {name=l67 lab=n2}
C {devices/lab_pin.sym} 320 850 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MN9 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 950 0 0 {name=l69 lab=pdb}
C {devices/lab_pin.sym} 320 920 0 1 {name=l70 lab=n2}
C {devices/lab_pin.sym} 320 980 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 950 0 1 {name=l72 lab=vss}
T {stacked pull-down doubled so sapb falls as fast as san rises} 600 850 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=bl}
C {devices/iopin.sym} -300 -160 0 1 {name=p2 lab=blb}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=san_en}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=sap_en}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -300 0 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 40 0 1 {name=p7 lab=vss}
C {devices/iopin.sym} -300 80 0 1 {name=p8 lab=ntail}
C {devices/iopin.sym} -300 120 0 1 {name=p9 lab=ptail}
