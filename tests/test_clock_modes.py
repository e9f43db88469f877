from array import array

import pytest

from bench_modules import load


modes = load("clock_modes.py")
measure = load("measure.py")

STEP = 0.05e-9
VDD = 1.8
HALF = 25e-9


def ramp(time, points):
    values = []
    for at in time:
        if at <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= at <= t1:
                values.append(v0 + (v1 - v0) * (at - t0) / (t1 - t0) if t1 > t0 else v1)
                break
        else:
            values.append(points[-1][1])
    return values


def grid(stop):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def waves(columns, stop):
    time = grid(stop)
    found = {"time": array("d", time)}
    for name, points in columns.items():
        found[name] = array("d", ramp(time, points))
    return measure.Waves(found)


# crossings and edges

def test_crossings_interpolate_both_ways():
    found = modes.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.5)
    assert found == [(0.5, True), (2.5, False)]


def test_crossing_just_short_of_the_level_is_none():
    assert modes.crossings([0.0, 1.0, 2.0], [0.0, 0.499, 0.0], 0.5) == []
    assert len(modes.crossings([0.0, 1.0, 2.0], [0.0, 0.501, 0.0], 0.5)) == 2


def test_crossings_keep_the_span():
    found = modes.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 1.0, 0.0], 0.5, 1.0, 3.0)
    assert found == [(2.5, False)]


@pytest.mark.parametrize("time, values", [([0.0, 1.0], [0.0]), ([], []),
                                          ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0])])
def test_crossings_refuse_missing_or_garbled_input(time, values):
    with pytest.raises(ValueError):
        modes.crossings(time, values, 0.5)


def test_cause_is_the_latest_edge_before():
    edges = [(1.0, True), (2.0, False), (3.0, True)]
    assert modes.cause(edges, 2.5) == (2.0, False)
    assert modes.cause(edges, 2.0) == (1.0, True)
    assert modes.cause(edges, 0.5) is None


def test_level_at_interpolates_and_refuses_outside():
    assert modes.level_at([0.0, 2.0], [0.0, 1.0], 1.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        modes.level_at([0.0, 2.0], [0.0, 1.0], 2.5)
    with pytest.raises(ValueError):
        modes.level_at([], [], 0.0)


# pulses, runts and bounces

def test_pulse_width_at_half():
    time = grid(40e-9)
    values = ramp(time, [(0.0, 0.0), (10e-9, 0.0), (11e-9, 1.0), (20e-9, 1.0), (21e-9, 0.0)])
    (pulse,) = modes.pulses(time, values, 0.0, 40e-9)
    assert pulse["width"] == pytest.approx(10e-9, abs=1e-12)
    assert pulse["peak"] == pytest.approx(1.0)


def test_pulse_just_inside_away_is_none():
    time = grid(40e-9)
    low = ramp(time, [(0.0, 0.0), (10e-9, 0.0), (11e-9, modes.AWAY - 0.001), (20e-9, 0.0)])
    high = ramp(time, [(0.0, 0.0), (10e-9, 0.0), (11e-9, modes.AWAY + 0.001), (20e-9, 0.0)])
    assert modes.pulses(time, low, 0.0, 40e-9) == []
    assert len(modes.pulses(time, high, 0.0, 40e-9)) == 1


def test_pulses_refuse_garbled_input():
    with pytest.raises(ValueError):
        modes.pulses([0.0, 1.0, 2.0], [0.0, float("inf"), 0.0], 0.0, 3.0)
    with pytest.raises(ValueError):
        modes.pulses([0.0, 1.0], [0.0], 0.0, 3.0)


def phase_waves(ph2_peak=0.0, ph2_width=10e-9):
    """PH1 one full pulse; PH2 a pulse of the given peak (fraction of the rail) and width."""
    rail = modes.RAIL
    stop = 60e-9
    columns = {"v(ph1)": [(0.0, 0.0), (5e-9, 0.0), (5.2e-9, rail), (30e-9, rail), (30.2e-9, 0.0)],
               "v(ph2)": [(0.0, 0.0), (35e-9, 0.0), (35.2e-9, ph2_peak * rail),
                          (35.2e-9 + ph2_width, ph2_peak * rail),
                          (35.4e-9 + ph2_width, 0.0)]}
    for name in ("pn1", "pn2"):
        columns[f"v({name})"] = [(0.0, 0.0)]
    for name in ("pp1", "pp2"):
        columns[f"v({name})"] = [(0.0, VDD)]
    return waves(columns, stop)


def test_runt_just_under_full():
    found = modes.runts(phase_waves(modes.FULL - 0.01), VDD, 0.0, 60e-9)
    assert [name for name, _ in found] == ["ph2"]
    assert modes.runts(phase_waves(modes.FULL + 0.01), VDD, 0.0, 60e-9) == []


def test_runt_just_narrower_than_shortest():
    narrow = modes.runts(phase_waves(1.0, modes.SHORTEST - 0.3e-9), VDD, 0.0, 60e-9)
    wide = modes.runts(phase_waves(1.0, modes.SHORTEST + 0.1e-9), VDD, 0.0, 60e-9)
    assert [name for name, _ in narrow] == ["ph2"]
    assert wide == []


def test_runts_need_every_phase():
    sample = phase_waves()
    del sample.columns["v(pp2)"]
    with pytest.raises(KeyError):
        modes.runts(sample, VDD, 0.0, 60e-9)


def test_bounce_needs_three_crossings_within_shortest():
    inside = [(1e-9, True), (1.2e-9, False), (1.2e-9 + modes.SHORTEST - 0.1e-9, True)]
    outside = [(1e-9, True), (1.2e-9, False), (1.2e-9 + modes.SHORTEST + 0.1e-9, True)]
    assert modes.bounces(inside) == [(1e-9, inside[-1][0], 3)]
    assert modes.bounces(outside) == []


def test_bounces_refuse_two_crossings_the_same_way():
    with pytest.raises(ValueError):
        modes.bounces([(1e-9, True), (2e-9, True), (3e-9, False)])


# slots

def slot_waves(labels):
    """One slot of 25 ns per label: A, B, 1, 2 or 0, with CLK edges at every slot boundary."""
    rail = modes.RAIL
    stop = HALF * (len(labels) + 1)
    columns = {name: [(0.0, 0.0)] for name in ("v(ph1)", "v(ph2)", "v(pn1)", "v(pn2)")}
    columns.update({"v(pp1)": [(0.0, VDD)], "v(pp2)": [(0.0, VDD)], "v(clk)": [(0.0, 0.0)]})
    levels = {"v(clk)": 0.0}
    for index, label in enumerate(labels + ["0"]):
        begin = index * HALF
        wanted = {"v(clk)": VDD if index % 2 == 0 else 0.0,
                  "v(ph1)": rail if label in ("A", "1") else 0.0,
                  "v(ph2)": rail if label in ("B", "2") else 0.0,
                  "v(pp1)": 0.0 if label == "A" else VDD, "v(pn2)": VDD if label == "A" else 0.0,
                  "v(pp2)": 0.0 if label == "B" else VDD, "v(pn1)": VDD if label == "B" else 0.0}
        for name, value in wanted.items():
            before = levels.get(name, columns[name][-1][1])
            columns[name] += [(begin + 1e-9, before), (begin + 1.1e-9, value)]
            levels[name] = value
    return waves(columns, stop)


def test_slots_name_windows_and_held_phases():
    labels = ["0", "A", "B", "A", "1", "1", "B"]
    sample = slot_waves(labels)
    edges = modes.crossings(sample.time, sample.v("clk"), VDD / 2)
    found = modes.slot_sequence(sample, VDD, edges, 0.0, sample.time[-1])
    assert [label for _, label in found] == labels


def test_in_turn_both_orders_and_a_repeat():
    assert modes.in_turn(["A", "1", "1", "B", "A"])
    assert modes.in_turn(["B", "2", "A"])
    assert not modes.in_turn(["A", "1", "A"])
    assert not modes.in_turn(["B", "B"])


# gaps at 50 %

def row(at, name, rising):
    return {"time": at, "name": name, "rising": rising}


def gap_rows(first, second):
    """Two windows; each gate return followed by a pump crossing, each pump crossing by a window."""
    return [row(1e-9, "pn1", False), row(1e-9 + first[0], "ph1", True),
            row(1e-9 + first[0] + first[1], "pp1", False),
            row(26e-9, "pp1", True), row(26e-9 + second[0], "ph2", True),
            row(26e-9 + second[0] + second[1], "pn1", True)]


@pytest.mark.parametrize("first, second", [((1.0e-9, 2.0e-9), (3.0e-9, 1.5e-9)),
                                           ((3.0e-9, 1.5e-9), (1.0e-9, 2.0e-9))])
def test_mid_gaps_take_the_least_in_either_order(first, second):
    before, after = modes.mid_gaps(gap_rows(first, second), HALF)
    assert before[0] == pytest.approx(1.0e-9)
    assert after[0] == pytest.approx(1.5e-9)


def test_mid_gaps_refuse_rows_without_a_pump_crossing():
    with pytest.raises(ValueError):
        modes.mid_gaps([row(1e-9, "pn1", False), row(5e-9, "pp1", False)], HALF)


def window_waves(first, second):
    stop = 80e-9
    columns = {"v(pp1)": [(0.0, VDD), (10e-9, VDD), (10.1e-9, 0.0), (10e-9 + first, 0.0),
                          (10.1e-9 + first, VDD)],
               "v(pp2)": [(0.0, VDD), (40e-9, VDD), (40.1e-9, 0.0), (40e-9 + second, 0.0),
                          (40.1e-9 + second, VDD)],
               "v(pn1)": [(0.0, 0.0)], "v(pn2)": [(0.0, 0.0)]}
    return waves(columns, stop)


@pytest.mark.parametrize("first, second, name", [(18e-9, 20e-9, "pp1"), (20e-9, 18e-9, "pp2")])
def test_shortest_window_in_either_order(first, second, name):
    width, _, found = modes.windows_50(window_waves(first, second), VDD, 0.0, 80e-9)
    assert width == pytest.approx(18e-9, abs=0.05e-9)
    assert found == name


def test_a_window_cut_by_the_span_is_left_out():
    width, _, name = modes.windows_50(window_waves(10e-9, 20e-9), VDD, 15e-9, 80e-9)
    assert name == "pp2" and width == pytest.approx(20e-9, abs=0.05e-9)


# switches

def switch_devices():
    Mos = modes.Mos
    return [Mos("xcore.x1", "sky130_fd_pr__pfet_g5v0d10v5", "xcore.xs3_x1", "xcore.xs3_gp1",
                "vout", "vout"),
            Mos("xcore.x2", "sky130_fd_pr__nfet_g5v0d10v5", "xcore.xs3_x2", "xcore.xs3_gn2",
                "xcore.v2", "xcore.v2")]


def switch_waves(gate_p, gate_n, vout=5.0, x1=5.0, x2=4.0, v2=4.0):
    stop = 10e-9
    columns = {"v(xcore.xs3_gp1)": [(0.0, gate_p)], "v(xcore.xs3_gn2)": [(0.0, gate_n)],
               "v(vout)": [(0.0, vout)], "v(xcore.xs3_x1)": [(0.0, x1)],
               "v(xcore.v2)": [(0.0, v2)], "v(xcore.xs3_x2)": [(0.0, x2)]}
    return waves(columns, stop)


def test_switch_just_past_on_drive():
    on = modes.backward(switch_waves(5.0 - modes.ON_DRIVE - 0.01, 4.0 + modes.ON_DRIVE + 0.01,
                                     vout=5.0, x1=4.9, x2=4.05),
                        switch_devices(), 0.0, 10e-9)
    off = modes.backward(switch_waves(5.0 - modes.ON_DRIVE + 0.01, 4.0 + modes.ON_DRIVE - 0.01,
                                      vout=5.0, x1=4.9, x2=4.05),
                         switch_devices(), 0.0, 10e-9)
    assert on["MP1 of stage 3"][2] == pytest.approx(0.1)
    assert on["MN2 of stage 3"][2] == pytest.approx(0.05)
    assert off["MP1 of stage 3"][2] is None and off["MN2 of stage 3"][2] is None


def test_backward_picks_the_largest_in_either_order():
    stop = 10e-9
    for first, second in ((0.1, 0.3), (0.3, 0.1)):
        columns = {"v(xcore.xs3_gp1)": [(0.0, 3.0)], "v(xcore.xs3_gn2)": [(0.0, 0.0)],
                   "v(vout)": [(0.0, 5.0)],
                   "v(xcore.xs3_x1)": [(0.0, 5.0 - first), (5e-9, 5.0 - first),
                                       (5.1e-9, 5.0 - second)],
                   "v(xcore.v2)": [(0.0, 4.0)], "v(xcore.xs3_x2)": [(0.0, 4.0)]}
        found = modes.backward(waves(columns, stop), switch_devices(), 0.0, stop)
        assert found["MP1 of stage 3"][2] == pytest.approx(0.3)


def test_backward_refuses_an_empty_span_and_a_missing_node():
    with pytest.raises(ValueError):
        modes.backward(switch_waves(3.0, 6.0), switch_devices(), 20e-9, 30e-9)
    sample = switch_waves(3.0, 6.0)
    del sample.columns["v(xcore.xs3_x2)"]
    with pytest.raises(KeyError):
        modes.backward(sample, switch_devices(), 0.0, 10e-9)


# stimulus

def test_clock_edges_with_a_hold():
    period = 50e-9
    plain = modes.clock_edges(period, 0.5, 300e-9)
    held = modes.clock_edges(period, 0.5, 300e-9, hold=(modes.rising(1, period) + 25e-9, 100e-9))
    assert len(plain) - len(held) == 4
    levels = [level for _, level in held]
    assert all(first != second for first, second in zip(levels, levels[1:]))


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1])
def test_clock_edges_refuse_a_duty_outside(duty):
    with pytest.raises(ValueError):
        modes.clock_edges(50e-9, duty, 300e-9)


def test_step_points_refuse_an_edge_to_the_same_level():
    with pytest.raises(ValueError):
        modes.step_points([(10e-9, 1), (20e-9, 1)], VDD, 1e-9)


def test_plan_names_are_unique_and_runs_are_short():
    runs = modes.plan(50e-9)
    assert len({run.name for run in runs}) == len(runs)
    assert max(run.stop for run in runs) < 2e-6


def test_precharge_of_three_stages():
    (line,) = modes.precharge_lines(3)
    assert line == ".ic v(xcore.v1)=2.7 v(xcore.v2)=3.95 v(vout)=5.2"


# event rows

def event_waves():
    rail = modes.RAIL
    columns = {"v(clk)": [(0.0, 0.0), (10e-9, 0.0), (10.1e-9, VDD), (35e-9, VDD),
                          (35.1e-9, 0.0)],
               "v(ph1)": [(0.0, 0.0), (13e-9, 0.0), (13.2e-9, rail)],
               "v(pp1)": [(0.0, VDD), (36e-9, VDD), (36.2e-9, 0.0)]}
    for name in ("ph2", "pn1", "pn2", "run", "en", "fire"):
        columns[f"v({name})"] = [(0.0, 0.0)]
    columns["v(pp2)"] = [(0.0, VDD)]
    return waves(columns, 50e-9)


def test_event_rows_time_each_crossing_from_its_clock_edge():
    rows = modes.event_rows(event_waves(), VDD, 0.0, 50e-9, HALF)
    assert [(entry["name"], entry["rising"]) for entry in rows] == [("ph1", True), ("pp1", False)]
    first, second = rows
    assert first["delay"] == pytest.approx(3.05e-9, abs=0.02e-9)
    assert first["edge"][1] is True and second["edge"][1] is False
    assert first["from"] == pytest.approx(0.0) and first["to"] == pytest.approx(modes.RAIL)
    assert second["from"] == pytest.approx(VDD) and second["to"] == pytest.approx(0.0)


def test_event_rows_need_every_signal():
    sample = event_waves()
    del sample.columns["v(fire)"]
    with pytest.raises(KeyError):
        modes.event_rows(sample, VDD, 0.0, 50e-9, HALF)
