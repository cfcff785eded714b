# etalon-taps datasheet

etalon-taps is a ten-phase receive-clock DLL for SKY130 at 1.8 V. A forwarded clock of 400 to 600 MHz (500 MHz nominal) enters at ref_in, and eleven taps leave, tap 0 to tap 10, spaced T/10 with tap 10 one period after tap 0. The IP serves four pulse-width-coded receive lanes. A lane samples its data with the tap at 50% of the bit, where a pulse 35% high reads 1 and a pulse 65% high reads 0. Each lane's data passes through a replica of the clock's insertion path (receiver, gate, a copy of stage 0 and a tap buffer), so the sampling tap lands at 50% of the bit as the data reaches the lane flop. The lanes choose their taps outside the IP.

Ten current-starved stages span the period, with a stage in front that shapes the edge and a stage behind that only loads the last. Each stage has a 2-bit switched-capacitor band and is biased from the control voltage vctrl through an NMOS mirror, and a higher vctrl gives a shorter delay. A three-state PFD compares loop buffer 0 with loop buffer 10 and drives a current-steering pump into one cap_mim_m3_1 filter capacitor. The loop locks to exactly one period because of its pulse-swallow start. The release flop that lets the PFD out of reset is clocked from the PFD's own reference net and cleared while start is low, so line edge k is always compared with reference edge k+1. A phase monitor reports whether the line is early, whether the phase error lies inside its window (inwin), and whether the tap pattern is that of a lock at two periods (harmonic). A reference detector (ref_ok) and a TSPC divide-by-8 (clk_logic, 50 to 75 MHz) complete the analog top, `et_dll`.

The logic, `et_ctrl`, is SystemVerilog for sky130_fd_sc_hd. It runs on clk_logic and holds the start-up sequencer, the band search, lock and loss-of-lock detection, standby control and an APB3 register block on pclk. The band is chosen by a two-step binary search for the slowest band whose line reads early with vctrl preset to vmid (0.85 V), so the loop closes at or below vmid, where its gain and headroom are best.

## Use

The reference must run at ref_in before the logic can act, since clk_logic is the reference divided by 8. We bring the IP up as follows:

1. Release rst_n and presetn with the reference running.
2. Write CONFIG if the lock counts differ from their reset values, and CTRL.band_override with override_band if the band is known and the search is to be skipped.
3. Set CTRL.enable. The sequencer presets vctrl to vmid for 8 logic cycles and until ref_ok is high, searches the band in two trials of 6 logic cycles, closes the loop and counts good monitor samples (inwin with no harmonic pattern). The first two samples after closing are dropped.
4. Wait for the lock pin or STATUS.lock. It rises after lock_count consecutive good samples. If 32 logic cycles pass without lock, the sequencer tries the adjacent band once, and then stops in FAIL with cal_fail raised and the pump off. Clearing enable leaves FAIL.

Lock falls after unlock_count consecutive misses or one harmonic sample. With auto_relock set (its reset value) the sequencer then restarts from the preset with a full search, and STATUS.loss_count counts the loss. A loss of ref_ok clears lock at once, because it is latched without a clock and holds start and pump_en low. When the reference returns, the loop restarts from the preset in the band it had.

Standby is requested by setting CTRL.standby. It is taken from ACQUIRE or LOCKED, so a request made earlier waits for the sequencer to get there. The analog controls fall in this order: pump_en (and lock), start, one logic cycle for the line to drain, then bias_en. vctrl and the band code are held, and the reference must keep running so that the divider and the logic can wake the loop. Clearing CTRL.standby wakes it. bias_en rises from the first synchroniser stage, so the bias settles while the request crosses the second, start follows at the next logic edge and pump_en one cycle later. Lock is raised after wake_lock_count good samples. A wake that does not lock within 32 logic cycles gets one restart with a full search before FAIL.

CTRL and CONFIG reach clk_logic through 2-flop synchronisers. Every field except enable and standby must be written while the sequencer does not use it.

## Pins

### Analog top et_dll

Every supply pin is at the same 1.8 V supply. The rails are split by block group so that the line is kept apart from the buffers' switching current and each group's power can be measured.

| Pin | Direction | Level | Function |
|---|---|---|---|
| ref_in | input | 1.8 V CMOS | Forwarded reference clock, 400 to 600 MHz |
| tap0 to tap10 | output | 1.8 V CMOS | Line taps. Tap k rises k·T/10 after tap 0. Each is sized for one lane flop's clock input and 150 um of met2 |
| data_in0 to data_in3 | input | 1.8 V CMOS | Lane data |
| data_out0 to data_out3 | output | 1.8 V CMOS | Lane data through the insertion-path replica, for the lane flop's data input |
| clk_logic | output | 1.8 V CMOS | Reference divided by 8, the clock of et_ctrl |
| band0, band1 | input | 1.8 V CMOS | Band code, from et_ctrl |
| start | input | 1.8 V CMOS | Opens the line's input gate, synchronised to falling reference edges. Low stops the line and resets the PFD and the monitor |
| preset | input | 1.8 V CMOS | Switches vctrl to vmid (0.85 V) through a kit-resistor divider |
| pump_en | input | 1.8 V CMOS | Steers the pump currents into vctrl. Low steers them to the dump node and holds vctrl |
| bias_en | input | 1.8 V CMOS | Enables the bias. Low cuts the mirror current and parks the line as static CMOS |
| early | output | 1.8 V CMOS | The line was early (DN before UP) at the last PFD event |
| inwin | output | 1.8 V CMOS | The phase error at the last PFD event lay inside the monitor window |
| harmonic | output | 1.8 V CMOS | The harmonic samplers read the pattern of a lock at two periods |
| ref_ok | output | 1.8 V CMOS | Reference detector. Falls about 20 ns after the reference stops |
| vctrl | analog | analog, 0.60 to 1.05 V window | Control voltage, for observation only |
| vdd_line | supply | 1.8 V | Stages and bias |
| vdd_branch | supply | 1.8 V | Line receiver and swallow gate |
| vdd_tap | supply | 1.8 V | Tap buffers |
| vdd_loop | supply | 1.8 V | Loop buffers and their dummy loads |
| vdd_rep | supply | 1.8 V | Data replicas |
| vdd_pump | supply | 1.8 V | PFD, pump and filter preset |
| vdd_mon | supply | 1.8 V | Phase monitor and harmonic samplers |
| vdd_div | supply | 1.8 V | Divider and reference detector |
| vss | supply | 0 V | Ground |

### Logic et_ctrl

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk_logic | input | 1.8 V CMOS | Divided reference from et_dll |
| rst_n | input | 1.8 V CMOS | Chip reset, active low, synchronised to clk_logic |
| pclk | input | 1.8 V CMOS | APB clock |
| presetn | input | 1.8 V CMOS | APB reset, active low, synchronised to pclk |
| psel, penable, pwrite | input | 1.8 V CMOS | APB3 control |
| paddr[3:0] | input | 1.8 V CMOS | APB3 address |
| pwdata[31:0] | input | 1.8 V CMOS | APB3 write data |
| prdata[31:0] | output | 1.8 V CMOS | APB3 read data |
| pready | output | 1.8 V CMOS | Always high (no wait states) |
| pslverr | output | 1.8 V CMOS | Raised for an unmapped address and for a write to STATUS |
| early, inwin, harmonic, ref_ok | input | 1.8 V CMOS | From et_dll, asynchronous, synchronised to clk_logic |
| band[1:0] | output | 1.8 V CMOS | To band1 and band0 of et_dll |
| start, preset, pump_en, bias_en | output | 1.8 V CMOS | To et_dll |
| lock | output | 1.8 V CMOS | Lock flag |
| cal_fail | output | 1.8 V CMOS | Calibration failed, the sequencer is in FAIL |

## Registers

The register block is APB3 on pclk with no wait states. CTRL is at 0x0, STATUS at 0x4 and CONFIG at 0x8. pslverr is raised for every other address and for a write to STATUS. Bits not listed read 0 and ignore writes. The state codes are RESET 0, PRESET 1, SEARCH 2, CLOSE 3, ACQUIRE 4, LOCKED 5, STANDBY 6, WAKE 7 and FAIL 8.

| Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| CTRL | enable | 0 | RW | 0 | Runs the sequencer from PRESET. Low returns it to RESET |
| CTRL | standby | 1 | RW | 0 | Standby request. Clearing it wakes the loop |
| CTRL | auto_relock | 2 | RW | 1 | A loss of lock restarts from PRESET with a full search. When clear, the sequencer returns to ACQUIRE in the same band |
| CTRL | band_override | 3 | RW | 0 | Use override_band and skip the search |
| CTRL | override_band | 5:4 | RW | 0 | Band used while band_override is set |
| STATUS | lock | 0 | RO | 0 | Lock flag, as on the pin |
| STATUS | cal_fail | 1 | RO | 0 | Calibration failed, as on the pin |
| STATUS | ref_ok | 2 | RO | 0 | Reference detector output, two pclk cycles late |
| STATUS | state | 7:4 | RO | 0 | Sequencer state |
| STATUS | band | 9:8 | RO | 0 | Band in use |
| STATUS | loss_count | 23:16 | RO | 0 | Losses of lock since reset, saturating at 255 |
| CONFIG | lock_count | 3:0 | RW | 4 | Consecutive good samples that raise lock (0 acts as 1) |
| CONFIG | wake_lock_count | 7:4 | RW | 2 | The same after a wake |
| CONFIG | unlock_count | 11:8 | RW | 4 | Consecutive misses that clear lock (0 acts as 1) |

STATUS fields cross from clk_logic to pclk through 2-flop synchronisers, and loss_count crosses in Gray code.

## Operating conditions

| Parameter | Min | Typical | Max |
|---|---|---|---|
| Supply, every rail | 1.71 V | 1.8 V | 1.89 V |
| Temperature | -40 °C | 25 °C | 105 °C |
| Reference frequency | 400 MHz | 500 MHz | 600 MHz |
| Logic clock (clk_logic) | 50 MHz | 62.5 MHz | 75 MHz |

The testbenches drive the reference and the lane data from 50 ohm sources with 100 ps edges. Every tap drives a lane flop's clock input and 30 fF for 150 um of met2, and every data output drives a lane flop's data input and 30 fF. Tap 5 clocks the whole flop that samples lane 0's replica.

Sign-off simulates three corners:

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 25 °C | typical |
| ss | ss | 1.71 V | 105 °C | high |
| ff | ff | 1.89 V | -40 °C | low |

The other crossings that the supply and temperature ranges allow (ss cold, ff hot at 1.71 V, and each process corner with the opposite passives) were run outside sign-off on the line and on the block testbenches. They are reported in "Crossings outside CI" and summarised under Misses below.

## Characteristics

Each figure names where it comes from:

- **Extracted line.** A transistor testbench in ngspice in which the drawn block `et_line` (the line, its buffers, the data replicas' delay copies and the monitor's delay copy) is simulated from Magic's capacitance-only extraction with parallel fingers merged, and every other block is an xschem schematic with junction areas and estimated wire loads.
- **Model.** The sampled z-domain loop model, whose parameters are measured at the corner by block testbenches on the same netlists, so on the extracted line.
- **Schematic.** A transistor testbench of schematic blocks alone, with junction areas and estimated wire loads.
- **RTL.** et_ctrl simulated in Icarus, closed around the loop model.

Unless a row says otherwise, its figures come from the spec check of b34b81d (`signoff run signoff/etalon.toml` on commit b34b81d), and the clean-clone CI run of 0478ed7 gave every one of them again. A figure in bold misses its limit. An empty cell is a corner at which the row is not judged. Because only the line is drawn, signoff reports a met row of this configuration as met on the schematic.

### Line

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Shortest line delay in the control window (delay_short) | at most 1.67 ns | 1.155 | 1.548 | 0.808 | extracted line, line testbench |
| Longest line delay in the control window (delay_long); at tt and ss a single edge timed at vctrl 0.60 V, where the line loses pulses, so not a delay at which the line runs | at least 2.5 ns | 9.59 | 12.58 | 5.87 | extracted line, line testbench |
| Least overlap of adjacent bands (band_overlap); taken over single-edge times that include vctrl 0.60 V, where the line loses pulses | at least 10% | 98.23 | 97.68 | 98.23 | extracted line, line testbench |
| Tap error against k/10 of the tap-10 delay, 20 mismatch seeds (tap_spacing) | within ±20 ps | -6.47 to +6.75 | | | extracted line, line testbench |
| Tap error without mismatch (tap_error_systematic) | within ±5 ps | -1.71 | -1.00 | -2.33 | extracted line, line testbench |
| Data replica output against tap 0 (replica_offset) | within ±20 ps | -5.65 | -7.76 | -4.48 | extracted line, line testbench |
| The same, 20 mismatch seeds (replica_offset_mismatch) | within ±20 ps | -14.64 to +0.51 | | | extracted line, line testbench |
| Data replica high-time error, worse of the 35% and 65% pulses (replica_width) | within ±20 ps | +0.63 | +8.59 | -2.24 | extracted line, line testbench |
| The same, 20 mismatch seeds (replica_width_mismatch) | within ±20 ps | -12.35 to +11.65 | | | extracted line, line testbench |

The line testbench also gives the 500 MHz lock point in the band that the search picks. It lies in band 1 at 0.837 V with a line gain of 6.77 ns/V at tt, in band 0 at 0.883 V with 5.03 ns/V at ss, and in band 3 at 0.795 V with 8.29 ns/V at ff.

### Loop

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Transistor loop locks and holds, released from 0.7 T and 1.3 T (lock_typical at tt, lock_corners) | locks | yes, 62 and 44 cycles | yes, 80 and 40 cycles | yes, 53 and 42 cycles | extracted line, loop testbench |
| Static phase error of tap 10, settled, after each release (static_phase_error) | within ±120 ps | -3.5, -3.5 | -5.8, -9.4 | +3.5, +3.4 | extracted line, loop testbench |
| Closed-loop bandwidth over 400 to 600 MHz, lowest (bandwidth_low) | at least 3 MHz | 16.25 | 6.41 | 27.94 | model |
| Closed-loop bandwidth over 400 to 600 MHz, highest (bandwidth_high) | at most 40 MHz | 20.08 | 13.42 | 30.41 | model |
| Added random jitter at tap 10, 1 to 250 MHz, an estimate from simulated sensitivities and device noise (random_jitter) | at most 6 ps rms | | 1.02 | | model |
| The same, stretch bound (random_jitter_stretch) | at most 4 ps rms | | 1.02 | | model |
| Tap-10 displacement for 10 mV peak, 50 MHz supply ripple on every rail (supply_ripple) | at most 30 ps pk-pk | 29.4 | **34.5** | 20.9 | extracted line, ripple testbench |
| Model against transistors after a 0.2 UI step, largest gap as a share of the step (model_agreement) | at most 20% | 15.98 | **20.45** | 9.49 | model and extracted line, step testbench, clean-clone CI of c9313ea |
| Wrong PFD pairings in the first three events after a start (start_pairing) | 0 | 0 | **no figure** | 0 | extracted line, start testbench |
| Monitor window at 500 MHz, line-early edge, magnitude (monitor_window_early) | 50 to 110 ps | 89.7 | 88.5 | 98.5 | extracted line, monitor testbench, `signoff sim` of a837e3e |
| Monitor window at 500 MHz, line-late edge, magnitude (monitor_window_late) | 50 to 110 ps | 97.7 | 94.4 | 104.7 | the same |
| Monitor events within 20 ps of zero error that read outside the window, at the 400, 500 and 600 MHz lock points (monitor_zero_misses) | 0 | 0 of 35 | 0 of 33 | 0 of 34 | the same |
| Monitor events within 120 ps of lock that read the harmonic pattern (monitor_harmonic) | 0 | 0 | 0 | 0 | the same |
| Phase error at which early changes sign at 500 MHz (monitor_early_flip) | within ±20 ps | -2.0 | -2.4 | -1.7 | the same |
| vctrl from either rail to within 10 mV of the preset level (preset_settling) | at most 106 ns | 50.0 | 64.5 | 38.3 | schematic (filter, pump and bias), preset deck of the model testbench |
| Cold start from either rail, band search included (cold_start, stretch) | at most 600 cycles | 278 | **no figure** | 310 | model with et_ctrl in Icarus, clean-clone CI of c9313ea |
| Cold start at 600 MHz from vctrl at 0 V, band search included, reference cycles to the lock flag (outside sign-off) | | | 305.7 | | extracted line with et_ctrl co-simulated, `make coldstart` on a837e3e |

The loop cycles count reference cycles until the error stays within 5% of its release value. The start testbench runs ten cases at each corner: 400 and 600 MHz, fastest and slowest band, line delay below and above T, and the slowest band at the bottom of the window (0.60 V). The cold start runs at 400, 500 and 600 MHz from each rail, and the row takes the slowest. Because ss gives no figure, signoff records the cold start row as not measured, and the tt and ff figures are those that the model testbench printed. On transistors the 600 MHz start at ss picks band 0, raises lock at vctrl 0.985 V and keeps the error within 22.0 ps over the 64 cycles after it.

The monitor's window is measured at the 400, 500 and 600 MHz lock points, each in the band that the search picks at that rate. Its delay copy runs on the line's bias, so the window scales with the period. At 600 MHz it spans -73.1/+80.4 ps at tt, -59.2/+77.5 ps at ss and -81.3/+86.5 ps at ff, and at 400 MHz -113.6/+126.6 ps at tt and -104.2/+116.7 ps at ss. At ff and 400 MHz the early edge lies between 114.0 and 128.6 ps, where the sweep placed no event.

The random jitter figure is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in transient. The model testbench at ss senses the noise of each switching node with `.noise`, weights it by the node's kicked delay sensitivity, and passes each source through the loop's transfer at the ss lock point. The method and its assumptions are given in "Random jitter at tap 10". By source, in ps rms from 1 to 250 MHz:

| Source | ss |
|---|---|
| Bias and vctrl | 0.84 |
| Line thermal | 0.37 |
| Pump | 0.33 |
| Reference buffer and loop buffers | 0.21 |
| Tap buffer | 0.13 |
| Line flicker | 0.11 |
| **Total** | **1.02** |

### Standby and wake

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Phase error when lock rises after 10 us of standby at 105 °C (wake_phase_error) | within ±120 ps | 6.4 | 33.3 | 15.2 | model with et_ctrl in Icarus |
| Reference cycles from wake to lock after 10 us of standby at 105 °C (wake_lock) | at most 128 | 58 | 64 | 58 | model with et_ctrl in Icarus |
| Standby entry in order, band code and vctrl kept, relock within 128 cycles with the error within ±120 ps over the 64 cycles after lock, on transistors (wake_transistors) | relocks | yes | yes | yes | extracted line with et_ctrl co-simulated, wake testbench |
| Band held through standby, and vctrl change from pump off to pump on | | band 1, -0.011 mV | band 0, -0.034 mV | band 3, +0.004 mV | the same |
| Reference cycles from wake to the lock flag | at most 128 | 63.4 | 67.5 | 59.3 | the same |
| Worst phase error over the 64 cycles after the lock flag | within ±120 ps | -19.1 ps | -21.4 ps | +11.4 ps | the same |
| Reference paused 40 ns: lock cleared at once, relock at one period with the error within ±120 ps (wake_pause) | relocks | yes | yes | yes | the same, before the standby |
| After the pause: cycles from ref_ok back to lock, line delay, worst error over 16 cycles | | 156, 0.999 T, -7.1 ps | 172, 0.998 T, -10.4 ps | 172, 1.005 T, +20.3 ps | the same, before the standby |

The wake rows of the model run each corner's process and supply at 105 °C, with the hold leakage, preset and window edges measured there.

The wake figures come from the clean-clone CI run of c9313ea, the model's wake rows too. The wake testbench runs the analog top with et_ctrl itself co-simulated in ngspice through Icarus, with an APB host that writes the registers, in one run. The logic starts in the band that the shared band pick finds on transistors (et_ctrl's own search, run by `benches/band.sp`), by override, so it presets vctrl to vmid, closes the loop and raises lock without a search. The reference then stops low after 205 cycles, after the first lock at every corner, and returns 40 ns later. ref_ok falls and lock falls with it, and when the reference returns the logic restarts from the preset in the band it had. One pclk cycle after that relock the host requests standby, and the logic takes pump_en, start and then bias_en down one logic cycle apart, after the 16 cycles judged for the pause. The host wakes the loop one pclk cycle after bias_en falls, so the line is parked for about 60 ns with the bias off, and the run ends 64 cycles after the wake's lock. The standby is shortened from the specification's 10 us to keep the run short, so the droop of vctrl over a long standby is left to the model's wake rows, which use the measured hold leakage.

### Power

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Analog power at 500 MHz, locked, every tap loaded, four lanes toggling (analog_power) | at most 6 mW | **11.19** | | | extracted line, power testbench |
| Analog supply current in standby, reference and lanes running (standby_current) | at most 50 uA | 16.9 | | | extracted line, power testbench |
| Logic power at typical, 75 MHz clk_logic and 100 MHz pclk, input activity 0.1 a pclk cycle (logic_power, reported) | none | 1.207 | | | routed et_ctrl, OpenROAD flow, flow testbench in the clean-clone CI run of 0478ed7 |

### Logic

| Row | Limit | Figure | Source |
|---|---|---|---|
| Cases of the logic testbench (logic_cases) | at least 6 | 18 | RTL, cocotb around the loop model |
| Failed cases (logic_failures) | 0 | 0 | RTL, cocotb around the loop model |
| Outputs unknown after reset (logic_reset) | 0 | 0 | RTL, Icarus reset test |
| Setup slack at the slow corner, 5% derate (flow_setup_slow) | at least 0 ns | 0.231 ns | routed et_ctrl, OpenROAD flow |
| Hold slack at the slow corner, 5% derate (flow_hold_slow) | at least 0 ns | 0.273 ns | routed et_ctrl, OpenROAD flow |
| Setup slack at the fast corner, 5% derate (flow_setup_fast) | at least 0 ns | 2.040 ns | routed et_ctrl, OpenROAD flow |
| Hold slack at the fast corner, 5% derate (flow_hold_fast) | at least 0 ns | 0.100 ns | routed et_ctrl, OpenROAD flow |
| Violations after detailed routing (flow_routing) | 0 | 0 | routed et_ctrl, OpenROAD flow |

The logic rows have no process corner. The flow figures come from the flow testbench in the clean-clone CI run of 0478ed7, and `signoff run signoff/etalon.toml --release` on the same commit gave them again. The flow runs the kit's stock OpenROAD-flow-scripts flow for sky130hd and then times the routed block one corner at a time: ss_n40C_1v60 with sky130A's max extraction rules and ff_n40C_1v95 with its min rules, clk_logic at 13.33 ns (the 600 MHz reference) and pclk at 10 ns. The worst setup path at both corners is the combinational APB read from paddr to prdata, and the worst hold check is the removal of the bus reset at the pclk status synchroniser.

### Drawn line on its own

The line configuration (`signoff run signoff/line.toml`) judges the drawn block alone. In the clean-clone CI runs of ca1fde9 and 0478ed7 it found no DRC error in KLayout's deck or in Magic's full rules and an LVS match in netgen, and gave the figures below.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Shortest tap-0 to tap-10 delay, fastest band at 1.05 V, every tap loaded (line_delay_short) | at most 1.67 ns | 1.161 | 1.555 | 0.808 | extracted line, line testbench of the line configuration |

The fast end meets its limit at every corner, but signoff does not count the row as met, because the testbench holds the line's receiver, bias and loads as schematics (see Misses).

## Area and power

| Block | Area | Source, run |
|---|---|---|
| et_line, drawn (twelve stages with their tap and loop buffers, four data replica copies, the monitor copy) | 535.64 x 33.84 um, 18,123 um² | drawn layout, `make layout` in the build of b34b81d |
| et_ctrl, placed and routed on sky130_fd_sc_hd (669 cells without well taps, 40% core utilisation) | 7,780 um² of cells in a 16,116 um² core | routed block, flow testbench in the clean-clone CI run of 0478ed7 |

The other analog blocks (line receiver, swallow gate, bias, PFD, pump, filter, monitor logic, reference detector, divider, the replicas' receivers and gates) are not drawn, so the area of the whole analog top is not known.

The power testbench locks the analog top at 500 MHz at tt with every tap loaded and the four lanes toggling with 35% and 65% pulses, and reads each rail's mean current over 32 reference cycles. It then enters standby in the sequencer's order (pump_en, start, then bias_en) with the reference and the lanes still running, and reads the standby current. The lane flops and their wires are on a supply of their own and are not counted. The figures are from the extracted line with the other blocks as schematics, in the spec check of b34b81d.

| Rail | Blocks | Power at tt (mW) |
|---|---|---|
| vdd_line | stages and bias | 4.67 |
| vdd_rep | data replicas | 2.78 |
| vdd_tap | tap buffers | 1.21 |
| vdd_loop | loop buffers and dummy loads | 1.04 |
| vdd_pump | PFD, pump and filter preset | 0.71 |
| vdd_mon | phase monitor and harmonic samplers | 0.51 |
| vdd_branch | line receiver and swallow gate | 0.17 |
| vdd_div | divider and reference detector | 0.10 |
| **all rails** | | **11.19** |

In standby the analog rails draw 16.9 uA at tt (power testbench, same run). The routed logic takes 1.207 mW at typical with both clocks at their timed rates and an input activity of 0.1 transitions a pclk cycle (flow testbench in the clean-clone CI run of 0478ed7), 0.61 mW of it in its registers and 0.41 mW in its clock tree.

## Misses and open items

Every item below stands in the pending list of the sign-off, so the verdict of both configurations is at best SIGNOFF OPEN. Each gives the reason and the best figure. Under the release bars (`signoff run --release` on 0478ed7) both configurations gave SIGNOFF FAIL, the line configuration for line_delay_short alone and the top for the five specification items and the release fault below, and for nothing else.

- **Analog power (analog_power).** 11.19 mW at tt against 6 mW. The band switches that hold the supply ripple row carry most of each stage's switched charge. Three attempts with smaller switches on the resized line took 7.91 to 10.48 mW on the schematic, and each lost the supply ripple row at ss (40.6, 31.3 and 33.1 ps), as recorded in "Design failures" under "Analog power of the resized line". The data replicas' delay copies cannot be scaled down with their loads, because their 2 um band capacitors are already at the kit's minimum for cap_mim_m3_1. The line would need less swing or fewer stages at the same supply sensitivity.
- **Supply ripple at ss (supply_ripple).** 34.5 ps against 30 ps, with 29.4 ps at tt and 20.9 ps at ff. The extracted line runs 1.1 to 1.3 times slower than its schematic, and its supply sensitivity in picoseconds grows with it. No circuit that cuts the line's supply sensitivity at its source has been tried on the extraction yet.
- **Model agreement at ss (model_agreement).** 20.45% against 20% in the clean-clone CI run of c9313ea, with 15.98% at tt and 9.49% at ff. The gap comes from the 0.8 T release, which starts at vctrl 1.004 V in band 0, near the top of the window, because at ss the 500 MHz lock sits above vmid (see Range margin below).
- **Monitor window at 400 MHz.** The window is held within 50 to 110 ps at 500 MHz, but at 400 MHz it reaches 126.6 ps at tt and 116.7 ps at ss, so a lock raised at 400 MHz can stand for an error of up to about 127 ps, past the ±120 ps of static_phase_error. The delay copy follows the line's bias and so the period. No row of the specification bounds it, and it stands in the pending list.
- **Start pairing at ss (start_pairing) and pulses at the bottom of the window.** At ss the start testbench's bottom case (600 MHz, band 3, vctrl 0.60 V) passes one pulse and then stalls, so it has one PFD event of the three that the row judges, the testbench stops, and the row has no figure at ss. The design aim that no pulse is lost anywhere in the control window (0.60 to 1.05 V) is missed at every corner. In the same run the bottom case loses its first pulse at tt (400 and 600 MHz) and at ff (600 MHz) and passes one edge to tap 10 in ten reference cycles. The PFD then holds UP, so those cases count no wrong pairing, and only ff at 400 MHz passes every pulse. At the bottom of the window the slow bands hold two to five periods, each starved inverter needs about half a reference period to swing, and the pulses narrow and die. Three sizes of the bias floor leg (0.42/5, 0.42/2.5 and 0.42/1.5 um) were tried on the schematic and all stalled at 0.60 V at tt ("Design failures", "Pulses lost at the bottom of the window in the slowest band"). The loop's lock points lie between 0.75 and 0.99 V over the corners and rates (model), where no testbench loses a pulse.
- **Planted release fault.** In the same run the release flop clocked at the line input gave 2 wrong pairings at tt and 3 at ff in the start testbench, against 0 without it. Because start_pairing already fails at ss without the fault, signoff credits no catch until that row passes at every corner. The two other planted faults were caught (the quartered filter capacitor by bandwidth_high at 57.8 MHz at ff, and lock after one sample by logic_failures with 17 failed cases). In the clean-clone CI run of 0478ed7 a third, the bias register of the sequencer without its hold term, so that bias_en falls with pump_en while edges are still in the line, was caught by logic_failures with 7 failed cases of 18.
- **Range margin at ss.** The design aims of the review are missed at ss, although the range row itself is met. The shortest delay is 1.548 ns against the 1.50 ns aimed for. No band is early at vmid at 500 MHz (band 0 reads 2.18 ns), so the search ends in band 0 and the lock sits above vmid at 0.883 V. The 600 MHz lock sits at 0.989 V, 61 mV below the top of the window against 80 mV. In the model with et_ctrl around it, the cold start at 600 MHz from the low rail ends in band 3 paired at two periods and raises cal_fail, so the cold_start row has no figure at ss. On transistors with et_ctrl co-simulated the same start from vctrl at 0 V picks band 0 and raises lock after 305.7 reference cycles (`make coldstart` on a837e3e), so the transistors do not share the model's failure. Three attempts at the extraction ratio before the line was drawn are recorded in "Design failures" under "Extracted stage slower than the range margin allows".
- **Crossings.** Outside sign-off the line testbench ran again on the extraction at the four crossings, on commit 8f5e814 ("Crossings outside CI"). At ss cold, bands 2 and 3 pass no edge to tap 10 at vctrl 0.60 V, so the band overlap is not judged there (lock in band 0 at 0.839 V, shortest delay 1.373 ns). The other three crossings hold every line row. The unit testbenches of the resized bias, pump, data replica and monitor ran at the crossings on the schematic sizes of commit 5ea2efe and left these open: at ss cold the pump's UP current is 10.3% below DN at vmid and 11.8% at 1.05 V, against the 10% that the loop needs, and the bias poles lie at 11.5 to 16.7 MHz, inside the loop's 3 to 40 MHz. The PFD and preset testbenches have not run on the resized pump and bias, and the line with mismatch and the loop, start, monitor, ripple and power testbenches ran at no crossing.
- **Line configuration (line_delay_short).** The drawn line's fast end meets 1.67 ns at every corner (0.808 to 1.555 ns, table above), but its testbench holds the line receiver, the bias and the lane and loop-buffer loads as schematics, and a configuration of kind analog judges a row only on drawn cells. Signoff therefore fails the item as met on the schematic. Those blocks are not drawn, and drawing them, or feeding the line without them, is open.
- **Unit testbenches.** Faults found in the unit testbenches during the crossings are not mended. The bias testbench prints a table and checks no measure. The pump testbench holds ok high in its disabled case, so its disabled supply current reads the enabled current (58 uA at tt). The line testbench's first sweep point runs 25 ns, too short for 0.60 V at ss cold, and it pairs edges by count, so lost pulses read as delays.

## Plots

- ![Line tuning](tuning.png) Line delay from tap 0 to tap 10 against vctrl in each band at tt, ss and ff, with the 1.67 to 2.5 ns range shaded. It comes from the line testbench's sweep in the spec check of ab58c02, on the schematic, before the line was drawn, so it does not show the extracted line, whose stages are 9 to 31% slower ("Extraction of the line", "Extraction ratio of the stage").
- ![Lock transient](lock.png) vctrl and the tap-10 phase error of the transistor loop at tt, released from 0.7 T and 1.3 T. It comes from the loop testbench in the clean-clone CI run of 1c708e1, on the schematic, before the line was resized, so its lock point and settling differ from the loop rows above.
- ![Jitter by source](noise.png) Jitter density at tap 10 by source at ss, an estimate from simulated sensitivities and device noise. It comes from the standalone noise run on the schematic netlists of 88e532a with typical loop parameters, whose total is 1.88 ps rms. The figure of random_jitter (1.02 ps rms) is the model testbench's own estimate on the extracted line. The method and the breakdown are in "Random jitter at tap 10".
- ![Line layout](line_layout.png) The drawn block et_line, cut at cell edges into three strips for the picture (KLayout, from the block's GDS).
