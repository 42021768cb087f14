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
T {SENSE CLOCK AND READ WINDOW} 0 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MP13 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l49 lab=strobe}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l51 lab=clk_b}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1080 0 0 {name=MP14 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l55 lab=clk_b}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l57 lab=strobe}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l58 lab=clk_b}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l59 lab=clk_b_stack0}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1080 0 0 {name=MN16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l62 lab=clk_b_stack0}
C {devices/lab_pin.sym} 920 1110 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP17 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l65 lab=clk_b}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l67 lab=clk}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MN18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l69 lab=clk_b}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l70 lab=clk}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP19 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l75 lab=sense_b}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=MN20 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l77 lab=clk}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l78 lab=sense_b}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l80 lab=vss}
T {strobe is the buffered wlb_en, one half cycle after csl_en; sense_b fires the eight read amplifiers, about 80 fF with its wire} 1600 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP21 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l81 lab=we_b}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l83 lab=window}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=MP22 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l85 lab=clk}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l87 lab=window}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MN23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l89 lab=we_b}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l90 lab=window}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l91 lab=window_stack0}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MN24 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l93 lab=clk}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l94 lab=window_stack0}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MP25 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l97 lab=en}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l99 lab=open_b}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MP26 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l101 lab=window}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l103 lab=open_b}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=MN27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l105 lab=en}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l106 lab=open_b}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l107 lab=open_b_stack0}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MN28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l109 lab=window}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l110 lab=open_b_stack0}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP29 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l113 lab=open_b}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l115 lab=open}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1680 0 0 {name=MN30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l117 lab=open_b}
C {devices/lab_pin.sym} 320 1650 0 1 {name=l118 lab=open}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l120 lab=vss}
T {A read shuts its column switches as the amplifiers fire, so the data lines stop moving. A write keeps them open for the whole csl_en window.} 1600 1760 0 0 0.2 0.2 {}
T {COLUMN SELECT} 0 1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1960 0 0 {name=MP31 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l121 lab=open}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 1990 0 1 {name=l123 lab=csl0_b}
C {devices/lab_pin.sym} 20 1960 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1960 0 0 {name=MP32 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l125 lab=ca_b}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 320 1990 0 1 {name=l127 lab=csl0_b}
C {devices/lab_pin.sym} 320 1960 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1960 0 0 {name=MP33 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1960 0 0 {name=l129 lab=busy}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 620 1990 0 1 {name=l131 lab=csl0_b}
C {devices/lab_pin.sym} 620 1960 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1960 0 0 {name=MN34 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1960 0 0 {name=l133 lab=open}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l134 lab=csl0_b}
C {devices/lab_pin.sym} 920 1990 0 1 {name=l135 lab=csl0_b_stack0}
C {devices/lab_pin.sym} 920 1960 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1960 0 0 {name=MN35 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1960 0 0 {name=l137 lab=ca_b}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l138 lab=csl0_b_stack0}
C {devices/lab_pin.sym} 1220 1990 0 1 {name=l139 lab=csl0_b_stack1}
C {devices/lab_pin.sym} 1220 1960 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1960 0 0 {name=MN36 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1960 0 0 {name=l141 lab=busy}
C {devices/lab_pin.sym} 1520 1930 0 1 {name=l142 lab=csl0_b_stack1}
C {devices/lab_pin.sym} 1520 1990 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1520 1960 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MP37 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l145 lab=csl0_b}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l147 lab=csl0}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2080 0 0 {name=MN38 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l149 lab=csl0_b}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l150 lab=csl0}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MP39 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l153 lab=open}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l155 lab=csl1_b}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MP40 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l157 lab=ca}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l159 lab=csl1_b}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2200 0 0 {name=MP41 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l161 lab=busy}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l163 lab=csl1_b}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MN42 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l165 lab=open}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l166 lab=csl1_b}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l167 lab=csl1_b_stack0}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MN43 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l169 lab=ca}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l170 lab=csl1_b_stack0}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l171 lab=csl1_b_stack1}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2200 0 0 {name=MN44 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2200 0 0 {name=l173 lab=busy}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l174 lab=csl1_b_stack1}
C {devices/lab_pin.sym} 1520 2230 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1520 2200 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2320 0 0 {name=MP45 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2320 0 0 {name=l177 lab=csl1_b}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l179 lab=csl1}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2320 0 0 {name=MN46 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2320 0 0 {name=l181 lab=csl1_b}
C {devices/lab_pin.sym} 320 2290 0 1 {name=l182 lab=csl1}
C {devices/lab_pin.sym} 320 2350 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 320 2320 0 1 {name=l184 lab=vss}
T {Each select drives the switches of one word, eight columns and about 60 fF with its wire, with edges near 100 ps. It waits for busy, so a switch opens only once the equalize is off.} 1600 2400 0 0 0.2 0.2 {}
T {DATA LINE EQUALIZE} 0 2540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MP47 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l185 lab=en}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l187 lab=idle_stack0}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2600 0 0 {name=MP48 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l189 lab=csl0}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l190 lab=idle_stack0}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l191 lab=idle_stack1}
C {devices/lab_pin.sym} 320 2600 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2600 0 0 {name=MP49 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l193 lab=csl1}
C {devices/lab_pin.sym} 620 2570 0 1 {name=l194 lab=idle_stack1}
C {devices/lab_pin.sym} 620 2630 0 1 {name=l195 lab=idle}
C {devices/lab_pin.sym} 620 2600 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2600 0 0 {name=MN50 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l197 lab=en}
C {devices/lab_pin.sym} 920 2570 0 1 {name=l198 lab=idle}
C {devices/lab_pin.sym} 920 2630 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 920 2600 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2600 0 0 {name=MN51 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l201 lab=csl0}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l202 lab=idle}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2600 0 0 {name=MN52 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l205 lab=csl1}
C {devices/lab_pin.sym} 1520 2570 0 1 {name=l206 lab=idle}
C {devices/lab_pin.sym} 1520 2630 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1520 2600 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MP53 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l209 lab=idle}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l211 lab=busy}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2720 0 0 {name=MN54 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2720 0 0 {name=l213 lab=idle}
C {devices/lab_pin.sym} 320 2690 0 1 {name=l214 lab=busy}
C {devices/lab_pin.sym} 320 2750 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 320 2720 0 1 {name=l216 lab=vss}
T {busy rises with en but falls only after both selects, so the equalize never meets an open switch; idle and busy each drive eight pairs, about 50 fF} 1600 2800 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=csl_en}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=we}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=ca}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -300 0 0 1 {name=p6 lab=csl0}
C {devices/opin.sym} -300 40 0 1 {name=p7 lab=csl1}
C {devices/opin.sym} -300 80 0 1 {name=p8 lab=idle}
C {devices/opin.sym} -300 120 0 1 {name=p9 lab=busy}
C {devices/opin.sym} -300 160 0 1 {name=p10 lab=sense_b}
C {devices/iopin.sym} -300 200 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 240 0 1 {name=p12 lab=vss}
