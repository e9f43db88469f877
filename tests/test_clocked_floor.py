from array import array

import pytest

from bench_modules import load

clocked = load("clocked.py")
measure = load("measure.py")

Mos = measure.Mos
THIN_N = "sky130_fd_pr__nfet_01v8"
THIN_P = "sky130_fd_pr__pfet_01v8"
THICK_N = "sky130_fd_pr__nfet_g5v0d10v5"


def columns(time, **levels):
    found = {"time": array("d", time)}
    for name, values in levels.items():
        found[name] = array("d", values if isinstance(values, list) else [values] * len(time))
    return found


# the floor part of the sequence

def test_sequence_ends_with_fire_low_on_period_boundaries():
    times = clocked.timing(20e6, 20e-6, 1.8, precharged=True)
    for at in (times.restart, times.floor, times.stop):
        assert at / times.period == pytest.approx(round(at / times.period), abs=1e-6)
    assert times.stop - times.floor == pytest.approx(clocked.FLOOR)
    assert [name for name, _, _ in times.parts()][-2:] == ["restart", "floor"]
    assert times.judged()[-1] == "floor"
    begin, end = times.floor_window()
    assert begin == pytest.approx(times.floor + clocked.FLOOR_SETTLE * times.period)
    assert end == times.stop
    assert times.restarted == times.floor


def test_sequence_without_a_floor_part():
    times = clocked.Timing(period=50e-9, enable=2e-9, ramp=0.0, off=45e-9, restart=50e-9,
                           stop=60e-9, precharged=True)
    assert [name for name, _, _ in times.parts()][-1] == "restart"
    assert times.restarted == times.stop
    with pytest.raises(ValueError, match="FIRE low"):
        times.floor_window()
    assert clocked.fire_points(times, 1.8) == [(0.0, 1.8), (60e-9, 1.8)]


def test_fire_falls_just_after_the_clock_edge_of_the_floor_part():
    times = clocked.timing(20e6, 20e-6, 1.8, precharged=True)
    points = clocked.fire_points(times, 1.8)
    low = times.floor + clocked.FIRE_DELAY
    assert points == [(0.0, 1.8), (low, 1.8), (low + clocked.CONTROL_EDGE, 0.0),
                      (times.stop, 0.0)]
    assert all(later >= earlier for (earlier, _), (later, _) in zip(points, points[1:]))


# 1.8 V nodes past their rails

def test_rail_domains_take_thin_devices_and_leave_supplies_out():
    devices = [Mos("xclk.a", THIN_P, "ph1", "up", "vp", "vp"),
               Mos("xclk.b", THIN_N, "y", "a", "0", "0"),
               Mos("xclk.c", THICK_N, "pn1", "dn", "0", "0"),
               ("res", "xclk.r", "a", "n1")]
    domains = measure.rail_domains(devices, ("vddc", "vp"), {"ph1": "vp"})
    assert domains == {"ph1": "vp", "up": "vddc", "y": "vddc", "a": "vddc"}


def test_excursion_past_either_rail_in_each_part():
    time = [0.0, 1.0, 2.0, 3.0]
    waves = measure.Waves(columns(time, **{"v(vddc)": 1.8, "v(vp)": 1.45,
                                            "v(a)": [0.0, 1.95, 0.9, 0.9],
                                            "v(ph1)": [0.0, 0.0, -0.05, 1.52]}))
    worst = measure.largest_excursion(waves, {"a": "vddc", "ph1": "vp"},
                                      [("first", 0.0, 2.0), ("second", 2.0, 4.0)])
    assert worst["first"][:2] == (pytest.approx(0.15), "a")
    assert worst["first"][2] == 1.0
    # 0.07 over VP beats 0.05 under VSS in the second part, whichever node comes first
    assert worst["second"][:2] == (pytest.approx(0.07), "ph1")
    reverse = measure.largest_excursion(waves, {"ph1": "vp", "a": "vddc"},
                                        [("first", 0.0, 2.0), ("second", 2.0, 4.0)])
    assert reverse == worst


def test_excursion_below_vss_and_a_part_without_samples():
    time = [0.0, 1.0, 2.0]
    waves = measure.Waves(columns(time, **{"v(vddc)": 1.8, "v(a)": [0.0, -0.12, 1.8]}))
    worst = measure.largest_excursion(waves, {"a": "vddc"}, [("all", 0.0, 3.0)])
    assert worst["all"][:2] == (pytest.approx(0.12), "a")
    with pytest.raises(ValueError, match="no samples"):
        measure.largest_excursion(waves, {"a": "vddc"}, [("late", 5.0, 6.0)])


def test_excursion_of_a_missing_node_fails():
    waves = measure.Waves(columns([0.0, 1.0], **{"v(vddc)": 1.8}))
    with pytest.raises(KeyError):
        measure.largest_excursion(waves, {"gone": "vddc"}, [("all", 0.0, 2.0)])


# the recycling switches

def test_share_moves_each_pulse_of_the_pair():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    waves = measure.Waves(columns(time, **{
        "v(on)": [0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0],
        "v(a)": [1.8, 1.8, 0.9, 0.9, 0.9, 0.9, 1.5, 1.5],
        "v(b)": [0.0, 0.0, 0.9, 0.9, 0.9, 0.9, 0.3, 0.3]}))
    moves = measure.share_moves(waves, "on", ("a", "b"), 1.8, 0.0, 8.0)
    # a pulse from 0.5 to 2.5 moves both by 0.9 V, one from 4.5 to 6.5 by 0.6 V
    assert moves == pytest.approx([0.5, 1 / 3])


def test_share_moves_against_a_rail_node_and_without_a_pulse():
    time = [0.0, 1.0, 2.0, 3.0]
    waves = measure.Waves(columns(time, **{
        "v(on)": [0.0, 1.8, 0.0, 0.0], "v(vp)": 1.45,
        "v(a)": [1.45, 1.45, 0.725, 0.725], "v(b)": [0.0, 0.0, 0.725, 0.725]}))
    assert measure.share_moves(waves, "on", ("a", "b"), "vp", 0.0, 4.0) == pytest.approx([0.25])
    with pytest.raises(ValueError, match="no pulse of on"):
        measure.share_moves(waves, "on", ("a", "b"), "vp", 2.0, 4.0)
