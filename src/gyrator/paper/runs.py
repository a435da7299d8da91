"""Reproduction of the FB-VDBA paper's examples with the ideal FB-VDBA."""

from __future__ import annotations

import math
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gyrator import measure
from gyrator.kit import Kit
from gyrator.paper import equations
from gyrator.paper.ideal import NAME
from gyrator.spice import read_wrdata, run

STUDY = Path(__file__).resolve().parents[3] / "study" / "paper"
R1, C1, CLP = 1e3, 0.1e-9, 50e-12
R2, C2 = 1e3, 0.1e-9
GM = 0.5e-3
TUNING_MA_V = ("0.2m", "0.3m", "0.5m", "1m")
# section VII of the paper: pole frequency and Q at each tuning point
PAPER_LOWPASS = {"0.2m": (1.0e6, 0.65), "0.3m": (1.3e6, 0.82), "0.5m": (1.58e6, 1.0), "1m": (2.25e6, 1.41)}
PAPER_GROUNDED_DEG = 38.0
PAPER_FLOATING_DEG = 31.0
SINE_PERIODS = 5


class PaperError(Exception):
    pass


def simulate(kit: Kit, deck: str, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    ideal = STUDY / f"{NAME}.spice"
    if not ideal.is_file():
        raise PaperError(f"{ideal} is missing; make study writes it")
    shutil.copy(ideal, folder)
    run(kit, folder, (STUDY / deck).read_text(), deck)
    return folder


@dataclass(frozen=True)
class LowpassPoint:
    gm: str
    fp_hz: float
    q: float


def pole(freq: np.ndarray, response: np.ndarray) -> LowpassPoint:
    """Pole frequency at -90 degrees of phase, and Q as the gain there over the DC gain."""
    phase = np.degrees(np.unwrap(np.angle(response)))
    below = np.nonzero(phase <= -90)[0]
    if not len(below) or below[0] == 0:
        raise PaperError("the phase never crosses -90 degrees")
    i = int(below[0])
    fraction = (phase[i - 1] + 90) / (phase[i - 1] - phase[i])
    log_fp = math.log(freq[i - 1]) + fraction * (math.log(freq[i]) - math.log(freq[i - 1]))
    gain = np.interp(log_fp, np.log(freq), np.abs(response))
    return LowpassPoint("", math.exp(log_fp), float(gain / abs(response[0])))


def lowpass(kit: Kit, folder: Path) -> list[LowpassPoint]:
    simulate(kit, "lowpass.cir", folder)
    points = []
    for gm in TUNING_MA_V:
        data = read_wrdata(folder / f"lowpass_{gm}.txt", 3)
        found = pole(data[:, 0], data[:, 1] + 1j * data[:, 2])
        points.append(LowpassPoint(gm, found.fp_hz, found.q))
    return points


@dataclass(frozen=True)
class Grounded:
    phase_ac_deg: float
    phase_tran_deg: float
    leq_fit_h: float
    req_fit_ohm: float
    leq_tran_h: float


def grounded(kit: Kit, folder: Path) -> Grounded:
    simulate(kit, "grounded.cir", folder)
    one = read_wrdata(folder / "grounded_1meg.txt", 3)
    z_ac = complex(one[0, 1], one[0, 2])
    sweep = read_wrdata(folder / "grounded_ac.txt", 3)
    fit = measure.fit_admittance(sweep[:, 0], 1 / (sweep[:, 1] + 1j * sweep[:, 2]))
    tran = read_wrdata(folder / "grounded_tran.txt", 4)
    y_tran = measure.transient_admittance(tran[:, 0], tran[:, 1], tran[:, 3], 1e6, SINE_PERIODS)
    return Grounded(
        phase_ac_deg=math.degrees(np.angle(z_ac)),
        phase_tran_deg=-math.degrees(np.angle(y_tran)),
        leq_fit_h=fit.l_h,
        req_fit_ohm=fit.rp_ohm,
        leq_tran_h=measure.transient_leq(tran[:, 0], tran[:, 1], tran[:, 3], 1e6, SINE_PERIODS),
    )


def floating(kit: Kit, folder: Path) -> float:
    simulate(kit, "floating.cir", folder)
    one = read_wrdata(folder / "floating.txt", 3)
    return math.degrees(math.atan2(one[0, 2], one[0, 1]))


def comparison(points: list[LowpassPoint]) -> str:
    """Tuning points of the low-pass filter: equations, simulation and paper, side by side."""
    lines = [
        "| gm (mA/V) | fp equations (MHz) | fp simulated (MHz) | fp paper (MHz) | Q equations | Q simulated | Q paper |",
        "|---|---|---|---|---|---|---|",
    ]
    for point in points:
        gm = float(point.gm.replace("m", "e-3"))
        hand = equations.lowpass(gm, R1, C1, CLP)
        paper_fp, paper_q = PAPER_LOWPASS[point.gm]
        lines.append(
            f"| {gm * 1e3:g} | {hand.fp_hz / 1e6:.3f} | {point.fp_hz / 1e6:.3f} | {paper_fp / 1e6:.2f} | "
            f"{hand.q:.3f} | {point.q:.3f} | {paper_q:.2f} |"
        )
    return "\n".join(lines) + "\n"
