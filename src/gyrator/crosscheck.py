"""Table lookup against a direct operating point, one point off the grid in every axis."""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gyrator.corners import Corner
from gyrator.kit import Kit
from gyrator.lookup import Table
from gyrator.spice import run
from gyrator.tables import TableError

# between grid lines of L, VSB and VDS; gm/ID is not gridded
L_UM = 1.25
VSB = 0.3
VDS = 0.63
GM_ID = 12.0
# another width and finger count than the tables' 5 um single finger, in the same width bin
DIRECT_W_UM = 10.0
DIRECT_NF = 2
LIMITS_PCT = {"id_per_um": 2.0, "gm_id": 2.0, "gds_per_um": 5.0}
# the other figures of a lookup, held to a looser bound of the project's own
OTHER_LIMITS_PCT = {"gmbs_gm": 5.0, "vth": 2.0, "cgg_per_um": 5.0, "cgs_per_um": 5.0, "ft_hz": 5.0}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs")


@dataclass(frozen=True)
class Compared:
    corner: str
    device: str
    quantity: str
    table: float
    direct: float

    @property
    def error_pct(self) -> float:
        return 100 * (self.table - self.direct) / self.direct

    @property
    def limit_pct(self) -> float:
        return LIMITS_PCT.get(self.quantity) or OTHER_LIMITS_PCT[self.quantity]

    @property
    def passed(self) -> bool:
        return abs(self.error_pct) <= self.limit_pct


def direct_deck(kit: Kit, corner: Corner, vgs: dict[str, float]) -> str:
    n, p = kit.device("nfet"), kit.device("pfet")
    lines = [
        f"* direct operating points for the table cross-check at {corner.name}",
        f".lib {kit.models} {corner.process}",
        f".temp {corner.temp:g}",
        f"Vgs_n g_n 0 {vgs['nfet']:.6f}",
        f"Vds_n d_n 0 {VDS:g}",
        f"Vsb_n 0 b_n {VSB:g}",
        f"Xn d_n g_n 0 b_n {n} w={DIRECT_W_UM:g} l={L_UM:g} nf={DIRECT_NF}",
        f"Vgs_p 0 g_p {vgs['pfet']:.6f}",
        f"Vds_p 0 d_p {VDS:g}",
        f"Vsb_p b_p 0 {VSB:g}",
        f"Xp d_p g_p 0 b_p {p} w={DIRECT_W_UM:g} l={L_UM:g} nf={DIRECT_NF}",
        ".control",
        "op",
    ]
    for tag, model in (("n", n), ("p", p)):
        for q in QUANTITIES:
            lines.append(f"let {tag}_{q} = abs(@m.x{tag}.m{model}[{q}])")
            lines.append(f'echo "direct {tag}_{q} $&{tag}_{q}"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_direct(text: str) -> dict[str, float]:
    found: dict[str, float] = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "direct":
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise TableError(f"direct operating point: not a number: {line.strip()}") from None
    wanted = [f"{tag}_{q}" for tag in "np" for q in QUANTITIES]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise TableError(f"direct operating point printed no {', '.join(missing)}")
    return found


def check_corner(kit: Kit, corner: Corner, tables: Path, work: Path) -> list[Compared]:
    points = {d: Table(tables / f"{corner.name}.npz", d).at(L_UM, GM_ID, VDS, VSB) for d in ("nfet", "pfet")}
    result = run(kit, work / corner.name, direct_deck(kit, corner, {d: p.vgs for d, p in points.items()}), "direct.cir")
    direct = parse_direct(result.stdout)
    compared: list[Compared] = []
    for device, point in points.items():
        tag = device[0]
        current, gm, gds, gmbs, vth, cgg, cgs = (direct[f"{tag}_{q}"] for q in QUANTITIES)
        compared += [
            Compared(corner.name, device, "id_per_um", point.id_per_um, current / DIRECT_W_UM),
            Compared(corner.name, device, "gm_id", point.gm_id, gm / current),
            Compared(corner.name, device, "gds_per_um", point.gds_per_um, gds / DIRECT_W_UM),
            Compared(corner.name, device, "gmbs_gm", point.gmbs_gm, gmbs / gm),
            Compared(corner.name, device, "vth", point.vth, vth),
            Compared(corner.name, device, "cgg_per_um", point.cgg_per_um, cgg / DIRECT_W_UM),
            Compared(corner.name, device, "cgs_per_um", point.cgs_per_um, cgs / DIRECT_W_UM),
            Compared(corner.name, device, "ft_hz", point.ft_hz, gm / (2 * math.pi * cgg)),
        ]
    return compared


def check(kit: Kit, corners: list[Corner], tables: Path, work: Path, jobs: int) -> list[Compared]:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda c: check_corner(kit, c, tables, work), corners))
    return [c for result in results for c in result]


def worst(compared: list[Compared], quantity: str) -> Compared:
    """The largest error of one quantity, whatever its sign."""
    chosen = [c for c in compared if c.quantity == quantity]
    if not chosen:
        raise TableError(f"no cross-check of {quantity}")
    return max(chosen, key=lambda c: abs(c.error_pct))


def markdown(compared: list[Compared]) -> str:
    lines = [
        "| corner | device | quantity | table | direct | error (%) | limit (%) | result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for c in compared:
        verdict = "pass" if c.passed else "FAIL"
        lines.append(
            f"| {c.corner} | {c.device} | {c.quantity} | {c.table:.4g} | {c.direct:.4g} | {c.error_pct:+.2f} | {c.limit_pct:g} | {verdict} |"
        )
    return "\n".join(lines) + "\n"


def summary(compared: list[Compared]) -> str:
    """Errors in % of every quantity, a row for each corner and device."""
    quantities = [*LIMITS_PCT, *OTHER_LIMITS_PCT]
    header = "| corner | device | " + " | ".join(quantities) + " |"
    limits = "| limit (%) | | " + " | ".join(f"{LIMITS_PCT.get(q) or OTHER_LIMITS_PCT[q]:g}" for q in quantities) + " |"
    lines = [header, "|" + "---|" * (len(quantities) + 2), limits]
    rows: dict[tuple[str, str], dict[str, Compared]] = {}
    for c in compared:
        rows.setdefault((c.corner, c.device), {})[c.quantity] = c
    for (corner, device), found in rows.items():
        cells = []
        for q in quantities:
            one = found.get(q)
            cells.append("" if one is None else f"{one.error_pct:+.2f}" + ("" if one.passed else " FAIL"))
        lines.append(f"| {corner} | {device} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
