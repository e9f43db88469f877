"""Signoff bench of pump5v_core: idle, start-up, steady state at 20 uA, EN off and restart."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "study"))
sys.path.insert(0, str(REPOSITORY / "src"))
import chain  # noqa: E402
from measure import (KINDS, PUMP_PHASES, SUPPLIES, Waves, check_end, driver_lines,  # noqa: E402
                     edge_before, edge_times, edges, figure_lines, first_reach, forward_figure,
                     gap_charge, gaps, input_current, input_source, junctions, largest_across,
                     largest_of, least_drive, least_over, mean_and_least, nodes_of,
                     phase_intervals, read_columns, stress_pairs, switch_windows,
                     window_figures, worst_forward, worst_in)
from spice_devices import (FETS, Mos, deck_devices, expand, instance_words,  # noqa: E402
                           logical_lines, subckts)
from kit import run_deck  # noqa: E402
from stage_copy import junction_copy, junction_terms  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.layout.stage import well_junctions  # noqa: E402
from aleps.netlist import core_ports, header_netlist, stage_output  # noqa: E402

DECK = HERE / "core.sp"

# The open-loop output settles with a time constant near 1.7 us at ss_low_hot, so 10 us of
# load leaves about 5 mV between the last two windows; 14 us leaves well under 1 mV.
LOADED = 14e-6
CELLS = "core_cells.spice"
CELL = "pump5v_core"
HEADER_CELL = "pump5v_header"
POINT = REPOSITORY / "specs" / "pump5v_point.toml"
HEADER = REPOSITORY / "build" / "netlist" / "pump5v_header.spice"
WAVES = "core.dat"
REPORT = "core_report.txt"


# deck nets of the core's ports
PORT_NETS = {"vin": "vin", "vout": "vout", "vss": "0"}
SENSES = ("vsin", "vsout")

# parts behind each forward-bias figure
GROUPS = (("fwd_startup_v", ("idle", "start-up")), ("fwd_load_v", ("load",)),
          ("fwd_restart_v", ("EN off", "restart")))


def sequence(frequency, soft_start):
    """The chain study's timing with a longer load part, stopped where its restart part ends."""
    times = chain.timing(frequency, soft_start, LOADED)
    return replace(times, stop=times.wind_down)


# netlists

def estimated_junctions(text):
    """The netlist with estimated drain and source junctions on each kit transistor without
    its own, and how many got them; the text as it is when every transistor has them.

    The schematic has none, and without them the schematic run at ss_low_cold stopped at
    3.93 us with a time step too small, so the schematic gets the chain study's estimate.
    """
    lines = []
    count = 0
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].upper() == "X":
            _, model = instance_words(words)
            keys = {word.split("=", 1)[0].lower(): word.split("=", 1)[1]
                    for word in words if "=" in word}
            if model in FETS and not {"ad", "as", "pd", "ps"} & set(keys):
                if "w" not in keys:
                    raise ValueError(f"a transistor without w=: {line}")
                try:
                    width = float(keys["w"])
                except ValueError:
                    raise ValueError(f"unreadable w= in: {line}") from None
                line += junction_terms(width)
                count += 1
        lines.append(line)
    if not count:
        return text, 0
    return "\n".join(lines) + "\n", count


# deck

def core_nets(ports, phases):
    """Deck net of each port of the core."""
    nets = []
    for port in ports:
        if port in PORT_NETS:
            nets.append(PORT_NETS[port])
        elif port in phases:
            nets.append(port)
        else:
            raise ValueError(f"port {port} of {CELL} has no net in the bench")
    return nets


def stage_nets(stages):
    """(input, output) net of each stage, as the core names them."""
    nets = []
    for index in range(1, stages + 1):
        node_in = "VIN" if index == 1 else stage_output(index - 1, stages)
        nets.append((node_in, stage_output(index, stages)))
    return nets


def deck_net(net):
    net = net.lower()
    return PORT_NETS.get(net, f"xcore.{net}")


def well_lines(stages, junctions, nodes):
    """The p-well to deep n-well and substrate to deep n-well diode of each stage.

    nodes are the deck nodes of the core's devices; a stage net outside them is not in the
    netlist, so the diode would float.
    """
    sizes = {}
    for well in ("pwell", "dnwell"):
        area, perimeter = junctions[well]
        for value in (area, perimeter):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{well} junction needs positive area and perimeter, "
                                 f"got {junctions[well]!r}")
        sizes[well] = f"area={area:g} pj={perimeter:g}"

    lines = []
    for index, (node_in, node_out) in enumerate(stage_nets(stages), 1):
        anode, cathode = deck_net(node_in), deck_net(node_out)
        for node in (anode, cathode):
            if node not in nodes:
                raise ValueError(f"stage {index} net {node} is on no device of {CELL}")
        lines.append(f"DPW{index} {anode} {cathode} well_pw2dn {sizes['pwell']}")
        lines.append(f"DNW{index} 0 {cathode} well_ps2dn {sizes['dnwell']}")
    return lines


def circuit(point, intervals, times, vdd, ports, wells):
    drive = point.drive
    lines = ["* supplies, soft-start rail, run and load switch"]
    lines += chain.control_sources(times, vdd)

    lines.append("* ideal phase inputs and the phase drivers")
    for name, spans in intervals.items():
        lines.append(input_source(name, spans, vdd))
        if name in PUMP_PHASES:
            lines.append(input_source(name, spans, vdd, inverted=False))
            lines += driver_lines(name, "vp", drive.pump_driver_nmos, drive.pump_driver_pmos,
                                  soft=True)
        else:
            lines += driver_lines(name, "vdd", drive.gate_driver_nmos, drive.gate_driver_pmos)

    lines.append("* header and core, with a current sense at the core's input and output")
    lines.append(f"XH vp vhead run vdd 0 {HEADER_CELL}")
    lines.append("VSIN vhead vin 0")
    lines.append(f"XCORE {' '.join(core_nets(ports, intervals))} {CELL}")
    lines.append("VSOUT vout vload 0")

    lines.append("* well diodes of the stages")
    lines += wells
    return lines


def save_names(devices, intervals):
    nodes = set(nodes_of(devices)) | {"vin", "vout", "vload", "vp", "vhead"}
    names = [f"v({node})" for node in sorted(nodes)]
    names += [f"i({source})" for source in SUPPLIES + SENSES]
    names += [f"i(va_{phase})" for phase in intervals]
    names += [f"i(vb_{phase})" for phase in intervals if phase in PUMP_PHASES]
    return names


def deck_text(template, header, netlist, circuit_lines, saves, stop):
    text = template.replace("@header", str(header)).replace("@netlist", str(netlist))
    text = text.replace("* @circuit", "\n".join(circuit_lines))
    text = text.replace("@stop", f"{stop:.6e}")
    text = text.replace("* @save", "save " + " ".join(saves))
    return text.replace("* @wrdata", f"wrdata {WAVES} " + " ".join(saves))


def bench_cells(netlist_text, netlist_path, expected, header_text):
    """Cells of a bench's netlist and of the header, refused unless each cell expected is there
    with its ports in order and the header holds only its own cell."""
    cells = subckts(netlist_text)
    for name, ports in expected.items():
        if name not in cells:
            raise ValueError(f"{netlist_path}: no .subckt {name}")
        wanted = [port.lower() for port in ports]
        if cells[name]["ports"] != wanted:
            raise ValueError(f"{netlist_path}: {name} has ports {' '.join(cells[name]['ports'])}, "
                             f"not {' '.join(wanted)}")
    header_cells = subckts(header_text)
    if HEADER_CELL not in header_cells or set(header_cells) & set(cells):
        raise ValueError(f"the header netlist must hold {HEADER_CELL} and no other cell")
    cells.update(header_cells)
    return cells


def build(point, netlist_text, header_text, vdd, header_path, netlist_path):
    """The deck of one corner, with its devices, timing and phase intervals."""
    times = sequence(point.frequency, point.drive.soft_start)
    drive = point.drive
    intervals = phase_intervals(point.stage.topology, times, drive.edge_delay, drive.nonoverlap)
    cells = bench_cells(netlist_text, netlist_path, {CELL: core_ports(point.stage)}, header_text)

    ports = cells[CELL]["ports"]
    core = nodes_of(expand(cells, CELL, core_nets(ports, intervals), "xcore"))
    wells = well_lines(point.stages, well_junctions(point.stage), set(core))
    lines = circuit(point, intervals, times, vdd, ports, wells)
    devices = deck_devices(lines, cells)
    saves = save_names(devices, intervals)
    deck = deck_text(DECK.read_text(), header_path, netlist_path, lines, saves, times.stop)
    return deck, devices, times, intervals


# figures

def switch_by_nets(device):
    """("n" or "p", branch) of a pump switch, by its gate node and pump node, else None.

    Extracted devices are renumbered, so their names say nothing.
    """
    match = re.fullmatch(r"g([np])([12])", _local(device.gate))
    if not match:
        return None
    kind, branch = match.group(1), match.group(2)
    if ("nfet" in device.model) != (kind == "n"):
        return None
    if f"x{branch}" not in (_local(device.drain), _local(device.source)):
        return None
    return kind, int(branch)


def _local(net):
    return re.split(r"[._]", net)[-1]


def pump_switches(devices):
    """One transistor for each distinct switch: fingers on the same nets drive alike."""
    found = {}
    for device in devices:
        if isinstance(device, Mos) and switch_by_nets(device):
            diffusions = tuple(sorted((device.drain, device.source)))
            found.setdefault((device.model, device.gate, diffusions, device.body), device)
    return list(found.values())


def measure(waves, devices, times, intervals, gap_spans, vdd, topology):
    """Printed figures in their units, and the figures behind the report."""
    check_end(waves, times.stop)
    parts = times.parts()
    names = [part for part, _, _ in parts]
    schedule = edges(intervals)

    forward = worst_forward(waves, junctions(devices), parts)
    thick, thin, mim = stress_pairs(devices)
    oxide = largest_across(waves, thick, parts)
    oxide_lv = largest_across(waves, thin, parts)
    across_mim = largest_across(waves, mim, parts)

    unloaded = window_figures(waves, "vout", times.load - chain.WINDOW, times.load)
    loaded_span = (times.off - chain.WINDOW, times.off)
    loaded = window_figures(waves, "vout", *loaded_span)
    reached = first_reach(waves, "vout", 0.9 * unloaded["mean"], times.enable, times.load)
    restart_least = least_over(waves, "vout", times.restart, times.stop)

    supplies = {supply: -waves.mean(f"i({supply})", *loaded_span) for supply in SUPPLIES}
    supplies["phase inputs"] = input_current(waves, *loaded_span)
    inside = [span for span in gap_spans
              if loaded_span[0] <= span[0] and span[1] <= loaded_span[1]]
    gap = gap_charge(waves, "i(vsout)", inside)

    windows = switch_windows(topology, intervals)
    drive = least_drive(waves, pump_switches(devices), windows, loaded_span, switch=switch_by_nets)
    edge_figures = {}
    for name in ("ph1", "pp1", "pn1"):
        if name in intervals:
            spans = [span for span in intervals[name]
                     if loaded_span[0] <= span[0] and span[1] <= loaded_span[1]]
            edge_figures[name] = edge_times(waves, name, spans, vdd)

    worst = {name: worst_in(forward, group) for name, group in GROUPS}
    worst["fwd_max_v"] = worst_in(forward, names)
    figures = {name: forward_figure(entry[0]) for name, entry in worst.items()}
    figures["mim_max_v"] = largest_of(across_mim, names)[0]
    figures["mim_load_v"] = largest_of(across_mim, ["load"])[0]
    figures["oxide_max_v"] = largest_of(oxide, names)[0]
    figures["oxide_lv_max_v"] = largest_of(oxide_lv, names)[0]
    figures["unloaded_v"] = unloaded["mean"]
    figures["vout_load_min_v"] = loaded["least"]
    figures["vout_load_avg_v"] = loaded["mean"]
    figures["ripple_mv"] = loaded["ripple"] * 1e3
    figures["drift_mv"] = abs(loaded["drift"]) * 1e3
    figures["t90_us"] = None if reached is None else (reached - times.enable) * 1e6
    figures["restart_least_v"] = restart_least
    figures["iin_ua"] = sum(supplies.values()) * 1e6
    figures["iin_vdd_ua"] = supplies["vdd"] * 1e6
    figures["iin_rail_ua"] = supplies["vvp"] * 1e6
    figures["iin_en_ua"] = supplies["vrun"] * 1e6
    figures["iin_phase_ua"] = supplies["phase inputs"] * 1e6
    figures["iout_ua"] = waves.mean("i(vsout)", *loaded_span) * 1e6
    gap_mean, gap_least = mean_and_least(gap)
    figures["gap_charge_vout_pc"] = gap_mean * 1e12
    figures["gap_charge_vout_least_pc"] = gap_least * 1e12
    figures["drive_p_least_v"] = drive["p"][0]
    figures["drive_n_least_v"] = drive["n"][0]
    for name, (rise, fall) in edge_figures.items():
        figures[f"edge_{name}_rise_ns"] = rise * 1e9
        figures[f"edge_{name}_fall_ns"] = fall * 1e9
    figures["sim_us"] = waves.time[-1] * 1e6

    # extracted devices are renumbered, so the report names a MIM by its plates too
    plates = {name: pair for pair, name in mim.items()}
    details = {"plates": plates, "forward": forward, "worst": worst, "schedule": schedule,
               "oxide": oxide,
               "oxide_lv": oxide_lv, "mim": across_mim, "unloaded": unloaded,
               "loaded": loaded, "supplies": supplies, "gap": gap, "drive": drive,
               "edges": edge_figures}
    return figures, details


def report(corner, netlist, times, figures, details):
    lines = [f"corner {corner}, netlist {netlist}"]
    if details["estimated"]:
        lines.append(f"estimated drain and source junctions on {details['estimated']} "
                     f"transistor lines without them, as in the chain study")
    lines += [f"well diode: {line}" for line in details["wells"]]
    events = ", ".join(f"{name} {begin * 1e6:.3f}" for name, begin, _ in times.parts())
    lines.append(f"sequence (us): {events}, stop {times.stop * 1e6:.3f}")
    for part, _, _ in times.parts():
        lines.append(f"  part {part}")
        for kind in KINDS:
            if (part, kind) in details["forward"]:
                value, node, at = details["forward"][(part, kind)]
                edge = edge_before(details["schedule"], at)
                edge = edge if edge.startswith("before") else f"after {edge}"
                lines.append(f"    forward, {kind:24s} {value:7.3f} V at {node}, "
                             f"{at * 1e6:.4f} us, {edge}")
        for label, key in (("5 V oxide", "oxide"), ("1.8 V oxide", "oxide_lv"), ("MIM", "mim")):
            value, name, at = details[key][part]
            if key == "mim":
                name = f"{name} ({' to '.join(details['plates'][name])})"
            lines.append(f"    across a {label:11s} {value:7.3f} V at {name}, {at * 1e6:.4f} us")
    for name, (value, kind, node, at, part) in details["worst"].items():
        lines.append(f"  {name}: {value:.3f} V, {kind} at {node}, {part}, {at * 1e6:.4f} us")
    for name, entry in (("unloaded", details["unloaded"]), ("loaded", details["loaded"])):
        lines.append(f"  {name}: mean {entry['mean']:.4f} V, least {entry['least']:.4f} V, "
                     f"ripple {entry['ripple'] * 1e3:.2f} mV, drift {entry['drift'] * 1e3:.2f} mV")
    supplies = ", ".join(f"{name} {value * 1e6:.2f}" for name, value in details["supplies"].items())
    lines.append(f"  input current at 20 uA (uA): {figures['iin_ua']:.2f} ({supplies})")
    gap = details["gap"]
    lines.append(f"  charge through VOUT in a gap (pC): mean {figures['gap_charge_vout_pc']:.4f}, "
                 f"least {figures['gap_charge_vout_least_pc']:.4f} over {len(gap)} gaps")
    t90 = figures["t90_us"]
    lines.append("  t90: not reached" if t90 is None else f"  t90: {t90:.3f} us")
    lines.append(f"  least VOUT in the restart: {figures['restart_least_v']:.4f} V")
    for kind, (value, name, at) in details["drive"].items():
        lines.append(f"  least {kind}-channel switch drive: {value:.3f} V at {name}, "
                     f"{at * 1e6:.4f} us")
    for name, (rise, fall) in details["edges"].items():
        lines.append(f"  {name.upper()} edges: rise {rise * 1e9:.3f} ns, fall {fall * 1e9:.3f} ns")
    lines.append(f"  ngspice: {figures['sim_us']:.3f} us in {figures['wall_s']:.1f} s")
    return "\n".join(lines) + "\n"


# run

def setting(environ, name):
    value = environ.get(name, "")
    if not value:
        raise ValueError(f"{name} is not set; signoff runs this bench")
    return value


def supply_voltage(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"SIGNOFF_VDD is {text!r}")
    return value


def run(point_path, header_netlist_path, environ, keep_waves=False):
    folder = Path(setting(environ, "SIGNOFF_DIR"))
    header = Path(setting(environ, "SIGNOFF_HEADER"))
    netlist = Path(setting(environ, "SIGNOFF_NETLIST"))
    corner = setting(environ, "SIGNOFF_CORNER")
    vdd = supply_voltage(setting(environ, "SIGNOFF_VDD"))
    for path in (header, netlist, Path(header_netlist_path)):
        if not path.is_file():
            raise FileNotFoundError(f"{path} does not exist")

    point = load_point(point_path)
    if point.header is None or point.drive is None:
        raise ValueError(f"{point_path}: the core bench needs [header] and [drive]")
    header_text = Path(header_netlist_path).read_text()
    if header_text != header_netlist(point.header):
        raise ValueError(f"{header_netlist_path} is not the header of {point_path}; "
                         f"run make netlist")
    header_copy = junction_copy(header_text)

    cells_text, estimated = estimated_junctions(netlist.read_text())
    included = folder / CELLS if estimated else netlist
    deck, devices, times, intervals = build(point, cells_text, header_copy, vdd, header,
                                            included)
    wells = [line for line in deck.splitlines() if line.startswith(("DPW", "DNW"))]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pump5v_header.spice").write_text(header_copy)
    if estimated:
        (folder / CELLS).write_text(cells_text)
    (folder / WAVES).unlink(missing_ok=True)
    start = time.monotonic()
    run_deck(folder, "core.sp", deck)
    wall = time.monotonic() - start

    waves = Waves(read_columns(folder / WAVES))
    drive = point.drive
    spans = gaps(point.stage.topology, times, drive.edge_delay, drive.nonoverlap)
    figures, details = measure(waves, devices, times, intervals, spans, vdd,
                               point.stage.topology)
    figures["wall_s"] = wall
    details["wells"] = wells
    details["estimated"] = estimated
    (folder / REPORT).write_text(report(corner, netlist, times, figures, details))
    if not keep_waves:
        (folder / WAVES).unlink()
    return figures


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description="pump5v_core bench; signoff runs it once a corner")
    parser.add_argument("--point", default=str(POINT))
    parser.add_argument("--header", default=str(HEADER), help="pump5v_header from aleps netlist")
    parser.add_argument("--keep-waves", action="store_true",
                        help=f"keep {WAVES}, about 180 MB a corner, after a run that measured")
    args = parser.parse_args(argv)

    # Every line of this command's output that reads "name = number" is a figure to signoff,
    # so errors go out as one plain line and the report only into its file.
    try:
        figures = run(args.point, args.header, os.environ if environ is None else environ,
                      args.keep_waves)
        lines = figure_lines(figures)
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as error:
        print(f"core: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
