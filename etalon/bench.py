"""Shared pieces of the bench post scripts."""

import os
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
