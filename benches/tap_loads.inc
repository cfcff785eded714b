* LANE CLOCKS ON THE TAPS, EACH WITH 150 UM OF MET2, ON THEIR OWN SUPPLY
* Tap 5 clocks a whole lane flop, which samples the data replica's output.
* The other taps clock et_clkload, the flop's clock-input devices with the
* same gates, since a flop whose data is held low only loads its clock: its
* sense nodes float at DC and made every operating point take gmin stepping,
* and its 21 devices cost a third of the load time (doc/failures.md).
vdd_lane vdd_lane 0 {vdd}
xlane0 tap0 vdd_lane 0 et_clkload
xlane1 tap1 vdd_lane 0 et_clkload
xlane2 tap2 vdd_lane 0 et_clkload
xlane3 tap3 vdd_lane 0 et_clkload
xlane4 tap4 vdd_lane 0 et_clkload
xlane5 tap5 lane_d q5 q5b vdd_lane 0 et_saff
xlane6 tap6 vdd_lane 0 et_clkload
xlane7 tap7 vdd_lane 0 et_clkload
xlane8 tap8 vdd_lane 0 et_clkload
xlane9 tap9 vdd_lane 0 et_clkload
xlane10 tap10 vdd_lane 0 et_clkload
cw_tap0 tap0 0 30f
cw_tap1 tap1 0 30f
cw_tap2 tap2 0 30f
cw_tap3 tap3 0 30f
cw_tap4 tap4 0 30f
cw_tap5 tap5 0 30f
cw_tap6 tap6 0 30f
cw_tap7 tap7 0 30f
cw_tap8 tap8 0 30f
cw_tap9 tap9 0 30f
cw_tap10 tap10 0 30f
