"""The wake-up time after EN, estimated from the tables and the drawn gate areas (doc/sizing.md, Wake-up).

The start-up leg joins PG and NG within a few tens of ns, and the reference's current is taken to
come within a factor of e of its value in one time constant of its slow mode, after which the lines'
copies pull. That matches -40 C, where NG is still short of its level, and reads high at 27 and 85 C,
where NG runs past it and the copies pull at once.
"""

from __future__ import annotations

import math
from collections.abc import Callable, Mapping, Sequence
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from gyrator import bench
from gyrator.cells import bias_mirrors, gm_reference
from gyrator.corners import corner as corner_named
from gyrator.design import CODES, UNITS, VDD, Design, MirrorSizes, PassiveSizes, ReferenceSizes, Size
from gyrator.gmid.lookup import Tables
from gyrator.layout.arrays import Row
from gyrator.sizing.bias import Branches, loop_gains, sizes
from gyrator.sizing.mismatch import with_scaled_tail
from gyrator.sizing.search import Budget, Figures, Levels, Result, Sizing, SizingError, settle
from gyrator.sizing.sized import design_of, tool_point
from gyrator.sizing.target import Target

# the wake row's band on |Z| about its settled value
TOLERANCE = 0.05
# the estimate is held to this share of the target's wake time, because it read 0.97 to 1.36 of
# wake runs of |Z| alone on the default design, corner by corner (doc/sizing.md, Wake-up)
WAKE_DESIGN = 0.8
# the estimate against the wake bench at tt, either way
BENCH_FACTOR = 1.45
STEPS = 24
HALVINGS = 30
# the self-cascode stacks sit in triode, with a few tens of mV across each device
TRIODE_ROWS = ("vcn_stack", "vcp_stack")
TRIODE_V = 0.05
DIODES = ("PG", "NG", "NL")
LINES = ("VBW", "VCP", "VCN")


class WakeError(SizingError):
    pass


@dataclass(frozen=True)
class Lines:
    """The reference current and the bias lines' levels at one corner."""

    iref_a: float
    vbw: float
    vcn: float
    vcp: float


@dataclass(frozen=True)
class Gate:
    """Devices of one size whose gates sit on the same net."""

    kind: str
    size: Size
    count: int
    triode: bool = False


@dataclass(frozen=True)
class Parts:
    """The estimate at one corner and code: one slow time constant of the reference, the reference
    settled into the band, the slowest line, the loop and the lock-in period."""

    corner: str
    code: int
    reference_s: float
    settled_s: float
    line: str
    line_s: float
    loop_s: float
    window_s: float

    @property
    def total_s(self) -> float:
        return max(self.reference_s + self.line_s + self.loop_s, self.settled_s) + self.window_s


def transistor_rows(design: Design) -> list[tuple[str, Row]]:
    """The rows of both bias cells by name; the two cells each have a row named keeper."""
    cells = [*gm_reference.rows(design).items(), *bias_mirrors.rows(design).items()]
    return [(name, row) for name, row in cells if isinstance(row, Row)]


def gates(design: Design, code: int) -> dict[str, list[Gate]]:
    """What hangs on each net at a code: the bias cells' own units, the tails of the slices that are
    on and the z- buffer's source on VBW, and the z- stage's cascodes on VCN and VCP."""
    counted: dict[tuple[str, str, Size, bool], int] = {}
    for name, row in transistor_rows(design):
        for unit in row.units:
            if unit.name:
                key = (unit.gate, row.kind, Size(row.w, row.l, row.nf), name in TRIODE_ROWS)
                counted[key] = counted.get(key, 0) + 1
    stage = design.output_stage
    fbvdba = {
        ("VBW", "pfet", design.transconductor.tail): UNITS * (code + 1),
        ("VBW", "pfet", design.buffer.source): UNITS,
        ("VCN", "nfet", stage.ncascode): UNITS,
        ("VCP", "pfet", stage.pcascode): 2 * UNITS,
    }
    for (net, kind, size), count in fbvdba.items():
        counted[(net, kind, size, False)] = counted.get((net, kind, size, False), 0) + count
    found: dict[str, list[Gate]] = {}
    for (net, kind, size, triode), count in counted.items():
        found.setdefault(net, []).append(Gate(kind, size, count, triode))
    return found


def copier(net: str) -> str:
    return "pfet" if net == "PG" else "nfet"


def pulls(design: Design) -> dict[str, dict[str, int]]:
    """The copies that drive each net, counted by the diode net on their gate."""
    found: dict[str, dict[str, int]] = {}
    for _, row in transistor_rows(design):
        for unit in row.units:
            if unit.name and unit.gate in DIODES and row.kind == copier(unit.gate) and unit.drain != unit.gate:
                counted = found.setdefault(unit.drain, {})
                counted[unit.gate] = counted.get(unit.gate, 0) + 1
    return found


def unit_shares(design: Design) -> dict[str, float]:
    """The current of one unit on PG, NG and NL in reference currents: each diode's current over its units."""
    units = dict.fromkeys(DIODES, 0)
    for _, row in transistor_rows(design):
        for unit in row.units:
            if unit.name and unit.gate in DIODES and unit.drain == unit.gate:
                units[unit.gate] += 1
    if not all(units.values()):
        raise WakeError(f"no diode on {', '.join(net for net, count in units.items() if not count)}")
    feeding = pulls(design).get("NL", {}).get("PG", 0)
    return {"PG": 1 / units["PG"], "NG": 1 / units["NG"], "NL": feeding / units["PG"] / units["NL"]}


def gate_drive(kind: str, level: np.ndarray) -> np.ndarray:
    """VGS of an nfet, or VSG of a pfet, whose source is on its own rail, with its gate at level."""
    return level if kind == "nfet" else VDD - level


def gate_capacitance(tables: Tables, gate: Gate, drive: np.ndarray) -> np.ndarray:
    """cgg of the group at each drive, an array of a row for each page. Past the table's longest L
    a device is taken at that L and the same area."""
    table = tables.get(gate.kind)
    l_um = min(gate.size.l_nm / 1000, float(table.lengths[-1]))
    w_um = gate.size.w_nm / 1000 * (gate.size.l_nm / 1000 / l_um) * gate.count
    vds = np.full(drive.shape, TRIODE_V) if gate.triode else np.clip(drive, table.vds[0], table.vds[-1])
    pages = np.repeat(np.arange(drive.shape[0]), drive.shape[1])
    return np.asarray(table.at_vgs(l_um, drive.ravel(), vds.ravel(), 0.0, pages).cgg_per_um * w_um).reshape(drive.shape)


def capacitance(tables: Tables, found: list[Gate], level: np.ndarray) -> np.ndarray:
    """The gate capacitance on a net at its level, a page each."""
    return np.asarray(sum(gate_capacitance(tables, gate, gate_drive(gate.kind, level)[:, None])[:, 0] for gate in found))


def charge(tables: Tables, found: list[Gate], start: np.ndarray, end: np.ndarray) -> np.ndarray:
    """The gate charge that moves a net from start to end, a page each."""
    total = np.zeros(len(start))
    for gate in found:
        drive = np.linspace(gate_drive(gate.kind, start), gate_drive(gate.kind, end), STEPS, axis=1)
        total += np.abs(np.trapezoid(gate_capacitance(tables, gate, drive), drive, axis=1))
    return total


def diode(tables: Tables, kind: str, size: Size, current_a: np.ndarray) -> np.ndarray:
    """VGS (VSG of a pfet) of a diode of one unit at a current, a page each."""
    table = tables.get(kind)
    pages, per_um = np.arange(len(current_a)), current_a / (size.w_nm / 1000)
    return settle(lambda v: table.by_current(size.l_nm / 1000, per_um, v, 0.0, pages).vgs, np.full(len(current_a), 0.8), f"the {kind} diode")


def slow_root(tau_p: np.ndarray, tau_n: np.ndarray, gain: np.ndarray) -> np.ndarray:
    """The slower time constant of two nodes, each on its own diode, joined in a loop of gain under 1:
    (1 + s tau_p)(1 + s tau_n) = gain."""
    if np.any((gain < 0) | (gain >= 1)):
        raise WakeError(f"the reference's loop gain reaches {float(np.max(gain)):.3g}, which leaves no settling")
    total = tau_p + tau_n
    return np.asarray(2 * tau_p * tau_n / (total - np.sqrt(total**2 - 4 * tau_p * tau_n * (1 - gain))))


def reference_time(tables: Tables, design: Design, found: dict[str, list[Gate]], iref_a: np.ndarray) -> np.ndarray:
    """PG on the diode P1 and NG on the diode N2, each with its gate load, joined through the mirrors."""
    ref = design.reference
    branches = Branches(tables, ref.pfet, ref.nfet, ref.ratio, iref_a, np.arange(len(iref_a)))
    p1, n2 = branches.p1(), branches.n2()
    pg, ng = VDD - p1.vgs, n2.vgs
    c_pg = capacitance(tables, found["PG"], pg)
    c_ng = capacitance(tables, found["NG"], ng)
    return slow_root(c_pg / (p1.gm_id * iref_a), c_ng / (n2.gm_id * iref_a), loop_gains(branches, ref.rb_ohm))


def switching_level(tables: Tables, design: Design) -> np.ndarray:
    """The input level of the VOK inverter (switch_n under switch_p) with its output at half the
    supply, a page each."""
    nfet, pfet = tables.get("nfet"), tables.get("pfet")
    n, p = design.reference.switch_n, design.reference.switch_p
    pages = np.arange(len(tables.corners))
    half = np.full(len(pages), VDD / 2)
    low, high = np.zeros(len(pages)), np.full(len(pages), VDD)
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        sink = nfet.at_vgs(n.l_nm / 1000, middle, half, 0.0, pages).id_per_um * n.w_nm / 1000
        source = pfet.at_vgs(p.l_nm / 1000, VDD - middle, half, 0.0, pages).id_per_um * p.w_nm / 1000
        above = sink > source
        high, low = np.where(above, middle, high), np.where(above, low, middle)
    return np.asarray((low + high) / 2)


def line_times(
    tables: Tables, design: Design, found: dict[str, list[Gate]], lines: Sequence[Lines], nets: Sequence[str] = LINES
) -> dict[str, np.ndarray]:
    """Each line's slew from its rail on its copies' current, a page each: VBW and VCN to their
    levels, VCP after NL only as far as VOK's switching level."""
    iref = np.array([at.iref_a for at in lines])
    shares = unit_shares(design)
    drawn = pulls(design)

    def pulling(net: str) -> float:
        share = sum(count * shares[gate] for gate, count in drawn.get(net, {}).items())
        if share <= 0:
            raise WakeError(f"nothing pulls {net} from its rail")
        return share

    def slew(net: str, start: np.ndarray, end: np.ndarray) -> np.ndarray:
        return np.asarray(charge(tables, found[net], start, end) / (pulling(net) * iref))

    for net in nets:
        pulling(net)
    rails = {"VBW": VDD, "VCP": VDD, "VCN": 0.0}
    ends = {"VBW": np.array([at.vbw for at in lines]), "VCN": np.array([at.vcn for at in lines])}
    if "VCP" in nets:
        # the holds let go once VOK switches, and VCP's fall below that holds nothing up
        ends["VCP"] = switching_level(tables, design)
        vcp = np.array([at.vcp for at in lines])
        if np.any(vcp >= ends["VCP"]):
            page = int(np.argmax(vcp - ends["VCP"]))
            raise WakeError(f"VCP settles at {vcp[page]:.3f} V at {tables.names()[page]}, above VOK's switching level of {ends['VCP'][page]:.3f} V, so the holds never let go")
    times = {net: slew(net, np.full(len(lines), rails[net]), ends[net]) for net in nets}
    if "VCP" in nets:
        nl = diode(tables, "nfet", design.reference.unit_n, shares["NL"] * iref)
        times["VCP"] = times["VCP"] + slew("NL", np.zeros(len(lines)), nl)
    return times


def band_time(tau: float, period_s: float) -> float:
    """When one lock-in period first sees a share of |Z| that decays from 1 with tau inside the band.
    Averaged over a period T, the share is tau (1 - exp(-T/tau))/T of its value at the period's start."""
    seen = tau * -math.expm1(-period_s / tau) / period_s
    return tau * math.log(seen / TOLERANCE) if seen > TOLERANCE else 0.0


def ordered(tables: Tables, lines: Mapping[str, Lines]) -> list[Lines]:
    missing = [corner for corner in tables.names() if corner not in lines]
    if missing:
        raise WakeError(f"no bias levels at {', '.join(missing)}")
    return [lines[corner] for corner in tables.names()]


def estimate(
    tables: Tables, design: Design, sizing: Sizing, figures: Figures, levels: Levels, lines: Mapping[str, Lines], target: Target
) -> list[Parts]:
    """The estimate at every corner of the tables and every code; sizing and figures are the tool's
    for the same design, and levels goes unread."""
    at = ordered(tables, lines)
    period = 1 / (target.wake_mhz * 1e6)
    reference = reference_time(tables, design, gates(design, 0), np.array([a.iref_a for a in at]))
    # only VBW carries the slices that a code turns on
    fixed = line_times(tables, design, gates(design, 0), at, [name for name in LINES if name != "VBW"])
    made = []
    for code in CODES:
        times = fixed | line_times(tables, design, gates(design, code), at, ["VBW"])
        for page, corner in enumerate(tables.names()):
            slowest = max(LINES, key=lambda name: float(times[name][page]))
            entry = figures.at(corner, code)
            loop = band_time((sizing.c2_f + sizing.cz_f) / (float(figures.gm[entry]) * float(figures.beta[entry])), period)
            settled = band_time(float(reference[page]), period)
            made.append(Parts(corner, code, float(reference[page]), settled, slowest, float(times[slowest][page]), loop, period))
    return sorted(made, key=lambda p: (tables.names().index(p.corner), p.code))


def of_design(design: Design, target: Target, tables_folder: Path, corners: tuple[str, ...] = ("tt",)) -> list[Parts]:
    """The estimate of a sized design at some corners, with the design's reference current at each."""
    tool = tool_point(design, target, tables_folder, corners)
    tables = Tables(tables_folder, tuple(corner_named(name) for name in corners))
    return estimate(tables, design, tool.sizing, tool.figures, tool.levels, tool_lines(tables, design, tool.levels), target)


def tool_lines(tables: Tables, design: Design, levels: Levels) -> dict[str, Lines]:
    """The design's reference current at every corner, VBW from a tail unit at its share of the
    tail current, and the tool's cascode levels."""
    count = len(tables.corners)
    vbw = VDD - diode(tables, "pfet", design.transconductor.tail, np.full(count, design.tail_a / UNITS))
    return {
        corner: Lines(design.reference.current_a, float(vbw[page]), float(levels.vcn[page]), float(levels.vcp[page]))
        for page, corner in enumerate(tables.names())
    }


def scale_pairs(tables: Tables, results: Sequence[Result], target: Target, drawn: PassiveSizes) -> Callable[[int, int, int], float]:
    """The largest estimate, with the design's reference current, of the design that one of the
    results would draw at a pair of scales, the reference's and the tail's: what the budget judges
    right after the mismatch stage."""

    known: dict[tuple[int, int], tuple[ReferenceSizes, MirrorSizes]] = {}

    def waking(shape: int, scale: int, tail_scale: int) -> float:
        result = results[shape]
        tailed = replace(result, sizing=with_scaled_tail(result.sizing, tail_scale))
        if (shape, scale) not in known:
            known[(shape, scale)] = sizes(tables, tailed.sizing, scale)
        design = design_of(tailed, target, "", *known[(shape, scale)], drawn, 0.0)
        found = estimate(tables, design, tailed.sizing, tailed.figures, tailed.levels, tool_lines(tables, design, tailed.levels), target)
        return largest(found).total_s

    return waking


def largest(parts: Sequence[Parts]) -> Parts:
    return bench.greatest(parts, lambda p: p.total_s, WakeError("no wake estimate to judge"))


def budget(parts: Sequence[Parts], target: Target, where: str = "") -> Budget:
    worst = largest(parts)
    told = f"estimate{where}, {WAKE_DESIGN:g} of the target's {target.time_us:g} us"
    return Budget("wake-up time", "us", WAKE_DESIGN * target.time_us, worst.total_s * 1e6, worst.corner, worst.code, told, most=True)


@dataclass(frozen=True)
class Comparison:
    estimate: Parts
    bench_code: int
    bench_s: float

    @property
    def ratio(self) -> float:
        return self.estimate.total_s / self.bench_s

    @property
    def passed(self) -> bool:
        return 1 / BENCH_FACTOR <= self.ratio <= BENCH_FACTOR

    def told(self) -> str:
        return (
            f"wake-up at {self.estimate.corner}: the estimate {self.estimate.total_s * 1e6:.3f} us (code {self.estimate.code}) "
            f"against the bench's {self.bench_s * 1e6:.3f} us (code {self.bench_code}), {self.ratio:.2f} times"
        )


def against_bench(parts: Sequence[Parts], bench_us: Mapping[int, float], corner: str = "tt") -> Comparison:
    """The largest estimate over the codes at a corner against the wake bench's largest wake_us over
    the codes, within BENCH_FACTOR either way. The bench must give a positive, finite time at every code."""
    missing = [code for code in CODES if code not in bench_us]
    if missing:
        raise WakeError(f"the wake bench gives no wake_us at code {', '.join(map(str, missing))}")
    for code, value in bench_us.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WakeError(f"the wake bench's wake_us at code {code} is {value!r}, not a positive time")
    here = [p for p in parts if p.corner == corner]
    if not here:
        raise WakeError(f"no wake estimate at {corner}")
    code = bench.greatest(CODES, lambda c: bench_us[c], WakeError("no wake_us"))
    return Comparison(largest(here), code, bench_us[code] * 1e-6)


def report(parts: Sequence[Parts], checked: Budget) -> str:
    lines = [
        "Wake-up after EN, estimated from the tables at each corner's slowest code:",
        "  corner     code  reference (ns)  settled (ns)  slowest line  line (ns)  loop (ns)  period (ns)  total (us)",
    ]
    by_corner: dict[str, Parts] = {}
    for p in parts:
        if p.corner not in by_corner or p.total_s > by_corner[p.corner].total_s:
            by_corner[p.corner] = p
    for p in by_corner.values():
        lines.append(
            f"  {p.corner:<10} {p.code:4d} {p.reference_s * 1e9:15.0f} {p.settled_s * 1e9:13.0f}  {p.line:<12} {p.line_s * 1e9:10.0f} "
            f"{p.loop_s * 1e9:10.0f} {p.window_s * 1e9:12.0f} {p.total_s * 1e6:11.3f}"
        )
    verdict = "" if checked.passed else "  FAILS"
    lines.append(f"  {checked.name} ({checked.where}): {checked.value:.3f} us at {checked.corner}, code {checked.code}, limit {checked.limit:.3f} us{verdict}")
    return "\n".join(lines) + "\n"
