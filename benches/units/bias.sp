bias unit bench: bias current and the poles of pbias and nbias against vctrl, with the line as load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_bias.spice
.include ../../build/xschem/et_stage.spice
.include ../../build/xschem/et_tapbuf.spice
.include ../../cells/et_line.spice
.temp 25

* The line stands still with its input low, so the starving devices sit in
* triode with their whole gate capacitance on the bias nets, as they do
* between edges. Two more stages stand in for the data replicas and the monitor.
vdd vdd 0 1.8
vctrl vctrl 0 dc 0.85 ac 1
ven en 0 1.8
vin in 0 0
vb0 b0 0 0
vb1 b1 0 1.8
xbias vctrl en pbias nbias vdd 0 et_bias
xline in b0 b1 pbias nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 vdd vdd vdd 0 et_line
xcopy1 in c1 b0 b1 pbias nbias vdd 0 et_stage
xcopy2 in c2 b0 b1 pbias nbias vdd 0 et_stage

.control
set num_threads=1
setplot const
let ibias = 0
echo "vctrl_V ibias_uA pole_pbias_MHz pole_nbias_MHz"
foreach vc 0.6 0.7 0.8 0.85 0.9 1.05
  alter vctrl dc = $vc
  op
  let const.ibias = -i(vdd)*1e6
  ac dec 40 1e5 1e10
  let gp = abs(v(pbias))
  let gn = abs(v(nbias))
  meas ac gp0 find gp at=1e5
  meas ac gn0 find gn at=1e5
  let gp3 = gp0/sqrt(2)
  let gn3 = gn0/sqrt(2)
  meas ac fp when gp=gp3
  meas ac fn when gn=gn3
  let fpm = fp/1e6
  let fnm = fn/1e6
  echo "$vc $&const.ibias $&fpm $&fnm"
end
.endc
.end
