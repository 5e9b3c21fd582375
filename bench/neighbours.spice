* ============================================================================
* neighbours.spice   VDD loads of the seven neighbouring slices
* ============================================================================
* Their VDDQ loads (subcircuit neighbours_vddq) carry PRBS patterns and are
* written for each run by duffel.stimulus.neighbour_odt_subckt.

* ----------------------------------------------------------------------------
* Replay of this slice's VDD current
* ----------------------------------------------------------------------------
* Vsense sits between the die VDD node (DIE) and this slice's VDD net (SLICE)
* and carries the slice's whole VDD current. Seven matched lossless lines
* delay it by a different whole number of bits each, which gives every
* neighbour the slice's own current on a shifted PRBS. The delays are even,
* so whole 1 GHz periods, to keep the neighbours' clock currents in phase
* with this slice's as they are on the die, and end within 40 ns, so every
* neighbour switches by the end of the preamble. Each copy is drawn from DIE
* into VSS (the die VSS node). active=0 leaves the neighbours quiet.
.subckt neighbours_vdd DIE SLICE VSS active=1 ui=500p
+ bits1=14 bits2=26 bits3=34 bits4=46 bits5=58 bits6=66 bits7=78

* sense, 50 V/A into each line
Vsense   DIE     SLICE  0
Hsense   sense   0      Vsense 50

* delay lines, 25 V/A at the far end
Rsend1   sense   send1  50
Tdelay1  send1 0 far1 0 z0=50 td={bits1*ui} rel=10
Rfar1    far1    0      50
Rsend2   sense   send2  50
Tdelay2  send2 0 far2 0 z0=50 td={bits2*ui} rel=10
Rfar2    far2    0      50
Rsend3   sense   send3  50
Tdelay3  send3 0 far3 0 z0=50 td={bits3*ui} rel=10
Rfar3    far3    0      50
Rsend4   sense   send4  50
Tdelay4  send4 0 far4 0 z0=50 td={bits4*ui} rel=10
Rfar4    far4    0      50
Rsend5   sense   send5  50
Tdelay5  send5 0 far5 0 z0=50 td={bits5*ui} rel=10
Rfar5    far5    0      50
Rsend6   sense   send6  50
Tdelay6  send6 0 far6 0 z0=50 td={bits6*ui} rel=10
Rfar6    far6    0      50
Rsend7   sense   send7  50
Tdelay7  send7 0 far7 0 z0=50 td={bits7*ui} rel=10
Rfar7    far7    0      50

* neighbour loads
Gload1   DIE     VSS    far1 0 {active/25}
Gload2   DIE     VSS    far2 0 {active/25}
Gload3   DIE     VSS    far3 0 {active/25}
Gload4   DIE     VSS    far4 0 {active/25}
Gload5   DIE     VSS    far5 0 {active/25}
Gload6   DIE     VSS    far6 0 {active/25}
Gload7   DIE     VSS    far7 0 {active/25}
.ends neighbours_vdd
