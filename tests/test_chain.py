from array import array
from dataclasses import replace

import pytest

from bench_modules import load


chain = load("study/chain.py")
measure = load("measure.py")
Mos = measure.Mos

HEADER = "time v(vout) v(xs1.x1) i(vs1)"


def voltages(time, **nodes):
    columns = {"time": array("d", time)}
    columns.update({f"v({node})": array("d", values) for node, values in nodes.items()})
    return measure.Waves(columns)


# wave tables

def test_read_columns(tmp_path):
    path = tmp_path / "chain.dat"
    path.write_text("time V(vout) v(xs1.x1) i(vs1)\n0 1.5 2 -1e-6\n\n1e-9 1.75 2.5 3e-6\n")
    columns = measure.read_columns(path)
    assert list(columns) == ["time", "v(vout)", "v(xs1.x1)", "i(vs1)"]
    assert list(columns["time"]) == [0.0, 1e-9]
    assert list(columns["v(vout)"]) == [1.5, 1.75]
    assert list(columns["i(vs1)"]) == [-1e-6, 3e-6]


def test_read_columns_missing_file(tmp_path):
    with pytest.raises((FileNotFoundError, ValueError)):
        measure.read_columns(tmp_path / "chain.dat")


@pytest.mark.parametrize("text", [
    "",
    HEADER + "\n",
    HEADER + "\n0 1 2 3\n",
    HEADER + "\n0 1 2 3\n1e-9 1 2\n",
    HEADER + "\n0 1 2 3\n1e-9 1 2 3 4\n",
    HEADER + "\n0 1 2 3\n1e-9 1 volts 3\n",
    HEADER + "\n0 1 2 3\n1e-9 nan 2 3\n",
    HEADER + "\n0 1 2 3\n1e-9 1 inf 3\n",
    HEADER + "\n0 1 2 3\n1e-9 1 2 -inf\n",
    HEADER + "\n0 1 2 3\n2e-9 1 2 3\n1e-9 1 2 3\n",
], ids=["empty", "header only", "one sample", "short row", "long row", "word", "nan", "inf",
        "minus inf", "backwards"])
def test_read_columns_refuses(tmp_path, text):
    path = tmp_path / "chain.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_columns(path)


# spans and integrals

TIME = [0.0, 1.0, 2.5, 4.0]


@pytest.mark.parametrize("begin, end, expected", [
    (0.0, 4.0, [0, 1, 2]),
    (0.5, 2.5, [1]),
    (1.0, 3.0, [1, 2]),
    (1.2, 2.0, []),
])
def test_span(begin, end, expected):
    assert list(voltages(TIME, a=[0.0] * 4).span(begin, end)) == expected


def test_integral_of_a_constant():
    table = voltages(TIME, a=[2.0] * 4)
    assert table.integral(table.v("a"), 0.4, 3.1) == pytest.approx(2.0 * 2.7, abs=1e-12)
    assert table.mean("v(a)", 0.4, 3.1) == pytest.approx(2.0, abs=1e-12)


def test_integral_of_a_ramp():
    # 3 t + 1, exact for the trapezoid rule
    table = voltages(TIME, a=[3 * time + 1 for time in TIME])
    expected = 1.5 * (3.1 ** 2 - 0.4 ** 2) + (3.1 - 0.4)
    assert table.integral(table.v("a"), 0.4, 3.1) == pytest.approx(expected, abs=1e-12)
    assert table.integral(table.v("a"), 1.2, 2.0) == pytest.approx(1.5 * (4 - 1.44) + 0.8,
                                                                   abs=1e-12)
    assert table.mean("v(a)", 0.4, 3.1) == pytest.approx(expected / 2.7, abs=1e-12)


@pytest.mark.parametrize("begin, end", [(-0.1, 2.0), (1.0, 4.1), (2.0, 2.0), (3.0, 1.0)])
def test_integral_outside_the_run(begin, end):
    table = voltages(TIME, a=[1.0] * 4)
    with pytest.raises(ValueError):
        table.integral(table.v("a"), begin, end)


# junctions

PWELL_NFET = Mos("xs1.xmn1_1", "sky130_fd_pr__nfet_g5v0d10v5", "xs1.x1", "xs1.gn1", "vin", "xs1.pw")
SUBSTRATE_NFET = Mos("XDN_ph1", "sky130_fd_pr__nfet_01v8", "ph1", "a_ph1", "0", "0")
THICK_PFET = Mos("xs1.xmp1_1", "sky130_fd_pr__pfet_g5v0d10v5", "xs1.x1", "xs1.gp1", "o1", "xs1.nw")
THIN_PFET = Mos("XDP_ph1", "sky130_fd_pr__pfet_01v8", "ph1", "a_ph1", "vp", "vp")
SELECTOR = Mos("xs1.xmb1_1", "sky130_fd_pr__nfet_g5v0d10v5", "xs1.pw", "xs1.x2", "xs1.x1", "xs1.pw")


@pytest.mark.parametrize("device, expected", [
    (PWELL_NFET, {("n+ in p-well", "xs1.pw", "xs1.x1", "xs1.x1"),
                  ("n+ in p-well", "xs1.pw", "vin", "vin")}),
    (SUBSTRATE_NFET, {("n+ in substrate", "0", "ph1", "ph1")}),
    (THICK_PFET, {("p+ in n-well", "xs1.x1", "xs1.nw", "xs1.x1"),
                  ("p+ in n-well", "o1", "xs1.nw", "o1")}),
    (THIN_PFET, {("p+ in LV n-well", "ph1", "vp", "ph1")}),
    (SELECTOR, {("n+ in p-well", "xs1.pw", "xs1.x1", "xs1.x1")}),
    (("diode", "well_pw2dn", "xs1.pw", "xs1.nw"),
     {("p-well to deep n-well", "xs1.pw", "xs1.nw", "xs1.nw")}),
    (("diode", "well_ps2dn", "0", "xs1.nw"),
     {("substrate to deep n-well", "0", "xs1.nw", "xs1.nw")}),
], ids=["p-well nfet", "substrate nfet", "thick pfet", "thin pfet", "diffusion on body",
        "p-well diode", "substrate diode"])
def test_junctions(device, expected):
    terms = measure.junctions([device])
    assert len(terms) == len(expected)
    assert set(terms) == expected


def test_junctions_one_term_for_fingers_on_the_same_nets():
    second = replace(PWELL_NFET, name="xs1.xmn1_2")
    assert len(measure.junctions([PWELL_NFET, second, PWELL_NFET])) == 2


# worst forward bias

KIND = "n+ in p-well"
SAMPLES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
WHOLE = [("all", 0.0, 6.0)]


def pulse(peak, at):
    return [peak if time == at else 0.1 for time in SAMPLES] + [0.0]


def bias_waves(**anodes):
    return voltages(SAMPLES + [6.0], **anodes)


@pytest.mark.parametrize("peak", [0.501, 0.499])
def test_worst_forward_reports_the_value(peak):
    table = bias_waves(pw1=pulse(peak, 2.0))
    worst = measure.worst_forward(table, [(KIND, "pw1", "0", "x1")], WHOLE)
    assert worst == {("all", KIND): (peak, "x1", 2.0)}


@pytest.mark.parametrize("first_time, second_time", [(1.0, 3.0), (3.0, 1.0)])
@pytest.mark.parametrize("first_peak, second_peak", [(0.3, 0.6), (0.6, 0.3)])
def test_worst_forward_larger_peak_of_a_kind(first_peak, second_peak, first_time, second_time):
    table = bias_waves(pw1=pulse(first_peak, first_time), pw2=pulse(second_peak, second_time))
    terms = [(KIND, "pw1", "0", "x1"), (KIND, "pw2", "0", "x2")]
    expected = (0.6, "x1", first_time) if first_peak > second_peak else (0.6, "x2", second_time)
    assert measure.worst_forward(table, terms, WHOLE)[("all", KIND)] == expected


def test_worst_forward_per_part():
    anode = [0.1, 0.2, 0.1, 0.1, 0.4, 0.1, 0.0]
    parts = [("start-up", 0.0, 3.0), ("load", 3.0, 6.0)]
    worst = measure.worst_forward(bias_waves(pw1=anode), [(KIND, "pw1", "0", "x1")], parts)
    assert worst[("start-up", KIND)] == (0.2, "x1", 1.0)
    assert worst[("load", KIND)] == (0.4, "x1", 4.0)


@pytest.mark.parametrize("parts", [[("gap", 1.2, 1.8)], [("late", 7.0, 8.0)]])
def test_worst_forward_empty_part(parts):
    with pytest.raises(ValueError):
        measure.worst_forward(bias_waves(pw1=[0.1] * 7), [(KIND, "pw1", "0", "x1")], parts)


# report

def figures(forward):
    part = {"forward": {KIND: (forward, "xs1.x1", 1e-6, "PH1 rise 3")},
            "oxide": (5.0, "xs1.xmn1_1", 1e-6), "oxide_lv": (1.9, "xdn_ph1", 1e-6),
            "mim": (4.0, "xs1.xcf1", 1e-6)}
    window = {"mean": 5.0, "least": 4.9, "ripple": 0.01, "drift": 0.001,
              "gap_charge": {1: [1e-15, 2e-15]}, "supplies": {"vdd": 1e-4}}
    return {"parts": {"load": part}, "unloaded": window, "loaded": window,
            "loaded start-up": window, "t90": {"start-up": 2e-6, "loaded start-up": None},
            "restart_least": 4.5, "rail_down": (20e-6, -5e-6), "drive": {"p": (2.5, "xs1.xmp1_1", 1e-6)},
            "edges": {"ph1": (1e-9, 2e-9)}}


@pytest.mark.parametrize("forward, over", [(0.501, True), (0.499, False)])
def test_report_flags_forward_bias_over_the_limit(forward, over):
    line = next(line for line in chain.report("tt", figures(forward)).splitlines()
                if line.strip().startswith("fwd"))
    assert f"{forward:7.3f} V" in line
    assert line.endswith("OVER") == over


# largest across

@pytest.mark.parametrize("order", [1, -1])
def test_largest_across_uses_magnitude(order):
    time = [0.0, 1.0, 2.0, 3.0]
    table = voltages(time, a=[0.0, 0.2, 0.0, 0.0], b=[0.0, 1.1, 0.0, 0.0],
                     c=[0.0, 0.0, 0.5, 0.0], d=[0.0, 0.0, 0.0, 0.0])
    pairs = dict(list({("a", "b"): "xm1", ("c", "d"): "xm2"}.items())[::order])
    value, name, at = measure.largest_across(table, pairs, [("all", 0.0, 3.0)])["all"]
    assert (value, name, at) == (pytest.approx(0.9, abs=1e-12), "xm1", 1.0)


# gap charge

@pytest.mark.parametrize("current", [3e-6, -2e-6])
def test_gap_charge(current):
    time = [index * 4e-9 for index in range(6)]
    table = measure.Waves({"time": array("d", time), "i(vs1)": array("d", [current] * 6)})
    charges = measure.gap_charge(table, "i(vs1)", [(2e-9, 5e-9), (11e-9, 17e-9)])
    assert charges == [pytest.approx(current * 3e-9, abs=1e-20),
                       pytest.approx(current * 6e-9, abs=1e-20)]


# first reach

@pytest.mark.parametrize("level, begin, expected", [
    (2.5, 0.0, 3.0),
    (0.0, 2.0, 2.0),
    (9.0, 0.0, None),
])
def test_first_reach(level, begin, expected):
    table = voltages([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], vout=[0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    assert measure.first_reach(table, "vout", level, begin, 5.0) == expected


def test_first_reach_ignores_samples_past_the_end():
    table = voltages([0.0, 1.0, 2.0], vout=[0.0, 0.0, 5.0])
    assert measure.first_reach(table, "vout", 1.0, 0.0, 2.0) is None


# driver edges

SUPPLY = 1.8
SPANS = [(20e-9, 40e-9), (60e-9, 80e-9)]


def driver_wave(node, leave, back, idle_high=False):
    low, high = (SUPPLY, 0.0) if idle_high else (0.0, SUPPLY)
    points = [(0.0, low)]
    for begin, end in SPANS:
        points += [(begin, low), (begin + leave, high), (end, high), (end + back, low)]
    points.append((100e-9, low))
    return voltages([time for time, _ in points], **{node: [value for _, value in points]})


def test_edge_times_of_a_linear_edge():
    rise, fall = measure.edge_times(driver_wave("ph1", 1e-9, 2e-9), "ph1", SPANS, SUPPLY)
    assert rise == pytest.approx(0.8e-9, abs=1e-15)
    assert fall == pytest.approx(1.6e-9, abs=1e-15)


def test_edge_times_of_an_idle_high_driver():
    # PP1 falls in 1 ns as its interval opens and rises in 2 ns as it closes
    table = driver_wave("pp1", 1e-9, 2e-9, idle_high=True)
    rise, fall = measure.edge_times(table, "pp1", SPANS, SUPPLY)
    assert rise == pytest.approx(1.6e-9, abs=1e-15)
    assert fall == pytest.approx(0.8e-9, abs=1e-15)


@pytest.mark.parametrize("values", [[0.0] * 4, [0.0, 0.0, SUPPLY, SUPPLY]],
                         ids=["flat", "rise only"])
def test_edge_times_without_a_complete_edge(values):
    table = voltages([0.0, 19e-9, 21e-9, 100e-9], ph1=values)
    with pytest.raises(ValueError):
        measure.edge_times(table, "ph1", SPANS, SUPPLY)


# phase schedule

FREQUENCY = 25e6
EDGE_DELAY = 2e-9
NONOVERLAP = 3e-9
TOLERANCE = 1e-15


@pytest.mark.parametrize("frequency, soft_start", [(25e6, 2e-6), (10e6, 1.234e-6), (33e6, 0.0)])
def test_timing_events_on_period_boundaries(frequency, soft_start):
    times = chain.timing(frequency, soft_start)
    events = [0.0, times.enable, times.load, times.off, times.restart, times.stop]
    assert events == sorted(events)
    for event in events:
        assert event / times.period == pytest.approx(round(event / times.period), abs=1e-6)
    assert times.load - times.enable >= soft_start + chain.SETTLE - TOLERANCE


def schedule(topology):
    times = chain.timing(FREQUENCY, 2e-6)
    intervals = measure.phase_intervals(topology, times, EDGE_DELAY, NONOVERLAP)
    spans = measure.gaps(topology, times, EDGE_DELAY, NONOVERLAP)
    return times, intervals, spans


def inside_a_run(times, begin, end):
    return any(start - TOLERANCE <= begin < end <= stop + TOLERANCE
               for start, stop in times.runs())


def overlaps(first, second):
    return first[0] < second[1] - TOLERANCE and second[0] < first[1] - TOLERANCE


@pytest.mark.parametrize("topology, lines", [
    ("four_phase", {"ph1", "ph2", "pn1", "pn2", "pp1", "pp2"}),
    ("cross_coupled", {"ph1", "ph2"}),
])
def test_phase_counts_and_runs(topology, lines):
    times, intervals, spans = schedule(topology)
    periods = sum(round((stop - start) / times.period) for start, stop in times.runs())
    assert set(intervals) == lines
    for name, found in intervals.items():
        assert len(found) == periods, name
        assert all(inside_a_run(times, begin, end) for begin, end in found), name
    assert len(spans) == 2 * periods - len(times.runs())
    assert all(inside_a_run(times, begin, end) for begin, end in spans)


def test_four_phase_gate_windows():
    times, intervals, spans = schedule("four_phase")
    half = times.half
    pump_edges = [time for name in measure.PUMP_PHASES for span in intervals[name] for time in span]
    for name in measure.GATE_PHASES:
        for begin, end in intervals[name]:
            start = next(start for start, stop in times.runs() if start <= begin < stop)
            slot = (begin - EDGE_DELAY - start) / half
            assert slot == pytest.approx(round(slot), abs=1e-6)
            assert end - begin == pytest.approx(half - 2 * EDGE_DELAY, abs=TOLERANCE)
            assert not any(begin <= edge <= end for edge in pump_edges)
            assert not any(overlaps((begin, end), gap) for gap in spans)
    for begin, end in spans:
        assert end - begin == pytest.approx(2 * EDGE_DELAY, abs=TOLERANCE)


def test_cross_coupled_nonoverlap():
    times, intervals, spans = schedule("cross_coupled")
    for start, stop in times.runs():
        phases = sorted(span for name in measure.PUMP_PHASES for span in intervals[name]
                        if start <= span[0] < stop)
        for (_, end), (begin, _) in zip(phases, phases[1:]):
            assert begin - end == pytest.approx(NONOVERLAP, abs=TOLERANCE)
        assert phases[0][0] == pytest.approx(start, abs=TOLERANCE)
    for gap in spans:
        assert gap[1] - gap[0] == pytest.approx(NONOVERLAP, abs=TOLERANCE)
        assert not any(overlaps(gap, span) for name in measure.PUMP_PHASES
                       for span in intervals[name])


@pytest.mark.parametrize("time, expected", [
    (0.5e-9, "before the first edge"),
    (1e-9, "PH1 rise 1"),
    (1.5e-9, "PH1 rise 1"),
    (2e-9, "PH1 fall 1"),
    (9e-9, "PP1 rise 1"),
])
def test_edge_before(time, expected):
    labels = measure.edges({"ph1": [(1e-9, 2e-9)], "pp1": [(1.8e-9, 3e-9)]})
    assert labels == [(1e-9, "PH1 rise 1"), (1.8e-9, "PP1 fall 1"), (2e-9, "PH1 fall 1"),
                      (3e-9, "PP1 rise 1")]
    assert measure.edge_before(labels, time) == expected


# flattened deck

STAGE = """\
.subckt pump5v_stage IN OUT PH1 PH2 VSS
* input switch
XMN1_1 X1 GN1 IN PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCF1 X1 PH1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
DNW VSS NW well_ps2dn area=750 pj=110
.ends pump5v_stage
"""


def test_deck_devices_name_nets_as_ngspice_does():
    deck = ["* stages", "XS2 O1 S2 PH1 PH2 0 pump5v_stage",
            "XDP_ph1 ph1 a_ph1 VP vp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1 as=1 pd=8 ps=8",
            "VS2 s2 o2 0"]
    devices = chain.deck_devices(deck, chain.subckts(STAGE))
    assert devices == [
        Mos("xs2.xmn1_1", "sky130_fd_pr__nfet_g5v0d10v5", "xs2.x1", "xs2.gn1", "o1", "xs2.pw"),
        ("mim", "xs2.xcf1", "xs2.x1", "ph1"),
        ("diode", "well_ps2dn", "0", "xs2.nw"),
        Mos("xdp_ph1", "sky130_fd_pr__pfet_01v8", "ph1", "a_ph1", "vp", "vp"),
    ]


@pytest.mark.parametrize("line", ["XS1 vin s1 ph1 ph2 pump5v_stage",
                                  "XS1 vin s1 ph1 ph2 0 extra pump5v_stage"])
def test_deck_devices_port_count_mismatch(line):
    with pytest.raises(ValueError):
        chain.deck_devices([line], chain.subckts(STAGE))


# stress pairs

def test_stress_pairs_split_by_oxide():
    devices = [
        measure.Mos("xs1.xmp1_1", "sky130_fd_pr__pfet_g5v0d10v5", "xs1.x1", "xs1.gp1", "s1", "s1"),
        measure.Mos("xdn_ph1", "sky130_fd_pr__nfet_01v8", "ph1", "a_ph1", "0", "0"),
        ("mim", "XCF1", "xs1.x1", "ph1"),
    ]
    thick, thin, mim = measure.stress_pairs(devices)
    assert thick == {("s1", "xs1.gp1"): "xs1.xmp1_1", ("xs1.gp1", "xs1.x1"): "xs1.xmp1_1"}
    assert thin == {("0", "a_ph1"): "xdn_ph1", ("a_ph1", "ph1"): "xdn_ph1"}
    assert mim == {("xs1.x1", "ph1"): "XCF1"}


# phase inputs

def input_table(current, level):
    time = [0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 3.0]
    return measure.Waves({"time": array("d", time), "i(va_ph1)": array("d", current),
                          "v(a_ph1)": array("d", level), "i(vdd)": array("d", [-5e-6] * 6)})


def test_input_current_counts_the_charge_given_while_the_level_is_high():
    # 2 uA out of the source while its level is high, back while it is low
    table = input_table([-2e-6, -2e-6, 2e-6, 2e-6, -2e-6, -2e-6], [1.8, 1.8, 0, 0, 1.8, 1.8])
    assert measure.input_current(table, 0.0, 3.0) == pytest.approx(4e-6 / 3, rel=1e-6)


def test_input_current_leaves_out_ringing_while_the_level_is_low():
    # a ring that gives and takes back while the input is low counts nothing
    table = input_table([0, 0, -3e-6, 3e-6, 0, 0], [0, 0, 0, 0, 0, 0.0])
    assert measure.input_current(table, 0.0, 3.0) == pytest.approx(0.0, abs=1e-15)


def test_input_current_counts_a_rising_edge_and_not_a_falling_one():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    rising = measure.Waves({"time": array("d", time),
                            "i(va_ph1)": array("d", [0, -1e-6, -1e-6, 0, 0]),
                            "v(a_ph1)": array("d", [0, 0.9, 1.8, 1.8, 1.8])})
    falling = measure.Waves({"time": array("d", time),
                             "i(va_ph1)": array("d", [0, 1e-6, 1e-6, 0, 0]),
                             "v(a_ph1)": array("d", [1.8, 0.9, 0, 0, 0])})
    assert measure.input_current(rising, 0.0, 4.0) == pytest.approx(2e-6 / 4, rel=1e-6)
    assert measure.input_current(falling, 0.0, 4.0) == pytest.approx(0.0, abs=1e-15)


def test_input_current_takes_a_named_node():
    table = input_table([-2e-6, -2e-6, 2e-6, 2e-6, -2e-6, -2e-6], [1.8, 1.8, 0, 0, 1.8, 1.8])
    table.columns["v(an_ph1)"] = table.columns.pop("v(a_ph1)")
    with pytest.raises(KeyError):
        measure.input_current(table, 0.0, 3.0)
    assert measure.input_current(table, 0.0, 3.0, {"i(va_ph1)": "an_ph1"}) == \
        pytest.approx(4e-6 / 3, rel=1e-6)


@pytest.mark.parametrize("window", [(3.5, 4.0), (-1.0, -0.5), (2.0, 2.0)],
                         ids=["after the run", "before the run", "empty"])
def test_input_current_outside_the_run_fails(window):
    table = input_table([-2e-6] * 6, [1.8] * 6)
    with pytest.raises(ValueError):
        measure.input_current(table, *window)


# switch drive

DRIVE_DEVICES = [
    Mos("xs1.xmp1_1", "sky130_fd_pr__pfet_g5v0d10v5", "x1", "gp1", "out", "out"),
    Mos("xs1.xmn1_1", "sky130_fd_pr__nfet_g5v0d10v5", "x1", "gn1", "in", "in"),
    Mos("xs1.xmcp1_1", "sky130_fd_pr__pfet_g5v0d10v5", "gp1", "gp2", "out", "out"),
]


def drive_waves(pmos_dip_at, nmos_dip_at):
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    gp1 = [0.0] * 6
    gn1 = [6.0] * 6
    gp1[pmos_dip_at] = 0.8
    gn1[nmos_dip_at] = 5.2
    return voltages(time, x1=[4.0] * 6, out=[4.5] * 6, gp1=gp1, gp2=[4.5] * 6,
                    gn1=gn1, **{"in": [3.0] * 6})


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_least_drive_takes_the_lower_side_of_each_switch(first, second):
    windows = {("p", 1): [(0.0, 5.0)], ("n", 1): [(0.0, 5.0)],
               ("p", 2): [], ("n", 2): []}
    least = measure.least_drive(drive_waves(first, second), DRIVE_DEVICES, windows, (0.0, 5.0),
                              settle=0.5)
    # PMOS: the higher of drain and source, 4.5 V, less 0.8 V; NMOS: 5.2 V less 3.0 V
    assert least["p"] == (pytest.approx(3.7), "xs1.xmp1_1", float(first))
    assert least["n"] == (pytest.approx(2.2), "xs1.xmn1_1", float(second))


def test_least_drive_without_a_window_fails():
    windows = {("p", 1): [(0.0, 5.0)], ("n", 1): [(6.0, 7.0)], ("p", 2): [], ("n", 2): []}
    with pytest.raises(ValueError):
        measure.least_drive(drive_waves(1, 3), DRIVE_DEVICES, windows, (0.0, 5.0), settle=0.5)


def test_switch_windows_by_topology():
    intervals = {name: [(float(index), index + 0.5)]
                 for index, name in enumerate(["ph1", "ph2", "pn1", "pn2", "pp1", "pp2"])}
    four = measure.switch_windows("four_phase", intervals)
    cross = measure.switch_windows("cross_coupled", intervals)
    assert four[("p", 1)] == intervals["pp1"] and four[("n", 2)] == intervals["pn2"]
    assert cross[("p", 1)] == intervals["ph1"] and cross[("n", 1)] == intervals["ph2"]
