* ============================================================================
* dqs_gate.spice   DQS preamble gate with low-time qualification
* ============================================================================
.subckt dqs_gate DQS GATE_EN GATE_OPEN VDD VSS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
XMa_n   dqsb  DQS   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ light load on DQS
XMa_p   dqsb  DQS   VDD   VDD  sky130_fd_pr__pfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ strong, small against Rtime
XMb_n   dqsd  dqsb  VSS   VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives the reset switch
XMb_p   dqsd  dqsb  VDD   VDD  sky130_fd_pr__pfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives the reset switch

* ----------------------------------------------------------------------------
* Low-time timer
* ----------------------------------------------------------------------------
* The ramp charges through a poly resistor into a gate-oxide capacitor while
* DQS is low. A MIM capacitor would rise with the resistor at the slow
* corner, where thin oxide thickens instead.
XRtime  dqsb  ramp  VSS  sky130_fd_pr__res_high_po  w=0.5 l=22     $ 15 kohm
XMcap   ramp  VDD   ramp  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2.3 l=2    ad=0.67  as=0.67  pd=5.18  ps=5.18   $ 38 fF, inverted up to VDD - Vtn
XMrst   ramp  dqsd  VSS   VSS  sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ clears the ramp in 100 ps

* ----------------------------------------------------------------------------
* Armed latch
* ----------------------------------------------------------------------------
* setb = NAND(ramp, GATE_EN), ratioed
* The ramp is sensed near the NMOS threshold rather than at VDD/2, because
* that threshold drops at the hot slow corner and takes out part of the RC
* spread there.
XMe_p1  setb  VSS     VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5 l=1    ad=0.15  as=0.15  pd=1.58  ps=1.58   $ always-on load, trips near Vtn
XMe_p2  setb  GATE_EN VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMe_n1  setb  GATE_EN se   VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ strong against the load
XMe_n2  se    ramp    VSS  VSS  sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ strong against the load

* armed = NAND(setb, armedb)
XMf_p1  armed  setb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMf_p2  armed  armedb VDD  VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMf_n1  armed  setb   fe   VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min
XMf_n2  fe     armedb VSS  VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min

* armedb = NAND(armed, GATE_EN)
XMg_p1  armedb armed   VDD VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMg_p2  armedb GATE_EN VDD VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMg_n1  armedb armed   ge  VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min
XMg_n2  ge     GATE_EN VSS VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min

* ----------------------------------------------------------------------------
* Open latch
* ----------------------------------------------------------------------------
* The set side takes DQS straight from the receiver and GATE_OPEN is the
* latch node itself, two gates in all, to keep the opening delay short.
* opset = NAND(armed, DQS)
XMh_p1  opset  armed   VDD VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMh_p2  opset  DQS     VDD VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMh_n1  opset  armed   he  VSS  sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, fast open
XMh_n2  he     DQS     VSS VSS  sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, fast open

* GATE_OPEN = NAND(opset, openb)
XMk_p1  GATE_OPEN opset VDD VDD  sky130_fd_pr__pfet_01v8  w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ synchroniser and 100 um
XMk_p2  GATE_OPEN openb VDD VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ holds the state
XMk_n1  GATE_OPEN opset ke  VSS  sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, clears on GATE_EN
XMk_n2  ke     openb   VSS VSS  sky130_fd_pr__nfet_01v8  w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series pair, clears on GATE_EN

* openb = NAND(GATE_OPEN, GATE_EN)
XMm_p1  openb  GATE_OPEN VDD VDD  sky130_fd_pr__pfet_01v8  w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMm_p2  openb  GATE_EN VDD VDD  sky130_fd_pr__pfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum
XMm_n1  openb  GATE_OPEN me  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min
XMm_n2  me     GATE_EN VSS VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series pair, 2x min

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_DQS      DQS       VSS  1.5f   $ wire, about 10 um
Cw_GATE_EN  GATE_EN   VSS  3f     $ wire, about 20 um
Cw_dqsd     dqsd      VSS  1.5f   $ wire, about 10 um
Cw_ramp     ramp      VSS  0.8f   $ wire, about 5 um
Cw_GATE_OPEN GATE_OPEN VSS 1.5f   $ wire, about 10 um
.ends dqs_gate
