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
slice closes the loop around that logic in Icarus. The IBIS model is not
built yet (section 4).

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
signoff/duffel.toml`) on a clean clone of this revision. Transistor figures
are ngspice on the schematic netlists of the blocks (no layout is extracted
yet). Model figures are the real-number model in Icarus, with the logic in
the loop, on parameters that the same bench measured from block runs at that
corner. Each read-lane figure is a single run of 136 compared bits after a
40 ns preamble. The following table lists them.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| lane bit errors, PRBS-7 at 2 Gb/s, at the logic's code | 0 | 0 of 136 | 0 of 136 | 0 of 136 | schematic, lane |
| data code found by the logic on the model, and its lock time | | 31, 13 word clocks | 20, 13 | 4, 11 | model, lane |
| read eye on v(dq_in) - v(vref), height / width | | 567 mV / 0.861 UI | 542 mV / 0.855 UI | 600 mV / 0.856 UI | schematic, lane |
| sampling margin of the data clock | | 198.7 ps | 164.8 ps | 181.6 ps | schematic, lane |
| model against transistors: eye height / width / margin | 20 % each | 5.0 / 2.9 / 4.4 % | 5.1 / 3.8 / 7.9 % | 5.1 / 4.2 / 3.9 % | model and schematic, lane |
| lock within +-2 codes over 200 starts, worst / median | 48 word clocks (stretch 24) | 26 / 13 | 23 / 13 | 22 / 13 | model, bench model |
| starts that failed to lock | | 0 of 200 | 0 of 200 | 0 of 200 | model |
| timing budget margin (scripts/budget.py) | 0 ps (own row) | 298 ps | 287 ps | 297 ps | block runs, bench model |
| recovered-clock jitter, peak to peak | 50 ps at slow | 23.0 ps | 29.0 ps | 14.9 ps | schematic, lane |
| read-path energy | 25 pJ/bit at typical (stretch 15) | 13.0 pJ/bit | 11.6 pJ/bit | 14.8 pJ/bit | schematic, lane |
| logic bench: failures / cases / unknown outputs after reset | 0 / 8 / 0 | 0 / 19 / 0 | | | model (idealised set), Icarus |
| slicer resolution, 20 mV | 300 ps at slow | 178.9 ps | 222.5 ps | 137.3 ps | schematic |
| slicer offset, \|mean\| + 3 sigma, 50 samples | 40 mV | 28.7 mV | | | schematic |
| PI codes per 1 ns turn / backward steps / INL | 64 / 0 / 3 LSB | 64 / 0 / 1.02 | 64 / 0 / 0.87 | 64 / 0 / 1.33 | schematic (the rows bind the extracted layout) |
| PI data-to-edge spacing error | 47 ps (own row 15 ps) | 3.0 ps | 2.8 ps | 2.5 ps | schematic |
| shortest CK pulse during code steps | 375 ps (own row) | 394.8 ps | 410.5 ps | 407.1 ps | schematic |
| ODT code and resistance over the swing | 51 to 69 ohm (own rows) | 4 legs, 59.9 to 60.4 | 5 legs, 60.3 to 61.9 | 3 legs, 61.1 to 61.5 | schematic |
| driver code, pull-up / pull-down | 34 to 46 ohm (own rows) | 6, 40.5 / 38.0 | 7, 42.2 / 42.7 | 5, 41.1 / 36.4 | schematic |
| pad node capacitance at 1 GHz, at the ODT code | 600 fF (own row) | 552 fF | 589 fF | 526 fF | schematic |
| write eye at the far-end pin, height / width | 250 mV / 0.6 UI | 639 mV / 0.89 UI | 565 mV / 0.88 UI | 685 mV / 0.88 UI | schematic |
| shortest DQS-alone low that opens the gate | 400 ps (own row) | 546 ps | 654 ps | 456 ps | schematic |
| first DQS rise to GATE_OPEN | 500 ps (own row) | 347 ps | 453 ps | 263 ps | schematic |
| demux data and edge bits, LD margin | 0 errors, 150 ps (own rows) | 0 of 432, 284 ps | 0 of 384, 207 ps | 0 of 384, 192 ps | schematic |

The ODT and driver codes are found at each corner by a short DC search of
the pad and driver, which stands in for the impedance calibration that is not
built yet. Read-lane energy at typical is 6.4 mW from VDD and 15.4 mW from
VDDQ (mostly the DQ termination) for the slice, plus one eighth of the strobe
path's 33.4 mW.

The lane first makes the model's block runs at its corner (the PI table of
all 64 codes at clk_buf's output, the pulse response of DRAM driver, channel
and pad at the slicer input, the slicer with the slice's own input networks,
the strobe path), trains the logic once on the model from code 0, and then
runs the transistor deck at the code that the logic found. The transistor
lane costs 4.0, 3.7 and 4.8 CPU seconds a simulated bit at typical, slow and
fast (3.8, 3.7 and 4.6 in a second clean-clone run of the same code), against
a planned 1.5. The whole of `make test` took 33 minutes on 8 cores in each of
the two clean-clone runs (177 CPU minutes), against the planned 30.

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
Icarus Verilog 13, Verilator, Yosys and the SKY130 kit under `$PDK_ROOT`.
`signoff run signoff/duffel.toml` runs every bench at the corners of the
locked limits and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. Every row, block and fault
that is not met or not built yet is listed, with its reason, in
signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make lane` | runs the read lane at typical and prints its figures |
| `make logic` | runs the logic bench around the model |
| `make test` | runs the unit tests, prints signoff/pending, and runs `signoff run` on each configuration in signoff/ |

Longer runs that CI does not make are make targets whose results are
recorded: `make lane-slow`, `make lane-fast`, `make lane-quiet`,
`make strobe-mismatch`, `make crossed` (the crossed corners of
doc/crossed_corners.rst), `make search-offset` (a planted 8-code search
offset on the idealised model: 200 of 200 starts stay off the eye centre to
the end of the 72-word run) and `make rtl-lint`, `make rtl-synth`. Python
needs numpy, scipy, matplotlib and pytest, which .ci/run installs.

## 4 Status

The verdict of `signoff run signoff/duffel.toml` at this revision is
SIGNOFF OPEN: every failing item is on signoff/pending. The read lane, the
write path, the slicer, the interpolator, the clock path, the strobe path,
the logic and the real-number model are built. Three planted faults are
caught in CI: ESD diodes sized for the pair (pad_cap), a search that decides
one word early (lock_time) and pi6's code lines C3 and C2 crossed
(lock_time through the model's PI table). The following parts are not built
yet, and their rows stand open:

- the OpenROAD flow of the logic;
- the pi6 layout and its extracted netlist (the interpolator rows and
  lane_prbs are met on the schematic only), with the layout fault;
- the IBIS model;
- a DQS and DQS# write driver with its strobe serialiser, and the driver
  enables through ser4;
- the datasheet.

The lane costs 3.7 to 4.8 CPU seconds a simulated bit against the planned
1.5 (twelve recorded attempts in doc/design_notes.rst). The crossed corners
(doc/crossed_corners.rst) found pi6 and clk_buf failing at slow transistors
and -40 C, and both were repaired; the demux bench still misses there, the
driver leaks 51 uA in Hi-Z at fast and 125 C, and one slicer offset trial
stays undecided at slow with VDDQ at 1.89 V. Each has its reason in
signoff/pending.

## 5 Repository

| folder | contents |
|---|---|
| spice/ | leaf blocks and the two upper levels |
| bench/ | channel, package, DRAM pin, neighbours and the behavioural stand-ins used to bring the lane up |
| scripts/ | bench scripts run by signoff, the timing budget, plots, and the duffel package (stimuli, measurements, block runs, model runs, trim) |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | register map, design review, design notes, crossed corners and plots |
| rtl/ | the logic, duffel_logic, in SystemVerilog |
| model/ | the real-number model of the slice and its idealised parameter set |
| tb/ | the logic bench, the 200-start bench and the reset test |
| crossed/ | the configuration of the crossed corners, outside CI |
| tests/ | unit tests of every measurement, their cases, fixtures and planted faults |
