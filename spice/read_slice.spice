* ============================================================================
* read_slice.spice   DQ read path and strobe path of one slice
* ============================================================================
* Upper level: connects the leaf blocks and carries the wire estimates of the
* nets between them. It is included by the decks and never listed as a cell.
*
* The strobe path has its own supply pins (VDD_S, VDDQ_S) so that its share
* of the energy can be booked apart: it serves the eight slices of a byte.

.subckt read_slice DQ DQS DQSB CKI CKQ CKIB CKQB
+ CD5 CD4 CD3 CD2 CD1 CD0 CE5 CE4 CE3 CE2 CE1 CE0 T4 T3 T2 T1 T0 GATE_EN
+ RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RE0 RE1 RE2 RE3 RE4 RE5 RE6 RE7
+ RCLK GATE_OPEN VDD VDDQ VDD_S VDDQ_S VSS

* ----------------------------------------------------------------------------
* Pad, termination and reference
* ----------------------------------------------------------------------------
xpad     DQ dq_in T4 T3 T2 T1 T0 VDDQ VSS                   dq_pad
xdriver  VSS VSS VSS VSS VSS VSS VSS VSS VSS DQ VDDQ VDD VSS dq_drv
xvref    vref VDDQ VSS                                      vref_gen
Cw_dq_in dq_in VSS 12f    $ wire, about 80 um pad to four slicers
Cw_vref  vref  VSS 12f    $ wire, about 80 um to four slicers
Cw_T4    T4    VSS 22.5f  $ wire, about 150 um to the DQ and strobe pads
Cw_T3    T3    VSS 22.5f  $ wire, about 150 um to the DQ and strobe pads
Cw_T2    T2    VSS 22.5f  $ wire, about 150 um to the DQ and strobe pads
Cw_T1    T1    VSS 22.5f  $ wire, about 150 um to the DQ and strobe pads
Cw_T0    T0    VSS 22.5f  $ wire, about 150 um to the DQ and strobe pads

* ----------------------------------------------------------------------------
* Interpolators and clock buffers
* ----------------------------------------------------------------------------
xpi_data  CKI CKIB CKQ CKQB CD5 CD4 CD3 CD2 CD1 CD0 pd_p pd_n VDD VSS pi6
xpi_edge  CKI CKIB CKQ CKQB CE5 CE4 CE3 CE2 CE1 CE0 pe_p pe_n VDD VSS pi6
xbuf_data pd_p pd_n ckd ckdb VDD VSS                        clk_buf
xbuf_edge pe_p pe_n cke ckeb VDD VSS                        clk_buf
Cw_pd_p   pd_p VSS 5f     $ wire, about 30 um
Cw_pd_n   pd_n VSS 5f     $ wire, about 30 um
Cw_pe_p   pe_p VSS 5f     $ wire, about 30 um
Cw_pe_n   pe_n VSS 5f     $ wire, about 30 um
Cw_ckd    ckd  VSS 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_ckdb   ckdb VSS 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_cke    cke  VSS 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_ckeb   ckeb VSS 15f    $ wire, about 100 um to a slicer, two demux and div4

* ----------------------------------------------------------------------------
* Slicers at 0, 90, 180 and 270 degrees
* ----------------------------------------------------------------------------
xs000 dq_in vref ckd  s000 s000b VDD VSS                    sa_slicer
xs090 dq_in vref cke  s090 s090b VDD VSS                    sa_slicer
xs180 dq_in vref ckdb s180 s180b VDD VSS                    sa_slicer
xs270 dq_in vref ckeb s270 s270b VDD VSS                    sa_slicer

* ----------------------------------------------------------------------------
* Demultiplexers and divider
* ----------------------------------------------------------------------------
* Two clock domains 250 ps apart: LD, launched on data CK, only has to
* settle before edge CKB some 750 ps later. Each slicer holds its decision
* for a cycle, so the 0 degree stream is captured on edge CKB and the 90
* degree stream on data CK. Edge bit RE(k) is the sample just before RD(k).
xm000 s000 ckeb ld RD0 RD2 RD4 RD6 VDD VSS                  demux4
xm180 s180 ckd  ld RD1 RD3 RD5 RD7 VDD VSS                  demux4 hold_l=0.15
xm090 s090 ckd  ld RE1 RE3 RE5 RE7 VDD VSS                  demux4
xm270 s270 ckeb ld RE0 RE2 RE4 RE6 VDD VSS                  demux4
xdiv  ckd RCLK ld VDD VSS                                   div4
Cw_ld ld VSS 20f          $ wire, about 150 um to four demux

* ----------------------------------------------------------------------------
* Clock load dummies
* ----------------------------------------------------------------------------
* Every slicer clock carries one slicer, two demux4 clock inputs and one
* div4 clock input on the same wire, real or dummy, so that the four
* sampling instants stay a quarter period apart.
xdum_ckdb_m1 ckdb VDD VSS                                  demux4_dummy
xdum_ckdb_m2 ckdb VDD VSS                                  demux4_dummy
xdum_ckdb_d  ckdb VDD VSS                                  div4_dummy
xdum_cke_m1  cke  VDD VSS                                  demux4_dummy
xdum_cke_m2  cke  VDD VSS                                  demux4_dummy
xdum_cke_d   cke  VDD VSS                                  div4_dummy
xdum_ckeb_d  ckeb VDD VSS                                  div4_dummy

* ----------------------------------------------------------------------------
* Strobe path
* ----------------------------------------------------------------------------
* The strobe pads take the DQ pad's ODT code.
xpad_dqs  DQS  dqs_in  T4 T3 T2 T1 T0 VDDQ_S VSS            dq_pad
xpad_dqsb DQSB dqsb_in T4 T3 T2 T1 T0 VDDQ_S VSS            dq_pad
xdqs_rx   dqs_in dqsb_in dqs_rx_out VDD_S VSS                      dqs_rx
xdqs_gate dqs_rx_out GATE_EN GATE_OPEN VDD_S VSS                   dqs_gate
Cw_dqs_rx_out dqs_rx_out VSS 8f      $ wire, about 50 um
.ends read_slice
