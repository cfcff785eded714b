"""Writes a step record for the tests from the step_record.json of one step run.

    python3 tests/cases/step_record.py RUN_FOLDER OUTPUT "what made the run"

The model trajectories are left out, since the tests rebuild them.
"""

import json
import sys
from pathlib import Path


def main(folder, output, run):
    source = json.loads((Path(folder) / "step_record.json").read_text())
    record = {
        "generated": "by tests/cases/step_record.py from the step_record.json of one step bench run; not edited by hand",
        "run": run,
        "corner": source["corner"],
        "params": source["params"],
        "releases": {
            side: {"band": entry["band"], "vctrl": round(entry["vctrl"], 6),
                   "transistor": [round(value, 15) for value in entry["transistor"]]}
            for side, entry in source["releases"].items()
        },
    }
    Path(output).write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
