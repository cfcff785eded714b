loop: whole transistor loop released from 0.7 T and 1.3 T
.include $ROOT/cells/et_line.spice
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=2n vc0=0.85 b0=0 b1=0 pump=0 tstart=1.3n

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

* Steps of 20 ps (100 a cycle) hold edge times to a few ps, ample against the
* 120 ps limit and the 3% release tolerance.
* Loop state lives in the const plot, since every tran opens a plot of its own, and a
* vector must exist there before a tran plot can write to it.
let half = 0
let dnow = 1
* A measure that fails leaves the delay at 1 s, which reads as far too slow.
let tper = 2e-9
alterparam per = $&tper
alterparam pump = 0

* BAND: THE SLOWEST WHOSE DELAY AT VMID IS BELOW T
* The third edge gives the line's settled delay, as the search would read it;
* where no band is early at vmid the fastest band is taken.
let band = 4
let picked = -1
let dfast = 1
while band > 0
  let band = band - 1
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam vc0 = 0.85
  reset
  let dnow = 1
  let tstop = 1.4e-9 + 8 * tper
  tran 20p $&tstop
  let const.half = v(vdd)[length(v(vdd)) - 1] / 2
  meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
  let const.dnow = dline
  setplot const
  echo "loop band $&band: D at vmid $&dnow s"
  let dfast = dnow
  if dnow < tper
    let picked = band
    let band = 0
  end
end
if picked < 0
  let picked = 0
end
let bit0 = picked - 2 * floor(picked / 2)
let bit1 = floor(picked / 2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
echo "band = $&picked"

* RELEASES FROM 0.7 T AND 1.3 T
* A release that the lock band cannot reach between 0.65 and 1.3 V starts in
* the next band towards it, and the band used is printed. The reach is
* positive where the band's end of range stops short of the target delay.
* The release delay, timed on the settled third edge as in the band search,
* is within 3% of T of its target.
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
  let tstop = 1.4e-9 + 12 * tper
  tran 20p $&tstop
  meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
  let const.dnow = dline
  setplot const
  let reach = (target - dnow) * step
  let vend = vcx
  let dend = dnow
  if (reach > 0) & (rband + step >= 0) & (rband + step <= 3)
    let rband = rband + step
    let bit0 = rband - 2 * floor(rband / 2)
    let bit1 = floor(rband / 2)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam vc0 = $&vcx
    reset
    let dnow = 1
    tran 20p $&tstop
    meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
    let const.dnow = dline
    setplot const
    let reach = (target - dnow) * step
    let dend = dnow
  end
  let bit0 = rband - 2 * floor(rband / 2)
  let bit1 = floor(rband / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  echo "release_band = $&rband"
  let vcold = vend
  let dold = dend
  let vcx = 0.75
  if target < tper
    let vcx = 0.95
  end
  let tries = 0
  let miss = 1
* Where even the next band stops short, the release starts from its end of range.
  if reach > 0
    let vcx = vend
    let dnow = dend
    let miss = 0
  end
  while miss > 0.03
    let tries = tries + 1
    alterparam vc0 = $&vcx
    alterparam pump = 0
    reset
    let dnow = 1
    let tstop = 1.4e-9 + 12 * tper
    tran 20p $&tstop
    meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
    let const.dnow = dline
    setplot const
    let miss = abs(dnow - target) / tper
    if tries >= 8
      echo "loop: release $side% of T taken from the nearest point, D/T off by $&miss"
      let miss = 0
    end
    if miss > 0.03
      let vcnext = vcx + 0.1
      if dnow < target
        let vcnext = vcx - 0.1
      end
      if abs(dnow - dold) > 1e-12
        let vcnext = vcx + (target - dnow) * (vcx - vcold) / (dnow - dold)
      end
      if vcnext < 0.65
        let vcnext = 0.65
      end
      if vcnext > 1.3
        let vcnext = 1.3
      end
      let vcold = vcx
      let dold = dnow
      let vcx = vcnext
    end
  end
  let ratio = dnow / tper
  echo "loop release $side: band $&rband, vctrl $&vcx V, D/T $&ratio"
  echo "release_ratio_$side = $&ratio"
* The pump's mirrors settle within about 30 ns of ref_ok rising, so the
* reference runs 40 ns before start.
  alterparam pump = 1
  alterparam tstart = 41.3n
  reset
  let tstop = 41.4e-9 + 150 * tper
  tran 20p $&tstop
  set fname = loop_{$side}.txt
  wrdata $fname v(tap0) v(tap10) v(vctrl)
  setplot const
  alterparam tstart = 1.3n
end
.endc
.end
