datarep unit bench: standby current with data toggling, delay against the line path and pulse widths in every band
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_datarep.spice
.include ../../build/xschem/et_bias.spice
.include ../../build/xschem/et_saff.spice
.include ../../build/xschem/et_refbuf.spice
.include ../../build/xschem/et_swallow.spice
.include ../../build/xschem/et_stage.spice
.include ../../build/xschem/et_tapbuf.spice
.include ../../build/xschem/et_clkload.spice
.param vdd=1.8
.param vctrl=0.85

* SUPPLIES, THE REPLICA ON ITS OWN
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0
ven en 0 pwl 0 0 20n 0 20.1n {vdd}
vb0 b0 0 0
vb1 b1 0 0

* LINE BIAS AT VMID
vctrl vctrl 0 {vctrl}
xbias vctrl en pbias nbias vdd vss et_bias

* DATA THROUGH 50 OHM, A 1 (35% HIGH) THEN A 0 (65% HIGH), REPEATED
vdata src 0 pwl 0 0 0.1n {vdd} 0.7n {vdd} 0.8n 0 2n 0 2.1n {vdd} 3.3n {vdd} 3.4n 0 4n 0 r=0
rsrc src data_in 50
cw_in data_in 0 10f

* DUT INTO THE LANE FLOP
xdut data_in en b0 b1 pbias nbias data_out vdd_dut vss et_datarep
cw_out data_out 0 30f
vclk clks 0 pulse 0 {vdd} 0.3n 100p 100p 0.9n 2n
rclk clks lane_clk 50
xlane lane_clk data_out q qb vdd vss et_saff

* LINE PATH TO TAP 0 FOR COMPARISON, STARTED AT 10 NS
vref refs 0 pulse 0 {vdd} 0 100p 100p 0.9n 2n
rref refs ref_in 50
cw_ref ref_in 0 20f
vstart start 0 pwl 0 0 10n 0 10.1n {vdd}
xrefbuf ref_in en refl vdd vss et_refbuf
cw_refl refl 0 20f
xswallow refl start lb0 lin open run vdd vss et_swallow
cw_lin lin 0 4f
* PFD run input and its wire
xrun_n run_mid run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xrun_p run_mid run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
cw_run run 0 5f
xstage0 lin s0 b0 b1 pbias nbias vdd vss et_stage
xstage1 s0 s1 b0 b1 pbias nbias vdd vss et_stage
xstage2 s1 s2 b0 b1 pbias nbias vdd vss et_stage
cw_s0 s0 0 8f
cw_s1 s1 0 8f
cw_s2 s2 0 8f
xtap0 s0 tap0 vdd vss et_tapbuf
xtap1 s1 tap1 vdd vss et_tapbuf
xloop0 s0 lb0 vdd vss et_tapbuf
xloop1 s1 lb1 vdd vss et_tapbuf
xlane0 tap0 vss lq0 lq0b vdd vss et_saff
xlane1 tap1 vss lq1 lq1b vdd vss et_saff
cw_tap0 tap0 0 30f
cw_tap1 tap1 0 30f
* PFD input taken as a fourth flop clock
xlb0a lb0 vdd vss et_clkload
xlb0b lb0 vdd vss et_clkload
xlb0c lb0 vdd vss et_clkload
xlb0d lb0 vdd vss et_clkload
cw_lb0 lb0 0 10f
* PFD input taken as a fourth flop clock
xlb1a lb1 vdd vss et_clkload
xlb1b lb1 vdd vss et_clkload
xlb1c lb1 vdd vss et_clkload
xlb1d lb1 vdd vss et_clkload
cw_lb1 lb1 0 10f

.control
set num_threads=1
save v(data_in) v(data_out) v(ref_in) v(tap0) v(vdd) i(vdut)
let failures = 0
let band = 0
while band < 4
  if band = 0
    alter vb0 dc = 0
    alter vb1 dc = 0
  end
  if band = 1
    alter vb0 dc = $&vsup
    alter vb1 dc = 0
  end
  if band = 2
    alter vb0 dc = 0
    alter vb1 dc = $&vsup
  end
  if band = 3
    alter vb0 dc = $&vsup
    alter vb1 dc = $&vsup
  end
  tran 5p 50n
  meas tran vsup avg v(vdd) from=0 to=10n
  let half = vsup / 2
  let t_in1 = -1
  let t_out1 = -1
  let t_infall1 = -1
  let t_outfall1 = -1
  let t_in0 = -1
  let t_out0 = -1
  let t_infall0 = -1
  let t_outfall0 = -1
  let t_ref = -1
  let t_tap0 = -1
  meas tran i_standby avg i(vdut) from=5n to=20n
  meas tran i_active avg i(vdut) from=40n to=48n
  meas tran t_in1 when v(data_in)=$&half rise=1 td=40n
  meas tran t_out1 when v(data_out)=$&half rise=1 td=$&t_in1
  meas tran t_infall1 when v(data_in)=$&half fall=1 td=40n
  meas tran t_outfall1 when v(data_out)=$&half fall=1 td=$&t_infall1
  meas tran t_in0 when v(data_in)=$&half rise=2 td=40n
  meas tran t_out0 when v(data_out)=$&half rise=1 td=$&t_in0
  meas tran t_infall0 when v(data_in)=$&half fall=2 td=40n
  meas tran t_outfall0 when v(data_out)=$&half fall=1 td=$&t_infall0
  meas tran t_ref when v(ref_in)=$&half rise=1 td=40n
  meas tran t_tap0 when v(tap0)=$&half rise=1 td=$&t_ref
  if t_in1 < 0 | t_out1 < 0 | t_infall1 < 0 | t_outfall1 < 0 | t_in0 < 0 | t_out0 < 0 | t_infall0 < 0 | t_outfall0 < 0 | t_ref < 0 | t_tap0 < 0
    echo "measurement failed in band $&band"
    let failures = failures + 1
    let band = band + 1
    continue
  end
  let path_ps = (t_tap0 - t_ref) * 1e12
  let delay_ps = (t_out1 - t_in1) * 1e12
  let replica_error_ps = delay_ps - path_ps
  let delay_fall_ps = (t_outfall1 - t_infall1) * 1e12
  let width1_error_ps = ((t_outfall1 - t_out1) - (t_infall1 - t_in1)) * 1e12
  let width0_error_ps = ((t_outfall0 - t_out0) - (t_infall0 - t_in0)) * 1e12
  let power_uw = -i_active * vsup * 1e6
  echo "delay_ps_band$&band = $&delay_ps"
  echo "path_ps_band$&band = $&path_ps"
  echo "replica_error_ps_band$&band = $&replica_error_ps"
  echo "delay_fall_ps_band$&band = $&delay_fall_ps"
  echo "width1_error_ps_band$&band = $&width1_error_ps"
  echo "width0_error_ps_band$&band = $&width0_error_ps"
  echo "power_uw_band$&band = $&power_uw"
  if band = 0
    let standby_ua = -i_standby * 1e6
    echo "standby_ua = $&standby_ua"
  end
  let band = band + 1
end
echo "measure_failures = $&failures"
.endc
.end
