"""Layout of the clock cell as a Magic Tcl script: device bands, metal3 tracks and metal4 trunks."""

from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from aleps.clock import PHASES, PORTS, clock_devices
from aleps.layout.magic import Rect, Script, snap
from aleps.layout.stage import plan_stage
from aleps.netlist import NFET, NFET_LV, NFET_LVT, PFET, PFET_LV, PFET_LVT

SUBSTRATE = "VSS"


class RouteError(ValueError):
    """A band width at which the cell cannot be routed; the planner tries the next."""

# Polarity and tap layers of each model
MODELS = {
    NFET_LV: ("n", "psd", "psc"),
    NFET_LVT: ("n", "psd", "psc"),
    NFET: ("n", "mvpsd", "mvpsc"),
    PFET_LV: ("p", "nsd", "nsc"),
    PFET_LVT: ("p", "nsd", "nsc"),
    PFET: ("p", "mvnsd", "mvnsc"),
}

# Geometry of one finger of the kit generators (guard 0, topc 1, botc 0), from the lower-left
# corner of its box: box width past L, terminal strip start, box height past W and gate pad
# bottom past W
SHAPES = {
    "n": dict(margin=0.58, strip_x=0.03, strip_y=0.13, top=0.57, pad_y=0.29),
    "p": dict(margin=0.94, strip_x=0.21, strip_y=0.31, top=0.81, pad_y=0.515),
}
STRIP = 0.23

# Rules we keep to (um)
COLUMN = 0.5            # metal2 stubs of one band
STUB = 0.2
ROW = 0.68              # metal3 tracks
TRACK = 0.38            # as wide as the via pads, so no notch is left between two
RUN_GAP = 0.8           # last via of one net to the first of the next on a row
PAD_GAP = 0.7
RUN_MIN = 0.8           # metal3 minimum area
TRUNK_PITCH = 0.8       # metal4 trunks
TRUNK = 0.3
TAP = 0.5
TAP_Y = 0.5             # tap strip above the band's bottom
DEVICE_Y = 1.5          # devices above the band's bottom
WELL = 0.5              # n-well past taps and devices
SEGMENT_GAP = 3.2       # between wells of one band
TALL = 4.0              # widest device of the logic bands
BAND_GAP = 1.2          # device top to the next band
WELL_GAP = 2.6          # the same, from one band's n-well to the next's
FIRST_ROW = ROW / 2
EXIT_PITCH = 0.7
EXIT_CHOICES = 3        # nearest tracks of a phase tried for its exit
OUTPUT = 0.3            # metal2 of the phase outputs' verticals
EDGE = 0.5
LABEL = 0.3

ORDER_PASSES = 8        # sorts of the devices by their nets' centres

# Widths of band that the planner tries, the narrowest first
WIDTHS = tuple(float(width) for width in range(60, 161, 5))


@dataclass
class Device:
    fet: object
    kind: str
    x: float = 0.0
    y: float = 0.0

    @property
    def shape(self):
        return SHAPES[self.kind]

    @property
    def size(self):
        shape = self.shape
        return self.fet.length + shape["margin"], self.fet.width + shape["top"]

    @property
    def reach(self):
        """Distance from the centre to the source and drain stubs."""
        return max(COLUMN, self.fet.length / 2 + 0.145)

    @property
    def centre(self):
        return snap(self.x + self.size[0] / 2)

    def strip(self, side):
        shape = self.shape
        x0 = self.x + shape["strip_x"] if side < 0 else self.x + self.size[0] - shape["strip_x"] - STRIP
        y0 = self.y + shape["strip_y"]
        return Rect(x0, y0, x0 + STRIP, y0 + self.fet.width)

    @property
    def terminal_y(self):
        return snap(self.y + self.shape["strip_y"] + 0.21)

    @property
    def gate_y(self):
        return snap(self.y + self.fet.width + self.shape["pad_y"] + 0.16)

    @property
    def top(self):
        return max(self.y + self.size[1], self.gate_y + 0.16)


@dataclass
class Pin:
    net: str
    x: float
    y: float


@dataclass
class Segment:
    key: tuple          # (model, body)
    devices: list
    rail: str
    x0: float = 0.0
    x1: float = 0.0

    @property
    def kind(self):
        return MODELS[self.key[0]][0]

    @property
    def width(self):
        return _segment_width(self.devices)


@dataclass
class Band:
    segments: list
    y: float = 0.0
    pins: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)       # net: row index
    runs: dict = field(default_factory=dict)       # net: (x0, x1)
    count: int = 0
    top: float = 0.0

    def row_y(self, index):
        return snap(self.y + FIRST_ROW + ROW * index)


@dataclass
class Plan:
    width: float
    height: float
    bands: list
    trunks: dict        # net: (x, first band, last band)
    exits: dict         # phase: (x, band, rail Rect)


def _device_pitch(left, right):
    return max(left.reach + right.reach + COLUMN, (left.size[0] + right.size[0]) / 2 + 0.6)


def _segment_width(devices):
    if not devices:
        return 0.0
    inner = sum(_device_pitch(a, b) for a, b in zip(devices, devices[1:]))
    return inner + devices[0].reach + devices[-1].reach + 4 * COLUMN


def _devices(point):
    devices = []
    for fet in clock_devices(point):
        if fet.model not in MODELS:
            raise ValueError(f"{fet.name}: no layout for model {fet.model}")
        kind = MODELS[fet.model][0]
        if kind == "n" and fet.body != SUBSTRATE:
            raise ValueError(f"{fet.name}: NMOS body {fet.body} is not the substrate ({SUBSTRATE})")
        devices.append(Device(fet, kind))
    if not devices:
        raise ValueError("the clock cell has no devices")
    return devices


def _segment(key, devices):
    model, body = key
    return Segment(key, devices, SUBSTRATE if MODELS[model][0] == "n" else body)


def _key(device):
    return device.fet.model, device.fet.body


def _bands(devices, width):
    """Bands of the main 1.8 V NMOS and PMOS in list order, alternating, then the rest packed."""
    counts = {}
    for device in devices:
        counts[_key(device)] = counts.get(_key(device), 0) + 1
    logic_n = max((key for key in counts if MODELS[key[0]][0] == "n"),
                  key=lambda key: counts[key], default=None)
    logic_p = max((key for key in counts if MODELS[key[0]][0] == "p"),
                  key=lambda key: counts[key], default=None)
    # a device taller than TALL joins the other groups, so one driver does not set a band's height
    logic = [device for device in devices
             if _key(device) in (logic_n, logic_p) and device.fet.width <= TALL]
    chosen = {id(device) for device in logic}
    groups = {}
    for device in devices:
        if id(device) not in chosen:
            groups.setdefault(_key(device), []).append(device)

    # Consecutive slices of the list go to one NMOS band and the PMOS band above it
    bands = []
    start = 0
    while start < len(logic):
        end = start + 1
        while end < len(logic):
            trial = logic[start:end + 1]
            if max(_segment_width([d for d in trial if _key(d) == key])
                   for key in (logic_n, logic_p)) > width:
                break
            end += 1
        for key in (logic_n, logic_p):
            part = [device for device in logic[start:end] if _key(device) == key]
            if part:
                bands.append([_segment(key, part)])
        start = end

    # The other groups side by side, the widest first, in as few bands as fit
    extra = []
    for key in sorted(groups, key=lambda key: (-_segment_width(groups[key]), key)):
        segment = _segment(key, groups[key])
        for band in extra:
            used = sum(s.width for s in band) + SEGMENT_GAP * len(band)
            if used + segment.width <= max(width, segment.width):
                band.append(segment)
                break
        else:
            extra.append([segment])
    return [Band(segments) for segments in bands + extra]


def _has_well(band):
    return any(segment.kind == "p" for segment in band.segments)


def _place(band):
    x = EDGE
    for segment in band.segments:
        segment.x0 = snap(x)
        devices = segment.devices
        x = segment.x0 + 2 * COLUMN + devices[0].reach
        for index, device in enumerate(devices):
            if index:
                x += _device_pitch(devices[index - 1], device)
            device.x = snap(x - device.size[0] / 2)
            device.y = snap(band.y + DEVICE_Y)
        segment.x1 = snap(x + devices[-1].reach + 2 * COLUMN)
        x = segment.x1 + SEGMENT_GAP


def _pins(band):
    pins = []
    for segment in band.segments:
        rail_y = snap(band.y + TAP_Y + TAP / 2)
        pins.append(Pin(segment.rail, snap(segment.x0 + COLUMN / 2), rail_y))
        pins.append(Pin(segment.rail, snap(segment.x1 - COLUMN / 2), rail_y))
        for device in segment.devices:
            fet = device.fet
            for side, net in ((-1, fet.source), (1, fet.drain)):
                if net != segment.rail:
                    pins.append(Pin(net, snap(device.centre + side * device.reach), device.terminal_y))
            pins.append(Pin(fet.gate, device.centre, device.gate_y))
    return pins


def _order(bands, passes=ORDER_PASSES):
    """Devices of each segment sorted by where the rest of their nets lie, a few times over."""
    rails = {segment.rail for band in bands for segment in band.segments}
    for _ in range(passes):
        where = {}
        for band in bands:
            for pin in _pins(band):
                where.setdefault(pin.net, []).append(pin.x)
        centre = {net: sum(xs) / len(xs) for net, xs in where.items()}
        for band in bands:
            for segment in band.segments:
                def key(device):
                    fet = device.fet
                    nets = [net for net in (fet.gate, fet.source, fet.drain) if net not in rails]
                    if not nets:
                        return device.centre
                    return sum(centre[net] for net in nets) / len(nets)
                segment.devices.sort(key=key)
            _place(band)


def _trunks(bands, width):
    """A metal4 trunk for each net with pins in more than one band, nearest its pins' median."""
    where = {}
    for index, band in enumerate(bands):
        for pin in band.pins:
            where.setdefault(pin.net, {}).setdefault(index, []).append(pin.x)
    columns = [snap(EDGE + TRUNK_PITCH * k) for k in range(int((width - EDGE) / TRUNK_PITCH) + 1)]
    taken = {x: [] for x in columns}
    trunks = {}
    spread = sorted((net for net in where if len(where[net]) > 1),
                    key=lambda net: (-(max(where[net]) - min(where[net])), net))
    for net in spread:
        first, last = min(where[net]), max(where[net])
        xs = sorted(x for band in where[net].values() for x in band)
        middle = xs[len(xs) // 2]
        for x in sorted(columns, key=lambda column: (abs(column - middle), column)):
            # trunks of one column keep a band apart, so their ends never face across a gap
            if all(last + 1 < low or first > high + 1 for low, high in taken[x]):
                taken[x].append((first, last))
                trunks[net] = (x, first, last)
                break
        else:
            raise RouteError(f"no free metal4 column for net {net}")
    return trunks


def _pack(band, trunks, exit_end, rails):
    """Tracks of the band's nets on rows, left edge first, then the phases as near their rails as
    a free row allows.

    Every pin has a column of its own in the band, so its stub may run up or down to any row.
    """
    spans = {}
    for pin in band.pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    for net, (x, first, last) in trunks.items():
        if net in spans:
            low, high = spans[net]
            spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in PHASES:
            spans[net] = (spans[net][0], exit_end)
        low, high = spans[net]
        if high - low < RUN_MIN:
            spans[net] = (low, low + RUN_MIN)

    ends = []

    def take(net, row):
        while len(ends) <= row:
            ends.append(float("-inf"))
        ends[row] = spans[net][1]
        band.rows[net] = row
        band.runs[net] = spans[net]

    for net in sorted((net for net in spans if net not in PHASES), key=lambda net: (spans[net][0], net)):
        row = 0
        while row < len(ends) and ends[row] + RUN_GAP > spans[net][0]:
            row += 1
        take(net, row)

    phases = sorted((net for net in spans if net in PHASES), key=lambda net: rails[net].yc)
    for net in phases:
        target = round((rails[net].yc - band.row_y(0)) / ROW)
        target = min(max(target, 0), max(len(ends) - 1, 0))
        rows = sorted(range(len(ends) + len(phases)), key=lambda row: (abs(row - target), row))
        row = next(row for row in rows
                   if row >= len(ends) or ends[row] + RUN_GAP <= spans[net][0])
        take(net, row)
    band.count = len(ends)


def _order_exits(spans, rails):
    """Left-to-right order of the phase verticals, so that no output crosses one; None if none."""
    before = {phase: set() for phase in PHASES}
    for phase in PHASES:
        low, high = spans[phase]
        for other in PHASES:
            rail = rails[other]
            if other != phase and rail.y0 - 0.2 < high and rail.y1 + 0.2 > low:
                before[other].add(phase)
    order = []
    while len(order) < len(PHASES):
        ready = [phase for phase in PHASES if phase not in order and before[phase] <= set(order)]
        if not ready:
            return None
        order.append(ready[0])
    return order


def _exits(bands, exit_x, rails):
    """Which track each phase leaves by, and the order of the verticals, so none crosses an output."""
    options = {}
    for phase in PHASES:
        options[phase] = sorted(
            (abs(band.row_y(band.rows[phase]) - rails[phase].yc), index)
            for index, band in enumerate(bands) if phase in band.rows)[:EXIT_CHOICES]
        if not options[phase]:
            raise ValueError(f"phase {phase} has no device")

    def span(phase, index):
        band = bands[index]
        y = band.row_y(band.rows[phase])
        rail = rails[phase]
        return min(y - 0.2, rail.y0), max(y + 0.2, rail.y1)

    # every choice of track; the valid one of shortest verticals wins
    best = None
    for choice in product(*(options[phase] for phase in PHASES)):
        length = sum(distance for distance, _ in choice)
        if best is not None and length >= best[0]:
            continue
        chosen = {phase: index for phase, (_, index) in zip(PHASES, choice)}
        order = _order_exits({phase: span(phase, chosen[phase]) for phase in PHASES}, rails)
        if order is not None:
            best = (length, chosen, order)
    if best is None:
        raise RouteError("the phase outputs cannot leave the cell without crossing")
    _, chosen, order = best
    return {phase: (exit_x[index], chosen[phase], rails[phase]) for index, phase in enumerate(order)}


def _plan(point, width):
    stage = plan_stage(point.stage)
    rails = stage.rails
    devices = _devices(point)
    bands = _bands(devices, width)
    for band in bands:
        _place(band)
    _order(bands)
    for band in bands:
        band.pins = _pins(band)
    right = max(s.x1 for band in bands for s in band.segments)
    exit_x = tuple(snap(right + 0.8 + EXIT_PITCH * k) for k in range(len(PHASES)))
    cell_width = snap(exit_x[-1] + 0.6)
    trunks = _trunks(bands, right)

    # Band heights from the packed rows; pins move with their band
    y = 0.0
    for index, band in enumerate(bands):
        shift = snap(y - band.y)
        band.y = snap(y)
        for segment in band.segments:
            for device in segment.devices:
                device.y = snap(device.y + shift)
        band.pins = _pins(band)
        _pack(band, trunks, exit_x[-1], rails)
        device_top = max(device.top for s in band.segments for device in s.devices)
        # n-wells of two bands keep the wider gap
        wells = index + 1 < len(bands) and _has_well(band) and _has_well(bands[index + 1])
        gap = WELL_GAP if wells else BAND_GAP
        band.top = snap(max(device_top + gap, band.row_y(band.count - 1) + FIRST_ROW))
        y = band.top

    exits = _exits(bands, exit_x, rails)
    height = snap(max(y, stage.height))
    return Plan(width=cell_width, height=height, bands=bands, trunks=trunks, exits=exits)


def plan_clock(point):
    """The plan of the narrowest band width that gives the least area."""
    best = None
    for width in WIDTHS:
        try:
            plan = _plan(point, width)
        except RouteError:
            continue
        if best is None or plan.width * plan.height < best.width * best.height - 1e-6:
            best = plan
    if best is None:
        raise ValueError(f"no band width from {WIDTHS[0]:g} to {WIDTHS[-1]:g} um routes the clock cell")
    return best


def _tap(script, segment, band):
    diffusion, contact = MODELS[segment.key[0]][1:]
    y0 = band.y + TAP_Y
    tap = Rect(segment.x0, y0, segment.x1, y0 + TAP)
    cut = Rect(tap.x0 + 0.3, y0 + 0.165, tap.x1 - 0.3, y0 + TAP - 0.165)
    script.paint(diffusion, tap)
    script.paint(contact, cut)
    script.paint("li", cut.grow(0.08))
    script.paint("mcon", cut)
    script.paint("metal1", tap)
    return tap


def clock_script(point, cell="pump5v_clock"):
    """Magic Tcl that draws the clock cell; returns the script and its outline."""
    plan = plan_clock(point)
    # The stage's and core's cells share the folder, so only this cell's own .mag is deleted
    # first; one left from an earlier run would be loaded and drawn over
    script = Script(cell, fresh=False)
    script.lines.insert(0, f"file delete -force {cell}.mag")

    # Wells, taps and rails
    for band in plan.bands:
        for segment in band.segments:
            tap = _tap(script, segment, band)
            if segment.kind == "p":
                top = max(device.y + device.size[1] for device in segment.devices)
                script.paint("nwell", Rect(tap.x0 - WELL, tap.y0 - WELL, tap.x1 + WELL, top + WELL))

    # Devices, with the source and drain out to their stubs or down to the rail
    for band in plan.bands:
        for segment in band.segments:
            rail_top = band.y + TAP_Y + TAP
            for device in segment.devices:
                fet = device.fet
                script.device(fet.model, fet.name, device.x, device.y,
                              w=f"{fet.width:g}", l=f"{fet.length:g}", nf=1,
                              guard=0, topc=1, botc=0, full_metal=1)
                for side, net in ((-1, fet.source), (1, fet.drain)):
                    strip = device.strip(side)
                    if net == segment.rail:
                        script.paint("metal1", Rect(strip.x0, rail_top - 0.1, strip.x1, strip.y0 + 0.2))
                        continue
                    x, y = device.centre + side * device.reach, device.terminal_y
                    script.paint("metal1", Rect(min(x, strip.xc), y - 0.16, max(x, strip.xc), y + 0.16))
                    script.via("via1", x, y)
                script.via("via1", device.centre, device.gate_y)

    # Stubs to the tracks, and the tracks
    for band in plan.bands:
        for segment in band.segments:
            y = band.y + TAP_Y + TAP / 2
            for x in (segment.x0 + COLUMN / 2, segment.x1 - COLUMN / 2):
                script.via("via1", x, y)
        for pin in band.pins:
            y = band.row_y(band.rows[pin.net])
            script.paint("metal2", Rect(pin.x - STUB / 2, min(pin.y, y), pin.x + STUB / 2, max(pin.y, y)))
            if abs(y - pin.y) < PAD_GAP:
                # two via pads this close leave a notch beside a thin stub, so it is filled
                script.paint("metal2", Rect(pin.x - 0.16, min(pin.y, y), pin.x + 0.16, max(pin.y, y)))
            script.via("via2", pin.x, y)
        # via pads of one net in neighbouring columns are joined, as their gap is under the rule
        columns = {}
        for pin in band.pins:
            columns.setdefault(pin.net, set()).add(pin.x)
        for net, xs in columns.items():
            xs = sorted(xs)
            y = band.row_y(band.rows[net])
            for left, right in zip(xs, xs[1:]):
                if right - left < COLUMN + 0.1:
                    script.paint("metal2", Rect(left - 0.185, y - 0.185, right + 0.185, y + 0.185))
        for net, (x0, x1) in band.runs.items():
            y = band.row_y(band.rows[net])
            script.paint("metal3", Rect(x0 - TRACK / 2, y - TRACK / 2, x1 + TRACK / 2, y + TRACK / 2))

    # Trunks
    for net, (x, first, last) in plan.trunks.items():
        ys = [plan.bands[index].row_y(plan.bands[index].rows[net])
              for index in range(first, last + 1) if net in plan.bands[index].rows]
        script.paint("metal4", Rect(x - TRUNK / 2, min(ys) - 0.2, x + TRUNK / 2, max(ys) + 0.2))
        for y in ys:
            script.via("via3", x, y)

    # Phase outputs: down or up to the rail's height at the exit, then out on metal2
    outputs = {}
    for phase, (x, index, rail) in plan.exits.items():
        band = plan.bands[index]
        y = band.row_y(band.rows[phase])
        script.via("via2", x, y)
        script.paint("metal2", Rect(x - OUTPUT / 2, min(y, rail.y0), x + OUTPUT / 2, max(y, rail.y1)))
        outputs[phase] = Rect(x - OUTPUT / 2, rail.y0, plan.width, rail.y1)
        script.paint("metal2", outputs[phase])

    # Ports on their outputs or tracks, then every other net on its first track
    labelled = set()
    for number, name in enumerate(PORTS, 1):
        if name in outputs:
            rect = outputs[name]
            script.label(name, "metal2", Rect(rect.x1 - LABEL, rect.y0, rect.x1, rect.y1), port=number)
        else:
            found = [(band, band.runs[name]) for band in plan.bands if name in band.runs]
            if not found:
                raise ValueError(f"port {name} has no device")
            band, (x0, _) = found[0]
            y = band.row_y(band.rows[name])
            script.label(name, "metal3", Rect(x0, y - TRACK / 2, x0 + LABEL, y + TRACK / 2), port=number)
        labelled.add(name)
    for band in plan.bands:
        for net, (x0, _) in sorted(band.runs.items()):
            if net not in labelled:
                y = band.row_y(band.rows[net])
                script.label(net, "metal3", Rect(x0, y - TRACK / 2, x0 + LABEL, y + TRACK / 2))
                labelled.add(net)

    return script, Rect(0, 0, plan.width, plan.height)


def write_clock_script(point, folder, cell="pump5v_clock"):
    script, outline = clock_script(point, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script.finish(f"{cell}.gds")
    path = folder / f"{cell}.tcl"
    path.write_text(script.text())
    return path
