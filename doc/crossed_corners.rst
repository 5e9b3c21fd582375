.. ============================================================================
.. crossed_corners.rst   crossed supply, temperature and passive cases
.. ============================================================================

=================================
duffel-phase crossed corners
=================================

1 Scope
=======

The three locked corners put the transistors, the supplies, the temperature
and the passives at matching extremes. The specification's ranges (VDD and
VDDQ each at 1.8 V ±5 %, −40 to 125 °C) also allow crossed cases. These
cases are run outside CI, once, on the shortest bench of each block, and a
case that breaks a block is written down here with what was seen. The
results below are those runs, on the revisions named in each section.

Cases A (slow transistors at -40 C) and B at 1.71 V VDD (fast transistors
at 125 C) now also run in CI as named copies of the function rows of the
benches pad, slicer, strobe, pi, codestep and demux (rows ending in
``_cold`` and ``_hot`` in signoff/duffel.toml), and their figures at the
current revision are those of the clean-clone run in the README. Since the
runs below, the demux's LD path and the ODT switches were mended for these
two cases (doc/design_notes.rst, sections 2 and 5), pi6's local clock was
rebuilt for case A and the logic now steps the code by at most four codes
(sections 8 and 11), so the codestep figures of section 4.3 belong to the
earlier pi6 and the earlier 8-code steps.

Sections 4 and 5 cover the benches ``slicer``, ``demux``, ``codestep`` and
``pi``, and the bench part ``channel``. The benches ``pad``, ``write`` and
``strobe`` were run at the crossed cases after their blocks were reworked,
and are given in section 7. Section 6 gives the repair of case A.

2 Cases
=======

Cases A, B and D move one quantity of a locked corner with ``--at``. Case C
uses the configuration ``crossed/duffel_crossed.toml``, which includes the
slice's configuration and adds two corners with the passives at the extreme
opposite the transistors.

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 10 12 14 30

   * - Case
     - Process
     - VDD (V)
     - VDDQ (V)
     - Temperature (°C)
     - Resistors, capacitors
     - Options
   * - A
     - ss
     - 1.71
     - 1.71
     - −40
     - high
     - ``--corner slow --at temp=-40``
   * - B
     - ff
     - 1.71
     - 1.71
     - 125
     - low
     - ``--corner fast --at temp=125 --at vdd=1.71 --at vddq=1.71``
   * - C low
     - ss
     - 1.71
     - 1.71
     - 125
     - low
     - ``--corner slow_passives_low``
   * - C high
     - ff
     - 1.89
     - 1.89
     - −40
     - high
     - ``--corner fast_passives_high``
   * - D slow
     - ss
     - 1.71
     - 1.89
     - 125
     - high
     - ``--corner slow --at vddq=1.89``
   * - D fast
     - ff
     - 1.89
     - 1.71
     - −40
     - low
     - ``--corner fast --at vddq=1.71``

Of these benches, only ``slicer`` reads VDDQ (its input common mode is 0.7
VDDQ). The benches ``pi``, ``codestep`` and ``demux`` do not use it, so
their D runs simulate the same decks as the locked slow and fast corners and
serve as the comparison for cases A and B. The channel is built of plain R,
L and C elements that the kit's corners do not reach, and it is run at C
only.

3 Running the set
=================

Each run has its own folder, ``build/crossed/BENCH_CASE``, and uses one
core. The make target ``crossed`` runs the whole set, and
``crossed-BENCH_CASE`` runs one case, for example ``make crossed-pi_A``.
``make -k -j 2 crossed`` keeps two runs going and goes on past a case that
fails. The set took about two hours of wall time with two runs at a time.

CPU time is the user and system time of the run and its ngspice processes.
The ``slicer`` runs include the 50 mismatch samples of the row
``slicer_offset``, whose figure is the mean's magnitude plus three standard
deviations. All figures are on the schematics. In the figure tables a missed
row is marked, and *failed* means that the bench stopped with an error and
printed no figure for the row.

4 Results
=========

4.1 Slicer
----------

The bench slicer holds the slicer as read_slice connects it (pad, driver
and channel impedance on INP, VREF on INN, clock from clk_buf under the
slice's clock loads). Its six cases were run again at revision a7a5c7d,
five at once beside other runs, and case A once more after the post script
learned to leave out a trial that sits undecided on a trip. CPU time is
taken from the file times of each case's run folders.

.. list-table:: Runs of the bench slicer
   :header-rows: 1
   :widths: 10 70 10 10

   * - Case
     - Command
     - CPU (s)
     - Outcome
   * - A
     - ``signoff sim signoff/duffel.toml slicer --corner slow --at temp=-40 -j 1 --out build/crossed/slicer_A``
     - 1939
     - met
   * - B
     - ``signoff sim signoff/duffel.toml slicer --corner fast --at temp=125 --at vdd=1.71 --at vddq=1.71 -j 1 --out build/crossed/slicer_B``
     - 1855
     - met
   * - C low
     - ``signoff sim crossed/duffel_crossed.toml slicer --corner slow_passives_low -j 1 --out build/crossed/slicer_C_low``
     - 1924
     - met
   * - C high
     - ``signoff sim crossed/duffel_crossed.toml slicer --corner fast_passives_high -j 1 --out build/crossed/slicer_C_high``
     - 2566
     - met
   * - D slow
     - ``signoff sim signoff/duffel.toml slicer --corner slow --at vddq=1.89 -j 1 --out build/crossed/slicer_D_slow``
     - 1865
     - met
   * - D fast
     - ``signoff sim signoff/duffel.toml slicer --corner fast --at vddq=1.71 -j 1 --out build/crossed/slicer_D_fast``
     - 2550
     - met

.. list-table:: Figures of the bench slicer against the rows
   :header-rows: 1
   :widths: 22 18 10 10 10 10 10 10

   * - Row
     - Limit
     - A
     - B
     - C low
     - C high
     - D slow
     - D fast
   * - slicer_resolve
     - at most 300 ps
     - 199.0
     - 165.7
     - 206.5
     - 151.6
     - 213.1
     - 132.7
   * - slicer_offset
     - at least -40, at most 40 mV
     - -22.62
     - 26.55
     - 25.34
     - -27.75
     - 27.90
     - -23.26
   * - slicer_valid
     - at most 300 ps
     - 199.0
     - 165.7
     - 206.5
     - 151.6
     - 213.1
     - 132.7
   * - slicer_hold
     - at least 50 ps
     - 148.1
     - 114.8
     - 152.7
     - 83.93
     - 153.4
     - 85.30
   * - slicer_input
     - at most 15 fF
     - 13.35
     - 13.50
     - 13.18
     - 13.81
     - 13.26
     - 13.82

Every row was met. The offset figure carries the sign of the mean. At
case A, four of the 50 samples left one servo trial undecided 950 ps after
its clock edge (Q and QB between 0.05 and 1.43 V); the slicer at slow
transistors and −40 °C settles slowly from an input on its trip. Those
trials are left out of the trips, and the other trips of each sample give
its offset. At D slow one sample did not resolve the resolution pattern of
±20 mV about its mean trip, so it gave no resolution figure; its offset
counts.

4.2 Demultiplexer and clock buffer
----------------------------------

.. list-table:: Runs of the bench demux
   :header-rows: 1
   :widths: 10 70 10 10

   * - Case
     - Command
     - CPU (s)
     - Outcome
   * - A
     - ``signoff sim signoff/duffel.toml demux --corner slow --at temp=-40 -j 1 --out build/crossed/demux_A``
     - 369
     - failed
   * - B
     - ``signoff sim signoff/duffel.toml demux --corner fast --at temp=125 --at vdd=1.71 --at vddq=1.71 -j 1 --out build/crossed/demux_B``
     - 751
     - met
   * - C low
     - ``signoff sim crossed/duffel_crossed.toml demux --corner slow_passives_low -j 1 --out build/crossed/demux_C_low``
     - 553
     - met
   * - C high
     - ``signoff sim crossed/duffel_crossed.toml demux --corner fast_passives_high -j 1 --out build/crossed/demux_C_high``
     - 810
     - met
   * - D slow
     - ``signoff sim signoff/duffel.toml demux --corner slow --at vddq=1.89 -j 1 --out build/crossed/demux_D_slow``
     - 434
     - met
   * - D fast
     - ``signoff sim signoff/duffel.toml demux --corner fast --at vddq=1.71 -j 1 --out build/crossed/demux_D_fast``
     - 736
     - met

.. list-table:: Figures of the bench demux against the rows
   :header-rows: 1
   :widths: 22 18 10 10 10 10 10 10

   * - Row
     - Limit
     - A
     - B
     - C low
     - C high
     - D slow
     - D fast
   * - demux_bits
     - at most 0
     - failed
     - 0
     - 0
     - 0
     - 0
     - 0
   * - demux_checked
     - at least 384
     - failed
     - 432
     - 384
     - 384
     - 384
     - 384
   * - demux_window
     - at least 2.25 ns
     - failed
     - 3.65
     - 3.648
     - 3.665
     - 3.647
     - 3.665
   * - demux_ld_setup
     - at least 150 ps
     - failed
     - 419.5
     - 269.7
     - 419.2
     - 206.6
     - 463.1
   * - demux_ld_hold
     - at least 150 ps
     - failed
     - 224.6
     - 371.4
     - 224
     - 420.7
     - 192
   * - clkbuf_duty
     - at most 3 %
     - failed
     - 0.67
     - 2.05
     - 0.55
     - 2.1
     - 0.55
   * - clkbuf_supply
     - at most 1.2 mA
     - failed
     - 0.409
     - 0.342
     - 0.389
     - 0.342
     - 0.39

Case A failed. The bench stopped in its first edge-phase run with "RCLK edge
without its data CK launch edge", and printed no figure. In that run's
waveform (``build/crossed/demux_A/spec/demux/slow_temp_-40.0``), clk_buf
driven by the bench's 300 mV sine in place of the interpolator gives its
first data CK rising edge at 10.73 ns, so the first RCLK edge after the 12
ns settling time, at 13.29 ns, follows only three data CK edges, and the
bench's word check needs ten. After it starts, every one of the four clock
outputs is high for about 56 % of the period, a duty error of about 6 %
against the row ``clkbuf_duty`` limit of 3 %. These two observations are
read from the waveform and are not the bench's figures. The same bench at
the locked slow corner (D slow) met every row, with a duty error of 2.1 %.

4.3 Code steps
--------------

.. list-table:: Runs of the bench codestep
   :header-rows: 1
   :widths: 10 70 10 10

   * - Case
     - Command
     - CPU (s)
     - Outcome
   * - A
     - ``signoff sim signoff/duffel.toml codestep --corner slow --at temp=-40 -j 1 --out build/crossed/codestep_A``
     - 528
     - missed
   * - B
     - ``signoff sim signoff/duffel.toml codestep --corner fast --at temp=125 --at vdd=1.71 --at vddq=1.71 -j 1 --out build/crossed/codestep_B``
     - 506
     - met
   * - C low
     - ``signoff sim crossed/duffel_crossed.toml codestep --corner slow_passives_low -j 1 --out build/crossed/codestep_C_low``
     - 556
     - met
   * - C high
     - ``signoff sim crossed/duffel_crossed.toml codestep --corner fast_passives_high -j 1 --out build/crossed/codestep_C_high``
     - 701
     - met
   * - D slow
     - ``signoff sim signoff/duffel.toml codestep --corner slow --at vddq=1.89 -j 1 --out build/crossed/codestep_D_slow``
     - 394
     - met
   * - D fast
     - ``signoff sim signoff/duffel.toml codestep --corner fast --at vddq=1.71 -j 1 --out build/crossed/codestep_D_fast``
     - 504
     - met

.. list-table:: Figures of the bench codestep against the rows
   :header-rows: 1
   :widths: 22 18 10 10 10 10 10 10

   * - Row
     - Limit
     - A
     - B
     - C low
     - C high
     - D slow
     - D fast
   * - codestep_pulse
     - at least 375 ps
     - **339.8 missed**
     - 399.8
     - 399
     - 410.3
     - 398.1
     - 408.3
   * - codestep_order
     - at most 0
     - **10 missed**
     - 0
     - 0
     - 0
     - 0
     - 0

Case A missed both rows. The shortest CK pulse was 339.8 ps at 75.29 ns,
against at least 375 ps, and 10 of 54 words broke their bit order. The
locked slow corner (D slow) met both rows. In the waveform
(``build/crossed/codestep_A/spec/codestep/slow_temp_-40.0``), CK is high for
a median of 555 ps of each period, against 523 ps at D slow, which is the
clock buffer's duty error seen at case A in the ``demux`` bench. After code
changes CK also shows 22 pulses longer than 620 ps, up to 1.46 ns, where D
slow shows 10, none longer than 667 ps. The shortest pulse, a low of 339.8
ps at 75.29 ns, lies between high pulses of 655 and 1145 ps, 4.9 ns after
the step from code 31 to 32. The broken words come in pairs, at 37.4 and
41.4 ns, 78.7 and 86.6 ns, 187.9 and 192.8 ns, 214.3 and 222.3 ns, and 235.1
and 240.0 ns, each after a code change. These values are read from the
waveforms and are not the bench's figures.

4.4 Interpolator
----------------

.. list-table:: Runs of the bench pi
   :header-rows: 1
   :widths: 10 70 10 10

   * - Case
     - Command
     - CPU (s)
     - Outcome
   * - A
     - ``signoff sim signoff/duffel.toml pi --corner slow --at temp=-40 -j 1 --out build/crossed/pi_A``
     - 329
     - failed
   * - B
     - ``signoff sim signoff/duffel.toml pi --corner fast --at temp=125 --at vdd=1.71 --at vddq=1.71 -j 1 --out build/crossed/pi_B``
     - 359
     - met
   * - C low
     - ``signoff sim crossed/duffel_crossed.toml pi --corner slow_passives_low -j 1 --out build/crossed/pi_C_low``
     - 329
     - met
   * - C high
     - ``signoff sim crossed/duffel_crossed.toml pi --corner fast_passives_high -j 1 --out build/crossed/pi_C_high``
     - 406
     - met
   * - D slow
     - ``signoff sim signoff/duffel.toml pi --corner slow --at vddq=1.89 -j 1 --out build/crossed/pi_D_slow``
     - 333
     - met
   * - D fast
     - ``signoff sim signoff/duffel.toml pi --corner fast --at vddq=1.71 -j 1 --out build/crossed/pi_D_fast``
     - 311
     - met

.. list-table:: Figures of the bench pi against the rows
   :header-rows: 1
   :widths: 22 18 10 10 10 10 10 10

   * - Row
     - Limit
     - A
     - B
     - C low
     - C high
     - D slow
     - D fast
   * - pi_codes
     - at least 64, at most 64
     - failed
     - 64
     - 64
     - 64
     - 64
     - 64
   * - pi_monotonic
     - at most 0
     - failed
     - 0
     - 0
     - 0
     - 0
     - 0
   * - pi_inl
     - at most 3 LSB
     - failed
     - 0.82
     - 0.8406
     - 0.8957
     - 0.789
     - 1.149
   * - pi_spacing
     - at most 47 ps
     - failed
     - 2.086
     - 2.476
     - 2.814
     - 2.537
     - 2.338
   * - pi_spacing_tight
     - at most 15 ps
     - failed
     - 2.086
     - 2.476
     - 2.814
     - 2.537
     - 2.338
   * - pi_supply
     - at most 1.5 mA
     - failed
     - 1.044
     - 1
     - 1.052
     - 0.8666
     - 1.245
   * - pi_swing_low
     - at least 250 mV
     - failed
     - 270.4
     - 255.5
     - 413
     - 260.9
     - 419.1
   * - pi_swing_high
     - at most 500 mV
     - failed
     - 345.6
     - 332
     - 496
     - 337
     - 482.4
   * - pi_common_mode
     - at least 150 mV
     - failed
     - 191.1
     - 186.3
     - 230.2
     - 195.7
     - 227.9
   * - pi_common_mode_high
     - at most 450 mV
     - failed
     - 206.2
     - 200.6
     - 260.4
     - 213.6
     - 249.5

Case A failed. The bench stopped with "no output crossing in window
1.845e+05 to 1.86e+05", the read window of code 29. In the waveform
(``build/crossed/pi_A/spec/pi/slow_temp_-40.0``), when the code changes from
28 to 29 at 180 ns, the differential output of pi6 stays high for 1.06 ns,
runs about half a period late for two cycles, makes an 80 ps runt low at
182.60 ns, and then settles. The CK output of clk_buf follows with uneven
edges at 181.76, 183.00 and 184.38 ns and has no rising edge from 184.38 to
186.36 ns. The same code sweep at the locked slow corner (D slow) met every
row. The swing rows hold with the least margin at C. At C low the smallest
swing, 255.5 mV, is 5.5 mV above its limit, and at C high the largest swing,
496 mV, is 4 mV below its limit.

4.5 Channel
-----------

.. list-table:: Runs of the bench channel
   :header-rows: 1
   :widths: 10 70 10 10

   * - Case
     - Command
     - CPU (s)
     - Outcome
   * - C low
     - ``signoff sim crossed/duffel_crossed.toml channel --corner slow_passives_low -j 1 --out build/crossed/channel_C_low``
     - 3
     - met
   * - C high
     - ``signoff sim crossed/duffel_crossed.toml channel --corner fast_passives_high -j 1 --out build/crossed/channel_C_high``
     - 4
     - met

.. list-table:: Figures of the bench channel against the rows
   :header-rows: 1
   :widths: 22 18 30 30

   * - Row
     - Limit
     - C low
     - C high
   * - channel_loss
     - at least 4.95, at most 5.05 dB
     - 4.9999
     - 4.9999
   * - channel_pulse_check
     - at most 1 %
     - 0.0147
     - 0.0147

The channel gave the same figures at both C corners, since its elements are
plain R, L and C that the kit's resistor and capacitor corners do not move.

5 Blocks broken by a crossed case
=================================

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 36

   * - Block
     - Case
     - What was seen
     - Run folder
   * - pi6
     - A
     - The output goes wrong for about 2.5 ns after the one-code step from
       28 to 29, and the code sweep stops without a phase at code 29.
     - ``build/crossed/pi_A``
   * - clk_buf
     - A
     - Duty error of about 6 % on all four outputs (limit 3 %), a start-up
       of 10.7 ns from a 300 mV sine, and the ``codestep`` rows missed.
     - ``build/crossed/demux_A``, ``build/crossed/codestep_A``
   * - sa_slicer
     - D slow
     - An offset trial within 0.2 mV of the trip point left undecided, so
       the row ``slicer_offset`` has no figure.
     - ``build/crossed/slicer_D_slow``

No block broke at B or C. Every run of the set was made.

6 Repair of case A
==================

pi6's local clock inverter and driver were doubled, and clk_buf's first
stage and its replica moved to low-Vt devices (design notes, section 10).
The benches below were then run once more at case A and at the locked
corners, on a copy of the repaired tree, with the same commands as in
section 3 (``-j 1``). The lane, the model and the crossed cases B, C and D
were not run again outside CI.

.. list-table::
   :header-rows: 1
   :widths: 14 14 44 28

   * - Bench
     - Case
     - Figures
     - Result
   * - pi
     - A
     - 64 codes, no backward step, INL 0.92 LSB, spacing error 2.4 ps,
       0.87 mA, swing 323 to 392 mV
     - every row met
   * - pi
     - typical, slow, fast
     - INL 1.02, 0.87 and 1.33 LSB, supply 1.06, 0.90 and 1.27 mA
     - every row met
   * - codestep
     - A
     - shortest CK pulse 382.8 ps, no order error
     - both rows met
   * - codestep
     - slow, fast
     - 410.5 and 407.1 ps, no order error
     - both rows met
   * - demux
     - A
     - 14 bit errors of 432, all with the edge phase 47 ps early, LD setup
       150.1 ps, duty error 1.75 %, window 3.69 ns
     - demux_bits missed; listed on signoff/pending
   * - demux
     - typical, slow, fast
     - no bit error, LD setup 353, 207 and 463 ps, duty error 0.65, 2.15
       and 0.55 %
     - every row met

At case A the demux errors sit in the edge-CKB copy of the 0 degree stream,
where LD arrives only 150 ps before its sampling edge. The div4-to-demux4
load path is not mended yet.

7 Pad, write and strobe benches
===============================

The pad, write and strobe benches were run at the crossed cases after the
termination and strobe repairs, each once with ``signoff sim
signoff/duffel.toml BENCH`` and the options below (``--out`` folders under
build/). Case B of the pad and write benches was run at 125 C alone, at
125 C with VDD at 1.71 V, and with both supplies at 1.71 V. The strobe
bench's case B set VDD to 1.71 V and left VDDQ at 1.89 V. Case C was not
run for these benches.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Case
     - pad (ODT code, ODT range, pad node, driver code and pull-up /
       pull-down, Hi-Z leakage)
     - write (errors, eye height and width)
   * - A: ``--corner slow --at temp=-40``
     - 4, 64.8 to 65.7 ohm, 577 fF, 6: 45.4 / 39.4 ohm; every row met
     - 0 errors, 580 mV, 0.852 UI
   * - B: ``--corner fast --at temp=125``
     - 4, 57.7 to 58.0 ohm, 517 fF, 6: 38.4 / 38.3 ohm; driver_hiz
       missed at 51.35 uA
     - 0 errors, 670 mV, 0.886 UI
   * - B: ``... --at vdd=1.71``
     - the same; driver_hiz missed at 51.35 uA
     - 0 errors, 664 mV, 0.843 UI
   * - B: ``... --at vdd=1.71 --at vddq=1.71``
     - 4, 58.2 to 58.7 ohm, 526 fF; driver_hiz missed at 35.06 uA
     - 0 errors, 598 mV, 0.894 UI
   * - D: ``--corner slow --at vddq=1.89``
     - 5, 59.4 to 60.7 ohm, 577 fF, 7: 40.8 / 41.4 ohm; every row met
     - 0 errors, 626 mV, 0.816 UI
   * - D: ``--corner fast --at vddq=1.71``
     - 3, 61.8 to 62.3 ohm, 534 fF, 5: 43.3 / 37.3 ohm; every row met
     - 0 errors, 606 mV, 0.874 UI

The driver's Hi-Z leakage at fast and 125 C is subthreshold leakage of its
350 um of pull-up PMOS (51 uA at a 0 V pad, 0.9 uA at 1.79 V), and the ODT
legs all off leaked 64 uA there in this run. The ODT switches have since
been made high-Vt (odt_hiz, 0.058 uA there); the driver's leakage stays on
signoff/pending as driver_hiz_hot.

The strobe bench met every row in each case it ran, as the following table
gives.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 14 14

   * - Case
     - open delay
     - offset
     - low time
     - DQS-alone glitch
     - false opens
   * - A: ``--corner slow --at temp=-40``
     - 393.4 ps
     - 49.96 mV
     - 592 ps
     - 564 ps
     - 0
   * - B: ``--corner fast --at temp=125 --at vdd=1.71``
     - 360.5 ps
     - 69.61 mV
     - 559 ps
     - 522 ps
     - 0
   * - D: ``--corner slow --at vddq=1.89``
     - 454.2 ps
     - 61.21 mV
     - 673 ps
     - 648 ps
     - 0
   * - D: ``--corner fast --at vddq=1.71``
     - 260.0 ps
     - 52.57 mV
     - 499 ps
     - 462 ps
     - 0
