"""Flow bench: et_ctrl through the stock OpenROAD flow, timed at the slow and fast corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from etalon.bench import cpu_seconds
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
CORNER_SCRIPT = FLOW / "corner.tcl"
SDC = FLOW / "et_ctrl.sdc"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
CORES = 2

# corner: make variable naming its Liberty, and sky130A's extraction rules
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "max"),
    "fast": ("FAST_LIB_FILES", "min"),
    "typical": ("LIB_FILES", "nom"),
}
SETTINGS = ("PDK_ROOT", "RESULTS_DIR", "LOG_DIR", *(variable for variable, _ in CORNERS.values()))


# REPORT PARSING

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {text}")
    return value


def worst_slack(text, side):
    """Worst slack of report_worst_slack -max or -min, in ns."""
    found = re.findall(rf"^worst slack {side} (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines give the worst {side} slack, one expected")
    return number(found[0], f"worst {side} slack")


def worst_path(text):
    """Start, end and slack of the first path of report_checks -sort_by_slack."""
    found = re.search(r"^Startpoint: (\S+).*?^Endpoint: (\S+).*?^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)",
                      text, flags=re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasureError("the path report holds no complete path")
    start, end, slack = found.groups()
    return start, end, number(slack, "path slack")


def total_power_mw(text):
    """Total power of report_power, in mW."""
    found = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+%$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} total lines in the power report, one expected")
    return number(found[0], "total power") * 1e3


def metric(metrics, key):
    """One number from a stage's metrics file of the flow."""
    if key not in metrics:
        raise MeasureError(f"the flow's metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasureError(f"{key} is {value!r}, not a number")
    return number(str(value), key)


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


# FLOW

def make_command(*targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasureError("FLOW_HOME is not set")
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"NUM_CORES={CORES}", *targets]


def flow_settings(folder):
    """The flow's own values of SETTINGS, as make resolves them for this configuration."""
    run = subprocess.run(make_command(*(f"print-{name}" for name in SETTINGS)), cwd=folder,
                         capture_output=True, text=True, check=True)
    values = dict(re.findall(r"^(\w+): (.*)$", run.stdout, flags=re.MULTILINE))
    for name in SETTINGS:
        if not values.get(name, "").strip():
            raise MeasureError(f"the flow gives no value of {name}")
    return {name: values[name].strip() for name in SETTINGS}


def run_flow(folder):
    # Outputs of an earlier run would let make skip stages, so they go first.
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)

    # yosys-abc hangs with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(folder / "flow.log", "w") as log:
        subprocess.run(make_command(), cwd=folder, env=environment, stdout=log,
                       stderr=subprocess.STDOUT, check=True)


def time_corner(folder, settings, corner):
    variable, rules = CORNERS[corner]
    liberty = settings[variable].split()
    if len(liberty) != 1:
        raise MeasureError(f"{variable} names {len(liberty)} Liberty files, one expected")
    environment = dict(
        os.environ,
        FLOW_ODB=str(folder / settings["RESULTS_DIR"] / "6_final.odb"),
        FLOW_LIB=liberty[0],
        FLOW_RC_RULES=f"{settings['PDK_ROOT']}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rules}.calibre",
        FLOW_SDC=str(SDC),
        FLOW_OUT=str(folder / corner),
    )
    with open(folder / f"{corner}.log", "w") as log:
        subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(CORNER_SCRIPT)],
                       cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT, check=True)
    return {kind: (folder / f"{corner}.{kind}.rpt").read_text()
            for kind in ("slack", "setup", "hold", "power")}


# FIGURES

def figures(folder, settings):
    found = {}
    for corner in ("slow", "fast"):
        reports = time_corner(folder, settings, corner)
        found[f"setup_slack_{corner}_ns"] = worst_slack(reports["slack"], "max")
        found[f"hold_slack_{corner}_ns"] = worst_slack(reports["slack"], "min")
        for kind in ("setup", "hold"):
            start, end, slack = worst_path(reports[kind])
            print(f"{corner} {kind}: {start} to {end}, slack {slack} ns", file=sys.stderr)

    route = read_metrics(folder / settings["LOG_DIR"] / "5_2_route.json")
    found["route_violations"] = metric(route, "detailedroute__route__drc_errors")

    reports = time_corner(folder, settings, "typical")
    found["logic_power_mw"] = total_power_mw(reports["power"])

    # Fill cells are not counted by the flow, and well taps are left out here.
    final = read_metrics(folder / settings["LOG_DIR"] / "6_report.json")
    found["cells"] = (metric(final, "finish__design__instance__count__stdcell")
                      - metric(final, "finish__design__instance__count__class:tap_cell"))
    found["cell_area_um2"] = (metric(final, "finish__design__instance__area__stdcell")
                              - metric(final, "finish__design__instance__area__class:tap_cell"))
    found["core_area_um2"] = metric(final, "finish__design__core__area")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/flow_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        settings = flow_settings(folder)
        run_flow(folder)
        found = figures(folder, settings)
    except (OSError, subprocess.SubprocessError, MeasureError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"flow bench: {time.monotonic() - started:.0f} s wall, {cpu_seconds():.0f} s CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
