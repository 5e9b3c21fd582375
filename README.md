# duffel-phase

duffel-phase is the DQ slice of a DRAM interface on SKY130 (sky130A) at 1.8 V.
It receives and sends one DQ bit at 2 Gb/s (UI 500 ps) and owns the strobe path
of its byte. The read path is half-rate: two copies of one 6-bit current-mode
phase interpolator (pi6) turn the bench's 1 GHz quadrature clocks into a data
clock at code c and an edge clock at c+16, four StrongARM slicers sample the
pad against VREF at 0, 90, 180 and 270 degrees, and four 1:4 demultiplexers
hand 16 bits to the logic at 250 MHz. The write path is a 4:1 serialiser that
drives a seven-segment push-pull driver. At the read preamble the logic
(duffel_logic, SystemVerilog on a 62.5 MHz word clock) runs a
successive-approximation search of the interpolator code on bang-bang votes
and hands it to a second-order loop filter. A real-number model of the
slice closes the loop around that logic in Icarus. The interpolator is
drawn in Magic from a script (layout/pi6.tcl), checked on its own in
signoff/pi6.toml, and simulated from its extracted netlist in both copies
of the slice. The IBIS model is not built yet (section 4).

## 1 Block diagram

```
 DRAM pin --channel--+- dq_pad (ESD, ODT) -+- sa_slicer x4 - demux4 x4 --+ RD[7:0]
 (bench)             |                     |    ^      ^                 | RE[7:0]
                     |      vref_gen ------+    |      |        div4 ----+ RCLK 250 MHz
 1 GHz I/Q ----------+---- pi6 (data, c) - clk_buf   pi6 (edge, c+16) - clk_buf
 (bench)             |
 DQS/DQS# -channel- dq_pad x2 - dqs_rx - dqs_gate -- GATE_OPEN
                     |
                     +- dq_drv <-- ser4 <-- D0..D3 @ TCLK 500 MHz
```

The leaf blocks are hand-written SPICE subcircuits in spice/, one a file, on
the kit's devices with junction areas and estimated wire loads. The upper
levels spice/read_slice.spice and spice/write_slice.spice only connect them.
The package, channel, DRAM pin, neighbouring slices and stimuli are bench
parts in bench/ and scripts/duffel/.

## 2 Results

Every figure below comes from the run of `make test` (`signoff run
signoff/duffel.toml`) on a clean clone of this revision, which ended in
SIGNOFF OPEN: every item that failed stands on signoff/pending. Transistor figures
are ngspice on the schematic netlists of the blocks, except pi6, whose
netlist is extracted from its layout (capacitance only) in both copies
(section 2.1); the source column says "extracted pi6" where it bears on the
figure.
Model figures are the real-number model in Icarus, with the logic in
the loop, on parameters that the same bench measured from block runs at that
corner. Each read-lane figure is a single run of 136 compared bits after a
40 ns preamble. The following table lists them.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| lane bit errors, PRBS-7 at 2 Gb/s, at the logic's code | 0 | 0 of 136 | 0 of 136 | 0 of 136 | extracted pi6 and schematics, lane |
| data code found by the logic on the model, and its lock time | | 26, 18 word clocks | 16, 18 | 0, 15 | model on the extracted pi6's table, lane |
| read eye on v(dq_in) - v(vref), height / width | | 569 mV / 0.861 UI | 543 mV / 0.855 UI | 602 mV / 0.857 UI | extracted pi6 and schematics, lane |
| sampling margin of the data clock | | 199.9 ps | 180.5 ps | 185.4 ps | extracted pi6 and schematics, lane |
| model against transistors: eye height / width / margin | 20 % each | 4.7 / 2.9 / 3.3 % | 4.8 / 3.8 / 5.8 % | 4.9 / 4.1 / 1.7 % | model and extracted pi6 with schematics, lane |
| lock within +-2 codes over 200 starts, worst / median | 48 word clocks (stretch 24) | 26 / 13 | 23 / 13 | 22 / 13 | model on the extracted pi6's table, bench model |
| starts that failed to lock | | 0 of 200 | 0 of 200 | 0 of 200 | model |
| timing budget margin (scripts/budget.py) | 0 ps (own row) | 301.8 ps | 277.3 ps | 297.5 ps | block runs, bench model |
| recovered-clock jitter, peak to peak | 50 ps at slow | 20.8 ps | 43.6 ps | 14.8 ps | extracted pi6 and schematics, lane |
| read-path energy | 25 pJ/bit at typical (stretch 15) | 14.4 pJ/bit | 12.9 pJ/bit | 16.8 pJ/bit | extracted pi6 and schematics, lane |
| logic bench: failures / cases / unknown outputs after reset | 0 / 8 / 0 | 0 / 19 / 0 | | | model (idealised set), Icarus |
| slicer resolution, 20 mV | 300 ps at slow | 178.9 ps | 222.5 ps | 137.3 ps | schematic |
| slicer offset, \|mean\| + 3 sigma, 50 samples | 40 mV | 28.7 mV | | | schematic |
| PI codes per 1 ns turn / backward steps / INL at clk_buf's CK | 64 / 0 / 3 LSB | 64 / 0 / 1.13 | 64 / 0 / 1.37 | 64 / 0 / 1.10 | extracted pi6, bench pi |
| PI data-to-edge spacing error | 47 ps (own row 15 ps) | 5.7 ps | 9.9 ps | 4.1 ps | extracted pi6, bench pi |
| pi6 supply | 1.5 mA (own row) | 1.86 mA (missed) | 1.60 mA (missed) | 2.14 mA (missed) | extracted pi6, bench pi |
| pi6 single-ended output swing over the codes | 250 to 500 mV (own rows) | 299 to 394 mV | 216 (missed) to 302 mV | 395 to 485 mV | extracted pi6, bench pi |
| shortest CK pulse during code steps / words out of order | 375 ps / 0 (own rows) | 389.7 ps / 0 | 249 ps / 1 (both missed) | 343.7 ps (missed) / 0 | extracted pi6, bench codestep |
| ODT code and resistance over the swing | 51 to 69 ohm (own rows) | 4 legs, 59.9 to 60.4 | 5 legs, 60.3 to 61.9 | 3 legs, 61.1 to 61.5 | schematic |
| driver code, pull-up / pull-down | 34 to 46 ohm (own rows) | 6, 40.5 / 38.0 | 7, 42.2 / 42.7 | 5, 41.1 / 36.4 | schematic |
| pad node capacitance at 1 GHz, at the ODT code | 600 fF (own row) | 552 fF | 589 fF | 526 fF | schematic |
| write eye at the far-end pin, height / width | 250 mV / 0.6 UI | 639 mV / 0.89 UI | 565 mV / 0.88 UI | 685 mV / 0.88 UI | schematic |
| shortest DQS-alone low that opens the gate | 400 ps (own row) | 546 ps | 654 ps | 456 ps | schematic |
| first DQS rise to GATE_OPEN | 500 ps (own row) | 347 ps | 453 ps | 263 ps | schematic |
| demux data and edge bits, LD margin | 0 errors, 150 ps (own rows) | 0 of 432, 284 ps | 0 of 384, 207 ps | 0 of 384, 192 ps | schematic |

The ODT and driver codes are found at each corner by a short DC search of
the pad and driver, which stands in for the impedance calibration that is not
built yet. Read-lane energy at typical is 9.3 mW from VDD and 15.4 mW from
VDDQ (mostly the DQ termination) for the slice, plus one eighth of the strobe
path's 33.4 mW. The VDD share is 0.6 mW above the previous revision's
schematic pi6 (8.7 mW), from the two extracted copies of pi6.

The lane first makes the model's block runs at its corner (the PI table of
all 64 codes at clk_buf's output, the pulse response of DRAM driver, channel
and pad at the slicer input, the slicer with the slice's own input networks,
the strobe path), trains the logic once on the model from code 0, and then
runs the transistor deck at the code that the logic found. The transistor
lane, with the extracted pi6 in both copies, costs 5.2, 5.0 and 6.3 CPU
seconds a simulated bit at typical, slow and fast, against a planned 1.5
(4.2, 4.1 and 5.0 with pi6's schematic in an earlier revision). The deck
finds its operating point with the clock receivers' cross-coupled pairs and
the interpolators' local clocks held (doc/design_notes.rst, section 11).
The clean-clone run took 78 minutes on 8 cores (`bash .ci/run` with an empty
HOME, 4668 s): signoff/duffel.toml's spec check took 43 minutes and its
three planted faults 18 more (all caught), and signoff/pi6.toml 16 minutes
(planned 30 minutes in all, 120 at most).

### 2.1 Interpolator layout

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

In the slice, signoff/duffel.toml gives pi6 its layout key, so the pi,
codestep, model and lane benches simulate the extracted pi6 in both copies,
and the interpolator rows of section 2 come from it. Its misses stand on
signoff/pending: the supply at every corner (the clocked code path switches
at 1 GHz on the drawn wire), the output swing at slow, and the shortest CK
pulse during code steps at slow and fast, with one demux word out of order
at slow (codestep_pulse and codestep_order). The drawn pi6 takes a new code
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
and four clean PRBS-7 words, 26 to 31 word clocks after the opening. The
logic bench runs on the committed idealised parameter set
model/ideal_params.txt, written by model/ideal_params.py.

doc/plots/read_eye.png shows the typical read eye of this run on both
waveforms, the transistor lane and the model (made by scripts/plot_eye.py
from the lane's run folder).

The short lane runs prove no low error rate: 136 bits were compared at each
corner, and ngspice's devices are silent in transient, so the only random
jitter is the bench clocks' 1 ps rms. The recovered-clock jitter is made by
the neighbouring slices (34.0 ps at slow with them switching and 10.3 ps
with them quiet in an earlier `make lane-quiet` run, before the bench
sources and the interpolator changed; not repeated at this revision).

## 3 Sign-off and commands

The project needs `signoff`, the machine's sign-off command, with ngspice 45,
Icarus Verilog 13, Verilator, Yosys, Magic 8.3, Netgen, KLayout and the
SKY130 kit under `$PDK_ROOT`.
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
| `make test` | runs the unit tests, prints signoff/pending, draws pi6, and runs `signoff run` on each configuration in signoff/ (duffel.toml, then pi6.toml) |

Longer runs that CI does not make are make targets whose results are
recorded: `make lane-slow`, `make lane-fast`, `make lane-quiet`,
`make strobe-mismatch`, `make crossed` (the crossed corners of
doc/crossed_corners.rst), `make search-offset` (a planted 8-code search
offset on the idealised model: 200 of 200 starts stay off the eye centre to
the end of the 72-word run) and `make rtl-lint`, `make rtl-synth`. Python
needs numpy, scipy, matplotlib and pytest, which .ci/run installs.

## 4 Status

The clean-clone CI run of this revision passed (`make test` exit 0; only
documentation, the pending reasons and the eye plot changed after it):
signoff/duffel.toml ended in SIGNOFF OPEN, with every failing item on
signoff/pending, and signoff/pi6.toml in SIGNOFF PASS. The read lane, the
write path, the slicer, the interpolator, the clock path, the strobe path,
the logic and the real-number model are built. Three planted faults are
caught in CI by signoff/duffel.toml: ESD diodes sized for the pair
(pad_cap), a search that decides one word early (lock_time) and pi6's code
lines C3 and C2 crossed in schematic and layout alike (lock_time through the
model's PI table). A fourth, the shaped phases ip and in crossed at one
phase pair of the layout, is caught by LVS in signoff/pi6.toml. The
following parts are not built or not finished yet, and their rows stand
open:

- the OpenROAD flow of the logic;
- the IBIS model;
- a DQS and DQS# write driver with its strobe serialiser, and the driver
  enables through ser4;
- the datasheet.

The lane costs 5.5 and 13.0 CPU seconds a simulated bit at typical and slow
with the extracted pi6, and at least 26 at fast, against the planned 1.5 (twelve recorded attempts on the schematic lane
in doc/design_notes.rst). The extracted pi6
draws 1.60 to 2.14 mA against 1.5 mA, swings 216 mV at slow against the
250 mV floor, and during code steps gives a shortest CK pulse of 249 ps at
slow and 343.7 ps at fast against 375 ps, with one demux word out of order
at slow (section 2.1). The crossed corners
(doc/crossed_corners.rst), run on pi6's schematic before it was drawn and
not repeated on the extracted pi6, found pi6 and clk_buf failing at slow
transistors and -40 C, and both were repaired; the demux bench still misses there, the
driver leaks 51 uA in Hi-Z at fast and 125 C, and one slicer offset trial
stays undecided at slow with VDDQ at 1.89 V. Each has its reason in
signoff/pending.

## 5 Repository

| folder | contents |
|---|---|
| spice/ | leaf blocks and the two upper levels |
| bench/ | channel, package, DRAM pin, neighbours and the behavioural stand-ins used to bring the lane up |
| scripts/ | bench scripts run by signoff, the timing budget, plots, and the duffel package (stimuli, measurements, block runs, model runs, trim) |
| layout/ | the Magic script that draws pi6 |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | register map, design review, design notes, crossed corners and plots |
| rtl/ | the logic, duffel_logic, in SystemVerilog |
| model/ | the real-number model of the slice and its idealised parameter set |
| tb/ | the logic bench, the 200-start bench and the reset test |
| crossed/ | the configuration of the crossed corners, outside CI |
| tests/ | unit tests of every measurement, their cases, fixtures and planted faults |
