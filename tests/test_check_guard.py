from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from aleps.cli import main, ring_mismatch
from aleps.design import load_point
from aleps.layout.core import guard_ring
from aleps.layout.magic import GRID

POINT = Path(__file__).parent / "cases" / "layout_point.toml"
CROSS_COUPLED = Path(__file__).parent / "cases" / "cross_coupled_point.toml"

BOX = (-1.5, -1.5, 215.76, 57.84)


def _ring(box=BOX, width=0.5, guards=True):
    return SimpleNamespace(box=box, width=width, guards=guards)


def test_ring_equal_to_the_generator():
    assert ring_mismatch([_ring()], BOX, 0.5) == []


@pytest.mark.parametrize("corner", range(4))
@pytest.mark.parametrize("step", (GRID, -GRID))
def test_ring_one_grid_step_off(corner, step):
    box = list(BOX)
    box[corner] = round(box[corner] + step, 3)
    failures = ring_mismatch([_ring(tuple(box))], BOX, 0.5)
    assert len(failures) == 1 and "the generator draws box -1.5 -1.5 215.76 57.84 um" in failures[0]


def test_ring_one_grid_step_narrower():
    assert ring_mismatch([_ring(width=0.5 - GRID)], BOX, 0.5)


def test_matching_ring_found_in_either_order():
    other = _ring(box=(-3, -3, 218, 60), width=0.3)
    assert ring_mismatch([other, _ring()], BOX, 0.5) == []
    assert ring_mismatch([_ring(), other], BOX, 0.5) == []


def test_ring_that_guards_nothing_is_no_match():
    assert ring_mismatch([_ring(guards=False)], BOX, 0.5) == [
        "no guard ring to compare with the layout generator's"]
    assert ring_mismatch([], BOX, 0.5)


# command line on a drawn GDS

def _draw(path, ring, width=0.5):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pump5v_core")

    def shape(layer, box):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    shape((65, 20), (10, 10, 12, 12))
    shape((66, 20), (10.9, 9.8, 11.1, 12.2))
    x0, y0, x1, y1 = ring
    for side in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        for layer in ((65, 44), (94, 20), (67, 20), (68, 20)):
            shape(layer, side)
    middle = y0 + width / 2
    for layer in ((66, 44), (67, 44)):
        shape(layer, (20, middle - 0.085, 20.17, middle + 0.085))
    top.shapes(layout.layer(68, 5)).insert(db.DText("VSS", db.DTrans(db.DVector(30, middle))))
    layout.write(str(path))


def test_command_compares_with_the_generator(tmp_path, capsys):
    ring = guard_ring(load_point(POINT))
    box = (ring.x0, ring.y0, ring.x1, ring.y1)
    _draw(tmp_path / "core.gds", box)
    assert main(["check-guard", str(tmp_path / "core.gds"), "pump5v_core", "--point", str(POINT)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].startswith("generator ring: box -1.5 -1.5 ")
    assert lines[-1] == "guard ring: PASS"


def test_command_fails_on_a_ring_one_step_wider(tmp_path, capsys):
    ring = guard_ring(load_point(POINT))
    _draw(tmp_path / "core.gds", (ring.x0 - GRID, ring.y0, ring.x1, ring.y1))
    assert main(["check-guard", str(tmp_path / "core.gds"), "pump5v_core", "--point", str(POINT)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert "guard ring: PASS" not in lines
    assert lines[-1].startswith("guard ring: FAIL: the generator draws box -1.5 -1.5 ")


def test_command_refuses_a_point_it_cannot_draw(tmp_path, capsys):
    ring = guard_ring(load_point(POINT))
    _draw(tmp_path / "core.gds", (ring.x0, ring.y0, ring.x1, ring.y1))
    assert main(["check-guard", str(tmp_path / "core.gds"), "pump5v_core", "--point", str(CROSS_COUPLED)]) == 1
    assert "not cross_coupled" in capsys.readouterr().err
