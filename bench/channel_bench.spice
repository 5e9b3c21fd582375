channel bench: S21 and pulse response of the DQ line in a 50 ohm system
* ============================================================================
* channel_bench.spice   channel loss, delay and pulse response
* ============================================================================
* The ac sweep runs from 0 Hz in 10 MHz steps, so its inverse FFT repeats
* every 100 ns. The pulse check that compares it with the transient below is
* made by scripts/channel_post.py from ac.txt and tran.txt.
.include $ROOT/bench/channel.spice

* ----------------------------------------------------------------------------
* Pulse source: one 500 ps bit with 20 ps edges, 1 V open circuit
* ----------------------------------------------------------------------------
Vsource   source 0    dc 0 ac 1 PWL(0 0 100p 0 120p 1 600p 1 620p 0)
Rsource   source in   50
Xchannel  in     out  channel
Rload     out    0    50

.control
* S21 is twice the far-end voltage between matched ends
ac lin 4001 0 40G
let s21 = 2 * v(out)
let s21_db = db(s21)
let delay = group_delay(v(out))
meas ac s21_db_1ghz find s21_db at=1e9
meas ac delay_1ghz find delay at=1e9
let loss_db_1ghz = -s21_db_1ghz
let delay_ps = delay_1ghz * 1e12
print loss_db_1ghz delay_ps
let s21_real = real(v(out))
let s21_imag = imag(v(out))
wrdata ac.txt s21_real s21_imag

tran 1p 20n 0 1p
wrdata tran.txt v(out) v(source)
.endc
.end
