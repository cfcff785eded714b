# Design failures

Each entry is a failure met while designing, with its cause and the fix.

## Behavioural stage stalled the simulator

- **Seen:** the first loop runs used a behavioural stage (a switched current into a capacitor, with a tanh output) in place of the transistor stage. The operating point found no solution, and the transient time step collapsed near 11 ns.
- **Cause:** the switched current sources left the timing node with no DC path, and the steep output function forced femtosecond steps.
- **Fix:** the behavioural stage and bias stay under `benches/behavioural/` as a record, and the loop was closed on the transistor line once it existed.

## Power-up start left the bias unsettled

- **Seen:** started from zero with `uic` and a supply ramp, the start bench found nbias at 0.1 V after 22 ns and no line edge.
- **Cause:** the 0.8 pF decoupling capacitors on pbias and nbias charge from a few microamperes, which takes tens of nanoseconds.
- **Fix:** the benches start from the DC operating point, which converges once every block is transistors, with vctrl set by `.ic`.

## Bench state lost between transients

- **Seen:** in the loop bench's search, a vector set before a transient was gone after it, so a measure read an empty value.
- **Cause:** ngspice opens a new plot for every transient, and `let` writes into the current plot.
- **Fix:** the search state lives in the const plot, each vector is created there first, and a measure result is copied there at once.

## Release flop kept a stale state

- **Seen:** in the start bench, three of the seven cases with the line delay above T paired line edge k with reference edge k in the first cycle (a phase error of D instead of D - T). The cases below T were right.
- **Cause:** the release flop was an et_saff clocked by loop buffer 0. It has no reset, and once start falls the line stops, so no clock edge clears it. Its output stayed high from the operating point or from the last start, and the PFD was released as soon as `open` rose, before the first line edge.
- **Fix:** the release flop moved into `et_swallow` as a rising-edge master-slave flop clocked from loop buffer 0, cleared while start is low like the two synchroniser flops.

## A start case that the line cannot reach

- **Seen:** at 600 MHz the slowest band never brought the line delay below 1.1 T, even with vctrl at 1.6 V, and the start bench stopped.
- **Cause:** the slowest band's shortest delay at tt is about 2.04 ns, above T = 1.67 ns.
- **Fix:** such a case is printed as out of reach and left out, since the band search never picks that band at that frequency. The post script still requires a case below and above T for each of the two bands at one of the two frequencies.

## Lock band could not start 0.3 UI early

- **Seen:** the loop bench could not set the line delay to 0.7 T in the band that the search picks at tt (band 1). The delay floored near 1.58 ns even at 1.3 V.
- **Cause:** the bias input device leaves saturation below 1.05 V, because its small PMOS diode needs a large source-gate voltage. The bias current then stops rising, and the delay stops falling.
- **Fix, first part:** the loop bench starts a release that the lock band cannot reach between 0.45 and 1.3 V in the next band towards it, and prints the band it used (`release_band`).
- **Second sizing pass:** shorter starving devices (24/0.35 P, 15/0.3 N), a 16/0.35 PMOS diode, no degeneration and smaller band capacitors. The line bench (schematic) gave a shortest delay of 1.520 ns at ss, which meets row 1 there, but the longest delay at ff fell to 2.311 ns (limit 2.5 ns) and K_DL fell to 1.6 ns/V at ss. The floor of the unstarved line is most of T, so the delay hardly follows the starving current. The first cut was kept, and the fast end at ss stays open in `signoff/pending`. The flat fast end was later traced to the bias diode switch (below), and the resized line meets row 1 at every corner.

## Loop bench found no lock band at ss

- **Seen:** at ss every band read a delay above T at vmid in the loop bench (band 0 at 2.157 ns), while the line bench picked band 0 at ss, and the bench stopped without a figure.
- **Cause:** the loop bench timed the first edge after start, which is about 10% slower than the settled delay because the starved nodes rest at the rails while the line is idle. The line bench times a later edge.
- **Fix:** the band search times the third edge, as the band search of the logic would, and takes the fastest band where none is early. A release that no band reaches starts from the nearest end of range and prints its ratio.

## Transistor loop does not settle

- **Seen:** in `signoff run` of the loop bench, released from 0.70 T at tt, vctrl started at 1.27 V in band 0, fell at about 10 mV a cycle, crossed lock near cycle 80 and overshot to +330 ps, ending at +281 ps. At ff (band 3) the error swung between +265 and -136 ps, and at ss it crept from -356 to -233 ps over 117 cycles. From 1.30 T at ss it settled near +4 ps but did not hold within 10 ps. An earlier tt run with an intermediate bias (wider PMOS diode, no degeneration) locked from 0.70 T to -19 ps within about 60 cycles.
- **Cause:** the lock band cannot reach 0.70 T, and band 0 reaches it only at 1.27 V, on the flat fast end of its curve, about 0.5 V above the lock point. The loop then works as a slew-limited pump across that span, and the line delay lags vctrl as it arrives, so it overshoots. This is the same flat fast end that misses row 1 at ss.
- **Fix:** the flat fast end came from the bias diode switch, and the ringing from the two bias poles at 5 to 6 MHz (both below). With the bias mended and the line resized, the lock band at tt (band 2) reaches 0.69 T at 1.03 V and 1.32 T at 0.76 V, and the loop settles from both within 37 cycles.

## Bias diode switched by an NMOS device

- **Seen:** the line's delay hardly fell above about 0.9 V, and the fast end stayed flat in every band. An operating point at 0.6 V showed the drain of the pbias diode M1 at 1.799 V.
- **Cause:** the standby switch M2 in the diode loop of et_bias was an NMOS device with its gate at vdd. It cannot pass the diode voltage (1.1 to 1.5 V), so M1 sat in triode and pbias followed M2 as a source follower instead of the diode. The bias current then stopped following vctrl, which had been read as the input device leaving saturation.
- **Fix:** M2 is a PMOS device driven by enb. The bias current now follows vctrl by the square law of the input device (3 uA at 0.6 V to 115 uA at 1.05 V in the first trial sizing).

## Bias poles inside the loop bandwidth

- **Seen:** an AC run of et_bias with the line as its load (tt, vctrl 0.8 V) put the poles of pbias and nbias at 6 and 5 MHz, beside the loop's own bandwidth of about 5 MHz. A cycle model with two poles of 16 cycles and a loop gain of 0.06 a cycle rings for more than 300 cycles, as the transistor loop did.
- **Cause:** 54 um2 of starving gate per stage on 1:12 and 1:24 mirrors, and 0.8 pF of decoupling on each bias net, charged by diodes that carried about 50 uA.
- **Fix:** no decoupling capacitors, shorter starving devices (30/0.35 um and 60/0.35 um PMOS, 20/0.25 um and 40/0.25 um NMOS, which also lowers the floor of the fast end), 1:4 and 1:8 mirrors, and an lvt input device of 7/1 um without degeneration. The same AC run gives poles of 17 to 21 MHz at tt, 14 to 17 MHz at ss and 19 to 26 MHz at ff between 0.7 and 0.9 V, counting two more stage copies for the data replicas and the monitor. The bias takes about 280 uA at lock at tt.

## Pump sources restarted with every pump_en rise

- **Seen:** released from 1.28 T at tt, the loop drove vctrl down although UP led by 570 ps, and the line delay ran out to about 6 T. While UP was on, vctrl did not rise, and the pump's dump node fell at about 80 mV/ns.
- **Cause:** pump_en and ref_ok together switched off the 10 uA reference and the mirrors, whose 4/2 um and 12/2 um units then took 70 to 80 ns to settle once the pump came on, the UP mirror last. Until then DN outweighed UP. The release from 0.7 T hid it, since it needed DN anyway.
- **Fix:** the reference, the sources and the dump follower now follow ref_ok alone, and pump_en only steers the currents between vctrl and the dump, through a second pair of dump switches. The units went to 2/1 um and 6/1 um, so the mirrors settle within about 30 ns of ref_ok. The pump unit bench at tt gives 28.2 uA up and 28.8 to 29.5 uA down between 0.6 and 1.05 V. The loop bench runs the reference for 40 ns before start, as the logic would hold it through PRESET and SEARCH.

## Loop bench search stepped into a stalled line

- **Seen:** with the new bias the release search stepped vctrl to 0.45 V, the line's first edge never reached tap 10 within the transient, and `signoff` rejected the run for a failed measure.
- **Fix:** the search stays between 0.65 and 1.3 V and each step runs 12 periods. The line bench gives its 0.6 V points 45 ns, since the line takes 7 to 10 ns there.

## PFD loses a reference edge at ss when D is far above T

- **Seen:** start bench at ss, 600 MHz, band 3 at vmid (first-edge D = 1.59 T). The second reference edge reached the PFD while its reset was still active and was lost, so the next events paired line edge k with reference edge k+2 (DN first). Two of the first three events were wrong.
- **Cause:** at ss the PFD takes about 430 ps from its clock edge to UP or DN and about 250 ps more to reset, so a reference edge less than about 0.8 ns after the feedback edge is lost. At 600 MHz this bounds D at about 1.5 T. The search never tries band 3 there (band 2 is already late at vmid), but a start at that point is a case of the bench.
- **Fix:** et_pfd was redrawn with five-gate NAND flops, a one-gate AOI reset and an arm latch that keeps an edge arriving during the clear (next entry).

## PFD flop too slow for the swallow's pairing

- **Seen:** the PFD unit bench gave a dead time of 535 ps at tt, and a probe at ss gave 442 ps from the clock to UP and 705 ps to the end of the UP pulse, against 417 ps (0.25 T at 600 MHz).
- **Cause:** each 7474-style flop needed eight gate delays from the clock to the end of its output pulse, with weak PMOS on nodes of six to eight gate loads and a pass-gate output stage, and the reset went through two NOR gates that drove six clear inputs. A clock edge during the clear was lost because the clear also disarmed the flop.
- **Fix:** a five-gate NAND flop per side whose set pulse ends by itself, a one-gate AOI reset, the output taken from a sized copy of the latch gate, and an arm latch that keeps an edge arriving during the clear. The unit bench (schematic, run outside CI) gives 283, 373 and 215 ps at tt, ss and ff and 344 ps at ss -40 °C. The start bench gave no wrong pairing in 8, 7 and 8 cases at tt, ss and ff. The charge through the pump now crosses zero at an offset of +23 to +41 ps over the corners, inside the static phase error row.

## Monitor window decided by history

- **Seen:** on the monitor bench at tt the same early error of -90 ps read inside after an inside event and outside after an outside event, so sweeps in different orders put the early edge at -65 and at -106 ps.
- **Cause:** the window flop (an et_saff clocked by UP and DN both high) had only the PFD's reset time, about 185 ps, of clock high, and near the window edge its data moved 25 to 55 ps after the clock. The sense amplifier did not resolve before the clock fell, and its latch kept the previous decision.
- **Fix:** both-high and the delay copy each set a latch held until the PFD event ends, an arbiter with a metastability filter decides which came first, and an output latch cleared by start holds the result. The window no longer depends on the event before it, but its edges still lay 111 to 188 ps from lock over the corners until the copy followed the band and its latches were made faster (below).

## Monitor window follows the band

- **Seen:** on the committed line the window shrank by about 1.6 from ss (band 0) to ff (band 3), and on a trial line with larger band steps inwin never rose at tt.
- **Cause:** the monitor's delay copy has no band inputs, so its band switches stay off and it always carries band 0's load, while the line runs in the band that the search picked.
- **Fix:** ports b0 and b1 on et_phasemon, driven from band0 and band1 in the top, switch the copy's band capacitors as in et_stage. With them the edges lay within about 15 ps of each other over the corners (-109/+114, -99/+123 and -96/+111 ps at tt, ss and ff on a shortened monitor deck), and the window was then set by the two failures below.

## Resized line lost pulses in the slow bands

- **Seen:** a resizing for power (minimum second-inverter switches, band steps of about 1.9x so that tt locks in band 0, buffer outputs of 1/3 um, a pump that follows the bias) reached 5.72 mW at tt on the power bench. On the line bench it lost edges inside the line in band 2 at 0.6 V at tt (band overlap 6.55% against 10%), bands 2 and 3 lost edges at ff, band 0 lost an edge before D reached T at tt and ss, and the step bench saw the first pulse after a start die before tap 10 near 0.61 V at tt, after which the loop railed vctrl.
- **Cause:** the out node carries about 2.6 times the capacitance of mid while the second inverter had 2 to 2.5 times the current, and its switching point sat below mid-rail, so the high pulse narrowed by 10 to 21 ps a stage in the starved bands. The larger band steps also put the typical lock at 0.64 V, near the bottom of the window where the line starves.
- **Fix:** the resizing was not taken and the committed sizes stand. Analog power stays open at 8.17 mW with the three attempts recorded in `signoff/pending`.

## Lost pulses read as delays

- **Seen:** the model bench's first line table at tt gave band 1 at 0.65 V as 6.06 ns against about 4.1 ns, and the line bench read one point one period too long on the trial line.
- **Cause:** from the operating point the first low pulse shrinks along a starved line and can vanish, so tap 10's first edge belongs to the next period.
- **Fix:** the model bench checks that the stage steps agree within two to one and re-times such a point on the third edge. The line bench still pairs edges by count, which is safe on the committed sizes but needs the same check before a slower line is taken.

## Pump tables flat in the model bench

- **Seen:** the first pump deck of the model bench gave the same UP and DN current at every vctrl.
- **Cause:** `reset` after `alter` restored the deck's own source values.
- **Fix:** sources are changed by `alter` alone, with no `reset`.

## Power bench breakdown empty

- **Seen:** the power bench printed each rail's figure with no value.
- **Cause:** `let const.NAME` wrote into vectors that did not exist in the const plot.
- **Fix:** the vectors are made in the const plot before the first transient, and the bench stops if a rail was not measured.

## Reset test blind to a missing reset

- **Seen:** with the reset of one flop removed from a copy of et_seq, the Icarus reset test still counted no unknown output.
- **Cause:** rst_n was low from time zero, so no edge reached the reset synchronisers, and every flop without a reset took its value through the logic at the first clock edge.
- **Fix:** the resets start high and fall at 1 ns, before the first clock edge. The same copy then gives one unknown output.

## Noise kicks against an unkicked run

- **Seen:** edge times of the same sensitivity deck at 5 and 10 ps maximum steps differed by 0.6 ps, against kick effects of 1 to 2 ps.
- **Cause:** each kick's breakpoints change the time steps, so a kicked run against an unkicked one carries that change.
- **Fix:** kicks in pairs of opposite charge on consecutive edges at the same phase, half the difference taken.


## Model settled near zero phase error

- **Seen:** at ff the step bench's model settled to +3.7 ps after the 1.2 T release while the transistors settled to +21.4 ps, and model_agreement read 22.5%.
- **Cause:** the model carried the PFD's dead time and the pump's DC currents but no offset, so it settled where the reset pulses' charge cancels, about 4 to 10 ps.
- **Fix:** the model bench's pump deck finds the lag of FB behind REF at which the net charge of a cycle is zero at three vctrl points, and the model adds a fixed charge to each PFD event so that it settles there (23.8 ps at tt, 17.8 ps at ff at 0.78 V).

## Offset deck without the monitor's load

- **Seen:** the first offset deck read 47 ps at tt and 35 ps at ff, against static errors of 29 and 20 ps on the loop bench.
- **Cause:** the PFD in the deck drove only the pump, while in et_dll UP and DN also drive et_phasemon, which moves the offset by about 23 ps at tt.
- **Fix:** et_phasemon loads the PFD in the pump deck.

## Model corrected the edge already in the line

- **Seen:** with the offset in, the step bench at ff still gave 21.8% after the 1.2 T release. In the first two cycles the model's error moved by -22 and -37 ps and the transistors' by -7 and -17 ps.
- **Cause:** the model launched the line edge of a period on the bias that already held that period's PFD charge, but the PFD event ends 0.35 to 0.55 T after the edge is launched.
- **Fix:** the edge takes the bias from before its period's event, and the linear loop carries the same extra period. The step bench at ff then gives 8.1% and 10.3%.

## Model held edges of a stalled line for a microsecond

- **Seen:** with the extra period of latency, two logic cases that wake with vctrl at the bottom rail failed with a phase error of 1106 ps after relock.
- **Cause:** an edge launched on a bias at the rail was kept in flight up to the model's 1 us delay cap and paired long after the line had recovered.
- **Fix:** an edge launched where the line is slower than 8 T is lost, as in the line bench at ss and -40 °C, where pulses passed at 7.0 T and were lost at 9.4 T.

## Supply ripple at ss through the stage's switches

- **Seen:** the ripple bench at ss gave 31.0 ps against 30 ps. Ideal 5 pF capacitors on both bias nets raised it to 33.6 ps, and 2 pF of MIM on nbias alone gave 31.7 ps.
- **Cause:** with every rail on one source, pbias already follows the supply within 0.2 mV. At ss in band 0 the stage is only partly starved, and its 8/0.15 and 4/0.15 switches speed up with the supply (static line delay -7.7 ps per 10 mV, -7.9 ps with an ideal bias). The ripple bench also reads 3 to 8 ps of the loop's settling drift in its window.
- **Fix:** first-inverter switches twice as wide with 2 pF of MIM from nbias to vss gave 29.16 ps at ss, 19.3 ps at tt and 15.4 ps at ff, but slow the fast end at ss to an estimated 1.49 ns, add about 0.3 mW and 970 um2, and were not run on the line, power, monitor, start or step benches, so the committed stage stands. After the monitor's new cell (R19) loaded UP and DN more, the ripple bench read 27.9 ps at ss and 25.3 ps at tt on the committed stage. The stage's own sensitivity did not change, so the margin comes from the loop's settling in the window and is small.

## Monitor latches too slow for the PFD's pulse

- **Seen:** with band inputs on the arbiter cell and a faster NOR, inwin never rose at tt or ss.
- **Cause:** the window is decided inside the PFD's reset time. UP and DN reach only about 1.4 V for about 80 ps at lock, and latch A, sized as small logic with 1 um pull-downs in series, did not set before both-high fell. The old NOR had hidden this by making the copy late.
- **Fix:** NOR and NAND pull-downs 2 um, both-high inverter 2/1 um, latch pull-downs 2 um. Latch A then sets about 80 ps after both-high at tt and 104 ps at ss. That margin was not checked at the temperature ends or under mismatch.

## Monitor window set by a slow gate

- **Seen:** with band inputs alone the edges lay at about 140 to 175 ps on both sides at tt and ff, and the NOR's output fell in about 90 ps.
- **Cause:** the copy's input came from a NOR with 0.5 um pull-downs driving 15 um of gate, so a fixed gate delay made up most of the window.
- **Fix:** the faster NOR, the copy's output trimmed to the load of the stage's mid node, and latch B's input widened to 3 um with a 1 um hold pair, so that it sets lower on the copy's ramp. The monitor bench gives -77.6/+87.6, -62.8/+80.8 and -80.6/+92.9 ps at tt, ss and ff.

## Model agreement lost with the monitor's load

- **Seen:** after the monitor's new cell, the step bench gave 20.6% at tt, 18.8% at ss and 19.4% at ff after the 0.8 T release, against about 10% before. The 1.2 T releases stayed near 10%.
- **Cause:** the new NOR, NAND and both-high gates loaded UP and DN with 11 um of gate each, against the pump's 1.7 um on UP and 2.1 um on DN. The PFD's small output stages then shaped the pulses that the pump sees, and the model, which takes the pump's charge from its DC currents and the pulse widths, no longer followed the transistors' first corrections.
- **Fix:** et_phasemon takes UP and DN through its own two-inverter buffers (0.42/0.84 um, then 1.5/3 um), so the PFD sees 1.26 um of gate from the monitor. `signoff sim` of the step bench at one corner each (schematic, 100 steps a cycle): 9.22% at tt, 7.38% at ss, 10.75% at ff, all after the 1.2 T release.

## Loop scatter at ff

- **Seen:** in the clean-clone run of 97281b4 the loop bench at ff settled both releases to +15.0 and +15.5 ps, and then the error moved 12.0 and 10.1 ps peak to peak over the last 30 cycles, so the bench's 10 ps hold check read the loop as not locked. tt and ss held.
- **Cause:** two parts. The monitor's load on UP and DN (above) came first. With the buffer alone, a `signoff sim` of the loop bench at ff still read 9.1 and 10.2 ps peak to peak around +36 ps, a scatter from one cycle to the next rather than a slow wander. A run of the whole top at ff with vctrl held and the pump off then gave a line delay that moved 4.4 ps peak to peak from cycle to cycle at 50 steps a cycle, 0.09 ps at 100, 0.08 at 200 and 0.07 at 400: numerical error of the 40 ps largest step, which the loop follows. The mean delay also moved by 8 ps from 50 to 400 steps, and by 4.7 ps from 100 to 400.
- **Fix:** the loop and step benches run at 100 steps a cycle. The held run took 7.2 minutes at 100 steps and 8.8 at 50, each beside other runs on the machine, so at 100 steps it cost no more, likely because fewer steps are rejected at the edges. `signoff sim` of the loop bench with the buffer and 100 steps, one corner at a time: both releases lock at tt, ss and ff, with 0.02 to 0.56 ps peak to peak over the last 30 cycles. The static phase error is now +42.6 ps at tt, +55.8 at ss and +30.1 at ff, against +18, +24 and +15 ps before: the monitor's heavy load had narrowed both pump pulses, and with it gone the pump's UP and DN mismatch acts over the full reset overlap (the model bench's PFD and pump offset at ff went from 15.7 to 29.4 ps). The row's limit is 120 ps.

## Supply ripple at ss after the monitor's input buffers

- **Seen:** in the clean-clone run of bdfe1ae the ripple bench gave 40.4 ps at ss against 30 ps (tt 25.6, ff 17.1), where the run of 97281b4 had given 27.9 ps. The ripple bench had not been run on the buffered monitor before that CI run.
- **Cause:** with the monitor's load off UP and DN, the PFD and pump offset grew: the static phase error is now +55.8 ps at ss. In the bench's window, tap 10 rises from 629 to 694 ps after the reference edge, because the loop started at D = T about 20 cycles earlier still drifts towards that offset (8.6 ps between the two ripple periods). Each ripple period also moves tap 10 by 30 to 34 ps. A scratch copy of the bench whose search aims at D = T + 56 ps, the settled point at ss, read 28.7 ps with 2.7 ps of drift (`signoff sim` at ss). Most of the rise is therefore the drift, and the ripple itself leaves 1.3 ps of margin.
- **Fix:** the offset came from the pump's steering order (next entry) and is now -16 to +8 ps. The ripple bench finds the loop's settled point itself: a free run of the loop under ripple at 100 steps a cycle, started at D = T, whose vctrl means over its last three ripple periods are extrapolated (Aitken) to the settled point, and the judged run at 200 steps a cycle starts there. `signoff sim` gave 23.75, 29.02 and 16.82 ps at tt, ss and ff. Three forms of the search were tried first. Reading the settled point from the net charge of the pump with vctrl held gave 29.25 and 29.82 ps at ss, then 31.03 ps once the step that vctrl takes when the line starts was corrected for, and 33.05 ps with the trials under ripple: at ss the free loop under ripple settles about 3 mV below the point that the held trials find. About 1 ps of drift is left at ss, because the settled point depends on the time step (D reads 1976.9, 1964.7 and 1960.9 ps at 40, 20 and 10 ps steps with vctrl held). At ss the ripple moves tap 10 by 14.0 ps in amplitude through the line's supply sensitivity, and vctrl's own ripple adds about 0.4 ps, so more margin there must come from the line and its bias.

## Preset slower than the sequencer's preset time

- **Seen:** the pump unit testbench brought vctrl within 10 mV of vmid in 0.40 to 1.41 us from a rail over the crossings, while PRESET lasts 8 logic cycles (106.7 ns at 600 MHz) before the first search trial. A cold start therefore searched with vctrl away from vmid, and the loop model, which took a fixed 20 ns time constant and started every cold start at vmid, could not show it.
- **Cause:** vmid reached vctrl through a transmission gate sitting at mid-rail, fed by an xhigh_po divider of about 32 kΩ seen from vctrl. At 1.71 V neither device of the gate had 0.9 V of gate drive against a threshold raised by body effect, and vctrl carries 2 pF.
- **Fix:** the divider (res_high_po, about 10 k and 9 k) now sits on vctrl itself and is switched at both rails, where the header (12/0.35) and the footer (3/0.5) see the whole supply as gate drive: about 5.2 kΩ on vctrl, a time constant near 11 ns. The unit testbench `benches/units/preset.sp` gives 36 to 64 ns from either rail at tt, ss, ff and the four crossings. Two trials were not taken. A 16/0.5 header left an 18 mV step on vctrl when preset fell, from its channel charge and a slow gate edge, and a 0.15 um header leaked about 1 nA at 105 °C. The header's gate now comes from a faster inverter and the footer's one stage later, which keeps the step within ±1.1 mV. The model bench measures the settling from both rails (`benches/model/preset.sp`), the model takes its level and time constant, and every cold start begins at a rail.

## Early flip away from zero phase error

- **Seen:** the monitor bench counted 3 early errors at tt and 8 at ss in the clean-clone run of bdfe1ae, and the phasemon unit testbench put the flip of `early` at -25.4 ps at tt and at -27.7 to -48.8 ps at the crossings. A search trial whose line lies within about 45 ps of T at vmid then read late.
- **Cause:** the arbiter on the buffered UP and DN, with 1 um devices that also feed the metastability filter, needed about 100 ps to decide a lead of 10 to 15 ps, while the PFD resets about 130 ps after the later edge, so the filter gave only a weak, late pulse. The latch that holds `early` was cleared to late and set early only through three PFETs in series, so between -26 and +33 ps it kept its last state, which after a start is late.
- **Fix:** arbiter NFETs of 3 um and PFETs of 2 um, the filter at 2 and 1 um, and the latch rebuilt as a cross-coupled pair of 0.42 um inverters with 1 um set devices and equal loads on both nodes. The unit testbench puts the flip within -7.4 to -0.4 ps at tt, ss, ff and the four crossings, and the monitor bench prints it as `early_flip_ps` (own row within ±20 ps). Set devices gated by the other input were tried first and widened the band to ±55 ps. The old latch with the faster arbiter still flipped between -10.8 and +15.3 ps, so both parts are needed.

## PFD and pump offset from the pump's steering order

- **Seen:** static phase error of +42.6, +55.8 and +30.1 ps at tt, ss and ff on the loop bench, and the ripple bench at ss reading 40.4 ps while its loop drifted towards that offset.
- **Cause:** each dump switch was driven from the opposite PFD output to its vctrl switch, one gate apart, and in the opposite order on the two sides. UP's current split with the dump as it turned on and piled up on its source node as it turned off, so UP lost charge. DN's sink node was pulled from 0.63 to 0.40 V with both of its switches off and refilled from vctrl when DN turned on, so DN gained charge. With the edges together at tt and 0.78 V, UP gave 3.38 fC and DN 4.56 fC, about 40 ps of offset, while the DC currents differ by only 2 to 7%, worth at most about 6 ps.
- **Fix:** each dump switch follows its own vctrl switch through an inverter, both switch gates have twice the drive, and copies of the two gates load `dn` and `upb` as `up` and `dnb` are loaded, so the PFD's four outputs carry equal pairs. The offset deck gives -16 to +8 ps over the corners and the vctrl window, and the loop bench -8.2, -13.9 and +6.4 ps at tt, ss and ff. Wider or low-Vt UP switches, stronger gate drive alone and wider NOR pull-downs were tried first and left 31 to 46 ps at tt.

## Resized stage with small switches lost the supply ripple row

- **Seen:** the first sizing of the resized line put the switches at 5/2.5 um (first inverter) and 10/5 um (second), the tap and loop buffer inputs at 1.5/3 um with 0.15 um length, and starved lightly (36/0.35 and 24/0.25 um). The ripple bench at ss then read 40.6 ps against 30, where the committed stage read 29.0 ps.
- **Cause:** the switches' share of the delay grew. In a scratch line at ss (band 1, 2.0 ns), the trial moved 31 ps per 20 mV of supply, against 18 ps at 2.39 ns for the committed stage. Switches of 8/4 and 16/8 um brought it to 21 ps, and 10/5 and 20/10 um to 16 ps. Longer starving devices (0.5 and 0.35 um) and a longer bias mirror did not change it. The trial's extraction also ran up to 1.48 times its schematic at tt and ss, because its devices were small against the wires.
- **Fix:** switches of 12/6 and 24/12 um and the tap buffer inputs back at 2/0.3 and 4/0.3 um. The ripple bench read 26.3 ps at ss, 28.7 ps at tt and 17.0 ps at ff on these sizes before the monitor copy and the data replica followed them. With 1.5/3 um inputs at 0.3 um the bench read 31.5 ps at ss, and with 2/4 um at 0.15 um 30.6 ps. In both the loop locked in band 1 at 0.84 V, where the committed buffers let it lock in band 0 at 0.80 V. The static sensitivity of receiver, line and buffer to the supply was the same in all three (about 10.5 ps per 20 mV at ss, scratch deck), so the margin at ss depends on the lock band and is small.

## Monitor window lost with the resized delay copy

- **Seen:** the model bench's window deck found no window edge at ss: inwin stayed low for every lag from -150 to +150 ps.
- **Cause:** the delay copy followed the first sizing's first inverter (5/2.5 um) and its load was scaled with the second inverter's input (8/4 um), so the copy ran faster than the racer gates and the window closed.
- **Fix:** the copy follows the stage (12/6 um) and its load was set on the monitor bench. A load of 14/7 um gave 87.5 and 95.8 ps at ff but closed the window at ss again, and 17/8.5 um with 10/5 um switches gave 109.2 ps at ss, too close to the 110 ps limit. A load of 16/8 um gave 90.3/95.5, 68.9/90.9 and 93.5/102.8 ps at tt, ss and ff.

## Pump current with the fixed reference across the corners

- **Seen:** with the resized line and the pump's fixed 70 kohm reference, a scratch estimate of the bandwidth (K_DL at each lock point from a five-stage line, pump current from a DC sweep, filter 1.95 pF) gave 2.8 MHz at ss and 500 MHz and 15.5 MHz at ff and 400 MHz, a spread of 5.6.
- **Cause:** the reference resistor sets 23 uA at ss (resistors high, 105 C) and 36 uA at ff, so the pump is weakest where K_DL is lowest. A shorter resistor (45 uA) lifts the low end to 4.0 MHz but keeps the spread.
- **Fix:** a follower in the pump's reference, a 2/1 um lvt copy of the bias input device on vctrl, adds a current that rises with the line bias, beside a fixed part from a 140 kohm resistor. The header limits the follower's current at high vctrl. The model bench gave 8.5 to 12.9 MHz at ss, 17.1 to 20.4 MHz at tt and 29.7 to 30.3 MHz at ff on the resized line, inside 3 to 40 MHz. Its first drawing left the header's drain floating (see *Pump follower on a floating node*). With the follower a halved pump stays inside 3 to 40 MHz, so the planted pump fault was aimed again (R42): the loop filter's hold capacitors drawn at a quarter of their area gave 58.4 MHz against 40 at ff.

## Extracted stage slower than the range margin allows

- **Seen:** the drawn stage (a Magic script of one stage with its two buffers, DRC clean and LVS matched at the resized line's sizes, 29.13 x 33.84 um) runs 9 to 31% slower than its schematic (extraction ratio bench at tt, ss and ff, capacitance only), 20.5% at ss in band 0 at 1.00 V. The extracted wires add 21 fF on the stage output against the 8 fF estimate, and 16 fF on the first inverter's output, which has no estimate. The line bench gives 1.29 ns as the shortest delay at ss on the schematic, so about 1.57 ns on the extracted line, against 1.50 ns aimed for and 1.67 ns in the specification. The model's what-if at the measured ratio gives 1.568 ns and puts the 600 MHz lock at ss at 0.995 V, 55 mV below the top of the window against the 80 mV aimed for.
- **Attempts:** (1) the first sizing above, which read 1.24 ns at ss on the line bench but ran 1.34 to 1.35 times slower extracted at the fast end at tt and ss and failed the ripple row; (2) switches of 10/5 and 20/10 um with the light buffers, which missed the ripple row at ss (31.3 ps); (3) switches of 12/6 and 24/12 um with the light buffers, 1.24 ns at ss in a scratch line that reads a few percent slow, but 30.1 ps of ripple at ss. The sizes taken (12/6 and 24/12 um with the buffer inputs at 2/0.3 and 4/0.3 um) hold the ripple row but not the 1.50 ns.
- **Open:** the wires of the drawn stage (21 fF on out, 16 fF on mid) are the lever left. A floorplan with the starving devices in their own rows would shorten both. It stands in `signoff/pending` until the whole line is drawn.

## Pump follower on a floating node

- **Seen:** on the power bench at tt the resized line with the follower pump gave 12.8 mW, 2.55 mW of it on the PFD and pump rail, and 1235 uA in standby, where the same netlists with the fixed-reference pump gave 0.59 mW on that rail and 16.1 uA. The step bench at tt released from 0.8 T (band 2, vctrl 0.893 V) settled at +142.7 ps where the model settled at +1.1 ps, so model_agreement read 233.5% against 20%, and the ripple bench at tt read a mean phase error of +103.6 ps. The pump's unit testbench, on its own, read 124 uA of supply at vctrl 0.85 V and 1 nA with ok low.
- **Cause:** the follower's two PMOS have their sources on the drain of the reference header (rtop), which the header leaves floating while ok is low, tied to ground only through the 140 kohm reference resistor and a 0.42 um switch. In the analog top the operating point that starts the transient, with vctrl set by `.ic`, converged to a solution that is not physical: rtop at -541 V and the reference diode at 3.08 V. The kit's xhigh_po resistor has a body resistance that falls with the voltage across it, so at hundreds of volts such a solution exists. The pump then ran from that state with its mirrors far off their design current, both in lock and in standby, and the loop settled off zero phase error wherever the state arose.
- **Fix:** a 0.42/0.15 um NMOS, gated by okb, holds rtop at ground while the header is off. In the same power bench the pump rail reads 0.71 mW and standby 16.1 uA, and the pump's internal nodes stay between the rails. The step bench at tt reads 11.4% (settled at +11.1 ps against the model's +1.1 ps after the 0.8 T release).

## Committed band capacitors below the kit's minimum

- **Seen:** Magic's generator drew the stage's 1.5 um band capacitors at 2 x 2 um, and LVS failed on their size.
- **Cause:** the kit's cap_mim_m3_1 has a minimum of 2 um on each side. The committed stage (C1 to C3 at 1.5 um) and its copies in the monitor and the data replicas cannot be drawn as they stand.
- **Fix:** the resized line has its band capacitors at 2 and 2.5 um.

## Analog power of the resized line

- **Seen:** the power bench at tt gives 11.07 mW against 6 mW (schematic, spec check of ab58c02): line and bias 4.87, data replicas 2.76, tap buffers 1.07, loop buffers 0.89, PFD and pump 0.71, monitor 0.50, line branch 0.17, divider and reference detector 0.10 mW. The committed line before the resize took 8.42 mW.
- **Cause:** the switches that hold the supply ripple row carry most of each stage's switched charge. Without the bias, the line and bias rail draws about 0.38 pC a stage each cycle over its 12 stages, or about 210 fF swung over the whole supply, of which the band capacitors are 62 fF in band 3 (the band that tt locks in at 500 MHz). The bias takes 0.77 mW of the rail at 0.85 V (430 uA, DC sweep of et_bias). The replica copies cannot be scaled down with their loads, because their 2 um band capacitors are already at the kit's minimum for cap_mim_m3_1.
- **Attempts on the resized line,** each on the power bench at tt with the copies in et_datarep and et_phasemon following the stage: (1) switches of 5/2.5 and 10/5 um with buffer inputs of 1.5/3 um, 7.91 mW, but 40.6 ps of ripple at ss; (2) switches of 10/5 and 20/10 um, 10.48 mW (line and bias 4.47, replicas 2.60), with 31.3 ps of ripple at ss; (3) the second inverter's switches alone at 16/8 um, 10.36 mW (line and bias 4.33, replicas 2.60), with 33.1 ps of ripple at ss (ripple bench). None reaches 6 mW, and each of the last two loses the ripple row, so the sizes of 12/6 and 24/12 um stand.
- **Open:** analog_power stays in `signoff/pending`. The line would need less swing or fewer stages at the same supply sensitivity.

## Pulses lost at the bottom of the window in the slowest band

- **Seen:** the start bench's case at the bottom of the window (band 3, vctrl 0.60 V, a start into a running reference) loses the first pulse and then passes no edge to tap 10 at tt, ss and ff at 600 MHz, and at tt and ss at 400 MHz. Only ff at 400 MHz runs clean. The line bench does not see it, because it times a single edge at each point of its sweep. A scratch deck of the same start at 600 MHz, counting six rising edges at each tap within 40 ns, shows that the other bands lose pulses too. Band 0 passes at 0.65 V at tt, at 0.70 V at ss and at 0.60 V at ff, and stalls at 0.60 V at tt and at 0.65 V at ss. Band 2 stalls at 0.60 V at tt and ss. Band 3 passes at 0.70 V at tt, and stalls at 0.65 V at tt and at 0.70 V at ss.
- **Cause:** at the bottom of the window the slow bands hold two to five periods in the line, and each starved inverter then needs about as long to swing as the reference's half period, so the pulses narrow stage by stage and die. The PFD then pairs with the later pulse at a skew near D, which still reads late, so start_pairing holds.
- **Attempts:** (1) the floor leg of et_bias at 0.42/5 um, as committed; (2) at 0.42/2.5 um; (3) at 0.42/1.5 um. At tt and 600 MHz, with vctrl at 0.60 V, the line stalled before tap 1, tap 5 and tap 8 (scratch deck of the start bench's case).
- **Open:** the lock points lie between 0.72 and 0.87 V (model, schematic), and the loop, ripple and step benches lock there without a lost pulse, but the bottom of the window still loses pulses in band 3. It stands in `signoff/pending`.


## Extracted line three times slower to simulate

- **Seen:** a line of twelve drawn slices, simulated from signoff's own extraction, took 77 s for 40 ns at tt against 23 s for the same line of schematic slices (plain ngspice, one thread, scratch deck).
- **Cause:** Magic extracts every finger as a device of its own, so the extraction of the drawn block holds 1,246 devices where its schematic holds 455, and the models' evaluation sets the time. Every bench that holds the line would slow down with it.
- **Fix:** `make layout` extracts et_line with Magic's conservative merge, which folds parallel fingers of one size into one device with a multiplier M (455 devices, as in the schematic), and signoff checks this netlist against the schematic (`extracted` in both configurations).

## Merged extraction with every junction counted M times

- **Seen:** the first merged extraction gave a fast end of 1.2133 ns at tt on the line configuration's deck, where signoff's own extraction gives 1.1571 ns. A spec check on it was stopped. The drain and source junctions summed over each net were three times those of the unmerged extraction on every stage output (23.3 against 7.7 um²) and up to sixteen times on the stages' inner source nodes.
- **Cause:** Magic gives a merged device the summed junctions of its fingers, and ngspice multiplies them again by M. The kit's mult parameter, which scales only the mismatch, was also left at 1, so each merged device would draw the mismatch of one finger.
- **Fix:** `layout/merged.py` divides each merged device's ad, as, pd and ps by M and sets mult to M. The junctions then agree with the unmerged extraction on every labelled net, and the deck gives 1.1605 ns against 1.1571 ns in 43 s of CPU time against 94 s (`signoff sim signoff/line.toml line --corner tt`, extraction).

## Probed stage nets renamed by the flat extraction

- **Seen:** in the flat extraction of the drawn block, the nets inside the slices take Magic's hierarchical names (`slice1/mid`, `slice2/in`), so the noise deck's probes and kicks on stage 1 (`xline.xstage1_mid`, `xline.line1`) named no node.
- **Cause:** the slices are subcells and carry their own labels; the schematic's names exist only in `cells/et_line.spice`.
- **Fix:** the top cell labels each stage's output, middle node and both buffer middle nodes on a small metal1 patch over the subcell's track (`name_net` in `layout/et_line.tcl`), and Magic prefers the top cell's label.

## Data replica's pulses shortened on the extracted copy

- **Seen:** on the extracted line the replica shortens both pulses by about 12 ps at tt (-12.0 and -10.9 ps for the 35% and 65% pulses) and 12.5 ps at ff, against -2.3 and -5.1 ps on the schematic, and over the 20 mismatch seeds at tt the worst pulse is 23.96 ps short against the ±20 ps of replica_width_mismatch (spec check on the extraction of commit 63d5aa7, line bench).
- **Cause:** the drawn copy's stage output carries 25.8 fF of wiring against the schematic's 8 fF estimate, so its edges are slower, and the tap buffer copy's input inverter, with its 5/0.15 um PMOS against a 2/0.3 um NMOS, switches above half supply. A slow rising edge then crosses it late and a slow falling edge early.
- **Attempts:** a scratch deck of the receiver, gate and the copy's own extraction, biased at each corner's lock point, gave the 65% pulse's error with the PMOS at 5, 4 and 3 um (two fingers, 0.15 um): -13.3, -1.8 and +15.2 ps at tt; at 5 and 4 um, -8.1 and +5.9 ps at ss and -15.7 and -5.5 ps at ff.
- **Fix:** the copy's input PMOS is 4/0.15 um. The line bench on the extraction judges the rows again.

## Monitor window past its upper edge with the copy extracted

- **Seen:** on the extracted block the monitor bench at ff gives window edges of 104.89 and 113.13 ps with the committed 16/8 um load of the delay copy, so the late edge passes the 110 ps of monitor_window_late (`signoff sim signoff/etalon.toml monitor --corner ff`, extraction). At ss it gives 88.17 and 103.52 ps. The schematic gave 93.4 and 102.6 ps at ff, and the model bench's window deck read 102.1 and 108.0 ps at tt on the extraction (spec check of commit 63d5aa7).
- **Cause:** the window is the delay of the drawn copy, whose output node carries 15.1 fF of wiring, and its load was sized on the schematic copy. A lighter load does not simply narrow the window at ss: the early edge there falls faster than the load, which points at a race in the monitor's latches.
- **Attempts,** each on the monitor bench with the block extracted: (1) 12/6 um, 92.45 and 100.27 ps at ff and 87.76 and 95.82 ps at tt, but 46.90 and 83.10 ps at ss, where the early edge misses 50 ps, and the model bench's window deck at ss found no edge at all; (2) 8/4 um, 80.44 and 85.44 ps at ff, not run at ss since it is lighter than (1); (3) 14/7 um, 98.91 and 106.56 ps at ff, 93.92 and 101.89 ps at tt and 76.74 and 96.51 ps at ss, but the model bench's window deck at ss, which holds the pump off at the model's lock point, saw inwin stay low at every lag and stopped the model bench at ss.
- **Open:** the load stays at 16/8 um, where every bench reads a window, and monitor_window_late stands in `signoff/pending`. The monitor's latches need another look at ss before the copy can be lighter.

## Start at the bottom of the window stalls at ss on the extraction

- **Seen:** the start bench's bottom case at 600 MHz at ss (band 3, vctrl 0.60 V) passes one pulse to the PFD and then no more, so the bench has one PFD event of the three that start_pairing judges and stops (`signoff sim signoff/etalon.toml start --corner ss`, extraction of commit 00694cc). The other nine cases at ss, and all ten at tt and ff, pair with the right sign.
- **Cause:** the extracted line is 1.1 to 1.3 times slower than its schematic, so at the bottom of the window in the slowest band each starved inverter needs about a half period of 600 MHz to swing, and the pulses die inside the line. It is the loss that the line_window item records on the schematic, where the same case still gave three events.
- **Open:** start_pairing at ss stands in `signoff/pending` beside line_window. Three sizes of the bias floor leg were tried on the schematic (entry above). The lock points on the extraction lie between 0.78 and 0.99 V, where no pulse is lost.

## CI past two hours with the extracted line in every bench

- **Seen:** the clean-clone CI of commit 1b7fbf2, on this 8-core machine with nothing else running, had spent 6,589 s on the spec check alone when the planted faults began, and a CI run of the same commit elsewhere did not finish within 7,200 s. The simulators' CPU time summed over the spec check's runs was about 47,000 s: the line bench 4,635 s at the three corners and about 345 s for each of its 20 mismatch samples, the loop bench 8,554 s, the model bench 11,060 s over its six runs, the step bench 5,096 s.
- **Cause:** three things, each measured on a scratch deck of the line bench's fast end and on the model bench's line deck at ff (plain ngspice, one thread). The lane flops on the ten idle taps: a sense-amplifier flop whose data is held low leaves its inner nodes floating at DC, so every operating point, one before each transient trial, went through gmin stepping (2,255 Newton iterations at ff against 257 without the flops), and their 210 devices took a third of the load time. The Sparse 1.3 solver, where KLU gives the same figures in about three quarters of the time on one run alone, though only 1.16 times faster with eight runs side by side. And the line bench's tap spacing run at 400 steps a period.
- **Fix:** the idle taps clock `et_clkload`, the flop's clock-input devices with the same gates, as the loop buffers' loads already did; tap 5 keeps the whole flop that samples the data replica. The model bench's line deck at ff took 77 s against 202 s and moved no delay by more than 3 ps; the line bench at tt gave the same rows within 0.2 ps (`signoff sim signoff/etalon.toml line --corner tt`). `[spice]` sets KLU in both configurations, and the tap spacing run takes 200 steps a period, whose figures on mismatch sample 1 at tt were those of 400 steps within 0.03 ps. At tt the benches then took 1.55 to 2.2 times less CPU time (line 598 s, model 750 s, step 901 s, power 936 s, ripple 734 s, monitor 509 s, start 354 s, with eight runs side by side).
- **Open:** a dynamic latch left in a bench (tap 5's flop, the data lanes' flops, the PFD and monitor latches) still makes the operating points take gmin stepping, and skipping it for source stepping let ngspice fall back to its transient operating point, which moved the model's delays by up to 56 ps at ff; the operating points are left as they are.

## A comparison in a let read as a voltage in the band pick

- **Seen:** the first run of the band pick's trial deck at tt printed an early reading of 3.6e-7 for band 2, whose line reads 2.115 ns at vmid (late), and the deck then tried band 3, as if band 2 had read early.
- **Cause:** `let const.enow = v(early)[n] > const.half` in ngspice 45 left the vector holding the voltage of early, not the truth of the comparison, and the deck's `if enow > 0` was true for any positive voltage.
- **Fix:** the deck keeps the voltage in one vector and sets the reading to 1 or 0 in an `if` on it, and `etalon/band_pick.py` rejects any early reading that is not exactly 0 or 1, so a voltage can never pass for a reading again.

## The model's band search parts from the transistor pick at tt and 105 °C

- **Seen:** the model bench's wake run at tt and 105 °C (`signoff sim signoff/etalon.toml model --corner tt --at temp=105`) stopped with its band check: the model's search on its line tables ends in band 1, and the band pick on transistors (`benches/band.sp`) in band 0.
- **Cause:** the model's search compares each band's delay at vmid in its line deck with T, and et_seq reads the monitor's early output at the end of a ten-period trial. In the pick's trial band 1 took 2.016 ns from tap 0 to tap 10 on its third edge and the monitor read late, while the model's table puts band 1 below T at vmid, so the two readings fall on either side of T.
- **Fix:** the model takes the pick for its 500 MHz figures (the monitor's bias, the block figures, the noise budget, the step comparison) and prints its own search's band beside it as `model_search_band`, with a note where the two part. et_ctrl around the model in Icarus (cold start and the wake rows) still searches on the model's tables, as the model of the logic should.

## The co-simulated wake run stepped as if trtol were 1

- **Seen:** the wake run with et_ctrl in Icarus was the costliest run of the spec check for the nanoseconds it covers. Its first 450 ns at tt, run with and without the setting below in plain ngspice side by side, took 577 and 313 CPU-s, with 27,185 and 15,834 time points.
- **Cause:** ngspice lowers trtol from 7 to 1 for a circuit that holds XSPICE devices, so the truncation-error estimate, and with it the step size, is seven times stricter than in every other bench.
- **Fix:** the wake deck sets `xtrtol` back to 7, the value that every other bench runs with. The line's mean error over the last 59 cycles before the pause moved by 1.9 ps and vctrl by 0.9 mV.

## The model's window search stalled at ff

- **Seen:** the model bench's window deck, rewritten as a bracket search over monitor events, kept the early edge's bracket at 99.5 to 105.0 ps for 56 events at ff and failed (`signoff sim signoff/etalon.toml model --corner ff`).
- **Cause:** each probe's lag was planned from the slip of the event just before it, which belongs to the other role (early or late). Events of one role slip by 3 to 4 ps against the other's, so every early probe landed about 3 ps further out than aimed.
- **Fix:** the plan takes the slip from the same role's earlier events. The search closes in 23 events at tt and ff, and the deck takes 41 to 62 CPU-s in place of 58 to 110.

## Monitor blind at zero error at 600 MHz at ss

- **Seen:** at ss with a 600 MHz reference the loop settled at one period in band 0 (vctrl 0.976 V, tap-10 error -4 ps), but inwin never rose, so et_ctrl tried the adjacent band after 32 logic cycles in ACQUIRE and stopped in FAIL. With the pump off and vctrl held at the lock point, inwin read high only for line-late errors of +34 to +85 ps and never within 20 ps of zero. At 500 MHz at ss the same sweep gave -78 to +108 ps. The monitor bench and the model's window deck measured the window only at the 500 MHz lock point, and the model scaled those edges with the period.
- **Cause:** latches A and B are each set while `any` is high, and `any` was the inverse of the NOR that drives the delay copy. That NOR carries the copy's input and its wiring, so `any` rose 22 ps after both-high at zero error (469 against 447 ps from the earlier loop buffer edge) and gated both latches. A and B then set 3 ps apart (581 and 584 ps), the arbiter stayed metastable for about 270 ps, and its 125 ps grant did not set the window latch. At 500 MHz the copy is slower and B won by 19 ps. The window's edges and its margin at zero error are different races, so the 500 MHz edges said nothing about zero error at 600 MHz.
- **Attempts:** (1) a light NOR of its own for `any` (scratch decks of the monitor sweep at ss): A then led B by 36 ps at zero error, but `any` fell as soon as the PFD reset, the grant was shorter than the window latch needs, and inwin never rose at 500 or 600 MHz. (2) `any` as a NAND of the light NOR and the copy's NOR, so that it rises with the first and falls with the second: at ss 600 MHz every event from -72 to +88 ps read inwin, A led B by 31 ps at zero error, but the window widened by 4 to 10 ps at 500 MHz (ff late edge about 117 ps). (3) as (2) with the copy's NOR pull-downs at 3 um: the window at ss 600 MHz shrank to about -38/+52 ps.
- **Fix:** (2) with the delay copy's load at 12/6 um in place of 16/8 um, in et_moncopy and in the drawn copy. The earlier lighter loads lost the early edge at ss because of this race, which the NAND now removes. The monitor bench at the 400, 500 and 600 MHz lock points (`signoff sim` of commit a837e3e at tt, ss and ff) reads every event within 20 ps of zero error as inside, and the 500 MHz edges at -89.7/+97.7, -88.5/+94.4 and -98.5/+104.7 ps, so the late edge at ff is inside 110 ps again. `make coldstart` on the same commit raises lock at ss and 600 MHz from vctrl at 0 V after 305.7 reference cycles in band 0, where the circuit of commit 0a87ba0 raised cal_fail at 1389.4 ns.
- **Open:** at 400 MHz the window still follows the period, -113.6/+126.6 ps at tt (`monitor_window_rates` in `signoff/pending`).
