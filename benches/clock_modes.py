"""pump5v_clock driving pump5v_core through start, stop, a held CLK, duty and skipped slots."""

import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "study"))
sys.path.insert(0, str(REPOSITORY / "src"))
from clocked import AWAY, CLOCK_EDGE, CONTROL_EDGE, RAIL, phase_clearance  # noqa: E402
from core import (CELL as CORE, HEADER_CELL, core_nets, estimated_junctions,  # noqa: E402
                  pump_switches, switch_by_nets)
from kit import CORNERS, run_deck, write_report  # noqa: E402
from measure import (GATE_PHASES, PUMP_PHASES, Waves, check_end, junctions,  # noqa: E402
                     nodes_of, pwl, read_columns, worst_forward)
from spice_devices import Mos, deck_devices, subckts  # noqa: E402
from stage_copy import junction_copy  # noqa: E402
from aleps.clock import CELL, PORTS  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.netlist import core_ports  # noqa: E402

DECK = HERE / "clock_modes.sp"
POINT = REPOSITORY / "specs" / "pump5v_point.toml"
CLOCK = REPOSITORY / "build" / "netlist" / "pump5v_clock.spice"
HEADER = REPOSITORY / "build" / "netlist" / "pump5v_header.spice"
CORE_NETLIST = REPOSITORY / "build" / "extracted" / "pump5v_core.spice"
RESULTS = HERE / "results" / "clock_modes.txt"
CELLS = "clock_modes_cells.spice"
WAVES = "clock_modes.dat"

FIRST_EDGE = 20e-9
# Tap 4 rises through 50 % about this long after a CLK rising edge at tt on the schematic, half
# a period and the delay of tap 4 later, where EN meets its synchroniser
SYNC_EDGE = 29.4e-9

# A precharged run starts each stage output near the rail plus k stage steps, so the chain is
# close to its loaded steady state a few periods after the start.
STAGE_STEP = 1.25

# A phase is away from its idle level beyond AWAY of its swing, and a pulse that turns back
# before FULL, or is narrower than SHORTEST at 50 %, is a runt.
FULL = 0.9
SHORTEST = 5e-9

# A pump switch with more gate drive than this counts as on. It lies under the threshold of
# both 5 V devices, so a weakly conducting switch is counted too.
ON_DRIVE = 0.5

SIGNALS = ("ph1", "ph2", "pn1", "pn2", "pp1", "pp2", "run")
IDLE_HIGH = {"pp1", "pp2"}
SUPPLIES = ("vdd", "vddc", "vvp", "vvph")


# runs

@dataclass
class Run:
    name: str
    case: str
    corner: str = "tt"
    duty: float = 0.5
    stop: float = 0.5e-6
    enable: tuple = ()          # (time, level) of each EN edge, level 0 or 1
    fire_low: tuple = ()        # (begin, end) of each span with FIRE low
    hold: tuple = ()            # (first skipped CLK edge, length)
    precharge: bool = True
    spans: tuple = ()           # (label, begin, end) of each event table
    marks: tuple = ()           # (label, time) of each level snapshot
    window: tuple = ()          # (begin, end) of the clearance and supply figures
    notes: dict = field(default_factory=dict)


def rising(index, period):
    return FIRST_EDGE + index * period


def plan(period):
    """Every run of the bench, at the period of the point."""
    half = period / 2
    quarter = period / 4
    r = [rising(index, period) for index in range(40)]
    runs = []

    # start from idle with the chain discharged
    for name, enable, label in (("start_high", r[4] + quarter, "EN rises a quarter period after "
                                 "a CLK rising edge"),
                                ("start_low", r[4] + 3 * quarter, "EN rises three quarters of a "
                                 "period after a CLK rising edge"),
                                ("start_late", r[5] - 1e-9, "EN rises 1 ns before a CLK rising "
                                 "edge"),
                                ("start_sync", r[4] + SYNC_EDGE, "EN rises with the tap 4 edge that "
                                 "samples it")):
        runs.append(Run(name, "start", stop=enable + 5 * period, enable=((enable, 1),),
                        precharge=False, spans=(("", enable - half, enable + 4 * period),),
                        marks=(("before EN", enable), ("end", enable + 5 * period - 1e-9)),
                        notes={"event": label, "at": enable}))

    # EN falls in the window of a slot that starts at a rising edge, at a falling edge, and
    # after one skipped slot so that the last window before the stop is A
    for name, fall, fire_low, label in (
            ("stop_rise", r[8] + quarter, (), "EN falls in the window after a CLK rising edge"),
            ("stop_fall", r[8] + 3 * quarter, (), "EN falls in the window after a CLK falling "
             "edge"),
            ("stop_skip", r[8] + quarter, ((r[6] + quarter, r[6] + 3 * quarter),),
             "EN falls in the window after a CLK rising edge, one slot skipped before")):
        runs.append(Run(name, "stop", stop=fall + 5 * period,
                        enable=((r[0] + quarter, 1), (fall, 0)), fire_low=fire_low,
                        spans=(("", fall - half, fall + 4 * period),),
                        marks=(("EN falls", fall), ("end", fall + 5 * period - 1e-9)),
                        notes={"event": label, "at": fall}))

    # CLK held for 1 us high, then low
    length = 1e-6
    for name, at, label in (("clk_high", r[8] + half, "CLK stops high"),
                            ("clk_low", r[9], "CLK stops low")):
        back = at + length
        runs.append(Run(name, "clock", stop=back + 4 * period, enable=((r[0] + quarter, 1),),
                        hold=(at, length),
                        spans=(("CLK stops", at - period, at + period),
                               ("CLK returns", back - half, back + 3 * period)),
                        marks=(("before the stop", at - 1e-9), ("10 ns into the stop", at + 10e-9),
                               ("end of the stop", back - 1e-9),
                               ("end", back + 4 * period - 1e-9)),
                        notes={"event": label, "at": at, "back": back}))

    # duty of CLK at three corners, and 50 % at tt for reference and the supply current
    for corner in ("tt", "ss_low_cold", "ff_high_cold"):
        for duty in (0.45, 0.55):
            runs.append(Run(f"duty{round(duty * 100)}_{corner}", "duty", corner=corner, duty=duty,
                            stop=r[16], enable=((r[0] + quarter, 1),),
                            window=(r[8], r[16]), notes={"event": f"duty {duty:.0%}"}))
    runs.append(Run("duty50_tt", "duty", duty=0.5, stop=r[30] + 1e-9,
                    enable=((r[0] + quarter, 1),), window=(r[8], r[28]),
                    notes={"event": "duty 50 %"}))

    # three skipped slots
    runs.append(Run("skip3", "skip", stop=r[13], enable=((r[0] + quarter, 1),),
                    fire_low=((r[7] + quarter, r[8] + 3 * quarter),),
                    spans=(("", r[6], r[11]),),
                    marks=(("before FIRE falls", r[7] + quarter),
                           ("middle of the first skipped slot", r[7] + 3 * quarter),
                           ("middle of the third skipped slot", r[8] + 3 * quarter),
                           ("end", r[13] - 1e-9)),
                    notes={"event": "FIRE low for three slots", "at": r[7] + quarter}))
    return runs


def clock_edges(period, duty, stop, hold=()):
    """(time, level) of each CLK edge up to stop; a hold drops the edges in [at, at + length)."""
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} is outside (0, 1)")
    found = []
    index = 0
    while rising(index, period) < stop:
        begin = rising(index, period)
        found += [(begin, 1), (begin + duty * period, 0)]
        index += 1
    if hold:
        at, length = hold
        found = [(edge, level) for edge, level in found
                 if not at - 1e-12 <= edge < at + length - 1e-12]
    return [(edge, level) for edge, level in found if edge < stop]


def step_points(edges, vdd, width):
    """PWL points of a logic input from 0 through (time, level) edges of the given width."""
    points = [(0.0, 0.0)]
    level = 0
    for at, new in sorted(edges):
        if new == level:
            raise ValueError(f"an edge at {at * 1e9:.3f} ns to the level the input already has")
        points += [(at - width / 2, level * vdd), (at + width / 2, new * vdd)]
        level = new
    return points


def control_lines(run, period, vdd):
    clock = step_points(clock_edges(period, run.duty, run.stop, run.hold), vdd, CLOCK_EDGE)
    enable = step_points(run.enable, vdd, CONTROL_EDGE)
    fire = [(0.0, vdd)]
    for begin, end in run.fire_low:
        fire += [(begin - CONTROL_EDGE / 2, vdd), (begin + CONTROL_EDGE / 2, 0.0),
                 (end - CONTROL_EDGE / 2, 0.0), (end + CONTROL_EDGE / 2, vdd)]
    return ["* supplies, clock, enable, fire and the ideal rail",
            f"VDD vdd 0 {vdd:g}",
            f"VDDC vddc 0 {vdd:g}",
            f"VCLK clk 0 {pwl(clock)}",
            f"VEN en 0 {pwl(enable)}",
            f"VFIRE fire 0 {pwl(fire)}",
            f"VVP vp 0 {RAIL:g}",
            f"VVPH vph 0 {RAIL:g}"]


def precharge_lines(stages):
    levels = {("vout" if index == stages else f"xcore.v{index}"): RAIL + index * STAGE_STEP
              for index in range(1, stages + 1)}
    return [".ic " + " ".join(f"v({node})={level:g}" for node, level in levels.items())]


def circuit(run, period, vdd, ports, stages):
    lines = control_lines(run, period, vdd)
    nets = {"CLK": "clk", "EN": "en", "FIRE": "fire", "RUN": "run", "VP": "vp", "VDD": "vddc",
            "VSS": "0"}
    clock = [nets.get(port, port.lower()) for port in PORTS]
    lines.append("* clock cell, header and core, with a current sense at the core's ends")
    lines.append(f"XCLK {' '.join(clock)} {CELL}")
    lines.append(f"XH vph vhead run vdd 0 {HEADER_CELL}")
    lines.append("VSIN vhead vin 0")
    lines.append(f"XCORE {' '.join(core_nets(ports, PUMP_PHASES + GATE_PHASES))} {CORE}")
    lines.append("VSOUT vout vload 0")
    if run.precharge:
        lines.append("* chain precharged near its loaded levels")
        lines += precharge_lines(stages)
    return lines


def save_names(devices):
    nodes = {node for node in nodes_of(devices) if not node.startswith("xclk.")}
    nodes |= {"vin", "vout", "vload", "vp", "vph", "vhead", "clk", "en", "fire", "run"}
    nodes |= {f"xclk.{node}" for node in ("y0", "y2", "y4", "p", "rq", "f", "p1", "p2", "open",
                                          "half", "sh", "sa", "sb", "ni", "nh")}
    names = [f"v({node})" for node in sorted(nodes)]
    return names + [f"i({source})" for source in SUPPLIES + ("vsin", "vsout")]


def deck_text(models, temperature, cells, header, circuit_lines, saves, stop):
    text = DECK.read_text().replace("@models", str(models)).replace("@temp", f"{temperature:g}")
    text = text.replace("@cells", str(cells)).replace("@header", str(header))
    text = text.replace("* @circuit", "\n".join(circuit_lines))
    text = text.replace("@stop", f"{stop:.6e}")
    text = text.replace("* @save", "save " + " ".join(saves))
    return text.replace("* @wrdata", f"wrdata {WAVES} " + " ".join(saves))


def cell_texts(point, clock_path, header_path, core_path):
    """Cells text of the clock cell and the core with junctions, and the header's copy."""
    for path in (clock_path, header_path, core_path):
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} does not exist")
    cells_text, estimated = estimated_junctions(Path(core_path).read_text() + "\n"
                                                + Path(clock_path).read_text())
    cells = subckts(cells_text)
    for name, ports, path in ((CORE, core_ports(point.stage), core_path),
                              (CELL, PORTS, clock_path)):
        if name not in cells:
            raise ValueError(f"{path}: no .subckt {name}")
        if cells[name]["ports"] != [port.lower() for port in ports]:
            raise ValueError(f"{path}: {name} has ports {' '.join(cells[name]['ports'])}, "
                             f"not {' '.join(ports)}")
    header_text = junction_copy(Path(header_path).read_text())
    header_cells = subckts(header_text)
    if HEADER_CELL not in header_cells or set(header_cells) & set(cells):
        raise ValueError(f"{header_path}: the header netlist must hold {HEADER_CELL} and no "
                         f"other cell")
    cells.update(header_cells)
    return cells_text, header_text, cells, estimated


def corner_of(name):
    for corner, _, temperature, vdd, _ in CORNERS:
        if corner == name:
            return temperature, vdd
    raise ValueError(f"no corner {name}")


def build(run, point, cells, models):
    temperature, vdd = corner_of(run.corner)
    period = 1 / point.frequency
    lines = circuit(run, period, vdd, cells[CORE]["ports"], point.stages)
    devices = deck_devices([line for line in lines if not line.startswith(".ic ")], cells)
    deck = deck_text(models / f"{run.corner}.spice", temperature, CELLS, "pump5v_header.spice",
                     lines, save_names(devices), run.stop)
    return deck, devices, vdd


def simulate(run, point, cells_text, header_text, cells, models, work, reuse):
    folder = work / run.name
    deck, devices, vdd = build(run, point, cells, models)
    if reuse:
        old = folder / "clock_modes.sp"
        if not old.is_file() or old.read_text() != deck:
            raise ValueError(f"{folder}: no deck or a different deck; run without --reuse")
        wall = float((folder / "wall.txt").read_text())
    else:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / CELLS).write_text(cells_text)
        (folder / "pump5v_header.spice").write_text(header_text)
        (folder / WAVES).unlink(missing_ok=True)
        start = time.monotonic()
        run_deck(folder, "clock_modes.sp", deck)
        wall = time.monotonic() - start
        (folder / "wall.txt").write_text(f"{wall:.1f}\n")
    waves = Waves(read_columns(folder / WAVES))
    check_end(waves, run.stop)
    return waves, devices, vdd, wall


# measurement

def crossings(time, values, level, begin=-math.inf, end=math.inf):
    """(time, rising) of each crossing of level within [begin, end), linearly interpolated."""
    if len(time) != len(values) or len(time) < 2:
        raise ValueError(f"{len(time)} times and {len(values)} values")
    found = []
    for index in range(1, len(time)):
        a, b = values[index - 1] - level, values[index] - level
        if not (math.isfinite(a) and math.isfinite(b)):
            raise ValueError(f"a non-finite value near {time[index]:.4g} s")
        if a < 0 <= b or a >= 0 > b:
            at = time[index - 1] + a / (a - b) * (time[index] - time[index - 1])
            if begin <= at < end:
                found.append((at, b > a))
    return found


def cause(edges, at):
    """The latest CLK edge (time, rising) before at, or None before the first."""
    found = None
    for edge in edges:
        if edge[0] >= at:
            break
        found = edge
    return found


def level_at(time, values, at):
    if not len(time) or at < time[0] or at > time[-1]:
        raise ValueError(f"{at:.4g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    t0, t1 = time[low], time[high]
    if t1 == t0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (at - t0) / (t1 - t0)


def swing(name, vdd):
    return RAIL if name in PUMP_PHASES else vdd


def event_rows(waves, vdd, begin, end, half):
    """Every 50 % crossing of a phase, RUN, EN or FIRE in [begin, end), with its CLK edge."""
    time = waves.time
    edges = crossings(time, waves.v("clk"), vdd / 2)
    rows = []
    for name in SIGNALS + ("en", "fire"):
        column = waves.v(name)
        for at, up in crossings(time, column, swing(name, vdd) / 2, begin, end):
            edge = cause(edges, at)
            later = [edge_time for edge_time, _ in edges if edge_time > at]
            settle = min([at + half] + later) - 0.1e-9
            start = edge[0] if edge else max(time[0], at - half)
            rows.append({"time": at, "name": name, "rising": up, "edge": edge,
                         "delay": at - edge[0] if edge else None,
                         "from": level_at(time, column, start),
                         "to": level_at(time, column, min(settle, time[-1]))})
    return sorted(rows, key=lambda row: row["time"])


def away(name, values, vdd):
    """Fraction of its swing by which a signal is away from its idle level."""
    full = swing(name, vdd)
    if name in IDLE_HIGH:
        return [(full - value) / full for value in values]
    return [value / full for value in values]


def pulses(time, fractions, begin, end):
    """Each excursion beyond AWAY in [begin, end): begin, end, peak and 50 % width (or None)."""
    if len(time) != len(fractions) or len(time) < 2:
        raise ValueError(f"{len(time)} times and {len(fractions)} values")
    found = []
    current = None
    for index, at in enumerate(time):
        if at < begin or at >= end:
            continue
        value = fractions[index]
        if not math.isfinite(value):
            raise ValueError(f"a non-finite value at {at:.4g} s")
        if value > AWAY:
            if current is None:
                current = {"begin": at, "end": at, "peak": value, "first": index}
            current["end"] = at
            current["last"] = index
            current["peak"] = max(current["peak"], value)
        elif current is not None:
            found.append(current)
            current = None
    if current is not None:
        current["open"] = True
        found.append(current)
    for pulse in found:
        first, last = pulse.pop("first"), pulse.pop("last")
        low, high = max(first - 1, 0), min(last + 2, len(time))
        halves = crossings(time[low:high], fractions[low:high], 0.5)
        ups = [at for at, up in halves if up]
        downs = [at for at, up in halves if not up]
        pulse["width"] = downs[-1] - ups[0] if ups and downs and downs[-1] > ups[0] else None
    return found


def runts(waves, vdd, begin, end):
    """Pulses of the phases that turn back before FULL or are narrower than SHORTEST."""
    found = []
    for name in SIGNALS[:6]:
        for pulse in pulses(waves.time, away(name, waves.v(name), vdd), begin, end):
            if pulse.get("open"):
                continue
            narrow = pulse["width"] is not None and pulse["width"] < SHORTEST
            if pulse["peak"] < FULL or narrow:
                found.append((name, pulse))
    return found


def bounces(events, shortest=SHORTEST):
    """Groups of three or more 50 % crossings of one signal, each within shortest of the last:
    an edge that turns back across 50 % and crosses again. Returns (first, last, count)."""
    groups = []
    current = []
    for at, up in sorted(events):
        if current and at - current[-1][0] >= shortest:
            groups.append(current)
            current = []
        if current and up == current[-1][1]:
            raise ValueError(f"two crossings the same way at {current[-1][0]:.6g} and {at:.6g} s")
        current.append((at, up))
    if current:
        groups.append(current)
    return [(group[0][0], group[-1][0], len(group)) for group in groups if len(group) >= 3]


def bounce_lines(waves, vdd, begin, end):
    lines = []
    time = waves.time
    for name in SIGNALS[:6]:
        column = waves.v(name)
        found = bounces(crossings(time, column, swing(name, vdd) / 2, begin, end))
        if not found:
            continue
        deepest = None
        for first, last, _ in found:
            events = crossings(time, column, swing(name, vdd) / 2, first - 1e-12, last + 1e-12)
            inner = [index for index in waves.span(events[1][0], events[2][0])]
            if not inner:
                continue
            values = [column[index] for index in inner]
            # the level it turned back to, as a fraction of the swing away from 50 %
            level = min(values) if events[0][1] else max(values)
            depth = abs(level - swing(name, vdd) / 2)
            if deepest is None or depth > deepest[0]:
                deepest = (depth, level, first)
        longest = max(last - first for first, last, _ in found)
        text = f"    {name.upper()}: {len(found)} edges, the longest {longest * 1e9:.2f} ns"
        if deepest:
            text += (f", turning back furthest to {deepest[1]:.3f} V at {deepest[2] * 1e6:.5f} us")
        lines.append(text)
    if not lines:
        return ["   edges crossing 50 % more than once: none"]
    return ["   edges crossing 50 % three times or more within "
            f"{SHORTEST * 1e9:g} ns, from {begin * 1e6:.4f} to {end * 1e6:.4f} us"] + lines


def slot_sequence(waves, vdd, edges, begin, end):
    """For each slot between CLK edges in [begin, end): the pump phase high in its middle and its
    gate window ("A" or "B"), "1" or "2" for a held pump phase with every switch off, "0" idle."""
    time = waves.time
    inside = [at for at, _ in edges if begin <= at < end]
    found = []
    for first, second in zip(inside, inside[1:]):
        middle = (first + second) / 2
        high = [name for name in PUMP_PHASES
                if level_at(time, waves.v(name), middle) > swing(name, vdd) / 2]
        active = [name for name in GATE_PHASES
                  if away(name, [level_at(time, waves.v(name), middle)], vdd)[0] > 0.5]
        if len(high) > 1:
            label = "both"
        elif set(active) == {"pp1", "pn2"} and high == ["ph1"]:
            label = "A"
        elif set(active) == {"pp2", "pn1"} and high == ["ph2"]:
            label = "B"
        elif not active:
            label = high[0][-1] if high else "0"
        else:
            label = "?" + "+".join(sorted(active))
        found.append((first, label))
    return found


def in_turn(labels):
    """True when the fired slots alternate between A and B, skipped slots aside."""
    fired = [label for label in labels if label in ("A", "B")]
    return all(first != second for first, second in zip(fired, fired[1:]))


def switch_label(device):
    kind, branch = switch_by_nets(device)
    pump = next(node for node in (device.drain, device.source)
                if node.endswith(f"_x{branch}"))
    stage = pump.split("xs")[-1].split("_")[0]
    name = f"M{kind.upper()}{branch}"
    return f"{name} of stage {stage}", pump


def backward(waves, devices, begin, end):
    """For each pump switch over [begin, end): greatest gate drive, and the largest voltage that
    would push charge backward (output into the pump node, pump node into the input) while on.

    Returns {label: (drive, time, backward or None, time)}.
    """
    found = {}
    for device in pump_switches(devices):
        label, pump = switch_label(device)
        terminal = device.source if device.drain == pump else device.drain
        kind = "p" if "pfet" in device.model else "n"
        drain, gate, source = waves.v(device.drain), waves.v(device.gate), waves.v(device.source)
        x, other = waves.v(pump), waves.v(terminal)
        best = None
        worst = None
        for index in waves.span(begin, end):
            if kind == "p":
                drive = max(drain[index], source[index]) - gate[index]
                reverse = other[index] - x[index]
            else:
                drive = gate[index] - min(drain[index], source[index])
                reverse = x[index] - other[index]
            at = waves.time[index]
            if best is None or drive > best[0]:
                best = (drive, at)
            if drive > ON_DRIVE and (worst is None or reverse > worst[0]):
                worst = (reverse, at)
        if best is None:
            raise ValueError(f"no samples from {begin * 1e6:.4f} to {end * 1e6:.4f} us")
        previous = found.get(label)
        if previous is None or best[0] > previous[0]:
            found[label] = (best[0], best[1], *(worst or (None, None)))
    if not found:
        raise ValueError("no pump switch in the deck")
    return found


# report

def phase_label(name):
    return name.upper()


def format_edge(edge):
    if edge is None:
        return "none"
    return f"{'rise' if edge[1] else 'fall'} {edge[0] * 1e6:.5f}"


def event_table(rows):
    lines = ["    time (us)  signal  edge  CLK edge (us)    after it (ns)  from (V)  to (V)"]
    for row in rows:
        delay = "" if row["delay"] is None else f"{row['delay'] * 1e9:.3f}"
        lines.append(f"    {row['time'] * 1e6:9.5f}  {phase_label(row['name']):6s}  "
                     f"{'rise' if row['rising'] else 'fall'}  {format_edge(row['edge']):15s}  "
                     f"{delay:>13s}  {row['from']:8.3f}  {row['to']:6.3f}")
    return lines


def level_table(waves, marks):
    names = SIGNALS + ("vin", "vout")
    lines = ["    " + f"{'at':34s}" + "".join(f"{name.upper():>7s}" for name in names)]
    for label, at in marks:
        values = "".join(f"{level_at(waves.time, waves.v(name), at):7.3f}" for name in names)
        lines.append(f"    {label + f' ({at * 1e6:.4f} us)':34s}{values}")
    return lines


def run_section(run, waves, devices, vdd, wall, period):
    half = period / 2
    edges = crossings(waves.time, waves.v("clk"), vdd / 2)
    lines = [f"  run {run.name} at {run.corner}: {run.notes['event']}, ngspice "
             f"{waves.time[-1] * 1e6:.3f} us in {wall:.0f} s"]
    for label, begin, end in run.spans:
        lines.append(f"   events{' (' + label + ')' if label else ''}, "
                     f"{begin * 1e6:.4f} to {end * 1e6:.4f} us")
        lines += event_table(event_rows(waves, vdd, begin, end, half))
    if run.marks:
        lines.append("   levels (V)")
        lines += level_table(waves, run.marks)
    begin = run.spans[0][1] if run.spans else run.window[0]
    end = run.spans[-1][2] if run.spans else run.window[1]
    if run.case == "start":
        early = slot_sequence(waves, vdd, edges, waves.time[0], run.notes["at"])
        lines.append("   slots before EN (the registers from the operating point): "
                     + " ".join(label for _, label in early))
    slots = slot_sequence(waves, vdd, edges, begin, end)
    labels = [label for _, label in slots]
    lines.append(f"   slots from {begin * 1e6:.4f} us: " + " ".join(labels))
    lines.append(f"   fired slots in turn: {'yes' if in_turn(labels) else 'NO'}")
    lines += bounce_lines(waves, vdd, begin, end)
    found = runts(waves, vdd, waves.time[0], waves.time[-1])
    if found:
        for name, pulse in found:
            width = "none" if pulse["width"] is None else f"{pulse['width'] * 1e9:.2f} ns"
            lines.append(f"   runt on {name.upper()}: {pulse['begin'] * 1e6:.5f} to "
                         f"{pulse['end'] * 1e6:.5f} us, peak {pulse['peak']:.2f} of its swing, "
                         f"50 % width {width}")
    else:
        lines.append("   runts: none over the run")
    return lines


def start_findings(run, waves, vdd, period):
    at = run.notes["at"]
    edges = crossings(waves.time, waves.v("clk"), vdd / 2)
    rows = [row for row in event_rows(waves, vdd, at, waves.time[-1], period / 2)
            if row["name"] in SIGNALS[:6]]
    if not rows:
        return ["   no phase moved after EN"]
    first = rows[0]
    later = [edge for edge in edges if edge[0] > at]
    count = sum(1 for edge in later if edge[1] and edge[0] <= first["edge"][0])
    gate = next((row for row in rows if row["name"] in GATE_PHASES), None)
    window = "none" if gate is None else ("A" if gate["name"] in ("pp1", "pn2") else "B")
    return [f"   first phase edge: {phase_label(first['name'])} at {first['time'] * 1e6:.5f} us, "
            f"after the CLK {format_edge(first['edge'])} us edge, the {count}. CLK rising edge "
            f"after EN; first window {window}"]


def stop_findings(run, waves, devices, vdd, period):
    at = run.notes["at"]
    time = waves.time
    rows = [row for row in event_rows(waves, vdd, at - period, time[-1], period / 2)
            if row["name"] in SIGNALS[:6]]
    lines = []
    windows = []
    for name in ("pp1", "pp2"):
        for pulse in pulses(time, away(name, waves.v(name), vdd), at - period, time[-1]):
            windows.append((pulse["begin"], name, pulse))
    windows.sort(key=lambda item: item[0])
    cut = [item for item in windows if item[2]["begin"] <= at <= item[2]["end"]]
    if cut:
        _, name, pulse = cut[0]
        width = pulse["width"]
        lines.append(f"   EN fell inside window {'A' if name == 'pp1' else 'B'} "
                     f"({pulse['begin'] * 1e6:.5f} to {pulse['end'] * 1e6:.5f} us, 50 % width "
                     f"{'none' if width is None else f'{width * 1e9:.2f} ns'})")
    else:
        lines.append("   EN fell outside every gate window")
    if windows:
        _, name, pulse = windows[-1]
        width = pulse["width"]
        lines.append(f"   last window {'A' if name == 'pp1' else 'B'}: {pulse['begin'] * 1e6:.5f}"
                     f" to {pulse['end'] * 1e6:.5f} us, 50 % width "
                     f"{'none' if width is None else f'{width * 1e9:.2f} ns'}")
    pump = [row for row in rows if row["name"] in PUMP_PHASES]
    if pump:
        last = pump[-1]
        lines.append(f"   last pump edge: {phase_label(last['name'])} "
                     f"{'rise' if last['rising'] else 'fall'} at {last['time'] * 1e6:.5f} us, "
                     f"after the CLK {format_edge(last['edge'])} us edge")
    end = time[-1] - 1e-9
    idle = all(away(name, [level_at(time, waves.v(name), end)], vdd)[0] < AWAY
               for name in SIGNALS[:6])
    lines.append(f"   every phase at its idle level at the end: {'yes' if idle else 'NO'}")
    run_fall = [at for at, up in crossings(time, waves.v("run"), vdd / 2) if not up]
    if run_fall:
        lines += switch_lines(waves, devices, run_fall[-1], time[-1])
    lines += forward_lines(waves, devices, [("before EN falls", at - 4 * period, at),
                                            ("after EN falls", at, time[-1])])
    return lines


def switch_lines(waves, devices, begin, end):
    lines = [f"   pump switches from {begin * 1e6:.4f} to {end * 1e6:.4f} us (drive over "
             f"{ON_DRIVE} V counts as on; backward is OUT over X for MP, X over IN for MN)"]
    held = backward(waves, devices, begin, end)
    for label in sorted(held):
        drive, drive_at, reverse, reverse_at = held[label]
        state = "on" if drive > ON_DRIVE else "off"
        text = "never on" if reverse is None else f"{reverse:+.3f} V at {reverse_at * 1e6:.4f} us"
        lines.append(f"    {label:16s} {state:3s} greatest drive {drive:6.3f} V at "
                     f"{drive_at * 1e6:.4f} us, largest backward while on {text}")
    return lines


def forward_lines(waves, devices, parts):
    """Largest forward bias of any junction of the core in each part."""
    core = [device for device in devices
            if isinstance(device, Mos) and device.name.startswith("xcore.")]
    forward = worst_forward(waves, junctions(core), parts)
    lines = []
    for part, _, _ in parts:
        value, kind, node, when = max((entry[0], key[1], entry[1], entry[2])
                                      for key, entry in forward.items() if key[0] == part)
        lines.append(f"   largest junction forward bias {part}: {value:.3f} V, {kind} at {node}, "
                     f"{when * 1e6:.4f} us")
    return lines


def clock_findings(run, waves, devices, vdd, period):
    at, back = run.notes["at"], run.notes["back"]
    lines = switch_lines(waves, devices, at + 10e-9, back)
    lines += forward_lines(waves, devices, [("before", at - 6 * period, at), ("stopped", at, back),
                                            ("restart", back, back + 3 * period)])
    drop = level_at(waves.time, waves.v("vout"), at) - level_at(waves.time, waves.v("vout"), back)
    lines.append(f"   VOUT falls {drop:.3f} V while CLK is stopped")
    return lines


def mid_gaps(rows, half):
    """Least time from a gate phase's 50 % return to the next pump crossing, and from a pump
    crossing to the next gate phase's 50 % departure within half a period, in s."""
    pump = [row["time"] for row in rows if row["name"] in PUMP_PHASES]
    leaving = [row["time"] for row in rows if row["name"] in GATE_PHASES
               and row["rising"] != (row["name"] in IDLE_HIGH)]
    back = [row["time"] for row in rows if row["name"] in GATE_PHASES
            and row["rising"] == (row["name"] in IDLE_HIGH)]
    after = [(start - max(at for at in pump if at < start), start) for start in leaving
             if any(start - half < at < start for at in pump)]
    before = [(min(at for at in pump if at > end) - end, end) for end in back
              if any(end < at < end + half for at in pump)]
    if not after or not before:
        raise ValueError("no pump crossing between gate windows")
    return min(before), min(after)


def windows_50(waves, vdd, begin, end):
    """Shortest 50 % width of a gate phase pulse that lies wholly inside [begin, end)."""
    found = []
    for name in GATE_PHASES:
        for pulse in pulses(waves.time, away(name, waves.v(name), vdd), begin, end):
            if pulse["width"] is not None and not pulse.get("open") and pulse["begin"] > begin:
                found.append((pulse["width"], pulse["begin"], name))
    if not found:
        raise ValueError("no complete gate window")
    return min(found)


def duty_row(run, waves, vdd, period):
    begin, end = run.window
    try:
        clearance = phase_clearance(waves, vdd, begin, end)
        measured = (f"{clearance['window'][0] * 1e9:8.3f}  {clearance['before'][0] * 1e9:8.3f}  "
                    f"{clearance['after'][0] * 1e9:8.3f}  {clearance['edges']:5d}")
    except ValueError as error:
        measured = f"fails: {error}"
    rows = event_rows(waves, vdd, begin, end, period / 2)
    before, after = mid_gaps(rows, period / 2)
    shortest = windows_50(waves, vdd, begin, end)
    return (f"    {run.corner:13s} {run.duty:4.0%}  {shortest[0] * 1e9:6.3f} "
            f"{shortest[2].upper():4s} "
            f"{before[0] * 1e9:6.3f}  {after[0] * 1e9:6.3f}   {measured}")


def report(results, options, period):
    lines = [f"clock {options.clock}, header {options.header}, core {options.core}",
             f"rail VP {RAIL} V ideal, CLK {1 / period / 1e6:.0f} MHz with {CLOCK_EDGE * 1e9:g} ns "
             f"edges, EN and FIRE {CONTROL_EDGE * 1e9:g} ns edges, load 20 pF, 40 pF tank, "
             f"5 MOhm and 20 uA; no well diodes",
             "precharged runs start with " + precharge_lines(3)[0][4:] + " (every run but start_*)",
             "times of 50 % crossings (pump phases at half the rail, the rest at half VDD); each "
             "is given after the latest CLK edge before it",
             "slots: A or B a fired slot with its window, 1 or 2 the pump phase held with every "
             "switch off, 0 idle", ""]
    titles = {"start": "Start", "stop": "Stop", "clock": "CLK stopped and restarted",
              "duty": "Duty of CLK", "skip": "Skipped slots"}
    for case in ("start", "stop", "clock", "duty", "skip"):
        chosen = [result for result in results if result[0].case == case]
        if not chosen:
            continue
        lines.append(titles[case])
        if case == "duty":
            lines.append("    50 % crossings: shortest gate pulse, least gate return to pump "
                         "crossing and pump crossing to gate departure;")
            lines.append("    phase_clearance of the clocked bench (10 % and 90 % levels): "
                         "shortest window, least return to edge, edge to window, pump "
                         "edges")
            lines.append("    corner        duty  50 %: window     return  edge    clearance (ns)")
            for run, waves, devices, vdd, wall in chosen:
                lines.append(duty_row(run, waves, vdd, period))
            for run, waves, devices, vdd, wall in chosen:
                lines.append(f"    {run.name}: ngspice {waves.time[-1] * 1e6:.3f} us in "
                             f"{wall:.0f} s, over {run.window[0] * 1e6:.3f} to "
                             f"{run.window[1] * 1e6:.3f} us")
                if run.name == "duty50_tt":
                    current = -waves.mean("i(vddc)", *run.window)
                    rail = -waves.mean("i(vvp)", *run.window)
                    length = run.window[1] - run.window[0]
                    lines.append(f"    clock cell at tt over {length * 1e6:.2f}"
                                 f" us of running, every slot fired: VDD {current * 1e6:.2f} uA, "
                                 f"VP {rail * 1e6:.2f} uA")
                found = runts(waves, vdd, waves.time[0], waves.time[-1])
                for name, pulse in found:
                    lines.append(f"     runt on {name.upper()} at {pulse['begin'] * 1e6:.5f} us, "
                                 f"peak {pulse['peak']:.2f}")
            lines.append("")
            continue
        for run, waves, devices, vdd, wall in chosen:
            lines += run_section(run, waves, devices, vdd, wall, period)
            if case == "start":
                lines += start_findings(run, waves, vdd, period)
            elif case == "stop":
                lines += stop_findings(run, waves, devices, vdd, period)
            elif case == "clock":
                lines += clock_findings(run, waves, devices, vdd, period)
            lines.append("")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump5v_clock with pump5v_core at mode changes; "
                                                 "not part of CI")
    parser.add_argument("--models", required=True,
                        help="folder of kit model headers named after the corners (tt.spice)")
    parser.add_argument("--clock", default=str(CLOCK), help="netlist of pump5v_clock")
    parser.add_argument("--header", default=str(HEADER), help="pump5v_header from aleps netlist")
    parser.add_argument("--core", default=str(CORE_NETLIST), help="extracted pump5v_core")
    parser.add_argument("--point", default=str(POINT))
    parser.add_argument("--work", default=str(REPOSITORY / "build" / "clock_modes"))
    parser.add_argument("--runs", help="comma-separated run names; all by default")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of the last "
                                                             "runs of the same decks")
    parser.add_argument("--report", default=str(RESULTS))
    options = parser.parse_args(argv)
    try:
        point = load_point(options.point)
        period = 1 / point.frequency
        runs = plan(period)
        if options.runs:
            wanted = options.runs.split(",")
            unknown = set(wanted) - {run.name for run in runs}
            if unknown:
                raise ValueError(f"no run {', '.join(sorted(unknown))}")
            runs = [run for run in runs if run.name in wanted]
        # ngspice runs in each run folder, so the model headers are included by absolute path
        models = Path(options.models).resolve()
        for corner in {run.corner for run in runs}:
            if not (models / f"{corner}.spice").is_file():
                raise FileNotFoundError(f"{models / f'{corner}.spice'} does not exist")
        cells_text, header_text, cells, _ = cell_texts(point, options.clock, options.header,
                                                       options.core)
        work = Path(options.work)

        def one(run):
            return (run, *simulate(run, point, cells_text, header_text, cells, models, work,
                                   options.reuse))
        with ThreadPoolExecutor(max_workers=max(1, options.workers)) as pool:
            results = list(pool.map(one, runs))
        text = report(results, options, period)
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"clock_modes: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    write_report(options.report, "benches/clock_modes.py", argv, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
