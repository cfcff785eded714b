etalon-taps noise sources: device current noise into each switching node at the lock point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* The lock point (vctrl_lock, band0, band1, period) is written by etalon.noise.
.include noise_point.spice

* SUPPLIES AND CONTROLS
* vctrl is a gate node, so the source that holds it adds nothing that the
* filter capacitor would not. The pump's own noise is sensed further down.
vdd vdd 0 {vdd}
vss vss 0 0
vctrl vctrl 0 dc {vctrl_lock} ac 1
vband0 b0 0 {band0*vdd}
vband1 b1 0 {band1*vdd}
ven en 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vhalf half 0 {vdd/2}

* BIAS WITH THE IDLE LINE AS ITS LOAD
xbias vctrl en pbias nbias vdd vss et_bias
xline low b0 b1 pbias nbias
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10
+ low low low low d0 d1 d2 d3 low m0
+ vdd vdd vdd vdd vdd vss et_line

* SENSED NODES
* Each switching node is held at half the supply through 1 ohm, with the
* device that drives its rising tap edge turned on, so the voltage across the
* resistor is that device's current noise. The two sensed stages also stand
* in for stage copies of the data replicas and the monitor on the bias.
xsmid high smid_out b0 b1 pbias nbias vdd vss et_stage
rs_smid xsmid.mid half 1
xsout high sout b0 b1 pbias nbias vdd vss et_stage
rs_sout sout half 1
xtmid high tmid_out vdd vss et_tapbuf
rs_tmid xtmid.mid half 1
xtout high tout vdd vss et_tapbuf
rs_tout tout half 1
xrmid high high rmid_out vdd vss et_refbuf
rs_rmid xrmid.outb half 1
xrout high high rout vdd vss et_refbuf
rs_rout rout half 1

* The swallow gate's enable comes from its own flops, so it is held open here.
xgmid high high low gmid_out gmid_open gmid_run vdd vss et_swallow
vgmid_q2 xgmid.q2 0 {vdd}
rs_gmid xgmid.gateb half 1
xgout high high low gout gout_open gout_run vdd vss et_swallow
vgout_q2 xgout.q2 0 {vdd}
rs_gout gout half 1

* PUMP WITH BOTH CURRENTS ON, AND OFF
vpump_on held_on 0 {vctrl_lock}
xpon high low high low high high pon vdd vss et_pump
xfon pon low vdd vss et_filter
rs_pon pon held_on 1
vpump_off held_off 0 {vctrl_lock}
xpoff low high low high high high poff vdd vss et_pump
xfoff poff low vdd vss et_filter
rs_poff poff held_off 1

.control
set num_threads=1
set filetype=ascii
* KLU, which the configurations set, has no noise analysis in ngspice 45.
option sparse
op
noise v(xsmid.mid) vctrl dec 10 1e5 1e9 1
setplot noise1
write noise_smid.raw
noise v(sout) vctrl dec 10 1e5 1e9 1
setplot noise3
write noise_sout.raw
noise v(xtmid.mid) vctrl dec 10 1e5 1e9 1
setplot noise5
write noise_tmid.raw
noise v(tout) vctrl dec 10 1e5 1e9 1
setplot noise7
write noise_tout.raw
noise v(xrmid.outb) vctrl dec 10 1e5 1e9 1
setplot noise9
write noise_rmid.raw
noise v(rout) vctrl dec 10 1e5 1e9 1
setplot noise11
write noise_rout.raw
noise v(xgmid.gateb) vctrl dec 10 1e5 1e9 1
setplot noise13
write noise_gmid.raw
noise v(gout) vctrl dec 10 1e5 1e9 1
setplot noise15
write noise_gout.raw
noise v(pon) vctrl dec 10 1e5 1e9 1
setplot noise17
write noise_pon.raw
noise v(poff) vctrl dec 10 1e5 1e9 1
setplot noise19
write noise_poff.raw
echo "noise_done = 1"
quit
.endc

.end
