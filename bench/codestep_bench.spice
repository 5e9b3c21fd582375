codestep bench: pi6 code steps into clk_buf, div4 and demux4
* ============================================================================
* codestep_bench.spice   pi6 code steps into div4 and demux4
* ============================================================================
* pi6 turns CKI to CKQB into CK through clk_buf, which clocks div4 and
* demux4. A first run of 13 ns holds the code at 0 and reads the CK phase
* against CKI. The step run then walks the code along its path, with the
* PRBS-7 data delayed by that phase so that its edges sit half a period from
* the expected CK edges. scripts/codestep_post.py reads the shortest CK pulse,
* the demux words and the code-to-phase latency from codestep_wave.txt.
.param code0_phase = 0

Vdd  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Clock phases, 1 GHz, 80 ps from 20 to 80 %, through 50 ohm
* ----------------------------------------------------------------------------
Vcki   src_cki   0  pulse(0 {vdd} 0p   133p 133p 367p 1000p)
Vckq   src_ckq   0  pulse(0 {vdd} 250p 133p 133p 367p 1000p)
Vckib  src_ckib  0  pulse(0 {vdd} 500p 133p 133p 367p 1000p)
Vckqb  src_ckqb  0  pulse(0 {vdd} 750p 133p 133p 367p 1000p)
Rcki   src_cki   cki   50
Rckq   src_ckq   ckq   50
Rckib  src_ckib  ckib  50
Rckqb  src_ckqb  ckqb  50

* ----------------------------------------------------------------------------
* Code lines and data
* ----------------------------------------------------------------------------
.include $ROOT/bench/codestep_stimulus.spice

* ----------------------------------------------------------------------------
* Clock path and demultiplexer
* ----------------------------------------------------------------------------
Xpi    cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 outp outn vdd 0  pi6
Xbuf   outp outn ck ckb vdd 0  clk_buf
Xdiv   ck rclk ld vdd 0  div4
Xdemux d ck ld q0 q1 q2 q3 vdd 0  demux4
Crclk  rclk  0  20f
Cckb   ckb   0  20f

.control
* ----------------------------------------------------------------------------
* Code-0 phase: first CK rise after a CKI rise, over three periods from 9 ns
* ----------------------------------------------------------------------------
tran 20p 13n
let half = v(vdd)[0] / 2
meas tran cki_rise when v(cki)=$&half rise=1 td=9n
meas tran ck_rise1 when v(ck)=$&half rise=1 td=$&cki_rise
meas tran ck_rise2 when v(ck)=$&half rise=2 td=$&cki_rise
meas tran ck_rise3 when v(ck)=$&half rise=3 td=$&cki_rise
let phase = (ck_rise1 + ck_rise2 + ck_rise3) / 3 - 1n - cki_rise
let code0_phase_ps = phase * 1e12
print code0_phase_ps

* ----------------------------------------------------------------------------
* Code steps, data delayed by the code-0 phase
* ----------------------------------------------------------------------------
alterparam code0_phase = $&phase
reset
tran 20p 465n
wrdata codestep_wave.txt v(ck) v(rclk) v(q0) v(q1) v(q2) v(q3) v(src_d) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
