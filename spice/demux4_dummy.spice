* ============================================================================
* demux4_dummy.spice   clock load of one demux4, as a dummy
* ============================================================================
.subckt demux4_dummy CK VDD VSS

* ----------------------------------------------------------------------------
* Local clock, as in demux4
* ----------------------------------------------------------------------------
XMPCK1     clock_n            CK                 VDD                VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as in demux4
XMNCK1     clock_n            CK                 VSS                VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as in demux4
XMPCK2     clock_p            clock_n            VDD                VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as in demux4
XMNCK2     clock_p            clock_n            VSS                VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as in demux4
Cw_clock_n  clock_n  VSS 3f                          $ wire, as in demux4
Cw_clock_p  clock_p  VSS 3f                          $ wire, as in demux4

* ----------------------------------------------------------------------------
* Pass-gate load
* ----------------------------------------------------------------------------
* Each local clock line of demux4 reaches 18 NMOS and 18 PMOS gates of
* 0.42/0.15. They are drawn here as one gate of each type with the summed
* width and its channel at the rail, so that clock_n swings with the real
* edge and CK sees the same Miller charge from XMPCK1 and XMNCK1.
XMNGN      VSS                clock_n            VSS                VSS sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7  $ 18 pass gates of 0.42
XMPGN      VDD                clock_n            VDD                VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7  $ 18 pass gates of 0.42
XMNGP      VSS                clock_p            VSS                VSS sky130_fd_pr__nfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7  $ 18 pass gates of 0.42
XMPGP      VDD                clock_p            VDD                VDD sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.19 as=2.19 pd=15.7 ps=15.7  $ 18 pass gates of 0.42

.ends demux4_dummy
