# Range and bandwidth with a slower line

An extracted line runs at 0.45 to 0.8 of its bare schematic's speed, so the line, its bands and the pump are sized for the schematic with margin. We check that margin with the loop model: every line delay measured at a corner is multiplied by 1.25, and rows 1 and 6 of the specification are read again from the scaled tables. The pump currents, filter capacitance, bias pole and PFD timing stay as measured, since extraction changes the line and not those blocks.

## Method

- The tables come from the model bench's block runs (`python3 -m etalon.model_bench model`, decks in `benches/model/`) on the schematic netlists with junction areas and estimated wire loads. Each band's delay from tap 0 to tap 10 is measured at 1.05, 0.87, 0.78, 0.69 and 0.60 V, with every tap and loop buffer loaded as in the line bench.
- Row 1 is read from the scaled tables: the shortest delay is the fastest band at 1.05 V, the longest is the slowest band at its slowest measured point, and the overlap of adjacent bands is the shared range as a share of the narrower band, as the line bench computes it. A band whose slow end stalled or passed 5 ns is cut there, so the longest delay and the overlaps are lower bounds.
- Row 6 is the model's closed-loop bandwidth at 400, 450, 500, 550 and 600 MHz, in the band that the search picks from the scaled tables (the slowest band early at vmid), at its lock point.
- `python3 -m etalon.model_bench whatif RECORD...` prints the table below from the `model_record.json` that each model bench run leaves in its folder.

## Results

The run: the model bench's block decks at tt, ss and ff on the schematic netlists of the sizes that followed the power resize (et_stage, et_bias, et_tapbuf, et_datarep and et_pump), then the what-if command above on the records of those runs. Every figure is from the model, fed with the measured tables of that corner.

| Corner | Line delay | Shortest (ns) | Longest (ns) | Least band overlap (%) | Lock band, vctrl at 400, 500, 600 MHz | Bandwidth, 400 to 600 MHz (MHz) |
|---|---|---|---|---|---|---|
| tt | schematic | 0.986 | 5.816 | 28.7 | 1, 0.715 V; 0, 0.610 V; 0, 0.643 V | 6.59 to 9.49 |
| tt | 1.25 x schematic | 1.232 | 7.270 | 28.7 | 0, 0.610 V; 0, 0.651 V; 0, 0.705 V | 6.82 to 9.41 |
| ss | schematic | 1.265 | 5.357 | -23.4 | 0, none; 0, 0.641 V; 0, 0.711 V | no lock at 400 MHz |
| ss | 1.25 x schematic | 1.582 | 6.696 | -23.4 | 0, 0.641 V; 0, 0.732 V; 0, 0.931 V | 2.72 to 5.21 |
| ff | schematic | 0.748 | 4.327 | 47.7 | 2, 0.764 V; 1, 0.707 V; 1, 0.763 V | 9.73 to 14.30 |
| ff | 1.25 x schematic | 0.935 | 5.409 | 47.7 | 1, 0.707 V; 1, 0.783 V; 0, 0.654 V | 10.64 to 14.20 |

## Reading

- Row 1 holds at tt and ff on the slower line: the shortest delay stays below 1.67 ns (1.232 and 0.935 ns), the longest above 2.5 ns, and adjacent bands overlap by 28.7% and 47.7%.
- Row 1 misses at ss on the schematic already. Band 1 stalls at 0.60 V and band 0 ends at 2.31 ns, below band 1's fast end of 2.38 ns, so bands 0 and 1 (and bands 1 and 2) leave gaps. The shortest delay at ss on the slower line is 1.582 ns, within the 1.67 ns limit.
- Row 6 holds at tt and ff on the slower line (6.82 to 9.41 MHz and 10.64 to 14.20 MHz). At ss the slower line locks in band 0 at every frequency and its bandwidth falls from 5.21 MHz at 400 MHz to 2.72 MHz at 600 MHz, so the low row misses at 600 MHz, where the lock moves up to 0.931 V onto the flat end of band 0.
- On the schematic at ss, 400 MHz has no lock in the band that the search picks: band 1 is late at vmid (2.63 ns against 2.5 ns), and band 0 cannot reach 2.5 ns inside the window. The sequencer's retry of the adjacent band may still lock there, but the row is read in the searched band.
- The tables end where a band passed 5 ns or stalled, so the longest delays and the overlaps are lower bounds. The 0.60 V point of several slow bands stalled at ss and ff (-1 in the deck's table).
