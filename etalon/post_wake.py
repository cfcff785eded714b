"""The restart after a reference pause, and standby retention and relock, from the wake run."""

import numpy as np

from etalon import bench, measure
from etalon.measure import MeasureError

PERIOD = 2e-9
LOGIC_CYCLE = 8 * PERIOD
LOCK_LIMIT = 128        # reference cycles from wake to the lock flag
JUDGED = 64             # cycles after the wake's lock flag over which the error is judged
PAUSE_JUDGED = 16       # cycles after the lock that follows a pause
PHASE_LIMIT = 120e-12
HELD_LIMIT = 10e-3      # vctrl change from pump off to pump on again
PARKED_CYCLES = 2       # logic cycles with bias_en low before it rises again
FLAG = 0.5              # the host's flags swing 0 to 1 V


def rises(waves, name, level):
    return measure.crossings(waves["time"], waves[f"v({name})"], level, "rise")


def falls(waves, name, level):
    return measure.crossings(waves["time"], waves[f"v({name})"], level, "fall")


def first_after(times, moment):
    later = times[times > moment]
    return float(later[0]) if later.size else None


def value_at(waves, name, moment):
    return float(np.interp(moment, waves["time"], waves[f"v({name})"]))


def after_lock(waves, lock_time, vdd, judged_count=JUDGED):
    """Error, delay in periods and end of the judged cycles after lock_time, in the line start before it.

    Edges are paired by count from the last rise of start before the lock,
    since every start drains the line and opens it again in a low phase.
    """
    start_rise = rises(waves, "start", vdd / 2)
    start_rise = start_rise[start_rise < lock_time]
    if not start_rise.size:
        raise MeasureError("no line start before the lock flag")
    begin = start_rise[-1]
    tap0 = measure.edges(waves["time"], waves["v(tap0)"], vdd)
    tap10 = measure.edges(waves["time"], waves["v(tap10)"], vdd)
    tap0 = tap0[tap0 > begin]
    tap10 = tap10[tap10 > begin]
    times, error = measure.cycle_phase_error(tap0, tap10)
    count = min(tap0.size, tap10.size)
    delay = tap10[:count] - tap0[:count]
    judged = np.nonzero(times > lock_time)[0][:judged_count]
    if judged.size < judged_count:
        raise MeasureError(f"only {judged.size} cycles after the lock flag, {judged_count} judged")
    worst = error[judged][np.argmax(np.abs(error[judged]))]
    return float(worst), float(np.mean(delay[judged]) / PERIOD), float(tap10[judged[-1]])


def held(waves, name, begin, end, vdd):
    """A logic pin that stays on one side of half the supply from begin to end."""
    inside = (waves["time"] >= begin) & (waves["time"] <= end)
    high = waves[f"v({name})"][inside] > vdd / 2
    return bool(high.all() or not high.any())


# REFERENCE PAUSE

def pause_run(waves, vdd):
    lock_rise = rises(waves, "lock", FLAG)
    lost = falls(waves, "ref_ok", vdd / 2)
    back = rises(waves, "ref_ok", vdd / 2)
    if not lock_rise.size:
        raise MeasureError("pause: no lock before the pause")
    lost = first_after(lost, lock_rise[0])
    if lost is None:
        raise MeasureError("pause: ref_ok never fell after the lock, so the pause came before it")
    back = first_after(back, lost)
    if back is None:
        raise MeasureError("pause: ref_ok did not return")
    unlock = first_after(falls(waves, "lock", FLAG), lock_rise[0])
    relock = first_after(lock_rise, back)
    cleared = unlock is not None and unlock <= lost + 1e-9
    print(f"pause: ref_ok low at {1e9 * lost:.1f} ns, lock low "
          f"{'at once' if cleared else 'LATE'}, ref_ok back at {1e9 * back:.1f} ns")
    if relock is None:
        print("pause: no lock after the reference returned")
        bench.figure("pause_relocked", 0)
        return

    # The standby that follows must leave the loop closed over the judged cycles.
    worst, periods, end = after_lock(waves, relock, vdd, PAUSE_JUDGED)
    pump_off = first_after(falls(waves, "pump_en", vdd / 2), relock)
    closed = pump_off is None or pump_off > end
    relocked = cleared and closed and abs(periods - 1) < 0.25 and abs(worst) <= PHASE_LIMIT
    print(f"pause: lock {(relock - back) / PERIOD:.0f} cycles after ref_ok returned, line delay "
          f"{periods:.3f} T, worst error {1e12 * worst:.1f} ps over {PAUSE_JUDGED} cycles, "
          f"loop {'closed' if closed else 'OPENED'} until {1e9 * end:.1f} ns")
    bench.figure("pause_relocked", int(relocked))
    bench.figure("pause_lock_cycles", (relock - back) / PERIOD)
    bench.figure("pause_delay_periods", periods)
    bench.figure("pause_worst_error_ps", 1e12 * worst)


# STANDBY AND WAKE

def standby_run(waves, vdd):
    """Print the standby figures and return the band held at the request."""
    lock_rise = rises(waves, "lock", FLAG)
    lock_fall = falls(waves, "lock", FLAG)
    request = rises(waves, "standby", FLAG)
    release = falls(waves, "standby", FLAG)
    if request.size != 1 or release.size != 1:
        raise MeasureError("standby: the host did not request and end one standby")
    request, release = float(request[0]), float(release[0])
    held_lock = lock_rise[lock_rise < request]
    if not held_lock.size:
        raise MeasureError("standby: requested before any lock")
    checks = {}

    # entry order: pump_en, start, one logic cycle, bias_en
    pump_off = first_after(falls(waves, "pump_en", vdd / 2), request)
    start_off = first_after(falls(waves, "start", vdd / 2), request)
    bias_off = first_after(falls(waves, "bias_en", vdd / 2), request)
    unlock = first_after(lock_fall, held_lock[-1])
    if None in (pump_off, start_off, bias_off, unlock):
        raise MeasureError("standby: pump_en, start, bias_en or lock did not fall after the request")
    checks["entry order"] = (unlock <= pump_off + 1e-9 and pump_off < start_off < bias_off
                             and bias_off - start_off >= LOGIC_CYCLE - 1e-9)
    print(f"standby entry after the request: lock {1e9 * (unlock - request):.1f} ns, pump_en "
          f"{1e9 * (pump_off - request):.1f} ns, start {1e9 * (start_off - request):.1f} ns, "
          f"bias_en {1e9 * (bias_off - request):.1f} ns")

    # retention through standby
    bias_on = first_after(rises(waves, "bias_en", vdd / 2), release)
    pump_on = first_after(rises(waves, "pump_en", vdd / 2), release)
    relock = first_after(lock_rise, release)
    if bias_on is None or pump_on is None:
        raise MeasureError("standby: bias_en or pump_en did not rise after the wake")
    end = relock if relock is not None else float(waves["time"][-1])
    band = int(value_at(waves, "band0", request) > vdd / 2) + 2 * int(value_at(waves, "band1", request) > vdd / 2)
    checks["band kept"] = held(waves, "band0", request, end, vdd) and held(waves, "band1", request, end, vdd)
    step = value_at(waves, "vctrl", pump_on) - value_at(waves, "vctrl", pump_off)
    checks["vctrl kept"] = abs(step) <= HELD_LIMIT
    checks["lock low in standby"] = not np.any((lock_rise > request) & (lock_rise < release))
    checks["parked"] = bias_on - bias_off >= PARKED_CYCLES * LOGIC_CYCLE
    print(f"standby from bias_en low at {1e9 * bias_off:.1f} ns to bias_en high at {1e9 * bias_on:.1f} ns "
          f"(wake written at {1e9 * release:.1f} ns), band {band}, vctrl "
          f"{value_at(waves, 'vctrl', pump_off):.4f} V at pump off and {value_at(waves, 'vctrl', pump_on):.4f} V at pump on")

    # relock
    if relock is None:
        checks["relock"] = False
    else:
        cycles = (relock - release) / PERIOD
        worst, _, _ = after_lock(waves, relock, vdd)
        checks["relock"] = cycles <= LOCK_LIMIT and abs(worst) <= PHASE_LIMIT
    for name, passed in checks.items():
        print(f"standby, {name}: {'met' if passed else 'MISSED'}")

    bench.figure("relocked", int(all(checks.values())))
    bench.figure("band", band)
    bench.figure("vctrl_step_mv", 1e3 * step)
    if relock is not None:
        bench.figure("lock_cycles", cycles)
        bench.figure("worst_error_ps", 1e12 * worst)
    return band
