"""Multiplier equations from "Monolithic DC-DC converter with fully integrated active devices
using smart-power concepts", section III.2."""

import math
from numbers import Integral, Real


class ClassicError(ValueError):
    pass


class OutOfTolerance(ValueError):
    pass


# input checks

def _number(name, value):
    if value is None:
        raise ClassicError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ClassicError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ClassicError(f"{name} must be finite, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ClassicError(f"{name} must be positive, got {value:g}")
    return value


def _stages(value):
    if value is None:
        raise ClassicError("stages is missing")
    if isinstance(value, bool) or not isinstance(value, Integral) or value < 1:
        raise ClassicError(f"stages must be a whole number of at least 1, got {value!r}")
    return int(value)


# equations

def unloaded_output(stages, diode_drop, clock_amplitude, input_voltage):
    """Open-circuit output, Vin - VD + N (Vf - VD)."""
    stages = _stages(stages)
    diode_drop = _number("diode_drop", diode_drop)
    if diode_drop < 0:
        raise ClassicError(f"diode_drop must not be negative, got {diode_drop:g}")
    clock_amplitude = _positive("clock_amplitude", clock_amplitude)
    input_voltage = _number("input_voltage", input_voltage)
    return input_voltage - diode_drop + stages * (clock_amplitude - diode_drop)


def output_resistance(stages, capacitance, frequency):
    """N / (C f)."""
    stages = _stages(stages)
    capacitance = _positive("capacitance", capacitance)
    frequency = _positive("frequency", frequency)
    return stages / (capacitance * frequency)


def load_resistance(frequency, load_capacitance):
    """A gate load switched at f looks like 1 / (f CL)."""
    frequency = _positive("frequency", frequency)
    load_capacitance = _positive("load_capacitance", load_capacitance)
    return 1.0 / (frequency * load_capacitance)


def loaded_output(unloaded, output_resistance, load_resistance):
    """The unloaded output divided between the pump and the load."""
    unloaded = _number("unloaded", unloaded)
    source = _positive("output_resistance", output_resistance)
    load = _positive("load_resistance", load_resistance)
    return unloaded * load / (load + source)


def check_output(value, expected, tolerance):
    """Raise OutOfTolerance unless value lies within tolerance of expected."""
    value = _number("value", value)
    expected = _number("expected", expected)
    tolerance = _positive("tolerance", tolerance)
    if abs(value - expected) > tolerance:
        raise OutOfTolerance(
            f"output {value:.3f} V is {value - expected:+.3f} V from {expected:.3f} V, "
            f"outside +/-{tolerance:g} V")
    return value - expected
