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
   * - The transistor lane cost 4.3 to 5.8 CPU seconds a simulated bit against
       the planned 1.5 (7.4 on a loaded machine) (open).
     - Every corner of a PWL voltage source is a breakpoint, after which
       ngspice restarts with a tenth of the gap to the next; the four jittered
       clocks put a corner every 60 ps, so 45 % of the 26,000 steps were under
       2 ps. The operating point also spent 4,400 Newton iterations in gmin
       stepping that never converged.
     - Clocks, data, strobe and enables are behavioural sources on pwl(time)
       with a flat end, gmin stepping is skipped (the same operating point),
       and reltol is 2e-3: 12,700 steps and 3.5 to 4.3 CPU seconds a bit,
       every figure within 1 %. 1.5 is not reached.
   * - Time-step caps of 15, 20 and 40 ps, and trtol 3 with a 20 ps cap, each
       saved up to 18 % of the iterations.
     - Truncation-error control lets millivolt errors through on the slow
       interpolator waveforms, which at those slopes are picoseconds: 1.4, 2.7
       and 3.4 ps of data clock edge against a 5 ps-cap run, where the 10 ps
       cap gives 0.6 ps.
     - The 10 ps cap stays.
   * - Gear integration took more steps and put the data clock edges 1.9 ps
       late; device bypass reached an operating point drawing 31 mA from VDD
       and moved edges by up to 38 ps.
     - Gear's damping, and bypass accepting stale device evaluations.
     - Both rejected.
   * - The neighbours' ODT currents as behavioural sources put 33 mV errors on
       the die ground.
     - The corners of their 18 mA ramps fell inside a step, and the package
       inductance turns a slope step into a voltage step.
     - They stay PWL voltage sources, which land on their corners.
   * - itl1=1000 found the lane's operating point in 560 iterations, but in
       another demux latch state.
     - The lane has several DC solutions.
     - Source stepping alone, which reaches the same state as before.
   * - The lane measured its eye on the pad against the mean VREF.
     - VREF and the pad move together from 1.02 to 1.41 V against board ground
       in the compared window, and the slicers resolve their difference.
     - The eye and the sampling margin are taken on v(dq_in) - v(vref) at zero
       (567.4 mV and 0.860 UI at typical, against 565.0 mV and 0.879 UI on the
       pad).
   * - The first clean-clone run after the channel bench became a plain deck
       ended in SIGNOFF FAIL: channel_loss and channel_pulse_check were not
       measured.
     - The deck is passive and never uses {vdd}, which every corner sets,
       and signoff refuses a row whose deck ignores a corner's supply unless
       the row says why. The by-hand runs of the deck do not make that check.
     - Both rows give the reason that the bench channel has no supply.
   * - A clean-clone run of 952a8cf beside three other simulation jobs on
       the 8 cores ended in SIGNOFF ERROR: the flow bench ran past its
       30 minutes and the strobe deck past its 10 minutes at slow.
     - Both time-outs were set near a quiet machine's run time (the flow
       takes 17 minutes wall on two threads).
     - Time-outs of 60 minutes for the flow and 30 for the strobe deck. The
       benches themselves were not changed.
   * - The clean-clone run of 4561256 stopped the lane at typical and fast:
       at typical the operating point failed (source stepping, with trouble
       at an ESD diode of the pad), and at fast the transient stopped 27.6 ns
       in with a time step too small on the die supply.
     - The lane skipped gmin stepping and used the trapezoidal rule. The
       faster pi6 update path, the mended div4 and demux4 and the high-Vt
       ODT switches had each been run in the lane alone at typical, not
       together.
     - Gmin stepping allowed again, which found the typical operating point,
       and Gear integration, which passed the fast run's first 32 ns in a
       by-hand run of the same deck.
   * - The lane read the 180 degree slicer's sampling instants on the data
       clock's falling edge. At typical ckdb rises 24.5 ps before ckd
       falls, so the margin read 201.8 ps where the slicer's own clock
       gives 189.4 ps (lane at typical on revision 3338524, extracted pi6
       and schematics).
     - xs180 runs on ckdb, which comes from clk_buf's other side under a
       lighter load (about 30 fF against 50 fF on ckd), so it is not ckd's
       exact complement.
     - The lane writes all four slicer clocks and takes each data slicer's
       margin on its own clock's rising edge. The model's instants are its
       CK and CKB rises, so the comparison stays like for like (margin
       error 8.1 % at typical in that run).
   * - The four slicer clocks are not a quarter period apart: ckd to cke is
       13.8 ps short and ckdb to ckeb 10.6 ps long at typical (same run).
     - ckd and ckeb carry about 50 fF, ckdb and cke about 30 fF, and each
       copy of clk_buf charges its heavier side later.
     - None in the lane. Equal loads on the four clocks belong to
       read_slice. The lane prints the four spacings and their worst
       (clock_spacing_error_ps).
   * - With the 180 degree slicer's margin taken on ckdb, the model's
       margin agreement at slow fell from 5.6 % to 17.8 % of the 20 %
       limit (lane 160.3 ps, model 188.8 ps; lane at slow on revision
       3338524, extracted pi6 and schematics).
     - The 180 degree slicer samples 19 ps before half a period after ckd
       (clk_buf's CK rise to CKB rise is 48.1 % of the period at slow).
       The model places its CKB rise at that measured duty, and the mean
       instants of both slicers agree with the lane's within 2.3 ps at
       typical and slow. The lane's worst instant also carries the
       recovered clock's jitter (48 ps peak to peak on ckdb at slow),
       which the model's jitter-free instants do not, and its eye is
       6 ps narrower on each side.
     - None yet. The row is met. The clk_buf duty and the clock jitter
       under the neighbours' supply noise are the terms that would close
       the gap.
   * - The model's bench of held codes (tb/votes_tb.sv) never ended in its
       first run.
     - It waited with ``wait ($realtime >= from_ps)``. Such a wait wakes
       only when a variable in its expression changes, and $realtime is
       not a variable.
     - A delay of ``from_ps - $realtime``.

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
   * - The single-leg ODT missed +-15 %, 49.9 to 51.2 ohm at fast and 72.8 to
       74.3 ohm at slow.
     - Generic poly drifts with the corners, and there was no trim.
     - Five thermometer legs of unequal weight (73, 60 and 49 ohm with three,
       four and five on at typical), the code found by a DC search at the
       corner: 61.1 to 61.5 ohm at fast (three on), 59.9 to 60.4 at typical
       (four), 60.3 to 61.9 at slow (five).
   * - A first five-leg sizing put the pad node at about 606 fF at slow with
       leg 4 off.
     - Each switch was a fifth of its leg. An off switch's drain loads the pad
       fully, an on switch only through its poly.
     - Switches of a tenth of the leg on legs 0 to 2 and of two fifths on leg
       4: 589 fF at slow at the trim code, 592 fF with leg 4 off.
   * - The first pad deck did not finish within its 5 minutes at typical.
     - It held a fixture for each measure, five ODT and seven driver copies
       for the searches among them, and every analysis solves every fixture:
       each transient step evaluated 694 devices, against 128 and 146 in the
       kickback and edge runs of the former decks.
     - One pin as in the slice (ODT, driver and four slicers on the pad),
       with a 0 V source in each block's lead to read its own current, and
       the searches looping over the code lines of that pin: 27 CPU seconds
       at typical and 36 at fast.
   * - VREF followed 0.3 of VDDQ above the divider's corner (about 1.3 MHz),
       so a 100 mV p-p tone at 159 MHz on VDDQ left \|v(vref) - 0.7
       v(vddq)\| at 40.2 mV p-p at typical (bench pad, former vref_gen).
     - Three of the ten MIM units went to VDDQ and seven to VSS, the
       inverse of the divider's ratio.
     - Seven units to VDDQ and three to VSS, the same area: 0.34 mV p-p at
       typical, 0.31 at slow and 0.38 at fast, with the kickback unchanged
       (own row vref_tone).
   * - The pad bench's DC sweeps, run after the tone transient, read 20 mA
       through the reverse-biased ESD diodes.
     - Not traced; the same sweeps read correctly before any transient.
     - The tone transient runs last in the deck.
   * - At fast transistors and 125 C (VDD 1.71 V, VDDQ 1.89 V) dq_drv leaked
       51.35 uA with OE low at a 0 V pad, and the pad with every ODT leg off
       64.14 uA.
     - Subthreshold leakage of the 0.15 um PMOS (pull-ups and ODT switches):
       112 to 148 nA/um at ff and 125 C with the gate at the source, against
       0.07 nA/um at 0.2 um and 0.07 to 0.09 nA/um for the high-Vt PMOS
       (single-device runs).
     - High-Vt ODT switches with 8 um fingers and the leg poly shortened to
       keep the legs: 0.058 uA there, met at every corner and crossed point.
       They raise the pad node by 5 to 10.5 fF, to 599.58 fF at slow (589.07
       before). The driver is not mended (open, four attempts below).
   * - First attempt: high-Vt pull-ups with only the segment poly shortened
       read 41.3 ohm up and 35.3 ohm down at typical.
     - The segment poly is shared by the pull-up and the pull-down.
     - The pull-down takes what the poly gives up.
   * - Second attempt: high-Vt ODT switches with the former 5 um fingers
       read 63.8 ohm at fast and 125 C (57.8 before) and raised the pad node
       by 21 fF there. High-Vt pull-ups with a narrower pull-down read 44.2
       ohm up at fast.
     - The kit's high-Vt PMOS with 5 um fingers has over twice the
       resistance at ff that it has with 7 um fingers, and with 12.5 um
       fingers it is 1.34 times the low-Vt device at ff and -40 C against
       1.18 at typical.
     - 8 um fingers for the ODT switches; a long rather than high-Vt
       pull-up, which scales by 1.29 to 1.33 at every corner.
   * - Third attempt: 50/0.2 um pull-ups with the segment poly cut from 14.5
       to 11.1 um and 11.4 um pull-downs missed at slow transistors and -40 C
       (33.0 ohm down at code 7, 47.5 up at code 6). A 58 um pull-up put the
       pad node at 606 fF at slow.
     - The larger pull-down NMOS share spreads the pull-down by 1.33 between
       slow and slow at -40 C, where the former design held code 6 at 45.4
       ohm up. Each micron of pull-up width adds about 0.5 fF at the pad.
     - 55 um pull-ups and 11.2 um pull-downs, the pull-up's gate drivers 1.4
       times wider: code 6 at slow and -40 C read 44.7/39.0 ohm, the pad
       node 585.9 fF at slow (589 before) and the Hi-Z leakage 0.027 uA at
       fast and 125 C, every pad row met at all five points.
   * - Fourth attempt: that driver's IBIS file read an output impedance of
       85 ohm at Vmeas (0.7 VDDQ) against 44.2 before, and the unit test of
       the committed file failed.
     - The 11.2 um pull-down saturates at 0.7 VDDQ: 44.7 ohm static and 140
       ohm slope there at typical, against 39.4 and 49 with 15 um.
     - Withdrawn; dq_drv is as before (51.35 uA at fast and 125 C, on
       signoff/pending). Any pull-up longer or higher in threshold needs
       about 20 ohm a segment back from the poly, which the pull-down's
       linearity cannot give, or about 15 um more width, about 50 fF at the
       pad.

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
     - Input pair 8 um, latch NMOS 2.5/0.2 um: sigma 9.55 mV, \|mean\| + 3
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
   * - In the slice the offset read 44.4, 39.9 and 57.0 mV as \|mean\| + 3
       sigma over 50 samples at typical, slow and fast, against 40 mV
       (nominal 14.1, 9.9 and 19.2 mV; bench slicer at revision 4903ad4).
       The slicer bench had read 0.0 mV nominal and 28.7 mV at typical.
     - The clock edge kicks both gates through the pair. INP reaches the
       pad through dq_pad's 54.8 ohm series resistor (24.4 ohm of body and
       30.4 ohm of contact heads) and the pad node, INN sat on VREF's 12.7
       pF, so INP dipped alone while the pair integrated. The bench drove
       both inputs through equal 50 ohm, where the kick is common mode.
     - The bench holds the slicer as read_slice connects it. INN goes
       through a res_generic_po of the pad resistor's width. The same device
       as the pad's left 3.3, 2.8 and 3.3 mV nominal, 69 ohm left 0.7, 0.9
       and 0.0 mV, and 72 ohm is kept: 24.3, 24.9 and 28.8 mV over 50
       samples (revision a7a5c7d).
   * - The servo bench's pad level ran away once the servo stopped.
     - ngspice's pwl() in a B source extends its last segment's slope, and
       the rate table ended on a step down to zero.
     - Every table ends on a flat point at 1 s.
   * - The held level of the servo lay up to 10 mV from the offset at fast.
     - It took the last trip passed each way, and at fast the trips move by
       several mV from one pass to the next. A slow decision that swung part
       way and back was also taken for a turn.
     - A turn counts once Q - QB passes 80 % of the swing, and the held
       level is the middle of the mean trips of the fine servo.
   * - The clock delay measure found no second CK rise at slow.
     - clk_buf's first rise came at 1.6 ns, not 0.6 ns.
     - The delay is taken from the last rise in 3.2 ns.
   * - The input load in the slice read 6 to 15 fF from one step to the
       next.
     - The current of a 0 V sense source rings from one time point to the
       next under trapezoidal integration, and the windows were cut between
       time points.
     - Charges are summed between time points, where the ring cancels:
       13.50 fF at typical, as the isolated bench's 13.48 fF.
   * - The steps at -30 mV read 6 and 19 fF at fast.
     - Their cycle flipped the decision while the baseline cycle repeated
       it.
     - Those steps come one cycle later, after a repeated decision.
   * - At slow transistors and -40 C (crossed case A, outside CI) four of
       50 samples failed: one servo trial each was undecided 950 ps after
       its clock edge.
     - Such a trial sits on the sample's trip, and the slicer there settles
       slowly from an input on its trip.
     - An undecided servo trial is left out of the trips; resolution and
       load trials must still decide. Case A: 22.6 mV, every row met.
   * - At fast the trip after a high decision lies 5.8 to 25.5 mV below the
       one after a low decision (50 samples of the mended slicer), and in
       one sample the pattern of +-20 mV about the mean trip was not
       resolved, so that sample gives no resolution figure.
     - Not traced. In one fast sample of the slicer before the mend, dn
       and dp before each edge followed the input level (1 to 6 mV apart)
       and showed no drift, while the trip moved by several mV between
       passes of the servo.
     - None yet. The offset, the mean of the two trips, is met; the point
       stands on signoff/pending (slicer_memory_fast).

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
   * - pi6 kept the old code for three output edges on about half of the one-
       code steps, against two planned.
     - The update lands near the third output crossing after the code change,
       sometimes just after it.
     - None in pi6. The model's block runs measure the edge count (3 at every
       corner) and write it to the parameter file, and the logic's epoch tag
       allows for it.
   * - A PI table deck started with two runt CK edges and read code 0 about 6
       ps late for over 30 ns.
     - The DC operating point held another code in pi6, and at code 0 the Q
       axis carries no current, so its node floated at a start-dependent
       voltage.
     - The deck holds the code before the first for 6 ns and enters every code
       by a one-code step. pi6 keeps about 4 ps of history dependence at codes
       where one axis is empty.
   * - The pi bench with both extracted pi6 copies, four slicers and the
       clock dummies took about 16.5 CPU minutes at typical, against 4.6 to
       5.6 a point with one copy in the clean-clone run of df29c28.
     - ngspice's default sparse solver on twice the extracted netlist (385
       devices and about 2,800 capacitors a copy). The first 40 ns took 85
       CPU seconds, and 63 without the slicers and dummies.
     - The deck selects KLU, which takes 38 CPU seconds for the same 40 ns
       with or without the loads. The sweep then took 8.7, 8.3 and 10.8 CPU
       minutes at typical, slow and fast on a machine shared with other
       simulations, and the typical figures equal those of the run without
       KLU to the printed digits. A 50 ps cap on the time step saved 0.2 CPU
       minutes at typical and moved the spacing error by 1.2 ps, so it was
       not kept. The hold stays at 8 ns, because at slow the CK phase comes
       within 1 ps of its final value up to 6.4 ns after a code change, and
       the read window starts at 6.5 ns.
   * - In 7 mismatch samples at typical (make pi-mismatch), with both pi6
       copies and both clk_buf drawing their own mismatch, the spacing error
       between the copies' clocks read 9.9 to 60.7 ps (5.6 ps nominal), over
       the 15 ps row in five samples and over 47 ps in one. INL stayed within
       1.05 to 1.23 LSB.
     - Most of it is a skew that holds over all codes (a mean of -31.8 to
       +52.0 ps over the codes in the worst samples), as the design review
       found for clk_buf's first stage alone (review of the drawn lane,
       G7). The spread over the codes is 14 to 21 ps a sample (11 ps
       nominal).
     - clk_buf's self-biased first stages of section 5. With them the same
       7 samples (make pi-mismatch on the merged slice, typical) read 7.0 to
       16.1 ps of spacing error (5.8 ps nominal), one sample over the 15 ps
       row, and INL 0.71 to 0.91 LSB. The run stays outside CI, and the
       sample over 15 ps is listed on signoff/pending (pi_spacing_mismatch).
   * - The extracted pi6 swung 216 to 497 mV over the corners (216 at slow
       against the 250 mV floor, 497 at fast against the 500 mV ceiling, and
       235 mV at fast transistors, 125 C and 1.71 V).
     - Not the load against the tail. Reference and load are the same poly,
       and DC runs of the load, the 34 kohm reference and a full-weight pair
       at the five points put the fully steered swing within 0.82 to 1.00 of
       its typical value. The pairs never steer fully: their small-signal
       gain ran from 0.88 (ff, 125 C) to 1.36 (ss, -40 C), and the shaped
       input swing from 0.34 V at slow to 0.48 V at fast.
     - The attempts below, each on the extracted netlist edited by hand and
       run in the pi bench's deck (64 codes).
   * - Attempt 1, a replica bias that holds the drop across a copy of the
       load at a fixed part of VDD.
     - Not built. From the DC runs above it would narrow the fully steered
       swing from 0.82 to 1.00 to the supply ratio (0.90 to 1.05), and it
       leaves the pairs' gain alone.
     - None.
   * - Attempt 2, larger shaped swing alone: shaping tails at 6.5 um (25 %
       more current) gave 262 to 348 mV at slow, 284 to 370 at fast
       transistors, 125 C and 1.71 V, but 436 to 530 at fast. Shaping
       resistors 25 % longer gave 222 to 304 mV at slow.
     - The swing at fast is already near the fully steered limit, while
       slow and hot gain with the input. The longer resistors mostly slowed
       the shaped edge.
     - None kept. The ratio of the largest to the smallest swing stays
       above 2.
   * - Attempt 3, a constant-gm reference for the unit tails. With standard-
       Vt mirror devices the loop stayed near zero current at ss and -40 C
       (0.15 mA for the whole pi6, no output edge).
     - The standard-Vt PMOS diode needs about 1.1 V at ss and -40 C, which
       leaves the NMOS diode and resistor no headroom at 1.71 V.
     - Low-Vt mirror devices (pfet_01v8_lvt 4/1 um). Every tail on that
       reference with the shaping tails at 5.2 um: 297 to 409 mV at slow
       and 247 to 365 mV at ss and -40 C. Shaping tails at 6 um: 275 to 395
       mV at ss and -40 C, 336 to 436 at fast, 336 to 452 at slow and 368
       to 500 at fast transistors, 125 C and 1.71 V. The loop gives 1.8
       times more current at 125 C than at -40 C. An earlier trial put the
       unit tails alone on the loop and kept the shaping tails, at 6.5 um,
       on the resistor reference: 291 to 389 mV at slow, 372 to 458 at
       fast, 305 to 412 at ss and -40 C and 308 to 412 at fast transistors,
       125 C and 1.71 V, at 1.91 and 2.32 mA at slow and fast. It was not
       kept, because it needs a second shielded bias line through the
       array.
   * - Attempt 4, the constant-gm loop with a 70 kohm xhigh-poly resistor
       from VDD into its diode (7.5 kohm under the wide side, 31 uA at
       typical): 298 to 399 mV at slow, 393 to 493 at fast, 288 to 402 at
       ss and -40 C and 337 to 453 at fast transistors, 125 C and 1.71 V.
       Supply 1.86, 2.30, 1.67 and 2.23 mA there.
     - The resistor's part of the current does not rise with temperature,
       so the hot points get less and the cold points more than from the
       loop alone. It also starts the loop.
     - Drawn as section 11 describes, run at the five points (table below)
       and not kept (revision e080da9). The trial decks drew the wide side
       as one 16 um device, and the drawn eight 2 um fingers carry about
       10 % less (another model bin), so the resistors were shortened to 7.8
       and 12.3 um by a DC run with the fingers.

The following table gives the figures of attempt 4 from ``signoff sim``
runs of bench pi on its extracted layout (revision e080da9, the drawing of
section 11), beside those of the resistor reference (section 11's table,
revision 4fd088a). Each point is one run of 4.1 to 5.1 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Figure
     - Typical
     - Slow
     - Fast
     - Slow, -40 C
     - Fast, 125 C, 1.71 V
   * - codes, backward steps
     - 64, 0
     - 64, 0
     - 64, 0
     - 64, 0
     - 64, 0
   * - output swing (mV)
     - 326 to 431
     - 279 to 377
     - 371 to 468
     - 260 to 375
     - 330 to 438
   * - before
     - 300 to 399
     - 216 to 295
     - 391 to 497
     - 280 to 384
     - 235 to 318
   * - INL (LSB), before
     - 1.11, 1.09
     - 1.27, 1.46
     - 1.17, 1.12
     - 1.24, 0.90
     - 1.22, 1.37
   * - spacing error (ps), before
     - 5.7, 5.9
     - 7.3, 7.2
     - 6.1, 4.5
     - 19.7, 9.1
     - 4.5, 4.3
   * - common-mode drop (mV)
     - 212 to 248
     - 221 to 255
     - 213 to 248
     - 171 to 217
     - 228 to 263
   * - supply (mA), before
     - 2.07, 1.99
     - 1.85, 1.70
     - 2.33, 2.30
     - 1.58, 1.65
     - 2.27, 2.02

The swing met both limits at every point, with 10 mV to spare at slow
transistors and -40 C and 32 mV under the ceiling at fast. The supply rose
by 0.08 mA at typical, 0.15 at slow, 0.03 at fast and 0.25 at fast
transistors, 125 C and 1.71 V, where the loop gives more current. The
spacing error at slow transistors and -40 C doubled to 19.7 ps, inside its
47 ps row there. On
the same layout signoff/pi6.toml ended in SIGNOFF PASS, with pi6_inl at
1.32, 1.51 and 1.69 LSB at typical, slow and fast (1.58, 1.83 and 1.67
before), in 14.3 CPU minutes. Bench codestep read a shortest CK pulse of
408.0 ps at typical (416.2 before), no word out of order and 4.69 ns of
settle spare (5.2 CPU minutes), but at slow transistors and -40 C its step
from 68 to 64 moved CK by only -1.9 ps, so the code was not taken within
the hold and the bench gave no figures (5.0 CPU minutes). It was not
traced. One difference there is the comparator tail, which gets about 8 %
less current from the loop than from the resistor reference, and a 60 uA
tail had already put demux words out of order at that point (section 11).
With the supply higher at the three corners and that step lost, pi6 stays on
the resistor reference, and pi_swing_low stays open.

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
   * - With sa_slicer cells in place of the clock-to-Q stand-ins, the 270
       degree stream has 0.4 ps of capture hold at fast (14.4 ps at typical,
       29.2 ps at slow), still with no bit error.
     - The slicer's clock-to-Q is 66 to 71 ps at fast and 89 to 100 ps at
       typical, while the three gates on D were sized against stand-ins of
       100 and 150 ps, so the bit reaches the master latch with its local
       clock.
     - Two inverters with 0.37 um channels added on D, five gates in all.
       Capture hold is 119.8 ps at fast and capture setup (the 180 degree
       stream) 223.5 ps at slow and 240.1 ps at slow and -40 C, against own
       rows of 100 ps. The word map is unchanged.
   * - At slow transistors and -40 C the demux bench gave 14 bit errors of
       432, all with the edge phase 47 ps early, while demux_ld_setup read
       150.0 ps and passed.
     - Neither edge-CKB demux4 loaded in that run, so both kept their
       power-up words (13 wrong bits at 0 degrees, 1 at 270 degrees, where
       the stream is mostly low). The master latch of their LD flop passes
       a falling load_request_n only through its NMOS, whose gate is the
       inverted local clock, 108 ps ahead of the clock that the row uses.
       load_request_n fell 41 ps before it, the latch node got down to
       1.13 V, and the keeper, opened by the same edge, pulled it back. An
       RC of 2.5 kohm and 8 fF behind a minimum inverter in div4 made slow
       edges that put LD 744 ps after data CK there (240 ps of it from the
       RC, against 84 ps at fast).
     - The RC in div4 is replaced by two inverters, each with one 0.18 um
       device that matches LD's fall to its rise. LD now reaches the latch
       585 ps after data CK at slow and -40 C and 313 ps at fast. An own row
       holds LD 150 ps before the inverted clock falls (demux_ld_close_setup):
       185.6 ps at slow and -40 C, 41 ps before; LD hold stays at 185.3 ps at
       fast.
   * - After the div4 and demux4 change the typical lane stopped with
       "time: not strictly increasing".
     - ngspice cut its step to about 1e-18 s at a source breakpoint near
       44.083 ns, below the 11 digits that wrdata prints, so two accepted
       points read the same time.
     - scripts/lane.py drops a point that repeats the time before it and
       fails on a time that goes back. The run's own file then gives 0 errors
       in 136 bits, 569 mV by 0.861 UI and 199.9 ps of margin, as before.
   * - clk_buf's duty error and CK to CKB spacing error over 50 mismatch
       samples at typical (bench clk_buf: 216 mV peak to peak a side through
       pi6's 0.91 kohm, 44 fF on CK and CKB) were 14.9 % and -112.0 ps as
       \|mean\| + 3 sigma (sigma 4.55 % and 35.7 ps) against 3 % and 15 ps.
       Nominal devices gave 0.41 % and 0 ps.
     - Each side started with a minimum low-Vt inverter (0.65/0.15 and
       1.5/0.35, about 17.5 and 15 mV of threshold mismatch) biased at a
       shared replica's trip point, so its own offset moved both edges of
       the sine, about 8 ps per 5 mV at its gate.
     - Two AC-coupled stages, each inverter biased at its own trip point
       through a resistor from its output, and the second stage's pull-down
       and the cross-coupled NMOS made low-Vt. Over 50 samples (signoff sim,
       typical) the duty error is 1.44 % (CKB 1.46 %) and the spacing error
       11.66 ps as \|mean\| + 3 sigma (sigma 0.32 % and 3.83 ps). Nominal
       supply is 0.412, 0.381, 0.467, 0.331 and 0.449 mA at typical, slow,
       fast, slow -40 C and fast 125 C 1.71 V, against 0.441, 0.394, 0.525,
       0.339 and 0.502 mA before, on the same bench.
   * - An NMOS pair with 6 kohm poly loads and a 20 kohm tail (22 uA a side)
       ahead of the replica-biased inverters still gave 31.8 ps of spacing
       sigma (30 samples in a trial run of the bench deck) and drew 0.48 mA
       at typical.
     - Its gain at 1 GHz was under 2, so the inverters' mismatch still
       reached the clock.
     - Dropped.
   * - Each first inverter biased through 20 kohm from its own output gave
       16.7 ps of spacing sigma (30 samples, trial run), and through 100 kohm
       9.2 ps at 0.401 mA.
     - The resistor loads the gate by R/(1 + gain) and cut the swing. What
       remains is the second stage's trip point against the first stage's
       own, over a slope of 3.7 mV/ps at amp_p.
     - Larger self-biased inverters (2/0.3 and 4.6/0.7) gave 14.0 ps (50
       samples, trial run), but drew 0.442, 0.410 and 0.345 mA at typical,
       slow and slow -40 C against 0.441, 0.394 and 0.339 mA.
   * - A second self-biased stage, AC coupled from the first, met the
       spacing row with 11.6 ps (50 samples, trial run) but drew 11 and 14
       uA more than before at slow and slow -40 C. A standard-Vt PMOS in the
       gain stage left CK stuck at slow -40 C.
     - At slow the second stage's crowbar current rose with the slower edges
       of amp_p, and its standard-Vt 2/0.3 pull-down added gate load. A
       standard-Vt PMOS carries almost no current at the trip point there.
     - A near-minimum first stage, the low-Vt gain stage of the mend and a
       low-Vt 1/0.2 pull-down in the second stage.
   * - With a 0.88 um first-stage PMOS and a 2.65 um second-stage PMOS the
       demux bench read 0.3025 mA for one clk_buf at slow -40 C against
       0.3004 mA before, although bench clk_buf read less than before at
       every point (0.336 against 0.339 mA there).
     - The demux bench drives 300 mV through 500 ohm into a 45 fF and a 25
       fF load, where the input stages carry a larger share of the current.
     - First-stage PMOS 0.7/0.45 and second-stage PMOS 2.5/0.15: the demux
       bench reads 0.2969 mA there, and the spacing error over the 50
       samples is 11.66 ps against 11.45 ps.
   * - With the mended clk_buf the codestep bench at slow -40 C read no
       figure: step 51 (code 27 to 23) seemed to move CK by +8.3 ps.
     - The mend adds about 160 ps from pi6's output to CK there (529 against
       370 ps in a trial run with the demux bench's clock source), and pi6's
       update latency with clk_buf's delay was already 5.975 ns against the
       bench's 6 ns hold, so the new phase fell after the end of the hold.
     - The codestep bench holds each code 7 ns, a whole number of periods,
       so that the code changes land at the same clock phases as before.
       At slow -40 C the latency is then 6.125 ns (7 edges) and the shortest
       CK pulse 448.0 ps, against 5.975 ns and 365.0 ps with the replica-biased
       clk_buf and the 6 ns hold; at typical 4.772 ns and 429.5 ps.
   * - The bench's first window, 4 to 12 ns, read up to 12 ps of spacing error
       with nominal devices on the self-biased stages.
     - They start from their DC trip points, and the two coupled stages ring
       for about 20 ns at slow -40 C before the large-signal bias settles.
     - The figures are read from 20 to 28 ns, where what is left of it moves
       the spacing by under 0.4 ps at slow -40 C and 0.02 ps at typical.
   * - A copy of the two-copy pi bench's typical deck with the former slice
       loads (a slicer, two demux4 and div4 on ckd, a slicer and two demux4
       on ckeb, each on 15 fF, and one slicer on 6 fF on cke and ckdb) put
       the edge CK 7.1 to 17.9 ps early against the data CK (12.8 ps on
       average), over the 15 ps row. The single-copy bench, which read
       codes c and c+16 of one copy under 20 fF, had given 5.9 ps in the
       clean-clone run of df29c28.
     - cke carried about 20 fF less than ckd (three clock-input stages and
       9 fF of wire, estimated from the gate widths), so the edge buffer's
       rising output led.
     - Every slicer clock now carries one slicer, two demux4 clock inputs
       and one div4 clock input on 15 fF of wire. Where the block is absent
       its dummy stands in (demux4_dummy, div4_dummy): the block's local
       clock inverters at their sizes, with their pass-gate load as one
       gate of each type at the summed width. The demux bench mirrors it.
       The two-copy pi bench reads 5.6 ps at typical, 7.0 ps at slow and
       3.8 ps at fast (extracted pi6).
   * - With the equal clock loads mirrored, the demux bench lost 3 bits of
       384 at slow, one in each of its three runs: the first checked word's
       180 degree bit (q0), sampled at 7.1 ns. Typical, fast and both
       crossed points gave no error.
     - ckdb now carries the load of ckd, so the 180 degree slicer's bit
       reaches xm180, on data CK, about 19 ps later (capture setup 204.9 ps
       at slow against 223.5 ps with the former loads). While clk_buf's
       bias still settles at 7 ns, that bit's falling data_n came 82.5 ps
       before the inverted local clock fell (101.3 ps with the former
       loads), against 106 to 109 ps on every later bit, and the master
       latch's NMOS did not pass it.
     - The D-input delay was left alone, since the five gates on D that set
       this margin also set the 270 degree stream's capture hold, 119.9 ps
       at fast against its 100 ps row. With the self-biased clk_buf of this
       section the demux bench reads 0 of 384 at slow again (capture setup
       191 ps, LD close setup 205.8 ps; a signoff sim run of the bench at
       slow on the merged slice).
   * - With the equal slicer clock loads and the self-biased clk_buf, the
       slow lane lost 3 of 136 bits (signoff sim of bench lane at slow on
       the merged slice), each the second 1 of a 0 1 1 run on the 180
       degree stream, read as the 0 before it. The slicer's input held at
       least 227 mV at every ckdb edge, and RCLK sampled every RD output at
       least 1.69 ns from its transitions.
     - xm180 captured the old bit. The 180 degree bit leaves its slicer half
       a period before data CK, and the five gates on D, two of them 0.37 um
       long for the 270 degree stream's hold, left 92.1 ps from the bit to
       the fall of the inverted local clock that shuts the master latch's
       NMOS (bench demux at slow, printed and held by no row). ckdb's
       equal load took about 19 ps of it, and the lane's supply bounce the
       rest.
     - demux4 takes the long gates' length as a parameter, hold_l, 0.37 um
       by default, and xm180 takes 0.15 um in the slice and in bench demux.
       The worst close setup of the four demux4 is then 262.5 ps at slow,
       249.1 at slow -40 C, 325.2 at typical, 370.9 at fast and 348.9 at
       fast 125 C 1.71 V with no bit error (signoff sim of bench demux at
       each point), and the new rows
       demux_capture_close_setup and its _cold and _hot copies hold it to
       100 ps as the other capture rows. The 270 degree capture hold is
       unchanged at 119.1 ps at fast.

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
   * - A 225 ps low on DQS alone opened the gate at fast (350 ps at slow).
     - The receiver went low near the top of DQS's falling edge and recovered
       on its 50 mV offset alone, and the gate's RC timer spread from 454 to
       697 ps.
     - A degeneration capacitor and 100 uA of hysteresis in dqs_rx, and in
       dqs_gate a ramp that falls while DQS is low and is sensed near 0.7 V:
       456, 546 and 654 ps at fast, typical and slow.
   * - A falling ramp sensed by a CMOS inverter spread 1.44 to 1 over the
       crossed cases (818 ps at slow and -40 C).
     - The inverter's trip point followed the PMOS threshold, which moves
       about 0.4 V from -40 to 125 C.
     - A ratioed NMOS sense against an always-on PMOS load (1.29 to 1).
   * - An early timer had almost no capacitance.
     - The MOS capacitor's gate was tied to VSS.
     - Gate on the ramp, source and drain on VSS.
   * - A high_po resistor in series did not cancel the timer's temperature
       drift.
     - ngspice ignores the temperature coefficients of this kit model's
       expression-valued body.
     - Not used; the timer does not rely on it.
   * - The receiver's offset sigma rose from about 7 to 22 mV with the first
       degeneration, and one sample read low at 0 V.
     - The first stage's DC gain fell to about 1, so the low-Vt PMOS mirrors'
       mismatch reached the input almost unattenuated.
     - 3 kohm degeneration, an 8 um second-stage pair and 12 um mirrors: sigma
       11.2 mV over 8 bench samples.
   * - The opening delay reached 521 ps at slow.
     - The wider second stage loaded the rising path.
     - A 400 uA second-stage tail and the return mirror at 2/0.3 um: 453 ps.
   * - In the single strobe deck a separate trip-point run cost 35 CPU
       seconds at typical, against 1.8 s in its own deck before.
     - The idle strobe path (pads, lines, package) was solved at every step
       of the 430 ns ramp.
     - The ramps run on the search fixture's receiver during the strobe
       path's 1021 ns run, which costs little more.
   * - Read on that receiver through its 40 ohm sources, the designed offset
       came out 2 to 3 mV above the former deck's, and at fast the falling
       trip could not be read ("time is not monotonic").
     - The receiver's inputs draw current, so 40 ohm shifts the trip, and
       its kickback at the trip bent the differential read at its pins.
     - During the ramps the sources drive it through 1 ohm (1 mohm made the
       run 40 s longer), and the differential is read at the sources: 0.7 mV
       below the former figures at every corner, the output now loaded by
       the gate.
   * - The DC offset sweep could not read the receiver.
     - With hysteresis the sweep jumps between the two branches.
     - Two slow transient ramps, one for each trip point.
   * - The low-time and glitch sweep of 74 slots cost 51 s.
     - Every slot was a full deck at a 25 ps step.
     - Three narrowing search rounds at down to 6 ps, 14 s.
   * - At slow transistors and -40 C the low-time search stopped ("the search
       range does not hold the threshold"): its first slot, a 150 ps driven
       low, read as open.
     - ngspice's vector() counts up from 0, so the search fixture's GATE_EN
       started at 1 V instead of 0 V. The gate came up open, and GATE_EN's
       ramp to 0 V at 0.5 ns, 50 ps before the first arming, did not clear it
       when cold.
     - GATE_EN starts at 0 V: at slow and -40 C the gate opens after a 592 ps
       low at the gate and a 564 ps glitch at the pad, 393.4 ps after the
       first DQS rise.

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
   * - Driver impedance missed 40 ohm +-15 % at slow (49 ohm) and fast (30
       ohm pull-down) with six segments on.
     - The generic poly drifts +24 % at slow and -17 % at fast, and the pad
       capacitance rules out a larger PMOS share.
     - No circuit change. The segment code is the trim, found by a DC search
       at each corner: seven on at slow (42.2 and 42.7 ohm), six at typical
       (40.5 and 38.0 ohm), five at fast (41.1 and 36.4 ohm).
   * - The write bench with the strobe (three serialisers, drivers, pads and
       channels) cost 19.8 CPU minutes at typical for 132 ns.
     - Three times the transistors of the DQ-only deck (951 against 317)
       over a record 1.5 times longer, on the default solver at reltol 1e-3
       and a 5 ps step cap.
     - KLU, reltol 2e-3 and a 10 ps step cap, as in the lane: 9.7 minutes,
       with the eye within 5 mV and 0.002 UI and the strobe margin within
       1.3 ps of the run without them. No idle word between the two burst
       groups: 126 ns, 8 to 9 CPU minutes a corner.
   * - With the routed logic's clock-to-output delays, the DQ pad was driven
       only 379 ps before the first bit of a burst at slow, under the own
       row's one UI (500 ps), while typical and fast kept 1270 and 1538 ps.
     - At ss_n40C_1v60 TX_OE leaves the logic 0.16 ns after TX_DATA. The
       data wait for ser4's input register on the next TCLK edge whatever
       their delay, while the enable reaches the driver legs as soon as it
       leaves, so its lead shrank by the whole growth of its delay (1.14 ns
       against the earlier estimate of 0.62 ns).
     - tx_gearbox enables DQ from the preamble's last nibble, as it does the
       strobe, so DQ is driven low for one nibble before the burst: 2377 ps
       of lead at slow and 3265 ps at typical, with every row of the write
       bench still met.

DQS# has its own ser4 on the 90 degree clock, fed the complement nibble
TX_DQS_B from its own register in tx_gearbox, rather than a complementary
output of the strobe serialiser. A complementary output would take DQS# from
a node one inverter away from DQS inside ser4, and the two taps would carry
different loads, so the lines would differ by a gate delay that moves with
process, supply and temperature, and every strobe crossing would move by
half of it. With two copies of one serialiser and one driver, both lines pass
the same stages on the same clocks with the same loads. A DQS edge and its
DQS# edge then differ only by the rise-to-fall difference of one path, and
since the crossing of the difference lies midway between the two edges at
a rising and a falling crossing alike, that difference moves no crossing
against another. The pair skew measured at the DRAM pins (DQS against DQS#
at VREF) is the driver's intended lead of the falling edge: 9.0 ps at
typical, 18.3 ps at slow and 7.3 ps at fast, write bench runs on the
schematics with the strobe crossings 183 to 194 ps inside either edge of
the DQ eye. The third serialiser adds 186 transistors and two serialiser
loads on the 90 degree clocks.

8 Logic
=======

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Training searched from the start code instead of the first trial.
     - In IDLE, loading the start code took priority over loading the trial at
       the request edge, because it was decoded from the current state.
     - It is decoded from the next state.
   * - WCLK paths of about 19 ns at ss_n40C_1v60 in a first timing estimate.
     - Popcount, search, slew limiter and epoch logic sat in one path, and the
       loop adders in another.
     - Vote counts registered in two halves, search decisions applied
       directly, the Gray epoch precomputed, the loop filter pipelined in
       three stages.
   * - LOCK_TIME rose to 36 words after a FIFO read rework.
     - The flush left the reader two entries behind.
     - The reader restarts one entry behind the writer, and the first word's
       PRBS check after a flush is not counted.
   * - The planted early-decision fault left lock_time unchanged (worst 23
       words with and without it).
     - rx_capture tagged a beat with the new epoch only 16 ns after the code
       change, while the last beat holding an old-code sample is captured
       within 11 to 12.4 ns, so every step waited a word.
     - The tag is taken after 14 ns (a falling-edge first stage and three
       rising-edge stages), with 1.6 ns of margin at slow. The worst lock fell
       from 23 to 18 words on the idealised set, and the fault now fails
       lock_time.
   * - A tighter tag of 12 ns counted words holding an old-code sample at the
       slow block-run parameters.
     - pi6 needs three output edges there and RCLK lags CK by 504 ps.
     - The 14 ns tag.
   * - A training request during a read, followed by a gap, ended in FAIL.
     - The gate re-armed while the burst was still running and opened on its
       postamble with no data after it.
     - ARM raises GATE_EN only while the host's READ_EN is set, and the host
       clears READ_EN at the end of each read.
   * - Icarus could not force a variable driven through a continuous port, so
       the forced-tie case stopped compiling.
     - The vote counts were variables.
     - The tie is forced on the model's RX_DATA and RX_EDGE.

9 Model and block runs
======================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The first model took several minutes for 200 starts in Icarus.
     - Superposition of the pulse response cost 30 to 80 us of CPU a sample.
     - Exact per-pattern tables on the pulse grid, a cached steady span and a
       table of jitter draws (about a minute for 200 starts).
   * - The pattern table differed from the bit-by-bit sum by 0.11 mV.
     - The pulse's first sample is not zero, so the sum jumped at each bit
       start while the table interpolated across it.
     - The pulse rises from zero one step before its first sample in both
       paths (4e-11 mV).
   * - The model labelled the edge on which pi6 takes a code with the new
       code.
     - That edge and its CKB half still sit at the old phase, so the stale-
       word check was 1 ns lenient.
     - The applied code changes with the first rise at the new phase.
   * - The first 64-code PI table deck cost about 1.2 CPU s a simulated ns.
     - Every corner of the jittered PWL clocks is a breakpoint (16 per ns),
       after which ngspice cuts the step below 1 ps.
     - Bench waveforms are B-source pwl() tables on a 20 ps grid; phases stay
       within 0.3 ps.
   * - The slicer run cost 176 CPU s.
     - 44 trials evaluated the 116 static transistors of dq_drv at a 5 ps step
       cap.
     - The driver is replaced in that characterisation deck by its own
       capacitance from an .ac run at the corner (235 fF at typical), with
       7-step bisections: 28 to 35 s.
   * - Block runs at fast reached 282 CPU s against the 300 s budget.
     - ff at -40 C costs twice the CPU an iteration of typical.
     - The PI table in one deck: 196.5 s.
   * - The first budget eye read a 443 ps eye as closed.
     - The fold started half a UI before the pulse peak, so the open span
       crossed the fold's end.
     - Each bit's trace spans one UI either side of its peak.
   * - Slicer aperture reads 34.5, 50.0 and 45.2 ps at typical, slow and
       fast against 30 ps booked (open; clean-clone run of this revision,
       100 mV aperture step, extracted pi6).
     - The StrongARM's sampling window with CK edges of 44 to 63 ps.
     - None yet; the budget margin stays at 277 to 302 ps.
   * - The slicer offset with the slice's own input networks is +10, +6 and
       +16 mV before mismatch, which the balanced-network slicer_offset row
       does not see.
     - Kickback through the pad's series resistor against VREF's large
       decoupling.
     - None; the model takes it through slicer_offset_mv.
   * - The worst lock over 200 starts moved from 46 to 22 words at fast
       between a two-deck and a one-deck PI table that differ by at most 3 ps
       a code.
     - Both tables are within single-edge jitter, and a few starts settle one
       code either side of the +-2 window's edge.
     - None in the tables. The tighter epoch tag brought the worst to 22.
   * - With the extracted pi6 in the slice, the slicer block run at fast
       stopped: the bisection of the 10 % aperture point never flipped.
     - The 10 % step crossed the trip level by 6 mV, and the two offset
       bisections (input preset high and low) differ by 16 to 18 mV at
       fast; with the extracted pi6 the trip level moved by 1.1 mV.
     - A 100 mV aperture step (was 60 mV), whose 10 % point lies 10 mV
       above the trip level.
   * - In the clean-clone runs of 07e233f and b4afa85 the planted fault
       with pi6's code lines C3 and C2 crossed gave no figures at fast: the
       PI table deck ran past the block run's 30-minute ngspice time-out.
     - The deck had no held nodes. At fast every stepping method failed and
       ngspice fell to its transient operating point, which finished in the
       run without the fault and did not with it. A copy of the faulted deck
       run by hand was still in that operating point after 5 minutes.
     - The PI table deck holds clk_buf's cross-coupled pair and pi6's
       clock_n as the lane does (.ic): gmin stepping completes at fast
       (245 CPU s, lock 22 word clocks as before), and the faulted deck there
       found its operating point by source stepping and ran in 5.1 minutes.
       The planted faults on the model are aimed at a copy of lock_time at
       typical.
   * - In the clean-clone run of 535e565, with pi6's AC-coupled local
       clock, the PI table decks of the model and lane benches at fast
       stopped on the warning "singular matrix: check node xpi.coupled",
       and neither bench gave figures there.
     - Only clock_n of pi6 was held. The coupled inverter at the head of
       the local clock is biased at its own trip through a 120 kohm
       resistor, and source stepping passed through a step at which its
       input had no other path; ngspice went on, but the block runs stop on
       any singular-matrix line.
     - The coupled inverter's input and output are held at mid-rail too:
       source stepping completes at fast without the warning, and gmin
       stepping at typical and slow (decks of that run). The model at fast
       read a worst lock of 33 word clocks.
   * - In the clean-clone run of 31e199f the model bench at fast failed 186
       of 200 starts (lock_time 72 word clocks): from start 14 on, the code
       stayed at the search's first code and every start timed out.
     - The mended clk_buf put CKB's rise at 50.16 % of the period at fast
       (48.9 % before). A code set at reset that moved the model clock's
       next rise back by nearly half a turn then placed it before CK's
       fall, and pi_clock's negative delay stopped the clock for good.
       Starts at 49.5 % and below ran clean in lock_tb on the same
       parameters, 50.5 % and above failed.
     - pi_clock moves such a rise one period on, so no rise comes before
       the previous fall. lock_tb on the fast, typical and slow parameters
       of that run then failed no start of 200.
   * - With the self-biased clk_buf, the model bench at slow stopped in its
       block runs on "an edge has no later edge to pair with" (signoff sim
       of bench model at slow on the merged slice).
     - The PI table deck ended 0.2 ns after the last held CK edge, and its
       windows assumed 300 ps from pi6's output to CK. The mended clk_buf
       takes about 520 ps at slow, so the last held edge's fall and CKB rise
       lay past the end of the run.
     - The deck runs one period past the last held edge, the guess is 400
       ps (380 ps at typical), and CK and CKB carry the slice's equal loads
       with a div4 dummy on CKB. The model bench at slow then locked every
       start, 25 word clocks worst.

10 Crossed corners
==================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - clk_buf at slow transistors and -40 C started toggling only at 10.7 ns
       on the demux bench's 300 mV input, with about 6 % duty error, and the
       bench stopped.
     - The replica-biased first inverter carried 1.8 uA at its trip point
       (15.8 uA at slow and 125 C), so its output swung only 0.33 to 1.0 V.
     - Low-Vt first stage and replica (PMOS 1.5/0.35 um, NMOS 0.65/0.15 um):
       16 uA at slow and -40 C, duty error 1.75 % there and 0.55 to 2.15 % at
       the locked corners.
   * - codestep missed at slow transistors and -40 C (shortest pulse 339.8 ps,
       10 order errors).
     - The clk_buf duty error plus CK pulses stretched up to 1.46 ns after
       code changes by pi6's failing hold register.
     - The pi6 and clk_buf repairs above: 382.8 ps and no order error.
   * - The pi bench at slow transistors and -40 C read wrong phases for codes
       5 to 13 and 20 to 28 and stopped at code 29.
     - pi6's local clock peaked at only 0.8 to 1.17 V for up to 270 ps,
       because its skewed inverter and clock driver carried under 2 uA at
       their trip point with both thresholds near VDD. The TSPC sample flops
       lost their outputs in those pulses, and the update latch loaded wrong
       codes.
     - Skewed inverter at 3.36/1.1 um and clock driver at 6/3 um: 1.54 V and
       264 ps at slow and -40 C. The pi rows are met there and at the three
       locked corners.
   * - After the pi6 and clk_buf repair the demux bench at slow transistors
       and -40 C gives 14 bit errors, all with the edge phase 47 ps early.
     - The LD flop in both edge-CKB demux4 missed every LD pulse, as its
       master latch shuts one inverter ahead of the clock at which LD setup
       was read (section 5).
     - div4's LD path mended (section 5): no bit error at the five points.
   * - slicer_offset was not measured at slow with VDDQ at 1.89 V (open).
     - One mismatch sample left an offset trial within 0.2 mV of its trip
       point undecided in the time a trial allows.
     - None yet; listed on signoff/pending.
   * - dq_drv leaks 51 uA with OE low at fast transistors and 125 C (open),
       and the ODT legs all off leaked 64 uA there.
     - Subthreshold leakage of the 350 um of pull-up PMOS and of the ODT
       switches.
     - High-Vt ODT switches: 0.058 uA. The driver is open after four
       attempts (section 2).

11 Layout of pi6
================

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Three devices of the schematic could not be drawn as written.
     - The load resistors were 2 um wide and the shaping resistors and the
       reference 0.35 um wide as generic res_high_po, which the kit's
       generator draws only in its fixed widths, and the shaping MIM
       capacitors were 1.8 um square, under the kit's 2 um.
     - res_high_po_1p41 at 3.14 um and res_high_po_0p35 at 4.63 and 30.15 um
       (the same resistance at typical, from a DC run of each), and 2 um MIM
       capacitors.
   * - LVS found nearly one net.
     - Tcl truncated the halves of integer widths (1, 2, 5, 10), so gate vias
       landed on the source and drain stripes.
     - Every half is computed as a division by 2.0.
   * - Every generator call failed.
     - A drawing procedure named ``snap`` replaced Magic's own command, which
       the generators use.
     - The procedure was renamed.
   * - LVS shorted ip to qp and in to qn.
     - The I and Q pieces share one track each, and padding them toward the
       row centre made them overlap.
     - The phases are padded at their outer ends.
   * - MIM spacing errors (capm.2b_a, capm.11).
     - A met3 via island and the channel tracks came within 1.2 um of a
       bottom plate and 1.34 um of the MIM layer.
     - Both plates rise on met4 into the channel, the channel starts 0.8 um
       higher above a capacitor, and the capacitors lie over other devices
       of their row.
   * - met3 minimum area (0.24 um2) and one met4 spacing error.
     - Single-via track pieces were 0.5 um long, and a spine came within
       0.18 um of a capacitor's met4.
     - Track pieces of at least 0.8 um, and a 0.5 um margin in the spine-slot
       test.
   * - The first drawing was twice its size (63,070 um2), and then 244 um
       tall.
     - ``box values`` read the coordinates in lambda, and the capacitor
       windows blocked spine slots over the whole height.
     - ``units internal`` before drawing, and a window blocks slots only over
       its own row and channel.
   * - The pi6 bench on the extracted layout read one phase for every code.
     - The comparator sat 30 um from its PMOS half, and amplified and clock_n
       ran side by side with 5.9 fF between them, so the clock inverter
       stalled with amplified at 1.16 V.
     - Comparator and clock inverters under their PMOS halves, clock on the
       channel's lowest track with an empty track above it, the load gate
       under the clock_n spine and the latches beside the match rows (load_n
       from 66 to 34 fF).
   * - The extracted pi6 then gave 30.5 LSB of INL and 14 backward steps at
       typical, against 2.8 LSB and none on the schematic.
     - The channel-routed layout puts 75 fF on the local clock, 25 to 30 fF
       on the sample flops' outputs and 35 to 60 fF on the update latches'
       outputs, where the schematic had estimated 4 to 15 fF. The TSPC
       flops' outputs then rose over four clock cycles, and the update latch
       moved the stored code across an output crossing. The same netlist
       with its capacitors removed gave the schematic's figures exactly.
     - Widths sized for the drawn loads, each tried first on the extracted
       netlist: clock inverters doubled (6.72/2.2 and 12/6 um), flop output
       stage 2.5 times, update latch output 2.5 times, sample inverters 1/2
       um. The extracted pi6 is then monotonic at typical with 1.69 LSB of
       INL. Doubling the clock inverters alone, or with the latches, left 5
       to 7 backward steps.
   * - Redrawn with those widths, the extracted pi6 failed again at typical
       (an extra output crossing) and made no turn at slow.
     - The wider skewed inverter loads the comparator output, which then
       swung only 0.56 to 1.01 V at slow, so the local clock stayed low.
     - Comparator doubled (inputs 2 um, mirror 3 um, tail 12 um at 180 uA):
       1.61 LSB at typical and 1.63 LSB at fast on the extracted layout with
       the loads at 2.95 um, and the same comparator on the previous
       extraction gave 1.60 LSB at typical.
   * - At slow the extracted pi6 still makes no turn (open, pi6_inl at slow
       on signoff/pending after the three attempts above: the first drawing,
       the flop, latch and clock widths, and the comparator).
     - The local clock peaks at 1.14 V of 1.71 V on its 75 fF of drawn wire,
       with the comparator output at 0.51 to 1.18 V.
     - Mended by the fifth attempt, below: a small inverter between the
       comparator and the clock inverter.
   * - A fourth trial, not kept: the comparator at three times (inputs 3 um,
       mirror 4.5 um, tail 18 um drawn as two 9 um fingers for the latch-up
       rule LU.2) gave the local clock its full swing at slow, but the pi6
       bench then read two output crossings 474.5 ps apart at code 25 there.
     - At slow the differential output of the mid-quadrant codes is small
       (235.6 mV least swing at typical in the same trial), and it crossed
       zero twice in one period; not traced further.
     - None; the trial also raised the supply to 1.98 mA at typical, and the
       committed comparator stays at twice.
   * - The extracted pi6 draws 1.86 to 2.19 mA at typical and fast against
       1.5 mA, and its output swing and common mode vary over the codes (233
       to 557 mV and 169 to 304 mV at typical and fast, clean-clone run).
     - The switched wire of the clock and code nets, and the widened clock
       path. The spread sits at a few codes: in a typical run with the
       loads at 2.95 um the common-mode drop was 267 to 306 mV at codes 8,
       20, 40 and 52 and 172 to 219 mV at codes 12, 24, 44 and 56, against
       219 to 249 mV elsewhere, all where a row of units turns full or
       empty. Traced later: the bias line (below).
     - Mended below: the bias line shielded.
   * - The widened schematic drew 1.69 mA at fast against 1.5 mA and swung
       506 mV against 500 mV.
     - The clock path, comparator and flops sized for the drawn loads.
     - Loads 0.91 kohm (res_high_po_1p41, 2.85 um): 494 mV at fast. The
       supply is open (pi_supply on signoff/pending).
   * - The shortest CK pulse during code steps fell to 362.0 ps at fast
       against 375 ps (407.1 ps before), in the clean-clone run of the
       widened schematic (open).
     - The wider sample flops, update latches and clock driver move the unit
       current sooner after a code change, nearer an output crossing; not
       traced further.
     - None yet; codestep_pulse on signoff/pending.
   * - The code-lines fault, first written as a patch to the layout alone,
       left the slice configuration without a netlist for pi6.
     - signoff extracts a layout only when it matches its schematic, so the
       crossed layout gave no extracted pi6 to simulate.
     - The patch crosses C3 and C2 in the schematic and in the layout alike;
       the extraction matches and lock_time catches it.
   * - The layout plot's title ran off the picture of the tall pi6.
     - The title height was fixed in pixels.
     - scripts/plot_layout.py shrinks the title to the cell's width.
   * - Fifth attempt at slow. Probed on the extracted netlist at code 3, the
       comparator output swung 0.51 to 1.17 V as a slow sine, and clock_n
       fell only to 0.44 V and late, so the clock peaked near 1 V.
     - Driving the 9 um of the skewed clock inverter's gates and 11 fF of
       wire, the comparator's output pole sat near 1 GHz: it was a linear
       amplifier of gain near 1.3 at ss and 125 C, not a switch. Wider
       inputs alone (4 or 6 um) gave 0.53 to 1.20 V and still no clock.
     - A skewed inverter of 2.2/0.7 um (4 fF) between the comparator and the
       clock inverter, with the comparator's inputs crossed so that the
       clock keeps its phase. The clock then has its full swing at slow even
       with the comparator tail halved back to 90 uA (6 um).
   * - With that inverter the clock stopped again at slow at some codes (32 to
       39 and 42 to 56 kept one phase in a sweep).
     - The comparator's output is high for only 40 % of the period at those
       codes, and the 3:1 clock inverter, now driven from the rails, shrank
       the clock's high pulse to 240 ps, too short for the clock driver.
     - XMPSK at 3.3 um (1.5:1): the clock is high for 460 ps at slow.
   * - The swing and common-mode spread at the row changes (codes 8, 20, 40,
       52 high and 12, 24, 44, 56 low), which also gave 58 LSB of INL at
       slow in a sweep.
     - The bias line ran beside the row select lines: 6.8 fF to row_on2 and
       8.0 fF to row_off3, 57 fF to signal nets in all. A row change kicked
       the bias, and the unit currents took nanoseconds to recover. With only
       those capacitances moved to ground in the extracted netlist, the
       spread was gone at typical (swing 290 to 406 mV).
     - The bias line runs on the lowest track of its channels under a VSS
       shield, its spine keeps two empty slots on each side, and a
       capacitor keeps other spines 1.5 um from its plates: 14 fF from the
       bias to signal nets, none above 3.2 fF.
   * - At slow the first code after a turned-off axis (codes 1, 17, 33 and
       49) read the phase of the code before it.
     - An axis that carries no unit (Q at code 0, I at code 16 and so on)
       floats up toward VDD. Its first unit, 30 uA, took 2.5 ns to pull the
       axis's 55 to 70 fF of drawn wire back down.
     - A bleed of about 4 uA, an eighth of a unit, on each axis from the
       bias (XMBLI and XMBLQ, 0.5/1 um): the axis settles 1.8 ns sooner.
   * - From a code change to a settled output, the extracted pi6 took 4.5 ns
       in a 19 to 20 step at typical and 6.4 ns in a 3 to 4 step at slow;
       the schematic takes 3.4 and 3.2 ns in the same steps.
     - Each stage of the update path was slower on its drawn load. load_n
       rose only to 0.63 V (XMLOADP 0.84 um against 35 fF of wire and 21 um
       of latch gates), so the latch never closed; the sample flop's output
       dipped through VDD/2 at every rising edge at slow (XMN2 and XMN3,
       1 um, discharged the second stage too slowly); the XOR pass gates
       (0.42 um) took 1.2 ns on 30 fF; the match line rose in 600 ps; and
       the latch outputs carried 36 to 50 fF of wire down to the decode
       (21 fF from gray0_stored to gray1_stored alone).
     - XMLOADP 3 um, XMLOADC and XMLOADM 4 um, the flops' XMN2 and XMN3
       2 um, XOR pass gates 1 um, XMMATCH 3 um, the NOR gates' PMOS 6 um,
       and each latch's first driver drawn beside it, so a latch output
       carries 6 to 9 fF. A 3 to 4 step at slow then settles 5.35 ns after
       the code change; wider latches gained nothing, since the latch
       still opens only in the clock's low half after the match line rises.
       The pi6 bench now holds each code 8 ns (it held 6), and reads the
       last 1.5 ns.
   * - The block runs' PI table on the extracted pi6 read steps of 55 ps and
       backward steps of 2.7 ps at typical, and at slow, with four edges a
       code, backward steps of up to 6.7 ps at codes 8, 24, 40 and 56.
     - The table gave each code two output edges (CODE_TIME 2 ns). When the
       match line rose after the clock's low half, pi6 never saw a code on
       two edges and the code was skipped; at slow a code took up to five
       edges.
     - CODE_TIME 6 ns. The table measures pi_update_edges for the model
       (4 at typical and 5 at slow on the extracted pi6, 3 on the
       schematic).
   * - The extracted data-to-edge spacing error was 13.5 to 16 ps at typical
       against the 15 ps of C4: quadrants 0 and 1 were 4 ps long and 2 and 3
       4 ps short.
     - The shaping pair's common source shape_i rose on met2 between the two
       stubs of in, 1.8 fF, while ip had it on one side only (the same for
       qn and qp).
     - The tail sits between the two switching devices, and each phase
       stub has one shape_i stub beside it: 6.0 to 8.3 ps over the three
       corners.
   * - In the clean-clone run with the extracted pi6 in the slice, the lane's
       transistor deck at fast ran past the lane script's own 60-minute
       ngspice time-out, and the lane gave no figures at fast; at slow the
       deck cost 13.0 CPU seconds a simulated bit.
     - Not the extracted netlist's size: the deck spent that time on its
       operating point. Source stepping failed at every corner. Each clock
       receiver is AC coupled and biased at its trip point, so at DC its
       cross-coupled pair sits balanced and CK lies mid-rail into div4 and
       the demux latches, and the redrawn pi6's local clock chain (comparator
       inputs crossed, a second high-gain stage) tipped the lane over: the
       same lane with the previous pi6 schematic, and pi6 alone with the
       comparator inputs uncrossed, converged by source stepping. ngspice
       then ran its transient operating point (10 us of pseudo-transient),
       which took about 4,300 iterations at typical and at fast had not
       settled when stopped (60 minutes in CI, and over 20 minutes in each
       of three copies of the deck outside CI). A 4 ns pseudo-transient was
       no way out: it left VREF at 0.28 V (its divider and decoupling have a
       time constant of about 120 ns) and the die's VDD at 2.15 V.
     - The lane finds its operating point with the two clock receivers'
       cross-coupled pairs and both interpolators' clock_n held (.ic,
       released when the transient starts). Source stepping completes at
       every corner, and the deck costs 5.4, 5.1 and 6.4 CPU seconds a
       simulated bit at typical, slow and fast (18 to 24 CPU minutes); the
       typical and slow figures moved by at most 0.2 mV, 0.001 UI and 0.3 ps
       against the run before. The script's ngspice time-out is back to 60
       minutes and the lane benches' to 75.
   * - At slow transistors and -40 C the extracted pi6 took no code: bench
       pi read CK 555.2 ps after CKI at every code, and pi6 drew 0.67 mA
       against 1.60 mA at slow.
     - The local clock stopped high. Probed on the extracted netlist, the
       comparator swung 0.37 to 1.21 V there, and the skewed inverter (0.7
       um NMOS) pulled amplified_n down only to 0.56 V for about 300 ps a
       period, so clock_n rose to 0.18 V at most, the clock never fell and
       the sample flops never clocked. Match line, load gate and latches
       were never exercised.
     - Four resizings of the skewed inverter were tried and none kept.
       XMNAI at 1.4 um ran the clock at ss and -40 C, and
       with XMPSK at 4.4 um and XMNCK at 9 um it swung fully and the phase
       moved at each of 16 codes of a sweep, but on the redrawn layout at
       ss and 125 C the clock then stayed low (0 to 0.64 V), since the
       comparator swings 0.58 to 1.31 V there and the lower trip sat under
       most of it. XMNAI at 1.0 um gave a 1.39 to 1.51 V clock at ss and
       125 C and none at -40 C. Comparator inputs at 4 um, or a 135 uA
       tail, gave no clock at -40 C. The comparator's output range falls by
       about 0.2 V from 125 to -40 C while the inverter's trip rises, so no
       fixed ratio serves both ends. Mended by the AC-coupled first stage
       of the rows that close this section.
   * - Code steps of eight gave runt CK pulses on the extracted pi6: 249.6
       ps at slow and 341.1 ps at fast against 375 ps, and one word out of
       order at slow.
     - The units moved on an output crossing. A forward step that lands
       within its own size after a crossing pulls the output back across
       zero for a moment. Traced at slow on a 32 to 40 step, where fold3
       moves eight units from I to Q through XMR12Q and XMR12I: the newer
       bank took C3 on the first clock edge, but the older bank's output
       rose in 400 ps and the fold XOR's in 700 ps, so fold3_next reached
       the update latch only as its first window closed. The latch took it
       in the next window, 180 ps after an output crossing, and its two
       drivers then took 330 and 370 ps on the drawn wire and the row
       gates, so fold3 ramped across the next crossing, 4.0 ns after the
       change, and CK gave a 255 ps low pulse. From the crossing that opens
       the latch to the unit move took about 1 ns there, two half periods.
       Fast was not traced.
     - Drivers at 3/6 um, the older bank's inverters at 2/4 um (pi6_buffer),
       XOR pass gates at 2 um and the latch's XMN1 at 0.84 um. The data now
       reach the latch before it opens, and the same step at slow moves
       fold3 2.81 ns after the change, 312 ps after a crossing (no pulse
       under 487 ps). Bench codestep: 345.2 ps at slow, 391.9 at fast and no
       word out of order at any corner; typical fell to 353.0 ps (below).
       The update path costs 8.3 um of height (17,303 against 16,673 um2)
       and no transistor.
   * - With the faster update path the shortest CK pulse is 353.0 ps at
       typical (389.2 before) and 317.2 ps at fast transistors, 125 C and
       1.71 V (open).
     - The short pulses follow the steps of -8 that enter an odd quadrant
       (64 to 56, 32 to 24, 0 to -8). Traced at typical on 0 to 56: the latch
       opens 68 ps after an output crossing, the Gray and fold drivers
       switch 437 to 467 ps after it, and the odd bit and the row and
       column selects follow until 676 ps, so the move spans the next
       crossing at 521 ps. The delay from a crossing to the unit move is
       about 0.5 ns at typical and 0.8 ns at slow: its spread over the
       corners is wider than the part of a half period that a step may use,
       so the sizing of this update path moves the collision from one corner
       to another. A stronger latch output stage (4 um, tried at typical)
       moved the move 50 ps earlier and gave 340 ps. Every pulse under 375
       ps in the runs at the three corners follows a step of eight codes.
     - The logic moves the code by at most 4 codes a word, search decisions
       included, and across a quadrant boundary by one code from the
       quadrant's end code (code_stepper), so a decision of 8 codes takes
       two or three words. The codestep path walks as the stepper does, with
       its step read from rtl/. Bench codestep on the extracted pi6: 388.8
       ps at typical, 418.7 at slow, 415.0 at fast and 409.7 at fast
       transistors, 125 C and 1.71 V, no word out of order. The shortest
       pulse at typical now follows the one-code step 64 to 63.
   * - With steps of at most four codes alone, the shortest CK pulse was
       290.4 ps at typical (400.0 at slow, 403.7 at fast, 391.3 at fast
       transistors, 125 C and 1.71 V).
     - The 290.4 ps pulse followed 64 to 60, four codes down across a
       quadrant boundary, 3.4 ns after the change, and 0 to -4 gave 411.3
       ps. No step within a quadrant gave a pulse under 400 ps at the four
       points, and no one-code step across a boundary one under 430 ps.
     - The stepper crosses a quadrant boundary by one code (row above).
   * - With that rule the routed logic missed setup by 0.143 ns at
       ss_n40C_1v60, on CODE_DATA[2] and CODE_EDGE[2] against their 1.6 ns
       bound.
     - The two outcomes of a search decision were limited from code_data,
       whose flops also drive the ports, and code_data[2] took 1.28 ns from
       its clock on that load.
     - The outcomes are limited from the target, which equals the code
       whenever a decision is made. The codes of all 200 starts on the
       idealised set are unchanged. Bench flow: setup slack 0.049 ns
       (CODE_EDGE[4] at ss_n40C_1v60), hold slack 0.075 ns, no routing or
       antenna violation.
   * - The code-to-phase latency leaves the logic too little of its 14 ns
       settle budget: 5.19 ns and 6 output edges at slow, 4.77 ns and 5
       edges at typical, against the 3 ns that the budget assumes (spare
       -0.02, 0.53 and 1.58 ns at slow, typical and fast; open).
     - Two clock edges for the sample agreement, the latch window after the
       second, and then the analog settling of the axes, which at slow still
       drift by up to 25 ps at the end of a 6 ns hold. The latency was 5.85
       ns at slow before the faster update path (measured against the code
       sources in the same deck).
     - rx_capture takes the epoch tag after 18 ns, a falling-edge stage and
       four rising-edge stages (SettleStages), and the codestep bench reads
       its budget from rtl/. Spare 4.39 ns at slow (latency 4.88 ns, 5
       output edges), 4.68 at typical, 5.65 at fast and 4.94 at fast
       transistors, 125 C and 1.71 V; the run with steps of four alone read
       3.91 ns at slow (5.32 ns, 6 edges). The measure times the steps of
       the logic's largest size only, now 4 codes, since the drift hides a
       one-code step (48 to 47 read 1.2 ps at slow). A lock now takes 32 or
       33 word clocks in the logic bench's RCLK sweeps (26 to 31 before),
       and bench model reads a worst lock of 44, 45 and 33 word clocks at
       typical, slow and fast (26, 23 and 22 before), no failed start.
       Most of the growth comes from the steps of four: lock_tb with the 18
       ns tag and steps of eight gave 27 and 23 at typical and slow on the
       same parameters. The worst starts end the search 3 or 4 codes above
       the eye centre after a wrong keep decision, and the loop filter walks
       the rest.
   * - The planted one-word-early decision (search_decides_early) no longer
       failed lock_time: 30 word clocks worst at each corner with it, 44,
       45 and 33 without.
     - With the 18 ns tag the word before an epoch's first word begins at
       least 2 ns after the code change and holds mostly new-code samples,
       so the decisions it feeds are nearly always right. The logic bench's
       epoch monitor does not see it on the idealised set either.
     - None for that fault (signoff/pending). A second logic fault, the
       search counting words without comparing their epoch
       (search_ignores_epoch), fails 9 cases of the logic bench.
   * - The first trials of an AC-coupled first stage took no code at ss and
       -40 C. Each trial edited the clock stage of the extracted netlist and
       ran a short deck of five to eight codes outside the benches.
     - A standard-Vt inverter held at its own trip (2.2/0.7 um behind a
       3 by 3 um MIM capacitor, or 4.4/1.4 um behind 4 by 4 um) has both
       devices near threshold at ss and -40 C. The coupled node swung 0.48
       to 1.15 V and amplified_n only 0.25 to 1.12 V, and at code 20 the
       3.3/2.2 um second inverter lifted clock_n to 0.63 V at most.
     - Low-Vt devices in the coupled inverter (pfet_01v8_lvt at its least
       length, 0.35 um).
   * - A low-Vt coupled inverter into the standard-Vt 3.3/2.2 um second
       inverter dropped clock edges at ss and -40 C and took a code one
       hold late. Coupling the second inverter instead of the first lost a
       third of the clock edges there and took codes late.
     - The first inverter's output swings about its own trip, and the
       standard-Vt second inverter trips elsewhere. Behind the skewed
       first inverter the signal is a narrow pulse with two flat levels,
       and no bias point leaves both of them clear of the trip.
     - The second inverter a low-Vt copy of the first at the same 2:1
       ratio (4.4/2.2 um). At that ratio standard-Vt devices still lost the
       clock at ss and -40 C, and a standard-Vt 4.4/2.2 um second inverter
       behind the low-Vt first left ngspice without an operating point at
       ff and -40 C.
   * - With the comparator tail at 60 uA, to pay for the coupled inverters'
       current, the drawn block's local clock stopped for 4.8 ns after a
       step to code 16 at ss and 125 C, and code 17 was not taken within 8
       ns (trial deck on the extracted netlist).
     - The drawn layout puts about 15 fF of wire on coupled (4.6 fF to VSS,
       3.1 fF to amplified). Behind the 4 by 4 um capacitor the coupled node
       then swung 0.67 to 1.03 V at code 16 and amplified_n only 0.55 to
       1.22 V.
     - Tail back at 90 uA and XCCOUPLE at 6 by 6 um (about 72 fF).
   * - With the coupled inverter at 2/1 um and the second at 4.4/2.2 um,
       the drawn pi6 met the rows of bench pi at all five points (slow
       transistors at -40 C: 64 codes, none backward, 0.88 LSB of INL,
       11.1 ps of spacing error), but bench codestep stopped at step 32
       (24 to 16) at slow, where CK moved 3.6 ps, and at slow and -40 C
       (13.4 ps).
     - The local clock was high for 62 % of the period at ss and -40 C
       (trial deck). The sample flop's first node charges through two 1 um
       PMOS in series in the 380 ps low half, and the older bank took C3 one
       edge late (older_n3 rose 1.33 ns after the second edge), so a step
       took 5.5 to 7 ns against the bench's 6 ns hold.
     - Coupled inverter 3/1.5 um and second inverter 6.6/4.4 um (1.5:1,
       tripping a little under the first). The clock low lasts about 500 ps
       at ss and -40 C, and every step of the trial deck settled within its
       6 ns hold. Figures in the table below.
   * - A comparator tail of 60 uA with the wider inverters, to win back
       supply current, gave 2 demux words out of order at slow transistors
       and -40 C (bench codestep: shortest CK pulse 309.9 ps, settle spare
       0.00 ns; at slow 342.2 ps and no word out of order).
     - Not traced. The trial deck had given 35 uA less at typical and every
       step settled within its hold at ss and -40 C.
     - Not kept: the tail stays at 90 uA.
   * - With the coupled local clock as kept, the pi6 supply rose by 0.07 to
       0.13 mA over the three corners (open), and at slow transistors and
       -40 C the shortest CK pulse during code steps and the settle spare
       stayed short with the logic's 8-code steps and 14 ns settle time.
     - The two coupled inverters are low-Vt and sit near their trip at every
       edge, and the comparator tail stays at 90 uA. At the cold point the
       update takes 5.87 ns and 6 output edges.
     - The settle spare is met with the 18 ns settle time (3.30 ns at the
       cold point). pi_supply and codestep_pulse_cold (365.0 ps with the
       4-code steps, below the table) stay on signoff/pending. Figures of
       ``signoff sim`` runs of benches pi and codestep at revision 4fd088a,
       with the 8-code steps, in the table below.

The following table gives the figures of the kept stage, from ``signoff
sim`` runs of benches pi and codestep on the extracted layout at revision
4fd088a, beside those of the skewed inverter before it (revision 4561256).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Typical
     - Slow
     - Fast
     - Slow, -40 C
   * - codes, backward steps
     - 64, 0
     - 64, 0
     - 64, 0
     - 64, 0
   * - INL (LSB), before
     - 1.09, 1.12
     - 1.46, 1.34
     - 1.12, 1.10
     - 0.90, no code
   * - spacing error (ps), before
     - 5.9, 5.1
     - 7.2, 7.0
     - 4.5, 3.8
     - 9.1, no code
   * - supply (mA), before
     - 1.99, 1.89
     - 1.70, 1.63
     - 2.30, 2.17
     - 1.65, 0.67
   * - output swing (mV), before
     - 300 to 399, 299 to 394
     - 216 to 295, 216 to 300
     - 391 to 497, 394 to 486
     - 280 to 384, no code
   * - shortest CK pulse (ps), before
     - 341.2, 353.0
     - 355.4, 345.2
     - 388.8, 391.9
     - 292.0, no code
   * - words out of order, before
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 2
   * - settle spare (ns), before
     - 0.53, 0.53
     - -0.02, -0.02
     - 1.58, 1.58
     - -0.65, no code

At fast transistors, 125 C and 1.71 V bench pi reads 64 codes, none backward,
1.37 LSB of INL, 4.3 ps of spacing error, 2.02 mA and a swing of 235 to 318
mV (1.41 LSB of INL before), and bench codestep reads a shortest CK pulse of
335.9 ps (317.2 before), no word out of order and 1.23 ns of settle spare.
signoff/pi6.toml ends in SIGNOFF PASS on the same layout, with pi6_inl at
1.58, 1.83 and 1.67 LSB at typical, slow and fast (1.57, 1.88 and 1.73
before). The capacitor, the resistor and the wider inverters take the block
from 17,303 to 18,692 um2.

With the logic's steps of at most four codes and its 18 ns settle time
(section 8), bench codestep on the same layout (revision 819d5b4) reads a
shortest CK pulse of 416.2, 418.8 and 425.3 ps at typical, slow and fast,
428.0 ps at fast transistors, 125 C and 1.71 V, and 365.0 ps at slow
transistors and -40 C (open), with no word out of order at any of the five
points and a settle spare of 4.69, 4.46, 5.61, 4.73 and 3.30 ns. The cold
point's short pulses are low pulses 4.4 to 4.5 ns after the steps 59 to 55
and 27 to 23 (365.0 and 366.8 ps), where pi6 takes the code after 7 output
edges (5.98 ns).

The constant-gm bias of section 4 met the following on its way into the
layout.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - With the resistors lying along the compare row, LVS found CKI shorted
       to CKQ and CKIB to CKQB.
     - The compare row grew to 115 um, and the matched clock tracks, sized
       to the widest row, then overlapped in the middle of the phase
       channel.
     - The three poly resistors of the bias stand upright. The compare row
       is 72.8 um and the block 18,165 um2 (18,692 before, revision
       e080da9).
   * - The first drawing with the tails on the loop's own diode swung 262 to
       366 mV at slow, the odd codes 15 to 35 mV below the even ones.
     - The update moves fold0 about 3.5 ns after each code change, and its
       spine ran 2.1 um from the bias spine (4.1 fF). The kick of about 10
       mV took over 3 ns to settle, because the loop's positive feedback
       slows its diode node (the resistor reference settled in about 1 ns),
       and it was still there in the window that bench pi reads.
     - The tails take their gate from a copy of the core's diode branch
       (XMREF, XMPREF and XRREF). The code-to-code steps of the swing are
       then smooth again.

12 Logic flow
==============

The logic runs through the stock OpenROAD flow on sky130hd (flow/flow.py),
repaired at ss_n40C_1v60 and ff_n40C_1v95 and timed after routing at
ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with a 5 % derate. The slowest
library sets the pace: at ss_n40C_1v60 a dfxtp_1 needs 0.36 ns of setup for
a falling input, a mux2 takes 0.74 ns from its select and an or3_1 1.0 ns.

The port budgets come from the neighbouring blocks. The demux outputs change
at least 2.038 ns before an RCLK rise and 1.603 ns after it (bench demux,
schematic, typical and slow), and each side is shrunk by 0.70 ns to the
2.25 ns window that div4 guarantees. ser4's input register takes data that
change up to 26.1 ps after the TCLK edge and needs them held 115.8 ps after
it (bench ser4_timing, schematic, worst of the three corners,
``make ser4-timing``), and each side gets 150 ps more for clock-to-output push-out
and the TCLK wire.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - 22 met3 spacing violations at the die's right edge that detailed
       routing could not clear, each between a pin and VSS.
     - With the default core margin of 1 um the last met4 strap's via stack
       sat within met3 spacing of the pins on the die edge.
     - A core margin of 4 um (CORE_MARGIN).
   * - CODE_DATA and CODE_EDGE missed their 1.6 ns bound by 1.5 ns at
       ss_n40C_1v60.
     - The bound counted from the WCLK port, and the WCLK tree alone takes
       1.4 ns there. The settle time in rx_capture counts from the edge that
       moves the code and its epoch, which share one tree.
     - The bound counts from the registers' clock pins
       (-ignore_clock_latency).
   * - The word register into tx_gearbox's shift registers missed by 0.74 ns
       at ss_n40C_1v60.
     - It was timed as a one-cycle path of 2 ns, and the WCLK tree (1.4 ns,
       three levels over 511 registers) arrives 0.8 ns after the TCLK tree
       (0.6 ns). The shift registers take the word only three TCLK cycles
       after the WCLK edge.
     - A three-cycle path in the constraints, with the hold check on the
       launching edge.
   * - REG_RDATA missed by 1.5 ns with 40 % of the word clock for the
       controller on each side.
     - The read multiplexer decodes REG_ADDR without a register and takes
       about 4 ns at ss_n40C_1v60.
     - A controller budget of 30 % each way, which leaves 6.4 ns.
   * - tx_gearbox's shift registers missed by 0.56 ns at ss_n40C_1v60 after
       routing (the first estimate without placement had missed by 0.29 ns).
     - One load flop drove the selects of 56 multiplexers through two
       buffers (0.53 ns), and the select-to-output arc of mux2 is 0.74 ns.
     - Four copies of the load flop, one for each pair of nibble columns, and
       the word ORed into the shift register: by the time of a load seven
       shifts have filled every nibble above the output with zeros.
       Synthesis merges equal registers, so each copy takes its samples from
       a different pair of samplers.
   * - The toggle that marks the word boundary missed by 0.05 ns into TCLK
       at ss_n40C_1v60, and by 0.3 ns once a complement copy came from a
       set flop (clock-to-output 1.31 ns).
     - The same 0.8 ns between the two trees on a true one-cycle path, with
       the 0.36 ns setup of a falling input.
     - A second toggle, word_toggle_n, follows the first one word late, so
       one of the two rises at every WCLK edge, and the boundary is taken
       from rising samples only. A falling sample may then arrive a cycle
       late (a two-cycle path for falling inputs to the samplers), and the
       rising one meets the shorter setup of a rising input.
   * - tx_oe and tx_dqs_oe missed by 0.29 ns at ss_n40C_1v60.
     - Each was an OR of three flops, 1.0 ns in or3_1.
     - The enables of the last two cycles are held in one register, so each
       output enable is an OR of two flops.

The reworked tx_gearbox keeps its outputs cycle for cycle. The unit test
tests/test_tx_gearbox.py runs it in Icarus beside the previous version
(tests/cases/tx_gearbox_reference.sv) over 5,945 TCLK cycles of random words
and two resets and finds no difference, and the logic bench passed with 0
failures of 19 cases after each change.

13 IBIS model
=============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The I-V sweep of the fast corner took about 5 CPU minutes, against
       under half a minute at typical.
     - At fast every sweep point ends in dynamic gmin stepping, on all
       three die copies and over the whole pin range: Newton does not
       converge at that corner within any iteration limit tried (50 to 500),
       and reltol, vntol, abstol, gmin and rshunt change nothing. The cause
       was not traced further.
     - The sweep runs from -1.15 to 2.15 VDDQ in 0.01 VDDQ steps (331
       points instead of 701), and the writer puts all three columns on the
       typical corner's grid (-1.8 to 3.6 V), which every corner's sweep
       covers. The fast corner's characterisation costs 2.9 CPU minutes.
   * - The model as parsed by pyibis-ami held no V-t tables.
     - The parser of pyibis-ami 10.1.0 skips [Rising Waveform] and [Falling
       Waveform].
     - The I-V tables, C_comp, [Ramp] and the ranges come from the parser,
       and the V-t tables are read from the same text by the project's own
       reader, which refuses a short or garbled row.
   * - ngspice warned of non-increasing PWL time points in the switching
       coefficients, 22 times in the typical run.
     - Float rounding left the last sample of an edge less than a
       femtosecond before the next edge, and both printed as the same
       time.
     - An edge's table is cut 1 fs before the next edge.
   * - The eye measure refused the behavioural deck's record (time not
       strictly increasing).
     - ngspice took 337 steps of under 0.1 ps near one edge at typical, and
       wrdata prints six digits.
     - Both decks are linearized onto the 1 ps step before they are written.
   * - C_comp reads 729 fF at typical and 782 fF at slow (ibis_tables runs,
       schematic), above the 600 fF budget of the pad node.
     - Not a failure of the budget, which holds the read configuration
       with the ODT at its code (row pad_cap). With every ODT leg off the
       switch drains are no longer held at VDDQ, so the pad sees their
       capacitance through the poly legs.
     - None. The model is a write-mode model with the ODT off, and its
       C_comp is the pad node in that state.
   * - The clean-clone run of 4920e5f failed the rebuilt check of
       ibis/duffel_dq.ibs.
     - The IBIS tables carry the four slicer inputs on the pad, and the
       slicer's new INN resistor moved some V-t and ramp entries in their
       fourth digit; the committed file had not been built again.
     - The committed file is the one that run rebuilt (c4a5391), and that
       check passed in the next run.
