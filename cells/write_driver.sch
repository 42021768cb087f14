v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTERS} 0 -150 0 0 0.3 0.3 {}
T {Every PMOS is at L 0.2 um. At L 0.15 um the pfet_01v8 leaks about 29 nA per um at ff and 70 C, which alone would break the power-down budget.} 0 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=pdb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=ca}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=cab}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l9 lab=ra0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=ra0b}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l13 lab=din}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=dinb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 20 70 0 1 {name=l18 lab=pdb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l21 lab=ca}
C {devices/lab_pin.sym} 220 70 0 1 {name=l22 lab=cab}
C {devices/lab_pin.sym} 220 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l25 lab=ra0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l26 lab=ra0b}
C {devices/lab_pin.sym} 420 130 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l29 lab=din}
C {devices/lab_pin.sym} 620 70 0 1 {name=l30 lab=dinb}
C {devices/lab_pin.sym} 620 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
T {minimum size, each drives a few small gates} 800 30 0 0 0.2 0.2 {}
T {ENABLE, FORCED OFF BY PD} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP5 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l33 lab=csl_en}
C {devices/lab_pin.sym} 20 370 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l35 lab=enb}
C {devices/lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP6 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l37 lab=pdb}
C {devices/lab_pin.sym} 220 370 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l39 lab=enb}
C {devices/lab_pin.sym} 220 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP7 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l41 lab=enb}
C {devices/lab_pin.sym} 420 370 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 420 430 0 1 {name=l43 lab=en}
C {devices/lab_pin.sym} 420 400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l45 lab=csl_en}
C {devices/lab_pin.sym} 20 470 0 1 {name=l46 lab=enb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l47 lab=x1}
C {devices/lab_pin.sym} 20 500 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MN7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 420 470 0 1 {name=l50 lab=en}
C {devices/lab_pin.sym} 420 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l53 lab=pdb}
C {devices/lab_pin.sym} 20 570 0 1 {name=l54 lab=x1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l56 lab=vss}
T {en fans out to seven gates, so its inverter is doubled} 600 480 0 0 0.2 0.2 {}
T {COLUMN SELECT} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP8 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 900 0 0 {name=l57 lab=en}
C {devices/lab_pin.sym} 20 870 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 20 930 0 1 {name=l59 lab=csl0b}
C {devices/lab_pin.sym} 20 900 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MP9 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 900 0 0 {name=l61 lab=cab}
C {devices/lab_pin.sym} 220 870 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 220 930 0 1 {name=l63 lab=csl0b}
C {devices/lab_pin.sym} 220 900 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MP10 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 900 0 0 {name=l65 lab=csl0b}
C {devices/lab_pin.sym} 420 870 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 420 930 0 1 {name=l67 lab=csl0}
C {devices/lab_pin.sym} 420 900 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MP11 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 900 0 0 {name=l69 lab=en}
C {devices/lab_pin.sym} 620 870 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 620 930 0 1 {name=l71 lab=csl1b}
C {devices/lab_pin.sym} 620 900 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MP12 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 900 0 0 {name=l73 lab=ca}
C {devices/lab_pin.sym} 820 870 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 820 930 0 1 {name=l75 lab=csl1b}
C {devices/lab_pin.sym} 820 900 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MP13 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 900 0 0 {name=l77 lab=csl1b}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l79 lab=csl1}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN8 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 20 970 0 1 {name=l82 lab=csl0b}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l83 lab=x2}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l85 lab=csl0b}
C {devices/lab_pin.sym} 420 970 0 1 {name=l86 lab=csl0}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MN11 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l89 lab=en}
C {devices/lab_pin.sym} 620 970 0 1 {name=l90 lab=csl1b}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l91 lab=x3}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MN13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l93 lab=csl1b}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l94 lab=csl1}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN9 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l97 lab=cab}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l98 lab=x2}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l99 lab=x23}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MN12 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l101 lab=ca}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l102 lab=x3}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l103 lab=x24}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MP53 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l405 lab=busy}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l407 lab=csl0b}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l408 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MP54 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l409 lab=busy}
C {devices/lab_pin.sym} 1420 870 0 1 {name=l410 lab=vdd}
C {devices/lab_pin.sym} 1420 930 0 1 {name=l411 lab=csl1b}
C {devices/lab_pin.sym} 1420 900 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN50 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l413 lab=busy}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l414 lab=x23}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MN51 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l417 lab=busy}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l418 lab=x24}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l419 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l420 lab=vss}
T {each csl drives two 1.5 um switch gates and about 10 fF of wire with edges near 100 ps} 1600 930 0 0 0.2 0.2 {}
T {csl waits for busy, so a switch opens only once the precharge and the short are off} 1600 1030 0 0 0.2 0.2 {}
T {DATA LINE PRECHARGE} 0 1280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MP14 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l105 lab=en}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l107 lab=x4}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MP17 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l109 lab=idle}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l111 lab=busy}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MP18 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l113 lab=busy}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l115 lab=dl}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MP19 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l117 lab=busy}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l119 lab=dlb}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MP20 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l121 lab=busy}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l122 lab=dlb}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l123 lab=dl}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP15 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l125 lab=csl0}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l126 lab=x4}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l127 lab=x5}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=MN17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l129 lab=idle}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l130 lab=busy}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP16 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l133 lab=csl1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l134 lab=x5}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l135 lab=idle}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l137 lab=en}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l138 lab=idle}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1700 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=MN15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l141 lab=csl0}
C {devices/lab_pin.sym} 220 1670 0 1 {name=l142 lab=idle}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 220 1700 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l145 lab=csl1}
C {devices/lab_pin.sym} 420 1670 0 1 {name=l146 lab=idle}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 1700 0 1 {name=l148 lab=vss}
T {busy rises with en but falls only after csl0 and csl1, so the pull-ups and the short never meet an open switch} 1200 1480 0 0 0.2 0.2 {}
T {1 um pull-ups bring the data lines back within 2.5 ns of csl_en falling, long before the next access} 1200 1380 0 0 0.2 0.2 {}
T {WRITE DATA, BT = DIN XOR RA0} 0 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP21 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l149 lab=din}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l151 lab=x8}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MP22 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l153 lab=ra0b}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 220 2030 0 1 {name=l155 lab=x8}
C {devices/lab_pin.sym} 220 2000 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MP25 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l157 lab=btb}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l159 lab=bt}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MP23 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l161 lab=dinb}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l162 lab=x8}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l163 lab=btb}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2100 0 0 {name=MP24 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l165 lab=ra0}
C {devices/lab_pin.sym} 220 2070 0 1 {name=l166 lab=x8}
C {devices/lab_pin.sym} 220 2130 0 1 {name=l167 lab=btb}
C {devices/lab_pin.sym} 220 2100 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MN22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l169 lab=btb}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l170 lab=bt}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 620 2100 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MN18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l173 lab=din}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l174 lab=btb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l175 lab=x6}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MN20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l177 lab=dinb}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l178 lab=btb}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l179 lab=x7}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2300 0 0 {name=MN19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l181 lab=ra0b}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l182 lab=x6}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=MN21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2300 0 0 {name=l185 lab=ra0}
C {devices/lab_pin.sym} 220 2270 0 1 {name=l186 lab=x7}
C {devices/lab_pin.sym} 220 2330 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 220 2300 0 1 {name=l188 lab=vss}
T {AOI22 makes btb, its PMOS doubled for the series pair} 800 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2450 0 0 {name=MP26 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2450 0 0 {name=l189 lab=we}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l191 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2450 0 0 {name=MP27 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 2450 0 0 {name=l193 lab=en}
C {devices/lab_pin.sym} 220 2420 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 220 2480 0 1 {name=l195 lab=zero_dl_b}
C {devices/lab_pin.sym} 220 2450 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 2450 0 0 {name=MP28 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2450 0 0 {name=l197 lab=btb}
C {devices/lab_pin.sym} 420 2420 0 1 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 420 2480 0 1 {name=l199 lab=zero_dl_b}
C {devices/lab_pin.sym} 420 2450 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2450 0 0 {name=MP29 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2450 0 0 {name=l201 lab=zero_dl_b}
C {devices/lab_pin.sym} 620 2420 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 620 2480 0 1 {name=l203 lab=zero_dl}
C {devices/lab_pin.sym} 620 2450 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 2450 0 0 {name=MP30 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2450 0 0 {name=l205 lab=we}
C {devices/lab_pin.sym} 820 2420 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 820 2480 0 1 {name=l207 lab=zero_dlb_b}
C {devices/lab_pin.sym} 820 2450 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2450 0 0 {name=MP31 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2450 0 0 {name=l209 lab=en}
C {devices/lab_pin.sym} 1020 2420 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 1020 2480 0 1 {name=l211 lab=zero_dlb_b}
C {devices/lab_pin.sym} 1020 2450 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2450 0 0 {name=MP32 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2450 0 0 {name=l213 lab=bt}
C {devices/lab_pin.sym} 1220 2420 0 1 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1220 2480 0 1 {name=l215 lab=zero_dlb_b}
C {devices/lab_pin.sym} 1220 2450 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2450 0 0 {name=MP33 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2450 0 0 {name=l217 lab=zero_dlb_b}
C {devices/lab_pin.sym} 1420 2420 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1420 2480 0 1 {name=l219 lab=zero_dlb}
C {devices/lab_pin.sym} 1420 2450 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2550 0 0 {name=MN23 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l221 lab=btb}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l222 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l223 lab=x9}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2550 0 0 {name=MN26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2550 0 0 {name=l225 lab=zero_dl_b}
C {devices/lab_pin.sym} 620 2520 0 1 {name=l226 lab=zero_dl}
C {devices/lab_pin.sym} 620 2580 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 620 2550 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2550 0 0 {name=MN27 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2550 0 0 {name=l229 lab=bt}
C {devices/lab_pin.sym} 820 2520 0 1 {name=l230 lab=zero_dlb_b}
C {devices/lab_pin.sym} 820 2580 0 1 {name=l231 lab=x11}
C {devices/lab_pin.sym} 820 2550 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2550 0 0 {name=MN30 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2550 0 0 {name=l233 lab=zero_dlb_b}
C {devices/lab_pin.sym} 1420 2520 0 1 {name=l234 lab=zero_dlb}
C {devices/lab_pin.sym} 1420 2580 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1420 2550 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2650 0 0 {name=MN24 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2650 0 0 {name=l237 lab=en}
C {devices/lab_pin.sym} 20 2620 0 1 {name=l238 lab=x9}
C {devices/lab_pin.sym} 20 2680 0 1 {name=l239 lab=x10}
C {devices/lab_pin.sym} 20 2650 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2650 0 0 {name=MN28 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2650 0 0 {name=l241 lab=en}
C {devices/lab_pin.sym} 820 2620 0 1 {name=l242 lab=x11}
C {devices/lab_pin.sym} 820 2680 0 1 {name=l243 lab=x12}
C {devices/lab_pin.sym} 820 2650 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2750 0 0 {name=MN25 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2750 0 0 {name=l245 lab=we}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l246 lab=x10}
C {devices/lab_pin.sym} 20 2780 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2750 0 0 {name=MN29 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2750 0 0 {name=l249 lab=we}
C {devices/lab_pin.sym} 820 2720 0 1 {name=l250 lab=x12}
C {devices/lab_pin.sym} 820 2780 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 820 2750 0 1 {name=l252 lab=vss}
T {NAND3 stacks widened to 1.26 um for three in series, doubled inverters for the 4 um pull-down gates} 1600 2580 0 0 0.2 0.2 {}
T {WRITE DRIVE} 0 2900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3050 0 0 {name=MP34 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3050 0 0 {name=l253 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 3020 0 1 {name=l254 lab=vdd}
C {devices/lab_pin.sym} 20 3080 0 1 {name=l255 lab=dlb}
C {devices/lab_pin.sym} 20 3050 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 3050 0 0 {name=MP35 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3050 0 0 {name=l257 lab=zero_dlb_b}
C {devices/lab_pin.sym} 220 3020 0 1 {name=l258 lab=vdd}
C {devices/lab_pin.sym} 220 3080 0 1 {name=l259 lab=dl}
C {devices/lab_pin.sym} 220 3050 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3150 0 0 {name=MN31 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3150 0 0 {name=l261 lab=zero_dl}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l262 lab=dl}
C {devices/lab_pin.sym} 20 3180 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3150 0 0 {name=MN32 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3150 0 0 {name=l265 lab=zero_dlb}
C {devices/lab_pin.sym} 220 3120 0 1 {name=l266 lab=dlb}
C {devices/lab_pin.sym} 220 3180 0 1 {name=l267 lab=vss}
C {devices/lab_pin.sym} 220 3150 0 1 {name=l268 lab=vss}
T {2 um holds the other line at vdd and lifts the low bitline through its switch} 400 3030 0 0 0.2 0.2 {}
T {4 um, so the 1.5 um column switch sets the write current and the latch flips about 1.1 ns after csl_en at ss_cold} 400 3130 0 0 0.2 0.2 {}
T {READ MUX} 0 3300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3450 0 0 {name=MP36 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3450 0 0 {name=l269 lab=ra0}
C {devices/lab_pin.sym} 20 3420 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 20 3480 0 1 {name=l271 lab=x15}
C {devices/lab_pin.sym} 20 3450 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 3450 0 0 {name=MP37 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3450 0 0 {name=l273 lab=dl}
C {devices/lab_pin.sym} 220 3420 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 220 3480 0 1 {name=l275 lab=x15}
C {devices/lab_pin.sym} 220 3450 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3450 0 0 {name=MP40 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3450 0 0 {name=l277 lab=ra0}
C {devices/lab_pin.sym} 620 3420 0 1 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 620 3480 0 1 {name=l279 lab=x18}
C {devices/lab_pin.sym} 620 3450 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 3450 0 0 {name=MP41 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3450 0 0 {name=l281 lab=dlb}
C {devices/lab_pin.sym} 820 3420 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 820 3480 0 1 {name=l283 lab=x18}
C {devices/lab_pin.sym} 820 3450 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3550 0 0 {name=MP38 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3550 0 0 {name=l285 lab=ra0b}
C {devices/lab_pin.sym} 20 3520 0 1 {name=l286 lab=x15}
C {devices/lab_pin.sym} 20 3580 0 1 {name=l287 lab=sel_low}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 3550 0 0 {name=MP39 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3550 0 0 {name=l289 lab=dlb}
C {devices/lab_pin.sym} 220 3520 0 1 {name=l290 lab=x15}
C {devices/lab_pin.sym} 220 3580 0 1 {name=l291 lab=sel_low}
C {devices/lab_pin.sym} 220 3550 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3550 0 0 {name=MP42 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3550 0 0 {name=l293 lab=ra0b}
C {devices/lab_pin.sym} 620 3520 0 1 {name=l294 lab=x18}
C {devices/lab_pin.sym} 620 3580 0 1 {name=l295 lab=other_low}
C {devices/lab_pin.sym} 620 3550 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 3550 0 0 {name=MP43 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3550 0 0 {name=l297 lab=dl}
C {devices/lab_pin.sym} 820 3520 0 1 {name=l298 lab=x18}
C {devices/lab_pin.sym} 820 3580 0 1 {name=l299 lab=other_low}
C {devices/lab_pin.sym} 820 3550 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3650 0 0 {name=MN33 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3650 0 0 {name=l301 lab=dl}
C {devices/lab_pin.sym} 20 3620 0 1 {name=l302 lab=sel_low}
C {devices/lab_pin.sym} 20 3680 0 1 {name=l303 lab=x13}
C {devices/lab_pin.sym} 20 3650 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3650 0 0 {name=MN35 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3650 0 0 {name=l305 lab=dlb}
C {devices/lab_pin.sym} 220 3620 0 1 {name=l306 lab=sel_low}
C {devices/lab_pin.sym} 220 3680 0 1 {name=l307 lab=x14}
C {devices/lab_pin.sym} 220 3650 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 3650 0 0 {name=MN37 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3650 0 0 {name=l309 lab=dlb}
C {devices/lab_pin.sym} 620 3620 0 1 {name=l310 lab=other_low}
C {devices/lab_pin.sym} 620 3680 0 1 {name=l311 lab=x16}
C {devices/lab_pin.sym} 620 3650 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 3650 0 0 {name=MN39 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3650 0 0 {name=l313 lab=dl}
C {devices/lab_pin.sym} 820 3620 0 1 {name=l314 lab=other_low}
C {devices/lab_pin.sym} 820 3680 0 1 {name=l315 lab=x17}
C {devices/lab_pin.sym} 820 3650 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3750 0 0 {name=MN34 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3750 0 0 {name=l317 lab=ra0}
C {devices/lab_pin.sym} 20 3720 0 1 {name=l318 lab=x13}
C {devices/lab_pin.sym} 20 3780 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 20 3750 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 3750 0 0 {name=MN36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 3750 0 0 {name=l321 lab=ra0b}
C {devices/lab_pin.sym} 220 3720 0 1 {name=l322 lab=x14}
C {devices/lab_pin.sym} 220 3780 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 220 3750 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 3750 0 0 {name=MN38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3750 0 0 {name=l325 lab=ra0}
C {devices/lab_pin.sym} 620 3720 0 1 {name=l326 lab=x16}
C {devices/lab_pin.sym} 620 3780 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 620 3750 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 3750 0 0 {name=MN40 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3750 0 0 {name=l329 lab=ra0b}
C {devices/lab_pin.sym} 820 3720 0 1 {name=l330 lab=x17}
C {devices/lab_pin.sym} 820 3780 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 820 3750 0 1 {name=l332 lab=vss}
T {sel_low rises when the line that carries a stored 1 falls, other_low for a stored 0} 1000 3480 0 0 0.2 0.2 {}
T {PMOS doubled for the series pair, so the trip point sits near mid-rail} 1000 3530 0 0 0.2 0.2 {}
T {DOUT LATCH} 0 3900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4050 0 0 {name=MP44 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 4050 0 0 {name=l333 lab=sel_low}
C {devices/lab_pin.sym} 20 4020 0 1 {name=l334 lab=vdd}
C {devices/lab_pin.sym} 20 4080 0 1 {name=l335 lab=set_b}
C {devices/lab_pin.sym} 20 4050 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 4050 0 0 {name=MP45 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 4050 0 0 {name=l337 lab=en}
C {devices/lab_pin.sym} 220 4020 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 220 4080 0 1 {name=l339 lab=set_b}
C {devices/lab_pin.sym} 220 4050 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 4050 0 0 {name=MP46 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 4050 0 0 {name=l341 lab=other_low}
C {devices/lab_pin.sym} 420 4020 0 1 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 420 4080 0 1 {name=l343 lab=reset_b}
C {devices/lab_pin.sym} 420 4050 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 4050 0 0 {name=MP47 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 4050 0 0 {name=l345 lab=en}
C {devices/lab_pin.sym} 620 4020 0 1 {name=l346 lab=vdd}
C {devices/lab_pin.sym} 620 4080 0 1 {name=l347 lab=reset_b}
C {devices/lab_pin.sym} 620 4050 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 4050 0 0 {name=MP48 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4050 0 0 {name=l349 lab=set_b}
C {devices/lab_pin.sym} 820 4020 0 1 {name=l350 lab=vdd}
C {devices/lab_pin.sym} 820 4080 0 1 {name=l351 lab=q}
C {devices/lab_pin.sym} 820 4050 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4050 0 0 {name=MP49 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 4050 0 0 {name=l353 lab=qb}
C {devices/lab_pin.sym} 1020 4020 0 1 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 1020 4080 0 1 {name=l355 lab=q}
C {devices/lab_pin.sym} 1020 4050 0 1 {name=l356 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4050 0 0 {name=MP50 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4050 0 0 {name=l357 lab=reset_b}
C {devices/lab_pin.sym} 1220 4020 0 1 {name=l358 lab=vdd}
C {devices/lab_pin.sym} 1220 4080 0 1 {name=l359 lab=qb}
C {devices/lab_pin.sym} 1220 4050 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 4050 0 0 {name=MP51 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 4050 0 0 {name=l361 lab=q}
C {devices/lab_pin.sym} 1420 4020 0 1 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 1420 4080 0 1 {name=l363 lab=qb}
C {devices/lab_pin.sym} 1420 4050 0 1 {name=l364 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 4050 0 0 {name=MP52 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 4050 0 0 {name=l365 lab=qb}
C {devices/lab_pin.sym} 1620 4020 0 1 {name=l366 lab=vdd}
C {devices/lab_pin.sym} 1620 4080 0 1 {name=l367 lab=dout}
C {devices/lab_pin.sym} 1620 4050 0 1 {name=l368 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 4150 0 0 {name=MN41 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 4150 0 0 {name=l369 lab=sel_low}
C {devices/lab_pin.sym} 20 4120 0 1 {name=l370 lab=set_b}
C {devices/lab_pin.sym} 20 4180 0 1 {name=l371 lab=x19}
C {devices/lab_pin.sym} 20 4150 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 4150 0 0 {name=MN43 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 4150 0 0 {name=l373 lab=other_low}
C {devices/lab_pin.sym} 420 4120 0 1 {name=l374 lab=reset_b}
C {devices/lab_pin.sym} 420 4180 0 1 {name=l375 lab=x20}
C {devices/lab_pin.sym} 420 4150 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 4150 0 0 {name=MN45 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4150 0 0 {name=l377 lab=set_b}
C {devices/lab_pin.sym} 820 4120 0 1 {name=l378 lab=q}
C {devices/lab_pin.sym} 820 4180 0 1 {name=l379 lab=x21}
C {devices/lab_pin.sym} 820 4150 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4150 0 0 {name=MN47 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4150 0 0 {name=l381 lab=reset_b}
C {devices/lab_pin.sym} 1220 4120 0 1 {name=l382 lab=qb}
C {devices/lab_pin.sym} 1220 4180 0 1 {name=l383 lab=x22}
C {devices/lab_pin.sym} 1220 4150 0 1 {name=l384 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4150 0 0 {name=MN49 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 4150 0 0 {name=l385 lab=qb}
C {devices/lab_pin.sym} 1620 4120 0 1 {name=l386 lab=dout}
C {devices/lab_pin.sym} 1620 4180 0 1 {name=l387 lab=vss}
C {devices/lab_pin.sym} 1620 4150 0 1 {name=l388 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 4250 0 0 {name=MN42 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 4250 0 0 {name=l389 lab=en}
C {devices/lab_pin.sym} 20 4220 0 1 {name=l390 lab=x19}
C {devices/lab_pin.sym} 20 4280 0 1 {name=l391 lab=vss}
C {devices/lab_pin.sym} 20 4250 0 1 {name=l392 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 4250 0 0 {name=MN44 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 4250 0 0 {name=l393 lab=en}
C {devices/lab_pin.sym} 420 4220 0 1 {name=l394 lab=x20}
C {devices/lab_pin.sym} 420 4280 0 1 {name=l395 lab=vss}
C {devices/lab_pin.sym} 420 4250 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 4250 0 0 {name=MN46 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4250 0 0 {name=l397 lab=qb}
C {devices/lab_pin.sym} 820 4220 0 1 {name=l398 lab=x21}
C {devices/lab_pin.sym} 820 4280 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 820 4250 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 4250 0 0 {name=MN48 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4250 0 0 {name=l401 lab=q}
C {devices/lab_pin.sym} 1220 4220 0 1 {name=l402 lab=x22}
C {devices/lab_pin.sym} 1220 4280 0 1 {name=l403 lab=vss}
C {devices/lab_pin.sym} 1220 4250 0 1 {name=l404 lab=vss}
T {set and reset are gated by en, so precharge and ra changes never reach the latch} 1800 4130 0 0 0.2 0.2 {}
T {dout drives 20 fF of route and the next gate} 1800 4030 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=din}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=dout}
C {devices/iopin.sym} -400 80 0 1 {name=p3 lab=dl}
C {devices/iopin.sym} -400 120 0 1 {name=p4 lab=dlb}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=we}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=csl_en}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=ca}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=ra0}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=pd}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=csl0}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=csl1}
C {devices/iopin.sym} -400 440 0 1 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 1 {name=p13 lab=vss}
