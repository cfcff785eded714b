# etalon-taps

etalon-taps is a ten-phase receive-clock DLL for SKY130 at 1.8 V and 500 MHz, designed at transistor level. A forwarded clock of 400 to 600 MHz enters, and eleven taps spaced T/10 leave (tap 0 to tap 10, tap 10 one period after tap 0). It serves four pulse-width-coded receive lanes, each of which samples at the tap at 50% of the bit. Each lane's data passes through a replica of the clock's insertion path, so the sampling tap lands at 50% of the bit as the data reaches the lane flop.

The loop locks the line to exactly one period with a pulse-swallow start. The release flop that lets the PFD out of reset is clocked from the PFD's own reference net and cleared while start is low, so the first line edge is always swallowed and line edge k is compared with reference edge k+1. A tap-pattern check flags a lock at two periods, and four switched-capacitor bands set the range, so the loop closes where its gain and headroom are best.

```
ref_in ─┬─► et_refbuf ─► et_swallow ─► stage 0 ─► stage 1 … stage 10 ─► stage 11 (load only)
        │               (sync, gate,      each stage: et_tapbuf ─► tap k (lane flop + 150 um met2)
        │                release flop)                et_tapbuf ─► loop buffer k
        ├─► et_refdet ─► ref_ok
        ├─► et_div8 ─► clk_logic
        └─► (data_in per lane) et_datarep ─► data_out
 et_pfd (REF = loop buffer 0, FB = loop buffer 10) ─► et_pump ─► vctrl (et_filter) ─► et_bias ─► every stage
 harmonic samplers (et_saff on loop buffer 0) ─► et_phasemon ─► early, inwin, harmonic
```

## Results

The first loop is built as schematics with junction areas and estimated wire loads. No layout is drawn yet, and the loop model and the logic are not written, so every row that they serve stands in `signoff/pending`. Every figure below comes from the schematic netlists. The Run column names the bench, and the paragraph under the table names the runs.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Line delay, shortest in the window | at most 1.67 ns | 1.070 | 1.395 | 0.791 | `line` |
| Line delay, longest in the window | at least 2.5 ns | 9.42 | 8.47 | 10.06 | `line` |
| Band overlap | at least 10% | 98.1 | 96.6 | 99.2 | `line` |
| K_DL at lock (plan 7 to 12 ns/V) | none | 6.13 | 5.06 | 9.24 | `line` |
| Lock band, lock vctrl | none | 2, 0.821 V | 0, 0.811 V | 3, 0.775 V | `line` |
| Systematic tap error (R3) | within 5 ps | -2.02 | -1.74 | 3.40 | `line` |
| Data replica against tap 0 (R2) | within 20 ps | 0.42 | 0.97 | 0.57 | `line` |
| Tap error with mismatch, 20 seeds | within 20 ps | -7.15 to +6.19 (replica -4.89 to +5.51) | | | `line`, mismatch |
| Wrong PFD pairings after a start (R1) | 0 | 0 of 8 cases | **2 of 7 cases (miss)** | 0 of 8 cases | `start` |
| Analog power at 500 MHz | at most 6 mW | **8.20 (miss)** | | | `power` |
| Standby current, lanes toggling | at most 50 uA | 15.9 | | | `power` |
| Loop locked from 0.7 T and from 1.3 T | settles and holds | yes, 35 and 35 cycles | yes, 78 and 27 cycles | yes, 41 and 36 cycles | `loop` |
| Static phase error, last 30 cycles | within 120 ps | -23.4 | -33.5 and -32.9 | -9.6 | `loop` |

Empty cells are rows that the specification sets at typical only. Every figure comes from the `signoff run` of CI in a clean clone, on circuits, benches and configuration identical to this commit. The loop is released with the line's settled delay at 0.69 T and 1.32 T (tt, band 2), 0.68 T and 1.31 T (ss, band 0) and 0.69 T and 1.31 T (ff, band 3), and the cycles given are those to settle within 5% of the release error. `doc/lock.png` shows the two tt releases, and `doc/tuning.png` the line at each corner. The start case that misses at ss is a start at 600 MHz in band 3 at vmid, with the line delay at 1.59 T, where the PFD's reset swallows the next reference edge (`doc/failures.md`). Random jitter, supply ripple, bandwidth and wake are not measured yet.

## Use

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice, xschem, GNU make and Python 3 with the packages in `requirements.txt`. The SKY130 PDK is found through `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | Builds the netlists from xschem, runs the transistor loop at typical and writes `doc/lock.png` |
| `make test` | Builds the netlists and runs the tests of the measurement code and netlists |
| `make tuning` | Runs the line bench at tt, ss and ff and writes `doc/tuning.png` |
| `signoff run signoff/etalon.toml` | The sign-off: every bench at every corner, the mismatch samples and the planted fault |

`signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While any item stands in `signoff/pending` the verdict is at best `SIGNOFF OPEN`, which is not a sign-off.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `line` | Line, bias, line branch and one data replica, with every tap and loop buffer loaded; vctrl swept in each band, then held at lock (D = T) | `delay_min_ns`, `delay_max_ns`, `band_overlap_pct`, `tap_error_ps` (also with mismatch, 20 seeds), `tap_error_sys_ps`, `kdl_ns_per_v`, `replica_offset_ps` |
| `start` | Timing core with pump and monitor as loads, vctrl held; 400 and 600 MHz, fastest and slowest band, line delay below and above T | `wrong_pairings` over the first three PFD events of each case |
| `loop` | The whole analog top with every tap loaded, released with the pump on from D = 0.7 T and 1.3 T (settled delay) for 150 cycles | `locked`, `phase_error_ps` for each release |
| `power` | The analog top locked at 500 MHz with the four lanes toggling, then standby entered in the plan's order | `analog_mw`, `standby_ua` |

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf blocks as xschem schematics and symbols |
| `cells/` | Levels above the leaves in SPICE: `et_line` (stages and buffers), `et_core` (line branch, swallow, line, samplers, PFD, loop-buffer loads), `et_dll` (the analog top) |
| `benches/` | ngspice benches run by `signoff`, unit benches under `units/`, behavioural views under `behavioural/` |
| `etalon/` | Measurement code and bench post scripts |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `tests/` | Tests, planted faults under `faults/` |
| `doc/` | Design review, design failures and plots |
