"""Sizing of the transconductor, its Z output stages and the W buffer from the gm/ID tables, and the budgets they bear.

The devices are sized at tt for the middle code. Every budget is then checked at
all 11 corners and all four codes from operating points found in the tables, with
the bias currents taken as ideal and equal at every corner.
"""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from gyrator import bench
from gyrator.corners import CORNERS, Corner
from gyrator.design import CODES, FINGER_NM, MIDDLE_CODE, SLICES, UNITS, VDD, Size
from gyrator.gmid.lookup import Points, Table, Tables, inside
from gyrator.gmid.tables import TableError
from gyrator.sizing import stability
from gyrator.sizing import buffer as buffers
from gyrator.sizing.stability import PM_LIMIT_DEG
from gyrator.sizing.target import Target

# every transistor keeps this much drain-source voltage above 2/(gm/ID)
MARGIN_LIMIT_V = 0.05
# REF and the cascode gate levels are placed for this much at their worst corner
MARGIN_DESIGN_V = 0.1
RZ_C2_LIMIT_S = 100e-6
# the output lengths grow until Rz C2 holds this multiple of its limit at every corner and code
RZ_C2_DESIGN = 1.5
# the excess delay is held to this share of its limit, because the estimate reads 24 to 32% under .ac
DELAY_DESIGN = 0.6
# Rw at most this share of R2
RW_SHARE = 0.05
# share of the target's supply current spent by the tails and the z- branches at the top code
SUPPLY_SHARE = 0.4
# the search takes the reference and mirrors at the plan's first estimate; the bias run then
# checks the supply with their own current at every corner
BIAS_CURRENT_A = 20e-6
# R2 steps down the E12 series from the target's Req until every budget holds
R2_STEPS = (1.0, 0.82, 0.68, 0.56, 0.47, 0.39, 0.33, 0.27, 0.22)
TAIL_L_UM, TAIL_GM_ID = 1.0, 13.0
PAIR_L_UM, PAIR_GM_ID = 1.0, 12.0
NMIRROR_GM_ID, NCASCODE_GM_ID = 10.0, 12.0
# the p side runs at higher gm/ID: its gate levels sit low, and VCP must stay inside the supply
PMIRROR_GM_ID, PCASCODE_GM_ID = 12.0, 16.0
# a cascode gate level stays this far inside the supply, so that a device of the bias generator can hold it
BIAS_RAIL_V = 0.15
WIDTH_STEP_NM = 10
ITERATIONS = 30
SETTLED_V = 1e-6
REF_STEPS = 4
# table device and body of the input pair (an lvt pair has each slice's well on its common source), and its W buffer
INPUTS = {"pfet_01v8": ("pfet", "VDD", "follower"), "pfet_01v8_lvt": ("pfet_lvt", "source", "class_ab")}


@dataclass(frozen=True)
class Shape:
    """Lengths of the output devices: the core's n mirror (also the bottom of the n cascode), the n cascode, the p mirror and the p cascode.

    The n mirror and the p mirror sit in the signal path, so their lengths set the excess
    delay; the p cascodes of the Y and Z sides cancel in it, so the p cascode can be long."""

    mirror_l_um: float
    ncascode_l_um: float
    pmirror_l_um: float
    pcascode_l_um: float

    def describe(self) -> str:
        return (
            f"n mirror {self.mirror_l_um:g} um, n cascode {self.ncascode_l_um:g} um, "
            f"p mirror {self.pmirror_l_um:g} um, p cascode {self.pcascode_l_um:g} um"
        )


# tried in this order at each R2; the first that holds every budget is kept. The p cascode is short:
# its gate and source capacitance is the second pole of the Z stage's diode loop (DR17)
SHAPES = (
    Shape(1.0, 2.0, 1.0, 1.0),
    Shape(1.0, 3.0, 1.0, 1.0),
    Shape(1.0, 4.0, 1.0, 1.0),
    Shape(1.5, 4.0, 1.0, 1.0),
    Shape(1.0, 6.0, 1.0, 1.0),
    Shape(1.0, 4.0, 1.5, 1.0),
    Shape(1.0, 6.0, 1.5, 1.0),
    Shape(1.0, 4.0, 1.0, 1.5),
    Shape(1.0, 6.0, 1.5, 1.5),
    Shape(2.0, 6.0, 1.5, 1.5),
    Shape(2.0, 6.0, 2.0, 2.0),
)


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    table: str
    unit: Size

    @property
    def total_w_um(self) -> float:
        """Width of all units together, which the tables' figures per um take."""
        return UNITS * self.unit.w_nm / 1000

    @property
    def l_um(self) -> float:
        return self.unit.l_nm / 1000


@dataclass(frozen=True)
class Sizing:
    input: str
    tail_a: float
    r2_ohm: float
    c2_f: float
    devices: dict[str, Device]
    cz_f: float = 0.0
    buffer_a: float = 0.0
    cy_f: float = 0.0
    cx_f: float = 0.0

    def follower(self) -> buffers.Follower:
        d = self.devices
        if not all(role in d for role in ("follower", "shunt", "source")):
            raise SizingError("the design has no flipped voltage follower")
        def part(role: str) -> buffers.Part:
            return buffers.Part(d[role].total_w_um, d[role].l_um)

        return buffers.Follower(part("follower"), part("shunt"), part("source"), self.buffer_a)


def bias(table: Table, device: Device, current: np.ndarray, vds: np.ndarray, vsb: np.ndarray, page: np.ndarray) -> Points:
    return table.by_current(device.l_um, current / device.total_w_um, inside(vds, table.vds), inside(vsb, table.vsb), page)


def settle(update: Callable[[np.ndarray], np.ndarray], start: np.ndarray, what: str) -> np.ndarray:
    """Fixed point of a node voltage, to SETTLED_V within ITERATIONS steps or an error."""
    value = start
    for _ in range(ITERATIONS):
        following = np.asarray(update(value))
        if np.max(np.abs(following - value)) < SETTLED_V:
            return following
        value = following
    raise SizingError(f"{what} did not settle within {ITERATIONS} steps")


@dataclass(frozen=True)
class Grid:
    """Every (corner, code) pair, the codes of one corner together."""

    corners: list[str]

    @property
    def page(self) -> np.ndarray:
        return np.repeat(np.arange(len(self.corners)), len(CODES))

    @property
    def slices(self) -> np.ndarray:
        return np.tile(np.arange(1, SLICES + 1, dtype=float), len(self.corners))

    @property
    def codes(self) -> np.ndarray:
        return np.tile(np.array(CODES), len(self.corners))

    def spread(self, per_corner: np.ndarray) -> np.ndarray:
        return np.repeat(per_corner, len(CODES))

    def label(self, entry: int) -> tuple[str, int]:
        return self.corners[entry // len(CODES)], entry % len(CODES)


@dataclass(frozen=True)
class Levels:
    """REF is one value for every corner; Z and the cascode gate levels follow the corner."""

    ref: float
    z: np.ndarray
    vcn: np.ndarray
    vcp: np.ndarray


@dataclass
class Operating:
    """Every device at every corner and code: drain-source voltage (magnitude) and bias point."""

    vds: dict[str, np.ndarray] = field(default_factory=dict)
    points: dict[str, Points] = field(default_factory=dict)
    nodes: dict[str, np.ndarray] = field(default_factory=dict)
    gains: dict[str, np.ndarray] = field(default_factory=dict)
    buffer: buffers.FollowerPoint | None = None

    def margin(self, role: str) -> np.ndarray:
        return np.asarray(self.vds[role] - 2 / self.points[role].gm_id)

    def gds(self, role: str, device: Device) -> np.ndarray:
        return np.asarray(self.points[role].gds_per_um * device.total_w_um)


# the devices of the z- half; the z+ half is the same by symmetry
ROLES = ("tail", "pair", "diode", "out_z", "out_y", "ncas_z", "pmir_z", "pmir_y", "pcas_z", "pcas_y")
BUFFER_ROLES = ("follower", "shunt", "source")


def operate(tables: Tables, sizing: Sizing, levels: Levels) -> Operating:
    """Operating point of each device at each corner and code, each node found by fixed-point iteration."""
    d = sizing.devices
    grid = Grid(tables.names())
    page = grid.page
    table = {role: tables.get(device.table) for role, device in d.items()}
    count = len(page)
    zeros = np.zeros(count)
    device_current = np.full(count, sizing.tail_a / 2)
    branch = grid.slices * device_current
    body_on_vdd = INPUTS[sizing.input][1] == "VDD"
    z, vcn, vcp = grid.spread(levels.z), grid.spread(levels.vcn), grid.spread(levels.vcp)
    op = Operating()

    def at(role: str, current: np.ndarray, vds: np.ndarray, vsb: np.ndarray) -> Points:
        return bias(table[role], d[role], current, vds, vsb, page)

    xa = settle(lambda v: at("mirror", branch, v, zeros).vgs, np.full(count, 0.7), "XA")
    op.points["diode"], op.vds["diode"] = at("mirror", branch, xa, zeros), xa

    def pair_vsb(source: np.ndarray) -> np.ndarray:
        return np.asarray(VDD - source) if body_on_vdd else zeros

    def pair(source: np.ndarray) -> np.ndarray:
        return np.asarray(levels.ref + at("pair", device_current, source - xa, pair_vsb(source)).vgs)

    source = settle(pair, np.full(count, levels.ref + 1.0), "the pair's source")
    op.points["pair"], op.vds["pair"] = at("pair", device_current, source - xa, pair_vsb(source)), source - xa
    op.vds["tail"] = VDD - source
    op.points["tail"] = at("tail", np.full(count, sizing.tail_a), op.vds["tail"], zeros)

    # Y is the diode node of the p cascode mirror: the gate of both lower p devices
    def p_top(drain: np.ndarray) -> Callable[[np.ndarray], np.ndarray]:
        return lambda top: vcp + at("pcascode", branch, top - drain, VDD - top).vgs

    def y_side(y: np.ndarray) -> np.ndarray:
        top = settle(p_top(y), np.full(count, VDD - 0.4), "the Y cascode's source")
        return np.asarray(VDD - at("pmirror", branch, VDD - top, zeros).vgs)

    y = settle(y_side, np.full(count, VDD - 1.0), "Y")
    tops = {"y": settle(p_top(y), np.full(count, VDD - 0.4), "the Y cascode's source")}
    tops["z"] = settle(p_top(z), tops["y"], "the Z cascode's source")
    for side, drain in (("y", y), ("z", z)):
        op.points[f"pcas_{side}"] = at("pcascode", branch, tops[side] - drain, VDD - tops[side])
        op.vds[f"pcas_{side}"] = tops[side] - drain
        op.points[f"pmir_{side}"] = at("pmirror", branch, VDD - tops[side], zeros)
        op.vds[f"pmir_{side}"] = VDD - tops[side]

    foot = settle(lambda f: vcn - at("ncascode", branch, z - f, f).vgs, np.full(count, 0.3), "the Z cascode's foot")
    op.points["ncas_z"], op.vds["ncas_z"] = at("ncascode", branch, z - foot, foot), z - foot
    op.points["out_z"], op.vds["out_z"] = at("mirror", branch, foot, zeros), foot
    op.points["out_y"], op.vds["out_y"] = at("mirror", branch, y, zeros), y

    op.nodes = {"xa": xa, "source": source, "y": y, "top_z": tops["z"], "foot_z": foot, "top_y": tops["y"]}

    # mirror gains from the drain voltages that differ between input and output devices
    def copied(role: str, vgs: np.ndarray, vds: np.ndarray) -> np.ndarray:
        found = table[role].at_vgs(d[role].l_um, vgs, inside(vds, table[role].vds), zeros, page)
        return np.asarray(found.id_per_um * d[role].total_w_um)

    diode_current = copied("mirror", xa, xa)
    op.gains["z"] = copied("mirror", xa, foot) / diode_current
    op.gains["y"] = copied("mirror", xa, y) / diode_current
    vsg = VDD - y
    op.gains["p"] = copied("pmirror", vsg, VDD - tops["z"]) / copied("pmirror", vsg, VDD - tops["y"])

    quiet = sizing.follower().point(tables.get("nfet"), tables.get("pfet"), np.full(count, levels.ref), np.full(count, sizing.buffer_a), page)
    op.buffer = quiet
    for role in BUFFER_ROLES:
        op.vds[role] = {"follower": quiet.x - levels.ref, "shunt": np.full(count, levels.ref), "source": VDD - quiet.x}[role]
        op.points[role] = getattr(quiet, role)
    return op


@dataclass(frozen=True)
class Figures:
    """What the budgets read, an entry for each corner and code (Grid order)."""

    grid: Grid
    gm: np.ndarray
    rz: np.ndarray
    rz_c2: np.ndarray
    gain: np.ndarray
    margins: dict[str, np.ndarray]
    z_range: np.ndarray
    z_window: tuple[np.ndarray, np.ndarray]
    current: np.ndarray
    rw: np.ndarray
    beta: np.ndarray
    tau: np.ndarray
    leq: np.ndarray
    w_range: np.ndarray
    w_range_thd: np.ndarray
    z_range_thd: np.ndarray
    loops: dict[str, stability.Estimate] = field(default_factory=dict)

    def at(self, corner: str, code: int) -> int:
        return self.grid.corners.index(corner) * len(CODES) + code


def cascode_resistance(gds_low: np.ndarray, gds_high: np.ndarray, gm_high: np.ndarray) -> np.ndarray:
    """Output resistance of a cascode: ro1 + ro2 + (gm2 + gmbs2) ro1 ro2."""
    r_low, r_high = 1 / gds_low, 1 / gds_high
    return np.asarray(r_low + r_high + gm_high * r_low * r_high)


THD_PORT_V = 0.1


def code_leq(target: Target, code: int) -> float:
    """The target's Leq at a code: gm steps with the number of slices turned on."""
    return target.leq_uh * 1e-6 * (MIDDLE_CODE + 1) / (code + 1)


def port_current(target: Target, code: int, thd: bool = False) -> float:
    """Peak port current at the binding benches (the wake drive at every code, the sine at the middle code), or at the thd point."""
    if thd:
        return buffers.port_current(THD_PORT_V, target.sine_mhz * 1e6, code_leq(target, MIDDLE_CODE))
    frequencies = [target.wake_mhz] + ([target.sine_mhz] if code == MIDDLE_CODE else [])
    return max(buffers.port_current(target.port_mv * 1e-3, f * 1e6, code_leq(target, code)) for f in frequencies)


def w_swing(target: Target, r2_ohm: float, code: int, thd: bool = False) -> float:
    """Peak swing of W: the port current times R2, which is R2/(w Leq) times the port voltage."""
    return port_current(target, code, thd) * r2_ohm


def buffer_current(target: Target) -> float:
    """Quiescent current of the W buffer: PEAK_SHARE times the largest peak port current of the binding benches."""
    return buffers.PEAK_SHARE * max(port_current(target, code) for code in CODES)


def range_margin(level: np.ndarray, swing: np.ndarray, low: np.ndarray, high: np.ndarray) -> np.ndarray:
    """How far a node swinging by swing about level stays inside [low, high], on its nearer side."""
    return np.asarray(np.minimum(level - swing - low, high - level - swing))


def core_delay(op: Operating, sizing: Sizing, grid: Grid) -> np.ndarray:
    """Excess delay of the transconductor from IN to the z- current, the mean of its two paths.

    The B side reaches Z through the n mirror (XB) and the n cascode; the A side through
    XA, the Y node of the p mirror and the p cascode on Z. The p cascode of the Y side
    puts a zero where the one on the Z side puts a pole, so the two cancel."""
    d = sizing.devices
    p = op.points
    branch = grid.slices * sizing.tail_a / 2

    def gate(role: str, device: str) -> np.ndarray:
        return np.asarray(p[role].cgg_per_um * d[device].total_w_um)

    def drain(role: str, device: str) -> np.ndarray:
        return np.asarray(p[role].drain_per_um * d[device].total_w_um)

    def gm(role: str) -> np.ndarray:
        return np.asarray(p[role].gm_id * branch)

    x = (3 * gate("diode", "mirror") + drain("diode", "mirror") + SLICES * p["pair"].drain_per_um * d["pair"].total_w_um) / gm("diode")
    y = (2 * gate("pmir_y", "pmirror") + drain("pcas_y", "pcascode") + drain("out_y", "mirror") + sizing.cy_f) / gm("pmir_y")

    def cascode(role: str, below: str, below_device: str, device: str) -> np.ndarray:
        # the cascode's own source junction is taken as large as its drain junction
        c = drain(below, below_device) + (p[role].cgs_per_um + p[role].capbd_per_um) * d[device].total_w_um
        return np.asarray(c / (gm(role) * (1 + p[role].gmbs_gm)))

    foot = cascode("ncas_z", "out_z", "mirror", "ncascode")
    top_z = cascode("pcas_z", "pmir_z", "pmirror", "pcascode")
    top_y = cascode("pcas_y", "pmir_y", "pmirror", "pcascode")
    return np.asarray(x + (foot + y + top_z - top_y) / 2)


def buffer_range(sizing: Sizing, tables: Tables, levels: Levels, grid: Grid, swing: np.ndarray, current: np.ndarray) -> np.ndarray:
    """Least drain-source margin of the follower and its current source at the two peaks of a W swing:
    W low while the buffer sinks the peak current, W high while it sources it.

    The shunt device may leave saturation at the low peak, because the loop raises its gate
    until it sinks the current; the loop holds as long as the follower stays saturated. The
    follower cannot source more than its quiescent current."""
    follower = sizing.follower()
    nfet, pfet = tables.get("nfet"), tables.get("pfet")
    least = np.full(len(swing), np.inf)
    for sign in (-1, 1):
        point = follower.point(nfet, pfet, levels.ref + sign * swing, sizing.buffer_a - sign * current, grid.page)
        least = np.minimum(least, np.minimum(point.margins["follower"], point.margins["source"]))
    return np.asarray(np.where(current >= sizing.buffer_a, -np.inf, least))


def figures(op: Operating, sizing: Sizing, target: Target, levels: Levels, grid: Grid, tables: Tables) -> Figures:
    d = sizing.devices
    branch = grid.slices * sizing.tail_a / 2
    # the B side reaches Z through the n mirror, the A side through Y and the p mirror
    mirror = (op.gains["z"] + op.gains["y"] * op.gains["p"]) / 2
    gm = grid.slices * op.points["pair"].gm_id * sizing.tail_a / 2 * mirror

    def gm_total(role: str) -> np.ndarray:
        return np.asarray(op.points[role].gm_id * branch * (1 + op.points[role].gmbs_gm))

    r_n = cascode_resistance(op.gds("out_z", d["mirror"]), op.gds("ncas_z", d["ncascode"]), gm_total("ncas_z"))
    r_p = cascode_resistance(op.gds("pmir_z", d["pmirror"]), op.gds("pcas_z", d["pcascode"]), gm_total("pcas_z"))
    rz = r_n * r_p / (r_n + r_p)

    assert op.buffer is not None
    rw, beta, tau_buffer, _ = sizing.follower().small_signal(op.buffer)
    tau = core_delay(op, sizing, grid) + tau_buffer
    leq = (sizing.r2_ohm + rw) * (sizing.c2_f + sizing.cz_f) / (gm * beta)

    codes = [int(code) for code in grid.codes]
    w = np.array([w_swing(target, sizing.r2_ohm, code) for code in codes])
    w_thd = np.array([w_swing(target, sizing.r2_ohm, code, thd=True) for code in codes])
    low = op.nodes["foot_z"] + 2 / op.points["ncas_z"].gm_id
    high = op.nodes["top_z"] - 2 / op.points["pcas_z"].gm_id
    z_range = range_margin(grid.spread(levels.z), w / beta, low, high)
    z_range_thd = range_margin(grid.spread(levels.z), w_thd / beta, low, high)
    w_range = buffer_range(sizing, tables, levels, grid, w, np.array([port_current(target, code) for code in codes]))
    w_range_thd = buffer_range(sizing, tables, levels, grid, w_thd, np.array([port_current(target, code, thd=True) for code in codes]))
    current = grid.slices * sizing.tail_a * 2 + sizing.buffer_a
    margins = {role: op.margin(role) for role in ROLES + BUFFER_ROLES}
    return Figures(
        grid, gm, rz, rz * (sizing.c2_f + sizing.cz_f), gm * rz, margins, z_range, (low, high), current,
        rw, beta, tau, leq, w_range, w_range_thd, z_range_thd, loops(op, sizing, grid, gm, beta, rz, rw, tau),
    )


def loops(
    op: Operating, sizing: Sizing, grid: Grid, gm: np.ndarray, beta: np.ndarray, rz: np.ndarray, rw: np.ndarray, tau: np.ndarray
) -> dict[str, stability.Estimate]:
    """The Z stage's diode loop, the W buffer's loop and the port's loop at every corner and code."""
    d, p = sizing.devices, op.points
    branch = grid.slices * sizing.tail_a / 2

    def width(device: str) -> float:
        return d[device].total_w_um

    def gm_of(role: str, current: np.ndarray) -> np.ndarray:
        return np.asarray(p[role].gm_id * current)

    def gds(role: str, device: str) -> np.ndarray:
        return op.gds(role, d[device])

    # diode loop
    cascode = gm_of("pcas_y", branch) * (1 + p["pcas_y"].gmbs_gm) + gds("pcas_y", "pcascode")
    g_y = gds("out_y", "mirror") + gds("pcas_y", "pcascode") * gds("pmir_y", "pmirror") / cascode
    c_y = (
        2 * p["pmir_y"].cgg_per_um * width("pmirror") + p["pcas_y"].drain_per_um * width("pcascode")
        + p["out_y"].drain_per_um * width("mirror") + sizing.cy_f
    )
    # the cascode's own source junction is taken as large as its drain junction
    c_top = p["pmir_y"].drain_per_um * width("pmirror") + (p["pcas_y"].cgs_per_um + p["pcas_y"].capbd_per_um) * width("pcascode")
    diode = stability.diode_loop(gm_of("pmir_y", branch), gds("pmir_y", "pmirror"), g_y, c_y, cascode, c_top)

    # W buffer loop, R2 held at its far end
    assert op.buffer is not None
    f, shunt, source = op.buffer.follower, op.buffer.shunt, op.buffer.source
    current = sizing.buffer_a
    follower = f.gm_id * current * (1 + f.gmbs_gm)
    gds_follower = f.gm_id * current / f.gm_gds
    gm_shunt = shunt.gm_id * shunt.id_per_um * width("shunt")
    g_w = follower + gds_follower + gm_shunt / shunt.gm_gds + 1 / sizing.r2_ohm
    c_w = (
        shunt.drain_per_um * width("shunt") + (f.capbd_per_um + f.cgs_per_um) * width("follower") + stability.WIRING_W_F
    )
    g_x = gds_follower + source.gm_id * current / source.gm_gds
    c_x = (
        shunt.cgg_per_um * width("shunt") + f.drain_per_um * width("follower") + source.drain_per_um * width("source") + sizing.cx_f
    )
    buffer = stability.buffer_loop(gm_shunt, g_w, c_w, follower, g_x, c_x)

    # port loop, IN open but for its capacitance
    c_in = stability.PORT_C_F + SLICES * p["pair"].cgg_per_um * width("pair") / 2
    port = stability.port_loop(gm, beta, rz, np.full(len(gm), sizing.c2_f + sizing.cz_f), sizing.r2_ohm + rw, np.full(len(gm), c_in), tau)
    return {"diode": diode, "buffer": buffer, "port": port}


@dataclass(frozen=True)
class Budget:
    name: str
    unit: str
    limit: float
    value: float
    corner: str
    code: int
    where: str = ""
    # a least value by default; an upper limit when True
    most: bool = False

    @property
    def margin(self) -> float:
        return self.limit - self.value if self.most else self.value - self.limit

    @property
    def passed(self) -> bool:
        return self.margin >= 0


def worst(candidates: list[Budget]) -> Budget:
    """The candidate with the least margin; the first of equals."""
    return bench.greatest(candidates, lambda b: -b.margin, SizingError("no budget value to judge"))


def gain_limit(target: Target, code: int, r2_ohm: float) -> float:
    """Least DC gain gm Rz: 100 us times R2 over the target's Leq at this code."""
    return RZ_C2_LIMIT_S * r2_ohm / code_leq(target, code)


def budgets(found: Figures, target: Target, levels: Levels, r2_ohm: float, bias_a: float = BIAS_CURRENT_A) -> list[Budget]:
    """The worst of each budget over the corners and codes; bias_a is the supply current of the reference and mirrors."""
    rz_c2, gain, margin, z_range, rails, rw, delay, w_range, supply = [], [], [], [], [], [], [], [], []
    phase: dict[str, list[Budget]] = {name: [] for name in found.loops}
    margins = {name: loop.margin_deg() for name, loop in found.loops.items()}
    for page, corner in enumerate(found.grid.corners):
        rails.append(Budget("cascode gate level", "V", BIAS_RAIL_V, float(levels.vcp[page]), corner, SLICES - 1, "VCP above VSS"))
        rails.append(Budget("cascode gate level", "V", BIAS_RAIL_V, VDD - float(levels.vcn[page]), corner, SLICES - 1, "VCN below VDD"))
    for entry in range(len(found.gm)):
        corner, code = found.grid.label(entry)
        rz_c2.append(Budget("Rz C2", "us", RZ_C2_LIMIT_S * 1e6, float(found.rz_c2[entry]) * 1e6, corner, code))
        gain.append(Budget("DC gain gm Rz", "", gain_limit(target, code, r2_ohm), float(found.gain[entry]), corner, code))
        for role, values in found.margins.items():
            margin.append(Budget("drain-source margin", "V", MARGIN_LIMIT_V, float(values[entry]), corner, code, role))
        z_range.append(Budget("Z range at the binding swings", "V", MARGIN_LIMIT_V, float(found.z_range[entry]), corner, code))
        w_range.append(Budget("W range at the binding swings", "V", MARGIN_LIMIT_V, float(found.w_range[entry]), corner, code))
        rw.append(Budget("Rw", "ohm", RW_SHARE * r2_ohm, float(found.rw[entry]), corner, code, most=True))
        limit = float(found.leq[entry]) / (6 * r2_ohm)
        delay.append(Budget("excess delay", "ns", limit * 1e9, float(found.tau[entry]) * 1e9, corner, code, "Leq/(6 R2)", most=True))
        total = (float(found.current[entry]) + bias_a) * 1e6
        where = "reference and mirrors at 20 uA" if bias_a == BIAS_CURRENT_A else "with the reference and mirrors"
        supply.append(Budget("supply current", "uA", target.current_ua, total, corner, code, where, most=True))
        for name, values in margins.items():
            phase[name].append(Budget(f"phase margin of the {name} loop", "deg", PM_LIMIT_DEG, float(values[entry]), corner, code))
    chosen = [worst(rz_c2), worst(gain), worst(margin), worst(z_range), worst(w_range), worst(rw), worst(delay), worst(supply), worst(rails)]
    return chosen + [worst(found) for found in phase.values()]


def round_width(total_w_um: float) -> int:
    """Unit width in nm on the width step."""
    unit = total_w_um * 1000 / UNITS
    return max(WIDTH_STEP_NM, WIDTH_STEP_NM * round(unit / WIDTH_STEP_NM))


def drawn(total_w_um: float, l_um: float) -> Size:
    """The unit of a device of that total width, in whole table fingers and at least one.
    A device narrower than a finger a unit runs at a higher gm/ID than it was sized for."""
    nf = max(1, round(round_width(total_w_um) / FINGER_NM))
    return Size(FINGER_NM * nf, round(l_um * 1000), nf)


def width_for(table: Table, l_um: float, gm_id: float, current: float, vds: float, vsb: float, page: int) -> Device:
    point = table.lookup(l_um, gm_id, vds, vsb, page)
    return Device(table.device, drawn(current / float(point.id_per_um[0]), l_um))


def size_devices(tables: Tables, input_name: str, tail_a: float, shape: Shape) -> dict[str, Device]:
    """Widths at tt for the middle code, from each role's length and gm/ID."""
    pair_device, body, _ = INPUTS[input_name]
    branch = (MIDDLE_CODE + 1) * tail_a / 2
    nfet, pfet = tables.get("nfet"), tables.get("pfet")
    tt = tables.names().index("tt")
    return {
        "tail": width_for(pfet, TAIL_L_UM, TAIL_GM_ID, tail_a, 0.4, 0, tt),
        "pair": width_for(tables.get(pair_device), PAIR_L_UM, PAIR_GM_ID, tail_a / 2, 0.6, 0.4 if body == "VDD" else 0, tt),
        "mirror": width_for(nfet, shape.mirror_l_um, NMIRROR_GM_ID, branch, 0.4, 0, tt),
        "ncascode": width_for(nfet, shape.ncascode_l_um, NCASCODE_GM_ID, branch, 0.5, 0.3, tt),
        "pmirror": width_for(pfet, shape.pmirror_l_um, PMIRROR_GM_ID, branch, 0.4, 0, tt),
        "pcascode": width_for(pfet, shape.pcascode_l_um, PCASCODE_GM_ID, branch, 0.5, 0.3, tt),
    }


def buffer_share(target: Target, tail_a: float) -> int:
    """Tail currents in the buffer: its source device hangs on the tail line, so it takes a whole number of them."""
    return max(1, math.ceil(buffer_current(target) / tail_a - 1e-9))


def with_follower(tables: Tables, sizing: Sizing, ref: float) -> Sizing:
    """The flipped voltage follower sized at tt with W at REF, its devices drawn like the others.
    The source device is that many tails side by side, because it shares their gate line."""
    tt = tables.names().index("tt")
    found = buffers.size_follower(tables.get("nfet"), tables.get("pfet"), sizing.buffer_a, ref, tt)
    devices = dict(sizing.devices)
    for role, table in (("follower", "nfet"), ("shunt", "nfet")):
        part = getattr(found, role)
        devices[role] = Device(table, drawn(part.total_w_um, part.l_um))
    tail = devices["tail"]
    share = round(sizing.buffer_a / sizing.tail_a)
    devices["source"] = Device(tail.table, replace(tail.unit, w_nm=tail.unit.w_nm * share, nf=tail.unit.nf * share))
    return replace(sizing, devices=devices)


def cascode_levels(tables: Tables, sizing: Sizing, z: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Cascode gate levels, one a corner, that leave the lower devices MARGIN_DESIGN_V above saturation at the top code."""
    d = sizing.devices
    page = np.arange(len(tables.corners))
    count = len(page)
    branch = np.full(count, SLICES * sizing.tail_a / 2)
    zeros, z_level = np.zeros(count), z
    nfet, pfet = tables.get("nfet"), tables.get("pfet")

    def n_foot(foot: np.ndarray) -> np.ndarray:
        return np.asarray(2 / bias(nfet, d["mirror"], branch, foot, zeros, page).gm_id + MARGIN_DESIGN_V)

    def p_drop(drop: np.ndarray) -> np.ndarray:
        return np.asarray(2 / bias(pfet, d["pmirror"], branch, drop, zeros, page).gm_id + MARGIN_DESIGN_V)

    foot = settle(n_foot, np.full(count, 0.3), "the n cascode level")
    vcn = foot + bias(nfet, d["ncascode"], branch, z_level - foot, foot, page).vgs
    drop = settle(p_drop, np.full(count, 0.3), "the p cascode level")
    top = VDD - drop
    vcp = top - bias(pfet, d["pcascode"], branch, top - z_level, drop, page).vgs
    return vcn, vcp


def ref_limits(tables: Tables, sizing: Sizing) -> tuple[np.ndarray, np.ndarray]:
    """REF window, one a corner: the highest REF that leaves the tail MARGIN_DESIGN_V above
    saturation, and the lowest that leaves the pair as much at the top code."""
    d = sizing.devices
    pair_device, body, _ = INPUTS[sizing.input]
    page = np.arange(len(tables.corners))
    count = len(page)
    zeros = np.zeros(count)
    tail, nfet, pair = tables.get("pfet"), tables.get("nfet"), tables.get(pair_device)
    device_current = np.full(count, sizing.tail_a / 2)

    def vsb(source: np.ndarray) -> np.ndarray:
        return np.asarray(VDD - source) if body == "VDD" else zeros

    def tail_drop(drop: np.ndarray) -> np.ndarray:
        return np.asarray(2 / bias(tail, d["tail"], np.full(count, sizing.tail_a), drop, zeros, page).gm_id + MARGIN_DESIGN_V)

    def diode(xa: np.ndarray) -> np.ndarray:
        return bias(nfet, d["mirror"], np.full(count, SLICES * sizing.tail_a / 2), xa, zeros, page).vgs

    xa = settle(diode, np.full(count, 0.7), "XA")
    high_source = VDD - settle(tail_drop, np.full(count, 0.3), "the tail's drop")
    high = high_source - bias(pair, d["pair"], device_current, high_source - xa, vsb(high_source), page).vgs

    def pair_drop(drop: np.ndarray) -> np.ndarray:
        source = xa + drop
        return np.asarray(2 / bias(pair, d["pair"], device_current, drop, vsb(source), page).gm_id + MARGIN_DESIGN_V)

    low_source = xa + settle(pair_drop, np.full(count, 0.3), "the pair's drop")
    low = low_source - bias(pair, d["pair"], device_current, low_source - xa, vsb(low_source), page).vgs
    return np.asarray(high), np.asarray(low)


@dataclass(frozen=True)
class Placed:
    """REF and the window it came from: the least upper limit (tail) and greatest lower limit (pair)."""

    ref: float
    high: float
    high_corner: str
    low: float
    low_corner: str
    lowered: bool = False

    @property
    def empty(self) -> bool:
        return self.high < self.low

    def describe(self) -> str:
        if self.lowered:
            return f"REF {self.ref:.3f} V, below the tail's limit of {self.high:.3f} V at {self.high_corner} to leave Z room above"
        if not self.empty:
            return f"REF {self.ref:.3f} V, the tail's limit at {self.high_corner} (the pair's is {self.low:.3f} V at {self.low_corner})"
        return (
            f"REF {self.ref:.3f} V, midway: no REF leaves {MARGIN_DESIGN_V:g} V to both the tail (below {self.high:.3f} V "
            f"at {self.high_corner}) and the pair (above {self.low:.3f} V at {self.low_corner}), "
            f"{1000 * (self.low - self.high):.0f} mV short"
        )


def place_ref(high: np.ndarray, low: np.ndarray, corners: list[str]) -> Placed:
    """REF at the least upper limit of all corners, or in the middle of the window where the
    pair would be left short at its own worst corner; on a 5 mV step."""
    top = int(np.argmin(high))
    bottom = int(np.argmax(low))
    if high[top] >= low[bottom]:
        ref = math.floor(float(high[top]) / 0.005) * 0.005
    else:
        ref = round((float(high[top]) + float(low[bottom])) / 2 / 0.005) * 0.005
    return Placed(ref, float(high[top]), corners[top], float(low[bottom]), corners[bottom])


def z_levels(tables: Tables, sizing: Sizing, ref: float) -> np.ndarray:
    """Z at each corner: one follower VGS above W, which sits at REF."""
    count = len(tables.corners)
    point = sizing.follower().point(tables.get("nfet"), tables.get("pfet"), np.full(count, ref), np.full(count, sizing.buffer_a), np.arange(count))
    return point.z


def cascode_capacitance(op: Operating, sizing: Sizing) -> np.ndarray:
    """Drain capacitance of the two cascodes on Z (cdd and the junction), each corner and code."""
    d = sizing.devices
    return np.asarray(op.points["ncas_z"].drain_per_um * d["ncascode"].total_w_um + op.points["pcas_z"].drain_per_um * d["pcascode"].total_w_um)


def z_capacitance(op: Operating, sizing: Sizing, grid: Grid) -> float:
    """Capacitance at Z at tt, middle code: the two cascodes and the buffer's input."""
    entry = grid.corners.index("tt") * len(CODES) + MIDDLE_CODE
    assert op.buffer is not None
    cin = sizing.follower().small_signal(op.buffer)[3]
    return float(cascode_capacitance(op, sizing)[entry] + cin[entry])


@dataclass(frozen=True)
class Result:
    sizing: Sizing
    placed: Placed
    levels: Levels
    figures: Figures
    budgets: list[Budget]
    gm_middle_tt: float
    shape: Shape

    @property
    def ref(self) -> float:
        return self.levels.ref

    def budget(self, name: str) -> Budget:
        return next(b for b in self.budgets if b.name == name)


def place(tables: Tables, sizing: Sizing, target: Target, shape: Shape) -> Result:
    """REF at the worst corner, the buffer at REF, Z where the buffer holds it, C2 from gm, then every budget."""
    if INPUTS[sizing.input][2] != "follower":
        raise SizingError(f"no W buffer for an input pair of {sizing.input} yet")
    grid = Grid(tables.names())
    high, low = ref_limits(tables, sizing)
    placed = place_ref(high, low, grid.corners)
    w = np.array([w_swing(target, sizing.r2_ohm, int(code)) for code in grid.codes])
    for step in range(REF_STEPS + 1):
        sizing = with_follower(tables, sizing, placed.ref)
        z = z_levels(tables, sizing, placed.ref)
        vcn, vcp = cascode_levels(tables, sizing, z)
        levels = Levels(placed.ref, z, vcn, vcp)
        op = operate(tables, sizing, levels)
        found = figures(op, sizing, target, levels, grid, tables)
        # Z rides one follower VGS above REF, so REF comes down while Z is short of room above
        above = found.z_window[1] - grid.spread(z) - w / found.beta
        short = MARGIN_LIMIT_V - float(above.min())
        if short <= 0 or step == REF_STEPS or placed.ref - short < max(placed.low, 0.0):
            break
        placed = replace(placed, ref=math.floor((placed.ref - short) / 0.005) * 0.005, lowered=True)
    sizing = compensated(op, sizing, found)
    found = figures(op, sizing, target, levels, grid, tables)
    middle = found.at("tt", MIDDLE_CODE)
    gm_middle = float(found.gm[middle])
    # Leq = (R2 + Rw)(C2 + Cz) / (gm beta) at the middle code at tt
    cz = z_capacitance(op, sizing, grid)
    c2 = target.leq_uh * 1e-6 * gm_middle * float(found.beta[middle]) / (sizing.r2_ohm + float(found.rw[middle])) - cz
    if c2 <= 0:
        raise SizingError(f"infeasible target: C2 comes out at {c2 * 1e15:.0f} fF, with Cz of {cz * 1e15:.0f} fF, at tt, code {MIDDLE_CODE}")
    sizing = replace(sizing, c2_f=c2, cz_f=cz)
    found = figures(op, sizing, target, levels, grid, tables)
    largest = Budget(
        "compensation capacitor", "fF", stability.LARGEST_F * 1e15, max(sizing.cy_f, sizing.cx_f) * 1e15, "tt", MIDDLE_CODE, "Y or X", most=True
    )
    return Result(sizing, placed, levels, found, [*budgets(found, target, levels, sizing.r2_ohm), largest], gm_middle, shape)


def compensated(op: Operating, sizing: Sizing, found: Figures) -> Sizing:
    """The least capacitors at Y and at X that lift the diode and buffer loops to their aim at tt, every code."""
    tt = [found.at("tt", code) for code in CODES]

    def loop_with(name: str, key: str) -> Callable[[float], stability.Estimate]:
        def estimate(c: float) -> stability.Estimate:
            trial = replace(sizing, cy_f=c) if key == "cy_f" else replace(sizing, cx_f=c)
            return loops(op, trial, found.grid, found.gm, found.beta, found.rz, found.rw, found.tau)[name].take(tt)
        return estimate

    cy = stability.size_capacitor(loop_with("diode", "cy_f"), stability.DIODE_AIM_DEG, stability.LARGEST_F)
    cx = stability.size_capacitor(loop_with("buffer", "cx_f"), stability.BUFFER_AIM_DEG, stability.LARGEST_F)
    # past the largest, the capacitor is marked above it and the design refused (designed)
    cy = 2 * stability.LARGEST_F if cy is None else cy
    cx = 2 * stability.LARGEST_F if cx is None else cx
    return replace(sizing, cy_f=cy, cx_f=cx)


def sizing_at(tables: Tables, target: Target, input_name: str, tail_a: float, shape: Shape, r2_ohm: float) -> Sizing:
    """Device sizes for a tail current, lengths and R2; the buffer and C2 are chosen later (place)."""
    devices = size_devices(tables, input_name, tail_a, shape)
    return Sizing(input_name, tail_a, r2_ohm, 0.0, devices, buffer_a=buffer_share(target, tail_a) * tail_a)


def designed(result: Result) -> bool:
    """Every budget holds, Rz C2 with its design factor and the delay with its own."""
    rz_c2, delay = result.budget("Rz C2"), result.budget("excess delay")
    return (
        all(b.passed for b in result.budgets)
        and rz_c2.value >= RZ_C2_DESIGN * rz_c2.limit
        and delay.value <= DELAY_DESIGN * delay.limit
    )


def tail_current(target: Target) -> float:
    return SUPPLY_SHARE * target.current_ua * 1e-6 / (2 * SLICES)


def quiet(_: str) -> None:
    pass


def size(tables: Tables, target: Target, input_name: str, tell: Callable[[str], None] = quiet) -> Result:
    """The largest R2 of the series, and at it the first shape, that holds every budget with its design factor."""
    if input_name not in INPUTS:
        raise SizingError(f"unknown input device {input_name!r}; input devices: {', '.join(INPUTS)}")
    if "tt" not in tables.names():
        raise SizingError("the devices are sized at tt, which is not among the corners")
    tail_a = tail_current(target)
    best: Result | None = None
    for step in R2_STEPS:
        r2 = round(target.req_kohm * 1e3 * step, 0)
        for shape in SHAPES:
            result = place(tables, sizing_at(tables, target, input_name, tail_a, shape, r2), target, shape)
            held = sum(b.passed for b in result.budgets)
            verdict = "kept" if designed(result) else "short of a design factor" if held == len(result.budgets) else "refused"
            tell(f"R2 {r2 / 1e3:g} kOhm, {shape.describe()}: {held} of {len(result.budgets)} budgets hold, {verdict}")
            if designed(result):
                return result
            if best is None or sum(b.passed for b in result.budgets) > sum(b.passed for b in best.budgets):
                best = result
    assert best is not None
    failed = [b for b in best.budgets if not b.passed] or [best.budget("Rz C2"), best.budget("excess delay")]
    told = "; ".join(
        f"{b.name}{f' ({b.where})' if b.where else ''} is {b.value:.4g} {b.unit} against {b.limit:.4g} {b.unit} at {b.corner}, code {b.code}"
        for b in failed
    )
    lowest = target.req_kohm * R2_STEPS[-1]
    raise SizingError(
        f"infeasible target: no R2 from {target.req_kohm:g} down to {lowest:g} kOhm and no shape holds every budget; "
        f"closest, with R2 {best.sizing.r2_ohm / 1e3:g} kOhm and {best.shape.describe()}: {told}"
    )


def same_lengths(tables: Tables, result: Result, target: Target, factor: float) -> Result:
    """The same design with every branch current, and so C2, scaled by factor (DR10)."""
    scaled = sizing_at(tables, target, result.sizing.input, result.sizing.tail_a * factor, result.shape, result.sizing.r2_ohm)
    return place(tables, replace(scaled, buffer_a=result.sizing.buffer_a * factor), target, result.shape)
