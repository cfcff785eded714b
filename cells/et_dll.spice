.subckt et_dll ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data_in0 data_in1 data_in2 data_in3 data_out0 data_out1 data_out2 data_out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl vdd vss

* TIMING CORE
xcore ref_in band0 band1 start bias_en ref_ok pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ up upb dn dnb open s3 s7 vdd vss et_core

* PUMP, FILTER AND BIAS
xpump up upb dn dnb pump_en ref_ok vctrl vdd vss et_pump
xfilter vctrl preset vdd vss et_filter
xbias vctrl bias_en pbias nbias vdd vss et_bias
cw_vctrl vctrl vss 5f

* MONITORS AND DIVIDER
xmon up dn s3 s7 open pbias nbias early inwin harmonic vdd vss et_phasemon
xrefdet ref_in bias_en ref_ok vdd vss et_refdet
xdiv ref_in clk_logic vdd vss et_div8

* DATA REPLICAS
xrep0 data_in0 bias_en band0 band1 pbias nbias data_out0 vdd vss et_datarep
xrep1 data_in1 bias_en band0 band1 pbias nbias data_out1 vdd vss et_datarep
xrep2 data_in2 bias_en band0 band1 pbias nbias data_out2 vdd vss et_datarep
xrep3 data_in3 bias_en band0 band1 pbias nbias data_out3 vdd vss et_datarep
.ends et_dll
