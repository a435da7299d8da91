"""Process kit interface: layers, design rules, device names and models."""

from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Pelgrom:
    """The sigma of one device's threshold (V) or resistance (a share): coefficient/sqrt(w l), with w
    and l in um, times the kit's shape (s1/l + c1)(s2/w + c2)(s3/(w l) + c3) where it gives one."""

    coefficient: float
    shape: tuple[float, float, float, float, float, float] = (0.0, 1.0, 0.0, 1.0, 0.0, 1.0)

    def sigma(self, w_um: float, l_um: float) -> float:
        s1, c1, s2, c2, s3, c3 = self.shape
        return self.coefficient / math.sqrt(w_um * l_um) * (s1 / l_um + c1) * (s2 / w_um + c2) * (s3 / (w_um * l_um) + c3)


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    grid_nm: int
    layers: dict[str, tuple[int, int]]
    rules_nm: dict[str, int]
    devices: dict[str, str]
    models: Path
    spiceinit: Path
    extras: dict[str, int] = field(default_factory=dict)
    # by device role; a role that is absent has no mismatch in the kit's models
    pelgrom: dict[str, Pelgrom] = field(default_factory=dict)

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer {name!r}") from None

    def rule(self, name: str) -> int:
        try:
            return self.rules_nm[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule {name!r}") from None

    def device(self, role: str) -> str:
        try:
            return self.devices[role]
        except KeyError:
            raise KitError(f"kit {self.name} has no device for {role!r}") from None

    def mim_side(self, c_f: float) -> int:
        """The side in nm of a square cap_mim_m3_1 of c_f, on the grid and no less than the kit's least width."""
        area_um2 = c_f * 1e18 / self.extras["mim_af_um2"]
        side = self.snap((area_um2**0.5) * 1000 - self.extras["mim_dw_nm"])
        return max(side, self.rule("capm.1"))

    def mim_f(self, w_nm: int, l_nm: int) -> float:
        dw = self.extras["mim_dw_nm"]
        return self.extras["mim_af_um2"] * 1e-18 * (w_nm + dw) * (l_nm + dw) / 1e6

    def snap(self, value_nm: float) -> int:
        """Round up to the manufacturing grid."""
        grid = self.grid_nm
        return int(-(-round(value_nm) // grid) * grid)


KITS = ("sky130",)


def load_kit(name: str, pdk_root: Path | None = None) -> Kit:
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    if pdk_root is None:
        env = os.environ.get("PDK_ROOT")
        if not env:
            raise KitError("PDK_ROOT is not set")
        pdk_root = Path(env)
    from gyrator.kit import sky130

    return sky130.load(pdk_root)
