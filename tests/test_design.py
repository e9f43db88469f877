import re
from pathlib import Path

import pytest

from aleps.cli import main
from aleps.clock import clock_netlist
from aleps.design import DesignError, Stage, load_point, mim_side_um, mim_split
from aleps.netlist import (FOUR_PHASE_PORTS, MIM, NFET, NFET_LV, NFET_LVT, PFET, PFET_LV,
                           PFET_LVT, STAGE_PORTS, core_netlist, core_ports, core_subckt,
                           header_netlist, header_subckt, stage_netlist, stage_ports,
                           stage_subckt, well_nets)

SPECS = Path(__file__).parents[1] / "specs"
POINT = SPECS / "pump5v_point.toml"
CASE = Path(__file__).parent / "cases" / "stage_point.toml"
FOUR_PHASE = Path(__file__).parent / "cases" / "four_phase_point.toml"
CROSS_COUPLED = Path(__file__).parent / "cases" / "cross_coupled_point.toml"
DRAWN = Path(__file__).parent / "cases" / "layout_point.toml"


def write_point(tmp_path, old, new, case=CASE):
    text = case.read_text()
    assert old in text
    path = tmp_path / "point.toml"
    path.write_text(text.replace(old, new))
    return path


# design point

def test_load_pump5v_point():
    point = load_point(POINT)
    assert point.stages == 3
    assert point.frequency == 20e6
    assert point.stage.topology == "four_phase"
    assert point.stage.mim_cap == pytest.approx(point.stage.flying_cap, rel=0.01)
    assert point.stage.flying_mims == (2, 29.85)


def test_pump5v_point_is_the_regulation_choice():
    # the design point carries the regulation study's choice, which names it by its sizes
    point = load_point(POINT)
    choice = load_point(SPECS / "candidates" / "regulation_choice.toml")
    assert point == choice


def test_missing_key(tmp_path):
    path = write_point(tmp_path, "nmos_length = 0.5\n", "")
    with pytest.raises(DesignError, match="missing nmos_length"):
        load_point(path)


def test_garbled_toml(tmp_path):
    path = tmp_path / "point.toml"
    path.write_text("[pump\nstages = 3\n")
    with pytest.raises(DesignError, match="not readable as TOML"):
        load_point(path)


def test_binary_file(tmp_path):
    path = tmp_path / "point.toml"
    path.write_bytes(b"[pump]\nstages = 3\n\xff\xfe\x00\n")
    with pytest.raises(DesignError, match="not readable as TOML"):
        load_point(path)


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="no such design point"):
        load_point(tmp_path / "absent.toml")


def test_string_width(tmp_path):
    path = write_point(tmp_path, "nmos_width = 20.0", 'nmos_width = "20u"')
    with pytest.raises(DesignError, match="nmos_width must be a number, got '20u'"):
        load_point(path)


def test_zero_width(tmp_path):
    path = write_point(tmp_path, "pmos_width = 40.0", "pmos_width = 0.0")
    with pytest.raises(DesignError, match="pmos_width must be positive"):
        load_point(path)


def test_fractional_fingers(tmp_path):
    # TOML reads 4.0 as a float, which the netlist writer cannot count fingers with.
    path = write_point(tmp_path, "nmos_fingers = 4", "nmos_fingers = 4.0")
    with pytest.raises(DesignError, match="nmos_fingers must be a whole number"):
        load_point(path)


def test_flying_cap_over_one_mim(tmp_path):
    # 2 pF needs a 31.5 um square, past the 30 um of one device, so it is two MIMs of 1 pF
    path = write_point(tmp_path, "flying_cap = 1.5e-12", "flying_cap = 2e-12")
    assert load_point(path).stage.flying_mims == (2, 22.21)


def test_flying_cap_under_one_mim(tmp_path):
    path = write_point(tmp_path, "flying_cap = 1.5e-12", "flying_cap = 7e-15")
    with pytest.raises(DesignError, match="needs a 1.72 um MIM, outside the 2.0..30.0 um range"):
        load_point(path)


def test_flying_cap_garbled(tmp_path):
    path = write_point(tmp_path, "flying_cap = 1.5e-12", 'flying_cap = "3.6p"')
    with pytest.raises(DesignError, match="flying_cap must be a number"):
        load_point(path)


# stage netlist

@pytest.fixture
def stage():
    return load_point(CROSS_COUPLED).stage


def instances(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def test_stage_ports(stage):
    header = stage_subckt(stage).splitlines()[0].split()
    assert header[:2] == [".subckt", "pump5v_stage"]
    assert header[2:] == ["IN", "OUT", "PH1", "PH2", "VSS"]
    assert tuple(header[2:]) == STAGE_PORTS


def test_one_instance_per_finger(stage):
    text = stage_subckt(stage)
    for name, fingers in (("XMN1_", stage.nmos_fingers), ("XMN2_", stage.nmos_fingers),
                          ("XMP1_", stage.pmos_fingers), ("XMP2_", stage.pmos_fingers)):
        assert len(instances(text, name)) == fingers


def test_mim_plates(stage):
    caps = instances(stage_subckt(stage), "XCF")
    assert [cap[1:4] for cap in caps] == [["X1", "PH1", MIM], ["X2", "PH2", MIM]]


def test_nmos_total_width(stage):
    for name in ("XMN1_", "XMN2_"):
        branch = instances(stage_subckt(stage), name)
        assert all(line[5] == NFET for line in branch)
        widths = [float(re.fullmatch(r"w=(.*)", line[6]).group(1)) for line in branch]
        assert sum(widths) == pytest.approx(stage.nmos_width)


# stage topologies

SWITCH_FIELDS = ("topology", "flying_cap", "nmos_width", "nmos_fingers", "nmos_length",
                 "pmos_width", "pmos_fingers", "pmos_length")
CROSS_COUPLED_FIELDS = SWITCH_FIELDS + ("selector_width", "selector_length")
FOUR_PHASE_FIELDS = SWITCH_FIELDS + ("gate_cap_n", "gate_cap_p", "clamp_width", "clamp_length")
HEADER_FIELDS = ("switch_nmos_width", "switch_pmos_width", "pulldown_width", "inverter_width",
                 "length")
DRIVE_FIELDS = ("soft_start", "edge_delay", "nonoverlap", "pump_driver_nmos", "pump_driver_pmos",
                "gate_driver_nmos", "gate_driver_pmos")


def drop_key(tmp_path, name, case):
    line = re.search(rf"(?m)^{name} = .*\n", case.read_text()).group(0)
    return write_point(tmp_path, line, "", case)


def test_load_four_phase_point():
    point = load_point(FOUR_PHASE)
    assert point.stage.topology == "four_phase"
    assert not point.stage.has_selectors
    assert (point.stage.gate_cap_n, point.stage.gate_cap_p) == (0.25e-12, 0.5e-12)
    assert (point.stage.clamp_width, point.stage.clamp_length) == (1.5, 0.6)
    assert point.header.inverter_width == 3.0 and point.header.length == 0.15
    assert point.drive.nonoverlap == 2e-9 and point.drive.gate_driver_pmos == 1.6


def test_header_and_drive_are_optional():
    point = load_point(CASE)
    assert point.stage.topology == "cross_coupled"
    assert point.header is None and point.drive is None


@pytest.mark.parametrize("case, name", [
    pytest.param(case, name, id=f"{case.stem}-{name}")
    for case, names in ((CASE, CROSS_COUPLED_FIELDS), (FOUR_PHASE, FOUR_PHASE_FIELDS))
    for name in names
])
def test_stage_missing_field(tmp_path, case, name):
    path = drop_key(tmp_path, name, case)
    with pytest.raises(DesignError, match=rf"(missing|needs) {name}$"):
        load_point(path)


@pytest.mark.parametrize("name, value", [
    ("gate_cap_n", "0.25e-12"),
    ("gate_cap_p", "0.5e-12"),
    ("clamp_width", "1.5"),
    ("clamp_length", "0.6"),
])
def test_four_phase_field_on_cross_coupled(tmp_path, name, value):
    path = write_point(tmp_path, "selector_length = 0.5\n",
                       f"selector_length = 0.5\n{name} = {value}\n")
    with pytest.raises(DesignError, match=f"a cross_coupled stage has no {name}"):
        load_point(path)


@pytest.mark.parametrize("given", ["selector_width = 2.0", "selector_length = 0.5"])
def test_four_phase_single_selector_field(tmp_path, given):
    path = write_point(tmp_path, "clamp_length = 0.6\n", f"clamp_length = 0.6\n{given}\n",
                       FOUR_PHASE)
    with pytest.raises(DesignError, match="need both selector_width and selector_length"):
        load_point(path)


@pytest.mark.parametrize("value", ['"nokit_phase"', '"Four_Phase"', '""', "4"])
def test_unknown_topology(tmp_path, value):
    path = write_point(tmp_path, 'topology = "cross_coupled"', f"topology = {value}")
    with pytest.raises(DesignError, match="is not one of cross_coupled, four_phase"):
        load_point(path)


def test_topology_array(tmp_path):
    path = write_point(tmp_path, 'topology = "cross_coupled"', 'topology = ["cross_coupled"]')
    with pytest.raises(DesignError, match="topology"):
        load_point(path)


@pytest.mark.parametrize("anchor, key, table", [
    ("clamp_length = 0.6\n", "gate_cap", "stage"),
    ("length = 0.15\n", "enable_width", "header"),
    ("gate_driver_pmos = 1.6\n", "dead_time", "drive"),
])
def test_unknown_key(tmp_path, anchor, key, table):
    path = write_point(tmp_path, anchor, f"{anchor}{key} = 1.0\n", FOUR_PHASE)
    with pytest.raises(DesignError, match=rf"unknown key {key} in \[{table}\]"):
        load_point(path)


def test_unknown_key_in_pump(tmp_path):
    path = write_point(tmp_path, "frequency = 30e6\n", "frequency = 30e6\nphases = 2\n")
    with pytest.raises(DesignError, match="phases"):
        load_point(path)


def test_misspelt_table(tmp_path):
    path = write_point(tmp_path, "[header]", "[headr]", FOUR_PHASE)
    with pytest.raises(DesignError, match="headr"):
        load_point(path)


# header and drive

@pytest.mark.parametrize("name", HEADER_FIELDS + DRIVE_FIELDS)
def test_header_drive_missing_value(tmp_path, name):
    path = drop_key(tmp_path, name, FOUR_PHASE)
    with pytest.raises(DesignError, match=rf"missing {name}$"):
        load_point(path)


@pytest.mark.parametrize("old, new, message", [
    ("length = 0.15", 'length = "0.15u"', "header length must be a number, got '0.15u'"),
    ("inverter_width = 3.0", "inverter_width = true", "header inverter_width must be a number"),
    ("pulldown_width = 1.5", "pulldown_width = 0.0", "header pulldown_width must be positive"),
    ("soft_start = 10e-6", "soft_start = -10e-6", "drive soft_start must be positive"),
    ("nonoverlap = 2e-9", "nonoverlap = nan", "drive nonoverlap must be positive"),
    ("gate_driver_nmos = 0.8", "gate_driver_nmos = [0.8]",
     "drive gate_driver_nmos must be a number"),
])
def test_header_drive_garbled_value(tmp_path, old, new, message):
    path = write_point(tmp_path, old, new, FOUR_PHASE)
    with pytest.raises(DesignError, match=re.escape(message)):
        load_point(path)


def test_header_infinite_length(tmp_path):
    path = write_point(tmp_path, "length = 0.15", "length = inf", FOUR_PHASE)
    with pytest.raises(DesignError, match="header length"):
        load_point(path)


@pytest.mark.parametrize("name", ["header", "drive"])
def test_header_drive_not_a_table(tmp_path, name):
    path = tmp_path / "point.toml"
    path.write_text(f"{name} = 1\n" + CASE.read_text())
    with pytest.raises(DesignError, match=name):
        load_point(path)


# MIM range

def square_mim(side):
    # cap_mim_m3_1: 2 fF/um2 on the drawn side plus 0.15 um
    return 2e-15 * (side + 0.15) ** 2


def four_phase_stage(**change):
    values = dict(topology="four_phase", flying_cap=1.6e-12, nmos_width=12.0, nmos_fingers=3,
                  nmos_length=0.5, pmos_width=30.0, pmos_fingers=5, pmos_length=0.5,
                  gate_cap_n=0.25e-12, gate_cap_p=0.5e-12, clamp_width=1.5, clamp_length=0.6)
    values.update(change)
    return Stage(**values)


@pytest.mark.parametrize("side", [2.0, 30.0])
def test_mim_side_inside_range(side):
    assert mim_side_um(square_mim(side)) == side


@pytest.mark.parametrize("side", [1.99, 30.01])
def test_mim_side_outside_range(side):
    with pytest.raises(DesignError, match=f"needs a {side:.2f} um MIM, outside"):
        mim_side_um(square_mim(side))


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("side", [2.0, 30.0])
def test_gate_cap_inside_mim_range(kind, side):
    stage = four_phase_stage(**{f"gate_cap_{kind}": square_mim(side)})
    assert stage.gate_mim_side_um(kind) == side


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("side", [1.99, 30.01])
def test_gate_cap_outside_mim_range(kind, side):
    with pytest.raises(DesignError, match=f"needs a {side:.2f} um MIM, outside"):
        four_phase_stage(**{f"gate_cap_{kind}": square_mim(side)})


# flying capacitors of several MIMs

@pytest.mark.parametrize("cap, count, side", [
    (1.8e-12, 1, 29.85),
    (square_mim(30.0), 1, 30.0),        # 1.818 pF, the reach of one MIM
    (1.82e-12, 2, 21.18),               # a 30.02 um square, so already two
    (square_mim(30.01), 2, 21.18),
    (3.6e-12, 2, 29.85),
    (2.7e-12, 2, 25.83),
    (5.4e-12, 3, 29.85),
    (8 * square_mim(30.0), 8, 30.0),
])
def test_flying_split(cap, count, side):
    stage = four_phase_stage(flying_cap=cap)
    assert stage.flying_mims == (count, side)
    assert stage.mim_side_um == side
    assert stage.mim_cap == pytest.approx(count * square_mim(side))
    assert stage.mim_cap == pytest.approx(cap, rel=0.002)


def test_flying_split_is_the_fewest():
    for cap in (1.0e-12, 1.9e-12, 3.7e-12, 5.5e-12, 9e-12):
        count, side = mim_split(cap)
        assert side <= 30.0
        assert count == 1 or mim_split(cap / (count - 1))[0] > 1


def test_flying_split_too_many():
    with pytest.raises(DesignError, match="needs 9 MIMs of up to 30.0 um, more than the 8"):
        four_phase_stage(flying_cap=8 * square_mim(30.01))


def test_flying_split_wrong_unit():
    # 3.6 F for 3.6 pF fails at once instead of asking for about 2e12 devices
    with pytest.raises(DesignError, match="more than the 8 a flying capacitor may have"):
        four_phase_stage(flying_cap=3.6)


def test_flying_cap_under_minimum():
    with pytest.raises(DesignError, match="needs a 1.99 um MIM, outside"):
        four_phase_stage(flying_cap=square_mim(1.99))


def test_flying_cap_at_minimum():
    assert four_phase_stage(flying_cap=square_mim(2.0)).flying_mims == (1, 2.0)


def test_split_flying_instances():
    stage = four_phase_stage(flying_cap=3.6e-12)
    lines = stage_subckt(stage).splitlines()
    flying = [line for line in lines if line.startswith("XCF")]
    assert flying == [f"XCF1_1 X1 PH1 {MIM} w=29.85 l=29.85",
                      f"XCF1_2 X1 PH1 {MIM} w=29.85 l=29.85",
                      f"XCF2_1 X2 PH2 {MIM} w=29.85 l=29.85",
                      f"XCF2_2 X2 PH2 {MIM} w=29.85 l=29.85"]
    assert not any(" m=" in line for line in lines)


def test_split_flying_instances_cross_coupled(tmp_path):
    path = write_point(tmp_path, "flying_cap = 1.5e-12", "flying_cap = 5.4e-12")
    text = stage_subckt(load_point(path).stage)
    names = [line[0] for line in instances(text, "XCF")]
    assert names == ["XCF1_1", "XCF1_2", "XCF1_3", "XCF2_1", "XCF2_2", "XCF2_3"]
    assert " m=" not in text


def test_one_flying_instance_at_the_40mhz_point():
    # one MIM keeps the names the 40 MHz core was signed off with
    lines = stage_subckt(load_point(SPECS / "candidates" / "four_phase_40mhz.toml").stage)
    assert [line for line in lines.splitlines() if line.startswith("XCF")] == [
        f"XCF1 X1 PH1 {MIM} w=29.85 l=29.85", f"XCF2 X2 PH2 {MIM} w=29.85 l=29.85"]


def test_two_flying_instances_at_the_design_point():
    lines = stage_subckt(load_point(POINT).stage).splitlines()
    assert [line for line in lines if line.startswith("XCF")] == [
        f"XCF1_1 X1 PH1 {MIM} w=29.85 l=29.85", f"XCF1_2 X1 PH1 {MIM} w=29.85 l=29.85",
        f"XCF2_1 X2 PH2 {MIM} w=29.85 l=29.85", f"XCF2_2 X2 PH2 {MIM} w=29.85 l=29.85"]


# four-phase netlist

@pytest.fixture
def four_phase():
    return load_point(FOUR_PHASE).stage


@pytest.fixture
def four_phase_selected(tmp_path):
    path = write_point(tmp_path, "clamp_length = 0.6\n",
                       "clamp_length = 0.6\nselector_width = 2.0\nselector_length = 0.5\n",
                       FOUR_PHASE)
    return load_point(path).stage


def test_four_phase_ports(four_phase):
    assert stage_subckt(four_phase).splitlines()[0] == (
        ".subckt pump5v_stage IN OUT PH1 PH2 PN1 PN2 PP1 PP2 VSS")
    assert stage_ports(four_phase) == FOUR_PHASE_PORTS
    assert stage_ports(load_point(CASE).stage) == STAGE_PORTS


def test_four_phase_instance_list(four_phase):
    lines = stage_subckt(four_phase).splitlines()
    fingers = [f"XMN{branch}_{index}" for branch in (1, 2) for index in range(1, 4)]
    fingers += [f"XMP{branch}_{index}" for branch in (1, 2) for index in range(1, 6)]
    others = ["XMCN1_1", "XMCN2_1", "XMCP1_1", "XMCP2_1",
              "XCF1", "XCF2", "XCN1", "XCN2", "XCP1", "XCP2"]
    assert [line.split()[0] for line in lines if line.startswith("X")] == fingers + others
    assert lines[-1] == ".ends pump5v_stage"


def test_four_phase_lines(four_phase):
    lines = stage_subckt(four_phase).splitlines()

    # 1.6, 0.25 and 0.5 pF make 28.13, 11.03 and 15.66 um squares
    expected = [
        f"XMN1_1 X1 GN1 IN IN {NFET} w=4 l=0.5",
        f"XMN2_3 X2 GN2 IN IN {NFET} w=4 l=0.5",
        f"XMP1_5 X1 GP1 OUT OUT {PFET} w=6 l=0.5",
        f"XMP2_1 X2 GP2 OUT OUT {PFET} w=6 l=0.5",
        f"XMCN1_1 GN1 GN2 IN IN {NFET} w=1.5 l=0.6",
        f"XMCN2_1 GN2 GN1 IN IN {NFET} w=1.5 l=0.6",
        f"XMCP1_1 GP1 GP2 OUT OUT {PFET} w=1.5 l=0.6",
        f"XMCP2_1 GP2 GP1 OUT OUT {PFET} w=1.5 l=0.6",
        f"XCF1 X1 PH1 {MIM} w=28.13 l=28.13",
        f"XCF2 X2 PH2 {MIM} w=28.13 l=28.13",
        f"XCN1 GN1 PN1 {MIM} w=11.03 l=11.03",
        f"XCN2 GN2 PN2 {MIM} w=11.03 l=11.03",
        f"XCP1 GP1 PP1 {MIM} w=15.66 l=15.66",
        f"XCP2 GP2 PP2 {MIM} w=15.66 l=15.66",
    ]
    for line in expected:
        assert line in lines


def bodies(text):
    return {(line[5], line[4]) for line in instances(text, "XM")}


def test_four_phase_bodies_on_terminals(four_phase):
    text = stage_subckt(four_phase)
    assert bodies(text) == {(NFET, "IN"), (PFET, "OUT")}
    assert well_nets(four_phase) == ("IN", "OUT")
    assert not instances(text, "XMB")


def test_four_phase_bodies_on_wells_with_selectors(four_phase, four_phase_selected):
    text = stage_subckt(four_phase_selected)
    assert bodies(text) == {(NFET, "PW"), (PFET, "NW")}
    assert well_nets(four_phase_selected) == ("PW", "NW")
    assert [" ".join(line) for line in instances(text, "XMB")] == [
        f"XMB1_1 PW X2 X1 PW {NFET} w=2 l=0.5",
        f"XMB2_1 PW X1 X2 PW {NFET} w=2 l=0.5",
        f"XMB3_1 NW X2 X1 NW {PFET} w=2 l=0.5",
        f"XMB4_1 NW X1 X2 NW {PFET} w=2 l=0.5",
    ]
    assert text.splitlines()[0] == stage_subckt(four_phase).splitlines()[0]


def test_cross_coupled_wells():
    assert well_nets(load_point(CASE).stage) == ("PW", "NW")


@pytest.mark.parametrize("prefix, fingers, model, total", [
    ("XMN1_", 3, NFET, 12.0),
    ("XMN2_", 3, NFET, 12.0),
    ("XMP1_", 5, PFET, 30.0),
    ("XMP2_", 5, PFET, 30.0),
    ("XMCN1_", 1, NFET, 1.5),
    ("XMCP2_", 1, PFET, 1.5),
])
def test_four_phase_fingers_and_total_width(four_phase, prefix, fingers, model, total):
    branch = instances(stage_subckt(four_phase), prefix)
    assert len(branch) == fingers
    assert all(line[5] == model for line in branch)
    widths = [float(re.fullmatch(r"w=(.*)", line[6]).group(1)) for line in branch]
    assert sum(widths) == pytest.approx(total)


# header netlist

def test_header_devices_and_nets():
    header = load_point(FOUR_PHASE).header
    text = header_subckt(header)
    lines = text.splitlines()
    assert lines[0] == ".subckt pump5v_header VP VIN EN VDD VSS"
    assert lines[-1] == ".ends pump5v_header"
    assert {line[0]: line[1:6] for line in instances(text, "X")} == {
        "XMI1_1": ["ENB", "EN", "VDD", "VDD", PFET_LV],
        "XMI2_1": ["ENB", "EN", "VSS", "VSS", NFET_LV],
        "XMT1_1": ["VIN", "EN", "VP", "VSS", NFET_LVT],
        "XMT2_1": ["VIN", "ENB", "VP", "VDD", PFET_LVT],
        "XMD1_1": ["VIN", "ENB", "VSS", "VSS", NFET_LV],
    }
    assert header_netlist(header) == "* pump5v_header, written by aleps netlist\n" + text


def test_header_sizes():
    text = header_subckt(load_point(FOUR_PHASE).header)
    sizes = {line[0]: line[6:] for line in instances(text, "X")}
    assert sizes["XMI1_1"] == ["w=3", "l=0.15"]
    assert sizes["XMT1_1"] == ["w=8", "l=0.15"]
    assert sizes["XMT2_1"] == ["w=16", "l=0.15"]
    assert sizes["XMD1_1"] == ["w=1.5", "l=0.15"]
    assert sizes["XMI2_1"][1] == "l=0.15"


# command line

def test_cli_netlist_writes_header(tmp_path, capsys):
    assert main(["netlist", "--point", str(FOUR_PHASE), "--out", str(tmp_path)]) == 0
    point = load_point(FOUR_PHASE)
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "pump5v_clock.spice", "pump5v_core.spice", "pump5v_header.spice", "pump5v_stage.spice"]
    assert (tmp_path / "pump5v_stage.spice").read_text() == stage_netlist(point.stage)
    assert (tmp_path / "pump5v_header.spice").read_text() == header_netlist(point.header)
    assert (tmp_path / "pump5v_core.spice").read_text() == core_netlist(point)
    assert (tmp_path / "pump5v_clock.spice").read_text() == clock_netlist(point)
    assert capsys.readouterr().out.count("wrote ") == 4


def test_cli_netlist_without_header(tmp_path):
    assert main(["netlist", "--point", str(CASE), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pump5v_core.spice",
                                                                "pump5v_stage.spice"]
    assert (tmp_path / "pump5v_stage.spice").read_text() == stage_netlist(load_point(CASE).stage)


def test_cli_layout_writes_stage_core_and_clock(tmp_path, capsys):
    assert main(["layout", "--point", str(DRAWN), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pump5v_clock.tcl",
                                                                "pump5v_core.tcl",
                                                                "pump5v_stage.tcl"]
    assert capsys.readouterr().out.count("wrote ") == 3


def test_cli_layout_refuses_short_fingers(tmp_path, capsys):
    out = tmp_path / "layout"
    assert main(["layout", "--point", str(FOUR_PHASE), "--out", str(out)]) == 1
    assert capsys.readouterr().err == (f"aleps: {FOUR_PHASE}: switch fingers of 4.0 um are too "
                                       "short for five tracks\n")


def test_cli_layout_refuses_cross_coupled(tmp_path, capsys):
    out = tmp_path / "layout"
    assert main(["layout", "--point", str(CASE), "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert captured.err == (f"aleps: {CASE}: the layout writer draws the four_phase stage "
                            "without selectors, not cross_coupled\n")
    assert captured.out == ""
    assert not out.exists()


# core netlist

def test_core_repeats_the_stage_in_series():
    point = load_point(FOUR_PHASE)
    lines = core_subckt(point).splitlines()
    assert lines[0] == ".subckt pump5v_core VIN VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS"
    assert lines[-1] == ".ends pump5v_core"
    phases = "PH1 PH2 PN1 PN2 PP1 PP2 VSS"
    assert lines[1:-1] == [f"XS1 VIN V1 {phases} pump5v_stage",
                           f"XS2 V1 V2 {phases} pump5v_stage",
                           f"XS3 V2 VOUT {phases} pump5v_stage"]
    assert core_netlist(point).startswith("* pump5v_core, written by aleps netlist\n.subckt")
    assert " m=" not in core_netlist(point)


def test_core_ports_follow_the_stage():
    assert core_ports(load_point(FOUR_PHASE).stage) == ("VIN", "VOUT") + FOUR_PHASE_PORTS[2:]
    assert core_ports(load_point(CASE).stage) == ("VIN", "VOUT") + STAGE_PORTS[2:]


@pytest.mark.parametrize("stages", [1, 2, 5])
def test_core_stage_count(tmp_path, stages):
    point = load_point(write_point(tmp_path, "stages = 3", f"stages = {stages}", FOUR_PHASE))
    lines = core_subckt(point).splitlines()[1:-1]
    assert len(lines) == stages
    assert lines[0].split()[1] == "VIN" and lines[-1].split()[2] == "VOUT"
    for first, second in zip(lines, lines[1:]):
        assert first.split()[2] == second.split()[1]


# points in specs

@pytest.mark.parametrize("path", sorted((SPECS / "candidates").glob("*.toml")) + [POINT],
                         ids=lambda path: path.name)
def test_spec_points_load(path):
    load_point(path)
