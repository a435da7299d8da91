"""Leq = R2 C2/(gm beta), and gm goes as the tail current to the power x. The tail current is the
reference's I2 copied twice: NG into the tail line's n copies, and the line's p diode into the
tails. In the reference VSG(P1) - VSG(P2) = I2 Rb, so a threshold step dv moves ln I2 by dv/Vden,
Vden = I2 Rb (1 + eta) + 1/(gm/ID)2 - 1/(gm/ID)1 with eta P2's gmbs/gm. A mirror's threshold step
moves its current by (gm/ID) dv and its small-signal gain by x (gm/ID) dv, x being its own power.
"""

from __future__ import annotations

import math
from collections.abc import Callable, Sequence
from dataclasses import dataclass, replace

import numpy as np

from gyrator.design import MIDDLE_CODE, UNITS, Size
from gyrator.gmid.lookup import Table, Tables
from gyrator.kit import Kit
from gyrator.sizing import search
from gyrator.sizing.bias import RATIO, RB_SEGMENTS, RB_W_NM, reference_units, segment_length, solve_rb, tail_copies, tt_branches
from gyrator.sizing.passives import R2_W_NM
from gyrator.sizing.search import INPUTS, Device, Result, Shape, Sizing, SizingError
from gyrator.sizing.target import Target

LEQ_SIGMA_PCT = 3.0
R2_SHARE = 1 / 3
SCALES = (1, 2, 3, 4)
# R2 sits on no slow line, and its area grows as the count squared (32 um2 at 12 segments)
R2_COUNTS = (4, 6, 8, 12, 16, 24, 32)
# relative step of a device's current for its power x
STEP = 0.05


class MismatchError(Exception):
    pass


def power(table: Table, l_um: float, density: float, vds: float, vsb: float, page: int) -> float:
    """d ln gm / d ln I of a device of fixed size at its point."""
    low, high = (table.by_current(l_um, density * f, vds, vsb, page) for f in (1 - STEP, 1 + STEP))
    gm_low, gm_high = float(low.gm_id[0]) * (1 - STEP), float(high.gm_id[0]) * (1 + STEP)
    return math.log(gm_high / gm_low) / math.log((1 + STEP) / (1 - STEP))


@dataclass(frozen=True)
class Gains:
    """gm/ID of each device on the tail's path and of the output mirrors at tt, the mirrors' powers,
    Rb, I2 Rb and Vden of the reference, and the pair's power x."""

    p1: float
    n: float
    tail: float
    mirror: float
    pmirror: float
    mirror_x: float
    pmirror_x: float
    rb_ohm: float
    v_rb: float
    vden: float
    x: float


def gains(tables: Tables, sizing: Sizing, scale: int, tail_scale: int | None = None) -> Gains:
    """scale is the reference's, which its copies of NG and PG share; the tails and the tail line's
    p diode are drawn at tail_scale, the reference's unless given."""
    branches = tt_branches(tables, sizing, scale)
    page = branches.page
    rb = solve_rb(branches)
    p1, n2 = branches.p1(), branches.n2()
    p2 = branches.p2(np.full(1, rb), n2.vgs)
    nfet, pfet = tables.get("nfet"), tables.get("pfet")
    branch = (MIDDLE_CODE + 1) * sizing.tail_a / 2
    mirror, pmirror = sizing.devices["mirror"], sizing.devices["pmirror"]
    n_mirror = nfet.by_current(mirror.l_um, branch / mirror.total_w_um, 0.4, 0.0, page)
    p_mirror = pfet.by_current(pmirror.l_um, branch / pmirror.total_w_um, 0.4, 0.0, page)
    g1, g2 = float(p1.gm_id[0]), float(p2.gm_id[0])
    v_rb = float(branches.current) * rb
    vden = v_rb * (1 + float(p2.gmbs_gm[0])) + 1 / g2 - 1 / g1
    if vden <= 0:
        raise SizingError(f"the reference at scale {scale} has no positive Vden ({vden * 1e3:.1f} mV)")
    pair = sizing.devices["pair"]
    table_name, body, _ = INPUTS[sizing.input]
    tt = int(page[0])
    x = power(tables.get(table_name), pair.l_um, sizing.tail_a / 2 / pair.total_w_um, 0.6, 0.4 if body == "VDD" else 0.0, tt)
    return Gains(
        g1, float(n2.gm_id[0]), tail_gain(tables, sizing, scale if tail_scale is None else tail_scale), float(n_mirror.gm_id[0]), float(p_mirror.gm_id[0]),
        power(nfet, mirror.l_um, branch / mirror.total_w_um, 0.4, 0.0, tt), power(pfet, pmirror.l_um, branch / pmirror.total_w_um, 0.4, 0.0, tt),
        rb, v_rb, vden, x,
    )


def tail_gain(tables: Tables, sizing: Sizing, scale: int) -> float:
    """gm/ID of a tail unit at a scale, at tt."""
    tail = sizing.devices["tail"].unit.times(scale)
    page = tables.names().index("tt")
    return float(tables.get("pfet").by_current(tail.l_nm / 1000, sizing.tail_a / UNITS / (tail.w_nm / 1000), 0.4, 0.0, page).gm_id[0])


@dataclass(frozen=True)
class Units:
    """The sigma of each unit on the tail's path at its scale and of the output mirrors' units
    (threshold, V), and of one R2 segment at each count (a share)."""

    p_reference: float
    p_tail: float
    n_reference: float
    n_mirror: float
    p_mirror: float
    r2: dict[int, float]
    rb: float | None


def sigma_of(kit: Kit, role: str, size: Size) -> float:
    return kit.pelgrom[role].sigma(size.w_nm / 1000, size.l_nm / 1000)


def units(kit: Kit, sizing: Sizing, scale: int, r2_lengths: dict[int, int], rb_l_nm: int, tail_scale: int | None = None) -> Units:
    pfet, nfet = reference_units(sizing, scale)
    rb = kit.pelgrom.get("rb")
    return Units(
        sigma_of(kit, "pfet", pfet),
        sigma_of(kit, "pfet", sizing.devices["tail"].unit.times(scale if tail_scale is None else tail_scale)),
        sigma_of(kit, "nfet", nfet),
        sigma_of(kit, "nfet", sizing.devices["mirror"].unit),
        sigma_of(kit, "pfet", sizing.devices["pmirror"].unit),
        {count: kit.pelgrom["r2"].sigma(R2_W_NM / 1000, length / 1000) for count, length in r2_lengths.items()},
        None if rb is None else rb.sigma(RB_W_NM / 1000, rb_l_nm / 1000),
    )


@dataclass(frozen=True)
class Counts:
    """Units on the tail's path: P2 against the one of P1, N1 and N2 each, the tail line's n
    copies against its one p diode, the tails of the slices on at the middle code, and Rb's segments."""

    ratio: int
    n_reference: int
    tail_copies: int
    tails: int
    rb_segments: int


@dataclass(frozen=True)
class Source:
    name: str
    devices: str
    sigma_pct: float


def sources(g: Gains, u: Units, counts: Counts, r2_segments: int) -> list[Source]:
    """Each contributor's sigma of Leq in %; they add as squares."""
    # N2 moves I2 through P1's diode and the tail line's copy both
    through = g.n / (g.p1 * g.vden)
    n_mirror, p_mirror = g.mirror_x * g.mirror * u.n_mirror, g.pmirror_x * g.pmirror * u.p_mirror
    rb_devices = f"{counts.rb_segments} segments in series"
    if u.rb is None:
        rb_source = Source("Rb", rb_devices + ", no mismatch in the kit's model", 0.0)
    else:
        rb_source = Source("Rb", rb_devices, g.x * g.v_rb / g.vden * u.rb / math.sqrt(counts.rb_segments))
    found = [
        Source("R2", f"{r2_segments} segments in parallel", u.r2[r2_segments] / math.sqrt(r2_segments)),
        Source("reference, p", f"P1 against {counts.ratio} units of P2", g.x * u.p_reference * math.sqrt(1 + 1 / counts.ratio) / g.vden),
        Source("reference, n", "N1 against N2", g.x * u.n_reference * math.hypot(through, through + g.n) / math.sqrt(counts.n_reference)),
        Source("tail line, n", f"{counts.tail_copies} TAILN copies", g.x * g.n * u.n_reference / math.sqrt(counts.tail_copies)),
        Source("tail line, p", f"{counts.tails} tail units against TAILP", g.x * g.tail * u.p_tail * math.sqrt(1 + 1 / counts.tails)),
        rb_source,
        # each output mirror's gain error moves gm by half of it: MZN and MYN on the n side, MPO on the p side
        Source("output mirrors", "MZN, MYN and MPO against their diodes", 0.5 * math.hypot(n_mirror, n_mirror, p_mirror) * math.sqrt(2 / UNITS)),
    ]
    return [replace(s, sigma_pct=100 * s.sigma_pct) for s in found]


def total(found: list[Source]) -> float:
    return math.sqrt(sum(s.sigma_pct**2 for s in found))


@dataclass(frozen=True)
class Matching:
    """One pair of scales with one shape's output mirrors, at the fewest R2 segments whose sum holds
    the budget (or at the least sum, where none does), and the largest wake-up estimate of its design
    (taken only where the sum holds)."""

    reference_scale: int
    tail_scale: int
    r2_segments: int
    sigma_pct: float
    sources: list[Source]
    wake_s: float | None = None
    shape: int = 0

    @property
    def held(self) -> bool:
        return self.sigma_pct <= LEQ_SIGMA_PCT


def fewest(g: Gains, u: Units, counts: Counts, reference_scale: int, tail_scale: int, shape: int = 0) -> Matching:
    """The fewest R2 segments that hold the sum, where R2 alone holds its share of it; the least sum
    where no count does."""
    counted = sorted(count for count, sigma in u.r2.items() if 100 * sigma / math.sqrt(count) <= R2_SHARE * LEQ_SIGMA_PCT)
    if not counted:
        raise MismatchError(f"no count of R2 segments up to {max(u.r2)} holds R2's sigma to {R2_SHARE * LEQ_SIGMA_PCT:.2f}%")
    tried = []
    for count in counted:
        found = sources(g, u, counts, count)
        tried.append(Matching(reference_scale, tail_scale, count, total(found), found, None, shape))
        if tried[-1].held:
            return tried[-1]
    return min(tried, key=lambda m: m.sigma_pct)


def choose(tried: Sequence[Matching]) -> Matching:
    """The least wake-up estimate among the candidates that hold the budget, then the fewest R2
    segments, then the first."""
    if not tried:
        raise MismatchError("no scale to try")
    held = [m for m in tried if m.held]
    if not held:
        least = min(tried, key=lambda m: m.sigma_pct)
        raise MismatchError(
            f"no scales of the reference and the tail up to {max(SCALES)} hold the Leq sigma to {LEQ_SIGMA_PCT:.2f}%: "
            f"least {least.sigma_pct:.2f}% at {least.reference_scale} x {least.tail_scale} with {least.r2_segments} R2 segments"
        )
    untimed = [m for m in held if m.wake_s is None]
    if untimed:
        raise MismatchError(f"no wake-up estimate at {untimed[0].reference_scale} x {untimed[0].tail_scale}, which holds the Leq sigma")
    return min(held, key=lambda m: (math.inf if m.wake_s is None else m.wake_s, m.r2_segments))


# the largest wake-up estimate of a shape's design at a pair of scales, the reference's and the tail's
WakeEstimate = Callable[[int, int, int], float]


def matching(
    kit: Kit, tables: Tables, shaped: Sequence[Sizing], r2_lengths: dict[int, int], rb_found: dict[str, float], wake: WakeEstimate
) -> tuple[Matching, list[Matching]]:
    """Every pair of scales with each shape's output mirrors; rb_found is the segment calibration that
    gives each scale's Rb its segment length. Only the pairs that hold the sigma are estimated, because
    the estimate is the slowest step of the stage."""
    tried = []
    for index, sizing in enumerate(shaped):
        counts = Counts(RATIO, 2, tail_copies(sizing), UNITS * (MIDDLE_CODE + 1), RB_SEGMENTS)
        for scale in SCALES:
            reference = gains(tables, sizing, scale)
            rb_l_nm = segment_length(rb_found, reference.rb_ohm, RB_SEGMENTS, kit.grid_nm)
            for tail_scale in SCALES:
                found = replace(reference, tail=tail_gain(tables, sizing, tail_scale))
                drawn = units(kit, sizing, scale, r2_lengths, rb_l_nm, tail_scale)
                tried.append(fewest(found, drawn, counts, scale, tail_scale, index))
    tried = [replace(m, wake_s=wake(m.shape, m.reference_scale, m.tail_scale)) if m.held else m for m in tried]
    return choose(tried), tried


def with_scaled_tail(sizing: Sizing, scale: int) -> Sizing:
    """The tails and the W buffer's source at the tail's scale: the tail line's diode is one tail
    unit, and the source copies it at the same density only at the same length."""
    devices = dict(sizing.devices)
    for role in ("tail", "source"):
        devices[role] = Device("pfet", devices[role].unit.times(scale))
    return replace(sizing, devices=devices)


@dataclass(frozen=True)
class Shaped:
    """A shape of the search at the chosen R2, and what kept it from a design."""

    shape: Shape
    result: Result
    verdict: str


def verdict(result: Result) -> str:
    if search.designed(result):
        return "designed"
    failed = [b.name for b in result.budgets if not b.passed]
    if failed:
        return "fails " + ", ".join(failed)
    rz_c2, delay = result.budget("Rz C2"), result.budget("excess delay")
    short = []
    if rz_c2.value < search.RZ_C2_DESIGN * rz_c2.limit:
        short.append(f"Rz C2 at {rz_c2.value / rz_c2.limit:.2f} of its limit, under {search.RZ_C2_DESIGN:g}")
    if delay.value > search.DELAY_DESIGN * delay.limit:
        short.append(f"the delay at {delay.value / delay.limit:.2f} of its limit, past {search.DELAY_DESIGN:g}")
    return "misses " + " and ".join(short)


def mirrors_of(shape: Shape) -> tuple[float, float]:
    return shape.mirror_l_um, shape.pmirror_l_um


def shapes_at(tables: Tables, target: Target, chosen: Result, tell: Callable[[str], None] = search.quiet) -> list[Shaped]:
    """The search's shape first, then for each other pair of output mirror lengths the shapes after it
    in the search's order, placed at its R2 until one is designed. Shapes before it were tried there
    and missed, and a later shape with its mirrors can only tie."""
    found = [Shaped(chosen.shape, chosen, "designed, the search's")]
    done = {mirrors_of(chosen.shape)}
    later = list(search.SHAPES)[list(search.SHAPES).index(chosen.shape) + 1 :] if chosen.shape in search.SHAPES else []
    sizing = chosen.sizing
    for shape in later:
        if mirrors_of(shape) in done:
            continue
        placed = search.place(tables, search.sizing_at(tables, target, sizing.input, sizing.tail_a, shape, sizing.r2_ohm), target, shape)
        found.append(Shaped(shape, placed, verdict(placed)))
        tell(f"{shape.describe()}: {found[-1].verdict}")
        if search.designed(placed):
            done.add(mirrors_of(shape))
    return found


def report(chosen: Matching, tried: Sequence[Matching], shaped: Sequence[Shaped], r2_ohm: float) -> str:
    designed = [s for s in shaped if search.designed(s.result)]
    lines = [
        "Leq mismatch at the middle code (tt, from the kit's mismatch coefficients):",
        f"  reference (P1, P2, N1, N2 and their copies TAILN, VCNP, VCPP) at {chosen.reference_scale} times a pair finger's width and length,",
        f"  tails, TAILP, CBP and the W buffer's source at {chosen.tail_scale} times a tail unit's; R2 as {chosen.r2_segments} segments",
        f"  output mirrors of {designed[chosen.shape].shape.describe()}",
        "",
        "  source            devices                                                       sigma (%)",
    ]
    lines += [f"  {s.name:<17} {s.devices:<61} {s.sigma_pct:9.2f}" for s in chosen.sources]
    lines.append(f"  {'sum of squares':<17} {'':<61} {chosen.sigma_pct:9.2f}   budget {LEQ_SIGMA_PCT}%")
    lines += ["", f"  shapes at R2 {r2_ohm / 1e3:g} kOhm whose output mirrors differ from the search's:"]
    lines += [f"    {s.shape.describe()}: {s.verdict}" for s in shaped[1:]] or ["    none after the search's shape"]
    lines += [
        "",
        "  candidates: of the pairs that hold the sigma, the least wake-up estimate (the budget's, with the design's reference current), then the fewest R2 segments",
        "  mirrors (n, p um)  reference  tail  R2 segments  sum (%)  wake-up (us)",
    ]
    for m in tried:
        n_um, p_um = mirrors_of(designed[m.shape].shape)
        mark = "  chosen" if m == chosen else "" if m.held else "  misses"
        waking = "-" if m.wake_s is None else f"{m.wake_s * 1e6:.3f}"
        lines.append(f"  {n_um:>8g}, {p_um:<8g} {m.reference_scale:9d} {m.tail_scale:5d} {m.r2_segments:12d} {m.sigma_pct:8.2f} {waking:>13}{mark}")
    return "\n".join(lines) + "\n"
