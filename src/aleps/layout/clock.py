"""Layout of the clock cell: leaf cells in rows, routed on metal1 and metal2."""

from dataclasses import dataclass, field
from pathlib import Path

from aleps.clock import CELL, PHASES, PORTS, Fet, Resistor, clock_instances
from aleps.layout import leaves
from aleps.layout.leaves import GRID, HIGH, LOGIC, PUMP, RAILS, column_x, track_y
from aleps.layout.magic import Rect, Script, snap
from aleps.layout.route import M1, M2, Grid, route
from aleps.layout.stage import plan_stage

# Row of each leaf kind
LOGIC_KINDS = ("inv", "nand2", "nor2", "nand3", "nor3", "mux2", "latch", "latch_clear", "fet",
               "schmitt", "share_pump")
ROW_OF = {kind: "logic" for kind in LOGIC_KINDS}
ROW_OF.update({"res": "analog", "cap": "caps", "gate_driver": "high", "share_gate": "high",
               "pump_driver": "pump"})
CAP_TRACKS = 20         # the capacitors' row, left of the 5 V row
CAP_GAP = 5             # columns between it and the 5 V row

EXIT_COLUMNS = 3        # right of the rows, for the phase outputs
LEFT_COLUMNS = 1
WIRE = 0.14
PAD = 0.32
LABEL = 0.3


class LayoutError(ValueError):
    """An instance list or a plan that the generator cannot draw."""


def _canonical(instance):
    """The instance's devices with port names for its port nets and short names for its own."""
    ports = {}
    for port, net in instance.nets.items():
        if net not in RAILS:
            ports.setdefault(net, port)

    def name(net):
        if net in RAILS:
            return net
        if net in ports:
            return ports[net]
        prefix = instance.name + "_"
        return "_" + (net[len(prefix):] if net.startswith(prefix) else net)

    devices = []
    for device in instance.devices:
        if isinstance(device, Fet):
            devices.append(Fet("", device.model, name(device.drain), name(device.gate),
                               name(device.source), device.body, device.width, device.length))
        elif isinstance(device, Resistor):
            devices.append(Resistor("", name(device.first), name(device.second), device.body,
                                    device.length, device.model))
        else:
            raise LayoutError(f"{instance.name}: no layout for device {device!r}")
    return tuple(devices)


def _net_of(instance, pin):
    if pin in instance.nets:
        return instance.nets[pin]
    if pin.startswith("_"):
        return f"{instance.name}{pin}"
    return pin


def analog_tracks(stage):
    """The analog row takes what the core's height leaves over the other rows."""
    others = 4 * LOGIC.tracks + HIGH.tracks + SPACER_TRACKS + 1
    return int((stage.height - 0.35) / GRID + 1e-9) - others


def _template(kind, stage):
    row = ROW_OF.get(kind)
    if row is None:
        raise LayoutError(f"no leaf generator for kind {kind!r}")
    if row == "analog":
        return leaves.analog(analog_tracks(stage))
    if row == "caps":
        return leaves.analog(CAP_TRACKS)
    return {"logic": LOGIC, "pump": PUMP, "high": HIGH}[row]


def _build_leaf(name, instance, devices, stage):
    kind = instance.kind
    template = _template(kind, stage)
    if kind == "res":
        if len(devices) != 1 or not isinstance(devices[0], Resistor):
            raise LayoutError(f"{instance.name}: a res leaf holds one resistor")
        resistor = devices[0]
        return leaves.resistor_leaf(name, resistor.length, template,
                                    (resistor.first, resistor.second))
    fets = [device for device in devices if isinstance(device, Fet)]
    for fet in fets:
        if fet.model not in leaves.MODELS:
            raise LayoutError(f"{instance.name}: no layout for model {fet.model}")
        kind_np = "p" if "pfet" in fet.model else "n"
        if kind_np == "n" and fet.body != "VSS":
            raise LayoutError(f"{instance.name}: NMOS body {fet.body} is not the substrate")
        if kind_np == "p" and fet.body != template.well:
            raise LayoutError(f"{instance.name}: PMOS body {fet.body} is not the {template.name} "
                              f"row's well ({template.well})")
    return leaves.cmos_leaf(name, kind, fets, template)


def clock_leaves(point, cell=CELL):
    """Each instance's leaf, one leaf for each distinct kind and set of devices."""
    stage = plan_stage(point.stage)
    built = {}
    chosen = []
    for instance in clock_instances(point):
        if instance.kind not in ROW_OF:
            raise LayoutError(f"{instance.name}: no leaf generator for kind {instance.kind!r}")
        devices = _canonical(instance)
        key = (instance.kind, devices)
        if key not in built:
            built[key] = _build_leaf(f"{cell}_{instance.kind}_{len(built) + 1}", instance, devices,
                                     stage)
        chosen.append((instance, built[key]))
    return chosen


@dataclass
class Row:
    template: object
    flipped: bool
    y: float = 0.0
    placed: list = field(default_factory=list)      # (instance, leaf, first column)

    @property
    def tracks(self):
        return self.template.tracks

    @property
    def top(self):
        return snap(self.y + self.template.height)

    @property
    def sides(self):
        """Nets of the bottom and top rails."""
        bottom, top = "VSS", self.template.well or "VSS"
        return (top, bottom) if self.flipped else (bottom, top)

    @property
    def end(self):
        if not self.placed:
            return 0
        _, leaf, column = self.placed[-1]
        return column + leaf.columns

    def track(self, leaf_track):
        """Global track of a leaf's track."""
        first = int(round(self.y / GRID))
        local = self.tracks - 1 - leaf_track if self.flipped else leaf_track
        return first + local


@dataclass
class Plan:
    columns: int
    tracks: int
    rows: list
    exits: dict                     # phase: (column, track, rail Rect)
    nets: dict = field(default_factory=dict)       # net: list of pins, each a list of nodes
    contacts: set = field(default_factory=set)     # leaf pin nodes
    routes: dict = field(default_factory=dict)     # net: (nodes, edges, contact nodes)
    rail_pieces: list = field(default_factory=list)    # (net, track, first, last, outward)

    @property
    def width(self):
        return snap(self.columns * GRID)

    @property
    def height(self):
        return snap(self.tracks * GRID)


WELL_GAP = 4            # columns between n-wells of different nets in one row
SPACER_TRACKS = 3       # between a thin-oxide row and the 5 V row


def _split(items, capacity):
    """Consecutive runs of (instance, leaf) that fill rows of the given column capacities."""
    rows = [[] for _ in capacity]
    index = 0
    for item in items:
        while index < len(rows) - 1 and sum(leaf.columns for _, leaf in rows[index]) \
                + item[1].columns > capacity[index]:
            index += 1
        rows[index].append(item)
    return rows


PASSES = 8              # passes of the placement's local search
WINDOW = 24             # how far one leaf may move in a step of it


def _width(items):
    return sum(leaf.columns for _, leaf in items)


def _floorplan(chosen, stage):
    groups = {"logic": [], "analog": [], "high": [], "pump": [], "caps": []}
    for instance, leaf in chosen:
        groups[ROW_OF[instance.kind]].append((instance, leaf))
    for name in ("analog", "high", "pump"):
        if not groups[name]:
            raise LayoutError(f"the clock cell has no {name} leaves")

    pump_width = _width(groups["pump"]) + WELL_GAP
    logic_width = _width(groups["logic"])
    top_width = _width(groups["high"]) + (_width(groups["caps"]) + CAP_GAP if groups["caps"] else 0)
    columns = max(_width(groups["analog"]), top_width,
                  -(-(logic_width + pump_width) // 4)) + LEFT_COLUMNS
    while True:
        capacity = [columns - LEFT_COLUMNS] * 3 + [columns - LEFT_COLUMNS - pump_width]
        parts = _split(groups["logic"], capacity)
        if all(_width(part) <= cap for part, cap in zip(parts, capacity)):
            break
        columns += 1

    # Leaves of each group in the order that gives the shortest nets, starting from the list's
    orders = dict(groups)
    nets = _instance_nets(chosen)
    exits = {phase: (columns + EXIT_COLUMNS, stage.rails[phase].yc) for phase in PHASES}
    best = _cost(_place(orders, columns), nets, exits)
    for _ in range(PASSES):
        improved = False
        for name in ("logic", "analog", "high", "pump", "caps"):
            items = orders[name]
            for index in range(len(items)):
                for target in range(max(0, index - WINDOW), min(len(items), index + WINDOW + 1)):
                    if target == index:
                        continue
                    for move in ("insert", "swap"):
                        trial = list(items)
                        if move == "insert":
                            trial.insert(target, trial.pop(index))
                        else:
                            trial[index], trial[target] = trial[target], trial[index]
                        candidate = dict(orders, **{name: trial})
                        try:
                            rows = _place(candidate, columns)
                        except LayoutError:
                            continue
                        cost = _cost(rows, nets, exits)
                        if cost < best - 1e-9:
                            best, items = cost, trial
                            orders = candidate
                            improved = True
        if not improved:
            break
    rows = _place(orders, columns)

    top = max(row.top + (row.template.well_overlap if row.template.well and not row.flipped else 0)
              for row in rows)
    height = max(top, stage.height)
    if height > stage.height + 1e-6:
        raise LayoutError(f"the rows ({top:.2f} um) are taller than the core row ({stage.height:g} um)")
    tracks = int(height / GRID + 1e-9)
    total = columns + EXIT_COLUMNS
    return rows, total, tracks


def _instance_nets(chosen):
    nets = {}
    for instance, _ in chosen:
        for net in instance.nets.values():
            if net not in RAILS:
                nets.setdefault(net, set()).add(instance.name)
    return {net: names for net, names in nets.items() if len(names) > 1 or net in PHASES}


def _cost(rows, nets, exits):
    """Half the perimeter of each net's box over its leaves' centres, in grid steps."""
    where = {}
    for row in rows:
        y = (row.y + row.top) / 2 / GRID
        for instance, leaf, first in row.placed:
            where[instance.name] = (first + leaf.columns / 2, y)
    total = 0.0
    for net, names in nets.items():
        xs = [where[name][0] for name in names]
        ys = [where[name][1] for name in names]
        if net in exits:
            xs.append(exits[net][0])
            ys.append(exits[net][1] / GRID)
        total += max(xs) - min(xs) + max(ys) - min(ys)
    return total


def _place(orders, columns):
    """Rows from the bottom: analog, logic (flipped), logic, logic (flipped), logic with the
    pump drivers, a spacer and the 5 V row with the capacitors' row beside it."""
    pump_width = _width(orders["pump"]) + WELL_GAP
    capacity = [columns - LEFT_COLUMNS] * 3 + [columns - LEFT_COLUMNS - pump_width]
    parts = _split(orders["logic"], capacity)
    if any(_width(part) > cap for part, cap in zip(parts, capacity)):
        raise LayoutError("the logic leaves do not fit the rows")
    analog_template = orders["analog"][0][1].template
    rows = [Row(analog_template, False), Row(LOGIC, True), Row(LOGIC, False), Row(LOGIC, True),
            Row(LOGIC, False), Row(HIGH, False)]
    contents = [orders["analog"], parts[0], parts[1], parts[2], parts[3], orders["high"]]
    for index, (row, items) in enumerate(zip(rows, contents)):
        # rows run left and right in turn, so a row's last leaf sits over the next row's first
        items = list(items) if index % 2 == 0 else list(reversed(items))
        column = LEFT_COLUMNS
        if row.template is HIGH:
            column = columns - _width(items)
        if _width(items) > columns - LEFT_COLUMNS:
            raise LayoutError(f"the {row.template.name} row is wider than the cell")
        for instance, leaf in items:
            if leaf.template.name != row.template.name:
                raise LayoutError(f"{instance.name}: a {leaf.template.name} leaf in a "
                                  f"{row.template.name} row")
            row.placed.append((instance, leaf, column))
            column += leaf.columns
    mixed = rows[4]
    column = columns - _width(orders["pump"])
    for instance, leaf in orders["pump"]:
        mixed.placed.append((instance, leaf, column))
        column += leaf.columns

    y = 0.0
    for index, row in enumerate(rows):
        if row.template is HIGH:
            y = snap(y + SPACER_TRACKS * GRID)
        elif index == 1:
            # the first logic row's well keeps its overlap and the tap space off the analog row
            y = snap(y + GRID)
        row.y = y
        y = row.top

    # Capacitors left of the 5 V row, a track over the row below
    if orders["caps"]:
        caps = Row(orders["caps"][0][1].template, False, snap(rows[4].top + GRID))
        column = LEFT_COLUMNS
        for instance, leaf in orders["caps"]:
            caps.placed.append((instance, leaf, column))
            column += leaf.columns
        if column + CAP_GAP > rows[5].placed[0][2]:
            raise LayoutError("the capacitors do not fit left of the 5 V row")
        rows.insert(5, caps)
    return rows


def abutment_problems(plan):
    """Rows whose leaves break their template, and rows that meet without sharing a rail."""
    problems = []
    spans = []
    for number, row in enumerate(plan.rows):
        end = None
        for instance, leaf, first in row.placed:
            if leaf.template.family != row.template.family or leaf.tracks != row.tracks:
                problems.append(f"{instance.name}: a {leaf.template.name} leaf in a "
                                f"{row.template.name} row")
            if end is not None and first < end:
                problems.append(f"{instance.name} overlaps the leaf before it")
            end = first + leaf.columns
        if row.placed:
            spans.append((number, row, row.placed[0][2], end))
    for index, (a, lower, a0, a1) in enumerate(spans):
        for b, upper, b0, b1 in spans[index + 1:]:
            if a1 <= b0 or b1 <= a0:
                continue
            if upper.y < lower.y:
                lower, upper = upper, lower
            if upper.y < lower.top - 1e-6:
                problems.append(f"rows {a} and {b} overlap")
            elif abs(upper.y - lower.top) < 1e-6:
                if lower.sides[1] != upper.sides[0] or lower.template.family != upper.template.family:
                    problems.append(f"rows {a} and {b} meet with rails {lower.sides[1]} and "
                                    f"{upper.sides[0]}")
    return problems


def plan_clock(point):
    stage = plan_stage(point.stage)
    chosen = clock_leaves(point)
    rows, columns, tracks = _floorplan(chosen, stage)
    exit_column = columns - EXIT_COLUMNS + 1
    exits = {}
    for phase in PHASES:
        rail = stage.rails[phase]
        candidates = [t for t in range(tracks)
                      if rail.y0 + PAD / 2 - 1e-9 <= track_y(t) <= rail.y1 - PAD / 2 + 1e-9]
        if not candidates:
            raise LayoutError(f"no track inside the {phase} rail")
        track = min(candidates, key=lambda t: (abs(track_y(t) - rail.yc), t))
        exits[phase] = (exit_column, track, rail)
    plan = Plan(columns, tracks, rows, exits)
    problems = abutment_problems(plan)
    if problems:
        raise LayoutError("rows do not abut: " + "; ".join(problems))
    _collect(plan)
    return plan


def _collect(plan):
    """Pins of every net in grid nodes: leaf pins, rail pieces and the phase exits."""
    nets = {}
    for row in plan.rows:
        for instance, leaf, first in row.placed:
            for pin in leaf.pins:
                net = _net_of(instance, pin.net)
                nodes = [(M1, first + column, row.track(track)) for column, track in pin.points]
                nets.setdefault(net, []).append(nodes)
                plan.contacts.update(nodes)
    # rails: one pin for each piece of rail, pieces that abut across rows joined
    pieces = []
    for row in plan.rows:
        for (first, last), net_pair in _spans(row):
            for side, net in (("bottom", net_pair[0]), ("top", net_pair[1])):
                track = row.track(0 if (side == "bottom") != row.flipped else row.tracks - 1)
                pieces.append((net, track, first, last, -1 if side == "bottom" else 1))
    groups = []
    for piece in pieces:
        joined = [group for group in groups if any(_touch(piece, other) for other in group)]
        merged = [piece] + [p for group in joined for p in group]
        groups = [group for group in groups if group not in joined] + [merged]
    for group in groups:
        net = group[0][0]
        nodes = [(M1, column, track) for _, track, first, last, _ in group
                 for column in range(first, last)]
        nets.setdefault(net, []).append(nodes)
    plan.rail_pieces = pieces
    for phase, (column, track, _) in plan.exits.items():
        nets.setdefault(phase, []).append([(M2, column, track)])
    plan.nets = {net: pins for net, pins in nets.items() if len(pins) > 1 or net in PORTS}


def _touch(a, b):
    net_a, track_a, first_a, last_a, _ = a
    net_b, track_b, first_b, last_b, _ = b
    if net_a != net_b:
        return False
    return abs(track_a - track_b) == 1 and first_a < last_b and first_b < last_a


def _spans(row):
    """Column spans of the row's rails and the nets of its bottom and top rails there."""
    spans = []
    for instance, leaf, first in row.placed:
        sides = ("VSS", leaf.template.well or "VSS")
        if row.flipped:
            sides = sides[::-1]
        if spans and spans[-1][0][1] == first and spans[-1][1] == sides:
            spans[-1] = ((spans[-1][0][0], first + leaf.columns), sides)
        else:
            spans.append(((first, first + leaf.columns), sides))
    return spans


def _grid(plan):
    grid = Grid(plan.columns, plan.tracks)
    rail_nodes = {(M1, column, track) for _, track, first, last, _ in plan.rail_pieces
                  for column in range(first, last)}
    for net, track, first, last, outward in plan.rail_pieces:
        for column in range(first, last):
            grid.reserved[(M1, column, track)] = net
        # a pad beside a rail's end or past its outer edge would come within 0.07 um of it
        for column in (first - 1, last):
            grid.blocked.add((M1, column, track))
        for column in range(first - 1, last + 1):
            node = (M1, column, track + outward)
            if node not in rail_nodes:
                grid.blocked.add(node)
    # the outputs' metal2 runs to the right edge, with a space around them kept clear
    for phase, (column, track, rail) in plan.exits.items():
        for c in range(column, plan.columns):
            for t in range(plan.tracks):
                y = track_y(t)
                if rail.y0 - PAD / 2 - 0.14 < y < rail.y1 + PAD / 2 + 0.14:
                    grid.blocked.add((M2, c, t))
        grid.blocked.discard((M2, column, track))
        grid.reserved[(M2, column, track)] = phase
    return grid


def route_clock(plan):
    grid = _grid(plan)
    plan.routes = route(grid, plan.nets)
    problems = open_pins(plan)
    if problems:
        raise LayoutError("routing left pins open: " + ", ".join(problems[:6]))
    return plan


def open_pins(plan):
    """Pins that the routes do not reach, as 'net@column,track'; a leaf pin counts only where
    its contact is drawn."""
    problems = []
    for net, pins in sorted(plan.nets.items()):
        if net not in plan.routes:
            problems.append(f"{net}: not routed")
            continue
        nodes, edges, contacts = plan.routes[net]
        links = {}
        for a, b in edges:
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
        start = min(contacts)
        reached, todo = {start}, [start]
        while todo:
            for after in links.get(todo.pop(), ()):
                if after not in reached:
                    reached.add(after)
                    todo.append(after)
        for pin in pins:
            if not any(node in reached and (node not in plan.contacts or node in contacts)
                       for node in pin):
                problems.append(f"{net}@{pin[0][1]},{pin[0][2]}")
    return problems


def _draw_routes(script, plan):
    for net in sorted(plan.routes):
        nodes, edges, contacts = plan.routes[net]
        for a, b in edges:
            if a[0] != b[0]:
                script.via("via1", column_x(a[1]), track_y(a[2]))
                continue
            layer = "metal1" if a[0] == M1 else "metal2"
            x0, y0 = column_x(a[1]), track_y(a[2])
            x1, y1 = column_x(b[1]), track_y(b[2])
            script.paint(layer, Rect(min(x0, x1) - WIRE / 2, min(y0, y1) - WIRE / 2,
                                     max(x0, x1) + WIRE / 2, max(y0, y1) + WIRE / 2))
        # contacts down to the leaves' li where a route meets a pin
        for node in sorted(contacts & plan.contacts):
            x, y = column_x(node[1]), track_y(node[2])
            script.paint("metal1", Rect(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
            script.paint("mcon", Rect(x - leaves.CONTACT / 2, y - leaves.CONTACT / 2,
                                      x + leaves.CONTACT / 2, y + leaves.CONTACT / 2))


def _leaf_lines(leaf):
    lines = [f"load {leaf.name} -force", "drc off"]
    for layer, rect in leaf.shapes:
        lines.append(f"{rect.tcl()}; paint {layer}")
    lines.append(f"save {leaf.name}")
    return lines


def clock_script(point, cell=CELL):
    """Magic Tcl that draws the leaves and the clock cell; returns the script, its outline and
    the plan."""
    plan = route_clock(plan_clock(point))
    script = Script(cell, fresh=False)
    written = []
    for row in plan.rows:
        for _, leaf, _ in row.placed:
            if leaf not in written:
                written.append(leaf)
    # Only this cell's own .mag files are deleted: the stage's and core's share the folder
    head = [f"foreach stale [glob -nocomplain {cell}.mag {cell}_*.mag] {{ file delete $stale }}"]
    for leaf in written:
        head += _leaf_lines(leaf)
    script.lines = head + script.lines

    # Leaves, row by row
    for row in plan.rows:
        for instance, leaf, first in row.placed:
            x, y = first * GRID, row.y
            script.instance(leaf.name, instance.name, x, y)
            if row.flipped:
                script.lines.insert(-1, "upsidedown")

    # Wells past the rows' outer edges, where no row above or below continues them
    _edges(script, plan)

    _draw_routes(script, plan)

    # Phase outputs to the right edge
    outputs = {}
    for phase, (column, track, rail) in plan.exits.items():
        x = column_x(column)
        outputs[phase] = Rect(x - PAD / 2, rail.y0, plan.width, rail.y1)
        script.paint("metal2", outputs[phase])

    # Ports
    for number, name in enumerate(PORTS, 1):
        if name in outputs:
            rect = outputs[name]
            script.label(name, "metal2", Rect(rect.x1 - LABEL, rect.y0, rect.x1, rect.y1), port=number)
        elif name in RAILS:
            net, track, first, last, _ = next(piece for piece in plan.rail_pieces if piece[0] == name)
            x, y = column_x(first), track_y(track)
            rect = Rect(x - LABEL / 2, y - 0.15, x + LABEL / 2, y + 0.15)
            script.paint("metal1", rect)
            script.label(name, "metal1", rect, port=number)
        else:
            if name not in plan.routes:
                raise LayoutError(f"port {name} has no pin in the cell")
            _, _, contacts = plan.routes[name]
            node = min(node for node in contacts if node in plan.contacts)
            x, y = column_x(node[1]), track_y(node[2])
            script.label(name, "metal1", Rect(x - LABEL / 2, y - LABEL / 2, x + LABEL / 2, y + LABEL / 2),
                         port=number)
    return script, Rect(0, 0, plan.width, max(plan.height, plan_stage(point.stage).height)), plan


def _edges(script, plan):
    rows = plan.rows
    for row in rows:
        # n-well past both ends of each run of leaves with a well
        runs = []
        for instance, leaf, first in row.placed:
            if leaf.template.well is None:
                continue
            if runs and runs[-1][1] == first and runs[-1][2] == leaf.template.well:
                runs[-1][1] = first + leaf.columns
            else:
                runs.append([first, first + leaf.columns, leaf.template.well, leaf.template])
        for first, last, _, template in runs:
            well = (row.y + template.well_bottom, row.top)
            if row.flipped:
                well = (row.y, row.top - template.well_bottom)
            extension = template.well_overlap
            script.paint("nwell", Rect(first * GRID - extension, well[0], first * GRID, well[1]))
            script.paint("nwell", Rect(last * GRID, well[0], last * GRID + extension, well[1]))
    # and past the row's edge where the row beside it has no well leaf to join
    for index, row in enumerate(rows):
        for instance, leaf, first in row.placed:
            if leaf.template.well is None:
                continue
            edge, neighbour = (row.y, index - 1) if row.flipped else (row.top, index + 1)
            covered = []
            if 0 <= neighbour < len(rows) and abs((rows[neighbour].top if row.flipped
                                                    else rows[neighbour].y) - edge) < 1e-6:
                other = rows[neighbour]
                for _, their, start in other.placed:
                    if their.template.well == leaf.template.well and \
                            (their.template.family == leaf.template.family):
                        covered.append((start, start + their.columns))
            extension = leaf.template.well_overlap
            for low, high in _uncovered((first, first + leaf.columns), covered):
                x0, x1 = low * GRID - extension, high * GRID + extension
                y0, y1 = (edge - extension, edge) if row.flipped else (edge, edge + extension)
                script.paint("nwell", Rect(x0, y0, x1, y1))


def _uncovered(span, covered):
    pieces = [span]
    for low, high in covered:
        pieces = [piece for a, b in pieces for piece in ((a, min(b, low)), (max(a, high), b))
                  if piece[1] > piece[0]]
    return pieces


def write_clock_script(point, folder, cell=CELL):
    script, outline, _ = clock_script(point, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script.finish(f"{cell}.gds", only_top=True)
    path = folder / f"{cell}.tcl"
    path.write_text(script.text())
    return path
