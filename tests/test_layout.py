import re

import pytest

from aleps.design import Stage, load_point
from aleps.layout.stage import DNW_EDGE, stage_script

POINT = "specs/pump5v_point.toml"


def _labels(script):
    found = {}
    for line in script.lines:
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; label (\S+) c (\S+)", line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            found[match.group(5)] = (x0, y0, x1, y1, match.group(6))
    return found


def _painted(script, layer):
    boxes = []
    for line in script.lines:
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; paint (\S+)$", line)
        if match and match.group(5) == layer:
            boxes.append(tuple(float(value) for value in match.groups()[:4]))
    return boxes


def test_io_on_opposite_edges_at_one_height():
    script, outline = stage_script(load_point(POINT).stage)
    labels = _labels(script)
    assert labels["IN"][0] == 0
    assert labels["OUT"][2] == pytest.approx(outline.x1)
    assert labels["IN"][1] == labels["OUT"][1] and labels["IN"][3] == labels["OUT"][3]
    assert labels["IN"][4] == labels["OUT"][4] == "metal2"


def test_ports_and_probe_nets_labelled_on_metal():
    script, _ = stage_script(load_point(POINT).stage)
    labels = _labels(script)
    for name in ("IN", "OUT", "PH1", "PH2", "VSS", "X1", "X2", "NW", "PW"):
        assert labels[name][4].startswith("metal"), name
    ports = [line for line in script.lines if "port " in line]
    assert len(ports) == 5


def test_phase_rails_cross_the_cell_on_metal2_at_the_top():
    script, outline = stage_script(load_point(POINT).stage)
    rails = [box for box in _painted(script, "metal2")
             if box[0] == 0 and box[2] == pytest.approx(outline.x1) and box[1] > outline.y1 / 2]
    assert len(rails) == 2
    def on_a_rail(box):
        return any(box[1] >= rail[1] - 0.1 and box[3] <= rail[3] + 0.1 for rail in rails)

    others = [box for box in _painted(script, "metal2") if box not in rails and not on_a_rail(box)]
    assert min(box[1] for box in rails) > max(box[3] for box in others)


def test_deep_nwell_keeps_half_its_spacing_from_both_edges():
    script, outline = stage_script(load_point(POINT).stage)
    (dnw,) = _painted(script, "dnwell")
    assert dnw[0] >= DNW_EDGE and outline.x1 - dnw[2] >= DNW_EDGE
    assert 2 * DNW_EDGE >= 6.3


def test_one_generator_call_per_device():
    script, _ = stage_script(load_point(POINT).stage)
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    names = sorted(line.split()[2] for line in calls)
    assert names == ["CF1", "CF2", "MB1", "MB2", "MB3", "MB4", "MN1", "MN2", "MP1", "MP2"]


def _stage(**change):
    values = dict(topology="cross_coupled", flying_cap=1.5e-12, nmos_width=20.0, nmos_fingers=4,
                  nmos_length=0.5, pmos_width=40.0, pmos_fingers=8, pmos_length=0.5,
                  selector_width=2.0, selector_length=0.5)
    values.update(change)
    return Stage(**values)


def test_short_fingers_refused():
    with pytest.raises(ValueError, match="too short for four tracks"):
        stage_script(_stage(nmos_width=12.0, nmos_fingers=4))


def test_short_selector_refused():
    with pytest.raises(ValueError, match="too short for two tracks"):
        stage_script(_stage(selector_width=1.4))


def test_script_stops_magic_on_error():
    script, _ = stage_script(load_point(POINT).stage)
    text = script.text()
    assert text.startswith("if {[catch {")
    assert "exit 1" in text
