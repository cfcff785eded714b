import re
import sys
import types

import pytest

from etalon import split_bench
from etalon.measure import MeasureError

DECK = """split test
.param level=1
vsrc a 0 pwl(0 0 1n {level})
rload a 0 1k
.control
set num_threads=1
foreach case 3 7
  tran 10p 2n
  let found = 1
  meas tran crossing when v(a)=0.5 rise=1
  {extra}
  echo "case_$case = $case"
  set fname = out_{$case}.txt
  wrdata $fname v(a)
end
.endc
.end
"""


# SPLITTING

def test_split_gives_one_deck_a_value():
    cases = split_bench.split(DECK, "case")
    assert list(cases) == ["3", "7"]
    assert "foreach case 7\n" in cases["7"]
    assert "foreach case 3 7" not in cases["7"]


@pytest.mark.parametrize("text, problem", [
    ("title\nforeach side 70\n", "not two or more"),
    ("title\nforeach side 70 70\n", "not two or more"),
    ("title\n", "0 top-level loops"),
    ("title\nforeach side 1 2\nforeach side 3 4\n", "2 top-level loops"),
])
def test_split_refuses_a_loop_it_cannot_cut(text, problem):
    with pytest.raises(MeasureError, match=problem):
        split_bench.split(text, "side")


def test_whole_deck_is_one_case():
    assert split_bench.split(DECK, split_bench.WHOLE) == {"whole": DECK}


def test_compose_puts_corner_files_after_the_title():
    text = split_bench.compose("bench title\n.include $ROOT/cells/x.spice\n", "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[:3] == ["bench title", ".include /h.spice", ".include /n.spice"]
    assert "$ROOT" not in text and str(split_bench.ROOT) in lines[3]
    with pytest.raises(MeasureError, match="no title"):
        split_bench.compose(".include x\n", "/h", "/n")


# LOG READING

def test_figures_are_echoed_lines_only():
    log = "band = 2\ndline               =  2.04e-09 targ=  1.1e-08\nrelease_ratio_70 = 0.695148\n"
    assert split_bench.figures(log) == [("band", "2"), ("release_ratio_70", "0.695148")]
    with pytest.raises(MeasureError, match="not a number"):
        split_bench.figures("band = none\n")


def test_fatal_pattern_spares_only_the_listed_measures():
    pattern = split_bench.fatal_pattern(["dline"])
    assert not pattern.search("Error: measure  dline  trig(TARG) : out of interval\n")
    assert pattern.search("Error: measure  tedge  when : out of interval\n")
    assert pattern.search("Error: unknown subckt: xdut\n")
    assert pattern.search("doAnalyses: TRAN:  Timestep too small\n")
    assert split_bench.fatal_pattern([]).search("Error: measure  dline  out of interval\n")


# WHOLE RUN

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    for name, value in (("DIR", run_dir), ("HEADER", header), ("NETLIST", netlist), ("VDD", "1.8")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return run_dir


@pytest.fixture
def post(monkeypatch):
    seen = []
    module = types.ModuleType("fake_post")
    module.report = lambda: seen.append(sorted(path.name for path in split_bench.bench.run_folder().glob("*.txt")))
    monkeypatch.setitem(sys.modules, "fake_post", module)
    return seen


def test_whole_deck_runs_once_with_or_without_a_post_script(tmp_path, corner, post, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("{extra}", ""))
    split_bench.run(deck, split_bench.WHOLE, "fake_post", [])
    assert post == [["out_3.txt", "out_7.txt"]]
    assert capsys.readouterr().out.splitlines()[:2] == ["case_3 = 3", "case_7 = 7"]
    for data in corner.glob("*.txt"):
        data.unlink()
    split_bench.run(deck, split_bench.WHOLE, split_bench.WHOLE, [])
    assert len(post) == 1
    assert re.search(r"^cpu_s = \d+\.\d$", capsys.readouterr().out, re.MULTILINE)


def test_cases_run_and_feed_the_post_script(tmp_path, corner, post, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("{extra}", ""))
    split_bench.run(deck, "case", "fake_post", [])
    assert post == [["out_3.txt", "out_7.txt"]]
    printed = capsys.readouterr().out.splitlines()
    assert printed[:2] == ["case_3 = 3", "case_7 = 7"]
    assert len(printed) == 3 and re.fullmatch(r"cpu_s = \d+\.\d", printed[2])


def test_failed_measure_voids_the_run_unless_listed(tmp_path, corner, post):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.replace("{extra}", "meas tran never when v(a)=5 rise=1"))
    with pytest.raises(MeasureError, match="measure"):
        split_bench.run(deck, "case", "fake_post", [])
    assert post == []
    split_bench.run(deck, "case", "fake_post", ["never"])
    assert post == [["out_3.txt", "out_7.txt"]]


def test_main_reports_a_failure_with_exit_status(tmp_path, corner, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text("title only\n")
    assert split_bench.main([str(deck), "case", "fake_post"]) == 1
    assert "top-level loops" in capsys.readouterr().err


# A BAND FOR EACH RATE

RATE_DECK = """rate test
.param b0=$BAND0 b1=$BAND1
vsrc a 0 pwl(0 0 1n {b0 + 2 * b1})
rload a 0 1k
.control
set num_threads=1
foreach rate 400 600
  tran 10p 2n
  echo "band_$rate = {shown}"
end
.endc
.end
"""


@pytest.fixture
def picks(monkeypatch):
    from etalon import band_pick

    asked = []

    def pick(period=band_pick.PERIOD):
        asked.append(band_pick.rate_mhz(period))
        return {"400": 3, "600": 0}[band_pick.rate_mhz(period)]
    monkeypatch.setattr(band_pick, "pick", pick)
    return asked


def test_each_rate_takes_its_own_band(tmp_path, corner, picks, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(RATE_DECK.replace("{shown}", "$BAND"))
    split_bench.run(deck, "rate", split_bench.WHOLE, [], band_at_rate=True)
    assert picks == ["400", "600"]
    assert capsys.readouterr().out.splitlines()[:2] == ["band_400 = 3", "band_600 = 0"]
    assert ".param b0=1 b1=1" in (corner / "rate_400" / "deck.sp").read_text()
    assert ".param b0=0 b1=0" in (corner / "rate_600" / "deck.sp").read_text()


def test_a_case_that_prints_another_band_fails(tmp_path, corner, picks):
    deck = tmp_path / "deck.sp"
    deck.write_text(RATE_DECK.replace("{shown}", "2"))
    with pytest.raises(MeasureError, match="rate_400 ran in band 2, and the logic's search picks 3"):
        split_bench.run(deck, "rate", split_bench.WHOLE, [], band_at_rate=True)


@pytest.mark.parametrize("variable, options, problem", [
    (split_bench.WHOLE, {"band_at_rate": True}, "loop over the rates"),
    ("rate", {"band_at_rate": True, "band": True}, "not both"),
])
def test_a_band_for_each_rate_needs_a_loop_over_rates(tmp_path, corner, picks, variable, options, problem):
    deck = tmp_path / "deck.sp"
    deck.write_text(RATE_DECK.replace("{shown}", "$BAND"))
    with pytest.raises(MeasureError, match=problem):
        split_bench.run(deck, variable, split_bench.WHOLE, [], **options)
    assert picks == []


@pytest.mark.parametrize("value, period", [("400", 2.5e-9), ("500", 2e-9), ("600", 1 / 600e6)])
def test_rate_period(value, period):
    assert split_bench.rate_period(value) == pytest.approx(period, rel=1e-12)


@pytest.mark.parametrize("value", ["fast", "50", "5000"])
def test_rate_period_rejects_what_is_not_a_rate(value):
    with pytest.raises(MeasureError, match="reference rate"):
        split_bench.rate_period(value)
