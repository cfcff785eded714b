"""Transistor loop against the loop model after a 0.2 UI phase step."""

import json
import math
import os
import re
from pathlib import Path

import numpy as np

from etalon import bench, loopmodel, measure
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "step" / "release.sp"

STEP = 0.2              # release error, share of T
SIDES = (80, 120)       # start delay, percent of T
DECK_ERROR = re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE)
CYCLES = 60             # cycles after the release
PRE_CYCLES = 8          # model cycles with the pump off before the release
SETTLED_CYCLES = 10     # last cycles averaged for the settled error
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


# TRAJECTORIES

def first_pumped_event(tap0, tap10, release, dead_time):
    """Index of the first PFD event that starts after the pump release.

    Event k pairs tap-10 edge k with tap-0 edge k+1. It starts at the earlier
    of the two and keeps the PFD busy until dead_time after the later one. A
    release inside an event would pump part of it, so it fails.
    """
    times, errors = measure.cycle_phase_error(tap0, tap10)
    tap0 = np.asarray(tap0, dtype=float)
    count = errors.size
    begin = np.minimum(times, tap0[1:count + 1])
    end = np.maximum(times, tap0[1:count + 1]) + dead_time
    later = np.nonzero(begin > release)[0]
    if later.size == 0:
        raise MeasureError("no PFD event after the pump release")
    first = int(later[0])
    if first > 0 and end[first - 1] > release:
        raise MeasureError("the pump was released inside a PFD event")
    return first


def transistor_errors(waves, vdd, dead_time):
    """Phase error of each cycle from the release on, and vctrl at the release."""
    t = waves["time"]
    tap0 = bench.edges_after_start(t, waves["v(tap0)"], vdd)
    tap10 = bench.edges_after_start(t, waves["v(tap10)"], vdd)
    releases = measure.edges(t, waves["v(pump_en)"], vdd)
    if releases.size != 1:
        raise MeasureError(f"pump_en rises {releases.size} times, expected once")
    release = float(releases[0])
    times, errors = measure.cycle_phase_error(tap0, tap10)

    # A line pulse lost before tap 10 shifts the count by one, and the PFD then
    # pairs each line edge with its own reference edge.
    period = float(np.median(np.diff(tap0)))
    before = errors[times < release]
    if before.size == 0:
        raise MeasureError("no line edge reached tap 10 before the pump release")
    if np.any(np.abs(before) > period / 2):
        raise MeasureError(f"tap 10 follows tap 0 by {before[-1] * 1e12:.0f} ps before the release, "
                           f"past half a period: a line pulse was lost after the start")
    first = first_pumped_event(tap0, tap10, release, dead_time)
    vctrl = float(np.interp(release, t, waves["v(vctrl)"]))
    return errors[first:], vctrl


def model_errors(params, band, vctrl, cycles, pre_cycles=PRE_CYCLES):
    """Model phase error of each cycle from the release on.

    The model starts the line as the bench does and runs pre_cycles with the
    pump off, so the release finds the PFD pairing set and the bias settled.
    """
    loop = loopmodel.Loop(params, vctrl=vctrl)
    errors = []
    for index in range(pre_cycles + cycles):
        inputs = loopmodel.Inputs(band=band, start=True, pump_en=index >= pre_cycles, bias_en=True)
        outputs = loop.cycle(inputs)
        if index >= pre_cycles:
            if outputs.pairing != 1:
                raise MeasureError(f"model pairs line edge k with reference edge k+{outputs.pairing}")
            errors.append(outputs.error)
    return np.array(errors)


# COMPARISON

def gap_pct(transistor, model, step):
    """Largest gap between two trajectories over their cycles, percent of step."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise MeasureError("trajectories must be 1-D and of equal length")
    if transistor.size == 0:
        raise MeasureError("no cycle to compare")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a trajectory holds a value that is not finite")
    if not step > 0:
        raise MeasureError("step must be positive")
    return float(np.max(np.abs(transistor - model)) / step * 100)


def settle_cycles(errors, settled):
    """Cycles until the error stays within 5% of its first value (plus 2 ps) of settled."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(np.abs(errors - settled) > 0.05 * abs(errors[0] - settled) + 2e-12)[0]
    return int(outside[-1]) + 1 if outside.size else 0


def compare(params, band, side, transistor, vctrl, minimum=40):
    """Figures of one release: the model run from the same start, cycle by cycle."""
    transistor = np.asarray(transistor, dtype=float)
    if transistor.size < minimum:
        raise MeasureError(f"release from {side}% of T: only {transistor.size} cycles, need {minimum}")
    step = STEP * params.period
    wanted = (side / 100 - 1) * params.period
    if abs(transistor[0] - wanted) > 0.25 * step:
        raise MeasureError(f"release from {side}% of T starts at {transistor[0] * 1e12:.1f} ps, "
                           f"not within 25% of the step of {wanted * 1e12:.1f} ps")
    model = model_errors(params, band, vctrl, transistor.size)
    settled = float(np.mean(transistor[-SETTLED_CYCLES:]))
    return {
        f"model_error_pct_{side}": gap_pct(transistor, model, step),
        f"first_error_ps_{side}": transistor[0] * 1e12,
        f"settled_error_ps_{side}": settled * 1e12,
        f"model_settled_error_ps_{side}": float(np.mean(model[-SETTLED_CYCLES:])) * 1e12,
        f"settle_cycles_{side}": settle_cycles(transistor, settled),
        f"cycles_{side}": transistor.size,
        f"start_vctrl_{side}": vctrl,
    }, model


def worst_gap(figures):
    """Largest per-release gap among the figures."""
    gaps = [value for name, value in figures.items() if name.startswith("model_error_pct_")]
    if not gaps:
        raise MeasureError("no release to judge")
    return max(gaps)


# TRANSISTOR RUNS

def start_band(params, band, side):
    """The band that the release from side% of T starts in.

    The lock band where its table reaches the start delay, else the next band
    towards it where that one does, as the loop bench does.
    """
    target = side / 100 * params.period
    if loopmodel.lock_point(params, band, target) is not None:
        return band
    other = band + (1 if side > 100 else -1)
    if other in params.bands and loopmodel.lock_point(params, other, target) is not None:
        return other
    return band


def deck_text(params, band, side, header, netlist):
    """The release deck for one side, with the corner's values filled in."""
    target = side / 100 * params.period
    guess = loopmodel.lock_point(params, band, target)
    if guess is None:
        guess = params.vmid
    kdl = loopmodel.delay_gain(params, band, guess)
    if not kdl > 0:
        raise MeasureError(f"band {band}: line table gives no slope at {guess:.3f} V")
    error = target - params.period
    offset = (params.period + error + params.clock_to_out + params.reset_delay) / 2
    values = {
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "ROOT": str(ROOT),
        "PERIOD": f"{params.period:.6g}",
        "VCTRL": f"{min(max(guess, 0.6), 1.3):.4f}",
        "BIT0": str(band % 2),
        "BIT1": str(band // 2),
        "TARGET": f"{target:.6g}",
        "KDL": f"{kdl:.6g}",
        "OFFSET": f"{offset:.6g}",
        "CYCLES": str(CYCLES),
    }
    text = DECK.read_text()
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise MeasureError(f"{DECK.name} has no marker {marker}")
        text = text.replace(marker, value)
    if "@" in text:
        raise MeasureError(f"{DECK.name} has a marker left unfilled")
    return text


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasureError(f"{name} is not set or names no file: the step bench runs under signoff")
    return Path(value)


def simulate(params, bands, workdir):
    """Both releases in their bands, one ngspice process each, on the cores that signoff gave the bench."""
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    decks = []
    for side in SIDES:
        folder = workdir / f"step_{side}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "step.txt").unlink(missing_ok=True)
        (folder / "release.sp").write_text(deck_text(params, bands[side], side, header, netlist))
        decks.append(folder / "release.sp")
    bench.run_ngspice(decks, bench.cores(), DECK_ERROR, r"release_end = ")
    return {side: workdir / f"step_{side}" / "step.txt" for side in SIDES}


def run(params, workdir):
    """Release the corner's transistor loop from 0.8 T and 1.2 T and compare it with the model."""
    workdir = Path(workdir)
    vdd = bench.supply()
    band = loopmodel.search_band(params)
    bands = {side: start_band(params, band, side) for side in SIDES}
    records = simulate(params, bands, workdir)
    return evaluate(params, bands, records, vdd, workdir)


def evaluate(params, bands, records, vdd, workdir):
    """Figures of both releases, and step_record.json in workdir."""
    dead_time = params.clock_to_out + params.reset_delay

    figures = {}
    trajectories = {}
    for side in SIDES:
        band = bands[side]
        figures[f"band_{side}"] = band
        waves = measure.read_wrdata(records[side])
        for name in ("v(tap0)", "v(tap10)", "v(pump_en)", "v(vctrl)"):
            if name not in waves:
                raise MeasureError(f"{records[side]} has no column {name}")
        transistor, vctrl = transistor_errors(waves, vdd, dead_time)
        found, model = compare(params, band, side, transistor, vctrl)
        figures.update(found)
        trajectories[side] = {"band": band, "vctrl": vctrl, "transistor": transistor.tolist(),
                              "model": model.tolist()}
    figures["model_error_pct"] = worst_gap(figures)

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "params": json.loads(params.to_json()), "releases": trajectories}
    (workdir / "step_record.json").write_text(json.dumps(record, indent=1))
    return figures


# RECORDS

def load_record(path):
    """A stored step record: params and each release's band, start vctrl and transistor errors."""
    try:
        data = json.loads(Path(path).read_text())
        params = loopmodel.Params.from_json(json.dumps(data["params"]))
        releases = {int(side): (int(entry["band"]), float(entry["vctrl"]),
                                np.array(entry["transistor"], dtype=float))
                    for side, entry in data["releases"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a step record ({error})") from None
    if sorted(releases) != list(SIDES):
        raise MeasureError(f"{path}: releases {sorted(releases)}, need {list(SIDES)}")
    for side, (band, vctrl, errors) in releases.items():
        if band not in params.bands:
            raise MeasureError(f"{path}: release {side} in band {band}, which has no table")
        if errors.ndim != 1 or not np.all(np.isfinite(errors)) or not math.isfinite(vctrl):
            raise MeasureError(f"{path}: release {side} holds a value that is not finite")
    return params, releases


def judge_record(params, releases):
    """model_error_pct of a stored record under the given model parameters."""
    figures = {}
    for side, (band, vctrl, errors) in releases.items():
        found, _ = compare(params, band, side, errors, vctrl)
        figures.update(found)
    return worst_gap(figures)
