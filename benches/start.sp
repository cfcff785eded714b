start: PFD pairing over the first cycles after a start
.include $ROOT/cells/et_line.spice
.include $ROOT/cells/et_core.spice
.param per=2n vc=0.85 b0=0 b1=0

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
+ up upb dn dnb open s3 s7 vdd vdd vdd vdd vdd vdd 0 et_core
xpump up upb dn dnb 0 ref_ok vctrl vdd 0 et_pump
xmon up dn s3 s7 open pbias nbias early inwin harmonic vdd 0 et_phasemon
vlane_d lane_d 0 0
.include $ROOT/benches/tap_loads.inc


.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Loop state lives in the const plot, since every tran opens a plot of its own, and a
* vector must exist there before a tran plot can write to it.
let half = 0
let dline = 1
* Each case holds vctrl where the line delay D lies on the wanted side of T
* by at least 10%, found by secant steps on the line's own first edge. A case
* that no control voltage between 0.65 and 1.8 V reaches is reported and left
* out, since the search never selects that band at that frequency.
foreach pps 2500 1667
  let tper = $pps * 1e-12
  alterparam per = $&tper
  foreach band 0 3
    let bit = $band / 3
    alterparam b0 = $&bit
    alterparam b1 = $&bit
    foreach side 75 125
      let target = $side * tper / 100
      let vcx = 0.85
      let vcold = 0
      let dold = 0
      let tries = 0
      let found = 0
      let stuck = 0
      while found = 0 & stuck = 0
        let tries = tries + 1
        alterparam vc = $&vcx
        reset
        let dline = 1
        let tstop = 1.4e-9 + 8 * tper
        tran 20p $&tstop
        set caseplot = $curplot
        let const.half = v(vdd)[length(v(vdd)) - 1] / 2
        meas tran dline trig v(tap0) val=$&const.half rise=1 td=1n targ v(tap10) val=$&const.half rise=1 td=1n
        let const.dline = dline
        setplot const
        let ratio = dline / tper
        if $side < 100 & ratio > 0.3 & ratio < 0.9
          let found = 1
        end
        if $side > 100 & ratio > 1.1 & ratio < 1.7
          let found = 1
        end
        if found = 0
          let vcnext = vcx + 0.1
          if dline < target
            let vcnext = vcx - 0.1
          end
          if tries > 1 & abs(dline - dold) > 1e-12
            let vcnext = vcx + (target - dline) * (vcx - vcold) / (dline - dold)
          end
          if vcnext < 0.65
            let vcnext = 0.65
          end
          if vcnext > 1.8
            let vcnext = 1.8
          end
          if abs(vcnext - vcx) < 1e-3 | tries > 5
            let stuck = 1
          end
          let vcold = vcx
          let dold = dline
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
end
.endc
.end
