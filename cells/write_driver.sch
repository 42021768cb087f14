v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS is at L 0.2 um. At L 0.15 um the pfet_01v8 leaks about 29 nA per um at ff and 70 C, which alone would break the power-down budget.} 0 -100 0 0 0.25 0.25 {}
T {INPUT INVERTERS} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l297 lab=din}
C {devices/lab_pin.sym} 20 130 0 1 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l299 lab=din_b}
C {devices/lab_pin.sym} 20 160 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l301 lab=din}
C {devices/lab_pin.sym} 320 130 0 1 {name=l302 lab=din_b}
C {devices/lab_pin.sym} 320 190 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 320 160 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP3 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 280 0 0 {name=l305 lab=ra0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 20 310 0 1 {name=l307 lab=ra0_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 280 0 0 {name=l309 lab=ra0}
C {devices/lab_pin.sym} 320 250 0 1 {name=l310 lab=ra0_b}
C {devices/lab_pin.sym} 320 310 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 320 280 0 1 {name=l312 lab=vss}
T {DATA LINE EQUALIZE TO VBLP} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 560 0 0 {name=l313 lab=idle}
C {devices/lab_pin.sym} 20 530 0 1 {name=l314 lab=dl}
C {devices/lab_pin.sym} 20 590 0 1 {name=l315 lab=dlb}
C {devices/lab_pin.sym} 20 560 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MP6 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 560 0 0 {name=l317 lab=busy}
C {devices/lab_pin.sym} 320 530 0 1 {name=l318 lab=dlb}
C {devices/lab_pin.sym} 320 590 0 1 {name=l319 lab=dl}
C {devices/lab_pin.sym} 320 560 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 680 0 0 {name=l321 lab=idle}
C {devices/lab_pin.sym} 20 650 0 1 {name=l322 lab=dl}
C {devices/lab_pin.sym} 20 710 0 1 {name=l323 lab=vblp}
C {devices/lab_pin.sym} 20 680 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=MP8 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 680 0 0 {name=l325 lab=busy}
C {devices/lab_pin.sym} 320 650 0 1 {name=l326 lab=dl}
C {devices/lab_pin.sym} 320 710 0 1 {name=l327 lab=vblp}
C {devices/lab_pin.sym} 320 680 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 680 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 680 0 0 {name=l329 lab=idle}
C {devices/lab_pin.sym} 620 650 0 1 {name=l330 lab=dlb}
C {devices/lab_pin.sym} 620 710 0 1 {name=l331 lab=vblp}
C {devices/lab_pin.sym} 620 680 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 680 0 0 {name=MP10 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 680 0 0 {name=l333 lab=busy}
C {devices/lab_pin.sym} 920 650 0 1 {name=l334 lab=dlb}
C {devices/lab_pin.sym} 920 710 0 1 {name=l335 lab=vblp}
C {devices/lab_pin.sym} 920 680 0 1 {name=l336 lab=vdd}
T {The lines rest at VBLP, so the short returns part of their charge and the ties trim the rest. Precharged to VDD, each read cost a full swing of about 50 fF. The ties are transmission gates because an NMOS alone at mid-rail left the lines 0.1 V low at ss and 0 C.} 1600 760 0 0 0.2 0.2 {}
T {WRITE DATA, BT = DIN XOR RA0} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP11 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 960 0 0 {name=l337 lab=din}
C {devices/lab_pin.sym} 20 930 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 20 990 0 1 {name=l339 lab=btb_pull}
C {devices/lab_pin.sym} 20 960 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 960 0 0 {name=MP12 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 960 0 0 {name=l341 lab=ra0_b}
C {devices/lab_pin.sym} 320 930 0 1 {name=l342 lab=vdd}
C {devices/lab_pin.sym} 320 990 0 1 {name=l343 lab=btb_pull}
C {devices/lab_pin.sym} 320 960 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MP13 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 960 0 0 {name=l345 lab=din_b}
C {devices/lab_pin.sym} 620 930 0 1 {name=l346 lab=btb_pull}
C {devices/lab_pin.sym} 620 990 0 1 {name=l347 lab=btb}
C {devices/lab_pin.sym} 620 960 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 960 0 0 {name=MP14 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 960 0 0 {name=l349 lab=ra0}
C {devices/lab_pin.sym} 920 930 0 1 {name=l350 lab=btb_pull}
C {devices/lab_pin.sym} 920 990 0 1 {name=l351 lab=btb}
C {devices/lab_pin.sym} 920 960 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l353 lab=din}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l354 lab=btb}
C {devices/lab_pin.sym} 1220 990 0 1 {name=l355 lab=btb_ab}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 960 0 0 {name=MN16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 960 0 0 {name=l357 lab=ra0_b}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l358 lab=btb_ab}
C {devices/lab_pin.sym} 1520 990 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 1520 960 0 1 {name=l360 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=MN17 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l361 lab=din_b}
C {devices/lab_pin.sym} 1820 930 0 1 {name=l362 lab=btb}
C {devices/lab_pin.sym} 1820 990 0 1 {name=l363 lab=btb_cd}
C {devices/lab_pin.sym} 1820 960 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=MN18 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 960 0 0 {name=l365 lab=ra0}
C {devices/lab_pin.sym} 2120 930 0 1 {name=l366 lab=btb_cd}
C {devices/lab_pin.sym} 2120 990 0 1 {name=l367 lab=vss}
C {devices/lab_pin.sym} 2120 960 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MP19 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l369 lab=btb}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l371 lab=bt}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l372 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1080 0 0 {name=MN20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l373 lab=btb}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l374 lab=bt}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l375 lab=vss}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP21 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l377 lab=btb}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l378 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l379 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l380 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MP22 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l381 lab=busy}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l382 lab=vdd}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l383 lab=zero_dl_b}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP23 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l385 lab=we}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l386 lab=vdd}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l387 lab=zero_dl_b}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l388 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MN24 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l389 lab=btb}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l390 lab=zero_dl_b}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l391 lab=zero_dl_b_stack0}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l392 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MN25 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l393 lab=busy}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l394 lab=zero_dl_b_stack0}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l395 lab=zero_dl_b_stack1}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l396 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MN26 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l397 lab=we}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=l398 lab=zero_dl_b_stack1}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=l400 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP27 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l401 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l403 lab=zero_dl}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=MN28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l405 lab=zero_dl_b}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l406 lab=zero_dl}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP29 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l409 lab=bt}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l410 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l411 lab=zero_dlb_b}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=MP30 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l413 lab=busy}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l414 lab=vdd}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l415 lab=zero_dlb_b}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=MP31 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1440 0 0 {name=l417 lab=we}
C {devices/lab_pin.sym} 620 1410 0 1 {name=l418 lab=vdd}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l419 lab=zero_dlb_b}
C {devices/lab_pin.sym} 620 1440 0 1 {name=l420 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=MN32 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1440 0 0 {name=l421 lab=bt}
C {devices/lab_pin.sym} 920 1410 0 1 {name=l422 lab=zero_dlb_b}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l423 lab=zero_dlb_b_stack0}
C {devices/lab_pin.sym} 920 1440 0 1 {name=l424 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MN33 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l425 lab=busy}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l426 lab=zero_dlb_b_stack0}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l427 lab=zero_dlb_b_stack1}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l428 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1440 0 0 {name=MN34 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1440 0 0 {name=l429 lab=we}
C {devices/lab_pin.sym} 1520 1410 0 1 {name=l430 lab=zero_dlb_b_stack1}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l431 lab=vss}
C {devices/lab_pin.sym} 1520 1440 0 1 {name=l432 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MP35 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l433 lab=zero_dlb_b}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l434 lab=vdd}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l435 lab=zero_dlb}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l436 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MN36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l437 lab=zero_dlb_b}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l438 lab=zero_dlb}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l439 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l440 lab=vss}
T {busy spans the whole csl_en window, so the drive is on for as long as a write holds its switch open} 1600 1640 0 0 0.2 0.2 {}
T {WRITE DRIVE} 0 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1840 0 0 {name=MP37 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l441 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l442 lab=vdd}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l443 lab=dlb}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l444 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1840 0 0 {name=MP38 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l445 lab=zero_dlb_b}
C {devices/lab_pin.sym} 320 1810 0 1 {name=l446 lab=vdd}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l447 lab=dl}
C {devices/lab_pin.sym} 320 1840 0 1 {name=l448 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1840 0 0 {name=MN39 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1840 0 0 {name=l449 lab=zero_dl}
C {devices/lab_pin.sym} 620 1810 0 1 {name=l450 lab=dl}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l451 lab=vss}
C {devices/lab_pin.sym} 620 1840 0 1 {name=l452 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1840 0 0 {name=MN40 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1840 0 0 {name=l453 lab=zero_dlb}
C {devices/lab_pin.sym} 920 1810 0 1 {name=l454 lab=dlb}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l455 lab=vss}
C {devices/lab_pin.sym} 920 1840 0 1 {name=l456 lab=vss}
T {4 um, so the 1.5 um column switch sets the write current; 2 um holds the other line at vdd and lifts the low bitline through its switch} 1600 1920 0 0 0.2 0.2 {}
T {READ AMPLIFIER} 0 2060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2120 0 0 {name=MP41 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l457 lab=sense_b}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l458 lab=vdd}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l459 lab=sense_tail}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l460 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2120 0 0 {name=MP42 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2120 0 0 {name=l461 lab=dl}
C {devices/lab_pin.sym} 320 2090 0 1 {name=l462 lab=sense_tail}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l463 lab=sense_x}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l464 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2120 0 0 {name=MP43 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2120 0 0 {name=l465 lab=dlb}
C {devices/lab_pin.sym} 620 2090 0 1 {name=l466 lab=sense_tail}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l467 lab=sense_y}
C {devices/lab_pin.sym} 620 2120 0 1 {name=l468 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MP44 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l469 lab=out}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l470 lab=sense_x}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l471 lab=out_b}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l472 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2240 0 0 {name=MP45 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l473 lab=out_b}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l474 lab=sense_y}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l475 lab=out}
C {devices/lab_pin.sym} 320 2240 0 1 {name=l476 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 2240 0 0 {name=MN46 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2240 0 0 {name=l477 lab=out}
C {devices/lab_pin.sym} 620 2210 0 1 {name=l478 lab=out_b}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l479 lab=vss}
C {devices/lab_pin.sym} 620 2240 0 1 {name=l480 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2240 0 0 {name=MN47 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l481 lab=out_b}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l482 lab=out}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l483 lab=vss}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l484 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2360 0 0 {name=MN48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l485 lab=sense_b}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l486 lab=out_b}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l487 lab=vss}
C {devices/lab_pin.sym} 20 2360 0 1 {name=l488 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2360 0 0 {name=MN49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2360 0 0 {name=l489 lab=sense_b}
C {devices/lab_pin.sym} 320 2330 0 1 {name=l490 lab=out}
C {devices/lab_pin.sym} 320 2390 0 1 {name=l491 lab=vss}
C {devices/lab_pin.sym} 320 2360 0 1 {name=l492 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2360 0 0 {name=MN50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2360 0 0 {name=l493 lab=sense_b}
C {devices/lab_pin.sym} 620 2330 0 1 {name=l494 lab=sense_x}
C {devices/lab_pin.sym} 620 2390 0 1 {name=l495 lab=vss}
C {devices/lab_pin.sym} 620 2360 0 1 {name=l496 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2360 0 0 {name=MN51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2360 0 0 {name=l497 lab=sense_b}
C {devices/lab_pin.sym} 920 2330 0 1 {name=l498 lab=sense_y}
C {devices/lab_pin.sym} 920 2390 0 1 {name=l499 lab=vss}
C {devices/lab_pin.sym} 920 2360 0 1 {name=l500 lab=vss}
T {Clocked latch with its inputs on PMOS gates, so the data lines see no kickback. The column switch passes a high line only to about VDD less an NMOS threshold, so the lines sit between 0 and 0.8 V at ss and 0 C, where NMOS inputs barely conduct.} 1600 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=MP52 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2480 0 0 {name=l501 lab=out}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l502 lab=vdd}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l503 lab=out_n}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l504 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2480 0 0 {name=MN53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2480 0 0 {name=l505 lab=out}
C {devices/lab_pin.sym} 320 2450 0 1 {name=l506 lab=out_n}
C {devices/lab_pin.sym} 320 2510 0 1 {name=l507 lab=vss}
C {devices/lab_pin.sym} 320 2480 0 1 {name=l508 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MP54 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l509 lab=out_n}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l510 lab=vdd}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l511 lab=bl_high}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l512 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MN55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l513 lab=out_n}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l514 lab=bl_high}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l515 lab=vss}
C {devices/lab_pin.sym} 320 2600 0 1 {name=l516 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2720 0 0 {name=MP56 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2720 0 0 {name=l517 lab=out_b}
C {devices/lab_pin.sym} 20 2690 0 1 {name=l518 lab=vdd}
C {devices/lab_pin.sym} 20 2750 0 1 {name=l519 lab=out_b_n}
C {devices/lab_pin.sym} 20 2720 0 1 {name=l520 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2720 0 0 {name=MN57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2720 0 0 {name=l521 lab=out_b}
C {devices/lab_pin.sym} 320 2690 0 1 {name=l522 lab=out_b_n}
C {devices/lab_pin.sym} 320 2750 0 1 {name=l523 lab=vss}
C {devices/lab_pin.sym} 320 2720 0 1 {name=l524 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2840 0 0 {name=MP58 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2840 0 0 {name=l525 lab=out_b_n}
C {devices/lab_pin.sym} 20 2810 0 1 {name=l526 lab=vdd}
C {devices/lab_pin.sym} 20 2870 0 1 {name=l527 lab=blb_high}
C {devices/lab_pin.sym} 20 2840 0 1 {name=l528 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2840 0 0 {name=MN59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2840 0 0 {name=l529 lab=out_b_n}
C {devices/lab_pin.sym} 320 2810 0 1 {name=l530 lab=blb_high}
C {devices/lab_pin.sym} 320 2870 0 1 {name=l531 lab=vss}
C {devices/lab_pin.sym} 320 2840 0 1 {name=l532 lab=vss}
T {out rises when dl is above dlb, that is when the pair left BL high; both outputs rest low} 1600 2920 0 0 0.2 0.2 {}
T {DOUT DRIVE} 0 3060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MP60 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l533 lab=bl_high}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l534 lab=vdd}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l535 lab=set_b_pull}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l536 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3120 0 0 {name=MP61 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3120 0 0 {name=l537 lab=ra0_b}
C {devices/lab_pin.sym} 320 3090 0 1 {name=l538 lab=vdd}
C {devices/lab_pin.sym} 320 3150 0 1 {name=l539 lab=set_b_pull}
C {devices/lab_pin.sym} 320 3120 0 1 {name=l540 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3120 0 0 {name=MP62 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3120 0 0 {name=l541 lab=blb_high}
C {devices/lab_pin.sym} 620 3090 0 1 {name=l542 lab=set_b_pull}
C {devices/lab_pin.sym} 620 3150 0 1 {name=l543 lab=set_b}
C {devices/lab_pin.sym} 620 3120 0 1 {name=l544 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 3120 0 0 {name=MP63 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3120 0 0 {name=l545 lab=ra0}
C {devices/lab_pin.sym} 920 3090 0 1 {name=l546 lab=set_b_pull}
C {devices/lab_pin.sym} 920 3150 0 1 {name=l547 lab=set_b}
C {devices/lab_pin.sym} 920 3120 0 1 {name=l548 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3120 0 0 {name=MN64 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3120 0 0 {name=l549 lab=bl_high}
C {devices/lab_pin.sym} 1220 3090 0 1 {name=l550 lab=set_b}
C {devices/lab_pin.sym} 1220 3150 0 1 {name=l551 lab=set_b_ab}
C {devices/lab_pin.sym} 1220 3120 0 1 {name=l552 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3120 0 0 {name=MN65 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3120 0 0 {name=l553 lab=ra0_b}
C {devices/lab_pin.sym} 1520 3090 0 1 {name=l554 lab=set_b_ab}
C {devices/lab_pin.sym} 1520 3150 0 1 {name=l555 lab=vss}
C {devices/lab_pin.sym} 1520 3120 0 1 {name=l556 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3120 0 0 {name=MN66 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 3120 0 0 {name=l557 lab=blb_high}
C {devices/lab_pin.sym} 1820 3090 0 1 {name=l558 lab=set_b}
C {devices/lab_pin.sym} 1820 3150 0 1 {name=l559 lab=set_b_cd}
C {devices/lab_pin.sym} 1820 3120 0 1 {name=l560 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3120 0 0 {name=MN67 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 3120 0 0 {name=l561 lab=ra0}
C {devices/lab_pin.sym} 2120 3090 0 1 {name=l562 lab=set_b_cd}
C {devices/lab_pin.sym} 2120 3150 0 1 {name=l563 lab=vss}
C {devices/lab_pin.sym} 2120 3120 0 1 {name=l564 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3240 0 0 {name=MP68 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3240 0 0 {name=l565 lab=bl_high}
C {devices/lab_pin.sym} 20 3210 0 1 {name=l566 lab=vdd}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l567 lab=reset_b_pull}
C {devices/lab_pin.sym} 20 3240 0 1 {name=l568 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3240 0 0 {name=MP69 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3240 0 0 {name=l569 lab=ra0}
C {devices/lab_pin.sym} 320 3210 0 1 {name=l570 lab=vdd}
C {devices/lab_pin.sym} 320 3270 0 1 {name=l571 lab=reset_b_pull}
C {devices/lab_pin.sym} 320 3240 0 1 {name=l572 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 3240 0 0 {name=MP70 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3240 0 0 {name=l573 lab=blb_high}
C {devices/lab_pin.sym} 620 3210 0 1 {name=l574 lab=reset_b_pull}
C {devices/lab_pin.sym} 620 3270 0 1 {name=l575 lab=reset_b}
C {devices/lab_pin.sym} 620 3240 0 1 {name=l576 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 3240 0 0 {name=MP71 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3240 0 0 {name=l577 lab=ra0_b}
C {devices/lab_pin.sym} 920 3210 0 1 {name=l578 lab=reset_b_pull}
C {devices/lab_pin.sym} 920 3270 0 1 {name=l579 lab=reset_b}
C {devices/lab_pin.sym} 920 3240 0 1 {name=l580 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3240 0 0 {name=MN72 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3240 0 0 {name=l581 lab=bl_high}
C {devices/lab_pin.sym} 1220 3210 0 1 {name=l582 lab=reset_b}
C {devices/lab_pin.sym} 1220 3270 0 1 {name=l583 lab=reset_b_ab}
C {devices/lab_pin.sym} 1220 3240 0 1 {name=l584 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3240 0 0 {name=MN73 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 3240 0 0 {name=l585 lab=ra0}
C {devices/lab_pin.sym} 1520 3210 0 1 {name=l586 lab=reset_b_ab}
C {devices/lab_pin.sym} 1520 3270 0 1 {name=l587 lab=vss}
C {devices/lab_pin.sym} 1520 3240 0 1 {name=l588 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3240 0 0 {name=MN74 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 3240 0 0 {name=l589 lab=blb_high}
C {devices/lab_pin.sym} 1820 3210 0 1 {name=l590 lab=reset_b}
C {devices/lab_pin.sym} 1820 3270 0 1 {name=l591 lab=reset_b_cd}
C {devices/lab_pin.sym} 1820 3240 0 1 {name=l592 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3240 0 0 {name=MN75 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 3240 0 0 {name=l593 lab=ra0_b}
C {devices/lab_pin.sym} 2120 3210 0 1 {name=l594 lab=reset_b_cd}
C {devices/lab_pin.sym} 2120 3270 0 1 {name=l595 lab=vss}
C {devices/lab_pin.sym} 2120 3240 0 1 {name=l596 lab=vss}
T {an odd row keeps its cell on BLB, so a high BLB reads as a 1 there} 1600 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3360 0 0 {name=MP76 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3360 0 0 {name=l700 lab=reset_b}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l701 lab=vdd}
C {devices/lab_pin.sym} 20 3390 0 1 {name=l702 lab=reset}
C {devices/lab_pin.sym} 20 3360 0 1 {name=l703 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3360 0 0 {name=MN77 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3360 0 0 {name=l704 lab=reset_b}
C {devices/lab_pin.sym} 320 3330 0 1 {name=l705 lab=reset}
C {devices/lab_pin.sym} 320 3390 0 1 {name=l706 lab=vss}
C {devices/lab_pin.sym} 320 3360 0 1 {name=l707 lab=vss}
T {4 um: dout rises one gate after set_b, at ss and 0 C about 0.26 ns sooner than through a NAND latch and an inverter} 1600 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3480 0 0 {name=MP78 W=4 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3480 0 0 {name=l708 lab=set_b}
C {devices/lab_pin.sym} 20 3450 0 1 {name=l709 lab=vdd}
C {devices/lab_pin.sym} 20 3510 0 1 {name=l710 lab=dout}
C {devices/lab_pin.sym} 20 3480 0 1 {name=l711 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3480 0 0 {name=MN79 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3480 0 0 {name=l712 lab=reset}
C {devices/lab_pin.sym} 320 3450 0 1 {name=l713 lab=dout}
C {devices/lab_pin.sym} 320 3510 0 1 {name=l714 lab=vss}
C {devices/lab_pin.sym} 320 3480 0 1 {name=l715 lab=vss}
T {KEEPER} 0 3560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MP80 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l716 lab=dout}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l717 lab=vdd}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l718 lab=dout_b}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l719 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3600 0 0 {name=MN81 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l720 lab=dout}
C {devices/lab_pin.sym} 320 3570 0 1 {name=l721 lab=dout_b}
C {devices/lab_pin.sym} 320 3630 0 1 {name=l722 lab=vss}
C {devices/lab_pin.sym} 320 3600 0 1 {name=l723 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=MP82 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l724 lab=dout_b}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l725 lab=vdd}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l726 lab=dout}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l727 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 3600 0 0 {name=MN83 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3600 0 0 {name=l728 lab=dout_b}
C {devices/lab_pin.sym} 920 3570 0 1 {name=l729 lab=dout}
C {devices/lab_pin.sym} 920 3630 0 1 {name=l730 lab=vss}
C {devices/lab_pin.sym} 920 3600 0 1 {name=l731 lab=vss}
T {L 1 um, so either drive overrides the keeper at once; it only holds dout between reads} 1600 3640 0 0 0.2 0.2 {}
T {set_b and reset_b rest high while the amplifier is precharged, so both drives are off and the keeper holds dout through the rest of the access and through power-down; dout drives 20 fF of route and the next gate} 1600 3720 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=din}
C {devices/opin.sym} -300 -160 0 1 {name=p2 lab=dout}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=dl}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=dlb}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=we}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=ra0}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=idle}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=busy}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=sense_b}
C {devices/iopin.sym} -300 160 0 1 {name=p10 lab=vblp}
C {devices/iopin.sym} -300 200 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 240 0 1 {name=p12 lab=vss}
