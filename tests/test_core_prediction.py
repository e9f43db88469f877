import pytest

from bench_modules import load

prediction = load("study/core_prediction.py")

CANDIDATE = ("candidate = amplitude_20mhz: Candidate(point='p.toml', netlist='n', "
             "scheme='amplitude', recycle=False, tank=4e-11, integrator=250000.0, "
             "proportional=0.3)\n")


def study_text(scheme="amplitude"):
    # G = 4 and R = 20 kOhm: unloaded 4 x 1.25 / (1 + 20k / 5M), loaded 4 x 1.4 - 20k x 21 uA
    figures = {"unloaded_v": 5 / 1.004, "vout_load_avg_v": 5.18, "vp_unloaded_v": 1.25,
               "vp_load_v": 1.4, "iout_ua": 21.0, "iin_rail_ua": 106.0, "iin_vdd_ua": 31.8,
               "iin_inputs_ua": 4.0, "fwd_steady_v": 0.2}
    lines = [CANDIDATE.replace("'amplitude'", f"'{scheme}'"), "corner = tt"]
    lines += [f"  {name} = {value:.6f}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def bench_text(rail=113.4857, corner="tt", **changes):
    figures = {"unloaded_v": 7.171315, "vout_load_avg_v": 6.774, "iout_ua": 21.3,
               "iin_ua": rail + 35.8, "iin_rail_ua": rail, "iin_vdd_ua": 31.8,
               "iin_phase_ua": 4.0}
    figures.update(changes)
    lines = [f"netlist = n.spice", f"corner = {corner} (tt, 1.8 V, 27 C, res and cap nominal)"]
    lines += [f"  {name} = {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def test_hand_computed_point():
    # open level 4 x 1.8 = 7.2 V; rail 4 x 21.3 + (106 - 84) x 1.8 / 1.4 = 113.4857 uA
    study = prediction.report_figures(study_text(), "tt")
    figures = prediction.predict(study, prediction.control_of(study_text()), 1.8, 21.3, 3)
    assert figures["unloaded_v"] == pytest.approx(7.2 / 1.004, rel=1e-5)
    assert figures["vout_load_avg_v"] == pytest.approx(6.774, rel=1e-5)
    assert figures["resistance_kohm"] == pytest.approx(20.0, rel=1e-4)
    assert figures["iin_rail_ua"] == pytest.approx(113.4857, rel=1e-5)
    assert figures["iin_ua"] == pytest.approx(149.2857, rel=1e-5)


def test_bench_resistance():
    # (7.171315 - 6.774) / (21.3 uA - 7.171315 V / 5 MOhm)
    figures = prediction.bench_corners(bench_text())["tt"][1]
    assert figures["resistance_kohm"] * 1e3 == pytest.approx(0.397315 / 19.8657e-6, rel=1e-4)


def test_agreeing_bench_has_no_miss():
    text, misses = prediction.table(study_text(), bench_text(), 3)
    assert misses == []
    assert text.splitlines()[-1] == "misses over 10%: none"


@pytest.mark.parametrize("factor, missed", [(1.101, True), (1.099, False), (0.899, True),
                                            (0.901, False)])
def test_rail_just_past_the_tolerance(factor, missed):
    _, misses = prediction.table(study_text(), bench_text(rail=113.4857 * factor), 3)
    assert (("tt", "iin_rail_ua") in misses) == missed


def test_skipping_study_refused():
    with pytest.raises(ValueError, match="not of an amplitude loop"):
        prediction.table(study_text("skip"), bench_text(), 3)


def test_no_shared_corner():
    with pytest.raises(ValueError, match="share no corner"):
        prediction.table(study_text(), bench_text(corner="ss_low_cold"), 3)


def test_bench_missing_figure():
    text = "\n".join(line for line in bench_text().splitlines() if "iin_vdd_ua" not in line)
    with pytest.raises(ValueError, match="gives no iin_vdd_ua at tt"):
        prediction.bench_corners(text)


def test_bench_garbled_figure():
    with pytest.raises(ValueError, match="iin_ua of tt reads 'nan'"):
        prediction.bench_corners(bench_text(iin_ua="nan"))
    with pytest.raises(ValueError, match="reads '1.2.3'"):
        prediction.bench_corners(bench_text(iout_ua="1.2.3"))


def test_bench_garbled_corner_line():
    with pytest.raises(ValueError, match="unreadable corner line"):
        prediction.bench_corners("corner = tt\n  iin_ua = 1\n")


def test_empty_bench_report():
    with pytest.raises(ValueError, match="gives no corner"):
        prediction.bench_corners("netlist = n.spice\n")


def test_missing_file_fails(tmp_path, capsys):
    study = tmp_path / "study.txt"
    study.write_text(study_text())
    status = prediction.main(["--study", str(study), "--bench", str(tmp_path / "none.txt"),
                              "--point", "specs/pump5v_point.toml"])
    assert status == 1
    assert "none.txt" in capsys.readouterr().err
