ratio unit bench: extracted slice, monitor copy and data replica copy against their schematics at 500 MHz
.include corner.spice
.include schematic.spice
.include extracted.spice

* TAP AND LOOP BUFFER LOADS
* The tap drives a lane flop clock and 150 um of met2, the loop buffer three
* flop clock inputs and the PFD wire.
.subckt slice_loads tap lb vdd vss
xlane tap vss lane_q lane_qb vdd vss et_saff
cw_tap tap vss 30f
xclock_a lb vdd vss et_clkload
xclock_b lb vdd vss et_clkload
xclock_c lb vdd vss et_clkload
cw_lb lb vss 5f
.ends slice_loads

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vctrl vctrl 0 0.85
vband0 b0 0 0
vband1 b1 0 0

* REFERENCE CLOCK, 500 MHZ BEHIND 50 OHM, ONE RECEIVER A LINE
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 900p 2n)
rclk_s clk_source s_ref 50
rclk_x clk_source x_ref 50
xrefbuf_s s_ref en s0 vdd vss et_refbuf
xrefbuf_x x_ref en x0 vdd vss et_refbuf
cw_s0 s0 vss 20f
cw_x0 x0 vss 20f

* BIAS, ONE A LINE FROM THE SAME VCTRL
xbias_s vctrl en s_pbias s_nbias vdd vss et_bias
xbias_x vctrl en x_pbias x_nbias vdd vss et_bias

* SCHEMATIC LINE WITH ITS WIRE ESTIMATES
xslice_s1 s0 s1 s_tap1 s_lb1 b0 b1 s_pbias s_nbias vdd vdd vdd vss et_slice
xslice_s2 s1 s2 s_tap2 s_lb2 b0 b1 s_pbias s_nbias vdd vdd vdd vss et_slice
xslice_s3 s2 s3 s_tap3 s_lb3 b0 b1 s_pbias s_nbias vdd vdd vdd vss et_slice
xslice_s4 s3 s4 s_tap4 s_lb4 b0 b1 s_pbias s_nbias vdd vdd vdd vss et_slice
xslice_s5 s4 s5 s_tap5 s_lb5 b0 b1 s_pbias s_nbias vdd vdd vdd vss et_slice
xslice_s6 s5 s6 s_tap6 s_lb6 b0 b1 s_pbias s_nbias vdd vdd vdd vss et_slice
xloads_s1 s_tap1 s_lb1 vdd vss slice_loads
xloads_s2 s_tap2 s_lb2 vdd vss slice_loads
xloads_s3 s_tap3 s_lb3 vdd vss slice_loads
xloads_s4 s_tap4 s_lb4 vdd vss slice_loads
xloads_s5 s_tap5 s_lb5 vdd vss slice_loads
xloads_s6 s_tap6 s_lb6 vdd vss slice_loads
cw_s1 s1 vss 8f
cw_s2 s2 vss 8f
cw_s3 s3 vss 8f
cw_s4 s4 vss 8f
cw_s5 s5 vss 8f
cw_s6 s6 vss 8f

* EXTRACTED LINE
* The extraction holds the wires of each slice, so no estimate is added.
xslice_x1 x0 x1 x_tap1 x_lb1 b0 b1 x_pbias x_nbias vdd vdd vdd vss et_slice_ext
xslice_x2 x1 x2 x_tap2 x_lb2 b0 b1 x_pbias x_nbias vdd vdd vdd vss et_slice_ext
xslice_x3 x2 x3 x_tap3 x_lb3 b0 b1 x_pbias x_nbias vdd vdd vdd vss et_slice_ext
xslice_x4 x3 x4 x_tap4 x_lb4 b0 b1 x_pbias x_nbias vdd vdd vdd vss et_slice_ext
xslice_x5 x4 x5 x_tap5 x_lb5 b0 b1 x_pbias x_nbias vdd vdd vdd vss et_slice_ext
xslice_x6 x5 x6 x_tap6 x_lb6 b0 b1 x_pbias x_nbias vdd vdd vdd vss et_slice_ext
xloads_x1 x_tap1 x_lb1 vdd vss slice_loads
xloads_x2 x_tap2 x_lb2 vdd vss slice_loads
xloads_x3 x_tap3 x_lb3 vdd vss slice_loads
xloads_x4 x_tap4 x_lb4 vdd vss slice_loads
xloads_x5 x_tap5 x_lb5 vdd vss slice_loads
xloads_x6 x_tap6 x_lb6 vdd vss slice_loads

* MONITOR COPIES ON THE LAST SLICE OF EACH LINE
* Schematic and extracted copy share the input edge. One clock-input replica
* on dly stands in for the racer gates that it drives in et_phasemon, which
* have about the same gate area (0.6 um2).
xmon_s_sch s6 s_dly_sch s_dlb_sch b0 b1 s_pbias s_nbias vdd vss et_moncopy
xmon_s_ext s6 s_dly_ext s_dlb_ext b0 b1 s_pbias s_nbias vdd vss et_moncopy_ext
xmon_x_sch x6 x_dly_sch x_dlb_sch b0 b1 x_pbias x_nbias vdd vss et_moncopy
xmon_x_ext x6 x_dly_ext x_dlb_ext b0 b1 x_pbias x_nbias vdd vss et_moncopy_ext
xrace_s_sch s_dly_sch vdd vss et_clkload
xrace_s_ext s_dly_ext vdd vss et_clkload
xrace_x_sch x_dly_sch vdd vss et_clkload
xrace_x_ext x_dly_ext vdd vss et_clkload

* DATA REPLICA COPIES ON THE LAST SLICE OF EACH LINE
* Loaded as in et_datarep: the loop copy and the load half-stage drive
* nothing, and out drives an idle lane flop's data input and 30 fF of met2.
* Only the schematic copy gets the 8 fF estimate on its stage output, since
* the extraction holds that wire.
xrep_s_sch s6 s_rep_sch s_rst_sch s_rlb_sch s_rlm_sch b0 b1 s_pbias s_nbias vdd vss et_repcopy
xrep_s_ext s6 s_rep_ext s_rst_ext s_rlb_ext s_rlm_ext b0 b1 s_pbias s_nbias vdd vss et_repcopy_ext
xrep_x_sch x6 x_rep_sch x_rst_sch x_rlb_sch x_rlm_sch b0 b1 x_pbias x_nbias vdd vss et_repcopy
xrep_x_ext x6 x_rep_ext x_rst_ext x_rlb_ext x_rlm_ext b0 b1 x_pbias x_nbias vdd vss et_repcopy_ext
cw_rst_s_sch s_rst_sch vss 8f
cw_rst_x_sch x_rst_sch vss 8f
xflop_s_sch vss s_rep_sch s_rq_sch s_rqb_sch vdd vss et_saff
xflop_s_ext vss s_rep_ext s_rq_ext s_rqb_ext vdd vss et_saff
xflop_x_sch vss x_rep_sch x_rq_sch x_rqb_sch vdd vss et_saff
xflop_x_ext vss x_rep_ext x_rq_ext x_rqb_ext vdd vss et_saff
cw_rep_s_sch s_rep_sch vss 30f
cw_rep_s_ext s_rep_ext vss 30f
cw_rep_x_sch x_rep_sch vss 30f
cw_rep_x_ext x_rep_ext vss 30f

.control
set num_threads=1
op
let supply = v(vdd)
setplot const
let supply = op1.supply
let half = supply/2
let period = 2e-9
let tstep = period/50
let tstop = 12*period
destroy all

* A hop longer than 0.75 T between adjacent slices means the edge was lost
* and the next one taken, so the point reads as stalled.
let hop_max = 0.75*period
compose vpoints values 0.70 0.85 1.00

* BANDS AND VCTRL POINTS
let band = 0
while band < 4
  let point = 0
  while point < 3
    setplot const
    let vc = vpoints[point]
    let b0 = supply*(band - 2*floor(band/2))
    let b1 = supply*floor(band/2)
    alter vband0 dc = $&const.b0
    alter vband1 dc = $&const.b1
    alter vctrl dc = $&const.vc
    tran $&const.tstep $&const.tstop

* Each edge of the receiver output is followed down the line, one slice after
* the other, so a lost pulse cannot shift the pairing.
    foreach line s x
      foreach cycle 3 4 5 6
        let e = 0
        while e < 2
          if e = 0
            set edge = rise
            set other = fall
          else
            set edge = fall
            set other = rise
          end
          let at = vector(7)*0
          let hop = 0
          meas tran hop when v({$line}0)=$&half $edge=$cycle
          let at[0] = hop
          let ok = hop gt 0
          foreach k 1 2 3 4 5 6
            let hop = 0
            let from = at[$k - 1]
            meas tran hop when v({$line}$k)=$&half $edge=1 td=$&from
            let at[$k] = hop
            let ok = ok*(hop gt from)*(hop lt (from + hop_max))
          end

* MONITOR COPIES, INVERTING
          let to_end = at[6]
          let mon_sch = 0
          meas tran mon_sch when v({$line}_dly_sch)=$&half $other=1 td=$&to_end
          let mon_ext = 0
          meas tran mon_ext when v({$line}_dly_ext)=$&half $other=1 td=$&to_end
          let ok_sch = ok*(mon_sch gt to_end)*(mon_sch lt (to_end + hop_max))
          let ok_ext = ok*(mon_ext gt to_end)*(mon_ext lt (to_end + hop_max))

* REPLICA COPIES, NON-INVERTING
          let rep_sch = 0
          meas tran rep_sch when v({$line}_rep_sch)=$&half $edge=1 td=$&to_end
          let rep_ext = 0
          meas tran rep_ext when v({$line}_rep_ext)=$&half $edge=1 td=$&to_end
          let ok_rep_sch = ok*(rep_sch gt to_end)*(rep_sch lt (to_end + hop_max))
          let ok_rep_ext = ok*(rep_ext gt to_end)*(rep_ext lt (to_end + hop_max))

          let delay_ps = (at[5] - at[1])*1e12
          let mon_sch_ps = (mon_sch - to_end)*1e12
          let mon_ext_ps = (mon_ext - to_end)*1e12
          let rep_sch_ps = (rep_sch - to_end)*1e12
          let rep_ext_ps = (rep_ext - to_end)*1e12
          set text = "line $line band $&const.band vctrl $&const.vc cycle $cycle edge $edge"
          if ok = 1
            set text = "$text delay_ps $&delay_ps"
          else
            set text = "$text delay_ps stalled"
          end
          if ok_sch = 1
            set text = "$text mon_sch_ps $&mon_sch_ps"
          else
            set text = "$text mon_sch_ps stalled"
          end
          if ok_ext = 1
            set text = "$text mon_ext_ps $&mon_ext_ps"
          else
            set text = "$text mon_ext_ps stalled"
          end
          if ok_rep_sch = 1
            set text = "$text rep_sch_ps $&rep_sch_ps"
          else
            set text = "$text rep_sch_ps stalled"
          end
          if ok_rep_ext = 1
            set text = "$text rep_ext_ps $&rep_ext_ps"
          else
            set text = "$text rep_ext_ps stalled"
          end
          echo "$text"
          let e = e + 1
        end
      end
    end
    destroy all
    let point = point + 1
  end
  let band = band + 1
end
echo "ratio deck done"
quit
.endc

.end
