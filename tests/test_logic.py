import math

import pytest

from etalon import logic_bench, logicsim
from etalon.measure import MeasureError

PS = 1e-12


# LOCK CYCLES

def test_lock_cycles_counts_from_release():
    lock = [0] * 10 + [1] * 5
    assert logicsim.lock_cycles(lock, 3) == 7
    assert logicsim.lock_cycles(lock, 0) == 10


def test_lock_cycles_ignores_a_lock_before_release():
    lock = [0, 1, 1, 0, 0, 0, 1, 1]
    assert logicsim.lock_cycles(lock, 3) == 3


def test_lock_cycles_without_lock():
    assert logicsim.lock_cycles([0] * 20, 2) == -1


def test_lock_cycles_rejects_bad_traces():
    with pytest.raises(MeasureError):
        logicsim.lock_cycles([0, 0, 2, 1], 0)
    with pytest.raises(MeasureError):
        logicsim.lock_cycles([0, "x", 1], 0)
    with pytest.raises(MeasureError):
        logicsim.lock_cycles([0, 1, 1], 1)
    with pytest.raises(MeasureError):
        logicsim.lock_cycles([0, 0, 1], 5)


# ERROR AFTER LOCK

def ramp_errors(before, window, after):
    return [before] * 4 + window + [after] * 3


@pytest.mark.parametrize("window, worst", [
    ([10 * PS, 50 * PS, -80 * PS, 5 * PS], 80 * PS),
    ([-10 * PS, -50 * PS, 80 * PS, 5 * PS], 80 * PS),
    ([10 * PS, -80 * PS, 50 * PS, 5 * PS], 80 * PS),
    ([-90 * PS, 20 * PS, 20 * PS, 20 * PS], 90 * PS),
])
def test_error_after_lock_picks_the_largest_magnitude(window, worst):
    lock = [0] * 4 + [1] * 7
    errors = ramp_errors(500 * PS, window, -400 * PS)
    assert logicsim.error_after_lock(lock, errors, 0, count=4) == pytest.approx(worst)


def test_error_after_lock_starts_at_the_rise():
    lock = [0, 0, 1, 1, 1]
    errors = [300 * PS, 200 * PS, 30 * PS, 40 * PS, 250 * PS]
    assert logicsim.error_after_lock(lock, errors, 0, count=2) == pytest.approx(40 * PS)


def test_error_after_lock_needs_the_whole_window():
    lock = [0] * 4 + [1] * 10
    errors = [0.0] * 14
    with pytest.raises(MeasureError):
        logicsim.error_after_lock(lock, errors, 0)
    assert logicsim.error_after_lock(lock, errors, 0, count=10) == 0.0


def test_error_after_lock_rejects_bad_input():
    with pytest.raises(MeasureError):
        logicsim.error_after_lock([0, 0, 0], [0.0, 0.0, 0.0], 0, count=1)
    with pytest.raises(MeasureError):
        logicsim.error_after_lock([0, 1, 1], [0.0, 0.0], 0, count=1)
    with pytest.raises(MeasureError):
        logicsim.error_after_lock([0, 1, 1], [0.0, math.nan, 0.0], 0, count=2)
    with pytest.raises(MeasureError):
        logicsim.error_after_lock([0, 1, 1], [0.0, "fast", 0.0], 0, count=2)


# COCOTB RESULTS

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="cold_start_400" classname="cases" file="cases.py" lineno="1" time="1" />
    <testcase name="cold_start_500" classname="cases" file="cases.py" lineno="2" time="1">
      <failure message="no lock" />
    </testcase>
    <testcase name="apb_registers" classname="cases" file="cases.py" lineno="3" time="1" />
  </testsuite>
</testsuites>
"""


def test_results_split_passed_and_failed(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    passed, failed = logicsim.failed_tests(path)
    assert passed == ["cold_start_400", "apb_registers"]
    assert failed == ["cold_start_500"]


def test_results_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        logicsim.failed_tests(tmp_path / "absent.xml")
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[:120])
    with pytest.raises(MeasureError):
        logicsim.failed_tests(path)


def test_failures_count_cases_that_did_not_report():
    expected = ["a", "b", "c", "d"]
    assert logic_bench.count_failures(expected, ["a", "b", "c", "d"], []) == 0
    assert logic_bench.count_failures(expected, ["a", "c"], ["b"]) == 2
    assert logic_bench.count_failures(expected, [], []) == 4
    with pytest.raises(MeasureError):
        logic_bench.count_failures(expected, ["a", "e"], [])


def test_read_figure():
    text = "reset_checks = 7\nnoise\nreset_unknowns = 3\n"
    assert logic_bench.read_figure(text, "reset_unknowns") == 3
    assert logic_bench.read_figure(text, "reset_checks") == 7
    with pytest.raises(MeasureError):
        logic_bench.read_figure("reset_unknowns = 3\nreset_unknowns = 0\n", "reset_unknowns")
    with pytest.raises(MeasureError):
        logic_bench.read_figure("nothing here\n", "reset_unknowns")
    with pytest.raises(MeasureError):
        logic_bench.read_figure("reset_unknowns = x\n", "reset_unknowns")
