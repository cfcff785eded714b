"""Shared pieces of the bench post scripts."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from etalon import measure
from etalon.measure import MeasureError


START = 1e-9    # edges before start rises are not line edges


def edges_after_start(t, v, vdd):
    """Rising edges after start rises, the only ones that crossed the line."""
    times = measure.edges(t, v, vdd)
    return times[times > START]


def run_folder():
    """The folder of the run that called the post script."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: the post script runs under signoff")
    return Path(folder)


def signoff_files():
    """The run folder, corner header and netlist that signoff gives a command bench."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set: the bench runs under signoff")
        values[name] = value
    return values


def supply():
    """The corner's supply voltage."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def figure(name, value):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.6g}")


def main(body):
    """Run a post script body and exit non-zero on any measurement failure."""
    try:
        body()
    except (MeasureError, OSError) as error:
        print(f"post script failed: {error}", file=sys.stderr)
        sys.exit(1)


# NGSPICE RUNS

def run_ngspice(decks, parallel=1, fatal=None, done=None):
    """Run ngspice in batch on each deck in its own folder, at most parallel at once.

    Each log goes beside its deck with the suffix .log. A non-zero exit status,
    a log line matching fatal, or a log without a match of done fails the
    whole set, after every deck has run.
    """
    pending = list(decks)
    running = []
    failures = []
    while pending or running:
        while pending and len(running) < parallel:
            deck = Path(pending.pop(0))
            log = open(deck.with_suffix(".log"), "w")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                       stderr=subprocess.STDOUT)
            running.append((deck, process, log))
        deck, process, log = running.pop(0)
        code = process.wait()
        log.close()
        problem = ngspice_problem(deck.with_suffix(".log"), code, fatal, done)
        if problem:
            failures.append(f"{deck}: {problem}")
    if failures:
        raise MeasureError("; ".join(failures))


def ngspice_problem(log, code, fatal=None, done=None):
    """What makes an ngspice run unusable, or None."""
    text = Path(log).read_text(errors="replace")
    if code != 0:
        return f"ngspice exit status {code}"
    found = fatal.search(text) if fatal else None
    if found:
        return found.group(0).strip()
    if done and not re.search(done, text, re.MULTILINE):
        return "the run did not finish"
    return None


def cores():
    """Cores that signoff gave the bench, so its ngspice runs never outnumber them.

    signoff takes one core from its pool for each command it runs and tells
    the command through OMP_NUM_THREADS; each ngspice run here uses one thread.
    """
    value = os.environ.get("OMP_NUM_THREADS", "1")
    try:
        count = int(value)
    except ValueError:
        raise MeasureError(f"OMP_NUM_THREADS = {value} is not a whole number") from None
    if count < 1:
        raise MeasureError(f"OMP_NUM_THREADS = {value} gives no core")
    return count


def cpu_seconds():
    """CPU seconds used so far by this process's finished children (the simulators)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime
