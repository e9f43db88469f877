import math
import re
import subprocess
from array import array
from pathlib import Path

import pytest

from bench_modules import load


core = load("core.py")
chain = core.chain
measure = load("measure.py")
Mos = measure.Mos

CASES = Path(__file__).resolve().parent / "cases"
PHASES = ("ph1", "ph2", "pn1", "pn2", "pp1", "pp2")
DECK_NETS = ["vin", "vout", *PHASES, "0"]


def case(name):
    return (CASES / name).read_text()


def core_devices(text):
    return core.expand(core.subckts(text), "pump5v_core", DECK_NETS, "xcore")


def waves(time, **columns):
    table = {"time": array("d", time)}
    table.update({f"v({node})": array("d", values) for node, values in columns.items()})
    return measure.Waves(table)


# netlists

def test_extracted_core_devices():
    devices = core_devices(case("core_extracted.spice"))
    assert len(devices) == 18
    assert devices[0] == Mos("xcore.x0", "sky130_fd_pr__nfet_g5v0d10v5", "vin", "xcore.xs1_gn1",
                             "xcore.xs1_x1", "vin")
    assert devices[1] == Mos("xcore.x1", "sky130_fd_pr__pfet_g5v0d10v5", "xcore.v1",
                             "xcore.xs1_gp1", "xcore.xs1_x1", "xcore.v1")
    assert devices[3] == ("mim", "xcore.x3", "xcore.xs1_x1", "ph1")
    assert devices[-1] == ("mim", "xcore.x17", "xcore.xs3_gn1", "pn1")


def test_schematic_core_devices():
    devices = core_devices(case("core_schematic.spice"))
    assert len(devices) == 18
    assert devices[0] == Mos("xcore.xs1.xmn1_1", "sky130_fd_pr__nfet_g5v0d10v5", "xcore.xs1.x1",
                             "xcore.xs1.gn1", "vin", "vin")
    assert devices[6] == Mos("xcore.xs2.xmn1_1", "sky130_fd_pr__nfet_g5v0d10v5", "xcore.xs2.x1",
                             "xcore.xs2.gn1", "xcore.v1", "xcore.v1")
    assert devices[-1] == ("mim", "xcore.xs3.xcn1", "xcore.xs3.gn1", "pn1")


def flat_names(items):
    # xcore.xs1.x1 of the schematic is xcore.xs1_x1 once extracted
    return {tuple(item.replace("xcore.xs", "xcore_xs").replace(".", "_") for item in entry)
            for entry in items}


def test_schematic_and_extracted_give_the_same_junctions_and_pairs():
    schematic = core_devices(case("core_schematic.spice"))
    extracted = core_devices(case("core_extracted.spice"))
    assert flat_names(measure.junctions(schematic)) == flat_names(measure.junctions(extracted))
    for first, second in zip(measure.stress_pairs(schematic), measure.stress_pairs(extracted)):
        assert flat_names(first) == flat_names(second)
    kinds = {term[0] for term in measure.junctions(extracted)}
    assert kinds == {"n+ in p-well", "p+ in n-well"}


@pytest.mark.parametrize("name", ["core_garbled.spice", "core_missing_subckt.spice"])
def test_bad_netlist_cases_fail(name):
    with pytest.raises(ValueError):
        core_devices(case(name))


SUBCKT = ".subckt pump5v_core VIN VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS\n{}\n.ends pump5v_core\n"


@pytest.mark.parametrize("body", [
    "X0 VIN g x VIN nokit_nfet w=5 l=0.5",
    "X0 VIN g x sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5",
    "X0 x PH1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
    "X0 VIN w=5 x VIN sky130_fd_pr__nfet_g5v0d10v5 l=0.5",
    "X0 w=5 l=0.5",
    "Cw0 VIN VSS ten",
    "Cw0 VIN VSS nan",
    "Cw0 VIN VSS",
    "R0 VIN VOUT 10",
    "M0 VIN g x VIN nfet w=5 l=0.5",
    "D0 VIN",
    ".include other.spice",
    ".subckt inner A B",
], ids=["wrong kit", "three nets", "three-net MIM", "parameter among nets", "no nets",
        "word value", "nan value", "no value", "resistor", "bare MOSFET", "short diode",
        "include", "nested subckt"])
def test_garbled_lines_fail(body):
    with pytest.raises(ValueError):
        core_devices(SUBCKT.format(body))


@pytest.mark.parametrize("text", [
    "+ w=5\n" + SUBCKT.format("X0 x PH1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2"),
    "X0 x PH1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n" + SUBCKT.format(""),
    SUBCKT.format("").replace(".ends pump5v_core\n", ""),
    SUBCKT.format("") + ".ends pump5v_core\n",
    SUBCKT.format("") + SUBCKT.format(""),
    ".subckt pump5v_core\n.ends\n",
    SUBCKT.format("XS1 VIN VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS pump5v_core"),
], ids=["leading continuation", "device outside", "no ends", "extra ends", "twice",
        "no ports", "instantiates itself"])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        core_devices(text)


def test_port_count_must_match():
    with pytest.raises(ValueError):
        core.expand(core.subckts(case("core_extracted.spice")), "pump5v_core", DECK_NETS[:-1],
                    "xcore")


def test_empty_netlist_fails():
    with pytest.raises(ValueError):
        core_devices("* nothing\n")


def test_deck_lines_pass_over_sources_and_expand_cells():
    cells = core.subckts(case("core_schematic.spice"))
    lines = ["* sources", "VDD vdd 0 1.8", "VRUN run 0 pwl(0 0 1e-9 1.8)",
             "BSINK vload 0 I = 20u * v(lon)", "CLOAD vload 0 20p", "RDIV vload 0 5meg",
             "XDN_ph1 ph1 a_ph1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74",
             "XCORE vin vout ph1 ph2 pn1 pn2 pp1 pp2 0 pump5v_core",
             "DPW1 vin xcore.v1 well_pw2dn area=89 pj=39"]
    devices = core.deck_devices(lines, cells)
    assert devices[0] == Mos("xdn_ph1", "sky130_fd_pr__nfet_01v8", "ph1", "a_ph1", "0", "0")
    assert len(devices) == 1 + 18 + 1
    assert devices[-1] == ("diode", "well_pw2dn", "vin", "xcore.v1")


def test_deck_lines_refuse_an_unknown_cell():
    with pytest.raises(ValueError):
        core.deck_devices(["XH vp vhead run vdd 0 pump5v_header"],
                          core.subckts(case("core_schematic.spice")))


# well diodes

JUNCTIONS = {"pwell": (89.06, 39.0), "dnwell": (342.99, 87.2)}


def core_nodes(name="core_extracted.spice"):
    return set(measure.nodes_of(core_devices(case(name))))


@pytest.mark.parametrize("name", ["core_extracted.spice", "core_schematic.spice"])
def test_well_lines(name):
    assert core.well_lines(3, JUNCTIONS, core_nodes(name)) == [
        "DPW1 vin xcore.v1 well_pw2dn area=89.06 pj=39",
        "DNW1 0 xcore.v1 well_ps2dn area=342.99 pj=87.2",
        "DPW2 xcore.v1 xcore.v2 well_pw2dn area=89.06 pj=39",
        "DNW2 0 xcore.v2 well_ps2dn area=342.99 pj=87.2",
        "DPW3 xcore.v2 vout well_pw2dn area=89.06 pj=39",
        "DNW3 0 vout well_ps2dn area=342.99 pj=87.2",
    ]


def test_well_lines_refuse_a_stage_net_on_no_device():
    nodes = core_nodes() - {"xcore.v2"}
    with pytest.raises(ValueError):
        core.well_lines(3, JUNCTIONS, nodes)


def test_well_lines_of_four_stages_need_v3():
    with pytest.raises(ValueError):
        core.well_lines(4, JUNCTIONS, core_nodes())


@pytest.mark.parametrize("junction", [(0.0, 39.0), (89.06, -1e-3), (math.nan, 39.0),
                                      (89.06, math.inf), ("89", 39.0), (True, 39.0)])
def test_well_lines_refuse_a_bad_size(junction):
    with pytest.raises(ValueError):
        core.well_lines(3, {**JUNCTIONS, "pwell": junction}, core_nodes())


def test_well_lines_take_a_small_size():
    lines = core.well_lines(3, {**JUNCTIONS, "dnwell": (1e-3, 1e-3)}, core_nodes())
    assert lines[1] == "DNW1 0 xcore.v1 well_ps2dn area=0.001 pj=0.001"


# core instance

def test_core_nets_by_port_name():
    ports = ["vin", "vout", "ph1", "ph2", "pn1", "pn2", "pp1", "pp2", "vss"]
    assert core.core_nets(ports, PHASES) == DECK_NETS
    assert core.core_nets(["vss", "vout", "vin"], PHASES) == ["0", "vout", "vin"]


def test_core_nets_refuse_an_unknown_port():
    with pytest.raises(ValueError):
        core.core_nets(["vin", "vout", "clk", "vss"], PHASES)


# sequence

FREQUENCY = 40e6
SOFT_START = 20e-6


def test_sequence_stops_after_the_restart():
    full = chain.timing(FREQUENCY, SOFT_START, core.LOADED)
    times = core.sequence(FREQUENCY, SOFT_START)
    assert times.stop == full.wind_down
    assert times.off - times.load == pytest.approx(core.LOADED)
    assert chain.timing(FREQUENCY, SOFT_START).off - times.load == pytest.approx(chain.LOADED)
    assert [name for name, _, _ in times.parts()] == ["idle", "start-up", "load", "EN off",
                                                      "restart"]
    assert times.parts()[-1] == ("restart", full.restart, times.stop)
    assert times.runs() == [(full.enable + full.period, times.stop)]
    assert times.load - times.enable >= SOFT_START + chain.SETTLE - 1e-15
    for event in (times.enable, times.load, times.off, times.restart, times.stop):
        assert event / times.period == pytest.approx(round(event / times.period), abs=1e-6)


def test_full_chain_timing_keeps_every_part():
    full = chain.timing(FREQUENCY, SOFT_START)
    assert len(full.parts()) == 9 and full.parts()[-1][2] == full.stop
    assert len(full.runs()) == 2 and full.runs()[1][1] == full.last_run_end


@pytest.mark.parametrize("stop, count", [(3e-6 + 2 * measure.EPSILON, 4),
                                         (3e-6 + 0.5 * measure.EPSILON, 3), (3e-6, 3),
                                         (3e-6 - 2 * measure.EPSILON, 3)])
def test_timing_parts_at_their_stop(stop, count):
    # the load part runs from 2 to 3 us and EN off from 3 to 4 us
    times = chain.Timing(1e-6, 0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6, 9e-6,
                         10e-6, stop)
    parts = times.parts()
    assert len(parts) == count
    assert parts[-1][2] == min(stop, 4e-6 if count == 4 else 3e-6)
    assert times.runs() == [(2e-6, stop)]


def test_phases_of_the_sequence_end_at_its_stop():
    times = core.sequence(FREQUENCY, SOFT_START)
    intervals = measure.phase_intervals("four_phase", times, 1.5e-9, 1.5e-9)
    periods = round((times.stop - times.enable - times.period) / times.period)
    for name, spans in intervals.items():
        assert len(spans) == periods, name
        assert spans[-1][1] <= times.stop + 1e-15, name
    gaps = measure.gaps("four_phase", times, 1.5e-9, 1.5e-9)
    assert len(gaps) == 2 * periods - 1
    assert gaps[-1][1] < times.stop


# figures

def test_forward_figure_is_zero_while_reverse_biased():
    assert measure.forward_figure(-0.001) == 0.0
    assert measure.forward_figure(0.001) == 0.001
    assert measure.forward_figure(-3.0) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_takes_the_larger_over_parts_and_kinds(order):
    entries = [(("start-up", "p+ in n-well"), (0.30, "xcore.xs1.x1", 1e-6)),
               (("idle", "n+ in p-well"), (0.31, "xcore.xs2.x2", 2e-6)),
               (("load", "n+ in p-well"), (0.45, "xcore.xs3.x1", 3e-6))]
    forward = dict(entries[::order])
    assert measure.worst_in(forward, ("idle", "start-up")) == (
        0.31, "n+ in p-well", "xcore.xs2.x2", 2e-6, "idle")
    assert measure.worst_in(forward, ("idle", "start-up", "load"))[0] == 0.45


def test_worst_in_without_a_term_fails():
    with pytest.raises(ValueError):
        measure.worst_in({("load", "p+ in n-well"): (0.1, "x", 1e-6)}, ("restart",))


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_takes_the_larger_part(order):
    parts = [("load", (5.1, "xcore.xs3.xcf1", 1e-6)), ("restart", (5.2, "xcore.xs3.xcf2", 2e-6))]
    across = dict(parts[::order])
    assert measure.largest_of(across, ["load", "restart"]) == (5.2, "xcore.xs3.xcf2", 2e-6,
                                                            "restart")
    assert measure.largest_of(across, ["load"])[0] == 5.1


@pytest.mark.parametrize("parts", [["EN off"], []])
def test_largest_of_a_missing_part_fails(parts):
    with pytest.raises(ValueError):
        measure.largest_of({"load": (5.1, "x", 1e-6)}, parts)


TIME = [0.0, 1.0, 2.0, 3.0, 4.0]


@pytest.mark.parametrize("values, least", [([5.0, 5.0, 4.9, 5.1, 5.0], 4.9),
                                           ([5.0, 5.0, 5.1, 4.9, 5.0], 4.9)])
def test_window_figures(values, least):
    table = waves(TIME, vout=values)
    entry = measure.window_figures(table, "vout", 2.0, 4.0)
    assert entry["least"] == least
    assert entry["ripple"] == pytest.approx(0.2)
    assert entry["mean"] == pytest.approx(table.mean("v(vout)", 2.0, 4.0))
    assert entry["drift"] == pytest.approx(entry["mean"] - table.mean("v(vout)", 0.0, 2.0))


def test_window_without_samples_fails():
    with pytest.raises(ValueError):
        measure.window_figures(waves(TIME, vout=[5.0] * 5), "vout", 2.2, 2.8)


@pytest.mark.parametrize("values", [[5.0, 4.0, 4.5, 5.0, 5.0], [5.0, 4.5, 4.0, 5.0, 5.0]])
def test_least_over(values):
    assert measure.least_over(waves(TIME, vout=values), "vout", 1.0, 3.0) == 4.0
    with pytest.raises(ValueError):
        measure.least_over(waves(TIME, vout=values), "vout", 3.5, 3.9)


@pytest.mark.parametrize("figure", ["window_figures", "least_over"])
def test_window_without_samples_names_both_ends(figure):
    table = waves([value * 1e-6 for value in TIME], vout=[5.0] * 5)
    with pytest.raises(ValueError) as error:
        getattr(measure, figure)(table, "vout", 3.5e-6, 3.9e-6)
    assert str(error.value) == "no samples of vout from 3.500 us to 3.900 us"


@pytest.mark.parametrize("values", [[3e-14, -1e-15, 2e-14], [2e-14, -1e-15, 3e-14]])
def test_mean_and_least(values):
    mean, least = measure.mean_and_least(values)
    assert mean == pytest.approx(49e-15 / 3)
    assert least == -1e-15


def test_mean_and_least_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.mean_and_least([])


@pytest.mark.parametrize("end, fails", [(10e-6, False), (10e-6 - 0.5 * measure.EPSILON, False),
                                        (10e-6 - 2 * measure.EPSILON, True)])
def test_check_end(end, fails):
    table = waves([0.0, 5e-6, end], vout=[0.0, 1.0, 2.0])
    if fails:
        with pytest.raises(ValueError):
            measure.check_end(table, 10e-6)
    else:
        measure.check_end(table, 10e-6)


# pump switches

NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"


@pytest.mark.parametrize("device, expected", [
    (Mos("xcore.xs1.xmn1_1", NFET, "xcore.xs1.x1", "xcore.xs1.gn1", "vin", "vin"), ("n", 1)),
    (Mos("xcore.x7", NFET, "vin", "xcore.xs1_gn2", "xcore.xs1_x2", "vin"), ("n", 2)),
    (Mos("xcore.x8", PFET, "xcore.xs3_x1", "xcore.xs3_gp1", "vout", "vout"), ("p", 1)),
    (Mos("xcore.x9", NFET, "xcore.xs1_gn1", "xcore.xs1_gn2", "vin", "vin"), None),
    (Mos("xcore.x10", PFET, "xcore.xs3_gp1", "xcore.xs3_gp2", "vout", "vout"), None),
    (Mos("xcore.x11", NFET, "xcore.xs1_x2", "xcore.xs1_gn1", "vin", "vin"), None),
    (Mos("xcore.x12", PFET, "xcore.xs1_x1", "xcore.xs1_gn1", "vin", "vin"), None),
    (Mos("xdn_pp1", "sky130_fd_pr__nfet_01v8", "pp1", "a_pp1", "0", "0"), None),
], ids=["schematic", "extracted", "output switch", "n clamp", "p clamp", "other branch",
        "wrong kind", "driver"])
def test_switch_by_nets(device, expected):
    assert core.switch_by_nets(device) == expected


def test_pump_switches_one_for_each_switch():
    devices = core_devices(case("core_extracted.spice"))
    switches = core.pump_switches(devices)
    # X2 is X1 with drain and source swapped
    assert [device.name for device in switches] == ["xcore.x0", "xcore.x1", "xcore.x6",
                                                    "xcore.x7", "xcore.x12", "xcore.x13"]
    fingers = core.pump_switches(core_devices(case("core_schematic.spice")))
    assert len(fingers) == 6


# printed figures

def test_figure_lines():
    figures = {"fwd_max_v": 0.25, "t90_us": None, "iin_ua": 131.23456, "drift_mv": 0.0}
    assert measure.figure_lines(figures) == ["fwd_max_v = 0.2500", "iin_ua = 131.2346",
                                          "drift_mv = 0.0000"]


@pytest.mark.parametrize("figures", [{"ripple_mv": math.nan}, {"ripple_mv": math.inf},
                                     {"ripple_mv": "12"}, {"ripple_mv": True},
                                     {"ripple mv": 1.0}, {"core.ripple_mv": 1.0}])
def test_figure_lines_refuse(figures):
    with pytest.raises(ValueError):
        measure.figure_lines(figures)


# the command

def environment(tmp_path, netlist=None, header=None, **changes):
    netlist = netlist if netlist is not None else CASES / "core_schematic.spice"
    if header is None:
        header = tmp_path / "header.spice"
        header.write_text("* corner\n.temp 27\n")
    environ = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    environ.update(changes)
    return {name: value for name, value in environ.items() if value is not None}


@pytest.fixture
def header_netlist(tmp_path, monkeypatch):
    # the test point is not one the layout writer draws
    monkeypatch.setattr(core, "well_junctions", lambda stage: JUNCTIONS)
    point = core.load_point(CASES / "four_phase_point.toml")
    path = tmp_path / "pump5v_header.spice"
    path.write_text(core.header_netlist(point.header))
    return path


def run_main(tmp_path, header_netlist, capsys, **changes):
    code = core.main(["--point", str(CASES / "four_phase_point.toml"),
                      "--header", str(header_netlist)], environment(tmp_path, **changes))
    out, err = capsys.readouterr()
    return code, out, err


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_DIR": None}, {"SIGNOFF_HEADER": None}, {"SIGNOFF_NETLIST": None},
    {"SIGNOFF_VDD": None}, {"SIGNOFF_VDD": "nan"}, {"SIGNOFF_VDD": "0"}, {"SIGNOFF_VDD": "1.8V"},
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, {"SIGNOFF_HEADER": "/nonexistent/h.spice"},
    {"netlist": CASES / "core_garbled.spice"}, {"netlist": CASES / "core_missing_subckt.spice"},
], ids=["no folder", "no header", "no netlist", "no vdd", "nan vdd", "zero vdd", "vdd word",
        "missing netlist", "missing header", "garbled netlist", "missing subckt"])
def test_main_fails_before_ngspice(tmp_path, header_netlist, capsys, monkeypatch, changes):
    def no_run(*args):
        raise AssertionError("ngspice must not run")
    monkeypatch.setattr(core, "run_deck", no_run)
    code, out, err = run_main(tmp_path, header_netlist, capsys, **changes)
    assert code != 0
    assert out == ""
    assert err.startswith("core: ") and " = " not in err


def test_main_fails_on_a_stale_header(tmp_path, header_netlist, capsys):
    header_netlist.write_text(header_netlist.read_text().replace("w=8", "w=9"))
    code, out, _ = run_main(tmp_path, header_netlist, capsys)
    assert code != 0 and out == ""


def test_main_fails_without_its_point(tmp_path, header_netlist, capsys):
    code = core.main(["--point", str(tmp_path / "missing.toml"), "--header", str(header_netlist)],
                     environment(tmp_path))
    assert code != 0 and capsys.readouterr().out == ""


def test_main_fails_when_ngspice_fails(tmp_path, header_netlist, capsys):
    # the corner header holds no models, so ngspice stops on the first kit device
    code, out, err = run_main(tmp_path, header_netlist, capsys)
    assert code != 0
    assert out == ""
    assert (tmp_path / "run" / "core.sp").exists()
    assert not (tmp_path / "run" / core.WAVES).exists()


def test_main_fails_on_waveforms_short_of_the_stop(tmp_path, header_netlist, capsys,
                                                   monkeypatch):
    def short_run(folder, name, text):
        Path(folder, name).write_text(text)
        Path(folder, core.WAVES).write_text("time v(vout)\n0 0\n1e-6 1\n")
    monkeypatch.setattr(core, "run_deck", short_run)
    code, out, err = run_main(tmp_path, header_netlist, capsys)
    assert code != 0 and out == ""


def test_main_fails_on_a_missing_column(tmp_path, header_netlist, capsys, monkeypatch):
    times = core.sequence(30e6, 10e-6)

    def run_without_nodes(folder, name, text):
        Path(folder, name).write_text(text)
        Path(folder, core.WAVES).write_text(f"time v(vout)\n0 0\n{times.stop} 1\n")
    monkeypatch.setattr(core, "run_deck", run_without_nodes)
    code, out, err = run_main(tmp_path, header_netlist, capsys)
    assert code != 0 and out == ""


def test_built_deck(tmp_path, header_netlist):
    point = core.load_point(CASES / "four_phase_point.toml")
    netlist = CASES / "core_extracted.spice"
    header = core.junction_copy(header_netlist.read_text())
    deck, devices, times, intervals = core.build(point, netlist.read_text(), header, 1.62,
                                                 tmp_path / "header.spice", netlist)
    lines = deck.splitlines()
    assert f".include {tmp_path / 'header.spice'}" in lines
    assert f".include {netlist}" in lines
    assert "XCORE vin vout ph1 ph2 pn1 pn2 pp1 pp2 0 pump5v_core" in lines
    assert "VSIN vhead vin 0" in lines and "VSOUT vout vload 0" in lines
    assert sum(line.startswith(("DPW", "DNW")) for line in lines) == 6
    assert f"tran 1n {times.stop:.6e} 0" in lines
    save = next(line for line in lines if line.startswith("save "))
    for name in ("v(xcore.xs2_x1)", "v(xcore.v1)", "v(vload)", "i(vsout)", "i(vsin)",
                 "i(va_pp1)", "i(vb_ph1)", "i(vvp)"):
        assert name in save.split()
    assert any(isinstance(device, Mos) and device.name == "xh.xmt1_1" for device in devices)
    assert ("diode", "well_ps2dn", "0", "vout") in devices
    assert "VDD vdd 0 1.62" in lines


def test_built_deck_refuses_other_ports(tmp_path, header_netlist):
    point = core.load_point(CASES / "four_phase_point.toml")
    text = case("core_extracted.spice").replace("PP1 PP2 VSS", "PP2 PP1 VSS", 1)
    with pytest.raises(ValueError):
        core.build(point, text, core.junction_copy(header_netlist.read_text()), 1.8,
                   tmp_path / "header.spice", "cells.spice")


# report

def report_details():
    forward = {("load", "n+ in p-well"): (0.237, "xcore.xs2_x1", 40.139e-6),
               ("load", "p-well to deep n-well"): (-1.5, "vout", 40.15e-6)}
    across = {part: (5.42, "xcore.x12", 30.16e-6) for part in ("idle", "start-up", "load")}
    window = {"mean": 6.67, "least": 6.669, "ripple": 2.9e-3, "drift": -2.5e-3}
    return {"estimated": 0, "wells": ["DPW1 vin xcore.v1 well_pw2dn area=89.06 pj=39"], "forward": forward,
            "worst": {"fwd_load_v": (0.237, "n+ in p-well", "xcore.xs2_x1", 40.139e-6, "load")},
            "schedule": [(40.1375e-6, "PH2 rise 1599")], "oxide": across, "oxide_lv": across,
            "mim": across, "plates": {"xcore.x12": ("xcore.xs3_x1", "ph1")},
            "unloaded": window, "loaded": window,
            "supplies": {"vdd": 18.5e-6, "vvp": 92.6e-6}, "gap": [2.8e-14, 3.0e-14],
            "drive": {"n": (1.684, "xcore.x0", 38.16e-6)}, "edges": {"ph1": (8e-11, 5e-11)}}


@pytest.mark.parametrize("t90, shown", [(19.43, "t90: 19.430 us"), (None, "t90: not reached")])
def test_report(t90, shown):
    times = chain.Timing(1e-6, 0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6, 9e-6,
                         10e-6, 3e-6)
    figures = {"iin_ua": 111.1, "t90_us": t90, "restart_least_v": 6.518, "sim_us": 48.15,
               "wall_s": 110.6, "gap_charge_vout_pc": 0.029, "gap_charge_vout_least_pc": 0.028}
    text = core.report("tt", "cells.spice", times, figures, report_details())
    lines = text.splitlines()
    assert "well diode: DPW1 vin xcore.v1 well_pw2dn area=89.06 pj=39" in lines
    assert any("0.237 V at xcore.xs2_x1, 40.1390 us, after PH2 rise 1599" in line
               for line in lines)
    assert "  " + shown in lines
    assert "    across a MIM           5.420 V at xcore.x12 (xcore.xs3_x1 to ph1), 30.1600 us" \
        in lines


# junction estimate

def test_estimated_junctions_on_the_schematic():
    text, count = core.estimated_junctions(case("core_schematic.spice"))
    assert count == 4
    lines = text.splitlines()
    assert "XMN1_1 X1 GN1 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5" \
           " ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "XCF1 X1 PH1 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85" in lines
    assert core_devices(text) == core_devices(case("core_schematic.spice"))


def test_estimated_junctions_leave_an_extracted_netlist_as_it_is():
    original = case("core_extracted.spice")
    assert core.estimated_junctions(original) == (original, 0)


@pytest.mark.parametrize("line", ["X0 a g s b sky130_fd_pr__nfet_g5v0d10v5 l=0.5",
                                  "X0 a g s b sky130_fd_pr__nfet_g5v0d10v5 w=five l=0.5"])
def test_estimated_junctions_need_a_width(line):
    with pytest.raises(ValueError):
        core.estimated_junctions(SUBCKT.format(line))


def test_estimated_junctions_on_a_partly_extracted_netlist():
    body = ("X0 a g s b sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=2 l=0.5\n"
            "X1 a g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5")
    text, count = core.estimated_junctions(SUBCKT.format(body))
    assert count == 1
    assert "X1 a g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        in text.splitlines()


# switch drive of an extracted core

EXTRACTED_SWITCHES = [
    Mos("xcore.x3", PFET, "xcore.xs1_x1", "xcore.xs1_gp1", "xcore.v1", "xcore.v1"),
    Mos("xcore.x5", NFET, "vin", "xcore.xs1_gn1", "xcore.xs1_x1", "vin"),
    Mos("xcore.x9", PFET, "xcore.xs1_gp1", "xcore.xs1_gp2", "xcore.v1", "xcore.v1"),
]


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_least_drive_of_renumbered_switches(first, second):
    gp1, gn1, gp2 = [0.0] * 6, [6.0] * 6, [4.5] * 6
    gp1[first] = 0.8
    gn1[second] = 5.2
    gp2[second] = -3.0
    table = waves([0.0, 1.0, 2.0, 3.0, 4.0, 5.0], **{
        "xcore.xs1_x1": [4.0] * 6, "xcore.v1": [4.5] * 6, "vin": [3.0] * 6,
        "xcore.xs1_gp1": gp1, "xcore.xs1_gn1": gn1, "xcore.xs1_gp2": gp2})
    windows = {("p", 1): [(0.0, 5.0)], ("n", 1): [(0.0, 5.0)], ("p", 2): [], ("n", 2): []}
    least = measure.least_drive(table, core.pump_switches(EXTRACTED_SWITCHES), windows,
                              (0.0, 5.0), settle=0.5, switch=core.switch_by_nets)
    assert least["p"] == (pytest.approx(3.7), "xcore.x3", float(first))
    assert least["n"] == (pytest.approx(2.2), "xcore.x5", float(second))


# ideal phase inputs

def pwl_points(line):
    text = line.split(None, 3)[3]
    numbers = [float(word) for word in re.fullmatch(r"pwl\((.*)\)", text).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


@pytest.mark.parametrize("name, inverted, source, idle, away", [
    ("ph1", True, "VA_ph1 a_ph1 0", 1.8, 0.0),
    ("pp1", True, "VA_pp1 a_pp1 0", 0.0, 1.8),
    ("ph1", False, "VB_ph1 b_ph1 0", 0.0, 1.8),
])
def test_input_source_edges(name, inverted, source, idle, away):
    line = measure.input_source(name, [(10e-9, 20e-9)], 1.8, inverted=inverted)
    assert line.startswith(source + " pwl(")
    expected = [(0.0, idle), (9.95e-9, idle), (10.05e-9, away), (19.95e-9, away),
                (20.05e-9, idle)]
    found = pwl_points(line)
    assert len(found) == len(expected)
    for (at, level), (wanted_at, wanted_level) in zip(found, expected):
        assert at == pytest.approx(wanted_at, rel=1e-6, abs=1e-15)
        assert level == pytest.approx(wanted_level, rel=0, abs=1e-9)
