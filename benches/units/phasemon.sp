phasemon unit bench: early, inwin and harmonic against the lag of FB behind REF, clear by open
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_tapbuf.spice
.include ../../build/xschem/et_saff.spice
.include ../../build/xschem/et_pfd.spice
.include ../../build/xschem/et_bias.spice
.include ../../build/xschem/et_stage.spice
.include ../../build/xschem/et_phasemon.spice
.param vdd=1.8
.temp 25

* lag is the FB edge minus the REF edge in ps, so a negative lag gives DN
* first (line too fast). open falls at tclear.
.param lag=0 tclear=100n vctrl=0.85
.param period=2n first=0.5n

* SUPPLIES AND LINE BIAS
vdd vdd 0 {vdd}
vctrl vctrl 0 {vctrl}
xbias vctrl vdd pbias nbias vdd 0 et_bias

* BAND 0 STAGES ON THE SAME BIAS, LOADED AS IN THE LINE
* A fourth flop clock stands in for the PFD input on each loop buffer.
rstage ref_src stage_in 50
xs0 stage_in s0 0 0 pbias nbias vdd 0 et_stage
xs1 s0 s1 0 0 pbias nbias vdd 0 et_stage
xs2 s1 s2 0 0 pbias nbias vdd 0 et_stage
xtap0 s0 tap0 vdd 0 et_tapbuf
xtap1 s1 tap1 vdd 0 et_tapbuf
cw_tap0 tap0 0 30f
cw_tap1 tap1 0 30f
xloop0 s0 loop0 vdd 0 et_tapbuf
xloop1 s1 loop1 vdd 0 et_tapbuf
xl0a loop0 0 l0a l0ab vdd 0 et_saff
xl0b loop0 0 l0b l0bb vdd 0 et_saff
xl0c loop0 0 l0c l0cb vdd 0 et_saff
xl0d loop0 0 l0d l0db vdd 0 et_saff
xl1a loop1 0 l1a l1ab vdd 0 et_saff
xl1b loop1 0 l1b l1bb vdd 0 et_saff
xl1c loop1 0 l1c l1cb vdd 0 et_saff
xl1d loop1 0 l1d l1db vdd 0 et_saff

* REFERENCE AND FEEDBACK THROUGH LOOP BUFFERS
vref ref_src 0 pulse 0 {vdd} {first-50p} 100p 100p {period/2-100p} {period}
rref ref_src ref_in 50
xlb0 ref_in ref vdd 0 et_tapbuf
vfb fb_src 0 pulse 0 {vdd} {first+lag*1p-50p} 100p 100p {period/2-100p} {period}
rfb fb_src fb_in 50
xlb10 fb_in fb vdd 0 et_tapbuf

* CONTROLS
vopen open_src 0 pwl 0 {vdd} {tclear} {vdd} {tclear+100p} 0
ropen open_src open 50
vs3 s3_src 0 pwl 0 0 3n 0 3.1n {vdd}
rs3 s3_src s3 50
vs7 s7_src 0 pwl 0 0 1.5n 0 1.6n {vdd} 3n {vdd} 3.1n 0 4.5n 0 4.6n {vdd}
rs7 s7_src s7 50

* PFD AND MONITOR, OUTPUTS ON THEIR WIRES TO THE LOGIC
xpfd ref fb vdd open vdd up upb dn dnb vdd 0 et_pfd
xdut up dn s3 s7 open 0 0 pbias nbias early inwin harmonic vdd 0 et_phasemon
cw_early early 0 20f
cw_inwin inwin 0 20f
cw_harmonic harmonic 0 20f

.control
set num_threads=1
set numdgt=12
set errors_early = 0
set errors_inwin = 0

* Task 0 sets vctrl so that stage 1 takes T/10, as at lock in band 0. Tasks
* 2 to 4 bisect the early flip and the two inwin edges, task 1 then sweeps the
* lag against them, and task 5 drops open after three cycles, at the lag
* halfway between the window's early edge and the early flip, where both
* outputs must be high before open falls (a fixed -20 ps lay past the flip at
* some crossings).
foreach task 0 2 3 4 1 5
  set count = 1
  set lo = 0
  set hi = 0
  if $task = 0
    set lo = 0.5
    set hi = 1.8
    set count = 8
  end
  if $task = 1
    set count = 9
  end
  if $task = 2
    set lo = -100
    set hi = 100
    set count = 8
  end
  if $task = 3
    set lo = -400
    set hi = 0
    set count = 8
  end
  if $task = 4
    set lo = 0
    set hi = 400
    set count = 8
  end
  if $task = 5
    let clear_lag = (($inwin_low_ps) + ($early_flip_ps)) / 2
    set clear_lag_ps = "$&clear_lag"
    set lo = $clear_lag_ps
    set hi = $clear_lag_ps
    alterparam tclear = 7n
  end

  set step = 0
  while $step < $count
    * RUN ONE LAG
    if $task = 1
      let mid = -400 + 100 * $step
    else
      let mid = (($lo) + ($hi)) / 2
    end
    set mid = "$&mid"
    if $task = 0
      alterparam vctrl = $mid
      alterparam lag = -50
    else
      alterparam lag = $mid
    end
    reset
    if $task = 5
      tran 5p 8n
    else
      tran 5p 6.3n
    end
    meas tran vs find v(vdd) at=1n
    let half = vs / 2
    meas tran e_end find v(early) at=6.2n
    meas tran w_end find v(inwin) at=6.2n
    let is_early = e_end gt half
    let is_inwin = w_end gt half
    let settled = (abs(e_end - vs / 2) gt 0.4 * vs) and (abs(w_end - vs / 2) gt 0.4 * vs)
    let next = $step + 1
    set step = "$&next"

    * SWEEP CHECKS
    if $task = 1
      if $step = 1
        meas tran h00 find v(harmonic) at=1.4n
        meas tran h01 find v(harmonic) at=2.9n
        meas tran h10 find v(harmonic) at=4.4n
        meas tran h11 find v(harmonic) at=5.9n
        let harmonic_errors = (h00 lt half) + (h01 gt half) + (h10 lt half) + (h11 lt half)
        set harmonic_errors = "$&harmonic_errors"
      end
      let wrong = is_early ne ($mid lt 0)
      if (abs($mid) gt 10) and wrong
        let sum = $errors_early + 1
        set errors_early = "$&sum"
      end
      if not settled
        let sum = $errors_early + 1
        set errors_early = "$&sum"
      end
      echo "sweep lag $mid ps early $&is_early inwin $&is_inwin"
      let inside = ($mid gt $inwin_low_ps + 5) and ($mid lt $inwin_high_ps - 5)
      let outside = ($mid lt $inwin_low_ps - 5) or ($mid gt $inwin_high_ps + 5)
      if (inside and not is_inwin) or (outside and is_inwin)
        let sum = $errors_inwin + 1
        set errors_inwin = "$&sum"
      end
    end

    * BISECTION STEPS
    if $task = 0
      let stage_delay = 1
      let copy_delay = 1
      meas tran stage_delay trig v(s0) val=$&half rise=2 targ v(s1) val=$&half rise=2
      meas tran copy_delay trig v(xdut.any_n) val=$&half fall=2 targ v(xdut.dly) val=$&half rise=2
      if stage_delay gt 200e-12
        set lo = $mid
      else
        set hi = $mid
      end
      set stage_ps = "$&stage_delay"
      set copy_ps = "$&copy_delay"
    end
    if $task = 2
      set early_clean = "$&settled"
      if is_early
        set lo = $mid
      else
        set hi = $mid
      end
    end
    if $task = 3
      if is_inwin
        set hi = $mid
      else
        set lo = $mid
      end
    end
    if $task = 4
      if is_inwin
        set lo = $mid
      else
        set hi = $mid
      end
    end

    * CLEAR BY OPEN
    if $task = 5
      meas tran e_open find v(early) at=6.9n
      meas tran w_open find v(inwin) at=6.9n
      meas tran e_shut find v(early) at=7.9n
      meas tran w_shut find v(inwin) at=7.9n
      let open_clears = (e_open gt half) and (w_open gt half) and (e_shut lt 0.1 * vs) and (w_shut lt 0.1 * vs)
      set open_clears = "$&open_clears"
    end
  end

  if $task = 0
    let vctrl_lock = (($lo) + ($hi)) / 2
    set vctrl_lock = "$&vctrl_lock"
    alterparam vctrl = $vctrl_lock
  end
  if $task = 2
    let early_flip_ps = (($lo) + ($hi)) / 2
    set early_flip_ps = "$&early_flip_ps"
  end
  if $task = 3
    set inwin_low_ps = $hi
  end
  if $task = 4
    set inwin_high_ps = $lo
  end
end

let delta_ps = (($inwin_high_ps) - ($inwin_low_ps)) / 2
let stage_ps = $stage_ps * 1e12
let copy_ps = $copy_ps * 1e12
echo "vctrl_lock = $vctrl_lock"
echo "stage_delay_ps = $&stage_ps"
echo "copy_delay_ps = $&copy_ps"
echo "early_flip_ps = $early_flip_ps"
echo "early_settled_at_flip = $early_clean"
echo "inwin_low_ps = $inwin_low_ps"
echo "inwin_high_ps = $inwin_high_ps"
echo "delta_ps = $&delta_ps"
echo "early_errors = $errors_early"
echo "inwin_errors = $errors_inwin"
echo "harmonic_errors = $harmonic_errors"
echo "clear_lag_ps = $clear_lag_ps"
echo "open_clears = $open_clears"
.endc
.end
