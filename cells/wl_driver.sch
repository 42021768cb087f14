v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEVEL SHIFTER ON VPP} 0 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vpp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vpp}
T {raises a on deselect; 2 um for the close (at 0.42 um the line once took 1.05 ns to close at ss and 0 C)} 100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MP3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=vpp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MN2 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 120 0 0 {name=l9 lab=sel}
C {devices/lab_pin.sym} 20 90 0 1 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 150 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
T {10 um against MP2's 2 um, so the shifter flips on select no later than at 6 and 1 um, fs and 0 C included} 100 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 120 0 0 {name=MN3 W=4 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 120 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 90 0 1 {name=l14 lab=b}
C {devices/lab_pin.sym} 320 150 0 1 {name=l15 lab=sel}
C {devices/lab_pin.sym} 320 120 0 1 {name=l16 lab=vss}
T {gate at vdd and source on sel: b follows sel low with no inverter in the deselect path; 4 um so b falls against MP3 within 0.1 ns at ss and 0 C} 400 160 0 0 0.2 0.2 {}
T {SELECT BUFFERS} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP4 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 20 270 0 1 {name=l18 lab=vpp}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=c}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MN4 W=2.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 lab=a}
C {devices/lab_pin.sym} 320 270 0 1 {name=l22 lab=c}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=vss}
T {MP4 at 3 um, so c rises as before under the larger MP6; MN4 at 2.5 um for c's fall on a close} 0 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 300 0 0 {name=MP5 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 300 0 0 {name=l25 lab=c}
C {devices/lab_pin.sym} 620 270 0 1 {name=l26 lab=vpp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l27 lab=d}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 300 0 0 {name=MN5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 300 0 0 {name=l29 lab=c}
C {devices/lab_pin.sym} 920 270 0 1 {name=l30 lab=d}
C {devices/lab_pin.sym} 920 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MP6 W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=c}
C {devices/lab_pin.sym} 20 370 0 1 {name=l34 lab=vpp}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=up}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vpp}
T {3 um: up turns MP8 off together with d, so MN8 does not fight the pull-up on a close} 0 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=MP7 W=1.5 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l37 lab=idle}
C {devices/lab_pin.sym} 320 370 0 1 {name=l38 lab=vpp}
C {devices/lab_pin.sym} 320 430 0 1 {name=l39 lab=up}
C {devices/lab_pin.sym} 320 400 0 1 {name=l40 lab=vpp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MN6 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l41 lab=c}
C {devices/lab_pin.sym} 620 370 0 1 {name=l42 lab=up}
C {devices/lab_pin.sym} 620 430 0 1 {name=l43 lab=up_stack}
C {devices/lab_pin.sym} 620 400 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=MN7 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l45 lab=idle}
C {devices/lab_pin.sym} 920 370 0 1 {name=l46 lab=up_stack}
C {devices/lab_pin.sym} 920 430 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l48 lab=vss}
T {The pull-up conducts only while the row is selected and its boost idle. Through the kick its gate rests at VPP, 0.8 V under the line: 80 nA at tt and 0.5 uA at fs and 0 C, about 40 mV of the boost in 6 ns.} 1000 380 0 0 0.2 0.2 {}
T {WORDLINE STAGE} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MP8 W=4 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 560 0 0 {name=l49 lab=up}
C {devices/lab_pin.sym} 20 530 0 1 {name=l50 lab=vpp}
C {devices/lab_pin.sym} 20 590 0 1 {name=l51 lab=wl}
C {devices/lab_pin.sym} 20 560 0 1 {name=l52 lab=vrow}
T {16 cell gates and 25 fF of wire to 90% of VPP within 1.25 ns at ss; its well sits on the row node, which the boost lifts above the line} 100 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 560 0 0 {name=MN8 W=4 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 280 560 0 0 {name=l53 lab=d}
C {devices/lab_pin.sym} 320 530 0 1 {name=l54 lab=wl}
C {devices/lab_pin.sym} 320 590 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 560 0 1 {name=l56 lab=vss}
T {the line must be below 10% of VPP within 0.75 ns of its deselect, before the NMOS half of the latch fires. Keep it at 4 um: the row well dips as the line falls, and at 5 um the dip reached -119 mV at fs and 0 C.} 400 600 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMP} 0 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=MN9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 720 0 0 {name=l57 lab=pdi}
C {devices/lab_pin.sym} 20 690 0 1 {name=l58 lab=wl}
C {devices/lab_pin.sym} 20 750 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 720 0 1 {name=l60 lab=vss}
T {minimum: it only holds a line that the decoder has already released} 100 760 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=sel}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=pdi}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=idle}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=wl}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=vrow}
C {devices/iopin.sym} -300 0 0 1 {name=p6 lab=vpp}
C {devices/iopin.sym} -300 40 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 80 0 1 {name=p8 lab=vss}
