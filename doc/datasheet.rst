.. ============================================================================
.. datasheet.rst   duffel-phase DQ slice datasheet
.. ============================================================================

=================================
duffel-phase DQ slice datasheet
=================================

duffel-phase is one DQ slice of a DRAM interface on SKY130A at 1.8 V. It
receives and sends one DQ bit at 2 Gb/s (UI 500 ps) and owns the strobe path
of its byte. At each read preamble a successive-approximation search of the
interpolator code, driven by bang-bang votes on a PRBS-7 training burst,
finds the sampling phase in a few tens of word clocks. A second-order loop
filter then keeps tracking.

Every figure below names the run that made it and says whether it comes from
the real-number model, the schematic or the extracted layout. Unless a row
says otherwise, the figures come from the clean-clone CI run of commit
4920e5f (``bash .ci/run``), which ends in ``signoff run`` on
signoff/duffel.toml and on signoff/pi6.toml. A source given as "CI bench"
names a bench of that run. Its one failing item was the committed IBIS
file, which differed in the fourth digit from the file that the run
rebuilt; the committed file is now that one. In that run pi6 is simulated from its extracted
netlist (capacitance only) in both copies, and every other block from its
schematic. A figure from elsewhere, such as a make target outside CI or a
mismatch run, keeps its own run label, and each plot names the run that it
was drawn from. The channel, package, DRAM pin and
neighbouring slices are the project's own bench models, and no compliance
with a standard is claimed.

1 Features
==========

- One DQ bit at 2 Gb/s with the byte's DQS/DQS# path, SKY130A, VDD and VDDQ
  1.71 to 1.89 V, −40 to 125 °C.
- Half-rate read path: four StrongARM slicers at 0°, 90°, 180° and 270°
  against VREF = 0.7 VDDQ, and a 1:4 demultiplexer to 250 MHz.
- Two copies of one 6-bit current-mode phase interpolator (pi6), 64 codes
  per 1 ns turn, with the edge copy at code + 16.
- Successive-approximation phase search over five code bits, then a
  proportional-integral loop filter with decimation. The trained code is
  held between read bursts.
- Lock within ±2 codes in at most 25 word clocks over 200 start phases at
  every corner (model).
- 60 Ω on-die termination of five trimmable legs and a seven-segment 40 Ω
  push-pull driver.
- Write path with DQS and DQS# from two matched serialisers on the 90°
  clock, each strobe crossing at least 185 ps inside the DQ eye at the
  DRAM pin (schematic).
- Read-path energy of 15.3 pJ/bit at typical, termination included.
- Logic in SystemVerilog on a 62.5 MHz word clock with a 32-bit word,
  PRBS-7 and PRBS-15 generation and checking, and sixteen registers,
  routed by the PDK's stock OpenROAD flow with positive setup and hold
  slack at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95.
- A real-number SystemVerilog model whose parameters come from block runs
  at the same corner, and an IBIS model of the DQ driver and receiver.

2 Block diagram
===============

The read path, the strobe path and the write path share the pad and the
1 GHz quadrature clocks. The logic closes the phase loop through the two
interpolator codes.

::

   DRAM pin --channel--+- dq_pad (ESD, ODT) -+- sa_slicer x4 -- demux4 x4 --+ RX_DATA[7:0]
                       |                     |    ^      ^                  | RX_EDGE[7:0]
                       |      vref_gen ------+    |      |         div4 ----+ RCLK 250 MHz
                       |                          |      |                  v
   1 GHz I/Q ----------+---- pi6 (data, c) - clk_buf   pi6 (edge, c+16) - clk_buf     duffel_logic
                       |          ^                          ^               (WCLK 62.5 MHz)
   DQS/DQS# -channel- dq_pad x2 - dqs_rx - dqs_gate -- GATE_OPEN ------------->  search, loop,
            <-------- dq_drv x2 <-- ser4 (90 deg) <-- TX_DQS[3:0] <-----------  sequencer, PRBS,
                       +- dq_drv <-- ser4 (0 deg)  <-- TX_DATA[3:0] @ TCLK <--  registers

Each analog block is a hand-written SPICE subcircuit on the PDK's devices,
with junction areas on every device and estimated wire loads. The following
table lists the blocks.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Function
   * - dq_pad
     - 200 fF ESD diodes and a five-leg thermometer ODT to VDDQ, Hi-Z with
       every leg off
   * - vref_gen
     - res_high_po divider at 0.7 VDDQ with ten MIM decoupling units, seven
       to VDDQ and three to VSS, so VREF follows 0.7 VDDQ at high frequency
       as well
   * - sa_slicer
     - StrongARM comparator with NMOS inputs and a NAND SR latch, INN taken
       through a poly resistor that matches the pad's source impedance at
       INP, so that the clock edge's kickback is common mode
   * - pi6
     - quadrant select and 16-unit current interpolation, taking a new code
       only when two successive output edges see it
   * - clk_buf
     - CML to CMOS converter: two AC-coupled inverter stages a side, each
       biased at its own trip point, then a cross-coupled stage and drivers
   * - demux4
     - four static master-slave flops and a parallel register loaded on its
       own clock, with a hold delay on D that the 180 degree copy takes short
   * - div4
     - self-correcting divide-by-four that makes RCLK and the load strobe
   * - dqs_rx, dqs_gate
     - strobe receiver with a designed 50 mV offset toward high, and the gate
       that asserts GATE_OPEN at the first DQS rise after the preamble
   * - ser4
     - 4:1 serialiser whose final 2:1 stage runs on the 1 GHz clock
   * - dq_drv
     - seven 240 Ω push-pull segments enabled by register

3 Pins
======

3.1 Analog ports
----------------

The following table gives the pad, clock and supply ports of the slice.

.. list-table::
   :header-rows: 1
   :widths: 20 8 72

   * - Pin
     - Dir
     - Function
   * - DQ
     - io
     - data pad, ODT to VDDQ at DRIVE.ODT_CODE (also while driving), driver
       when OE is high
   * - DQS, DQS#
     - io
     - strobe pads, received by dqs_rx, driven in writes
   * - CKI, CKIB, CKQ, CKQB
     - in
     - 1 GHz clocks at 0°, 180°, 90° and 270°
   * - VDD
     - supply
     - 1.8 V core supply of the read and write blocks
   * - VDDQ
     - supply
     - 1.8 V I/O supply of the DQ pad, ODT and driver
   * - VDD_S, VDDQ_S
     - supply
     - core and I/O supplies of the strobe path, shared by the eight slices
       of a byte
   * - VSS
     - supply
     - ground, returns of every block

3.2 Logic ports
---------------

The following table gives the ports of duffel_logic. Each signal between the
logic and the slice is a full-swing CMOS level on VDD.

.. list-table::
   :header-rows: 1
   :widths: 18 7 8 67

   * - Port
     - Dir
     - Width
     - Function
   * - WCLK
     - in
     - 1
     - 62.5 MHz word clock of the sequencer, search, loop and registers
   * - TCLK
     - in
     - 1
     - 500 MHz transmit clock, aligned with WCLK
   * - RST_N
     - in
     - 1
     - asynchronous reset, low active
   * - RCLK
     - in
     - 1
     - 250 MHz demultiplexer clock from div4
   * - RX_DATA, RX_EDGE
     - in
     - 8, 8
     - data and edge samples from the four demux4 (slice RD0 to RD7 and RE0
       to RE7), bit 0 oldest
   * - GATE_OPEN
     - in
     - 1
     - strobe gate output, asynchronous
   * - CODE_DATA, CODE_EDGE
     - out
     - 6, 6
     - data and edge interpolator codes (slice CD5 to CD0 and CE5 to CE0),
       edge = data + 16 modulo 64
   * - GATE_EN
     - out
     - 1
     - arms the strobe gate
   * - TX_DATA, TX_DQS, TX_DQS_B
     - out
     - 4, 4, 4
     - write, strobe and complement strobe nibbles, bit 0 leaves first
   * - TX_OE, TX_DQS_OE
     - out
     - 1, 1
     - driver enables of DQ and of DQS and DQS#
   * - DRV_CODE
     - out
     - 7
     - driver segment enables (slice S6 to S0)
   * - ODT_CODE
     - out
     - 5
     - termination leg enables (slice T4 to T0)
   * - REG_WE, REG_ADDR, REG_WDATA
     - in
     - 1, 4, 16
     - register write port on WCLK
   * - REG_RDATA
     - out
     - 16
     - combinational read of the register at REG_ADDR

4 Register map
==============

The logic holds sixteen 16-bit registers, summarised in the following table.
Fields, reset values and access types are given in duffel-phase logic
registers, section 2.

.. list-table::
   :header-rows: 1
   :widths: 8 14 78

   * - Addr
     - Register
     - Contents
   * - 0x0
     - CTRL
     - TRAIN, READ_EN, WRITE_START, STOP, ERROR_CLEAR, write source, checker
       order
   * - 0x1
     - WRITE
     - write burst length (16 words) and guard (4 words)
   * - 0x2
     - PATTERN
     - fixed write pattern
   * - 0x3
     - START
     - code applied while IDLE
   * - 0x4
     - LOOP
     - KP_SHIFT (9), KI_SHIFT (2) and DECIMATION (8 words)
   * - 0x5
     - SEARCH
     - words summed per search step
   * - 0x6
     - DRIVE
     - DRV_CODE (six of seven segments on) and ODT_CODE (four of five legs on)
   * - 0x7
     - GATE
     - gate time-out, 256 armed words
   * - 0x8
     - STATUS
     - state, LOCKED, FAIL and its cause, GATE_EN, GATE_OPEN, WRITE_BUSY
   * - 0x9
     - CODE
     - applied code and the code at the end of the last search
   * - 0xA
     - ERRORS
     - words with a checker error in TRACK
   * - 0xB
     - LOCK_TIME
     - word clocks from the gate opening to the lock declaration
   * - 0xC, 0xD
     - ACCUM, INTEGRAL
     - loop accumulator and integral register

5 Operating conditions
======================

The slice is specified over the conditions in the following table. The
clocks and data reach it through the bench's source impedances and edges,
which are part of the conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 16 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD, VDDQ
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - −40
     - 27
     - 125
     - °C
   * - Data rate
     -
     - 2
     -
     - Gb/s
   * - CKI, CKQ and complements, through 50 Ω, 80 ps 20 to 80 % edges,
       1 ps rms random jitter
     -
     - 1
     -
     - GHz
   * - TCLK, WCLK (from the same reference as the 1 GHz clocks)
     -
     - 500, 62.5
     -
     - MHz
   * - VREF
     -
     - 0.7 VDDQ
     -
     - V
   * - DRAM driver, through the channel (5.0 dB at 1 GHz)
     -
     - 40
     -
     - Ω

Every figure in section 6 is given at the three corners of the following
table. Two crossed points that the locked corners lack also run in CI, as
copies of the function rows of the benches pad, slicer, strobe, pi,
codestep and demux (rows ending in ``_cold`` and ``_hot``). The cold point
has slow transistors at −40 °C and the hot point fast transistors at
125 °C with VDD at 1.71 V. VDDQ and the passives stay at their corner's
values, so VDDQ is 1.89 V at the hot point. Section 6.5 gives their figures.
The other crossed cases (passives opposite the transistors, VDD and VDDQ at
opposite ends) run outside CI, and their results are given in duffel-phase
crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 20 30

   * - Corner
     - Process
     - VDD, VDDQ
     - Temperature
     - Resistors, capacitors
   * - typical
     - tt
     - 1.80 V
     - 27 °C
     - nominal
   * - slow
     - ss
     - 1.71 V
     - 125 °C
     - high
   * - fast
     - ff
     - 1.89 V
     - −40 °C
     - low

The channel's insertion loss is plotted in doc/plots/channel_loss.png
(scripts/plot_channel.py, plot of revision b3b4174). The CI run reads
5.00 dB at 1 GHz on the same channel.

6 Electrical and timing characteristics
=======================================

6.1 Read path
-------------

The following table gives the read lane at the code that the logic found on
the model. Each lane figure is one transistor run of 136 compared bits after
a 40 ns preamble, with the seven neighbouring slices switching on the shared
package supply. The short run proves no low error rate, because ngspice's
devices are silent in transient.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - Bit errors, PRBS-7 at 2 Gb/s
     - 0
     - 0 of 136
     - 0 of 136
     - 0 of 136
     - CI bench lane, extracted pi6 and schematics
   * - Read eye on v(dq_in) − v(vref), height
     -
     - 569 mV
     - 544 mV
     - 607 mV
     - CI bench lane, extracted pi6 and schematics
   * - Read eye, width
     -
     - 0.864 UI
     - 0.857 UI
     - 0.859 UI
     - CI bench lane, extracted pi6 and schematics
   * - Sampling margin, 0 degree slicer on ckd
     -
     - 195.0 ps
     - 181.9 ps
     - 192.1 ps
     - CI bench lane, extracted pi6 and schematics
   * - Sampling margin, 180 degree slicer on ckdb
     -
     - 198.4 ps
     - 181.3 ps
     - 192.7 ps
     - CI bench lane, extracted pi6 and schematics
   * - Slicer clocks' rising edges against a quarter period, worst
     - 47 ps
     - −4.5 ps
     - 3.0 ps
     - 2.4 ps
     - CI bench lane, extracted pi6 and schematics
   * - Votes at the trained code + 4, disagreements with the model
     -
     - 0 of 34
     - 0 of 34
     - 0 of 33
     - CI bench lane, model and transistors
   * - Recovered-clock jitter, peak to peak
     - 50 ps at slow
     - 23.1 ps
     - 19.0 ps
     - 10.1 ps
     - CI bench lane, extracted pi6 and schematics
   * - Model against transistors, eye height / width / margin
     - 20 % each
     - 4.6 / 2.4 / 8.7 %
     - 4.9 / 2.9 / 6.8 %
     - 4.7 / 4.0 / 7.7 %
     - CI bench lane, model and transistors
   * - Timing budget margin
     - 0 ps min
     - 314.8 ps
     - 299.4 ps
     - 327.6 ps
     - CI bench model, block runs

The read eye of the typical lane on both the transistors and the model is
plotted in doc/plots/read_eye.png (scripts/plot_eye.py, from the lane run
at typical of the clean-clone run of df29c28).

6.2 Slicer, interpolator and clock path
---------------------------------------

The following table gives the receive blocks. The slicer figures are
taken with the slicer as read_slice connects it: INP on the pad's output
with the driver (OE low) and the channel's 50 Ω on the pad, INN on VREF
with a second slicer on the opposite clock phase, its clock from clk_buf
under the slice's clock loads and its output into demux4. The offset is
the mean of the trips passed going up and going down by a slow servo of
the pad level, each read from the input 100 ps before the clock edge. The
interpolator figures are taken at clk_buf's output in the slice. Where a
figure misses its limit the cell says so, and the row stands open on the
project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - Slicer resolution time, 20 mV
     - 300 ps at slow
     - 169.8 ps
     - 206.7 ps
     - 146.0 ps
     - CI bench slicer, schematic
   * - Slicer offset, \|mean\| + 3σ over 50 samples
     - 40 mV
     - 24.3 mV
     - 24.9 mV
     - 28.8 mV
     - CI bench slicer, schematic
   * - Slicer offset, mean and σ of the 50 samples / nominal
     -
     - 0.3 and 8.0 mV / 1.1 mV
     - 0.9 and 8.0 mV / 0.7 mV
     - −1.0 and 9.3 mV / −0.3 mV
     - CI bench slicer, schematic
   * - Slicer trip after a high decision less the trip after a low one,
       nominal
     -
     - −4.1 mV
     - −1.1 mV
     - −11.5 mV
     - CI bench slicer, schematic
   * - PI codes per turn / backward steps / INL, worse copy
     - 64 / 0 / 3 LSB
     - 64 / 0 / 0.75
     - 64 / 0 / 1.17
     - 64 / 0 / 0.47
     - CI bench pi, extracted pi6 in both copies
   * - PI data-to-edge spacing error between the copies' clocks
     - 15 ps
     - 5.8 ps
     - 7.2 ps
     - 2.5 ps
     - CI bench pi, extracted pi6 in both copies
   * - pi6 supply current
     - 1.5 mA
     - 1.99 mA (missed)
     - 1.70 mA (missed)
     - 2.30 mA (missed)
     - CI bench pi, extracted pi6
   * - pi6 single-ended output swing over the codes
     - 250 to 500 mV
     - 303 to 404 mV
     - 219 (missed) to 297 mV
     - 397 to 499 mV
     - CI bench pi, extracted pi6
   * - Shortest CK pulse during code steps / words out of order
     - 375 ps / 0
     - 429.5 ps / 0
     - 420.8 ps / 0
     - 437.9 ps / 0
     - CI bench codestep, extracted pi6
   * - Settle spare of the logic's 18 ns after pi6's update latency
     - 1.5 ns
     - 4.59 ns
     - 3.71 ns
     - 5.52 ns
     - CI bench codestep, extracted pi6
   * - Demultiplexer bit errors, load strobe margin
     - 0, 150 ps
     - 0 of 384, 254 ps
     - 0 of 384, 206 ps
     - 0 of 384, 186 ps
     - CI bench demux, schematic
   * - Slicer bit before the demux master latch shuts, worst
     - 100 ps
     - 325 ps
     - 263 ps
     - 371 ps
     - CI bench demux, schematic
   * - Clock buffer duty error / supply current
     - 3 % / 1.2 mA
     - 0.53 % / 0.412 mA
     - 1.30 % / 0.381 mA
     - 0.09 % / 0.467 mA
     - CI bench clk_buf, schematic, 205 mV peak to peak a side
   * - Clock buffer duty / CK to CKB spacing error, \|mean\| + 3σ over 50 mismatch samples
     - 3 % / 15 ps
     - 1.44 % / 11.66 ps
     -
     -
     - CI bench clk_buf, schematic

6.3 Pad, termination and strobe path
------------------------------------

The following table gives the pad and the strobe gate. The ODT and driver
codes are found at each corner by a short DC search of the pad and driver,
which stands in for an impedance calibration.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - ODT code and resistance over the swing
     - 51 to 69 Ω
     - 4 legs, 59.7 to 60.6 Ω
     - 5 legs, 59.7 to 62.5 Ω
     - 3 legs, 61.8 to 62.6 Ω
     - CI bench pad, schematic
   * - Driver code, pull-up / pull-down
     - 34 to 46 Ω
     - 6, 40.5 / 38.0 Ω
     - 7, 42.2 / 42.7 Ω
     - 5, 41.1 / 36.4 Ω
     - CI bench pad, schematic
   * - Driver leakage with OE low, pad from 0 V to VDDQ
     - 1 µA
     - 0.037 µA
     - 0.578 µA
     - 0.009 µA
     - CI bench pad, schematic
   * - Pad node capacitance at 1 GHz, at the ODT code
     - 600 fF
     - 556.5 fF
     - 599.6 fF
     - 533.4 fF
     - CI bench pad, schematic
   * - Shortest DQS-alone low that opens the gate
     - 400 ps min
     - 546 ps
     - 654 ps
     - 456 ps
     - CI bench strobe, schematic
   * - First DQS rise to GATE_OPEN
     - 500 ps
     - 346 ps
     - 453 ps
     - 264 ps
     - CI bench strobe, schematic

6.4 Read bathtub estimate
-------------------------

The bit-error rate of the read lane against the sampling phase is estimated
from the model's pulse response at the slicer input and the block-run
parameters of the model bench run at typical in the clean-clone run of
df29c28. The PRBS-7
pattern on that pulse gives the ISI. The random jitter is 1 ps rms, the
bench clocks' own (0.98 ps rms was measured at CK), the threshold sits at
the slicer's measured offset of 10.0 mV, and the slicer noise is an assumed
2 mV rms, because it is not simulated. Supply-driven jitter and slicer
mismatch are left out. The following table gives the opening at 1e-12.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Assumed jitter
     - Opening at 1e-12
     - Run and source
   * - random jitter and slicer noise only
     - 429.5 ps
     - CI bench model, model
   * - with 45.8 ps dual-Dirac deterministic jitter (clock duty error
       14.6 ps and loop dither of ±1 code, 31.2 ps)
     - 383.9 ps
     - CI bench model, model

.. figure:: plots/read_bathtub.png

   Estimated read bathtub, model, typical (scripts/plot_bathtub.py, from the
   model run at typical of the clean-clone run of df29c28).

6.5 Crossed points
------------------

The following table gives the copies of the function rows at the two
crossed points of section 5. The ODT and driver codes are those of the DC
search at each point, four legs and six segments at both. One row misses
its limit and stands open on the project's pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 14 17 17 22

   * - Parameter
     - Limit
     - Slow, −40 °C
     - Fast, 125 °C, VDD 1.71 V
     - Run and source
   * - PI codes per turn / backward steps / INL, worse copy
     - 64 / 0 / 3 LSB
     - 64 / 0 / 0.48
     - 64 / 0 / 1.17
     - CI bench pi, extracted pi6 in both copies
   * - PI data-to-edge spacing error between the copies' clocks
     - 47 ps
     - 4.1 ps
     - 4.0 ps
     - CI bench pi, extracted pi6 in both copies
   * - Shortest CK pulse during code steps / words out of order
     - 375 ps / 0
     - 448.0 ps / 0
     - 438.1 ps / 0
     - CI bench codestep, extracted pi6
   * - Settle spare of the logic's 18 ns after pi6's update latency
     - 1.5 ns
     - 3.11 ns
     - 4.65 ns
     - CI bench codestep, extracted pi6
   * - Demultiplexer bit errors, load strobe margin
     - 0, 150 ps
     - 0 of 432, 163 ps
     - 0 of 432, 218 ps
     - CI bench demux, schematic
   * - Demultiplexer capture setup / hold / close setup at the master latch
     - 100 ps each
     - 361 / 244 / 249 ps
     - 425 / 168 / 349 ps
     - CI bench demux, schematic
   * - Clock buffer duty error / supply current
     - 3 % / 1.2 mA
     - 1.38 % / 0.331 mA
     - 0.87 % / 0.449 mA
     - CI bench clk_buf, schematic
   * - Slicer resolution time, 20 mV / hold of the old output
     - 300 ps / 50 ps min
     - 199.0 / 148.1 ps
     - 170.6 / 114.2 ps
     - CI bench slicer, schematic
   * - Slicer input load
     - 15 fF
     - 13.4 fF
     - 13.6 fF
     - CI bench slicer, schematic
   * - ODT resistance over the swing
     - 51 to 69 Ω
     - 64.7 to 66.3 Ω
     - 57.7 to 58.4 Ω
     - CI bench pad, schematic
   * - Driver pull-up / pull-down
     - 34 to 46 Ω
     - 45.4 / 39.4 Ω
     - 38.4 / 38.3 Ω
     - CI bench pad, schematic
   * - Driver leakage with OE low, pad from 0 V to VDDQ
     - 1 µA
     - 0.00004 µA
     - 51.35 µA (missed)
     - CI bench pad, schematic
   * - Pad leakage with every ODT leg off
     - 1 µA
     - 0.00002 µA
     - 0.058 µA
     - CI bench pad, schematic
   * - Pad node capacitance at 1 GHz, at the ODT code
     - 600 fF
     - 584.2 fF
     - 522.7 fF
     - CI bench pad, schematic
   * - VREF divider current / kickback / error under a VDDQ tone
     - 100 µA / 5 mV / 5 mV
     - 34.8 µA / 1.73 / 0.33 mV
     - 46.1 µA / 2.68 / 0.41 mV
     - CI bench pad, schematic
   * - GATE_OPEN edges with a strobe never driven / openings at the first
       DQS rise
     - 0 / 1
     - 0 / 1
     - 0 / 1
     - CI bench strobe, schematic
   * - First DQS rise to GATE_OPEN
     - 500 ps
     - 393 ps
     - 361 ps
     - CI bench strobe, schematic
   * - Shortest DQS-alone low that opens the gate
     - 400 ps min
     - 564 ps
     - 522 ps
     - CI bench strobe, schematic
   * - Shortest DQS low at the gate that opens it / receiver offset
     - 400 to 750 ps / 30 mV min
     - 592 ps / 49.4 mV
     - 559 ps / 68.9 mV
     - CI bench strobe, schematic

At the cold point pi6 and clk_buf take a new code after 7 output edges
(6.13 ns). The short CK pulses of 365.0 ps that the replica-biased clk_buf
let through there in a bench codestep run of revision 819d5b4 are gone with
the self-biased clk_buf (duffel-phase design notes, sections 5 and 11). The
driver's leakage at the hot point is the subthreshold
current of its 350 µm of 0.15 µm pull-up PMOS.

7 Training sequence and lock time
=================================

A write of TRAIN with READ_EN drops GATE_EN for two words and arms the gate.
The first DQS rise after the preamble asserts GATE_OPEN, and the
logic takes its synchronised rising edge as the gate opening. The search
keeps code bit 5, because codes c and c + 32 both centre an eye, and resolves
bits 4 to 0 in five steps. Each step sets one bit, waits for the first word
sampled wholly at the trial code (its code epoch) and keeps or clears the
bit on the sum of the early and late votes. A word with no transitions
repeats the step, and three repeats end in FAIL. CHECK then waits for four
error-free PRBS-7 words with the code within ±2 of the result, declares
lock (STATUS.LOCKED, LOCK_TIME) and enters TRACK, where the loop filter
runs. No lock within 64 word clocks ends in FAIL. Between bursts HOLD
freezes the code and the integral path, and the next gate opening resumes
TRACK with no search.

The code moves by at most four codes a word, and across a quadrant boundary
by one code from the quadrant's end code, so a search decision of eight or
sixteen codes takes two or more words. A captured word takes the new code
epoch only when it was captured more than 18 ns after the WCLK edge that
changed the code. The 18 ns cover pi6's update latency, the demux pipeline
and the RCLK delay, and the settle spare of sections 6.2 and 6.5 is what
remains of them. The five search steps then take 26 or 27 word clocks
(duffel-phase logic registers, section 3).

Lock time is the first word clock after the gate opening from which the code
stays within ±2 codes (modulo 32) of the ideal eye-centre code of the model's
own eye. LOCK_TIME counts WCLK edges from the first edge that samples
GATE_OPEN high up to and including the edge that declares lock. Both are
taken over 200 starts, each with its own data phase over one turn and its
own starting code. Every start releases reset on the same word-clock phase.
The lock time does not yet take the later of the code trace and LOCK_TIME,
so the table gives both. A start that fails
or times out counts as the whole run of 72 word clocks. The following table
gives the lock figures.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - Lock time over 200 starts, worst / median
     - 48 word clocks (stretch 24)
     - 25 / 16 (stretch missed)
     - 25 / 15 (stretch missed)
     - 25 / 15 (stretch missed)
     - CI bench model, model on the extracted pi6's table
   * - Starts that failed to lock
     - 0
     - 0 of 200
     - 0 of 200
     - 0 of 200
     - CI bench model, model
   * - LOCK_TIME register over 200 starts
     -
     - 32 to 38
     - 32 to 33
     - 32 to 37
     - CI bench model, model
   * - Code found in the lane's training run from code 0, and its lock time
     -
     - 18, 22 word clocks
     - 6, 10
     - 26, 16
     - CI bench lane, model on the extracted pi6's table

The LOCK_TIME figures are read from the register values that the model
bench writes for each start. The trace below shows the data code of four of
the 200 starts of a typical model run: the slowest, the median, the fastest
and the start whose code at the gate opening lay farthest from its ideal
code, from the run of df29c28 (not redrawn). In the slowest start the logic declares lock at word 33 and the
code enters the +-2 window at word 45.

.. figure:: plots/training_trace.png

   Data code against word clocks after the gate opening, model with the
   logic, typical (scripts/plot_training.py, from the model run at typical
   of the clean-clone run of df29c28).

8 Energy
========

Read-path energy counts the charge drawn from VDD and VDDQ by the slice's
read blocks and its ODT over the PRBS-7 run, and one eighth of the strobe
path, which serves eight slices. The following table gives it at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - Read-path energy
     - 25 pJ/bit at typical (stretch 15)
     - 15.3 pJ/bit
     - 13.2 pJ/bit
     - 16.8 pJ/bit
     - CI bench lane, extracted pi6 and schematics

The following table splits the typical figure by supply.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Power
     - Run and source
   * - Slice from VDD (interpolators, clock buffers, slicers, demultiplexers
       and divider)
     - 11.0 mW
     - CI bench lane, extracted pi6 and schematics
   * - Slice from VDDQ, mostly the DQ termination
     - 15.4 mW
     - CI bench lane, extracted pi6 and schematics
   * - One eighth of the strobe path's 33.3 mW
     - 4.2 mW
     - CI bench lane, extracted pi6 and schematics

9 Write path and strobe
=======================

ser4 registers each nibble from the logic a full TCLK after its launch,
serialises it through two 2:1 stages, each a flop and a half-cycle latch,
and sends it from a final 2:1 stage on the 1 GHz 0° clock, D0 first.
dq_drv drives DQ through seven 240 Ω push-pull segments, each a MOS device
with series poly, and six on give 40 Ω at typical. The segment code is a
register setting, and OE low leaves the pad Hi-Z. The logic does not clear
ODT_CODE in a write. The write figures and the IBIS model assume every leg
off, so the host clears DRIVE.ODT_CODE before WRITE_START and restores it
before the next read.

A second ser4 on the 90° clock turns the strobe nibbles on TX_DQS into DQS,
and a third, fed the complement nibbles on TX_DQS_B from their own register
in tx_gearbox, makes DQS#. Each has its own dq_drv and dq_pad, so both strobe
lines pass the same stages on the same clocks and loads. Each strobe edge
leaves a quarter clock (half a UI) after the DQ edges, in the centre of the
DQ bit at the DRAM. tx_gearbox enables DQ and the strobe from the nibble
before the burst, with the strobe driven low (DQS# high) through it, and
keeps the strobe driven one nibble after the last bit. Each enable covers
the second to fourth TCLK cycles after its nibble's launch, which matches
the data's latency through ser4, so the preamble and the first and last
bits of every burst leave a driven pad. GATE_EN
stays low from the start of a write until its postamble and guard have
passed, so the slice never opens its own gate.

The write bench runs tx_gearbox in Icarus Verilog for a single-word burst
and a burst of three words back to back (128 PRBS-7 bits), and launches
every gearbox output at the routed logic's own worst clock-to-output delay
at the corner (flow/tx_output_delay.txt). DQ, DQS and DQS# each pass
through their own copy of the channel into the DRAM pin's termination of
60 Ω to VDDQ with 250 fF. The following table gives the write figures at
the far-end pins.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - Write eye at the DQ pin, height / width
     - 250 mV / 0.6 UI
     - 618 mV / 0.886 UI
     - 546 mV / 0.878 UI
     - 660 mV / 0.868 UI
     - CI bench write, schematic
   * - Bit errors of 128 in the bursts / among the first and last bits
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - CI bench write, schematic
   * - DQ driven before the first and after the last bit of a burst
     - 500 ps each
     - 3286 / 3079 ps
     - 2418 / 4050 ps
     - 3549 / 2765 ps
     - CI bench write, schematic
   * - Strobe edges missing or extra / smallest distance of a strobe
       crossing to either edge of the DQ eye
     - 0 / 100 ps
     - 0 / 192.0 ps
     - 0 / 185.5 ps
     - 0 / 188.6 ps
     - CI bench write, schematic
   * - Strobe preamble, driven low before the first edge
     - 1000 ps
     - 3634 ps
     - 2774 ps
     - 3888 ps
     - CI bench write, schematic

.. figure:: plots/write_eye.png

   Write eye at the DQ pin with the strobe crossings, typical, schematic
   (scripts/plot_write_eye.py, plot of revision 5f2eb50).

10 IBIS model
=============

ibis/duffel_dq.ibs (IBIS 5.0) models pin DQ as one I/O model for writes:
the driver at the segment code that the corner's DC search finds (six
segments at typical, seven at slow, five at fast), the ESD diodes, every
ODT leg off, and the four slicer inputs with their wire. The typ, min and
max columns are the typical, slow and fast corners. The pull-up, pull-down
and both clamp tables come from DC sweeps of the pin from −VDDQ to 2 VDDQ,
the V-t tables from transient runs into 50 Ω to VSS and to VDDQ, and C_comp
from an .ac run of the pad node at 0.7 VDDQ and 1 GHz. scripts/ibis_write.py
assembles the file from three runs of the bench ibis_tables (``make ibis``),
and CI builds it again and requires the committed file to match. The
package belongs to the channel model, so its values are zero. A read-mode
model with the ODT on and models of DQS and DQS# are not built.

The bench ibis reads the committed file with pyibis-ami's parser, builds a
behavioural buffer from the corner's column by the switching-coefficient
method, and drives the write channel and DRAM termination with 160 bits of
PRBS-7 beside the transistor driver and pad. The following table gives the
agreement.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - Write eye height, IBIS against transistors
     - 20 %
     - 0.02 %
     - 0.10 %
     - 0.04 %
     - CI bench ibis, schematic
   * - Write eye width, IBIS against transistors
     - 20 %
     - 0.02 %
     - 0.26 %
     - 0.04 %
     - CI bench ibis, schematic
   * - Largest difference of the pin waveforms
     - 25 mV
     - 2.5 mV
     - 9.4 mV
     - 2.1 mV
     - CI bench ibis, schematic
   * - C_comp (its error against a fresh .ac of the pad node is held to
       10 %, and reads 0.004, 0.003 and 0.006 % at the three corners)
     - 10 %
     - 740.3 fF
     - 794.4 fF
     - 683.8 fF
     - CI bench ibis, schematic

C_comp lies above the 600 fF pad budget, which holds for the read
configuration with the ODT legs on. With every leg off, the pad also sees
the switch drains through the leg resistors.

11 Logic implementation
=======================

duffel_logic goes through the PDK's stock OpenROAD flow (sky130hd) by one
short script, flow/flow.py, from synthesis to a routed block. Only
tx_gearbox runs on TCLK (500 MHz). The sequencer, search, loop filter, code
stepper and registers run on WCLK (62.5 MHz) and rx_capture on RCLK
(250 MHz, asynchronous). The receive words cross from RCLK to WCLK through
a four-entry FIFO with Gray pointers. The flow repairs the block at
ss_n40C_1v60 and ff_n40C_1v95 and times it after routing at ss_100C_1v60,
ss_n40C_1v60 and ff_n40C_1v95, each library alone, with a 5 % derate. The
port budgets come from the slice. The demux outputs are stable from 2.038 ns
before an RCLK rise to 1.603 ns after it (CI bench demux, schematic, at
typical and slow, the worst of the three corners), shrunk by 0.70 ns each
side. ser4's input register takes data changing up to 26.1 ps after its
TCLK edge and needs 115.8 ps of hold (bench ser4_timing, schematic, worst of
three corners, ``make ser4-timing`` outside CI at revision 8defb5d), with
150 ps added each side.
The following table gives the results.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Parameter
     - Limit
     - Result and run
   * - Routing and antenna violations
     - 0
     - 0, CI bench flow
   * - Worst setup slack over the three libraries
     - 0 ns min
     - 0.049 ns at ss_n40C_1v60 (0.184 ns at ss_100C_1v60, 1.145 ns at
       ff_n40C_1v95), CI bench flow
   * - Worst hold slack over the three libraries
     - 0 ns min
     - 0.075 ns at ff_n40C_1v95 (0.079 ns at ss_n40C_1v60, 0.187 ns at
       ss_100C_1v60), CI bench flow
   * - Derate
     - 5 % min
     - 5 %, CI bench flow
   * - Cells and cell area
     -
     - 4,259 cells, 52,378 µm², CI bench flow

The flow also writes the worst and earliest TCLK-to-output delays of the
TX outputs at each corner into flow/tx_output_delay.txt, which the write
bench uses to launch its data, and CI requires the committed table to agree
with the routed timing within 20 ps. The CI run found 14 ps between them.

The logic bench closes the loop around the model on an idealised parameter
set and passes a reset test that fails on any unknown output. It ran 19
cases with no failure and no unknown output after reset (CI bench logic,
model on the idealised set, Icarus Verilog).

12 Layout
=========

pi6 is drawn by a Magic Tcl script from the PDK's device generators. Devices
stand in rows of one kind, each with its own tap strip and rail, and every
net has its own met3 track in the channel above its row. The sixteen unit
tails and their steering switches form a common-centroid array over two rows
with a dummy at each row end. The four clock inputs and the shaped phases
run on fixed tracks with VSS shields between them, padded to equal length,
and the Q half mirrors the I half. The local clock's first stage is a pair
of low-Vt inverters, the first AC coupled through a 6 by 6 µm MIM capacitor
and biased at its own trip point through a poly resistor of about 120 kΩ,
so the clock runs at the three corners and at both crossed points. That
stage and the faster update path take the block from 16,673 to
18,692 µm².

The following table gives the checks of signoff/pi6.toml and pi6 alone on
its extracted netlist, from ``signoff run signoff/pi6.toml`` in the same
clean-clone CI run of 4920e5f, which is not a release run. It ended in
SIGNOFF PASS. The supply current is that of the slice's bench pi in the
same run, on the same extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 28 14 12 12 12 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - DRC, the PDK's KLayout deck and Magic's full rules
     - 0 errors
     - pass
     -
     -
     - CI run of signoff/pi6.toml, layout
   * - LVS against the schematic
     - match
     - 385 devices and 14 ports match
     -
     -
     - CI run of signoff/pi6.toml, layout
   * - Area
     -
     - 18,692 µm²
     -
     -
     - CI run of signoff/pi6.toml, layout
   * - Wiring capacitance
     -
     - 2,253 fF
     -
     -
     - CI run of signoff/pi6.toml, extracted
   * - INL over the 64 codes at OUTP − OUTN
     - 3 LSB
     - 1.56 LSB
     - 1.80 LSB
     - 1.72 LSB
     - bench pi6 of that run, extracted
   * - DNL
     -
     - 0.75 LSB
     - 0.82 LSB
     - 1.10 LSB
     - bench pi6 of that run, extracted
   * - Codes c and c + 16 of one copy against a quarter period
     - 15 ps
     - 7.5 ps
     - 7.7 ps
     - 6.5 ps
     - bench pi6 of that run, extracted
   * - Supply current
     - 1.5 mA
     - 1.99 mA (missed)
     - 1.70 mA (missed)
     - 2.30 mA (missed)
     - CI bench pi, extracted pi6

DRC leaves out the density and antenna rules. A planted crossing of the
shaped phases ip and in in the layout fails LVS in the same run (section
14).

.. figure:: plots/pi6_layout.png

   pi6 layout (scripts/plot_layout.py, drawn from the layout of revision
   df29c28, 81.00 by 230.77 um).

13 Design review summary
========================

The plan was reviewed before design work against the requirements alone,
and later readings of the plan, of the first transistor lane and of the
drawn lane and the logic added further cases. Each finding was shown by a
worked failing case and fixed in the plan, and 31 of them are listed with
their tests. The following table gives their status at this revision, from
duffel-phase design review findings, section 3, with the figures of the CI
run.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Status
     - Findings
     - Note
   * - Met
     - R1 to R11, C1 to C5, D2 to D4, E1 to E3, G1, G6 to G8, G10, H4
     - held by their rows at every corner and by their crossed copies, or
       by logic bench cases. The 50-sample strobe mismatch run (R10) and the
       pi bench's mismatch samples (G8, make pi-mismatch) run outside CI.
   * - Not met
     - G9, D1, H5
     - the driver's leakage at the hot point, 51.35 µA against 1 µA (G9,
       whose demux, ODT, slicer, strobe and pi rows are met), a lane cost
       of 2.5, 2.3 and 2.7 CPU seconds a simulated bit at typical, slow and
       fast against 1.5 (D1), and a CI run of 31.2 minutes against the 30
       that CI aims at (H5)

14 Planted faults
=================

CI applies each planted fault to a copy of the project and requires the
named row or check to fail. The following table gives the faults and what
the CI run saw.

.. list-table::
   :header-rows: 1
   :widths: 22 38 16 24

   * - Fault
     - Slip
     - Must fail
     - Result in the CI run
   * - esd_area_doubled
     - dq_pad's ESD diodes sized for the pair, about 200 fF more on the pad
     - pad_cap
     - caught, 702.4 to 832.3 fF
   * - pi6_code_lines_crossed
     - code lines C3 and C2 crossed at pi6's hold register, in the schematic
       and the layout alike
     - lock_time_typical
     - caught, 72 word clocks
   * - search_ignores_epoch
     - the search counts words without comparing their epoch tag
     - logic_failures
     - caught, 9 failed checks
   * - search_decides_early
     - each search step decides on the votes of the word before the first
       word of its epoch
     - lock_time_typical
     - not caught (missed)
   * - pi6_phases_crossed
     - the shaped phases ip and in crossed at one phase pair of the pi6
       layout
     - LVS of signoff/pi6.toml
     - caught

The early-decision fault no longer moves lock, because with the 18 ns
settle time the word before an epoch's first word is sampled mostly at the
new code. Icarus runs of lock_tb on the parameters of the model bench read
a worst lock of 30 word clocks at each corner with it (duffel-phase design
notes, section 11), and in the CI run lock_time_typical read 29 word clocks
with it against 25 without. The fault that drops the epoch compare stands in as the
logic's caught fault, and the miss stands open on the project's pending
list.
