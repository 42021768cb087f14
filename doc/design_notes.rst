Design notes
============

Each entry is a design failure met while building mobdram, with its cause and the fix that went in.
Figures name the run that showed them. Entries written before the column slice was drawn come from
schematic simulations; later ones say where the slice is extracted.

Latch tilted by the cell on the selected line
---------------------------------------------

A trim search on one column slice at tt (plain ngspice, no mismatch) put the trip point of the latch
at -105 mV with the cell of row 0 on BL, and at 0 mV with no cell connected. The cell adds 40 fF to
the selected line against about 40 fF of line, so when the NMOS half fires the lighter reference
line falls faster and the selected line wins high. A stored 0 loses 105 mV of its split.

Fix: the wordline closes at 3.0 ns, once the charge is shared, and opens again at 6.25 ns for the
restore. The latch decides on two equal loads. The same search then gave a systematic term of
-9.4 mV (offset bench, tt).

Latch tails left at their rails
-------------------------------

In the first offset sweep the differential at sense enable grew 1.2 to 1.9 times the injected step,
and the trip point moved with the sweep direction. After a read the NMOS tail rests at 0 V and the
PMOS tail at VDD, so both halves conduct in weak inversion once the pair floats, and they amplify
the split before sense enable. Their own mismatch then counts in full.

Fix: bl_equalize ties both tails to VBLP and to each other while eq is asserted. The latch halves
now rest with zero gate drive until their enable.

Wordline reopened with the PMOS half
------------------------------------

With the wordline opened again at 5.0 ns together with sap_en, the trip point moved by +37 mV
toward reading a 1 (offset sweep, tt). Near the trip point the latch is still undecided 1.25 ns
after san_en, and the cell, still at the shared level, lifts the selected line as it reconnects.

Fix: the wordline reopens at 6.25 ns with the boost and the column select, when the pair has
resolved. The systematic term fell to -9.4 mV.

Column select overlapping the data line precharge
-------------------------------------------------

In the first write driver the precharge-off signal came from the same depth of logic as the column
selects, so for about 50 ps of every access the data line short and pull-ups were on while a column
switch was open (write driver bench, tt). Fix: the precharge-off signal became the third input of
each column select NAND, so a switch opens only after the precharge is off and the precharge returns
only after both switches are shut. The overlap is 0 ps at every corner.

PMOS leakage at the minimum length
----------------------------------

The write driver drew 575 nA in power-down at ff_hot (its own bench, 70 C, 1.98 V). pfet_01v8 at
L 0.15 um leaks 29 nA/um there, 1.2 nA/um at L 0.18 um and 51 pA/um at L 0.2 um (single-device
operating points, Vds 1.98 V). Every pfet_01v8 in the periphery is therefore drawn at L 0.2 um, which
brought the write driver to 3 to 4 nA and cost 0.5 ns of dout delay at ss_cold. The sense amplifier
and equalize cells had the same fault, with about 190 nA a column in the PMOS tail and the enable
inverters, and got the same fix.

Half-VDD ladder with no headroom
--------------------------------

The first vhalf_gen used standard nfet_01v8 and pfet_01v8 diodes in its bias ladder. The operating
point at tt (1.8 V, 27 C) put 0.71 V across the NMOS diode and 1.02 V across the PMOS diode, whose
source sits at VDD/2 with its well at VDD, leaving 33 mV across each 147 kOhm resistor: the ladder
carried 0.2 uA and VBLP came out 158 mV above VDD/2 (vhalf bench, tt). At 1.62 V the two diodes
alone would need more than the supply.

Fix: the two diodes and the two followers are lvt devices. The ladder now drops 1.22 V across its
diodes at tt and carries 2.3 uA, and VBLP settles 16 mV above VDD/2 there (vhalf bench).

Half-VDD midpoint set by the diode pair
---------------------------------------

With equal diode widths the ladder's midpoint sits at VDD/2 + (|Vgs,p| - Vgs,n)/2, and the
operating points gave -90 mV at fs, 0 C and +30 mV at sf, 70 C. Fix: the PMOS diode and follower
are a quarter of the width they had, which raises |Vgs,p| at tt until the two match there. The
spread over the five corners is now -54 to +70 mV (operating points). It is set by the skew
between the NMOS and PMOS thresholds, and a finer VBLP needs a trimmed or fed-back generator.

Half-VDD retention leg pulled low
---------------------------------

A retention leg of two standard PMOS diodes and two standard NMOS diodes at L 10 um held VBLP 0.25
to 0.44 V below VDD/2 in power-down (operating points, all five corners), since the PMOS stack with
its higher threshold carried almost no current. Fix: both stacks are lvt. VBLP now rests between
-181 mV (sf, 70 C) and +137 mV (fs, 0 C) of VDD/2, with 31 nA at ff and 70 C.

Half-VDD tail at ss and 0 C
---------------------------

With the followers twice the width of their diodes and 147 kOhm ladder resistors, VBLP reached
-90 mV of its final value 10 ns after enable at ss, 0 C and then crept in at about 1 mV/ns, for a
settling time of 33 ns (vhalf bench). Near its final value the class-AB follower works at its
idle current, about 2 uA there, and the transconductance of that current against about 1 pF of
lines gives a 20 ns time constant. Fix: the followers are three times their diodes and the
ladder resistors 30% lower, at 103 kOhm. The settling time became 19.9 ns at ss, 0 C (vhalf bench)
for 9.3 uA at tt (operating point).
The poly resistors are res_high_po rather than res_xhigh_po, whose ngspice model loses its
temperature coefficient.

Wordline kick against the load of every driver
----------------------------------------------

VWL fed the output stage and the level shifter of all sixteen wordline drivers, about 560 fF, so a
300 fF kick capacitor lifted it by about 1.1 V at VPP 3.15 V, and the boost and the refill of VWL
were the largest terms of the read energy: 7.5 pJ of VPP in a read of 18.1 pJ at tt (energy bench,
breakdown with a meter on each block's supply).

Fix: every row has its own wl_boost, decoded by the row's select and the buffered wlb_en. Its
plate kicks the wordline through 14.6 fF and the row's well node through a 10 fF and 20 fF divider,
and the pull-up PMOS sits in a well on that node. The shifters stay on VPP and fifteen rows stay
quiet. The boost and the wordline stages together now take 3.8 pJ of VPP, of which about 1 pJ is
charging the line twice (breakdown below).

Row node drained by its own gates
---------------------------------

The first local boost drove the line from a row node that was cut from VPP at the kick request.
The shifter outputs, the pull-up gate and the hold node then charged from that node, which fell from
3.30 V to 2.85 V before the plate rose (wordline bench, tt). The pull-up's gate ended above its
source, the line rose only 0.35 V, and the line sat 1.0 V above the node.

Fix: the line is charged from VPP through its own pull-up, and the row node only carries wells. The
boost logic runs on VPP, and the pull-up's gate rests at VPP through the kick, 0.8 V below the
boosted line. At that bias the kit's pfet_g5v0d10v5 of W 4 um leaks 80 nA at tt and 0.5 uA at fs
and 0 C (single-device operating points), about 40 mV of the boost in 6 ns.

Row well kicked too far
-----------------------

With a 2 x 2 um kick capacitor on a well node that carries only about 4 fF of wells, the node rose
by 2.2 V to 5.67 V, MP11 turned on with its gate on the 4.3 V line and bled the node, and after the
release it sat 0.5 V below VPP (wordline bench, tt). Fix: a 10 fF and 20 fF divider gives the well
node a kick ratio of 0.30 against 0.26 on the line, so it rides about 0.1 V above the line. At every
corner the node now stays within 60 mV of VPP or above the line, and peaks at 4.66 V (wordline bench).

Boost shifter late at fs and 0 C
--------------------------------

The kick shifter first had a 1 um pass device and a 2 um pull-down against its cross-coupled PMOS.
At fs, 0 C and VPP 3.45 V the slow NMOS with its gate at 1.62 V lost to the fast PMOS, and the kick
came about 5 ns late. Fix: the same sizes as the select shifter (4 um and 3 um). The kick now follows
wlb_en by 1.0 to 1.4 ns at every corner (wordline bench, kick_delay_ns).

Equalize lines of opposite polarity
-----------------------------------

The first control buffer drove eqi through three inverters from a node that already had eqi's
polarity, so eqi and eqb were equal and the equalize pair was never on at the same time as its
partner. The offset bench at tt found a pair differential of 4 mV whatever was injected, since the
equalize NMOS held the pair shorted through the whole trial. Fix: two inverters.

Data path repeated in every bit
-------------------------------

The first clocked read path kept the enable, the sense clock, the read window, the column select
decode and the data line precharge control inside each of the eight write drivers. The write drivers
then took 3.56 pJ of a read of 11.6 pJ (tt, schematic slice), almost all of it in logic that was the
same in every bit. Fix: one column_decoder drives the two word selects, the equalize controls and
the sense clock of all eight bits.

Read amplifier and data lines at ss and 0 C
-------------------------------------------

With NMOS ties to VBLP the data lines rested at 0.71 V instead of 0.81 V at ss, 0 C and 1.62 V,
and the NMOS column switch passes a high line only to about 0.8 V there. The first NMOS-input read
amplifier then saw inputs near 0.1 and 0.8 V, barely conducted, and took 4 ns to decide, so
read_access came out at 12.89 ns against 12 ns (access bench, extracted slice). Fix: the ties are
transmission gates and the amplifier has a PMOS input pair. read_access is then 9.75 ns at
ss_cold, 0 C.

Read pulse ended before busy rose
---------------------------------

The self-timed read pulse was first timed from en. At sf and 70 C the busy signal, which every
column switch waits for, rose after the pulse had ended, the switches never opened, and every read
gave 0x00 (access bench). Fix: the pulse and the sense clock are timed from busy, with seven
inverter delays. The access bench then read correctly at every corner, 8.02 to 9.75 ns.

Split bench edges rounded after the hold
----------------------------------------

The first split run at tt stopped with no trip point found. The stimulus typed edge times with six
significant digits, so every edge after the 1 ms hold moved to the nearest 10 ns: san_en rose at
the start of each read, together with eq falling, and both lines sank together. Fix: the times
are typed with twelve digits, and a test checks that the first sense enable after the hold keeps
its phase. The same run then gave a margin of 388 mV at tt (split bench, no mismatch).

Latch stalled at ss and 0 C
---------------------------

The first trim search at ss_cold found no trip point: up to 256 mV injected, every trial was still
between the rails 5.25 ns after san_en (offset bench, no mismatch). Both lines sank from VBLP to
about 0.6 V on the NMOS half and stayed there, since the PMOS half of pfet_01v8 at L 1 um barely
conducts with its gate at 0.6 V and its source at 1.62 V. The standard thresholds of the two halves
add up to about the supply at that corner. At tt the same latch left a window of about 11 mV that
had not decided at the strobe, and the trip point in its middle read as a systematic term of
-9.5 mV.

Fix: the PMOS pair is pfet_01v8_lvt, same size. The NMOS pair, which fires first and sets the
offset, stays a standard device, so it still rests with no gate drive until san_en. Five mismatch
samples at each corner then gave a sigma of 0.9 to 2.7 mV, and the systematic term at tt fell
to -0.2 mV (offset bench).

Trim search rows run side by side
---------------------------------

The first trim search stepped both rows in one transient. At ss_cold with mismatch the row on
BLB, which follows the row on BL, saw jumps of about 3 mV in its pair differential whenever the
search on BL changed that row's decision, since the second trial starts from the first one's
restore and precharge. The bisection could then not close to 0.5 mV. Fix: the rows are searched
one after the other, and each transient stops after the decision of the row under search.

Split sweep turned over by its own restore
------------------------------------------

The split sweep at ss_cold and 70 C first stopped with "sweep never turned the latch over" (split
bench, two mismatch samples). Each trial then opened the wordline again after the decision, as a
read does, so the cell came back at full level and tilted the next trial toward the decision just
made. Fix: a trial is a sense with no restore, its wordline closes before the NMOS half fires, as
in a read, and the cell has 8 ns on the equalized line before the column switch injects. With that, all five corners gave margins of 241 to 402 mV over two samples
each (split bench, schematic). A smaller step of about 13 mV is still seen on the trial right
after the first change of decision at ss_cold; the figure is taken against the differential that
stands on the pair at san_en, so it does not move the trip point.

Split sweep too narrow at ss_cold
---------------------------------

The first whole CI run (``signoff run`` on a clean clone, 2026-12-25, 20 samples a corner at 70 C)
stopped the split row with "the sweep never turned the latch over" in samples 8 and 14 at ss_cold.
The sweep then ran from 24 mV away from the row's own line to 156 mV toward it. At ss_cold the
injection at which the latch turned over spread from 18 mV toward the row's own line to beyond
18 mV away from it, against 18 to 30 mV toward it at tt, so in those two samples every trial read
the same way. Fix: the sweep starts 60 mV away from the row's own line. The deck's stop time moved
with it, and a test now checks that each bench deck runs past the end of its stimulus.

Trim search stopped by a time step in the retention leg
-------------------------------------------------------

The same run lost sample 13 of the offset row at sf_hot: ngspice stopped the fourth trial of the
trim search with "timestep too small" at the source of the lower NMOS of the half-VDD generator's
retention leg, 10.4 ns in, as the wordline opened. Without signoff's start-up file
(``ngbehavior=hsa``) the same sample ran. A first fix, Gear steps, ran that sample, but the next whole CI run
(2026-12-25, 01:40 UTC) lost sample 20 at ff_hot at the same node and sample 24 at sf_hot at the
equalize line, with Gear steps too. The likely cause, not proven: the search held abstol at
1e-15 A, a thousandth of ngspice's default, and the source node of that NMOS sits behind 0.7 Ohm
of series resistance. Fix: abstol
is 1e-14 A, with trapezoidal steps and reltol still at 1e-5. All three samples then ran, with trip
points within 0.11 mV of those of steps held to at most 20 ps, and all 30 samples at sf_hot ran
(offset bench, schematic: sigma 2.40 mV).

Split samples too slow for CI
-----------------------------

The split sample swept 74 trials after its 1 ms hold and took 77 s on the schematic slice. The
sweep was replaced by a trip search in a second deck that includes the same bench file, so both
decks draw the same mismatch sample (the search compares the sample's device listings of the two
and fails when they differ), and each search step is its own short transient. On the extracted
slice with the sixteen real wordline drivers and boosts a sample still took 4 to 11 minutes in the
first whole CI run, which could not have held 100 samples. Fix: thick-oxide bench drivers from VPP
drive the sixteen lines of the split bench. They restore a stored 1 to VDD at every corner of the
row without the boost, and hold the lines at 0 V through the hold. A sample now takes about 25 s,
and the margins of the same two samples were 312 and 315 mV at tt and 197 and 204 mV at ss_cold,
against 315 and 319 mV and 200 and 223 mV with the real drivers. The wordline bench judges the
real driver and its boost at every corner.

The trim search's hang guard of 600 s on each ngspice step was replaced by a limit of 20000 lines
of ngspice output in one step, which a step of one transient never reaches, and signoff's own bench
time-out stays the outer guard.

CI run of 54 minutes
--------------------

The landing CI run of the commit that put the extracted slice into every bench took 3228 s on eight
cores, against the 30 minutes aimed at. We profiled the first 420 ns of the pattern deck at tt
(plain ngspice on the deck that signoff wrote, extracted slice, ngspice's rusage, five runs sharing
the machine). It took 267 s for 5663 time points, 890 of them rejected, and 26,480 Newton
iterations. Loading the devices took 76% of the time, since every SKY130 MOSFET adds five internal
nodes and the macro solves 13,119 equations. Most of the time points came from the stimulus.
ngspice puts a breakpoint on both corners of every 100 ps PWL edge and restarts its step at a tenth
of the gap to the next breakpoint, so each edge cost about a dozen points.

Runs of the same 420 ns that did not go in:

- Gear integration: 7751 points, 359 s.
- A relative tolerance of 2e-3: 211 s. With the paced B sources of the fix below it read 3 bits of
  bit 0 wrong in 24 accesses (8 words written, read and read again, tt) and moved VBLP by up to 41
  mV against the same run at ngspice's default, which read them all right.
- ``bypass``: no change. How that run set the option was not recorded. ``bypass=1`` later cut the
  time of a whole pattern half by 35% ("CI run of 37 minutes").
- B sources with no breakpoints: 1883 points, 157 s. A check of eight accesses showed what the
  longer steps cost. Bitline equalize levels (VBLP) were 945 to 964 mV against 914 to 918 mV with the
  PWL sources, and every read of the pattern bench at tt came out wrong. With trtol 7 they were 917 to
  934 mV and the reads right, at 245 s for the 420 ns.

Fixes:

- Each bench pin is driven by a B source with a pwl of time, and one source with a corner at the
  start of every edge sets a single breakpoint per edge. Over the eight accesses this agreed with
  the PWL deck within 0.5 mV on the bitlines and took 136 s against 151 s.
- The pattern bench runs its checkerboard half and its inverse half side by side, as two ngspice
  processes of one command bench. The inverse half starts with every cell held at its checkerboard
  level. That is the state which the checkerboard half leaves, with cells at full VDD in place of
  their restored level, so the inverse writes flip full-level cells. The longest run of CI is halved,
  but the CPU time stays.
- The macro's offset samples search row 0 alone. The trip with the cell on BLB differs from it by
  the systematic term only, and the slice's own configuration prints that term at three corners.
  Row 1's trials replay row 0's trial before their own, so they took two thirds of the sample.
  The search also runs at a relative tolerance of 1e-4 in place of 1e-5. One sample at tt took
  36.8 s, 18.2 s on row 0 alone and 11.5 s at 1e-4, with its trip moved by 0.007 mV. Four ss_cold
  samples moved by 0.07 to 0.17 mV, inside the 0.5 mV bracket of the search.
- A split sample at tt took 21.9 s against 26.5 s with the paced B sources, with a margin of
  318.1 mV against 318.4 mV.

The whole CI run of 9fe615d then took 38 minutes, and that of d36a9e9 36 minutes, still over the
30 minutes aimed at. Each pattern half ran about 33 minutes beside up to twelve other ngspice
processes on the eight cores, and the pattern bench held about three quarters of the ngspice time.
Its cost is the device count of the whole macro: 2290 MOSFETs, of which the eight write drivers
hold 680 and the sixteen row drivers and boosts 576.

CI run of 37 minutes
--------------------

The whole CI run of 4dd3856 took 37 minutes on eight cores. Its pattern halves ran 31 to 35 minutes
each and the other benches ended at about the same time, so the run was bound by CPU time rather
than by its longest bench. We profiled a whole checkerboard half at tt (plain ngspice on the deck
that signoff wrote, trtol 10, extracted slice, ngspice's rusage, four runs sharing the machine). It
took 1062 s for 22,421 time points, 5026 of them rejected, and 114,335 Newton iterations. The same
half at trtol 7 took 27,302 points and 1070 s.

Runs that did not go in:

- A charge tolerance (chgtol) of 3e-14 C in place of 1e-14 C: 88,445 iterations and 814 s, with VBLP
  within 3.3 mV and dout within 190 ps of the run at trtol 7. At 5e-14 C VBLP moved by 41 mV, and at
  1e-13 C by 53 mV with dout up to 5 ns late. The whole CI run of 2e7e569 at 3e-14 C took 26
  minutes, but its pattern bench read 80 bits wrong at sf_hot (8 in the checkerboard half, 72 in the
  inverse half), each failed read leaving the previous word on dout. We reran the first failed read
  with the column decoder's nodes saved. The nodes of its delay chain hold less charge than chgtol,
  so their steps went unchecked. The chain from busy to busy_d7 took 0.18 ns against 0.42 ns, the
  read pulse never reached csl_odd, and the read amplifiers fired on data lines still at VBLP. At
  the default chgtol the same read opened csl_odd for 0.6 ns with a peak of 1.58 V.
- vntol of 10 uV with abstol of 100 pA, itl4 of 40, and newtrunc changed the iteration count of the
  first 200 ns by less than 3%.

Fixes:

- The pattern decks set ``bypass=1``, with which ngspice reuses a MOSFET's last evaluation while its
  terminal voltages stay within tolerance. The half at tt took 691 s for about the same time points
  and iterations. Against the run without bypass it moved dout0 by at most 63 ps and VBLP by at most
  1.45 mV. At sf_hot it moved every dout crossing of both halves by at most 46 ps and read every bit
  right.
- The half-VDD bench ran with steps of at most 20 ps. At 0.1 ns it takes 18 s in place of 70 s at
  tt, and the settle time moved by at most 16 ps at the five corners.
- The harness of every whole-macro bench set ``bypass=1`` for one commit and was then taken back.
  Between the CI runs of 42c397a (bypass in the pattern bench alone) and 68d65d2 it moved wake_ns by
  +0.05%, read_ns by +0.25% (0 C) and +0.32% (70 C), the stored high level by +0.2 mV, the
  power-down current by -0.8%, the read energy by -0.03% and the VBLP drift at the end of the sleep
  from 0.034 to 0.067 mV. The wake and power-down benches measure slow drift and leakage, where
  bypass can keep a stale current, and the run got no shorter (28.8 against 28.6 minutes). Only the
  pattern bench and the offset search keep bypass.
- The offset search sets ``bypass=1``. It moved the trips of four samples by at most 0.06 mV and
  took 10 to 25% off each. In the CI run of dbfd929 it moved each corner's offset sigma by at most
  0.02 mV and the slice's own offset at tt from 0.32 to 0.46 mV, inside the 0.5 mV bracket. The split bench keeps full evaluation, because in the hold bypass can
  keep a cell's leakage current while its node droops by up to a thousandth of its level (about
  1.6 mV for a stored 1). Bypass moved the margins of four split samples by up to 2.3 mV.
- CI runs the sign-off of the column slice beside that of the macro.

The whole CI run of 42c397a took 28.6 minutes and that of 68d65d2 28.8 minutes. With the offset
bypass and the two configurations side by side, the run of dbfd929 took 28.1 minutes and that of
48bc10a, with the same code, 28.9 minutes. With bypass back out of the harness the run of 5f970f8
took 29.1 minutes. The aim of 30 minutes is met by one to two minutes on this machine, and the
pattern bench still holds about 70% of the CPU time.

Read amplifier slow at the VBLP common mode
--------------------------------------------

The first offset run of one bit's read amplifier (``make readamp``, write_driver schematic, data
lines driven about VBLP) found every one of 30 samples at ss_cold undecided 3 ns after the fire
edge, and with 8 ns the undecided window still ran from -139 to +137 mV. At VBLP (0.81 V) the PMOS
input pair has almost no overdrive at ss and 0 C. In the macro the amplifier never sees that
common mode. The access bench at ss_cold, 0 C shows the data lines at 0.72 and 0.47 V when sense_b
falls, since the resolved pair has pulled the low line down through the column switch. Fix: the
offset bench drives the lines about VBLP less 0.2 V, as in a read, and decides 8 ns after the fire
edge. The sigma over 30 samples is then 9.2 to 11.0 mV at the five corners, so 6 sigma is 66 mV
against the 234 mV of data-line split at the fire edge (dl_split_mv of the access bench). The
amplifier is not changed.

Stored 1 weaker than stored 0 after the hold
--------------------------------------------

The split bench prints the margin of a stored 1 and of a stored 0 apart (margin_one_mv and
margin_zero_mv). In the whole CI run of 9fe615d (20 samples a corner, 70 C, extracted slice) the
mean less 3 sigma of each was:

.. list-table::
   :header-rows: 1

   * - corner
     - stored 1 (mV)
     - stored 0 (mV)
   * - tt
     - 293.5
     - 361.0
   * - ss_cold
     - 161.2
     - 288.7
   * - ff_hot
     - 347.2
     - 341.6
   * - fs_cold
     - 266.6
     - 299.6
   * - sf_hot
     - 180.8
     - 282.7

The stored 1 is the weaker side at every corner but ff_hot, tt included, where VBLP sits at VDD/2.
Its restore level and its leakage through the 1 ms hold at 70 C set that. VBLP settles 70 mV above
VDD/2 at sf_hot and 54 mV below it at fs_cold (vhalf bench), and it moves the balance by about half
its offset, the charge-sharing ratio. The gap of mean split between the two sides is 61 mV at tt,
70 mV at sf_hot and 30 mV at fs_cold. We did not change the generator. The weaker side still holds
80 mV above the 100 mV of the specification at sf_hot, and a VBLP set below VDD/2 to favour the 1
would be a change of the architecture, not a repair of the generator.

Pattern reads that dout already held
------------------------------------

Reading the dout waveforms of the pattern halves at tt (whole CI run of b64ad32) showed that 31 of
the 64 reads of each half expected the word that dout already held. dout keeps its word until a
read drives it, and a write leaves it at the written word. Read in address order, the checkerboard
gives 0x00, 0xFF, 0xFF, 0x00 and so on, so a read that never drove dout would still have passed half
the time. Fix: each half reads its words in the order 1, 0, 2, 3, 5, 4, 6, 7 and so on, in which
every read expects the complement of the word before it, the first one included. A read that
leaves dout alone now counts eight bit errors.

Read energy against 5 pJ
------------------------

The read_energy row asks for at most 5 pJ a read at tt, VDD and VPP together. The first landing
read 18.1 pJ. Each attempt below was run on the energy bench at tt (eight reads, VDD and VPP
integrated over them), and each figure names what was simulated.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Change
     - Figure
     - Netlist
   * - 0
     - Control inputs buffered in the macro (ctrl_buffer) so their energy counts; latch pair cut from
       5 and 3 um2 to 1.5 and 1 um2; the per-slice enable gates moved into the buffer
     - 16.14 pJ
     - schematic
   * - 1
     - A boost of its own in every row (wl_boost), decoded by the row's select, in place of the
       VWL rail kicked under all sixteen drivers
     - 11.96 pJ
     - schematic
   * - 2
     - wl_en enters the decoder at the predecode, so its two pulses move four gates instead of
       sixteen; smaller select shifter; data lines on VBLP with a clocked read amplifier per bit
       and one column decoder for all bits
     - 9.90 pJ
     - schematic
   * - 2, extracted
     - The same with the drawn slice extracted in place of its four leaves, and the estimated wire
       loads that the slice now carries taken out of the macro
     - 11.30 pJ
     - extracted slice
   * - 3
     - Self-timed read pulse, so a read drains the data lines less, with the PMOS-input amplifier
       and transmission-gate ties that ss and 0 C needed
     - 11.58 pJ
     - extracted slice

Attempt 2 was not kept as it stood: its read amplifier failed read_access at ss_cold (12.89 ns),
and the first form of attempt 3 (11.43 pJ) read 0x00 at sf_hot. The closing of the wordline within
0.75 ns (a wider line pull-down and the shifter pull-up restored) and the larger latch PMOS pair
and tails that ss and 0 C needed were added after attempt 3 and raised the figure to 12.48 pJ
(energy bench, tt, extracted slice); the README gives the figure of the last whole run.

A breakdown with a meter on every supply pin (``make -j2 energy-breakdown``, tt, extracted slice,
attempt 3 at 11.58 pJ, within 0.05% of the energy bench) put the energy here:

.. list-table::
   :header-rows: 1

   * - Block
     - pJ
   * - wl_driver x16 (VPP)
     - 2.96
   * - ctrl_buffer
     - 2.09
   * - column_slice x16
     - 2.05
   * - column_decoder
     - 1.26
   * - write_driver x8
     - 1.24
   * - wl_boost x16
     - 0.89
   * - vhalf_gen
     - 0.68
   * - row_decoder
     - 0.42

We take 5 pJ to be out of reach in this architecture, for these reasons:

- The wordline opens twice in every read, once to share and once to restore, because the latch
  must decide on two equal line loads (see "Latch tilted by the cell on the selected line"). With
  sixteen cell gates and the extracted wiring each opening costs about 0.5 pJ of VPP, so the line
  alone takes about 1 pJ, and its select shifter and buffers switch twice as well.
- The lines that cross the array (eqi, eqb, san, sapb) reach sixteen slices. With their extracted
  wiring and the gates they drive they take about 1.5 pJ a read before any buffer.
- The sixteen pairs and their latches take 2.0 pJ with the extracted line capacitance, which is
  about twice the estimate the plan was made with.

These three alone are about 4.5 pJ, and the decoder, the boost, the data path and the half-VDD
generator add at least 2 pJ more. Reaching 5 pJ would need a different read, for example one that
opens the wordline once and balances the reference line another way, or shorter control lines in
a banked array. The row stays in signoff/pending with its best figure.

Latch stalled on the extracted slice
------------------------------------

With the slice extracted in place of its schematic, each line carries about 21 fF of wiring and the
latch's end dummies, against the 9 fF that was estimated. At ss, 0 C and 1.62 V the latch with its
1 um2 lvt PMOS pair then left a window of about 100 mV undecided at the decision time, and two of
four mismatch samples of the offset bench found no trip point (offset bench, ss_cold). Fix: the
PMOS pair is 2 um2 a device and both tails are doubled. Four samples at ss_cold then gave a sigma of
4.05 mV, and the slice's own row gives 0.32, 1.58 and 0.10 mV at tt, ss_cold and ff_hot
(``signoff run signoff/column_slice.toml``). The layout took the new widths from the variables at
the top of its script and passed DRC and LVS again. Over 30 samples a corner the whole CI run of
7ab7de5 gave a sigma of 5.1 to 6.5 mV, under the 8 mV of the specification but above the 5.5 mV the
plan aimed the 1.5 um2 NMOS pair at; the pair was not enlarged.

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench was run once, nominal (no mismatch), at the crossings that the
specification's ranges allow, by ``make crossings`` (benches/crossings.toml), with the drawn slice
extracted and every other block on its schematic. Each run is held at its crossing's temperature
and supplies. The access, restore, wake and powerdown benches run the sequencer through d_cosim.
The table below is of the final circuits. Its wordline, access, restore, wake and powerdown rows
are the 39 runs of those benches that make crossings holds, run by ``make -j7 crossing-runs`` with
that list on the sources of 53b47bf (2026-12-26, from 13:15 to 14:05 UTC, in the clone of its whole
CI run), since the column decoder's pulse, the boost plate's pull-down and the bench clock changed
after c31fbb3. Its offset, vhalf and split rows are from the 58 runs of make crossings on the sources of c31fbb3 (2026-12-26, from 06:46 to
07:52 UTC): those benches simulate only the slice, the half-VDD generator and ctrl_buffer, none of
which changed since, and they were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, VDD, VPP, passives
   * - A
     - ss, 0 C, 1.62 V, 3.15 V, high (the locked ss_cold)
   * - B
     - ss, 0 C, 1.62 V, 3.45 V, high
   * - C
     - ss, 0 C, 1.98 V, 3.15 V, high
   * - D
     - ss, 0 C, 1.98 V, 3.45 V, high
   * - E
     - ff, 70 C, 1.62 V, 3.15 V, low
   * - F
     - sf, 70 C, 1.98 V, 3.45 V, low
   * - G
     - fs, 0 C, 1.98 V, 3.15 V, typical
   * - H
     - ff, 70 C, 1.98 V, 3.45 V, high
   * - I
     - ss, 0 C, 1.62 V, 3.15 V, low
   * - J
     - sf, 0 C, 1.62 V, 3.15 V, typical

.. list-table::
   :header-rows: 1

   * - Bench
     - A
     - B
     - C
     - D
     - E
     - F
     - G
     - H
     - I
     - J
   * - wordline, well margin (mV)
     - -41.7
     - -46.7
     - -42.2
     - -46.2
     - -43.8
     - -55.5
     - -43.3
     - -61.1
     - -50.3
     -
   * - wordline, fall (ns)
     - 0.62
     - 0.58
     - 0.58
     - 0.54
     - 0.58
     - 0.54
     - 0.54
     - 0.53
     - 0.61
     -
   * - offset, trip point on BL (mV)
     - 3.03
     - 2.65
     - 2.33
     - 1.46
     - 0.12
     - 0.20
     - 0.27
     - -0.33
     - 3.03
     -
   * - vhalf, settle (ns)
     - 22.9
     - 22.9
     - 8.4
     - 8.4
     - 8.6
     - 7.1
     - 7.6
     - 13.5
     - 19.6
     -
   * - access, read_ns
     - 11.77
     - 11.77
     - 11.72
     - 11.72
     - 11.72
     -
     -
     - 11.70
     - 11.77
     - 11.74
   * - access, data-line split at the fire (mV)
     - 425
     - 426
     - 626
     - 625
     - 358
     -
     -
     - 550
     - 425
     - 317
   * - access, dout ahead of data_valid (ns)
     - 0.75
     - 0.75
     - 1.78
     - 1.78
     - 1.69
     -
     -
     - 2.25
     - 0.75
     - 1.02
   * - restore, stored_high_v
     - 1.581
     - 1.582
     - 1.925
     - 1.940
     - 1.581
     -
     - 1.923
     - 1.941
     - 1.580
     -
   * - wake, wake_ns
     - 44.3
     - 44.3
     - 44.2
     - 44.2
     - 44.2
     -
     -
     - 44.2
     - 44.3
     -
   * - powerdown, supply (uA)
     - 0.003
     - 0.003
     - 0.004
     - 0.005
     - 0.037
     -
     -
     - 0.059
     - 0.003
     -
   * - split, margin (mV)
     -
     -
     -
     -
     -
     - 315.2
     -
     -
     -
     -

A dash is a bench that make crossings does not run at that crossing. What the crossings found, and
what was done:

- On c31fbb3, with VPP at 3.45 V, the row well node dipped 107.6 to 126.0 mV below VPP for under 1
  ns as the line closed (B, D, H), against the project's own -100 mV row. With the boost plate's
  wider pull-down (see "Row well dragged by the plate as the line closes") it stays within 61.1 mV
  of VPP at every crossing.
- stored_high reads 1.580 to 1.582 V at VDD 1.62 V (A, B, E, I), which is VDD less 38 to 40 mV. The
  1.83 V of the row is the specification's VDD less 150 mV at VDD 1.98 V, the only supply at which
  the specification judges it, so these are not misses of the rule.
- At J (sf, 0 C) the data-line split at the fire edge is 317 mV (340 mV on c31fbb3), after the sense
  clock moved two inverters later (see "Amplifiers fired as the selects opened at sf and 0 C") and
  the read pulse two inverters longer (see "Runt column select at ff_hot").
- The first pass of the crossings, before the read path, the wordline pull-down and the latch PMOS
  pair changed, had found the wordline closing in 0.85 to 1.05 ns, past the 0.75 ns in which it must
  be shut, and the latch stalling near 0.7 V at ss, 0 C and 1.62 V on the extracted slice. The fixes
  were a 4 um line pull-down with the shifter as before, and the PMOS pair and tails doubled (see
  "Latch stalled on the extracted slice").

Latch fired on an open wordline
-------------------------------

The access bench of 282af2e at ss_cold, with the tail and line nodes saved, showed the selected
wordline still at VPP when san crossed half VDD: wl_en fell at 3.0 ns, but the row path (ctrl_buffer,
decoder, level shifter and output stage) held the line for another 1.6 ns, so it was below 10% of VPP
only at 4.84 to 4.91 ns against san at 4.48 to 4.56 ns. Only ff_hot shut it in time. The offset and
split benches drove their wordlines from bench drivers and shut them 0.75 ns before san_en, so they
measured a timing the macro did not have.

Fix, in three parts:

- wl_en's first pulse now ends at 2.5 ns, one half cycle earlier, on the sequencer's grid. The
  bench-timed access bench of this change (slice extracted) put the selected line at 0.000 to
  0.032 V when san crosses half VDD at each locked corner and its temperature (0.157 V at ss_cold and
  70 C, where the line is below 10% of VPP 0.04 ns before san).
- To win back the share that the earlier close costs, wl_en rises at the start edge with eq's fall,
  and ctrl_buffer passes it to the decoder only once eq has let go (a NAND of wl_en and eq's decoded
  state in place of the first inverter, see "Interlock on eqb late behind the sequencer's eq"). The wordline never opens on an equalized pair, and at ss_cold it crosses
  VPP/2 at 2.33 ns instead of 2.97 ns (bench-timed). The restore opening does not wait.
- The slice benches delay each row pin by the macro's row path less their own bench driver's delay,
  at the corner they run (mobdram/timing.py, ROW_PATH_NS and BENCH_WORDLINE_NS), so the split and
  offset benches open and shut the line as the macro does. The pattern bench prints the row path
  against that table at every corner (row_path_table) and the line's level at the fire
  (wordline_shut_at_fire).

The split margin of a stored 1 at ss_cold and 70 C (split bench, nominal sample) went from 55 mV
with the close at 2.5 ns alone to 126 mV with the interlocked opening, and to 132 mV once the
restore opening took its own, shorter, row path delay. Twenty samples there then gave 136.3 mV as
the mean less 3 sigma, against 100 mV. Driven by the sequencer, whose eq pin leaves 0.31 ns after
wl_en at the flow's slow corner, the interlocked line opens about 0.35 ns later again, and the
row path table and the slice benches follow that (see "Sequencer pins at the flow's slow corner"). We kept the close at 2.5 ns rather than at
3.75 ns, which would move sensing and dout 1.25 ns later and data_valid past 12 ns.

data_valid at 11.25 ns read past 12 ns
--------------------------------------

With data_valid at the half cycle after 10 ns, the co-simulated access bench at ss_cold read
read_ns = 12.15 ns at 0 C and 12.14 ns at 70 C: 11.25 ns of grid, 0.6 ns of clock to output in the
bridge, and the bridge ramp and bench driver. dout had settled 1.82 and 1.89 ns ahead of data_valid.
Fix: data_valid rises at 10.0 ns (timing table, DATA_VALID = 8), which keeps about 0.57 ns of the
0.5 ns that the project's data_valid_setup row asks at ss_cold.

wrdata refused the node eq
--------------------------

The first co-simulated access run ended without its waveform file: ngspice parses ``v(eq)`` in a
wrdata line as the operator eq and stops with a syntax error. Fix: the macro's eq pin is the net
eq_pin in the harness.

Co-simulation at twice the analysis time
----------------------------------------

The first co-simulated access run took 7.3 CPU-minutes at ss_cold against 3.75 bench-timed. A profile
of the first 120 ns at ss_cold, 0 C (ngspice rusage) gave 30.6 s of analysis and 1300 timepoints
bench-timed, 59.5 s and 3372 timepoints co-simulated with a pulse-source clock. A pulse source puts a
breakpoint at both corners of each edge, four in every 2.5 ns, and the bridges add one at each end
of every pin ramp. Fix: the bench clock is a B source with one breakpoint at the start of each edge
(build/cosim/clock.spice, typed out by mobdram/requests.py), 51.3 s and 2894 timepoints. The rest of
the cost stays: the clock and the bridged pins still give about three times as many breakpoints as
the bench-timed stimulus.

Co-simulated pattern bench at three times the CPU
-------------------------------------------------

One co-simulated pattern corner was timed before the switch: tt, both halves side by side through
d_cosim, on the timing table of that hour (the restore opening at 6.25 ns, data_valid at 11.25 ns, one
0.6 ns clock-to-output delay for every pin). It read 0 bit errors with the line at 0.05 mV when the
NMOS half fired, a row path 0.06 ns inside the table and 257.5 mV of data-line split at the fire,
but each half took 37 CPU-minutes against 11.5 bench-timed, and 38 minutes of wall time. At five
corners that is about 370 CPU-minutes, more than the 240 that eight cores hold in 30 minutes.

Fix: the pattern bench replays the sequencer's outputs. make records every output change of the same
compiled sequencer and host (tb/tb_record.sv, clocked at the benches' phase) in Icarus, and
mobdram/requests.py types them out as B sources, each behind its own slow-corner clock-to-output
delay, with one breakpoint at the start of each edge. The macro sees the edges the sequencer makes,
but the sequencer does not run inside ngspice, and no analog node feeds back into it in this bench.
The access, wake, restore, powerdown and energy benches run it through d_cosim.

Sequencer pins at the flow's slow corner
----------------------------------------

The flow's per-output reports (ss, 1.60 V, 100 C) gave 1.61 to 1.71 ns from the clock edge to a pin
driven by one flip-flop, and 1.95 to 2.07 ns to wl_en, sap_en and wlb_en, which changed on both edges
and were each the XOR of two toggle flip-flops, and to eq and pd, whose flip-flops reset high. wl_en's
close would then reach the macro 0.35 ns later than san_en's rise, and at ss_cold the line was shut
only 0.04 to 0.2 ns ahead of the fire. Fix: wl_en changes on rising edges only (the restore opening
moved from 6.25 to 7.5 ns and the boost from 7.5 to 8.75 ns), so it is one flip-flop, and every
co-simulated pin waits its own delay from the flow (benches/sequencer_delays.spice) instead of one
delay for all.

Retention from the model
------------------------

``make failures-csv`` (model bench at tt on the extracted slice, sources of f444b8f) gives the split
of a nominal stored 1 and stored 0 and of the worst of 256 cells, and the expected count of bits
whose split less offset and noise falls below 100 mV. The leakage spread of 256 mismatch draws of
the access device at 70 C was 1.65 times nominal at worst (3.23 pA against 1.96 pA), not the 16 times
of the plan's budget, and the stored 1, leaking through its junction (17.9 fA at 70 C), limits every
hold.

.. list-table::
   :header-rows: 1

   * - temperature
     - hold
     - stored 1
     - stored 0
     - worst cell
     - bits below 100 mV
   * - 27 C
     - 1 ms
     - 376.3 mV
     - 384.5 mV
     - 376.3 mV
     - 0
   * - 27 C
     - 5 s
     - 295.7 mV
     - 283.0 mV
     - 272.8 mV
     - 0
   * - 70 C
     - 1 ms
     - 370.3 mV
     - 359.4 mV
     - 354.0 mV
     - 0
   * - 70 C
     - 1 s
     - 220.5 mV
     - 245.1 mV
     - 220.5 mV
     - 0
   * - 70 C
     - 2 s
     - 55.6 mV
     - 232.3 mV
     - 55.6 mV
     - 128

In the same run the model bench's split_error_pct against the slice's transistors was 2.59% at
27 C and 2.49% after a 1 ms hold at 70 C, and its hold_ms 1568.9 ms (run at 27 C). The
model's equations are fed by its own block runs (mobdram/model_bench.py), and the transistor
transient it is compared with is the extracted slice's.

The planted fault of the model (tests/faults/cell_mim_quarter.patch) draws every MIM at a quarter of
its area, and model_hold reads 0 ms with it. A first attempt drew the access device at L 0.5 um: hold_ms
at sf_hot only fell from 995 to 187 ms, since the stored 1's junction leak, not the stored 0's
subthreshold leak, limits the hold at L 1 um, so that slip is not caught by a row of the model.

data_valid's setup short at ss_cold
-----------------------------------

With every sequencer output behind its own delay from the flow, the co-simulated access bench at
ss_cold (signoff sim of 2ac3630's sources) read read_ns = 11.85 ns at 0 C and 11.87 ns at 70 C,
within the 12 ns of read_access, but dout settled only 0.498 ns ahead of data_valid at 0 C (0.630 ns
at 70 C), against the project's own 0.5 ns. sap_en still changes on both clock edges and leaves the
sequencer 2.09 ns after its edge, 0.42 ns after san_en and 0.48 ns after data_valid, so the latch
resolves later than data_valid's flip-flop moves. Moving sap_en's fall to the rising edge with
wl_en's would make it one flip-flop, but the Icarus model of the macro then reads the latch's PMOS
half off before the restored row's wordline shuts, and a later data_valid would miss read_access.
The whole CI run of f444b8f, with the restore opening and the boost moved and the pins behind the
later flow run's delays, read 0.487 ns at 0 C and 0.627 ns at 70 C. Not mended: the row stays in
signoff/pending with its figure.

Pair not equalized between back-to-back accesses at ss_cold
------------------------------------------------------------

In the co-simulated access bench at ss_cold and 0 C (signoff sim of 2ac3630's sources), the pair of
column 0 came out of the previous access at its rails (0 and 1.62 V), and after the 2.5 ns between
eq's rise at 17.5 ns and its fall at the next start edge it still stood at 0.75 and 0.92 V: the
equalize switches close 170 mV of the 1.6 V in that time. The split bench reads its rows back to
back with the same 2.5 ns, and it measures the split on the pair when san_en rises, so its margin
counts this residue. It is not mended: the equalize switches or a longer equalize (eq one half cycle
earlier, or a 22.5 ns access) would cost area or cycle time, and the rows that judge the read are met
with it.

Interlock on eqb late behind the sequencer's eq
-----------------------------------------------

The first interlock gated wl_en with eqb, the last stage of the equalize buffer, which drives sixteen
equalize cells. Driven by the sequencer, whose eq pin leaves 0.31 ns after wl_en at the flow's slow
corner, the line then opened 0.35 ns later than bench-timed, and the split row at ss_cold and 70 C
fell to 99.2 mV (mean less 3 sigma of 20 samples, signoff sim of the sources of 885ca90) against
100 mV. Fix: the NAND takes eq_nor, the same state two gates ahead of eqb, so the line opens only
after the equalize switches have been told to open, and the 2 ns of the row path still lie between
the two. Driven by the sequencer, the first opening's median rise at ss_cold went from 2.67 to
2.38 ns after wl_en's source, with 0 bit errors at all five corners (pattern bench).

Trip point moved by the wordline's fall at ss_cold
--------------------------------------------------

The whole CI run of e20af23 measured the slice's own trip point (column_slice configuration,
extracted slice, no mismatch) at -0.08 mV at tt but 17.3 mV at ss_cold, against the 8 mV of the
project's slice_offset row, where the run of 5f970f8 had read 1.63 mV. The offset trial now closes its
wordline with the macro's row path, so at ss_cold the line is below 10% of VPP only about 0.1 ns
before san crosses half VDD. The rest of its fall and the access device's channel charge then land
on BL while the latch decides. The earlier figure came from a line shut 0.75 ns ahead, which the macro
never did. The split bench measures each line's trip point in the same timing, so split_margin
carries the term and still holds at ss_cold (126.9 mV).

We then ran the offset bench at ss_cold with the table's fall figure set by hand, to see how early
the line must shut (signoff sim, extracted slice, no mismatch):

.. list-table::
   :header-rows: 1

   * - Row path fall (ns)
     - 1.90
     - 1.73
     - 1.60
     - 1.50
     - 1.45
     - 1.40
     - 1.35
     - 1.30
     - 1.25
     - 1.20
     - 1.10
     - 0.98
   * - Trip point (mV)
     - 12.4
     - 17.3
     - 21.5
     - 26.8
     - 25.1
     - 17.0
     - 7.5
     - 3.8
     - 2.5
     - 2.0
     - 1.8
     - 1.6

The term peaks where the end of the line's fall meets the latch's decision and is small once the
line is down 0.4 ns earlier. Fix: wider devices on the close path of the row, with the opening
unchanged. In ctrl_buffer, wl_en's NAND went from 0.84 to 2.5 um and its inverter from 2 and 1 to
6 and 3 um. In the row decoder, the PMOS of wl_en in the predecode NAND4 went to 4 um, the predecode
driver to 2 and 4 um, and the row NAND2's PMOS on that input to 3 um (cells/gen_row_decoder.py). In
wl_driver, the shifter's pull-up MP2 went from 1 to 2 um with its pull-down MN2 from 6 to 10 um and
MN3 from 3 to 4 um, and the inverters after it from 1.5 um to 3 and 2.5 um. The line pull-down MN8
stays at 4 um, since at 5 um the row well dipped to -119 mV at fs and 0 C. The co-simulated access
bench at each locked corner then gave a row path fall 0.21 to 0.46 ns shorter, with the first
opening within 0.03 ns of before, and the timing table took the change (ss_cold 1.73 to 1.27 ns). The
slice's trip point came to 2.89 mV at ss_cold, 0.27 mV at tt and 0.14 mV at ff_hot. The energy bench
at tt read 13.26 pJ against 12.47 pJ before (signoff sim of the sources of this change).

A tighter output budget did not speed sap_en
--------------------------------------------

sap_en, the one XOR pin, leaves the sequencer 2.09 ns after its edge at the flow's slow corner, against
1.61 to 1.71 ns for a pin of one flip-flop: 0.57 ns of clock tree, 0.87 ns in its dfrtp_1 toggle
flip-flop, 0.39 ns in an xor2_2 and 0.25 ns in the buf_6 at the port (flow run of 2026-12-26 04:53
UTC). A flow run with sap_en's output delay at -0.65 ns instead of -1.0 ns, so that the resizer would
size that path up, left every cell of it as it was and ended with -0.288 ns of setup slack. The
constraint was taken out again.

The access waveform at ss_cold and 0 C (signoff sim of the sources of e0869ce) then showed that
sap_en's lateness does not set dout's lead. The column switches opened about 1.85 ns after csl_en's
source, the amplifiers fired 0.17 ns later, and dout settled 1.2 to 1.4 ns after sense_b. A stored 0
in the pair's BLB half rose late behind the PMOS half, but the NMOS column switch passes a high line
only to about 0.74 V there in any case.

dout three gates behind its set at ss_cold
------------------------------------------

In a bench of one write driver at ss_cold and 0 C (data lines held at 0.17 and 0.74 V, as in the
access bench at the fire edge), dout rose 1.23 ns after sense_b crossed half VDD but fell in 0.88 ns.
A rising dout waited for set_b, then q of the NAND latch, then q_b, then the output inverter's PMOS.
Fix: set_b drives a 4 um PMOS on dout and reset_b, through one inverter, a 2 um NMOS, and a keeper
with L 1 um devices holds dout between reads and through power-down. In the same bench dout rose in
0.97 ns and fell in 0.90 ns.

Amplifiers fired as the selects opened at sf and 0 C
----------------------------------------------------

The co-simulated access bench at sf, 0 C, 1.62 V and 3.15 V (signoff sim, the drive change above in)
gave 33.7 mV of data-line split at the fire edge, against the 66 mV that six sigma of the read
amplifier's offset asks, though every read was correct. The data lines had not yet moved when sense_b
fell. In a bench of the column decoder alone (60 fF on each select, 80 fF on sense_b) the amplifiers
fired 24 ps after the select crossed half VDD at sf and 0 C, against 51 to 134 ps at the locked
corners: the select's path from busy has three PMOS-driven rising edges and the sense clock's path has
fewer. The schematic's note that the amplifiers fired after the pulse had ended was wrong at every
corner. Fix: sense_b fires from busy_d10, two inverters later, which puts the fire 0.12 to 0.24 ns after
the selects cross half VDD at the six corners of that bench, still before they fall. The access
bench then gave 349.0 mV at sf and 0 C and 426.7 mV at ss_cold and 0 C (212.3 mV before), with
dout settled 0.747 ns ahead of data_valid at ss_cold and 0 C (signoff sim of this change's sources).

Data-line split at ff_hot after the faster close
------------------------------------------------

The whole CI run of caeb3de, the first with the row's faster close, read 0 bit errors at every
corner but put the data-line split at the fire edge at 20.6 mV at ff_hot, against the project's own
66 mV. Two of the 128 reads of that corner are low, both of row 8: the first read of address 17
(20.6 mV) and the second read of address 16 (91.3 mV). Every other read gives 164.8 mV or more, and
the other corners 343.6 to 507.5 mV. The pattern bench at ff_hot on the sources just before the
row's faster close (signoff sim, the dout drive and the later fire already in) had read 162.6 mV.

In the low read the wordline opened and closed as in the reads around it and san rose at the same
time, but bit 0's data lines moved only 20 mV when the column switches opened and the amplifiers
fired, where a resolved pair pulls one line 0.6 V down within 0.2 ns. The amplifier still took the
right value. The pattern bench does not save the pairs of the other columns or the selects, so we
could not tell a pair left unresolved from a select that did not open. The next step is a pattern
run at ff_hot that saves column 1's pair and both selects. Not mended: the row stays in
signoff/pending with its figure.

Runt column select at ff_hot
----------------------------

A pattern run at ff_hot on the sources of 668e2f2 (signoff sim of the checkerboard half to 1100 ns,
with column 1's pair, both selects and the column decoder's nodes saved) found the cause of the low
split above. The pair had resolved: bl1 and blb1 stood 1.5 V apart when the switches opened. The
select had not opened. csl_odd peaked at 0.75 V in that read, and in the reads of the same run the
selects peaked anywhere from 0.75 to 2.0 V. The read pulse ran from busy to busy_d7, about 0.35 ns
at ff_hot, but the pulse's own path (window, open, the select's NAND and its 6 um driver) needed most
of that to rise, so window and open were runts whose height turned on a few picoseconds. The same
run with device bypass off read that read correctly but gave runts (1.26 to 1.5 V) in four other
reads, so the pulse itself was marginal, not the bench's options. In a bench of the column decoder
alone (60 fF on each select) the select peaked at 1.36 V at sf, 0 C and 1.45 V at sf_hot.

Fix: the read pulse ends on busy_d9, two inverter delays later. In the same decoder bench the
select's width between half-VDD crossings went from 0.22 to 0.30 ns at ff_hot and from 0.49 to
0.63 ns at ss_cold, and its peak from 1.89 to 1.98 V at ff_hot; the fire still comes 0.12 to 0.24 ns
after the select crosses half VDD, since sense_b still fires from busy_d10.

A pattern run at ff_hot through d_cosim with xtrtol 10 and the later pulse end (signoff sim, both
halves to 1980 ns) then read 0 bit errors, every select of the 128 reads peaked at 1.996 V, and the
data-line split at the fire edge was 604.0 mV at worst (20.6 mV in the whole CI run of 900db08). Each
half took 24 minutes on an otherwise idle machine. In the whole CI runs of a1fe3cf and 53b47bf, with
every core busy, a corner's pattern run took 40 to 46 minutes of wall time, inside the bench's
60-minute time-out (raised to 90 minutes for those two runs, and set back to 60 after them, since a
longer time-out would only have hidden a slower run). The whole CI run of a1fe3cf
gave 446.2 mV (sf_hot) to 604.0 mV (ff_hot) at the five corners, with 0 bit errors, and read energy
at tt rose from 13.41 to 13.47 pJ with the longer select.

Co-simulation at trtol 1
------------------------

Every co-simulated run printed "Reducing trtol to 1 for xspice 'A' devices": ngspice lowers the
truncation tolerance from its default of 7 to 1 in any circuit with XSPICE devices, unless the
control variable xtrtol is set. That, more than the bridges' breakpoints, is why the co-simulated
benches took about twice their bench-timed CPU time. The first 300 ns of the checkerboard half at tt
(sources of 668e2f2, one core each, ngspice rusage) took 132 s replayed at trtol 10, 363 s through
d_cosim at trtol 1 (9882 accepted and 3233 rejected timepoints against 3398 and 676), and 174 s
through d_cosim with xtrtol 10. Fix: the pattern bench runs the sequencer through d_cosim with
xtrtol 10, the tolerance its replay ran at, and no longer replays recorded outputs. The access,
wake, restore, powerdown and energy benches keep trtol 1, the tolerance their signed-off figures
were made at. In the whole CI run of a1fe3cf the co-simulated pattern bench took 259.2 CPU-minutes,
24.4 to 27.9 a half, against 209.0 replayed in the run of 900db08.

Bench clock edges seen late by adc_bridge
-----------------------------------------

In the same runs the sequencer's outputs crossed half VDD 3 to 77 ps later, and by a different
amount at each edge, through d_cosim than in the replay. adc_bridge sees the clock only at a
timepoint, and the clock's one breakpoint an edge was at the edge's start, so each edge was passed
on at whatever step followed its 50% crossing 50 ps later. Fix: the bench clock has a second
breakpoint 1 ps past each 50% crossing, so every edge reaches the sequencer 1 ps late, plus the
bridges' own 1 ps each. The access bench at ss_cold then read read_ns 11.766 ns at 0 C and 11.765
ns at 70 C (11.79 and 11.78 ns before), with dout settled 0.753 and 0.869 ns ahead of data_valid
(signoff sim, the column decoder's later pulse end also in). The second breakpoint costs time where
nothing else moves: in the whole CI run of a1fe3cf the powerdown bench, with its 2 us sleep, took
13.6 CPU-minutes against 9.5 in the run of 900db08.

Row well dragged by the plate as the line closes
------------------------------------------------

The row well node still dipped 126.0 mV below VPP at crossing H (ff, 70 C, 1.98 V, 3.45 V, high
passives) and 98.2 mV at fs_cold, as the line closed (wordline bench, signoff sim on the sources of
8c7b0d3). Two attempts made it deeper. A wider MP11, the PMOS that ties the node to VPP with its gate
on the line: W 5 um gave 132.3 mV at H and 109.4 mV at fs_cold, W 8 um 138.1 and 119.2 mV. Larger C2
and C3 in the same ratio: 2.6 and 3.7 um squares gave 132.4 and 104.7 mV, 3 and 4.3 um 133.3 and
107.7 mV. The waveform at H showed why: as the line fell 3.4 V in 0.2 ns it pulled the plate to
-0.48 V through C1, since the plate's 1.5 um pull-down MN10 could not hold it, and the plate pulled
the well node down through C2.

Fix: MN10 at 3 um. At the five locked corners and the eight crossings at which make crossings runs
the wordline bench, the node then stays within 61 mV of VPP (H; -42 to -53 mV at the locked
corners), the well rides at least 92 mV above the line through the kick (74 mV before), the boost
peaks at 4.73 V at most, and the rise and fall move by under 3 ps. The plate's rise comes about 40
ps later, from the larger gate on plate_pre (signoff sim of the wordline bench at each of those
corners). The whole CI run of 53b47bf gave -41.7 to -53.3 mV at the locked corners, stored_high
1.9245 V (1.9255 V before) and 13.52 pJ a read at tt (13.47 pJ before).

Metered energy copy stopped on 53b47bf
--------------------------------------

``make -j2 energy-breakdown`` on the sources of 53b47bf, after its whole CI run, stopped the metered
copy of the energy bench at 118.75 ns with "Timestep too small", on node xdut.xwld3.c, the level
shifter of row 3, which that bench never selects. The energy bench itself, the same
circuit without the meters, ran to its end in CI (13.52 pJ). The same target on a1fe3cf, before the
plate's pull-down was widened, ran through (13.47 pJ, within 0.01% of its energy bench). Not
mended: the datasheet keeps the table of a1fe3cf and says so.

Time-outs on a slower machine
-----------------------------

The landing CI run of f2ea940 passed in 3491 s. The CI run of 679dc37, whose benches and circuits
are the same, exited 1 after 5376 s: every pattern corner hit its 60-minute time-out, and the
access bench at ss_cold, 0 C and the wake bench at ss_cold hit the 30 minutes that signoff gives a
deck. A whole run of ff76c66 on a clean clone of our own failed the same way in 93 minutes. No figure
had moved. Our machine runs one ngspice thread at about half the speed of the one of the run of
53b47bf, on which the time-outs were set:

- A checkerboard half of the pattern bench at tt (plain ngspice on the deck that signoff wrote,
  three to seven runs sharing the eight cores, ngspice's rusage) took 3300 s for 44,815 time points
  and 190,798 Newton iterations. In the whole CI run of 53b47bf a half took 25.6 to 29.5
  CPU-minutes.
- The access bench at ss_cold took 23.6 minutes at 0 C and 22.8 at 70 C, the wake bench at ss_cold
  21.4 (signoff sim, six to seven runs sharing the cores), against 11.2 and 10.6 CPU-minutes in the
  run of 53b47bf. The powerdown bench took 26.8 minutes alone at the end of our failed run.

A pattern run holds two ngspice processes in one of signoff's eight slots, so beside the other
benches each half gets about 0.6 of a core and runs for about 1.7 times its CPU time.

Runs of the first 300 ns of the checkerboard half at tt that did not go in (plain ngspice, three to
six runs sharing the cores; the same deck took 436 s in one run and 472 s in another):

- The bench clock with only its breakpoint 1 ps past each 50% crossing, not the one at the start
  of each edge: 395 s against 436 s. The other co-simulated benches read the clock's edges off its
  saved points, which that breakpoint places, so a gain of 9% was not taken.
- No clock breakpoints at all: 258 s, but edges reached the sequencer up to 0.24 ns late in the
  edges we read, the fault of "Bench clock edges seen late by adc_bridge".
- d_cosim's output delay at 100 ps in place of 1 ps: 370 s with the single breakpoint, 467 s with
  both, within the spread of repeated runs.
- The clock from a digital oscillator (d_osc) or from a clock inside the co-simulated Verilog:
  Icarus printed "time reversal" each time ngspice rejected a step past an edge, which signoff
  counts as an error.

The time points cluster at the clock's edges: nearly four in ten of them fall in the 0.1 ns after
an edge starts, since ngspice restarts its step after each breakpoint at a tenth of the step before.

Fix: the pattern bench has 150 minutes and the short co-simulated benches 60 each. A time-out
guards against a hung run, and no figure, limit or corner changed. The whole CI run of 6f6b84a on a
clean clone exited 0 in 126.9 minutes and 843.5 CPU-minutes, with the same figure for every row as
the run of 53b47bf. Its pattern halves took 90 to 101 minutes, its access bench at ss_cold 40
minutes, and its powerdown bench 30 minutes.
