Preset unit bench: vctrl preset from either rail, the preset value, the release step and the hold leakage on vctrl
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_filter.spice
.include ../../build/xschem/et_pump.spice
.include ../../build/xschem/et_bias.spice
.param vdd=1.8
.option method=trap
.temp 25

* SUPPLY AND CONTROLS, AS IN PRESET
* pump_en low, ref_ok and bias_en high, the PFD held in reset.
vsupply vdd 0 {vdd}
ven en 0 0
vok ok 0 {vdd}
vbias_en bias_en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* PRESET DRIVE
* An inverter pair behind 50 ohm, as at the sequencer's output. preset rises
* at 10 ns and falls at 800 ns.
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends
vpreset_source preset_source 0 pwl(0 0 10n 0 10.1n {vdd} 800n {vdd} 800.1n 0)
rpreset preset_source preset_drive 50
xpreset_driver preset_drive preset vdd 0 driver

* PRESET FROM EITHER RAIL
* One vctrl starts at 0 V and one at the supply, each loaded by a pump and a bias.
xfilter_low vctrl_low preset vdd 0 et_filter
xpump_low up upb dn dnb en ok vctrl_low vdd 0 et_pump
xbias_low vctrl_low bias_en pbias_low nbias_low vdd 0 et_bias
xfilter_high vctrl_high preset vdd 0 et_filter
xpump_high up upb dn dnb en ok vctrl_high vdd 0 et_pump
xbias_high vctrl_high bias_en pbias_high nbias_high vdd 0 et_bias
.ic v(vctrl_low)=0 v(vctrl_high)={vdd}

* HELD COPY
* A source holds vctrl. The sense source carries the filter's own share of the
* current, and the filter has a supply of its own.
vhold hold 0 0.85
vsense hold hold_filter 0
vfilter_supply vdd_filter 0 {vdd}
vpreset_hold preset_hold 0 0
xfilter_hold hold_filter preset_hold vdd_filter 0 et_filter
xpump_hold up upb dn dnb 0 0 hold vdd 0 et_pump
xbias_hold hold 0 pbias_hold nbias_hold vdd 0 et_bias

.control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)
destroy all

* HOLD LEAKAGE, PRESET LOW
* Pump and bias off as in standby. A positive current charges vctrl.
foreach level 0.60 0.85 1.05
  alter vhold dc = $level
  op
  let filter_na = -i(vsense) * 1e9
  let total_na = i(vhold) * 1e9
  let millivolts = $level * 1000
  set point = $&millivolts
  echo "filter_leak_na_at_$point = $&filter_na"
  echo "hold_leak_na_at_$point = $&total_na"
  destroy all
end

* FILTER SUPPLY CURRENT
alter vhold dc = 0.85
op
let standby_na = -i(vfilter_supply) * 1e9
echo "filter_supply_na_preset_low = $&standby_na"
destroy all
alter vpreset_hold dc = $&const.supply
op
let preset_ua = -i(vfilter_supply) * 1e6
echo "filter_supply_ua_preset_high = $&preset_ua"
destroy all

* SETTLING AND RELEASE
* The preset value is vctrl 10 ns before preset falls, and a start settles
* when vctrl stays within 10 mV of it. A start still moving by more than 2 mV
* over the 200 ns before that point has not settled.
tran 0.05n 1u 0 0.05n
let preset_rise = -1
let half = const.supply / 2
meas tran preset_rise when v(preset)=$&half rise=1
let index = vector(length(time))
let held = maximum(index * (time le 790n))
let last = length(time) - 1
let tail = (time gt 590n) * (time le 790n)
set settle_list = ( )
foreach node vctrl_low vctrl_high
  let final = v($node)[held]
  let drift = maximum(tail * abs(v($node) - final))
  let outside = time * (time le 790n) * (abs(v($node) - final) gt 0.01)
  let settle_ns = (maximum(outside) - preset_rise) * 1e9
  if preset_rise < 0
    let settle_ns = -1
  end
  if drift > 2e-3
    let settle_ns = -1
  end
  let step_mv = (v($node)[last] - final) * 1e3
  echo "settle_ns_from_$node = $&settle_ns"
  echo "preset_v_from_$node = $&final"
  echo "release_step_mv_from_$node = $&step_mv"
  set settle_list = ( $settle_list $&settle_ns )
end
let vmid = v(vctrl_low)[held]
echo "vmid_v = $&vmid"

* WORSE RAIL
let worst = 0
foreach value $settle_list
  if $value < 0
    let worst = -1
  end
  if worst >= 0
    if $value > worst
      let worst = $value
    end
  end
end
if worst < 0
  echo "preset did not settle"
end
echo "preset_settle_ns = $&worst"
.endc
.end
