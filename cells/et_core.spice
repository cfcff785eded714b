.subckt et_core ref_in band0 band1 start bias_en ref_ok pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ up upb dn dnb open s3 s7
+ rep_in0 rep_in1 rep_in2 rep_in3 data_out0 data_out1 data_out2 data_out3 mon_in mon_out
+ vdd_branch vdd_line vdd_tap vdd_loop vdd_rep vdd_pfd vdd_mon vss

* LINE BRANCH AND SWALLOW START
xrefbuf ref_in bias_en refl vdd_branch vss et_refbuf
cw_refl refl vss 20f
xswallow refl start lb0 lin open run vdd_branch vss et_swallow
cw_lin lin vss 4f

* LINE, WITH THE REPLICA AND MONITOR DELAY COPIES
xline lin band0 band1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
+ rep_in0 rep_in1 rep_in2 rep_in3 data_out0 data_out1 data_out2 data_out3 mon_in mon_out
+ vdd_line vdd_tap vdd_loop vdd_rep vdd_mon vss et_line

* REFERENCE SIDE: PFD AND HARMONIC SAMPLERS ON LB0
* The swallow's release flop is clocked from the PFD's own ref net (lb0), so
* the first line edge reaches the PFD while it is still in reset and is swallowed.
xsample3 lb0 lb3 s3 s3b vdd_mon vss et_saff
xsample7 lb0 lb7 s7 s7b vdd_mon vss et_saff
xpfd lb0 lb10 run open ref_ok up upb dn dnb vdd_pfd vss et_pfd
cw_lb0 lb0 vss 10f

* FEEDBACK SIDE: SAME LOAD ON LB10, CLOCK-INPUT REPLICAS OF THE FLOPS
xdummy10a lb10 vdd_loop vss et_clkload
xdummy10b lb10 vdd_loop vss et_clkload
cw_lb10 lb10 vss 10f

* SAMPLED LOOP BUFFERS: SAMPLER INPUT PLUS DUMMY CLOCKS
xdummy3a lb3 vdd_loop vss et_clkload
xdummy3b lb3 vdd_loop vss et_clkload
xdummy3c lb3 vdd_loop vss et_clkload
cw_lb3 lb3 vss 10f
xdummy7a lb7 vdd_loop vss et_clkload
xdummy7b lb7 vdd_loop vss et_clkload
xdummy7c lb7 vdd_loop vss et_clkload
cw_lb7 lb7 vss 10f

* REMAINING LOOP BUFFERS: DUMMY CLOCKS
xdummy1a lb1 vdd_loop vss et_clkload
xdummy1b lb1 vdd_loop vss et_clkload
xdummy1c lb1 vdd_loop vss et_clkload
cw_lb1 lb1 vss 10f
xdummy2a lb2 vdd_loop vss et_clkload
xdummy2b lb2 vdd_loop vss et_clkload
xdummy2c lb2 vdd_loop vss et_clkload
cw_lb2 lb2 vss 10f
xdummy4a lb4 vdd_loop vss et_clkload
xdummy4b lb4 vdd_loop vss et_clkload
xdummy4c lb4 vdd_loop vss et_clkload
cw_lb4 lb4 vss 10f
xdummy5a lb5 vdd_loop vss et_clkload
xdummy5b lb5 vdd_loop vss et_clkload
xdummy5c lb5 vdd_loop vss et_clkload
cw_lb5 lb5 vss 10f
xdummy6a lb6 vdd_loop vss et_clkload
xdummy6b lb6 vdd_loop vss et_clkload
xdummy6c lb6 vdd_loop vss et_clkload
cw_lb6 lb6 vss 10f
xdummy8a lb8 vdd_loop vss et_clkload
xdummy8b lb8 vdd_loop vss et_clkload
xdummy8c lb8 vdd_loop vss et_clkload
cw_lb8 lb8 vss 10f
xdummy9a lb9 vdd_loop vss et_clkload
xdummy9b lb9 vdd_loop vss et_clkload
xdummy9c lb9 vdd_loop vss et_clkload
cw_lb9 lb9 vss 10f
.ends et_core
