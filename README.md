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

RESULTS_TABLE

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

PENDING_SUMMARY

## 5 Repository

| folder | contents |
|---|---|
| spice/ | leaf blocks and the two upper levels |
| bench/ | channel, package, DRAM pin, neighbours and the behavioural stand-ins used to bring the lane up |
| scripts/ | bench scripts run by signoff, plots, and the duffel package (stimuli, measurements) |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | unit tests of every measurement, their cases and fixtures |
