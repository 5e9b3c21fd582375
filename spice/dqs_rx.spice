* ============================================================================
* dqs_rx.spice   DQS differential receiver, biased toward high
* ============================================================================
.subckt dqs_rx INP INN OUT VDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XRref   VDD   nbias VSS  sky130_fd_pr__res_high_po  w=0.5 l=70     $ 25 uA reference
XMbias  nbias nbias VSS  VSS  sky130_fd_pr__nfet_01v8      w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ long L, mirror accuracy
XMtailp tailp nbias VSS  VSS  sky130_fd_pr__nfet_01v8      w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 4x, 100 uA, INP side
XMtailn tailn nbias VSS  VSS  sky130_fd_pr__nfet_01v8      w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 4x, 100 uA, INN side
XMtail2 tail2 nbias VSS  VSS  sky130_fd_pr__nfet_01v8      w=32  l=1    ad=9.28  as=9.28  pd=64.58 ps=64.58  $ 16x, 400 uA, slews x and the wide mirrors

* ----------------------------------------------------------------------------
* Offset divider
* ----------------------------------------------------------------------------
* INN reaches its gate through a divider of about 1.8 %, so 0 V differential
* reads as INP 33 mV above INN at a VDDQ common mode, and the second stage
* adds about 20 mV. INP has the same series arm.
XRsp    INP   gatep VSS  sky130_fd_pr__res_high_po  w=2   l=1.6    $ matches the INN series arm
XRsn    INN   gaten VSS  sky130_fd_pr__res_high_po  w=2   l=1.6    $ upper arm, 0.45 kohm
XRsh    gaten VSS   VSS  sky130_fd_pr__res_high_po  w=2   l=150    $ lower arm, 24.5 kohm

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XMinp   d1    gatep tailp VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 5 um2, random offset
XMinn   d2    gaten tailn VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 5 um2, random offset
XRl1    VDD   d1    VSS  sky130_fd_pr__res_high_po  w=1   l=8      $ 0.3 V drop keeps the pair saturated at VDDQ
XRl2    VDD   d2    VSS  sky130_fd_pr__res_high_po  w=1   l=8      $ 0.3 V drop keeps the pair saturated at VDDQ

* source degeneration
* The sources are split and joined by Rdeg and Cdeg, which cuts the DC gain
* from 2.5 to about 1 and keeps the full gain for a step. During a short low
* on INP alone Cdeg charges by about 0.15 V, and on the return that charge
* adds to INP's overdrive while it decays. Without it the pair recovers on
* the 50 mV offset alone and stretches the low by a further 0.2 ns. A larger
* Rdeg recovers faster still, but the second stage's mismatch then reaches
* the input with less gain in front of it.
XRdeg   tailp tailn VSS  sky130_fd_pr__res_high_po  w=1   l=8      $ 3 kohm, DC gain about 1
XCdeg   tailp tailn      sky130_fd_pr__cap_mim_m3_1 w=8   l=8      $ 140 fF, 0.4 ns with Rdeg

* hysteresis
* While OUT is high, 100 uA more is drawn from d1, so the input must fall to
* about -0.3 V to read low and still rises at the designed offset. A low on
* DQS alone then starts a quarter of the way down its edge instead of at its
* top, which takes out half the remaining stretch.
XMhyss  hys   nbias VSS   VSS  sky130_fd_pr__nfet_01v8      w=8   l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 4x, 100 uA
XMhys   d1    OUT   hys   VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ switch, small load on OUT

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMs2p   m3    d2    tail2 VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.3  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ lvt for headroom, 2.4 um2 for offset
XMs2n   m4    d1    tail2 VSS  sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.3  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ lvt for headroom, 2.4 um2 for offset
XMd3    m3    m3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ wide lvt diode, low drop and offset
XMd4    m4    m4    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ wide lvt diode, low drop and offset
XMm5    x     m3    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 1:1 mirror
XMm6    m6    m4    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt  w=12  l=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 1:1 mirror
XMd7    m6    m6    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ return mirror, short for the rising x
XMm8    x     m6    VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ return mirror, short for the rising x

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
