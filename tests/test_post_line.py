import numpy as np
import pytest

from etalon import post_line
from etalon.measure import MeasureError

PERIOD = 2e-9


# SWEEP FILES

def write_sweep(path, rows):
    path.write_text("".join(f"{band} {vctrl} {delay}\n" for band, vctrl, delay in rows))
    return path


def two_band_rows(slow_low=1.5, slow_high=3.0):
    return [(0, 0.60, 2.0), (0, 0.85, 1.4), (0, 1.05, 1.0),
            (1, 0.60, slow_high), (1, 0.85, 2.1), (1, 1.05, slow_low)]


def test_sweep_ranges_and_extremes(tmp_path):
    rows = post_line.read_sweep(write_sweep(tmp_path / "s.txt", two_band_rows()))
    assert post_line.band_ranges(rows) == {0: (1.0, 2.0, False), 1: (1.5, 3.0, False)}
    assert post_line.delay_extremes(rows) == (1.0, 3.0)


def test_overlap_is_share_of_narrower_band():
    # shared 0.5 ns of a 1.0 ns and a 1.5 ns range
    assert post_line.band_overlap_pct({0: (1.0, 2.0), 1: (1.5, 3.0)}) == pytest.approx(50.0)


@pytest.mark.parametrize("ranges", [
    {0: (1.0, 2.0), 1: (1.5, 3.0), 2: (2.8, 3.8)},
    {0: (1.0, 2.0), 1: (1.8, 3.0), 2: (2.5, 4.0)},
])
def test_overlap_takes_the_worst_pair_in_either_order(ranges):
    # pairs give 50% and 20% of the narrower range, in one order and the other
    assert post_line.band_overlap_pct(ranges) == pytest.approx(20.0)


def test_gap_between_bands_is_negative():
    assert post_line.band_overlap_pct({0: (1.0, 2.0), 1: (2.5, 3.5)}) == pytest.approx(-50.0)


def test_failed_window_end_fails(tmp_path):
    rows = two_band_rows()
    rows[3] = (1, 0.60, -1)
    parsed = post_line.read_sweep(write_sweep(tmp_path / "s.txt", rows))
    with pytest.raises(MeasureError):
        post_line.band_ranges(parsed)


def three_band_rows():
    return [(0, 0.60, 2.0), (0, 0.85, 1.4), (0, 1.05, 1.0),
            (1, 0.60, "stalled"), (1, 0.70, 3.0), (1, 0.85, 2.1), (1, 1.05, 1.5),
            (2, 0.60, 6.0), (2, 0.85, 3.0), (2, 1.05, 2.2)]


def test_stalled_slow_end_gives_a_lower_bound(tmp_path):
    rows = post_line.read_sweep(write_sweep(tmp_path / "s.txt", three_band_rows()))
    ranges = post_line.band_ranges(rows)
    assert ranges[1] == (1.5, 3.0, True)
    # band 1 slower than band 0: 0.5 of band 0's 1.0 ns; band 1 faster than
    # band 2: 0.8 of band 2's 3.8 ns, since band 1's width is unknown
    assert post_line.band_overlap_pct(ranges) == pytest.approx(100 * 0.8 / 3.8)
    assert post_line.delay_extremes(rows) == (1.0, 6.0)


def test_stalled_fast_end_fails(tmp_path):
    rows = three_band_rows()
    rows[6] = (1, 1.05, "stalled")
    parsed = post_line.read_sweep(write_sweep(tmp_path / "s.txt", rows))
    with pytest.raises(MeasureError):
        post_line.band_ranges(parsed)


def test_two_stalled_neighbours_fail():
    with pytest.raises(MeasureError):
        post_line.band_overlap_pct({0: (1.0, 2.0), 1: (1.5, 3.0, True), 2: (2.2, 4.0, True)})


@pytest.mark.parametrize("text", ["", "0 0.6\n", "0 0.6 abc\n", "0 0.6 nan\n", "0 0.6 inf\n",
                                  "0 0.6 Stalled\n"])
def test_garbled_sweep_fails(tmp_path, text):
    path = tmp_path / "s.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        post_line.read_sweep(path)


# TAP SPACING

def tap_times(errors, cycles=8, first=1e-9, step=0.2e-9):
    """Rising edges of taps 0..10: tap k at k*step after tap 0, plus errors[k]."""
    return [first + k * step + errors.get(k, 0.0) + PERIOD * np.arange(cycles) for k in range(11)]


def test_chain_ignores_a_start_up_edge_on_one_tap():
    times = tap_times({})
    times[5] = np.concatenate(([0.5e-9], times[5]))
    chained = post_line.chain_taps(times)
    assert all(np.allclose(a, b) for a, b in zip(chained, tap_times({})))


def test_chain_drops_an_edge_lost_inside_the_line():
    times = tap_times({})
    times[7] = times[7][1:]
    chained = post_line.chain_taps(times)
    assert chained[0].size == 7
    assert chained[0][0] == pytest.approx(times[0][1])


def write_taps(path, times, vdd=1.8, rise=50e-12):
    grid = np.arange(0, 20e-9, 5e-12)
    columns = [grid]
    for edges in times:
        wave = np.zeros_like(grid)
        for start in edges:
            # a 1 ns high pulse with linear edges
            wave += np.clip((grid - start) / rise + 0.5, 0, 1) - np.clip((grid - start - 1e-9) / rise + 0.5, 0, 1)
        columns.append(vdd * wave)
    header = "time " + " ".join(f"v(tap{k})" for k in range(len(times)))
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


@pytest.mark.parametrize("error", [12e-12, -7e-12])
def test_tap_error_from_file_has_size_and_sign(tmp_path, error):
    path = write_taps(tmp_path / "taps.txt", tap_times({4: error}))
    assert post_line.tap_error_from_file(path, 1.8, skip=1) == pytest.approx(error, abs=0.5e-12)


def test_missing_tap_fails(tmp_path):
    path = write_taps(tmp_path / "taps.txt", tap_times({})[:10])
    with pytest.raises(MeasureError):
        post_line.tap_error_from_file(path, 1.8)


# DATA REPLICA

def ramps(t, rises, falls, vdd, edge=50e-12):
    """High pulses with linear edges, crossing half supply exactly at rises and falls."""
    wave = np.zeros_like(t)
    for rise, fall in zip(rises, falls):
        wave += np.clip((t - rise) / edge + 0.5, 0, 1) - np.clip((t - fall) / edge + 0.5, 0, 1)
    return vdd * wave


def write_replica(path, offset, stretch=(0.0, 0.0), cycles=8, first=1e-9, period=2e-9, delay=0.5e-9,
                  vdd=1.8, lost=()):
    """Tap 0 at 50%, data_in alternating 35% and 65% pulses, data_out delayed.

    data_out rises offset after tap 0 and stays high stretch[0] longer than a
    35% input pulse and stretch[1] longer than a 65% one. The pulses numbered
    in lost never reach data_out.
    """
    t = np.arange(0, first + (cycles + 1) * period, 1e-12)
    tap0 = first + period * np.arange(cycles)
    in_rise = tap0 - delay
    high = np.where(np.arange(cycles) % 2 == 0, 0.35, 0.65) * period
    in_fall = in_rise + high
    out_rise = tap0 + offset
    out_fall = in_fall + delay + offset + np.where(np.arange(cycles) % 2 == 0, *stretch)
    kept = ~np.isin(np.arange(cycles), lost)
    columns = {"time": t,
               "v(tap0)": ramps(t, tap0, tap0 + period / 2, vdd),
               "v(data_in)": ramps(t, in_rise, in_fall, vdd),
               "v(data_out)": ramps(t, out_rise[kept], out_fall[kept], vdd)}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))
    return path


@pytest.mark.parametrize("stretch", [(70e-12, 65e-12), (-4e-12, 9e-12)])
def test_replica_widths_have_size_and_sign(tmp_path, stretch):
    path = write_replica(tmp_path / "replica.txt", 3e-12, stretch)
    assert post_line.replica_widths_from_file(path, 1.8) == pytest.approx(stretch, abs=0.2e-12)
    assert post_line.replica_offset_from_file(path, 1.8) == pytest.approx(3e-12, abs=0.5e-12)


def test_replica_slower_than_a_short_pulse_is_measured(tmp_path):
    # the output rises after the 0.7 ns input pulse has already fallen
    path = write_replica(tmp_path / "replica.txt", 0.0, (20e-12, 15e-12), delay=0.9e-9)
    assert post_line.replica_widths_from_file(path, 1.8) == pytest.approx((20e-12, 15e-12), abs=0.2e-12)


def test_replica_without_data_in_fails(tmp_path):
    path = write_replica(tmp_path / "replica.txt", 0.0)
    lines = path.read_text().splitlines()
    columns = [0, 1, 3]
    path.write_text("\n".join(" ".join(line.split()[k] for k in columns) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        post_line.replica_widths_from_file(path, 1.8)


def test_too_few_replica_pulses_fail(tmp_path):
    # four pulses: two skipped, one left of each width, the last has no next rise
    path = write_replica(tmp_path / "replica.txt", 0.0, cycles=5)
    with pytest.raises(MeasureError):
        post_line.replica_widths_from_file(path, 1.8)


@pytest.mark.parametrize("lost", [[4], [4, 5, 6, 7]])
def test_lost_replica_pulses_fail(tmp_path, lost):
    # one pulse missing, then an output that stops well before the end of the run
    path = write_replica(tmp_path / "replica.txt", 0.0, lost=lost)
    with pytest.raises(MeasureError):
        post_line.replica_widths_from_file(path, 1.8)


# WHOLE RUN

def test_main_prints_every_figure(tmp_path, capsys):
    (tmp_path / "line_mode.txt").write_text("mismatch 0\nvdd 1.8\n")
    write_taps(tmp_path / "line_taps.txt", tap_times({3: 5e-12}))
    write_replica(tmp_path / "line_replica.txt", -12e-12, (6e-12, -15e-12))
    write_sweep(tmp_path / "line_sweep.txt", two_band_rows())
    post_line.main(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["tap_error_ps"]) == pytest.approx(5.0, abs=0.5)
    assert float(printed["tap_error_sys_ps"]) == pytest.approx(5.0, abs=0.5)
    assert float(printed["delay_min_ns"]) == pytest.approx(1.0)
    assert float(printed["delay_max_ns"]) == pytest.approx(3.0)
    assert float(printed["band_overlap_pct"]) == pytest.approx(50.0)
    assert float(printed["replica_offset_ps"]) == pytest.approx(-12.0, abs=1.0)
    assert float(printed["replica_width_35_ps"]) == pytest.approx(6.0, abs=0.5)
    assert float(printed["replica_width_65_ps"]) == pytest.approx(-15.0, abs=0.5)
    assert float(printed["replica_width_ps"]) == pytest.approx(-15.0, abs=0.5)


def test_stalled_point_is_never_printed_as_a_delay(tmp_path, capsys):
    (tmp_path / "line_mode.txt").write_text("mismatch 0\nvdd 1.8\n")
    write_taps(tmp_path / "line_taps.txt", tap_times({}))
    write_replica(tmp_path / "line_replica.txt", 0.0)
    write_sweep(tmp_path / "line_sweep.txt", three_band_rows())
    post_line.main(str(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    printed = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(printed["delay_max_ns"]) == pytest.approx(6.0)
    assert float(printed["band_overlap_pct"]) == pytest.approx(100 * 0.8 / 3.8, abs=0.01)
    assert "band 1 at 0.60 V: stalled, no edge reached tap 10 within the trial" in lines


def test_mismatch_run_prints_tap_error_and_replica_alone(tmp_path, capsys):
    (tmp_path / "line_mode.txt").write_text("mismatch 1\nvdd 1.8\n")
    write_taps(tmp_path / "line_taps.txt", tap_times({}))
    write_replica(tmp_path / "line_replica.txt", 15e-12)
    post_line.main(str(tmp_path))
    printed = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert printed == ["tap_error_ps", "replica_offset_ps", "replica_width_35_ps", "replica_width_65_ps",
                       "replica_width_ps"]


def test_missing_taps_file_fails(tmp_path):
    (tmp_path / "line_mode.txt").write_text("mismatch 0\nvdd 1.8\n")
    with pytest.raises(OSError):
        post_line.main(str(tmp_path))
