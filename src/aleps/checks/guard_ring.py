"""Guard-ring check: a closed p+ substrate tap ring, contacted and tied to VSS, around every device."""

import argparse
import gzip
import sys
import zlib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Kit rule difftap.1_c in sky130A_mr.drc
KIT_MIN_TAP_WIDTH = 0.15

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "psdm": (94, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "capm2": (97, 44),
}

STACK = (
    ("tap", "licon1", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via", "met2"),
    ("met2", "via2", "met3"),
    ("met3", "via3", "met4"),
    ("met4", "via4", "met5"),
)
CONDUCTORS = ("tap", "li1", "met1", "met2", "met3", "met4", "met5")
DEVICE_LAYERS = ("diff", "poly", "capm", "capm2")

# The kit's tap pin is 65/48; 65/16 is the diffusion pin, so it names no tap net.
LABEL_DATATYPES = {"tap": (44, 5, 48)}
DEFAULT_LABEL_DATATYPES = (20, 5, 16)

# HEADER record: six bytes long, type 0, two-byte integers
GDS_HEADER = b"\x00\x06\x00\x02"
SHOWN_OUTSIDE = 3


class GuardError(Exception):
    pass


@dataclass
class Ring:
    box: tuple
    width: float
    contacts: int
    tied: bool
    guards: bool
    contacted: bool = True
    stack_end: str = ""
    names: tuple = ()


@dataclass
class Result:
    path: str
    cell: str
    rings: list = field(default_factory=list)
    gates: int = 0
    mims: int = 0
    outside: int = 0
    gaps: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    tap_around: bool = True

    @property
    def ok(self):
        return not self.failures

    @property
    def narrowest(self):
        widths = [ring.width for ring in self.rings if ring.guards]
        return min(widths) if widths else None

    def lines(self, verdict=True):
        lines = [f"guard ring: {self.cell} in {self.path}"]
        for ring in self.rings:
            tie = "tied to VSS" if ring.tied else "not tied to VSS"
            line = (f"ring: box {box_text(ring.box)} um, width {um_text(ring.width)} um, "
                    f"{ring.contacts} contacts, {tie}")
            if ring.guards:
                line += ", guards every device"
            lines.append(line)
        lines.append(f"devices: {self.gates} gates and {self.mims} MIMs enclosed, {self.outside} outside")
        if self.narrowest is not None:
            lines.append(f"narrowest guard ring: {um_text(self.narrowest)} um "
                         f"(kit minimum tap width {um_text(KIT_MIN_TAP_WIDTH)} um)")
        if self.gaps:
            lines += [f"gap: box {box_text(gap)} um" for gap in self.gaps]
        elif not self.tap_around:
            lines.append("gaps: no p+ substrate tap around the devices")
        else:
            lines.append("gaps: none")
        lines += [f"guard ring: FAIL: {failure}" for failure in self.failures]
        if verdict and self.ok:
            lines.append("guard ring: PASS")
        return lines


# formatting

def um_text(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def box_text(box):
    return " ".join(um_text(value) for value in box)


# reading

def _read(path, cell_name):
    path = Path(path)
    if not path.exists():
        raise GuardError(f"cannot read {path}: no such file")
    if not path.is_file():
        raise GuardError(f"cannot read {path}: not a file")

    try:
        with path.open("rb") as stream:
            head = stream.read(4)
        if head[:2] == b"\x1f\x8b":
            # Read the whole stream here: gzip checks its CRC and length only at the end, and
            # KLayout reads a stream cut before them without complaint.
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
                while stream.read(1 << 20):
                    pass
    except (OSError, EOFError, zlib.error) as error:
        raise GuardError(f"cannot read {path}: {error}") from error
    if not head:
        raise GuardError(f"cannot read {path}: the file is empty")
    if head != GDS_HEADER:
        raise GuardError(f"cannot read {path}: not a GDS file, it does not start with a GDS header record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).removesuffix(" in Layout.read")
        raise GuardError(f"cannot read {path}: {reason}") from error

    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(each.name for each in layout.each_cell())
        held = ", ".join(names) if names else "no cells"
        raise GuardError(f"cannot read {path}: no cell named {cell_name}; the file holds {held}")
    return layout, cell


def _regions(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = shapes.merged()
    return regions


def _texts(layout, cell):
    texts = {}
    for name in CONDUCTORS:
        number = LAYERS[name][0]
        texts[name] = db.Texts()
        for datatype in LABEL_DATATYPES.get(name, DEFAULT_LABEL_DATATYPES):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                texts[name].insert(shape.text)
    return texts


# geometry

def _width(polygon):
    box = polygon.bbox()

    # Every width of the polygon is under this limit, so the check returns all of them
    limit = min(box.width(), box.height()) + 1
    pairs = db.Region(polygon).width_check(limit, False, db.Metrics.Euclidian)
    distances = [pair.distance() for pair in pairs.each()]
    return min(distances) if distances else min(box.width(), box.height())


def _holes(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return (hull - db.Region(polygon)).merged()


def _stack(regions, ring):
    # Count cuts that overlap the tap, not only those inside it: a cut wider than a narrow ring
    # still contacts it, and its enclosure is the DRC deck's business.
    cuts = regions["licon1"].overlapping(ring)
    if cuts.is_empty():
        return cuts, "no licon1 cut in the tap"
    li1 = regions["li1"].overlapping(cuts)
    if li1.is_empty():
        return cuts, "no li1 over its licon1 cuts"
    mcon = regions["mcon"].overlapping(li1)
    if mcon.is_empty():
        return cuts, "no mcon on its li1"
    if regions["met1"].overlapping(mcon).is_empty():
        return cuts, "no met1 over its mcon"
    return cuts, ""


def _net(regions, ring):
    reached = {name: db.Region() for name in CONDUCTORS}
    reached["tap"] = regions["tap"].overlapping(ring)

    grown = True
    while grown:
        grown = False
        for lower, cut, upper in STACK:
            for source, target in ((lower, upper), (upper, lower)):
                if reached[source].is_empty():
                    continue
                cuts = regions[cut].interacting(reached[source])
                found = regions[target].interacting(cuts)
                if not (found - reached[target]).is_empty():
                    reached[target] = (reached[target] + found).merged()
                    grown = True
    return reached


def _names(texts, reached):
    names = set()
    for name in CONDUCTORS:
        if reached[name].is_empty() or texts[name].is_empty():
            continue
        names.update(text.string for text in texts[name].interacting(reached[name]).each())
    return names


# check

def check(path, cell):
    layout, top = _read(path, cell)
    dbu = layout.dbu
    regions = _regions(layout, top)
    texts = _texts(layout, top)
    result = Result(path=str(path), cell=cell)

    def boxum_text(box):
        return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)

    # devices
    devices = db.Region()
    for name in DEVICE_LAYERS:
        devices += regions[name]
    gates = (regions["poly"] & regions["diff"]).merged()
    mims = [regions["capm"], regions["capm2"]]

    # substrate tap and its rings
    substrate = (regions["tap"] & regions["psdm"]) - regions["nwell"] - regions["dnwell"]
    substrate = substrate.merged()
    closed = [polygon for polygon in substrate.each() if polygon.holes() > 0]
    opened = [polygon for polygon in substrate.each() if polygon.holes() == 0]
    closed.sort(key=lambda polygon: (-polygon.bbox().area(), polygon.bbox().left, polygon.bbox().bottom))
    opened.sort(key=lambda polygon: (-polygon.bbox().area(), polygon.bbox().left, polygon.bbox().bottom))

    enclosure = db.Region()
    for polygon in closed:
        ring = db.Region(polygon)
        holes = _holes(polygon)
        enclosure += holes
        cuts, stack_end = _stack(regions, ring)
        names = _names(texts, _net(regions, ring))
        guards = not devices.is_empty() and devices.not_inside(holes).is_empty()
        result.rings.append(Ring(
            box=boxum_text(polygon.bbox()),
            width=_width(polygon) * dbu,
            contacts=cuts.count(),
            tied="VSS" in names,
            guards=guards,
            contacted=not stack_end,
            stack_end=stack_end,
            names=tuple(sorted(names)),
        ))
    enclosure = enclosure.merged()

    # enclosed and outside devices
    result.gates = gates.inside(enclosure).count()
    result.mims = sum(layer.inside(enclosure).count() for layer in mims)
    outside = []
    for name in DEVICE_LAYERS:
        outside += [polygon.bbox() for polygon in regions[name].not_inside(enclosure).each()]
    outside.sort(key=lambda box: (box.left, box.bottom, box.right, box.top))
    result.outside = len(outside)

    # gaps of an open ring, which may be broken into several pieces
    guard_rings = [ring for ring in result.rings if ring.guards]
    if not guard_rings and not devices.is_empty():
        extent = devices.bbox()
        around = db.Box()
        for polygon in opened:
            around += polygon.bbox()
        surrounded = bool(opened) and extent.inside(around)
        if surrounded:
            pieces = [polygon for polygon in opened
                      if {polygon.bbox().left, polygon.bbox().right} & {around.left, around.right}
                      or {polygon.bbox().bottom, polygon.bbox().top} & {around.bottom, around.top}]
            width = min(_width(polygon) for polygon in pieces)
            frame = db.Region(around) - db.Region(around.enlarged(-width, -width)) - substrate
            gaps = sorted((gap.bbox() for gap in frame.merged().each()),
                          key=lambda gap: (gap.left, gap.bottom, gap.right, gap.top))
            result.gaps += [boxum_text(gap) for gap in gaps]
        result.tap_around = bool(closed) or surrounded

    # failures
    if devices.is_empty():
        result.failures.append(f"{cell} has no device (diffusion, poly or MIM) to guard")
    elif not closed:
        result.failures.append(f"no closed p+ substrate tap ring around {cell}")
    elif outside:
        shown = ", ".join(f"box {box_text(boxum_text(box))}" for box in outside[:SHOWN_OUTSIDE])
        more = f" and {len(outside) - SHOWN_OUTSIDE} more" if len(outside) > SHOWN_OUTSIDE else ""
        result.failures.append(f"{len(outside)} device shapes lie outside every closed ring: {shown}{more}")
    elif not guard_rings:
        result.failures.append(f"no closed ring holds every device of {cell}; they are split over separate rings")

    for ring in guard_rings:
        where = f"ring at {box_text(ring.box)}"
        if ring.width < KIT_MIN_TAP_WIDTH - 1e-9:
            result.failures.append(f"{where} is {um_text(ring.width)} um wide, "
                                   f"under the kit minimum tap width {um_text(KIT_MIN_TAP_WIDTH)} um")
        if not ring.contacted:
            result.failures.append(f"{where} has no contact to metal1: {ring.stack_end}")
        if not ring.tied:
            others = [name for name in ring.names if name != "VSS"]
            carries = f"; its net carries {', '.join(others)}" if others else ""
            result.failures.append(f"{where} is not tied to VSS{carries}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m aleps.checks.guard_ring",
        description="Check that a closed p+ substrate tap ring, contacted and tied to VSS, "
                    "encloses every device of a cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to check")
    arguments = parser.parse_args(argv)

    try:
        result = check(arguments.gds, arguments.cell)
    except GuardError as error:
        print(f"guard ring: FAIL: {error}")
        return 2
    for line in result.lines():
        print(line)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
