import cocotb

from etalon import logicsim
from etalon.logicsim import (AFTER_LOCK, AUTO_RELOCK, CONFIG, CTRL, DIVIDE, ENABLE, OVERRIDE,
                             PHASE_LIMIT, STANDBY, STATES, STATUS, Harness)
from etalon.loopmodel import Params, search_band

HARMONIC_GRACE = 48    # periods that lock may stay high once the pairing has slipped
RELOCK_LIMIT = 4000    # periods allowed for any relock
WAKE_LOCK_LIMIT = 128  # reference cycles from wake to lock, specification row 7


# MONITORS

class Monitors:
    """Rules that hold in every case, checked once per reference period."""

    def __init__(self, lock_count=4):
        self.lock_count = lock_count
        self.samples = []          # inwin and right pattern at each clk_logic edge
        self.previous = None
        self.wrong_pairing = 0
        self.start_low = 0
        self.start_high = 0

    def __call__(self, harness, record):
        previous = self.previous
        self.previous = record
        if record["clk_edge"]:
            self.samples.append(record["good_pin"])
        if previous is None:
            return
        self.start_low = 0 if previous["start"] else self.start_low + 1
        self.start_high = self.start_high + 1 if previous["start"] else 0

        # lock only after the counted samples, through both synchroniser flops
        if record["lock"] and not previous["lock"]:
            count = self.lock_count
            window = self.samples[-(count + 2):-2]
            if not record["clk_edge"] or len(window) < count or not all(window):
                harness.fail(f"lock rose without {count} good samples before it: {window}")

        # wrong harmonic
        if record["lock"] and record["pairing"] != 1:
            self.wrong_pairing += 1
            if self.wrong_pairing == HARMONIC_GRACE:
                harness.fail(f"lock high for {HARMONIC_GRACE} periods at pairing {record['pairing']}")
        else:
            self.wrong_pairing = 0

        # reference loss acts at once
        if not previous["ref_ok"] and (record["lock"] or record["start"] or record["pump_en"]):
            harness.fail("lock, start or pump_en high while ref_ok is low")

        # no lock in standby or with the line stopped
        if record["lock"] and (record["state"] in ("STANDBY", "WAKE") or not record["bias_en"]):
            harness.fail(f"lock high in {record['state']} with bias_en {record['bias_en']}")

        # order of the analog controls
        if previous["start"] and not record["start"] and previous["pump_en"] and record["ref_ok"]:
            harness.fail("start fell while pump_en was still high")
        if record["start"] and not previous["start"] and not previous["bias_en"]:
            harness.fail("start rose before bias_en")
        if previous["bias_en"] and not record["bias_en"] and self.start_low < DIVIDE:
            harness.fail(f"bias_en fell {self.start_low} periods after start, one logic cycle needed")
        if record["pump_en"] and not previous["pump_en"] and self.start_high < DIVIDE:
            harness.fail(f"pump_en rose {self.start_high} periods after start, one logic cycle needed")


async def begin(dut, period=2e-9, lock_count=4):
    harness = Harness(dut, Params.typical(period))
    monitors = Monitors(lock_count)
    harness.monitors.append(monitors)
    await harness.start()
    await harness.reset()
    return harness, monitors


async def lock_up(harness, control=ENABLE | AUTO_RELOCK):
    await harness.write(CTRL, control)
    rise = await harness.until(lambda record: record["lock"], RELOCK_LIMIT)
    assert rise >= 0, f"no lock within {RELOCK_LIMIT} periods"
    await harness.cycles(AFTER_LOCK + 2)
    return rise


def finish(harness):
    assert not harness.errors, "\n".join(harness.errors[:10])


def states_between(harness, first, last=None):
    return [state for index, state in enumerate(harness.trace.state[first:last])
            if index == 0 or state != harness.trace.state[first + index - 1]]


def rise_after(trace, begin, value=1):
    for index in range(begin, len(trace)):
        if trace[index] == value and (index == 0 or trace[index - 1] != value):
            return index
    return -1


def check_relock(harness, since, limit=RELOCK_LIMIT):
    trace = harness.trace
    rise = rise_after(trace.lock, since)
    assert rise >= 0, "lock did not return"
    assert rise - since <= limit, f"lock returned after {rise - since} periods, limit {limit}"
    worst = logicsim.error_after_lock(trace.lock, trace.error, rise - 1)
    assert worst <= PHASE_LIMIT, f"error after relock {worst * 1e12:.1f} ps"
    assert trace.pairing[-1] == 1 and trace.lock[-1], "not locked at pairing 1 at the end"
    return rise


async def relock(harness, since, limit=RELOCK_LIMIT):
    await harness.until(lambda record: record["lock"], limit)
    await harness.cycles(AFTER_LOCK + 2)
    return check_relock(harness, since, limit)


# COLD START

async def cold_start_at(dut, period):
    harness = Harness(dut, Params.typical(period))
    monitors = Monitors()
    harness.monitors.append(monitors)
    result = await logicsim.cold_start(harness)
    harness.dut._log.info(f"cold start at {1e-6 / period:.0f} MHz: {result}")
    assert result["lock_cycles"] > 0, "no lock"
    assert result["passed"], result
    assert result["band"] == search_band(harness.params), \
        f"band {result['band']}, slowest early band at vmid is {search_band(harness.params)}"
    assert all(harness.trace.lock[-AFTER_LOCK:]), "lock fell after rising"
    finish(harness)


@cocotb.test()
async def cold_start_400(dut):
    await cold_start_at(dut, 2.5e-9)


@cocotb.test()
async def cold_start_500(dut):
    await cold_start_at(dut, 2e-9)


@cocotb.test()
async def cold_start_600(dut):
    await cold_start_at(dut, 1e-9 / 0.6)


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def unreachable_reference(dut):
    """A 1.1 GHz reference, faster than band 0 at any vctrl."""
    harness, _ = await begin(dut, period=0.9e-9)
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    end = await harness.until(lambda record: record["cal_fail"], 6000)
    assert end >= 0, "cal_fail never rose"
    await harness.cycles(4 * DIVIDE)
    trace = harness.trace
    assert not any(trace.lock), "lock rose for an unreachable reference"
    assert not trace.pump_en[-1] and not trace.start[-1], "pump or line still running in FAIL"
    status = await harness.read_checked(STATUS)
    assert status & 0x3 == 0x2, f"STATUS {status:#x}: lock and cal_fail wrong"
    assert (status >> 4) & 0xF == STATES.index("FAIL"), f"STATUS {status:#x}: state is not FAIL"
    finish(harness)


# SEARCH TRIALS

@cocotb.test()
async def search_trials(dut):
    """Every trial reads early exactly when the line is below T (swallow pairing)."""
    harness, _ = await begin(dut)
    await lock_up(harness)
    trace = harness.trace
    period = harness.params.period
    trials = []
    for index in range(1, len(trace)):
        ends = trace.state[index - 1] == "SEARCH" and (
            trace.state[index] != "SEARCH" or trace.band[index] != trace.band[index - 1])
        if ends:
            trials.append(index - 1)
    assert len(trials) == 2, f"{len(trials)} search trials, two expected"
    below = 0
    for index in trials:
        delay, early = trace.delay[index], trace.early[index]
        harness.dut._log.info(f"trial band {trace.band[index]}: D = {delay * 1e9:.3f} ns, "
                              f"early {early}, pairing {trace.pairing[index]}")
        assert trace.start[index], "trial read with start low"
        assert trace.pairing[index] == 1, f"trial paired at {trace.pairing[index]}"
        assert early == (delay < period), f"trial at D = {delay * 1e9:.3f} ns read early {early}"
        below += delay < period
    assert below >= 1, "no trial had the line below T"
    finish(harness)


# LOCK AT 2T

@cocotb.test()
async def harmonic_rejected(dut):
    """A reference pause below the one-shot lets vctrl droop and the pairing slip."""
    harness, _ = await begin(dut)
    await lock_up(harness)
    slipped = False
    for periods in (8, 9, 7, 6):
        since = harness.count
        harness.pause(periods)
        await harness.cycles(periods + 300)
        if any(pairing != 1 for pairing in harness.trace.pairing[since:]):
            slipped = True
            break
        await harness.until(lambda record: record["lock"], RELOCK_LIMIT)
    assert slipped, "no pause made the model slip to a wrong pairing"
    rise = await relock(harness, since)
    trace = harness.trace
    harness.dut._log.info(f"pause of {periods} periods: pairings {sorted(set(trace.pairing[since:]))}, "
                          f"lock high at a wrong pairing for "
                          f"{sum(1 for index in range(since, rise) if trace.lock[index] and trace.pairing[index] != 1)} "
                          f"periods, relock through {states_between(harness, since, rise + 1)}")
    finish(harness)


# STANDBY AND WAKE

async def enter_standby(harness, control=ENABLE | AUTO_RELOCK):
    await harness.write(CTRL, control | STANDBY)
    parked = await harness.until(lambda record: not record["bias_en"], 10 * DIVIDE)
    assert parked >= 0, "bias_en never fell"
    return parked


async def wake(harness, control=ENABLE | AUTO_RELOCK):
    await harness.write(CTRL, control)
    return harness.count


@cocotb.test()
async def standby_order(dut):
    """Entry order, bias_en from the first synchroniser stage, and the wake lock."""
    harness, monitors = await begin(dut)
    await lock_up(harness)
    request = harness.count
    await enter_standby(harness)
    await harness.cycles(100)
    trace = harness.trace
    pump_fall = rise_after(trace.pump_en, request, 0)
    start_fall = rise_after(trace.start, request, 0)
    bias_fall = rise_after(trace.bias_en, request, 0)
    lock_fall = rise_after(trace.lock, request, 0)
    assert 0 <= pump_fall < start_fall < bias_fall, (pump_fall, start_fall, bias_fall)
    assert bias_fall - start_fall >= DIVIDE, "line not drained for one logic cycle"
    assert lock_fall <= pump_fall, "lock still high after leaving LOCKED"

    monitors.lock_count = 2
    woken = await wake(harness)
    await harness.until(lambda record: record["lock"], 4 * WAKE_LOCK_LIMIT)
    await harness.cycles(AFTER_LOCK + 2)
    bias_rise = rise_after(trace.bias_en, woken - 2 * DIVIDE)
    start_rise = rise_after(trace.start, woken - 2 * DIVIDE)
    pump_rise = rise_after(trace.pump_en, woken - 2 * DIVIDE)
    harness.dut._log.info(f"wake written at {woken}: bias_en {bias_rise}, start {start_rise}, "
                          f"pump_en {pump_rise}")
    assert 0 <= bias_rise - woken <= DIVIDE + 1, "bias_en not from the first synchroniser stage"
    assert start_rise - bias_rise == 2 * DIVIDE, "start not one logic edge after the crossing"
    assert pump_rise - start_rise == DIVIDE, "pump_en not one logic cycle after start"
    check_relock(harness, woken, WAKE_LOCK_LIMIT)
    finish(harness)


@cocotb.test()
async def wake_long_standby(dut):
    """10 us of standby with the typical hold leakage."""
    harness, monitors = await begin(dut)
    await lock_up(harness)
    await enter_standby(harness)
    await harness.cycles(round(10e-6 / harness.params.period))
    monitors.lock_count = 2
    woken = await wake(harness)
    await relock(harness, woken, WAKE_LOCK_LIMIT)
    finish(harness)


async def wake_from_rail(dut, rail):
    harness, monitors = await begin(dut)
    await lock_up(harness)
    await enter_standby(harness)
    await harness.cycles(50)
    harness.loop.vctrl = rail(harness.params)
    monitors.lock_count = 2
    woken = await wake(harness)
    rise = await relock(harness, woken)
    harness.dut._log.info(f"wake with vctrl at {rail(harness.params)} V: lock after "
                          f"{rise - woken} periods through {states_between(harness, woken, rise + 1)}")
    finish(harness)


@cocotb.test()
async def wake_vctrl_low(dut):
    await wake_from_rail(dut, lambda params: params.vmin)


@cocotb.test()
async def wake_vctrl_high(dut):
    await wake_from_rail(dut, lambda params: params.vmax)


# REFERENCE PAUSES

async def pause_case(dut, periods):
    harness, _ = await begin(dut)
    await lock_up(harness)
    band = harness.trace.band[-1]
    since = harness.count
    harness.pause(periods)
    await harness.cycles(periods)
    trace = harness.trace
    paused = range(since, since + periods)
    assert not any(trace.clk_edge[index] for index in paused), "clk_logic ran during the pause"
    assert len(set(trace.state[index] for index in paused)) == 1, "sequencer moved without a clock"
    dropped = not all(trace.ref_ok[index] for index in paused)
    await harness.cycles(2 * DIVIDE)
    if all(trace.lock[since:]):
        # lock may ride out the transient, which is shorter than the unlock count
        await harness.cycles(4 * AFTER_LOCK)
        outside = [error for error in trace.error[since + periods:] if abs(error) > PHASE_LIMIT]
        settled = max(abs(error) for error in trace.error[-AFTER_LOCK:])
        harness.dut._log.info(f"pause of {periods} periods held lock, error outside "
                              f"{PHASE_LIMIT * 1e12:.0f} ps in {len(outside)} periods after it "
                              f"({', '.join(f'{error * 1e12:.0f}' for error in outside[:12])} ps), "
                              f"then {settled * 1e12:.1f} ps")
        assert not dropped, "lock held through a loss of ref_ok"
        assert all(trace.lock[since:]) and trace.pairing[-1] == 1
        assert settled <= PHASE_LIMIT, f"error {settled * 1e12:.1f} ps after the transient"
    else:
        rise = await relock(harness, since)
        visited = states_between(harness, since, rise + 1)
        harness.dut._log.info(f"pause of {periods} periods, ref_ok fell {dropped}: {visited}")
        if dropped:
            assert "PRESET" in visited and "SEARCH" not in visited, f"no restart keeping the band: {visited}"
            assert trace.band[rise] == band, "band not kept"
    finish(harness)
    return dropped


@cocotb.test()
async def pause_shorter_than_one_shot(dut):
    dropped = await pause_case(dut, 5)
    assert not dropped, "ref_ok fell in a pause shorter than the one-shot"


@cocotb.test()
async def pause_longer_than_one_shot(dut):
    dropped = await pause_case(dut, 15)
    assert dropped, "ref_ok did not fall in a pause longer than the one-shot"


@cocotb.test()
async def pause_long(dut):
    dropped = await pause_case(dut, 500)
    assert dropped, "ref_ok did not fall in a 1 us pause"


# BAND OVERRIDE

@cocotb.test()
async def band_override(dut):
    harness, _ = await begin(dut)
    chosen = 1
    rise = await lock_up(harness, ENABLE | AUTO_RELOCK | OVERRIDE | chosen << 4)
    trace = harness.trace
    assert "SEARCH" not in trace.state, "search ran with the band override set"
    running = [band for band, bias in zip(trace.band, trace.bias_en) if bias]
    assert set(running) == {chosen}, f"bands {sorted(set(running))} with bias on"
    check_relock(harness, harness.released)
    assert trace.lock[rise]
    finish(harness)


# REGISTERS

@cocotb.test()
async def apb_registers(dut):
    harness, _ = await begin(dut)
    assert await harness.read_checked(CTRL) == 0x4, "CTRL reset value"
    assert await harness.read_checked(CONFIG) == 0x424, "CONFIG reset value"
    assert await harness.read_checked(STATUS) == 0x4, "STATUS after reset"

    assert await harness.write(CTRL, 0x3C) == 0
    assert await harness.read_checked(CTRL) == 0x3C
    assert await harness.write(CTRL, 0xFFFFFFC0) == 0
    assert await harness.read_checked(CTRL) == 0x0
    assert await harness.write(CONFIG, 0xFFFFF5A3) == 0
    assert await harness.read_checked(CONFIG) == 0x5A3
    assert await harness.write(STATUS, 0xFFFFFFFF) == 1, "no pslverr on a write to STATUS"
    assert await harness.write(0xC, 0x1) == 1, "no pslverr on an unmapped write"
    value, error = await harness._transfer(0xC, False)
    assert error == 1 and value == 0, "unmapped read"
    assert await harness.write(CONFIG, 0x424) == 0

    await lock_up(harness, ENABLE | AUTO_RELOCK | OVERRIDE | 2 << 4)
    status = await harness.read_checked(STATUS)
    expected = 0x1 | 0x4 | STATES.index("LOCKED") << 4 | 2 << 8
    assert status == expected, f"STATUS {status:#x} in lock, {expected:#x} expected"

    since = harness.count
    harness.pause(50)
    await harness.cycles(50)
    await relock(harness, since)
    status = await harness.read_checked(STATUS)
    assert status >> 16 == 1, f"STATUS {status:#x}: loss count is not 1 after a reference loss"
    finish(harness)


@cocotb.test()
async def lock_count_from_config(dut):
    """Eight good samples to lock, set through CONFIG."""
    harness, _ = await begin(dut, lock_count=8)
    assert await harness.write(CONFIG, 0x4 << 8 | 0x2 << 4 | 0x8) == 0
    await lock_up(harness)
    check_relock(harness, harness.released)
    finish(harness)


@cocotb.test()
async def wake_override_vctrl_low(dut):
    """A failed wake in the override band restarts from vmid in that band."""
    harness, monitors = await begin(dut)
    control = ENABLE | AUTO_RELOCK | OVERRIDE | 2 << 4
    await lock_up(harness, control)
    await enter_standby(harness, control)
    await harness.cycles(50)
    harness.loop.vctrl = harness.params.vmin
    monitors.lock_count = 2
    woken = await wake(harness, control)
    rise = await relock(harness, woken)
    visited = states_between(harness, woken, rise + 1)
    harness.dut._log.info(f"override wake with vctrl at vmin: lock after {rise - woken} periods "
                          f"through {visited}")
    trace = harness.trace
    running = {band for band, bias in zip(trace.band, trace.bias_en) if bias}
    assert "SEARCH" not in visited and running == {2}, (visited, running)
    finish(harness)


@cocotb.test()
async def standby_during_acquire(dut):
    harness, monitors = await begin(dut)
    await harness.write(CTRL, ENABLE | AUTO_RELOCK)
    acquiring = await harness.until(lambda record: record["state"] == "ACQUIRE", RELOCK_LIMIT)
    assert acquiring >= 0, "ACQUIRE never reached"
    await enter_standby(harness)
    assert not any(harness.trace.lock), "lock rose before standby"
    await harness.cycles(100)
    monitors.lock_count = 2
    woken = await wake(harness)
    await relock(harness, woken)
    finish(harness)
