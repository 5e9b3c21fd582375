* ============================================================================
* write_slice.spice   DQ write path of one slice
* ============================================================================
* Upper level: connects the leaf blocks and carries the wire estimates of the
* nets between them. It is included by the decks and never listed as a cell.
* DQ_IN is the pad's output to the read slicers, which the bench loads.

.subckt write_slice D0 D1 D2 D3 TCLK CKI CKIB OE S6 S5 S4 S3 S2 S1 S0
+ T4 T3 T2 T1 T0 PAD DQ_IN VDDQ VDD VSS

* ----------------------------------------------------------------------------
* Serialiser and driver
* ----------------------------------------------------------------------------
xser     D0 D1 D2 D3 TCLK CKI CKIB serial VDD VSS                 ser4
xdriver  serial OE S6 S5 S4 S3 S2 S1 S0 PAD VDDQ VDD VSS         dq_drv
Cw_serial serial VSS 7.5f  $ wire, about 50 um serialiser to driver

* ----------------------------------------------------------------------------
* Pad and termination
* ----------------------------------------------------------------------------
xpad     PAD DQ_IN T4 T3 T2 T1 T0 VDDQ VSS                      dq_pad
Cw_DQ_IN  DQ_IN  VSS 12f   $ wire, about 80 um pad to four slicers

* ----------------------------------------------------------------------------
* Routes from the logic and the clock spine
* ----------------------------------------------------------------------------
Cw_D0     D0     VSS 15f   $ wire, about 100 um
Cw_D1     D1     VSS 15f   $ wire, about 100 um
Cw_D2     D2     VSS 15f   $ wire, about 100 um
Cw_D3     D3     VSS 15f   $ wire, about 100 um
Cw_TCLK   TCLK   VSS 22.5f $ wire, about 150 um
Cw_CKI    CKI    VSS 15f   $ wire, about 100 um
Cw_CKIB   CKIB   VSS 15f   $ wire, about 100 um

* static enables
Cw_OE     OE     VSS 15f   $ wire, about 100 um
Cw_T4     T4     VSS 15f   $ wire, about 100 um
Cw_T3     T3     VSS 15f   $ wire, about 100 um
Cw_T2     T2     VSS 15f   $ wire, about 100 um
Cw_T1     T1     VSS 15f   $ wire, about 100 um
Cw_T0     T0     VSS 15f   $ wire, about 100 um
Cw_S6     S6     VSS 15f   $ wire, about 100 um
Cw_S5     S5     VSS 15f   $ wire, about 100 um
Cw_S4     S4     VSS 15f   $ wire, about 100 um
Cw_S3     S3     VSS 15f   $ wire, about 100 um
Cw_S2     S2     VSS 15f   $ wire, about 100 um
Cw_S1     S1     VSS 15f   $ wire, about 100 um
Cw_S0     S0     VSS 15f   $ wire, about 100 um

.ends write_slice
