"""Signoff bench of pump5v_clock driving pump5v_core: 20 uA, EN off and restart."""

import argparse
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "study"))
sys.path.insert(0, str(REPOSITORY / "src"))
from core import (CELL as CORE, HEADER_CELL, bench_cells, core_nets,  # noqa: E402
                  estimated_junctions, pump_switches, setting, supply_voltage, switch_by_nets,
                  well_lines)
from kit import run_deck  # noqa: E402
from measure import (GATE_PHASES, PUMP_PHASES, Waves, check_end, figure_lines,  # noqa: E402
                     first_reach, forward_figure, junctions, largest_across,
                     largest_excursion, largest_of, least_drive, least_over, nodes_of, pwl,
                     rail_domains, read_columns, share_moves, stress_pairs, window_figures,
                     worst_forward, worst_in)
from spice_devices import Mos, deck_devices, expand  # noqa: E402
from stage_copy import junction_copy  # noqa: E402
from aleps.clock import CELL, PORTS  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.layout.stage import well_junctions  # noqa: E402
from aleps.netlist import core_ports, header_netlist  # noqa: E402

DECK = HERE / "core.sp"
POINT = REPOSITORY / "specs" / "pump5v_point.toml"
HEADER = REPOSITORY / "build" / "netlist" / "pump5v_header.spice"
# `signoff extract` writes the core's netlist here; a signoff bench gets only its own cell's
EXTRACTED_CORE = REPOSITORY / "build" / "extracted" / "pump5v_core.spice"
CORE_LAYOUT = REPOSITORY / "build" / "layout" / "pump5v_core.mag"
CELLS = "clocked_cells.spice"
WAVES = "clocked.dat"
REPORT = "clocked_report.txt"

# The rail the regulation study chose (Regulation): VP held at 1.45 V under the soft start
RAIL = 1.45
# CLK comes from the 1.8 V domain with sharp edges
CLOCK_EDGE = 0.1e-9
CONTROL_EDGE = 1e-9
# after the rail reaches its level, before the last two windows
SETTLE = 5e-6
# from a chain precharged to about its level at 20 uA, before the last window
PRECHARGED_SETTLE = 2e-6
# the loaded level of the precharge, VOUT = (1 + N g) VP - 20 uA Rout with g 0.976 and 20 kOhm
GAIN = 0.976
DROP = 0.4
WINDOW = 2e-6
EN_LOW = 1e-6
RESTARTED = 2e-6
# FIRE low at the end, every slot skipped: the logic floor over the last part of it
FLOOR = 0.5e-6
FLOOR_SETTLE = 2
# FIRE follows a CLK edge as the comparator's latched decision does
FIRE_DELAY = 1e-9

XMU = 0.45

# A phase is away from its idle level beyond this fraction of its swing
AWAY = 0.1

SUPPLIES = ("vdd", "vddc", "vvp", "vvph", "ven", "vclk", "vfire")
# the clock cell's devices in the deck, its supplies, and its nodes that swing to VP
CLOCK_PREFIX = "xclk."
CLOCK_SUPPLIES = ("vddc", "vp")
VP_NODES = {"ph1": "vp", "ph2": "vp"}
# each recycling switch's control in the clock cell and the pair it shorts
SHARES = {"gate": (("xclk.sa", ("pp1", "pn2")), ("xclk.sb", ("pp2", "pn1"))),
          "pump": (("xclk.sh", ("ph1", "ph2")),)}


@dataclass
class Timing:
    period: float
    enable: float
    ramp: float       # the rail's time from 0 to RAIL, 0 for a precharged chain
    off: float
    restart: float
    stop: float
    precharged: bool = False
    floor: float | None = None      # FIRE falls here, with every later slot skipped

    @property
    def half(self):
        return self.period / 2

    @property
    def restarted(self):
        return self.stop if self.floor is None else self.floor

    def floor_window(self):
        if self.floor is None:
            raise ValueError("the sequence has no part with FIRE low")
        return self.floor + FLOOR_SETTLE * self.period, self.stop

    def parts(self):
        early = "settling" if self.precharged else "start-up"
        parts = [("idle", 0.0, self.enable), (early, self.enable, self.off - WINDOW),
                 ("load", self.off - WINDOW, self.off), ("EN off", self.off, self.restart),
                 ("restart", self.restart, self.restarted)]
        if self.floor is not None:
            parts.append(("floor", self.floor, self.stop))
        return parts

    def judged(self):
        """Parts whose figures count: a precharged chain starts from a guessed state."""
        names = [name for name, _, _ in self.parts()]
        return names[2:] if self.precharged else names


def timing(frequency, soft_start, vdd, precharged=False):
    """Every event on a period boundary, EN a third of a period after it.

    A precharged run starts with the rail at its level and the chain near its loaded level,
    which leaves the start-up to the full sequence and takes a third of its time.
    """
    period = 1 / frequency

    def periods(length):
        return math.ceil(length / period - 1e-9) * period

    ramp = 0.0 if precharged else RAIL / vdd * soft_start
    enable = 6 * period
    settle = PRECHARGED_SETTLE if precharged else ramp + SETTLE
    off = enable + periods(settle + WINDOW)
    restart = off + periods(EN_LOW)
    floor = restart + periods(RESTARTED)
    stop = floor + periods(FLOOR)
    return Timing(period, enable, ramp, off, restart, stop, precharged, floor)


def precharge_lines(stages):
    """Initial stage outputs of a precharged run, evenly stepped from VIN to VOUT."""
    vout = (1 + stages * GAIN) * RAIL - DROP
    levels = {"vin": RAIL, "vhead": RAIL, "vout": vout, "vload": vout}
    for index in range(1, stages):
        levels[f"xcore.v{index}"] = RAIL + index * (vout - RAIL) / stages
    return [".ic " + " ".join(f"v({node})={level:.4g}" for node, level in levels.items())]


def rail_points(times, vdd, soft_start):
    """The ideal rail: up at the soft-start slope to RAIL, down at the same slope while EN is low."""
    slope = vdd / soft_start
    shift = times.period / 3
    on, off, restart = times.enable + shift, times.off + shift, times.restart + shift
    low = max(0.0, RAIL - slope * (restart - off))
    back = restart + (RAIL - low) / slope
    start = [(0.0, RAIL)] if times.precharged else [(0.0, 0.0), (on, 0.0), (on + times.ramp, RAIL)]
    return start + [(off, RAIL), (restart, low), (back, RAIL), (times.stop, RAIL)]


def fire_points(times, vdd):
    """FIRE high, and low from just after the CLK edge that starts the floor part."""
    if times.floor is None:
        return [(0.0, vdd), (times.stop, vdd)]
    low = times.floor + FIRE_DELAY
    return [(0.0, vdd), (low, vdd), (low + CONTROL_EDGE, 0.0), (times.stop, 0.0)]


def control_lines(times, vdd, soft_start):
    shift = times.period / 3
    enable = [(0.0, 0.0), (times.enable + shift, 0.0), (times.enable + shift + CONTROL_EDGE, vdd),
              (times.off + shift, vdd), (times.off + shift + CONTROL_EDGE, 0.0),
              (times.restart + shift, 0.0), (times.restart + shift + CONTROL_EDGE, vdd)]
    high = times.half - CLOCK_EDGE
    rail = pwl(rail_points(times, vdd, soft_start))
    return ["* supplies, clock, enable and the ideal rail",
            f"VDD vdd 0 {vdd:g}",
            f"VDDC vddc 0 {vdd:g}",
            f"VCLK clk 0 pulse(0 {vdd:g} 0 {CLOCK_EDGE:g} {CLOCK_EDGE:g} {high:.6g} "
            f"{times.period:.6g})",
            f"VEN en 0 {pwl(enable)}",
            f"VFIRE fire 0 {pwl(fire_points(times, vdd))}",
            f"VVP vp 0 {rail}",
            f"VVPH vph 0 {rail}",
            "VLON lon 0 1"]


def circuit(point, times, vdd, ports, wells):
    lines = control_lines(times, vdd, point.drive.soft_start)
    nets = {"CLK": "clk", "EN": "en", "FIRE": "fire", "RUN": "run", "VP": "vp", "VDD": "vddc",
            "VSS": "0"}
    clock = [nets.get(port, port.lower()) for port in PORTS]
    lines.append("* clock cell, header and core, with a current sense at the core's ends")
    lines.append(f"XCLK {' '.join(clock)} {CELL}")
    lines.append(f"XH vph vhead run vdd 0 {HEADER_CELL}")
    lines.append("VSIN vhead vin 0")
    phases = PUMP_PHASES + GATE_PHASES
    lines.append(f"XCORE {' '.join(core_nets(ports, phases))} {CORE}")
    lines.append("VSOUT vout vload 0")
    lines.append("* well diodes of the stages")
    lines += wells
    return lines


def save_names(devices):
    nodes = set(nodes_of(devices)) | {"vin", "vout", "vload", "vp", "vph", "vhead", "clk", "en",
                                      "fire", "run"}
    names = [f"v({node})" for node in sorted(nodes)]
    names += [f"i({source})" for source in SUPPLIES + ("vsin", "vsout")]
    return names


def with_gear(deck):
    if "\n.option klu\n" not in deck:
        raise ValueError("the deck has no .option klu line")
    return deck.replace("\n.option klu\n", "\n.option klu method=gear\n", 1)


def deck_text(header, netlist, circuit_lines, saves, stop, initial=()):
    text = DECK.read_text().replace("@header", str(header)).replace("@netlist", str(netlist))
    text = text.replace("\n.control\n", "\n" + "".join(f"{line}\n" for line in initial)
                        + ".control\n", 1)
    text = text.replace("* core: pump5v_core", "* clocked: pump5v_clock and pump5v_core", 1)
    # Pure trapezoidal integration rang on the floating inner nodes of the clock cell's gates,
    # up to 38.8 V on one in a 3 us probe of the schematic cell; xmu 0.45 damps it at the
    # same cost, where Gear integration took three to four times as long
    if "\n.option klu\n" not in text:
        raise ValueError(f"{DECK} has no .option klu line")
    text = text.replace("\n.option klu\n", f"\n.option klu\n.option xmu={XMU}\n", 1)
    text = text.replace("* @circuit", "\n".join(circuit_lines))
    text = text.replace("@stop", f"{stop:.6e}")
    text = text.replace("* @save", "save " + " ".join(saves))
    return text.replace("* @wrdata", f"wrdata {WAVES} " + " ".join(saves))


def build(point, cells_text, header_text, vdd, header_path, netlist_path, precharged=True):
    times = timing(point.frequency, point.drive.soft_start, vdd, precharged)
    cells = bench_cells(cells_text, netlist_path, {CORE: core_ports(point.stage), CELL: PORTS},
                        header_text)

    ports = cells[CORE]["ports"]
    phases = PUMP_PHASES + GATE_PHASES
    core = nodes_of(expand(cells, CORE, core_nets(ports, phases), "xcore"))
    wells = well_lines(point.stages, well_junctions(point.stage), set(core))
    lines = circuit(point, times, vdd, ports, wells)
    devices = deck_devices(lines, cells)
    saves = save_names(devices)
    initial = precharge_lines(point.stages) if precharged else ()
    deck = deck_text(header_path, netlist_path, lines, saves, times.stop, initial)
    return deck, devices, times


# phases at the core's pins

def _levels(waves, name, vdd):
    """Fraction of its swing by which a phase is away from its idle level, at every sample."""
    column = waves.v(name)
    if name in PUMP_PHASES:
        rail = waves.v("vp")
        return [value / level if level > 0 else 0.0 for value, level in zip(column, rail)]
    if name.startswith("pp"):
        return [(vdd - value) / vdd for value in column]
    return [value / vdd for value in column]


def spans_over(flags, time, begin, end):
    """(first, last) sample times of each run of true flags within [begin, end)."""
    spans = []
    start = previous = None
    for index, at in enumerate(time):
        if at < begin or at >= end:
            continue
        if flags[index]:
            if start is None:
                start = at
            previous = at
        elif start is not None:
            spans.append((start, previous))
            start = None
    if start is not None:
        spans.append((start, previous))
    return spans


def pump_edges(waves, vdd, begin, end):
    """(start, end) of every pump edge within [begin, end), in s.

    A phase is low within AWAY of 0 V and high within AWAY of the rail. An edge runs from its
    last sample at one level to its first at the other; a sag or a runt that comes back to the
    level it left is no edge. Edges that overlap, as the two pump phases' do, are merged.
    """
    time = waves.time
    spans = []
    for name in PUMP_PHASES:
        levels = _levels(waves, name, vdd)
        state = settled = None
        for index, at in enumerate(time):
            level = levels[index]
            now = "low" if level < AWAY else "high" if level > 1 - AWAY else None
            if now is None:
                continue
            if state is not None and now != state and begin <= at < end:
                spans.append((time[settled], at))
            state, settled = now, index
    merged = []
    for first, last in sorted(spans):
        if merged and first <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], last))
        else:
            merged.append((first, last))
    return merged


def phase_clearance(waves, vdd, begin, end):
    """Gaps between the gate windows and the pump edges over [begin, end), in s.

    A gate phase is active while it is more than AWAY of its swing from its idle level. Returns
    the least time from a gate phase's return to the next pump edge ("before"), from a pump edge
    to the next gate window ("after"), each negative where a window overlaps an edge, the
    shortest gate window, and the count of pump edges.
    """
    time = waves.time
    gate = [_levels(waves, name, vdd) for name in GATE_PHASES]
    active = [any(levels[index] > AWAY for levels in gate) for index in range(len(time))]
    windows = spans_over(active, time, begin, end)
    edges = pump_edges(waves, vdd, begin, end)
    if len(windows) < 2 or not edges:
        raise ValueError(f"fewer than two gate windows or no pump edge from {begin * 1e6:.3f} "
                         f"to {end * 1e6:.3f} us")
    before, after = [], []
    for first, last in edges:
        earlier = [window[1] for window in windows if window[0] < first]
        later = [window[0] for window in windows if window[1] > last]
        if earlier:
            before.append((first - max(earlier), first))
        if later:
            after.append((min(later) - last, last))
    if not before or not after:
        raise ValueError("no pump edge with gate windows on both sides")
    # the first and the last window may be cut by the span
    inner = windows[1:-1] or windows
    shortest = min(inner, key=lambda window: window[1] - window[0])
    return {"before": min(before), "after": min(after),
            "window": (shortest[1] - shortest[0], shortest[0]), "edges": len(edges)}


def gate_spans(waves, vdd, begin, end):
    """Spans in which each switch is driven on: {("p" or "n", branch): [(begin, end)]}."""
    found = {}
    for name in GATE_PHASES:
        levels = _levels(waves, name, vdd)
        kind, branch = name[1], int(name[2])
        found[(kind, branch)] = spans_over([value > 0.5 for value in levels], waves.time,
                                           begin, end)
    return found


def mid_delays(waves, vdd, begin, end):
    """Mean time from each pump edge's 50 % point to the next gate phase's 50 % point, and from
    each gate phase's 50 % return to the next pump edge's 50 % point, in s."""
    time = waves.time

    def halfway(levels):
        found = []
        for index in range(1, len(time)):
            if time[index] < begin or time[index] >= end:
                continue
            a, b = levels[index - 1] - 0.5, levels[index] - 0.5
            if a < 0 <= b or b < 0 <= a:
                at = time[index - 1] + a / (a - b) * (time[index] - time[index - 1])
                found.append((at, b > a))
        return found

    pump = sorted(at for name in PUMP_PHASES
                  for at, rising in halfway(_levels(waves, name, vdd)) if rising)
    starts, returns = [], []
    for name in GATE_PHASES:
        for at, away in halfway(_levels(waves, name, vdd)):
            (starts if away else returns).append(at)
    starts.sort()
    returns.sort()
    delay = [next(at for at in starts if at > edge) - edge
             for edge in pump if any(at > edge for at in starts)]
    gap = [edge - max(at for at in returns if at < edge)
           for edge in pump if any(at < edge for at in returns)]
    if not delay or not gap:
        raise ValueError("no pump edge between gate windows")
    return sum(delay) / len(delay), sum(gap) / len(gap)


# figures

def device_name(device):
    return device.name if isinstance(device, Mos) else device[1]


def phase_pairs(devices, thin):
    """The 1.8 V oxide pairs of devices with a terminal on a phase output."""
    phases = set(PUMP_PHASES + GATE_PHASES)
    names = {device.name for device in devices if isinstance(device, Mos)
             and phases & {device.drain, device.gate, device.source}}
    return {pair: name for pair, name in thin.items() if name in names}


def measure(waves, devices, times, vdd):
    check_end(waves, times.stop)
    parts = times.parts()
    names = times.judged()
    forward = worst_forward(waves, junctions(devices), parts)
    thick, thin, mim = stress_pairs(devices)
    oxide = largest_across(waves, thick, parts)
    oxide_lv = largest_across(waves, thin, parts)
    across_mim = largest_across(waves, mim, parts)
    on_phases = phase_pairs(devices, thin)
    oxide_phase = largest_across(waves, on_phases, parts) if on_phases else None

    # the clock cell's own junctions, oxides and nodes
    own = [device for device in devices if device_name(device).startswith(CLOCK_PREFIX)]
    if not own:
        raise ValueError(f"no device of the clock cell ({CLOCK_PREFIX}*) in the deck")
    forward_own = worst_forward(waves, junctions(own), parts)
    oxide_own = largest_across(waves, stress_pairs(own)[1], parts)
    excursion = largest_excursion(waves, rail_domains(own, CLOCK_SUPPLIES, VP_NODES), parts)

    window = (times.off - WINDOW, times.off)
    loaded = window_figures(waves, "vout", *window)
    reached = None if times.precharged else first_reach(waves, "vout", 0.9 * loaded["mean"],
                                                        times.enable, times.off)
    supplies = {supply: -waves.mean(f"i({supply})", *window) for supply in SUPPLIES}
    clearance = phase_clearance(waves, vdd, *window)
    delay, gap = mid_delays(waves, vdd, *window)
    windows = gate_spans(waves, vdd, *window)
    drive = least_drive(waves, pump_switches(devices), windows, window, switch=switch_by_nets)

    early = "fwd_settle_v" if times.precharged else "fwd_startup_v"
    groups = ((early, tuple(name for name, _, _ in parts[:2])), ("fwd_load_v", ("load",)),
              ("fwd_restart_v", ("EN off", "restart")))
    worst = {name: worst_in(forward, group) for name, group in groups}
    worst["fwd_max_v"] = worst_in(forward, names)
    figures = {name: forward_figure(entry[0]) for name, entry in worst.items()}
    figures["mim_max_v"] = largest_of(across_mim, names)[0]
    figures["oxide_max_v"] = largest_of(oxide, names)[0]
    figures["oxide_lv_max_v"] = largest_of(oxide_lv, names)[0]
    figures["oxide_lv_phase_v"] = None if oxide_phase is None else largest_of(oxide_phase,
                                                                              names)[0]
    figures["vout_load_min_v"] = loaded["least"]
    figures["vout_load_avg_v"] = loaded["mean"]
    figures["ripple_mv"] = loaded["ripple"] * 1e3
    figures["drift_mv"] = abs(loaded["drift"]) * 1e3
    figures["t90_us"] = None if reached is None else (reached - times.enable) * 1e6
    figures["restart_least_v"] = least_over(waves, "vout", times.restart, times.restarted)
    figures["iin_ua"] = sum(supplies.values()) * 1e6
    figures["iin_clock_vdd_ua"] = supplies["vddc"] * 1e6
    figures["iin_clock_vp_ua"] = supplies["vvp"] * 1e6
    figures["iin_chain_ua"] = supplies["vvph"] * 1e6
    figures["iin_vdd_ua"] = supplies["vdd"] * 1e6
    figures["clear_before_ns"] = clearance["before"][0] * 1e9
    figures["clear_after_ns"] = clearance["after"][0] * 1e9
    figures["window_min_ns"] = clearance["window"][0] * 1e9
    figures["edge_delay_ns"] = delay * 1e9
    figures["nonoverlap_ns"] = gap * 1e9
    figures["drive_p_least_v"] = drive["p"][0]
    figures["drive_n_least_v"] = drive["n"][0]
    for kind, switches in SHARES.items():
        swing = "vp" if kind == "pump" else float(vdd)
        moves = [move for control, pair in switches
                 for move in share_moves(waves, control, pair, swing, *window)]
        figures[f"share_{kind}_mean"] = sum(moves) / len(moves)
        figures[f"share_{kind}_least"] = min(moves)
    figures["fwd_clock_v"] = forward_figure(worst_in(forward_own, names)[0])
    figures["oxide_lv_clock_v"] = largest_of(oxide_own, names)[0]
    figures["excursion_lv_v"] = max(0.0, largest_of(excursion, names)[0])
    if times.floor is not None:
        quiet = times.floor_window()
        edges = pump_edges(waves, vdd, *quiet)
        if edges:
            raise ValueError(f"{len(edges)} pump edges from {quiet[0] * 1e6:.3f} us with FIRE low")
        figures["floor_ua"] = -waves.mean("i(vddc)", *quiet) * 1e6
        figures["floor_vp_ua"] = -waves.mean("i(vvp)", *quiet) * 1e6
    figures["sim_us"] = waves.time[-1] * 1e6
    details = {"forward_own": worst_in(forward_own, names),
               "oxide_own": largest_of(oxide_own, names),
               "excursion": largest_of(excursion, names),"forward": forward, "worst": worst, "oxide": oxide, "oxide_lv": oxide_lv,
               "mim": across_mim, "plates": {name: pair for pair, name in mim.items()},
               "loaded": loaded, "supplies": supplies, "clearance": clearance, "drive": drive}
    return figures, details


def report(corner, netlist, times, figures, details):
    lines = [f"corner {corner}, netlists {netlist}"]
    events = ", ".join(f"{name} {begin * 1e6:.3f}" for name, begin, _ in times.parts())
    start = "precharged chain, rail at its level" if times.precharged else "soft start"
    lines.append(f"sequence (us): {events}, stop {times.stop * 1e6:.3f}; rail {RAIL} V, "
                 f"every slot fires, 20 uA from the start, {start}")
    if times.precharged:
        lines.append(f"  judged parts: {', '.join(times.judged())}; the others start from a "
                     f"guessed state and are printed only")
    for part, _, _ in times.parts():
        lines.append(f"  part {part}")
        for (name, kind), (value, node, at) in sorted(details["forward"].items()):
            if name == part:
                lines.append(f"    forward, {kind:24s} {value:7.3f} V at {node}, {at * 1e6:.4f} us")
        for label, key in (("5 V oxide", "oxide"), ("1.8 V oxide", "oxide_lv"), ("MIM", "mim")):
            value, name, at = details[key][part]
            if key == "mim":
                name = f"{name} ({' to '.join(details['plates'][name])})"
            lines.append(f"    across a {label:11s} {value:7.3f} V at {name}, {at * 1e6:.4f} us")
    for name, (value, kind, node, at, part) in details["worst"].items():
        lines.append(f"  {name}: {value:.3f} V, {kind} at {node}, {part}, {at * 1e6:.4f} us")
    loaded = details["loaded"]
    lines.append(f"  loaded: mean {loaded['mean']:.4f} V, least {loaded['least']:.4f} V, "
                 f"ripple {loaded['ripple'] * 1e3:.2f} mV, drift {loaded['drift'] * 1e3:.2f} mV")
    supplies = ", ".join(f"{name} {value * 1e6:.2f}" for name, value in details["supplies"].items())
    lines.append(f"  input current at 20 uA (uA): {figures['iin_ua']:.2f} ({supplies})")
    clearance = details["clearance"]
    for key, label in (("before", "gate return to pump edge"), ("after", "pump edge to gate window"),
                       ("window", "shortest gate window")):
        value, at = clearance[key]
        lines.append(f"  least {label}: {value * 1e9:.3f} ns at {at * 1e6:.4f} us")
    lines.append(f"  pump edges in the window: {clearance['edges']}")
    lines.append(f"  50 % delays: edge delay {figures['edge_delay_ns']:.3f} ns, non-overlap "
                 f"{figures['nonoverlap_ns']:.3f} ns")
    for kind, (value, name, at) in details["drive"].items():
        lines.append(f"  least {kind}-channel switch drive: {value:.3f} V at {name}, "
                     f"{at * 1e6:.4f} us")
    for kind in SHARES:
        lines.append(f"  {kind} pairs while shorted, moved of their swing: mean "
                     f"{figures[f'share_{kind}_mean']:.3f}, least {figures[f'share_{kind}_least']:.3f}")
    for label, key in (("clock cell's junctions", "forward_own"), ):
        value, kind, node, at, part = details[key]
        lines.append(f"  {label}: largest forward bias {value:.3f} V, {kind} at {node}, {part}, "
                     f"{at * 1e6:.4f} us")
    value, name, at, part = details["oxide_own"]
    lines.append(f"  clock cell's 1.8 V oxides: {value:.3f} V at {name}, {part}, {at * 1e6:.4f} us")
    value, node, at, part = details["excursion"]
    lines.append(f"  clock cell's 1.8 V nodes past their rails: {value:.3f} V at {node}, {part}, "
                 f"{at * 1e6:.4f} us")
    if "floor_ua" in figures:
        begin, end = times.floor_window()
        lines.append(f"  floor, FIRE low from {begin * 1e6:.3f} to {end * 1e6:.3f} us: clock cell "
                     f"from VDD {figures['floor_ua']:.2f} uA, from VP {figures['floor_vp_ua']:.2f} uA")
    t90 = figures["t90_us"]
    lines.append("  t90: not reached" if t90 is None else f"  t90: {t90:.3f} us")
    lines.append(f"  least VOUT in the restart: {figures['restart_least_v']:.4f} V")
    lines.append(f"  ngspice: {figures['sim_us']:.3f} us in {figures['wall_s']:.1f} s")
    return "\n".join(lines) + "\n"


# run

def run(point_path, header_netlist_path, core_path, environ, keep_waves=False, full=False):
    folder = Path(setting(environ, "SIGNOFF_DIR"))
    header = Path(setting(environ, "SIGNOFF_HEADER"))
    netlist = Path(setting(environ, "SIGNOFF_NETLIST"))
    corner = setting(environ, "SIGNOFF_CORNER")
    vdd = supply_voltage(setting(environ, "SIGNOFF_VDD"))
    core = Path(core_path) if core_path else EXTRACTED_CORE
    for path in (header, netlist, core, Path(header_netlist_path)):
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist; make signoff extracts the core")
    if not core_path:
        fresh(core, CORE_LAYOUT)

    point = load_point(point_path)
    if point.header is None or point.drive is None:
        raise ValueError(f"{point_path}: the clocked bench needs [header] and [drive]")
    header_text = Path(header_netlist_path).read_text()
    if header_text != header_netlist(point.header):
        raise ValueError(f"{header_netlist_path} is not the header of {point_path}; "
                         f"run make netlist")
    header_copy = junction_copy(header_text)
    cells_text, estimated = estimated_junctions(core.read_text() + netlist.read_text())

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pump5v_header.spice").write_text(header_copy)
    (folder / CELLS).write_text(cells_text)
    deck, devices, times = build(point, cells_text, header_copy, vdd, header, folder / CELLS,
                                 precharged=not full)
    (folder / WAVES).unlink(missing_ok=True)
    start = time.monotonic()
    method = "trapezoidal"
    try:
        run_deck(folder, "clocked.sp", deck)
    except subprocess.CalledProcessError:
        # The trapezoidal rule once stopped with a time step too small at ss_low_cold on the
        # extracted cells; Gear integration runs through, so such a run is made again with it.
        if "Timestep too small" not in (folder / "ngspice.log").read_text():
            raise
        method = "gear"
        run_deck(folder, "clocked.sp", with_gear(deck))
    wall = time.monotonic() - start

    waves = Waves(read_columns(folder / WAVES))
    figures, details = measure(waves, devices, times, vdd)
    figures["wall_s"] = wall
    text = f"integration: {method}\n" + report(corner, f"{netlist} and {core}", times, figures, details)
    if estimated:
        text += f"estimated drain and source junctions on {estimated} transistor lines\n"
    (folder / REPORT).write_text(text)
    if not keep_waves:
        (folder / WAVES).unlink()
    return figures


def fresh(netlist, layout):
    """Refuses an extracted netlist older than the layout it comes from."""
    if not layout.is_file():
        raise FileNotFoundError(f"{layout} does not exist")
    if netlist.stat().st_mtime < layout.stat().st_mtime:
        raise ValueError(f"{netlist} is older than {layout}; run signoff extract")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="pump5v_clock with pump5v_core; signoff runs it "
                                                 "once a corner")
    parser.add_argument("--point", default=str(POINT))
    parser.add_argument("--header", default=str(HEADER), help="pump5v_header from aleps netlist")
    parser.add_argument("--core", help="netlist of pump5v_core; by default the one that "
                                       "signoff extract writes, which must be newer than the layout")
    parser.add_argument("--keep-waves", action="store_true")
    parser.add_argument("--full", action="store_true",
                        help="from idle through the soft start, about three times as long")
    args = parser.parse_args(argv)
    try:
        figures = run(args.point, args.header, args.core,
                      os.environ if environ is None else environ, args.keep_waves, args.full)
        lines = figure_lines(figures)
    except (OSError, ValueError, KeyError, StopIteration, subprocess.CalledProcessError) as error:
        print(f"clocked: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
