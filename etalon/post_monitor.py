"""Window edges of the phase monitor, read from the monitor bench's error sweep at each reference rate."""

import sys

import numpy as np

from etalon import bench, measure
from etalon.measure import MeasureError

RATES = (400, 500, 600)     # MHz, one sweep at each rate's lock point
NOMINAL = 500               # the rate whose figures carry no rate in their names
LOCK = 120e-12      # events this close to lock must read the lock pattern
SIGN = 20e-12       # early is judged only this far from lock
FAR = 250e-12       # each side needs an event at least this far out
BLUR = 3e-12        # inside and outside may interleave this close to an edge
BRACKET = 12e-12    # an edge's last inside and first outside event lie no farther apart
ZERO = 20e-12       # events this close to zero error must read inwin
ZERO_EVENTS = 5     # each sweep holds at least this many of them
AT_ZERO = 5e-12     # and one at least this close
NAMES = ("v(tap0)", "v(tap10)", "v(inwin)", "v(early)", "v(harmonic)")


class NoFigure(MeasureError):
    """A sweep that was read, whose monitor outputs give no such figure."""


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
    the nearest event beyond it that reads outside, which must lie within
    BRACKET of each other. A side where no event reads inside has no edge. An
    event that reads outside well within the window is a hole, and the window
    then has no edges.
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
        if inside.size == 0:
            raise NoFigure(f"inwin reads low at every event on the {side} side")
        outer = inside.max()
        beyond = magnitude[on_side & ~inwin & (magnitude > outer)]
        if beyond.size == 0:
            raise NoFigure(f"inwin is high at every event on the {side} side")
        holes = magnitude[on_side & ~inwin & (magnitude < outer - BLUR)]
        if holes.size:
            raise NoFigure(f"inwin is low at {holes.min() * 1e12:.1f} ps on the {side} side, "
                           f"inside an edge at {outer * 1e12:.1f} ps")
        if beyond.min() - outer > BRACKET:
            raise NoFigure(f"the {side} edge lies between {outer * 1e12:.1f} and {beyond.min() * 1e12:.1f} ps, "
                           f"with no event between them")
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
        raise NoFigure(f"early reads {'high' if early.all() else 'low'} at every event, so it never flips")
    highest_early = error[early].max()
    lowest_late = error[~early].min()
    if error[early].min() > error[~early].max():
        raise NoFigure("early reads high only where the line is later than where it reads low")
    if highest_early - lowest_late > BLUR:
        raise NoFigure(f"early and late interleave from {lowest_late * 1e12:.1f} to "
                       f"{highest_early * 1e12:.1f} ps")
    return (highest_early + lowest_late) / 2.0


def pattern_errors(error, early, harmonic):
    """Events near lock with the wrong harmonic pattern, and events with early of the wrong sign."""
    error = np.asarray(error, dtype=float)
    wrong_harmonic = np.count_nonzero((np.abs(error) < LOCK) & np.asarray(harmonic, dtype=bool))
    judged = np.abs(error) >= SIGN
    wrong_early = np.count_nonzero(judged & (np.asarray(early, dtype=bool) != (error < 0)))
    return int(wrong_harmonic), int(wrong_early)


def zero_misses(error, inwin):
    """Events within ZERO of zero error, and how many of them do not read inwin.

    The sweep must hold ZERO_EVENTS such events, one of them within AT_ZERO,
    or the count judges nothing.
    """
    error = np.asarray(error, dtype=float)
    inwin = np.asarray(inwin, dtype=bool)
    if error.shape != inwin.shape or error.size == 0:
        raise MeasureError("error and inwin must be equal, non-empty arrays")
    near = np.abs(error) <= ZERO
    if np.count_nonzero(near) < ZERO_EVENTS or not np.any(np.abs(error) <= AT_ZERO):
        closest = np.abs(error).min() * 1e12
        raise MeasureError(f"the sweep has {np.count_nonzero(near)} events within {ZERO * 1e12:.0f} ps of zero "
                           f"error and its closest at {closest:.1f} ps, against {ZERO_EVENTS} and "
                           f"{AT_ZERO * 1e12:.0f} ps")
    return int(np.count_nonzero(near)), int(np.count_nonzero(near & ~inwin))


def name(figure, rate, unit=""):
    """A figure's name at a rate: window_late_ps at 500 MHz, window_late_600_ps at 600 MHz."""
    tag = "" if rate == NOMINAL else f"_{rate}"
    return f"{figure}{tag}{unit}"


def rate_figures(rate, error, inwin, early, harmonic):
    """Print the figures of one rate's sweep; a figure that the outputs cannot give is left out, with the reason."""
    bench.figure(name("sweep_events", rate), error.size)
    wrong_harmonic, wrong_early = pattern_errors(error, early, harmonic)
    bench.figure(name("harmonic_errors", rate), wrong_harmonic)
    bench.figure(name("early_errors", rate), wrong_early)
    try:
        early_edge, late_edge = window_edges(error, inwin)
    except NoFigure as problem:
        print(f"monitor at {rate} MHz: no window edges, since {problem}", file=sys.stderr)
    else:
        bench.figure(name("window_early", rate, "_ps"), early_edge * 1e12)
        bench.figure(name("window_late", rate, "_ps"), late_edge * 1e12)
        bench.figure(name("window_center", rate, "_ps"), (late_edge - early_edge) * 0.5e12)
    try:
        bench.figure(name("early_flip", rate, "_ps"), early_flip(error, early) * 1e12)
    except NoFigure as problem:
        print(f"monitor at {rate} MHz: no early flip, since {problem}", file=sys.stderr)


def report():
    folder = bench.run_folder()
    vdd = bench.supply()
    sweeps = {rate: events(measure.read_wrdata(folder / f"sweep_{rate}.txt"), vdd) for rate in RATES}

    # ZERO-ERROR EVENTS
    # A sweep without its events about zero error fails the bench, after the
    # other figures, and the total is not given.
    misses = 0
    short = []
    for rate, (error, inwin, _, _) in sweeps.items():
        try:
            near, missed = zero_misses(error, inwin)
        except MeasureError as problem:
            short.append(f"at {rate} MHz {problem}")
            continue
        bench.figure(f"zero_events_{rate}", near)
        bench.figure(f"zero_misses_{rate}", missed)
        misses += missed
    if not short:
        bench.figure("zero_misses", misses)

    # WINDOW, FLIP AND PATTERNS AT EACH RATE
    for rate, sweep in sweeps.items():
        rate_figures(rate, *sweep)
    if short:
        raise MeasureError("; ".join(short))


if __name__ == "__main__":
    bench.main(report)
