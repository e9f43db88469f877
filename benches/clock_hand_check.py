"""Hand estimate of the clock cell's RC delay line against ngspice at tt."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "src"))
from kit import COMBINED, read_table, run_deck, write_report  # noqa: E402
from aleps.clock import DELAY_LENGTHS, RECEIVER, X1  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.clock import clock_netlist  # noqa: E402

POINT = HERE.parent / "specs" / "pump5v_point.toml"
VDD = 1.8
PERIOD = 50e-9
FIRST_EDGE = 10e-9
EDGES = 4

# thin gate oxide of the 1.8 V devices, 4.15 nm, and the overlap and fringe a side of a gate
COX = 3.9 * 8.854e-12 / 4.15e-9          # F/m2
OVERLAP = 0.35e-15 / 1e-6                # F/m of width, both sides together
# drain junction and wiring of one inverter output, a rough allowance
WIRING = 1.5e-15
# a MOS capacitor that is off half the time holds about 0.6 of its oxide on average
MOS_LOAD_SHARE = 0.6

# sky130_fd_pr__res_xhigh_po_0p35 as the kit models it: body and heads, and half its capacitance
# to the substrate at each end (continuous/models_resistors.spice and models_capacitors.spice)
SHEET = 2000.0                          # Ohm a square, nominal
WIDTH_EFFECTIVE = 0.35 - 0.056
WIDTH_BODY = WIDTH_EFFECTIVE - 0.0672 * (0.69 - 0.35)
LENGTH_LOSS = 0.0592                    # um
HEAD = 188.2 / (WIDTH_EFFECTIVE + 1.41)
POLY_CAP = 1.06e-4                      # F/m2 over thick field oxide
LENGTH_EXTRA = 2.08                     # um of the parasitic's length past the body

# A receiver's and a buffer's own delay at tt, a rough allowance for the inverters of a stage
GATES = 0.15e-9

TRAN_DECK = """* the clock cell's delay line at tt, the cell alone with its phases unloaded
.option klu
.option xmu=0.45
.lib {combined}/sky130.lib.spice tt
.temp 27
.include {netlist}
VDD vdd 0 {vdd}
VVP vp 0 1.45
VCLK clk 0 pulse(0 {vdd} {first} 0.1n 0.1n {high} {period})
VEN en 0 0
VFIRE fire 0 0
X1 clk en fire run ph1 ph2 pn1 pn2 pp1 pp2 vp vdd 0 pump5v_clock
.control
set wr_vecnames
set wr_singlescale
tran 5p {stop}
wrdata taps.dat v(clk) {taps}
.endc
.end
"""


def stage_load(wn, wp, length, load, wiring=WIRING):
    """Capacitance an inverter's input and output wiring present, F: the gate, a MOS load, wiring.

    length is one channel length for both devices or (NMOS length, PMOS length).
    """
    length_n, length_p = length if isinstance(length, tuple) else (length, length)
    gate = COX * (wn * length_n + wp * length_p) * 1e-12 + OVERLAP * (wn + wp) * 1e-6
    mos = MOS_LOAD_SHARE * COX * load[0] * load[1] * 1e-12
    return gate + mos + wiring


def resistance(length):
    """Resistance of a 0.35 um poly resistor of drawn length in um, Ohm."""
    return SHEET * (length - LENGTH_LOSS) / WIDTH_BODY + 2 * HEAD


def poly_end_cap(length):
    """The share of the resistor's capacitance at its far end, F."""
    return 0.5 * POLY_CAP * WIDTH_EFFECTIVE * (length + LENGTH_EXTRA) * 1e-12


def stage_delay(length, load):
    """One stage by hand: the RC to mid-rail into the receiver's gate, and its inverters."""
    return 0.69 * resistance(length) * (load + poly_end_cap(length)) + GATES


def crossings(rows, column, level, begin):
    """Times after begin at which a column crosses a level, in either direction."""
    found = []
    for before, after in zip(rows, rows[1:]):
        if after[0] < begin:
            continue
        a, b = before[column] - level, after[column] - level
        if a != b and a * b <= 0 and b != 0:
            found.append(before[0] + a / (a - b) * (after[0] - before[0]))
    return found


def tap_delays(rows, level, begin, count):
    """Mean time from each CLK crossing to the next crossing of every tap, s, over count edges."""
    clock = crossings(rows, 1, level, begin)[:count]
    if len(clock) < count:
        raise ValueError(f"CLK crosses {level} V only {len(clock)} times after {begin * 1e9:.1f} ns")
    delays = []
    for column in range(2, len(rows[0])):
        taps = crossings(rows, column, level, begin)
        each = []
        for edge in clock:
            later = [at for at in taps if at > edge]
            if not later:
                raise ValueError(f"column {column} does not follow the CLK edge at "
                                 f"{edge * 1e9:.2f} ns")
            each.append(later[0] - edge)
        delays.append(sum(each) / len(each))
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/clock_hand_check")
    parser.add_argument("--out", default=str(HERE / "results" / "clock_hand_check.txt"))
    args = parser.parse_args(argv)
    folder = Path(args.build).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "pump5v_clock.spice"
    netlist.write_text(clock_netlist(load_point(POINT)))

    stages = len(DELAY_LENGTHS)
    taps = " ".join(f"v(x1.y{stage})" for stage in range(stages + 1))
    stop = FIRST_EDGE + (EDGES / 2 + 1) * PERIOD
    run_deck(folder, "tran.sp", TRAN_DECK.format(
        combined=COMBINED, netlist=netlist, vdd=VDD, first=FIRST_EDGE,
        high=PERIOD / 2 - 0.1e-9, period=PERIOD, stop=stop, taps=taps))
    _, rows = read_table(folder / "taps.dat")
    simulated = tap_delays(rows, VDD / 2, FIRST_EDGE / 2, EDGES)

    # the receiver is the load of every RC node; a buffer drives the next resistor
    wn, wp, length_n, length_p = RECEIVER
    load = stage_load(wn, wp, (length_n, length_p), (0.0, 0.0), wiring=0.0)
    lines = [f"delay line: {stages} stages of sky130_fd_pr__res_xhigh_po_0p35 into a receiver "
             f"(nfet {wn}/{length_n}, pfet {wp}/{length_p} um) and a buffer (nfet {X1[0]}, pfet "
             f"{X1[1]} um), tt, {VDD} V",
             f"receiver gate: {load * 1e15:.2f} fF; inverters of a stage by hand: "
             f"{GATES * 1e9:.2f} ns",
             "stage  length (um)  R (kOhm)  far end (fF)  by hand (ns)  ngspice (ns)  ratio"]
    ratios = []
    for stage, length in enumerate(DELAY_LENGTHS, 1):
        hand = stage_delay(length, load)
        step = simulated[stage] - simulated[stage - 1]
        ratios.append(hand / step)
        lines.append(f"{stage:5d}  {length:11.1f}  {resistance(length) * 1e-3:8.1f}  "
                     f"{(load + poly_end_cap(length)) * 1e15:12.2f}  {hand * 1e9:12.3f}  "
                     f"{step * 1e9:12.3f}  {hand / step:5.2f}")
    total = sum(stage_delay(length, load) for length in DELAY_LENGTHS)
    lines.append(f"tap 5 after the buffered CLK: by hand {total * 1e9:.3f} ns, ngspice "
                 f"{(simulated[-1] - simulated[0]) * 1e9:.3f} ns, ratio "
                 f"{total / (simulated[-1] - simulated[0]):.2f}")
    write_report(args.out, "benches/clock_hand_check.py", argv, "\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
