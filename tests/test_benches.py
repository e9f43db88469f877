import csv
import math
import subprocess
from pathlib import Path

import pytest

from bench_modules import load


kit = load("kit.py")
stage_copy = load("stage_copy.py")
switch_vth = load("char/switch_vth.py")
stage_gain = load("char/stage_gain.py")
first_edges = load("study/first_edges.py")
double_fire = load("study/double_fire.py")

NETLIST = """\
* pump5v_stage, written by aleps netlist
.subckt pump5v_stage IN OUT PH1 PH2 VSS
XMN1_1 X1 X2 IN PW sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMP1_1 X1 X2 OUT NW sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XMB1_1 PW X2 X1 PW sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XCF1 X1 PH1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
.ends pump5v_stage
"""

FOUR_PHASE_NETLIST = """\
* pump5v_stage, written by aleps netlist
.subckt pump5v_stage IN OUT PH1 PH2 PN1 PN2 PP1 PP2 VSS
XMN1_1 X1 GN1 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMCN1_1 GN1 GN2 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XCN1 GN1 PN1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ends pump5v_stage
"""

POINT = """\
[pump]
stages = 3
frequency = 25e6

[stage]
topology = "cross_coupled"
flying_cap = 1e-12
nmos_width = 10.0
nmos_fingers = 2
nmos_length = 0.5
pmos_width = 20.0
pmos_fingers = 4
pmos_length = 0.5
selector_width = 2.0
selector_length = 0.5
"""


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def fake_netlister():
    # Stands in for `aleps netlist`, the only subprocess left once run_corner is replaced.
    def run(command, **options):
        folder = Path(command[command.index("--out") + 1])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "pump5v_stage.spice").write_text(NETLIST)
        return subprocess.CompletedProcess(command, 0, "", "")
    return run


# stage copy

def test_stage_copy_appends_probe_ports():
    lines = stage_copy.stage_copy(NETLIST).splitlines()
    assert lines[1] == ".subckt pump5v_stage IN OUT PH1 PH2 VSS X1 X2 PW NW"
    assert lines[-1] == ".ends pump5v_stage"


def test_stage_copy_adds_junctions_to_every_transistor():
    lines = stage_copy.stage_copy(NETLIST).splitlines()
    transistors = [line for line in lines if line.startswith("XM")]
    assert len(transistors) == 3
    assert transistors[0].endswith("w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58")
    assert transistors[1].endswith("w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58")
    assert transistors[2].endswith("w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    assert "XCF1 X1 PH1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24" in lines


def test_stage_copy_without_junctions_changes_only_ports():
    original = NETLIST.splitlines()
    copied = stage_copy.stage_copy(NETLIST, junctions=False).splitlines()
    assert copied[1] != original[1]
    assert copied[:1] + copied[2:] == original[:1] + original[2:]


def test_stage_copy_resizes_selectors_only():
    lines = stage_copy.stage_copy(NETLIST, selector_width=10, selector_length=1).splitlines()
    assert lines[4] == ("XMB1_1 PW X2 X1 PW sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1"
                        " ad=2.9 as=2.9 pd=20.58 ps=20.58")
    assert " w=5 l=0.5 " in lines[2] and " w=5 l=0.5 " in lines[3]


def test_stage_copy_needs_the_stage_subckt():
    with pytest.raises(ValueError):
        stage_copy.stage_copy(NETLIST.replace("pump5v_stage", "pump5v_top"))
    with pytest.raises(ValueError):
        stage_copy.stage_copy("")


def test_stage_copy_rejects_unreadable_transistor():
    # A trailing parameter hides the line from the junction pattern.
    with pytest.raises(ValueError):
        stage_copy.stage_copy(NETLIST.replace("w=2 l=0.5", "w=2 l=0.5 mult=1"))


WELL_DIODES = ["DPW PW NW well_pw2dn area=180 pj=54", "DNW VSS NW well_ps2dn area=750 pj=110"]


def test_stage_copy_adds_well_diodes_before_ends():
    original = NETLIST.splitlines()
    copied = stage_copy.stage_copy(NETLIST, junctions=False, wells=("PW", "NW")).splitlines()
    assert copied[2:] == original[2:-1] + WELL_DIODES + [".ends pump5v_stage"]
    assert not [line for line in stage_copy.stage_copy(NETLIST).splitlines()
                if line.startswith("D")]


def test_stage_copy_without_probes_keeps_the_subckt_line():
    original = FOUR_PHASE_NETLIST.splitlines()
    copied = stage_copy.stage_copy(FOUR_PHASE_NETLIST, probes=False,
                                   wells=("IN", "OUT")).splitlines()
    assert copied[:2] == original[:2]
    assert copied[-3:] == ["DPW IN OUT well_pw2dn area=180 pj=54",
                           "DNW VSS OUT well_ps2dn area=750 pj=110", ".ends pump5v_stage"]
    assert copied[3] == ("XMCN1_1 GN1 GN2 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5"
                         " ad=0.29 as=0.29 pd=2.58 ps=2.58")
    assert copied[4] == original[4]


def test_with_junctions_on_a_driver_line():
    line = "XDP_ph1 ph1 a_ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15"
    assert stage_copy.with_junctions(line) == line + " ad=3.48 as=3.48 pd=24.58 ps=24.58"


@pytest.mark.parametrize("line", [
    "XDP_ph1 ph1 a_ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 m=2",
    "XDP_ph1 ph1 a_ph1 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=12",
    "XDP_ph1 ph1 a_ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=12",
    "MDP_ph1 ph1 a_ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15",
])
def test_with_junctions_refuses_malformed_line(line):
    with pytest.raises(ValueError, match="without trailing w= l="):
        stage_copy.with_junctions(line)


def test_junction_copy_changes_only_transistors():
    text = ("* pump5v_header, written by aleps netlist\n"
            ".subckt pump5v_header VP VIN EN VDD VSS\n"
            "XMT1_1 VIN EN VP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15\n"
            "XCF1 X1 PH1 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24\n"
            ".ends pump5v_header\n")
    expected = text.replace("w=8 l=0.15", "w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58")
    assert stage_copy.junction_copy(text) == expected

    with pytest.raises(ValueError):
        stage_copy.junction_copy(text.replace("w=8 l=0.15", "w=8 l=0.15 m=2"))


# switch thresholds

SWEEP_NAMES = ["v-sweep", "in_low", "in_high", "in_body", "ip_low", "ip_high"]


def test_read_sweep(tmp_path):
    path = write_table(tmp_path / "switch_vth.dat", SWEEP_NAMES,
                       [[0.0, 1, 2, 3, 4, 5], [0.005, 6, 7, 8, 9, 10]])
    sweep = switch_vth.read_sweep(path)
    assert sweep["v-sweep"] == [0.0, 0.005]
    assert sweep["in_body"] == [3.0, 8.0]
    assert sweep["ip_high"] == [5.0, 10.0]


@pytest.mark.parametrize("sample, expected", [
    (2.0e-6, 0.2),
    (2.01e-6, 0.1 + 0.1 * 1.0 / 1.01),
    (1.99e-6, 0.2 + 0.1 * 0.01 / 2.01),
])
def test_crossing_at_and_around_the_level(sample, expected):
    gate = [0.0, 0.1, 0.2, 0.3]
    current = [0.0, 1e-6, sample, 4e-6]
    assert switch_vth.CONSTANT_CURRENT == pytest.approx(2e-6)
    assert switch_vth.crossing(gate, current, 2e-6) == pytest.approx(expected, abs=1e-12)


def test_crossing_first_reach_of_the_level():
    gate = [0.0, 0.1, 0.2, 0.3]
    assert switch_vth.crossing(gate, [0.0, 2e-6, 2e-6, 4e-6], 2e-6) == pytest.approx(0.1, abs=1e-12)


def test_crossing_never_reached():
    with pytest.raises(ValueError):
        switch_vth.crossing([0.0, 0.1, 0.2], [0.0, 1e-6, 1.9e-6], 2e-6)
    with pytest.raises(ValueError):
        switch_vth.crossing([], [], 2e-6)


def test_at_gate_nearest_sample():
    gate = [0.0, 0.1, 0.2, 0.3]
    current = [10.0, 20.0, 30.0, 40.0]
    assert switch_vth.at_gate(gate, current, 0.2) == 30.0
    assert switch_vth.at_gate(gate, current, 0.149) == 20.0
    assert switch_vth.at_gate(gate, current, 0.151) == 30.0
    assert switch_vth.at_gate(gate, current, 0.3) == 40.0


def test_at_gate_outside_sweep():
    gate = [0.0, 0.1, 0.2, 0.3]
    current = [10.0, 20.0, 30.0, 40.0]
    with pytest.raises(ValueError):
        switch_vth.at_gate(gate, current, 0.4)
    # a negative index would wrap to the top of the sweep
    with pytest.raises(ValueError):
        switch_vth.at_gate(gate, current, -0.1)


def two_slopes(gate, threshold, knee, first, second):
    current = []
    for voltage in gate:
        if voltage <= threshold:
            current.append(0.0)
        elif voltage <= knee:
            current.append(first * (voltage - threshold))
        else:
            current.append(first * (knee - threshold) + second * (voltage - knee))
    return current


GATE = [k * 0.1 for k in range(21)]


def test_extrapolated_linear_region():
    current = two_slopes(GATE, 0.6, 3.0, 1e-4, 1e-4)
    assert switch_vth.extrapolated(GATE, current, 0.1) == pytest.approx(0.6 - 0.05, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [
    (1e-4, 2e-4, 0.8 - 0.05),
    (2e-4, 1e-4, 0.6 - 0.05),
])
def test_extrapolated_takes_the_steepest_tangent(first, second, expected):
    current = two_slopes(GATE, 0.6, 1.0, first, second)
    assert switch_vth.extrapolated(GATE, current, 0.1) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("drain, expected", [
    (0.5, (1.9 + 0.7) / 2 - 0.25),
    (0.51, 0.7),
])
def test_extrapolated_saturation_above_half_volt(drain, expected):
    # square law: the linear rule meets its tangent at the top interior point
    current = [1e-4 * max(0.0, voltage - 0.7) ** 2 for voltage in GATE]
    assert switch_vth.extrapolated(GATE, current, drain) == pytest.approx(expected, abs=1e-9)


def test_extrapolated_too_few_points():
    with pytest.raises(ValueError):
        switch_vth.extrapolated([0.0, 0.1], [0.0, 1e-6], 0.1)


SWEEP_THRESHOLDS = {"in_low": 0.7, "in_high": 0.6, "in_body": 0.9, "ip_low": 0.8, "ip_high": 0.75}


def square_law_sweep():
    gate = [k * 0.005 for k in range(601)]
    sweep = {"v-sweep": gate}
    for column, threshold in SWEEP_THRESHOLDS.items():
        sweep[column] = [1e-4 * max(0.0, voltage - threshold) ** 2 for voltage in gate]
    return sweep


def test_extract():
    rows = switch_vth.extract(square_law_sweep())
    labels = [(row["device"], row["vds"], row["vsb"]) for row in rows]
    assert labels == [("nfet", 0.1, 0.0), ("nfet", 1.6, 0.0), ("nfet", 0.1, 3.0),
                      ("pfet", 0.1, 0.0), ("pfet", 1.6, 0.0)]
    for row, threshold in zip(rows, SWEEP_THRESHOLDS.values()):
        # 2 uA on 1e-4 A/V^2 is 0.1414 V of overdrive
        assert row["vth_cc"] == pytest.approx(threshold + math.sqrt(0.02), abs=1e-4)
        if row["vds"] > 0.5:
            assert row["vth_gm"] == pytest.approx(threshold, abs=1e-6)
        else:
            assert row["vth_gm"] == pytest.approx((2.995 + threshold) / 2 - 0.05, abs=1e-6)
        assert row["id_1v0"] == pytest.approx(1e-4 * (1.0 - threshold) ** 2)
        assert row["id_1v2"] == pytest.approx(1e-4 * (1.2 - threshold) ** 2)


@pytest.mark.parametrize("column", ["v-sweep", "in_low", "ip_high"])
def test_extract_missing_column(column):
    sweep = square_law_sweep()
    del sweep[column]
    with pytest.raises(KeyError):
        switch_vth.extract(sweep)


# stage gain

def test_switch_sweep(tmp_path):
    (tmp_path / "tt").mkdir()
    write_table(tmp_path / "tt" / "switch_vth.dat", ["v-sweep", "ip_low"], [[0.0, 1.0], [0.5, 2.0]])
    assert stage_gain.switch_sweep(tmp_path, "tt") == {"v-sweep": [0.0, 0.5], "ip_low": [1.0, 2.0]}


STEP_SWEEP = {"v-sweep": [0.0, 0.25, 0.5, 0.75, 1.0], "ip_low": [0.0, 1.0, 3.0, 6.0, 10.0]}


@pytest.mark.parametrize("gate, expected", [
    (0.6, 3.0 + 0.4 * 3.0),
    (0.5, 3.0),
    (0.5 - 1e-6, 3.0 - 8e-6),
    (0.5 + 1e-6, 3.0 + 12e-6),
    (0.0, 0.0),
    (1.0, 10.0),
])
def test_current_at_interpolates(gate, expected):
    assert stage_gain.current_at(STEP_SWEEP, "ip_low", gate) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("gate", [1.0 + 1e-6, -0.1])
def test_current_at_outside_sweep(gate):
    with pytest.raises(ValueError):
        stage_gain.current_at(STEP_SWEEP, "ip_low", gate)


def test_current_at_missing_column():
    with pytest.raises(KeyError):
        stage_gain.current_at(STEP_SWEEP, "in_low", 0.5)


THRESHOLD_HEADER = ("# generated\n# W/L = 10/0.5 um\n"
                    "corner,process,temp_c,device,vds_v,vsb_v,vth_cc_v,vth_gm_v,id_at_1v0_a,id_at_1v2_a\n")


def test_thresholds_keep_low_drain_zero_body(tmp_path):
    path = tmp_path / "switch_vth.csv"
    path.write_text(THRESHOLD_HEADER
                    + "tt,tt,27,nfet,0.1,0,0.783,0.824,3.772e-05,9.587e-05\n"
                    + "tt,tt,27,nfet,1.6,0,0.716,0.743,9.453e-05,2.781e-04\n"
                    + "tt,tt,27,nfet,0.1,3,1.210,1.250,1.0e-06,2.0e-06\n"
                    + "tt,tt,27,pfet,0.1,0,0.977,1.010,1.0e-05,3.0e-05\n"
                    + "tt,tt,27,pfet,0.11,0,0.500,0.600,1.0e-05,2.0e-05\n"
                    + "tt,tt,27,pfet,0.09,0,0.400,0.500,1.0e-05,2.0e-05\n"
                    + "tt,tt,27,nfet,0.1,0.01,0.790,0.830,3.0e-05,9.0e-05\n")
    assert stage_gain.thresholds(path) == {("tt", "nfet"): 0.783, ("tt", "pfet"): 0.977}


def test_thresholds_garbled(tmp_path):
    path = tmp_path / "switch_vth.csv"
    with pytest.raises(FileNotFoundError):
        stage_gain.thresholds(path)

    path.write_text("")
    with pytest.raises(ValueError):
        stage_gain.thresholds(path)

    path.write_text(THRESHOLD_HEADER)
    with pytest.raises(ValueError):
        stage_gain.thresholds(path)

    path.write_text(THRESHOLD_HEADER + "tt,tt,27,nfet,0.1,0,n/a,0.824,3.772e-05,9.587e-05\n")
    with pytest.raises(ValueError):
        stage_gain.thresholds(path)

    path.write_text(THRESHOLD_HEADER + "tt,tt,27,nfet,0.1\n")
    with pytest.raises(IndexError):
        stage_gain.thresholds(path)


NGSPICE_OUTPUT = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
cgg_n_on = 1.037894e-14
cgg_n_off = 6.510010e-15
cgg_p_on = 9.922583e-15
cgg_p_off = 3.745565e-15
gain = 9.512792e-01
cflying = 1.500424e-12
"""


def fake_ngspice(stdout):
    def run(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout, "")
    return run


def test_run_corner_reads_printed_values(tmp_path, monkeypatch):
    monkeypatch.setattr(stage_gain.subprocess, "run", fake_ngspice(NGSPICE_OUTPUT))
    values = stage_gain.run_corner(tmp_path / "gain_tt", NETLIST, "tt", 27, "nom")
    assert values == {"cgg_n_on": 1.037894e-14, "cgg_n_off": 6.510010e-15,
                      "cgg_p_on": 9.922583e-15, "cgg_p_off": 3.745565e-15,
                      "gain": 9.512792e-01, "cflying": 1.500424e-12}
    deck = (tmp_path / "gain_tt" / "stage_gain.sp").read_text()
    assert "\nXC cf 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24\n" in deck
    assert "\n.temp 27\n" in deck


@pytest.mark.parametrize("stdout", [
    NGSPICE_OUTPUT.replace("gain = 9.512792e-01\n", ""),
    "",
])
def test_run_corner_missing_measurement(tmp_path, monkeypatch, stdout):
    monkeypatch.setattr(stage_gain.subprocess, "run", fake_ngspice(stdout))
    with pytest.raises(RuntimeError):
        stage_gain.run_corner(tmp_path / "gain_tt", NETLIST, "tt", 27, "nom")


def test_run_corner_garbled_measurement(tmp_path, monkeypatch):
    monkeypatch.setattr(stage_gain.subprocess, "run",
                        fake_ngspice(NGSPICE_OUTPUT.replace("9.512792e-01", "failed")))
    with pytest.raises(ValueError):
        stage_gain.run_corner(tmp_path / "gain_tt", NETLIST, "tt", 27, "nom")


# pfet threshold above nfet at tt, below it at ss_low_cold
GAIN_THRESHOLDS = {"tt": (0.9, 0.7), "ss_low_cold": (0.7, 0.9),
                   "ss_low_hot": (0.8, 0.8), "ff_high_cold": (0.8, 0.8)}

GAIN_VALUES = {"cflying": 1e-12, "gain": 1 / 1.2, "cgg_n_on": 25e-15, "cgg_n_off": 5e-15,
               "cgg_p_on": 50e-15, "cgg_p_off": 10e-15}


def gain_bench(tmp_path, monkeypatch, thresholds=GAIN_THRESHOLDS):
    monkeypatch.setattr(stage_gain.subprocess, "run", fake_netlister())
    monkeypatch.setattr(stage_gain, "run_corner", lambda *arguments: dict(GAIN_VALUES))
    monkeypatch.setattr(stage_gain, "HERE", tmp_path)

    lines = [THRESHOLD_HEADER.rstrip("\n")]
    for corner, (vth_p, vth_n) in thresholds.items():
        lines.append(f"{corner},x,27,nfet,0.1,0,{vth_n},0,0,0")
        lines.append(f"{corner},x,27,pfet,0.1,0,{vth_p},0,0,0")
    (tmp_path / "switch_vth.csv").write_text("\n".join(lines) + "\n")

    build = tmp_path / "build"
    gate = [k * 0.25 for k in range(13)]
    for corner in GAIN_THRESHOLDS:
        (build / corner).mkdir(parents=True)
        write_table(build / corner / "switch_vth.dat", ["v-sweep", "ip_low", "in_low"],
                    [[voltage, 1e-4 * voltage, 2e-4 * voltage] for voltage in gate])
    (tmp_path / "point.toml").write_text(POINT)
    return ["--point", str(tmp_path / "point.toml"), "--build", str(build),
            "--out", str(tmp_path / "stage_gain.csv")]


def test_stage_gain_table(tmp_path, monkeypatch):
    arguments = gain_bench(tmp_path, monkeypatch)
    assert stage_gain.main(arguments) == 0
    text = (tmp_path / "stage_gain.csv").read_text().splitlines()
    table = csv.DictReader(line for line in text if not line.startswith("#"))
    rows = {row["corner"]: row for row in table}
    assert list(rows) == ["tt", "ss_low_cold", "ss_low_hot", "ff_high_cold"]

    # C = 1 pF, off top plate 200 fF, turning-on gates (10 x 2 + 20 x 4) / 2 = 50 fF
    tt = rows["tt"]
    assert float(tt["ctop_off_ff"]) == 200
    assert float(tt["ctop_ff"]) == 250
    assert float(tt["g"]) == pytest.approx(0.8)
    # droop 21 uA / (2 x 25 MHz x 1 pF), D = 0.8 x 1.8 - 0.42
    assert float(tt["droop_v"]) == pytest.approx(0.42)
    assert float(tt["d_v"]) == pytest.approx(1.02)
    assert float(tt["d_margin_v"]) == pytest.approx(0.12)
    # limit 50 uA/V x (1.44 - max(0.9, 0.7))
    assert float(tt["limit_ua"]) == pytest.approx(27.0)
    assert float(tt["limit_over_required"]) == pytest.approx(0.98)
    # 0.1 V / 102 uA x 10 / 20 on 1 pF, nfet 0.1 V / 204 uA x 10 / 10, start at 1.86 V
    assert float(tt["tau_p_end_ns"]) == pytest.approx(0.49)
    assert float(tt["tau_n_end_ns"]) == pytest.approx(0.49)
    assert float(tt["tau_p_start_ns"]) == pytest.approx(0.27)
    assert float(tt["transfer_over_tau_p"]) == pytest.approx(37.13)

    # D = 0.8 x 1.62 - 0.42, limit 50 uA/V x (1.296 - max(0.7, 0.9))
    cold = rows["ss_low_cold"]
    assert float(cold["d_v"]) == pytest.approx(0.876)
    assert float(cold["d_margin_v"]) == pytest.approx(0.176)
    assert float(cold["limit_ua"]) == pytest.approx(19.8)


def test_stage_gain_missing_corner_threshold(tmp_path, monkeypatch):
    thresholds = {corner: GAIN_THRESHOLDS[corner] for corner in ("tt", "ss_low_cold", "ss_low_hot")}
    arguments = gain_bench(tmp_path, monkeypatch, thresholds)
    with pytest.raises(KeyError):
        stage_gain.main(arguments)


def test_stage_gain_missing_sweep_column(tmp_path, monkeypatch):
    arguments = gain_bench(tmp_path, monkeypatch)
    write_table(tmp_path / "build" / "ss_low_hot" / "switch_vth.dat", ["v-sweep", "in_low"],
                [[0.0, 0.0], [3.0, 6e-4]])
    with pytest.raises(KeyError):
        stage_gain.main(arguments)


# first edges

WAVE_NAMES = ["time", "v(IN)", "v(OUT)", "v(X1)", "v(X2)", "v(PW)", "v(NW)", "v(PH1)", "v(PH2)",
              "i_pw_nw", "i_sub_nw", "i_mp1", "i_mp2", "i_mb34", "i_mn1", "i_mn2", "i_mb12"]
NAMES = [name.lower() for name in WAVE_NAMES]


def wave(time, **values):
    # idle: every junction reverse biased
    nodes = {"v(in)": 1.8, "v(out)": 1.8, "v(x1)": 1.8, "v(x2)": 1.8, "v(pw)": 1.0, "v(nw)": 2.5}
    nodes.update({f"v({name})": value for name, value in values.items() if not name.startswith("i_")})
    nodes.update({name: value for name, value in values.items() if name.startswith("i_")})
    return [time] + [nodes.get(name, 0.0) for name in NAMES[1:]]


def bias(rows, pmos_fingers=4, nmos_fingers=2, names=NAMES):
    return first_edges.forward_bias(names, rows, pmos_fingers, nmos_fingers)


def test_read_waves(tmp_path):
    path = write_table(tmp_path / "first_edges.dat", WAVE_NAMES, [wave(0.0), wave(1e-9, out=2.0)])
    names, rows = first_edges.read_waves(path)
    assert names == NAMES
    assert rows[1][NAMES.index("v(out)")] == 2.0


@pytest.mark.parametrize("time, expected", [
    (1.0e-9, ("before the first edge", 0)),
    (first_edges.START + 0.3e-9 / 2, ("PH1 rise", 1)),
    (16.30e-9, ("PH1 rise", 1)),
    (16.33e-9, ("PH1 fall", 2)),
    (20e-9, ("PH2 rise", 3)),
    (34e-9, ("PH2 fall", 4)),
    (35e-9, ("PH1 rise", 5)),
])
def test_edge_name(time, expected):
    # PH1 rises at 1.15 ns and falls 1.5 ns before PH2 rises at 17.82 ns
    assert first_edges.edge_name(time, 0.3e-9) == expected


def test_edge_name_slower_edge():
    assert first_edges.edge_name(1.5e-9, 2e-9) == ("before the first edge", 0)
    assert first_edges.edge_name(2e-9, 2e-9) == ("PH1 rise", 1)


@pytest.mark.parametrize("node", ["x1", "x2", "out"])
@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_p_in_nw_worst(node, order):
    rows = [wave(2e-9, **{node: 3.0}), wave(4e-9, **{node: 3.4})][::order]
    worst, *_ = bias(rows)
    assert worst["p_in_nw"] == pytest.approx((0.9, 4e-9))


@pytest.mark.parametrize("node", ["x1", "x2", "in"])
@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_n_in_pw_worst(node, order):
    rows = [wave(2e-9, **{node: 0.7}), wave(4e-9, **{node: 0.4})][::order]
    worst, *_ = bias(rows)
    assert worst["n_in_pw"] == pytest.approx((0.6, 4e-9))


@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_wells(order):
    rows = [wave(2e-9, pw=1.2, nw=1.0), wave(4e-9, pw=1.0, nw=0.5)][::order]
    worst, *_ = bias(rows)
    assert worst["pw_nw"] == pytest.approx((0.5, 4e-9))
    assert worst["sub_nw"] == pytest.approx((-0.5, 4e-9))


def test_forward_bias_tie_keeps_first_time():
    rows = [wave(2e-9, out=3.0), wave(4e-9, out=3.0)]
    worst, *_ = bias(rows)
    assert worst["p_in_nw"] == pytest.approx((0.5, 2e-9))


@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_peak_currents(order):
    first = wave(2e-9, i_pw_nw=3e-6, i_sub_nw=7e-6, i_mp1=1e-6, i_mp2=2e-6, i_mb34=0.5e-6,
                 i_mn1=3e-6, i_mn2=1e-6, i_mb12=1e-6)
    second = wave(4e-9, i_pw_nw=5e-6, i_sub_nw=6e-6, i_mb34=10e-6, i_mb12=7e-6)
    _, peaks, _, _ = bias([first, second][::order], pmos_fingers=5, nmos_fingers=2)
    assert peaks["i_pw_nw"] == pytest.approx(5e-6)
    assert peaks["i_sub_nw"] == pytest.approx(7e-6)
    # 5 x (1 + 2) + 0.5 uA against 10 uA, 2 x (3 + 1) + 1 uA against 7 uA
    assert peaks["i_p_junctions"] == pytest.approx(15.5e-6)
    assert peaks["i_n_junctions"] == pytest.approx(9e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_peak_currents_all_negative(order):
    first = wave(2e-9, i_pw_nw=-3e-6, i_sub_nw=-7e-6, i_mp1=-1e-6, i_mp2=-2e-6, i_mb34=-0.5e-6,
                 i_mn1=-3e-6, i_mn2=-1e-6, i_mb12=-1e-6)
    second = wave(4e-9, i_pw_nw=-5e-6, i_sub_nw=-6e-6, i_mp1=-0.5e-6, i_mp2=-0.5e-6,
                  i_mb34=-10e-6, i_mn1=-1e-6, i_mn2=-1e-6, i_mb12=-7e-6)
    _, peaks, _, _ = bias([first, second][::order], pmos_fingers=5, nmos_fingers=2)
    assert peaks["i_pw_nw"] == pytest.approx(-3e-6)
    assert peaks["i_sub_nw"] == pytest.approx(-6e-6)
    # 5 x (-1 - 2) - 0.5 uA against 5 x (-0.5 - 0.5) - 10 uA,
    # 2 x (-3 - 1) - 1 uA against 2 x (-1 - 1) - 7 uA
    assert peaks["i_p_junctions"] == pytest.approx(-15e-6)
    assert peaks["i_n_junctions"] == pytest.approx(-9e-6)


def test_forward_bias_final_output():
    _, _, final_out, _ = bias([wave(0.0, out=1.0), wave(1e-9, out=2.0), wave(2e-9, out=1.5)])
    assert final_out == 1.5


@pytest.mark.parametrize("order", [1, -1])
def test_forward_bias_by_half_period(order):
    start = first_edges.START
    half = first_edges.PERIOD / 2
    inside = [wave(start, out=2.8), wave(start + half - 1e-12, out=3.1)][::order]
    rows = [wave(start - 1e-12, out=4.0)] + inside + [wave(start + half + 1e-12, out=2.9)]
    *_, by_half_period = bias(rows)
    assert list(by_half_period) == [0, 1]
    assert by_half_period[0] == pytest.approx(0.6)
    assert by_half_period[1] == pytest.approx(0.4)


def test_forward_bias_half_periods_start_at_start():
    start = first_edges.START
    *_, by_half_period = bias([wave(start - 1e-12, out=4.0), wave(start, out=2.9)])
    assert by_half_period == {0: pytest.approx(0.4)}


@pytest.mark.parametrize("column", ["v(nw)", "v(in)", "i_sub_nw", "i_mb12"])
def test_forward_bias_missing_column(column):
    index = NAMES.index(column)
    names = NAMES[:index] + NAMES[index + 1:]
    rows = [row[:index] + row[index + 1:] for row in [wave(0.0), wave(1e-9)]]
    with pytest.raises(KeyError):
        bias(rows, names=names)


def test_forward_bias_no_rows():
    with pytest.raises(IndexError):
        bias([])


def test_first_edges_names_largest_junction(tmp_path, monkeypatch, capsys):
    # tt: p_in_nw 0.9 over n_in_pw 0.4; ss_low_cold: pw_nw 0.95 over p_in_nw 0.8
    waves = {
        "tt": [wave(0.0), wave(2e-9, out=2.9, pw=2.2, nw=2.0), wave(3e-9)],
        "ss_low_cold": [wave(0.0), wave(20e-9, pw=1.95, nw=1.0), wave(21e-9)],
    }
    monkeypatch.setattr(first_edges.subprocess, "run", fake_netlister())
    monkeypatch.setattr(first_edges, "run_corner",
                        lambda folder, *arguments: (NAMES, waves[folder.name]))
    (tmp_path / "point.toml").write_text(POINT)

    assert first_edges.main(["--point", str(tmp_path / "point.toml"), "--build", str(tmp_path),
                             "--corners", "tt,ss_low_cold"]) == 0
    _, tt, cold = capsys.readouterr().out.split("corner = ")
    assert "  fwd_max_v = 0.900\n" in tt
    assert "  fwd_max_junction = p_in_nw, edge 1 (PH1 rise), 2.00 ns\n" in tt
    assert "  fwd_max_v = 0.950\n" in cold
    assert "  fwd_max_junction = pw_nw, edge 3 (PH2 rise), 20.00 ns\n" in cold


# double fire, in coulombs: pytest.approx needs abs=0 below its 1e-12 default

PACKET_NAMES = ["time", "v(X1)", "v(X2)", "v(PH1)", "v(PH2)", "i(VOUT)"]
HALF = double_fire.HALF


def packet_rows(samples):
    # pump nodes carry values unlike the current, so a wrong column shows
    return [[time, 2.4, 2.5, 0.0, 1.98, current] for time, current in samples]


def test_packets_split_at_slot_boundary(tmp_path):
    path = write_table(tmp_path / "double_fire.dat", PACKET_NAMES,
                       packet_rows([(0.0, 1e-6), (HALF, 1e-6), (2 * HALF, 3e-6)]))
    expected = [1e-6 * HALF, 2e-6 * HALF]
    assert double_fire.packets(path, [1, 2]) == pytest.approx(expected, rel=1e-6, abs=0)


def test_packets_go_by_the_earlier_sample(tmp_path):
    # each trapezoid counts in the slot of its first sample, later slots are dropped
    delta = 0.1e-9
    samples = [(0.0, 1e-6), (HALF - delta, 1e-6), (HALF + delta, 3e-6), (2 * HALF - delta, 3e-6),
               (2 * HALF + delta, 5e-6), (3 * HALF, 5e-6)]
    path = write_table(tmp_path / "double_fire.dat", PACKET_NAMES, packet_rows(samples))
    expected = [1e-6 * (HALF - delta) + 2e-6 * 2 * delta,
                3e-6 * (HALF - 2 * delta) + 4e-6 * 2 * delta]
    assert double_fire.packets(path, [1, 2]) == pytest.approx(expected, rel=1e-6, abs=0)


def test_packets_one_slot_per_schedule_entry(tmp_path):
    path = write_table(tmp_path / "double_fire.dat", PACKET_NAMES,
                       packet_rows([(0.0, 1e-6), (HALF, 1e-6), (2 * HALF, 1e-6)]))
    expected = [1e-6 * HALF, 1e-6 * HALF, 0.0]
    assert double_fire.packets(path, [1, 0, 1]) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [
    "",
    " time i(VOUT)\n",
    " time i(VOUT)\n 0.0 1e-6\n",
    " time i(VOUT)\n 0.0 1e-6\n 1e-9 x\n",
    " time i(VOUT)\n 0.0 1e-6\n 1e-9\n 2e-9 1e-6\n",
    " time i(VOUT)\n 0.0 1e-6\n\n 1e-9 1e-6\n",
    " time v(X1)\n 0.0 1e-6\n 1e-9 1e-6\n",
])
def test_packets_garbled(tmp_path, text):
    path = tmp_path / "double_fire.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        double_fire.packets(path, [1, 2])


def test_packets_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        double_fire.packets(tmp_path / "double_fire.dat", [1, 2])


def test_phase_sources_skip_a_slot():
    lines = double_fire.phase_sources([1, 0, 2]).splitlines()
    assert lines[0] == ("VPH1 PH1 0 pwl(0.0000e+00 0 7.5000e-10 0 1.0500e-09 1.98"
                        " 1.5617e-08 1.98 1.5917e-08 0)")
    # slot 2 starts at 33.33 ns
    assert lines[1] == ("VPH2 PH2 0 pwl(0.0000e+00 0 3.4083e-08 0 3.4383e-08 1.98"
                        " 4.8950e-08 1.98 4.9250e-08 0)")


# kit

def test_corner_text_nominal_passives():
    text = ".lib $COMBINED/sky130.lib.spice tt\n.temp 27\n"
    deck = kit.corner_text(text, "ss", -40)
    assert ".lib $COMBINED/sky130.lib.spice ss\n" in deck
    assert ".temp -40" in deck
    assert "parameters_cap" not in deck


@pytest.mark.parametrize("passives", ["low", "high"])
def test_corner_text_corner_passives(passives):
    deck = kit.corner_text(".lib x.spice tt\n.temp 27\n", "ff", 125, passives)
    assert f"{kit.MODELS}/parameters_cap_{passives}.spice" in deck
    assert deck.index(".lib x.spice ff") < deck.index("parameters_cap")


def test_deck_text_expands_the_kit_folder(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".lib $COMBINED/sky130.lib.spice tt\n")
    assert kit.deck_text(deck) == f".lib {kit.COMBINED}/sky130.lib.spice tt\n"


def test_read_table_allows_trailing_blank_lines(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time v(x)\n 0 1\n 1e-9 2\n\n\n")
    names, rows = kit.read_table(path)
    assert names == ["time", "v(x)"] and rows == [[0.0, 1.0], [1e-9, 2.0]]


@pytest.mark.parametrize("text", [
    "",
    " time v(x)\n",
    " time v(x)\n 0 1\n\n 1e-9 2\n",
    " time v(x)\n 0 1 5\n",
    " time v(x)\n 0 one\n",
    " time v(x)\n 0 nan\n",
    " time v(x)\n 0 1\n 1e-9 inf\n",
    " time v(x)\n 0 -inf\n 1e-9 2\n",
])
def test_read_table_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        kit.read_table(path)


@pytest.mark.parametrize("value", ["nan", "NaN", "-nan", "inf", "-inf", "Infinity", "-INFINITY"])
def test_read_table_names_the_file_with_nan_or_inf(tmp_path, value):
    path = tmp_path / "wave.dat"
    path.write_text(f" time v(x)\n 0 1\n 1e-9 {value}\n")
    with pytest.raises(ValueError, match="wave.dat: a value is nan or inf"):
        kit.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.read_table(tmp_path / "none.dat")


# wrdata readers of the scripts

READERS = {
    "read_sweep": lambda path: switch_vth.read_sweep(path),
    "switch_sweep": lambda path: stage_gain.switch_sweep(path.parent.parent, path.parent.name),
    "read_waves": lambda path: first_edges.read_waves(path),
}

GARBLED = [
    "",
    " a b\n",
    " a b\n 0.0 1.0\n 0.005 abc\n",
    " a b\n 0.0 1.0\n 0.5 1,0\n",
    " a b\n 0.0 2.5\n 1e-9 2.5V\n",
    " a b\n 0.0 1.0\n 0.005\n",
    " a b\n 0.0\n",
    " a b\n 0.0 1.0 2.0\n",
    " a b\n 0.0 nan\n",
    " a b\n 0.0 1.0\n 1e-9 inf\n",
    " a b\n 0.0 -inf\n 1e-9 1.0\n",
    " a b\n NaN 1.0\n 1e-9 infinity\n",
]


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("text", GARBLED)
def test_reader_refuses_garbled_output(tmp_path, reader, text):
    path = tmp_path / "tt" / "switch_vth.dat"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(ValueError):
        READERS[reader](path)


@pytest.mark.parametrize("reader", READERS)
def test_reader_missing_file(tmp_path, reader):
    with pytest.raises(FileNotFoundError):
        READERS[reader](tmp_path / "tt" / "switch_vth.dat")
