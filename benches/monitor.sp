monitor: phase monitor window of the analog top, held at the 500 MHz lock point
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param vc0=0.85 b0=$BAND0 b1=$BAND1 tstart=1.3n

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE THROUGH 50 OHM
* The searches run a steady 500 MHz pulse. The sweep turns it off and drives
* a PWL clock with 100 ps edges, written into vsweep before its run, whose
* period changes every cycle so that each PFD event sees an error of its own.
vref refsrc sweep pulse(0 {vdd} 1n 100p 100p 900p 2n)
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
* own. A measure that fails leaves the delay at 1 s, which reads as too slow.
let tper = 2e-9
let half = 0
let supply = 0
let dnow = 1
let picked = $BAND

* DELAY AT VMID IN THE PICKED BAND
* The deck's own parameters hold the band and vmid, so this run needs no
* reset. The second line edge comes while the bias still settles from the
* start and runs 1 to 2% faster than the settled line.
tran 20p 12n
let const.supply = v(vdd)[length(v(vdd)) - 1]
let const.half = const.supply / 2
let dline = 1
meas tran dline trig v(tap0) val=$&const.half rise=2 td=1n targ v(tap10) val=$&const.half rise=2 td=1n
let const.dnow = dline
setplot const
echo "monitor band $&picked: D at vmid $&dnow s"

* LOCK POINT: D = T WITH THE PUMP OFF
* A higher vctrl gives a shorter delay. The search first steps 0.1 V from
* vmid until D crosses T, then narrows that bracket, interpolating while both
* ends have a delay and halving it otherwise. A stalled line reads as too slow.
let vfast = 0.85
let dfast = dnow
let vslow = 0.85
let dslow = dnow
let vcx = 0.75
if dnow > tper
  let vcx = 0.95
end
let tries = 0
let miss = abs(dnow - tper) / tper
let bracketed = 0
while miss > 0.01
  let tries = tries + 1
  alterparam vc0 = $&vcx
  reset
  let dnow = 1
  tran 20p 12n
  let dline = 1
  meas tran dline trig v(tap0) val=$&const.half rise=2 td=1n targ v(tap10) val=$&const.half rise=2 td=1n
  let const.dnow = dline
  setplot const
  let miss = abs(dnow - tper) / tper
  echo "monitor lock step $&tries: vctrl $&vcx V, D $&dnow s"
  if dnow < tper
    let vfast = vcx
    let dfast = dnow
  else
    let vslow = vcx
    let dslow = dnow
  end
  if (dfast < tper) & (dslow > tper)
    let bracketed = 1
  end
  if tries >= 14
    echo "monitor: lock search stopped after 14 steps, off by $&miss of T"
    let miss = 0
  end
* A bracket that closes on a jump in D, where the line loses an edge before it
* reaches T, holds no lock point in the picked band.
  if (miss > 0.01) & bracketed & (abs(vslow - vfast) < 0.004)
    echo "monitor: D jumps past T near $&vcx V, no lock point in band $&picked"
    quit 1
  end
  if miss > 0.01
    if bracketed
      let vcx = (vfast + vslow) / 2
      if dslow < 0.5
        let vcx = vslow + (tper - dslow) * (vfast - vslow) / (dfast - dslow)
      end
      if abs(vcx - vslow) < 0.1 * abs(vfast - vslow)
        let vcx = (vfast + vslow) / 2
      end
      if abs(vcx - vfast) < 0.1 * abs(vfast - vslow)
        let vcx = (vfast + vslow) / 2
      end
    else
      if dnow < tper
        let vcx = vcx - 0.1
      else
        let vcx = vcx + 0.1
      end
      if (vcx < 0.45) | (vcx > 1.35)
        echo "monitor: no lock point between 0.45 and 1.35 V"
        quit 1
      end
    end
  end
end
if tries = 0
  let vcx = 0.85
end
let vlock = vcx
let dlock = dnow
let dlock_ns = dlock * 1e9
echo "vctrl_lock = $&vlock"
echo "delay_lock_ns = $&dlock_ns"

* ERROR PLAN
* Errors of tap 10 against the next tap 0, one a PFD event: eight at lock
* while the bias settles from the start, 300 ps out on each side, then 20 to
* 158 ps in 6 ps steps, alternating sides. The settled line runs a little
* slower than its second edge, so the errors land some ps above the plan.
let count = 58
let plan = vector(count) * 0
let plan[8] = 300e-12
let plan[9] = -300e-12
let i = 0
while i < 24
  let plan[10 + 2 * i] = (20 + 6 * i) * 1e-12
  let plan[11 + 2 * i] = -(20 + 6 * i) * 1e-12
  let i = i + 1
end

* SWEEP CLOCK
* Reference edge j + 1 follows edge j by dlock - plan[j - 2], so the line
* edge of reference edge j reaches tap 10 that error after the next tap 0.
* Two cycles run in, through start and the swallowed edge, and four trail.
let cycles = count + 6
let points = vector(2 + 8 * cycles) * 0
let rise_at = 1.05e-9
let j = 0
while j < cycles
  let period = dlock
  if (j >= 2) & (j < count + 2)
    let period = dlock - plan[j - 2]
  end
  let base = 2 + 8 * j
  let points[base] = rise_at - 50e-12
  let points[base + 2] = rise_at + 50e-12
  let points[base + 3] = supply
  let points[base + 4] = rise_at + period / 2 - 50e-12
  let points[base + 5] = supply
  let points[base + 6] = rise_at + period / 2 + 50e-12
  let rise_at = rise_at + period
  let j = j + 1
end
let tstop = rise_at - 2 * dlock + 1e-9

* SWEEP AT THE LOCK POINT
* The last lock trial left vc0 at vlock, so the sweep needs no reset, which
* would reload the whole netlist. The steady pulse is set to zero on its source.
let still = vector(7) * 0
let still[2] = 1e-9
let still[3] = 100e-12
let still[4] = 100e-12
let still[5] = 900e-12
let still[6] = 2e-9
alter @vref[pulse] = still
alter @vsweep[pwl] = points
tran 20p $&tstop
wrdata sweep.txt v(tap0) v(tap10) v(xdut.up) v(xdut.dn) v(inwin) v(early) v(harmonic) v(vctrl) v(xdut.mon_start) v(xdut.mon_delay)
setplot const
.endc
.end
