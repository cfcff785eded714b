"""Wrong PFD pairings of the start bench's cases."""

import re

from etalon import bench, measure

CYCLES = 3
NAME = re.compile(r"start_(\d+)_(\d)_(\d+)\.txt$")


def case_pairings(path, vdd):
    match = NAME.search(path.name)
    if not match:
        raise measure.MeasureError(f"{path.name}: not a start case file")
    period = int(match.group(1)) * 1e-12
    waves = measure.read_wrdata(path)
    t = waves["time"]
    tap0 = bench.edges_after_start(t, waves["v(tap0)"], vdd)
    tap10 = bench.edges_after_start(t, waves["v(tap10)"], vdd)
    delays = measure.line_delay(tap0, tap10)
    if delays.size < CYCLES:
        raise measure.MeasureError(f"{path.name}: only {delays.size} line edges reach tap 10")
    up = bench.edges_after_start(t, waves["v(up)"], vdd)
    dn = bench.edges_after_start(t, waves["v(dn)"], vdd)
    # the first edge crosses a line at rest and can be far slower than the next
    wrong = measure.wrong_pairings(up, dn, delays[:CYCLES] - period, period / 4, CYCLES)
    return delays[0] / period, wrong


def report():
    folder = bench.run_folder()
    vdd = bench.supply()
    paths = sorted(folder.glob("start_*.txt"))
    total = 0
    covered = set()
    for path in paths:
        ratio, wrong = case_pairings(path, vdd)
        band = NAME.search(path.name).group(2)
        print(f"{path.stem}: D/T {ratio:.3f}, wrong pairings {wrong}")
        covered.add((band, ratio < 1))
        total += wrong
    missing = {(band, early) for band in "03" for early in (True, False)} - covered
    if missing:
        raise measure.MeasureError(f"no case for band and side {sorted(missing)} at either frequency")
    bench.figure("cases", len(paths))
    bench.figure("wrong_pairings", total)


if __name__ == "__main__":
    bench.main(report)
