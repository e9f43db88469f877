"""Wiring capacitance of an extracted pump5v_core, by net and by kind of net pair."""

import argparse
import math
import re
import sys
from pathlib import Path

from aleps.design import load_point
from aleps.netlist import MIM
from aleps.spice import subckts

PUMP_PHASES = ("ph1", "ph2")
GATE_PHASES = ("pn1", "pn2", "pp1", "pp2")

# gate phases that move at the same instant in opposite directions
OPPOSED_GATE_PHASES = (("pn1", "pp2"), ("pn2", "pp1"))

# Switch junctions and overlaps on one pump node, from the schematic count in Pump stage
# topology; extraction adds the wiring, which is read from the netlist.
SWITCH_JUNCTIONS = 31e-15

# Drain junctions of one pump phase driver (6 um NMOS, 12 um LVT PMOS, 6 um follower), at
# about 1 fF/um2 of area and 0.25 fF/um of perimeter with 0.29 um diffusion a side.
DRIVER_JUNCTIONS = 15e-15

PHASE_TO_PHASE = "pump phase to pump phase"
PHASE_TO_OTHER_BRANCH = "pump phase to the other branch's nodes"
PHASE_TO_FIXED = "pump phase to fixed nets"
NODE_WIRING = "pump node wiring"
NODE_JUNCTIONS = "switch junctions on pump nodes"
PHASE_DRIVERS = "pump driver junctions"

# two nets in antiphase cost four times what a net against a fixed one costs
RAIL_WEIGHTS = {PHASE_TO_PHASE: 4, PHASE_TO_OTHER_BRANCH: 4, PHASE_TO_FIXED: 1}

CELL = "pump5v_core"
CAPACITANCE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([fpna]?)$", re.IGNORECASE)
PREFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
PUMP_NODE = re.compile(r"xs(\d+)_x([12])")
GATE_NODE = re.compile(r"xs(\d+)_g([np])([12])")


def capacitance(word):
    match = CAPACITANCE.match(word)
    if not match:
        raise ValueError(f"unreadable capacitance {word!r}")
    return float(match.group(1)) * PREFIX[match.group(2).lower()]


# netlist reading

def cell_lines(text, cell):
    """Body lines of one .subckt, as words."""
    cells = subckts(text)
    if cell not in cells:
        raise ValueError(f"no .subckt {cell}")
    return cells[cell]["lines"]


def wiring(text, cell=CELL):
    """Wiring capacitance between each pair of nets of a cell: {(a, b): farad}, names lower-case."""
    pairs = {}
    for words in cell_lines(text, cell):
        if words[0][0].lower() == "c":
            if len(words) != 4:
                raise ValueError(f"unreadable capacitor line: {' '.join(words)}")
            first, second = sorted((words[1].lower(), words[2].lower()))
            pairs[(first, second)] = pairs.get((first, second), 0.0) + capacitance(words[3])
    if not pairs:
        raise ValueError(f"{cell} holds no wiring capacitance")
    return pairs


def _cell_nets(text, cell, pattern):
    return sorted({word.lower() for words in cell_lines(text, cell) for word in words[1:]
                   if pattern.fullmatch(word.lower())}, key=_net_order)


def _net_order(net):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", net)]


def cell_pump_nodes(text, cell=CELL):
    """Every pump node a cell's lines name, wired or not."""
    return _cell_nets(text, cell, PUMP_NODE)


def cell_gate_nodes(text, cell=CELL):
    return _cell_nets(text, cell, GATE_NODE)


def pump_nodes(pairs):
    return sorted({net for pair in pairs for net in pair if PUMP_NODE.fullmatch(net)})


def branch(net):
    """1 or 2: the branch of a pump phase or pump node."""
    return int(net[-1])


def gate_phase_of(node):
    """The gate phase that drives a gate node through its capacitor: xs2_gn1 is on pn1."""
    match = GATE_NODE.fullmatch(node)
    return f"p{match.group(2)}{match.group(3)}"


def cell_mims(text, cell=CELL):
    """MIMs of a cell as (top net, bottom net, width, length), widths in um."""
    found = []
    for words in cell_lines(text, cell):
        if words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or plain[-1].lower() != MIM:
            continue
        if len(plain) != 3:
            raise ValueError(f"a MIM needs two nets: {' '.join(words)}")
        sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise ValueError(f"a MIM without a readable w and l: {' '.join(words)}") from None
        found.append((plain[0].lower(), plain[1].lower(), width, length))
    return found


# rail parasitics

def _rail_part(first, second, nodes):
    if first in PUMP_PHASES or second in PUMP_PHASES:
        phase, other = (first, second) if first in PUMP_PHASES else (second, first)
        if other in PUMP_PHASES:
            return PHASE_TO_PHASE
        if other in nodes:
            return PHASE_TO_OTHER_BRANCH if branch(other) != branch(phase) else None
        return PHASE_TO_FIXED
    if first in nodes or second in nodes:
        other = second if first in nodes else first
        return None if other in nodes else NODE_WIRING
    return None


def rail_sums(pairs, nodes):
    """Wiring the rail charges, summed by part in the order the parts first appear."""
    sums = {}
    for (first, second), value in pairs.items():
        part = _rail_part(first, second, nodes)
        if part is not None:
            sums[part] = sums.get(part, 0.0) + value
    return sums


def rail_terms(sums, gain, node_count):
    """Capacitance the rail charges once a period for each volt of VP, by part.

    A net that swings against a fixed one costs C VP a period; two nets that swing in
    antiphase (PH1 and PH2, or a pump phase and a pump node of the other branch) cost 4 C VP,
    since each edge moves 2 VP across them and both edges draw from the rail. A pump node
    swings by g VP.
    """
    parts = {part: (gain if part == NODE_WIRING else RAIL_WEIGHTS[part]) * value
             for part, value in sums.items()}
    parts[NODE_JUNCTIONS] = gain * SWITCH_JUNCTIONS * node_count
    parts[PHASE_DRIVERS] = DRIVER_JUNCTIONS * len(PUMP_PHASES)
    return parts


def rail_parasitics(pairs, gain, nodes=None):
    """Capacitance the rail charges once a period for each volt of VP: {part: farad}.

    nodes names the pump nodes; without it they are those the wiring reaches.
    """
    nodes = pump_nodes(pairs) if nodes is None else list(nodes)
    return rail_terms(rail_sums(pairs, nodes), gain, len(nodes))


# wiring by net

def _kind(net, other, nodes, gate_nodes):
    """What the net at the other end of a pair is, seen from net; None for nets of no table."""
    if net in PUMP_PHASES:
        if other in PUMP_PHASES:
            return "pump_phase"
        if other in nodes:
            return "own_nodes" if branch(other) == branch(net) else "other_branch_nodes"
        return "fixed"
    if net in nodes:
        if other in PUMP_PHASES:
            return "own_phase" if branch(other) == branch(net) else "other_phase"
        if other in nodes:
            return "own_branch_nodes" if branch(other) == branch(net) else "other_branch_nodes"
        return "fixed"
    if net in GATE_PHASES:
        if other in GATE_PHASES:
            return other
        if other in gate_nodes and gate_phase_of(other) == net:
            return "own_nodes"
        return "fixed"
    if net in gate_nodes:
        return "own_phase" if other == gate_phase_of(net) else "fixed"
    return None


TABLE_KEYS = {
    "pump_phase": ("fixed", "pump_phase", "own_nodes", "other_branch_nodes"),
    "pump_node": ("fixed", "own_phase", "other_phase", "own_branch_nodes", "other_branch_nodes"),
    "gate_phase": ("fixed", "own_nodes") + GATE_PHASES,
    "gate_node": ("fixed", "own_phase"),
}


def net_tables(pairs, nodes, gate_nodes):
    """{group: {net: {kind: farad}}} for the pump phases and nodes and the gate phases and nodes.

    fixed is every net that does not move with this net's own edges: for a pump phase the
    gate nets count as fixed, for a gate net the pump nets do.
    """
    groups = {"pump_phase": PUMP_PHASES, "pump_node": nodes, "gate_phase": GATE_PHASES,
              "gate_node": gate_nodes}
    tables = {}
    where = {}
    for group, nets in groups.items():
        tables[group] = {}
        for net in nets:
            keys = [key for key in TABLE_KEYS[group] if key != net]
            tables[group][net] = dict.fromkeys(keys, 0.0)
            where[net] = tables[group][net]
    for (first, second), value in pairs.items():
        for net, other in ((first, second), (second, first)):
            if net in where:
                kind = _kind(net, other, nodes, gate_nodes)
                where[net][kind] += value
    return tables


def stage_sizes(point):
    """The stage fields a data file carries, with the flying capacitor's MIM count and side."""
    stage = point.stage
    sizes = {name: value for name, value in vars(stage).items() if value is not None}
    count, side = stage.flying_mims
    sizes["flying_mims"] = count
    sizes["flying_mim_side_um"] = side
    return sizes


def check_mims(text, point, nodes, gate_nodes, cell=CELL):
    """Refuse a netlist whose flying or gate capacitors are not those of the point."""
    count, side = point.stage.flying_mims
    flying = {node: [] for node in nodes}
    gates = {node: [] for node in gate_nodes}
    for top, bottom, width, length in cell_mims(text, cell):
        if top in flying and bottom == f"ph{branch(top)}":
            flying[top].append((width, length))
        elif top in gates and bottom == gate_phase_of(top):
            gates[top].append((width, length))
    for node, sizes in flying.items():
        if sizes and sizes != [(side, side)] * count:
            found = ", ".join(f"{width:g} x {length:g}" for width, length in sizes)
            raise ValueError(f"the flying capacitor on {node} is {len(sizes)} MIMs ({found} um), "
                             f"the point's {count} of {side:g} um")
    if point.stage.gate_cap_n is None:
        return
    for node, sizes in gates.items():
        kind = GATE_NODE.fullmatch(node).group(2)
        gate_side = point.stage.gate_mim_side_um(kind)
        if sizes and sizes != [(gate_side, gate_side)]:
            found = ", ".join(f"{width:g} x {length:g}" for width, length in sizes)
            raise ValueError(f"the gate capacitor on {node} is {found} um, "
                             f"the point's {gate_side:g} um")


def stage_count(nodes):
    return len({PUMP_NODE.fullmatch(node).group(1) for node in nodes})


# data file

def _toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        if not math.isfinite(value):
            raise ValueError(f"not a finite value: {value!r}")
        # six digits are far below what extraction resolves, and keep the file readable
        return repr(float(f"{value:.6g}"))
    return repr(value)


def data_text(command, netlist, point_path, point, text):
    nodes = cell_pump_nodes(text)
    gate_nodes = cell_gate_nodes(text)
    pairs = wiring(text)
    if not nodes:
        raise ValueError(f"{CELL} names no pump node")
    found = stage_count(nodes)
    if found != point.stages:
        raise ValueError(f"the netlist holds {found} stages, the point {point.stages}")
    check_mims(text, point, nodes, gate_nodes)

    lines = [f"# generated from {netlist} by {command}, do not edit",
             "# wiring capacitance in farad by net, summed by what the other end of each pair is;",
             "# fixed is every net that does not move with the net's own edges",
             f"netlist = {_toml_value(str(netlist))}",
             f"point = {_toml_value(str(point_path))}",
             f"stages = {point.stages}",
             f"total = {_toml_value(sum(pairs.values()))}",
             "", "[stage]"]
    lines += [f"{name} = {_toml_value(value)}" for name, value in stage_sizes(point).items()]
    for group, nets in net_tables(pairs, nodes, gate_nodes).items():
        for net, kinds in nets.items():
            lines += ["", f"[{group}.{net}]"]
            lines += [f"{kind} = {_toml_value(value)}" for kind, value in kinds.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aleps.parasitics",
                                     description="wiring data of an extracted pump5v_core")
    parser.add_argument("netlist", help="extracted pump5v_core")
    parser.add_argument("--point", required=True, help="design point the core was extracted for")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else list(argv)
    command = " ".join(["python -m aleps.parasitics", *words])
    try:
        point = load_point(args.point)
        text = Path(args.netlist).read_text()
        data = data_text(command, args.netlist, args.point, point, text)
        Path(args.out).write_text(data)
    except (OSError, ValueError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
