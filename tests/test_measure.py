import numpy as np
import pytest

from etalon import measure


# SIGNALS WITH KNOWN EDGES

def square(times, rise_times, width, vdd=1.8, edge=20e-12):
    value = np.zeros_like(times)
    for start in rise_times:
        up = np.clip((times - start) / edge + 0.5, 0, 1)
        down = np.clip((times - start - width) / edge + 0.5, 0, 1)
        value += vdd * (up - down)
    return value


def grid(stop=40e-9, step=1e-12):
    return np.arange(0.0, stop, step)


def test_crossings_rise_and_fall():
    t = grid(10e-9)
    v = square(t, [1e-9, 5e-9], 2e-9)
    assert measure.edges(t, v, 1.8, "rise") == pytest.approx([1e-9, 5e-9], abs=1e-13)
    assert measure.edges(t, v, 1.8, "fall") == pytest.approx([3e-9, 7e-9], abs=1e-13)


def test_crossing_interpolates_between_points():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 1.8])
    assert measure.crossings(t, v, 0.45) == pytest.approx([0.25e-9])


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, edge="up")


def test_line_delay_pairs_by_count_beyond_one_period():
    tap0 = np.array([1e-9, 3e-9, 5e-9])
    tap10 = tap0 + 2.6e-9
    assert measure.line_delay(tap0, tap10) == pytest.approx([2.6e-9] * 3)


def test_line_delay_fails_without_edges():
    with pytest.raises(measure.MeasureError):
        measure.line_delay([], [1e-9])


def test_next_after_skips_earlier_edges():
    first, second = measure.next_after([1.0, 2.0, 5.0], [0.5, 1.5, 4.0])
    assert list(first) == [1.0, 2.0]
    assert list(second) == [1.5, 4.0]


def test_nearest_offsets_sign_both_ways():
    reference = [1e-9, 3e-9, 5e-9]
    assert measure.nearest_offsets(reference, [1.02e-9, 3.02e-9]) == pytest.approx([20e-12, 20e-12])
    assert measure.nearest_offsets(reference, [0.98e-9, 4.98e-9]) == pytest.approx([-20e-12, -20e-12])


def test_nearest_offsets_single_reference_and_empty():
    assert measure.nearest_offsets([2e-9], [2.1e-9]) == pytest.approx([0.1e-9])
    with pytest.raises(measure.MeasureError):
        measure.nearest_offsets([], [1e-9])


# TAP SPACING

def taps(delay, period=2e-9, cycles=3, shift=None):
    base = np.arange(cycles) * period + 1e-9
    spacing = [base + k * delay / 10 for k in range(11)]
    if shift:
        tap, amount = shift
        spacing[tap] = spacing[tap] + amount
    return spacing


def test_tap_error_zero_for_even_spacing():
    assert measure.tap_error(taps(2e-9)) == pytest.approx(0, abs=1e-16)


def test_tap_error_keeps_sign():
    assert measure.tap_error(taps(2e-9, shift=(4, 7e-12))) == pytest.approx(7e-12)
    assert measure.tap_error(taps(2e-9, shift=(4, -7e-12))) == pytest.approx(-7e-12)


def test_tap_error_picks_worst_in_either_order():
    small_then_large = taps(2e-9, shift=(2, 3e-12))
    small_then_large[6] = small_then_large[6] - 9e-12
    assert measure.tap_error(small_then_large) == pytest.approx(-9e-12)
    large_then_small = taps(2e-9, shift=(2, -9e-12))
    large_then_small[6] = large_then_small[6] + 3e-12
    assert measure.tap_error(large_then_small) == pytest.approx(-9e-12)


def test_tap_error_counts_against_tap_ten():
    spacing = taps(2e-9)
    spacing[10] = spacing[10] + 20e-12
    # tap 10 late by 20 ps: tap 9 is early by 18 ps against 9/10 of the span
    assert measure.tap_error(spacing) == pytest.approx(-18e-12)


def test_tap_error_needs_eleven_taps():
    with pytest.raises(measure.MeasureError):
        measure.tap_error(taps(2e-9)[:10])


def test_tap_error_fails_when_tap_ten_is_early():
    spacing = taps(2e-9)
    spacing[10] = spacing[0] - 1e-12
    with pytest.raises(measure.MeasureError):
        measure.tap_error(spacing)


# PHASE ERROR AND LOCK

def loop_edges(errors, period=2e-9):
    tap0 = np.arange(len(errors) + 1) * period + 1e-9
    tap10 = tap0[1:] + np.asarray(errors)
    return tap0, tap10


def test_phase_error_sign_and_size():
    tap0, tap10 = loop_edges([30e-12] * 10)
    assert measure.phase_error(tap0, tap10, 0) == pytest.approx(30e-12)
    tap0, tap10 = loop_edges([-30e-12] * 10)
    assert measure.phase_error(tap0, tap10, 0) == pytest.approx(-30e-12)


def test_phase_error_pairs_with_next_period_not_same_edge():
    # a line locked at one period: tap 10 meets the next tap-0 edge
    tap0, tap10 = loop_edges([0.0] * 6)
    assert measure.phase_error(tap0, tap10, 0) == pytest.approx(0, abs=1e-18)


def test_phase_error_uses_only_settled_cycles():
    tap0, tap10 = loop_edges([600e-12, 300e-12, 10e-12, 10e-12])
    assert measure.phase_error(tap0, tap10, tap10[1]) == pytest.approx(10e-12)


def test_phase_error_fails_before_settling():
    tap0, tap10 = loop_edges([10e-12] * 3)
    with pytest.raises(measure.MeasureError):
        measure.phase_error(tap0, tap10, 1e-6)


def test_locked_needs_settled_and_held():
    settling = list(np.linspace(600e-12, 5e-12, 20)) + [5e-12] * 20
    tap0, tap10 = loop_edges(settling)
    assert measure.locked(tap0, tap10, 20, 120e-12, 10e-12)
    drifting = list(np.linspace(100e-12, -100e-12, 40))
    tap0, tap10 = loop_edges(drifting)
    assert not measure.locked(tap0, tap10, 20, 120e-12, 10e-12)
    tap0, tap10 = loop_edges([5e-12] * 5)
    assert not measure.locked(tap0, tap10, 20, 120e-12, 10e-12)


# START PAIRING

def pfd_events(skews, period=2e-9):
    up, dn = [], []
    for cycle, skew in enumerate(skews):
        start = 1e-9 + cycle * period
        up.append(start + max(0.0, -skew))
        dn.append(start + max(0.0, skew))
    return up, dn


def test_pfd_skews_sign():
    up, dn = pfd_events([-0.5e-9, 0.3e-9])
    assert measure.pfd_skews(up, dn) == pytest.approx([-0.5e-9, 0.3e-9])


def test_right_pairing_below_and_above_one_period():
    period = 2e-9
    for delay in (0.7 * period, 1.3 * period):
        up, dn = pfd_events([delay - period] * 3)
        assert measure.wrong_pairings(up, dn, delay - period, period / 4, 3) == 0


def test_pairing_with_the_same_edge_is_caught():
    period = 2e-9
    for delay in (0.7 * period, 1.3 * period):
        up, dn = pfd_events([delay] * 3)
        assert measure.wrong_pairings(up, dn, delay - period, period / 4, 3) == 3


def test_one_wrong_event_in_either_place():
    period = 2e-9
    up, dn = pfd_events([0.6e-9, -0.6e-9, -0.6e-9])
    assert measure.wrong_pairings(up, dn, -0.6e-9, period / 4, 3) == 1
    up, dn = pfd_events([-0.6e-9, -0.6e-9, 0.6e-9])
    assert measure.wrong_pairings(up, dn, -0.6e-9, period / 4, 3) == 1


def test_wrong_pairings_fails_with_too_few_events():
    with pytest.raises(measure.MeasureError):
        measure.wrong_pairings([1e-9], [1.1e-9], 0.1e-9, 0.5e-9, 3)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 1.8 0\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(a)"][1] == pytest.approx(1.8)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 0\n 1e-9\n",
    " time v(a)\n 0 zero\n",
    " time v(a)\n 1e-9 0\n 0 1\n",
    " time v(a)\n 0 nan\n",
])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "absent.txt")
