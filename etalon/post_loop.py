"""Lock and static phase error of the loop bench's two releases."""

import numpy as np

from etalon import bench, measure

RELEASES = (70, 130)
HOLD_CYCLES = 30        # settled cycles judged at the end of each run
SPREAD = 10e-12         # largest drift over those cycles
WINDOW = 120e-12        # the static phase error limit


def release(folder, side, vdd):
    waves = measure.read_wrdata(folder / f"loop_{side}.txt")
    t = waves["time"]
    tap0 = bench.edges_after_start(t, waves["v(tap0)"], vdd)
    tap10 = bench.edges_after_start(t, waves["v(tap10)"], vdd)
    times, error = measure.cycle_phase_error(tap0, tap10)
    if error.size < HOLD_CYCLES + 10:
        raise measure.MeasureError(f"loop_{side}: only {error.size} cycles")
    is_locked = measure.locked(tap0, tap10, HOLD_CYCLES, WINDOW, SPREAD)
    settled = np.mean(error[-HOLD_CYCLES:])
    outside = np.nonzero(np.abs(error - settled) > 0.05 * abs(error[0] - settled) + 2e-12)[0]
    settle_cycles = int(outside[-1]) + 1 if outside.size else 0
    return is_locked, settled, error[0], settle_cycles


def report():
    folder = bench.run_folder()
    vdd = bench.supply()
    for side in RELEASES:
        is_locked, settled, first, settle_cycles = release(folder, side, vdd)
        print(f"release from {side}% of T: first error {first * 1e12:.1f} ps, "
              f"settled to 5% in {settle_cycles} cycles")
        bench.figure("locked", int(is_locked))
        bench.figure("phase_error_ps", settled * 1e12)
        bench.figure(f"settle_cycles_{side}", settle_cycles)


if __name__ == "__main__":
    bench.main(report)
