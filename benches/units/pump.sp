Pump unit bench: UP and DN currents over the control window, charge per pulse, hold leakage
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_pump.spice
.include ../../build/xschem/et_filter.spice
.param vdd=1.8
.param level=0.85 up_on=0 dn_on=0 enable=1 pulse_up=0
.option method=trap
.temp 25

* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
ven en 0 {enable*vdd}
vok ok 0 {vdd}
vpreset preset 0 0

* UP AND DN DRIVERS
* Each line is an inverter pair behind a source with real edges, as at the PFD outputs. In the pulse
* test UP goes high for 100 ps at the output.
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends
vup_source up_source 0 pulse({up_on*vdd} {(1-up_on)*vdd*pulse_up+up_on*vdd} 2n 100p 100p 1p 4n)
vupb_source upb_source 0 pulse({(1-up_on)*vdd} {(1-up_on)*vdd*(1-pulse_up)} 2n 100p 100p 1p 4n)
vdn_source dn_source 0 {dn_on*vdd}
vdnb_source dnb_source 0 {(1-dn_on)*vdd}
rup up_source up_drive 50
rupb upb_source upb_drive 50
rdn dn_source dn_drive 50
rdnb dnb_source dnb_drive 50
xup_driver up_drive up vdd 0 driver
xupb_driver upb_drive upb vdd 0 driver
xdn_driver dn_drive dn vdd 0 driver
xdnb_driver dnb_drive dnb vdd 0 driver

* DEVICE AND FILTER
* The bench source holds vctrl, so its current is the pump output.
xpump up upb dn dnb en ok vctrl vdd 0 et_pump
xfilter vctrl preset vdd 0 et_filter
vctrl vctrl 0 {level}

.control
set num_threads=1

* STATIC CURRENTS
* Figures are kept in variables because each analysis opens a new plot.
set mismatch_list = ( )
set current_list = ( )
foreach level 0.60 0.85 1.05
  alterparam level = $level
  let millivolts = $level * 1000
  set point = $&millivolts
  alterparam up_on = 1
  alterparam dn_on = 0
  reset
  op
  let up_current = i(vctrl) * 1e6
  set up_value = "$&up_current"
  alterparam up_on = 0
  alterparam dn_on = 1
  reset
  op
  let dn_current = -i(vctrl) * 1e6
  let up_current = $up_value
  let mismatch = 200 * (up_current - dn_current) / (up_current + dn_current)
  echo "up_ua_at_$point = $&up_current"
  echo "dn_ua_at_$point = $&dn_current"
  echo "mismatch_pct_at_$point = $&mismatch"
  set mismatch_list = ( $mismatch_list $&mismatch )
  set current_list = ( $current_list $&up_current $&dn_current )
end
let mismatches = vector(3)
let currents = vector(6)
let k = 0
foreach value $mismatch_list
  let mismatches[k] = $value
  let k = k + 1
end
let k = 0
foreach value $current_list
  let currents[k] = $value
  let k = k + 1
end
let worst = mismatches[0]
let k = 1
while k < 3
  if abs(mismatches[k]) > abs(worst)
    let worst = mismatches[k]
  end
  let k = k + 1
end
let least = minimum(currents)
let most = maximum(currents)
echo "mismatch_pct = $&worst"
echo "current_min_ua = $&least"
echo "current_max_ua = $&most"

* CHARGE OF A 100 PS UP PULSE
alterparam level = 0.85
alterparam dn_on = 0
alterparam pulse_up = 1
reset
tran 1p 5n
let width = -1
meas tran supply_level find v(vdd) at=1n
let half = supply_level / 2
meas tran width trig v(up) val=$&half rise=1 targ v(up) val=$&half fall=1
meas tran base_charge integ i(vctrl) from=0.5n to=1.5n
meas tran pulse_charge integ i(vctrl) from=1.5n to=4.5n
if width < 0
  echo "UP pulse not seen"
else
  let charge = (pulse_charge - 3 * base_charge) * 1e15
  let width_ps = width * 1e12
  let effective_ua = 1e3 * charge / width_ps
  echo "up_pulse_width_ps = $&width_ps"
  echo "charge_per_pulse_fc = $&charge"
  echo "pulse_current_ua = $&effective_ua"
end
alterparam pulse_up = 0

* HOLD LEAKAGE, PUMP DISABLED, UP AND DN LOW OR HIGH
set leak_list = ( )
alterparam enable = 0
foreach level 0.60 0.85 1.05
  foreach state 0 1
    alterparam level = $level
    alterparam up_on = $state
    alterparam dn_on = $state
    reset
    op
    let leak = i(vctrl) * 1e9
    set leak_list = ( $leak_list $&leak )
  end
end
let worst = 0
foreach value $leak_list
  if abs($value) > abs(worst)
    let worst = $value
  end
end
echo "hold_leak_na = $&worst"
alterparam enable = 1
alterparam up_on = 0
alterparam dn_on = 0

* SUPPLY CURRENT, ENABLED AND IDLE
alterparam level = 0.85
reset
op
let supply_ua = -i(vsupply) * 1e6
echo "supply_ua = $&supply_ua"
alterparam enable = 0
reset
op
let supply_na = -i(vsupply) * 1e9
echo "disabled_supply_na = $&supply_na"
.endc
.end
