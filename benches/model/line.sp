model line: bias poles and line delay against vctrl, in the analog top with every tap loaded
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vctrl vctrl 0 dc 0.85 ac 1
vband0 b0 0 0
vband1 b1 0 0
ven en 0 {vdd}

* REFERENCE, 500 MHZ BEHIND 50 OHM
* The receiver drives stage 0 without the swallow gate, whose synchroniser
* would add two idle periods to every point. Stage 0 only shapes the edge.
vclk clk_source 0 pulse({vdd} 0 0.1n 100p 100p 900p 2n)
rclk clk_source ref_in 50

* LINE BRANCH, BIAS AND LINE
xrefbuf ref_in en in vdd vss et_refbuf
cw_in in vss 24f
xbias vctrl en pbias nbias vdd vss et_bias
* The drawn line holds the replica and monitor delay copies on its bias, here
* with their inputs low.
xline in b0 b1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
+ vss vss vss vss rep0 rep1 rep2 rep3 vss copy
+ vdd vdd vdd vdd vdd vss et_line
vss vss 0 0

* TAP LOADS
.include $ROOT/benches/tap_loads.inc
vlane_d lane_d 0 0

* LOOP BUFFER LOADS: PFD, RELEASE FLOP AND SAMPLER CLOCKS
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
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let half = supply/2
let failed = 0
destroy all

* BIAS POLES
* AC from vctrl to pbias and nbias with the line standing still (start low),
* so the starving gates load the bias nets as they do between edges.
if $POLES = 1
  foreach vc $POINTS
    alter vctrl dc = $vc
    ac dec 20 1e5 1e8
    let gp = abs(v(pbias))
    let gn = abs(v(nbias))
    let gp3 = gp[0]/sqrt(2)
    let gn3 = gn[0]/sqrt(2)
    let fp = -1
    let fn = -1
    meas ac fp when gp=gp3 fall=1
    meas ac fn when gn=gn3 fall=1
    echo "$vc $&fp $&fn" >> model_poles.txt
    destroy all
  end
end

* LINE DELAY
* A rising edge at tap 0, then the first edge of each next tap after the one
* before, so no edge of another cycle is paired. The first try times the
* first rising edge, which follows a falling edge by half a period as in a
* running line. Starved near the slow end, the first low pulse can shrink
* and vanish before tap 10, and its stage then seems to take a whole period:
* a point whose stages differ by more than two to one, or whose edge never
* reaches tap 10, runs again on the third edge. A first edge that never
* reaches tap 4 gets no second try, since the line then passes no 500 MHz
* pulse at that bias. Points run from the fast end down, each long enough for
* 1.5 times the delay before it, and a band's first point for 1.5 times the
* first delay of the faster band. Once a band is slower than 5 ns, twice the
* longest period, or has stalled (-1), its lower points are skipped (written
* as -2), since no lock or search reads them.
let band_first = 2e-9
foreach band $BANDS
  let b0 = const.supply*($band - 2*floor($band/2))
  let b1 = const.supply*floor($band/2)
  alter vband0 dc = $&b0
  alter vband1 dc = $&b1
  let last_delay = band_first
  let measured = 0
  let stalled = 0
  foreach vc $POINTS
    alter vctrl dc = $vc
    let delay = -1
    let edge = 1
    if measured >= 2
      if last_delay > 5e-9
        let delay = -2
        let edge = 4
      end
    end
    if stalled = 1
      let delay = -2
      let edge = 4
    end
    let tstop = 1.9e-9 + 1.5*last_delay
    while edge < 4
      tran 50p $&const.tstop
      let r = vector(11)
      let t0 = -1
      meas tran t0 when v(tap0)=$&const.half rise=$&const.edge
      let r[0] = t0
      let k = 1
      while k < 11
        let r[k] = -1
        let previous = r[k - 1]
        if previous > 0
          let tk = -1
          meas tran tk when v(tap$&k)=$&const.half rise=1 td=$&previous
          let r[k] = tk
        end
        let k = k + 1
      end
      let steps = r[2,10] - r[1,9]
      let valid = (r[0] gt 0)*(r[1] gt r[0])*(minimum(steps) gt 0)
      if valid = 1
        let valid = maximum(steps) lt 2*minimum(steps)
      end
      if valid = 1
        let const.delay = r[10] - r[0]
        let const.edge = 4
      else
        let const.edge = const.edge + 2
        let const.tstop = 6e-9 + 3*const.last_delay
        if r[4] < 0
          let const.edge = 4
        end
      end
      destroy all
    end
    setplot const
    if delay > 0
      if measured = 0
        let band_first = delay
      end
      let last_delay = delay
      let measured = measured + 1
    end
    if delay = -1
      let stalled = 1
    end
    echo "$band $vc $&delay" >> model_line.txt
  end
end
quit
.endc
.end
