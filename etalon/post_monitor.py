"""Window edges of the phase monitor, read from the monitor bench's error sweep."""

import numpy as np

from etalon import bench, measure
from etalon.measure import MeasureError

LOCK = 120e-12      # events this close to lock must read the lock pattern
SIGN = 20e-12       # early is judged only this far from lock
FAR = 250e-12       # each side needs an event at least this far out
BLUR = 3e-12        # inside and outside may interleave this close to an edge
NAMES = ("v(tap0)", "v(tap10)", "v(inwin)", "v(early)", "v(harmonic)")


def level(value, vdd, name, time):
    """A logic level, or an error if the node sits between the rails."""
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise MeasureError(f"{name} at {value:.3f} V at {time * 1e9:.3f} ns is not a logic level")


def events(waves, vdd):
    """Error of each PFD event and the monitor's outputs before the next one.

    The line edge that leaves tap 10 as the k-th edge is compared with the
    (k+1)-th reference edge, so its error is tap10[k] - tap0[k+1] (positive:
    the line is late). The outputs are read at the first tap edge of the next
    event, before the PFD can act on it. Returns arrays of the error and of
    inwin, early and harmonic as booleans.
    """
    missing = [name for name in NAMES if name not in waves]
    if missing:
        raise MeasureError(f"sweep lacks {', '.join(missing)}")
    t = waves["time"]
    tap0 = bench.edges_after_start(t, waves["v(tap0)"], vdd)
    tap10 = bench.edges_after_start(t, waves["v(tap10)"], vdd)
    count = min(tap10.size - 1, tap0.size - 2)
    if count < 1:
        raise MeasureError("too few line edges for one PFD event")
    error = tap10[:count] - tap0[1:count + 1]
    read_at = np.minimum(tap0[2:count + 2], tap10[1:count + 1])
    index = np.searchsorted(t, read_at)
    outputs = []
    for name in NAMES[2:]:
        values = waves[name][index]
        outputs.append(np.array([level(value, vdd, name, time) for value, time in zip(values, read_at)]))
    return (error, *outputs)


def window_edges(error, inwin):
    """Early and late edges of the window, as magnitudes in seconds.

    Each edge lies halfway between the outermost event that reads inside and
    the nearest event beyond it that reads outside, so an inwin that is high
    far out widens the window. An event that reads outside well within the
    window is a hole, and the window then has no edges.
    """
    error = np.asarray(error, dtype=float)
    inwin = np.asarray(inwin, dtype=bool)
    if error.shape != inwin.shape or error.size == 0:
        raise MeasureError("error and inwin must be equal, non-empty arrays")
    edges = []
    for sign, side in ((-1.0, "early"), (1.0, "late")):
        magnitude = sign * error
        on_side = magnitude > 0
        if not np.any(on_side & (magnitude >= FAR)):
            raise MeasureError(f"no event {FAR * 1e12:.0f} ps or more out on the {side} side")
        inside = magnitude[on_side & inwin]
        outer = inside.max() if inside.size else 0.0
        beyond = magnitude[on_side & ~inwin & (magnitude > outer)]
        if beyond.size == 0:
            raise MeasureError(f"inwin is high at every event on the {side} side")
        holes = magnitude[on_side & ~inwin & (magnitude < outer - BLUR)]
        if holes.size:
            raise MeasureError(f"inwin is low at {holes.min() * 1e12:.1f} ps on the {side} side, "
                               f"inside an edge at {outer * 1e12:.1f} ps")
        edges.append((outer + beyond.min()) / 2.0)
    return tuple(edges)


def early_flip(error, early):
    """Phase error at which early changes sign, in seconds.

    early must read high below the flip (line fast) and low above it. The
    flip lies halfway between the highest event that reads early and the
    lowest that reads late. Events within BLUR of each other may read either
    way, since the latch keeps its last state for errors too small to set it,
    so early and late may interleave that far and no farther.
    """
    error = np.asarray(error, dtype=float)
    early = np.asarray(early, dtype=bool)
    if error.shape != early.shape or error.size == 0:
        raise MeasureError("error and early must be equal, non-empty arrays")
    if early.all() or not early.any():
        raise MeasureError(f"early reads {'high' if early.all() else 'low'} at every event, so it never flips")
    highest_early = error[early].max()
    lowest_late = error[~early].min()
    if error[early].min() > error[~early].max():
        raise MeasureError("early reads high only where the line is later than where it reads low")
    if highest_early - lowest_late > BLUR:
        raise MeasureError(f"early and late interleave from {lowest_late * 1e12:.1f} to "
                           f"{highest_early * 1e12:.1f} ps")
    return (highest_early + lowest_late) / 2.0


def pattern_errors(error, early, harmonic):
    """Events near lock with the wrong harmonic pattern, and events with early of the wrong sign."""
    error = np.asarray(error, dtype=float)
    wrong_harmonic = np.count_nonzero((np.abs(error) < LOCK) & np.asarray(harmonic, dtype=bool))
    judged = np.abs(error) >= SIGN
    wrong_early = np.count_nonzero(judged & (np.asarray(early, dtype=bool) != (error < 0)))
    return int(wrong_harmonic), int(wrong_early)


def report():
    folder = bench.run_folder()
    vdd = bench.supply()
    waves = measure.read_wrdata(folder / "sweep.txt")
    error, inwin, early, harmonic = events(waves, vdd)
    early_edge, late_edge = window_edges(error, inwin)
    wrong_harmonic, wrong_early = pattern_errors(error, early, harmonic)
    bench.figure("window_early_ps", early_edge * 1e12)
    bench.figure("window_late_ps", late_edge * 1e12)
    bench.figure("window_center_ps", (late_edge - early_edge) * 0.5e12)
    bench.figure("sweep_events", error.size)
    bench.figure("harmonic_errors", wrong_harmonic)
    bench.figure("early_errors", wrong_early)
    bench.figure("early_flip_ps", early_flip(error, early) * 1e12)


if __name__ == "__main__":
    bench.main(report)
