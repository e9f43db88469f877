"""Waveform reader, phase schedule, drivers and figures of the pump benches and studies."""

import math
import re
from array import array
from bisect import bisect_left
from pathlib import Path

from spice_devices import Mos
from stage_copy import with_junctions

# edges of the ideal driver inputs, of the run signal and of the load switch
INPUT_EDGE = 0.1e-9
CONTROL_EDGE = 1e-9

# ngspice may stop a rounding step short of its stop time, s
EPSILON = 1e-10

# left out of each conducting window at both ends, s
SETTLE_EDGE = 1e-9

PUMP_PHASES = ("ph1", "ph2")
GATE_PHASES = ("pn1", "pn2", "pp1", "pp2")
# driver output level while EN is low
IDLE_HIGH = {"pp1", "pp2"}

KINDS = ("p+ in n-well", "n+ in p-well", "p-well to deep n-well", "substrate to deep n-well",
         "n+ in substrate", "p+ in LV n-well")

SUPPLIES = ("vdd", "vvp", "vrun")


# phase schedule

def phase_intervals(topology, times, edge_delay, nonoverlap):
    """For each driven phase, the intervals in which its driver output leaves its idle level."""
    half = times.half
    lines = PUMP_PHASES + (GATE_PHASES if topology == "four_phase" else ())
    intervals = {name: [] for name in lines}
    for start, stop in times.runs():
        count = round((stop - start) / half)
        for slot in range(count):
            begin = start + slot * half
            active, other = ("1", "2") if slot % 2 == 0 else ("2", "1")
            if topology == "four_phase":
                intervals[f"ph{active}"].append((begin, begin + half))
                window = (begin + edge_delay, begin + half - edge_delay)
                intervals[f"pp{active}"].append(window)
                intervals[f"pn{other}"].append(window)
            else:
                intervals[f"ph{active}"].append((begin, begin + half - nonoverlap))
    return intervals


def gaps(topology, times, edge_delay, nonoverlap):
    """Intervals between transfers: no switch may pass charge in them."""
    half = times.half
    found = []
    for start, stop in times.runs():
        count = round((stop - start) / half)
        for slot in range(1, count):
            boundary = start + slot * half
            if topology == "four_phase":
                found.append((boundary - edge_delay, boundary + edge_delay))
            else:
                found.append((boundary - nonoverlap, boundary))
    return found


def edges(intervals):
    """Every scheduled driver output edge as (time, label), in time order."""
    found = []
    for name, spans in intervals.items():
        away = "fall" if name in IDLE_HIGH else "rise"
        back = "rise" if name in IDLE_HIGH else "fall"
        for count, (begin, end) in enumerate(spans, 1):
            found.append((begin, f"{name.upper()} {away} {count}"))
            found.append((end, f"{name.upper()} {back} {count}"))
    return sorted(found)


def edge_before(schedule, time):
    label = "before the first edge"
    for edge_time, name in schedule:
        if edge_time > time:
            break
        label = name
    return label


# ideal phase inputs and drivers

def pwl(points):
    pairs = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"pwl({pairs})"


def input_source(name, spans, vdd, inverted=True):
    # an inverting driver's input idles opposite to its output
    idle = 0.0 if name in IDLE_HIGH else vdd
    if not inverted:
        idle = vdd - idle
    away = vdd - idle
    points = [(0.0, idle)]
    for begin, end in spans:
        points += [(begin - INPUT_EDGE / 2, idle), (begin + INPUT_EDGE / 2, away),
                   (end - INPUT_EDGE / 2, away), (end + INPUT_EDGE / 2, idle)]
    prefix = "A" if inverted else "B"
    return f"V{prefix}_{name} {prefix.lower()}_{name} 0 {pwl(points)}"


def driver_lines(name, supply, nmos, pmos, soft=False, gates=None):
    """An inverting phase driver; gates gives its NMOS and PMOS gate nets when they are apart."""
    nmos_gate, pmos_gate = gates or (f"a_{name}", f"a_{name}")
    if not soft:
        lines = [f"XDP_{name} {name} {pmos_gate} {supply} {supply} sky130_fd_pr__pfet_01v8 "
                 f"w={pmos:g} l=0.15",
                 f"XDN_{name} {name} {nmos_gate} 0 0 sky130_fd_pr__nfet_01v8 w={nmos:g} l=0.15"]
        return [with_junctions(line) for line in lines]

    # A driver on the soft-start rail needs pull-ups that conduct while the rail is low: a
    # low-threshold PMOS and, for the lowest part of the ramp, a low-threshold NMOS follower on
    # the true phase. Each is split in two fingers to stay inside the kit's model bins.
    lines = [f"XDN_{name} {name} {nmos_gate} 0 0 sky130_fd_pr__nfet_01v8 w={nmos:g} l=0.15"]
    for finger in (1, 2):
        lines.append(f"XDP{finger}_{name} {name} {pmos_gate} {supply} {supply} "
                     f"sky130_fd_pr__pfet_01v8_lvt w={pmos / 2:g} l=0.35")
        lines.append(f"XDF{finger}_{name} {supply} b_{name} {name} 0 "
                     f"sky130_fd_pr__nfet_01v8_lvt w={nmos / 2:g} l=0.15")
    return [with_junctions(line) for line in lines]


# devices of the flattened deck

def junctions(devices):
    """Forward-bias terms (kind, anode, cathode, node named), one for each distinct pair."""
    found = {}
    for device in devices:
        if isinstance(device, Mos):
            thick = "g5v0d10v5" in device.model
            for diffusion in (device.drain, device.source):
                if diffusion == device.body:
                    continue
                if "nfet" in device.model:
                    kind = "n+ in substrate" if device.body == "0" else "n+ in p-well"
                    term = (kind, device.body, diffusion, diffusion)
                else:
                    kind = "p+ in n-well" if thick else "p+ in LV n-well"
                    term = (kind, diffusion, device.body, diffusion)
                found[term[:3]] = term
        elif device[0] == "diode":
            anode, cathode = device[2], device[3]
            kind = "substrate to deep n-well" if anode == "0" else "p-well to deep n-well"
            found[(kind, anode, cathode)] = (kind, anode, cathode, cathode)
    return list(found.values())


def stress_pairs(devices):
    """Node pairs across a 5 V gate oxide, across a 1.8 V gate oxide and across a MIM."""
    thick, thin, mim = {}, {}, {}
    for device in devices:
        if isinstance(device, Mos):
            oxide = thick if "g5v0d10v5" in device.model else thin
            for other in (device.drain, device.source, device.body):
                if other != device.gate:
                    oxide[tuple(sorted((device.gate, other)))] = device.name
        elif device[0] == "mim":
            mim[(device[2], device[3])] = device[1]
    return thick, thin, mim


def nodes_of(devices):
    found = set()
    for device in devices:
        if isinstance(device, Mos):
            found.update((device.drain, device.gate, device.source, device.body))
        else:
            found.update(device[2:4])
    found.discard("0")
    return sorted(found)


# waveforms

def read_columns(path):
    """Columns of a wrdata file by lower-case name; refuses a short, ragged or non-finite one."""
    # A run holds about half a million samples of sixty nets, too many for the rows of
    # kit.read_table, so the values go straight into columns of doubles.
    path = Path(path)
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path}: no data")
        columns = [array("d") for _ in names]
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise ValueError(f"{path}: line {number} does not match the {len(names)} columns")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}: line {number} is not numeric") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}: line {number} holds nan or inf")
            for column, value in zip(columns, values):
                column.append(value)
    if len(columns[0]) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return {name.lower(): column for name, column in zip(names, columns)}


class Waves:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]
        self.zero = array("d", bytes(8 * len(self.time)))

    def v(self, node):
        if node == "0":
            return self.zero
        return self.columns[f"v({node})"]

    def span(self, begin, end):
        """Sample indices with begin <= t < end."""
        time = self.time
        low = bisect_left(time, begin)
        high = bisect_left(time, end)
        return range(low, high)

    def mean(self, name, begin, end):
        return self.integral(self.columns[name], begin, end) / (end - begin)

    def integral(self, column, begin, end):
        """Trapezoid integral of a column from begin to end, interpolated at both ends."""
        time = self.time
        if begin < time[0] - EPSILON or end > time[-1] + EPSILON or end <= begin:
            raise ValueError(f"window {begin:.4g} to {end:.4g} s is outside the run")
        total = 0.0
        points = [(begin, _interpolate(time, column, begin))]
        points += [(time[index], column[index]) for index in self.span(begin, end)
                   if time[index] > begin]
        points.append((end, _interpolate(time, column, end)))
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            total += 0.5 * (v0 + v1) * (t1 - t0)
        return total


def _interpolate(time, column, at):
    index = bisect_left(time, at)
    if index == 0:
        return column[0]
    if index >= len(time):
        return column[-1]
    t0, t1 = time[index - 1], time[index]
    if t1 == t0:
        return column[index]
    return column[index - 1] + (column[index] - column[index - 1]) * (at - t0) / (t1 - t0)


# figures

def worst_forward(waves, terms, parts):
    """Largest forward bias of each junction kind in each part: (value, node, time)."""
    worst = {}
    for kind, anode, cathode, node in terms:
        difference = [a - c for a, c in zip(waves.v(anode), waves.v(cathode))]
        for part, begin, end in parts:
            indices = waves.span(begin, end)
            if not indices:
                raise ValueError(f"no samples in part {part}")
            index = max(indices, key=difference.__getitem__)
            value = difference[index]
            key = (part, kind)
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, node, waves.time[index])
    return worst


def _largest_by_part(waves, series, parts):
    """Largest of each (name, values) series in each part: (value, name, time)."""
    worst = {}
    for name, values in series:
        for part, begin, end in parts:
            indices = waves.span(begin, end)
            if not indices:
                raise ValueError(f"no samples in part {part}")
            index = max(indices, key=values.__getitem__)
            if part not in worst or values[index] > worst[part][0]:
                worst[part] = (values[index], name, waves.time[index])
    return worst


def largest_across(waves, pairs, parts):
    """Largest magnitude across any pair in each part: (value, name, time)."""
    return _largest_by_part(
        waves, ((name, [abs(a - b) for a, b in zip(waves.v(first), waves.v(second))])
                for (first, second), name in pairs.items()), parts)


def rail_domains(devices, supplies, high_rails):
    """High rail of every node of the thin-oxide devices given, supplies left out.

    high_rails maps a node to its own high rail; every other node's is supplies[0].
    """
    found = {}
    for device in devices:
        if isinstance(device, Mos) and "g5v0d10v5" not in device.model:
            for node in (device.drain, device.gate, device.source):
                if node != "0" and node not in supplies:
                    found[node] = high_rails.get(node, supplies[0])
    return found


def largest_excursion(waves, domains, parts):
    """Largest excursion of a node past VSS or its own high rail in each part: (value, node,
    time)."""
    return _largest_by_part(
        waves, ((node, [max(value - top, -value) for value, top in
                        zip(waves.v(node), waves.v(rail))]) for node, rail in domains.items()),
        parts)


def share_moves(waves, control, pair, swing, begin, end):
    """How far each phase of a pair moves while its recycling switch is on, as a fraction of
    its swing: one mean of the pair for every pulse of the switch's control over [begin, end).

    swing is a node or a number; the switch is on while control is above half of VDD.
    """
    time, column = waves.time, waves.v(control)
    level = max(column) / 2
    indices = waves.span(begin, end)
    edges = []
    for index in indices:
        if index == 0:
            continue
        a, b = column[index - 1] - level, column[index] - level
        if a != b and a * b <= 0 and b != 0:
            edges.append((time[index - 1] + a / (a - b) * (time[index] - time[index - 1]), b > a))
    pulses = [(on, off) for (on, rising), (off, falling) in zip(edges, edges[1:])
              if rising and not falling]
    if not pulses:
        raise ValueError(f"no pulse of {control} from {begin * 1e6:.3f} to {end * 1e6:.3f} us")
    moves = []
    for on, off in pulses:
        full = swing if isinstance(swing, float) else _interpolate(time, waves.v(swing), on)
        moved = [abs(_interpolate(time, waves.v(node), off) - _interpolate(time, waves.v(node), on))
                 for node in pair]
        moves.append(sum(moved) / len(moved) / full)
    return moves


def gap_charge(waves, column, spans):
    """Charge through a current column in each span."""
    return [waves.integral(waves.columns[column], begin, end) for begin, end in spans]


def first_reach(waves, node, level, begin, end):
    """First time in [begin, end) at which a node reaches level, or None."""
    column = waves.v(node)
    for index in waves.span(begin, end):
        if column[index] >= level:
            return waves.time[index]
    return None


def edge_times(waves, node, spans, supply):
    """Mean 10 to 90 % rise and fall time of a driver output at the ends of its intervals."""
    column = waves.v(node)
    rises, falls = [], []
    for begin, end in spans:
        for at in (begin, end):
            low = _crossing(waves, column, 0.1 * supply, at)
            high = _crossing(waves, column, 0.9 * supply, at)
            if low is not None and high is not None:
                (rises if high > low else falls).append(abs(high - low))
    if not rises or not falls:
        raise ValueError(f"no complete edge of {node}")
    return sum(rises) / len(rises), sum(falls) / len(falls)


def _crossing(waves, column, level, near, reach=3e-9):
    indices = waves.span(near - reach, near + reach)
    for index in indices:
        if index == 0:
            continue
        before, after = column[index - 1], column[index]
        if (before - level) * (after - level) <= 0 and before != after:
            t0, t1 = waves.time[index - 1], waves.time[index]
            return t0 + (level - before) * (t1 - t0) / (after - before)
    return None


def switch_windows(topology, intervals):
    """Intervals in which each switch of a branch should conduct: {("p" or "n", branch): spans}."""
    if topology == "four_phase":
        return {("p", 1): intervals["pp1"], ("p", 2): intervals["pp2"],
                ("n", 1): intervals["pn1"], ("n", 2): intervals["pn2"]}
    return {("p", 1): intervals["ph1"], ("p", 2): intervals["ph2"],
            ("n", 1): intervals["ph2"], ("n", 2): intervals["ph1"]}


def switch_by_name(device):
    """("n" or "p", branch) of the first finger of a pump switch of the schematic, else None."""
    match = re.search(r"\.xm([np])([12])_1$", device.name)
    return (match.group(1), int(match.group(2))) if match else None


def least_drive(waves, devices, windows, within, settle=SETTLE_EDGE, switch=switch_by_name):
    """Least gate drive of the pump switches while they should conduct: {kind: (value, name, time)}.

    The drive of a PMOS is the higher of its drain and source less its gate, and of an NMOS its
    gate less the lower of the two, so it holds whichever way the charge flows. switch tells
    which devices are pump switches.
    """
    least = {}
    for device in devices:
        if not isinstance(device, Mos):
            continue
        found = switch(device)
        if found is None:
            continue
        kind, branch = found
        drain, gate, source = waves.v(device.drain), waves.v(device.gate), waves.v(device.source)
        for begin, end in windows[(kind, branch)]:
            if begin < within[0] or end > within[1]:
                continue
            for index in waves.span(begin + settle, end - settle):
                if kind == "p":
                    drive = max(drain[index], source[index]) - gate[index]
                else:
                    drive = gate[index] - min(drain[index], source[index])
                if kind not in least or drive < least[kind][0]:
                    least[kind] = (drive, device.name, waves.time[index])
    for kind in ("p", "n"):
        if kind not in least:
            raise ValueError(f"no conducting window of the {kind}-channel switches")
    return least


def given_charge(waves, column, node, begin, end):
    """Charge an ideal input source gives while its level rises or stays high, over [begin, end).

    A CMOS pre-driver draws from its supply only then. Counting by level rather than by the
    sign of the current keeps the trapezoidal ringing of the source's current out of the
    figure, since each ring takes back what it gives.
    """
    time = waves.time
    low = max(bisect_left(time, begin), 1)
    high_index = min(bisect_left(time, end) + 1, len(time))
    if high_index - low < 1 or end <= begin:
        raise ValueError(f"no samples of {node} from {begin * 1e6:.3f} us to {end * 1e6:.3f} us")
    level = waves.v(node)
    current = waves.columns[column]
    high = 0.5 * max(level[index] for index in range(low - 1, high_index))
    total = 0.0
    for index in range(low, high_index):
        overlap = min(time[index], end) - max(time[index - 1], begin)
        if overlap <= 0:
            continue
        rise = level[index] - level[index - 1]
        middle = 0.5 * (level[index] + level[index - 1])
        if rise > LEVEL_STEP or (rise > -LEVEL_STEP and middle > high):
            total -= 0.5 * (current[index] + current[index - 1]) * overlap
    return total


# a smaller change of an input's level between two samples counts as flat, V
LEVEL_STEP = 1e-6


def input_current(waves, begin, end, nodes=None):
    """Mean current the ideal phase inputs give, as CMOS pre-drivers would draw it.

    nodes maps the current column of each input source to the node it drives. Without it every
    i(va_...) and i(vb_...) column is an input, driving the node named as the source without
    its V (i(va_ph1) drives a_ph1).
    """
    if nodes is None:
        nodes = {column: column[3:-1] for column in waves.columns
                 if column.startswith(("i(va_", "i(vb_"))}
    total = 0.0
    for column, node in nodes.items():
        total += given_charge(waves, column, node, begin, end)
    return total / (end - begin)


# figures over parts and windows

def forward_figure(value):
    """A forward bias as the rows read it: 0 when the junction stays reverse-biased."""
    return max(0.0, value)


def worst_in(forward, parts):
    """Largest forward bias over some parts and every kind: (value, kind, node, time, part)."""
    found = None
    for (part, kind), (value, node, at) in forward.items():
        if part in parts and (found is None or value > found[0]):
            found = (value, kind, node, at, part)
    if found is None:
        raise ValueError(f"no junction term in {', '.join(parts)}")
    return found


def largest_of(across, parts):
    """Largest of per-part (value, name, time) entries over some parts, with the part."""
    found = None
    for part in parts:
        if part not in across:
            raise ValueError(f"no figure for part {part}")
        value, name, at = across[part]
        if found is None or value > found[0]:
            found = (value, name, at, part)
    if found is None:
        raise ValueError("no part to take the largest of")
    return found


def window_figures(waves, node, begin, end):
    """Mean, least, ripple and drift from the window before, of a node over [begin, end)."""
    column = waves.v(node)
    values = [column[index] for index in waves.span(begin, end)]
    if not values:
        raise ValueError(f"no samples of {node} from {begin * 1e6:.3f} us to {end * 1e6:.3f} us")
    mean = waves.mean(f"v({node})", begin, end)
    earlier = waves.mean(f"v({node})", begin - (end - begin), begin)
    return {"mean": mean, "least": min(values), "ripple": max(values) - min(values),
            "drift": mean - earlier}


def least_over(waves, node, begin, end):
    column = waves.v(node)
    values = [column[index] for index in waves.span(begin, end)]
    if not values:
        raise ValueError(f"no samples of {node} from {begin * 1e6:.3f} us to {end * 1e6:.3f} us")
    return min(values)


def mean_and_least(values):
    if not values:
        raise ValueError("no value to take the mean and least of")
    return sum(values) / len(values), min(values)


def check_end(waves, stop):
    """A run that ends short of its stop time aborted in ngspice."""
    end = waves.time[-1]
    if end < stop - EPSILON:
        raise ValueError(f"the waveforms end at {end * 1e6:.4f} us, before the stop at "
                         f"{stop * 1e6:.4f} us; see ngspice.log")


def figure_lines(figures):
    """name = number lines, one a figure; a figure that was not measured is left out."""
    lines = []
    for name, value in figures.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ValueError(f"figure name {name!r}")
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise ValueError(f"figure {name} is {value!r}")
        lines.append(f"{name} = {value:.4f}")
    return lines
