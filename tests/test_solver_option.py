from pathlib import Path

import pytest

from bench_modules import load


kit = load("kit.py")
core = load("core.py")
clocked = load("clocked.py")
modes = load("clock_modes.py")
switch_vth = load("char/switch_vth.py")
stage_gain = load("char/stage_gain.py")
chain = load("study/chain.py")
first_edges = load("study/first_edges.py")
double_fire = load("study/double_fire.py")
regulation = load("study/regulation.py")
cost = load("solver_cost.py")

CASES = Path(__file__).resolve().parent / "cases"
JUNCTIONS = {"pwell": (89.06, 39.0), "dnwell": (342.99, 87.2)}
LINES = ["VDD vdd 0 1.8", "R1 vdd 0 1k"]
SAVES = ["v(vdd)"]


# the check itself

@pytest.mark.parametrize("text", [
    "* deck\n.option klu\nR1 a 0 1\n.end\n",
    "* deck\n.OPTIONS method=gear KLU\nR1 a 0 1\n.end\n",
    "* deck\nR1 a 0 1\n.control\ntran 1n 1u\n.endc\n.option klu\n.end\n",
])
def test_klu_option_found(text):
    assert kit.uses_klu(text)


@pytest.mark.parametrize("text", [
    "* deck\nR1 a 0 1\n.end\n",
    "",
    "* deck\n* .option klu\nR1 a 0 1\n.end\n",
    "* deck\n.option method=gear\nR1 a 0 1\n.end\n",
    "* deck\n.option kluge=1\nR1 a 0 1\n.end\n",
    "* deck\n.control\n.option klu\ntran 1n 1u\n.endc\n.end\n",
], ids=["none", "empty", "comment", "other option", "other word", "inside control"])
def test_klu_option_missing(text):
    assert not kit.uses_klu(text)


# each deck writer

def test_core_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(core, "well_junctions", lambda stage: JUNCTIONS)
    point = core.load_point(CASES / "four_phase_point.toml")
    header = core.junction_copy(core.header_netlist(point.header))
    netlist = CASES / "core_extracted.spice"
    deck, _, _, _ = core.build(point, netlist.read_text(), header, 1.8,
                               tmp_path / "header.spice", netlist)
    assert kit.uses_klu(deck)
    assert not kit.uses_klu(deck.replace(".option klu\n", ""))


def test_clocked_deck_with_and_without_gear():
    deck = clocked.deck_text("header.spice", "cells.spice", LINES, SAVES, 1e-6,
                             clocked.precharge_lines(3))
    assert kit.uses_klu(deck)
    gear = clocked.with_gear(deck)
    assert kit.uses_klu(gear)
    options = [line for line in gear.splitlines() if line.startswith(".option")]
    assert ".option klu method=gear" in options
    assert not any("method" in line for line in deck.splitlines() if line.startswith(".option"))


def test_clock_modes_deck():
    deck = modes.deck_text("tt.spice", 27, "cells.spice", "pump5v_header.spice", LINES, SAVES,
                           1e-6)
    assert kit.uses_klu(deck)


@pytest.mark.parametrize("corner", kit.CORNERS, ids=[corner[0] for corner in kit.CORNERS])
def test_characterisation_decks(corner):
    _, process, temperature, _, passives = corner
    assert kit.uses_klu(switch_vth.corner_deck(process, temperature))
    assert kit.uses_klu(stage_gain.corner_deck(process, temperature, passives, 27.24))


def test_study_decks():
    _, process, temperature, vdd, passives = kit.CORNERS[1]
    assert kit.uses_klu(chain.corner_deck(kit.deck_text(chain.DECK), process, temperature,
                                          passives, LINES, SAVES, 1e-6))
    assert kit.uses_klu(first_edges.corner_deck(process, temperature, vdd, passives, 0.3e-9,
                                                ramp=1e-9, stop=100e-9))
    assert kit.uses_klu(kit.deck_text(double_fire.DECK))


def test_regulation_deck():
    entry = regulation.CANDIDATES["amplitude_40mhz"]
    netlist = CASES / "core_extracted.spice"
    deck = regulation.build(entry, regulation.candidate_point(entry),
                            regulation.corner_by_name("tt"), netlist.read_text(), netlist)[0]
    assert kit.uses_klu(deck)


# the cost runs

DECK = "* deck\n.option klu\nR1 a 0 1\n.control\ntran 1n 9.300000e-06 0\n.endc\n.end\n"


def test_cost_deck_without_klu():
    deck = cost.without_klu(DECK)
    assert not kit.uses_klu(deck)
    assert deck == DECK.replace(".option klu\n", "")
    with pytest.raises(ValueError):
        cost.without_klu(deck)


def test_cost_deck_changes_only_the_stop():
    deck = cost.with_stop(DECK, 1e-6)
    assert deck == DECK.replace("9.300000e-06", "1.000000e-06")
    for text in (DECK.replace("tran 1n 9.300000e-06 0\n", ""),
                 DECK.replace("tran 1n", "tran 1n 1e-6 0\ntran 1n")):
        with pytest.raises(ValueError):
            cost.with_stop(text, 1e-6)


def test_cost_reads_the_last_row(tmp_path):
    path = tmp_path / "core.dat"
    path.write_text("time v(vin) v(vout)\n0 1 2\n1e-6 1.5 4.25\n")
    assert cost.end_sample(path, "vout") == (1e-6, 4.25)
    path.write_text("time v(vin) v(vout)\n0 1 2\n1e-6 1.5\n")
    with pytest.raises(ValueError):
        cost.end_sample(path, "vout")
    path.write_text("time v(vin)\n0 1\n")
    with pytest.raises(ValueError):
        cost.end_sample(path, "vout")


def test_regulation_retries_without_klu_only_where_the_deck_has_it():
    regulation = load("study/regulation.py")
    deck = "* regulation\n.option klu\n.include models\n.control\n.endc\n.end\n"
    assert regulation.without_klu(deck) == "* regulation\n.include models\n.control\n.endc\n.end\n"
    with pytest.raises(ValueError, match="no .option klu"):
        regulation.without_klu("* regulation\n.include models\n.end\n")
