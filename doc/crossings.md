# Crossings outside CI

CI judges every bench at three corners: tt (1.8 V, 25 °C), ss (1.71 V, 105 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, resistors and capacitors low). The supply and temperature ranges of the specification also allow the crossings below, which CI never reaches. We ran each block's shortest testbench once at these crossings, outside CI, on the committed sizes. The runs that were not made are listed at the end.

| Crossing | Transistors | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss cold | ss | high | 1.71 V | -40 °C |
| ff hot, low supply | ff | low | 1.71 V | 105 °C |
| ss, passives low | ss | low | 1.71 V | 105 °C |
| ff, passives high | ff | high | 1.89 V | -40 °C |

The passive crossings keep the supply and temperature of the CI corner and swap only the resistor and capacitor corner. The kit's combined library has no section that pairs ss or ff transistors with other passives, so each run names the kit's parameter and corner files directly, as the sign-off header does. A block with no kit resistor or capacitor (PFD, divider, flop, tap buffer, swallow gate, reference buffer) sees exactly the CI corner at a passive crossing, since the wire loads are plain capacitors.

## How the runs were made

- `make netlists` ran at 11:42 UTC on commit 95f9809 and found every netlist up to date with its schematic. The netlists it kept (written between 04:51 and 07:44 UTC) and the SPICE levels in `cells/` were copied into one snapshot, which every unit run below used.
- The unit testbenches of et_bias, et_tapbuf, et_pump, et_datarep, et_phasemon, et_swallow and et_refbuf were copied, and only the kit call, `.temp` and the supply were changed. et_stage has no unit testbench of its own, and the line testbench covers it. Each copy ran as a plain ngspice deck, one thread, at most two at once, between 11:56 and 13:14 UTC.
- The testbenches of et_swallow, et_refbuf and et_datarep now give et_swallow its eight ports. The release flop's clock is loop buffer 0 as in et_core (a stage-0 copy and a tap buffer in the swallow testbench, the deck's own loop buffer 0 in the replica testbench, and vss in the reference buffer testbench, whose gate stays closed). run carries the PFD's run input. At tt these three testbenches run to the end with every measure found (first pulse error -0.06 ps, release 262 ps after the first edge, replica +5.0 to +6.2 ps over the bands).
- The line testbench ran without mismatch through `signoff sim signoff/etalon.toml line --corner ss --at temp=-40 --samples 0` (11:42 to 12:02 UTC) and `--corner ff --at temp=105 --at vdd=1.71` (12:02 to 12:16 UTC). For the two passive crossings we copied the ss cold deck that signoff wrote and changed only the kit's parameter and corner files, `.temp` and the supply. These copies ran as plain ngspice decks (12:16 to 12:46 UTC), and the line's own post script read them.
- The tap buffer testbench set no seed for its 20 mismatch samples when these runs were made, so each of its sigmas is a single unseeded draw. The deck now sets seed 7, and two runs at tt with it gave the same sigmas (0.888 ps rising, 1.505 ps falling).
- et_phasemon changed after these runs (band inputs on its delay copy, a faster NOR and latches, the window decided by an arbiter). Its testbench ran again on the new cell at the four crossings (14:10 to 14:32 UTC, netlist of 14:04 UTC, plain ngspice), and its rows below are from that run. The testbench stages run in band 0.
- et_div8, et_refdet and et_saff have not changed since commit 6a57699, and their netlists are identical to those of the earlier crossing run (07:06 to 07:48 UTC), so their results stand from that run and are repeated below. et_pfd ran again with the mended pump (below).
- Every figure below comes from the schematic netlists (junction areas and estimated wire loads). None comes from the model or from an extracted layout.

## Results

A block works when it does what the loop needs from it at that crossing. The figures that decide it are given. Limits are the specification's where it sets one, and otherwise the plan's:

- PFD dead time at most 0.25 T at 600 MHz (417 ps).
- Pump UP and DN within 10% of each other over the vctrl window 0.60 to 1.05 V.
- Bias current follows vctrl, with the poles of pbias and nbias well above the loop's bandwidth of 3 to 40 MHz.
- Tap buffer switches, with a rising-edge sigma under 2 ps.
- Monitor window edges between 50 and 110 ps in magnitude.
- Swallow gate passes the first whole pulse after start and nothing before it, and the release follows the first edge on the PFD's reference net.
- Data replica matches the path to tap 0 within ±20 ps.
- Line delay covers 1.67 to 2.5 ns with adjacent bands overlapping by 10% or more, systematic tap error within ±5 ps.

### Blocks run again on the committed sizes

| Block | Testbench | Crossing | Figures | Works |
|---|---|---|---|---|
| et_bias | bias | ss cold | current 18.4 to 723 uA over 0.60 to 1.05 V, rising at every step, lowest pole 10.4 MHz at 0.60 V, 19.6 MHz at vmid | follows vctrl, **pole inside the loop's band** |
| et_bias | bias | ff hot, low supply | 96.0 to 604 uA, lowest pole 11.0 MHz at 0.60 V, 17.6 MHz at vmid | follows vctrl, **pole inside the loop's band** |
| et_bias | bias | ss, passives low | 45.9 to 497 uA, lowest pole 10.2 MHz at 0.60 V, 16.4 MHz at vmid | follows vctrl, **pole inside the loop's band** |
| et_bias | bias | ff, passives high | 45.7 to 890 uA, lowest pole 14.2 MHz at 0.60 V, 25.1 MHz at vmid | follows vctrl, **pole inside the loop's band** |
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
| et_datarep | datarep | ss cold | at vctrl 0.85 V, replica against the path to tap 0 +7.1, +6.5, +5.9 and +5.4 ps in bands 0 to 3, high pulse stretched by 90 to 97 ps, standby 0.008 uA | yes, pulse stretch (below) |
| et_datarep | datarep | ff hot, low supply | replica +5.4 to +4.6 ps over the bands, stretch 62 to 69 ps, standby 1.95 uA | yes |
| et_datarep | datarep | ss, passives low | replica +6.9 to +5.5 ps, stretch 78 to 86 ps, standby 0.038 uA | yes, pulse stretch (below) |
| et_datarep | datarep | ff, passives high | replica +5.4 to +4.1 ps, stretch 60 to 65 ps, standby 0.008 uA | yes |
| line | line (no mismatch) | ss cold | 1.238 to 5.871 ns over 0.70 to 1.05 V, **every band stalled at 0.60 V**, overlap 93.2% over 0.70 to 1.05 V, lock in band 1 at 0.846 V with K_DL 6.98 ns/V, systematic tap error -1.19 ps, replica offset +0.45 ps | yes from 0.70 V, **no at 0.60 V** |
| line | line (no mismatch) | ff hot, low supply | 1.090 to 3.986 ns, overlap 95.4%, lock in band 3 at 0.786 V with K_DL 4.76 ns/V, systematic tap error -2.18 ps, replica offset +0.17 ps | yes |
| line | line (no mismatch) | ss, passives low | 1.402 to 6.819 ns, overlap 96.9%, lock in band 1 at 0.849 V with K_DL 4.24 ns/V, systematic tap error -1.37 ps, replica offset +0.59 ps | yes |
| line | line (no mismatch) | ff, passives high | 0.793 to 3.526 ns over 0.70 to 1.05 V, **pulses lost at 0.60 V** in every band, overlap 92.8% over 0.70 to 1.05 V, lock in band 3 at 0.807 V with K_DL 8.29 ns/V, systematic tap error +2.86 ps, replica offset +0.15 ps | yes from 0.70 V, **no at 0.60 V** |

### Preset, monitor, pump and PFD, run again on the mended cells

The preset (et_filter) and the monitor (et_phasemon) were mended after the runs above, and their testbenches ran again at every corner and crossing on the final netlists (et_filter built 02:14 UTC, et_phasemon 02:24 UTC, on the day of this entry), as plain ngspice decks, one thread, with only the kit files, `.temp` and the supply changed in each copy. The preset testbench `benches/units/preset.sp` is new. It starts vctrl at each rail with the disabled pump and the bias on the node, and reports the time to come within 10 mV of the final level, the level, the step that the release of preset leaves on vctrl, and the filter's leakage with preset low (positive charges vctrl up). The sequencer's preset lasts 8 logic cycles, 106.7 ns at 600 MHz.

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
| et_phasemon | phasemon | ss cold | flip -7.4 ps, inwin -90.6 to +92.2 ps, no error, open clears | yes |
| et_phasemon | phasemon | ff hot, low supply | flip -0.4 ps, inwin -85.9 to +89.1 ps, no error, open clears | yes |
| et_phasemon | phasemon | ss, passives low | flip -0.4 ps, inwin -78.1 to +81.3 ps, no error, open clears | yes |
| et_phasemon | phasemon | ff, passives high | flip -0.4 ps, inwin -103.1 to +106.3 ps, no error, open clears | yes |

The pump's steering was mended at the same time (each dump switch now follows its own vctrl switch through an inverter). Its testbench and the PFD's ran again at every corner and crossing on the final et_pump netlist, between 03:00 and 03:50 UTC, as plain ngspice copies changed in the same way. The PFD itself is unchanged, but the pump loads it differently now. The preset section of the pump testbench moved to the preset testbench above.

| Block | Testbench | Case | Figures | Works |
|---|---|---|---|---|
| et_pump | pump | tt | UP against DN -4.3% at worst over 0.60 to 1.05 V, currents 28.2 to 29.5 uA, hold leakage 0.001 nA | yes |
| et_pump | pump | ss | -3.3%, 23.0 to 23.7 uA, 0.004 nA | yes |
| et_pump | pump | ff | -5.1%, 35.6 to 37.4 uA, 0.001 nA | yes |
| et_pump | pump | ss cold | -6.8%, 21.2 to 22.7 uA, 0.001 nA | yes, current low (below) |
| et_pump | pump | ff hot, low supply | -3.9%, 30.6 to 31.8 uA, -0.012 nA | yes |
| et_pump | pump | ss, passives low | -3.9%, 28.6 to 29.7 uA, 0.004 nA | yes |
| et_pump | pump | ff, passives high | -4.8%, 27.8 to 29.2 uA, 0.001 nA | yes |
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

- **Phase monitor early offset (mended).** early flipped at -42.6, -33.2, -48.8 and -27.7 ps of phase error instead of at zero. The mended cell flips within -7.4 to -0.4 ps (table above).
- **Line at vctrl 0.60 V at ss cold.** At the bottom of the window every band stalls. The first edge takes 1.9 to 2.3 ns a stage, so it cannot reach tap 10 within the 25 ns trial, and in three of the four bands tap 0 gives no second rising edge, so the 500 MHz pulses do not pass the first stages. The line post script then gives no overlap and fails every line row as not measured, although each band is measured from 0.70 to 1.05 V, where the delay covers 1.238 to 5.871 ns with an overlap of 93.2% (computed with the post script's own overlap function on those points). The loop locks at 0.846 V there.
- **Line at vctrl 0.60 V at ff with passives high.** In every band one to three tap-to-tap steps are 2.0 to 2.5 ns where the others are 0.59 to 0.98 ns, so the testbench pairs edges across lost pulses and reads 10.1 to 11.3 ns, out of band order. This is the failure of "Lost pulses read as delays" (Design failures), now on the committed sizes. The post script's overlap of 98.7% and longest delay of 11.26 ns count these points. Without them the line gives 0.793 to 3.526 ns and 92.8%, which still meets row 1, and the loop locks at 0.807 V.
- **Bias poles.** The lowest pole of pbias and nbias is 10.2 to 11.0 MHz at 0.60 V at ss cold, ff hot with low supply and ss with passives low, and 14.2 MHz at ff with passives high, rising to 16.4 to 25.1 MHz at vmid. These poles lie inside the 3 to 40 MHz that row 6 allows and only two to three times above the model's 3.2 to 5.6 MHz at ss, so the loop model must carry them before row 6 is read at the crossings.
- **Data replica pulse stretch.** The replica passes rising edges within 7.1 ps of the path to tap 0, but it stretches every high pulse, by 69 to 75 ps at tt and by up to 97 ps at ss cold (86 ps at ss with passives low). The falling edge of a 35% pulse then lies that much closer to the sampling instant at tap 5, which leaves 300 ps on either side. No budget line of the plan holds this shift, and at ss cold it takes 97 of the 143 ps left for the lane flop and data.
- **Pump current at ss cold.** UP and DN are 21.2 to 22.7 uA, about 25% below the other crossings, so the loop gain falls by as much. The mismatch stays within 6.8%.
- **Pump preset (mended).** From a rail, vctrl came within 10 mV of vmid after 401 to 1410 ns over the crossings, against the sequencer's 8 logic cycles of preset. The preset now sits in et_filter as a divider switched at both rails and settles in 36 to 64 ns (table above).
- **Reference detector timeout.** The one-shot spans 15.3 to 29.1 ns over the crossings (plan about 20 ns), and follows the kit resistor and capacitor corner more than the transistors. At ss cold DN can stay on for 29 ns after the reference stops before ref_ok falls. The logic restarts from PRESET after a loss of ref_ok, so lock does not rely on the held voltage.
- **Flop resolution at ss cold.** et_saff captures correctly, but at its balance point it does not reach clean levels within the testbench's 2.3 ns in either direction. It resolves at the other three crossings.
- **Monitor clear check (mended).** The testbench dropped open at a phase error of -20 ps, past the early flip at three crossings, so it printed `open_clears = 0` while inwin cleared. It now drops open halfway between the window's early edge and the early flip, and with the mended cell open clears at every corner and crossing.

## Not run

- **The line with mismatch at any crossing.** Each of the 20 samples repeats the whole deck, which did not fit beside the other runs.
- **The whole loop, the start, monitor and power testbenches.** No crossing was run on them. Each takes 5 to 45 minutes a corner and they were outside this pass.
