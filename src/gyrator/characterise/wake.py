"""The wake bench at one corner against a hand sum from the bias cells' own run and the loop, and
against the sizing's estimate."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from gyrator.characterise import block
from gyrator.characterise.bias import BiasRun, CharacteriseBiasError
from gyrator.corners import corner as corner_named
from gyrator.design import CODES, MIDDLE_CODE, Design
from gyrator.gmid.lookup import Tables
from gyrator.kit import Kit
from gyrator.sizing import wake as sizing_wake
from gyrator.sizing.sized import tool_point
from gyrator.sizing.target import Target

CORNER, CODE = "tt", MIDDLE_CODE
LOCK_IN_HZ = 2e6
# the wake row's band on |Z|
BAND = 0.05
# the bench over the hand sum; a factor of 2 either way falls outside
HAND_RANGE = (0.6, 1.4)


@dataclass(frozen=True)
class Hand:
    """The holds' release after EN, from the bias cells' own run, the loop's settling to the band with
    the time constant C2/gm, and one lock-in period, by which the bench reads late."""

    release_s: float
    loop_s: float
    period_s: float

    @property
    def total_s(self) -> float:
        return self.release_s + self.loop_s + self.period_s


def loop_settling(c2_f: float, gm_s: float) -> float:
    if c2_f <= 0 or gm_s <= 0:
        raise CharacteriseBiasError(f"no loop time constant from C2 {c2_f:g} F and gm {gm_s:g} S")
    return math.log(1 / BAND) * c2_f / gm_s


def hand(result: BiasRun, c2_f: float, code: int = CODE) -> Hand:
    """gm is that of the code's slices from the same run. Z sits near its level when the holds let go,
    so the loop settles from there."""
    if result.start_s is None:
        raise CharacteriseBiasError("the reference never started, so there is no wake time to add up")
    if result.release_s is None:
        raise CharacteriseBiasError("the holds never released, so there is no wake time to add up")
    if code not in result.codes:
        raise CharacteriseBiasError(f"no gm at code {code}")
    gm = result.codes[code].gm * (code + 1)
    return Hand(result.release_s, loop_settling(c2_f, gm), 1 / LOCK_IN_HZ)


@dataclass(frozen=True)
class WakeCheck:
    against: str
    bench_s: float
    expected_s: float
    low: float
    high: float

    @property
    def ratio(self) -> float:
        return self.bench_s / self.expected_s if self.expected_s > 0 else math.inf

    @property
    def passed(self) -> bool:
        return self.bench_s > 0 and self.low <= self.ratio <= self.high


def bench_times(figures: dict[str, float]) -> dict[int, float]:
    """The wake bench's time at each code, in seconds."""
    missing = [code for code in CODES if f"wake_c{code}_us" not in figures]
    if missing:
        raise CharacteriseBiasError(f"the wake bench gives no time at code {', '.join(map(str, missing))}")
    return {code: figures[f"wake_c{code}_us"] * 1e-6 for code in CODES}


def against_hand(result: BiasRun, c2_f: float, times: dict[int, float]) -> tuple[Hand, WakeCheck]:
    parts = hand(result, c2_f)
    return parts, WakeCheck("hand sum", times[CODE], parts.total_s, *HAND_RANGE)


def against_estimate(design: Design, target: Target, tables_folder: Path, times: dict[int, float]) -> WakeCheck:
    """The sizing's own comparison: its largest estimate over the codes at tt against the bench's largest."""
    tool = tool_point(design, target, tables_folder, (CORNER,))
    tables = Tables(tables_folder, (corner_named(CORNER),))
    lines = sizing_wake.tool_lines(tables, design, tool.levels)
    parts = sizing_wake.estimate(tables, design, tool.sizing, tool.figures, tool.levels, lines, target)
    try:
        compared = sizing_wake.against_bench(parts, {code: seconds * 1e6 for code, seconds in times.items()}, CORNER)
    except sizing_wake.WakeError as error:
        raise CharacteriseBiasError(str(error)) from None
    factor = sizing_wake.BENCH_FACTOR
    named = f"the sizing's estimate (its code {compared.estimate.code}, the bench's code {compared.bench_code})"
    return WakeCheck(named, compared.bench_s, compared.estimate.total_s, 1 / factor, factor)


def compare(kit: Kit, design: Design, target: Target, tables_folder: Path, result: BiasRun, work: Path) -> tuple[Hand, list[WakeCheck]]:
    times = bench_times(block.bench_figures(kit, design, "wake", CORNER, work))
    parts, by_hand = against_hand(result, design.c2_f, times)
    return parts, [by_hand, against_estimate(design, target, tables_folder, times)]


def table(checks: list[WakeCheck], parts: Hand | None) -> str:
    lines = [f"The wake bench (benches/wake.sp) at {CORNER} against the hand sum at code {CODE} and the sizing's estimate:", ""]
    if parts is not None:
        lines += [
            f"Hand sum: the holds released {parts.release_s * 1e9:.0f} ns after EN, "
            f"the loop to {100 * BAND:g}% {parts.loop_s * 1e9:.0f} ns (ln 20 C2/gm), and one lock-in period {parts.period_s * 1e9:.0f} ns.",
            "",
        ]
    lines += ["| against | bench (ns) | expected (ns) | bench over expected | bounds |", "|---|---|---|---|---|"]
    for check in checks:
        verdict = "" if check.passed else " FAILS"
        lines.append(
            f"| {check.against} | {check.bench_s * 1e9:.0f} | {check.expected_s * 1e9:.0f} | {check.ratio:.2f}{verdict} | {check.low:.2f} to {check.high:.2f} |"
        )
    return "\n".join(lines) + "\n"
