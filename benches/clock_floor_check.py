"""Hand figure of the clock cell's logic floor, C VDD f over the nets that switch in every slot."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPOSITORY / "src"))
from kit import write_report  # noqa: E402
from spice_devices import FETS, instance_words  # noqa: E402
from stage_copy import junction_terms  # noqa: E402
from aleps.clock import CELL, DELAY_LENGTHS  # noqa: E402
from aleps.netlist import NFET_LV, PFET_LV, RES_XHIGH  # noqa: E402
from aleps.parasitics import capacitance  # noqa: E402
from aleps.spice import subckts  # noqa: E402

NETLIST = REPOSITORY / "build" / "netlist" / "pump5v_clock.spice"
VDD = 1.8
FREQUENCY = 20e6

# Full swings a CLK period of each net that moves with FIRE low and EN high: the delay line
# and the sharp copies of taps 2 and 3 once a period, the halves of the slot pulse after a
# rising and a falling CLK edge once a period, the window masks and the slot pulse once in
# every slot. The gated clock of the slot registers stands still. The inner nodes of the
# gates and latches that these nets drive are left out.
STAGES = len(DELAY_LENGTHS)
SWINGS = {**{f"X{k}": 1 for k in range(STAGES + 1)},
          **{f"Y{k}": 1 for k in range(STAGES + 1)},
          **{f"N{k}": 1 for k in range(1, STAGES + 1)},
          "Y2S": 1, "Y3S": 1, "PR": 1, "PF": 1,
          "OPEN": 2, "HALF": 2, "PB": 2, "P": 2}


@dataclass(frozen=True)
class Thin:
    oxide: float        # F/m2
    overlap: float      # F/m of width, a side
    bottom: float       # F/m2 of junction area
    sidewall: float     # F/m of junction perimeter away from the gate
    gate_edge: float    # F/m of junction perimeter along the gate


# Zero-bias tt values of nshort_model and pshort_model in the kit's continuous models: toxe,
# cgso plus cf, cjs, cjsws and cjswgs. The kit counts the gate edge in pd (permod 1), so the
# sidewall takes pd less w and the gate edge takes w.
EPSILON_OXIDE = 3.9 * 8.854e-12
THIN = {
    NFET_LV: Thin(EPSILON_OXIDE / 4.148e-9, 2.449e-10 + 1.407e-12, 1.35e-3, 3.674e-11, 2.382e-10),
    PFET_LV: Thin(EPSILON_OXIDE / 4.23e-9, 5.249e-11 + 1.2e-11, 7.408e-4, 9.926e-11, 2.401e-10),
}

# The kit's xhigh poly resistor puts half of its poly to substrate capacitance at each end,
# over (l + 2.08 um) by (w - 0.056 um)
POLY_AREA = 1.06e-4
POLY_LENGTH_EXTRA = 2.08
POLY_WIDTH_LOSS = 0.056
RESISTOR_WIDTH = 0.35

UM = 1e-6
UM2 = 1e-12


@dataclass
class Load:
    wiring: float = 0.0
    gate: float = 0.0
    junction: float = 0.0
    poly: float = 0.0

    @property
    def total(self):
        return self.wiring + self.gate + self.junction + self.poly


def parameters(words, line):
    found = {}
    for word in words:
        if "=" not in word:
            continue
        key, value = word.split("=", 1)
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"unreadable {key}= in: {line}") from None
        if not math.isfinite(number) or number < 0:
            raise ValueError(f"unreadable {key}= in: {line}")
        found[key.lower()] = number
    return found


def transistor(words, line):
    """Nets, model and geometry in um of a kit transistor line, junctions estimated if absent."""
    nets, model = instance_words(words)
    if len(nets) != 4:
        raise ValueError(f"a transistor needs four nets: {line}")
    sizes = parameters(words, line)
    for key in ("w", "l"):
        if not sizes.get(key):
            raise ValueError(f"a transistor without {key}=: {line}")
    if sizes.get("nf", 1) != 1:
        raise ValueError(f"nf= is not read: {line}")
    if not {"ad", "as", "pd", "ps"} & set(sizes):
        sizes.update(parameters(junction_terms(sizes["w"]).split(), line))
    for key in ("ad", "as", "pd", "ps"):
        if key not in sizes:
            raise ValueError(f"a transistor with some junction terms but no {key}=: {line}")
    sizes["mult"] = sizes.get("mult", sizes.get("m", 1))
    return nets, model, sizes


def junction(thin, width, area, perimeter):
    return (area * UM2 * thin.bottom + max(0.0, perimeter - width) * UM * thin.sidewall
            + width * UM * thin.gate_edge)


def cell_lines(text):
    cells = subckts(text)
    if CELL not in cells:
        raise ValueError(f"no .subckt {CELL} in the netlist")
    return cells[CELL]


def loads(text, swings=SWINGS):
    """{net: Load} of every switching net, by the table's names."""
    cell = cell_lines(text)
    names = {name.lower(): name for name in swings}
    found = {name: Load() for name in swings}
    seen = set(cell["ports"])

    for words in cell["lines"]:
        line = " ".join(words)
        letter = words[0][0].upper()
        if letter == "C":
            if len(words) != 4:
                raise ValueError(f"unreadable capacitor line: {line}")
            try:
                value = capacitance(words[3])
            except ValueError:
                raise ValueError(f"unreadable capacitance in: {line}") from None
            ends = {words[1].lower(), words[2].lower()}
            seen |= ends
            # a C line between two switching nets is counted on both
            if len(ends) == 2:
                for net in ends & set(names):
                    found[names[net]].wiring += value
            continue
        if letter != "X":
            raise ValueError(f"unparsed line: {line}")

        nets, model = instance_words(words)
        seen |= set(nets)
        if model == RES_XHIGH:
            if len(nets) != 3:
                raise ValueError(f"a poly resistor needs three nets: {line}")
            sizes = parameters(words, line)
            if not sizes.get("l"):
                raise ValueError(f"a poly resistor without l=: {line}")
            width = sizes.get("w", RESISTOR_WIDTH)
            area = (sizes["l"] + POLY_LENGTH_EXTRA) * (width - POLY_WIDTH_LOSS) * UM2
            half = area * POLY_AREA / 2
            for net in nets[:2]:
                if net in names:
                    found[names[net]].poly += half * sizes.get("mult", 1)
            continue
        if model not in FETS:
            raise ValueError(f"unknown model {model}: {line}")

        nets, model, sizes = transistor(words, line)
        drain, gate, source, _ = nets
        on = [net for net in (drain, gate, source) if net in names]
        if not on:
            continue
        if model not in THIN:
            raise ValueError(f"no thin-oxide constants for {model} on net {names[on[0]]}: {line}")
        thin = THIN[model]
        width, length, mult = sizes["w"], sizes["l"], sizes["mult"]
        if gate in names:
            found[names[gate]].gate += mult * (width * length * UM2 * thin.oxide
                                               + 2 * width * UM * thin.overlap)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if net in names:
                found[names[net]].junction += mult * junction(thin, width, sizes[area],
                                                              sizes[perimeter])

    missing = [name for net, name in names.items() if net not in seen]
    if missing:
        raise ValueError(f"switching nets not in the netlist: {', '.join(missing)}")
    return found


def floor_rows(found, swings, vdd, frequency):
    """(net, swings, load, current in A), largest current first."""
    rows = [(net, swings[net], load, load.total * vdd * swings[net] * frequency)
            for net, load in found.items()]
    return sorted(rows, key=lambda row: -row[3])


def report(rows, netlist, vdd, frequency, bench_ua=None):
    total = sum(row[3] for row in rows)
    lines = [f"netlist {netlist}, VDD {vdd:g} V, CLK {frequency / 1e6:g} MHz",
             "thin-oxide constants at tt and zero bias:"]
    for model, thin in THIN.items():
        lines.append(f"  {model}: Cox {thin.oxide * 1e3:.3f} fF/um2, overlap "
                     f"{thin.overlap * 1e9:.4f} fF/um a side, Cj {thin.bottom * 1e3:.4f} fF/um2, "
                     f"Cjsw {thin.sidewall * 1e9:.4f} fF/um, "
                     f"Cjswg {thin.gate_edge * 1e9:.4f} fF/um")
    lines.append(f"  poly resistor {POLY_AREA * 1e3:.3f} fF/um2 to the substrate, half at each end")
    lines.append(f"{'net':6s} {'swings':>6s} {'wiring':>8s} {'gate':>8s} {'junction':>8s} "
                 f"{'poly':>8s} {'total fF':>8s} {'uA':>8s} {'share':>7s}")
    for net, count, load, current in rows:
        share = current / total if total > 0 else 0.0
        lines.append(f"{net:6s} {count:6d} {load.wiring * 1e15:8.3f} {load.gate * 1e15:8.3f} "
                     f"{load.junction * 1e15:8.3f} {load.poly * 1e15:8.3f} "
                     f"{load.total * 1e15:8.3f} {current * 1e6:8.3f} {share * 100:6.2f}%")
    switched = sum(row[2].total * row[1] for row in rows)
    lines.append(f"switched capacitance {switched * 1e15:.2f} fF a period, hand floor "
                 f"{total * 1e6:.3f} uA")
    lines.append("not in the hand floor: crowbar current of the delay line's receivers, leakage")
    if bench_ua is None:
        lines.append("no bench floor given")
    else:
        ratio = bench_ua * 1e-6 / total if total > 0 else math.inf
        lines.append(f"bench floor {bench_ua:.3f} uA, bench / hand {ratio:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(NETLIST),
                        help="pump5v_clock, from aleps netlist or signoff extract")
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--frequency", type=float, default=FREQUENCY, help="CLK, Hz")
    parser.add_argument("--bench-ua", type=float, help="floor_ua of the clocked bench")
    parser.add_argument("--out", help="also write the report to this file")
    args = parser.parse_args(argv)
    try:
        for name, value in (("--vdd", args.vdd), ("--frequency", args.frequency),
                            ("--bench-ua", args.bench_ua)):
            if value is not None and not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} {value:g} is not a positive number")
        found = loads(Path(args.netlist).read_text())
    except (OSError, ValueError) as error:
        print(f"clock_floor_check: {error}", file=sys.stderr)
        return 1
    rows = floor_rows(found, SWINGS, args.vdd, args.frequency)
    text = report(rows, args.netlist, args.vdd, args.frequency, args.bench_ua)
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/clock_floor_check.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
