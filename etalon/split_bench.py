"""Run the cases of a bench deck's top-level loop on the cores that signoff gave the bench, then its post script."""

import argparse
import importlib
import re
import shutil
import sys
from pathlib import Path

from etalon import bench
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$", re.MULTILINE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
FATAL = (r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!: measure\s+({allowed})\b)(?!\s*=)|simulation\(s\) aborted|"
         r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
         r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit")


WHOLE = "-"     # the variable that runs the deck as one case


def split(text, variable):
    """The deck text once for each value of its `foreach VARIABLE ...` line, or whole for WHOLE."""
    if variable == WHOLE:
        return {"whole": text}
    loops = re.findall(rf"^foreach {re.escape(variable)} (.+)$", text, re.MULTILINE)
    if len(loops) != 1:
        raise MeasureError(f"the deck has {len(loops)} top-level loops over {variable}, not one")
    values = loops[0].split()
    if len(values) < 2 or len(set(values)) != len(values):
        raise MeasureError(f"the loop over {variable} has values {values}, not two or more distinct ones")
    pattern = re.compile(rf"^foreach {re.escape(variable)} .+$", re.MULTILINE)
    return {value: pattern.sub(f"foreach {variable} {value}", text) for value in values}


def compose(text, header, netlist):
    """A case's deck with the corner's header and netlist after its title line."""
    title, _, body = text.partition("\n")
    if not title.strip() or title.startswith((".", "*")):
        raise MeasureError("the deck has no title line")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def fatal_pattern(may_fail):
    allowed = "|".join(map(re.escape, may_fail)) or "(?!)"
    return re.compile(FATAL.format(allowed=allowed), re.MULTILINE)


def figures(log_text):
    """The `name = number` lines that the deck echoes, in order."""
    found = []
    for name, value in FIGURE.findall(log_text):
        if not NUMBER.match(value):
            raise MeasureError(f"{name} = {value} is not a number")
        found.append((name, value))
    return found


def with_band(text, band):
    """The deck's text with $BAND, $BAND0 and $BAND1 set to the band and its bits."""
    if not re.search(r"\$BAND[01]?\b", text):
        raise MeasureError("the deck takes the picked band but names no $BAND, $BAND0 or $BAND1")
    values = {"": band, "0": band % 2, "1": band // 2}
    return re.sub(r"\$BAND([01]?)\b", lambda found: str(values[found.group(1)]), text)


def rate_period(value):
    """The reference period of a case whose loop value is a rate in MHz."""
    try:
        rate = float(value)
    except ValueError:
        raise MeasureError(f"the case {value} is not a reference rate in MHz") from None
    if not 250 <= rate <= 1000:
        raise MeasureError(f"the case {value} is not a reference rate between 250 and 1000 MHz")
    return 1e-6 / rate


def run(deck, variable, post, may_fail, edit=None, parallel=None, band=False, band_at_rate=False):
    """Run the deck's cases, at most parallel at once (the bench's cores unless given).

    edit, where given, rewrites the deck's text first. With band, the logic's
    band search runs first on transistors (etalon.band_pick) and the deck takes
    its band. With band_at_rate, the loop's values are reference rates in MHz,
    and each case takes the band that the search picks at its rate. Returns the
    figures printed.
    """
    fields = bench.signoff_files()
    workdir = Path(fields["SIGNOFF_DIR"])
    text = Path(deck).read_text()
    if band and band_at_rate:
        raise MeasureError("a deck takes one band or a band for each rate, not both")
    if band_at_rate and variable == WHOLE:
        raise MeasureError("a band for each rate needs a loop over the rates")
    picked = {}
    if band:
        from etalon import band_pick
        whole_band = band_pick.pick()
        text = with_band(text, whole_band)
    cases = split(edit(text) if edit else text, variable)
    if band:
        picked = dict.fromkeys(cases, whole_band)
    if band_at_rate:
        from etalon import band_pick
        for value in cases:
            picked[value] = band_pick.pick(rate_period(value))
            cases[value] = with_band(cases[value], picked[value])

    decks = []
    for value, text in cases.items():
        folder = workdir / (value if variable == WHOLE else f"{variable}_{value}")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        path = folder / Path(deck).name
        path.write_text(compose(text, fields["SIGNOFF_HEADER"], fields["SIGNOFF_NETLIST"]))
        decks.append((value, path))
    bench.run_ngspice([path for _, path in decks], parallel or bench.cores(), fatal_pattern(may_fail))

    # Each case's data files go to the run folder, where the post script reads them.
    found = []
    for value, path in decks:
        for name, number in figures(path.with_suffix(".log").read_text(errors="replace")):
            print(f"{name} = {number}")
            found.append((name, number))
            if value in picked and name in ("band", f"band_{value}") and number != str(picked[value]):
                raise MeasureError(f"{path.parent.name} ran in band {number}, and the logic's search picks "
                                   f"{picked[value]}")
        for data in path.parent.glob("*.txt"):
            target = workdir / data.name
            if target.exists():
                raise MeasureError(f"two cases wrote {data.name}")
            shutil.move(data, target)
    print(f"cpu_s = {bench.cpu_seconds():.1f}")
    sys.stdout.flush()
    if post != WHOLE:
        importlib.import_module(post).report()
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m etalon.split_bench")
    parser.add_argument("deck")
    parser.add_argument("variable", help=f"the variable of the deck's top-level foreach, {WHOLE} for one case")
    parser.add_argument("post", help=f"the post script's module, with a report() function, {WHOLE} for none")
    parser.add_argument("--may-fail", nargs="*", default=[], help="measures that a search expects to fail")
    parser.add_argument("--band", action="store_true", help="run the logic's band search first and give the deck its band")
    parser.add_argument("--band-at-rate", action="store_true",
                        help="the loop's values are rates in MHz: give each case the band that the search picks at its rate")
    args = parser.parse_args(argv)
    try:
        run(args.deck, args.variable, args.post, args.may_fail, band=args.band, band_at_rate=args.band_at_rate)
    except (MeasureError, OSError) as error:
        print(f"split_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
