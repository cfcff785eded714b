import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
XSCHEM = ROOT / "xschem"
BUILT = ROOT / "build" / "xschem"
CELLS = ROOT / "cells"
LEVELS = [ROOT / "cells" / name for name in ("et_line.spice", "et_core.spice", "et_dll.spice")]
SCHEMATICS = sorted(XSCHEM.glob("et_*.sch"))
COPIES = [ROOT / "cells" / name for name in ("et_repcopy.spice", "et_moncopy.spice")]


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
    for level in LEVELS + COPIES:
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


def test_data_replica_receiver_copies_the_line_branch():
    receiver = device_sizes((BUILT / "et_datarep.spice").read_text())
    for size in device_sizes((BUILT / "et_refbuf.spice").read_text()):
        assert size in receiver, f"et_refbuf device {size} has no copy in et_datarep"
        receiver.remove(size)


# The replica's tap buffer copy has its input PMOS at 4/0.15 um where the tap
# buffer has 4/0.3 um, which balances its rising and falling delays.
BALANCED = ("sky130_fd_pr__pfet_01v8", "4", "0.3")


def test_replica_copy_holds_a_stage_and_its_loads():
    copy = device_sizes((CELLS / "et_repcopy.spice").read_text())
    stage = device_sizes((BUILT / "et_stage.spice").read_text())
    buffer = device_sizes((BUILT / "et_tapbuf.spice").read_text())
    wanted = stage + first_inverter_sizes((BUILT / "et_stage.spice").read_text()) + buffer + buffer
    wanted.remove(BALANCED)
    for size in wanted:
        assert size in copy, f"line device {size} has no copy in et_repcopy"
        copy.remove(size)
    assert copy == [("sky130_fd_pr__pfet_01v8", "4", "0.15")]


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
    copy = device_sizes((CELLS / "et_moncopy.spice").read_text())
    first = first_inverter_sizes((BUILT / "et_stage.spice").read_text())
    assert len(first) == 9
    for size in first:
        assert size in copy, f"et_stage first-inverter device {size} has no copy in et_moncopy"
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
    copy = switch_gates((CELLS / "et_moncopy.spice").read_text(), {"dly_c0", "dly_c1"})
    assert copy == stage


@pytest.mark.parametrize("instance, cell", [
    ("xmoncopy", "et_moncopy"), *((f"xrep{lane}", "et_repcopy") for lane in range(4)),
])
def test_copies_sit_on_the_line_bias_and_band(instance, cell):
    ports = subcircuits((CELLS / f"{cell}.spice").read_text())[cell]
    line = dict(instances((CELLS / "et_line.spice").read_text()))
    for port in ("b0", "b1", "pbias", "nbias", "vss"):
        assert line[instance][ports.index(port)] == port, f"{instance}.{port}"


# LISTED CELLS IN BENCH DECKS
# A deck that includes or defines a listed cell would simulate its own copy in
# place of the one that signoff supplies, which for et_line is the extraction.
DECKS = sorted(path for folder in ("benches", "benches/model", "benches/noise", "benches/step")
               for path in (ROOT / folder).glob("*.sp"))


def listed_cells():
    names = set()
    for config in (ROOT / "signoff").glob("*.toml"):
        if config.name.endswith(".limits.toml"):
            continue
        data = tomllib.loads(config.read_text())
        names.update(data.get("library", {}).get("cells", []))
        names.update(cell["name"] for cell in data.get("cell", []))
    return names


def included(path):
    """Files that a deck includes, with $ROOT and @ROOT@ resolved; others are written at run time."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = words[1].replace("$ROOT", str(ROOT)).replace("@ROOT@", str(ROOT))
            if target.startswith(str(ROOT)):
                found.append(Path(target))
    return found


def test_listed_cells_include_the_drawn_line():
    assert {"et_line", "et_repcopy", "et_moncopy", "et_stage", "et_tapbuf"} <= listed_cells()


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_deck_neither_includes_nor_defines_a_listed_cell(deck):
    listed = listed_cells()
    for path in [deck, *included(deck)]:
        assert path.is_file(), f"{deck.name} includes {path}, which is missing"
        defined = set(subcircuits(path.read_text())) & listed
        assert not defined, f"{deck.name}: {path.name} defines {sorted(defined)}"


def test_deck_check_sees_an_included_line(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\n.include $ROOT/cells/et_line.spice\n.end\n")
    defined = set()
    for path in included(deck):
        defined |= set(subcircuits(path.read_text())) & listed_cells()
    assert defined == {"et_line"}
