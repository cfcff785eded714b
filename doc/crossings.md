# Crossings outside CI

CI judges every bench at three corners: tt (1.8 V, 25 °C), ss (1.71 V, 105 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, resistors and capacitors low). The supply and temperature ranges of the specification also allow the crossings below, which CI never reaches. We ran each block's shortest testbench once at these crossings, outside CI. The drawn line ran again on its extraction, the resized line and its bias, pump, data replica and monitor ran on the schematic sizes of commit 5ea2efe, and the other blocks' rows stand from the earlier runs. The runs that were not made are listed at the end.

| Crossing | Transistors | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss cold | ss | high | 1.71 V | -40 °C |
| ff hot, low supply | ff | low | 1.71 V | 105 °C |
| ss, passives low | ss | low | 1.71 V | 105 °C |
| ff, passives high | ff | high | 1.89 V | -40 °C |

The passive crossings keep the supply and temperature of the CI corner and swap only the resistor and capacitor corner. The kit's combined library has no section that pairs ss or ff transistors with other passives, so each run names the kit's parameter and corner files directly, as the sign-off header does. A block with no kit resistor or capacitor (PFD, divider, flop, tap buffer, swallow gate, reference buffer) sees exactly the CI corner at a passive crossing, since the wire loads are plain capacitors.

## How the runs were made

### Drawn line, 23 December 2026

- The line testbench ran on the extracted block (`make layout`, merged fingers) through `signoff sim signoff/etalon.toml line --corner ss --at temp=-40 --samples 0` and `--corner ff --at temp=105 --at vdd=1.71 --samples 0` on a clone of commit 8f5e814, between 07:03 and 07:50 UTC beside other runs.
- For the two passive crossings we copied the corner header that the ss cold run wrote, changed only the kit's parameter and rescap files, `.temp` and the supply, and ran the line deck with its post script through the same runner that signoff calls (`python3 -m etalon.split_bench benches/line.sp - etalon.post_line`), with the ss cold run's extracted netlist.
- The edge counts at vctrl 0.60 V were not made again, and no other block ran at a crossing on the extraction.
- Every figure of this pass comes from the extracted line with schematic blocks around it.

### Resized line, 23 December 2026

- `make netlists` ran at 00:25 UTC on commit 5ea2efe. It wrote et_bias, et_datarep, et_phasemon, et_pump and et_stage again (00:25:15 UTC), since a checkout had rewritten their schematic files with the same content, and kept the others (written between 15:44 and 16:51 UTC on 22 December). The netlists and the SPICE levels in `cells/` (written at 15:40 and 23:33 UTC on 22 December) were copied into one snapshot, which every unit run and every plain line deck below used.
- The unit testbenches of et_bias, et_pump, et_datarep and et_phasemon were copied, and only the kit call, `.temp` and the supply were changed. The bias testbench writes its supply as numbers, so its enable and band-1 sources moved to the supply with it, and the replica testbench, which sets no temperature, got a `.temp` line. Every testbench ran on the resized cells without any other change. Each copy ran as a plain ngspice deck, one thread, at most two at once, between 00:27 and 00:42 UTC, and the bias copy at ss cold ran once more at 00:47 UTC with vctrl at 0.85, 0.90, 1.00 and 1.05 V.
- The line testbench ran without mismatch through `signoff sim signoff/etalon.toml line --corner ss --at temp=-40 --samples 0` (00:25 to 00:31 UTC) and `--corner ff --at temp=105 --at vdd=1.71 --samples 0` (00:25 to 00:30 UTC). For the two passive crossings we copied the ss cold deck that signoff wrote and changed only the kit's parameter and corner files, `.temp` and the supply. These copies ran as plain ngspice decks (00:33 to 00:39 UTC), and the line's own post script read them.
- The line testbench times one edge through the line at each sweep point and pairs the edges of neighbouring taps, so a point where the 500 MHz pulses die inside the line still reads as a delay (the first edge's). We therefore ran the same line deck at vctrl 0.60 V in every band at the four crossings, and at 0.70 V at ss cold, for 25 ns each, and counted the rising edges at every tap (00:38 to 00:45 UTC, plain ngspice).
- Every figure below comes from the schematic netlists (junction areas and estimated wire loads). None comes from the model or from an extracted layout.

### Earlier runs, on the sizes before the resize

- `make netlists` ran at 11:42 UTC on commit 95f9809 and found every netlist up to date with its schematic. The netlists it kept (written between 04:51 and 07:44 UTC) and the SPICE levels in `cells/` were copied into one snapshot, which every unit run below used.
- The unit testbenches of et_bias, et_tapbuf, et_pump, et_datarep, et_phasemon, et_swallow and et_refbuf were copied, and only the kit call, `.temp` and the supply were changed. et_stage has no unit testbench of its own, and the line testbench covers it. Each copy ran as a plain ngspice deck, one thread, at most two at once, between 11:56 and 13:14 UTC.
- The testbenches of et_swallow, et_refbuf and et_datarep now give et_swallow its eight ports. The release flop's clock is loop buffer 0 as in et_core (a stage-0 copy and a tap buffer in the swallow testbench, the deck's own loop buffer 0 in the replica testbench, and vss in the reference buffer testbench, whose gate stays closed). run carries the PFD's run input. At tt these three testbenches run to the end with every measure found (first pulse error -0.06 ps, release 262 ps after the first edge, replica +5.0 to +6.2 ps over the bands).
- The line testbench ran without mismatch through `signoff sim signoff/etalon.toml line --corner ss --at temp=-40 --samples 0` (11:42 to 12:02 UTC) and `--corner ff --at temp=105 --at vdd=1.71` (12:02 to 12:16 UTC). For the two passive crossings we copied the ss cold deck that signoff wrote and changed only the kit's parameter and corner files, `.temp` and the supply. These copies ran as plain ngspice decks (12:16 to 12:46 UTC), and the line's own post script read them.
- The tap buffer testbench set no seed for its 20 mismatch samples when these runs were made, so each of its sigmas is a single unseeded draw. The deck now sets seed 7, and two runs at tt with it gave the same sigmas (0.888 ps rising, 1.505 ps falling).
- et_div8, et_refdet and et_saff have not changed since commit 6a57699, and their netlists are identical to those of the earlier crossing run (07:06 to 07:48 UTC), so their results stand from that run and are repeated below. et_pfd ran again with the mended pump (below).

## Results

A block works when it does what the loop needs from it at that crossing. The figures that decide it are given. Limits are the specification's where it sets one, and otherwise the plan's:

- PFD dead time at most 0.25 T at 600 MHz (417 ps).
- Pump UP and DN within 10% of each other over the vctrl window 0.60 to 1.05 V.
- Bias current follows vctrl, with the poles of pbias and nbias well above the loop's bandwidth of 3 to 40 MHz.
- Tap buffer switches, with a rising-edge sigma under 2 ps.
- Monitor window edges between 50 and 110 ps in magnitude.
- Swallow gate passes the first whole pulse after start and nothing before it, and the release follows the first edge on the PFD's reference net.
- Data replica matches the path to tap 0 within ±20 ps.
- Line delay covers 1.67 to 2.5 ns with adjacent bands overlapping by 10% or more, systematic tap error within ±5 ps, and no 500 MHz pulse lost anywhere in the window.

### Drawn line

| Crossing | Figures | Works |
|---|---|---|
| ss cold | lock in band 0 at 0.839 V with K_DL 9.00 ns/V, shortest delay 1.373 ns, longest 14.56 ns, systematic tap error -1.33 ps, replica offset -4.51 ps, replica width +3.97 and +5.05 ps; **bands 2 and 3 pass no edge to tap 10 at 0.60 V**, so the post script stops and the band overlap is not judged | yes from 0.70 V, **no at 0.60 V in bands 2 and 3** |
| ff hot, low supply | 1.201 to 4.663 ns, overlap 96.22%, lock in band 2 at 0.821 V with K_DL 5.08 ns/V, systematic tap error -1.69 ps, replica offset -6.15 ps, replica width -10.57 and -10.18 ps | yes |
| ss, passives low | 1.541 to 11.82 ns, overlap 98.28%, lock in band 0 at 0.881 V with K_DL 5.03 ns/V, systematic tap error -1.04 ps, replica offset -7.55 ps, replica width +7.48 and +7.92 ps | yes |
| ff, passives high | 0.818 to 7.016 ns, overlap 98.00%, lock in band 3 at 0.825 V with K_DL 7.62 ns/V, systematic tap error -1.98 ps, replica offset -4.40 ps, replica width -2.57 and -1.57 ps | yes |

At ss cold no edge reaches tap 10 at 0.60 V in bands 2 and 3, so the line bench marks those points stalled, and its post script, which refuses two stalled slow ends, stops. The schematic's run of the same crossing read delays across the lost pulses there. The edge counts that showed lost pulses at 0.60 V on the schematic at the other three crossings were not repeated, so their rows hold only for the edge that each sweep point times.

### Resized line and its blocks

The bias testbench steps vctrl through 0.60, 0.70, 0.80, 0.85, 0.90 and 1.05 V. The pump testbench gives UP against DN at 0.60, 0.85 and 1.05 V and the charge of a 100 ps UP pulse at 0.85 V. The replica testbench runs at vctrl 0.85 V and gives the width error of a 35% and a 65% high pulse (negative is a shorter pulse at the output). The monitor testbench first sets vctrl so that a stage takes T/10 in band 0. The line rows give the post script's figures as read and, where pulses die, the same figures without the points that lost them.

| Block | Testbench | Crossing | Figures | Works |
|---|---|---|---|---|
| et_bias | bias | ss cold | current 49.1 to 900 uA over 0.60 to 1.05 V, rising at every step, lowest pole 11.7 MHz at 0.90 V, 14.5 MHz at 0.60 V, 15.6 MHz at vmid | follows vctrl, **pole inside the loop's band** |
| et_bias | bias | ff hot, low supply | 146.7 to 866 uA, lowest pole 12.1 MHz at 0.60 V, 16.5 MHz at vmid | follows vctrl, **pole inside the loop's band** |
| et_bias | bias | ss, passives low | 76.1 to 707 uA, lowest pole 11.5 MHz at 0.60 V, 15.0 MHz at vmid | follows vctrl, **pole inside the loop's band** |
| et_bias | bias | ff, passives high | 103.5 to 1357 uA, lowest pole 16.7 MHz at 0.60 V, 23.5 MHz at vmid | follows vctrl, **pole inside the loop's band** |
| et_pump | pump | ss cold | UP against DN -4.7%, -10.3% and -11.8% at 0.60, 0.85 and 1.05 V, currents 15.7 to 41.9 uA, 2.58 fC a pulse, hold leakage 0.001 nA | **no, mismatch 11.8%**, current low (below) |
| et_pump | pump | ff hot, low supply | -1.4% to -9.4%, 35.9 to 56.1 uA, 3.49 fC, -0.012 nA | yes |
| et_pump | pump | ss, passives low | -1.3% to -9.8%, 27.8 to 49.4 uA, 2.19 fC, 0.004 nA | yes |
| et_pump | pump | ff, passives high | -1.8% to -8.4%, 25.1 to 72.1 uA, 5.72 fC, 0.001 nA | yes |
| et_datarep | datarep | ss cold | replica against the path to tap 0 -1.6, -2.1, -2.7 and -3.4 ps in bands 0 to 3, width error +1.0 to +2.5 ps (35%) and -1.4 to -0.8 ps (65%), standby 0.008 uA | yes |
| et_datarep | datarep | ff hot, low supply | replica -2.8 to -3.2 ps, width error -10.5 to -11.5 ps and -13.1 to -15.1 ps, standby 2.33 uA | yes, pulses shortened (below) |
| et_datarep | datarep | ss, passives low | replica -3.5 to -5.2 ps, width error +4.7 to +4.9 ps and -0.4 to +1.4 ps, standby 0.042 uA | yes |
| et_datarep | datarep | ff, passives high | replica -1.4 to -2.4 ps, width error +0.1 to +3.6 ps and -3.9 to +2.0 ps, standby 0.008 uA | yes |
| et_phasemon | phasemon | ss cold | T/10 a stage at 0.777 V, early flips at -7.4 ps (the testbench steps 0.8 ps), inwin from -92.2 to +92.2 ps, no early, inwin or harmonic error, open clears | yes |
| et_phasemon | phasemon | ff hot, low supply | 0.675 V, flip +2.0 ps, inwin -85.9 to +89.1 ps, no error, open clears | yes |
| et_phasemon | phasemon | ss, passives low | 0.772 V, flip -0.4 ps, inwin -79.7 to +82.8 ps, no error, open clears | yes |
| et_phasemon | phasemon | ff, passives high | 0.690 V, flip -0.4 ps, inwin -98.4 to +100.0 ps, no error, open clears | yes |
| line | line (no mismatch) | ss cold | read as 1.162 to 12.144 ns with an overlap of 11.86%, but **no band passes the pulses at 0.60 V** and band 3 loses them at 0.70 V too (below); without those points 1.162 to 4.575 ns over 0.70 to 1.05 V (band 3 from 0.80 V), overlap 39.5%, lock in band 1 at 0.825 V with K_DL 8.78 ns/V, systematic tap error -1.41 ps, replica offset -2.11 ps, replica width -0.30 and +0.66 ps | yes from 0.70 V (band 3 from 0.80 V), **no at 0.60 V** |
| line | line (no mismatch) | ff hot, low supply | 1.023 to 3.810 ns, every band passes the pulses at 0.60 V, overlap 94.2%, lock in band 3 at 0.788 V with K_DL 5.11 ns/V, systematic tap error -2.13 ps, replica offset -2.96 ps, replica width -15.2 and -15.1 ps | yes |
| line | line (no mismatch) | ss, passives low | read as 1.289 to 6.363 ns with 96.1%, but **no band passes the pulses at 0.60 V**; without that point 1.289 to 3.733 ns over 0.70 to 1.05 V, overlap 91.1%, lock in band 1 at 0.832 V with K_DL 4.98 ns/V, systematic tap error -1.57 ps, replica offset -3.63 ps, replica width +2.76 and +2.96 ps | yes from 0.70 V, **no at 0.60 V** |
| line | line (no mismatch) | ff, passives high | read as 0.704 to 5.945 ns with 96.4%, but **bands 2 and 3 lose the pulses at 0.60 V**; 0.704 to 3.173 ns over 0.70 to 1.05 V, overlap 90.9%, bands 0 and 1 reach 3.974 and 4.648 ns at 0.60 V, lock in band 3 at 0.795 V with K_DL 8.29 ns/V, systematic tap error -2.83 ps, replica offset -2.60 ps, replica width -5.15 and -4.20 ps | yes from 0.70 V, **no at 0.60 V in bands 2 and 3** |

Signoff read every line row as met at ss cold and at ff hot with low supply, and the post script read the same of the two passive crossings. At ss cold and at the passive crossings that reading counts the lost-pulse points.

### Blocks run on the sizes before the resize

| Block | Testbench | Crossing | Figures | Works |
|---|---|---|---|---|
| et_tapbuf | tapbuf | ss cold | delay 145.9 ps rising and 229.0 ps falling, sigma over 20 samples 1.15 and 1.62 ps, output edges 64 and 55 ps | yes |
| et_tapbuf | tapbuf | ff hot, low supply | delay 128.3 and 184.1 ps, sigma 0.75 and 1.02 ps, edges 53 and 55 ps | yes |
| et_tapbuf | tapbuf | ss, passives low | delay 150.2 and 215.0 ps, sigma 1.06 and 1.12 ps, edges 61 and 68 ps | yes |
| et_tapbuf | tapbuf | ff, passives high | delay 104.5 and 166.3 ps, sigma 0.79 and 1.28 ps, edges 44 and 41 ps | yes |
| et_swallow | swallow | ss cold | first pulse 0.70 ps narrower than the third, first rising edge 41 ps from 0.2 V to mid-rail (no runt), open falls 290 ps after start falls, run rises 361 ps after the first reference-net edge in all 16 cases and never before, static 0.11 nA | yes |
| et_swallow | swallow | ff hot, low supply | first pulse error -0.03 ps, first edge 33 ps, open falls after 216 ps, run 234 ps after the first edge, static 924 nA | yes |
| et_swallow | swallow | ss, passives low | first pulse error -0.45 ps, first edge 40 ps, open falls after 294 ps, run 338 ps after the first edge, static 19.4 nA | yes |
| et_swallow | swallow | ff, passives high | first pulse error -0.01 ps, first edge 31 ps, open falls after 184 ps, run 211 ps after the first edge, static 0.67 nA | yes |
| et_refbuf | refbuf | ss cold | delay 101.2 ps rising and 136.1 ps falling, duty 51.7%, 52.4 uW, standby 0.009 uA | yes |
| et_refbuf | refbuf | ff hot, low supply | delay 82.1 and 102.2 ps, duty 51.0%, 55.8 uW, standby 0.30 uA | yes |
| et_refbuf | refbuf | ss, passives low | delay 104.7 and 126.8 ps, duty 51.1%, 54.9 uW, standby 0.017 uA | yes |
| et_refbuf | refbuf | ff, passives high | delay 67.4 and 92.6 ps, duty 51.3%, 63.5 uW, standby 0.008 uA | yes |

### Preset, monitor, pump and PFD, run again on the mended cells

The preset (et_filter) and the monitor (et_phasemon) were mended before the resize, and their testbenches ran at every corner and crossing on the netlists of that time (et_filter built 02:14 UTC, et_phasemon 02:24 UTC, on the day of that entry), as plain ngspice decks, one thread, with only the kit files, `.temp` and the supply changed in each copy. The preset testbench `benches/units/preset.sp` starts vctrl at each rail with the disabled pump and the bias on the node, and reports the time to come within 10 mV of the final level, the level, the step that the release of preset leaves on vctrl, and the filter's leakage with preset low (positive charges vctrl up). The sequencer's preset lasts 8 logic cycles, 106.7 ns at 600 MHz. The tt, ss and ff rows of et_phasemon and et_pump below are of the cells before the resize, and their crossing rows are in the table of the resized line above.

| Block | Testbench | Case | Figures | Works |
|---|---|---|---|---|
| et_filter | preset | tt | 47.6 ns from 0 V and 49.1 ns from the supply, level 0.850 V, release step +0.28 mV, leakage +0.43, -0.07 and -0.48 pA at 0.60, 0.85 and 1.05 V, 86 uA while preset is high | yes |
| et_filter | preset | ss | 61.8 and 63.5 ns, 0.816 V, +0.19 mV, +2.17 to +0.57 pA, 68 uA | yes |
| et_filter | preset | ff | 36.2 and 37.4 ns, 0.886 V, +0.31 mV, +0.69 to -0.21 pA, 110 uA | yes |
| et_filter | preset | ss cold | 56.2 and 58.2 ns, 0.799 V, -0.81 mV, +0.51 to -0.39 pA | yes |
| et_filter | preset | ff hot, low supply | 39.4 and 40.5 ns, 0.818 V, 0.00 mV, -10.5 to -13.1 pA | yes |
| et_filter | preset | ss, passives low | 37.7 and 38.6 ns, 0.822 V, -0.94 mV, +2.17 to +0.57 pA | yes |
| et_filter | preset | ff, passives high | 60.3 and 62.4 ns, 0.885 V, +1.05 mV, +0.69 to -0.21 pA | yes |
| et_phasemon | phasemon | tt | early flips at -0.4 ps (the testbench steps 0.8 ps), inwin from -95.3 to +98.4 ps, no early, inwin or harmonic error, open clears | yes |
| et_phasemon | phasemon | ss | flip -0.4 ps, inwin -76.6 to +79.7 ps, no error, open clears | yes |
| et_phasemon | phasemon | ff | flip -0.4 ps, inwin -103.1 to +106.3 ps, no error, open clears | yes |

The pump's steering was mended at the same time (each dump switch now follows its own vctrl switch through an inverter). Its testbench and the PFD's ran at every corner and crossing on the et_pump netlist of that time, between 03:00 and 03:50 UTC, as plain ngspice copies changed in the same way. The PFD itself is unchanged, but its testbench loads it with the pump and the bias, which have since been resized.

| Block | Testbench | Case | Figures | Works |
|---|---|---|---|---|
| et_pump | pump | tt | UP against DN -4.3% at worst over 0.60 to 1.05 V, currents 28.2 to 29.5 uA, hold leakage 0.001 nA | yes |
| et_pump | pump | ss | -3.3%, 23.0 to 23.7 uA, 0.004 nA | yes |
| et_pump | pump | ff | -5.1%, 35.6 to 37.4 uA, 0.001 nA | yes |
| et_pfd | pfd | tt | dead time 281.5 ps, clock to UP and to DN within 0.1 ps, no wrong pairing with an edge 0.25 T behind the other, zero-charge offset -8.4 ps | yes |
| et_pfd | pfd | ss | 370.0 ps, no wrong pairing, offset -15.9 ps | yes |
| et_pfd | pfd | ff | 215.5 ps, no wrong pairing, offset -0.3 ps | yes |
| et_pfd | pfd | ss cold | 344.0 ps, no wrong pairing, offset -23.0 ps | yes |
| et_pfd | pfd | ff hot, low supply | 278.5 ps, no wrong pairing, offset +1.5 ps | yes |
| et_pfd | pfd | ss, passives low | 370.0 ps, no wrong pairing, offset -14.1 ps | yes |
| et_pfd | pfd | ff, passives high | 215.5 ps, no wrong pairing, offset +0.6 ps | yes |

Before the mend the same preset took 265 to 426 ns from one rail and did not settle within 780 ns from the other at every corner, and the monitor's early output flipped at -42.6, -33.2, -48.8 and -27.7 ps at the four crossings.

### Blocks that stand from the earlier run

| Block | Testbench | Crossing | Figures | Works |
|---|---|---|---|---|
| et_div8 | div8 | all four | divides by 8.000 at 400, 500 and 600 MHz from power-up and from each of the eight forced start states, duty 50.1 to 50.8% | yes |
| et_refdet | refdet | ss cold | ref_ok held at the rail while the reference runs, falls 29.1 ns after the last edge (stopped low or high), back 0.71 ns after the first returning edge | yes, timeout long (below) |
| et_refdet | refdet | ff hot, low supply | as above, timeout 15.3 ns | yes |
| et_refdet | refdet | ss, passives low | as above, timeout 16.3 ns | yes |
| et_refdet | refdet | ff, passives high | as above, timeout 26.2 ns | yes |
| et_saff | saff | ss cold | every capture right, clock to q 225 ps rising and 327 ps falling, setup and hold window 68 and 138 ps, **not resolved** within the testbench's 2.3 ns from the balance point in either direction | captures, slow to resolve |
| et_saff | saff | ff hot, low supply | every capture right, clock to q 168 and 253 ps, window 54 and 103 ps, resolved | yes |
| et_saff | saff | ss, passives low | every capture right, clock to q 224 and 336 ps, window 74 and 132 ps, resolved | yes |
| et_saff | saff | ff, passives high | every capture right, clock to q 141 and 202 ps, window 42 and 94 ps, resolved | yes |

## Misses and open points

The following do not do what the loop needs at a crossing, or cannot be shown to. Nothing was changed in the design for them.

- **Line at vctrl 0.60 V at ss cold.** No band passes the 500 MHz pulses. In band 0 they die by tap 2, in band 1 only the first edge gets past tap 0, in band 2 tap 0 sees two edges, and band 3 passes only the first edge. Band 3 also loses them at 0.70 V, where they pass tap 7 and die at tap 8. At 0.60 V the testbench pairs edges across the lost pulses and reads 10.8 to 12.1 ns in bands 0 to 2, out of band order, and the post script counts these points in its overlap of 11.86% and longest delay of 12.14 ns. Without them the line gives 1.162 to 4.575 ns and 39.5% (band 3 from 0.80 V), which still meets row 1, and the loop locks at 0.825 V. This is the failure of "Pulses lost at the bottom of the window in the slowest band" (Design failures), now in every band.
- **Line at vctrl 0.60 V at ss with passives low.** The pulses die in every band, at tap 6, 4, 3 and 2 in bands 0 to 3. The testbench still reads 4.655 to 6.363 ns there, in band order, so the post script's 96.1% looks clean. Over 0.70 to 1.05 V every band passes, with 1.289 to 3.733 ns and 91.1%, and the loop locks at 0.832 V.
- **Line at vctrl 0.60 V at ff with passives high.** Bands 2 and 3 lose the pulses at tap 6 and tap 4, while bands 0 and 1 pass them. Over 0.70 to 1.05 V the line gives 0.704 to 3.173 ns and 90.9%, and the loop locks at 0.795 V. At ff hot with low supply every band passes at 0.60 V.
- **Bias poles.** The lowest pole of pbias and nbias is 11.5 to 12.1 MHz at ss cold (at 0.90 V), ff hot with low supply and ss with passives low (at 0.60 V), and 16.7 MHz at ff with passives high, with 15.0 to 23.5 MHz at vmid. At ss cold the pole does not fall steadily with vctrl: it reads 14.5 MHz at 0.60 V, 18.6 MHz at 0.80 V, 11.7 MHz at 0.90 V and 38.6 MHz at 1.05 V. A second run of the same copy at 0.85, 0.90, 1.00 and 1.05 V shows why. The bias current flattens at the top of the window (588, 871 and 900 uA at 0.90, 1.00 and 1.05 V), and the low-frequency gain from vctrl to nbias falls from 1.76 at 0.90 V to 0.19 at 1.05 V, which moves the pole up. These poles lie inside the 3 to 40 MHz that row 6 allows, so the loop model must carry them before row 6 is read at the crossings.
- **Data replica pulse width.** The replica's width error is balanced at three crossings, within -3.9 to +4.9 ps at ss cold, ss with passives low and ff with passives high (it stretched the high pulse by up to 97 ps before the resize). At ff hot with low supply it shortens both pulses, by 10.5 to 11.5 ps (35%) and 13.1 to 15.1 ps (65%) in the unit testbench, and the line testbench reads -15.2 ps against the ±20 ps of the replica width row. The replica's rising edge stays within 5.2 ps of the path to tap 0 at every crossing.
- **Pump mismatch and current at ss cold.** UP runs 10.3% below DN at vmid and 11.8% below it at 1.05 V, outside the 10% that the loop needs. The other crossings stay within 9.8%, each at 1.05 V, and every crossing is within 4.7% at 0.60 V. The follower pump's current follows vctrl: at ss cold UP and DN are 15.7 and 16.5 uA at 0.60 V and 36.2 and 40.1 uA at vmid, 18% and 15% below ss with passives low and 43% and 41% below ff with passives high at vmid, so the loop gain falls by as much. A 100 ps UP pulse carries 2.58 fC at ss cold and 2.19 fC at ss with passives low, against 3.49 and 5.72 fC at the ff crossings.
- **Pump preset (mended).** From a rail, vctrl came within 10 mV of vmid after 401 to 1410 ns over the crossings, against the sequencer's 8 logic cycles of preset. The preset now sits in et_filter as a divider switched at both rails and settles in 36 to 64 ns (table above).
- **Reference detector timeout.** The one-shot spans 15.3 to 29.1 ns over the crossings (plan about 20 ns), and follows the kit resistor and capacitor corner more than the transistors. At ss cold DN can stay on for 29 ns after the reference stops before ref_ok falls. The logic restarts from PRESET after a loss of ref_ok, so lock does not rely on the held voltage.
- **Flop resolution at ss cold.** et_saff captures correctly, but at its balance point it does not reach clean levels within the testbench's 2.3 ns in either direction. It resolves at the other three crossings.
- **Phase monitor (mended).** early flipped at -42.6, -33.2, -48.8 and -27.7 ps of phase error before the mend. The resized cell flips within -7.4 to +2.0 ps at the four crossings, and with the testbench's clear check (open drops halfway between the window's early edge and the early flip) open clears at every crossing.

## Not run

- **The line with mismatch at any crossing.** Each of the 20 samples repeats the whole deck, which did not fit in this pass.
- **The whole loop, the start, monitor, ripple and power testbenches.** No crossing was run on them. Each takes 5 to 45 minutes a corner and they were outside this pass.
- **The pump and monitor testbenches at tt, ss and ff on the resized cells.** In this pass the unit testbenches ran at the crossings only.
- **The PFD and preset testbenches on the resized pump and bias.** Both contain et_pump and et_bias, and their rows are of the cells before the resize.
- **et_tapbuf, et_swallow, et_refbuf, et_div8, et_refdet and et_saff.** Their rows stand from the earlier runs.
