import pytest

from bench_modules import load

timers = load("clock_timers.py")


def rows():
    # time, RUN, IDLE, hold node, PH1, PH2
    return [[0.0, 1.8, 0.0, 1.8, 0.0, 0.0], [1.0, 1.8, 0.0, 1.8, 1.45, 0.0],
            [2.0, 1.8, 0.0, 1.8, 0.0, 1.45], [3.0, 1.8, 1.8, 1.0, 0.0, 0.0],
            [4.0, 0.0, 1.8, 0.2, 0.0, 0.0]]


def test_first_crossing_each_way_after_a_time():
    table = rows()
    assert timers.first_crossing(table, 2, 0.9, True, 0.5) == pytest.approx(2.5)
    assert timers.first_crossing(table, 1, 0.9, False, 0.5) == pytest.approx(3.5)
    assert timers.first_crossing(table, 1, 0.9, True, 0.5) is None
    assert timers.first_crossing(table, 2, 0.9, True, 3.5) is None


def test_last_pump_edge_of_either_phase():
    table = rows()
    assert timers.last_pump_edge(table, 0.725) == pytest.approx(3.0)
    flat = [row[:4] + [0.0, 0.0] for row in table]
    assert timers.last_pump_edge(flat, 0.725) is None
