import numpy as np
import pytest

from etalon import coldstart_bench
from etalon.measure import MeasureError
from waves import VDD, level

PERIOD = coldstart_bench.PERIOD
STEP = 10e-12


def cold_waves(error=20e-12, lock_at=400e-9, fail_at=None, band=(0, 0), end=600e-9):
    """A line started at 300 ns whose tap 10 lags the next tap 0 by error (a whole number of steps), lock at lock_at."""
    t = np.arange(0, end, STEP)
    edges = np.arange(301e-9, end, PERIOD)
    tap0 = level(t, [(edge, edge + PERIOD / 2) for edge in edges])
    tap10 = level(t, [(edge + PERIOD + error, edge + 1.5 * PERIOD + error) for edge in edges])
    return {
        "time": t,
        "v(tap0)": tap0,
        "v(tap10)": tap10,
        "v(vctrl)": np.where(t < 350e-9, 0.85, 0.97),
        "v(band0)": level(t, [(0, end)] if band[0] else []),
        "v(band1)": level(t, [(0, end)] if band[1] else []),
        "v(start)": level(t, [(300e-9, end)]),
        "v(lock)": level(t, [(lock_at, end)] if lock_at else [], 1.0),
        "v(cal_fail)": level(t, [(fail_at, end)] if fail_at else [], 1.0),
    }


def test_lock_figures_of_a_known_run():
    found = coldstart_bench.lock_figures(cold_waves(), VDD)
    assert found["lock_cycles"] == pytest.approx(400e-9 / PERIOD, abs=0.02)
    assert found["band"] == 0
    assert found["vctrl_lock"] == pytest.approx(0.97)
    assert found["lock_error_ps"] == pytest.approx(20.0, abs=0.5)


@pytest.mark.parametrize("error", [-40e-12, 30e-12])
def test_error_keeps_its_sign(error):
    assert coldstart_bench.lock_figures(cold_waves(error=error), VDD)["lock_error_ps"] == pytest.approx(error * 1e12, abs=0.5)


@pytest.mark.parametrize("bits, band", [((1, 0), 1), ((0, 1), 2)])
def test_band_bits_in_order(bits, band):
    assert coldstart_bench.lock_figures(cold_waves(band=bits), VDD)["band"] == band


def test_cal_fail_before_lock_fails():
    with pytest.raises(MeasureError, match="cal_fail"):
        coldstart_bench.lock_figures(cold_waves(lock_at=None, fail_at=500e-9), VDD)


def test_no_lock_fails():
    with pytest.raises(MeasureError, match="no lock flag"):
        coldstart_bench.lock_figures(cold_waves(lock_at=None), VDD)


def test_too_few_cycles_after_lock_fail():
    with pytest.raises(MeasureError, match="judged"):
        coldstart_bench.lock_figures(cold_waves(lock_at=560e-9), VDD)


def test_missing_trace_fails():
    waves = cold_waves()
    del waves["v(cal_fail)"]
    with pytest.raises(MeasureError, match="cal_fail"):
        coldstart_bench.lock_figures(waves, VDD)
