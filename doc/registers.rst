.. ============================================================================
.. registers.rst   register map and sequencer codes of duffel_logic
.. ============================================================================

===============================
duffel-phase logic registers
===============================

1 Register port
===============

The logic holds sixteen 16-bit registers on a port clocked by WCLK. A write
takes effect at the WCLK edge that samples REG_WE high, and REG_RDATA is a
combinational read of the register addressed by REG_ADDR. The following
table lists the ports of duffel_logic.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 68

   * - Port
     - Dir
     - Width
     - Function
   * - WCLK
     - in
     - 1
     - 62.5 MHz word clock, clocks the sequencer, search, loop and registers
   * - TCLK
     - in
     - 1
     - 500 MHz transmit clock, aligned with WCLK
   * - RST_N
     - in
     - 1
     - asynchronous reset, low active, released in each clock domain
   * - RCLK
     - in
     - 1
     - 250 MHz demux clock, captures RX_DATA and RX_EDGE
   * - RX_DATA
     - in
     - 8
     - data samples, bit 0 oldest
   * - RX_EDGE
     - in
     - 8
     - edge samples, bit k lies between RX_DATA[k-1] and RX_DATA[k]
   * - GATE_OPEN
     - in
     - 1
     - strobe gate output, asynchronous
   * - CODE_DATA
     - out
     - 6
     - applied code of the data interpolator
   * - CODE_EDGE
     - out
     - 6
     - CODE_DATA + 16 modulo 64
   * - GATE_EN
     - out
     - 1
     - arms the strobe gate
   * - TX_DATA
     - out
     - 4
     - write nibble, bit 0 leaves first
   * - TX_DQS
     - out
     - 4
     - strobe nibble
   * - TX_DQS_B
     - out
     - 4
     - complement strobe nibble for DQS#, from its own register
   * - TX_OE, TX_DQS_OE
     - out
     - 1, 1
     - driver enables of DQ and of DQS and DQS#
   * - DRV_CODE
     - out
     - 7
     - driver segment enables (register DRIVE)
   * - ODT_CODE
     - out
     - 5
     - termination leg enables T4 to T0 (register DRIVE)
   * - REG_WE, REG_ADDR, REG_WDATA
     - in
     - 1, 4, 16
     - register write port
   * - REG_RDATA
     - out
     - 16
     - register read data

2 Register map
==============

The following table gives every register. Bits not listed read as zero and
ignore writes. Pulse bits (P) act once at the write and read as zero. Every
write to CTRL also writes its RW bits, so a write that starts a burst must
repeat READ_EN. RO registers ignore writes, except that a write to ERRORS
clears it.

.. list-table::
   :header-rows: 1
   :widths: 7 12 9 16 6 9 41

   * - Addr
     - Register
     - Bits
     - Field
     - Type
     - Reset
     - Function
   * - 0x0
     - CTRL
     - 0
     - TRAIN
     - P
     - 0
     - training request: drops GATE_EN for two words, then ARM
   * -
     -
     - 1
     - READ_EN
     - RW
     - 0
     - lets the gate arm for reads in ARM, TRACK and HOLD
   * -
     -
     - 2
     - WRITE_START
     - P
     - 0
     - starts a write burst of WRITE_LENGTH words, ignored while a burst or
       its guard is in progress
   * -
     -
     - 3
     - STOP
     - P
     - 0
     - returns the sequencer to IDLE (wins over TRAIN)
   * -
     -
     - 4
     - ERROR_CLEAR
     - P
     - 0
     - clears ERRORS
   * -
     -
     - 6:5
     - WRITE_SOURCE
     - RW
     - 0
     - write data: 0 PRBS-7, 1 PRBS-15, 2 or 3 PATTERN
   * -
     -
     - 7
     - CHECK_ORDER
     - RW
     - 0
     - checker in TRACK: 0 PRBS-7, 1 PRBS-15 (CHECK always uses PRBS-7)
   * - 0x1
     - WRITE
     - 7:0
     - WRITE_LENGTH
     - RW
     - 16
     - burst length in words (0 sends nothing)
   * -
     -
     - 11:8
     - WRITE_GUARD
     - RW
     - 4
     - words GATE_EN stays low after the strobe postamble
   * - 0x2
     - PATTERN
     - 15:0
     - PATTERN
     - RW
     - 0x00FF
     - write pattern, sent twice per word, bit 0 first
   * - 0x3
     - START
     - 5:0
     - START_CODE
     - RW
     - 0
     - code applied while IDLE
   * - 0x4
     - LOOP
     - 3:0
     - KP_SHIFT
     - RW
     - 9
     - proportional step of 2^KP_SHIFT / 1024 codes per update
   * -
     -
     - 7:4
     - KI_SHIFT
     - RW
     - 2
     - integral step of 2^KI_SHIFT / 1024 codes per update
   * -
     -
     - 15:8
     - DECIMATION
     - RW
     - 8
     - words per loop update (0 acts as 1)
   * - 0x5
     - SEARCH
     - 1:0
     - VOTE_WORDS
     - RW
     - 0
     - words summed per search step, minus one
   * - 0x6
     - DRIVE
     - 6:0
     - DRV_CODE
     - RW
     - 0x3F
     - driver segments, six of seven on
   * -
     -
     - 12:8
     - ODT_CODE
     - RW
     - 0x0F
     - termination legs, four of five on
   * - 0x7
     - GATE
     - 15:0
     - GATE_TIMEOUT
     - RW
     - 256
     - armed words before FAIL with no opening (0 waits forever)
   * - 0x8
     - STATUS
     - 2:0
     - STATE
     - RO
     - 0
     - sequencer state (section 3)
   * -
     -
     - 3
     - LOCKED
     - RO
     - 0
     - lock declared, cleared by TRAIN and STOP
   * -
     -
     - 4
     - FAIL
     - RO
     - 0
     - state is FAIL
   * -
     -
     - 6:5
     - FAIL_CAUSE
     - RO
     - 0
     - cause of the last FAIL (section 3)
   * -
     -
     - 7
     - TIMEOUT
     - RO
     - 0
     - the last FAIL was a gate or lock time-out
   * -
     -
     - 8
     - GATE_EN
     - RO
     - 0
     - the GATE_EN output
   * -
     -
     - 9
     - GATE_OPEN
     - RO
     - 0
     - synchronised GATE_OPEN
   * -
     -
     - 10
     - WRITE_BUSY
     - RO
     - 0
     - a write burst or its guard is in progress
   * - 0x9
     - CODE
     - 5:0
     - CODE
     - RO
     - 0
     - applied code (CODE_DATA)
   * -
     -
     - 13:8
     - RESULT
     - RO
     - 0
     - code at the end of the last search
   * - 0xA
     - ERRORS
     - 15:0
     - ERRORS
     - RO
     - 0
     - words with a checker error in TRACK, saturating, cleared by TRAIN and
       STOP
   * - 0xB
     - LOCK_TIME
     - 7:0
     - LOCK_TIME
     - RO
     - 0
     - word clocks from gate opening to lock (section 3), cleared by TRAIN
       and STOP
   * - 0xC
     - ACCUM
     - 15:0
     - ACCUM
     - RO
     - 0
     - loop accumulator, code in bits 15:10
   * - 0xD
     - INTEGRAL
     - 15:0
     - INTEGRAL
     - RO
     - 0
     - integral register, two's complement, 1/1024 code units

3 Sequencer
===========

A training request arms the gate in ARM and moves the code to the first
trial (bit 4 set, bit 5 kept). An accepted gate opening starts SEARCH, which
resolves code bits 4 to 0 in five steps. CHECK then waits for four
consecutive error-free PRBS-7 words with the code within 2 of the result and
declares lock, and the loop tracks in TRACK. TRACK falls to HOLD when GATE_EN
falls or a write starts, and the next accepted opening resumes TRACK at the
held code. A gate opening is accepted only on a rising edge of the
synchronised GATE_OPEN while GATE_EN is high and no write or write guard is
in progress, and every accepted opening flushes the receive FIFO. A write
during ARM, SEARCH or CHECK returns the sequencer to ARM. The following table
gives the state encoding.

.. list-table::
   :header-rows: 1
   :widths: 10 14 76

   * - STATE
     - Name
     - GATE_EN and code
   * - 0
     - IDLE
     - gate low, code moves to START_CODE
   * - 1
     - ARM
     - gate armed while READ_EN is set, code moves to the first trial
   * - 2
     - SEARCH
     - gate armed, one code bit per step
   * - 3
     - CHECK
     - gate armed, code held at the result
   * - 4
     - TRACK
     - gate armed while READ_EN is set, loop filter running
   * - 5
     - HOLD
     - gate armed while READ_EN is set, code and integral frozen
   * - 6
     - FAIL
     - gate low, code held

The following table gives the FAIL causes.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - FAIL_CAUSE
     - Name
     - Condition
   * - 0
     - none
     - no FAIL since reset or the last TRAIN or STOP
   * - 1
     - gate time-out
     - no accepted opening within GATE_TIMEOUT armed words in ARM (words
       with READ_EN clear are not counted)
   * - 2
     - no transitions
     - three words (or vote sums) without an early or late vote in one step
   * - 3
     - lock time-out
     - no lock within 64 word clocks of the gate opening

Every captured word carries the code epoch it was sampled at, and a search
step decides on the first word sampled wholly at its trial code. An RCLK
beat takes a new epoch only if the edge that captures it comes more than
18 ns after the WCLK edge that changed the code (one synchroniser stage on
the falling edge of RCLK and four on the rising edge), and a word takes
the epoch of its first beat. The following table gives the latencies
behind that figure for the idealised parameters of the logic bench and for
the extracted pi6 at slow (bench codestep), with the code lines settled at
pi6 at the WCLK edge.

.. list-table::
   :header-rows: 1
   :widths: 56 22 22

   * - Event after the WCLK edge
     - Idealised (ns)
     - Slow (ns)
   * - pi6 takes the code, first CK rise at the new phase (2 output
       edges idealised, 5 at slow)
     - 2.0
     - 4.9
   * - capture of the beat holding the last sample at the old code
       (8.25 ns of demux and RX_DATA pipeline, RCLK delay, phase step of
       4 codes)
     - 10.6
     - 13.6
   * - earliest capture that takes the new epoch
     - 18.0
     - 18.0
   * - margin
     - 7.4
     - 4.4

The margin covers code lines that settle at pi6 after the epoch register
changes, and slower steps of pi6 than the bench's: over the steps of an
earlier code path the same bench read 5.3 ns and 6 output edges at slow, a
margin of 3.9 ns. The first word of an epoch begins at least 18 ns after
the code change, so it is sampled wholly at the new code at every RCLK
phase, and it reaches the search five word clocks after the code reaches
the trial code. The code stepper moves the code by at most 4 codes a word
and across a quadrant boundary by one code, so the trial after the bit 4
decision is reached one word later, or two when it lies across a boundary
(16 to 8 through 15). The five steps therefore take 26 or 27 word clocks.
The word that decides bit 0 counts as the first CHECK word. A downward step
can move RCLK so that two words reach the FIFO reader in one word clock.
The reader takes one word a clock, so the later steps of that search then
take one word clock more.

LOCK_TIME counts WCLK edges from the first edge that samples GATE_OPEN high
up to and including the edge that declares lock. The first step starts two
edges after that first edge, so a lock takes 32 or 33 word clocks when every
step and CHECK word succeeds at once, and a sequencer that has not declared
lock by the 64th edge goes to FAIL. A training run that should stay in TRACK
after lock sets READ_EN together with TRAIN, because TRACK falls to HOLD when
READ_EN is clear. ARM holds GATE_EN low while READ_EN is clear, so the host
chooses the read whose preamble starts the search. A host that requests
training during a read writes TRAIN with READ_EN still set. It clears
READ_EN so that GATE_EN, which falls one WCLK edge after the write, is low
in the last word of the running burst before its postamble, and it sets
READ_EN again for the next read, whose preamble starts the search. A read
that follows back to back, its preamble in the postamble, needs no such
write.
GATE_EN that rises while a strobe released by the DRAM settles toward
VDDQ opens the gate, so the host sets READ_EN for the next read only once
the last burst's strobe has settled at VDDQ.

4 Data conventions
==================

A word holds 32 bits in serial order, bit 0 first, both on receive (four
RCLK beats of RX_DATA) and on transmit (eight TX_DATA nibbles). PRBS-7
follows b[n] = b[n-6] XOR b[n-7] and PRBS-15 follows b[n] = b[n-14] XOR
b[n-15]. The write generators restart at every burst from the all-ones
register, so a burst starts with the same bits as the bench generators at
their default seeds. The checker is self-synchronising, so it accepts any
word alignment. An early vote (the edge sample equal to the bit before the
transition) moves the code up.

A write burst of L words carries 8L data nibbles, and the first is launched
on TCLK 38 ns after the WCLK edge that samples WRITE_START. The strobe is
driven for one low preamble nibble before them and one low postamble nibble
after, and TX_DQS carries 0101 (bit 0 first is 1) with every data nibble
while TX_DQS_B carries its complement. Both enables start from the low
preamble nibble, so DQ is driven low for that nibble too. Each output
enable rises one TCLK cycle after the launch of the preamble nibble and
falls four cycles after the launch of its last nibble (the last data nibble
for TX_OE, the postamble nibble for TX_DQS_OE), which covers the 4 to
6.5 ns that ser4 takes to put a nibble on the pad. GATE_EN stays low from
the WRITE_START edge until the burst, its postamble and WRITE_GUARD further
words have passed.
