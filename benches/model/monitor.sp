model monitor: edges of the monitor's inwin window at the 500 MHz lock point, against the lag of FB behind REF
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
* A PWL written before each run drives the line. In the sweep its period
* moves each cycle, as in the monitor bench, so that each PFD event has a
* lag of its own.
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

* LAG PLAN
* Two events at lock, one 300 ps out on each side, then 20 to 156 ps in 4 ps
* steps with the sides alternating, so every event reads after one on the
* other side, as in the monitor bench. The line settles a little after its
* delay is read, so the lags land some ps off the plan.
let count = 74
let plan = vector(count) * 0
let plan[2] = 300e-12
let plan[3] = -300e-12
let i = 0
while i < 35
  let plan[4 + 2 * i] = (20 + 4 * i) * 1e-12
  let plan[5 + 2 * i] = -(20 + 4 * i) * 1e-12
  let i = i + 1
end

* LINE DELAY FROM LOOP BUFFER 0 TO LOOP BUFFER 10
* Six cycles at 500 MHz, read on the fourth edge. The first edge of every
* run keeps its breakpoints off the 20 ps grid of the run, where ngspice can
* end a step a rounding error short of one.
let period = 2e-9
let start = 1.013e-9
let points = vector(2 + 8 * 6) * 0
let k = 0
while k < 6
  let base = 2 + 8 * k
  let points[base] = start + k * period - 50e-12
  let points[base + 2] = start + k * period + 50e-12
  let points[base + 3] = supply
  let points[base + 4] = start + k * period + period / 2 - 50e-12
  let points[base + 5] = supply
  let points[base + 6] = start + k * period + period / 2 + 50e-12
  let k = k + 1
end
alter @vref[pwl] = points
let tstop = start + 6 * period
tran 20p $&tstop
let t_first = -1
let t_last = -1
meas tran t_first when v(lb0)=$&half rise=4
meas tran t_last when v(lb10)=$&half rise=4
setplot const
let delay = tran1.t_last - tran1.t_first
if (tran1.t_first < 0) or (tran1.t_last < 0) or (abs(delay - period) > 0.2 * period)
  echo "-1 -1" > model_window.txt
  echo "monitor window: no line delay at the held vctrl"
  quit
end

* REFERENCE
* Edge k + 1 follows edge k by the line delay less plan[k], so the line edge
* of edge k reaches loop buffer 10 plan[k] after edge k + 1 reaches loop
* buffer 0. Two edges trail.
let edges_at = vector(count + 3) * 0
let edges_at[0] = start
let k = 0
while k < count + 2
  let step = delay
  if k < count
    let step = delay - plan[k]
  end
  let edges_at[k + 1] = edges_at[k] + step
  let k = k + 1
end
let points = vector(2 + 8 * (count + 3)) * 0
let k = 0
while k < count + 3
  let base = 2 + 8 * k
  let points[base] = edges_at[k] - 50e-12
  let points[base + 2] = edges_at[k] + 50e-12
  let points[base + 3] = supply
  let points[base + 4] = edges_at[k] + period / 2 - 50e-12
  let points[base + 5] = supply
  let points[base + 6] = edges_at[k] + period / 2 + 50e-12
  let k = k + 1
end
let open_points = vector(6) * 0
let open_points[2] = edges_at[0] + 0.6e-9
let open_points[4] = edges_at[0] + 0.7e-9
let open_points[5] = supply
let tstop = edges_at[count + 2]
alter @vref[pwl] = points
alter @vopen[pwl] = open_points
tran 20p $&tstop

* EVENTS
* Event k is read at the PFD inputs, its lag from the edge of reference edge
* k + 1 at loop buffer 0 to the nearest edge at loop buffer 10, and inwin
* 1.3 ns later, before the next event. A measure that fails leaves its
* sentinel, and the event is void.
let lag = vector(count) * 0
let inside = vector(count) * 0
let good = vector(count) * 0
let k = 0
while k < count
  let t_from = edges_at[k + 1] - 0.1e-9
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
  let low = (level lt 0.2 * supply) and (level ge -0.2 * supply)
  if (t_ref > 0) and (t_fb > 0) and (high or low)
    let good[k] = 1
    let lag[k] = t_fb - t_ref
    let inside[k] = high
  end
  let k = k + 1
end

* WINDOW EDGES
* On each side the edge lies halfway between the outermost event that reads
* inside and the nearest beyond it that reads outside. A void event, no
* outside event beyond, or an outside event more than 3 ps within the edge
* leaves the edge at -1.
let edges = vector(2) * 0 - 1
let side = 0
while side < 2
  let sign = 1 - 2 * side
  let outer = 0
  let beyond = 1
  let void = 0
  let k = 0
  while k < count
    let size = -sign * lag[k]
    if good[k] = 0
      let void = 1
    end
    if (good[k] = 1) and (size > 0) and (inside[k] = 1) and (size > outer)
      let outer = size
    end
    let k = k + 1
  end
  let k = 0
  while k < count
    let size = -sign * lag[k]
    if (good[k] = 1) and (size > 0) and (inside[k] = 0)
      if (size > outer) and (size < beyond)
        let beyond = size
      end
      if size < outer - 3e-12
        let void = 1
      end
    end
    let k = k + 1
  end
  if (void = 0) and (outer > 0) and (beyond < 1)
    let edges[side] = (outer + beyond) / 2
  end
  let side = side + 1
end
let early_edge = edges[0]
let late_edge = edges[1]
echo "$&early_edge $&late_edge" > model_window.txt
echo "monitor window edges, early and late: $&early_edge $&late_edge s"
quit
.endc
.end
