from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from gyrator import bench
from gyrator.cells import bias_mirrors, fbvdba, gm_reference, grounded_inductor
from gyrator.characterise import dcpath, loops, short
from gyrator.characterise.decks import CLOSING, opening
from gyrator.characterise.short import Binding
from gyrator.corners import corner as corner_named
from gyrator.design import CODES, MIDDLE_CODE, SLICES, Design
from gyrator.gmid.lookup import Tables
from gyrator.kit import Kit
from gyrator.netlist import Element, Mos, Part, flatten
from gyrator.sizing import bias, sized
from gyrator.sizing.search import Figures
from gyrator.sizing.stability import PORT_C_F, WIRING_W_F
from gyrator.spice import SpiceError, run

WORKERS = 2
POINTS = "dec 20 10 1e10"
LOOPS = ("reference", "diode", "buffer", "port")
LOOP_CHECKS = ("loop margin", "loop gain")
# the port loop holds the inner loops of the fbvdba, so it is judged only when they pass
INNER = ("diode", "buffer")
KICKS = (("y", "x1_yn", 10e-6), ("x", "x1_buffern_x", 10e-6), ("in", "in", 20e-6))
KICK_START_S, KICK_APART_S, KICK_WIDTH_S = 0.1e-6, 0.1e-6, 10e-9
KICK_STEP_S, KICK_STOP_S, KICK_LARGEST_S = 1e-9, 1.6e-6, 200e-12
KICK_METHOD = "trap"
# nets with no DC path by design, each with its reason; any other fails the run
STACK_NODE = "inner node of a logic stack with an off device on each side"
BIAS_ONLY = "a node of the fbvdba that only the bias holds"
SELF_CASCODE = "inner node of a self-cascode stack, whose devices are off with their gate at the rail"
PRECHARGE = "between the diode PRE and the switch PRES, which is off while HZ is low"
FLOATING_ON = {
    "x1_bufferp_x": "X of the tied-off W+ buffer, whose source device and follower are both off",
    **{f"x1_core_s{k}": "source of a slice that is off at code 0" for k in range(2, SLICES + 1)},
    **{f"xbias_a{k}": STACK_NODE for k in range(2, 6)},
    "xbias_zs": PRECHARGE,
}
FLOATING_OFF = {
    **FLOATING_ON,
    **{f"x1_{net}": BIAS_ONLY for net in ("core_s1", "core_xa", "core_xb", "fn", "fp", "yn", "yp")},
    **{f"xbias_{net}": SELF_CASCODE for net in ("qn", "qp", "sn1", "sn2", "sn3", "sp1")},
    **{f"xbias_{net}": STACK_NODE for net in ("fx", "hx1", "hx2", "hzx")},
    "xbias_nl": "the VCP copies' local diode, whose only feed VCPP is off with PG at VDD",
}
KEEP_OHM = 1e12
WATCHED = (("y", "x1_yn"), ("z", "z"), ("w", "w"), ("in", "in"))
HIGH_MARK, LOW_MARK = "dcpath at code 0", "dcpath with EN low"
DRIVEN = ("vdd", "ref", "en", "c1", "c0")


class LoopBenchError(Exception):
    pass


def regated(parts: list[Part], prefix: str, net: str, to: str) -> list[Part]:
    """Every MOS whose name starts with prefix and whose gate is net, its gate moved to `to`."""
    moved = [replace(p, gate=to) if isinstance(p, Mos) and p.name.startswith(prefix) and p.gate == net else p for p in parts]
    if moved == parts:
        raise LoopBenchError(f"no gate of {prefix}* on {net} to break")
    return moved


def line_of(prefix: str, name: str) -> str:
    """A bias line of a copy: the block's (prefix x) as named, another copy's under its prefix."""
    return name if prefix == "x" else f"{prefix}_{name}"


def biased(kit: Kit, design: Design, prefix: str, z: str, w: str) -> list[Part]:
    def net(name: str) -> str:
        return line_of(prefix, name)

    gates = [net(f"vb{k}") for k in range(1, SLICES + 1)]
    found = flatten([gm_reference.build(kit, design).subckt], gm_reference.NAME, f"{prefix}ref", ["en", net("pg"), net("ng"), net("su"), "vdd", "0"])
    lines = [net(name) for name in ("vbw", "vcn", "vcp")]
    found += flatten(
        [bias_mirrors.build(kit, design).subckt], bias_mirrors.NAME, f"{prefix}bias",
        ["en", "c1", "c0", net("pg"), net("ng"), net("su"), "ref", z, w, *gates, *lines, "vdd", "0"],
    )
    return found


def fbvdba_on(kit: Kit, design: Design, prefix: str, name: str, inp: str, z: str, w: str) -> list[Part]:
    """One fbvdba with the z+ half tied off (VCNP, ZP and WP to VSS, VCPP and VBWP to VDD)."""
    gates = [line_of(prefix, f"vb{k}") for k in range(1, SLICES + 1)]
    lines = [line_of(prefix, name) for name in ("vcn", "vcp", "vbw")]
    nets = [inp, "ref", *gates, "0", "vdd", "vdd", *lines, "0", z, "0", w, "vdd", "0"]
    return flatten(fbvdba.build(kit, design), fbvdba.NAME, name, nets)


def block(kit: Kit, design: Design, open_copy: bool) -> list[Part]:
    found = biased(kit, design, "x", "z", "w") + fbvdba_on(kit, design, "x", "x1", "in", "z", "w")
    found += [
        *grounded_inductor.r2(kit, design.passives, "r2", "w", "in_r", "0"),
        grounded_inductor.c2(kit, design.passives, "c2", "z", "0"),
        Element("Cin", ("in", "0"), f"{PORT_C_F:g}"),
        # the wiring at W, until the block is extracted
        Element("Cw", ("w", "0"), f"{WIRING_W_F:g}"),
        # a teraohm to REF stands for the port's source; the DC paths do not count it
        Element("Rkeep", ("in", "ref"), f"{KEEP_OHM:g}"),
    ]
    found = regated(found, "xref_mp2", "pg", "reference_x")
    if not open_copy:
        return found
    found += biased(kit, design, "o", "o_z", "o_w") + fbvdba_on(kit, design, "o", "x2", "ref", "o_z", "o_w")
    found += [*grounded_inductor.r2(kit, design.passives, "r2o", "o_w", "ref", "0"), Element("Cwo", ("o_w", "0"), f"{WIRING_W_F:g}")]
    found = regated(found, "x2_stagen_mpd", "x2_yn", "diode_x")
    return regated(found, "x2_buffern_ms", "x2_buffern_x", "buffer_x")


PROBES = {"reference": ("pg", "reference_x"), "diode": ("x2_yn", "diode_x"), "buffer": ("x2_buffern_x", "buffer_x"), "port": ("in_r", "in")}
IN_BLOCK = ("reference", "port")


def code_lines(code: int) -> list[str]:
    high, low = (code >> 1) & 1, code & 1
    return [f"alter vc1 dc = {1.8 * high:g}", f"alter vc0 dc = {1.8 * low:g}"]


def clamp(node: str) -> str:
    far = f"v({node},ref)"
    return f"Bclamp_{node} {node} ref I = (({far} - 1) * u({far} - 1) + ({far} + 1) * u(-1 - {far}))"


def netlist(kit: Kit, design: Design, corner: str, title: str, open_copy: bool, method: str) -> tuple[list[str], dcpath.Flat]:
    flat_parts = block(kit, design, open_copy)
    probes = {name: ends for name, ends in PROBES.items() if open_copy or name in IN_BLOCK}
    flat = dcpath.flatten(kit, [], flat_parts)
    # a probe's voltage source joins its two sides
    flat = replace(flat, links=flat.links + tuple(dcpath.Link(f"v{name}", ends) for name, ends in probes.items()))
    level = design.at(corner)
    lines = [
        *opening(kit, f"{title} at {corner}", corner),
        *(p.line() for p in flat_parts),
        "Vdd vdd 0 1.8",
        "Ven en 0 1.8",
        "Vc1 c1 0 0",
        "Vc0 c0 0 0",
        f"Vref ref 0 {level.ref_v:g}",
        *([f"Vz o_z 0 {level.z_v:g}"] if open_copy else []),
        *(line for name, (y, x) in probes.items() for line in loops.probe_elements(name, y, x)),
        # without it the search can land with a W at 17 V, where R2's body carries no current (ff_cold, code 0)
        f".nodeset v(w)={level.ref_v:g} v(in)={level.ref_v:g} v(z)={level.z_v:g}" + (f" v(o_w)={level.ref_v:g}" if open_copy else ""),
        # R2's model lets the operating point land with some volts to gigavolts across it (IN at -4e9 V at
        # ss_cold, code 0; IN at 20 V at sf_cold, code 3), so each end of R2 is clamped to REF, in the bench only.
        # A clamp conducts only past 1 V from REF.
        *(clamp(node) for node in ("in", "w", *(["o_w"] if open_copy else []))),
        f".option method={method}",
    ]
    return lines, flat


def deck(kit: Kit, design: Design, corner: str, codes: tuple[int, ...] = CODES) -> str:
    lines, _ = netlist(kit, design, corner, "loops of the grounded block and its open copy", True, "gear")
    lines.append(".control")
    for code in codes:
        lines += [*code_lines(code), "op"]
        for name, (y, x) in PROBES.items():
            lines += loops.probe_lines(name, y, x, POINTS, f"c{code}")
    lines += CLOSING
    return "\n".join(lines)


def kick_deck(kit: Kit, design: Design, corner: str, codes: tuple[int, ...] = CODES) -> str:
    # Gear's method damps a ring that grows slowly unless its step is a small share of the period,
    # and the trapezoidal rule does not
    lines, _ = netlist(kit, design, corner, "kicked grounded block", False, KICK_METHOD)
    lines += [
        *(
            loops.kick_element(f"kick_{name}", node, current, KICK_START_S + k * KICK_APART_S, KICK_WIDTH_S)
            for k, (name, node, current) in enumerate(KICKS)
        ),
        ".control",
    ]
    for code in codes:
        lines += code_lines(code)
        lines += loops.kick_lines("block", [node for _, node in WATCHED], KICK_STEP_S, KICK_STOP_S, KICK_LARGEST_S, f"c{code}")
    lines += CLOSING
    return "\n".join(lines)


def paths_deck(kit: Kit, design: Design, corner: str) -> tuple[str, dcpath.Flat]:
    lines, flat = netlist(kit, design, corner, "DC paths of the grounded block", False, "gear")
    lines += [".control", *code_lines(0), "op", f'echo "{HIGH_MARK}"', *dcpath.probes(flat)]
    lines += ["alter ven dc = 0", "op", f'echo "{LOW_MARK}"', *dcpath.probes(flat)]
    lines += CLOSING
    return "\n".join(lines), flat


@dataclass(frozen=True)
class Code:
    corner: str
    code: int
    margins: dict[str, loops.Margin]
    kicks: list[loops.Kick]

    def judged(self) -> list[loops.Margin]:
        """Every loop, but the port loop only when the inner loops pass."""
        inner = all(self.margins[name].passed for name in INNER)
        return [m for name, m in self.margins.items() if name != "port" or inner]

    @property
    def passed(self) -> bool:
        inner = all(self.margins[name].passed for name in INNER)
        return inner and all(m.passed for m in self.margins.values()) and all(k.passed for k in self.kicks)


@dataclass(frozen=True)
class LoopRun:
    codes: list[Code]
    # nets with no DC path at code 0 with EN high, and with EN low; None where the paths were not run
    floating_on: list[dcpath.Floating] | None
    floating_off: list[dcpath.Floating] | None


@dataclass(frozen=True)
class Planned:
    """What runs at one corner: the loop probes at `codes`, the kicks at `kicked` among them, and the DC paths."""

    codes: tuple[int, ...]
    kicked: tuple[int, ...]
    dc_paths: bool


EVERYTHING = Planned(CODES, CODES, True)
KICKS_CHECK, PATHS_CHECK = "kicks", "DC paths"


def owns(check: str) -> bool:
    return check.endswith(LOOP_CHECKS) or check in (KICKS_CHECK, PATHS_CHECK)


def described(plan: dict[str, Planned]) -> dict[str, str]:
    """What the plan runs, by part."""
    parts = {
        "loop probes": {c: p.codes for c, p in plan.items() if p.codes},
        "kicks": {c: p.kicked for c, p in plan.items() if p.kicked},
    }
    told = {part: short.described(runs) for part, runs in parts.items()}
    told["DC paths"] = ", ".join(c for c, p in plan.items() if p.dc_paths) + ", code 0"
    return told


def planned(bindings: tuple[Binding, ...]) -> dict[str, Planned]:
    """The short form of the loop bench: tt in full, the loop probes wherever a loop check binds, the
    kicks where the kicks bind, and the DC paths where they bind."""
    probed = short.plan(tuple(b for b in bindings if b.check.endswith(LOOP_CHECKS) or b.check == KICKS_CHECK))
    kicked = short.plan(tuple(b for b in bindings if b.check == KICKS_CHECK))
    traced = {short.ALWAYS} | {b.corner for b in bindings if b.check == PATHS_CHECK}
    corners = short.plan(tuple(b for b in bindings if owns(b.check)))
    return {corner: Planned(probed.get(corner, ()), kicked.get(corner, ()), corner in traced) for corner in corners}


def read_corner(
    folder: Path, text: str | None, corner: str, flat: dcpath.Flat, codes: tuple[int, ...] = CODES, kicked: tuple[int, ...] | None = None
) -> LoopRun:
    """The loops of every code and the kicks of the kicked codes (every code by default) from the run's
    files, and the DC paths from the text of the paths run, where it ran."""
    found = []
    for code in codes:
        where = folder / f"c{code}"
        try:
            margins = {name: loops.margins(loops.read_loop(where, name)) for name in LOOPS}
            wanted = kicked is None or code in kicked
            kicks = loops.read_kick(folder / "kicks" / f"c{code}" / "kick_block.txt", [node for _, node in WATCHED]) if wanted else []
        except loops.LoopError as error:
            raise LoopBenchError(f"{corner}, code {code}: {error}") from None
        named = {node: label for label, node in WATCHED}
        found.append(Code(corner, code, margins, [replace(k, node=named[k.node]) for k in kicks]))
    if text is None:
        return LoopRun(found, None, None)
    return LoopRun(found, paths(text, flat, corner, HIGH_MARK, LOW_MARK), paths(text, flat, corner, LOW_MARK, None))


def paths(text: str, flat: dcpath.Flat, corner: str, mark: str, end: str | None) -> list[dcpath.Floating]:
    """The floating nets of the operating point printed after mark (and before end)."""
    if mark not in text or (end is not None and end not in text.split(mark, 1)[1]):
        raise LoopBenchError(f"{corner}: the run printed no operating point for {mark}")
    section = text.split(mark, 1)[1]
    if end is not None:
        section = section.split(end, 1)[0]
    try:
        point = dcpath.read_point(section, flat, f"{corner}, {mark}")
        return dcpath.floating(flat, DRIVEN, point)
    except dcpath.DcPathError as error:
        raise LoopBenchError(f"{corner}: {error}") from None


def characterise(
    kit: Kit, design: Design, work: Path, corners: tuple[str, ...], codes: tuple[int, ...] = CODES, plan: dict[str, Planned] | None = None
) -> dict[str, LoopRun]:
    """Every corner at the codes given with its kicks and DC paths, or as the plan has it."""

    def one(name: str) -> tuple[str, LoopRun]:
        folder = work / name
        chosen = Planned(codes, codes, True) if plan is None else plan[name]
        for code in chosen.codes:
            (folder / f"c{code}").mkdir(parents=True, exist_ok=True)
            (folder / "kicks" / f"c{code}").mkdir(parents=True, exist_ok=True)
        text, flat = paths_deck(kit, design, name)
        try:
            if chosen.codes:
                run(kit, folder, deck(kit, design, name, chosen.codes), "loops.cir")
            if chosen.kicked:
                run(kit, folder / "kicks", kick_deck(kit, design, name, chosen.kicked), "kicks.cir")
            result = run(kit, folder / "paths", text, "paths.cir").stdout if chosen.dc_paths else None
        except SpiceError as error:
            raise LoopBenchError(str(error)) from None
        return name, read_corner(folder, result, name, flat, chosen.codes, chosen.kicked)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, corners))


def worst(found: dict[str, LoopRun], name: str) -> tuple[str, int, loops.Margin]:
    """The least margin of one loop over the corners and codes; the first of equals."""
    chosen = [(c, code.code, code.margins[name]) for c, corner in found.items() for code in corner.codes]
    return bench.greatest(chosen, lambda entry: -entry[2].pm_deg, LoopBenchError(f"no margin of the {name} loop"))


def largest_kick(found: dict[str, LoopRun]) -> tuple[str, int, loops.Kick]:
    chosen = [(c, code.code, kick) for c, corner in found.items() for code in corner.codes for kick in code.kicks]
    return bench.greatest(chosen, lambda entry: entry[2].ringing_v, LoopBenchError("no kicked run"))


def strongest_reference(found: dict[str, LoopRun]) -> tuple[str, int, loops.Margin]:
    """The reference's positive loop nearest to crossing unity: the largest peak of |T|."""
    chosen = [(c, code.code, code.margins["reference"]) for c, corner in found.items() for code in corner.codes]
    return bench.greatest(chosen, lambda entry: entry[2].peak, LoopBenchError("no probe of the reference loop"))


def bindings(found: dict[str, LoopRun]) -> list[Binding]:
    """The least margin of each loop but the reference's, the reference's largest loop gain, the
    largest kick, and the DC paths wherever a corner's floating nets differ from tt's."""
    made = []
    for loop in LOOPS[1:]:
        at, number, m = worst(found, loop)
        made.append(Binding(f"{loop} loop margin", at, number, f"{m.pm_deg:.1f} deg"))
    at, number, m = strongest_reference(found)
    made.append(Binding("reference loop gain", at, number, f"peak |T| {m.peak:.3g}"))
    at, number, kick = largest_kick(found)
    made.append(Binding(KICKS_CHECK, at, number, f"{kick.ringing_v * 1e3:.3g} mV at {kick.node.upper()}"))

    def nets(run: LoopRun) -> tuple[set[str], set[str]]:
        return {f.net for f in run.floating_on or []}, {f.net for f in run.floating_off or []}

    home = found.get(ESTIMATE_CORNER)
    traced = [c for c, run in found.items() if run.floating_on is not None]
    differ = [c for c in traced if home is not None and nets(found[c]) != nets(home)]
    for corner in differ or [ESTIMATE_CORNER]:
        made.append(Binding(PATHS_CHECK, corner, 0, "the nets of tt" if not differ else "other nets than tt"))
    return made


def report(found: dict[str, LoopRun], made_by: str) -> str:
    lines = [
        f"Loops of the grounded block, biased by its own reference and mirrors, made by {made_by}",
        "",
        "Phase margin (deg) and unity-gain frequency (MHz) of each loop; inf where |T| stays under 1. "
        f"Kick: peak-to-peak (mV) over the last microsecond, limit {loops.KICK_LIMIT_V * 1e3:g} mV.",
        "",
        "| corner | code | " + " | ".join(f"{n} PM | {n} UGF" for n in LOOPS) + " | Y | Z | W | IN | verdict |",
        "|---|---|" + "---|---|" * len(LOOPS) + "---|---|---|---|---|",
    ]
    for name, corner in found.items():
        for code in corner.codes:
            cells = []
            for loop in LOOPS:
                m = code.margins[loop]
                cells += [f"{m.pm_deg:.1f}", "-" if m.ugf_hz is None else f"{m.ugf_hz / 1e6:.3g}"]
            kicks = [f"{k.ringing_v * 1e3:.3g}" for k in code.kicks] or ["-"] * len(WATCHED)
            lines.append(f"| {name} | {code.code} | " + " | ".join(cells + kicks) + f" | {'passes' if code.passed else 'FAILS'} |")
    lines += ["", "| loop | least margin (deg) | corner | code |", "|---|---|---|---|"]
    for loop in LOOPS:
        at, number, m = worst(found, loop)
        lines.append(f"| {loop} | {m.pm_deg:.1f} | {at} | {number} |")
    at, number, kick = largest_kick(found)
    lines += ["", f"Largest peak-to-peak after the kicks: {kick.ringing_v * 1e3:.3g} mV at {kick.node.upper()}, {at}, code {number}"]
    lines += ["", "Nets with no DC path at code 0, z+ half tied off:", "", "| EN | nets | corners | reason |", "|---|---|---|---|"]
    for state, listed in (("high", FLOATING_ON), ("low", FLOATING_OFF)):
        where: dict[str, list[str]] = {}
        traced = [name for name, corner in found.items() if corner.floating_on is not None]
        for name, corner in found.items():
            for f in (corner.floating_on if state == "high" else corner.floating_off) or []:
                where.setdefault(f.net, []).append(name)
        grouped: dict[tuple[str, str], list[str]] = {}
        for net, corners in where.items():
            named = "every corner" if len(corners) == len(traced) > 1 else ", ".join(corners)
            grouped.setdefault((listed.get(net, "NOT LISTED"), named), []).append(net)
        lines += [f"| {state} | {', '.join(nets)} | {named} | {reason} |" for (reason, named), nets in grouped.items()]
    return "\n".join(lines) + "\n"


def failures(found: dict[str, LoopRun]) -> list[str]:
    told = []
    for name, corner in found.items():
        for code in corner.codes:
            inner = all(code.margins[n].passed for n in INNER)
            for m in code.judged():
                if not m.passed:
                    told.append(f"{m.name} loop at {name}, code {code.code}: {m.pm_deg:.1f} deg {m.note}".strip())
            if not inner:
                told.append(f"port loop at {name}, code {code.code}: not judged, an inner loop fails")
            told += [f"kick at {name}, code {code.code}: {k.node.upper()} rings {k.ringing_v * 1e3:.3g} mV" for k in code.kicks if not k.passed]
        told += [f"{f.net} at {name} has no DC path at code 0 with EN high" for f in corner.floating_on or [] if f.net not in FLOATING_ON]
        told += [f"{f.net} at {name} has no DC path with EN low" for f in corner.floating_off or [] if f.net not in FLOATING_OFF]
    return told




# the tool's estimates against the probe at one point: a factor of 2 in frequency or a margin of the
# wrong sign falls outside
ESTIMATE_CORNER, ESTIMATE_CODE = "tt", MIDDLE_CODE
UGF_BOUND = 0.3
PM_BOUND_DEG = 20.0
ESTIMATED = ("diode", "buffer", "port")


@dataclass(frozen=True)
class Estimated:
    loop: str
    tool_ugf_hz: float
    bench_ugf_hz: float | None
    tool_pm_deg: float
    bench_pm_deg: float

    @property
    def passed(self) -> bool:
        if self.bench_ugf_hz is None or not (math.isfinite(self.tool_ugf_hz) and math.isfinite(self.bench_pm_deg)):
            return False
        near = abs(self.tool_ugf_hz / self.bench_ugf_hz - 1) <= UGF_BOUND
        return near and abs(self.tool_pm_deg - self.bench_pm_deg) <= PM_BOUND_DEG

    def told(self) -> str:
        bench = "no crossing" if self.bench_ugf_hz is None else f"{self.bench_ugf_hz / 1e6:.3g} MHz, {self.bench_pm_deg:.1f} deg"
        return (
            f"the {self.loop} loop's estimate at {ESTIMATE_CORNER}, code {ESTIMATE_CODE}: "
            f"{self.tool_ugf_hz / 1e6:.3g} MHz, {self.tool_pm_deg:.1f} deg against the probe's {bench}"
        )


def probed(found: dict[str, LoopRun]) -> Code:
    """The probe at the point where the tool is held against it."""
    if ESTIMATE_CORNER not in found:
        raise LoopBenchError(f"the tool is held against the probe at {ESTIMATE_CORNER}, which was not run")
    code = next((c for c in found[ESTIMATE_CORNER].codes if c.code == ESTIMATE_CODE), None)
    if code is None:
        raise LoopBenchError(f"no probe at {ESTIMATE_CORNER}, code {ESTIMATE_CODE}")
    return code


def against_tool(found: dict[str, LoopRun], predicted: Figures) -> list[Estimated]:
    code = probed(found)
    if ESTIMATE_CORNER not in predicted.grid.corners:
        raise LoopBenchError(f"the tool has no estimate at {ESTIMATE_CORNER}")
    entry = predicted.at(ESTIMATE_CORNER, ESTIMATE_CODE)
    out = []
    for name in ESTIMATED:
        if name not in predicted.loops:
            raise LoopBenchError(f"the tool has no estimate of the {name} loop")
        estimate = predicted.loops[name]
        ugf = float(estimate.unity_rad_s()[entry]) / (2 * math.pi)
        margin = code.margins[name]
        out.append(Estimated(name, ugf, margin.ugf_hz, float(estimate.margin_deg()[entry]), margin.pm_deg))
    return out


def estimate_table(estimated: list[Estimated]) -> str:
    lines = [
        f"The tool's loop estimates against the probe at {ESTIMATE_CORNER}, code {ESTIMATE_CODE} "
        f"(bounds {100 * UGF_BOUND:g}% in frequency and {PM_BOUND_DEG:g} degrees)",
        "",
        "| loop | tool UGF (MHz) | probe UGF (MHz) | tool PM (deg) | probe PM (deg) | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for e in estimated:
        bench = "-" if e.bench_ugf_hz is None else f"{e.bench_ugf_hz / 1e6:.3g}"
        lines.append(
            f"| {e.loop} | {e.tool_ugf_hz / 1e6:.3g} | {bench} | {e.tool_pm_deg:.1f} | {e.bench_pm_deg:.1f} | {'passes' if e.passed else 'FAILS'} |"
        )
    return "\n".join(lines) + "\n"


# the reference's positive loop gain at DC against the tool's, at the same point
REFERENCE_BOUND = 0.2


@dataclass(frozen=True)
class ReferenceGain:
    tool: float
    probe: float

    @property
    def passed(self) -> bool:
        return self.tool > 0 and self.probe < 0 and abs(-self.probe / self.tool - 1) <= REFERENCE_BOUND

    def told(self) -> str:
        return f"the reference's loop gain at {ESTIMATE_CORNER}, code {ESTIMATE_CODE}: the tool's {self.tool:.3g} against the probe's {self.probe:.3g}"


def tool_reference_gain(design: Design, tables_folder: Path) -> float:
    tables = Tables(tables_folder, (corner_named(ESTIMATE_CORNER),))
    return bias.reference_loop(tables, design.reference, design.reference.current_a, 0)


def reference_against_tool(found: dict[str, LoopRun], tool_gain: float) -> ReferenceGain:
    """The probe reads a positive loop as T < 0 at DC; the tool gives its magnitude."""
    return ReferenceGain(tool_gain, probed(found).margins["reference"].gain)
