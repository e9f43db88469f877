"""The block's predicted input current at 20 uA, from the regulation study and clocked bench."""

import argparse
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "study"))
from hand_checks import report_figures  # noqa: E402
from kit import write_report  # noqa: E402

STUDY = HERE / "study" / "results" / "regulation_skip_20mhz_recycled_1v45_follow.txt"
CLOCKED = HERE / "results" / "clocked_crossings.txt"
SIGNOFF = HERE.parent / "build" / "signoff" / "pump5v" / "spec" / "clocked"
CORNERS = ("tt", "ss_low_cold", "ss_low_hot", "ff_high_cold", "ff_high_hot", "fs_high_hot")

STUDY_FIGURES = ("iin_ua", "iin_vdd_ua", "iin_inputs_ua", "fired_fraction")
CLOCKED_FIGURES = ("iin_clock_vdd_ua", "floor_ua")

# regulation cells at their budget, uA
REGULATION_UA = {"rail regulator": 3.0, "comparator": 2.0, "bias": 1.0}
TARGET_UA = 140.0
SPECIFICATION_UA = 150.0
EXCESS_BUDGET_PC = 0.3


def study_frequency(text):
    match = re.search(r"(?m)^frequency_hz = (\S+)$", text)
    if not match:
        raise ValueError("the study report gives no frequency_hz")
    try:
        frequency = float(match.group(1))
    except ValueError:
        raise ValueError(f"the study report's frequency_hz reads {match.group(1)!r}") from None
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"the study report's frequency_hz reads {match.group(1)!r}")
    return frequency


def clocked_figures(text):
    """{corner: {name: value}} of a clocked corners report, the bench's own lines passed over."""
    corners = {}
    current = None
    for line in text.splitlines():
        match = re.fullmatch(r"corner = (\S+)(?: \(.*\))?", line)
        if match:
            current = match.group(1)
            if current in corners:
                raise ValueError(f"corner {current} appears twice")
            corners[current] = {}
            continue
        match = re.fullmatch(r"  ([a-z][a-z0-9_]*) = (\S+)", line)
        if current is None or not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"figure {name} of {current} reads {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} of {current} reads {word!r}")
        corners[current][name] = value
    return corners


def signoff_text(folder):
    """The clocked bench's figures of a signoff run, one corner folder each, as a report."""
    lines = []
    for log in sorted(Path(folder).glob("*/command.log")):
        lines.append(f"corner = {log.parent.name}")
        lines += [f"  {line}" for line in log.read_text().splitlines()
                  if re.fullmatch(r"[a-z][a-z0-9_]* = \S+", line)]
    if not lines:
        raise ValueError(f"{folder}: no corner folder with a command.log")
    return "\n".join(lines) + "\n"


def needed(figures, names, corner, report):
    for name in names:
        if name not in figures:
            raise ValueError(f"the {report} report gives no {name} at {corner}")
    return {name: figures[name] for name in names}


def prediction(study, clocked, frequency):
    """Charges in C and currents in uA of one corner."""
    slots = 2 * frequency
    fired = study["fired_fraction"]
    if not 0 < fired <= 1:
        raise ValueError(f"fired_fraction {fired:g} lies outside (0, 1]")
    floor = clocked["floor_ua"]

    # The clocked bench fires every slot, so the cell's charge beyond its floor is all fired
    cell = (clocked["iin_clock_vdd_ua"] - floor) * 1e-6 / slots
    ideal = (study["iin_vdd_ua"] + study["iin_inputs_ua"]) * 1e-6 / (fired * slots)
    excess = cell - ideal
    total = (study["iin_ua"] + floor + fired * slots * excess * 1e6
             + sum(REGULATION_UA.values()))
    return {"core_ua": study["iin_ua"], "floor_ua": floor, "fired": fired, "cell_c": cell,
            "ideal_c": ideal, "excess_c": excess, "total_ua": total}


def predictions(study_text, clocked_text, corners):
    frequency = study_frequency(study_text)
    clocked = clocked_figures(clocked_text)
    found = {}
    for corner in corners:
        try:
            study = report_figures(study_text, corner)
        except ValueError as error:
            raise ValueError(f"study report: {error}") from None
        study = needed(study, STUDY_FIGURES, corner, "study")
        if corner not in clocked:
            raise ValueError(f"clocked report: no corner {corner}")
        bench = needed(clocked[corner], CLOCKED_FIGURES, corner, "clocked")
        found[corner] = prediction(study, bench, frequency)
    return frequency, found


def report(frequency, found, study_path, clocked_path, netlist=None):
    cells = ", ".join(f"{name} {value:g}" for name, value in REGULATION_UA.items())
    lines = [f"study {study_path}",
             f"clocked {clocked_path}" + (f", netlist {netlist}" if netlist else ""),
             f"{2 * frequency / 1e6:g} million slots a second; regulation cells "
             f"{sum(REGULATION_UA.values()):g} uA ({cells}); target {TARGET_UA:g} uA against "
             f"the specification's {SPECIFICATION_UA:g} uA",
             f"{'corner':14s} {'core uA':>8s} {'floor uA':>8s} {'fired':>6s} {'q_cell pC':>9s} "
             f"{'q_ideal pC':>10s} {'q_excess pC':>11s} {'total uA':>8s}  {TARGET_UA:g} uA"]
    for corner, figures in found.items():
        meets = "meets" if figures["total_ua"] <= TARGET_UA else "OVER"
        lines.append(f"{corner:14s} {figures['core_ua']:8.2f} {figures['floor_ua']:8.2f} "
                     f"{figures['fired']:6.4f} {figures['cell_c'] * 1e12:9.4f} "
                     f"{figures['ideal_c'] * 1e12:10.4f} {figures['excess_c'] * 1e12:11.4f} "
                     f"{figures['total_ua']:8.2f}  {meets}")
    over = [corner for corner, figures in found.items() if figures["total_ua"] > TARGET_UA]
    lines.append(f"over {TARGET_UA:g} uA at: {', '.join(over)}" if over
                 else f"every corner meets {TARGET_UA:g} uA")
    beyond = [corner for corner, figures in found.items()
              if figures["excess_c"] * 1e12 > EXCESS_BUDGET_PC]
    if beyond:
        lines.append(f"excess charge beyond the {EXCESS_BUDGET_PC:g} pC budget at: "
                     f"{', '.join(beyond)}")
    worst = max(found, key=lambda corner: found[corner]["total_ua"])
    lines.append(f"largest predicted total {found[worst]['total_ua']:.2f} uA at {worst}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--study", default=str(STUDY), help="regulation study report")
    parser.add_argument("--clocked", nargs="*", default=[str(CLOCKED)],
                        help="core_corners.py --bench clocked reports; by default " + str(CLOCKED))
    parser.add_argument("--signoff", default=str(SIGNOFF),
                        help="a signoff run's folder of the clocked bench, or '' for none; "
                             "by default " + str(SIGNOFF))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", help="also write the report to this file")
    args = parser.parse_args(argv)
    corners = [name for name in args.corners.split(",") if name]
    try:
        if not corners:
            raise ValueError("no corners given")
        study_text = Path(args.study).read_text()
        paths = args.clocked
        clocked_text = "".join(Path(path).read_text() for path in paths)
        if args.signoff:
            clocked_text += signoff_text(args.signoff)
        frequency, found = predictions(study_text, clocked_text, corners)
    except (OSError, ValueError) as error:
        print(f"block_current: {error}", file=sys.stderr)
        return 1
    netlist = re.search(r"(?m)^netlist = (.+)$", clocked_text)
    sources = " and ".join([str(path) for path in paths] + ([args.signoff] if args.signoff else []))
    text = report(frequency, found, args.study, sources, netlist and netlist.group(1))
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/block_current.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
