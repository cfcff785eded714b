.subckt et_dll ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data_in0 data_in1 data_in2 data_in3 data_out0 data_out1 data_out2 data_out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd_line vdd_branch vdd_tap vdd_loop vdd_rep vdd_pump vdd_mon vdd_div vss

* SUPPLY RAILS
* Each block group has its own rail so that the line is kept apart from the
* buffers' switching current and each group's power can be read on its own.
* vdd_line: stages and bias; vdd_branch: line receiver and swallow gate;
* vdd_tap: tap buffers; vdd_loop: loop buffers and their dummy loads;
* vdd_rep: data replicas; vdd_pump: PFD, pump and filter preset;
* vdd_mon: phase monitor and harmonic samplers; vdd_div: divider and
* reference detector.

* TIMING CORE
xcore ref_in band0 band1 start bias_en ref_ok pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ up upb dn dnb open s3 s7
+ rep_in0 rep_in1 rep_in2 rep_in3 data_out0 data_out1 data_out2 data_out3 mon_start mon_delay
+ vdd_branch vdd_line vdd_tap vdd_loop vdd_rep vdd_pump vdd_mon vss et_core

* PUMP, FILTER AND BIAS
xpump up upb dn dnb pump_en ref_ok vctrl vdd_pump vss et_pump
xfilter vctrl preset vdd_pump vss et_filter
xbias vctrl bias_en pbias nbias vdd_line vss et_bias
cw_vctrl vctrl vss 5f

* MONITORS AND DIVIDER
* The monitor's delay copy is drawn at the end of the line, next to the
* monitor, so its two wires are short.
xmon up dn s3 s7 open mon_delay mon_start early inwin harmonic vdd_mon vss et_phasemon
cw_mon_start mon_start vss 2f
cw_mon_delay mon_delay vss 2f
xrefdet ref_in bias_en ref_ok vdd_div vss et_refdet
xdiv ref_in clk_logic vdd_div vss et_div8

* DATA REPLICAS
* Receiver and gate of each lane; their delay copies are drawn in et_line.
xrep0 data_in0 bias_en rep_in0 vdd_rep vss et_datarep
xrep1 data_in1 bias_en rep_in1 vdd_rep vss et_datarep
xrep2 data_in2 bias_en rep_in2 vdd_rep vss et_datarep
xrep3 data_in3 bias_en rep_in3 vdd_rep vss et_datarep
.ends et_dll
