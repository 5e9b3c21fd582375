* ============================================================================
* pi6.spice   6-bit current-mode quadrature phase interpolator
* ============================================================================
.subckt pi6 CKI CKIB CKQ CKQB C5 C4 C3 C2 C1 C0 OUTP OUTN VDD VSS

* ----------------------------------------------------------------------------
* Logic cells
* ----------------------------------------------------------------------------
.subckt pi6_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min W, static decode
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x for mobility
.ends pi6_inv

.subckt pi6_buf A Y VDD VSS
XMN1 X A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ first stage, light input
XMP1 X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x for mobility
XMN2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ drives 32 switch gates
XMP2 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 2x for mobility
.ends pi6_buf

.subckt pi6_clkinv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 70 fF of flop clock gates
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for mobility
.ends pi6_clkinv

.subckt pi6_nand2 A B Y VDD VSS
XMN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, two in series
XMN2 N1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, two in series
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter-equal pull-up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter-equal pull-up
.ends pi6_nand2

.subckt pi6_nand3 A B C Y VDD VSS
XMN1 Y A N1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ three in series
XMN2 N1 B N2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ three in series
XMN3 N2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ three in series
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter-equal pull-up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter-equal pull-up
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter-equal pull-up
.ends pi6_nand3

.subckt pi6_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min W
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min W
XMP1 N1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x, two in series
XMP2 Y B N1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 4x, two in series
.ends pi6_nor2

* Y = not (A1 A2 + B)
.subckt pi6_aoi21 A1 A2 B Y VDD VSS
XMN1 Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, two in series
XMN2 N1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, two in series
XMN3 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min W
XMP1 N2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x, two in series
XMP2 N2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x, two in series
XMP3 Y B N2 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94    $ 4x, two in series
.ends pi6_aoi21

* Y = not (A1 A2 + B1 B2)
.subckt pi6_aoi22 A1 A2 B1 B2 Y VDD VSS
XMN1 Y A1 N1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, two in series
XMN2 N1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, two in series
XMN3 Y B1 N2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, two in series
XMN4 N2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, two in series
XMP1 N3 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x, two in series
XMP2 N3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x, two in series
XMP3 Y B1 N3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 4x, two in series
XMP4 Y B2 N3 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 4x, two in series
.ends pi6_aoi22

* Static master-slave flop, rising edge of CK
.subckt pi6_flop D CK CKB Q QB VDD VSS
* master
XTMN D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min W pass gate
XTMP D CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min W pass gate
XIMN MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, drives slave
XIMP MB M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x for mobility
XKMN1 M MB K1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XKMN2 K1 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XKMP1 M MB K2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XKMP2 K2 CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
* slave
XTSN MB CK S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, short clock to Q
XTSP MB CKB S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, short clock to Q
XISN Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x, short clock to Q
XISP Q S VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 2x for mobility
XKSN1 S Q K3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper
XKSN2 K3 CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
XKSP1 S Q K4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak keeper
XKSP2 K4 CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
* complement
XQB Q QB VDD VSS pi6_inv
.ends pi6_flop

* Hold register bit: loads NEW when EN is high, else keeps Q
.subckt pi6_hold NEW EN ENB CK CKB Q QB VDD VSS
XSNN NEW EN D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min W pass gate
XSNP NEW ENB D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min W pass gate
XSON Q ENB D VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min W pass gate
XSOP Q EN D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ min W pass gate
XFLOP D CK CKB Q QB VDD VSS pi6_flop
.ends pi6_hold

* ----------------------------------------------------------------------------
* Unit cell: one tail steered to phase q (TB high) or q+1 (T high)
* ----------------------------------------------------------------------------
.subckt pi6_unit IP IN QP QN OUTP OUTN T TB S0 S1 S2 S3 VBN VSS
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 35 uA, 1.4x reference

* step switch
XMA A TB TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMB B T TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 mV drop at 35 uA

* quadrant switches
XMA0 P0 S0 A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMA1 P1 S1 A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMA2 P2 S2 A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMA3 P3 S3 A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMB0 P1 S0 B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMB1 P2 S1 B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMB2 P3 S2 B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMB3 P0 S3 B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA

* phase pairs, the negative phases with crossed gates
XM0L OUTN IP P0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM0R OUTP IN P0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM1L OUTN QP P1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM1R OUTP QN P1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM2L OUTN IN P2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM2R OUTP IP P2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM3L OUTN QN P3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM3R OUTP QP P3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range

Cw_t  T  VSS 3f  $ wire, about 20 um
Cw_tb TB VSS 3f  $ wire, about 20 um
.ends pi6_unit

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XRREF VDD VBN VSS sky130_fd_pr__res_high_po w=0.35 l=38                            $ 25 uA reference
XMREF VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for mirror match
XCBN  VBN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                    $ holds VBN against tail steps
Cw_vbn VBN VSS 30f  $ wire, about 200 um

* ----------------------------------------------------------------------------
* Input shaping stages
* ----------------------------------------------------------------------------
* The pairs switch hard on the CMOS clocks, so the RC load alone sets the
* edge: tau near 300 ps gives near-triangular phases that sum linearly.
XMIL  IN CKI  TI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full switching, 3 fF input
XMIR  IP CKIB TI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full switching, 3 fF input
XMIT  TI VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA, 4x reference
XRIP  VDD IP VSS sky130_fd_pr__res_high_po w=0.5 l=6.6                             $ 5 kohm, 0.5 V drop
XRIN  VDD IN VSS sky130_fd_pr__res_high_po w=0.5 l=6.6                             $ 5 kohm, 0.5 V drop
XCIP  IP VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                     $ sets tau with gate load
XCIN  IN VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                     $ sets tau with gate load

XMQL  QN CKQ  TQ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full switching, 3 fF input
XMQR  QP CKQB TQ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full switching, 3 fF input
XMQT  TQ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 100 uA, 4x reference
XRQP  VDD QP VSS sky130_fd_pr__res_high_po w=0.5 l=6.6                             $ 5 kohm, 0.5 V drop
XRQN  VDD QN VSS sky130_fd_pr__res_high_po w=0.5 l=6.6                             $ 5 kohm, 0.5 V drop
XCQP  QP VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                     $ sets tau with gate load
XCQN  QN VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                     $ sets tau with gate load

Cw_ip IP VSS 25f  $ wire, about 150 um
Cw_in IN VSS 25f  $ wire, about 150 um
Cw_qp QP VSS 25f  $ wire, about 150 um
Cw_qn QN VSS 25f  $ wire, about 150 um

* ----------------------------------------------------------------------------
* Interpolating stage
* ----------------------------------------------------------------------------
XRLP VDD OUTP VSS sky130_fd_pr__res_high_po w=1 l=1.9  $ 1 kohm, 0.28 V common-mode drop
XRLN VDD OUTN VSS sky130_fd_pr__res_high_po w=1 l=1.9  $ 1 kohm, 0.28 V common-mode drop

XU0  IP IN QP QN OUTP OUTN T0  TB0  S0 S1 S2 S3 VBN VSS pi6_unit
XU1  IP IN QP QN OUTP OUTN T1  TB1  S0 S1 S2 S3 VBN VSS pi6_unit
XU2  IP IN QP QN OUTP OUTN T2  TB2  S0 S1 S2 S3 VBN VSS pi6_unit
XU3  IP IN QP QN OUTP OUTN T3  TB3  S0 S1 S2 S3 VBN VSS pi6_unit
XU4  IP IN QP QN OUTP OUTN T4  TB4  S0 S1 S2 S3 VBN VSS pi6_unit
XU5  IP IN QP QN OUTP OUTN T5  TB5  S0 S1 S2 S3 VBN VSS pi6_unit
XU6  IP IN QP QN OUTP OUTN T6  TB6  S0 S1 S2 S3 VBN VSS pi6_unit
XU7  IP IN QP QN OUTP OUTN T7  TB7  S0 S1 S2 S3 VBN VSS pi6_unit
XU8  IP IN QP QN OUTP OUTN T8  TB8  S0 S1 S2 S3 VBN VSS pi6_unit
XU9  IP IN QP QN OUTP OUTN T9  TB9  S0 S1 S2 S3 VBN VSS pi6_unit
XU10 IP IN QP QN OUTP OUTN T10 TB10 S0 S1 S2 S3 VBN VSS pi6_unit
XU11 IP IN QP QN OUTP OUTN T11 TB11 S0 S1 S2 S3 VBN VSS pi6_unit
XU12 IP IN QP QN OUTP OUTN T12 TB12 S0 S1 S2 S3 VBN VSS pi6_unit
XU13 IP IN QP QN OUTP OUTN T13 TB13 S0 S1 S2 S3 VBN VSS pi6_unit
XU14 IP IN QP QN OUTP OUTN T14 TB14 S0 S1 S2 S3 VBN VSS pi6_unit
XU15 IP IN QP QN OUTP OUTN VSS VDD  S0 S1 S2 S3 VBN VSS pi6_unit

Cw_outp OUTP VSS 25f  $ wire, about 150 um
Cw_outn OUTN VSS 25f  $ wire, about 150 um

* ----------------------------------------------------------------------------
* Local clock from the output
* ----------------------------------------------------------------------------
XMCP  CX OUTP TC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 fF on each output
XMCN  CY OUTN TC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 4 fF on each output
XMCT  TC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 80 uA, 3.2x reference
XMCLD CX CX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ mirror load
XMCLO CY CX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ mirror load
XCK1  CY CZ VDD VSS pi6_inv
XCK2  CZ CW VDD VSS pi6_buf
XCK4  CW CK VDD VSS pi6_clkinv
XCK3  CK CKB VDD VSS pi6_clkinv
Cw_ck  CK  VSS 15f  $ wire, about 100 um
Cw_cw  CW  VSS 3f   $ wire, about 20 um
Cw_ckb CKB VSS 15f  $ wire, about 100 um

* ----------------------------------------------------------------------------
* Code samples on two successive output edges
* ----------------------------------------------------------------------------
XF5  C5 CK CKB F5 FB5 VDD VSS pi6_flop
XF4  C4 CK CKB F4 FB4 VDD VSS pi6_flop
XF3  C3 CK CKB F3 FB3 VDD VSS pi6_flop
XF2  C2 CK CKB F2 FB2 VDD VSS pi6_flop
XF1  C1 CK CKB F1 FB1 VDD VSS pi6_flop
XF0  C0 CK CKB F0 FB0 VDD VSS pi6_flop
Cw_c5 C5 VSS 8f  $ wire, about 50 um
Cw_c4 C4 VSS 8f  $ wire, about 50 um
Cw_c3 C3 VSS 8f  $ wire, about 50 um
Cw_c2 C2 VSS 8f  $ wire, about 50 um
Cw_c1 C1 VSS 8f  $ wire, about 50 um
Cw_c0 C0 VSS 8f  $ wire, about 50 um

XG5  F5 CK CKB G5 GB5 VDD VSS pi6_flop
XG4  F4 CK CKB G4 GB4 VDD VSS pi6_flop
XG3  F3 CK CKB G3 GB3 VDD VSS pi6_flop
XG2  F2 CK CKB G2 GB2 VDD VSS pi6_flop
XG1  F1 CK CKB G1 GB1 VDD VSS pi6_flop
XG0  F0 CK CKB G0 GB0 VDD VSS pi6_flop

* agreement of both samples
XX5  F5 GB5 FB5 G5 X5 VDD VSS pi6_aoi22
XX4  F4 GB4 FB4 G4 X4 VDD VSS pi6_aoi22
XX3  F3 GB3 FB3 G3 X3 VDD VSS pi6_aoi22
XX2  F2 GB2 FB2 G2 X2 VDD VSS pi6_aoi22
XX1  F1 GB1 FB1 G1 X1 VDD VSS pi6_aoi22
XX0  F0 GB0 FB0 G0 X0 VDD VSS pi6_aoi22
XAH  X5 X4 X3 AH VDD VSS pi6_nand3
XAL  X2 X1 X0 AL VDD VSS pi6_nand3
XEN  AH AL EN VDD VSS pi6_nor2
XENB EN ENB VDD VSS pi6_inv
Cw_en  EN  VSS 10f  $ wire, about 80 um
Cw_enb ENB VSS 10f  $ wire, about 80 um

* ----------------------------------------------------------------------------
* Decode: quadrant one-hot and step thermometer
* ----------------------------------------------------------------------------
* The decode sits ahead of the hold register, so its carry hazards settle
* a cycle before they could reach the unit switches.
XSD0 G5  G4  DS0 VDD VSS pi6_nor2
XSD1 G5  GB4 DS1 VDD VSS pi6_nor2
XSD2 GB5 G4  DS2 VDD VSS pi6_nor2
XSD3 GB5 GB4 DS3 VDD VSS pi6_nor2

* upper step pair k3 k2 against group, lower pair k1 k0 within it
XHE0 G3  G2  HEQ0 VDD VSS pi6_nor2
XHG0 HEQ0 HGT0 VDD VSS pi6_inv
XHE1 G3  GB2 HEQ1 VDD VSS pi6_nor2
XHE2 GB3 G2  HEQ2 VDD VSS pi6_nor2
XHG2 G3  G2  HGT2B VDD VSS pi6_nand2
XHG2I HGT2B HGT2 VDD VSS pi6_inv
XLG0 G1  G0  LGT0B VDD VSS pi6_nor2
XLG0I LGT0B LGT0 VDD VSS pi6_inv
XLG2 G1  G0  LGT2B VDD VSS pi6_nand2
XLG2I LGT2B LGT2 VDD VSS pi6_inv

* unit j steps (DTB low) when k > j
XD0  HEQ0 LGT0 HGT0 DTB0 VDD VSS pi6_aoi21
XD1  HEQ0 G1   HGT0 DTB1 VDD VSS pi6_aoi21
XD2  HEQ0 LGT2 HGT0 DTB2 VDD VSS pi6_aoi21
XD4  HEQ1 LGT0 G3   DTB4 VDD VSS pi6_aoi21
XD5  HEQ1 G1   G3   DTB5 VDD VSS pi6_aoi21
XD6  HEQ1 LGT2 G3   DTB6 VDD VSS pi6_aoi21
XD8  HEQ2 LGT0 HGT2 DTB8 VDD VSS pi6_aoi21
XD9  HEQ2 G1   HGT2 DTB9 VDD VSS pi6_aoi21
XD10 HEQ2 LGT2 HGT2 DTB10 VDD VSS pi6_aoi21
XD12 HGT2 LGT0 DTB12 VDD VSS pi6_nand2
XD13 HGT2 G1   DTB13 VDD VSS pi6_nand2
XD14 HGT2 LGT2 DTB14 VDD VSS pi6_nand2

* ----------------------------------------------------------------------------
* Hold register on the decoded lines, loaded on agreement
* ----------------------------------------------------------------------------
XRS0  DS0   EN ENB CK CKB RS0 RSB0 VDD VSS pi6_hold
XRS1  DS1   EN ENB CK CKB RS1 RSB1 VDD VSS pi6_hold
XRS2  DS2   EN ENB CK CKB RS2 RSB2 VDD VSS pi6_hold
XRS3  DS3   EN ENB CK CKB RS3 RSB3 VDD VSS pi6_hold
XRT0  DTB0  EN ENB CK CKB RTB0 RT0 VDD VSS pi6_hold
XRT1  DTB1  EN ENB CK CKB RTB1 RT1 VDD VSS pi6_hold
XRT2  DTB2  EN ENB CK CKB RTB2 RT2 VDD VSS pi6_hold
XRT3  HEQ0  EN ENB CK CKB RTB3 RT3 VDD VSS pi6_hold
XRT4  DTB4  EN ENB CK CKB RTB4 RT4 VDD VSS pi6_hold
XRT5  DTB5  EN ENB CK CKB RTB5 RT5 VDD VSS pi6_hold
XRT6  DTB6  EN ENB CK CKB RTB6 RT6 VDD VSS pi6_hold
XRT7  GB3   EN ENB CK CKB RTB7 RT7 VDD VSS pi6_hold
XRT8  DTB8  EN ENB CK CKB RTB8 RT8 VDD VSS pi6_hold
XRT9  DTB9  EN ENB CK CKB RTB9 RT9 VDD VSS pi6_hold
XRT10 DTB10 EN ENB CK CKB RTB10 RT10 VDD VSS pi6_hold
XRT11 HGT2B EN ENB CK CKB RTB11 RT11 VDD VSS pi6_hold
XRT12 DTB12 EN ENB CK CKB RTB12 RT12 VDD VSS pi6_hold
XRT13 DTB13 EN ENB CK CKB RTB13 RT13 VDD VSS pi6_hold
XRT14 DTB14 EN ENB CK CKB RTB14 RT14 VDD VSS pi6_hold

* switch drivers, two stages each so that S and T move together
XSB0 RS0 S0 VDD VSS pi6_buf
XSB1 RS1 S1 VDD VSS pi6_buf
XSB2 RS2 S2 VDD VSS pi6_buf
XSB3 RS3 S3 VDD VSS pi6_buf
Cw_s0 S0 VSS 20f  $ wire, about 150 um
Cw_s1 S1 VSS 20f  $ wire, about 150 um
Cw_s2 S2 VSS 20f  $ wire, about 150 um
Cw_s3 S3 VSS 20f  $ wire, about 150 um

XTB0  RTB0  TB0  VDD VSS pi6_buf
XTB1  RTB1  TB1  VDD VSS pi6_buf
XTB2  RTB2  TB2  VDD VSS pi6_buf
XTB3  RTB3  TB3  VDD VSS pi6_buf
XTB4  RTB4  TB4  VDD VSS pi6_buf
XTB5  RTB5  TB5  VDD VSS pi6_buf
XTB6  RTB6  TB6  VDD VSS pi6_buf
XTB7  RTB7  TB7  VDD VSS pi6_buf
XTB8  RTB8  TB8  VDD VSS pi6_buf
XTB9  RTB9  TB9  VDD VSS pi6_buf
XTB10 RTB10 TB10 VDD VSS pi6_buf
XTB11 RTB11 TB11 VDD VSS pi6_buf
XTB12 RTB12 TB12 VDD VSS pi6_buf
XTB13 RTB13 TB13 VDD VSS pi6_buf
XTB14 RTB14 TB14 VDD VSS pi6_buf
XT0   RT0   T0   VDD VSS pi6_buf
XT1   RT1   T1   VDD VSS pi6_buf
XT2   RT2   T2   VDD VSS pi6_buf
XT3   RT3   T3   VDD VSS pi6_buf
XT4   RT4   T4   VDD VSS pi6_buf
XT5   RT5   T5   VDD VSS pi6_buf
XT6   RT6   T6   VDD VSS pi6_buf
XT7   RT7   T7   VDD VSS pi6_buf
XT8   RT8   T8   VDD VSS pi6_buf
XT9   RT9   T9   VDD VSS pi6_buf
XT10  RT10  T10  VDD VSS pi6_buf
XT11  RT11  T11  VDD VSS pi6_buf
XT12  RT12  T12  VDD VSS pi6_buf
XT13  RT13  T13  VDD VSS pi6_buf
XT14  RT14  T14  VDD VSS pi6_buf

.ends pi6
