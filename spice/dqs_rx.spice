* ============================================================================
* dqs_rx.spice   DQS differential receiver, biased toward high
* ============================================================================
.subckt dqs_rx INP INN OUT VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XRref   VDD   nbias VSS  sky130_fd_pr__res_high_po  w=0.5 l=70     $ 25 uA reference
XMbias  nbias nbias VSS  VSS  sky130_fd_pr__nfet_01v8      w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ long L, mirror accuracy
XMtail1 tail1 nbias VSS  VSS  sky130_fd_pr__nfet_01v8      w=16  l=1    ad=4.64  as=4.64  pd=32.58 ps=32.58  $ 8x, 200 uA
XMtail2 tail2 nbias VSS  VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 10x, 250 uA, slews x

* ----------------------------------------------------------------------------
* Offset divider
* ----------------------------------------------------------------------------
* INN reaches its gate through a divider of about 2.5 %, so 0 V differential
* reads as INP 45 mV above INN at a VDDQ common mode, and the second stage
* adds about 5 mV. INP has the same series arm.
XRsp    INP   gatep VSS  sky130_fd_pr__res_high_po  w=2   l=1.6    $ matches the INN series arm
XRsn    INN   gaten VSS  sky130_fd_pr__res_high_po  w=2   l=1.6    $ upper arm, 0.45 kohm
XRsh    gaten VSS   VSS  sky130_fd_pr__res_high_po  w=2   l=118    $ lower arm, 19 kohm

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XMinp   d1    gatep tail1 VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 5 um2, random offset
XMinn   d2    gaten tail1 VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 5 um2, random offset
XRl1    VDD   d1    VSS  sky130_fd_pr__res_high_po  w=1   l=8      $ 0.3 V drop keeps the pair saturated at VDDQ
XRl2    VDD   d2    VSS  sky130_fd_pr__res_high_po  w=1   l=8      $ 0.3 V drop keeps the pair saturated at VDDQ

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMs2p   m3    d2    tail2 VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ lvt, headroom under d1 and d2
XMs2n   m4    d1    tail2 VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58   $ lvt, headroom under d1 and d2
XMd3    m3    m3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ lvt diode, low drop
XMd4    m4    m4    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ lvt diode, low drop
XMm5    x     m3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1:1 mirror
XMm6    m6    m4    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=4   l=0.35 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 1:1 mirror
XMd7    m6    m6    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ return mirror
XMm8    x     m6    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ return mirror

* Each diode is kept on by a small sink, because a mirror that shuts off
* recovers slowly and stretches every edge.
XMkeep3 m3    nbias VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1x, 25 uA
XMkeep4 m4    nbias VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1x, 25 uA

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
XMi1n   xb    x     VSS   VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small load on x
XMi1p   xb    x     VDD   VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ small load on x
XMi2n   OUT   xb    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ drives the gate and 50 um
XMi2p   OUT   xb    VDD   VDD  sky130_fd_pr__pfet_01v8      w=4   l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ drives the gate and 50 um

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
Cw_INP  INP   VSS  2f     $ wire, about 15 um
Cw_INN  INN   VSS  2f     $ wire, about 15 um
Cw_d1   d1    VSS  1.5f   $ wire, about 10 um
Cw_d2   d2    VSS  1.5f   $ wire, about 10 um
Cw_x    x     VSS  0.8f   $ wire, about 5 um
Cw_OUT  OUT   VSS  1.5f   $ wire, about 10 um
.ends dqs_rx
