from pathlib import Path

import pytest

from etalon import flow_bench
from etalon.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "flow"


# SLACK

def test_worst_slack_reads_both_sides():
    text = (CASES / "slow.slack.rpt").read_text()
    assert flow_bench.worst_slack(text, "max") == pytest.approx(0.2312)
    assert flow_bench.worst_slack(text, "min") == pytest.approx(0.2731)


@pytest.mark.parametrize("text", [
    "worst slack max 0.2312\n",
    "worst slack min 0.1\nworst slack min 0.2\n",
    "worst slack min INF\n",
    "worst slack min nan\n",
    "worst slack min -\n",
])
def test_worst_slack_needs_one_finite_number(text):
    with pytest.raises(MeasureError):
        flow_bench.worst_slack(text, "min")


# PATHS

def test_worst_path_is_the_first_reported():
    text = (CASES / "slow.setup.rpt").read_text()
    assert flow_bench.worst_path(text) == ("paddr[0]", "prdata[6]", pytest.approx(0.974))


def test_worst_path_needs_its_slack():
    text = (CASES / "slow.setup.rpt").read_text()
    with pytest.raises(MeasureError):
        flow_bench.worst_path(text.split("slack (MET)")[0])
    with pytest.raises(MeasureError):
        flow_bench.worst_path("No paths found.\n")


# POWER

def test_total_power_in_milliwatts():
    text = (CASES / "typical.power.rpt").read_text()
    assert flow_bench.total_power_mw(text) == pytest.approx(1.2070)


def test_total_power_needs_its_line():
    text = (CASES / "typical.power.rpt").read_text()
    with pytest.raises(MeasureError):
        flow_bench.total_power_mw(text.replace("Total     ", "Sum       "))
    with pytest.raises(MeasureError):
        flow_bench.total_power_mw(text.replace("1.2070e-03", "n/a"))


# METRICS

def test_route_violations_from_the_final_count():
    metrics = flow_bench.read_metrics(CASES / "5_2_route.json")
    assert flow_bench.metric(metrics, "detailedroute__route__drc_errors") == 0


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors": "N/A"},
    {"detailedroute__route__drc_errors": None},
    {"detailedroute__route__drc_errors": True},
])
def test_metric_must_be_a_number(metrics):
    with pytest.raises(MeasureError):
        flow_bench.metric(metrics, "detailedroute__route__drc_errors")


def test_unreadable_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasureError):
        flow_bench.read_metrics(path)
