"""Charge a stage delivers in each half period when phase 2 is skipped once."""

import argparse
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
from kit import ALEPS, deck_text, read_table, run_deck  # noqa: E402
from stage_copy import stage_copy  # noqa: E402

DECK = HERE / "double_fire.sp"

HALF = 1 / 30e6 / 2
NON_OVERLAP = 1.5e-9
EDGE = 0.3e-9
VDD = 1.98

# phase fired in each half period; 0 is a skipped slot
SCHEDULE = [1, 2] * 6 + [1, 0, 1, 2, 1, 2]


def phase_sources(schedule):
    points = {1: [(0.0, 0.0)], 2: [(0.0, 0.0)]}
    for slot, phase in enumerate(schedule):
        if phase == 0:
            continue
        rise = slot * HALF + NON_OVERLAP / 2
        fall = (slot + 1) * HALF - NON_OVERLAP / 2 - EDGE
        points[phase] += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    lines = []
    for phase, pairs in points.items():
        values = " ".join(f"{time:.4e} {value:g}" for time, value in pairs)
        lines.append(f"VPH{phase} PH{phase} 0 pwl({values})")
    return "\n".join(lines) + "\n"


def packets(path, schedule):
    names, rows = read_table(path)
    column = names.index("i(VOUT)")
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    charge = [0.0] * len(schedule)
    for previous, row in zip(rows, rows[1:]):
        slot = int(previous[0] // HALF)
        if slot < len(schedule):
            # ngspice counts a source's current positive into its + node,
            # which is where the stage delivers its charge
            charge[slot] += 0.5 * (previous[column] + row[column]) * (row[0] - previous[0])
    return charge


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--point", default=str(REPOSITORY / "specs" / "candidates" / "cross_coupled.toml"))
    parser.add_argument("--build", default=str(REPOSITORY / "build" / "study" / "double_fire"))
    args = parser.parse_args(argv)
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)

    subprocess.run([ALEPS, "netlist", "--point", args.point, "--out", str(build)],
                   check=True, capture_output=True)
    stage = stage_copy((build / "pump5v_stage.spice").read_text())
    (build / "stage.spice").write_text(stage)
    (build / "phases.spice").write_text(phase_sources(SCHEDULE))
    run_deck(build, "double_fire.sp", deck_text(DECK))

    charge = packets(build / "double_fire.dat", SCHEDULE)
    for slot, (phase, value) in enumerate(zip(SCHEDULE, charge)):
        fired = f"phase {phase}" if phase else "skipped"
        print(f"slot {slot:2d} {fired:8s} packet_pc = {value * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
