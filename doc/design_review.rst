Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through the requirements and the plan. A second reading of the plan added R12 to R15, the first transistor loop showed R16, its review added R17 to R26, the logic bench and a trial resizing of the line showed R27 and R28, and a model bench run showed R29 and R30. The review of the logic, the model and the corners added R31 to R40. R31 to R36 are mended in the circuits and benches below, and R37 to R40, R42 and R44 in the resize of the line, where R37, R38 and R40 keep open points. R43 (5 mW on the schematic) stands open with R40. R41 and R45 come with the drawn line, whose layout showed L1 to L5, and the monitor at 600 MHz showed L6. Each finding below gives the failing case, its severity, the fix carried into the design, and the run that covers it. The ``wake`` bench runs the analog top with et_ctrl co-simulated in ngspice: a standby run and a reference-pause run at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the release flop clocked at the line input, the first reference edge reaches the PFD about 260 ps after the release, so line edge k is paired with reference edge k. From D = 0.7 T the pump drives the wrong way and vctrl rails; every search trial with D below T reads late.
     - high
     - The release flop is clocked from the PFD's own REF net (loop buffer 0) and cleared while start is low, and every loop buffer carries the same load.
     - ``start`` bench, own row ``start_pairing`` (400 and 600 MHz, fastest and slowest band, D below and above T); ``loop`` from 0.7 T and 1.3 T; planted fault ``release_at_line_input``; logic case ``search_trials``.
   * - R2
     - ref_in to tap 0 takes 0.45 to 0.65 ns, so with the data edge at ref_in tap 5 samples at 72 to 82% of the bit, past the fall of a 65% pulse.
     - high
     - Each lane's data passes ``et_datarep``, a replica of the insertion path (receiver, open gate, stage copy, tap buffer).
     - ``line`` bench, own row ``replica_offset`` (within ±20 ps). Own row ``replica_offset_mismatch`` (20 fixed seeds).
   * - R3
     - A last stage with no next stage runs 13 to 21 ps fast, and a lightly loaded tap 0 shifts tap 1 by about 27 ps.
     - high
     - Dummy stage 11, and tap 0 loaded like every tap.
     - ``line`` bench, own row ``tap_error_systematic`` (within ±5 ps) beside the mismatch row.
   * - R4
     - Cutting the bias with edges still in the line leaves nodes mid-rail, and every buffer then draws 90 to 120 uA of through current.
     - high
     - Standby order pump, start, one logic cycle, bias; bias off parks the starving devices fully on.
     - ``power`` bench enters standby from lock in that order; logic cases ``standby_order`` and ``standby_during_acquire`` and the order monitor of every logic case. ``wake`` bench row ``wake_transistors``, which checks the same order on transistors; the planted fault ``standby_bias_first`` on ``logic_failures``.
   * - R5
     - After a 0.2 UI reference step the error is the step for one cycle, then decays, so a model with half or twice the gain still agrees within 20%.
     - medium
     - The transistor loop is released from a preset 0.2 UI error of each sign and compared cycle by cycle.
     - ``step`` bench row ``model_agreement``; ``tests/test_step.py`` shows gains 2a and a/2 missing 20% on one transistor record.
   * - R6
     - The PFD has a stable point at D = 2T. A reference pause of 12 ns or more, or a retry in a band too slow, locks there, and an UP/DN monitor raises lock.
     - high
     - Harmonic samplers on loop buffers 3 and 7, clocked by loop buffer 0, read (0, 1) at T and (1, 0) at 2T; inwin counts only with the right pattern.
     - The model pairs at 2T after a lost edge; logic case ``harmonic_rejected``. ``wake`` bench pause run, row ``wake_pause`` (relock at one period, not two).
   * - R7
     - The lock detector runs on the reference's own divided clock, so when the reference stops lock stays high, DN stays on and vctrl falls to the floor.
     - high
     - ``et_refdet``, a 20 ns one-shot not clocked by the reference, turns the pump off, resets the PFD and clears lock.
     - ``et_refdet`` unit bench; logic cases ``pause_longer_than_one_shot`` and ``pause_long``. ``wake`` bench pause run, row ``wake_pause`` (lock cleared when ref_ok falls).
   * - R8
     - Standby current of 70 to 145 uA: the line branch and the start synchroniser kept switching, and the divider alone took 28 uA.
     - high
     - The divider has its own minimum receiver; line branch, swallow and refdet are off in standby.
     - ``power`` bench, specification row ``standby_current``.
   * - R9
     - lock stayed high through standby and wake with a 240 ps error, and the wake latency left too little time for the bias.
     - medium
     - Lock cleared on leaving LOCKED, start low clears the monitor, first two samples dropped, bias_en from the first synchroniser stage, wake lock count 2.
     - Logic case ``standby_order``. Model rows ``wake_lock`` and ``wake_phase_error`` at 105 °C; ``wake`` bench row ``wake_transistors`` (lock within 128 cycles of the wake, error within 120 ps over the 64 cycles after it).
   * - R10
     - Counting only the starving devices, the switching devices' threshold mismatch dominated on slow ramps, and a 20-sample run failed with 16 to 100% probability.
     - high
     - Switching devices at least 2/0.3 um (N) and 4/0.3 um (P), buffer inputs alike.
     - ``line`` mismatch row ``tap_spacing`` (20 fixed seeds).
   * - R11
     - K_DL at vmid is 7.5 to 8.8 ns/V, not 12, which puts the bandwidth at ss near 3.3 MHz, and above 1.05 V the input device leaves saturation at ss.
     - medium
     - Icp about 30 uA, window 0.60 to 1.05 V, vmid 0.85 V, and the search picks the slowest band that is early at vmid.
     - ``line`` bench prints K_DL at lock; ``model`` rows ``bandwidth_low`` and ``bandwidth_high`` at every corner.
   * - R12
     - After a long standby at 105 °C leakage takes vctrl far below the window, so on wake the line delay exceeds 2T, REF edges are lost, and ACQUIRE ends in FAIL instead of relocking.
     - high
     - When ACQUIRE fails after a wake, the sequencer restarts once from PRESET with a full band search before FAIL is allowed.
     - Logic cases ``wake_vctrl_low``, ``wake_vctrl_high`` and ``wake_override_vctrl_low``.
   * - R13
     - When the reference stops, DN stays high for the whole one-shot time, about 17.5 ns of 30 uA on 2 pF, so vctrl falls by about 260 mV before ref_ok falls and the held voltage is no longer near lock.
     - high
     - After any loss of ref_ok the logic restarts from PRESET, keeping the saved band, rather than from the held vctrl.
     - Logic cases ``pause_shorter_than_one_shot``, ``pause_longer_than_one_shot`` and ``pause_long``. ``wake`` bench pause run, row ``wake_pause``.
   * - R14
     - clk_logic stops with the reference, so a pause shorter than a few logic cycles is never seen by the synchroniser; the sequencer stays in LOCKED and the pump restarts on the first returning edge.
     - high
     - ref_ok low is latched asynchronously outside standby; the latch holds the pump off and the PFD in reset until the sequencer has taken start low and clears it.
     - Logic cases ``pause_longer_than_one_shot`` and ``pause_long``, with clk_logic stopped.
   * - R15
     - The four lanes keep toggling at 500 MHz in standby, and replicas with their gates held open pass every edge, about 167 uA against the 50 uA limit.
     - high
     - Each replica's receiver and gate are closed by bias_en, the enable of the line branch, with the paths kept matched.
     - ``power`` bench toggles all four data_in at 500 MHz in standby, row ``standby_current``.
   * - R16
     - pump_en low turned the pump's reference and sources off, so every CLOSE and wake began with the mirrors settling for 70 to 80 ns, during which DN outweighed UP. Released from 1.28 T at tt, the loop drove vctrl down and the line ran out to about 6 T.
     - high
     - The reference, the sources and the dump follower follow ref_ok alone, and pump_en only steers the currents between vctrl and the dump. Shorter mirror units settle within about 30 ns of ref_ok.
     - ``loop`` bench release from 1.3 T, rows ``lock_typical`` and ``lock_corners``. ``wake`` bench, whose relock follows the pump's enable after standby.
   * - R17
     - At ss et_pfd took about 430 ps from a clock edge to UP and 250 ps more to reset, so a reference edge that followed the feedback edge by less than that was lost. A start at 600 MHz in band 3 at vmid (D = 1.59 T) paired wrongly in 2 of 7 cases.
     - high
     - Each flop is five NAND gates with a set pulse that ends by itself, one AOI gate resets both, and an arm latch holds an edge that arrives during the clear. Dead time 283, 373 and 215 ps at tt, ss and ff and 344 ps at ss -40 °C, against 417 ps (0.25 T at 600 MHz).
     - PFD unit bench at the three corners and ss cold (run outside CI); ``start`` row ``start_pairing`` at every corner; planted fault ``release_at_line_input``.
   * - R18
     - Analog power 8.20 mW against 6 mW at tt. The data replicas take 2.08 mW, the line with its bias 3.08 mW and the 22 buffers 1.97 mW.
     - high
     - A resized line (minimum second-inverter switches, band steps large enough to lock in band 0 at tt, smaller buffer outputs, no dummy clocks on unused loop buffers, a pump that follows the bias) reached 5.72 mW, but lost pulses in the slow bands at 0.6 V, broke the band overlap at tt and lost the first pulse after a start at the low end of the window. It was not taken, so the committed sizes stand and the row is open.
     - ``power`` row ``analog_power`` and its breakdown by rail; ``signoff/pending``.
   * - R19
     - The monitor's inwin window spanned -134 to +170 ps at ss, and its window flop kept its last decision near the edge, so the same error read inside or outside by history.
     - high
     - The window is a race of UP-and-DN against the delay copy, held in latches and decided by an arbiter, and start clears it. Band inputs on et_phasemon switch the copy's band capacitors with the line's, the NOR that starts the copy and the latches are fast enough for the PFD's 80 ps pulse, and latch B's switching point on the copy's ramp sets the edges. Its gates load UP and DN with 11 um each, so the cell takes UP and DN through its own two-inverter buffers, and the PFD sees 1.26 um of gate from it.
     - ``monitor`` bench in the analog top at every corner, rows ``monitor_window_early`` and ``monitor_window_late`` (50 to 110 ps).
   * - R20
     - The fast end at ss is 1.395 ns before extraction, and at 600 MHz at ss the loop locks on the flat end of band 0, where the bandwidth is near its 3 MHz floor.
     - high
     - Open. The model's what-if run with every delay 25% longer is recorded in ``doc/range_whatif.md``. The resized line of R18 met the fast end with margin but was not taken.
     - ``doc/range_whatif.md`` (model, not gated); rows 1 and 6 read again on the extracted line.
   * - R21
     - The leaf schematics were written by a script from a JSON of sizes, so sizes and their reasons did not live in the schematics.
     - medium
     - The script is retired and the ``.sch`` files are the sources, each size's reason beside its device.
     - Netlist tests hold et_datarep's copies equal to et_stage, et_tapbuf and et_refbuf, and et_phasemon's delay copy equal to et_stage's first inverter.
   * - R22
     - CI took 45 to 72 minutes before the step, ripple, model, monitor and logic benches were added.
     - high
     - Mismatch samples judge only the lock point, search trials last only as long as their reading needs, settling runs use 100 steps a cycle (at 50, numerical error moved the line's delay 4.4 ps from cycle to cycle at ff, at no saving in CPU time), and start cases share trials. The slowest corner's step run came last in the queue and took 31.5 minutes, so the loop's releases, the start bench's frequencies and the model's block decks (one a band) were split into separate ngspice runs. R36 holds them to the cores that signoff gives each bench.
     - The length of the clean-clone CI run, in the README.
   * - R23
     - No edge at tap 10 within a search trial at a cold slow corner voided the run.
     - medium
     - A trial with no edge reads as too slow (its measure is listed in ``may_fail``), and a stalled sweep point is written as stalled and never printed as a delay.
     - Loop bench at ss, 1.71 V, -40 °C (three stalled band trials, run kept, outside CI); line bench at tt with stalled points.
   * - R24
     - Schematic copies of the stage in the data replicas and the monitor would run about a fifth faster than an extracted line.
     - high
     - The drawn block ``et_line`` holds the twelve stages with their buffers, the four replica delay copies and the monitor's delay copy in one row on the same bias and band tracks (535.64 x 33.84 um). ``et_datarep`` keeps the lane's receiver and gate and ``et_phasemon`` its logic, and both reach their copies through ports of the block.
     - ``line`` rows ``replica_offset``, ``replica_width`` and their mismatch rows, and the ``monitor`` rows, on the extraction.
   * - R25
     - Cold start and wake computed on a Python copy of the sequencer can pass while et_ctrl differs.
     - high
     - The model runs et_ctrl itself in Icarus through ``etalon.logicsim``, with each corner's measured parameters.
     - ``model`` bench row ``cold_start``; ``logic`` bench cases; model rows ``wake_lock`` and ``wake_phase_error``; ``wake`` bench with et_ctrl itself co-simulated on transistors.
   * - R26
     - A transistor wake run from reset takes 30 to 50 CPU-minutes a corner.
     - medium
     - Wake runs start through the band override in the band that the search would pick at vmid, with no search, and the pause is a second run beside the standby run; the flow runs on two cores.
     - ``wake`` bench, its CPU minutes and the clean-clone CI length in the README.
   * - R27
     - A reference pause shorter than the one-shot (10 ns at 500 MHz) leaves the error outside ±120 ps for 18 periods while lock stays high, because loss needs 4 consecutive misses at the clk_logic rate and ref_ok never falls.
     - medium
     - None in the logic yet. The pause is logged by the logic bench.
     - ``logic`` case ``pause_shorter_than_one_shot``.
   * - R28
     - At low bias the first line pulse after a start can die before tap 10, so the PFD pairs line edge k with reference edge k and vctrl rails. Seen with the resized line of R18 near 0.61 V at tt.
     - high
     - The step bench fails with a named cause when the error before the release exceeds T/2. The start bench adds a case at the bottom of the window in band 3 at 400 and 600 MHz. There the first pulse dies at tt, ss and ff and the line then stalls, but the PFD pairs at a skew near D, which still reads late, so no pairing has the wrong sign. The lost pulses stand open.
     - ``start`` row ``start_pairing`` with its bottom cases at every corner; the lost pulses in ``signoff/pending`` (``line_window``).
   * - R29
     - The step bench at ff read 22.5% against 20% after the 1.2 T release. The model settled near zero while the transistors settled at +21 ps, and its first correction reached the edge already in the line.
     - medium
     - The model bench measures the PFD and pump offset at the corner, with the PFD loaded by pump and monitor, and the model carries it. Each edge takes the bias from before its period's PFD event, and an edge in a line slower than 8 T is lost.
     - ``step`` row ``model_agreement`` at every corner; tests of the offset reading, of the model settling to it and of the delayed step response.
   * - R30
     - 10 mV at 50 MHz on every rail moved tap 10 by 31.0 ps peak to peak at ss against 30 ps.
     - medium
     - Bias decoupling does not help, since pbias follows the shared supply. Wider first-inverter switches with 2 pF on nbias gave 29.16 ps but cost range, power and area, and were not taken. With the monitor's first new cell the bench read 27.9 ps at ss. After the monitor's input buffers, the larger PFD and pump offset gave 40.4 ps at ss (clean-clone run of bdfe1ae), which R31 mends.
     - ``ripple`` row ``supply_ripple`` at every corner.
   * - R31
     - supply_ripple read 40.4 ps at ss against 30 ps. The loop, started at D = T about 20 cycles before the judged window, still drifted towards its +56 ps PFD and pump offset while the ripple was read.
     - high
     - Each dump switch of the pump follows its own vctrl switch through an inverter, on both sides, so the offset is -16 to +8 ps. The ripple bench starts its judged run at the settled point that its own free run under ripple finds.
     - ``ripple`` row ``supply_ripple`` at every corner; ``loop`` row ``static_phase_error``.
   * - R32
     - The preset brought vctrl within 10 mV of vmid in 0.40 to 1.41 us from a rail over the crossings, while PRESET lasts 8 logic cycles (106.7 ns at 600 MHz) before the first search trial. A cold start searched off vmid, and the model, with a fixed 20 ns time constant and every cold start at vmid, could not see it.
     - high
     - The preset divider (about 5.2 kΩ) sits on vctrl and is switched at both rails, so its switches get the whole supply as gate drive. The model bench measures the settling from both rails, the model takes the measured level and time constant, and each cold start begins at a rail, once at each.
     - ``model`` own row ``preset_settling`` (within the 106 ns of PRESET) at every corner; ``cold_start`` from et_ctrl around the model from both rails; unit testbench ``preset`` at the four crossings (``doc/crossings.md``).
   * - R33
     - The data replica widened every high pulse by 69 to 75 ps at tt and up to 97 ps at ss cold, a third of the 300 ps that a 35% pulse leaves before the tap at 50%.
     - high
     - The replica's tap-buffer copy has its input PMOS at 5/0.15 um, so the data's falling edge keeps pace with its rising edge, and the stage and buffer copies follow the resized stage. The line bench gives -2.5 to -3.4 ps of offset and -5.1 to +2.8 ps of width error at tt, ss and ff.
     - ``line`` own rows ``replica_width`` and ``replica_width_mismatch`` (35% and 65% pulses, within ±20 ps) at every corner and over 20 seeds.
   * - R34
     - The monitor's ``early`` flipped at -25 to -49 ps of phase error, so a search trial within about 45 ps of T at vmid read the wrong side (3 events at tt and 8 at ss on the monitor bench).
     - medium
     - A faster arbiter and filter, and the early latch rebuilt as a symmetric inverter pair with equal loads on both nodes. The window edges stay between 50 and 110 ps.
     - ``monitor`` own row ``monitor_early_flip`` (within ±20 ps) at every corner; unit testbench ``phasemon`` at the four crossings.
   * - R35
     - The loop model took T/20 for each edge of the monitor's window, where the analog top measures 70 to 94 ps, so the wake and cold-start rows ran on a window that the circuit does not have.
     - medium
     - A block deck of the model bench measures both edges at the 400, 500 and 600 MHz lock points that the line decks give, each in the band that the search picks at that rate, and the model uses them, interpolated in period between those rates.
     - ``model`` rows ``wake_lock``, ``wake_phase_error`` and ``cold_start``, with the measured edges printed beside them.
   * - R36
     - The CI time in the README was measured beside other simulations, and benches that split their cases ran more ngspice processes than cores, so the run's length depended on the machine. The step bench measured every block deck of the model bench again.
     - medium
     - Every bench runs its ngspice cases on the cores that signoff gives it, one at a time under ``signoff run``. The line, power, monitor and ripple decks run through the same runner, so every bench prints the CPU time of its simulations. The step bench measures only the search points, its lock band, the bias poles and the pump with the offset at the lock point. CI is timed only on an idle machine.
     - The clean-clone CI run's length and the table of CPU minutes by bench in the README.
   * - R37
     - The bands overlapped by 96 to 100% and the range came from vctrl alone. The fast end at ss was 1.41 ns on the schematic, and with the line 25% slower 600 MHz had no lock at ss.
     - high
     - One stage is drawn first (``layout/et_line.tcl``, DRC clean, LVS matched) and its extraction runs 1.09 to 1.31 times the schematic (``doc/extraction.md``). The stage is starved lightly (36/0.35 and 24/0.25 um) with 2 and 2.5 um band capacitors, so band 3 is about 1.5 times band 0 at vmid. The fast end at ss is 1.29 ns on the schematic and 1.568 ns in the model at the measured ratio, against the 1.50 ns aimed for, after three recorded attempts (``doc/failures.md``). The replica's delay copy is drawn too and runs up to 6.0% below the stage's ratio at ss.
     - ``line`` rows ``delay_short``, ``delay_long`` and ``band_overlap`` at every corner; the model what-if at the measured ratio (``doc/range_whatif.md``). The 1.50 ns aim stands in ``signoff/pending``.
   * - R38
     - Where bands barely differ, the lock can fall near either end of the window, where the line stalled (every band at 0.60 V at ss cold).
     - high
     - A floor leg (0.42/5 um, gated by en) on pbias keeps the line running at the bottom of the window. The lock points lie between 0.72 and 0.87 V at 400, 500 and 600 MHz at tt, ss and ff (model, schematic), at least 120 mV inside the window. At the measured extraction ratio the 600 MHz lock at ss moves to 0.995 V, 55 mV below the top. In band 3 at 0.60 V the line still loses pulses after a start at every corner (start bench), with three floor-leg sizes tried.
     - ``line`` sweep over the window at every corner; model lock points. The ss cold crossing and the 80 mV at the extraction ratio stand in ``signoff/pending``.
   * - R39
     - The bandwidth spread from 3.35 MHz (ss, 600 MHz) to 25 MHz (ff).
     - medium
     - The pump's reference adds a current from a 2/1 um lvt copy of the bias input device on vctrl to a fixed part from a 140 kohm resistor, so the pump current rises with the line bias (41 to 65 uA over the corners at the lock points). An NMOS holds the header's drain at ground while ok is low, so the follower never floats (``doc/failures.md``). The model gives 17.1 to 20.4 MHz at tt, 8.5 to 12.9 MHz at ss and 29.7 to 30.3 MHz at ff on the schematic and 6.01 to 30.8 MHz at the measured extraction ratio.
     - ``model`` rows ``bandwidth_low`` and ``bandwidth_high`` at every corner.
   * - R40
     - Analog power was 8.35 mW against 6 mW.
     - high
     - Not met. With the wider switches that hold the ripple row the power bench gives 11.07 mW at tt. Three smaller switch sizes took 7.91 to 10.48 mW and each lost the ripple row at ss. The replica copies cannot be scaled down, because their 2 um band capacitors are at the kit's minimum.
     - ``power`` row ``analog_power`` with its breakdown by rail; the miss stands in ``signoff/pending``.
   * - R42
     - A halved pump fails bandwidth_low only while the lowest bandwidth is under 6 MHz.
     - high
     - With the resized line the lowest bandwidth is 8.5 MHz at ss, so a halved pump stays inside 3 to 40 MHz. The model-row fault is now the loop filter's hold capacitors drawn at a quarter of their area, which pushes the bandwidth past 40 MHz.
     - ``tests/faults/filter_cap_quartered.patch``, judged on ``bandwidth_high`` in the faults group of ``.ci/run``.
   * - R44
     - A ratio measured on the committed stage would not hold for the resized one, and copies of the stage in the replica and the monitor could run at another ratio.
     - high
     - The stage is extracted at its final sizes beside the monitor's delay copy, whose ratio lies within 0.034 of the stage's at every point. The replica's delay copy (stage, load and both buffer copies) is drawn too, and its ratio lies up to 4.8, 6.0 and 3.3% below the stage's at tt, ss and ff, so it is recorded on its own.
     - ``make ratio`` (``doc/extraction.md``); the replica and window rows on the extracted line come with the line layout.
   * - R41
     - Decks that include the line themselves would simulate its schematic beside an extracted block, and model and step would agree because both are schematic.
     - high
     - ``et_line`` is a listed cell with its layout and extraction in ``signoff/etalon.toml`` and in every bench's cell list, and no deck includes or defines it or its children. The noise decks kick and probe the extracted stage 1.
     - Netlist test ``test_deck_neither_includes_nor_defines_a_listed_cell``; the sign-off report names the extraction.
   * - R45
     - A long line bench in the line's configuration, run after the whole loop's, would push CI past its bound.
     - medium
     - ``signoff/line.toml`` judges its one row on ``benches/line_fast.sp``, the drawn line alone in its fastest band at the top of the window for five periods (about a minute of CPU time a corner), and its layout fault on LVS.
     - The clean-clone CI length in the README.
   * - L1
     - Magic's extraction gives every finger a device of its own, 1,246 devices against the schematic's 455, and a line of drawn slices simulated three times slower than its schematic.
     - high
     - The block is extracted with parallel fingers merged into one device with a multiplier, and signoff checks that netlist against the schematic.
     - ``signoff/line.toml`` lvs and pex on the merged extraction; ``doc/failures.md``.
   * - L2
     - The merged extraction carried each device's summed junctions and ngspice multiplied them again, three times the stage outputs' junction area, and its mismatch was that of one finger.
     - high
     - ``layout/merged.py`` divides each merged device's junctions by its multiplier and sets the kit's mult to it. The fast end then reads 1.1605 ns at tt against 1.1571 ns unmerged.
     - Tests of ``layout/merged.py``; ``line_delay_short`` in ``signoff/line.toml``.
   * - L3
     - On the extracted copy the data replica shortened both pulses by about 12 ps at tt and ff, and the worst of 20 mismatch seeds by 24 ps.
     - high
     - The tap buffer copy's input PMOS goes from 5/0.15 to 4/0.15 um, which a deck of the copy's extraction puts at -1.8, +5.9 and -5.5 ps at tt, ss and ff.
     - ``line`` rows ``replica_width`` and ``replica_width_mismatch`` on the extraction.
   * - L4
     - With the extracted line no band is early at vmid at ss and 500 MHz (band 0 reads 2.18 ns), and the line bench, which looked only for an early band, found no lock and stopped.
     - high
     - The line bench ends its search in the fastest band where no band is early, as the logic's search does, and locks there above vmid.
     - ``line`` bench at ss.
   * - L5
     - The monitor's delay copy, drawn and extracted, widened the window: the monitor bench at ff reads 104.9 and 113.1 ps with the 16/8 um load, past the 110 ps of the monitor rows. Lighter loads (12/6 and 14/7 um) narrowed the window at ff but lost the early edge at ss, in the monitor bench or in the model bench's window deck.
     - high
     - The race is mended (L6), and the copy's load is 12/6 um.
     - ``monitor`` rows ``monitor_window_early`` and ``monitor_window_late``.
   * - L6
     - At ss and 600 MHz inwin never rose within 20 ps of zero error, since ``any`` came late from the copy's loaded NOR and gated both latches, so lock never rose and the sequencer ended in FAIL.
     - high
     - ``any`` is the NAND of a light NOR and the copy's NOR, rising with the first and falling with the second.
     - ``monitor`` row ``monitor_zero_misses`` at 400, 500 and 600 MHz; ``make coldstart``.
