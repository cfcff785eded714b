coldstart: enable with a full band search at 600 MHz from vctrl at 0 V, with et_ctrl co-simulated
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=1.66667n vc0=0

* SUPPLY AND REFERENCE THROUGH 50 OHM
* Lanes are held low, as in the wake bench.
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50
vdata data 0 0

* BUS CLOCK
* pclk runs at 100 MHz, unrelated to the reference.
vpclk pclk 0 pulse(0 {vdd} 3.7n 100p 100p {5n-100p} 10n)

* LOGIC, CO-SIMULATED
* Inputs switch at half the supply. The 300 ps output delay stands for the
* flops' clock to output, and the pins rise in 100 ps as in the wake bench.
asense [clk_logic pclk early inwin harmonic ref_ok]
+ [d_clk d_pclk d_early d_inwin d_harmonic d_ref_ok] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ahost [d_clk d_pclk d_early d_inwin d_harmonic d_ref_ok]
+ [d_band1 d_band0 d_start d_preset d_pump_en d_bias_en d_lock d_cal_fail d_done] host
.model host d_cosim simulation="ivlng" sim_args=["$RUN/host.vvp"] delay=300p
adrive [d_band1 d_band0 d_start d_preset d_pump_en d_bias_en] [band1 band0 start preset pump_en bias_en] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aflag [d_lock d_cal_fail d_done] [lock cal_fail done] flag
.model flag dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

* DLL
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

.save v(tap0) v(tap10) v(vctrl) v(band0) v(band1) v(start) v(preset) v(pump_en) v(bias_en)
+ v(inwin) v(lock) v(cal_fail) v(done)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* ngspice drops trtol to 1 for a circuit with XSPICE devices; 7 is every other bench's.
set xtrtol=7

* The host raises done 64 reference cycles after the lock flag, or at
* cal_fail, or once it gives up at 2 us.
stop when v(done) > 0.5
tran 100p 2.6u
wrdata coldstart.txt v(tap0) v(tap10) v(vctrl) v(band0) v(band1) v(start) v(preset) v(pump_en) v(bias_en) v(inwin) v(lock) v(cal_fail) v(done)
.endc
.end
