"""Command line: aleps netlist, aleps layout, aleps check-guard, aleps predict."""

import argparse
import sys
from pathlib import Path

from aleps.design import DesignError, load_point
from aleps.layout.magic import GRID
from aleps.model import ModelError
from aleps.clock import clock_netlist
from aleps.netlist import core_netlist, header_netlist, stage_netlist

DEFAULT_POINT = "specs/pump5v_point.toml"
DEFAULT_LIMITS = "signoff/pump5v.limits.toml"


def _netlist(args):
    point = load_point(args.point)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = [(out / "pump5v_stage.spice", stage_netlist(point.stage)),
               (out / "pump5v_core.spice", core_netlist(point))]
    if point.header is not None:
        written.append((out / "pump5v_header.spice", header_netlist(point.header)))
    if point.drive is not None:
        written.append((out / "pump5v_clock.spice", clock_netlist(point)))
    for path, text in written:
        path.write_text(text)
        print(f"wrote {path}")


def _layout(args):
    from aleps.layout.clock import write_clock_script
    from aleps.layout.core import write_core_script
    from aleps.layout.stage import write_stage_script

    point = load_point(args.point)
    try:
        paths = [write_stage_script(point.stage, Path(args.out)),
                 write_core_script(point, Path(args.out))]
        if point.drive is not None:
            paths.append(write_clock_script(point, Path(args.out)))
    except ValueError as error:
        raise DesignError(f"{args.point}: {error}") from None
    for path in paths:
        print(f"wrote {path}")


def ring_mismatch(rings, box, width):
    """Failures when no guard ring found in the GDS has the generator's box and width."""
    from aleps.checks.guard_ring import box_text, um_text

    guards = [ring for ring in rings if ring.guards]
    if not guards:
        return ["no guard ring to compare with the layout generator's"]
    for ring in guards:
        if all(abs(found - drawn) <= GRID / 2 for found, drawn in zip(ring.box, box)) \
                and abs(ring.width - width) <= GRID / 2:
            return []
    found = "; ".join(f"box {box_text(ring.box)} um, width {um_text(ring.width)} um" for ring in guards)
    return [f"the generator draws box {box_text(box)} um, width {um_text(width)} um; the GDS has {found}"]


def _check_guard(args):
    from aleps.checks.guard_ring import GuardError, box_text, check, um_text

    try:
        result = check(args.gds, args.cell)
    except GuardError as error:
        print(f"guard ring: FAIL: {error}")
        return 2
    # The verdict goes last, after the comparison with the generator
    lines = result.lines(verdict=False)
    failed = not result.ok
    if args.point:
        from aleps.layout.core import RING_WIDTH, guard_ring

        try:
            ring = guard_ring(load_point(args.point))
        except ValueError as error:
            raise DesignError(f"{args.point}: {error}") from None
        box = (ring.x0, ring.y0, ring.x1, ring.y1)
        lines.append(f"generator ring: box {box_text(box)} um, width {um_text(RING_WIDTH)} um")
        mismatches = ring_mismatch(result.rings, box, RING_WIDTH)
        lines += [f"guard ring: FAIL: {text}" for text in mismatches]
        failed = failed or bool(mismatches)
    if not failed:
        lines.append("guard ring: PASS")
    print("\n".join(lines))
    return 1 if failed else 0


def _predict(args):
    from aleps.model import load_corners, predict, table, wiring_for

    point = load_point(args.point)
    wiring = wiring_for(point, args.data)
    corners = load_corners(args.limits)
    source = args.data or f"{Path(wiring.path).name}, committed"
    print(f"point {args.point}, wiring {source} (from {wiring.netlist}), corners {args.limits}")
    print(table([predict(point, wiring, corner) for corner in corners]), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aleps")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, handler, default_out in (("netlist", _netlist, "build/netlist"),
                                       ("layout", _layout, "build/layout")):
        command = commands.add_parser(name)
        command.add_argument("--point", default=DEFAULT_POINT)
        command.add_argument("--out", default=default_out)
        command.set_defaults(handler=handler)

    guard = commands.add_parser("check-guard", help="p+ substrate guard ring of a cell in a GDS file")
    guard.add_argument("gds")
    guard.add_argument("cell")
    guard.add_argument("--point", help="design point whose generated ring the GDS must hold")
    guard.set_defaults(handler=_check_guard)

    model = commands.add_parser("predict", help="the model's figures of the core at every corner")
    model.add_argument("--point", default=DEFAULT_POINT)
    model.add_argument("--data", help="wiring data of the point's extracted core")
    model.add_argument("--limits", default=DEFAULT_LIMITS, help="file of [[corner]] tables")
    model.set_defaults(handler=_predict)

    args = parser.parse_args(argv)
    try:
        status = args.handler(args)
    except (DesignError, ModelError) as error:
        print(f"aleps: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
