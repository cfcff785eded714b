"""Line bench figures: range, band overlap, tap spacing and data replica from the deck's files."""

import math
import os
import sys

import numpy as np

from etalon import bench
from etalon.measure import MeasureError, edges, nearest_offsets, next_after, read_wrdata, tap_error

WINDOW = (0.60, 1.05)
SKIP_CYCLES = 2
MIN_PULSES = 2      # settled replica pulses of each width
STALLED = "stalled"


# SWEEP

def read_sweep(path):
    """Rows of (band, vctrl, delay_ns) from line_sweep.txt.

    The deck writes "stalled" in place of the delay where no edge reached
    tap 10 within the trial; such a point reads as NaN, since it has no delay.
    A delay of zero or below marks a point whose measurement failed; such a
    row is kept, so that a band missing a window end can be told apart.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: expected band, vctrl and delay")
            try:
                band, vctrl = int(float(fields[0])), float(fields[1])
                delay = math.nan if fields[2] == STALLED else float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unparsed number") from None
            if not math.isfinite(vctrl) or (fields[2] != STALLED and not math.isfinite(delay)):
                raise MeasureError(f"{path}:{number}: value is not finite")
            rows.append((band, vctrl, delay))
    if not rows:
        raise MeasureError(f"{path}: no sweep rows")
    return rows


def band_ranges(rows, window=WINDOW):
    """Delay at the fast and slow window ends for each band.

    Returns {band: (low, high, stalled)}. A band whose slow end stalled has
    as its high end the longest delay measured in the window, which bounds
    its range from below. A stalled fast end fails.
    """
    ranges = {}
    for band in sorted({row[0] for row in rows}):
        ends = []
        stalled = False
        for vctrl in (window[1], window[0]):
            found = [delay for b, v, delay in rows if b == band and abs(v - vctrl) < 1e-6]
            if found and math.isnan(found[0]) and vctrl == window[0]:
                stalled = True
                ends.append(max(delay for b, v, delay in rows if b == band and delay > 0
                                and window[0] - 1e-6 <= v <= window[1] + 1e-6))
                continue
            if not found or not found[0] > 0:
                raise MeasureError(f"band {band}: no delay at vctrl = {vctrl} V")
            ends.append(found[0])
        low, high = ends
        if high <= low:
            raise MeasureError(f"band {band}: delay does not fall as vctrl rises")
        ranges[band] = (low, high, stalled)
    return ranges


def delay_extremes(rows, window=WINDOW):
    """Shortest and longest measured delay inside the window, any band."""
    inside = [delay for _, v, delay in rows
              if window[0] - 1e-6 <= v <= window[1] + 1e-6 and delay > 0]
    if not inside:
        raise MeasureError("no valid delay inside the window")
    return min(inside), max(inside)


def band_overlap_pct(ranges):
    """Least overlap of adjacent bands as a share of the narrower band's range.

    Ranges are (low, high) or (low, high, stalled). Negative when two adjacent
    bands leave a gap. A stalled band's width is unknown, so the narrower
    range is the other band's and the share is a lower bound. Two adjacent
    stalled bands leave no bound, which fails.
    """
    bands = sorted(ranges)
    if len(bands) < 2:
        raise MeasureError("need two or more bands")
    worst = None
    for fast, slow in zip(bands, bands[1:]):
        pair = [(tuple(ranges[band]) + (False,))[:3] for band in (fast, slow)]
        if pair[0][2] and pair[1][2]:
            raise MeasureError(f"bands {fast} and {slow} both stall at the slow end")
        shared = min(high for _, high, _ in pair) - max(low for low, _, _ in pair)
        narrower = min(high - low for low, high, stalled in pair if not stalled)
        share = 100.0 * shared / narrower
        worst = share if worst is None else min(worst, share)
    return worst


# TAP SPACING

def chain_taps(tap_edges):
    """Follows each tap-0 edge down the line, tap by tap.

    Every edge of tap k is paired with the first edge of tap k+1 after it, so
    an edge lost or added at start-up on some taps cannot shift the pairing.
    Returns one array per tap, all of the same length.
    """
    if len(tap_edges) < 2:
        raise MeasureError("need two or more taps")
    chained = [np.asarray(tap_edges[0], dtype=float)]
    for times in tap_edges[1:]:
        start, end = next_after(chained[-1], times)
        # where an edge was lost, two edges find the same successor: keep the later
        last = np.append(end[1:] != end[:-1], True)
        start, end = start[last], end[last]
        keep = np.isin(chained[-1], start)
        chained = [earlier[keep] for earlier in chained]
        chained.append(end)
    if chained[0].size == 0:
        raise MeasureError("no edge passes every tap")
    return chained


def tap_error_from_file(path, vdd, skip=SKIP_CYCLES):
    """Signed worst tap error in seconds from a wrdata file of tap0..tap10."""
    data = read_wrdata(path)
    time = data["time"]
    tap_edges = []
    for k in range(11):
        name = f"v(tap{k})"
        if name not in data:
            raise MeasureError(f"{path}: no vector {name}")
        tap_edges.append(edges(time, data[name], vdd, "rise"))
    return tap_error(chain_taps(tap_edges), first=skip)


def replica_offset_from_file(path, vdd, skip=SKIP_CYCLES):
    """Median offset of the data replica's rising edges from tap 0's, in seconds."""
    data = read_wrdata(path)
    time = data["time"]
    for name in ("v(tap0)", "v(data_out)"):
        if name not in data:
            raise MeasureError(f"{path}: no vector {name}")
    tap0 = edges(time, data["v(tap0)"], vdd, "rise")
    replica = edges(time, data["v(data_out)"], vdd, "rise")
    if replica.size <= skip:
        raise MeasureError(f"{path}: only {replica.size} replica edges")
    return float(np.median(nearest_offsets(tap0, replica[skip:])))


def replica_widths_from_file(path, vdd, skip=SKIP_CYCLES):
    """Median width error of the replica's short and long pulses, in seconds.

    A pulse's error is its high time at data_out less its high time at
    data_in, both at half supply. A pulse is short when data_in is high for
    less than half the time to its next rise, so the last input pulse, which
    has no next rise, is not judged. The first skip pulses are left out, and
    so are pulses whose output edges would fall after the end of the run.
    """
    data = read_wrdata(path)
    time = data["time"]
    for name in ("v(data_in)", "v(data_out)"):
        if name not in data:
            raise MeasureError(f"{path}: no vector {name}")
    in_rise = edges(time, data["v(data_in)"], vdd, "rise")
    in_fall = edges(time, data["v(data_in)"], vdd, "fall")
    out_rise = edges(time, data["v(data_out)"], vdd, "rise")
    out_fall = edges(time, data["v(data_out)"], vdd, "fall")

    def first_after(times, moment):
        later = times[times > moment]
        return later[0] if later.size else math.inf

    errors = {"short": [], "long": []}
    for number, (start, following) in enumerate(zip(in_rise, in_rise[1:])):
        end = first_after(in_fall, start)
        if end >= following:
            raise MeasureError(f"{path}: data_in does not fall between {start:.4g} s and {following:.4g} s")
        if number < skip:
            continue
        out_start = first_after(out_rise, start)
        out_end = first_after(out_fall, end)
        if math.isinf(out_start) or math.isinf(out_end):
            if time[-1] - end < following - start:
                break
            raise MeasureError(f"{path}: no replica edge after the pulse at {start:.4g} s")

        # an output edge past the next input edge of its kind belongs to a later pulse
        if out_start >= following or out_end >= first_after(in_fall, end):
            raise MeasureError(f"{path}: the replica lost the pulse at {start:.4g} s")
        kind = "short" if end - start < (following - start) / 2 else "long"
        errors[kind].append((out_end - out_start) - (end - start))
    for kind, found in errors.items():
        if len(found) < MIN_PULSES:
            raise MeasureError(f"{path}: {len(found)} settled {kind} pulses, fewer than {MIN_PULSES}")
    return float(np.median(errors["short"])), float(np.median(errors["long"]))


def read_mode(path):
    """Run mode written by the deck: mismatch flag and supply."""
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2:
                values[fields[0]] = float(fields[1])
    for key in ("mismatch", "vdd"):
        if key not in values:
            raise MeasureError(f"{path}: no {key}")
    return values


def main(folder):
    mode = read_mode(os.path.join(folder, "line_mode.txt"))
    error_ps = 1e12 * tap_error_from_file(os.path.join(folder, "line_taps.txt"), mode["vdd"])
    print(f"tap_error_ps = {error_ps:.3f}")
    offset_ps = 1e12 * replica_offset_from_file(os.path.join(folder, "line_replica.txt"), mode["vdd"])
    print(f"replica_offset_ps = {offset_ps:.3f}")
    widths = replica_widths_from_file(os.path.join(folder, "line_replica.txt"), mode["vdd"])
    short_ps, long_ps = (1e12 * width for width in widths)
    print(f"replica_width_35_ps = {short_ps:.3f}")
    print(f"replica_width_65_ps = {long_ps:.3f}")
    print(f"replica_width_ps = {max(short_ps, long_ps, key=abs):.3f}")
    if mode["mismatch"]:
        return
    print(f"tap_error_sys_ps = {error_ps:.3f}")
    rows = read_sweep(os.path.join(folder, "line_sweep.txt"))
    for band, vctrl, delay in rows:
        if math.isnan(delay):
            print(f"band {band} at {vctrl:.2f} V: stalled, no edge reached tap 10 within the trial")
    shortest, longest = delay_extremes(rows)
    print(f"delay_min_ns = {shortest:.4f}")
    print(f"delay_max_ns = {longest:.4f}")
    print(f"band_overlap_pct = {band_overlap_pct(band_ranges(rows)):.2f}")


def report():
    main(str(bench.run_folder()))


if __name__ == "__main__":
    try:
        report()
    except (MeasureError, OSError) as error:
        print(f"post_line: {error}", file=sys.stderr)
        sys.exit(1)
