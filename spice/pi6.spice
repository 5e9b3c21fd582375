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
XMN2 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ drives 16 switch gates
XMP2 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 2x for mobility
.ends pi6_buf

.subckt pi6_clkinv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 into the clock driver
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x for mobility
.ends pi6_clkinv

* The converter output stops near 0.45 V, so its inverter trips high.
.subckt pi6_ckin A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, off at 0.45 V
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 4x, trip near 1 V
.ends pi6_ckin

.subckt pi6_clkdrv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 130 fF of flop clock gates
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 2x for mobility
.ends pi6_clkdrv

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

* Master-slave flop, rising edge of CK. Its nodes are refreshed every
* 1 ns output cycle, so it carries no keepers.
.subckt pi6_flop D CK CKB Q QB VDD VSS
* master
XTMN D CKB M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min W pass gate
XTMP D CK M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ min W pass gate
XIMN MB M VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, drives slave
XIMP MB M VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2x for mobility
* slave
XTSN MB CK S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, short clock to Q
XTSP MB CKB S VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 2x, short clock to Q
XISN Q S VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x, short clock to Q
XISP Q S VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ 2x for mobility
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

* Y = A1 when S is high, else A0
.subckt pi6_mux2 A0 A1 S SB Y VDD VSS
XM0N A0 SB Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min W pass gate
XM0P A0 S Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min W pass gate
XM1N A1 S Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ min W pass gate
XM1P A1 SB Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ min W pass gate
.ends pi6_mux2

* ----------------------------------------------------------------------------
* Unit cell: one tail steered to the phase whose Gray code is H1 H0
* ----------------------------------------------------------------------------
* One step of a unit's phase flips one of its two lines, so the tail moves
* between two adjacent pairs and never passes through a third.
.subckt pi6_unit IP IN QP QN OUTP OUTN H1 H1B H0 H0B VBN VSS
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 35 uA, 1.4x reference

* phases 0 and 1, or 2 and 3
XMX X H1B TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMY Y H1 TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 mV drop at 35 uA

* phase within the pair
XMX0 P0 H0B X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMX1 P1 H0  X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMY2 P2 H0  Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA
XMY3 P3 H0B Y VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 mV drop at 35 uA

* phase pairs, the negative phases with crossed gates
XM0L OUTN IP P0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM0R OUTP IN P0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM1L OUTN QP P1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM1R OUTP QN P1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM2L OUTN IN P2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM2R OUTP IP P2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM3L OUTN QN P3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range
XM3R OUTP QP P3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long L, linear range

Cw_h1  H1  VSS 3f  $ wire, about 20 um
Cw_h1b H1B VSS 3f  $ wire, about 20 um
Cw_h0  H0  VSS 3f  $ wire, about 20 um
Cw_h0b H0B VSS 3f  $ wire, about 20 um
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

XU0  IP IN QP QN OUTP OUTN A0  AB0  B0  BB0  VBN VSS pi6_unit
XU1  IP IN QP QN OUTP OUTN A1  AB1  B1  BB1  VBN VSS pi6_unit
XU2  IP IN QP QN OUTP OUTN A2  AB2  B2  BB2  VBN VSS pi6_unit
XU3  IP IN QP QN OUTP OUTN A3  AB3  B3  BB3  VBN VSS pi6_unit
XU4  IP IN QP QN OUTP OUTN A4  AB4  B4  BB4  VBN VSS pi6_unit
XU5  IP IN QP QN OUTP OUTN A5  AB5  B5  BB5  VBN VSS pi6_unit
XU6  IP IN QP QN OUTP OUTN A6  AB6  B6  BB6  VBN VSS pi6_unit
XU7  IP IN QP QN OUTP OUTN A7  AB7  B7  BB7  VBN VSS pi6_unit
XU8  IP IN QP QN OUTP OUTN A8  AB8  B8  BB8  VBN VSS pi6_unit
XU9  IP IN QP QN OUTP OUTN A9  AB9  B9  BB9  VBN VSS pi6_unit
XU10 IP IN QP QN OUTP OUTN A10 AB10 B10 BB10 VBN VSS pi6_unit
XU11 IP IN QP QN OUTP OUTN A11 AB11 B11 BB11 VBN VSS pi6_unit
XU12 IP IN QP QN OUTP OUTN A12 AB12 B12 BB12 VBN VSS pi6_unit
XU13 IP IN QP QN OUTP OUTN A13 AB13 B13 BB13 VBN VSS pi6_unit
XU14 IP IN QP QN OUTP OUTN A14 AB14 B14 BB14 VBN VSS pi6_unit
XU15 IP IN QP QN OUTP OUTN A15 AB15 B15 BB15 VBN VSS pi6_unit

Cw_outp OUTP VSS 25f  $ wire, about 150 um
Cw_outn OUTN VSS 25f  $ wire, about 150 um

* ----------------------------------------------------------------------------
* Local clock from the output
* ----------------------------------------------------------------------------
XMCP  CX OUTP TC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 fF on each output
XMCN  CY OUTN TC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2 fF on each output
XMCT  TC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 80 uA, 3.2x reference
XMCLD CX CX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ mirror load, small for slew
XMCLO CY CX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ mirror load, small for slew
XCK1  CY CZ VDD VSS pi6_ckin
XCK2  CZ CW VDD VSS pi6_clkinv
XCK3  CW CK VDD VSS pi6_clkdrv
XCK4  CK CKB VDD VSS pi6_clkdrv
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
* Decode: step thermometer and unit phases
* ----------------------------------------------------------------------------
* The decode sits ahead of the hold register, so its carry hazards settle
* a cycle before they could reach the unit switches.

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
XDT0  DTB0  DT0  VDD VSS pi6_inv
XDT1  DTB1  DT1  VDD VSS pi6_inv
XDT2  DTB2  DT2  VDD VSS pi6_inv
XDT4  DTB4  DT4  VDD VSS pi6_inv
XDT5  DTB5  DT5  VDD VSS pi6_inv
XDT6  DTB6  DT6  VDD VSS pi6_inv
XDT8  DTB8  DT8  VDD VSS pi6_inv
XDT9  DTB9  DT9  VDD VSS pi6_inv
XDT10 DTB10 DT10 VDD VSS pi6_inv
XDT12 DTB12 DT12 VDD VSS pi6_inv
XDT13 DTB13 DT13 VDD VSS pi6_inv
XDT14 DTB14 DT14 VDD VSS pi6_inv

* Gray code of each unit's phase q + t: (g1, g0) when it has not stepped,
* (g0, not g1) when it has, with g1 = q1 and g0 = q1 xor q0.
XGX  G5 G4 GB5 GB4 GZ VDD VSS pi6_aoi22
Cw_gz  GZ  VSS 10f  $ wire, about 80 um
Cw_g5  G5  VSS 10f  $ wire, about 80 um
Cw_gb5 GB5 VSS 10f  $ wire, about 80 um

XMA0  G5  GZ  DT0  DTB0  DA0  VDD VSS pi6_mux2
XMB0  GZ  GB5 DT0  DTB0  DB0  VDD VSS pi6_mux2
XMA1  G5  GZ  DT1  DTB1  DA1  VDD VSS pi6_mux2
XMB1  GZ  GB5 DT1  DTB1  DB1  VDD VSS pi6_mux2
XMA2  G5  GZ  DT2  DTB2  DA2  VDD VSS pi6_mux2
XMB2  GZ  GB5 DT2  DTB2  DB2  VDD VSS pi6_mux2
XMA3  G5  GZ  HGT0 HEQ0  DA3  VDD VSS pi6_mux2
XMB3  GZ  GB5 HGT0 HEQ0  DB3  VDD VSS pi6_mux2
XMA4  G5  GZ  DT4  DTB4  DA4  VDD VSS pi6_mux2
XMB4  GZ  GB5 DT4  DTB4  DB4  VDD VSS pi6_mux2
XMA5  G5  GZ  DT5  DTB5  DA5  VDD VSS pi6_mux2
XMB5  GZ  GB5 DT5  DTB5  DB5  VDD VSS pi6_mux2
XMA6  G5  GZ  DT6  DTB6  DA6  VDD VSS pi6_mux2
XMB6  GZ  GB5 DT6  DTB6  DB6  VDD VSS pi6_mux2
XMA7  G5  GZ  G3   GB3   DA7  VDD VSS pi6_mux2
XMB7  GZ  GB5 G3   GB3   DB7  VDD VSS pi6_mux2
XMA8  G5  GZ  DT8  DTB8  DA8  VDD VSS pi6_mux2
XMB8  GZ  GB5 DT8  DTB8  DB8  VDD VSS pi6_mux2
XMA9  G5  GZ  DT9  DTB9  DA9  VDD VSS pi6_mux2
XMB9  GZ  GB5 DT9  DTB9  DB9  VDD VSS pi6_mux2
XMA10 G5  GZ  DT10 DTB10 DA10 VDD VSS pi6_mux2
XMB10 GZ  GB5 DT10 DTB10 DB10 VDD VSS pi6_mux2
XMA11 G5  GZ  HGT2 HGT2B DA11 VDD VSS pi6_mux2
XMB11 GZ  GB5 HGT2 HGT2B DB11 VDD VSS pi6_mux2
XMA12 G5  GZ  DT12 DTB12 DA12 VDD VSS pi6_mux2
XMB12 GZ  GB5 DT12 DTB12 DB12 VDD VSS pi6_mux2
XMA13 G5  GZ  DT13 DTB13 DA13 VDD VSS pi6_mux2
XMB13 GZ  GB5 DT13 DTB13 DB13 VDD VSS pi6_mux2
XMA14 G5  GZ  DT14 DTB14 DA14 VDD VSS pi6_mux2
XMB14 GZ  GB5 DT14 DTB14 DB14 VDD VSS pi6_mux2

* ----------------------------------------------------------------------------
* Hold register on the unit lines, loaded on agreement
* ----------------------------------------------------------------------------
* Every state of this register selects one phase for each unit, so the
* output runs from power-up.
XRA0  DA0  EN ENB CK CKB A0  AB0  VDD VSS pi6_hold
XRB0  DB0  EN ENB CK CKB B0  BB0  VDD VSS pi6_hold
XRA1  DA1  EN ENB CK CKB A1  AB1  VDD VSS pi6_hold
XRB1  DB1  EN ENB CK CKB B1  BB1  VDD VSS pi6_hold
XRA2  DA2  EN ENB CK CKB A2  AB2  VDD VSS pi6_hold
XRB2  DB2  EN ENB CK CKB B2  BB2  VDD VSS pi6_hold
XRA3  DA3  EN ENB CK CKB A3  AB3  VDD VSS pi6_hold
XRB3  DB3  EN ENB CK CKB B3  BB3  VDD VSS pi6_hold
XRA4  DA4  EN ENB CK CKB A4  AB4  VDD VSS pi6_hold
XRB4  DB4  EN ENB CK CKB B4  BB4  VDD VSS pi6_hold
XRA5  DA5  EN ENB CK CKB A5  AB5  VDD VSS pi6_hold
XRB5  DB5  EN ENB CK CKB B5  BB5  VDD VSS pi6_hold
XRA6  DA6  EN ENB CK CKB A6  AB6  VDD VSS pi6_hold
XRB6  DB6  EN ENB CK CKB B6  BB6  VDD VSS pi6_hold
XRA7  DA7  EN ENB CK CKB A7  AB7  VDD VSS pi6_hold
XRB7  DB7  EN ENB CK CKB B7  BB7  VDD VSS pi6_hold
XRA8  DA8  EN ENB CK CKB A8  AB8  VDD VSS pi6_hold
XRB8  DB8  EN ENB CK CKB B8  BB8  VDD VSS pi6_hold
XRA9  DA9  EN ENB CK CKB A9  AB9  VDD VSS pi6_hold
XRB9  DB9  EN ENB CK CKB B9  BB9  VDD VSS pi6_hold
XRA10 DA10 EN ENB CK CKB A10 AB10 VDD VSS pi6_hold
XRB10 DB10 EN ENB CK CKB B10 BB10 VDD VSS pi6_hold
XRA11 DA11 EN ENB CK CKB A11 AB11 VDD VSS pi6_hold
XRB11 DB11 EN ENB CK CKB B11 BB11 VDD VSS pi6_hold
XRA12 DA12 EN ENB CK CKB A12 AB12 VDD VSS pi6_hold
XRB12 DB12 EN ENB CK CKB B12 BB12 VDD VSS pi6_hold
XRA13 DA13 EN ENB CK CKB A13 AB13 VDD VSS pi6_hold
XRB13 DB13 EN ENB CK CKB B13 BB13 VDD VSS pi6_hold
XRA14 DA14 EN ENB CK CKB A14 AB14 VDD VSS pi6_hold
XRB14 DB14 EN ENB CK CKB B14 BB14 VDD VSS pi6_hold
XRA15 G5   EN ENB CK CKB A15  AB15  VDD VSS pi6_hold
XRB15 GZ   EN ENB CK CKB B15  BB15  VDD VSS pi6_hold

.ends pi6
