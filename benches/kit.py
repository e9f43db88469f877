"""Kit paths, corners and ngspice helpers for the characterisation and study scripts."""

import math
import os
import subprocess
import re
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
COMBINED = f"{PDK_ROOT}/{PDK}/libs.tech/combined"
MODELS = f"{COMBINED}/continuous"
ALEPS = os.environ.get("ALEPS", str(REPOSITORY / ".venv" / "bin" / "aleps"))

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# name, process, temperature, VDD, passives
CORNERS = (
    ("tt", "tt", 27, 1.80, "nom"),
    ("ss_low_cold", "ss", -40, 1.62, "low"),
    ("ss_low_hot", "ss", 125, 1.62, "low"),
    ("ff_high_cold", "ff", -40, 1.98, "high"),
)


def deck_text(path):
    """A deck with $COMBINED replaced by the kit's combined model folder."""
    return path.read_text().replace("$COMBINED", COMBINED)


def corner_text(text, process, temperature, passives="nom"):
    """Point a deck's .lib line at the process corner, with the passives and temperature."""
    lines = rf".lib \1 {process}"
    if passives != "nom":
        lines += f"\n.include {MODELS}/parameters_cap_{passives}.spice"
    text = re.sub(r"(?m)^\.lib (\S+) \w+$", lines, text)
    return re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)


def read_table(path):
    """Column names and finite numeric rows of an ngspice wrdata file; refuses a short or ragged one."""
    lines = Path(path).read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    names = lines[0].split() if lines else []
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    if not names or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a row does not match the {len(names)} columns")

    # float() reads nan and inf without complaint
    if not all(math.isfinite(value) for row in rows for value in row):
        raise ValueError(f"{path}: a value is nan or inf")
    return names, rows


def run_deck(folder, name, text):
    """Write a deck and the single-thread .spiceinit into folder and run ngspice there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    with open(folder / "ngspice.log", "w") as log:
        subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, check=True)
