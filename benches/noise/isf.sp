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

* BIAS AND A SHORT PIECE OF LINE
* Stage 1 stands for every stage from 1 to 10: it is driven by a starved
* stage and loaded by the next stage and two buffers, as in et_line.
xbias vctrl en pbias nbias vdd vss et_bias
xstage0 in line0 b0 b1 pbias nbias vdd vss et_stage
xstage1 line0 line1 b0 b1 pbias nbias vdd vss et_stage
xstage2 line1 line2 b0 b1 pbias nbias vdd vss et_stage
cw_line0 line0 vss 8f
cw_line1 line1 vss 8f
cw_line2 line2 vss 8f

* TAP BUFFERS: LANE FLOP CLOCK AND 150 UM OF MET2
xtap0 line0 tap0 vdd vss et_tapbuf
xtap1 line1 tap1 vdd vss et_tapbuf
xtap2 line2 tap2 vdd vss et_tapbuf
xlane0 tap0 vss lane_q0 lane_qb0 vdd vss et_saff
xlane1 tap1 vss lane_q1 lane_qb1 vdd vss et_saff
xlane2 tap2 vss lane_q2 lane_qb2 vdd vss et_saff
cw_tap0 tap0 vss 30f
cw_tap1 tap1 vss 30f
cw_tap2 tap2 vss 30f

* LOOP BUFFERS: THREE FLOP CLOCK INPUTS AND THE PFD WIRE
xloop0 line0 lb0 vdd vss et_tapbuf
xloop1 line1 lb1 vdd vss et_tapbuf
xloop2 line2 lb2 vdd vss et_tapbuf
xlbload0a lb0 vdd vss et_clkload
xlbload0b lb0 vdd vss et_clkload
xlbload0c lb0 vdd vss et_clkload
xlbload1a lb1 vdd vss et_clkload
xlbload1b lb1 vdd vss et_clkload
xlbload1c lb1 vdd vss et_clkload
xlbload2a lb2 vdd vss et_clkload
xlbload2b lb2 vdd vss et_clkload
xlbload2c lb2 vdd vss et_clkload
cw_lb0 lb0 vss 10f
cw_lb1 lb1 vss 10f
cw_lb2 lb2 vss 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata isf_wave.txt v(tap1) v(lb1) v(xrefbuf.outb) v(refl) v(xswallow.gateb) v(in) v(xstage1.mid) v(line1) v(xtap1.mid) v(xloop1.mid)
echo "isf_done = 1"
quit
.endc

.end
