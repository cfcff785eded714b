model preset: vctrl from either rail to the preset level, with the pump and bias on vctrl as in PRESET
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* KIT INVERTER PAIR, AS AT THE SEQUENCER'S OUTPUT
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends

vdd vdd 0 {vdd}

* CONTROLS AS IN PRESET
* pump_en low, ref_ok and bias_en high, the PFD held in reset.
ven en 0 0
vok ok 0 {vdd}
vbias_en bias_en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* PRESET, RISING AT 10 NS BEHIND 50 OHM
vpreset_source preset_source 0 pwl(0 0 10n 0 10.1n {vdd})
rpreset preset_source preset_drive 50
xpreset_driver preset_drive preset vdd 0 driver

* FILTER, PUMP AND BIAS, ONE VCTRL FROM EACH RAIL
xfilter_low vctrl_low preset vdd 0 et_filter
xpump_low up upb dn dnb en ok vctrl_low vdd 0 et_pump
xbias_low vctrl_low bias_en pbias_low nbias_low vdd 0 et_bias
xfilter_high vctrl_high preset vdd 0 et_filter
xpump_high up upb dn dnb en ok vctrl_high vdd 0 et_pump
xbias_high vctrl_high bias_en pbias_high nbias_high vdd 0 et_bias
.ic v(vctrl_low)=0 v(vctrl_high)={vdd}

.control
set num_threads=1

* SETTLING FROM EACH RAIL
* The final value is vctrl at the end of the run, and a start settles when
* vctrl stays within 10 mV of it, the crossing taken between the last step
* outside and the next. A start still moving by more than 2 mV over the
* last 200 ns has not settled and writes -1.
tran 0.2n 1u 0 0.2n
let preset_rise = -1
let half = v(vdd)[0] / 2
meas tran preset_rise when v(preset)=$&half rise=1
let last = length(time) - 1
let tail = time gt (time[last] - 200n)
let index = vector(length(time))
foreach node vctrl_low vctrl_high
  let start = v($node)[0]
  let final = v($node)[last]
  let drift = maximum(tail * abs(v($node) - final))
  let error = abs(v($node) - final)
  let out = maximum(index * (error gt 0.01))
  let settle = -1
  if (preset_rise > 0) and (drift <= 2e-3) and (out < last)
    let error_out = error[out]
    let error_in = error[out + 1]
    let time_out = time[out]
    let time_in = time[out + 1]
    let crossing = time_out + (time_in - time_out) * (error_out - 0.01) / (error_out - error_in)
    let settle = crossing - preset_rise
  end
  echo "$&start $&settle $&final" >> model_preset.txt
end
quit
.endc
.end
