Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases through the requirements and the plan. A second reading of the plan added R12 to R15, and the first transistor loop showed R16. Each finding below gives the failing case, its severity, the fix carried into the design, and the run that covers it. Runs marked *pending* come with the loop model, the logic or the wake bench, and stand in ``signoff/pending`` until they exist.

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
     - ``start`` bench, own row ``start_pairing`` (400 and 600 MHz, fastest and slowest band, D below and above T); ``loop`` from 0.7 T and 1.3 T; planted fault ``release_at_line_input``. Search-trial case in the logic bench: *pending*.
   * - R2
     - ref_in to tap 0 takes 0.45 to 0.65 ns, so with the data edge at ref_in tap 5 samples at 72 to 82% of the bit, past the fall of a 65% pulse.
     - high
     - Each lane's data passes ``et_datarep``, a replica of the insertion path (receiver, open gate, stage copy, tap buffer).
     - ``line`` bench, own row ``replica_offset`` (within ±20 ps). Mismatch of the replica: *pending*.
   * - R3
     - A last stage with no next stage runs 13 to 21 ps fast, and a lightly loaded tap 0 shifts tap 1 by about 27 ps.
     - high
     - Dummy stage 11, and tap 0 loaded like every tap.
     - ``line`` bench, own row ``tap_error_systematic`` (within ±5 ps) beside the mismatch row.
   * - R4
     - Cutting the bias with edges still in the line leaves nodes mid-rail, and every buffer then draws 90 to 120 uA of through current.
     - high
     - Standby order pump, start, one logic cycle, bias; bias off parks the starving devices fully on.
     - ``power`` bench enters standby from lock in that order. Wake bench and logic order check: *pending*.
   * - R5
     - After a 0.2 UI reference step the error is the step for one cycle, then decays, so a model with half or twice the gain still agrees within 20%.
     - medium
     - The transistor loop is released from a preset 0.2 UI error of each sign and compared cycle by cycle.
     - ``step`` bench and its unit test with gains a and 2a: *pending*.
   * - R6
     - The PFD has a stable point at D = 2T. A reference pause of 12 ns or more, or a retry in a band too slow, locks there, and an UP/DN monitor raises lock.
     - high
     - Harmonic samplers on loop buffers 3 and 7, clocked by loop buffer 0, read (0, 1) at T and (1, 0) at 2T; inwin counts only with the right pattern.
     - Samplers and ``et_phasemon`` are built. Model with the reset dead time, logic cases and the wake-bench pause: *pending*.
   * - R7
     - The lock detector runs on the reference's own divided clock, so when the reference stops lock stays high, DN stays on and vctrl falls to the floor.
     - high
     - ``et_refdet``, a 20 ns one-shot not clocked by the reference, turns the pump off, resets the PFD and clears lock.
     - ``et_refdet`` unit bench. Wake-bench pause and logic case: *pending*.
   * - R8
     - Standby current of 70 to 145 uA: the line branch and the start synchroniser kept switching, and the divider alone took 28 uA.
     - high
     - The divider has its own minimum receiver; line branch, swallow and refdet are off in standby.
     - ``power`` bench, specification row ``standby_current``.
   * - R9
     - lock stayed high through standby and wake with a 240 ps error, and the wake latency left too little time for the bias.
     - medium
     - Lock cleared on leaving LOCKED, start low clears the monitor, first two samples dropped, bias_en from the first synchroniser stage, wake lock count 2.
     - Model wake rows at 105 °C and logic case: *pending*.
   * - R10
     - Counting only the starving devices, the switching devices' threshold mismatch dominated on slow ramps, and a 20-sample run failed with 16 to 100% probability.
     - high
     - Switching devices at least 2/0.3 um (N) and 4/0.3 um (P), buffer inputs alike.
     - ``line`` mismatch row ``tap_spacing`` (20 fixed seeds).
   * - R11
     - K_DL at vmid is 7.5 to 8.8 ns/V, not 12, which puts the bandwidth at ss near 3.3 MHz, and above 1.05 V the input device leaves saturation at ss.
     - medium
     - Icp about 30 uA, window 0.60 to 1.05 V, vmid 0.85 V, and the search picks the slowest band that is early at vmid.
     - ``line`` bench prints K_DL at lock. Model bandwidth rows: *pending*.
   * - R12
     - After a long standby at 105 °C leakage takes vctrl far below the window, so on wake the line delay exceeds 2T, REF edges are lost, and ACQUIRE ends in FAIL instead of relocking.
     - high
     - When ACQUIRE fails after a wake, the sequencer restarts once from PRESET with a full band search before FAIL is allowed.
     - Logic-bench cases that wake with vctrl at each rail: *pending*.
   * - R13
     - When the reference stops, DN stays high for the whole one-shot time, about 17.5 ns of 30 uA on 2 pF, so vctrl falls by about 260 mV before ref_ok falls and the held voltage is no longer near lock.
     - high
     - After any loss of ref_ok the logic restarts from PRESET, keeping the saved band, rather than from the held vctrl.
     - Logic-bench pauses shorter and longer than the one-shot, wake-bench pause: *pending*.
   * - R14
     - clk_logic stops with the reference, so a pause shorter than a few logic cycles is never seen by the synchroniser; the sequencer stays in LOCKED and the pump restarts on the first returning edge.
     - high
     - ref_ok low is latched asynchronously outside standby; the latch holds the pump off and the PFD in reset until the sequencer has taken start low and clears it.
     - Logic bench with clk_logic stopped with the reference: *pending*.
   * - R15
     - The four lanes keep toggling at 500 MHz in standby, and replicas with their gates held open pass every edge, about 167 uA against the 50 uA limit.
     - high
     - Each replica's receiver and gate are closed by bias_en, the enable of the line branch, with the paths kept matched.
     - ``power`` bench toggles all four data_in at 500 MHz in standby, row ``standby_current``.
   * - R16
     - pump_en low turned the pump's reference and sources off, so every CLOSE and wake began with the mirrors settling for 70 to 80 ns, during which DN outweighed UP. Released from 1.28 T at tt, the loop drove vctrl down and the line ran out to about 6 T.
     - high
     - The reference, the sources and the dump follower follow ref_ok alone, and pump_en only steers the currents between vctrl and the dump. Shorter mirror units settle within about 30 ns of ref_ok.
     - ``loop`` bench release from 1.3 T, rows ``lock_typical`` and ``lock_corners``. Wake bench: *pending*.
