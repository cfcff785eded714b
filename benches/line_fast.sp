etalon-taps drawn line: fastest band at the top of the control window, every tap and loop buffer loaded

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
vctrl vctrl 0 1.05
vband0 b0 0 0
vband1 b1 0 0
ven en 0 {vdd}

* REFERENCE, 500 MHZ BEHIND 50 OHM, THROUGH THE LINE RECEIVER
* The swallow gate is left out, since its synchroniser would only add idle
* periods; stage 0 shapes the edge that stage 1 sees.
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 900p 2n)
rclk clk_source ref_in 50
xrefbuf ref_in en in vdd vss et_refbuf
cw_in in vss 24f

* BIAS AND THE DRAWN LINE
* The replica and monitor copies are held low; they load only the bias.
xbias vctrl en pbias nbias vdd vss et_bias
xline in b0 b1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
+ vss vss vss vss rep0 rep1 rep2 rep3 vss mon
+ vdd vdd vdd vdd vdd vss et_line

* TAP LOADS
.include $ROOT/benches/tap_loads.inc
vlane_d lane_d 0 0

* LOOP BUFFER LOADS: PFD, RELEASE FLOP AND SAMPLER CLOCKS
xlbload0a lb0 vdd vss et_clkload
xlbload0b lb0 vdd vss et_clkload
xlbload0c lb0 vdd vss et_clkload
xlbload1a lb1 vdd vss et_clkload
xlbload1b lb1 vdd vss et_clkload
xlbload1c lb1 vdd vss et_clkload
xlbload2a lb2 vdd vss et_clkload
xlbload2b lb2 vdd vss et_clkload
xlbload2c lb2 vdd vss et_clkload
xlbload3a lb3 vdd vss et_clkload
xlbload3b lb3 vdd vss et_clkload
xlbload3c lb3 vdd vss et_clkload
xlbload4a lb4 vdd vss et_clkload
xlbload4b lb4 vdd vss et_clkload
xlbload4c lb4 vdd vss et_clkload
xlbload5a lb5 vdd vss et_clkload
xlbload5b lb5 vdd vss et_clkload
xlbload5c lb5 vdd vss et_clkload
xlbload6a lb6 vdd vss et_clkload
xlbload6b lb6 vdd vss et_clkload
xlbload6c lb6 vdd vss et_clkload
xlbload7a lb7 vdd vss et_clkload
xlbload7b lb7 vdd vss et_clkload
xlbload7c lb7 vdd vss et_clkload
xlbload8a lb8 vdd vss et_clkload
xlbload8b lb8 vdd vss et_clkload
xlbload8c lb8 vdd vss et_clkload
xlbload9a lb9 vdd vss et_clkload
xlbload9b lb9 vdd vss et_clkload
xlbload9c lb9 vdd vss et_clkload
xlbload10a lb10 vdd vss et_clkload
xlbload10b lb10 vdd vss et_clkload
xlbload10c lb10 vdd vss et_clkload
cw_lb0 lb0 vss 5f
cw_lb1 lb1 vss 5f
cw_lb2 lb2 vss 5f
cw_lb3 lb3 vss 5f
cw_lb4 lb4 vss 5f
cw_lb5 lb5 vss 5f
cw_lb6 lb6 vss 5f
cw_lb7 lb7 vss 5f
cw_lb8 lb8 vss 5f
cw_lb9 lb9 vss 5f
cw_lb10 lb10 vss 5f

.control
set num_threads=1
op
let half = v(vdd)/2
setplot const
let half = op1.half
tran 40p 10n

* Tap 0's third rising edge, then the first rising edge of each next tap
* after the one before, so every tap is timed on the same edge.
meas tran r0 when v(tap0)=$&const.half rise=3
meas tran r1 when v(tap1)=$&const.half rise=1 td=$&r0
meas tran r2 when v(tap2)=$&const.half rise=1 td=$&r1
meas tran r3 when v(tap3)=$&const.half rise=1 td=$&r2
meas tran r4 when v(tap4)=$&const.half rise=1 td=$&r3
meas tran r5 when v(tap5)=$&const.half rise=1 td=$&r4
meas tran r6 when v(tap6)=$&const.half rise=1 td=$&r5
meas tran r7 when v(tap7)=$&const.half rise=1 td=$&r6
meas tran r8 when v(tap8)=$&const.half rise=1 td=$&r7
meas tran r9 when v(tap9)=$&const.half rise=1 td=$&r8
meas tran r10 when v(tap10)=$&const.half rise=1 td=$&r9
let delay = (r10 - r0)*1e9
echo "delay_min_ns = $&delay"
quit
.endc

.end
