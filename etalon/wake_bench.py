"""Wake bench: the override band at vmid, then the standby and pause runs with et_ctrl co-simulated in ngspice."""

import subprocess
import sys
from pathlib import Path

from etalon import bench, measure, post_wake, split_bench
from etalon.logicsim import RTL
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "benches" / "wake"
HOST = FOLDER / "host.sv"
BAND_DECK = FOLDER / "band.sp"
WAKE_DECK = FOLDER / "wake.sp"
PARAMS = ".param per=2n vc0=0.85 b0=0 b1=0 "


def compile_host(workdir):
    image = workdir / "host.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "wake_host", "-o", str(image),
                    *map(str, RTL), str(HOST)], check=True, cwd=workdir)
    return image


def pick_band():
    """The band that the search would pick, from the band deck's trials at vmid."""
    found = [value for name, value in split_bench.run(BAND_DECK, split_bench.WHOLE, split_bench.WHOLE, ["dline"])
             if name == "band"]
    if len(found) != 1 or found[0] not in ("0", "1", "2", "3"):
        raise MeasureError(f"the band deck gave {found}, not one band")
    return int(found[0])


def main():
    try:
        workdir = Path(bench.signoff_files()["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        image = compile_host(workdir)
        band = pick_band()

        def edit(text):
            if text.count(PARAMS) != 1:
                raise MeasureError(f"the wake deck has no line that starts '{PARAMS}'")
            text = text.replace(PARAMS, f".param per=2n vc0=0.85 b0={band % 2} b1={band // 2} ")
            return text.replace("$RUN/host.vvp", str(image))

        # The two runs go side by side, on one core more than signoff gives, since each
        # is longer than any other bench's run.
        split_bench.run(WAKE_DECK, "sleep", split_bench.WHOLE, [], edit, parallel=2)
        post_wake.standby_run(measure.read_wrdata(workdir / "wake_1.txt"), bench.supply())
        post_wake.pause_run(measure.read_wrdata(workdir / "wake_0.txt"), bench.supply())
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"wake_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
