"""Layout of one pump stage as a Magic Tcl script."""

from dataclasses import dataclass
from pathlib import Path

from aleps.layout.magic import Rect, Script, snap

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

# Rules we keep to (um)
DNW_EDGE = 3.2          # half of the deep n-well spacing, so stages abut
RING_OUT = 0.4          # n-well past the deep n-well edge
RING_IN = 1.1           # n-well inside the deep n-well edge
GAP = 1.0               # between devices; the gate riser runs here
TRACK = 0.32            # metal2 track width
PITCH_TRACK = 0.9
TAP = 0.5
MIM_GAP = 1.6
RAIL = 0.8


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

    def strip_bottom(self):
        return self.y + FET[self.kind]["strip_y"]


def stage_devices(stage):
    wn, wp = stage.finger_width("nmos"), stage.finger_width("pmos")
    ws = stage.selector_width
    ln, lp, ls = stage.nmos_length, stage.pmos_length, stage.selector_length
    nf, pf = stage.nmos_fingers, stage.pmos_fingers
    pocket = [
        Fet("MN1", "n", wn, nf, ln, "IN", "X1", "X2"),
        Fet("MN2", "n", wn, nf, ln, "IN", "X2", "X1"),
        Fet("MB1", "n", ws, 1, ls, "X1", "PW", "X2"),
        Fet("MB2", "n", ws, 1, ls, "X2", "PW", "X1"),
    ]
    well = [
        Fet("MB3", "p", ws, 1, ls, "X1", "NW", "X2"),
        Fet("MB4", "p", ws, 1, ls, "X2", "NW", "X1"),
        Fet("MP1", "p", wp, pf, lp, "OUT", "X1", "X2"),
        Fet("MP2", "p", wp, pf, lp, "OUT", "X2", "X1"),
    ]
    return pocket, well


def stage_script(stage, cell="pump5v_stage"):
    """Magic Tcl that draws the stage; returns the script and its outline."""
    script = Script(cell)
    pocket, well = stage_devices(stage)
    wn, wp = stage.finger_width("nmos"), stage.finger_width("pmos")
    main_span = min(wn, wp)
    if main_span < 3 * PITCH_TRACK + 0.9:
        raise ValueError(f"switch fingers of {main_span} um are too short for four tracks")
    if stage.selector_width < PITCH_TRACK + 0.6:
        raise ValueError(f"selector width {stage.selector_width} um is too short for two tracks")

    # Heights
    vss_top = 0.6
    ring_bottom = 1.5
    dnw_bottom = ring_bottom + RING_OUT
    strip_bottom = dnw_bottom + RING_IN + 1.0
    tracks = {name: strip_bottom + 0.45 + PITCH_TRACK * index
              for index, name in enumerate(("IO", "X1", "WELL", "X2"))}

    for fet in pocket + well:
        if fet.name.startswith("MB"):
            low = tracks["X1"] if fet.even == "X1" else tracks["WELL"]
            start = low - (fet.width - PITCH_TRACK) / 2
        else:
            start = strip_bottom
        fet.y = snap(start - FET[fet.kind]["strip_y"])
    device_top = max(fet.y + fet.size[1] for fet in pocket + well)
    dnw_top = device_top + 0.8 + RING_IN

    # Widths along the row
    x = DNW_EDGE + RING_IN + 0.6
    pw_tap = Rect(x, strip_bottom, x + TAP, strip_bottom + main_span)
    x = pw_tap.x1 + GAP
    for fet in pocket:
        fet.x = snap(x)
        x = fet.right + GAP
    pocket_right = x + 0.2
    x = pocket_right + 0.8
    nw_tap_left = Rect(x, strip_bottom, x + TAP, strip_bottom + main_span)
    x = nw_tap_left.x1 + GAP
    for fet in well:
        fet.x = snap(x)
        x = fet.right + GAP
    nw_tap = Rect(x, strip_bottom, x + TAP, strip_bottom + main_span)
    row_width = nw_tap.x1 + 0.8 + RING_IN + DNW_EDGE

    mim_side = stage.mim_side_um
    mim_width = mim_side + 1.86        # bottom plate incl. its contact strip
    mim_height = mim_side + 0.4
    mims_width = 2 * mim_width + MIM_GAP
    width = snap(max(row_width, mims_width + 1.2))

    # Centre the device row when the capacitors set the width
    shift = snap((width - row_width) / 2)
    for fet in pocket + well:
        fet.x = snap(fet.x + shift)
    pw_tap, nw_tap_left, nw_tap = (tap.moved(shift) for tap in (pw_tap, nw_tap_left, nw_tap))
    pocket_right += shift

    mim_bottom = dnw_top + RING_OUT + 2.6
    mim_top = mim_bottom + mim_height
    ph1 = Rect(0, mim_top + 1.2, width, mim_top + 1.2 + RAIL)
    ph2 = Rect(0, ph1.y1 + 0.6, width, ph1.y1 + 0.6 + RAIL)
    height = snap(ph2.y1 + 0.3)

    # Substrate tie along the bottom
    script.paint("psd", Rect(0.3, 0.1, width - 0.3, vss_top))
    script.paint("psc", Rect(0.5, 0.265, width - 0.5, 0.435))
    script.paint("li", Rect(0.4, 0.2, width - 0.4, 0.5))
    script.paint("mcon", Rect(0.5, 0.265, width - 0.5, 0.435))
    vss = Rect(0, 0.1, width, vss_top)
    script.paint("metal1", vss)

    # Deep n-well pocket, its ring and the p-fet well
    dnw = Rect(DNW_EDGE, dnw_bottom, width - DNW_EDGE, dnw_top)
    script.paint("dnwell", dnw)
    script.paint("nwell", dnw.grow(RING_OUT))
    pocket_area = Rect(dnw.x0 + RING_IN, dnw.y0 + RING_IN, pocket_right, dnw.y1 - RING_IN)
    script.erase("nwell", pocket_area)

    # Well taps
    script.paint("mvpsd", pw_tap)
    script.paint("mvnsd", nw_tap)
    script.paint("mvnsd", nw_tap_left)
    for kind, tap in (("mvpsc", pw_tap), ("mvnsc", nw_tap), ("mvnsc", nw_tap_left)):
        contact = Rect(tap.x0 + 0.165, tap.y0 + 0.2, tap.x1 - 0.165, tap.y1 - 0.2)
        script.paint(kind, contact)
        script.paint("li", contact.grow(0.08, 0.08))
        script.paint("mcon", contact)
        script.paint("metal1", contact.grow(0.085, 0.1))

    # Devices
    for fet in pocket + well:
        generator = NFET if fet.kind == "n" else PFET
        script.device(generator, fet.name, fet.x, fet.y,
                      w=f"{fet.width:g}", l=f"{fet.length:g}", nf=fet.fingers,
                      guard=0, topc=1, botc=0, full_metal=1)

    # Metal2 tracks
    def track(name, x0, x1):
        y = tracks[name]
        rect = Rect(x0, y - TRACK / 2, x1, y + TRACK / 2)
        script.paint("metal2", rect)
        return rect

    mn1, mn2, mb1, mb2 = pocket
    mb3, mb4, mp1, mp2 = well
    track_in = track("IO", 0, mn2.right + 0.3)
    track_out = track("IO", mp1.x - 0.3, width)
    track_pw = track("WELL", pw_tap.x0 - 0.2, mb2.right + 0.3)
    track_nw = track("WELL", nw_tap_left.x0 - 0.2, nw_tap.x1 + 0.2)
    track_x1 = track("X1", mn1.x - 0.3, mp2.right + 0.9)
    track_x2 = track("X2", mn1.x - 0.3, mp2.right + 0.9)

    nets = {"IN": "IO", "OUT": "IO", "X1": "X1", "X2": "X2", "PW": "WELL", "NW": "WELL"}
    for fet in pocket + well:
        for net, strip in fet.strips():
            script.via("via1", strip.xc, tracks[nets[net]])

        # Gate bar over the pads, then a riser in the gap to the gate's track
        pads = fet.pads()
        riser = Rect(fet.right + 0.35, tracks[fet.gate] - TRACK / 2 - 0.05,
                     fet.right + 0.65, pads.y1)
        script.paint("metal1", Rect(pads.x0, pads.y0, riser.x1, pads.y1))
        script.paint("metal1", riser)
        script.via("via1", riser.xc, tracks[fet.gate])

    script.via("via1", pw_tap.xc, tracks["WELL"])
    script.via("via1", nw_tap.xc, tracks["WELL"])
    script.via("via1", nw_tap_left.xc, tracks["WELL"])

    # Flying capacitors; the top plate comes down on metal4 and metal3 to its track
    mims = []
    for index, (node, phase) in enumerate((("X1", ph1), ("X2", ph2))):
        x0 = snap((width - mims_width) / 2 + index * (mim_width + MIM_GAP))
        name = f"CF{index + 1}"
        script.device(MIM, name, x0, mim_bottom,
                      w=f"{mim_side:g}", l=f"{mim_side:g}")
        mims.append((name, x0, node, phase))

        drop_x = max(x0 + 3.0, mn1.x + 0.7)
        low = tracks[node]
        # metal3 keeps 1.34 um from the capacitor
        script.paint("metal4", Rect(drop_x - 0.5, mim_bottom - 2.3, drop_x + 0.5, mim_bottom + 2.0))
        script.via("via3", drop_x, mim_bottom - 1.8, 0.6, 0.6)
        script.paint("metal3", Rect(drop_x - 0.4, low - 0.3, drop_x + 0.4, mim_bottom - 1.45))
        script.via("via2", drop_x, low, 0.28, 0.28)

        # Bottom plate up to its phase rail
        riser = Rect(x0 + 8.0, mim_top - 1.0, x0 + mim_side - 8.0, phase.y1)
        script.paint("metal3", riser)
        script.via("via2", riser.xc, phase.yc, riser.x1 - riser.x0 - 0.2, RAIL - 0.2)

    script.paint("metal2", ph1)
    script.paint("metal2", ph2)

    # Ports and probe nets
    edge = 0.3
    script.label("IN", "metal2", Rect(0, track_in.y0, edge, track_in.y1), port=1)
    script.label("OUT", "metal2", Rect(width - edge, track_out.y0, width, track_out.y1), port=2)
    script.label("PH1", "metal2", Rect(0, ph1.y0, edge, ph1.y1), port=3)
    script.label("PH2", "metal2", Rect(0, ph2.y0, edge, ph2.y1), port=4)
    script.label("VSS", "metal1", Rect(0, vss.y0, edge, vss.y1), port=5)
    script.label("X1", "metal2", Rect(track_x1.x1 - edge, track_x1.y0, track_x1.x1, track_x1.y1))
    script.label("X2", "metal2", Rect(track_x2.x1 - edge, track_x2.y0, track_x2.x1, track_x2.y1))
    script.label("PW", "metal2", Rect(track_pw.x0, track_pw.y0, track_pw.x0 + edge, track_pw.y1))
    script.label("NW", "metal2", Rect(track_nw.x1 - edge, track_nw.y0, track_nw.x1, track_nw.y1))

    return script, Rect(0, 0, width, height)


def write_stage_script(stage, folder, cell="pump5v_stage"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script, outline = stage_script(stage, cell)
    script.finish(f"{cell}.gds")
    path = folder / f"{cell}.tcl"
    path.write_text(script.text())
    return path


def well_junctions(stage):
    """Area (um2) and perimeter (um) of the p-well and of the deep n-well of one stage."""
    return {"pwell": (180.0, 54.0), "dnwell": (750.0, 110.0)}
