import numpy as np
import pytest

from etalon import measure, post_loop, post_start
from waves import VDD, figures, write_wrdata


def pulses(t, rises, width):
    value = np.zeros_like(t)
    for start in rises:
        value[(t >= start) & (t < start + width)] = VDD
    return value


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


def test_start_counts_no_wrong_pairing(run_dir, capsys):
    all_start_cases(run_dir)
    post_start.report()
    assert figures(capsys.readouterr().out) == {"cases": 8, "wrong_pairings": 0}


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


def loop_run(path, errors, period=2e-9):
    t = np.arange(0, 2e-9 + (len(errors) + 2) * period, 2e-12)
    tap0 = 2e-9 + period * np.arange(len(errors) + 2)
    tap10 = tap0[1:len(errors) + 1] + np.asarray(errors)
    write_wrdata(path, {
        "time": t,
        "v(tap0)": pulses(t, tap0, period / 2),
        "v(tap10)": pulses(t, tap10, period / 2),
        "v(vctrl)": np.full_like(t, 0.8),
    })


def test_loop_reports_lock_and_error(run_dir, capsys):
    settle = list(600e-12 * 0.85 ** np.arange(40)) + [20e-12] * 40
    loop_run(run_dir / "loop_70.txt", -np.array(settle))
    loop_run(run_dir / "loop_130.txt", np.array(settle))
    post_loop.report()
    out = capsys.readouterr().out
    values = [line.split(" = ") for line in out.splitlines() if " = " in line]
    locked = [float(value) for name, value in values if name == "locked"]
    errors = [float(value) for name, value in values if name == "phase_error_ps"]
    assert locked == [1, 1]
    assert errors == pytest.approx([-20, 20], abs=0.5)


def test_loop_not_locked_when_drifting(run_dir, capsys):
    drift = list(np.linspace(-100e-12, 100e-12, 80))
    loop_run(run_dir / "loop_70.txt", drift)
    loop_run(run_dir / "loop_130.txt", drift)
    post_loop.report()
    out = capsys.readouterr().out
    assert "locked = 0" in out


def test_loop_fails_without_its_runs(run_dir):
    with pytest.raises(OSError):
        post_loop.report()
