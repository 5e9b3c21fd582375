pi pair bench: data and edge pi6 code sweep under the slice's clock loads
* ============================================================================
* pi_pair_bench.spice   data and edge pi6 under the slice's clock loads
* ============================================================================
* Two pi6 copies share the quadrature clock sources as in read_slice. The
* data copy counts from code 0 to 63, one code every 8 ns after 6 ns, and the
* edge copy follows at (code + 16) mod 64. Each clk_buf output carries the
* load of one slicer clock in the slice. scripts/pi_post.py reads each
* copy's phase at its CK against CKI, and the edge CK against the data CK,
* in the last 1.5 ns of each hold from pi_pair_wave.txt.
.param period    = 1n
.param clk_edge  = 133p
.param start     = 6n
.param hold      = 8n
.param code_edge = 60p
.param in_common = {0.7*vdd}

* ----------------------------------------------------------------------------
* Supplies: each pi6 apart from the buffers and loads
* ----------------------------------------------------------------------------
Vdd_data  vdd_data  0  {vdd}
Vdd_edge  vdd_edge  0  {vdd}
Vbuf      vbuf      0  {vdd}

* ----------------------------------------------------------------------------
* Quadrature clocks, 1 GHz, 80 ps from 20 to 80 %, through 50 ohm
* ----------------------------------------------------------------------------
Vcki   src_cki   0  pulse(0 {vdd} 0             {clk_edge} {clk_edge} {period/2-clk_edge} {period})
Vckq   src_ckq   0  pulse(0 {vdd} {period/4}    {clk_edge} {clk_edge} {period/2-clk_edge} {period})
Vckib  src_ckib  0  pulse(0 {vdd} {period/2}    {clk_edge} {clk_edge} {period/2-clk_edge} {period})
Vckqb  src_ckqb  0  pulse(0 {vdd} {3*period/4}  {clk_edge} {clk_edge} {period/2-clk_edge} {period})
Rcki   src_cki   cki   50
Rckq   src_ckq   ckq   50
Rckib  src_ckib  ckib  50
Rckqb  src_ckqb  ckqb  50

* ----------------------------------------------------------------------------
* Data code lines through 500 ohm: bit N rises at start + 2^N hold, then
* toggles every 2^N hold, so the code counts 0 to 63
* ----------------------------------------------------------------------------
Vcd5  src_cd5  0  pulse(0 {vdd} {start+32*hold} {code_edge} {code_edge} {32*hold-code_edge} {64*hold})
Vcd4  src_cd4  0  pulse(0 {vdd} {start+16*hold} {code_edge} {code_edge} {16*hold-code_edge} {32*hold})
Vcd3  src_cd3  0  pulse(0 {vdd} {start+8*hold}  {code_edge} {code_edge} {8*hold-code_edge}  {16*hold})
Vcd2  src_cd2  0  pulse(0 {vdd} {start+4*hold}  {code_edge} {code_edge} {4*hold-code_edge}  {8*hold})
Vcd1  src_cd1  0  pulse(0 {vdd} {start+2*hold}  {code_edge} {code_edge} {2*hold-code_edge}  {4*hold})
Vcd0  src_cd0  0  pulse(0 {vdd} {start+hold}    {code_edge} {code_edge} {hold-code_edge}    {2*hold})
Rcd5  src_cd5  cd5  500
Rcd4  src_cd4  cd4  500
Rcd3  src_cd3  cd3  500
Rcd2  src_cd2  cd2  500
Rcd1  src_cd1  cd1  500
Rcd0  src_cd0  cd0  500

* ----------------------------------------------------------------------------
* Edge code lines: bits 0 to 3 as the data code, bit 4 inverted and bit 5
* the XOR of data bits 5 and 4, which adds 16 modulo 64
* ----------------------------------------------------------------------------
Vce5  src_ce5  0  pulse(0 {vdd} {start+16*hold} {code_edge} {code_edge} {32*hold-code_edge} {64*hold})
Vce4  src_ce4  0  pulse({vdd} 0 {start+16*hold} {code_edge} {code_edge} {16*hold-code_edge} {32*hold})
Vce3  src_ce3  0  pulse(0 {vdd} {start+8*hold}  {code_edge} {code_edge} {8*hold-code_edge}  {16*hold})
Vce2  src_ce2  0  pulse(0 {vdd} {start+4*hold}  {code_edge} {code_edge} {4*hold-code_edge}  {8*hold})
Vce1  src_ce1  0  pulse(0 {vdd} {start+2*hold}  {code_edge} {code_edge} {2*hold-code_edge}  {4*hold})
Vce0  src_ce0  0  pulse(0 {vdd} {start+hold}    {code_edge} {code_edge} {hold-code_edge}    {2*hold})
Rce5  src_ce5  ce5  500
Rce4  src_ce4  ce4  500
Rce3  src_ce3  ce3  500
Rce2  src_ce2  ce2  500
Rce1  src_ce1  ce1  500
Rce0  src_ce0  ce0  500

* ----------------------------------------------------------------------------
* Interpolators and clock buffers, wired as in read_slice
* ----------------------------------------------------------------------------
Xpi_data  cki ckib ckq ckqb cd5 cd4 cd3 cd2 cd1 cd0 pd_p pd_n vdd_data 0  pi6
Xpi_edge  cki ckib ckq ckqb ce5 ce4 ce3 ce2 ce1 ce0 pe_p pe_n vdd_edge 0  pi6
Xbuf_data pd_p pd_n ckd ckdb vbuf 0  clk_buf
Xbuf_edge pe_p pe_n cke ckeb vbuf 0  clk_buf
Cw_pd_p   pd_p 0 5f     $ wire, about 30 um
Cw_pd_n   pd_n 0 5f     $ wire, about 30 um
Cw_pe_p   pe_p 0 5f     $ wire, about 30 um
Cw_pe_n   pe_n 0 5f     $ wire, about 30 um
Cw_ckd    ckd  0 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_ckdb   ckdb 0 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_cke    cke  0 15f    $ wire, about 100 um to a slicer, two demux and div4
Cw_ckeb   ckeb 0 15f    $ wire, about 100 um to a slicer, two demux and div4

* ----------------------------------------------------------------------------
* Slicer clock loads: a slicer, two demux4 and div4 on every clock
* ----------------------------------------------------------------------------
* Every slicer sees the same 40 mV through 50 ohm, so that all four decide
* alike and load their clocks alike. The demux4 and div4 clock inputs are
* their dummies.
Vin_p  src_in_p  0  {in_common+0.02}
Vin_n  src_in_n  0  {in_common-0.02}
Rin_p  src_in_p  in_p  50
Rin_n  src_in_n  in_n  50
Xs000  in_p in_n ckd  s000 s000b vbuf 0  sa_slicer
Xs090  in_p in_n cke  s090 s090b vbuf 0  sa_slicer
Xs180  in_p in_n ckdb s180 s180b vbuf 0  sa_slicer
Xs270  in_p in_n ckeb s270 s270b vbuf 0  sa_slicer
Xm_ckd1   ckd  vbuf 0  demux4_dummy
Xm_ckd2   ckd  vbuf 0  demux4_dummy
Xd_ckd    ckd  vbuf 0  div4_dummy
Xm_ckdb1  ckdb vbuf 0  demux4_dummy
Xm_ckdb2  ckdb vbuf 0  demux4_dummy
Xd_ckdb   ckdb vbuf 0  div4_dummy
Xm_cke1   cke  vbuf 0  demux4_dummy
Xm_cke2   cke  vbuf 0  demux4_dummy
Xd_cke    cke  vbuf 0  div4_dummy
Xm_ckeb1  ckeb vbuf 0  demux4_dummy
Xm_ckeb2  ckeb vbuf 0  demux4_dummy
Xd_ckeb   ckeb vbuf 0  div4_dummy

* The sparse solver halves the run's CPU time with both extracted copies in.
.option klu

.control
tran 20p 518n

* supply of each pi6 over the sweep
meas tran data_supply_a avg i(vdd_data) from=6n to=518n
meas tran edge_supply_a avg i(vdd_edge) from=6n to=518n
let supply_ma = -1000 * data_supply_a
print supply_ma
let supply_ma = -1000 * edge_supply_a
print supply_ma

wrdata pi_pair_wave.txt v(ckd) v(cke) v(cki) v(pd_p) v(pd_n) v(pe_p) v(pe_n)
.endc
.end
