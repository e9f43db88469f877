import pytest

from aleps.classic import (ClassicError, OutOfTolerance, check_output, load_resistance,
                           loaded_output, output_resistance, unloaded_output)

# worked example of the paper, section III.2
STAGES = 3
DIODE_DROP = 0.5
CLOCK_AMPLITUDE = 5.0
INPUT_VOLTAGE = 5.0
CAPACITANCE = 10e-9
FREQUENCY = 60e3
LOAD_CAPACITANCE = 1.23e-9

PAPER_UNLOADED = 18.1
TARGET = 13.2
TOLERANCE = 0.1


def example_loaded():
    unloaded = unloaded_output(STAGES, DIODE_DROP, CLOCK_AMPLITUDE, INPUT_VOLTAGE)
    source = output_resistance(STAGES, CAPACITANCE, FREQUENCY)
    load = load_resistance(FREQUENCY, LOAD_CAPACITANCE)
    return loaded_output(unloaded, source, load)


def test_output_resistance():
    assert output_resistance(STAGES, CAPACITANCE, FREQUENCY) == pytest.approx(5000, rel=0.005)


def test_load_resistance():
    assert load_resistance(FREQUENCY, LOAD_CAPACITANCE) == pytest.approx(13550, rel=0.005)


def test_loaded_output_near_target():
    check_output(example_loaded(), TARGET, TOLERANCE)


def test_against_paper_figures():
    # The paper quotes 18.1 V unloaded, where the equation gives 18.0 V, so we print both
    # and hold only the loaded target.
    unloaded = unloaded_output(STAGES, DIODE_DROP, CLOCK_AMPLITUDE, INPUT_VOLTAGE)
    source = output_resistance(STAGES, CAPACITANCE, FREQUENCY)
    load = load_resistance(FREQUENCY, LOAD_CAPACITANCE)
    print()
    print(f"unloaded  computed {unloaded:.2f} V   paper {PAPER_UNLOADED:.2f} V")
    print(f"loaded    computed {loaded_output(unloaded, source, load):.2f} V   "
          f"from paper unloaded {loaded_output(PAPER_UNLOADED, source, load):.2f} V")
    assert unloaded == pytest.approx(18.0)


# tolerance edges

@pytest.mark.parametrize("value", [13.11, 13.29])
def test_check_passes_inside(value):
    check_output(value, TARGET, TOLERANCE)


@pytest.mark.parametrize("value", [13.09, 13.31])
def test_check_fails_outside(value):
    with pytest.raises(OutOfTolerance, match=r"outside \+/-0\.1 V"):
        check_output(value, TARGET, TOLERANCE)


# bad inputs

def test_zero_stages():
    with pytest.raises(ClassicError, match="stages must be a whole number"):
        output_resistance(0, CAPACITANCE, FREQUENCY)


@pytest.mark.parametrize("stages", [2.5, 3.0, True, -1])
def test_stages_not_whole(stages):
    with pytest.raises(ClassicError, match="stages must be a whole number"):
        unloaded_output(stages, DIODE_DROP, CLOCK_AMPLITUDE, INPUT_VOLTAGE)


@pytest.mark.parametrize("capacitance", [-10e-9, 0.0])
def test_capacitance_not_positive(capacitance):
    with pytest.raises(ClassicError, match="capacitance must be positive"):
        output_resistance(STAGES, capacitance, FREQUENCY)


@pytest.mark.parametrize("frequency", [0.0, -60e3])
def test_frequency_not_positive(frequency):
    with pytest.raises(ClassicError, match="frequency must be positive"):
        output_resistance(STAGES, CAPACITANCE, frequency)
    with pytest.raises(ClassicError, match="frequency must be positive"):
        load_resistance(frequency, LOAD_CAPACITANCE)


@pytest.mark.parametrize("load_capacitance", [-1.23e-9, 0.0])
def test_load_capacitance_not_positive(load_capacitance):
    with pytest.raises(ClassicError, match="load_capacitance must be positive"):
        load_resistance(FREQUENCY, load_capacitance)


def test_missing_value():
    with pytest.raises(ClassicError, match="capacitance is missing"):
        output_resistance(STAGES, None, FREQUENCY)
    with pytest.raises(ClassicError, match="stages is missing"):
        output_resistance(None, CAPACITANCE, FREQUENCY)


def test_string_value():
    with pytest.raises(ClassicError, match="frequency must be a number, got '60k'"):
        load_resistance("60k", LOAD_CAPACITANCE)


def test_bool_value():
    with pytest.raises(ClassicError, match="load_capacitance must be a number"):
        load_resistance(FREQUENCY, True)


def test_errors_are_value_errors():
    assert issubclass(ClassicError, ValueError)
