mobdram datasheet
=================

mobdram is a 256-bit embedded DRAM hard macro on SKY130 for the sample buffer of a wearable ECG and
motion chip. Each bit is one nfet_g5v0d10v5 access device (W 0.42 um, L 1 um) on a cap_mim_m3_1 of
about 40 fF with its plate at ground. Sixteen rows and sixteen folded bitline pairs hold 32 words of
8 bits. Every read is destructive and carried out in full: the pair is isolated from VBLP, the
wordline connects the cell, the charge is shared, a cross-coupled latch senses it against the
unselected line, and the latch restores the row through a wordline lifted above VPP.

The macro is driven by mobdram_seq, a 400 MHz sequencer that uses both clock edges, so every pin
edge falls on a 1.25 ns grid. In power-down VDD and VPP stay up, the periphery is gated off, every
wordline is clamped to ground and a retention leg of the half-VDD generator holds the pairs.

Features
--------

- 256 bits as 32 x 8, one access every 20 ns (eight clock cycles).
- Wake from power-down to a valid read in 44.3 ns at ss_cold, against 150 ns.
- data_valid and row_ready apart: row_ready rises only when the restore is complete.
- Restore through a boosted wordline, so a stored 1 returns to within 150 mV of VDD at 1.98 V.
- Power-down current of VDD and VPP together well under 1 uA at ff_hot.
- Column slice drawn in Magic, DRC and LVS clean, and simulated extracted in every macro bench.

Block diagram
-------------

::

   clk, rst_n, sleep, req, write, addr, wdata          data_valid, row_ready, awake, ack
            |                                                   ^
   +--------v---------------------------------------------------+--+
   | mobdram_seq (sky130_fd_sc_hd, 400 MHz, both edges)            |
   +--------+------------------------------------------------------+
            | pd eq ra ca wl_en san_en sap_en wlb_en csl_en we din
   +--------v----+   +-------------+   +-----------+   +-----------------------+
   | ctrl_buffer |-->| row_decoder |-->| wl_driver |-->| 16 column slices      |
   +-------------+   +-------------+   |  wl_boost |   | (cells, equalize,     |
   | vhalf_gen   |------ VBLP -------->| x16       |   |  latch, column switch)|
   +-------------+                     +-----------+   +-----------+-----------+
                     +----------------+   +--------------+         |
                     | column_decoder |-->| write_driver |<--------+  dl, dlb
                     +----------------+   | x8           |--> dout[7:0]
                                          +--------------+

Pins
----

Macro pins, with the load each input presents on the schematic at tt (the charge a 1.8 V ramp
draws into the first gate). wl_en now enters a NAND with the internal eqb, like san_en, and was not
measured again.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Load
     - Function
   * - vdd, vpp, vss
     - supply
     -
     - 1.8 V periphery and bitlines, 3.3 V wordlines, ground
   * - pd
     - in
     - 5.3 fF
     - power-down
   * - eq
     - in
     - 3.5 fF
     - equalize the pairs to VBLP; pd forces it inside
   * - ra[3:0], ca
     - in
     - 1.8 to 7.5 fF
     - row address, word select
   * - wl_en
     - in
     - about 2.4 fF
     - fires the decoded wordline once eq has let go inside the macro
   * - san_en, sap_en
     - in
     - 2.4 fF
     - NMOS and PMOS halves of the latches
   * - wlb_en
     - in
     - 1.8 fF
     - lifts the selected wordline above VPP for the restore
   * - csl_en, we
     - in
     - 1.8 fF
     - column select, write
   * - din[7:0]
     - in
     - 5.3 fF
     - write data
   * - dout[7:0]
     - out
     - rated into one gate and 20 fF of route
     - read data, held until the next access

Sequencer pins:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk, rst_n
     - in
     - 400 MHz clock, asynchronous reset released on a rising edge; reset leaves the macro in power-down
   * - sleep
     - in
     - power-down request, taken between accesses
   * - req, write, addr[4:0], wdata[7:0]
     - in
     - access request, held until ack
   * - ack
     - out
     - request taken
   * - data_valid
     - out
     - dout is correct from this edge until the next access starts
   * - row_ready
     - out
     - the row is restored and the pairs are equalizing
   * - awake
     - out
     - wake count complete, requests are taken

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - VPP
     - 3.15 V
     - 3.30 V
     - 3.45 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Clock
     -
     - 400 MHz
     - 400 MHz

Absolute limits: VPP at most 3.45 V, and the boosted row node of the selected row at most 5.0 V
(wordline bench, row_max_v at every corner). The thick-oxide devices of the wordline path carry the
boosted node; every other device is a 1.8 V device.

Timing
------

One access takes eight cycles from the rising edge at which the sequencer takes a request. The
edges, in ns from that edge, come from one table (mobdram/timing.py), which the sequencer, the slice
benches and the behavioural model of the macro all take.

.. list-table::
   :header-rows: 1

   * - ns
     - Edge
     - Event
   * - 0
     - rise 0
     - eq falls, ra, ca, we and din change, wl_en rises; the wordline opens once eq has let go
   * - 2.5
     - rise 1
     - wl_en falls; the line is shut before the NMOS half fires
   * - 3.75
     - fall 1
     - san_en rises
   * - 5.0
     - rise 2
     - sap_en rises
   * - 6.25
     - fall 2
     - csl_en rises; a read amplifier per bit fires from a self-timed pulse, or the drivers overwrite
       the selected latches
   * - 7.5
     - rise 3
     - wl_en rises again with the latches on
   * - 8.75
     - fall 3
     - wlb_en rises, the selected wordline is lifted above VPP
   * - 10.0
     - rise 4
     - data_valid rises on a read
   * - 13.75
     - fall 5
     - csl_en and wlb_en fall
   * - 15.0
     - rise 6
     - wl_en falls
   * - 16.25
     - fall 6
     - san_en and sap_en fall
   * - 17.5
     - rise 7
     - eq rises, row_ready rises

A write is the same cycle with we asserted. sleep is taken only between accesses, and an access
that has opened a wordline always runs to row_ready. On release of sleep pd falls at the next rising
edge and awake rises 12 cycles later. A reset during an access loses that row.

Each sequencer pin reaches the macro's bench driver 1.61 to 2.09 ns after its edge at the flow's
slow corner, with the flow's own transition, so every figure below that runs from a clock edge
includes that delay.

Electrical characteristics
--------------------------

From the whole CI run of 53b47bf (2026-12-26, eight cores), on the drawn and extracted column slice
with the other blocks as schematics. Every figure of the whole macro, the function figures among
them, comes from the macro driven by mobdram_seq through d_cosim. Each figure is measured on the
waveform. The read figures hold with each dout driving one gate (PMOS W 1 um, NMOS W 0.5 um, L 0.15
um) and 20 fF of route; a much heavier load, such as a long bus, makes dout settle after data_valid
at ss_cold, so the read fails, and dout must then be buffered.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Minimum
     - Typical
     - Maximum
     - Limit
   * - Read access, clock edge to data_valid
     - ss_cold, 0 and 70 C
     -
     -
     - 11.77 ns
     - 12 ns
   * - dout settled ahead of data_valid
     - ss_cold, 0 and 70 C
     - 0.748 ns
     -
     - 0.869 ns
     - 0.5 ns
   * - Wake, release of sleep to the first correct data_valid
     - ss_cold
     -
     -
     - 44.3 ns
     - 150 ns
   * - Stored high when row_ready rises
     - ss_cold, VDD 1.98 V, VPP 3.15 V
     - 1.9245 V
     -
     -
     - 1.83 V
   * - Worst-cell split after 1 ms at 70 C, less 3 sigma of offset
     - every corner, 20 samples
     - 112.6 mV (ss_cold)
     - 296.8 mV (tt)
     - 343.0 mV (ff_hot)
     - 100 mV
   * - Sense amplifier offset, sigma
     - every corner, 30 samples
     - 4.29 mV (fs_cold)
     - 4.88 mV (tt)
     - 5.04 mV (ff_hot)
     - 8 mV
   * - Power-down current, VDD and VPP
     - ff_hot
     -
     -
     - 0.059 uA
     - 1 uA
   * - Read energy, VDD and VPP
     - tt
     -
     - 13.52 pJ
     -
     - 5 pJ (not met)
   * - Half-VDD start-up from 0 V
     - every corner
     - 8.6 ns
     -
     - 22.9 ns
     - 50 ns
   * - Data-line split when the read amplifiers fire
     - every corner
     - 446.2 mV (sf_hot)
     - 553.0 mV (tt)
     - 599.0 mV (ff_hot)
     - 66 mV
   * - Boosted row node
     - every corner
     -
     -
     - 4.71 V (fs_cold)
     - 5.0 V

The function of the whole macro (checkerboard and its inverse written to all 256 cells, read, and
read again) gave 0 bit errors at every corner.

Read energy by block
--------------------

``make energy-breakdown`` on the sources of a1fe3cf (schematic, extracted slice, tt, after its whole
CI run) meters every supply pin of every block in a copy of the co-simulated energy bench. Its eight
reads cost 13.47 pJ each, the same as the energy bench beside it (13.466 pJ). On the sources of
53b47bf, whose energy bench reads 13.52 pJ, the metered copy stopped with "Timestep too small" at
118.75 ns on a node of an idle row's level shifter, so the table below is of a1fe3cf; the only circuit
change between the two is the wider plate pull-down in wl_boost (design notes, "Metered energy copy
stopped on 53b47bf").

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - VDD (pJ)
     - VPP (pJ)
   * - wl_driver
     - 16
     - 0.000
     - 3.615
   * - column_slice
     - 16
     - 2.535
     -
   * - ctrl_buffer
     - 1
     - 2.411
     -
   * - write_driver
     - 8
     - 1.363
     -
   * - column_decoder
     - 1
     - 1.291
     -
   * - wl_boost
     - 16
     - 0.057
     - 0.822
   * - row_decoder
     - 1
     - 0.695
     -
   * - vhalf_gen
     - 1
     - 0.677
     -
   * - Total
     -
     - 9.030
     - 4.437

The bench drivers on the pins, which stand for the sequencer, draw another 0.69 pJ a read, not
counted in the macro's figure.

Power-down
----------

With pd high the follower of the half-VDD generator is off and its retention leg holds VBLP, every
wordline is clamped and the pairs are equalized. VDD and VPP together draw 0.059 uA at ff_hot. The
wake bench shows VBLP 42.9 mV off VDD/2 at the first read after a sleep at ss_cold, which the split
bench covers by waking its generator against the load of the other fifteen pairs.

Retention
---------

From the Python model at tt (``make failures-csv`` on 53b47bf, after its whole CI run), fed by its
own simulations of the extracted slice and the access device. The worst of 256 cells keeps 345 mV of
split after 1 ms and 206 mV after 1 s at 70 C, and no bit falls below 100 mV until about 2 s, where
the stored 1s, which leak through their junctions, fail together. In the whole CI run of 53b47bf the model agrees with
the slice's transistors within 1.4% on the split, and its longest hold at 70 C with 100 mV of margin
is 963 ms at sf_hot. The model starts each stored 1 at VDD, above the level that the restore leaves,
so these splits and holds are upper bounds.

.. image:: retention.png

Drawn slice
-----------

One column slice (16 cells, equalize, latch and column switch) is drawn in Magic, 12.52 um by
66.3 um: 830 um2, or 51.9 um2 a bit. It is DRC clean and matches its schematic in LVS, and every macro
bench simulates it extracted.

.. image:: column_slice.png

Curves
------

The curves below are typed out by ``make plots RUN=53b47bf`` from the run folders of the whole CI
run of 53b47bf, and the retention curve from ``make failures-csv`` on the same sources.

A read at ss_cold and 0 C (access bench), from the clock edge that starts it: the wordline opens once
eq has let go, shuts before the latch fires, and opens again, lifted by the boost, for the restore.

.. image:: read_ss_cold.png

A wake at ss_cold (wake bench): sleep, pd, VBLP and data_valid.

.. image:: wake_ss_cold.png

Unmet rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Reason
   * - read_energy
     - 5 pJ
     - 13.52 pJ (tt)
     - the wordline opens twice a read, and the lines across the array and the sixteen pairs alone
       take about 4.5 pJ; three recorded attempts
