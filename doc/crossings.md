# Crossings outside CI

CI judges every bench at three corners: tt (1.8 V, 25 °C), ss (1.71 V, 105 °C, resistors and capacitors high) and ff (1.89 V, -40 °C, resistors and capacitors low). The supply and temperature ranges of the specification also allow the crossings below, which CI never reaches. We ran each block's shortest testbench once at these crossings, outside CI. The runs that could not be made are listed at the end.

| Crossing | Transistors | Resistors and capacitors | Supply | Temperature |
|---|---|---|---|---|
| ss cold | ss | high | 1.71 V | -40 °C |
| ff hot, low supply | ff | low | 1.71 V | 105 °C |
| ss, passives low | ss | low | 1.71 V | 105 °C |
| ff, passives high | ff | high | 1.89 V | -40 °C |

The passive crossings keep the supply and temperature of the CI corner and swap only the resistor and capacitor corner. The kit's combined library has no section that pairs ss or ff transistors with other passives, so each run names the kit's parameter and corner files directly, as the sign-off header does. A block with no kit resistor or capacitor (PFD, divider, flop, tap buffer, swallow gate, reference buffer) sees exactly the CI corner at a passive crossing, since the wire loads are plain capacitors.

## How the runs were made

- The leaf blocks' unit testbenches (benches/units) were copied, and only the kit call, `.temp` and the supply were changed. Each copy ran as a plain ngspice deck, one thread, at most two at once, between 07:06 and 07:48 UTC.
- Every unit run used the netlists written by `make netlists` from a trial sizing of et_stage, et_bias, et_tapbuf, et_datarep and et_pump and an arbiter version of et_phasemon. That trial was not taken (doc/failures.md, "Resized line lost pulses in the slow bands" and "Monitor window decided by history"), so the rows of those blocks and of the line below do not describe the committed design and must be run again. et_pfd, et_div8, et_refdet and et_saff were as committed.
- The line testbench ran once at ss cold without mismatch through `signoff sim signoff/etalon.toml line --corner ss --at temp=-40 --samples 0`, on the same trial sizing.
- Every figure below comes from the schematic netlists (junction areas and estimated wire loads). None comes from the model or from an extracted layout.

## Results

A block works when it does what the loop needs from it at that crossing. The figures that decide it are given. Limits are the specification's where it sets one, and otherwise the plan's (PFD dead time at most 0.25 T at 600 MHz, that is 417 ps, pump UP and DN within 10% over the vctrl window 0.60 to 1.05 V, monitor window edges between 50 and 110 ps in magnitude, tap buffer sigma under 2 ps).

| Block | Testbench | Crossing | Figures | Works |
|---|---|---|---|---|
| et_pfd | pfd | ss cold | dead time 343.8 ps, no wrong pairing with an edge 0.25 T behind the other, shortest good lag 167 ps, no charge step error, no measure failed | yes |
| et_pfd | pfd | ff hot, low supply | dead time 280.5 ps, no wrong pairing, shortest good lag 167 ps, no charge step error, no measure failed | yes |
| et_div8 | div8 | all four | divides by 8.000 at 400, 500 and 600 MHz from power-up and from each of the eight forced start states, duty 50.1 to 50.8% | yes |
| et_refdet | refdet | ss cold | ref_ok held at the rail while the reference runs, falls 29.1 ns after the last edge (stopped low or high), back 0.71 ns after the first returning edge | yes, timeout long (below) |
| et_refdet | refdet | ff hot, low supply | as above, timeout 15.3 ns | yes |
| et_refdet | refdet | ss, passives low | as above, timeout 16.3 ns | yes |
| et_refdet | refdet | ff, passives high | as above, timeout 26.2 ns | yes |
| et_pump | pump | ss cold | UP against DN mismatch -3.3, -6.0 and **-12.3%** at 0.60, 0.85 and 1.05 V, currents 6.5 to 86.5 uA, preset to 0.828 V settles in 1415 ns from a rail | **no**, mismatch above 10% at 1.05 V |
| et_pump | pump | ff hot, low supply | mismatch at most -2.6%, currents 18.9 to 90.2 uA, preset 0.806 V in 407 ns | yes |
| et_pump | pump | ss, passives low | mismatch at most -1.5%, currents 13.5 to 75.1 uA, preset 0.803 V in 505 ns | yes |
| et_pump | pump | ff, passives high | mismatch at most -6.2%, currents 11.7 to 132.3 uA, preset 0.896 V in 657 ns | yes |
| et_bias | bias | ss cold | current rises with vctrl from 57 to 1020 uA (0.60 to 1.05 V), lowest bias pole 8.2 MHz at 0.90 V, 10.3 MHz at vmid | follows vctrl, pole low (below) |
| et_bias | bias | ff hot, low supply | 157 to 1042 uA, lowest pole 10.6 MHz (0.60 V) | yes |
| et_bias | bias | ss, passives low | 92 to 848 uA, lowest pole 9.6 MHz (0.90 V) | follows vctrl, pole low (below) |
| et_bias | bias | ff, passives high | 119 to 1636 uA, lowest pole 14.3 MHz (0.60 V) | yes |
| et_tapbuf | tapbuf | ss cold | delay 180.0 ps rising, 245.3 ps falling, sigma over 20 samples 2.00 ps rising, **3.56 ps** falling, output edges 141 and 113 ps | switches, falling sigma above 2 ps |
| et_tapbuf | tapbuf | ff hot, low supply | delay 146.1 and 201.1 ps, sigma 1.25 and **2.20 ps** | switches, falling sigma above 2 ps |
| et_tapbuf | tapbuf | ss, passives low | delay 173.3 and 248.5 ps, sigma 1.20 and **5.36 ps** | switches, falling sigma above 2 ps |
| et_tapbuf | tapbuf | ff, passives high | delay 124.1 and 176.4 ps, sigma 0.85 and 1.48 ps | yes |
| et_saff | saff | ss cold | every capture right, clock to q 225 ps rising and 327 ps falling, setup and hold window 68 and 138 ps, **not resolved** within the bench's 2.3 ns from the balance point in either direction | captures, slow to resolve |
| et_saff | saff | ff hot, low supply | every capture right, clock to q 168 and 253 ps, window 54 and 103 ps, resolved | yes |
| et_saff | saff | ss, passives low | every capture right, clock to q 224 and 336 ps, window 74 and 132 ps, resolved | yes |
| et_saff | saff | ff, passives high | every capture right, clock to q 141 and 202 ps, window 42 and 94 ps, resolved | yes |
| et_phasemon | phasemon | ss cold | early flips at +48.8 ps, inwin from **-196.9 to +206.3 ps**, no early, inwin or harmonic error, cleared by open | **no**, window far wider than 110 ps |
| et_phasemon | phasemon | ff hot, low supply | early flips at -29.3 ps, inwin edges bisected at -178.1 and +192.2 ps, but inwin is **low at zero lead** (high at -100 and +100 ps), open **does not clear** the outputs, vctrl for T/10 a stage 0.518 V | **no** |
| et_phasemon | phasemon | ss, passives low | early flips at -44.1 ps, inwin edges bisected at -206.3 and +228.1 ps, inwin **low at zero lead** (high at ±100 and ±200 ps), open **does not clear** the outputs, vctrl 0.614 V | **no** |
| line | line (no mismatch) | ss cold | shortest delay 1.2545 ns, longest 14.18 ns, lock in band 0 at 0.727 V with K_DL 13.98 ns/V, systematic tap error -1.20 ps, replica offset -2.39 ps, band 3 stalled at every point | bands 0 to 2 yes, **band 3 not measured** (below) |

## Misses and open points

The following do not do what the loop needs at a crossing, or cannot be shown to. Nothing was changed in the design for them.

- **Phase monitor window at ss cold.** inwin is high from -196.9 to +206.3 ps of lead, against window edges of 50 to 110 ps in magnitude, so lock could be raised with a phase error well outside the ±120 ps of row 2. early flips at +48.8 ps. The testbench biased its band-0 stages at vctrl 0.675 V (stage delay 197.2 ps, copy delay 103.3 ps). This is the unit testbench, not the analog top at its lock point, and the cause was not analysed.
- **Phase monitor at ff hot and low supply and at ss with passives low.** The sweep reads inwin low at zero lead and high at ±100 ps, so the window has a hole where the loop locks and lock would not be raised there. The bisected edges (-178.1 to +192.2 ps and -206.3 to +228.1 ps) are also far wider than 110 ps, and open falling does not clear the outputs (`open_clears = 0`). The testbench counts this as one inwin error at each crossing.
- **Pump mismatch at ss cold.** UP is 12.3% below DN at vctrl 1.05 V (76.5 against 86.5 uA), past the 10% that defines the top of the vctrl window. At 0.85 V it is 6.0%. The loop at ss cold locks at 0.727 V (line testbench), where the mismatch lies between the 3.3% at 0.60 V and 6.0%, so the top of the window at ss cold is below 1.05 V.
- **Line band 3 at ss cold is not measured.** Band 3 stalled at every vctrl point and band 2 at 0.60 and 0.70 V, so the line testbench gives no band overlap and its post script fails the line rows (delay range, overlap, systematic tap error, replica offset) as not measured. After a stalled first point the testbench falls back to a trial of 2T plus 1 ns, which sees delays up to about 5 ns, and band 2 at 0.80 V already takes 4.96 ns. The stalls therefore most likely come from the trial length and not from the line, but the band's delay at ss cold is unknown until the testbench gives a long enough trial after a stall.
- **Bias poles at ss.** The lowest pole of pbias and nbias is 8.2 MHz at ss cold (0.90 V) and 9.6 MHz at ss with passives low, within a factor of three of the plan's loop bandwidth of 5 to 25 MHz. The loop model must carry these poles before row 6 is read at the slow crossings.
- **Reference detector timeout.** The one-shot spans 15.3 to 29.1 ns over the crossings (plan: about 20 ns), and it follows the kit resistor and capacitor corner more than the transistors. At ss cold, DN can stay on for 29 ns after the reference stops before ref_ok falls, so vctrl falls further than the plan assumed. The logic restarts from PRESET after a loss of ref_ok, so lock does not rely on the held voltage.
- **Pump preset at ss cold.** From a rail, vctrl comes within 10 mV of vmid after 1.41 us at ss cold (0.41 to 0.66 us at the other crossings), while the sequencer holds preset for 8 logic cycles before the search and reads the first trial 6 cycles later, about 14 logic cycles (224 ns at 500 MHz) after preset is asserted. A search after a cold start reads early with vctrl far from vmid.
- **Tap buffer falling-edge spread.** Over 20 mismatch samples the falling delay has a sigma of 3.56 ps at ss cold, 2.20 ps at ff hot and low supply and 5.36 ps at ss with passives low (which for this block is the ss corner), above the plan's 2 ps. The rising edge, which clocks the lane flops, stays at or under 2.00 ps. The testbench sets no seed of its own, so each figure is one draw of 20 samples.
- **Flop resolution at ss cold.** et_saff captures correctly, but at its balance point it does not reach clean levels within the testbench's 2.3 ns in either direction. It resolves at the other three crossings.

## Not run

- **et_swallow, et_refbuf and et_datarep.** Their unit testbenches instantiate et_swallow with six ports, and the netlist now has eight (clk and run were added), so ngspice stops with no simulation at every crossing. The decks would stop the same way at tt, since the instance and the netlist are the same. These blocks have no figure from the crossings.
- **et_pfd at the passive crossings.** The PFD has no kit resistor or capacitor, so its passive crossings equal the CI ss and ff corners. They were left out because each PFD run took about 11 minutes on the loaded machine.
- **et_phasemon at ff with passives high.** Each run took about 7.5 minutes, and this one was stopped unfinished at the deadline.
- **The line at the other three crossings, and the line with mismatch at any crossing.** The line ran at ss cold only, without mismatch, and took 26 minutes of wall time on the loaded machine.
- No crossing was run on the whole loop, the start testbench or the power testbench.
