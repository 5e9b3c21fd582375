* ============================================================================
* clk_buf.spice   CML to CMOS clock converter and driver
* ============================================================================
.subckt clk_buf INP INN CK CKB VDD VSS

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The CML common mode moves with the interpolator's load, so each side is
* AC coupled into its own self-biased inverter.
XCP  INP gate_p   sky130_fd_pr__cap_mim_m3_1 w=6 l=6      $ about 75 fF, 97 % of the swing reaches the gate
XCN  INN gate_n   sky130_fd_pr__cap_mim_m3_1 w=6 l=6      $ matches XCP
Cw_INP   INP    VSS 4f                                   $ wire, about 20 um, and bottom plate
Cw_INN   INN    VSS 4f                                   $ wire, about 20 um, and bottom plate

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* Each inverter is biased at its own trip point through a resistor from its
* output, so its threshold mismatch never reaches the clock edges. Biased
* from a shared replica instead, each side's mismatch moved the edges of a
* 216 mV sine by about 8 ps per 5 mV.
XMAPP  first_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7  l=0.45 ad=0.203  as=0.203  pd=1.98 ps=1.98  $ narrow and long for little current at slow -40 C; its offset is cancelled
XMANP  first_p gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.16 ad=0.1508 as=0.1508 pd=1.62 ps=1.62  $ near minimum, keeps the gate load small
XMAPN  first_n gate_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7  l=0.45 ad=0.203  as=0.203  pd=1.98 ps=1.98  $ matches XMAPP
XMANN  first_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.16 ad=0.1508 as=0.1508 pd=1.62 ps=1.62  $ matches XMANP
XRAP   first_p gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=100                              $ 100 kOhm, settles within 20 ns
XRAN   first_n gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=100                              $ matches XRAP

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* Each input stage drives the other side's gain stage, so that after two
* inversions amp_p still falls as INP rises. The gain stage is AC coupled
* and self-biased as well, so amp_p swings nearly rail to rail about the
* trip point of the second stage.
XCCP   first_p second_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ about 33 fF, 2.5x the gain stage's gate
XCCN   first_n second_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ matches XCCP
Cw_second_p  second_p VSS 2f                                 $ wire, about 15 um across the pair
Cw_second_n  second_n VSS 2f                                 $ wire, about 15 um across the pair
XMBPP  amp_p second_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.15 l=0.6  ad=0.6235 as=0.6235 pd=4.88 ps=4.88  $ 1.3 um2, 9.6 mV of mismatch
XMBNP  amp_p second_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.27 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 0.27 um2, 10.5 mV of mismatch
XMBPN  amp_n second_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.15 l=0.6  ad=0.6235 as=0.6235 pd=4.88 ps=4.88  $ matches XMBPP
XMBNN  amp_n second_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.27 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ matches XMBNP
XRBP   amp_p second_p VSS sky130_fd_pr__res_high_po w=0.35 l=60                               $ 61 kOhm, settles within 20 ns
XRBN   amp_n second_n VSS sky130_fd_pr__res_high_po w=0.35 l=60                               $ matches XRBP

* ----------------------------------------------------------------------------
* Second stage and cross coupling
* ----------------------------------------------------------------------------
XMP2P  mid_p amp_p VDD VDD sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58  $ centres the duty against the low-Vt pull-down
XMN2P  mid_p amp_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.2  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ low Vt: a standard 1/0.15 device mismatched by 20 mV
XMP2N  mid_n amp_n VDD VDD sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58  $ matches XMP2P
XMN2N  mid_n amp_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.2  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ matches XMN2P

* Weak cross-coupled pair holds mid_p and mid_n complementary, so both
* sides switch together and the CK to CKB spacing stays at half a cycle.
XMPXP  mid_n mid_p VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42 ps=1.42  $ weak, no hysteresis at 250 mV
XMNXP  mid_n mid_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak; a standard 0.42/0.15 device mismatched by 55 mV
XMPXN  mid_p mid_n VDD VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122  as=0.122  pd=1.42 ps=1.42  $ weak
XMNXN  mid_p mid_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
XMP3P  pre_p mid_p VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ 3x taper
XMN3P  pre_p mid_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 3x taper
XMP4P  CK    pre_p VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6  $ 100 fF in 50 ps
XMN4P  CK    pre_p VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 100 fF in 50 ps
XMP3N  pre_n mid_n VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58  $ matches XMP3P
XMN3N  pre_n mid_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matches XMN3P
XMP4N  CKB   pre_n VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6  $ matches XMP4P
XMN4N  CKB   pre_n VSS VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ matches XMN4P

.ends clk_buf
