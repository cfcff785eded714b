model pump: pump currents, hold leakage and loop capacitance on vctrl, then the PFD deck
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

* PFD RUNS
* The PFD's runs load a circuit of their own, without the pump, filter and
* bias above, which stand still there and would cost a third of the time.
source pfd.sp
quit
.endc
.end
