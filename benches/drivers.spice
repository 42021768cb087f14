* bench pin driver: two inverters from the bench's own supply, so each pin sees a real edge and source impedance
.subckt bench_driver in out vbench vss
xp1 mid in vbench vbench sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.2 pd=3.2
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.9 pd=1.9
xp2 out mid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
.ends bench_driver

* bench receiver: 20 fF of route and one gate of the logic that takes dout
.subckt bench_receiver in out vbench vss
xp1 out in vbench vbench sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6
croute in vss 20f
.ends bench_receiver

* bench wordline driver for slice benches: thick-oxide inverters from the bench's VPP
.subckt bench_hv_driver in out vhigh vss
xp1 mid in vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
xn1 mid in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.6 pd=2.6
xp2 out mid vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.6 pd=8.6
xn2 out mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.6 pd=4.6
.ends bench_hv_driver
