tapbuf unit bench: delay, edges, input load, power and delay spread under mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../build/xschem/et_tapbuf.spice
.include ../../build/xschem/et_saff.spice
.param vdd=1.8
.param period=2n
.param slope=200p
.temp 25
.option seed=7

* Each copy has its own 50 ohm feed and its tap load: one flop clock and
* 150 um of met2. The 200 ps ramp stands in for a starved stage output.
.subckt tap_copy src in out vdd vbuf vss
rsrc src in 50
xbuf in out vbuf vss et_tapbuf
cw_tap out vss 30f
xflop out vss q qb vdd vss et_saff
.ends

* SUPPLIES
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vflop vflop 0 {vdd}

* STAGE EDGE
vsrc src 0 pulse 0 {vdd} 0.5n {slope} {slope} {period/2-slope} {period}

* TWENTY SAMPLES
x0 src in0 out0 vflop vbuf 0 tap_copy
x1 src in1 out1 vflop vbuf 0 tap_copy
x2 src in2 out2 vflop vbuf 0 tap_copy
x3 src in3 out3 vflop vbuf 0 tap_copy
x4 src in4 out4 vflop vbuf 0 tap_copy
x5 src in5 out5 vflop vbuf 0 tap_copy
x6 src in6 out6 vflop vbuf 0 tap_copy
x7 src in7 out7 vflop vbuf 0 tap_copy
x8 src in8 out8 vflop vbuf 0 tap_copy
x9 src in9 out9 vflop vbuf 0 tap_copy
x10 src in10 out10 vflop vbuf 0 tap_copy
x11 src in11 out11 vflop vbuf 0 tap_copy
x12 src in12 out12 vflop vbuf 0 tap_copy
x13 src in13 out13 vflop vbuf 0 tap_copy
x14 src in14 out14 vflop vbuf 0 tap_copy
x15 src in15 out15 vflop vbuf 0 tap_copy
x16 src in16 out16 vflop vbuf 0 tap_copy
x17 src in17 out17 vflop vbuf 0 tap_copy
x18 src in18 out18 vflop vbuf 0 tap_copy
x19 src in19 out19 vflop vbuf 0 tap_copy

.control
set num_threads=1
tran 2p 8.5n
meas tran vs find v(vdd) at=1n
let half = vs / 2
let low = 0.2 * vs
let high = 0.8 * vs

* DELAY OF EVERY SAMPLE
let rise = vector(20)
let fall = vector(20)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran tr trig v(in$k) val=$&half rise=3 targ v(out$k) val=$&half rise=3
  meas tran tf trig v(in$k) val=$&half fall=3 targ v(out$k) val=$&half fall=3
  let rise[$k] = tr
  let fall[$k] = tf
end
let delay_rise_ps = mean(rise) * 1e12
let delay_fall_ps = mean(fall) * 1e12
let sigma_rise_ps = sqrt(mean((rise - mean(rise)) ^ 2)) * 1e12
let sigma_fall_ps = sqrt(mean((fall - mean(fall)) ^ 2)) * 1e12

* OUTPUT EDGES, 20 TO 80 PERCENT
meas tran t_rise trig v(out0) val=$&low rise=3 targ v(out0) val=$&high rise=3
meas tran t_fall trig v(out0) val=$&high fall=3 targ v(out0) val=$&low fall=3
let out_rise_ps = t_rise * 1e12
let out_fall_ps = t_fall * 1e12

* INPUT LOAD FROM THE CHARGE OF ONE RISING EDGE
let i_in = (v(src) - v(in0)) / 50
meas tran q_in integ i_in from=4.5n to=5.5n
let cin_ff = q_in / vs * 1e15

* POWER PER TAP AT 500 MHZ
meas tran i_buf avg i(vbuf) from=4.5n to=8.5n
meas tran i_flop avg i(vflop) from=4.5n to=8.5n
let buffer_uw = -i_buf * vs / 20 * 1e6
let flop_clock_uw = -i_flop * vs / 20 * 1e6

echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "sigma_rise_ps = $&sigma_rise_ps"
echo "sigma_fall_ps = $&sigma_fall_ps"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "cin_ff = $&cin_ff"
echo "buffer_uw = $&buffer_uw"
echo "flop_clock_uw = $&flop_clock_uw"
.endc
.end
