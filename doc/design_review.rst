Design review
=============

The plan was reviewed by reading before any design work, from three sides: ordinary operation,
limits and mode changes, and the budgets. A second reading of the plan against the specification
added the case marked S1. After the first landing read at 18.1 pJ, a breakdown of the energy bench
by block changed the plan, and a second review of the changed plan added R11 to R18. A third review,
of the plan for the sequencer and the model, added R19 to R30. The cost of CI is the last row. The
table keeps each finding, its severity, what was done and the test or run that covers it. Where a
covering bench has not been run at the corner the finding names, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Stored high misses VDD - 150 mV at ss, 0 C, VDD 1.98 V, VPP 3.15 V: with its gate at 3.15 V
       the L 1 um access device leaves the cell near 1.6 to 1.8 V.
     - serious
     - wl_boost kicks the wordline rail about 0.8 V above VPP for the restore, with a clamp that keeps
       it at or below 5.0 V.
     - restore bench, stored_high row at ss_cold (1.98 V, 3.15 V)
   * - R2
     - The access device leaks 12 to 214 pA at L 0.5 um and 70 C, so a stored 0 rises by most of
       VDD/2 in 1 ms.
     - serious
     - Access device at L 1 um (1.9 to 6.3 pA), Cs about 40 fF, and gmin 1e-15 S in the hold bench.
     - split bench (1 ms power-down hold at 70 C), split_margin at every corner
   * - R3
     - In power-down with floating pairs every stored 1 ends at Vgs 0 with Vds near VDD.
     - serious
     - vhalf_gen keeps a retention leg of at most 100 nA, and pd forces equalize inside bl_equalize.
     - split bench (hold in power-down), powerdown bench, wake bench
   * - R4
     - The skew corners played the wrong roles for level shifter contention and leakage.
     - serious
     - Corners fs_cold and sf_hot in the limits file, with the kit's meaning of fs and sf.
     - function_corners and split_margin at fs_cold and sf_hot
   * - R5
     - The offset budget left out voff mismatch, so a pair of 2 um2 devices gives about 7.8 mV at
       ss_cold.
     - serious
     - NMOS pair 5 um2 a device (W 5 um, L 1 um), PMOS pair 3 um2.
     - offset bench, sense_offset_sigma at every corner (30 seeds)
   * - R6
     - A strobe placed by the bench would turn read_ns and wake_ns into constants.
     - serious
     - Both figures come from the dout waveforms, and a wrong bit fails the figure.
     - tests/test_measure.py and tests/test_post.py (shifted edge, factor of 2, wrong bit,
       missing or garbled input)
   * - R7
     - Generator start-up budget sat on its 50 ns limit.
     - minor
     - Budget of 30 ns.
     - vhalf bench, vhalf_startup at every corner
   * - R8
     - The selected line carries Cs when the latch fires.
     - minor in the plan, serious as found
     - Found at -105 mV on the first slice (design notes). The wordline now closes while the latch
       decides and opens again for the restore, and the offset bench prints the systematic term.
     - offset bench of the slice's own configuration (systematic_mv at tt, ss_cold and ff_hot),
       pattern bench at every corner
   * - R9
     - The energy budget was low on the bitlines.
     - minor
     - Latch gate area no larger than the offset needs.
     - energy bench, read_energy at tt
   * - R10
     - CPU time of the longest runs was not measured.
     - minor
     - One pattern run, one split sample and one offset sample are timed on one thread; the README
       lists them beside the plan's budget.
     - README, CPU time table
   * - S1
     - dout is latched on writes too and held through power-down, so a word already on dout can pass
       for a fast read when the next read expects the same word.
     - serious
     - Every timed read in the access and wake benches follows a read of the complement word, both a
       0x00 and a 0xFF result are timed and the slower reported, and the measurement fails a bit that
       already holds its expected level at the start edge.
     - access and wake stimuli in mobdram/stimulus.py, tests/test_measure.py
       (test_a_stale_correct_bit_cannot_pass_for_a_fast_read)

   * - R11
     - The boost lifted VWL, the rail of the level shifters, inverters and n-wells of all sixteen
       wordline drivers: 7.5 pJ of VPP a read at tt against 0.8 pJ planned.
     - serious
     - Each row has its own boost (wl_boost), which kicks only its own line and its own well node,
       decoded by the row's select, so fifteen rows stay quiet.
     - energy bench and the per-block breakdown (``make -j2 energy-breakdown``); wordline bench
   * - R12
     - The control pins fanned out to sixteen slices straight from the bench drivers, whose 1.6 pJ
       a read was not counted, and each pin loaded its driver with sixteen columns of gates.
     - serious
     - ctrl_buffer buffers every control input from the macro's vdd behind one minimum gate, and the
       lines across the array carry their wiring from the extracted slice.
     - energy bench and breakdown (ctrl_buffer row); pin capacitances in the README
   * - R13
     - A boosted PMOS in a well at VPP forward-biases its drain junction by about 0.8 V.
     - serious
     - The wordline pull-up sits in a well on the row's own well node, which the boost lifts about
       0.1 V further than the line; the node rests at VPP through a PMOS gated by the line. The
       closing line had pulled the boost plate below vss through its kick capacitor, and the plate
       pulled the node 98.2 mV below VPP at fs_cold and 126.0 mV at VPP 3.45 V; the plate's
       pull-down is now 3 um, and the node stays within 53.3 mV of VPP (design notes, "Row well
       dragged by the plate as the line closes").
     - wordline bench at every corner: row wordline_well_margin (well node against the line and VPP,
       at least -100 mV), wordline_boost_peak (at most 5.0 V); make crossings at the VPP 3.45 V
       crossings. Junction currents are not read out; the bench reports the junction voltages
       instead.
   * - R14
     - Full-swing data lines cannot fit the energy: 4.0 pJ a read in the data path.
     - serious
     - The data lines rest at VBLP, a shared column decoder opens the switches of a read for a
       self-timed pulse, and a clocked PMOS-input amplifier per bit decides. The swing is set by
       charge sharing with the resolved pair (several hundred mV), not 0.3 V.
     - read_access at ss_cold, 0 and 70 C, with the data-line split at the fire edge printed
       (access bench, dl_split_mv: 234 and 254 mV); energy bench; ``make readamp``, the
       amplifier's offset over 30 mismatch samples at each corner (sigma 9.2 to 11.0 mV, run outside CI)
   * - R15
     - A boost released after the wordline closed pulled the driver node below VPP.
     - serious
     - wlb_en falls at 13.75 ns with the line still open; inside wl_boost the pull-up reconnects only
       after the plate is back at vss.
     - wordline bench at every corner (wordline_well_margin covers the node against VPP)
   * - R16
     - The energy table had rows that cancel.
     - minor
     - The budget was replaced by the measured breakdown by block.
     - design notes, energy attempts
   * - R17
     - eq at 16.75 ns lay off the sequencer's 1.25 ns grid.
     - minor
     - eq rises at 17.5 ns, with row-ready.
     - stimulus timing (mobdram/stimulus.py); the sequencer is not built yet
   * - R18
     - The smaller latch raises the tilt from the cell on the selected line.
     - minor
     - The wordline stays closed while the latch decides, as before.
     - offset bench of the slice's own configuration, both rows, no mismatch, at tt, ss_cold and ff_hot
       (systematic term printed)
   * - R19
     - wl_en fell at 3.0 ns, off the sequencer's 1.25 ns grid.
     - serious
     - wl_en rises at the start edge and falls at 2.5 ns; ctrl_buffer opens the wordline only once
       eq has let go inside the macro, so the share starts as early as the pair allows. Closing at 3.75 ns was not taken:
       it moves sensing and dout 1.25 ns later, past the 12 ns of read_access.
     - split_margin at every corner, the offset bench's systematic term, read_access (design notes,
       "Latch fired on an open wordline")
   * - R20
     - wl_en changed on both clock edges, which a single flip-flop cannot make.
     - serious
     - The sequencer makes such a pin the XOR of a rising-edge and a falling-edge toggle flip-flop.
       The flow's slow corner then put those pins 0.35 ns behind a plain flip-flop, so wl_en now
       changes on rising edges only and the XOR is left to sap_en. A tighter output budget on sap_en
       left its path as it was; dout's lead on data_valid is set by the column path and dout's drive,
       not by sap_en (design notes, "A tighter output budget did not speed sap_en").
     - flow_setup_slack and flow_hold_slack; tests/test_timing.py
       (test_the_wordline_enable_changes_on_rising_edges_only)
   * - R21
     - Zero-delay RTL would make read_ns a cycle count.
     - serious
     - read_ns runs on the waveform from the bench clock's 50% crossing to data_valid after its bench
       driver, with dout settled before it, and each sequencer output waits its own slow-corner
       clock-to-output delay from the flow. At data_valid 11.25 ns this read 12.15 ns at ss_cold, so
       data_valid rises at 10.0 ns.
     - read_access at ss_cold, 0 and 70 C (co-simulated access bench); tests/test_cosim_post.py
   * - R22
     - The split and offset benches were timed apart from the macro.
     - serious
     - One table, mobdram/timing.py, types out the RTL's parameters and times the slice benches and
       the Icarus model of the macro; the slice benches shift their wordline edges by the macro's
       row path at their corner.
     - tests/test_timing.py (the committed .svh equals the table); row_path_table on the pattern
       bench at every corner
   * - R23
     - CI could not absorb the co-simulation and the flow.
     - serious
     - Every macro bench runs through d_cosim. ngspice lowers trtol to 1 in a circuit with XSPICE
       devices, which is why a co-simulated pattern half first took 37 CPU-minutes against 11.5
       replayed. With xtrtol 10, the tolerance it had replayed at, the pattern bench's first 300 ns
       at tt took 174 s against 132 s replayed, so it runs the sequencer through d_cosim and no
       longer replays recorded outputs. The short macro benches keep trtol 1, at about twice their
       bench-timed CPU time. What this leaves over 30 minutes is in the README.
     - README, CPU time per bench from the final whole run; design notes, "Co-simulated pattern
       bench at three times the CPU" and "Co-simulation at trtol 1"
   * - R24
     - A fixed request waveform could drop or double an access.
     - minor
     - A host module in the same Icarus run holds req until ack; each per-access figure counts the
       data_valid pulses on the waveform, and every bench fails when the counts differ from its
       stream.
     - tests/test_cosim_post.py (a missing data_valid, a missing access); energy bench
   * - R25
     - The model left out the wordline coupling and VBLP terms.
     - minor
     - The model takes dVc from a slice simulation of a wordline pulse with the cell at VBLP.
     - model_agreement at tt; model.hold_ms
   * - R26
     - A hold at 27 C cannot test the leakage term.
     - minor
     - The model bench prints the same comparison after a 1 ms hold at 70 C on the tt process
       (split_error_hot_pct).
     - model bench at tt
   * - R27
     - The split bench's generator drove one slice.
     - minor
     - The split bench hangs the other fifteen pairs on VBLP (1.5 pF through 200 Ohm) and prints
       VBLP's error at the first read after the hold (vblp_error_mv). The fifteen other latches
       do not fire in that bench, which the macro's do.
     - split_margin at every corner, vblp_error_mv printed
   * - R28
     - data_valid had 0.25 ns of setup at ss_cold.
     - minor
     - data_valid rises at 10.0 ns. dout is driven straight from the read amplifier's set and reset
       instead of through a NAND latch, which took 0.26 ns from a rising dout at ss_cold, and it
       settled 0.747 ns ahead of data_valid at ss_cold and 0 C in the access bench of that change.
     - data_valid_setup (own row, at least 0.5 ns) at ss_cold, 0 and 70 C
   * - R29
     - The latch fired with the wordline open at every corner but ff_hot.
     - serious
     - As R19, with wl_en on one flip-flop (R20). With the slice benches on the macro's timing, the
       end of the line's fall still moved the slice's trip point to 17.3 mV at ss_cold, so the row's
       close path was widened and the line now shuts 0.21 to 0.46 ns sooner at the locked corners
       (2.89 mV at ss_cold; design notes, "Trip point moved by the wordline's fall at ss_cold").
     - wordline_shut_at_fire (own row, at most 0.3 V) on the pattern bench at every corner;
       slice_offset at tt, ss_cold and ff_hot
   * - R30
     - The data-line split at the read amplifiers was 46.7 mV at sf and 0 C.
     - minor
     - At sf and 0 C the amplifiers fired 24 ps after the selects crossed half VDD, before the data
       lines had moved, because the select's path from busy has three PMOS-driven rising edges. The
       sense clock now fires two inverters later, 0.12 to 0.24 ns after the selects open; the access
       bench at sf, 0 C, 1.62 V and 3.15 V went from 33.7 to 349.0 mV (design notes, "Amplifiers fired
       as the selects opened at sf and 0 C").
       The row then caught a runt select at ff_hot: the read pulse from busy to busy_d7 was too
       short for the select's own path, which peaked at 0.75 to 2.0 V from read to read, and one
       read's data lines moved 20.6 mV. The pulse now ends on busy_d9; a pattern run at ff_hot gave
       604.0 mV at worst with every select at 1.996 V (design notes, "Runt column select at
       ff_hot"), and the whole CI run of 53b47bf 446.2 to 599.0 mV at the five corners.
     - data_line_split_at_fire (own row, at least 66 mV) on the pattern bench at every corner; the
       access bench at sf and 0 C in make crossings
   * - R31
     - dout had no stated load; the model's holds read as exact, though it starts each 1 at VDD.
     - minor
     - Pins tables and read figures name one gate and 20 fF; the holds are called upper bounds.
     - documents only, no run
   * - C1
     - A whole CI run took about 49 minutes on eight cores against the 30 minutes aimed at: the
       pattern bench ran 30 to 38 minutes a corner.
     - serious
     - The split sweep became a trip search and its wordlines bench drivers; the stimulus became
       B sources with one breakpoint an edge; the pattern bench runs its two halves side by side;
       the macro's offset samples search row 0 alone at a relative tolerance of 1e-4. The whole CI
       run went from 54 to 37 minutes. Device bypass in the pattern bench and in the offset search,
       0.1 ns steps in the half-VDD bench and the two sign-off configurations side by side then took
       it to 28.1 to 29.1 minutes in five runs, within the 30 aimed at by one to two minutes. A
       landing machine 4% slower than this one would not hold it.
     - README, CPU time table, from the whole CI run of 5f970f8
   * - C2
     - With the sequencer in the macro benches, the flow, the model and the sequencer's benches, a
       whole CI run of f444b8f took 40.3 minutes on eight cores (274.7 CPU-minutes) against the 30
       aimed at, the run of 900db08, with the faster row close, 48.2 minutes (328.8 CPU-minutes),
       the run of a1fe3cf, with the pattern bench co-simulated, 56.8 minutes (371.6
       CPU-minutes), and the run of 53b47bf 57.9 minutes (385.3 CPU-minutes). On a machine with
       ngspice threads about half as fast, the run of 679dc37 hit the time-outs, and that of
       6f6b84a took 126.9 minutes (843.5 CPU-minutes).
     - serious
     - The pattern bench runs through d_cosim at xtrtol 10 (270.9 CPU-minutes in the run of
       53b47bf against 209.0 replayed); at ngspice's trtol 1 for XSPICE circuits it would have cost
       about 370. The short co-simulated benches keep trtol 1 and take about twice their bench-timed
       CPU time. The pattern bench has 150 minutes and the short co-simulated benches 60, for the
       slower machine. Not within 30 minutes: 843.5 CPU-minutes take 105 minutes on eight cores even
       with every core busy. Recorded, not mended.
     - README, CPU time table, from the whole CI run of 6f6b84a; design notes, "Time-outs on a
       slower machine"

Not accepted: drain-junction leakage of 16 to 25 fA at 70 C was said to drain 16 to 25 fC in 1 ms.
1 fA for 1 ms moves 1e-18 C, about 0.02 fC, so the subthreshold current of R2 dominates.
