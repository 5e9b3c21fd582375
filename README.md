# duffel-phase

duffel-phase is the DQ slice of a DRAM interface on SKY130 (sky130A) at 1.8 V.
It receives and sends one DQ bit at 2 Gb/s (UI 500 ps) and owns the strobe path
of its byte. The read path is half-rate: two copies of one 6-bit current-mode
phase interpolator (pi6) turn the bench's 1 GHz quadrature clocks into a data
clock at code c and an edge clock at c+16, four StrongARM slicers sample the
pad against VREF at 0, 90, 180 and 270 degrees, and four 1:4 demultiplexers
hand 16 bits to the logic at 250 MHz. In a write, one 4:1 serialiser (ser4)
on the 0 degree clock drives DQ through a seven-segment push-pull driver, and
two more on the 90 degree clock drive DQS and DQS# through their own copies
of the driver, so that each strobe edge sits in the middle of a DQ bit. At
the read preamble the logic (duffel_logic, SystemVerilog on a 62.5 MHz word
clock) runs a successive-approximation search of the interpolator code on
bang-bang votes and hands it to a second-order loop filter. A real-number
model of the slice closes the loop around that logic in Icarus. The
interpolator is drawn in Magic from a script (layout/pi6.tcl), checked on its
own in signoff/pi6.toml, and simulated from its extracted netlist in both
copies of the slice. The logic goes through the kit's stock OpenROAD flow
(flow/), and the DQ pin ships as an IBIS model (ibis/duffel_dq.ibs).
doc/datasheet.rst is the slice's datasheet.

## 1 Block diagram

```
 DRAM pin --channel--+- dq_pad (ESD, ODT) -+- sa_slicer x4 - demux4 x4 --+ RD[7:0]
 (bench)             |                     |    ^      ^                 | RE[7:0]
                     |      vref_gen ------+    |      |        div4 ----+ RCLK 250 MHz
 1 GHz I/Q ----------+---- pi6 (data, c) - clk_buf   pi6 (edge, c+16) - clk_buf
 (bench)             |
 DQS/DQS# -channel- dq_pad x2 - dqs_rx - dqs_gate -- GATE_OPEN
          <-------- dq_pad x2 - dq_drv x2 <-- ser4 x2 (90 deg) <-- TX_DQS, TX_DQS_B
                     |
 DQ      <-----------+- dq_drv <-- ser4 (0 deg) <-- TX_DATA @ TCLK 500 MHz
```

The leaf blocks are hand-written SPICE subcircuits in spice/, one a file, on
the kit's devices with junction areas and estimated wire loads. The upper
levels spice/read_slice.spice and spice/write_slice.spice only connect them.
The package, channel, DRAM pin, neighbouring slices and stimuli are bench
parts in bench/ and scripts/duffel/.

## 2 Results

Unless a row says otherwise, the figures below come from the clean-clone
run of `bash .ci/run` (an empty HOME, `make test`, `signoff run` on
signoff/duffel.toml and signoff/pi6.toml) on commit 5f2eb50. Since that run,
pi6's update path, div4, demux4, dq_pad's ODT switches and vref_gen's
decoupling were changed for the crossed points (section 2.4); the rows of
the benches pi, codestep, demux and pad give the figures of `signoff sim`
runs of each bench on the changed circuits (revision 4561256), and the
lane rows marked 07e233f come from the clean-clone run of that revision
(section 4), whose lane runs with Gear integration. Transistor
figures are ngspice on the schematic netlists of the blocks, except pi6,
whose netlist is extracted from its layout (capacitance only) in both
copies (section 2.2); the source column says "extracted pi6" where it bears
on the figure. Model figures are the real-number model in Icarus, with the
logic in the loop, on parameters that the same bench measured from block
runs at that corner. Each read-lane figure is a single run of 136 compared
bits after a 40 ns preamble. The following table lists them.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| lane bit errors, PRBS-7 at 2 Gb/s, at the logic's code | 0 | 0 of 136 | 0 of 136 | 0 of 136 | extracted pi6 and schematics, lane (07e233f) |
| data code found by the logic on the model, and its lock time | | 26, 18 word clocks | 16, 18 | 0, 15 | model on the extracted pi6's table, lane (07e233f) |
| read eye on v(dq_in) - v(vref), height / width | | 569 mV / 0.858 UI | 546 mV / 0.858 UI | 607 mV / 0.856 UI | extracted pi6 and schematics, lane (07e233f) |
| sampling margin of the data clock | | 201.1 ps | 179.7 ps | 185.1 ps | extracted pi6 and schematics, lane (07e233f) |
| model against transistors: eye height / width / margin | 20 % each | 4.7 / 3.1 / 4.0 % | 4.5 / 2.8 / 4.8 % | 4.7 / 4.4 / 2.1 % | model and extracted pi6 with schematics, lane (07e233f) |
| lock within +-2 codes over 200 starts, worst / median | 48 word clocks (stretch 24) | 26 / 13 | 23 / 13 | 22 / 13 | model on the extracted pi6's table, bench model |
| starts that failed to lock | | 0 of 200 | 0 of 200 | 0 of 200 | model |
| timing budget margin (scripts/budget.py) | 0 ps (own row) | 301.8 ps | 277.3 ps | 297.5 ps | block runs, bench model |
| recovered-clock jitter, peak to peak | 50 ps at slow | 21.1 ps | 42.7 ps | 14.9 ps | extracted pi6 and schematics, lane (07e233f) |
| read-path energy | 25 pJ/bit at typical (stretch 15) | 14.4 pJ/bit | 13.0 pJ/bit | 16.7 pJ/bit | extracted pi6 and schematics, lane (07e233f) |
| logic bench: failures / cases / unknown outputs after reset | 0 / 8 / 0 | 0 / 19 / 0 | | | model (idealised set), Icarus |
| logic flow: routing and antenna violations / setup / hold slack, 5 % derate | 0 / 0 ns / 0 ns | 0 / 0.043 ns / 0.071 ns over ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | | | routed logic, bench flow |
| bench channel: loss at 1 GHz / pulse against the IFFT of S21 | 4.95 to 5.05 dB / 1 % (own rows) | 5.000 dB / 0.015 % | | | bench model, passive (the same at every corner) |
| slicer resolution, 20 mV | 300 ps at slow | 178.9 ps | 222.5 ps | 137.3 ps | schematic |
| slicer offset, \|mean\| + 3 sigma, 50 samples | 40 mV | 28.7 mV | | | schematic |
| PI codes per 1 ns turn / backward steps / INL at clk_buf's CK | 64 / 0 / 3 LSB | 64 / 0 / 1.12 | 64 / 0 / 1.34 | 64 / 0 / 1.10 | extracted pi6, bench pi (4561256) |
| PI data-to-edge spacing error | 47 ps (own row 15 ps) | 5.1 ps | 7.0 ps | 3.8 ps | extracted pi6, bench pi (4561256) |
| pi6 supply | 1.5 mA (own row) | 1.89 mA (missed) | 1.63 mA (missed) | 2.17 mA (missed) | extracted pi6, bench pi (4561256) |
| pi6 single-ended output swing over the codes | 250 to 500 mV (own rows) | 299 to 394 mV | 216 (missed) to 300 mV | 394 to 486 mV | extracted pi6, bench pi (4561256) |
| shortest CK pulse during code steps / words out of order | 375 ps / 0 (own rows) | 353.0 ps (missed) / 0 | 345.2 ps (missed) / 0 | 391.9 ps / 0 | extracted pi6, bench codestep (4561256) |
| settle spare of the logic's 14 ns after pi6's update latency | 1.5 ns (own row) | 0.53 ns (missed) | -0.02 ns (missed) | 1.58 ns | extracted pi6, bench codestep (4561256) |
| ODT code and resistance over the swing | 51 to 69 ohm (own rows) | 4 legs, 59.7 to 60.6 | 5 legs, 59.7 to 62.5 | 3 legs, 61.8 to 62.6 | schematic, bench pad (4561256) |
| driver code, pull-up / pull-down | 34 to 46 ohm (own rows) | 6, 40.5 / 38.0 | 7, 42.2 / 42.7 | 5, 41.1 / 36.4 | schematic, bench pad |
| pad node capacitance at 1 GHz, at the ODT code | 600 fF (own row) | 556.5 fF | 599.6 fF | 533.4 fF | schematic, bench pad (4561256) |
| VREF against 0.7 VDDQ with a 100 mV, 159 MHz tone on VDDQ, peak to peak | 5 mV (own row) | 0.34 mV | 0.31 mV | 0.38 mV | schematic, bench pad (4561256) |
| Hi-Z leakage, driver with OE low / ODT legs off | 1 uA each (own rows) | 0.037 / 0.00005 uA | 0.58 / 0.0086 uA | 0.0095 / 0.0001 uA | schematic, bench pad (4561256) |
| write eye at the far-end DQ pin, height / width | 250 mV / 0.6 UI | 618 mV / 0.886 UI | 546 mV / 0.878 UI | 660 mV / 0.869 UI | schematic, bench write |
| write bursts: bit errors of 128 / first and last bit errors | 0 / 0 (own row) | 0 / 0 | 0 / 0 | 0 / 0 | schematic, bench write |
| DQ driven before the first / after the last bit of a burst | 500 ps each (own rows) | 3286 / 3079 ps | 2418 / 4049 ps | 3549 / 2765 ps | schematic, bench write |
| strobe edges missing or extra / smallest crossing distance to a DQ eye edge | 0 / 100 ps (own rows) | 0 / 192.1 ps | 0 / 185.6 ps | 0 / 188.7 ps | schematic, bench write |
| strobe preamble, driven low before the first edge | 1000 ps (own row) | 3633 ps | 2773 ps | 3888 ps | schematic, bench write |
| IBIS against transistors: write eye height / width / largest pin difference | 20 % / 20 % / 25 mV (own row) | 0.02 / 0.01 % / 2.4 mV | 0.10 / 0.27 % / 9.4 mV | 0.04 / 0.04 % / 2.4 mV | IBIS model and schematic, bench ibis |
| IBIS C_comp | 10 % against the pad node's .ac (own row) | 740.3 fF | 794.4 fF | 683.8 fF | schematic, ibis/duffel_dq.ibs rebuilt for the high-Vt ODT switches |
| shortest DQS-alone low that opens the gate | 400 ps (own row) | 546 ps | 654 ps | 456 ps | schematic, bench strobe |
| first DQS rise to GATE_OPEN | 500 ps (own row) | 347 ps | 453 ps | 263 ps | schematic, bench strobe |
| demux data and edge bits, LD margin | 0 errors, 150 ps (own rows) | 0 of 432, 254 ps | 0 of 384, 204 ps | 0 of 384, 185 ps | schematic, bench demux (4561256) |
| demux capture setup / hold of the slicer bits | 100 ps each (own rows) | 309 / 180 ps | 224 / 253 ps | 371 / 120 ps | schematic with sa_slicer, bench demux (4561256) |

The ODT and driver codes are found at each corner by a short DC search of
the pad and driver, which stands in for the impedance calibration that is not
built yet. Read-lane energy at typical is 9.3 mW from VDD and 15.4 mW from
VDDQ (mostly the DQ termination) for the slice, plus one eighth of the strobe
path's 33.4 mW.

The lane first makes the model's block runs at its corner (the PI table of
all 64 codes at clk_buf's output, the pulse response of DRAM driver, channel
and pad at the slicer input, the slicer with the slice's own input networks,
the strobe path), trains the logic once on the model from code 0, and then
runs the transistor deck at the code that the logic found. The transistor
lane, with the extracted pi6 in both copies, cost 4.2, 3.9 and 4.9 CPU
seconds a simulated bit at typical, slow and fast in the clean-clone run of
07e233f (4.0, 3.7 and 4.7 in that of 5f2eb50 before Gear integration),
against a planned 1.5. The deck finds its operating point with the clock receivers'
cross-coupled pairs and the interpolators' local clocks held
(doc/design_notes.rst, section 11).

The short runs prove no low error rate: 136 bits were compared in the read
lane and 128 in the write bench at each corner, and ngspice's devices are
silent in transient, so the only random jitter is the bench clocks' 1 ps
rms. doc/plots/read_bathtub.png is an estimate from the model (bench model
at typical): it assumes Gaussian random jitter of 1 ps rms, 2 mV rms of
slicer noise (not simulated), the measured slicer offset as the threshold,
and 47.1 ps of dual-Dirac deterministic jitter (the clock duty error and
+-1 code of loop dither), and gives 383 ps of opening at 1e-12 (429 ps
without the deterministic jitter). The recovered-clock jitter is made by the
neighbouring slices (34.0 ps at slow with them switching and 10.3 ps with
them quiet in an earlier `make lane-quiet` run, before the bench sources and
the interpolator changed; not repeated at this revision).

### 2.1 CI cost

The clean-clone run of 5f2eb50 took 50.0 minutes wall and 271 CPU minutes
on 8 cores (`time` around `bash .ci/run`). signoff/duffel.toml's spec check
took 28.5 minutes and its three planted faults 9.6 more (all caught), and
signoff/pi6.toml's spec check 7.0 minutes. An earlier clean-clone run of
41a6a73 took 45.0 minutes and 266 CPU minutes up to the end of
signoff/duffel.toml, where it stopped on the channel rows (section 4). In
the clean-clone run of 4561256, on a machine with no other jobs, the spec
check of signoff/duffel.toml with the crossed copies (153 items) took 34.4
minutes. The copies add one run of pad, slicer, strobe, pi, codestep and
demux at each of the two crossed points, about 58 CPU minutes by the
benches' by-hand runs (pi 9 to 13, codestep 6 to 10, demux 6 to 7, strobe
3, pad 1 and slicer 0.2 CPU minutes a run). The
following table gives the CPU budget of the plan beside what was measured
in the run of 5f2eb50.

| part | budget, CPU minutes | measured |
|---|---|---|
| lane, 3 corners (block runs and deck) | 65 | deck 4.0, 3.7 and 4.7 CPU s a bit; not timed apart from its block runs |
| model, 3 corners | 20 | 16.9 (block runs 15.1, Icarus 1.8, from the bench's own figures) |
| pi, codestep, demux, clk_buf, 5 points | 50 | not timed apart; 3 points run |
| pad, slicer, strobe, channel, write, 5 points | 30 | write 23.9 at 3 points; the others not timed apart |
| logic, flow, ibis | 20 | flow 25.2, ibis about 5, logic under 1 |
| faults | 20 | 9.6 minutes wall (three faults, all caught) |
| signoff/pi6.toml | 20 | 7.0 minutes wall for its spec check |
| installs, unit tests, layout, IBIS tables | 15 | IBIS tables 3.6 in a separate run |
| total | 240 | 271 |

The whole run is over the plan's 30 minutes and over the 240 CPU minutes of
the budget, and it stays under CI's limit of 120 minutes. Only the whole
run's time, the check times that signoff reports and the benches' own
figures were measured; a per-bench table from report.json is not written
yet.

### 2.2 Interpolator layout

pi6 is drawn by layout/pi6.tcl in Magic from the kit's device generators;
`make layout` writes build/gds/pi6.gds in about 15 seconds, and CI draws it
before each sign-off. Devices stand in rows of one kind, each row with its
own tap strip and rail. Every terminal rises on met2 into the channel above
its row, where each net has its own met3 track, and a net that reaches
several channels joins them on its own met4 spine at the block's side. The
script places every device and writes out the rows, the fixed tracks and the
spine order; the other tracks of a channel are assigned by a left-edge pass
in the script. The sixteen unit tails and their steering switches form a
common-centroid array over two rows with a dummy at each row end. CKI, CKIB,
CKQ, CKQB and the shaped phases ip, in, qp and qn run on fixed tracks with
VSS shields between them, padded to equal length, and the Q half mirrors
the I half. The bias line runs on the lowest track of its channels under a
VSS shield, with empty spine slots beside it, and each update latch has its
first driver beside it, so that only inverters drive the long way down to
the decode. The load resistors sit together at the centre of the phase row,
and the reference resistor lies beside its mirror. doc/plots/pi6_layout.png
(scripts/plot_layout.py, with KLayout) shows the drawing.

The following figures come from `signoff run signoff/pi6.toml` in the same
clean-clone run, which ended in SIGNOFF PASS: DRC, LVS and extraction, and
the bench pi6 at each corner on the extracted netlist (capacitance only).
The bench pi6 loads pi6 with clk_buf's input, holds each code 8 ns
and reads the phase at the zero crossing of OUTP - OUTN against the CKI
source in the last 1.5 ns.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | pass | | | layout |
| LVS against spice/pi6.spice | match | pass: 383 devices and 14 ports match | | | layout |
| area | | 16,673 um2 | | | layout |
| wiring capacitance | | 2,078 fF | | | extracted |
| INL over the 64 codes at OUTP - OUTN (pi6_inl) | 3 LSB | 1.57 LSB | 1.88 LSB | 1.73 LSB | extracted, bench pi6 |
| codes per turn / backward steps / DNL | 64 / 0 / | 64 / 0 / 0.71 LSB | 64 / 0 / 0.79 LSB | 64 / 0 / 1.09 LSB | extracted, bench pi6 |
| data-to-edge spacing error (C4) | 15 ps (own row in the slice) | 6.6 ps | 8.3 ps | 6.0 ps | extracted, bench pi6 |
| supply | 1.5 mA (own row in the slice) | 1.86 mA | 1.60 mA | 2.14 mA | extracted, bench pi6 |
| single-ended output swing over the codes | 250 to 500 mV (own rows in the slice) | 299 to 394 mV | 216 to 302 mV | 395 to 485 mV | extracted, bench pi6 |

pi6's update path was widened after that run (revision 4561256, design
notes section 11): the drawn cell is 75.9 by 228.0 um (17,303 um2) with the
same 375 transistors, and `signoff run signoff/pi6.toml` on it ended in
SIGNOFF PASS with pi6_inl at 1.885 LSB worst; the other figures of this
table were not repeated on it.

In the slice, signoff/duffel.toml gives pi6 its layout key, so the pi,
codestep, model and lane benches simulate the extracted pi6 in both copies,
and the interpolator rows of section 2 come from it. Its misses stand on
signoff/pending: the supply at every corner (the clocked code path switches
at 1 GHz on the drawn wire), the output swing at slow, and the shortest CK
pulse during code steps at slow transistors and -40 C (section 2.4). The
local clock that samples the code lines is taken from pi6's own output
through a comparator and an inverter pair that is AC coupled and biased at
its own trip, so that it runs from slow transistors at -40 C to fast
transistors at 125 C (design notes, section 11). The drawn pi6 takes a new code
up to 5.4 ns after its code lines change at slow, against 3.2 to 3.4 ns on
its schematic, so the pi6 bench holds each code 8 ns and the model's PI
table 6 ns; the model takes the measured number of output edges
(pi_update_edges, 4 at typical and fast and 5 at slow, against 3 on the
schematic). Design notes section 11 has every layout failure met, with its
cause and fix. A planted layout fault, the shaped phases ip and in crossed
at one phase pair (tests/faults/pi6_layout_phases_crossed.patch), fails LVS.

The model's lock time is the first word clock after the gate opening from
which the code stays within +-2 codes (modulo 32) of the ideal eye-centre
code of the model's own eye; a start that ends in FAIL or times out counts
as the whole run (72 word clocks). The logic declares lock after its search
and four clean PRBS-7 words, 32 to 37 word clocks after the opening in the
model runs at typical. The code moves by at most four codes a word, so that
no code step can shorten a CK pulse below 375 ps by its size alone, and a
word's votes count only from 18 ns after the code change that its epoch
tag names (doc/registers.rst). The
logic bench runs on the committed idealised parameter set
model/ideal_params.txt, written by model/ideal_params.py.
doc/plots/training_trace.png (scripts/plot_training.py) shows the code
against word clocks for four of the 200 starts of a model bench run at
typical, with the code trace's entry into the lock window and the logic's
declared lock; the lock figure does not yet take the later of the two
(signoff/pending, lock_declared).

doc/plots/read_eye.png shows the typical read eye on both waveforms, the
transistor lane and the model (scripts/plot_eye.py, from a lane run folder
of the clean-clone run of f654d64, whose read figures this run repeats
exactly).

### 2.3 Write strobe, IBIS model and logic flow

The write bench runs tx_gearbox in Icarus for a single-word burst and a
burst of three words back to back, and launches every gearbox output from
its TCLK edge at the routed logic's worst clock-to-output delay at the
corner, read from flow/tx_output_delay.txt. DQ, DQS and DQS# each pass
through their own copy of the channel into the DRAM pin's termination.
DQS# comes from a third ser4 fed the complement nibble, so both strobe
lines pass the same stages and loads (doc/design_notes.rst, section 7).
doc/plots/write_eye.png (scripts/plot_write_eye.py) shows the typical write
eye of the clean-clone run with every strobe crossing.

ibis/duffel_dq.ibs is generated by scripts/ibis_write.py from the bench
ibis_tables at typical, slow and fast (typ, min and max), and `make test`
builds it again before the sign-off, whose rebuilt check requires the
committed file to match. It models pin DQ for writes: the driver at each
corner's segment code, the ESD diodes, the ODT off and the four slicer
inputs. The bench ibis reads it with pyibis-ami's parser and drives the
write channel from a switching-coefficient buffer beside the transistor
driver.

flow/flow.py runs the stock OpenROAD flow on sky130hd with CORNERS = slow
fast (ss_n40C_1v60 and ff_n40C_1v95), a hold margin, and a 5 % derate, and
times the routed block at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95,
each library alone. It took 15.6 minutes wall and 25.2 CPU minutes on two
threads in the clean-clone run. The routed block holds 4,152 cells (49,858 um2); setup is worst at
ss_n40C_1v60 (0.043 ns) and hold at ff_n40C_1v95 (0.071 ns). The SDC takes
RX_DATA and RX_EDGE from the demux outputs' measured stable window and the
TX outputs' budget from ser4's input register (bench ser4_timing,
`make ser4-timing`). The flow rewrites flow/tx_output_delay.txt with
`make flow`, and the bench flow requires the committed table to agree with
the routed timing within 20 ps.

### 2.4 Crossed points

The locked corners put transistors and temperature at matching extremes, so
two points between them are run in CI as named copies of the function rows
of the benches pad, slicer, strobe, pi, codestep and demux (rows ending in
`_cold`, slow transistors at -40 C, and `_hot`, fast transistors at 125 C
and 1.71 V). The following table gives their figures from `signoff sim`
runs of each bench at revision 4561256, the same circuits as the
clean-clone run of section 4.

| figure | limit | slow, -40 C | fast, 125 C, 1.71 V | source |
|---|---|---|---|---|
| demux bit errors / LD setup / capture hold | 0 / 150 ps / 100 ps | 0 of 432 / 296 ps / 244 ps | 0 of 432 / 455 ps / 168 ps | schematic, bench demux |
| pad node capacitance / VREF tone | 600 fF / 5 mV | 584 fF / 0.31 mV | 523 fF / 0.39 mV | schematic, bench pad |
| Hi-Z leakage, driver / ODT legs | 1 uA each | 0.00004 / 0.00002 uA | 51.35 (missed) / 0.058 uA | schematic, bench pad |
| slicer valid / hold | 300 ps / 50 ps (own rows) | 212.5 / 147.9 ps | 178.9 / 121 ps | schematic, bench slicer |
| strobe open delay / offset / false opens | 500 ps / 30 mV / 0 (own rows) | 393 ps / 49.4 mV / 0 | 361 ps / 68.9 mV / 0 | schematic, bench strobe |
| PI codes / backward steps / INL | 64 / 0 / 3 LSB | no turn (missed) | 64 / 0 / 1.41 LSB | extracted pi6, bench pi |
| shortest CK pulse / words out of order / settle spare | 375 ps / 0 / 1.5 ns | pi6 takes no code (missed) | 317.2 ps (missed) / 0 / 1.23 ns (missed) | extracted pi6, bench codestep |

At slow transistors and -40 C pi6's local clock stops high, so pi6 takes no
code (doc/design_notes.rst, section 11). The comparator's output range falls
by about 0.2 V from 125 C to -40 C while the skewed inverter's trip rises,
and no fixed ratio serves both ends; four resizings were recorded and none
held at both slow points. The runt CK pulses follow steps of eight codes:
the faster update path moved the slow corner's worst from 249.6 to 345.2 ps
and cleared the word out of order there, and at typical the steps of -8
into an odd quadrant now span the next output crossing. The driver's Hi-Z
leakage at the hot point is subthreshold leakage of its pull-up PMOS; the
four attempts recorded in design notes section 2 each lost the pull-down's
linearity or the pad node's capacitance.

## 3 Sign-off and commands

The project needs `signoff`, the machine's sign-off command, with ngspice 45,
Icarus Verilog 13, Verilator, Yosys, Magic 8.3, Netgen, KLayout,
OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under
`$PDK_ROOT`. Python needs numpy, scipy, matplotlib, pytest and pyibis-ami,
which .ci/run installs.
`signoff run signoff/duffel.toml` runs every bench at the corners of the
locked limits and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Every row, block and fault
that is not met or not built yet is listed, with its reason, in
signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make lane` | runs the read lane at typical and prints its figures |
| `make logic` | runs the logic bench around the model |
| `make layout` | draws pi6 in Magic from layout/pi6.tcl into build/gds/pi6.gds |
| `make ibis` | runs the bench ibis_tables at the three corners and writes build/ibis/duffel_dq.ibs, which must equal the committed ibis/duffel_dq.ibs |
| `make flow` | runs the OpenROAD flow of the logic and rewrites flow/tx_output_delay.txt |
| `make test` | runs the unit tests, prints signoff/pending, draws pi6, builds the IBIS file, and runs `signoff run` on each configuration in signoff/ (duffel.toml, then pi6.toml) |

Longer runs that CI does not make are make targets whose results are
recorded: `make lane-slow`, `make lane-fast`, `make lane-quiet`,
`make strobe-mismatch`, `make crossed` (the crossed corners of
doc/crossed_corners.rst), `make search-offset` (a planted 8-code search
offset on the idealised model: 200 of 200 starts stay off the eye centre to
the end of the 72-word run), `make ser4-timing` (the setup and hold of
ser4's input register that the flow's output budget uses), `make plots`,
and `make rtl-lint`, `make rtl-synth`.

## 4 Status

The clean-clone run of 07e233f (`bash .ci/run` with an empty HOME and
CI=true, on the circuits of section 2.4 and the lane with Gear integration)
had not ended when this section was written. Its spec check of
signoff/duffel.toml ended OPEN, 139 of 153 items in 40.2 minutes, with every
failing item on signoff/pending, and its three lane runs with 0 of 136 bit
errors each (figures in section 2). Its fault runs, signoff/pi6.toml, the
final verdict and the wall and CPU minutes of the whole run are not
recorded here. The last
clean-clone run with a recorded verdict that passed is that of 5f2eb50,
before the short benches became plain decks and before the changes of
section 2.4.

The clean-clone run of 5f2eb50 passed: 649 unit tests, signoff/duffel.toml
in SIGNOFF OPEN with every failing item on signoff/pending, and
signoff/pi6.toml in SIGNOFF PASS. A clean-clone run of 952a8cf (the short
benches as plain decks) ended in SIGNOFF ERROR while three other simulation
jobs shared the machine, on the time-outs of the flow and strobe benches,
which were then raised (doc/design_notes.rst, section 1). A run of 4561256
(the changed circuits of section 2.4) stopped the lane at typical and fast
on convergence; every other row that failed there is on signoff/pending,
and the lane's options were changed in 07e233f.

The read lane, the write path with its strobe, the slicer, the
interpolator, the clock path, the strobe path, the logic with its OpenROAD
flow, the real-number model, the IBIS model and the datasheet
(doc/datasheet.rst) are built. Three planted faults are caught in CI by
signoff/duffel.toml: ESD diodes sized for the pair (pad_cap), a search that
decides one word early (lock_time) and pi6's code lines C3 and C2 crossed in
schematic and layout alike (lock_time through the model's PI table). A
fourth, the shaped phases ip and in crossed at one phase pair of the
layout, is caught by LVS in signoff/pi6.toml.

`signoff run --release` was tried on both configurations. On
signoff/pi6.toml (revision 81c77eb) it ended in SIGNOFF PASS; pi6's update
path has since been widened, and `signoff run signoff/pi6.toml` on the
widened pi6 (not the release run) ended in SIGNOFF PASS with DRC, LVS,
pi6_inl (1.885 LSB worst) and its layout fault caught. On
signoff/duffel.toml (revision b2828f5, 51.0 minutes wall and 227 CPU minutes
beside other work on the machine) it ended in SIGNOFF FAIL: spec 69 of 73
items, the four failures being pi_supply, pi_swing_low, codestep_pulse and
codestep_order, and the three planted faults caught. It was not run again
after the changes of section 2.4, and it cannot pass while
signoff/pending holds items. What stands open is that list: pi6's supply
(1.63 to 2.17 mA against 1.5 mA) and its swing at slow (216 mV against
250 mV); the code-step pulse (345.2 ps at slow and 353.0 ps at typical
against 375 ps) and the settle spare (-0.02 ns at slow, 0.53 ns at typical
against 1.5 ns); pi6 taking no code at slow transistors and -40 C, with
every pi and codestep row there; the code-step pulse and settle spare at
fast transistors and 125 C; the driver's Hi-Z leakage there (51.35 uA
against 1 uA); the lane's cost (3.7 to 4.7 CPU seconds a bit against 1.5,
run of 5f2eb50) and its vote check; the 50-sample strobe mismatch run; the
strobe pads' driver load in the read lane; a read-mode IBIS model; the lock
figure as declared; and one slicer offset trial undecided at slow with VDDQ
at 1.89 V (a crossed case outside CI).

## 5 Repository

| folder | contents |
|---|---|
| spice/ | leaf blocks and the two upper levels |
| bench/ | plain ngspice decks of the channel, pad, slicer, strobe, pi, codestep and demux benches with their generated stimulus, and the channel, package, DRAM pin, neighbours and behavioural stand-ins used to bring the lane up |
| scripts/ | post scripts of the decks, the command benches (lane, model, logic, write, ibis, flow) and stimulus generators, the IBIS writer, the timing budget, plots, and the duffel package (stimuli, measurements, block runs, model runs, trim) |
| layout/ | the Magic script that draws pi6 |
| flow/ | the OpenROAD flow script, its configuration and SDC, and the generated TX delay table |
| ibis/ | the generated IBIS model of the DQ pin |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet, register map, design review, design notes, crossed corners and plots |
| rtl/ | the logic, duffel_logic, in SystemVerilog |
| model/ | the real-number model of the slice and its idealised parameter set |
| tb/ | the logic bench, the 200-start bench, the reset test and the gearbox schedule bench |
| crossed/ | the configuration of the crossed corners, outside CI |
| tests/ | unit tests of every measurement, their cases, fixtures and planted faults |
