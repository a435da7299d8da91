"""Command line of the sizing tool."""

from __future__ import annotations

import argparse
import os
import sys
import time
from dataclasses import replace
from pathlib import Path
from typing import Any

from gyrator import design as designs
from gyrator.characterise.bias import CharacteriseBiasError
from gyrator.characterise.block import BlockError
from gyrator.characterise.compare import CompareError
from gyrator.characterise.fbvdba import CharacteriseError
from gyrator.characterise.loop_bench import LoopBenchError
from gyrator.characterise.loops import LoopError
from gyrator.characterise.spread import SpreadError
from gyrator.corners import CORNERS, Corner, CornerError, corner
from gyrator.design import MIDDLE_CODE, DesignError
from gyrator.gmid import crosscheck, tables
from gyrator.gmid.lookup import Tables
from gyrator.gmid.tables import TableError
from gyrator.kit import KitError, load_kit
from gyrator.layout.shapes import LayoutError
from gyrator.measure import MeasureError
from gyrator.netlist import NetlistError
from gyrator.paper.runs import PaperError
from gyrator.post import POSTS, PostError, printed
from gyrator.sizing.bias import BiasError
from gyrator.sizing.mismatch import MismatchError
from gyrator.sizing.passives import PassiveError
from gyrator.sizing.search import SizingError
from gyrator.sizing.target import TargetError
from gyrator.spice import SpiceError
from gyrator.views import clear, clear_views_of, write_views

ERRORS = (
    CornerError, DesignError, KitError, LayoutError, MeasureError, NetlistError, PaperError, SizingError, SpiceError, TableError,
    TargetError, ValueError, CompareError, CharacteriseError, BiasError,
    CharacteriseBiasError, LoopBenchError, LoopError, PassiveError, PostError, BlockError, MismatchError, SpreadError,
)


def design_path(args: argparse.Namespace, name: str) -> Path:
    return Path(args.out) if args.out else Path(args.build) / "design" / f"{name}.json"


def refused(args: argparse.Namespace, name: str | None) -> None:
    """What the target would have written goes: its design, its report and the views written from its design.
    A target whose name cannot be read owns no design file in the build folder."""
    if args.out or name:
        out = design_path(args, name or "")
        out.unlink(missing_ok=True)
        out.with_suffix(".txt").unlink(missing_ok=True)
    clear_views_of(Path(args.build), name)


class Clock:
    """Each stage of a command and its time, told on stderr as it goes."""

    def __init__(self, command: str) -> None:
        self.command = command
        self.start = time.monotonic()
        self.times: list[tuple[str, float]] = []
        self.stage = ""
        self.stage_start = self.start

    def begin(self, stage: str) -> None:
        self.end()
        self.stage, self.stage_start = stage, time.monotonic()
        self.tell("begins")

    def tell(self, text: str) -> None:
        print(f"{self.command} [{time.monotonic() - self.start:6.1f} s] {self.stage}: {text}", file=sys.stderr, flush=True)

    def end(self) -> None:
        if self.stage:
            self.times.append((self.stage, time.monotonic() - self.stage_start))
            self.tell(f"took {self.times[-1][1]:.1f} s")
            self.stage = ""

    def table(self) -> str:
        lines = ["| stage | time (s) |", "|---|---|", *(f"| {stage} | {took:.1f} |" for stage, took in self.times)]
        return "\n".join(lines + [f"| total | {sum(t for _, t in self.times):.1f} |"]) + "\n"


def command_size(args: argparse.Namespace) -> None:
    from gyrator.sizing import bias, mismatch, passives
    from gyrator.sizing import search as sizing
    from gyrator.sizing import sized
    from gyrator.sizing import target as targets

    build = Path(args.build)
    clock = Clock("gyrator size")
    try:
        clock.begin("tables")
        target = targets.load(Path(args.target))
        kit = load_kit(target.kit)
        found = Tables(Path(args.tables), tuple(chosen_corners(args.corners)))
        for device in ("nfet", "pfet"):
            found.get(device)
        clock.begin("sizing search")
        result = sizing.size(found, target, args.input, clock.tell)
        clock.begin("the same lengths at twice the current")
        scaled = sizing.same_lengths(found, result, target, 2.0)
        clock.begin("reference, mirrors, Rb and the passives")
        work = build / "bias"
        rb_found = bias.segment_run(kit, work)
        passive_found = passives.calibrate(kit, work)
        r2_ohm, c2_f = result.sizing.r2_ohm, result.sizing.c2_f
        lengths = {count: passives.sizes(passive_found, kit, r2_ohm, c2_f, count).r2_l_nm for count in mismatch.R2_COUNTS}
        match = mismatch.matching(kit, found, result.sizing, lengths, rb_found)
        reference, mirrors = bias.sizes(found, result.sizing, match.scale)
        reference = bias.with_segment(rb_found, reference, kit.grid_nm)
        drawn = passives.sizes(passive_found, kit, r2_ohm, c2_f, match.r2_segments)
        matched = replace(result, sizing=mismatch.with_scaled_tail(result.sizing, match.scale))
        design = sized.design_of(matched, target, f"gyrator size {args.target} --input {args.input}", reference, mirrors, drawn, match.sigma_pct)
        clock.begin("bias run at each corner")
        runs = bias.bias_run(kit, design, bias.tool_loads(found, matched.sizing, result.levels), work, clock.tell)
        design = replace(design, reference=replace(design.reference, rb_off_a=runs[bias.OFF_CORNER].rb_off_a))
        off_aim = bias.reference_check(runs["tt"].iref_a, reference.current_a)
        if off_aim:
            raise bias.BiasError(off_aim)
        clock.begin("budgets with the bias cells' own currents")
        checked = bias.biased(Path(args.tables), matched.sizing, target, result.ref, runs, design.reference, clock.tell)
        clock.begin("off current")
        currents = bias.off_current(kit, design, found)
        clock.end()
        extra = bias.report(design, runs, checked, currents) + "\n" + mismatch.report(match)
        failed = [b for b in [*checked.budgets, bias.shutdown_budget(currents)] if not b.passed]
        if failed:
            print(extra, end="")
            told = "; ".join(f"{b.name} is {b.value:.4g} {b.unit} against {b.limit:.4g} {b.unit} at {b.corner}, code {b.code}" for b in failed)
            raise sizing.SizingError(f"infeasible with its own bias: {told}")
    except ERRORS:
        clock.end()
        try:
            refused(args, targets.name_of(Path(args.target)))
        except OSError as error:
            print(f"gyrator size: the refused target's outputs could not all be removed: {error}", file=sys.stderr)
        raise
    out = design_path(args, target.name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(design.to_json())
    text = sized.report(result, target, scaled) + "\n" + extra
    out.with_suffix(".txt").write_text(text + "\n" + sized.corner_table(result) + "\nstage times\n\n" + clock.table())
    print(text, end="")
    print(f"wrote {out} and {out.with_suffix('.txt')}")


def command_characterise(args: argparse.Namespace) -> None:
    from gyrator.characterise import fbvdba as characterise
    from gyrator.characterise import block, loop_bench
    from gyrator.sizing import target as targets

    design = designs.load(Path(args.design))
    target = targets.load(Path(args.target))
    kit = load_kit(design.kit)
    work = Path(args.work)
    corners = tuple(c.name for c in chosen_corners(args.corners))
    found, predicted = characterise.characterise(kit, design, target, Path(args.tables), work, corners)
    compared = characterise.checks(found, predicted, design)
    delays = characterise.limits(found, design)
    made_by = f"gyrator characterise {args.design} on {time.strftime('%Y-%m-%d')}"
    text = characterise.report(found, compared, delays, design, made_by)
    stable = loop_bench.characterise(kit, design, work / "loops", corners)
    estimated = loop_bench.against_tool(stable, predicted)
    reference = loop_bench.reference_against_tool(stable, loop_bench.tool_reference_gain(design, Path(args.tables)))
    text += "\n" + loop_bench.report(stable, made_by) + "\n" + loop_bench.estimate_table(estimated)
    text += f"\nThe reference's loop gain at DC, tool against probe: {reference.tool:.3g} against {reference.probe:.3g} (bound {100 * loop_bench.REFERENCE_BOUND:g}%)\n"
    blockwise = []
    if "tt" in found:
        middle = next(row for row in found["tt"].rows if row.code == MIDDLE_CODE)
        blockwise = block.compare(kit, design, characterise.hand_leq(middle, design), Path(args.tables), work / "block")
        text += "\n" + block.table(blockwise)
    (work / "report.md").write_text(text)
    print(text, end="")
    told = [f"{c.figure} at {c.corner}, code {c.code}: {c.tool:.4g} against {c.bench:.4g}" for c in compared if not c.passed]
    told += [f"delay at {d.corner}, code {d.code}: {d.delay:.3g} s against {d.limit:.3g} s" for d in delays if not d.passed]
    told += loop_bench.failures(stable) + [e.told() for e in estimated if not e.passed]
    told += [] if reference.passed else [reference.told()]
    told += [f"block {c.figure} at {c.corner}: {c.bench:.4g} against {c.expected:.4g}" for c in blockwise if not c.passed]
    if told:
        raise characterise.CharacteriseError(f"{len(told)} figures are off the tool or past their limit: {'; '.join(told[:6])}")


def command_characterise_bias(args: argparse.Namespace) -> None:
    from gyrator.characterise import bias as bench

    design = designs.load(Path(args.design))
    kit = load_kit(design.kit)
    work = Path(args.work)
    corners = tuple(c.name for c in chosen_corners(args.corners))
    levels = bench.held_levels(design, Path(args.tables), Path(args.target))
    found = bench.characterise(kit, design, levels, work, corners)
    off = bench.tool_off(kit, design, Path(args.tables)) if bench.OFF_CORNER in corners else None
    compared = bench.checks(found, off, design, levels, bench.tool_gm(design, found, Path(args.tables), Path(args.target)))
    from gyrator.sizing import target as targets

    judged = bench.limits(found, targets.load(Path(args.target)).time_us * 1e-6)
    made_by = f"gyrator characterise-bias {args.design} on {time.strftime('%Y-%m-%d')}"
    text = bench.report(found, compared, judged, design, made_by)
    (work / "report.md").write_text(text)
    print(text, end="")
    for c in compared:
        if not c.passed and c.figure in bench.MISSES:
            print(f"listed miss: {c.figure} at {c.corner}, code {c.code}: {c.simulated:.4g} against {c.expected:.4g} ({bench.MISSES[c.figure]})")
    told = [
        f"{c.figure} at {c.corner}, code {c.code}: {c.simulated:.4g} against {c.expected:.4g}"
        for c in compared if not c.passed and c.figure not in bench.MISSES
    ]
    told += [f"{j.figure} at {j.corner}, code {j.code}: {j.value} against {j.limit:g}" for j in judged if not j.passed]
    if told:
        raise bench.CharacteriseBiasError(f"{len(told)} figures are off their law or past their limit: {'; '.join(told[:6])}")


def command_compare(args: argparse.Namespace) -> None:
    from gyrator.characterise import compare
    from gyrator.sizing import target as targets

    design = designs.load(Path(args.design))
    target = targets.load(Path(args.target))
    kit = load_kit(design.kit)
    compared = compare.compare(kit, design, target, Path(args.tables), Path(args.work))
    print(compare.table(compared), end="")
    for figure in ("gm", "rz", "gain", "cz", "margin"):
        worst = compare.worst(compared, figure)
        size = f"{100 * worst.error:+.1f}%" if figure != "margin" else f"{1000 * worst.error:+.1f} mV"
        print(f"worst {figure}: {size} ({worst.figure} at {worst.corner}, code {worst.code})")
    listed = [c for c in compared if not c.passed and c.figure in compare.MISSES]
    for c in listed:
        print(f"listed miss: {c.figure} at {c.corner}, code {c.code} ({compare.MISSES[c.figure]})")
    failed = [c for c in compared if not c.passed and c.figure not in compare.MISSES]
    if failed:
        raise compare.CompareError(f"{len(failed)} of {len(compared)} predictions are off the direct operating point")


def command_spread(args: argparse.Namespace) -> None:
    from gyrator.characterise import spread

    design = designs.load(Path(args.design))
    path = Path(args.values)
    try:
        text = path.read_text()
    except OSError as error:
        raise spread.SpreadError(f"cannot read {path}: {error.strerror}") from None
    found = spread.spreads(spread.samples(text, str(path)), design.leq_sigma_pct)
    print(spread.report(found, f"gyrator spread {args.design} {args.values}"), end="")
    failed = [s for s in found if not s.passed]
    if failed:
        told = "; ".join(f"{s.predicted_pct:.2f}% against {s.sigma_pct:.2f}% on the {s.netlist} netlist" for s in failed)
        raise spread.SpreadError(f"the sizing's Leq sigma is off the samples by more than {100 * spread.BOUND:.0f}%: {told}")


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


def command_post(args: argparse.Namespace) -> None:
    named = args.folder or os.environ.get("SIGNOFF_DIR")
    if not named:
        raise PostError("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(named)
    if not folder.is_dir():
        raise PostError(f"no run folder: {folder}")
    print(printed(POSTS[args.bench](folder)), end="")


def chosen_corners(text: str) -> list[Corner]:
    if text == "all":
        return list(CORNERS)
    return [corner(name) for name in text.split(",")]


def against_ngspice(commands: Any, name: str, help_text: str) -> argparse.ArgumentParser:
    """A command that holds a sized design against ngspice, working in build/NAME."""
    parser: argparse.ArgumentParser = commands.add_parser(name, help=help_text)
    parser.add_argument("design", nargs="?", default="build/design/grounded_inductor.json")
    parser.add_argument("--target", default="targets/grounded_inductor.toml")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--work", default=f"build/{name}")
    return parser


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


def command_bench_lookup(args: argparse.Namespace) -> None:
    from gyrator.gmid import lookup_bench

    kit = load_kit(args.kit)
    timed = lookup_bench.bench(kit, corner(args.corner), Path(args.tables), Path(args.work))
    print(lookup_bench.report(timed, args.corner), end="")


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


def command_plot_block(args: argparse.Namespace) -> None:
    from gyrator.characterise import plots

    for path in plots.write(Path(args.folder), Path(args.out), args.named or args.folder):
        print(f"wrote {path}")


def command_plots(args: argparse.Namespace) -> None:
    from gyrator.gmid import plots

    for path in plots.write(Path(args.tables) / f"{args.corner}.npz", Path(args.out)):
        print(f"wrote {path}")


def command_study(args: argparse.Namespace) -> None:
    from gyrator.paper import ideal
    from gyrator.netlist import write_spice

    path = Path(args.out) / f"{ideal.NAME}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(write_spice([ideal.fbvdba()], ideal.GENERATOR))
    print(f"wrote {path}")


def command_paper(args: argparse.Namespace) -> None:
    from gyrator.paper import runs as paper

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
    size = commands.add_parser("size", help="size the design from a target and the gm/ID tables, checking every budget")
    size.add_argument("target", help="target file (TOML)")
    size.add_argument("--input", default="pfet_01v8", help="input pair device: pfet_01v8 or pfet_01v8_lvt")
    size.add_argument("--tables", default="build/gmid")
    size.add_argument("--corners", default="all", help="comma-separated corner names, or all; tt must be among them")
    size.add_argument(
        "--build", default="build", help="build folder; a refused target deletes its own design and report (here or at --out) and the views of its design"
    )
    size.add_argument("--out", help="design file; default: BUILD/design/NAME.json")
    size.set_defaults(run=command_size)
    check = against_ngspice(commands, "compare", "compare the sizing's figures with a direct operating point at tt and sf_cold")
    check.set_defaults(run=command_compare)
    bench = against_ngspice(commands, "characterise", "simulate the fbvdba at every corner and code, and hold the tool against it")
    bench.add_argument("--corners", default="all")
    bench.set_defaults(run=command_characterise)
    bench = against_ngspice(commands, "characterise-bias", "simulate the gm reference and code mirrors at every corner and code")
    bench.add_argument("--corners", default="all")
    bench.set_defaults(run=command_characterise_bias)
    views = commands.add_parser("views", help="write the netlist, GDS and LEF of every cell from the design")
    views.add_argument("design", nargs="?", default="build/design/grounded_inductor.json")
    views.add_argument("--build", default="build")
    views.add_argument("--kit", help="kit to draw in; default: the design's")
    views.set_defaults(run=command_views)
    after = commands.add_parser("post", help="figures of a signoff bench run from the files it wrote (post command of benches/ac.sp and dc.sp)")
    after.add_argument("bench", choices=["ac", "dc"])
    after.add_argument("folder", nargs="?", help="the run's folder; default: SIGNOFF_DIR")
    after.set_defaults(run=command_post)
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
    timing = commands.add_parser("bench-lookup", help="time the vectorised lookup against the first one and a direct operating point")
    timing.add_argument("--corner", default="tt")
    timing.add_argument("--tables", default="build/gmid")
    timing.add_argument("--work", default="build/bench-lookup")
    timing.add_argument("--kit", default="sky130")
    timing.set_defaults(run=command_bench_lookup)
    cross = commands.add_parser("crosscheck", help="compare the tables with direct operating points")
    cross.add_argument("--corners", default="all")
    cross.add_argument("--jobs", type=int, default=default_jobs())
    cross.add_argument("--tables", default="build/gmid")
    cross.add_argument("--kit", default="sky130")
    cross.add_argument("--full", action="store_true", help="every value, not only the errors")
    cross.set_defaults(run=command_crosscheck)
    block_plot = commands.add_parser("plot-block", help="plot the port impedance and Leq(f) of each code from a run of benches/ac.sp")
    block_plot.add_argument("folder", nargs="?", default="build/signoff/grounded_inductor/spec/ac/tt")
    block_plot.add_argument("--out", default="doc/figures")
    block_plot.add_argument("--named", help="the run named on the plots; default: the folder")
    block_plot.set_defaults(run=command_plot_block)
    plot = commands.add_parser("plots", help="plot the tables of one corner")
    plot.add_argument("--corner", default="tt")
    plot.add_argument("--tables", default="build/gmid")
    plot.add_argument("--out", default="doc/figures")
    plot.set_defaults(run=command_plots)
    spreads = commands.add_parser("spread", help="the sizing's Leq sigma against the mismatch samples of a signoff run")
    spreads.add_argument("design")
    spreads.add_argument("values", help="spec/values.csv of the signoff run")
    spreads.set_defaults(run=command_spread)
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
