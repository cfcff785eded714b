# Range and bandwidth with a slower line

An extracted line runs at 0.45 to 0.8 of its bare schematic's speed, so the line, its bands and the pump are sized for the schematic with margin. We check that margin with the loop model: every line delay measured at a corner is multiplied by 1.25, and rows 1 and 6 of the specification are read again from the scaled tables. The pump currents, filter capacitance, bias pole and PFD timing stay as measured, since extraction changes the line and not those blocks.

## Method

- The tables come from the model bench's block runs (`python3 -m etalon.model_bench model`, decks in `benches/model/`) on the schematic netlists with junction areas and estimated wire loads. Each band's delay from tap 0 to tap 10 is measured at 1.05, 0.87, 0.78, 0.69 and 0.60 V, with every tap and loop buffer loaded as in the line bench.
- Row 1 is read from the scaled tables: the shortest delay is the fastest band at 1.05 V, the longest is the slowest band at its slowest measured point, and the overlap of adjacent bands is the shared range as a share of the narrower band, as the line bench computes it. A band whose slow end stalled or passed 5 ns is cut there, so the longest delay and the overlaps are lower bounds.
- Row 6 is the model's closed-loop bandwidth at 400, 450, 500, 550 and 600 MHz, in the band that the search picks from the scaled tables (the slowest band early at vmid), at its lock point.
- `python3 -m etalon.model_bench whatif RECORD...` prints the table below from the `model_record.json` that each model bench run leaves in its folder. `whatif --scale S` scales by another number, and `whatif --ratios FILE` by a measured table of extracted against schematic stage delay for each corner, band and vctrl, held flat beyond its points.

## Results

The run: the model bench at tt, ss and ff (`signoff sim signoff/etalon.toml model --corner C`) on the schematic netlists of the committed line, bias and pump, then the what-if command on the three `model_record.json` files. Every figure is from the model, fed with the measured tables of that corner.

| Corner | Line delay | Shortest (ns) | Longest (ns) | Least band overlap (%) | Lock band, vctrl at 400, 500, 600 MHz | Bandwidth, 400 to 600 MHz (MHz) |
|---|---|---|---|---|---|---|
| tt | schematic | 1.082 | 3.946 | 93.0 | 3, 0.787 V; 2, 0.823 V; 1, 0.849 V | 8.28 to 11.81 |
| tt | 1.25 x schematic | 1.353 | 4.933 | 93.0 | 2, 0.823 V; 0, 0.824 V; 0, 0.900 V | 5.92 to 10.32 |
| ss | schematic | 1.417 | 4.401 | 88.9 | 2, 0.831 V; 0, 0.816 V; 0, 0.909 V | 3.22 to 5.61 |
| ss | 1.25 x schematic | 1.772 | 5.502 | 88.9 | 0, 0.816 V; 0, 0.935 V; 0, none | no lock at 600 MHz |
| ff | schematic | 0.796 | 3.368 | 95.9 | 3, 0.735 V; 3, 0.776 V; 3, 0.817 V | 17.54 to 23.40 |
| ff | 1.25 x schematic | 0.995 | 4.211 | 95.9 | 3, 0.776 V; 3, 0.828 V; 1, 0.832 V | 16.05 to 20.15 |

## Reading

- Rows 1 and 6 hold at tt and ff on the slower line. The shortest delay stays below 1.67 ns (1.353 and 0.995 ns), adjacent bands overlap by 93% and 96%, and the bandwidth stays between 5.9 and 20.2 MHz.
- At ss the slower line misses both rows. Its fastest delay is 1.772 ns, so 600 MHz is out of reach (row 1), and with no lock there the bandwidth row cannot be read at 600 MHz (row 6). On the schematic the ss bandwidth at 600 MHz is already 3.22 MHz, because the lock sits at 0.909 V on the flat end of band 0 (K_DL 2.7 ns/V).
- The longest delays are lower bounds, because the model's tables end where a band passes 5 ns. The line bench reads the slow end at 8.5 to 10 ns.
- R20 therefore stays open on the committed sizes. The fast end at ss must move from 1.417 ns to about 1.34 ns, and the pump current must rise with vctrl so that the 600 MHz lock keeps its loop gain.

## A trial sizing that was not taken

A resizing for power (doc/failures.md, "Resized line lost pulses in the slow bands") put the typical lock in band 0 with band steps of about 1.9x and a pump that follows the bias. Its what-if, from the model bench on that trial, held rows 1 and 6 at tt and ff (bandwidth 6.8 to 14.2 MHz with the line 25% slower), but at ss bands 0 and 1 left a gap on the schematic already (band 0 ended at 2.31 ns, band 1 began at 2.38 ns), and with the line 25% slower the bandwidth fell to 2.72 MHz at 600 MHz. The trial also lost pulses in the slow bands, so it was not taken.
