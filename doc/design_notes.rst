.. ============================================================================
.. design_notes.rst   design failures met and how they were fixed
.. ============================================================================

===========================
duffel-phase design notes
===========================

Each note gives what failed, its cause and its fix. The notes are grouped by
block and kept in the order they were met.

1 Lane and bench parts
======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The behavioural bring-up lane left GATE_OPEN low and the strobe
       receiver's output was read as the DQS port.
     - read_slice named the receiver's output net ``dqs``, and SPICE names
       are case-insensitive, so the net was the DQS port itself.
     - The net was renamed ``dqs_rx_out``.
   * - The behavioural bring-up lane did not close: demux outputs were
       undecided at the RCLK edge.
     - The XSPICE stand-ins of div4 and demux4 changed their outputs on the
       same CK edge as RCLK. The stand-ins were not corrected further,
       because the transistor blocks replaced them.
     - None in the stand-ins. The transistor div4 places RCLK in the common
       stable window (bench ``demux``).
   * - The lane's PI table of all 64 codes took over 10 minutes.
     - The first-cut pi6 had 1272 transistors, and each code was held 4 ns.
     - The lane measures the 16 even codes of half a turn, 3 ns each; pi6 is
       being redrawn to a budget of 400 transistors.
   * - The whole transistor lane timed out after 40 minutes at typical; a
       6 ns slice of it took 250 CPU seconds.
     - The lane has 11,358 circuit equations, ngspice's default sparse
       solver spent a third of the time factoring, and the 2 ps print step
       capped every time step at 2 ps.
     - ``.option klu`` and a 10 ps print step: 3 ns of lane in 21 s of
       transient instead of 102 s, with the step still set by the
       truncation error on every edge.
   * - The lane's PI table at slow found no CK crossing in its last window.
     - The run stopped exactly at the end of the last window.
     - The run goes one period past the last window.
   * - The lane's energy measure refused its first full run (negative
       average power from VDD and VDDQ).
     - The sense sources sit in series from the die rail into the slice, so
       their branch current is positive out of the supply, and the bench
       negated it as for a supply source.
     - The bench passes the branch current as it is; the measure's sign
       check stays.
   * - No figure of a bench was read by signoff.
     - Benches printed dotted names (``pad.cap_ff = ...``); signoff reads
       bare names and adds the bench name.
     - Every bench prints bare names.
   * - The first channel ladder cost 30 s for three channels over 120 ns.
     - Loss branches on every 12.5 ps cell made up 78 % of the cost.
     - Loss branches sit on one cell of each 25 ps section (15 to 18 s).
   * - Two LC cells a section were 5.9 ps off a continuous line at 5 GHz.
     - Too few cells for the frequency.
     - Three cells a section (3 ps at 5 GHz).
   * - A scratch interpolator run grew to 21 GB and was stopped.
     - A PWL source had a single point.
     - Every PWL in the benches ends with a hold point.
   * - ngspice rejected the channel section's parameters.
     - ``pi`` is not defined inside subcircuit parameter expressions.
     - The constant 6.283185 is written out.
   * - Lumping the loss every 50 ps was 1.5 dB off at 5 GHz.
     - The periodic lumps reflect near 10 GHz.
     - That option was rejected.

2 Pad, reference and driver
===========================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The driver edge run stopped with "timestep too small", and currents
       read on the pad were off by 50 uA.
     - The kit's plain diodes have a series resistance of picoohms.
     - The pad uses the kit's ESD diodes (1.1 ohm in series), with the area
       scaled for about 100 fF each.
   * - The first kickback measure missed a 3 mV dip when the slicers start.
     - It read peak to peak after 8 ns, and VREF recovers over 80 ns.
     - The measure is the largest move from the resting VREF over the run;
       the decoupling was raised from 8.1 to 12.7 pF (2.7 mV at fast).

3 Slicer
========

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The slicer stuck on its first decision at 20 mV.
     - The NMOS driven by outn and outp sat at the top of the NAND stacks,
       so their gate load depended on the stored state.
     - Those NMOS were moved to the bottom of each stack.
   * - Offset sigma was 14 mV over 8 samples.
     - The 2/0.15 um latch NMOS referred about 0.4 of its offset to the
       input, and the kit's mismatch is 1.42 times worse at L = 0.15 um.
     - Input pair 8 um, latch NMOS 2.5/0.2 um: sigma 9.55 mV, |mean| + 3
       sigma 28.7 mV.
   * - Hysteresis reached -11 mV.
     - The floating tail drew charge through the pair during reset, so the
       internal nodes stopped short of VDD and unequal.
     - Two equalising PMOS were added (-2.5 mV at slow).
   * - Q took 322 ps to become valid at slow.
     - The falling NAND output waited for the rising one.
     - Direct pull-downs from the inverted latch nodes (222.5 ps).
   * - Half the mismatch samples failed, so the offset row was not measured.
     - The resolve test applied +-20 mV about zero, not about the sample's
       own trip point.
     - The resolve test is centred on the measured trip point.
   * - Input capacitance read up to 17 fF in samples.
     - The baseline came from a second instance with its own mismatch.
     - One instance, with the same window one period later as baseline.
   * - An offset trial read as undecided near the trip point.
     - The outputs were read 450 ps after the edge.
     - They are read 950 ps after; a trial is undecided only when Q and QB
       are within 10 % of VDD.

4 Interpolator
==============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The first-cut pi6 had 1204 transistors, and a 12 ns run of pi6 and
       clk_buf took 118 CPU seconds, so the lane could not run in CI time.
     - Every unit cell had its own four-way quadrant switches and phase
       pairs, and the two-edge code check ran on static flops behind a
       decoded hold register of 23 bits.
     - pi6 was redrawn with 367 transistors: 16 unit tails on a row and
       column steering tree, four shared phase pairs, TSPC flop banks, a
       match line and a Gray-coded quadrant (5.5 CPU seconds for the same
       run).
   * - The local clock reached only 0.8 V in short pulses.
     - One replica-biased inverter after AC coupling gave about 7 times gain
       at 1 GHz on a 0.35 V swing.
     - A five-transistor comparator on OUTP and OUTN, then an inverter
       skewed to trip near 1 V.
   * - 142 ps clock pulses on the code-step bench at typical (step 0 to 56).
     - The update latch drove the 10 um sign switches directly, and its weak
       pull-up held a quadrant bit at 0.85 V for a cycle.
     - Two driver inverters after every latch output.
   * - Output swing at slow was 207 mV, under 250 mV.
     - The input shaping RC was too slow at high R and C, so the pairs did
       not switch fully and the swing varied with the code.
     - Phase pairs 5 um wide, shaping MIM 6 fF, loads 1 kohm.
   * - At slow the update latch half-opened in a cycle where the two samples
       disagreed.
     - The flops' output pull-down, the match-line stacks and its pull-up
       were too weak at 125 C.
     - Flop output stage, match stacks and pull-up widened; comparator tail
       90 uA.
   * - The shortest CK pulse at slow was 252 ps against 375 ps.
     - The pseudo-NMOS match line rises in about 350 ps at slow, and the
       mid-rail NAND behind it opened the update latch about 140 ps after
       the clock fell, so the update landed on the next output crossing.
     - A load gate that switches near 0.6 V on the match line (358 ps at
       slow).
   * - Quadrant-crossing -8 steps still gave 343 to 368 ps at slow.
     - The fold decode went through minimum inverters and NOR gates, so the
       unit current moved 150 to 250 ps after the logic bits, at the output
       fall.
     - Drive-size inverters and wider NOR gates in the fold decode (398 ps
       at slow, 394 at typical, 408 at fast). Faster Gray drivers alone
       gained only 12 ps, because they also drive a sign switch.

5 Clock buffer, divider and demultiplexer
=========================================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - clk_buf duty was 45.7 % at 250 mV swing.
     - The first stage was biased by its own feedback resistor, and the
       second stage's trip point was off.
     - Both gates are biased from a shorted replica inverter through 20
       kohm, and the second-stage PMOS is 2.8 um (0.5 to 2.1 % over
       corners).
   * - One LD launched on data CK could not be caught by four demux clocks
       250 ps apart with a corner-independent order.
     - A launch delay of 200 to 450 ps moves across a 250 ps slot.
     - Only two demux clock domains remain (data CK and edge CKB, 750 ps
       after LD's launch); LD margin is at least 192 ps at every corner.
   * - LD reached the edge CKB demux only 44 ps before its sampling edge.
     - The RC in the LD path added about 350 ps.
     - RC cut to 2.5 kohm and 8 fF; LD arrives 300 to 570 ps after data CK.
   * - The 270 degree stream had 23 ps of capture hold.
     - The demux's own clock buffer delays its sampling by about 140 ps
       after the slicer's clock.
     - Three inverters of delay on D (an RC behind one inverter gave 31
       errors in 256 at slow).
   * - The demux bench overran 10 minutes at fast.
     - Three runs of about 3 minutes each on a loaded machine.
     - Shorter settling and 4 words for the +-47 ps runs; 30 minutes
       allowed.

6 Strobe path
=============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - A PMOS input pair in dqs_rx was off at a VDDQ common mode.
     - VDD equals VDDQ at every corner.
     - NMOS low-Vt pair with a 0.3 V load drop; the offset is set by a
       resistor ratio on INN.
   * - The low-time threshold spread from 0.45 to 0.73 ns over corners.
     - Resistor and capacitor both rise at slow, and five gate delays
       added to the slow side.
     - Gate-oxide capacitor in place of MIM and fewer gates (454 to 697 ps).
   * - The receiver took about 400 ps.
     - The second-stage mirror diodes shut off and recovered slowly.
     - Keep-alive sinks on the diodes and a 250 uA tail (about 300 ps).
   * - The open delay was too long.
     - Four gates in the open path.
     - DQS goes straight into the set NAND, and GATE_OPEN is the latch node.
   * - The bench missed the preamble's falling edge.
     - The undriven strobe starts at 0 V differential.
     - The edge finder starts from the driven level.

7 Write path
============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - A rising DOUT edge after a single 0 came 14 ps early.
     - The clocked-inverter output mux kept charge on its stack node.
     - Transmission gates fed by static drivers (1.4 ps spread).
   * - Falling DOUT edges lagged rising ones by 12 to 22 ps.
     - The PMOS side of the output chain was weak.
     - Output PMOS at 2.6 times the NMOS width.
   * - Retiming had about 0.1 ns of room at slow.
     - The 1 Gb/s streams change 0.28 to 0.38 ns after TCLK at slow, close
       to the falling CK edge.
     - The retiming clock is three gate delays later.
   * - The write eye was 0.42 UI wide at slow.
     - dq_drv's pull-down was about 54 ohm at slow, its falling pad edge
       took 225 ps against 132 ps rising, and its DIN buffer rose 76 ps late.
     - NOR pre-driver stack 14 um, balanced DIN buffer (20/9 um), segment
       NMOS 15 um and poly 14.5 um long: 0.805 UI at slow (ten recorded
       trials, 0.42 to 0.83 UI).
   * - A crowbar current flowed on the falling pad edge.
     - With a 50 um pull-up PMOS, the 4 um turn-off PMOS released it 90 ps
       after the pull-down turned on.
     - Turn-off PMOS 10 um.
   * - Rising edges crossed 0.7 VDDQ about 50 ps early at slow.
     - With the poly high the pin's low level is about 0.46 VDDQ, so the
       mid-swing sits near 0.73 VDDQ.
     - The falling path gets the stronger pre-driver and leads by 10 to 20 ps.
   * - Driver impedance misses 40 ohm +-15 % at slow (49 ohm) and fast (30
       ohm pull-down) (open).
     - The generic poly drifts +24 % at slow and -17 % at fast, and the pad
       capacitance rules out a larger PMOS share.
     - Not fixed: the logic's segment register is the calibration, and the
       logic is not built.
