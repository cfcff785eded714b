# etalon-taps

etalon-taps is a ten-phase receive-clock DLL for SKY130 at 1.8 V and 500 MHz, designed at transistor level. A forwarded clock of 400 to 600 MHz enters, and eleven taps spaced T/10 leave (tap 0 to tap 10, tap 10 one period after tap 0). It serves four pulse-width-coded receive lanes, each of which samples at the tap at 50% of the bit. Each lane's data passes through a replica of the clock's insertion path, so the sampling tap lands at 50% of the bit as the data reaches the lane flop.

The loop locks the line to exactly one period with a pulse-swallow start. The release flop that lets the PFD out of reset is clocked from the PFD's own reference net and cleared while start is low, so the first line edge is always swallowed and line edge k is compared with reference edge k+1. A tap-pattern check flags a lock at two periods, and four switched-capacitor bands set the range, so the loop closes where its gain and headroom are best.

The control window of vctrl runs from 0.60 V (bottom) to 1.05 V (top), with vmid at 0.85 V. The line is swept and its range judged over the whole window, where no pulse may be lost (near the bottom this is still open), and the search picks the slowest band that is early at vmid, so the lock falls between about 0.7 and 0.85 V, clear of both ends. A floor leg in the bias keeps the line running at the bottom of the window when cold, and the pump's current rises with the line's bias current, so the loop gain changes less across the window and the corners.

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

The stages, their buffers, the four replica copies (a copy of stage 0 with its loads and tap buffer) and the monitor's delay copy (one starved inverter) form one drawn block, `et_line`, on one set of bias and band tracks. `et_datarep` is the lane's receiver and gate in front of its copy, and `et_phasemon` the monitor's logic around its copy.

## Results

The loop is built as schematics with junction areas and estimated wire loads. One slice of the line (a stage with its tap and loop buffers), the monitor's delay copy and the data replica's delay copy are drawn (`make layout`, 0 DRC errors, LVS match), and extracted they run 1.10 to 1.31 times their schematics (`doc/extraction.md`); the rows below are still read on the schematics. The figures come from the spec check of commit ab58c02 (`signoff run signoff/etalon.toml --only spec`, `spec`), whose circuits the later commits leave unchanged, except the start row, which comes from `signoff sim` runs of the start bench with its bottom cases (`start`). The Source column says whether a figure is read from the schematic netlists on transistors or from the loop model fed with block measurements that the `model` and `step` benches make on those netlists at the same corner. Empty cells are rows that the specification sets at one corner. The full list of what is open is `signoff/pending`, and the datasheet is not written yet.

| Row | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Line delay, shortest in the window | at most 1.67 ns | 0.977 | 1.293 | 0.703 | schematic, `line`, spec |
| Line delay, longest in the window | at least 2.5 ns | 6.47 | 7.55 | 5.03 | schematic, `line`, spec |
| Band overlap | at least 10% | 96.2 | 94.7 | 97.5 | schematic, `line`, spec |
| Static phase error (row 2) | within 120 ps | +1.1, +1.1 | -1.4, -1.1 | +6.0, +6.0 | schematic, `loop`, spec |
| Tap error with mismatch, 20 seeds (row 3) | within 20 ps | -6.12 to +4.17 | | | schematic, `line`, spec |
| Systematic tap error (R3) | within 5 ps | -1.70 | -1.92 | -3.22 | schematic, `line`, spec |
| Data replica against tap 0 (R2) | within 20 ps | -2.99 (mismatch -8.85 to +2.23) | -3.44 | -2.54 | schematic, `line`, spec |
| Data replica width error, 35% and 65% pulses (R33) | within 20 ps | -2.32, -1.56 (mismatch -15.82 to +6.36) | +2.66, +2.78 | -5.11, -4.12 | schematic, `line`, spec |
| Random jitter at tap 10 (row 4), an estimate from simulated sensitivities and device noise | at most 6 ps rms (stretch 4) | | 1.78 | | model, `model`, spec |
| Supply ripple, 10 mV at 50 MHz (row 5) | at most 30 ps pk-pk | 27.7 | 26.3 | 16.9 | schematic, `ripple`, spec |
| Closed-loop bandwidth, 400 to 600 MHz (row 6) | 3 to 40 MHz | 17.13 to 20.36 | 8.53 to 12.86 | 29.71 to 30.35 | model, `model`, spec |
| Wake after 10 us of standby at 105 °C (row 7) | within 120 ps, 128 cycles | 7.1 ps, 58 | 20.1 ps, 58 | 17.8 ps, 62 | model, `model`, spec |
| Analog power at 500 MHz (row 8) | at most 6 mW | **11.07 (miss)** | | | schematic, `power`, spec |
| Standby current, lanes toggling (row 8) | at most 50 uA | 16.1 | | | schematic, `power`, spec |
| Cold start from either rail, band search included (stretch) | at most 600 cycles | 294 | 294 | 310 | model with et_ctrl in Icarus, `model`, spec |
| Loop locked from 0.7 T and 1.3 T | settles and holds | yes, 53 and 42 cycles | yes, 65 and 35 cycles | yes, 44 and 41 cycles | schematic, `loop`, spec |
| Model against transistors, 0.2 UI step | at most 20% | 11.36 | 11.16 | 11.70 | model and schematic, `step`, spec |
| Wrong PFD pairings after a start (R1, R17, R28) | 0 | 0 of 10 | 0 of 9 | 0 of 10 | schematic, `start` |
| Monitor window edges (R19) | 50 to 110 ps | -84.8, +95.1 | -68.9, +90.9 | -93.4, +102.6 | schematic, `monitor`, spec |
| Monitor early flip (R34) | within 20 ps | -3.7 | -4.5 | -1.9 | schematic, `monitor`, spec |
| Preset from either rail to 10 mV (R32) | at most 106 ns | 50.0 | 64.5 | 38.3 | schematic, `model`, spec |
| Logic cases, failures, unknowns after reset | at least 6, 0, 0 | 18, 0, 0 | | | RTL in Icarus, `logic`, spec |

The cycles of the loop rows count the reference cycles until the error stays within 5% of its release value. The wake row runs et_ctrl itself around the model with each corner's measured hold leakage, preset and window edges. The model bench's window deck reads -89.7/+96.3, -64.9/+92.4 and -93.3/+102.6 ps at tt, ss and ff, within 5 ps of the monitor bench. The start row counts the eight side cases (seven at ss, where band 3 cannot run below T at 600 MHz) and the two cases at the bottom of the window, band 3 at 0.60 V, where the line loses its first pulse and then stalls at most corners and frequencies but every pairing keeps its sign. The preset's 106 ns is the sequencer's 8 logic cycles at 600 MHz. `doc/lock.png` shows the two tt releases of a run before the resize and `doc/tuning.png` the line's sweep at each corner in the spec check of ab58c02. The noise budget by source is in `doc/noise.md`, and the what-if of rows 1 and 6 with the line at its measured extraction ratio is in `doc/range_whatif.md`: both rows hold at every corner, with 1.568 ns as the shortest delay at ss. The crossings of supply, temperature and passives are in `doc/crossings.md`, run on the sizes before the resize. Design failures met on the way are in `doc/failures.md`, and the review findings with their covering runs in `doc/design_review.rst`.

Misses, each in `signoff/pending` with its reason:
- Analog power is 11.07 mW. By rail: line and bias 4.87, data replicas 2.76, tap buffers 1.07, loop buffers 0.89, PFD and pump 0.71, monitor 0.50, line branch 0.17, divider and reference detector 0.10 mW. Smaller switches took 7.91 to 10.48 mW and each lost the supply ripple row.
- Near the bottom of the window the line loses pulses after a start (band 3 at 0.60 V at every corner on the start bench, and band 0 at 0.60 V at tt in a scratch deck), and at the extraction ratio the shortest delay at ss (1.568 ns) and the 600 MHz lock's distance from the top of the window at ss (55 mV) miss the design aims of 1.50 ns and 80 mV.
- The wake bench on transistors and the OpenROAD flow of the logic are not built, nor is the whole line layout.

## CI time

CI is bounded at 60 minutes on this 8-core machine. The clean-clone run of f823f8b, with an empty HOME on an otherwise idle machine, took 46 minutes 19 seconds: build and tests under a minute (356 tests, the layout drawn once by them), the spec check 28.9 minutes and the planted faults 16.9 minutes, all three caught. Its verdict is SIGNOFF OPEN, since the rows of `signoff/pending` still fail. signoff takes one core from its pool for each run and starts runs in the order of the locked rows. Every bench runs its ngspice cases one at a time on the core that signoff gives it (`etalon/split_bench.py`, `etalon/model_bench.py`), so no more simulators than cores run at once. The line, power, monitor and ripple decks run through the same runner as one case each, so every bench prints the CPU time of its simulations (`cpu_s`, or `total_cpu_s` for the model and step benches). The logic bench runs Icarus and prints none.

| Bench | Runs | CPU minutes a run in the CI run | Total |
|---|---|---|---|
| `line` | 3 corners, 20 mismatch samples | 4.2, 3.4, 6.4 (tt, ss, ff); samples 0.6 to 1.1 | 31.3 |
| `loop` | 3 | 13.5, 13.7, 16.8 | 44.0 |
| `model` | 3, and 3 at 105 °C | 7.3, 7.7, 11.3; 6.6, 6.2, 6.2 | 45.3 |
| `step` | 3 | 8.8, 8.3, 12.0 | 29.1 |
| `ripple` | 3 | 5.6, 5.9, 7.6 | 19.1 |
| `monitor` | 3 | 2.9, 3.7, 4.3 | 10.9 |
| `power` | 1 | 6.8 | 6.8 |
| `start` | 3 | 2.1, 2.5, 3.7 | 8.3 |
| `logic` | 1 | none printed | |
| planted faults | `model` 3, `start` 3, `logic` 1 | model 7.7, 7.9, 9.1; start 2.4, 2.6, 3.2 | 32.9 |

The spec check uses about 195 CPU-minutes. The faults take longer than their CPU time suggests, because signoff gives each of the three faults two cores, so the filter fault's three model runs go two and then one, and its run at ff ends the whole run. The loop bench's runs are the longest single runs (up to 16.8 minutes). A second clean-clone run, of 2bc3c60 (the same circuits and benches, with only documents and the pending list changed), took 52 minutes 21 seconds on the same idle machine: spec 31.0 minutes and faults 20.9 minutes. Earlier clean-clone runs of the line before the resize took 49 minutes 55 seconds and, on a slower host, 58 minutes 42 seconds, so CI has under ten minutes in hand on this machine.

## Logic

et_ctrl (SystemVerilog in `rtl/`, for sky130_fd_sc_hd) runs on clk_logic, the reference divided by 8, with its register block on the APB clock pclk. The sequencer presets vctrl to vmid, picks the band by a two-step binary search for the slowest band that reads early at vmid, closes the loop and counts good samples of inwin (with the right harmonic pattern) until lock. Lock falls after 4 consecutive misses or one wrong harmonic pattern. Every transition keeps the analog order: bias_en, start and pump_en rise in that order, one logic cycle apart, and fall in the reverse order with one whole logic cycle for the line to drain before the bias is cut. A loss of ref_ok is latched asynchronously, holds start and pump_en low at once, and restarts the loop from PRESET in the band it had. A wake that fails to lock gets one restart with a full search before FAIL.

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

APB3 on pclk with no wait states. pslverr is raised for address 0xC and for a write to STATUS. Fields reach clk_logic through 2-flop synchronisers, so they must be written while the sequencer does not use them, except enable and standby.

| Address | Register | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|---|
| 0x0 | CTRL | enable | 0 | RW | 0 | Runs the sequencer from PRESET; low returns it to RESET |
| 0x0 | CTRL | standby | 1 | RW | 0 | Standby request; clearing it wakes the loop |
| 0x0 | CTRL | auto_relock | 2 | RW | 1 | A loss of lock restarts from PRESET with a full search |
| 0x0 | CTRL | band_override | 3 | RW | 0 | Use override_band and skip the search |
| 0x0 | CTRL | override_band | 5:4 | RW | 0 | Band used when band_override is set |
| 0x4 | STATUS | lock | 0 | RO | 0 | Lock flag, as on the pin |
| 0x4 | STATUS | cal_fail | 1 | RO | 0 | Calibration failed, as on the pin |
| 0x4 | STATUS | ref_ok | 2 | RO | pin | Reference detector output |
| 0x4 | STATUS | state | 7:4 | RO | 0 | Sequencer state, coded as in the table above |
| 0x4 | STATUS | band | 9:8 | RO | 0 | Band in use |
| 0x4 | STATUS | loss_count | 23:16 | RO | 0 | Losses of lock since reset, saturating |
| 0x8 | CONFIG | lock_count | 3:0 | RW | 4 | Consecutive good samples to raise lock (0 acts as 1) |
| 0x8 | CONFIG | wake_lock_count | 7:4 | RW | 2 | The same after a wake |
| 0x8 | CONFIG | unlock_count | 11:8 | RW | 4 | Consecutive misses that clear lock (0 acts as 1) |

## Loop model

`etalon/loopmodel.py` steps the loop once a reference period: the PFD with its clock-to-output and reset delays (a reference edge that arrives before the reset has cleared is lost, so the model pairs at 2T as the transistors would), the PFD and pump offset (the lag of FB behind REF at which the pump's net charge in a cycle is zero, with the PFD loaded by the pump and the monitor as in the top), pump currents against vctrl, the filter capacitance, the bias pole, each band's delay table, vctrl leakage, the monitor's window edges and the harmonic samplers. A line edge takes the bias from before its period's PFD event, since that event ends after the edge has been launched, and an edge in a line slower than 8 T is lost. Its bandwidth is the -3 dB point of the sampled closed loop from demanded delay to line delay, with the bias pole. The `model` bench measures these blocks at the corner (decks in `benches/model/`), runs et_ctrl itself in Icarus around the model for the cold start (`etalon/logicsim.py`), and at ss adds the noise budget of `etalon/noise.py` (`doc/noise.md`). It also measures the preset from either rail (`preset.sp`: the filter with the disabled pump and the bias on vctrl) and the monitor's window edges at the 500 MHz lock point (`monitor.sp`, run after the line decks have given that point). The model takes the preset level and a time constant that reproduces the slower rail's settling to 10 mV, and the two window edges, scaled with the period at 400 and 600 MHz. Every cold start begins with vctrl at a rail, once at each, so the search waits on the measured preset.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command, which judges DRC with KLayout and Magic and LVS with Netgen), ngspice, xschem, Magic and Netgen, Icarus Verilog (`iverilog`, `vvp`), GNU make and Python 3 with the packages in `requirements.txt` (cocotb among them). KLayout's Python module (`$PYTHON_EXE`) draws the layout picture. The SKY130 PDK is found through `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists from xschem, draws and extracts the line, runs the transistor loop at typical and writes `doc/lock.png` |
| `make test` | Builds the netlists and runs the tests of the measurement code, the model and the netlists |
| `make tuning` | Runs the line bench at tt, ss and ff and writes `doc/tuning.png` |
| `make logic` | Runs the logic bench (cocotb cases and the reset test) |
| `make layout` | Draws the line block and its slices (`layout/et_line.tcl`) into `build/layout/` and extracts them, the block with merged fingers for the benches (`build/layout/et_line.ext.spice`) |
| `make picture` | Draws `doc/line_layout.png` from the block's GDS with KLayout (`$PYTHON_EXE`) |
| `make ratio` | Runs the extracted stage against its schematic at tt, ss and ff (`doc/extraction.md`) |
| `signoff run signoff/etalon.toml` | The sign-off of the loop: every bench at every corner on the extracted line, the mismatch samples and the planted faults |
| `signoff run signoff/line.toml` | The sign-off of the drawn line: DRC, LVS, its extraction, its fast end at every corner and the planted layout fault |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While any item stands in `signoff/pending` the verdict is at best `SIGNOFF OPEN`, which is not a sign-off.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `line` | Line, bias, line branch and one data replica, with every tap and loop buffer loaded; vctrl swept in each band, then held at lock (D = T). A mismatch sample finds its own lock and reads only the tap spacing and the replica | `delay_min_ns`, `delay_max_ns`, `band_overlap_pct`, `tap_error_ps`, `tap_error_sys_ps`, `kdl_ns_per_v`, `replica_offset_ps` |
| `start` | Timing core with pump and monitor as loads, vctrl held; 400 and 600 MHz, fastest and slowest band, line delay below and above T, and the slowest band at the bottom of the window (0.60 V). The two frequencies run one after the other | `wrong_pairings` over the first three PFD events of each case |
| `loop` | The whole analog top with every tap loaded, released with the pump on from D = 0.7 T and 1.3 T (settled delay) for 150 cycles at 100 steps a cycle. The two releases run one after the other, each after its own band search | `locked`, `phase_error_ps` for each release |
| `power` | The analog top locked at 500 MHz with the four lanes toggling, each rail on its own source, then standby entered in the plan's order | `analog_mw`, `standby_ua`, power by rail |
| `monitor` | The analog top held at the 500 MHz lock point with the pump off, then a reference whose period moves each cycle, so that each PFD event has its own error | `window_early_ps`, `window_late_ps`, `early_flip_ps`, `harmonic_errors` |
| `ripple` | The transistor loop at 500 MHz with 10 mV, 50 MHz on every rail. A free run under ripple at 100 steps a cycle, started at D = T, gives the loop's settled point (its vctrl means over the last three ripple periods, extrapolated), and the judged run starts there at 200 steps a cycle | `tap10_pp_ps` over the last two ripple periods, `free_drift_mv`, `lock_vctrl_v` |
| `model` | Block decks in `benches/model/` at the corner (line delay, one deck a band, bias poles, pump, hold leakage, filter capacitance, PFD timing and offset, preset from either rail, then the monitor's window at the 500 MHz lock point), the loop model, et_ctrl around it in Icarus from each rail, and at ss the noise budget | `bandwidth_min_mhz`, `bandwidth_max_mhz`, `cold_start_cycles`, `jitter_rms_ps`, `wake_lock_cycles`, `wake_phase_error_ps`, `preset_settle_ns` |
| `step` | Only what the comparison reads: every band at 0.78 and 0.87 V for the search, the band it picks over the whole window, the bias poles, and the pump with the PFD offset at the lock point. Then the transistor loop released near lock from 0.8 T and 1.2 T, compared with the model cycle by cycle | `model_error_pct` |
| `logic` | 18 self-checking cocotb cases of et_ctrl closed around the loop model, and the Icarus reset test | `cases`, `failures`, `reset_unknowns` |

Every tap carries a lane clock and 150 um of met2 (`benches/tap_loads.inc`): tap 5 clocks the whole lane flop, which samples the data replica, and the other taps clock `et_clkload`, the flop's clock-input devices with the same gates. A flop whose data is held low only loads its clock, and its floating inner nodes made every operating point take gmin stepping (`doc/failures.md`). Both configurations solve with KLU; the noise deck, whose analysis KLU lacks in ngspice 45, sets Sparse itself.

The planted faults are `tests/faults/release_at_line_input.patch` (the release flop clocked at the line input, judged on `start_pairing`), `tests/faults/filter_cap_quartered.patch` (the loop filter's hold capacitors drawn at a quarter of their area, judged on `bandwidth_high`) and `tests/faults/lock_after_one_sample.patch` (lock raised after one good sample, judged on `logic_failures`) in `signoff/etalon.toml`, and `tests/faults/tap_buffer_on_wrong_stage.patch` (each tap port labelled on the next slice's tap buffer, judged on LVS) in `signoff/line.toml`.

`signoff/line.toml` has one bench, `line` (`benches/line_fast.sp`): the drawn line alone with its bias, every tap and loop buffer loaded, in the fastest band at the top of the window (1.05 V) for five periods of 500 MHz, which prints `delay_min_ns`, tap 0 to tap 10 on one edge.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics and symbols, each size's reason beside its device |
| `cells/` | The drawn block's schematic `et_line` (stages, buffers, replica and monitor copies) with its two copies `et_repcopy` and `et_moncopy`, the levels above it, `et_core` (line branch, swallow, line, samplers, PFD, loop-buffer loads) and `et_dll` (the analog top, one rail for each block group), and the slice's reference `et_slice` |
| `rtl/` | et_ctrl in SystemVerilog |
| `benches/` | ngspice benches run by `signoff`, model and noise decks, unit benches under `units/`, behavioural views under `behavioural/` |
| `etalon/` | Loop model, noise budget, logic harness, measurement code, bench post scripts and the runner that splits a bench deck's cases over the cores |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests, the cocotb cases under `logic/`, test inputs under `cases/`, planted faults under `faults/` |
| `layout/` | Magic script of the line block and its slices, its extraction, the merge of parallel fingers and the picture |
| `doc/` | Design review, design failures, extraction ratio, noise budget, range what-if, crossings and plots |
