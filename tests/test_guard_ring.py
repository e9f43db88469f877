import gzip

import klayout.db as db
import pytest

from aleps.checks.guard_ring import GuardError, check, main

DIFF, TAP, PSDM, POLY, DNWELL = (65, 20), (65, 44), (94, 20), (66, 20), (64, 18)
LICON1, LI1, MCON, MET1, MET1_LABEL, CAPM = (66, 44), (67, 20), (67, 44), (68, 20), (68, 5), (89, 44)
HOLE = (0.0, 0.0, 4.0, 3.0)
AROUND = (-1.0, -1.0, 5.0, 4.0)
CUT = 0.17


def _shape(layout, cell, layer, box):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))


def _text(layout, cell, name, x, y):
    cell.shapes(layout.layer(*MET1_LABEL)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def _devices(layout, top):
    # transistor in a subcell, MIM in the top cell
    device = layout.create_cell("device")
    _shape(layout, device, DIFF, (1.0, 0.5, 2.0, 1.5))
    _shape(layout, device, POLY, (1.4, 0.3, 1.6, 1.7))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    _shape(layout, top, CAPM, (2.5, 0.5, 3.5, 1.5))


def _ring(layout, top, hole=HOLE, width=0.3, gap=None, contacts=True, label="VSS", in_subcell=False):
    x0, y0, x1, y1 = hole
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    if gap:
        left, right, bottom, top_edge = sides[0][0], sides[0][2], sides[0][1], sides[0][3]
        sides[0:1] = [(left, bottom, gap[0], top_edge), (gap[1], bottom, right, top_edge)]
    for side in sides:
        for layer in (TAP, PSDM) + ((LI1, MET1) if contacts else ()):
            _shape(layout, top, layer, side)

    # cuts at a 0.5 um pitch along the centre lines
    centres = [(x0 + 0.25 + 0.5 * step, y) for step in range(int((x1 - x0) / 0.5))
               for y in (y0 - width / 2, y1 + width / 2)]
    centres += [(x, y0 + 0.25 + 0.5 * step) for step in range(int((y1 - y0) / 0.5))
                for x in (x0 - width / 2, x1 + width / 2)]
    for x, y in centres if contacts else ():
        for layer in (LICON1, MCON):
            _shape(layout, top, layer, (x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))

    if label:
        holder = top
        if in_subcell:
            holder = layout.create_cell("label")
            top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
        _text(layout, holder, label, (x0 + x1) / 2, y0 - width / 2)


def _gds(tmp_path, *rings, devices=True, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    if devices:
        _devices(layout, top)
    for ring in rings:
        _ring(layout, top, **ring)
    for layer, box in extra:
        _shape(layout, top, layer, box)
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    return path


def _failed(result, text):
    return any(text in failure for failure in result.failures)


# rings

def test_clean_ring_passes(tmp_path, capsys):
    path = _gds(tmp_path, {})
    result = check(path, "top")
    assert result.ok
    assert [ring.box for ring in result.rings] == [pytest.approx((-0.3, -0.3, 4.3, 3.3))]
    assert result.rings[0].width == pytest.approx(0.3)
    assert (result.rings[0].contacts, result.gates, result.mims, result.outside) == (28, 1, 1, 0)

    assert main([str(path), "top"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "ring: box -0.3 -0.3 4.3 3.3 um, width 0.3 um, 28 contacts, tied to VSS, guards every device" in lines
    assert lines[-1] == "guard ring: PASS"


def test_gap_of_one_grid_step_is_found(tmp_path, capsys):
    path = _gds(tmp_path, {"gap": (1.0, 1.005)})
    result = check(path, "top")
    assert _failed(result, "no closed p+ substrate tap ring around top")
    assert result.gaps == [pytest.approx((1.0, -0.3, 1.005, 0.0))]

    assert main([str(path), "top"]) == 1
    out = capsys.readouterr().out
    assert "gap: box 1 -0.3 1.005 0 um" in out
    assert "guard ring: FAIL: no closed p+ substrate tap ring around top" in out


def test_ring_broken_twice_reports_both_gaps(tmp_path):
    path = _gds(tmp_path, {"gap": (1.0, 1.005)})
    layout = db.Layout()
    layout.read(str(path))
    tap = layout.cell("top").shapes(layout.layer(*TAP))
    kept = db.Region(tap) - db.Region(db.DBox(2.0, 3.0, 2.5, 3.3).to_itype(layout.dbu))
    tap.clear()
    tap.insert(kept)
    layout.write(str(path))

    result = check(path, "top")
    assert _failed(result, "no closed p+ substrate tap ring around top")
    assert result.gaps == [pytest.approx((1.0, -0.3, 1.005, 0.0)), pytest.approx((2.0, 3.0, 2.5, 3.3))]


def _broken_ring(tmp_path, side, bar, bar_end):
    # top, left and right sides in one piece over x 0 to 4, and a bottom bar apart from it
    pieces = [(0.0, 3.5 - side, 4.0, 3.5), (0.0, 0.0, side, 3.5 - side),
              (4.0 - side, 0.0, 4.0, 3.5 - side), (bar_end, -bar, 4.0 - bar_end, 0.0)]
    return _gds(tmp_path, extra=[(layer, box) for box in pieces for layer in (TAP, PSDM)])


@pytest.mark.parametrize("side, bar, bar_end", [(0.5, 0.3, 0.6), (0.3, 0.5, 0.4)],
                         ids=["narrow bar", "narrow sides"])
def test_gaps_of_a_ring_in_pieces_of_unequal_width(tmp_path, side, bar, bar_end):
    result = check(_broken_ring(tmp_path, side, bar, bar_end), "top")
    assert result.failures == ["no closed p+ substrate tap ring around top"]
    assert result.gaps == [pytest.approx((0.0, -bar, bar_end, 0.0)),
                           pytest.approx((4.0 - bar_end, -bar, 4.0, 0.0))]


@pytest.mark.xfail(strict=True, reason="pieces that meet only at a corner merge into one polygon "
                                       "with a hole, so the check reads them as a closed ring "
                                       "0 um wide and reports no gap")
def test_gaps_of_a_bar_that_meets_the_sides_at_its_corners(tmp_path):
    result = check(_broken_ring(tmp_path, 0.5, 0.3, 0.5), "top")
    assert _failed(result, "no closed p+ substrate tap ring around top")
    assert result.gaps == [pytest.approx((0.0, -0.3, 0.5, 0.0)),
                           pytest.approx((3.5, -0.3, 4.0, 0.0))]


def test_tap_strip_beside_the_devices_is_no_ring(tmp_path):
    strip = (0.2, -0.9, 3.8, -0.6)
    result = check(_gds(tmp_path, extra=[(TAP, strip), (PSDM, strip)]), "top")
    assert result.failures == ["no closed p+ substrate tap ring around top"]
    assert result.gaps == [] and "gaps: no p+ substrate tap around the devices" in result.lines()


@pytest.mark.parametrize("width, narrow", [(0.145, True), (0.15, False)])
def test_kit_minimum_width(tmp_path, width, narrow):
    result = check(_gds(tmp_path, {"width": width}), "top")
    message = f"is {width:g} um wide, under the kit minimum tap width 0.15 um"
    assert _failed(result, message) == narrow


@pytest.mark.parametrize("box, ok", [
    ((-0.005, 2.0, 0.5, 2.5), False),
    ((0.0, 2.0, 0.5, 2.5), True),
    ((-0.805, 2.0, -0.305, 2.5), False),
])
def test_device_at_the_inner_and_outer_edge(tmp_path, box, ok):
    result = check(_gds(tmp_path, {}, extra=[(DIFF, box)]), "top")
    assert result.ok == ok
    if not ok:
        shown = " ".join(f"{value:g}" for value in box)
        assert _failed(result, f"1 device shapes lie outside every closed ring: box {shown}")


@pytest.mark.parametrize("ring, carries", [
    ({"label": None}, ""),
    ({"label": "GND"}, "; its net carries GND"),
    ({"in_subcell": True}, ""),
])
def test_ring_without_vss_text_fails(tmp_path, ring, carries):
    result = check(_gds(tmp_path, ring), "top")
    assert not result.rings[0].tied
    assert result.failures == [f"ring at -0.3 -0.3 4.3 3.3 is not tied to VSS{carries}"]


def test_ring_without_contacts_fails(tmp_path):
    result = check(_gds(tmp_path, {"contacts": False}), "top")
    assert result.rings[0].contacts == 0
    assert _failed(result, "ring at -0.3 -0.3 4.3 3.3 has no contact to metal1")


@pytest.mark.parametrize("inner, outer", [(0.3, 0.5), (0.5, 0.3)])
@pytest.mark.parametrize("inner_first", [True, False])
def test_concentric_rings_report_the_narrowest(tmp_path, inner, outer, inner_first):
    rings = [{"width": inner}, {"hole": AROUND, "width": outer}]
    result = check(_gds(tmp_path, *(rings if inner_first else rings[::-1])), "top")
    assert result.ok
    assert all(ring.guards for ring in result.rings)
    assert [(ring.box, ring.width) for ring in result.rings] == [
        (pytest.approx((-1 - outer, -1 - outer, 5 + outer, 4 + outer)), pytest.approx(outer)),
        (pytest.approx((-inner, -inner, 4 + inner, 3 + inner)), pytest.approx(inner)),
    ]
    assert "narrowest guard ring: 0.3 um (kit minimum tap width 0.15 um)" in result.lines()


def test_ring_in_deep_nwell_is_no_substrate_ring(tmp_path):
    result = check(_gds(tmp_path, {}, extra=[(DNWELL, (-2.0, -2.0, 6.0, 5.0))]), "top")
    assert result.rings == []
    assert result.failures == ["no closed p+ substrate tap ring around top"]


def test_cell_without_devices_fails(tmp_path):
    result = check(_gds(tmp_path, {}, devices=False), "top")
    assert not result.rings[0].guards
    assert result.failures == ["top has no device (diffusion, poly or MIM) to guard"]


# unreadable input

@pytest.mark.parametrize("content, reason", [
    (None, "no such file"),
    (b"", "the file is empty"),
    (b"top VSS\n", "not a GDS file"),
])
def test_unreadable_file(tmp_path, capsys, content, reason):
    path = tmp_path / "ring.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(GuardError, match=reason):
        check(path, "top")
    assert main([str(path), "top"]) == 2
    assert capsys.readouterr().out.startswith(f"guard ring: FAIL: cannot read {path}: {reason}")


@pytest.mark.parametrize("ring, code", [({}, 0), ({"gap": (1.0, 1.005)}, 1)],
                         ids=["closed ring", "open ring"])
def test_gzipped_file_gives_the_verdict_of_the_plain_one(tmp_path, capsys, ring, code):
    path = _gds(tmp_path, ring)
    packed = tmp_path / "ring.gds.gz"
    packed.write_bytes(gzip.compress(path.read_bytes(), mtime=0))
    plain, unpacked = check(path, "top"), check(packed, "top")
    assert (unpacked.rings, unpacked.gaps, unpacked.failures) == (plain.rings, plain.gaps,
                                                                  plain.failures)

    assert main([str(path), "top"]) == code
    plain_lines = capsys.readouterr().out.splitlines()
    assert main([str(packed), "top"]) == code
    assert capsys.readouterr().out.splitlines()[1:] == plain_lines[1:]


def _bad_block(packed):
    # block type 3 is reserved in deflate
    return packed[:10] + bytes([packed[10] | 0x06]) + packed[11:]


@pytest.mark.parametrize("garble", [
    lambda packed: packed[:2] + b"top VSS\n",
    lambda packed: packed[:len(packed) // 2],
    lambda packed: gzip.compress(b"top VSS\n"),
    lambda packed: gzip.compress(b""),
    _bad_block,
    lambda packed: packed[:-8],
], ids=["no stream", "cut in the middle", "text inside", "nothing inside", "corrupt block",
        "cut before the trailer"])
def test_garbled_gzipped_file_fails(tmp_path, capsys, garble):
    packed = gzip.compress(_gds(tmp_path, {}).read_bytes(), mtime=0)
    path = tmp_path / "ring.gds.gz"
    path.write_bytes(garble(packed))
    with pytest.raises(GuardError, match="cannot read"):
        check(path, "top")
    assert main([str(path), "top"]) == 2
    assert capsys.readouterr().out.startswith(f"guard ring: FAIL: cannot read {path}: ")


def test_unknown_cell_names_the_cells(tmp_path, capsys):
    path = _gds(tmp_path, {})
    assert main([str(path), "pump"]) == 2
    assert f"cannot read {path}: no cell named pump; the file holds device, top" in capsys.readouterr().out
