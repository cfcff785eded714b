wake band: the band that the logic's search picks at vmid, for the wake runs' override
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=2n vc0=0.85 b0=0 b1=0

* SUPPLY AND REFERENCE THROUGH 50 OHM
vdd vdd 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50

* LOGIC PINS: LINE RUNNING AT VMID, PUMP OFF
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vstart start 0 pwl(0 0 1.3n 0 1.4n {vdd})
vpreset preset 0 0
vpump_en pump_en 0 0
vbias_en bias_en 0 {vdd}
vdata data 0 0

* DLL
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data data data data lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd vdd vdd vdd vdd vdd vdd vdd 0 et_dll
.ic v(vctrl)={vc0}
cw_clk clk_logic 0 20f
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/data_loads.inc

.control
set num_threads=1
let half = 0
let dnow = 1
let tper = 2e-9
alterparam per = $&tper

* SLOWEST BAND WHOSE SETTLED DELAY AT VMID IS BELOW T
* The third edge is the one that the search's early reading sees. Where no
* band is early the search ends in the fastest.
let band = 4
let picked = -1
while band > 0
  let band = band - 1
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  reset
  let dnow = 1
  tran 20p 14n
  let const.half = v(vdd)[length(v(vdd)) - 1] / 2
  let dline = 1
  meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n
  let const.dnow = dline
  setplot const
  echo "wake band $&band: D at vmid $&dnow s"
  if dnow < tper
    let picked = band
    let band = 0
  end
end
if picked < 0
  let picked = 0
end
echo "band = $&picked"
.endc
.end
