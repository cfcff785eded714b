"""Logic bench: the cocotb cases of et_ctrl around the loop model, and the Icarus reset test."""

import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

from etalon.logicsim import RTL, ROOT, TOP, build, failed_tests
from etalon.measure import MeasureError

CASES_FOLDER = ROOT / "tests" / "logic"
CASES_MODULE = "cases"
RESET_BENCH = CASES_FOLDER / "reset_tb.sv"


def case_names():
    """Names of the cocotb tests in the cases module, in file order."""
    import cocotb.regression
    sys.path.insert(0, str(CASES_FOLDER))
    try:
        module = importlib.import_module(CASES_MODULE)
    finally:
        sys.path.remove(str(CASES_FOLDER))
    return [name for name, item in vars(module).items() if isinstance(item, (cocotb.regression.Test, cocotb.regression.TestGenerator))]


def count_failures(expected, passed, failed):
    """Failed cases; a case that did not report counts as failed."""
    unknown = set(passed) | set(failed)
    unknown -= set(expected)
    if unknown:
        raise MeasureError(f"results name cases that the module does not hold: {sorted(unknown)}")
    return sum(1 for name in expected if name not in passed or name in failed)


def read_figure(text, name):
    """The integer after 'name = ' on its own line, exactly once."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines give {name}, one expected")
    try:
        return int(found[0])
    except ValueError:
        raise MeasureError(f"{name} is {found[0]!r}, not a count") from None


# RESET TEST

def reset_test(folder):
    image = folder / "reset_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                       *map(str, RTL), str(RESET_BENCH)]
    subprocess.run(compile_command, check=True, cwd=folder)
    run = subprocess.run(["vvp", "-n", str(image)], check=True,
                         cwd=folder, capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if read_figure(run.stdout, "reset_checks") < 1:
        raise MeasureError("the reset test made no check")
    return read_figure(run.stdout, "reset_unknowns")


# COCOTB CASES

def cocotb_cases(folder):
    expected = case_names()
    if not expected:
        raise MeasureError("the cases module holds no cocotb test")
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # the runner hands its own sys.path to the simulator's Python
    for path in (str(CASES_FOLDER), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner = build(folder)
        runner.test(test_module=CASES_MODULE, hdl_toplevel=TOP, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(results), seed=1, log_file=folder / "cases.log")
    except (SystemExit, Exception) as error:
        print(f"cocotb run ended early: {error}", file=sys.stderr)
    if not results.exists():
        return len(expected), len(expected)
    passed, failed = failed_tests(results)
    return len(expected), count_failures(expected, passed, failed)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    complete = True

    try:
        unknowns = reset_test(folder)
        print(f"reset_unknowns = {unknowns}")
    except (OSError, subprocess.SubprocessError, MeasureError) as error:
        print(f"reset test failed to run: {error}", file=sys.stderr)
        complete = False

    try:
        cases, failures = cocotb_cases(folder)
        print(f"cases = {cases}")
        print(f"failures = {failures}")
    except (OSError, subprocess.SubprocessError, MeasureError, ImportError) as error:
        print(f"cocotb cases failed to run: {error}", file=sys.stderr)
        complete = False

    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
