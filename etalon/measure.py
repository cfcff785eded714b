"""Edge times, delays, tap spacing and phase error from ngspice waveforms."""

import numpy as np


class MeasureError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


# WAVEFORM FILES

def read_wrdata(path):
    """Read a file written by wrdata with wr_vecnames and wr_singlescale.

    Returns a dict of numpy arrays keyed by the names in the header line, the
    first being the scale ('time').
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    return {name: data[:, column] for column, name in enumerate(header)}


# EDGES

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = v >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(t, v, vdd, edge="rise"):
    """Edge times at half the supply."""
    return crossings(t, v, vdd / 2.0, edge)


def paired_by_count(first, second):
    """Pairs the k-th edge of one signal with the k-th edge of the other."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    count = min(first.size, second.size)
    return first[:count], second[:count]


def next_after(first, second):
    """Pairs each edge of first with the first edge of second after it."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    index = np.searchsorted(second, first, side="right")
    keep = index < second.size
    return first[keep], second[index[keep]]


def nearest_offsets(reference, other):
    """Each edge of other less the reference edge nearest to it."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.size == 0 or other.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(reference, other), 1, max(reference.size - 1, 1))
    before = reference[index - 1]
    after = reference[np.minimum(index, reference.size - 1)]
    nearest = np.where(np.abs(other - before) <= np.abs(other - after), before, after)
    return other - nearest


# LINE FIGURES

def line_delay(tap0, tap10):
    """Tap-0 to tap-10 delay of each edge, edges paired by count."""
    start, end = paired_by_count(tap0, tap10)
    if start.size == 0:
        raise MeasureError("no edge reached both tap 0 and tap 10")
    return end - start


def tap_error(tap_edges, first=0):
    """Signed worst error of taps 1 to 9 against k/10 of the tap-10 delay.

    tap_edges holds the rising-edge times of taps 0 to 10; edges are paired by
    count and cycles before index first are left out.
    """
    if len(tap_edges) != 11:
        raise MeasureError(f"need edges of 11 taps, got {len(tap_edges)}")
    arrays = [np.asarray(times, dtype=float) for times in tap_edges]
    count = min(times.size for times in arrays)
    if count <= first:
        raise MeasureError("no common cycle on all taps")
    table = np.array([times[first:count] for times in arrays])
    span = table[10] - table[0]
    if np.any(span <= 0):
        raise MeasureError("tap 10 does not follow tap 0")
    steps = np.arange(1, 10)[:, None] / 10.0
    error = (table[1:10] - table[0]) - steps * span
    worst = np.unravel_index(np.argmax(np.abs(error)), error.shape)
    return float(error[worst])


# LOOP FIGURES

def cycle_phase_error(tap0, tap10):
    """Tap 10 against the next tap-0 edge, cycle by cycle.

    The swallow start pairs line edge k with reference edge k+1, so the k-th
    edge at tap 10 is held against the (k+1)-th edge at tap 0. Positive means
    tap 10 is late (the line is slow). Returns (time of the tap-10 edge, error).
    """
    tap0 = np.asarray(tap0, dtype=float)
    tap10 = np.asarray(tap10, dtype=float)
    count = min(tap10.size, tap0.size - 1)
    if count < 1:
        raise MeasureError("too few edges to pair tap 10 with the next tap 0")
    return tap10[:count], tap10[:count] - tap0[1:count + 1]


def phase_error(tap0, tap10, settle_after):
    """Mean phase error of the cycles whose tap-10 edge comes after settle_after."""
    times, error = cycle_phase_error(tap0, tap10)
    settled = error[times > settle_after]
    if settled.size == 0:
        raise MeasureError("no cycle after the settling time")
    return float(np.mean(settled))


def locked(tap0, tap10, hold_cycles, window, spread):
    """Lock reached and held: over the last hold_cycles cycles every error lies
    within +-window and the errors span no more than spread."""
    _, error = cycle_phase_error(tap0, tap10)
    if error.size < hold_cycles:
        return False
    last = error[-hold_cycles:]
    return bool(np.all(np.abs(last) <= window) and np.ptp(last) <= spread)


# START PAIRING

def pfd_skews(up, dn):
    """Skew of DN behind UP in each PFD event (DN rise minus UP rise).

    In a three-state PFD both outputs rise once between resets, so the k-th
    rising edges of UP and DN belong to the same event.
    """
    up, dn = paired_by_count(up, dn)
    return dn - up


def wrong_pairings(up, dn, expected_skew, tolerance, cycles):
    """PFD events among the first cycles whose skew misses the expected one.

    With line edge k paired with reference edge k+1, DN rises D - T after UP.
    A pairing with edge k gives D, and one with edge k+2 gives D - 2T.
    """
    skews = pfd_skews(up, dn)
    if skews.size < cycles:
        raise MeasureError(f"only {skews.size} PFD events, need {cycles}")
    return int(np.sum(np.abs(skews[:cycles] - expected_skew) > tolerance))
