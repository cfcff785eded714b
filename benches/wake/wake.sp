wake: lock, a reference pause and relock, then standby from lock and wake, with et_ctrl co-simulated
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=2n vc0=0.85 b0=$BAND0 b1=$BAND1 pulses=205 pause=40n

* SUPPLY AND REFERENCE THROUGH 50 OHM
* Lanes are held low, as in the loop bench.
* The reference stops low after its count of pulses, past the first lock at
* every corner, and comes back 40 ns later, twice the reference detector's one-shot.
vdd vdd 0 {vdd}
vref refsrc refback pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per} {pulses})
vrefback refback 0 pulse(0 {vdd} {per/2+pulses*per+pause} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50
vdata data 0 0

* BUS CLOCK AND HOST SETTINGS
* pclk runs at 100 MHz, unrelated to the reference.
vpclk pclk 0 pulse(0 {vdd} 3.7n 100p 100p {5n-100p} 10n)
vsel0 sel0 0 {b0*vdd}
vsel1 sel1 0 {b1*vdd}

* LOGIC, CO-SIMULATED
* Inputs switch at half the supply. The 300 ps output delay stands for the
* flops' clock to output, and the pins rise in 100 ps as in the power bench.
asense [clk_logic pclk early inwin harmonic ref_ok sel1 sel0]
+ [d_clk d_pclk d_early d_inwin d_harmonic d_ref_ok d_sel1 d_sel0] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ahost [d_clk d_pclk d_early d_inwin d_harmonic d_ref_ok d_sel1 d_sel0]
+ [d_band1 d_band0 d_start d_preset d_pump_en d_bias_en d_lock d_cal_fail d_standby d_done] host
.model host d_cosim simulation="ivlng" sim_args=["$RUN/host.vvp"] delay=300p
adrive [d_band1 d_band0 d_start d_preset d_pump_en d_bias_en] [band1 band0 start preset pump_en bias_en] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aflag [d_lock d_cal_fail d_standby d_done] [lock cal_fail standby done] flag
.model flag dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* DLL
* The status outputs each drive a synchroniser flop and its wire.
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data data data data lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 et_dll
.ic v(vctrl)={vc0}
cw_clk clk_logic 0 20f
cw_early early 0 5f
cw_inwin inwin 0 5f
cw_harmonic harmonic 0 5f
cw_ref_ok ref_ok 0 5f
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/data_loads.inc

* Only what the post script reads is kept.
.save v(tap0) v(tap10) v(vctrl) v(band0) v(band1) v(start) v(preset) v(pump_en) v(bias_en)
+ v(ref_ok) v(lock) v(cal_fail) v(standby) v(done)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* ngspice drops trtol from 7 to 1 for a circuit with XSPICE devices. The first
* 450 ns of this run at tt took 1.84 times the CPU time with it, so the default
* of every other bench is set back.
set xtrtol=7

* ONE RUN: FIRST LOCK, REFERENCE PAUSE AND RELOCK, STANDBY AND WAKE
* The host raises done once the judged cycles after the wake's lock have
* passed, where the run stops; 2.5 us only bounds a run that never relocks.
* The 100 ps step ceiling only lets the quiet stretches (preset, standby) run
* in longer steps: over the first 450 ns at tt it took 11% less CPU time than
* 40 ps and moved the line's mean error by 0.7 ps and vctrl by 1.3 mV.
stop when v(done) > 0.5
tran 100p 2.5u
wrdata wake.txt v(tap0) v(tap10) v(vctrl) v(band0) v(band1) v(start) v(preset) v(pump_en) v(bias_en) v(ref_ok) v(lock) v(cal_fail) v(standby) v(done)
.endc
.end
