import numpy as np
import pytest

from etalon import post_loop
from waves import VDD, write_wrdata


def pulses(t, rises, width):
    value = np.zeros_like(t)
    for start in rises:
        value[(t >= start) & (t < start + width)] = VDD
    return value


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
