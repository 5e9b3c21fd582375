* ============================================================================
* write_slice.spice   DQ and strobe write path of one slice
* ============================================================================
* Upper level: connects the leaf blocks and carries the wire estimates of the
* nets between them. It is included by the decks and never listed as a cell.
* DQ_IN, DQS_IN and DQSB_IN are the pads' outputs to the read slicers and the
* strobe receiver, which the bench loads.

.subckt write_slice D0 D1 D2 D3 Q0 Q1 Q2 Q3 QB0 QB1 QB2 QB3 TCLK CKI CKIB CKQ CKQB
+ OE DQS_OE S6 S5 S4 S3 S2 S1 S0 T4 T3 T2 T1 T0
+ PAD DQ_IN DQS_PAD DQS_IN DQSB_PAD DQSB_IN VDDQ VDD VSS

* ----------------------------------------------------------------------------
* Data serialiser and driver, 0 degree clock
* ----------------------------------------------------------------------------
xser     D0 D1 D2 D3 TCLK CKI CKIB serial VDD VSS                 ser4
xdriver  serial OE S6 S5 S4 S3 S2 S1 S0 PAD VDDQ VDD VSS         dq_drv
Cw_serial serial VSS 7.5f  $ wire, about 50 um serialiser to driver

* ----------------------------------------------------------------------------
* Strobe serialisers and drivers, 90 degree clock
* ----------------------------------------------------------------------------
* DQS# has its own serialiser fed the complement nibble, so both lines pass
* the same stages, clocks and loads and their edges stay matched at every
* corner.
xser_dqs     Q0 Q1 Q2 Q3 TCLK CKQ CKQB serial_dqs VDD VSS                  ser4
xser_dqsb    QB0 QB1 QB2 QB3 TCLK CKQ CKQB serial_dqsb VDD VSS             ser4
xdriver_dqs  serial_dqs DQS_OE S6 S5 S4 S3 S2 S1 S0 DQS_PAD VDDQ VDD VSS   dq_drv
xdriver_dqsb serial_dqsb DQS_OE S6 S5 S4 S3 S2 S1 S0 DQSB_PAD VDDQ VDD VSS dq_drv
Cw_serial_dqs  serial_dqs  VSS 7.5f  $ wire, about 50 um serialiser to driver
Cw_serial_dqsb serial_dqsb VSS 7.5f  $ wire, about 50 um serialiser to driver

* ----------------------------------------------------------------------------
* Pads and termination
* ----------------------------------------------------------------------------
* The strobe pads take the DQ pad's ODT code, off in a write.
xpad      PAD      DQ_IN   T4 T3 T2 T1 T0 VDDQ VSS             dq_pad
xpad_dqs  DQS_PAD  DQS_IN  T4 T3 T2 T1 T0 VDDQ VSS             dq_pad
xpad_dqsb DQSB_PAD DQSB_IN T4 T3 T2 T1 T0 VDDQ VSS             dq_pad
Cw_DQ_IN   DQ_IN   VSS 12f   $ wire, about 80 um pad to four slicers
Cw_DQS_IN  DQS_IN  VSS 7.5f  $ wire, about 50 um pad to the strobe receiver
Cw_DQSB_IN DQSB_IN VSS 7.5f  $ wire, about 50 um pad to the strobe receiver

* ----------------------------------------------------------------------------
* Routes from the logic and the clock spine
* ----------------------------------------------------------------------------
Cw_D0     D0     VSS 15f   $ wire, about 100 um
Cw_D1     D1     VSS 15f   $ wire, about 100 um
Cw_D2     D2     VSS 15f   $ wire, about 100 um
Cw_D3     D3     VSS 15f   $ wire, about 100 um
Cw_Q0     Q0     VSS 15f   $ wire, about 100 um
Cw_Q1     Q1     VSS 15f   $ wire, about 100 um
Cw_Q2     Q2     VSS 15f   $ wire, about 100 um
Cw_Q3     Q3     VSS 15f   $ wire, about 100 um
Cw_QB0    QB0    VSS 15f   $ wire, about 100 um
Cw_QB1    QB1    VSS 15f   $ wire, about 100 um
Cw_QB2    QB2    VSS 15f   $ wire, about 100 um
Cw_QB3    QB3    VSS 15f   $ wire, about 100 um
Cw_TCLK   TCLK   VSS 30f   $ wire, about 200 um along three serialisers
Cw_CKI    CKI    VSS 15f   $ wire, about 100 um
Cw_CKIB   CKIB   VSS 15f   $ wire, about 100 um
Cw_CKQ    CKQ    VSS 22.5f $ wire, about 150 um to two serialisers
Cw_CKQB   CKQB   VSS 22.5f $ wire, about 150 um to two serialisers

* enables, OE and DQS_OE switching with the bursts
Cw_OE     OE     VSS 15f   $ wire, about 100 um
Cw_DQS_OE DQS_OE VSS 22.5f $ wire, about 150 um to two drivers

* static codes
Cw_T4     T4     VSS 30f   $ wire, about 200 um to three pads
Cw_T3     T3     VSS 30f   $ wire, about 200 um to three pads
Cw_T2     T2     VSS 30f   $ wire, about 200 um to three pads
Cw_T1     T1     VSS 30f   $ wire, about 200 um to three pads
Cw_T0     T0     VSS 30f   $ wire, about 200 um to three pads
Cw_S6     S6     VSS 30f   $ wire, about 200 um to three drivers
Cw_S5     S5     VSS 30f   $ wire, about 200 um to three drivers
Cw_S4     S4     VSS 30f   $ wire, about 200 um to three drivers
Cw_S3     S3     VSS 30f   $ wire, about 200 um to three drivers
Cw_S2     S2     VSS 30f   $ wire, about 200 um to three drivers
Cw_S1     S1     VSS 30f   $ wire, about 200 um to three drivers
Cw_S0     S0     VSS 30f   $ wire, about 200 um to three drivers

.ends write_slice
