"""The band that et_ctrl's search picks at the corner, from its trials on transistors at vmid.

Every bench that needs the lock band takes it from pick(), so that no bench
judges a band that the logic would not pick. The trials follow et_seq's
search: band 2 first, then band 3 if the monitor read early and band 1 if
not; the second band is kept if it reads early, else the search ends in the
band below it in the binary order (band & 2). As in the logic, the decision is
the monitor's early output at the end of each trial; the line delay at vmid is
printed beside it.

The search runs at a reference period, 500 MHz unless a bench asks for
another rate. A pick is kept in build/band_pick under the hash of everything
that the trial deck reads (the corner's header, the netlist, the deck with its
period and the project files that it includes), so the benches of one corner
run the trials once for each rate; a bench that finds the pick made prints it
with the folder that made it. The bench that runs the trials prints their CPU
time (band_pick_cpu_s) beside its own. The figures of a pick at another rate
carry the rate in MHz (band_600, band_trial_1_600_ns, band_pick_600_cpu_s).
"""

import fcntl
import hashlib
import json
import re
import shutil
import sys
from pathlib import Path

from etalon import bench, split_bench
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "band.sp"
STORE = ROOT / "build" / "band_pick"
PERIOD = 2e-9           # 500 MHz
FIRST = 2               # et_seq tries band 2 first
MAY_FAIL = ["dline"]    # a trial whose edge never reaches tap 10 reads too slow
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.MULTILINE | re.IGNORECASE)


def second_trial(early_first):
    """The band of the second trial, after the first trial's early reading."""
    return 3 if early_first else 1


def search(early):
    """Band that the search ends in and the bands it tried, for early = {band: bool}."""
    tried = [FIRST, second_trial(_reading(early, FIRST))]
    second = tried[1]
    band = second if _reading(early, second) else second & 2
    return band, tried


def _reading(early, band):
    if band not in early:
        raise MeasureError(f"no trial of band {band}")
    value = early[band]
    if not isinstance(value, bool):
        raise MeasureError(f"band {band}: early reading {value!r} is not true or false")
    return value


# DECK

def rate_mhz(period):
    """The reference rate of a period in MHz, as the figures and folders name it."""
    return f"{1e-6 / period:.10g}"


def time_text(seconds, unit, scale):
    """A time in the deck's own unit (2n or 2e-9 at 500 MHz)."""
    return f"{seconds * scale:.10g}{unit}"


def trial_text(band, supply, indent="", period=PERIOD):
    """One trial: the band's sources altered, a tran from start low, early read at its end.

    The time step is a hundredth of the period, 20 ps at 500 MHz.
    """
    lines = [
        f"alter vband0 dc = {(band % 2) * supply:g}",
        f"alter vband1 dc = {(band // 2) * supply:g}",
        f"tran {time_text(period / 100, 'p', 1e12)} $&tstop",
        "let const.half = v(vdd)[length(v(vdd)) - 1] / 2",
        "let const.evalue = v(early)[length(v(early)) - 1]",
        "let dline = 1",
        "meas tran dline trig v(tap0) val=$&const.half rise=3 td=1n targ v(tap10) val=$&const.half rise=3 td=1n",
        "let const.dnow = dline",
        "setplot const",
        "let enow = 0",
        "if evalue > half",
        "  let enow = 1",
        "end",
        f"echo \"band_trial_{band}_s = $&dnow\"",
        f"echo \"band_trial_{band}_early = $&enow\"",
    ]
    return "\n".join(indent + line for line in lines)


def trials_text(supply, period=PERIOD):
    """The deck's trials: the first band, then the second by the monitor's early reading."""
    return "\n".join([
        trial_text(FIRST, supply, period=period),
        "if enow > 0",
        trial_text(second_trial(True), supply, "  ", period),
        "else",
        trial_text(second_trial(False), supply, "  ", period),
        "end",
    ])


def read_trials(found):
    """{band: (delay in s, early)} from the deck's printed figures; each band once, both figures."""
    delays, early = {}, {}
    for name, value in found:
        matched = re.fullmatch(r"band_trial_(\w+)_(s|early)", name)
        if not matched:
            continue
        band, kind = matched.groups()
        if band not in ("0", "1", "2", "3"):
            raise MeasureError(f"{name}: no such band")
        into = delays if kind == "s" else early
        if int(band) in into:
            raise MeasureError(f"band {band} was tried twice")
        number = float(value)
        if kind == "s":
            if not number > 0:
                raise MeasureError(f"{name} = {value} is not a delay")
        elif number not in (0.0, 1.0):
            raise MeasureError(f"{name} = {value} is not a logic level")
        into[int(band)] = number
    if sorted(delays) != sorted(early):
        raise MeasureError(f"trials with a delay {sorted(delays)} and with an early reading {sorted(early)} differ")
    return {band: (delays[band], early[band] == 1.0) for band in delays}


def decide(trials):
    """Band picked from the trials, which must be exactly the trials that the search asks for."""
    band, tried = search({band: reading for band, (_, reading) in trials.items()})
    if sorted(tried) != sorted(trials):
        raise MeasureError(f"the deck tried bands {sorted(trials)}, the search asks for {sorted(tried)}")
    return band


# THE PICK AT A CORNER

def deck_text(header, netlist, supply, period=PERIOD):
    """The trial deck at the reference period, with the corner's files."""
    if not 1e-9 <= period <= 4e-9:
        raise MeasureError(f"a reference period of {period} s is outside 250 MHz to 1 GHz")
    text = DECK.read_text()
    fields = {"$TRIALS": trials_text(supply, period), "$RATE": rate_mhz(period),
              "$PERIOD": time_text(period, "n", 1e9), "$TPER": time_text(period, "e-9", 1e9)}
    for name, value in fields.items():
        if text.count(name) != 1:
            raise MeasureError(f"{DECK.name} names {name} other than once")
        text = text.replace(name, value)
    return split_bench.compose(text, header, netlist)


def key(deck, own):
    """Hash of the deck with every file that it includes, comment lines left out.

    own lists the folders whose files are read in place of their include line
    (the project and the corner's run folder, whose path differs by bench); a
    file elsewhere, the installed kit's, counts by its path.
    """
    digest = hashlib.sha256()

    def add(text, folder, depth):
        if depth > 20:
            raise MeasureError("the band deck's includes nest more than 20 deep")
        for line in text.splitlines():
            if line.lstrip().startswith("*"):
                continue
            found = INCLUDE.match(line)
            path = (folder / found.group(1)).resolve() if found else None
            if path is None or not any(path.is_relative_to(root) for root in own):
                digest.update(line.encode() + b"\n")
                continue
            if not path.is_file():
                raise MeasureError(f"the band deck includes {path}, which is not there")
            digest.update(b"{\n")
            add(path.read_text(errors="replace"), path.parent, depth + 1)
            digest.update(b"}\n")

    add(deck, ROOT, 0)
    return digest.hexdigest()[:20]


def tag(period):
    """The figures' rate tag: none at 500 MHz, _600 at 600 MHz."""
    rate = rate_mhz(period)
    return "" if rate == rate_mhz(PERIOD) else f"_{rate}"


def report(result, period=PERIOD):
    rate = tag(period)
    for trial, (delay, early) in sorted(result["trials"].items()):
        print(f"band_trial_{trial}{rate}_ns = {delay * 1e9:.6g}")
        print(f"band_trial_{trial}{rate}_early = {int(early)}")
    print(f"band{rate} = {result['band']}")
    sys.stdout.flush()


def pick(period=PERIOD):
    """The band that et_ctrl's search picks at this bench's corner and the reference period,
    from the trials on transistors."""
    fields = bench.signoff_files()
    deck = deck_text(fields["SIGNOFF_HEADER"], fields["SIGNOFF_NETLIST"], bench.supply(), period)
    own = [ROOT.resolve(), Path(fields["SIGNOFF_HEADER"]).resolve().parent,
           Path(fields["SIGNOFF_NETLIST"]).resolve().parent]
    store = STORE / key(deck, own)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)     # one bench runs the trials; the others wait for them
        done = store / "pick.json"
        if done.is_file():
            result = json.loads(done.read_text())
            result["trials"] = {int(b): tuple(t) for b, t in result["trials"].items()}
            if decide(result["trials"]) != result["band"]:
                raise MeasureError(f"{done} holds band {result['band']}, which its trials do not give")
            print(f"band_pick: the trials at {rate_mhz(period)} MHz ran in {result['folder']}, "
                  "with the same deck, header and netlist")
            report(result, period)
            return result["band"]
        folder = Path(fields["SIGNOFF_DIR"]) / f"band_pick{tag(period)}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        path = folder / DECK.name
        path.write_text(deck)
        used = bench.cpu_seconds()
        bench.run_ngspice([path], 1, split_bench.fatal_pattern(MAY_FAIL))
        trials = read_trials(split_bench.figures(path.with_suffix(".log").read_text(errors="replace")))
        result = {"band": decide(trials), "trials": trials, "folder": str(folder),
                  "cpu_s": round(bench.cpu_seconds() - used, 1)}
        report(result, period)
        # The bench that runs the trials counts them in its own cpu_s too.
        print(f"band_pick{tag(period)}_cpu_s = {result['cpu_s']:.1f}")
        done.write_text(json.dumps(result, indent=1) + "\n")
        return result["band"]
