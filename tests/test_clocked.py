from array import array

import pytest

from bench_modules import load


clocked = load("clocked.py")
measure = load("measure.py")

STEP = 0.05e-9
STOP = 60e-9
VDD = 1.0


def ramp(time, points):
    """Piecewise-linear level through (time, value) points."""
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


def edge(at, before, after, width=0.4e-9):
    return [(at, before), (at + width, after)]


def waves(pump_edges=(10e-9, 35e-9), window_a=(12e-9, 33e-9), window_b=((0.0, 8e-9), (37e-9, 58e-9)),
          drop=()):
    """Two slots: PH1 high from the first pump edge, window A, then window B."""
    time = [index * STEP for index in range(int(STOP / STEP) + 1)]
    first, second = pump_edges
    ph1 = [(0.0, 0.0)] + edge(first, 0, 1) + edge(second, 1, 0) + [(STOP, 0.0)]
    ph2 = [(0.0, 1.0)] + edge(first, 1, 0) + edge(second, 0, 1) + [(STOP, 1.0)]

    def window(spans, idle, active):
        points = [(0.0, idle)]
        for begin, end in spans:
            if begin <= 0:
                points = [(0.0, active)]
            else:
                points += edge(begin, idle, active)
            points += edge(end, active, idle)
        return points + [(STOP, idle)]

    columns = {"time": array("d", time), "v(vp)": array("d", [VDD] * len(time)),
               "v(ph1)": array("d", ramp(time, ph1)), "v(ph2)": array("d", ramp(time, ph2)),
               "v(pp1)": array("d", ramp(time, window([window_a], VDD, 0.0))),
               "v(pn2)": array("d", ramp(time, window([window_a], 0.0, VDD))),
               "v(pp2)": array("d", ramp(time, window(window_b, VDD, 0.0))),
               "v(pn1)": array("d", ramp(time, window(window_b, 0.0, VDD)))}
    for name in drop:
        del columns[name]
    return measure.Waves(columns)


def test_clearance_of_two_slots():
    found = clocked.phase_clearance(waves(), VDD, 0.0, STOP)
    # B ends at 8.4 ns, the first pump edge moves from 10.04 ns to 10.36 ns, A starts at 12.04 ns
    assert found["before"][0] == pytest.approx(1.65e-9, abs=0.1e-9)
    assert found["after"][0] == pytest.approx(1.7e-9, abs=0.1e-9)
    assert found["edges"] == 2
    assert found["window"][0] == pytest.approx(21.3e-9, abs=0.2e-9)


@pytest.mark.parametrize("window_a, tight", [((12e-9, 34e-9), "before"), ((10.9e-9, 33e-9), "after")])
def test_clearance_least_of_either_edge(window_a, tight):
    # the tighter gap sits at the second pump edge in one case and the first in the other
    found = clocked.phase_clearance(waves(window_a=window_a), VDD, 0.0, STOP)
    assert found[tight][0] < 1e-9
    assert found["before" if tight == "after" else "after"][0] > 1.5e-9


def test_clearance_of_a_window_over_a_pump_edge_is_negative():
    found = clocked.phase_clearance(waves(window_a=(10.1e-9, 33e-9)), VDD, 0.0, STOP)
    assert found["after"][0] < 0


def test_a_sag_of_a_high_pump_phase_is_no_edge():
    base = waves()
    columns = dict(base.columns)
    ph1 = array("d", columns["v(ph1)"])
    for index, at in enumerate(base.time):
        if 20e-9 <= at <= 22e-9:
            ph1[index] = 0.8 * VDD
    columns["v(ph1)"] = ph1
    found = clocked.phase_clearance(measure.Waves(columns), VDD, 0.0, STOP)
    assert found["edges"] == 2
    assert found["after"][0] > 1.5e-9


def test_a_bounce_inside_an_edge_and_a_runt_are_one_edge_and_none():
    base = waves()
    columns = dict(base.columns)
    ph1, ph2 = array("d", columns["v(ph1)"]), array("d", columns["v(ph2)"])
    for index, at in enumerate(base.time):
        # PH1 turns back below half the rail inside its rising edge, PH2 bumps while low
        if 10.15e-9 <= at <= 10.25e-9:
            ph1[index] = 0.4 * VDD
        if 20e-9 <= at <= 21e-9:
            ph2[index] = 0.4 * VDD
    columns["v(ph1)"], columns["v(ph2)"] = ph1, ph2
    edges = clocked.pump_edges(measure.Waves(columns), VDD, 0.0, STOP)
    assert len(edges) == 2
    assert edges[0][1] - edges[0][0] < 0.5e-9


def test_pump_edges_merge_the_two_phases():
    edges = clocked.pump_edges(waves(), VDD, 0.0, STOP)
    assert len(edges) == 2
    assert edges[0][0] == pytest.approx(10.0e-9, abs=0.06e-9)
    assert edges[0][1] == pytest.approx(10.4e-9, abs=0.06e-9)


def test_clearance_threshold():
    # a gate phase 9 % of its swing away is idle, 11 % away is active
    base = waves()
    for fraction, active in ((0.09, False), (0.11, True)):
        columns = dict(base.columns)
        pn1 = array("d", columns["v(pn1)"])
        for index, at in enumerate(base.time):
            if 9.5e-9 <= at <= 9.9e-9:
                pn1[index] = fraction * VDD
        columns["v(pn1)"] = pn1
        if active:
            found = clocked.phase_clearance(measure.Waves(columns), VDD, 0.0, STOP)
            assert found["before"][0] < 0.3e-9
        else:
            found = clocked.phase_clearance(measure.Waves(columns), VDD, 0.0, STOP)
            assert found["before"][0] > 1.5e-9


def test_clearance_needs_windows_and_edges():
    with pytest.raises(ValueError, match="fewer than two gate windows"):
        clocked.phase_clearance(waves(), VDD, 13e-9, 30e-9)


def test_clearance_missing_phase():
    with pytest.raises(KeyError):
        clocked.phase_clearance(waves(drop=("v(pp2)",)), VDD, 0.0, STOP)


def test_mid_delays():
    delay, gap = clocked.mid_delays(waves(), VDD, 0.0, STOP)
    # 50 % points: pump edges at 10.2 and 35.2 ns, windows start at 12.2 and 37.2 ns,
    # and end at 8.2 and 33.2 ns
    assert delay == pytest.approx(2e-9, abs=0.05e-9)
    assert gap == pytest.approx(2e-9, abs=0.05e-9)


def test_mid_delays_without_windows():
    with pytest.raises(ValueError):
        clocked.mid_delays(waves(), VDD, 13e-9, 30e-9)


def test_spans_over():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert clocked.spans_over([1, 1, 0, 1, 0, 1], time, 0.0, 10.0) == [(0.0, 1.0), (3.0, 3.0),
                                                                        (5.0, 5.0)]
    assert clocked.spans_over([1, 1, 0, 1, 0, 1], time, 1.0, 5.0) == [(1.0, 1.0), (3.0, 3.0)]


def test_timing_on_period_boundaries():
    times = clocked.timing(20e6, 20e-6, 1.62)
    for at in (times.enable, times.off, times.restart, times.floor, times.stop):
        assert at / times.period == pytest.approx(round(at / times.period), abs=1e-6)
    # the rail needs 1.45 / 1.62 of the soft start, and the windows follow it
    assert times.ramp == pytest.approx(17.9e-6, abs=0.01e-6)
    assert times.off - times.enable >= times.ramp + clocked.SETTLE + clocked.WINDOW
    parts = times.parts()
    assert [name for name, _, _ in parts] == ["idle", "start-up", "load", "EN off", "restart",
                                              "floor"]
    assert all(begin < end for _, begin, end in parts)


def test_rail_stays_at_or_under_its_level():
    for vdd in (1.62, 1.98):
        times = clocked.timing(20e6, 20e-6, vdd)
        points = clocked.rail_points(times, vdd, 20e-6)
        assert max(level for _, level in points) == pytest.approx(clocked.RAIL)
        assert all(later >= earlier for (earlier, _), (later, _) in zip(points, points[1:]))
        # down at the soft-start slope for the EN low, back up at the same slope
        low = min(level for at, level in points if times.off < at < times.stop)
        assert low == pytest.approx(clocked.RAIL - vdd / 20e-6 * clocked.EN_LOW, abs=1e-3)


def test_precharged_timing_judges_only_the_later_parts():
    times = clocked.timing(20e6, 20e-6, 1.8, precharged=True)
    assert times.ramp == 0.0
    assert times.off - times.enable >= clocked.PRECHARGED_SETTLE + clocked.WINDOW
    assert times.stop < 10e-6
    assert times.judged() == ["load", "EN off", "restart", "floor"]
    assert [name for name, _, _ in times.parts()][:2] == ["idle", "settling"]
    points = clocked.rail_points(times, 1.8, 20e-6)
    assert points[0] == (0.0, clocked.RAIL)
    full = clocked.timing(20e6, 20e-6, 1.8)
    assert full.judged() == [name for name, _, _ in full.parts()]


def test_precharge_steps_evenly_to_the_loaded_level():
    line, = clocked.precharge_lines(3)
    levels = dict(word.split("=") for word in line.split()[1:])
    vout = float(levels["v(vout)"])
    assert vout == pytest.approx(3.928 * clocked.RAIL - clocked.DROP, abs=1e-3)
    steps = [clocked.RAIL, float(levels["v(xcore.v1)"]), float(levels["v(xcore.v2)"]), vout]
    assert all(later - earlier == pytest.approx((vout - clocked.RAIL) / 3, abs=1e-3)
               for earlier, later in zip(steps, steps[1:]))


def test_gear_joins_the_solver_option():
    deck = "* title\n.option klu\nR1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n"
    assert clocked.with_gear(deck) == ("* title\n.option klu method=gear\nR1 a 0 1\n.control\n"
                                       "tran 1n 1u\n.endc\n.end\n")
    for text in ("* title\nR1 a 0 1\n.control\ntran 1n 1u\n.endc\n.end\n",
                 "* title\n* .option klu\nR1 a 0 1\n.end\n"):
        with pytest.raises(ValueError):
            clocked.with_gear(text)


def test_fresh_refuses_an_old_netlist(tmp_path):
    import os
    netlist, layout = tmp_path / "core.spice", tmp_path / "core.mag"
    netlist.write_text("*\n")
    layout.write_text("magic\n")
    os.utime(netlist, (1000, 1000))
    os.utime(layout, (2000, 2000))
    with pytest.raises(ValueError, match="older than"):
        clocked.fresh(netlist, layout)
    os.utime(netlist, (3000, 3000))
    clocked.fresh(netlist, layout)
    with pytest.raises(FileNotFoundError):
        clocked.fresh(netlist, tmp_path / "missing.mag")


def test_phase_pairs_keep_devices_on_a_phase():
    Mos = measure.Mos
    on = Mos("xclk.x1", "sky130_fd_pr__nfet_01v8", "ph1", "xclk.g", "0", "0")
    off = Mos("xclk.x2", "sky130_fd_pr__nfet_01v8", "xclk.a", "xclk.b", "0", "0")
    thin = {("ph1", "xclk.g"): "xclk.x1", ("0", "xclk.g"): "xclk.x1",
            ("xclk.a", "xclk.b"): "xclk.x2"}
    found = clocked.phase_pairs([off, on], thin)
    assert found == {("ph1", "xclk.g"): "xclk.x1", ("0", "xclk.g"): "xclk.x1"}
    assert clocked.phase_pairs([off], thin) == {}


def test_measure_takes_the_value_of_each_least_drive(monkeypatch):
    # a 20 ns window lets the two slots of waves() stand for the load part
    monkeypatch.setattr(clocked, "WINDOW", 20e-9)
    least = {"p": (1.10, "xcore.xs1.xmp1", 5.2e-6), "n": (0.95, "xcore.xs1.xmn1", 5.4e-6)}
    calls = []

    def least_drive(waves, devices, windows, within, switch=None):
        calls.append(within)
        return least
    monkeypatch.setattr(clocked, "least_drive", least_drive)

    base = waves()
    columns = dict(base.columns)
    count = len(base.time)
    columns["v(vout)"] = array("d", [5.0] * count)
    columns["v(vddc)"] = array("d", [VDD] * count)
    # a recycling pulse of each switch in the window
    for control in ("xclk.sa", "xclk.sb", "xclk.sh"):
        columns[f"v({control})"] = array("d", ramp(base.time, [(30e-9, 0.0)] + edge(30e-9, 0, VDD)
                                                  + edge(31e-9, VDD, 0) + [(STOP, 0.0)]))
    for supply in clocked.SUPPLIES:
        columns[f"i({supply})"] = array("d", [-1e-6] * count)
    Mos = measure.Mos
    devices = [Mos("xcore.xs1.xmn1", "sky130_fd_pr__nfet_g5v0d10v5", "vout", "ph1", "vp", "0"),
               Mos("xclk.x1", "sky130_fd_pr__pfet_01v8", "ph2", "pp1", "vp", "vp"),
               ("mim", "xcore.xc1", "vout", "ph1")]
    times = clocked.Timing(period=50e-9, enable=2e-9, ramp=0.0, off=45e-9, restart=50e-9,
                           stop=STOP, precharged=True)
    figures, details = clocked.measure(measure.Waves(columns), devices, times, VDD)
    assert calls == [(25e-9, 45e-9)]
    assert figures["drive_p_least_v"] == 1.10
    assert figures["drive_n_least_v"] == 0.95
    assert details["drive"] == least
