"""Tap-10 displacement of the ripple bench, over whole ripple periods."""

import numpy as np

from etalon import bench, measure
from etalon.measure import MeasureError

PERIODS = 2             # whole ripple periods judged at the end of the run
SETTLE_CYCLES = 15      # least reference cycles from the pump release to the window
RIPPLE_PEAK = 10e-3     # applied ripple, V peak
RIPPLE_TOLERANCE = 0.1  # share of the peak by which the measured ripple may differ


def ripple_periods(t, supply, level, count):
    """Start and end of the last count whole periods of the supply ripple.

    Periods run between upward crossings of the supply's mean level.
    """
    starts = measure.crossings(t, supply, level, "rise")
    if starts.size < count + 1:
        raise MeasureError(f"only {max(starts.size - 1, 0)} whole ripple periods, need {count}")
    return starts[-count - 1], starts[-1]


def displacement(reference, tap):
    """Each tap edge less the last reference edge before it."""
    reference = np.asarray(reference, dtype=float)
    tap = np.asarray(tap, dtype=float)
    index = np.searchsorted(reference, tap, side="right") - 1
    if tap.size == 0:
        raise MeasureError("no tap edge to compare")
    if np.any(index < 0):
        raise MeasureError("a tap edge comes before the first reference edge")
    return tap - reference[index]


def window_figures(t, waves, vdd):
    """Figures of one record: peak-to-peak, static offset, drift and ripple."""
    reference = measure.edges(t, waves["v(refsrc)"], vdd)
    if reference.size < 3:
        raise MeasureError("fewer than three reference edges")
    period = float(np.median(np.diff(reference)))
    release = measure.edges(t, waves["v(pump_en)"], vdd)
    if release.size != 1:
        raise MeasureError(f"pump_en rises {release.size} times, expected once")
    start, end = ripple_periods(t, waves["v(vdd_ip)"], vdd, PERIODS)
    if start < release[0] + SETTLE_CYCLES * period:
        raise MeasureError(f"the window starts {(start - release[0]) / period:.1f} cycles "
                           f"after the release, need {SETTLE_CYCLES}")

    kept = (t >= start) & (t <= end)
    supply = waves["v(vdd_ip)"][kept]
    peak = (np.max(supply) - np.min(supply)) / 2
    if abs(peak - RIPPLE_PEAK) > RIPPLE_TOLERANCE * RIPPLE_PEAK:
        raise MeasureError(f"supply ripple is {peak * 1e3:.2f} mV peak, not {RIPPLE_PEAK * 1e3:g} mV")

    tap = measure.edges(t, waves["v(tap10)"], vdd)
    tap = tap[(tap >= start) & (tap < end)]
    expected = round((end - start) / period)
    if tap.size != expected:
        raise MeasureError(f"{tap.size} tap-10 edges in the window, expected {expected}")
    offset = displacement(reference, tap)
    if np.ptp(offset) > period / 2:
        raise MeasureError("tap 10 changes the reference edge that it follows")

    # lock: tap 10 against the next tap-0 edge
    times, error = measure.cycle_phase_error(bench.edges_after_start(t, waves["v(tap0)"], vdd),
                                             bench.edges_after_start(t, waves["v(tap10)"], vdd))
    error = error[(times >= start) & (times < end)]
    if error.size != tap.size or np.any(np.abs(error) > period / 4):
        raise MeasureError("the loop is not locked in the window: tap 10 strays from the next tap-0 edge "
                           "by more than T/4")

    # The static offset (insertion delay and static phase error) is the mean over
    # the window. It does not enter the peak-to-peak figure and is printed apart.
    per_period = offset.size // PERIODS
    drift = np.mean(offset[-per_period:]) - np.mean(offset[:per_period])
    return {
        "tap10_pp_ps": np.ptp(offset) * 1e12,
        "tap10_offset_ps": np.mean(offset) * 1e12,
        "tap10_drift_ps": drift * 1e12,
        "phase_error_ps": np.mean(error) * 1e12,
        "ripple_mv": peak * 1e3,
    }


def report():
    folder = bench.run_folder()
    vdd = bench.supply()
    waves = measure.read_wrdata(folder / "ripple.txt")
    for name in ("v(refsrc)", "v(tap0)", "v(tap10)", "v(pump_en)", "v(vdd_ip)"):
        if name not in waves:
            raise MeasureError(f"ripple.txt has no column {name}")
    for name, value in window_figures(waves["time"], waves, vdd).items():
        bench.figure(name, value)


if __name__ == "__main__":
    bench.main(report)
