"""Cold start at 600 MHz from vctrl at 0 V, with et_ctrl co-simulated and a full band search."""

import subprocess
import sys
from pathlib import Path

import numpy as np

from etalon import bench, measure, split_bench, wake_bench
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "benches" / "coldstart"
HOST = FOLDER / "host.sv"
DECK = FOLDER / "coldstart.sp"
PERIOD = 1.66667e-9
JUDGED = 64             # reference cycles after the lock flag over which the error is judged
FLAG = 0.5              # the host's flags swing 0 to 1 V


def band_at(waves, moment, vdd):
    bits = [float(np.interp(moment, waves["time"], waves[f"v(band{bit})"])) > vdd / 2 for bit in (0, 1)]
    return int(bits[0]) + 2 * int(bits[1])


def lock_figures(waves, vdd, period=PERIOD, judged_count=JUDGED):
    """Reference cycles to the lock flag, the band and vctrl then, and the worst error after it.

    The error of each cycle is tap 10 against the next tap 0, the edges paired
    from the last rise of start before the flag. A run that raises cal_fail,
    or ends without the flag, has no lock and fails.
    """
    for name in ("tap0", "tap10", "vctrl", "band0", "band1", "start", "lock", "cal_fail"):
        if f"v({name})" not in waves:
            raise MeasureError(f"the run lacks v({name})")
    time = waves["time"]
    failed = measure.crossings(time, waves["v(cal_fail)"], FLAG, "rise")
    lock = measure.crossings(time, waves["v(lock)"], FLAG, "rise")
    if failed.size and (not lock.size or failed[0] < lock[0]):
        raise MeasureError(f"cal_fail rose at {failed[0] * 1e9:.1f} ns with no lock before it")
    if not lock.size:
        raise MeasureError(f"no lock flag in {time[-1] * 1e9:.1f} ns")
    lock_time = float(lock[0])
    start_rise = measure.crossings(time, waves["v(start)"], vdd / 2, "rise")
    start_rise = start_rise[start_rise < lock_time]
    if not start_rise.size:
        raise MeasureError("no line start before the lock flag")
    tap0 = measure.edges(time, waves["v(tap0)"], vdd)
    tap10 = measure.edges(time, waves["v(tap10)"], vdd)
    tap0 = tap0[tap0 > start_rise[-1]]
    tap10 = tap10[tap10 > start_rise[-1]]
    times, error = measure.cycle_phase_error(tap0, tap10)
    judged = np.nonzero(times > lock_time)[0][:judged_count]
    if judged.size < judged_count:
        raise MeasureError(f"only {judged.size} cycles after the lock flag, {judged_count} judged")
    worst = float(error[judged][np.argmax(np.abs(error[judged]))])
    return {
        "lock_cycles": lock_time / period,
        "band": band_at(waves, lock_time, vdd),
        "vctrl_lock": float(np.interp(lock_time, time, waves["v(vctrl)"])),
        "lock_error_ps": worst * 1e12,
    }


def main():
    try:
        workdir = Path(bench.signoff_files()["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        image = wake_bench.compile_host(workdir, HOST, "coldstart_host")
        split_bench.run(DECK, split_bench.WHOLE, split_bench.WHOLE, [], lambda text: wake_bench.with_image(text, image))
        waves = measure.read_wrdata(workdir / "coldstart.txt")
        for name, value in lock_figures(waves, bench.supply()).items():
            bench.figure(name, value)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"coldstart_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
