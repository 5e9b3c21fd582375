* ============================================================================
* pi6.spice   lean 6-bit current-mode quadrature phase interpolator
* ============================================================================
.subckt pi6 CKI CKIB CKQ CKQB C5 C4 C3 C2 C1 C0 OUTP OUTN VDD VSS

* ----------------------------------------------------------------------------
* Logic cells
* ----------------------------------------------------------------------------
.subckt pi6_inv A Y VDD VSS
XMN           Y            A            VSS          VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 30 fF of drawn wire to the next flop
XMP           Y            A            VDD          VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 2x for mobility
.ends pi6_inv

.subckt pi6_buffer A Y VDD VSS
XMN           Y            A            VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ match row and fold gates: at 1 um older rose in 400 ps at slow
XMP           Y            A            VDD          VDD  sky130_fd_pr__pfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58          $ 2x for mobility
.ends pi6_buffer

.subckt pi6_nor2 A B Y VDD VSS
XMNA          Y            A            VSS          VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ four unit gates and a driver
XMNB          Y            B            VSS          VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ four unit gates and a driver
XMPA          inner        A            VDD          VDD  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58         $ two in series, 30 fF of drawn wire within 250 ps at slow
XMPB          Y            B            inner        VDD  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58         $ two in series, 30 fF of drawn wire within 250 ps at slow
.ends pi6_nor2

.subckt pi6_nand2 A B Y VDD VSS
XMNA          Y            A            inner        VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88          $ 1.5x, two in series
XMNB          inner        B            VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88          $ 1.5x, two in series
XMPA          Y            A            VDD          VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26          $ inverter-equal pull-up
XMPB          Y            B            VDD          VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26          $ inverter-equal pull-up
.ends pi6_nand2

.subckt pi6_drive A Y VDD VSS
XMN           Y            A            VSS          VSS  sky130_fd_pr__nfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58          $ 60 to 80 fF of drawn wire and switch gates within 150 ps at slow; at 1 um each edge took 350 ps
XMP           Y            A            VDD          VDD  sky130_fd_pr__pfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58         $ 2x for mobility
.ends pi6_drive

* Y = A xor S
.subckt pi6_xor A AN S SN Y VDD VSS
XMNA          Y            SN           A            VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 fF of drawn wire before the latch opens; at 1 um 700 ps at slow
XMPA          Y            S            A            VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 fF of drawn wire before the latch opens; at 1 um 700 ps at slow
XMNB          Y            S            AN           VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 fF of drawn wire before the latch opens; at 1 um 700 ps at slow
XMPB          Y            SN           AN           VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 fF of drawn wire before the latch opens; at 1 um 700 ps at slow
.ends pi6_xor

* True single-phase flop, rising edge, inverted output
.subckt pi6_flop D CK QN VDD VSS
XMP1          upper        D            VDD          VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ two in series
XMP2          first        CK           upper        VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ two in series
XMN1          first        D            VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42          $ minimum
XMP3          second       CK           VDD          VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26          $ precharge
XMN2          second       first        lower        VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ fast discharge: at 1 um the output dipped past VDD/2 at slow on its drawn wire
XMN3          lower        CK           VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ fast discharge: at 1 um the output dipped past VDD/2 at slow on its drawn wire
XMP4          QN           second       VDD          VDD  sky130_fd_pr__pfet_01v8     w=3.15 l=0.15 ad=0.9135 as=0.9135 pd=6.88  ps=6.88        $ restores the output, 25 fF of drawn wire
XMN4          QN           CK           bottom       VSS  sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78          $ two in series, 25 fF of drawn wire within the clock high
XMN5          bottom       second       VSS          VSS  sky130_fd_pr__nfet_01v8     w=2.1  l=0.15 ad=0.609 as=0.609 pd=4.78  ps=4.78          $ two in series, 25 fF of drawn wire within the clock high
.ends pi6_flop

* True single-phase latch, transparent while GN is low
.subckt pi6_latch D GN Q VDD VSS
XMP1          upper        D            VDD          VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ two in series
XMP2          first        GN           upper        VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ two in series
XMN1          first        D            VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26          $ trips below the pull-up pair early in a rising input
XMP3          middle       first        VDD          VDD  sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58          $ two in series, 50 fF of drawn wire
XMP4          Q            GN           middle       VDD  sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58          $ two in series, 50 fF of drawn wire
XMN2          Q            first        VSS          VSS  sky130_fd_pr__nfet_01v8     w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68  ps=2.68        $ 50 fF of drawn wire
.ends pi6_latch

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XRREF         VDD          bias                      VSS  sky130_fd_pr__res_high_po_0p35 l=30.15                                                $ 34 kohm, 30 uA reference
XMREF         bias         bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ long L for mirror match
XCBIAS        bias         VSS                            sky130_fd_pr__cap_mim_m3_1  w=8    l=8                                                $ holds bias against tail steps

* ----------------------------------------------------------------------------
* Input shaping
* ----------------------------------------------------------------------------
* The shaping pairs switch fully on the CMOS clocks, and their RC loads
* slow the edges until two phases 250 ps apart sum near-linearly.
XMHIP         in           CKI          shape_i      VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ full switching, 4 fF input
XMHIN         ip           CKIB         shape_i      VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ full switching, 4 fF input
XMHIT         shape_i      bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=5.2  l=0.5  ad=1.508 as=1.508 pd=10.98 ps=10.98         $ 78 uA, 2.6x reference
XRHIP         VDD          ip                        VSS  sky130_fd_pr__res_high_po_0p35 l=4.63                                                 $ 6 kohm, 0.47 V swing
XRHIN         VDD          in                        VSS  sky130_fd_pr__res_high_po_0p35 l=4.63                                                 $ 6 kohm, 0.47 V swing
XCHIP         ip           VDD                            sky130_fd_pr__cap_mim_m3_1  w=2    l=2                                                $ 9.5 fF, the kit's smallest, edge with the gate load
XCHIN         in           VDD                            sky130_fd_pr__cap_mim_m3_1  w=2    l=2                                                $ 9.5 fF, the kit's smallest, edge with the gate load

XMHQP         qn           CKQ          shape_q      VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ full switching, 4 fF input
XMHQN         qp           CKQB         shape_q      VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ full switching, 4 fF input
XMHQT         shape_q      bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=5.2  l=0.5  ad=1.508 as=1.508 pd=10.98 ps=10.98         $ 78 uA, 2.6x reference
XRHQP         VDD          qp                        VSS  sky130_fd_pr__res_high_po_0p35 l=4.63                                                 $ 6 kohm, 0.47 V swing
XRHQN         VDD          qn                        VSS  sky130_fd_pr__res_high_po_0p35 l=4.63                                                 $ 6 kohm, 0.47 V swing
XCHQP         qp           VDD                            sky130_fd_pr__cap_mim_m3_1  w=2    l=2                                                $ 9.5 fF, the kit's smallest, edge with the gate load
XCHQN         qn           VDD                            sky130_fd_pr__cap_mim_m3_1  w=2    l=2                                                $ 9.5 fF, the kit's smallest, edge with the gate load

* ----------------------------------------------------------------------------
* Unit tails and row-column steering
* ----------------------------------------------------------------------------
* Unit j, in row j/4 and column j%4, goes to the Q axis while fold > j;
* unit 15 goes there in odd quadrants, so the Q weight is fold + odd.
* The partial row steers through the column nodes, a full or empty row
* through its row node, and rows 1 and 2 share theirs.
XMT0          tail0        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT1          tail1        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT2          tail2        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT3          tail3        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT4          tail4        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT5          tail5        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT6          tail6        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT7          tail7        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT8          tail8        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT9          tail9        bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT10         tail10       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT11         tail11       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT12         tail12       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT13         tail13       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT14         tail14       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XMT15         tail15       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58          $ 30 uA unit, as reference
XME0          column0      row_on0      tail0        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF0          axis_q       row_off0     tail0        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME1          column1      row_on0      tail1        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF1          axis_q       row_off0     tail1        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME2          column2      row_on0      tail2        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF2          axis_q       row_off0     tail2        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME3          axis_i       row_on0      tail3        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF3          axis_q       row_off0     tail3        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME4          column0      row_on1      tail4        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF4          row12        row_off1     tail4        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME5          column1      row_on1      tail5        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF5          row12        row_off1     tail5        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME6          column2      row_on1      tail6        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF6          row12        row_off1     tail6        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME7          axis_i       row_on1      tail7        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF7          row12        row_off1     tail7        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME8          column0      row_on2      tail8        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF8          row12        row_off2     tail8        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME9          column1      row_on2      tail9        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF9          row12        row_off2     tail9        VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME10         column2      row_on2      tail10       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF10         row12        row_off2     tail10       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME11         axis_i       row_on2      tail11       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF11         row12        row_off2     tail11       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME12         column0      row_on3      tail12       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF12         axis_i       row_off3     tail12       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME13         column1      row_on3      tail13       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF13         axis_i       row_off3     tail13       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XME14         column2      row_on3      tail14       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMF14         axis_i       row_off3     tail14       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMQ15         axis_q       odd          tail15       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit
XMI15         axis_i       odd_n        tail15       VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ 40 mV at one unit

* An axis that carries no unit (Q at codes 0 and 32, I at 16 and 48) would
* float up toward VDD, and on the drawn layout its first unit took 2.5 ns
* at slow to pull it back. A bleed of an eighth of a unit keeps it biased;
* it adds that weight to both axes, which moves the codes at a quadrant's
* ends by 0.44 degrees (1.2 ps) and those at its middle not at all.
XMBLI         axis_i       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.145 as=0.145 pd=1.58  ps=1.58          $ about 4 uA, an eighth of a unit
XMBLQ         axis_q       bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=1    ad=0.145 as=0.145 pd=1.58  ps=1.58          $ about 4 uA, an eighth of a unit

* column and row nodes
XMC0Q         axis_q       column_q0    column0      VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ one unit, 40 mV
XMC0I         axis_i       column_i0    column0      VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ one unit, 40 mV
XMC1Q         axis_q       fold1        column1      VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ one unit, 40 mV
XMC1I         axis_i       fold1_n      column1      VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ one unit, 40 mV
XMC2Q         axis_q       column_q2    column2      VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ one unit, 40 mV
XMC2I         axis_i       column_i2    column2      VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58          $ one unit, 40 mV
XMR12Q        axis_q       fold3        row12        VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58         $ eight units, 50 mV
XMR12I        axis_i       fold3_n      row12        VSS  sky130_fd_pr__nfet_01v8     w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58         $ eight units, 50 mV

* ----------------------------------------------------------------------------
* Sign switches and phase pairs
* ----------------------------------------------------------------------------
XMSIP         source_ip    gray0_n      axis_i       VSS  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58         $ 16 units, 50 mV
XMSIN         source_in    gray0        axis_i       VSS  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58         $ 16 units, 50 mV
XMSQP         source_qp    gray1_n      axis_q       VSS  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58         $ 16 units, 50 mV
XMSQN         source_qn    gray1        axis_q       VSS  sky130_fd_pr__nfet_01v8     w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58         $ 16 units, 50 mV

* At full weight the pairs are about as soft as the shaped swing is wide,
* so the transfer shape changes little with the weight.
XMPIPA        OUTN         ip           source_ip    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight
XMPIPB        OUTP         in           source_ip    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight
XMPINA        OUTN         in           source_in    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight
XMPINB        OUTP         ip           source_in    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight
XMPQPA        OUTN         qp           source_qp    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight
XMPQPB        OUTP         qn           source_qp    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight
XMPQNA        OUTN         qn           source_qn    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight
XMPQNB        OUTP         qp           source_qn    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.3  ad=1.45  as=1.45  pd=10.58 ps=10.58         $ 0.3 V overdrive at full weight

XRLP          VDD          OUTP                      VSS  sky130_fd_pr__res_high_po_1p41 l=2.85                                                 $ 0.91 kohm, swing under 0.5 V at fast
XRLN          VDD          OUTN                      VSS  sky130_fd_pr__res_high_po_1p41 l=2.85                                                 $ 0.91 kohm, swing under 0.5 V at fast

* ----------------------------------------------------------------------------
* Local clock from the output
* ----------------------------------------------------------------------------
* The comparator output swings from its tail node to VDD, and that range
* falls by about 0.2 V from 125 to -40 C while a fixed inverter's trip
* rises. The first inverter is therefore AC coupled and held at its own
* trip by a poly resistor from its output, and the second is built of the
* same devices, skewed a little low, so it trips near the middle of the
* first one's swing. Both use low-Vt devices because at ss and -40 C
* standard-Vt devices biased at their trip carry too little current to
* switch at 1 GHz.
* The first inverter inverts once more, so the comparator's inputs are
* crossed and the clock keeps its phase against the output.
XMOP          mirror       OUTN         sense_tail   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ switches fully on 0.25 V at typical
XMON          amplified    OUTP         sense_tail   VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ switches fully on 0.25 V at typical
XMOT          sense_tail   bias         VSS          VSS  sky130_fd_pr__nfet_01v8     w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58         $ 90 uA, 3x reference; at 60 uA code steps failed at both slow points
XMOM          mirror       mirror       VDD          VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58          $ mirror load
XMOA          amplified    mirror       VDD          VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58          $ mirror load
XCCOUPLE      amplified    coupled                        sky130_fd_pr__cap_mim_m3_1  w=6    l=6                                                $ about 72 fF against 18 fF of drawn wire and the gates on coupled
XRSELF        amplified_n  coupled                   VSS  sky130_fd_pr__res_xhigh_po_0p35 l=20                                              $ about 120 kohm, 12 ns with XCCOUPLE and the gates
XMPAI         amplified_n  coupled      VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 ad=0.87  as=0.87  pd=6.58  ps=6.58          $ the low-Vt PMOS's shortest gate; at 2 um the clock was low for 38 % of the period at ss and -40 C
XMNAI         amplified_n  coupled      VSS          VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58          $ 2:1 against XMPAI
XMPSK         clock_n      amplified_n  VDD          VDD  sky130_fd_pr__pfet_01v8_lvt w=6.6  l=0.35 ad=1.914 as=1.914 pd=13.78 ps=13.78         $ 2.2x XMPAI; drives the clock driver, the load gate and 25 fF of drawn wire
XMNSK         clock_n      amplified_n  VSS          VSS  sky130_fd_pr__nfet_01v8_lvt w=4.4  l=0.15 ad=1.276 as=1.276 pd=9.38  ps=9.38          $ 1.5:1, trips a little under the first: the clock low lasts about 500 ps at ss and -40 C, so the sample flops take a code on the first edge
XMPCK         clock        clock_n      VDD          VDD  sky130_fd_pr__pfet_01v8     w=12   l=0.15 ad=3.48  as=3.48  pd=24.58 ps=24.58         $ full swing on 80 fF of drawn clock wire
XMNCK         clock        clock_n      VSS          VSS  sky130_fd_pr__nfet_01v8     w=6    l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58         $ full swing on 80 fF of drawn clock wire

* ----------------------------------------------------------------------------
* Code samples on two successive edges
* ----------------------------------------------------------------------------
XA5           C5           clock        newer_n5     VDD VSS pi6_flop
XA4           C4           clock        newer_n4     VDD VSS pi6_flop
XA3           C3           clock        newer_n3     VDD VSS pi6_flop
XA2           C2           clock        newer_n2     VDD VSS pi6_flop
XA1           C1           clock        newer_n1     VDD VSS pi6_flop
XA0           C0           clock        newer_n0     VDD VSS pi6_flop
XAI5          newer_n5     newer5       VDD VSS pi6_inv
XAI4          newer_n4     newer4       VDD VSS pi6_inv
XAI3          newer_n3     newer3       VDD VSS pi6_inv
XAI2          newer_n2     newer2       VDD VSS pi6_inv
XAI1          newer_n1     newer1       VDD VSS pi6_inv
XAI0          newer_n0     newer0       VDD VSS pi6_inv
XB5           newer5       clock        older_n5     VDD VSS pi6_flop
XB4           newer4       clock        older_n4     VDD VSS pi6_flop
XB3           newer3       clock        older_n3     VDD VSS pi6_flop
XB2           newer2       clock        older_n2     VDD VSS pi6_flop
XB1           newer1       clock        older_n1     VDD VSS pi6_flop
XB0           newer0       clock        older_n0     VDD VSS pi6_flop
XBI5          older_n5     older5       VDD VSS pi6_buffer
XBI4          older_n4     older4       VDD VSS pi6_buffer
XBI3          older_n3     older3       VDD VSS pi6_buffer
XBI2          older_n2     older2       VDD VSS pi6_buffer
XBI1          older_n1     older1       VDD VSS pi6_buffer
XBI0          older_n0     older0       VDD VSS pi6_buffer

* Pseudo-NMOS match line: a bit that differs between the two samples
* pulls it low. It draws current only in the cycles after a code change.
XMD5A         match        newer_n5     differ5a     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD5B         differ5a     older5       VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD5C         match        newer5       differ5c     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD5D         differ5c     older_n5     VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD4A         match        newer_n4     differ4a     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD4B         differ4a     older4       VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD4C         match        newer4       differ4c     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD4D         differ4c     older_n4     VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD3A         match        newer_n3     differ3a     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD3B         differ3a     older3       VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD3C         match        newer3       differ3c     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD3D         differ3c     older_n3     VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD2A         match        newer_n2     differ2a     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD2B         differ2a     older2       VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD2C         match        newer2       differ2c     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD2D         differ2c     older_n2     VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD1A         match        newer_n1     differ1a     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD1B         differ1a     older1       VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD1C         match        newer1       differ1c     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD1D         differ1c     older_n1     VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD0A         match        newer_n0     differ0a     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD0B         differ0a     older0       VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD0C         match        newer0       differ0c     VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMD0D         differ0c     older_n0     VSS          VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58          $ two in series pull match under 0.2 V against XMMATCH
XMMATCH       match        VSS          VDD          VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58          $ rises on 35 fF of drawn wire within the clock low half; one differing bit pulls match to 0.07 to 0.18 V

* The update latch opens in the low half of the clock when the samples
* agree. Its input comes from the older bank, which holds until the next
* rising edge, so closing the latch races nothing.
* The load gate trips near 0.6 V on the match line. The pull-up is slowest
* at slow, and a mid-rail trip there held the update back by 120 ps, into
* the next output crossing.
XMLOADC       load_n       clock_n      load_inner   VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58          $ two in series: 35 fF of drawn wire and 21 um of latch gates early in the clock low half
XMLOADM       load_inner   match        VSS          VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58          $ trips near 0.6 V on the match line
XMLOADP       load_n       clock_n      VDD          VDD  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58          $ closes the latch within the clock high on 35 fF of drawn wire and 21 um of latch gates
XMLOADQ       load_n       match        VDD          VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42          $ minimum, keeps the trip low

* ----------------------------------------------------------------------------
* Fold and update
* ----------------------------------------------------------------------------
* The latch holds Gray quadrant bits and the step folded by the odd
* quadrant bit: a quadrant boundary changes one latch bit, and every
* one-code step moves one unit.
XFG0          older5       older_n5     older4       older_n4     gray0_next   VDD VSS pi6_xor
XFK3          older3       older_n3     older4       older_n4     fold3_next   VDD VSS pi6_xor
XFK2          older2       older_n2     older4       older_n4     fold2_next   VDD VSS pi6_xor
XFK1          older1       older_n1     older4       older_n4     fold1_next   VDD VSS pi6_xor
XFK0          older0       older_n0     older4       older_n4     fold0_next   VDD VSS pi6_xor
XU5           older5       load_n       gray1_stored VDD VSS pi6_latch
XU4           gray0_next   load_n       gray0_stored VDD VSS pi6_latch
XU3           fold3_next   load_n       fold3_stored VDD VSS pi6_latch
XU2           fold2_next   load_n       fold2_stored VDD VSS pi6_latch
XU1           fold1_next   load_n       fold1_stored VDD VSS pi6_latch
XU0           fold0_next   load_n       fold0_stored VDD VSS pi6_latch

* Every latch output passes two drivers, so the sign switches and the
* unit switches move within a gate delay of each other; the weak latch
* outputs must not see the wide sign and row switches.
XDGRAY1N      gray1_stored gray1_n      VDD VSS pi6_drive
XDGRAY1       gray1_n      gray1        VDD VSS pi6_drive
XDGRAY0N      gray0_stored gray0_n      VDD VSS pi6_drive
XDGRAY0       gray0_n      gray0        VDD VSS pi6_drive
XDFOLD3N      fold3_stored fold3_n      VDD VSS pi6_drive
XDFOLD3       fold3_n      fold3        VDD VSS pi6_drive
XUI2          fold2_stored fold2_n      VDD VSS pi6_drive
XUB2          fold2_n      fold2        VDD VSS pi6_drive
XUI1          fold1_stored fold1_n      VDD VSS pi6_drive
XUB1          fold1_n      fold1        VDD VSS pi6_drive
XUI0          fold0_stored fold0_n      VDD VSS pi6_drive
XUB0          fold0_n      fold0        VDD VSS pi6_drive

* ----------------------------------------------------------------------------
* Decode
* ----------------------------------------------------------------------------
XODD          gray1        gray1_n      gray0        gray0_n      odd          VDD VSS pi6_xor
XODDN         odd          odd_n        VDD VSS pi6_inv

* partial row
XRON0         fold3        fold2        row_on0      VDD VSS pi6_nor2
XRON1         fold3        fold2_n      row_on1      VDD VSS pi6_nor2
XRON2         fold3_n      fold2        row_on2      VDD VSS pi6_nor2
XRON3         fold3_n      fold2_n      row_on3      VDD VSS pi6_nor2
XROFF0        row_on0      row_off0     VDD VSS pi6_drive
XROFF1        row_on1      row_off1     VDD VSS pi6_drive
XROFF2        row_on2      row_off2     VDD VSS pi6_drive
XROFF3        row_on3      row_off3     VDD VSS pi6_drive

* columns of the partial row
XCOL0         fold1        fold0        column_i0    VDD VSS pi6_nor2
XCOL0Q        column_i0    column_q0    VDD VSS pi6_inv
XCOL2         fold1        fold0        column_i2    VDD VSS pi6_nand2
XCOL2Q        column_i2    column_q2    VDD VSS pi6_inv

.ends pi6
