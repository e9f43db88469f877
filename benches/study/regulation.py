"""Regulation study: the extracted pump5v_core under ideal control, from idle through every mode change."""

import argparse
import math
import subprocess
import sys
import time
from bisect import bisect_left
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPOSITORY / "src"))
import core  # noqa: E402
import measure  # noqa: E402
from kit import COMBINED, MODELS, run_deck, write_report  # noqa: E402
from spice_devices import deck_devices, expand, subckts  # noqa: E402
from stage_copy import junction_copy, with_junctions  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.layout.stage import well_junctions  # noqa: E402
from aleps.netlist import core_ports, header_netlist  # noqa: E402

DECK = HERE / "regulation.sp"
EXTRACTED = REPOSITORY / "build" / "study" / "extracted"
WAVES = "regulation.dat"

# name, process, temperature, VDD, passives, VREF
CORNERS = (
    ("tt", "tt", 27, 1.80, "nom", 1.200),
    ("ss_low_cold", "ss", -40, 1.62, "low", 1.188),
    ("ss_low_hot", "ss", 125, 1.62, "low", 1.188),
    ("ff_high_cold", "ff", -40, 1.98, "high", 1.212),
    ("ff_high_hot", "ff", 125, 1.98, "high", 1.212),
    ("fs_high_hot", "fs", 125, 1.98, "high", 1.212),
)
SCREEN = ("tt", "ss_low_cold", "fs_high_hot")

# VOUT target and the divider ratio it is read through
TARGET = 5.0
REFERENCE = 1.2

# sequence lengths (s)
START = 32e-6
LOADED = 12e-6
RELEASED = 8e-6
OVERLOAD = 5e-6
RETURNED = 10e-6
EN_OFF = 1e-6
RESTARTED = 20e-6
CLOCK_STOP = 5e-6
CLOCK_RESTARTED = 20e-6
WINDOW = 2e-6

# the transfers just after the load returns from 100 uA still carry the overload's current
OVERLOAD_TAIL = 0.25e-6

# load levels (A)
LOAD = 20e-6
OVERLOAD_CURRENT = 100e-6

# ideal control
DROPOUT = 0.15          # the rail regulator's dropout below VDD
INTEGRATOR = 2.5e5      # VP slope per volt of VOUT error, 1/s
PROPORTIONAL = 0.3      # VP per volt of VOUT error; its zero sits near the pump pole
CLOCK_LOSS = 2          # periods without CLK before the soft start is entered again
CLOCK_RECOVERY = 2      # periods of CLK before the run request returns
SHARE = 0.6e-9          # charge-sharing slot of a recycled pair
SHARE_NMOS = 4.0
SHARE_PMOS = 8.0
EDGE = 0.1e-9

# stage gain of the pump core, for the rail that follows the stage step
GAIN = 0.976

# EN low for this long opens the header; every EN low of the sequence is shorter
IDLE_DELAY = 10e-6

# band of the recovery time, a fraction of the target
BAND = 0.01

# the junction rule
LIMIT = 0.5


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")


@dataclass(frozen=True)
class Candidate:
    point: str
    netlist: str
    scheme: str = "amplitude"
    recycle: bool = False
    tank: float = 40e-12
    rail: float | None = None          # fixed VP of the skipping scheme
    overvoltage: float = 1.04          # of the target, for the amplitude loop's stop
    driver_scale: float = 1.0
    share_scale: float = 1.0
    integrator: float = INTEGRATOR
    proportional: float = PROPORTIONAL
    follow: float | None = None        # VP at most (VOUT + N follow) / (1 + N g), V a stage
    clock_fallback: bool = True
    header_hold: bool = True
    note: str = ""

    def __post_init__(self):
        if self.scheme not in ("amplitude", "skip"):
            raise ValueError(f"scheme {self.scheme!r} is not amplitude or skip")
        if (self.scheme == "skip") != (self.rail is not None):
            raise ValueError("the skipping scheme, and only it, needs a fixed rail")
        for name in ("tank", "driver_scale", "share_scale", "integrator"):
            _positive(name, getattr(self, name))
        if self.rail is not None:
            _positive("rail", self.rail)
        if self.follow is not None:
            _positive("follow", self.follow)
        if not (math.isfinite(self.proportional) and self.proportional >= 0):
            raise ValueError(f"proportional {self.proportional!r} must be finite and not negative")
        if not 1 < self.overvoltage < 5.5 / TARGET:
            raise ValueError(f"overvoltage {self.overvoltage} must lie between the target "
                             f"and 5.5 V")


POINT_40 = "specs/candidates/four_phase_40mhz.toml"
POINT_20 = "specs/candidates/four_phase_20mhz_3p6.toml"
POINT_40_3P6 = "specs/candidates/four_phase_40mhz_3p6.toml"

CANDIDATES = {
    "amplitude_40mhz_first_control": Candidate(
        POINT_40, "four_phase_40mhz", integrator=1.3e5, proportional=0.0, clock_fallback=False,
        header_hold=False, note="first control: integrator only, soft start again on CLK loss"),
    "amplitude_40mhz": Candidate(POINT_40, "four_phase_40mhz",
                                 note="baseline: amplitude loop at 40 MHz"),
    "amplitude_20mhz": Candidate(POINT_20, "four_phase_20mhz_3p6"),
    "amplitude_20mhz_recycled": Candidate(POINT_20, "four_phase_20mhz_3p6", recycle=True),
    "amplitude_20mhz_recycled_lean": Candidate(POINT_20, "four_phase_20mhz_3p6", recycle=True,
                                               driver_scale=0.7, share_scale=0.5),
    "amplitude_20mhz_recycled_tank20": Candidate(POINT_20, "four_phase_20mhz_3p6", recycle=True,
                                                 tank=20e-12),
    "amplitude_40mhz_3p6": Candidate(POINT_40_3P6, "four_phase_20mhz_3p6"),
    "skip_20mhz_recycled": Candidate(POINT_20, "four_phase_20mhz_3p6", scheme="skip", rail=1.55,
                                     recycle=True),
    "skip_20mhz_recycled_1v45": Candidate(POINT_20, "four_phase_20mhz_3p6", scheme="skip",
                                          rail=1.45, recycle=True),
    "skip_20mhz_recycled_1v45_follow": Candidate(POINT_20, "four_phase_20mhz_3p6",
                                                 scheme="skip", rail=1.45, recycle=True,
                                                 follow=0.3),
    "skip_20mhz_recycled_1v45_follow_0v25": Candidate(
        POINT_20, "four_phase_20mhz_3p6", scheme="skip", rail=1.45, recycle=True, follow=0.25),
}


# sequence

@dataclass(frozen=True)
class Timing:
    half: float
    enable: float
    load: float
    release: float
    overload: float
    returned: float
    off: float
    on: float
    clock_stop: float
    clock_run: float
    stop: float

    @property
    def period(self):
        return 2 * self.half

    def parts(self):
        tail = math.ceil(OVERLOAD_TAIL / self.half - 1e-9) * self.half
        events = [("idle", 0.0), ("start-up", self.enable), ("20 uA", self.load),
                  ("release", self.release), ("100 uA", self.overload),
                  ("leaving 100 uA", self.returned),
                  ("back to 20 uA", self.returned + tail), ("EN off", self.off),
                  ("EN restart", self.on), ("CLK stopped", self.clock_stop),
                  ("CLK restart", self.clock_run)]
        ends = [begin for _, begin in events[1:]] + [self.stop]
        return [(name, begin, end) for (name, begin), end in zip(events, ends)]


def timing(frequency):
    half = 0.5 / frequency

    def slots(length):
        return math.ceil(length / half - 1e-9) * half

    enable = 12 * half
    load = enable + slots(START)
    release = load + slots(LOADED)
    overload = release + slots(RELEASED)
    returned = overload + slots(OVERLOAD)
    off = returned + slots(RETURNED)
    on = off + slots(EN_OFF)
    clock_stop = on + slots(RESTARTED)
    clock_run = clock_stop + slots(CLOCK_STOP)
    stop = clock_run + slots(CLOCK_RESTARTED)
    return Timing(half, enable, load, release, overload, returned, off, on, clock_stop,
                  clock_run, stop)


def steps(levels, edge=EDGE):
    """A pwl() of a level that steps at the given times: [(time, level), ...] from t = 0."""
    if not levels or levels[0][0] != 0.0:
        raise ValueError("a stepped level starts at t = 0")
    if not all(math.isfinite(at) and math.isfinite(level) for at, level in levels):
        raise ValueError(f"a stepped level holds a number that is not finite: {levels!r}")
    points = []
    previous = None
    for at, level in levels:
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            # the first step also keeps one edge clear of t = 0
            if at < points[-1][0] + (edge if len(points) == 1 else 0.0):
                raise ValueError(f"a step at {at:.6e} s starts before the last edge ends")
            points += [(at, previous), (at + edge, level)]
        previous = level
    return measure.pwl(points)


def pulse(half, begin, width, offset=0.0):
    """A 0 to 1 pulse train of one slot period, high from begin to begin + width in each slot."""
    if not all(math.isfinite(value) for value in (half, begin, width, offset)) \
            or not EDGE < width or begin < 0 or begin + width + EDGE > half:
        raise ValueError(f"a pulse from {begin:.3e} s for {width:.3e} s does not fit a "
                         f"{half:.3e} s slot")
    return (f"pulse(0 1 {offset + begin:.6e} {EDGE:.3e} {EDGE:.3e} {width - EDGE:.6e} "
            f"{half:.6e})")


# deck

def corner_lines(corner):
    name, process, temperature, vdd, passives, vref = corner
    lines = [f".lib {COMBINED}/sky130.lib.spice {process}"]
    if passives != "nom":
        lines.append(f".include {MODELS}/parameters_cap_{passives}.spice")
    lines.append(f".temp {temperature}")
    return lines


def thresholds(candidate, vref):
    _positive("VREF", vref)
    target = TARGET * vref / REFERENCE
    if candidate.scheme == "skip":
        return target, target
    return target, target * candidate.overvoltage


def control_lines(candidate, point, times, vdd, vref):
    """Clock grid, run request, soft start, rail, comparator and the slot registers."""
    half = times.half
    edge_delay = point.drive.edge_delay
    stages = point.stages
    target, fire_below = thresholds(candidate, vref)
    ceiling = vdd - DROPOUT
    slope = vdd / point.drive.soft_start

    # The clock stops between a window's end and the pump edge it would have led to, and the
    # window stays as it was while the clock is away. Each gate moves where its own pulses are
    # steady, so no edge is cut short and no register sees a false clock.
    stop_at = times.clock_stop + half - edge_delay / 2
    run_at = times.clock_run - edge_delay / 2
    lost_at = stop_at + CLOCK_LOSS * times.period
    found_at = times.clock_run + CLOCK_RECOVERY * times.period + half / 2
    held_at = times.clock_stop + 0.75 * half
    if candidate.clock_fallback:
        # an internal oscillator on the same grid takes over once the loss is seen
        resume = lost_at + edge_delay / 2
        clock = steps([(0.0, 1), (stop_at, 0), (lost_at, 1)])
        hold = steps([(0.0, 1), (held_at, 0), (resume - 0.25 * half, 1)])
    else:
        clock = steps([(0.0, 1), (stop_at, 0), (run_at, 1)])
        hold = steps([(0.0, 1), (held_at, 0), (times.clock_run - 0.25 * half, 1)])
    if candidate.clock_fallback:
        lost = lost_late = steps([(0.0, 0)])
    else:
        lost = steps([(0.0, 0), (lost_at, 1), (found_at, 0)])
        lost_late = steps([(0.0, 0), (lost_at + edge_delay, 1), (found_at + edge_delay, 0)])
    # EN moves half a slot away from a pump edge, so the registers never sample it mid-edge
    shift = half / 2
    request = steps([(0.0, 0), (times.enable + shift, 1), (times.off + shift, 0),
                     (times.on + shift, 1)])
    load = [(0.0, 0), (times.load, LOAD), (times.release, 0), (times.overload, OVERLOAD_CURRENT),
            (times.returned, LOAD)]

    lines = ["* supply, load and the ideal clock grid",
             f"VDD vdd 0 {vdd:g}",
             f"VLOAD iload 0 {steps([(at, level * 1e6) for at, level in load], 1e-9)}",
             f"VCLOCK clock 0 {clock}",
             f"VHOLD hold 0 {hold}",
             f"VLOST lost 0 {lost}",
             f"VLOSTD lostd 0 {lost_late}",
             f"VEN en 0 {request}",
             "BREQ rq 0 V = v(en) * (1 - v(lost))",
             f"VSLOTRAW slotraw 0 {pulse(half, 0.0, half - edge_delay)}",
             "BSLOT slot 0 V = v(slotraw) * v(clock)",
             f"VWINRAW winraw 0 {pulse(half, edge_delay, half - 2 * edge_delay)}",
             "BWIN win 0 V = v(hold) * v(winraw) + 1 - v(hold)"]
    if candidate.recycle:
        lines += [f"VSPRAW spraw 0 {pulse(half, 0.0, SHARE)}",
                  "BSP sp 0 V = v(spraw) * v(clock)",
                  f"VSGRAW1 sgraw1 0 {pulse(half, edge_delay, SHARE)}",
                  f"VSGRAW2 sgraw2 0 {pulse(half, half - edge_delay, SHARE)}",
                  "BSG sg 0 V = (v(sgraw1) + v(sgraw2)) * v(hold)"]

    lines.append("* soft start: tracks VOUT / (N + 1) while the run request is low")
    lines += ["Cvc vc 0 1n",
              f"Bvc 0 vc I = v(rq) > 0.5 ? 1n * {slope:.6g} - 0.1 * max(v(vc) - {ceiling:.6g}, 0)"
              f" : 1e-2 * (max(v(vload), 0) / {stages + 1} - v(vc))"]
    if candidate.scheme == "amplitude":
        error = f"({target:.6g} - v(vload))"
        rail = "v(vi)"
        if candidate.proportional:
            rail = f"v(vi) + {candidate.proportional:.6g} * {error}"
        lines.append("* amplitude loop: an integrator on the error, clamped under the soft start")
        lines += ["Cvi vi 0 1n",
                  f"Bvi 0 vi I = v(rq) > 0.5 ? 1n * {candidate.integrator:.6g} * {error}"
                  f" - 0.1 * max(v(vi) - v(vc), 0) + 0.1 * max(-v(vi), 0) : 1e-2 * (v(vc) - v(vi))",
                  f"BVP vpset 0 V = max(min({rail}, v(vc)), 0)"]
    elif candidate.follow is None:
        lines.append("* fixed rail under the soft start")
        lines.append(f"BVP vpset 0 V = max(min({candidate.rail:.6g}, v(vc)), 0)")
    else:
        # Each packet overshoots its stage output by at most follow, at any load: the rail
        # stays under the amplitude that matches the stage step plus follow.
        limit = (f"(max(v(vload), 0) + {stages * candidate.follow:.6g})"
                 f" / {1 + stages * GAIN:.6g}")
        lines.append("* fixed rail under the soft start and under the stage step")
        lines.append(f"BVP vpset 0 V = max(min(min({candidate.rail:.6g}, v(vc)), {limit}), 0)")
    lines.append("VVP vp vpset 0")

    lines.append("* comparator, sampled at each pump edge")
    lines += [f"BCMP cmp 0 V = 0.5 * (1 + tanh(({fire_below:.6g} - v(vload)) / 1m))",
              "ABRIDGE [rq cmp slot] [rq_d cmp_d slot_d] adc_slot",
              "AFIRE [rq_d cmp_d] fire_d and_slot",
              "ATOGGLE [q_d fire_d] next_d xor_slot",
              "AF fire_d slot_d NULL NULL f_d NULL dff_slot",
              "AQ next_d slot_d NULL NULL q_d NULL dff_slot",
              "AR rq_d slot_d NULL NULL r_d NULL dff_slot",
              "AOUT [f_d q_d r_d] [f q r] dac_slot"]
    if candidate.header_hold:
        # The header lets VIN go only IDLE_DELAY after EN falls, so a short EN low leaves the
        # chain charged; pulling VIN to VSS under a charged chain forward-biases stage 1.
        levels = [(0.0, 0), (times.enable + 1.5 * half, 1)]
        if times.on - times.off > IDLE_DELAY:
            levels.append((times.off + shift + IDLE_DELAY, 0))
        keep = steps(levels)
        lines += [f"VKEEP keep 0 {keep}",
                  f"BRUN nrun 0 V = {vdd:g} * max(v(r) * (1 - v(lostd)), v(keep))"]
    else:
        lines.append(f"BRUN nrun 0 V = {vdd:g} * v(r) * (1 - v(lostd))")
    lines.append("VRUN run nrun 0")
    return lines


def phase_targets(recycle):
    """Output level (0 to 1) and sharing flag of each driver, as expressions of the slot logic."""
    active = {1: "v(f) * v(q) * v(win) * (1 - v(lost))",
              2: "v(f) * (1 - v(q)) * v(win) * (1 - v(lost))"}
    pump = {1: "v(r) * v(q) * (1 - v(lostd))", 2: "v(r) * (1 - v(q)) * (1 - v(lostd))"}
    share_pump = "v(f) * v(sp)" if recycle else "0"
    share = {branch: (f"v(f) * {'v(q)' if branch == 1 else '(1 - v(q))'} * v(sg) * (1 - v(lost))"
                      if recycle else "0") for branch in (1, 2)}
    return {"ph1": (pump[1], share_pump), "ph2": (pump[2], share_pump),
            "pp1": (f"(1 - {active[1]})", share[1]), "pn2": (active[1], share[1]),
            "pp2": (f"(1 - {active[2]})", share[2]), "pn1": (active[2], share[2])}


def driver_lines(name, level, share, vdd, point, scale):
    """Inverting driver with its gates apart, so a shared slot can leave both off."""
    drive = point.drive
    lines = [f"BA_{name}_n na_{name}_n 0 V = {vdd:g} * (1 - {level}) * (1 - {share})",
             f"VA_{name}_n an_{name} na_{name}_n 0",
             f"BA_{name}_p na_{name}_p 0 V = {vdd:g} * (1 - {level} * (1 - {share}))",
             f"VA_{name}_p ap_{name} na_{name}_p 0"]
    gates = (f"an_{name}", f"ap_{name}")
    if name.startswith("ph"):
        lines += [f"BB_{name} nb_{name} 0 V = {vdd:g} * {level} * (1 - {share})",
                  f"VB_{name} b_{name} nb_{name} 0"]
        return lines + measure.driver_lines(name, "vp", drive.pump_driver_nmos * scale,
                                            drive.pump_driver_pmos * scale, True, gates)
    return lines + measure.driver_lines(name, "vdd", drive.gate_driver_nmos * scale,
                                        drive.gate_driver_pmos * scale, False, gates)


def share_lines(name, first, second, flag, vdd, scale=1.0):
    """Transmission gate that shorts two phase nets while flag is high."""
    return [f"BA_{name}_gn na_{name}_gn 0 V = {vdd:g} * {flag}",
            f"VA_{name}_gn gn_{name} na_{name}_gn 0",
            f"BA_{name}_gp na_{name}_gp 0 V = {vdd:g} * (1 - {flag})",
            f"VA_{name}_gp gp_{name} na_{name}_gp 0",
            with_junctions(f"XSN_{name} {first} gn_{name} {second} 0 sky130_fd_pr__nfet_01v8 "
                           f"w={SHARE_NMOS * scale:g} l=0.15"),
            with_junctions(f"XSP_{name} {first} gp_{name} {second} vdd sky130_fd_pr__pfet_01v8 "
                           f"w={SHARE_PMOS * scale:g} l=0.15")]


def circuit(candidate, point, times, corner, ports, wells):
    vdd, vref = corner[3], corner[5]
    lines = control_lines(candidate, point, times, vdd, vref)
    lines.append("* phase drivers, fed by the slot logic")
    targets = phase_targets(candidate.recycle)
    for name, (level, share) in targets.items():
        lines += driver_lines(name, level, share, vdd, point, candidate.driver_scale)
    if candidate.recycle:
        lines.append("* charge recycling: the pump pair at the pump edge, each gate pair at its "
                     "window's edges")
        scale = candidate.share_scale
        lines += share_lines("shp", "ph1", "ph2", targets["ph1"][1], vdd, scale)
        lines += share_lines("shg1", "pp1", "pn2", targets["pp1"][1], vdd, scale)
        lines += share_lines("shg2", "pp2", "pn1", targets["pp2"][1], vdd, scale)

    lines.append("* header and core, with a current sense at the core's input and output")
    lines.append(f"XH vp vhead run vdd 0 {core.HEADER_CELL}")
    lines.append("VSIN vhead vin 0")
    lines.append(f"XCORE {' '.join(core.core_nets(ports, targets))} {core.CELL}")
    lines.append("VSOUT vout vload 0")

    lines.append("* block load: 20 pF, the tank to VDD, the divider and the sink")
    lines += ["CLOAD vload 0 20p", f"CTANK vload vdd {candidate.tank:.4g}", "RDIV vload 0 5meg",
              "BSINK vload 0 I = v(iload) * 1e-6 * min(1, max(v(vload), 0) / 0.2)"]
    lines.append("* well diodes of the stages")
    return lines + wells


def device_lines(lines):
    """The lines that hold kit devices, cells and diodes; sources and logic are left out."""
    return [line for line in lines if line[:1].upper() in "XD"]


SUPPLIES = ("vdd", "vvp", "vrun")


def save_names(devices, amplitude):
    nodes = set(measure.nodes_of(devices)) | {"vin", "vout", "vload", "vp", "vhead", "vc",
                                              "f", "q", "r"}
    if amplitude:
        nodes.add("vi")
    names = [f"v({node})" for node in sorted(nodes)]
    names += [f"i({source})" for source in SUPPLIES + core.SENSES]
    return names


def input_names(lines):
    return [column for column, _ in input_sources(lines)]


def build(candidate, point, corner, netlist_text, netlist_path):
    times = timing(point.frequency)
    cells = subckts(netlist_text)
    if core.CELL not in cells:
        raise ValueError(f"{netlist_path}: no .subckt {core.CELL}")
    expected = [port.lower() for port in core_ports(point.stage)]
    if cells[core.CELL]["ports"] != expected:
        raise ValueError(f"{netlist_path}: {core.CELL} has ports "
                         f"{' '.join(cells[core.CELL]['ports'])}, not {' '.join(expected)}")
    header_text = junction_copy(header_netlist(point.header))
    header_cells = subckts(header_text)
    if set(header_cells) & set(cells):
        raise ValueError(f"{netlist_path}: holds {core.HEADER_CELL}, which the study adds itself")
    cells.update(header_cells)

    ports = cells[core.CELL]["ports"]
    phases = phase_targets(False)
    nodes = measure.nodes_of(expand(cells, core.CELL, core.core_nets(ports, phases), "xcore"))
    wells = core.well_lines(point.stages, well_junctions(point.stage), set(nodes))
    lines = circuit(candidate, point, times, corner, ports, wells)
    devices = deck_devices(device_lines(lines), cells)
    saves = save_names(devices, candidate.scheme == "amplitude") + input_names(lines)
    text = DECK.read_text().replace("* @corner", "\n".join(corner_lines(corner)))
    text = text.replace("@netlist", str(netlist_path))
    text = text.replace("* @circuit", "\n".join(lines))
    text = text.replace("@stop", f"{times.stop:.6e}")
    text = text.replace("* @save", "save " + " ".join(saves))
    text = text.replace("* @wrdata", f"wrdata {WAVES} " + " ".join(saves))
    return text, header_text, devices, input_sources(lines), times


# figures

def extremes(waves, node, begin, end):
    column = waves.v(node)
    values = [column[index] for index in waves.span(begin, end)]
    if not values:
        raise ValueError(f"no samples of {node} from {begin * 1e6:.3f} us to {end * 1e6:.3f} us")
    return min(values), max(values), waves.mean(f"v({node})", begin, end)


def recovery(waves, node, begin, end, band):
    """Time from begin after which a node stays within band of its mean over the last window.

    None when it is still outside the band in that window.
    """
    indices = waves.span(begin, end)
    if not indices or end - begin < WINDOW:
        raise ValueError(f"no recovery of {node} to measure from {begin * 1e6:.3f} us "
                         f"to {end * 1e6:.3f} us")
    final = waves.mean(f"v({node})", end - WINDOW, end)
    column = waves.v(node)
    last = None
    for index in indices:
        if abs(column[index] - final) > band:
            last = waves.time[index]
    if last is None:
        return 0.0
    if last >= end - WINDOW:
        return None
    return last - begin


def least_delivered(waves, column, begin, end, step):
    """Least mean current a source delivers over consecutive steps in [begin, end).

    A part shorter than one step is taken whole.
    """
    if end <= begin or not step > 0:
        raise ValueError(f"no steps of {step!r} s from {begin * 1e6:.3f} us to {end * 1e6:.3f} us")
    count = max(1, int((end - begin) / step + 1e-9))
    step = (end - begin) / count
    return min(-waves.mean(column, begin + index * step, begin + (index + 1) * step)
               for index in range(count))


def input_sources(lines):
    """(current column, driven node) of each ideal driver input source of the deck."""
    found = []
    for line in lines:
        if line.upper().startswith(("VA_", "VB_")):
            words = line.split()
            found.append((f"i({words[0].lower()})", words[1].lower()))
    return found


def supply_currents(waves, sources, begin, end):
    """Mean current from each supply over a window: rail, VDD, EN and the driver inputs."""
    if not sources:
        raise ValueError("no driver input to count")
    found = {supply: -waves.mean(f"i({supply})", begin, end) for supply in SUPPLIES}
    found["driver inputs"] = measure.input_current(waves, begin, end, dict(sources))
    return found


def slot_label(waves, times, edge_delay, at):
    """Where in the slot schedule a time falls: the slot, its pump phase, and the last edge."""
    slot = math.floor(at / times.half + 1e-9)
    into = at - slot * times.half
    index = min(max(bisect_left(waves.time, at), 0), len(waves.time) - 1)
    if waves.v("r")[index] < 0.5:
        state = "phases idle"
    else:
        phase = "PH1" if waves.v("q")[index] > 0.5 else "PH2"
        state = f"{phase} high, {'fired' if waves.v('f')[index] > 0.5 else 'skipped'}"
    if into < edge_delay:
        edge = f"{into * 1e9:.2f} ns after the pump edge"
    elif into < times.half - edge_delay:
        edge = f"{(into - edge_delay) * 1e9:.2f} ns after its window opened"
    else:
        edge = f"{(into - times.half + edge_delay) * 1e9:.2f} ns after its window closed"
    return f"slot {slot} ({state}), {edge}"


def measure_run(waves, devices, sources, times, target, edge_delay=None):
    measure.check_end(waves, times.stop)
    parts = times.parts()
    names = [name for name, _, _ in parts]

    terms = measure.junctions(devices)
    forward = measure.worst_forward(waves, terms, parts)
    loaded_span = (times.release - WINDOW, times.release)
    steady = measure.worst_forward(waves, terms, [("steady", *loaded_span)])
    thick, thin, mim = measure.stress_pairs(devices)
    mim[("vload", "vdd")] = "tank"
    oxide = measure.largest_across(waves, thick, parts)
    oxide_lv = measure.largest_across(waves, thin, parts)
    across_mim = measure.largest_across(waves, mim, parts)

    per_part = {}
    for name, begin, end in parts:
        vout = extremes(waves, "vload", begin, end)
        vp = extremes(waves, "vp", begin, end)
        per_part[name] = {"vout": vout, "vp": vp,
                          "rail_least": least_delivered(waves, "i(vvp)", begin, end,
                                                        0.25e-6)}

    unloaded = measure.window_figures(waves, "vload", times.load - WINDOW, times.load)
    loaded = measure.window_figures(waves, "vload", *loaded_span)
    supplies = supply_currents(waves, sources, *loaded_span)
    unloaded_supplies = supply_currents(waves, sources, times.load - WINDOW, times.load)
    reached = measure.first_reach(waves, "vload", 0.9 * unloaded["mean"], times.enable,
                                  times.load)
    band = BAND * target
    spans = {"release": (times.release, times.overload),
             "100 uA": (times.returned, times.off),
             "EN off": (times.on, times.clock_stop),
             "CLK loss": (times.clock_stop, times.stop)}
    recoveries = {name: recovery(waves, "vload", begin, end, band)
                  for name, (begin, end) in spans.items()}

    # The overload lasts until VOUT is back within the band; what follows counts as 20 uA.
    overload = ("100 uA", "leaving 100 uA", "back to 20 uA")
    outside = [name for name in names if name not in overload]
    recovered = recoveries["100 uA"]
    if recovered is not None:
        after = max(times.returned + recovered, dict((name, begin) for name, begin, _
                                                     in parts)["back to 20 uA"])
        forward.update(measure.worst_forward(waves, terms,
                                             [("recovered at 20 uA", after, times.off)]))
        outside.append("recovered at 20 uA")

    worst = measure.worst_in(forward, names)
    figures = {
        "fwd_max_v": measure.forward_figure(worst[0]),
        "fwd_outside_overload_v": measure.forward_figure(measure.worst_in(forward, outside)[0]),
        "fwd_overload_v": measure.forward_figure(measure.worst_in(forward, overload)[0]),
        "fwd_load_v": measure.forward_figure(measure.worst_in(forward, ["20 uA"])[0]),
        "fwd_steady_v": measure.forward_figure(measure.worst_in(steady, ["steady"])[0]),
        "mim_max_v": measure.largest_of(across_mim, names)[0],
        "oxide_max_v": measure.largest_of(oxide, names)[0],
        "oxide_lv_max_v": measure.largest_of(oxide_lv, names)[0],
        "unloaded_v": unloaded["mean"],
        "unloaded_max_v": unloaded["least"] + unloaded["ripple"],
        "unloaded_drift_mv": abs(unloaded["drift"]) * 1e3,
        "vout_load_min_v": loaded["least"],
        "vout_load_avg_v": loaded["mean"],
        "ripple_mv": loaded["ripple"] * 1e3,
        "drift_mv": abs(loaded["drift"]) * 1e3,
        "vp_load_v": waves.mean("v(vp)", *loaded_span),
        "vp_unloaded_v": waves.mean("v(vp)", times.load - WINDOW, times.load),
        "fired_fraction": waves.mean("v(f)", *loaded_span),
        "t90_us": None if reached is None else (reached - times.enable) * 1e6,
        "startup_peak_v": per_part["start-up"]["vout"][1],
        "release_peak_v": per_part["release"]["vout"][1],
        "peak_v": max(entry["vout"][1] for name, entry in per_part.items() if name != "idle"),
        "overload_min_v": per_part["100 uA"]["vout"][0],
        "iin_ua": sum(supplies.values()) * 1e6,
        "iin_rail_ua": supplies["vvp"] * 1e6,
        "iin_vdd_ua": supplies["vdd"] * 1e6,
        "iin_en_ua": supplies["vrun"] * 1e6,
        "iin_inputs_ua": supplies["driver inputs"] * 1e6,
        "iin_unloaded_ua": sum(unloaded_supplies.values()) * 1e6,
        "iout_ua": waves.mean("i(vsout)", *loaded_span) * 1e6,
        "sim_us": waves.time[-1] * 1e6,
    }
    for name, value in recoveries.items():
        key = "recovery_" + name.replace(" ", "_").replace("_uA", "ua").lower() + "_us"
        figures[key] = None if value is None else value * 1e6
    edges = {}
    if edge_delay is not None:
        edges = {key: slot_label(waves, times, edge_delay, at)
                 for key, (_, _, at) in forward.items()}
    details = {"forward": forward, "worst": worst, "edges": edges, "oxide": oxide,
               "oxide_lv": oxide_lv,
               "mim": across_mim, "plates": {name: pair for pair, name in mim.items()},
               "parts": per_part, "unloaded": unloaded, "loaded": loaded,
               "supplies": supplies, "recoveries": recoveries}
    return figures, details


def report(corner, times, figures, details):
    lines = [f"corner = {corner[0]}"]
    for part, begin, end in times.parts():
        entry = details["parts"][part]
        low, high, mean = entry["vout"]
        vp_low, vp_high, vp_mean = entry["vp"]
        lines.append(f"  part = {part} ({begin * 1e6:.3f} to {end * 1e6:.3f} us)")
        lines.append(f"    VOUT least {low:.4f}, greatest {high:.4f}, mean {mean:.4f} V; "
                     f"VP least {vp_low:.4f}, greatest {vp_high:.4f}, mean {vp_mean:.4f} V; "
                     f"least rail current over 0.25 us {entry['rail_least'] * 1e6:.2f} uA")
        for kind in measure.KINDS:
            if (part, kind) in details["forward"]:
                value, node, at = details["forward"][(part, kind)]
                flag = "  OVER" if value > LIMIT else ""
                edge = details.get("edges", {}).get((part, kind))
                where = f", {edge}" if edge else ""
                lines.append(f"    fwd {kind:24s} = {value:7.3f} V at {node}, "
                             f"{at * 1e6:.4f} us{where}{flag}")
        for label, key in (("5 V oxide", "oxide"), ("1.8 V oxide", "oxide_lv"), ("MIM", "mim")):
            value, device, at = details[key][part]
            if key == "mim":
                device = f"{device} ({' to '.join(details['plates'][device])})"
            lines.append(f"    across a {label:11s} {value:7.3f} V at {device}, {at * 1e6:.4f} us")
    for label, key in (("unloaded", "unloaded"), ("20 uA", "loaded")):
        entry = details[key]
        lines.append(f"  {label}: mean {entry['mean']:.4f} V, least {entry['least']:.4f} V, "
                     f"ripple {entry['ripple'] * 1e3:.2f} mV, drift {entry['drift'] * 1e3:.2f} mV")
    supplies = ", ".join(f"{supply} {value * 1e6:.2f}"
                         for supply, value in details["supplies"].items())
    lines.append(f"  input current at 20 uA (uA): {figures['iin_ua']:.2f} ({supplies})")
    for part, value in details["recoveries"].items():
        shown = "not within the band" if value is None else f"{value * 1e6:.3f} us"
        lines.append(f"  recovery after {part}: {shown}")
    for key, value in figures.items():
        lines.append(f"  {key} = {'not reached' if value is None else f'{value:.4f}'}")
    return "\n".join(lines)


# runs

def corner_by_name(name):
    for corner in CORNERS:
        if corner[0] == name:
            return corner
    raise ValueError(f"no corner {name!r}; known: {', '.join(corner[0] for corner in CORNERS)}")


def candidate_point(candidate):
    point = load_point(REPOSITORY / candidate.point)
    if point.header is None or point.drive is None:
        raise ValueError(f"{candidate.point}: the regulation study needs [header] and [drive]")
    return point


def without_klu(text):
    if "\n.option klu\n" not in text:
        raise ValueError("the deck has no .option klu line")
    return text.replace("\n.option klu\n", "\n", 1)


def run_corner(name, candidate, corner, folder, reuse=False):
    point = candidate_point(candidate)
    netlist = EXTRACTED / candidate.netlist / "pump5v_core.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist}: extract the candidate's core first")
    text, header_text, devices, sources, times = build(candidate, point, corner,
                                                       netlist.read_text(),
                                              netlist)
    folder.mkdir(parents=True, exist_ok=True)
    if reuse:
        if (folder / "regulation.sp").read_text() not in (text, without_klu(text)):
            raise ValueError(f"{folder}: the deck there is not this candidate's")
        wall = float((folder / "wall_s").read_text())
    else:
        (folder / "pump5v_header.spice").write_text(header_text)
        start = time.monotonic()
        try:
            run_deck(folder, "regulation.sp", text)
        except subprocess.CalledProcessError:
            # KLU stopped the chosen scheme at tt with a time step too small at 63.95 us, where
            # the default solver runs through, so such a run is made again without KLU
            if "Timestep too small" not in (folder / "ngspice.log").read_text():
                raise
            run_deck(folder, "regulation.sp", without_klu(text))
        wall = time.monotonic() - start
        (folder / "wall_s").write_text(f"{wall:.1f}\n")
    waves = measure.Waves(measure.read_columns(folder / WAVES))
    target, _ = thresholds(candidate, corner[5])
    figures, details = measure_run(waves, devices, sources, times, target,
                                   point.drive.edge_delay)
    figures["wall_s"] = wall
    return report(corner, times, figures, details), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracted pump5v_core under ideal control")
    parser.add_argument("candidate", choices=sorted(CANDIDATES))
    parser.add_argument("--corners", default=",".join(SCREEN))
    parser.add_argument("--build", default=str(REPOSITORY / "build" / "study" / "regulation"))
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveforms an earlier run of the same decks left")
    parser.add_argument("--out", help="also write the report to this file")
    args = parser.parse_args(argv)

    candidate = CANDIDATES[args.candidate]
    corners = [corner_by_name(name) for name in args.corners.split(",")]
    folder = Path(args.build) / args.candidate
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        jobs = [pool.submit(run_corner, args.candidate, candidate, corner,
                            folder / corner[0], args.reuse) for corner in corners]
        results = [job.result() for job in jobs]

    point = candidate_point(candidate)
    times = timing(point.frequency)
    events = ", ".join(f"{name} {begin * 1e6:.3f}" for name, begin, _ in times.parts())
    lines = [f"candidate = {args.candidate}: {candidate}",
             f"frequency_hz = {point.frequency:g}",
             f"sequence_us = {events}, stop {times.stop * 1e6:.3f}"]
    lines += [text for text, _ in results]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/study/regulation.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
