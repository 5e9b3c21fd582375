* ============================================================================
* dq_pad.spice   DQ pad with ESD diodes and trimmed termination
* ============================================================================
.subckt dq_pad PAD OUT T4 T3 T2 T1 T0 VDDQ VSS

* ----------------------------------------------------------------------------
* ESD diodes
* ----------------------------------------------------------------------------
* The kit's ESD variants are used because the plain diodes carry picoohms of
* series resistance, which stalls transients on any node they sit on.
Xesd_n         VSS       PAD       sky130_fd_pr__diode_pw2nd_05v5_esd  area=72.7 perim=120                                   $ 100 fF at VREF, model scales area by 1.54
Xesd_p         PAD       VDDQ      sky130_fd_pr__diode_pd2nw_05v5_esd  area=93.5 perim=152                                   $ 100 fF at VREF, model scales area by 1.54

* ----------------------------------------------------------------------------
* Termination
* ----------------------------------------------------------------------------
* Legs 0 to 2 give 73 ohm, leg 3 brings it to 60 ohm and leg 4 to 49 ohm at
* typical. Codes 3, 4 and 5 thus step by about 1.22, the square root of a
* leg's spread from fast to slow, so every corner has a code near 60 ohm.
* The poly widths hold the current density to 1.4 mA/um, which legs 0 to 2
* reach at the lowest pad level at fast.

* gate inverters, static
XPinv0         ODT_G0    T0        VDDQ  VDDQ  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58      $ about 1 ns into the switch gate
XNinv0         ODT_G0    T0        VSS   VSS   sky130_fd_pr__nfet_01v8  w=1   l=0.15 nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1 ns into the switch gate
XPinv1         ODT_G1    T1        VDDQ  VDDQ  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58      $ about 1 ns into the switch gate
XNinv1         ODT_G1    T1        VSS   VSS   sky130_fd_pr__nfet_01v8  w=1   l=0.15 nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1 ns into the switch gate
XPinv2         ODT_G2    T2        VDDQ  VDDQ  sky130_fd_pr__pfet_01v8  w=2   l=0.15 nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58      $ about 1 ns into the switch gate
XNinv2         ODT_G2    T2        VSS   VSS   sky130_fd_pr__nfet_01v8  w=1   l=0.15 nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1 ns into the switch gate
XPinv3         ODT_G3    T3        VDDQ  VDDQ  sky130_fd_pr__pfet_01v8  w=1   l=0.15 nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 1 ns into the switch gate
XNinv3         ODT_G3    T3        VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1   ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 1 ns into the switch gate
XPinv4         ODT_G4    T4        VDDQ  VDDQ  sky130_fd_pr__pfet_01v8  w=1   l=0.15 nf=1   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ about 0.5 ns into the switch gate
XNinv4         ODT_G4    T4        VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5 l=0.15 nf=1   ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 0.5 ns into the switch gate

* The switches are high-Vt against leakage with the legs off at fast and 125 C.
* Their fingers are 8 um or wider because the kit's high-Vt PMOS with 5 um
* fingers reads over twice the resistance at ff that it has with 7 um.

* legs 0 to 2, 219 ohm each
* Legs that are on at every corner get a switch of a tenth of the leg. The
* pad then sees its drain and channel through the poly only weakly, and the
* leg stays linear over the swing.
XPodt0         ODT_M0    ODT_G0    VDDQ  VDDQ  sky130_fd_pr__pfet_01v8_hvt  w=160 l=0.15 nf=20   ad=23.2 as=25.52 pd=165.8 ps=182.4 $ about 24 ohm, a tenth of the leg
Xrodt0         ODT_M0    PAD       sky130_fd_pr__res_generic_po  w=4.4 l=15.1 r=26.7                                         $ 167 ohm body, r: two heads of 12 licons
XPodt1         ODT_M1    ODT_G1    VDDQ  VDDQ  sky130_fd_pr__pfet_01v8_hvt  w=160 l=0.15 nf=20   ad=23.2 as=25.52 pd=165.8 ps=182.4 $ about 24 ohm, a tenth of the leg
Xrodt1         ODT_M1    PAD       sky130_fd_pr__res_generic_po  w=4.4 l=15.1 r=26.7                                         $ 167 ohm body, r: two heads of 12 licons
XPodt2         ODT_M2    ODT_G2    VDDQ  VDDQ  sky130_fd_pr__pfet_01v8_hvt  w=160 l=0.15 nf=20   ad=23.2 as=25.52 pd=165.8 ps=182.4 $ about 24 ohm, a tenth of the leg
Xrodt2         ODT_M2    PAD       sky130_fd_pr__res_generic_po  w=4.4 l=15.1 r=26.7                                         $ 167 ohm body, r: two heads of 12 licons

* leg 3, 337 ohm
XPodt3         ODT_M3    ODT_G3    VDDQ  VDDQ  sky130_fd_pr__pfet_01v8_hvt  w=55 l=0.15 nf=6     ad=7.975 as=10.63 pd=56.74 ps=75.65 $ about 70 ohm, a fifth of the leg, off only at fast
Xrodt3         ODT_M3    PAD       sky130_fd_pr__res_generic_po  w=2.9 l=13.2 r=40                                           $ 224 ohm body, r: two heads of 8 licons

* leg 4, 276 ohm
* Leg 4 is off at typical, where its drain loads the pad fully, and on at
* slow, where the pad sees the switch through the poly. A switch of two
* fifths of the leg balances the two.
XPodt4         ODT_M4    ODT_G4    VDDQ  VDDQ  sky130_fd_pr__pfet_01v8_hvt  w=32 l=0.15 nf=4     ad=4.64 as=6.96 pd=33.16 ps=49.74 $ about 120 ohm, two fifths of the leg
Xrodt4         ODT_M4    PAD       sky130_fd_pr__res_generic_po  w=3.5 l=7.57 r=35.6                                         $ 106 ohm body, r: two heads of 9 licons

* poly over field, heads included
Cpoly_ODT_M0   ODT_M0    VSS       4f                                                                                        $ half of 76 um2
Cpoly_ODT_M1   ODT_M1    VSS       4f                                                                                        $ half of 76 um2
Cpoly_ODT_M2   ODT_M2    VSS       4f                                                                                        $ half of 76 um2
Cpoly_ODT_M3   ODT_M3    VSS       2.4f                                                                                      $ half of 44 um2
Cpoly_ODT_M4   ODT_M4    VSS       1.8f                                                                                      $ half of 34 um2
Cpoly_PAD      PAD       VSS       16.2f                                                                                     $ pad halves of the five legs

* ----------------------------------------------------------------------------
* Series resistor to the slicers
* ----------------------------------------------------------------------------
Xrser          PAD       OUT       sky130_fd_pr__res_generic_po  w=4 l=2 r=30.4                                              $ 24 ohm body, r: two heads of 10 licons

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_PAD         PAD       VSS       10f                                                                                       $ wire, about 50 um along the legs
Cw_ODT_M0      ODT_M0    VSS       1.5f                                                                                      $ wire, about 10 um
Cw_ODT_M1      ODT_M1    VSS       1.5f                                                                                      $ wire, about 10 um
Cw_ODT_M2      ODT_M2    VSS       1.5f                                                                                      $ wire, about 10 um
Cw_ODT_M3      ODT_M3    VSS       1.5f                                                                                      $ wire, about 10 um
Cw_ODT_M4      ODT_M4    VSS       1.5f                                                                                      $ wire, about 10 um
Cw_ODT_G0      ODT_G0    VSS       3f                                                                                        $ wire, about 20 um
Cw_ODT_G1      ODT_G1    VSS       3f                                                                                        $ wire, about 20 um
Cw_ODT_G2      ODT_G2    VSS       3f                                                                                        $ wire, about 20 um
Cw_ODT_G3      ODT_G3    VSS       3f                                                                                        $ wire, about 20 um
Cw_ODT_G4      ODT_G4    VSS       3f                                                                                        $ wire, about 20 um
.ends dq_pad
