import re
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

import aleps.layout.clock as clock_layout
from aleps.cli import main
from aleps.clock import PHASES, PORTS, Fet, clock_instances
from aleps.design import load_point
from aleps.layout.clock import (LayoutError, abutment_problems, clock_leaves, clock_script,
                                open_pins, plan_clock, write_clock_script)
from aleps.layout.leaves import GRID, HIGH, LOGIC, LeafError, cmos_leaf
from aleps.layout.stage import plan_stage

ROOT = Path(__file__).parents[1]
POINT = ROOT / "specs" / "pump5v_point.toml"
ALLOWED = {"nwell", "ndiff", "pdiff", "mvndiff", "mvpdiff", "ndiffc", "pdiffc", "mvndiffc",
           "mvpdiffc", "nmos", "pmos", "nmoslvt", "pmoslvt", "mvnmos", "mvpmos", "psd", "nsd",
           "mvpsd", "mvnsd", "psc", "nsc", "mvpsc", "mvnsc", "poly", "polycont", "xpolycontact",
           "xpolyres", "li", "mcon", "metal1", "via1", "metal2"}


@pytest.fixture(scope="module")
def point():
    return load_point(POINT)


@pytest.fixture(scope="module")
def drawn(point):
    return clock_script(point)


def _labels(lines):
    found = []
    for index, line in enumerate(lines):
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; label (\S+) c (\S+)", line)
        if match:
            box = tuple(float(value) for value in match.groups()[:4])
            number = None
            if index + 1 < len(lines):
                port = re.match(rf"select area label; port {match.group(5)} make (\d+)", lines[index + 1])
                number = int(port.group(1)) if port else None
            found.append((match.group(5), box, match.group(6), number))
    return found


def _painted(lines):
    for line in lines:
        match = re.match(r"box (\S+)um (\S+)um (\S+)um (\S+)um; paint (\S+)$", line)
        if match:
            yield match.group(5), tuple(float(value) for value in match.groups()[:4])


def _port_problems(lines):
    labels = _labels(lines)
    names = [name for name, _, _, _ in labels]
    problems = [name for name in set(names) if names.count(name) > 1]
    numbers = {name: number for name, _, _, number in labels if number is not None}
    if numbers != {name: index for index, name in enumerate(PORTS, 1)}:
        problems.append("numbers")
    problems += [name for name, _, layer, _ in labels if layer not in ("metal1", "metal2")]
    return problems


def _top_lines(script):
    """The lines after the last leaf is saved: the clock cell's own."""
    last = max(index for index, line in enumerate(script.lines) if line.startswith("save "))
    return script.lines[last + 1:]


def test_every_port_labelled_once_with_its_number(drawn):
    script, _, _ = drawn
    lines = _top_lines(script)
    assert _port_problems(lines) == []
    # a port without its number, and a port labelled twice, are both found
    dropped = [line for line in lines if not line.startswith("select area label; port EN ")]
    assert _port_problems(dropped) == ["numbers"]
    label = next(line for line in lines if " label FIRE " in line)
    assert _port_problems(lines + [label]) == ["FIRE"]


def _above_metal2(lines):
    found = {layer for layer, _ in _painted(lines)} - ALLOWED
    found |= {line for line in lines if line.startswith("magic::gencell")}
    found |= {line for line in lines if re.search(r"label \S+ c (metal[3-5]|via[2-4])", line)}
    return found


def test_nothing_above_metal2(drawn):
    script, _, _ = drawn
    assert _above_metal2(script.lines) == set()
    assert _above_metal2(script.lines + ["box 0um 0um 1um 1um; paint metal3"]) == {"metal3"}
    assert _above_metal2(script.lines + ["box 0um 0um 1um 1um; paint via2"]) == {"via2"}


def _exit_problems(lines, outline, rails):
    labels = {name: (box, layer) for name, box, layer, _ in _labels(lines)}
    metal2 = [box for layer, box in _painted(lines) if layer == "metal2"]
    problems = []
    for phase in PHASES:
        box, layer = labels[phase]
        rail = rails[phase]
        heights = (rail.y0, rail.y1)
        if layer != "metal2" or abs(box[2] - outline.x1) > 1e-6 \
                or abs(box[1] - rail.y0) > 1e-6 or abs(box[3] - rail.y1) > 1e-6:
            problems.append(phase)
        elif not any(abs(x1 - outline.x1) < 1e-6 and (y0, y1) == pytest.approx(heights)
                     for x0, y0, x1, y1 in metal2):
            problems.append(phase)
    return problems


def test_outputs_at_the_rail_heights_at_the_right_edge(point, drawn):
    script, outline, _ = drawn
    rails = plan_stage(point.stage).rails
    lines = _top_lines(script)
    assert _exit_problems(lines, outline, rails) == []
    # an output 0.05 um off its rail is found
    moved = [line.replace(f"{rails['PN2'].y0:g}um", f"{rails['PN2'].y0 + 0.05:g}um")
             if " label PN2 " in line else line for line in lines]
    assert _exit_problems(moved, outline, rails) == ["PN2"]


def test_cell_within_the_core_row(point, drawn):
    _, outline, plan = drawn
    stage = plan_stage(point.stage)
    assert outline.y0 == 0 and outline.y1 == pytest.approx(stage.height)
    assert plan.height <= stage.height + 1e-9
    for row in plan.rows:
        assert row.top <= stage.height


def test_every_net_reaches_every_pin(point, drawn):
    _, _, plan = drawn
    assert open_pins(plan) == []

    # every net of the netlist has pins in each leaf that uses it
    used = {}
    for instance in clock_instances(point):
        for device in instance.devices:
            terminals = (device.drain, device.gate, device.source) if isinstance(device, Fet) \
                else (device.first, device.second)
            for net in terminals:
                used.setdefault(net, set()).add(instance.name)
    pinned = {}
    for row in plan.rows:
        for instance, leaf, _ in row.placed:
            for pin in leaf.pins:
                pinned.setdefault(clock_layout._net_of(instance, pin.net), set()).add(instance.name)
    for net, names in used.items():
        if net in ("VDD", "VSS"):
            continue
        if net == "VP":
            assert pinned.get(net, set()) <= names
            continue
        assert pinned.get(net) == names, net

    # a route with one wire taken out leaves a pin open
    net = max(plan.routes, key=lambda name: len(plan.nets[name]) if name not in ("VDD", "VSS", "VP") else 0)
    nodes, edges, contacts = plan.routes[net]
    middle = len(edges) // 2
    plan.routes[net] = (nodes, edges[:middle] + edges[middle + 1:], contacts)
    try:
        assert any(problem.startswith(net + "@") for problem in open_pins(plan))
    finally:
        plan.routes[net] = (nodes, edges, contacts)


def test_unknown_leaf_kind_refused(point, monkeypatch):
    instances = clock_instances(point)
    changed = instances[:3] + [replace(instances[3], kind="nokit_gate")] + instances[4:]
    monkeypatch.setattr(clock_layout, "clock_instances", lambda point: changed)
    with pytest.raises(LayoutError, match=f"{instances[3].name}: no leaf generator for kind 'nokit_gate'"):
        clock_script(point)


def test_leaves_written_once(point, drawn):
    script, _, _ = drawn
    saved = [line.split()[1] for line in script.lines if line.startswith("save ")]
    assert len(saved) == len(set(saved))
    chosen = clock_leaves(point)
    assert sorted(saved) == sorted({leaf.name for _, leaf in chosen})
    assert len(saved) < len(chosen)


def test_rows_abut_with_equal_rail_heights(drawn):
    _, _, plan = drawn
    assert abutment_problems(plan) == []
    for row in plan.rows:
        heights = {leaf.height for _, leaf, _ in row.placed}
        assert heights == {row.template.height}
    # the logic rows meet rail to rail, and the bottom one sits over the analog row
    logic = [row for row in plan.rows if row.template.name == "logic"]
    for lower, upper in zip(logic, logic[1:]):
        assert upper.y == pytest.approx(lower.top)
        assert lower.sides[1] == upper.sides[0]

    # a row turned over meets its neighbours VDD to VSS, and is found
    row = logic[1]
    row.flipped = not row.flipped
    try:
        problems = abutment_problems(plan)
    finally:
        row.flipped = not row.flipped
    assert len(problems) == 2 and all("meet with rails" in problem for problem in problems)

    # a leaf of another height in a row is found
    instance, leaf, first = row.placed[0]
    row.placed[0] = (instance, replace(leaf, template=HIGH, tracks=HIGH.tracks), first)
    try:
        assert any("a high leaf in a logic row" in problem for problem in abutment_problems(plan))
    finally:
        row.placed[0] = (instance, leaf, first)


def test_pmos_off_its_well_refused(point, monkeypatch):
    instances = clock_instances(point)
    index = next(i for i, instance in enumerate(instances) if instance.kind == "inv")
    fets = tuple(replace(fet, body="VP") if "pfet" in fet.model else fet
                 for fet in instances[index].devices)
    changed = instances[:index] + [replace(instances[index], devices=fets)] + instances[index + 1:]
    monkeypatch.setattr(clock_layout, "clock_instances", lambda point: changed)
    with pytest.raises(LayoutError, match="PMOS body VP is not the logic row's well"):
        clock_leaves(point)


def test_pads_that_cannot_fit_refused():
    # a PMOS in a row without a well
    fet = Fet("", "sky130_fd_pr__pfet_01v8", "Y", "A", "VDD", "VDD", 0.84, 0.15)
    with pytest.raises(LeafError, match="no n-well"):
        cmos_leaf("x", "inv", [fet], replace(LOGIC, well=None))


def test_leaf_pins_on_the_grid(point):
    for _, leaf in clock_leaves(point):
        assert leaf.width == pytest.approx(leaf.columns * GRID)
        for pin in leaf.pins:
            for column, track in pin.points:
                assert 0 <= column < leaf.columns
                assert 0 < track < leaf.tracks - 1


def test_script_written(point, tmp_path):
    path = write_clock_script(point, tmp_path)
    text = path.read_text()
    assert path.name == "pump5v_clock.tcl"
    assert "gds write pump5v_clock.gds" in text
    assert "save pump5v_clock\n" in text
    assert "writeall" not in text
    # the stage's and core's cells in the same folder must survive this script
    deletes = [line.strip() for line in text.splitlines() if "file delete" in line]
    assert deletes == ["foreach stale [glob -nocomplain pump5v_clock.mag pump5v_clock_*.mag] "
                       "{ file delete $stale }"]


def test_point_without_drive_refused(point):
    with pytest.raises(ValueError, match="no \\[drive\\] table"):
        plan_clock(replace(point, drive=None))


def test_cli_layout_writes_the_clock_cell(tmp_path, capsys):
    assert main(["layout", "--point", str(POINT), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "pump5v_clock.tcl", "pump5v_core.tcl", "pump5v_stage.tcl"]
    assert "wrote " + str(tmp_path / "pump5v_clock.tcl") in capsys.readouterr().out


def _stale_schematic_problem(makefile):
    """None when `make layout` writes the schematic before the layout, else the fault."""
    done = subprocess.run(["make", "-n", "-C", str(ROOT), "-f", str(makefile), "layout"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        return "make -n layout failed: " + done.stderr.strip()
    steps = done.stdout.splitlines()
    netlist = [index for index, line in enumerate(steps) if re.search(r"aleps netlist\b", line)]
    layout = [index for index, line in enumerate(steps) if re.search(r"aleps layout\b", line)]
    if not layout:
        return "no layout step"
    if not netlist or netlist[0] > layout[0]:
        return "the schematic is not written before the layout"
    return None


def test_make_layout_writes_the_schematic_too(tmp_path):
    # LVS reads build/netlist, so a layout from a newer clock than that schematic fails for
    # no fault in the layout; this was the 134 against 118 nfet_01v8 of the slot pulse change
    makefile = ROOT / "Makefile"
    assert _stale_schematic_problem(makefile) is None

    text = makefile.read_text()
    assert "\nlayout: netlist\n" in text
    unordered = tmp_path / "unordered.mk"
    unordered.write_text(text.replace("\nlayout: netlist\n", "\nlayout: install\n"))
    assert _stale_schematic_problem(unordered) == "the schematic is not written before the layout"
    garbled = tmp_path / "garbled.mk"
    garbled.write_text(text.replace("\nlayout: netlist\n", "\nlayout netlist\n"))
    assert _stale_schematic_problem(garbled).startswith("make -n layout failed")
    assert _stale_schematic_problem(tmp_path / "missing.mk").startswith("make -n layout failed")
