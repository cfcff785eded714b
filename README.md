# etalon-taps

etalon-taps is a ten-phase receive-clock DLL IP for SKY130 at 1.8 V and 500 MHz, designed at transistor level. A forwarded clock of 400 to 600 MHz enters, and eleven taps spaced T/10 leave (tap 10 one period after tap 0), for four pulse-width-coded receive lanes that each sample at 50% of the bit, their data passed through a replica of the clock's insertion path. The loop locks to one period with a pulse-swallow start, picks one of four bands with a binary search at vmid, and is started, put in standby and woken by its register block, et_ctrl.

```
ref_in ─┬─► et_refbuf ─► et_swallow ─► stage 0 ─► stage 1 … stage 10 ─► stage 11 (load only)
        │               (sync, gate,      each stage: et_tapbuf ─► tap k (lane flop + 150 um met2)
        │                release flop)                et_tapbuf ─► loop buffer k
        ├─► et_refdet ─► ref_ok
        ├─► et_div8 ─► clk_logic
        └─► (data_in per lane) et_datarep ─► replica copy k ─► data_out
 et_pfd (REF = loop buffer 0, FB = loop buffer 10) ─► et_pump ─► vctrl (et_filter) ─► et_bias ─► every stage
 harmonic samplers (et_saff on loop buffer 0) ─► et_phasemon ⇄ monitor copy ─► early, inwin, harmonic
```

## Results

Each row names the bench that made its figure and the run: `spec` is the spec check of b34b81d, `ci` the clean-clone CI run of c9313ea, `sim` a `signoff sim` of a837e3e; the paragraphs below the table say what each source means, and misses are in bold.

| Row | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Line delay, shortest in the window | at most 1.67 ns | 1.155 | 1.548 | 0.808 | extracted line, `line`, spec |
| Line delay, longest in the window (tt and ss: one edge timed at vctrl 0.60 V, where the line loses pulses, so not a delay at which it runs) | at least 2.5 ns | 9.59 | 12.58 | 5.87 | extracted line, `line`, spec |
| Band overlap (over single-edge times that include vctrl 0.60 V, where the line loses pulses) | at least 10% | 98.2 | 97.7 | 98.2 | extracted line, `line`, spec |
| Static phase error (row 2) | within 120 ps | -3.5, -3.5 | -5.8, -9.4 | +3.5, +3.4 | extracted line, `loop`, spec |
| Tap error with mismatch, 20 seeds (row 3) | within 20 ps | -6.47 to +6.75 | | | extracted line, `line`, spec |
| Systematic tap error (R3) | within 5 ps | -1.71 | -1.00 | -2.33 | extracted line, `line`, spec |
| Data replica against tap 0 (R2) | within 20 ps | -5.65 (mismatch -14.64 to +0.51) | -7.76 | -4.48 | extracted line, `line`, spec |
| Data replica width error, 35% and 65% pulses (R33) | within 20 ps | -0.38, +0.63 (mismatch -12.35 to +11.65) | +8.20, +8.59 | -2.24, -1.18 | extracted line, `line`, spec |
| Random jitter at tap 10 (row 4), an estimate from simulated sensitivities and device noise | at most 6 ps rms (stretch 4) | | 1.02 | | model, `model`, spec |
| Supply ripple, 10 mV at 50 MHz (row 5) | at most 30 ps pk-pk | 29.4 | **34.5 (miss)** | 20.9 | extracted line, `ripple`, spec |
| Closed-loop bandwidth, 400 to 600 MHz (row 6) | 3 to 40 MHz | 16.25 to 20.08 | 6.41 to 13.42 | 27.94 to 30.41 | model, `model`, spec |
| Wake after 10 us of standby at 105 °C (row 7) | within 120 ps, 128 cycles | 6.4 ps, 58 | 33.3 ps, 64 | 15.2 ps, 58 | model, `model`, ci |
| Analog power at 500 MHz (row 8) | at most 6 mW | **11.19 (miss)** | | | extracted line, `power`, spec |
| Standby current, lanes toggling (row 8) | at most 50 uA | 16.9 | | | extracted line, `power`, spec |
| Cold start from either rail, band search included (stretch) | at most 600 cycles | 278 | no figure | 310 | model with et_ctrl in Icarus, `model`, ci |
| Cold start at 600 MHz from vctrl at 0 V, band search included (outside CI) | lock raised | | yes, 305.7 cycles, band 0, -22.0 ps | | extracted line with et_ctrl co-simulated, `coldstart`, sim |
| Loop locked from 0.7 T and 1.3 T | settles and holds | yes, 62 and 44 cycles | yes, 80 and 40 cycles | yes, 53 and 42 cycles | extracted line, `loop`, spec |
| Model against transistors, 0.2 UI step | at most 20% | 15.98 | **20.45 (miss)** | 9.49 | model and extracted line, `step`, ci |
| Wrong PFD pairings after a start (R1, R17, R28) | 0 | 0 of 10 | **no figure (miss)** | 0 of 10 | extracted line, `start`, spec |
| Monitor window edges at 500 MHz, early and late, magnitudes (R19) | 50 to 110 ps | 89.7, 97.7 | 88.5, 94.4 | 98.5, 104.7 | extracted line, `monitor`, sim |
| Monitor events within 20 ps of zero error that read outside, 400, 500 and 600 MHz (L6) | 0 | 0 of 35 | 0 of 33 | 0 of 34 | extracted line, `monitor`, sim |
| Monitor early flip at 500 MHz (R34) | within 20 ps | -2.0 | -2.4 | -1.7 | extracted line, `monitor`, sim |
| Preset from either rail to 10 mV (R32) | at most 106 ns | 50.0 | 64.5 | 38.3 | schematic (filter, pump and bias), `model`, spec |
| Logic cases, failures, unknowns after reset | at least 6, 0, 0 | 18, 0, 0 | | | RTL in Icarus, `logic`, spec |
| Standby in order, band and vctrl kept, relock on transistors (wake_transistors) | relocks | yes, 63.4 cycles, -19.1 ps | yes, 67.5 cycles, -21.4 ps | yes, 59.3 cycles, +11.4 ps | extracted line with et_ctrl co-simulated, `wake`, ci |
| Reference paused 40 ns, relock at one period (R6, R13) | relocks | yes, 0.999 T | yes, 0.998 T | yes, 1.005 T | the same, `wake`, ci |
| Setup and hold slack of et_ctrl, slow and fast, 5% derate | at least 0 ns | setup 0.231, 2.040; hold 0.273, 0.100 | | | routed et_ctrl, `flow`, ci |
| Routing violations of et_ctrl | 0 | 0 | | | routed et_ctrl, `flow`, ci |
| Logic power at 75 MHz clk_logic and 100 MHz pclk (reported) | | 1.207 mW | | | routed et_ctrl, `flow`, ci |
| Line's fast end on its own bench (`signoff/line.toml`) | at most 1.67 ns | 1.161 | 1.555 | 0.808 | extracted line, `line` of `signoff/line.toml`, ci |

The line is drawn. `et_line` holds the twelve stages with their tap and loop buffers, the four data replicas' delay copies and the monitor's delay copy in one row of 535.64 x 33.84 um (18,123 um², `doc/line_layout.png`), with no DRC error in KLayout's deck or Magic's full rules and an LVS match in netgen (`signoff run signoff/line.toml`). Every bench simulates its capacitance-only extraction with parallel fingers merged (`doc/extraction.md`), and the other blocks stay schematics with junction areas and estimated wire loads. The figures below come from the spec check of b34b81d (`signoff run signoff/etalon.toml` on that commit, `spec`), which gave every figure of the clean-clone CI runs of commits 07a374f and ca1fde9 again, the last row, the wake, step and flow rows, the model's wake row and its cold start from the clean-clone CI run of c9313ea (`ci`), which ran `signoff run` on both configurations and gave every other `spec` figure again to the digits shown (analog power 11.20 mW), and the monitor rows and the transistor cold start from `signoff sim` of a837e3e, one bench and corner at a time (`sim`), whose monitor figures the CI run gave again. The Source column says whether a figure is read on transistors with the extracted line and the other blocks as schematics (extracted line), or from the loop model fed with block measurements that the `model` and `step` benches make on those netlists at the same corner (model). signoff's own table calls every such figure "met on the schematic", since only the line is drawn. Empty cells are rows that the specification sets at one corner. The full list of what is open is `signoff/pending`. The [etalon-taps datasheet](doc/datasheet.md) gives every row with its limit and its figure at each corner, together with the pins, registers, operating conditions, area, power and misses.

The cycles of the loop rows count the reference cycles until the error stays within 5% of its release value. The wake rows on transistors give the reference cycles from the wake to the lock flag and the worst error over the 64 cycles after it, beside the model's 58 to 64 cycles in the row above, and the pause row the line delay in periods after the relock. The slow-corner flow slacks are setup and hold of the routed block in OpenROAD with sky130A's max extraction rules, and the fast-corner ones with its min rules. The wake row runs et_ctrl itself around the model with each corner's measured hold leakage, preset and window edges. The model bench's window deck reads -91.8/+96.3, -77.1/+91.8 and -98.2/+103.7 ps at 500 MHz at tt, ss and ff, -118.1/+126.5, -102.4/+113.9 and -122.1/+131.8 ps at 400 MHz and -73.0/+80.2, -54.7/+74.9 and -81.7/+86.8 ps at 600 MHz (`ci`); the monitor bench's 600 MHz edges are -73.1/+80.4, -59.2/+77.5 and -81.3/+86.5 ps. The start row counts the eight side cases and the two cases at the bottom of the window, band 3 at 0.60 V; at ss the bottom case at 600 MHz passes one pulse and stalls, so the bench gives no figure. In the model at ss the cold start from the low rail at 600 MHz ends in band 3 at 2T and raises cal_fail, so the stretch row has no figure there. On transistors the same start, from vctrl at 0 V with et_ctrl co-simulated (`make coldstart`), picks band 0, raises lock after 305.7 reference cycles and keeps the error within 22.0 ps over the 64 cycles after it. The preset's 106 ns is the sequencer's 8 logic cycles at 600 MHz. `doc/lock.png` shows the two tt releases of a run before the resize and `doc/tuning.png` the line's sweep at each corner in the spec check of ab58c02, both on the schematic. The noise budget by source is in `doc/noise.md`, the what-if that sized the line for its extraction in `doc/range_whatif.md`, and the crossings of supply, temperature and passives in `doc/crossings.md`, where the line ran again on its extraction. Design failures met on the way are in `doc/failures.md`, and the review findings with their covering runs in `doc/design_review.rst`.

Misses, each in `signoff/pending` with its reason:
- Analog power is 11.19 mW. By rail: line and bias 4.67, data replicas 2.78, tap buffers 1.21, loop buffers 1.04, PFD and pump 0.71, monitor 0.51, line branch 0.17, divider and reference detector 0.10 mW. Smaller switches took 7.91 to 10.48 mW on the schematic and each lost the supply ripple row.
- Supply ripple at ss is 34.5 ps: the extracted line is slower than its schematic, and its supply sensitivity in ps grows with it; no circuit that cuts the line's supply sensitivity has been tried yet.
- The step bench's 0.8 T release at ss starts near the top of the window in band 0, where model and transistors part by 20.47% of the step.
- At 400 MHz the monitor's window is wider than 110 ps (-113.6/+126.6 ps at tt, -104.2/+116.7 ps at ss, and at ff the early edge lies between 114.0 and 128.6 ps), because its delay copy scales with the period, so a lock raised at 400 MHz can stand for an error of up to about 127 ps at tt, past the 120 ps that the window is held to at 500 MHz.
- At the bottom of the window the slowest band loses pulses (the start bench's bottom case loses them at every corner and rate except ff at 400 MHz, and stops the bench at ss), and at ss the shortest delay (1.548 ns) and the 600 MHz lock's distance from the top of the window (61 mV, 0.989 V) miss the design aims of 1.50 ns and 80 mV.
- The line configuration judges its fast end only on drawn cells, and the receiver, bias and loads of its bench are schematics.

## How it works

Each lane samples at the tap at 50% of the bit. Each lane's data passes through a replica of the clock's insertion path, so the sampling tap lands at 50% of the bit as the data reaches the lane flop.

The loop locks the line to exactly one period with a pulse-swallow start. The release flop that lets the PFD out of reset is clocked from the PFD's own reference net and cleared while start is low, so the first line edge is always swallowed and line edge k is compared with reference edge k+1. A tap-pattern check flags a lock at two periods, and four switched-capacitor bands set the range, so the loop closes where its gain and headroom are best.

The control window of vctrl runs from 0.60 V (bottom) to 1.05 V (top), with vmid at 0.85 V. The line is swept and its range judged over the whole window, where no pulse may be lost (near the bottom this is still open), and the search picks the slowest band that is early at vmid, so the lock falls between about 0.7 and 0.85 V, clear of both ends. A floor leg in the bias keeps the line running at the bottom of the window when cold, and the pump's current rises with the line's bias current, so the loop gain changes less across the window and the corners.

The stages, their buffers, the four replica copies (a copy of stage 0 with its loads and tap buffer) and the monitor's delay copy (one starved inverter) form one drawn block, `et_line`, on one set of bias and band tracks. `et_datarep` is the lane's receiver and gate in front of its copy, and `et_phasemon` the monitor's logic around its copy.

## CI time

CI is bounded at 40 minutes on an idle 8-core machine, and does not meet it. The clean-clone run of c9313ea, with an empty HOME on an 8-core machine with nothing else running, took 99 minutes 23 seconds with rc 0. The spec check took 73.4 minutes (4,401 s, 34 of 38 items passed and every failure a listed row) and the planted faults 22.9 minutes (1,376 s, with the filter fault and both logic faults caught and the release fault listed in `signoff/pending`). The build, the 516 tests and `signoff/line.toml` took the rest. Its verdicts were SIGNOFF OPEN on both configurations.

The benches whose decks that run left as they were in the run of 9115911 (line, loop, step, ripple, power, start, wake) took 1.5 to 2.4 times the CPU minutes that they took there, so the machine of this run was slower than that one, and the two runs' minutes are not compared bench by bench. The monitor bench now sweeps three rates, and the model bench measures the window at three rates, each with band picks at 400 and 600 MHz, so both grew by more. The planted filter fault reruns the model bench at every corner with its picks, which sets most of the faults' time. signoff starts runs in the order of the locked rows, so the wake runs started about 37 minutes into the spec check, and the run at ff, one core for all of its 1,240 ns, set the spec check's end. Every bench runs its ngspice cases on the cores that signoff gives it and prints the CPU time of its simulations (`cpu_s`, or `total_cpu_s` for the model and step benches), and a bench that runs band picks prints their share (`band_pick_cpu_s`, `band_pick_400_cpu_s`, `band_pick_600_cpu_s`), which the table gives apart. The picks at 500 MHz run once for each netlist and corner: the loop, power, monitor, ripple and wake benches share the extracted line's, and the model and step benches the schematic line's. The CPU minutes below are those printed in the CI run of c9313ea, and the last column is the budget for each bench.

| Bench | Runs | CPU minutes a run (tt, ss, ff) | Total | Budget |
|---|---|---|---|---|
| `line` | 3 corners, 20 mismatch samples | 9.4, 7.8, 13.2; samples 1.7 to 2.7 | 74.9 | 28 |
| `loop` | 3 corners, two runs each | 29.6, 28.3, 34.7 a corner | 92.5 | 35 |
| `model` | 3, and 3 at 105 °C | 9.2, 16.6 (with the noise budget), 11.4; 4.4, 4.2, 5.0 | 50.8 | 30 |
| `step` | 3 | 11.9, 11.5, 16.5 | 40.0 | 19 |
| `ripple` | 3 | 10.8, 9.6, 12.5 | 32.9 | 15 |
| `monitor` | 3, three rates each | 11.5, 9.9, 12.7 | 34.1 | 9 |
| `power` | 1 | 12.1 | 12.1 | 7 |
| `start` | 3 | 5.2, 5.7, 9.0 | 19.9 | 7 |
| `wake` | 3, one run each | 27.2, 24.1, 40.1 | 91.4 | 40 |
| band picks | 500 MHz for the loop and model benches, 400 and 600 MHz for the monitor and model benches | 1.4 to 2.9 a pick | 37.0 | |
| `flow` | 1, on two cores | 7.7 (6.4 minutes of wall time) | 7.7 | |
| `logic` | 1 | none printed | | |

The spec check used about 493 CPU-minutes. Every bench exceeds its budget on this machine, and `verification_cost` in `signoff/pending` lists them. The levers are those named there: the wake run at ff, which alone runs past the 15 CPU-minute bound for one run and sets the spec check's length, the loop's two 150-cycle settling runs, the step bench's two release runs at 100 steps a cycle, and the band picks at 400 and 600 MHz, which run one after the other inside the monitor and model benches.

## Logic

et_ctrl (SystemVerilog in `rtl/`, for sky130_fd_sc_hd) runs on clk_logic, the reference divided by 8, with its register block on the APB clock pclk. The sequencer presets vctrl to vmid, picks the band by a two-step binary search for the slowest band that reads early at vmid, closes the loop and counts good samples of inwin (with the right harmonic pattern) until lock. Lock falls after 4 consecutive misses or one wrong harmonic pattern. Every transition keeps the analog order: bias_en, start and pump_en rise in that order, one logic cycle apart, and fall in the reverse order with one whole logic cycle for the line to drain before the bias is cut. A loss of ref_ok is latched asynchronously, holds start and pump_en low at once, and restarts the loop from PRESET in the band it had. A wake that fails to lock gets one restart with a full search before FAIL.

The logic goes through the kit's stock OpenROAD-flow-scripts flow for sky130hd (`make flow`, `etalon/flow_bench.py` with the settings in `flow/`): Yosys with the slang frontend and `-noabc`, then floorplan, placement, clock tree, routing and fill on two cores. The flow repairs timing at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners together with a hold margin of 0.1 ns, and reads the constraints again once the tree is built, so that port budgets count from the registers' mean clock arrival. clk_logic is timed at 13.33 ns (the 600 MHz reference) and pclk at 10 ns, as asynchronous clocks, with a 5% early and late derate on cells and nets. The analog status inputs are false paths into their synchronisers. The routed database is then timed one corner at a time in OpenROAD, with sky130A's max extraction rules at the slow corner and its min rules at the fast one, and its power is read at the typical corner with nominal parasitics and an input activity of 0.1 transitions per pclk cycle.

| State | Code | Analog controls | Leaves when |
|---|---|---|---|
| RESET | 0 | all low | enable |
| PRESET | 1 | bias_en, preset | 8 logic cycles with ref_ok; then SEARCH, or CLOSE when the band is kept or overridden |
| SEARCH | 2 | bias_en, preset, start per trial | two trials (band 2, then 3 or 1), each start low 2 cycles, high 4 cycles, early read |
| CLOSE | 3 | bias_en, start | start high; pump_en follows in ACQUIRE |
| ACQUIRE | 4 | bias_en, start, pump_en | lock count good samples after dropping 2; 32 cycles without lock try the adjacent band once, then FAIL |
| LOCKED | 5 | as ACQUIRE, lock high | unlock count misses or one wrong harmonic |
| STANDBY | 6 | pump_en, start, bias_en fall in order | the request clears (bias_en rises from its first synchroniser stage) |
| WAKE | 7 | start rises | next edge, then ACQUIRE with pump_en |
| FAIL | 8 | all low, cal_fail | enable low |

### Registers

APB3 on pclk with no wait states. pslverr is raised for every address other than 0x0, 0x4 and 0x8, and for a write to STATUS. Fields reach clk_logic through 2-flop synchronisers, so they must be written while the sequencer does not use them, except enable and standby.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | enable | 0 | RW | 0 | Runs the sequencer from PRESET; low returns it to RESET |
| 0x0 | CTRL | standby | 1 | RW | 0 | Standby request; clearing it wakes the loop |
| 0x0 | CTRL | auto_relock | 2 | RW | 1 | A loss of lock restarts from PRESET with a full search |
| 0x0 | CTRL | band_override | 3 | RW | 0 | Use override_band and skip the search |
| 0x0 | CTRL | override_band | 5:4 | RW | 0 | Band used when band_override is set |
| 0x4 | STATUS | lock | 0 | RO | 0 | Lock flag, as on the pin |
| 0x4 | STATUS | cal_fail | 1 | RO | 0 | Calibration failed, as on the pin |
| 0x4 | STATUS | ref_ok | 2 | RO | 0 | Reference detector output, two pclk cycles late |
| 0x4 | STATUS | state | 7:4 | RO | 0 | Sequencer state, coded as in the table above |
| 0x4 | STATUS | band | 9:8 | RO | 0 | Band in use |
| 0x4 | STATUS | loss_count | 23:16 | RO | 0 | Losses of lock since reset, saturating |
| 0x8 | CONFIG | lock_count | 3:0 | RW | 4 | Consecutive good samples to raise lock (0 acts as 1) |
| 0x8 | CONFIG | wake_lock_count | 7:4 | RW | 2 | The same after a wake |
| 0x8 | CONFIG | unlock_count | 11:8 | RW | 4 | Consecutive misses that clear lock (0 acts as 1) |

## Loop model

`etalon/loopmodel.py` steps the loop once a reference period: the PFD with its clock-to-output and reset delays (a reference edge that arrives before the reset has cleared is lost, so the model pairs at 2T as the transistors would), the PFD and pump offset (the lag of FB behind REF at which the pump's net charge in a cycle is zero, with the PFD loaded by the pump and the monitor as in the top), pump currents against vctrl, the filter capacitance, the bias pole, each band's delay table, vctrl leakage, the monitor's window edges and the harmonic samplers. A line edge takes the bias from before its period's PFD event, since that event ends after the edge has been launched, and an edge in a line slower than 8 T is lost. Its bandwidth is the -3 dB point of the sampled closed loop from demanded delay to line delay, with the bias pole. The `model` bench measures these blocks at the corner (decks in `benches/model/`), runs et_ctrl itself in Icarus around the model for the cold start (`etalon/logicsim.py`), and at ss adds the noise budget of `etalon/noise.py` (`doc/noise.md`). It also measures the preset from either rail (`preset.sp`: the filter with the disabled pump and the bias on vctrl) and the monitor's window edges at the 400, 500 and 600 MHz lock points (`monitor.sp`, run after the line decks have given those points), each in the band that et_ctrl's search picks at that rate. The model takes the preset level and a time constant that reproduces the slower rail's settling to 10 mV, and the window edges measured at each rate, interpolated in period at 450 and 550 MHz. A rate whose window has no edges stops the bench at that corner. Every cold start begins with vctrl at a rail, once at each, so the search waits on the measured preset.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command, which judges DRC with KLayout and Magic and LVS with Netgen), ngspice, xschem, Magic and Netgen, Icarus Verilog (`iverilog`, `vvp`) with ngspice's `ivlng` co-simulation library, Yosys and OpenROAD with OpenROAD-flow-scripts (found through `FLOW_HOME`), GNU make and Python 3 with the packages in `requirements.txt` (cocotb among them). KLayout's Python module (`$PYTHON_EXE`) draws the layout picture. The SKY130 PDK is found through `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists from xschem, draws and extracts the line, runs the transistor loop at typical and writes `doc/lock.png` |
| `make test` | Builds the netlists and runs the tests of the measurement code, the model and the netlists |
| `make tuning` | Runs the line bench at tt, ss and ff and writes `doc/tuning.png` |
| `make logic` | Runs the logic bench (cocotb cases and the reset test) |
| `make flow` | Runs et_ctrl through the stock OpenROAD flow for sky130hd and times it at the slow and fast corners |
| `make layout` | Draws the line block and its slices (`layout/et_line.tcl`) into `build/layout/` and extracts them, the block with merged fingers for the benches (`build/layout/et_line.ext.spice`) |
| `make picture` | Draws `doc/line_layout.png` from the block's GDS with KLayout (`$PYTHON_EXE`) |
| `make ratio` | Runs the extracted stage against its schematic at tt, ss and ff (`doc/extraction.md`) |
| `make coldstart` | Enables the analog top from vctrl at 0 V with a 600 MHz reference at ss, et_ctrl co-simulated with its full band search (`benches/coldstart/`), and prints the cycles to the lock flag, the band, vctrl and the worst error over the 64 cycles after it; outside CI |
| `signoff run signoff/etalon.toml` | The sign-off of the loop: every bench at every corner on the extracted line, the mismatch samples and the planted faults |
| `signoff run signoff/line.toml` | The sign-off of the drawn line: DRC, LVS, its extraction, its fast end at every corner and the planted layout fault |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While any item stands in `signoff/pending` the verdict is at best `SIGNOFF OPEN`, which is not a sign-off. `signoff run CONFIG --release` applies the release bars, under which nothing may be open. On 0478ed7 it gave SIGNOFF FAIL on both configurations, on `signoff/line.toml` for line_delay_short alone and on `signoff/etalon.toml` for the five spec items and the release fault that `signoff/pending` lists, and for nothing else.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `line` | Line, bias, line branch and one data replica, with every tap and loop buffer loaded; vctrl swept in each band, then held at lock (D = T). A mismatch sample finds its own lock and reads only the tap spacing and the replica | `delay_min_ns`, `delay_max_ns`, `band_overlap_pct`, `tap_error_ps`, `tap_error_sys_ps`, `kdl_ns_per_v`, `replica_offset_ps` |
| `start` | Timing core with pump and monitor as loads, vctrl held; 400 and 600 MHz, fastest and slowest band, line delay below and above T, and the slowest band at the bottom of the window (0.60 V). The two frequencies run one after the other | `wrong_pairings` over the first three PFD events of each case |
| `loop` | The whole analog top with every tap loaded, released with the pump on from D = 0.7 T and 1.3 T (settled delay) for 150 cycles at 100 steps a cycle. The two releases run one after the other as runs of their own, each in the picked band | `locked`, `phase_error_ps` for each release |
| `power` | The analog top locked at 500 MHz with the four lanes toggling, each rail on its own source, then standby entered in the plan's order | `analog_mw`, `standby_ua`, power by rail |
| `monitor` | The analog top held at the lock point of 400, 500 and 600 MHz with the pump off, one case a rate in the band that the search picks at that rate, then a reference whose period moves each cycle, so that each PFD event has its own error: events at and within 20 ps of zero error, 300 ps out, a coarse grid to 160 ps and three fine events about each edge (grid and fine steps scaled with the period) | `window_early_ps`, `window_late_ps`, `early_flip_ps`, `harmonic_errors` at 500 MHz and with the rate at 400 and 600 MHz (`window_late_600_ps`), `zero_misses` over the three rates |
| `ripple` | The transistor loop at 500 MHz with 10 mV, 50 MHz on every rail. A free run under ripple at 100 steps a cycle, started at D = T, gives the loop's settled point (its vctrl means over the last three ripple periods, extrapolated), and the judged run starts there at 200 steps a cycle | `tap10_pp_ps` over the last two ripple periods, `free_drift_mv`, `lock_vctrl_v` |
| `model` | Block decks in `benches/model/` at the corner (line delay, one deck a band, bias poles, pump, hold leakage, filter capacitance, PFD timing and offset, preset from either rail, then the monitor's window at the 400, 500 and 600 MHz lock points), the loop model, et_ctrl around it in Icarus from each rail, and at ss the noise budget | `bandwidth_min_mhz`, `bandwidth_max_mhz`, `cold_start_cycles`, `jitter_rms_ps`, `wake_lock_cycles`, `wake_phase_error_ps`, `preset_settle_ns` |
| `step` | Only what the comparison reads: every band at 0.78 and 0.87 V for the search, the band it picks over the whole window, the bias poles, and the pump with the PFD offset at the lock point. Then the transistor loop released near lock from 0.8 T and 1.2 T, compared with the model cycle by cycle | `model_error_pct` |
| `wake` | The analog top with et_ctrl co-simulated in ngspice (Icarus through `d_cosim`, `benches/wake/host.sv` as the APB host), in one run. The logic starts in the picked band by override (the search itself is proven by `benches/band.sp` and the logic bench), presets vctrl to vmid and locks. The reference then pauses, and from the relock that follows the host requests standby. The logic enters standby in its own order, the host wakes it one pclk cycle after bias_en falls, and the run ends 64 cycles after the wake's lock | `relocked` (entry order, band code and vctrl held, parked two logic cycles or more, lock within 128 cycles of the wake, error within 120 ps over the 64 cycles after it), `lock_cycles`, `worst_error_ps`, `vctrl_step_mv`, `band` |
| `wake`, pause | In the same run, the reference stops low after 205 cycles, past the first lock at every corner, for 40 ns, twice the reference detector's one-shot, and returns | `pause_relocked` (lock cleared when ref_ok falls, relock with the line delay within a quarter period of T and the error within 120 ps over 16 cycles, the standby request after those cycles), `pause_lock_cycles`, `pause_delay_periods`, `pause_worst_error_ps` |
| `logic` | 18 self-checking cocotb cases of et_ctrl closed around the loop model, and the Icarus reset test | `cases`, `failures`, `reset_unknowns` |
| `flow` | et_ctrl through the stock OpenROAD-flow-scripts flow for sky130hd on two cores (`flow/`), then the routed block timed one corner at a time with a 5% derate | `setup_slack_slow_ns`, `hold_slack_slow_ns`, `setup_slack_fast_ns`, `hold_slack_fast_ns`, `route_violations`, `logic_power_mw`, `cells`, `cell_area_um2`, `core_area_um2` |

The benches that judge the loop at its lock band (`loop`, `power`, `monitor`, `ripple`, `step`, `wake`, and `model` for its 500 MHz figures) take it from one pick, `etalon/band_pick.py`, which runs et_ctrl's search on transistors at the bench's corner (`benches/band.sp`): the whole analog top at 500 MHz, or at the rate that a bench asks for (the monitor bench and the model's window decks also ask at 400 and 600 MHz), with the pins as the logic holds them in a search trial (bias and preset on, pump off, start low and then high for ten periods), band 2 first, then band 3 or band 1 by the monitor's early output at the end of the trial, the second band kept if it reads early and else the band below it in the binary order. The pick is kept in `build/band_pick/` under the hash of everything that its deck reads, the period included, so the benches of one corner on one netlist share one run of the trials at each rate and print the folder that ran them. The model and step benches hold the line as a schematic, so they share a pick of their own, which gave the same bands as the extracted line's at 500 MHz in the CI run of c9313ea (tt 1, ss 0, ff 3), and band 0 at tt and 105 °C; at 400 and 600 MHz both picks gave bands 3 and 0 at tt, 0 and 0 at ss and 3 and 3 at ff. `tests/test_band_pick.py` runs et_seq's search in Icarus for all 16 patterns of early readings against the pick's rule, and fails when one of those benches holds a band or a band search of its own; a split bench whose deck prints a band other than the pick fails. The wake bench fails when the band held at its standby request is not the pick. The model bench prints its own search's band on its line tables beside the pick (`model_search_band`), with a note where the two part: its search compares each band's delay at vmid in its line deck with T, where et_seq reads the monitor's early output at the end of a ten-period trial.

Every tap carries a lane clock and 150 um of met2 (`benches/tap_loads.inc`): tap 5 clocks the whole lane flop, which samples the data replica, and the other taps clock `et_clkload`, the flop's clock-input devices with the same gates. A flop whose data is held low only loads its clock, and its floating inner nodes made every operating point take gmin stepping (`doc/failures.md`). Both configurations solve with KLU; the noise deck, whose analysis KLU lacks in ngspice 45, sets Sparse itself.

The planted faults are `tests/faults/release_at_line_input.patch` (the release flop clocked at the line input, judged on `start_pairing`), `tests/faults/filter_cap_quartered.patch` (the loop filter's hold capacitors drawn at a quarter of their area, judged on `bandwidth_high`), `tests/faults/lock_after_one_sample.patch` (lock raised after one good sample, judged on `logic_failures`) and `tests/faults/standby_bias_first.patch` (the bias register without its hold term, so bias_en falls with pump_en while edges are still in the line, judged on `logic_failures`) in `signoff/etalon.toml`, and `tests/faults/tap_buffer_on_wrong_stage.patch` (each tap port labelled on the next slice's tap buffer, judged on LVS) in `signoff/line.toml`.

`signoff/line.toml` has one bench, `line` (`benches/line_fast.sp`): the drawn line alone with its bias, every tap and loop buffer loaded, in the fastest band at the top of the window (1.05 V) for five periods of 500 MHz, which prints `delay_min_ns`, tap 0 to tap 10 on one edge.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics and symbols, each size's reason beside its device |
| `cells/` | The drawn block's schematic `et_line` (stages, buffers, replica and monitor copies) with its two copies `et_repcopy` and `et_moncopy`, the levels above it, `et_core` (line branch, swallow, line, samplers, PFD, loop-buffer loads) and `et_dll` (the analog top, one rail for each block group), and the slice's reference `et_slice` |
| `rtl/` | et_ctrl in SystemVerilog |
| `flow/` | Settings, constraints and corner script of the OpenROAD flow of et_ctrl |
| `benches/` | ngspice benches run by `signoff`, model and noise decks, the wake bench's host and decks under `wake/`, unit benches under `units/`, behavioural views under `behavioural/` |
| `etalon/` | Loop model, noise budget, logic harness, measurement code, bench post scripts and the runner that splits a bench deck's cases over the cores |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests, the cocotb cases under `logic/`, test inputs under `cases/`, planted faults under `faults/` |
| `layout/` | Magic script of the line block and its slices, its extraction, the merge of parallel fingers and the picture |
| `doc/` | Design review, design failures, extraction ratio, noise budget, range what-if, crossings and plots |
