"""Three pump stages in series from idle: start-up, steady state at 20 uA, EN off and on again."""

import argparse
import math
from bisect import bisect_left
import re
import subprocess
import sys
from array import array
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(REPOSITORY / "src"))
from kit import ALEPS, CORNERS, corner_text, deck_text, run_deck  # noqa: E402
from spice_devices import Mos, deck_devices, subckts  # noqa: E402
from stage_copy import junction_copy, stage_copy, with_junctions  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.netlist import well_nets  # noqa: E402

DECK = HERE / "chain.sp"
STAGES = 3

# sequence lengths after the soft start, s
SETTLE = 10e-6
LOADED = 10e-6
IDLE = 1e-6
TAIL = 6e-6
QUIET = 2e-6
WINDOW = 2e-6

# edges of the ideal driver inputs, of the run signal and of the load switch
INPUT_EDGE = 0.1e-9
CONTROL_EDGE = 1e-9

LIMIT = 0.5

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


@dataclass(frozen=True)
class Timing:
    period: float
    soft_start: float
    enable: float
    load: float
    off: float
    restart: float
    wind_down: float
    run_end: float
    loaded_start: float
    unload: float
    last_wind_down: float
    last_run_end: float
    stop: float

    @property
    def half(self):
        return self.period / 2

    def runs(self):
        """Intervals in which the phases run, each from one period after the soft start begins.

        A sequence stopped early keeps only what starts before its stop, cut at the stop.
        """
        spans = [(self.enable + self.period, self.run_end),
                 (self.loaded_start + self.period, self.last_run_end)]
        return _before_stop(spans, self.stop)

    def parts(self):
        parts = [("idle", 0.0, self.enable), ("start-up", self.enable, self.load),
                 ("load", self.load, self.off), ("EN off", self.off, self.restart),
                 ("restart", self.restart, self.wind_down),
                 ("wind-down", self.wind_down, self.loaded_start),
                 ("loaded start-up", self.loaded_start, self.unload),
                 ("unloaded", self.unload, self.last_wind_down),
                 ("unloaded wind-down", self.last_wind_down, self.stop)]
        kept = _before_stop([(begin, end) for _, begin, end in parts], self.stop)
        return [(name, begin, end) for (name, _, _), (begin, end) in zip(parts, kept)]


def _before_stop(spans, stop):
    return [(begin, min(end, stop)) for begin, end in spans if begin < stop - EPSILON]


def timing(frequency, soft_start, loaded=LOADED):
    period = 1 / frequency

    def periods(time):
        # every event on a period boundary
        return math.ceil(time / period - 1e-9) * period

    enable = 6 * period
    load = enable + periods(soft_start + SETTLE)
    off = load + periods(loaded)
    restart = off + periods(IDLE)
    wind_down = restart + periods(IDLE + TAIL)
    run_end = wind_down + periods(soft_start) + period
    loaded_start = run_end + periods(QUIET)
    unload = loaded_start + periods(soft_start + SETTLE)
    last_wind_down = unload + periods(SETTLE)
    last_run_end = last_wind_down + periods(soft_start) + period
    stop = last_run_end + periods(QUIET)
    return Timing(period, soft_start, enable, load, off, restart, wind_down, run_end,
                  loaded_start, unload, last_wind_down, last_run_end, stop)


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


def control_sources(times, vdd):
    slope = vdd / times.soft_start
    vp = [(0.0, 0.0), (times.enable, 0.0), (times.enable + times.soft_start, vdd),
          (times.off, vdd), (times.restart, vdd - slope * (times.restart - times.off)),
          (2 * times.restart - times.off, vdd), (times.wind_down, vdd),
          (times.wind_down + times.soft_start, 0.0), (times.loaded_start, 0.0),
          (times.loaded_start + times.soft_start, vdd), (times.last_wind_down, vdd),
          (times.last_wind_down + times.soft_start, 0.0)]
    run = [(0.0, 0.0), (times.enable, 0.0), (times.enable + CONTROL_EDGE, vdd),
           (times.run_end, vdd), (times.run_end + CONTROL_EDGE, 0.0),
           (times.loaded_start, 0.0), (times.loaded_start + CONTROL_EDGE, vdd),
           (times.last_run_end, vdd), (times.last_run_end + CONTROL_EDGE, 0.0)]
    load = [(0.0, 0.0), (times.load, 0.0), (times.load + CONTROL_EDGE, 1.0),
            (times.unload, 1.0), (times.unload + CONTROL_EDGE, 0.0)]
    return [f"VDD vdd 0 {vdd:g}", f"VRUN run 0 {pwl(run)}", f"VVP vp 0 {pwl(vp)}",
            f"VLON lon 0 {pwl(load)}"]


def driver_lines(name, supply, nmos, pmos, soft=False):
    if not soft:
        lines = [f"XDP_{name} {name} a_{name} {supply} {supply} sky130_fd_pr__pfet_01v8 "
                 f"w={pmos:g} l=0.15",
                 f"XDN_{name} {name} a_{name} 0 0 sky130_fd_pr__nfet_01v8 w={nmos:g} l=0.15"]
        return [with_junctions(line) for line in lines]

    # A driver on the soft-start rail needs pull-ups that conduct while the rail is low: a
    # low-threshold PMOS and, for the lowest part of the ramp, a low-threshold NMOS follower on
    # the true phase. Each is split in two fingers to stay inside the kit's model bins.
    lines = [f"XDN_{name} {name} a_{name} 0 0 sky130_fd_pr__nfet_01v8 w={nmos:g} l=0.15"]
    for finger in (1, 2):
        lines.append(f"XDP{finger}_{name} {name} a_{name} {supply} {supply} "
                     f"sky130_fd_pr__pfet_01v8_lvt w={pmos / 2:g} l=0.35")
        lines.append(f"XDF{finger}_{name} {supply} b_{name} {name} 0 "
                     f"sky130_fd_pr__nfet_01v8_lvt w={nmos / 2:g} l=0.15")
    return [with_junctions(line) for line in lines]


def circuit(point, intervals, times, vdd):
    drive = point.drive
    lines = ["* supplies, soft-start rail, run and load switch"] + control_sources(times, vdd)

    lines.append("* ideal phase inputs and the phase drivers")
    for name, spans in intervals.items():
        lines.append(input_source(name, spans, vdd))
        if name in PUMP_PHASES:
            lines.append(input_source(name, spans, vdd, inverted=False))
            lines += driver_lines(name, "vp", drive.pump_driver_nmos, drive.pump_driver_pmos,
                                  soft=True)
        else:
            lines += driver_lines(name, "vdd", drive.gate_driver_nmos, drive.gate_driver_pmos)

    lines.append("* header and stages, each stage output through a current sense")
    lines.append("XH vp vin run vdd 0 pump5v_header")
    phases = " ".join(name for name in intervals)
    node_in = "vin"
    for index in range(1, STAGES + 1):
        node_out = "vout" if index == STAGES else f"o{index}"
        lines.append(f"XS{index} {node_in} s{index} {phases} 0 pump5v_stage")
        lines.append(f"VS{index} s{index} {node_out} 0")
        node_in = node_out
    return lines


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


def largest_across(waves, pairs, parts):
    """Largest magnitude across any pair in each part: (value, name, time)."""
    worst = {}
    for (first, second), name in pairs.items():
        difference = [abs(a - b) for a, b in zip(waves.v(first), waves.v(second))]
        for part, begin, end in parts:
            indices = waves.span(begin, end)
            if not indices:
                raise ValueError(f"no samples in part {part}")
            index = max(indices, key=difference.__getitem__)
            if part not in worst or difference[index] > worst[part][0]:
                worst[part] = (difference[index], name, waves.time[index])
    return worst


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


def input_current(waves, begin, end):
    """Mean current the ideal phase inputs give, as a CMOS pre-driver would draw it.

    An ideal input takes back on the falling edge what it gave on the rising one, where a
    pre-driver draws it from its supply, so only the charge it gives is counted.
    """
    total = 0.0
    for column in waves.columns:
        if column.startswith("i(va_") or column.startswith("i(vb_"):
            given = array("d", (max(0.0, -value) for value in waves.columns[column]))
            total += waves.integral(given, begin, end) / (end - begin)
    return total


SUPPLIES = ("vdd", "vvp", "vrun")


def analyse(waves, devices, times, intervals, gap_spans, vdd, topology):
    parts = times.parts()
    schedule = edges(intervals)
    figures = {"parts": {}, "edges": {}}

    terms = junctions(devices)
    forward = worst_forward(waves, terms, parts)
    thick_pairs, thin_pairs, mim_pairs = stress_pairs(devices)
    oxide = largest_across(waves, thick_pairs, parts)
    oxide_lv = largest_across(waves, thin_pairs, parts)
    mim = largest_across(waves, mim_pairs, parts)
    for part, begin, end in parts:
        entry = figures["parts"][part] = {"forward": {}}
        for kind in KINDS:
            if (part, kind) in forward:
                value, node, time = forward[(part, kind)]
                entry["forward"][kind] = (value, node, time, edge_before(schedule, time))
        entry["oxide"] = oxide[part]
        entry["oxide_lv"] = oxide_lv[part]
        entry["mim"] = mim[part]

    # unloaded and loaded windows, each ending where the next part starts
    unloaded = (times.load - WINDOW, times.load)
    loaded = (times.off - WINDOW, times.off)
    started = (times.unload - WINDOW, times.unload)
    output = waves.v("vout")
    for name, (begin, end) in (("unloaded", unloaded), ("loaded", loaded),
                               ("loaded start-up", started)):
        mean = waves.mean("v(vout)", begin, end)
        earlier = waves.mean("v(vout)", begin - WINDOW, begin)
        values = [output[index] for index in waves.span(begin, end)]
        figures[name] = {"mean": mean, "least": min(values),
                         "ripple": max(values) - min(values), "drift": mean - earlier}
        inside = [span for span in gap_spans if begin <= span[0] and span[1] <= end]
        figures[name]["gap_charge"] = {
            stage: gap_charge(waves, f"i(vs{stage})", inside) for stage in range(1, STAGES + 1)}
        supplies = {supply: -waves.mean(f"i({supply})", begin, end) for supply in SUPPLIES}
        supplies["phase inputs"] = input_current(waves, begin, end)
        figures[name]["supplies"] = supplies

    windows = switch_windows(topology, intervals)
    figures["drive"] = least_drive(waves, devices, windows, loaded)

    figures["t90"] = {}
    for name, begin, end, level in (
            ("start-up", times.enable, times.load, figures["unloaded"]["mean"]),
            ("loaded start-up", times.loaded_start, times.unload,
             figures["loaded start-up"]["mean"])):
        reached = first_reach(waves, "vout", 0.9 * level, begin, end)
        figures["t90"][name] = None if reached is None else reached - begin
    figures["restart_least"] = min(output[index]
                                   for index in waves.span(times.restart, times.wind_down))

    # current the rail delivers while it ramps down with no load; negative is sunk
    begin = times.last_wind_down
    steps = [-waves.mean("i(vvp)", begin + step * 1e-6, begin + (step + 1) * 1e-6)
             for step in range(round(times.soft_start / 1e-6))]
    figures["rail_down"] = (sum(steps) / len(steps), min(steps))

    for name in ("ph1", "pp1", "pn1"):
        if name in intervals:
            spans = [span for span in intervals[name] if loaded[0] <= span[0] and span[1] <= loaded[1]]
            figures["edges"][name] = edge_times(waves, name, spans, vdd)
    return figures


def report(corner, figures):
    lines = [f"corner = {corner}"]
    for part, entry in figures["parts"].items():
        lines.append(f"  part = {part}")
        for kind, (value, node, time, edge) in entry["forward"].items():
            flag = "  OVER" if value > LIMIT else ""
            lines.append(f"    fwd {kind:24s} = {value:7.3f} V at {node}, {time * 1e6:.4f} us, "
                         f"after {edge}{flag}")
        value, name, time = entry["oxide"]
        lines.append(f"    oxide_max_v = {value:.3f} ({name}, {time * 1e6:.4f} us)")
        value, name, time = entry["oxide_lv"]
        lines.append(f"    oxide_lv_max_v = {value:.3f} ({name}, {time * 1e6:.4f} us)")
        value, name, time = entry["mim"]
        lines.append(f"    mim_max_v = {value:.3f} ({name}, {time * 1e6:.4f} us)")
    for name in ("unloaded", "loaded", "loaded start-up"):
        entry = figures[name]
        lines.append(f"  {name} = {entry['mean']:.4f} V, least {entry['least']:.4f}, "
                     f"ripple {entry['ripple'] * 1e3:.2f} mV, drift {entry['drift'] * 1e3:.2f} mV")
        for stage, charges in entry["gap_charge"].items():
            if charges:
                lines.append(f"    gap_charge_pc stage {stage} = mean "
                             f"{sum(charges) / len(charges) * 1e12:.4f}, "
                             f"least {min(charges) * 1e12:.4f} over {len(charges)} gaps")
        supplies = entry["supplies"]
        parts = ", ".join(f"{supply} {value * 1e6:.2f}" for supply, value in supplies.items())
        lines.append(f"    input_current_ua = {sum(supplies.values()) * 1e6:.2f} ({parts})")
    for name, value in figures["t90"].items():
        shown = "not reached" if value is None else f"{value * 1e6:.3f}"
        lines.append(f"  t90_us {name} = {shown}")
    lines.append(f"  restart_least_v = {figures['restart_least']:.4f}")
    mean, least = figures["rail_down"]
    lines.append(f"  rail_unloaded_wind_down_ua = mean {mean * 1e6:.2f}, "
                 f"least 1 us mean {least * 1e6:.2f}")
    for kind, (value, name, time) in figures["drive"].items():
        lines.append(f"  drive_{kind}_least_v = {value:.3f} ({name}, {time * 1e6:.4f} us)")
    for name, (rise, fall) in figures["edges"].items():
        lines.append(f"  edge {name} rise {rise * 1e9:.3f} ns, fall {fall * 1e9:.3f} ns")
    return "\n".join(lines)


# runs

def corner_deck(text, process, temperature, passives, circuit_lines, saves, stop):
    text = text.replace("* @circuit", "\n".join(circuit_lines))
    text = text.replace("@stop", f"{stop:.6e}")
    save_line = "save " + " ".join(saves)
    text = text.replace("* @save", save_line)
    text = text.replace("* @wrdata", "wrdata chain.dat " + " ".join(saves))
    text = corner_text(text, process, temperature, passives)
    return text


def build_corner(point, stage_text, header_text, corner):
    name, process, temperature, vdd, passives = corner
    drive = point.drive
    times = timing(point.frequency, drive.soft_start)
    intervals = phase_intervals(point.stage.topology, times, drive.edge_delay, drive.nonoverlap)
    lines = circuit(point, intervals, times, vdd)
    devices = deck_devices(lines, subckts(stage_text + header_text))
    saves = [f"v({node})" for node in sorted(set(nodes_of(devices)) | {"vout", "vin", "vp"})]
    saves += [f"i({source})" for source in SUPPLIES + tuple(f"vs{index}" for index in range(1, STAGES + 1))]
    saves += [f"i(va_{phase})" for phase in intervals]
    saves += [f"i(vb_{phase})" for phase in intervals if phase in PUMP_PHASES]
    deck = corner_deck(deck_text(DECK), process, temperature, passives, lines, saves, times.stop)
    return deck, devices, times, intervals


def run_corner(folder, point, stage_text, header_text, corner, reuse=False):
    name, process, temperature, vdd, passives = corner
    deck, devices, times, intervals = build_corner(point, stage_text, header_text, corner)
    if reuse:
        # waveforms of an earlier run, only if it ran exactly this deck
        for file, text in (("chain.sp", deck), ("stage.spice", stage_text),
                           ("header.spice", header_text)):
            if (folder / file).read_text() != text:
                raise ValueError(f"{folder / file} is not the deck of this point and corner")
    else:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stage.spice").write_text(stage_text)
        (folder / "header.spice").write_text(header_text)
        run_deck(folder, "chain.sp", deck)
    waves = Waves(read_columns(folder / "chain.dat"))
    drive = point.drive
    spans = gaps(point.stage.topology, times, drive.edge_delay, drive.nonoverlap)
    figures = analyse(waves, devices, times, intervals, spans, vdd, point.stage.topology)
    return figures


def bench_copies(point_path, folder):
    subprocess.run([ALEPS, "netlist", "--point", str(point_path), "--out", str(folder)],
                   check=True, capture_output=True)
    point = load_point(point_path)
    if point.header is None or point.drive is None:
        raise ValueError(f"{point_path}: the chain study needs [header] and [drive]")
    stage_text = stage_copy((folder / "pump5v_stage.spice").read_text(), probes=False,
                            wells=well_nets(point.stage))
    header_text = junction_copy((folder / "pump5v_header.spice").read_text())
    return point, stage_text, header_text


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--point", default=str(REPOSITORY / "specs" / "candidates" / "four_phase.toml"))
    parser.add_argument("--build", default=str(REPOSITORY / "build" / "study" / "chain"))
    parser.add_argument("--corners", default=",".join(corner[0] for corner in CORNERS))
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", help="also write the report to this file")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveforms an earlier run of the same decks left")
    args = parser.parse_args(argv)
    build = Path(args.build)

    point, stage_text, header_text = bench_copies(args.point, build / "netlist")
    selected = [corner for corner in CORNERS if corner[0] in args.corners.split(",")]
    if not selected:
        raise SystemExit(f"no locked corner in {args.corners!r}")
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        jobs = {corner[0]: pool.submit(run_corner, build / corner[0], point, stage_text,
                                       header_text, corner, args.reuse)
                for corner in selected}
    times = timing(point.frequency, point.drive.soft_start)
    events = ", ".join(f"{name} {begin * 1e6:.3f}" for name, begin, _ in times.parts())
    lines = [f"point = {args.point}", f"sequence_us = {events}, stop {times.stop * 1e6:.3f}"]
    lines += [report(name, job.result()) for name, job in jobs.items()]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        command = " ".join(["python3 benches/study/chain.py",
                            *(sys.argv[1:] if argv is None else argv)])
        Path(args.out).write_text(f"# generated by {command}, do not edit\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
