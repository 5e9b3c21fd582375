* ============================================================================
* demux4.spice   1:4 shift register demux with load enable
* ============================================================================
.subckt demux4 D CK LD Q0 Q1 Q2 Q3 VDD VSS hold_l=0.37

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
XMPCK1     clock_n            CK                 VDD                VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 36 pass gates
XMNCK1     clock_n            CK                 VSS                VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 36 pass gates
XMPCK2     clock_p            clock_n            VDD                VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives 36 pass gates
XMNCK2     clock_p            clock_n            VSS                VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives 36 pass gates
Cw_clock_n  clock_n  VSS 3f                          $ wire, about 20 um
Cw_clock_p  clock_p  VSS 3f                          $ wire, about 20 um

* ----------------------------------------------------------------------------
* Input and shift register
* ----------------------------------------------------------------------------
* In the slice the 270 degree slicer shares CK with its demux4, so its bit
* moves only a slicer clock-to-Q after the edge that the master latch here
* closes on, while the 180 degree bit leaves its slicer half a period ahead
* of this CK. Five gates on D, two of them long (hold_l), put the 270 degree
* bit about 120 ps behind the local clock at fast. The 180 degree copy needs
* setup, not hold, and takes hold_l = 0.15: with the long gates and the equal
* slicer clock loads its bit shut the master latch with 92 ps to spare at slow.
XMPIN      data_in_n          D                  VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, balances rise and fall
XMNIN      data_in_n          D                  VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, light load on the slicer
XMPDLY     data_in            data_in_n          VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, balances rise and fall
XMNDLY     data_in            data_in_n          VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, hold delay
XMPHD1     data_mid           data_in            VDD                VDD sky130_fd_pr__pfet_01v8 w=1    l={hold_l} ad=0.29 as=0.29 pd=2.58 ps=2.58    $ long, hold delay; wider as it drives the second
XMNHD1     data_mid           data_in            VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l={hold_l} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, hold delay
XMPHD2     data_late          data_mid           VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l={hold_l} ad=0.189 as=0.189 pd=1.88 ps=1.88  $ long, hold delay, balances rise and fall
XMNHD2     data_late          data_mid           VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l={hold_l} ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, hold delay
XMPDAT     data_n             data_late          VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, balances rise and fall
XMNDAT     data_n             data_late          VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, one pass gate
* The register holds the inverted bit; the output drivers restore it.

* shift1
XMPS1A     data_n             clock_p            shift1_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMNS1A     data_n             clock_n            shift1_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMPS1B     shift1_master_n    shift1_master      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, balances rise and fall
XMNS1B     shift1_master_n    shift1_master      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XMPS1C     shift1_master_keep shift1_master_n    VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMNS1C     shift1_master_keep shift1_master_n    VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMPS1D     shift1_master_keep clock_n            shift1_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate
XMNS1D     shift1_master_keep clock_p            shift1_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate
XMPS1E     shift1_master_n    clock_n            shift1_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMNS1E     shift1_master_n    clock_p            shift1_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum pass gate
XMPS1F     shift1             shift1_slave       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNS1F     shift1             shift1_slave       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPS1G     shift1_slave_keep  shift1             VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMNS1G     shift1_slave_keep  shift1             VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ keeper, minimum
XMPS1H     shift1_slave_keep  clock_p            shift1_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate
XMNS1H     shift1_slave_keep  clock_n            shift1_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum keeper gate

* shift2
XMPS2A     shift1             clock_p            shift2_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS2A     shift1             clock_n            shift2_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS2B     shift2_master_n    shift2_master      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNS2B     shift2_master_n    shift2_master      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS2C     shift2_master_keep shift2_master_n    VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS2C     shift2_master_keep shift2_master_n    VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS2D     shift2_master_keep clock_n            shift2_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS2D     shift2_master_keep clock_p            shift2_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS2E     shift2_master_n    clock_n            shift2_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS2E     shift2_master_n    clock_p            shift2_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS2F     shift2             shift2_slave       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNS2F     shift2             shift2_slave       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPS2G     shift2_slave_keep  shift2             VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS2G     shift2_slave_keep  shift2             VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS2H     shift2_slave_keep  clock_p            shift2_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS2H     shift2_slave_keep  clock_n            shift2_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop

* shift3
XMPS3A     shift2             clock_p            shift3_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS3A     shift2             clock_n            shift3_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS3B     shift3_master_n    shift3_master      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNS3B     shift3_master_n    shift3_master      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS3C     shift3_master_keep shift3_master_n    VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS3C     shift3_master_keep shift3_master_n    VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS3D     shift3_master_keep clock_n            shift3_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS3D     shift3_master_keep clock_p            shift3_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS3E     shift3_master_n    clock_n            shift3_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS3E     shift3_master_n    clock_p            shift3_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS3F     shift3             shift3_slave       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNS3F     shift3             shift3_slave       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPS3G     shift3_slave_keep  shift3             VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS3G     shift3_slave_keep  shift3             VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS3H     shift3_slave_keep  clock_p            shift3_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS3H     shift3_slave_keep  clock_n            shift3_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop

* shift4
XMPS4A     shift3             clock_p            shift4_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS4A     shift3             clock_n            shift4_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS4B     shift4_master_n    shift4_master      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNS4B     shift4_master_n    shift4_master      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS4C     shift4_master_keep shift4_master_n    VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS4C     shift4_master_keep shift4_master_n    VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS4D     shift4_master_keep clock_n            shift4_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS4D     shift4_master_keep clock_p            shift4_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS4E     shift4_master_n    clock_n            shift4_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS4E     shift4_master_n    clock_p            shift4_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS4F     shift4             shift4_slave       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNS4F     shift4             shift4_slave       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPS4G     shift4_slave_keep  shift4             VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS4G     shift4_slave_keep  shift4             VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPS4H     shift4_slave_keep  clock_p            shift4_slave       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNS4H     shift4_slave_keep  clock_n            shift4_slave       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop

* ----------------------------------------------------------------------------
* Load enable
* ----------------------------------------------------------------------------
* LD is sampled on this block's own CK, one cycle ahead of the load.
XMPLDIN    load_request_n     LD                 VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ 1.5x, balances rise and fall
XMNLDIN    load_request_n     LD                 VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, light load on the LD wire
XMPLA      load_request_n     clock_p            load_master        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLA      load_request_n     clock_n            load_master        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLB      load_master_n      load_master        VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNLB      load_master_n      load_master        VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLC      load_master_keep   load_master_n      VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLC      load_master_keep   load_master_n      VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLD      load_master_keep   clock_n            load_master        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLD      load_master_keep   clock_p            load_master        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLE      load_master_n      clock_n            load_slave         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLE      load_master_n      clock_p            load_slave         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLF      load_n             load_slave         VDD                VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four pass gates and an inverter
XMNLF      load_n             load_slave         VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives four pass gates and an inverter
XMPLG      load_slave_keep    load_n             VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLG      load_slave_keep    load_n             VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPLH      load_slave_keep    clock_p            load_slave         VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNLH      load_slave_keep    clock_n            load_slave         VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPENABLE  load               load_n             VDD                VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four pass gates
XMNENABLE  load               load_n             VSS                VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives four pass gates
Cw_load      load      VSS 2f                         $ wire, about 15 um
Cw_load_n    load_n    VSS 2f                         $ wire, about 15 um

* ----------------------------------------------------------------------------
* Parallel register and outputs
* ----------------------------------------------------------------------------
* Q0 from shift4
XMPLOAD0   shift4             load_n             next0              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMNLOAD0   shift4             load               next0              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMPHOLD0   hold0              load               next0              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMNHOLD0   hold0              load_n             next0              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMPR0A     next0              clock_p            hold0_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR0A     next0              clock_n            hold0_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR0B     hold0_master_n     hold0_master       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNR0B     hold0_master_n     hold0_master       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR0C     hold0_master_keep  hold0_master_n     VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR0C     hold0_master_keep  hold0_master_n     VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR0D     hold0_master_keep  clock_n            hold0_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR0D     hold0_master_keep  clock_p            hold0_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR0E     hold0_master_n     clock_n            hold0_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR0E     hold0_master_n     clock_p            hold0_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR0F     hold0              hold0_slave        VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNR0F     hold0              hold0_slave        VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPR0G     hold0_slave_keep   hold0              VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR0G     hold0_slave_keep   hold0              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR0H     hold0_slave_keep   clock_p            hold0_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR0H     hold0_slave_keep   clock_n            hold0_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPOUT0    Q0                 hold0              VDD                VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 2x, 30 fF of logic and wire
XMNOUT0    Q0                 hold0              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, 30 fF of logic and wire

* Q1 from shift3
XMPLOAD1   shift3             load_n             next1              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMNLOAD1   shift3             load               next1              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMPHOLD1   hold1              load               next1              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMNHOLD1   hold1              load_n             next1              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMPR1A     next1              clock_p            hold1_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR1A     next1              clock_n            hold1_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR1B     hold1_master_n     hold1_master       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNR1B     hold1_master_n     hold1_master       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR1C     hold1_master_keep  hold1_master_n     VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR1C     hold1_master_keep  hold1_master_n     VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR1D     hold1_master_keep  clock_n            hold1_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR1D     hold1_master_keep  clock_p            hold1_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR1E     hold1_master_n     clock_n            hold1_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR1E     hold1_master_n     clock_p            hold1_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR1F     hold1              hold1_slave        VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNR1F     hold1              hold1_slave        VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPR1G     hold1_slave_keep   hold1              VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR1G     hold1_slave_keep   hold1              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR1H     hold1_slave_keep   clock_p            hold1_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR1H     hold1_slave_keep   clock_n            hold1_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPOUT1    Q1                 hold1              VDD                VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 2x, 30 fF of logic and wire
XMNOUT1    Q1                 hold1              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, 30 fF of logic and wire

* Q2 from shift2
XMPLOAD2   shift2             load_n             next2              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMNLOAD2   shift2             load               next2              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMPHOLD2   hold2              load               next2              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMNHOLD2   hold2              load_n             next2              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMPR2A     next2              clock_p            hold2_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR2A     next2              clock_n            hold2_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR2B     hold2_master_n     hold2_master       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNR2B     hold2_master_n     hold2_master       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR2C     hold2_master_keep  hold2_master_n     VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR2C     hold2_master_keep  hold2_master_n     VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR2D     hold2_master_keep  clock_n            hold2_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR2D     hold2_master_keep  clock_p            hold2_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR2E     hold2_master_n     clock_n            hold2_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR2E     hold2_master_n     clock_p            hold2_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR2F     hold2              hold2_slave        VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNR2F     hold2              hold2_slave        VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPR2G     hold2_slave_keep   hold2              VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR2G     hold2_slave_keep   hold2              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR2H     hold2_slave_keep   clock_p            hold2_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR2H     hold2_slave_keep   clock_n            hold2_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPOUT2    Q2                 hold2              VDD                VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 2x, 30 fF of logic and wire
XMNOUT2    Q2                 hold2              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, 30 fF of logic and wire

* Q3 from shift1
XMPLOAD3   shift1             load_n             next3              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMNLOAD3   shift1             load               next3              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, loads
XMPHOLD3   hold3              load               next3              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMNHOLD3   hold3              load_n             next3              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum mux gate, holds
XMPR3A     next3              clock_p            hold3_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR3A     next3              clock_n            hold3_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR3B     hold3_master_n     hold3_master       VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ as in the first flop
XMNR3B     hold3_master_n     hold3_master       VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR3C     hold3_master_keep  hold3_master_n     VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR3C     hold3_master_keep  hold3_master_n     VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR3D     hold3_master_keep  clock_n            hold3_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR3D     hold3_master_keep  clock_p            hold3_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR3E     hold3_master_n     clock_n            hold3_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR3E     hold3_master_n     clock_p            hold3_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR3F     hold3              hold3_slave        VDD                VDD sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ drives the next pass gate
XMNR3F     hold3              hold3_slave        VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives the next pass gate
XMPR3G     hold3_slave_keep   hold3              VDD                VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR3G     hold3_slave_keep   hold3              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPR3H     hold3_slave_keep   clock_p            hold3_slave        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMNR3H     hold3_slave_keep   clock_n            hold3_slave        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as in the first flop
XMPOUT3    Q3                 hold3              VDD                VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ 2x, 30 fF of logic and wire
XMNOUT3    Q3                 hold3              VSS                VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x, 30 fF of logic and wire

.ends demux4
