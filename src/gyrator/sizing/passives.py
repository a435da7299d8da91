from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from gyrator.design import PassiveSizes
from gyrator.kit import Kit
from gyrator.spice import SpiceError, echoed, run

R2_W_NM = 350


class PassiveError(Exception):
    pass


@dataclass(frozen=True)
class Passives:
    """R2 and C2 as drawn from the kit: the resistor's length at its 0.35 um width and the capacitor's side."""

    r2_l_um: float
    c2_side_um: float


def passive_deck(kit: Kit) -> str:
    """Two lengths of resistor and two sides of capacitor at tt, for a straight-line fit of each."""
    return "\n".join(
        [
            "* res_xhigh_po_0p35 and cap_mim_m3_1 at tt, two sizes each",
            f".lib {kit.models} tt",
            ".temp 27",
            "V1 a 0 1",
            "XR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=1",
            "V2 b 0 1",
            "XR2 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=2",
            "V3 c 0 dc 0 ac 1",
            "XC1 c 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20",
            "V4 d 0 dc 0 ac 1",
            "XC2 d 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40",
            ".control",
            "op",
            "let r1 = i(v1)",
            "let r2 = i(v2)",
            'echo "passive r1 $&r1"',
            'echo "passive r2 $&r2"',
            "ac lin 1 1e6 1e6",
            "let c1 = imag(i(v3))",
            "let c2 = imag(i(v4))",
            'echo "passive c1 $&c1"',
            'echo "passive c2 $&c2"',
            "quit",
            ".endc",
            ".end",
            "",
        ]
    )


def solve_passives(found: dict[str, float], r2_ohm: float, c2_f: float) -> Passives:
    """R = a + b l from l of 1 and 2 um; C = p s^2 + q s from sides of 20 and 40 um (imag(i) of 1 V at 1 MHz)."""
    r1, r2 = 1 / abs(found["r1"]), 1 / abs(found["r2"])
    per_um = r2 - r1
    if per_um <= 0:
        raise PassiveError(f"passive calibration: resistance does not grow with length ({r1:g} and {r2:g} ohm)")
    length = 1 + (r2_ohm - r1) / per_um
    omega = 2 * math.pi * 1e6
    c1, c2 = abs(found["c1"]) / omega, abs(found["c2"]) / omega
    # c1 = 400 p + 20 q, c2 = 1600 p + 40 q
    area = (c2 - 2 * c1) / 800
    edge = (c1 - 400 * area) / 20
    if area <= 0 or length <= 0:
        raise PassiveError(f"passive calibration: no size for R2 {r2_ohm:g} ohm or C2 {c2_f:g} F")
    side = (-edge + math.sqrt(edge**2 + 4 * area * c2_f)) / (2 * area)
    return Passives(round(length, 3), round(side, 2))


def calibrate(kit: Kit, work: Path) -> dict[str, float]:
    result = run(kit, work / "passives", passive_deck(kit), "passives.cir")
    try:
        return echoed(result.stdout, "passive", "passive calibration", ["r1", "r2", "c1", "c2"])
    except SpiceError as error:
        raise PassiveError(str(error)) from None


def sizes(found: dict[str, float], kit: Kit, r2_ohm: float, c2_f: float, segments: int) -> PassiveSizes:
    """R2 as equal segments of res_xhigh_po_0p35 in parallel and C2 as one square cap_mim_m3_1, on the kit's grid."""
    drawn = solve_passives(found, segments * r2_ohm, c2_f)
    return PassiveSizes(segments, R2_W_NM, kit.snap(drawn.r2_l_um * 1000), kit.snap(drawn.c2_side_um * 1000))
