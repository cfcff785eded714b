import numpy as np
import pytest

from etalon import measure, post_start
from waves import VDD, figures, write_wrdata


def pulses(t, rises, width):
    value = np.zeros_like(t)
    for start in rises:
        value[(t >= start) & (t < start + width)] = VDD
    return value


# CASES BELOW AND ABOVE T

def start_case(path, period, delay, skew, events=4, first_extra=0.0):
    t = np.arange(0, 2e-9 + (events + 2) * period, 2e-12)
    tap0 = 2e-9 + period * np.arange(events + 2)
    tap10 = tap0 + delay
    tap10[0] += first_extra
    skews = np.full(events, skew)
    skews[0] += first_extra
    up_rise = tap0[1:events + 1] + np.maximum(0.0, -skews)
    dn_rise = tap0[1:events + 1] + np.maximum(0.0, skews)
    write_wrdata(path, {
        "time": t,
        "v(tap0)": pulses(t, tap0, period / 2),
        "v(tap10)": pulses(t, tap10, period / 2),
        "v(up)": pulses(t, up_rise, 0.2e-9),
        "v(dn)": pulses(t, dn_rise, 0.2e-9),
    })


# BOTTOM OF THE WINDOW

def bottom_case(path, period, delay, events, lost=None, held=None, length=12):
    """A line of ten equal stages and PFD events given as (UP rise, DN rise) after tap 0's first edge.

    lost is (pulses, tap) for the pulse or slice of pulses that never reaches
    that tap. held is the time after tap 0's first edge from which UP stays
    high to the end of the run.
    """
    t = np.arange(0, 2e-9 + length * period, 2e-12)
    launches = 2e-9 + period * np.arange(length)
    columns = {"time": t}
    for tap in range(11):
        rises = launches + tap * delay / 10
        if lost and tap >= lost[1]:
            rises = np.delete(rises, lost[0])
        columns[f"v(tap{tap})"] = pulses(t, rises, period / 2)
    up = [launches[0] + up_rise for up_rise, _ in events]
    dn = [launches[0] + dn_rise for _, dn_rise in events]
    columns["v(up)"] = pulses(t, up, 0.2e-9)
    columns["v(dn)"] = pulses(t, dn, 0.2e-9)
    if held is not None:
        columns["v(up)"] += pulses(t, [launches[0] + held], t[-1])
    columns["v(open)"] = np.full_like(t, VDD)
    write_wrdata(path, columns)


def late_events(period, delay, count=3):
    """UP on the reference edge after the last reset, DN on the next line edge at tap 10."""
    events = []
    reset = 0.0
    line = delay
    for _ in range(count):
        reference = period * (np.floor(reset / period) + 1)
        events.append((reference, line))
        reset = max(reference, line)
        line += period
    return events


def all_start_cases(folder, wrong_case=None):
    for pps in (2500, 1667):
        period = pps * 1e-12
        for band in (0, 3):
            for side in (75, 125):
                delay = side / 100 * period
                skew = delay - period
                if (pps, band, side) == wrong_case:
                    skew = delay
                start_case(folder / f"start_{pps}_{band}_{side}.txt", period, delay, skew)
        bottom_case(folder / f"start_{pps}_3_bottom.txt", period, 2.6 * period, late_events(period, 2.6 * period))


def test_start_counts_no_wrong_pairing(run_dir, capsys):
    all_start_cases(run_dir)
    post_start.report()
    assert figures(capsys.readouterr().out) == {"cases": 10, "wrong_pairings": 0}


def test_start_catches_pairing_with_the_same_edge(run_dir, capsys):
    all_start_cases(run_dir, wrong_case=(2500, 3, 125))
    post_start.report()
    assert figures(capsys.readouterr().out)["wrong_pairings"] == 3


def test_start_follows_a_slow_first_edge(tmp_path):
    # first edge 1.11 T, the next ones 0.77 T, each paired with the next reference edge
    period = 1667e-12
    path = tmp_path / "start_1667_0_125.txt"
    start_case(path, period, 0.77 * period, -0.23 * period, first_extra=0.34 * period)
    ratio, wrong = post_start.case_pairings(path, VDD)
    assert ratio == pytest.approx(1.11, abs=0.01)
    assert wrong == 0


def test_start_catches_a_slow_first_edge_paired_with_its_own_reference(tmp_path):
    period = 1667e-12
    path = tmp_path / "start_1667_0_125.txt"
    start_case(path, period, 0.77 * period, 0.77 * period, first_extra=0.34 * period)
    assert post_start.case_pairings(path, VDD)[1] == 3


def test_start_fails_when_a_band_side_is_not_covered(run_dir):
    all_start_cases(run_dir)
    (run_dir / "start_2500_3_75.txt").unlink()
    (run_dir / "start_1667_3_75.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post_start.report()


def test_bottom_judges_a_line_several_periods_long(tmp_path):
    period = 1667e-12
    path = tmp_path / "start_1667_3_bottom.txt"
    events = late_events(period, 3.9 * period)
    bottom_case(path, period, 3.9 * period, events)
    case = post_start.bottom_pairings(path, VDD)
    assert case["ratio"] == pytest.approx(3.9, abs=0.01)
    assert case["lost_at"] is None
    assert case["skews"] == pytest.approx([2.9 * period, 0.9 * period, 0.9 * period], abs=5e-12)
    assert case["wrong"] == 0


def test_bottom_reads_a_first_pulse_lost_in_the_line(run_dir, capsys):
    # the PFD waits a period longer for the second pulse, so its first skew is D, then UP is held
    all_start_cases(run_dir)
    period = 2500e-12
    path = run_dir / "start_2500_3_bottom.txt"
    bottom_case(path, period, 2.6 * period, [(period, 3.6 * period)], lost=(0, 4), held=4 * period)
    case = post_start.bottom_pairings(path, VDD)
    assert case["ratio"] is None
    assert case["lost_at"] == 4
    assert case["reached"] == pytest.approx(2.6, abs=0.01)
    assert case["skews"][0] == pytest.approx(2.6 * period, abs=5e-12)
    assert case["skews"][1] == np.inf
    assert case["wrong"] == 0

    post_start.report()
    out = capsys.readouterr().out
    assert "start_2500_3_bottom: first pulse lost before tap 4, D/T unmeasured" in out
    assert "UP held" in out
    assert figures(out)["wrong_pairings"] == 0


def test_bottom_counts_dn_before_up(run_dir, capsys):
    all_start_cases(run_dir)
    period = 1667e-12
    events = late_events(period, 2.6 * period)
    events[1] = (events[1][1] + 0.1 * period, events[1][1])
    bottom_case(run_dir / "start_1667_3_bottom.txt", period, 2.6 * period, events)
    post_start.report()
    assert figures(capsys.readouterr().out)["wrong_pairings"] == 1


def test_bottom_fails_when_the_pfd_stops_short(tmp_path):
    period = 1667e-12
    path = tmp_path / "start_1667_3_bottom.txt"
    bottom_case(path, period, 2.6 * period, late_events(period, 2.6 * period, count=2))
    with pytest.raises(measure.MeasureError, match="only 2 PFD events"):
        post_start.bottom_pairings(path, VDD)


def test_bottom_fails_when_the_run_ends_inside_the_first_cycles(tmp_path):
    period = 2500e-12
    path = tmp_path / "start_2500_3_bottom.txt"
    bottom_case(path, period, 2.6 * period, [], held=period, length=3)
    with pytest.raises(measure.MeasureError, match="run ends before"):
        post_start.bottom_pairings(path, VDD)


def test_bottom_fails_when_no_pulse_reaches_tap_10(tmp_path):
    period = 1667e-12
    path = tmp_path / "start_1667_3_bottom.txt"
    bottom_case(path, period, 2.6 * period, [(period, 3.6 * period)], lost=(slice(0, None), 7), held=4 * period)
    with pytest.raises(measure.MeasureError, match="reaches tap 10"):
        post_start.bottom_pairings(path, VDD)


def test_start_fails_without_a_bottom_case(run_dir):
    all_start_cases(run_dir)
    (run_dir / "start_1667_3_bottom.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no bottom case at 1667 ps"):
        post_start.report()


def test_start_fails_on_an_unreadable_bottom_case(run_dir):
    all_start_cases(run_dir)
    (run_dir / "start_2500_3_bottom.txt").write_text("time v(tap0)\n1e-9 0.1 0.2\n")
    with pytest.raises(measure.MeasureError):
        post_start.report()
