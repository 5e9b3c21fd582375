* ============================================================================
* div4_dummy.spice   clock load of one div4, as a dummy
* ============================================================================
.subckt div4_dummy CK VDD VSS

* ----------------------------------------------------------------------------
* Local clock, as in div4
* ----------------------------------------------------------------------------
XMPCK1     clock_n            CK                 VDD                VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ as in div4
XMNCK1     clock_n            CK                 VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in div4
XMPCK2     clock_p            clock_n            VDD                VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ as in div4
XMNCK2     clock_p            clock_n            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in div4
Cw_clock_n  clock_n  VSS 2f                          $ wire, as in div4
Cw_clock_p  clock_p  VSS 2f                          $ wire, as in div4

* ----------------------------------------------------------------------------
* Pass-gate load
* ----------------------------------------------------------------------------
* Each local clock line of div4 reaches 6 NMOS and 6 PMOS gates of 0.42/0.15,
* drawn as one gate of each type with the summed width, as in demux4_dummy.
XMNGN      VSS                clock_n            VSS                VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 6 pass gates of 0.42
XMPGN      VDD                clock_n            VDD                VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 6 pass gates of 0.42
XMNGP      VSS                clock_p            VSS                VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 6 pass gates of 0.42
XMPGP      VDD                clock_p            VDD                VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ 6 pass gates of 0.42

.ends div4_dummy
