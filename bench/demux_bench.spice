demux bench: clock buffers, slicers, divider and demux against known bits
* ============================================================================
* demux_bench.spice   clock buffers, slicers, divider and demux
* ============================================================================
* Four sa_slicer cells take PRBS-7 data bits (0 and 180 degrees) and PRBS-15
* edge bits (90 and 270 degrees) from bench/demux_streams.spice and feed the
* demux4 cells and div4 as in the read slice. The edge interpolator and the
* edge streams move together by {shift}: three runs at 0, -47 and +47 ps
* with 16, 4 and 4 words. scripts/demux_post.py checks the words and reads
* the timing margins from the files written here.
.param shift    = 0
.param in_high  = {0.7*vddq + 0.15}
.param in_low   = {0.7*vddq - 0.15}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vclock_data vdd_clock_data 0 {vdd}
Vclock_edge vdd_clock_edge 0 {vdd}
Vslicer     vdd_slicer     0 {vdd}
Vlogic      vdd_logic      0 {vdd}

* ----------------------------------------------------------------------------
* Interpolator outputs: 1 GHz, 0.3 V single ended, 0.3 V below VDD
* ----------------------------------------------------------------------------
* Data crosses rising at 0.2 ns and edge 250 ps later, moved by {shift}.
Vdata_p data_source_p 0 SIN({vdd-0.3} 0.15 1G 0 0 -72)
Vdata_n data_source_n 0 SIN({vdd-0.3} 0.15 1G 0 0 108)
Vedge_p edge_source_p 0 SIN({vdd-0.3} 0.15 1G 0 0 {-162-360*shift/1n})
Vedge_n edge_source_n 0 SIN({vdd-0.3} 0.15 1G 0 0 {18-360*shift/1n})
Rdata_p data_source_p data_p 500
Rdata_n data_source_n data_n 500
Redge_p edge_source_p edge_p 500
Redge_n edge_source_n edge_n 500
Cdata_p data_p 0 15f
Cdata_n data_n 0 15f
Cedge_p edge_p 0 15f
Cedge_n edge_n 0 15f

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------
Xbuf_data data_p data_n ckd  ckdb vdd_clock_data 0 clk_buf
Xbuf_edge edge_p edge_n cke  ckeb vdd_clock_edge 0 clk_buf
Cw_ckd    ckd  0 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_ckdb   ckdb 0 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_cke    cke  0 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_ckeb   ckeb 0 15f    $ wire, about 100 um to a slicer, two demux and div4

* ----------------------------------------------------------------------------
* Slicers, each on its own stream through 50 ohm about VREF
* ----------------------------------------------------------------------------
.include $ROOT/bench/demux_streams.spice
Rs000_p s000_source_p s000_inp 50
Rs000_n s000_source_n s000_inn 50
Rs090_p s090_source_p s090_inp 50
Rs090_n s090_source_n s090_inn 50
Rs180_p s180_source_p s180_inp 50
Rs180_n s180_source_n s180_inn 50
Rs270_p s270_source_p s270_inp 50
Rs270_n s270_source_n s270_inn 50
Xs000 s000_inp s000_inn ckd  s000 s000b vdd_slicer 0 sa_slicer
Xs090 s090_inp s090_inn cke  s090 s090b vdd_slicer 0 sa_slicer
Xs180 s180_inp s180_inn ckdb s180 s180b vdd_slicer 0 sa_slicer
Xs270 s270_inp s270_inn ckeb s270 s270b vdd_slicer 0 sa_slicer

* ----------------------------------------------------------------------------
* Divider and demultiplexers
* ----------------------------------------------------------------------------
* The 0 degree stream is captured on edge CKB and the 90 degree stream on
* data CK, so only two clock domains remain, 250 ps apart.
Xdiv  ckd rclk ld vdd_logic 0 div4
Cw_ld ld   0 20f        $ wire, about 150 um to four demux
Crclk rclk 0 40f        $ logic clock root and wire
Xm000 s000 ckeb ld s000_q0 s000_q1 s000_q2 s000_q3 vdd_logic 0 demux4
Xm090 s090 ckd  ld s090_q0 s090_q1 s090_q2 s090_q3 vdd_logic 0 demux4
Xm180 s180 ckd  ld s180_q0 s180_q1 s180_q2 s180_q3 vdd_logic 0 demux4 hold_l=0.15
Xm270 s270 ckeb ld s270_q0 s270_q1 s270_q2 s270_q3 vdd_logic 0 demux4

* clock load dummies, as in the read slice
Xdum_ckdb_m1 ckdb vdd_logic 0 demux4_dummy
Xdum_ckdb_m2 ckdb vdd_logic 0 demux4_dummy
Xdum_ckdb_d  ckdb vdd_logic 0 div4_dummy
Xdum_cke_m1  cke  vdd_logic 0 demux4_dummy
Xdum_cke_m2  cke  vdd_logic 0 demux4_dummy
Xdum_cke_d   cke  vdd_logic 0 div4_dummy
Xdum_ckeb_d  ckeb vdd_logic 0 div4_dummy

* capture flop and wire on each output
Cs000_q0 s000_q0 0 15f
Cs000_q1 s000_q1 0 15f
Cs000_q2 s000_q2 0 15f
Cs000_q3 s000_q3 0 15f
Cs090_q0 s090_q0 0 15f
Cs090_q1 s090_q1 0 15f
Cs090_q2 s090_q2 0 15f
Cs090_q3 s090_q3 0 15f
Cs180_q0 s180_q0 0 15f
Cs180_q1 s180_q1 0 15f
Cs180_q2 s180_q2 0 15f
Cs180_q3 s180_q3 0 15f
Cs270_q0 s270_q0 0 15f
Cs270_q1 s270_q1 0 15f
Cs270_q2 s270_q2 0 15f
Cs270_q3 s270_q3 0 15f

.control
* ----------------------------------------------------------------------------
* Edge phase runs: 0, -47 and +47 ps with 16, 4 and 4 words of 4 ns
* ----------------------------------------------------------------------------
* Vectors made after a tran live in its plot, so the loop's own vectors are
* kept in the const plot and written there by index.
let shifts = vector(3)
let shifts[1] = -47e-12
let shifts[2] = 47e-12
let words = vector(3)
let words[0] = 16
let words[1] = 4
let words[2] = 4
let supply = vector(6)
let index = 0

foreach run shift0 shiftm47 shiftp47
  setplot const
  let shift_now = shifts[index]
  let stop_now = 12e-9 + (words[index] + 0.5) * 4e-9
  let to_now = stop_now - 2e-9
  alterparam shift = $&shift_now
  reset
  echo demux run $run shift $&shift_now stop $&stop_now
  tran 2p $&stop_now 0 10p
  meas tran data_current_{$run} avg i(vclock_data) from=12n to=$&to_now
  meas tran edge_current_{$run} avg i(vclock_edge) from=12n to=$&to_now
  let supply[2 * index] = -data_current_{$run}
  let supply[2 * index + 1] = -edge_current_{$run}
  wrdata demux_{$run}.txt v(ckd) v(ckdb) v(cke) v(ckeb) v(rclk) v(ld)
  + v(s000) v(s090) v(s180) v(s270)
  + v(s000_q0) v(s000_q1) v(s000_q2) v(s000_q3) v(s090_q0) v(s090_q1) v(s090_q2) v(s090_q3)
  + v(s180_q0) v(s180_q1) v(s180_q2) v(s180_q3) v(s270_q0) v(s270_q1) v(s270_q2) v(s270_q3)
  + v(xm000.clock_p) v(xm000.load_request_n) v(xm000.data_n) v(xm000.clock_n)
  + v(xm090.clock_p) v(xm090.load_request_n) v(xm090.data_n) v(xm090.clock_n)
  + v(xm180.clock_p) v(xm180.load_request_n) v(xm180.data_n) v(xm180.clock_n)
  + v(xm270.clock_p) v(xm270.load_request_n) v(xm270.data_n) v(xm270.clock_n)
  + v(s000_inp,s000_inn) v(s090_inp,s090_inn) v(s180_inp,s180_inn) v(s270_inp,s270_inn)
  setplot const
  let index = index + 1
end

* one clock buffer's supply, the worst of both over the three runs
let clkbuf_supply_ma = vecmax(supply) * 1e3
print clkbuf_supply_ma
.endc
.end
