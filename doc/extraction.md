# Extraction ratio of the line's stage

The line is built from slices. A slice (`et_slice`) is one `et_stage` with its tap buffer and its loop buffer, drawn in Magic so that slices abut with the rails running through. The monitor's delay copy (`et_moncopy`, the starved inverter with its band capacitors and its load inverter) is drawn beside it. We compare both drawn cells with their schematics in one testbench, so that the line and the monitor can be sized for the delay that the layout adds (design review, findings R37 and R44).

## What was extracted

- Cells `et_slice` and `et_moncopy`, from the Magic script under `layout/`, extracted for capacitance only (no resistance, no capacitance threshold) with the kit's devices. Coupling capacitance between nets is kept.
- The layout run that wrote the extraction reported no DRC error and an LVS match for both cells.
- The stage was drawn at these sizes (W/L in um): first inverter P 12/0.15 and N 6/0.15, starved by P lvt 36/0.35 and N 24/0.25; second inverter P 24/0.15 and N 12/0.15, starved by P lvt 72/0.35 and N 48/0.25; MIM band capacitors 2 x 2 um on the first inverter's output and 2.5 x 2.5 um on the second's, with switches of 1.2, 2.4, 2.4 and 4.8 um. Each tap and loop buffer has 2/0.3 N and 4/0.3 P at its input and 2.5/0.15 N and 7/0.15 P at its output. The monitor copy has the stage's first inverter with its starving devices, three 2 x 2 um band capacitors and a 14/7 um load inverter.

| Cell | Size (um) | DRC errors (Magic, full rules) | LVS (netgen) | Device lines (each finger) | Extracted capacitors | Their sum (fF) |
|---|---|---|---|---|---|---|
| et_slice | 28.46 x 31.34 | 0 | match | 71 | 148 | 178.4 |
| et_moncopy | 15.13 x 17.86 | 0 | match | 28 | 72 | 71.2 |

Summed from that extracted netlist, the capacitance that touches `mid` (the first inverter's output) is 15.8 fF, against no wire estimate in the schematic, and the capacitance that touches `out` is 21.3 fF, against the 8 fF estimate. The monitor copy's `dly` has 15.0 fF. About 1 fF of each MIM capacitor's own plate capacitance counts here, about 3 fF on out and 2 fF on mid. Most of the rest is the out and mid tracks, which cross the starving devices because starving and switching devices share rows. A floorplan with the starving devices in their own rows beside the rails would shorten both tracks; it has not been drawn.

## Testbench

`benches/units/ratio.sp` is run at each corner by `etalon/ratio_bench.py`, which writes the corner's model lines as the sign-off does, copies the netlists into the run folder and fails unless the extraction holds the schematic's total transistor width for each device and length and the same MIM capacitors. It prints the tables and writes them to `build/ratio/ratios.txt`, beside one run folder a corner.

- Two lines of six slices run side by side. Each is driven by its own `et_refbuf` behind 50 ohm from a 500 MHz clock with 100 ps edges, and has its own `et_bias` fed from one vctrl source.
- Every tap drives an `et_saff` clock and 30 fF of met2, and every loop buffer drives three `et_clkload` and 5 fF, as in the line bench.
- The schematic line uses `cells/et_slice.spice` with the 8 fF wire estimate on each stage output, as in the line's netlist. The extracted line uses the extraction and no estimate.
- The line delay is read from slice 1 to slice 5 (four stages), so the ends do not bias it. Each edge is followed slice by slice, rising and falling edges are read separately, and cycles 3 to 6 are averaged. A missing edge, or a hop between adjacent slices longer than 0.75 T, reads as stalled.
- Slice 6 of each line drives one schematic (`cells/et_moncopy.spice`) and one extracted `et_moncopy`. Their delay is read from `any_n` to the opposite edge on `dly`. One `et_clkload` on `dly` stands in for the racer gates of `et_phasemon`, which have the same gate area (0.6 um2).
- Bands 0 to 3 at vctrl 0.70, 0.85 and 1.00 V. Corners tt (1.8 V, 25 C), ss (1.71 V, 105 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). Trapezoidal integration at 50 steps a period.

The ratio is the extracted delay over the schematic delay at the same band, vctrl and corner.

## Results

The run: `python3 -m etalon.ratio_bench --parallel 2` on 2026-12-22 at 17:08 UTC, on the working tree at commit 061ecb8 with the sizes above, against the extraction written at 16:51 UTC. It took 17 minutes of wall time (21.5 CPU minutes) on a shared machine. Every figure below is from transistor-level simulation of the schematic and of the extracted layout.

Stage ratio, rising and falling edges averaged, with the schematic stage delay:

| Band | vctrl (V) | tt stage (ps) | ss stage (ps) | ff stage (ps) | tt ratio | ss ratio | ff ratio |
|---|---|---|---|---|---|---|---|
| 0 | 0.70 | 250 | 288 | 203 | 1.29 | 1.31 | 1.23 |
| 0 | 0.85 | 141 | 177 | 105 | 1.24 | 1.26 | 1.20 |
| 0 | 1.00 | 105 | 138 | 75 | 1.19 | 1.21 | 1.17 |
| 1 | 0.70 | 290 | 341 | 231 | 1.24 | 1.27 | 1.18 |
| 1 | 0.85 | 162 | 207 | 118 | 1.20 | 1.22 | 1.17 |
| 1 | 1.00 | 119 | 159 | 84 | 1.16 | 1.17 | 1.13 |
| 2 | 0.70 | 330 | 392 | 258 | 1.20 | 1.24 | 1.16 |
| 2 | 0.85 | 182 | 238 | 131 | 1.18 | 1.19 | 1.16 |
| 2 | 1.00 | 134 | 180 | 93 | 1.13 | 1.15 | 1.11 |
| 3 | 0.70 | 367 | 444 | 284 | 1.19 | 1.20 | 1.14 |
| 3 | 0.85 | 202 | 268 | 144 | 1.16 | 1.17 | 1.13 |
| 3 | 1.00 | 148 | 203 | 102 | 1.11 | 1.12 | 1.09 |

Monitor copy ratio, driven from the schematic line, rising and falling edges averaged, with the schematic copy's delay:

| Band | vctrl (V) | tt copy (ps) | ss copy (ps) | ff copy (ps) | tt ratio | ss ratio | ff ratio |
|---|---|---|---|---|---|---|---|
| 0 | 0.70 | 118 | 139 | 94 | 1.29 | 1.30 | 1.26 |
| 0 | 0.85 | 69 | 88 | 51 | 1.23 | 1.23 | 1.23 |
| 0 | 1.00 | 52 | 68 | 36 | 1.19 | 1.19 | 1.20 |
| 1 | 0.70 | 141 | 167 | 109 | 1.24 | 1.25 | 1.21 |
| 1 | 0.85 | 80 | 102 | 57 | 1.19 | 1.20 | 1.19 |
| 1 | 1.00 | 59 | 80 | 41 | 1.15 | 1.15 | 1.16 |
| 2 | 0.70 | 161 | 196 | 125 | 1.21 | 1.22 | 1.19 |
| 2 | 0.85 | 90 | 118 | 64 | 1.17 | 1.18 | 1.16 |
| 2 | 1.00 | 66 | 91 | 47 | 1.14 | 1.14 | 1.12 |
| 3 | 0.70 | 183 | 225 | 140 | 1.18 | 1.19 | 1.16 |
| 3 | 0.85 | 100 | 135 | 71 | 1.15 | 1.14 | 1.14 |
| 3 | 1.00 | 74 | 102 | 50 | 1.11 | 1.11 | 1.11 |

Spread of each ratio over the twelve points of a corner:

| Corner | Stage, averaged | Stage, rising | Stage, falling | Copy, averaged | Copy, rising input | Copy, falling input |
|---|---|---|---|---|---|---|
| tt | 1.107 to 1.290 | 1.106 to 1.311 | 1.109 to 1.269 | 1.111 to 1.290 | 1.117 to 1.368 | 1.107 to 1.236 |
| ss | 1.120 to 1.314 | 1.119 to 1.330 | 1.122 to 1.298 | 1.113 to 1.304 | 1.117 to 1.362 | 1.109 to 1.256 |
| ff | 1.089 to 1.230 | 1.085 to 1.239 | 1.093 to 1.220 | 1.110 to 1.261 | 1.132 to 1.342 | 1.095 to 1.214 |

No point stalled.

## Reading

- The extracted stage is 9 to 31% slower than the schematic with its wire estimates. The ratio is largest in band 0 at 0.70 V and smallest in band 3 at 1.00 V. It falls from band 0 to band 3 because the switched-in band capacitors make the added wiring a smaller share of the load. Rising and falling edges differ by at most 0.042 in ratio.
- Because the ratio falls as vctrl rises, the extracted delay changes more over the window than the schematic's. From 0.70 to 1.00 V it changes by 1.17 to 1.41 times as much as on the schematic, the most in band 0 at ss, so K_DL over that span is higher by about the same factor.
- At ss the fastest point run here (band 0 at 1.00 V) is 1.21 times the schematic, inside the factor of 1.25 that *Range and bandwidth with a slower line* assumed. That note's top point at 1.05 V was not run here.
- The data replica holds an exact copy of the stage and its buffers (the netlist test of R21), and its layout is not drawn yet, so its ratio is taken as the stage's until the whole block is drawn.
- The same bench on the first trial sizes of the resize (switches 5/2.5 and 10/5 um, buffer inputs 1.5/3 um at 0.15 um) gave 1.14 to 1.48 at tt and ss, and 1.34 and 1.35 in band 0 at 1.00 V. That run's ff part mixed netlists and is not used. Small devices against the same wires made the ratio large, and that trial also lost the supply ripple row (`doc/failures.md`).
- The monitor copy follows the stage. Its ratio lies within 0.034 of the stage's at every point, and it changes by at most 0.030 between the input edge of the schematic line and that of the extracted line. The copy's ratio on a rising input (falling `dly`) is up to 0.13 higher than on a falling input.

## Accuracy

At 50 steps a period the monitor copy's 36 to 225 ps delays scatter by up to 7% from cycle to cycle (2.8 ps at ff), so each figure is the mean of eight edges. At the slowest points the line delay still creeps up by about 2% from cycle 3 to cycle 6. The ratio moves by at most 0.6% over the same cycles, and its last cycle lies within 0.3% of the mean that the tables give.

## Not run

- Mismatch, resistance in the extraction, and vctrl below 0.70 V or above 1.00 V.
- A tiled line. Wires between slices beyond what one slice holds, the bias, the receiver, the tap loads and the racer are not drawn here.
- The line, loop, monitor and power rows on the extracted line. The what-if of *Range and bandwidth with a slower line* now runs the model at these ratios, by band and vctrl (`doc/range_whatif.md`).
