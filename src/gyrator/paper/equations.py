"""Equations of the FB-VDBA lossy inductance simulators (the FB-VDBA paper, sections III to VII)."""

from __future__ import annotations

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Inductor:
    req_ohm: float
    leq_h: float

    def phase_deg(self, freq_hz: float, parallel: bool) -> float:
        """Phase of the port impedance, Req and Leq in parallel or in series."""
        reactance = 2 * math.pi * freq_hz * self.leq_h
        ratio = self.req_ohm / reactance if parallel else reactance / self.req_ohm
        return math.degrees(math.atan(ratio))


@dataclass(frozen=True)
class Filter:
    fp_hz: float
    q: float


def grounded_parallel(gm: float, r2: float, c2: float, alpha_n: float = 1.0, beta_n: float = 1.0) -> Inductor:
    """Y = 1/R2 + gm alpha_n beta_n / (s R2 C2), eq. (4) and (7)."""
    return Inductor(r2, r2 * c2 / (gm * alpha_n * beta_n))


def floating_series(gm: float, r1: float, c1: float, alpha_p: float = 1.0, beta_p: float = 1.0) -> Inductor:
    """Z = 1/(alpha_p gm) + s R1 C1 beta_p / (gm alpha_p), eq. (3) and (6)."""
    return Inductor(1 / (alpha_p * gm), r1 * c1 * beta_p / (gm * alpha_p))


@dataclass(frozen=True)
class GroundedParasitic:
    """Fig. 9: Req* with Cext in series, in parallel with Leq* and Rext in series."""

    req_ohm: float
    cext_f: float
    leq_h: float
    rext_ohm: float

    def admittance(self, freq_hz: float) -> complex:
        s = 2j * math.pi * freq_hz
        return 1 / (self.req_ohm + 1 / (s * self.cext_f)) + 1 / (s * self.leq_h + self.rext_ohm)


def grounded_parasitic(gm: float, r2: float, c2: float, rw_plus: float, rw_minus: float, rz_minus: float) -> GroundedParasitic:
    """Eq. (12) to (14), for C2 much larger than Cn and Cz- and Rz- much larger than Rw+."""
    series = r2 + rw_minus
    return GroundedParasitic(
        req_ohm=series / (1 + gm * rw_plus),
        cext_f=rz_minus * (1 + gm * rw_plus) * c2 / series,
        leq_h=series * c2 / gm,
        rext_ohm=series / (gm * rz_minus),
    )


def floating_parasitic_impedance(gm: float, r1: float, c1: float, rw_plus: float, rw_minus: float, freq_hz: float) -> complex:
    """Eq. (8)."""
    s = 2j * math.pi * freq_hz
    return (1 + s * (r1 + rw_plus + rw_minus) * c1) / (gm * (1 + s * rw_plus * c1))


def grounded_with_follower(gm: float, r2: float, c2: float, rw: float, cz: float, beta: float = 1.0) -> Inductor:
    """The block's own budget: Leq = (R2 + Rw)(C2 + Cz)/(gm beta), Req = R2 + Rw."""
    return Inductor(r2 + rw, (r2 + rw) * (c2 + cz) / (gm * beta))


def lowpass(gm: float, r1: float, c1: float, clp: float) -> Filter:
    """Eq. (16) and (17)."""
    return Filter(math.sqrt(gm / (r1 * c1 * clp)) / (2 * math.pi), math.sqrt(gm * r1 * c1 / clp))
