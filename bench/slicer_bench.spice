slicer bench: offset, resolution, hold and input load of sa_slicer
* ============================================================================
* slicer_bench.spice   offset, resolution and loads of sa_slicer
* ============================================================================
* One slicer, so that a mismatch sample keeps its offset through every run.
* Its offset is found first by bisection, after a high and after a low
* decision, and the timing and load runs are then centred on it, so that a
* sample is judged on 20 mV beyond its own trip point. The decision times,
* supply, clock load, kickback and input load are read from timing.dat and
* capacitance.dat by scripts/slicer_post.py, which also reads the offset
* from the trial lines of this run's log.

VDD  vdd  0  {vdd}

* ----------------------------------------------------------------------------
* Clock, 1 GHz, 80 ps from 20 to 80 %, rising at 0.5 ns and every 1 ns after
* ----------------------------------------------------------------------------
VCK  ckx  0  PULSE(0 {vdd} 433.333p 133.333p 133.333p 366.667p 1n)
RCK  ckx  ck  50

* ----------------------------------------------------------------------------
* Inputs: common mode and centre (VTP, VTN), preset (VPRE), pattern (VSP, VSN)
* ----------------------------------------------------------------------------
VTP   inpa  0     DC {0.7*vddq}
VPRE  inpb  inpa  PULSE(0.15 0 1.25n 50p 50p 10n 20n)
VSP   inpx  inpb  PWL(0 0)
RP    inpx  inp   50
VTN   inna  0     DC {0.7*vddq}
VSN   innx  inna  PWL(0 0)
RN    innx  inn   50

XDUT  inp  inn  ck  q  qb  vdd  0  sa_slicer
CQ    q    0    3f
CQB   qb   0    3f

.control
let vcm = 0
let vd = 0
let trip = vector(2)
let preset_index = 0
op
let vcm[0] = v(inpa)
let vd[0] = v(vdd)
setplot const
destroy all

* ----------------------------------------------------------------------------
* Offset: bisection from +-100 mV in 10 halvings, after each preset decision
* ----------------------------------------------------------------------------
* Vectors made after a tran live in its plot, so each result is carried back
* to the const plot through a string variable before it is tested.
foreach preset 0.15 -0.15
  alter @VPRE[pulse] = [ $preset 0 1.25n 50p 50p 10n 20n ]
  let low = -0.1
  let high = 0.1
  let step = 0
  while step < 12
    if step = 0
      let x = low
    else
      if step = 1
        let x = high
      else
        let x = (low + high) / 2
      end
    end
    let vpos = vcm + x / 2
    let vneg = vcm - x / 2
    alter VTP dc = $&vpos
    alter VTN dc = $&vneg
    tran 1p 2.45n 0 2p
    let qend = v(q)[length(v(q)) - 1]
    let qbend = v(qb)[length(v(qb)) - 1]
    set qtext = $&qend
    set qbtext = $&qbend
    setplot const
    let qlast = $qtext
    let qblast = $qbtext
    echo trial $preset $&x $&qlast $&qblast
    if step > 1
      if qlast > qblast
        let high = x
      else
        let low = x
      end
    end
    destroy all
    let step = step + 1
  end
  let trip[preset_index] = (low + high) / 2
  let preset_index = preset_index + 1
end
let center = (trip[0] + trip[1]) / 2
echo timing centre $&center

* ----------------------------------------------------------------------------
* Resolution: +-20 mV about the centre, flipping in the middle of CLK low
* ----------------------------------------------------------------------------
alter @VPRE[pulse] = [ 0 0 1.25n 50p 50p 10n 20n ]
let vpos = vcm + center / 2
let vneg = vcm - center / 2
alter VTP dc = $&vpos
alter VTN dc = $&vneg
alter @VSP[pwl] = [ 0 -0.01 1.225n -0.01 1.275n 0.01 2.225n 0.01 2.275n -0.01 3.225n -0.01 3.275n 0.01 5.225n 0.01 5.275n -0.01 7.225n -0.01 7.275n 0.01 ]
alter @VSN[pwl] = [ 0 0.01 1.225n 0.01 1.275n -0.01 2.225n -0.01 2.275n 0.01 3.225n 0.01 3.275n -0.01 5.225n -0.01 5.275n 0.01 7.225n 0.01 7.275n -0.01 ]
tran 1p 8.5n 0 2p
wrdata timing.dat v(ck) v(q) v(qb) i(vdd) i(vck) i(vtn)

* ----------------------------------------------------------------------------
* Input load: 20 mV steps on INP alone, in CLK high and in CLK low
* ----------------------------------------------------------------------------
alter @VSP[pwl] = [ 0 0.015 1.75n 0.015 1.76n 0.035 2.25n 0.035 2.26n 0.015 4.225n 0.015 4.275n -0.015 5.75n -0.015 5.76n 0.005 6.25n 0.005 6.26n -0.015 ]
alter @VSN[pwl] = [ 0 -0.015 4.225n -0.015 4.275n 0.015 ]
tran 1p 7.5n 0 1p
wrdata capacitance.dat i(vtp)
.endc
.end
