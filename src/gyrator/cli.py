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
from gyrator.characterise import short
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
    from gyrator.sizing import bias, mismatch, passives, wake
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
        searched = sizing.size(found, target, args.input, clock.tell)
        clock.begin("other output mirrors at the same R2")
        shaped = mismatch.shapes_at(found, target, searched, clock.tell)
        designed = [s.result for s in shaped if sizing.designed(s.result)]
        clock.begin("reference, mirrors, Rb, the passives and the mismatch scales")
        work = build / "bias"
        rb_found = bias.segment_run(kit, work)
        passive_found = passives.calibrate(kit, work)
        r2_ohm, c2_f = searched.sizing.r2_ohm, searched.sizing.c2_f
        lengths = {count: passives.sizes(passive_found, kit, r2_ohm, c2_f, count).r2_l_nm for count in mismatch.R2_COUNTS}
        estimates = wake.scale_pairs(found, designed, target, passives.sizes(passive_found, kit, r2_ohm, c2_f, mismatch.R2_COUNTS[0]))
        match, tried = mismatch.matching(kit, found, [r.sizing for r in designed], lengths, rb_found, estimates)
        result = designed[match.shape]
        matched = replace(result, sizing=mismatch.with_scaled_tail(result.sizing, match.tail_scale))
        reference, mirrors = bias.sizes(found, matched.sizing, match.reference_scale)
        reference = bias.with_segment(rb_found, reference, kit.grid_nm)
        drawn = passives.sizes(passive_found, kit, r2_ohm, result.sizing.c2_f, match.r2_segments)
        design = sized.design_of(matched, target, f"gyrator size {args.target} --input {args.input}", reference, mirrors, drawn, match.sigma_pct)
        clock.begin("the same lengths at twice the current")
        scaled = sizing.same_lengths(found, result, target, 2.0)
        clock.begin("wake-up from the tables")
        estimated = wake.estimate(found, design, matched.sizing, matched.figures, matched.levels, wake.tool_lines(found, design, matched.levels), target)
        early = wake.budget(estimated, target, " with the design's reference current")
        clock.tell(f"{early.value:.3f} us at {early.corner}, code {early.code}, against {early.limit:.3f} us")
        if not early.passed:
            raise sizing.SizingError(
                f"infeasible target: {early.name} ({early.where}) is {early.value:.3f} us against {early.limit:.3f} us at {early.corner}, code {early.code}"
            )
        clock.begin("bias run at each corner")
        runs = bias.bias_run(kit, design, bias.tool_loads(found, matched.sizing, result.levels), work, clock.tell)
        design = replace(design, reference=replace(design.reference, rb_off_a=runs[bias.OFF_CORNER].rb_off_a))
        off_aim = bias.reference_check(runs["tt"].iref_a, reference.current_a)
        if off_aim:
            raise bias.BiasError(off_aim)
        clock.begin("budgets with the bias cells' own currents")
        checked = bias.biased(Path(args.tables), matched.sizing, target, result.ref, runs, design.reference, clock.tell)
        own = {name: wake.Lines(run.iref_a, run.pt, run.vcn, run.vcp) for name, run in runs.items()}
        awake = wake.estimate(found, design, matched.sizing, matched.figures, matched.levels, own, target)
        waking = wake.budget(awake, target, " with the bias run's currents and levels")
        clock.begin("off current")
        currents = bias.off_current(kit, design, found)
        clock.end()
        extra = bias.report(design, runs, checked, currents) + "\n" + wake.report(awake, waking)
        extra += "\n" + mismatch.report(match, tried, shaped, r2_ohm)
        failed = [b for b in [*checked.budgets, bias.shutdown_budget(currents), waking] if not b.passed]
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


def short_form(args: argparse.Namespace) -> tuple[tuple[str, ...], short.Record | None]:
    """The corners of --corners, or the record of a full run at --short. A record is written only from
    a run of every corner."""
    if args.short and args.corners != "all":
        raise ValueError("--short chooses its own corners; give no --corners with it")
    if args.record and (args.short or args.corners != "all"):
        raise ValueError("--record takes a run of every corner, with no --short or --corners")
    corners = tuple(c.name for c in chosen_corners(args.corners))
    return corners, short.read(Path(args.short)) if args.short else None


def made_by(args: argparse.Namespace, command: str) -> str:
    named = f", {args.named}" if args.named else ""
    return f"gyrator {command} {args.design} on {time.strftime('%Y-%m-%d')}{named}"


def recorded(args: argparse.Namespace, command: str, text: str, bindings: list[short.Binding]) -> None:
    path = Path(args.record)
    short.write(path, made_by(args, command), bindings)
    path.with_suffix(".md").write_text(f"Generated by `make {command}-full` (gyrator {command} --record {path}); do not edit.\n\n{text}")


def command_characterise(args: argparse.Namespace) -> None:
    from gyrator.characterise import fbvdba as characterise
    from gyrator.characterise import block, loop_bench
    from gyrator.sizing import target as targets

    design = designs.load(Path(args.design))
    target = targets.load(Path(args.target))
    kit = load_kit(design.kit)
    work = Path(args.work)
    corners, record = short_form(args)
    codes, plan, text = None, None, ""
    if record:
        codes = short.plan(tuple(b for b in record.bindings if not loop_bench.owns(b.check)))
        plan = loop_bench.planned(record.bindings)
        text = short.section(record, "gyrator characterise", {"fbvdba": short.described(codes), **loop_bench.described(plan)}) + "\n"
    found, predicted = characterise.characterise(kit, design, target, Path(args.tables), work, tuple(codes or corners), codes)
    compared = characterise.checks(found, predicted, design)
    delays = characterise.limits(found, design)
    by = made_by(args, "characterise")
    text += characterise.report(found, compared, delays, design, by)
    stable = loop_bench.characterise(kit, design, work / "loops", tuple(plan or corners), plan=plan)
    estimated = loop_bench.against_tool(stable, predicted)
    reference = loop_bench.reference_against_tool(stable, loop_bench.tool_reference_gain(design, Path(args.tables)))
    text += "\n" + loop_bench.report(stable, by) + "\n" + loop_bench.estimate_table(estimated)
    text += f"\nThe reference's loop gain at DC, tool against probe: {reference.tool:.3g} against {reference.probe:.3g} (bound {100 * loop_bench.REFERENCE_BOUND:g}%)\n"
    blockwise = []
    if "tt" in found:
        middle = next(row for row in found["tt"].rows if row.code == MIDDLE_CODE)
        blockwise = block.compare(kit, design, characterise.hand_leq(middle, design), Path(args.tables), work / "block")
        text += "\n" + block.table(blockwise)
    (work / "report.md").write_text(text)
    if args.record:
        recorded(args, "characterise", text, characterise.bindings(compared, delays) + loop_bench.bindings(stable))
    print(text, end="")
    told = [f"{c.figure} at {c.corner}, code {c.code}: {c.tool:.4g} against {c.bench:.4g}" for c in compared if not c.passed]
    told += [f"delay at {d.corner}, code {d.code}: {d.delay:.3g} s against {d.limit:.3g} s" for d in delays if not d.passed]
    told += loop_bench.failures(stable) + [e.told() for e in estimated if not e.passed]
    told += [] if reference.passed else [reference.told()]
    told += [f"block {c.figure} at {c.corner}: {c.bench:.4g} against {c.expected:.4g}" for c in blockwise if not c.passed and not c.listed()]
    if told:
        raise characterise.CharacteriseError(f"{len(told)} figures are off the tool or past their limit: {'; '.join(told[:6])}")


def command_characterise_bias(args: argparse.Namespace) -> None:
    from gyrator.characterise import bias as bench
    from gyrator.characterise import wake
    from gyrator.sizing import target as targets

    design = designs.load(Path(args.design))
    target = targets.load(Path(args.target))
    kit = load_kit(design.kit)
    work = Path(args.work)
    corners, record = short_form(args)
    text = ""
    if record:
        planned = short.plan(record.bindings)
        corners = tuple(planned)
        text = short.section(record, "gyrator characterise-bias", {"bias cells": ", ".join(corners) + ", every code"}) + "\n"
    levels = bench.held_levels(design, Path(args.tables), Path(args.target), corners)
    found = bench.characterise(kit, design, levels, work, corners)
    off = bench.tool_off(kit, design, Path(args.tables)) if bench.OFF_CORNER in corners else None
    compared = bench.checks(found, off, design, levels, bench.tool_gm(design, found, Path(args.tables), Path(args.target)))
    judged = bench.limits(found, target.time_us * 1e-6, design.bias[0].ref_v)
    text += bench.report(found, compared, judged, design, made_by(args, "characterise-bias"))
    woken: list[wake.WakeCheck] = []
    if wake.CORNER in found:
        parts, woken = wake.compare(kit, design, target, Path(args.tables), found[wake.CORNER], work / "wake")
        text += "\n" + wake.table(woken, parts)
    (work / "report.md").write_text(text)
    if args.record:
        recorded(args, "characterise-bias", text, bench.bindings(compared, judged))
    print(text, end="")
    listed = {figure for figure in bench.MISSES if bench.listed(figure)}
    for c in compared:
        if not c.passed and c.figure in listed:
            print(f"listed miss: {c.figure} at {c.corner}, code {c.code}: {c.simulated:.4g} against {c.expected:.4g} ({bench.MISSES[c.figure]})")
    told = [
        f"{c.figure} at {c.corner}, code {c.code}: {c.simulated:.4g} against {c.expected:.4g}"
        for c in compared if not c.passed and c.figure not in listed
    ]
    told += [f"{j.figure} at {j.corner}, code {j.code}: {j.value} against {j.limit:g}" for j in judged if not j.passed]
    told += [f"wake at {wake.CORNER} against {w.against}: {w.bench_s:.3g} s against {w.expected_s:.3g} s" for w in woken if not w.passed]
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
    if args.wake:
        print(f"wrote {plots.write_wake(Path(args.wake), Path(args.out), args.named or args.wake)}")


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
    for name, told, run in (
        ("characterise", "simulate the fbvdba at every corner and code, and hold the tool against it", command_characterise),
        ("characterise-bias", "simulate the gm reference and code mirrors at every corner and code", command_characterise_bias),
    ):
        bench = against_ngspice(commands, name, told)
        bench.add_argument("--corners", default="all")
        bench.add_argument("--short", help="run the short form of the full run recorded in this file")
        bench.add_argument("--record", help="record this full run's binding points in this file, and its report beside it (.md)")
        bench.add_argument("--named", default="", help="words that name the run in its report, such as the tree it ran on")
        bench.set_defaults(run=run)
    views = commands.add_parser("views", help="write the netlist, GDS and LEF of every cell from the design")
    views.add_argument("design", nargs="?", default="build/design/grounded_inductor.json")
    views.add_argument("--build", default="build")
    views.add_argument("--kit", help="kit to draw in; default: the design's")
    views.set_defaults(run=command_views)
    after = commands.add_parser("post", help="figures of a signoff bench run from the files it wrote (post command of the decks in benches/)")
    after.add_argument("bench", choices=list(POSTS))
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
    block_plot.add_argument("--wake", help="a run of benches/wake.sp to plot |Z| against time after EN from")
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
