"""A small Magic Tcl writer: paint, contacts, labels and kit device generators."""

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):g}um"


class Rect:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0 = snap(min(x0, x1)), snap(min(y0, y1))
        self.x1, self.y1 = snap(max(x0, x1)), snap(max(y0, y1))

    @property
    def xc(self):
        return (self.x0 + self.x1) / 2

    @property
    def yc(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy=0.0):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def tcl(self):
        return f"box {um(self.x0)} {um(self.y0)} {um(self.x1)} {um(self.y1)}"


# Contact squares and the metal margin that Magic's rules want around them
# (all-round, extra in one direction), per contact type
VIAS = {
    "via1": (0.26, ("metal1", "metal2"), 0.03),
    "via2": (0.28, ("metal2", "metal3"), 0.045),
    "via3": (0.32, ("metal3", "metal4"), 0.03),
}


class Script:
    def __init__(self, cell, fresh=True):
        self.cell = cell
        # A .mag left from an earlier run would be loaded and drawn over
        self.lines = ["foreach stale [glob -nocomplain *.mag] { file delete $stale }"] if fresh else []
        self.lines += [f"load {cell} -force", "drc off"]

    def paint(self, layer, rect):
        self.lines.append(f"{rect.tcl()}; paint {layer}")

    def erase(self, layer, rect):
        self.lines.append(f"{rect.tcl()}; erase {layer}")

    def via(self, kind, x, y, width=None, height=None):
        """A contact area centred on (x, y) with its metals; Magic fills it with cuts."""
        size, metals, extra = VIAS[kind]
        width = max(size, width or size)
        height = max(size, height or size)
        cut = Rect(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for metal in metals:
            self.paint(metal, cut.grow(extra))
        self.paint(kind, cut)

    def label(self, text, layer, rect, port=None):
        self.lines.append(f"{rect.tcl()}; label {text} c {layer}")
        if port is not None:
            self.lines.append(f"select area label; port {text} make {port}; select clear")

    def device(self, generator, name, x, y, **params):
        """Place a kit device generator's cell with its lower-left corner at (x, y)."""
        values = " ".join(f"{key} {value}" for key, value in params.items())
        self.lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        self.lines.append(f"magic::gencell sky130::{generator} {name} {values}")

    def instance(self, cell, name, x, y):
        """Place a subcell with its lower-left corner at (x, y)."""
        self.lines.append(f"box {um(x)} {um(y)} {um(x)} {um(y)}")
        self.lines.append(f"getcell {cell} child ll")
        self.lines.append(f"identify {name}")

    def finish(self, gds, only_top=False):
        # Subcells read back from disk are written again at the grid in force, which can round
        # a generator's half-grid contacts away, so a cell that only places others saves itself
        save = f"save {self.cell}" if only_top else "writeall force"
        self.lines += [save, f"gds write {gds}"]

    def text(self):
        # Magic exits 0 after a failed command, so any error ends the run with 1
        body = "\n".join(f"    {line}" for line in self.lines)
        return (f"if {{[catch {{\n{body}\n}} problem]}} {{\n"
                f"    puts stderr \"layout failed: $problem\"\n    exit 1\n}}\nquit -noprompt\n")
