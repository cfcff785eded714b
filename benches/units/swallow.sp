Swallow gate unit bench: start at any phase of ref, whole first pulse, open cleared at once
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/et_swallow.spice
.include ../../build/xschem/et_tapbuf.spice
.include ../../build/xschem/et_clkload.spice
.param vdd=1.8
.param period=2n phase=0.3 ref_level=1
.option method=trap
.temp 25

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE THROUGH A RECEIVER-LIKE DRIVER
.subckt driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
.ends
vref_source ref_source 0 pulse(0 {vdd*ref_level} 1n 100p 100p {period/2-100p} {period})
rref ref_source ref_drive 50
xref_driver ref_drive ref vdd 0 driver

* START FROM THE LOGIC
* It rises at the given phase of the third cycle and falls in the high phase of the tenth.
vstart_source start_source 0 pwl(0 0 {1n+(2+phase)*period} 0 {1n+(2+phase)*period+100p} {vdd}
+ {1n+9.25*period} {vdd} {1n+9.25*period+100p} 0)
rstart start_source start 50

* DEVICE AND LOADS
xswallow ref start clk out open run vdd 0 et_swallow
* Stage 0 input devices
xstage_n stage_mid out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xstage_p stage_mid out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
cstage_mid stage_mid 0 5f
* Stage 0 output, unstarved, and loop buffer 0 clocking the release flop
xstage_out_n stage_out stage_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xstage_out_p stage_out stage_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
cstage_out stage_out 0 4f
xloop0 stage_out clk vdd 0 et_tapbuf
* PFD and samplers on the ref net, taken as four flop clocks
xclk_load_a clk vdd 0 et_clkload
xclk_load_b clk vdd 0 et_clkload
xclk_load_c clk vdd 0 et_clkload
xclk_load_d clk vdd 0 et_clkload
cclk_wire clk 0 10f
* PFD run input and its wire
xrun_n run_mid run 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xrun_p run_mid run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
crun_wire run 0 5f
* Release flop input, phase monitor clear and their wire
xopen_n open_mid open 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
xopen_p open_mid open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)'
copen_wire open 0 10f

.control
set num_threads=1
set first_list = ( )
set clear_list = ( )
set runt_list = ( )
set release_list = ( )
let failures = 0

* START AT EIGHT PHASES, 400 AND 600 MHZ
foreach period 2.5n 1.667n
  foreach phase 0.05 0.2 0.35 0.5 0.65 0.8 0.9 0.97
    alterparam period = $period
    alterparam phase = $phase
    reset
    tran 2p 25n
    meas tran supply_level find v(vdd) at=1n
    let half = supply_level / 2
    let first = -1
    let steady = -1
    let clear = -1
    let low_edge = -1
    let high_edge = -1
    let clock_edge = -1
    let release_edge = -1
    meas tran first trig v(out) val=$&half rise=1 targ v(out) val=$&half fall=1
    meas tran steady trig v(out) val=$&half rise=3 targ v(out) val=$&half fall=3
    meas tran clear trig v(start) val=$&half fall=1 targ v(open) val=$&half fall=1
    meas tran low_edge when v(out)=0.2 rise=1
    meas tran high_edge when v(out)=$&half rise=1
    meas tran clock_edge when v(clk)=$&half rise=1
    meas tran release_edge when v(run)=$&half rise=1
    if first < 0 | steady < 0 | clear < 0 | low_edge < 0 | high_edge < 0 | clock_edge < 0 | release_edge < 0
      echo "measurement failed at period $period phase $phase"
      set first_list = ( $first_list 1e6 )
      let failures = failures + 1
    else
      let first_error = (first - steady) * 1e12
      let clear_ps = clear * 1e12
      set first_list = ( $first_list $&first_error )
      set clear_list = ( $clear_list $&clear_ps )
      let runt = (high_edge - low_edge) * 1e12
      set runt_list = ( $runt_list $&runt )
      let release = (release_edge - clock_edge) * 1e12
      set release_list = ( $release_list $&release )
    end
  end
end
let worst = 0
foreach value $first_list
  if abs($value) > abs(worst)
    let worst = $value
  end
end
echo "first_pulse_error_ps = $&worst"
let worst = 0
foreach value $clear_list
  if $value > worst
    let worst = $value
  end
end
echo "open_clear_ps = $&worst"
* A runt before the first whole pulse shows as a slow first rising edge.
let worst = 0
foreach value $runt_list
  if $value > worst
    let worst = $value
  end
end
echo "first_edge_rise_ps = $&worst"

* The release must follow the first edge on the ref net, never come before it.
let shortest = 1e6
let longest = -1e6
foreach value $release_list
  if $value < shortest
    let shortest = $value
  end
  if $value > longest
    let longest = $value
  end
end
echo "run_release_min_ps = $&shortest"
echo "run_release_max_ps = $&longest"
echo "measure_failures = $&failures"

* STATIC WITH REF LOW
alterparam ref_level = 0
reset
op
let static_na = -i(vsupply) * 1e9
echo "static_supply_na = $&static_na"
.endc
.end
