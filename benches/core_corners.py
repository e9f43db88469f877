"""The core and clocked benches outside signoff: the locked corners and the crossings."""

import argparse
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
import clocked  # noqa: E402
import core  # noqa: E402
from kit import COMBINED, MODELS, write_report  # noqa: E402
from measure import figure_lines  # noqa: E402

LIMITS = REPOSITORY / "signoff" / "pump5v.limits.toml"
NETLIST = REPOSITORY / "build" / "signoff" / "pump5v" / "netlists" / "pump5v_core.spice"
BUILD = REPOSITORY / "build" / "core_corners"

# Crossings outside the locked corners. ff_high_hot and fs_high_hot take the passives of the
# locked ff corner, the worst for input current; ff_high_cold_lowcap takes those of the ss
# corners, the smallest flying capacitor with the strongest devices.
CROSSINGS = (
    {"name": "ff_high_hot", "process": "ff", "vdd": 1.98, "temp": 125, "res": "low",
     "cap": "high", "params": {"vref": 1.212}},
    {"name": "fs_high_hot", "process": "fs", "vdd": 1.98, "temp": 125, "res": "low",
     "cap": "high", "params": {"vref": 1.212}},
    {"name": "ff_high_cold_lowcap", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high",
     "cap": "low", "params": {"vref": 1.212}},
    {"name": "ss_low_cold_highcap", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low",
     "cap": "high", "params": {"vref": 1.188}},
)

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "high")


def locked_corners(path=LIMITS):
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"{path}: no corners ({error})") from None
    return [check_corner(corner) for corner in corners]


def check_corner(corner):
    for key in ("name", "process", "vdd", "temp"):
        if key not in corner:
            raise ValueError(f"corner {corner.get('name', '?')} has no {key}")
    if corner["process"] not in PROCESSES:
        raise ValueError(f"corner {corner['name']}: unknown process {corner['process']!r}")
    res, cap = corner.get("res"), corner.get("cap")
    if (res is None) != (cap is None) or (res is not None and
                                         (res not in PASSIVES or cap not in PASSIVES)):
        raise ValueError(f"corner {corner['name']}: passives res={res!r} cap={cap!r}")
    return corner


def header_text(corner, seed=1):
    """The models, temperature and parameters of one corner, as signoff writes them."""
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    rescap = "res_typical__cap_typical" if res is None else f"res_{res}__cap_{cap}"
    lines = [f"* {corner['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {MODELS}/parameters_fet_{process}.spice",
             f".include {MODELS}/parameters_res_{res or 'nom'}.spice",
             f".include {MODELS}/parameters_cap_{cap or 'nom'}.spice"]
    lines += [f".include {MODELS}/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice",
              f".include {COMBINED}/rescap/{rescap}__lin.spice",
              f".option seed={seed}", f".temp {corner['temp']:g}",
              f".param vdd={corner['vdd']:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def run_corner(corner, netlist, point, header_netlist, build, bench="core", core_netlist=None):
    # ngspice runs in the corner's folder, so every path it includes is absolute
    folder = Path(build).resolve() / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    environ = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(Path(netlist).resolve()), "SIGNOFF_CORNER": corner["name"],
               "SIGNOFF_VDD": f"{corner['vdd']:g}"}
    if bench == "clocked":
        figures = clocked.run(point, header_netlist, core_netlist, environ)
        return figure_lines(figures), (folder / clocked.REPORT).read_text()
    figures = core.run(point, header_netlist, environ)
    return figure_lines(figures), (folder / core.REPORT).read_text()


def joined(netlists, build):
    """One netlist file: the only one given, or all of them one after another in build."""
    for path in netlists:
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path} does not exist")
    if len(netlists) == 1:
        return netlists[0]
    build.mkdir(parents=True, exist_ok=True)
    path = build / "cells.spice"
    path.write_text("".join(Path(name).read_text() for name in netlists))
    return str(path)


def report(corners, netlist, results):
    lines = [f"netlist = {netlist}"]
    for corner, (figures, text) in zip(corners, results):
        passives = (f"res {corner['res']}, cap {corner['cap']}" if corner.get("res")
                    else "res and cap nominal")
        lines.append(f"corner = {corner['name']} ({corner['process']}, {corner['vdd']:g} V, "
                     f"{corner['temp']:g} C, {passives})")
        lines += [f"  {line}" for line in figures]
        lines += [f"  | {line}" for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def selected(names, limits=LIMITS):
    known = {corner["name"]: corner for corner in [*locked_corners(limits), *CROSSINGS]}
    picked = []
    for name in names.split(","):
        if name not in known:
            raise ValueError(f"no corner {name!r}; known: {', '.join(known)}")
        picked.append(known[name])
    return picked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(corner["name"] for corner in CROSSINGS))
    parser.add_argument("--bench", choices=("core", "clocked"), default="core")
    parser.add_argument("--netlist", nargs="+", default=[str(NETLIST)],
                        help="pump5v_core and the cells it holds, extracted or not; for the "
                             "clocked bench, pump5v_clock")
    parser.add_argument("--core", help="the clocked bench's pump5v_core, by default the one "
                                       "that signoff extract writes")
    parser.add_argument("--point", default=str(core.POINT))
    parser.add_argument("--header", default=str(core.HEADER), help="pump5v_header")
    parser.add_argument("--build", default=str(BUILD))
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once, one thread each")
    parser.add_argument("--out", help="also write the report to this file")
    args = parser.parse_args(argv)
    try:
        corners = selected(args.corners)
        netlist = joined(args.netlist, Path(args.build))
        with ProcessPoolExecutor(max_workers=args.workers) as pool:
            futures = [pool.submit(run_corner, corner, netlist, args.point, args.header,
                                   args.build, args.bench, args.core) for corner in corners]
            results = [future.result() for future in futures]
    except Exception as error:  # noqa: BLE001 - any failed run fails the command
        print(f"core_corners: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    text = report(corners, " ".join(args.netlist), results)
    print(text, end="")
    if args.out:
        write_report(args.out, "benches/core_corners.py", argv, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
