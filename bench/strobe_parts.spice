* ============================================================================
* strobe_parts.spice   package, strobe line and DRAM pin for the strobe bench
* ============================================================================

* ----------------------------------------------------------------------------
* Package and on-die decoupling
* ----------------------------------------------------------------------------
.subckt strobe_package VDD_BOARD VDDQ_BOARD VSS_BOARD VDD_DIE VDDQ_DIE VSS_DIE
Rvdd    VDD_BOARD  vdd_mid   0.1
Lvdd    vdd_mid    VDD_DIE   1n
Rvddq   VDDQ_BOARD vddq_mid  0.1
Lvddq   vddq_mid   VDDQ_DIE  1n
Rvss    VSS_BOARD  vss_mid   0.1
Lvss    vss_mid    VSS_DIE   1n

* decoupling, 0.2 ohm ESR
Cdec_vdd   VDD_DIE   vdd_esr   1n
Resr_vdd   vdd_esr   VSS_DIE   0.2
Cdec_vddq  VDDQ_DIE  vddq_esr  1n
Resr_vddq  vddq_esr  VSS_DIE   0.2
.ends strobe_package

* ----------------------------------------------------------------------------
* Strobe line
* ----------------------------------------------------------------------------
* 50 ohm, 200 ps, about 4.7 dB at 1 GHz between 50 ohm ends
.subckt strobe_segment A B
Rdc     A     skin   0.1
Rskin   skin  body   20
Lskin   skin  body   1.5n
Lline   body  B      0.5n
Cline   B     0      0.2p
Rdiel   B     diel   50
Cdiel   diel  0      0.12p
.ends strobe_segment

.subckt strobe_line IN OUT
X1  IN  n1  strobe_segment
X2  n1  n2  strobe_segment
X3  n2  n3  strobe_segment
X4  n3  n4  strobe_segment
X5  n4  n5  strobe_segment
X6  n5  n6  strobe_segment
X7  n6  n7  strobe_segment
X8  n7  n8  strobe_segment
X9  n8  n9  strobe_segment
X10 n9  n10 strobe_segment
X11 n10 n11 strobe_segment
X12 n11 n12 strobe_segment
X13 n12 n13 strobe_segment
X14 n13 n14 strobe_segment
X15 n14 n15 strobe_segment
X16 n15 n16 strobe_segment
X17 n16 n17 strobe_segment
X18 n17 n18 strobe_segment
X19 n18 n19 strobe_segment
X20 n19 OUT strobe_segment
.ends strobe_line

* ----------------------------------------------------------------------------
* DRAM pin
* ----------------------------------------------------------------------------
* 40 ohm driver behind a switch that stays open while the strobe is undriven
.model strobe_release sw(vt=0.5 vh=0.1 ron=0.01 roff=1e12)

.subckt strobe_dram_pin LEVEL ENABLE PIN
Rdriver  LEVEL  driven  40
Srelease driven PIN ENABLE 0 strobe_release
Cpin     PIN    0       250f
.ends strobe_dram_pin
