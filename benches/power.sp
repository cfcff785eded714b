power: analog power locked at 500 MHz and standby current entered from lock
.include $ROOT/cells/et_core.spice
.include $ROOT/cells/et_dll.spice
.param per=2n vc0=0.85 b0=$BAND0 b1=$BAND1 pump=0 tsb=1u
.csparam supply={vdd}

* SUPPLY, REFERENCE AND LANES THROUGH 50 OHM
* Lanes carry pulse-width-coded data, so each toggles every bit, also in standby.
* Each rail of the IP has its own source, so each block group's power is read
* on its own. vdd alone feeds the bench.
vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}
vbranch vdd_branch 0 {vdd}
vtap vdd_tap 0 {vdd}
vloop vdd_loop 0 {vdd}
vrep vdd_rep 0 {vdd}
vpumprail vdd_pump 0 {vdd}
vmon vdd_mon 0 {vdd}
vdiv vdd_div 0 {vdd}
vref refsrc 0 pulse(0 {vdd} {per/2} 100p 100p {per/2-100p} {per})
rref refsrc ref_in 50
vlane0 lanesrc0 0 pulse(0 {vdd} {per/2} 100p 100p {0.35*per-100p} {per})
vlane1 lanesrc1 0 pulse(0 {vdd} {per/2} 100p 100p {0.65*per-100p} {per})
vlane2 lanesrc2 0 pulse(0 {vdd} {per/2} 100p 100p {0.35*per-100p} {per})
vlane3 lanesrc3 0 pulse(0 {vdd} {per/2} 100p 100p {0.65*per-100p} {per})
rlane0 lanesrc0 data_in0 50
rlane1 lanesrc1 data_in1 50
rlane2 lanesrc2 data_in2 50
rlane3 lanesrc3 data_in3 50

* LOGIC PINS: STANDBY IN THE PLAN'S ORDER FROM TSB
* pump_en falls at tsb, start one logic cycle later, bias_en one more logic cycle later
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vstart start 0 pwl(0 0 1.3n 0 1.4n {vdd} {tsb+8*per} {vdd} {tsb+8*per+100p} 0)
vpreset preset 0 0
vpump_en pump_en 0 pwl(0 {pump*vdd} {tsb} {pump*vdd} {tsb+100p} 0)
vbias_en bias_en 0 pwl(0 {vdd} {tsb+16*per} {vdd} {tsb+16*per+100p} 0)

* DLL
xdut ref_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ data_in0 data_in1 data_in2 data_in3 lane_d out1 out2 out3
+ clk_logic band0 band1 start preset pump_en bias_en early inwin harmonic ref_ok vctrl
+ vdd_line vdd_branch vdd_tap vdd_loop vdd_rep vdd_pump vdd_mon vdd_div 0 et_dll
.ic v(vctrl)={vc0}
cw_clk clk_logic 0 20f
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/data_loads.inc
.save v(vdd) v(tap0) v(tap10) i(vline) i(vbranch) i(vtap) i(vloop) i(vrep) i(vpumprail) i(vmon) i(vdiv)

.control
set num_threads=1

* Loop state lives in the const plot, since every tran opens a plot of its own, and a
* vector must exist there before a tran plot can write to it.
let half = 0
let dnow = 1
let dmid = 1
let analog_mw = -1
let standby_ua = -1
foreach rail vline vbranch vtap vloop vrep vpumprail vmon vdiv
  let mw_$rail = -1
end
* A measure that fails leaves the delay at 1 s, which reads as far too slow.
let tper = 2e-9

* DELAY AT VMID IN THE PICKED BAND
* The deck's own parameters hold the band and vmid, so this run needs no reset.
let tstop = 1.4e-9 + 6 * tper
tran 10p $&tstop
let const.half = v(vdd)[length(v(vdd)) - 1] / 2
let dline = 1
meas tran dline trig v(tap0) val=$&const.half rise=1 td=1n targ v(tap10) val=$&const.half rise=1 td=1n
let const.dmid = dline
setplot const

* CONTROL VOLTAGE AT LOCK
* The lock lies at or below vmid, where the curve is steep, so the secant starts
* below vmid and is held inside the window; from the flat fast end it diverges.
let vcold = 0.85
let dold = dmid
let vcx = 0.75
let miss = 1
let tries = 0
while miss > 0.005
  let tries = tries + 1
  if tries > 8
    echo "power: no control voltage gives D = T"
    quit 1
  end
  alterparam vc0 = $&vcx
  reset
  let dnow = 1
  let tstop = 1.4e-9 + 6 * tper
  tran 10p $&tstop
  meas tran dline trig v(tap0) val=$&const.half rise=1 td=1n targ v(tap10) val=$&const.half rise=1 td=1n
  let const.dnow = dline
  setplot const
  let miss = abs(dnow - tper) / tper
  if miss > 0.005
    let vcnext = vcx + 0.1
    if dnow < tper
      let vcnext = vcx - 0.1
    end
    if abs(dnow - dold) > 1e-12
      let vcnext = vcx + (tper - dnow) * (vcx - vcold) / (dnow - dold)
    end
    if vcnext < 0.55
      let vcnext = 0.55
    end
    if vcnext > 1.1
      let vcnext = 1.1
    end
    let vcold = vcx
    let dold = dnow
    let vcx = vcnext
  end
end

* LOCKED, THEN STANDBY
* The last trial left vc0 at vcx, so the pins' new plans go onto their sources
* and the run needs no reset, which would reload the whole netlist.
let tsb = 1.4e-9 + 40 * tper
let plan = vector(10) * 0
let plan[2] = 1.3e-9
let plan[4] = 1.4e-9
let plan[5] = supply
let plan[6] = tsb + 8 * tper
let plan[7] = supply
let plan[8] = tsb + 8 * tper + 100e-12
alter @vstart[pwl] = plan
let plan = vector(6) * 0
let plan[1] = supply
let plan[2] = tsb
let plan[3] = supply
let plan[4] = tsb + 100e-12
alter @vpump_en[pwl] = plan
let plan[2] = tsb + 16 * tper
let plan[4] = tsb + 16 * tper + 100e-12
alter @vbias_en[pwl] = plan
let tstop = tsb + 64 * tper
let from_on = 1.4e-9 + 8 * tper
let to_on = from_on + 32 * tper
let from_sb = tsb + 24 * tper
let to_sb = tsb + 64 * tper
tran 10p $&tstop
let ion = 0
let isb = 0
foreach rail vline vbranch vtap vloop vrep vpumprail vmon vdiv
  meas tran i_on_$rail avg i($rail) from=$&const.from_on to=$&const.to_on
  meas tran i_sb_$rail avg i($rail) from=$&const.from_sb to=$&const.to_sb
  let ion = ion + i_on_$rail
  let isb = isb + i_sb_$rail
  let mw_$rail = -i_on_$rail * const.half * 2e3
  let const.mw_$rail = mw_$rail
end
let const.analog_mw = -ion * const.half * 2e3
let const.standby_ua = -isb * 1e6
setplot const

* BREAKDOWN BY RAIL, OWN FIGURES
let broken = 0
foreach rail vline vbranch vtap vloop vrep vpumprail vmon vdiv
  if mw_$rail <= 0
    let broken = 1
  end
end
if broken = 1
  echo "power: a rail current was not measured"
  quit 1
end
echo "lock_band = $BAND"
echo "lock_vctrl_v = $&vcx"
echo "line_bias_mw = $&mw_vline"
echo "branch_mw = $&mw_vbranch"
echo "tap_buffers_mw = $&mw_vtap"
echo "loop_buffers_mw = $&mw_vloop"
echo "replicas_mw = $&mw_vrep"
echo "pfd_pump_mw = $&mw_vpumprail"
echo "monitor_mw = $&mw_vmon"
echo "divider_refdet_mw = $&mw_vdiv"
if analog_mw > 0 & standby_ua > 0
  echo "analog_mw = $&analog_mw"
  echo "standby_ua = $&standby_ua"
end
.endc
.end
