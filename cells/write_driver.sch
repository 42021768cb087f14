v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every PMOS is at L 0.2 um. At L 0.15 um the pfet_01v8 leaks about 29 nA per um at ff and 70 C, which alone would break the power-down budget.} 0 -100 0 0 0.25 0.25 {}
T {INPUT INVERTERS} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 160 0 0 {name=l209 lab=din}
C {devices/lab_pin.sym} 20 130 0 1 {name=l210 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l211 lab=din_b}
C {devices/lab_pin.sym} 20 160 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 160 0 0 {name=l213 lab=din}
C {devices/lab_pin.sym} 320 130 0 1 {name=l214 lab=din_b}
C {devices/lab_pin.sym} 320 190 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 320 160 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 280 0 0 {name=MP3 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 280 0 0 {name=l217 lab=ra0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 20 310 0 1 {name=l219 lab=ra0_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 280 0 0 {name=l221 lab=ra0}
C {devices/lab_pin.sym} 320 250 0 1 {name=l222 lab=ra0_b}
C {devices/lab_pin.sym} 320 310 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 320 280 0 1 {name=l224 lab=vss}
T {DATA LINE EQUALIZE TO VBLP} 0 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 560 0 0 {name=l225 lab=idle}
C {devices/lab_pin.sym} 20 530 0 1 {name=l226 lab=dl}
C {devices/lab_pin.sym} 20 590 0 1 {name=l227 lab=dlb}
C {devices/lab_pin.sym} 20 560 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 560 0 0 {name=MP6 W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 560 0 0 {name=l229 lab=busy}
C {devices/lab_pin.sym} 320 530 0 1 {name=l230 lab=dlb}
C {devices/lab_pin.sym} 320 590 0 1 {name=l231 lab=dl}
C {devices/lab_pin.sym} 320 560 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 560 0 0 {name=l233 lab=idle}
C {devices/lab_pin.sym} 620 530 0 1 {name=l234 lab=dl}
C {devices/lab_pin.sym} 620 590 0 1 {name=l235 lab=vblp}
C {devices/lab_pin.sym} 620 560 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 560 0 0 {name=l237 lab=idle}
C {devices/lab_pin.sym} 920 530 0 1 {name=l238 lab=dlb}
C {devices/lab_pin.sym} 920 590 0 1 {name=l239 lab=vblp}
C {devices/lab_pin.sym} 920 560 0 1 {name=l240 lab=vss}
T {The lines rest at VBLP and split around it, so the short returns most of their charge and the ties only trim it. Precharged to VDD, each read cost a full swing of about 50 fF.} 1600 640 0 0 0.2 0.2 {}
T {WRITE DATA, BT = DIN XOR RA0} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MP9 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 840 0 0 {name=l241 lab=din}
C {devices/lab_pin.sym} 20 810 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 20 870 0 1 {name=l243 lab=btb_pull}
C {devices/lab_pin.sym} 20 840 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 840 0 0 {name=MP10 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 840 0 0 {name=l245 lab=ra0_b}
C {devices/lab_pin.sym} 320 810 0 1 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 320 870 0 1 {name=l247 lab=btb_pull}
C {devices/lab_pin.sym} 320 840 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 840 0 0 {name=MP11 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 840 0 0 {name=l249 lab=din_b}
C {devices/lab_pin.sym} 620 810 0 1 {name=l250 lab=btb_pull}
C {devices/lab_pin.sym} 620 870 0 1 {name=l251 lab=btb}
C {devices/lab_pin.sym} 620 840 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 840 0 0 {name=MP12 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 840 0 0 {name=l253 lab=ra0}
C {devices/lab_pin.sym} 920 810 0 1 {name=l254 lab=btb_pull}
C {devices/lab_pin.sym} 920 870 0 1 {name=l255 lab=btb}
C {devices/lab_pin.sym} 920 840 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=MN13 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l257 lab=din}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l258 lab=btb}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l259 lab=btb_ab}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 840 0 0 {name=MN14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 840 0 0 {name=l261 lab=ra0_b}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l262 lab=btb_ab}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1520 840 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 840 0 0 {name=MN15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 840 0 0 {name=l265 lab=din_b}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l266 lab=btb}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l267 lab=btb_cd}
C {devices/lab_pin.sym} 1820 840 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 840 0 0 {name=MN16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 840 0 0 {name=l269 lab=ra0}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l270 lab=btb_cd}
C {devices/lab_pin.sym} 2120 870 0 1 {name=l271 lab=vss}
C {devices/lab_pin.sym} 2120 840 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP17 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 960 0 0 {name=l273 lab=btb}
C {devices/lab_pin.sym} 20 930 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 20 990 0 1 {name=l275 lab=bt}
C {devices/lab_pin.sym} 20 960 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=MN18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 960 0 0 {name=l277 lab=btb}
C {devices/lab_pin.sym} 320 930 0 1 {name=l278 lab=bt}
C {devices/lab_pin.sym} 320 990 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 320 960 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=MP19 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1080 0 0 {name=l281 lab=btb}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 20 1110 0 1 {name=l283 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1080 0 0 {name=MP20 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l285 lab=busy}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l287 lab=zero_dl_b}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1080 0 0 {name=MP21 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1080 0 0 {name=l289 lab=we}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l290 lab=vdd}
C {devices/lab_pin.sym} 620 1110 0 1 {name=l291 lab=zero_dl_b}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1080 0 0 {name=MN22 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1080 0 0 {name=l293 lab=btb}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l294 lab=zero_dl_b}
C {devices/lab_pin.sym} 920 1110 0 1 {name=l295 lab=zero_dl_b_stack0}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1080 0 0 {name=MN23 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1080 0 0 {name=l297 lab=busy}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l298 lab=zero_dl_b_stack0}
C {devices/lab_pin.sym} 1220 1110 0 1 {name=l299 lab=zero_dl_b_stack1}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1080 0 0 {name=MN24 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1080 0 0 {name=l301 lab=we}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l302 lab=zero_dl_b_stack1}
C {devices/lab_pin.sym} 1520 1110 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP25 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l305 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l307 lab=zero_dl}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MN26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l309 lab=zero_dl_b}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l310 lab=zero_dl}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MP27 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l313 lab=bt}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l314 lab=vdd}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l315 lab=zero_dlb_b}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=MP28 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l317 lab=busy}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l319 lab=zero_dlb_b}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1320 0 0 {name=MP29 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l321 lab=we}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l323 lab=zero_dlb_b}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1320 0 0 {name=MN30 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l325 lab=bt}
C {devices/lab_pin.sym} 920 1290 0 1 {name=l326 lab=zero_dlb_b}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l327 lab=zero_dlb_b_stack0}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1320 0 0 {name=MN31 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l329 lab=busy}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l330 lab=zero_dlb_b_stack0}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l331 lab=zero_dlb_b_stack1}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1320 0 0 {name=MN32 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l333 lab=we}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l334 lab=zero_dlb_b_stack1}
C {devices/lab_pin.sym} 1520 1350 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 1520 1320 0 1 {name=l336 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP33 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l337 lab=zero_dlb_b}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l339 lab=zero_dlb}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l340 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=MN34 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l341 lab=zero_dlb_b}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l342 lab=zero_dlb}
C {devices/lab_pin.sym} 320 1470 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 320 1440 0 1 {name=l344 lab=vss}
T {busy spans the whole csl_en window, so the drive is on for as long as a write holds its switch open} 1600 1520 0 0 0.2 0.2 {}
T {WRITE DRIVE} 0 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1720 0 0 {name=MP35 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1720 0 0 {name=l345 lab=zero_dl_b}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l346 lab=vdd}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l347 lab=dlb}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1720 0 0 {name=MP36 W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1720 0 0 {name=l349 lab=zero_dlb_b}
C {devices/lab_pin.sym} 320 1690 0 1 {name=l350 lab=vdd}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l351 lab=dl}
C {devices/lab_pin.sym} 320 1720 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1720 0 0 {name=MN37 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1720 0 0 {name=l353 lab=zero_dl}
C {devices/lab_pin.sym} 620 1690 0 1 {name=l354 lab=dl}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l355 lab=vss}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1720 0 0 {name=MN38 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1720 0 0 {name=l357 lab=zero_dlb}
C {devices/lab_pin.sym} 920 1690 0 1 {name=l358 lab=dlb}
C {devices/lab_pin.sym} 920 1750 0 1 {name=l359 lab=vss}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l360 lab=vss}
T {4 um, so the 1.5 um column switch sets the write current; 2 um holds the other line at vdd and lifts the low bitline through its switch} 1600 1800 0 0 0.2 0.2 {}
T {READ AMPLIFIER} 0 1940 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MN39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l361 lab=clk}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l362 lab=sense_tail}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l363 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=MN40 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l365 lab=dl}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l366 lab=sense_x}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l367 lab=sense_tail}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MN41 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l369 lab=dlb}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l370 lab=sense_y}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l371 lab=sense_tail}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l372 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MN42 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l373 lab=out}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l374 lab=out_b}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l375 lab=sense_x}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2120 0 0 {name=MN43 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2120 0 0 {name=l377 lab=out_b}
C {devices/lab_pin.sym} 320 2090 0 1 {name=l378 lab=out}
C {devices/lab_pin.sym} 320 2150 0 1 {name=l379 lab=sense_y}
C {devices/lab_pin.sym} 320 2120 0 1 {name=l380 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2120 0 0 {name=MP44 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2120 0 0 {name=l381 lab=out}
C {devices/lab_pin.sym} 620 2090 0 1 {name=l382 lab=vdd}
C {devices/lab_pin.sym} 620 2150 0 1 {name=l383 lab=out_b}
C {devices/lab_pin.sym} 620 2120 0 1 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2120 0 0 {name=MP45 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2120 0 0 {name=l385 lab=out_b}
C {devices/lab_pin.sym} 920 2090 0 1 {name=l386 lab=vdd}
C {devices/lab_pin.sym} 920 2150 0 1 {name=l387 lab=out}
C {devices/lab_pin.sym} 920 2120 0 1 {name=l388 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2240 0 0 {name=MP46 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l389 lab=clk}
C {devices/lab_pin.sym} 20 2210 0 1 {name=l390 lab=vdd}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l391 lab=out_b}
C {devices/lab_pin.sym} 20 2240 0 1 {name=l392 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2240 0 0 {name=MP47 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l393 lab=clk}
C {devices/lab_pin.sym} 320 2210 0 1 {name=l394 lab=vdd}
C {devices/lab_pin.sym} 320 2270 0 1 {name=l395 lab=out}
C {devices/lab_pin.sym} 320 2240 0 1 {name=l396 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2240 0 0 {name=MP48 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2240 0 0 {name=l397 lab=clk}
C {devices/lab_pin.sym} 620 2210 0 1 {name=l398 lab=vdd}
C {devices/lab_pin.sym} 620 2270 0 1 {name=l399 lab=sense_x}
C {devices/lab_pin.sym} 620 2240 0 1 {name=l400 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2240 0 0 {name=MP49 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2240 0 0 {name=l401 lab=clk}
C {devices/lab_pin.sym} 920 2210 0 1 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 920 2270 0 1 {name=l403 lab=sense_y}
C {devices/lab_pin.sym} 920 2240 0 1 {name=l404 lab=vdd}
T {Clocked latch with its inputs on gates, so the data lines see no kickback. The lines split by several hundred mV around VBLP before it fires, against an offset of a few mV.} 1600 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2360 0 0 {name=MP50 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2360 0 0 {name=l405 lab=out_b}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l407 lab=bl_high}
C {devices/lab_pin.sym} 20 2360 0 1 {name=l408 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2360 0 0 {name=MN51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2360 0 0 {name=l409 lab=out_b}
C {devices/lab_pin.sym} 320 2330 0 1 {name=l410 lab=bl_high}
C {devices/lab_pin.sym} 320 2390 0 1 {name=l411 lab=vss}
C {devices/lab_pin.sym} 320 2360 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2480 0 0 {name=MP52 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2480 0 0 {name=l413 lab=out}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l414 lab=vdd}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l415 lab=blb_high}
C {devices/lab_pin.sym} 20 2480 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 2480 0 0 {name=MN53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2480 0 0 {name=l417 lab=out}
C {devices/lab_pin.sym} 320 2450 0 1 {name=l418 lab=blb_high}
C {devices/lab_pin.sym} 320 2510 0 1 {name=l419 lab=vss}
C {devices/lab_pin.sym} 320 2480 0 1 {name=l420 lab=vss}
T {out_b falls when dl is above dlb, that is when the pair left BL high} 1600 2560 0 0 0.2 0.2 {}
T {DOUT LATCH} 0 2700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2760 0 0 {name=MP54 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2760 0 0 {name=l421 lab=bl_high}
C {devices/lab_pin.sym} 20 2730 0 1 {name=l422 lab=vdd}
C {devices/lab_pin.sym} 20 2790 0 1 {name=l423 lab=set_b_pull}
C {devices/lab_pin.sym} 20 2760 0 1 {name=l424 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2760 0 0 {name=MP55 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2760 0 0 {name=l425 lab=ra0_b}
C {devices/lab_pin.sym} 320 2730 0 1 {name=l426 lab=vdd}
C {devices/lab_pin.sym} 320 2790 0 1 {name=l427 lab=set_b_pull}
C {devices/lab_pin.sym} 320 2760 0 1 {name=l428 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2760 0 0 {name=MP56 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2760 0 0 {name=l429 lab=blb_high}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l430 lab=set_b_pull}
C {devices/lab_pin.sym} 620 2790 0 1 {name=l431 lab=set_b}
C {devices/lab_pin.sym} 620 2760 0 1 {name=l432 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2760 0 0 {name=MP57 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2760 0 0 {name=l433 lab=ra0}
C {devices/lab_pin.sym} 920 2730 0 1 {name=l434 lab=set_b_pull}
C {devices/lab_pin.sym} 920 2790 0 1 {name=l435 lab=set_b}
C {devices/lab_pin.sym} 920 2760 0 1 {name=l436 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2760 0 0 {name=MN58 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2760 0 0 {name=l437 lab=bl_high}
C {devices/lab_pin.sym} 1220 2730 0 1 {name=l438 lab=set_b}
C {devices/lab_pin.sym} 1220 2790 0 1 {name=l439 lab=set_b_ab}
C {devices/lab_pin.sym} 1220 2760 0 1 {name=l440 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2760 0 0 {name=MN59 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2760 0 0 {name=l441 lab=ra0_b}
C {devices/lab_pin.sym} 1520 2730 0 1 {name=l442 lab=set_b_ab}
C {devices/lab_pin.sym} 1520 2790 0 1 {name=l443 lab=vss}
C {devices/lab_pin.sym} 1520 2760 0 1 {name=l444 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2760 0 0 {name=MN60 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2760 0 0 {name=l445 lab=blb_high}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l446 lab=set_b}
C {devices/lab_pin.sym} 1820 2790 0 1 {name=l447 lab=set_b_cd}
C {devices/lab_pin.sym} 1820 2760 0 1 {name=l448 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2760 0 0 {name=MN61 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 2760 0 0 {name=l449 lab=ra0}
C {devices/lab_pin.sym} 2120 2730 0 1 {name=l450 lab=set_b_cd}
C {devices/lab_pin.sym} 2120 2790 0 1 {name=l451 lab=vss}
C {devices/lab_pin.sym} 2120 2760 0 1 {name=l452 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2880 0 0 {name=MP62 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l453 lab=bl_high}
C {devices/lab_pin.sym} 20 2850 0 1 {name=l454 lab=vdd}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l455 lab=reset_b_pull}
C {devices/lab_pin.sym} 20 2880 0 1 {name=l456 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2880 0 0 {name=MP63 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l457 lab=ra0}
C {devices/lab_pin.sym} 320 2850 0 1 {name=l458 lab=vdd}
C {devices/lab_pin.sym} 320 2910 0 1 {name=l459 lab=reset_b_pull}
C {devices/lab_pin.sym} 320 2880 0 1 {name=l460 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 2880 0 0 {name=MP64 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 2880 0 0 {name=l461 lab=blb_high}
C {devices/lab_pin.sym} 620 2850 0 1 {name=l462 lab=reset_b_pull}
C {devices/lab_pin.sym} 620 2910 0 1 {name=l463 lab=reset_b}
C {devices/lab_pin.sym} 620 2880 0 1 {name=l464 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2880 0 0 {name=MP65 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 2880 0 0 {name=l465 lab=ra0_b}
C {devices/lab_pin.sym} 920 2850 0 1 {name=l466 lab=reset_b_pull}
C {devices/lab_pin.sym} 920 2910 0 1 {name=l467 lab=reset_b}
C {devices/lab_pin.sym} 920 2880 0 1 {name=l468 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2880 0 0 {name=MN66 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2880 0 0 {name=l469 lab=bl_high}
C {devices/lab_pin.sym} 1220 2850 0 1 {name=l470 lab=reset_b}
C {devices/lab_pin.sym} 1220 2910 0 1 {name=l471 lab=reset_b_ab}
C {devices/lab_pin.sym} 1220 2880 0 1 {name=l472 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2880 0 0 {name=MN67 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2880 0 0 {name=l473 lab=ra0}
C {devices/lab_pin.sym} 1520 2850 0 1 {name=l474 lab=reset_b_ab}
C {devices/lab_pin.sym} 1520 2910 0 1 {name=l475 lab=vss}
C {devices/lab_pin.sym} 1520 2880 0 1 {name=l476 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2880 0 0 {name=MN68 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2880 0 0 {name=l477 lab=blb_high}
C {devices/lab_pin.sym} 1820 2850 0 1 {name=l478 lab=reset_b}
C {devices/lab_pin.sym} 1820 2910 0 1 {name=l479 lab=reset_b_cd}
C {devices/lab_pin.sym} 1820 2880 0 1 {name=l480 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2880 0 0 {name=MN69 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 2880 0 0 {name=l481 lab=ra0_b}
C {devices/lab_pin.sym} 2120 2850 0 1 {name=l482 lab=reset_b_cd}
C {devices/lab_pin.sym} 2120 2910 0 1 {name=l483 lab=vss}
C {devices/lab_pin.sym} 2120 2880 0 1 {name=l484 lab=vss}
T {an odd row keeps its cell on BLB, so a high BLB reads as a 1 there} 1600 2960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MP70 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l485 lab=set_b}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l486 lab=vdd}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l487 lab=q}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l488 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3000 0 0 {name=MP71 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l489 lab=q_b}
C {devices/lab_pin.sym} 320 2970 0 1 {name=l490 lab=vdd}
C {devices/lab_pin.sym} 320 3030 0 1 {name=l491 lab=q}
C {devices/lab_pin.sym} 320 3000 0 1 {name=l492 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3000 0 0 {name=MN72 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3000 0 0 {name=l493 lab=set_b}
C {devices/lab_pin.sym} 620 2970 0 1 {name=l494 lab=q}
C {devices/lab_pin.sym} 620 3030 0 1 {name=l495 lab=q_stack0}
C {devices/lab_pin.sym} 620 3000 0 1 {name=l496 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3000 0 0 {name=MN73 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l497 lab=q_b}
C {devices/lab_pin.sym} 920 2970 0 1 {name=l498 lab=q_stack0}
C {devices/lab_pin.sym} 920 3030 0 1 {name=l499 lab=vss}
C {devices/lab_pin.sym} 920 3000 0 1 {name=l500 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MP74 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l501 lab=reset_b}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l502 lab=vdd}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l503 lab=q_b}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l504 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 3120 0 0 {name=MP75 W=0.84 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3120 0 0 {name=l505 lab=q}
C {devices/lab_pin.sym} 320 3090 0 1 {name=l506 lab=vdd}
C {devices/lab_pin.sym} 320 3150 0 1 {name=l507 lab=q_b}
C {devices/lab_pin.sym} 320 3120 0 1 {name=l508 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 3120 0 0 {name=MN76 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 3120 0 0 {name=l509 lab=reset_b}
C {devices/lab_pin.sym} 620 3090 0 1 {name=l510 lab=q_b}
C {devices/lab_pin.sym} 620 3150 0 1 {name=l511 lab=q_b_stack0}
C {devices/lab_pin.sym} 620 3120 0 1 {name=l512 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3120 0 0 {name=MN77 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 3120 0 0 {name=l513 lab=q}
C {devices/lab_pin.sym} 920 3090 0 1 {name=l514 lab=q_b_stack0}
C {devices/lab_pin.sym} 920 3150 0 1 {name=l515 lab=vss}
C {devices/lab_pin.sym} 920 3120 0 1 {name=l516 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3240 0 0 {name=MP78 W=1.68 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3240 0 0 {name=l517 lab=q_b}
C {devices/lab_pin.sym} 20 3210 0 1 {name=l518 lab=vdd}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l519 lab=dout}
C {devices/lab_pin.sym} 20 3240 0 1 {name=l520 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3240 0 0 {name=MN79 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3240 0 0 {name=l521 lab=q_b}
C {devices/lab_pin.sym} 320 3210 0 1 {name=l522 lab=dout}
C {devices/lab_pin.sym} 320 3270 0 1 {name=l523 lab=vss}
C {devices/lab_pin.sym} 320 3240 0 1 {name=l524 lab=vss}
T {set and reset rest high while the amplifier is precharged, so dout holds through the rest of the access and through power-down; dout drives 20 fF of route and the next gate} 1600 3320 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=din}
C {devices/opin.sym} -300 -160 0 1 {name=p2 lab=dout}
C {devices/iopin.sym} -300 -120 0 1 {name=p3 lab=dl}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=dlb}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=we}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=ra0}
C {devices/ipin.sym} -300 40 0 0 {name=p7 lab=idle}
C {devices/ipin.sym} -300 80 0 0 {name=p8 lab=busy}
C {devices/ipin.sym} -300 120 0 0 {name=p9 lab=clk}
C {devices/iopin.sym} -300 160 0 1 {name=p10 lab=vblp}
C {devices/iopin.sym} -300 200 0 1 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 240 0 1 {name=p12 lab=vss}
