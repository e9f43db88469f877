"""Hand estimate of the clock cell's edge delay element against ngspice at tt."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "src"))
from kit import COMBINED, read_table, run_deck, write_report  # noqa: E402
from aleps.clock import DELAY, DELAY_LOAD, DELAY_STAGES  # noqa: E402
from aleps.netlist import NFET_LV, PFET_LV  # noqa: E402

VDD = 1.8
# thin gate oxide of the 1.8 V devices, 4.15 nm, and the overlap and fringe a side of a gate
COX = 3.9 * 8.854e-12 / 4.15e-9          # F/m2
OVERLAP = 0.35e-15 / 1e-6                # F/m of width, both sides together
# drain junction and wiring of one inverter output, a rough allowance
WIRING = 1.5e-15
# a MOS capacitor that is off half the time holds about 0.6 of its oxide on average
MOS_LOAD_SHARE = 0.6
# R_eq = 3/4 VDD / Idsat and t_p = 0.69 R_eq C
DELAY_FACTOR = 0.69 * 0.75

DC_DECK = """* saturation currents of the delay inverter's devices
.lib {combined}/sky130.lib.spice tt
.temp 27
VD d 0 {vdd}
VG g 0 {vdd}
VDP dp 0 0
VGP gp 0 0
VS s 0 {vdd}
XN d g 0 0 {nfet} w={wn} l={length}
XP dp gp s s {pfet} w={wp} l={length}
.control
set wr_vecnames
set wr_singlescale
op
print -i(VD) i(VDP)
wrdata currents.dat -i(VD) i(VDP)
.endc
.end
"""

TRAN_DECK = """* the edge delay element alone, driven by a buffered clock edge
.lib {combined}/sky130.lib.spice tt
.temp 27
VDD vdd 0 {vdd}
VIN in 0 pulse(0 {vdd} 1n 0.1n 0.1n 24.9n 50n)
{chain}
.control
set wr_vecnames
set wr_singlescale
tran 5p 60n
wrdata delay.dat v(a0) v(a{stages})
.endc
.end
"""


def inverter_lines(stages, wn, wp, length, load):
    lines = ["XB1P b in vdd vdd {p} w=2 l=0.15", "XB1N b in 0 0 {n} w=1 l=0.15",
             "XB2P a0 b vdd vdd {p} w=2 l=0.15", "XB2N a0 b 0 0 {n} w=1 l=0.15"]
    for index in range(1, stages + 1):
        a, y = f"a{index - 1}", f"a{index}"
        lines += [f"XI{index}P {y} {a} vdd vdd {{p}} w={wp} l={length}",
                  f"XI{index}N {y} {a} 0 0 {{n}} w={wn} l={length}",
                  f"XC{index} 0 {y} 0 0 {{n}} w={load[0]} l={load[1]}"]
    lines.append(f"XL1P z a{stages} vdd vdd {{p}} w={wp} l={length}")
    lines.append(f"XL1N z a{stages} 0 0 {{n}} w={wn} l={length}")
    return "\n".join(line.format(p=PFET_LV, n=NFET_LV) for line in lines)


def stage_load(wn, wp, length, load):
    """Capacitance an inverter of the element drives, F: the next gate, the MOS load, wiring."""
    gate = COX * (wn + wp) * length * 1e-12 + OVERLAP * (wn + wp) * 1e-6
    mos = MOS_LOAD_SHARE * COX * load[0] * load[1] * 1e-12
    return gate + mos + WIRING


def hand_delay(current_n, current_p, capacitance, stages, vdd=VDD):
    """Delay of the element by hand: each stage switches once each way over a rise and a fall."""
    fall = DELAY_FACTOR * vdd * capacitance / current_n
    rise = DELAY_FACTOR * vdd * capacitance / current_p
    return stages / 2 * (fall + rise), fall, rise


def crossing(rows, column, level, rising):
    for before, after in zip(rows, rows[1:]):
        a, b = before[column] - level, after[column] - level
        if a != b and a * b <= 0 and (b > a) == rising:
            return before[0] + a / (a - b) * (after[0] - before[0])
    raise ValueError(f"column {column} never crosses {level} V {'up' if rising else 'down'}")


def element_delays(rows, level):
    """Input to output delay of the element at the first rising and falling input edge, s."""
    return tuple(crossing(rows, 2, level, rising) - crossing(rows, 1, level, rising)
                 for rising in (True, False))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build/clock_hand_check")
    parser.add_argument("--out", default=str(HERE / "results" / "clock_hand_check.txt"))
    args = parser.parse_args(argv)
    wn, wp, length = DELAY
    folder = Path(args.build)

    run_deck(folder, "dc.sp", DC_DECK.format(combined=COMBINED, vdd=VDD, nfet=NFET_LV,
                                              pfet=PFET_LV, wn=wn, wp=wp, length=length))
    _, rows = read_table(folder / "currents.dat")
    current_n, current_p = rows[0][1], rows[0][2]
    if current_n <= 0 or current_p <= 0:
        raise ValueError(f"saturation currents {current_n}, {current_p} are not positive")

    chain = inverter_lines(DELAY_STAGES, wn, wp, length, DELAY_LOAD)
    run_deck(folder, "tran.sp", TRAN_DECK.format(combined=COMBINED, vdd=VDD, chain=chain,
                                                  half=VDD / 2, stages=DELAY_STAGES))
    _, rows = read_table(folder / "delay.dat")
    rise, fall = element_delays(rows, VDD / 2)
    simulated = (rise + fall) / 2

    capacitance = stage_load(wn, wp, length, DELAY_LOAD)
    estimate, stage_fall, stage_rise = hand_delay(current_n, current_p, capacitance, DELAY_STAGES)
    lines = [f"delay element: {DELAY_STAGES} inverters of nfet {wn}/{length} and pfet {wp}/{length}"
             f" um, each loaded by an nfet of {DELAY_LOAD[0]}/{DELAY_LOAD[1]} um, tt, {VDD} V",
             f"saturation currents: nfet {current_n * 1e6:.2f} uA, pfet {current_p * 1e6:.2f} uA",
             f"load of one stage: {capacitance * 1e15:.2f} fF",
             f"by hand: fall {stage_fall * 1e12:.0f} ps, rise {stage_rise * 1e12:.0f} ps a stage, "
             f"element {estimate * 1e9:.3f} ns",
             f"ngspice: rise {rise * 1e9:.3f} ns, fall {fall * 1e9:.3f} ns, "
             f"mean {simulated * 1e9:.3f} ns",
             f"hand over simulated: {estimate / simulated:.2f}"]
    write_report(args.out, "benches/clock_hand_check.py", argv, "\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
