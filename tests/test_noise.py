import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from etalon import bench, noise
from etalon.noise import NoiseError

CASES = Path(__file__).parent / "cases"


def load_case_writer():
    spec = importlib.util.spec_from_file_location("make_noise_spectrum", CASES / "make_noise_spectrum.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def spectrum(tmp_path_factory):
    return load_case_writer().write(tmp_path_factory.mktemp("noise") / "noise_spectrum.raw")


# INTEGRATION

def test_white_density_over_the_band():
    grid = np.geomspace(1e6, 250e6, 50)
    density = np.full_like(grid, 1e-30)
    assert noise.integrate(grid, density) == pytest.approx(math.sqrt(1e-30 * 249e6), rel=1e-9)
    assert noise.integrate(grid, 2 * density) == pytest.approx(math.sqrt(2e-30 * 249e6), rel=1e-9)


def test_band_is_cut_from_a_wider_grid():
    grid = np.linspace(0.5e6, 400e6, 799)
    density = np.full_like(grid, 4e-30)
    assert noise.integrate(grid, density) == pytest.approx(math.sqrt(4e-30 * 249e6), rel=1e-9)


def test_first_order_high_pass_of_known_corner():
    corner, level = 10e6, 1e-30
    grid = np.geomspace(1e6, 250e6, 4000)
    tracking = 1.0 / (1.0 + 1j * grid / corner)
    transfer = noise.sampled(tracking, grid, 2e-9, 30e-6)
    density = level * abs(transfer.line) ** 2
    exact = level * (249e6 - corner * (math.atan(250e6 / corner) - math.atan(1e6 / corner)))
    assert noise.integrate(grid, density) == pytest.approx(math.sqrt(exact), rel=1e-4)
    doubled = level * (249e6 - 2 * corner * (math.atan(250e6 / (2 * corner)) - math.atan(1e6 / (2 * corner))))
    assert abs(noise.integrate(grid, density) - math.sqrt(doubled)) > 1e-3 * math.sqrt(exact)


def test_integration_refuses_bad_input():
    grid = np.geomspace(1e6, 250e6, 10)
    with pytest.raises(NoiseError):
        noise.integrate(grid, np.full(10, -1e-30))
    with pytest.raises(NoiseError):
        noise.integrate(grid[::-1], np.full(10, 1e-30))
    with pytest.raises(NoiseError):
        noise.integrate(np.geomspace(2e6, 250e6, 10), np.full(10, 1e-30))
    with pytest.raises(NoiseError):
        noise.integrate(grid, np.full(10, np.nan))


# LOOP TRANSFERS

def first_order(gain, frequency, period):
    z = np.exp(2j * np.pi * frequency * period)
    return gain / (z - 1 + gain)


def test_line_noise_is_high_passed_and_buffer_noise_low_passed():
    period, gain = 2e-9, 0.1
    frequency = np.array([1e5, 250e6])
    transfer = noise.sampled(first_order(gain, frequency, period), frequency, period, 30e-6)
    slow, fast = 0, 1
    assert abs(transfer.line[slow]) == pytest.approx(2 * math.pi * 1e5 * period / gain, rel=1e-3)
    assert abs(transfer.tracking[slow]) == pytest.approx(1.0, rel=1e-3)
    assert abs(transfer.line[fast]) == pytest.approx(2 / (2 - gain), rel=1e-9)
    assert abs(transfer.before[slow]) == pytest.approx(1.0, rel=1e-3)
    assert abs(transfer.before[fast]) == pytest.approx((2 + gain) / (2 - gain), rel=1e-9)


def test_pump_charge_sets_a_timing_offset_of_charge_over_current():
    period, gain, icp = 2e-9, 0.1, 30e-6
    frequency = np.array([1e4])
    transfer = noise.sampled(first_order(gain, frequency, period), frequency, period, icp)
    assert abs(transfer.pump[0]) == pytest.approx(1 / icp, rel=1e-3)


# SENSITIVITY INTEGRALS AND EDGE NOISE

def triangle(peak, half):
    phase = np.linspace(-half, half, 5)
    return noise.Sensitivity("stage_mid", phase, peak * (1 - np.abs(phase) / half))


def test_triangle_integrals():
    item = triangle(2e3, 100e-12)
    assert item.integral() == pytest.approx(2e3 * 100e-12, rel=1e-12)
    assert item.square_integral() == pytest.approx(0.75 * 4e6 * 100e-12, rel=1e-12)


def test_edge_noise_white_and_flicker():
    item = triangle(2e3, 100e-12)
    frequency = np.array([1e5, 1e9])
    node = noise.NodeNoise(frequency, np.full(2, 1e-22), np.array([1e-20, 1e-24]), {})
    grid = np.array([1e6, 1e8])
    thermal, flicker = noise.edge_noise(item, node, grid, 2e-9)
    assert thermal == pytest.approx(2e-9 * 0.75 * 4e6 * 100e-12 * 1e-22, rel=1e-9)
    assert flicker == pytest.approx((2e3 * 100e-12) ** 2 * np.array([1e-21, 1e-23]), rel=1e-9)


def test_shared_generator_adds_in_amplitude_and_others_in_power():
    frequency = np.array([1e5, 1e9])
    grid = np.array([1e6])
    first, second = triangle(1e3, 100e-12), triangle(3e3, 100e-12)
    same = {("xbias.xm3", "id"): np.full(2, 2e-12)}
    pairs = [(first, noise.NodeNoise(frequency, 0, 0, same)), (second, noise.NodeNoise(frequency, 0, 0, same))]
    expected = ((1e3 + 3e3) * 100e-12 * 2e-12) ** 2
    assert noise.common_noise(pairs, grid)[0] == pytest.approx(expected, rel=1e-9)
    apart = [(first, noise.NodeNoise(frequency, 0, 0, {("xbias.xm1", "id"): np.full(2, 2e-12)})),
             (second, noise.NodeNoise(frequency, 0, 0, {("xbias.xm4", "id"): np.full(2, 2e-12)}))]
    expected = (1e3 * 100e-12 * 2e-12) ** 2 + (3e3 * 100e-12 * 2e-12) ** 2
    assert noise.common_noise(apart, grid)[0] == pytest.approx(expected, rel=1e-9)


def test_pump_charge_white_and_flicker():
    frequency = np.array([1e5, 1e9])
    node = noise.NodeNoise(frequency, np.full(2, 4e-23), np.array([1e-20, 1e-24]), {})
    charge = noise.pump_charge(node, np.array([1e6]), 150e-12, 2e-9)
    assert charge[0] == pytest.approx(150e-12 * 2e-9 * 4e-23 + (150e-12) ** 2 * 1e-21, rel=1e-9)


# KICKS ON A SYNTHETIC LINE

PERIOD, VDD = 2e-9, 1.8


def square(time, rise, width=1e-9, ramp=100e-12):
    """A clock of PERIOD whose rising 50% crossings fall at rise + k PERIOD."""
    phase = np.mod(time - rise + ramp / 2, PERIOD)
    up = np.clip(phase / ramp, 0, 1)
    down = np.clip((phase - width) / ramp, 0, 1)
    return VDD * (up - down)


def synthetic_wave(shift=None):
    """The node falls at 0.3 ns, the tap rises 250 ps later; shift(edge) moves tap edges."""
    time = np.arange(0, 50e-9, 2e-12)
    wave = {"time": time}
    for vector in ("xrefbuf.outb", "refl", "xswallow.gateb", "xline.xtap1_mid", "xline.xloop1_mid", "lb1", "xline.line1"):
        wave[f"v({vector})"] = square(time, 0.1e-9)
    wave["v(in)"] = np.where(time > 4e-9, square(time, 0.1e-9), 0.0)
    wave["v(xline.xstage1_mid)"] = VDD - square(time, 0.3e-9)
    tap = square(time, 0.55e-9)
    if shift is not None:
        tap = np.zeros_like(time)
        for k in range(-1, 26):
            edge = 0.55e-9 + k * PERIOD
            tap = tap + square_once(time, edge + shift(edge))
    wave["v(tap1)"] = tap
    return wave


def square_once(time, rise, width=1e-9, ramp=100e-12):
    up = np.clip((time - rise + ramp / 2) / ramp, 0, 1)
    down = np.clip((time - rise - width + ramp / 2) / ramp, 0, 1)
    return VDD * (up - down)


NODE = noise.Node("stage_mid", "xline.xstage1_mid", "fall", "tap1", 4, 0, "xsmid", "noise_smid.raw")


def kicked(kicks, response):
    """Tap edges moved by response(phase) times each kick's charge."""
    moves = {round(kick.edge * 1e15): response(kick.phase) * kick.charge for kick in kicks}
    return synthetic_wave(lambda edge: moves.get(round(edge * 1e15), 0.0))


def test_plan_places_paired_kicks_across_the_ramp():
    kicks = noise.plan_kicks(synthetic_wave(), PERIOD, VDD, nodes=[NODE])[0]
    assert len(kicks) == 8
    assert [kick.charge > 0 for kick in kicks] == [True, False] * 4
    assert np.allclose(np.diff([kick.edge for kick in kicks]), PERIOD)
    for kick in kicks:
        assert (kick.edge - kick.time + kick.phase) % PERIOD == pytest.approx(250e-12, abs=1e-13)
    assert kicks[0].phase == pytest.approx(-(80e-12 + noise.MARGIN), rel=1e-3)


def test_sensitivity_recovers_a_known_response_and_its_sign():
    kicks = noise.plan_kicks(synthetic_wave(), PERIOD, VDD, nodes=[NODE])[0]
    half = kicks[-1].phase

    def response(phase):
        return 2e3 * (1 - abs(phase) / (1.2 * half))

    found = noise.sensitivities(kicked(kicks, response), kicks, VDD, PERIOD, nodes=[NODE])["stage_mid"]
    assert found.value == pytest.approx([response(p) for p in found.phase], rel=1e-3)
    negative = noise.sensitivities(kicked(kicks, lambda p: -response(p)), kicks, VDD, PERIOD, nodes=[NODE])
    assert negative["stage_mid"].integral() == pytest.approx(-found.integral(), rel=1e-3)


@pytest.mark.parametrize("end", [0, -1])
def test_sensitivity_not_fallen_off_at_either_end_fails(end):
    kicks = noise.plan_kicks(synthetic_wave(), PERIOD, VDD, nodes=[NODE])[0]
    phases = sorted({kick.phase for kick in kicks})
    loud = phases[end]
    with pytest.raises(NoiseError, match="fallen off"):
        noise.sensitivities(kicked(kicks, lambda p: 2e3 if p == loud else 1e2), kicks, VDD, PERIOD, nodes=[NODE])


def test_missing_output_edge_fails():
    kicks = noise.plan_kicks(synthetic_wave(), PERIOD, VDD, nodes=[NODE])[0]
    wave = synthetic_wave()
    wave["v(tap1)"] = np.where(wave["time"] > kicks[3].edge - 0.6e-9, 0.0, wave["v(tap1)"])
    with pytest.raises(NoiseError):
        noise.sensitivities(wave, kicks, VDD, PERIOD, nodes=[NODE])


def test_kick_sources_carry_the_charge():
    kicks = [noise.Kick("stage_mid", 0.0, 0.5e-15, 10e-9, 10.25e-9),
             noise.Kick("stage_mid", 0.0, -0.5e-15, 12e-9, 12.25e-9)]
    (line,) = noise.kick_sources(kicks, nodes=[NODE])
    assert line.startswith("ikick_stage_mid 0 xline.xstage1_mid pwl(")
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(time) > 0)
    first = time < 11e-9
    assert np.trapezoid(current[first], time[first]) == pytest.approx(0.5e-15, rel=1e-9)
    assert np.trapezoid(current[~first], time[~first]) == pytest.approx(-0.5e-15, rel=1e-9)


# NOISE FILES

def test_spectrum_case_is_read_by_generator(spectrum):
    node = noise.node_noise(spectrum, ("xa",), ("xbias",))
    assert node.thermal == pytest.approx(np.full(5, 9e-24), rel=1e-9)
    assert node.flicker[1] == pytest.approx(1.6e-21, rel=1e-9)
    assert list(node.common) == [("xbias.xm3", "id")]


def garble(spectrum, tmp_path, old, new, count=1):
    text = spectrum.read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new", [
    ("Values:\n", "Values:\n 9\n"),
    ("1.440000000000000e-10", "nan"),
    ("1.440000000000000e-10", "1.44e-1x"),
    ("3.000000000000000e-12", "-3.000000000000000e-12"),
    ("4.000000000000000e-11", "8.000000000000000e-11"),
    ("onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id", "onoise.q.xa.xm1.id"),
    ("No. Points: 5", "No. Points: 4"),
])
def test_garbled_noise_output_fails(spectrum, tmp_path, old, new):
    with pytest.raises(NoiseError):
        noise.read_noise(garble(spectrum, tmp_path, old, new))


def test_truncated_and_missing_noise_output_fail(spectrum, tmp_path):
    path = tmp_path / "cut.raw"
    text = spectrum.read_text()
    path.write_text(text[: len(text) // 2 + len(text) // 4])
    with pytest.raises(NoiseError):
        noise.read_noise(path)
    with pytest.raises(NoiseError):
        noise.read_noise(tmp_path / "absent.raw")


def test_budget_needs_the_corner_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    from etalon.loopmodel import Params
    with pytest.raises(NoiseError):
        noise.budget(tmp_path, Params.typical(), 1, 0.85)


# ROWS

def flat_noise(thermal, flicker, common=None):
    return noise.NodeNoise(np.array([1e5, 1e9]), np.full(2, thermal), np.full(2, flicker), common or {})


def test_rows_open_loop_count_eleven_stages_and_both_loop_buffers():
    grid = np.array([1e6, 1e8])
    period, icp = 2e-9, 30e-6
    shapes = {name: triangle(1e3 * (index + 1), 100e-12) for index, name in enumerate(
        ["stage_mid", "stage_out", "loop_mid", "loop_out", "refbuf_mid", "refbuf_out",
         "swallow_mid", "swallow_out", "tap_mid", "tap_out"])}
    nodes = {name: flat_noise(1e-22, 0.0) for name in shapes}
    nodes["pump_on"] = flat_noise(0.0, 0.0)
    nodes["pump_off"] = flat_noise(0.0, 0.0)
    tracking = np.full(2, 0.5 + 0j)
    transfer = noise.Transfer(grid, tracking, np.ones(2, complex), np.ones(2, complex), tracking / icp)
    rows = noise.jitter_spectra(shapes, nodes, transfer, 150e-12, period)

    def white(name):
        return period * shapes[name].square_integral() * 1e-22

    assert rows["line thermal"] == pytest.approx(11 * (white("stage_mid") + white("stage_out")), rel=1e-9)
    assert rows["tap buffer"] == pytest.approx(white("tap_mid") + white("tap_out"), rel=1e-9)
    buffers = sum(white(f"{name}_{part}") for name in ("refbuf", "swallow") for part in ("mid", "out"))
    loops = 2 * 0.25 * (white("loop_mid") + white("loop_out"))
    assert rows["reference buffer and loop buffers"] == pytest.approx(buffers + loops, rel=1e-9)
    assert not np.any(rows["line flicker"]) and not np.any(rows["pump"])


def test_bias_moves_all_eleven_stages_together():
    grid = np.array([1e6])
    shared = {("xbias.xm6", "id"): np.full(2, 1e-11)}
    shapes = {node.name: triangle(1e3, 100e-12) for node in noise.NODES}
    nodes = {name: flat_noise(0.0, 0.0) for name in shapes}
    nodes["stage_mid"] = flat_noise(0.0, 0.0, shared)
    nodes["pump_on"] = flat_noise(0.0, 0.0)
    nodes["pump_off"] = flat_noise(0.0, 0.0)
    transfer = noise.Transfer(grid, np.zeros(1, complex), np.ones(1, complex), np.ones(1, complex),
                              np.zeros(1, complex))
    rows = noise.jitter_spectra(shapes, nodes, transfer, 150e-12, 2e-9)
    assert rows["bias and vctrl"][0] == pytest.approx((11 * 1e3 * 100e-12 * 1e-11) ** 2, rel=1e-9)


# RUN CHECKS

def test_deck_points_at_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 105\n.param vdd=1.71\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = noise.write_deck("sources", tmp_path / "run", header, netlist).read_text()
    assert f".include {header}" in deck and f".include {netlist}" in deck
    assert "$SIGNOFF" not in deck and "$ROOT" not in deck
    assert noise.header_vdd(header) == 1.71
    with pytest.raises(NoiseError):
        noise.write_deck("sources", tmp_path / "run", tmp_path / "absent.spice", netlist)
    header.write_text(".temp 105\n")
    with pytest.raises(NoiseError):
        noise.header_vdd(header)


@pytest.mark.parametrize("text, code", [
    ("noise_done = 1\n", 1),
    ("Error: unknown subckt: xsmid\nnoise_done = 1\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\nisf_done = 1\n", 0),
    ("Circuit: deck\n", 0),
])
def test_failed_runs_fail(tmp_path, text, code):
    log = tmp_path / "sources.log"
    log.write_text(text)
    assert bench.ngspice_problem(log, code, noise.ERRORS, noise.DONE)


def test_clean_run_passes(tmp_path):
    log = tmp_path / "isf.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nisf_done = 1\n")
    assert bench.ngspice_problem(log, 0, noise.ERRORS, noise.DONE) is None


def test_plot_writes_a_figure_and_refuses_a_broken_result(tmp_path):
    import json

    grid = np.geomspace(1e6, 250e6, 20)
    result = {"frequency": grid.tolist(), "total_ps": 1.0,
              "rows": {name: 0.5 for name in noise.ROWS},
              "spectra": {name: np.full(20, 1e-33).tolist() for name in noise.ROWS}}
    good = tmp_path / "good.json"
    good.write_text(json.dumps(result))
    noise.plot(good, tmp_path / "noise.png")
    assert (tmp_path / "noise.png").stat().st_size > 1000
    del result["spectra"]["pump"]
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(result))
    with pytest.raises(NoiseError):
        noise.plot(broken, tmp_path / "broken.png")


def test_budget_refuses_a_band_past_half_the_reference_rate(tmp_path):
    import dataclasses

    from etalon.loopmodel import Params
    slow = dataclasses.replace(Params.typical(), period=2.5e-9)
    with pytest.raises(NoiseError, match="half the reference rate"):
        noise.budget(tmp_path, slow, 1, 0.85, header="header.spice", netlist="cells.spice")


# RANDOM-CURRENT CHECK

def test_white_prediction_of_a_uniform_current():
    assert noise.white_prediction(6e-4, 30e-6, 10e-12) == pytest.approx(math.sqrt(3e-10 * 1e-11 * 6e-4), rel=1e-12)


def test_edge_spread_of_known_offsets():
    clean = 1e-9 + 2e-9 * np.arange(40)
    offsets = np.where(np.arange(40) % 2, 1e-12, -1e-12)
    spread, count = noise.edge_spread(clean + offsets, clean, 0.0)
    assert spread == pytest.approx(1e-12, rel=1e-9) and count == 40
    spread, count = noise.edge_spread(clean[5:] + offsets[5:], clean, 10e-9)
    assert count == 35 and spread == pytest.approx(1e-12, rel=1e-9)


def test_edge_spread_refuses_few_or_lost_edges():
    clean = 1e-9 + 2e-9 * np.arange(40)
    with pytest.raises(NoiseError):
        noise.edge_spread(clean[:10], clean, 0.0)
    with pytest.raises(NoiseError):
        noise.edge_spread(np.delete(clean, 3), clean, 0.0)
