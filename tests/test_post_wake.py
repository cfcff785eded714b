import numpy as np
import pytest

from etalon import post_wake, wake_bench
from etalon.measure import MeasureError
from waves import VDD, figures, level, write_wrdata

PERIOD = 2e-9
STEP = 10e-12


def line_edges(t, starts, error):
    """tap0 and tap10 of a line that runs while start is high, tap 10 one period plus error later."""
    tap0, tap10 = [], []
    for begin, end in starts:
        edges = np.arange(begin + 1e-9, end, PERIOD)
        tap0 += [(edge, edge + PERIOD / 2) for edge in edges]
        tap10 += [(edge + PERIOD + error, edge + 1.5 * PERIOD + error) for edge in edges]
    return level(t, tap0), level(t, tap10)


def standby_waves(error=20e-12, bias_off=452e-9, relock=700e-9, band1=None, vctrl_step=0.0):
    t = np.arange(0, 900e-9, STEP)
    starts = [(200e-9, 436e-9), (632e-9, 900e-9)]
    tap0, tap10 = line_edges(t, starts, error)
    vctrl = np.where(t < 500e-9, 0.84, 0.84 + vctrl_step)
    lock_spans = [(300e-9, 420e-9)] + ([(relock, 900e-9)] if relock else [])
    return {
        "time": t,
        "v(tap0)": tap0,
        "v(tap10)": tap10,
        "v(vctrl)": vctrl,
        "v(band0)": level(t, [(0, 900e-9)]),
        "v(band1)": level(t, band1 or []),
        "v(start)": level(t, starts),
        "v(pump_en)": level(t, [(216e-9, 420e-9), (648e-9, 900e-9)]),
        "v(bias_en)": level(t, [(150e-9, bias_off), (610e-9, 900e-9)]),
        "v(lock)": level(t, lock_spans, 1.0),
        "v(standby)": level(t, [(400e-9, 600e-9)], 1.0),
    }


def pause_waves(error=20e-12, periods=1):
    t = np.arange(0, 900e-9, STEP)
    starts = [(200e-9, 420e-9), (600e-9, 900e-9)]
    tap0, tap10 = line_edges(t, starts, error + (periods - 1) * PERIOD)
    return {
        "time": t,
        "v(tap0)": tap0,
        "v(tap10)": tap10,
        "v(start)": level(t, starts),
        "v(pump_en)": level(t, [(216e-9, 420e-9), (616e-9, 900e-9)]),
        "v(ref_ok)": level(t, [(150e-9, 420e-9), (460e-9, 900e-9)]),
        "v(lock)": level(t, [(300e-9, 420e-9), (700e-9, 900e-9)], 1.0),
    }


def run_waves(pump_off=820e-9):
    """One run: first lock, a reference pause and relock, then standby from that lock and the wake."""
    t = np.arange(0, 1300e-9, STEP)
    starts = [(200e-9, 420e-9), (600e-9, pump_off + 16e-9), (1032e-9, 1300e-9)]
    tap0, tap10 = line_edges(t, starts, 20e-12)
    return {
        "time": t,
        "v(tap0)": tap0,
        "v(tap10)": tap10,
        "v(vctrl)": np.full_like(t, 0.84),
        "v(band0)": level(t, [(0, 1300e-9)]),
        "v(band1)": level(t, []),
        "v(start)": level(t, starts),
        "v(pump_en)": level(t, [(216e-9, 420e-9), (616e-9, pump_off), (1048e-9, 1300e-9)]),
        "v(bias_en)": level(t, [(150e-9, pump_off + 32e-9), (1010e-9, 1300e-9)]),
        "v(ref_ok)": level(t, [(150e-9, 420e-9), (460e-9, 1300e-9)]),
        "v(lock)": level(t, [(300e-9, 420e-9), (700e-9, pump_off), (1100e-9, 1300e-9)], 1.0),
        "v(standby)": level(t, [(pump_off - 20e-9, 1000e-9)], 1.0),
    }


def test_standby_run_relocks(capsys):
    post_wake.standby_run(standby_waves(), VDD)
    found = figures(capsys.readouterr().out)
    assert found["relocked"] == 1
    assert found["band"] == 1
    assert found["lock_cycles"] == pytest.approx(50, abs=0.1)
    assert found["worst_error_ps"] == pytest.approx(20, abs=1)


def test_standby_run_misses_bias_cut_with_the_pump(capsys):
    post_wake.standby_run(standby_waves(bias_off=425e-9), VDD)
    assert figures(capsys.readouterr().out)["relocked"] == 0


def test_standby_run_misses_a_wake_before_two_logic_cycles_parked(capsys):
    post_wake.standby_run(standby_waves(bias_off=590e-9), VDD)
    out = capsys.readouterr().out
    assert "standby, parked: MISSED" in out
    assert figures(out)["relocked"] == 0


def test_standby_run_misses_a_lost_band(capsys):
    post_wake.standby_run(standby_waves(band1=[(500e-9, 900e-9)]), VDD)
    assert figures(capsys.readouterr().out)["relocked"] == 0


def test_standby_run_misses_a_drooping_vctrl(capsys):
    post_wake.standby_run(standby_waves(vctrl_step=-0.03), VDD)
    found = figures(capsys.readouterr().out)
    assert found["relocked"] == 0
    assert found["vctrl_step_mv"] == pytest.approx(-30)


def test_standby_run_misses_a_large_error(capsys):
    post_wake.standby_run(standby_waves(error=150e-12), VDD)
    assert figures(capsys.readouterr().out)["relocked"] == 0


def test_standby_run_without_relock(capsys):
    post_wake.standby_run(standby_waves(relock=None), VDD)
    found = figures(capsys.readouterr().out)
    assert found["relocked"] == 0
    assert "lock_cycles" not in found


def test_pause_run_relocks_at_one_period(capsys):
    post_wake.pause_run(pause_waves(), VDD)
    found = figures(capsys.readouterr().out)
    assert found["pause_relocked"] == 1
    assert found["pause_delay_periods"] == pytest.approx(1.01, abs=0.001)


def test_pause_run_misses_a_lock_at_two_periods(capsys):
    post_wake.pause_run(pause_waves(periods=2), VDD)
    found = figures(capsys.readouterr().out)
    assert found["pause_relocked"] == 0
    assert found["pause_delay_periods"] == pytest.approx(2.01, abs=0.001)


def test_pause_before_lock_fails():
    waves = pause_waves()
    waves["v(lock)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError):
        post_wake.pause_run(waves, VDD)


def test_one_run_gives_both_proofs(capsys):
    waves = run_waves()
    post_wake.pause_run(waves, VDD)
    post_wake.standby_run(waves, VDD)
    found = figures(capsys.readouterr().out)
    assert found["pause_relocked"] == 1
    assert found["relocked"] == 1
    assert found["lock_cycles"] == pytest.approx(50, abs=0.1)


def test_pause_misses_a_standby_inside_its_judged_cycles(capsys):
    post_wake.pause_run(run_waves(pump_off=720e-9), VDD)
    assert figures(capsys.readouterr().out)["pause_relocked"] == 0


def test_standby_run_returns_the_held_band():
    assert post_wake.standby_run(run_waves(), VDD) == 1


# THE BENCH AGAINST THE PICK

def fake_bench(tmp_path, monkeypatch, picked):
    write_wrdata(tmp_path / "wake.txt", run_waves())
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(wake_bench, "compile_host", lambda workdir: workdir / "host.vvp")
    monkeypatch.setattr(wake_bench.band_pick, "pick", lambda: picked)
    decks = []

    def run(deck, variable, post, may_fail, edit=None, **options):
        decks.append(edit(deck.read_text()))
        return []

    monkeypatch.setattr(wake_bench.split_bench, "run", run)
    return decks


def test_wake_bench_runs_in_the_picked_band(tmp_path, monkeypatch, capsys):
    decks = fake_bench(tmp_path, monkeypatch, 1)
    assert wake_bench.main() == 0
    assert figures(capsys.readouterr().out)["band"] == 1
    assert ".param per=2n vc0=0.85 b0=1 b1=0 " in decks[0]
    assert str(tmp_path / "host.vvp") in decks[0] and "$RUN" not in decks[0]


def test_wake_bench_fails_on_a_band_other_than_the_pick(tmp_path, monkeypatch, capsys):
    fake_bench(tmp_path, monkeypatch, 3)
    assert wake_bench.main() == 1
    assert "band_pick.pick() gave 3" in capsys.readouterr().err
