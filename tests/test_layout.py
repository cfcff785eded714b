import importlib.util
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


# MERGED EXTRACTION
def merged_module():
    spec = importlib.util.spec_from_file_location("merged", ROOT / "layout" / "merged.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_merged_device_gets_per_finger_junctions_and_mult():
    merged = merged_module()
    line = "X289 a b line5 vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=3.96 ps=25.32 w=6 l=0.15 M=4"
    out = merged.device(line)
    assert "as=0.99 " in out and "ps=6.33 " in out and "ad=0 " in out
    assert out.endswith(" M=4 mult=4")
    assert "w=6 l=0.15" in out


def test_merged_leaves_single_devices_and_capacitors():
    merged = merged_module()
    for line in ("X3 a b c d sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.58 ps=4.29 w=4 l=0.25",
                 "C12 line5 vss 1.23f", "X7 top bottom sky130_fd_pr__cap_mim_m3_1 l=2 w=2"):
        assert merged.device(line) == line


def test_merged_divides_each_terminal_by_its_own_count():
    merged = merged_module()
    two = merged.device("X1 d g s b sky130_fd_pr__nfet_01v8 ad=2 as=8 pd=4 ps=16 w=1 l=1 M=2")
    eight = merged.device("X1 d g s b sky130_fd_pr__nfet_01v8 ad=2 as=8 pd=4 ps=16 w=1 l=1 M=8")
    assert "ad=1 as=4 pd=2 ps=8" in two
    assert "ad=0.25 as=1 pd=0.5 ps=2" in eight


def test_merged_refuses_a_garbled_device():
    merged = merged_module()
    with pytest.raises(ValueError):
        merged.device("X1 d g s b sky130_fd_pr__nfet_01v8 ad=2 w=1 l=1 M=2 mult=2")
    with pytest.raises(ValueError):
        merged.device("X1 d g s b sky130_fd_pr__nfet_01v8 ad=2q w=1 l=1 M=2")
    with pytest.raises(ValueError):
        merged.device("X1 d g s b sky130_fd_pr__nfet_01v8 ad=2 w=1 l=1 M=0")


def test_merged_joins_continuation_lines():
    merged = merged_module()
    text = ".subckt et_line a b\n+ c d\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=4 w=1 l=1\n+ M=2\n.ends\n"
    assert merged.netlist(text) == (".subckt et_line a b c d\n"
                                    "X1 a b c d sky130_fd_pr__nfet_01v8 ad=2 w=1 l=1 M=2 mult=2\n.ends\n")
