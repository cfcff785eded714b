monitor: phase monitor window of the analog top, held at the lock point of each reference rate
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=2n vc0=0.85 b0=$BAND0 b1=$BAND1 tstart=1.3n

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE THROUGH 50 OHM
* The lock trials run a steady pulse at the rate's period. The sweep turns it
* off and drives a PWL clock with 100 ps edges on vsweep, whose period changes
* every cycle so that each PFD event sees an error of its own.
vref refsrc sweep pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
vsweep sweep 0 pwl(0 0 1 0)
rref refsrc ref_in 50

* LOGIC PINS
* pump_en stays low, so vctrl holds on the filter at its initial value.
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vstart start 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd})
vpreset preset 0 0
vpump_en pump_en 0 0
vbias_en bias_en 0 {vdd}
vdata data 0 0

* DLL
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data data data data lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 et_dll
.ic v(vctrl)={vc0}
cw_clk clk_logic 0 20f

* MONITOR OUTPUTS ON THEIR WIRES TO THE LOGIC
cw_early early 0 20f
cw_inwin inwin 0 20f
cw_harmonic harmonic 0 20f
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/data_loads.inc
.save v(vdd) v(tap0) v(tap10) v(xdut.up) v(xdut.dn) v(inwin) v(early) v(harmonic) v(vctrl)
+ v(xdut.mon_start) v(xdut.mon_delay)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Search state lives in the const plot, since every tran opens a plot of its
* own, and a vector must exist there before a tran plot can write to it. A
* measure that fails leaves the delay at 1 s, which reads as too slow.
let tper = 2e-9
let tstep = 20e-12
let ttrial = 12e-9
let half = 0
let supply = 0
let dnow = 1
let t_zero = 0
let t_ten = 0
let t_next = 0
let t_late = 0
let level = 0
let picked = $BAND

* Each rate runs as a case of its own, in the band that the search picks there.
foreach rate 400 500 600
  let tper = 1e-6 / $rate
  let tstep = tper / 100

* TRIAL LENGTH
* The first reference edge after start is swallowed, so tap 0's second edge
* comes about 3.5 periods and an insertion of up to 0.8 ns into a trial. The
* trial ends 1.5 T after it, and a slower line reads as too slow.
  let ttrial = 5 * tper + 0.8e-9

* DELAY AT VMID IN THE PICKED BAND
* The second line edge comes while the bias still settles from the start and
* runs 1 to 2% faster than the settled line.
  alterparam per = $&tper
  alterparam vc0 = 0.85
  reset
  tran $&tstep $&ttrial
  let const.supply = v(vdd)[length(v(vdd)) - 1]
  let const.half = const.supply / 2
  let dline = 1
  meas tran dline trig v(tap0) val=$&const.half rise=2 td=1n targ v(tap10) val=$&const.half rise=2 td=1n
  let const.dnow = dline
  setplot const
  echo "monitor at $rate MHz, band $&picked: D at vmid $&dnow s"

* LOCK POINT: D = T WITH THE PUMP OFF
* A higher vctrl gives a shorter delay. The search keeps the nearest trials
* on the slow and the fast side of T. With both, it interpolates log D
* between them, or halves the bracket where the slow end has no delay. With
* one, it steps by the slope of log D over its last two trials, 2.3 a volt
* before it has two (band 0 at ss about vmid), held to 0.02 to 0.2 V.
  let vcx = 0.85
  let vlast = vcx
  let dlast = dnow
  let slope = 2.3
  let hslow = dnow gt tper
  let hfast = dnow lt tper
  let vslow = vcx
  let dslow = dnow
  let vfast = vcx
  let dfast = dnow
  let tries = 0
  let miss = abs(dnow - tper) / tper
  while miss > 0.01
    if hslow & hfast
      let vcx = (vfast + vslow) / 2
      if dslow < 0.5
        let vcx = vslow + (vfast - vslow) * ln(dslow / tper) / ln(dslow / dfast)
      end
      if abs(vcx - vslow) < 0.1 * abs(vfast - vslow)
        let vcx = (vfast + vslow) / 2
      end
      if abs(vcx - vfast) < 0.1 * abs(vfast - vslow)
        let vcx = (vfast + vslow) / 2
      end
    else
      let step = 0.2
      if dlast < 0.5
        let step = ln(dlast / tper) / slope
      end
      let sign = 2 * (step ge 0) - 1
      if abs(step) < 0.02
        let step = 0.02 * sign
      end
      if abs(step) > 0.2
        let step = 0.2 * sign
      end
      let vcx = vlast + step
    end
    if (vcx < 0.45) | (vcx > 1.35)
      echo "monitor at $rate MHz: no lock point between 0.45 and 1.35 V in band $&picked"
      quit 1
    end
    let tries = tries + 1
    alterparam vc0 = $&vcx
    reset
    let dnow = 1
    tran $&tstep $&ttrial
    let dline = 1
    meas tran dline trig v(tap0) val=$&const.half rise=2 td=1n targ v(tap10) val=$&const.half rise=2 td=1n
    let const.dnow = dline
    setplot const
    echo "monitor at $rate MHz, lock step $&tries: vctrl $&vcx V, D $&dnow s"
    if (dlast < 0.5) & (dnow < 0.5) & (abs(vcx - vlast) > 0.001)
      let found = ln(dlast / dnow) / (vcx - vlast)
      if found > 0.3
        let slope = found
      end
    end
    let vlast = vcx
    let dlast = dnow
    if dnow > tper
      let hslow = 1
      let vslow = vcx
      let dslow = dnow
    else
      let hfast = 1
      let vfast = vcx
      let dfast = dnow
    end
    let miss = abs(dnow - tper) / tper
* A bracket that closes on a jump in D, where the line loses an edge before it
* reaches T, holds no lock point in the picked band.
    if (miss > 0.01) & hslow & hfast & (abs(vslow - vfast) < 0.004)
      echo "monitor at $rate MHz: D jumps past T near $&vcx V, no lock point in band $&picked"
      quit 1
    end
    if (miss > 0.01) & (tries >= 8)
      echo "monitor at $rate MHz: lock search stopped after 8 steps, off by $&miss of T"
      let miss = 0
    end
  end
  let vlock = vcx
  let dlock = dnow
  let dlock_ns = dlock * 1e9
  echo "vctrl_lock_$rate = $&vlock"
  echo "delay_lock_{$rate}_ns = $&dlock_ns"

* ERROR PLAN
* Errors of tap 10 against the next tap 0, one a PFD event: four at lock
* while the bias settles from the start (the first is the start's own slow
* edge), 300 ps out on each side, a coarse grid on both sides from 40 to
* 160 ps in steps of 24 ps, then events from -20 to 20 ps once the bias has
* settled, and three fine events on each side. The grid and the fine events
* scale with the period. The fine events are planned in the run, evenly
* within the bracket of each edge: the outermost event on that side that
* reads inside and the nearest beyond it that reads outside. A side with no
* event inside takes its fine events at lock, and one with none outside
* beyond steps on past its outermost inside event. The early
* latch keeps its state for an error too small to set it (some 8 ps at tt),
* so the events about zero error come to it from each side in turn: -20 to
* -5 ps after the last coarse event, which is early, then 20 to 5 ps and 0.
  let count = 33
  let fine_at = 17
  let fine_first = 27
  let scale = tper / 2e-9
  let plan = vector(count) * 0
  let plan[4] = 300e-12
  let plan[5] = -300e-12
  let i = 0
  while i < 6
    let plan[6 + 2 * i] = (40 + 24 * i) * 1e-12 * scale
    let plan[7 + 2 * i] = -(40 + 24 * i) * 1e-12 * scale
    let i = i + 1
  end
  let plan[18] = -20e-12
  let plan[19] = -15e-12
  let plan[20] = -10e-12
  let plan[21] = -5e-12
  let plan[22] = 20e-12
  let plan[23] = 15e-12
  let plan[24] = 10e-12
  let plan[25] = 5e-12

* SLIP
* The settled line runs 25 to 40 ps slower than the lock trial's second edge,
* so the run pauses after each pair of events while the bias settles and
* among the fine events, measures what the line's delay has moved from dlock
* over those two events, and retimes the edges not yet written by it. The
* two events of a pair sit on either side of lock, since an event's delay
* also moves with the period before it. An event's edge is written two
* events ahead of its read.
  compose pauses values 3 7 9 11 13 15 17 28 30
  let slip = 0
  let used = vector(count) * 0
  let error = vector(count) * 0
  let inside = vector(count) * 0
  let index = vector(count)

* SWEEP CLOCK
* Reference edge j + 1 follows edge j by dlock + slip - plan[j - 2], so the
* line edge of reference edge j reaches tap 10 that error after the next
* tap 0. Two edges run in, through start and the swallowed edge, and the run
* ends once the last event has been read. Each edge is high for half a period
* whatever the next period, so that retiming an edge never moves one already
* written. The first edge keeps the breakpoints off the time step's grid.
  let edges = count + 4
  let edges_at = vector(edges) * 0
  let edges_at[0] = 1.013e-9
  let j = 0
  while j < edges - 1
    let period = dlock
    if (j >= 2) & (j < count + 2)
      let period = dlock - plan[j - 2]
    end
    let edges_at[j + 1] = edges_at[j] + period
    let j = j + 1
  end
  let points = vector(2 + 8 * edges) * 0
  let still = vector(7) * 0
  let still[2] = tper / 2
  let still[3] = 100e-12
  let still[4] = 100e-12
  let still[5] = tper / 2 - 100e-12
  let still[6] = tper

* SWEEP AT THE LOCK POINT
* The last lock trial left vc0 at vlock, so the sweep needs no reset, which
* would reload the whole netlist. The steady pulse is set to zero on its
* source. Event k is read once tap 0's edge of reference edge k + 4 has come,
* 1.25 ns after that reference edge, which is before the next edge at every
* rate and insertion. Every stretch of the run ends at such a pause, the last
* too, and the run's end leaves room for the edges to move 3 ns in all.
  let tstop = edges_at[edges - 1] + 4.25e-9
  let read = 0
  let stop_at = 0
  let next_pause = 0
  let last = pauses[0]
  let running = 0
  while read < count
    let j = 0
    while j < edges
      let base = 2 + 8 * j
      let points[base] = edges_at[j] - 50e-12
      let points[base + 1] = 0
      let points[base + 2] = edges_at[j] + 50e-12
      let points[base + 3] = supply
      let points[base + 4] = edges_at[j] + tper / 2 - 50e-12
      let points[base + 5] = supply
      let points[base + 6] = edges_at[j] + tper / 2 + 50e-12
      let points[base + 7] = 0
      let j = j + 1
    end
    alter @vsweep[pwl] = points
    let stop_at = edges_at[last + 4] + 1.25e-9
    stop when time > $&stop_at
    if running = 0
      alter @vref[pulse] = still
      tran $&tstep $&tstop
      set sweep_plot = $curplot
      let const.running = 1
    else
      resume
    end
    setplot $sweep_plot
    delete all
    setplot const

* EVENTS
* tap 0's edge of reference edge k + 3, the nearest tap 10 edge, and the
* outputs read at the next tap edge, as the post script reads them.
    while read <= last
      setplot $sweep_plot
      let t_from = edges_at[read + 3]
      let t_zero = -1
      let t_ten = -1
      let t_next = -1
      let t_late = -1
      let level = -1
      meas tran t_zero when v(tap0)=$&half rise=1 td=$&t_from
      let t_back = t_zero - tper / 2
      meas tran t_ten when v(tap10)=$&half rise=1 td=$&t_back
      let t_from = edges_at[read + 4]
      meas tran t_next when v(tap0)=$&half rise=1 td=$&t_from
      let t_back = t_next - tper / 2
      meas tran t_late when v(tap10)=$&half rise=1 td=$&t_back
      let t_read = t_next
      if t_late < t_next
        let t_read = t_late
      end
      meas tran level find v(inwin) at=$&t_read
      let const.t_zero = t_zero
      let const.t_ten = t_ten
      let const.t_next = t_next
      let const.t_late = t_late
      let const.level = level
      setplot const
      if (t_zero < 0) | (t_ten < 0) | (t_next < 0) | (t_late < 0) | (level < -0.2 * supply)
        echo "monitor at $rate MHz: event $&read was not read"
        quit 1
      end
      let error[read] = t_ten - t_zero
      let inside[read] = level gt half
      let read = read + 1
    end
    if read < count
      let s_first = error[last - 1] - plan[last - 1] + used[last - 1]
      let s_second = error[last] - plan[last] + used[last]
      let slip = (s_first + s_second) / 2

* FINE EVENTS
      if last = fine_at
        let side = 0
        while side < 2
          let sign = 2 * side - 1
          let size = sign * error * (index le last) * (index ge 1)
          let outer = maximum(size * (size gt 0) * inside)
          let past = (size gt outer) * (1 - inside)
          let beyond = minimum(past * size + (1 - past))
          let gap = beyond - outer
          if beyond >= 1
            let gap = 24e-12 * scale
          end
          let m = 1
          while m <= 3
            let target = outer + gap * m / 4
            if outer <= 0
              let target = 0
            end
            let plan[fine_first + 2 * m - 1 - side] = sign * target
            let m = m + 1
          end
          let side = side + 1
        end
      end

* Retime every edge after the next one.
      let j = last + 4
      while j < edges - 1
        let period = dlock + slip
        if j < count + 2
          let period = dlock + slip - plan[j - 2]
          let used[j - 2] = slip
        end
        let edges_at[j + 1] = edges_at[j] + period
        let j = j + 1
      end
      let slip_ps = slip * 1e12
      echo "monitor at $rate MHz, after event $&last: line $&slip_ps ps slower than at the lock trial"
      let last = count - 1
      if next_pause < length(pauses) - 1
        let next_pause = next_pause + 1
        let last = pauses[next_pause]
      end
    end
  end

  setplot $sweep_plot
  set fname = sweep_{$rate}.txt
  wrdata $fname v(tap0) v(tap10) v(xdut.up) v(xdut.dn) v(inwin) v(early) v(harmonic) v(vctrl) v(xdut.mon_start) v(xdut.mon_delay)
  setplot const
end
.endc
.end
