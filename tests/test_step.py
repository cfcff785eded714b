import dataclasses
import json
import re
from pathlib import Path

import numpy as np
import pytest

from etalon import loopmodel, step
from etalon.measure import MeasureError

PERIOD = 2e-9
RECORD = Path(__file__).parent / "cases" / "step_tt.json"


# COMPARISON

def test_trajectory_against_itself_gives_zero():
    errors = -0.4e-9 * 0.8 ** np.arange(50)
    assert step.gap_pct(errors, errors, 0.4e-9) == 0


@pytest.mark.parametrize("offset", [40e-12, -40e-12])
def test_constant_offset_gives_its_share(offset):
    model = -0.4e-9 * 0.8 ** np.arange(50)
    assert step.gap_pct(model + offset, model, 0.4e-9) == pytest.approx(10)


@pytest.mark.parametrize("early, late", [(60e-12, 20e-12), (20e-12, 60e-12)])
def test_largest_gap_is_found_early_or_late(early, late):
    model = np.zeros(50)
    transistor = model.copy()
    transistor[0] = early
    transistor[-1] = -late
    assert step.gap_pct(transistor, model, 0.4e-9) == pytest.approx(15)


@pytest.mark.parametrize("gaps", [(5.0, 12.0), (12.0, 5.0)])
def test_worst_release_is_picked_in_either_order(gaps):
    figures = {"model_error_pct_80": gaps[0], "model_error_pct_120": gaps[1], "first_error_ps_80": 99.0}
    assert step.worst_gap(figures) == 12.0


@pytest.mark.parametrize("transistor, model", [
    (np.zeros(40), np.zeros(39)),
    (np.zeros(0), np.zeros(0)),
    (np.r_[np.zeros(39), np.nan], np.zeros(40)),
    (np.zeros((2, 20)), np.zeros((2, 20))),
])
def test_unequal_empty_or_garbled_trajectories_fail(transistor, model):
    with pytest.raises(MeasureError):
        step.gap_pct(transistor, model, 0.4e-9)


def test_no_release_to_judge_fails():
    with pytest.raises(MeasureError):
        step.worst_gap({"first_error_ps_80": -400.0})


def test_settle_cycles_of_a_known_decay():
    errors = -400e-12 * 0.5 ** np.arange(30)
    # 5% of 400 ps plus 2 ps is 22 ps, first reached at 400 / 2**5 = 12.5 ps
    assert step.settle_cycles(errors, 0.0) == 5


# RELEASE POINT

def edges(error, cycles=20):
    tap0 = 1.5e-9 + PERIOD * np.arange(cycles + 1)
    tap10 = tap0[1:] + error
    return tap0, tap10


@pytest.mark.parametrize("error", [-0.4e-9, 0.4e-9])
def test_first_pumped_event_follows_a_quiet_release(error):
    tap0, tap10 = edges(error)
    # events around tap-0 edge k+1 at 1.5 + 2 (k + 1) ns; the release falls between events 4 and 5
    release = tap0[5] + (PERIOD + error + 0.35e-9) / 2
    assert step.first_pumped_event(tap0, tap10, release, 0.35e-9) == 5


@pytest.mark.parametrize("error", [-0.4e-9, 0.4e-9])
def test_release_inside_an_event_fails(error):
    tap0, tap10 = edges(error)
    release = tap0[5] + max(error, 0) + 0.1e-9
    with pytest.raises(MeasureError):
        step.first_pumped_event(tap0, tap10, release, 0.35e-9)


def waves_of(tap0, tap10, release, step_time=5e-12):
    t = np.arange(0, tap0[-1] + 1e-9, step_time)

    def train(rises):
        value = np.zeros_like(t)
        for rise in rises:
            value += np.clip((t - rise) / 50e-12 + 0.5, 0, 1) - np.clip((t - rise - 1e-9) / 50e-12 + 0.5, 0, 1)
        return 1.8 * value

    return {"time": t, "v(tap0)": train(tap0), "v(tap10)": train(tap10),
            "v(pump_en)": np.where(t > release, 1.8, 0.0), "v(vctrl)": np.where(t > release + 0.5e-9, 0.7, 0.8)}


@pytest.mark.parametrize("error", [-0.4e-9, 0.4e-9])
def test_transistor_errors_start_at_the_release(error):
    tap0, tap10 = edges(error)
    release = tap0[5] + (PERIOD + error + 0.35e-9) / 2
    errors, vctrl = step.transistor_errors(waves_of(tap0, tap10, release), 1.8, 0.35e-9)
    assert errors == pytest.approx(np.full(15, error), abs=1e-12)
    assert vctrl == pytest.approx(0.8, abs=1e-3)


def test_lost_first_pulse_fails():
    tap0, tap10 = edges(-0.4e-9)
    release = tap0[5] + (PERIOD - 0.4e-9 + 0.35e-9) / 2
    with pytest.raises(MeasureError, match="lost"):
        step.transistor_errors(waves_of(tap0, tap10[1:], release), 1.8, 0.35e-9)


def test_transistor_errors_need_one_release():
    t = np.linspace(0, 20e-9, 2001)
    waves = {"time": t, "v(tap0)": np.zeros_like(t), "v(tap10)": np.zeros_like(t),
             "v(pump_en)": np.zeros_like(t), "v(vctrl)": np.full_like(t, 0.8)}
    with pytest.raises(MeasureError):
        step.transistor_errors(waves, 1.8, 0.35e-9)


# MODEL FROM A START POINT

@pytest.mark.parametrize("side", [80, 120])
def test_model_starts_from_the_step_and_corrects_it(side):
    params = loopmodel.Params.typical()
    band = loopmodel.search_band(params)
    vctrl = loopmodel.lock_point(params, band, side / 100 * PERIOD)
    errors = step.model_errors(params, band, vctrl, 60)
    wanted = (side / 100 - 1) * PERIOD
    assert errors[0] == pytest.approx(wanted, abs=5e-12)
    assert abs(errors[-1]) < 0.05 * abs(wanted)
    assert np.all(np.sign(errors[:5]) == np.sign(wanted))


@pytest.mark.parametrize("side", [80, 120])
def test_model_corrects_from_the_second_cycle_after_the_release(side):
    params = loopmodel.Params.typical()
    band = loopmodel.search_band(params)
    vctrl = loopmodel.lock_point(params, band, side / 100 * PERIOD)
    linear = loopmodel.transfer(params, band, vctrl)
    errors = step.model_errors(params, band, vctrl, 4)
    assert errors[1] == pytest.approx(errors[0], abs=0.1e-12)
    assert errors[1] - errors[2] == pytest.approx(linear.gain * linear.pole * errors[0], rel=0.15)


@pytest.mark.parametrize("offset", [30e-12, -15e-12])
def test_model_trajectory_settles_to_the_offset(offset):
    params = dataclasses.replace(loopmodel.Params.typical(), leak=0.0, offset_v=[0.6, 1.05],
                                 offset=[offset, offset])
    band = loopmodel.search_band(params)
    vctrl = loopmodel.lock_point(params, band, 1.2 * PERIOD)
    errors = step.model_errors(params, band, vctrl, 200)
    assert np.mean(errors[-10:]) == pytest.approx(offset, abs=0.5e-12)


def test_release_far_from_the_step_fails():
    params = loopmodel.Params.typical()
    with pytest.raises(MeasureError):
        step.compare(params, 2, 80, np.full(50, -0.2e-9), 0.9)


def test_short_release_fails():
    params = loopmodel.Params.typical()
    with pytest.raises(MeasureError):
        step.compare(params, 2, 80, np.full(20, -0.4e-9), 0.9)


# RECORDED TRANSISTOR RUN

def scaled_gain(params, factor):
    return dataclasses.replace(params, cap=params.cap / factor)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_model_with_twice_or_half_the_gain_misses_the_bound(factor):
    params, releases = step.load_record(RECORD)
    assert step.judge_record(scaled_gain(params, factor), releases) > 20


def test_recorded_model_is_closer_than_twice_its_gain():
    params, releases = step.load_record(RECORD)
    nominal = step.judge_record(params, releases)
    assert nominal < step.judge_record(scaled_gain(params, 2.0), releases) - 10


def rewrite(tmp_path, change):
    data = json.loads(RECORD.read_text())
    change(data)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(data))
    return path


def test_short_record_fails(tmp_path):
    def cut(data):
        data["releases"]["80"]["transistor"] = data["releases"]["80"]["transistor"][:30]
    params, releases = step.load_record(rewrite(tmp_path, cut))
    with pytest.raises(MeasureError):
        step.judge_record(params, releases)


@pytest.mark.parametrize("change", [
    lambda data: data["releases"].pop("120"),
    lambda data: data["releases"]["80"]["transistor"].__setitem__(5, float("nan")),
    lambda data: data.pop("params"),
    lambda data: data["releases"]["120"].__setitem__("band", 7),
    lambda data: data["releases"]["80"].__setitem__("transistor", "none"),
])
def test_garbled_record_fails(tmp_path, change):
    with pytest.raises(MeasureError):
        step.load_record(rewrite(tmp_path, change))


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(RECORD.read_text()[:-200])
    with pytest.raises(MeasureError):
        step.load_record(path)


# START BAND

def test_start_band_is_the_lock_band_where_it_reaches():
    params = loopmodel.Params.typical()
    assert step.start_band(params, 2, 80) == 2
    assert step.start_band(params, 2, 120) == 2


@pytest.mark.parametrize("side, band, wanted", [(120, 0, 1), (80, 3, 2)])
def test_start_band_moves_towards_an_unreachable_start(side, band, wanted):
    params = loopmodel.Params.typical()
    target = side / 100 * PERIOD
    points, delays = params.bands[band]
    keep = delays < target if side > 100 else delays > target
    bands = dict(params.bands)
    bands[band] = (points[keep], delays[keep])
    assert step.start_band(dataclasses.replace(params, bands=bands), band, side) == wanted


# RELEASE DECK

def saved_and_read(text):
    """Vectors that the deck's .save keeps, and those that its control block reads."""
    saved = set(re.findall(r"v\((\w+)\)", re.search(r"^\.save (.+)$", text, re.MULTILINE).group(1)))
    control = text[text.index(".control"):]
    taps = re.search(r"foreach k (.+)", control).group(1).split()
    read = set()
    for name in re.findall(r"v\((\w+(?:\$k)?)\)", control):
        if "$k" in name:
            read.update(name.replace("$k", tap) for tap in taps)
        else:
            read.add(name)
    return saved, read


@pytest.mark.parametrize("side", step.SIDES)
def test_release_deck_is_filled_and_saves_what_it_reads(side):
    text = step.deck_text(loopmodel.Params.typical(), 2, side, "header.spice", "cells.spice")
    assert "@" not in text
    saved, read = saved_and_read(text)
    assert read and read <= saved
    assert re.search(r'^echo "release_end = ', text, re.MULTILINE)
    assert f"{step.CYCLES} * tper" in text
