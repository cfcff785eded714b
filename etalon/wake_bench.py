"""Wake bench: one run with et_ctrl co-simulated in ngspice, in the band that the logic's search picks."""

import subprocess
import sys
from pathlib import Path

from etalon import band_pick, bench, measure, post_wake, split_bench
from etalon.logicsim import RTL
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"     # apb_host.svh, which every host includes
FOLDER = BENCHES / "wake"
HOST = FOLDER / "host.sv"
WAKE_DECK = FOLDER / "wake.sp"


def compile_host(workdir, host=HOST, top="wake_host"):
    image = workdir / "host.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-I", str(BENCHES), "-o", str(image),
                    *map(str, RTL), str(host)], check=True, cwd=workdir)
    return image


def with_image(text, image):
    """The deck's text with the host image in place of $RUN/host.vvp, which it must name once."""
    if text.count("$RUN/host.vvp") != 1:
        raise MeasureError("the deck names the host image $RUN/host.vvp other than once")
    return text.replace("$RUN/host.vvp", str(image))


def main():
    try:
        workdir = Path(bench.signoff_files()["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        image = compile_host(workdir)
        band = band_pick.pick()

        def edit(text):
            return with_image(split_bench.with_band(text, band), image)

        split_bench.run(WAKE_DECK, split_bench.WHOLE, split_bench.WHOLE, [], edit)
        waves = measure.read_wrdata(workdir / "wake.txt")
        post_wake.pause_run(waves, bench.supply())
        held = post_wake.standby_run(waves, bench.supply())
        if held != band:
            raise MeasureError(f"the run held band {held}, and band_pick.pick() gave {band}")
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"wake_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
