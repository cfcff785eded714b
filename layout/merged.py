import re
import sys
from pathlib import Path

MULTIPLIER = re.compile(r"\sM=(\d+)(?=\s|$)")
AREA = re.compile(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)([a-zA-Z]*)")
UNITS = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def number(text, suffix):
    if suffix.lower() not in UNITS:
        raise ValueError(f"unknown suffix {suffix!r} in {text}{suffix}")
    return float(text) * UNITS[suffix.lower()]


def device(line):
    """One device line of Magic's merged netlist with per-finger junctions and the kit's mult.

    Magic's merge gives the merged device its fingers' summed drain and source
    junctions and a multiplier M, which ngspice applies to the junctions
    again, so the junctions are divided by M here. The kit's mult, which
    scales only the mismatch, is set to M.
    """
    found = MULTIPLIER.findall(line)
    if not found:
        return line
    if len(found) > 1 or re.search(r"\bmult=", line):
        raise ValueError(f"a device line with two multipliers: {line}")
    count = int(found[0])
    if count < 1:
        raise ValueError(f"multiplier {count} in: {line}")

    def per_finger(match):
        value = number(match.group(2), match.group(3)) / count
        return f"{match.group(1)}={value:.6g}"

    return AREA.sub(per_finger, line).rstrip() + f" mult={count}"


def netlist(text):
    """Every line through device(); continuation lines are joined first."""
    joined = re.sub(r"\n\+\s*", " ", text)
    return "\n".join(device(line) for line in joined.splitlines()) + "\n"


if __name__ == "__main__":
    source, target = sys.argv[1:3]
    Path(target).write_text(netlist(Path(source).read_text()))
