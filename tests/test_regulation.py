import itertools
import math
import re
from array import array
from dataclasses import replace
from pathlib import Path

import pytest

from bench_modules import load


regulation = load("study/regulation.py")
measure = regulation.measure
Mos = measure.Mos

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = CASES / "core_extracted.spice"
POINT = regulation.candidate_point(regulation.CANDIDATES["amplitude_40mhz"])
EDGE_DELAY = POINT.drive.edge_delay
TT = regulation.corner_by_name("tt")
SS = regulation.corner_by_name("ss_low_cold")
FIRST = "amplitude_40mhz_first_control"
# a pwl time is written to seven digits, 10 ps below 100 us
RESOLUTION = 1e-11


def candidate(**changes):
    return replace(regulation.CANDIDATES["amplitude_40mhz"], **changes)


# the study's schemes on the 40 MHz core of the test netlist
TEST_CANDIDATES = {"skip_40mhz": candidate(scheme="skip", rail=1.55),
                   "amplitude_40mhz_recycled": candidate(recycle=True)}


def waves(time, **columns):
    table = {"time": array("d", time)}
    for name, values in columns.items():
        key = name if name.startswith("i(") else f"v({name})"
        table[key] = array("d", values)
    return measure.Waves(table)


def currents(time, **columns):
    return waves(time, **{f"i({name})": values for name, values in columns.items()})


def value(expression, **nodes):
    """An expression of the slot logic with each v(node) replaced by a number."""
    text = re.sub(r"v\((\w+)\)", lambda match: repr(float(nodes[match.group(1)])), expression)
    return eval(text, {"__builtins__": {}})


def source(lines, name):
    """The value text of a source line, after its two nets."""
    for line in lines:
        words = line.split(None, 3)
        if words[0] == name:
            return words[3]
    raise AssertionError(f"no source {name}")


def expression(lines, name):
    return source(lines, name).split("V = ", 1)[1]


def pwl_points(text):
    numbers = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", text).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def pwl_steps(text):
    """(start, end, before, after) of each change of a pwl."""
    points = pwl_points(text)
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def pwl_value(text, at):
    points = pwl_points(text)
    if at <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= at <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return points[-1][1]


def pulse_value(text, at):
    low, high, delay, rise, fall, width, period = (
        float(word) for word in re.fullmatch(r"pulse\((.*)\)", text).group(1).split())
    if at < delay:
        return low
    phase = (at - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    phase -= rise
    if phase <= width:
        return high
    phase -= width
    if phase < fall:
        return high - (high - low) * phase / fall
    return low


def samples(begin, end, count=41):
    return [begin + (end - begin) * index / (count - 1) for index in range(count)]


def slot_multiple(at, half):
    return at / half - round(at / half)


# candidates

def test_candidates_of_the_study_are_valid():
    assert regulation.CANDIDATES["skip_20mhz_recycled"].rail == 1.55
    assert all((entry.scheme == "skip") == (entry.rail is not None)
               for entry in regulation.CANDIDATES.values())


def test_candidate_refuses_an_unknown_scheme():
    with pytest.raises(ValueError, match="nokit"):
        candidate(scheme="nokit")


@pytest.mark.parametrize("changes", [{"scheme": "skip"}, {"rail": 1.55}],
                         ids=["skip without rail", "amplitude with rail"])
def test_candidate_rail_only_with_skip(changes):
    with pytest.raises(ValueError):
        candidate(**changes)


@pytest.mark.parametrize("overvoltage, fails", [(1.0, True), (1.0 + 1e-9, False),
                                                (5.5 / 5.0 - 1e-9, False), (5.5 / 5.0, True),
                                                (0.98, True), (1.2, True), (math.nan, True)])
def test_candidate_overvoltage_between_the_target_and_5v5(overvoltage, fails):
    if fails:
        with pytest.raises(ValueError):
            candidate(overvoltage=overvoltage)
    else:
        assert candidate(overvoltage=overvoltage).overvoltage == overvoltage


@pytest.mark.parametrize("changes", [{"scheme": "skip", "rail": math.nan},
                                     {"scheme": "skip", "rail": -1.55},
                                     {"scheme": "skip", "rail": 0.0},
                                     {"tank": -40e-12}, {"tank": math.inf},
                                     {"driver_scale": 0.0}, {"driver_scale": math.nan},
                                     {"integrator": 0.0}, {"integrator": -2.5e5},
                                     {"integrator": math.nan}, {"integrator": math.inf},
                                     {"proportional": -1e-12}, {"proportional": math.nan},
                                     {"proportional": math.inf}],
                         ids=["nan rail", "negative rail", "no rail", "negative tank",
                              "infinite tank", "no drivers", "nan drivers", "no integrator",
                              "negative integrator", "nan integrator", "infinite integrator",
                              "negative proportional", "nan proportional",
                              "infinite proportional"])
def test_candidate_refuses_a_garbled_size(changes):
    with pytest.raises(ValueError):
        candidate(**changes)


@pytest.mark.parametrize("changes", [{"proportional": 0.0}, {"proportional": 1e-12},
                                     {"integrator": 1e-12}, {"tank": 1e-18}])
def test_candidate_takes_a_size_just_inside_its_limit(changes):
    entry = candidate(**changes)
    assert all(getattr(entry, name) == size for name, size in changes.items())


def test_first_control_keeps_the_old_loop():
    first = regulation.CANDIDATES[FIRST]
    assert (first.integrator, first.proportional) == (1.3e5, 0.0)
    assert not first.clock_fallback and not first.header_hold
    baseline = regulation.CANDIDATES["amplitude_40mhz"]
    assert (baseline.integrator, baseline.proportional) == (regulation.INTEGRATOR,
                                                            regulation.PROPORTIONAL)
    assert baseline.clock_fallback and baseline.header_hold
    assert replace(baseline, integrator=1.3e5, proportional=0.0, clock_fallback=False,
                   header_hold=False, note=first.note) == first


# sequence

LENGTHS = {"start-up": regulation.START, "20 uA": regulation.LOADED,
           "release": regulation.RELEASED, "100 uA": regulation.OVERLOAD,
           "leaving 100 uA": regulation.OVERLOAD_TAIL,
           "back to 20 uA": regulation.RETURNED - regulation.OVERLOAD_TAIL,
           "EN off": regulation.EN_OFF,
           "EN restart": regulation.RESTARTED, "CLK stopped": regulation.CLOCK_STOP,
           "CLK restart": regulation.CLOCK_RESTARTED}


@pytest.mark.parametrize("frequency", [40e6, 20e6, 27e6, 37.3e6])
def test_timing_on_slot_boundaries(frequency):
    times = regulation.timing(frequency)
    assert times.half == pytest.approx(0.5 / frequency)
    assert times.period == 2 * times.half
    parts = times.parts()
    assert [name for name, _, _ in parts] == ["idle", *LENGTHS]
    assert parts[0][1] == 0.0
    assert parts[-1][2] == times.stop
    for (_, _, end), (_, begin, _) in zip(parts, parts[1:]):
        assert begin == end
    for name, begin, end in parts:
        assert end > begin, name
        assert slot_multiple(begin, times.half) == pytest.approx(0.0, abs=1e-6), name
        assert slot_multiple(end, times.half) == pytest.approx(0.0, abs=1e-6), name
        # the overload's tail is rounded up to whole slots and taken from the part after it
        least = LENGTHS[name] - (times.half if name == "back to 20 uA" else 0) if name in LENGTHS \
            else None
        if least is not None:
            assert end - begin >= least * (1 - 1e-9), name
            assert end - begin < LENGTHS[name] + times.half, name
    assert times.enable == pytest.approx(12 * times.half)


def test_timing_rounds_a_part_up_to_whole_slots():
    times = regulation.timing(37.3e6)
    # 32 us is 2387.2 slots at 37.3 MHz
    assert (times.load - times.enable) / times.half == pytest.approx(2388)


# sources

def test_steps_hold_each_level_until_its_step():
    text = regulation.steps([(0.0, 0), (1e-6, 1), (2e-6, 1), (3e-6, 0)])
    assert text == ("pwl(0.000000e+00 0 1.000000e-06 0 1.000100e-06 1 "
                    "3.000000e-06 1 3.000100e-06 0)")
    assert regulation.steps([(0.0, 0), (1e-6, 20)], 1e-9) == (
        "pwl(0.000000e+00 0 1.000000e-06 0 1.001000e-06 20)")


def test_steps_of_a_repeated_level_add_no_points():
    once = regulation.steps([(0.0, 1), (1e-6, 0), (5e-6, 1)])
    assert regulation.steps([(0.0, 1), (0.5e-6, 1), (1e-6, 0), (2e-6, 0), (5e-6, 1),
                             (6e-6, 1)]) == once
    assert regulation.steps([(0.0, 1.8), (1e-6, 1.8)]) == "pwl(0.000000e+00 1.8)"


def test_steps_start_at_zero():
    assert pwl_points(regulation.steps([(0.0, 5), (1e-6, 6)]))[0] == (0.0, 5.0)


EDGE = regulation.EDGE


@pytest.mark.parametrize("levels", [
    [], [(1e-6, 0), (2e-6, 1)], [(0.0, 0), (2e-6, 1), (1e-6, 0)],
    [(0.0, 0), (1e-6, 1), (1e-6 + 0.05e-9, 0)], [(0.0, 0), (EDGE * (1 - 1e-6), 1)],
    [(0.0, 0), (1e-6, 1), (1e-6 + EDGE * (1 - 1e-6), 0)],
    [(0.0, 0), (math.nan, 1)],
    [(0.0, 0), (1e-6, math.nan)],
], ids=["no levels", "first not at zero", "backwards", "closer than an edge",
        "first under an edge", "just under an edge", "nan time", "nan level"])
def test_steps_refuse_garbled_levels(levels):
    with pytest.raises(ValueError):
        regulation.steps(levels)


@pytest.mark.parametrize("levels", [
    [(0.0, 0), (EDGE, 1)],
    [(0.0, 0), (1e-6, 1), (1e-6 + 1.01 * EDGE, 0)],
    [(0.0, 0), (1e-6, 1), (1e-6 + 2 * EDGE, 0)],
], ids=["first one edge in", "just over an edge", "two edges"])
def test_steps_take_a_step_one_edge_after_the_last(levels):
    points = pwl_points(regulation.steps(levels))
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
    assert [level for _, level in points][-1] == levels[-1][1]


def test_pulse_text():
    assert regulation.pulse(12.5e-9, 1.5e-9, 9.4e-9) == (
        "pulse(0 1 1.500000e-09 1.000e-10 1.000e-10 9.300000e-09 1.250000e-08)")
    assert regulation.pulse(25e-9, 1e-9, 0.6e-9, offset=5e-9) == (
        "pulse(0 1 6.000000e-09 1.000e-10 1.000e-10 5.000000e-10 2.500000e-08)")


def test_pulse_is_high_from_begin_to_begin_plus_width_in_every_slot():
    half = 12.5e-9
    text = regulation.pulse(half, 2e-9, 5e-9)
    for slot in (0, 1, 7):
        start = slot * half
        assert pulse_value(text, start + 1.9e-9) == 0.0
        assert pulse_value(text, start + 2e-9 + regulation.EDGE + 1e-12) == pytest.approx(1.0)
        assert pulse_value(text, start + 7e-9 - 1e-12) == pytest.approx(1.0)
        assert pulse_value(text, start + 7e-9 + regulation.EDGE + 1e-12) == 0.0


@pytest.mark.parametrize("begin, width", [(0.0, 0.05e-9), (0.0, EDGE), (10e-9, 2.5e-9),
                                          (2e-9, 12.5e-9 - 2e-9 - EDGE + 1e-15),
                                          (-1e-12, 5e-9)],
                         ids=["under an edge", "one edge", "past the slot",
                              "just past the slot", "before the slot"])
def test_pulse_refuses_a_width_outside_the_slot(begin, width):
    with pytest.raises(ValueError):
        regulation.pulse(12.5e-9, begin, width)


@pytest.mark.parametrize("begin, width", [(0.0, EDGE * (1 + 1e-6)), (0.0, 12.5e-9 - EDGE),
                                          (2e-9, 12.5e-9 - 2e-9 - EDGE)],
                         ids=["just over an edge", "the whole slot", "to the slot's end"])
def test_pulse_takes_a_width_that_fits_the_slot(begin, width):
    text = regulation.pulse(12.5e-9, begin, width)
    _, high, delay, rise, fall, flat, period = (
        float(word) for word in re.fullmatch(r"pulse\((.*)\)", text).group(1).split())
    assert (high, delay, period) == (1.0, pytest.approx(begin), 12.5e-9)
    assert rise + flat == pytest.approx(width)
    assert delay + rise + flat + fall <= period * (1 + 1e-9)


@pytest.mark.parametrize("half, begin", [(12.5e-9, math.nan), (math.nan, 0.0)],
                         ids=["nan begin", "nan slot"])
def test_pulse_refuses_a_garbled_slot(half, begin):
    with pytest.raises(ValueError):
        regulation.pulse(half, begin, 5e-9)


# thresholds

@pytest.mark.parametrize("vref, target", [(1.2, 5.0), (1.188, 4.95), (1.212, 5.05)])
def test_thresholds_follow_vref(vref, target):
    assert regulation.thresholds(candidate(), vref) == (pytest.approx(target),
                                                        pytest.approx(1.04 * target))
    skip = TEST_CANDIDATES["skip_40mhz"]
    assert regulation.thresholds(skip, vref) == (pytest.approx(target), pytest.approx(target))
    assert regulation.thresholds(candidate(overvoltage=1.06), vref)[1] == pytest.approx(
        1.06 * target)


@pytest.mark.parametrize("vref", [0.0, -1.2, math.nan, math.inf])
def test_thresholds_refuse_a_garbled_vref(vref):
    with pytest.raises(ValueError):
        regulation.thresholds(candidate(), vref)


# control lines

def control(frequency=40e6, vdd=1.8, vref=1.2, point=POINT, name="amplitude_40mhz", times=None,
            **changes):
    times = regulation.timing(frequency) if times is None else times
    entry = replace(regulation.CANDIDATES[name], **changes)
    return regulation.control_lines(entry, point, times, vdd, vref), times


def stopped_at(times):
    """Where the clock gate falls: between the window's end and the next pump edge."""
    return times.clock_stop + times.half - EDGE_DELAY / 2


def lost_at(times):
    return stopped_at(times) + regulation.CLOCK_LOSS * times.period


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_clock_gate_moves_where_the_slot_pulses_are_low(frequency):
    lines, times = control(frequency, name=FIRST, recycle=True)
    clock = pwl_steps(source(lines, "VCLOCK"))
    assert [(before, after) for _, _, before, after in clock] == [(1, 0), (0, 1)]
    for start, end, _, _ in clock:
        for name in ("VSLOTRAW", "VSPRAW"):
            assert {pulse_value(source(lines, name), at) for at in samples(start, end)} == {0.0}
    assert times.clock_stop < clock[0][0] < times.clock_stop + times.half
    assert times.clock_run - times.half < clock[1][0] < clock[1][1] < times.clock_run
    assert clock[0][0] == pytest.approx(stopped_at(times), abs=RESOLUTION)
    assert clock[1][0] == pytest.approx(times.clock_run - EDGE_DELAY / 2, abs=RESOLUTION)


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_fallback_clock_gate_rises_clock_loss_periods_after_the_stop(frequency):
    lines, times = control(frequency, recycle=True)
    clock = pwl_steps(source(lines, "VCLOCK"))
    assert [(before, after) for _, _, before, after in clock] == [(1, 0), (0, 1)]
    for start, end, _, _ in clock:
        for name in ("VSLOTRAW", "VSPRAW"):
            assert {pulse_value(source(lines, name), at) for at in samples(start, end)} == {0.0}
    assert clock[0][0] == pytest.approx(stopped_at(times), abs=RESOLUTION)
    assert clock[1][0] == pytest.approx(lost_at(times), abs=RESOLUTION)
    assert clock[1][1] < times.clock_run - times.half


def steady_hold_steps(lines):
    """Steps of the hold gate, each where the window is high and the share pulses low."""
    hold = pwl_steps(source(lines, "VHOLD"))
    assert [(before, after) for _, _, before, after in hold] == [(1, 0), (0, 1)]
    for start, end, _, _ in hold:
        assert {pulse_value(source(lines, "VWINRAW"), at) for at in samples(start, end)} == {1.0}
        for name in ("VSGRAW1", "VSGRAW2"):
            assert {pulse_value(source(lines, name), at) for at in samples(start, end)} == {0.0}
    return hold


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_hold_gate_moves_where_the_window_is_high_and_the_shares_low(frequency):
    lines, times = control(frequency, name=FIRST, recycle=True)
    hold = steady_hold_steps(lines)
    assert times.clock_stop < hold[0][0] < times.clock_stop + times.half
    assert times.clock_run - times.half < hold[1][0] < times.clock_run


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_fallback_hold_gate_returns_a_quarter_slot_before_the_first_fallback_edge(frequency):
    lines, times = control(frequency, recycle=True)
    hold = steady_hold_steps(lines)
    assert times.clock_stop < hold[0][0] < times.clock_stop + times.half
    assert hold[1][0] == pytest.approx(lost_at(times) + EDGE_DELAY / 2 - times.half / 4,
                                       abs=RESOLUTION)
    assert abs(slot_multiple(hold[1][0], times.half)) == pytest.approx(
        0.25, abs=RESOLUTION / times.half)


def slot_rises(lines, begin, end, step=5e-12):
    """Times at which the gated slot clock rises through one half."""
    rises = []
    previous = None
    at = begin
    while at < end:
        level = (pulse_value(source(lines, "VSLOTRAW"), at)
                 * pwl_value(source(lines, "VCLOCK"), at))
        if previous is not None and previous < 0.5 <= level:
            rises.append(at)
        previous = level
        at += step
    return rises


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_slot_clock_rises_on_the_last_edge_before_the_stop_and_the_first_after(frequency):
    lines, times = control(frequency, name=FIRST)
    half = times.half
    before = slot_rises(lines, times.clock_stop - 1.5 * half, times.clock_stop + 3 * half)
    assert [round(at / half) for at in before] == [round(times.clock_stop / half) - 1,
                                                   round(times.clock_stop / half)]
    after = slot_rises(lines, times.clock_run - 3 * half, times.clock_run + 1.5 * half)
    assert [round(at / half) for at in after] == [round(times.clock_run / half),
                                                  round(times.clock_run / half) + 1]
    for at in before + after:
        assert slot_multiple(at, half) == pytest.approx(0.0, abs=regulation.EDGE / half)


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_fallback_slot_clock_rises_only_on_boundaries(frequency):
    lines, times = control(frequency)
    half = times.half
    stop = round(times.clock_stop / half)
    resumed = stop + 1 + 2 * regulation.CLOCK_LOSS
    before = slot_rises(lines, times.clock_stop - 1.5 * half, times.clock_stop + 3 * half)
    assert [round(at / half) for at in before] == [stop - 1, stop]
    fallback = slot_rises(lines, lost_at(times) - 2.5 * half, lost_at(times) + 2 * half)
    assert [round(at / half) for at in fallback] == [resumed, resumed + 1]
    run = round(times.clock_run / half)
    after = slot_rises(lines, times.clock_run - 2.5 * half, times.clock_run + 1.5 * half)
    assert [round(at / half) for at in after] == [run - 2, run - 1, run, run + 1]
    for at in before + fallback + after:
        assert slot_multiple(at, half) == pytest.approx(0.0, abs=regulation.EDGE / half)


def test_clock_loss_rises_clock_loss_periods_after_the_stop():
    lines, times = control(name=FIRST)
    stopped = pwl_steps(source(lines, "VCLOCK"))[0][0]
    lost = pwl_steps(source(lines, "VLOST"))
    assert [(before, after) for _, _, before, after in lost] == [(0, 1), (1, 0)]
    assert lost[0][0] == pytest.approx(stopped + regulation.CLOCK_LOSS * times.period,
                                       abs=1e-15)
    late = pwl_steps(source(lines, "VLOSTD"))
    assert late[0][0] == pytest.approx(lost[0][0] + EDGE_DELAY, abs=1e-15)
    assert late[1][0] == pytest.approx(lost[1][0] + EDGE_DELAY, abs=1e-15)


def test_clock_loss_ends_mid_slot_clock_recovery_periods_after_the_restart():
    lines, times = control(name=FIRST)
    found = pwl_steps(source(lines, "VLOST"))[1][0]
    assert found >= times.clock_run + regulation.CLOCK_RECOVERY * times.period
    assert found < times.clock_run + (regulation.CLOCK_RECOVERY + 1) * times.period
    assert abs(slot_multiple(found, times.half)) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_fallback_keeps_the_clock_loss_flags_low(frequency):
    lines, _ = control(frequency)
    for name in ("VLOST", "VLOSTD"):
        assert pwl_points(source(lines, name)) == [(0.0, 0.0)], name
    assert expression(lines, "BREQ") == "v(en) * (1 - v(lost))"


@pytest.mark.parametrize("frequency", [40e6, 20e6])
def test_enable_steps_half_a_slot_from_a_boundary(frequency):
    lines, times = control(frequency)
    request = pwl_steps(source(lines, "VEN"))
    assert [(before, after) for _, _, before, after in request] == [(0, 1), (1, 0), (0, 1)]
    for (start, _, _, _), event in zip(request, (times.enable, times.off, times.on)):
        assert start - event == pytest.approx(times.half / 2, rel=1e-6)
        assert abs(slot_multiple(start, times.half)) == pytest.approx(0.5, abs=1e-6)


def test_load_steps_at_the_part_boundaries():
    lines, times = control()
    load = pwl_steps(source(lines, "VLOAD"))
    assert [(start, after) for start, _, _, after in load] == [
        (pytest.approx(times.load), 20), (pytest.approx(times.release), 0),
        (pytest.approx(times.overload), 100), (pytest.approx(times.returned), 20)]
    assert all(end - start == pytest.approx(1e-9) for start, end, _, _ in load)


def test_control_lines_of_the_first_control():
    lines, _ = control(vdd=1.62, vref=1.188, name=FIRST)
    assert "VDD vdd 0 1.62" in lines
    assert "BRUN nrun 0 V = 1.62 * v(r) * (1 - v(lostd))" in lines
    assert not any(line.startswith("VKEEP") for line in lines)
    # the comparator fires below 1.04 of the target
    assert "(5.148 - v(vload))" in expression(lines, "BCMP")
    assert source(lines, "Bvi").startswith("I = v(rq) > 0.5 ? 1n * 130000 * (4.95 - v(vload))")
    # soft start at VDD / 20 us up to VDD less the dropout
    assert "1n * 81000 - 0.1 * max(v(vc) - 1.47, 0)" in source(lines, "Bvc")
    assert "/ 4 - v(vc)" in source(lines, "Bvc")
    assert expression(lines, "BVP") == "max(min(v(vi), v(vc)), 0)"
    assert not any(line.startswith(("VSPRAW", "BSP", "VSGRAW", "BSG")) for line in lines)


@pytest.mark.parametrize("proportional, rail", [
    (0.3, "v(vi) + 0.3 * (4.95 - v(vload))"), (1e-3, "v(vi) + 0.001 * (4.95 - v(vload))"),
    (0.0, "v(vi)")])
def test_control_lines_of_the_pi_loop(proportional, rail):
    lines, _ = control(vdd=1.62, vref=1.188, proportional=proportional)
    assert expression(lines, "BVP") == f"max(min({rail}, v(vc)), 0)"
    assert source(lines, "Bvi").startswith("I = v(rq) > 0.5 ? 1n * 250000 * (4.95 - v(vload))")
    assert "(5.148 - v(vload))" in expression(lines, "BCMP")


def test_integrator_of_the_amplitude_loop():
    lines, _ = control(integrator=4.2e4)
    assert "1n * 42000 * (5 - v(vload))" in source(lines, "Bvi")


# header hold

def keep_steps(lines):
    return pwl_steps(source(lines, "VKEEP"))


def test_header_hold_keeps_the_header_on_from_the_first_run():
    lines, times = control(vdd=1.62)
    assert expression(lines, "BRUN") == "1.62 * max(v(r) * (1 - v(lostd)), v(keep))"
    keep = keep_steps(lines)
    assert [(before, after) for _, _, before, after in keep] == [(0, 1)]
    enabled = pwl_steps(source(lines, "VEN"))[0]
    # the run register takes EN at the next pump edge, and the keep level follows it mid-slot
    first_run = times.enable + times.half
    assert enabled[1] < first_run < keep[0][0] < first_run + times.half
    assert keep[0][0] == pytest.approx(times.enable + 1.5 * times.half, abs=RESOLUTION)
    assert regulation.EN_OFF < regulation.IDLE_DELAY


@pytest.mark.parametrize("name, changes", [(FIRST, {}), ("amplitude_40mhz",
                                                         {"header_hold": False})])
def test_without_header_hold_the_run_register_alone_drives_the_header(name, changes):
    lines, _ = control(name=name, **changes)
    assert expression(lines, "BRUN") == "1.8 * v(r) * (1 - v(lostd))"
    assert not any(line.startswith("VKEEP") or "v(keep)" in line for line in lines)


def long_low(low, frequency=40e6):
    """The study's timing with an EN low of the given length, every later event moved along."""
    times = regulation.timing(frequency)
    shift = times.off + low - times.on
    return replace(times, on=times.off + low, clock_stop=times.clock_stop + shift,
                   clock_run=times.clock_run + shift, stop=times.stop + shift)


HALF = 0.5 / 40e6


@pytest.mark.parametrize("low, falls", [
    (regulation.EN_OFF, False), (regulation.IDLE_DELAY - HALF, False),
    (regulation.IDLE_DELAY, False), (regulation.IDLE_DELAY + HALF, True),
    (2 * regulation.IDLE_DELAY, True)],
    ids=["the sequence", "a slot short", "exactly", "a slot longer", "twice"])
def test_keep_falls_only_after_an_en_low_longer_than_the_idle_delay(low, falls):
    lines, times = control(times=long_low(low))
    request = pwl_steps(source(lines, "VEN"))
    assert request[2][0] - request[1][0] == pytest.approx(low, abs=RESOLUTION)
    keep = keep_steps(lines)
    if not falls:
        assert [(before, after) for _, _, before, after in keep] == [(0, 1)]
        return
    assert [(before, after) for _, _, before, after in keep] == [(0, 1), (1, 0)]
    assert request[1][1] + regulation.IDLE_DELAY - times.half < keep[1][0]
    assert keep[1][1] < request[2][0]


@pytest.mark.parametrize("low", [regulation.IDLE_DELAY + HALF, 2 * regulation.IDLE_DELAY],
                         ids=["a slot longer", "twice"])
def test_keep_falls_idle_delay_after_en_falls(low):
    lines, _ = control(times=long_low(low))
    fell = pwl_steps(source(lines, "VEN"))[1][0]
    assert keep_steps(lines)[1][0] == pytest.approx(fell + regulation.IDLE_DELAY,
                                                    abs=RESOLUTION)


def test_control_lines_of_the_skipping_scheme():
    lines = regulation.control_lines(TEST_CANDIDATES["skip_40mhz"], POINT,
                                     regulation.timing(40e6), 1.8, 1.2)
    assert expression(lines, "BVP") == "max(min(1.55, v(vc)), 0)"
    assert "(5 - v(vload))" in expression(lines, "BCMP")
    assert not any(line.startswith(("Cvi", "Bvi")) for line in lines)


def test_control_lines_of_a_recycled_pair():
    lines, times = control(recycle=True)
    assert expression(lines, "BSP") == "v(spraw) * v(clock)"
    assert expression(lines, "BSG") == "(v(sgraw1) + v(sgraw2)) * v(hold)"
    share = regulation.SHARE
    assert source(lines, "VSPRAW") == regulation.pulse(times.half, 0.0, share)
    assert source(lines, "VSGRAW1") == regulation.pulse(times.half, EDGE_DELAY, share)
    assert source(lines, "VSGRAW2") == regulation.pulse(times.half, times.half - EDGE_DELAY,
                                                        share)


def test_gate_shares_start_at_the_window_edges():
    lines, times = control(recycle=True)
    window, first, second = (source(lines, name) for name in ("VWINRAW", "VSGRAW1", "VSGRAW2"))
    half = times.half
    # the window rises with the first share and falls with the second
    assert pulse_value(window, EDGE_DELAY + regulation.EDGE / 2) == pytest.approx(0.5)
    assert pulse_value(first, EDGE_DELAY + regulation.EDGE / 2) == pytest.approx(0.5)
    assert pulse_value(window, half - EDGE_DELAY + regulation.EDGE / 2) == pytest.approx(0.5)
    assert pulse_value(second, half - EDGE_DELAY + regulation.EDGE / 2) == pytest.approx(0.5)


# phase targets

NAMES = ("f", "q", "r", "win", "lost", "lostd", "sp", "sg")


def settings():
    for values in itertools.product((0, 1), repeat=len(NAMES)):
        setting = dict(zip(NAMES, values))
        # fire and run are registered on the same edge, and fire needs the run request
        if setting["f"] and not setting["r"]:
            continue
        yield setting


def levels(targets, setting):
    return {name: (value(level, **setting), value(share, **setting))
            for name, (level, share) in targets.items()}


def test_phase_targets_without_recycling_never_share():
    targets = regulation.phase_targets(False)
    assert set(targets) == {"ph1", "ph2", "pp1", "pn2", "pp2", "pn1"}
    assert all(share == "0" for _, share in targets.values())


@pytest.mark.parametrize("recycle", [False, True])
def test_phase_targets_pair_pp1_with_pn2_and_pp2_with_pn1(recycle):
    targets = regulation.phase_targets(recycle)
    assert targets["pp1"][1] == targets["pn2"][1]
    assert targets["pp2"][1] == targets["pn1"][1]
    for setting in settings():
        found = levels(targets, setting)
        assert found["pp1"][0] == 1 - found["pn2"][0], setting
        assert found["pp2"][0] == 1 - found["pn1"][0], setting


@pytest.mark.parametrize("recycle", [False, True])
def test_phase_targets_idle_while_not_running(recycle):
    for setting in settings():
        if setting["r"]:
            continue
        found = levels(regulation.phase_targets(recycle), setting)
        assert {name: level for name, (level, _) in found.items()} == {
            "ph1": 0, "ph2": 0, "pp1": 1, "pp2": 1, "pn1": 0, "pn2": 0}, setting
        assert all(share == 0 for _, share in found.values()), setting


@pytest.mark.parametrize("recycle", [False, True])
def test_phase_targets_one_pump_phase_high_while_running(recycle):
    for setting in settings():
        if not setting["r"]:
            continue
        found = levels(regulation.phase_targets(recycle), setting)
        high = [name for name in ("ph1", "ph2") if found[name][0] == 1]
        if setting["lostd"]:
            assert high == [], setting
        else:
            assert high == ["ph1" if setting["q"] else "ph2"], setting


@pytest.mark.parametrize("recycle", [False, True])
def test_phase_targets_open_a_gate_window_only_when_fired_in_the_window(recycle):
    for setting in settings():
        found = levels(regulation.phase_targets(recycle), setting)
        open_pairs = {pair for pair in (("pp1", "pn2"), ("pp2", "pn1"))
                      if found[pair[0]][0] == 0 and found[pair[1]][0] == 1}
        if setting["f"] and setting["win"] and not setting["lost"]:
            assert open_pairs == {("pp1", "pn2") if setting["q"] else ("pp2", "pn1")}, setting
        else:
            assert open_pairs == set(), setting
            assert all(found[name][0] == (1 if name.startswith("pp") else 0)
                       for name in ("pp1", "pp2", "pn1", "pn2")), setting


def test_phase_targets_share_at_a_fired_edge():
    targets = regulation.phase_targets(True)
    for setting in settings():
        found = levels(targets, setting)
        assert found["ph1"][1] == found["ph2"][1] == setting["f"] * setting["sp"], setting
        gate = setting["f"] * setting["sg"] * (1 - setting["lost"])
        assert found["pp1"][1] == gate * setting["q"], setting
        assert found["pp2"][1] == gate * (1 - setting["q"]), setting


# drivers

def driver_gates(lines, name, **nodes):
    gates = {"n": value(expression(lines, f"BA_{name}_n"), **nodes),
             "p": value(expression(lines, f"BA_{name}_p"), **nodes)}
    if name.startswith("ph"):
        gates["b"] = value(expression(lines, f"BB_{name}"), **nodes)
    return gates


@pytest.mark.parametrize("name", ["ph1", "pp2"])
@pytest.mark.parametrize("level", [0, 1, 0.25])
def test_driver_gates_off_in_a_share_slot(name, level):
    lines = regulation.driver_lines(name, "v(level)", "v(share)", 1.8, POINT, 1.0)
    gates = driver_gates(lines, name, level=level, share=1)
    assert gates["n"] == 0 and gates["p"] == 1.8
    assert gates.get("b", 0) == 0
    gates = driver_gates(lines, name, level=level, share=0)
    assert gates["n"] == pytest.approx(1.8 * (1 - level))
    assert gates["p"] == pytest.approx(1.8 * (1 - level))
    if name.startswith("ph"):
        assert gates["b"] == pytest.approx(1.8 * level)


def test_drivers_of_the_slot_logic_share_and_idle():
    targets = regulation.phase_targets(True)
    level, share = targets["pp1"]
    lines = regulation.driver_lines("pp1", level, share, 1.98, POINT, 1.0)
    idle = dict(f=0, q=1, r=0, win=1, lost=0, lostd=0, sp=0, sg=1)
    # idle pp1 is high: its PMOS gate low, its NMOS gate low
    assert driver_gates(lines, "pp1", **idle) == {"n": 0.0, "p": 0.0}
    shared = dict(idle, f=1, r=1)
    assert driver_gates(lines, "pp1", **shared) == {"n": 0.0, "p": 1.98}
    window = dict(shared, sg=0)
    assert driver_gates(lines, "pp1", **window) == {"n": 1.98, "p": 1.98}


def widths(lines):
    """Width of each transistor line, each checked for its junction terms."""
    found = {}
    for line in lines:
        if line.startswith("X"):
            bare = re.sub(r" ad=\S+ as=\S+ pd=\S+ ps=\S+$", "", line)
            assert bare != line and regulation.with_junctions(bare) == line, line
            found[line.split()[0]] = float(re.search(r" w=(\S+) ", line).group(1))
    return found


@pytest.mark.parametrize("scale", [1.0, 0.5])
def test_driver_transistors_carry_junctions_and_scale(scale):
    drive = POINT.drive
    pump = widths(regulation.driver_lines("ph2", "v(x)", "0", 1.8, POINT, scale))
    assert pump == {"XDN_ph2": pytest.approx(drive.pump_driver_nmos * scale),
                    "XDP1_ph2": pytest.approx(drive.pump_driver_pmos * scale / 2),
                    "XDP2_ph2": pytest.approx(drive.pump_driver_pmos * scale / 2),
                    "XDF1_ph2": pytest.approx(drive.pump_driver_nmos * scale / 2),
                    "XDF2_ph2": pytest.approx(drive.pump_driver_nmos * scale / 2)}
    gate = widths(regulation.driver_lines("pn1", "v(x)", "0", 1.8, POINT, scale))
    assert gate == {"XDP_pn1": pytest.approx(drive.gate_driver_pmos * scale),
                    "XDN_pn1": pytest.approx(drive.gate_driver_nmos * scale)}


def test_driver_transistor_nets():
    lines = regulation.driver_lines("ph1", "v(x)", "0", 1.8, POINT, 1.0)
    words = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("X")}
    assert words["XDN_ph1"] == ["ph1", "an_ph1", "0", "0", "sky130_fd_pr__nfet_01v8"]
    assert words["XDP1_ph1"] == ["ph1", "ap_ph1", "vp", "vp", "sky130_fd_pr__pfet_01v8_lvt"]
    assert words["XDF2_ph1"] == ["vp", "b_ph1", "ph1", "0", "sky130_fd_pr__nfet_01v8_lvt"]
    lines = regulation.driver_lines("pn2", "v(x)", "0", 1.8, POINT, 1.0)
    words = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("X")}
    assert words["XDP_pn2"] == ["pn2", "ap_pn2", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert words["XDN_pn2"] == ["pn2", "an_pn2", "0", "0", "sky130_fd_pr__nfet_01v8"]


@pytest.mark.parametrize("flag, gn, gp", [(1, 1.8, 0.0), (0, 0.0, 1.8)])
def test_share_gate_conducts_only_while_flagged(flag, gn, gp):
    lines = regulation.share_lines("shg1", "pp1", "pn2", "v(flag)", 1.8)
    assert value(expression(lines, "BA_shg1_gn"), flag=flag) == gn
    assert value(expression(lines, "BA_shg1_gp"), flag=flag) == gp
    devices = {line.split()[0]: line.split()[1:6] for line in lines if line.startswith("X")}
    assert devices == {"XSN_shg1": ["pp1", "gn_shg1", "pn2", "0", "sky130_fd_pr__nfet_01v8"],
                       "XSP_shg1": ["pp1", "gp_shg1", "pn2", "vdd", "sky130_fd_pr__pfet_01v8"]}
    assert widths(lines) == {"XSN_shg1": regulation.SHARE_NMOS,
                             "XSP_shg1": regulation.SHARE_PMOS}


# recovery

STEP = 0.1e-6
GRID = [index * STEP for index in range(101)]
BAND = 0.05
# the last window begins on the sample at 8 us
END = GRID[80] + regulation.WINDOW


def settling(outside=(), level=5.0):
    values = [level] * len(GRID)
    for index, offset in outside:
        values[index] = level + offset
    return waves(GRID, vload=values)


def test_recovery_of_a_node_that_settles():
    table = settling([(20, 0.2), (35, -0.1), (40, 0.06)])
    assert regulation.recovery(table, "vload", 1e-6, END, BAND) == pytest.approx(3e-6)


def test_recovery_of_a_node_always_inside_the_band():
    assert regulation.recovery(settling([(5, 0.2)]), "vload", 1e-6, END, BAND) == 0.0


@pytest.mark.parametrize("index", [80, 95])
def test_recovery_of_a_node_outside_the_band_in_the_last_window(index):
    assert END - regulation.WINDOW == GRID[80]
    table = settling([(20, 0.2), (index, 0.1)])
    assert regulation.recovery(table, "vload", 1e-6, END, BAND) is None


def test_recovery_just_before_the_last_window():
    table = settling([(79, 0.1)])
    assert regulation.recovery(table, "vload", 1e-6, END, BAND) == pytest.approx(6.9e-6)


@pytest.mark.parametrize("offset, expected", [(BAND - 1e-6, 0.0), (-(BAND - 1e-6), 0.0),
                                              (BAND + 1e-6, 2e-6), (-(BAND + 1e-6), 2e-6)])
def test_recovery_band_edges(offset, expected):
    table = settling([(30, offset)])
    assert regulation.recovery(table, "vload", 1e-6, END, BAND) == pytest.approx(expected)


def test_recovery_band_is_about_the_final_mean():
    table = settling([(30, 0.04)], level=4.9)
    assert regulation.recovery(table, "vload", 1e-6, END, BAND) == 0.0
    table = waves(GRID, vload=[5.0] * 60 + [4.9] * 41)
    assert regulation.recovery(table, "vload", 1e-6, END, BAND) == pytest.approx(4.9e-6)


@pytest.mark.parametrize("begin, end", [(10e-6, 10e-6), (2e-6, 8e-6)],
                         ids=["empty part", "no samples"])
def test_recovery_of_a_part_without_samples_fails(begin, end):
    # samples only at both ends, so a part of 6 us in between holds none
    sparse = waves([0.0, 1e-6, 9e-6, 10e-6], vload=[5.2, 5.0, 5.0, 5.0])
    with pytest.raises(ValueError):
        regulation.recovery(sparse, "vload", begin, end, BAND)
    if begin < end:
        assert end - begin >= regulation.WINDOW
        assert sparse.mean("v(vload)", end - regulation.WINDOW, end) == pytest.approx(5.0)


@pytest.mark.parametrize("length, fails", [(regulation.WINDOW * (1 - 1e-9), True),
                                           (regulation.WINDOW, False)],
                         ids=["just short", "one window"])
def test_recovery_needs_a_part_of_one_window(length, fails):
    begin = 2e-6
    end = begin + length
    assert (end - begin < regulation.WINDOW) == fails
    if fails:
        with pytest.raises(ValueError, match="from 2.000 us"):
            regulation.recovery(settling(), "vload", begin, end, BAND)
    else:
        # the last window is then the whole part
        assert regulation.recovery(settling(), "vload", begin, end, BAND) == 0.0
        assert regulation.recovery(settling([(21, 0.2)]), "vload", begin, end, BAND) is None


def test_recovery_of_a_missing_node_fails():
    with pytest.raises(KeyError):
        regulation.recovery(settling(), "vp", 1e-6, 10e-6, BAND)


# least delivered current

RAMP = [index * 0.01e-6 for index in range(101)]


def ramp(slope):
    # a source delivers current out of its positive terminal, a negative i()
    return currents(RAMP, vvp=[-(50e-6 + slope * at) for at in RAMP])


@pytest.mark.parametrize("slope, mid", [(10.0, 0.125e-6), (-10.0, 0.875e-6)])
def test_least_delivered_takes_the_least_step(slope, mid):
    table = ramp(slope)
    least = regulation.least_delivered(table, "i(vvp)", 0.0, 1e-6, 0.25e-6)
    assert least == pytest.approx(50e-6 + slope * mid)


@pytest.mark.parametrize("first, second", [(40e-6, 60e-6), (60e-6, 40e-6)])
def test_least_delivered_of_two_unequal_steps(first, second):
    time = [0.0, 0.5e-6 - 1e-12, 0.5e-6, 1e-6]
    table = currents(time, vvp=[-first, -first, -second, -second])
    least = regulation.least_delivered(table, "i(vvp)", 0.0, 1e-6, 0.5e-6)
    assert least == pytest.approx(min(first, second), rel=1e-5)


def test_least_delivered_spreads_a_remainder_over_the_steps():
    # 0.9 us in 0.25 us steps is three steps of 0.3 us
    least = regulation.least_delivered(ramp(10.0), "i(vvp)", 0.0, 0.9e-6, 0.25e-6)
    assert least == pytest.approx(50e-6 + 10.0 * 0.15e-6)


@pytest.mark.parametrize("end", [0.2e-6, 0.25e-6 - 1e-12])
def test_least_delivered_takes_a_short_part_whole(end):
    table = ramp(10.0)
    least = regulation.least_delivered(table, "i(vvp)", 0.0, end, 0.25e-6)
    assert least == pytest.approx(50e-6 + 10.0 * end / 2)


@pytest.mark.parametrize("begin, end", [(0.5e-6, 0.5e-6), (0.5e-6, 0.4e-6)])
def test_least_delivered_of_an_empty_part_fails(begin, end):
    with pytest.raises(ValueError, match=f"from 0.500 us to {end * 1e6:.3f} us"):
        regulation.least_delivered(ramp(10.0), "i(vvp)", begin, end, 0.25e-6)


def test_least_delivered_outside_the_run_fails():
    with pytest.raises(ValueError):
        regulation.least_delivered(ramp(10.0), "i(vvp)", 0.5e-6, 1.5e-6, 0.25e-6)
    with pytest.raises(KeyError):
        regulation.least_delivered(ramp(10.0), "i(vdd)", 0.0, 1e-6, 0.25e-6)


@pytest.mark.parametrize("step", [-0.25e-6, 0.0, math.nan], ids=["negative", "zero", "nan"])
def test_least_delivered_refuses_a_step_that_is_not_positive(step):
    with pytest.raises(ValueError, match="no steps"):
        regulation.least_delivered(ramp(10.0), "i(vvp)", 0.0, 1e-6, step)


def test_least_delivered_takes_a_short_positive_step():
    # 0.01 us steps from 0.2 us: the first holds the least of the ramp
    least = regulation.least_delivered(ramp(10.0), "i(vvp)", 0.2e-6, 1e-6, 0.01e-6)
    assert least == pytest.approx(50e-6 + 10.0 * 0.205e-6)


# extremes

TIME = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]


@pytest.mark.parametrize("values", [[5.0, 4.9, 5.2, 5.0, 5.0], [5.0, 5.2, 4.9, 5.0, 5.0]])
def test_extremes(values):
    table = waves(TIME, vload=values)
    least, greatest, mean = regulation.extremes(table, "vload", 0.0, 4e-6)
    assert (least, greatest) == (4.9, 5.2)
    assert mean == pytest.approx(table.mean("v(vload)", 0.0, 4e-6))
    assert regulation.extremes(table, "vload", 3e-6, 4e-6)[:2] == (5.0, 5.0)


def test_extremes_leave_out_the_end_sample():
    table = waves(TIME, vload=[5.0, 5.0, 5.0, 5.0, 6.0])
    assert regulation.extremes(table, "vload", 0.0, 4e-6)[1] == 5.0


def test_extremes_of_an_empty_window_name_both_ends():
    with pytest.raises(ValueError) as error:
        regulation.extremes(waves(TIME, vload=[5.0] * 5), "vload", 3.5e-6, 3.9e-6)
    assert str(error.value) == "no samples of vload from 3.500 us to 3.900 us"


def test_extremes_of_a_missing_node_fail():
    with pytest.raises(KeyError):
        regulation.extremes(waves(TIME, vload=[5.0] * 5), "vp", 0.0, 4e-6)


# supply currents

PP1_INPUT = [("i(va_pp1_n)", "an_pp1")]


def test_supply_currents_are_positive_when_delivered():
    time = [0.0, 1e-6, 2e-6]
    table = currents(time, vdd=[-2e-6] * 3, vvp=[1e-6] * 3, vrun=[-0.5e-6] * 3,
                     va_pp1_n=[-3e-6] * 3, vsout=[-20e-6] * 3)
    table.columns["v(an_pp1)"] = array("d", [1.8] * 3)
    found = regulation.supply_currents(table, PP1_INPUT, 0.0, 2e-6)
    assert found == {"vdd": pytest.approx(2e-6), "vvp": pytest.approx(-1e-6),
                     "vrun": pytest.approx(0.5e-6), "driver inputs": pytest.approx(3e-6)}


def input_waves():
    """Two driver inputs over 3 us: an_ph1 is high, low and high again, and gives 2 uA while
    high and takes it back while low; b_ph1 stays low and rings once in the middle."""
    time = [0.0, 1e-6, 1e-6 + 1e-15, 2e-6, 2e-6 + 1e-15, 3e-6]
    table = currents(time, vdd=[0.0] * 6, vvp=[0.0] * 6, vrun=[0.0] * 6,
                     va_ph1_n=[-2e-6, -2e-6, 2e-6, 2e-6, -2e-6, -2e-6],
                     vb_ph1=[0.0, 0.0, -3e-6, 3e-6, 0.0, 0.0])
    table.columns["v(an_ph1)"] = array("d", [1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    table.columns["v(b_ph1)"] = array("d", [0.0] * 6)
    return table


def test_supply_currents_give_the_driver_inputs_by_level():
    sources = [("i(va_ph1_n)", "an_ph1"), ("i(vb_ph1)", "b_ph1")]
    found = regulation.supply_currents(input_waves(), sources, 0.0, 3e-6)
    assert found["driver inputs"] == pytest.approx(4e-6 / 3, rel=1e-6)
    # the ring alone, while its level is low, counts nothing
    table = input_waves()
    del table.columns["i(va_ph1_n)"]
    found = regulation.supply_currents(table, sources[1:], 0.0, 3e-6)
    assert found["driver inputs"] == pytest.approx(0.0, abs=1e-15)


def test_supply_currents_read_the_level_of_the_driven_node():
    # i(va_ph1_n) drives an_ph1, not a_ph1_n as its name alone would say
    with pytest.raises(KeyError):
        regulation.supply_currents(input_waves(), [("i(va_ph1_n)", "a_ph1_n")], 0.0, 3e-6)
    with pytest.raises(ValueError):
        regulation.supply_currents(input_waves(), [], 0.0, 3e-6)
    table = input_waves()
    table.columns["v(a_ph1_n)"] = array("d", [0.0] * 6)
    found = regulation.supply_currents(table, [("i(vb_ph1)", "b_ph1")], 0.0, 3e-6)
    assert found["driver inputs"] == pytest.approx(0.0, abs=1e-15)


def test_supply_currents_need_every_supply():
    table = currents([0.0, 1e-6], vdd=[-2e-6] * 2, vvp=[-1e-6] * 2, va_pp1_n=[-3e-6] * 2)
    table.columns["v(an_pp1)"] = array("d", [1.8] * 2)
    with pytest.raises(KeyError):
        regulation.supply_currents(table, PP1_INPUT, 0.0, 1e-6)


def test_supply_currents_need_the_level_of_each_driver_input():
    time = [0.0, 1e-6]
    table = currents(time, vdd=[-2e-6] * 2, vvp=[-1e-6] * 2, vrun=[0.0] * 2,
                     va_pp1_n=[-3e-6] * 2)
    with pytest.raises(KeyError):
        regulation.supply_currents(table, PP1_INPUT, 0.0, 1e-6)


def test_supply_currents_need_the_current_of_each_driver_input():
    time = [0.0, 1e-6]
    table = currents(time, vdd=[-2e-6] * 2, vvp=[-1e-6] * 2, vrun=[0.0] * 2)
    table.columns["v(an_pp1)"] = array("d", [1.8] * 2)
    with pytest.raises(KeyError):
        regulation.supply_currents(table, PP1_INPUT, 0.0, 1e-6)


@pytest.mark.parametrize("window", [(3.5e-6, 4e-6), (2e-6, 2e-6)], ids=["after the run", "empty"])
def test_supply_currents_outside_the_run_fail(window):
    with pytest.raises(ValueError):
        regulation.supply_currents(input_waves(), [("i(va_ph1_n)", "an_ph1"),
                                                   ("i(vb_ph1)", "b_ph1")], *window)


# corners

def test_corner_by_name():
    assert regulation.corner_by_name("fs_high_hot") == ("fs_high_hot", "fs", 125, 1.98, "high",
                                                        1.212)
    assert [regulation.corner_by_name(name)[0] for name in regulation.SCREEN] == list(
        regulation.SCREEN)


def test_corner_by_name_refuses_an_unknown_corner():
    with pytest.raises(ValueError, match="nokit_corner.*tt, ss_low_cold"):
        regulation.corner_by_name("nokit_corner")


def test_corner_lines_include_the_passives_only_off_nominal():
    combined = regulation.COMBINED
    assert regulation.corner_lines(TT) == [f".lib {combined}/sky130.lib.spice tt", ".temp 27"]
    assert regulation.corner_lines(SS) == [
        f".lib {combined}/sky130.lib.spice ss",
        f".include {regulation.MODELS}/parameters_cap_low.spice", ".temp -40"]
    for corner in regulation.CORNERS:
        lines = regulation.corner_lines(corner)
        assert any(line.endswith(f"parameters_cap_{corner[4]}.spice") for line in lines) == (
            corner[4] != "nom")


def test_corner_lines_refuse_a_short_corner():
    with pytest.raises(ValueError):
        regulation.corner_lines(TT[:5])


# deck

def built(name="amplitude_40mhz", corner=TT, text=None, path=EXTRACTED):
    entry = TEST_CANDIDATES.get(name) or regulation.CANDIDATES[name]
    point = regulation.candidate_point(entry)
    return regulation.build(entry, point, corner, EXTRACTED.read_text() if text is None else text,
                            path)


def save_words(deck):
    lines = deck.splitlines()
    save = next(line for line in lines if line.startswith("save ")).split()[1:]
    data = next(line for line in lines if line.startswith("wrdata ")).split()
    assert data[1] == regulation.WAVES
    assert data[2:] == save
    return save


@pytest.mark.parametrize("name, corner", [("amplitude_40mhz", TT), ("amplitude_40mhz", SS),
                                          ("amplitude_40mhz_recycled", SS),
                                          ("skip_40mhz", TT)])
def test_built_deck(name, corner):
    deck, header, devices, sources, times = built(name, corner)
    lines = deck.splitlines()
    assert "@" not in deck
    assert lines[0].startswith("* regulation")
    for line in regulation.corner_lines(corner):
        assert line in lines
    assert f".include {EXTRACTED}" in lines
    assert ".include pump5v_header.spice" in lines
    assert f"tran 1n {times.stop:.6e} 0" in lines
    assert times == regulation.timing(40e6)
    assert "XCORE vin vout ph1 ph2 pn1 pn2 pp1 pp2 0 pump5v_core" in lines
    assert "XH vp vhead run vdd 0 pump5v_header" in lines
    assert sum(line.startswith(("DPW", "DNW")) for line in lines) == 6
    assert ".subckt pump5v_header" in header.lower()
    assert any(isinstance(device, Mos) and device.name == "xdn_ph1" for device in devices)
    assert ("diode", "well_ps2dn", "0", "vout") in devices
    assert ("i(va_ph1_n)", "an_ph1") in sources and ("i(vb_ph1)", "b_ph1") in sources


@pytest.mark.parametrize("name, count", [("amplitude_40mhz", 14),
                                         ("amplitude_40mhz_recycled", 20)])
def test_built_deck_saves_every_driver_input(name, count):
    deck, _, _, sources, _ = built(name)
    inputs = [line.split()[:2] for line in deck.splitlines() if line.startswith(("VA_", "VB_"))]
    assert len(inputs) == count
    assert sources == [(f"i({source_name.lower()})", node) for source_name, node in inputs]
    save = save_words(deck)
    for column, node in sources:
        assert column in save
        assert f"v({node})" in save
    for supply in ("vdd", "vvp", "vrun", "vsin", "vsout"):
        assert f"i({supply})" in save
    for node in ("vload", "vp", "vc", "f", "q", "r", "xcore.v1", "an_ph1", "ap_pp1"):
        assert f"v({node})" in save


def deck_nets(deck, devices):
    nets = set(measure.nodes_of(devices))
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0].upper() in "VBCR":
            nets.update(word.lower() for word in words[1:3])
        if words and words[0][0].upper() == "A":
            nets.update(word.strip("[]").lower() for word in words[1:-1])
    return nets


@pytest.mark.parametrize("name", [
    "amplitude_40mhz", "amplitude_40mhz_recycled",
    "skip_40mhz",
])
def test_built_deck_saves_only_its_own_nodes(name):
    deck, _, devices, _, _ = built(name)
    nets = deck_nets(deck, devices)
    sources = {line.split()[0].lower() for line in deck.splitlines()
               if line[:1].upper() == "V"}
    missing = [word for word in save_words(deck)
               if word[2:-1] not in (nets if word.startswith("v(") else sources)]
    assert missing == []


def test_built_deck_refuses_a_netlist_without_the_core():
    text = (CASES / "core_missing_subckt.spice").read_text()
    with pytest.raises(ValueError):
        built(text=text, path=CASES / "core_missing_subckt.spice")


def test_built_deck_refuses_other_ports():
    text = EXTRACTED.read_text().replace("PP1 PP2 VSS", "PP2 PP1 VSS", 1)
    with pytest.raises(ValueError, match="pp2 pp1 vss, not"):
        built(text=text)
    text = EXTRACTED.read_text().replace("PP1 PP2 VSS", "PP1 PP2", 1)
    with pytest.raises(ValueError):
        built(text=text)


def test_built_deck_refuses_a_garbled_netlist():
    with pytest.raises(ValueError):
        built(text=(CASES / "core_garbled.spice").read_text())


@pytest.mark.parametrize("cell", ["pump5v_header", "PUMP5V_HEADER"])
def test_built_deck_refuses_a_netlist_with_its_own_header(cell):
    text = EXTRACTED.read_text() + f".subckt {cell} VP VHEAD RUN VDD VSS\n.ends\n"
    with pytest.raises(ValueError, match="holds pump5v_header"):
        built(text=text)


@pytest.mark.parametrize("name", ["amplitude_40mhz", "skip_40mhz"])
def test_built_deck_saves_the_integrator_only_for_the_amplitude_loop(name):
    deck, _, _, _, _ = built(name)
    assert ("v(vi)" in save_words(deck)) == (name.startswith("amplitude"))
    assert any(line.startswith("Cvi ") for line in deck.splitlines()) == (
        name.startswith("amplitude"))


def test_first_control_deck_differs_from_the_baseline_only_in_its_control():
    first = set(built(FIRST)[0].splitlines())
    baseline = set(built()[0].splitlines())
    assert {line.split()[0] for line in first - baseline} == {
        "Bvi", "BVP", "VCLOCK", "VHOLD", "VLOST", "VLOSTD", "BRUN"}
    assert {line.split()[0] for line in baseline - first} == {
        "Bvi", "BVP", "VCLOCK", "VHOLD", "VLOST", "VLOSTD", "VKEEP", "BRUN"}


def test_circuit_lines():
    times = regulation.timing(40e6)
    ports = ["vin", "vout", "ph1", "ph2", "pn1", "pn2", "pp1", "pp2", "vss"]
    lines = regulation.circuit(candidate(recycle=True, tank=20e-12), POINT, times, SS, ports,
                               ["DPW1 vin xcore.v1 well_pw2dn area=1 pj=4"])
    assert "CTANK vload vdd 2e-11" in lines
    assert "VDD vdd 0 1.62" in lines
    assert lines[-1] == "DPW1 vin xcore.v1 well_pw2dn area=1 pj=4"
    for name in ("XSN_shp", "XSP_shg1", "XSN_shg2", "XDN_ph1", "XDP_pn2"):
        assert any(line.startswith(name + " ") for line in lines), name
    assert not any(line.startswith("XSN") for line in regulation.circuit(
        candidate(), POINT, times, SS, ports, []))


def test_device_and_input_lines():
    lines = ["* drivers", "VDD vdd 0 1.8", "BA_ph1_n na_ph1_n 0 V = 1.8",
             "VA_ph1_n an_ph1 na_ph1_n 0", "VB_ph1 b_ph1 nb_ph1 0", "Cvc vc 0 1n",
             "XDN_ph1 ph1 an_ph1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15",
             "ABRIDGE [rq cmp slot] [rq_d cmp_d slot_d] adc_slot",
             "DPW1 vin xcore.v1 well_pw2dn area=1 pj=4", "VSIN vhead vin 0"]
    assert regulation.device_lines(lines) == [lines[6], lines[8]]
    assert regulation.input_names(lines) == ["i(va_ph1_n)", "i(vb_ph1)"]
    assert regulation.input_sources(lines) == [("i(va_ph1_n)", "an_ph1"), ("i(vb_ph1)", "b_ph1")]
    assert regulation.input_sources([line.lower() for line in lines]) == [
        ("i(va_ph1_n)", "an_ph1"), ("i(vb_ph1)", "b_ph1")]


@pytest.mark.parametrize("amplitude", [True, False])
def test_save_names(amplitude):
    devices = [Mos("xdn_ph1", "sky130_fd_pr__nfet_01v8", "ph1", "an_ph1", "0", "0"),
               ("diode", "well_pw2dn", "vin", "xcore.v1")]
    names = regulation.save_names(devices, amplitude)
    nodes = [name[2:-1] for name in names if name.startswith("v(")]
    expected = {"ph1", "an_ph1", "vin", "xcore.v1", "vout", "vload", "vp", "vhead", "vc", "f",
                "q", "r"}
    assert nodes == sorted(expected | ({"vi"} if amplitude else set()))
    assert names[len(nodes):] == ["i(vdd)", "i(vvp)", "i(vrun)", "i(vsin)", "i(vsout)"]


# points and runs

def test_candidate_point_needs_header_and_drive():
    with pytest.raises(ValueError, match="header"):
        regulation.candidate_point(candidate(point="tests/cases/stage_point.toml"))


def test_run_corner_needs_the_extracted_core(tmp_path, monkeypatch):
    monkeypatch.setattr(regulation, "EXTRACTED", tmp_path)
    monkeypatch.setattr(regulation, "run_deck", no_run)
    with pytest.raises(FileNotFoundError):
        regulation.run_corner("amplitude_40mhz", candidate(), TT, tmp_path / "run")


def no_run(*args):
    raise AssertionError("ngspice must not run")


def reuse_folder(tmp_path, monkeypatch, deck=None, waves_text=None):
    monkeypatch.setattr(regulation, "EXTRACTED", tmp_path / "extracted")
    monkeypatch.setattr(regulation, "run_deck", no_run)
    netlist = tmp_path / "extracted" / "four_phase_40mhz" / "pump5v_core.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(EXTRACTED.read_text())
    text, _, _, _, times = regulation.build(candidate(), POINT, TT, netlist.read_text(),
                                            netlist)
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "regulation.sp").write_text(text if deck is None else deck)
    (folder / "wall_s").write_text("12.5\n")
    if waves_text is not None:
        (folder / regulation.WAVES).write_text(waves_text)
    return folder, times


def test_run_corner_reuse_refuses_another_deck(tmp_path, monkeypatch):
    folder, _ = reuse_folder(tmp_path, monkeypatch, deck="* another deck\n")
    with pytest.raises(ValueError, match="not this candidate's"):
        regulation.run_corner("amplitude_40mhz", candidate(), TT, folder, reuse=True)


def test_run_corner_reuse_refuses_waves_short_of_the_stop(tmp_path, monkeypatch):
    folder, times = reuse_folder(tmp_path, monkeypatch,
                                 waves_text="time v(vload)\n0 0\n1e-6 1\n")
    with pytest.raises(ValueError, match="before the stop"):
        regulation.run_corner("amplitude_40mhz", candidate(), TT, folder, reuse=True)


# measurement

@pytest.mark.parametrize("short", [2 * measure.EPSILON, 1e-6])
def test_measure_run_refuses_waves_that_end_before_the_stop(short):
    times = regulation.timing(40e6)
    table = waves([0.0, times.stop / 2, times.stop - short], vload=[0.0, 5.0, 5.0])
    with pytest.raises(ValueError, match="before the stop"):
        regulation.measure_run(table, [], [], times, 5.0)


def test_measure_run_past_the_end_check_needs_its_columns():
    times = regulation.timing(40e6)
    table = waves([0.0, times.stop / 2, times.stop - 0.5 * measure.EPSILON],
                  vload=[0.0, 5.0, 5.0])
    with pytest.raises(KeyError):
        regulation.measure_run(table, [], [], times, 5.0)


def synthetic_run(times):
    """Waves of a run: VOUT ramps to 5 V in 10 us, peaks once after the release and dips once
    under 100 uA, where a driver's drain is also forward-biased once."""
    step = 0.05e-6
    time = [index * step for index in range(int(times.stop / step) + 1)]
    if time[-1] < times.stop:
        time.append(times.stop)

    def at(moment):
        return min(range(len(time)), key=lambda index: abs(time[index] - moment))

    vload = [min(5.0, max(0.0, 5.0 * (moment - times.enable) / 10e-6)) for moment in time]
    vload[at(times.release + 1e-6)] = 5.1
    vload[at(times.overload + 1e-6)] = 4.8
    drain = [1.0] * len(time)
    drain[at(times.overload + 2e-6)] = -0.6
    count = len(time)
    table = waves(time, vload=vload, vdd=[1.8] * count, vp=[1.5] * count, ph1=drain,
                  an_ph1=[0.0] * count, vin=[0.0] * count, gate=[0.0] * count, f=[1.0] * count,
                  **{"i(vvp)": [-100e-6] * count, "i(vdd)": [-20e-6] * count,
                     "i(vrun)": [0.0] * count, "i(vsout)": [20e-6] * count})
    return table, time[at(times.release + 1e-6)]


def test_measure_run_on_synthetic_waves():
    times = regulation.timing(40e6)
    table, peak_at = synthetic_run(times)
    devices = [Mos("xdn_ph1", "sky130_fd_pr__nfet_01v8", "ph1", "an_ph1", "0", "0"),
               Mos("xcore.x0", "sky130_fd_pr__nfet_g5v0d10v5", "vload", "gate", "vin", "vin")]
    table.columns["i(va_ph1_n)"] = array("d", [0.0] * len(table.time))
    figures, details = regulation.measure_run(table, devices, [("i(va_ph1_n)", "an_ph1")], times,
                                              5.0)
    assert figures["unloaded_v"] == pytest.approx(5.0)
    assert figures["ripple_mv"] == pytest.approx(0.0)
    assert figures["t90_us"] == pytest.approx(9.0, abs=0.06)
    assert figures["release_peak_v"] == figures["peak_v"] == 5.1
    assert figures["startup_peak_v"] == 5.0
    assert figures["overload_min_v"] == 4.8
    assert figures["fwd_max_v"] == pytest.approx(0.6)
    assert figures["fwd_outside_overload_v"] == 0.0
    assert figures["fwd_overload_v"] == pytest.approx(0.6)
    assert figures["fwd_load_v"] == 0.0
    assert details["worst"][4] == "100 uA"
    assert figures["mim_max_v"] == pytest.approx(5.1 - 1.8)
    assert figures["oxide_max_v"] == 5.1
    assert figures["oxide_lv_max_v"] == 1.0
    assert figures["iin_ua"] == pytest.approx(120.0)
    assert figures["iin_rail_ua"] == pytest.approx(100.0)
    assert figures["iin_vdd_ua"] == pytest.approx(20.0)
    assert figures["iin_inputs_ua"] == 0.0
    assert figures["iout_ua"] == pytest.approx(20.0)
    assert figures["vp_load_v"] == pytest.approx(1.5)
    assert figures["vp_unloaded_v"] == pytest.approx(1.5)
    assert figures["fired_fraction"] == pytest.approx(1.0)
    assert figures["fwd_steady_v"] == 0.0
    assert figures["sim_us"] == pytest.approx(times.stop * 1e6)
    assert figures["recovery_release_us"] == pytest.approx((peak_at - times.release) * 1e6)
    for name in ("100ua", "en_off", "clk_loss"):
        assert figures[f"recovery_{name}_us"] == 0.0
    assert details["parts"]["idle"]["rail_least"] == pytest.approx(100e-6)


def test_measure_run_counts_each_driver_input_while_its_level_is_high():
    times = regulation.timing(40e6)
    table, _ = synthetic_run(times)
    count = len(table.time)
    devices = [Mos("xdn_ph1", "sky130_fd_pr__nfet_01v8", "ph1", "an_ph1", "0", "0"),
               Mos("xcore.x0", "sky130_fd_pr__nfet_g5v0d10v5", "vload", "gate", "vin", "vin")]
    table.columns["i(va_pp1_n)"] = array("d", [-2e-6] * count)
    with pytest.raises(ValueError):
        regulation.measure_run(table, devices, [], times, 5.0)
    with pytest.raises(KeyError):
        regulation.measure_run(table, devices, [("i(va_pp1_n)", "a_pp1_n")], times, 5.0)
    table.columns["v(an_pp1)"] = array("d", [1.8] * count)
    figures, details = regulation.measure_run(table, devices, PP1_INPUT, times, 5.0)
    assert figures["iin_inputs_ua"] == pytest.approx(2.0)
    assert figures["iin_ua"] == pytest.approx(122.0)
    assert figures["iin_unloaded_ua"] == pytest.approx(122.0)
    assert details["supplies"]["driver inputs"] == pytest.approx(2e-6)


# the overload's end and the steady windows

SYNTHETIC_DEVICES = [Mos("xdn_ph1", "sky130_fd_pr__nfet_01v8", "ph1", "an_ph1", "0", "0"),
                     Mos("xcore.x0", "sky130_fd_pr__nfet_g5v0d10v5", "vload", "gate", "vin", "vin")]
SUBSTRATE = "n+ in substrate"


def quiet_run(times):
    """The synthetic run with no forward bias anywhere: the drain of xdn_ph1 stays at 1 V."""
    table, _ = synthetic_run(times)
    table.columns["v(ph1)"] = array("d", [1.0] * len(table.time))
    table.columns["i(va_ph1_n)"] = array("d", [0.0] * len(table.time))
    return table


def first_from(table, moment):
    """Index of the first sample at or after a moment."""
    return next(index for index, at in enumerate(table.time) if at >= moment)


def bias(table, index, value):
    """Forward-bias the drain of xdn_ph1 by value at one sample."""
    table.columns["v(ph1)"][index] = -value


def dip(table, begin, end, level=4.8):
    """VOUT at level over [begin, end]; the index of the last sample of the dip."""
    column = table.v("vload")
    inside = [index for index, at in enumerate(table.time) if begin <= at <= end]
    for index in inside:
        column[index] = level
    return inside[-1]


def measured(table, times):
    return regulation.measure_run(table, SYNTHETIC_DEVICES, [("i(va_ph1_n)", "an_ph1")], times,
                                  5.0)


@pytest.mark.parametrize("during, after", [(0.4, 0.3), (0.3, 0.4)])
def test_measure_run_overload_lasts_until_vout_recovers(during, after):
    times = regulation.timing(40e6)
    table = quiet_run(times)
    last = dip(table, times.returned, times.returned + 3e-6)
    bias(table, last - 1, during)
    bias(table, last + 1, after)
    figures, details = measured(table, times)
    assert figures["recovery_100ua_us"] == pytest.approx(
        (table.time[last] - times.returned) * 1e6)
    assert figures["fwd_outside_overload_v"] == pytest.approx(after)
    # "back to 20 uA" stays a part of the overload, so the later sample counts there too
    assert figures["fwd_overload_v"] == pytest.approx(max(during, after))
    assert figures["fwd_max_v"] == pytest.approx(max(during, after))
    value, _, at = details["forward"][("recovered at 20 uA", SUBSTRATE)]
    assert (value, at) == (pytest.approx(after), table.time[last + 1])


@pytest.mark.parametrize("leaving, back", [(0.4, 0.3), (0.3, 0.4)])
def test_measure_run_recovery_within_the_tail_counts_from_back_to_20ua(leaving, back):
    times = regulation.timing(40e6)
    begin = dict((name, start) for name, start, _ in times.parts())["back to 20 uA"]
    table = quiet_run(times)
    last = dip(table, times.returned, times.returned + 0.1e-6)
    first = first_from(table, begin)
    assert table.time[last] < table.time[first - 1] < begin
    bias(table, first - 1, leaving)
    bias(table, first, back)
    figures, _ = measured(table, times)
    assert 0 < figures["recovery_100ua_us"] < regulation.OVERLOAD_TAIL * 1e6
    assert figures["fwd_outside_overload_v"] == pytest.approx(back)
    assert figures["fwd_overload_v"] == pytest.approx(max(leaving, back))


@pytest.mark.parametrize("elsewhere, recovered", [(0.4, 0.3), (0.3, 0.4)])
def test_measure_run_outside_the_overload_takes_the_worst_of_the_parts_and_the_recovered_span(
        elsewhere, recovered):
    times = regulation.timing(40e6)
    table = quiet_run(times)
    last = dip(table, times.returned, times.returned + 3e-6)
    bias(table, first_from(table, times.on + 5e-6), elsewhere)
    bias(table, last + 1, recovered)
    figures, _ = measured(table, times)
    assert figures["fwd_outside_overload_v"] == pytest.approx(max(elsewhere, recovered))
    assert figures["fwd_overload_v"] == pytest.approx(recovered)


@pytest.mark.parametrize("elsewhere, back", [(0.4, 0.3), (0.3, 0.4)])
def test_measure_run_that_never_recovers_keeps_back_to_20ua_in_the_overload(elsewhere, back):
    times = regulation.timing(40e6)
    table = quiet_run(times)
    dip(table, times.off - 1e-6, times.off - 1e-6)
    bias(table, first_from(table, times.on + 5e-6), elsewhere)
    bias(table, first_from(table, times.returned + 5e-6), back)
    figures, details = measured(table, times)
    assert figures["recovery_100ua_us"] is None
    assert not any(part == "recovered at 20 uA" for part, _ in details["forward"])
    assert figures["fwd_outside_overload_v"] == pytest.approx(elsewhere)
    assert figures["fwd_overload_v"] == pytest.approx(back)


@pytest.mark.parametrize("before, inside", [(0.4, 0.3), (0.3, 0.4)])
def test_measure_run_steady_forward_bias_over_the_last_window_at_20ua(before, inside):
    times = regulation.timing(40e6)
    table = quiet_run(times)
    first = first_from(table, times.release - regulation.WINDOW)
    bias(table, first - 1, before)
    bias(table, first, inside)
    figures, _ = measured(table, times)
    assert figures["fwd_steady_v"] == pytest.approx(inside)
    assert figures["fwd_load_v"] == pytest.approx(max(before, inside))


def test_measure_run_steady_window_ends_at_the_release():
    times = regulation.timing(40e6)
    table = quiet_run(times)
    release = first_from(table, times.release)
    bias(table, release, 0.4)
    bias(table, release - 1, 0.2)
    figures, _ = measured(table, times)
    assert figures["fwd_steady_v"] == pytest.approx(0.2)
    assert figures["fwd_outside_overload_v"] == pytest.approx(0.4)


def test_measure_run_vp_over_the_window_before_the_load_and_the_last_at_20ua():
    times = regulation.timing(40e6)
    table = quiet_run(times)
    # a ramp's mean over a window is its value at the window's middle
    table.columns["v(vp)"] = array("d", [1.0 + 1e4 * at for at in table.time])
    figures, _ = measured(table, times)
    assert figures["vp_unloaded_v"] == pytest.approx(1.0 + 1e4 * (times.load - 1e-6), rel=1e-9)
    assert figures["vp_load_v"] == pytest.approx(1.0 + 1e4 * (times.release - 1e-6), rel=1e-9)


def test_measure_run_fired_fraction_of_slots_firing_every_other_sample():
    times = regulation.timing(40e6)
    table = quiet_run(times)
    # v(f) is 1 outside the 20 uA part, 0 and 1 by turns in it
    table.columns["v(f)"] = array("d", [index % 2 if times.load <= at < times.release else 1.0
                                        for index, at in enumerate(table.time)])
    figures, _ = measured(table, times)
    step = table.time[1] - table.time[0]
    assert figures["fired_fraction"] == pytest.approx(0.5, abs=step / regulation.WINDOW)


@pytest.mark.parametrize("level", [0.5, 0.0])
def test_measure_run_fired_fraction_of_a_level(level):
    times = regulation.timing(40e6)
    table = quiet_run(times)
    table.columns["v(f)"] = array("d", [level] * len(table.time))
    assert measured(table, times)[0]["fired_fraction"] == level


def test_measure_run_fired_fraction_leaves_out_the_samples_before_the_window():
    times = regulation.timing(40e6)
    table = quiet_run(times)
    first = first_from(table, times.release - regulation.WINDOW)
    table.columns["v(f)"] = array("d", [1.0 if index < first else 0.0
                                        for index in range(len(table.time))])
    step = table.time[1] - table.time[0]
    assert measured(table, times)[0]["fired_fraction"] < step / regulation.WINDOW


def test_measure_run_needs_the_fired_column():
    times = regulation.timing(40e6)
    table = quiet_run(times)
    del table.columns["v(f)"]
    with pytest.raises(KeyError):
        measured(table, times)


# report

def report_details(times, forward):
    parts = {name: {"vout": (4.9, 5.1, 5.0), "vp": (1.2, 1.5, 1.4), "rail_least": 80e-6}
             for name, _, _ in times.parts()}
    across = {name: (5.4, "xcore.x12", begin) for name, begin, _ in times.parts()}
    window = {"mean": 5.0, "least": 4.99, "ripple": 2e-3, "drift": -1e-3}
    return {"parts": parts, "forward": forward, "oxide": across, "oxide_lv": across,
            "mim": across, "plates": {"xcore.x12": ("xcore.xs3_x1", "ph1")},
            "unloaded": window, "loaded": window,
            "supplies": {"vdd": 20e-6, "vvp": 90e-6}, "recoveries": {"release": 1.5e-6,
                                                                     "CLK restart": None}}


@pytest.mark.parametrize("forward, flagged", [(regulation.LIMIT, False),
                                              (regulation.LIMIT + 1e-4, True)])
def test_report_flags_a_forward_bias_over_the_limit(forward, flagged):
    times = regulation.timing(40e6)
    entries = {("20 uA", "n+ in p-well"): (forward, "xcore.xs2_x1", 40e-6)}
    figures = {"iin_ua": 110.0, "t90_us": None, "fwd_max_v": forward}
    text = regulation.report(TT, times, figures, report_details(times, entries))
    lines = text.splitlines()
    line = next(line for line in lines if "fwd n+ in p-well" in line)
    assert line.endswith("OVER") == flagged
    assert "  recovery after release: 1.500 us" in lines
    assert "  recovery after CLK restart: not within the band" in lines
    assert "  t90_us = not reached" in lines
    assert "    across a MIM           5.400 V at xcore.x12 (xcore.xs3_x1 to ph1), 0.0000 us" \
        in lines


# the command

def test_main_refuses_an_unknown_candidate(tmp_path, capsys):
    with pytest.raises(SystemExit) as error:
        regulation.main(["nokit_candidate", "--build", str(tmp_path)])
    assert error.value.code != 0
    assert "nokit_candidate" in capsys.readouterr().err


def test_main_refuses_an_unknown_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(regulation, "run_corner", no_run)
    with pytest.raises(ValueError, match="nokit_corner"):
        regulation.main(["amplitude_40mhz", "--corners", "tt,nokit_corner",
                         "--build", str(tmp_path)])
    assert not any(tmp_path.iterdir())


# where a junction figure falls in the slot schedule

def slot_waves(r, q, f):
    times = regulation.timing(40e6)
    return times, waves([0.0, times.stop], r=[r, r], q=[q, q], f=[f, f])


@pytest.mark.parametrize("into, edge", [
    (0.5e-9, "0.50 ns after the pump edge"),
    (1.5e-9 + 0.25e-9, "0.25 ns after its window opened"),
    (12.5e-9 - 1.5e-9 + 0.75e-9, "0.75 ns after its window closed")])
def test_slot_label_names_the_last_edge(into, edge):
    times, table = slot_waves(1.0, 1.0, 1.0)
    at = 400 * times.half + into
    assert regulation.slot_label(table, times, 1.5e-9, at) == f"slot 400 (PH1 high, fired), {edge}"


@pytest.mark.parametrize("r, q, f, state", [(1.0, 0.0, 0.0, "PH2 high, skipped"),
                                            (1.0, 1.0, 0.0, "PH1 high, skipped"),
                                            (0.0, 1.0, 1.0, "phases idle")])
def test_slot_label_names_the_phase_and_whether_the_slot_fired(r, q, f, state):
    times, table = slot_waves(r, q, f)
    assert regulation.slot_label(table, times, 1.5e-9, 7 * times.half + 1e-9).startswith(
        f"slot 7 ({state}),")


def test_slot_label_needs_the_slot_registers():
    times = regulation.timing(40e6)
    with pytest.raises(KeyError):
        regulation.slot_label(waves([0.0, times.stop], r=[1, 1], q=[1, 1]), times, 1.5e-9, 1e-6)


# a rail that follows the stage step

def follow_rail(follow):
    chosen = replace(regulation.CANDIDATES["skip_20mhz_recycled_1v45"], follow=follow)
    times = regulation.timing(20e6)
    point = regulation.candidate_point(chosen)
    lines = regulation.control_lines(chosen, point, times, 1.8, 1.2)
    return next(line for line in lines if line.startswith("BVP"))


def test_rail_follows_the_stage_step():
    assert follow_rail(0.3) == ("BVP vpset 0 V = max(min(min(1.45, v(vc)), "
                                "(max(v(vload), 0) + 0.9) / 3.928), 0)")
    assert follow_rail(None) == "BVP vpset 0 V = max(min(1.45, v(vc)), 0)"


def test_the_followed_rail_keeps_one_packet_at_follow_over_the_step():
    # VP at the limit gives g VP - (VOUT - VP) / N = follow at any VOUT
    for vout in (1.0, 3.0, 5.0):
        vp = (vout + 3 * 0.3) / (1 + 3 * regulation.GAIN)
        assert regulation.GAIN * vp - (vout - vp) / 3 == pytest.approx(0.3)


@pytest.mark.parametrize("follow", [0.0, -0.3, math.nan, math.inf])
def test_candidate_refuses_a_garbled_follow(follow):
    with pytest.raises(ValueError):
        replace(regulation.CANDIDATES["skip_20mhz_recycled_1v45"], follow=follow)
