etalon-taps noise sensitivity: tap edge shift per unit charge kicked into each switching node

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The lock point and, for each run, the kick sources and .tran are written
* by etalon.noise.
.include noise_point.spice
.include isf_run.spice

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
vctrl vctrl 0 {vctrl_lock}
vband0 b0 0 {band0*vdd}
vband1 b1 0 {band1*vdd}
ven en 0 {vdd}
vstart start 0 pwl(0 0 0.05n {vdd})

* REFERENCE CLOCK BEHIND 50 OHM
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
rclk clk_source ref_in 50

* LINE BRANCH
xrefbuf ref_in en refl vdd vss et_refbuf
cw_refl refl vss 20f
xswallow refl start lb0 in open run vdd vss et_swallow
cw_in in vss 4f

* BIAS AND THE DRAWN LINE
* Stage 1 stands for every stage from 1 to 10: it is driven by a starved
* stage and loaded by the next stage and two buffers. The replica and
* monitor copies are held low.
xbias vctrl en pbias nbias vdd vss et_bias
xline in b0 b1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
+ vss vss vss vss rep0 rep1 rep2 rep3 vss mon
+ vdd vdd vdd vdd vdd vss et_line

* TAP LOADS
.include $ROOT/benches/tap_loads.inc
vlane_d lane_d 0 0

* LOOP BUFFER LOADS: THREE FLOP CLOCK INPUTS AND THE PFD WIRE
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
set wr_vecnames
set wr_singlescale
run
wrdata isf_wave.txt v(tap1) v(lb1) v(xrefbuf.outb) v(refl) v(xswallow.gateb) v(in) v(xline.xstage1_mid) v(xline.line1) v(xline.xtap1_mid) v(xline.xloop1_mid)
echo "isf_done = 1"
quit
.endc

.end
