* ============================================================================
* sa_slicer.spice   StrongARM data and edge slicer
* ============================================================================
.subckt sa_slicer INP INN CLK Q QB VDD VSS

* ----------------------------------------------------------------------------
* StrongARM core
* ----------------------------------------------------------------------------
* tail
XMtail  tail  CLK   VSS   VSS  sky130_fd_pr__nfet_01v8  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58  $ wider than the pair, short integration

* input pair
XMinp   dn    INP   tail  VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 1.2 um2, offset within the 15 fF load
XMinn   dp    inn_gate tail VSS  sky130_fd_pr__nfet_01v8  w=8    l=0.15 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 1.2 um2, offset within the 15 fF load

* The clock edge kicks both gates through the pair. INP sees the pad through
* dq_pad's series resistor, INN would see VREF's 12.7 pF, and the unequal dips
* would move the trip by 10 to 19 mV. A resistor of the same poly on INN
* makes the two dips alike.
Xrinn   INN   inn_gate  sky130_fd_pr__res_generic_po  w=4 l=3.4 r=30.4       $ 72 ohm: the pad's 55 ohm series resistor and 17 ohm of pad node
Cw_inn_gate inn_gate VSS 1f                                                  $ poly and wire, about 14 um2

* regenerative latch
XMln    outn  outp  dn    VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.2  ad=0.725  as=0.725  pd=5.58  ps=5.58   $ long L, 0.4 of its offset reaches the input
XMlp    outp  outn  dp    VSS  sky130_fd_pr__nfet_01v8  w=2.5  l=0.2  ad=0.725  as=0.725  pd=5.58  ps=5.58   $ long L, 0.4 of its offset reaches the input
XMhn    outn  outp  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78   $ small, the nfets regenerate
XMhp    outp  outn  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.6  l=0.15 ad=0.174  as=0.174  pd=1.78  ps=1.78   $ small, the nfets regenerate

* precharge
XMron   outn  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ resets within half a cycle
XMrop   outp  CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ resets within half a cycle
XMrdn   dn    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ min W, light on dn
XMrdp   dp    CLK   VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ min W, light on dp

* The floating tail keeps drawing charge through the pair during reset, so dn
* and dp never reach VDD and would remember the last decision. Equalizers
* short both pairs of nodes while CLK is low.
XMeqd   dn    CLK   dp    VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ min W, halves the memory
XMeqo   outn  CLK   outp  VDD  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ min W, halves the memory

* ----------------------------------------------------------------------------
* NAND SR latch
* ----------------------------------------------------------------------------
* The outn and outp nfets sit at the bottom of each stack, so that their gate
* load does not depend on the stored state.

* Q side, set by outn falling
XMqp1   Q     outn  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ fast rise into 3 fF
XMqp2   Q     QB    VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ keeper only
XMqn1   Q     QB    qs    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ keeper only, light on outn
XMqn2   qs    outn  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ keeper only, light on outn

* QB side, set by outp falling
XMbp1   QB    outp  VDD   VDD  sky130_fd_pr__pfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ fast rise into 3 fF
XMbp2   QB    Q     VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ keeper only
XMbn1   QB    Q     bs    VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ keeper only, light on outp
XMbn2   bs    outp  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58   $ keeper only, light on outp

* Left to the NAND stacks, the falling output would only start once the rising
* one is up, about 90 ps late at the slow corner. Instead set (outn inverted)
* pulls QB down and reset pulls Q down, alongside the rising output.
XMsp    set   outn  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 2:1 over the nfet, early switch
XMsn    set   outn  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ min W, light on outn
XMrp    reset outp  VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ 2:1 over the nfet, early switch
XMrn    reset outp  VSS   VSS  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ min W, light on outp
XMqbd   QB    set   VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ beats the 1.5 um pull-up half on
XMqd    Q     reset VSS   VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ beats the 1.5 um pull-up half on

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_INP  INP   VSS  1.5f   $ wire, about 10 um
Cw_INN  INN   VSS  1.5f   $ wire, about 10 um
Cw_CLK  CLK   VSS  1.5f   $ wire, about 10 um
Cw_outn outn  VSS  0.8f   $ wire, about 5 um
Cw_outp outp  VSS  0.8f   $ wire, about 5 um
Cw_Q    Q     VSS  1.5f   $ wire, about 10 um
Cw_QB   QB    VSS  1.5f   $ wire, about 10 um
.ends sa_slicer
