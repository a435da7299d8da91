"""Characterisation of the fbvdba at every corner: one ngspice run a corner, two runs at a time.

Each deck holds the cell twice. The first copy is open: Z is held at the design's level
by a source, and W drives R2 into a source at REF. It gives gm, Rz, the delays, beta and
Rw. The second copy is the grounded block, with R2 and C2 from the kit and the port fed
by a current source with no DC part. It gives the DC levels, the supply current and the
port admittance. The z+ half of both copies is switched off by ties. Bias comes from
ideal sources, in the bench only: each tail gate and the buffer's source gate from a
replica device that carries the design's current at the tool's drain level.
"""

from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from gyrator import bench, spice
from gyrator.cells import fbvdba, grounded_inductor
from gyrator.characterise.decks import CLOSING, opening
from gyrator.characterise.short import Binding
from gyrator.corners import CORNERS
from gyrator.design import CODES, MIDDLE_CODE, SLICES, Design
from gyrator.kit import Kit
from gyrator.measure import MeasureError, fit_admittance, thd_pct
from gyrator.netlist import write_spice
from gyrator.sizing.search import Figures, w_swing
from gyrator.sizing.sized import Tool, tool_point
from gyrator.sizing.target import Target
from gyrator.spice import SpiceError, read_wrdata, run

GENERATOR = "gyrator characterise"
WORKERS = 2
LOW_HZ, DELAY_HZ, THD_HZ = 1e4, 1e6, 1e6
THD_PORT_V = 0.1
THD_PERIODS, THD_SETTLE = 4, 4
PORT_POINTS = "ac dec 20 1e4 2e6"
FIGURES = ("gm", "rz", "core_delay", "beta", "buffer_delay", "rw", "cz", "in", "z", "w", "idd")


class CharacteriseError(Exception):
    pass


def echoed(text: str, tag: str, where: str, wanted: list[str] | None = None) -> dict[str, float]:
    try:
        return spice.echoed(text, tag, where, wanted)
    except SpiceError as error:
        raise CharacteriseError(str(error)) from None


@dataclass(frozen=True)
class BenchLevels:
    """What the bench needs from the tool at one corner."""

    ref: float
    z: float
    vcn: float
    vcp: float
    tail_drain: float
    x: float
    beta: float
    w_thd: float
    port_a: float


def port_amplitude(design: Design, leq_h: float) -> float:
    """Peak port current that puts THD_PORT_V on the port at THD_HZ: R2 beside Leq."""
    omega = 2 * math.pi * THD_HZ
    return THD_PORT_V * math.hypot(1 / design.r2_ohm, 1 / (omega * leq_h))


THD_PARTS = ("pair", "buffer", "block")


def thd_runs(level: BenchLevels) -> tuple[tuple[str, str, str], ...]:
    return (
        ("pair", "pair_amp=0.1", "-i(vz)"),
        ("buffer", f"z_amp={level.w_thd / level.beta:.6f}", "v(wn)"),
        ("block", f"port_amp={level.port_a:.6e}", "v(in2)"),
    )


def say(code: int, name: str, expression: str) -> list[str]:
    """Print a figure of a code as "c<code> name value"; ngspice prints only a named vector."""
    return [f"let {name} = {expression}", f'echo "c{code} {name} $&{name}"']


def deck(kit: Kit, design: Design, corner: str, level: BenchLevels, codes: tuple[int, ...] = CODES) -> str:
    tail, source = design.transconductor.tail, design.buffer.source
    gates = [f"g{k}" for k in range(1, SLICES + 1)]
    lines = [
        *opening(kit, f"the fbvdba at {corner}, open and in the grounded block", corner),
        write_spice(fbvdba.build(kit, design), GENERATOR),
        ".param " + " ".join(f"on{k}=1" for k in range(1, SLICES + 1)) + " pair_amp=0 z_amp=0 port_amp=0",
        "Vdd vdd 0 1.8",
        "Vdd2 vdd2 0 1.8",
        f"Vref ref 0 {level.ref:g}",
        f"Vcn vcn 0 {level.vcn:g}",
        f"Vcp vcp 0 {level.vcp:g}",
        *bench.replica(kit, "tail", tail, 2, design.tail_a, level.tail_drain, "vb"),
        *bench.replica(kit, "source", source, 2, design.buffer.current_a, level.x, "vbw"),
        # a slice is off with its tail gate at VDD
        *(f"E{g} {g} vdd vb vdd {{on{k}}}" for k, g in enumerate(gates, start=1)),
        "* open copy",
        f"Vinp inp0 0 dc {level.ref:g} ac 0",
        "Vpair inp inp0 dc 0 sin(0 {pair_amp} 1meg)",
        f"Vz z0 0 dc {level.z:g} ac 0",
        "Vzs zn z0 dc 0 sin(0 {z_amp} 1meg)",
        f"X1 inp ref {' '.join(gates)} 0 vdd vdd vcn vcp vbw 0 zn 0 wn vdd 0 fbvdba",
        *(r.line() for r in grounded_inductor.r2(kit, design.passives, "R1", "wn", "rin", "0")),
        f"Vrin rin 0 {level.ref:g}",
        "Iw 0 wn dc 0 ac 0",
        "* grounded block",
        f"X2 in2 ref {' '.join(gates)} 0 vdd2 vdd2 vcn vcp vbw 0 z2 0 w2 vdd2 0 fbvdba",
        *(r.line() for r in grounded_inductor.r2(kit, design.passives, "R2", "w2", "in2", "0")),
        grounded_inductor.c2(kit, design.passives, "C2", "z2", "0").line(),
        "Iport 0 in2 dc 0 ac 0 sin(0 {port_amp} 1meg)",
        # a teraohm to REF gives the operating point a DC path at IN; without it the search can land
        # where R2's voltage-dependent body carries no current with IN at 1e15 V (sf_hot, code 3)
        "Rkeep in2 ref 1e12",
        f".nodeset v(in2)={level.ref:g} v(z2)={level.z:g} v(w2)={level.ref:g}",
        # the sources of the slices that are off float, and trapezoidal steps stall on them
        ".option method=gear",
        ".control",
    ]
    omega = 2 * math.pi * DELAY_HZ
    for code in codes:
        lines += [f"alterparam on{k}={1 if k <= code + 1 else 0}" for k in range(1, SLICES + 1)]
        lines += [
            "reset",
            "op",
            *say(code, "in", "v(in2)"),
            *say(code, "z", "v(z2)"),
            *say(code, "w", "v(w2)"),
            *say(code, "idd", "-i(vdd2)"),
            *bench.gm_rz(f"c{code}", "vinp", "vz", level.ref, level.z),
            # the z- current falls as INP rises
            "alter vinp acmag = 1",
            f"ac lin 1 {DELAY_HZ:g} {DELAY_HZ:g}",
            f"let delay = -cph(-i(vz)) / {omega:.6e}",
            f'echo "c{code} core_delay $&delay"',
            "alter vinp acmag = 0",
            "alter vz acmag = 1",
            f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
            "let beta = real(v(wn))",
            f'echo "c{code} beta $&beta"',
            f"let cz = -imag(i(vz)) / {2 * math.pi * LOW_HZ:.6e}",
            f'echo "c{code} cz $&cz"',
            f"ac lin 1 {DELAY_HZ:g} {DELAY_HZ:g}",
            f"let delay = -cph(v(wn)) / {omega:.6e}",
            f'echo "c{code} buffer_delay $&delay"',
            "alter vz acmag = 0",
            "alter iw acmag = 1",
            f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
            # Rw beside R2, whose far end is held
            f"let rw = 1 / (1 / mag(v(wn)) - 1 / {design.r2_ohm:g})",
            f'echo "c{code} rw $&rw"',
            "alter iw acmag = 0",
            "alter iport acmag = 1",
            PORT_POINTS,
            "let y = 1 / v(in2)",
            f"wrdata port_{code}.txt real(y) imag(y)",
            "alter iport acmag = 0",
        ]
    stop = (THD_SETTLE + THD_PERIODS) / THD_HZ
    middle = [f"alterparam on{k}={1 if k <= MIDDLE_CODE + 1 else 0}" for k in range(1, SLICES + 1)]
    # THD is taken at the middle code alone
    for name, amplitude, probe in (() if MIDDLE_CODE not in codes else thd_runs(level)):
        lines += [*middle, f"alterparam {amplitude}", "reset", f"tran 2n {stop:g} 0 2n", f"wrdata thd_{name}.txt {probe}"]
        lines.append(f"alterparam {amplitude.split('=')[0]}=0")
    lines += CLOSING
    return "\n".join(lines)


@dataclass(frozen=True)
class Row:
    corner: str
    code: int
    gm: float
    rz: float
    core_delay: float
    beta: float
    buffer_delay: float
    rw: float
    cz: float
    in_v: float
    z_v: float
    w_v: float
    idd: float
    leq: float
    req: float


@dataclass(frozen=True)
class CornerRun:
    rows: list[Row]
    thd: dict[str, float]


def read_corner(folder: Path, text: str, corner: str, r2_ohm: float, codes: tuple[int, ...] = CODES) -> CornerRun:
    """Figures of every code run and the THD parts of one corner's run. The open copy reads beta
    with R2 on W, which divides it by 1 + Rw/R2; that divider is taken out here."""
    rows = []
    for code in codes:
        values = echoed(text, f"c{code}", f"{corner}, code {code}", list(FIGURES))
        beta = values["beta"] * (r2_ohm + values["rw"]) / r2_ohm
        port = read_wrdata(folder / f"port_{code}.txt", 4)
        try:
            fit = fit_admittance(port[:, 0], port[:, 1] + 1j * port[:, 3])
        except MeasureError as error:
            raise CharacteriseError(f"{corner}, code {code}: {error}") from None
        rows.append(
            Row(
                corner, code, values["gm"], values["rz"], values["core_delay"], beta, values["buffer_delay"],
                values["rw"], values["cz"], values["in"], values["z"], values["w"], values["idd"], fit.l_h, fit.rp_ohm,
            )
        )
    thd = {}
    for name in THD_PARTS if MIDDLE_CODE in codes else ():
        data = read_wrdata(folder / f"thd_{name}.txt", 2)
        # ngspice writes a time point twice at a breakpoint of a source
        data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
        try:
            thd[name] = thd_pct(data[:, 0], data[:, 1], THD_HZ, THD_PERIODS)
        except MeasureError as error:
            raise CharacteriseError(f"{corner}: thd of the {name}: {error}") from None
    return CornerRun(rows, thd)


def bench_levels(tool: Tool, design: Design, target: Target) -> dict[str, BenchLevels]:
    found, op, levels = tool.figures, tool.op, tool.levels
    assert op.buffer is not None
    out = {}
    for page, name in enumerate(found.grid.corners):
        entry = found.at(name, MIDDLE_CODE)
        out[name] = BenchLevels(
            levels.ref, float(levels.z[page]), float(levels.vcn[page]), float(levels.vcp[page]),
            float(op.nodes["source"][entry]), float(op.buffer.x[entry]), float(found.beta[entry]),
            w_swing(target, design.r2_ohm, MIDDLE_CODE, thd=True), port_amplitude(design, float(found.leq[entry])),
        )
    return out


def characterise(
    kit: Kit, design: Design, target: Target, tables_folder: Path, work: Path, corners: tuple[str, ...] | None = None,
    codes: dict[str, tuple[int, ...]] | None = None,
) -> tuple[dict[str, CornerRun], Figures]:
    """Every corner's figures from the bench, at the codes given for it (every code by default),
    and the tool's for the same corners."""
    names = corners or tuple(c.name for c in CORNERS)
    tool = tool_point(design, target, tables_folder, names)
    levels = bench_levels(tool, design, target)

    def one(name: str) -> tuple[str, CornerRun]:
        folder = work / name
        chosen = CODES if codes is None else codes[name]
        try:
            result = run(kit, folder, deck(kit, design, name, levels[name], chosen), "fbvdba.cir")
            return name, read_corner(folder, result.stdout, name, design.r2_ohm, chosen)
        except SpiceError as error:
            raise CharacteriseError(str(error)) from None

    with ThreadPoolExecutor(WORKERS) as pool:
        found = dict(pool.map(one, names))
    corners_out = {k: {"rows": [asdict(r) for r in v.rows], "thd": v.thd} for k, v in found.items()}
    (work / "results.json").write_text(json.dumps({"passives": asdict(design.passives), "corners": corners_out}, indent=1) + "\n")
    return found, tool.figures


# bounds of the tool against the bench: each catches a factor of 2 or a swapped sign; leq_hand
# holds the fitted Leq against (R2 + Rw)(C2 + Cz)/(gm beta) of the bench's own open figures
BOUNDS = {"gm": 0.10, "rz": 0.30, "rw": 0.45, "beta": 0.03, "delay": 0.40, "leq": 0.10, "leq_hand": 0.10}


@dataclass(frozen=True)
class Check:
    corner: str
    code: int
    figure: str
    tool: float
    bench: float

    @property
    def error(self) -> float:
        return (self.tool - self.bench) / self.bench

    @property
    def passed(self) -> bool:
        return self.bench > 0 and self.tool > 0 and abs(self.error) <= BOUNDS[self.figure]


def hand_leq(row: Row, design: Design) -> float:
    """Leq = (R2 + Rw)(C2 + Cz)/(gm beta) from the bench's own open figures."""
    return (design.r2_ohm + row.rw) * (design.c2_f + row.cz) / (row.gm * row.beta)


def checks(found: dict[str, CornerRun], predicted: Figures, design: Design) -> list[Check]:
    out = []
    for name, corner in found.items():
        for row in corner.rows:
            entry = predicted.at(name, row.code)
            tool = {
                "gm": predicted.gm[entry], "rz": predicted.rz[entry], "rw": predicted.rw[entry],
                "beta": predicted.beta[entry], "delay": predicted.tau[entry],
            }
            bench = {"gm": row.gm, "rz": row.rz, "rw": row.rw, "beta": row.beta, "delay": row.core_delay + row.buffer_delay}
            out += [Check(name, row.code, key, float(tool[key]), float(bench[key])) for key in tool]
            out.append(Check(name, row.code, "leq", float(predicted.leq[entry]), row.leq))
            out.append(Check(name, row.code, "leq_hand", hand_leq(row, design), row.leq))
    return out


@dataclass(frozen=True)
class Limit:
    """The bench's excess delay against Leq/(6 R2) with its own fitted Leq."""

    corner: str
    code: int
    delay: float
    limit: float

    @property
    def passed(self) -> bool:
        return 0 <= self.delay <= self.limit


def limits(found: dict[str, CornerRun], design: Design) -> list[Limit]:
    return [
        Limit(name, r.code, r.core_delay + r.buffer_delay, r.leq / (6 * design.r2_ohm))
        for name, corner in found.items()
        for r in corner.rows
    ]


def closest(delays: list[Limit]) -> Limit:
    """The delay nearest its limit, or furthest past it; the first of equals."""
    return bench.greatest(delays, lambda d: d.delay / d.limit, CharacteriseError("no delay to hold against its limit"))


def worst(compared: list[Check], figure: str) -> Check:
    """The check of one figure with the largest error, whatever its sign; the first of equals."""
    chosen = [c for c in compared if c.figure == figure]
    return bench.greatest(chosen, lambda c: abs(c.error), CharacteriseError(f"no check of {figure}"))


def report(found: dict[str, CornerRun], compared: list[Check], delays: list[Limit], design: Design, made_by: str) -> str:
    lines = [
        f"fbvdba at every corner, made by {made_by}",
        "",
        "| corner | code | gm (uS) | Rz (Mohm) | Rz C2 (us) | gm Rz | Rw (ohm) | beta | delay (ns) | limit (ns) | Leq (uH) | Req (kohm) | IN (V) | Z (V) | W (V) | IDD (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, corner in found.items():
        for r in corner.rows:
            delay = r.core_delay + r.buffer_delay
            lines.append(
                f"| {name} | {r.code} | {r.gm * 1e6:.1f} | {r.rz / 1e6:.1f} | {r.rz * (design.c2_f + r.cz) * 1e6:.0f} | {r.gm * r.rz:.0f} | "
                f"{r.rw:.1f} | {r.beta:.3f} | {delay * 1e9:.2f} | {r.leq / (6 * design.r2_ohm) * 1e9:.2f} | {r.leq * 1e6:.1f} | "
                f"{r.req / 1e3:.2f} | {r.in_v:.3f} | {r.z_v:.3f} | {r.w_v:.3f} | {r.idd * 1e6:.1f} |"
            )
    lines += ["", f"THD at 100 mV and 1 MHz, code {MIDDLE_CODE}", "", "| corner | pair (%) | buffer (%) | block (%) |", "|---|---|---|---|"]
    for name, corner in found.items():
        if corner.thd:
            lines.append(f"| {name} | {corner.thd['pair']:.2f} | {corner.thd['buffer']:.2f} | {corner.thd['block']:.2f} |")
    near = closest(delays)
    lines += [
        "",
        f"Excess delay nearest its limit Leq/(6 R2): {near.delay * 1e9:.2f} ns against {near.limit * 1e9:.2f} ns at {near.corner}, code {near.code}",
    ]
    lines += ["", "Tool against bench, worst at each figure", "", "| figure | corner | code | tool | bench | error | bound |", "|---|---|---|---|---|---|---|"]
    for figure in BOUNDS:
        last = worst(compared, figure)
        lines.append(
            f"| {figure} | {last.corner} | {last.code} | {last.tool:.4g} | {last.bench:.4g} | {100 * last.error:+.1f}% | {100 * BOUNDS[figure]:g}% |"
        )
    return "\n".join(lines) + "\n"


def bindings(compared: list[Check], delays: list[Limit]) -> list[Binding]:
    """The point of each figure's largest error against the tool, and of the delay nearest its limit."""
    found = []
    for figure in BOUNDS:
        last = worst(compared, figure)
        found.append(Binding(f"{figure} against the tool", last.corner, last.code, f"{100 * last.error:+.1f}% against {100 * BOUNDS[figure]:g}%"))
    near = closest(delays)
    found.append(Binding("delay against Leq/(6 R2)", near.corner, near.code, f"{near.delay * 1e9:.2f} ns against {near.limit * 1e9:.2f} ns"))
    return found
