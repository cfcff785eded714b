start: PFD pairing over the first cycles after a start
.include $ROOT/cells/et_core.spice
.param per=2n vc=0.85 b0=0 b1=0
.csparam supply={vdd}

* SUPPLY AND REFERENCE THROUGH 50 OHM
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50
cw_ref ref_in 0 20f

* LOGIC PINS AND HELD CONTROL VOLTAGE
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vbias_en bias_en 0 {vdd}
vref_ok ref_ok 0 {vdd}
vstart start 0 pwl(0 0 1.3n 0 1.4n {vdd})
vctl vctrl 0 {vc}
xbias vctrl bias_en pbias nbias vdd 0 et_bias

* TIMING CORE WITH PUMP AND MONITOR AS ITS LOAD
xcore ref_in band0 band1 start bias_en ref_ok pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ up upb dn dnb open s3 s7
+ 0 0 0 0 rep0 rep1 rep2 rep3 mon_start mon_delay
+ vdd vdd vdd vdd vdd vdd vdd 0 et_core
xpump up upb dn dnb 0 ref_ok vctrl vdd 0 et_pump
xmon up dn s3 s7 open mon_delay mon_start early inwin harmonic vdd 0 et_phasemon
cw_mon_start mon_start 0 2f
cw_mon_delay mon_delay 0 2f
vlane_d lane_d 0 0
.include $ROOT/benches/tap_loads.inc
.save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10)
+ v(up) v(dn) v(open)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Loop state lives in the const plot, since every tran opens a plot of its own, and a
* vector must exist there before a tran plot can write to it.
let half = 0
let dline = 1
let edge1 = 0

* Each case holds vctrl where the line delay D lies on the wanted side of T
* by at least 10%, found by secant steps on the line's own first edge. A case
* that no control voltage between 0.65 and 1.8 V reaches is reported and left
* out, since the search never selects that band at that frequency. The two
* cases of a band share their trials, so the late case starts from the
* early case's trials, or takes one of them that already lies late.
* A trial whose edge has not reached tap 10 reads 1 s, too slow, and is left
* out of the secant. The period, the band and vctrl are altered on their
* sources, so that no trial needs a reset.
foreach pps 2500 1667
  let tper = $pps * 1e-12
  let tstep = tper / 50
  let wave = vector(7) * 0
  let wave[1] = supply
  let wave[2] = tper / 2
  let wave[3] = 100e-12
  let wave[4] = 100e-12
  let wave[5] = tper / 2 - 100e-12
  let wave[6] = tper
  alter @vref[pulse] = wave

* The first trial at each frequency runs 8 periods and times tap 0's first
* edge. Later trials end 1 ns after the third PFD event can close, which
* pairs tap 10's third edge, at most 1.7 T after tap 0's, with tap 0's fourth.
  let edge1 = 0
  let tstop = 1.4e-9 + 8 * tper
  foreach band 0 3
    let level = supply * $band / 3
    alter vband0 dc = $&level
    alter vband1 dc = $&level
    let points = 0
    let vlast = 0.85
    let dlast = 0
    let vprev = 0
    let dprev = 0
    let late = 0
    foreach side 75 125
      let target = $side * tper / 100
      let vcx = 0.85
      if points > 0
        let vcx = vlast + 0.1
        if dlast < target
          let vcx = vlast - 0.1
        end
        if points > 1 & abs(dlast - dprev) > 1e-12
          let vcx = vlast + (target - dlast) * (vlast - vprev) / (dlast - dprev)
        end
      end
      let tries = 0
      let found = 0
      let stuck = 0

* A trial of the early case that already lies late serves the late case.
      if $side > 100 & late = 1
        let found = 1
        let vcx = vclate
        let ratio = ratiolate
        set caseplot = $lateplot
      end
      while found = 0 & stuck = 0
        if vcx < 0.65
          let vcx = 0.65
        end
        if vcx > 1.8
          let vcx = 1.8
        end
        let tries = tries + 1
        alter vctl dc = $&vcx
        tran $&tstep $&tstop
        set caseplot = $curplot
        let const.half = v(vdd)[length(v(vdd)) - 1] / 2
        if const.edge1 = 0
          meas tran tedge when v(tap0)=$&const.half rise=1 td=1n
          let const.edge1 = tedge
          let const.tstop = tedge + 3.7 * const.tper + 1e-9
        end
        let dline = 1
        meas tran dline trig v(tap0) val=$&const.half rise=1 td=1n targ v(tap10) val=$&const.half rise=1 td=1n
        let const.dline = dline
        setplot const
        let ratio = dline / tper
        if $side < 100 & ratio > 0.3 & ratio < 0.9
          let found = 1
        end
        if ratio > 1.1 & ratio < 1.7
          if $side > 100
            let found = 1
          end
          let late = 1
          let vclate = vcx
          let ratiolate = ratio
          set lateplot = $caseplot
        end
        let vcnext = vcx + 0.1
        if dline < 1e-6
          let vprev = vlast
          let dprev = dlast
          let vlast = vcx
          let dlast = dline
          let points = points + 1
          if dline < target
            let vcnext = vcx - 0.1
          end
          if points > 1 & abs(dlast - dprev) > 1e-12
            let vcnext = vcx + (target - dline) * (vlast - vprev) / (dlast - dprev)
          end
        end
        if found = 0
          if vcnext < 0.65
            let vcnext = 0.65
          end
          if vcnext > 1.8
            let vcnext = 1.8
          end
          if abs(vcnext - vcx) < 1e-3 | tries > 5
            let stuck = 1
          end
          let vcx = vcnext
        end
      end
      if found = 1
        echo "start case $pps ps band $band: vctrl $&vcx V, D/T $&ratio"
        set fname = start_{$pps}_{$band}_{$side}.txt
        setplot $caseplot
        wrdata $fname v(tap0) v(tap10) v(up) v(dn) v(open)
        setplot const
      else
        echo "start case $pps ps band $band side $side: out of the line's reach, nearest D/T $&ratio"
      end
    end
  end

* BOTTOM OF THE WINDOW
* The slowest band at vctrl 0.60 V holds several periods in the line, where the
* first pulse can die before tap 10. The run ends 10 ns plus 4 T after tap 0's
* first edge, since 10 ns is above the line's delay there at every corner and
* 4 T holds three PFD events and one lost pulse.
  alter vband0 dc = $&supply
  alter vband1 dc = $&supply
  alter vctl dc = 0.6
  let tstop = edge1 + 10e-9 + 4 * tper
  tran $&tstep $&tstop
  echo "start case $pps ps band 3: vctrl 0.60 V, bottom of the window"
  set fname = start_{$pps}_3_bottom.txt
  wrdata $fname v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(up) v(dn) v(open)
  setplot const
end
.endc
.end
