import json
import math
import re

import pytest

from etalon import loopmodel, model_bench
from etalon.measure import MeasureError
from etalon.model_bench import (BenchError, Measured, bandwidth_extremes, bias_poles, line_tables, loop_rows,
                                params_at, pfd_offset, pfd_timing, pump_tables, read_rows)

POINTS = (1.05, 0.95, 0.85, 0.75, 0.65)


def write(tmp_path, text, name="rows.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def straight_measured(slope=8e-9, center=2e-9, current=30e-6, cap=2e-12, pole=1e12, offset=25e-12):
    """Four bands of one straight delay line, 0.85, 0.95, 1.05 and 1.15 times its delay."""
    vctrl = sorted(POINTS)
    bands = {band: (vctrl, [(center - slope * (v - 0.85)) * (0.85 + 0.1 * band) for v in vctrl])
             for band in range(4)}
    return Measured(bands=bands, pole_v=[0.6, 1.1], pole_hz=[pole, pole], pump_v=[0.6, 1.1],
                    pump_up=[current, current], pump_dn=[current, current], leak_v=[0.6, 1.1],
                    leak=[0.0, 0.0], cap=cap, clock_to_out=100e-12, reset_delay=150e-12,
                    offset_v=[0.6, 1.1], offset=[offset, offset])


# RESULT FILES

def test_read_rows(tmp_path):
    rows = read_rows(write(tmp_path, "0 1.05 1.44929E-09\n\n1 0.95 2e-9\n"), 3)
    assert rows == [[0.0, 1.05, 1.44929e-9], [1.0, 0.95, 2e-9]]


@pytest.mark.parametrize("text", ["0 1.05\n", "0 1.05 abc\n", "0 1.05 nan\n", "", "0 1.05 1e-9 7\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(BenchError):
        read_rows(write(tmp_path, text), 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        read_rows(tmp_path / "absent.txt", 3)


def test_line_tables_sorted_by_vctrl():
    rows = [[band, v, 1e-9 * (3 - v) * (1 + band)] for band in range(4) for v in POINTS]
    tables = line_tables(rows, POINTS)
    vctrl, delay = tables[2]
    assert vctrl == sorted(POINTS)
    assert delay[0] == pytest.approx(1e-9 * (3 - 0.65) * 3)
    assert delay[-1] == pytest.approx(1e-9 * (3 - 1.05) * 3)


def test_line_tables_drop_the_slow_end():
    rows = [[band, v, 1e-9 * (3 - v)] for band in range(4) for v in POINTS]
    rows[4][2] = -2
    rows[3][2] = -1
    vctrl, delay = line_tables(rows, POINTS)[0]
    assert vctrl == [0.85, 0.95, 1.05]
    assert delay[0] == pytest.approx(1e-9 * (3 - 0.85))


def test_line_tables_fail_on_missing_or_stalled_point():
    rows = [[band, v, 1e-9 * (3 - v)] for band in range(4) for v in POINTS]
    with pytest.raises(BenchError):
        line_tables(rows[1:], POINTS)
    stalled = [list(row) for row in rows]
    stalled[1][2] = -1
    with pytest.raises(BenchError):
        line_tables(stalled, POINTS)
    short = [list(row) for row in rows]
    for k in range(1, 5):
        short[k][2] = -2
    with pytest.raises(BenchError):
        line_tables(short, POINTS)
    odd = [list(row) for row in rows]
    odd[4][2] = -3
    with pytest.raises(BenchError):
        line_tables(odd, POINTS)
    rising = [[band, v, 1e-9 * v] for band in range(4) for v in POINTS]
    with pytest.raises(BenchError):
        line_tables(rising, POINTS)


def test_bias_pole_is_the_lower_in_both_orders():
    v, poles = bias_poles([[0.85, 16e6, 15e6], [0.65, 11e6, 12e6]])
    assert v == [0.65, 0.85]
    assert poles == [11e6, 15e6]
    with pytest.raises(BenchError):
        bias_poles([[0.85, -1, 15e6]])


def test_pump_tables_fail_on_sign():
    assert pump_tables([[0.85, 28e-6, 29e-6], [0.65, 27e-6, 30e-6]])[1] == [27e-6, 28e-6]
    with pytest.raises(BenchError):
        pump_tables([[0.85, -28e-6, 29e-6]])


def test_pfd_timing_takes_the_worse_order():
    assert pfd_timing([[290e-12, 300e-12, 200e-12], [295e-12, 310e-12, 220e-12]]) == (310e-12, 220e-12)
    assert pfd_timing([[295e-12, 310e-12, 220e-12], [290e-12, 300e-12, 200e-12]]) == (310e-12, 220e-12)
    with pytest.raises(BenchError):
        pfd_timing([[290e-12, 300e-12, -1], [290e-12, 300e-12, 200e-12]])
    with pytest.raises(BenchError):
        pfd_timing([[290e-12, 300e-12, 200e-12]])


def charge_rows(offset, vctrl=0.78, lags=(-30e-12, 0.0, 30e-12, 60e-12), current=30e-6):
    return [[vctrl, lag, current * (lag - offset), 1] for lag in lags]


@pytest.mark.parametrize("offset", [23e-12, -12e-12])
def test_pfd_offset_is_the_zero_crossing(offset):
    assert pfd_offset(charge_rows(offset)) == ([0.78], [pytest.approx(offset, abs=1e-16)])


def test_pfd_offset_on_a_bent_curve_interpolates_the_bracket():
    rows = [[0.78, 0.0, -1.2e-15, 1], [0.78, 30e-12, -0.2e-15, 1], [0.78, 60e-12, 1.0e-15, 1]]
    # 30 ps + 0.2 / 1.2 of 30 ps
    assert pfd_offset(rows)[1] == [pytest.approx(35e-12, abs=1e-16)]


def test_pfd_offset_table_in_both_orders():
    rows = charge_rows(20e-12, vctrl=0.87) + charge_rows(35e-12, vctrl=0.69)
    for order in (rows, rows[::-1]):
        points, offsets = pfd_offset(order)
        assert points == [0.69, 0.87]
        assert offsets == [pytest.approx(35e-12, abs=1e-16), pytest.approx(20e-12, abs=1e-16)]


@pytest.mark.parametrize("offset", [90e-12, -50e-12])
def test_pfd_offset_without_a_crossing_fails(offset):
    with pytest.raises(BenchError, match="one sign"):
        pfd_offset(charge_rows(offset))


def test_pfd_offset_fails_on_a_garbled_curve():
    failed = charge_rows(20e-12)
    failed[1][3] = 0
    with pytest.raises(BenchError):
        pfd_offset(failed)
    with pytest.raises(BenchError):
        pfd_offset(charge_rows(20e-12)[:1])
    falling = [[v, lag, -charge, valid] for v, lag, charge, valid in charge_rows(20e-12)]
    with pytest.raises(BenchError):
        pfd_offset(falling)


def test_params_carry_the_offset():
    params, band, vctrl = params_at(straight_measured(offset=25e-12), 500e6)
    assert params.offset == [25e-12, 25e-12]
    assert loopmodel.static_error(params, vctrl) == pytest.approx(25e-12, abs=1e-15)


# LOOP FIGURES

def closed_form_bandwidth(gain, period):
    # -3 dB of a / (z^2 - z + a), the smaller root in cos(w T)
    b = 2 * (1 + gain)
    cosine = (b - math.sqrt(b * b - 16 * gain * (2 - 2 * gain - gain ** 2))) / (8 * gain)
    return math.acos(cosine) / (2 * math.pi * period)


def test_bandwidth_of_a_straight_line_loop():
    # the tables are interpolated in log delay, which bends a straight line by about 1%
    measured = straight_measured(slope=8e-9, current=30e-6, cap=2e-12)
    (row,) = loop_rows(measured, frequencies=(500e6,))
    assert row["band"] == 1
    gain = 30e-6 * 8e-9 * 0.95 / 2e-12
    assert row["gain"] == pytest.approx(gain, rel=0.02)
    assert row["bandwidth"] == pytest.approx(closed_form_bandwidth(gain, 2e-9), rel=0.02)


def test_halved_pump_lowers_bandwidth():
    full = loop_rows(straight_measured(current=30e-6), frequencies=(500e6,))[0]["bandwidth"]
    half = loop_rows(straight_measured(current=15e-6), frequencies=(500e6,))[0]["bandwidth"]
    gain = 30e-6 * 8e-9 * 0.95 / 2e-12
    wanted = closed_form_bandwidth(gain / 2, 2e-9) / closed_form_bandwidth(gain, 2e-9)
    assert half / full == pytest.approx(wanted, rel=0.02)


def test_bandwidth_extremes_in_both_orders():
    rows = [{"frequency": 4e8, "bandwidth": 5e6}, {"frequency": 6e8, "bandwidth": 9e6}]
    assert bandwidth_extremes(rows) == (5e6, 9e6)
    assert bandwidth_extremes(rows[::-1]) == (5e6, 9e6)
    with pytest.raises(BenchError):
        bandwidth_extremes(rows + [{"frequency": 5e8, "bandwidth": None}])


def test_unreachable_lock_gives_no_bandwidth():
    (row,) = loop_rows(straight_measured(), frequencies=(5e9,))
    assert row["vctrl"] is None and row["bandwidth"] is None


def test_params_at_window_and_scale():
    measured = straight_measured()
    params, band, vctrl = params_at(measured, 500e6)
    assert params.window_early == pytest.approx(100e-12)
    slow, _, _ = params_at(measured, 500e6, delay_scale=1.25)
    assert slow.bands[band][1][0] == pytest.approx(1.25 * params.bands[band][1][0])


# DECKS

def test_compose_fills_fields(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "DECKS", tmp_path)
    write(tmp_path, "title\n.include $SIGNOFF_HEADER\nforeach b $BANDS\n", "deck.sp")
    deck = model_bench.compose("deck.sp", tmp_path / "run", {"SIGNOFF_HEADER": "/h.spice", "BANDS": "0 1"})
    assert deck.read_text() == "title\n.include /h.spice\nforeach b 0 1\n"
    with pytest.raises(BenchError):
        model_bench.compose("deck.sp", tmp_path / "run", {"BANDS": "0 1"})


def test_pump_deck_fills_both_decks(tmp_path):
    fields = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "ROOT": "/root"}
    deck = model_bench.pump_deck(tmp_path, fields, (0.87, 0.78))
    assert deck == tmp_path / "pump" / "pump.sp"
    assert "source pfd.sp" in deck.read_text()
    assert "foreach vc 0.87 0.78" in (tmp_path / "pump" / "pfd.sp").read_text()


@pytest.mark.parametrize("line", ["Error: no such vector t_ref", "doAnalyses: TRAN:  Timestep too small",
                                  "  error: syntax", "simulation(s) aborted"])
def test_deck_errors_are_fatal(line):
    log = "Note: simulation interrupted\n" + line + "\n"
    assert model_bench.FATAL.search(log)


def test_a_failed_measure_is_left_to_the_bench():
    log = ("Error: measure  tk  when(WHEN) : out of interval\n"
           " meas tran tk when v(tap5)=9.000000e-01 rise=1 td=5.7835e-09 failed!\n")
    assert not model_bench.FATAL.search(log)


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main(["model"]) == 1
    assert model_bench.main(["other"]) == 2


# RANGE AND WHAT-IF

def test_range_rows_known_answer():
    measured = straight_measured(slope=8e-9, center=2e-9)
    shortest, longest, overlap = model_bench.range_rows(measured)
    assert shortest == pytest.approx((2e-9 - 8e-9 * 0.2) * 0.85)
    assert longest == pytest.approx((2e-9 + 8e-9 * 0.2) * 1.15)
    low = [(2e-9 - 8e-9 * 0.2) * (0.85 + 0.1 * band) for band in range(4)]
    high = [(2e-9 + 8e-9 * 0.2) * (0.85 + 0.1 * band) for band in range(4)]
    expected = min(100 * (high[b] - low[b + 1]) / (high[b] - low[b]) for b in range(3))
    assert overlap == pytest.approx(expected)
    slower = model_bench.range_rows(measured, delay_scale=1.25)
    assert slower[0] == pytest.approx(1.25 * shortest)
    assert slower[2] == pytest.approx(overlap)


def test_range_overlap_takes_the_worst_pair_in_both_orders():
    measured = straight_measured()
    gap = dict(measured.bands)
    vctrl, delays = gap[3]
    gap[3] = (vctrl, [10.0 * d for d in delays])
    wide = model_bench.range_rows(Measured(**{**measured.__dict__, "bands": gap}))[2]
    assert wide < 0
    flipped = {3 - band: table for band, table in gap.items()}
    assert model_bench.range_rows(Measured(**{**measured.__dict__, "bands": flipped}))[2] == pytest.approx(wide)


def test_whatif_reads_records_and_fails_on_garbled(tmp_path):
    import json
    record = {"corner": "tt", "temp": "25", "measured": straight_measured().record()}
    good = write(tmp_path, json.dumps(record), "good.json")
    table = model_bench.whatif([good])
    assert "| tt |" in table
    garbled = write(tmp_path, '{"corner": "tt", "measured": {"bands": {}}}', "bad.json")
    assert model_bench.main(["whatif", str(garbled)]) == 1



RATIOS = """corner tt
band vctrl stage_sch_ps stage_ext_ps stage_ratio
0 0.7 250 325 1.30
0 1 100 110 1.10
1 0.7 300 390 1.30
1 1 120 132 1.10
2 0.7 350 455 1.30
2 1 140 154 1.10
3 0.7 400 520 1.30
3 1 160 176 1.10
"""


def test_ratios_scale_by_band_and_vctrl(tmp_path):
    ratios = model_bench.read_ratios(write(tmp_path, RATIOS, "ratios.txt"))
    scale = model_bench.ratio_scale(ratios["tt"])
    assert scale(0, 0.85) == pytest.approx(1.2)
    assert scale(2, 0.60) == pytest.approx(1.3)
    assert scale(3, 1.05) == pytest.approx(1.1)
    measured = straight_measured()
    scaled = model_bench.scaled_bands(measured, scale)
    vctrl, delays = measured.bands[1]
    assert scaled[1][1] == pytest.approx([scale(1, v) * d for v, d in zip(vctrl, delays)])
    shortest = model_bench.range_rows(measured, delay_scale=scale)[0]
    assert shortest == pytest.approx(1.1 * model_bench.range_rows(measured)[0])


def test_ratios_fail_without_a_table(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.read_ratios(write(tmp_path, "corner tt\nno table here\n", "ratios.txt"))


def test_whatif_at_measured_ratios(tmp_path):
    import json
    record = {"corner": "tt", "temp": "25", "measured": straight_measured().record()}
    good = write(tmp_path, json.dumps(record), "good.json")
    ratios = write(tmp_path, RATIOS, "ratios.txt")
    table = model_bench.whatif([good], ratios=model_bench.read_ratios(ratios))
    assert "| tt | extraction ratio |" in table
    other = write(tmp_path, json.dumps({**record, "corner": "ss"}), "ss.json")
    assert model_bench.main(["whatif", "--ratios", str(ratios), str(other)]) == 1

def test_condition_run_from_header_title(tmp_path):
    assert model_bench.condition_run(write(tmp_path, "* tt temp=105\n.param x=1\n", "a.spice"))
    assert not model_bench.condition_run(write(tmp_path, "* ss\n.param x=1\n", "b.spice"))
    with pytest.raises(BenchError):
        model_bench.condition_run(write(tmp_path, ".param x=1\n", "c.spice"))


# PRESET AND WINDOW

def exponential_rows(tau, level=0.85, supply=1.8, band=0.01):
    """Preset from each rail as an exponential of time constant tau."""
    return [[start, tau * math.log(abs(start - level) / band), level] for start in (0.0, supply)]


def test_preset_settling_of_an_exponential():
    settle, tau, level = model_bench.preset_settling(exponential_rows(30e-9))
    assert tau == pytest.approx(30e-9)
    assert settle == pytest.approx(30e-9 * math.log(0.95 / 0.01))
    assert level == pytest.approx(0.85)


def test_preset_settling_takes_the_slower_rail_in_both_orders():
    rows = [[0.0, 100e-9, 0.85], [1.8, 40e-9, 0.85]]
    for order in (rows, rows[::-1]):
        settle, tau, _ = model_bench.preset_settling(order)
        assert settle == pytest.approx(100e-9)
        assert tau == pytest.approx(100e-9 / math.log(85))


@pytest.mark.parametrize("rows", [
    [[0.0, -1, 0.85], [1.8, 40e-9, 0.85]],           # one rail never settled
    [[0.0, 50e-9, 0.85]],                            # one rail only
    [[0.0, 50e-9, 0.85], [0.1, 50e-9, 0.85]],         # both starts below the level
    [[0.0, 50e-9, 0.82], [1.8, 50e-9, 0.85]],         # two levels
    [[0.845, 50e-9, 0.85], [1.8, 50e-9, 0.85]],       # a start at the level
])
def test_preset_settling_fails_on_an_unusable_run(rows):
    with pytest.raises(BenchError):
        model_bench.preset_settling(rows)


def window_events(early, late, step=4e-12):
    """Monitor events (plan, lag, inside, good) stepping out to each edge and one step past it."""
    events = [(0.0, 0.0, 1, 1)]
    for sign, edge in ((-1, early), (1, late)):
        size = 20e-12
        while size < edge + step:
            events.append((sign * size, sign * size, int(size < edge), 1))
            size += step
    return events


def test_window_edges_keep_their_order():
    early, late = model_bench.window_edges(window_events(70e-12, 90e-12))
    assert early == pytest.approx(70e-12, abs=2e-12)
    assert late == pytest.approx(90e-12, abs=2e-12)
    early, late = model_bench.window_edges(window_events(90e-12, 70e-12))
    assert (early, late) == (pytest.approx(90e-12, abs=2e-12), pytest.approx(70e-12, abs=2e-12))


def test_window_edges_lie_halfway_between_inside_and_outside():
    events = [(0, 0, 1, 1), (0, 93e-12, 1, 1), (0, -80e-12, 1, 1), (0, 97e-12, 0, 1), (0, -86e-12, 0, 1),
              (0, 150e-12, 0, 1), (0, -30e-12, 1, 1)]
    assert model_bench.window_edges(events) == (pytest.approx(83e-12), pytest.approx(95e-12))


def void(events):
    return events[:3] + [(events[3][0], events[3][1], 0, 0)] + events[4:]


def inside_out(events):
    """An event well within the late edge that reads outside."""
    return events + [(60e-12, 60e-12, 0, 1)]


def no_outside(events):
    return [event for event in events if not (event[1] > 0 and event[2] == 0)]


@pytest.mark.parametrize("change", [void, inside_out, no_outside, lambda events: []])
def test_window_edges_fail_when_not_found(change):
    with pytest.raises(BenchError):
        model_bench.window_edges(change(window_events(70e-12, 90e-12)))


def test_window_edge_at_an_unresolved_read():
    events = window_events(70e-12, 90e-12, step=8e-12) + [(0, 87e-12, 0.5, 1), (0, -69e-12, 0.5, 1)]
    assert model_bench.window_edges(events, step=4e-12) == (pytest.approx(69e-12), pytest.approx(87e-12))


def test_window_edges_fail_on_a_wide_bracket_or_a_stray_mark():
    events = window_events(70e-12, 90e-12, step=8e-12)
    with pytest.raises(BenchError):
        model_bench.window_edges(events, step=4e-12)
    with pytest.raises(BenchError):
        model_bench.window_edges(window_events(70e-12, 90e-12) + [(0, 40e-12, 0.5, 1)])


def test_window_edges_fail_past_half_a_period():
    with pytest.raises(BenchError):
        model_bench.window_edges(window_events(70e-12, 90e-12), period=150e-12)


def test_monitor_bias_at_the_lock_of_the_picked_band():
    # band 1 is the slowest early band at vmid: 0.95 x 2 ns there
    measured = straight_measured()
    vctrl = model_bench.monitor_bias(measured, 1)
    params, _, _ = params_at(measured, model_bench.NOMINAL)
    assert loopmodel.line_delay(params, 1, vctrl) == pytest.approx(2e-9, rel=1e-6)
    assert 0.83 < vctrl < 0.85


@pytest.mark.parametrize("picked", [0, 2, 3])
def test_monitor_bias_takes_the_picked_band_where_the_model_picks_another(picked):
    measured = straight_measured()
    params, _, _ = params_at(measured, model_bench.NOMINAL)
    try:
        vctrl = model_bench.monitor_bias(measured, picked)
    except BenchError as error:
        assert f"in band {picked}" in str(error)
    else:
        assert loopmodel.line_delay(params, picked, vctrl) == pytest.approx(2e-9, rel=1e-6)


@pytest.mark.parametrize("picked", [0, 2, 3])
def test_model_band_notes_a_search_that_parts_from_the_pick(picked, capsys):
    model_bench.model_band(straight_measured(), picked)
    out, err = capsys.readouterr()
    assert "model_search_band = 1" in out
    assert f"ends in band 1, the logic's search on transistors in band {picked}" in err


def test_model_band_is_quiet_where_the_two_agree(capsys):
    model_bench.model_band(straight_measured(), 1)
    out, err = capsys.readouterr()
    assert "model_search_band = 1" in out and err == ""


WINDOWS = {400e6: (90e-12, 110e-12), 500e6: (70e-12, 90e-12), 600e6: (60e-12, 75e-12)}


def windowed(windows=WINDOWS, faults=None, **changes):
    measured = straight_measured()
    return Measured(**{**measured.__dict__, "window_early": windows[500e6][0], "window_late": windows[500e6][1],
                       "windows": windows, "window_faults": faults or {}, **changes})


def test_params_use_the_measured_window_and_preset():
    measured = windowed(vmid=0.86, preset_tau=15e-9, preset_settle=70e-9)
    params, _, _ = params_at(measured, 500e6)
    assert (params.window_early, params.window_late) == (pytest.approx(70e-12), pytest.approx(90e-12))
    assert (params.vmid, params.preset_tau) == (0.86, 15e-9)
    for frequency in (400e6, 600e6):
        at_rate, _, _ = params_at(measured, frequency)
        assert (at_rate.window_early, at_rate.window_late) == WINDOWS[frequency]


@pytest.mark.parametrize("frequency, early, late", [
    # 450 MHz lies 4/9 of the way in period from 500 to 400 MHz, 550 MHz 5/11 from 600 to 500 MHz
    (450e6, 70e-12 + 20e-12 * 4 / 9, 90e-12 + 20e-12 * 4 / 9),
    (550e6, 60e-12 + 10e-12 * 5 / 11, 75e-12 + 15e-12 * 5 / 11),
])
def test_window_between_rates_is_interpolated_in_period(frequency, early, late):
    assert model_bench.window_at(windowed(), frequency) == (pytest.approx(early), pytest.approx(late))


def test_window_interpolation_in_either_direction():
    # edges that shrink with the period as well as ones that grow
    falling = {400e6: (60e-12, 70e-12), 500e6: (80e-12, 90e-12), 600e6: (100e-12, 120e-12)}
    assert model_bench.window_at(windowed(falling), 450e6) == (pytest.approx(80e-12 - 20e-12 * 4 / 9),
                                                               pytest.approx(90e-12 - 20e-12 * 4 / 9))
    assert model_bench.window_at(windowed(falling), 550e6) == (pytest.approx(100e-12 - 20e-12 * 5 / 11),
                                                               pytest.approx(120e-12 - 30e-12 * 5 / 11))


def test_a_rate_without_window_edges_fails_where_it_is_needed():
    windows = {rate: edges for rate, edges in WINDOWS.items() if rate != 600e6}
    measured = windowed(windows, {600e6: "the monitor reads outside at 10.0 ps on the late side"})
    assert params_at(measured, 450e6)[0].window_early == pytest.approx(70e-12 + 20e-12 * 4 / 9)
    for frequency in (550e6, 600e6):
        with pytest.raises(BenchError, match="window at 600 MHz has no edges .the monitor reads outside"):
            params_at(measured, frequency)
    with pytest.raises(BenchError, match="window at 600 MHz has no edges"):
        loop_rows(measured)


@pytest.mark.parametrize("frequency", [350e6, 650e6])
def test_a_frequency_past_the_measured_rates_fails(frequency):
    with pytest.raises(BenchError, match="no monitor window was measured"):
        model_bench.window_at(windowed(), frequency)


def test_a_window_at_500_mhz_alone_is_not_scaled():
    measured = Measured(**{**straight_measured().__dict__, "window_early": 70e-12, "window_late": 90e-12})
    with pytest.raises(BenchError, match="500 MHz alone"):
        params_at(measured, 400e6)


def test_record_keeps_the_windows_of_each_rate():
    measured = windowed({rate: edges for rate, edges in WINDOWS.items() if rate != 600e6}, {600e6: "no edge"})
    again = Measured.from_record(json.loads(json.dumps(measured.record())))
    assert again.windows == {400e6: WINDOWS[400e6], 500e6: WINDOWS[500e6]}
    assert again.window_faults == {600e6: "no edge"}
    assert params_at(again, 450e6)[0].window_late == params_at(measured, 450e6)[0].window_late


def test_params_without_a_measured_window_keep_the_design_values():
    params, _, _ = params_at(straight_measured(), 500e6)
    assert params.window_early == params.window_late == pytest.approx(100e-12)
    assert params.vmid == 0.85


# STEP BENCH SEARCH

def test_line_tables_with_points_for_each_band():
    rows = [[0, 0.87, 1.8e-9], [0, 0.78, 2.2e-9], [1, 1.05, 1.5e-9], [1, 0.87, 2.0e-9], [1, 0.78, 2.4e-9]]
    tables = line_tables(rows, {0: (0.87, 0.78), 1: (1.05, 0.87, 0.78)}, bands=(0, 1))
    assert list(tables[0][0]) == [0.78, 0.87]
    assert list(tables[1][0]) == [0.78, 0.87, 1.05]
    with pytest.raises(BenchError):
        line_tables(rows, {0: (0.87, 0.78), 1: (1.05, 0.87, 0.78, 0.69)}, bands=(0, 1))


def test_lock_guess_on_a_band_table():
    # delay = 1.9 ns * exp(-4 (v - 0.85)), with the slope of the other points halved
    vctrl = [0.6, 0.69, 0.78, 0.87, 1.05]
    delay = [1.9e-9 * math.exp(-4 * (v - 0.85) * (1 if 0.78 <= v <= 0.87 else 0.5)) for v in vctrl]
    assert model_bench.lock_guess(vctrl, delay, period=2e-9) == pytest.approx(0.85 + math.log(1.9 / 2.0) / 4)


@pytest.mark.parametrize("period, end", [(0.5e-9, 1.05), (9e-9, 0.6)])
def test_lock_guess_is_held_at_the_table_ends(period, end):
    vctrl = [0.6, 0.78, 0.87, 1.05]
    delay = [3.5e-9, 2.4e-9, 1.8e-9, 1.3e-9]
    assert model_bench.lock_guess(vctrl, delay, period=period) == end


# STEP BENCH TABLES

def fake_decks(start_delays):
    """A stand-in for the line decks: band b's delay is start_delays[b] * exp(-4 (v - 0.85)),
    and a line slower than 5 ns stalls."""
    def run(decks, parallel=1):
        for deck in decks:
            if deck.name != "line.sp":
                continue
            text = deck.read_text()
            points = [float(v) for v in re.search(r"foreach vc (.+)", text).group(1).split()]
            rows = []
            for band in re.search(r"foreach band (.+)", text).group(1).split():
                for v in points:
                    delay = start_delays[int(band)] * math.exp(-4 * (v - 0.85))
                    rows.append(f"{band} {v} {delay if delay < 5e-9 else -1}")
            (deck.parent / "model_line.txt").write_text("\n".join(rows) + "\n")
            if "if 1 = 1" in text:
                (deck.parent / "model_poles.txt").write_text("".join(f"{v} 2e7 3e7\n" for v in points))
    return run


def fake_pump(offset_asked):
    """A stand-in for the pump deck that keeps the offset points asked for."""
    def deck(workdir, fields, offset_points):
        offset_asked.extend(offset_points)
        folder = workdir / "pump"
        folder.mkdir(parents=True, exist_ok=True)
        points = model_bench.POINTS
        (folder / "model_pump.txt").write_text("".join(f"{v} 3e-5 3e-5\n" for v in points))
        (folder / "model_leak.txt").write_text("".join(f"{v} 0\n" for v in points))
        (folder / "model_cap.txt").write_text("2e-12\n")
        (folder / "model_pfd.txt").write_text("1e-10 1e-10 1.5e-10\n1e-10 1e-10 1.5e-10\n")
        (folder / "model_offset.txt").write_text(
            "".join(f"{v} {lag} {lag * 3e-5} 1\n" for v in offset_points for lag in (-4e-11, 0, 4e-11)))
        (folder / "pump.sp").write_text("pump\n")
        return folder / "pump.sp"
    return deck


@pytest.fixture
def step_fields(run_dir):
    return {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "ROOT": str(model_bench.ROOT)}


def measure_step_with(monkeypatch, run_dir, fields, picked, start_delays, offset_asked=None):
    from etalon import band_pick

    monkeypatch.setattr(band_pick, "pick", lambda: picked)
    monkeypatch.setattr(model_bench, "run_decks", fake_decks(start_delays))
    monkeypatch.setattr(model_bench, "pump_deck", fake_pump([] if offset_asked is None else offset_asked))
    return model_bench.measure_step(run_dir, fields)


def test_step_tables_of_the_picked_band_and_its_neighbours(monkeypatch, run_dir, step_fields):
    offset_asked = []
    measured = measure_step_with(monkeypatch, run_dir, step_fields, 1, (1.6e-9, 1.9e-9, 2.2e-9, 2.5e-9),
                                 offset_asked)
    assert sorted(measured.bands) == [0, 1, 2]
    assert list(measured.bands[1][0]) == [0.69, 0.78, 0.87, 1.05]
    assert list(measured.bands[0][0]) == list(measured.bands[2][0]) == [0.78, 0.87]
    assert offset_asked == [round(0.85 + math.log(1.9 / 2.0) / 4, 2)]


def test_step_tables_follow_the_picked_band_where_the_model_picks_another(monkeypatch, run_dir, step_fields):
    measured = measure_step_with(monkeypatch, run_dir, step_fields, 2, (1.6e-9, 1.9e-9, 2.2e-9, 2.5e-9))
    assert sorted(measured.bands) == [1, 2, 3]


def test_step_lock_band_takes_its_bottom_point_where_it_is_fast(monkeypatch, run_dir, step_fields):
    measured = measure_step_with(monkeypatch, run_dir, step_fields, 0, (1.2e-9, 2.1e-9, 2.4e-9, 2.7e-9))
    assert list(measured.bands[0][0]) == [0.6, 0.69, 0.78, 0.87, 1.05]
    assert sorted(measured.bands) == [0, 1]


# WINDOW DECKS AT EACH RATE

def test_window_deck_at_a_rate(run_dir, step_fields):
    deck = model_bench.window_deck(run_dir, step_fields, 600e6, 2, 0.9512)
    text = deck.read_text()
    assert deck.parent.name == "monitor_600"
    assert "let period = 1.666666667e-09\n" in text and "tran 1.666666667e-11 $&tstop" in text
    assert "vctrl vctrl 0 0.9512\n" in text and "{0*vdd}" in text and "{1*vdd}" in text


def fake_model_decks(start_delays, windows, hole_at=None):
    """The line decks of fake_decks, the preset deck, and monitor decks whose events bracket
    each rate's window; at hole_at the late side reads outside at 10 ps."""
    line = fake_decks(start_delays)

    def run(decks, parallel=1):
        line(decks, parallel)
        for deck in decks:
            folder = deck.parent
            if deck.name == "preset.sp":
                (folder / "model_preset.txt").write_text("0 6e-8 0.85\n1.8 7e-8 0.85\n")
            elif deck.name == "monitor.sp":
                period = float(re.search(r"^let period = (\S+)$", deck.read_text(), re.MULTILINE).group(1))
                frequency = round(1 / period / 1e8) * 1e8
                events = window_events(*windows[frequency])
                if frequency == hole_at:
                    events.append((10e-12, 10e-12, 0, 1))
                (folder / "model_delay.txt").write_text(f"{period}\n")
                (folder / "model_events.txt").write_text("".join(" ".join(map(str, event)) + "\n"
                                                                  for event in events))
    return run


def measure_with(monkeypatch, run_dir, fields, hole_at=None, window_rates=model_bench.WINDOW_RATES):
    from etalon import band_pick

    picked = []

    def pick(period=band_pick.PERIOD):
        picked.append(band_pick.rate_mhz(period))
        return {"400": 2, "500": 1, "600": 0}[band_pick.rate_mhz(period)]
    monkeypatch.setattr(band_pick, "pick", pick)
    monkeypatch.setattr(model_bench, "run_decks", fake_model_decks((1.6e-9, 1.9e-9, 2.2e-9, 2.5e-9), WINDOWS,
                                                                   hole_at))
    monkeypatch.setattr(model_bench, "pump_deck", fake_pump([]))
    return model_bench.measure(run_dir, fields, window_rates), picked


def test_measure_reads_the_window_at_each_rate_in_its_picked_band(monkeypatch, run_dir, step_fields, capsys):
    measured, picked = measure_with(monkeypatch, run_dir, step_fields)
    assert picked == ["400", "500", "600"]
    assert sorted(measured.windows) == [400e6, 500e6, 600e6] and measured.window_faults == {}
    for frequency, (early, late) in WINDOWS.items():
        assert measured.windows[frequency] == (pytest.approx(early, abs=2.5e-12), pytest.approx(late, abs=2.5e-12))
    assert measured.window_early == measured.windows[500e6][0]
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert [found[f"window_band_{rate}"] for rate in ("400", "500", "600")] == ["2", "1", "0"]
    # each deck holds its band's lock at its rate on the tables
    for frequency, band in ((400e6, 2), (600e6, 0)):
        vctrl = float(found[f"window_vctrl_{frequency / 1e6:.0f}_v"])
        assert loopmodel.line_delay(params_at(measured, frequency)[0], band, vctrl) == pytest.approx(1 / frequency,
                                                                                                     rel=1e-3)


def test_measure_keeps_a_rate_without_edges_for_the_model_to_fail_on(monkeypatch, run_dir, step_fields, capsys):
    measured, _ = measure_with(monkeypatch, run_dir, step_fields, hole_at=600e6)
    assert sorted(measured.windows) == [400e6, 500e6]
    assert "reads outside at 10.0 ps on the late side" in measured.window_faults[600e6]
    assert "no monitor window at 600 MHz" in capsys.readouterr().err
    with pytest.raises(BenchError, match="600 MHz has no edges"):
        loop_rows(measured)


def test_measure_fails_without_the_window_at_500_mhz(monkeypatch, run_dir, step_fields):
    with pytest.raises(BenchError, match="reads outside at 10.0 ps"):
        measure_with(monkeypatch, run_dir, step_fields, hole_at=500e6)


def test_a_condition_run_measures_the_window_at_500_mhz_alone(monkeypatch, run_dir, step_fields):
    measured, picked = measure_with(monkeypatch, run_dir, step_fields, window_rates=(500e6,))
    assert picked == ["500"] and sorted(measured.windows) == [500e6]
    with pytest.raises(BenchError):
        measure_with(monkeypatch, run_dir, step_fields, window_rates=(400e6, 600e6))


@pytest.mark.parametrize("events, problem", [
    ([(0, 0, 1, 1), (0, -40e-12, 0, 1), (0, -0.05e-12, 0, 1), (0, 90e-12, 1, 1), (0, 94e-12, 0, 1)],
     "early edge was not found: no event on that side reads inside, the nearest reads outside at 0.05 ps"),
    ([(0, -70e-12, 1, 1), (0, -74e-12, 0, 1), (0, 90e-12, 1, 1)],
     "late edge was not found: inside to 90.0 ps, and no event beyond it reads outside"),
])
def test_window_edges_say_which_edge_is_missing(events, problem):
    with pytest.raises(BenchError, match=problem):
        model_bench.window_edges(events)
