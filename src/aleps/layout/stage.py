"""Layout of one four-phase pump stage as a Magic Tcl script."""

from dataclasses import dataclass
from pathlib import Path

from aleps.layout.magic import Rect, Script, snap
from aleps.netlist import flying_names

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Geometry of the kit generators' transistors (guard 0, topc 1, botc 0), from
# their lower-left corner: finger pitch, bbox margin, first strip edge, strip
# bottom, and the gate pad row above the strips.
PITCH = 0.79
STRIP = 0.23
PAD = (0.46, 0.23)
FET = {
    "n": dict(margin=0.29, strip_x=0.03, strip_y=0.13, pad_x=0.31, pad_y=0.29, top=0.57),
    "p": dict(margin=0.65, strip_x=0.21, strip_y=0.31, pad_x=0.49, pad_y=0.515, top=0.81),
}

# Geometry of the kit generator's MIM from its lower-left corner: the bottom
# plate is side + 1.86 wide and side + 0.4 high, the top plate (metal4) starts
# 0.195 in, and the bottom plate's own metal4 strip runs up its right edge.
MIM_WIDE = 1.86
MIM_HIGH = 0.4
MIM_TOP_INSET = 0.195
MIM_STRIP = 1.38

# Rules we keep to (um)
RING_OUT = 0.4          # n-well past the deep n-well edge
RING_IN = 1.1           # n-well inside the deep n-well edge
GAP = 1.0               # between devices; the gate riser runs here
TRACK = 0.32            # metal2 track width
PITCH_TRACK = 0.9
TAP = 0.5
RAIL = 0.8
RAIL_GAP = 0.6
EDGE = 0.7              # capacitor bottom plate to the cell edge
CHANNEL = 6.6           # between the flying capacitors, for the top-plate drops
COLUMN = 1.0            # pitch of the drops in the channel
WIRE = 0.6              # metal4 drops and tabs
MIM_GAP = 1.5           # between gate capacitors, and between the MIMs of one flying capacitor
ISLAND = 0.5            # metal3 under a stacked via2 and via3, over the minimum area
VSS_RAIL = (0.1, 0.6)   # metal1 along the bottom, over the substrate tie

# metal2 tracks across the device row, from the strip bottom
TRACKS = ("IO", "X1", "X2", "G1", "G2")


@dataclass
class Fet:
    name: str
    kind: str           # "n" or "p"
    width: float        # per finger
    fingers: int
    length: float
    even: str           # net on strips 0, 2, ...
    odd: str            # net on strips 1, 3, ...
    gate: str
    x: float = 0.0
    y: float = 0.0

    @property
    def size(self):
        geometry = FET[self.kind]
        return PITCH * self.fingers + geometry["margin"], self.width + geometry["top"]

    @property
    def right(self):
        return self.x + self.size[0]

    @property
    def clamp(self):
        return self.name.startswith("MC")

    def strips(self):
        geometry = FET[self.kind]
        for index in range(self.fingers + 1):
            x0 = self.x + geometry["strip_x"] + PITCH * index
            net = self.even if index % 2 == 0 else self.odd
            yield net, Rect(x0, self.y + geometry["strip_y"],
                            x0 + STRIP, self.y + geometry["strip_y"] + self.width)

    def pads(self):
        geometry = FET[self.kind]
        x0 = self.x + geometry["pad_x"]
        y0 = self.y + self.width + geometry["pad_y"]
        x1 = x0 + PITCH * (self.fingers - 1) + PAD[0]
        return Rect(x0, y0, x1, y0 + PAD[1])


def stage_devices(stage):
    """Transistors of the p-well (left) and of the n-well (right), in row order.

    Nets name the track they use: G1 and G2 carry GN1 and GN2 in the p-well and
    GP1 and GP2 in the n-well, IO carries IN and OUT.
    """
    wn, wp, wc = stage.finger_width("nmos"), stage.finger_width("pmos"), stage.clamp_width
    ln, lp, lc = stage.nmos_length, stage.pmos_length, stage.clamp_length
    nf, pf = stage.nmos_fingers, stage.pmos_fingers
    pocket = [
        Fet("MCN1", "n", wc, 1, lc, "IO", "G1", "G2"),
        Fet("MCN2", "n", wc, 1, lc, "IO", "G2", "G1"),
        Fet("MN1", "n", wn, nf, ln, "IO", "X1", "G1"),
        Fet("MN2", "n", wn, nf, ln, "IO", "X2", "G2"),
    ]
    well = [
        Fet("MCP1", "p", wc, 1, lc, "IO", "G1", "G2"),
        Fet("MCP2", "p", wc, 1, lc, "IO", "G2", "G1"),
        Fet("MP1", "p", wp, pf, lp, "IO", "X1", "G1"),
        Fet("MP2", "p", wp, pf, lp, "IO", "X2", "G2"),
    ]
    return pocket, well


@dataclass
class Plan:
    """Where everything of the stage goes, in um from the cell's lower-left corner."""
    width: float
    height: float
    strip_bottom: float
    tracks: dict
    pocket: list
    well: list
    pw_tap: Rect
    nw_taps: tuple
    dnw: Rect
    pocket_area: Rect
    row: tuple          # left and right end of the X and gate tracks
    flying: tuple       # lower-left corners of the MIMs of CF1 and of CF2, from the channel out
    gate_mims: dict     # name: lower-left corner
    columns: dict       # drop name: x
    low_wire: float     # y of the metal4 run of the flying top plates
    band: dict          # y of the two metal4 runs of the gate top plates
    rails: dict         # name: Rect


def _check(stage):
    if stage.topology != "four_phase":
        raise ValueError(f"the layout writer draws the four_phase stage without selectors, "
                         f"not {stage.topology}")
    if stage.has_selectors:
        raise ValueError("the layout writer draws the four_phase stage without selectors")
    span = min(stage.finger_width("nmos"), stage.finger_width("pmos"))
    if span < (len(TRACKS) - 1) * PITCH_TRACK + 0.9:
        raise ValueError(f"switch fingers of {span} um are too short for five tracks")
    if stage.clamp_width > 4.0:
        raise ValueError(f"clamp width {stage.clamp_width} um leaves no room to reach the IO track")


def plan_stage(stage):
    _check(stage)
    pocket, well = stage_devices(stage)
    pieces, side = stage.flying_mims
    side_n, side_p = stage.gate_mim_side_um("n"), stage.gate_mim_side_um("p")
    cf_width, cf_height = side + MIM_WIDE, side + MIM_HIGH

    # Further MIMs of a flying capacitor go outwards along the row, so the inner ones, the
    # channel and the device row move in by this much from the cell edges
    inner = EDGE + (pieces - 1) * (cf_width + MIM_GAP)
    width = snap(2 * inner + 2 * cf_width + CHANNEL)
    centre = snap(inner + cf_width + CHANNEL / 2)
    columns = {"GN1": centre - 1.5 * COLUMN, "GN2": centre - 0.5 * COLUMN,
               "GP2": centre + 0.5 * COLUMN, "GP1": centre + 1.5 * COLUMN}
    columns["X1"], columns["X2"] = columns["GN1"], columns["GP1"]
    columns = {name: snap(x) for name, x in columns.items()}

    # Heights of the device row
    ring_bottom = 1.5
    dnw_bottom = ring_bottom + RING_OUT
    strip_bottom = dnw_bottom + RING_IN + 1.0
    tracks = {name: snap(strip_bottom + 0.45 + PITCH_TRACK * index)
              for index, name in enumerate(TRACKS)}
    for fet in pocket + well:
        if fet.clamp:
            start = tracks[fet.odd] - fet.width / 2
        else:
            start = strip_bottom
        fet.y = snap(start - FET[fet.kind]["strip_y"])
    device_top = max(fet.y + fet.size[1] for fet in pocket + well)
    dnw_top = snap(device_top + 0.8 + RING_IN)

    # Widths along the row: the p-well ends under the channel, so the gate tracks can split there
    pocket_width = RING_IN + 0.6 + TAP + GAP + sum(fet.size[0] + GAP for fet in pocket) + 0.2
    dnw_left = snap(columns["GN2"] - pocket_width)
    x = dnw_left + RING_IN + 0.6
    pw_tap = Rect(x, strip_bottom, x + TAP, strip_bottom + stage.finger_width("nmos"))
    x = pw_tap.x1 + GAP
    for fet in pocket:
        fet.x = snap(x)
        x = fet.right + GAP
    pocket_right = snap(x + 0.2)
    x = pocket_right + 0.8
    span = stage.finger_width("pmos")
    nw_left = Rect(x, strip_bottom, x + TAP, strip_bottom + span)
    x = nw_left.x1 + GAP
    for fet in well:
        fet.x = snap(x)
        x = fet.right + GAP
    nw_right = Rect(x, strip_bottom, x + TAP, strip_bottom + span)
    dnw = Rect(dnw_left, dnw_bottom, nw_right.x1 + 0.8 + RING_IN, dnw_top)
    if dnw.x1 + RING_OUT > width - 0.5:
        raise ValueError(f"the device row ({dnw.x1 - dnw.x0:.2f} um) does not fit under the "
                         f"capacitors")
    pocket_area = Rect(dnw.x0 + RING_IN, dnw.y0 + RING_IN, pocket_right, dnw.y1 - RING_IN)

    # Flying capacitors over the row, gate capacitors above them, phase rails between and on top
    cf_bottom = 1.4
    pitch = cf_width + MIM_GAP
    flying = (tuple((inner - index * pitch, cf_bottom) for index in range(pieces)),
              tuple((inner + cf_width + CHANNEL + index * pitch, cf_bottom)
                    for index in range(pieces)))
    cf_top = cf_bottom + cf_height
    rails = {}
    y = cf_top + RAIL_GAP
    for name in ("PH1", "PH2"):
        rails[name] = Rect(0, y, width, y + RAIL)
        y += RAIL + RAIL_GAP
    band = {"low": snap(cf_top + 0.85), "high": snap(cf_top + 2.05)}
    # the gate capacitors keep capm.11's 1.34 um from the flying plates' risers
    gate_bottom = snap(y - RAIL_GAP + 1.4)
    gn_width, gp_width = side_n + MIM_WIDE, side_p + MIM_WIDE
    # the gate row keeps to the cell edges, so it spreads out when the flying capacitors grow
    right = width - EDGE
    gate_mims = {
        "CN1": (EDGE, gate_bottom),
        "CN2": (EDGE + gn_width + MIM_GAP, gate_bottom),
        "CP1": (right - gp_width, gate_bottom),
        "CP2": (right - 2 * gp_width - MIM_GAP, gate_bottom),
    }
    if gate_mims["CN2"][0] + gn_width + MIM_GAP > gate_mims["CP2"][0]:
        raise ValueError("the gate capacitors do not fit in one row above the flying capacitors")
    y = gate_bottom + max(side_n, side_p) + MIM_HIGH + 0.8
    for name in ("PN1", "PN2", "PP1", "PP2"):
        rails[name] = Rect(0, y, width, y + RAIL)
        y += RAIL + RAIL_GAP
    height = snap(y - RAIL_GAP + 0.3)

    return Plan(width=width, height=height, strip_bottom=strip_bottom, tracks=tracks,
                pocket=pocket, well=well, pw_tap=pw_tap, nw_taps=(nw_left, nw_right), dnw=dnw,
                pocket_area=pocket_area, row=(pw_tap.x0 - 0.2, nw_right.x1 + 0.2),
                flying=flying, gate_mims=gate_mims, columns=columns,
                low_wire=0.5, band=band, rails=rails)


def _tap(script, tap, diffusion, contact):
    script.paint(diffusion, tap)
    cut = Rect(tap.x0 + 0.165, tap.y0 + 0.2, tap.x1 - 0.165, tap.y1 - 0.2)
    script.paint(contact, cut)
    script.paint("li", cut.grow(0.08, 0.08))
    script.paint("mcon", cut)
    script.paint("metal1", cut.grow(0.085, 0.1))


def _drop(script, x, top, bottom, landing):
    """A metal4 drop in the channel from top to bottom, with a stacked via to the metal2 track."""
    script.paint("metal4", Rect(x - WIRE / 2, min(top, bottom), x + WIRE / 2, max(top, bottom)))
    script.paint("metal3", Rect(x - ISLAND / 2, landing - ISLAND / 2,
                                x + ISLAND / 2, landing + ISLAND / 2))
    script.via("via3", x, landing)
    script.via("via2", x, landing)


def stage_script(stage, cell="pump5v_stage"):
    """Magic Tcl that draws the stage; returns the script and its outline."""
    plan = plan_stage(stage)
    script = Script(cell)
    width, tracks = plan.width, plan.tracks
    pocket, well = plan.pocket, plan.well

    # Substrate tie along the bottom
    script.paint("psd", Rect(0.3, 0.1, width - 0.3, 0.6))
    script.paint("psc", Rect(0.5, 0.265, width - 0.5, 0.435))
    script.paint("li", Rect(0.4, 0.2, width - 0.4, 0.5))
    script.paint("mcon", Rect(0.5, 0.265, width - 0.5, 0.435))
    vss = Rect(0, VSS_RAIL[0], width, VSS_RAIL[1])
    script.paint("metal1", vss)

    # Deep n-well pocket: the isolated p-well on IN, the n-well and ring on OUT
    script.paint("dnwell", plan.dnw)
    script.paint("nwell", plan.dnw.grow(RING_OUT))
    script.erase("nwell", plan.pocket_area)
    _tap(script, plan.pw_tap, "mvpsd", "mvpsc")
    for tap in plan.nw_taps:
        _tap(script, tap, "mvnsd", "mvnsc")

    # Devices
    for fet in pocket + well:
        generator = NFET if fet.kind == "n" else PFET
        script.device(generator, fet.name, fet.x, fet.y,
                      w=f"{fet.width:g}", l=f"{fet.length:g}", nf=fet.fingers,
                      guard=0, topc=1, botc=0, full_metal=1)

    # Metal2 tracks; IO, G1 and G2 split where the p-well ends
    split = plan.pocket_area.x1 + 0.4
    columns = plan.columns
    row_left, row_right = plan.row

    def track(name, x0, x1):
        y = tracks[name]
        rect = Rect(x0, y - TRACK / 2, x1, y + TRACK / 2)
        script.paint("metal2", rect)
        return rect

    drawn = {
        "IN": track("IO", 0, split - 0.2),
        "OUT": track("IO", split + 0.2, width),
        "X1": track("X1", row_left, row_right),
        "X2": track("X2", row_left, row_right),
        "GN1": track("G1", row_left, columns["GN1"] + 0.3),
        "GP1": track("G1", columns["GP1"] - 0.3, row_right),
        "GN2": track("G2", row_left, columns["GN2"] + 0.3),
        "GP2": track("G2", columns["GP2"] - 0.3, row_right),
    }

    for fet in pocket + well:
        for index, (net, strip) in enumerate(fet.strips()):
            if fet.clamp and net == "IO":
                # The clamp's terminal strip is short, so it reaches the IO track on li below
                # the device, where nothing else is drawn.
                y = tracks["IO"]
                script.paint("li", Rect(strip.x0, y - 0.2, strip.x1, strip.y0 + 0.1))
                cut = Rect(strip.xc - 0.085, y - 0.085, strip.xc + 0.085, y + 0.085)
                script.paint("mcon", cut)
                script.paint("metal1", cut.grow(0.03, 0.06))
            script.via("via1", strip.xc, tracks[net])

        # Gate bar over the pads, then a riser in the gap to the gate's track
        pads = fet.pads()
        y = tracks[fet.gate]
        riser = Rect(fet.right + 0.35, min(y - TRACK / 2 - 0.05, pads.y0),
                     fet.right + 0.65, max(y + TRACK / 2 + 0.05, pads.y1))
        script.paint("metal1", Rect(pads.x0, pads.y0, riser.x1, pads.y1))
        script.paint("metal1", riser)
        script.via("via1", riser.xc, y)

    for tap in (plan.pw_tap,) + plan.nw_taps:
        script.via("via1", tap.xc, tracks["IO"])

    # Flying capacitors: each top plate down a metal4 tab to the bottom run, which drops in the
    # channel; the MIMs of one capacitor share the run
    side = stage.mim_side_um
    for index, corners in enumerate(plan.flying, 1):
        node, phase = f"X{index}", plan.rails[f"PH{index}"]
        tabs = []
        for name, (x0, y0) in zip(flying_names(stage, index), corners):
            script.device(MIM, name, x0, y0, w=f"{side:g}", l=f"{side:g}")
            near = x0 + side - 0.7 if index == 1 else x0 + 0.8
            script.paint("metal4", Rect(near - WIRE / 2, plan.low_wire - WIRE / 2,
                                        near + WIRE / 2, y0 + MIM_TOP_INSET + 1.0))
            tabs.append(near)
        column = columns[node]
        script.paint("metal4", Rect(min(tabs + [column]) - WIRE / 2, plan.low_wire - WIRE / 2,
                                    max(tabs + [column]) + WIRE / 2, plan.low_wire + WIRE / 2))
        _drop(script, column, plan.low_wire, tracks[node] + 0.25, tracks[node])

        # bottom plates up to their phase rail
        for x0, y0 in corners:
            riser = Rect(x0 + 8.0, y0 + side, x0 + side - 8.0, phase.y1)
            script.paint("metal3", riser)
            script.via("via2", riser.xc, phase.yc, riser.x1 - riser.x0 - 0.2, RAIL - 0.2)

    # Gate capacitors: top plate down a tab to its run in the band, then a drop in the channel
    runs = {"GN1": "low", "GN2": "high", "GP1": "low", "GP2": "high"}
    for name, (x0, y0) in plan.gate_mims.items():
        kind, branch = name[1].lower(), name[2]
        node = f"G{kind.upper()}{branch}"
        gate_side = stage.gate_mim_side_um(kind)
        script.device(MIM, name, x0, y0, w=f"{gate_side:g}", l=f"{gate_side:g}")
        near = x0 + gate_side - 0.7 if kind == "n" else x0 + 0.8
        run = plan.band[runs[node]]
        script.paint("metal4", Rect(near - WIRE / 2, run - WIRE / 2,
                                    near + WIRE / 2, y0 + MIM_TOP_INSET + 1.0))
        column = columns[node]
        script.paint("metal4", Rect(min(near, column) - WIRE / 2, run - WIRE / 2,
                                    max(near, column) + WIRE / 2, run + WIRE / 2))
        track_name = "G1" if branch == "1" else "G2"
        _drop(script, column, run, tracks[track_name] - 0.25, tracks[track_name])

        rail = plan.rails[f"P{kind.upper()}{branch}"]
        riser = Rect(x0 + 2.0, y0 + gate_side, x0 + gate_side - 2.0, rail.y1)
        script.paint("metal3", riser)
        script.via("via2", riser.xc, rail.yc, riser.x1 - riser.x0 - 0.2, RAIL - 0.2)

    for rail in plan.rails.values():
        script.paint("metal2", rail)

    # Ports and probe nets
    edge = 0.3
    track_in, track_out = drawn["IN"], drawn["OUT"]
    script.label("IN", "metal2", Rect(0, track_in.y0, edge, track_in.y1), port=1)
    script.label("OUT", "metal2", Rect(width - edge, track_out.y0, width, track_out.y1), port=2)
    for number, name in enumerate(("PH1", "PH2", "PN1", "PN2", "PP1", "PP2"), 3):
        rail = plan.rails[name]
        script.label(name, "metal2", Rect(0, rail.y0, edge, rail.y1), port=number)
    script.label("VSS", "metal1", Rect(0, vss.y0, edge, vss.y1), port=9)
    for name in ("X1", "X2", "GN1", "GN2"):
        rect = drawn[name]
        script.label(name, "metal2", Rect(rect.x0, rect.y0, rect.x0 + edge, rect.y1))
    for name in ("GP1", "GP2"):
        rect = drawn[name]
        script.label(name, "metal2", Rect(rect.x1 - edge, rect.y0, rect.x1, rect.y1))

    return script, Rect(0, 0, width, plan.height)


def well_junctions(stage):
    """Area (um2) and perimeter (um) of the p-well and of the deep n-well with its ring."""
    plan = plan_stage(stage)

    def measure(rect):
        w, h = rect.x1 - rect.x0, rect.y1 - rect.y0
        return round(w * h, 2), round(2 * (w + h), 2)
    return {"pwell": measure(plan.pocket_area), "dnwell": measure(plan.dnw.grow(RING_OUT))}


def write_stage_script(stage, folder, cell="pump5v_stage"):
    script, outline = stage_script(stage, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script.finish(f"{cell}.gds")
    path = folder / f"{cell}.tcl"
    path.write_text(script.text())
    return path
