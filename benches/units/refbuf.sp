refbuf unit bench: delay, duty, active power and standby current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_refbuf.spice
.include ../../build/xschem/et_refdet.spice
.include ../../build/xschem/et_div8.spice
.include ../../build/xschem/et_swallow.spice
.param vdd=1.8
.param period=2n

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0
ven en 0 pwl 0 0 20n 0 20.1n {vdd}

* REFERENCE THROUGH 50 OHM, WITH THE OTHER RECEIVERS ON REF_IN
vref src 0 pulse 0 {vdd} 0.5n 100p 100p {period/2-100p} {period}
rsrc src ref_in 50
cw_ref ref_in 0 20f
xrefdet ref_in en ref_ok vdd vss et_refdet
xdiv8 ref_in clk_logic vdd vss et_div8
cw_logic clk_logic 0 20f

* DUT INTO THE SWALLOW GATE, HELD CLOSED
xdut ref_in en out vdd_dut vss et_refbuf
cw_out out 0 10f
vstart start 0 0
* The gate stays closed and the line stopped, so the release flop's clock (the PFD ref net) rests low.
xswallow out start vss line_in open run vdd vss et_swallow
cw_line line_in 0 10f
cw_run run 0 5f

.control
set num_threads=1
tran 2p 60n
meas tran vsup avg v(vdd) from=0 to=20n
let half = vsup / 2
let t_in = -1
let t_out = -1
let t_infall = -1
let t_outfall = -1
let t_outnext = -1
meas tran i_standby avg i(vdut) from=4n to=20n
meas tran i_active avg i(vdut) from=40n to=60n
meas tran t_in when v(ref_in)=$&half rise=1 td=50n
meas tran t_out when v(out)=$&half rise=1 td=50n
meas tran t_infall when v(ref_in)=$&half fall=1 td=50n
meas tran t_outfall when v(out)=$&half fall=1 td=50n
meas tran t_outnext when v(out)=$&half rise=2 td=50n
if t_in < 0 | t_out < 0 | t_infall < 0 | t_outfall < 0 | t_outnext < 0
  echo "measurement failed"
  echo "measure_failures = 1"
  quit
end
echo "measure_failures = 0"
let delay_rise_ps = (t_out - t_in) * 1e12
let delay_fall_ps = (t_outfall - t_infall) * 1e12
let duty_pct = 100 * (t_outfall - t_out) / (t_outnext - t_out)
let standby_ua = -i_standby * 1e6
let power_uw = -i_active * vsup * 1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "standby_ua = $&standby_ua"
echo "power_uw = $&power_uw"
.endc
.end
