import re
from dataclasses import replace
from pathlib import Path

import pytest

import aleps.layout.clock as clock_layout
from aleps.cli import main
from aleps.clock import PHASES, PORTS, clock_devices
from aleps.design import load_point
from aleps.layout.clock import (COLUMN, ROW, RUN_GAP, TRUNK_PITCH, clock_script, plan_clock,
                                write_clock_script)
from aleps.layout.stage import plan_stage

POINT = Path(__file__).parents[1] / "specs" / "pump5v_point.toml"


@pytest.fixture(scope="module")
def point():
    return load_point(POINT)


@pytest.fixture(scope="module")
def drawn(point):
    return clock_script(point)


@pytest.fixture(scope="module")
def plan(point):
    return plan_clock(point)


def _labels(script):
    found = []
    for line in script.lines:
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; label (\S+) c (\S+)", line)
        if match:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
            found.append((match.group(5), (x0, y0, x1, y1), match.group(6)))
    return found


def _painted(script, layer):
    boxes = []
    for line in script.lines:
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; paint (\S+)$", line)
        if match and match.group(5) == layer:
            boxes.append(tuple(float(value) for value in match.groups()[:4]))
    return boxes


def test_every_port_labelled_once_in_order(drawn):
    script, _ = drawn
    names = [name for name, _, _ in _labels(script)]
    assert len(names) == len(set(names))
    numbers = {}
    for line in script.lines:
        match = re.match(r"select area label; port (\S+) make (\d+)", line)
        if match:
            numbers[match.group(1)] = int(match.group(2))
    assert numbers == {name: index for index, name in enumerate(PORTS, 1)}
    for name, _, layer in _labels(script):
        assert layer.startswith("metal"), name


def test_outputs_at_the_rail_heights(point, drawn):
    script, outline = drawn
    rails = plan_stage(point.stage).rails
    labels = {name: (box, layer) for name, box, layer in _labels(script)}
    metal2 = _painted(script, "metal2")
    for phase in PHASES:
        box, layer = labels[phase]
        rail = rails[phase]
        assert layer == "metal2"
        assert box[2] == pytest.approx(outline.x1)
        assert (box[1], box[3]) == pytest.approx((rail.y0, rail.y1))
        assert any(x1 == pytest.approx(outline.x1) and (y0, y1) == pytest.approx((rail.y0, rail.y1))
                   for x0, y0, x1, y1 in metal2), phase


def test_cell_spans_the_stage_height(point, drawn):
    _, outline = drawn
    assert outline.y0 == 0
    assert outline.y1 >= plan_stage(point.stage).height


def test_each_device_placed_once(point, drawn):
    script, _ = drawn
    calls = [line.split() for line in script.lines if line.startswith("magic::gencell")]
    assert sorted(call[2] for call in calls) == sorted(fet.name for fet in clock_devices(point))
    models = {fet.name: fet.model for fet in clock_devices(point)}
    for call in calls:
        assert call[1] == f"sky130::{models[call[2]]}"


def test_tracks_of_one_row_keep_apart(plan):
    for band in plan.bands:
        rows = {}
        for net, row in band.rows.items():
            rows.setdefault(row, []).append(band.runs[net])
        for runs in rows.values():
            runs.sort()
            for (_, end), (start, _) in zip(runs, runs[1:]):
                assert start - end >= RUN_GAP - 1e-9


def test_rows_inside_their_band(plan):
    for band in plan.bands:
        for row in band.rows.values():
            assert band.y < band.row_y(row) < band.top


def test_bands_do_not_overlap(plan):
    for lower, upper in zip(plan.bands, plan.bands[1:]):
        assert lower.row_y(lower.count - 1) + ROW <= upper.row_y(0) + 1e-9
        assert lower.top <= upper.y + 1e-9


def test_stub_columns_apart_in_a_band(plan):
    for band in plan.bands:
        xs = sorted(pin.x for pin in band.pins)
        for left, right in zip(xs, xs[1:]):
            assert right - left >= COLUMN - 1e-9


def test_trunks_share_no_column(plan):
    columns = {}
    for net, (x, first, last) in plan.trunks.items():
        for other_first, other_last in columns.get(x, []):
            assert last < other_first or first > other_last, net
        columns.setdefault(x, []).append((first, last))
    xs = sorted(columns)
    for left, right in zip(xs, xs[1:]):
        assert right - left >= TRUNK_PITCH - 1e-9


def test_every_net_routed(point, plan):
    nets = {fet.gate for fet in clock_devices(point)}
    for band in plan.bands:
        assert set(band.rows) == {pin.net for pin in band.pins}
    spread = {}
    for index, band in enumerate(plan.bands):
        for net in band.rows:
            spread.setdefault(net, set()).add(index)
    assert nets <= set(spread)
    assert {net for net, bands in spread.items() if len(bands) > 1} == set(plan.trunks)


def test_outputs_cross_no_other(point, plan):
    rails = plan_stage(point.stage).rails
    for phase, (x, index, rail) in plan.exits.items():
        band = plan.bands[index]
        y = band.row_y(band.rows[phase])
        low, high = min(y - 0.2, rail.y0), max(y + 0.2, rail.y1)
        for other, (other_x, _, other_rail) in plan.exits.items():
            if other != phase and other_x < x:
                assert other_rail.y1 + 0.14 <= low or other_rail.y0 - 0.14 >= high, (phase, other)


def _with_devices(monkeypatch, change):
    def devices(point):
        fets = list(clock_devices(point))
        return change(fets)
    monkeypatch.setattr(clock_layout, "clock_devices", devices)


def test_unknown_model_refused(point, monkeypatch):
    _with_devices(monkeypatch, lambda fets: fets[:-1] + [replace(fets[-1], model="nokit_nfet")])
    with pytest.raises(ValueError, match="no layout for model nokit_nfet"):
        clock_script(point)


def test_nmos_off_the_substrate_refused(point, monkeypatch):
    first = next(index for index, fet in enumerate(clock_devices(point)) if fet.kind == "n")
    _with_devices(monkeypatch, lambda fets: fets[:first] + [replace(fets[first], body="VP")]
                  + fets[first + 1:])
    with pytest.raises(ValueError, match="not the substrate"):
        clock_script(point)


def test_changed_devices_drawn(point, monkeypatch):
    # a wider, longer device and one device fewer still give a routed cell
    def change(fets):
        fets = fets[1:]
        return [replace(fets[0], width=3.3, length=0.8)] + fets[1:]
    _with_devices(monkeypatch, change)
    script, _ = clock_script(point)
    calls = [line for line in script.lines if line.startswith("magic::gencell")]
    assert len(calls) == len(clock_devices(point)) - 1
    assert any("w 3.3 l 0.8" in line for line in calls)


def test_point_without_drive_refused(point):
    with pytest.raises(ValueError, match="no \\[drive\\] table"):
        clock_script(replace(point, drive=None))


def test_script_written(point, tmp_path):
    path = write_clock_script(point, tmp_path)
    text = path.read_text()
    assert path.name == "pump5v_clock.tcl"
    assert "gds write pump5v_clock.gds" in text
    # the stage's and core's cells in the same folder must survive this script
    assert [line.strip() for line in text.splitlines() if "file delete" in line] == [
        "file delete -force pump5v_clock.mag"]


def test_crossing_exits_refused(point):
    rails = plan_stage(point.stage).rails
    spans = {phase: (rails[phase].y0, rails[phase].y1) for phase in PHASES}
    assert clock_layout._order_exits(spans, rails) is not None
    # PN1 leaves from above PN2's rail and PN2 from below PN1's: each crosses the other
    spans["PN1"] = (rails["PN1"].y0, rails["PN2"].y1 + 0.1)
    spans["PN2"] = (rails["PN1"].y1 - 0.1, rails["PN2"].y1)
    assert clock_layout._order_exits(spans, rails) is None
    # one crossing alone only orders the two
    spans["PN2"] = (rails["PN2"].y0, rails["PN2"].y1)
    order = clock_layout._order_exits(spans, rails)
    assert order.index("PN1") < order.index("PN2")


def test_no_routable_width(point, monkeypatch):
    monkeypatch.setattr(clock_layout, "WIDTHS", (4.0,))
    with pytest.raises(ValueError, match="no band width from 4 to 4 um"):
        plan_clock(point)


def test_cli_layout_writes_the_clock_cell(tmp_path, capsys):
    assert main(["layout", "--point", str(POINT), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "pump5v_clock.tcl", "pump5v_core.tcl", "pump5v_stage.tcl"]
    assert "wrote " + str(tmp_path / "pump5v_clock.tcl") in capsys.readouterr().out
