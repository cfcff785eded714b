# Range and bandwidth with a slower line

The line is now drawn, and rows 1 and 6 are read on its extraction in every sign-off run, so the what-if below is the record of how the resize was checked before the layout existed. It held up: on the extraction the shortest delay is 1.155, 1.549 and 0.807 ns at tt, ss and ff (line bench, `signoff sim` of commit 8f5e814 at tt and ss and the spec check of commit 63d5aa7 at ff), against 1.161, 1.568 and 0.819 ns in the what-if, and the model's bandwidth is 16.2 to 20.1 MHz at tt and 6.48 to 13.5 MHz at ss (spec check of commit 63d5aa7), against 15.9 to 19.4 and 6.01 to 12.2 MHz. The 600 MHz lock at ss sits at 0.988 V, 62 mV below the top of the window, where the what-if put it at 0.995 V. The design aims that the extraction still misses stand in `signoff/pending` (`range_margin`).


An extracted line runs at 0.45 to 0.8 of its bare schematic's speed, so the line, its bands and the pump are sized for the schematic with margin. We check that margin with the loop model: every line delay measured at a corner is multiplied by 1.25, and rows 1 and 6 of the specification are read again from the scaled tables. The pump currents, filter capacitance, bias pole and PFD timing stay as measured, since extraction changes the line and not those blocks. The first runs scaled by 1.25, and the resized line is scaled by the ratios measured on its drawn stage.

## Method

- The tables come from the model bench's block runs (`python3 -m etalon.model_bench model`, decks in `benches/model/`) on the schematic netlists with junction areas and estimated wire loads. Each band's delay from tap 0 to tap 10 is measured at 1.05, 0.87, 0.78, 0.69 and 0.60 V, with every tap and loop buffer loaded as in the line bench.
- Row 1 is read from the scaled tables: the shortest delay is the fastest band at 1.05 V, the longest is the slowest band at its slowest measured point, and the overlap of adjacent bands is the shared range as a share of the narrower band, as the line bench computes it. A band whose slow end stalled or passed 5 ns is cut there, so the longest delay and the overlaps are lower bounds.
- Row 6 is the model's closed-loop bandwidth at 400, 450, 500, 550 and 600 MHz, in the band that the search picks from the scaled tables (the slowest band early at vmid), at its lock point.
- `python3 -m etalon.model_bench whatif RECORD...` prints the table below from the `model_record.json` that each model bench run leaves in its folder. `whatif --scale S` scales by another number, and `whatif --ratios FILE` by a measured table of extracted against schematic stage delay for each corner, band and vctrl, held flat beyond its points.

## Results

The run: the model bench at tt, ss and ff in the spec check of commit ab58c02 (`signoff run signoff/etalon.toml --only spec`, the resized line with the follower pump), then `whatif --ratios` on its three `model_record.json` files with the ratios of the extraction ratio bench run of 22:29 UTC (`doc/extraction.md`). Every figure is from the model, fed with the measured tables of that corner.

| Corner | Line delay | Shortest (ns) | Longest (ns) | Least band overlap (%) | Lock band, vctrl at 400, 500, 600 MHz | Bandwidth, 400 to 600 MHz (MHz) |
|---|---|---|---|---|---|---|
| tt | schematic | 0.982 | 3.783 | 91.8 | 3, 0.783 V; 3, 0.847 V; 1, 0.832 V | 17.13 to 20.36 |
| tt | extraction ratio | 1.161 | 4.377 | 94.0 | 3, 0.823 V; 1, 0.831 V; 0, 0.855 V | 15.89 to 19.40 |
| ss | schematic | 1.301 | 4.373 | 87.3 | 1, 0.775 V; 0, 0.796 V; 0, 0.867 V | 8.53 to 12.86 |
| ss | extraction ratio | 1.568 | 5.090 | 90.7 | 0, 0.795 V; 0, 0.887 V; 0, 0.995 V | 6.01 to 12.23 |
| ff | schematic | 0.706 | 4.099 | 95.9 | 3, 0.721 V; 3, 0.766 V; 3, 0.807 V | 29.71 to 30.35 |
| ff | extraction ratio | 0.819 | 4.788 | 96.8 | 3, 0.745 V; 3, 0.793 V; 3, 0.836 V | 28.09 to 30.78 |

## Reading

- Rows 1 and 6 hold at every corner with the line at its measured extraction ratio. The shortest delay stays below 1.67 ns (1.568 ns at ss), adjacent bands overlap by at least 90.7%, and the bandwidth stays between 6.0 and 30.8 MHz.
- The design aims are missed at ss. The shortest delay there is 1.568 ns against the 1.50 ns aimed for, and the 600 MHz lock sits at 0.995 V, 55 mV below the top of the window against 80 mV. Both stand in `signoff/pending` with three recorded attempts (`doc/failures.md`).
- The pump that follows the bias keeps the bandwidth's spread over the corners and frequencies at 3.6 on the schematic and 5.1 at the extraction ratio, against 7.5 on the schematic of the line before the resize.
- The longest delays are lower bounds, because the model's tables end where a band passes 5 ns. The line bench reads the slow end at 6.5 to 7.5 ns on the schematic.

## Before the resize

The same what-if with every delay of the earlier line scaled by 1.25 held rows 1 and 6 at tt and ff, but at ss the fastest delay became 1.772 ns and 600 MHz had no lock. On the schematic the ss bandwidth at 600 MHz was already 3.22 MHz, because the lock sat at 0.909 V on the flat end of band 0 (K_DL 2.7 ns/V). That run led to the resize.

## A trial sizing that was not taken

A resizing for power (doc/failures.md, "Resized line lost pulses in the slow bands") put the typical lock in band 0 with band steps of about 1.9x and a pump that follows the bias. Its what-if, from the model bench on that trial, held rows 1 and 6 at tt and ff (bandwidth 6.8 to 14.2 MHz with the line 25% slower), but at ss bands 0 and 1 left a gap on the schematic already (band 0 ended at 2.31 ns, band 1 began at 2.38 ns), and with the line 25% slower the bandwidth fell to 2.72 MHz at 600 MHz. The trial also lost pulses in the slow bands, so it was not taken.
