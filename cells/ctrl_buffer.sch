v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-DOWN} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=pd_b}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 lab=pd_b}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MP2 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l9 lab=pd_b}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l11 lab=pdi}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l13 lab=pd_b}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l14 lab=pdi}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l16 lab=vss}
T {pdi gates the decoder, sixteen wordline clamps, the generator, the boost and eight write drivers; none is timed} 1800 -220 0 0 0.2 0.2 {}
T {EQUALIZE, FORCED BY PD} 0 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP3A W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l17 lab=eq}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l19 lab=eq_nor_stack}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -50 0 0 {name=MP3B W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l21 lab=pd}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l22 lab=eq_nor_stack}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l23 lab=eq_nor}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MN3A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l25 lab=eq}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l26 lab=eq_nor}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MN3B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l30 lab=eq_nor}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=MP4 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l33 lab=eq_nor}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l35 lab=eq_mid}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l37 lab=eq_nor}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l38 lab=eq_mid}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -50 0 0 {name=MP5 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l41 lab=eq_mid}
C {devices/lab_pin.sym} 1820 -80 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l43 lab=eqb}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MN5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l45 lab=eq_mid}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l46 lab=eqb}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l48 lab=vss}
T {eqb and eqi each drive sixteen equalize cells, about 80 and 140 fF with their wire} 2700 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP6 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l49 lab=eq_mid}
C {devices/lab_pin.sym} 20 70 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 130 0 1 {name=l51 lab=eq_pre}
C {devices/lab_pin.sym} 20 100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l53 lab=eq_mid}
C {devices/lab_pin.sym} 220 70 0 1 {name=l54 lab=eq_pre}
C {devices/lab_pin.sym} 220 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP7 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l57 lab=eq_pre}
C {devices/lab_pin.sym} 920 70 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 920 130 0 1 {name=l59 lab=eqi}
C {devices/lab_pin.sym} 920 100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MN7 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l61 lab=eq_pre}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l62 lab=eqi}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l64 lab=vss}
T {one stage behind eqb, so the NMOS of the short switches a gate delay after its PMOS partner} 1800 80 0 0 0.2 0.2 {}
T {LATCH ENABLES, HELD OFF BY PD} 0 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MP9A W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 250 0 0 {name=l65 lab=san_en}
C {devices/lab_pin.sym} 20 220 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 1 {name=l67 lab=san_nand}
C {devices/lab_pin.sym} 20 250 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MP9B W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 250 0 0 {name=l69 lab=pd_b}
C {devices/lab_pin.sym} 220 220 0 1 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 220 280 0 1 {name=l71 lab=san_nand}
C {devices/lab_pin.sym} 220 250 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MN9A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 250 0 0 {name=l73 lab=san_en}
C {devices/lab_pin.sym} 420 220 0 1 {name=l74 lab=san_nand}
C {devices/lab_pin.sym} 420 280 0 1 {name=l75 lab=san_nand_stack}
C {devices/lab_pin.sym} 420 250 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MN9B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 250 0 0 {name=l77 lab=pd_b}
C {devices/lab_pin.sym} 620 220 0 1 {name=l78 lab=san_nand_stack}
C {devices/lab_pin.sym} 620 280 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 620 250 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MP10 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 250 0 0 {name=l81 lab=san_nand}
C {devices/lab_pin.sym} 920 220 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 920 280 0 1 {name=l83 lab=san}
C {devices/lab_pin.sym} 920 250 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=MN10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l85 lab=san_nand}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l86 lab=san}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP11A W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 0 {name=l89 lab=sap_en}
C {devices/lab_pin.sym} 20 370 0 1 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l91 lab=sap_nand}
C {devices/lab_pin.sym} 20 400 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MP11B W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 400 0 0 {name=l93 lab=pd_b}
C {devices/lab_pin.sym} 220 370 0 1 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l95 lab=sap_nand}
C {devices/lab_pin.sym} 220 400 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN11A W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l97 lab=sap_en}
C {devices/lab_pin.sym} 420 370 0 1 {name=l98 lab=sap_nand}
C {devices/lab_pin.sym} 420 430 0 1 {name=l99 lab=sap_nand_stack}
C {devices/lab_pin.sym} 420 400 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN11B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 0 {name=l101 lab=pd_b}
C {devices/lab_pin.sym} 620 370 0 1 {name=l102 lab=sap_nand_stack}
C {devices/lab_pin.sym} 620 430 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 620 400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP12 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 400 0 0 {name=l105 lab=sap_nand}
C {devices/lab_pin.sym} 920 370 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 920 430 0 1 {name=l107 lab=sap_mid}
C {devices/lab_pin.sym} 920 400 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=MN12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 400 0 0 {name=l109 lab=sap_nand}
C {devices/lab_pin.sym} 1120 370 0 1 {name=l110 lab=sap_mid}
C {devices/lab_pin.sym} 1120 430 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1120 400 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MP13 W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l113 lab=sap_mid}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l115 lab=sapb}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN13 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l117 lab=sap_mid}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l118 lab=sapb}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l120 lab=vss}
T {PIN BUFFERS} 0 490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MP14A W=2.5 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 550 0 0 {name=l121 lab=wl_en}
C {devices/lab_pin.sym} 20 520 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 20 580 0 1 {name=l123 lab=wl_en_b}
C {devices/lab_pin.sym} 20 550 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 550 0 0 {name=MP14B W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 550 0 0 {name=l125 lab=eq_nor}
C {devices/lab_pin.sym} 220 520 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 220 580 0 1 {name=l127 lab=wl_en_b}
C {devices/lab_pin.sym} 220 550 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MN14A W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 550 0 0 {name=l217 lab=wl_en}
C {devices/lab_pin.sym} 420 520 0 1 {name=l218 lab=wl_en_b}
C {devices/lab_pin.sym} 420 580 0 1 {name=l219 lab=wl_en_stack}
C {devices/lab_pin.sym} 420 550 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MN14B W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 550 0 0 {name=l221 lab=eq_nor}
C {devices/lab_pin.sym} 620 520 0 1 {name=l222 lab=wl_en_stack}
C {devices/lab_pin.sym} 620 580 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 620 550 0 1 {name=l224 lab=vss}
T {wl_en passes only once eq_nor is up, so a wordline never opens on an equalized pair; eq_nor leads eqb by two gates, far less than the 2 ns of the row path} 1800 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 550 0 0 {name=MP15 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 550 0 0 {name=l129 lab=wl_en_b}
C {devices/lab_pin.sym} 920 520 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 920 580 0 1 {name=l131 lab=wli}
C {devices/lab_pin.sym} 920 550 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MN15 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l133 lab=wl_en_b}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l134 lab=wli}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l136 lab=vss}
T {one minimum gate on each pin but wl_en; the second stage drives the line across the macro} 1800 530 0 0 0.2 0.2 {}
T {wl_en's NAND at 2.5 um and its inverter at 6 and 3 um: wli closes the row 0.15 ns sooner at ss, 0 C. MN14B stays at 0.84 um, so eq_nor's load and the equalize release do not move.} 1800 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP16 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l137 lab=wlb_en}
C {devices/lab_pin.sym} 20 670 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l139 lab=wlb_en_b}
C {devices/lab_pin.sym} 20 700 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 700 0 0 {name=l141 lab=wlb_en}
C {devices/lab_pin.sym} 220 670 0 1 {name=l142 lab=wlb_en_b}
C {devices/lab_pin.sym} 220 730 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 220 700 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MP17 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 700 0 0 {name=l145 lab=wlb_en_b}
C {devices/lab_pin.sym} 920 670 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 920 730 0 1 {name=l147 lab=wlbi}
C {devices/lab_pin.sym} 920 700 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=MN17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 700 0 0 {name=l149 lab=wlb_en_b}
C {devices/lab_pin.sym} 1120 670 0 1 {name=l150 lab=wlbi}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=MP18 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 850 0 0 {name=l153 lab=csl_en}
C {devices/lab_pin.sym} 20 820 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l155 lab=csl_en_b}
C {devices/lab_pin.sym} 20 850 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 850 0 0 {name=MN18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 850 0 0 {name=l157 lab=csl_en}
C {devices/lab_pin.sym} 220 820 0 1 {name=l158 lab=csl_en_b}
C {devices/lab_pin.sym} 220 880 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 220 850 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 850 0 0 {name=MP19 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 850 0 0 {name=l161 lab=csl_en_b}
C {devices/lab_pin.sym} 920 820 0 1 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 920 880 0 1 {name=l163 lab=csli}
C {devices/lab_pin.sym} 920 850 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=MN19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 850 0 0 {name=l165 lab=csl_en_b}
C {devices/lab_pin.sym} 1120 820 0 1 {name=l166 lab=csli}
C {devices/lab_pin.sym} 1120 880 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1120 850 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP20 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l169 lab=we}
C {devices/lab_pin.sym} 20 970 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l171 lab=we_b}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l173 lab=we}
C {devices/lab_pin.sym} 220 970 0 1 {name=l174 lab=we_b}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MP21 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l177 lab=we_b}
C {devices/lab_pin.sym} 920 970 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l179 lab=wei}
C {devices/lab_pin.sym} 920 1000 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1000 0 0 {name=MN21 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l181 lab=we_b}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l182 lab=wei}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1120 1000 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=MP22 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l185 lab=ca}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l187 lab=ca_b}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=MN22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l189 lab=ca}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l190 lab=ca_b}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1150 0 0 {name=MP23 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1150 0 0 {name=l193 lab=ca_b}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 920 1180 0 1 {name=l195 lab=cai}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1150 0 0 {name=MN23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1150 0 0 {name=l197 lab=ca_b}
C {devices/lab_pin.sym} 1120 1120 0 1 {name=l198 lab=cai}
C {devices/lab_pin.sym} 1120 1180 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1120 1150 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MP24 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l201 lab=ra0}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l203 lab=ra0_b}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MN24 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l205 lab=ra0}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l206 lab=ra0_b}
C {devices/lab_pin.sym} 220 1330 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 220 1300 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MP25 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l209 lab=ra0_b}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l211 lab=ra0i}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1300 0 0 {name=MN25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1300 0 0 {name=l213 lab=ra0_b}
C {devices/lab_pin.sym} 1120 1270 0 1 {name=l214 lab=ra0i}
C {devices/lab_pin.sym} 1120 1330 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1120 1300 0 1 {name=l216 lab=vss}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=pd}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=eq}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=san_en}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=sap_en}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=wl_en}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=wlb_en}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=csl_en}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=we}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=ca}
C {devices/ipin.sym} -300 160 0 0 {name=p10 lab=ra0}
C {devices/opin.sym} -300 200 0 1 {name=p11 lab=pdi}
C {devices/opin.sym} -300 240 0 1 {name=p12 lab=eqi}
C {devices/opin.sym} -300 280 0 1 {name=p13 lab=eqb}
C {devices/opin.sym} -300 320 0 1 {name=p14 lab=san}
C {devices/opin.sym} -300 360 0 1 {name=p15 lab=sapb}
C {devices/opin.sym} -300 400 0 1 {name=p16 lab=wli}
C {devices/opin.sym} -300 440 0 1 {name=p17 lab=wlbi}
C {devices/opin.sym} -300 480 0 1 {name=p18 lab=csli}
C {devices/opin.sym} -300 520 0 1 {name=p19 lab=wei}
C {devices/opin.sym} -300 560 0 1 {name=p20 lab=cai}
C {devices/opin.sym} -300 600 0 1 {name=p21 lab=ra0i}
C {devices/iopin.sym} -300 640 0 1 {name=p22 lab=vdd}
C {devices/iopin.sym} -300 680 0 1 {name=p23 lab=vss}
