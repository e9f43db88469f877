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


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    flying_cap: float
    nmos_width: float
    nmos_fingers: int
    nmos_length: float
    pmos_width: float
    pmos_fingers: int
    pmos_length: float
    selector_width: float
    selector_length: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise DesignError(f"stage {field.name} must be a number, got {value!r}")
            if not value > 0:
                raise DesignError(f"stage {field.name} must be positive, got {value!r}")
        for name in ("nmos_fingers", "pmos_fingers"):
            if not isinstance(getattr(self, name), int):
                raise DesignError(f"stage {name} must be a whole number")
        self.mim_side_um

    @property
    def mim_side_um(self):
        """Side of the square MIM that gives flying_cap, on the 0.01 um grid."""
        side = math.sqrt(self.flying_cap / MIM_CAP_PER_UM2) - MIM_EDGE_UM
        side = round(side / GRID_UM) * GRID_UM
        if not MIM_MIN_UM <= side <= MIM_MAX_UM:
            raise DesignError(
                f"flying capacitance {self.flying_cap:.3g} F needs a {side:.2f} um MIM, "
                f"outside the {MIM_MIN_UM}..{MIM_MAX_UM} um range of one device")
        return round(side, 2)

    @property
    def mim_cap(self):
        """Capacitance of the drawn MIM."""
        return MIM_CAP_PER_UM2 * (self.mim_side_um + MIM_EDGE_UM) ** 2

    def finger_width(self, kind):
        width = getattr(self, f"{kind}_width")
        fingers = getattr(self, f"{kind}_fingers")
        return round(width / fingers, 2)


@dataclass(frozen=True)
class Point:
    stages: int
    frequency: float
    stage: Stage


def load_point(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design point") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not readable as TOML ({error})") from None

    try:
        pump = data["pump"]
        stage_data = data["stage"]
        stage = Stage(**{field.name: stage_data[field.name] for field in fields(Stage)})
        stages = pump["stages"]
        frequency = pump["frequency"]
    except KeyError as error:
        raise DesignError(f"{path}: missing {error.args[0]}") from None

    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise DesignError(f"{path}: stages must be a whole number of at least 1")
    if isinstance(frequency, bool) or not isinstance(frequency, (int, float)) or frequency <= 0:
        raise DesignError(f"{path}: frequency must be a positive number")
    return Point(stages=stages, frequency=float(frequency), stage=stage)
