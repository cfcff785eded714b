"""Random jitter at tap 10, estimated from simulated sensitivities and device noise."""

import json
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from etalon import bench
from etalon.measure import MeasureError, crossings, read_wrdata


class NoiseError(ValueError):
    """A noise run or result that cannot give the estimate asked for."""


SENSE_OHMS = 1.0          # sense resistors of benches/noise/sources.sp
BAND = (1e6, 250e6)       # integration band of the jitter row, Hz
LOOP_STAGES = 10          # stages 1 to 10, between loop buffers 0 and 10
ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "noise"
COMMON = ("xbias", "xline")   # generators that reach every stage through pbias and nbias


# NGSPICE RAW FILES

def read_raw(path):
    """Read an ASCII raw file written by ngspice's write command.

    Returns (plot name, dict of real numpy arrays keyed by vector name, the
    scale first).
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise NoiseError(f"{path}: no Values section")
    fields = {}
    names = []
    lines = head.split("\n")
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            for entry in lines[index + 1:]:
                parts = entry.split()
                if len(parts) < 2 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise NoiseError(f"{path}: unparsed variable line {entry!r}")
                names.append(parts[1])
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "real" not in fields.get("Flags", ""):
        raise NoiseError(f"{path}: not a real-valued plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count") from None
    if count != len(names) or count < 2 or points < 2:
        raise NoiseError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    words = body.split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} values, expected {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(int(label) != row for row, label in enumerate(table[:, 0])):
        raise NoiseError(f"{path}: point numbers out of order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError as error:
        raise NoiseError(f"{path}: unparsed number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return fields.get("Plotname", ""), {name: data[:, column] for column, name in enumerate(names)}


# NOISE GENERATORS

MOS_GENERATORS = {"id", "rd", "rs", "rg", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "igb", "igd", "igs", "1overf"}


@dataclass
class Generator:
    instance: str         # top-level instance that holds the device, or the bench element
    device: str           # full device path
    kind: str             # generator of the device (id, 1overf, thermal, ...)
    flicker: bool
    density: np.ndarray   # output voltage density, V/sqrt(Hz)


def generators(vectors):
    """Split a noise spectrum plot into its elementary generators.

    Device totals are left out, so that every generator counts once. A name
    of no known form is an error.
    """
    found = []
    for name, density in vectors.items():
        if name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
            continue
        if name.startswith("onoise.m."):
            parts = name[len("onoise.m."):].split(".")
            if len(parts) >= 2 and parts[-1].startswith("m") and parts[-1] not in MOS_GENERATORS:
                continue
            if len(parts) < 3 or parts[-1] not in MOS_GENERATORS or not parts[-2].startswith("m"):
                raise NoiseError(f"noise generator of unknown form: {name}")
            found.append(Generator(parts[0], ".".join(parts[:-2]), parts[-1], parts[-1] == "1overf", density))
        elif name.startswith("onoise_"):
            stem = name[len("onoise_"):]
            if stem.startswith("r."):
                stem = stem[2:]
            base, _, kind = stem.rpartition("_")
            if kind not in ("thermal", "1overf"):
                if f"{name}_thermal" in vectors:
                    continue
                raise NoiseError(f"noise generator of unknown form: {name}")
            found.append(Generator(base.split(".")[0], base, kind, kind == "1overf", density))
        else:
            raise NoiseError(f"noise vector of unknown form: {name}")
    return found


def read_noise(path):
    """Frequency and generators of one noise run; their sum must give the total."""
    plot, vectors = read_raw(path)
    if "noise" not in plot.lower():
        raise NoiseError(f"{path}: plot {plot!r} is not a noise spectrum")
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no vector {name}")
    frequency = vectors["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies must be positive and rising")
    found = generators(vectors)
    if not found:
        raise NoiseError(f"{path}: no noise generators")
    for generator in found:
        if np.any(generator.density < 0):
            raise NoiseError(f"{path}: negative noise density from {generator.device}")
    total = sum(generator.density ** 2 for generator in found)
    expected = vectors["onoise_spectrum"] ** 2
    if not np.allclose(total, expected, rtol=0.02, atol=0):
        worst = float(np.max(np.abs(total / expected - 1)))
        raise NoiseError(f"{path}: generators add up to the total only within {100 * worst:.1f}%")
    return frequency, found


@dataclass
class NodeNoise:
    frequency: np.ndarray
    thermal: np.ndarray   # A^2/Hz from the sensed instances' own devices
    flicker: np.ndarray
    common: dict          # (device, generator) -> A/sqrt(Hz), generators shared by every stage


def node_noise(path, own, common=()):
    """Current noise into one sensed node, split into own and common generators."""
    frequency, found = read_noise(path)
    mine = [g for g in found if g.instance in own]
    if not mine:
        raise NoiseError(f"{path}: no generator in {', '.join(own)}")
    shared = {(g.device, g.kind): g.density / SENSE_OHMS for g in found if g.instance in common}
    if common and not shared:
        raise NoiseError(f"{path}: no generator in {', '.join(common)}")
    return NodeNoise(
        frequency,
        sum(g.density ** 2 for g in mine if not g.flicker) / SENSE_OHMS ** 2,
        sum(g.density ** 2 for g in mine if g.flicker) / SENSE_OHMS ** 2,
        shared,
    )


# IMPULSE SENSITIVITY

@dataclass
class Node:
    name: str
    vector: str          # node kicked, as ngspice names it in benches/noise/isf.sp
    edge: str            # its transition that gives a rising tap edge
    output: str          # tap or loop buffer output that is timed
    kicks: int
    run: int             # which of the two kick runs
    sensed: str          # sensed instance in benches/noise/sources.sp
    sense_file: str


# The stage nodes set most of the budget and get the finest phase grid. The
# buffers switch fast, and four kicks across their ramps are enough for rows
# a tenth of the total.
NODES = [
    Node("stage_mid", "xline.xstage1_mid", "fall", "tap1", 8, 0, "xsmid", "noise_smid.raw"),
    Node("stage_out", "xline.line1", "rise", "tap1", 8, 0, "xsout", "noise_sout.raw"),
    Node("loop_mid", "xline.xloop1_mid", "fall", "lb1", 4, 0, "xtmid", "noise_tmid.raw"),
    Node("loop_out", "lb1", "rise", "lb1", 4, 0, "xtout", "noise_tout.raw"),
    Node("refbuf_mid", "xrefbuf.outb", "fall", "tap1", 4, 1, "xrmid", "noise_rmid.raw"),
    Node("refbuf_out", "refl", "rise", "tap1", 4, 1, "xrout", "noise_rout.raw"),
    Node("swallow_mid", "xswallow.gateb", "fall", "tap1", 4, 1, "xgmid", "noise_gmid.raw"),
    Node("swallow_out", "in", "rise", "tap1", 4, 1, "xgout", "noise_gout.raw"),
    Node("tap_mid", "xline.xtap1_mid", "fall", "tap1", 4, 1, "xtmid", "noise_tmid.raw"),
    Node("tap_out", "tap1", "rise", "tap1", 4, 1, "xtout", "noise_tout.raw"),
]

KICK_CHARGE = 0.5e-15     # C, about 20 mV on a stage node
KICK_WIDTH = 20e-12       # s, base of the triangular current pulse
SETTLE_CYCLES = 6         # line edges before the first kick
MARGIN = 100e-12          # kick window beyond the node's 10-90% ramp, each side
EDGE_LIMIT = 0.25         # largest share of the peak sensitivity allowed at a window end


@dataclass
class Kick:
    node: str
    phase: float          # s, from the node's 50% crossing
    charge: float         # C, signed
    time: float           # s
    edge: float           # s, the output edge that it moves, as timed without kicks


def _crossings(t, v, level, edge):
    try:
        return crossings(t, v, level, edge)
    except MeasureError as error:
        raise NoiseError(str(error)) from None


def _vector(wave, node_vector):
    name = f"v({node_vector})"
    if name not in wave:
        raise NoiseError(f"no vector {name} in the run")
    return wave[name]


def steady_crossing(wave, node_vector, level, edge, period):
    """A crossing of the last cycles, after checking that they repeat by the period."""
    time = wave["time"]
    times = _crossings(time, _vector(wave, node_vector), level, edge)
    times = times[times > time[-1] - 3.5 * period]
    if times.size < 3:
        raise NoiseError(f"{node_vector}: too few {edge} crossings in the last cycles")
    if np.any(np.abs(np.diff(times) - period) > 1e-3 * period):
        raise NoiseError(f"{node_vector}: {edge} crossings are not one period apart")
    return float(times[-1])


def ramp_time(wave, node_vector, edge, crossing, vdd):
    """10-90% transition time of the edge at crossing."""
    time, value = wave["time"], _vector(wave, node_vector)
    ends = []
    for level in (0.1 * vdd, 0.9 * vdd):
        times = _crossings(time, value, level, edge)
        if times.size == 0:
            raise NoiseError(f"{node_vector} never crosses {level:.3g} V")
        ends.append(times[np.argmin(np.abs(times - crossing))])
    return abs(ends[1] - ends[0])


def plan_kicks(wave, period, vdd, nodes=None, settle=SETTLE_CYCLES):
    """Kicks for the two runs that the nodes name.

    wave is the unkicked run. Each kick moves its own output edge: kicks come
    in pairs of opposite charge on consecutive edges at the same phase, so the
    difference of the two shifts is twice the linear response, and the two
    edges see alike time steps.
    """
    nodes = NODES if nodes is None else nodes
    start = _crossings(wave["time"], _vector(wave, "in"), vdd / 2, "rise")
    if start.size == 0:
        raise NoiseError("the line never starts")
    runs = ([], [])
    for node in nodes:
        run = runs[node.run]
        crossing = steady_crossing(wave, node.vector, vdd / 2, node.edge, period)
        half = ramp_time(wave, node.vector, node.edge, crossing, vdd) + MARGIN
        output = steady_crossing(wave, node.output, vdd / 2, "rise", period)
        latency = (output - crossing) % period
        first = output + math.ceil((start[0] + settle * period - output) / period) * period
        for phase in np.linspace(-half, half, node.kicks):
            for sign in (1.0, -1.0):
                edge = first + len(run) * period
                run.append(Kick(node.name, float(phase), sign * KICK_CHARGE,
                                float(edge - latency + phase), float(edge)))
    return runs


def kick_sources(kicks, nodes=None):
    """SPICE lines of one current source a node, each kick a triangle of charge."""
    nodes = {node.name: node for node in (NODES if nodes is None else nodes)}
    lines = []
    for name, node in nodes.items():
        mine = [kick for kick in kicks if kick.node == name]
        if not mine:
            continue
        points = ["0 0"]
        for kick in mine:
            peak = 2 * kick.charge / KICK_WIDTH
            for offset, value in ((-0.5, 0.0), (0.0, peak), (0.5, 0.0)):
                points.append(f"{kick.time + offset * KICK_WIDTH:.6e} {value:.6e}")
        lines.append(f"ikick_{name} 0 {node.vector} pwl(" + " ".join(points) + ")")
    return lines


@dataclass
class Sensitivity:
    node: str
    phase: np.ndarray     # s
    value: np.ndarray     # s/C, delay of the output edge per unit charge into the node

    def integral(self):
        return _window_integral(self.phase, self.value)

    def square_integral(self):
        return _window_integral(self.phase, self.value ** 2)


def _window_integral(phase, value):
    """Trapezoid over the kicked window, the sensitivity taken as zero one step beyond it."""
    step = phase[1] - phase[0]
    x = np.concatenate([[phase[0] - step], phase, [phase[-1] + step]])
    y = np.concatenate([[0.0], value, [0.0]])
    return float(np.trapezoid(y, x))


def sensitivities(wave, kicks, vdd, period, nodes=None):
    """Edge shift per unit charge against phase, for each node kicked in a run."""
    nodes = {node.name: node for node in (NODES if nodes is None else nodes)}
    edges = {}
    result = {}
    for name in dict.fromkeys(kick.node for kick in kicks):
        node = nodes[name]
        if node.output not in edges:
            edges[node.output] = _crossings(wave["time"], _vector(wave, node.output), vdd / 2, "rise")
        times = edges[node.output]
        mine = [kick for kick in kicks if kick.node == name]
        if len(mine) % 2:
            raise NoiseError(f"{name}: kicks must come in pairs")
        shifts = []
        for kick in mine:
            if times.size == 0:
                raise NoiseError(f"{node.output} has no rising edge")
            nearest = times[np.argmin(np.abs(times - kick.edge))]
            if abs(nearest - kick.edge) > period / 4:
                raise NoiseError(f"{name}: no {node.output} edge near {kick.edge * 1e9:.3f} ns")
            shifts.append(nearest - kick.edge)
        phase, value = [], []
        for plus, minus, shift_plus, shift_minus in zip(mine[0::2], mine[1::2], shifts[0::2], shifts[1::2]):
            if plus.phase != minus.phase or plus.charge != -minus.charge or plus.charge <= 0:
                raise NoiseError(f"{name}: kicks are not in pairs of opposite charge")
            phase.append(plus.phase)
            value.append((shift_plus - shift_minus) / (plus.charge - minus.charge))
        value = np.array(value)
        peak = np.max(np.abs(value))
        if not peak > 0:
            raise NoiseError(f"{name}: no kick moved the edge")
        if max(abs(value[0]), abs(value[-1])) > EDGE_LIMIT * peak:
            raise NoiseError(f"{name}: the sensitivity has not fallen off at the ends of the kicked window")
        result[name] = Sensitivity(name, np.array(phase), value)
    return result


# LOOP TRANSFER

@dataclass
class Transfer:
    frequency: np.ndarray
    tracking: np.ndarray  # loop buffer offset to tap 10, the closed loop L/(1+L)
    line: np.ndarray      # delay noise of stages 1 to 10 to tap 10, 1/(1+L)
    before: np.ndarray    # delay noise ahead of loop buffer 0 to tap 10
    pump: np.ndarray      # s/C, charge per cycle on vctrl to tap 10


def sampled(tracking, frequency, period, icp):
    """Transfers to tap 10 from the loop's closed-loop response, at offset frequency.

    A line edge is compared with the next reference edge, so noise ahead of
    loop buffer 0 (receiver, swallow gate, stage 0) reaches the PFD as the
    difference of two cycles and tap 10 in full: 1 + H (z - 1).
    """
    z = np.exp(2j * np.pi * frequency * period)
    return Transfer(frequency, tracking, 1.0 - tracking, 1.0 + tracking * (z - 1.0), tracking / icp)


def model_transfer(params, band, vctrl_lock, frequency):
    """The loop model's linearised transfer at the lock point."""
    from etalon import loopmodel

    linear = loopmodel.transfer(params, band, vctrl_lock)
    z = np.exp(2j * np.pi * frequency * params.period)
    closed = np.array([complex(linear.closed_loop(value)) for value in z])
    error = np.array([complex(linear.error(value)) for value in z])
    if not np.all(np.isfinite(closed)) or not np.allclose(closed + error, 1.0, atol=1e-9):
        raise NoiseError("the model's closed loop and error transfer do not add up to one")
    if not linear.icp > 0:
        raise NoiseError("the model gives no pump current at the lock point")
    return sampled(closed, frequency, params.period, linear.icp), linear


# SPECTRA

def resample(frequency, values, grid):
    """Values on another frequency grid, log-log where every value is positive."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if grid[0] < frequency[0] * (1 - 1e-9) or grid[-1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError("the noise run does not cover the integration band")
    if np.all(values > 0):
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))
    return np.interp(grid, frequency, values)


def integrate(frequency, density, band=BAND):
    """rms of a one-sided density (unit^2/Hz) over band, trapezoid in linear frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal arrays of two or more points")
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequencies must rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("a density is negative or not finite")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError("the density does not cover the band")
    inside = (frequency >= low * (1 - 1e-12)) & (frequency <= high * (1 + 1e-12))
    return math.sqrt(float(np.trapezoid(density[inside], frequency[inside])))


def edge_noise(sensitivity, noise, grid, period):
    """Delay noise density of one node (s^2/Hz) from its own devices.

    White noise moves every edge independently, by the square integral of the
    sensitivity; flicker is slow across one edge and moves it by the plain
    integral times the current.
    """
    thermal = period * sensitivity.square_integral() * resample(noise.frequency, noise.thermal, grid)
    flicker = sensitivity.integral() ** 2 * resample(noise.frequency, noise.flicker, grid)
    return thermal, flicker


def common_noise(pairs, grid):
    """Delay noise density of one stage (s^2/Hz) from generators that every stage shares.

    A bias generator moves the currents into both switching nodes of every
    stage, so its parts are added in amplitude, which bounds them from above.
    """
    keys = set()
    for _, noise in pairs:
        keys |= set(noise.common)
    total = np.zeros_like(grid)
    for key in keys:
        amplitude = np.zeros_like(grid)
        for sensitivity, noise in pairs:
            if key in noise.common:
                density = resample(noise.frequency, noise.common[key] ** 2, grid)
                amplitude += abs(sensitivity.integral()) * np.sqrt(density)
        total += amplitude ** 2
    return total


def pump_charge(noise, grid, window, period):
    """Density (C^2/Hz) of the charge that the pump leaves on vctrl each cycle."""
    thermal = window * period * resample(noise.frequency, noise.thermal, grid)
    flicker = window ** 2 * resample(noise.frequency, noise.flicker, grid)
    return thermal + flicker


ROWS = ("line thermal", "line flicker", "bias and vctrl", "pump",
        "reference buffer and loop buffers", "tap buffer")


def jitter_spectra(sensitivity, noise, transfer, window, period):
    """Density at tap 10 (s^2/Hz) of each source row, on the transfer's grid."""
    grid = transfer.frequency
    line_gain = LOOP_STAGES * abs(transfer.line) ** 2 + abs(transfer.before) ** 2
    rows = {name: np.zeros_like(grid) for name in ROWS}
    for name in ("stage_mid", "stage_out"):
        thermal, flicker = edge_noise(sensitivity[name], noise[name], grid, period)
        rows["line thermal"] += thermal * line_gain
        rows["line flicker"] += flicker * line_gain
    shared = common_noise([(sensitivity[name], noise[name]) for name in ("stage_mid", "stage_out")], grid)
    rows["bias and vctrl"] += shared * abs(LOOP_STAGES * transfer.line + transfer.before) ** 2
    rows["bias and vctrl"] += pump_charge(noise["pump_off"], grid, period - window, period) * abs(transfer.pump) ** 2
    rows["pump"] += pump_charge(noise["pump_on"], grid, window, period) * abs(transfer.pump) ** 2
    gains = {"refbuf": abs(transfer.before) ** 2, "swallow": abs(transfer.before) ** 2,
             "loop": 2 * abs(transfer.tracking) ** 2, "tap": np.ones_like(grid)}
    for name, gain in gains.items():
        for part in ("mid", "out"):
            thermal, flicker = edge_noise(sensitivity[f"{name}_{part}"], noise[f"{name}_{part}"], grid, period)
            row = "tap buffer" if name == "tap" else "reference buffer and loop buffers"
            rows[row] += (thermal + flicker) * gain
    return rows


# RUNS

DONE = r"^\w+_done = 1"
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|unable to open|undefined parameter|unknown subckt|singular matrix",
                    re.IGNORECASE | re.MULTILINE)


def write_deck(name, folder, header, netlist):
    """Copy a deck of benches/noise into folder, pointing it at the corner's header and netlist."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise NoiseError(f"{path} is not a file")
        if re.search(r"\s", str(path)):
            raise NoiseError(f"{path}: ngspice cannot include a path with blanks")
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace("$SIGNOFF_HEADER", str(Path(header).resolve()))
    text = text.replace("$SIGNOFF_NETLIST", str(Path(netlist).resolve())).replace("$ROOT", str(ROOT))
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def write_point(folder, params, band, vctrl_lock):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "noise_point.spice").write_text(
        f".param vctrl_lock={vctrl_lock:.6g} band0={band & 1} band1={band >> 1} period={params.period:.6g}\n")


def run_decks(decks, jobs=1):
    """Run ngspice on the decks, jobs at a time; any error or missing end mark fails."""
    try:
        bench.run_ngspice(decks, jobs, ERRORS, DONE)
    except MeasureError as error:
        raise NoiseError(str(error)) from None


def header_vdd(header):
    found = re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.MULTILINE)
    if not found:
        raise NoiseError(f"{header}: no .param vdd")
    return float(found[-1])


def isf_run(folder, kicks, stop):
    lines = [f".tran 1p {stop:.6e} 0 10p"] + kick_sources(kicks)
    (folder / "isf_run.spice").write_text("\n".join(lines) + "\n")


def budget(workdir, params, band, vctrl_lock, header=None, netlist=None, jobs=1):
    """Random jitter at tap 10 over 1 to 250 MHz, an estimate from simulated
    sensitivities and device noise at the corner of header and netlist.

    Returns a dict with 'total_ps', 'rows' (rms by source, ps) and the
    spectra, and writes it to noise_budget.json in workdir. jobs is the
    number of ngspice runs at once.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise NoiseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and netlist")
    period = params.period
    if BAND[1] > 0.5 / period * (1 + 1e-9):
        raise NoiseError(f"the band reaches past half the reference rate at {1e-6 / period:.0f} MHz")
    if band not in params.bands:
        raise NoiseError(f"no band {band} in the parameters")
    vdd = header_vdd(header)
    workdir = Path(workdir)
    cpu_before = bench.cpu_seconds()

    # DEVICE NOISE AND THE UNKICKED LINE
    folders = {name: workdir / name for name in ("sources", "base", "kick_stage", "kick_buffers")}
    for folder in folders.values():
        write_point(folder, params, band, vctrl_lock)
    sources = write_deck("sources", folders["sources"], header, netlist)
    base = write_deck("isf", folders["base"], header, netlist)
    isf_run(folders["base"], [], 0.2e-9 + (SETTLE_CYCLES + 6) * period)
    run_decks([sources, base], jobs)

    # KICKS
    wave = read_wave(folders["base"] / "isf_wave.txt")
    plans = plan_kicks(wave, period, vdd)
    decks = []
    for name, kicks in zip(("kick_stage", "kick_buffers"), plans):
        decks.append(write_deck("isf", folders[name], header, netlist))
        isf_run(folders[name], kicks, kicks[-1].edge + 0.5 * period)
    run_decks(decks, jobs)
    sensitivity = {}
    for name, kicks in zip(("kick_stage", "kick_buffers"), plans):
        sensitivity |= sensitivities(read_wave(folders[name] / "isf_wave.txt"), kicks, vdd, period)

    # NOISE INTO EACH NODE
    noise = {}
    for node in NODES:
        common = COMMON if node.name.startswith("stage") else ()
        noise[node.name] = node_noise(folders["sources"] / node.sense_file, (node.sensed,), common)
    noise["pump_on"] = node_noise(folders["sources"] / "noise_pon.raw", ("xpon", "xfon"))
    noise["pump_off"] = node_noise(folders["sources"] / "noise_poff.raw", ("xpoff", "xfoff"))

    # LOOP AND ROWS
    grid = np.geomspace(BAND[0], BAND[1], 400)
    transfer, linear = model_transfer(params, band, vctrl_lock, grid)
    spectra = jitter_spectra(sensitivity, noise, transfer, params.reset_delay, period)
    rows = {name: integrate(grid, density) * 1e12 for name, density in spectra.items()}
    total = integrate(grid, sum(spectra.values())) * 1e12
    result = {
        "total_ps": total,
        "rows": rows,
        "frequency": grid.tolist(),
        "spectra": {name: density.tolist() for name, density in spectra.items()},
        "loop": {"gain": linear.gain, "kdl": linear.kdl, "icp": linear.icp, "band": band,
                 "vctrl_lock": vctrl_lock, "period": period, "pump_window": params.reset_delay},
        "sensitivity": {name: {"integral": item.integral(), "square_integral": item.square_integral(),
                               "phase": item.phase.tolist(), "value": item.value.tolist()}
                        for name, item in sensitivity.items()},
        "header": str(header),
    }
    result["cpu_s"] = bench.cpu_seconds() - cpu_before
    (workdir / "noise_budget.json").write_text(json.dumps(result, indent=1))
    return result


def read_wave(path):
    try:
        return read_wrdata(path)
    except (MeasureError, OSError) as error:
        raise NoiseError(str(error)) from None


# CHECK AGAINST A RANDOM CURRENT

def white_prediction(square_integral, current, step):
    """rms edge shift (s) from a uniform random current of half-range current, held for step."""
    return math.sqrt((current ** 2 / 3.0) * step * square_integral)


def edge_spread(noisy, clean, after):
    """rms difference of edges paired by count after a time, and the number of pairs."""
    noisy = np.asarray(noisy, dtype=float)
    clean = np.asarray(clean, dtype=float)
    noisy, clean = noisy[noisy > after], clean[clean > after]
    count = min(noisy.size, clean.size)
    if count < 20:
        raise NoiseError(f"only {count} edges to compare, need 20")
    difference = noisy[:count] - clean[:count]
    if np.any(np.abs(difference) > 0.25 * np.min(np.diff(clean[:count]))):
        raise NoiseError("an edge moved by more than a quarter period, so the pairing is lost")
    return float(np.std(difference)), count


def white_check(budget_dir, workdir, current=38e-6, step=10e-12, edges=60, jobs=1):
    """Tap edge jitter from a seeded random current into the stage's falling node, in
    transient, against the prediction from that node's sensitivity in a budget run."""
    budget_dir, workdir = Path(budget_dir), Path(workdir)
    try:
        result = json.loads((budget_dir / "noise_budget.json").read_text())
        period = float(result["loop"]["period"])
        square = float(result["sensitivity"]["stage_mid"]["square_integral"])
        vdd = header_vdd(result["header"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NoiseError(f"{budget_dir}: {error}") from None
    deck = (budget_dir / "base" / "isf.sp").read_text()
    point = (budget_dir / "base" / "noise_point.spice").read_text()
    stop = 0.2e-9 + (SETTLE_CYCLES + 2 + edges) * period
    source = f"inoise 0 xline.xstage1_mid dc 0 trrandom(1 {step:.6e} 0 {current:.6e} 0)"
    decks = []
    for name, lines in (("noisy", [source]), ("clean", [])):
        folder = workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "isf.sp").write_text(deck)
        (folder / "noise_point.spice").write_text(point)
        (folder / "isf_run.spice").write_text("\n".join([f".tran 1p {stop:.6e} 0 10p"] + lines) + "\n")
        decks.append(folder / "isf.sp")
    run_decks(decks, jobs)
    times = []
    for folder in decks:
        wave = read_wave(folder.parent / "isf_wave.txt")
        times.append(_crossings(wave["time"], _vector(wave, "tap1"), vdd / 2, "rise"))
    after = 0.2e-9 + (SETTLE_CYCLES + 1) * period
    measured, count = edge_spread(times[0], times[1], after)
    return measured, white_prediction(square, current, step), count


# PLOT

def plot(result_path, output):
    """Density at tap 10 by source against offset frequency, from a noise_budget.json."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        result = json.loads(Path(result_path).read_text())
        frequency = np.array(result["frequency"], dtype=float)
        spectra = {name: np.array(result["spectra"][name], dtype=float) for name in ROWS}
        rows = {name: float(result["rows"][name]) for name in ROWS}
        total = float(result["total_ps"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NoiseError(f"{result_path}: {error}") from None
    if any(density.shape != frequency.shape or np.any(density < 0) for density in spectra.values()):
        raise NoiseError(f"{result_path}: a spectrum does not match the frequency grid")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    for name in ROWS:
        shown = np.sqrt(spectra[name]) * 1e15
        if np.any(shown > 0):
            axes.loglog(frequency / 1e6, shown, label=f"{name} ({rows[name]:.2f} ps)")
    axes.loglog(frequency / 1e6, np.sqrt(sum(spectra.values())) * 1e15, "k", linewidth=2,
                label=f"total ({total:.2f} ps rms)")
    axes.set_xlabel("offset frequency (MHz)")
    axes.set_ylabel("tap 10 jitter density (fs/$\\sqrt{Hz}$)")
    axes.set_title("Random jitter at tap 10: estimate from simulated\nsensitivities and device noise", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# COMMAND LINE

def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m etalon.noise")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="budget at the corner of $SIGNOFF_HEADER and $SIGNOFF_NETLIST")
    run.add_argument("params", help="loop model parameters as JSON (Params.to_json)")
    run.add_argument("band", type=int)
    run.add_argument("vctrl", type=float, help="lock vctrl, V")
    run.add_argument("workdir")
    run.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    check = commands.add_parser("check", help="jitter from a random current against the prediction of a budget run")
    check.add_argument("budget", help="work folder of a budget run")
    check.add_argument("workdir")
    check.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    drawing = commands.add_parser("plot", help="plot a noise_budget.json")
    drawing.add_argument("result")
    drawing.add_argument("output")
    args = parser.parse_args(argv)
    try:
        if args.command == "plot":
            plot(args.result, args.output)
            return 0
        if args.command == "check":
            measured, predicted, count = white_check(args.budget, args.workdir, jobs=args.jobs)
            print(f"white_check_edges = {count}")
            print(f"white_check_measured_ps = {measured * 1e12:.4g}")
            print(f"white_check_predicted_ps = {predicted * 1e12:.4g}")
            return 0
        from etalon.loopmodel import Params

        try:
            params = Params.from_json(Path(args.params).read_text())
        except (OSError, ValueError, TypeError) as error:
            raise NoiseError(f"{args.params}: {error}") from None
        result = budget(args.workdir, params, args.band, args.vctrl, jobs=args.jobs)
    except NoiseError as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    for name in ROWS:
        print(f"jitter_{name.replace(' ', '_')}_ps = {result['rows'][name]:.4g}")
    print(f"jitter_rms_ps = {result['total_ps']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
