"""The model of aleps.model beside the core bench and the regulation study's amplitude loop."""

import argparse
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE / "study"))
sys.path.insert(0, str(REPOSITORY / "src"))
from hand_checks import report_figures  # noqa: E402
from kit import write_report  # noqa: E402
from regulation import CORNERS as STUDY_CORNERS  # noqa: E402
from regulation_table import DIVIDER, control_of, corners_of, plant  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.model import Corner, load_corners, predict, wiring_for  # noqa: E402

# a figure further off than this is listed as a miss
TOLERANCE = 0.15

LOAD_UA = 20.0
OTHER_PASSIVES = {"low": "high", "high": "low"}

# Core bench of the 40 MHz design point, extracted, from the table of Pump core, Results, before
# the point moved to 20 MHz (commit 8321033). Its phase inputs counted every instant at which
# the source gave current, so only the tt total and phase inputs of the later count (Pump core,
# Input current: 182.5 uA in all, VDD and rail unchanged) are compared.
CORE_40MHZ = {
    "tt": {"unloaded_v": 7.046, "vout_load_avg_v": 6.629, "iin_vdd_ua": 50.2,
           "iin_rail_ua": 123.3, "iin_ua": 182.5, "iin_phase_ua": 182.5 - 50.2 - 123.3},
    "ss_low_cold": {"unloaded_v": 6.327, "vout_load_avg_v": 5.850, "iin_vdd_ua": 43.6,
                    "iin_rail_ua": 118.3},
    "ss_low_hot": {"unloaded_v": 6.318, "vout_load_avg_v": 5.810, "iin_vdd_ua": 44.9,
                   "iin_rail_ua": 119.1},
    "ff_high_cold": {"unloaded_v": 7.770, "vout_load_avg_v": 7.410, "iin_vdd_ua": 55.8,
                     "iin_rail_ua": 128.1},
}

CORE_ROWS = (
    ("VOUT with the divider alone (V)", "unloaded_v", "{:.3f}"),
    ("VOUT at 20 uA, open loop (V)", "vout_load_avg_v", "{:.3f}"),
    ("output resistance (kOhm)", "resistance_kohm", "{:.2f}"),
    ("output current (uA)", "iout_ua", "{:.2f}"),
    ("input current (uA)", "iin_ua", "{:.2f}"),
    ("from the rail (uA)", "iin_rail_ua", "{:.2f}"),
    ("from VDD, gate phases (uA)", "iin_vdd_ua", "{:.2f}"),
    ("from the phase inputs (uA)", "iin_phase_ua", "{:.2f}"),
)

CORE_FIGURES = ("unloaded_v", "vout_load_avg_v", "iout_ua", "iin_ua", "iin_rail_ua", "iin_vdd_ua",
                "iin_phase_ua")
STUDY_FIGURES = ("unloaded_v", "vp_unloaded_v", "vout_load_avg_v", "vp_load_v", "iout_ua",
                 "iin_ua", "iin_rail_ua", "iin_vdd_ua", "iin_inputs_ua", "fwd_steady_v")

STUDY_ROWS = (
    ("VP at 20 uA (V)", "vp_load_v", "{:.3f}"),
    ("gain from VP to VOUT (V/V)", "gain", "{:.3f}"),
    ("output resistance (kOhm)", "resistance_kohm", "{:.2f}"),
    ("output current (uA)", "iout_ua", "{:.2f}"),
    ("input current (uA)", "iin_ua", "{:.2f}"),
    ("from the rail (uA)", "iin_rail_ua", "{:.2f}"),
    ("from VDD, gate phases (uA)", "iin_vdd_ua", "{:.2f}"),
    ("from the driver inputs (uA)", "iin_inputs_ua", "{:.2f}"),
    ("overshoot against the steady forward bias (V)", "fwd_steady_v", "{:.3f}"),
)


def output_resistance(unloaded, loaded, iout_ua):
    """From the divider-only and 20 uA levels, as in Pump core, Hand check of the loaded output."""
    return (unloaded - loaded) / (iout_ua * 1e-6 - unloaded / DIVIDER)


def core_figures(prediction):
    currents = prediction.open_loop
    return {"unloaded_v": prediction.unloaded, "vout_load_avg_v": prediction.vout_load,
            "resistance_kohm": prediction.resistance / 1e3, "iout_ua": prediction.iout * 1e6,
            "iin_ua": currents["total"] * 1e6,
            "iin_rail_ua": (currents["transfer"] + currents["pump phases"]) * 1e6,
            "iin_vdd_ua": currents["gate phases"] * 1e6,
            "iin_phase_ua": currents["driver inputs"] * 1e6}


def study_figures(prediction):
    currents = prediction.regulated
    return {"vp_load_v": prediction.vp_regulated, "gain": 1 + prediction.stages * prediction.gain,
            "resistance_kohm": prediction.resistance / 1e3,
            "iout_ua": prediction.iout_regulated * 1e6, "iin_ua": currents["total"] * 1e6,
            "iin_rail_ua": (currents["transfer"] + currents["pump phases"]) * 1e6,
            "iin_vdd_ua": currents["gate phases"] * 1e6,
            "iin_inputs_ua": currents["driver inputs"] * 1e6,
            "fwd_steady_v": prediction.overshoot}


def core_report(text):
    """{corner: (Corner, figures)} of a core_corners report."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("corner = "):
            match = re.fullmatch(r"corner = (\S+) \((\w+), ([0-9.]+) V, (-?[0-9.]+) C, "
                                 r"(?:res and cap nominal|res (low|high), cap (low|high))\)", line)
            if not match:
                raise ValueError(f"unreadable corner line: {line}")
            name, process, vdd, temp, res, cap = match.groups()
            current = {}
            found[name] = (Corner(name, process, float(vdd), float(temp), res, cap), current)
            continue
        match = re.fullmatch(r"  ([a-z][a-z0-9_]*) = (.+)", line)
        if match and current is not None:
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise ValueError(f"figure {name} of {next(reversed(found))} reads {word!r}")
            current[name] = value
    if not found:
        raise ValueError("the core report gives no corner")
    for name, (_, figures) in found.items():
        _require(figures, CORE_FIGURES, name)
        figures["resistance_kohm"] = output_resistance(
            figures["unloaded_v"], figures["vout_load_avg_v"], figures["iout_ua"]) / 1e3
    return found


def _require(figures, names, corner):
    for name in names:
        if name not in figures:
            raise ValueError(f"the report gives no {name} at {corner}")


def study_corner(name):
    for corner in STUDY_CORNERS:
        if corner[0] == name:
            _, process, temp, vdd, passives, vref = corner
            cap = None if passives == "nom" else passives
            return Corner(name, process, vdd, temp, OTHER_PASSIVES.get(cap), cap, vref)
    raise ValueError(f"the regulation study has no corner {name}")


def study_report(text):
    """{corner: figures} of a regulation report, with the plant's G and R."""
    control = control_of(text)
    found = {}
    for name in corners_of(text):
        figures = report_figures(text, name)
        _require(figures, STUDY_FIGURES, name)
        fitted = plant(figures, control)
        figures["gain"] = fitted["gain"]
        figures["resistance_kohm"] = fitted["resistance"] / 1e3
        found[name] = figures
    return found


def compare(rows, model, simulated):
    """Lines of model / simulation / difference, and the names of the misses."""
    lines, misses = [], []
    for label, name, form in rows:
        if name not in simulated:
            continue
        ours, theirs = model[name], simulated[name]
        difference = (ours - theirs) / theirs
        miss = abs(difference) > TOLERANCE
        lines.append(f"  {label:48s} {form.format(ours):>8s} / {form.format(theirs):>8s} / "
                     f"{difference * 100:+6.1f}%" + ("  MISS" if miss else ""))
        if miss:
            misses.append(name)
    return lines, misses


def section(title, rows, cases):
    """cases: (corner, model figures, simulated figures) in order."""
    lines, misses = [title], []
    for corner, model, simulated in cases:
        lines.append(f"corner = {corner.name} ({corner.describe()})")
        found, missed = compare(rows, model, simulated)
        lines += found
        misses += [f"{name} at {corner.name}" for name in missed]
    return lines, misses


def _path(name):
    # the defaults name files of the repository, wherever the script runs from
    path = Path(name)
    return path if path.is_absolute() else REPOSITORY / path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--point", default="specs/pump5v_point.toml")
    parser.add_argument("--core", default="benches/results/core_corners.txt",
                        help="core bench report of the point")
    parser.add_argument("--study", default="benches/study/results/regulation_amplitude_20mhz.txt")
    parser.add_argument("--point-40mhz", default="specs/candidates/four_phase_40mhz.toml")
    parser.add_argument("--study-40mhz",
                        default="benches/study/results/regulation_amplitude_40mhz.txt")
    parser.add_argument("--limits", default="signoff/pump5v.limits.toml")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        point, point_40mhz = load_point(_path(args.point)), load_point(_path(args.point_40mhz))
        wiring, wiring_40mhz = wiring_for(point), wiring_for(point_40mhz)
        locked = {corner.name: corner for corner in load_corners(_path(args.limits))}
        core = core_report(_path(args.core).read_text())
        study = study_report(_path(args.study).read_text())
        study_40mhz = study_report(_path(args.study_40mhz).read_text())
    except (OSError, ValueError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        return 2

    def name_of(path):
        return Path(path).name

    lines = ["model: aleps.model with its hand constants",
             f"wiring: {name_of(wiring.path)} from {wiring.netlist}, "
             f"{name_of(wiring_40mhz.path)} from {wiring_40mhz.netlist}",
             f"model / simulation / difference, more than {TOLERANCE:.0%} off marked MISS", ""]
    misses = []

    cases = []
    for name, (corner, figures) in core.items():
        corner = locked.get(name, corner)
        cases.append((corner, core_figures(predict(point, wiring, corner)), figures))
    found, missed = section(f"core bench of {args.point}, {args.core}", CORE_ROWS, cases)
    lines += found + [""]
    misses += [f"{item}, core bench" for item in missed]

    cases = [(study_corner(name), study_figures(predict(point, wiring, study_corner(name))),
              figures) for name, figures in study.items()]
    found, missed = section(f"amplitude loop of the regulation study, {args.study}", STUDY_ROWS,
                            cases)
    lines += found + [""]
    misses += [f"{item}, {name_of(args.study)}" for item in missed]

    cases = []
    for name, figures in CORE_40MHZ.items():
        figures = dict(figures)
        iout = LOAD_UA + figures["vout_load_avg_v"] / DIVIDER * 1e6
        figures["resistance_kohm"] = output_resistance(
            figures["unloaded_v"], figures["vout_load_avg_v"], iout) / 1e3
        corner = locked[name]
        cases.append((corner, core_figures(predict(point_40mhz, wiring_40mhz, corner)), figures))
    found, missed = section(f"core bench of {args.point_40mhz}, Pump core, Results at 40 MHz",
                            CORE_ROWS, cases)
    lines += found + [""]
    misses += [f"{item}, 40 MHz core bench" for item in missed]

    cases = [(study_corner(name),
              study_figures(predict(point_40mhz, wiring_40mhz, study_corner(name))), figures)
             for name, figures in study_40mhz.items()]
    found, missed = section(f"amplitude loop of the regulation study, {args.study_40mhz}",
                            STUDY_ROWS, cases)
    lines += found + [""]
    misses += [f"{item}, {name_of(args.study_40mhz)}" for item in missed]

    lines.append(f"more than {TOLERANCE:.0%} off: " + ("; ".join(misses) if misses else "none"))
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/model_check.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
