etalon-taps line bench: delay against vctrl for each band, lock point and tap spacing at 500 MHz


* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
vctrl vctrl 0 0.85
vband0 b0 0 0
vband1 b1 0 0
ven en 0 {vdd}
vmm mmflag 0 {MC_MM_SWITCH}

* REFERENCE CLOCK AND LANE DATA, 500 MHZ BEHIND 50 OHM
* The data alternates 35% and 65% pulses, each bit starting on a rising clock edge.
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 900p 2n)
rclk clk_source ref_in 50
vdata data_source 0 pwl(0 0 0.2n 0 0.3n {vdd} 0.9n {vdd} 1n 0 2.2n 0 2.3n {vdd} 3.5n {vdd} 3.6n 0 4.2n 0) r=0.2n
rdata data_source data_in 50
vstart start 0 pwl(0 0 0.05n {vdd})

* LINE BRANCH: RECEIVER AND SWALLOW GATE
xrefbuf ref_in en refl vdd vss et_refbuf
cw_refl refl vss 20f
xswallow refl start lb0 in open run vdd vss et_swallow
cw_in in vss 4f

* DATA REPLICA INTO THE TAP-5 LANE FLOP
* Lane 0 runs the data; the other lanes' receivers sit idle.
xreplica data_in en rep_in0 vdd vss et_datarep
xreplica1 vss en rep_in1 vdd vss et_datarep
xreplica2 vss en rep_in2 vdd vss et_datarep
xreplica3 vss en rep_in3 vdd vss et_datarep
cw_data data_out vss 30f

* BIAS AND LINE
xbias vctrl en pbias nbias vdd vss et_bias
xline in b0 b1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
+ rep_in0 rep_in1 rep_in2 rep_in3 data_out rep_out1 rep_out2 rep_out3 vss mon_delay
+ vdd vdd vdd vdd vdd vss et_line

* TAP LOADS: LANE CLOCK AND 150 UM OF MET2
* Tap 5 clocks the lane flop that samples the replica; the other taps clock
* the flop's clock-input replica, as in benches/tap_loads.inc.
xlane0 tap0 vdd vss et_clkload
xlane1 tap1 vdd vss et_clkload
xlane2 tap2 vdd vss et_clkload
xlane3 tap3 vdd vss et_clkload
xlane4 tap4 vdd vss et_clkload
xlane5 tap5 data_out lane_q5 lane_qb5 vdd vss et_saff
xlane6 tap6 vdd vss et_clkload
xlane7 tap7 vdd vss et_clkload
xlane8 tap8 vdd vss et_clkload
xlane9 tap9 vdd vss et_clkload
xlane10 tap10 vdd vss et_clkload
cw_tap0 tap0 vss 30f
cw_tap1 tap1 vss 30f
cw_tap2 tap2 vss 30f
cw_tap3 tap3 vss 30f
cw_tap4 tap4 vss 30f
cw_tap5 tap5 vss 30f
cw_tap6 tap6 vss 30f
cw_tap7 tap7 vss 30f
cw_tap8 tap8 vss 30f
cw_tap9 tap9 vss 30f
cw_tap10 tap10 vss 30f

* LOOP BUFFER LOADS: THREE FLOP CLOCK INPUTS AND THE PFD WIRE
* Clock-input replicas of et_saff stand in for the flops, which keeps the
* mismatch samples short; the loop buffers do not drive the line.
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
set wr_vecnames
set wr_singlescale
op
let supply = v(vdd)
let mismatch = v(mmflag)
setplot const
let supply = op1.supply
let half = supply/2
let mismatch = op1.mismatch
let period = 2
* 50 steps a period for delays, 200 for the tap spacing run, which gave the
* figures of 400 within 0.03 ps on a mismatch sample at tt
let tstep_s = period*1e-9/50
let fine_s = period*1e-9/200
echo "mismatch $&mismatch" > line_mode.txt
echo "vdd $&supply" >> line_mode.txt
destroy all

* One loop runs every transient. Phase 0 sweeps vctrl in each band, phase 1
* takes secant steps to D = T in the lock band, and phases 2 and 3 sit 10 mV
* either side of the lock for K_DL. A mismatch sample judges only the lock
* point, so its phase 0 reads vmid from the slowest band down and stops at the
* first early band, and it skips phases 2 and 3. The secant stops within 2 ps
* of T as the trials read it. At 50 steps a period a trial's delay carries a
* numerical error of a few ps (in the whole top at ff, 4.4 ps from cycle to
* cycle and 8 ps in the mean, doc/failures.md), and a tap's error follows D
* only in proportion, k tenths of it at tap k.
compose vsweep values 0.60 0.70 0.80 0.85 0.95 1.05
let nsweep = length(vsweep)
let vmid_point = 3
let vmid_delay = vector(4)*0
let lock_band = -1
let locked = 0
let phase = 0
let band = 0
let point = 0
if mismatch = 1
  let band = 3
  let point = vmid_point
end
let step = 0
let v_old = 0
let d_old = 0
let v_new = 0
let d_low = -1
let d_high = -1
let d_last = -1
let edge0 = 0
let r0_ns = 0
let lock_edge = 0
while phase < 4
  setplot const
  if phase = 0
    let vc = vsweep[point]
  end
  if phase = 1
    let vc = v_new
  end
  if phase = 2
    let vc = v_new - 0.01
  end
  if phase = 3
    let vc = v_new + 0.01
  end
  let b0 = supply*(band - 2*floor(band/2))
  let b1 = supply*floor(band/2)
  let delay = -1

* TRIAL LENGTH
* A trial lasts until tap 0's second edge plus the longest delay it must see,
* and an edge that has not reached tap 10 by then reads as a stalled point,
* slower than the trial. The first sweep point of a band (0.60 V) gets 25 ns,
* which sees delays up to about 17 ns, against 7 to 14 ns measured there. The
* sweep rises in vctrl, so each later point is faster than the one before and
* gets 1.25 times its delay. Lock search trials only need delays up to 2T. Tap 0's
* second edge comes about 7 ns after the start, past the swallow gate's
* synchroniser, so the first trial of a mismatch sample gets six periods to
* time it.
  let tstop = edge0 + 2*period + 1
  if edge0 = 0
    let tstop = 6*period
  end
  if phase = 0
    if mismatch = 0
      let tstop = 25
      if point > 0
        if d_last > 0
          let tstop = edge0 + 1.25*d_last + 1
        end
      end
    end
  end
  let tstop_s = tstop*1e-9
  alter vband0 dc = $&const.b0
  alter vband1 dc = $&const.b1
  alter vctrl dc = $&const.vc
  tran $&tstep_s $&tstop_s

* Tap 0's second rising edge, then the first rising edge of each next tap
* after the one before, so an edge lost at start-up cannot shift the pairing.
  let r0 = 0
  meas tran r0 when v(tap0)=$&const.half rise=2
  let r1 = 0
  meas tran r1 when v(tap1)=$&const.half rise=1 td=$&r0
  let r2 = 0
  meas tran r2 when v(tap2)=$&const.half rise=1 td=$&r1
  let r3 = 0
  meas tran r3 when v(tap3)=$&const.half rise=1 td=$&r2
  let r4 = 0
  meas tran r4 when v(tap4)=$&const.half rise=1 td=$&r3
  let r5 = 0
  meas tran r5 when v(tap5)=$&const.half rise=1 td=$&r4
  let r6 = 0
  meas tran r6 when v(tap6)=$&const.half rise=1 td=$&r5
  let r7 = 0
  meas tran r7 when v(tap7)=$&const.half rise=1 td=$&r6
  let r8 = 0
  meas tran r8 when v(tap8)=$&const.half rise=1 td=$&r7
  let r9 = 0
  meas tran r9 when v(tap9)=$&const.half rise=1 td=$&r8
  let r10 = 0
  meas tran r10 when v(tap10)=$&const.half rise=1 td=$&r9
  let valid = (r0 gt 0)*(r1 gt r0)*(r2 gt r1)*(r3 gt r2)*(r4 gt r3)*(r5 gt r4)*(r6 gt r5)*(r7 gt r6)*(r8 gt r7)*(r9 gt r8)*(r10 gt r9)
  if r0 > 0
    let const.r0_ns = r0*1e9
  end
  if valid = 1
    let const.delay = (r10 - r0)*1e9
  end
  destroy all
  setplot const
  if r0_ns > edge0
    let edge0 = r0_ns
  end

  if phase = 0
    if mismatch = 0
      if delay > 0
        echo "$&band $&vc $&delay" >> line_sweep.txt
      else
        echo "$&band $&vc stalled" >> line_sweep.txt
      end
      if point = vmid_point
        let vmid_delay[band] = delay
      end
      let d_last = delay
      let point = point + 1
      if point >= nsweep
        let point = 0
        let d_last = -1
        let band = band + 1
      end
      if band >= 4

* Lock band: the slowest band that is early at vmid. Where none is, the
* search ends in the fastest band, as the logic's does.
        let search = 0
        while search < 4
          if vmid_delay[search] > 0
            if vmid_delay[search] < period
              let lock_band = search
            end
          end
          let search = search + 1
        end
        if lock_band < 0
          if vmid_delay[0] > 0
            let lock_band = 0
          end
        end
        let phase = 4
      end
    else
      let vmid_delay[band] = delay
      if delay > 0
        if delay < period
          let lock_band = band
        end
      end
      let band = band - 1
      let phase = 4
      if lock_band < 0
        if band >= 0
          let phase = 0
        else
          if vmid_delay[0] > 0
            let lock_band = 0
          end
        end
      end
    end
    if lock_band >= 0
      let band = lock_band
      let v_old = 0.85
      let d_old = vmid_delay[lock_band]
      let v_new = 0.85 - (period - d_old)/5
      let phase = 1
    end
  else
    if phase = 1
      let step = step + 1

* A stalled trial is too slow: raise vctrl and keep the last good point.
      if delay <= 0
        let v_new = v_new + 0.05
        if v_new > 1.15
          let v_new = 1.15
        end
        if step >= 10
          let phase = 4
        end
      else
        if abs(delay - period) < 0.002
          let locked = 1
          let lock_edge = r0_ns
          let phase = 2
          if mismatch = 1
            let phase = 4
          end
        else
          let slope = (delay - d_old)/(v_new - v_old)
          if slope > -0.5
            let slope = -0.5
          end
          let v_old = v_new
          let d_old = delay
          let v_new = v_new + (period - delay)/slope
          if v_new < 0.5
            let v_new = 0.5
          end
          if v_new > 1.15
            let v_new = 1.15
          end
          if step >= 10
            let phase = 4
          end
        end
      end
    else
      if phase = 2
        let d_low = delay
        let phase = 3
      else
        let d_high = delay
        let phase = 4
      end
    end
  end
end

* FIGURES OF THE NOMINAL RUN
setplot const
if mismatch = 0
  echo "lock_band = $&lock_band"
  let value = vmid_delay[0]
  if value > 0
    echo "delay_band0_vmid_ns = $&value"
  end
  let value = vmid_delay[1]
  if value > 0
    echo "delay_band1_vmid_ns = $&value"
  end
  let value = vmid_delay[2]
  if value > 0
    echo "delay_band2_vmid_ns = $&value"
  end
  let value = vmid_delay[3]
  if value > 0
    echo "delay_band3_vmid_ns = $&value"
  end
  if locked = 1
    echo "lock_vctrl_v = $&v_new"
    if d_low > 0
      if d_high > 0
        let kdl = (d_low - d_high)/0.02
        echo "kdl_ns_per_v = $&kdl"
      end
    end
  end
end

* TAP SPACING AT THE LOCK POINT
* The post script skips two cycles and judges the next three, which the run
* ends just after. The line is driven by a fixed vctrl and clock, so every
* settled cycle repeats the same edges.
if locked = 1
  let b0 = supply*(band - 2*floor(band/2))
  let b1 = supply*floor(band/2)
  alter vband0 dc = $&const.b0
  alter vband1 dc = $&const.b1
  alter vctrl dc = $&const.v_new
  let tstop_s = (lock_edge + 4*period + 0.5)*1e-9
  tran $&fine_s $&tstop_s
  wrdata line_taps.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10)
  wrdata line_replica.txt v(tap0) v(data_in) v(data_out)
end
quit
.endc

.end
