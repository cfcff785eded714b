refdet unit bench: standby current, timeout after the reference stops low and high, 400 to 600 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_refdet.spice
.param vdd=1.8
.param period=2n
.csparam period={period}

* Stop low in a low phase near 100 ns, resume near 180 ns, stop high in a high phase near 240 ns.
.param t_stop_low={floor(100n/period)*period + 0.75*period}
.param t_resume={floor(180n/period)*period + 0.75*period}
.param t_stop_high={floor(240n/period)*period + 0.3*period}
.csparam t_stop_low={t_stop_low}
.csparam t_resume={t_resume}
.csparam t_stop_high={t_stop_high}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl 0 0 30n 0 30.1n {vdd}

* REFERENCE THROUGH 50 OHM
vraw raw 0 pulse 0 {vdd} 0 100p 100p {period/2-100p} {period}
bsrc src 0 v = (time < t_stop_low || (time >= t_resume && time < t_stop_high)) ? v(raw) : (time >= t_stop_high ? {vdd} : 0)
rsrc src ref_in 50
cw_ref ref_in 0 20f

* DUT AND LOGIC INPUT LOAD
xdut ref_in en ok vdd vss et_refdet
cw_ok ok 0 10f

.control
set num_threads=1
let freqs = vector(3)
let freqs[0] = 400
let freqs[1] = 500
let freqs[2] = 600
let k = 0
while k < 3
  let per = 1e-3 / freqs[k] * 1e-3
  alterparam period = $&per
  reset
  tran 5p 320n
  meas tran vsup avg v(vdd) from=0 to=20n
  let half = vsup / 2
  meas tran i_standby avg i(vdd) from=5n to=30n
  meas tran i_active avg i(vdd) from=60n to=100n
  meas tran t_en when v(en)=$&half rise=1
  meas tran t_ok_up when v(ok)=$&half rise=1
  meas tran ok_min min v(ok) from=40n to=$&t_stop_low
  let t_last = t_stop_low - 0.75 * period
  meas tran t_fall_low when v(ok)=$&half fall=1 td=$&t_stop_low
  let t_first = t_resume + 0.25 * period
  meas tran t_back when v(ok)=$&half rise=1 td=$&t_resume
  let t_from = t_back + 5n
  meas tran ok_min2 min v(ok) from=$&t_from to=$&t_stop_high
  let t_last2 = t_stop_high - 0.3 * period
  meas tran t_fall_high when v(ok)=$&half fall=1 td=$&t_stop_high
  let f = freqs[k]
  let timeout_low_ns = (t_fall_low - t_last) * 1e9
  let timeout_high_ns = (t_fall_high - t_last2) * 1e9
  let return_ns = (t_back - t_first) * 1e9
  let wake_ns = (t_ok_up - t_en) * 1e9
  let ok_min_v = min(ok_min, ok_min2)
  let standby_ua = -i_standby * 1e6
  let active_ua = -i_active * 1e6
  echo "timeout_low_ns_$&f = $&timeout_low_ns"
  echo "timeout_high_ns_$&f = $&timeout_high_ns"
  echo "return_ns_$&f = $&return_ns"
  echo "wake_ns_$&f = $&wake_ns"
  echo "ok_min_v_$&f = $&ok_min_v"
  echo "standby_ua_$&f = $&standby_ua"
  echo "active_ua_$&f = $&active_ua"
  let k = k + 1
end
.endc
.end
