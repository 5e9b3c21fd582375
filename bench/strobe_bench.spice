strobe bench: DQS receiver and gate on a ringing VDDQ, trip points and low-time search
* ============================================================================
* strobe_bench.spice   DQS receiver and gate on a ringing VDDQ
* ============================================================================
* Two fixtures with nets of their own: the strobe path between the DRAM pins
* and GATE_OPEN, and a receiver and gate driven from sources. The second
* takes slow differential ramps for the receiver's trip points during the
* strobe path's run, and then the DQS pulses of the low-time search, while
* the strobe path stands still. scripts/strobe_post.py reads the edges, trip
* points and low times from the files written here.
.include $ROOT/bench/strobe_parts.spice

* ----------------------------------------------------------------------------
* Strobe path: board supplies and package
* ----------------------------------------------------------------------------
Vvdd      vdd_board   0  {vdd}
Vvddq     vddq_board  0  {vddq}
Xpackage  vdd_board vddq_board 0 vdd_die vddq_die vss_die  strobe_package
Vsense    vdd_die     vdd_blocks  0

* neighbours' ODT on VDDQ (Iload0 to Iload7)
.include $ROOT/bench/strobe_loads.spice

* ----------------------------------------------------------------------------
* Strobe path: DRAM, undriven for 1 us, then one clock of preamble and toggling
* ----------------------------------------------------------------------------
Vtrue     level_true  0  pwl(
+ 0.0000n {vddq} 1010.0000n {vddq} 1010.1333n 0 1011.0000n 0 1011.1333n {vddq} 1011.5000n {vddq}
+ 1011.6333n 0 1012.0000n 0 1012.1333n {vddq} 1012.5000n {vddq} 1012.6333n 0 1013.0000n 0
+ 1013.1333n {vddq} 1013.5000n {vddq} 1013.6333n 0 1014.0000n 0 1014.1333n {vddq} 1014.5000n {vddq}
+ 1014.6333n 0 1015.0000n 0 1015.1333n {vddq} 1015.5000n {vddq} 1015.6333n 0 1016.0000n 0
+ 1016.1333n {vddq} 1016.5000n {vddq} 1016.6333n 0 1017.0000n 0 1017.1333n {vddq} 1017.5000n {vddq}
+ 1017.6333n 0 1018.0000n 0 1018.1333n {vddq} 1018.5000n {vddq} 1018.6333n 0 )
Vcomp     level_comp  0  pwl(
+ 0.0000n {vddq} 1011.0000n {vddq} 1011.1333n 0 1011.5000n 0 1011.6333n {vddq} 1012.0000n {vddq}
+ 1012.1333n 0 1012.5000n 0 1012.6333n {vddq} 1013.0000n {vddq} 1013.1333n 0 1013.5000n 0
+ 1013.6333n {vddq} 1014.0000n {vddq} 1014.1333n 0 1014.5000n 0 1014.6333n {vddq} 1015.0000n {vddq}
+ 1015.1333n 0 1015.5000n 0 1015.6333n {vddq} 1016.0000n {vddq} 1016.1333n 0 1016.5000n 0
+ 1016.6333n {vddq} 1017.0000n {vddq} 1017.1333n 0 1017.5000n 0 1017.6333n {vddq} 1018.0000n {vddq}
+ 1018.1333n 0 1018.5000n 0 1018.6333n {vddq} )
Vrelease  release     0  pwl(0.0000n 0 1009.5000n 0 1009.5100n 1)
Xpin_t    level_true release pin_true   strobe_dram_pin
Xpin_c    level_comp release pin_comp   strobe_dram_pin
Xline_t   pin_true  pad_true   strobe_line
Xline_c   pin_comp  pad_comp   strobe_line

* ----------------------------------------------------------------------------
* Strobe path: pads, receiver and gate, enabled at 10 ns
* ----------------------------------------------------------------------------
Xpad_t    pad_true  rx_true  vss_die vdd_die vdd_die vdd_die vdd_die vddq_die vss_die  dq_pad
Xpad_c    pad_comp  rx_comp  vss_die vdd_die vdd_die vdd_die vdd_die vddq_die vss_die  dq_pad
Xrx       rx_true rx_comp dqs vdd_blocks vss_die  dqs_rx
Cw_dqs    dqs  vss_die  8f
Venable   enable_source 0  pwl(0.0000n 0 10.0000n 0 10.0500n {vdd})
Renable   enable_source gate_en  1k
Xgate     dqs gate_en gate_open vdd_blocks vss_die  dqs_gate
Csync     gate_open vss_die  5f

* ----------------------------------------------------------------------------
* Receiver and gate from sources: trip points, then the low-time search
* ----------------------------------------------------------------------------
* For the trip points the sources drive the receiver through 1 ohm, with the
* differential falling from +0.2 V to -0.8 V in 200 ns at the VDDQ common
* mode and coming back, because the receiver's hysteresis would make a DC
* sweep jump between branches. In the search they drive it through 40 ohm,
* and each 6 ns slot holds one DQS low pulse with the gate re-armed: a
* driven slot holds DQS# high during the pulse, the others are glitches of
* DQS alone on an undriven strobe. The control block writes the pulses of
* each round.
Vsweep    sweep_supply 0  {vdd}
Vstrue    sweep_src_t  0  pwl(0n {vddq+0.1} 10n {vddq+0.1} 210n {vddq-0.4} 220n {vddq-0.4}
+                             420n {vddq+0.1} 430n {vddq+0.1})
Vscomp    sweep_src_c  0  pwl(0n {vddq-0.1} 10n {vddq-0.1} 210n {vddq+0.4} 220n {vddq+0.4}
+                             420n {vddq-0.1} 430n {vddq-0.1})
Rstrue    sweep_src_t  sweep_t  1
Rscomp    sweep_src_c  sweep_c  1
Cstrue    sweep_t  0  250f
Cscomp    sweep_c  0  250f
Xsrx      sweep_t sweep_c sweep_dqs sweep_supply 0  dqs_rx
Cw_sdqs   sweep_dqs  0  8f
Vsenable  sweep_en_source 0  pwl(0 0)
Rsenable  sweep_en_source sweep_en  1k
Xsgate    sweep_dqs sweep_en sweep_open sweep_supply 0  dqs_gate
Cssync    sweep_open 0  5f

.control
let vq = 0
let vd = 0

* ----------------------------------------------------------------------------
* Strobe path, 1021 ns, and the trip ramps
* ----------------------------------------------------------------------------
tran 10p 1021n 0 20p
let vq[0] = v(vddq_board)[0]
let vd[0] = v(vdd_board)[0]
wrdata strobe.txt v(rx_true,rx_comp) v(gate_open,vss_die) v(vddq_die,vss_die) i(vsense) v(dqs,vss_die)
wrdata trip.txt v(sweep_src_t,sweep_src_c) v(sweep_dqs)
let vddq_local = v(vddq_die) - v(vss_die)
meas tran supply avg i(vsense) from=1010n to=1020.5n
meas tran vddq_top max vddq_local from=110n to=1010n
meas tran vddq_bottom min vddq_local from=110n to=1010n
let supply_ua = supply * 1e6
let vddq_ring_mv = (vddq_top - vddq_bottom) * 1e3
print supply_ua vddq_ring_mv
setplot const
destroy all

* the strobe path stands still from here on
foreach load 0 1 2 3 4 5 6 7
  alter @iload$load[pwl] = [ 0 0 ]
end
alter @vtrue[pwl] = [ 0 $&vq ]
alter @vcomp[pwl] = [ 0 $&vq ]
alter @vrelease[pwl] = [ 0 0 ]
alter @venable[pwl] = [ 0 0 ]
alter Rstrue = 40
alter Rscomp = 40

* ----------------------------------------------------------------------------
* Low-time search: 0.15 to 1.05 ns, then 4 widths inside the bracket, twice
* ----------------------------------------------------------------------------
let edge = 0.08e-9 / 0.6
let low = 0.4 * vq
let driven_width = vector(15)
let driven_open = vector(15)
let glitch_width = vector(15)
let glitch_open = vector(15)
let driven_count = 0
let glitch_count = 0
let driven_next = 0.15e-9 * (vector(7) + 1)
let glitch_next = 0.15e-9 * (vector(7) + 1)

foreach round 0 1 2
  setplot const
  let slots = length(driven_next) + length(glitch_next)
  let widths = vector(slots)
  let driven = vector(slots)
  let slot = 0
  while slot < slots
    if slot < length(driven_next)
      let widths[slot] = driven_next[slot]
      let driven[slot] = 1
    else
      let widths[slot] = glitch_next[slot - length(driven_next)]
      let driven[slot] = 0
    end
    let slot = slot + 1
  end

  * pulses of the round, times in seconds
  let true_wave = vector(2 + 8 * slots)
  let comp_wave = vector(2 + 4 * slots + 8 * length(driven_next))
  let enable_wave = vector(2 + 8 * slots)
  let true_wave[1] = vq
  let comp_wave[1] = low
  let enable_wave[1] = 0
  let at_true = 2
  let at_comp = 2
  let resting = low
  let slot = 0
  while slot < slots
    let start = slot * 6e-9
    let fall = start + 3e-9 - edge / 2
    let rise = fall + widths[slot]
    let true_wave[at_true] = fall
    let true_wave[at_true + 1] = vq
    let true_wave[at_true + 2] = fall + edge
    let true_wave[at_true + 3] = low
    let true_wave[at_true + 4] = rise
    let true_wave[at_true + 5] = low
    let true_wave[at_true + 6] = rise + edge
    let true_wave[at_true + 7] = vq
    let at_true = at_true + 8
    let comp_wave[at_comp] = start + 0.1e-9
    let comp_wave[at_comp + 1] = resting
    if driven[slot] > 0
      let resting = low
    else
      let resting = vq
    end
    let comp_wave[at_comp + 2] = start + 0.1e-9 + edge
    let comp_wave[at_comp + 3] = resting
    let at_comp = at_comp + 4
    if driven[slot] > 0
      let comp_wave[at_comp] = fall
      let comp_wave[at_comp + 1] = resting
      let comp_wave[at_comp + 2] = fall + edge
      let comp_wave[at_comp + 3] = vq
      let comp_wave[at_comp + 4] = rise
      let comp_wave[at_comp + 5] = vq
      let comp_wave[at_comp + 6] = rise + edge
      let comp_wave[at_comp + 7] = resting
      let at_comp = at_comp + 8
    end
    let enable_wave[8 * slot + 2] = start + 0.5e-9
    let enable_wave[8 * slot + 3] = 0
    let enable_wave[8 * slot + 4] = start + 0.55e-9
    let enable_wave[8 * slot + 5] = vd
    let enable_wave[8 * slot + 6] = start + 5.5e-9
    let enable_wave[8 * slot + 7] = vd
    let enable_wave[8 * slot + 8] = start + 5.55e-9
    let enable_wave[8 * slot + 9] = 0
    let width_now = widths[slot]
    let driven_now = driven[slot]
    echo sweep $round slot $&slot width $&width_now driven $&driven_now
    let slot = slot + 1
  end
  alter @vstrue[pwl] = [ $&true_wave ]
  alter @vscomp[pwl] = [ $&comp_wave ]
  alter @vsenable[pwl] = [ $&enable_wave ]
  let stop = slots * 6e-9
  tran 5p $&stop
  wrdata strobe_sweep{$round}.txt v(sweep_open) v(sweep_dqs)

  * a slot opened the gate when GATE_OPEN went high after its pulse began
  let index = 0
  while index < slots
    let from = index * 6e-9 + 2e-9
    let to = index * 6e-9 + 5.5e-9
    let peak = vecmax(v(sweep_open) * (time ge from) * (time le to))
    if driven[index] > 0
      let driven_width[driven_count] = widths[index]
      let driven_open[driven_count] = peak gt 0.7 * vd
      let driven_count[0] = driven_count + 1
    else
      let glitch_width[glitch_count] = widths[index]
      let glitch_open[glitch_count] = peak gt 0.7 * vd
      let glitch_count[0] = glitch_count + 1
    end
    let index = index + 1
  end
  setplot const

  * next widths: 4 evenly between the last closed width and the next
  if $round < 2
    foreach kind 0 1
      if $kind = 0
        let search_width = driven_width
        let search_open = driven_open
        let count = driven_count
      else
        let search_width = glitch_width
        let search_open = glitch_open
        let count = glitch_count
      end
      let shortest = 1
      let longest = 0
      let last_closed = -1
      let index = 0
      while index < count
        let width = search_width[index]
        if width < shortest
          let shortest = width
          let shortest_open = search_open[index]
        end
        if width > longest
          let longest = width
          let longest_open = search_open[index]
        end
        if search_open[index] = 0
          if width > last_closed
            let last_closed = width
          end
        end
        let index = index + 1
      end
      if shortest_open > 0 | longest_open = 0
        echo error: the search range does not hold the threshold
        quit 1
      end
      let threshold = 1
      let index = 0
      while index < count
        if search_width[index] > last_closed
          if search_width[index] < threshold
            let threshold = search_width[index]
          end
        end
        let index = index + 1
      end
      let step = (threshold - last_closed) / 5
      let placed = floor((last_closed + step * (vector(4) + 1)) * 1e13 + 0.5) / 1e13
      if $kind = 0
        let driven_next = placed
      else
        let glitch_next = placed
      end
    end
  end
end
.endc
.end
