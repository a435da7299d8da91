"""Command line: gyrator design, views, tables, bench-tables, crosscheck and plots."""

from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from gyrator import crosscheck, tables
from gyrator import design as designs
from gyrator.corners import CORNERS, Corner, CornerError, corner
from gyrator.design import DesignError
from gyrator.kit import KitError, load_kit
from gyrator.layout.shapes import LayoutError
from gyrator.measure import MeasureError
from gyrator.netlist import NetlistError
from gyrator.paper import PaperError
from gyrator.spice import SpiceError
from gyrator.tables import TableError
from gyrator.views import clear, write_views

ERRORS = (
    CornerError, DesignError, KitError, LayoutError, MeasureError, NetlistError, PaperError, SpiceError, TableError, ValueError,
)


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


def chosen_corners(text: str) -> list[Corner]:
    if text == "all":
        return list(CORNERS)
    return [corner(name) for name in text.split(",")]


def default_jobs() -> int:
    return len(os.sched_getaffinity(0))


def command_tables(args: argparse.Namespace) -> None:
    kit = load_kit(args.kit)
    corners = chosen_corners(args.corners)
    out = Path(args.out)
    start = time.monotonic()
    built = tables.build(kit, corners, out, out / "runs", args.jobs)
    elapsed = time.monotonic() - start
    print(f"tables: {len(built)} corners in {elapsed:.1f} s on {args.jobs} jobs, written to {out}")


def command_bench_tables(args: argparse.Namespace) -> None:
    kit = load_kit(args.kit)
    corners = chosen_corners(args.corners)
    out = Path(args.out)
    times = {}
    for label, reloading in (("one model load a corner", False), ("one model load a step", True)):
        folder = out / ("reloading" if reloading else "once")
        start = time.monotonic()
        tables.build(kit, corners, folder, folder / "runs", args.jobs, reloading)
        times[label] = time.monotonic() - start
        print(f"bench-tables: {label}: {times[label]:.1f} s for {len(corners)} corners on {args.jobs} jobs")
    ratio = times["one model load a step"] / times["one model load a corner"]
    print(f"bench-tables: ratio {ratio:.1f}")


def command_crosscheck(args: argparse.Namespace) -> None:
    kit = load_kit(args.kit)
    corners = chosen_corners(args.corners)
    tables_folder = Path(args.tables)
    compared = crosscheck.check(kit, corners, tables_folder, tables_folder / "crosscheck", args.jobs)
    print((crosscheck.markdown if args.full else crosscheck.summary)(compared), end="")
    for quantity in crosscheck.LIMITS_PCT:
        worst = crosscheck.worst(compared, quantity)
        print(f"worst {quantity}: {worst.error_pct:+.2f}% ({worst.device} at {worst.corner}), limit {worst.limit_pct:g}%")
    failed = [c for c in compared if not c.passed]
    if failed:
        raise TableError(f"{len(failed)} cross-check points exceed their limits")


def command_plots(args: argparse.Namespace) -> None:
    from gyrator import plots

    for path in plots.write(Path(args.tables) / f"{args.corner}.npz", Path(args.out)):
        print(f"wrote {path}")


def command_study(args: argparse.Namespace) -> None:
    from gyrator import ideal
    from gyrator.netlist import write_spice

    path = Path(args.out) / f"{ideal.NAME}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write_spice([ideal.fbvdba()], ideal.GENERATOR))
    print(f"wrote {path}")


def command_paper(args: argparse.Namespace) -> None:
    from gyrator import paper

    kit = load_kit(args.kit)
    work = Path(args.work)
    points = paper.lowpass(kit, work / "lowpass")
    print("low-pass filter, tuning points (the paper's figures are a comparison, not a pass mark)")
    print(paper.comparison(points))
    found = paper.grounded(kit, work / "grounded")
    print("grounded example, 1 kohm parallel to 0.2 mH at 1 MHz")
    print(f"  phase by .ac {found.phase_ac_deg:.2f} deg, by transient {found.phase_tran_deg:.2f} deg, paper {paper.PAPER_GROUNDED_DEG:g} deg")
    print(f"  Leq by fit {found.leq_fit_h * 1e6:.3f} uH, by transient {found.leq_tran_h * 1e6:.3f} uH, Req by fit {found.req_fit_ohm:.1f} ohm")
    phase = paper.floating(kit, work / "floating")
    print("floating example, 2 kohm in series with 0.2 mH at 1 MHz")
    print(f"  phase {phase:.2f} deg, paper {paper.PAPER_FLOATING_DEG:g} deg")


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
    table = commands.add_parser("tables", help="build the gm/ID tables, one ngspice run a corner")
    table.add_argument("--corners", default="all", help="comma-separated corner names, or all")
    table.add_argument("--jobs", type=int, default=default_jobs())
    table.add_argument("--out", default="build/gmid")
    table.add_argument("--kit", default="sky130")
    table.set_defaults(run=command_tables)
    bench = commands.add_parser("bench-tables", help="time the tables against a variant that reloads the models every step")
    bench.add_argument("--corners", default="tt")
    bench.add_argument("--jobs", type=int, default=1)
    bench.add_argument("--out", default="build/bench-tables")
    bench.add_argument("--kit", default="sky130")
    bench.set_defaults(run=command_bench_tables)
    cross = commands.add_parser("crosscheck", help="compare the tables with direct operating points")
    cross.add_argument("--corners", default="all")
    cross.add_argument("--jobs", type=int, default=default_jobs())
    cross.add_argument("--tables", default="build/gmid")
    cross.add_argument("--kit", default="sky130")
    cross.add_argument("--full", action="store_true", help="every value, not only the errors")
    cross.set_defaults(run=command_crosscheck)
    plot = commands.add_parser("plots", help="plot the tables of one corner")
    plot.add_argument("--corner", default="tt")
    plot.add_argument("--tables", default="build/gmid")
    plot.add_argument("--out", default="docs/figures")
    plot.set_defaults(run=command_plots)
    study = commands.add_parser("study", help="write the ideal FB-VDBA for the study decks")
    study.add_argument("--out", default="study/paper")
    study.set_defaults(run=command_study)
    reproduce = commands.add_parser("paper", help="reproduce the FB-VDBA paper's examples with the ideal FB-VDBA")
    reproduce.add_argument("--work", default="build/paper")
    reproduce.add_argument("--kit", default="sky130")
    reproduce.set_defaults(run=command_paper)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ERRORS as error:
        print(f"gyrator: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
