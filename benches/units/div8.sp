div8 unit bench: division ratio from power-up and from forced states, 400 to 600 MHz, current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_div8.spice
.param vdd=1.8
.param period=2n
.param ramp=40n
.param state=0
.csparam period={period}

* SUPPLY RAMP FROM ZERO
vdd vdd 0 pwl 0 0 {ramp} {vdd}
vss vss 0 0

* REFERENCE THROUGH 50 OHM
vref src 0 pulse 0 {vdd} 0 100p 100p {period/2-100p} {period}
rsrc src ref_in 50
cw_ref ref_in 0 20f

* DUT AND LOGIC CLOCK INPUT
xdut ref_in clk_logic vdd vss et_div8
cw_logic clk_logic 0 20f

* START STATE
* Bit i of state starts dynamic node i high, so one run covers one of the 512 states.
.func bit(i) {vdd * (floor(state / 2**i) - 2 * floor(state / 2**(i + 1)))}
.ic v(xdut.a1)={bit(0)} v(xdut.b1)={bit(1)} v(xdut.q1)={bit(2)}
.ic v(xdut.a2)={bit(3)} v(xdut.b2)={bit(4)} v(xdut.q2)={bit(5)}
.ic v(xdut.a3)={bit(6)} v(xdut.b3)={bit(7)} v(xdut.q3)={bit(8)}

.control
set num_threads=1

* POWER-UP AT EACH FREQUENCY
let freqs = vector(3)
let freqs[0] = 400
let freqs[1] = 500
let freqs[2] = 600
let k = 0
while k < 3
  let per = 1e-3 / freqs[k] * 1e-3
  alterparam period = $&per
  reset
  tran 5p 200n
  meas tran vsup avg v(vdd) from=150n to=200n
  let half = vsup / 2
  meas tran t_first when v(clk_logic)=$&half rise=1 td=100n
  meas tran t_last when v(clk_logic)=$&half rise=5 td=100n
  meas tran t_fall when v(clk_logic)=$&half fall=1 td=$&t_first
  meas tran i_run avg i(vdd) from=$&t_first to=$&t_last
  let f = freqs[k]
  let ratio = (t_last - t_first) / (4 * period)
  let duty_pct = 100 * (t_fall - t_first) / (8 * period)
  let current_ua = -i_run * 1e6
  echo "ratio_$&f = $&ratio"
  echo "duty_pct_$&f = $&duty_pct"
  echo "current_ua_$&f = $&current_ua"
  let k = k + 1
end

* FORCED START STATES AT 500 MHZ
alterparam period = 2n
alterparam ramp = 10p
foreach st 0 511 341 170 73 438 292 219
  alterparam state = $st
  reset
  tran 5p 100n uic
  meas tran t_first when v(clk_logic)=0.9 rise=1 td=40n
  meas tran t_last when v(clk_logic)=0.9 rise=3 td=40n
  let ratio = (t_last - t_first) / (2 * 2n)
  echo "ratio_state_$st = $&ratio"
end
.endc
.end
