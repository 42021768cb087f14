# mobdram

mobdram is a 256-bit 1T1C embedded DRAM hard macro on SKY130, the sample buffer of a wearable ECG
and motion chip. It holds its data as charge while the chip sleeps, wakes from power-down to a valid
read within 150 ns, and carries out every read in full: isolate, connect, share, sense, restore.

The array has 16 rows and 16 columns of folded bitline pairs, with even rows on BL and odd rows on
BLB. A word is 8 bits and a 2:1 column mux selects one of the two interleaved words of a row, so bit
i of word w sits in column 2i + w. A logical 1 is always a high cell, and the column path inverts the
data of odd rows on both the write and the read side.

```
   pd eq san_en sap_en wl_en wlb_en csl_en we ca ra0
     |
 +-------------+  wli, pdi      +-------------+  sel x16  +-----------+  wl x16
 | ctrl_buffer |--------------->| row_decoder |---------->| wl_driver |-----------+
 +-------------+                +-------------+     +---->|  + boost  |<-- vpp    |
     | eqi eqb san sapb                    wlbi ----+     +-----------+  x16      |
     v                                                                            v
 +-----------+  vblp   +--------------+--------------+------- ... -------+
 | vhalf_gen |-------->| column_slice | column_slice |    16 slices      |
 +-----------+         +------+-------+------+-------+------- ... -------+
                              | dl/dlb (two columns a bit), csl_even, csl_odd
 +----------------+    +------+-------+
 | column_decoder |--->| write_driver | x8 <-- din[7:0], --> dout[7:0]
 +----------------+    +--------------+
```

## Results

Every figure below comes from the whole CI run of 53b47bf on a clean clone (`HOME` empty, `CI=true
bash .ci/run`, 2026-12-26 from 12:16 UTC, eight cores), unless its row names another run. The whole
CI run of 6f6b84a, with the same circuits and benches and longer time-outs, printed the same figure
for every row (the one that signoff judges, the worst over the corners). The
pattern, access, wake, restore, powerdown and energy benches run mobdram_seq in Icarus through
d_cosim, each sequencer output behind its own slow-corner delay from the flow. The drawn column slice is extracted (capacitance only) in every macro and slice
bench; every other block is simulated from its xschem schematic with the wire loads estimated in the
level above it, which is why signoff's table says "on the schematic" for every row of
signoff/mobdram.toml. The model's figures come from the Python model fed by its own block runs.

| row | limit | corner | figure | source | status |
|---|---|---|---|---|---|
| function_typical, function_corners | 0 bit errors | every corner | 0 at each corner, in both halves | slice extracted, co-simulated | met |
| wake_up | at most 150 ns | ss_cold | 44.3 ns | slice extracted, co-simulated | met |
| wake_up_stretch | at most 80 ns | ss_cold | 44.3 ns | slice extracted, co-simulated | met (stretch) |
| wake_from_settled_sleep (own row) | at most 2 mV | ss_cold | 0.044 mV of VBLP drift in the last 100 ns of the sleep | slice extracted, co-simulated | met |
| read_access | at most 12 ns | ss_cold, 0 C and 70 C | 11.77 ns at 0 C, 11.77 ns at 70 C | slice extracted, co-simulated | met |
| data_valid_setup (own row) | at least 0.5 ns | ss_cold, 0 C and 70 C | 0.748 ns at 0 C, 0.869 ns at 70 C | slice extracted, co-simulated | met |
| split_margin | at least 100 mV, mean less 3 sigma, 20 samples | every corner, 70 C | 296.8 (tt), 112.6 (ss_cold), 343.0 (ff_hot), 259.2 (fs_cold), 181.0 mV (sf_hot) | slice extracted | met |
| sense_offset_sigma | at most 8 mV sigma, 30 samples | every corner | 4.88 (tt), 4.82 (ss_cold), 5.04 (ff_hot), 4.29 (fs_cold), 4.90 mV (sf_hot) | slice extracted | met |
| stored_high | at least 1.83 V | ss, 0 C, 1.98 V, 3.15 V | 1.9245 V | slice extracted, co-simulated | met |
| powerdown_current | at most 1 uA | ff_hot | 0.059 uA | slice extracted, co-simulated | met |
| read_energy | at most 5 pJ | tt | 13.52 pJ | slice extracted, co-simulated | unmet, in signoff/pending |
| vhalf_startup | at most 50 ns | every corner | 8.6 to 22.9 ns | schematic | met |
| wordline rows (own) | rise at most 1.25 ns, fall at most 0.75 ns, well margin at least -100 mV, peak at most 5.0 V, idle row at most 100 mV | every corner | rise 0.66 to 0.83 ns, fall 0.52 to 0.62 ns, well margin -53.3 mV at worst (ff_hot), peak 4.71 V, idle row 0.05 mV | schematic | met |
| wordline_shut_at_fire (own row) | at most 0.3 V | every corner | -0.000014 V at worst (fs_cold): the line is at 0 V when the NMOS half fires at every corner | slice extracted, co-simulated | met |
| row_path_table (own row) | within 0.15 ns | every corner | -0.07 to -0.04 ns | slice extracted, co-simulated | met |
| data_line_split_at_fire (own row) | at least 66 mV | every corner | 446.2 mV (sf_hot) to 599.0 mV (ff_hot) | slice extracted, co-simulated | met |
| model_agreement | at most 10% | tt | 1.37% (1.29% after a 1 ms hold at 70 C, printed) | model against the extracted slice | met |
| model_hold (own row) | at least 1 ms | sf_hot, 70 C | 963.1 ms, an upper bound: the model starts each stored 1 at VDD, above the level the restore leaves | model | met |
| hold_time_stretch | at least 4 ms | every corner, 70 C | 963.1 ms (sf_hot) to 1549.4 ms (ff_hot), upper bounds for the reason in model_hold | model | met (stretch) |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | Icarus | 0 and 0 | RTL | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | the flow's slow and fast corners, 5% derate | 0, +0.062 ns (slow), +0.079 ns (fast) | routed netlist | met |
| column_slice: DRC, LVS | 0 errors, match | | clean, match | extracted | met |
| column_slice: slice_offset (own row) | within 8 mV | tt, ss_cold, ff_hot | 0.27, 2.89 and 0.14 mV | extracted | met |
| read_amplifier_offset (own, `make readamp` on the code of d36a9e9, outside CI) | at most 39 mV sigma, 30 samples | every corner | 9.47 (tt), 9.27 (ss_cold), 11.03 (ff_hot), 9.20 (fs_cold), 9.56 mV (sf_hot) | write_driver schematic | met, not run again; the amplifier is unchanged since, but its output stage to dout was redrawn |

mobdram's sign-off ends SIGNOFF OPEN with 26 of 27 rows met; read_energy is on the pending list.
The data-line split at ff_hot, 20.6 mV in the run of 900db08, was a runt column select: the read
pulse now ends two inverter delays later (design notes, "Runt column select at ff_hot"). The row
well, which dipped 98.2 mV below VPP at fs_cold and up to 126.0 mV at the crossings with VPP 3.45 V,
now stays within 53.3 mV of VPP at the locked corners and 61.1 mV at the crossings (design notes,
"Crossings of the specification's ranges"): the closing line had dragged it down through the boost
plate (design notes, "Row well dragged by the plate as the line closes"). column_slice
ends SIGNOFF PASS. Both pass their planted faults (four in all). The read energy stays above 5 pJ after three recorded attempts; the design
notes ("Read energy against 5 pJ") hold the attempts and the reasons we take 5 pJ to be out of reach
in this architecture.

The whole CI run of 6f6b84a took 126.9 minutes (2:06:53 by `/usr/bin/time` around `.ci/run`), 97
minutes over the 30 aimed at, and 843.5 CPU-minutes. Its figures are those of the run of 53b47bf,
which took 57.9 minutes and 385.3 CPU-minutes on a machine that ran one ngspice thread about twice as
fast (design notes, "Time-outs on a slower machine"). The table gives the CPU time (user and system)
of each bench's processes in the run of 6f6b84a, read from /proc every 0.5 s while it ran. A pattern
run holds two ngspice processes, one for each half, in one of signoff's eight slots, and a split run
two, the hold and the search. Each pattern half took 54.9 to 63.5 CPU-minutes and 90 to 101 minutes
beside the other benches, and the access bench at ss_cold 40 minutes, against time-outs of 150 and
60 minutes. signoff started the powerdown bench only once the pattern corners had ended, so the run
ended with it alone for 9.5 minutes before the faults. Even with every core busy the whole time, 843.5
CPU-minutes take 105 minutes on eight cores. CI would need about 600 fewer CPU-minutes on this
machine to fit in 30 minutes, and we have not found them without dropping corners, samples or cells,
which it does not do.

| bench | runs | ngspice processes | CPU time |
|---|---|---|---|
| pattern (co-simulated) | 5 | 10 | 583.8 min |
| split | 100 | 200 | 74.8 min |
| access (co-simulated) | 2 | 2 | 49.0 min |
| powerdown (co-simulated) | 1 | 1 | 29.4 min |
| offset | 150 | 150 | 28.2 min |
| wake (co-simulated) | 1 | 1 | 23.8 min |
| energy (co-simulated) | 1 | 1 | 19.9 min |
| restore (co-simulated) | 1 | 1 | 7.6 min |
| vhalf | 5 | 5 | 6.7 min |
| model (its block runs) | 6 | 73 | 6.5 min |
| flow (OpenROAD and Yosys, 2 cores) | 1 | | 2.8 min |
| faults (three planted, each a short rerun) | 3 | 17 | 1.3 min |
| column_slice offset (beside the macro's sign-off) | 3 | 3 | 0.8 min |
| wordline, seq, reset | | | under 0.5 min together |
| Python, shell and Icarus outside the benches: signoff itself, make, the tests, the build tools and the slice's DRC and LVS | | | about 5 min |

The access, wake, restore, powerdown and energy benches take about twice their bench-timed CPU time:
ngspice runs a circuit with XSPICE devices at trtol 1 unless told otherwise, and the bench clock
and the bridged pins add breakpoints (design notes, "Co-simulation at twice the analysis time" and
"Co-simulation at trtol 1"). The pattern bench runs at xtrtol 10, the tolerance it had replayed the
sequencer's outputs at, and took 1.3 times the replay's analysis time over its first 300 ns at tt.

## Column slice layout

The column slice is drawn in Magic by layout/column_slice.tcl (picture in doc/column_slice.png). It is
12.52 um wide, the column pitch, and 66.3 um tall: 830 um2, or 51.9 um2 a bit (`signoff run
signoff/column_slice.toml`). Each MIM row holds two cells, the even row's on the left MIM and BL and
the odd row's on the right MIM and BLB, turned by half a turn, so both lines see the same neighbours.
A storage node reaches its top plate through an island of metal 3 in the channel between the two MIM
columns, which must keep 1.34 um from every MIM; that channel sets the pitch. Below the array lie the
NMOS half of the latch, the NMOS equalize and tails, the PMOS half and the PMOS equalize in their
n-well, and the column switch with dl, dlb and csl at the bottom edge. Both halves of the latch are
cross-quads whose end dummies are tied to their own line. Wordlines, the plate and the horizontal
lines (eqi, eqb, san, sapb, vblp, vdd, vss) abut from slice to slice.

signoff/column_slice.toml judges the drawn slice alone: zero DRC errors in the KLayout deck and in
Magic's full rules, an LVS match, and one row, the latch's trip point with no mismatch within the
8 mV of the specification's offset limit, at tt, ss_cold and ff_hot. Its planted fault
(tests/faults/cell_drain_open.patch) drops the via that joins the cells' drains to their line, and
LVS must catch it. signoff/mobdram.toml lists the slice with its layout, so every macro and slice
bench simulates it extracted (capacitance only), in place of its four leaves. The estimated line
loads, wordline loads and the loads of the lines that cross the array were taken out of the macro
netlist, since the extracted slice carries them.

## Sequencer

mobdram_seq (rtl/mobdram_seq.sv) takes one request at a time from the chip's controller, holds off
requests while the macro sleeps or wakes, and steps each access edge by edge from the timing table.
Every macro pin comes straight from a flip-flop, and the one pin with edges on both clock edges
(sap_en) is the XOR of a rising-edge and a falling-edge toggle flip-flop. Reset leaves the macro in
power-down, and on release of sleep awake rises 12 cycles after pd falls.

| port | dir | function |
|---|---|---|
| clk, rst_n | in | 400 MHz clock; asynchronous reset, released on a rising edge |
| sleep | in | power-down request, a level, taken between accesses |
| req, write, addr[4:0], wdata[7:0] | in | access request, held until ack |
| ack | out | high for the cycle after the edge that took the request |
| pd, eq, ra[3:0], ca, wl_en, san_en, sap_en, wlb_en, csl_en, we, din[7:0] | out | the macro's pins |
| data_valid | out | dout is correct from this edge until the next access starts |
| row_ready | out | the row is restored, from 17.5 ns until the next access starts |
| awake | out | the wake count is complete and requests are taken |

The stock OpenROAD flow (flow/, sky130hd, `make flow`) routes it with no violation. In the whole CI
run of 53b47bf it had 265 cells (taps left out) in 3043 um2 on a die of 8620 um2, and its worst slack
with a 5% derate was +0.062 ns setup and +0.245 ns hold at the slow corner (ss, 1.60 V, 100 C) and
+0.849 ns setup and +0.079 ns hold at the fast corner (ff, 1.95 V, -40 C). Its outputs leave it 1.32
to 2.09 ns after their clock edge at the slow corner, with 20% to 80% transitions of 45 to 119 ps.
The co-simulated benches bring each macro pin to its bench driver with its own latest delay and
transition from the flow run of 2026-12-26 at 04:54 UTC on the same sources: a buffer and a bridge
whose linear ramp crosses half VDD at the flow's delay (benches/sequencer_delays.spice, typed out by
`python3 -m mobdram.flow bridges`). Typed out again from the flow run inside the whole CI run of
53b47bf, every line but the comments came out the same; no test in CI makes that comparison.

## Ports

Input loads are the charge a 1.8 V ramp draws into the first gate behind each pin, on the schematic
at tt (a transient of ctrl_buffer, row_decoder and write_driver), with Miller charge included.

| port | dir | level | load | function |
|---|---|---|---|---|
| vdd, vpp, vss | supply | 1.8 V, 3.3 V, 0 | | periphery and bitlines, wordlines, ground |
| pd | in | vdd | 5.3 fF | power-down: generator follower off with its retention leg on, latches off, every row deselected and its wordline clamped, pairs and data lines equalized |
| eq | in | vdd | 3.5 fF | equalize and precharge the pairs and the latch tails to VBLP; pd forces it inside |
| ra0 | in | vdd | 1.8 fF | row address, bit 0 (also the parity of the column path) |
| ra[3:1] | in | vdd | 7.5 fF | row address |
| wl_en | in | vdd | about 2.4 fF | fires the decoded wordline once eq has let go inside the macro; now a NAND input like san_en's, not measured again |
| san_en, sap_en | in | vdd | 2.4 fF | NMOS and PMOS halves of the latches |
| wlb_en | in | vdd | 1.8 fF | lifts the selected wordline above VPP for the restore |
| csl_en, ca | in | vdd | 1.8 fF | column select enable and word select A[0] |
| we | in | vdd | 1.8 fF | write: the drivers pull one data line of each pair low |
| din[7:0] | in | vdd | 5.3 fF | write data |
| dout[7:0] | out | vdd | rated into one gate (PMOS W 1 um, NMOS W 0.5 um, L 0.15 um) and 20 fF of route, the load behind every read figure | read data, latched by the read amplifiers and held until the next read or write |

## Access sequence

mobdram_seq (rtl/mobdram_seq.sv) drives every pin from a flip-flop of a 400 MHz clock used on both
edges, so every edge falls on a 1.25 ns grid. One access is 20 ns, eight cycles, and accesses run back
to back. The edges come from one table, mobdram/timing.py, which the RTL takes through
rtl/mobdram_timing.svh, and which the slice benches and the Icarus model of the macro take too.

| time | edge | event | stage |
|---|---|---|---|
| 0 | rise 0 | eq falls, ra, ca, we and din change, wl_en rises; ctrl_buffer lets the wordline open only once eq has let go inside the macro | isolated, connected |
| to about 4.2 ns | | charge sharing, until the line has fallen | shared |
| 2.5 ns | rise 1 | wl_en falls; the row path keeps the line open about 1.7 ns more at ss_cold, so it is shut just before the NMOS half fires | |
| 3.75 ns | fall 1 | san_en rises, then sap_en at 5.0 ns | sensed |
| 6.25 ns | fall 2 | csl_en rises; a read opens the selected word's switches for a self-timed pulse and fires one read amplifier per bit; a write overwrites the selected latches | |
| 7.5 ns | rise 3 | wl_en rises again with the latches on | |
| 8.75 ns | fall 3 | wlb_en rises and the selected row's boost lifts its wordline about 0.8 V above VPP | restored |
| 10.0 ns | rise 4 | data_valid rises on a read | |
| 13.75 ns | fall 5 | csl_en and wlb_en fall, the wordline returns to VPP, still open | |
| 15.0 ns | rise 6 | wl_en falls | |
| 16.25 ns | fall 6 | latches off | |
| 17.5 ns | rise 7 | eq rises; row_ready rises | |

The sequencer's pins reach the macro's bench drivers 1.61 to 2.09 ns after their edge at the flow's
slow corner, each with its own delay and transition (benches/sequencer_delays.spice).
The wordline closing between sharing and sensing follows from the first slice's systematic offset
of -105 mV with the cell on the selected line (design notes, "Latch tilted by the cell on the
selected line"), and its timing on the grid from "Latch fired on an open wordline".

## Using it

The project needs these tools on the PATH: xschem, ngspice, Magic, Icarus Verilog (iverilog and vvp),
Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, GNU make, Python 3 with NumPy and
pytest, and `signoff`, the sign-off command of this machine. Only the last line of `signoff run`,
`SIGNOFF PASS`, is signed off; `SIGNOFF OPEN` means that every failure is on the pending list
(signoff/pending), which CI prints.

| command | what it does |
|---|---|
| `make pattern` | the main job: the pattern bench on the whole macro at tt, its checkerboard and inverse halves side by side |
| `make test` | the tests of the measurement and stimulus code |
| `make layout` | draws the column slice into build/layout and joins its LVS netlist in build/netlist |
| `make signoff` | every bench at every corner of the specification, as CI runs it |
| `make -j2 energy-breakdown` | the read energy at tt block by block, from a copy of the co-simulated energy bench with a meter on every supply pin, held against the energy bench itself within 1% (datasheet, "Read energy by block") |
| `make readamp` | the offset of one bit's read amplifier over 30 mismatch samples at each of the five corners (benches/readamp.toml), outside CI |
| `make crossings` | one nominal run of each block bench at the crossings of the specification's ranges (benches/crossings.toml), two at a time and outside CI, with the table of bench by crossing in build/crossings/table.md |
| `make failures`, `make failures-csv` | the model bench at tt, then the model's bit failures of 256 cells against hold time at 27 and 70 C, outside CI; failures-csv also writes the splits and failures, with the slice's transistor points, to build/model/failures.csv |
| `make rtl` | types the timing table (mobdram/timing.py) out into rtl/mobdram_timing.svh, compiles the sequencer with its benches in Icarus and synthesises it in Yosys with no latch |
| `make seq` | the sequencer's self-checking bench against a model of the macro (failures) and its reset test (unknown outputs), in Icarus |
| `make cosim` | compiles the sequencer and its host for each co-simulated bench and each pattern half (build/cosim), with each bench's request stream and the bench clock |
| `make plots RUN=...` | the datasheet's curves in doc/ from the runs of a named CI run (installs matplotlib) |
| `make flow` | the sequencer's OpenROAD flow (sky130hd, slow and fast corners, routed) in build/flow, then its violations, slack at each corner, cells and output delays |

`make` netlists the xschem cells into build/xschem, draws the slice, and types out the request
streams, the bench clock and the compiled sequencers into build/cosim.
netlist/mobdram.spice is typed out by netlist/gen_mobdram.py and committed with it;
netlist/column_slice.spice is hand-written.

## Files

| path | contents |
|---|---|
| cells/ | xschem schematics and symbols of the leaf cells; cells/gen_row_decoder.py types out the decoder |
| netlist/ | the column slice and the macro above the leaves, with estimated wire loads |
| benches/ | ngspice decks, bench drivers and the macro harness |
| mobdram/ | the timing table (timing.py), the slice benches' stimuli (stimulus.py), request streams and the bench clock (requests.py), the waveform measurements (post.py, measure.py, cosim.py), the model and its bench (model.py, model_bench.py), the sequencer's benches and flow figures (logic.py, flow.py), the datasheet's curves (plots.py), the pattern bench's two halves (pattern.py), the offset trim search (trim.py), the read amplifier's offset search (readamp.py) and the energy breakdown (breakdown.py) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | Magic Tcl of the column slice, and the script that draws its picture |
| rtl/ | the sequencer mobdram_seq and the timing table's parameters, typed out by mobdram/timing.py |
| tb/ | the sequencer's self-checking bench, its reset test, the behavioural model of the macro, and the host and top that the co-simulated benches load |
| flow/ | the sequencer's OpenROAD flow: its configuration, constraints, per-corner reports and run script |
| tests/ | tests of the measurements; tests/cases holds their written inputs, tests/faults the planted faults |
| doc/ | design notes, the design review and the picture of the slice |
