"""Lookup in the gm/ID tables on L, gm/ID (or current density), VDS and VSB, never outside the grid."""

from __future__ import annotations

import math
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from gyrator.corners import CORNERS, Corner
from gyrator.gmid.pchip import Frame, fold, hermite, slopes
from gyrator.gmid.tables import TableError

DEVICES = ("nfet", "pfet", "nfet_lvt", "pfet_lvt")
FINE_STEP_V = 0.001
FEMTO = 1e15
NAMES = ("log_id", "gm_id", "log_gds", "gmbs_gm", "vth", "cgg", "cgs", "cgd", "cdd", "capbd")
CHUNK = 256
ROOT_STEPS = 8


@dataclass(frozen=True)
class Point:
    """One bias point of a device. Densities are per um of width, voltages are magnitudes."""

    vgs: float
    gm_id: float
    id_per_um: float
    gm_gds: float
    gmbs_gm: float
    ft_hz: float
    vth: float
    cgg_per_um: float
    cgs_per_um: float
    cgd_per_um: float
    cdd_per_um: float
    capbd_per_um: float

    @property
    def drain_per_um(self) -> float:
        """Capacitance of the drain node to every other node held still: cdd and the drain junction."""
        return self.cdd_per_um + self.capbd_per_um

    @property
    def gds_per_um(self) -> float:
        return self.gm_id * self.id_per_um / self.gm_gds


@dataclass(frozen=True)
class Points:
    """Many bias points of a device, as arrays of one length; the same figures as Point."""

    vgs: np.ndarray
    gm_id: np.ndarray
    id_per_um: np.ndarray
    gm_gds: np.ndarray
    gmbs_gm: np.ndarray
    ft_hz: np.ndarray
    vth: np.ndarray
    cgg_per_um: np.ndarray
    cgs_per_um: np.ndarray
    cgd_per_um: np.ndarray
    cdd_per_um: np.ndarray
    capbd_per_um: np.ndarray

    @property
    def drain_per_um(self) -> np.ndarray:
        return np.asarray(self.cdd_per_um + self.capbd_per_um)

    @property
    def gds_per_um(self) -> np.ndarray:
        return np.asarray(self.gm_id * self.id_per_um / self.gm_gds)

    def __len__(self) -> int:
        return len(self.vgs)

    def point(self, index: int) -> Point:
        return Point(**{name: float(getattr(self, name)[index]) for name in Point.__dataclass_fields__})


def inside(values: np.ndarray, axis: np.ndarray) -> np.ndarray:
    """A voltage for a lookup, held on the grid; margins are always taken from the true value."""
    return np.asarray(np.clip(values, axis[0], axis[-1]))


def figures(value: dict[str, np.ndarray], vgs: np.ndarray, width: float) -> dict[str, np.ndarray]:
    """The figures of Point from interpolated values, an entry for each point."""
    current = np.exp(value["log_id"])
    gm = value["gm_id"] * current
    return {
        "vgs": vgs,
        "gm_id": value["gm_id"],
        "id_per_um": current / width,
        "gm_gds": gm / np.exp(value["log_gds"]),
        "gmbs_gm": value["gmbs_gm"],
        "ft_hz": gm * FEMTO / (2 * np.pi * value["cgg"]),
        "vth": value["vth"],
        "cgg_per_um": value["cgg"] / FEMTO / width,
        "cgs_per_um": value["cgs"] / FEMTO / width,
        "cgd_per_um": value["cgd"] / FEMTO / width,
        "cdd_per_um": value["cdd"] / FEMTO / width,
        "capbd_per_um": value["capbd"] / FEMTO / width,
    }


def strongest_crossing(vgs: np.ndarray, gm_id: np.ndarray, target: float, where: str) -> float:
    """VGS of the last crossing of gm/ID through the target, on the strong-inversion side.

    gm/ID of pfet_01v8 has a second hump in weak inversion, so a value there can be
    met at more than one VGS. The highest VGS is taken, which needs the least area.
    """
    above = gm_id >= target
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(crossings):
        raise TableError(f"{where}: gm/ID {target:g} is outside the table ({gm_id.min():.3g} to {gm_id.max():.3g})")
    i = int(crossings[-1])
    fraction = (gm_id[i] - target) / (gm_id[i] - gm_id[i + 1])
    return float(vgs[i] + fraction * (vgs[i + 1] - vgs[i]))


@dataclass(frozen=True)
class Where:
    """Each point's frames on L, VSB and VDS, and the page (corner) of a stacked table it reads."""

    length: Frame
    bias: Frame
    drain: Frame
    page: np.ndarray

    def pick(self, rows: np.ndarray) -> Where:
        def one(f: Frame) -> Frame:
            return Frame(f.interval[rows], f.start[rows], f.nodes[rows], f.x[rows])

        return Where(one(self.length), one(self.bias), one(self.drain), self.page[rows])

    def repeat(self, times: int) -> Where:
        def one(f: Frame) -> Frame:
            return Frame(np.repeat(f.interval, times), np.repeat(f.start, times), np.repeat(f.nodes, times, axis=0), np.repeat(f.x, times))

        return Where(one(self.length), one(self.bias), one(self.drain), np.repeat(self.page, times))


class Table:
    """One device at one corner, or at several corners stacked as pages (Table.stack).

    at() is the first lookup, one point a call through scipy's RegularGridInterpolator.
    lookup(), by_current() and at_vgs() answer arrays of points with the same
    interpolation, gathered window by window (gyrator.pchip), and at() is kept as the
    reference that they are checked against.
    """

    def __init__(self, path: Path, device: str, method: str = "pchip") -> None:
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}; devices: {', '.join(DEVICES)}")
        try:
            data = np.load(path)
            self._read(data, device)
        except (OSError, ValueError, KeyError) as error:
            raise TableError(f"cannot read table {path} for {device}: {error}") from None
        self.path = path
        self.device = device
        self.method = method
        self.corners = [self.corner]
        self._interpolators: dict[str, RegularGridInterpolator] | None = None

    @classmethod
    def stack(cls, tables: list[Table]) -> Table:
        """One table whose pages are the given tables, in order; they must share the device and grid."""
        if not tables:
            raise TableError("no tables to stack")
        first = tables[0]
        for other in tables[1:]:
            same = other.device == first.device and other.width_um == first.width_um
            same = same and all(np.array_equal(a, b) for a, b in zip(other.axes, first.axes))
            if not same:
                raise TableError(f"{other.path} ({other.device}) does not share the grid of {first.path} ({first.device})")
        stacked = cls.__new__(cls)
        stacked.__dict__.update(first.__dict__)
        stacked.corners = [t.corner for t in tables]
        stacked.corner = ",".join(stacked.corners)
        stacked.grid = [np.concatenate([t.grid[k] for t in tables]) for k in range(len(NAMES))]
        stacked.vgs_slopes = [np.concatenate([t.vgs_slopes[k] for t in tables]) for k in range(len(NAMES))]
        stacked.vds_slopes = [np.concatenate([t.vds_slopes[k] for t in tables]) for k in range(len(NAMES))]
        stacked._interpolators = None
        return stacked

    def _read(self, data: Any, device: str) -> None:
        self.corner = str(data["corner"])
        self.temp = float(data["temp"])
        self.ngspice = str(data["ngspice"])
        self.width_um = float(data["width_um"])
        self.lengths = np.asarray(data[f"{device}_l"], dtype=float)
        self.vsb = np.asarray(data[f"{device}_vsb"], dtype=float)
        self.vds = np.asarray(data["vds"], dtype=float)
        self.vgs = np.asarray(data["vgs"], dtype=float)
        self.axes = (np.log(self.lengths), self.vsb, self.vds, self.vgs)
        current = np.asarray(data[f"{device}_id"])
        floor = 1e-18
        # log of the current keeps weak inversion smooth; the rest are ratios of like size
        values = {
            "log_id": np.log(np.maximum(current, floor)),
            "gm_id": data[f"{device}_gm"] / np.maximum(current, floor),
            "log_gds": np.log(np.maximum(data[f"{device}_gds"], floor)),
            "gmbs_gm": data[f"{device}_gmbs"] / np.maximum(data[f"{device}_gm"], floor),
            "vth": data[f"{device}_vth"],
            "cgg": data[f"{device}_cgg"] * FEMTO,
            "cgs": data[f"{device}_cgs"] * FEMTO,
            "cgd": data[f"{device}_cgd"] * FEMTO,
            "cdd": data[f"{device}_cdd"] * FEMTO,
            "capbd": data[f"{device}_capbd"] * FEMTO,
        }
        shape = tuple(len(axis) for axis in self.axes)
        for name, array in values.items():
            if np.shape(array) != shape:
                raise ValueError(f"{name} has shape {np.shape(array)}, expected {shape}")
        self.values = values
        # one array a quantity with a leading page axis, and the node slopes along VGS, and
        # along VDS on the VGS nodes, which the window fold would compute anyway
        grids = [np.ascontiguousarray(values[name], dtype=float) for name in NAMES]
        self.grid = [g[np.newaxis] for g in grids]
        self.vgs_slopes = [slopes(self.vgs, g)[np.newaxis] for g in grids]
        self.vds_slopes = [np.ascontiguousarray(np.moveaxis(slopes(self.vds, np.moveaxis(g, 2, -1)), -1, 2))[np.newaxis] for g in grids]

    @property
    def interpolators(self) -> dict[str, RegularGridInterpolator]:
        if len(self.corners) != 1:
            raise TableError("the first lookup reads one corner, not a stack")
        if self._interpolators is None:
            self._interpolators = {
                name: RegularGridInterpolator(self.axes, v, method=self.method) for name, v in self.values.items()
            }
        return self._interpolators

    def _inside(self, name: str, value: float, axis: np.ndarray) -> None:
        if not axis[0] <= value <= axis[-1]:
            raise TableError(f"{self.device} at {self.corner}: {name} {value:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")

    def at(self, l_um: float, gm_id: float, vds: float, vsb: float) -> Point:
        self._inside("L", l_um, self.lengths)
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, self.vsb)
        where = f"{self.device} at {self.corner}, L {l_um:g}"
        coarse = self._profile(l_um, vds, vsb, self.vgs)
        near = strongest_crossing(self.vgs, coarse, gm_id, where)
        step = self.vgs[1] - self.vgs[0]
        fine = np.arange(max(near - 2 * step, self.vgs[0]), min(near + 2 * step, self.vgs[-1]) + FINE_STEP_V / 2, FINE_STEP_V)
        vgs = strongest_crossing(fine, self._profile(l_um, vds, vsb, fine), gm_id, where)
        return self._point(l_um, vds, vsb, vgs)

    def _profile(self, l_um: float, vds: float, vsb: float, vgs: np.ndarray) -> np.ndarray:
        count = len(vgs)
        points = np.column_stack([np.full(count, math.log(l_um)), np.full(count, vsb), np.full(count, vds), vgs])
        return np.asarray(self.interpolators["gm_id"](points))

    def _point(self, l_um: float, vds: float, vsb: float, vgs: float) -> Point:
        where = np.array([[math.log(l_um), vsb, vds, vgs]])
        value = {name: np.asarray(f(where)) for name, f in self.interpolators.items()}
        return Points(**figures(value, np.array([vgs]), self.width_um)).point(0)

    # many points a call; page picks the corner of a stacked table for each point

    def lookup(self, l_um: Any, gm_id: Any, vds: Any, vsb: Any, page: Any = 0) -> Points:
        """The bias point of each (L, gm/ID, VDS, VSB), on the strong-inversion side as at() takes it."""
        l_um, gm_id, vds, vsb, page = self._arrays(l_um, gm_id, vds, vsb, page)
        return self._chunked(lambda sl: self._lookup(l_um[sl], gm_id[sl], vds[sl], vsb[sl], page[sl], sl.start), len(l_um))

    def by_current(self, l_um: Any, id_per_um: Any, vds: Any, vsb: Any, page: Any = 0) -> Points:
        """The bias point of each (L, ID/W in A/um, VDS, VSB): a device of known size and current."""
        l_um, density, vds, vsb, page = self._arrays(l_um, id_per_um, vds, vsb, page)
        if np.any(density <= 0):
            index = int(np.argmax(density <= 0))
            raise TableError(f"{self.device} at {self.corner}: point {index}: ID/W {density[index]:g} A/um is not positive")
        return self._chunked(lambda sl: self._by_current(l_um[sl], density[sl], vds[sl], vsb[sl], page[sl], sl.start), len(l_um))

    def at_vgs(self, l_um: Any, vgs: Any, vds: Any, vsb: Any, page: Any = 0) -> Points:
        l_um, vgs, vds, vsb, page = self._arrays(l_um, vgs, vds, vsb, page)
        self._all_inside("VGS", vgs, self.vgs)
        return self._chunked(lambda sl: self._points(self._where(l_um[sl], vds[sl], vsb[sl], page[sl]), vgs[sl]), len(l_um))

    def _arrays(self, *values: Any) -> list[np.ndarray]:
        arrays = [np.atleast_1d(np.asarray(v, dtype=float)) for v in np.broadcast_arrays(*values)]
        if arrays[0].ndim != 1:
            raise TableError(f"{self.device} at {self.corner}: points must be scalars or one-dimensional arrays")
        if not all(np.all(np.isfinite(a)) for a in arrays):
            raise TableError(f"{self.device} at {self.corner}: a point is not a finite number")
        self._all_inside("L", arrays[0], self.lengths)
        self._all_inside("VDS", arrays[2], self.vds)
        self._all_inside("VSB", arrays[3], self.vsb)
        page = arrays[4]
        if np.any((page != np.round(page)) | (page < 0) | (page >= len(self.corners))):
            raise TableError(f"{self.device}: a page is not one of the {len(self.corners)} corners of the table")
        arrays[4] = page.astype(int)
        return arrays

    def _all_inside(self, name: str, values: np.ndarray, axis: np.ndarray) -> None:
        outside = (values < axis[0]) | (values > axis[-1])
        if np.any(outside):
            index = int(np.argmax(outside))
            raise TableError(
                f"{self.device} at {self.corner}: point {index}: {name} {values[index]:g} is outside the table ({axis[0]:g} to {axis[-1]:g})"
            )

    def _chunked(self, work: Callable[[slice], Points], count: int) -> Points:
        parts = [work(slice(begin, min(begin + CHUNK, count))) for begin in range(0, count, CHUNK)]
        return Points(**{name: np.concatenate([getattr(p, name) for p in parts]) for name in Point.__dataclass_fields__})

    def _where(self, l_um: np.ndarray, vds: np.ndarray, vsb: np.ndarray, page: np.ndarray) -> Where:
        return Where(Frame.on(self.axes[0], np.log(l_um)), Frame.on(self.axes[1], vsb), Frame.on(self.axes[2], vds), page)

    def _at_vgs(self, where: Where, vgs: np.ndarray, names: tuple[int, ...]) -> np.ndarray:
        """Interpolated quantities (count, len(names)) at each point's VGS."""
        count = len(vgs)
        window = np.arange(4)
        step = np.clip(np.searchsorted(self.vgs, vgs, side="right") - 1, 0, len(self.vgs) - 2)
        page = where.page[:, None, None, None, None]
        a = (where.length.start[:, None] + window)[:, :, None, None, None]
        b = (where.bias.start[:, None] + window)[:, None, :, None, None]
        c = (where.drain.start[:, None] + window)[:, None, None, :, None]
        e = (step[:, None] + np.arange(2))[:, None, None, None, :]
        values = np.stack([self.grid[k][page, a, b, c, e] for k in names], axis=-1)
        derivatives = np.stack([self.vgs_slopes[k][page, a, b, c, e] for k in names], axis=-1)
        h = (self.vgs[step + 1] - self.vgs[step]).reshape(count, 1, 1, 1, 1)
        dx = (vgs - self.vgs[step]).reshape(count, 1, 1, 1, 1)
        folded = hermite(values[..., 0, :], values[..., 1, :], derivatives[..., 0, :], derivatives[..., 1, :], h, dx)
        folded = np.moveaxis(folded, -1, 1)
        folded = fold(folded, where.drain.expand(3))
        folded = fold(folded, where.bias.expand(2))
        return fold(folded, where.length.expand(1))

    def _on_nodes(self, where: Where, name: int) -> np.ndarray:
        """One quantity (count, VGS nodes) on every VGS node of the table, at each point's L, VSB and VDS."""
        drain = where.drain
        count = len(drain.x)
        window = np.arange(4)
        page = where.page[:, None, None, None]
        a = (where.length.start[:, None] + window)[:, :, None, None]
        b = (where.bias.start[:, None] + window)[:, None, :, None]
        c = (drain.interval[:, None] + np.arange(2))[:, None, None, :]
        values = self.grid[name][page, a, b, c, :]
        derivatives = self.vds_slopes[name][page, a, b, c, :]
        h = (self.vds[drain.interval + 1] - self.vds[drain.interval]).reshape(count, 1, 1, 1)
        dx = (drain.x - self.vds[drain.interval]).reshape(count, 1, 1, 1)
        folded = hermite(values[:, :, :, 0], values[:, :, :, 1], derivatives[:, :, :, 0], derivatives[:, :, :, 1], h, dx)
        folded = np.moveaxis(folded, -1, 1)
        folded = fold(folded, where.bias.expand(2))
        return fold(folded, where.length.expand(1))

    def _points(self, where: Where, vgs: np.ndarray) -> Points:
        value = self._at_vgs(where, vgs, tuple(range(len(NAMES))))
        column = {name: value[:, k] for k, name in enumerate(NAMES)}
        return Points(**figures(column, vgs, self.width_um))

    def _named(self, l_um: np.ndarray, page: np.ndarray, first: int) -> Callable[[int], str]:
        def name(index: int) -> str:
            return f"{self.device} at {self.corners[page[index]]}, point {first + index}, L {l_um[index]:g}"

        return name

    def _lookup(self, l_um: np.ndarray, gm_id: np.ndarray, vds: np.ndarray, vsb: np.ndarray, page: np.ndarray, first: int) -> Points:
        where = self._where(l_um, vds, vsb, page)
        count = len(l_um)
        rows = np.arange(count)
        named = self._named(l_um, page, first)

        coarse = self._on_nodes(where, NAMES.index("gm_id"))
        last = self._last_crossing(coarse, gm_id, np.ones_like(coarse, dtype=bool), named)
        near = self._cross(self.vgs[last], self.vgs[last + 1], coarse[rows, last], coarse[rows, last + 1], gm_id)

        step = self.vgs[1] - self.vgs[0]
        low = np.maximum(near - 2 * step, self.vgs[0])
        high = np.minimum(near + 2 * step, self.vgs[-1])
        counts = np.ceil((high + FINE_STEP_V / 2 - low) / FINE_STEP_V).astype(int)

        # the 1 mV samples of at()'s window that cover the coarse interval come first;
        # a row with no crossing among them takes its whole window
        span = int(np.ceil(step / FINE_STEP_V)) + 5
        first_sample = np.clip(np.floor((self.vgs[last] - low) / FINE_STEP_V).astype(int) - 2, 0, None)
        vgs = np.empty(count)
        found = self._fine(where, rows, first_sample, span, low, counts, gm_id, vgs)
        if not np.all(found):
            rest = rows[~found]
            widest = int(counts[rest].max())
            self._fine(where, rest, np.zeros(len(rest), dtype=int), widest, low, counts, gm_id, vgs, named)
        return self._points(where, vgs)

    def _fine(
        self,
        where: Where,
        rows: np.ndarray,
        first_sample: np.ndarray,
        span: int,
        low: np.ndarray,
        counts: np.ndarray,
        gm_id: np.ndarray,
        vgs: np.ndarray,
        named: Callable[[int], str] | None = None,
    ) -> np.ndarray:
        """The last crossing among `span` 1 mV samples from first_sample, written into vgs; which rows had one."""
        index = first_sample[:, None] + np.arange(span)[None, :]
        valid = index < counts[rows, None]
        sample = low[rows, None] + index * FINE_STEP_V
        inside = np.where(valid, sample, low[rows, None])
        spread = where.pick(rows).repeat(span)
        profile = self._at_vgs(spread, inside.ravel(), (NAMES.index("gm_id"),)).reshape(len(rows), span)
        target = gm_id[rows]
        above = profile >= target[:, None]
        crossing = above[:, :-1] & ~above[:, 1:] & valid[:, 1:]
        found = crossing.any(axis=1)
        if named is not None and not np.all(found):
            index_row = int(np.argmin(found))
            row = profile[index_row][valid[index_row]]
            raise TableError(
                f"{named(int(rows[index_row]))}: gm/ID {target[index_row]:g} is outside the table ({row.min():.3g} to {row.max():.3g})"
            )
        k = crossing.shape[1] - 1 - np.argmax(crossing[:, ::-1], axis=1)
        at = np.arange(len(rows))
        crossed = self._cross(sample[at, k], sample[at, k + 1], profile[at, k], profile[at, k + 1], target)
        vgs[rows[found]] = crossed[found]
        return np.asarray(found)

    @staticmethod
    def _cross(x0: np.ndarray, x1: np.ndarray, y0: np.ndarray, y1: np.ndarray, target: np.ndarray) -> np.ndarray:
        return np.asarray(x0 + (y0 - target) / (y0 - y1) * (x1 - x0))

    @staticmethod
    def _last_crossing(profile: np.ndarray, target: np.ndarray, valid: np.ndarray, named: Callable[[int], str]) -> np.ndarray:
        """Index of the last downward crossing of each row through its target, as strongest_crossing takes it."""
        above = profile >= target[:, None]
        crossing = above[:, :-1] & ~above[:, 1:] & valid[:, 1:]
        found = crossing.any(axis=1)
        if not np.all(found):
            index = int(np.argmin(found))
            row = profile[index][valid[index]]
            raise TableError(f"{named(index)}: gm/ID {target[index]:g} is outside the table ({row.min():.3g} to {row.max():.3g})")
        return np.asarray(crossing.shape[1] - 1 - np.argmax(crossing[:, ::-1], axis=1))

    def _by_current(self, l_um: np.ndarray, density: np.ndarray, vds: np.ndarray, vsb: np.ndarray, page: np.ndarray, first: int) -> Points:
        where = self._where(l_um, vds, vsb, page)
        name = NAMES.index("log_id")
        target = np.log(density * self.width_um)
        coarse = self._on_nodes(where, name)
        below = coarse < target[:, None]
        rising = below[:, :-1] & ~below[:, 1:]
        found = rising.any(axis=1)
        if not np.all(found):
            index = int(np.argmin(found))
            low_end, high_end = np.exp(coarse[index].min()) / self.width_um, np.exp(coarse[index].max()) / self.width_um
            raise TableError(
                f"{self._named(l_um, page, first)(index)}: ID/W {density[index]:g} A/um is outside the table ({low_end:.3g} to {high_end:.3g})"
            )
        # the last rise, past which the current only grows with VGS; then false position
        # with the Illinois step inside that interval
        k = rising.shape[1] - 1 - np.argmax(rising[:, ::-1], axis=1)
        rows = np.arange(len(k))
        low, high = self.vgs[k].copy(), self.vgs[k + 1].copy()
        f_low, f_high = coarse[rows, k] - target, coarse[rows, k + 1] - target
        side = np.zeros(len(k), dtype=int)
        for _ in range(ROOT_STEPS):
            middle = high - f_high * (high - low) / (f_high - f_low)
            f_middle = self._at_vgs(where, middle, (name,))[:, 0] - target
            under = f_middle < 0
            low, f_low = np.where(under, middle, low), np.where(under, f_middle, f_low)
            high, f_high = np.where(under, high, middle), np.where(under, f_high, f_middle)
            f_high = np.where(under & (side == 1), f_high / 2, f_high)
            f_low = np.where(~under & (side == -1), f_low / 2, f_low)
            side = np.where(under, 1, -1)
        vgs = np.where(np.abs(f_low) < np.abs(f_high), low, high)
        return self._points(where, vgs)


class Tables:
    """The tables of the chosen corners, each device stacked with one page a corner."""

    def __init__(self, folder: Path, corners: tuple[Corner, ...] = CORNERS) -> None:
        self.folder = folder
        self.corners = corners
        self.cache: dict[str, Table] = {}

    def get(self, device: str) -> Table:
        if device not in self.cache:
            pages = []
            for corner in self.corners:
                path = self.folder / f"{corner.name}.npz"
                if not path.is_file():
                    raise TableError(f"no table for corner {corner.name} in {self.folder} (run gyrator tables)")
                pages.append(Table(path, device))
            self.cache[device] = Table.stack(pages)
        return self.cache[device]

    def names(self) -> list[str]:
        return [c.name for c in self.corners]
