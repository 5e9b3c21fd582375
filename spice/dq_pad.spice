* ============================================================================
* dq_pad.spice   DQ pad with ESD diodes and switched termination
* ============================================================================
.subckt dq_pad PAD OUT ODT_EN VDDQ VSS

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
* gate inverter
XPinv          ODT_GATE  ODT_EN    VDDQ  VDDQ  sky130_fd_pr__pfet_01v8  w=4   l=0.15 nf=1   ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1 ns into the switch gate
XNinv          ODT_GATE  ODT_EN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2   l=0.15 nf=1   ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 ns into the switch gate

* switch and poly
XPodt          ODT_MID   ODT_GATE  VDDQ  VDDQ  sky130_fd_pr__pfet_01v8  w=300 l=0.15 nf=30  ad=43.5 as=46.4 pd=309 ps=329    $ about 11 ohm, keeps the 60 ohm linear
Xrodt          ODT_MID   PAD       sky130_fd_pr__res_generic_po  w=16 l=13.6 r=7.3                                           $ 41 ohm body, r: two heads of 44 licons
Cpoly_ODT_MID  ODT_MID   VSS       11.6f                                                                                     $ poly over field, half of 218 um2
Cpoly_PAD      PAD       VSS       11.6f                                                                                     $ poly over field, half of 218 um2

* ----------------------------------------------------------------------------
* Series resistor to the slicers
* ----------------------------------------------------------------------------
Xrser          PAD       OUT       sky130_fd_pr__res_generic_po  w=4 l=2 r=30.4                                              $ 24 ohm body, r: two heads of 10 licons

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_PAD         PAD       VSS       8f                                                                                        $ wire, about 40 um
Cw_ODT_MID     ODT_MID   VSS       3f                                                                                        $ wire, about 20 um
Cw_ODT_GATE    ODT_GATE  VSS       6f                                                                                        $ wire, about 40 um
.ends dq_pad
