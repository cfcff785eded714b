"""Plots for the datasheet: tuning curves and the lock transient."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from etalon import bench, measure  # noqa: E402
from etalon.post_line import read_sweep  # noqa: E402

LINE_STYLES = {"tt": "-", "ss": "--", "ff": ":"}


def tuning(out, sweeps):
    """Delay against vctrl per band, one line style per corner."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, path in sweeps:
        rows = np.array([row for row in read_sweep(path) if row[2] > 0])
        for band in np.unique(rows[:, 0]).astype(int):
            pick = rows[:, 0] == band
            axes.plot(rows[pick, 1], rows[pick, 2], LINE_STYLES.get(corner, "-"),
                      color=f"C{band}", label=f"{corner} band {band}")
    axes.axhspan(1 / 0.6, 2.5, color="0.9", zorder=0)
    axes.axvspan(0.60, 1.05, color="0.95", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("line delay, tap 0 to tap 10 (ns)")
    axes.set_ylim(0, 5)
    axes.legend(fontsize=6, ncol=3)
    axes.set_title("Line tuning, schematic (line bench)")
    figure.tight_layout()
    figure.savefig(out)


def lock(out, runs, vdd):
    """vctrl and phase error against reference cycles for each release."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for label, path in runs:
        waves = measure.read_wrdata(path)
        t = waves["time"]
        tap0 = bench.edges_after_start(t, waves["v(tap0)"], vdd)
        tap10 = bench.edges_after_start(t, waves["v(tap10)"], vdd)
        times, error = measure.cycle_phase_error(tap0, tap10)
        cycles = np.arange(error.size)
        bottom.plot(cycles, error * 1e12, label=label)
        top.plot(np.interp(t, times, cycles, left=np.nan, right=np.nan), waves["v(vctrl)"], label=label)
    top.set_ylabel("vctrl (V)")
    bottom.set_ylabel("tap 10 phase error (ps)")
    bottom.set_xlabel("reference cycles after release")
    bottom.axhspan(-120, 120, color="0.9", zorder=0)
    top.legend(fontsize=7)
    top.set_title("Transistor loop at tt, schematic (loop bench)")
    figure.tight_layout()
    figure.savefig(out)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m etalon.plots tuning OUT corner=SWEEP ... | lock OUT VDD label=RUN ...")
    kind, out = argv[1], Path(argv[2])
    if kind == "tuning":
        tuning(out, [item.split("=", 1) for item in argv[3:]])
    elif kind == "lock":
        lock(out, [item.split("=", 1) for item in argv[4:]], float(argv[3]))
    else:
        raise SystemExit(f"unknown plot {kind}")


if __name__ == "__main__":
    main(sys.argv)
