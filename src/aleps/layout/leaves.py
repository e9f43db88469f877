"""Leaf cells of the clock cell, painted on the routing grid, with shared rails and wells."""

import math
from dataclasses import dataclass, field

from aleps.layout.magic import Rect, snap
from aleps.netlist import NFET, NFET_LV, NFET_LVT, PFET, PFET_LV, PFET_LVT

# Routing grid: column x = (c + 0.5) GRID and track y = (t + 0.5) GRID from a leaf's corner
GRID = 0.46
RAILS = ("VDD", "VSS", "VP")

CONTACT = 0.17
CONTACT_GATE = 0.06     # diffusion contact to gate
DIFF_END = 0.06         # diffusion past its outer contact
REACH = CONTACT / 2 + CONTACT_GATE      # contact centre to gate edge
WIDE_REACH = 0.22       # the same beside a wider neighbour, for the endcap's spacing to its diffusion
ENDCAP = 0.13
PAD = 0.33              # poly pad of a gate contact
PAD_TO_DIFF = 0.19      # gate contact to NMOS diffusion
PAD_TO_PDIFF = 0.235    # the same to PMOS diffusion, past the p+ implant
LI_END = 0.08           # li past a contact, along the strip
TAP = 0.375             # tap strip from the leaf edge
RAIL = 0.39             # metal1 rail from the leaf edge
STRIP_GAP = 2           # columns between the outer contacts of two diffusion strips
MODEL_GAP = 4           # the same between strips of different models

# Magic layers of each model: device, diffusion, diffusion contact, family
MODELS = {
    NFET_LV: ("nmos", "ndiff", "ndiffc", "lv"),
    NFET_LVT: ("nmoslvt", "ndiff", "ndiffc", "lv"),
    PFET_LV: ("pmos", "pdiff", "pdiffc", "lv"),
    PFET_LVT: ("pmoslvt", "pdiff", "pdiffc", "lv"),
    NFET: ("mvnmos", "mvndiff", "mvndiffc", "mv"),
    PFET: ("mvpmos", "mvpdiff", "mvpdiffc", "mv"),
}
TAPS = {
    "lv": (("psd", "psc"), ("nsd", "nsc")),
    "mv": (("mvpsd", "mvpsc"), ("mvnsd", "mvnsc")),
}


def column_x(column):
    return snap((column + 0.5) * GRID)


def track_y(track):
    return snap((track + 0.5) * GRID)


@dataclass(frozen=True)
class Template:
    """Heights of one row kind; the NMOS diffusion hangs from n_top and the PMOS stands on p_bottom."""
    name: str
    family: str
    tracks: int
    n_max: float
    p_max: float
    gate_tracks: tuple      # the two rows of gate pads
    well_bottom: float
    well: str = "VDD"       # net of the n-well and its top rail; None for a substrate row

    @property
    def height(self):
        return snap(self.tracks * GRID)

    @property
    def n_top(self):
        return snap(track_y(self.gate_tracks[0]) - CONTACT / 2 - PAD_TO_DIFF)

    @property
    def p_bottom(self):
        return snap(track_y(self.gate_tracks[1]) + CONTACT / 2 + PAD_TO_PDIFF)

    @property
    def well_overlap(self):
        """n-well past the leaf's side at the end of a row."""
        return 0.35 if self.family == "mv" else 0.2


LOGIC = Template("logic", "lv", 13, 1.14, 2.02, (4, 6), 3.1)
PUMP = Template("pump", "lv", 13, 1.14, 2.02, (4, 6), 3.1, well="VP")
HIGH = Template("high", "mv", 17, 1.5, 3.0, (5, 7), 3.4)


def analog(tracks):
    """A substrate row of resistors or capacitors, VSS rails on both sides; a capacitor's gate
    pads sit near the top."""
    gates = (tracks - 5, tracks - 3)
    n_max = snap(track_y(gates[0]) - CONTACT / 2 - PAD_TO_DIFF - TAP - 0.28)
    return Template(f"analog{tracks}", "lv", tracks, n_max, 0.0, gates, 0.0, well=None)


@dataclass
class Pin:
    """A terminal of a leaf on li, reachable at the grid points listed."""
    net: str
    points: list


@dataclass
class Leaf:
    name: str
    kind: str
    template: object
    columns: int
    shapes: list = field(default_factory=list)      # (layer, Rect)
    pins: list = field(default_factory=list)
    tracks: int = 0

    @property
    def width(self):
        return snap(self.columns * GRID)

    @property
    def height(self):
        return snap(self.tracks * GRID)

    def paint(self, layer, rect):
        self.shapes.append((layer, rect))


# Devices of a leaf: fingers as edges between diffusion nodes

@dataclass
class Finger:
    model: str
    left: str
    gate: str
    right: str
    width: float
    length: float

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    def flipped(self):
        return Finger(self.model, self.right, self.gate, self.left, self.width, self.length)


def _fingers(fets, template):
    fingers = []
    for fet in fets:
        kind = "p" if "pfet" in fet.model else "n"
        limit = template.p_max if kind == "p" else template.n_max
        count = max(1, math.ceil(fet.width / limit - 1e-9))
        width = snap(fet.width / count)
        for _ in range(count):
            fingers.append(Finger(fet.model, fet.drain, fet.gate, fet.source, width, fet.length))
    return fingers


def _trails(fingers, limit=4000):
    """Diffusion strips: trails through the fingers, fewest first, deterministic."""
    best = None
    budget = [limit]

    def extend(strips, left):
        nonlocal best
        budget[0] -= 1
        if best is not None and len(strips) > len(best):
            return
        if not left:
            if best is None or len(strips) < len(best):
                best = [list(strip) for strip in strips]
            return
        if budget[0] < 0 and best is not None:
            return
        tried = set()
        if strips:
            end = strips[-1][-1].right
            for index, finger in enumerate(left):
                for candidate in (finger, finger.flipped()):
                    key = (candidate.left, candidate.gate, candidate.right, candidate.width,
                           candidate.length, candidate.model)
                    if candidate.left == end and candidate.model == strips[-1][-1].model \
                            and key not in tried:
                        tried.add(key)
                        strips[-1].append(candidate)
                        extend(strips, left[:index] + left[index + 1:])
                        strips[-1].pop()
            if tried:
                return
        starts = set()
        for index, finger in enumerate(left):
            for candidate in (finger, finger.flipped()):
                key = (candidate.left, candidate.gate, candidate.right, candidate.width,
                       candidate.length, candidate.model)
                if key in starts:
                    continue
                starts.add(key)
                strips.append([candidate])
                extend(strips, left[:index] + left[index + 1:])
                strips.pop()

    extend([], list(fingers))
    return best or []


def _score(n_gates, p_gates):
    return sum(1 for x, net in p_gates.items() if n_gates.get(x) == net)


def _columns(strips, start=1, extra=frozenset()):
    """Node columns of each strip, and the column past the last; extra names (strip, finger)
    pairs that get one more column."""
    placed = []
    column = start
    previous = None
    for number, strip in enumerate(strips):
        if previous is not None:
            column += MODEL_GAP if previous != strip[0].model else STRIP_GAP
        nodes = [column]
        for index, finger in enumerate(strip):
            before = strip[index - 1].width if index else 0.0
            after = strip[index + 1].width if index + 1 < len(strip) else 0.0
            reach_left = WIDE_REACH if before > finger.width + 1e-9 else REACH
            reach_right = WIDE_REACH if after > finger.width + 1e-9 else REACH
            span = reach_left + finger.length + reach_right
            column += max(1, math.ceil(span / GRID - 1e-9)) + ((number, index) in extra)
            nodes.append(column)
        placed.append((strip, nodes))
        previous = strip[-1].model
    return placed, column


def _gates(placed):
    gates = {}
    for strip, nodes in placed:
        for finger, a, b in zip(strip, nodes, nodes[1:]):
            gates[snap((column_x(a) + column_x(b)) / 2)] = finger.gate
    return gates


class LeafError(ValueError):
    """A leaf whose devices do not fit its row's template."""


def cmos_leaf(name, kind, fets, template):
    """Paint a leaf from its transistors: strips of fingers, contacts, gates, pins and rails."""
    leaf = Leaf(name, kind, template, 0, tracks=template.tracks)
    fingers = _fingers(fets, template)
    n_strips = _trails([f for f in fingers if f.kind == "n"])
    p_fingers = [f for f in fingers if f.kind == "p"]

    # The PMOS strips and offsets that share the most gates with the NMOS; where the pads do not
    # fit, the fingers at the crowded gate get a column more
    p_strips = _trails(p_fingers)
    best = None
    for n_shift in range(3):
        for p_shift in range(3):
            for candidate in _orientations(p_strips):
                found = _arrange(n_strips, candidate, n_shift, p_shift, template)
                if found is None:
                    continue
                score = (found[0], -found[3])
                if best is None or score > best[0]:
                    best = (score,) + found[1:]
    if best is None:
        raise LeafError(f"{name}: no arrangement leaves room for the gate pads")
    _, n_placed, p_placed, end, gate_info, pads, pad_rows = best
    leaf.columns = end + 1

    height = template.height
    n_top, p_bottom = template.n_top, template.p_bottom
    # Rails and taps
    if p_fingers and template.well is None:
        raise LeafError(f"{name}: PMOS in a {template.name} row, which has no n-well")
    _rails(leaf, template)

    for key, (sides, length) in sorted(pads.items(), key=lambda item: _key_x(item[0])):
        x = _key_x(key)
        row, column = pad_rows[key]
        y = track_y(row)
        present = gate_info[x]
        net = present["n"][0].gate if sides.startswith("n") else present["p"][0].gate
        widths = {side: present[side][0].width for side in present}
        for shape in _poly(x, sides, length, row, template, widths):
            leaf.paint("poly", Rect(*shape))
        cut = Rect(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        leaf.paint("polycont", cut)
        cx = column_x(column)
        leaf.paint("li", Rect(min(cx - CONTACT / 2, x - CONTACT / 2 - LI_END), y - CONTACT / 2,
                              max(cx + CONTACT / 2, x + CONTACT / 2 + LI_END), y + CONTACT / 2))
        _add_pin(leaf, net, [(column, row)])

    # Devices and diffusion contacts
    for side, placed in (("n", n_placed), ("p", p_placed)):
        for strip, nodes in placed:
            device, diffusion, contact, _ = MODELS[strip[0].model]

            def span(finger):
                if side == "n":
                    return n_top - finger.width, n_top
                return p_bottom, p_bottom + finger.width

            for index, (finger, a, b) in enumerate(zip(strip, nodes, nodes[1:])):
                y0, y1 = span(finger)
                x = snap((column_x(a) + column_x(b)) / 2)
                left = column_x(a) - CONTACT / 2 - DIFF_END
                right = column_x(b) + CONTACT / 2 + DIFF_END
                leaf.paint(diffusion, Rect(left, y0, right, y1))
                leaf.paint(device, Rect(x - finger.length / 2, y0, x + finger.length / 2, y1))
            for index, column in enumerate(nodes):
                around = [strip[i] for i in (index - 1, index) if 0 <= i < len(strip)]
                net = strip[index].left if index < len(strip) else strip[-1].right
                y0 = max(span(f)[0] for f in around)
                y1 = min(span(f)[1] for f in around)
                x = column_x(column)
                cut = Rect(x - CONTACT / 2, y0 + DIFF_END, x + CONTACT / 2, y1 - DIFF_END)
                leaf.paint(contact, cut)
                li = Rect(x - CONTACT / 2, cut.y0 - LI_END, x + CONTACT / 2, cut.y1 + LI_END)
                rail = _rail(net, side, template)
                if rail == "bottom":
                    li = Rect(li.x0, 0, li.x1, li.y1)
                elif rail == "top":
                    li = Rect(li.x0, li.y0, li.x1, height)
                leaf.paint("li", li)
                if rail is None:
                    points = [(column, t) for t in range(template.tracks)
                              if li.y0 - 1e-9 <= track_y(t) - CONTACT / 2
                              and track_y(t) + CONTACT / 2 <= li.y1 + 1e-9]
                    if not points:
                        raise LeafError(f"{name}: contact at column {column} reaches no track")
                    _add_pin(leaf, net, points)
    return leaf


def _rails(leaf, template):
    """Taps, li and metal1 rails along both edges; the n-well over the top part."""
    (psd, psc), (nsd, nsc) = TAPS[template.family]
    width, height = leaf.width, leaf.height
    if template.well is None:
        top_tap, top_cut = psd, psc
    else:
        top_tap, top_cut = nsd, nsc
        leaf.paint("nwell", Rect(0, template.well_bottom, width, height))
    leaf.paint(psd, Rect(0, 0, width, TAP))
    leaf.paint(top_tap, Rect(0, height - TAP, width, height))
    leaf.paint("li", Rect(0, 0, width, TAP + 0.02))
    leaf.paint("li", Rect(0, height - TAP - 0.02, width, height))
    leaf.paint("metal1", Rect(0, 0, width, RAIL))
    leaf.paint("metal1", Rect(0, height - RAIL, width, height))
    for column in range(leaf.columns):
        x = column_x(column)
        for track, cut_layer in ((0, psc), (template.tracks - 1, top_cut)):
            y = track_y(track)
            cut = Rect(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
            leaf.paint(cut_layer, cut)
            leaf.paint("mcon", cut)


def _arrange(n_strips, p_strips, n_shift, p_shift, template, tries=30):
    extra = {"n": set(), "p": set()}
    for _ in range(tries):
        n_placed, n_end = _columns(n_strips, 1 + n_shift, extra["n"])
        p_placed, p_end = _columns(p_strips, 1 + p_shift, extra["p"])
        gate_info, pads = _pads(n_placed, p_placed)
        pad_rows = _pad_rows(pads, gate_info, template)
        if isinstance(pad_rows, dict):
            score = _score(_gates(n_placed), _gates(p_placed))
            return score, n_placed, p_placed, max(n_end, p_end), gate_info, pads, pad_rows
        crowded = pad_rows
        for side, placed in (("n", n_placed), ("p", p_placed)):
            for number, (strip, nodes) in enumerate(placed):
                for index, (a, b) in enumerate(zip(nodes, nodes[1:])):
                    if abs((column_x(a) + column_x(b)) / 2 - crowded) < 1e-6:
                        extra[side].add((number, index))
    return None


def _pads(n_placed, p_placed):
    """Gate pads: one poly line where both sides have the same net, else one a side."""
    gate_info = {}
    for side, placed in (("n", n_placed), ("p", p_placed)):
        for strip, nodes in placed:
            for finger, a, b in zip(strip, nodes, nodes[1:]):
                x = snap((column_x(a) + column_x(b)) / 2)
                gate_info.setdefault(x, {})[side] = (finger, a, b)
    pads = {}
    for x, sides in gate_info.items():
        if len(sides) == 2 and sides["n"][0].gate == sides["p"][0].gate \
                and sides["n"][0].length == sides["p"][0].length:
            pads[x] = ("np", sides["n"][0].length)
        elif len(sides) == 2:
            pads[(x, "n")] = ("n", sides["n"][0].length)
            pads[(x, "p")] = ("p", sides["p"][0].length)
        else:
            side = next(iter(sides))
            pads[x] = (side + "?", sides[side][0].length)
    return gate_info, pads


def _apart(a, b, space):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return dx * dx + dy * dy >= space * space - 1e-9


def _poly(x, sides, length, row, template, widths):
    """Poly of one gate with its pad on the given track: the line and the pad."""
    y = track_y(row)
    low, high = y - PAD / 2, y + PAD / 2
    if sides.startswith("n"):
        low = min(low, template.n_top - widths["n"] - ENDCAP)
        high = max(high, template.n_top + ENDCAP)
    if "p" in sides:
        low = min(low, template.p_bottom - ENDCAP)
        high = max(high, template.p_bottom + widths["p"] + ENDCAP)
    half = max(PAD, length) / 2
    return [(x - length / 2, low, x + length / 2, high), (x - half, y - PAD / 2, x + half, y + PAD / 2)]


def _pad_rows(pads, gate_info, template):
    """Row and pin column of each pad, the poly of different gates and the li of different pads
    kept apart; the x of a gate that does not fit, if one does not."""
    low_row, high_row = template.gate_tracks
    strips = {row: [] for row in template.gate_tracks}
    result = {}
    shapes = {}

    def widths(key):
        x = _key_x(key)
        return {side: gate_info[x][side][0].width for side in gate_info[x]}

    # before its pad is placed, a gate holds at least the poly to its nearer pad row
    for key, (sides, length) in pads.items():
        least = {"n": "n", "p": "p", "np": "np", "n?": "n", "p?": "p"}[sides]
        row = low_row if least.startswith("n") else high_row
        shapes[key] = _poly(_key_x(key), least, length, row, template, widths(key))[:1]

    # split gates take their own rows; the rest are fitted around them
    order = sorted(pads, key=lambda key: (0 if isinstance(key, tuple) else 1, _key_x(key)))
    for key in order:
        sides, length = pads[key]
        x = _key_x(key)
        choices = {"n": [low_row], "p": [high_row], "np": [low_row, high_row],
                   "n?": [low_row, high_row], "p?": [high_row, low_row]}[sides]
        half = max(PAD, length) / 2
        found = None
        for row in choices:
            mine = _poly(x, sides, length, row, template, widths(key))
            if not all(_apart(a, b, 0.21) for other, theirs in shapes.items() if other != key
                       for a in mine for b in theirs):
                continue
            near = int(round(x / GRID - 0.5))
            for column in sorted(range(near - 1, near + 2), key=lambda c: (abs(column_x(c) - x), c)):
                cx = column_x(column)
                if abs(cx - x) > half + GRID / 2:
                    continue
                span = (min(cx - CONTACT / 2, x - CONTACT / 2 - LI_END),
                        max(cx + CONTACT / 2, x + CONTACT / 2 + LI_END))
                if all(span[0] >= b + 0.17 - 1e-9 or span[1] <= a - 0.17 + 1e-9 for a, b in strips[row]):
                    found = (row, column, span, mine)
                    break
            if found:
                break
        if found is None:
            return x
        row, column, span, mine = found
        strips[row].append(span)
        shapes[key] = mine
        result[key] = (row, column)
    return result


def _orientations(strips):
    """The strips in their order and reversed, each as found and flipped end to end."""
    if not strips:
        return [[]]
    flipped = [[f.flipped() for f in reversed(strip)] for strip in strips]
    options = [strips, flipped, list(reversed(strips)), list(reversed(flipped))]
    if len(strips) == 2:
        options += [[strips[0], flipped[1]], [flipped[0], strips[1]],
                    [strips[1], flipped[0]], [flipped[1], strips[0]]]
    return options


def _key_x(key):
    return key[0] if isinstance(key, tuple) else key


def _rail(net, side, template):
    if side == "n" and net == "VSS":
        return "bottom"
    if side == "p" and net == template.well:
        return "top"
    return None


def _add_pin(leaf, net, points):
    """One pin for each piece of li; pins of one net are joined by the router."""
    leaf.pins.append(Pin(net, list(points)))


# High-resistance poly: vertical segments in series in a substrate row

RES_WIDTH = 0.35
RES_HEAD = 2.16         # xpolycontact at each end of a segment
RES_PITCH = 0.83
RES_TO_TAP = 0.6
RES_SIDE = 0.24         # to the leaf's side: half the space between two resistors
RES_DELTA = 0.16        # extracted length past the drawn body


def resistor_leaf(name, length, template, ends=("A", "B")):
    """Segments of high-resistance poly in series, an even number, so that both ends are at the
    top of the leaf, next to the logic row above."""
    leaf = Leaf(name, "res", template, 0, tracks=template.tracks)
    height = template.height
    bottom = max(TAP + RES_TO_TAP, track_y(1) + CONTACT / 2 + 0.2)
    top = height - bottom
    body_max = top - bottom - 2 * RES_HEAD
    count = max(2, math.ceil((length - RES_DELTA) / (body_max + RES_DELTA) - 1e-9))
    count += count % 2
    body = snap(length / count - RES_DELTA)
    if abs(count * (body + RES_DELTA) - length) > 0.002 * length:
        raise LeafError(f"{name}: {count} segments do not make {length:g} um")
    left = GRID + RES_SIDE
    xs = [snap(left + RES_PITCH * i) for i in range(count)]
    leaf.columns = int(math.ceil((xs[-1] + RES_WIDTH + RES_SIDE) / GRID)) + 1
    y0 = snap(top - body - 2 * RES_HEAD)
    heads = []
    for x in xs:
        low = Rect(x, y0, x + RES_WIDTH, y0 + RES_HEAD)
        high = Rect(x, y0 + RES_HEAD + body, x + RES_WIDTH, y0 + 2 * RES_HEAD + body)
        leaf.paint("xpolycontact", low)
        leaf.paint("xpolyres", Rect(x, low.y1, x + RES_WIDTH, high.y0))
        leaf.paint("xpolycontact", high)
        heads.append((low, high))

    # series jumpers on li, alternately at the bottom and the top
    for index in range(count - 1):
        low_a, high_a = heads[index]
        low_b, high_b = heads[index + 1]
        a, b = (low_a, low_b) if index % 2 == 0 else (high_a, high_b)
        leaf.paint("li", Rect(a.x0, a.y0 + 0.3, b.x1, a.y1 - 0.3))

    _res_terminal(leaf, heads[0][1], ends[0], down=False)
    _res_terminal(leaf, heads[-1][1], ends[1], down=False)

    _rails(leaf, template)
    leaf.segments = count
    leaf.body = body
    return leaf


def _res_terminal(leaf, head, port, down):
    """li from a head to the grid point on the track next to the rail."""
    column = int(head.xc / GRID)
    cx = column_x(column)
    track = 1 if down else leaf.tracks - 2
    y = track_y(track)
    leaf.paint("li", Rect(min(cx - CONTACT / 2, head.x0), y - CONTACT / 2,
                          max(cx + CONTACT / 2, head.x1), y + CONTACT / 2))
    if down:
        leaf.paint("li", Rect(head.x0, y - CONTACT / 2, head.x1, head.y0 + 0.5))
    else:
        leaf.paint("li", Rect(head.x0, head.y1 - 0.5, head.x1, y + CONTACT / 2))
    _add_pin(leaf, port, [(column, track)])
