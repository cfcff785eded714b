saff unit bench: capture, clock to q, setup, hold and metastable resolution at 500 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_tapbuf.spice
.include ../../build/xschem/et_saff.spice
.param vdd=1.8
.temp 25

* d holds prior at the first clock edge, then before, and moves to after at
* toff (ps) from the second source edge. Offsets in ps keep six digits enough
* for femtosecond steps near the balance point.
.param prior=0 before=0 after=1 toff=-400
.param edge1=0.5n edge2=2.5n

* SUPPLIES
vdd vdd 0 {vdd}

* CLOCK THROUGH A TAP BUFFER
vclk clk_src 0 pulse 0 {vdd} {edge1-50p} 100p 100p 900p 2n
rclk clk_src clk_in 50
xclk clk_in clk vdd 0 et_tapbuf
cw_clk clk 0 30f

* DATA
vd d_src 0 pwl 0 {prior*vdd} {edge1+1n} {prior*vdd} {edge1+1.1n} {before*vdd}
+ {edge2+toff*1p-50p} {before*vdd} {edge2+toff*1p+50p} {after*vdd}
rd d_src d 50
cw_d d 0 10f

* DUT, GATE LOADS ON BOTH OUTPUTS
xdut clk d q qb vdd 0 et_saff
xq q q_load vdd 0 et_tapbuf
xqb qb qb_load vdd 0 et_tapbuf

.control
set num_threads=1
set numdgt=12
set failed = 0

* Per direction of d: reference captures of the new and the old value, a
* bisection for the balance point, the two runs either side of it, then
* setup and hold at 10 percent push-out of clock to q.
foreach dir 1 0
  let other = 1 - $dir
  set other = "$&other"

  foreach task 1 2 3 4 5 6 7
    * TASK SETTINGS
    set prior = $other
    set count = 1
    set upper = 0
    if $task = 1
      set lo = -400
      set hi = -400
    end
    if $task = 2
      set prior = $dir
      set lo = 400
      set hi = 400
    end
    if $task = 3
      set lo = -400
      set hi = 400
      set count = 22
    end
    if $task = 4
      set lo = $flip_lo
      set hi = $flip_lo
    end
    if $task = 5
      set lo = $flip_hi
      set hi = $flip_hi
    end
    if $task = 6
      set lo = -400
      set hi = $flip_lo
      set count = 10
    end
    if $task = 7
      set prior = $dir
      set lo = $flip_hi
      set hi = 400
      set count = 10
      set upper = 1
    end

    alterparam prior = $prior
    alterparam before = $other
    alterparam after = $dir
    set step = 0
    while $step < $count
      * RUN ONE CASE
      let mid = (($lo) + ($hi)) / 2
      set mid = "$&mid"
      alterparam toff = $mid
      reset
      tran 1p 4.8n
      meas tran vs find v(vdd) at=1n
      let half = vs / 2
      let tclk = 0
      let tcross = 0
      let tq = 1
      let start = 0
      let final = 0
      let finalb = 0
      meas tran tclk when v(clk)=$&half rise=2
      meas tran tcross when v(d)=$&half cross=LAST
      let tlook = tclk - 0.2e-9
      let tend = tclk + 1.9e-9
      meas tran start find v(q) at=$&tlook
      meas tran final find v(q) at=$&tend
      meas tran finalb find v(qb) at=$&tend
      if abs(final - start) gt half
        meas tran tq when v(q)=$&half cross=1 td=$&tlook
      end
      let rel = tcross - tclk
      let tcq = tq - tclk
      let took_new = abs(final - $dir * vs) lt 0.1 * vs
      let clean = (abs(final + finalb - vs) lt 0.1 * vs) and (abs(final - finalb) gt 0.8 * vs)

      let next = $step + 1
      set step = "$&next"

      * BISECTION STEP
      if $task = 3
        if took_new
          set lo = $mid
        else
          set hi = $mid
        end
      end
      if $task = 6
        if took_new and (tcq lt 1.1 * $tnew)
          set lo = $mid
          set setup = "$&rel"
        else
          set hi = $mid
        end
      end
      if $task = 7
        if (not took_new) and (tcq lt 1.1 * $told)
          set hi = $mid
          set hold = "$&rel"
        else
          set lo = $mid
        end
      end
    end

    * TASK RESULTS
    if $task = 1
      set tnew = "$&tcq"
      if not took_new
        set failed = 1
        echo "error: d = $dir was not captured"
      end
    end
    if $task = 2
      set told = "$&tcq"
      if took_new
        set failed = 1
        echo "error: d = $other was not captured"
      end
    end
    if $task = 3
      set flip_lo = $lo
      set flip_hi = $hi
    end
    if $task = 4
      set meta_tcq = "$&tcq"
      set meta_lo_clean = "$&clean"
      set balance = "$&rel"
    end
    if $task = 5
      set meta_hi_clean = "$&clean"
    end
  end

  * FIGURES OF THIS DIRECTION
  let tcq_ps = $tnew * 1e12
  let balance_ps = $balance * 1e12
  let setup_ps = -$setup * 1e12
  let hold_ps = $hold * 1e12
  let window_ps = setup_ps + hold_ps
  let meta_tcq_ps = $meta_tcq * 1e12
  let meta_settled = $meta_lo_clean and $meta_hi_clean
  if $dir = 1
    echo "tcq_rise_ps = $&tcq_ps"
    echo "balance_rise_ps = $&balance_ps"
    echo "setup_rise_ps = $&setup_ps"
    echo "hold_rise_ps = $&hold_ps"
    echo "window_rise_ps = $&window_ps"
    echo "meta_tcq_rise_ps = $&meta_tcq_ps"
    echo "meta_settled_rise = $&meta_settled"
  else
    echo "tcq_fall_ps = $&tcq_ps"
    echo "balance_fall_ps = $&balance_ps"
    echo "setup_fall_ps = $&setup_ps"
    echo "hold_fall_ps = $&hold_ps"
    echo "window_fall_ps = $&window_ps"
    echo "meta_tcq_fall_ps = $&meta_tcq_ps"
    echo "meta_settled_fall = $&meta_settled"
  end
end
echo "capture_failures = $failed"
.endc
.end
