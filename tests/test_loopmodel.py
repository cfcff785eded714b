import dataclasses
import math

import numpy as np
import pytest

from etalon.loopmodel import (HOLD_PERIODS, Inputs, Loop, Params, bandwidth_hz, event_charge, line_delay, offset_at,
                              linear_loop, lock_point, search_band, static_error, transfer)

PERIOD = 2e-9
RUN = Inputs(band=0, start=True, pump_en=True, bias_en=True)


def straight_line(slope=8e-9, center=2e-9, vctrl=0.85, up=30e-6, dn=30e-6, pole=1e12, **changes):
    """One band whose delay falls by slope (s/V) through center at vctrl."""
    points = np.linspace(vctrl - 0.15, vctrl + 0.15, 31)
    delays = center - slope * (points - vctrl)
    values = dict(period=PERIOD, bands={0: (points, delays)}, pump_v=[0.0, 1.8], pump_up=[up, up],
                  pump_dn=[dn, dn], cap=2e-12, bias_pole_hz=pole, clock_to_out=100e-12,
                  reset_delay=150e-12, leak=0.0, window_early=100e-12, window_late=100e-12)
    values.update(changes)
    return Params(**values)


def closed_form_bandwidth(gain, period):
    """-3 dB of a / (z^2 - z + a), from |z^2 - z + a|^2 = 2 a^2 on the unit circle."""
    # 4 a c^2 - 2 (1 + a) c + 2 - 2 a - a^2 = 0 in c = cos(w T), smaller root
    b = 2 * (1 + gain)
    cosine = (b - math.sqrt(b * b - 16 * gain * (2 - 2 * gain - gain ** 2))) / (8 * gain)
    return math.acos(cosine) / (2 * math.pi * period)


def run(loop, cycles, inputs=RUN):
    return [loop.cycle(inputs) for _ in range(cycles)]


# LINEAR LOOP

@pytest.mark.parametrize("gain", [0.05, 0.1, 0.3])
def test_bandwidth_matches_closed_form(gain):
    _, closed, _ = linear_loop(gain, 1.0, PERIOD)
    assert bandwidth_hz(closed) == pytest.approx(closed_form_bandwidth(gain, PERIOD), rel=1e-4)


def test_bandwidth_doubles_with_gain():
    low = bandwidth_hz(linear_loop(0.02, 1.0, PERIOD)[1])
    high = bandwidth_hz(linear_loop(0.04, 1.0, PERIOD)[1])
    assert 1.9 < high / low < 2.1


def test_bias_pole_changes_bandwidth():
    bare = bandwidth_hz(linear_loop(0.1, 1.0, PERIOD)[1])
    slowed = bandwidth_hz(linear_loop(0.1, 0.2, PERIOD)[1])
    assert slowed != pytest.approx(bare, rel=0.05)


def test_error_transfer_is_high_pass():
    _, closed, error = linear_loop(0.1, 0.5, PERIOD)
    assert abs(complex(error(1.0))) == pytest.approx(0.0, abs=1e-9)
    assert abs(complex(closed(1.0))) == pytest.approx(1.0, rel=1e-9)


def test_transfer_gain_from_tables():
    params = straight_line(slope=8e-9, up=30e-6, dn=30e-6)
    linear = transfer(params, 0, 0.85)
    assert linear.kdl == pytest.approx(8e-9, rel=1e-3)
    assert linear.gain == pytest.approx(30e-6 * 8e-9 / 2e-12, rel=1e-3)
    assert linear.pole == pytest.approx(1.0)


def test_bandwidth_rejects_continuous_system():
    import control
    with pytest.raises(ValueError):
        bandwidth_hz(control.tf([1.0], [1.0, 1.0]))


# BLOCK CURVES

def test_lock_point_and_search_band_in_both_orders():
    params = Params.typical()
    band = search_band(params)
    assert line_delay(params, band, params.vmid) < PERIOD
    if band + 1 in params.bands:
        assert line_delay(params, band + 1, params.vmid) >= PERIOD
    vctrl = lock_point(params, band)
    assert line_delay(params, band, vctrl) == pytest.approx(PERIOD, rel=1e-6)
    swapped = dataclasses.replace(params, bands={0: params.bands[3], 1: params.bands[2],
                                                 2: params.bands[1], 3: params.bands[0]})
    assert search_band(swapped) == 3


def test_lock_point_out_of_reach():
    assert lock_point(Params.typical(period=1e-9), 3) is None


def test_delay_keeps_rising_below_table():
    params = Params.typical()
    assert line_delay(params, 0, 0.5) > line_delay(params, 0, 0.6) > line_delay(params, 0, 0.7)
    assert line_delay(params, 0, 1.5) == pytest.approx(line_delay(params, 0, 1.05))


# PARAMETERS

def test_json_round_trip():
    params = Params.typical(period=2.5e-9)
    again = Params.from_json(params.to_json())
    assert again.period == params.period
    assert np.allclose(again.bands[2][1], params.bands[2][1])
    assert again.pump_dn == params.pump_dn
    assert again.offset == params.offset and again.offset_v == params.offset_v


@pytest.mark.parametrize("text", ["{", '{"period": 2e-9}', '{"unknown": 1}'])
def test_garbled_json_fails(text):
    with pytest.raises((ValueError, TypeError)):
        Params.from_json(text)


def test_bad_table_fails():
    with pytest.raises(ValueError):
        straight_line(bands={0: ([0.6, 0.5], [2e-9, 3e-9])})
    with pytest.raises(ValueError):
        straight_line(bands={0: ([0.5, 0.6], [2e-9, -1e-9])})


# SAMPLED LOOP

@pytest.mark.parametrize("shift", [0.02, -0.02])
def test_first_correction_reaches_the_edge_after_next(shift):
    params = straight_line(slope=8e-9, up=25e-6, dn=25e-6, reset_delay=0.0)
    gain = 25e-6 * 8e-9 / 2e-12
    loop = Loop(params, vctrl=0.85 + shift)
    run(loop, 8, Inputs(band=0, start=True, pump_en=False, bias_en=True))
    errors = [out.error for out in run(loop, 5)]

    # e[n+1] = e[n] - a e[n-1] from the first pumped event on
    first = -8e-9 * shift
    wanted = [first, first]
    for _ in range(3):
        wanted.append(wanted[-1] - gain * wanted[-2])
    assert errors == pytest.approx(wanted, rel=1e-3)


@pytest.mark.parametrize("up, dn, sign", [(28e-6, 30e-6, 1), (30e-6, 28e-6, -1)])
def test_static_error_from_pump_mismatch(up, dn, sign):
    params = straight_line(up=up, dn=dn, pole=20e6)
    loop = Loop(params, vctrl=0.85)
    settled = run(loop, 400)[-1].error
    expected = params.reset_delay * (dn - up) / up
    assert settled == pytest.approx(expected, rel=0.1)
    assert np.sign(settled) == sign


@pytest.mark.parametrize("offset", [30e-12, -20e-12])
def test_loop_settles_to_the_measured_offset(offset):
    params = straight_line(up=28e-6, dn=30e-6, pole=20e6, offset_v=[0.7, 1.0], offset=[offset, offset])
    loop = Loop(params, vctrl=0.85 + 0.03)
    settled = run(loop, 400)[-1].error
    assert settled == pytest.approx(offset, abs=0.5e-12)
    assert static_error(params, 0.85) == pytest.approx(offset, abs=1e-15)


def test_offset_follows_vctrl():
    params = straight_line(offset_v=[0.8, 0.9], offset=[10e-12, 40e-12])
    assert static_error(params, 0.85) == pytest.approx(25e-12, abs=1e-15)
    assert static_error(params, 0.95) == pytest.approx(40e-12, abs=1e-15)


@pytest.mark.parametrize("offset", [30e-12, -20e-12])
def test_offset_keeps_the_pump_slope(offset):
    params = straight_line(up=28e-6, dn=30e-6, offset_v=[0.7, 1.0], offset=[offset, offset])
    slope = 28e-6 if offset > 0 else 30e-6
    shifted = event_charge(params, 0.85, offset + 10e-12) - event_charge(params, 0.85, offset)
    assert shifted == pytest.approx(slope * 10e-12, rel=1e-6)


def test_leak_moves_the_static_error():
    params = straight_line(up=30e-6, dn=30e-6, leak=1e-6, offset_v=[0.7, 1.0], offset=[20e-12, 20e-12])
    # 1 uA over 2 ns is 2 fC, which 30 uA replaces in 66.7 ps more of UP
    assert static_error(params, 0.85) == pytest.approx(20e-12 + 66.67e-12, abs=0.05e-12)


def test_bad_offset_table_fails():
    with pytest.raises(ValueError):
        straight_line(offset_v=[0.7, 1.0], offset=[20e-12])
    with pytest.raises(ValueError):
        straight_line(offset_v=[1.0, 0.7], offset=[20e-12, 20e-12])
    with pytest.raises(ValueError):
        straight_line(offset_v=[0.7, 1.0], offset=[20e-12, float("nan")])


def test_swallow_start_pairs_with_next_reference_edge():
    params = straight_line()
    for vctrl in (0.85 + 0.05, 0.85 - 0.05):
        loop = Loop(params, vctrl=vctrl)
        outputs = run(loop, 8, Inputs(band=0, start=True, pump_en=False, bias_en=True))
        assert outputs[-1].pairing == 1
        assert outputs[-1].error == pytest.approx(line_delay(params, 0, vctrl) - PERIOD, abs=1e-12)
        assert outputs[-1].early == (vctrl > 0.85)


def test_edge_lost_in_dead_time_raises_pairing():
    # D - T just past T - (clock_to_out + reset_delay): each REF edge after the
    # one that set UP falls in the reset and is lost
    params = straight_line(slope=12e-9, clock_to_out=400e-12, reset_delay=300e-12)
    dead = 700e-12
    vctrl = 0.85 - (2 * PERIOD - dead + 50e-12 - 2e-9) / 12e-9
    loop = Loop(params, vctrl=vctrl)
    outputs = run(loop, 10, Inputs(band=0, start=True, pump_en=False, bias_en=True))
    assert outputs[-1].pairing == 2
    short = Loop(straight_line(slope=12e-9, clock_to_out=100e-12, reset_delay=100e-12), vctrl=vctrl)
    assert run(short, 10, Inputs(band=0, start=True, pump_en=False, bias_en=True))[-1].pairing == 1


def test_harmonic_pattern_at_two_periods():
    params = straight_line(slope=8e-9, center=2 * PERIOD, clock_to_out=50e-12, reset_delay=50e-12)
    loop = Loop(params, vctrl=0.85)
    outputs = run(loop, 10, Inputs(band=0, start=True, pump_en=False, bias_en=True))
    assert outputs[-1].harmonic
    assert not outputs[-1].inwin
    locked = Loop(straight_line(), vctrl=0.85)
    last = run(locked, 10, Inputs(band=0, start=True, pump_en=False, bias_en=True))[-1]
    assert last.inwin and not last.harmonic


def test_start_low_clears_monitor():
    loop = Loop(straight_line(), vctrl=0.85)
    run(loop, 10)
    last = loop.cycle(Inputs(band=0, start=False, pump_en=True, bias_en=True))
    assert not (last.early or last.inwin or last.harmonic)


def test_pump_off_holds_and_leak_droops():
    params = straight_line(leak=4e-9)
    loop = Loop(params, vctrl=0.95)
    outputs = run(loop, 100, Inputs(band=0, start=True, pump_en=False, bias_en=True))
    assert outputs[-1].vctrl == pytest.approx(0.95 - 100 * 4e-9 * PERIOD / 2e-12, rel=1e-9)


def test_preset_pulls_to_vmid():
    params = straight_line()
    loop = Loop(params, vctrl=0.0)
    outputs = run(loop, 50, Inputs(band=0, preset=True, bias_en=True))
    assert outputs[-1].vctrl == pytest.approx(0.85 * (1 - math.exp(-50 * PERIOD / 20e-9)), rel=1e-6)


def test_reference_pause_drops_ref_ok_after_one_shot():
    params = straight_line()
    loop = Loop(params, vctrl=0.85)
    run(loop, 20)
    paused = run(loop, 15, dataclasses.replace(RUN, ref_running=False))
    low = [k for k, out in enumerate(paused) if not out.ref_ok]
    assert low and low[0] == pytest.approx(20e-9 / PERIOD, abs=1)
    back = loop.cycle(RUN)
    assert back.ref_ok


def stalling_line(**changes):
    return straight_line(bands={0: ([0.3, 0.6, 0.85, 1.0], [30e-9, 12e-9, 2e-9, 1.5e-9])}, **changes)


def test_edge_in_a_stalled_line_is_lost():
    params = stalling_line()
    assert line_delay(params, 0, 0.3) > HOLD_PERIODS * PERIOD
    loop = Loop(params, vctrl=0.3)
    stalled = run(loop, 30, Inputs(band=0, start=True, pump_en=False, bias_en=True))
    assert not loop.in_flight
    assert not any(out.inwin or out.harmonic for out in stalled)

    # line back at lock: the PFD's held UP ends on the first edge, and no stalled edge follows
    loop.vctrl = loop.bias = 0.85
    after = run(loop, 600, Inputs(band=0, start=True, pump_en=False, bias_en=True))
    assert after[0].pairing < 0
    assert all(out.pairing == 1 and abs(out.error) < 1e-15 for out in after[2:])


def test_slow_edge_within_the_hold_time_arrives():
    params = stalling_line()
    assert line_delay(params, 0, 0.6) < HOLD_PERIODS * PERIOD
    loop = Loop(params, vctrl=0.6)
    last = run(loop, 30, Inputs(band=0, start=True, pump_en=False, bias_en=True))[-1]
    assert last.pairing == 6
    assert last.error == pytest.approx(0.0, abs=1e-15)


def test_bias_off_stops_pump_action():
    loop = Loop(straight_line(), vctrl=0.9)
    outputs = run(loop, 20, Inputs(band=0, start=True, pump_en=True, bias_en=False))
    assert outputs[-1].vctrl == pytest.approx(0.9)


def test_unknown_band_fails():
    with pytest.raises(ValueError):
        Loop(straight_line()).cycle(Inputs(band=3))


def test_offset_at_interpolates_and_is_none_without_a_table():
    params = straight_line(offset_v=[0.8, 0.9], offset=[10e-12, 40e-12])
    assert offset_at(params, 0.85) == pytest.approx(25e-12)
    assert offset_at(params, 0.95) == pytest.approx(40e-12)
    assert offset_at(straight_line(), 0.85) is None
