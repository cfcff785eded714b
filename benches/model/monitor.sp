model monitor: edges of the monitor's inwin window at a rate's lock point, against the lag of FB behind REF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vdd vdd 0 {vdd}
vss vss 0 0

* LINE AT THE LOCK POINT
* The bias is held at the lock vctrl, so that the monitor's delay copy sees
* pbias and nbias with the line's gates and switching on them, and loop
* buffers 0 and 10 give the PFD its REF and FB as in the top. The replicas
* hold their data low.
vctrl vctrl 0 $VCTRL
vband0 b0 0 {$BAND0*vdd}
vband1 b1 0 {$BAND1*vdd}
xbias vctrl vdd pbias nbias vdd vss et_bias
xline ref_in b0 b1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
+ rep_in0 rep_in1 rep_in2 rep_in3 rep0 rep1 rep2 rep3 mon_start mon_delay
+ vdd vdd vdd vdd vdd vss et_line
xreplica0 vss vdd rep_in0 vdd vss et_datarep
xreplica1 vss vdd rep_in1 vdd vss et_datarep
xreplica2 vss vdd rep_in2 vdd vss et_datarep
xreplica3 vss vdd rep_in3 vdd vss et_datarep
.include $ROOT/benches/tap_loads.inc
vlane_d lane_d 0 0

* LOOP BUFFER LOADS
* Loop buffer 0 carries the PFD, the release flop and two samplers, loop
* buffer 10 the PFD and two dummies, and the others three dummies.
xlbload0a lb0 vdd vss et_clkload
xlbload0b lb0 vdd vss et_clkload
xlbload0c lb0 vdd vss et_clkload
xlbload1a lb1 vdd vss et_clkload
xlbload1b lb1 vdd vss et_clkload
xlbload1c lb1 vdd vss et_clkload
xlbload2a lb2 vdd vss et_clkload
xlbload2b lb2 vdd vss et_clkload
xlbload2c lb2 vdd vss et_clkload
xlbload3a lb3 vdd vss et_clkload
xlbload3b lb3 vdd vss et_clkload
xlbload3c lb3 vdd vss et_clkload
xlbload4a lb4 vdd vss et_clkload
xlbload4b lb4 vdd vss et_clkload
xlbload4c lb4 vdd vss et_clkload
xlbload5a lb5 vdd vss et_clkload
xlbload5b lb5 vdd vss et_clkload
xlbload5c lb5 vdd vss et_clkload
xlbload6a lb6 vdd vss et_clkload
xlbload6b lb6 vdd vss et_clkload
xlbload6c lb6 vdd vss et_clkload
xlbload7a lb7 vdd vss et_clkload
xlbload7b lb7 vdd vss et_clkload
xlbload7c lb7 vdd vss et_clkload
xlbload8a lb8 vdd vss et_clkload
xlbload8b lb8 vdd vss et_clkload
xlbload8c lb8 vdd vss et_clkload
xlbload9a lb9 vdd vss et_clkload
xlbload9b lb9 vdd vss et_clkload
xlbload9c lb9 vdd vss et_clkload
xlbload10a lb10 vdd vss et_clkload
xlbload10b lb10 vdd vss et_clkload
cw_lb0 lb0 vss 10f
cw_lb1 lb1 vss 10f
cw_lb2 lb2 vss 10f
cw_lb3 lb3 vss 10f
cw_lb4 lb4 vss 10f
cw_lb5 lb5 vss 10f
cw_lb6 lb6 vss 10f
cw_lb7 lb7 vss 10f
cw_lb8 lb8 vss 10f
cw_lb9 lb9 vss 10f
cw_lb10 lb10 vss 10f

* REFERENCE THROUGH 50 OHM
* A PWL drives the line. Its period moves each cycle, as in the monitor
* bench, so that each PFD event has a lag of its own, and the run pauses
* after each event to plan the next on the same side.
vref ref_source 0 pwl(0 0 1 0)
rref ref_source ref_in 50

* START
* open rises after the first edge at loop buffer 0 and before the first at
* loop buffer 10, as the release flop lets it, so the PFD pairs line edge k
* with reference edge k + 1. Until then it clears the monitor.
vopen open_source 0 pwl(0 0 1 0)
ropen open_source open 50

* PFD, PUMP AND MONITOR AS IN THE TOP
* The pump is held off, as in the monitor bench, and its output sits on the
* held vctrl.
xpfd lb0 lb10 open open vdd up upb dn dnb vdd vss et_pfd
xpump up upb dn dnb vss vdd vctrl vdd vss et_pump
xmonitor up dn vss vdd open mon_delay mon_start early inwin harmonic vdd vss et_phasemon
cw_mon_start mon_start vss 2f
cw_mon_delay mon_delay vss 2f
cw_early early vss 20f
cw_inwin inwin vss 20f
cw_harmonic harmonic vss 20f

.control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)
let half = supply / 2
let period = $PERIOD
let delay = period
let start = 1.013e-9

* LAG PLAN
* Three events at lock while the line starts, then rounds of four: a late
* event (FB after REF) 24 ps beyond the early probe, the early probe, an
* early event 28 ps within the late probe, and the late probe. The inwin
* read at ss depends on the event before it, and this keeps the order of the
* monitor bench's sweep, where an early edge reads after a late event out of
* the window and a late edge after an early event within it. Each side starts
* at 96 ps at 500 MHz, near the T/20 of the design, and at the same share of
* the period at other rates, and steps out by 12 ps until an
* event reads outside, or in by 12 ps from an outside event until one reads
* inside; then it halves the gap between the two until it is at most 4 ps.
* A side that is done takes its two events at lock. Event k is read at the
* pause after reference edge k + 2 has risen, and plans event k + 2, whose
* edge is not yet written. The line's bias settles over the whole run and
* moves the lags by up to 35 ps, by a few ps from one event to the next, and
* each role's events slip by their own few ps more or less, since the period
* before them differs. So the plan takes off the slip of the last event of
* the same role, carried on by half its change over the round before. A side
* that is done changes what comes before the other side's events, so the
* change is taken within one role. The first six events of the search take
* the slip of the last event, and the next two that of the last event of the
* same role carried on by the change over the last four events.
let count = 56
let lead = 3
let plan = vector(count) * 0
let lag = vector(count) * 0
let inside = vector(count) * 0
let good = vector(count) * 0
let first = 96e-12 * period / 2e-9
let coarse = 12e-12
let fine = 4e-12
let beyond_early = 24e-12
let within_late = 28e-12

* REFERENCE AND OPEN
* Edge k + 1 follows edge k by the line delay less plan[k], so the line edge
* of edge k reaches loop buffer 10 plan[k] after edge k + 1 reaches loop
* buffer 0. Edges not yet planned follow at the period, and a plan moves
* every edge after its own. The first edge keeps the breakpoints off the
* time grid of the run, where ngspice can end a step a rounding error short
* of one. open rises after the first edge at loop buffer 0 and before the
* first at loop buffer 10.
let edges_at = vector(count + 2) * 0
let edges_at[0] = start
let j = 0
while j < count
  let edges_at[j + 1] = edges_at[j] + delay - plan[j]
  let j = j + 1
end
let edges_at[count + 1] = edges_at[count] + delay
let points = vector(2 + 8 * (count + 2)) * 0
let j = 0
while j < count + 2
  let base = 2 + 8 * j
  let points[base] = edges_at[j] - 50e-12
  let points[base + 2] = edges_at[j] + 50e-12
  let points[base + 3] = supply
  let points[base + 4] = edges_at[j] + period / 2 - 50e-12
  let points[base + 5] = supply
  let points[base + 6] = edges_at[j] + period / 2 + 50e-12
  let j = j + 1
end
let edge_index = vector(count + 2)
let point_index = vector(2 + 8 * (count + 2))
let point_time = (point_index / 2) eq floor(point_index / 2)
let event_index = vector(count)
let open_points = vector(6) * 0
let open_points[2] = start + 0.6e-9
let open_points[4] = start + 0.7e-9
let open_points[5] = supply
alter @vopen[pwl] = open_points
let tstop = edges_at[count + 1]
let read = 0
let k = lead - 2
let finished = 0
while finished = 0
  alter @vref[pwl] = points
* Below 2 ns the pause moves later by what the period is shorter, since event
* k is read 1.3 ns after its reference edge, edge k + 1.
  let pause = edges_at[k + 2] + 0.5e-9 + (2e-9 - period) * (period lt 2e-9)
  stop when time > $&pause
  if k = lead - 2
    tran $TSTEP $&tstop
  else
    resume
  end
  delete all

* EVENTS
* Event j is read at the PFD inputs, its lag from the edge of reference edge
* j + 1 at loop buffer 0 to the nearest edge at loop buffer 10, and inwin
* 1.3 ns later, before the next event. The search aims at the edges, where
* the monitor's arbiter can still be resolving at the read (seen at ss): such
* an event reads 0.5, and marks its side's edge. A measure that fails leaves
* its sentinel, and the event is void, which ends the run.
  while read <= k
    let t_from = edges_at[read + 1] - 0.1e-9
    let t_ref = -1
    let t_fb = -1
    let level = -1
    meas tran t_ref when v(lb0)=$&half rise=1 td=$&t_from
    if t_ref > 0
      let t_from = t_ref - 0.6e-9
      let t_read = t_ref + 1.3e-9
      meas tran t_fb when v(lb10)=$&half rise=1 td=$&t_from
      meas tran level find v(inwin) at=$&t_read
    end
    let high = level gt 0.8 * supply
    let middle = (level ge 0.2 * supply) and (level le 0.8 * supply)
    let low = (level lt 0.2 * supply) and (level ge -0.2 * supply)
    if (t_ref > 0) and (t_fb > 0) and (high or middle or low)
      let good[read] = 1
      let lag[read] = t_fb - t_ref
      let inside[read] = high + 0.5 * middle
    else
      let finished = 1
    end
    let read = read + 1
  end

* NEXT EVENT ON THIS SIDE
* Outermost inside event and the nearest outside beyond it, on each side. A
* side is done once they lie a fine step apart or an event between them
* reads 0.5.
  let done = vector(2) * 0
  let target = vector(2) * 0
  let side = 0
  while side < 2
    let size = (2 * side - 1) * lag * (event_index le k)
    let outer = maximum(size * (size gt 0) * (inside eq 1))
    let past = (size gt outer) * (inside eq 0)
    let beyond = minimum(past * size + (1 - past))
    let marks = (inside eq 0.5) * (size gt outer) * (size lt beyond)
    if (outer > 0) and (beyond - outer <= fine)
      let done[side] = 1
    end
    if maximum(marks) > 0
      let done[side] = 1
    end
    let target[side] = (outer + beyond) / 2
    if beyond - outer > 2 * coarse
      let target[side] = beyond - coarse
    end
    if beyond >= 1
      let target[side] = outer + coarse
      if target[side] < first
        let target[side] = first
      end
    end
    let side = side + 1
  end
  if (done[0] = 1) and (done[1] = 1)
    let finished = 1
  end
  if k + 2 >= count
    let finished = 1
  end
  if finished = 0
    let role = k + 2 - lead - 4 * floor((k + 2 - lead) / 4)
    let side = floor(role / 2)
    if done[side] = 0
      let slip = lag[k] - plan[k]
      if k >= lead + 4
        let slip = lag[k - 2] - plan[k - 2] + slip - (lag[k - 4] - plan[k - 4])
      end
      if k >= lead + 6
        let same = lag[k - 2] - plan[k - 2]
        let slip = same + (same - (lag[k - 6] - plan[k - 6])) / 2
      end
      if role = 0
        let plan[k + 2] = target[0] + beyond_early - slip
      end
      if role = 1
        let plan[k + 2] = -target[0] - slip
      end
      if role = 2
        let plan[k + 2] = within_late - target[1] - slip
      end
      if role = 3
        let plan[k + 2] = target[1] - slip
      end
      let edges_at = edges_at - plan[k + 2] * (edge_index gt (k + 2))
      let points = points - plan[k + 2] * point_time * (point_index ge (2 + 8 * (k + 3)))
    end
    let k = k + 1
  end
end

* RESULTS
* The line delay is that of the third edge, after two periods at lock.
let t_first = -1
let t_last = -1
meas tran t_first when v(lb0)=$&half rise=3
meas tran t_last when v(lb10)=$&half rise=3
let line_delay = -1
if (t_first > 0) and (t_last > 0)
  let line_delay = t_last - t_first
end
echo "$&line_delay" > model_delay.txt
let j = 0
while j < read
  let row_plan = plan[j]
  let row_lag = lag[j]
  let row_inside = inside[j]
  let row_good = good[j]
  echo "$&row_plan $&row_lag $&row_inside $&row_good" >> model_events.txt
  let j = j + 1
end
quit
.endc
.end
