"""Block measurements at the corner, the loop model's figures and the step comparison."""

import dataclasses
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from etalon import bench, loopmodel
from etalon.measure import MeasureError
from etalon.post_line import band_overlap_pct

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
POINTS = (1.05, 0.87, 0.78, 0.69, 0.60)    # vctrl of the tables over the window, fast end first
OFFSET_POINTS = (0.87, 0.78, 0.69)          # vctrl of the offset table, where the loop locks
# The bands share one deck: the bench runs on one core, and every deck loads the circuit again.
LINE_RUNS = {"line": ((0, 1, 2, 3), True)}   # bands, bias poles
SEARCH_POINTS = (0.87, 0.78)                # step bench: the bands beside the lock band, about vmid
PRESET_BAND = 0.01          # preset settles within 10 mV of its final value
PRESET_TIME = 8 * 8 / 600e6                 # sequencer's 8 logic cycles at the fastest reference
FREQUENCIES = (400e6, 450e6, 500e6, 550e6, 600e6)
COLD_START_FREQUENCIES = (400e6, 500e6, 600e6)
NOMINAL = 500e6
WAKE_TEMP = 105.0
JITTER_CORNERS = ("ss",)      # the corners of the random jitter rows, about 4 CPU-minutes each
WINDOW_RATES = (400e6, 500e6, 600e6)       # the monitor deck runs at the lock point of each
WINDOW_STEP = 4e-12         # the monitor deck brackets each window edge this closely
WINDOW_INSIDE = 3e-12       # an outside event this far within an edge voids it
# A failed meas leaves its sentinel for the bench to judge; any other error line ends the run.
FATAL = re.compile(r"^\s*error\b(?!: measure\b)|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|unknown subckt|unable to open|could not find|no such command|"
                   r"undefined parameter|fatal", re.IGNORECASE | re.MULTILINE)


class BenchError(MeasureError):
    """A block run or result that cannot give the parameters asked for."""


# DECKS

def compose(name, folder, fields):
    """Write benches/model/NAME into folder with the corner's files and fields filled in."""
    text = (DECKS / name).read_text()
    for key, value in fields.items():
        text = text.replace("$" + key, str(value))
    left = re.findall(r"\$(SIGNOFF_\w+|ROOT|BANDS|POINTS|POLES|OFFSET_POINTS|VCTRL|BAND0|BAND1|PERIOD|TSTEP)\b",
                      text)
    if left:
        raise BenchError(f"{name}: no value for {', '.join(sorted(set(left)))}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / name
    deck.write_text(text)
    return deck


def run_decks(decks, parallel=1):
    try:
        bench.run_ngspice(decks, parallel, FATAL)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# RESULT FILES

def read_rows(path, columns):
    """Rows of floats from a file the decks write, columns each."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed number") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: no rows")
    return rows


def line_tables(rows, points=POINTS, bands=(0, 1, 2, 3)):
    """{band: (vctrl, delay)} from rows of (band, vctrl, delay), rising vctrl.

    points lists the vctrl that every band must have, or maps each band to its own.

    A delay of -2 marks a point that the deck skipped below a band already
    slower than twice the longest period, and -1 a point where no edge reached
    tap 10 (a stalled line, read as too slow). Such points are dropped where
    they lie at the slow end of a band; every band keeps two points or more,
    and its delay must fall as vctrl rises.
    """
    tables = {}
    for band in bands:
        found = {round(v, 6): delay for b, v, delay in rows if int(b) == band}
        wanted = points[band] if isinstance(points, dict) else points
        missing = [v for v in wanted if round(v, 6) not in found]
        if missing:
            raise BenchError(f"band {band}: no row at vctrl {missing}")
        vctrl = sorted(wanted)
        delay = [found[round(v, 6)] for v in vctrl]
        for value in delay:
            if value <= 0 and value not in (-1, -2):
                raise BenchError(f"band {band}: delay {value} is neither a time nor a mark")
        valid = [k for k, value in enumerate(delay) if value > 0]
        if len(valid) < 2:
            raise BenchError(f"band {band}: fewer than two points reached tap 10")
        if valid != list(range(valid[0], len(delay))):
            raise BenchError(f"band {band}: a point above the slow end has no delay ({delay})")
        vctrl, delay = vctrl[valid[0]:], delay[valid[0]:]
        if np.any(np.diff(delay) >= 0):
            raise BenchError(f"band {band}: delay does not fall as vctrl rises ({delay})")
        tables[band] = (vctrl, delay)
    return tables


def bias_poles(rows):
    """(vctrl, dominant pole in Hz) from rows of (vctrl, pbias pole, nbias pole)."""
    rows = sorted(rows)
    poles = []
    for vctrl, pbias, nbias in rows:
        if pbias <= 0 or nbias <= 0:
            raise BenchError(f"no -3 dB point of the bias at vctrl {vctrl}")
        poles.append(min(pbias, nbias))
    return [row[0] for row in rows], poles


def pump_tables(rows):
    rows = sorted(rows)
    for vctrl, up, dn in rows:
        if up <= 0 or dn <= 0:
            raise BenchError(f"pump current of the wrong sign at vctrl {vctrl}: up {up}, dn {dn}")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def pfd_offset(rows):
    """vctrl points and the lag of FB behind REF at which the net charge per
    cycle crosses zero at each, from rows of (vctrl, lag, charge, valid).

    The charge must rise with the lag at every vctrl, and the crossing is
    interpolated between the two lags that bracket it. A vctrl whose charge
    keeps one sign over the lags has no offset, and fails.
    """
    groups = {}
    for vctrl, lag, charge, valid in rows:
        if valid != 1:
            raise BenchError(f"offset at vctrl {vctrl}: an edge or the charge was not measured")
        groups.setdefault(round(vctrl, 6), []).append((lag, charge))
    points, offsets = [], []
    for vctrl in sorted(groups):
        curve = sorted(groups[vctrl])
        if len(curve) < 2:
            raise BenchError(f"offset at vctrl {vctrl}: need two or more lags")
        lags = np.array([lag for lag, _ in curve])
        charges = np.array([charge for _, charge in curve])
        if np.any(np.diff(lags) <= 0) or np.any(np.diff(charges) <= 0):
            raise BenchError(f"offset at vctrl {vctrl}: charge does not rise with the lag")
        if not charges[0] <= 0 <= charges[-1]:
            raise BenchError(f"offset at vctrl {vctrl}: charge keeps one sign from "
                             f"{lags[0] * 1e12:.0f} to {lags[-1] * 1e12:.0f} ps")
        high = max(int(np.argmax(charges >= 0)), 1)
        low = high - 1
        offsets.append(float(lags[low] - charges[low] * (lags[high] - lags[low])
                             / (charges[high] - charges[low])))
        points.append(float(vctrl))
    return points, offsets


def pfd_timing(rows):
    """Clock to output and reset delay of the PFD, the worse of both input orders."""
    if len(rows) < 2:
        raise BenchError("need PFD timing with each input first")
    for first, second, reset in rows:
        if min(first, second, reset) <= 0:
            raise BenchError("a PFD edge was not seen")
    clock_to_out = max(max(row[0], row[1]) for row in rows)
    reset_delay = max(row[2] for row in rows)
    return clock_to_out, reset_delay


def preset_settling(rows, band=PRESET_BAND):
    """Slowest settling time, its time constant and the preset level, from rows of (start, settle, final).

    Each row is a start from one rail. The time constant is the one of an
    exponential that comes within band of the final value in the settling time
    from that start, and the slower start sets both figures. Both rails must
    have settled, to one level.
    """
    if len(rows) < 2:
        raise BenchError("need the preset from both rails")
    finals = [final for _, _, final in rows]
    if max(finals) - min(finals) > band:
        raise BenchError(f"the preset ends at {min(finals):.4f} to {max(finals):.4f} V from the two rails")
    level = float(np.mean(finals))
    if not any(start < level for start, _, _ in rows) or not any(start > level for start, _, _ in rows):
        raise BenchError("need one start below and one above the preset level")
    settle, tau = 0.0, 0.0
    for start, time, final in rows:
        if time <= 0:
            raise BenchError(f"the preset from {start:.3f} V never came within {band * 1e3:.0f} mV of {final:.4f} V")
        span = abs(start - final)
        if span <= band * math.e:
            raise BenchError(f"a start at {start:.3f} V is too near the preset level {final:.4f} V")
        settle = max(settle, time)
        tau = max(tau, time / math.log(span / band))
    return settle, tau, level


def window_brackets(events):
    """(outer, beyond, marks) on the early side (FB before REF) and on the late side, from
    monitor events (plan, lag, inside, good).

    outer is the largest lag magnitude that reads inside, 0 with none, beyond
    the smallest past it that reads outside, None with none, and marks the
    magnitudes that read 0.5, an arbiter still resolving at the read, which
    only happens at an edge. A void event, an outside event more than 3 ps
    within outer, or a mark more than 3 ps off the bracket fails.
    """
    if any(good != 1 for _, _, _, good in events):
        raise BenchError("a monitor event was void: an edge or the inwin level was not read")
    brackets = []
    for name, sign in (("early", -1), ("late", 1)):
        sizes = [(sign * lag, inside) for _, lag, inside, _ in events if sign * lag > 0]
        outer = max((size for size, inside in sizes if inside == 1), default=0.0)
        outside = [size for size, inside in sizes if inside == 0]
        within = [size for size in outside if size < outer - WINDOW_INSIDE]
        if within:
            raise BenchError(f"the monitor reads outside at {min(within) * 1e12:.1f} ps on the {name} side, "
                             f"within an inside event at {outer * 1e12:.1f} ps")
        beyond = min((size for size in outside if size > outer), default=None)
        marks = [size for size, inside in sizes if inside == 0.5]
        top = math.inf if beyond is None else beyond
        stray = [size for size in marks if not outer - WINDOW_INSIDE <= size <= top + WINDOW_INSIDE]
        if stray or any(inside not in (0, 0.5, 1) for _, inside in sizes):
            raise BenchError(f"the monitor's inwin reads between the rails away from the {name} edge")
        brackets.append((outer, beyond, [size for size in marks if outer < size < top]))
    return brackets


def window_edges(events, period=1 / NOMINAL, step=None):
    """Early and late edge of the monitor's inwin window, magnitudes, from monitor events
    (plan, lag, inside, good).

    Each edge lies at the mean of the events between the bracket that read 0.5,
    or else halfway between the outermost event that reads inside and the
    nearest beyond it that reads outside. With step, that bracket must be no
    wider.
    """
    edges = []
    for name, (outer, beyond, marks) in zip(("early", "late"), window_brackets(events)):
        if marks:
            edge = sum(marks) / len(marks)
        elif outer <= 0:
            nearest = "" if beyond is None else f", the nearest reads outside at {beyond * 1e12:.2f} ps"
            raise BenchError(f"the window's {name} edge was not found: no event on that side reads inside{nearest}")
        elif beyond is None:
            raise BenchError(f"the window's {name} edge was not found: inside to {outer * 1e12:.1f} ps, "
                             "and no event beyond it reads outside")
        elif step is not None and beyond - outer > step * (1 + 1e-6):
            raise BenchError(f"the window's {name} edge lies between {outer * 1e12:.1f} and "
                             f"{beyond * 1e12:.1f} ps, wider than {step * 1e12:.0f} ps")
        else:
            edge = (outer + beyond) / 2
        if not edge < period / 2:
            raise BenchError(f"the window's {name} edge at {edge * 1e12:.1f} ps is past half a period")
        edges.append(edge)
    return tuple(edges)


def rate_name(frequency):
    return f"{frequency / 1e6:.0f}"


def window_deck(workdir, fields, frequency, band, vctrl):
    """The monitor deck at a rate's lock point, in its own folder."""
    period = 1 / frequency
    values = dict(fields, VCTRL=f"{vctrl:.4f}", BAND0=band % 2, BAND1=band // 2, PERIOD=f"{period:.10g}",
                  TSTEP=f"{period / 100:.10g}")
    return compose("monitor.sp", workdir / f"monitor_{rate_name(frequency)}", values)


def window_read(folder, frequency):
    """Window edges from the monitor deck's events at a rate's lock point."""
    period = 1 / frequency
    line_delay = read_rows(folder / "model_delay.txt", 1)[0][0]
    if abs(line_delay - period) > 0.2 * period:
        raise BenchError(f"monitor window at {rate_name(frequency)} MHz: no line delay at the held vctrl "
                         f"({line_delay})")
    return window_edges(read_rows(folder / "model_events.txt", 4), period, WINDOW_STEP)


def window_at(measured, frequency):
    """The monitor's window edges at a reference frequency, from those measured at each rate.

    A measured rate gives its own edges, and a frequency between two measured
    rates takes edges interpolated in period between them. A rate whose window
    had no edges, or a frequency outside the measured rates, fails, since the
    model takes no edges scaled from another rate. Without measured windows
    the edges keep the design value, T/20.
    """
    period = 1 / frequency
    if measured.windows is None:
        if measured.window_early is not None:
            raise BenchError("the measurement holds the window at 500 MHz alone, and the model takes the window "
                             "measured at each rate")
        return period / 20, period / 20
    rates = sorted(set(measured.windows) | set(measured.window_faults or {}))
    near = [rate for rate in rates if abs(rate - frequency) <= 1e-6 * frequency]
    if not near:
        lower = [rate for rate in rates if rate < frequency]
        upper = [rate for rate in rates if rate > frequency]
        if not lower or not upper:
            raise BenchError(f"no monitor window was measured at or about {frequency / 1e6:.0f} MHz "
                             f"(measured at {', '.join(rate_name(rate) for rate in rates)} MHz)")
        near = [max(lower), min(upper)]
    for rate in near:
        if rate not in measured.windows:
            raise BenchError(f"the monitor's window at {rate_name(rate)} MHz has no edges "
                             f"({measured.window_faults[rate]}), so the model has none at "
                             f"{frequency / 1e6:.0f} MHz")
    if len(near) == 1:
        return tuple(measured.windows[near[0]])
    periods = [1 / rate for rate in reversed(near)]
    sides = [[measured.windows[rate][side] for rate in reversed(near)] for side in (0, 1)]
    return tuple(float(np.interp(period, periods, values)) for values in sides)


# MEASUREMENT

@dataclasses.dataclass
class Measured:
    bands: dict
    pole_v: list
    pole_hz: list
    pump_v: list
    pump_up: list
    pump_dn: list
    leak_v: list
    leak: list                    # positive pulls vctrl down
    cap: float
    clock_to_out: float
    reset_delay: float
    offset_v: list
    offset: list                  # FB after REF at which the PFD and pump give no net charge
    preset_settle: float = None   # slower rail to within 10 mV of the preset level
    preset_tau: float = None
    vmid: float = None            # preset level
    window_early: float = None    # monitor window at the 500 MHz lock, magnitudes
    window_late: float = None
    windows: dict = None          # {rate in Hz: (early, late)} at each rate's lock
    window_faults: dict = None    # {rate in Hz: why its window has no edges}

    def record(self):
        data = dataclasses.asdict(self)
        data["bands"] = {str(band): [list(map(float, vctrl)), list(map(float, delay))]
                         for band, (vctrl, delay) in self.bands.items()}
        for name in ("windows", "window_faults"):
            if data[name] is not None:
                data[name] = {f"{rate:.0f}": value for rate, value in data[name].items()}
        return data

    @classmethod
    def from_record(cls, data):
        data = dict(data)
        data["bands"] = {int(band): (table[0], table[1]) for band, table in data["bands"].items()}
        for name in ("windows", "window_faults"):
            if data.get(name) is not None:
                data[name] = {float(rate): value for rate, value in data[name].items()}
        if data.get("windows") is not None:
            data["windows"] = {rate: tuple(edges) for rate, edges in data["windows"].items()}
        return cls(**data)


def environment():
    return bench.signoff_files() | {"ROOT": str(ROOT)}


def points_text(points):
    return " ".join(f"{v:g}" for v in points)


def line_deck(workdir, fields, name, bands, points, poles):
    values = dict(fields, BANDS=" ".join(map(str, bands)), POINTS=points_text(points), POLES=int(poles))
    return compose("line.sp", workdir / name, values)


def pump_deck(workdir, fields, offset_points):
    """The pump deck, which sources the PFD deck beside it."""
    values = dict(fields, POINTS=points_text(POINTS), OFFSET_POINTS=points_text(offset_points))
    compose("pfd.sp", workdir / "pump", values)
    return compose("pump.sp", workdir / "pump", values)


def pump_figures(folder):
    """Pump, hold leakage, capacitance, PFD timing and offset from the pump deck's files."""
    pump_v, pump_up, pump_dn = pump_tables(read_rows(folder / "model_pump.txt", 3))
    leak_rows = sorted(read_rows(folder / "model_leak.txt", 2))
    cap = read_rows(folder / "model_cap.txt", 1)[0][0]
    if not 0.1e-12 < cap < 100e-12:
        raise BenchError(f"capacitance on vctrl of {cap} F is not plausible")
    clock_to_out, reset_delay = pfd_timing(read_rows(folder / "model_pfd.txt", 3))
    offset_v, offset = pfd_offset(read_rows(folder / "model_offset.txt", 4))
    return dict(pump_v=pump_v, pump_up=pump_up, pump_dn=pump_dn, leak_v=[row[0] for row in leak_rows],
                leak=[-row[1] for row in leak_rows], cap=cap, clock_to_out=clock_to_out,
                reset_delay=reset_delay, offset_v=offset_v, offset=offset)


def measure(workdir, fields, window_rates=WINDOW_RATES):
    """Run every block deck in workdir and read the corner's parameters.

    The monitor's window depends on the line's bias at the lock, so its decks
    run after the others, one at the lock point of each of window_rates, in
    the band that the logic's search picks on transistors at that rate and at
    its lock point on the tables. A window without edges at 500 MHz fails here,
    and one at another rate is kept with its reason, for the model to fail on
    where it needs it.
    """
    from etalon import band_pick

    workdir = Path(workdir)
    decks = [line_deck(workdir, fields, name, bands, POINTS, poles) for name, (bands, poles) in LINE_RUNS.items()]
    decks.append(pump_deck(workdir, fields, OFFSET_POINTS))
    decks.append(compose("preset.sp", workdir / "preset", fields))
    run_decks(decks, parallel=bench.cores())

    line_rows = []
    for name in LINE_RUNS:
        line_rows += read_rows(workdir / name / "model_line.txt", 3)
    pole_v, pole_hz = bias_poles(read_rows(workdir / "line" / "model_poles.txt", 3))
    settle, tau, vmid = preset_settling(read_rows(workdir / "preset" / "model_preset.txt", 3))
    measured = Measured(bands=line_tables(line_rows), pole_v=pole_v, pole_hz=pole_hz,
                        preset_settle=settle, preset_tau=tau, vmid=vmid, **pump_figures(workdir / "pump"))

    if NOMINAL not in window_rates:
        raise BenchError(f"the window rates {window_rates} leave out {NOMINAL / 1e6:.0f} MHz")
    decks = []
    for frequency in window_rates:
        band = band_pick.pick(1 / frequency)
        vctrl = monitor_bias(measured, band, frequency)
        figure(f"window_band_{rate_name(frequency)}", band)
        figure(f"window_vctrl_{rate_name(frequency)}_v", vctrl)
        decks.append(window_deck(workdir, fields, frequency, band, vctrl))
    run_decks(decks, parallel=bench.cores())
    windows, faults = {}, {}
    for frequency, deck in zip(window_rates, decks):
        try:
            windows[frequency] = window_read(deck.parent, frequency)
        except BenchError as problem:
            if frequency == NOMINAL:
                raise
            faults[frequency] = str(problem)
            print(f"model: no monitor window at {rate_name(frequency)} MHz, since {problem}", file=sys.stderr)
    early, late = windows[NOMINAL]
    return dataclasses.replace(measured, window_early=early, window_late=late, windows=windows,
                               window_faults=faults)


def monitor_bias(measured, band, frequency=NOMINAL):
    """Lock vctrl at a rate in the picked band, for the monitor's window deck."""
    _, _, vctrl = params_at(measured, frequency, band=band)
    if vctrl is None:
        raise BenchError(f"no lock point at {rate_name(frequency)} MHz in band {band}, so no bias for the monitor")
    return vctrl


def model_band(measured, band):
    """Print the band of the model's own search on the line tables beside the picked one.

    The figures at 500 MHz are taken in the picked band. The model's search
    compares each band's delay at vmid in the line deck with T, where et_seq
    reads the monitor's early output at the end of a ten-period trial, so the
    two can part where a band's delay at vmid lies close to T; the note says
    so and the run goes on.
    """
    _, found, _ = params_at(measured, NOMINAL)
    figure("model_search_band", found)
    if found != band:
        print(f"note: the model's band search on the line tables ends in band {found}, "
              f"the logic's search on transistors in band {band}; the 500 MHz figures are taken in band {band}",
              file=sys.stderr)


def lock_guess(vctrl, delay, period=1 / NOMINAL, points=SEARCH_POINTS):
    """A guess of a band's lock vctrl from its table, held within the window.

    Log-delay is taken as straight in vctrl through the table's two points
    about vmid, between and beyond them, as the search tables were read. The
    guess only places the pump deck's offset point, and the model finds the
    lock again on the finished tables.
    """
    found = {round(v, 6): value for v, value in zip(vctrl, delay)}
    low, high = sorted(points)
    if round(low, 6) not in found or round(high, 6) not in found:
        raise BenchError(f"the lock band's table has no delay at {low} V and {high} V")
    slope = (math.log(found[round(high, 6)]) - math.log(found[round(low, 6)])) / (high - low)
    guess = low + (math.log(period) - math.log(found[round(low, 6)])) / slope
    return min(max(guess, min(POINTS)), max(POINTS))


def measure_step(workdir, fields):
    """The parameters that the step comparison reads, and no more.

    The band is the one that the logic's search picks on transistors. It runs
    over the window with the bias poles, and the bands beside it at two points
    about vmid, for the model's own search and the start bands; then the pump
    deck reads the offset at the band's lock point.
    """
    import shutil

    from etalon import band_pick, step

    def run(decks):
        # HSPICE-style parsing, as in the release decks, takes about 5 CPU-s
        # less a deck to set up the kit's models, with the same tables.
        for deck in decks:
            (deck.parent / ".spiceinit").write_text(step.SPICEINIT)
        run_decks(decks, parallel=bench.cores())

    workdir = Path(workdir)
    band = band_pick.pick()
    beside = [other for other in (band - 1, band + 1) if other in range(4)]
    points = {other: SEARCH_POINTS for other in beside} | {band: POINTS[:-1]}

    # The lock band runs fast end first, since each point's trial is sized from
    # the delay of the point before it. Its bottom point stalls at tt, ss and
    # ff, so it runs only where the point above it is faster than the slower
    # start.
    run([line_deck(workdir, fields, "lock_band", (band,), points[band], True)]
        + [line_deck(workdir, fields, f"band_{other}", (other,), SEARCH_POINTS, False) for other in beside])
    rows = read_rows(workdir / "lock_band" / "model_line.txt", 3)
    if max(delay for _, _, delay in rows) < max(step.SIDES) / 100 / NOMINAL:
        points[band] = POINTS
        shutil.rmtree(workdir / "lock_band")
        run([line_deck(workdir, fields, "lock_band", (band,), points[band], True)])
        rows = read_rows(workdir / "lock_band" / "model_line.txt", 3)
    for other in beside:
        rows += read_rows(workdir / f"band_{other}" / "model_line.txt", 3)
    tables = line_tables(rows, points, bands=sorted(points))
    run([pump_deck(workdir, fields, (round(lock_guess(*tables[band]), 2),))])

    pole_v, pole_hz = bias_poles(read_rows(workdir / "lock_band" / "model_poles.txt", 3))
    measured = Measured(bands=tables, pole_v=pole_v, pole_hz=pole_hz, **pump_figures(workdir / "pump"))
    return measured


# LOOP AT ONE FREQUENCY

def scaled_bands(measured, delay_scale=1.0):
    """Each band's delay table times delay_scale, a number or a function of band and vctrl."""
    if callable(delay_scale):
        return {band: (vctrl, [delay_scale(band, v) * d for v, d in zip(vctrl, delays)])
                for band, (vctrl, delays) in measured.bands.items()}
    return {band: (vctrl, [delay_scale * d for d in delays]) for band, (vctrl, delays) in measured.bands.items()}


def params_at(measured, frequency, delay_scale=1.0, band=None):
    """Model parameters at a reference frequency, taken at its lock point.

    The bias pole and the hold leakage are read at the lock vctrl of the given
    band, or where band is None of the band that the model's search picks;
    where no band reaches the lock, at vmid. The monitor's window edges are
    those measured at each rate's lock (window_at). The preset level and time
    constant are the measured ones. The step bench reads neither: its runs keep
    the design values (each edge one starved inverter, T/20; vmid 0.85 V).
    """
    period = 1.0 / frequency
    bands = scaled_bands(measured, delay_scale)
    early, late = window_at(measured, frequency)
    preset = {}
    if measured.vmid is not None:
        preset = dict(vmid=measured.vmid, preset_tau=measured.preset_tau)
    vmid = preset.get("vmid", loopmodel.Params.vmid)
    params = loopmodel.Params(
        period=period, bands=bands, pump_v=measured.pump_v, pump_up=measured.pump_up,
        pump_dn=measured.pump_dn, cap=measured.cap, bias_pole_hz=float(np.interp(vmid, measured.pole_v,
                                                                                  measured.pole_hz)),
        clock_to_out=measured.clock_to_out, reset_delay=measured.reset_delay,
        leak=float(np.interp(vmid, measured.leak_v, measured.leak)), window_early=early,
        window_late=late, offset_v=measured.offset_v, offset=measured.offset, **preset)
    if band is None:
        band = loopmodel.search_band(params)
    vctrl = loopmodel.lock_point(params, band)
    if vctrl is None:
        return params, band, None
    params = dataclasses.replace(params, bias_pole_hz=float(np.interp(vctrl, measured.pole_v, measured.pole_hz)),
                                 leak=float(np.interp(vctrl, measured.leak_v, measured.leak)))
    return params, band, vctrl


def loop_rows(measured, frequencies=FREQUENCIES, delay_scale=1.0):
    """Lock band, lock vctrl, K_DL, loop gain and bandwidth at each frequency.

    A frequency whose lock lies outside the band's table has None for every
    figure past the band.
    """
    rows = []
    for frequency in frequencies:
        params, band, vctrl = params_at(measured, frequency, delay_scale)
        row = {"frequency": frequency, "band": band, "vctrl": vctrl, "kdl": None, "gain": None,
               "bandwidth": None, "pole": None}
        if vctrl is not None:
            linear = loopmodel.transfer(params, band, vctrl)
            row.update(kdl=linear.kdl, gain=linear.gain, pole=params.bias_pole_hz,
                       bandwidth=loopmodel.bandwidth_hz(linear))
        rows.append(row)
    return rows


def bandwidth_extremes(rows):
    """Lowest and highest bandwidth over the rows; any row without a lock fails."""
    unlocked = [row["frequency"] for row in rows if row["bandwidth"] is None]
    if unlocked:
        raise BenchError("no lock point in the searched band at "
                         + ", ".join(f"{f / 1e6:.0f} MHz" for f in unlocked))
    values = [row["bandwidth"] for row in rows]
    return min(values), max(values)


# RANGE

def band_ranges(measured, delay_scale=1.0):
    """Delay at the fast and slow ends of each band's table: {band: (low, high)}."""
    ranges = {}
    for band, (vctrl, delays) in sorted(scaled_bands(measured, delay_scale).items()):
        ranges[band] = (delays[-1], delays[0])
    return ranges


def range_rows(measured, delay_scale=1.0):
    """Shortest and longest delay of any band, and the least overlap of adjacent bands in %."""
    ranges = band_ranges(measured, delay_scale)
    if len(ranges) < 2:
        raise BenchError("need two or more bands")
    overlap = band_overlap_pct(ranges)
    shortest = min(low for low, _ in ranges.values())
    longest = max(high for _, high in ranges.values())
    return shortest, longest, overlap


def read_ratios(path):
    """Extracted against schematic stage delay from the ratio bench: {corner: {band: (vctrl, ratio)}}."""
    ratios = {}
    corner = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            ratios[corner] = {}
        elif corner is not None and len(words) >= 5 and words[0].isdigit():
            band, vctrl, ratio = int(words[0]), float(words[1]), float(words[4])
            ratios[corner].setdefault(band, []).append((vctrl, ratio))
    if not ratios or not all(ratios.values()):
        raise MeasureError(f"{path}: no ratio table")
    return {corner: {band: tuple(np.array(sorted(points)).T) for band, points in bands.items()}
            for corner, bands in ratios.items()}


def ratio_scale(table):
    """Scale function of band and vctrl from one corner's ratios, held flat past the measured points."""
    def scale(band, vctrl):
        points, values = table[band]
        return float(np.interp(vctrl, points, values))
    return scale


def whatif(paths, scales=(1.0, 1.25), ratios=None):
    """Rows 1 and 6 from recorded corner measurements, with every line delay scaled.

    With ratios (from read_ratios), the second scale is each corner's measured
    extraction ratio, by band and vctrl, in place of one number.
    """
    lines = ["| Corner | Line delay | Shortest (ns) | Longest (ns) | Least band overlap (%) "
             "| Lock band, vctrl at 400, 500, 600 MHz | Bandwidth, 400 to 600 MHz (MHz) |",
             "|---|---|---|---|---|---|---|"]
    for path in paths:
        record = json.loads(Path(path).read_text())
        measured = Measured.from_record(record["measured"])
        if ratios is not None:
            if record["corner"] not in ratios:
                raise MeasureError(f"no extraction ratio at corner {record['corner']}")
            scales = (1.0, ratio_scale(ratios[record["corner"]]))
        for scale in scales:
            shortest, longest, overlap = range_rows(measured, scale)
            rows = loop_rows(measured, delay_scale=scale)
            locks = []
            for row in rows:
                if row["frequency"] in COLD_START_FREQUENCIES:
                    vctrl = "none" if row["vctrl"] is None else f"{row['vctrl']:.3f} V"
                    locks.append(f"{row['band']}, {vctrl}")
            widths = [row["bandwidth"] for row in rows]
            if any(width is None for width in widths):
                missing = [f"{row['frequency'] / 1e6:.0f}" for row in rows if row["bandwidth"] is None]
                width_text = f"no lock at {', '.join(missing)} MHz"
            else:
                width_text = f"{min(widths) / 1e6:.2f} to {max(widths) / 1e6:.2f}"
            if callable(scale):
                label = "extraction ratio"
            else:
                label = "schematic" if scale == 1.0 else f"{scale:g} x schematic"
            lines.append(f"| {record['corner']} | {label} | {shortest * 1e9:.3f} | {longest * 1e9:.3f} "
                         f"| {overlap:.1f} | {'; '.join(locks)} | {width_text} |")
    return "\n".join(lines)


# FIGURES

def figure(name, value):
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


def block_figures(measured, params, vctrl):
    up, dn = loopmodel.pump_currents(params, vctrl)
    figure("pump_up_ua", up * 1e6)
    figure("pump_dn_ua", dn * 1e6)
    figure("pump_mismatch_pct", 200 * (up - dn) / (up + dn))
    figure("filter_cap_pf", measured.cap * 1e12)
    figure("clock_to_out_ps", measured.clock_to_out * 1e12)
    figure("reset_delay_ps", measured.reset_delay * 1e12)
    figure("dead_time_ps", (measured.clock_to_out + measured.reset_delay) * 1e12)
    figure("hold_leak_pa", params.leak * 1e12)
    figure("pfd_offset_ps", loopmodel.offset_at(params, vctrl) * 1e12)
    figure("static_error_model_ps", loopmodel.static_error(params, vctrl) * 1e12)
    figure("preset_settle_ns", measured.preset_settle * 1e9)
    figure("preset_tau_ns", measured.preset_tau * 1e9)
    figure("preset_time_ns", PRESET_TIME * 1e9)
    figure("vmid_v", measured.vmid)
    figure("window_early_ps", measured.window_early * 1e12)
    figure("window_late_ps", measured.window_late * 1e12)
    for frequency, (early, late) in sorted(measured.windows.items()):
        if frequency != NOMINAL:
            figure(f"window_early_{rate_name(frequency)}_ps", early * 1e12)
            figure(f"window_late_{rate_name(frequency)}_ps", late * 1e12)


def loop_figures(rows):
    for row in rows:
        tag = f"{row['frequency'] / 1e6:.0f}"
        figure(f"lock_band_{tag}", row["band"])
        if row["vctrl"] is None:
            continue
        figure(f"lock_vctrl_{tag}_v", row["vctrl"])
        figure(f"kdl_{tag}_ns_per_v", row["kdl"] * 1e9)
        figure(f"loop_gain_{tag}", row["gain"])
        figure(f"bias_pole_{tag}_mhz", row["pole"] / 1e6)
        figure(f"bandwidth_{tag}_mhz", row["bandwidth"] / 1e6)


def cold_start(measured, workdir):
    """Worst cycles to lock over the cold-start frequencies and both rails, from et_ctrl around the model.

    Each start finds vctrl at a rail, so the search waits on the measured preset.
    """
    from etalon import logicsim

    worst = 0
    for frequency in COLD_START_FREQUENCIES:
        params, _, _ = params_at(measured, frequency)
        for rail, vctrl in (("low", 0.0), ("high", bench.supply())):
            tag = f"{frequency / 1e6:.0f}_{rail}"
            result = logicsim.run_case("cold_start", params, Path(workdir) / f"cold_start_{tag}", vctrl)
            cycles = result.get("lock_cycles")
            if cycles is None:
                raise BenchError(f"cold start at {tag} gave no lock_cycles")
            if cycles < 0 or result.get("cal_fail"):
                print(f"cold start at {tag}: no lock (cal_fail {result.get('cal_fail')})", file=sys.stderr)
                figure(f"cold_start_{tag}_locked", 0)
                return None
            figure(f"cold_start_{tag}_cycles", cycles)
            figure(f"cold_start_{tag}_band", result["band"])
            worst = max(worst, cycles)
    return worst


def wake(measured, workdir):
    from etalon import logicsim

    params, _, _ = params_at(measured, NOMINAL)
    result = logicsim.run_case("wake", params, Path(workdir) / "wake")
    cycles = result.get("lock_cycles")
    if cycles is None:
        raise BenchError("wake case gave no lock_cycles")
    if cycles < 0:
        print(f"wake: lock never rose (cold start passed {result.get('cold_start_passed')}, "
              f"cal_fail {result.get('cal_fail')})", file=sys.stderr)
        figure("wake_locked", 0)
        return
    error = result.get("max_abs_error_after_lock")
    if error is None:
        raise BenchError("wake case gave no error after lock")
    figure("wake_lock_cycles", cycles)
    figure("wake_phase_error_ps", error * 1e12)


def condition_run(header):
    """True for a run that signoff adds at an `at` condition (its header's title names it)."""
    with open(header) as handle:
        title = handle.readline()
    if not title.startswith("*"):
        raise BenchError(f"{header}: no title line")
    return "=" in title


def jitter(params, band, vctrl, workdir):
    """Random jitter at tap 10, an estimate from simulated sensitivities and device noise."""
    from etalon import noise

    result = noise.budget(Path(workdir) / "noise", params, band, vctrl, jobs=bench.cores())
    for name, value in sorted(result["rows"].items()):
        figure(f"jitter_{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}_ps", value)
    figure("jitter_rms_ps", result["total_ps"])


def main(argv):
    if len(argv) >= 2 and argv[0] == "whatif":
        paths = argv[1:]
        scales = (1.0, 1.25)
        ratios = None
        try:
            if paths[0] in ("--scale", "--ratios"):
                if len(paths) < 3:
                    print("usage: python3 -m etalon.model_bench whatif [--scale S | --ratios FILE] RECORD...",
                          file=sys.stderr)
                    return 2
                if paths[0] == "--scale":
                    scales = (1.0, float(paths[1]))
                else:
                    ratios = read_ratios(paths[1])
                paths = paths[2:]
            print(whatif(paths, scales, ratios))
        except (MeasureError, OSError, KeyError, TypeError, ValueError) as error:
            print(f"model_bench: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1 or argv[0] not in ("model", "step"):
        print("usage: python3 -m etalon.model_bench model|step|whatif [--scale S | --ratios FILE] RECORD...", file=sys.stderr)
        return 2
    mode = argv[0]
    try:
        fields = environment()
        workdir = Path(fields["SIGNOFF_DIR"])
        condition = condition_run(fields["SIGNOFF_HEADER"])
        if mode == "step":
            measured = measure_step(workdir, fields)
        else:
            # A condition run reads the model at 500 MHz alone (the wake rows).
            measured = measure(workdir, fields, (NOMINAL,) if condition else WINDOW_RATES)
        from etalon import band_pick

        band = band_pick.pick()
        model_band(measured, band)
        params, band, vctrl = params_at(measured, NOMINAL, band=band)
        record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": os.environ.get("SIGNOFF_TEMP", ""),
                  "measured": measured.record()}
        (workdir / "model_record.json").write_text(json.dumps(record, indent=1))
        if vctrl is None:
            raise BenchError(f"no lock point at {NOMINAL / 1e6:.0f} MHz in band {band}")

        if mode == "step":
            from etalon import step
            for name, value in step.run(params, workdir).items():
                figure(name, value)
            figure("total_cpu_s", bench.cpu_seconds())
            return 0

        figure("measure_cpu_s", bench.cpu_seconds())
        block_figures(measured, params, vctrl)

        # The wake rows are judged on a run of their own at 105 C, which no other row reads.
        if condition:
            temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
            if abs(temp - WAKE_TEMP) > 0.5:
                raise BenchError(f"condition run at {temp} C, the wake rows are set at {WAKE_TEMP} C")
            wake(measured, workdir)
            figure("total_cpu_s", bench.cpu_seconds())
            return 0
        rows = loop_rows(measured)
        loop_figures(rows)
        worst = cold_start(measured, workdir)
        if worst is not None:
            figure("cold_start_cycles", worst)
        if os.environ.get("SIGNOFF_CORNER") in JITTER_CORNERS:
            jitter(params, band, vctrl, workdir)
        figure("total_cpu_s", bench.cpu_seconds())

        # last, so that a frequency with no lock still leaves every other figure in the log
        low, high = bandwidth_extremes(rows)
        figure("bandwidth_min_mhz", low / 1e6)
        figure("bandwidth_max_mhz", high / 1e6)
    except (MeasureError, OSError, RuntimeError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
