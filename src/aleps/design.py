"""The design point: what the netlist and layout writers build from."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

# cap_mim_m3_1 as modelled by the kit: area term only, on the drawn size plus 0.15 um
MIM_CAP_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15
MIM_MIN_UM = 2.0
MIM_MAX_UM = 30.0
GRID_UM = 0.01
# A flying capacitor is drawn as at most this many MIMs in parallel; a point past it is most
# likely a capacitance in the wrong unit, which would otherwise ask for millions of devices.
FLYING_PIECES_MAX = 8

# fields each stage topology needs beyond the switches and the flying capacitor
TOPOLOGY_FIELDS = {
    "cross_coupled": ("selector_width", "selector_length"),
    "four_phase": ("gate_cap_n", "gate_cap_p", "clamp_width", "clamp_length"),
}
OPTIONAL_FIELDS = {
    "cross_coupled": (),
    "four_phase": ("selector_width", "selector_length"),
}
COUNTS = ("nmos_fingers", "pmos_fingers")


class DesignError(ValueError):
    pass


def _number(owner, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{owner} {name} must be a number, got {value!r}")
    if not value > 0 or not math.isfinite(value):
        raise DesignError(f"{owner} {name} must be positive and finite, got {value!r}")


def _grid_side(cap):
    side = math.sqrt(cap / MIM_CAP_PER_UM2) - MIM_EDGE_UM
    return round(side / GRID_UM) * GRID_UM


def mim_side_um(cap):
    """Side of the square MIM that gives cap, on the 0.01 um grid."""
    side = _grid_side(cap)
    if not MIM_MIN_UM <= side <= MIM_MAX_UM:
        raise DesignError(
            f"capacitance {cap:.3g} F needs a {side:.2f} um MIM, "
            f"outside the {MIM_MIN_UM}..{MIM_MAX_UM} um range of one device")
    return round(side, 2)


def mim_cap(side):
    return MIM_CAP_PER_UM2 * (side + MIM_EDGE_UM) ** 2


def mim_split(cap):
    """Fewest equal square MIMs in parallel that give cap: their count and the side of each."""
    count = max(1, math.ceil(cap / mim_cap(MIM_MAX_UM)) - 1)
    while _grid_side(cap / count) > MIM_MAX_UM:
        count += 1
    if count > FLYING_PIECES_MAX:
        raise DesignError(
            f"capacitance {cap:.3g} F needs {count} MIMs of up to {MIM_MAX_UM} um, "
            f"more than the {FLYING_PIECES_MAX} a flying capacitor may have")
    return count, mim_side_um(cap / count)


@dataclass(frozen=True)
class Stage:
    topology: str
    flying_cap: float
    nmos_width: float
    nmos_fingers: int
    nmos_length: float
    pmos_width: float
    pmos_fingers: int
    pmos_length: float
    selector_width: float | None = None
    selector_length: float | None = None
    gate_cap_n: float | None = None
    gate_cap_p: float | None = None
    clamp_width: float | None = None
    clamp_length: float | None = None

    def __post_init__(self):
        if not isinstance(self.topology, str) or self.topology not in TOPOLOGY_FIELDS:
            known = ", ".join(TOPOLOGY_FIELDS)
            raise DesignError(f"stage topology {self.topology!r} is not one of {known}")
        needed = TOPOLOGY_FIELDS[self.topology]
        allowed = set(needed) | set(OPTIONAL_FIELDS[self.topology])
        for field in fields(self)[1:]:
            value = getattr(self, field.name)
            optional = field.default is None
            if optional and value is None:
                if field.name in needed:
                    raise DesignError(f"a {self.topology} stage needs {field.name}")
                continue
            if optional and field.name not in allowed:
                raise DesignError(f"a {self.topology} stage has no {field.name}")
            _number("stage", field.name, value)
        for name in COUNTS:
            if not isinstance(getattr(self, name), int):
                raise DesignError(f"stage {name} must be a whole number")
        if (self.selector_width is None) != (self.selector_length is None):
            raise DesignError("stage selectors need both selector_width and selector_length")
        self.flying_mims
        if self.topology == "four_phase":
            self.gate_mim_side_um("n")
            self.gate_mim_side_um("p")

    @property
    def has_selectors(self):
        return self.selector_width is not None

    @property
    def flying_mims(self):
        """Count of the equal MIMs in parallel that make one flying capacitor, and their side."""
        return mim_split(self.flying_cap)

    @property
    def mim_side_um(self):
        """Side of each square flying MIM."""
        return self.flying_mims[1]

    @property
    def mim_cap(self):
        """Drawn capacitance of one flying capacitor, all its MIMs together."""
        count, side = self.flying_mims
        return count * mim_cap(side)

    def gate_mim_side_um(self, kind):
        """Side of the square MIM that drives an NMOS (n) or PMOS (p) switch gate."""
        return mim_side_um(getattr(self, f"gate_cap_{kind}"))

    def finger_width(self, kind):
        width = getattr(self, f"{kind}_width")
        fingers = getattr(self, f"{kind}_fingers")
        return round(width / fingers, 2)


class _AllPositive:
    owner = ""

    def __post_init__(self):
        for field in fields(self):
            _number(self.owner, field.name, getattr(self, field.name))


@dataclass(frozen=True)
class Header(_AllPositive):
    """EN-gated header from the drivers' soft-start rail to the stage 1 input."""
    owner = "header"
    switch_nmos_width: float
    switch_pmos_width: float
    pulldown_width: float
    inverter_width: float
    length: float


@dataclass(frozen=True)
class Drive(_AllPositive):
    """Phase timing, drivers and soft start, as the benches apply them."""
    owner = "drive"
    soft_start: float
    edge_delay: float
    nonoverlap: float
    pump_driver_nmos: float
    pump_driver_pmos: float
    gate_driver_nmos: float
    gate_driver_pmos: float


@dataclass(frozen=True)
class Point:
    stages: int
    frequency: float
    stage: Stage
    header: Header | None = None
    drive: Drive | None = None


def _table(path, data, name, kind, required=True):
    if name not in data:
        if required:
            raise DesignError(f"{path}: missing {name}")
        return None
    table = data[name]
    if not isinstance(table, dict):
        raise DesignError(f"{path}: {name} must be a table")
    values = {}
    for field in fields(kind):
        if field.name in table:
            values[field.name] = table[field.name]
        elif field.default is not None:
            raise DesignError(f"{path}: missing {field.name}")
    unknown = set(table) - {field.name for field in fields(kind)}
    if unknown:
        raise DesignError(f"{path}: unknown key {sorted(unknown)[0]} in [{name}]")
    return kind(**values)


def load_point(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design point") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not readable as TOML ({error})") from None

    unknown = set(data) - {"pump", "stage", "header", "drive"}
    if unknown:
        raise DesignError(f"{path}: unknown table {sorted(unknown)[0]}")
    pump = data.get("pump")
    if pump is None:
        raise DesignError(f"{path}: missing pump")
    if not isinstance(pump, dict):
        raise DesignError(f"{path}: pump must be a table")
    unknown = set(pump) - {"stages", "frequency"}
    if unknown:
        raise DesignError(f"{path}: unknown key {sorted(unknown)[0]} in [pump]")
    stage = _table(path, data, "stage", Stage)
    header = _table(path, data, "header", Header, required=False)
    drive = _table(path, data, "drive", Drive, required=False)
    try:
        stages = pump["stages"]
        frequency = pump["frequency"]
    except KeyError as error:
        raise DesignError(f"{path}: missing {error.args[0]}") from None

    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise DesignError(f"{path}: stages must be a whole number of at least 1")
    if (isinstance(frequency, bool) or not isinstance(frequency, (int, float))
            or not 0 < frequency < math.inf):
        raise DesignError(f"{path}: frequency must be a positive number")
    return Point(stages=stages, frequency=float(frequency), stage=stage, header=header,
                 drive=drive)
