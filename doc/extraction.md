# Extraction of the line

## The drawn block

`et_line` is drawn whole by `layout/et_line.tcl`: eleven abutted slices (stages 0 to 10, each with its tap and loop buffers), stage 11 on the same rows without buffers, then the four data replica copies and the monitor's delay copy in the same row, each after a 1.4 um gap that cuts the signal track and the supply rails and keeps wells of different supplies apart. Metal1 bridges carry pbias, nbias, b0, b1 and vss across the gaps. The block is 535.64 x 33.84 um (18,123 um²), and `signoff run signoff/line.toml` finds no DRC error (KLayout's deck and Magic's full rules) and an LVS match of 455 devices and 43 ports.

The benches simulate Magic's capacitance-only extraction of the block with parallel fingers merged (`make layout`, `build/layout/et_line.ext.spice`), with each merged device's junctions divided by its multiplier and the kit's mult set to it (`layout/merged.py`). Summed from that netlist, every stage output from line0 to line10 carries 25.12 fF of wiring: 5.81 fF to vss, 2.73 fF to the supply rails, 3.12 fF to the bias and band tracks and the rest to nodes of its own stage and the next one. The schematic estimated 8 fF. The replica copies' stage outputs carry 25.77 fF, and the whole block 3,120 fF.

| Check | Figure | Run |
|---|---|---|
| Fast end, fastest band at 1.05 V, every tap clocking a whole lane flop | 1.1605 ns at tt (1.1571 ns on signoff's own unmerged extraction) | `signoff sim signoff/line.toml line --corner tt` |
| Devices | 455 merged, 1,246 unmerged, 455 in the schematic | `make layout`, `signoff extract` |
| Fast end on the line configuration's bench, with the idle taps clocking `et_clkload` | 1.161, 1.555 and 0.808 ns at tt, ss and ff | `signoff run signoff/line.toml` in the clean-clone CI of 07a374f |
| Every row of `signoff/etalon.toml` with the block extracted | the README's Results table | `signoff run signoff/etalon.toml` in the clean-clone CI of 07a374f |

## Extraction ratio of the stage

The line is built from slices. A slice (`et_slice`) is one `et_stage` with its tap buffer and its loop buffer, drawn in Magic so that slices abut with the rails running through. The monitor's delay copy (`et_moncopy`, the starved inverter with its band capacitors and its load inverter) is drawn beside it, and so is the data replica's delay path (`et_repcopy`, from the gated input to the output). We compare the three drawn cells with their schematics in one testbench, so that the line, the monitor and the replica can be sized for the delay that the layout adds (design review, findings R37 and R44).

### What was extracted

- Cells `et_slice`, `et_moncopy` and `et_repcopy`, from the Magic script under `layout/`, extracted for capacitance only (no resistance, no capacitance threshold) with the kit's devices. Coupling capacitance between nets is kept.
- The layout run that wrote the extraction reported no DRC error and an LVS match for all three cells.
- The stage was drawn at these sizes (W/L in um): first inverter P 12/0.15 and N 6/0.15, starved by P lvt 36/0.35 and N 24/0.25; second inverter P 24/0.15 and N 12/0.15, starved by P lvt 72/0.35 and N 48/0.25; MIM band capacitors 2 x 2 um on the first inverter's output and 2.5 x 2.5 um on the second's, with switches of 1.2, 2.4, 2.4 and 4.8 um. Each tap and loop buffer has 2/0.3 N and 4/0.3 P at its input and 2.5/0.15 N and 7/0.15 P at its output. The monitor copy has the stage's first inverter with its starving devices, three 2 x 2 um band capacitors and a 16/8 um load inverter.
- The replica copy is drawn with the slice's procedures at the sizes of the copies in `et_datarep`, each from its own size variable in the script (`rep_stage_*`, `rep_load_*`, `rep_loop_*`, `rep_tap_*`). Its stage copy, loop-buffer copy and tap-buffer copy sit as in the slice, and the load half-stage (the next stage's first inverter with its band capacitors and switches) starts where the next slice's first inverter would, so the stage output wire is as long as in the line. The tap-buffer copy had a 5/0.15 um input P device where the line's tap buffer has 4/0.3 um, drawn as two 2.5 um fingers so the buffer rows keep the slice's height. On the whole block's extraction it is 4/0.15 um (two 2 um fingers), which balances the replica's pulse width there (`doc/failures.md`). The ratio tables below are of the 5/0.15 um copy. The copy has one supply, as in `et_datarep`: the two buffer rails are merged into one bar, and a met2 strap at the right edge ties it to the stage rail.

| Cell | Size (um) | DRC errors (Magic, full rules) | LVS (netgen) | Device lines (each finger) | Extracted capacitors | Their sum (fF) |
|---|---|---|---|---|---|---|
| et_slice | 29.13 x 33.84 | 0 | match | 71 | 148 | 178.4 |
| et_moncopy | 15.13 x 20.86 | 0 | match | 28 | 72 | 71.8 |
| et_repcopy | 41.43 x 33.84 | 0 | match | 94 | 183 | 236.7 |

Ports of `et_repcopy`, in the order of its subcircuit line:

| Port | Net in `et_datarep` | Layer | Use |
|---|---|---|---|
| in | gated | met1, left edge | stage copy input |
| out | out | met2, top edge | tap-buffer copy output, the replica's output |
| stage | stage | met1, signal track at the slice pitch | stage copy output, for the schematic's wire estimate |
| lb | dummy_loop | met2, top edge | loop-buffer copy output |
| load_mid | load_mid | met1, right edge | load half-stage output |
| b0, b1 | b0, b1 | met1 tracks | band switches |
| pbias, nbias | pbias, nbias | met1 tracks | starving bias |
| vdd | vdd | met1 rail | replica supply |
| vss | vss | met1 rail | ground |

Summed from that extracted netlist, the capacitance that touches `mid` (the first inverter's output) is 15.8 fF, against no wire estimate in the schematic, and the capacitance that touches `out` is 21.3 fF, against the 8 fF estimate. The monitor copy's `dly` has 15.1 fF. About 1 fF of each MIM capacitor's own plate capacitance counts here, about 3 fF on out and 2 fF on mid. Most of the rest is the out and mid tracks, which cross the starving devices because starving and switching devices share rows. A floorplan with the starving devices in their own rows beside the rails would shorten both tracks; it has not been drawn.

In the replica copy, `stage_mid` has 15.8 fF as in the slice, and `stage` has 25.9 fF against the 8 fF estimate of `et_datarep`. In the line the same wire has 25.3 fF (a slice's `out` and the next slice's `in`). The tap-buffer copy's output (`out`) has 3.6 fF inside the cell.

### Testbench

`benches/units/ratio.sp` is run at each corner by `etalon/ratio_bench.py`, which writes the corner's model lines as the sign-off does, copies the netlists into the run folder and fails unless the extraction holds the schematic's total transistor width for each device and length and the same MIM capacitors. It prints the tables and writes them to `build/ratio/ratios.txt`, beside one run folder a corner.

- Two lines of six slices run side by side. Each is driven by its own `et_refbuf` behind 50 ohm from a 500 MHz clock with 100 ps edges, and has its own `et_bias` fed from one vctrl source.
- Every tap drives an `et_saff` clock and 30 fF of met2, and every loop buffer drives three `et_clkload` and 5 fF, as in the line bench.
- The schematic line uses `cells/et_slice.spice` with the 8 fF wire estimate on each stage output, as in the line's netlist. The extracted line uses the extraction and no estimate.
- The line delay is read from slice 1 to slice 5 (four stages), so the ends do not bias it. Each edge is followed slice by slice, rising and falling edges are read separately, and cycles 3 to 6 are averaged. A missing edge, or a hop between adjacent slices longer than 0.75 T, reads as stalled.
- Slice 6 of each line drives one schematic (`cells/et_moncopy.spice`) and one extracted `et_moncopy`. Their delay is read from `any_n` to the opposite edge on `dly`. One `et_clkload` on `dly` stands in for the racer gates of `et_phasemon`, which have the same gate area (0.6 um2).
- Slice 6 of each line also drives one schematic (`cells/et_repcopy.spice`) and one extracted `et_repcopy`, each loaded as in `et_datarep`. `out` drives the data input of an idle `et_saff` and 30 fF, as the replica's output in the data loads of the line testbench, and `lb` and `load_mid` drive nothing. The schematic copy gets the 8 fF estimate of `et_datarep` on `stage`, and the extracted copy gets none. Their delay is read from `in` to the same edge on `out`, so it covers the stage copy and the tap-buffer copy.
- Slice 6 is outside the span that the stage delay is read over, so the copies load no measured stage. It carries four copy inputs, so its edge is slower than that of a slice in the line.
- Bands 0 to 3 at vctrl 0.70, 0.85 and 1.00 V. Corners tt (1.8 V, 25 C), ss (1.71 V, 105 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). Trapezoidal integration at 50 steps a period.

The ratio is the extracted delay over the schematic delay at the same band, vctrl and corner.

### Results

The run: `python3 -m etalon.ratio_bench --parallel 2` on 2026-12-22 at 22:29 UTC, on the working tree at commit ab58c02 with the sizes above, against the extraction written at 22:28 UTC. It took 30 minutes of wall time (38 CPU minutes) on a shared machine. Every figure below is from transistor-level simulation of the schematic and of the extracted layout.

Stage ratio, rising and falling edges averaged, with the schematic stage delay:

| Band | vctrl (V) | tt stage (ps) | ss stage (ps) | ff stage (ps) | tt ratio | ss ratio | ff ratio |
|---|---|---|---|---|---|---|---|
| 0 | 0.70 | 248 | 286 | 201 | 1.28 | 1.31 | 1.23 |
| 0 | 0.85 | 141 | 176 | 106 | 1.24 | 1.26 | 1.20 |
| 0 | 1.00 | 106 | 137 | 76 | 1.18 | 1.21 | 1.16 |
| 1 | 0.70 | 288 | 337 | 229 | 1.23 | 1.27 | 1.19 |
| 1 | 0.85 | 161 | 206 | 119 | 1.20 | 1.22 | 1.17 |
| 1 | 1.00 | 119 | 158 | 84 | 1.15 | 1.17 | 1.13 |
| 2 | 0.70 | 326 | 389 | 256 | 1.21 | 1.24 | 1.17 |
| 2 | 0.85 | 181 | 237 | 132 | 1.18 | 1.19 | 1.15 |
| 2 | 1.00 | 134 | 180 | 93 | 1.13 | 1.15 | 1.11 |
| 3 | 0.70 | 363 | 441 | 283 | 1.19 | 1.20 | 1.13 |
| 3 | 0.85 | 202 | 267 | 145 | 1.16 | 1.17 | 1.12 |
| 3 | 1.00 | 148 | 203 | 102 | 1.11 | 1.12 | 1.09 |

Monitor copy ratio, driven from the schematic line, rising and falling edges averaged, with the schematic copy's delay:

| Band | vctrl (V) | tt copy (ps) | ss copy (ps) | ff copy (ps) | tt ratio | ss ratio | ff ratio |
|---|---|---|---|---|---|---|---|
| 0 | 0.70 | 138 | 163 | 109 | 1.26 | 1.26 | 1.23 |
| 0 | 0.85 | 80 | 101 | 58 | 1.20 | 1.21 | 1.20 |
| 0 | 1.00 | 60 | 78 | 40 | 1.18 | 1.18 | 1.23 |
| 1 | 0.70 | 159 | 191 | 123 | 1.22 | 1.22 | 1.20 |
| 1 | 0.85 | 91 | 116 | 65 | 1.17 | 1.18 | 1.17 |
| 1 | 1.00 | 67 | 90 | 47 | 1.14 | 1.15 | 1.14 |
| 2 | 0.70 | 181 | 220 | 139 | 1.20 | 1.20 | 1.18 |
| 2 | 0.85 | 101 | 133 | 72 | 1.16 | 1.16 | 1.15 |
| 2 | 1.00 | 74 | 102 | 52 | 1.12 | 1.12 | 1.11 |
| 3 | 0.70 | 202 | 246 | 153 | 1.17 | 1.17 | 1.15 |
| 3 | 0.85 | 112 | 149 | 79 | 1.13 | 1.13 | 1.13 |
| 3 | 1.00 | 82 | 113 | 56 | 1.10 | 1.11 | 1.09 |

Replica copy ratio (`in` to `out`), driven from the schematic line, rising and falling edges averaged, with the schematic copy's delay and the difference from the stage's ratio at the same point:

| Band | vctrl (V) | tt copy (ps) | ss copy (ps) | ff copy (ps) | tt ratio | ss ratio | ff ratio | tt vs stage (%) | ss vs stage (%) | ff vs stage (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.70 | 385 | 464 | 304 | 1.23 | 1.24 | 1.19 | -4.6 | -5.8 | -3.2 |
| 0 | 0.85 | 258 | 328 | 194 | 1.18 | 1.19 | 1.16 | -4.8 | -6.0 | -3.3 |
| 0 | 1.00 | 213 | 277 | 158 | 1.15 | 1.16 | 1.14 | -3.1 | -4.0 | -2.0 |
| 1 | 0.70 | 430 | 520 | 333 | 1.20 | 1.21 | 1.17 | -2.9 | -5.1 | -1.5 |
| 1 | 0.85 | 281 | 361 | 208 | 1.16 | 1.17 | 1.15 | -3.6 | -4.4 | -2.1 |
| 1 | 1.00 | 229 | 303 | 168 | 1.13 | 1.14 | 1.12 | -2.0 | -2.6 | -0.9 |
| 2 | 0.70 | 471 | 575 | 363 | 1.18 | 1.19 | 1.15 | -2.4 | -3.6 | -1.0 |
| 2 | 0.85 | 304 | 394 | 222 | 1.14 | 1.16 | 1.14 | -3.1 | -3.0 | -1.2 |
| 2 | 1.00 | 247 | 329 | 178 | 1.12 | 1.12 | 1.11 | -1.2 | -2.0 | 0.6 |
| 3 | 0.70 | 514 | 633 | 393 | 1.16 | 1.16 | 1.13 | -3.0 | -2.6 | 0.0 |
| 3 | 0.85 | 327 | 430 | 237 | 1.13 | 1.14 | 1.12 | -2.5 | -2.4 | -0.2 |
| 3 | 1.00 | 263 | 355 | 188 | 1.11 | 1.11 | 1.10 | 0.0 | -0.8 | 0.9 |

Spread of each ratio over the twelve points of a corner:

| Corner | Stage, averaged | Stage, rising | Stage, falling | Monitor copy, averaged | Monitor copy, rising input | Monitor copy, falling input |
|---|---|---|---|---|---|---|
| tt | 1.106 to 1.285 | 1.102 to 1.305 | 1.110 to 1.265 | 1.104 to 1.256 | 1.111 to 1.335 | 1.098 to 1.203 |
| ss | 1.120 to 1.311 | 1.118 to 1.328 | 1.122 to 1.295 | 1.106 to 1.263 | 1.108 to 1.319 | 1.104 to 1.218 |
| ff | 1.089 to 1.231 | 1.087 to 1.243 | 1.091 to 1.219 | 1.095 to 1.233 | 1.109 to 1.361 | 1.085 to 1.190 |

| Corner | Replica copy, averaged | Replica copy, rising | Replica copy, falling | From the extracted line | Largest difference from the stage's ratio (%) | Largest difference in ratio |
|---|---|---|---|---|---|---|
| tt | 1.106 to 1.225 | 1.109 to 1.246 | 1.103 to 1.205 | 1.104 to 1.216 | -4.8 | 0.060 |
| ss | 1.110 to 1.235 | 1.117 to 1.251 | 1.104 to 1.218 | 1.112 to 1.233 | -6.0 | 0.076 |
| ff | 1.099 to 1.191 | 1.097 to 1.212 | 1.101 to 1.171 | 1.098 to 1.193 | -3.3 | 0.040 |

No point stalled.

### Reading

- The extracted stage is 9 to 31% slower than the schematic with its wire estimates. The ratio is largest in band 0 at 0.70 V and smallest in band 3 at 1.00 V. It falls from band 0 to band 3 because the switched-in band capacitors make the added wiring a smaller share of the load. Rising and falling edges differ by at most 0.040 in ratio.
- Because the ratio falls as vctrl rises, the extracted delay changes more over the window than the schematic's. From 0.70 to 1.00 V it changes by 1.16 to 1.41 times as much as on the schematic, the most in band 0 at ss, so K_DL over that span is higher by about the same factor.
- At ss the fastest point run here (band 0 at 1.00 V) is 1.21 times the schematic, inside the factor of 1.25 that *Range and bandwidth with a slower line* assumed. That note's top point at 1.05 V was not run here.
- The extracted replica copy is 10 to 24% slower than its schematic. Its ratio is below the stage's at every point except band 3 at 1.00 V at tt and bands 2 and 3 at 1.00 V at ff, where it is at most 0.9% above. Its path also holds the tap-buffer copy, whose own wires add less than the stage's. The difference is largest in band 0 and in band 1 at 0.70 V.
- The replica copy's ratio lies within 5% of the stage's at every point at tt and ff, and not at ss. There it is 5.1 to 6.0% lower in band 0 at 0.70 and 0.85 V and in band 1 at 0.70 V. At tt the falling edge alone is 5.1% lower at one point. The replica therefore takes its own ratio from the table above, by band, vctrl and corner, and not the stage's.
- The replica's extracted delay changes from 0.70 to 1.00 V by 1.17 to 1.35 times as much as on its schematic, a little less than the stage's. Its ratio changes by at most 0.009 between the input edge of the schematic line and that of the extracted line, and its rising and falling edges differ by at most 0.043.
- The same bench on the first trial sizes of the resize (switches 5/2.5 and 10/5 um, buffer inputs 1.5/3 um at 0.15 um) gave 1.14 to 1.48 at tt and ss, and 1.34 and 1.35 in band 0 at 1.00 V. That run's ff part mixed netlists and is not used. Small devices against the same wires made the ratio large, and that trial also lost the supply ripple row (`doc/failures.md`).
- The monitor copy follows the stage. Its ratio lies within 0.054 of the stage's at tt and ss, and within 0.066 at ff. The copy's ratio on a rising input (falling `dly`) is up to 0.13 higher than on a falling input at tt and up to 0.22 at ff.
- The monitor copy's figures differ from the previous run of this bench (commit 061ecb8), in which slice 6 drove the two monitor copies only. Slice 6 now also drives the two replica copies, and its slower edge makes the monitor copy 4 to 24 ps slower on the schematic and changes its ratio by up to 0.04. The ends of the stage's ratio spreads moved by at most 0.005.
- The copies' short delays at ff follow the slow input edge closely. In band 0 at 1.00 V the monitor copy switches 30 to 58 ps after its input, and its ratio there differs by 0.07 between the two lines.

### Accuracy

At 50 steps a period the monitor copy's 40 to 246 ps delays scatter by up to 7% from cycle to cycle at ff (under 3% at tt and ss), so each figure is the mean of eight edges. The stage and replica delays scatter by under 3%. The stage and replica ratios move by at most 0.9% over cycles 3 to 6, and their last cycle lies within 0.3% of the mean that the tables give. The monitor ratio at ff moves by up to 2.8%.

With the monitor copies taken off slice 6 (a scratch copy of the ss deck, the replica copies alone on slice 6), the replica ratio at ss rose by at most 0.014 and still read 5.6% below the stage's in band 0 at 0.85 V and 4.9% in band 0 at 0.70 V. The input edge does not decide whether the replica lies within 5%.

### Not run

- Mismatch, resistance in the extraction, and vctrl below 0.70 V or above 1.00 V.
- The ratio bench itself on the whole block. The block's own rows are read in the sign-off benches (above), and this table stays the record of the single slice.
- The rest of the data replica (its receiver and the gate that drives the stage copy) is not drawn, so the copy is driven here from a line slice and not from its own gate, whose edge is slower.
