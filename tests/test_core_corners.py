from pathlib import Path

import pytest

from bench_modules import load

corners = load("core_corners.py")

FIXTURES = Path(__file__).resolve().parent / "fixtures"
SS_LOW_COLD = {"name": "ss_low_cold", "process": "ss", "vdd": 1.62, "temp": -40, "res": "high",
               "cap": "low", "params": {"vref": 1.188}}


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# headers

def test_header_as_signoff_writes_it():
    # the fixture is signoff's own header of the locked ss_low_cold corner
    signoff = (FIXTURES / "signoff_header_ss_low_cold.spice").read_text()
    signoff = signoff.replace("/opt/pdk/sky130A/libs.tech/combined", corners.COMBINED)
    expected = "".join(line.rstrip() + "\n" for line in signoff.splitlines())
    assert corners.header_text(SS_LOW_COLD) == expected


def test_header_nominal_passives():
    text = corners.header_text({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})
    assert "parameters_res_nom.spice" in text and "parameters_cap_nom.spice" in text
    assert "rescap/res_typical__cap_typical.spice" in text
    assert ".temp 27\n.param vdd=1.8\n" in text


def test_header_crossing_passives():
    crossing = {corner["name"]: corner for corner in corners.CROSSINGS}["ff_high_cold_lowcap"]
    text = corners.header_text(crossing)
    assert "parameters_fet_ff.spice" in text
    assert "rescap/res_high__cap_low__lin.spice" in text
    assert ".temp -40\n.param vdd=1.98\n.param vref=1.212\n" in text


# corners

def test_locked_corners_of_the_specification():
    names = [corner["name"] for corner in corners.locked_corners()]
    assert names == ["tt", "ss_low_cold", "ss_low_hot", "ff_high_cold"]


def test_crossings_are_not_locked_corners():
    locked = {corner["name"] for corner in corners.locked_corners()}
    assert not locked & {corner["name"] for corner in corners.CROSSINGS}


@pytest.mark.parametrize("change, message", [
    ({"res": None}, "passives"),
    ({"cap": "nominal"}, "passives"),
    ({"process": "nokit"}, "unknown process"),
    ({"vdd": None}, "has no vdd"),
])
def test_bad_corner(change, message):
    corner = {**SS_LOW_COLD, **change}
    corner = {key: value for key, value in corner.items() if value is not None}
    with pytest.raises(ValueError, match=message):
        corners.check_corner(corner)


def test_garbled_limits(tmp_path):
    with pytest.raises(ValueError, match="no corners"):
        corners.locked_corners(limits(tmp_path, "[[corner]\nname = 'tt'\n"))


def test_limits_without_corners(tmp_path):
    with pytest.raises(ValueError, match="no corners"):
        corners.locked_corners(limits(tmp_path, 'kind = "analog"\n'))


def test_selected_keeps_the_order_given():
    assert [c["name"] for c in corners.selected("ff_high_hot,tt")] == ["ff_high_hot", "tt"]
    assert [c["name"] for c in corners.selected("tt,ff_high_hot")] == ["tt", "ff_high_hot"]


def test_selected_unknown_corner():
    with pytest.raises(ValueError, match="no corner 'ff_hot'"):
        corners.selected("tt,ff_hot")


# report and command

def test_report_lines():
    crossing = corners.CROSSINGS[0]
    text = corners.report([SS_LOW_COLD, crossing], "core.spice",
                          [(["iin_ua = 141.4747"], "corner ss_low_cold\n"),
                           (["iin_ua = 168.5349"], "corner ff_high_hot\n")])
    assert text.splitlines() == [
        "netlist = core.spice",
        "corner = ss_low_cold (ss, 1.62 V, -40 C, res high, cap low)",
        "  iin_ua = 141.4747",
        "  | corner ss_low_cold",
        "corner = ff_high_hot (ff, 1.98 V, 125 C, res low, cap high)",
        "  iin_ua = 168.5349",
        "  | corner ff_high_hot"]


def test_missing_netlist_fails(tmp_path, capsys):
    status = corners.main(["--corners", "tt", "--netlist", str(tmp_path / "none.spice"),
                           "--build", str(tmp_path)])
    assert status == 1
    assert "does not exist" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    status = corners.main(["--corners", "nokit_hot", "--build", str(tmp_path)])
    assert status == 1
    assert "no corner 'nokit_hot'" in capsys.readouterr().err


def test_joined_netlists(tmp_path):
    first, second = tmp_path / "stage.spice", tmp_path / "core.spice"
    first.write_text(".subckt a\n.ends\n")
    second.write_text(".subckt b\n.ends\n")
    assert corners.joined([str(first)], tmp_path / "build") == str(first)
    path = corners.joined([str(first), str(second)], tmp_path / "build")
    assert Path(path).read_text() == ".subckt a\n.ends\n.subckt b\n.ends\n"


def test_joined_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError, match="none.spice does not exist"):
        corners.joined([str(tmp_path / "none.spice")], tmp_path)
