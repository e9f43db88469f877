import tomllib
from pathlib import Path

import pytest

from aleps import parasitics
from aleps.design import load_point
from aleps.model import Wiring, committed_wiring, load_wiring, rail_capacitance
from report_text import CASES, case, replaced

FEMTO = 1e-15
SPECS = Path(__file__).parents[1] / "specs"
POINT_CASE = CASES / "four_phase_point.toml"


def close(expected):
    # femtofarads lie far below approx's default absolute tolerance
    return pytest.approx(expected, rel=1e-9, abs=0)


def write_point(tmp_path, stages=3, flying="1.8e-12", gate_n="0.3e-12", gate_p="0.4e-12"):
    text = POINT_CASE.read_text()
    text = replaced(text, "stages = 3", f"stages = {stages}")
    text = replaced(text, "flying_cap = 1.6e-12", f"flying_cap = {flying}")
    text = replaced(text, "gate_cap_n = 0.25e-12", f"gate_cap_n = {gate_n}")
    text = replaced(text, "gate_cap_p = 0.5e-12", f"gate_cap_p = {gate_p}")
    path = tmp_path / "point.toml"
    path.write_text(text)
    return path


def run(tmp_path, capsys, netlist, point, name="data.toml"):
    out = tmp_path / name
    code = parasitics.main([str(netlist), "--point", str(point), "--out", str(out)])
    return code, out, capsys.readouterr()


def data_of(path):
    return tomllib.loads(Path(path).read_text())


def partial_wiring(data):
    # the small cases hold pump nets only, which is all the rail needs
    return Wiring("case", data["stages"], data["stage"], data["pump_phase"], data["pump_node"],
                  {}, {})


# the two-stage wiring case, table by table by hand

WIRING_TABLES = {
    "pump_phase": {
        "ph1": {"fixed": 5, "pump_phase": 1, "own_nodes": 17, "other_branch_nodes": 2},
        "ph2": {"fixed": 7, "pump_phase": 1, "own_nodes": 0, "other_branch_nodes": 3},
    },
    "pump_node": {
        "xs1_x1": {"fixed": 11, "own_phase": 17, "other_phase": 0, "own_branch_nodes": 0,
                   "other_branch_nodes": 19},
        "xs1_x2": {"fixed": 0, "own_phase": 0, "other_phase": 2, "own_branch_nodes": 0,
                   "other_branch_nodes": 0},
        "xs2_x1": {"fixed": 0, "own_phase": 0, "other_phase": 3, "own_branch_nodes": 0,
                   "other_branch_nodes": 0},
        "xs2_x2": {"fixed": 13, "own_phase": 0, "other_phase": 0, "own_branch_nodes": 0,
                   "other_branch_nodes": 19},
    },
    "gate_node": {"xs2_gp1": {"fixed": 13, "own_phase": 0}},
}


def in_farad(tables):
    return {group: {net: {kind: value * FEMTO for kind, value in kinds.items()}
                    for net, kinds in nets.items()} for group, nets in tables.items()}


def test_script_on_the_wiring_case(tmp_path, capsys):
    code, out, output = run(tmp_path, capsys, CASES / "core_wiring.spice",
                            write_point(tmp_path, stages=2))
    assert code == 0
    assert output.out == f"wrote {out}\n"
    data = data_of(out)
    expected = in_farad(WIRING_TABLES)
    for group in ("pump_phase", "pump_node", "gate_node"):
        assert data[group] == {net: close(kinds) for net, kinds in expected[group].items()}
    assert list(data["gate_phase"]) == ["pn1", "pn2", "pp1", "pp2"]
    assert data["gate_phase"]["pn1"] == {"fixed": 0.0, "own_nodes": 0.0, "pn2": 0.0, "pp1": 0.0,
                                         "pp2": 0.0}
    assert data["stages"] == 2
    assert data["total"] == close((1 + 2 + 3 + 5 + 7 + 11 + 13 + 17 + 19) * FEMTO)


def test_script_heads_the_file_with_its_command_and_netlist(tmp_path, capsys):
    netlist, point = CASES / "core_wiring.spice", write_point(tmp_path, stages=2)
    _, out, _ = run(tmp_path, capsys, netlist, point)
    first = out.read_text().splitlines()[0]
    assert first == (f"# generated from {netlist} by python -m aleps.parasitics {netlist} "
                     f"--point {point} --out {out}, do not edit")
    data = data_of(out)
    assert (data["netlist"], data["point"]) == (str(netlist), str(point))


def test_script_carries_the_stage_sizes(tmp_path, capsys):
    _, out, _ = run(tmp_path, capsys, CASES / "core_wiring.spice",
                    write_point(tmp_path, stages=2))
    stage = data_of(out)["stage"]
    assert (stage["flying_cap"], stage["flying_mims"], stage["flying_mim_side_um"]) == \
        (1.8e-12, 1, 29.85)
    assert (stage["gate_cap_n"], stage["gate_cap_p"]) == (0.3e-12, 0.4e-12)
    assert (stage["nmos_width"], stage["pmos_width"], stage["clamp_length"]) == (12.0, 30.0, 0.6)


def test_rail_from_the_tables_is_the_hand_checks_rail(tmp_path, capsys):
    # 4 x 1 + 12 + 4 x 5 + g x 24 fF of wiring, and the junctions and drivers on top
    text = case("core_wiring.spice")
    _, out, _ = run(tmp_path, capsys, CASES / "core_wiring.spice",
                    write_point(tmp_path, stages=2))
    gain = 0.976
    expected = parasitics.rail_parasitics(parasitics.wiring(text), gain,
                                          parasitics.cell_pump_nodes(text))
    assert sum(expected.values()) == close((36 + gain * 24 + gain * 31 * 4 + 30) * FEMTO)
    assert rail_capacitance(partial_wiring(data_of(out)), gain) == \
        pytest.approx(sum(expected.values()), rel=1e-6)


def test_script_on_the_extracted_case(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, CASES / "core_extracted.spice", write_point(tmp_path))
    assert code == 0
    data = data_of(out)
    assert list(data["pump_node"]) == ["xs1_x1", "xs2_x1", "xs3_x1"]
    assert data["pump_node"]["xs1_x1"]["fixed"] == close(3.31415e-15)
    assert data["pump_phase"]["ph1"]["fixed"] == close(4.83e-18)
    assert data["pump_phase"]["ph2"]["fixed"] == 0.0
    assert sorted(data["gate_node"]) == sorted(f"xs{index}_{name}" for index in (1, 2, 3)
                                               for name in ("gn1", "gn2", "gp1"))
    assert data["gate_node"]["xs2_gn1"] == {"fixed": close(2.0992e-15), "own_phase": 0.0}
    assert data["total"] == close(4.83e-18 + 3.31415e-15 + 2.0992e-15 + 6.9569e-16)


def test_gate_phases_by_kind():
    # PN1 to PP2 moves at the same instant as it; the other pairs are kept apart by name
    text = (".subckt pump5v_core PH1 PH2 PN1 PN2 PP1 PP2 VSS\n"
            "C0 PN1 PP2 2f\nC1 PN2 PN1 3f\nC2 PN1 xs1_gn1 5f\nC3 PN1 xs1_gn2 7f\n"
            "C4 xs1_gn1 VSS 11f\nC5 PN1 PH1 13f\nC6 xs1_gp2 PP2 17f\n.ends\n")
    pairs = parasitics.wiring(text)
    tables = parasitics.net_tables(pairs, [], parasitics.cell_gate_nodes(text))
    assert tables["gate_phase"]["pn1"] == close(
        {"fixed": 20 * FEMTO, "own_nodes": 5 * FEMTO, "pn2": 3 * FEMTO, "pp1": 0.0,
         "pp2": 2 * FEMTO})
    assert tables["gate_phase"]["pp2"]["own_nodes"] == close(17 * FEMTO)
    assert tables["gate_node"]["xs1_gn1"] == close({"fixed": 11 * FEMTO, "own_phase": 5 * FEMTO})
    assert tables["gate_node"]["xs1_gn2"] == close({"fixed": 7 * FEMTO, "own_phase": 0.0})
    assert tables["pump_phase"]["ph1"]["fixed"] == close(13 * FEMTO)


def test_gate_node_names_their_phase():
    assert [parasitics.gate_phase_of(f"xs3_{name}") for name in ("gn1", "gn2", "gp1", "gp2")] \
        == ["pn1", "pn2", "pp1", "pp2"]


def test_nodes_in_stage_order_past_nine():
    text = ".subckt pump5v_core PH1 VSS\nC0 xs10_x1 VSS 1f\nC1 xs9_x1 VSS 1f\n.ends\n"
    assert parasitics.cell_pump_nodes(text) == ["xs9_x1", "xs10_x1"]


# refusals

def test_script_refuses_a_garbled_capacitor_line(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(replaced(case("core_wiring.spice"), "C4 PH2 VSS 7f", "C4 PH2 VSS 7q"))
    code, out, output = run(tmp_path, capsys, netlist, write_point(tmp_path, stages=2))
    assert code == 1
    assert output.err == "parasitics: unreadable capacitance '7q'\n"
    assert not out.exists()


@pytest.mark.parametrize("line", ["C4 PH2 VSS", "C4 PH2 VSS -7f", "C4 PH2 VSS 7f m=2"])
def test_script_refuses_a_capacitor_line_it_cannot_read(tmp_path, capsys, line):
    netlist = tmp_path / "core.spice"
    netlist.write_text(replaced(case("core_wiring.spice"), "C4 PH2 VSS 7f", line))
    code, _, output = run(tmp_path, capsys, netlist, write_point(tmp_path, stages=2))
    assert code == 1
    assert output.err.startswith("parasitics: unreadable capacitance") or \
        output.err.startswith("parasitics: unreadable capacitor line")
    assert output.err.count("\n") == 1


@pytest.mark.parametrize("which", ["netlist", "point"])
def test_script_refuses_a_missing_file(tmp_path, capsys, which):
    files = {"netlist": CASES / "core_wiring.spice", "point": write_point(tmp_path, stages=2)}
    files[which] = tmp_path / "missing"
    code, out, output = run(tmp_path, capsys, files["netlist"], files["point"])
    assert code == 1
    assert output.err.startswith("parasitics: ") and output.err.count("\n") == 1
    assert not out.exists()


def test_script_refuses_a_netlist_without_the_core(tmp_path, capsys):
    netlist = tmp_path / "core.spice"
    netlist.write_text(replaced(case("core_wiring.spice"), ".subckt pump5v_core",
                                ".subckt pump5v_stage"))
    code, _, output = run(tmp_path, capsys, netlist, write_point(tmp_path, stages=2))
    assert code == 1
    assert output.err == "parasitics: no .subckt pump5v_core\n"


@pytest.mark.parametrize("stages", [2, 4])
def test_script_refuses_another_stage_count(tmp_path, capsys, stages):
    code, _, output = run(tmp_path, capsys, CASES / "core_extracted.spice",
                          write_point(tmp_path, stages=stages))
    assert code == 1
    assert output.err == f"parasitics: the netlist holds 3 stages, the point {stages}\n"


def test_script_refuses_another_flying_capacitor(tmp_path, capsys):
    code, _, output = run(tmp_path, capsys, CASES / "core_extracted.spice",
                          write_point(tmp_path, flying="3.6e-12"))
    assert code == 1
    assert output.err == ("parasitics: the flying capacitor on xs1_x1 is 1 MIMs "
                          "(29.85 x 29.85 um), the point's 2 of 29.85 um\n")


def test_script_refuses_another_gate_capacitor(tmp_path, capsys):
    code, _, output = run(tmp_path, capsys, CASES / "core_extracted.spice",
                          write_point(tmp_path, gate_n="0.25e-12"))
    assert code == 1
    assert output.err == ("parasitics: the gate capacitor on xs1_gn1 is 12.1 x 12.1 um, "
                          "the point's 11.03 um\n")


def test_cell_reader_refuses_a_cell_without_its_end():
    with pytest.raises(ValueError, match="without .ends"):
        parasitics.cell_lines(".subckt pump5v_core PH1 VSS\nC0 PH1 VSS 1f\n", "pump5v_core")


def test_cell_reader_refuses_two_cells_of_one_name():
    text = case("core_wiring.spice")
    with pytest.raises(ValueError, match="two .subckt pump5v_core"):
        parasitics.cell_lines(text + text, "pump5v_core")


# committed data files
#   hand checks at tt (Regulation, Hand checks): 4 C of PH1 to PH2, the phases to fixed nets,
#   4 C to the other branch's nodes and 0.976 of the pump nodes' wiring, in fF

@pytest.mark.parametrize("name, point, parts", [
    ("pump5v_core_20mhz.toml", "four_phase_20mhz_3p6.toml", (176.2, 354.6, 34.5, 91.8)),
    ("pump5v_core_40mhz.toml", "four_phase_40mhz.toml", (97.0, 189.7, 34.5, 68.1)),
])
def test_committed_data_hold_the_hand_checks_parts(name, point, parts):
    path = next(path for path in committed_wiring() if path.name == name)
    wiring = load_wiring(path)
    phases, nodes = wiring.pump_phase, wiring.pump_node
    found = (4 * phases["ph1"]["pump_phase"],
             phases["ph1"]["fixed"] + phases["ph2"]["fixed"],
             4 * (phases["ph1"]["other_branch_nodes"] + phases["ph2"]["other_branch_nodes"]),
             0.976 * sum(kinds["fixed"] for kinds in nodes.values()))
    assert [round(value / FEMTO, 1) for value in found] == list(parts)
    expected = load_point(SPECS / "candidates" / point)
    assert wiring.stage == parasitics.stage_sizes(expected)
    assert wiring.stages == expected.stages


def test_committed_data_start_with_their_command():
    for path in committed_wiring():
        first = path.read_text().splitlines()[0]
        assert first.startswith("# generated from build/")
        assert " by python -m aleps.parasitics build/" in first
        assert first.endswith(f"--out src/aleps/data/{path.name}, do not edit")
