PFD unit bench: UP and DN against the ref-fb offset, reset pulse and hold inputs
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_pfd.spice
.include ../../build/xschem/et_pump.spice
.param vdd=1.8
.param period=2n offset=0 hold_run=1 hold_open=1 hold_ok=1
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
vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rref_source ref_source ref_drive 50
xref_driver ref_drive ref vdd 0 driver
vfb_source fb_source 0 pulse(0 {vdd} {1n+offset} 100p 100p {period/2-100p} {period})
rfb_source fb_source fb_drive 50
xfb_driver fb_drive fb vdd 0 driver

* Three flop clock inputs sit on each loop buffer beside the PFD. The PFD starts in any state,
* so widths are taken from the fourth cycle on.
cflops_ref ref 0 10f
cflops_fb fb 0 10f

* DEVICE AND PUMP LOAD
xpfd ref fb run open ok up upb dn dnb pfd_supply 0 et_pfd
vpfd_supply pfd_supply 0 {vdd}
xpump up upb dn dnb vdd vdd vctrl vdd 0 et_pump
vctrl vctrl 0 0.85

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Figures are kept in variables because each analysis opens a new plot.
set transfer_list = ( )
set failures = 0

* OFFSET SWEEP
foreach offset_ps -300 -200 -100 -50 -20 0 20 50 100 200 300
  alterparam offset = $offset_ps{}p
  if $offset_ps < 0
    let magnitude = -$offset_ps
    set label = m$&magnitude
  else
    set label = p$offset_ps
  end
  reset
  tran 2p 12n
  meas tran supply_level find v(vdd) at=1n
  let half = supply_level / 2
  let up_width = -1
  let dn_width = -1
  meas tran up_width trig v(up) val=$&half td=6.5n rise=1 targ v(up) val=$&half td=6.5n fall=1
  meas tran dn_width trig v(dn) val=$&half td=6.5n rise=1 targ v(dn) val=$&half td=6.5n fall=1
  if up_width < 0 | dn_width < 0
    echo "measurement failed at offset $offset_ps ps"
    set failures = 1
  else
    let up_ps = up_width * 1e12
    let dn_ps = dn_width * 1e12
    echo "up_width_ps_$label = $&up_ps"
    echo "dn_width_ps_$label = $&dn_ps"
    let transfer = up_ps - dn_ps - $offset_ps
    set transfer_list = ( $transfer_list $&transfer )
    if $offset_ps = 0
      let reset_width = (up_ps + dn_ps) / 2
      meas tran up_cross when v(up)=$&half td=6.5n rise=1
      meas tran upb_cross when v(upb)=$&half td=6.5n fall=1
      meas tran dn_cross when v(dn)=$&half td=6.5n rise=1
      meas tran dnb_cross when v(dnb)=$&half td=6.5n fall=1
      meas tran ref_cross when v(ref)=$&half td=6.5n rise=1
      let up_skew = (upb_cross - up_cross) * 1e12
      let dn_skew = (dnb_cross - dn_cross) * 1e12
      let up_dn_skew = (dn_cross - up_cross) * 1e12
      let latency = (up_cross - ref_cross) * 1e12
      echo "reset_width_ps = $&reset_width"
      echo "complement_skew_up_ps = $&up_skew"
      echo "complement_skew_dn_ps = $&dn_skew"
      echo "up_dn_skew_ps = $&up_dn_skew"
      echo "ref_to_up_ps = $&latency"
      meas tran pfd_current avg i(vpfd_supply) from=4n to=12n
      let pfd_power = -pfd_current * supply_level * 1e6
      echo "pfd_power_uw = $&pfd_power"
      wrdata pfd_offset_zero v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
    end
  end
end
* Worst departure of UP minus DN width from the offset, so a dead zone shows here.
let worst = 0
foreach value $transfer_list
  if abs($value) > abs(worst)
    let worst = $value
  end
end
echo "transfer_error_ps = $&worst"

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
  meas tran up_max max v(up) from=1n to=12n
  meas tran dn_max max v(dn) from=1n to=12n
  set held_list = ( $held_list $&up_max $&dn_max )
end
let worst = 0
foreach value $held_list
  if $value > worst
    let worst = $value
  end
end
echo "held_output_max_v = $&worst"
echo "failed_offsets = $failures"
.endc
.end
