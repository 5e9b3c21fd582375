* ============================================================================
* ser4.spice   4:1 serialiser, TCLK register to 2 Gb/s
* ============================================================================
.subckt ser4 D0 D1 D2 D3 TCLK CK CKB DOUT VDD VSS

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------
* TCLK phases
XMtclk_in_p   tclk_b TCLK   VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ 2x N, balanced edges
XMtclk_in_n   tclk_b TCLK   VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small pin load
XMtclk_true_p tclk_p tclk_b VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 2x N, balanced edges
XMtclk_true_n tclk_p tclk_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drives 24 clock gates
XMtclk_comp_p tclk_n tclk_p VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 2x N, balanced edges
XMtclk_comp_n tclk_n tclk_p VSS VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ drives 24 clock gates
Cw_tclk_p     tclk_p VSS    6f                                                                                $ wire, about 40 um
Cw_tclk_n     tclk_n VSS    6f                                                                                $ wire, about 40 um

* CK phases, matched chains
XMck_in_p    ck_b  CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ 2x N, balanced edges
XMck_in_n    ck_b  CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small pin load
XMck_true_p  ck_p  ck_b  VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 2x N, balanced edges
XMck_true_n  ck_p  ck_b  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ output mux, latch, delay
XMckb_in_p   ckb_b CKB   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ 2x N, balanced edges
XMckb_in_n   ckb_b CKB   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ small pin load
XMckb_true_p ck_n  ckb_b VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 2x N, balanced edges
XMckb_true_n ck_n  ckb_b VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ output mux, latch, delay
Cw_ck_p      ck_p  VSS   3.75f                                                                               $ wire, about 25 um
Cw_ck_n      ck_n  VSS   3.75f                                                                               $ wire, about 25 um

* Retiming clock, three gate delays late so that its falling edge lands
* near the middle of the stream bits, whose TCLK path is gate delays too.
XMretime_delay1_p      retime_stage1      ck_n               VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_delay1_n      retime_stage1      ck_n               VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, delay stage
XMretime_delay2_p      retime_stage2      retime_stage1      VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_delay2_n      retime_stage2      retime_stage1      VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, delay stage
XMretime_true_p        retime_p           retime_stage2      VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ 2x N, balanced edges
XMretime_true_n        retime_p           retime_stage2      VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 8 clock gates
XMretime_comp_delay1_p retime_comp_stage1 ck_p               VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_comp_delay1_n retime_comp_stage1 ck_p               VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, delay stage
XMretime_comp_delay2_p retime_comp_stage2 retime_comp_stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_comp_delay2_n retime_comp_stage2 retime_comp_stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, delay stage
XMretime_comp_p        retime_n           retime_comp_stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ 2x N, balanced edges
XMretime_comp_n        retime_n           retime_comp_stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives 8 clock gates

* ----------------------------------------------------------------------------
* Input register on TCLK
* ----------------------------------------------------------------------------
* Each word is captured on the TCLK edge after the one that launched it,
* because the logic's clock-to-Q reaches 0.62 ns at slow.
* register 0
XMreg0_master_pass_n  reg0_master_store tclk_n            D0               VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg0_master_pass_p  reg0_master_store tclk_p            D0               VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg0_master_inv_p   reg0_master       reg0_master_store VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg0_master_inv_n   reg0_master       reg0_master_store VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg0_master_keep_pd reg0_master_up    reg0_master       VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg0_master_keep_pc reg0_master_store tclk_n            reg0_master_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg0_master_keep_nc reg0_master_store tclk_p            reg0_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg0_master_keep_nd reg0_master_down  reg0_master       VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg0_slave_pass_n   reg0_slave_store  tclk_p            reg0_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg0_slave_pass_p   reg0_slave_store  tclk_n            reg0_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg0_slave_inv_p    reg0              reg0_slave_store  VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg0_slave_inv_n    reg0              reg0_slave_store  VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg0_slave_keep_pd  reg0_slave_up     reg0              VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg0_slave_keep_pc  reg0_slave_store  tclk_p            reg0_slave_up    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg0_slave_keep_nc  reg0_slave_store  tclk_n            reg0_slave_down  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg0_slave_keep_nd  reg0_slave_down   reg0              VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper

* register 1
XMreg1_master_pass_n  reg1_master_store tclk_n            D1               VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg1_master_pass_p  reg1_master_store tclk_p            D1               VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg1_master_inv_p   reg1_master       reg1_master_store VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg1_master_inv_n   reg1_master       reg1_master_store VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg1_master_keep_pd reg1_master_up    reg1_master       VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg1_master_keep_pc reg1_master_store tclk_n            reg1_master_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg1_master_keep_nc reg1_master_store tclk_p            reg1_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg1_master_keep_nd reg1_master_down  reg1_master       VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg1_slave_pass_n   reg1_slave_store  tclk_p            reg1_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg1_slave_pass_p   reg1_slave_store  tclk_n            reg1_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg1_slave_inv_p    reg1              reg1_slave_store  VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg1_slave_inv_n    reg1              reg1_slave_store  VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg1_slave_keep_pd  reg1_slave_up     reg1              VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg1_slave_keep_pc  reg1_slave_store  tclk_p            reg1_slave_up    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg1_slave_keep_nc  reg1_slave_store  tclk_n            reg1_slave_down  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg1_slave_keep_nd  reg1_slave_down   reg1              VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper

* register 2
XMreg2_master_pass_n  reg2_master_store tclk_n            D2               VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg2_master_pass_p  reg2_master_store tclk_p            D2               VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg2_master_inv_p   reg2_master       reg2_master_store VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg2_master_inv_n   reg2_master       reg2_master_store VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg2_master_keep_pd reg2_master_up    reg2_master       VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg2_master_keep_pc reg2_master_store tclk_n            reg2_master_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg2_master_keep_nc reg2_master_store tclk_p            reg2_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg2_master_keep_nd reg2_master_down  reg2_master       VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg2_slave_pass_n   reg2_slave_store  tclk_p            reg2_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg2_slave_pass_p   reg2_slave_store  tclk_n            reg2_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg2_slave_inv_p    reg2              reg2_slave_store  VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg2_slave_inv_n    reg2              reg2_slave_store  VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg2_slave_keep_pd  reg2_slave_up     reg2              VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg2_slave_keep_pc  reg2_slave_store  tclk_p            reg2_slave_up    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg2_slave_keep_nc  reg2_slave_store  tclk_n            reg2_slave_down  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg2_slave_keep_nd  reg2_slave_down   reg2              VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper

* register 3
XMreg3_master_pass_n  reg3_master_store tclk_n            D3               VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg3_master_pass_p  reg3_master_store tclk_p            D3               VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg3_master_inv_p   reg3_master       reg3_master_store VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg3_master_inv_n   reg3_master       reg3_master_store VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg3_master_keep_pd reg3_master_up    reg3_master       VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg3_master_keep_pc reg3_master_store tclk_n            reg3_master_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg3_master_keep_nc reg3_master_store tclk_p            reg3_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg3_master_keep_nd reg3_master_down  reg3_master       VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg3_slave_pass_n   reg3_slave_store  tclk_p            reg3_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg3_slave_pass_p   reg3_slave_store  tclk_n            reg3_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMreg3_slave_inv_p    reg3              reg3_slave_store  VDD              VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMreg3_slave_inv_n    reg3              reg3_slave_store  VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMreg3_slave_keep_pd  reg3_slave_up     reg3              VDD              VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg3_slave_keep_pc  reg3_slave_store  tclk_p            reg3_slave_up    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg3_slave_keep_nc  reg3_slave_store  tclk_n            reg3_slave_down  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMreg3_slave_keep_nd  reg3_slave_down   reg3              VSS              VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper

* ----------------------------------------------------------------------------
* First 2:1 stages on TCLK
* ----------------------------------------------------------------------------
* half-cycle latches
XMhold2_pass_n  hold2_store   tclk_n        reg2       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMhold2_pass_p  hold2_store   tclk_p        reg2       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMhold2_inv_p   hold2_inverse hold2_store   VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMhold2_inv_n   hold2_inverse hold2_store   VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMhold2_keep_pd hold2_up      hold2_inverse VDD        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold2_keep_pc hold2_store   tclk_n        hold2_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold2_keep_nc hold2_store   tclk_p        hold2_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold2_keep_nd hold2_down    hold2_inverse VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold2_out_p   hold2         hold2_inverse VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMhold2_out_n   hold2         hold2_inverse VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, drives the mux
XMhold3_pass_n  hold3_store   tclk_n        reg3       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMhold3_pass_p  hold3_store   tclk_p        reg3       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMhold3_inv_p   hold3_inverse hold3_store   VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMhold3_inv_n   hold3_inverse hold3_store   VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMhold3_keep_pd hold3_up      hold3_inverse VDD        VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold3_keep_pc hold3_store   tclk_n        hold3_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold3_keep_nc hold3_store   tclk_p        hold3_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold3_keep_nd hold3_down    hold3_inverse VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold3_out_p   hold3         hold3_inverse VDD        VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMhold3_out_n   hold3         hold3_inverse VSS        VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, drives the mux

* even stream, D0 then D2
XMmux_even0_pd mux_even0_up   reg0   VDD            VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_even0_pc even_b         tclk_p mux_even0_up   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_even0_nc even_b         tclk_n mux_even0_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XMmux_even0_nd mux_even0_down reg0   VSS            VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XMmux_even2_pd mux_even2_up   hold2  VDD            VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_even2_pc even_b         tclk_n mux_even2_up   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_even2_nc even_b         tclk_p mux_even2_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XMmux_even2_nd mux_even2_down hold2  VSS            VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XMeven_p       even           even_b VDD            VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ 2x N, balanced edges
XMeven_n       even           even_b VSS            VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the retiming flop
Cw_even        even           VSS    2.25f                                                                                        $ wire, about 15 um

* odd stream, D1 then D3
XMmux_odd1_pd mux_odd1_up   reg1   VDD           VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_odd1_pc odd_b         tclk_p mux_odd1_up   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_odd1_nc odd_b         tclk_n mux_odd1_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XMmux_odd1_nd mux_odd1_down reg1   VSS           VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XMmux_odd3_pd mux_odd3_up   hold3  VDD           VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_odd3_pc odd_b         tclk_n mux_odd3_up   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x N, stacked
XMmux_odd3_nc odd_b         tclk_p mux_odd3_down VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XMmux_odd3_nd mux_odd3_down hold3  VSS           VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x min W, stacked
XModd_p       odd           odd_b  VDD           VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18 $ 2x N, balanced edges
XModd_n       odd           odd_b  VSS           VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ drives the retiming flop
Cw_odd        odd           VSS    2.25f                                                                                       $ wire, about 15 um

* ----------------------------------------------------------------------------
* Final 2:1 stage on CK
* ----------------------------------------------------------------------------
* Both streams are sampled on the delayed falling CK edge, near the middle
* of their 1 ns bits.
* retiming flops
XMretime_even_master_pass_n  retime_even_master_store retime_p                 even                    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_even_master_pass_p  retime_even_master_store retime_n                 even                    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_even_master_inv_p   retime_even_master       retime_even_master_store VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_even_master_inv_n   retime_even_master       retime_even_master_store VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMretime_even_master_keep_pd retime_even_master_up    retime_even_master       VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_even_master_keep_pc retime_even_master_store retime_p                 retime_even_master_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_even_master_keep_nc retime_even_master_store retime_n                 retime_even_master_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_even_master_keep_nd retime_even_master_down  retime_even_master       VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_even_slave_pass_n   retime_even_slave_store  retime_n                 retime_even_master      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_even_slave_pass_p   retime_even_slave_store  retime_p                 retime_even_master      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_even_slave_inv_p    late_even                retime_even_slave_store  VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_even_slave_inv_n    late_even                retime_even_slave_store  VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMretime_even_slave_keep_pd  retime_even_slave_up     late_even                VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_even_slave_keep_pc  retime_even_slave_store  retime_n                 retime_even_slave_up    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_even_slave_keep_nc  retime_even_slave_store  retime_p                 retime_even_slave_down  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_even_slave_keep_nd  retime_even_slave_down   late_even                VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_master_pass_n   retime_odd_master_store  retime_p                 odd                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_odd_master_pass_p   retime_odd_master_store  retime_n                 odd                     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_odd_master_inv_p    retime_odd_master        retime_odd_master_store  VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_odd_master_inv_n    retime_odd_master        retime_odd_master_store  VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMretime_odd_master_keep_pd  retime_odd_master_up     retime_odd_master        VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_master_keep_pc  retime_odd_master_store  retime_p                 retime_odd_master_up    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_master_keep_nc  retime_odd_master_store  retime_n                 retime_odd_master_down  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_master_keep_nd  retime_odd_master_down   retime_odd_master        VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_slave_pass_n    retime_odd_slave_store   retime_n                 retime_odd_master       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_odd_slave_pass_p    retime_odd_slave_store   retime_p                 retime_odd_master       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMretime_odd_slave_inv_p     late_odd                 retime_odd_slave_store   VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMretime_odd_slave_inv_n     late_odd                 retime_odd_slave_store   VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMretime_odd_slave_keep_pd   retime_odd_slave_up      late_odd                 VDD                     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_slave_keep_pc   retime_odd_slave_store   retime_n                 retime_odd_slave_up     VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_slave_keep_nc   retime_odd_slave_store   retime_p                 retime_odd_slave_down   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMretime_odd_slave_keep_nd   retime_odd_slave_down    late_odd                 VSS                     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper

* odd bit held through CK low
XMhold_odd_pass_n  hold_odd_store   ck_p             late_odd      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMhold_odd_pass_p  hold_odd_store   ck_n             late_odd      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, one gate load
XMhold_odd_inv_p   hold_odd_inverse hold_odd_store   VDD           VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMhold_odd_inv_n   hold_odd_inverse hold_odd_store   VSS           VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, storage
XMhold_odd_keep_pd hold_odd_up      hold_odd_inverse VDD           VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold_odd_keep_pc hold_odd_store   ck_p             hold_odd_up   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold_odd_keep_nc hold_odd_store   ck_n             hold_odd_down VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold_odd_keep_nd hold_odd_down    hold_odd_inverse VSS           VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, clocked keeper
XMhold_odd_out_p   hold_odd         hold_odd_inverse VDD           VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x N, balanced edges
XMhold_odd_out_n   hold_odd         hold_odd_inverse VSS           VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min W, drives the mux

* output mux, even bit while CK is high
* Transmission gates fed by static drivers leave no floating stack node
* in the mux, whose stored charge would shift edges with the bit history.
XMdrive_even_p  even_drive late_even VDD        VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x N, balanced edges
XMdrive_even_n  even_drive late_even VSS        VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gate and out1
XMdrive_odd_p   odd_drive  hold_odd  VDD        VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x N, balanced edges
XMdrive_odd_n   odd_drive  hold_odd  VSS        VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the gate and out1
XMselect_even_n serial_b   ck_p      even_drive VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast select edge
XMselect_even_p serial_b   ck_n      even_drive VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast select edge
XMselect_odd_n  serial_b   ck_n      odd_drive  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast select edge
XMselect_odd_p  serial_b   ck_p      odd_drive  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast select edge

* output buffer
XMout1_p serial serial_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ 2x N, balanced edges
XMout1_n serial serial_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88  ps=1.88  $ taper x2
XMout2_p dout_b serial   VDD VDD sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986  as=0.986  pd=7.38  ps=7.38  $ 2.6x N, equal edges
XMout2_n dout_b serial   VSS VSS sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ taper x2
XMout3_p DOUT   dout_b   VDD VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ 2x N, balanced edges
XMout3_n DOUT   dout_b   VSS VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58  $ DIN and 50 um of route

.ends ser4
