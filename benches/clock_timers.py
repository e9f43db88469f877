"""The clock cell's idle clear and header hold after EN falls, at the locked corners."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "src"))
from core_corners import header_text, selected  # noqa: E402
from kit import read_table, run_deck, write_report  # noqa: E402
from aleps.clock import clock_netlist  # noqa: E402
from aleps.design import load_point  # noqa: E402

POINT = HERE.parent / "specs" / "pump5v_point.toml"
PERIOD = 50e-9
EN_RISE = 0.2e-6
EN_FALL = 1.0e-6
STOP = 14e-6

# the schematic cell alone, with lumped phase loads of about the core's size
DECK = """* pump5v_clock alone: EN high, then low, the idle clear and the header hold
.option klu
.option xmu=0.45
.include {header}
.include {netlist}
VDD vdd 0 {vdd}
VVP vp 0 1.45
VCLK clk 0 pulse(0 {vdd} 0 0.1n 0.1n {high} {period})
VEN en 0 pwl(0 0 {en_rise} 0 {en_rise_end} {vdd} {en_fall} {vdd} {en_fall_end} 0)
VFIRE fire 0 {vdd}
X1 clk en fire run ph1 ph2 pn1 pn2 pp1 pp2 vp vdd 0 pump5v_clock
CPH1 ph1 0 11p
CPH2 ph2 0 11p
CPN1 pn1 0 1p
CPN2 pn2 0 1p
CPP1 pp1 0 1.3p
CPP2 pp2 0 1.3p
.control
set wr_vecnames
set wr_singlescale
tran 1n {stop}
wrdata timers.dat v(run) v(x1.idle) v(x1.nh) v(ph1) v(ph2)
.endc
.end
"""


def first_crossing(rows, column, level, rising, after):
    for before, row in zip(rows, rows[1:]):
        if row[0] <= after:
            continue
        a, b = before[column] - level, row[column] - level
        if a != b and a * b <= 0 and (b > a) == rising:
            return before[0] + a / (a - b) * (row[0] - before[0])
    return None


def last_pump_edge(rows, level):
    """Time of the last crossing of either pump phase, s."""
    last = None
    for column in (4, 5):
        for before, row in zip(rows, rows[1:]):
            a, b = before[column] - level, row[column] - level
            if a != b and a * b <= 0:
                last = row[0]
    return last


def run_corner(corner, netlist, build):
    folder = Path(build).resolve() / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    vdd = corner["vdd"]
    run_deck(folder, "timers.sp", DECK.format(
        header=header, netlist=Path(netlist).resolve(), vdd=vdd, high=PERIOD / 2 - 0.1e-9,
        period=PERIOD, en_rise=EN_RISE, en_rise_end=EN_RISE + 1e-9, en_fall=EN_FALL,
        en_fall_end=EN_FALL + 1e-9, stop=STOP))
    _, rows = read_table(folder / "timers.dat")
    idle = first_crossing(rows, 2, vdd / 2, True, EN_FALL)
    run = first_crossing(rows, 1, vdd / 2, False, EN_FALL)
    stop = last_pump_edge(rows, 0.725)
    if idle is None or stop is None:
        raise ValueError(f"{corner['name']}: no IDLE rise or no pump edge after EN falls")
    run_text = "still high at the end" if run is None else \
        f"{(run - EN_FALL) * 1e6:.2f} us ({(run - EN_FALL) / PERIOD:.0f} periods)"
    hold = [row[3] for row in rows if row[0] > STOP - 0.5e-6]
    return (f"{corner['name']}: last pump edge {(stop - EN_FALL) * 1e9:.1f} ns and IDLE "
            f"{(idle - EN_FALL) * 1e9:.1f} ns after EN falls; RUN falls {run_text}; hold node "
            f"{min(hold):.3f} to {max(hold):.3f} V at the end")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_low_cold,ss_low_hot,ff_high_cold")
    parser.add_argument("--build", default="build/clock_timers")
    parser.add_argument("--netlist", help="pump5v_clock, extracted or not; by default the "
                                          "schematic that aleps netlist writes")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", help="also write the report to this file")
    args = parser.parse_args(argv)
    corners = selected(args.corners)
    folder = Path(args.build)
    folder.mkdir(parents=True, exist_ok=True)
    if args.netlist:
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise FileNotFoundError(f"{netlist} does not exist")
    else:
        netlist = folder / "pump5v_clock.spice"
        netlist.write_text(clock_netlist(load_point(POINT)))
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        lines = list(pool.map(run_corner, corners, [netlist] * len(corners),
                              [folder] * len(corners)))
    text = (f"pump5v_clock ({netlist}) alone, lumped phase loads, EN high at {EN_RISE * 1e6:g} us "
            f"and low from {EN_FALL * 1e6:g} us, CLK at 20 MHz, FIRE high\n" + "\n".join(lines)
            + "\n")
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/clock_timers.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
