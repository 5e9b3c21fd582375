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
signoff/duffel.toml and signoff/pi6.toml) on commit 4920e5f, whose only
failure was the committed IBIS file against the one the run rebuilt
(section 4). Transistor
figures are ngspice on the schematic netlists of the blocks, except pi6,
whose netlist is extracted from its layout (capacitance only) in both
copies (section 2.2); the source column says "extracted pi6" where it bears
on the figure. Model figures are the real-number model in Icarus, with the
logic in the loop, on parameters that the same bench measured from block
runs at that corner. Each read-lane figure is a single run of 136 compared
bits after a 40 ns preamble, followed in the same run by a step of both
codes by 4 and 72 bits of early and late votes. The following table lists
them.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| lane bit errors, PRBS-7 at 2 Gb/s, at the logic's code | 0 | 0 of 136 | 0 of 136 | 0 of 136 | extracted pi6 and schematics, lane |
| data code found by the logic on the model, and its lock time | | 18, 22 word clocks | 6, 10 | 26, 16 | model on the extracted pi6's table, lane |
| read eye on v(dq_in) - v(vref), height / width | | 569 mV / 0.864 UI | 544 mV / 0.857 UI | 607 mV / 0.859 UI | extracted pi6 and schematics, lane |
| sampling margin, smaller of the 0 and 180 degree slicers, each on its own clock | | 195.0 ps (0 degrees) | 181.3 ps (180 degrees) | 192.1 ps (0 degrees) | extracted pi6 and schematics, lane |
| the other data slicer's margin on its own clock | | 198.4 ps | 181.9 ps | 192.7 ps | extracted pi6 and schematics, lane |
| four slicer clocks' rising edges against a quarter period, worst | 47 ps (own row) | -4.5 ps | 3.0 ps | 2.4 ps | extracted pi6 and schematics, lane |
| early and late votes at the trained code + 4: disagreements with the model / transitions | | 0 / 34 | 0 / 34 | 0 / 33 | model and extracted pi6 with schematics, lane |
| model against transistors: eye height / width / margin | 20 % each | 4.6 / 2.4 / 8.7 % | 4.9 / 2.9 / 6.8 % | 4.7 / 4.0 / 7.7 % | model and extracted pi6 with schematics, lane |
| lock within +-2 codes over 200 starts, worst / median | 48 word clocks (stretch 24) | 25 / 16 | 25 / 15 | 25 / 15 | model on the extracted pi6's table, bench model |
| starts that failed to lock | | 0 of 200 | 0 of 200 | 0 of 200 | model |
| timing budget margin (scripts/budget.py) | 0 ps (own row) | 314.8 ps | 299.4 ps | 327.6 ps | block runs, bench model |
| recovered-clock jitter, peak to peak | 50 ps at slow | 23.1 ps | 19.0 ps | 10.1 ps | extracted pi6 and schematics, lane |
| read-path energy | 25 pJ/bit at typical (stretch 15) | 15.3 pJ/bit | 13.2 pJ/bit | 16.8 pJ/bit | extracted pi6 and schematics, lane |
| logic bench: failures / cases / unknown outputs after reset | 0 / 8 / 0 | 0 / 19 / 0 | | | model (idealised set), Icarus |
| logic flow: routing and antenna violations / setup / hold slack, 5 % derate | 0 / 0 ns / 0 ns | 0 / 0.049 ns / 0.075 ns over ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | | | routed logic, bench flow |
| bench channel: loss at 1 GHz / pulse against the IFFT of S21 | 4.95 to 5.05 dB / 1 % (own rows) | 5.000 dB / 0.015 % | | | bench model, passive (the same at every corner) |
| slicer resolution, 20 mV | 300 ps at slow | 169.8 ps | 206.7 ps | 146.0 ps | schematic in the slice's input and clock networks, bench slicer |
| slicer offset, \|mean\| + 3 sigma, 50 samples (mean, sigma) | 40 mV | 24.3 mV (0.3, 8.0) | 24.9 mV (0.9, 8.0) | 28.8 mV (-1.0, 9.3) | schematic in the slice's input and clock networks, bench slicer |
| PI codes per 1 ns turn / backward steps / INL at clk_buf's CK, worse copy | 64 / 0 / 3 LSB | 64 / 0 / 0.75 | 64 / 0 / 1.17 | 64 / 0 / 0.47 | extracted pi6 in both copies, bench pi |
| PI data-to-edge spacing error between the two copies' clocks | 47 ps (own row 15 ps) | 5.8 ps | 7.2 ps | 2.5 ps | extracted pi6 in both copies under the slice's clock loads, bench pi |
| pi6 supply, each copy | 1.5 mA (own row) | 1.99 mA (missed) | 1.70 mA (missed) | 2.30 mA (missed) | extracted pi6, bench pi |
| pi6 single-ended output swing over the codes, both copies | 250 to 500 mV (own rows) | 303 to 404 mV | 219 (missed) to 297 mV | 397 to 499 mV | extracted pi6, bench pi |
| shortest CK pulse during code steps / words out of order | 375 ps / 0 (own rows) | 429.5 ps / 0 | 420.8 ps / 0 | 437.9 ps / 0 | extracted pi6, bench codestep |
| settle spare of the logic's 18 ns after pi6's update latency and clk_buf | 1.5 ns (own row) | 4.59 ns | 3.71 ns | 5.52 ns | extracted pi6, bench codestep |
| ODT code and resistance over the swing | 51 to 69 ohm (own rows) | 4 legs, 59.7 to 60.6 | 5 legs, 59.7 to 62.5 | 3 legs, 61.8 to 62.6 | schematic, bench pad |
| driver code, pull-up / pull-down | 34 to 46 ohm (own rows) | 6, 40.5 / 38.0 | 7, 42.2 / 42.7 | 5, 41.1 / 36.4 | schematic, bench pad |
| pad node capacitance at 1 GHz, at the ODT code | 600 fF (own row) | 556.5 fF | 599.6 fF | 533.4 fF | schematic, bench pad |
| VREF against 0.7 VDDQ with a 100 mV, 159 MHz tone on VDDQ, peak to peak | 5 mV (own row) | 0.37 mV | 0.33 mV | 0.41 mV | schematic, bench pad |
| Hi-Z leakage, driver with OE low / ODT legs off | 1 uA each (own rows) | 0.037 / 0.00005 uA | 0.58 / 0.0086 uA | 0.0095 / 0.0001 uA | schematic, bench pad |
| write eye at the far-end DQ pin, height / width | 250 mV / 0.6 UI | 618 mV / 0.886 UI | 545 mV / 0.878 UI | 660 mV / 0.868 UI | schematic, bench write |
| write bursts: bit errors of 128 / first and last bit errors | 0 / 0 (own row) | 0 / 0 | 0 / 0 | 0 / 0 | schematic, bench write |
| DQ driven before the first / after the last bit of a burst | 500 ps each (own rows) | 3286 / 3079 ps | 2418 / 4050 ps | 3549 / 2765 ps | schematic, bench write |
| strobe edges missing or extra / smallest crossing distance to a DQ eye edge | 0 / 100 ps (own rows) | 0 / 192.0 ps | 0 / 185.5 ps | 0 / 188.6 ps | schematic, bench write |
| strobe preamble, driven low before the first edge | 1000 ps (own row) | 3634 ps | 2774 ps | 3888 ps | schematic, bench write |
| IBIS against transistors: write eye height / width / largest pin difference | 20 % / 20 % / 25 mV (own row) | 0.02 / 0.02 % / 2.5 mV | 0.10 / 0.26 % / 9.4 mV | 0.04 / 0.04 % / 2.1 mV | IBIS model and schematic, bench ibis |
| IBIS C_comp | 10 % against the pad node's .ac (own row) | 740.3 fF | 794.4 fF | 683.8 fF | schematic, ibis/duffel_dq.ibs |
| shortest DQS-alone low that opens the gate | 400 ps (own row) | 546 ps | 654 ps | 456 ps | schematic, bench strobe |
| first DQS rise to GATE_OPEN | 500 ps (own row) | 346 ps | 453 ps | 264 ps | schematic, bench strobe |
| demux data and edge bits, LD margin | 0 errors, 150 ps (own rows) | 0 of 384, 254 ps | 0 of 384, 206 ps | 0 of 384, 186 ps | schematic, bench demux |
| demux capture setup / hold / close setup of the slicer bits | 100 ps each (own rows) | 407 / 180 / 325 ps | 361 / 252 / 263 ps | 441 / 120 / 371 ps | schematic with sa_slicer, bench demux |
| clk_buf duty / CK to CKB spacing error, \|mean\| + 3 sigma over 50 mismatch samples at 205 mV peak to peak a side | 3 % / 15 ps (own rows) | 1.44 % (CKB 1.46 %) / 11.66 ps | | | schematic, bench clk_buf |
| clk_buf alone at that swing: duty error / spacing error / supply | 3 % / 15 ps / 1.2 mA (own rows) | 0.53 % / 0.00 ps / 0.412 mA | 1.30 % / 0.08 ps / 0.381 mA | 0.09 % / 0.00 ps / 0.467 mA | schematic, bench clk_buf |

The ODT and driver codes are found at each corner by a short DC search of
the pad and driver, which stands in for the impedance calibration that is not
built yet. Read-lane energy at typical is 11.0 mW from VDD and 15.4 mW from
VDDQ (mostly the DQ termination) for the slice, plus one eighth of the strobe
path's 33.3 mW. The VDD share rose from 9.7 mW with the clock-input dummies
that give the four slicer clocks equal loads.

The lane first makes the model's block runs at its corner (the PI table of
all 64 codes at clk_buf's output, the pulse response of DRAM driver, channel
and pad at the slicer input, the slicer with the slice's own input networks,
the strobe path), trains the logic once on the model from code 0, and then
runs the transistor deck at the code that the logic found. The transistor
lane, with the extracted pi6 in both copies, cost 3.19, 2.89 and 3.43 CPU
seconds a simulated bit at typical, slow and fast in the clean-clone run of
4920e5f (324 simulated bits with the vote step; 2.46, 2.27 and 2.70 in that
of d7b723b on a host about 1.4 times faster, section 2.1), against a
planned 1.5. The deck finds its operating point with
the clock receivers' cross-coupled pairs and the interpolators' local
clocks held (doc/design_notes.rst, sections 9 and 11).

The short runs prove no low error rate: 136 bits were compared in the read
lane and 128 in the write bench at each corner, and ngspice's devices are
silent in transient, so the only random jitter is the bench clocks' 1 ps
rms. doc/plots/read_bathtub.png is an estimate from the model (bench model
at typical in the clean-clone run of df29c28): it assumes Gaussian random
jitter of 1 ps rms, 2 mV rms of slicer noise (not simulated), the measured
slicer offset as the threshold, and 45.8 ps of dual-Dirac deterministic
jitter (the clock duty error and +-1 code of loop dither), and gives 383.9
ps of opening at 1e-12 (429.5 ps without the deterministic jitter). The recovered-clock jitter is made by the
neighbouring slices (34.0 ps at slow with them switching and 10.3 ps with
them quiet in an earlier `make lane-quiet` run, before the bench sources and
the interpolator changed; not repeated at this revision).

### 2.1 CI cost

The clean-clone run of 4920e5f took 49.4 minutes wall and 335.8 CPU
minutes (user and system) on 8 cores, `time` around `bash .ci/run` with an
empty HOME on a machine with no other jobs. The reference deck of
../shared/tools/host-speed read 25.9 CPU seconds just before that run (18.6
earlier the same day on the same machine; the slower recorded host reads 48
to 53). The benches that its change does not touch (pi, codestep, write,
strobe) took 1.2 to 1.6 times their minutes in the run of d7b723b (31.2
minutes and 209 CPU minutes), so that machine ran slower than d7b723b's.
`make signoff` runs signoff/duffel.toml and signoff/pi6.toml side by side,
each into its own log, so pi6's DRC, LVS and row (9.7 minutes) run while the
duffel benches hold the cores. signoff/duffel.toml's spec check took 43.3
minutes (170 items) and its four planted faults 3.0 minutes. The faults on
the model run at typical only, on the row lock_time_typical. report.json
gives seconds for each check, not for each bench, so the following table
gives each bench's minutes as the sum over its run folders of each
folder's file times (first command file to last output), beside the CPU
budget of architecture section 8. A deck run is one ngspice thread, so its
wall minutes stand for its CPU minutes; the lane and model benches run
their block runs on three workers and the flow runs on two threads.

| part | budget, CPU minutes | measured in the run of 4920e5f, minutes |
|---|---|---|
| lane, 3 corners (block runs and deck) | 35 | 67.7 (23.0, 20.5 and 24.2 a corner; the deck 3.19, 2.89 and 3.43 CPU s a simulated bit) |
| model, 3 corners (its own block runs and 200 starts) | 15 | 9.5 (3.0, 2.9 and 3.6) |
| pi, codestep, demux, clk_buf, 5 points | 45 | 140.9: pi 85.4 (14.1 to 20.8 a point, both copies), codestep 38.5 (7.2 to 8.3), demux 15.7 (3.0 to 3.5), clk_buf 1.3 (55 runs) |
| pad, slicer (with 50 samples), strobe, channel, write, 5 points | 20 | 91.6: slicer 63.5 (155 runs: 50 samples at each of three corners and five nominal points), write 14.7, strobe 10.9, pad 2.4, channel 0.1 |
| logic, flow, ibis | 20 | flow 11.9, ibis 3.2, logic 0.2 |
| faults | 7 | 3.0 wall for the four |
| signoff/pi6.toml | 5 | 9.7 wall, beside signoff/duffel.toml |
| installs, unit tests, layout, IBIS tables | 3 | not timed apart |
| total | 150 | 335.8 CPU minutes for the whole run |

Every share but the model's and the logic's is over its budget, and so is
the total, against 150 CPU minutes and 40 minutes on 8 cores of the faster
host (signoff/pending, ci_cpu_budget). The slicer bench holds the slicer in
the slice's input and clock networks (pad, driver, VREF, clk_buf, demux4),
and its 150 mismatch samples run one transient of about 43 ns each, 14 to
25 s a sample. The pi bench carries both pi6 copies under the slice's
clock loads, the codestep bench holds each code 7 ns and walks the code as
the logic steps it, and the lane's deck runs 162 ns with its vote step.
The run stays within CI's limit of 120 minutes. Each bench's time-out in
signoff/duffel.toml is at least four times its longest run in that CI run
(lane 100 minutes against 24.6 a corner, pi 90 against 20.8 a point,
codestep 40 against 8.3, flow 60 against 11.9, write 20 against 5.0, the
slicer 10 against 0.7 a sample), so that a host two to three times slower
still finishes. The lane's 2.89 to 3.43 CPU
seconds a bit are over the 1.5 that section 8 asks (signoff/pending,
lane_cost).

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

The following figures come from `signoff run signoff/pi6.toml` in the
clean-clone run of d7b723b, which ended in SIGNOFF PASS: DRC, LVS and
extraction, and the bench pi6 at each corner on the extracted netlist
(capacitance only). The bench pi6 loads pi6 with clk_buf's input, holds each
code 8 ns and reads the phase at the zero crossing of OUTP - OUTN against
the CKI source in the last 1.5 ns. The supply is that of the slice's bench
pi in the same run.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors | pass | | | layout |
| LVS against spice/pi6.spice | match | pass: 385 devices and 14 ports match | | | layout |
| area | | 18,692 um2 | | | layout |
| wiring capacitance | | 2,253 fF | | | extracted |
| INL over the 64 codes at OUTP - OUTN (pi6_inl) | 3 LSB | 1.56 LSB | 1.80 LSB | 1.72 LSB | extracted, bench pi6 |
| codes per turn / backward steps / DNL | 64 / 0 / | 64 / 0 / 0.75 LSB | 64 / 0 / 0.82 LSB | 64 / 0 / 1.10 LSB | extracted, bench pi6 |
| codes c and c+16 of one copy against a quarter period | 15 ps (own row in the slice) | 7.5 ps | 7.7 ps | 6.5 ps | extracted, bench pi6 |
| supply | 1.5 mA (own row in the slice) | 1.99 mA | 1.70 mA | 2.30 mA | extracted, bench pi of the slice |
| single-ended output swing over the codes | 250 to 500 mV (own rows in the slice) | 308 to 409 mV | 221 to 302 mV | 401 to 504 mV | extracted, bench pi6 |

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
tag names (doc/registers.rst). The logic bench runs on the committed
idealised parameter set model/ideal_params.txt, written by
model/ideal_params.py. doc/plots/training_trace.png
(scripts/plot_training.py) shows the code against word clocks for four of
the 200 starts of the model bench run at typical in the clean-clone run of
df29c28, with the code trace's entry into the lock window and the logic's
declared lock. In its slowest start the logic declares lock at word 33 and
the code enters the window at word 45; the lock figure does not yet take
the later of the two (signoff/pending, lock_declared).

doc/plots/read_eye.png shows the typical read eye on both waveforms, the
transistor lane and the model (scripts/plot_eye.py, from the lane run
folder at typical of the clean-clone run of df29c28).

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
each library alone. It took 11.2 minutes wall and 17.6 CPU minutes on two
threads in the clean-clone run of df29c28. The routed block holds 4,259
cells (52,378 um2); setup is worst at ss_n40C_1v60 (0.049 ns) and hold at
ff_n40C_1v95 (0.075 ns). The SDC takes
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
and 1.71 V). The demux bench also holds clk_buf's duty error and supply
there, and bench clk_buf its own rows. The following table gives their
figures from the clean-clone run of 4920e5f.

| figure | limit | slow, -40 C | fast, 125 C, 1.71 V | source |
|---|---|---|---|---|
| demux bit errors / LD setup / capture hold / capture close setup | 0 / 150 ps / 100 ps / 100 ps | 0 of 432 / 272.3 ps / 244.3 ps / 249.2 ps | 0 of 432 / 458.1 ps / 168.0 ps / 348.5 ps | schematic, bench demux |
| clk_buf duty error in the demux bench / alone, supply alone | 3 %, 1.2 mA (own rows) | 0.27 % / -1.38 %, 0.331 mA | 1.16 % / 0.87 %, 0.449 mA | schematic, benches demux and clk_buf |
| pad node capacitance / VREF tone | 600 fF / 5 mV | 584.2 fF / 0.33 mV | 522.7 fF / 0.41 mV | schematic, bench pad |
| Hi-Z leakage, driver / ODT legs | 1 uA each | 0.00004 / 0.00002 uA | 51.35 (missed) / 0.058 uA | schematic, bench pad |
| slicer valid / hold | 300 ps / 50 ps (own rows) | 199.0 / 148.1 ps | 170.6 / 114.2 ps | schematic in the slice's networks, bench slicer |
| strobe open delay / offset / false opens | 500 ps / 30 mV / 0 (own rows) | 393.4 ps / 49.4 mV / 0 | 360.6 ps / 68.9 mV / 0 | schematic, bench strobe |
| PI codes / backward steps / INL / spacing error | 64 / 0 / 3 LSB / 15 ps | 64 / 0 / 0.48 LSB / 4.1 ps | 64 / 0 / 1.17 LSB / 4.0 ps | extracted pi6 in both copies, bench pi |
| shortest CK pulse / words out of order / settle spare | 375 ps / 0 / 1.5 ns | 448.0 ps / 0 / 3.11 ns | 438.1 ps / 0 / 4.65 ns | extracted pi6, bench codestep |

pi6's local clock stopped at slow transistors and -40 C with its former
first stage, a skewed inverter on the comparator, since the comparator's
output range falls by about 0.2 V from 125 C to -40 C while the inverter's
trip rises. Its first stage is now an inverter pair that is AC coupled
through a MIM capacitor and biased at its own trip by a high-resistance
poly resistor, and pi6 takes every code there (doc/design_notes.rst,
section 11). The code steps at that point made a low CK pulse of 365.0 ps
with the replica-biased clk_buf (revision 819d5b4), and with the
self-biased clk_buf and a 7 ns code hold in the bench the shortest pulse is
448.0 ps. The driver's Hi-Z leakage at the
hot point is subthreshold leakage of its pull-up PMOS; the four attempts
recorded in design notes section 2 each lost the pull-down's linearity or
the pad node's capacitance.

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
| `make test` | runs the unit tests, prints signoff/pending, draws pi6, builds the IBIS file, and runs `signoff run` on both configurations in signoff/ side by side, printing each log when both end |

Longer runs that CI does not make are make targets whose results are
recorded: `make lane-slow`, `make lane-fast`, `make lane-quiet`,
`make strobe-mismatch`, `make pi-mismatch` (the pi bench with 7 mismatch
samples of both copies at typical: 7.0 to 16.1 ps of data-to-edge spacing
error, INL 0.71 to 0.91 LSB, on the slice of 31e199f), `make crossed` (the crossed corners of
doc/crossed_corners.rst), `make search-offset` (a planted 8-code search
offset on the idealised model: 200 of 200 starts stay off the eye centre to
the end of the 72-word run), `make ser4-timing` (the setup and hold of
ser4's input register that the flow's output budget uses), `make plots`,
and `make rtl-lint`, `make rtl-synth`.

## 4 Status

The clean-clone run of 4920e5f (`bash .ci/run` with an empty HOME and
CI=true) took 49.4 minutes and 335.8 CPU minutes: 904 unit tests passed,
signoff/pi6.toml ended in SIGNOFF PASS, and signoff/duffel.toml in SIGNOFF
FAIL on one item, the rebuilt check of ibis/duffel_dq.ibs. The mended
slicer moves the IBIS tables in their fourth digit at fast, and the
committed file was not regenerated; it is now the file that run built.
The clean-clone run of c4a5391, with that file, passed in 46.0 minutes and
319.0 CPU minutes (host-speed 23.8 CPU seconds just before it): signoff/duffel.toml in SIGNOFF OPEN with every failing
item on signoff/pending (spec 167 of 170, faults 3 of 4), signoff/pi6.toml
in SIGNOFF PASS, 904 unit tests, and the same figures as the run of
4920e5f to at least five digits.
Every other failing item of signoff/duffel.toml is on signoff/pending
(spec 167 of 170 items, faults 3 of 4). The read lane had 0 of 136 bit
errors at each corner at the logic's code, on the extracted pi6 in both
copies, and its early and late votes at the trained code + 4 disagreed
with the model's in none of 33 or 34 transitions (figures in section 2).

The run before it, of d7b723b, passed in 31.2 minutes and 209 CPU minutes
with the slicer bench of equal input resistors. The run of 31e199f ended in
SIGNOFF FAIL on lock_time at fast: 186 of 200 starts stopped the model's
clock, which the mended clk_buf's duty above half a period exposed
(doc/design_notes.rst, section 9).

Earlier clean-clone runs: df29c28 and 259df0b passed (31.3 and 30.8
minutes); 5f2eb50 passed (SIGNOFF OPEN and SIGNOFF PASS);
952a8cf ended in SIGNOFF ERROR on the time-outs of the flow and strobe
benches while three other simulation jobs shared the machine; 4561256
stopped the lane at typical and fast on convergence; in 07e233f and b4afa85
the planted fault with pi6's code lines crossed ran past its ngspice
time-out at fast; and 535e565 stopped the model and lane benches at fast on
a singular matrix at pi6's coupled clock node. Each cause and fix is in
doc/design_notes.rst (sections 1, 9 and 11).

The read lane, the write path with its strobe, the slicer, the
interpolator, the clock path, the strobe path, the logic with its OpenROAD
flow, the real-number model, the IBIS model and the datasheet
(doc/datasheet.rst) are built. Three planted faults are caught in CI by
signoff/duffel.toml: ESD diodes sized for the pair (pad_cap), pi6's code
lines C3 and C2 crossed in schematic and layout alike (lock_time_typical
through the model's PI table), and a search that counts words without
comparing their epoch tag (logic_failures). A fourth, the search deciding
on the word before its epoch's first word (search_decides_early), no longer
moves lock since the settle time grew to 18 ns and stands on
signoff/pending as a listed miss. The shaped phases ip and in crossed at
one phase pair of the layout are caught by LVS in signoff/pi6.toml.

`signoff run --release` was last tried on signoff/pi6.toml at revision
81c77eb (SIGNOFF PASS) and on signoff/duffel.toml at revision b2828f5
(SIGNOFF FAIL, spec 69 of 73 items; the four failures were pi_supply,
pi_swing_low, codestep_pulse and codestep_order). Neither was run again
after pi6's local clock and the logic's code steps changed, and the slice
cannot pass a release run while signoff/pending holds items. What stands
open is that list: pi6's supply (1.70 to 2.30 mA against 1.5 mA, four
recorded attempts) and its swing at slow (219 mV against 250 mV); the
driver's Hi-Z leakage at fast transistors and 125 C (51.35 uA against 1
uA); the planted early-decision fault; the lane's cost (2.89 to 3.43 CPU
seconds a bit against 1.5) and the CI run's (335.8 CPU minutes against
150); the 50-sample strobe mismatch run; the pi
bench's mismatch samples, one of 7 over the 15 ps spacing row (outside CI);
the strobe pads' driver load in the read lane; a read-mode IBIS model; the
lock figure as declared and its stretch goal; pi6's 8-code steps; the
directed logic smoke bench's two misses; and the slicer's memory at fast,
where its trip after a high decision lies up to 25.5 mV below the one after
a low decision.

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
