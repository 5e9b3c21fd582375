* ============================================================================
* package.spice   package supply rail and on-die decoupling
* ============================================================================

* ----------------------------------------------------------------------------
* Package rail, one of VDD, VDDQ and VSS
* ----------------------------------------------------------------------------
.subckt package_rail BOARD DIE
Rrail   BOARD  mid    0.1
Lrail   mid    DIE    1n
.ends package_rail

* ----------------------------------------------------------------------------
* On-die decoupling
* ----------------------------------------------------------------------------
.subckt die_decap DIE VSSDIE
Resr    DIE    mid    0.2
Cdecap  mid    VSSDIE 1n
.ends die_decap
