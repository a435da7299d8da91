from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path
from typing import Any

import numpy as np
import pytest

from gyrator.corners import corner
from gyrator.design import Design, Size
from gyrator.gmid.lookup import Tables
from gyrator.kit import Kit, KitError
from gyrator.kit.sky130 import parse_pelgrom
from gyrator.sizing import mismatch
from gyrator.sizing.mismatch import Counts, Gains, Matching, MismatchError, Units
from gyrator.sizing.search import Budget, Device, Sizing
from gyrator.sizing.sized import sizing_of

GAINS = Gains(p1=14.0, n=20.0, tail=12.0, mirror=18.0, pmirror=12.0, mirror_x=0.8, pmirror_x=0.5, rb_ohm=37e3, v_rb=0.07, vden=0.075, x=0.78)
COUNTS = Counts(ratio=4, n_reference=2, tail_copies=4, tails=4, rb_segments=12)
TINY = 1e-12


def units(mirror_pct: float = 1.0, reference: float = TINY, r2: dict[int, float] | None = None) -> Units:
    """Only the p mirror, R2 and the reference's p units count; the p mirror's term is mirror_pct."""
    segments = {count: 0.01 for count in mismatch.R2_COUNTS} | (r2 or {})
    return Units(reference, TINY, TINY, TINY, mirror_pct / 100 / (0.5 * GAINS.pmirror_x * GAINS.pmirror), segments, None)


def candidate(mirror_pct: float, wake_us: float, scales: tuple[int, int] = (1, 1), reference: float = TINY, r2: dict[int, float] | None = None) -> Matching:
    return replace(mismatch.fewest(GAINS, units(mirror_pct, reference, r2), COUNTS, *scales), wake_s=wake_us * 1e-6)


# R2 only at 4 segments, where it reads 0.5%, so the sum meets 3% with the mirror at 2.958%
@pytest.mark.parametrize("mirror_pct, meets", [(2.95, True), (2.97, False)])
def test_the_sum_just_inside_and_just_past_the_budget(mirror_pct: float, meets: bool) -> None:
    tried = [candidate(mirror_pct, 1.0, r2={count: 0.05 for count in mismatch.R2_COUNTS if count != 4})]
    if meets:
        assert mismatch.choose(tried).sigma_pct == pytest.approx(math.hypot(0.5, mirror_pct))
    else:
        with pytest.raises(MismatchError, match="least 3.01% at 1 x 1"):
            mismatch.choose(tried)


# the reference's p term is x sigma sqrt(1 + 1/ratio)/Vden: 0.78 * 2 mV * 1.118/75 mV = 2.326%
def test_the_reference_term_by_hand() -> None:
    found = {s.name: s for s in mismatch.sources(GAINS, units(1.0, reference=0.002), COUNTS, 4)}
    assert found["reference, p"].sigma_pct == pytest.approx(2.3257, abs=1e-3)
    assert found["R2"].sigma_pct == pytest.approx(0.5)
    assert found["output mirrors"].sigma_pct == pytest.approx(1.0)
    assert "no mismatch" in found["Rb"].devices and found["Rb"].sigma_pct == 0


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_wake_estimate_that_holds_in_either_order(order: int) -> None:
    # the quickest pair misses the sum, so the next quickest that holds it is taken
    tried = [candidate(3.5, 0.9, (1, 1)), candidate(2.0, 1.6, (3, 3)), candidate(2.0, 1.2, (3, 2)), candidate(2.0, 1.201, (2, 3))]
    chosen = mismatch.choose(tried[::order])
    assert (chosen.reference_scale, chosen.tail_scale) == (3, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_equal_wake_estimates_take_the_fewest_r2_segments_in_either_order(order: int) -> None:
    # at 6 segments R2 reads 0.82%, at 4 it would be past its share
    fewer = candidate(2.0, 1.2, (3, 2), r2={4: 0.05})
    more = candidate(2.0, 1.2, (2, 3), r2={4: 0.05, 6: 0.05, 8: 0.05, 12: 0.05})
    assert (fewer.r2_segments, more.r2_segments) == (6, 16)
    assert mismatch.choose([fewer, more][::order]).r2_segments == 6


def test_a_held_pair_without_a_wake_estimate_fails() -> None:
    tried = [candidate(2.0, 1.2, (3, 2)), replace(candidate(2.0, 1.0, (2, 3)), wake_s=None)]
    with pytest.raises(MismatchError, match="no wake-up estimate at 2 x 3"):
        mismatch.choose(tried)


@pytest.mark.parametrize("order", [1, -1])
def test_none_meets_names_the_least_in_either_order(order: int) -> None:
    tried = [candidate(2.9, 1.0, (1, 2), reference=0.004), candidate(2.9, 1.0, (2, 1), reference=0.001)]
    with pytest.raises(MismatchError, match="at 2 x 1"):
        mismatch.choose(tried[::order])
    tried = [candidate(2.9, 1.0, (1, 2), reference=0.001), candidate(2.9, 1.0, (2, 1), reference=0.004)]
    with pytest.raises(MismatchError, match="at 1 x 2"):
        mismatch.choose(tried[::order])


def test_nothing_to_choose_from() -> None:
    with pytest.raises(MismatchError, match="no scale"):
        mismatch.choose([])


# R2's share is a third of 3%: 1% of Leq
@pytest.mark.parametrize("r2_4, segments", [(0.0198, 4), (0.0202, 6)])
def test_the_fewest_r2_segments_just_inside_their_share(r2_4: float, segments: int) -> None:
    chosen = mismatch.choose([candidate(1.0, 1.0, r2={4: r2_4, 6: 0.0244})])
    assert chosen.r2_segments == segments


def test_more_r2_segments_where_the_fewest_miss_the_sum() -> None:
    # at 4 segments R2 reads 0.9% and the sum 3.03%; at 32 it reads 0.45% and the sum 2.93%
    r2 = {count: 0.05 for count in mismatch.R2_COUNTS} | {4: 0.018, 32: 0.0255}
    assert mismatch.choose([candidate(2.893, 1.0, r2=r2)]).r2_segments == 32


def test_no_r2_count_holds_its_share() -> None:
    with pytest.raises(MismatchError, match="R2 segments"):
        candidate(1.0, 1.0, r2={count: 0.06 for count in mismatch.R2_COUNTS})


def test_r2_goes_to_32_segments() -> None:
    assert max(mismatch.R2_COUNTS) == 32 and 24 in mismatch.R2_COUNTS


def test_the_tail_and_the_reference_follow_their_own_scales(kit: Kit, design: Design) -> None:
    sizing = unscaled(design)
    drawn = mismatch.units(kit, sizing, 3, {12: 7675}, 26240, tail_scale=2)
    # the pfet's sigma over the square root of 15 by 3 um for the reference, 10 by 2 um for the tail
    assert drawn.p_reference == pytest.approx(5.856e-3 / math.sqrt(45))
    assert drawn.p_tail == pytest.approx(5.856e-3 / math.sqrt(20))
    assert mismatch.units(kit, sizing, 3, {12: 7675}, 26240).p_tail == pytest.approx(drawn.p_reference)
    tailed = mismatch.with_scaled_tail(sizing, 2)
    assert tailed.devices["tail"].unit == Size(10000, 2000, 2) and tailed.devices["source"].unit == Size(30000, 2000, 6)


def unscaled(design: Design) -> Sizing:
    """The design's sizing with its tail and buffer source at a scale of 1, as the search leaves them."""
    sizing = sizing_of(design)
    scale = design.transconductor.tail.l_nm // design.transconductor.pair.l_nm
    devices = dict(sizing.devices)
    for role in ("tail", "source"):
        unit = devices[role].unit
        devices[role] = Device("pfet", Size(unit.w_nm // scale, unit.l_nm // scale, unit.nf // scale))
    return replace(sizing, devices=devices)


def test_matching_at_tt_weighs_both_scales(kit: Kit, design: Design, tt_tables: Path) -> None:
    """With the kit's coefficients the tail line's p units need a scale of 2 and the reference one of
    3; an estimate that grows with either scale then takes 3 x 2 at the fewest R2 segments, and only
    the pairs that hold the sum are estimated."""
    tables = Tables(tt_tables, (corner("tt"),))
    lengths = {count: 7675 * count // 12 for count in mismatch.R2_COUNTS}
    asked = []

    def estimate(shape: int, scale: int, tail: int) -> float:
        asked.append((shape, scale, tail))
        return (scale + 2 * tail) * 1e-7

    chosen, tried = mismatch.matching(kit, tables, [unscaled(design)], lengths, {"ra": 1000.0, "rb": 3000.0}, estimate)
    assert len(tried) == len(mismatch.SCALES) ** 2
    assert (chosen.reference_scale, chosen.tail_scale) == (3, 2)
    assert chosen.sigma_pct <= mismatch.LEQ_SIGMA_PCT
    held = [m for m in tried if m.held and (m.reference_scale, m.tail_scale) == (3, 2)]
    assert [m.r2_segments for m in held] == [chosen.r2_segments]
    assert not any(m.held for m in tried if m.reference_scale + 2 * m.tail_scale < 7)
    assert sorted(asked) == sorted((m.shape, m.reference_scale, m.tail_scale) for m in tried if m.held)
    assert all(m.wake_s is None for m in tried if not m.held)


# the 1.75 us target's limit at the design factor of 0.8; 3 x 2 costs fewer R2 segments than 2 x 3
@pytest.mark.parametrize("estimates_us, scales", [({(3, 2): 1.493, (2, 3): 1.325}, (2, 3)), ({(3, 2): 1.325, (2, 3): 1.493}, (3, 2))])
def test_matching_takes_the_pair_whose_estimate_the_budget_passes(
    kit: Kit, design: Design, tt_tables: Path, estimates_us: dict[tuple[int, int], float], scales: tuple[int, int]
) -> None:
    tables = Tables(tt_tables, (corner("tt"),))
    lengths = {count: 7675 * count // 12 for count in mismatch.R2_COUNTS}

    def estimate(shape: int, scale: int, tail: int) -> float:
        return estimates_us.get((scale, tail), 2.0) * 1e-6

    chosen, _ = mismatch.matching(kit, tables, [unscaled(design)], lengths, {"ra": 1000.0, "rb": 3000.0}, estimate)
    assert (chosen.reference_scale, chosen.tail_scale) == scales
    assert chosen.wake_s is not None and chosen.wake_s <= 0.8 * 1.75e-6


class Placed:
    """A search result as far as its verdict reads it."""

    def __init__(self, rz_c2: float, delay: float, failing: str = "") -> None:
        self.budgets = [
            Budget("Rz C2", "us", 100, rz_c2, "tt", 1),
            Budget("excess delay", "ns", 3.0, delay, "tt", 1, most=True),
            Budget("Rw", "ohm", 235, 300 if failing == "Rw" else 30, "tt", 1, most=True),
        ]

    def budget(self, name: str) -> Budget:
        return next(b for b in self.budgets if b.name == name)


@pytest.mark.parametrize(
    "placed, told",
    [
        (Placed(151, 1.79), "designed"),
        (Placed(151, 1.81), "misses the delay at 0.60 of its limit, past 0.6"),
        (Placed(149, 1.79), "misses Rz C2 at 1.49 of its limit, under 1.5"),
        (Placed(151, 1.79, "Rw"), "fails Rw"),
    ],
)
def test_a_shapes_verdict_names_what_it_misses(placed: Placed, told: str) -> None:
    assert mismatch.verdict(placed) == told  # type: ignore[arg-type]


def test_the_kits_coefficients(kit: Kit) -> None:
    # 5.856 mV um over the square root of 15 by 3 um
    assert kit.pelgrom["pfet"].sigma(15, 3) == pytest.approx(5.856e-3 / math.sqrt(45))
    # the nfet's shape at 5 by 1 um: (0.064 + 0.992)(0.049 + 0.965)(0.0112 + 0.999)
    assert kit.pelgrom["nfet"].sigma(5, 1) == pytest.approx(3.356e-3 / math.sqrt(5) * 1.056 * 1.014 * 1.0102, rel=1e-4)
    assert kit.pelgrom["r2"].sigma(0.35, 7.674) == pytest.approx(0.0464 / math.sqrt(0.35 * 7.674))
    assert "rb" not in kit.pelgrom


GLOBALS = """+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K
"""
FETS = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends
"""
RESISTORS = """.subckt  sky130_fd_pr__res_generic_nd t1 t2 b mult=1
r0 t1 t2 rndiff w = {w} l = {l}
.ends
"""


def test_parse_pelgrom() -> None:
    found = parse_pelgrom(GLOBALS, FETS, RESISTORS, "kit")
    assert found["nfet"].coefficient == 3.356e-3
    assert found["nfet"].shape == pytest.approx((0.064, 0.992, 0.245, 0.965, 0.056, 0.999))


@pytest.mark.parametrize(
    "globals_text, fets, resistors",
    [
        (GLOBALS.replace("pfet_01v8 =", "pfet_01v8_x ="), FETS, RESISTORS),
        (GLOBALS, FETS.replace("0.035*7/w", "0.035*7/nf"), RESISTORS),
        (GLOBALS, FETS.replace("nfet_01v8 ", "nfet_01v8_lvt "), RESISTORS),
        (GLOBALS, FETS, RESISTORS.replace("w = {w}", "w = {w*(1+MC_MM_SWITCH*AGAUSS(0,1,1))}")),
        ("", "", ""),
    ],
)
def test_parse_pelgrom_fails_on_a_missing_or_changed_model(globals_text: str, fets: str, resistors: str) -> None:
    with pytest.raises(KitError):
        parse_pelgrom(globals_text, fets, resistors, "kit")


class Law:
    """A table whose gm/ID goes as the current density to a given power."""

    def __init__(self, slope: float) -> None:
        self.slope = slope

    def by_current(self, l_um: float, density: float, vds: float, vsb: float, page: int) -> Any:
        return type("Points", (), {"gm_id": np.array([10.0 * density**self.slope])})()


# gm goes as I to the power 1 + slope: 1 in weak inversion, 0.5 in the square law
@pytest.mark.parametrize("slope, expected", [(0.0, 1.0), (-0.5, 0.5), (-0.25, 0.75)])
def test_power_of_a_law(slope: float, expected: float) -> None:
    assert mismatch.power(Law(slope), 1.0, 1.0, 0.4, 0.0, 0) == pytest.approx(expected, abs=1e-9)  # type: ignore[arg-type]
