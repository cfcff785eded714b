ripple: tap 10 displacement for a 10 mV, 50 MHz ripple on the supply of the locked loop
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=2n vc0=0.85 b0=$BAND0 b1=$BAND1 pump=0 ripple=0 trelease=40.5n

* SUPPLIES AND REFERENCE THROUGH 50 OHM
* Every rail of the IP shares the rippled source. vdd feeds the reference,
* the logic pins and the lane flops, which lie outside the IP.
vdd vdd 0 {vdd}
vip vdd_ip 0 sin({vdd} {ripple} 50meg)
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50

* LOGIC PINS
* The line runs from 1.4 ns with the pump steered to its dump. pump_en rises at
* trelease, 40 ns after the reference starts, since the pump's mirrors settle
* after ref_ok in about 30 ns at tt and more slowly at ss.
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vstart start 0 pwl(0 0 1.3n 0 1.4n {vdd})
vpreset preset 0 0
vpump_en pump_en 0 pwl(0 0 {trelease} 0 {trelease+100p} {pump*vdd})
vbias_en bias_en 0 {vdd}
vdata data 0 0

* DLL
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data data data data lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd_ip vdd_ip vdd_ip vdd_ip vdd_ip vdd_ip vdd_ip vdd_ip 0 et_dll
.ic v(vctrl)={vc0}
cw_clk clk_logic 0 20f
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/data_loads.inc
.save v(vdd) v(refsrc) v(vdd_ip) v(pump_en) v(vctrl) v(tap0) v(tap2) v(tap4) v(tap6) v(tap8) v(tap10)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Search state lives in the const plot, since every tran opens a plot of its
* own, and a vector must exist there before a tran plot can write to it.
let half = 0
let dnow = 1
let tq = 0
let tnext = 0
let tper = 2e-9
let kick = 0
let mean1 = 0
let mean2 = 0
let mean3 = 0

* CONTROL VOLTAGE FOR D = T
* The band is the logic's pick. The first trial runs at vmid on the deck's own
* parameters, so it needs no reset, and secant steps follow to D = T within
* 1%, with the pump off and without ripple at 50 steps a cycle. D is timed on
* the third edge, from tap to tap (0, 2, 4 ... 10), each time to the next edge
* at the tap after, so a pulse lost in the line cannot shift the edge count,
* and D up to 5 T reads right. A failed measure leaves the delay at 1 s, which
* reads as too slow. The first step takes K_DL as 6 ns/V. Steps are held to
* 60 mV, since the line's curve is flat near vmid and steep near its stall at
* ss, and a trial with a stalled line steps back halfway to the last good point.
let vcx = 0.85
let vcold = 0
let dold = 0
let miss = 1
let tries = 0
let good = 0
while miss > 0.01
  let tries = tries + 1
  if tries > 9
    echo "ripple: no control voltage gives D = T"
    quit 1
  end
  if tries > 1
    if dnow > 1e-6
      let vcnext = vcx + 0.06
      if good > 0
        let vcnext = (vcx + vcold) / 2
      end
    else
      let vcnext = vcx + (dnow - tper) / 6e-9
      if (tries > 2) & (abs(dnow - dold) > 1e-12)
        let vcnext = vcx + (tper - dnow) * (vcx - vcold) / (dnow - dold)
      end
      if vcnext > vcx + 0.06
        let vcnext = vcx + 0.06
      end
      if vcnext < vcx - 0.06
        let vcnext = vcx - 0.06
      end
      let vcold = vcx
      let dold = dnow
      let good = 1
    end
    if vcnext < 0.6
      let vcnext = 0.6
    end
    if vcnext > 1.3
      let vcnext = 1.3
    end
    let vcx = vcnext
    alterparam vc0 = $&vcx
    reset
  end
  let dnow = 1
  let tstop = 1.4e-9 + 6 * tper
  tran 40p $&tstop
  let const.half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran vfloat avg v(vctrl) from=9.4n to=13.4n
  let const.kick = const.vcx - vfloat
  let tedge = -1
  meas tran tedge when v(tap0)=$&const.half rise=3 td=1n
  let const.tq = tedge
  let const.tnext = tedge
  foreach k 2 4 6 8 10
    if const.tnext > 0
      let tedge = -1
      meas tran tedge when v(tap$k)=$&const.half rise=1 td=$&const.tnext
      let const.tnext = tedge
    end
  end
  setplot const
  if (tq > 0) & (tnext > 0)
    let dnow = tnext - tq
  end
  let miss = abs(dnow - tper) / tper
  echo "ripple trial: vctrl $&vcx V, D $&dnow s"
end

* SETTLED CONTROL VOLTAGE
* The loop settles where the pump's net charge over a ripple period is zero,
* at D = T plus the PFD and pump offset, moved by the ripple itself since
* neither the line nor the pump is linear in the supply. A free run as the
* locked one starts at D = T and is released at trelease. vctrl is averaged
* over each of its last three ripple periods, and the settled point is taken
* by Aitken's extrapolation of the three means where they close in
* geometrically, and as the last mean otherwise. The free run takes 100 steps
* a cycle to halve its cost. Its settled vctrl at ss lies about 1.7 mV above
* that of the 200-step run, which leaves about 1 ps of drift in the window.
let vstart = vcx + kick
alterparam vc0 = $&vstart
alterparam pump = 1
alterparam ripple = 10m
reset
let tstop = 122.6e-9
tran 20p $&tstop
let tedge = -1
meas tran tedge when v(tap10)=$&const.half rise=1 td=120n
meas tran average1 avg v(vctrl) from=62.5n to=82.5n
meas tran average2 avg v(vctrl) from=82.5n to=102.5n
meas tran average3 avg v(vctrl) from=102.5n to=122.5n
let const.tq = tedge
let const.mean1 = average1
let const.mean2 = average2
let const.mean3 = average3
setplot const
if tq < 0
  echo "ripple: the line stalls in the free run"
  quit 1
end
let first_step = mean2 - mean1
let last_step = mean3 - mean2
let vcx = mean3
if (first_step * last_step > 0) & (abs(last_step) < abs(first_step))
  let vcx = mean3 + last_step * last_step / (first_step - last_step)
end
let free_drift_mv = (mean3 - mean1) * 1e3
echo "free_drift_mv = $&free_drift_mv"
echo "lock_vctrl_v = $&vcx"

* LOCKED WITH RIPPLE
* 200 steps a cycle. The pump is released at 40.5 ns, in a quiet part of the
* cycle on a running line, and the post script judges the last two whole
* ripple periods (80 to 120 ns), which begin about 20 cycles after the
* release. vctrl starts above the settled point by the step that it takes
* when the line starts (1 to 2 mV down), as read at the end of the last
* search trial.
let vstart = vcx + kick
alterparam vc0 = $&vstart
reset
let tstop = 121e-9
tran 10p $&tstop
wrdata ripple.txt v(refsrc) v(tap0) v(tap10) v(pump_en) v(vdd_ip) v(vctrl)
.endc
.end
