* ============================================================================
* dqs_gate.spice   DQS preamble gate with low-time qualification
* ============================================================================
.subckt dqs_gate DQS GATE_EN GATE_OPEN VDD VSS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
XMa_n   dqsb  DQS   VSS   VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ light load on DQS
XMa_p   dqsb  DQS   VDD   VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives the precharge switch

* ----------------------------------------------------------------------------
* Low-time timer
* ----------------------------------------------------------------------------
* The ramp is held at VDD while DQS is high and falls through Rtime while it
* is low. A ratioed NMOS senses it near 0.7 V, a level that follows neither
* VDD nor the PMOS threshold, so at slow, where Rtime is highest, the lower
* VDD leaves less to discharge. The capacitor is gate oxide, because a MIM
* capacitor would rise with the resistor at slow.
XRtime  DQS   ramp  VSS  sky130_fd_pr__res_high_po  w=0.5 l=10     $ 7.4 kohm, about 0.6 ns to the trip with Mcap
XMcap   VSS   ramp  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  w=3   l=3    ad=0.87  as=0.87  pd=6.58  ps=6.58   $ 70 fF, inverted down to the trip
XMpre   ramp  dqsb  VDD   VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ past the trip 0.1 ns after a rise, 90 % in 0.4 ns

* long rises once the ramp is below the trip
XMs_n   long  ramp  VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ strong against the load, trips near Vtn
XMs_p   long  VSS   VDD   VDD  sky130_fd_pr__pfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ always-on load, 45 uA while DQS is high

* ----------------------------------------------------------------------------
* Armed latch
* ----------------------------------------------------------------------------
* setb = NAND(long, GATE_EN)
XMe_p1  setb  long    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMe_p2  setb  GATE_EN VDD  VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMe_n1  setb  GATE_EN se   VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, 2x min
XMe_n2  se    long    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, 2x min

* armed = NAND(setb, armedb)
XMf_p1  armed  setb   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ sets before the ramp is refilled
XMf_p2  armed  armedb VDD  VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMf_n1  armed  setb   fe   VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, 2x min
XMf_n2  fe     armedb VSS  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, 2x min

* armedb = NAND(armed, GATE_EN)
XMg_p1  armedb armed   VDD VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMg_p2  armedb GATE_EN VDD VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMg_n1  armedb armed   ge  VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min
XMg_n2  ge     GATE_EN VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min

* ----------------------------------------------------------------------------
* Open latch
* ----------------------------------------------------------------------------
* The set side takes DQS straight from the receiver and GATE_OPEN is the
* latch node itself, two gates in all, to keep the opening delay short.
* opset = NAND(armed, DQS)
XMh_p1  opset  armed   VDD VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMh_p2  opset  DQS     VDD VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMh_n1  opset  armed   he  VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, fast open
XMh_n2  he     DQS     VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, fast open

* GATE_OPEN = NAND(opset, openb)
XMk_p1  GATE_OPEN opset VDD VDD  sky130_fd_pr__pfet_01v8    w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ synchroniser and 100 um
XMk_p2  GATE_OPEN openb VDD VDD  sky130_fd_pr__pfet_01v8    w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ holds the state
XMk_n1  GATE_OPEN opset ke  VSS  sky130_fd_pr__nfet_01v8    w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, clears on GATE_EN
XMk_n2  ke     openb   VSS VSS  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, clears on GATE_EN

* openb = NAND(GATE_OPEN, GATE_EN)
XMm_p1  openb  GATE_OPEN VDD VDD  sky130_fd_pr__pfet_01v8   w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMm_p2  openb  GATE_EN VDD VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMm_n1  openb  GATE_OPEN me  VSS  sky130_fd_pr__nfet_01v8   w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min
XMm_n2  me     GATE_EN VSS VSS  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_DQS       DQS       VSS  1.5f   $ wire, about 10 um
Cw_GATE_EN   GATE_EN   VSS  3f     $ wire, about 20 um
Cw_dqsb      dqsb      VSS  0.8f   $ wire, about 5 um
Cw_ramp      ramp      VSS  0.8f   $ wire, about 5 um
Cw_GATE_OPEN GATE_OPEN VSS  1.5f   $ wire, about 10 um
.ends dqs_gate
