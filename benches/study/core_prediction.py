"""The regulation study's prediction of the open-loop core bench at the same point, beside the bench."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(REPOSITORY / "src"))
from hand_checks import report_figures  # noqa: E402
from kit import write_report  # noqa: E402
from model_check import core_report  # noqa: E402
from regulation_table import DIVIDER, control_of, corners_of, plant  # noqa: E402
from aleps.design import load_point  # noqa: E402

# a prediction further off than this is explained from the extracted netlist
TOLERANCE = 0.10

ROWS = (
    ("unloaded VOUT (V)", "unloaded_v", "{:.3f}"),
    ("VOUT at 20 uA, mean (V)", "vout_load_avg_v", "{:.3f}"),
    ("output resistance (kOhm)", "resistance_kohm", "{:.2f}"),
    ("input current at 20 uA (uA)", "iin_ua", "{:.2f}"),
    ("from the rail (uA)", "iin_rail_ua", "{:.2f}"),
    ("from VDD (uA)", "iin_vdd_ua", "{:.2f}"),
    ("from the phase inputs (uA)", "iin_phase_ua", "{:.2f}"),
)


def bench_corners(text):
    """{corner: (VDD, figures)} of a core_corners report, the output resistance included."""
    return {name: (corner.vdd, figures) for name, (corner, figures) in core_report(text).items()}


def predict(study, control, vdd, iout, stages):
    """The open-loop core at VP = VDD from the study's run of the amplitude loop.

    The plant VOUT = G VP - R I comes from the study's unloaded and 20 uA windows. The rail
    gives (N + 1) I for the transfer and a parasitic part that scales with VP, and VDD and the
    phase inputs do not depend on VP while every slot fires.
    """
    figures = plant(study, control)
    gain, resistance = figures["gain"], figures["resistance"]
    open_level = gain * vdd
    parasitic = study["iin_rail_ua"] - (stages + 1) * study["iout_ua"]
    rail = (stages + 1) * iout + parasitic * vdd / study["vp_load_v"]
    return {"unloaded_v": open_level / (1 + resistance / DIVIDER),
            "vout_load_avg_v": open_level - resistance * iout * 1e-6,
            "resistance_kohm": resistance * 1e-3,
            "iin_rail_ua": rail, "iin_vdd_ua": study["iin_vdd_ua"],
            "iin_phase_ua": study["iin_inputs_ua"],
            "iin_ua": rail + study["iin_vdd_ua"] + study["iin_inputs_ua"]}


def off_by(predicted, simulated):
    return simulated / predicted - 1


def table(study_text, bench_text, stages):
    control = control_of(study_text)
    if "scheme='amplitude'" not in study_text:
        raise ValueError("the study report is not of an amplitude loop, which fires every slot")
    bench = bench_corners(bench_text)
    corners = [corner for corner in corners_of(study_text) if corner in bench]
    if not corners:
        raise ValueError("the study and the core bench share no corner")
    lines = [f"prediction / core bench / difference, misses over {TOLERANCE:.0%} marked MISS"]
    misses = []
    for corner in corners:
        vdd, figures = bench[corner]
        simulated = figures
        predicted = predict(report_figures(study_text, corner), control, vdd,
                            figures["iout_ua"], stages)
        lines.append(f"corner = {corner}, VDD {vdd:g} V")
        for label, key, form in ROWS:
            difference = off_by(predicted[key], simulated[key])
            flag = abs(difference) > TOLERANCE
            if flag:
                misses.append((corner, key))
            lines.append(f"  {label:32s} {form.format(predicted[key]):>9s} / "
                         f"{form.format(simulated[key]):>9s} / {difference:+7.1%}"
                         + ("  MISS" if flag else ""))
    lines.append(f"misses over {TOLERANCE:.0%}: "
                 + (", ".join(f"{key} at {corner}" for corner, key in misses) or "none"))
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--study", required=True, help="regulation study report, amplitude loop")
    parser.add_argument("--bench", required=True, help="core_corners report of the same point")
    parser.add_argument("--point", required=True)
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        stages = load_point(args.point).stages
        text, _ = table(Path(args.study).read_text(), Path(args.bench).read_text(), stages)
    except (OSError, ValueError) as error:
        print(f"core_prediction: {error}", file=sys.stderr)
        return 1
    text = f"study {args.study}, bench {args.bench}\n" + text
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/study/core_prediction.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
