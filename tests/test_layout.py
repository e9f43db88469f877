import hashlib
import re
from dataclasses import replace
from pathlib import Path

import pytest

from aleps.design import load_point
import klayout.db as db

from aleps.layout.core import RING_GAP, RING_WIDTH, core_script, guard_ring, write_core_script
from aleps.layout.stage import (EDGE, MIM_GAP, MIM_WIDE, VSS_RAIL, plan_stage, stage_script,
                                well_junctions, write_stage_script)
from aleps.netlist import core_ports

POINT = Path(__file__).parent / "cases" / "layout_point.toml"
CANDIDATES = Path(__file__).parents[1] / "specs" / "candidates"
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
    ((left, bottom),), ((right, _),) = plan.flying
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


# flying capacitors of several MIMs

# sha256 of the Tcl that the writer gave for this point before a flying capacitor could be
# split, which a one-MIM point must still give byte for byte
ONE_MIM_STAGE_TCL = "eb99574940c8a5b4b8bff419bcbab868d26e08f2c1e8ab7489a7203295911f3f"
ONE_MIM_CORE_TCL = "f7523dbd86531e28510e5655dac6588cb340167d1cf335a3e937a68044c93b0c"


def _digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_one_mim_script_unchanged(point, tmp_path):
    assert point.stage.flying_mims[0] == 1
    assert _digest(write_stage_script(point.stage, tmp_path)) == ONE_MIM_STAGE_TCL
    assert _digest(write_core_script(point, tmp_path)) == ONE_MIM_CORE_TCL


@pytest.fixture
def split(point):
    return replace(point, stage=_stage(point, flying_cap=3.6e-12))


def _calls(script, prefix):
    found = {}
    for line, after in zip(script.lines, script.lines[1:]):
        match = re.match(r"box (\S+)um (\S+)um ", line)
        if match and after.startswith(f"magic::gencell sky130::{prefix}"):
            found[after.split()[2]] = tuple(float(value) for value in match.groups())
    return found


def test_two_mims_a_flying_capacitor(split):
    script, _ = stage_script(split.stage)
    flying = _calls(script, "sky130_fd_pr__cap_mim_m3_1")
    assert sorted(name for name in flying if name.startswith("CF")) == [
        "CF1_1", "CF1_2", "CF2_1", "CF2_2"]
    assert {name for name in flying if not name.startswith("CF")} == {"CN1", "CN2", "CP1", "CP2"}

    # side by side along the row, outwards from the channel, one MIM_GAP apart
    pitch = 29.85 + MIM_WIDE + MIM_GAP
    assert flying["CF1_2"][0] == pytest.approx(flying["CF1_1"][0] - pitch)
    assert flying["CF2_2"][0] == pytest.approx(flying["CF2_1"][0] + pitch)
    assert len({corner[1] for name, corner in flying.items() if name.startswith("CF")}) == 1
    assert flying["CF2_1"][0] - flying["CF1_1"][0] == pytest.approx(29.85 + MIM_WIDE + 6.6)


def test_split_cell_wider_by_one_mim_pitch_a_branch(point, split):
    one, two = plan_stage(point.stage), plan_stage(split.stage)
    assert two.width - one.width == pytest.approx(2 * (29.85 + MIM_WIDE + MIM_GAP))
    assert two.height == one.height
    # the device row moves with the channel
    shift = two.columns["X1"] - one.columns["X1"]
    assert shift == pytest.approx(29.85 + MIM_WIDE + MIM_GAP)
    assert two.dnw.x0 - one.dnw.x0 == pytest.approx(shift)


def test_split_rails_and_io_cross_the_cell(split):
    script, outline = stage_script(split.stage)
    labels = _labels(script)
    full = [box for box in _painted(script, "metal2")
            if box[0] == 0 and box[2] == pytest.approx(outline.x1)]
    for name in RAILS:
        assert (0, labels[name][1], outline.x1, labels[name][3]) in full, name
    assert (0, labels["VSS"][1], outline.x1, labels["VSS"][3]) in _painted(script, "metal1")
    assert labels["IN"][0] == 0 and labels["OUT"][2] == pytest.approx(outline.x1)
    assert labels["IN"][1] == labels["OUT"][1]


def test_split_plates_wired_in_parallel(split):
    plan = plan_stage(split.stage)
    script, _ = stage_script(split.stage)
    side = split.stage.mim_side_um
    metal3, metal4 = _painted(script, "metal3"), _painted(script, "metal4")
    for branch, corners in enumerate(plan.flying, 1):
        rail = plan.rails[f"PH{branch}"]
        run = [box for box in metal4 if box[1] == plan.low_wire - 0.3 and box[3] == plan.low_wire + 0.3]
        column = plan.columns[f"X{branch}"]
        for x0, y0 in corners:
            # a riser from the bottom plate to the phase rail and a tab from the top plate to the run
            riser = pytest.approx((x0 + 8.0, y0 + side, x0 + side - 8.0, rail.y1))
            assert any(box == riser for box in metal3)
            tab = x0 + side - 0.7 if branch == 1 else x0 + 0.8
            assert any(box[0] <= tab - 0.3 and box[2] >= tab + 0.3 and box[3] > y0 for box in metal4)
            assert any(box[0] <= min(tab, column) - 0.3 and box[2] >= max(tab, column) + 0.3
                       for box in run)


def test_split_gate_row_spreads_to_the_edges(split):
    plan = plan_stage(split.stage)
    assert plan.gate_mims["CN1"][0] == EDGE
    assert plan.gate_mims["CP1"][0] + 13.99 + MIM_WIDE == pytest.approx(plan.width - EDGE)


def test_split_devices_under_the_inner_mims(split):
    plan = plan_stage(split.stage)
    side = split.stage.mim_side_um
    (left, bottom), (right, _) = plan.flying[0][0], plan.flying[1][0]
    for fet in plan.pocket + plan.well:
        assert left <= fet.x and fet.right <= right + side + MIM_WIDE, fet.name


@pytest.mark.parametrize("name, width", [("four_phase_20mhz_3p6", 137.84),
                                         ("four_phase_27mhz_2p7", 121.76)])
def test_candidates_drawn(name, width):
    point = load_point(CANDIDATES / f"{name}.toml")
    assert point.stage.flying_mims[0] == 2
    script, outline = stage_script(point.stage)
    assert outline.x1 == pytest.approx(width)
    _, core = core_script(point)
    assert core.x1 == pytest.approx(point.stages * width)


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
