"""Sizing of the gm reference and the code mirrors, and their run in ngspice at every corner.

Rb is solved at tt from the tables so that the reference current puts one pair finger at the
pair's own current density; ngspice then gives Rb's segment length from the kit's model.
"""

from __future__ import annotations

import math
import re
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from gyrator.cells import bias_mirrors, fbvdba, gm_reference
from gyrator.corners import CORNERS
from gyrator.corners import corner as corner_named
from gyrator.design import CODES, FINGER_NM, MIDDLE_CODE, SLICES, UNITS, VDD, Design, MirrorSizes, ReferenceSizes, Size
from gyrator.gmid.lookup import Points, Tables
from gyrator.kit import Kit
from gyrator.netlist import Mos, Subckt, um, write_spice
from gyrator.sizing.search import (
    Budget, Figures, Grid, Levels, Sizing, SizingError, bias, budgets, figures, operate, quiet, settle, worst, z_levels,
)
from gyrator.sizing.target import Target
from gyrator.spice import SpiceError, echoed, run

RATIO = 4
NFET = Size(FINGER_NM, 2000, 1)
SWITCH_N = Size(1000, 500, 1)
SWITCH_P = Size(1000, 500, 1)
# the start-up node's keeper and the ready comparison's pull-up: far weaker than one n unit at NG,
# so that K holds the node low once the reference runs (W of 1 um, because the pfet's bin below it
# fails the model check at long L)
KEEPER = Size(1000, 20000, 1)
STACK = Size(FINGER_NM, 8000, 1)
RB_SEGMENTS = 12
RB_W_NM = 1000
# the self-cascode generators were sized by hand at all 11 corners against the tool's ideal levels
# (VCN two pfet copies over four 8 um devices, VCP one reference current over two); the bias run
# checks them on every design
VCN_COPIES, VCN_STACK = 2, 4
VCP_COPIES, VCP_STACK = 2, 2
# VCP drives the gates of the p cascodes, about 1200 um2, from VDD at wake, so its generator is four
# columns in parallel at the same density; with one column it settled 2.3 to 3.0 us after EN
VCP_COLUMNS = 4
WORKERS = 2
TEMPERATURES = {"cold": -40.0, "": 27.0, "hot": 85.0}
PASSIVE_LIBS = ("hh", "ll")
OFF_CORNER = "ff_hot"
# a device with more than this gate drive with EN low is taken as on
ON_V = 0.3
LEAST_VDS_V = 0.05


class BiasError(Exception):
    pass


def reference_current(sizing: Sizing) -> float:
    """One pair finger at the pair's current density: each pair device carries half a tail."""
    pair = sizing.devices["pair"]
    fingers = pair.total_w_um * 1000 / FINGER_NM
    return sizing.tail_a / 2 / fingers


@dataclass(frozen=True)
class Branches:
    """The reference's two branches from the tables at one current for each page: P1 as a diode of
    one pfet unit, NG on the two nfet units of N2, and P2 as `ratio` pfet units at any Rb."""

    tables: Tables
    pfet: Size
    nfet: Size
    ratio: int
    current: float | np.ndarray
    page: np.ndarray

    def p1(self) -> Points:
        pfet, zeros = self.tables.get("pfet"), np.zeros(1)
        per_um = self.current / (self.pfet.w_nm / 1000)
        l_um = self.pfet.l_nm / 1000
        diode = settle(lambda v: pfet.by_current(l_um, per_um, v, zeros, self.page).vgs, np.full(1, 1.0), "the reference diode")
        return pfet.by_current(l_um, per_um, diode, zeros, self.page)

    def n2(self) -> Points:
        nfet, zeros = self.tables.get("nfet"), np.zeros(1)
        per_um = self.current / (2 * self.nfet.w_nm / 1000)
        l_um = self.nfet.l_nm / 1000
        ng = settle(lambda v: nfet.by_current(l_um, per_um, v, zeros, self.page).vgs, np.full(1, 0.6), "NG")
        return nfet.by_current(l_um, per_um, ng, zeros, self.page)

    def p2(self, rb_ohm: np.ndarray, ng: np.ndarray) -> Points:
        pfet = self.tables.get("pfet")
        drop = rb_ohm * self.current
        vds = np.clip(VDD - drop - ng, pfet.vds[0], pfet.vds[-1])
        return pfet.by_current(self.pfet.l_nm / 1000, self.current / (self.ratio * self.pfet.w_nm / 1000), vds, drop, self.page)


def reference_units(sizing: Sizing, scale: int) -> tuple[Size, Size]:
    """The reference's pfet unit, a pair finger, and its nfet unit, each at `scale` times the width and length."""
    pair = sizing.devices["pair"]
    return Size(FINGER_NM, round(pair.l_um * 1000), 1).times(scale), NFET.times(scale)


def solve_rb(branches: Branches) -> float:
    """Rb at the branches' page: VSG(P1) - VSG(P2) = I Rb, with P2's body on VDD, its source I Rb
    below it and its drain on the n diode N2."""
    diode, ng = branches.p1().vgs, branches.n2().vgs
    rb = float(settle(lambda r: np.asarray((diode - branches.p2(r, ng).vgs) / branches.current), np.full(1, 2e4), "Rb")[0])
    if rb <= 0:
        raise SizingError(f"no Rb: the reference's wide device needs {rb:.0f} ohm")
    return rb


def tt_branches(tables: Tables, sizing: Sizing, scale: int) -> Branches:
    pfet, nfet = reference_units(sizing, scale)
    return Branches(tables, pfet, nfet, RATIO, reference_current(sizing), np.array([tables.names().index("tt")]))


def loop_gains(branches: Branches, rb_ohm: float) -> np.ndarray:
    """The reference's positive loop gain at DC at each page: P2 degenerated by Rb (with its body on
    VDD) over the P1 diode, through the n mirror of one to one. Under 1 it has no unity crossing."""
    p1, p2 = branches.p1(), branches.p2(np.full(len(branches.page), rb_ohm), branches.n2().vgs)
    gm1, gm2 = p1.gm_id * branches.current, p2.gm_id * branches.current
    return np.asarray(gm2 / (1 + gm2 * (1 + p2.gmbs_gm) * rb_ohm) / gm1)


def reference_loop(tables: Tables, reference: ReferenceSizes, iref_a: float, page: int) -> float:
    branches = Branches(tables, reference.pfet, reference.nfet, reference.ratio, iref_a, np.array([page]))
    return float(loop_gains(branches, reference.rb_ohm)[0])


def tail_copies(sizing: Sizing) -> int:
    """The tail line's n copies: its diode is one tail unit, which carries a tail's share of a unit at
    any scale, and each copy carries half the reference current."""
    return round(2 * sizing.tail_a / UNITS / reference_current(sizing))


def sizes(tables: Tables, sizing: Sizing, scale: int = 1) -> tuple[ReferenceSizes, MirrorSizes]:
    """The reference at its own scale with Rb at tt (its segment length is set later from the model),
    and the mirror counts. The tail's scale is the one drawn in sizing."""
    copies = tail_copies(sizing)
    branches = tt_branches(tables, sizing, scale)
    reference = ReferenceSizes(
        float(branches.current), RATIO, branches.pfet, branches.nfet, round(solve_rb(branches), 1), RB_SEGMENTS, RB_W_NM, 0, 0.0,
        SWITCH_N, SWITCH_P, NFET, KEEPER,
    )
    follower = sizing.devices["follower"].unit
    precharge = Size(follower.w_nm // follower.nf, follower.l_nm, 1)
    return reference, MirrorSizes(copies, VCP_COPIES * VCP_COLUMNS, VCN_COPIES, VCN_STACK, VCP_STACK, VCP_COLUMNS, STACK, precharge)


# segment length

def segment_deck(kit: Kit) -> str:
    lines = ["* res_generic_nd segments of two lengths at tt", f".lib {kit.models} tt"]
    for name, length in (("a", 10), ("b", 30)):
        lines += [f"V{name} {name} 0 1", f"XR{name} {name} 0 0 sky130_fd_pr__res_generic_nd w={um(RB_W_NM)} l={length}"]
    lines += [".control", "op", "let ra = -1/i(va)", "let rb = -1/i(vb)", 'echo "segment ra $&ra"', 'echo "segment rb $&rb"', "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def segment_length(found: dict[str, float], rb_ohm: float, segments: int, grid_nm: int) -> int:
    """Length in nm of each of `segments` equal segments for Rb, from R = a + b l through l of 10 and 30 um."""
    per_um = (found["rb"] - found["ra"]) / 20
    if per_um <= 0:
        raise BiasError(f"segment calibration: resistance does not grow with length ({found['ra']:g} and {found['rb']:g} ohm)")
    length_um = 10 + (rb_ohm / segments - found["ra"]) / per_um
    if length_um <= 0:
        raise BiasError(f"segment calibration: no length gives {rb_ohm / segments:.0f} ohm a segment")
    return grid_nm * round(length_um * 1000 / grid_nm)


def segment_run(kit: Kit, work: Path) -> dict[str, float]:
    result = run(kit, work / "segment", segment_deck(kit), "segment.cir")
    return echoed(result.stdout, "segment", "segment calibration", ["ra", "rb"])


def with_segment(found: dict[str, float], reference: ReferenceSizes, grid_nm: int) -> ReferenceSizes:
    return replace(reference, rb_l_nm=segment_length(found, reference.rb_ohm, reference.rb_segments, grid_nm))


# levels and currents at every corner

@dataclass(frozen=True)
class Point:
    """One corner of the bias run. The transistor page is that of the corner, or tt at the same
    temperature for the passive corners hh and ll."""

    name: str
    page: str
    lib: str
    temp: float


def points() -> list[Point]:
    found = [Point(c.name, c.name, c.process, c.temp) for c in CORNERS]
    for lib in PASSIVE_LIBS:
        for suffix, temp in TEMPERATURES.items():
            page = f"tt_{suffix}" if suffix else "tt"
            found.append(Point(f"{lib}_{suffix}" if suffix else lib, page, lib, temp))
    return found


@dataclass(frozen=True)
class Loads:
    """Drain levels of the replica tail and buffer source at one corner, from the tool."""

    tail_drain: float
    source_drain: float
    z: float


@dataclass(frozen=True)
class Run:
    name: str
    iref_a: float
    tail_a: float
    buffer_a: float
    bias_a: float
    vcn: float
    vcp: float
    pt: float
    r2_ratio: float
    c2_ratio: float
    rb_off_a: float


FIGURES = ("iref", "tail", "buffer", "supply", "vcn", "vcp", "pt", "r2", "c2", "rleak")


# a temperature step over which a resistor of the kit's models reads as flat
FLAT_SHARE = 0.002
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
CARD = re.compile(
    rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{({NUMBER})\s*([-+]\s*\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s*\*\s*(\w+)\}}\s+"
    rf"tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})"
)


@dataclass(frozen=True)
class Card:
    """Temperature coefficients of the body of res_xhigh_po: tc1 = offset + slope times the sheet resistance."""

    offset: float
    slope: float
    tc2: float
    tnom: float
    sheets: dict[str, float]

    def factor(self, lib: str, temp: float) -> float:
        """R2 at temp over R2 at 27 C."""
        tc1 = self.offset + self.slope * self.sheets[lib]

        def scale(t: float) -> float:
            return 1 + tc1 * (t - self.tnom) + self.tc2 * (t - self.tnom) ** 2

        return scale(temp) / scale(27.0)


def r2_card(kit: Kit) -> Card:
    """The card of res_xhigh_po's body, read from the kit's models. ngspice keeps that body flat over
    temperature, because it is a voltage-dependent resistor, and takes no notice of the card's tc1 and tc2."""
    folder = kit.models.parent / "continuous"
    path = folder / "models_resistors.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise BiasError(f"cannot read {path}: {error.strerror}") from None
    start = text.find(".subckt  sky130_fd_pr__res_xhigh_po ")
    body = text[start : text.find(".ends", start)] if start >= 0 else ""
    found = CARD.search(body)
    if not found:
        raise BiasError(f"{path}: no temperature coefficients for the body of res_xhigh_po")
    offset, slope, sheet, tc2, tnom = found.groups()
    sheets = {}
    for lib, part in (("nom", "nom"), ("hh", "high"), ("ll", "low")):
        source = folder / f"parameters_res_{part}.spice"
        value = re.search(rf"\.param\s+{sheet}\s*=\s*\{{([\d.]+)\+corner_factor\*(-?[\d.]+)\}}", source.read_text() if source.is_file() else "")
        if not value:
            raise BiasError(f"{source}: no {sheet}")
        sheets[lib] = float(value.group(1)) + float(value.group(2))
    return Card(float(offset), float(slope.replace(" ", "")), float(tc2), float(tnom), sheets)


def replica(subckt: Subckt, name: str, size: Size, model: str, drain: str, gate: str, units: int) -> None:
    for k in range(units):
        subckt.devices.append(Mos(f"{name}{k}", model, drain, gate, "VDD", "VDD", size.w_nm, size.l_nm, size.nf))


def deck(kit: Kit, design: Design, lib: str, runs: list[tuple[Point, Loads]]) -> str:
    """The two cells at CODE 3 with EN high, a replica tail on VB1 and a replica buffer source on VBW,
    each drain held at the tool's level, and R2 and C2 samples; one operating point a temperature."""
    cells = [gm_reference.build(kit, design).subckt, bias_mirrors.build(kit, design).subckt]
    loads = Subckt("loads", ["VB1", "VBW", "TD", "SD", "VDD"])
    pfet = kit.device("pfet")
    replica(loads, "T", design.transconductor.tail, pfet, "TD", "VB1", 2)
    replica(loads, "S", design.buffer.source, pfet, "SD", "VBW", 2)
    first = runs[0][1]
    lines = [
        f"* gm_reference and bias_mirrors at {lib}",
        f".lib {kit.models} {lib}",
        write_spice([*cells, loads], "gyrator size (bias run)"),
        "VDD vdd 0 1.8",
        "VEN en 0 1.8",
        "VC1 c1 0 1.8",
        "VC0 c0 0 1.8",
        f"VREF ref 0 {design.bias[0].ref_v}",
        f"VZ z 0 {first.z}",
        f"VTD td 0 {first.tail_drain}",
        f"VSD sd 0 {first.source_drain}",
        "VLOAD vload 0 1.8",
        "XREF en pg ng su vdd 0 gm_reference",
        "XBIAS en c1 c0 pg ng su ref z w vb1 vb2 vb3 vb4 vbw vcn vcp vdd 0 bias_mirrors",
        f"VW w 0 {design.bias[0].ref_v}",
        "XLOADS vb1 vbw td sd vload loads",
        "VR2 r2 0 1",
        "XR2 r2 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20",
        "VC2 c2 0 dc 0 ac 1",
        # one Rb segment with both ends at VDD, as the chain sits with EN low
        "VRL rl 0 1.8",
        f"XRL rl rl 0 sky130_fd_pr__res_generic_nd w={um(design.reference.rb_w_nm)} l={um(design.reference.rb_l_nm)}",
        "XC2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40",
        ".control",
        "set num_threads=1",
    ]
    p1 = "@m.xref.xmp1.msky130_fd_pr__pfet_01v8[id]"
    for point, load in runs:
        tag = f"bias_{point.name}"
        lines += [
            f"option temp={point.temp:g}",
            f"alter vz dc = {load.z}",
            f"alter vtd dc = {load.tail_drain}",
            f"alter vsd dc = {load.source_drain}",
            "op",
            f"let iref = abs({p1})",
            "let tail = abs(i(vtd))",
            "let buffer = abs(i(vsd))",
            "let supply = abs(i(vdd))",
            "let vcn = v(vcn)",
            "let vcp = v(vcp)",
            "let pt = v(vbw)",
            "let r2 = abs(1/i(vr2))",
            f"let rleak = abs(i(vrl)) * {design.reference.rb_segments}",
        ]
        # an ac run leaves the op plot, and with it every vector let above
        lines += [f'echo "{tag} {name} $&{name}"' for name in FIGURES if name != "c2"]
        lines += ["ac lin 1 1e6 1e6", "let c2 = abs(imag(i(vc2)))", f'echo "{tag} c2 $&c2"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_run(text: str, point: Point) -> dict[str, float]:
    try:
        return echoed(text, f"bias_{point.name}", f"bias run at {point.name}", list(FIGURES))
    except SpiceError as error:
        raise BiasError(str(error)) from None


def bias_run(kit: Kit, design: Design, loads: dict[str, Loads], work: Path, tell: Callable[[str], None] = quiet) -> dict[str, Run]:
    """One ngspice run a model library, every temperature of it in turn, two runs at a time."""
    by_lib: dict[str, list[Point]] = {}
    for point in points():
        by_lib.setdefault(point.lib, []).append(point)

    def one(lib: str) -> dict[str, dict[str, float]]:
        chosen = by_lib[lib]
        text = deck(kit, design, lib, [(p, loads[p.page]) for p in chosen])
        result = run(kit, work / lib, text, f"bias_{lib}.cir")
        found = {p.name: read_run(result.stdout, p) for p in chosen}
        tell(f"{lib}: {', '.join(found)}")
        return found

    with ThreadPoolExecutor(WORKERS) as pool:
        found = {name: values for part in pool.map(one, by_lib) for name, values in part.items()}
    return with_r2_card(found, r2_card(kit))


def with_r2_card(found: dict[str, dict[str, float]], card: Card) -> dict[str, Run]:
    """Each point of the run, R2 taken from the card's temperature coefficients where ngspice reads it flat."""
    nominal = found["tt"]
    named = {p.name: p for p in points()}
    runs = {}
    for name, v in found.items():
        point = named[name]
        lib = point.lib if point.lib in PASSIVE_LIBS else "tt"
        ratio = v["r2"] / nominal["r2"]
        base = found[lib]["r2"] / nominal["r2"]
        flat = abs(ratio / base - 1) < FLAT_SHARE
        if flat and point.temp != 27.0:
            ratio = base * card.factor(lib if lib in PASSIVE_LIBS else "nom", point.temp)
        runs[name] = Run(name, v["iref"], v["tail"], v["buffer"], v["supply"], v["vcn"], v["vcp"], v["pt"], ratio, v["c2"] / nominal["c2"], v["rleak"])
    return runs


def tool_loads(tables: Tables, sizing: Sizing, levels: Levels) -> dict[str, Loads]:
    """The replica drains at each corner's tool levels, middle code."""
    op = operate(tables, sizing, levels)
    grid = Grid(tables.names())
    found = {}
    for page, name in enumerate(grid.corners):
        entry = page * len(CODES) + MIDDLE_CODE
        assert op.buffer is not None
        found[name] = Loads(
            round(VDD - float(op.vds["tail"][entry]), 4), round(float(op.buffer.x[entry]), 4), round(float(levels.z[page]), 4)
        )
    return found


# the reference current of the bias run at tt against the tables' aim
REFERENCE_BOUND = 0.05


def reference_check(simulated_a: float, aimed_a: float) -> str | None:
    """None when the simulated reference current at tt is within REFERENCE_BOUND of the tables' aim."""
    error = simulated_a / aimed_a - 1
    if abs(error) <= REFERENCE_BOUND:
        return None
    return f"the reference current at tt reads {simulated_a * 1e6:.3f} uA in ngspice against {aimed_a * 1e6:.3f} uA from the tables ({100 * error:+.1f}%)"


# the fbvdba again, with the bias cells' own currents and levels

@dataclass(frozen=True)
class Biased:
    """The fbvdba's budgets with the reference's currents and the generated gate levels, and Leq
    at the middle code at each point of the bias run."""

    budgets: list[Budget]
    leq_h: dict[str, float]
    gm: dict[str, float]


def at_point(tables_folder: Path, sizing: Sizing, ref: float, found: Run, page: str) -> tuple[Sizing, Levels, Tables]:
    tables = Tables(tables_folder, (corner_named(page),))
    scaled = replace(sizing, tail_a=found.tail_a, buffer_a=found.buffer_a)
    z = z_levels(tables, scaled, ref)
    return scaled, Levels(ref, z, np.array([found.vcn]), np.array([found.vcp])), tables


def slice_gm(tables_folder: Path, sizing: Sizing, target: Target, ref: float, corner: str, tail_a: float, vcn: float, vcp: float) -> float:
    """The tool's gm of one slice at the middle code, for a tail current and cascode levels met in a bench."""
    found = Run(corner, 0.0, tail_a, sizing.buffer_a, 0.0, vcn, vcp, 0.0, 1.0, 1.0, 0.0)
    scaled, levels, tables = at_point(tables_folder, sizing, ref, found, corner)
    figured = figures(operate(tables, scaled, levels), scaled, target, levels, Grid([corner]), tables)
    return float(figured.gm[MIDDLE_CODE]) / (MIDDLE_CODE + 1)


# the target's window of Leq at the middle code: the leq_mid row is 150 to 250 uH about 200 uH
LEQ_WINDOW = 0.25


def leq_budgets(leq_uh: dict[str, float], target: Target) -> list[Budget]:
    """Leq at the middle code within the target's window at each transistor corner, with nominal passives."""
    low, high = target.leq_uh * (1 - LEQ_WINDOW), target.leq_uh * (1 + LEQ_WINDOW)
    found = []
    for corner in CORNERS:
        value = leq_uh.get(corner.name, math.nan)
        if not math.isfinite(value):
            raise BiasError(f"no Leq at the middle code at {corner.name}")
        found.append(Budget("Leq at the middle code", "uH", low, value, corner.name, MIDDLE_CODE, "nominal passives, least"))
        found.append(Budget("Leq at the middle code", "uH", high, value, corner.name, MIDDLE_CODE, "nominal passives, greatest", most=True))
    return found


def biased(
    tables_folder: Path, sizing: Sizing, target: Target, ref: float, runs: dict[str, Run], reference: ReferenceSizes, tell: Callable[[str], None] = quiet
) -> Biased:
    chosen: dict[str, list[Budget]] = {}
    leq: dict[str, float] = {}
    gm: dict[str, float] = {}
    for point in points():
        tell(point.name)
        found = runs[point.name]
        scaled, levels, tables = at_point(tables_folder, sizing, ref, found, point.page)
        scaled = replace(scaled, r2_ohm=sizing.r2_ohm * found.r2_ratio, c2_f=sizing.c2_f * found.c2_ratio)
        op = operate(tables, scaled, levels)
        figured: Figures = figures(op, scaled, target, levels, Grid([point.page]), tables)
        leq[point.name] = float(figured.leq[MIDDLE_CODE])
        gm[point.name] = float(figured.gm[MIDDLE_CODE])
        if point.lib in PASSIVE_LIBS:
            continue
        # budgets at nominal passives, as the sizing holds them
        nominal = replace(scaled, r2_ohm=sizing.r2_ohm, c2_f=sizing.c2_f)
        figured = figures(op, nominal, target, levels, Grid([point.name]), tables)
        for budget in budgets(figured, target, levels, sizing.r2_ohm, found.bias_a):
            chosen.setdefault(budget.name, []).append(budget)
        gain = reference_loop(tables, reference, found.iref_a, 0)
        chosen.setdefault("reference loop gain", []).append(Budget("reference loop gain", "", 1.0, gain, point.name, 0, "positive, none crosses 1", most=True))
    chosen["Leq at the middle code"] = leq_budgets({name: value * 1e6 for name, value in leq.items()}, target)
    return Biased([worst(found) for found in chosen.values()], leq, gm)


# off current with EN low

def code_bits(code: int) -> tuple[float, float]:
    return (VDD if code & 2 else 0.0), (VDD if code & 1 else 0.0)


def off_levels(design: Design, code: int) -> dict[str, dict[str, float]]:
    """Every net of both cells with EN low. An inner node of a logic stack with both of its
    devices off is taken at VSS, which puts the whole drop across one device."""
    high, low = VDD, 0.0
    ref = design.bias[0].ref_v
    reference = {"EN": low, "ENB": high, "PG": high, "NG": low, "RS": high, "SU": high, "SX": low, "VDD": high, "VSS": low}
    reference.update({f"R{k}": high for k in range(1, design.reference.rb_segments)})
    code1, code0 = code_bits(code)
    n0 = high if code1 == low and code0 == low else low
    mirrors = {
        "EN": low, "ENB": high, "CODE1": code1, "CODE0": code0, "N0": n0, "T1": high - n0, "NR": high if code1 == low else low,
        "B2": high, "B3": high, "B4": high, "O2": low, "O3": low, "O4": low, "A2": low, "A3": low, "A4": low, "A5": low,
        "PG": high, "NG": low, "VBW": high, "VCN": low, "VCP": high, "QN": low, "QP": high, "REF": ref, "Z": high, "ZS": high, "W": ref,
        "SU": high, "SUB": low, "VOK": low, "CB": high, "FAR": high, "FX": high, "NEAR": low, "HW": high, "HX1": low, "HX2": low,
        "HWB": low, "HZ": low, "HZX": low, "NL": low, "VDD": high, "VSS": low,
    }
    mirrors.update({net: high for net in bias_mirrors.SLICE_GATES})
    mirrors.update({f"SN{k}": low for k in range(1, design.mirrors.vcn_stack)})
    mirrors.update({f"SP{k}": high for k in range(1, design.mirrors.vcp_stack)})
    return {gm_reference.NAME: reference, bias_mirrors.NAME: mirrors}


@dataclass(frozen=True)
class Leak:
    cell: str
    device: str
    vds: float
    current_a: float


def leaks(kit: Kit, design: Design, tables: Tables, page: int, code: int) -> list[Leak]:
    """Drain current of every device of both cells at VGS = 0 and its own VDS, from the tables."""
    levels = off_levels(design, code)
    models = {kit.device("nfet"): "nfet", kit.device("pfet"): "pfet"}
    found = []
    for cell in (gm_reference.build(kit, design).subckt, bias_mirrors.build(kit, design).subckt):
        level = levels[cell.name]
        for device in cell.devices:
            missing = [net for net in (device.drain, device.gate, device.source) if net not in level]
            if missing:
                raise BiasError(f"{cell.name}: {device.name}: no level with EN low for {', '.join(missing)}")
            kind = models[device.model]
            drain, gate, source = level[device.drain], level[device.gate], level[device.source]
            if kind == "pfet":
                drain, gate, source = VDD - drain, VDD - gate, VDD - source
            low, top = min(drain, source), max(drain, source)
            vds = top - low
            if gate - low > ON_V:
                if vds > LEAST_VDS_V:
                    raise BiasError(f"{cell.name}: {device.name} conducts with EN low ({vds:.2f} V across it, gate {gate - low:.2f} V on)")
                continue
            if vds < LEAST_VDS_V:
                continue
            table = tables.get(kind)
            point = table.at_vgs(device.l / 1000, 0.0, vds, min(low, table.vsb[-1]), page)
            found.append(Leak(cell.name, device.name, vds, float(point.id_per_um[0]) * device.w / 1000))
    # Rb sits at VDD with EN low, so its junctions to the substrate leak too
    found.append(Leak(gm_reference.NAME, "Rb junctions", VDD, design.reference.rb_off_a))
    # WHOLD holds W at REF and the follower holds X at W, so REF feeds the W- buffer's shunt at VGS = VDS = REF
    ref, shunt, nfet = design.bias[0].ref_v, design.buffer.shunt, tables.get("nfet")
    point = nfet.at_vgs(shunt.l_nm / 1000, ref, ref, 0.0, page)
    found.append(Leak(fbvdba.NAME, "W- buffer's shunt from REF", ref, float(point.id_per_um[0]) * UNITS * shunt.w_nm / 1000))
    return found


def off_current(kit: Kit, design: Design, tables: Tables, corner: str = OFF_CORNER) -> dict[int, list[Leak]]:
    if corner not in tables.names():
        raise BiasError(f"the off current is taken at {corner}, which is not among the corners")
    page = tables.names().index(corner)
    return {code: leaks(kit, design, tables, page, code) for code in CODES}


def largest(currents: dict[int, list[Leak]]) -> tuple[int, float]:
    """The code with the largest summed off current, the first of equals."""
    totals = {code: sum(leak.current_a for leak in found) for code, found in currents.items()}
    if not totals:
        raise BiasError("no code to sum")
    code = max(totals, key=lambda c: (totals[c], -c))
    return code, totals[code]


# the specification's shutdown current at ff and 85 C; the two bias cells alone must leave room below it
SHUTDOWN_A = 200e-9


def shutdown_budget(currents: dict[int, list[Leak]]) -> Budget:
    code, total = largest(currents)
    return Budget("shutdown current (bias cells and the W hold)", "nA", SHUTDOWN_A * 1e9, total * 1e9, OFF_CORNER, code, most=True)


def report(design: Design, runs: dict[str, Run], checked: Biased, currents: dict[int, list[Leak]]) -> str:
    ref, mirrors = design.reference, design.mirrors
    segment_ohm = ref.rb_ohm / ref.rb_segments
    lines = [
        "gm reference and mirrors",
        f"  reference current {ref.current_a * 1e6:.3f} uA a branch (one pair finger at the pair's density), ratio {ref.ratio}",
        f"  Rb {ref.rb_ohm / 1e3:.2f} kOhm at tt as {ref.rb_segments} segments of {um(ref.rb_w_nm)} by {um(ref.rb_l_nm)} um n+ diffusion "
        f"({segment_ohm:.0f} ohm each)",
        f"  tail line: {mirrors.tail_copies} n copies into one tail unit; VBW is the tail line; "
        f"VCN: {mirrors.vcn_copies} p copies over {mirrors.vcn_stack} stacked devices; VCP: {mirrors.vcp_copies} n copies under {mirrors.vcp_columns} columns of {mirrors.vcp_stack}",
        "",
        "  point      Iref (uA)  tail (uA)  buffer (uA)  bias (uA)  VCN (V)  VCP (V)  gm (uS)  Leq (uH)",
    ]
    for point in points():
        found = runs[point.name]
        lines.append(
            f"  {point.name:<10} {found.iref_a * 1e6:9.3f} {found.tail_a * 1e6:10.3f} {found.buffer_a * 1e6:12.3f} {found.bias_a * 1e6:10.2f} "
            f"{found.vcn:8.3f} {found.vcp:8.3f} {checked.gm[point.name] * 1e6:8.2f} {checked.leq_h[point.name] * 1e6:9.1f}"
        )
    lines += [
        "",
        "  Leq at the middle code (uH), passives against temperature; R2 follows its model card's tc1 and tc2,",
        "  which ngspice leaves out of the body of res_xhigh_po:",
        "  passives      -40 C     27 C     85 C",
    ]
    for label, lib in (("nominal", "tt"), ("high (hh)", "hh"), ("low (ll)", "ll")):
        names = [f"{lib}_cold", lib, f"{lib}_hot"]
        lines.append(f"  {label:<10}" + "".join(f"{checked.leq_h[name] * 1e6:9.1f}" for name in names))
    lines += ["", "  budget with the bias cells' own currents and levels   worst at            value        limit       margin"]
    for b in [*checked.budgets, shutdown_budget(currents)]:
        name = f"{b.name} ({b.where})" if b.where else b.name
        verdict = "" if b.passed else "  FAILS"
        lines.append(f"  {name:<52} {b.corner + ', code ' + str(b.code):<16} {b.value:12.4g} {b.limit:12.4g} {b.margin:12.4g}{verdict}")
    lines += ["", f"  off current with EN low at {OFF_CORNER}, both cells and the W buffer's shunt that REF feeds (devices from the tables, Rb's junctions from the bias run):"]
    for code, leaked in currents.items():
        total = sum(leak.current_a for leak in leaked)
        top = max(leaked, key=lambda leak: leak.current_a)
        lines.append(f"    code {code}: {total * 1e9:.3f} nA over {len(leaked)} devices, the largest {top.cell} {top.device} at {top.current_a * 1e9:.3f} nA")
    return "\n".join(lines) + "\n"
