import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "et_line.tcl"
BUILT = ROOT / "build" / "xschem"
OUT = ROOT / "build" / "layout"
CELLS = ("et_slice", "et_moncopy", "et_repcopy")

# prefix of the size variables, schematic netlist, and the devices it sizes
SOURCES = {
    "stage": ("et_stage.spice", None),
    "tap": ("et_tapbuf.spice", None),
    "mon": ("et_phasemon.spice", {
        "XMdp_s", "XMdp", "XMdn", "XMdn_s", "XCb0", "XMsw0", "XCb1a", "XCb1b", "XMsw1", "XMdl_p", "XMdl_n",
    }),
    "rep": ("et_datarep.spice", {
        *(f"XMstage_m{index}" for index in range(1, 13)), *(f"XCstage_c{index}" for index in range(1, 7)),
        *(f"XMload_m{index}" for index in range(1, 7)), *(f"XCload_c{index}" for index in range(1, 4)),
        *(f"XMloop_m{index}" for index in range(1, 5)), *(f"XMtap_m{index}" for index in range(1, 5)),
    }),
}

# nets of the replica copy that et_datarep names otherwise
REPLICA_NETS = {"gated": "in", "dummy_loop": "lb"}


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
    netlist, wanted = SOURCES[prefix]
    path = BUILT / netlist
    assert path.is_file(), "run make netlists first"
    schematic = devices(path)
    if wanted is not None:
        schematic = {name: device for name, device in schematic.items() if name in wanted}
        assert set(schematic) == wanted, f"{netlist} lacks {wanted - set(schematic)}"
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


def test_monitor_copy_netlist_follows_phasemon():
    wanted = SOURCES["mon"][1]
    phasemon = {name: device for name, device in devices(BUILT / "et_phasemon.spice").items() if name in wanted}
    copy = devices(ROOT / "cells" / "et_moncopy.spice")
    assert set(copy) == wanted
    for name, (nets, params) in phasemon.items():
        assert copy[name][0] == nets, name
        for key in ("w", "l"):
            assert float(copy[name][1][key]) == pytest.approx(float(params[key])), name


def test_replica_copy_netlist_follows_datarep():
    wanted = SOURCES["rep"][1]
    datarep = {name: device for name, device in devices(BUILT / "et_datarep.spice").items() if name in wanted}
    copy = devices(ROOT / "cells" / "et_repcopy.spice")
    assert set(copy) == wanted
    for name, (nets, params) in datarep.items():
        assert copy[name][0] == [REPLICA_NETS.get(net, net) for net in nets], name
        for key in ("w", "l"):
            assert float(copy[name][1][key]) == pytest.approx(float(params[key])), name


def reports():
    return [OUT / "drc.rpt"] + [OUT / f"{cell}.lvs.rpt" for cell in CELLS]


def stale():
    """Reports are missing or older than the script, the cell files or the netlists."""
    if not all(path.is_file() for path in reports()):
        return True
    oldest = min(path.stat().st_mtime for path in reports())
    sources = [SCRIPT, ROOT / "layout" / "check.sh", ROOT / "layout" / "check.tcl",
               ROOT / "cells" / "et_slice.spice", ROOT / "cells" / "et_moncopy.spice",
               ROOT / "cells" / "et_repcopy.spice", BUILT / "et_stage.spice", BUILT / "et_tapbuf.spice",
               BUILT / "et_phasemon.spice", BUILT / "et_datarep.spice"]
    return any(path.stat().st_mtime > oldest for path in sources)


@pytest.fixture(scope="module")
def layout_run():
    if stale():
        subprocess.run(["make", "-C", str(ROOT), "layout"], check=False)
    missing = [str(path) for path in reports() if not path.is_file()]
    assert not missing, f"make layout wrote no {missing}"


def test_drc_clean(layout_run):
    counts = {}
    for line in (OUT / "drc.rpt").read_text().splitlines():
        if line and not line.startswith(" "):
            cell, count = line.split()
            counts[cell] = int(count)
    assert set(counts) == set(CELLS), f"drc.rpt covers {sorted(counts)}"
    assert counts == dict.fromkeys(CELLS, 0), (OUT / "drc.rpt").read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(layout_run, cell):
    text = (OUT / f"{cell}.lvs.rpt").read_text()
    assert "Final result" in text, f"{cell}.lvs.rpt has no result"
    assert re.search(r"^Final result: Circuits match uniquely\.", text, re.MULTILINE), f"{cell} does not match"
    errors = re.findall(r"^.* vs\. .*\n(?: .*\n)*", text, re.MULTILINE)
    assert "Property errors were found" not in text, f"{cell} property errors:\n" + "".join(errors)
