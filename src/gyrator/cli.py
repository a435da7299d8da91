"""Command line: gyrator design, gyrator views."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from gyrator import design as designs
from gyrator.design import DesignError
from gyrator.kit import KitError, load_kit
from gyrator.layout.shapes import LayoutError
from gyrator.netlist import NetlistError
from gyrator.views import clear, write_views

ERRORS = (DesignError, KitError, LayoutError, NetlistError, ValueError)


def command_design(args: argparse.Namespace) -> None:
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(designs.PROVISIONAL.to_json())
    print(f"wrote {path} ({designs.PROVISIONAL.status} sizes)")


def command_views(args: argparse.Namespace) -> None:
    build = Path(args.build)
    try:
        design = designs.load(Path(args.design))
        kit = load_kit(args.kit or design.kit)
        written = write_views(design, kit, build)
    except ERRORS:
        clear(build)
        raise
    for path in written:
        print(f"wrote {path}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="gyrator")
    commands = parser.add_subparsers(dest="command", required=True)
    design = commands.add_parser("design", help="write the design with the hand-calculated provisional sizes")
    design.add_argument("--out", default="build/design/grounded_inductor.json")
    design.set_defaults(run=command_design)
    views = commands.add_parser("views", help="write the netlist, GDS and LEF of every cell from the design")
    views.add_argument("design", nargs="?", default="build/design/grounded_inductor.json")
    views.add_argument("--build", default="build")
    views.add_argument("--kit", help="kit to draw in; default: the design's")
    views.set_defaults(run=command_views)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ERRORS as error:
        print(f"gyrator: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
