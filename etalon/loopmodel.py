"""Sampled model of the delay loop, stepped once per reference period."""

import dataclasses
import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

DELAY_CAP = 1e-6      # delay given for a line starved far below its tables

# A line slower than this many periods loses its edges. Each stage then takes
# about 0.8 T, and the falling edge half a period behind catches the rising one.
# The line bench passed 500 MHz pulses at 1.40 ns a stage (ss, -40 C) and lost
# them at 1.87 ns a stage.
HOLD_PERIODS = 8.0


# PARAMETERS

@dataclass
class Params:
    period: float                 # reference period T, s
    bands: dict                   # band -> (vctrl in V, line delay tap 0 to tap 10 in s), band 0 fastest
    pump_v: list                  # vctrl points of the pump tables, V
    pump_up: list                 # UP current into vctrl, A
    pump_dn: list                 # DN current out of vctrl, A
    cap: float                    # filter capacitance, F
    bias_pole_hz: float           # pole from vctrl to the line's bias
    clock_to_out: float           # PFD clock to UP or DN, s
    reset_delay: float            # both outputs high before the reset clears them, s
    leak: float                   # vctrl leakage, A (positive pulls down)
    window_early: float           # inwin edge for D < T, s, magnitude
    window_late: float            # inwin edge for D > T, s, magnitude
    offset_v: list = field(default_factory=list)   # vctrl points of the offset table, V
    offset: list = field(default_factory=list)     # FB after REF with no net pump charge, s
    vmid: float = 0.85
    preset_tau: float = 20e-9
    refok_delay: float = 20e-9
    vmin: float = 0.0
    vmax: float = 1.8
    start_sync: int = 2           # reference edges from start to the gate opening
    release_delay: float = 150e-12  # REF edge to the PFD leaving reset after a start

    def __post_init__(self):
        self.bands = {int(band): (np.asarray(table[0], dtype=float), np.asarray(table[1], dtype=float))
                      for band, table in self.bands.items()}
        for band, (vctrl, delay) in self.bands.items():
            if vctrl.ndim != 1 or vctrl.size < 2 or vctrl.shape != delay.shape:
                raise ValueError(f"band {band}: need two or more (vctrl, delay) points")
            if np.any(np.diff(vctrl) <= 0):
                raise ValueError(f"band {band}: vctrl points must rise")
            if np.any(delay <= 0) or not np.all(np.isfinite(delay)):
                raise ValueError(f"band {band}: delays must be positive and finite")
        self.pump_v = [float(x) for x in self.pump_v]
        self.pump_up = [float(x) for x in self.pump_up]
        self.pump_dn = [float(x) for x in self.pump_dn]
        if not (len(self.pump_v) == len(self.pump_up) == len(self.pump_dn)) or not self.pump_v:
            raise ValueError("pump tables must have equal, non-zero lengths")
        if np.any(np.diff(self.pump_v) <= 0):
            raise ValueError("pump vctrl points must rise")
        self.offset_v = [float(x) for x in self.offset_v]
        self.offset = [float(x) for x in self.offset]
        if len(self.offset_v) != len(self.offset):
            raise ValueError("offset table must have equal lengths")
        if np.any(np.diff(self.offset_v) <= 0):
            raise ValueError("offset vctrl points must rise")
        if not all(math.isfinite(x) for x in self.offset):
            raise ValueError("offsets must be finite")
        for name in ("period", "cap", "bias_pole_hz"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")

    def to_json(self):
        data = dataclasses.asdict(self)
        data["bands"] = {str(band): [list(map(float, vctrl)), list(map(float, delay))]
                         for band, (vctrl, delay) in self.bands.items()}
        return json.dumps(data, indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        names = {item.name for item in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"unknown parameters: {sorted(unknown)}")
        return cls(**data)

    @classmethod
    def typical(cls, period=2e-9):
        """Design values at tt, read from the schematic line, pump and bias runs."""
        vctrl = [0.60, 0.70, 0.80, 0.85, 0.95, 1.05]
        delay_ns = {
            0: [7.0, 2.65, 1.72, 1.47, 1.20, 1.07],
            1: [7.8, 2.95, 1.92, 1.65, 1.33, 1.20],
            2: [8.6, 3.30, 2.15, 1.85, 1.50, 1.33],
            3: [9.4, 3.65, 2.37, 2.04, 1.62, 1.43],
        }
        return cls(
            period=period,
            bands={band: (vctrl, [1e-9 * d for d in delays]) for band, delays in delay_ns.items()},
            pump_v=[0.60, 0.85, 1.05],
            pump_up=[28.2e-6, 28.2e-6, 28.2e-6],
            pump_dn=[28.8e-6, 29.2e-6, 29.5e-6],
            cap=2e-12,
            bias_pole_hz=18e6,
            clock_to_out=200e-12,
            reset_delay=150e-12,
            leak=0.2e-9,
            window_early=100e-12,
            window_late=113e-12,
        )


# BLOCK CURVES

def _curve(params, band):
    curves = params.__dict__.setdefault("_curves", {})
    if band not in curves:
        points, delays = params.bands[band]
        curves[band] = PchipInterpolator(points, np.log(delays), extrapolate=False)
    return curves[band]


def line_delay(params, band, vctrl):
    """Tap 0 to tap 10 delay of a band at a bias voltage.

    Interpolated in log delay by monotone cubic pieces. Below the table the
    end slope is carried on, since the starved line keeps slowing; above it
    the delay is held, since the bias input device leaves saturation there.
    """
    points, delays = params.bands[band]
    if vctrl >= points[-1]:
        return float(delays[-1])
    if vctrl <= points[0]:
        curve = _curve(params, band)
        slope = float(curve.derivative()(points[0]))
        value = math.log(delays[0]) + slope * (vctrl - points[0])
        return float(min(math.exp(value), DELAY_CAP))
    return float(math.exp(_curve(params, band)(vctrl)))


def delay_gain(params, band, vctrl, step=5e-3):
    """K_DL = -dD/dvctrl, s/V, by a central difference."""
    return (line_delay(params, band, vctrl - step) - line_delay(params, band, vctrl + step)) / (2 * step)


def pump_currents(params, vctrl):
    up = float(np.interp(vctrl, params.pump_v, params.pump_up))
    dn = float(np.interp(vctrl, params.pump_v, params.pump_dn))
    return up, dn


def offset_at(params, vctrl):
    """Measured PFD and pump offset at vctrl, s, or None with no offset table."""
    if not params.offset:
        return None
    return float(np.interp(vctrl, params.offset_v, params.offset))


def offset_charge(params, vctrl, up, dn):
    """Charge that each PFD event adds beyond its pulse widths, C.

    The pulses alone cross zero at reset_delay (dn - up) / up. The PFD and
    pump on transistors cross zero at the measured offset, and the difference
    is carried as a fixed charge per event, so that the sampled loop settles
    there. With no offset table the pulses stand alone.
    """
    offset = offset_at(params, vctrl)
    if offset is None:
        return 0.0
    slope = up if offset >= 0 else dn
    return (dn - up) * params.reset_delay - slope * offset


def event_charge(params, vctrl, error):
    """Net pump charge of one PFD event with FB error after REF, C."""
    up, dn = pump_currents(params, vctrl)
    if error >= 0:
        charge = up * (error + params.reset_delay) - dn * params.reset_delay
    else:
        charge = up * params.reset_delay - dn * (params.reset_delay - error)
    return charge + offset_charge(params, vctrl, up, dn)


def static_error(params, vctrl):
    """Error at which each event replaces the charge that leakage takes in a period, s."""
    leak = params.leak * params.period
    span = params.period / 4
    low, high = event_charge(params, vctrl, -span) - leak, event_charge(params, vctrl, span) - leak
    if not low < 0 < high:
        raise ValueError(f"no static error within T/4 at vctrl {vctrl:.3f} V")
    return brentq(lambda error: event_charge(params, vctrl, error) - leak, -span, span, xtol=1e-15)


def lock_point(params, band, target=None):
    """vctrl at which the band's delay equals target (T by default), or None."""
    target = params.period if target is None else target
    points = params.bands[band][0]
    low, high = float(points[0]), float(points[-1])
    slow, fast = line_delay(params, band, low), line_delay(params, band, high)
    if not fast <= target <= slow:
        return None
    return brentq(lambda v: line_delay(params, band, v) - target, low, high, xtol=1e-7)


def search_band(params):
    """Slowest band that is early (D < T) at vmid, or the fastest band if none is."""
    early = [band for band in sorted(params.bands)
             if line_delay(params, band, params.vmid) < params.period]
    return max(early) if early else min(params.bands)


# LINEAR LOOP

@dataclass
class Linear:
    period: float
    kdl: float                    # s/V
    icp: float                    # mean of UP and DN, A
    gain: float                   # a = Icp K_DL / C per cycle
    pole: float                   # bias pole factor alpha = 1 - exp(-2 pi f_p T)
    open_loop: "control.TransferFunction" = field(repr=False)
    closed_loop: "control.TransferFunction" = field(repr=False)
    error: "control.TransferFunction" = field(repr=False)


def linear_loop(gain, pole, period):
    """Loop gain a per cycle and bias pole factor alpha, sampled at period.

    Each PFD event moves vctrl by -a e / K_DL and the bias follows vctrl
    through one real pole. The event ends after the next line edge has been
    launched, so the edge after that is the first to take the new delay:
    L(z) = a alpha / ((z - 1) (z - 1 + alpha)).
    """
    # python-control takes about 4 CPU-s to import, which every logic case would otherwise pay
    import control

    beta = 1.0 - pole
    open_loop = control.tf([gain * pole], np.polymul([1.0, -1.0], [1.0, -beta]), period)
    closed_loop = control.feedback(open_loop, 1)
    error = control.feedback(control.tf([1.0], [1.0], period), open_loop)
    return open_loop, closed_loop, error


def transfer(params, band, vctrl_lock):
    """Linearised loop at a lock point."""
    kdl = delay_gain(params, band, vctrl_lock)
    up, dn = pump_currents(params, vctrl_lock)
    icp = 0.5 * (up + dn)
    gain = icp * kdl / params.cap
    pole = 1.0 - math.exp(-2 * math.pi * params.bias_pole_hz * params.period)
    open_loop, closed_loop, error = linear_loop(gain, pole, params.period)
    return Linear(params.period, kdl, icp, gain, pole, open_loop, closed_loop, error)


def bandwidth_hz(system, period=None):
    """-3 dB frequency of a sampled low-pass, searched below Nyquist.

    For the loop this is the closed-loop transfer L/(1+L) from the demanded
    delay (reference phase step across one period) to the line delay, the
    customary DLL bandwidth. Its complement 1/(1+L) takes a delay disturbance
    to the tap-10 phase error.
    """
    if isinstance(system, Linear):
        system = system.closed_loop
    period = system.dt if period is None else period
    if not period or period is True:
        raise ValueError("a sampled system with a numeric period is needed")
    nyquist = 0.5 / period

    def magnitude(frequency):
        z = np.exp(2j * np.pi * frequency * period)
        return abs(complex(system(z)))

    dc = magnitude(0.0)
    if not np.isfinite(dc) or dc <= 0:
        raise ValueError("closed loop has no finite DC gain")
    level = dc / math.sqrt(2)
    grid = np.geomspace(nyquist * 1e-6, nyquist * 0.999, 4000)
    values = np.array([magnitude(f) for f in grid])
    below = np.nonzero(values < level)[0]
    if below.size == 0:
        raise ValueError("no -3 dB point below Nyquist")
    index = below[0]
    if index == 0:
        raise ValueError("closed loop is below -3 dB at the lowest frequency searched")
    return brentq(lambda f: magnitude(f) - level, grid[index - 1], grid[index], xtol=1.0)


def loop_bandwidth(params, band, vctrl_lock):
    return bandwidth_hz(transfer(params, band, vctrl_lock))


# SAMPLED LOOP

@dataclass
class Inputs:
    band: int = 0
    start: bool = False
    preset: bool = False
    pump_en: bool = False
    bias_en: bool = False
    ref_running: bool = True


@dataclass
class Outputs:
    early: bool
    inwin: bool
    harmonic: bool
    ref_ok: bool
    error: float
    delay: float
    vctrl: float
    pairing: int


class Loop:
    """The analog top as the logic sees it, one reference period per cycle().

    Reference edge n is at n T. A line edge launched by reference edge n
    reaches the PFD's REF net (loop buffer 0) at n T and its FB net (loop
    buffer 10) one line delay later, so the common insertion delay drops out.
    An edge takes the delay of the bias left by the PFD events that end
    before it is launched. The event that pairs the previous line edge ends
    after this launch, so its charge reaches the edge after next. An edge
    slower than HOLD_PERIODS never reaches FB.
    """

    def __init__(self, params, vctrl=None):
        self.params = params
        self.vctrl = params.vmid if vctrl is None else float(vctrl)
        self.bias = self.vctrl
        self.band = 0
        self.index = 0
        self.time = 0.0
        self.last_ref = 0.0
        self.ref_ok = True
        self.sync_count = 0
        self.gate_open = False
        self.in_flight = []       # (launching reference edge, arrival at FB)
        self.first_launch = None
        self.launch_delay = None
        self.carry = 0.0

        # PFD
        self.state = "reset"      # reset, armed, releasing, idle, up, dn
        self.release_at = 0.0
        self.busy_until = 0.0
        self.first_time = 0.0
        self.first_index = 0
        self.up_since = None
        self.dn_since = None

        # monitor
        self.early = False
        self.inwin = False
        self.harmonic = False
        self.pattern = (0, 0)
        self.pairing = 1
        self.event_error = None

    def delay(self):
        return line_delay(self.params, self.band, self.bias)

    def stalled(self):
        return self.launch_delay is not None and self.launch_delay > HOLD_PERIODS * self.params.period

    # MONITOR SAMPLERS

    def _tap_level(self, tap, when):
        """Loop buffer tap's level at time when, for a line of 50% duty."""
        if self.first_launch is None or self.launch_delay is None or self.stalled():
            return 0
        period = self.params.period
        offset = tap * self.launch_delay / 10.0
        latest = math.floor((when - offset) / period + 1e-9)
        if latest < self.first_launch:
            return 0
        return int(when - (latest * period + offset) < period / 2)

    # PFD AND PUMP

    def _close_pulses(self, when, up, dn):
        charge = 0.0
        if self.up_since is not None and when > self.up_since:
            charge += up * (when - self.up_since)
        if self.dn_since is not None and when > self.dn_since:
            charge -= dn * (when - self.dn_since)
        self.up_since = None
        self.dn_since = None
        return charge

    def _reset_pfd(self, when, up, dn):
        self.state = "reset"
        return self._close_pulses(when, up, dn)

    def _pfd_edge(self, kind, when, index, up, dn):
        """One REF or FB edge at the PFD; returns the pump charge that it settles."""
        p = self.params
        if self.state == "releasing":
            if when < self.release_at:
                return 0.0
            self.state = "idle"
        if self.state in ("reset", "armed") or when < self.busy_until:
            return 0.0
        if self.state == "idle":
            self.state = "up" if kind == "ref" else "dn"
            self.first_time, self.first_index = when, index
            if kind == "ref":
                self.up_since = when + p.clock_to_out
            else:
                self.dn_since = when + p.clock_to_out
            return 0.0
        if (self.state == "up") == (kind == "ref"):
            return 0.0

        # both outputs high until the reset clears them
        clear = when + p.clock_to_out + p.reset_delay
        if kind == "ref":
            self.up_since = when + p.clock_to_out
            ref_time, ref_index, fb_time, fb_index = when, index, self.first_time, self.first_index
        else:
            self.dn_since = when + p.clock_to_out
            ref_time, ref_index, fb_time, fb_index = self.first_time, self.first_index, when, index
        charge = self._close_pulses(clear, up, dn) + offset_charge(p, self.vctrl, up, dn)
        self.state = "idle"
        self.busy_until = clear
        self.pairing = ref_index - fb_index
        self.event_error = fb_time - ref_time
        self.early = fb_time < ref_time
        self.inwin = self.pattern == (0, 1) and -p.window_early < self.event_error < p.window_late
        return charge

    def _run_events(self, events, up, dn):
        charge = 0.0
        for when, _, kind, index in sorted(events, key=lambda event: (event[0], event[1])):
            if kind == "refok":
                self.ref_ok = False
                charge += self._reset_pfd(when, up, dn)
                continue
            if kind == "ref":
                if self.first_launch is not None:
                    self.pattern = (self._tap_level(3, when), self._tap_level(7, when))
                    self.harmonic = self.pattern == (1, 0)
                if self.state == "armed":
                    # the release flop is clocked by this edge, which the PFD never sees
                    self.state = "releasing"
                    self.release_at = when + self.params.release_delay
                    continue
            charge += self._pfd_edge(kind, when, index, up, dn)
        return charge

    def _arrivals(self, end):
        due = [edge for edge in self.in_flight if edge[1] < end]
        self.in_flight = [edge for edge in self.in_flight if edge[1] >= end]
        return [(max(arrival, self.time), 1, "fb", index) for index, arrival in due]

    # ONE REFERENCE PERIOD

    def cycle(self, inputs):
        p = self.params
        start, end = self.time, self.time + p.period
        band = int(inputs.band)
        if band not in p.bands:
            raise ValueError(f"no delay table for band {band}")
        self.band = band
        up, dn = pump_currents(p, self.vctrl)
        charge, self.carry = self.carry, 0.0
        self.event_error = None

        # reference and its detector
        ref_edge = bool(inputs.ref_running)
        if ref_edge:
            self.last_ref = start
            self.ref_ok = True

        # start gate, synchronised on the reference
        if not inputs.start:
            self.gate_open = False
            self.sync_count = 0
            self.first_launch = None
            charge += self._reset_pfd(start, up, dn)
            self.early = self.inwin = self.harmonic = False
            self.pattern = (0, 0)
        elif not self.gate_open and ref_edge:
            self.sync_count += 1
            if self.sync_count > p.start_sync:
                self.gate_open = True
                self.first_launch = None
                charge += self._reset_pfd(start, up, dn)
                self.state = "armed"
        if inputs.start and self.gate_open and self.ref_ok and self.state == "reset":
            self.state = "armed"
        if not inputs.bias_en:
            self.in_flight = []
            self.first_launch = None

        # events up to this period's launch
        launch = ref_edge and self.gate_open and inputs.bias_en
        events = self._arrivals(end)
        if launch:
            events.append((start, 0, "ref", self.index))
        fall = self.last_ref + p.refok_delay
        if self.ref_ok and not ref_edge and fall < end:
            events.append((max(fall, start), 2, "refok", None))
        charge += self._run_events(events, up, dn)

        # this period's line edge, on the bias before this period's event
        if launch:
            self.launch_delay = line_delay(p, band, self.bias)
            if self.first_launch is None:
                self.first_launch = self.index
            if not self.stalled():
                self.in_flight.append((self.index, start + self.launch_delay))
                self.carry += self._run_events(self._arrivals(end), up, dn)

        # filter
        vctrl = self.vctrl
        if inputs.pump_en and self.ref_ok:
            vctrl += charge / p.cap
        vctrl -= p.leak * p.period / p.cap
        if inputs.preset:
            vctrl = p.vmid + (vctrl - p.vmid) * math.exp(-p.period / p.preset_tau)
        self.vctrl = min(max(vctrl, p.vmin), p.vmax)

        # bias pole
        if inputs.bias_en:
            alpha = 1.0 - math.exp(-2 * math.pi * p.bias_pole_hz * p.period)
            self.bias += alpha * (self.vctrl - self.bias)
        else:
            self.bias = p.vmin

        # open pulses carry into the next period
        if self.up_since is not None and self.up_since < end:
            self.carry += up * (end - self.up_since)
            self.up_since = end
        if self.dn_since is not None and self.dn_since < end:
            self.carry -= dn * (end - self.dn_since)
            self.dn_since = end

        self.index += 1
        self.time = end
        delay = line_delay(p, band, self.bias)
        error = self.event_error if self.event_error is not None else delay - self.pairing * p.period
        ref_ok = self.ref_ok and end - self.last_ref < p.refok_delay + p.period
        return Outputs(early=bool(self.early), inwin=bool(self.inwin), harmonic=bool(self.harmonic),
                       ref_ok=bool(ref_ok), error=float(error), delay=float(delay),
                       vctrl=float(self.vctrl), pairing=int(self.pairing))
