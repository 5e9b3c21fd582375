slicer bench: offset, resolution and loads of sa_slicer as read_slice connects it
* ============================================================================
* slicer_bench.spice   sa_slicer in the slice's input and clock networks
* ============================================================================
* The slicer under test sits as read_slice places it: INP on dq_pad's OUT,
* with the driver (OE low) on the pad and the channel's 50 ohm to the pad,
* INN on vref_gen with its wire and a second slicer clocked on the opposite
* phase, CLK from clk_buf under the slice's clock loads, Q into demux4. Every
* block draws its own mismatch in a sample.
*
* The offset is read from one transient. A bench servo moves the pad level
* against the slicer's decisions, fast at first and then at 3 mV a cycle at
* the slicer input, so that the level ramps up and down across the trip
* points after a low and after a high decision. scripts/slicer_post.py reads
* each trip from the input 100 ps before the clock edges, and the offset is
* the mean of the two trips. The servo then holds the middle of its mean
* trips up and down, and the resolution pattern and the input-load steps
* ride on that level.

VDD   vdd   0  {vdd}
VDDQ  vddq  0  {vddq}
VDUT  vdut  0  {vdd}

* ----------------------------------------------------------------------------
* Slicer under test
* ----------------------------------------------------------------------------
* It comes first, so that a seed draws its mismatch before any other
* block's and a change elsewhere in the bench leaves its sample alone. 0 V
* sources read its input, reference and clock currents.
VPINP    dq_in  dut_inp  0
VPINN    vref   dut_inn  0
VPCLK    ck     dut_ck   0
XDUT     dut_inp  dut_inn  dut_ck  q  qb  vdut  0  sa_slicer

* ----------------------------------------------------------------------------
* ODT code lines, set by the DC search
* ----------------------------------------------------------------------------
VT0  t0  0  0
VT1  t1  0  0
VT2  t2  0  0
VT3  t3  0  0
VT4  t4  0  0

* ----------------------------------------------------------------------------
* Clock: pi6's output stage, then clk_buf under the slice's clock loads
* ----------------------------------------------------------------------------
* A 1 GHz sine of pi6's smallest swing behind pi6's own load resistor and
* drawn output wire, as in the clk_buf bench. CK carries the slicer under
* test, a demux4 (whose D is the slicer's Q), a demux4 dummy, a div4 dummy
* and 15 fF of wire; CKB the second slicer, two demux4 dummies, a div4 dummy
* and 15 fF, as ckd and ckdb in read_slice.
Vsine_p  sine_p  0  SIN({vdd-0.20} 0.108 1G 0 0 0)
Vsine_n  sine_n  0  SIN({vdd-0.20} 0.108 1G 0 0 180)
XRSP     sine_p  cml_p  0  sky130_fd_pr__res_high_po_1p41 l=2.85
XRSN     sine_n  cml_n  0  sky130_fd_pr__res_high_po_1p41 l=2.85
Cpi_p    cml_p   0  36f
Cpi_n    cml_n   0  36f

Xbuf     cml_p  cml_n  ck  ckb  vdd  0  clk_buf
Cw_ck    ck     0  15f
Cw_ckb   ckb    0  15f
Xdemux   q  ck  0  rd0 rd1 rd2 rd3  vdd  0  demux4
Xdum_ck  ck   vdd  0  demux4_dummy
Xdiv_ck  ck   vdd  0  div4_dummy
Xdum_ckb1 ckb vdd  0  demux4_dummy
Xdum_ckb2 ckb vdd  0  demux4_dummy
Xdiv_ckb ckb  vdd  0  div4_dummy

* ----------------------------------------------------------------------------
* Pad level: servo, held level and pattern
* ----------------------------------------------------------------------------
* Levels are in volts at the slicer input (dq_in - vref). SCALE is one over
* the pad-to-input gain and BASE the source level that puts the input at
* zero, both set by the control section from two operating points. The
* schedule runs on the clock's own time: DELAY, found by a short first run,
* puts CK's rising edges at whole nanoseconds of time - v(delay). Each
* table ends on a flat point at 1 s, since pwl() extrapolates its last slope.
Vbase   base   0  DC 0
Vscale  scale  0  DC 1.8
Vdelay  delay  0  DC 0

* servo rate in mV a nanosecond at the input, coarse and then fine, until
* the source takes the held level in mid CLK low before edge 29
Brate   rate   0  V = pwl(time - v(delay), 0, 0, 0.5n, 0, 0.51n, 8, 5n, 8, 5.01n, 3, 28.75n, 3, 28.76n, 0, 1, 0)
Bheld   held   0  V = pwl(time - v(delay), 0, 0, 28.75n, 0, 28.8n, 1, 1, 1)

* resolution pattern -+-++--+ on edges 29 to 36 about the held level,
* flipping in mid CLK low; then input-load steps of 20 mV in CLK high and in
* CLK low after edges 37 (at +30 mV) and 41 (at -30 mV), each in a cycle
* that repeats the decision before it, as its baseline a period later does
Bpat    pat    0  V = pwl(time - v(delay), 0, 0, 28.75n, 0, 28.8n, -0.02,
+                     29.75n, -0.02, 29.8n, 0.02, 30.75n, 0.02, 30.8n, -0.02,
+                     31.75n, -0.02, 31.8n, 0.02, 33.75n, 0.02, 33.8n, -0.02,
+                     35.75n, -0.02, 35.8n, 0.02, 36.75n, 0.02, 36.8n, 0.03,
+                     37.25n, 0.03, 37.26n, 0.01, 37.75n, 0.01, 37.76n, 0.03,
+                     39.75n, 0.03, 39.8n, -0.03, 41.25n, -0.03, 41.26n, -0.01,
+                     41.75n, -0.01, 41.76n, -0.03, 1, -0.03)

* Q high lowers the level. Q - QB is the slicer's decision, held a cycle.
Bservo  level   0  I = 1e-3 * v(rate) * (v(q) - v(qb)) / {vdd}
Clevel  level   0  1n
Rlevel  level   0  1e12

* STATE follows Q - QB only once it passes 80 % of the swing either way, so
* that a slow decision that swings part way and back is not taken for a
* turn. Each turn of STATE between the fine servo's edges 7 and 28 adds the
* level to the sum of trips passed going up (STATE rising) or going down,
* and one to their count; the held level is the middle of the two means.
Bstate  0  state      I = 1e-3 * (u(v(q) - v(qb) - 0.8 * {vdd}) * (1 - v(state)) - u(v(qb) - v(q) - 0.8 * {vdd}) * (1 + v(state)))
Cstate  state      0  10f
Rstate  state      0  1e12
Bcount  counting   0  V = pwl(time - v(delay), 0, 0, 6.5n, 0, 6.51n, 1, 28.75n, 1, 28.76n, 0, 1, 0)
Bsum_up     0  sum_up      I = 5e-15 * v(counting) * max(ddt(v(state)), 0) * v(level)
Bcount_up   0  count_up    I = 5e-15 * v(counting) * max(ddt(v(state)), 0)
Bsum_down   0  sum_down    I = 5e-15 * v(counting) * max(-ddt(v(state)), 0) * v(level)
Bcount_down 0  count_down  I = 5e-15 * v(counting) * max(-ddt(v(state)), 0)
Csum_up     sum_up      0  10f
Ccount_up   count_up    0  10f
Csum_down   sum_down    0  10f
Ccount_down count_down  0  10f
Rsum_up     sum_up      0  1e12
Rcount_up   count_up    0  1e12
Rsum_down   sum_down    0  1e12
Rcount_down count_down  0  1e12
Bsource source  0  V = v(base) + v(scale) * (v(level) * (1 - v(held)) + v(pat)
+                      + (v(sum_up) / max(v(count_up), 1) + v(sum_down) / max(v(count_down), 1)) / 2 * v(held))

* ----------------------------------------------------------------------------
* Pad, driver, reference
* ----------------------------------------------------------------------------
* RFORCE holds the pad at 0.7 VDDQ for the ODT search and then opens.
Rline    source  pad  50
VFORCE   force   0    DC {0.7*vddq}
RFORCE   force   pad  1m
VSODT    pad     odt_pad  0
XPAD     odt_pad dq_in  t4 t3 t2 t1 t0  vddq  0  dq_pad
XDRV     0  0  0 0 0 0 0 0 0  pad  vddq  vdd  0  dq_drv
XREF     vref  vddq  0  vref_gen
Cw_dq_in dq_in  0  12f
Cw_vref  vref   0  12f

* ----------------------------------------------------------------------------
* Second slicer
* ----------------------------------------------------------------------------
XS180    dq_in  vref  ckb  q180  qb180  vdd  0  sa_slicer

.option klu
.control
let vq = 0
let vd = 0
let odt_ohm = vector(5)
op
let vq[0] = v(vddq)
let vd[0] = v(vdd)

* ----------------------------------------------------------------------------
* ODT search at 0.7 VDDQ, as in the pad bench
* ----------------------------------------------------------------------------
foreach line 0 1 2 3 4
  alter vt$line dc = $&vd
  op
  let odt_ohm[$line] = (v(vddq) - v(pad)) / -i(vsodt)
end
setplot const
if vecmin(odt_ohm) <= 0
  echo error: a code draws no current or the wrong way
  quit 1
end
let odt_code = 0
let best = 1e30
let code = 1
while code <= 5
  let deviation = abs(odt_ohm[code - 1] - 60)
  if deviation < best - 1e-9
    let best = deviation
    let odt_code = code
  end
  let code = code + 1
end
let odt_found_ohm = odt_ohm[odt_code - 1]
echo slicer: ODT code $&odt_code ($&odt_found_ohm ohm), found by the DC search at this corner
let line = odt_code
while line < 5
  alter vt$&line dc = 0
  let line = line + 1
end
alter rforce 1e12

* ----------------------------------------------------------------------------
* Pad-to-input gain and the source level of a zero input
* ----------------------------------------------------------------------------
let probe_low = 0.40 * vq
let probe_high = 0.50 * vq
alter vbase dc = $&probe_low
op
let below = v(dq_in) - v(vref)
set belowtext = "$&below"
alter vbase dc = $&probe_high
op
let above = v(dq_in) - v(vref)
set abovetext = "$&above"
setplot const
let below = $belowtext
let above = $abovetext
let gain = (above - below) / (probe_high - probe_low)
if gain <= 0.2 | gain >= 1
  echo error: pad-to-input gain $&gain is implausible
  quit 1
end
let zero = probe_low - below / gain
let scale = 1 / gain
echo gain $&gain $&zero
alter vbase dc = $&zero
alter vscale dc = $&scale

* ----------------------------------------------------------------------------
* Clock delay: CK's last rising edge in 3.2 ns, modulo the period
* ----------------------------------------------------------------------------
tran 2p 3.2n 0 10p
let half = vd / 2
let ckv = v(ck)
let tv = time
let index = length(tv) - 1
let ck_edge = -1
while index > 0
  if ckv[index] >= half
    if ckv[index - 1] < half
      let ck_edge = tv[index - 1] + (half - ckv[index - 1]) * (tv[index] - tv[index - 1]) / (ckv[index] - ckv[index - 1])
      break
    end
  end
  let index = index - 1
end
if ck_edge < 0
  echo error: CK never rises in the first 3.2 ns
  quit 1
end
let ck_delay = ck_edge - 1e-9 * floor(ck_edge / 1e-9)
set delaytext = "$&ck_delay"
setplot const
let ck_delay = $delaytext
echo clock delay $&ck_delay
alter vdelay dc = $&ck_delay
destroy all

* ----------------------------------------------------------------------------
* Servo, resolution pattern and input-load steps
* ----------------------------------------------------------------------------
let stop = 43e-9 + ck_delay
tran 2p $&stop 0 10p
wrdata slicer_wave.txt v(ck) v(q) v(qb) v(dq_in) v(vref) i(vdut) i(vpclk) i(vpinp) i(vpinn)
.endc
.end
