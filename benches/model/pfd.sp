model pfd: PFD clock to output and reset, PFD and pump offset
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

* PFD BETWEEN LOOP-BUFFER-LIKE DRIVERS, PUMP AND MONITOR AS ITS LOAD
* The monitor's gates on up and dn move the offset by about 20 ps at tt, so
* it loads the PFD as in et_dll, its samplers reading the pattern of lock.
vref_source ref_source 0 pulse(0 {vdd} 1n 100p 100p 900p 2n)
rref_source ref_source ref_drive 50
xref_driver ref_drive ref vdd 0 driver
vfb_source fb_source 0 pwl(0 0 1 0)
rfb_source fb_source fb_drive 50
xfb_driver fb_drive fb vdd 0 driver
cflops_ref ref 0 10f
cflops_fb fb 0 10f
* run holds the PFD in reset until 0.6 ns, before the first edge at either
* input, as the release flop holds it in the top. Its latches then start
* from reset and not from the state that the operating point gives them,
* which at equal rates would last through the whole run.
vrun run 0 pwl(0 0 0.5n 0 0.6n {vdd})
xpfd ref fb run vdd vdd pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 et_pfd
xpfd_load pfd_up pfd_upb pfd_dn pfd_dnb vdd vdd pfd_vctrl vdd 0 et_pump
vpfd_vctrl pfd_vctrl 0 0.85
xmonitor pfd_up pfd_dn 0 vdd vdd 0 any_n early inwin harmonic vdd 0 et_phasemon

.control
set num_threads=1
op
set supply_value = "$&v(vdd)"
setplot const
let supply = $supply_value
let half = supply/2
destroy all

* FB EDGES
* FB follows the 500 MHz REF pulse, edge k lags[k] after REF edge k. The
* lag may change from cycle to cycle, since the PFD resets after every pair.
let fb_points = vector(8 * 8) * 0
let k = 0
while k < 8
  let fb_points[8 * k + 3] = const.supply
  let fb_points[8 * k + 5] = const.supply
  let k = k + 1
end

* PFD: CLOCK TO OUTPUT AND RESET, EACH INPUT FIRST
* FB 200 ps after REF for four cycles, then 200 ps before it. Each order is
* timed on its last cycle, the fourth and the fifth, so the PFD's power-up
* state is gone.
let lags = vector(8) * 0 + 200e-12
let lags[4] = -200e-12
let k = 0
while k < 8
  let edge = 1e-9 + 2e-9 * k + lags[k]
  let fb_points[8 * k] = edge
  let fb_points[8 * k + 2] = edge + 100e-12
  let fb_points[8 * k + 4] = edge + 1000e-12
  let fb_points[8 * k + 6] = edge + 1100e-12
  let k = k + 1
end
alter @vfb_source[pwl] = fb_points
tran 5p 10n
foreach from 6.5n 8.5n
  let t_ref = -1
  let t_fb = -1
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran t_ref when v(ref)=$&const.half rise=1 td=$from
  meas tran t_fb when v(fb)=$&const.half rise=1 td=$from
  meas tran up_rise when v(pfd_up)=$&const.half rise=1 td=$from
  meas tran up_fall when v(pfd_up)=$&const.half fall=1 td=$from
  meas tran dn_rise when v(pfd_dn)=$&const.half rise=1 td=$from
  meas tran dn_fall when v(pfd_dn)=$&const.half fall=1 td=$from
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
end
destroy all

* PFD AND PUMP OFFSET
* Net charge into the held vctrl over one cycle against the lag of FB
* behind REF at the PFD inputs. The loop settles where the charge crosses
* zero. The first lag runs for four cycles and the other two for two each,
* and each is read on its last cycle, since the pump's nodes carry a little
* of one cycle's charge into the next. A failed measure leaves the row's last
* field at 0, and the bench stops on it.
let lags = vector(8) * 0 - 40e-12
let lags[4] = 0
let lags[5] = 0
let lags[6] = 40e-12
let lags[7] = 40e-12
let k = 0
while k < 8
  let edge = 1e-9 + 2e-9 * k + lags[k]
  let fb_points[8 * k] = edge
  let fb_points[8 * k + 2] = edge + 100e-12
  let fb_points[8 * k + 4] = edge + 1000e-12
  let fb_points[8 * k + 6] = edge + 1100e-12
  let k = k + 1
end
alter @vfb_source[pwl] = fb_points
foreach vc $OFFSET_POINTS
  alter vpfd_vctrl dc = $vc
  tran 5p 16.5n
  foreach from 6.5e-9 10.5e-9 14.5e-9
    let to = $from + 2e-9
    let t_ref = -1
    let t_fb = -1
    let charge = 1
    meas tran t_ref when v(ref)=$&const.half rise=1 td=$from
    meas tran t_fb when v(fb)=$&const.half rise=1 td=$from
    meas tran charge integ i(vpfd_vctrl) from=$from to=$&to
    let valid = (t_ref gt 0)*(t_fb gt 0)*(abs(charge) lt 1e-9)
    let edge_lag = t_fb - t_ref
    echo "$vc $&edge_lag $&charge $&valid" >> model_offset.txt
  end
  destroy all
end
.endc
.end
