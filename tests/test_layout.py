import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "et_line.tcl"
BUILT = ROOT / "build" / "xschem"

CELLS = ROOT / "cells"

# prefix of the size variables and the schematic netlist that they size
SOURCES = {
    "stage": BUILT / "et_stage.spice",
    "tap": BUILT / "et_tapbuf.spice",
    "mon": CELLS / "et_moncopy.spice",
    "rep": CELLS / "et_repcopy.spice",
}


def size_variables():
    """The numeric set lines before the floorplan section of the script."""
    text = SCRIPT.read_text().split("# FLOORPLAN")[0]
    return {name: float(value) for name, value in re.findall(r"\bset (\w+) ([0-9.]+)", text)}


def devices(path):
    """Instance name to (nets, lower-case parameters) for every X line."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (nets, {key.lower(): value for key, value in params.items()})
    return found


def instance(prefix, variable_root):
    """stage_m1 -> XM1, mon_mdp_s -> XMdp_s, tap_m3 -> XM3, rep_tap_m2 -> XMtap_m2."""
    rest = variable_root[len(prefix) + 1:]
    if prefix == "rep":
        return "X" + rest.split("_")[-1][0].upper() + rest
    return "X" + rest.capitalize()


@pytest.mark.parametrize("prefix", SOURCES)
def test_sizes_follow_schematic(prefix):
    path = SOURCES[prefix]
    assert path.is_file(), "run make netlists first"
    schematic = devices(path)
    sizes = size_variables()
    roots = {name[:-2] for name in sizes if name.startswith(prefix + "_") and name[-2:] in ("_w", "_l")}
    drawn = {instance(prefix, root): root for root in roots}
    assert set(drawn) == set(schematic), f"layout sizes {sorted(drawn)} vs schematic {sorted(schematic)}"
    for name, root in drawn.items():
        params = schematic[name][1]
        for key in ("w", "l"):
            assert sizes[f"{root}_{key}"] == pytest.approx(float(params[key])), f"{root}_{key} vs {name}"
        if f"{root}_nf" in sizes:
            assert float(params["nf"]) == 1, f"{name} has fingers in the schematic"
