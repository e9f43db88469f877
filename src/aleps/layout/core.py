"""Layout of the pump core: the stage cell tiled N times in a row, inside a p+ substrate ring."""

from pathlib import Path

from aleps.layout.magic import Rect, Script
from aleps.layout.stage import TRACK, VSS_RAIL, plan_stage
from aleps.netlist import core_ports, stage_output

PROBE = 0.3

# Substrate ring around the row (um)
RING_GAP = 1.0          # row outline to the ring's inner edge
RING_WIDTH = 0.5
CUT_INSET = 0.165       # licon and mcon strip from the ring's edges, across it
CUT_END = 0.8           # contact strips stop short of the corners


def guard_ring(point):
    """Outer box of the p+ substrate ring around the row of stages."""
    plan = plan_stage(point.stage)
    row = Rect(0, 0, point.stages * plan.width, plan.height)
    return row.grow(RING_GAP + RING_WIDTH)


def _frame(outer, width):
    inner = outer.grow(-width)
    return [Rect(outer.x0, outer.y0, outer.x1, inner.y0), Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1), Rect(inner.x1, inner.y0, outer.x1, inner.y1)]


def _substrate_ring(script, outer):
    cuts = [Rect(outer.x0 + CUT_END, outer.y0 + CUT_INSET, outer.x1 - CUT_END, outer.y0 + RING_WIDTH - CUT_INSET),
            Rect(outer.x0 + CUT_END, outer.y1 - RING_WIDTH + CUT_INSET, outer.x1 - CUT_END, outer.y1 - CUT_INSET),
            Rect(outer.x0 + CUT_INSET, outer.y0 + CUT_END, outer.x0 + RING_WIDTH - CUT_INSET, outer.y1 - CUT_END),
            Rect(outer.x1 - RING_WIDTH + CUT_INSET, outer.y0 + CUT_END, outer.x1 - CUT_INSET, outer.y1 - CUT_END)]
    for side in _frame(outer, RING_WIDTH):
        script.paint("psd", side)
    for cut in cuts:
        script.paint("psc", cut)
    for side in _frame(outer.grow(-0.1), RING_WIDTH - 0.2):
        script.paint("li", side)
    for cut in cuts:
        script.paint("mcon", cut)
    for side in _frame(outer, RING_WIDTH):
        script.paint("metal1", side)


def core_script(point, cell="pump5v_core", stage_cell="pump5v_stage"):
    """Magic Tcl that tiles the stage; returns the script and its outline.

    The stage cell must already be on Magic's search path, so this runs after the stage script.
    """
    plan = plan_stage(point.stage)
    script = Script(cell, fresh=False)
    width = plan.width
    for index in range(point.stages):
        script.instance(stage_cell, f"S{index + 1}", index * width, 0)
    total = point.stages * width

    # Substrate ring, strapped on metal1 to the stages' VSS rail along the bottom
    ring = guard_ring(point)
    _substrate_ring(script, ring)
    script.paint("metal1", Rect(ring.x0, ring.y0, ring.x1, VSS_RAIL[1]))

    def mark(name, layer, rect, port=None):
        # A label on paint of the core's own, so that it names the stage's net in the top cell
        script.paint(layer, rect)
        script.label(name, layer, rect, port)

    tracks = plan.tracks
    io = (tracks["IO"] - TRACK / 2, tracks["IO"] + TRACK / 2)
    ports = core_ports(point.stage)
    mark("VIN", "metal2", Rect(0, io[0], PROBE, io[1]), port=ports.index("VIN") + 1)
    mark("VOUT", "metal2", Rect(total - PROBE, io[0], total, io[1]), port=ports.index("VOUT") + 1)
    for name in ("PH1", "PH2", "PN1", "PN2", "PP1", "PP2"):
        rail = plan.rails[name]
        mark(name, "metal2", Rect(0, rail.y0, PROBE, rail.y1), port=ports.index(name) + 1)
    mark("VSS", "metal1", Rect(0, VSS_RAIL[0], PROBE, VSS_RAIL[1]), port=ports.index("VSS") + 1)

    # Every stage output, pump node and gate node as a probe net of the top cell
    for index in range(1, point.stages):
        x = index * width
        mark(stage_output(index, point.stages), "metal2",
             Rect(x - PROBE / 2, io[0], x + PROBE / 2, io[1]))
    row_left, row_right = plan.row
    starts = {"X1": row_left, "X2": row_left, "GN1": row_left, "GN2": row_left,
              "GP1": row_right - PROBE, "GP2": row_right - PROBE}
    rows = {"X1": "X1", "X2": "X2", "GN1": "G1", "GN2": "G2", "GP1": "G1", "GP2": "G2"}
    for index in range(point.stages):
        for net, start in starts.items():
            x = index * width + start
            y = tracks[rows[net]]
            mark(f"S{index + 1}_{net}", "metal2", Rect(x, y - TRACK / 2, x + PROBE, y + TRACK / 2))

    return script, Rect(0, 0, total, plan.height)


def write_core_script(point, folder, cell="pump5v_core"):
    script, outline = core_script(point, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script.finish(f"{cell}.gds", only_top=True)
    path = folder / f"{cell}.tcl"
    path.write_text(script.text())
    return path
