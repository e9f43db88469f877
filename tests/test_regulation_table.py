import math

import pytest

from bench_modules import load
from report_text import CASES, replaced, corner_block, in_corner


regulation_table = load("study/regulation_table.py")

REPORT = CASES / "regulation_report.txt"
SKIP = CASES / "regulation_skip_report.txt"
CONTROL = {"tank": 40e-12, "integrator": 130000.0, "proportional": 0.0}
PLANT_LABELS = ("gain from VP to VOUT (V/V)", "output resistance (kOhm)",
                "pump pole, R (20 pF + tank) (us)", "loop crossover (kHz)",
                "phase margin (degrees)")
BLOCK = "block input current at budget (uA)"


def close(expected):
    return pytest.approx(expected, rel=1e-9, abs=0)




def written(tmp_path, text, name="regulation_edited.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def rows(table):
    """Entries of each row of a list-table, by the row's label."""
    found = {}
    for line in table.splitlines():
        if line.startswith("   * - "):
            label = line.removeprefix("   * - ")
            found[label] = []
        elif line.startswith("     - "):
            found[label].append(line.removeprefix("     - "))
    return found


def plant_figures(gain, resistance, unloaded=5.0, loaded=4.98, iout_ua=20.0):
    """Window figures of a plant VOUT = G VP - R I, the divider's current alone when unloaded."""
    current_unloaded = unloaded / regulation_table.DIVIDER
    return {"unloaded_v": unloaded, "vout_load_avg_v": loaded, "iout_ua": iout_ua,
            "vp_unloaded_v": (unloaded + resistance * current_unloaded) / gain,
            "vp_load_v": (loaded + resistance * iout_ua * 1e-6) / gain}


def loop_gain(result, control, omega):
    s_value = 1j * omega
    return (result["gain"] * (control["proportional"] + control["integrator"] / s_value)
            / (1 + s_value * result["tau"]))


# block current

@pytest.mark.parametrize("frequency, block_ua", [(40e6, 116.0), (20e6, 111.0), (30e6, 113.5)])
def test_block_current_scales_the_generator_with_the_clock(frequency, block_ua):
    current = regulation_table.block_current({"iin_ua": 100.0}, frequency)
    assert current == close(block_ua * 1e-6)


# plant

@pytest.mark.parametrize("gain, resistance", [(3.9, 20e3), (5.0, 10e3), (3.9, 200.0)])
def test_plant_recovers_gain_and_resistance(gain, resistance):
    result = regulation_table.plant(plant_figures(gain, resistance), CONTROL)
    assert result["gain"] == close(gain)
    assert result["resistance"] == pytest.approx(resistance, rel=1e-6)
    assert result["tau"] == pytest.approx(resistance * (20e-12 + CONTROL["tank"]), rel=1e-6)


def test_plant_margin_90_degrees_when_the_zero_cancels_the_pole():
    tau = 20e3 * (20e-12 + CONTROL["tank"])
    control = {**CONTROL, "proportional": CONTROL["integrator"] * tau}
    result = regulation_table.plant(plant_figures(3.9, 20e3), control)
    assert result["margin_deg"] == pytest.approx(90, abs=1e-6)
    assert result["crossover_hz"] == pytest.approx(3.9 * 130000.0 / (2 * math.pi), rel=1e-6)


def test_plant_margin_below_90_degrees_by_the_pole_with_the_integrator_alone():
    result = regulation_table.plant(plant_figures(3.9, 20e3), CONTROL)
    omega = 2 * math.pi * result["crossover_hz"]
    assert abs(loop_gain(result, CONTROL, omega)) == pytest.approx(1, rel=1e-6)
    assert result["margin_deg"] == pytest.approx(
        90 - math.degrees(math.atan(omega * result["tau"])), abs=1e-6)
    assert 0 < result["margin_deg"] < 89


def test_plant_margin_grows_with_the_proportional_gain():
    margins = [regulation_table.plant(plant_figures(3.9, 20e3),
                                      {**CONTROL, "proportional": kp})["margin_deg"]
               for kp in (0.0, 0.05, 0.1)]
    assert margins == sorted(margins) and margins[0] < margins[-1]


@pytest.mark.parametrize("gain, resistance", [(3.9, -20e3), (3.9, -1.0), (-3.9, 20e3)])
def test_plant_refuses_windows_of_a_negative_gain_or_resistance(gain, resistance):
    with pytest.raises(ValueError, match="no plant from these windows"):
        regulation_table.plant(plant_figures(gain, resistance), CONTROL)


def test_plant_refuses_windows_of_a_core_that_never_started():
    figures = {"unloaded_v": 0.0, "vout_load_avg_v": 0.0, "iout_ua": 0.0,
               "vp_unloaded_v": 0.0, "vp_load_v": 0.0}
    with pytest.raises(ValueError):
        regulation_table.plant(figures, CONTROL)


def crossover_of_integrator_loop(omega):
    """Plant and control whose loop gain is omega / s exactly."""
    tau = 20e3 * (20e-12 + CONTROL["tank"])
    integrator = omega / 3.9
    control = {**CONTROL, "integrator": integrator, "proportional": integrator * tau}
    return regulation_table.plant(plant_figures(3.9, 20e3), control)


@pytest.mark.parametrize("omega", [
    2e3, 5e8,
    500.0,
    2e9])
def test_plant_crossover_found_or_refused_at_the_ends_of_the_search(omega):
    try:
        result = crossover_of_integrator_loop(omega)
    except ValueError:
        return
    assert result["crossover_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert result["margin_deg"] == pytest.approx(90, abs=1e-6)


# table

def test_table_of_two_corners():
    found = rows(regulation_table.table([REPORT]))
    assert found["figure"] == ["report tt", "report ss_low_cold"]
    assert found["VP at 20 uA (V)"] == ["1.345", "1.038"]
    assert found["of which rail, VDD, driver inputs (uA)"] == ["88.0, 22.4, 6.0",
                                                               "82.5, 12.5, 5.0"]
    assert found[BLOCK] == ["129.9", "113.5"]
    assert found["ngspice (s per simulated us)"] == ["5.86", "5.57"]
    assert found["gain from VP to VOUT (V/V)"] == ["4.000", "5.000"]
    assert found["output resistance (kOhm)"] == ["20.0", "10.0"]
    assert found["pump pole, R (20 pF + tank) (us)"] == ["1.20", "0.60"]
    assert all(len(entries) == 2 for entries in found.values())


def test_table_shows_not_reached_for_a_missing_figure():
    found = rows(regulation_table.table([REPORT]))
    assert found["t90 (us)"] == ["14.28", "not reached"]
    assert found["recovery after the release (us)"] == ["5.66", "not reached"]


def test_table_shows_no_loop_for_a_skipping_candidate():
    found = rows(regulation_table.table([REPORT, SKIP]))
    assert found["figure"] == ["report tt", "report ss_low_cold", "skip_report tt"]
    for label in PLANT_LABELS:
        assert found[label][2] == "no loop"
        assert "no loop" not in found[label][:2]
    assert found["ripple at 20 uA (mV)"][2] == "not reached"


def test_table_shows_no_loop_for_a_skipping_candidate_with_loop_settings(tmp_path):
    # a skip line still carries the integrator and tank, but the scheme decides
    text = replaced(REPORT.read_text(), "scheme='amplitude'", "scheme='skip'")
    found = rows(regulation_table.table([written(tmp_path, text)]))
    assert all(found[label] == ["no loop", "no loop"] for label in PLANT_LABELS)


def test_table_refuses_a_report_without_a_corner(tmp_path):
    text = REPORT.read_text().split("corner = ")[0]
    with pytest.raises(ValueError, match="no corner"):
        regulation_table.table([written(tmp_path, text)])


@pytest.mark.parametrize("line", ["", "frequency_hz = fast\n", "frequency_hz =\n"],
                         ids=["missing", "garbled", "empty"])
def test_table_refuses_a_report_without_frequency(tmp_path, line):
    text = replaced(REPORT.read_text(), "frequency_hz = 3e+07\n", line)
    with pytest.raises(ValueError):
        regulation_table.table([written(tmp_path, text)])


def test_table_refuses_a_candidate_without_its_control(tmp_path):
    text = replaced(REPORT.read_text(), "integrator=130000.0, ", "")
    with pytest.raises(ValueError, match="no integrator"):
        regulation_table.table([written(tmp_path, text)])


def last_line(paths):
    return regulation_table.table(paths).splitlines()[-1]


def test_table_block_current_within_just_below_the_limit():
    assert last_line([REPORT]) == ("greatest block input current 129.9 uA against 130 uA: "
                                   "within")


@pytest.mark.parametrize("corner", ["tt", "ss_low_cold"])
def test_table_block_current_over_just_above_the_limit(tmp_path, corner):
    text = REPORT.read_text()
    old = "iin_ua = 116.4000" if corner == "tt" else "iin_ua = 100.0000"
    text = replaced(text, old, "iin_ua = 116.6000")
    assert last_line([written(tmp_path, text)]) == (
        "greatest block input current 130.1 uA against 130 uA: OVER")


@pytest.mark.parametrize("order", [(REPORT, SKIP), (SKIP, REPORT)], ids=["first", "second"])
def test_table_greatest_block_current_in_either_order(order):
    assert last_line(list(order)).startswith("greatest block input current 129.9 uA")


def test_table_shows_not_reached_for_a_missing_cost(tmp_path):
    text = replaced(REPORT.read_text(), "  wall_s = 630.2000\n", "")
    found = rows(regulation_table.table([written(tmp_path, text)]))
    assert found["ngspice (s per simulated us)"] == ["5.86", "not reached"]


# command line

def test_main_prints_the_table(capsys):
    assert regulation_table.main([str(REPORT), str(SKIP)]) == 0
    assert capsys.readouterr().out == regulation_table.table([REPORT, SKIP])


def test_main_refuses_a_missing_file(capsys, tmp_path):
    assert regulation_table.main([str(REPORT), str(tmp_path / "missing.txt")]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("regulation_table: ")


def test_main_refuses_a_report_without_frequency(capsys, tmp_path):
    text = replaced(REPORT.read_text(), "frequency_hz = 3e+07\n", "")
    assert regulation_table.main([str(written(tmp_path, text))]) == 2
    assert "no frequency_hz" in capsys.readouterr().err


def test_main_refuses_a_report_without_the_core_input_current(capsys, tmp_path):
    text = replaced(REPORT.read_text(), "  iin_ua = 100.0000\n", "")
    assert regulation_table.main([str(written(tmp_path, text))]) == 2


# summary

SKIP_RECYCLED = CASES / "regulation_skip_recycled_report.txt"
CORNERS = ["tt", "ss_low_cold"]
WORST = ("fwd_outside_overload_v", "fwd_steady_v", "ripple_mv", "release_peak_v")
WORST_LABELS = ["forward bias outside the overload (V)", "forward bias at 20 uA, steady (V)",
                "ripple at 20 uA (mV)", "release peak (V)"]






def figure_line(text, corner, key):
    return next(line for line in corner_block(text, corner).splitlines()
                if line.startswith(f"  {key} = "))


def with_figure(text, corner, key, value):
    return in_corner(text, corner, figure_line(text, corner, key), f"  {key} = {value}")


def without_figure(text, corner, key):
    return in_corner(text, corner, figure_line(text, corner, key) + "\n", "")


def swapped_corners(text):
    head = text[:text.index("corner = tt\n")]
    return head + corner_block(text, "ss_low_cold") + corner_block(text, "tt")


def test_summary_of_two_reports():
    found = rows(regulation_table.summary([REPORT, SKIP_RECYCLED], CORNERS))
    assert found["candidate"] == ["block current at tt (uA)", "block current at ss_low_cold (uA)",
                                  *WORST_LABELS]
    # tt is the greater in ripple and release peak, ss_low_cold in both forward biases
    assert found["report"] == ["129.9", "113.5", "0.330", "0.200", "16.1", "5.200"]
    assert found["skip_recycled_report"] == ["121.5", "117.5", "0.350", "0.300", "45.0", "5.090"]
    assert len(found) == 3


def test_summary_of_corners_written_in_either_order(tmp_path):
    swapped = written(tmp_path, swapped_corners(REPORT.read_text()), "regulation_report.txt")
    assert swapped.read_text().index("corner = ss_low_cold") < swapped.read_text().index(
        "corner = tt")
    assert regulation_table.summary([swapped], CORNERS) == regulation_table.summary([REPORT],
                                                                                    CORNERS)


def test_summary_of_corners_asked_in_either_order():
    found = rows(regulation_table.summary([REPORT], ["ss_low_cold", "tt"]))
    assert found["candidate"][:2] == ["block current at ss_low_cold (uA)",
                                      "block current at tt (uA)"]
    assert found["report"] == ["113.5", "129.9", "0.330", "0.200", "16.1", "5.200"]


@pytest.mark.parametrize("key, low, high, shown", [
    ("fwd_outside_overload_v", "0.4000", "0.4500", "0.450"),
    ("fwd_steady_v", "0.2100", "0.2200", "0.220"),
    ("ripple_mv", "20.0000", "21.0000", "21.0"),
    ("release_peak_v", "5.3000", "5.3100", "5.310")])
@pytest.mark.parametrize("greater", CORNERS)
def test_summary_takes_the_greatest_over_the_corners(tmp_path, key, low, high, shown, greater):
    text = REPORT.read_text()
    for corner in CORNERS:
        text = with_figure(text, corner, key, high if corner == greater else low)
    found = rows(regulation_table.summary([written(tmp_path, text)], CORNERS))
    assert found["edited"][2 + WORST.index(key)] == shown


def test_summary_worst_over_every_corner_of_the_report_not_only_those_asked():
    found = rows(regulation_table.summary([REPORT], ["tt"]))
    assert found["report"] == ["129.9", "0.330", "0.200", "16.1", "5.200"]


def test_summary_not_run_where_the_report_lacks_the_corner():
    found = rows(regulation_table.summary([REPORT, SKIP_RECYCLED], ["tt", "ff_high_hot"]))
    assert found["candidate"][1] == "block current at ff_high_hot (uA)"
    assert found["report"][:2] == ["129.9", "not run"]
    assert found["skip_recycled_report"][:2] == ["121.5", "not run"]


@pytest.mark.parametrize("key", WORST)
def test_summary_refuses_a_report_without_a_figure(tmp_path, key):
    text = REPORT.read_text()
    for corner in CORNERS:
        text = without_figure(text, corner, key)
    path = written(tmp_path, text)
    # report_figures itself needs fwd_steady_v at every corner
    with pytest.raises(ValueError, match=f"no {key}"):
        regulation_table.summary([path], CORNERS)


def test_summary_refuses_a_report_without_the_steady_forward_bias_at_one_corner(tmp_path):
    text = without_figure(REPORT.read_text(), "tt", "fwd_steady_v")
    with pytest.raises(ValueError, match="no fwd_steady_v at tt"):
        regulation_table.summary([written(tmp_path, text)], CORNERS)


@pytest.mark.parametrize("key, new", [("fwd_outside_overload_v", ""), ("ripple_mv", ""),
                                      ("release_peak_v", ""),
                                      ("ripple_mv", "  ripple_mv = not reached\n")],
                         ids=["fwd_outside_overload_v", "ripple_mv", "release_peak_v",
                              "ripple_mv not reached"])
def test_summary_refuses_a_report_without_a_figure_at_one_corner(tmp_path, key, new):
    text = REPORT.read_text()
    text = in_corner(text, "tt", figure_line(text, "tt", key) + "\n", new)
    with pytest.raises(ValueError):
        regulation_table.summary([written(tmp_path, text)], CORNERS)


def test_summary_refuses_the_skip_case_without_the_overload_figures():
    with pytest.raises(ValueError, match="regulation_skip_report.txt: no fwd_outside_overload_v"):
        regulation_table.summary([REPORT, SKIP], CORNERS)


def test_summary_refuses_an_asked_corner_without_the_core_input_current(tmp_path):
    text = without_figure(REPORT.read_text(), "ss_low_cold", "iin_ua")
    path = written(tmp_path, text)
    with pytest.raises(ValueError, match="no iin_ua"):
        regulation_table.summary([path], CORNERS)
    assert rows(regulation_table.summary([path], ["tt"]))["edited"][0] == "129.9"


def test_summary_refuses_a_report_without_frequency(tmp_path):
    text = replaced(REPORT.read_text(), "frequency_hz = 3e+07\n", "")
    with pytest.raises(ValueError, match="no frequency_hz"):
        regulation_table.summary([written(tmp_path, text)], CORNERS)


# command line of the summary

def test_main_prints_the_summary(capsys):
    argv = [str(REPORT), str(SKIP_RECYCLED), "--summary", "tt,ss_low_cold"]
    assert regulation_table.main(argv) == 0
    output = capsys.readouterr()
    assert output.out == regulation_table.summary([REPORT, SKIP_RECYCLED], CORNERS)
    assert output.err == ""


def test_main_summary_refuses_a_missing_file(capsys, tmp_path):
    argv = [str(REPORT), str(tmp_path / "missing.txt"), "--summary", "tt"]
    assert regulation_table.main(argv) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("regulation_table: ")


def test_main_summary_refuses_a_report_without_a_figure(capsys):
    argv = [str(REPORT), str(SKIP), "--summary", "tt,ss_low_cold"]
    assert regulation_table.main(argv) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "no fwd_outside_overload_v" in output.err


@pytest.mark.parametrize("corners", ["tt,", ",tt", ""], ids=["trailing", "leading", "empty"])
def test_main_summary_refuses_a_garbled_corner_list(capsys, corners):
    assert regulation_table.main([str(REPORT), "--summary", corners]) == 2
