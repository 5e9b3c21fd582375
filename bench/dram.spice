* ============================================================================
* dram.spice   DRAM pin driver and write termination
* ============================================================================

* ----------------------------------------------------------------------------
* Read driver
* ----------------------------------------------------------------------------
* SRC carries the pin's open-circuit voltage (0 to VDDQ, 80 ps edges) and EN
* the enable (0 to 1 V). The driver is a Norton source whose conductance
* scales with EN, so a slow EN ramp takes the pin to Hi-Z smoothly.
.subckt dram_driver PIN SRC EN
Bdrive  0    PIN  I = min(max(v(EN), 0), 1)*(v(SRC) - v(PIN))/40
Cpin    PIN  0    250f
.ends dram_driver

* ----------------------------------------------------------------------------
* Write termination
* ----------------------------------------------------------------------------
.subckt dram_term PIN VDDQ
Rterm   PIN  VDDQ 60
Cpin    PIN  0    250f
.ends dram_term
