import re
from pathlib import Path

import pytest

from aleps.design import DesignError, load_point
from aleps.netlist import MIM, NFET, STAGE_PORTS, stage_subckt

POINT = Path(__file__).parents[1] / "specs" / "pump5v_point.toml"
CASE = Path(__file__).parent / "cases" / "stage_point.toml"


def write_point(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "point.toml"
    path.write_text(text.replace(old, new))
    return path


# design point

def test_load_pump5v_point():
    point = load_point(POINT)
    assert point.stages == 3
    assert point.frequency == 30e6
    assert point.stage.mim_cap == pytest.approx(point.stage.flying_cap, rel=0.01)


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
    # 2 pF needs a 31.5 um square, past the 30 um of one device.
    path = write_point(tmp_path, "flying_cap = 1.5e-12", "flying_cap = 2e-12")
    with pytest.raises(DesignError, match="outside the 2.0..30.0 um range"):
        load_point(path)


# stage netlist

@pytest.fixture
def stage():
    return load_point(POINT).stage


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
