"""Lookup in the gm/ID tables on L, gm/ID, VDS and VSB, never outside the grid."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from gyrator.tables import TableError

DEVICES = ("nfet", "pfet")
FINE_STEP_V = 0.001
FEMTO = 1e15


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

    @property
    def gds_per_um(self) -> float:
        return self.gm_id * self.id_per_um / self.gm_gds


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


class Table:
    """One device at one corner."""

    def __init__(self, path: Path, device: str, method: str = "pchip") -> None:
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}; devices: {', '.join(DEVICES)}")
        try:
            data = np.load(path)
        except (OSError, ValueError) as error:
            raise TableError(f"cannot read table {path}: {error}") from None
        self.path = path
        self.device = device
        self.corner = str(data["corner"])
        self.temp = float(data["temp"])
        self.ngspice = str(data["ngspice"])
        self.width_um = float(data["width_um"])
        self.lengths = np.asarray(data[f"{device}_l"], dtype=float)
        self.vsb = np.asarray(data["vsb"], dtype=float)
        self.vds = np.asarray(data["vds"], dtype=float)
        self.vgs = np.asarray(data["vgs"], dtype=float)
        grid = (np.log(self.lengths), self.vsb, self.vds, self.vgs)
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
        }
        self.interpolators = {name: RegularGridInterpolator(grid, v, method=method) for name, v in values.items()}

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
        value = {name: float(f(where)[0]) for name, f in self.interpolators.items()}
        current = math.exp(value["log_id"])
        gm = value["gm_id"] * current
        gds = math.exp(value["log_gds"])
        width = self.width_um
        return Point(
            vgs=vgs,
            gm_id=value["gm_id"],
            id_per_um=current / width,
            gm_gds=gm / gds,
            gmbs_gm=value["gmbs_gm"],
            ft_hz=gm * FEMTO / (2 * math.pi * value["cgg"]),
            vth=value["vth"],
            cgg_per_um=value["cgg"] / FEMTO / width,
            cgs_per_um=value["cgs"] / FEMTO / width,
            cgd_per_um=value["cgd"] / FEMTO / width,
        )
