import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
BUILT = ROOT / "build" / "xschem"
LEVELS = [ROOT / "cells" / name for name in ("et_line.spice", "et_core.spice", "et_dll.spice")]
SCHEMATICS = sorted(XSCHEM.glob("et_*.sch"))


def symbol_pins(path):
    return re.findall(r"^B 5 .*\{name=(\S+)", path.read_text(), re.MULTILINE)


def subcircuits(text):
    """Port lists of every .subckt in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def instances(text):
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            yield words[0], [word for word in words[1:] if "=" not in word]


def test_every_listed_cell_has_a_schematic_and_symbol():
    config = tomllib.loads((ROOT / "signoff" / "etalon.toml").read_text())
    for cell in config["library"]["cells"]:
        assert (XSCHEM / f"{cell}.sch").is_file(), cell
        assert (XSCHEM / f"{cell}.sym").is_file(), cell


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=lambda path: path.stem)
def test_netlist_ports_follow_symbol(schematic):
    netlist = BUILT / f"{schematic.stem}.spice"
    assert netlist.is_file(), "run make netlists first"
    ports = subcircuits(netlist.read_text())[schematic.stem]
    assert ports == symbol_pins(schematic.with_suffix(".sym"))


def test_levels_call_known_subcircuits_with_all_ports():
    known = {}
    for netlist in BUILT.glob("et_*.spice"):
        known.update(subcircuits(netlist.read_text()))
    for level in LEVELS:
        known.update(subcircuits(level.read_text()))
    for level in LEVELS:
        for name, words in instances(level.read_text()):
            cell = words[-1]
            if cell.startswith("sky130_fd_pr__"):
                continue
            assert cell in known, f"{level.name}: {name} calls unknown {cell}"
            assert len(words) - 1 == len(known[cell]), f"{level.name}: {name} has {len(words) - 1} nodes for {cell}"


def test_no_multiplier_on_own_subcircuits():
    for level in LEVELS:
        for name, _ in instances(level.read_text()):
            line = next(text for text in level.read_text().splitlines() if text.split()[:1] == [name])
            assert not re.search(r"\bm\s*=", line), f"{level.name}: {name}"


def device_sizes(text):
    """Multiset of (model, W, L) of the kit devices in a netlist."""
    text = re.sub(r"\n\+", " ", text)
    sizes = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        sizes.append((model, values.get("w"), values.get("l")))
    return sorted(sizes, key=str)


@pytest.mark.parametrize("cell", ["et_stage", "et_tapbuf", "et_refbuf"])
def test_data_replica_holds_a_copy_of(cell):
    replica = device_sizes((BUILT / "et_datarep.spice").read_text())
    for size in device_sizes((BUILT / f"{cell}.spice").read_text()):
        assert size in replica, f"{cell} device {size} has no copy in et_datarep"
        replica.remove(size)


def first_inverter_sizes(text):
    """Sizes of the devices of et_stage's first starved inverter and its band bank."""
    nets = {"psrc1", "mid", "nsrc1", "band0_1", "band1_1"}
    text = re.sub(r"\n\+", " ", text)
    kept = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[1] in nets:
            kept.append(line)
    return device_sizes("\n".join(kept))


def test_monitor_delay_copy_holds_the_first_inverter():
    copy = device_sizes((BUILT / "et_phasemon.spice").read_text())
    first = first_inverter_sizes((BUILT / "et_stage.spice").read_text())
    assert len(first) == 9
    for size in first:
        assert size in copy, f"et_stage first-inverter device {size} has no copy in et_phasemon"
        copy.remove(size)


def switch_gates(text, drains):
    """Gate and width of each band switch whose drain is in drains."""
    text = re.sub(r"\n\+", " ", text)
    gates = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[1] in drains:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            gates[words[2]] = values.get("w")
    return gates


def test_monitor_delay_copy_switches_with_the_band():
    stage = switch_gates((BUILT / "et_stage.spice").read_text(), {"band0_1", "band1_1"})
    copy = switch_gates((BUILT / "et_phasemon.spice").read_text(), {"dly_c0", "dly_c1"})
    assert copy == stage

    ports = subcircuits((BUILT / "et_phasemon.spice").read_text())["et_phasemon"]
    top = dict(instances((ROOT / "cells" / "et_dll.spice").read_text()))
    monitor = top["xmon"]
    assert monitor[ports.index("b0")] == "band0"
    assert monitor[ports.index("b1")] == "band1"
