* ============================================================================
* div4.spice   Johnson divide-by-four with load pulse
* ============================================================================
.subckt div4 CK RCLK LD VDD VSS

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
XMPCK1     clock_n            CK                 VDD                VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives 12 pass gates
XMNCK1     clock_n            CK                 VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives 12 pass gates
XMPCK2     clock_p            clock_n            VDD                VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ drives 12 pass gates
XMNCK2     clock_p            clock_n            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives 12 pass gates
Cw_clock_n  clock_n  VSS 2f                          $ wire, about 10 um
Cw_clock_p  clock_p  VSS 2f                          $ wire, about 10 um

* ----------------------------------------------------------------------------
* Two-stage Johnson counter
* ----------------------------------------------------------------------------
* All four states of a two-stage Johnson counter lie on its cycle, so it
* needs no reset and runs in order from the first clock after power-up.
XMPAA      phase_b_n          clock_p            phase_a_master     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMNAA      phase_b_n          clock_n            phase_a_master     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMPAB      phase_a_master_n   phase_a_master     VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, balances rise and fall
XMNAB      phase_a_master_n   phase_a_master     VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPAC      phase_a_master_keep phase_a_master_n   VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMNAC      phase_a_master_keep phase_a_master_n   VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMPAD      phase_a_master_keep clock_n            phase_a_master     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate
XMNAD      phase_a_master_keep clock_p            phase_a_master     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate
XMPAE      phase_a_master_n   clock_n            phase_a_slave      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMNAE      phase_a_master_n   clock_p            phase_a_slave      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMPAF      phase_a            phase_a_slave      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives a pass gate, the NOR and the RCLK buffer
XMNAF      phase_a            phase_a_slave      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives a pass gate, the NOR and the RCLK buffer
XMPAG      phase_a_slave_keep phase_a            VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMNAG      phase_a_slave_keep phase_a            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMPAH      phase_a_slave_keep clock_p            phase_a_slave      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate
XMNAH      phase_a_slave_keep clock_n            phase_a_slave      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate
XMPBA      phase_a            clock_p            phase_b_master     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNBA      phase_a            clock_n            phase_b_master     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPBB      phase_b_master_n   phase_b_master     VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNBB      phase_b_master_n   phase_b_master     VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPBC      phase_b_master_keep phase_b_master_n   VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNBC      phase_b_master_keep phase_b_master_n   VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPBD      phase_b_master_keep clock_n            phase_b_master     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNBD      phase_b_master_keep clock_p            phase_b_master     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPBE      phase_b_master_n   clock_n            phase_b_slave      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNBE      phase_b_master_n   clock_p            phase_b_slave      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPBF      phase_b            phase_b_slave      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNBF      phase_b            phase_b_slave      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPBG      phase_b_slave_keep phase_b            VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNBG      phase_b_slave_keep phase_b            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPBH      phase_b_slave_keep clock_p            phase_b_slave      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNBH      phase_b_slave_keep clock_n            phase_b_slave      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPBN      phase_b_n          phase_b            VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, balances rise and fall
XMNBN      phase_b_n          phase_b            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum

* ----------------------------------------------------------------------------
* Load pulse
* ----------------------------------------------------------------------------
* LD is high for the one cycle in state 10, launched by the edge that
* raises RCLK.
XMPNR1     nor_mid            phase_a            VDD                VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, series stack
XMPNR2     load_next          phase_b            nor_mid            VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, series stack
XMNNR1     load_next          phase_a            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMNNR2     load_next          phase_b            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPLA      load_next          clock_p            load_master        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLA      load_next          clock_n            load_master        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLB      load_master_n      load_master        VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNLB      load_master_n      load_master        VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLC      load_master_keep   load_master_n      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLC      load_master_keep   load_master_n      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLD      load_master_keep   clock_n            load_master        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLD      load_master_keep   clock_p            load_master        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLE      load_master_n      clock_n            load_slave         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLE      load_master_n      clock_p            load_slave         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLF      load_early         load_slave         VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the LD delay
XMNLF      load_early         load_slave         VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the LD delay
XMPLG      load_slave_keep    load_early         VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLG      load_slave_keep    load_early         VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLH      load_slave_keep    clock_p            load_slave         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLH      load_slave_keep    clock_n            load_slave         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop

* LD must change well after the data CK demux4 close on the edge that
* launches it and well before the edge CKB demux4 start to close 703 to
* 797 ps later, which at slow and -40 C is an inverter ahead of their CK.
* Gates alone set the delay: an RC here gave edges so slow that LD came
* 240 ps later at slow and -40 C, but only 84 ps later at fast.
XMPLS1     load_mid           load_early         VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, long, so LD falls as late as it rises
XMNLS1     load_mid           load_early         VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, delay
XMPLS2     load_late          load_mid           VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, delay
XMNLS2     load_late          load_mid           VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, so LD falls as late as it rises
XMPLD1     load_out_n         load_late          VDD                VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 1.5x taper
XMNLD1     load_out_n         load_late          VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x taper
XMPLD2     LD                 load_out_n         VDD                VDD sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 3x, four demux4 and 200 um of wire
XMNLD2     LD                 load_out_n         VSS                VSS sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 3x, four demux4 and 200 um of wire

* ----------------------------------------------------------------------------
* RCLK driver
* ----------------------------------------------------------------------------
XMPRC1     rclk_n             phase_a            VDD                VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 1.5x taper
XMNRC1     rclk_n             phase_a            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x taper
XMPRC2     RCLK               rclk_n             VDD                VDD sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 3x, 60 fF of logic and wire
XMNRC2     RCLK               rclk_n             VSS                VSS sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 3x, 60 fF of logic and wire

.ends div4
