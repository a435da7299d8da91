"""Time of a lookup a point: the vectorised lookup, the first one, and a direct ngspice operating point."""

from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gyrator.corners import Corner
from gyrator.gmid.lookup import Point, Points, Table
from gyrator.gmid.tables import DEVICES, TableError
from gyrator.kit import Kit
from gyrator.spice import run

SEED = 8
POINTS = 10
CALLS = 20
DIRECT_POINTS = 2
AGREEMENT = 1e-3
FIELDS = ("vgs", "gm_id", "id_per_um", "gm_gds", "gmbs_gm", "vth", "cgg_per_um", "cgs_per_um", "cgd_per_um", "cdd_per_um", "capbd_per_um")


@dataclass(frozen=True)
class Timed:
    new_s: float
    old_s: float
    direct_s: float
    points: int
    direct_runs: int
    worst: float
    worst_where: str

    @property
    def ratios(self) -> tuple[float, float]:
        return self.old_s / self.new_s, self.direct_s / self.new_s


def bench_points(table: Table, count: int, rng: np.random.Generator) -> tuple[np.ndarray, ...]:
    lengths = np.exp(rng.uniform(np.log(table.lengths[0]), np.log(table.lengths[-1]), count))
    gm_id = rng.uniform(6, 16, count)
    vds = rng.uniform(0.15, 1.7, count)
    vsb = rng.uniform(0, min(table.vsb[-1], 1.0), count)
    return lengths, gm_id, vds, vsb


def difference(new: Point, old: Point) -> tuple[float, str]:
    worst, name = 0.0, ""
    for field in FIELDS:
        a, b = getattr(new, field), getattr(old, field)
        error = abs(a - b) / abs(b) if b else abs(a)
        if error > worst:
            worst, name = error, field
    return worst, name


def direct_deck(kit: Kit, corner: Corner, device: str, l_um: float, vgs: float, vds: float, vsb: float) -> str:
    model = kit.device(device)
    if device.startswith("n"):
        sources = [f"Vgs g 0 {vgs:.6f}", f"Vds d 0 {vds:.6f}", f"Vsb 0 b {vsb:.6f}"]
    else:
        sources = [f"Vgs 0 g {vgs:.6f}", f"Vds 0 d {vds:.6f}", f"Vsb b 0 {vsb:.6f}"]
    return "\n".join(
        [
            f"* one direct operating point of {model} at {corner.name}",
            f".lib {kit.models} {corner.process}",
            f".temp {corner.temp:g}",
            *sources,
            f"X1 d g 0 b {model} w=5 l={l_um:.4f} nf=1",
            ".control",
            "op",
            f"let gm = @m.x1.m{model}[gm]",
            'echo "direct gm $&gm"',
            "quit",
            ".endc",
            ".end",
            "",
        ]
    )


def bench(kit: Kit, corner: Corner, tables: Path, work: Path) -> Timed:
    rng = np.random.default_rng(SEED)
    path = tables / f"{corner.name}.npz"
    new_s = old_s = direct_s = 0.0
    count = direct_runs = 0
    worst, worst_where = 0.0, "no point"
    for device in DEVICES:
        table = Table(path, device)
        points = bench_points(table, POINTS, rng)

        start = time.perf_counter()
        for _ in range(CALLS):
            found: Points = table.lookup(*points)
        new_s += (time.perf_counter() - start) / CALLS

        start = time.perf_counter()
        old = [table.at(*(float(axis[i]) for axis in points)) for i in range(POINTS)]
        old_s += time.perf_counter() - start

        for i, reference in enumerate(old):
            error, field = difference(found.point(i), reference)
            if error >= worst:
                worst, worst_where = error, f"{device} point {i} ({field})"

        for i in range(DIRECT_POINTS):
            start = time.perf_counter()
            l_um, _, vds, vsb = (float(axis[i]) for axis in points)
            result = run(kit, work / f"{device}_{i}", direct_deck(kit, corner, device, l_um, float(found.vgs[i]), vds, vsb))
            direct_s += time.perf_counter() - start
            if "direct gm" not in result.stdout:
                raise TableError(f"direct operating point of {device} printed no gm")
            direct_runs += 1
        count += POINTS
    agree(worst, worst_where)
    return Timed(new_s / count, old_s / count, direct_s / direct_runs, count, direct_runs, worst, worst_where)


def agree(worst: float, where: str) -> None:
    if not worst <= AGREEMENT:
        raise TableError(f"the two lookups differ by {worst:.2e} at {where}, more than {AGREEMENT:g}")


def report(timed: Timed, corner: str) -> str:
    old_ratio, direct_ratio = timed.ratios
    return "\n".join(
        [
            f"bench-lookup at {corner}: {timed.points} points, {POINTS} of each device, seed {SEED}",
            f"  vectorised lookup  {timed.new_s * 1e3:9.3f} ms a point (mean of {CALLS} calls on all points of a device)",
            f"  first lookup       {timed.old_s * 1e3:9.3f} ms a point",
            f"  direct ngspice op  {timed.direct_s * 1e3:9.3f} ms a point ({timed.direct_runs} runs, one point and one model load each)",
            f"  ratios: first/vectorised {old_ratio:.0f}, direct/vectorised {direct_ratio:.0f}",
            f"  largest relative difference of the two lookups {timed.worst:.1e} ({timed.worst_where}), limit {AGREEMENT:g}",
            "",
        ]
    )
