import pytest

from aleps.clock import clock_netlist
from aleps.design import load_point
from bench_modules import load
from report_text import CASES, case, replaced


floor = load("clock_floor_check.py")

FULL = CASES / "clock_floor.spice"
REPOSITORY = CASES.parent.parent
FEMTO = 1e-15


def close(expected):
    # femtofarads lie far below approx's default absolute tolerance
    return pytest.approx(expected, rel=1e-4, abs=0)


def run(tmp_path, capsys, text=None, extra=()):
    path = FULL
    if text is not None:
        path = tmp_path / "pump5v_clock.spice"
        path.write_text(text)
    code = floor.main(["--netlist", str(path), *extra])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table_nets(out):
    lines = out.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("net "))
    end = next(index for index, line in enumerate(lines) if line.startswith("switched "))
    return [line.split()[0] for line in lines[start + 1:end]]


# hand sums

def test_one_net_with_a_wire_and_a_gate_by_hand():
    found = floor.loads(case("clock_floor_one.spice"), {"OPEN": 2})
    # 2 fF of wiring; a 1 um by 0.5 um gate at 3.9 x 8.854e-12 / 4.148 nm = 8.3247 fF/um2,
    # and 0.24631 fF/um of overlap on each side
    gate = 1 * 0.5 * 8.3247 + 2 * 1 * 0.24631
    assert found["OPEN"].wiring == close(2 * FEMTO)
    assert found["OPEN"].gate == close(gate * FEMTO)
    assert found["OPEN"].junction == 0
    assert found["OPEN"].total == close((2 + gate) * FEMTO)

    rows = floor.floor_rows(found, {"OPEN": 2}, 1.8, 20e6)
    assert rows[0][3] == close((2 + gate) * FEMTO * 1.8 * 2 * 20e6)
    assert rows[0][3] == close(0.47916e-6)


def test_junctions_given_and_estimated_by_hand():
    text = replaced(case("clock_floor_one.spice"), "XG2 OUT IN VDD VDD",
                    "XD1 OPEN IN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 as=0.1 pd=2 ps=1 "
                    "w=1 l=0.15\n"
                    "XD2 OPEN IN VDD VDD")
    found = floor.loads(text, {"OPEN": 2})
    # nfet 0.2 um2 at 1.35 fF/um2, 1 um of sidewall at 0.036735 and 1 um of gate edge at 0.23823
    given = 0.2 * 1.35 + (2 - 1) * 0.036735 + 1 * 0.23823
    # pfet 2 um wide, estimated as 0.58 um2 and 4.58 um: 0.7408 fF/um2, 0.099263 and 0.24006 fF/um
    estimated = 2 * 0.29 * 0.7408 + (2 * (2 + 0.29) - 2) * 0.099263 + 2 * 0.24006
    assert found["OPEN"].junction == close((given + estimated) * FEMTO)


def test_poly_resistor_half_at_each_end_by_hand():
    text = replaced(case("clock_floor_one.spice"), "C2 OUT VSS 5f",
                    "XR1 OPEN OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=26")
    found = floor.loads(text, {"OPEN": 2, "OUT": 1})
    half = (26 + 2.08) * (0.35 - 0.056) * 0.106 / 2
    assert found["OPEN"].poly == close(half * FEMTO)
    assert found["OUT"].poly == close(half * FEMTO)


def test_a_capacitor_between_two_switching_nets_counts_on_both():
    found = floor.loads(case("clock_floor.spice"))
    assert found["X0"].wiring == close(1.5 * FEMTO)
    assert found["Y0"].wiring == close(1.5 * FEMTO)
    assert found["X1"].wiring == close(1.0 * FEMTO)


def test_the_full_case_sums_and_ratio(tmp_path, capsys):
    code, out, _ = run(tmp_path, capsys, extra=["--bench-ua", "9.81"])
    assert code == 0
    found = floor.loads(case("clock_floor.spice"))
    hand = sum(load.total * 1.8 * floor.SWINGS[net] * 20e6 for net, load in found.items())
    assert f"hand floor {hand * 1e6:.3f} uA\n" in out
    assert f"bench / hand {9.81e-6 / hand:.3f}\n" in out
    assert len(table_nets(out)) == len(floor.SWINGS)


def test_vdd_and_frequency_scale_the_floor(tmp_path, capsys):
    _, base, _ = run(tmp_path, capsys)
    _, scaled, _ = run(tmp_path, capsys, extra=["--vdd", "0.9", "--frequency", "40e6"])
    line = "hand floor"
    assert next(x for x in base.splitlines() if line in x).split()[-2] == \
        next(x for x in scaled.splitlines() if line in x).split()[-2]


# ordering

@pytest.mark.parametrize("swap_lines", [False, True])
@pytest.mark.parametrize("open_, half, order", [("30f", "20f", ["OPEN", "HALF"]),
                                                ("20f", "30f", ["HALF", "OPEN"])])
def test_table_by_share_in_both_orders(tmp_path, capsys, swap_lines, open_, half, order):
    text = case("clock_floor.spice")
    text = replaced(text, "CWOPEN OPEN VSS 30f\n", f"CWOPEN OPEN VSS {open_}\n")
    text = replaced(text, "CWHALF HALF VSS 20f\n", f"CWHALF HALF VSS {half}\n")
    if swap_lines:
        text = replaced(text, f"CWOPEN OPEN VSS {open_}\nCWHALF HALF VSS {half}\n",
                        f"CWHALF HALF VSS {half}\nCWOPEN OPEN VSS {open_}\n")
    code, out, _ = run(tmp_path, capsys, text)
    assert code == 0
    assert table_nets(out)[:2] == order
    shares = [float(line.split()[-1].rstrip("%")) for line in out.splitlines()
              if line.split() and line.split()[0] in floor.SWINGS]
    assert shares == sorted(shares, reverse=True)
    # each printed share is rounded to 0.005 %
    assert sum(shares) == pytest.approx(100, abs=0.005 * len(shares))


# inputs that fail

def test_a_missing_net_fails(tmp_path, capsys):
    text = replaced(case("clock_floor.spice"), "CWPR PR VSS 1f\n", "")
    code, out, err = run(tmp_path, capsys, text)
    assert code == 1
    assert out == ""
    assert "switching nets not in the netlist: PR" in err


def test_a_net_named_on_a_port_only_is_present():
    text = replaced(case("clock_floor_one.spice"), "CLK EN FIRE", "CLK OPEN EN FIRE")
    text = replaced(text, "C1 OPEN VSS 2f\n", "")
    text = replaced(text, "XG1 OUT OPEN VSS VSS", "XG1 OUT IN VSS VSS")
    assert floor.loads(text, {"OPEN": 2})["OPEN"].total == 0


@pytest.mark.parametrize("old, new, message", [
    ("CWX3 X3 VSS 1f\n", "CWX3 X3 VSS abc\n", "unreadable capacitance in: CWX3 X3 VSS abc"),
    ("CWX3 X3 VSS 1f\n", "CWX3 X3 VSS\n", "unreadable capacitor line"),
    ("CWX3 X3 VSS 1f\n", "CWX3 X3 VSS 1f\nR1 X3 VSS 1k\n", "unparsed line: R1 X3 VSS 1k"),
    ("CWX3 X3 VSS 1f\n", "CWX3 X3 VSS 1f\nXJ X3 sky130_fd_pr__nfet_01v8 w=1 l=1\n",
     "a transistor needs four nets"),
    ("w=0.42 l=0.15\n", "w=0.42 l=abc\n", "unreadable l= in"),
    ("w=0.42 l=0.15\n", "l=0.15\n", "without w="),
    ("l=26\n", "w=0.35\n", "a poly resistor without l="),
    ("CWX3 X3 VSS 1f\n", "CWX3 X3 VSS 1f\nXU X3 VSS sky130_fd_pr__nokit l=1\n",
     "unknown model sky130_fd_pr__nokit"),
    ("XLN1D PN1 D1", "XLN1D PN1 OPEN", "no thin-oxide constants for "
                                       "sky130_fd_pr__nfet_g5v0d10v5 on net OPEN"),
    (".subckt pump5v_clock", ".subckt nokit_clock", "no .subckt pump5v_clock"),
    (".ends pump5v_clock\n", "", "without .ends")])
def test_a_garbled_line_fails(tmp_path, capsys, old, new, message):
    code, out, err = run(tmp_path, capsys, replaced(case("clock_floor.spice"), old, new))
    assert code == 1
    assert out == ""
    assert message in err


def test_a_missing_file_fails(tmp_path, capsys):
    code = floor.main(["--netlist", str(tmp_path / "none.spice")])
    assert code == 1
    assert "none.spice" in capsys.readouterr().err


@pytest.mark.parametrize("option, value", [("--bench-ua", "nan"), ("--bench-ua", "0"),
                                           ("--vdd", "-1.8"), ("--frequency", "inf")])
def test_a_bad_option_fails(tmp_path, capsys, option, value):
    code, out, err = run(tmp_path, capsys, extra=[option, value])
    assert code == 1
    assert option in err


def test_report_file_is_headed_by_its_command(tmp_path, capsys):
    out = tmp_path / "floor.txt"
    code, printed, _ = run(tmp_path, capsys, extra=["--out", str(out)])
    assert code == 0
    first, rest = out.read_text().split("\n", 1)
    assert first.startswith("# generated by python3 benches/clock_floor_check.py --netlist ")
    assert rest == printed


def test_the_schematic_of_the_clock_cell_holds_every_net():
    point = load_point(REPOSITORY / "specs" / "pump5v_point.toml")
    found = floor.loads(clock_netlist(point))
    assert set(found) == set(floor.SWINGS)
    assert all(load.gate + load.junction > 0 for load in found.values())
