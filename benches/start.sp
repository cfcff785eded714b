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
vstart start 0 pwl(0 0 2.3n 0 2.4n {vdd})
vctl vctrl 0 {vc}
xbias vctrl bias_en pbias nbias vdd 0 et_bias

* TIMING CORE WITH PUMP AND MONITOR AS ITS LOAD
xcore ref_in band0 band1 start bias_en ref_ok pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ up upb dn dnb open s3 s7 vdd 0 et_core
xpump up upb dn dnb 0 ref_ok vctrl vdd 0 et_pump
xmon up dn s3 s7 open pbias nbias early inwin harmonic vdd 0 et_phasemon
vlane_d lane_d 0 0
.include $ROOT/benches/tap_loads.inc


.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* Each case holds vctrl where the line delay D lies on the wanted side of T
* by at least 10%, found by secant steps on the line's own first edge.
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
      while found = 0
        let tries = tries + 1
        if tries > 6
          echo "start case $pps $band $side: no control voltage puts D on its side of T"
          quit 1
        end
        alterparam vc = $&vcx
        reset
        let tstop = 2.4e-9 + 7 * tper
        tran 2p $&tstop
        let half = v(vdd)[0] / 2
        meas tran dline trig v(tap0) val=$&half rise=1 targ v(tap10) val=$&half rise=1
        let ratio = dline / tper
        if $side < 100 & ratio < 0.9
          let found = 1
        end
        if $side > 100 & ratio > 1.1
          let found = 1
        end
        if found = 0
          if tries = 1
            let vcnext = vcx + 0.1
            if dline < target
              let vcnext = vcx - 0.1
            end
          else
            let vcnext = vcx + (target - dline) * (vcx - vcold) / (dline - dold)
          end
          let vcold = vcx
          let dold = dline
          let vcx = vcnext
          if vcx < 0.45
            let vcx = 0.45
          end
          if vcx > 1.6
            let vcx = 1.6
          end
        end
      end
      echo "start case $pps ps band $band: vctrl $&vcx V, D/T $&ratio"
      set fname = start_{$pps}_{$band}_{$side}.txt
      wrdata $fname v(tap0) v(tap10) v(up) v(dn) v(open)
    end
  end
end
.endc
.end
