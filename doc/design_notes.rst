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
