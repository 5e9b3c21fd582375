pi bench: pi6 code sweep over one turn into clk_buf
* ============================================================================
* pi_bench.spice   pi6 code sweep over one turn into clk_buf
* ============================================================================
* pi6 drives clk_buf, whose outputs carry the next stage's 20 fF. The code
* counts up from 0 to 63, one code every 8 ns after 6 ns, so that each code
* is held long enough for the two-edge agreement, the hold load and settling
* (up to 5.4 ns on the drawn pi6 at slow). scripts/pi_post.py --alone reads
* each code's phase in the last 1.5 ns of its hold from pi_wave.txt, at
* OUTP - OUTN against CKI's source. The slice's pi bench with both copies
* is bench/pi_pair_bench.spice.
.include $ROOT/spice/clk_buf.spice

.param period    = 1n
.param clk_edge  = 133p
.param start     = 6n
.param hold      = 8n
.param code_edge = 60p

* ----------------------------------------------------------------------------
* Supplies: clk_buf apart, so that Vdd carries pi6 alone
* ----------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vbuf   vbuf  0  {vdd}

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
* Code lines through 500 ohm: bit N rises at start + 2^N hold, then toggles
* every 2^N hold, so the code counts 0 to 63
* ----------------------------------------------------------------------------
Vcode5  src_c5  0  pulse(0 {vdd} {start+32*hold} {code_edge} {code_edge} {32*hold-code_edge} {64*hold})
Vcode4  src_c4  0  pulse(0 {vdd} {start+16*hold} {code_edge} {code_edge} {16*hold-code_edge} {32*hold})
Vcode3  src_c3  0  pulse(0 {vdd} {start+8*hold}  {code_edge} {code_edge} {8*hold-code_edge}  {16*hold})
Vcode2  src_c2  0  pulse(0 {vdd} {start+4*hold}  {code_edge} {code_edge} {4*hold-code_edge}  {8*hold})
Vcode1  src_c1  0  pulse(0 {vdd} {start+2*hold}  {code_edge} {code_edge} {2*hold-code_edge}  {4*hold})
Vcode0  src_c0  0  pulse(0 {vdd} {start+hold}    {code_edge} {code_edge} {hold-code_edge}    {2*hold})
Rcode5  src_c5  c5  500
Rcode4  src_c4  c4  500
Rcode3  src_c3  c3  500
Rcode2  src_c2  c2  500
Rcode1  src_c1  c1  500
Rcode0  src_c0  c0  500

* ----------------------------------------------------------------------------
* Interpolator and its load
* ----------------------------------------------------------------------------
Xpi    cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 outp outn vdd 0  pi6
Xbuf   outp outn ck ckb vbuf 0  clk_buf
Cck    ck   0  20f
Cckb   ckb  0  20f

.control
tran 20p 518n

* supply of pi6 over the sweep
meas tran supply_a avg i(vdd) from=6n to=518n
let supply_ma = -1000 * supply_a
print supply_ma

wrdata pi_wave.txt v(ck) v(cki) v(src_cki) v(outp) v(outn)
.endc
.end
