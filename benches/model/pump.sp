model pump: pump currents, hold leakage and loop capacitance on vctrl, PFD clock to output and reset, PFD and pump offset
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* KIT INVERTER PAIR, AS AT THE PFD OUTPUTS AND LOOP BUFFERS
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends

vdd vdd 0 {vdd}

* PUMP ON VCTRL WITH FILTER AND BIAS
* UP and DN come from driver pairs behind 50 ohm; the source on vctrl holds
* the node, so its current is the pump's output.
vup_source up_source 0 0
vupb_source upb_source 0 {vdd}
vdn_source dn_source 0 0
vdnb_source dnb_source 0 {vdd}
rup up_source up_drive 50
rupb upb_source upb_drive 50
rdn dn_source dn_drive 50
rdnb dnb_source dnb_drive 50
xup_driver up_drive up vdd 0 driver
xupb_driver upb_drive upb vdd 0 driver
xdn_driver dn_drive dn vdd 0 driver
xdnb_driver dnb_drive dnb vdd 0 driver
ven en 0 {vdd}
vok ok 0 {vdd}
vpreset preset 0 0
vbias_en bias_en 0 {vdd}
xpump up upb dn dnb en ok vctrl vdd 0 et_pump
xfilter vctrl preset vdd 0 et_filter
xbias vctrl bias_en pbias nbias vdd 0 et_bias
vctrl vctrl 0 dc 0.85 ac 1

* PFD BETWEEN LOOP-BUFFER-LIKE DRIVERS, PUMP AND MONITOR AS ITS LOAD
* The monitor's gates on up and dn move the offset by about 20 ps at tt, so
* it loads the PFD as in et_dll, its samplers reading the pattern of lock.
vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p 900p 2n)
rref_source ref_source ref_drive 50
xref_driver ref_drive ref vdd 0 driver
vfb_source fb_source 0 pulse(0 {vdd} 1.2n 100p 100p 900p 2n)
rfb_source fb_source fb_drive 50
xfb_driver fb_drive fb vdd 0 driver
cflops_ref ref 0 10f
cflops_fb fb 0 10f
xpfd ref fb vdd vdd vdd pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 et_pfd
xpfd_load pfd_up pfd_upb pfd_dn pfd_dnb vdd vdd pfd_vctrl vdd 0 et_pump
vpfd_vctrl pfd_vctrl 0 0.85
xmonitor pfd_up pfd_dn 0 vdd vdd 0 any_n early inwin harmonic vdd 0 et_phasemon

.control
set num_threads=1
op
setplot const
let supply = op1.v(vdd)
let half = supply/2
destroy all

* PUMP CURRENTS
* Each op opens a plot of its own, so the UP current waits in a variable.
foreach vc $POINTS
  alter vctrl dc = $vc
  alter vup_source dc = $&const.supply
  alter vupb_source dc = 0
  op
  set up_value = "$&i(vctrl)"
  alter vup_source dc = 0
  alter vupb_source dc = $&const.supply
  alter vdn_source dc = $&const.supply
  alter vdnb_source dc = 0
  op
  let dn = -i(vctrl)
  echo "$vc $up_value $&dn" >> model_pump.txt
  alter vdn_source dc = 0
  alter vdnb_source dc = $&const.supply
  destroy all
end

* HOLD LEAKAGE, PUMP STEERED AWAY AND SOURCES OFF AS IN STANDBY
alter ven dc = 0
alter vok dc = 0
foreach vc $POINTS
  alter vctrl dc = $vc
  op
  let leak = i(vctrl)
  echo "$vc $&leak" >> model_leak.txt
  destroy all
end

* CAPACITANCE ON VCTRL AT 1 MHZ, PUMP HELD
alter vctrl dc = 0.85
ac lin 1 1e6 1e6
let cap = -imag(i(vctrl))/(2*pi*1e6)
echo "$&cap" > model_cap.txt
destroy all
alter ven dc = $&const.supply
alter vok dc = $&const.supply

* PFD: CLOCK TO OUTPUT AND RESET, EACH INPUT FIRST
* From the fourth cycle, so the PFD's power-up state is gone.
foreach delay 1.2n 0.8n
  alter vfb_source pulse = [ 0 $&const.supply $delay 100p 100p 900p 2n ]
  tran 5p 10n
  let t_ref = -1
  let t_fb = -1
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran t_ref when v(ref)=$&const.half rise=1 td=6.5n
  meas tran t_fb when v(fb)=$&const.half rise=1 td=6.5n
  meas tran up_rise when v(pfd_up)=$&const.half rise=1 td=6.5n
  meas tran up_fall when v(pfd_up)=$&const.half fall=1 td=6.5n
  meas tran dn_rise when v(pfd_dn)=$&const.half rise=1 td=6.5n
  meas tran dn_fall when v(pfd_dn)=$&const.half fall=1 td=6.5n
  let valid = (t_ref gt 0)*(t_fb gt 0)*(up_rise gt 0)*(up_fall gt up_rise)*(dn_rise gt 0)*(dn_fall gt dn_rise)
  if valid = 1
    if t_ref < t_fb
      let c2o_first = up_rise - t_ref
      let c2o = dn_rise - t_fb
      let reset_delay = dn_fall - dn_rise
    else
      let c2o_first = dn_rise - t_fb
      let c2o = up_rise - t_ref
      let reset_delay = up_fall - up_rise
    end
    echo "$&c2o_first $&c2o $&reset_delay" >> model_pfd.txt
  else
    echo "-1 -1 -1" >> model_pfd.txt
  end
  destroy all
end

* PFD AND PUMP OFFSET
* Net charge into the held vctrl over the fourth cycle against the lag of FB
* behind REF at the PFD inputs. The loop settles where the charge crosses zero.
* A failed measure leaves the row's last field at 0, and the bench stops on it.
foreach vc $OFFSET_POINTS
  alter vctrl dc = $vc
  alter vpfd_vctrl dc = $vc
  foreach lag -40e-12 0 40e-12
    let fb_delay = 1e-9 + $lag
    alter vfb_source pulse = [ 0 $&const.supply $&fb_delay 100p 100p 900p 2n ]
    tran 5p 8.5n
    let t_ref = -1
    let t_fb = -1
    let charge = 1
    meas tran t_ref when v(ref)=$&const.half rise=1 td=6.5n
    meas tran t_fb when v(fb)=$&const.half rise=1 td=6.5n
    meas tran charge integ i(vpfd_vctrl) from=6.5n to=8.5n
    let valid = (t_ref gt 0)*(t_fb gt 0)*(abs(charge) lt 1e-9)
    let edge_lag = t_fb - t_ref
    echo "$vc $&edge_lag $&charge $&valid" >> model_offset.txt
    destroy all
  end
end
quit
.endc
.end
