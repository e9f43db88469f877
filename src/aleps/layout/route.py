"""A maze router on the leaf grid: metal1 across, metal2 up and down, negotiated congestion."""

import heapq

M1, M2 = 0, 1

# Step costs: the preferred direction of each metal, the other one, and a via
ALONG = 1.0
ACROSS = 1.5
VIA = 2.0
# Congestion: the cost of a point another net holds grows by this factor each pass
PRESENT = 0.5
GROWTH = 1.5
HISTORY = 1.0


class RouteError(ValueError):
    pass


class Grid:
    def __init__(self, columns, tracks):
        self.columns = columns
        self.tracks = tracks
        self.blocked = set()        # (layer, column, track) no net may use
        self.reserved = {}          # (layer, column, track): the one net that may use it

    def inside(self, column, track):
        return 0 <= column < self.columns and 0 <= track < self.tracks

    def neighbours(self, node):
        layer, column, track = node
        if layer == M1:
            steps = ((1, 0, ALONG), (-1, 0, ALONG), (0, 1, ACROSS), (0, -1, ACROSS))
        else:
            steps = ((0, 1, ALONG), (0, -1, ALONG), (1, 0, ACROSS), (-1, 0, ACROSS))
        for dc, dt, cost in steps:
            c, t = column + dc, track + dt
            if self.inside(c, t):
                yield (layer, c, t), cost
        yield (1 - layer, column, track), VIA


def _search(grid, net, sources, targets, usage, history, box, present):
    """Cheapest path from any source to any target; usage holds other nets' nodes."""
    target_set = set(targets)
    columns = [node[1] for node in targets]
    tracks = [node[2] for node in targets]
    low_c, high_c, low_t, high_t = min(columns), max(columns), min(tracks), max(tracks)

    def estimate(node):
        dc = max(low_c - node[1], 0, node[1] - high_c)
        dt = max(low_t - node[2], 0, node[2] - high_t)
        return dc + dt

    best = {}
    heap = []
    for node in sources:
        best[node] = 0.0
        heapq.heappush(heap, (estimate(node), 0.0, node, None))
    parent = {}
    c0, c1, t0, t1 = box
    while heap:
        _, cost, node, previous = heapq.heappop(heap)
        if cost > best.get(node, float("inf")) + 1e-9:
            continue
        if node in parent or node in sources and previous is not None:
            continue
        parent[node] = previous
        if node in target_set:
            path = [node]
            while parent[path[-1]] is not None:
                path.append(parent[path[-1]])
            return path[::-1]
        for after, step in grid.neighbours(node):
            if after in parent or after in grid.blocked:
                continue
            owner = grid.reserved.get(after)
            if owner is not None and owner != net:
                continue
            if not (c0 <= after[1] <= c1 and t0 <= after[2] <= t1):
                continue
            others = usage.get(after, 0)
            total = cost + (step + history.get(after, 0.0)) * (1 + present * others)
            if total < best.get(after, float("inf")) - 1e-9:
                best[after] = total
                heapq.heappush(heap, (total + estimate(after), total, after, node))
    return None


def _route_net(grid, net, pins, usage, history, margin, present):
    """A tree over the pins, each pin a list of metal1 access nodes; returns nodes, edges, contacts."""
    pins = sorted(pins, key=lambda points: (min(points)[1], min(points)[2]))
    first = pins[0]
    start = min(first)
    tree = {start}
    contacts = {start}
    edges = []
    left = [pin for pin in pins[1:]]
    columns = [node[1] for pin in pins for node in pin]
    tracks = [node[2] for pin in pins for node in pin]
    while left:
        # the pin nearest the tree first
        def distance(pin):
            return min(abs(a[1] - b[1]) + abs(a[2] - b[2]) for a in pin for b in tree)
        left.sort(key=distance)
        pin = left.pop(0)
        widen = margin
        path = None
        while path is None:
            box = (min(columns) - widen, max(columns) + widen, min(tracks) - widen, max(tracks) + widen)
            path = _search(grid, net, tree, pin, usage, history, box, present)
            if path is None:
                if widen > grid.columns + grid.tracks:
                    raise RouteError(f"net {net} cannot reach a pin at {pin[0][1:]}")
                widen *= 3
        contacts.add(path[-1])
        for a, b in zip(path, path[1:]):
            edges.append((a, b))
        tree.update(path)
    return tree, edges, contacts


def route(grid, nets, iterations=60, margin=10):
    """nets: name -> list of pins (lists of metal1 nodes). Returns name -> (nodes, edges, contacts)."""
    history = {}
    routes = {}
    usage = {}
    order = sorted(nets, key=lambda name: (-len(nets[name]), name))
    present = PRESENT
    for iteration in range(iterations):
        for name in order:
            if name in routes:
                for node in routes[name][0]:
                    usage[node] -= 1
            routes[name] = _route_net(grid, name, nets[name], usage, history, margin, present)
            for node in routes[name][0]:
                usage[node] = usage.get(node, 0) + 1
        shared = [node for node, count in usage.items() if count > 1]
        if not shared:
            return routes
        present *= GROWTH
        for node in shared:
            history[node] = history.get(node, 0.0) + HISTORY * (usage[node] - 1)
        # the nets on a shared node go first next time
        crowded = {name for name in order if any(usage.get(node, 0) > 1 for node in routes[name][0])}
        order = sorted(order, key=lambda name: (name not in crowded, -len(nets[name]), name))
    where = ", ".join(f"{node} by {sorted(name for name in routes if node in routes[name][0])}"
                      for node in shared[:4])
    raise RouteError(f"{len(shared)} grid points still shared after {iterations} passes: {where}")
