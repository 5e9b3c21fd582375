.. ============================================================================
.. design_review.rst   review findings of the plan and their tests
.. ============================================================================

=====================================
duffel-phase design review findings
=====================================

1 Scope
=======

The plan was checked before design work against the requirements alone,
by working concrete cases through it. Each finding below was shown by a
worked case, and the plan was fixed. A second set of cases (C1 to C5) came
from a later reading of the plan and the specification, and a reading of the
first transistor lane and of the revised plan added D1 to D4 and E1 to E3,
and a review of the drawn lane and the logic added G1 to G10 and H1 to H5,
of which G1, G6 to G10, H4 and H5 are listed here with their tests.
No limit was eased.

2 Findings
==========

The following table lists each finding with its failing case, severity, fix,
the test or run that covers it and its status at this revision.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 20 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A search step decided on vote sums sampled before its own code reached
       the slicers (5 to 8 words of latency against a decision at word 4), so
       a start at code 0 could end at the anti-lock point.
     - fatal
     - The MSB step is dropped (c and c+32 both centre an eye). Every word
       carries the code epoch it was sampled at, and a step ends on the first
       word of its own epoch. Lock is booked at 36 word clocks.
     - Logic bench sweep of the RCLK-to-WCLK phase; lock_time over 200
       starts; fault that decides one word early.
     - See section 3.
   * - R2
     - A search frozen at a wrong code, or ended in FAIL with DQ held high,
       scored as locked, because lock was judged against the final code.
     - serious
     - Lock is judged modulo 32 against the model's eye-centre code, FAIL and
       time-out count as not locked, an empty step repeats (three repeats end
       in FAIL), and lock is declared after four clean PRBS-7 words.
     - Logic bench cases with DQ held high, a closed eye and non-PRBS data;
       a planted 8-code search offset must move model.lock_wclk.
     - See section 3.
   * - R3
     - A binary code carry (31 to 32, 15 to 16) decoded a far code for about
       50 ps, made a runt clock pulse, and div4 (no reset) slipped a whole
       word.
     - serious
     - pi6 takes a code only when two successive edges of its own output
       agree, its decode moves one unit cell for each code step, and the
       stepper moves at most 4 codes a word and across a quadrant boundary
       by one code (8 codes a word until the drawn pi6's runt pulses).
     - Bench ``codestep``: pi6, clk_buf, div4 and demux4 with code lines
       skewed by 90 ps, steps across 15/16, 31/32, 47/48, 63/0 and by the
       stepper's largest step.
     - See section 3.
   * - R4
     - The gearbox flops launch TX data 0.28 to 0.62 ns after TCLK while ser4
       sent D0 in the same half cycle, so the write eye closed to 0.26 UI.
     - fatal
     - ser4 registers its inputs a full TCLK after launch, each 2:1 stage is
       a flop and a half-cycle latch, and the final stage's inputs are
       latched on CK.
     - Bench ``write`` with D0 to D3 launched by clock-to-Q delays of the
       corner, bits checked at the far-end pin.
     - See section 3.
   * - R5
     - The neighbours switched only VDDQ and drew a fixed VDD current, so the
       jitter row would read about 1 ps.
     - serious
     - Each neighbour replays this slice's own VDD current on its own PRBS
       phase, VSS has its own package network, and the bench clocks carry
       1 ps rms of seeded jitter.
     - Lane at slow with neighbours switching and quiet; both figures
       recorded, and they must differ.
     - See section 3.
   * - R6
     - A code stepper on TCLK missed setup by about 1 ns on the slow library.
     - fatal
     - The stepper runs on WCLK; only tx_gearbox stays on TCLK. The flow
       times ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95.
     - flow_setup_slack and flow_hold_slack.
     - See section 3.
   * - R7
     - An I/Q skew that the INL limit allows moves the data-to-edge spacing by
       94 ps, against 31 ps booked, and duty error was not booked.
     - serious
     - pi6 holds the spacing within 250 +- 47 ps; the budget books 47 ps for
       it and 30 ps for duty.
     - Row pi_spacing on the ``pi`` bench; known-answer test of budget.py.
     - See section 3.
   * - R8
     - 200 fF of ESD and four slicers filled the 260 fF pad budget before the
       driver's drain.
     - minor
     - The pad node with driver, ODT and slicers is budgeted at 600 fF.
     - Row pad_cap: .ac of the pad with the driver present (OE low), C from
       Im(Y) at 1 GHz, at every corner.
     - See section 3.
   * - R9
     - The energy table's clock buffer line and total were wrong.
     - minor
     - Table corrected to 33.4 mW (16.7 pJ/bit).
     - read_energy and read_energy_stretch on the lane.
     - See section 3.
   * - R10
     - An undriven strobe (both lines at VDDQ) with a ringing VDDQ could open
       the gate early.
     - serious
     - dqs_rx works up to VDDQ common mode with a designed 50 mV offset
       toward high.
     - Bench ``strobe``: undriven 1 us on a ringing VDDQ, GATE_OPEN must stay
       low, at every corner.
     - See section 3.
   * - R11
     - One LD edge could not catch all four shift registers, so edge bits
       came out a cycle late while data bits stayed right.
     - serious
     - Each demux4 loads on its own clock with LD retimed as an enable, and
       RCLK rises in the common stable window of the 16 outputs.
     - Bench ``demux``: clk_buf, four sa_slicer, div4 and four demux4 with
       data and edge bits checked against a known pattern.
     - See section 3.
   * - C1
     - LD retimed on four clocks 250 ps apart: a corner-dependent launch delay
       of 200 to 450 ps makes the 90 degree stream load one cycle early or
       late, so votes pair edges with the wrong bits while the data-only lane
       passes.
     - serious
     - The 0 and 270 degree streams are captured on edge CKB and the 90 and
       180 degree streams on data CK, so LD, launched on data CK, has 750 ps
       to reach the last demux and the load order is fixed at every corner.
     - Bench ``demux`` at every corner, edge bits checked; the lane's vote
       check at an off-centre code is not built.
     - See section 3.
   * - C2
     - After training, a write or an idle gap moves the code (write data
       votes, integral path), and dropping GATE_EN restarts a search that
       expects PRBS-7, so user data ends in FAIL.
     - serious
     - A HOLD state freezes the code and integral outside read bursts; the
       next gate opening resumes TRACK, and a search runs only on a training
       request.
     - Logic bench case train, write, gap, read.
     - See section 3.
   * - C3
     - No block drives DQS or DQS# in a write, so the DRAM has no strobe.
     - serious
     - dq_drv copies on DQS and DQS#, fed by a strobe serialiser on the 90
       degree clock with preamble and output-enable control.
     - Write bench measuring the strobe position in the DQ eye.
     - See section 3.
   * - C4
     - A data-to-edge spacing of 297 ps, inside the 47 ps budget, leaves the
       data clock 3 codes off the eye centre, outside the +-2 code lock
       window.
     - serious
     - The spacing is held to 250 +- 15 ps at every code as an own row, on
       the schematic now and on the extracted pi6 later.
     - Row pi_spacing_tight on the ``pi`` bench.
     - See section 3.
   * - C5
     - Ties of early and late votes near the eye centre repeat a step, and
       four ties end a good search in FAIL about once in 10,000 steps.
     - moderate
     - Repeat or fail only on a word with no transitions; on a nonzero tie
       keep the bit and continue.
     - Logic bench forced-tie case.
     - See section 3.

   * - D1
     - The transistor lane cost 4.3 to 5.8 CPU seconds a simulated bit
       against 1.5, so the model, the extracted pi6, the flow and IBIS
       could not fit in the planned 30-minute CI run.
     - serious
     - The lane's bench sources are behavioural pwl() tables, which set no
       breakpoints, the operating point skips gmin stepping, and reltol is
       2e-3. The 10 ps step cap that holds the data clock's edges within
       0.6 ps is kept. Twelve attempts are recorded in the design notes;
       the cost fell from 7.4 to 3.5 CPU seconds a bit at typical, and 1.5
       is not reached.
     - The lane prints cpu_seconds_per_bit at every corner; the README
       gives the clean-clone CI time.
     - See section 3.
   * - D2
     - A 225 ps low on DQS alone opened the gate at fast (350 ps at slow),
       because the receiver recovered with only its 50 mV designed offset
       as overdrive.
     - serious
     - dqs_rx gains a degenerated first stage whose capacitor adds
       overdrive on the return, and 100 uA of hysteresis, so a DQS-alone low
       starts a quarter of the way down the edge. dqs_gate's timer is a ramp
       that falls only while DQS is low, sensed near 0.7 V by a ratioed NMOS
       so that its threshold does not follow the PMOS threshold.
     - Row strobe_glitch (at least 400 ps) at every corner, with
       strobe_open_delay and strobe_low_time.
     - See section 3.
   * - D3
     - The single-leg ODT read 50 ohm at fast and 74 ohm at slow, and six
       driver segments 30 to 50 ohm, outside +-15 %.
     - serious
     - dq_pad has five thermometer ODT legs of unequal weight (73, 60 and
       49 ohm with three, four and five on at typical), and the driver's
       segment code is its trim. Each bench finds both codes at its corner
       by a DC search, which stands in for the impedance calibration that
       is not built yet.
     - Rows odt_low, odt_high, driver_pullup and driver_pulldown at every
       corner, with pad_cap.
     - See section 3.
   * - D4
     - The slicer was characterised between equal resistors and the eye was
       measured on the pad against the mean VREF, while in the slice INP
       sees the pad through 30 ohm and INN sees VREF's decoupling.
     - serious
     - The model's block runs measure the slicer's offset, sampling delay
       and aperture with the slice's own pad and VREF networks on INP and
       INN, and the lane and the model take every eye on
       v(dq_in) - v(vref).
     - model_eye_height, model_eye_width and model_margin at every corner.
     - See section 3.
   * - E1
     - The driver enables skip the serialiser's pipeline, so the last bits
       and strobe edges of a burst leave an undriven pad.
     - serious
     - TX_OE and TX_DQS_OE reach the drivers with the data's latency.
     - Write bench with single and back-to-back bursts launched at the
       gearbox's timing.
     - See section 3.
   * - E2
     - A training request followed by the host's write of the pattern lets
       the slice's own write strobe open the gate, and CHECK passes on the
       slice's own PRBS-7 at the write eye's phase.
     - serious
     - GATE_EN stays low from the start of a write until its postamble and
       a round-trip guard are over, and an opening is accepted only with no
       write in flight.
     - Logic bench case train_write_read.
     - See section 3.
   * - E3
     - A gate held open by a write during TRACK, or a training request
       during a read, either resumes on the level of GATE_OPEN or never sees
       a new opening.
     - serious
     - An opening is a synchronised rising edge of GATE_OPEN, GATE_EN drops
       for two words at every training request and stays low through every
       write, and ARM raises GATE_EN only while the host's READ_EN is set,
       so a request during a read waits for the next read.
     - Logic bench cases read_write_read, train_during_read and
       train_during_read_gap.
     - See section 3.
   * - G1
     - Code steps on the drawn pi6 make a 249 ps CK pulse at slow and a
       demux word out of order, so a step during a read could move every
       later word by two bits with nothing to flag it.
     - serious
     - pi6's update path is driven harder so the new code reaches the
       update latch before it opens, and the logic steps the code by at
       most four codes a word, crossing a quadrant boundary by one code.
     - codestep_pulse and codestep_order at the three corners and at both
       crossed points.
     - See section 3.
   * - G6
     - vref_gen put 3 of its 10 decoupling units to VDDQ and 7 to VSS, so
       above about 10 MHz VREF followed 0.3 of VDDQ instead of 0.7.
     - serious
     - 7 units to VDDQ and 3 to VSS, the same area.
     - vref_tone: a 100 mV peak-to-peak, 159 MHz tone on VDDQ,
       \|v(vref) - 0.7 v(vddq)\| peak to peak at most 5 mV.
     - See section 3.
   * - G7
     - clk_buf's first stage was a minimum low-Vt inverter a side, biased
       at a shared replica's trip point, so 50 mismatch samples at the
       smallest pi6 swing (216 mV) gave a duty error of 14.9 % and a CK to
       CKB spacing error of -112.0 ps as \|mean\| + 3 sigma.
     - serious
     - Two AC-coupled inverter stages a side, each biased at its own trip
       point through a poly resistor from its own output, the first stage
       of each side driving the other side's second, at less supply than
       before at all five points.
     - Bench clk_buf: clkbuf_mm_duty, clkbuf_mm_duty_ckb and
       clkbuf_mm_spacing over 50 mismatch samples at typical, and the
       clkbuf_alone rows at the five points.
     - See section 3.
   * - G8
     - The four slicer clocks carried unequal loads, the lane took the 180
       degree slicer's instants from ckd's fall, and the pi bench took the
       data-to-edge spacing from one copy.
     - moderate
     - Every slicer clock carries one slicer, two demux4 clock inputs, one
       div4 clock input and 15 fF of wire, with clock-input dummies where
       the block is absent. The lane writes the four clocks and gives each
       data slicer's margin on its own clock, and the pi bench runs both
       copies under those loads.
     - lane_clock_spacing and the per-slicer margins in the lane;
       pi_spacing, pi_spacing_tight and their crossed copies on bench pi
       with both copies; make pi-mismatch outside CI.
     - See section 3.
   * - G9
     - The demux made 14 bit errors at slow transistors and -40 C, and the
       pad leaked 51 uA through the driver and 64 uA through the ODT legs in
       Hi-Z at fast transistors and 125 C, both outside CI.
     - serious
     - div4's LD edges sharpened and a hold delay on demux4's D; high-Vt
       ODT switches. The driver's leakage is not mended (section 3).
     - Named copies of the short benches' function rows at slow
       transistors -40 C and fast transistors 125 C 1.71 V.
     - See section 3.
   * - G10
     - CI had no room left for the flow, IBIS, the write strobe and the
       crossed points against CI's 120-minute limit.
     - serious
     - The CPU budget of architecture section 8: faults aimed at the
       shortest bench that catches them, the faults on the model at
       lock_time_typical, and the two sign-off configurations run side by
       side.
     - The clean-clone run's wall and CPU minutes, per bench, in the README
       (section 2.1).
     - See section 3.
   * - H4
     - The settle time was sized at the wrong slow point: the extracted
       pi6 had never run at slow transistors and -40 C.
     - serious
     - The codestep bench prints pi6's update latency and the settle
       spare at all five points.
     - codestep_settle_spare and its crossed copies.
     - See section 3.
   * - H5
     - Both temperature ends on every own row would cost 240 to 380 CPU
       minutes.
     - fatal to the CI limit
     - Only the two points that the locked corners lack, as named copies
       of the function rows of pad, slicer, pi, codestep, demux and strobe.
     - The CI run's wall and CPU minutes in the README.
     - See section 3.

3 Status of the tests
=====================

The following table gives, for each finding with a built test, the row that
holds it and its worst figure over the typical, slow and fast corners.
Unless a row names another run, the figures come from ``signoff run
signoff/duffel.toml`` in the clean-clone run of df29c28, on the schematic
netlists of the blocks and the
extracted netlist of pi6 in both copies and, for the lock rows, on the model
with the logic. The C4 row also gives pi6 alone from the bench pi6 of
``signoff run signoff/pi6.toml`` in the same clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 30 32

   * - ID
     - Row
     - Worst figure
     - Status
   * - R3, G1
     - codestep_pulse, codestep_order and their _cold and _hot copies
     - 420.8 ps shortest CK pulse (slow; 429.5 typical, 437.9 fast, 438.1
       at fast transistors 125 C 1.71 V, 448.0 at slow transistors -40 C)
       and no word out of order at any of the five points, on the
       extracted pi6 with its AC-coupled local clock, the self-biased
       clk_buf, the logic's steps of at most 4 codes and a 7 ns code hold
       (bench codestep, clean-clone run of d7b723b)
     - Met at the five points. With the replica-biased clk_buf the cold
       point read 365.0 ps (revision 819d5b4). With steps of eight codes
       the pulse was 345.2 ps at slow and 353.0 at typical, and with steps
       of four alone 290.4 ps at typical.
   * - R4
     - write_prbs, write_bits, write_eye_height, write_eye_width
     - 0 errors in 128 burst bits; 545.5 mV (slow) and 0.868 UI (fast),
       data launched at the routed logic's clock-to-output
       (flow/tx_output_delay.txt)
     - Met at every corner.
   * - R6
     - flow_violations, flow_setup_slack, flow_hold_slack, flow_derate,
       flow_tx_table
     - 0 violations; setup 0.049 ns (ss_n40C_1v60), hold 0.075 ns
       (ff_n40C_1v95), 5 % derate; TX delay table within 14 ps of the
       routed timing
     - Met. tx_gearbox's load strobe was copied four times and its word
       is ORed into the shift registers to meet setup at ss_n40C_1v60.
   * - C3, E1
     - write_strobe_margin, write_strobe_edges, write_strobe_preamble,
       write_first_last, write_driven_lead, write_driven_trail
     - strobe crossings at least 185.5 ps inside either DQ eye edge (slow),
       128 of 128 strobe edges, preamble 2773 ps, no first or last bit
       wrong, DQ driven 2418 ps before and 2765 ps after a burst (slow,
       fast), single-word and back-to-back bursts from tx_gearbox's own
       schedule in Icarus
     - Met at every corner.
   * - R5
     - rclk_jitter (slow, neighbours switching); bench lane_quiet
     - 41.4 ps at slow with the neighbours switching (typical 20.6, fast
       15.9), extracted pi6; 34.0 and 10.3 ps
       switching and quiet in an earlier run at slow on the schematic
     - Met. The quiet-neighbour run is the make target lane-quiet, run once
       at slow before the bench sources and pi6 changed and not repeated;
       it is not in CI because it doubles the lane's cost.
   * - R7
     - pi_spacing (47 ps)
     - 7.2 ps (slow, extracted pi6); budget margin 277.8 ps (slow)
     - Met at every corner. budget.py's known-answer test (an I/Q skew of
       6 LSB gives 93.75 ps) passes, and the own row budget_margin holds
       its margin at 0 ps or more.
   * - R8
     - pad_cap; ibis_c_comp
     - 599.6 fF (slow, five ODT legs on); IBIS C_comp within 0.006 % of a
       fresh .ac of the pad node with the ODT off (794.4 fF at slow)
     - Met at every corner; a planted fault (ESD diodes sized for the
       pair) must fail pad_cap, and does. The IBIS file's C_comp is the
       write configuration (ODT off) and lies above the 600 fF read budget.
   * - R9
     - read_energy, read_energy_stretch
     - 14.6 pJ/bit at typical, extracted pi6
     - Met, the stretch row too.
   * - R10
     - strobe_false_open, strobe_opens, strobe_offset
     - 0 false opens; 56.8 mV designed offset (slow)
     - Met at every corner without mismatch; 8 mismatch samples were run
       with signoff sim after the D2 repair, none opened; the 50-sample run
       is a make target (make strobe-mismatch) and was not run.
   * - R10
     - a strobe released by the DRAM while GATE_EN rises
     - the gate opens as both pads settle toward VDDQ; not held by a CI row
     - Not mended: the host sets READ_EN only after the last strobe has
       settled at VDDQ (logic registers, section 3).
   * - R11, C1
     - demux_bits, demux_ld_setup, demux_ld_hold, demux_window
     - 0 errors in 384 to 432 data and edge bits; LD margin 185.3 ps (fast)
     - Met at every corner, edge phase at 0 and +-47 ps.
   * - C4
     - pi_spacing_tight (15 ps); spacing_error_ps of bench pi6 in
       signoff/pi6.toml on the extracted pi6
     - 7.2 ps at slow in the slice (5.9 typical, 4.5 fast); pi6 alone 7.7 ps
       at slow (7.6 typical, 6.4 fast); all on the extracted pi6
     - Met at every corner on the extracted pi6.
   * - R1
     - lock_time, lock_starts; logic bench rclk_sweep cases; fault
       search_decides_early
     - 45 word clocks worst over 200 starts (typical; slow 44, fast 33),
       median 15 to 19, no failed start, on the extracted pi6's PI table,
       with the code stepped by at most 4 codes and the 18 ns settle time;
       64 sweep runs locked with no word off its epoch
     - Met at every corner. The early-decision fault no longer fails
       lock_time_typical (on signoff/pending); the fault that drops the epoch
       compare fails the logic bench.
   * - R2
     - logic bench cases dq_held_high, closed_eye, pattern_1100,
       prbs15_data; make search-offset
     - each ends in FAIL with its cause; the 8-code search offset leaves
       200 of 200 starts off the eye centre at the end of the run
     - Met. The search-offset run is outside CI (idealised parameters).
   * - C2, C5
     - logic bench cases hold_write_gap_read and forced_tie
     - TRACK resumed at the held code with no search; every tied bit kept
     - Met.
   * - D1
     - lane cpu_seconds_per_bit
     - 2.46, 2.27 and 2.70 CPU seconds a simulated bit (typical, slow,
       fast) with the extracted pi6 in both copies and the vote step;
       whole clean-clone CI run of d7b723b 31.2 minutes and 209 CPU minutes
       on 8 cores
     - Not met against 1.5, after twelve recorded attempts; on
       signoff/pending (lane_cost).
   * - D2
     - strobe_glitch, strobe_open_delay, strobe_low_time
     - 456 ps glitch (fast), 453 ps open delay (slow), 673 ps low time
       (slow)
     - Met at every corner and at the crossed cases of the strobe bench.
   * - D3
     - odt_low, odt_high, driver_pullup, driver_pulldown, pad_cap
     - 59.7 to 62.6 ohm ODT, 36.4 to 42.7 ohm driver, 599.6 fF (slow)
     - Met at every corner at the codes of the DC search.
   * - D4
     - model_eye_height, model_eye_width, model_margin
     - 5.0 %, 3.8 % and 5.6 % worst (fast, fast, slow)
     - Met at every corner, both eyes on v(dq_in) - v(vref).
   * - D4
     - slicer_offset at typical, slow and fast, the slicer in the slice's
       networks
     - 24.3, 24.9 and 28.8 mV (44.4, 39.9 and 57.0 before INN took a 72 ohm
       resistor; signoff sim at a7a5c7d)
     - Met at every corner.
   * - E2, E3
     - logic bench cases train_write_read, read_write_read,
       train_during_read, train_during_read_gap
     - each locks within +-2 codes of the read eye or resumes TRACK as
       required
     - Met.

   * - G6
     - vref_tone and its _cold and _hot copies
     - 0.38 mV peak to peak worst (fast transistors 125 C; 40.2 mV before
       the split), bench pad
     - Met at the five points, with vref_kickback met (2.69 mV worst).
   * - G9
     - the _cold and _hot copies of the function rows of pad, slicer,
       strobe, pi, codestep and demux; odt_hiz; demux_ld_close_setup,
       demux_capture_setup, demux_capture_hold
     - demux 0 of 432 bit errors at both points (14 before), LD 185.6 ps
       before its latch shuts at slow -40 C; ODT legs off 0.058 uA at the
       hot point (64.14 before); driver Hi-Z 51.35 uA there
     - Demux, ODT, slicer, strobe, pi and codestep rows met at both points
       (the codestep pulse at the cold point since clk_buf's mend, 448.0
       ps in the run of d7b723b); driver_hiz at the hot point missed and
       on signoff/pending. pi6 took no code at the cold point until its
       local clock was AC coupled (design notes, section 11).
   * - H4
     - codestep_settle_spare and its _cold and _hot copies
     - 3.11 ns at the cold point (latency 6.13 ns, 7 output edges), 3.71
       ns at slow, 4.59 ns at typical, 5.52 ns at fast, 4.65 ns at the hot
       point, against the logic's 18 ns settle time (bench codestep,
       clean-clone run of d7b723b, with the self-biased clk_buf)
     - Met at the five points. With the 14 ns settle time it read -0.02 ns
       at slow.
   * - G7
     - clkbuf_mm_duty, clkbuf_mm_duty_ckb, clkbuf_mm_spacing (50 mismatch
       samples at typical); clkbuf_alone_duty, clkbuf_alone_spacing,
       clkbuf_alone_supply and their _cold and _hot copies
     - 1.44 % (CKB 1.46 %) duty error and 11.66 ps CK to CKB spacing error
       as \|mean\| + 3 sigma at 205 mV peak to peak a side (14.9 % and
       -112.0 ps with the replica-biased first stage); supply 0.412, 0.381
       and 0.467 mA at typical, slow and fast (bench clk_buf, clean-clone
       run of d7b723b)
     - Met, at less supply than the replica-biased clk_buf at all five
       points.
   * - G8
     - lane_clock_spacing; the lane's margins of the 0 and 180 degree
       slicers on their own clocks; pi_spacing and pi_spacing_tight with
       both pi6 copies under the slice's clock loads
     - 4.5 ps worst spacing of the four slicer clocks from a quarter
       period (typical; 3.0 slow, 1.3 fast); margins 195.0 and 198.4 ps
       (typical), 182.0 and 181.3 ps (slow), 205.8 and 206.1 ps (fast);
       data-to-edge spacing 5.8, 7.2 and 2.2 ps (bench lane and bench pi,
       clean-clone run of d7b723b). 7 mismatch samples of both copies
       (make pi-mismatch, outside CI) read 7.0 to 16.1 ps.
     - Met at every corner in CI. One mismatch sample of 7 exceeds the 15
       ps row outside CI and is on signoff/pending (pi_spacing_mismatch).
   * - G10
     - the clean-clone run's wall and CPU minutes, each bench's minutes
     - 49.4 minutes wall and 335.8 CPU minutes on 8 cores (clean-clone run
       of 4920e5f, with the slicer's 150 samples in the slice's networks;
       31.2 and 209 in that of d7b723b; README, section 2.1)
     - Not met against 40 minutes and 150 CPU minutes on the faster host;
       on signoff/pending (ci_cpu_budget).
   * - H5
     - the crossed copies run at two points only
     - the CI run's wall and CPU minutes (README, section 2.1)
     - Only the two points that the locked corners lack are run.
