PFD unit bench: dead time, pairing after a short lag, UP and DN against offset, pump charge, hold inputs
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_pfd.spice
.include ../../build/xschem/et_pump.spice
.include ../../build/xschem/et_phasemon.spice
.include ../../build/xschem/et_saff.spice
.include ../../build/xschem/et_bias.spice
.param vdd=1.8
.param period=1.667n offset=0 ref_delay=0 hold_run=1 hold_open=1 hold_ok=1
.option method=trap
.temp 25

* LOOP-BUFFER-LIKE DRIVER
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vrun run 0 {hold_run*vdd}
vopen open 0 {hold_open*vdd}
vok ok 0 {hold_ok*vdd}

* REFERENCE AND FEEDBACK EDGES
vref_source ref_source 0 pulse(0 {vdd} {1n+ref_delay} 100p 100p {period/2-100p} {period})
rref_source ref_source ref_drive 50
xref_driver ref_drive ref vdd 0 driver
vfb_source fb_source 0 pulse(0 {vdd} {1n+offset} 100p 100p {period/2-100p} {period})
rfb_source fb_source fb_drive 50
xfb_driver fb_drive fb vdd 0 driver

* Three flop clock inputs sit on each loop buffer beside the PFD. The zero sources
* read the charge that each PFD input draws.
cflops_ref ref 0 10f
cflops_fb fb 0 10f
vref_sense ref ref_pin 0
vfb_sense fb fb_pin 0

* DEVICE, PUMP AND MONITOR
xpfd ref_pin fb_pin run open ok up upb dn dnb pfd_supply 0 et_pfd
vpfd_supply pfd_supply 0 {vdd}
xpump up upb dn dnb vdd vdd vctrl vdd 0 et_pump
vctrl vctrl 0 0.85
xbias vctrl vdd pbias nbias vdd 0 et_bias
xmon up dn 0 0 vdd 0 0 pbias nbias early inwin harmonic vdd 0 et_phasemon

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Figures are kept in variables because each analysis opens a new plot.
set failures = 0

* DEAD TIME AT 600 MHZ, BOTH EDGES TOGETHER
alterparam period = 1.667n
alterparam offset = 0
reset
tran 2p 10n
let half = v(vdd)[0] / 2
let supply_level = v(vdd)[0]
let up_rise = -1
let up_fall = -1
let upb_fall = -1
let upb_rise = -1
let dnb_fall = -1
let dnb_rise = -1
let dn_rise = -1
let dn_fall = -1
let ref_rise = -1
let fb_rise = -1
meas tran ref_rise when v(ref)=$&half rise=1 td=6n
meas tran fb_rise when v(fb)=$&half rise=1 td=6n
meas tran up_rise when v(up)=$&half rise=1 td=6n
meas tran dn_rise when v(dn)=$&half rise=1 td=6n
meas tran up_fall when v(up)=$&half fall=1 td=6n
meas tran dn_fall when v(dn)=$&half fall=1 td=6n
if ref_rise < 0 | fb_rise < 0 | up_rise < 0 | dn_rise < 0 | up_fall < up_rise | dn_fall < dn_rise
  echo "dead time measurement failed"
  set failures = 1
else
  let clock_to_up = (up_rise - ref_rise) * 1e12
  let clock_to_dn = (dn_rise - fb_rise) * 1e12
  let up_pulse = (up_fall - up_rise) * 1e12
  let dn_pulse = (dn_fall - dn_rise) * 1e12
  let dead_up = clock_to_up + up_pulse
  let dead_dn = clock_to_dn + dn_pulse
  let dead_time = dead_up
  if dead_dn > dead_up
    let dead_time = dead_dn
  end
  echo "clock_to_up_ps = $&clock_to_up"
  echo "clock_to_dn_ps = $&clock_to_dn"
  echo "up_pulse_ps = $&up_pulse"
  echo "dn_pulse_ps = $&dn_pulse"
  echo "dead_time_ps = $&dead_time"

  * Complement timing at the pump inputs
  meas tran upb_fall when v(upb)=$&half fall=1 td=6n
  meas tran upb_rise when v(upb)=$&half rise=1 td=6n
  meas tran dnb_fall when v(dnb)=$&half fall=1 td=6n
  meas tran dnb_rise when v(dnb)=$&half rise=1 td=6n
  if upb_fall < 0 | upb_rise < 0 | dnb_fall < 0 | dnb_rise < 0
    echo "complement timing measurement failed"
    set failures = 1
  else
    let skew_up_set = (upb_fall - up_rise) * 1e12
    let skew_up_reset = (upb_rise - up_fall) * 1e12
    let skew_dn_set = (dnb_fall - dn_rise) * 1e12
    let skew_dn_reset = (dnb_rise - dn_fall) * 1e12
    echo "complement_skew_up_set_ps = $&skew_up_set"
    echo "complement_skew_up_reset_ps = $&skew_up_reset"
    echo "complement_skew_dn_set_ps = $&skew_dn_set"
    echo "complement_skew_dn_reset_ps = $&skew_dn_reset"
  end

  * Full swing at the outputs, and the pump's switch gates driven fully across
  meas tran up_top max v(up) from=$&up_rise to=$&up_fall
  meas tran dn_top max v(dn) from=$&dn_rise to=$&dn_fall
  meas tran up_switch min v(xpump.gup) from=$&up_rise to=$&up_fall
  meas tran dn_switch max v(xpump.gdn) from=$&dn_rise to=$&dn_fall
  let up_swing = up_top / supply_level * 100
  let dn_swing = dn_top / supply_level * 100
  let up_switch_on = (supply_level - up_switch) / supply_level * 100
  let dn_switch_on = dn_switch / supply_level * 100
  echo "up_swing_pct = $&up_swing"
  echo "dn_swing_pct = $&dn_swing"
  echo "up_switch_drive_pct = $&up_switch_on"
  echo "dn_switch_drive_pct = $&dn_switch_on"

  * Input charge over one rising edge, as an equivalent capacitance
  let window_start = ref_rise - 300p
  let window_end = ref_rise + 500p
  meas tran ref_charge integ i(vref_sense) from=$&window_start to=$&window_end
  meas tran fb_charge integ i(vfb_sense) from=$&window_start to=$&window_end
  let ref_input = ref_charge / supply_level * 1e15
  let fb_input = fb_charge / supply_level * 1e15
  echo "ref_input_ff = $&ref_input"
  echo "fb_input_ff = $&fb_input"

  meas tran pfd_current avg i(vpfd_supply) from=4n to=10n
  let pfd_power = -pfd_current * supply_level * 1e6
  echo "pfd_power_uw = $&pfd_power"
  wrdata pfd_dead_time v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(xpfd.clearb)
end

* PAIRING WHEN AN EDGE FOLLOWS THE OTHER INPUT CLOSELY, 600 MHZ
* With lag L the reference edge comes L after the feedback edge that resets
* the PFD, so UP must stay the wider output. The last case mirrors the first:
* the feedback edge comes L after the reference edge, and DN must stay wider.
set wrong_quarter = 0
set shortest_good = 0
set still_good = 1
foreach case 417 333 250 167 -417
  if $case < 0
    alterparam offset = 0
    alterparam ref_delay = {1.667e-9 + $case * 1e-12}
  else
    alterparam offset = {1.667e-9 - $case * 1e-12}
    alterparam ref_delay = 0
  end
  reset
  tran 2p 10n
  let half = v(vdd)[0] / 2
  let up_duty = -1
  let dn_duty = -1
  meas tran up_duty avg v(up) from=4.33n to=10n
  meas tran dn_duty avg v(dn) from=4.33n to=10n
  if up_duty < 0 | dn_duty < 0
    echo "pairing measurement failed for case $case"
    set failures = 1
  else
    let wrong = 0
    if $case < 0
      if up_duty > dn_duty
        let wrong = 1
      end
    else
      if dn_duty > up_duty
        let wrong = 1
      end
    end
    echo "pairing case $case: up duty $&up_duty V, dn duty $&dn_duty V, wrong $&wrong"
    if $case = 417 | $case = -417
      let total = $wrong_quarter + wrong
      set wrong_quarter = $&total
    end
    if $case > 0
      if wrong = 0 & $still_good = 1
        set shortest_good = $case
      else
        set still_good = 0
      end
    end
  end
end
echo "wrong_pairings_quarter_period = $wrong_quarter"
echo "shortest_good_lag_ps = $shortest_good"

* OFFSET SWEEP AT 500 MHZ
* Net charge into vctrl per cycle must rise with the offset at every step,
* so a dead zone or a reversed output shows here. The pump's own offset
* moves the zero crossing and is printed apart.
alterparam period = 2n
alterparam ref_delay = 0
set transfer_list = ( )
set step_errors = 0
set previous_offset = 1000
set crossing = 1000
foreach offset_ps -300 -100 -50 -20 -10 0 10 20 50 100 300
  alterparam offset = $offset_ps{}p
  if $offset_ps < 0
    let magnitude = -$offset_ps
    set label = m$&magnitude
  else
    set label = p$offset_ps
  end
  reset
  tran 2p 12n
  let half = v(vdd)[0] / 2
  let up_width = -1
  let dn_width = -1
  let pump_current = 1
  meas tran up_width trig v(up) val=$&half td=6.5n rise=1 targ v(up) val=$&half td=6.5n fall=1
  meas tran dn_width trig v(dn) val=$&half td=6.5n rise=1 targ v(dn) val=$&half td=6.5n fall=1
  meas tran pump_current avg i(vctrl) from=8n to=12n
  if up_width < 0 | dn_width < 0 | pump_current = 1
    echo "measurement failed at offset $offset_ps ps"
    set failures = 1
  else
    let up_ps = up_width * 1e12
    let dn_ps = dn_width * 1e12
    let charge = pump_current * 2e-9 * 1e15
    echo "up_width_ps_$label = $&up_ps"
    echo "dn_width_ps_$label = $&dn_ps"
    echo "charge_fc_$label = $&charge"
    let transfer = up_ps - dn_ps - ($offset_ps)
    set transfer_list = ( $transfer_list $&transfer )
    if $previous_offset < 999
      if charge <= ($previous_charge)
        let count = $step_errors + 1
        set step_errors = $&count
      end
      if $previous_charge < 0 & charge >= 0
        let cross = ($previous_offset) + (($offset_ps) - ($previous_offset)) * (0 - ($previous_charge)) / (charge - ($previous_charge))
        set crossing = $&cross
      end
    end
    if $offset_ps = -10
      set charge_low = $&charge
    end
    if $offset_ps = 10
      let gain = (charge - ($charge_low)) / 20 * 1e3
      echo "charge_gain_near_zero_ua = $&gain"
    end
    set previous_offset = $offset_ps
    set previous_charge = $&charge
  end
end
let worst = 0
foreach value $transfer_list
  if abs($value) > abs(worst)
    let worst = $value
  end
end
echo "transfer_error_ps = $&worst"
echo "charge_step_errors = $step_errors"
if $crossing = 1000
  echo "charge has no zero crossing in the sweep"
  set failures = 1
else
  echo "charge_zero_offset_ps = $crossing"
end

* HOLD INPUTS
set held_list = ( )
foreach hold hold_run hold_open hold_ok
  alterparam hold_run = 1
  alterparam hold_open = 1
  alterparam hold_ok = 1
  alterparam $hold = 0
  alterparam offset = 200p
  reset
  tran 2p 12n
  let up_max = -10
  let dn_max = -10
  meas tran up_max max v(up) from=1n to=12n
  meas tran dn_max max v(dn) from=1n to=12n
  if up_max < -9 | dn_max < -9
    echo "hold measurement failed for $hold"
    set failures = 1
  else
    set held_list = ( $held_list $&up_max $&dn_max )
  end
end
let worst = 0
foreach value $held_list
  if $value > worst
    let worst = $value
  end
end
echo "held_output_max_v = $&worst"
echo "failed_measures = $failures"
.endc
.end
