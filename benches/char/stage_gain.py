"""Pump node gain and the gate-drive bound of the stage over the locked corners."""

import argparse
import os
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent.parent
sys.path.insert(0, str(HERE.parent))
from kit import COMBINED, deck_text  # noqa: E402
from stage_copy import stage_copy  # noqa: E402

DECK = HERE / "stage_gain.sp"
ALEPS = os.environ.get("ALEPS", str(REPOSITORY / ".venv" / "bin" / "aleps"))
MODELS = f"{COMBINED}/continuous"

# name, process, temperature, VDD, passives
CORNERS = (
    ("tt", "tt", 27, 1.80, "nom"),
    ("ss_low_cold", "ss", -40, 1.62, "low"),
    ("ss_low_hot", "ss", 125, 1.62, "low"),
    ("ff_high_cold", "ff", -40, 1.98, "high"),
)

LOAD_CURRENT = 20e-6
DIVIDER_CURRENT = 1e-6
LIMIT_CURRENT = 22e-6
NON_OVERLAP = 1.5e-9
EDGE = 0.3e-9
CHAR_WIDTH = 10.0

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def corner_deck(process, temperature, passives, side):
    text = deck_text(DECK)
    text = re.sub(r"(?m)^(XC .*) w=\S+ l=\S+$", rf"\1 w={side} l={side}", text)
    lines = rf".lib \1 {process}"
    if passives != "nom":
        lines += f"\n.include {MODELS}/parameters_cap_{passives}.spice"
    text = re.sub(r"(?m)^\.lib (\S+) \w+$", lines, text)
    return re.sub(r"(?m)^\.temp .*$", f".temp {temperature}", text)


def run_corner(folder, stage_text, process, temperature, passives):
    side = re.search(r"(?m)^XCF1 .* w=(\S+) ", stage_text).group(1)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "stage.spice").write_text(stage_text)
    (folder / "stage_gain.sp").write_text(corner_deck(process, temperature, passives, side))
    result = subprocess.run(["ngspice", "-b", "stage_gain.sp"], cwd=folder,
                            capture_output=True, text=True, check=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        values[name] = float(value)
    missing = {"gain", "cflying", "cgg_n_on", "cgg_n_off", "cgg_p_on", "cgg_p_off"} - values.keys()
    if missing:
        raise RuntimeError(f"{folder}: ngspice printed no {', '.join(sorted(missing))}")
    return values


def switch_sweep(build, corner):
    lines = (build / corner / "switch_vth.dat").read_text().split("\n")
    names = lines[0].split()
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not names or not rows:
        raise ValueError(f"{corner} switch_vth.dat: no data")
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{corner} switch_vth.dat: a row does not match the {len(names)} columns")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def current_at(sweep, column, gate):
    voltages = sweep["v-sweep"]
    if not voltages[0] <= gate <= voltages[-1]:
        raise ValueError(f"{gate:g} V is outside the gate sweep")
    step = voltages[1] - voltages[0]
    k = min(int(gate / step), len(voltages) - 2)
    fraction = (gate - voltages[k]) / step
    return sweep[column][k] + fraction * (sweep[column][k + 1] - sweep[column][k])


def thresholds(path):
    table = {}
    for line in path.read_text().splitlines():
        if line.startswith("#") or line.startswith("corner"):
            continue
        fields = line.split(",")
        if float(fields[4]) == 0.1 and float(fields[5]) == 0.0:
            table[(fields[0], fields[3])] = float(fields[6])
    if not table:
        raise ValueError(f"{path}: no thresholds at Vds 0.1 V, Vsb 0")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--point", default=str(REPOSITORY / "specs" / "pump5v_point.toml"))
    parser.add_argument("--build", default=str(REPOSITORY / "build" / "char"))
    parser.add_argument("--out", default=str(HERE / "stage_gain.csv"))
    parser.add_argument("--no-junctions", action="store_true",
                        help="leave drain and source junctions out, as the writer does")
    parser.add_argument("--nominal-passives", action="store_true",
                        help="nominal MIM at every corner instead of the corner's cap low or high")
    args = parser.parse_args(argv)
    build = Path(args.build)
    command = " ".join(["python3 benches/char/stage_gain.py", *(sys.argv[1:] if argv is None else argv)])

    netlist_folder = build / "gain_netlist"
    subprocess.run([ALEPS, "netlist", "--point", args.point, "--out", str(netlist_folder)],
                   check=True, capture_output=True)
    stage_text = stage_copy((netlist_folder / "pump5v_stage.spice").read_text(),
                            junctions=not args.no_junctions)
    point = tomllib.loads(Path(args.point).read_text())
    frequency = point["pump"]["frequency"]
    stage = point["stage"]
    vth = thresholds(HERE / "switch_vth.csv")

    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(run_corner, build / f"gain_{name}", stage_text,
                                  process, temperature,
                                  "nom" if args.nominal_passives else passives)
                for name, process, temperature, _, passives in CORNERS}
    measured = {name: job.result() for name, job in jobs.items()}

    transfer_time = 1 / (2 * frequency) - NON_OVERLAP - EDGE
    output_current = LOAD_CURRENT + DIVIDER_CURRENT
    header = ("corner,vdd_v,c_pf,g_off,ctop_off_ff,ctop_ff,g,droop_v,d_v,vth_p_v,vth_n_v,"
              "d_margin_v,limit_ua,limit_over_required,tau_p_end_ns,tau_n_end_ns,tau_p_start_ns,"
              "transfer_over_tau_p")
    lines = [
        f"# generated by {command} (deck benches/char/stage_gain.sp), do not edit",
        f"# nmos {stage['nmos_width']:g}/{stage['nmos_fingers']}, pmos {stage['pmos_width']:g}/"
        f"{stage['pmos_fingers']}, selectors {stage['selector_width']:g}/{stage['selector_length']:g} um; "
        f"{frequency / 1e6:g} MHz; Iout {output_current * 1e6:g} uA; "
        f"limit required 1.25 x {LIMIT_CURRENT * 1e6:g} uA; "
        f"junctions {'left out' if args.no_junctions else 'included'}; "
        f"MIM {'nominal' if args.nominal_passives else 'at the corner passives'}",
        header,
    ]
    for name, _, _, vdd, _ in CORNERS:
        values = measured[name]
        capacitance = values["cflying"]
        gain_off = values["gain"]
        top_off = capacitance * (1 - gain_off) / gain_off

        # Gates turning on at the edge add their channel charge
        on_n = (values["cgg_n_on"] - values["cgg_n_off"]) / CHAR_WIDTH
        on_p = (values["cgg_p_on"] - values["cgg_p_off"]) / CHAR_WIDTH
        top = top_off + (stage["nmos_width"] * on_n + stage["pmos_width"] * on_p) / 2
        gain = capacitance / (capacitance + top)

        droop = output_current / (2 * frequency * capacitance)
        drive = gain * vdd - droop
        vth_p, vth_n = vth[(name, "pfet")], vth[(name, "nfet")]
        limit = 2 * frequency * capacitance * (gain * vdd - max(vth_p, vth_n))

        sweep = switch_sweep(build, name)
        resistance_p = 0.1 / current_at(sweep, "ip_low", drive) * CHAR_WIDTH / stage["pmos_width"]
        resistance_n = 0.1 / current_at(sweep, "in_low", drive) * CHAR_WIDTH / stage["nmos_width"]
        resistance_start = (0.1 / current_at(sweep, "ip_low", gain * vdd + droop)
                            * CHAR_WIDTH / stage["pmos_width"])
        tau_p = capacitance * resistance_p
        tau_n = capacitance * resistance_n
        tau_start = capacitance * resistance_start

        lines.append(
            f"{name},{vdd:.2f},{capacitance * 1e12:.3f},{gain_off:.4f},{top_off * 1e15:.0f},"
            f"{top * 1e15:.0f},{gain:.4f},{droop:.3f},{drive:.3f},{vth_p:.3f},{vth_n:.3f},"
            f"{drive - vth_p:.3f},{limit * 1e6:.1f},{limit / (1.25 * LIMIT_CURRENT):.2f},"
            f"{tau_p * 1e9:.2f},{tau_n * 1e9:.2f},{tau_start * 1e9:.2f},{transfer_time / tau_p:.2f}")

    Path(args.out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[1:]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
