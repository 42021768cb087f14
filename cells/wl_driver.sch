v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEVEL SHIFTER ON VWL} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MP2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 lab=b}
C {devices/lab_pin.sym} 20 70 0 1 {name=l10 lab=vwl}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vwl}
T {raises a on deselect, the one weak edge in the fall path} 100 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=MP3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 320 70 0 1 {name=l14 lab=vwl}
C {devices/lab_pin.sym} 320 130 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 320 100 0 1 {name=l16 lab=vwl}
T {minimum: b only has to rise far enough to shut MP2 after a select} 400 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN2 W=6 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=sel}
C {devices/lab_pin.sym} 20 170 0 1 {name=l18 lab=a}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {about twice MP2 with the gate at 1.62 V at fs, 0 C} 100 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MN3 W=3 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 200 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 170 0 1 {name=l22 lab=b}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 lab=sel}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 lab=vss}
T {gate at vdd and source on sel: b follows sel low with no inverter in the deselect path} 400 180 0 0 0.2 0.2 {}
T {twice MP3 with VWL kicked to 4.4 V at fs, 0 C} 400 220 0 0 0.2 0.2 {}
T {WORDLINE BUFFER} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MP4 W=1.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 20 370 0 1 {name=l26 lab=vwl}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=c}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=vwl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MN4 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l29 lab=a}
C {devices/lab_pin.sym} 20 470 0 1 {name=l30 lab=c}
C {devices/lab_pin.sym} 20 530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l32 lab=vss}
T {small, so a stays light for its weak rising edge} 100 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=MP5 W=5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l33 lab=c}
C {devices/lab_pin.sym} 320 370 0 1 {name=l34 lab=vwl}
C {devices/lab_pin.sym} 320 430 0 1 {name=l35 lab=wlb}
C {devices/lab_pin.sym} 320 400 0 1 {name=l36 lab=vwl}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MN5 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 500 0 0 {name=l37 lab=c}
C {devices/lab_pin.sym} 320 470 0 1 {name=l38 lab=wlb}
C {devices/lab_pin.sym} 320 530 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l40 lab=vss}
T {holds the output PMOS gate at VWL through the kick on every unselected row} 400 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MP6 W=10 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l41 lab=wlb}
C {devices/lab_pin.sym} 620 370 0 1 {name=l42 lab=vwl}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=wl}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=vwl}
T {16 cell gates and 25 fF of wire to 90% of VPP in about 0.4 ns at ss} 700 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=MN6 W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 500 0 0 {name=l45 lab=wlb}
C {devices/lab_pin.sym} 620 470 0 1 {name=l46 lab=wl}
C {devices/lab_pin.sym} 620 530 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l48 lab=vss}
T {discharges the line in about 0.15 ns; no wider, because every unselected row holds this gate at VWL and the boost must lift it} 700 480 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMP} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=MN7 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l49 lab=pd}
C {devices/lab_pin.sym} 20 670 0 1 {name=l50 lab=wl}
C {devices/lab_pin.sym} 20 730 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l52 lab=vss}
T {minimum: it only holds a line that the decoder has already released} 100 680 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -300 -120 0 1 {name=p3 lab=wl}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=vwl}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 1 {name=p6 lab=vss}
