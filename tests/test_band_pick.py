"""The one band pick: its rule against et_seq's search, its deck's readings, and the benches that take it."""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from etalon import band_pick, split_bench
from etalon.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tests" / "logic" / "band_search_tb.sv"
# Benches that judge the loop at its lock band, and so take the logic's pick,
# with the option that gives it: one band, or a band for each rate.
LOCK_BAND_DECKS = {"loop": ("benches/loop.sp", "--band"), "power": ("benches/power.sp", "--band"),
                   "monitor": ("benches/monitor.sp", "--band-at-rate"), "ripple": ("benches/ripple.sp", "--band")}


# THE RULE AGAINST THE RTL

@pytest.fixture(scope="module")
def search_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("band_search") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "band_search_tb", "-o", str(image),
                    str(ROOT / "rtl" / "et_seq.sv"), str(TB)], check=True)
    return image


def rtl_search(image, pattern):
    out = subprocess.run(["vvp", "-n", str(image), f"+early={pattern}"], check=True,
                         capture_output=True, text=True).stdout
    tried = [int(n) for n in re.findall(r"^tried (\d)$", out, re.MULTILINE)]
    closed = re.findall(r"^closed (\d)$", out, re.MULTILINE)
    assert len(closed) == 1, out
    return int(closed[0]), tried


@pytest.mark.parametrize("pattern", range(16))
def test_pick_rule_is_the_sequencers(search_image, pattern):
    early = {band: bool(pattern >> band & 1) for band in range(4)}
    assert band_pick.search(early) == rtl_search(search_image, pattern)


def test_search_needs_a_reading_of_each_band_it_tries():
    with pytest.raises(MeasureError):
        band_pick.search({2: True})
    with pytest.raises(MeasureError):
        band_pick.search({2: 1, 3: True})


# THE DECK'S READINGS

def test_trials_text_branches_on_the_first_reading():
    text = band_pick.trials_text(1.8)
    first, rest = text.split("\nif enow > 0\n")
    assert "alter vband1 dc = 1.8" in first and "alter vband0 dc = 0" in first
    taken, other = rest.split("\nelse\n")
    assert 'echo "band_trial_3_early = $&enow"' in taken
    assert 'echo "band_trial_1_early = $&enow"' in other


def test_read_trials_and_decide():
    found = [("band_trial_2_s", "2.115E-09"), ("band_trial_2_early", "0"),
             ("band_trial_1_s", "1.93E-09"), ("band_trial_1_early", "1"), ("other", "3")]
    trials = band_pick.read_trials(found)
    assert trials == {2: (2.115e-9, False), 1: (1.93e-9, True)}
    assert band_pick.decide(trials) == 1


@pytest.mark.parametrize("found", [
    [("band_trial_2_s", "2e-9"), ("band_trial_2_early", "0.5")],
    [("band_trial_2_s", "-1e-9"), ("band_trial_2_early", "1")],
    [("band_trial_2_s", "2e-9")],
    [("band_trial_4_s", "2e-9"), ("band_trial_4_early", "1")],
    [("band_trial_2_s", "2e-9"), ("band_trial_2_early", "1"), ("band_trial_2_s", "2e-9")],
])
def test_read_trials_rejects_garbled_figures(found):
    with pytest.raises(MeasureError):
        band_pick.read_trials(found)


def test_decide_rejects_trials_that_the_search_did_not_ask_for():
    with pytest.raises(MeasureError):
        band_pick.decide({2: (2.1e-9, False), 3: (2.3e-9, False)})
    with pytest.raises(MeasureError):
        band_pick.decide({2: (1.9e-9, True)})


def test_key_reads_the_included_files_not_their_path(tmp_path):
    one, two = tmp_path / "one", tmp_path / "two"
    for folder in (one, two):
        folder.mkdir()
        (folder / "cells.spice").write_text("* The cells of bench x\nR1 a b 1k\n")
    deck = "title\n.include {}/cells.spice\n.include /opt/kit/models.spice\n"
    assert band_pick.key(deck.format(one), [one]) == band_pick.key(deck.format(two), [two])
    (two / "cells.spice").write_text("R1 a b 2k\n")
    assert band_pick.key(deck.format(one), [one]) != band_pick.key(deck.format(two), [two])


def test_deck_at_500_mhz_is_the_default_deck():
    text = band_pick.deck_text("/h.spice", "/n.spice", 1.8)
    assert text.splitlines()[0].endswith(", 500 MHz")
    assert "\n.param per=2n\n" in text and "\nlet tper = 2e-9\n" in text
    assert "tran 20p $&tstop" in text and "$" not in text.replace("$&", "")
    assert text == band_pick.deck_text("/h.spice", "/n.spice", 1.8, 1 / 500e6)


@pytest.mark.parametrize("period, rate, per, step", [
    (2.5e-9, "400", "2.5n", "25p"), (1 / 600e6, "600", "1.666666667n", "16.66666667p")])
def test_deck_at_another_rate(period, rate, per, step):
    text = band_pick.deck_text("/h.spice", "/n.spice", 1.8, period)
    assert text.splitlines()[0].endswith(f", {rate} MHz")
    assert f"\n.param per={per}\n" in text and f"tran {step} $&tstop" in text
    assert band_pick.tag(period) == f"_{rate}"


def test_key_holds_the_period(tmp_path):
    own = [tmp_path]
    keys = {band_pick.key(band_pick.deck_text("/h.spice", "/n.spice", 1.8, period), own)
            for period in (2.5e-9, 2e-9, 1 / 600e6)}
    assert len(keys) == 3


@pytest.mark.parametrize("period", [0.5e-9, 5e-9])
def test_deck_refuses_a_period_out_of_range(period):
    with pytest.raises(MeasureError, match="outside"):
        band_pick.deck_text("/h.spice", "/n.spice", 1.8, period)


def test_key_fails_on_a_missing_own_file(tmp_path):
    with pytest.raises(MeasureError):
        band_pick.key(f"title\n.include {tmp_path}/gone.spice\n", [tmp_path])


# THE PICK AND ITS STORE

@pytest.fixture
def trial_runs(tmp_path, monkeypatch):
    """A corner's files, an empty store and a stand-in for ngspice that logs each band's trial."""
    for name, text in (("header.spice", "* tt\n"), ("cells.spice", "* cells\n")):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setattr(band_pick, "STORE", tmp_path / "store")
    runs = []

    def run_ngspice(decks, parallel=1, fatal=None, done=None):
        deck = decks[0]
        rate = re.search(r", (\d+) MHz$", deck.read_text().splitlines()[0]).group(1)
        runs.append((rate, deck.parent.name))
        early = {"400": (1, 1), "500": (0, 1), "600": (0, 0)}[rate]
        second = 3 if early[0] else 1
        deck.with_suffix(".log").write_text(
            f"band_trial_2_s = 2.1e-09\nband_trial_2_early = {early[0]}\n"
            f"band_trial_{second}_s = 2.0e-09\nband_trial_{second}_early = {early[1]}\n")
    monkeypatch.setattr(band_pick.bench, "run_ngspice", run_ngspice)
    return runs


def test_each_rate_has_its_own_pick_and_store(trial_runs, capsys):
    assert [band_pick.pick(period) for period in (2.5e-9, 2e-9, 1 / 600e6)] == [3, 1, 0]
    assert trial_runs == [("400", "band_pick_400"), ("500", "band_pick"), ("600", "band_pick_600")]
    printed = capsys.readouterr().out
    assert "band_400 = 3\n" in printed and "band = 1\n" in printed and "band_600 = 0\n" in printed
    assert re.search(r"^band_pick_600_cpu_s = ", printed, re.MULTILINE)
    assert "band_trial_3_400_early = 1" in printed

    # a second bench of the corner finds each pick made
    assert band_pick.pick(1 / 600e6) == 0 and band_pick.pick() == 1
    assert len(trial_runs) == 3
    assert "the trials at 600 MHz ran in" in capsys.readouterr().out


# THE BENCHES THAT TAKE THE PICK

def test_with_band_sets_the_band_and_its_bits():
    text = "vband0 band0 0 {$BAND0*vdd}\nvband1 band1 0 {$BAND1*vdd}\n* band $BAND\n"
    assert split_bench.with_band(text, 2) == "vband0 band0 0 {0*vdd}\nvband1 band1 0 {1*vdd}\n* band 2\n"
    with pytest.raises(MeasureError):
        split_bench.with_band("no band here\n", 1)


def bench_commands():
    config = tomllib.loads((ROOT / "signoff" / "etalon.toml").read_text())
    return {entry["name"]: entry["command"] for entry in config["bench"]}


@pytest.mark.parametrize("name", sorted(LOCK_BAND_DECKS))
def test_lock_band_benches_take_the_pick(name):
    command = bench_commands()[name]
    deck, option = LOCK_BAND_DECKS[name]
    assert deck in command.split() and option in command.split()
    assert re.search(r"\$BAND[01]?\b", (ROOT / deck).read_text())


def test_no_deck_but_the_pick_searches_for_a_band():
    decks = [path for path in (ROOT / "benches").rglob("*.sp") if path.name != "band.sp"]
    searching = [str(path.relative_to(ROOT)) for path in decks
                 if re.search(r'^\s*echo\s+"band = ', path.read_text(), re.MULTILINE)]
    assert searching == []
    assert not (ROOT / "benches" / "wake" / "band.sp").exists()


def test_wake_and_step_take_the_pick():
    for module in ("wake_bench.py", "model_bench.py"):
        assert "band_pick.pick()" in (ROOT / "etalon" / module).read_text(), module
