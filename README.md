# duffel-phase

duffel-phase is the DQ slice of a DRAM interface on SKY130 (sky130A) at 1.8 V.
It receives and sends one DQ bit at 2 Gb/s (UI 500 ps) and owns the strobe path
of its byte. The read path is half-rate: two copies of one 6-bit current-mode
phase interpolator (pi6) turn the bench's 1 GHz quadrature clocks into a data
clock at code c and an edge clock at c+16, four StrongARM slicers sample the
pad against VREF at 0, 90, 180 and 270 degrees, and four 1:4 demultiplexers
hand 16 bits to the logic at 250 MHz. The write path is a 4:1 serialiser that
drives a seven-segment push-pull driver. The successive-approximation phase
search, its loop filter, the real-number model and the IBIS model are not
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

Every figure below comes from ngspice on the schematic netlists of the
blocks (no layout is extracted yet and no model is built), in the run of
`make test` (`signoff run signoff/duffel.toml`) on a clean clone of this
revision. Each read-lane figure is a single run of 136 compared bits after a
40 ns preamble. The following table lists them.

| figure | limit | typical | slow | fast | source |
|---|---|---|---|---|---|
| lane bit errors, PRBS-7 at 2 Gb/s | 0 | 0 of 136 | 0 of 136 | 0 of 136 | schematic, lane |
| read eye at the pad, height / width | | 564 mV / 0.88 UI | 579 mV / 0.82 UI | 549 mV / 0.80 UI | schematic, lane |
| recovered-clock jitter, peak to peak | 50 ps at slow | 26.7 ps | 34.0 ps | 19.3 ps | schematic, lane |
| read-path energy | 25 pJ/bit at typical (stretch 15) | 12.9 pJ/bit | 10.5 pJ/bit | 15.8 pJ/bit | schematic, lane |
| slicer resolution, 20 mV | 300 ps at slow | 178.9 ps | 222.5 ps | 137.3 ps | schematic |
| slicer offset, \|mean\| + 3 sigma, 50 samples | 40 mV | 28.7 mV | | | schematic |
| PI codes per 1 ns turn / backward steps / INL | 64 / 0 / 3 LSB | 64 / 0 / 0.81 | 64 / 0 / 0.79 | 64 / 0 / 1.15 | schematic (the rows bind the extracted layout) |
| PI data-to-edge spacing error | 47 ps (own row 15 ps) | 3.8 ps | 2.5 ps | 2.3 ps | schematic |
| shortest CK pulse during code steps | 375 ps (own row) | 393.6 ps | 398.1 ps | 408.3 ps | schematic |
| write eye at the far-end pin, height / width | 250 mV / 0.6 UI | 641 mV / 0.90 UI | 516 mV / 0.80 UI | 755 mV / 0.84 UI | schematic |
| pad node capacitance at 1 GHz | 600 fF (own row) | 539 fF | 577 fF | 496 fF | schematic |
| demux data and edge bits, LD margin | 0 errors, 150 ps (own rows) | 0 of 384 | 0 of 384, 207 ps | 0 of 384, 192 ps | schematic |
| undriven strobe, false gate openings | 0 (own row) | 0 | 0 | 0 | schematic |

Read-lane energy at typical is 6.3 mW from VDD and 15.4 mW from VDDQ (mostly
the DQ termination) for the slice, plus one eighth of the strobe path's
32.9 mW. The lane costs 4.3 to 5.8 CPU seconds a simulated bit, against a
planned 1.5, and the whole of `make test` took 21 to 26 minutes on 8 cores (three clean-clone runs).

The recovered-clock jitter is made by the neighbouring slices: at slow it is
34.0 ps with them switching and 10.3 ps with them quiet (`make lane-quiet`,
one run of the same deck with the neighbours' loads off). The lane runs the schematic pi6 at a data code chosen from its own block runs
at that corner (the PI's code-to-phase table and the eye centre at the pad),
not the extracted pi6 at a code found by the logic on the model, which the
row lane_prbs asks for; signoff marks it met on the schematic. The short lane runs prove no low error rate: 136 bits were
compared at each corner, and ngspice's devices are silent in transient, so
the only random jitter is the bench clocks' 1 ps rms.

## 3 Sign-off and commands

The project needs `signoff`, the machine's sign-off command, with ngspice 45
and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/duffel.toml` runs
every bench at the corners of the locked limits and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. Every row, block and fault that is not met or not built yet is listed,
with its reason, in signoff/pending, which CI prints.

| command | what it does |
|---|---|
| `make lane` | runs the read lane at typical and prints its figures |
| `make test` | runs the unit tests, prints signoff/pending, and runs `signoff run` on each configuration in signoff/ |

Longer runs that CI does not make are make targets (`make lane-slow`,
`make lane-fast`, `make strobe-mismatch`). Python needs numpy, scipy,
matplotlib and pytest, which .ci/run installs.

## 4 Status

The verdict of `signoff run signoff/duffel.toml` at this revision is SIGNOFF
OPEN: every failing item is on signoff/pending. The read lane, the write
path, the slicer, the interpolator, the clock path and the strobe path are
built as transistors and meet their rows at typical. The following parts are
not built yet, and their rows stand open:

- the logic (SAR search, loop filter, sequencer, PRBS, registers) with its
  self-checking bench, reset test and OpenROAD flow;
- the real-number model, the lock-time rows and the model-to-transistor
  comparison, and the timing budget script;
- the pi6 layout and its extracted netlist (the interpolator rows are met on
  the schematic only);
- the IBIS model;
- a DQS and DQS# write driver with its strobe serialiser;
- three of the four planted faults (the circuit fault of the model, the
  logic fault and the layout fault).

Rows that are built but not met: the termination and the driver impedance
drift outside +-15 % at slow and fast (they need a calibration that the logic
and a trim port would provide), and a glitch on DQS alone can open the gate
from 225 ps. Each has its reason in signoff/pending.

## 5 Repository

| folder | contents |
|---|---|
| spice/ | leaf blocks and the two upper levels |
| bench/ | channel, package, DRAM pin, neighbours and the behavioural stand-ins used to bring the lane up |
| scripts/ | bench scripts run by signoff, plots, and the duffel package (stimuli, measurements) |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | unit tests of every measurement, their cases and fixtures |
