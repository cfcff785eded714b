import numpy as np
import pytest

from etalon import post_ripple
from etalon.measure import MeasureError
from waves import VDD, figures, write_wrdata

PERIOD = 2e-9
RIPPLE = 20e-9
RELEASE = 32.5e-9
STOP = 141e-9


def pulses(t, rises, width, edge=50e-12):
    value = np.zeros_like(t)
    for rise in rises:
        value += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - rise - width) / edge + 0.5, 0, 1)
    return VDD * value


def record(path, shift, ripple=10e-3, release=RELEASE, drop=None, lock_error=0.0):
    """A locked run whose tap 10 follows each reference edge by 0.5 ns plus shift(t).

    Tap 0 edge k+1 comes lock_error before tap 10 edge k.
    """
    t = np.arange(0, STOP, 10e-12)
    reference = PERIOD / 2 + 50e-12 + PERIOD * np.arange(int(STOP / PERIOD))
    tap = reference[1:] + 0.5e-9 + shift(reference[1:])
    tap0 = tap - lock_error
    if drop is not None:
        tap = np.delete(tap, drop)
    columns = {
        "time": t,
        "v(refsrc)": pulses(t, reference, PERIOD / 2),
        "v(tap0)": pulses(t, np.r_[tap0[0] - PERIOD, tap0], PERIOD / 2),
        "v(tap10)": pulses(t, tap, PERIOD / 2),
        "v(pump_en)": np.where(t >= release, VDD, 0.0),
        "v(vdd_ip)": VDD + ripple * np.sin(2 * np.pi * t / RIPPLE),
        "v(vctrl)": np.full_like(t, 0.8),
    }
    write_wrdata(path, columns)


def sine(peak):
    return lambda time: peak * np.sin(2 * np.pi * time / RIPPLE)


def test_sine_displacement_gives_twice_its_peak(run_dir, capsys):
    record(run_dir / "ripple.txt", sine(6e-12))
    post_ripple.report()
    found = figures(capsys.readouterr().out)
    assert found["tap10_pp_ps"] == pytest.approx(12, rel=0.01)
    assert found["tap10_offset_ps"] == pytest.approx(500, abs=0.5)
    assert found["ripple_mv"] == pytest.approx(10, rel=0.01)


def test_static_offset_does_not_enter_peak_to_peak(run_dir, capsys):
    record(run_dir / "ripple.txt", lambda time: 80e-12 + 0 * time)
    post_ripple.report()
    found = figures(capsys.readouterr().out)
    assert found["tap10_pp_ps"] == pytest.approx(0, abs=0.05)
    assert found["tap10_offset_ps"] == pytest.approx(580, abs=0.5)


@pytest.mark.parametrize("first, second", [(9e-12, -4e-12), (-4e-12, 9e-12)])
def test_spikes_of_either_order_span_their_difference(run_dir, capsys, first, second):
    def shift(time):
        return (np.where(np.abs(time - 101.05e-9) < 1e-13, first, 0)
                + np.where(np.abs(time - 121.05e-9) < 1e-13, second, 0))
    record(run_dir / "ripple.txt", shift)
    post_ripple.report()
    assert figures(capsys.readouterr().out)["tap10_pp_ps"] == pytest.approx(13, abs=0.05)


@pytest.mark.parametrize("slope", [0.05e-12, -0.05e-12])
def test_drift_keeps_its_sign(run_dir, capsys, slope):
    record(run_dir / "ripple.txt", lambda time: slope * time / PERIOD)
    post_ripple.report()
    found = figures(capsys.readouterr().out)
    assert found["tap10_drift_ps"] == pytest.approx(slope * 10 * 1e12, rel=0.01)
    assert found["tap10_pp_ps"] == pytest.approx(abs(slope) * 19 * 1e12, rel=0.01)


def test_displacement_pairs_with_the_edge_before():
    reference = np.array([1.0, 3.0, 5.0])
    assert post_ripple.displacement(reference, [3.5, 5.2]) == pytest.approx([0.5, 0.2])
    with pytest.raises(MeasureError):
        post_ripple.displacement(reference, [0.5])


def test_missing_ripple_fails(run_dir):
    record(run_dir / "ripple.txt", sine(6e-12), ripple=5e-3)
    with pytest.raises(MeasureError):
        post_ripple.report()


def test_window_before_settling_fails(run_dir):
    record(run_dir / "ripple.txt", sine(6e-12), release=75.5e-9)
    with pytest.raises(MeasureError):
        post_ripple.report()


def test_missing_tap_edge_fails(run_dir):
    record(run_dir / "ripple.txt", sine(6e-12), drop=55)
    with pytest.raises(MeasureError):
        post_ripple.report()


@pytest.mark.parametrize("lock_error", [-30e-12, 30e-12])
def test_phase_error_keeps_its_sign(run_dir, capsys, lock_error):
    record(run_dir / "ripple.txt", sine(6e-12), lock_error=lock_error)
    post_ripple.report()
    found = figures(capsys.readouterr().out)
    assert found["phase_error_ps"] == pytest.approx(lock_error * 1e12, abs=0.5)
    assert found["tap10_pp_ps"] == pytest.approx(12, rel=0.01)


def test_unlocked_loop_fails(run_dir):
    record(run_dir / "ripple.txt", sine(6e-12), lock_error=700e-12)
    with pytest.raises(MeasureError):
        post_ripple.report()


def test_missing_file_fails(run_dir):
    with pytest.raises(OSError):
        post_ripple.report()


def test_garbled_file_fails(run_dir):
    record(run_dir / "ripple.txt", sine(6e-12))
    lines = (run_dir / "ripple.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (run_dir / "ripple.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post_ripple.report()


def test_missing_column_fails(run_dir):
    record(run_dir / "ripple.txt", sine(6e-12))
    text = (run_dir / "ripple.txt").read_text().replace("v(pump_en)", "v(pump)", 1)
    (run_dir / "ripple.txt").write_text(text)
    with pytest.raises(MeasureError):
        post_ripple.report()
