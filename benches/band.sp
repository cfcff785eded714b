band: the monitor's early reading at vmid in the trials of the logic's band search, $RATE MHz
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=$PERIOD

* SUPPLY AND REFERENCE THROUGH 50 OHM
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50

* LOGIC PINS AS ET_CTRL HOLDS THEM IN A SEARCH TRIAL
* Bias on, pump off, preset on (the preset holds vctrl at vmid), start low
* and then high. The band sources are altered between trials, so that no
* trial needs a reset; each tran starts again from its operating point with
* start low, as the logic drops start between trials.
vband0 band0 0 0
vband1 band1 0 0
vstart start 0 pwl(0 0 1.3n 0 1.4n {vdd})
vpreset preset 0 {vdd}
vpump_en pump_en 0 0
vbias_en bias_en 0 {vdd}
vdata data 0 0

* DLL
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data data data data lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 et_dll
.ic v(vctrl)=0.85
cw_clk clk_logic 0 20f
cw_early early 0 20f
cw_inwin inwin 0 20f
cw_harmonic harmonic 0 20f
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/data_loads.inc

.control
set num_threads=1

* Trial state lives in the const plot, since every tran opens a plot of its own.
let half = 0
let dnow = 1
let enow = 0
let evalue = 0
let tper = $TPER

* TRIAL LENGTH
* A trial reads the monitor's early output at its end, as et_ctrl reads it at
* the end of a trial, after ten reference periods with start high; by then the
* line has settled and the monitor has judged several edges. It also times the
* line's third edge from tap 0 to tap 10 for the record; an edge that never
* reaches tap 10 reads 1 s.
let tstop = 1.4e-9 + 10 * tper

* TRIALS
* Written from etalon/band_pick.py, in the order of the logic's search.
$TRIALS
.endc
.end
