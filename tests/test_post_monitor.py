import numpy as np
import pytest

from etalon import post_monitor
from etalon.measure import MeasureError
from waves import VDD, figures, write_wrdata

DELAY = 2.0e-9
INSERTION = 0.5e-9
STEP = 2e-12


def plan_errors(low=40, high=160, step=6, far=300, zero=(0, 5, -5, 10, -10, 15, -15, 18, -18), lead=3):
    errors = [0] * lead + [*zero, far, -far]
    for size in range(low, high + 1, step):
        errors += [size, -size]
    return [value * 1e-12 for value in errors]


def sweep(path, errors, early_edge=70e-12, late_edge=90e-12, hole=None, wrong_harmonic=(), wrong_early=(),
          inwin_level=None, flip=0.0, inner_edge=None):
    """A sweep file whose monitor follows a window of known edges.

    With inner_edge, inwin reads high only from that line-late error to
    late_edge, a window with a hole at zero error.
    """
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
        if inner_edge is not None:
            inside = inner_edge < error < late_edge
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


WINDOWS = {400: (88e-12, 110e-12), 500: (70e-12, 90e-12), 600: (58e-12, 75e-12)}


def sweeps(folder, errors=None, windows=WINDOWS, rates=post_monitor.RATES, changes=None):
    """A sweep file for each rate with its window; changes = {rate: keywords of sweep() for that rate}."""
    for rate in rates:
        early_edge, late_edge = windows[rate]
        keywords = dict((changes or {}).get(rate, {}))
        rate_errors = keywords.pop("errors", plan_errors(step=4) if errors is None else errors)
        sweep(folder / f"sweep_{rate}.txt", rate_errors, early_edge=early_edge, late_edge=late_edge, **keywords)


def test_known_window(run_dir, capsys):
    sweeps(run_dir)
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert found["window_early_ps"] == pytest.approx(70, abs=2.5)
    assert found["window_late_ps"] == pytest.approx(90, abs=2.5)
    assert found["window_center_ps"] == pytest.approx(10, abs=2.5)
    assert found["harmonic_errors"] == 0
    assert found["early_errors"] == 0
    for rate in (400, 600):
        assert found[f"window_early_{rate}_ps"] == pytest.approx(WINDOWS[rate][0] * 1e12, abs=2.5)
        assert found[f"window_late_{rate}_ps"] == pytest.approx(WINDOWS[rate][1] * 1e12, abs=2.5)
        assert found[f"early_flip_{rate}_ps"] == pytest.approx(0, abs=3)
    # three at lock, the nine of the zero cluster and the two trailing
    assert [found[f"zero_events_{rate}"] for rate in post_monitor.RATES] == [14, 14, 14]
    assert found["zero_misses"] == 0
    assert "window_early_500_ps" not in found


def test_sides_follow_the_sign_of_the_error(run_dir, capsys):
    sweeps(run_dir, list(reversed(plan_errors(step=4))), windows=dict.fromkeys(post_monitor.RATES, (95e-12, 55e-12)))
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert found["window_early_ps"] == pytest.approx(95, abs=2.5)
    assert found["window_late_ps"] == pytest.approx(55, abs=2.5)


def test_hole_at_zero_error_at_one_rate(run_dir, capsys):
    # inwin at 600 MHz only from +34 to +85 ps, as at ss
    sweeps(run_dir, windows={**WINDOWS, 600: (0.0, 85e-12)}, changes={600: {"inner_edge": 34e-12}})
    post_monitor.report()
    out, err = capsys.readouterr()
    found = figures(out)
    assert found["zero_misses_600"] == found["zero_events_600"] == 14
    assert found["zero_misses_400"] == found["zero_misses_500"] == 0
    assert found["zero_misses"] == 14
    assert found["window_early_ps"] == pytest.approx(70, abs=2.5)
    assert found["window_early_400_ps"] == pytest.approx(88, abs=2.5)
    assert "window_early_600_ps" not in found and "window_late_600_ps" not in found
    assert "monitor at 600 MHz: no window edges" in err and "early side" in err


def test_zero_misses_count_only_events_near_zero():
    error = np.array([-300, -25, -20, -12, -3, 0, 4, 15, 20, 21, 300]) * 1e-12
    inwin = np.array([False, False, True, False, True, True, False, True, True, False, False])
    assert post_monitor.zero_misses(error, inwin) == (7, 2)
    assert post_monitor.zero_misses(error[::-1], inwin[::-1]) == (7, 2)


@pytest.mark.parametrize("error", [
    [-300, -30, -20, -10, 10, 20, 30, 300],
    [-300, -15, -6, 0, 300],
])
def test_zero_misses_fail_without_events_about_zero(error):
    error = np.array(error) * 1e-12
    with pytest.raises(MeasureError, match="within 20 ps"):
        post_monitor.zero_misses(error, np.ones(error.size, dtype=bool))


def test_sweep_without_zero_events_fails_after_the_other_figures(run_dir, capsys):
    sweeps(run_dir, changes={400: {"errors": plan_errors(step=4, zero=(), lead=0)}})
    with pytest.raises(MeasureError, match="at 400 MHz the sweep has"):
        post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert "zero_misses" not in found and "zero_misses_400" not in found
    assert found["zero_misses_500"] == 0
    assert found["window_late_ps"] == pytest.approx(90, abs=2.5)


def test_missing_sweep_at_one_rate_fails(run_dir):
    sweeps(run_dir, rates=(400, 500))
    with pytest.raises(OSError):
        post_monitor.report()


def test_figure_names_by_rate():
    assert post_monitor.name("window_late", 500, "_ps") == "window_late_ps"
    assert post_monitor.name("window_late", 600, "_ps") == "window_late_600_ps"
    assert post_monitor.name("harmonic_errors", 400) == "harmonic_errors_400"


def test_events_read_the_error_of_each_pfd_event(tmp_path):
    errors = plan_errors()
    sweep(tmp_path / "sweep.txt", errors)
    waves = post_monitor.measure.read_wrdata(tmp_path / "sweep.txt")
    error, inwin, early, harmonic = post_monitor.events(waves, VDD)
    assert error[:len(errors)] == pytest.approx(errors, abs=1.5 * STEP)
    assert list(early[:len(errors)]) == [value < 0 for value in errors]


@pytest.mark.parametrize("order", [1, -1])
def test_window_edges_in_either_order(order):
    error = np.array([-300, -120, -74, -66, 0, 50, 96, 104, 300])[::order] * 1e-12
    inwin = np.abs(error) < np.where(error < 0, 70e-12, 100e-12)
    early, late = post_monitor.window_edges(error, inwin)
    assert early == pytest.approx(70e-12)
    assert late == pytest.approx(100e-12)


def test_inwin_high_far_out_widens_the_window():
    error = np.array([-300, -100, -66, -60, 0, 60, 100, 200, 210, 300]) * 1e-12
    inwin = np.array([False, False, False, True, True, True, False, True, False, False])
    with pytest.raises(post_monitor.NoFigure, match="late side"):
        post_monitor.window_edges(error, inwin)
    inwin[6] = True
    assert post_monitor.window_edges(error, inwin)[1] == pytest.approx(205e-12)


def test_edge_between_events_far_apart_is_not_found():
    error = np.array([-300, -80, -70, 0, 60, 100, 300]) * 1e-12
    inwin = np.array([False, False, True, True, True, False, False])
    with pytest.raises(post_monitor.NoFigure, match="late edge lies between 60.0 and 100.0 ps"):
        post_monitor.window_edges(error, inwin)


def test_side_that_never_reads_inside_has_no_edge():
    error = np.array([-300, -80, -40, -10, 10, 40, 80, 300]) * 1e-12
    with pytest.raises(post_monitor.NoFigure, match="low at every event on the early side"):
        post_monitor.window_edges(error, error > 30e-12)


def test_hole_in_the_window_leaves_out_its_edges(run_dir, capsys):
    errors = plan_errors()
    hole = int(np.argmin(np.abs(np.array(errors) - 52e-12)))
    sweeps(run_dir, changes={500: {"errors": errors, "hole": hole}})
    post_monitor.report()
    out, err = capsys.readouterr()
    found = figures(out)
    assert "window_late_ps" not in found and "window_early_ps" not in found
    assert found["zero_misses"] == 0 and "window_late_600_ps" in found
    assert "monitor at 500 MHz: no window edges" in err and "late side" in err


def test_inwin_high_at_every_event_fails():
    error = np.array([-300, -50, 50, 300]) * 1e-12
    with pytest.raises(post_monitor.NoFigure, match="every event"):
        post_monitor.window_edges(error, np.ones(4, dtype=bool))


def test_sweep_without_far_events_fails(run_dir):
    sweeps(run_dir, changes={600: {"errors": plan_errors(far=200)}})
    with pytest.raises(MeasureError, match="250 ps"):
        post_monitor.report()


def test_pattern_errors_are_counted(run_dir, capsys):
    errors = plan_errors()
    near = lambda value: int(np.argmin(np.abs(np.array(errors) - value)))
    sweeps(run_dir, changes={500: {"errors": errors, "wrong_harmonic": (0, near(-100e-12)), "flip": -45e-12}})
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    assert found["harmonic_errors"] == 2
    assert found["early_errors"] == 1
    assert found["early_flip_ps"] == pytest.approx(-43, abs=1.5)
    assert found["harmonic_errors_400"] == found["early_errors_600"] == 0


@pytest.mark.parametrize("flip", [-12e-12, 8e-12])
def test_known_flip(run_dir, capsys, flip):
    sweeps(run_dir, plan_errors(low=2, step=4), changes={rate: {"flip": flip} for rate in post_monitor.RATES})
    post_monitor.report()
    found = figures(capsys.readouterr().out)
    for rate in post_monitor.RATES:
        assert found[post_monitor.name("early_flip", rate, "_ps")] == pytest.approx(flip * 1e12, abs=1.5)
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


def test_flip_fails_on_several_sign_changes(run_dir, capsys):
    errors = plan_errors(low=2, step=4)
    near = lambda value: int(np.argmin(np.abs(np.array(errors) - value)))
    sweeps(run_dir, changes={400: {"errors": errors, "wrong_early": (near(34e-12),)}})
    post_monitor.report()
    out, err = capsys.readouterr()
    found = figures(out)
    assert "early_flip_400_ps" not in found and "early_flip_ps" in found
    assert "monitor at 400 MHz: no early flip" in err and "interleave" in err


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
    sweeps(run_dir, changes={600: {"inwin_level": (6, 0.9)}})
    with pytest.raises(MeasureError, match="not a logic level"):
        post_monitor.report()


def test_missing_column_fails(run_dir):
    sweeps(run_dir)
    path = run_dir / "sweep_500.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(harmonic\\)"):
        post_monitor.report()


def test_missing_early_fails(run_dir):
    sweeps(run_dir)
    path = run_dir / "sweep_500.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("v(early)")
    path.write_text("\n".join(" ".join(line[:column] + line[column + 1:]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="v\\(early\\)"):
        post_monitor.report()


def test_garbled_file_fails(run_dir):
    sweeps(run_dir)
    path = run_dir / "sweep_500.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_monitor.report()


def test_missing_file_fails(run_dir):
    with pytest.raises(OSError):
        post_monitor.report()
