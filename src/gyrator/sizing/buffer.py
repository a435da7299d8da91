"""The W buffer: a flipped voltage follower, sized at tt and checked at every corner from the tables.

W swings R2/(w Leq) times the port voltage about REF, and the buffer sinks and sources
the port current, the same current that flows in R2.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from gyrator.design import VDD
from gyrator.gmid.lookup import Points, Table, inside

# the buffer's quiescent current over the peak port current of the binding benches
PEAK_SHARE = 2.0
# flipped voltage follower: a weakly inverted follower leaves the shunt device's gate, and so
# the follower's own drain, as high as it can above W
FOLLOWER_L_UM, FOLLOWER_GM_ID = 0.5, 18.0
SHUNT_L_UM, SHUNT_GM_ID = 0.5, 16.0
SOURCE_L_UM, SOURCE_GM_ID = 1.0, 10.0


def port_current(port_v: float, frequency_hz: float, leq_h: float) -> float:
    """Peak current of a port driven to port_v at frequency_hz, all of it through R2 and the buffer."""
    return port_v / (2 * math.pi * frequency_hz * leq_h)


@dataclass(frozen=True)
class FollowerPoint:
    """The flipped voltage follower at one current in the shunt device (quiescent or at a swing peak)."""

    x: np.ndarray
    z: np.ndarray
    follower: Points
    shunt: Points
    source: Points
    margins: dict[str, np.ndarray]


@dataclass(frozen=True)
class Part:
    total_w_um: float
    l_um: float


@dataclass(frozen=True)
class Follower:
    """Flipped voltage follower: the follower (gate Z, source W, drain X) carries the
    source's current, and the shunt device (gate X, drain W) takes what the load leaves."""

    follower: Part
    shunt: Part
    source: Part
    current_a: float

    def point(self, nfet: Table, pfet: Table, w: np.ndarray, shunt_a: np.ndarray, page: np.ndarray) -> FollowerPoint:
        """Operating point with W at w and shunt_a in the shunt device (clipped at 1 nA when the load takes it all)."""
        zeros = np.zeros(len(page))
        per_um = np.maximum(shunt_a, 1e-9) / self.shunt.total_w_um
        shunt = nfet.by_current(self.shunt.l_um, per_um, inside(w, nfet.vds), zeros, page)
        x = shunt.vgs
        follower = nfet.by_current(
            self.follower.l_um, np.full(len(page), self.current_a / self.follower.total_w_um), inside(x - w, nfet.vds), inside(w, nfet.vsb), page
        )
        source = pfet.by_current(self.source.l_um, np.full(len(page), self.current_a / self.source.total_w_um), inside(VDD - x, pfet.vds), zeros, page)
        margins = {
            "shunt": np.asarray(w - 2 / shunt.gm_id),
            "follower": np.asarray(x - w - 2 / follower.gm_id),
            "source": np.asarray(VDD - x - 2 / source.gm_id),
        }
        return FollowerPoint(x, np.asarray(w + follower.vgs), follower, shunt, source, margins)

    def small_signal(self, point: FollowerPoint) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
        """Rw, beta, the excess delay and the capacitance that the buffer adds at Z.

        The loop through the shunt device holds the follower's current, so beta is
        gm/(gm + gmbs + gds) of the follower, and Rw is 1/gm' of the follower divided by the
        loop gain gm(shunt) R(X). The delay is taken as C(W) over gm' of the follower alone,
        which is the bound without the loop."""
        f, sh, so = point.follower, point.shunt, point.source
        current = self.current_a
        gm1 = f.gm_id * current
        gmbs1 = gm1 * f.gmbs_gm
        gds1 = gm1 / f.gm_gds
        gds3 = so.gm_id * current / so.gm_gds
        gm2 = sh.gm_id * sh.id_per_um * self.shunt.total_w_um
        rx = 1 / (gds1 + gds3)
        rw = 1 / ((gm1 + gmbs1) * (1 + gm2 * rx))
        beta = gm1 / (gm1 + gmbs1 + gds1)
        cw = sh.drain_per_um * self.shunt.total_w_um + f.capbd_per_um * self.follower.total_w_um
        tau = cw / (gm1 + gmbs1)
        cz = (f.cgd_per_um + f.cgs_per_um * (1 - beta)) * self.follower.total_w_um
        return np.asarray(rw), np.asarray(beta), np.asarray(tau), np.asarray(cz)


def size_follower(nfet: Table, pfet: Table, current_a: float, w: float, tt: int) -> Follower:
    """Widths at tt for the quiescent current, with W at REF."""

    def part(table: Table, l_um: float, gm_id: float, vds: float, vsb: float) -> Part:
        return Part(current_a / float(table.lookup(l_um, gm_id, vds, vsb, tt).id_per_um[0]), l_um)

    return Follower(
        part(nfet, FOLLOWER_L_UM, FOLLOWER_GM_ID, 0.3, w),
        part(nfet, SHUNT_L_UM, SHUNT_GM_ID, max(w, 0.1), 0.0),
        part(pfet, SOURCE_L_UM, SOURCE_GM_ID, 1.2, 0.0),
        current_a,
    )
