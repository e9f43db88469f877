import math
from types import SimpleNamespace

import pytest

from bench_modules import load
from report_text import CASES, case, replaced, corner_block, in_corner


hand_checks = load("study/hand_checks.py")

POINT = CASES / "four_phase_point.toml"
EXTRACTED = CASES / "core_extracted.spice"
WIRING = CASES / "core_wiring.spice"
REPORT = CASES / "regulation_report.txt"
GAIN = 0.976
FEMTO = 1e-15


def close(expected):
    # femtofarads lie far below approx's default absolute tolerance
    return pytest.approx(expected, rel=1e-9, abs=0)










def hand_parts(gain=GAIN):
    """Parts of core_wiring.spice, counted by hand."""
    return {
        "pump phase to pump phase": 4 * 1 * FEMTO,
        "pump phase to the other branch's nodes": 4 * (2 + 3) * FEMTO,
        "pump phase to fixed nets": (5 + 7) * FEMTO,
        "pump node wiring": gain * (11 + 13) * FEMTO,
        "switch junctions on pump nodes": gain * 31 * FEMTO * 4,
        "pump driver junctions": 2 * 15 * FEMTO,
    }


# capacitance

@pytest.mark.parametrize("word, farad", [
    ("4.83e-18", 4.83e-18), ("1E-15", 1e-15), ("3.3e+2", 330.0), ("3.3f", 3.3e-15),
    ("3.3F", 3.3e-15), ("2p", 2e-12), ("2P", 2e-12), ("1.5e-3p", 1.5e-15), ("0.5", 0.5),
    ("12", 12.0), (".25f", 0.25e-15)])
def test_capacitance_reads_units_and_exponents(word, farad):
    assert hand_checks.capacitance(word) == close(farad)


@pytest.mark.parametrize("word", ["", "abc", "f", "1.2.3", ".", "1e", "3.3x", "1e-15f2",
                                  "4.83e-18,", "1 f"])
def test_capacitance_refuses_a_garbled_word(word):
    with pytest.raises(ValueError):
        hand_checks.capacitance(word)


# wiring

def test_wiring_of_the_extracted_core():
    pairs = hand_checks.wiring(EXTRACTED.read_text())
    assert pairs == close({("ph1", "vin"): 4.83e-18, ("vss", "xs1_x1"): 3.31415e-15,
                                   ("v1", "xs2_gn1"): 2.0992e-15, ("vout", "vss"): 6.9569e-16})


@pytest.mark.parametrize("line", ["C9 VSS xs1_x1 2f", "C9 xs1_x1 VSS 2f"],
                         ids=["reversed", "same order"])
def test_wiring_sums_parallel_capacitors_in_either_order(line):
    text = replaced(case("core_wiring.spice"), "C5 xs1_x1 VSS 11f\n",
                    f"C5 xs1_x1 VSS 11f\n{line}\n")
    pairs = hand_checks.wiring(text)
    assert pairs[("vss", "xs1_x1")] == close(13 * FEMTO)
    assert len(pairs) == 9


def test_wiring_reads_only_the_cell():
    text = ".subckt pump5v_stage VIN VOUT PH1\nC0 PH1 VSS 1p\n.ends pump5v_stage\n"
    text += case("core_wiring.spice") + ".subckt other PH1 VSS\nC0 PH1 VSS 1p\n.ends\n"
    assert hand_checks.wiring(text) == hand_checks.wiring(case("core_wiring.spice"))


def test_wiring_refuses_a_netlist_without_the_cell():
    text = replaced(case("core_wiring.spice"), ".subckt pump5v_core", ".subckt pump5v_stage")
    with pytest.raises(ValueError, match="no .subckt pump5v_core"):
        hand_checks.wiring(text)
    with pytest.raises(ValueError, match="no .subckt nokit_core"):
        hand_checks.wiring(case("core_wiring.spice"), cell="nokit_core")


def test_wiring_refuses_a_cell_without_capacitors():
    text = "\n".join(line for line in case("core_wiring.spice").splitlines()
                     if not line.startswith("C"))
    with pytest.raises(ValueError, match="no wiring capacitance"):
        hand_checks.wiring(text)


@pytest.mark.parametrize("line", ["C0 PH1 PH2", "C0 PH1 PH2 1f m=2", "C0 PH1"])
def test_wiring_refuses_a_capacitor_line_of_the_wrong_length(line):
    text = replaced(case("core_wiring.spice"), "C0 PH1 PH2 1f", line)
    with pytest.raises(ValueError, match="unreadable capacitor line"):
        hand_checks.wiring(text)


def test_wiring_refuses_a_garbled_capacitance():
    text = replaced(case("core_wiring.spice"), "C4 PH2 VSS 7f", "C4 PH2 VSS 7q")
    with pytest.raises(ValueError, match="unreadable capacitance"):
        hand_checks.wiring(text)


# rail parasitics

@pytest.mark.parametrize("gain", [GAIN, 0.5])
def test_rail_parasitics_by_part(gain):
    parts = hand_checks.rail_parasitics(hand_checks.wiring(case("core_wiring.spice")), gain)
    assert parts == close(hand_parts(gain))


@pytest.mark.parametrize("line, larger", [("C7 PH1 xs1_x1 17f", "C7 PH1 xs1_x1 170f"),
                                           ("C8 xs1_x1 xs2_x2 19f", "C8 xs1_x1 xs2_x2 190f")],
                         ids=["same branch phase to node", "node to node"])
def test_rail_parasitics_leave_out_the_flying_capacitor_and_node_to_node(line, larger):
    grown = replaced(case("core_wiring.spice"), line, larger)
    parts = hand_checks.rail_parasitics(hand_checks.wiring(grown), GAIN)
    assert parts == close(hand_parts())


def test_rail_parasitics_of_the_second_branch_phase():
    # the same branch of PH2 is xsN_x2, so PH2 to xs1_x2 is left out and PH2 to xs1_x1 is not
    text = ".subckt pump5v_core PH1 PH2 VSS\nC0 PH2 xs1_x2 3f\nC1 xs1_x1 PH2 5f\n.ends\n"
    parts = hand_checks.rail_parasitics(hand_checks.wiring(text), GAIN)
    assert parts["pump phase to the other branch's nodes"] == close(20 * FEMTO)
    assert "pump phase to pump phase" not in parts


def test_rail_parasitics_count_junctions_on_every_pump_node_of_the_cell():
    text = EXTRACTED.read_text()
    nodes = hand_checks.cell_pump_nodes(text)
    assert nodes == ["xs1_x1", "xs2_x1", "xs3_x1"]
    parts = hand_checks.rail_parasitics(hand_checks.wiring(text), GAIN, nodes)
    assert parts["switch junctions on pump nodes"] == close(3 * GAIN * 31 * FEMTO)


# report figures

def swapped_corners(text):
    head, tt_rest = text.split("corner = tt\n")
    tt, ss = tt_rest.split("corner = ss_low_cold\n")
    return head + "corner = ss_low_cold\n" + ss + "corner = tt\n" + tt


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_report_figures_pick_the_corner(order):
    text = case("regulation_report.txt")
    text = text if order == "as written" else swapped_corners(text)
    tt = hand_checks.report_figures(text, "tt")
    ss = hand_checks.report_figures(text, "ss_low_cold")
    assert (tt["vp_load_v"], tt["iin_rail_ua"], tt["fwd_steady_v"]) == (1.345, 88.0, 0.19)
    assert (ss["vp_load_v"], ss["iin_rail_ua"], ss["fwd_steady_v"]) == (1.038, 82.5, 0.2)
    assert len(tt) == len(ss) + 2


def test_report_figures_skip_not_reached_and_the_part_lines():
    figures = hand_checks.report_figures(case("regulation_report.txt"), "ss_low_cold")
    assert "t90_us" not in figures and "recovery_release_us" not in figures
    assert "part" not in figures and "fwd" not in figures
    assert figures["recovery_100ua_us"] == 0.3


def test_report_figures_refuse_a_missing_corner():
    with pytest.raises(ValueError, match="no figures of corner ff_high_hot"):
        hand_checks.report_figures(case("regulation_report.txt"), "ff_high_hot")


@pytest.mark.parametrize("value", [
    "abc", "20.0.0", "20,0",
    "nan"])
def test_report_figures_refuse_a_figure_that_is_not_a_number(value):
    text = in_corner(case("regulation_report.txt"), "tt", "iout_ua = 20.0000",
                     f"iout_ua = {value}")
    with pytest.raises(ValueError, match="iout_ua"):
        hand_checks.report_figures(text, "tt")


@pytest.mark.parametrize("name", ["iin_rail_ua", "iout_ua", "vp_load_v", "fwd_steady_v"])
def test_report_figures_refuse_a_missing_figure(name):
    # the other corner still gives it
    block = corner_block(case("regulation_report.txt"), "tt")
    line = next(line for line in block.splitlines() if line.startswith(f"  {name} = "))
    text = in_corner(case("regulation_report.txt"), "tt", line + "\n", "")
    with pytest.raises(ValueError, match=f"no {name} at tt"):
        hand_checks.report_figures(text, "tt")
    assert name in hand_checks.report_figures(text, "ss_low_cold")


def test_report_figures_refuse_a_needed_figure_not_reached():
    text = in_corner(case("regulation_report.txt"), "tt", "fwd_steady_v = 0.1900",
                     "fwd_steady_v = not reached")
    with pytest.raises(ValueError, match="no fwd_steady_v at tt"):
        hand_checks.report_figures(text, "tt")


# agreement

@pytest.mark.parametrize("hand, simulated, agrees", [
    (1.0, 1.999, True), (1.999, 1.0, True), (1.0, 2.001, False), (2.001, 1.0, False),
    (3e-6, 3e-6, True), (1.0, 2.0, True), (2.0, 1.0, True)])
def test_agree_within_the_factor_in_either_order(hand, simulated, agrees):
    assert hand_checks.agree(hand, simulated) is agrees


@pytest.mark.parametrize("hand, simulated, agrees", [
    (1.0, 1.499, True), (1.499, 1.0, True), (1.0, 1.501, False), (1.501, 1.0, False)])
def test_agree_with_another_factor(hand, simulated, agrees):
    assert hand_checks.agree(hand, simulated, factor=1.5) is agrees


@pytest.mark.parametrize("hand, simulated", [
    (0.0, 1.0), (1.0, 0.0), (0.0, 0.0), (-1.0, 1.0), (1.0, -1.0), (-1.0, -1.5),
    (math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, math.inf)])
def test_agree_refuses_zero_negative_and_nan(hand, simulated):
    assert hand_checks.agree(hand, simulated) is False


# check

def made_figures(point, pairs, rail_ratio, overshoot_ratio):
    """Figures whose simulation lies the given factors from the hand figures."""
    vp, iout = 1.3, 20.0
    parts = hand_checks.rail_parasitics(pairs, GAIN)
    hand_rail = point.frequency * vp * sum(parts.values())
    overshoot = iout * 1e-6 / (2 * point.frequency * point.stage.mim_cap)
    return {"vp_load_v": vp, "iout_ua": iout,
            "iin_rail_ua": (point.stages + 1) * iout + hand_rail * rail_ratio * 1e6,
            "fwd_steady_v": overshoot * overshoot_ratio}


@pytest.mark.parametrize("rail_ratio, overshoot_ratio, verdicts", [
    (1.5, 1 / 1.5, ("agree", "agree")), (2.5, 1.5, ("DISAGREE", "agree")),
    (1 / 2.5, 1.5, ("DISAGREE", "agree")), (1.5, 2.5, ("agree", "DISAGREE")),
    (1.5, 1 / 2.5, ("agree", "DISAGREE")), (1 / 2.5, 2.5, ("DISAGREE", "DISAGREE"))])
def test_check_passes_only_when_both_agree(rail_ratio, overshoot_ratio, verdicts):
    point = hand_checks.load_point(POINT)
    pairs = hand_checks.wiring(case("core_wiring.spice"))
    figures = made_figures(point, pairs, rail_ratio, overshoot_ratio)
    lines, passed = hand_checks.check(point, pairs, figures, point.stages)
    assert passed is (verdicts == ("agree", "agree"))
    rail_line = next(line for line in lines if line.startswith("rail less 4 x Iout"))
    overshoot_line = next(line for line in lines if line.startswith("overshoot"))
    assert rail_line.endswith(f"{verdicts[0]} within x2")
    assert overshoot_line.endswith(f"{verdicts[1]} within x2")


def test_check_lists_every_part():
    point = hand_checks.load_point(POINT)
    pairs = hand_checks.wiring(case("core_wiring.spice"))
    lines, _ = hand_checks.check(point, pairs, made_figures(point, pairs, 1, 1), point.stages)
    assert [line.split("  ")[1].strip() for line in lines[1:7]] == list(hand_parts())


def test_check_refuses_a_simulated_rail_below_the_output_charge():
    point = hand_checks.load_point(POINT)
    pairs = hand_checks.wiring(case("core_wiring.spice"))
    figures = made_figures(point, pairs, 1, 1)
    figures["iin_rail_ua"] = 4 * figures["iout_ua"] - 1
    assert hand_checks.check(point, pairs, figures, point.stages)[1] is False


# command line

def run(capsys, corner="tt", **paths):
    files = {"point": POINT, "netlist": WIRING, "report": REPORT, **paths}
    argv = [word for name, path in files.items() for word in (f"--{name}", str(path))]
    code = hand_checks.main(argv + ["--corner", corner])
    return code, capsys.readouterr()


def test_main_passes_when_both_agree(capsys):
    code, output = run(capsys)
    assert code == 0
    assert "hand 8.49 uA, simulated 8.00 uA, agree" in output.out


def test_main_fails_when_one_disagrees(capsys):
    code, output = run(capsys, corner="ss_low_cold")
    assert code == 1
    assert "simulated 2.50 uA, DISAGREE" in output.out
    assert "0.200 V, agree" in output.out


@pytest.mark.parametrize("name", ["point", "netlist", "report"])
def test_main_refuses_a_missing_file(capsys, tmp_path, name):
    code, output = run(capsys, **{name: tmp_path / "missing"})
    assert code == 2
    assert output.err.startswith("hand_checks: ")
    assert output.out == ""


def test_main_refuses_a_missing_corner(capsys):
    code, output = run(capsys, corner="ff_high_hot")
    assert code == 2
    assert "no figures of corner ff_high_hot" in output.err


def test_main_refuses_a_hierarchical_core_without_wiring(capsys):
    code, output = run(capsys, netlist=CASES / "core_missing_subckt.spice")
    assert code == 2
    assert "pump5v_core holds no wiring capacitance" in output.err


def test_main_writes_the_report(capsys, tmp_path):
    out = tmp_path / "hand_checks.txt"
    code, output = run(capsys, out=out)
    assert code == 0
    written = out.read_text().splitlines()
    assert written[0].startswith("# generated by python3 benches/study/hand_checks.py --point")
    assert written[1:] == output.out.splitlines()


# schemes

SKIP = CASES / "regulation_skip_report.txt"
SKIP_RECYCLED = CASES / "regulation_skip_recycled_report.txt"
CANDIDATE_LINE = ("candidate = case: Candidate(point='p.toml', netlist='n', scheme='{}', "
                  "recycle={}, tank=4e-11, rail=None, note='')\n")


@pytest.mark.parametrize("scheme", ["skip", "amplitude"])
@pytest.mark.parametrize("recycle", [True, False])
def test_scheme_of_reads_the_candidate_line(scheme, recycle):
    text = CANDIDATE_LINE.format(scheme, recycle) + "frequency_hz = 3e+07\n"
    assert hand_checks.scheme_of(text) == (scheme, recycle)


@pytest.mark.parametrize("path, expected", [(REPORT, ("amplitude", False)),
                                            (SKIP, ("skip", False)),
                                            (SKIP_RECYCLED, ("skip", True))])
def test_scheme_of_the_report_cases(path, expected):
    assert hand_checks.scheme_of(path.read_text()) == expected


@pytest.mark.parametrize("line", [
    "candidate = case: Candidate(point='p.toml', recycle=True, note='')\n",
    "candidate = case: Candidate(point='p.toml', scheme='skip', note='')\n",
    "candidate = case: Candidate(scheme='skip', recycle=yes)\n",
    "candidate = case: Candidate(scheme='', recycle=True)\n",
    "candidate = case: Candidate(scheme='skip',\nrecycle=True)\n",
    ""], ids=["no scheme", "no recycle", "garbled recycle", "empty scheme", "split line",
              "no candidate"])
def test_scheme_of_refuses_a_report_without_scheme_and_recycle(line):
    with pytest.raises(ValueError, match="no scheme and recycle"):
        hand_checks.scheme_of(line + "frequency_hz = 3e+07\n")


def test_scheme_of_refuses_an_unknown_scheme():
    with pytest.raises(ValueError):
        hand_checks.scheme_of(CANDIDATE_LINE.format("nokit", False))


# check of the skipping scheme, on a point of round numbers
#   f = 25 MHz, C = 2 pF, N = 3, rail parasitics 70 fF to a fixed net plus 30 fF of drivers
#   VP = 1.5 V, VOUT = 5.0 V, I = 20 uA
#   overshoot = 0.976 x 1.5 - (5.0 - 1.5) / 3 = 0.297333 V
#   fired = 20 uA / (2 x 25 MHz x 2 pF x 0.297333 V) = 0.672646
#   rail = 25 MHz x 1.5 V x 100 fF x 0.672646 = 2.522422 uA, halved when recycled

ROUND_POINT = SimpleNamespace(frequency=25e6, stage=SimpleNamespace(mim_cap=2e-12))
ROUND_PAIRS = {("ph1", "vss"): 70 * FEMTO}
ROUND_OVERSHOOT = 0.976 * 1.5 - 3.5 / 3
ROUND_FIRED = 0.672646
ROUND_RAIL = 2.522422e-6


def round_figures(rail=ROUND_RAIL, steady=ROUND_OVERSHOOT, **changes):
    figures = {"vp_load_v": 1.5, "vout_load_avg_v": 5.0, "iout_ua": 20.0,
               "iin_rail_ua": 4 * 20.0 + rail * 1e6, "fwd_steady_v": steady}
    figures.update(changes)
    return figures


def round_check(figures, scheme="skip", recycled=False):
    return hand_checks.check(ROUND_POINT, ROUND_PAIRS, figures, 3, [], scheme, recycled)


def line_of(lines, start):
    return next(line for line in lines if line.lstrip().startswith(start))


def test_round_point_parts():
    assert sum(hand_checks.rail_parasitics(ROUND_PAIRS, GAIN, []).values()) == close(100 * FEMTO)
    assert ROUND_OVERSHOOT == pytest.approx(0.297333, abs=1e-6)


def test_check_skip_hand_figures():
    lines, passed = round_check(round_figures(fired_fraction=0.55))
    assert passed
    assert line_of(lines, "skip scheme") == ("  skip scheme: 0.673 of the slots fire by hand, "
                                             "0.550 in the run")
    assert line_of(lines, "rail less 4 x Iout") == ("rail less 4 x Iout: hand 2.52 uA, "
                                                    "simulated 2.52 uA, agree within x2")
    assert line_of(lines, "overshoot").startswith(
        "overshoot at 20.00 uA: g VP - (VOUT - VP) / N = 0.297 V, largest forward bias in the "
        "steady 20 uA window 0.297 V, agree")


def test_check_skip_recycled_halves_the_rail():
    lines, passed = round_check(round_figures(rail=ROUND_RAIL / 2, fired_fraction=0.55),
                                recycled=True)
    assert passed
    assert line_of(lines, "skip scheme") == ("  skip scheme: 0.673 of the slots fire by hand, "
                                             "0.550 in the run, recycling halves each edge")
    assert "hand 1.26 uA, simulated 1.26 uA, agree" in line_of(lines, "rail less")


def test_check_skip_without_a_measured_fraction_names_the_hand_one_alone():
    lines, _ = round_check(round_figures())
    assert line_of(lines, "skip scheme") == "  skip scheme: 0.673 of the slots fire by hand"


@pytest.mark.parametrize("recycled", [False, True])
@pytest.mark.parametrize("ratio, agrees", [(1.999, True), (1 / 1.999, True), (2.001, False),
                                           (1 / 2.001, False)])
def test_check_skip_rail_just_inside_and_outside_the_factor(recycled, ratio, agrees):
    hand = ROUND_FIRED * 3.75e-6 * (0.5 if recycled else 1.0)
    lines, passed = round_check(round_figures(rail=hand * ratio), recycled=recycled)
    assert passed is agrees
    assert line_of(lines, "rail less").endswith(
        ("agree" if agrees else "DISAGREE") + " within x2")
    assert f"hand {hand * 1e6:.2f} uA" in line_of(lines, "rail less")


@pytest.mark.parametrize("ratio, agrees", [(1.999, True), (1 / 1.999, True), (2.001, False),
                                           (1 / 2.001, False)])
def test_check_skip_overshoot_just_inside_and_outside_the_factor(ratio, agrees):
    lines, passed = round_check(round_figures(steady=0.297333 * ratio))
    assert passed is agrees
    assert line_of(lines, "overshoot").endswith(("agree" if agrees else "DISAGREE") + " within x2")


@pytest.mark.parametrize("share, fired", [(0.999, 0.999), (1.001, 1.0), (3.0, 1.0)])
def test_check_skip_fires_at_most_every_slot(share, fired):
    # 2 f C overshoot = 29.7333 uA fires every slot
    current = 29.7333e-6 * share
    figures = round_figures(rail=3.75e-6 * fired, iout_ua=current * 1e6)
    figures["iin_rail_ua"] = 4 * current * 1e6 + 3.75 * fired
    lines, _ = round_check(figures)
    assert line_of(lines, "skip scheme") == f"  skip scheme: {fired:.3f} of the slots fire by hand"
    assert f"hand {3.75 * fired:.2f} uA" in line_of(lines, "rail less")


def test_check_skip_refuses_a_report_without_the_loaded_vout():
    figures = round_figures()
    del figures["vout_load_avg_v"]
    with pytest.raises(ValueError, match="no vout_load_avg_v"):
        round_check(figures)
    lines, _ = round_check(figures, scheme="amplitude")
    assert "I / (2 f C) = 0.200 V" in line_of(lines, "overshoot")


@pytest.mark.parametrize("factor, reaches", [(1 - 1e-6, False), (1 + 1e-6, True), (0.5, False)])
def test_check_skip_refuses_a_rail_short_of_one_stage_step(factor, reaches):
    # g VP = (VOUT - VP) / N at VP = VOUT / (N g + 1) = 5.0 / 3.928
    figures = round_figures(vp_load_v=5.0 / 3.928 * factor)
    if reaches:
        lines, _ = round_check(figures)
        assert line_of(lines, "skip scheme").startswith("  skip scheme: 1.000 of the slots")
    else:
        with pytest.raises(ValueError, match="does not reach one stage step"):
            round_check(figures)


@pytest.mark.parametrize("name, value", [("vout_load_avg_v", math.nan), ("vp_load_v", math.nan),
                                         ("vout_load_avg_v", math.inf)])
def test_check_skip_refuses_a_garbled_window(name, value):
    with pytest.raises(ValueError, match="does not reach one stage step"):
        round_check(round_figures(**{name: value}))


def test_check_amplitude_recycled_halves_every_slot():
    # I / (2 f C) = 20 uA / 100 uA/V = 0.2 V; 3.75 uA halved
    lines, passed = round_check(round_figures(rail=1.9e-6, steady=0.2, fired_fraction=0.98),
                                scheme="amplitude", recycled=True)
    assert passed
    assert line_of(lines, "amplitude scheme") == (
        "  amplitude scheme: 1.000 of the slots fire by hand, 0.980 in the run, "
        "recycling halves each edge")
    assert "hand 1.88 uA, simulated 1.90 uA, agree" in line_of(lines, "rail less")
    assert "I / (2 f C) = 0.200 V" in line_of(lines, "overshoot")


def test_check_amplitude_without_recycling_names_no_scheme():
    lines, passed = round_check(round_figures(rail=3.75e-6, steady=0.2, fired_fraction=0.98),
                                scheme="amplitude")
    assert passed
    assert not any("scheme" in line for line in lines)
    assert "hand 3.75 uA" in line_of(lines, "rail less")


# command line of the skipping scheme
#   core_wiring.spice: 210.448 fF, four_phase_point.toml: 30 MHz, 1.5995168 pF, three stages
#   tt: overshoot 0.976 x 1.55 - (5.01 - 1.55) / 3 = 0.359467 V, fired 0.579737,
#       rail 30 MHz x 1.55 V x 210.448 fF x 0.579737 = 5.673 uA, 2.837 uA recycled
#   ss_low_cold: overshoot 0.976 x 1.47 - (4.96 - 1.47) / 3 = 0.271387 V, fired 0.767894,
#       rail 3.563 uA recycled

def test_main_skip_recycled_agrees_at_tt(capsys):
    code, output = run(capsys, report=SKIP_RECYCLED)
    assert code == 0
    assert ("  skip scheme: 0.580 of the slots fire by hand, 0.550 in the run, recycling halves "
            "each edge\n") in output.out
    assert "hand 2.84 uA, simulated 3.00 uA, agree within x2" in output.out
    assert ("g VP - (VOUT - VP) / N = 0.359 V, largest forward bias in the steady 20 uA window "
            "0.250 V, agree within x2") in output.out


def test_main_skip_recycled_disagrees_at_ss_low_cold(capsys):
    code, output = run(capsys, corner="ss_low_cold", report=SKIP_RECYCLED)
    assert code == 1
    assert "0.768 of the slots fire by hand, 0.720 in the run" in output.out
    assert "hand 3.56 uA, simulated 8.00 uA, DISAGREE within x2" in output.out
    assert "= 0.271 V, largest forward bias in the steady 20 uA window 0.300 V, agree" \
        in output.out


def test_main_skip_without_recycling(capsys):
    # 0.359467 / 0.18 = 1.997, just inside the factor
    code, output = run(capsys, report=SKIP)
    assert code == 0
    assert "  skip scheme: 0.580 of the slots fire by hand, 0.620 in the run\n" in output.out
    assert "hand 5.67 uA, simulated 5.00 uA, agree" in output.out
    assert "= 0.359 V, largest forward bias in the steady 20 uA window 0.180 V, agree" \
        in output.out


def test_main_skip_steady_window_just_outside_the_factor(capsys, tmp_path):
    report = tmp_path / "regulation_skip.txt"
    report.write_text(replaced(SKIP.read_text(), "fwd_steady_v = 0.1800", "fwd_steady_v = 0.1790"))
    code, output = run(capsys, report=report)
    assert code == 1
    assert "window 0.179 V, DISAGREE within x2" in output.out


@pytest.mark.parametrize("old, new, message", [
    ("scheme='skip', ", "", "no scheme and recycle"),
    ("recycle=True", "recycle=1", "no scheme and recycle"),
    ("  vout_load_avg_v = 5.0100\n", "", "no vout_load_avg_v"),
    ("  vp_load_v = 1.5500\n", "  vp_load_v = 1.2000\n", "1.2000 V does not reach one stage step"),
], ids=["no scheme", "garbled recycle", "no loaded VOUT", "short rail"])
def test_main_refuses_a_garbled_skip_report(capsys, tmp_path, old, new, message):
    report = tmp_path / "regulation_skip.txt"
    text = SKIP_RECYCLED.read_text()
    report.write_text(in_corner(text, "tt", old, new) if old.startswith("  ")
                      else replaced(text, old, new))
    code, output = run(capsys, report=report)
    assert code == 2
    assert message in output.err
    assert output.out == ""
