* ============================================================================
* vref_gen.spice   VDDQ-referenced divider for the read slicers
* ============================================================================
.subckt vref_gen VREF VDDQ VSS

* ----------------------------------------------------------------------------
* Divider, ten equal units
* ----------------------------------------------------------------------------
* Equal units put the same head in every leg, so the heads drop out of the ratio.
Xtop1  VDDQ  TAP1  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit, 40 uA through ten
Xtop2  TAP1  TAP2  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xtop3  TAP2  VREF  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xbot1  VREF  TAP3  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xbot2  TAP3  TAP4  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xbot3  TAP4  TAP5  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xbot4  TAP5  TAP6  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xbot5  TAP6  TAP7  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xbot6  TAP7  TAP8  VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit
Xbot7  TAP8  VSS   VSS  sky130_fd_pr__res_high_po  w=1 l=12.66   $ 4.5 kohm unit

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
* Split 7 to 3 between VDDQ and VSS, the divider's own ratio, so VREF follows
* 0.7 VDDQ above the divider's corner (about 3 MHz) as well.
Xdec1  VREF  VDDQ  sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit, kickback under 5 mV at fast
Xdec2  VREF  VDDQ  sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec3  VREF  VDDQ  sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec4  VREF  VDDQ  sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec5  VREF  VDDQ  sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec6  VREF  VDDQ  sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec7  VREF  VDDQ  sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec8  VREF  VSS   sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec9  VREF  VSS   sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit
Xdec10 VREF  VSS   sky130_fd_pr__cap_mim_m3_1  w=25 l=25         $ 1.27 pF unit

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_VREF  VREF  VSS  15f                                          $ wire, about 80 um across the capacitor bank
.ends vref_gen
