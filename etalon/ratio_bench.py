"""Extracted against schematic delay of the line's slice, the monitor copy and the data replica copy, from the ratio deck
at each corner."""

import argparse
import datetime
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from etalon import bench
from etalon.measure import MeasureError
from etalon.split_bench import fatal_pattern

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/units/ratio.sp"
LIMITS = ROOT / "signoff/etalon.limits.toml"
NETLISTS = ("et_refbuf", "et_stage", "et_tapbuf", "et_bias", "et_saff", "et_clkload")
KIT_DEVICE = "sky130_fd_pr__"
PORTS = {
    "et_slice": "in out tap lb b0 b1 pbias nbias vdd_line vdd_tap vdd_loop vss".split(),
    "et_moncopy": "any_n dly dly_load b0 b1 pbias nbias vdd vss".split(),
    "et_repcopy": "in out stage lb load_mid b0 b1 pbias nbias vdd vss".split(),
}
BANDS = (0, 1, 2, 3)
VCTRL = ("0.7", "0.85", "1")
CYCLES = ("3", "4", "5", "6")
EDGES = ("rise", "fall")
DONE = r"^ratio deck done"
RESULT = re.compile(r"^line (s|x) band (\d) vctrl (\S+) cycle (\d) edge (rise|fall) "
                    r"delay_ps (\S+) mon_sch_ps (\S+) mon_ext_ps (\S+) rep_sch_ps (\S+) rep_ext_ps (\S+)\s*$",
                    re.MULTILINE)
SUBSTRATE = "VSUBS"     # the name Magic gives an unlabelled substrate
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
STALLED = "stalled"


# CORNERS

def corners():
    """The corners of the specification, by name."""
    table = tomllib.loads(LIMITS.read_text())
    found = {entry["name"]: entry for entry in table.get("corner", [])}
    if not found:
        raise MeasureError(f"{LIMITS} lists no corner")
    return found


def kit_section(path, name):
    """The cards of one section of the kit's model library, with whole paths."""
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise MeasureError(f"{path} has no section {name}")
    cards = []
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            cards += kit_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            cards.append(f".include {path.parent / words[1]}")
        elif line.startswith("."):
            cards.append(line.strip())
    return cards


def corner_header(corner):
    """Model, temperature and supply lines of a corner, as the sign-off writes them."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    text = "\n".join(kit_section(library, corner["process"]))

    # The kit pairs its passive corners with typical devices only, so they are swapped in by name.
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ" or cap != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise MeasureError(f"section {corner['process']} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    lines = [f"* {corner['name']}", text, ".option seed=1 method=trap", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


# EXTRACTED NETLISTS

def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def model_position(words):
    """Index of the subcircuit or model name of an X line: the last word before its parameters."""
    for index, word in enumerate(words):
        if "=" in word:
            return index - 1
    return len(words) - 1


def value(word):
    """A SPICE number with its scale letter, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)\w*", word.lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2], 1.0)


def extracted(path, cell):
    """The extraction of a cell renamed apart from its schematic, ports in the schematic's order, and its counts."""
    lines = logical_lines(path.read_text())
    defined = [line.split()[1] for line in lines if line.lower().startswith(".subckt ")]
    if cell not in defined:
        raise MeasureError(f"{path} defines no subcircuit {cell}")
    names = {name: f"{cell}_ext" if name == cell else f"{cell}_ext_{name}" for name in defined}

    kept = [f"* {path}"]
    inside = None
    counts = {"devices": 0, "capacitors": 0, "capacitance_f": 0.0, "substrate": False}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # CARDS
        if keyword == ".subckt":
            inside = words[1]
            if inside == cell:
                ports = [word for word in words[2:] if "=" not in word and word != SUBSTRATE]
                counts["substrate"] = SUBSTRATE in words[2:]
                if sorted(ports) != sorted(PORTS[cell]):
                    raise MeasureError(f"{path}: ports {' '.join(ports)} differ from {' '.join(PORTS[cell])}")
                words = [".subckt", names[cell], *PORTS[cell]]
            else:
                words[1] = names[inside]
            kept.append(" ".join(words))
            continue
        if keyword.startswith(".ends"):
            inside = None
            kept.append(".ends")
            continue
        if keyword == ".end":
            continue
        if keyword.startswith("."):
            raise MeasureError(f"{path}: {words[0]} is not expected in an extracted cell")
        if inside is None:
            raise MeasureError(f"{path}: {words[0]} stands outside a subcircuit")

        # ELEMENTS
        # The substrate is tied to vss in the line, so its node is joined to vss.
        if inside == cell and counts["substrate"]:
            words = [words[0], *("vss" if word == SUBSTRATE else word for word in words[1:])]
        if keyword[0] == "r":
            raise MeasureError(f"{path}: resistor {words[0]} in what should be a capacitance-only extraction")
        if keyword[0] == "c":
            farads = value(words[3]) if len(words) > 3 else None
            if farads is None:
                raise MeasureError(f"{path}: capacitor {words[0]} has no value that can be read")
            counts["capacitors"] += 1
            counts["capacitance_f"] += farads
        elif keyword[0] == "m":
            counts["devices"] += 1
        elif keyword[0] == "x":
            position = model_position(words)
            if words[position] in names:
                words[position] = names[words[position]]
            else:
                counts["devices"] += 1
        kept.append(" ".join(words))
    return "\n".join(kept) + "\n", counts


# DEVICE SIZES

def subcircuits(text):
    """Element lines of each subcircuit in a netlist, by name."""
    found = {}
    inside = None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1]
            found[inside] = []
        elif keyword.startswith(".ends"):
            inside = None
        elif inside is not None and not keyword.startswith("."):
            found[inside].append(words)
    return found


def sizes(library, cell, where, scale=1):
    """Total transistor width by model and length, and the capacitor sides, of a cell through its hierarchy."""
    widths, capacitors = {}, []
    for words in library[cell]:
        if words[0][0].lower() != "x":
            continue
        position = model_position(words)
        model = words[position]
        settings = {word.split("=")[0].lower(): word.split("=")[1].strip("'") for word in words if "=" in word}
        count = scale
        for key in ("m", "mult", "mf"):
            if key in settings:
                count *= value(settings[key]) or 0
        if model in library:
            inner_widths, inner_capacitors = sizes(library, model, where, count)
            for key, width in inner_widths.items():
                widths[key] = widths.get(key, 0) + width
            capacitors += inner_capacitors
            continue
        if not model.startswith(KIT_DEVICE):
            raise MeasureError(f"{where}: {cell} uses {model}, which is neither a kit device nor defined")
        width, length = value(settings.get("w", "")), value(settings.get("l", ""))
        if width is None or length is None:
            raise MeasureError(f"{where}: {words[0]} of {cell} has no width and length that can be read")
        if "cap_mim" in model:
            capacitors += [tuple(sorted((round(width, 3), round(length, 3))))] * round(count)
        else:
            key = (model, round(length, 3))
            widths[key] = widths.get(key, 0) + width * count
    return widths, capacitors


def compare_sizes(cell, schematic_text, extracted_text):
    """Fail unless the extraction holds the schematic's transistor widths and capacitors."""
    schematic_library = subcircuits(schematic_text)
    wanted = sizes(schematic_library, cell, f"{cell} schematic")
    drawn = sizes({**schematic_library, **subcircuits(extracted_text)}, cell, f"{cell} extraction")
    problems = []
    for key in sorted(set(drawn[0]) | set(wanted[0])):
        have, want = drawn[0].get(key, 0), wanted[0].get(key, 0)
        if abs(have - want) > 1e-3:
            problems.append(f"{key[0]} L={key[1]:g}: W {have:g} drawn, {want:g} in the schematic")
    if sorted(drawn[1]) != sorted(wanted[1]):
        problems.append(f"capacitors {sorted(drawn[1])} drawn, {sorted(wanted[1])} in the schematic")
    if problems:
        raise MeasureError(f"the extraction of {cell} has other sizes than its schematic: {'; '.join(problems)}")


# RUNS

def snapshot(schematic, extraction):
    """The schematic and extracted netlists of one run, read once so that every corner sees the same ones."""
    sources = [ROOT / "build/xschem" / f"{name}.spice" for name in NETLISTS]
    sources += [schematic / f"{cell}.spice" for cell in PORTS]
    for path in sources:
        if not path.is_file():
            raise MeasureError(f"no netlist {path}")
    schematic_text = "\n".join(f"* {path}\n{path.read_text()}" for path in sources)

    texts, summary = [], {}
    for cell in PORTS:
        path = extraction / f"{cell}.ext.spice"
        if not path.is_file():
            raise MeasureError(f"no extraction {path}")
        raw = path.read_text()
        compare_sizes(cell, schematic_text, raw)
        text, counts = extracted(path, cell)
        texts.append(text)
        summary[cell] = counts
        sources.append(path)
    listing = [f"file {path} written {stamp(path)}" for path in sources]
    return schematic_text, "\n".join(texts), summary, listing


def prepare(folder, corner, schematic_text, extracted_text):
    """The run folder of one corner: its header, the netlists and the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        if stale.is_file():
            stale.unlink()
    (folder / "corner.spice").write_text(corner_header(corner))
    (folder / "schematic.spice").write_text(schematic_text)
    (folder / "extracted.spice").write_text(extracted_text)
    (folder / "ratio.sp").write_text(DECK.read_text())


def read_log(log):
    """Delays from the deck's log, keyed by line, band, vctrl, cycle and edge; STALLED where no edge came."""
    found = {}
    for line, band, vctrl, cycle, edge, *texts in RESULT.findall(log.read_text(errors="replace")):
        figures = []
        for text in texts:
            if text == STALLED:
                figures.append(STALLED)
            else:
                number = value(text)
                if number is None:
                    raise MeasureError(f"{log}: {text} is not a delay")
                figures.append(number)
        key = (line, int(band), f"{float(vctrl):g}", cycle, edge)
        if key in found:
            raise MeasureError(f"{log}: two results for {key}")
        found[key] = figures
    wanted = [(line, band, vctrl, cycle, edge) for line in "sx" for band in BANDS for vctrl in VCTRL
              for cycle in CYCLES for edge in EDGES]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"{log}: {len(missing)} results missing, the first {missing[0]}")
    return found


# RATIOS

def mean(values):
    if any(item == STALLED for item in values):
        return STALLED
    return sum(values) / len(values)


def ratio(top, bottom):
    if STALLED in (top, bottom):
        return STALLED
    return top / bottom


def table(found):
    """Per band and vctrl: schematic and extracted stage delays and the ratios of stage, monitor and replica copy."""
    rows = []
    worst_cycle_change = 0.0
    for band in BANDS:
        for vctrl in VCTRL:
            delay = {}
            for line in "sx":
                for column, name in enumerate(("line", "mon_sch", "mon_ext", "rep_sch", "rep_ext")):
                    for edge in EDGES:
                        cycles = [found[(line, band, vctrl, cycle, edge)][column] for cycle in CYCLES]
                        delay[(line, name, edge)] = mean(cycles)
                        if STALLED not in cycles:
                            worst_cycle_change = max(worst_cycle_change, (max(cycles) - min(cycles)) / mean(cycles))
                    delay[(line, name, "both")] = mean([delay[(line, name, edge)] for edge in EDGES])
            row = {"band": band, "vctrl": vctrl}
            for edge in (*EDGES, "both"):
                suffix = "" if edge == "both" else f"_{edge}"
                schematic, extraction = delay[("s", "line", edge)], delay[("x", "line", edge)]
                row[f"stage_sch_ps{suffix}"] = schematic if schematic == STALLED else schematic / 4
                row[f"stage_ext_ps{suffix}"] = extraction if extraction == STALLED else extraction / 4
                row[f"stage_ratio{suffix}"] = ratio(extraction, schematic)
                for line in "sx":
                    row[f"mon_ratio_{line}{suffix}"] = ratio(delay[(line, "mon_ext", edge)],
                                                             delay[(line, "mon_sch", edge)])
                row[f"mon_sch_ps{suffix}"] = delay[("s", "mon_sch", edge)]
                for line in "sx":
                    row[f"rep_ratio_{line}{suffix}"] = ratio(delay[(line, "rep_ext", edge)],
                                                             delay[(line, "rep_sch", edge)])
                row[f"rep_sch_ps{suffix}"] = delay[("s", "rep_sch", edge)]
                row[f"rep_ext_ps{suffix}"] = delay[("s", "rep_ext", edge)]
                row[f"rep_vs_stage_pct{suffix}"] = difference(row[f"rep_ratio_s{suffix}"], row[f"stage_ratio{suffix}"])
            rows.append(row)
    return rows, worst_cycle_change


COLUMNS = ("band", "vctrl", "stage_sch_ps", "stage_ext_ps", "stage_ratio", "stage_ratio_rise", "stage_ratio_fall",
           "mon_sch_ps", "mon_ratio_s", "mon_ratio_x", "mon_ratio_s_rise", "mon_ratio_s_fall")
REPLICA_COLUMNS = ("band", "vctrl", "rep_sch_ps", "rep_ext_ps", "rep_ratio_s", "rep_ratio_x", "rep_ratio_s_rise",
                   "rep_ratio_s_fall", "stage_ratio", "rep_vs_stage_pct", "rep_vs_stage_pct_rise",
                   "rep_vs_stage_pct_fall")
REPLICA_TOLERANCE_PCT = 5.0     # beyond this the replica copy needs its own ratio


def difference(replica, stage):
    """The replica copy's ratio against the stage's, in percent."""
    if STALLED in (replica, stage):
        return STALLED
    return 100 * (replica / stage - 1)


def largest(rows, column):
    numbers = [abs(row[column]) for row in rows if row[column] != STALLED]
    if not numbers:
        return "no figure"
    stalled = sum(row[column] == STALLED for row in rows)
    verdict = "within" if max(numbers) <= REPLICA_TOLERANCE_PCT and not stalled else "not within"
    return f"{max(numbers):.2f} %, {verdict} {REPLICA_TOLERANCE_PCT:g} %"


def cell_text(item):
    if item == STALLED or isinstance(item, str):
        return str(item)
    if isinstance(item, int):
        return str(item)
    return f"{item:.4g}"


def spread(rows, column):
    numbers = [row[column] for row in rows if row[column] != STALLED]
    if not numbers:
        return "no figure"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def report(name, rows, worst_cycle_change, summary):
    lines = [f"corner {name}"]
    for cell, counts in summary.items():
        tied = ", substrate joined to vss" if counts["substrate"] else ""
        lines.append(f"extraction {cell}: {counts['devices']} devices, {counts['capacitors']} capacitors, "
                     f"{counts['capacitance_f'] * 1e15:.2f} fF{tied}")
    lines.append(" ".join(COLUMNS))
    for row in rows:
        lines.append(" ".join(cell_text(row[column]) for column in COLUMNS))
    lines.append(f"stage_ratio spread {spread(rows, 'stage_ratio')}")
    lines.append(f"stage_ratio_rise spread {spread(rows, 'stage_ratio_rise')}")
    lines.append(f"stage_ratio_fall spread {spread(rows, 'stage_ratio_fall')}")
    lines.append(f"mon_ratio_s spread {spread(rows, 'mon_ratio_s')}")
    lines.append(f"mon_ratio_x spread {spread(rows, 'mon_ratio_x')}")
    lines.append(" ".join(REPLICA_COLUMNS))
    for row in rows:
        lines.append(" ".join(cell_text(row[column]) for column in REPLICA_COLUMNS))
    for column in ("rep_ratio_s", "rep_ratio_x", "rep_ratio_s_rise", "rep_ratio_s_fall"):
        lines.append(f"{column} spread {spread(rows, column)}")
    for column in ("rep_vs_stage_pct", "rep_vs_stage_pct_rise", "rep_vs_stage_pct_fall"):
        lines.append(f"{column} largest {largest(rows, column)}")
    lines.append(f"largest spread over cycles {CYCLES[0]} to {CYCLES[-1]} {100 * worst_cycle_change:.2f} %")
    return "\n".join(lines) + "\n"


def provenance(listing):
    """Date, commit, command and the files that a run read."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    local = " with local changes" if changed.stdout.strip() else ""
    lines = [f"date {datetime.datetime.now().astimezone().isoformat(timespec='seconds')}",
             f"commit {commit.stdout.strip() or 'unknown'}{local}",
             f"command {' '.join(sys.argv)}", *listing]
    return "\n".join(lines) + "\n"


def stamp(path):
    return datetime.datetime.fromtimestamp(path.stat().st_mtime).astimezone().isoformat(timespec="seconds")


def run(names, schematic, extraction, out, parallel):
    table_of = corners()
    unknown = [name for name in names if name not in table_of]
    if unknown:
        raise MeasureError(f"no corner {', '.join(unknown)} in {LIMITS}")

    schematic_text, extracted_text, summary, listing = snapshot(schematic, extraction)
    started = provenance(listing)
    out.mkdir(parents=True, exist_ok=True)
    init = out / "spice"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    for name in names:
        prepare(out / name, table_of[name], schematic_text, extracted_text)

    # Failed measures belong to stalled points; a subcircuit defined twice would hide one of the cells.
    fatal = re.compile(f"{fatal_pattern(('hop', 'mon_sch', 'mon_ext', 'rep_sch', 'rep_ext')).pattern}"
                       "|redefinition of \\.subckt et_",
                       re.MULTILINE)
    bench.run_ngspice([out / name / "ratio.sp" for name in names], parallel, fatal, DONE)

    text = [started]
    for name in names:
        rows, change = table(read_log(out / name / "ratio.log"))
        text.append(report(name, rows, change, summary))
    result = "\n".join(text)
    (out / "ratios.txt").write_text(result)
    print(result, end="")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m etalon.ratio_bench")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--schematic", type=Path, default=ROOT / "cells",
                        help="folder of et_slice.spice, et_moncopy.spice and et_repcopy.spice")
    parser.add_argument("--extraction", type=Path, default=ROOT / "build/layout",
                        help="folder of et_slice.ext.spice, et_moncopy.ext.spice and et_repcopy.ext.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build/ratio")
    parser.add_argument("--parallel", type=int, default=1, choices=(1, 2), help="corners run at once")
    args = parser.parse_args(argv)
    try:
        run(args.corners, args.schematic.resolve(), args.extraction.resolve(), args.out.resolve(), args.parallel)
    except (MeasureError, OSError, KeyError) as error:
        print(f"ratio_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
