"""Table lookup against direct operating points, two points off the grid in every axis."""

from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gyrator import bench
from gyrator.corners import Corner
from gyrator.gmid.lookup import Table
from gyrator.gmid.tables import TableError
from gyrator.kit import Kit
from gyrator.spice import SpiceError, echoed, run


@dataclass(frozen=True)
class Probe:
    l_um: float
    vsb: float
    vds: float
    gm_id: float


# between grid lines of L, VSB and VDS (gm/ID is not gridded): one in the fine VDS
# sweep and one in the coarse sweep above 0.8 V
PROBES = (Probe(1.25, 0.3, 0.63, 12.0), Probe(2.3, 0.4, 1.35, 10.0))
# another width and finger count than the tables' 5 um single finger, in the same width bin
DIRECT_W_UM = 10.0
DIRECT_NF = 2
LIMITS_PCT = {"id_per_um": 2.0, "gm_id": 2.0, "gds_per_um": 5.0}
# the other figures of a lookup, held to a looser bound of the project's own
OTHER_LIMITS_PCT = {"gmbs_gm": 5.0, "vth": 2.0, "cgg_per_um": 5.0, "cgs_per_um": 5.0, "drain_per_um": 5.0, "ft_hz": 5.0}
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "cgg", "cgs", "cdd", "capbd")


@dataclass(frozen=True)
class Compared:
    corner: str
    device: str
    quantity: str
    table: float
    direct: float
    probe: int = 0

    @property
    def error_pct(self) -> float:
        return 100 * (self.table - self.direct) / self.direct

    @property
    def limit_pct(self) -> float:
        return LIMITS_PCT.get(self.quantity) or OTHER_LIMITS_PCT[self.quantity]

    @property
    def passed(self) -> bool:
        return abs(self.error_pct) <= self.limit_pct


TAGS = {"nfet": "n", "pfet": "p", "nfet_lvt": "nl", "pfet_lvt": "pl"}


def tag_of(device: str, probe: int) -> str:
    return f"{TAGS[device]}{probe}"


def direct_deck(kit: Kit, corner: Corner, vgs: dict[tuple[str, int], float]) -> str:
    lines = [
        f"* direct operating points for the table cross-check at {corner.name}",
        f".lib {kit.models} {corner.process}",
        f".temp {corner.temp:g}",
    ]
    for (device, index), gate in vgs.items():
        probe, tag, model = PROBES[index], tag_of(device, index), kit.device(device)
        if device.startswith("n"):
            lines += [f"Vgs_{tag} g_{tag} 0 {gate:.6f}", f"Vds_{tag} d_{tag} 0 {probe.vds:g}", f"Vsb_{tag} 0 b_{tag} {probe.vsb:g}"]
        else:
            lines += [f"Vgs_{tag} 0 g_{tag} {gate:.6f}", f"Vds_{tag} 0 d_{tag} {probe.vds:g}", f"Vsb_{tag} b_{tag} 0 {probe.vsb:g}"]
        lines.append(f"X{tag} d_{tag} g_{tag} 0 b_{tag} {model} w={DIRECT_W_UM:g} l={probe.l_um:g} nf={DIRECT_NF}")
    lines += [".control", "op"]
    for device, index in vgs:
        tag, model = tag_of(device, index), kit.device(device)
        for q in QUANTITIES:
            lines.append(f"let {tag}_{q} = abs(@m.x{tag}.m{model}[{q}])")
            lines.append(f'echo "direct {tag}_{q} $&{tag}_{q}"')
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_direct(text: str) -> dict[str, float]:
    wanted = [f"{tag_of(device, index)}_{q}" for device in TAGS for index in range(len(PROBES)) for q in QUANTITIES]
    try:
        return echoed(text, "direct", "direct operating point", wanted)
    except SpiceError as error:
        raise TableError(str(error)) from None


def check_corner(kit: Kit, corner: Corner, tables: Path, work: Path) -> list[Compared]:
    points = {}
    for device in TAGS:
        table = Table(tables / f"{corner.name}.npz", device)
        for index, probe in enumerate(PROBES):
            points[device, index] = table.lookup(probe.l_um, probe.gm_id, probe.vds, probe.vsb).point(0)
    result = run(kit, work / corner.name, direct_deck(kit, corner, {key: p.vgs for key, p in points.items()}), "direct.cir")
    direct = parse_direct(result.stdout)
    compared: list[Compared] = []
    for (device, index), point in points.items():
        tag = tag_of(device, index)
        current, gm, gds, gmbs, vth, cgg, cgs, cdd, capbd = (direct[f"{tag}_{q}"] for q in QUANTITIES)
        pairs = [
            ("id_per_um", point.id_per_um, current / DIRECT_W_UM),
            ("gm_id", point.gm_id, gm / current),
            ("gds_per_um", point.gds_per_um, gds / DIRECT_W_UM),
            ("gmbs_gm", point.gmbs_gm, gmbs / gm),
            ("vth", point.vth, vth),
            ("cgg_per_um", point.cgg_per_um, cgg / DIRECT_W_UM),
            ("cgs_per_um", point.cgs_per_um, cgs / DIRECT_W_UM),
            ("drain_per_um", point.drain_per_um, (cdd + capbd) / DIRECT_W_UM),
            ("ft_hz", point.ft_hz, gm / (2 * math.pi * cgg)),
        ]
        compared += [Compared(corner.name, device, name, table, value, index) for name, table, value in pairs]
    return compared


def check(kit: Kit, corners: list[Corner], tables: Path, work: Path, jobs: int) -> list[Compared]:
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda c: check_corner(kit, c, tables, work), corners))
    return [c for result in results for c in result]


def worst(compared: list[Compared], quantity: str) -> Compared:
    """The largest error of one quantity, whatever its sign."""
    chosen = [c for c in compared if c.quantity == quantity]
    return bench.greatest(chosen, lambda c: abs(c.error_pct), TableError(f"no cross-check of {quantity}"))


def markdown(compared: list[Compared]) -> str:
    lines = [
        "| corner | device | point | quantity | table | direct | error (%) | limit (%) | result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for c in compared:
        verdict = "pass" if c.passed else "FAIL"
        lines.append(
            f"| {c.corner} | {c.device} | {c.probe + 1} | {c.quantity} | {c.table:.4g} | {c.direct:.4g} | {c.error_pct:+.2f} | {c.limit_pct:g} | {verdict} |"
        )
    return "\n".join(lines) + "\n"


def summary(compared: list[Compared]) -> str:
    """Errors in % of every quantity, a row for each corner and device."""
    quantities = [*LIMITS_PCT, *OTHER_LIMITS_PCT]
    header = "| corner | device | point | " + " | ".join(quantities) + " |"
    limits = "| limit (%) | | | " + " | ".join(f"{LIMITS_PCT.get(q) or OTHER_LIMITS_PCT[q]:g}" for q in quantities) + " |"
    lines = [header, "|" + "---|" * (len(quantities) + 3), limits]
    rows: dict[tuple[str, str, int], dict[str, Compared]] = {}
    for c in compared:
        rows.setdefault((c.corner, c.device, c.probe), {})[c.quantity] = c
    for (corner, device, probe), found in rows.items():
        cells = []
        for q in quantities:
            one = found.get(q)
            cells.append("" if one is None else f"{one.error_pct:+.2f}" + ("" if one.passed else " FAIL"))
        lines.append(f"| {corner} | {device} | {probe + 1} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"
