step: transistor loop released with the pump on from a preset phase error
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/et_core.spice
.include @ROOT@/cells/et_dll.spice
.param per=@PERIOD@ vc0=@VCTRL@ b0=@BIT0@ b1=@BIT1@

* SUPPLY AND REFERENCE THROUGH 50 OHM
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50

* LOGIC PINS
* The line runs from 1.4 ns with the pump steered to its dump. pump_en is a
* PWL held low, so that the release can alter it to rise between two PFD
* events.
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vstart start 0 pwl(0 0 1.3n 0 1.4n {vdd})
vpreset preset 0 0
vpump_en pump_en 0 pwl(0 0 1 0 1.0000000001 0)
vbias_en bias_en 0 {vdd}
vdata data 0 0

* DLL
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data data data data lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 et_dll
.ic v(vctrl)={vc0}
cw_clk clk_logic 0 20f
.include @ROOT@/benches/tap_loads.inc
.include @ROOT@/benches/data_loads.inc
.save v(vdd) v(pump_en) v(vctrl) v(tap0) v(tap2) v(tap4) v(tap6) v(tap8) v(tap10)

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
let tper = @PERIOD@
let target = @TARGET@
let kdl = @KDL@
* 100 steps a cycle, as in the loop bench: at 50 the line's delay moves a few
* ps from cycle to cycle by numerical error alone.
let tstep = tper / 100
let vcx = @VCTRL@
let vcold = 0
let dold = 0
let miss = 1
let tries = 0
let good = 0

* START POINT, PUMP OFF
* Secant steps to within 1% of T of the target, the first with the slope of
* the model's line table, each held to 60 mV. D is timed on the third edge,
* from tap to tap (0, 2, 4 ... 10), each time to the next edge at the tap
* after, so a pulse lost in the line cannot shift the edge count, and D up to
* 5 T reads right. A failed measure leaves the delay at 1 s (a stalled line),
* and the next trial steps back halfway to the last good point.
* Each trial is the start of a whole release run, paused after 7 periods: the
* trial that lands is resumed into the release, so its first periods are not
* run twice. tlong bounds the release's end, which the pause moves to.
let tcheck = 1.4e-9 + 7 * tper
let tlong = 41.5e-9 + tper + @OFFSET@ + @CYCLES@ * tper
while miss > 0.01
  let tries = tries + 1
  if tries > 8
    echo "step: no control voltage between 0.6 and 1.3 V gives the start delay"
    quit 1
  end
  if (tries > 1) & (dnow > 1e-6)
    let vcnext = vcx + 0.06
    if good > 0
      let vcnext = (vcx + vcold) / 2
    end
    let vcx = vcnext
  end
  if (tries > 1) & (dnow < 1e-6)
    let vcnext = vcx + (dnow - target) / kdl
    if (tries > 2) & (abs(dnow - dold) > 1e-12)
      let vcnext = vcx + (target - dnow) * (vcx - vcold) / (dnow - dold)
    end
    if vcnext > vcx + 0.06
      let vcnext = vcx + 0.06
    end
    if vcnext < vcx - 0.06
      let vcnext = vcx - 0.06
    end
    if vcnext < 0.6
      let vcnext = 0.6
    end
    if vcnext > 1.3
      let vcnext = 1.3
    end
    let vcold = vcx
    let dold = dnow
    let good = 1
    let vcx = vcnext
  end
  if tries > 1
    alterparam vc0 = $&vcx
    reset
  end
  let dnow = 1
  delete all
  stop when time > $&tcheck
  tran $&tstep $&tlong
  set release_plot = $curplot
  let const.half = v(vdd)[length(v(vdd)) - 1] / 2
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
  let miss = abs(dnow - target) / tper
  echo "step trial: vctrl $&vcx V, D $&dnow s"
end
echo "start_vctrl = $&vcx"
echo "start_delay = $&dnow"

* RELEASE
* The pump's mirrors settle after ref_ok in about 30 ns at tt and more slowly
* at ss, so the release comes 40 ns or more after the reference starts, in the
* middle of the gap between two PFD events.
let cycles = floor((40e-9 - tq) / tper) + 1
let trel = tq + cycles * tper + @OFFSET@
let trel_end = trel + 100e-12
let tstop = trel + @CYCLES@ * tper + 1.5e-9
let high = half * 2
alter vpump_en pwl = [ 0 0 $&trel 0 $&trel_end $&high ]

* The resumed run does not see the altered corners of pump_en as breakpoints.
* A stop on time sets a breakpoint at its time, so two stops, deleted before
* they fire, land time steps on both corners as in an unpaused run.
delete all
stop when time > $&trel
stop when time > $&trel_end
delete all
stop when time > $&tstop
setplot $release_plot
resume

* A resumed run that stops short exits without an error of its own.
let tlast = time[length(time) - 1]
if tlast < const.tstop
  echo "error: the release ended at $&tlast s, before $&const.tstop s"
  quit 1
end
wrdata step.txt v(tap0) v(tap10) v(pump_en) v(vctrl)
echo "release_end = $&tlast"
.endc
.end
