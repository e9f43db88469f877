"""Largest well and junction forward bias over the first phase edges from idle."""

import argparse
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
from kit import ALEPS, CORNERS, corner_text, deck_text, read_table, run_deck  # noqa: E402
from stage_copy import stage_copy  # noqa: E402

DECK = HERE / "first_edges.sp"


PERIOD = 1 / 30e6
NON_OVERLAP = 1.5e-9
EDGE = 0.3e-9
START = 1e-9


JUNCTIONS = ("p_in_nw", "n_in_pw", "pw_nw", "sub_nw")


# Phase amplitude ramped from 0 to VDD, for a soft start
RAMPED_PHASES = """VU1 U1 0 pulse(0 1 {start} {edge} {edge} {high} {period})
VU2 U2 0 pulse(0 1 {start+period/2} {edge} {edge} {high} {period})
VAMP AMP 0 pwl(0 0 {start} 0 {start+RAMP} {vdd})
BPH1 PH1 0 V = v(U1)*v(AMP)
BPH2 PH2 0 V = v(U2)*v(AMP)
"""


def corner_deck(process, temperature, vdd, passives, edge, ramp=0.0, stop=None):
    text = deck_text(DECK)
    text = re.sub(r"edge=\S+", f"edge={edge:g}", text)
    if ramp > 0:
        phases = RAMPED_PHASES.replace("RAMP", f"{ramp:g}")
        text = re.sub(r"(?m)^VPH1 .*\nVPH2 .*\n", lambda match: phases, text)
        if "BPH1" not in text:
            raise ValueError("the deck's phase sources were not found")
    if stop is not None:
        text = re.sub(r"(?m)^tran (\S+) \S+ ", lambda match: f"tran {match.group(1)} {stop:g} ", text)
    text = corner_text(text, process, temperature, passives)
    return re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:g}", text)


def run_corner(folder, stage_text, process, temperature, vdd, passives, edge, ramp=0.0, stop=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.spice").write_text(stage_text)
    run_deck(folder, "first_edges.sp",
             corner_deck(process, temperature, vdd, passives, edge, ramp, stop))
    return read_waves(folder / "first_edges.dat")


def read_waves(path):
    names, rows = read_table(path)
    return [name.lower() for name in names], rows


def edge_name(time, edge):
    # Phase edges counted from the first PH1 rise, 50 % points
    half = PERIOD / 2
    events = []
    for k in range(int(time / half) + 2):
        phase = "PH1" if k % 2 == 0 else "PH2"
        rise = START + k * half + edge / 2
        fall = rise + half - NON_OVERLAP
        events += [(rise, f"{phase} rise"), (fall, f"{phase} fall")]
    events.sort()
    passed = [event for event in events if event[0] <= time]
    if not passed:
        return "before the first edge", 0
    return passed[-1][1], len(passed)


def forward_bias(names, rows, pmos_fingers, nmos_fingers):
    column = {name: index for index, name in enumerate(names)}

    def v(row, node):
        return row[column[f"v({node})"]]

    worst = {name: (-1e9, 0.0) for name in JUNCTIONS}
    by_half_period = {}
    peaks = dict.fromkeys(("i_pw_nw", "i_sub_nw", "i_p_junctions", "i_n_junctions"), -math.inf)
    for row in rows:
        time = row[0]
        bias = {
            "p_in_nw": max(v(row, "x1"), v(row, "x2"), v(row, "out")) - v(row, "nw"),
            "n_in_pw": v(row, "pw") - min(v(row, "x1"), v(row, "x2"), v(row, "in")),
            "pw_nw": v(row, "pw") - v(row, "nw"),
            "sub_nw": 0.0 - v(row, "nw"),
        }
        for name, value in bias.items():
            if value > worst[name][0]:
                worst[name] = (value, time)
        if time >= START:
            half = int((time - START) // (PERIOD / 2))
            by_half_period[half] = max(by_half_period.get(half, -1e9), max(bias.values()))
        for name in ("i_pw_nw", "i_sub_nw"):
            peaks[name] = max(peaks[name], row[column[name]])
        p_junctions = (pmos_fingers * (row[column["i_mp1"]] + row[column["i_mp2"]])
                       + row[column["i_mb34"]])
        n_junctions = (nmos_fingers * (row[column["i_mn1"]] + row[column["i_mn2"]])
                       + row[column["i_mb12"]])
        peaks["i_p_junctions"] = max(peaks["i_p_junctions"], p_junctions)
        peaks["i_n_junctions"] = max(peaks["i_n_junctions"], n_junctions)
    final_out = rows[-1][column["v(out)"]]
    return worst, peaks, final_out, by_half_period


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--point", default=str(REPOSITORY / "specs" / "candidates" / "cross_coupled.toml"))
    parser.add_argument("--build", default=str(REPOSITORY / "build" / "study" / "first_edges"))
    parser.add_argument("--selector-width", type=float)
    parser.add_argument("--edge", type=float, default=EDGE, help="phase rise and fall time, s")
    parser.add_argument("--ramp", type=float, default=0.0, help="soft-start time of the phase amplitude, s")
    parser.add_argument("--stop", type=float, help="simulated time, s")
    parser.add_argument("--selector-length", type=float)
    parser.add_argument("--corners", default=",".join(corner[0] for corner in CORNERS))
    args = parser.parse_args(argv)
    build = Path(args.build)

    netlist_folder = build / "netlist"
    subprocess.run([ALEPS, "netlist", "--point", args.point, "--out", str(netlist_folder)],
                   check=True, capture_output=True)
    stage_text = stage_copy((netlist_folder / "pump5v_stage.spice").read_text(),
                            selector_width=args.selector_width,
                            selector_length=args.selector_length)
    selected = [corner for corner in CORNERS if corner[0] in args.corners.split(",")]

    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(run_corner, build / name, stage_text, process,
                                  temperature, vdd, passives, args.edge, args.ramp, args.stop)
                for name, process, temperature, vdd, passives in selected}
    stage = tomllib.loads(Path(args.point).read_text())["stage"]
    results = {name: forward_bias(*job.result(), stage["pmos_fingers"], stage["nmos_fingers"])
               for name, job in jobs.items()}

    for name, *_ in selected:
        worst, peaks, final_out, by_half_period = results[name]
        print(f"corner = {name}")
        for junction in JUNCTIONS:
            value, time = worst[junction]
            edge, count = edge_name(time, args.edge)
            print(f"  fwd_{junction}_v = {value:.3f}  at {time * 1e9:.2f} ns, after edge {count} ({edge})")
        junction, (value, time) = max(worst.items(), key=lambda item: item[1][0])
        edge, count = edge_name(time, args.edge)
        print(f"  fwd_max_v = {value:.3f}")
        print(f"  fwd_max_junction = {junction}, edge {count} ({edge}), {time * 1e9:.2f} ns")
        print(f"  i_p_junctions_peak_ua = {peaks['i_p_junctions'] * 1e6:.3f}")
        print(f"  i_n_junctions_peak_ua = {peaks['i_n_junctions'] * 1e6:.3f}")
        print(f"  i_pw_nw_peak_ua = {peaks['i_pw_nw'] * 1e6:.3f}")
        print(f"  i_sub_nw_peak_ua = {peaks['i_sub_nw'] * 1e6:.3f}")
        print(f"  vout_end_v = {final_out:.3f}")
        halves = " ".join(f"{by_half_period[k]:.2f}" for k in sorted(by_half_period))
        print(f"  fwd_max_by_half_period_v = {halves}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
