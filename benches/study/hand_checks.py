"""Hand checks of the regulation study: rail parasitics from the extracted netlist, overshoot."""

import argparse
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(REPOSITORY / "src"))
from kit import write_report  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.parasitics import (capacitance, cell_pump_nodes, rail_parasitics,  # noqa: E402, F401
                              wiring)

# a hand figure and the simulation may lie this factor apart
AGREEMENT = 2.0


def report_figures(text, corner):
    """The name = value figures of one corner of a regulation report."""
    figures = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"corner = (\S+)", line.strip())
        if match:
            current = match.group(1)
            continue
        match = re.fullmatch(r"\s+([a-z][a-z0-9_]*) = (\S+)", line)
        if current == corner and match:
            name, value = match.groups()
            if value == "not":
                continue
            try:
                figures[name] = float(value)
            except ValueError:
                raise ValueError(f"figure {name} of {corner} reads {value!r}") from None
            if not math.isfinite(figures[name]):
                raise ValueError(f"figure {name} of {corner} reads {value!r}")
    if not figures:
        raise ValueError(f"no figures of corner {corner} in the report")
    for name in ("iin_rail_ua", "iout_ua", "vp_load_v", "fwd_steady_v"):
        if name not in figures:
            raise ValueError(f"the report gives no {name} at {corner}")
    return figures


def agree(hand, simulated, factor=AGREEMENT):
    """True when the two lie within a factor of each other, both positive."""
    if not (hand > 0 and simulated > 0) or not (math.isfinite(hand) and math.isfinite(simulated)):
        return False
    return max(hand, simulated) / min(hand, simulated) <= factor


def scheme_of(text):
    """(scheme, recycled) from a regulation report's candidate line."""
    match = re.search(r"scheme='(\w+)'.*recycle=(True|False)", text)
    if not match:
        raise ValueError("the report's candidate gives no scheme and recycle")
    if match.group(1) not in ("amplitude", "skip"):
        raise ValueError(f"unknown scheme {match.group(1)!r} in the report")
    return match.group(1), match.group(2) == "True"


def check(point, pairs, figures, stages, nodes=None, scheme="amplitude", recycled=False):
    """Hand figures of the rail's parasitic current and of the overshoot, against the run.

    The amplitude loop fires every slot and overshoots by I / (2 f C). A skipping scheme
    overshoots by g VP less the stage step at each packet and fires the fraction of slots
    that carries the load; recycling halves what each fired edge draws.
    """
    gain = 0.976
    frequency = point.frequency
    flying = point.stage.mim_cap
    parts = rail_parasitics(pairs, gain, nodes)
    vp = figures["vp_load_v"]
    current = figures["iout_ua"] * 1e-6
    if scheme == "skip":
        if "vout_load_avg_v" not in figures:
            raise ValueError("the report gives no vout_load_avg_v")
        overshoot = gain * vp - (figures["vout_load_avg_v"] - vp) / stages
        if not overshoot > 0:
            raise ValueError(f"the rail of {vp:.4f} V does not reach one stage step")
        fired = min(1.0, current / (2 * frequency * flying * overshoot))
    else:
        overshoot = current / (2 * frequency * flying)
        fired = 1.0
    share = 0.5 if recycled else 1.0
    hand_rail = frequency * vp * sum(parts.values()) * fired * share
    simulated_rail = (figures["iin_rail_ua"] - (stages + 1) * figures["iout_ua"]) * 1e-6
    lines = [f"rail parasitics at VP {vp:.4f} V and {frequency / 1e6:g} MHz, by part:"]
    for name, value in parts.items():
        lines.append(f"  {name:40s} {value * 1e15:8.1f} fF, {frequency * vp * value * 1e6:6.2f} uA")
    if scheme == "skip" or recycled:
        measured = figures.get("fired_fraction")
        lines.append(f"  {scheme} scheme: {fired:.3f} of the slots fire by hand"
                     + ("" if measured is None else f", {measured:.3f} in the run")
                     + (", recycling halves each edge" if recycled else ""))
    lines.append(f"rail less {stages + 1} x Iout: hand {hand_rail * 1e6:.2f} uA, simulated "
                 f"{simulated_rail * 1e6:.2f} uA, "
                 f"{'agree' if agree(hand_rail, simulated_rail) else 'DISAGREE'} within x{AGREEMENT:g}")
    steady = figures["fwd_steady_v"]
    formula = "g VP - (VOUT - VP) / N" if scheme == "skip" else "I / (2 f C)"
    lines.append(f"overshoot at {figures['iout_ua']:.2f} uA: {formula} = {overshoot:.3f} V, "
                 f"largest forward bias in the steady 20 uA window {steady:.3f} V, "
                 f"{'agree' if agree(overshoot, steady) else 'DISAGREE'} within x{AGREEMENT:g}")
    return lines, agree(hand_rail, simulated_rail) and agree(overshoot, steady)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--point", required=True)
    parser.add_argument("--netlist", required=True, help="extracted pump5v_core")
    parser.add_argument("--report", required=True, help="a regulation study report")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        point = load_point(args.point)
        text = Path(args.netlist).read_text()
        pairs = wiring(text)
        report = Path(args.report).read_text()
        figures = report_figures(report, args.corner)
        scheme, recycled = scheme_of(report)
        lines, passed = check(point, pairs, figures, point.stages, cell_pump_nodes(text), scheme,
                              recycled)
    except (OSError, ValueError) as error:
        print(f"hand_checks: {error}", file=sys.stderr)
        return 2
    text = "\n".join([f"corner {args.corner}, {args.report}"] + lines) + "\n"
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/study/hand_checks.py", argv, text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
