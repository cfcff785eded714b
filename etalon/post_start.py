"""Wrong PFD pairings of the start bench's cases."""

import re

import numpy as np

from etalon import bench, measure

CYCLES = 3
TAPS = 11
NAME = re.compile(r"start_(\d+)_(\d)_(\d+)\.txt$")
BOTTOM = re.compile(r"start_(\d+)_3_bottom\.txt$")
BOTTOM_PERIODS_PS = ("2500", "1667")


def case_pairings(path, vdd):
    match = NAME.search(path.name)
    if not match:
        raise measure.MeasureError(f"{path.name}: not a start case file")
    period = int(match.group(1)) * 1e-12
    waves = measure.read_wrdata(path)
    t = waves["time"]
    tap0 = bench.edges_after_start(t, waves["v(tap0)"], vdd)
    tap10 = bench.edges_after_start(t, waves["v(tap10)"], vdd)
    delays = measure.line_delay(tap0, tap10)
    if delays.size < CYCLES:
        raise measure.MeasureError(f"{path.name}: only {delays.size} line edges reach tap 10")
    up = bench.edges_after_start(t, waves["v(up)"], vdd)
    dn = bench.edges_after_start(t, waves["v(dn)"], vdd)
    # the first edge crosses a line at rest and can be far slower than the next
    wrong = measure.wrong_pairings(up, dn, delays[:CYCLES] - period, period / 4, CYCLES)
    return delays[0] / period, wrong


# BOTTOM OF THE WINDOW

def trace_pulse(tap_edges, launch):
    """Line delay of the pulse that left tap 0 at launch, or None and the first tap it did not reach.

    The pulse reaches the next tap only if that tap rises before the following
    pulse has reached the tap it left. A stage slower than a whole period reads
    as a lost pulse, since its edge could no longer be told from the next one.
    """
    arrival = launch
    for tap in range(1, TAPS):
        previous = tap_edges[tap - 1]
        following = previous[previous > arrival]
        reached = tap_edges[tap][tap_edges[tap] > arrival]
        if reached.size == 0 or (following.size and reached[0] > following[0]):
            return None, tap
        arrival = reached[0]
    return arrival - launch, None


def pfd_events(t, up_wave, dn_wave, vdd):
    """Skew of DN behind UP in each PFD event, the last one open if the run ends inside it.

    An open event holds its output to the end of the run and reads as an
    infinite skew of its own sign (+inf with UP held, -inf with DN held).
    """
    up = bench.edges_after_start(t, up_wave, vdd)
    dn = bench.edges_after_start(t, dn_wave, vdd)
    skews = list(measure.pfd_skews(up, dn))
    up_held = up_wave[-1] > vdd / 2 and dn_wave[-1] < vdd / 2
    dn_held = dn_wave[-1] > vdd / 2 and up_wave[-1] < vdd / 2
    if up.size == dn.size + 1 and up_held:
        skews.append(np.inf)
    elif dn.size == up.size + 1 and dn_held:
        skews.append(-np.inf)
    elif abs(up.size - dn.size) > 0:
        raise measure.MeasureError(f"{up.size} UP and {dn.size} DN edges do not form PFD events")
    return np.array(skews), bool(skews) and bool(np.isinf(skews[-1]))


def bottom_pairings(path, vdd):
    """Line figures and wrong pairings of a case at the bottom of the window.

    Gives the D/T of the first pulse (None if it died), the tap it did not
    reach, the D/T of the first pulse that reached tap 10, the rising edges
    at tap 0 and tap 10, the judged PFD skews and the count of wrong ones.
    With D above T every event must raise UP before DN. A pulse that dies in
    the line gives tap 10 no edge, so the event waits one more reference edge
    for the next pulse and its skew grows by T, which keeps that sign. An open
    event holds its reading to the end of the run, so it stands for every
    later cycle.
    """
    match = BOTTOM.search(path.name)
    if not match:
        raise measure.MeasureError(f"{path.name}: not a bottom case file")
    period = int(match.group(1)) * 1e-12
    waves = measure.read_wrdata(path)
    t = waves["time"]
    names = [f"v(tap{tap})" for tap in range(TAPS)] + ["v(up)", "v(dn)"]
    missing = [name for name in names if name not in waves]
    if missing:
        raise measure.MeasureError(f"{path.name}: no {', '.join(missing)}")
    tap_edges = [bench.edges_after_start(t, waves[f"v(tap{tap})"], vdd) for tap in range(TAPS)]
    if tap_edges[0].size == 0:
        raise measure.MeasureError(f"{path.name}: no edge at tap 0")

    # first pulse, then the first of the next ones that reaches tap 10
    first, lost_at = trace_pulse(tap_edges, tap_edges[0][0])
    delay = first
    for launch in tap_edges[0][1:CYCLES + 1]:
        if delay is not None:
            break
        delay, _ = trace_pulse(tap_edges, launch)
    if delay is None:
        raise measure.MeasureError(f"{path.name}: none of the first {CYCLES + 1} pulses reaches tap 10")

    skews, open_end = pfd_events(t, waves["v(up)"], waves["v(dn)"], vdd)
    if skews.size < CYCLES and not open_end:
        raise measure.MeasureError(f"{path.name}: only {skews.size} PFD events, need {CYCLES}")
    pfd_edges = [bench.edges_after_start(t, waves[name], vdd) for name in ("v(up)", "v(dn)")]
    first_event = np.concatenate(pfd_edges).min()
    if t[-1] < first_event + CYCLES * period:
        raise measure.MeasureError(f"{path.name}: the run ends before {CYCLES} cycles of the PFD")
    judged = skews[:CYCLES]
    wrong = int(np.sum(np.sign(judged) != np.sign(delay - period)))
    return {
        "ratio": None if first is None else first / period,
        "lost_at": lost_at,
        "reached": delay / period,
        "edges": (tap_edges[0].size, tap_edges[10].size),
        "skews": judged,
        "wrong": wrong,
    }


def bottom_line(path, vdd):
    """The printed line of a bottom case and its wrong pairings."""
    case = bottom_pairings(path, vdd)
    if case["ratio"] is None:
        line = (f"first pulse lost before tap {case['lost_at']}, D/T unmeasured, "
                f"first pulse to reach tap 10 D/T {case['reached']:.3f}")
    else:
        line = f"D/T {case['ratio']:.3f}"
    events = ", ".join(f"{skew * 1e9:+.3f}" if np.isfinite(skew) else ("UP held" if skew > 0 else "DN held")
                       for skew in case["skews"])
    return (f"{path.stem}: {line}, rising edges {case['edges'][0]} at tap 0 and {case['edges'][1]} at tap 10, "
            f"PFD skews (ns) {events}, wrong pairings {case['wrong']}"), case["wrong"]


def report():
    folder = bench.run_folder()
    vdd = bench.supply()
    paths = sorted(folder.glob("start_*.txt"))
    total = 0
    covered = set()
    bottoms = set()
    for path in paths:
        bottom = BOTTOM.search(path.name)
        if bottom:
            line, wrong = bottom_line(path, vdd)
            print(line)
            bottoms.add(bottom.group(1))
            total += wrong
            continue
        ratio, wrong = case_pairings(path, vdd)
        band = NAME.search(path.name).group(2)
        print(f"{path.stem}: D/T {ratio:.3f}, wrong pairings {wrong}")
        covered.add((band, ratio < 1))
        total += wrong
    missing = {(band, early) for band in "03" for early in (True, False)} - covered
    if missing:
        raise measure.MeasureError(f"no case for band and side {sorted(missing)} at either frequency")
    absent = sorted(set(BOTTOM_PERIODS_PS) - bottoms)
    if absent:
        raise measure.MeasureError(f"no bottom case at {', '.join(absent)} ps")
    bench.figure("cases", len(paths))
    bench.figure("wrong_pairings", total)


if __name__ == "__main__":
    bench.main(report)
