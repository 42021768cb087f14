v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS is at L 0.2 um. At L 0.15 um the pfet_01v8 leaks about 29 nA per um at ff and 70 C, which alone would break the power-down budget.} 0 -100 0 0 0.25 0.25 {}
T {INPUT INVERTERS} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l3 lab=pd_b}
C {devices/lab_pin.sym} 20 160 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} 320 130 0 1 {name=l6 lab=pd_b}
C {devices/lab_pin.sym} 320 190 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 160 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP3 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 280 0 0 {name=l9 lab=ca}
C {devices/lab_pin.sym} 20 250 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 310 0 1 {name=l11 lab=ca_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 280 0 0 {name=l13 lab=ca}
C {devices/lab_pin.sym} 320 250 0 1 {name=l14 lab=ca_b}
C {devices/lab_pin.sym} 320 310 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 280 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP5 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l17 lab=we}
C {devices/lab_pin.sym} 20 370 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=we_b}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 400 0 0 {name=l21 lab=we}
C {devices/lab_pin.sym} 320 370 0 1 {name=l22 lab=we_b}
C {devices/lab_pin.sym} 320 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
T {ENABLE, FORCED OFF BY PD} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MP7 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 680 0 0 {name=l25 lab=csl_en}
C {devices/lab_pin.sym} 20 650 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 710 0 1 {name=l27 lab=en_b}
C {devices/lab_pin.sym} 20 680 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=MP8 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 680 0 0 {name=l29 lab=pd_b}
C {devices/lab_pin.sym} 320 650 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 320 710 0 1 {name=l31 lab=en_b}
C {devices/lab_pin.sym} 320 680 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=MN9 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 680 0 0 {name=l33 lab=csl_en}
C {devices/lab_pin.sym} 620 650 0 1 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 620 710 0 1 {name=l35 lab=en_b_stack0}
C {devices/lab_pin.sym} 620 680 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 680 0 0 {name=MN10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 680 0 0 {name=l37 lab=pd_b}
C {devices/lab_pin.sym} 920 650 0 1 {name=l38 lab=en_b_stack0}
C {devices/lab_pin.sym} 920 710 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 680 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP11 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l41 lab=en_b}
C {devices/lab_pin.sym} 20 770 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=en}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 800 0 0 {name=l45 lab=en_b}
C {devices/lab_pin.sym} 320 770 0 1 {name=l46 lab=en}
C {devices/lab_pin.sym} 320 830 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l48 lab=vss}
T {READ PULSE AND SENSE CLOCK} 0 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MP13 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l49 lab=busy}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l51 lab=busy_d1}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1080 0 0 {name=MN14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l53 lab=busy}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l54 lab=busy_d1}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP15 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l57 lab=busy_d1}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l59 lab=busy_d2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l61 lab=busy_d1}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l62 lab=busy_d2}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP17 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l65 lab=busy_d2}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l67 lab=busy_d3}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=MN18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l69 lab=busy_d2}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l70 lab=busy_d3}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP19 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l73 lab=busy_d3}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l75 lab=busy_d4}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=MN20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l77 lab=busy_d3}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l78 lab=busy_d4}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MP21 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l81 lab=busy_d4}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l83 lab=busy_d5}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MN22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l85 lab=busy_d4}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l86 lab=busy_d5}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP23 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l89 lab=busy_d5}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l91 lab=busy_d6}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1680 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l93 lab=busy_d5}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l94 lab=busy_d6}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP25 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l97 lab=busy_d6}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l99 lab=busy_d7}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MN26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l101 lab=busy_d6}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l102 lab=busy_d7}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MP27 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l105 lab=busy_d7}
C {devices/lab_pin.sym} 20 1890 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l107 lab=busy_d8}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1920 0 0 {name=MN28 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l109 lab=busy_d7}
C {devices/lab_pin.sym} 320 1890 0 1 {name=l110 lab=busy_d8}
C {devices/lab_pin.sym} 320 1950 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 320 1920 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1920 0 0 {name=MP87 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1920 0 0 {name=l900 lab=busy_d8}
C {devices/lab_pin.sym} 620 1890 0 1 {name=l901 lab=vdd}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l902 lab=busy_d9}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l903 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1920 0 0 {name=MN88 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1920 0 0 {name=l904 lab=busy_d8}
C {devices/lab_pin.sym} 920 1890 0 1 {name=l905 lab=busy_d9}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l906 lab=vss}
C {devices/lab_pin.sym} 920 1920 0 1 {name=l907 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1920 0 0 {name=MP89 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l908 lab=busy_d9}
C {devices/lab_pin.sym} 1220 1890 0 1 {name=l909 lab=vdd}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l910 lab=busy_d10}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=l911 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1920 0 0 {name=MN90 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1920 0 0 {name=l912 lab=busy_d9}
C {devices/lab_pin.sym} 1520 1890 0 1 {name=l913 lab=busy_d10}
C {devices/lab_pin.sym} 1520 1950 0 1 {name=l914 lab=vss}
C {devices/lab_pin.sym} 1520 1920 0 1 {name=l915 lab=vss}
T {A read opens its column switches for nine inverter delays after busy, about 0.4 ns at tt between the select's half-VDD crossings: long enough for the select to reach its full height at every corner and for the data lines to share charge with the resolved pair, too short for the pair to drain the low line. At seven delays the select at ff and 70 C was a runt that peaked at 0.75 to 2.0 V, and in one read the data lines had moved 24 mV when the amplifiers fired. The pulse starts from busy, not en, because a switch waits for busy and at sf and 70 C a pulse timed from en ended before busy rose. The amplifiers fire from busy_d10, 0.12 to 0.24 ns after the selects cross half VDD and before they fall again: at sf and 0 C an earlier fire came only 24 ps after the select's three PMOS-driven edges, and the data lines had not yet moved.} 1600 2000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2040 0 0 {name=MP29 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l113 lab=busy}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l115 lab=pulse_b}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2040 0 0 {name=MP30 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2040 0 0 {name=l117 lab=busy_d9}
C {devices/lab_pin.sym} 320 2010 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 320 2070 0 1 {name=l119 lab=pulse_b}
C {devices/lab_pin.sym} 320 2040 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2040 0 0 {name=MN31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2040 0 0 {name=l121 lab=busy}
C {devices/lab_pin.sym} 620 2010 0 1 {name=l122 lab=pulse_b}
C {devices/lab_pin.sym} 620 2070 0 1 {name=l123 lab=pulse_b_stack0}
C {devices/lab_pin.sym} 620 2040 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2040 0 0 {name=MN32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2040 0 0 {name=l125 lab=busy_d9}
C {devices/lab_pin.sym} 920 2010 0 1 {name=l126 lab=pulse_b_stack0}
C {devices/lab_pin.sym} 920 2070 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 920 2040 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MP33 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l129 lab=we_b}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 20 2190 0 1 {name=l131 lab=window}
C {devices/lab_pin.sym} 20 2160 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2160 0 0 {name=MP34 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2160 0 0 {name=l133 lab=pulse_b}
C {devices/lab_pin.sym} 320 2130 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 320 2190 0 1 {name=l135 lab=window}
C {devices/lab_pin.sym} 320 2160 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2160 0 0 {name=MN35 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2160 0 0 {name=l137 lab=we_b}
C {devices/lab_pin.sym} 620 2130 0 1 {name=l138 lab=window}
C {devices/lab_pin.sym} 620 2190 0 1 {name=l139 lab=window_stack0}
C {devices/lab_pin.sym} 620 2160 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2160 0 0 {name=MN36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2160 0 0 {name=l141 lab=pulse_b}
C {devices/lab_pin.sym} 920 2130 0 1 {name=l142 lab=window_stack0}
C {devices/lab_pin.sym} 920 2190 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 920 2160 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2280 0 0 {name=MP37 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2280 0 0 {name=l145 lab=en}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l147 lab=open_b}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2280 0 0 {name=MP38 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2280 0 0 {name=l149 lab=window}
C {devices/lab_pin.sym} 320 2250 0 1 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 320 2310 0 1 {name=l151 lab=open_b}
C {devices/lab_pin.sym} 320 2280 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2280 0 0 {name=MN39 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2280 0 0 {name=l153 lab=en}
C {devices/lab_pin.sym} 620 2250 0 1 {name=l154 lab=open_b}
C {devices/lab_pin.sym} 620 2310 0 1 {name=l155 lab=open_b_stack0}
C {devices/lab_pin.sym} 620 2280 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2280 0 0 {name=MN40 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2280 0 0 {name=l157 lab=window}
C {devices/lab_pin.sym} 920 2250 0 1 {name=l158 lab=open_b_stack0}
C {devices/lab_pin.sym} 920 2310 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 920 2280 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP41 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l161 lab=open_b}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l163 lab=open}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MN42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l165 lab=open_b}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l166 lab=open}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l168 lab=vss}
T {A write keeps its switches open for the whole csl_en window.} 1600 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2520 0 0 {name=MP43 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2520 0 0 {name=l169 lab=en}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l171 lab=sense_pre}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2520 0 0 {name=MP44 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2520 0 0 {name=l173 lab=busy_d10}
C {devices/lab_pin.sym} 320 2490 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 320 2550 0 1 {name=l175 lab=sense_pre}
C {devices/lab_pin.sym} 320 2520 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2520 0 0 {name=MN45 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2520 0 0 {name=l177 lab=en}
C {devices/lab_pin.sym} 620 2490 0 1 {name=l178 lab=sense_pre}
C {devices/lab_pin.sym} 620 2550 0 1 {name=l179 lab=sense_pre_stack0}
C {devices/lab_pin.sym} 620 2520 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2520 0 0 {name=MN46 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2520 0 0 {name=l181 lab=busy_d10}
C {devices/lab_pin.sym} 920 2490 0 1 {name=l182 lab=sense_pre_stack0}
C {devices/lab_pin.sym} 920 2550 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 920 2520 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MP47 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l185 lab=sense_pre}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l187 lab=sense}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2640 0 0 {name=MN48 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l189 lab=sense_pre}
C {devices/lab_pin.sym} 320 2610 0 1 {name=l190 lab=sense}
C {devices/lab_pin.sym} 320 2670 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 320 2640 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2760 0 0 {name=MP49 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l193 lab=sense}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l195 lab=sense_b}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2760 0 0 {name=MN50 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2760 0 0 {name=l197 lab=sense}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l198 lab=sense_b}
C {devices/lab_pin.sym} 320 2790 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 320 2760 0 1 {name=l200 lab=vss}
T {sense_b fires the eight read amplifiers, about 80 fF with its wire, and holds them until en falls} 1600 2840 0 0 0.2 0.2 {}
T {COLUMN SELECT} 0 2980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3040 0 0 {name=MP51 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l201 lab=open}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l203 lab=csl0_b}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3040 0 0 {name=MP52 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3040 0 0 {name=l205 lab=ca_b}
C {devices/lab_pin.sym} 320 3010 0 1 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 320 3070 0 1 {name=l207 lab=csl0_b}
C {devices/lab_pin.sym} 320 3040 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3040 0 0 {name=MP53 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3040 0 0 {name=l209 lab=busy}
C {devices/lab_pin.sym} 620 3010 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 620 3070 0 1 {name=l211 lab=csl0_b}
C {devices/lab_pin.sym} 620 3040 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3040 0 0 {name=MN54 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3040 0 0 {name=l213 lab=open}
C {devices/lab_pin.sym} 920 3010 0 1 {name=l214 lab=csl0_b}
C {devices/lab_pin.sym} 920 3070 0 1 {name=l215 lab=csl0_b_stack0}
C {devices/lab_pin.sym} 920 3040 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3040 0 0 {name=MN55 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3040 0 0 {name=l217 lab=ca_b}
C {devices/lab_pin.sym} 1220 3010 0 1 {name=l218 lab=csl0_b_stack0}
C {devices/lab_pin.sym} 1220 3070 0 1 {name=l219 lab=csl0_b_stack1}
C {devices/lab_pin.sym} 1220 3040 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3040 0 0 {name=MN56 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3040 0 0 {name=l221 lab=busy}
C {devices/lab_pin.sym} 1520 3010 0 1 {name=l222 lab=csl0_b_stack1}
C {devices/lab_pin.sym} 1520 3070 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1520 3040 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3160 0 0 {name=MP57 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3160 0 0 {name=l225 lab=csl0_b}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 20 3190 0 1 {name=l227 lab=csl0}
C {devices/lab_pin.sym} 20 3160 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3160 0 0 {name=MN58 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3160 0 0 {name=l229 lab=csl0_b}
C {devices/lab_pin.sym} 320 3130 0 1 {name=l230 lab=csl0}
C {devices/lab_pin.sym} 320 3190 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 320 3160 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3280 0 0 {name=MP59 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3280 0 0 {name=l233 lab=open}
C {devices/lab_pin.sym} 20 3250 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 20 3310 0 1 {name=l235 lab=csl1_b}
C {devices/lab_pin.sym} 20 3280 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3280 0 0 {name=MP60 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3280 0 0 {name=l237 lab=ca}
C {devices/lab_pin.sym} 320 3250 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 320 3310 0 1 {name=l239 lab=csl1_b}
C {devices/lab_pin.sym} 320 3280 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3280 0 0 {name=MP61 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3280 0 0 {name=l241 lab=busy}
C {devices/lab_pin.sym} 620 3250 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 620 3310 0 1 {name=l243 lab=csl1_b}
C {devices/lab_pin.sym} 620 3280 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3280 0 0 {name=MN62 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3280 0 0 {name=l245 lab=open}
C {devices/lab_pin.sym} 920 3250 0 1 {name=l246 lab=csl1_b}
C {devices/lab_pin.sym} 920 3310 0 1 {name=l247 lab=csl1_b_stack0}
C {devices/lab_pin.sym} 920 3280 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3280 0 0 {name=MN63 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3280 0 0 {name=l249 lab=ca}
C {devices/lab_pin.sym} 1220 3250 0 1 {name=l250 lab=csl1_b_stack0}
C {devices/lab_pin.sym} 1220 3310 0 1 {name=l251 lab=csl1_b_stack1}
C {devices/lab_pin.sym} 1220 3280 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3280 0 0 {name=MN64 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3280 0 0 {name=l253 lab=busy}
C {devices/lab_pin.sym} 1520 3250 0 1 {name=l254 lab=csl1_b_stack1}
C {devices/lab_pin.sym} 1520 3310 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 1520 3280 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MP65 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l257 lab=csl1_b}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l258 lab=vdd}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l259 lab=csl1}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3400 0 0 {name=MN66 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l261 lab=csl1_b}
C {devices/lab_pin.sym} 320 3370 0 1 {name=l262 lab=csl1}
C {devices/lab_pin.sym} 320 3430 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 320 3400 0 1 {name=l264 lab=vss}
T {Each select drives the switches of one word, eight columns and about 60 fF with its wire, with edges near 100 ps. It waits for busy, so a switch opens only once the equalize is off.} 1600 3480 0 0 0.2 0.2 {}
T {DATA LINE EQUALIZE} 0 3620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3680 0 0 {name=MP67 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3680 0 0 {name=l265 lab=en}
C {devices/lab_pin.sym} 20 3650 0 1 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 20 3710 0 1 {name=l267 lab=idle_stack0}
C {devices/lab_pin.sym} 20 3680 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3680 0 0 {name=MP68 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3680 0 0 {name=l269 lab=csl0}
C {devices/lab_pin.sym} 320 3650 0 1 {name=l270 lab=idle_stack0}
C {devices/lab_pin.sym} 320 3710 0 1 {name=l271 lab=idle_stack1}
C {devices/lab_pin.sym} 320 3680 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3680 0 0 {name=MP69 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3680 0 0 {name=l273 lab=csl1}
C {devices/lab_pin.sym} 620 3650 0 1 {name=l274 lab=idle_stack1}
C {devices/lab_pin.sym} 620 3710 0 1 {name=l275 lab=idle}
C {devices/lab_pin.sym} 620 3680 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3680 0 0 {name=MN70 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3680 0 0 {name=l277 lab=en}
C {devices/lab_pin.sym} 920 3650 0 1 {name=l278 lab=idle}
C {devices/lab_pin.sym} 920 3710 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 920 3680 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3680 0 0 {name=MN71 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3680 0 0 {name=l281 lab=csl0}
C {devices/lab_pin.sym} 1220 3650 0 1 {name=l282 lab=idle}
C {devices/lab_pin.sym} 1220 3710 0 1 {name=l283 lab=vss}
C {devices/lab_pin.sym} 1220 3680 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3680 0 0 {name=MN72 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3680 0 0 {name=l285 lab=csl1}
C {devices/lab_pin.sym} 1520 3650 0 1 {name=l286 lab=idle}
C {devices/lab_pin.sym} 1520 3710 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1520 3680 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3800 0 0 {name=MP73 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l289 lab=idle}
C {devices/lab_pin.sym} 20 3770 0 1 {name=l290 lab=vdd}
C {devices/lab_pin.sym} 20 3830 0 1 {name=l291 lab=busy}
C {devices/lab_pin.sym} 20 3800 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3800 0 0 {name=MN74 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l293 lab=idle}
C {devices/lab_pin.sym} 320 3770 0 1 {name=l294 lab=busy}
C {devices/lab_pin.sym} 320 3830 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 320 3800 0 1 {name=l296 lab=vss}
T {busy rises with en but falls only after both selects, so the equalize never meets an open switch; idle and busy each drive eight pairs, about 50 fF} 1600 3880 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=csl_en}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=we}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=ca}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=pd}
C {devices/opin.sym} -300 -40 0 1 {name=p5 lab=csl0}
C {devices/opin.sym} -300 0 0 1 {name=p6 lab=csl1}
C {devices/opin.sym} -300 40 0 1 {name=p7 lab=idle}
C {devices/opin.sym} -300 80 0 1 {name=p8 lab=busy}
C {devices/opin.sym} -300 120 0 1 {name=p9 lab=sense_b}
C {devices/iopin.sym} -300 160 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 200 0 1 {name=p11 lab=vss}
