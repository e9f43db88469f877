import re
from dataclasses import replace
from pathlib import Path

import pytest

from aleps.design import load_point
import klayout.db as db

from aleps.layout.core import RING_GAP, RING_WIDTH, core_script, guard_ring
from aleps.layout.stage import VSS_RAIL, plan_stage, stage_script, well_junctions
from aleps.netlist import core_ports

POINT = Path(__file__).parent / "cases" / "layout_point.toml"
CROSS_COUPLED = Path(__file__).parent / "cases" / "cross_coupled_point.toml"
RAILS = ("PH1", "PH2", "PN1", "PN2", "PP1", "PP2")


@pytest.fixture
def point():
    return load_point(POINT)


def _labels(script):
    found = {}
    for line in script.lines:
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; label (\S+) c (\S+)", line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            found[match.group(5)] = (x0, y0, x1, y1, match.group(6))
    return found


def _ports(script):
    """Port number of each label that the script makes a port."""
    numbers = {}
    for line in script.lines:
        match = re.match(r"select area label; port (\S+) make (\d+)", line)
        if match:
            numbers[match.group(1)] = int(match.group(2))
    assert set(numbers) <= set(_labels(script))
    return numbers


def _painted(script, layer):
    boxes = []
    for line in script.lines:
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; paint (\S+)$", line)
        if match and match.group(5) == layer:
            boxes.append(tuple(float(value) for value in match.groups()[:4]))
    return boxes


# stage

def test_io_on_opposite_edges_at_one_height(point):
    script, outline = stage_script(point.stage)
    labels = _labels(script)
    assert labels["IN"][0] == 0
    assert labels["OUT"][2] == pytest.approx(outline.x1)
    assert labels["IN"][1] == labels["OUT"][1] and labels["IN"][3] == labels["OUT"][3]
    assert labels["IN"][4] == labels["OUT"][4] == "metal2"


def test_ports_in_schematic_order(point):
    script, _ = stage_script(point.stage)
    assert _ports(script) == {name: number for number, name in enumerate(
        ("IN", "OUT", "PH1", "PH2", "PN1", "PN2", "PP1", "PP2", "VSS"), 1)}


def test_probe_nets_labelled_on_metal(point):
    labels = _labels(stage_script(point.stage)[0])
    for name in ("X1", "X2", "GN1", "GN2", "GP1", "GP2"):
        assert labels[name][4] == "metal2", name


def test_every_rail_crosses_the_cell(point):
    script, outline = stage_script(point.stage)
    full = [box for box in _painted(script, "metal2")
            if box[0] == 0 and box[2] == pytest.approx(outline.x1)]
    labels = _labels(script)
    for name in RAILS:
        assert (0, labels[name][1], outline.x1, labels[name][3]) in full, name
    assert (0, labels["VSS"][1], outline.x1, labels["VSS"][3]) in _painted(script, "metal1")


def test_one_generator_call_per_device(point):
    script, _ = stage_script(point.stage)
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    names = sorted(line.split()[2] for line in calls)
    assert names == ["CF1", "CF2", "CN1", "CN2", "CP1", "CP2", "MCN1", "MCN2", "MCP1", "MCP2",
                     "MN1", "MN2", "MP1", "MP2"]


def test_flying_capacitors_lie_over_the_devices(point):
    plan = plan_stage(point.stage)
    side = point.stage.mim_side_um
    (left, bottom), (right, _) = plan.flying
    for fet in plan.pocket + plan.well:
        assert left <= fet.x and fet.right <= right + side + 1.86, fet.name
        assert bottom <= fet.y and fet.y + fet.size[1] <= bottom + side + 0.4, fet.name
    assert plan.dnw.y1 < bottom + side


def test_gate_tracks_split_between_their_drops(point):
    plan = plan_stage(point.stage)
    columns = plan.columns
    assert columns["GN1"] < columns["GN2"] < columns["GP2"] < columns["GP1"]
    assert plan.pocket_area.x1 == pytest.approx(columns["GN2"])


def _stage(point, **change):
    return replace(point.stage, **change)


def test_short_fingers_refused(point):
    with pytest.raises(ValueError, match="too short for five tracks"):
        stage_script(_stage(point, nmos_width=8.0, nmos_fingers=2))


def test_shortest_fingers_drawn(point):
    stage_script(_stage(point, nmos_width=9.0, nmos_fingers=2))


def test_wide_clamp_refused(point):
    with pytest.raises(ValueError, match="clamp width 4.05 um"):
        stage_script(_stage(point, clamp_width=4.05))
    stage_script(_stage(point, clamp_width=4.0))


def test_cross_coupled_refused():
    with pytest.raises(ValueError, match="not cross_coupled"):
        stage_script(load_point(CROSS_COUPLED).stage)


def test_selectors_refused(point):
    with pytest.raises(ValueError, match="without selectors"):
        stage_script(_stage(point, selector_width=2.0, selector_length=0.5))


def test_well_junctions_from_the_plan(point):
    plan = plan_stage(point.stage)
    pocket, dnw = plan.pocket_area, plan.dnw
    wells = well_junctions(point.stage)
    width, height = pocket.x1 - pocket.x0, pocket.y1 - pocket.y0
    assert wells["pwell"] == pytest.approx((width * height, 2 * (width + height)), abs=0.01)
    width, height = dnw.x1 - dnw.x0 + 0.8, dnw.y1 - dnw.y0 + 0.8
    assert wells["dnwell"] == pytest.approx((width * height, 2 * (width + height)), abs=0.01)
    assert wells["pwell"][0] < wells["dnwell"][0]


def test_script_stops_magic_on_error(point):
    text = stage_script(point.stage)[0].text()
    assert text.startswith("if {[catch {")
    assert "exit 1" in text


# core

def test_core_tiles_the_stage(point):
    script, outline = core_script(point)
    _, stage_outline = stage_script(point.stage)
    places = [re.match(r"box (\S+)um (\S+)um", line).groups()
              for line, after in zip(script.lines, script.lines[1:])
              if after.startswith("getcell pump5v_stage")]
    assert [float(x) for x, _ in places] == pytest.approx(
        [index * stage_outline.x1 for index in range(point.stages)])
    assert outline.x1 == pytest.approx(point.stages * stage_outline.x1)
    assert not any(line.startswith("foreach stale") for line in script.lines)


def test_core_stage_count_is_a_parameter(point):
    script, outline = core_script(replace(point, stages=5))
    assert sum(line.startswith("getcell ") for line in script.lines) == 5
    labels = _labels(script)
    assert {"V1", "V2", "V3", "V4", "S5_GP2"} <= set(labels)
    assert "V5" not in labels


def test_core_ports_and_probes(point):
    script, outline = core_script(point)
    labels = _labels(script)
    assert _ports(script) == {name: number for number, name in
                              enumerate(core_ports(point.stage), 1)}
    assert labels["VIN"][0] == 0 and labels["VOUT"][2] == pytest.approx(outline.x1)
    for index in range(1, point.stages + 1):
        for net in ("X1", "X2", "GN1", "GN2", "GP1", "GP2"):
            assert labels[f"S{index}_{net}"][4] == "metal2"
    width = outline.x1 / point.stages
    for index in (1, 2):
        box = labels[f"V{index}"]
        assert (box[0] + box[2]) / 2 == pytest.approx(index * width)


def test_core_keeps_the_stage_views(point):
    script, _ = core_script(point)
    script.finish("pump5v_core.gds", only_top=True)
    assert "save pump5v_core" in script.lines
    assert "writeall force" not in script.lines


def _region(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(db.DBox(*box).to_itype(0.001))
    return region.merged()


def test_core_ring_is_closed_around_the_row(point):
    script, outline = core_script(point)
    ring = guard_ring(point)
    tap = _region(_painted(script, "psd"))
    assert tap.count() == 1
    polygon = next(iter(tap.each())).to_dtype(0.001)
    assert polygon.holes() == 1
    assert polygon.bbox() == db.DBox(ring.x0, ring.y0, ring.x1, ring.y1)
    hole = db.DPolygon(list(polygon.each_point_hole(0))).bbox()
    assert hole == db.DBox(outline.x0, outline.y0, outline.x1, outline.y1).enlarged(RING_GAP, RING_GAP)
    assert hole.left - polygon.bbox().left == pytest.approx(RING_WIDTH)


def test_core_ring_is_contacted_on_every_side(point):
    script, _ = core_script(point)
    ring = guard_ring(point)
    tap, cuts, metal = (_region(_painted(script, layer)) for layer in ("psd", "psc", "metal1"))
    assert (cuts - tap).is_empty()
    assert (_region(_painted(script, "mcon")) ^ cuts).is_empty()
    assert (tap - metal).is_empty()
    outer = db.DBox(ring.x0, ring.y0, ring.x1, ring.y1)
    sides = (db.DBox(outer.left, outer.bottom, outer.right, outer.bottom + RING_WIDTH),
             db.DBox(outer.left, outer.top - RING_WIDTH, outer.right, outer.top),
             db.DBox(outer.left, outer.bottom, outer.left + RING_WIDTH, outer.top),
             db.DBox(outer.right - RING_WIDTH, outer.bottom, outer.right, outer.top))
    for side in sides:
        assert not (cuts & _region([(side.left, side.bottom, side.right, side.top)])).is_empty()


def test_core_ring_strapped_to_the_vss_rail(point):
    script, outline = core_script(point)
    ring = guard_ring(point)
    strap = [box for box in _painted(script, "metal1") if box[1] == ring.y0 and box[3] == VSS_RAIL[1]]
    assert strap and strap[0][0] == ring.x0 and strap[0][2] == ring.x1
    assert _labels(script)["VSS"][1:4] == (VSS_RAIL[0], 0.3, VSS_RAIL[1])


def test_core_ring_follows_the_stage_count(point):
    narrow, wide = guard_ring(point), guard_ring(replace(point, stages=point.stages + 2))
    assert wide.x1 - narrow.x1 == pytest.approx(2 * plan_stage(point.stage).width)
    assert (wide.x0, wide.y0, wide.y1) == (narrow.x0, narrow.y0, narrow.y1)
