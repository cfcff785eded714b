import numpy as np
import pytest

from etalon import post_monitor
from etalon.measure import MeasureError
from waves import VDD, figures, write_wrdata

DELAY = 2.0e-9
INSERTION = 0.5e-9
STEP = 2e-12


def plan_errors(low=40, high=160, step=12, far=300):
    errors = [0, 0, 0, far, -far]
    for size in range(low, high + 1, step):
        errors += [size, -size]
    return [value * 1e-12 for value in errors]


def sweep(path, errors, early_edge=70e-12, late_edge=90e-12, hole=None, wrong_harmonic=(), wrong_early=(),
          inwin_level=None, flip=0.0):
    """A sweep file whose monitor follows a window of known edges."""
    periods = [DELAY, DELAY] + [DELAY - error for error in errors] + [DELAY] * 4
    rises = 1.05e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    t = np.arange(0.0, rises[-1] + 1e-9, STEP)

    def square(edges, widths):
        value = np.zeros_like(t)
        for edge, width in zip(edges, widths):
            value[(t >= edge) & (t < edge + width)] = VDD
        return value

    line = rises[2:-1]
    tap0 = line + INSERTION
    tap10 = tap0 + DELAY
    widths = np.array(periods[2:]) / 2
    inwin = np.zeros_like(t)
    early = np.zeros_like(t)
    harmonic = np.full_like(t, VDD)
    # The two trailing events lie at lock and are read like the others
    for k, error in enumerate(list(errors) + [0.0, 0.0]):
        settled = max(tap10[k], tap0[k + 1]) + 0.3e-9
        later = t >= settled
        inside = -early_edge < error < late_edge and k != hole
        inwin[later] = VDD if inside else 0.0
        early[later] = VDD if (error < flip) != (k in wrong_early) else 0.0
        harmonic[later] = VDD if k in wrong_harmonic else 0.0
    if inwin_level is not None:
        k, value = inwin_level
        settled = max(tap10[k], tap0[k + 1]) + 0.3e-9
        inwin[t >= settled] = value
    columns = {
        "time": t,
        "v(tap0)": square(tap0, widths),
        "v(tap10)": square(tap10, widths),
        "v(inwin)": inwin,
        "v(early)": early,
        "v(harmonic)": harmonic,
    }
    write_wrdata(path, columns)


def test_known_window(run_dir, capsys):
    sweep(run_dir / "sweep.txt", plan_errors(step=4))
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert found["window_early_ps"] == pytest.approx(70, abs=2.5)
    assert found["window_late_ps"] == pytest.approx(90, abs=2.5)
    assert found["window_center_ps"] == pytest.approx(10, abs=2.5)
    assert found["harmonic_errors"] == 0
    assert found["early_errors"] == 0


def test_sides_follow_the_sign_of_the_error(run_dir, capsys):
    sweep(run_dir / "sweep.txt", list(reversed(plan_errors(step=4))), early_edge=95e-12, late_edge=55e-12)
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert found["window_early_ps"] == pytest.approx(95, abs=2.5)
    assert found["window_late_ps"] == pytest.approx(55, abs=2.5)


def test_events_read_the_error_of_each_pfd_event(tmp_path):
    errors = plan_errors()
    sweep(tmp_path / "sweep.txt", errors)
    waves = post_monitor.measure.read_wrdata(tmp_path / "sweep.txt")
    error, inwin, early, harmonic = post_monitor.events(waves, VDD)
    assert error[:len(errors)] == pytest.approx(errors, abs=1.5 * STEP)
    assert list(early[:len(errors)]) == [value < 0 for value in errors]


@pytest.mark.parametrize("order", [1, -1])
def test_window_edges_in_either_order(order):
    error = np.array([-300, -120, -80, -60, 0, 50, 90, 110, 300])[::order] * 1e-12
    inwin = np.abs(error) < np.where(error < 0, 70e-12, 100e-12)
    early, late = post_monitor.window_edges(error, inwin)
    assert early == pytest.approx(70e-12)
    assert late == pytest.approx(100e-12)


def test_inwin_high_far_out_widens_the_window():
    error = np.array([-300, -100, -60, 0, 60, 100, 200, 300]) * 1e-12
    inwin = np.array([False, False, True, True, True, False, True, False])
    with pytest.raises(MeasureError, match="late side"):
        post_monitor.window_edges(error, inwin)
    inwin[5] = True
    assert post_monitor.window_edges(error, inwin)[1] == pytest.approx(250e-12)


def test_hole_in_the_window_fails(run_dir):
    errors = plan_errors()
    sweep(run_dir / "sweep.txt", errors, hole=int(np.argmin(np.abs(np.array(errors) - 52e-12))))
    with pytest.raises(MeasureError, match="late side"):
        post_monitor.report()


def test_inwin_high_at_every_event_fails():
    error = np.array([-300, -50, 50, 300]) * 1e-12
    with pytest.raises(MeasureError, match="every event"):
        post_monitor.window_edges(error, np.ones(4, dtype=bool))


def test_sweep_without_far_events_fails(run_dir):
    sweep(run_dir / "sweep.txt", plan_errors(far=200))
    with pytest.raises(MeasureError, match="250 ps"):
        post_monitor.report()


def test_pattern_errors_are_counted(run_dir, capsys):
    errors = plan_errors()
    near = lambda value: int(np.argmin(np.abs(np.array(errors) - value)))
    sweep(run_dir / "sweep.txt", errors, wrong_harmonic=(0, near(-100e-12)), flip=-45e-12)
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert found["harmonic_errors"] == 2
    assert found["early_errors"] == 1
    assert found["early_flip_ps"] == pytest.approx(-46, abs=0.5)


@pytest.mark.parametrize("flip", [-12e-12, 8e-12])
def test_known_flip(run_dir, capsys, flip):
    sweep(run_dir / "sweep.txt", plan_errors(low=2, step=4), flip=flip)
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert found["early_flip_ps"] == pytest.approx(flip * 1e12, abs=0.5)
    assert found["early_errors"] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_flip_in_either_order(order):
    error = np.array([-300, -40, -14, -10, -6, 2, 30, 300])[::order] * 1e-12
    assert post_monitor.early_flip(error, error < -12e-12) == pytest.approx(-12e-12)
    assert post_monitor.early_flip(error, error < 0) == pytest.approx(-2e-12)


def test_flip_takes_a_narrow_interleave():
    error = np.array([-30, -10, -2, -1, 1, 10, 30]) * 1e-12
    early = np.array([True, True, False, True, False, False, False])
    assert post_monitor.early_flip(error, early) == pytest.approx(-1.5e-12)


def test_flip_fails_on_several_sign_changes(run_dir):
    errors = plan_errors(low=2, step=4)
    near = lambda value: int(np.argmin(np.abs(np.array(errors) - value)))
    sweep(run_dir / "sweep.txt", errors, wrong_early=(near(34e-12),))
    with pytest.raises(MeasureError, match="interleave"):
        post_monitor.report()


@pytest.mark.parametrize("level", [True, False])
def test_flip_fails_without_a_sign_change(level):
    error = np.array([-300, -50, 50, 300]) * 1e-12
    with pytest.raises(MeasureError, match="never flips"):
        post_monitor.early_flip(error, np.full(4, level))


def test_flip_fails_on_early_of_the_wrong_sense():
    error = np.array([-300, -50, 50, 300]) * 1e-12
    with pytest.raises(MeasureError, match="later"):
        post_monitor.early_flip(error, error > 0)


def test_flip_fails_on_unequal_input():
    with pytest.raises(MeasureError, match="equal"):
        post_monitor.early_flip(np.array([-50e-12, 50e-12]), np.array([True]))
    with pytest.raises(MeasureError, match="equal"):
        post_monitor.early_flip(np.array([]), np.array([], dtype=bool))


def test_harmonic_is_judged_only_near_lock():
    error = np.array([-200, -100, 0, 100, 200]) * 1e-12
    harmonic = np.array([True, False, False, False, True])
    early = error < 0
    assert post_monitor.pattern_errors(error, early, harmonic) == (0, 0)
    assert post_monitor.pattern_errors(error, ~early, ~harmonic) == (3, 4)


def test_output_between_levels_fails(run_dir):
    sweep(run_dir / "sweep.txt", plan_errors(), inwin_level=(6, 0.9))
    with pytest.raises(MeasureError, match="not a logic level"):
        post_monitor.report()


def test_missing_column_fails(run_dir):
    path = run_dir / "sweep.txt"
    sweep(path, plan_errors())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(harmonic\\)"):
        post_monitor.report()


def test_missing_early_fails(run_dir):
    path = run_dir / "sweep.txt"
    sweep(path, plan_errors())
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("v(early)")
    path.write_text("\n".join(" ".join(line[:column] + line[column + 1:]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(early\\)"):
        post_monitor.report()


def test_garbled_file_fails(run_dir):
    path = run_dir / "sweep.txt"
    sweep(path, plan_errors())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_monitor.report()


def test_missing_file_fails(run_dir):
    with pytest.raises(OSError):
        post_monitor.report()
