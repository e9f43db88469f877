"""Command line: aleps netlist, aleps layout."""

import argparse
import sys
from pathlib import Path

from aleps.design import DesignError, load_point
from aleps.netlist import core_netlist, header_netlist, stage_netlist

DEFAULT_POINT = "specs/pump5v_point.toml"


def _netlist(args):
    point = load_point(args.point)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    written = [(out / "pump5v_stage.spice", stage_netlist(point.stage)),
               (out / "pump5v_core.spice", core_netlist(point))]
    if point.header is not None:
        written.append((out / "pump5v_header.spice", header_netlist(point.header)))
    for path, text in written:
        path.write_text(text)
        print(f"wrote {path}")


def _layout(args):
    from aleps.layout.core import write_core_script
    from aleps.layout.stage import write_stage_script

    point = load_point(args.point)
    try:
        paths = [write_stage_script(point.stage, Path(args.out)),
                 write_core_script(point, Path(args.out))]
    except ValueError as error:
        raise DesignError(f"{args.point}: {error}") from None
    for path in paths:
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="aleps")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, handler, default_out in (("netlist", _netlist, "build/netlist"),
                                       ("layout", _layout, "build/layout")):
        command = commands.add_parser(name)
        command.add_argument("--point", default=DEFAULT_POINT)
        command.add_argument("--out", default=default_out)
        command.set_defaults(handler=handler)

    args = parser.parse_args(argv)
    try:
        args.handler(args)
    except DesignError as error:
        print(f"aleps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
