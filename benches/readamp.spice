* read amplifier offset search: one write driver with a trim source on its data lines; mobdram/readamp.py
* adds the models, the cells and one trial on each line

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* CONTROLS
* dl_idle and dl_busy carry all eight bits and the decoder's wire, sense_b its 80 fF
xdrv_idle stim_idle idle vbench 0 bench_driver
xdrv_busy stim_busy busy vbench 0 bench_driver
xdrv_sense stim_sense_b sense_b vbench 0 bench_driver
cidle idle 0 20f
cbusy busy 0 20f
csense sense_b 0 80f

* TRIM SOURCE ON THE DATA LINES
* 40 fF of wire and the two column switches of the bit, as in the macro netlist
rdl stim_dl dl 500
rdlb stim_dlb dlb 500
cdl dl 0 40f
cdlb dlb 0 40f

* REFERENCE
rvblp_high vdd vblp 5k
rvblp_low vblp 0 5k
cvblp vblp 0 100f

* AMPLIFIER
xwd 0 dout dl dlb 0 0 idle busy sense_b vblp vdd 0 write_driver
xrx dout rx vbench 0 bench_receiver
