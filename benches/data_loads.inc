* DATA OUTPUTS: LANE 0 INTO THE TAP-5 FLOP, THE OTHERS INTO IDLE FLOPS
xdata1 0 out1 r1 r1b vdd_lane 0 et_saff
xdata2 0 out2 r2 r2b vdd_lane 0 et_saff
xdata3 0 out3 r3 r3b vdd_lane 0 et_saff
cw_out0 lane_d 0 30f
cw_out1 out1 0 30f
cw_out2 out2 0 30f
cw_out3 out3 0 30f
