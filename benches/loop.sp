loop: whole transistor loop released from 0.7 T and 1.3 T
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=2n vc0=0.85 b0=$BAND0 b1=$BAND1 pump=0 tstart=1.3n

* SUPPLY AND REFERENCE THROUGH 50 OHM
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50

* LOGIC PINS
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vstart start 0 pwl(0 0 {tstart} 0 {tstart+0.1n} {vdd})
vpreset preset 0 0
vpump_en pump_en 0 {pump*vdd}
vbias_en bias_en 0 {vdd}
vdata data 0 0

* DLL
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data data data data lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 et_dll
.ic v(vctrl)={vc0}
cw_clk clk_logic 0 20f
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/data_loads.inc


.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Loop state lives in the const plot, since every tran opens a plot of its own, and a
* vector must exist there before a tran plot can write to it.
let half = 0
let dnow = 1
let edge3 = 0
let tper = 2e-9
* 100 steps a cycle. At 50, the whole top at ff with vctrl held gave a line
* delay that moved 4.4 ps peak to peak from cycle to cycle, a numerical
* error that takes half of the 10 ps hold check; at 100 it moved 0.09 ps, in
* no more CPU time in one comparison beside other runs (likely fewer steps
* rejected at the edges).
let tstep = tper / 100
alterparam per = $&tper
alterparam pump = 0

* TRIALS
* A trial times the line's third edge from tap 0 to tap 10, its settled
* delay as the logic's search reads it. It ends 2T after tap 0's third edge,
* which covers the 1.3 T release and every early or late reading. A trial
* whose edge has not reached tap 10 by then reads 1 s, too slow. The first
* trial runs 8 periods and times tap 0's third edge for the others.
let tstop = 1.4e-9 + 8 * tper

* PICKED BAND AT VMID
let picked = $BAND
let dnow = 1
tran $&tstep $&tstop
let const.half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran tedge when v(tap0)=$&const.half rise=3 td=1n
let const.edge3 = tedge
let const.tstop = tedge + 2 * const.tper + 0.3e-9
let dline = 1
meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
let const.dnow = dline
setplot const
echo "loop band $&picked: D at vmid $&dnow s"
let dvmid = dnow

* RELEASES FROM 0.7 T AND 1.3 T
* A release that the lock band cannot reach between 0.65 and 1.3 V starts in
* the next band towards it, and the band used is printed. The reach is
* positive where the band's end of range stops short of the target delay.
* The release delay is within 3% of T of its target. The search keeps the
* nearest trials on the slow and the fast side of the target, starting from
* the band's end of range and, in the lock band, its vmid point, and steps by
* the Illinois form of regula falsi, since the line's delay flattens towards
* its fast end and a plain secant overshoots there. A trial that reads too
* slow is a slow-side point with no delay, and the next step halves the bracket.
foreach side 70 130
  let target = $side * tper / 100
  let rband = picked
  let vcx = 1.3
  let step = -1
  if target > tper
    let vcx = 0.65
    let step = 1
  end
  let bit0 = rband - 2 * floor(rband / 2)
  let bit1 = floor(rband / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam vc0 = $&vcx
  alterparam pump = 0
  reset
  let dnow = 1
  tran $&tstep $&tstop
  let dline = 1
  meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
  let const.dnow = dline
  setplot const
  let reach = (target - dnow) * step
  let vend = vcx
  let dend = dnow
  let hslow = 0
  let hfast = 0
  let vslow = 0
  let rslow = 0
  let dslow = 1
  let vfast = 0
  let rfast = 0
  let dfast = 0
  if dvmid > target
    let hslow = 1
    let vslow = 0.85
    let rslow = dvmid - target
    let dslow = dvmid
  else
    let hfast = 1
    let vfast = 0.85
    let rfast = dvmid - target
    let dfast = dvmid
  end
  if (reach > 0) & (rband + step >= 0) & (rband + step <= 3)
    let rband = rband + step
    let bit0 = rband - 2 * floor(rband / 2)
    let bit1 = floor(rband / 2)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam vc0 = $&vcx
    reset
    let dnow = 1
    tran $&tstep $&tstop
    let dline = 1
    meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
    let const.dnow = dline
    setplot const
    let reach = (target - dnow) * step
    let dend = dnow
    let hslow = 0
    let hfast = 0
  end
  if dend > target
    let hslow = 1
    let vslow = vend
    let rslow = dend - target
    let dslow = dend
  else
    let hfast = 1
    let vfast = vend
    let rfast = dend - target
    let dfast = dend
  end
  let bit0 = rband - 2 * floor(rband / 2)
  let bit1 = floor(rband / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  echo "release_band = $&rband"
  let tries = 0
  let miss = 1
  let kept = 0
* Where even the next band stops short, the release starts from its end of range.
  if reach > 0
    let vcx = vend
    let dnow = dend
    let miss = 0
  end
  while miss > 0.03
    let vcx = vfast - 0.1
    if hslow = 1
      let vcx = vslow + 0.1
      if hfast = 1
        let vcx = (vslow + vfast) / 2
        if dslow < 1e-6
          let vcx = vslow - rslow * (vfast - vslow) / (rfast - rslow)
        end
      end
    end
    if vcx < 0.65
      let vcx = 0.65
    end
    if vcx > 1.3
      let vcx = 1.3
    end
    let tries = tries + 1
    alterparam vc0 = $&vcx
    alterparam pump = 0
    reset
    let dnow = 1
    tran $&tstep $&tstop
    let dline = 1
    meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
    let const.dnow = dline
    setplot const
    let miss = abs(dnow - target) / tper
    if dnow > target
      let hslow = 1
      let vslow = vcx
      let rslow = dnow - target
      let dslow = dnow
      if kept = 1
        let rfast = rfast / 2
      end
      let kept = 1
    else
      let hfast = 1
      let vfast = vcx
      let rfast = dnow - target
      if kept = -1
        let rslow = rslow / 2
      end
      let kept = -1
      let dfast = dnow
    end

* After eight trials the release starts from the nearer side of the bracket.
    if (tries >= 8) & (miss > 0.03)
      let useslow = hslow
      if (hslow = 1) & (hfast = 1)
        let useslow = (dslow - target) lt (target - dfast)
      end
      let vcx = vfast
      let dnow = dfast
      if useslow = 1
        let vcx = vslow
        let dnow = dslow
      end
      let miss = abs(dnow - target) / tper
      echo "loop: release $side% of T taken from the nearest point, D/T off by $&miss"
      let miss = 0
    end
  end
  let ratio = dnow / tper
  echo "loop release $side: band $&rband, vctrl $&vcx V, D/T $&ratio"
  echo "release_ratio_$side = $&ratio"

* SETTLING RUN
* The pump's mirrors settle within about 30 ns of ref_ok rising, so the
* reference runs 40 ns before start. The run then lasts 150 cycles. At tt
* the last 30 cycles first pass the lock check at cycle 93 of 147, and ss
* settles about twice as slowly (78 cycles to 5% from 0.7 T, against 35 at
* tt), so 150 is the least count that has held lock at every corner.
  alterparam pump = 1
  alterparam tstart = 41.3n
  reset
  let trun = 41.4e-9 + 150 * tper
  tran $&tstep $&trun
  set fname = loop_{$side}.txt
  wrdata $fname v(tap0) v(tap10) v(vctrl)
  setplot const
  alterparam tstart = 1.3n
end
.endc
.end
