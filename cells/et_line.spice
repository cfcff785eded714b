.subckt et_line in b0 b1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
+ rep_in0 rep_in1 rep_in2 rep_in3 data_out0 data_out1 data_out2 data_out3 mon_in mon_out
+ vdd_line vdd_tap vdd_loop vdd_rep vdd_mon vss

* STAGES
* Stage 0 only shapes the input edge and stage 11 only loads stage 10, so
* stages 1 to 10 all see the same load. The drawn block carries its own
* wiring, so no estimated wire load stands here.
xstage0 in line0 b0 b1 pbias nbias vdd_line vss et_stage
xstage1 line0 line1 b0 b1 pbias nbias vdd_line vss et_stage
xstage2 line1 line2 b0 b1 pbias nbias vdd_line vss et_stage
xstage3 line2 line3 b0 b1 pbias nbias vdd_line vss et_stage
xstage4 line3 line4 b0 b1 pbias nbias vdd_line vss et_stage
xstage5 line4 line5 b0 b1 pbias nbias vdd_line vss et_stage
xstage6 line5 line6 b0 b1 pbias nbias vdd_line vss et_stage
xstage7 line6 line7 b0 b1 pbias nbias vdd_line vss et_stage
xstage8 line7 line8 b0 b1 pbias nbias vdd_line vss et_stage
xstage9 line8 line9 b0 b1 pbias nbias vdd_line vss et_stage
xstage10 line9 line10 b0 b1 pbias nbias vdd_line vss et_stage
xstage11 line10 line11 b0 b1 pbias nbias vdd_line vss et_stage

* TAP BUFFERS
xtap0 line0 tap0 vdd_tap vss et_tapbuf
xtap1 line1 tap1 vdd_tap vss et_tapbuf
xtap2 line2 tap2 vdd_tap vss et_tapbuf
xtap3 line3 tap3 vdd_tap vss et_tapbuf
xtap4 line4 tap4 vdd_tap vss et_tapbuf
xtap5 line5 tap5 vdd_tap vss et_tapbuf
xtap6 line6 tap6 vdd_tap vss et_tapbuf
xtap7 line7 tap7 vdd_tap vss et_tapbuf
xtap8 line8 tap8 vdd_tap vss et_tapbuf
xtap9 line9 tap9 vdd_tap vss et_tapbuf
xtap10 line10 tap10 vdd_tap vss et_tapbuf

* LOOP BUFFERS
xloop0 line0 lb0 vdd_loop vss et_tapbuf
xloop1 line1 lb1 vdd_loop vss et_tapbuf
xloop2 line2 lb2 vdd_loop vss et_tapbuf
xloop3 line3 lb3 vdd_loop vss et_tapbuf
xloop4 line4 lb4 vdd_loop vss et_tapbuf
xloop5 line5 lb5 vdd_loop vss et_tapbuf
xloop6 line6 lb6 vdd_loop vss et_tapbuf
xloop7 line7 lb7 vdd_loop vss et_tapbuf
xloop8 line8 lb8 vdd_loop vss et_tapbuf
xloop9 line9 lb9 vdd_loop vss et_tapbuf
xloop10 line10 lb10 vdd_loop vss et_tapbuf

* DATA REPLICA DELAY COPIES
* Each lane's gated data runs through a copy of stage 0 with its loads and
* tap buffer, on the line's own bias and band tracks.
xrep0 rep_in0 data_out0 rep_stage0 rep_lb0 rep_load0 b0 b1 pbias nbias vdd_rep vss et_repcopy
xrep1 rep_in1 data_out1 rep_stage1 rep_lb1 rep_load1 b0 b1 pbias nbias vdd_rep vss et_repcopy
xrep2 rep_in2 data_out2 rep_stage2 rep_lb2 rep_load2 b0 b1 pbias nbias vdd_rep vss et_repcopy
xrep3 rep_in3 data_out3 rep_stage3 rep_lb3 rep_load3 b0 b1 pbias nbias vdd_rep vss et_repcopy

* MONITOR DELAY COPY
xmoncopy mon_in mon_out mon_load b0 b1 pbias nbias vdd_mon vss et_moncopy
.ends et_line
