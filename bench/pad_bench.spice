pad bench: termination, driver, reference and pad load of the DQ pin
* ============================================================================
* pad_bench.spice   pad load, termination, reference and driver
* ============================================================================
* One DQ pin as in the slice: ODT, driver and four slicers on the pad, with
* VREF from vref_gen. The ODT and driver codes are found first by a DC
* search at the corner, which stands in for the impedance calibration that
* is not built yet. A 0 V source in each block's pad lead reads the block's
* own current, so the ODT and the driver are judged apart.

VDD   vdd   0  {vdd}
VDDQ  vddq  0  {vddq}

* ----------------------------------------------------------------------------
* Code lines, T0 and S0 upward
* ----------------------------------------------------------------------------
VT0  t0  0  0
VT1  t1  0  0
VT2  t2  0  0
VT3  t3  0  0
VT4  t4  0  0
VS0  s0  0  0
VS1  s1  0  0
VS2  s2  0  0
VS3  s3  0  0
VS4  s4  0  0
VS5  s5  0  0
VS6  s6  0  0

* ----------------------------------------------------------------------------
* Pin
* ----------------------------------------------------------------------------
* RFORCE holds the pin for the DC and ac runs and opens for the edges, when
* RLINE closes to the 50 ohm line at VDDQ/2.
VFORCE  force    0        DC {0.7*vddq} AC 1
RFORCE  force    pin      1m
RLINE   pin      vtt      1G
VTT     vtt      0        {vddq/2}
VSODT   pin      odt_pad  0
VSDRV   pin      drv_pad  0

XPAD    odt_pad  out  t4 t3 t2 t1 t0  vddq  0  dq_pad
Cw_out  out      0    12f

VDIN    dinx     0    PULSE(0 0 0.5n 50p 50p 1.45n 4n)
RDIN    dinx     din  50
VOE     oe       0    0
XDRV    din  oe  s6 s5 s4 s3 s2 s1 s0  drv_pad  vddq  vdd  0  dq_drv

* ----------------------------------------------------------------------------
* Reference and slicers, clocks 90 degrees apart at 1 GHz when running
* ----------------------------------------------------------------------------
* The divider has a VDDQ source of its own, so that its current reads alone
* and a tone can ride on it.
VQREF    vddq_ref  0  DC {vddq} SIN({vddq} 0 159meg)
XREF     vref  vddq_ref  0  vref_gen
Cw_vref  vref  0  12f

VCK0  ck0x  0  PULSE(0 0 0.1n  50p 50p 450p 1n)
VCK1  ck1x  0  PULSE(0 0 0.35n 50p 50p 450p 1n)
VCK2  ck2x  0  PULSE(0 0 0.6n  50p 50p 450p 1n)
VCK3  ck3x  0  PULSE(0 0 0.85n 50p 50p 450p 1n)
RCK0  ck0x  ck0  50
RCK1  ck1x  ck1  50
RCK2  ck2x  ck2  50
RCK3  ck3x  ck3  50
XS0   out  vref  ck0  q0  qb0  vdd  0  sa_slicer
XS1   out  vref  ck1  q1  qb1  vdd  0  sa_slicer
XS2   out  vref  ck2  q2  qb2  vdd  0  sa_slicer
XS3   out  vref  ck3  q3  qb3  vdd  0  sa_slicer

.control
* results, kept in the constant plot across analyses
let vq = 0
let vd = 0
let vref_v = 0
let vref_error_mv = 0
let vref_current_ua = 0
let odt_ohm = vector(5)
let pullup_ohm = vector(7)
let pulldown_ohm = vector(7)
let cap_f = vector(2)

* ----------------------------------------------------------------------------
* Reference at rest
* ----------------------------------------------------------------------------
op
let vq[0] = v(vddq)
let vd[0] = v(vdd)
let vref_v[0] = v(vref)
let vref_error_mv[0] = (v(vref) - 0.7 * v(vddq)) * 1e3
let vref_current_ua[0] = -i(vqref) * 1e6

* ----------------------------------------------------------------------------
* Driver search at VDDQ/2, ODT legs off
* ----------------------------------------------------------------------------
let level = 0.5 * vq
alter VFORCE dc = $&level
alter VOE dc = $&vq
foreach line 0 1 2 3 4 5 6
  alter vs$line dc = $&vq
  alter @VDIN[pulse] = [ $&vq $&vq 0.5n 50p 50p 1.45n 4n ]
  op
  let pullup_ohm[$line] = (v(vddq) - v(pin)) / -i(vsdrv)
  alter @VDIN[pulse] = [ 0 0 0.5n 50p 50p 1.45n 4n ]
  op
  let pulldown_ohm[$line] = v(pin) / i(vsdrv)
end
alter VOE dc = 0

* ----------------------------------------------------------------------------
* ODT search at 0.7 VDDQ, driver off
* ----------------------------------------------------------------------------
let level = 0.7 * vq
alter VFORCE dc = $&level
foreach line 0 1 2 3 4
  alter vt$line dc = $&vd
  op
  let odt_ohm[$line] = (v(vddq) - v(pin)) / -i(vsodt)
end
setplot const
if vecmin(odt_ohm) <= 0 | vecmin(pullup_ohm) <= 0 | vecmin(pulldown_ohm) <= 0
  echo error: a code draws no current or the wrong way
  quit 1
end

* nearest 60 ohm, and 40 ohm on the worse side; a tie keeps the smaller code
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
let drv_code = 0
let best = 1e30
let code = 1
while code <= 7
  let deviation = abs(pullup_ohm[code - 1] - 40)
  if abs(pulldown_ohm[code - 1] - 40) > deviation
    let deviation = abs(pulldown_ohm[code - 1] - 40)
  end
  if deviation < best - 1e-9
    let best = deviation
    let drv_code = code
  end
  let code = code + 1
end
let odt_found_ohm = odt_ohm[odt_code - 1]
let drv_pullup_ohm = pullup_ohm[drv_code - 1]
let drv_pulldown_ohm = pulldown_ohm[drv_code - 1]
echo pad: ODT code $&odt_code and driver code $&drv_code, found by the DC search at this corner

* lines above the codes back off
let line = odt_code
while line < 5
  alter vt$&line dc = 0
  let line = line + 1
end
let line = drv_code
while line < 7
  alter vs$&line dc = 0
  let line = line + 1
end

* ----------------------------------------------------------------------------
* Pad capacitance at 1 GHz, slicer clocks low and high
* ----------------------------------------------------------------------------
ac lin 1 1G 1G
let cap_f[0] = imag(-i(vforce) / v(pin)) / (2 * pi * 1e9)
alter @VCK0[pulse] = [ $&vd $&vd 0.1n  50p 50p 450p 1n ]
alter @VCK1[pulse] = [ $&vd $&vd 0.35n 50p 50p 450p 1n ]
alter @VCK2[pulse] = [ $&vd $&vd 0.6n  50p 50p 450p 1n ]
alter @VCK3[pulse] = [ $&vd $&vd 0.85n 50p 50p 450p 1n ]
ac lin 1 1G 1G
let cap_f[1] = imag(-i(vforce) / v(pin)) / (2 * pi * 1e9)
setplot const
let cap_ff = vecmax(cap_f) * 1e15

* ----------------------------------------------------------------------------
* Termination over the swing, 0.4 VDDQ to 0.99 VDDQ
* ----------------------------------------------------------------------------
let sweep_start = 0.4 * vq
let sweep_stop = 0.995 * vq
let sweep_step = 0.01 * vq
dc VFORCE $&sweep_start $&sweep_stop $&sweep_step
if vecmin(-i(vsodt)) <= 0
  echo error: termination current does not flow from VDDQ into the pad
  quit 1
end
let term_ohm = (v(vddq) - v(pin)) / -i(vsodt)
let odt_ohm_min = vecmin(term_ohm)
let odt_ohm_max = vecmax(term_ohm)
print odt_ohm_min odt_ohm_max

* ----------------------------------------------------------------------------
* Leakage of the ODT with every leg off and of the driver with OE low
* ----------------------------------------------------------------------------
foreach line 0 1 2 3 4
  alter vt$line dc = 0
end
let sweep_step = vq / 18
dc VFORCE 0 $&vq $&sweep_step
let odt_off_leak_ua = vecmax(abs(i(vsodt))) * 1e6
let drv_hiz_leak_ua = vecmax(abs(i(vsdrv))) * 1e6
print odt_off_leak_ua drv_hiz_leak_ua

* ----------------------------------------------------------------------------
* Reference kickback, the pin held at 0.4 VDDQ
* ----------------------------------------------------------------------------
let level = 0.4 * vq
alter VFORCE dc = $&level
alter @VCK0[pulse] = [ 0 $&vd 0.1n  50p 50p 450p 1n ]
alter @VCK1[pulse] = [ 0 $&vd 0.35n 50p 50p 450p 1n ]
alter @VCK2[pulse] = [ 0 $&vd 0.6n  50p 50p 450p 1n ]
alter @VCK3[pulse] = [ 0 $&vd 0.85n 50p 50p 450p 1n ]
tran 2p 16n
meas tran vref_top max v(vref)
meas tran vref_bottom min v(vref)
let vref_kickback_mv = vref_top - vref_v
if vref_v - vref_bottom > vref_kickback_mv
  let vref_kickback_mv = vref_v - vref_bottom
end
if vref_kickback_mv < 0
  let vref_kickback_mv = 0
end
let vref_kickback_mv = vref_kickback_mv * 1e3
print vref_kickback_mv

* ----------------------------------------------------------------------------
* Driver edges into the 50 ohm line, ODT legs off, slicers in reset
* ----------------------------------------------------------------------------
alter @VCK0[pulse] = [ 0 0 0.1n  50p 50p 450p 1n ]
alter @VCK1[pulse] = [ 0 0 0.35n 50p 50p 450p 1n ]
alter @VCK2[pulse] = [ 0 0 0.6n  50p 50p 450p 1n ]
alter @VCK3[pulse] = [ 0 0 0.85n 50p 50p 450p 1n ]
alter RFORCE = 1G
alter RLINE = 50
alter VOE dc = $&vq
alter @VDIN[pulse] = [ 0 $&vd 0.5n 50p 50p 1.45n 4n ]
tran 1p 4n
meas tran pad_high find v(pin) at=1.9n
meas tran pad_low find v(pin) at=3.9n
let level20 = pad_low + 0.2 * (pad_high - pad_low)
let level80 = pad_low + 0.8 * (pad_high - pad_low)
meas tran rise_time trig v(pin) val=level20 rise=1 targ v(pin) val=level80 rise=1
meas tran fall_time trig v(pin) val=level80 fall=1 targ v(pin) val=level20 fall=1
let drv_rise_ps = rise_time * 1e12
let drv_fall_ps = fall_time * 1e12
print drv_rise_ps drv_fall_ps

* ----------------------------------------------------------------------------
* Reference under a 100 mV p-p, 159 MHz tone on its VDDQ, slicers in reset
* ----------------------------------------------------------------------------
* Run last: the DC sweeps, run after this transient, read 20 mA through the
* reverse-biased ESD diodes.
alter VOE dc = 0
alter @VDIN[pulse] = [ 0 0 0.5n 50p 50p 1.45n 4n ]
alter @VQREF[sin] = [ $&vq 0.05 159meg ]
tran 20p 40n 0 20p
meas tran tone_supply_top max v(vddq_ref) from=20n to=40n
meas tran tone_supply_bottom min v(vddq_ref) from=20n to=40n
let tone_error = v(vref) - 0.7 * v(vddq_ref)
meas tran tone_top max tone_error from=20n to=40n
meas tran tone_bottom min tone_error from=20n to=40n
if tone_supply_top - tone_supply_bottom < 0.09
  echo error: the tone on the reference supply is missing
  quit 1
end
let vref_tone_mv = (tone_top - tone_bottom) * 1e3
print vref_tone_mv

setplot const
print odt_code drv_code odt_found_ohm drv_pullup_ohm drv_pulldown_ohm cap_ff
print vref_v vref_error_mv vref_current_ua
.endc
.end
