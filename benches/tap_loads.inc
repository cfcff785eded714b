* LANE FLOPS ON THE TAPS, EACH WITH 150 UM OF MET2, ON THEIR OWN SUPPLY
vdd_lane vdd_lane 0 {vdd}
xlane0 tap0 0 q0 q0b vdd_lane 0 et_saff
xlane1 tap1 0 q1 q1b vdd_lane 0 et_saff
xlane2 tap2 0 q2 q2b vdd_lane 0 et_saff
xlane3 tap3 0 q3 q3b vdd_lane 0 et_saff
xlane4 tap4 0 q4 q4b vdd_lane 0 et_saff
xlane5 tap5 lane_d q5 q5b vdd_lane 0 et_saff
xlane6 tap6 0 q6 q6b vdd_lane 0 et_saff
xlane7 tap7 0 q7 q7b vdd_lane 0 et_saff
xlane8 tap8 0 q8 q8b vdd_lane 0 et_saff
xlane9 tap9 0 q9 q9b vdd_lane 0 et_saff
xlane10 tap10 0 q10 q10b vdd_lane 0 et_saff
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
