"""Three pump stages in series from idle: start-up, steady state at 20 uA, EN off and on again."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(REPOSITORY / "src"))
from kit import ALEPS, CORNERS, corner_text, deck_text, run_deck, write_report  # noqa: E402
from measure import (CONTROL_EDGE, EPSILON, KINDS, PUMP_PHASES, SUPPLIES, Waves,  # noqa: E402
                     driver_lines, edge_before, edge_times, edges, first_reach, gap_charge,
                     gaps, input_current, input_source, junctions, largest_across, least_drive,
                     nodes_of, phase_intervals, pwl, read_columns, stress_pairs, switch_windows,
                     worst_forward)
from spice_devices import deck_devices, subckts  # noqa: E402
from stage_copy import junction_copy, stage_copy  # noqa: E402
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

LIMIT = 0.5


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


# deck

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


# figures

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
        write_report(args.out, "benches/study/chain.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
