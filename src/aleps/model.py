"""First-order model of pump5v_core at a corner: levels, output resistance, rail and input current."""

import math
import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

from aleps.parasitics import (GATE_PHASES, GATE_NODE, OPPOSED_GATE_PHASES, PHASE_TO_FIXED,
                              PHASE_TO_OTHER_BRANCH, PHASE_TO_PHASE, NODE_WIRING, PUMP_PHASES,
                              SWITCH_JUNCTIONS, TABLE_KEYS, rail_terms, stage_sizes)

# load and target of the specification: the 20 uA sink, the 5 MOhm divider, 5.0 V at VREF 1.2 V
LOAD = 20e-6
DIVIDER = 5e6
TARGET = 5.0
REFERENCE = 1.2

# hand constants

# MIM area capacitance (F/um2) and side growth (um) of cap_mim_m3_1: sw_cap_mim_ca and
# sw_cap_mim_dw of the kit's parameters_cap_{nom,low,high}.spice at corner_factor 1
MIM_CORNERS = {"nom": (2.0e-15, 0.15), "low": (1.78e-15, 0.055), "high": (2.23e-15, 0.245)}

# 5 V gate oxide (F/um2): epsrox 3.9 over toxe 11.6 to 11.75 nm of the g5v0d10v5 models
THICK_OXIDE = 2.96e-15

# Input of a phase driver per um of gate width: thin oxide of 8.3 fF/um2 (toxe 4.15 nm) over
# L = 0.15 um, with 0.25 fF/um of overlap at each side (cgso, cgdo of nfet_01v8).
DRIVER_GATE = 1.7e-15

# Drain junctions of one gate phase driver (3 um NMOS, 6 um PMOS) at the figures of the pump
# drivers' 15 fF for 24 um.
GATE_DRIVER_JUNCTIONS = 6e-15

DATA_FILES = ("pump5v_core_20mhz.toml", "pump5v_core_40mhz.toml")
PASSIVES = ("low", "high")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None
    vref: float | None = None

    @property
    def passives(self):
        return self.cap or "nom"

    def describe(self):
        passives = ("res and cap nominal" if self.cap is None
                    else f"res {self.res}, cap {self.cap}")
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, {passives}"


def _is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def corner_of(table, where):
    """A Corner from one [[corner]] table; VREF may be left out."""
    if not isinstance(table, dict):
        raise ModelError(f"{where}: a corner must be a table")
    name = table.get("name")
    if not isinstance(name, str) or not name:
        raise ModelError(f"{where}: a corner without a name")
    for key in ("process", "vdd", "temp"):
        if key not in table:
            raise ModelError(f"{where}: corner {name} has no {key}")
    if not isinstance(table["process"], str):
        raise ModelError(f"{where}: corner {name} has an unreadable process")
    if not (_is_number(table["vdd"]) and table["vdd"] > 0) or not _is_number(table["temp"]):
        raise ModelError(f"{where}: corner {name} needs a positive vdd and a temp")
    res, cap = table.get("res"), table.get("cap")
    if (res is None) != (cap is None) or (cap is not None and
                                         (res not in PASSIVES or cap not in PASSIVES)):
        raise ModelError(f"{where}: corner {name} has passives res={res!r} cap={cap!r}")
    params = table.get("params", {})
    vref = params.get("vref") if isinstance(params, dict) else None
    if vref is not None and not (_is_number(vref) and vref > 0):
        raise ModelError(f"{where}: corner {name} has vref {vref!r}")
    return Corner(name, table["process"], float(table["vdd"]), float(table["temp"]), res, cap,
                  None if vref is None else float(vref))


def _read_toml(path, what):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such {what}") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not readable as TOML ({error})") from None


def load_corners(path):
    """The [[corner]] tables of a limits file, each with its VREF."""
    path = Path(path)
    data = _read_toml(path, "corner file")
    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise ModelError(f"{path}: no [[corner]] tables")
    corners = [corner_of(table, path) for table in tables]
    for corner in corners:
        if corner.vref is None:
            raise ModelError(f"{path}: corner {corner.name} gives no vref")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise ModelError(f"{path}: two corners of one name")
    return corners


# data file

@dataclass(frozen=True)
class Wiring:
    path: str
    stages: int
    stage: dict
    pump_phase: dict
    pump_node: dict
    gate_phase: dict
    gate_node: dict
    netlist: str | None = None


def _nets(stages):
    nodes = [f"xs{index}_x{side}" for index in range(1, stages + 1) for side in (1, 2)]
    gates = [f"xs{index}_g{kind}{side}" for index in range(1, stages + 1)
             for kind in "np" for side in (1, 2)]
    return {"pump_phase": PUMP_PHASES, "pump_node": nodes, "gate_phase": GATE_PHASES,
            "gate_node": gates}


def load_wiring(path):
    """A data file written by python -m aleps.parasitics, checked for every net and kind."""
    path = Path(path)
    data = _read_toml(path, "data file")
    stages = data.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise ModelError(f"{path}: stages must be a whole number of at least 1")
    stage = data.get("stage")
    if not isinstance(stage, dict) or not stage:
        raise ModelError(f"{path}: missing [stage]")
    groups = {}
    for group, nets in _nets(stages).items():
        tables = data.get(group)
        if not isinstance(tables, dict):
            raise ModelError(f"{path}: missing [{group}.*]")
        groups[group] = {}
        for net in nets:
            table = tables.get(net)
            if not isinstance(table, dict):
                raise ModelError(f"{path}: missing [{group}.{net}]")
            values = {}
            for kind in TABLE_KEYS[group]:
                if kind == net:
                    continue
                if kind not in table:
                    raise ModelError(f"{path}: [{group}.{net}] has no {kind}")
                value = table[kind]
                if not _is_number(value) or value < 0:
                    raise ModelError(f"{path}: [{group}.{net}] {kind} = {value!r} is not a "
                                     f"capacitance")
                values[kind] = float(value)
            groups[group][net] = values
    netlist = data.get("netlist")
    return Wiring(str(path), stages, stage, **groups,
                  netlist=netlist if isinstance(netlist, str) else None)


def _same(first, second):
    if _is_number(first) and _is_number(second):
        return math.isclose(first, second, rel_tol=1e-9, abs_tol=0)
    return first == second


def stage_difference(wiring, point):
    """The first stage size in which a data file and a point differ, or None."""
    if wiring.stages != point.stages:
        return f"{wiring.stages} stages against the point's {point.stages}"
    sizes = stage_sizes(point)
    for name in sorted(set(sizes) | set(wiring.stage)):
        if not _same(wiring.stage.get(name), sizes.get(name)):
            return f"{name} {wiring.stage.get(name)!r} against the point's {sizes.get(name)!r}"
    return None


def committed_wiring():
    """The data files installed with the package."""
    folder = resources.files("aleps") / "data"
    return [folder / name for name in DATA_FILES]


def wiring_for(point, path=None):
    """The data file of the point's stage: the one given, or the committed one that matches."""
    if path is not None:
        wiring = load_wiring(path)
        difference = stage_difference(wiring, point)
        if difference:
            raise ModelError(f"{path} is not the point's stage: {difference}")
        return wiring
    for candidate in committed_wiring():
        with resources.as_file(candidate) as file:
            wiring = load_wiring(file)
        if stage_difference(wiring, point) is None:
            return wiring
    count, side = point.stage.flying_mims
    raise ModelError(f"no committed data file holds this stage ({point.stages} stages, "
                     f"{point.stage.flying_cap * 1e12:g} pF of {count} MIMs of {side:g} um); "
                     f"extract its core and give the data with --data")


# model

def mim_cap(side, count, passives):
    area, growth = MIM_CORNERS[passives]
    return count * area * (side + growth) ** 2


def _mean(values):
    values = list(values)
    return sum(values) / len(values)


@dataclass(frozen=True)
class Prediction:
    corner: Corner
    frequency: float
    stages: int
    flying: float
    gain: float
    v0: float
    unloaded: float
    resistance: float
    vout_load: float
    iout: float
    target: float | None
    vp_regulated: float | None
    iout_regulated: float | None
    overshoot: float | None
    rail_capacitance: float
    gate_capacitance: float
    driver_capacitance: float

    def currents(self, vp, iout):
        """Input current by part at rail level vp and output current iout (A)."""
        frequency, vdd = self.frequency, self.corner.vdd
        parts = {"transfer": (self.stages + 1) * iout,
                 "pump phases": frequency * vp * self.rail_capacitance,
                 "gate phases": frequency * vdd * self.gate_capacitance,
                 "driver inputs": frequency * vdd * self.driver_capacitance}
        parts["total"] = sum(parts.values())
        return parts

    @property
    def open_loop(self):
        return self.currents(self.corner.vdd, self.iout)

    @property
    def regulated(self):
        if self.vp_regulated is None:
            return None
        return self.currents(self.vp_regulated, self.iout_regulated)


def stage_gain(wiring, flying):
    """Mean gain of the pump nodes and their mean flying capacitance with its parallel wiring.

    A node's own-phase wiring adds to its flying capacitor. Wiring to nets in antiphase (the
    other pump phase, the other branch's node) takes from the lift and adds to the load, and
    the rest of its wiring and the switch junctions only load it.
    """
    gains, capacitances = [], []
    for kinds in wiring.pump_node.values():
        capacitance = flying + kinds["own_phase"]
        opposed = kinds["other_phase"] + kinds["other_branch_nodes"]
        loading = kinds["fixed"] + SWITCH_JUNCTIONS
        gains.append((capacitance - opposed) / (capacitance + loading + opposed))
        capacitances.append(capacitance)
    return _mean(gains), _mean(capacitances)


def rail_capacitance(wiring, gain):
    """Capacitance the rail charges a period for each volt of VP, the hand checks' parts."""
    phases = wiring.pump_phase
    sums = {PHASE_TO_PHASE: phases["ph1"]["pump_phase"],
            PHASE_TO_FIXED: sum(kinds["fixed"] for kinds in phases.values()),
            PHASE_TO_OTHER_BRANCH: sum(kinds["other_branch_nodes"] for kinds in phases.values()),
            NODE_WIRING: sum(kinds["fixed"] for kinds in wiring.pump_node.values())}
    return sum(rail_terms(sums, gain, len(wiring.pump_node)).values())


def gate_node_oxide(stage, kind):
    """Gate oxide on a gate node: its switch and the clamp of the other branch."""
    switch = getattr(stage, f"{kind}mos_width") * getattr(stage, f"{kind}mos_length")
    return THICK_OXIDE * (switch + stage.clamp_width * stage.clamp_length)


def gate_capacitance(wiring, stage, passives):
    """Capacitance VDD charges a period for each volt through the four gate phases.

    A gate phase pays its fixed wiring once a period. Two gate phases that move at different
    instants pay the wiring between them once each, and a pair that moves at the same instant
    in opposite directions four times. Each gate node takes its capacitor (with the wiring in
    parallel) in series with the node's own wiring and gate oxide.
    """
    phases = wiring.gate_phase
    total = sum(kinds["fixed"] for kinds in phases.values())
    for index, first in enumerate(GATE_PHASES):
        for second in GATE_PHASES[index + 1:]:
            opposed = (first, second) in OPPOSED_GATE_PHASES or \
                (second, first) in OPPOSED_GATE_PHASES
            total += (4 if opposed else 2) * phases[first][second]
    for node, kinds in wiring.gate_node.items():
        kind = GATE_NODE.fullmatch(node).group(2)
        side = stage.gate_mim_side_um(kind)
        capacitor = mim_cap(side, 1, passives) + kinds["own_phase"]
        load = kinds["fixed"] + gate_node_oxide(stage, kind)
        total += capacitor * load / (capacitor + load)
    return total + GATE_DRIVER_JUNCTIONS * len(GATE_PHASES)


def driver_capacitance(drive):
    """Input capacitance of the six phase drivers of the point's [drive]."""
    pump = drive.pump_driver_nmos + drive.pump_driver_pmos
    gate = drive.gate_driver_nmos + drive.gate_driver_pmos
    return DRIVER_GATE * (len(PUMP_PHASES) * pump + len(GATE_PHASES) * gate)


def predict(point, wiring, corner):
    """Every figure of the model at one corner."""
    if point.stage.topology != "four_phase" or point.drive is None:
        raise ModelError("the model needs a four-phase stage and a [drive] table")
    difference = stage_difference(wiring, point)
    if difference:
        raise ModelError(f"{wiring.path} is not the point's stage: {difference}")
    stages, frequency, vdd = point.stages, point.frequency, corner.vdd
    count, side = point.stage.flying_mims
    flying = mim_cap(side, count, corner.passives)
    gain, capacitance = stage_gain(wiring, flying)
    if not gain > 0:
        raise ModelError(f"{wiring.path}: the pump nodes' wiring leaves no stage gain")
    resistance = stages / (2 * frequency * capacitance)
    v0 = vdd * (1 + stages * gain)
    unloaded = v0 / (1 + resistance / DIVIDER)
    vout_load = (v0 - resistance * LOAD) / (1 + resistance / DIVIDER)
    iout = LOAD + vout_load / DIVIDER

    target = vp_regulated = iout_regulated = overshoot = None
    if corner.vref is not None:
        target = TARGET * corner.vref / REFERENCE
        iout_regulated = LOAD + target / DIVIDER
        vp_regulated = (target + resistance * iout_regulated) / (1 + stages * gain)
        overshoot = iout_regulated / (2 * frequency * capacitance)
    return Prediction(
        corner=corner, frequency=frequency, stages=stages, flying=capacitance, gain=gain,
        v0=v0, unloaded=unloaded, resistance=resistance, vout_load=vout_load, iout=iout,
        target=target, vp_regulated=vp_regulated, iout_regulated=iout_regulated,
        overshoot=overshoot, rail_capacitance=rail_capacitance(wiring, gain),
        gate_capacitance=gate_capacitance(wiring, point.stage, corner.passives),
        driver_capacitance=driver_capacitance(point.drive))


# table

def _figure(scale, form):
    def text(value):
        return "-" if value is None else form.format(value * scale)
    return text


ROWS = (
    ("flying capacitance with its wiring (pF)", lambda p: p.flying, _figure(1e12, "{:.3f}")),
    ("stage gain g", lambda p: p.gain, _figure(1, "{:.4f}")),
    ("V0 at VP = VDD, no load (V)", lambda p: p.v0, _figure(1, "{:.3f}")),
    ("VOUT with the divider alone (V)", lambda p: p.unloaded, _figure(1, "{:.3f}")),
    ("output resistance N / (2 f C) (kOhm)", lambda p: p.resistance, _figure(1e-3, "{:.2f}")),
    ("VOUT at 20 uA, open loop (V)", lambda p: p.vout_load, _figure(1, "{:.3f}")),
    ("output current, open loop (uA)", lambda p: p.iout, _figure(1e6, "{:.2f}")),
    ("VOUT target (V)", lambda p: p.target, _figure(1, "{:.3f}")),
    ("regulated VP at 20 uA (V)", lambda p: p.vp_regulated, _figure(1, "{:.3f}")),
    ("overshoot of one packet (V)", lambda p: p.overshoot, _figure(1, "{:.3f}")),
) + tuple(
    (f"input current {label}, {part} (uA)",
     (lambda p, state=state, part=part: None if getattr(p, state) is None
      else getattr(p, state)[part]),
     _figure(1e6, "{:.2f}"))
    for state, label in (("open_loop", "open loop"), ("regulated", "in regulation"))
    for part in ("total", "transfer", "pump phases", "gate phases", "driver inputs"))


def table(predictions):
    """The figures of every prediction, a column a corner."""
    names = [prediction.corner.name for prediction in predictions]
    rows = [[label] + [text(value(prediction)) for prediction in predictions]
            for label, value, text in ROWS]
    header = ["figure"] + names
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]

    def line(cells):
        return "  ".join([cells[0].ljust(widths[0])] +
                         [cell.rjust(width) for cell, width in zip(cells[1:], widths[1:])])
    return "\n".join([line(header)] + [line(row) for row in rows]) + "\n"

