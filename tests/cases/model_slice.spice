* column_slice, written for the model bench's tests: every access device, mixed terminal orders
.subckt column_slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb eqi eqb san sapb csl dl dlb vblp vdd vss
X0 xc0_sn wl0 bl vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X16 xc0_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X1 blb wl1 xc1_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X17 xc1_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X2 bl wl2 xc2_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X18 xc2_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X3 xc3_sn wl3 blb vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X19 xc3_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X4 bl wl4 xc4_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X20 xc4_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X5 blb wl5 xc5_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X21 xc5_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X6 xc6_sn wl6 bl vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X22 xc6_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X7 blb wl7 xc7_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X23 xc7_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X8 bl wl8 xc8_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X24 xc8_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X9 xc9_sn wl9 blb vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X25 xc9_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X10 bl wl10 xc10_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X26 xc10_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X11 blb wl11 xc11_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X27 xc11_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X12 xc12_sn wl12 bl vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X28 xc12_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X13 blb wl13 xc13_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X29 xc13_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X14 bl wl14 xc14_sn vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X30 xc14_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X15 xc15_sn wl15 blb vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42
+ l=1
X31 xc15_sn vss sky130_fd_pr__cap_mim_m3_1 l=4.3 w=4.3
X40 bl blb ntail vss sky130_fd_pr__nfet_01v8 ad=0.105 pd=1.03 as=0.105 ps=1.03 w=0.75 l=1
Cw0 bl blb 4.44202e-15
.ends
