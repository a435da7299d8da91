"""The gm reference and the code mirrors at every corner, with their real loads, one ngspice run a corner.

The core's tails load VB1 to VB4, a z- output stage loads VCN and VCP, and a W buffer on Z and W
loads VBW and the holds. A second copy of gm_reference has EN tied to its own supply, which ramps
up from zero.
"""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gyrator.bench import greatest
from gyrator.cells import bias_mirrors, fbvdba, gm_reference, transconductor
from gyrator.characterise import pending
from gyrator.characterise.decks import CLOSING, opening
from gyrator.characterise.short import Binding
from gyrator.corners import CORNERS
from gyrator.corners import corner as corner_named
from gyrator.design import CODES, MIDDLE_CODE, SLICES, VDD, Design
from gyrator.gmid.lookup import Tables
from gyrator.kit import Kit
from gyrator.netlist import write_spice
from gyrator.sizing import bias
from gyrator.spice import SpiceError, echoed, read_wrdata, run

GENERATOR = "gyrator characterise-bias"
WORKERS = 2
LOW_HZ = 1e3
EN_DELAY_S = 100e-9
TRAN_STEP_S = 2e-9
TRAN_STOP_S = 4e-6
SETTLE_SHARE = 0.05
LINE_BAND_V = 0.01
LINES = ("pg", "ng", "vbw", "vcn", "vcp")
RAMP_S = 10e-6
RAMP_STEP_S = 20e-9
RAMP_STOP_S = RAMP_S + 4e-6
# gm of a slice against 2/Rb: square law with four fingers against one, and two pair fingers at the diode's density
LAW_BOUND = 0.15
# summed off current of the tables against the simulated supply current with EN low
OFF_BOUND = 0.4
# VCP's settling time against the p cascodes' gate charge over the generator's current
SLEW_BOUND = 0.5
# gm of a slice against the tool's, at the tail current and cascode levels the bench reads
TOOL_GM_BOUND = 0.1
OFF_CORNER = bias.OFF_CORNER
# a logic level is low within this of VSS and high within this of VDD
LOGIC_MARGIN_V = 0.1
# W held at REF and Z at VDD with EN low
HOLD_BAND_V = 0.01
# an off switch carries picoamperes here, and a hold left on a microampere or more
HOLD_OFF_A = 1e-9
HOLDS = ("hw", "hz", "w", "z", "whold", "pres")
FIGURES = ("iref", "rb", "gm", "tail", "off", "ref_off", "pins_off", *LINES, *HOLDS, *(f"low_{name}" for name in HOLDS))
P1 = "@m.xref.xmp1.msky130_fd_pr__pfet_01v8"
SWITCHES = {"whold": "@m.xbias.xmwhold.msky130_fd_pr__nfet_01v8[id]", "pres": "@m.xbias.xmpres.msky130_fd_pr__nfet_01v8[id]"}


class CharacteriseBiasError(Exception):
    pass


@dataclass(frozen=True)
class Held:
    """The tool's levels at one corner that the deck holds: the core's n outputs at the Z-side foot
    and Y, and Z; and the gate capacitance of the z- stage's p cascodes on VCP."""

    foot: float
    y: float
    z: float
    vcp_load_f: float


def code_sources(code: int) -> list[str]:
    high, low = bias.code_bits(code)
    return [f"alter vc1 dc = {high:g}", f"alter vc0 dc = {low:g}"]


def deck(kit: Kit, design: Design, corner: str, held: Held) -> str:
    cells = [
        gm_reference.build(kit, design).subckt, bias_mirrors.build(kit, design).subckt,
        transconductor.build(kit, design.transconductor).subckt, fbvdba.z_stage(kit, design), fbvdba.w_buffer(kit, design),
    ]
    ref = design.bias[0].ref_v
    gates = " ".join(f"vb{k}" for k in range(1, SLICES + 1))
    tails = [f"@m.xcore.xmt{k}{unit}.msky130_fd_pr__pfet_01v8[id]" for k in range(1, SLICES + 1) for unit in "AB"]
    wide = [f"@m.xref.xmp2{unit}.msky130_fd_pr__pfet_01v8[id]" for unit in "ABCD"[: design.reference.ratio]]
    lines = [
        *opening(kit, f"gm_reference and bias_mirrors with the transconductor core at {corner}", corner),
        write_spice(cells, GENERATOR),
        "Vdd vdd 0 1.8",
        "Vddc vddc 0 1.8",
        f"Ven en 0 dc 1.8 pulse(0 1.8 {EN_DELAY_S:g} 1n 1n 1 2)",
        "Vc1 c1 0 0",
        "Vc0 c0 0 0",
        f"Vref ref 0 {ref:g}",
        f"Vz zheld 0 {held.z:g}",
        # Z is held through Rzhold with EN high, and left to ZUP and PRE with EN low and in the transient
        "Rzhold zheld z 1",
        "Xref en pg ng su vdd 0 gm_reference",
        f"Xbias en c1 c0 pg ng su ref z w {gates} vbw vcn vcp vdd 0 bias_mirrors",
        f"Vinp inp 0 dc {ref:g} ac 0.5",
        f"Vinn inn 0 dc {ref:g} ac 0.5 180",
        f"Vzp zp 0 {held.foot:g}",
        f"Vzn zn 0 {held.foot:g}",
        f"Vyp yp 0 {held.y:g}",
        f"Vyn yn 0 {held.y:g}",
        f"Xcore inp inn {gates} zp zn yp yn vddc 0 transconductor",
        "* loads of VCN, VCP, VBW, Z and W",
        f"Vzl zl 0 {held.z:g}",
        f"Vnl nl 0 {held.foot:g}",
        f"Vyl yl 0 {held.y:g}",
        f"Xstage zl nl yl vcn vcp vddc 0 {fbvdba.STAGE}",
        f"Xbuffer z w vbw vddc 0 {fbvdba.BUFFER}",
        "* the supply ramps with EN tied to it",
        f"Vramp vramp 0 pwl(0 0 {RAMP_S:g} 1.8)",
        "Xramp vramp pgr ngr sur vramp 0 gm_reference",
        ".control",
        "set num_threads=1",
    ]

    def holds(prefix: str) -> list[str]:
        names = {"hw": "v(xbias.hw)", "hz": "v(xbias.hz)", "w": "v(w)", "z": "v(z)", **SWITCHES}
        return [f"let {prefix}{name} = {expression}" for name, expression in names.items()]

    for code in CODES:
        lines += code_sources(code)
        lines += [
            "op",
            f"let iref = abs({P1}[id])",
            f"let rb = (1.8 - v(xref.rs)) / abs({' + '.join(wide)})",
            f"let tail = abs({' + '.join(tails)}) / {code + 1}",
            *(f"let {line} = v({line})" for line in LINES),
            *holds(""),
        ]
        lines += [f'echo "code{code} {name} $&{name}"' for name in ("iref", "rb", "tail", *LINES, *HOLDS)]
        lines += [
            f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
            # the z- current is the B side through ZN less the A side through YN and the p mirror
            "let gm = mag(i(vzn) - i(vyn))",
            f'echo "code{code} gm $&gm"',
            "alter ven dc = 0",
            "alter rzhold = 1e15",
            "op",
            "let off = abs(i(vdd))",
            "let ref_off = abs(i(vref))",
            "let pins_off = abs(i(ven)) + abs(i(vc1)) + abs(i(vc0))",
            *holds("low_"),
        ]
        lines += [f'echo "code{code} {name} $&{name}"' for name in ("off", "ref_off", "pins_off", *(f"low_{name}" for name in HOLDS))]
        lines += ["alter ven dc = 1.8", "alter rzhold = 1"]
    ramp = P1.replace("xref", "xramp")
    watched = f"{P1}[id] {' '.join(f'v({line})' for line in LINES)} v(xbias.hw)"
    lines += code_sources(MIDDLE_CODE)
    lines += [
        "alter rzhold = 1e15",
        f"save {watched}",
        f"tran {TRAN_STEP_S:g} {TRAN_STOP_S:g} 0 {TRAN_STEP_S:g}",
        f"wrdata start.txt {watched}",
        f"save {ramp}[id]",
        f"tran {RAMP_STEP_S:g} {RAMP_STOP_S:g} 0 {RAMP_STEP_S:g}",
        f"wrdata ramp.txt {ramp}[id]",
        *CLOSING,
    ]
    return "\n".join(lines)


@dataclass(frozen=True)
class Holds:
    """The hold logic and switches at one operating point: HW and HZ, W and Z, and the drain
    currents of WHOLD and PRES."""

    hw: float
    hz: float
    w: float
    z: float
    whold_a: float
    pres_a: float


@dataclass(frozen=True)
class Code:
    """One code's figures with EN high, and with EN low the currents from VDD, from REF and from the
    logic pins (EN, CODE1 and CODE0), and the holds in both states."""

    iref_a: float
    rb_ohm: float
    gm: float
    tail_a: float
    off_a: float
    lines: dict[str, float]
    ref_off_a: float = 0.0
    pins_off_a: float = 0.0
    on: Holds | None = None
    off: Holds | None = None

    @property
    def law(self) -> float:
        """gm of one slice times Rb over 2, which the square law puts at 1."""
        return self.gm * self.rb_ohm / 2

    @property
    def idle_a(self) -> float:
        return self.off_a + self.ref_off_a + self.pins_off_a


@dataclass(frozen=True)
class BiasRun:
    """Each code's figures, and the times after EN rises (after the supply's ramp for ramp_s) from
    which the reference current and each line stay settled, and from which HW stays low (release_s);
    None where that never happens."""

    codes: dict[int, Code]
    start_s: float | None
    lines_s: dict[str, float | None]
    ramp_s: float | None
    release_s: float | None = None


def settle_time(time: np.ndarray, values: np.ndarray, final: float, band: float, origin: float) -> float | None:
    """Time after origin from which values stay within band of final; None when they never do."""
    if len(time) == 0 or len(time) != len(values):
        raise CharacteriseBiasError("settling: no waveform")
    if band <= 0:
        raise CharacteriseBiasError(f"settling: a band of {band:g} about {final:g}")
    outside = np.abs(values - final) > band
    if outside[-1]:
        return None
    last = int(np.flatnonzero(outside)[-1]) + 1 if outside.any() else 0
    return max(float(time[last]) - origin, 0.0)


def holds_of(values: dict[str, float], prefix: str) -> Holds:
    return Holds(*(values[f"{prefix}{name}"] for name in HOLDS))


def read_corner(folder: Path, text: str, corner: str) -> BiasRun:
    codes = {}
    for code in CODES:
        try:
            values = echoed(text, f"code{code}", f"{corner}, code {code}", list(FIGURES))
        except SpiceError as error:
            raise CharacteriseBiasError(str(error)) from None
        # the core's gm is that of code + 1 slices
        levels = {line: values[line] for line in LINES}
        codes[code] = Code(
            values["iref"], values["rb"], values["gm"] / (code + 1), values["tail"], values["off"], levels,
            values["ref_off"], values["pins_off"], holds_of(values, ""), holds_of(values, "low_"),
        )
    middle = codes[MIDDLE_CODE]
    data = read_wrdata(folder / "start.txt", 2 * (2 + len(LINES)))
    time = data[:, 0]
    start = settle_time(time, np.abs(data[:, 1]), middle.iref_a, SETTLE_SHARE * middle.iref_a, EN_DELAY_S)
    lines = {line: settle_time(time, data[:, 3 + 2 * k], middle.lines[line], LINE_BAND_V, EN_DELAY_S) for k, line in enumerate(LINES)}
    release = settle_time(time, data[:, 3 + 2 * len(LINES)], 0.0, VDD / 2, EN_DELAY_S)
    ramp = read_wrdata(folder / "ramp.txt", 2)
    ramped = settle_time(ramp[:, 0], np.abs(ramp[:, 1]), middle.iref_a, SETTLE_SHARE * middle.iref_a, RAMP_S)
    return BiasRun(codes, start, lines, ramped, release)


def held_levels(design: Design, tables_folder: Path, target_path: Path, corners: tuple[str, ...] | None = None) -> dict[str, Held]:
    """The levels that the deck holds at each corner, from the tool at the middle code."""
    from gyrator.sizing import target as targets
    from gyrator.sizing.sized import tool_point

    names = corners or tuple(c.name for c in CORNERS)
    tool = tool_point(design, targets.load(target_path), tables_folder, names)
    found = {}
    for page, corner in enumerate(tool.figures.grid.corners):
        entry = page * len(CODES) + MIDDLE_CODE
        nodes = tool.op.nodes
        cascode = tool.sizing.devices["pcascode"].total_w_um
        load = sum(float(tool.op.points[role].cgg_per_um[entry]) * cascode for role in ("pcas_z", "pcas_y"))
        found[corner] = Held(
            round(float(nodes["foot_z"][entry]), 4), round(float(nodes["y"][entry]), 4), round(float(tool.levels.z[page]), 4), load,
        )
    return found


def characterise(kit: Kit, design: Design, levels: dict[str, Held], work: Path, corners: tuple[str, ...]) -> dict[str, BiasRun]:
    def one(name: str) -> tuple[str, BiasRun]:
        folder = work / name
        result = run(kit, folder, deck(kit, design, name, levels[name]), f"bias_{name}.cir")
        return name, read_corner(folder, result.stdout, name)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, corners))


@dataclass(frozen=True)
class Check:
    """One simulated figure against its hand law or the tool's sum."""

    figure: str
    corner: str
    code: int
    simulated: float
    expected: float
    bound: float

    @property
    def error(self) -> float:
        return self.simulated / self.expected - 1

    @property
    def passed(self) -> bool:
        return abs(self.error) <= self.bound


# figures whose failure is a listed miss of signoff/pending: printed as failing, not failing the run,
# as long as the list holds the row
MISSES = {"VCP settling": "miss:vcp_settling_law"}


def listed(figure: str, rows: Path = pending.PENDING) -> bool:
    """Whether a failure of the figure stands as a row of the pending list."""
    try:
        return figure in MISSES and pending.listed(MISSES[figure], rows)
    except pending.PendingError as error:
        raise CharacteriseBiasError(str(error)) from None


def slew_time(load_f: float, vcp: float, copies: int, iref_a: float) -> float:
    """Time for the VCP generator's n copies, each half the reference current, to pull the gates of
    the p cascodes from VDD down to VCP."""
    return load_f * (VDD - vcp) / (copies * iref_a / 2)


def checks(found: dict[str, BiasRun], tool_off: dict[int, list[bias.Leak]] | None, design: Design | None = None,
           levels: dict[str, Held] | None = None, tool_gm: dict[str, float] | None = None) -> list[Check]:
    made = []
    for corner, result in found.items():
        for code, values in result.codes.items():
            made.append(Check("gm Rb/2", corner, code, values.law, 1.0, LAW_BOUND))
        if tool_gm is not None:
            if corner not in tool_gm:
                raise CharacteriseBiasError(f"no gm from the tool at {corner}")
            made.append(Check("gm against the tool", corner, MIDDLE_CODE, result.codes[MIDDLE_CODE].gm, tool_gm[corner], TOOL_GM_BOUND))
        if design is not None and levels is not None:
            middle = result.codes[MIDDLE_CODE]
            expected = slew_time(levels[corner].vcp_load_f, middle.lines["vcp"], design.mirrors.vcp_copies, middle.iref_a)
            settled = result.lines_s["vcp"]
            made.append(Check("VCP settling", corner, MIDDLE_CODE, math.inf if settled is None else settled, expected, SLEW_BOUND))
    if OFF_CORNER in found:
        if tool_off is None:
            raise CharacteriseBiasError(f"no summed off current from the tool for {OFF_CORNER}")
        for code, leaks in tool_off.items():
            total = sum(leak.current_a for leak in leaks)
            made.append(Check("off current", OFF_CORNER, code, found[OFF_CORNER].codes[code].idle_a, total, OFF_BOUND))
    return made


@dataclass(frozen=True)
class Limit:
    figure: str
    corner: str
    code: int
    value: float | None
    limit: float

    @property
    def passed(self) -> bool:
        return self.value is not None and self.value <= self.limit


def hold_limits(corner: str, code: int, values: Code, ref: float) -> list[Limit]:
    """With EN high every hold is off and carries nothing; with EN low HW is high, HZ low, W at REF and Z at VDD."""
    if values.on is None or values.off is None:
        raise CharacteriseBiasError(f"{corner}, code {code}: no hold levels")
    on, off = values.on, values.off
    return [
        Limit("HW with EN high", corner, code, on.hw, LOGIC_MARGIN_V),
        Limit("HZ with EN high", corner, code, on.hz, LOGIC_MARGIN_V),
        Limit("WHOLD current with EN high", corner, code, abs(on.whold_a), HOLD_OFF_A),
        Limit("PRES current with EN high", corner, code, abs(on.pres_a), HOLD_OFF_A),
        Limit("HW below VDD with EN low", corner, code, VDD - off.hw, LOGIC_MARGIN_V),
        Limit("HZ with EN low", corner, code, off.hz, LOGIC_MARGIN_V),
        Limit("W off REF with EN low", corner, code, abs(off.w - ref), HOLD_BAND_V),
        Limit("Z below VDD with EN low", corner, code, VDD - off.z, HOLD_BAND_V),
    ]


def limits(found: dict[str, BiasRun], wake_s: float, ref: float) -> list[Limit]:
    """The reference must start within the run at every corner, from an EN edge and from a rising
    supply, each line must settle and the holds release within the wake-up time, the holds must
    sit as hold_limits has them, and the cells leave the shutdown budget."""
    made = []
    for corner, result in found.items():
        made.append(Limit("start-up", corner, MIDDLE_CODE, result.start_s, TRAN_STOP_S - EN_DELAY_S))
        made.append(Limit("start-up on a supply ramp", corner, MIDDLE_CODE, result.ramp_s, RAMP_STOP_S - RAMP_S))
        made.append(Limit("holds released", corner, MIDDLE_CODE, result.release_s, wake_s))
        for line, settled in result.lines_s.items():
            made.append(Limit(f"{line.upper()} settled", corner, MIDDLE_CODE, settled, wake_s))
        for code, values in result.codes.items():
            made.append(Limit("off current budget", corner, code, values.idle_a, bias.SHUTDOWN_A))
            made += hold_limits(corner, code, values, ref)
    return made


def slowest(found: dict[str, BiasRun]) -> tuple[str, float | None]:
    """The corner of the slowest start-up, one that never settles first; the first of equals."""
    if not found:
        raise CharacteriseBiasError("no corner to judge")
    chosen = next(iter(found))
    for corner, result in found.items():
        best = found[chosen].start_s
        if result.start_s is None and best is not None:
            chosen = corner
        elif result.start_s is not None and best is not None and result.start_s > best:
            chosen = corner
    return chosen, found[chosen].start_s


def slowest_line(result: BiasRun) -> tuple[str, float | None]:
    """The line that settles last at one corner, one that never settles first; the first of equals."""
    if not result.lines_s:
        raise CharacteriseBiasError("no line to judge")
    chosen = next(iter(result.lines_s))
    for line, settled in result.lines_s.items():
        best = result.lines_s[chosen]
        if best is not None and (settled is None or settled > best):
            chosen = line
    return chosen, result.lines_s[chosen]


def largest_off(found: dict[str, BiasRun]) -> tuple[str, int, float]:
    best = ("", -1, -math.inf)
    for corner, result in found.items():
        for code, values in result.codes.items():
            if values.idle_a > best[2]:
                best = (corner, code, values.idle_a)
    if best[1] < 0:
        raise CharacteriseBiasError("no off current to judge")
    return best


def bindings(compared: list[Check], judged: list[Limit]) -> list[Binding]:
    """Each check at its largest error over its bound, and each limit at its largest share of the limit
    (a figure that never came first); the first of equals."""
    made = []
    for figure in dict.fromkeys(c.figure for c in compared):
        check = greatest([c for c in compared if c.figure == figure], lambda c: abs(c.error) / c.bound, CharacteriseBiasError(figure))
        made.append(Binding(figure, check.corner, check.code, f"{100 * check.error:+.1f}% against {100 * check.bound:.0f}%"))
    for figure in dict.fromkeys(j.figure for j in judged):
        limit = greatest(
            [j for j in judged if j.figure == figure], lambda j: math.inf if j.value is None else j.value / j.limit, CharacteriseBiasError(figure)
        )
        shown = "never" if limit.value is None else f"{limit.value:.3g} against {limit.limit:.3g}"
        made.append(Binding(figure, limit.corner, limit.code, shown))
    return made


def ns(value: float | None) -> str:
    return "never" if value is None else f"{value * 1e9:.0f}"


def report(found: dict[str, BiasRun], compared: list[Check], judged: list[Limit], design: Design, made_by: str) -> str:
    lines = [
        f"Made by {made_by}.",
        "",
        "The supply current with EN low is the sum of the currents from VDD, REF and the logic pins.",
        "",
        "| corner | Iref (uA) | Rb (kohm) | tail (uA) | gm a slice, codes 0 to 3 (uS) | gm Rb/2 | off, codes 0 to 3 (nA) | from REF, codes 0 to 3 (nA) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    settled = [
        "",
        f"Settling after EN rises at code {MIDDLE_CODE}: the reference current to {100 * SETTLE_SHARE:g}% of its level, each line to "
        f"{1000 * LINE_BAND_V:g} mV, and HW below half of VDD for good (the holds released). "
        f"The last column is the reference current to {100 * SETTLE_SHARE:g}% after a {RAMP_S * 1e6:g} us supply ramp with EN tied to the supply.",
        "",
        "| corner | start-up (ns) | " + " | ".join(f"{line.upper()} (ns)" for line in LINES) + " | holds released (ns) | start-up on the ramp (ns) |",
        "|---|---|" + "---|" * len(LINES) + "---|---|",
    ]
    held = [
        "",
        "The holds at the operating points of every code, the worst code of each: with EN high the highest HW and HZ and the largest "
        "current through WHOLD and PRES, with EN low the lowest HW, the highest HZ, W's largest distance from REF and Z's lowest level.",
        "",
        "| corner | HW, EN high (V) | HZ, EN high (V) | WHOLD (pA) | PRES (pA) | HW, EN low (V) | HZ, EN low (V) | W - REF (mV) | Z, EN low (V) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    ref = design.bias[0].ref_v

    for corner, result in found.items():
        middle = result.codes[MIDDLE_CODE]
        codes = list(result.codes.values())
        gms = " / ".join(f"{c.gm * 1e6:.2f}" for c in codes)
        offs = " / ".join(f"{c.idle_a * 1e9:.3f}" for c in codes)
        refs = " / ".join(f"{c.ref_off_a * 1e9:.3f}" for c in codes)
        lines.append(
            f"| {corner} | {middle.iref_a * 1e6:.3f} | {middle.rb_ohm / 1e3:.2f} | {middle.tail_a * 1e6:.3f} | {gms} | {middle.law:.3f} | {offs} | {refs} |"
        )
        settled.append(
            f"| {corner} | {ns(result.start_s)} | " + " | ".join(ns(result.lines_s[line]) for line in LINES) + f" | {ns(result.release_s)} | {ns(result.ramp_s)} |"
        )
        on = [c.on for c in codes if c.on is not None]
        off = [c.off for c in codes if c.off is not None]
        if on and off:
            held.append(
                f"| {corner} | {max(h.hw for h in on):.3g} | {max(h.hz for h in on):.3g} | {max(abs(h.whold_a) for h in on) * 1e12:.3g} "
                f"| {max(abs(h.pres_a) for h in on) * 1e12:.3g} | {min(h.hw for h in off):.4g} | {max(h.hz for h in off):.3g} "
                f"| {max(abs(h.w - ref) for h in off) * 1e3:.3g} | {min(h.z for h in off):.4g} |"
            )
    lines += settled + held
    late, start = slowest(found)
    where, code, off_a = largest_off(found)
    lines += [
        "",
        f"Slowest start-up: {'never' if start is None else f'{start * 1e9:.0f} ns'} at {late}. "
        f"Largest supply current with EN low: {off_a * 1e9:.3f} nA at {where}, code {code}.",
        "",
        "| check | corner | code | simulated | expected | error | bound |",
        "|---|---|---|---|---|---|---|",
    ]
    for check in compared:
        verdict = "" if check.passed else " FAILS"
        lines.append(
            f"| {check.figure} | {check.corner} | {check.code} | {check.simulated:.4g} | {check.expected:.4g} | {100 * check.error:+.1f}%{verdict} | {100 * check.bound:.0f}% |"
        )
    failed = [limit for limit in judged if not limit.passed]
    lines += [
        "",
        f"{len(judged) - len(failed)} of {len(judged)} limits hold (start-up within each run, every line settled and the holds released "
        f"within the wake-up time, the holds off with EN high and on with EN low, off current within {bias.SHUTDOWN_A * 1e9:.0f} nA).",
    ]
    lines += [f"- {limit.figure} at {limit.corner}, code {limit.code}: {limit.value} against {limit.limit}" for limit in failed]
    return "\n".join(lines) + "\n"


def tool_gm(design: Design, found: dict[str, BiasRun], tables_folder: Path, target_path: Path) -> dict[str, float]:
    """The tool's gm of a slice at each corner, at the tail current and the VCN and VCP that the bench read."""
    from gyrator.sizing import target as targets
    from gyrator.sizing.sized import sizing_of

    target = targets.load(target_path)
    sizing = sizing_of(design)
    ref = design.bias[0].ref_v
    made = {}
    for corner, result in found.items():
        middle = result.codes[MIDDLE_CODE]
        made[corner] = bias.slice_gm(tables_folder, sizing, target, ref, corner, middle.tail_a, middle.lines["vcn"], middle.lines["vcp"])
    return made


def tool_off(kit: Kit, design: Design, tables_folder: Path) -> dict[int, list[bias.Leak]]:
    return bias.off_current(kit, design, Tables(tables_folder, (corner_named(OFF_CORNER),)), OFF_CORNER)
