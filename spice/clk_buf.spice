* ============================================================================
* clk_buf.spice   CML to CMOS clock converter and driver
* ============================================================================
.subckt clk_buf INP INN CK CKB VDD VSS

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The CML common mode moves with the interpolator's load, so each side is
* AC coupled and biased at its own inverter's trip point.
XCP  INP gate_p   sky130_fd_pr__cap_mim_m3_1 w=6 l=6      $ about 75 fF, 99 % of the swing at 1 GHz
XCN  INN gate_n   sky130_fd_pr__cap_mim_m3_1 w=6 l=6      $ matches XCP
Cw_INP   INP    VSS 4f                                   $ wire, about 20 um, and bottom plate
Cw_INN   INN    VSS 4f                                   $ wire, about 20 um, and bottom plate

* ----------------------------------------------------------------------------
* Trip-point replica and bias
* ----------------------------------------------------------------------------
* Both gates are biased from a shorted replica of the first inverter, not
* from their own outputs: an inverter's output average sits off its trip
* point for a large sine, and that offset would show up as duty error.
XMPR   trip   trip   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ copy of XMP1P
XMNR   trip   trip   VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ copy of XMN1P
XRBP   trip   gate_p VSS sky130_fd_pr__res_high_po w=0.35 l=21                                $ about 20 kOhm, 100 MHz corner
XRBN   trip   gate_n VSS sky130_fd_pr__res_high_po w=0.35 l=21                                $ matches XRBP
Cw_trip  trip   VSS 2f                                   $ wire, about 15 um

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* Low-Vt devices keep the stage biased at ss and -40 C, where a standard-Vt
* inverter at its trip point carries under 2 uA and loses its gain at 1 GHz.
XMP1P  amp_p gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ trip near stage 2's
XMN1P  amp_p gate_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ small, limits bias current
XMP1N  amp_n gate_n VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matches XMP1P
XMN1N  amp_n gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ matches XMN1P

* ----------------------------------------------------------------------------
* Second stage and cross coupling
* ----------------------------------------------------------------------------
XMP2P  mid_p amp_p VDD VDD sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ wider than 2:1, centres the duty
XMN2P  mid_p amp_p VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ 1.5x first stage
XMP2N  mid_n amp_n VDD VDD sky130_fd_pr__pfet_01v8 w=2.8  l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ matches XMP2P
XMN2N  mid_n amp_n VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ matches XMN2P

* Weak cross-coupled pair holds mid_p and mid_n complementary, so both
* sides switch together and the CK to CKB spacing stays at half a cycle.
XMPXP  mid_n mid_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, no hysteresis at 250 mV
XMNXP  mid_n mid_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMPXN  mid_p mid_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak
XMNXN  mid_p mid_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak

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
