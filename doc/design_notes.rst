Design notes
============

Each entry is a design failure met while building mobdram, with its cause and the fix that went in.
Figures name the run that showed them. All of them are schematic simulations.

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
