"""ngspice time per simulated microsecond of the core and clocked decks, with and without KLU."""

import argparse
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPOSITORY = HERE.parent
sys.path.insert(0, str(HERE))
import clocked  # noqa: E402
import core  # noqa: E402
import core_corners  # noqa: E402
from kit import run_deck, uses_klu, write_report  # noqa: E402
from spice_devices import Mos  # noqa: E402
from stage_copy import junction_copy  # noqa: E402
from aleps.design import load_point  # noqa: E402
from aleps.netlist import header_netlist  # noqa: E402

EXTRACTED = REPOSITORY / "build" / "extracted"
SOLVER_LINE = ".option klu\n"


def without_klu(deck):
    """The deck on ngspice's default sparse solver."""
    if not uses_klu(deck) or f"\n{SOLVER_LINE}" not in deck:
        raise ValueError("the deck has no .option klu line")
    return deck.replace(f"\n{SOLVER_LINE}", "\n", 1)


def with_stop(deck, stop):
    """The deck with its one transient stopped at stop."""
    lines = deck.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise ValueError(f"the deck has {len(found)} tran lines, not one")
    words = lines[found[0]].split()
    words[2] = f"{stop:.6e}"
    lines[found[0]] = " ".join(words) + "\n"
    return "".join(lines)


def header_copy(point, path):
    text = Path(path).read_text()
    if text != header_netlist(point.header):
        raise ValueError(f"{path} is not the header of the point; run make netlist")
    return junction_copy(text)


def core_deck(point, header, netlist, header_path, vdd):
    cells_text, estimated = core.estimated_junctions(Path(netlist).read_text())
    if estimated:
        raise ValueError(f"{netlist} is not extracted: {estimated} transistors lack junctions")
    deck, _, _, _ = core.build(point, cells_text, header, vdd, header_path, netlist)
    return deck, {}, None


def clocked_deck(point, header, netlist, clock, header_path, vdd, stop):
    cells_text, _ = core.estimated_junctions(Path(netlist).read_text()
                                             + Path(clock).read_text())
    deck, devices, _ = clocked.build(point, cells_text, header, vdd, header_path, clocked.CELLS)
    transistors = sum(isinstance(device, Mos) and device.name.startswith("xclk.")
                      for device in devices)
    return with_stop(deck, stop), {clocked.CELLS: cells_text}, transistors


# runs

def busy():
    """1-minute load average and the count of ngspice processes on the machine."""
    count = 0
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                count += (entry / "comm").read_text().strip() == "ngspice"
            except OSError:
                pass
    return os.getloadavg()[0], count


def end_sample(path, node):
    """Last time and last value of a node in a wrdata file, read from its end."""
    with open(path, "rb") as waves:
        names = waves.readline().decode().split()
        waves.seek(0, os.SEEK_END)
        size = waves.tell()
        waves.seek(max(0, size - (1 << 20)))
        last = waves.read().decode().strip().splitlines()[-1].split()
    if len(last) != len(names):
        raise ValueError(f"{path}: the last row does not match the {len(names)} columns")
    return float(last[0]), float(last[names.index(f"v({node})")])


def timed(folder, name, deck, files, waves):
    folder.mkdir(parents=True, exist_ok=True)
    for file, text in files.items():
        (folder / file).write_text(text)
    (folder / waves).unlink(missing_ok=True)
    before = busy()
    start = time.monotonic()
    run_deck(folder, name, deck)
    wall = time.monotonic() - start
    after = busy()
    simulated, vout = end_sample(folder / waves, "vout")
    (folder / waves).unlink()
    return {"wall": wall, "simulated": simulated, "vout": vout, "before": before, "after": after}


def options(deck):
    return [line for line in deck.splitlines() if line.lower().startswith(".option")]


def report(args, stop, transistors, decks, results):
    lines = [f"core {args.core}, clock {args.clock} ({transistors} transistors), corner tt, one "
             f"ngspice thread, runs one after another",
             f"core: the core bench deck, full sequence; clocked: the clocked bench deck, "
             f"precharged, stopped at {stop * 1e6:g} us",
             *(f"{name} deck options: {', '.join(options(deck))}"
               for name, (deck, _, _) in decks.items()),
             "The default solver's decks are the same without .option klu.",
             "The machine is shared with other agents. load is its 1-minute load average and "
             "ngspice the count of other ngspice processes on it, both read just before and "
             "just after each run.",
             "",
             f"{'deck':8s} {'solver':8s} {'sim (us)':>9s} {'wall (s)':>9s} {'s per us':>9s} "
             f"{'VOUT end (V)':>12s} {'load':>11s} {'ngspice':>9s}"]
    for (deck, solver), entry in results.items():
        load = f"{entry['before'][0]:.2f}/{entry['after'][0]:.2f}"
        count = f"{entry['before'][1]}/{entry['after'][1]}"
        lines.append(f"{deck:8s} {solver:8s} {entry['simulated'] * 1e6:9.3f} {entry['wall']:9.1f} "
                     f"{entry['wall'] / (entry['simulated'] * 1e6):9.2f} {entry['vout']:12.5f} "
                     f"{load:>11s} {count:>9s}")
    for deck in ("core", "clocked"):
        klu, default = results[(deck, "KLU")], results[(deck, "default")]
        lines.append(f"{deck}: KLU takes {klu['wall'] / default['wall']:.2f} of the default "
                     f"solver's time")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default=str(EXTRACTED / "pump5v_core.spice"))
    parser.add_argument("--clock", default=str(EXTRACTED / "pump5v_clock.spice"))
    parser.add_argument("--point", default=str(core.POINT))
    parser.add_argument("--header", default=str(core.HEADER), help="pump5v_header")
    parser.add_argument("--stop", type=float, default=1.0e-6, help="stop of the clocked deck, s")
    parser.add_argument("--build", default=str(REPOSITORY / "build" / "solver_cost"))
    parser.add_argument("--out", default=str(HERE / "results" / "solver_cost.txt"))
    args = parser.parse_args(argv)

    corner, = core_corners.selected("tt")
    vdd = corner["vdd"]
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    corner_header = build / "header.spice"
    corner_header.write_text(core_corners.header_text(corner))
    point = load_point(args.point)
    header = header_copy(point, args.header)
    core_path, clock_path = Path(args.core).resolve(), Path(args.clock).resolve()

    decks = {"core": core_deck(point, header, core_path, corner_header, vdd),
             "clocked": clocked_deck(point, header, core_path, clock_path, corner_header, vdd,
                                     args.stop)}
    waves = {"core": core.WAVES, "clocked": clocked.WAVES}
    results = {}
    for name, (deck, files, _) in decks.items():
        files = {"pump5v_header.spice": header, **files}
        for solver, text in (("KLU", deck), ("default", without_klu(deck))):
            folder = build / f"{name}_{solver.lower()}"
            results[(name, solver)] = timed(folder, f"{name}.sp", text, files, waves[name])
            print(f"{name} {solver}: {results[(name, solver)]['wall']:.1f} s", flush=True)

    text = report(args, args.stop, decks["clocked"][2], decks, results)
    write_report(args.out, "benches/solver_cost.py", argv, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
