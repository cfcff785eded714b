import re

import pytest

from etalon import bench
from etalon.measure import MeasureError

DECK = """runner test
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
{body}
.endc
.end
"""
FATAL = re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE)


def deck(folder, name, body):
    folder = folder / name
    folder.mkdir()
    path = folder / f"{name}.sp"
    path.write_text(DECK.format(body=body))
    return path


def test_finished_runs_pass_side_by_side(tmp_path):
    decks = [deck(tmp_path, name, 'echo "run_done = 1"') for name in ("first", "second")]
    bench.run_ngspice(decks, 2, FATAL, r"^run_done = 1")
    assert all(path.with_suffix(".log").is_file() for path in decks)


def test_unfinished_or_failed_run_fails_the_set(tmp_path):
    good = deck(tmp_path, "good", 'echo "run_done = 1"')
    cut = deck(tmp_path, "cut", 'echo "nothing"')
    with pytest.raises(MeasureError, match="cut.sp: the run did not finish"):
        bench.run_ngspice([good, cut], 1, FATAL, r"^run_done = 1")
    broken = deck(tmp_path, "broken", 'echo "error: planted"\necho "run_done = 1"')
    with pytest.raises(MeasureError, match="broken.sp: error"):
        bench.run_ngspice([broken], 1, FATAL, r"^run_done = 1")


def test_exit_status_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("run_done = 1\n")
    assert bench.ngspice_problem(log, 1) == "ngspice exit status 1"
    assert bench.ngspice_problem(log, 0, None, r"^run_done = 1") is None
